#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# characterise.tcl    block parameters, model and transistor cold lock
# ----------------------------------------------------------------------------

set model_dir [file dirname [file normalize [info script]]]
set root      [file dirname $model_dir]

# run_deck, run_file, read_values, require, pump_currents, filter_impedance
# and filter_values
source [file join $root benches pm.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# ------------------------------------------------------------------ decks
# A bench deck of the project, made to run outside sign-off: the circuit
# includes become the corner's header, the netlist of the listed cells and
# the kit's standard cells, and the other includes get whole paths.
proc adapt_deck {source name edits {last_include ""} {tail ""}} {
    set in [open [file join $::root benches $source]]
    set text [read $in]
    close $in

    set cells "* ----- from characterise.tcl\n.include $::header\n.include $::netlist\n.include $::stdcells"
    set lines {}
    set placed 0
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\.\./circuits/(\S+)} $line -> file]} {
            if {!$placed} {
                lappend lines $cells
                set placed 1
            }
            if {$file eq "dubramp.spice"} {
                lappend lines ".include [file join $::root circuits dubramp.spice]"
            }
            continue
        }
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            if {$file eq "lockdet_cosim.spice"} {
                set file [cosim_copy]
            } else {
                set file [file join $::root benches $file]
            }
            lappend lines ".include $file"
            if {$file eq $last_include || [file tail $file] eq $last_include} {
                if {$tail ne ""} {
                    lappend lines $tail
                }
                lappend lines ".end"
                break
            }
            continue
        }
        lappend lines $line
    }
    # A deck that names its cells without including them gets them after
    # its title line
    if {!$placed} {
        set lines [linsert $lines 1 $cells]
    }
    set text [join $lines \n]

    foreach {from to} $edits {
        set at [string first $from $text]
        if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
            fail "$source: the text to change is not there exactly once: $from"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }

    set deck [file join $::run_dir $name.sp]
    set out [open $deck w]
    puts -nonewline $out $text
    close $out
    return $deck
}

# The d_cosim wrapper with the project's root in place of $ROOT
proc cosim_copy {} {
    set in [open [file join $::root benches lockdet_cosim.spice]]
    set text [read $in]
    close $in
    set copy [file join $::run_dir lockdet_cosim.spice]
    set out [open $copy w]
    puts -nonewline $out [string map [list {$ROOT} $::root] $text]
    close $out
    return $copy
}

# ------------------------------------------------------------------ oscillator
# The tuning curve in one run, VCTRL stepped down from the supply. Returns a
# dict of frequency in MHz by control voltage, 0 where the ramp current has
# run out and the oscillator stalls, and sets ::vref_v, ::bias_ok_ns and
# ::osc_high_ns from the step nearest 16 MHz.
set settle_ns 30.0

proc tuning_curve {steps} {
    set t 160.0
    set pwl {}
    set measures {}
    set windows {}
    set index 0
    foreach {vctrl dwell} $steps {
        lappend pwl [format "%.1fn %.5f %.1fn %.5f" $t $vctrl [expr {$t + $dwell - 0.5}] $vctrl]
        set from [expr {$t + $::settle_ns}]
        set to [expr {$t + $dwell}]
        lappend measures "let rise_first_$index = 0" "let rise_third_$index = 0" \
            "let fall_$index = 0" \
            "meas tran rise_first_$index when v(osc)=\$&half rise=1 td=${from}n" \
            "meas tran rise_third_$index when v(osc)=\$&half rise=3 td=${from}n" \
            "meas tran fall_$index when v(osc)=\$&half fall=1 td=\$&rise_first_$index" \
            "let high_$index = fall_$index - rise_first_$index" \
            "meas tran vref_$index avg v(vref) from=${from}n to=${to}n" \
            "print rise_first_$index rise_third_$index high_$index vref_$index"
        lappend windows $index $vctrl [expr {$t + $dwell}]
        set t [expr {$t + $dwell}]
        incr index
    }
    # the first level also holds before the ramp is released
    set first [lindex $steps 0]
    set pwl "0 [format %.5f $first] [join $pwl { }]"
    set values [run_deck model_osc.sp model_osc [list PWL $pwl MEASURES [join $measures \n] \
        VHALF $::vhalf TSTOP [format %.1fn $t]]]

    set ::bias_ok_ns [require $values bias_ok_ns model_osc]
    if {$::bias_ok_ns <= 0} {
        fail "model_osc: BIAS_OK never rose"
    }
    set table [dict create]
    set nearest {}
    foreach {index vctrl end} $windows {
        set first [require $values rise_first_$index model_osc]
        set third [require $values rise_third_$index model_osc]
        if {$first > 0 && $third > $first && $third <= $end * 1e-9} {
            set f [expr {2.0 / ($third - $first) / 1e6}]
        } else {
            set f 0.0
        }
        dict set table $vctrl $f
        puts stderr [format "model: %.4f V  %.4f MHz" $vctrl $f]
        if {$f > 0 && ($nearest eq {} || abs($f - $::f_target) < abs([lindex $nearest 1] - $::f_target))} {
            set nearest [list $index $f]
        }
    }
    if {$nearest eq {}} {
        fail "model_osc: the oscillator ran at no step"
    }

    # VREF and OSC's high time in the step nearest 16 MHz
    set index [lindex $nearest 0]
    set ::vref_v [require $values vref_$index model_osc]
    set ::osc_high_ns [expr {1e9 * [require $values high_$index model_osc]}]
    if {$::osc_high_ns <= 0} {
        fail "model_osc: no OSC pulse near 16 MHz"
    }
    return $table
}

# ------------------------------------------------------------------ main
proc main {} {
    # one thread a simulation
    if {![info exists ::env(OMP_NUM_THREADS)]} {
        set ::env(OMP_NUM_THREADS) 1
    }
    set ::header  [env_value SIGNOFF_HEADER]
    set ::netlist [env_value SIGNOFF_NETLIST]
    set ::run_dir [env_value SIGNOFF_DIR]
    set vdd       [env_value SIGNOFF_VDD]
    set ::stdcells [file join [env_value PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    foreach path [list $::header $::netlist $::run_dir $::stdcells] {
        if {![file exists $path]} {
            fail "$path does not exist"
        }
    }
    set ::vhalf [format %.4f [expr {$vdd / 2.0}]]
    set params {}
    lappend params vdd $vdd

    # Tuning curve from the supply down to the stall. The two points around
    # 16 MHz, 50 mV apart, give the lock voltage and KVCO.
    set steps [list $vdd 400 1.25 400]
    foreach vctrl {1.05 1.0 0.95 0.9 0.85 0.8 0.75 0.7} {
        lappend steps $vctrl 400
    }
    lappend steps 0.6 700 0.45 700
    set table [tuning_curve $steps]
    set voltages [lsort -real [dict keys $table]]
    set vlock {}
    foreach v_low [lrange $voltages 0 end-1] v_high [lrange $voltages 1 end] {
        set f_low  [dict get $table $v_low]
        set f_high [dict get $table $v_high]
        if {$f_low < $::f_target && $f_high >= $::f_target} {
            set slope [expr {($f_high - $f_low) / ($v_high - $v_low)}]
            set vlock [expr {$v_low + ($::f_target - $f_low) / $slope}]
            break
        }
    }
    if {$vlock eq {}} {
        fail "no step brackets $::f_target MHz"
    }

    set voltages [lsort -real [dict keys $table]]
    lappend params osc_points [llength $voltages]
    set index 0
    foreach vctrl $voltages {
        lappend params osc_v$index [format %.5f $vctrl] osc_f$index [format %.5f [dict get $table $vctrl]]
        incr index
    }
    lappend params kvco_mhz_per_v [format %.4f $slope] vctrl_16m_v [format %.5f $vlock] \
        vref_v [format %.5f $::vref_v] \
        startup_ns [format %.3f $::bias_ok_ns] osc_reset_ns [format %.3f $::osc_high_ns]

    # Pump currents across the lock range
    set index 0
    foreach vctrl [list 0.45 $vlock 1.05] {
        set tag [format "model_icp_%d" $index]
        set values [run_deck pm_icp.sp $tag [list VCTRL [format %.5f $vctrl]]]
        lassign [pump_currents $values $tag] i_up i_down
        lappend params cp_v$index [format %.5f $vctrl] \
            cp_up_ua$index [format %.5f [expr {$i_up * 1e6}]] \
            cp_dn_ua$index [format %.5f [expr {$i_down * 1e6}]]
        incr index
    }
    lappend params cp_points $index

    # Filter
    set impedance [filter_impedance $vlock model_lpf]
    lassign [filter_values $impedance] r_f c1 c2
    lappend params rf_kohm [format %.4f [expr {$r_f / 1e3}]] \
        c1_pf [format %.4f [expr {$c1 * 1e12}]] c2_pf [format %.5f [expr {$c2 * 1e12}]]

    # Detector, on the match bench's stimulus with nominal devices
    set values [run_file [adapt_deck match.sp model_pfd {}]]
    lappend params reset_ns [format %.4f [require $values reset_ns model_pfd]] \
        window_ns [format %.4f [require $values window_ns model_pfd]]

    # Preset from a discharged filter, and the delay of its stop
    set values [run_deck model_preset.sp model_preset [list VREF [format %.5f $::vref_v] VHALF $::vhalf]]
    set t_cross [require $values t_cross model_preset]
    set t_stop  [require $values t_stop model_preset]
    if {$t_cross <= 0 || $t_stop <= $t_cross} {
        fail "model_preset: the preset did not cross VREF and stop"
    }
    lappend params preset_stop_ns [format %.3f [require $values preset_stop_ns model_preset]]

    # Leakage of the held filter, from the droop over 1 ms asleep
    set values [run_file [adapt_deck droop.sp model_droop {}]]
    lappend params leak_na [format %.6f [require $values leak_na model_droop]]

    # Parameters for the model, one plusarg a line
    set file [file join $::run_dir model_params.txt]
    set out [open $file w]
    foreach {name value} $params {
        puts $out "+$name=$value"
    }
    close $out
    foreach {name value} $params {
        if {$name ni {vdd osc_points cp_points}} {
            puts "transistor_$name = $value"
        }
    }

    # Model's cold lock
    set plusargs {}
    foreach {name value} $params {
        lappend plusargs "+$name=$value"
    }
    set vvp [file join $::run_dir dubramp_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp \
            [file join $::root rtl dubramp_lockdet.sv] \
            [file join $::model_dir dubramp.sv] \
            [file join $::model_dir dubramp_tb.sv] >& [file join $::run_dir iverilog.log]} message]} {
        fail "iverilog failed ($message), see iverilog.log"
    }
    set log [file join $::run_dir model_cold_lock.log]
    set here [pwd]
    cd $::run_dir
    set status [catch {exec vvp -n $vvp {*}$plusargs +case=cold +vctrl_file=model_lock.data >& $log} message]
    cd $here
    set in [open $log]
    set text [read $in]
    close $in
    if {$status || [regexp -line {^(ERROR|FATAL)} $text]} {
        fail "the model's cold lock failed, see $log"
    }
    set model_values [read_values $text]
    set model_ready [require $model_values model_ready_cycles model_cold_lock]

    # Transistor loop's cold lock, ended once CLK_READY has risen
    # The record ends 10 ns after CLK_READY passes 0.6 V, past the half
    # supply where it is measured. VCTRL's record is kept for the
    # datasheet's plot of both cold locks.
    set deck [adapt_deck loop.sp model_loop [list "time\[length(time)-1\] + 7.15e-6" "time\[length(time)-1\] + 10e-9"] measure_ready.inc \
        ".control\nwrdata transistor_lock.data v(xdut.vctrl)\n.endc"]
    set values [run_file $deck]
    set transistor_ready [require $values ready_cycles model_loop]
    if {$transistor_ready <= 0} {
        fail "the transistor loop gave $transistor_ready cycles to CLK_READY"
    }

    set error [expr {100.0 * abs($model_ready - $transistor_ready) / $transistor_ready}]
    puts [format "model_ready_cycles = %.3f" $model_ready]
    if {[dict exists $model_values model_vctrl_lock_v]} {
        puts [format "model_vctrl_lock_v = %.4f" [dict get $model_values model_vctrl_lock_v]]
    }
    puts [format "transistor_ready_cycles = %.3f" $transistor_ready]
    puts [format "lock_error_pct = %.2f" $error]
}

# Sourced by a test, only the procedures are defined.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    main
}
