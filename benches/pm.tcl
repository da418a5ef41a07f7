#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# pm.tcl    phase margin of the linearised loop
# ----------------------------------------------------------------------------

# ------------------------------------------------------------------ loop
# The detector samples once a reference period, which the loop sees as a
# delay of half a period.
set divide      4
set t_ref       250e-9
set f_target    16.0

set bench_dir   [file dirname [file normalize [info script]]]

proc fail {message} {
    puts stderr "pm: $message"
    exit 1
}

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# ------------------------------------------------------------------ decks
# Write a deck from its template and return its path
proc write_deck {template name substitutions} {
    set in [open [file join $::bench_dir $template]]
    set text [read $in]
    close $in
    set map [list @HEADER@ $::header @NETLIST@ $::netlist]
    foreach {key value} $substitutions {
        lappend map @$key@ $value
    }
    set deck [file join $::run_dir $name.sp]
    set out [open $deck w]
    puts -nonewline $out [string map $map $text]
    close $out
    return $deck
}

# Write a deck from its template, run it, and return the measures it printed.
proc run_deck {template name substitutions} {
    return [run_file [write_deck $template $name $substitutions]]
}

proc run_file {deck} {
    return [lindex [run_files [list $deck]] 0]
}

# Run decks side by side in the run folder, one ngspice each, and return the
# measures that each log holds, in order
proc run_files {decks} {
    set here [pwd]
    cd $::run_dir
    set runs {}
    foreach deck $decks {
        set log [file rootname $deck].log
        lappend runs [open [list |ngspice -b $deck >& $log] w] $deck $log
    }
    set failed {}
    foreach {channel deck log} $runs {
        if {[catch {close $channel} message]} {
            lappend failed "[file tail $deck]: ngspice failed ($message), see $log"
        }
    }
    cd $here
    if {$failed ne {}} {
        fail [join $failed "; "]
    }
    set results {}
    foreach {channel deck log} $runs {
        set in [open $log]
        lappend results [read_values [read $in]]
        close $in
    }
    return $results
}

# Every "name = number" line of a log, names in lower case
proc read_values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> key value]
                && [string is double -strict $value]} {
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

proc require {values key deck} {
    if {![dict exists $values $key]} {
        fail "$deck printed no $key"
    }
    return [dict get $values $key]
}

# Frequency in MHz from the eight periods between pm_kvco's two edges
proc edge_frequency {values deck} {
    set t_first [require $values t_first $deck]
    set t_last  [require $values t_last $deck]
    if {$t_last <= $t_first} {
        fail "$deck: edges out of order"
    }
    return [expr {8.0 / ($t_last - $t_first) / 1e6}]
}

# Oscillator frequencies in MHz at two control voltages, run side by side
proc frequencies {v_low v_high} {
    set decks {}
    set tags {}
    foreach vctrl [list $v_low $v_high] {
        set tag [format "pm_kvco_%03d" [incr ::kvco_runs]]
        lappend tags $tag
        lappend decks [write_deck pm_kvco.sp $tag [list VCTRL [format %.5f $vctrl] VHALF $::vhalf]]
    }
    set result {}
    foreach values [run_files $decks] tag $tags vctrl [list $v_low $v_high] {
        set f [edge_frequency $values $tag]
        puts stderr [format "pm: %.4f V  %.4f MHz" $vctrl $f]
        lappend result $f
    }
    return $result
}

# Up and down currents of pm_icp, both positive. VCTRL's source takes the up
# current in and gives the down current out.
proc pump_currents {values deck} {
    set i_up   [require $values i_up $deck]
    set i_down [expr {-[require $values i_down $deck]}]
    if {$i_up <= 0 || $i_down <= 0} {
        fail "pump currents have the wrong sign (up $i_up, down $i_down)"
    }
    return [list $i_up $i_down]
}

# ------------------------------------------------------------------ lock search
# A chord from 0.8 to 0.9 V guesses the lock voltage. A pair 50 mV apart is
# then moved until it brackets 16 MHz, and gives KVCO as its slope. Returns
# {vlock kvco_mhz_per_v points}, with points a dict of every frequency run.
proc lock_search {} {
    set v_low  0.8
    set v_high 0.9
    lassign [frequencies $v_low $v_high] f_low f_high
    set points [dict create $v_low $f_low $v_high $f_high]
    for {set step 0} {1} {incr step} {
        if {$f_high <= $f_low} {
            fail "the oscillator does not tune between $v_low and $v_high V"
        }
        set slope [expr {($f_high - $f_low) / ($v_high - $v_low)}]
        set vlock [expr {$v_low + ($::f_target - $f_low) / $slope}]
        if {$v_high - $v_low < 0.06 && $vlock >= $v_low && $vlock <= $v_high} {
            return [list $vlock $slope $points]
        }
        if {$step == 4 || $vlock < 0.1 || $vlock > 1.5} {
            fail "no control voltage gives $::f_target MHz (last guess $vlock V)"
        }
        set v_low  [expr {$vlock - 0.025}]
        set v_high [expr {$vlock + 0.025}]
        lassign [frequencies $v_low $v_high] f_low f_high
        dict set points $v_low $f_low
        dict set points $v_high $f_high
    }
}

# Filter impedance rows {f re im} of pm_lpf at the lock voltage, flat
proc filter_impedance {vlock tag} {
    set data [file join $::run_dir $tag.data]
    file delete $data
    run_deck pm_lpf.sp $tag [list VCTRL [format %.5f $vlock] DATA $data]
    return [read_impedance $data $tag]
}

proc read_impedance {data tag} {
    if {![file exists $data]} {
        fail "$tag wrote no impedance"
    }
    set impedance {}
    set in [open $data]
    foreach line [split [read $in] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3 || ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        lappend impedance {*}[lrange $fields 0 2]
    }
    close $in
    if {[llength $impedance] < 90} {
        fail "$tag wrote too few points"
    }
    return $impedance
}

# ------------------------------------------------------------------ filter values
# Y(w) = j w C2 + j w C1 / (1 + j w R_F C1). The lowest frequency gives
# C1 + C2, the highest gives 1/R_F and C2.
proc filter_values {impedance} {
    set pi [expr {acos(-1.0)}]
    set first [lrange $impedance 0 2]
    set last  [lrange $impedance end-2 end]
    set result {}
    if {[llength $first] != 3 || [llength $last] != 3} {
        fail "the filter's impedance has no points"
    }
    foreach point [list $first $last] {
        lassign $point f re im
        set mag2 [expr {$re * $re + $im * $im}]
        lappend result [expr {2.0 * $pi * $f}] [expr {$re / $mag2}] [expr {-$im / $mag2}]
    }
    lassign $result w_low g_low b_low w_high g_high b_high
    set c_total [expr {$b_low / $w_low}]
    set r_f     [expr {1.0 / $g_high}]
    set c1_guess [expr {$c_total}]
    # the C1 branch still adds 1/(w^2 R^2 C1) to B at the highest frequency
    set c2 [expr {$b_high / $w_high - 1.0 / ($w_high * $w_high * $r_f * $r_f * $c1_guess)}]
    set c1 [expr {$c_total - $c2}]
    if {$r_f <= 0 || $c1 <= 0 || $c2 <= 0} {
        fail "the filter's impedance gives no positive R_F, C1 and C2"
    }
    return [list $r_f $c1 $c2]
}

# ------------------------------------------------------------------ loop gain
# L(f) = ICP Z(f) KVCO / (j 2 pi f N) exp(-j pi f T_REF), with KVCO in Hz/V.
# Returns a list of {f magnitude phase_deg}.
proc loop_gain {impedance icp kvco_hz divide t_ref} {
    set pi [expr {acos(-1.0)}]
    set gain {}
    foreach {f re im} $impedance {
        set z_mag   [expr {hypot($re, $im)}]
        set z_phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$z_phase > 0} {
            set z_phase [expr {$z_phase - 360.0}]
        }
        set mag   [expr {$icp * $z_mag * $kvco_hz / (2.0 * $pi * $f * $divide)}]
        set phase [expr {$z_phase - 90.0 - 180.0 * $f * $t_ref}]
        lappend gain [list $f $mag $phase]
    }
    return $gain
}

# First crossing of unity gain from above, interpolated in log f.
# Returns {crossover_hz phase_margin_deg}.
proc crossover {gain} {
    set previous {}
    foreach point $gain {
        lassign $point f mag phase
        if {$previous ne {}} {
            lassign $previous f0 mag0 phase0
            if {$mag0 >= 1.0 && $mag < 1.0} {
                set share [expr {log($mag0) / (log($mag0) - log($mag))}]
                set fc    [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
                set pc    [expr {$phase0 + $share * ($phase - $phase0)}]
                return [list $fc [expr {180.0 + $pc}]]
            }
        }
        set previous $point
    }
    error "the loop gain does not cross unity in the sweep"
}

# ------------------------------------------------------------------ main
proc main {} {
    set ::header  [env_value SIGNOFF_HEADER]
    set ::netlist [env_value SIGNOFF_NETLIST]
    set ::run_dir [env_value SIGNOFF_DIR]
    set vdd       [env_value SIGNOFF_VDD]
    foreach path [list $::header $::netlist $::run_dir] {
        if {![file exists $path]} {
            fail "$path does not exist"
        }
    }
    set ::vhalf [format %.4f [expr {$vdd / 2.0}]]
    set ::kvco_runs 0

    lassign [lock_search] vlock slope
    set kvco_mhz $slope

    # Pump currents and filter impedance at the lock voltage, side by side
    set data [file join $::run_dir pm_lpf.data]
    file delete $data
    lassign [run_files [list \
        [write_deck pm_icp.sp pm_icp [list VCTRL [format %.5f $vlock]]] \
        [write_deck pm_lpf.sp pm_lpf [list VCTRL [format %.5f $vlock] DATA $data]]]] values
    lassign [pump_currents $values pm_icp] i_up i_down
    set icp [expr {($i_up + $i_down) / 2.0}]
    set mismatch [expr {100.0 * abs($i_up - $i_down) / $icp}]
    set impedance [read_impedance $data pm_lpf]

    set gain [loop_gain $impedance $icp [expr {$kvco_mhz * 1e6}] $::divide $::t_ref]
    if {[catch {crossover $gain} result]} {
        fail $result
    }
    lassign $result fc margin

    # Gain and phase for the datasheet's plot
    set out [open [file join $::run_dir pm_gain.data] w]
    foreach point $gain {
        lassign $point f mag phase
        puts $out [format "%.6e %.6e %.4f" $f $mag $phase]
    }
    close $out

    puts [format "vctrl_16m_v = %.4f" $vlock]
    puts [format "kvco_mhz_per_v = %.3f" $kvco_mhz]
    puts [format "icp_up_ua = %.4f" [expr {$i_up * 1e6}]]
    puts [format "icp_down_ua = %.4f" [expr {$i_down * 1e6}]]
    puts [format "icp_ua = %.4f" [expr {$icp * 1e6}]]
    puts [format "cp_mismatch_pct = %.3f" $mismatch]
    puts [format "crossover_khz = %.2f" [expr {$fc / 1e3}]]
    puts [format "phase_margin_deg = %.2f" $margin]
}

# Sourced by a test, only the procedures are defined.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    main
}
