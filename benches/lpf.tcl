#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# lpf.tcl    loop filter values from its impedance
# ----------------------------------------------------------------------------

# run_deck, filter_impedance and filter_values
source [file join [file dirname [file normalize [info script]]] pm.tcl]

proc fail {message} {
    puts stderr "lpf: $message"
    exit 1
}

# The MIM and poly parts are nearly linear, so the lock voltage of the typical
# corner serves at every corner.
set vctrl 0.85

proc main {} {
    set ::header  [env_value SIGNOFF_HEADER]
    set ::netlist [env_value SIGNOFF_NETLIST]
    set ::run_dir [env_value SIGNOFF_DIR]
    foreach path [list $::header $::netlist $::run_dir] {
        if {![file exists $path]} {
            fail "$path does not exist"
        }
    }
    lassign [filter_values [filter_impedance $::vctrl lpf]] r_f c1 c2
    set pi [expr {acos(-1.0)}]
    puts [format "r_f_kohm = %.4f" [expr {$r_f / 1e3}]]
    puts [format "c1_pf = %.4f" [expr {$c1 * 1e12}]]
    puts [format "c2_pf = %.5f" [expr {$c2 * 1e12}]]
    puts [format "zero_khz = %.3f" [expr {1.0 / (2.0 * $pi * $r_f * $c1) / 1e3}]]
    puts [format "pole_mhz = %.4f" [expr {($c1 + $c2) / (2.0 * $pi * $r_f * $c1 * $c2) / 1e6}]]
}

main
