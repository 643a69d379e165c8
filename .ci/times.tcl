# ------------------------------------------------------------------------------
# times.tcl         CI step and sign-off check times
# ------------------------------------------------------------------------------

package require json

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

lassign $argv steps report
if {[llength $argv] != 2} {
    puts stderr "usage: times.tcl STEPS REPORT"
    exit 2
}

if {[catch {
    # make check steps
    puts [format "%-34s %8s  %s" step seconds exit]
    foreach line [split [string trim [read_text $steps]] \n] {
        if {![regexp {^([^|]+)\|([0-9]+)\|([0-9]+)$} $line -> name seconds status]} {
            error "$steps: cannot read \"$line\""
        }
        puts [format "%-34s %8d  %d" $name $seconds $status]
    }

    # signoff checks, which run side by side, so their times overlap
    if {[file isfile $report]} {
        set data [json::json2dict [read_text $report]]
        puts ""
        puts [format "%-34s %8s  %s" "signoff check" seconds status]
        dict for {check body} [dict get $data checks] {
            set seconds [expr {[dict exists $body seconds] ? [dict get $body seconds] : 0}]
            puts [format "%-34s %8.0f  %s" $check $seconds [dict get $body status]]
        }
    } else {
        puts "no signoff report at $report"
    }
} message]} {
    puts stderr "times.tcl: $message"
    exit 1
}
