# ------------------------------------------------------------------------------
# draw.test         eg::draw arguments and floor plan
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require eg

# Every refusal must leave the folder empty, so eg::draw writes into a
# scratch root here.
set scratch [file join $root build test draw]
file delete -force $scratch
file mkdir $scratch
set eg::root $scratch
set magfolder [file join $scratch build mag]

proc written {} {
    global magfolder
    return [llength [glob -nocomplain -directory $magfolder *.mag]]
}

# ------------------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------------------

test draw-1.1 {unknown cell is refused and nothing is written} -body {
    list [catch {eg::draw eg_lkmon_nand_9 -stack 2 -pullup hvt -drive 1} message] $message [written]
} -match glob -result {1 {unknown cell "eg_lkmon_nand_9"; the cell table holds eg_lkmon_inv_1*} 0}

test draw-1.2 {stack 0, one below the least, is refused} -body {
    list [catch {eg::draw eg_lkmon_inv_1 -stack 0 -pullup hvt -drive 1} message] $message [written]
} -result {1 {eg::draw eg_lkmon_inv_1: -stack must be 1, 2 or 3, got "0"} 0}

test draw-1.3 {stack 4, one above the most, is refused} -body {
    list [catch {eg::draw eg_lkmon_inv_1 -stack 4 -pullup hvt -drive 1} message] $message [written]
} -result {1 {eg::draw eg_lkmon_inv_1: -stack must be 1, 2 or 3, got "4"} 0}

test draw-1.4 {pull-up of an unknown kind is refused} -body {
    list [catch {eg::draw eg_lkmon_inv_1 -stack 2 -pullup nokit -drive 1} message] $message [written]
} -result {1 {eg::draw eg_lkmon_inv_1: -pullup must be hvt or lvt, got "nokit"} 0}

test draw-1.5 {drive 3 is refused} -body {
    list [catch {eg::draw eg_lkmon_inv_1 -stack 2 -pullup hvt -drive 3} message] $message [written]
} -result {1 {eg::draw eg_lkmon_inv_1: -drive must be 1 or 2, got "3"} 0}

test draw-1.6 {PDK_ROOT unset is refused} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    list [catch {eg::draw eg_lkmon_inv_1 -stack 2 -pullup hvt -drive 1} message] $message [written]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 {PDK_ROOT is not set; it must name the folder that holds sky130A} 0}

test draw-1.7 {stack that is no number is refused} -body {
    list [catch {eg::draw eg_lkmon_inv_1 -stack two -pullup hvt -drive 1} message] $message [written]
} -result {1 {eg::draw eg_lkmon_inv_1: -stack must be 1, 2 or 3, got "two"} 0}

test draw-1.8 {missing -pullup is refused} -body {
    list [catch {eg::draw eg_lkmon_inv_1 -stack 2 -drive 1} message] $message [written]
} -result {1 {eg::draw eg_lkmon_inv_1: -pullup is missing} 0}

test draw-1.12 {missing -stack is refused} -body {
    list [catch {eg::draw eg_lkmon_inv_1 -pullup hvt} message] $message [written]
} -result {1 {eg::draw eg_lkmon_inv_1: -stack is missing} 0}

test draw-1.13 {drive defaults to 1 when -drive is left out} -body {
    eg::draw::arguments eg_lkmon_inv_1 {-stack 2 -pullup hvt}
} -result {drive 1 stack 2 pullup hvt}

test draw-1.14 {drive 2 is refused when given after the default} -body {
    list [catch {eg::draw eg_lkmon_inv_1 -stack 2 -pullup hvt -drive 2} message] $message [written]
} -result {1 {eg::draw eg_lkmon_inv_1: drive 2 has no layout in this generator yet} 0}

test draw-1.9 {unknown option is refused} -body {
    list [catch {eg::draw eg_lkmon_inv_1 -stack 2 -pullup hvt -drive 1 -width 3} message] $message [written]
} -result {1 {eg::draw eg_lkmon_inv_1: unknown option -width; expected -stack, -pullup and -drive} 0}

test draw-1.10 {lvt pull-up, legal but not drawn yet, is refused by name} -body {
    list [catch {eg::draw eg_lkmon_inv_1 -stack 2 -pullup lvt -drive 1} message] $message [written]
} -result {1 {eg::draw eg_lkmon_inv_1: the lvt pull-up has no layout in this generator yet} 0}

test draw-1.11 {drive 2, legal but not drawn yet, is refused by name} -body {
    list [catch {eg::draw eg_lkmon_inv_1 -stack 2 -pullup hvt -drive 2} message] $message [written]
} -result {1 {eg::draw eg_lkmon_inv_1: drive 2 has no layout in this generator yet} 0}

# ------------------------------------------------------------------------------
# contact rows
# ------------------------------------------------------------------------------

test draw-2.1 {one contact fits exactly} -body {
    eg::draw::contact_rows 100 134 test
} -result 100

test draw-2.2 {one grid step short of one contact fails} -body {
    eg::draw::contact_rows 100 133 test
} -returnCodes error -result {no room for a contact on test (100 to 133)}

test draw-2.3 {two contacts need one pitch more} -body {
    list [eg::draw::contact_rows 100 202 test] [eg::draw::contact_rows 100 201 test]
} -result {{100 168} 133}

# ------------------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------------------

proc plan_for {stack args} {
    set sizes [dict merge [eg::stack_sizes 2 hvt] {footer_w 0.65 footer_l 0.15 header_w 1.0 header_l 0.15} $args]
    return [eg::draw::plan $stack $sizes]
}

proc count {plan layer} {
    set total 0
    foreach box [dict get $plan boxes] {
        if {[lindex $box 0] eq $layer} { incr total }
    }
    return $total
}

test draw-3.1 {stack 2 plan is seven sites wide with 5 p gates and 3 n gates} -body {
    set plan [plan_for 2]
    list [dict get $plan width] [count $plan scpmoshvt] [count $plan scnmos]
} -result {644 5 3}

test draw-3.2 {stack 1 and 3 plans draw the matching gate counts} -body {
    set one [plan_for 1]
    set three [plan_for 3]
    list [count $one scpmoshvt] [count $one scnmos] [count $three scpmoshvt] [count $three scnmos]
} -result {3 2 7 4}

test draw-3.3 {every port of the subckt line has a pin box} -body {
    lsort [dict keys [dict get [plan_for 2] pins]]
} -result [lsort [lmap {name use class} $eg::draw::ports {set name}]]

test draw-3.4 {implant hints span the cell width at the template rows} -body {
    dict get [plan_for 2] hints
} -result {NSDM {0 -38 644 203} PSDM {0 271 644 582} HVTP {0 250 644 544}}

test draw-3.5 {one pull-up finger is refused by the plan} -body {
    plan_for 2 pfet_fingers 1
} -returnCodes error -result {a pull-up of 1 fingers has no floor plan; the plan draws two}

test draw-3.6 {a pfet taller than the p row is refused} -body {
    plan_for 2 pfet_w 1.05 header_w 1.05
} -returnCodes error -result {a pfet of 210 steps does not fit the template's p row}

test draw-3.7 {an nfet taller than the n row is refused} -body {
    plan_for 2 nfet_w 0.66
} -returnCodes error -result {an nfet of 132 steps does not fit the template's n row}

# ------------------------------------------------------------------------------
# documented form in Magic
# ------------------------------------------------------------------------------

# The lines go to Magic on standard input, as a user types them at its
# prompt. Each form draws into its own root, away from the refusal folder.
proc magic_session {lines} {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script "[join $lines \n]\nquit -noprompt\n"
    return [exec magic -dnull -noconsole -rcfile $rcfile << $script 2>@1]
}

proc mag_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    regsub -line {^timestamp [0-9]+$} $text {timestamp} text
    return $text
}

set short [file join $scratch magic short]
set full [file join $scratch magic full]

test draw-4.1 {eg::draw CELL -stack 2 -pullup hvt in Magic saves the cell that -drive 1 saves} -body {
    set output [magic_session [list \
        [list lappend auto_path [file join $root tcl]] \
        {package require eg} \
        [list set eg::root $short] \
        {eg::draw eg_lkmon_inv_1 -stack 2 -pullup hvt} \
        [list set eg::root $full] \
        {eg::draw eg_lkmon_inv_1 -stack 2 -pullup hvt -drive 1}]]
    set saved [file join $short build mag eg_lkmon_inv_1.mag]
    set reference [file join $full build mag eg_lkmon_inv_1.mag]
    list [string match {*is missing*} $output] [file isfile $saved] [file isfile $reference] \
        [expr {[mag_text $saved] eq [mag_text $reference]}]
} -result {0 1 1 1}

test draw-4.2 {the saved cell holds every port in subckt order and the mask hints} -body {
    set text [mag_text [file join $short build mag eg_lkmon_inv_1.mag]]
    set ports [lmap {match name index} [regexp -all -inline -line \
        {^flabel \S+ .* (\S+)\nport ([0-9]+) } $text] {list $index $name}]
    set hints [regexp -all -inline -line {^string MASKHINTS_\S+ .*$} $text]
    list [lmap pair [lsort -integer -index 0 $ports] {lindex $pair 1}] $hints
} -result {{A C1 C0 VGND VNB VPB VPWR Y} {{string MASKHINTS_NSDM 0 -38 644 203} {string MASKHINTS_PSDM 0 271 644 582} {string MASKHINTS_HVTP 0 250 644 544}}}

cleanupTests
