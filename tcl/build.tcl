# ------------------------------------------------------------------------------
# build.tcl         Magic entry point for drawing and views
# ------------------------------------------------------------------------------

# Magic sources this script before it would load the remaining command-line
# words as cells, so the script takes them and quits itself.
set script [file normalize [info script]]
set words {}
set seen 0
foreach word $argv {
    if {$seen} {
        lappend words $word
    } elseif {[file normalize $word] eq $script} {
        set seen 1
    }
}

set status 0
if {[catch {
    lappend auto_path [file dirname $script]
    package require eg

    set action draw
    set cells $words
    if {[lindex $words 0] in {-views -layout}} {
        set action [string range [lindex $words 0] 1 end]
        set cells [lrange $words 1 end]
    }
    if {![llength $cells]} {
        error "usage: build.tcl ?-views|-layout? CELL ..."
    }

    foreach cell $cells {
        switch -- $action {
            draw   { puts "drawn [{*}[eg::cell_command $cell]]" }
            views  { eg::views $cell }
            layout { eg::views::layout $cell }
        }
    }
} message]} {
    puts stderr "build.tcl: $message"
    set status 1
}
exit $status
