# ------------------------------------------------------------------------------
# runner.test       unit test runner verdicts
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root tests all.tcl]
set work [file join $root build test runner]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# one test file a case, with a tcltest body that passes or fails
proc case_file {folder name body} {
    write_file [file join $folder $name.test] [string map [list @NAME@ $name @BODY@ $body] {
package require tcltest 2
namespace import ::tcltest::*
test @NAME@-1 {case} -body {@BODY@} -result 1
cleanupTests
}]
}

proc run_in {folder} {
    global runner
    set status [catch {exec [info nameofexecutable] $runner -dir $folder 2>@1} output]
    return [list $status $output]
}

proc fresh {name} {
    global work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

test runner-1.1 {passing file passes} -body {
    set folder [fresh pass]
    case_file $folder good {expr 1}
    lindex [run_in $folder] 0
} -result 0

test runner-1.2 {failing test fails the run and is named} -body {
    set folder [fresh fail]
    case_file $folder good {expr 1}
    case_file $folder bad {expr 2}
    lassign [run_in $folder] status output
    list $status [string match {*bad-1 failed*} $output]
} -result {1 1}

test runner-1.3 {listed miss that fails does not fail the run and is printed} -body {
    set folder [fresh miss]
    case_file $folder bad {expr 2}
    write_file [file join $folder misses] "bad-1  known to fail for a test of the runner\n"
    lassign [run_in $folder] status output
    list $status [string match {*listed miss: bad-1 (known to fail*} $output]
} -result {0 1}

test runner-1.4 {listed miss that passes fails the run} -body {
    set folder [fresh stale]
    case_file $folder good {expr 1}
    write_file [file join $folder misses] "good-1  listed by mistake\n"
    lassign [run_in $folder] status output
    list $status [string match {*good-1 is listed as a miss but did not fail*} $output]
} -result {1 1}

test runner-1.5 {file that dies before its summary fails the run} -body {
    set folder [fresh crash]
    write_file [file join $folder crash.test] "error {died early}\n"
    lassign [run_in $folder] status output
    list $status [string match {*crash.test: no single tcltest summary line*} $output]
} -result {1 1}

test runner-1.6 {skipped test fails the run} -body {
    set folder [fresh skip]
    write_file [file join $folder skip.test] {
package require tcltest 2
namespace import ::tcltest::*
test skip-1 {case} -constraints nonexistent -body {expr 1} -result 1
cleanupTests
}
    lassign [run_in $folder] status output
    list $status [string match {*skip.test: 1 tests skipped*} $output]
} -result {1 1}

test runner-1.7 {folder without test files fails} -body {
    set folder [fresh empty]
    lassign [run_in $folder] status output
    list $status [string match {*no test files in*} $output]
} -result {1 1}

test runner-1.8 {misses line without a reason fails} -body {
    set folder [fresh garbled]
    case_file $folder good {expr 1}
    write_file [file join $folder misses] "good-1\n"
    lassign [run_in $folder] status output
    list $status [string match {*a line needs a test name and a reason*} $output]
} -result {1 1}

cleanupTests
