#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl    run the measurement cases against their expected figures
# ----------------------------------------------------------------------------
# Each case in tests/cases names its figures in "* expect NAME VALUE TOLERANCE"
# lines, or says "* expect failure" where ngspice must report an error. A
# failing case may add "* expect absent NAME" for a figure it must not print,
# and its NAME VALUE lines hold the last values printed before the failure.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

proc expectations {path} {
    set wanted {}
    set absent {}
    set fails 0
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\*\s+expect\s+failure} $line]} {
            set fails 1
        } elseif {[regexp {^\*\s+expect\s+absent\s+(\w+)\s*$} $line -> name]} {
            lappend absent $name
        } elseif {[regexp {^\*\s+expect\s+(\w+)\s+(\S+)\s+(\S+)} $line -> name value tolerance]} {
            lappend wanted $name $value $tolerance
        }
    }
    close $handle
    return [list $fails $wanted $absent]
}

proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

foreach path [lsort [glob -directory [file join $here cases] *.sp]] {
    set name [file rootname [file tail $path]]
    lassign [expectations $path] must_fail wanted absent
    if {!$must_fail && [llength $wanted] == 0} {
        puts "FAIL $name: the case states no expectation"
        incr failed
        continue
    }

    set code [catch {exec ngspice -b $path 2>@1} output]
    set troubled [expr {$code != 0 || [regexp -line {^\s*Error|failed!} $output]}]
    set values [figures $output]

    set problems {}
    if {$must_fail} {
        if {!$troubled} { lappend problems "ngspice reported no error" }
        foreach figure $absent {
            if {[dict exists $values $figure]} {
                lappend problems "$figure = [dict get $values $figure] printed"
            }
        }
    } elseif {$troubled} {
        lappend problems "ngspice reported an error"
    }
    foreach {figure value tolerance} $wanted {
        if {![dict exists $values $figure]} {
            lappend problems "$figure not printed"
        } elseif {abs([dict get $values $figure] - $value) > $tolerance} {
            lappend problems "$figure = [dict get $values $figure], expected $value within $tolerance"
        }
    }

    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        incr failed
    } else {
        puts "ok   $name"
        incr passed
    }
}

puts "measurements: $passed passed, $failed failed"
exit [expr {$failed > 0}]
