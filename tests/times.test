# ------------------------------------------------------------------------------
# times.test        CI step and check time table
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root .ci times.tcl]
set work [file join $root build test times]
file delete -force $work
file mkdir $work

proc write_case {name text} {
    global work
    set path [file join $work $name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

proc times {args} {
    global script
    return [exec [info nameofexecutable] $script {*}$args 2>@1]
}

set steps [write_case steps.txt "unit tests|41|0\nsim|160|0\n"]
set report [write_case report.json {{"checks": {"drc": {"status": "pass", "seconds": 15.2}, "lock": {"status": "n/a"}}}}]

test times-1.1 {steps and checks are listed with their seconds} -body {
    times $steps $report
} -match glob -result "*unit tests*41  0*sim*160  0*drc*15  pass*lock*0  n/a"

test times-1.2 {a garbled step line fails} -body {
    times [write_case garbled.txt "unit tests|41 s|0\n"] $report
} -returnCodes error -match glob -result {*cannot read "unit tests|41 s|0"*}

test times-1.3 {a missing step file fails} -body {
    times [file join $work none.txt] $report
} -returnCodes error -match glob -result {*none.txt not found*}

test times-1.4 {a missing report is named, not taken as an empty one} -body {
    times $steps [file join $work none.json]
} -match glob -result {*no signoff report at *none.json}

test times-1.5 {a garbled report fails} -body {
    times $steps [write_case garbled.json "\{\"checks\": "]
} -returnCodes error -match glob -result {*times.tcl: unexpected*}

cleanupTests
