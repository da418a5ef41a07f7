#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# pm_test.tcl    phase-margin arithmetic against closed-form answers
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches pm.tcl]

set passed 0
set failed 0
set pi [expr {acos(-1.0)}]

proc check {name got want tolerance} {
    if {abs($got - $want) <= $tolerance} {
        puts "ok   $name"
        incr ::passed
    } else {
        puts "FAIL $name: $got, expected $want within $tolerance"
        incr ::failed
    }
}

# Impedance rows {f re im} on a log grid from 1 kHz to 100 MHz
proc sweep {function} {
    set rows {}
    for {set k 0} {$k <= 500} {incr k} {
        set f [expr {1e3 * pow(10.0, 5.0 * $k / 500.0)}]
        lassign [$function $f] re im
        lappend rows $f $re $im
    }
    return $rows
}

proc resistor {f} { return [list 10e3 0.0] }

# ---------------------------------------------------------------- resistive filter
# With Z = R the crossover is ICP R KVCO / (2 pi N) and the margin is
# 90 degrees less the delay's 180 f T.
set fc_want [expr {10e-6 * 10e3 * 30e6 / (2.0 * $pi * 4)}]
set pm_want [expr {90.0 - 180.0 * $fc_want * 250e-9}]
lassign [crossover [loop_gain [sweep resistor] 10e-6 30e6 4 250e-9]] fc pm
check "resistor crossover" $fc $fc_want [expr {1e-3 * $fc_want}]
check "resistor margin" $pm $pm_want 0.05

# Twice the pump current doubles the crossover
lassign [crossover [loop_gain [sweep resistor] 20e-6 30e6 4 250e-9]] fc2 pm2
check "doubled current crossover" $fc2 [expr {2.0 * $fc_want}] [expr {2e-3 * $fc_want}]
check "doubled current margin" $pm2 [expr {90.0 - 360.0 * $fc_want * 250e-9}] 0.05

# ---------------------------------------------------------------- series RC
# Z = R + 1/(j 2 pi f C): the zero at 1/(2 pi R C) adds its phase lead.
proc series_rc {f} {
    set w [expr {2.0 * acos(-1.0) * $f}]
    return [list 33e3 [expr {-1.0 / ($w * 60e-12)}]]
}
lassign [crossover [loop_gain [sweep series_rc] 10e-6 30e6 4 250e-9]] fc3 pm3
set zero [expr {1.0 / (2.0 * $pi * 33e3 * 60e-12)}]
set lead [expr {atan($fc3 / $zero) * 180.0 / $pi}]
check "series RC margin" $pm3 [expr {$lead - 180.0 * $fc3 * 250e-9}] 0.1

# ---------------------------------------------------------------- no crossover
proc tiny {f} { return [list 1e-3 0.0] }
if {[catch {crossover [loop_gain [sweep tiny] 10e-6 30e6 4 250e-9]}]} {
    puts "ok   gain below unity fails"
    incr passed
} else {
    puts "FAIL gain below unity gave a margin"
    incr failed
}

# ---------------------------------------------------------------- log parsing
# The bench's fail exits, so here it raises an error that a case can catch.
proc fail {message} { error $message }

# The case must fail with a message that matches the pattern
proc refused {name pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        puts "FAIL $name: accepted"
        incr ::failed
    } elseif {![regexp $pattern $message]} {
        puts "FAIL $name: $message"
        incr ::failed
    } else {
        puts "ok   $name"
        incr ::passed
    }
}

# Logs as ngspice writes them for pm_kvco and pm_icp
proc kvco_log {first last} {
    return [join [list "No. of Data Rows : 14003" "  Measurements for Transient Analysis" "" \
        "t_first             =   $first" "t_last              =   $last" \
        "Total analysis time (seconds) = 21.4"] \n]
}
proc icp_log {up down} {
    return [join [list "  Measurements for Transient Analysis" "" \
        "i_up                =  $up from=  6.000000e-07 to=  8.000000e-07" \
        "i_down              =  $down from=  1.200000e-06 to=  1.400000e-06"] \n]
}

# The case must give the wanted value, and an error is a failure
proc known {name script want tolerance} {
    if {[catch {uplevel 1 $script} got]} {
        puts "FAIL $name: $got"
        incr ::failed
    } else {
        check $name $got $want $tolerance
    }
}

# Eight periods in 512 ns
known "kvco log frequency" {
    edge_frequency [read_values [kvco_log 4.000000e-07 9.120000e-07]] kvco
} 15.625 1e-9

known "pump up current" {
    lindex [pump_currents [read_values [icp_log 1.000000e-05 -1.030000e-05]] icp] 0
} 1.0e-5 1e-12
known "pump down current" {
    lindex [pump_currents [read_values [icp_log 1.000000e-05 -1.030000e-05]] icp] 1
} 1.03e-5 1e-12

refused "swapped edges fail" {out of order} {
    edge_frequency [read_values [kvco_log 9.120000e-07 4.000000e-07]] kvco
}
refused "missing edge fails" {printed no t_last} {
    edge_frequency [read_values [kvco_log 4.000000e-07 failed]] kvco
}
refused "swapped pump signs fail" {wrong sign} {
    pump_currents [read_values [icp_log -1.000000e-05 1.030000e-05]] icp
}
refused "positive down current fails" {wrong sign} {
    pump_currents [read_values [icp_log 1.000000e-05 1.030000e-05]] icp
}
refused "missing down current fails" {printed no i_down} {
    pump_currents [read_values [regsub -line {^i_down.*$} [icp_log 1.000000e-05 -1.030000e-05] {}]] icp
}
refused "garbled up current fails" {printed no i_up} {
    pump_currents [read_values [icp_log nan -1.030000e-05]] icp
}

puts "pm: $passed passed, $failed failed"
exit [expr {$failed > 0}]
