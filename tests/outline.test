# ------------------------------------------------------------------------------
# outline.test      built cells' wells and implants against the template
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl template_check.tcl]
lappend auto_path [file join $root tcl]
package require eg

set template [file join $root tcl template.tcl]
set cases [file join $root tests cases]
set work [file join $root build test outline]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

set first [lindex [eg::cell_names] 0]
set first_gds [file join $root build gds $first.gds]
set first_lef [file join $root build lef $first.lef]

# Every mutant of the first cell is read in one KLayout run.
proc mutant_boxes {} {
    global root cases work first first_gds mutants
    if {![info exists mutants]} {
        set out [file join $work mutants.gds]
        set names [exec {*}[eg::template::script_command [file join $cases outline_mutants.py] \
            [list gds $first_gds cell $first out $out]] 2>@1]
        set mutants [eg::template::outline_boxes $out [split $names \n]]
    }
    return $mutants
}

proc differences {suffix} {
    global first first_lef template
    set cell [expr {$suffix eq "" ? $first : "${first}__$suffix"}]
    set width [eg::template::lef_width $first_lef $first $template]
    return [eg::template::outline_differences [mutant_boxes] $cell \
        [eg::template::outline_expected $template $width]]
}

proc layer_label {name} {
    return [dict get {
        nwell     {nwell 64/20}
        nsdm      {nsdm 93/44}
        psdm      {psdm 94/20}
        hvtp      {hvtp 78/44}
        standardc {areaid.standardc 81/4}
        boundary  {prBoundary 235/4}
    } $name]
}

proc with_runner {runner body} {
    set saved [eg::template::runner]
    set eg::template::runner $runner
    try {
        uplevel 1 $body
    } finally {
        set eg::template::runner $saved
    }
}

proc case_width {cell {lef outline_macros.lef}} {
    global cases template
    return [eg::template::lef_width [file join $cases $lef] $cell $template]
}

# ------------------------------------------------------------------------------
# built cells
# ------------------------------------------------------------------------------

test outline-1.1 {every built cell has the template's wells, implants and boundary} -body {
    set results {}
    foreach cell [eg::cell_names] {
        lappend results $cell [eg::template::check_outline \
            [file join $root build gds $cell.gds] [file join $root build lef $cell.lef] $cell]
    }
    set results
} -result [concat {*}[lmap cell [eg::cell_names] {list $cell 8}]]

test outline-1.2 {the built LEF width is the plan's eleven sites} -body {
    eg::template::lef_width $first_lef $first $template
} -result 5060

test outline-1.3 {a cell whose GDS is missing fails} -body {
    eg::template::check_outline [file join $work missing.gds] $first_lef $first
} -returnCodes error -match glob -result {GDS file *missing.gds not found}

test outline-1.4 {kit cells pass the same comparison} -body {
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}
    set boxes [eg::template::outline_boxes [file join $kit gds sky130_fd_sc_hd.gds] $cells]
    lmap cell $cells {
        set width [eg::template::lef_width [file join $kit lef sky130_fd_sc_hd.lef] $cell $template]
        eg::template::outline_differences $boxes $cell [eg::template::outline_expected $template $width]
    }
} -result {{} {}}

test outline-1.5 {cell_outline.py under klayout -b -r reads the boxes the chosen runner reads} -body {
    set chosen [eg::template::outline_boxes $first_gds $first]
    set fallback [with_runner klayout {
        eg::template::outline_boxes $first_gds $first
    }]
    list [expr {$chosen eq $fallback}] [dict size [dict get $chosen $first]]
} -result {1 8}

# ------------------------------------------------------------------------------
# mutants of the first built cell
# ------------------------------------------------------------------------------

test outline-2.1 {the unchanged copy has no difference} -body {
    differences ""
} -result {}

test outline-2.2 {nwell moved 10 nm right fails on its left and right edges} -body {
    differences nwell_right_10nm
} -match glob -result [list \
    "${first}__nwell_right_10nm: nwell 64/20 left edge at -0.18 um, the template's at -0.19 um" \
    "${first}__nwell_right_10nm: nwell 64/20 right edge at * um, the template's at * um"]

test outline-2.3 {hvtp moved 5 nm up fails on its bottom and top edges} -body {
    differences hvtp_up_5nm
} -result [list \
    "${first}__hvtp_up_5nm: hvtp 78/44 bottom edge at 1.255 um, the template's at 1.25 um" \
    "${first}__hvtp_up_5nm: hvtp 78/44 top edge at 2.725 um, the template's at 2.72 um"]

test outline-2.4 {missing hvtp fails by name} -body {
    differences hvtp_missing
} -result [list "${first}__hvtp_missing: hvtp 78/44 is missing"]

test outline-2.5 {each edge of each layer moved one step out or in fails on that edge alone} -body {
    set wrong {}
    set count 0
    foreach name {nwell nsdm psdm hvtp standardc boundary} {
        foreach edge {left bottom right top} {
            foreach way {out in} {
                set found [differences ${name}_${edge}_$way]
                if {[llength $found] != 1
                        || ![string match "${first}__${name}_${edge}_$way: [layer_label $name] $edge edge at *" [lindex $found 0]]} {
                    lappend wrong "${name}_${edge}_$way: $found"
                }
                incr count
            }
        }
    }
    list $count $wrong
} -result {48 {}}

test outline-2.6 {each layer missing fails by name} -body {
    lmap name {nwell nsdm psdm hvtp standardc boundary} {differences ${name}_missing}
} -result [list \
    [list "${first}__nwell_missing: nwell 64/20 is missing"] \
    [list "${first}__nsdm_missing: nsdm 93/44 is missing"] \
    [list "${first}__psdm_missing: psdm 94/20 is missing"] \
    [list "${first}__hvtp_missing: hvtp 78/44 is missing"] \
    [list "${first}__standardc_missing: areaid.standardc 81/4 is missing"] \
    [list "${first}__boundary_missing: prBoundary (235/4 or 236/0) is missing"]]

test outline-2.7 {boundary on the kit's 236/0 alone passes} -body {
    differences boundary_kit_layer
} -result {}

test outline-2.8 {boundaries on both layers that differ fail on the wider one} -body {
    differences boundary_layers_differ
} -match glob -result [list "${first}__boundary_layers_differ: prBoundary 236/0 right edge at * um, the template's at * um"]

test outline-2.9 {nsdm in two pieces fails} -body {
    differences nsdm_split
} -result [list "${first}__nsdm_split: nsdm 93/44 is 2 boxes, not one"]

test outline-2.10 {psdm notched at its top right corner fails} -body {
    differences psdm_notched
} -result [list "${first}__psdm_notched: psdm 94/20 notch from 2.53 um to 5.06 um does not open on the bottom edge" \
    "${first}__psdm_notched: psdm 94/20 notch from 2.53 um to 5.06 um reaches a side of the cell"]

test outline-2.11 {check_outline stops on a moved box with the difference named} -setup {
    mutant_boxes
    set stream [open $first_lef]
    set text [read $stream]
    close $stream
    set lef [file join $work one_mutant.lef]
    set stream [open $lef w]
    puts -nonewline $stream [regsub -all -line "^(MACRO|END) $first\$" $text "\\1 ${first}__hvtp_top_in"]
    close $stream
} -body {
    eg::template::check_outline [file join $work mutants.gds] $lef ${first}__hvtp_top_in
} -returnCodes error -match glob -result "*mutants.gds differs from the template:\n    ${first}__hvtp_top_in: hvtp 78/44 top edge at 2.715 um, the template's at 2.72 um"

# ------------------------------------------------------------------------------
# LEF width
# ------------------------------------------------------------------------------

test outline-3.1 {widths of two macros are read apart} -body {
    list [case_width eg_case_good] [case_width eg_case_good_longer]
} -result {3220 3680}

test outline-3.2 {missing LEF fails} -body {
    case_width eg_case_good missing.lef
} -returnCodes error -match glob -result {LEF *missing.lef not found}

test outline-3.3 {macro not in the LEF fails} -body {
    case_width eg_case_nokit
} -returnCodes error -match glob -result {*outline_macros.lef holds no macro eg_case_nokit}

test outline-3.4 {macro without SIZE fails} -body {
    case_width eg_case_no_size
} -returnCodes error -match glob -result {*: macro eg_case_no_size has no SIZE}

test outline-3.5 {garbled SIZE line fails} -body {
    case_width eg_case_garbled_size
} -returnCodes error -match glob -result {*outline_macros.lef line * does not parse: SIZE 3.220 2.720 ;}

test outline-3.6 {width one grid step past seven sites fails} -body {
    case_width eg_case_off_site
} -returnCodes error -match glob -result {*: macro eg_case_off_site is 3.225 wide, not a whole number of 0.46 sites}

test outline-3.7 {height one grid step above the row fails} -body {
    case_width eg_case_tall
} -returnCodes error -match glob -result {*: macro eg_case_tall is 2.725 high, the template's row is 2.72}

test outline-3.8 {width off the 5 nm grid fails} -body {
    case_width eg_case_off_grid
} -returnCodes error -match glob -result {width of eg_case_off_grid in * 3.222 is off the 5 nm grid}

test outline-3.9 {origin one grid step off fails} -body {
    case_width eg_case_moved_origin
} -returnCodes error -match glob -result {*: macro eg_case_moved_origin has its origin at 0.005 0.000, not at 0 0}

test outline-3.10 {second SIZE fails} -body {
    case_width eg_case_two_sizes
} -returnCodes error -match glob -result {*line *: macro eg_case_two_sizes has a second SIZE}

test outline-3.11 {macro without END fails} -body {
    case_width eg_case_no_end outline_no_end.lef
} -returnCodes error -match glob -result {*: macro eg_case_no_end has no END line}

# ------------------------------------------------------------------------------
# outline reader
# ------------------------------------------------------------------------------

set good_text [join {
    {eg_case nwell 64/20 box -190 1305 3410 2910}
    {eg_case nsdm 93/44 box 0 -190 3220 1015}
    {eg_case psdm 94/20 box 0 1355 3220 2910}
    {eg_case hvtp 78/44 box 0 1250 3220 2720}
    {eg_case lvtn 125/44 none}
    {eg_case areaid.standardc 81/4 box 0 0 3220 2720}
    {eg_case prBoundary 235/4 box 0 0 3220 2720}
    {eg_case prBoundary 236/0 none}
    {end 1}
} \n]

test outline-4.1 {hand-written output of a cell on the template passes} -body {
    eg::template::outline_differences [eg::template::parse_outline $good_text eg_case] eg_case \
        [eg::template::outline_expected $template 3220]
} -result {}

test outline-4.2 {garbled line fails} -body {
    eg::template::parse_outline [string map {"box 0 -190" "box 0 -190.5"} $good_text] eg_case
} -returnCodes error -result {cell_outline.py output line does not parse: eg_case nsdm 93/44 box 0 -190.5 3220 1015}

test outline-4.3 {output cut before its end line fails} -body {
    eg::template::parse_outline [join [lrange [split $good_text \n] 0 end-1] \n] eg_case
} -returnCodes error -match glob -result {cell_outline.py output ends without "end 1": *}

test outline-4.4 {end line with a wrong count fails} -body {
    eg::template::parse_outline [string map {"end 1" "end 2"} $good_text] eg_case
} -returnCodes error -result {cell_outline.py output ends without "end 1": end 2}

test outline-4.5 {layer line left out fails} -body {
    set text [join [lsearch -all -inline -not [split $good_text \n] "* hvtp *"] \n]
    eg::template::outline_differences [eg::template::parse_outline $text eg_case] eg_case \
        [eg::template::outline_expected $template 3220]
} -returnCodes error -result {cell_outline.py output gives no hvtp of eg_case}

test outline-4.6 {layer line given twice fails} -body {
    eg::template::parse_outline "eg_case hvtp 78/44 none\n$good_text" eg_case
} -returnCodes error -result {cell_outline.py output gives hvtp 78/44 of eg_case twice}

test outline-4.7 {cell that was not asked for fails} -body {
    eg::template::parse_outline "eg_other hvtp 78/44 none\n$good_text" eg_case
} -returnCodes error -result {cell_outline.py output names cell eg_other, which was not asked for}

test outline-4.8 {edge off the 5 nm grid fails} -body {
    eg::template::outline_differences \
        [eg::template::parse_outline [string map {"box -190 1305" "box -192 1305"} $good_text] eg_case] \
        eg_case [eg::template::outline_expected $template 3220]
} -result {{eg_case: nwell 64/20 left edge at -0.192 um is off the 5 nm grid}}

test outline-4.9 {the template's right edges follow the width} -body {
    list [dict get [eg::template::outline_expected $template 3220] nwell] \
        [dict get [eg::template::outline_expected $template 3680] prBoundary]
} -result {{-190 1305 3410 2910} {0 0 3680 2720}}

test outline-4.10 {psdm notched 0.39 um wide on its bottom edge, inside the cell, passes} -body {
    eg::template::outline_differences [eg::template::parse_outline \
        [string map {"psdm 94/20 box 0 1355 3220 2910" "psdm 94/20 notched 0 1355 3220 2910 1 830 1355 1220 1545"} \
        $good_text] eg_case] eg_case [eg::template::outline_expected $template 3220]
} -result {}

test outline-4.11 {a psdm notch 0.375 um wide fails, one that reaches the cell side fails} -body {
    set results {}
    foreach notch {{830 1355 1205 1545} {0 1355 390 1545}} {
        lappend results [eg::template::outline_differences [eg::template::parse_outline \
            [string map [list "psdm 94/20 box 0 1355 3220 2910" "psdm 94/20 notched 0 1355 3220 2910 1 $notch"] \
            $good_text] eg_case] eg_case [eg::template::outline_expected $template 3220]]
    }
    set results
} -result {{{eg_case: psdm 94/20 notch from 0.83 um to 1.205 um is 0.375 um wide, under the 0.38 um of psdm.2}} {{eg_case: psdm 94/20 notch from 0 um to 0.39 um reaches a side of the cell}}}

test outline-4.12 {a psdm notch that does not open on the bottom edge fails} -body {
    eg::template::outline_differences [eg::template::parse_outline \
        [string map {"psdm 94/20 box 0 1355 3220 2910" "psdm 94/20 notched 0 1355 3220 2910 1 830 1400 1220 1545"} \
        $good_text] eg_case] eg_case [eg::template::outline_expected $template 3220]
} -result {{eg_case: psdm 94/20 notch from 0.83 um to 1.22 um does not open on the bottom edge}}

test outline-4.13 {a notched nsdm fails} -body {
    eg::template::outline_differences [eg::template::parse_outline \
        [string map {"nsdm 93/44 box 0 -190 3220 1015" "nsdm 93/44 notched 0 -190 3220 1015 1 830 800 1220 1015"} \
        $good_text] eg_case] eg_case [eg::template::outline_expected $template 3220]
} -result {{eg_case: nsdm 93/44 is notched, and only psdm may be}}

test outline-4.14 {a notched line with a wrong count fails} -body {
    eg::template::parse_outline [string map {"psdm 94/20 box 0 1355 3220 2910" "psdm 94/20 notched 0 1355 3220 2910 2 830 1355 1220 1545"} \
        $good_text] eg_case
} -returnCodes error -result {cell_outline.py output line does not parse: eg_case psdm 94/20 notched 0 1355 3220 2910 2 830 1355 1220 1545}

# ------------------------------------------------------------------------------
# HVTP cut round an lvt pull-up
# ------------------------------------------------------------------------------

# a 4.6 um cell: LVTN from 1.11 um to 3.57 um, HVTP pieces 0.38 um away
set lvt_text [join {
    {eg_case nwell 64/20 box -190 1305 4790 2910}
    {eg_case nsdm 93/44 box 0 -190 4600 1015}
    {eg_case psdm 94/20 box 0 1355 4600 2910}
    {eg_case hvtp 78/44 boxes 2 0 1250 730 2720 3950 1250 4600 2720}
    {eg_case lvtn 125/44 box 1110 1305 3570 2085}
    {eg_case areaid.standardc 81/4 box 0 0 4600 2720}
    {eg_case prBoundary 235/4 box 0 0 4600 2720}
    {eg_case prBoundary 236/0 none}
    {end 1}
} \n]

proc lvt_differences {changes} {
    global lvt_text template
    eg::template::outline_differences \
        [eg::template::parse_outline [string map $changes $lvt_text] eg_case] eg_case \
        [eg::template::outline_expected $template 4600]
}

test outline-6.1 {HVTP cut round the LVTN box with the template's outer edges passes} -body {
    lvt_differences {}
} -result {}

test outline-6.2 {LVTN 0.375 um from the left or right piece fails, 0.38 um passes} -body {
    list [lvt_differences {"box 1110 1305" "box 1105 1305"}] \
        [lvt_differences {"3570 2085" "3575 2085"}] \
        [lvt_differences {"730 2720" "730 2720"}]
} -result [list \
    {{eg_case: lvtn 125/44 lies 0.375 um from the hvtp piece at 0 um, under the 0.38 um of lvtn.9}} \
    {{eg_case: lvtn 125/44 lies 0.375 um from the hvtp piece at 3.95 um, under the 0.38 um of lvtn.9}} \
    {}]

test outline-6.3 {LVTN within 0.38 um of the cell's top edge fails} -body {
    lvt_differences {"1305 3570 2085" "1305 3570 2345"}
} -result {{eg_case: lvtn 125/44 top edge lies 0.375 um under the cell edge, under the 0.38 um of lvtn.9 to the row above}}

test outline-6.4 {an HVTP piece off the template's rows fails} -body {
    lvt_differences {"3950 1250 4600 2720" "3950 1255 4600 2720"}
} -result {{eg_case: hvtp 78/44 piece from 3.95 um to 4.6 um is not on the template's rows}}

test outline-6.5 {HVTP short of the cell's right edge fails} -body {
    lvt_differences {"3950 1250 4600 2720" "3950 1250 4595 2720"}
} -result {{eg_case: hvtp 78/44 right edge at 4.595 um, the template's at 4.6 um}}

test outline-6.6 {a cut HVTP without LVTN fails} -body {
    lvt_differences {"box 1110 1305 3570 2085" "none"}
} -result {{eg_case: hvtp 78/44 is 2 boxes, not one}}

test outline-6.7 {LVTN over an uncut HVTP fails} -body {
    lvt_differences {"boxes 2 0 1250 730 2720 3950 1250 4600 2720" "box 0 1250 4600 2720"}
} -result {{eg_case: lvtn 125/44 overlaps the hvtp piece at 0 um}}

test outline-6.8 {LVTN in two boxes fails} -body {
    lvt_differences {"lvtn 125/44 box 1110 1305 3570 2085" "lvtn 125/44 boxes 2 1110 1305 1500 2085 2000 1305 3570 2085"}
} -result {{eg_case: lvtn 125/44 is not one box}}

test outline-6.9 {a boxes line whose count and edges disagree fails} -body {
    eg::template::parse_outline [string map {"boxes 2 0" "boxes 3 0"} $lvt_text] eg_case
} -returnCodes error -match glob -result {cell_outline.py output line does not parse: eg_case hvtp 78/44 boxes 3 *}

test outline-6.10 {an output without the lvtn line fails} -body {
    set text [join [lsearch -all -inline -not [split $lvt_text \n] "* lvtn *"] \n]
    eg::template::outline_differences [eg::template::parse_outline $text eg_case] eg_case \
        [eg::template::outline_expected $template 4600]
} -returnCodes error -result {cell_outline.py output gives no lvtn of eg_case}

# ------------------------------------------------------------------------------
# outline script failures
# ------------------------------------------------------------------------------

test outline-5.1 {cell not in the GDS fails} -body {
    eg::template::outline_boxes $first_gds eg_lkmon_nokit_1
} -returnCodes error -match glob -result {*cell_outline: cell eg_lkmon_nokit_1 not found in *}

test outline-5.2 {no cell named fails} -body {
    eg::template::outline_boxes $first_gds {}
} -returnCodes error -match glob -result {no cells given to read from *}

test outline-5.3 {klayout missing is an error} -setup {
    set saved $env(PATH)
    file mkdir [file join $work empty]
    set env(PATH) [file join $work empty]
} -body {
    with_runner klayout {
        eg::template::outline_boxes $first_gds $first
    }
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result {couldn't execute "klayout"*}

test outline-5.4 {Python missing is an error} -body {
    with_runner [list python [file join $work empty python3]] {
        eg::template::outline_boxes $first_gds $first
    }
} -returnCodes error -match glob -result {couldn't execute "*python3"*}

cleanupTests
