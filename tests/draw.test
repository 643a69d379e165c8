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

test draw-1.14 {drive 2 given after the default is drawn, twenty sites wide} -body {
    set folder [file join $scratch magic drive2]
    set output [magic_session [list \
        [list lappend auto_path [file join $root tcl]] \
        {package require eg} \
        [list set eg::root $folder] \
        {eg::draw eg_lkmon_inv_2 -stack 2 -pullup hvt -drive 2}]]
    set saved [file join $folder build mag eg_lkmon_inv_2.mag]
    list [string match {*no layout*} $output] [file isfile $saved] \
        [regexp -inline -line {^string FIXED_BBOX .*$} [mag_text $saved]] [written]
} -result {0 1 {{string FIXED_BBOX 0 0 1840 544}} 0}

test draw-1.9 {unknown option is refused} -body {
    list [catch {eg::draw eg_lkmon_inv_1 -stack 2 -pullup hvt -drive 1 -width 3} message] $message [written]
} -result {1 {eg::draw eg_lkmon_inv_1: unknown option -width; expected -stack, -pullup and -drive} 0}

test draw-1.10 {lvt pull-up at drive 2, legal but without a floor plan, is refused by name} -body {
    list [catch {eg::draw eg_lkmon_inv_2 -stack 2 -pullup lvt -drive 2} message] $message [written]
} -result {1 {eg::draw eg_lkmon_inv_2: the lvt pull-up has a floor plan at drive 1 only} 0}

test draw-1.11 {drive 2 passes the argument check} -body {
    eg::draw::arguments eg_lkmon_inv_2 {-stack 2 -pullup hvt -drive 2}
} -result {drive 2 stack 2 pullup hvt}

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

# two-chain plan: the stack 2 pull-down with two fingers of 1.00 / 0.15
set two_fingers {pfet_w 1.00 pfet_l 0.15 pfet_fingers 2 footer_w 0.65 footer_l 0.15 header_w 1.0 header_l 0.15}

proc plan_for {stack args} {
    set sizes [dict merge [eg::stack_sizes 2 hvt] $::two_fingers $args]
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
} -returnCodes error -result {a pull-up of 1 fingers has no floor plan; the plan draws two or four}

test draw-3.6 {a pfet taller than the p row is refused} -body {
    plan_for 2 pfet_w 1.05 header_w 1.05
} -returnCodes error -result {a pfet of 210 steps does not fit the template's p row}

test draw-3.7 {an nfet taller than the n row is refused} -body {
    plan_for 2 nfet_w 0.66
} -returnCodes error -result {an nfet of 132 steps does not fit the template's n row}

test draw-3.8 {a pull-up finger wider than the header is refused} -body {
    plan_for 2 pfet_w 1.00 header_w 0.95
} -returnCodes error -result {the pull-up fingers (200 steps) must be no wider than the header (190 steps)}

test draw-3.9 {stack gate lengths one grid step apart are refused, two steps apart drawn} -body {
    list [catch {plan_for 2 nfet_l 0.155} message] $message [dict get [plan_for 2 nfet_l 0.16] width]
} -result {1 {stack gate lengths 31 and 30 must differ by an even number of grid steps} 644}

test draw-3.10 {stack 3 takes the packed layout, a site narrower than the aligned one} -body {
    set sizes [dict merge [eg::stack_sizes 3 hvt] $two_fingers]
    list [dict get [eg::draw::plan 3 $sizes] width] \
        [dict get [eg::draw::single_plan 3 $sizes aligned] width]
} -result {736 828}

test draw-3.11 {stack 2 keeps the aligned layout where packing saves no site} -body {
    set sizes [dict merge [eg::stack_sizes 2 hvt] $two_fingers]
    expr {[eg::draw::plan 2 $sizes] eq [eg::draw::single_plan 2 $sizes aligned]}
} -result 1

# gate boxes of one layer by height in grid steps
proc heights {plan layer} {
    set counts {}
    foreach box [dict get $plan boxes] {
        if {[lindex $box 0] eq $layer} {
            dict incr counts [expr {[lindex $box 4] - [lindex $box 2]}]
        }
    }
    return [lsort -stride 2 -integer -index 0 $counts]
}

test draw-3.12 {pull-up fingers narrower than the header step the p diffusion down} -body {
    set plan [plan_for 2 pfet_w 0.80]
    set pieces [lmap box [dict get $plan boxes] {
        expr {[lindex $box 0] eq "pdiff" ? [expr {[lindex $box 4] - [lindex $box 2]}] : [continue]}
    }]
    list [dict get $plan width] $pieces [heights $plan scpmoshvt]
} -result {644 {200 160} {160 4 200 1}}

test draw-3.13 {pull-up fingers of 0.67 um are drawn at drive 1, 0.665 um leave no Y contact} -body {
    list [dict get [plan_for 2 pfet_w 0.67] width] [catch {plan_for 2 pfet_w 0.665} message] $message
} -result {644 1 {no room for a contact on the top Y drain (376 to 409)}}

# ------------------------------------------------------------------------------
# drive 2 floor plan
# ------------------------------------------------------------------------------

proc double_for {stack args} {
    set sizes [dict merge [eg::stack_sizes 2 hvt] {footer_w 0.65 footer_l 0.15 header_w 1.0 header_l 0.15} $args]
    return [eg::draw::plan_double $stack $sizes]
}

test draw-5.1 {drive 2 plan is a whole number of sites wide, twenty} -body {
    set width [dict get [double_for 2] width]
    list $width [expr {$width % [eg::draw::grid $eg::template::site_width]}]
} -result {1840 0}

test draw-5.2 {drive 2 plan draws two headers and two footers beside 16 p and 4 n stack gates} -body {
    set plan [double_for 2 pfet_w 0.80 nfet_w 0.50]
    list [heights $plan scpmoshvt] [heights $plan scnmos]
} -result {{160 16 200 2} {100 4 130 2}}

test draw-5.3 {drive 2 plan has one poly contact each for C1 and C0 and two for A} -body {
    set plan [double_for 2]
    set contacts [lmap box [dict get $plan boxes] {
        expr {[lindex $box 0] eq "polycont" ? [lindex $box 1] : [continue]}
    }]
    list [llength $contacts] [dict get $plan pins C1] [dict get $plan pins C0] \
        [expr {[lindex [dict get $plan pins A] 0] in $contacts}]
} -result {4 {121 215 155 249} {969 215 1003 249} 1}

test draw-5.4 {every port of the subckt line has a pin box in the drive 2 plan} -body {
    lsort [dict keys [dict get [double_for 2] pins]]
} -result [lsort [lmap {name use class} $eg::draw::ports {set name}]]

test draw-5.5 {drive 2 implant hints span its width} -body {
    dict get [double_for 2] hints
} -result {NSDM {0 -38 1840 203} PSDM {0 271 1840 582} HVTP {0 250 1840 544}}

test draw-5.6 {pull-up fingers of 0.67 um are drawn at drive 2, 0.665 um leave no Y contact} -body {
    list [dict get [double_for 2 pfet_w 0.67] width] [catch {double_for 2 pfet_w 0.665} message] $message
} -result {1840 1 {no room for a contact on a top Y drain (376 to 409)}}

test draw-5.7 {one pull-up finger is refused by the drive 2 plan} -body {
    double_for 2 pfet_fingers 1
} -returnCodes error -result {a pull-up of 1 fingers has no floor plan; the plan draws two or four}

test draw-5.8 {an nfet taller than the n row is refused by the drive 2 plan} -body {
    double_for 2 nfet_w 0.66
} -returnCodes error -result {an nfet of 132 steps does not fit the template's n row}

test draw-5.9 {drive 2 plan draws two pull-up chains for every finger} -body {
    lmap fingers {2 4} {heights [double_for 2 pfet_fingers $fingers] scpmoshvt}
} -result {{180 8 200 2} {180 16 200 2}}

# poly boxes that start at the raised A link, in grid steps
proc raised_boxes {plan} {
    lmap box [dict get $plan boxes] {
        expr {[lindex $box 0] eq "poly" && [lindex $box 2] == 264 ? [lrange $box 1 end] : [continue]}
    }
}

test draw-5.10 {the pull-up gate each side of the C0 contact hangs from a link over the C0 bar} -body {
    raised_boxes [double_for 2]
} -result {{877 264 917 523} {1055 264 1095 523} {835 264 917 294} {1055 264 1137 294}}

test draw-5.11 {pull-up fingers of 0.94 um keep the link, 0.945 um widen the gap over the C0 bar} -body {
    lmap width {0.94 0.945} {
        set plan [double_for 2 pfet_w $width]
        list [dict get $plan width] [llength [raised_boxes $plan]]
    }
} -result {{1840 4} {1932 0}}

# ------------------------------------------------------------------------------
# four-chain plan
# ------------------------------------------------------------------------------

proc chains_for {stack args} {
    set sizes [dict merge [eg::stack_sizes $stack hvt] {footer_w 0.65 footer_l 0.15 header_w 1.0 header_l 0.15} $args]
    return [eg::draw::plan $stack $sizes]
}

# left and right edges of the boxes of one layer, by left edge
proc spans {plan layer} {
    lsort -integer -index 0 [lmap box [dict get $plan boxes] {
        expr {[lindex $box 0] eq $layer ? [list [lindex $box 1] [lindex $box 3]] : [continue]}
    }]
}

test draw-7.1 {the table stacks take 8, 11 and 15 sites} -body {
    set site [eg::draw::grid $eg::template::site_width]
    lmap stack {1 2 3} {
        set width [dict get [chains_for $stack] width]
        list $width [expr {$width / $site}] [expr {$width % $site}]
    }
} -result {{736 8 0} {1012 11 0} {1380 15 0}}

test draw-7.2 {four chains of k gates beside the header, k gates and the footer in the n row} -body {
    lmap stack {1 2 3} {
        set plan [chains_for $stack]
        list [heights $plan scpmoshvt] [heights $plan scnmos]
    }
} -result {{{200 5} {84 1 130 1}} {{180 8 200 1} {84 2 130 1}} {{180 12 200 1} {84 3 130 1}}}

test draw-7.3 {every port of the subckt line has a pin box in the four-chain plan} -body {
    lsort [dict keys [dict get [chains_for 2] pins]]
} -result [lsort [lmap {name use class} $eg::draw::ports {set name}]]

test draw-7.4 {the A contact lies under the first chain and the footer a poly space right of the last gate} -body {
    set plan [chains_for 2]
    set gates [spans $plan scpmoshvt]
    lassign [dict get $plan pins A] a_left - a_right
    lassign [lindex [spans $plan scnmos] end] footer_left
    list [expr {$a_left >= [lindex $gates 1 0] && $a_right <= [lindex $gates 2 1]}] \
        [expr {$footer_left - [lindex $gates end 1]}]
} -result {1 42}

test draw-7.5 {three and five fingers, either side of four, are refused} -body {
    lmap fingers {3 5} {
        catch {chains_for 2 pfet_fingers $fingers} message
        set message
    }
} -result {{a pull-up of 3 fingers has no floor plan; the plan draws two or four} {a pull-up of 5 fingers has no floor plan; the plan draws two or four}}

test draw-7.6 {an lvt pull-up of four fingers is refused by name} -body {
    set sizes [dict merge [eg::stack_sizes 2 lvt] {pfet_fingers 4 footer_w 0.65 footer_l 0.15 header_w 1.0 header_l 0.15}]
    eg::draw::plan 2 $sizes lvt
} -returnCodes error -result {the four-chain plan draws an hvt pull-up only, got lvt}

test draw-7.7 {fingers of 0.67 um are drawn in four chains, 0.665 um leave no Y contact} -body {
    list [dict get [chains_for 2 pfet_w 0.67] width] [catch {chains_for 2 pfet_w 0.665} message] $message
} -result {1012 1 {no room for a contact on the y1 drain (376 to 409)}}

# ------------------------------------------------------------------------------
# diffusion rows
# ------------------------------------------------------------------------------

test draw-6.1 {a row steps from a wide gate to a narrow one past the drain extension} -body {
    set row [eg::draw::lay_row 0 {{contact a} {gate wide 30 200} {contact b} {gate narrow 30 160} {contact c}}]
    list [dict get $row gates] [dict get $row contacts] [dict get $row pieces] [dict get $row right]
} -result {{wide {53 30 200} narrow {148 30 160}} {a {8 200} b {94 160} c {189 160}} {{0 133 200} {83 231 160}} 231}

test draw-6.2 {gates of one width sit at the contact span and the poly spacing} -body {
    set row [eg::draw::lay_row 10 {{contact a} {gate one 30 200} {node} {gate two 30 200} {contact b} {gate three 30 200} {contact c}}]
    lmap {name gate} [dict get $row gates] {lindex $gate 0}
} -result {63 135 221}

test draw-6.3 {an unknown row item fails} -body {
    eg::draw::lay_row 0 {{contact a} {gate one 30 200} {via b} {gate two 30 200} {contact c}}
} -returnCodes error -result {unknown row item "via b"}

test draw-6.4 {a row that ends on a gate fails} -body {
    eg::draw::lay_row 0 {{contact a} {gate one 30 200}}
} -returnCodes error -result {a row must start and end with a contact, got "{contact a} {gate one 30 200}"}

test draw-6.5 {two gates with nothing between them fail} -body {
    eg::draw::lay_row 0 {{contact a} {gate one 30 200} {gate two 30 200} {contact b}}
} -returnCodes error -result {gates two and one have no contact or node between them}

# ------------------------------------------------------------------------------
# documented form in Magic
# ------------------------------------------------------------------------------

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
} -result {{A C1 C0 VGND VNB VPB VPWR Y} {{string MASKHINTS_NSDM 0 -38 1012 203} {string MASKHINTS_PSDM 0 271 1012 582} {string MASKHINTS_HVTP 0 250 1012 544}}}

# ------------------------------------------------------------------------------
# lvt pull-up
# ------------------------------------------------------------------------------

proc lvt_plan {args} {
    set sizes [dict merge [eg::stack_sizes 2 lvt] {footer_w 0.65 footer_l 0.15 header_w 1.0 header_l 0.15} $args]
    return [eg::draw::plan 2 $sizes lvt]
}

proc boxes_of {plan layer} {
    lmap box [dict get $plan boxes] {
        expr {[lindex $box 0] eq $layer ? [lrange $box 1 end] : [continue]}
    }
}

test draw-4.1 {the lvt plan is ten sites wide with an hvt header, 4 lvt gates and 3 n gates} -body {
    set plan [lvt_plan]
    list [dict get $plan width] [count $plan scpmoshvt] [count $plan pfetlvt] [count $plan scnmos]
} -result {920 1 4 3}

test draw-4.2 {every lvt gate keeps 0.74 um from the hvt header gate} -body {
    set plan [lvt_plan]
    set header [lindex [boxes_of $plan scpmoshvt] 0]
    set nearest [tcl::mathfunc::min {*}[lmap gate [boxes_of $plan pfetlvt] {expr {[lindex $gate 0] - [lindex $header 2]}}]]
    expr {$nearest >= 148}
} -result 1

test draw-4.3 {lvt gates sit at the foot of the p row, their LVTN 0.38 um under the cell top} -body {
    set plan [lvt_plan]
    set gates [boxes_of $plan pfetlvt]
    list [lsort -unique [lmap gate $gates {lindex $gate 1}]] \
        [expr {[dict get $plan height] - ([tcl::mathfunc::max {*}[lmap gate $gates {lindex $gate 3}]] + 36) >= 76}]
} -result {297 1}

test draw-4.4 {HVTP is cut 0.56 um from the lvt gates and keeps the cell edges} -body {
    set plan [lvt_plan]
    set gates [boxes_of $plan pfetlvt]
    set first [tcl::mathfunc::min {*}[lmap gate $gates {lindex $gate 0}]]
    set last [tcl::mathfunc::max {*}[lmap gate $gates {lindex $gate 2}]]
    lassign [dict get $plan hints HVTP] left bottom cut_left top cut_right bottom2 right top2
    list $left $right [expr {$first - $cut_left}] [expr {$cut_right - $last}] [expr {$right - $cut_right >= 76}] \
        [list $bottom $top $bottom2 $top2]
} -result {0 920 112 112 1 {250 544 250 544}}

test draw-4.5 {an lvt finger too wide for the lvtn.9 space to the row above is refused} -body {
    lvt_plan pfet_w 0.90
} -returnCodes error -result {an lvt pull-up of 180 steps brings its LVTN within the lvtn.9 space of the row above}

test draw-4.6 {the hvt plans keep one HVTP box over the cell width} -body {
    llength [dict get [plan_for 2] hints HVTP]
} -result 4

test draw-4.7 {the lvt plan draws the bottom n gate 0.65 um wide and steps the diffusion 0.25 um before it} -body {
    set plan [lvt_plan]
    set gates [lsort -integer -index 0 [boxes_of $plan scnmos]]
    lassign $gates top bottom footer
    set pieces [lmap box [boxes_of $plan ndiff] {expr {[lindex $box 3] - [lindex $box 1]}}]
    set step [lindex [lsort -integer -index 0 [boxes_of $plan ndiff]] 1 0]
    list [heights $plan scnmos] $pieces [expr {[lindex $bottom 0] - $step}] \
        [expr {$step - [lindex $top 2] >= 15}]
} -result {{84 1 130 2} {84 130 130} 50 1}

test draw-4.8 {the packed lvt plan leaves exactly 0.325 um between the top and the wider bottom n gate} -body {
    set sizes [dict merge [eg::stack_sizes 2 lvt] {footer_w 0.65 footer_l 0.15 header_w 1.0 header_l 0.15}]
    set gates [lsort -integer -index 0 [boxes_of [eg::draw::single_plan 2 $sizes packed lvt] scnmos]]
    expr {[lindex $gates 1 0] - [lindex $gates 0 2]}
} -result 65

test draw-4.9 {a bottom n device narrower than the others or taller than the n row is refused} -body {
    list [catch {lvt_plan nfet_bottom_w 0.40} narrow] $narrow [catch {lvt_plan nfet_bottom_w 0.66} tall] $tall
} -result {1 {the bottom n stack device (80 steps) must be no narrower than the others (84 steps)} 1 {an nfet of 132 steps does not fit the template's n row}}

test draw-4.10 {the four-chain, drive 2 and one-gate plans refuse a bottom n device of its own width} -body {
    set four [catch {eg::draw::plan_chains 2 [dict merge [eg::stack_sizes 2 hvt] \
        {footer_w 0.65 footer_l 0.15 header_w 1.0 header_l 0.15 nfet_bottom_w 0.65}]} message_four]
    set double [catch {double_for 2 nfet_bottom_w 0.65} message_double]
    set one [catch {plan_for 1 nfet_bottom_w 0.65} message_one]
    list $four $message_four $double $message_double $one $message_one
} -result {1 {the four-chain plan draws an n stack of one width} 1 {the drive 2 plan draws an n stack of one width} 1 {a stack of one gate has no bottom device of its own width}}

cleanupTests
