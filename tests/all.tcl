# ------------------------------------------------------------------------------
# all.tcl           unit test runner
# ------------------------------------------------------------------------------

# Each test file runs in its own tclsh. A file passes only when it exits
# cleanly and its summary line counts no failure, or every failure is a
# listed miss; a listed miss that passes again is reported too, so that the
# list in tests/misses stays true.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
if {[lindex $argv 0] eq "-dir"} {
    set here [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
cd $root

# listed misses
set misses {}
set list [file join $here misses]
if {[file isfile $list]} {
    set stream [open $list]
    foreach line [split [read $stream] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts stderr "tests/misses: a line needs a test name and a reason: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    close $stream
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name.test}]
}
if {![llength $files]} {
    puts stderr "no test files in $here"
    exit 1
}

set problems {}
set failed_names {}
set totals {total 0 passed 0 skipped 0 failed 0}
foreach file $files {
    set name [file tail $file]
    set started [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts $output

    set counts [regexp -all -inline -line \
        {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} $output]
    if {[llength $counts] != 5} {
        lappend problems "$name: no single tcltest summary line"
        continue
    }
    lassign [lrange $counts 1 end] total passed skipped failed
    foreach key {total passed skipped failed} {
        dict incr totals $key [set $key]
    }
    if {$skipped} {
        lappend problems "$name: $skipped tests skipped"
    }
    foreach {match test} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        lappend failed_names $test
    }
    if {$status && !$failed} {
        lappend problems "$name: exited abnormally"
    }
    puts [format "%-24s %4d tests %6.1f s" $name $total $seconds]
}

foreach test $failed_names {
    if {![dict exists $misses $test]} {
        lappend problems "$test failed"
    }
}
dict for {test reason} $misses {
    if {$test ni $failed_names && [llength $argv] == 0} {
        lappend problems "$test is listed as a miss but did not fail"
    }
}

puts "\nall.tcl: [dict get $totals total] tests, [dict get $totals passed] passed,\
    [dict get $totals skipped] skipped, [dict get $totals failed] failed"
dict for {test reason} $misses {
    if {$test in $failed_names} {
        puts "listed miss: $test ($reason)"
    }
}
if {[llength $problems]} {
    puts stderr "all.tcl: [join $problems "\nall.tcl: "]"
    exit 1
}
exit 0
