# ------------------------------------------------------------------------------
# roen.test         ring-enable NAND generator and dispatch
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require eg

# Every refusal must leave the folder empty, so the generators write into a
# scratch root here.
set scratch [file join $root build test roen]
file delete -force $scratch
file mkdir $scratch
set eg::root $scratch
set magfolder [file join $scratch build mag]

proc written {} {
    global magfolder
    return [llength [glob -nocomplain -directory $magfolder *.mag]]
}

# The limit cases start from this set, so that they do not move with the
# sizes chosen for the cell.
set reference {
    pon1  {w 1.00  l 0.15}
    pon2  {w 1.00  l 0.15}
    pa    {w 1.00  l 0.15}
    pb    {w 1.00  l 0.15}
    na    {w 0.42  l 0.18}
    nb    {w 0.42  l 0.18}
    non   {w 0.65  l 0.15}
}

proc plan_with {device key value} {
    global reference
    set sizes $reference
    dict set sizes $device $key $value
    return [eg::roen::plan $sizes]
}

proc count {plan layer} {
    set total 0
    foreach box [dict get $plan boxes] {
        if {[lindex $box 0] eq $layer} { incr total }
    }
    return $total
}

# ------------------------------------------------------------------------------
# dispatch
# ------------------------------------------------------------------------------

test roen-1.1 {the cell table gives the NAND to eg::roen and the monitor to eg::draw} -body {
    list [eg::cell_command eg_roen_nand2_1] [eg::cell_command eg_lkmon_inv_1]
} -result {{eg::roen eg_roen_nand2_1} {eg::draw eg_lkmon_inv_1 -stack 2 -pullup hvt -drive 1}}

test roen-1.2 {eg::draw refuses the NAND by name and writes nothing} -body {
    list [catch {eg::draw eg_roen_nand2_1 -stack 2 -pullup hvt -drive 1} message] $message [written]
} -result {1 {eg::draw eg_roen_nand2_1: the cell table gives this cell to eg::roen} 0}

test roen-1.3 {eg::roen refuses a monitor cell by name and writes nothing} -body {
    list [catch {eg::roen eg_lkmon_inv_1} message] $message [written]
} -result {1 {eg::roen eg_lkmon_inv_1: the cell table gives this cell to eg::draw} 0}

test roen-1.4 {eg::roen refuses an unknown cell and writes nothing} -body {
    list [catch {eg::roen eg_roen_nand9_1} message] $message [written]
} -match glob -result {1 {unknown cell "eg_roen_nand9_1"; the cell table holds *eg_roen_nand2_1*} 0}

test roen-1.5 {eg::roen refuses any option} -body {
    list [catch {eg::roen eg_roen_nand2_1 -stack 2} message] $message [written]
} -result {1 {eg::roen eg_roen_nand2_1: takes no options, got "-stack 2"} 0}

test roen-1.6 {a table entry naming a generator with no command is refused} -setup {
    set saved $eg::cells
    dict set eg::cells eg_roen_nokit_1 {-generator nokit}
} -body {
    eg::cell_command eg_roen_nokit_1
} -cleanup {
    set eg::cells $saved
} -returnCodes error -result {cell eg_roen_nokit_1 names generator "nokit", which has no command eg::nokit}

# ------------------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------------------

test roen-2.1 {plan is nine whole sites wide} -body {
    set plan [eg::roen::plan $eg::roen::sizes]
    set site [eg::draw::grid $eg::template::site_width]
    list [dict get $plan width] [expr {[dict get $plan width] % $site}]
} -result {828 0}

test roen-2.2 {plan draws six p gates and three n gates} -body {
    set plan [eg::roen::plan $eg::roen::sizes]
    list [count $plan scpmoshvt] [count $plan scnmos]
} -result {6 3}

test roen-2.3 {every port of the subckt line has a pin box} -body {
    lsort [dict keys [dict get [eg::roen::plan $eg::roen::sizes] pins]]
} -result [lsort [lmap {name use class} $eg::roen::ports {set name}]]

test roen-2.4 {implant hints span the cell width at the template rows} -body {
    dict get [eg::roen::plan $eg::roen::sizes] hints
} -result {NSDM {0 -38 828 203} PSDM {0 271 828 582} HVTP {0 250 828 544}}

test roen-2.5 {gate sizes as drawn, in grid steps, p from the left then n} -body {
    set plan [eg::roen::plan $eg::roen::sizes]
    set sizes {}
    foreach layer {scpmoshvt scnmos} {
        foreach box [dict get $plan boxes] {
            lassign $box name x1 y1 x2 y2
            if {$name eq $layer} { lappend sizes [list $layer [expr {$y2 - $y1}] [expr {$x2 - $x1}]] }
        }
    }
    set sizes
} -result [concat [lrepeat 2 {scpmoshvt 200 30}] {{scpmoshvt 134 30}} [lrepeat 2 {scpmoshvt 134 32}] \
    {{scpmoshvt 134 30} {scnmos 130 30} {scnmos 84 130} {scnmos 84 84}}]

# ------------------------------------------------------------------------------
# sizes at and past the limits of the row
# ------------------------------------------------------------------------------

test roen-3.1 {p width of 1.00 um, the full row, is accepted} -body {
    dict get [plan_with pb w 1.00] width
} -result 736

test roen-3.2 {p width of 1.05 um, one step past the row, is refused} -body {
    plan_with pb w 1.05
} -returnCodes error -result {device pb: w 1.05 is outside the p row, which takes 0.42 to 1.00 um}

test roen-3.3 {n width of 0.65 um, the full row, is accepted} -body {
    dict get [plan_with na w 0.65] width
} -result 736

test roen-3.4 {n width of 0.66 um, one step past the row, is refused} -body {
    plan_with nb w 0.66
} -returnCodes error -result {device nb: w 0.66 is outside the n row, which takes 0.42 to 0.65 um}

test roen-3.5 {n width of 0.42 um is accepted and 0.415 um is refused} -body {
    list [dict get [plan_with non w 0.42] width] [catch {plan_with non w 0.415} message] $message
} -result {736 1 {device non: w 0.415 is outside the n row, which takes 0.42 to 0.65 um}}

test roen-3.6 {gate length of 0.15 um is accepted and 0.145 um is refused} -body {
    list [dict get [plan_with na l 0.15] width] [catch {plan_with na l 0.145} message] $message
} -result {736 1 {device na: l 0.145 is below the least gate length of 0.15 um}}

test roen-3.7 {PA of 0.67 um leaves room for the middle Y contact and 0.665 um does not} -body {
    list [dict get [plan_with pa w 0.67] width] [catch {plan_with pa w 0.665} message] $message
} -result {828 1 {no room for a contact on the Y contact of the p row (376 to 409)}}

test roen-3.8 {longer gates widen the cell by whole sites} -body {
    set sizes $reference
    foreach device {pon1 pon2 pa pb} { dict set sizes $device l 0.35 }
    set width [dict get [eg::roen::plan $sizes] width]
    list $width [expr {$width % [eg::draw::grid $eg::template::site_width]}]
} -result {920 0}

test roen-3.9 {missing device is refused} -body {
    eg::roen::plan [dict remove $eg::roen::sizes non]
} -returnCodes error -result {no size for device non}

test roen-3.10 {width that is no number is refused} -body {
    plan_with pa w one
} -returnCodes error -result {device pa: w "one" is no number}

test roen-3.11 {width off the 5 nm grid is refused} -body {
    plan_with pa w 0.952
} -returnCodes error -result {device pa: w 0.952 is off the 5 nm grid}

test roen-3.12 {device without a length is refused} -body {
    set sizes $eg::roen::sizes
    dict set sizes na {w 0.42}
    eg::roen::plan $sizes
} -returnCodes error -result {device na has no l}

# ------------------------------------------------------------------------------
# drawn in Magic
# ------------------------------------------------------------------------------

proc magic_session {lines} {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script "[join $lines \n]\nquit -noprompt\n"
    return [exec magic -dnull -noconsole -rcfile $rcfile << $script 2>@1]
}

proc mag_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

set drawn [file join $scratch magic]

test roen-4.1 {eg::roen in Magic saves the cell with every port in subckt order and the mask hints} -body {
    set output [magic_session [list \
        [list lappend auto_path [file join $root tcl]] \
        {package require eg} \
        [list set eg::root $drawn] \
        {puts "saved [eg::roen eg_roen_nand2_1]"}]]
    set path [file join $drawn build mag eg_roen_nand2_1.mag]
    set text [mag_text $path]
    set ports [lmap {match name index} [regexp -all -inline -line \
        {^flabel \S+ .* (\S+)\nport ([0-9]+) } $text] {list $index $name}]
    set hints [regexp -all -inline -line {^string MASKHINTS_\S+ .*$} $text]
    list [string match "*saved $path*" $output] \
        [lmap pair [lsort -integer -index 0 $ports] {lindex $pair 1}] $hints
} -result {1 {A B VGND VNB VPB VPWR Y} {{string MASKHINTS_NSDM 0 -38 828 203} {string MASKHINTS_PSDM 0 271 828 582} {string MASKHINTS_HVTP 0 250 828 544}}}

test roen-4.2 {the saved cell has the plan's box and the row's LEF properties} -body {
    set text [mag_text [file join $drawn build mag eg_roen_nand2_1.mag]]
    list [regexp -inline -line {^string FIXED_BBOX .*$} $text] \
        [regexp -inline -line {^string LEFsite .*$} $text]
} -result {{{string FIXED_BBOX 0 0 828 544}} {{string LEFsite unithd}}}

cleanupTests
