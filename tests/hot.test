# ------------------------------------------------------------------------------
# hot.test          hot n-sense chains and their figures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root char]
package require egchar
source [file join $root char bench.tcl]

set cases [file join $root tests cases]
set work [file join $root build test hot]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc case {name} {
    global cases
    return [file join $cases $name.txt]
}

proc logs {tt ff} {
    return [dict create tt [case $tt] ff [case $ff]]
}

# the line of one figure or case, by its name
proc named {lines name} {
    set found [lsearch -all -inline -regexp $lines "^${name}( |\$)"]
    if {[llength $found] != 1} {
        error "$name is on [llength $found] lines"
    }
    return [lindex $found 0]
}

# A key of one [[spec]] or [[bench]] entry of the project's configuration,
# unquoted, a list as its words
proc row_value {row key} {
    global root
    set text [eg::char::read_file [file join $root signoff egleakmon.toml]]
    foreach block [split [string map [list {[[spec]]} \x01 {[[bench]]} \x01] $text] \x01] {
        if {[regexp [format {name\s*=\s*"%s"} $row] $block]
                && [regexp [format {(?:^|\n)%s\s*=\s*(\[[^]]*\]|[^\n]*)} $key] $block -> value]} {
            return [string trim [string map {[ "" ] "" , " " \" ""} $value]]
        }
    }
    error "no $key for row $row"
}

# cell and the nets on A and Y of each ring stage, by instance
proc ring_stages {} {
    global root
    set stages {}
    foreach {match cell name ports} [regexp -all -inline -line \
            {^\s*(\w+)\s+(stage\d+)\s*\((.*)\);} [eg::char::read_file [file join $root block eg_ring.v]]] {
        regexp {\.A\(([^)]+)\)} $ports -> input
        regexp {\.Y\(([^)]+)\)} $ports -> output
        dict set stages $name [dict create cell $cell input $input output $output]
    }
    return $stages
}

# cell of each role in the deck's chains, by stage
proc deck_chains {} {
    global root
    set chains {}
    foreach {match role stage cell} [regexp -all -inline -line \
            {^X(drive|sense|load)_(stage\d+)\s.*\s(\w+)\s*$} [eg::char::read_file [file join $root benches hot.sp]]] {
        dict set chains $stage $role $cell
    }
    return $chains
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

test hot-1.1 {every case crosses: six case lines and the longest of each cell} -body {
    eg::char::hot_figures [logs hot_tt_crossing hot_ff_crossing]
} -result [list \
    {tleak_n_hot_eg_lkmon_inv_s1_1_tt_1v60 = 5.100000e-04} \
    {tleak_n_hot_eg_lkmon_inv_s1_1_tt_1v80 = 5.200000e-04} \
    {tleak_n_hot_eg_lkmon_inv_s1_1_tt_1v95 = 7.000000e-04} \
    {tleak_n_hot_eg_lkmon_inv_s1_1_ff_1v60 = 4.100000e-04} \
    {tleak_n_hot_eg_lkmon_inv_s1_1_ff_1v80 = 4.200000e-04} \
    {tleak_n_hot_eg_lkmon_inv_s1_1_ff_1v95 = 4.300000e-04} \
    {tleak_n_hot_eg_lkmon_inv_s1_1 = 7.000000e-04} \
    {tleak_n_hot_eg_lkmon_inv_1_tt_1v60 = 9.000000e-04} \
    {tleak_n_hot_eg_lkmon_inv_1_tt_1v80 = 4.100000e-04} \
    {tleak_n_hot_eg_lkmon_inv_1_tt_1v95 = 4.200000e-04} \
    {tleak_n_hot_eg_lkmon_inv_1_ff_1v60 = 3.100000e-04} \
    {tleak_n_hot_eg_lkmon_inv_1_ff_1v80 = 3.200000e-04} \
    {tleak_n_hot_eg_lkmon_inv_1_ff_1v95 = 3.300000e-04} \
    {tleak_n_hot_eg_lkmon_inv_1 = 9.000000e-04} \
    {tleak_n_hot_eg_lkmon_inv_2_tt_1v60 = 2.300000e-04} \
    {tleak_n_hot_eg_lkmon_inv_2_tt_1v80 = 2.400000e-04} \
    {tleak_n_hot_eg_lkmon_inv_2_tt_1v95 = 2.500000e-04} \
    {tleak_n_hot_eg_lkmon_inv_2_ff_1v60 = 1.700000e-04} \
    {tleak_n_hot_eg_lkmon_inv_2_ff_1v80 = 1.800000e-04} \
    {tleak_n_hot_eg_lkmon_inv_2_ff_1v95 = 8.000000e-04} \
    {tleak_n_hot_eg_lkmon_inv_2 = 8.000000e-04}]

test hot-1.2 {the longest case is picked first, in the middle and last} -body {
    set lines [eg::char::hot_figures [logs hot_tt_crossing hot_ff_crossing]]
    lmap cell {eg_lkmon_inv_1 eg_lkmon_inv_s1_1 eg_lkmon_inv_2} {
        named $lines tleak_n_hot_$cell
    }
} -result {{tleak_n_hot_eg_lkmon_inv_1 = 9.000000e-04} {tleak_n_hot_eg_lkmon_inv_s1_1 = 7.000000e-04} {tleak_n_hot_eg_lkmon_inv_2 = 8.000000e-04}}

test hot-1.3 {t_leak just past the row's 10 s is printed as read, for the row to judge} -body {
    set lines [eg::char::hot_figures [logs hot_tt_crossing hot_ff_past_limit]]
    set maximum [row_value tleak_n_hot_eg_lkmon_inv_s1_1 max]
    set past [lindex [named $lines tleak_n_hot_eg_lkmon_inv_s1_1] end]
    set inside [lindex [named $lines tleak_n_hot_eg_lkmon_inv_1] end]
    list $past $inside [expr {$past > $maximum}] [expr {$inside <= $maximum}]
} -result {1.000010e+01 9.999990e+00 1 1}

test hot-1.4 {the cases of today's cells: no figure where a case stalls} -body {
    set lines [eg::char::hot_figures [logs hot_tt_today hot_ff_today]]
    list [named $lines tleak_n_hot_eg_lkmon_inv_s1_1] [named $lines tleak_n_hot_eg_lkmon_inv_1] \
        [named $lines tleak_n_hot_eg_lkmon_inv_1_tt_1v80] [named $lines tleak_n_hot_eg_lkmon_inv_1_ff_1v80] \
        [named $lines tleak_n_hot_eg_lkmon_inv_2]
} -result [list \
    {tleak_n_hot_eg_lkmon_inv_s1_1 fails: no crossing at tt 1.60 V, tt 1.80 V, tt 1.95 V, ff 1.60 V, ff 1.80 V, ff 1.95 V} \
    {tleak_n_hot_eg_lkmon_inv_1 fails: no crossing at ff 1.60 V, ff 1.80 V, ff 1.95 V} \
    {tleak_n_hot_eg_lkmon_inv_1_tt_1v80 = 3.828553e-04} \
    {tleak_n_hot_eg_lkmon_inv_1_ff_1v80 stall: no crossing, the load at 0.0394267 V and the sensing output at 1.13778 V after 20 s from the DC start} \
    {tleak_n_hot_eg_lkmon_inv_2 fails: no crossing at ff 1.60 V, ff 1.80 V, ff 1.95 V}]

test hot-1.5 {a case missing from a log leaves its cell without a figure} -body {
    set lines [eg::char::hot_figures [logs hot_tt_crossing hot_ff_missing]]
    list [named $lines tleak_n_hot_eg_lkmon_inv_2_ff_1v80] [named $lines tleak_n_hot_eg_lkmon_inv_2] \
        [named $lines tleak_n_hot_eg_lkmon_inv_1]
} -result [list \
    {tleak_n_hot_eg_lkmon_inv_2_ff_1v80 missing: the ff log has no line for it} \
    {tleak_n_hot_eg_lkmon_inv_2 fails: no line at ff 1.80 V} \
    {tleak_n_hot_eg_lkmon_inv_1 = 9.000000e-04}]

test hot-1.6 {a t_leak with a unit after it fails} -body {
    eg::char::hot_figures [logs hot_tt_crossing hot_ff_garbled]
} -returnCodes error -result "garbled t_leak in [case hot_ff_garbled]:\
    \"tleak_eg_lkmon_inv_1_at_1v80=  3.200000e-04s targ=  1.000000e-03 trig=  5.000000e-04\""

test hot-1.7 {a negative t_leak fails} -body {
    eg::char::hot_figures [logs hot_tt_crossing hot_ff_negative]
} -returnCodes error -match glob -result "garbled t_leak in *: \"tleak_eg_lkmon_inv_1_at_1v80=  -3.200000e-04 *"

test hot-1.8 {a case printed twice fails} -body {
    eg::char::hot_figures [logs hot_tt_crossing hot_ff_twice]
} -returnCodes error -result "t_leak of eg_lkmon_inv_2 at ff 1v60 printed twice in [case hot_ff_twice]"

test hot-1.9 {a case with both a t_leak and a stall fails} -body {
    eg::char::hot_figures [logs hot_tt_crossing hot_ff_both]
} -returnCodes error -result {eg_lkmon_inv_2 at ff 1.60 V has both a t_leak and a stall}

test hot-1.10 {a missing log fails} -body {
    eg::char::hot_figures [logs hot_tt_crossing hot_ff_absent]
} -returnCodes error -result "[case hot_ff_absent] not found"

test hot-1.11 {a process without a log fails} -body {
    eg::char::hot_figures [dict create tt [case hot_tt_crossing]]
} -returnCodes error -result {no ff log of the hot chains}

# ------------------------------------------------------------------------------
# deck and configuration
# ------------------------------------------------------------------------------

test hot-2.1 {each chain holds the sensing cell between its neighbours in the ring} -body {
    set stages [ring_stages]
    set chains [deck_chains]
    set problems {}
    dict for {stage roles} $chains {
        set sense [dict get $stages $stage]
        set driver ""
        set load ""
        dict for {name other} $stages {
            if {[dict get $other output] eq [dict get $sense input]} { set driver [dict get $other cell] }
            if {[dict get $other input] eq [dict get $sense output]} { set load [dict get $other cell] }
        }
        foreach role {drive sense load} cell [list $driver [dict get $sense cell] $load] {
            if {[dict get $roles $role] ne $cell} {
                lappend problems "$stage $role: [dict get $roles $role] in the deck, $cell in the ring"
            }
        }
    }
    list [lsort [lmap {stage roles} $chains {dict get $roles sense}]] $problems
} -result {{eg_lkmon_inv_1 eg_lkmon_inv_2 eg_lkmon_inv_s1_1} {}}

test hot-2.2 {the deck's cells and supplies are those the figures are read for} -body {
    set text [eg::char::read_file [file join $root benches hot.sp]]
    regexp -line {^set cells\s*=\s*\((.*)\)} $text -> cells
    regexp -line {^set labels\s*=\s*\((.*)\)} $text -> labels
    list [expr {[lsort $cells] eq [lsort $eg::char::hot_cells]}] \
        [expr {[lmap label $labels {string range $label 3 end}] eq $eg::char::hot_supplies}]
} -result {1 1}

test hot-2.3 {the bench's cells hold every cell of the deck} -body {
    set listed [row_value hot cell]
    set used [lsort -unique [concat {*}[lmap roles [dict values [deck_chains]] {dict values $roles}]]]
    lmap cell $used {expr {$cell in $listed ? [continue] : $cell}}
} -result {}

test hot-2.4 {a row per sensing cell, at most 10 s, on the hot figure, at tt alone} -body {
    lmap cell $eg::char::hot_cells {
        list [row_value tleak_n_hot_$cell figure] [row_value tleak_n_hot_$cell max] \
            [row_value tleak_n_hot_$cell corners]
    }
} -result {{hot.tleak_n_hot_eg_lkmon_inv_s1_1 10 tt_025C_1v80} {hot.tleak_n_hot_eg_lkmon_inv_1 10 tt_025C_1v80} {hot.tleak_n_hot_eg_lkmon_inv_2 10 tt_025C_1v80}}

test hot-2.5 {the session deck keeps the title first and takes its models from the process} -body {
    set bench [split [eg::char::read_file [file join $root benches hot.sp]] \n]
    set deck [split [eg::char::hot_deck cells.spice ff] \n]
    list [expr {[lindex $deck 0] eq [lindex $bench 0]}] [lindex $deck 1] [lindex $deck 2] \
        [llength [lsearch -all -regexp $bench {^\.(lib|include)\M}]]
} -result [list 1 ".lib [eg::char::model_library] ff" {.include cells.spice} 0]

# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------

test hot-3.1 {the hot bench outside signoff fails} -body {
    set environment [array get env]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set status [catch {exec tclsh [file join $root char bench.tcl] hot 2>@1} message]
    array set env $environment
    list $status $message
} -result {1 {bench.tcl: SIGNOFF_DIR is not set; the bench runs under signoff
child process exited abnormally}}

test hot-3.2 {the hot bench without the cells' netlist fails} -body {
    set environment [array get env]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set env(SIGNOFF_DIR) $work
    set status [catch {exec tclsh [file join $root char bench.tcl] hot 2>@1} message]
    array unset env SIGNOFF_*
    array set env $environment
    list $status $message
} -result {1 {bench.tcl: SIGNOFF_NETLIST is not set; the bench runs under signoff
child process exited abnormally}}

cleanupTests
