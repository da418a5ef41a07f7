#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_test.tcl    filter values from impedance against known networks
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. model characterise.tcl]

# A failed fit must stop here as an error, not end the test
proc fail {message} {
    error $message
}

set passed 0
set failed 0

proc check {name got want share} {
    if {abs($got - $want) <= $share * abs($want)} {
        puts "ok   $name"
        incr ::passed
    } else {
        puts "FAIL $name: $got, expected $want within [expr {100.0 * $share}] %"
        incr ::failed
    }
}

proc check_error {name script} {
    if {[catch {uplevel 1 $script}]} {
        puts "ok   $name"
        incr ::passed
    } else {
        puts "FAIL $name: no error"
        incr ::failed
    }
}

# Flat rows f re im of Z = 1 / (j w C2 + 1 / (R + 1 / (j w C1))), 1 kHz to 100 MHz
proc network {r c1 c2} {
    set rows {}
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {1e3 * pow(10.0, 5.0 * $k / 200.0)}]
        set w [expr {2.0 * acos(-1.0) * $f}]
        # branch admittance 1 / (R - j / (w C1))
        set x  [expr {-1.0 / ($w * $c1)}]
        set d  [expr {$r * $r + $x * $x}]
        set g  [expr {$r / $d}]
        set b  [expr {-$x / $d + $w * $c2}]
        set m  [expr {$g * $g + $b * $b}]
        lappend rows $f [expr {$g / $m}] [expr {-$b / $m}]
    }
    return $rows
}

# ---------------------------------------------------------------- the loop filter
lassign [filter_values [network 33e3 60e-12 0.8e-12]] r c1 c2
check "R_F" $r 33e3 0.01
check "C1" $c1 60e-12 0.01
check "C2" $c2 0.8e-12 0.02

# ---------------------------------------------------------------- other values
# A smaller C1 and a larger C2 must not come back swapped or scaled
lassign [filter_values [network 10e3 5.5e-12 2e-12]] r c1 c2
check "R_F, small C1" $r 10e3 0.01
check "C1, small C1" $c1 5.5e-12 0.01
check "C2, small C1" $c2 2e-12 0.02

# ---------------------------------------------------------------- bad input
# A plain resistor has no capacitance, and an empty sweep has no points
set resistor {}
foreach f {1e3 1e5 1e8} {
    lappend resistor $f 1e4 0.0
}
check_error "resistor only" {filter_values $resistor}
check_error "no points" {filter_values {}}

puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
