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

puts "pm: $passed passed, $failed failed"
exit [expr {$failed > 0}]
