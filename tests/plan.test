# ------------------------------------------------------------------------------
# plan.test         make block plan on a clean tree
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require eg

# ------------------------------------------------------------------------------
# clean tree and plan
# ------------------------------------------------------------------------------

# The committed files stand in for a fresh clone. The flags of a make that
# runs the unit tests would reach this one through the environment, so they
# are cleared.
set tree [file join $root build test plantree]
set status [catch {
    file delete -force $tree
    file mkdir $tree
    foreach path [split [string trimright [exec git -C $root ls-files -z] \0] \0] {
        file mkdir [file join $tree [file dirname $path]]
        file copy [file join $root $path] [file join $tree $path]
    }
    unset -nocomplain ::env(MAKEFLAGS) ::env(MFLAGS) ::env(MAKELEVEL)
    cd $tree
    exec make -n block 2>@1
} plan_text]
cd $root

proc plan {} {
    global status plan_text
    if {$status} {
        return -code error "no plan of make block: $plan_text"
    }
    return $plan_text
}

proc count {pattern} {
    return [regexp -all -line -- $pattern [plan]]
}

# first line of the plan that matches
proc line_of {pattern} {
    set index [lsearch -regexp [split [plan] \n] $pattern]
    if {$index < 0} {
        return -code error "no line of the plan matches $pattern"
    }
    return $index
}

set flow {-C \S+ DESIGN_CONFIG=\S*/block/config\.mk }
set tt_session {^tclsh char/run\.tcl sim tt$}

# ------------------------------------------------------------------------------
# plan
# ------------------------------------------------------------------------------

test plan-1.1 {every cell is drawn once} -body {
    lmap cell [eg::cell_names] {count "tcl/build\\.tcl $cell > "}
} -result [lrepeat [llength [eg::cell_names]] 1]

test plan-1.2 {the tt session runs once and no other corner runs} -body {
    list [count $tt_session] [count {char/run\.tcl sim ss}]
} -result {1 0}

test plan-1.3 {every cell and the kit's inverters are extracted before the tt session} -body {
    set session [line_of $tt_session]
    lmap cell [list {*}[eg::cell_names] sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2] {
        expr {[line_of "^signoff extract \\S+ .*\\m$cell\\M"] < $session}
    }
} -result [lrepeat [expr {[llength [eg::cell_names]] + 2}] 1]

test plan-1.4 {the flow comes after the tt session, once} -body {
    list [count $flow] [expr {[line_of $flow] > [line_of $tt_session]}]
} -result {1 1}

test plan-1.5 {make -n ran nothing in the tree} -body {
    plan
    file exists [file join $tree build]
} -result 0

cleanupTests
