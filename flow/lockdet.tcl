#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# lockdet.tcl    lock detector through the stock OpenROAD flow
# ----------------------------------------------------------------------------

set flow_dir [file dirname [file normalize [info script]]]

proc fail {message} {
    puts stderr "lockdet_flow: $message"
    exit 1
}

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

set flow_home  [env_value FLOW_HOME]
set pdk_root   [env_value PDK_ROOT]
set work_dir   [file join [file normalize [env_value SIGNOFF_DIR]] flow]
set lib_dir    [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]

# Liberty of each corner, as flow/config.mk names them
set corner_libs [dict create \
    slow [file join $lib_dir sky130_fd_sc_hd__ss_n40C_1v44.lib] \
    fast [file join $lib_dir sky130_fd_sc_hd__ff_n40C_1v95.lib]]

# ------------------------------------------------------------------ flow
# Yosys's abc hangs with a long TMPDIR.
set ::env(TMPDIR) /tmp

file delete -force $work_dir
file mkdir $work_dir
set make_log [file join $work_dir make.log]

set start [clock seconds]
set status [catch {
    exec make -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work_dir NUM_CORES=2 finish >& $make_log
} message]
set minutes [expr {([clock seconds] - $start) / 60.0}]
if {$status} {
    fail "the flow stopped ($message), see $make_log"
}
puts [format "flow run time %.1f min" $minutes]

set results [file join $work_dir results sky130hd lockdet base]
set logs    [file join $work_dir logs sky130hd lockdet base]
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the flow left no $name"
    }
}

# ------------------------------------------------------------------ routing
# Violations left by the detailed router, from the flow's own metrics
set route_json [file join $logs 5_2_route.json]
if {[catch {open $route_json} in]} {
    fail "no route metrics in $route_json"
}
set text [read $in]
close $in
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $text -> route_violations]} {
    fail "no drc_errors in $route_json"
}

# ------------------------------------------------------------------ timing
# Each corner is timed alone on the routed result, with the project's SDC
# and its derates.
proc time_corner {corner liberty} {
    set script [file join $::work_dir sta_$corner.tcl]
    set log    [file join $::work_dir sta_$corner.log]
    set out [open $script w]
    puts $out "read_liberty $liberty"
    puts $out "read_db [file join $::results 6_final.odb]"
    puts $out "read_spef [file join $::results 6_final.spef]"
    puts $out "read_sdc [file join $::flow_dir lockdet.sdc]"
    puts $out "set_propagated_clock \[all_clocks\]"
    puts $out "report_checks -path_delay max -format full_clock_expanded"
    puts $out "report_checks -path_delay min -format full_clock_expanded"
    puts $out "puts constraint_check_begin"
    puts $out "check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops"
    puts $out "puts constraint_check_end"
    puts $out "puts \"setup_worst \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\""
    puts $out "puts \"hold_worst \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\""
    close $out

    if {[catch {exec openroad -exit -no_init -threads 1 $script >& $log} message]} {
        fail "$corner: openroad failed ($message), see $log"
    }
    set in [open $log]
    set text [read $in]
    close $in
    if {![regexp {constraint_check_begin\n(.*)constraint_check_end} $text -> warnings]} {
        fail "$corner: no constraint check in $log"
    }
    if {[string trim $warnings] ne ""} {
        fail "$corner: the constraints are incomplete, see $log"
    }
    foreach key {setup_worst hold_worst} {
        if {![regexp -line "^$key (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "$corner: no $key in $log"
        }
        dict set slack $key $value
    }
    return $slack
}

set setup_slack Inf
set hold_slack  Inf
dict for {corner liberty} $corner_libs {
    set slack [time_corner $corner $liberty]
    puts [format "%-5s setup %9.4f ns   hold %9.4f ns" $corner \
        [dict get $slack setup_worst] [dict get $slack hold_worst]]
    set setup_slack [expr {min($setup_slack, [dict get $slack setup_worst])}]
    set hold_slack  [expr {min($hold_slack,  [dict get $slack hold_worst])}]
}

# ------------------------------------------------------------------ figures
puts "route_violations = $route_violations"
puts [format "setup_slack_ns = %.4f" $setup_slack]
puts [format "hold_slack_ns = %.4f" $hold_slack]
