# ------------------------------------------------------------------------------
# cells.test        make cells on a clean tree
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require eg

# A copy of the sources stands in for a fresh clone, so the build folder of
# the work tree is left alone.
set tree [file join $root build test cleantree]
file delete -force $tree
file mkdir $tree
foreach part {Makefile tcl cells} {
    file copy [file join $root $part] $tree
}

test cells-1.1 {make cells writes exactly the cells of the table} -body {
    exec make -C $tree cells 2>@1
    lsort [lmap path [glob -nocomplain -directory [file join $tree build mag] *] {file tail $path}]
} -result [lsort [lmap cell [eg::cell_names] {string cat $cell .mag}]]

test cells-1.2 {each drawn cell keeps its mask hints and magscale} -body {
    set missing {}
    foreach cell [eg::cell_names] {
        set stream [open [file join $tree build mag $cell.mag]]
        set text [read $stream]
        close $stream
        foreach line {{magscale 1 2} {string MASKHINTS_NSDM } {string MASKHINTS_PSDM } {string MASKHINTS_HVTP }} {
            if {[string first $line $text] < 0} {
                lappend missing "$cell: $line"
            }
        }
    }
    set missing
} -result {}

test cells-1.3 {a table with an unknown cell makes make cells fail} -setup {
    set table [file join $tree tcl cells.tcl]
    file copy -force $table $table.saved
    set stream [open $table a]
    puts $stream {dict set eg::cells eg_lkmon_nokit_1 {-stack 2 -pullup nokit -drive 1}}
    close $stream
} -body {
    list [catch {exec make -C $tree cells 2>@1} output] \
        [string match {*-pullup must be hvt or lvt, got "nokit"*} $output]
} -cleanup {
    file rename -force $table.saved $table
} -result {1 1}

cleanupTests
