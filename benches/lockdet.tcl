#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# lockdet.tcl    lock detector testbench or reset test in Icarus
# ----------------------------------------------------------------------------

set bench_dir [file dirname [file normalize [info script]]]
set root_dir  [file dirname $bench_dir]

# ------------------------------------------------------------------ benches
# top module, model needed, figure, and the prefix of its report lines
set benches {
    lockdet_tb    {model 1 figure failures        line FAIL}
    lockdet_reset {model 0 figure unknown_outputs line UNKNOWN}
}

proc fail {message} {
    puts stderr "$::top: $message"
    exit 1
}

set top [lindex $argv 0]
if {$argc != 1 || ![dict exists $benches $top]} {
    set top lockdet
    fail "usage: lockdet.tcl [join [dict keys $benches] |]"
}
set bench [dict get $benches $top]
set figure [dict get $bench figure]

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set run_dir [file normalize $env(SIGNOFF_DIR)]
file mkdir $run_dir

# ------------------------------------------------------------------ compile
# Compiled here from the tree, never from build/rtl, because a planted fault
# patches a copy of the project and reruns the bench there.
set image [file join $run_dir $top.vvp]
set log   [file join $run_dir $top.log]
file delete $image
set sources [list [file join $root_dir rtl dubramp_lockdet.sv]]
if {[dict get $bench model]} {
    lappend sources [file join $root_dir model dubramp.sv]
}
lappend sources [file join $bench_dir $top.sv]
if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources >& $log} message]} {
    fail "iverilog failed ($message), see $log"
}

# ------------------------------------------------------------------ simulate
if {[catch {exec vvp -n $image >>& $log} message]} {
    fail "vvp failed ($message), see $log"
}
set in [open $log]
set text [read $in]
close $in

if {![regexp -line "^$top complete\$" $text]} {
    fail "the simulation did not reach its end, see $log"
}
if {![regexp -line {^checks = (\d+)$} $text -> checks]
        || ![regexp -line "^$figure = (\\d+)\$" $text -> count]} {
    fail "no check count in $log"
}

foreach line [split $text \n] {
    if {[string match "[dict get $bench line] *" $line]} {
        puts $line
    }
}
puts "checks run $checks"
puts "$figure = $count"
