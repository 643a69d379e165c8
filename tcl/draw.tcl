# ------------------------------------------------------------------------------
# draw.tcl          monitor inverter layout generator
# ------------------------------------------------------------------------------

namespace eval eg::draw {

    # --------------------------------------------------------------------------
    # layout rules in 5 nm grid steps
    # --------------------------------------------------------------------------
    variable rule {
        grid_um          0.005
        licon            34
        licon_gate       11
        diff_licon_end   8
        diff_licon_side  12
        poly_space       42
        poly_width       30
        poly_endcap      26
        poly_diff        15
        sd_extension     50
        pc_encl_long     16
        pc_encl_short    10
        li_width         34
        li_space         34
        li_encl          16
        diff_edge        27
        poly_edge        21
        li_edge          17
        npc_space        54
        diff_space       54
        npc_encl         20
        pc_ndiff         38
        pc_pdiff         47
        pc_psdm          22
        mcon_offset      29
        lvt_hvt_gate     148
        lvtn_grow        36
        hvtp_lvtn_space  76
        hvtp_width       76
    }

    # --------------------------------------------------------------------------
    # ports in the order of the .subckt line
    # --------------------------------------------------------------------------
    variable ports {
        A     signal  input
        C1    signal  input
        C0    signal  input
        VGND  ground  bidirectional
        VNB   ground  bidirectional
        VPB   power   bidirectional
        VPWR  power   bidirectional
        Y     signal  output
    }
}

proc eg::draw::grid {um} {
    variable rule
    return [expr {int(round($um / [dict get $rule grid_um]))}]
}

proc eg::draw::max {args} {
    return [tcl::mathfunc::max {*}$args]
}

# Grid steps of a size in um, refused with its label when it is no number or
# lies off the grid
proc eg::draw::size_steps {label value} {
    variable rule
    if {![string is double -strict $value]} {
        error "$label \"$value\" is no number"
    }
    set steps [expr {$value / [dict get $rule grid_um]}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$label $value is off the 5 nm grid"
    }
    return [expr {int(round($steps))}]
}

# ------------------------------------------------------------------------------
# argument check
# ------------------------------------------------------------------------------

proc eg::draw::arguments {cell arguments} {
    eg::claim_cell $cell draw

    if {[llength $arguments] % 2} {
        error "eg::draw $cell: options come in pairs, got \"$arguments\""
    }
    set options {drive 1}
    foreach {option value} $arguments {
        switch -- $option {
            -stack - -pullup - -drive {
                dict set options [string range $option 1 end] $value
            }
            default {
                error "eg::draw $cell: unknown option $option; expected -stack, -pullup and -drive"
            }
        }
    }
    foreach name {stack pullup} {
        if {![dict exists $options $name]} {
            error "eg::draw $cell: -$name is missing"
        }
    }

    set stack [dict get $options stack]
    if {![string is integer -strict $stack] || $stack < 1 || $stack > 3} {
        error "eg::draw $cell: -stack must be 1, 2 or 3, got \"$stack\""
    }
    set pullup [dict get $options pullup]
    if {$pullup ni {hvt lvt}} {
        error "eg::draw $cell: -pullup must be hvt or lvt, got \"$pullup\""
    }
    set drive [dict get $options drive]
    if {![string is integer -strict $drive] || $drive < 1 || $drive > 2} {
        error "eg::draw $cell: -drive must be 1 or 2, got \"$drive\""
    }

    # A legal argument with no layout yet. It is refused by name so that no
    # cell is drawn with the wrong devices.
    if {$pullup eq "lvt" && $drive != 1} {
        error "eg::draw $cell: the lvt pull-up has a floor plan at drive 1 only"
    }

    eg::kit::pdk_root
    return $options
}

# ------------------------------------------------------------------------------
# contact rows
# ------------------------------------------------------------------------------

# Bottoms of as many contacts as fit between low and high, centred.
proc eg::draw::contact_rows {low high what} {
    variable rule
    set size [dict get $rule licon]
    set pitch [expr {2 * $size}]
    if {$high - $low < $size} {
        error "no room for a contact on $what ($low to $high)"
    }
    set count [expr {($high - $low - $size) / $pitch + 1}]
    set span [expr {$count * $size + ($count - 1) * $size}]
    set start [expr {$low + ($high - $low - $span) / 2}]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [expr {$start + $index * $pitch}]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# device sizes
# ------------------------------------------------------------------------------

# Sizes in grid steps, checked against the template rows and the finger
# counts the calling plan draws. The pull-up fingers may be narrower than
# the header. Both hang from the top of the p row, and the diffusion steps
# down beside the header.
proc eg::draw::device_steps {sizes {drawn 2}} {
    set steps {}
    foreach {name value} $sizes {
        if {$name eq "pfet_fingers"} {
            dict set steps fingers $value
        } else {
            dict set steps $name [grid $value]
        }
    }
    dict with steps {}

    if {$fingers ni $drawn} {
        set words [lmap count $drawn {dict get {2 two 4 four} $count}]
        error "a pull-up of $fingers fingers has no floor plan; the plan draws [join $words { or }]"
    }
    if {$pfet_w > $header_w} {
        error "the pull-up fingers ($pfet_w steps) must be no wider than the header ($header_w steps)"
    }
    set wide_gate [max $nfet_l $pfet_l]
    if {($wide_gate - $nfet_l) % 2 || ($wide_gate - $pfet_l) % 2} {
        error "stack gate lengths $nfet_l and $pfet_l must differ by an even number of grid steps"
    }
    if {![info exists nfet_bottom_w]} {
        dict set steps nfet_bottom_w $nfet_w
        set nfet_bottom_w $nfet_w
    } elseif {$nfet_bottom_w < $nfet_w} {
        error "the bottom n stack device ($nfet_bottom_w steps) must be no narrower than the others ($nfet_w steps)"
    }
    set widest [max $footer_w $nfet_w $nfet_bottom_w]
    if {[grid $eg::template::ndiff_bottom] + $widest > [grid $eg::template::ndiff_top]} {
        error "an nfet of $widest steps does not fit the template's n row"
    }
    if {[grid $eg::template::pdiff_top] - [max $header_w $pfet_w] < [grid $eg::template::pdiff_bottom]} {
        error "a pfet of [max $header_w $pfet_w] steps does not fit the template's p row"
    }
    return $steps
}

# ------------------------------------------------------------------------------
# row levels
# ------------------------------------------------------------------------------

# Template rows and the heights and spans derived from them, in grid steps.
# The p1 link runs under the VPWR rail. The low link runs just above the
# pad row, and a contact over clear_link keeps its li1 off the low link.
# The npc that Magic grows round a poly contact keeps the kit's npc spacing
# to the cell edge (npc_clear), because a neighbour's npc may reach its edge.
proc eg::draw::levels {} {
    variable rule
    dict with rule {}
    set contact_bottom [grid $eg::template::polycont_bottom]
    set contact_top    [grid $eg::template::polycont_top]
    set ndiff_bottom   [grid $eg::template::ndiff_bottom]
    set pdiff_top      [grid $eg::template::pdiff_top]
    set vgnd_li_top    [grid $eg::template::vgnd_li1_top]
    set vpwr_li_bottom [grid $eg::template::vpwr_li1_bottom]
    set pad_top        [expr {$contact_top + $pc_encl_long}]
    set link_top       [expr {$vpwr_li_bottom - $li_space}]
    set low_link       [expr {$pad_top + $li_space}]
    return [dict create \
        ndiff_bottom   $ndiff_bottom \
        pdiff_top      $pdiff_top \
        height         [grid $eg::template::height] \
        site           [grid $eg::template::site_width] \
        contact_bottom $contact_bottom \
        contact_top    $contact_top \
        pad_bottom     [expr {$contact_bottom - $pc_encl_long}] \
        pad_top        $pad_top \
        vgnd_li_top    $vgnd_li_top \
        vpwr_li_bottom $vpwr_li_bottom \
        link_top       $link_top \
        link_bottom    [expr {$link_top - $li_width}] \
        low_link       $low_link \
        clear_link     [expr {$low_link + $li_width + $li_space}] \
        above_pad      [expr {$pad_top + $li_space + $li_encl}] \
        pin_low        [expr {$vgnd_li_top + $li_space}] \
        poly_low       [expr {$ndiff_bottom - $poly_endcap}] \
        poly_high      [expr {$pdiff_top + $poly_endcap}] \
        contact_end    [expr {$diff_licon_end + $licon + $licon_gate}] \
        contact_span   [expr {2 * $licon_gate + $licon}] \
        step_gap       [expr {$sd_extension + $poly_diff}] \
        npc_clear      [expr {$npc_space + $npc_encl}]]
}

# ------------------------------------------------------------------------------
# rails, wells and implant hints
# ------------------------------------------------------------------------------

proc eg::draw::frame {width} {
    variable rule
    dict with rule {}
    set site [grid $eg::template::site_width]
    set vgnd_li_top [grid $eg::template::vgnd_li1_top]
    set vpwr_li_bottom [grid $eg::template::vpwr_li1_bottom]
    set boxes {}
    set pins {}

    # rails
    foreach {net li_bottom li_top m1_bottom m1_top} [list \
            VGND [grid $eg::template::vgnd_li1_bottom] $vgnd_li_top \
                 [grid $eg::template::vgnd_met1_bottom] [grid $eg::template::vgnd_met1_top] \
            VPWR $vpwr_li_bottom [grid $eg::template::vpwr_li1_top] \
                 [grid $eg::template::vpwr_met1_bottom] [grid $eg::template::vpwr_met1_top]] {
        lappend boxes [list locali 0 $li_bottom $width $li_top]
        lappend boxes [list metal1 0 $m1_bottom $width $m1_top]
        for {set x $mcon_offset} {$x + $licon <= $width} {incr x $site} {
            lappend boxes [list viali $x $li_bottom [expr {$x + $licon}] $li_top]
        }
        dict set pins $net [list 0 $m1_bottom $width $m1_top]
    }

    # wells
    lappend boxes [list nwell [grid $eg::template::nwell_left] [grid $eg::template::nwell_bottom] \
        [expr {$width + [grid $eg::template::nwell_right_beyond]}] [grid $eg::template::nwell_top]]
    lappend boxes [list pwell 0 [grid $eg::template::vgnd_li1_bottom] $width \
        [grid $eg::template::nsdm_top]]
    dict set pins VNB [list $mcon_offset [grid $eg::template::vgnd_li1_bottom] \
        [expr {$mcon_offset + $licon}] $vgnd_li_top]
    dict set pins VPB [list $mcon_offset $vpwr_li_bottom [expr {$mcon_offset + $licon}] \
        [grid $eg::template::vpwr_li1_top]]

    # implant hints over the whole cell width
    set hints {}
    foreach {layer name} {NSDM nsdm PSDM psdm HVTP hvtp} {
        dict set hints $layer [list [grid [set eg::template::${name}_left]] \
            [grid [set eg::template::${name}_bottom]] \
            [expr {$width + [grid [set eg::template::${name}_right_beyond]]}] \
            [grid [set eg::template::${name}_top]]]
    }

    return [list $boxes $pins $hints]
}

# ------------------------------------------------------------------------------
# drive 1 floor plan
# ------------------------------------------------------------------------------

# A pull-up of two fingers is drawn by the two-chain plan, in the aligned or
# the packed layout, and one of four fingers by the four-chain plan. Boxes
# are {layer x1 y1 x2 y2} in 5 nm steps.
proc eg::draw::plan {stack sizes {pullup hvt}} {
    if {[dict get [device_steps $sizes {2 4}] fingers] == 4} {
        return [plan_chains $stack $sizes $pullup]
    }

    set best {}
    set failures {}
    foreach layout {aligned packed} {
        if {[catch {single_plan $stack $sizes $layout $pullup} candidate]} {
            lappend failures $candidate
        } elseif {$best eq "" || [dict get $candidate width] < [dict get $best width]} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        error [lindex $failures 0]
    }
    return $best
}

# The pull-up is two chains of k gates in parallel, mirrored about the top Y
# drain: VPWR, header, p1, chain, Y, chain, p1. The pull-down chain sits under
# the second pull-up chain: Y, k gates, n1, footer, VGND. Both DUT columns
# stay outside the span of the A columns, so the A strap in the middle row
# crosses neither. The two p1 drains are joined by li1 along the top of the
# p row, above the single top Y contact.
#
# The aligned layout puts every gate on a column of the wider gate length, so
# that each pull-down gate lies under a pull-up gate. The packed layout sets
# the pull-up gates at their own pitch and slides the pull-down chain right,
# against the footer. The packed layout is taken only where it saves a site,
# so a cell that fits the aligned layout keeps it.
proc eg::draw::single_plan {stack sizes layout {pullup hvt}} {
    variable rule
    dict with rule {}
    set steps [device_steps $sizes]
    dict with steps {}

    set wide_gate [max $nfet_l $pfet_l]
    if {$layout eq "aligned"} {
        set n_inset [expr {($wide_gate - $nfet_l) / 2}]
        set p_inset [expr {($wide_gate - $pfet_l) / 2}]
        set gate_span $wide_gate
    } else {
        set n_inset 0
        set p_inset 0
        set gate_span $pfet_l
    }
    set pitch [expr {$gate_span + $poly_space}]

    # rows from the template
    set level [levels]
    dict with level {}
    set header_bottom [expr {$pdiff_top - $header_w}]

    # An lvt pull-up sits at the foot of the p row, so that its LVTN keeps
    # the lvtn.9 space to the HVTP of the mirrored row above.
    if {$pullup eq "lvt"} {
        set pdiff_bottom [grid $eg::template::pdiff_bottom]
        set chain_top    [expr {$pdiff_bottom + $pfet_w}]
        set chain_type   pfetlvt
        if {$chain_top + $lvtn_grow > $height - $hvtp_lvtn_space} {
            error "an lvt pull-up of $pfet_w steps brings its LVTN within the lvtn.9 space of the row above"
        }
    } else {
        set pdiff_bottom [expr {$pdiff_top - $pfet_w}]
        set chain_top    $pdiff_top
        set chain_type   scpmoshvt
    }
    set nfet_top   [expr {$ndiff_bottom + $nfet_w}]
    set bottom_top [expr {$ndiff_bottom + $nfet_bottom_w}]
    set footer_top [expr {$ndiff_bottom + $footer_w}]

    # header column and C1 pad
    set header_x [expr {$diff_edge + $contact_end}]
    set header_right [expr {$header_x + $header_l}]
    set header_gap [expr {$header_w > $pfet_w ? [max $contact_span $step_gap] : $contact_span}]
    set c1_contact [max $npc_clear [expr {$header_right - $pc_encl_short - $licon}]]
    set c1_pad_right [max $header_right [expr {$c1_contact + $licon + $pc_encl_short}]]
    set p1_x [expr {$header_right + $licon_gate}]

    # first chain, moved right until the A contact clears the C1 pad and p1,
    # and for an lvt chain the lvtn.9 space from the hvt header
    set first [max [expr {$c1_pad_right + $poly_space}] \
        [expr {$header_right + $header_gap - $p_inset}]]
    if {$pullup eq "lvt"} {
        set first [max $first [expr {$header_right + $lvt_hvt_gate - $p_inset}]]
    }
    while 1 {
        set chain {}
        for {set index 0} {$index < $stack} {incr index} {
            lappend chain [expr {$first + $p_inset + $index * $pitch}]
        }
        set top_right [expr {[lindex $chain end] + $pfet_l}]
        set y_x [expr {$top_right + $licon_gate}]
        if {$stack > 1} {
            set centre [expr {$first + $gate_span + $poly_space / 2}]
        } else {
            set centre [expr {$first + $gate_span / 2}]
        }
        set y_left [expr {$y_x + min(0, $n_inset - $p_inset)}]
        set a_contact [expr {min($centre - $licon / 2, $y_left - $li_space - $licon)}]
        set shortfall [max [expr {$c1_pad_right + $poly_space - ($a_contact - $pc_encl_short)}] \
            [expr {$p1_x + $licon + $li_space - $a_contact}]]
        if {$shortfall <= 0} { break }
        incr first $shortfall
    }

    # second chain, mirrored
    set second_first [expr {$top_right + $contact_span - $p_inset}]
    set mirror {}
    for {set index 0} {$index < $stack} {incr index} {
        lappend mirror [expr {$second_first + $p_inset + $index * $pitch}]
    }
    set end_right [expr {[lindex $mirror end] + $pfet_l}]
    set p1_end_x [expr {$end_right + $licon_gate}]
    set top_end [expr {$end_right + $contact_end}]
    set n_gap [expr {$footer_w == $nfet_bottom_w ? $poly_space : $step_gap}]

    # pull-down chain, under the second chain or against the footer; a wider
    # bottom device leaves a diffusion step before it
    if {$stack == 1 && $nfet_bottom_w != $nfet_w} {
        error "a stack of one gate has no bottom device of its own width"
    }
    set bottom_gap [expr {$nfet_bottom_w == $nfet_w ? $poly_space : $step_gap}]
    set gaps {}
    for {set index 1} {$index < $stack} {incr index} {
        lappend gaps [expr {$index == $stack - 1 ? $bottom_gap : $poly_space}]
    }
    if {$layout eq "aligned"} {
        set bottom_left [expr {$second_first + $n_inset}]
        if {$stack > 1 && $pitch - $nfet_l < [max {*}$gaps]} {
            error "the aligned pull-down gates are closer than the diffusion step needs"
        }
        set gaps [lrepeat [llength $gaps] [expr {$pitch - $nfet_l}]]
    } else {
        set n_length [expr {$stack * $nfet_l}]
        foreach gap $gaps { incr n_length $gap }
        set bottom_left [max \
            [expr {$a_contact + 2 * $licon + $li_space + $licon_gate}] \
            [expr {$end_right + $poly_space - $n_gap - $n_length}]]
    }
    set pull_down [list $bottom_left]
    foreach gap $gaps {
        lappend pull_down [expr {[lindex $pull_down end] + $nfet_l + $gap}]
    }
    set y_bottom_x [expr {$bottom_left - $licon_gate - $licon}]
    set bottom_start [expr {$bottom_left - $contact_end}]
    set bottom_right [expr {[lindex $pull_down end] + $nfet_l}]
    set strap_right [max $end_right $bottom_right]
    if {$layout eq "aligned"} {
        set strap_right [expr {[lindex $mirror end] - $p_inset + $wide_gate}]
    }
    if {max($y_x, $y_bottom_x) + $licon + $li_space > $p1_end_x} {
        error "the Y drains run into the p1 drain at the end of the p row"
    }

    # footer column and C0 pad
    set footer_x [max [expr {$bottom_right + $n_gap}] [expr {$end_right + $poly_space}]]
    set footer_right [expr {$footer_x + $footer_l}]
    set c0_contact [max [expr {$strap_right + $poly_space + $pc_encl_short}] \
        [expr {$footer_x + ($footer_l - $licon) / 2}]]
    set vgnd_x [expr {$footer_right + $licon_gate}]
    set bottom_end [expr {$footer_right + $contact_end}]

    # cell width; HVTP keeps a strip of its own width beyond an lvt chain
    set need [max [expr {$bottom_end + $diff_edge}] [expr {$top_end + $diff_edge}] \
        [expr {$c0_contact + $licon + $npc_clear}] \
        [expr {$c0_contact + $licon + $pc_encl_short + $poly_edge}]]
    if {$pullup eq "lvt"} {
        set hvtp_cut_left  [expr {[lindex $chain 0] - $lvtn_grow - $hvtp_lvtn_space}]
        set hvtp_cut_right [expr {$end_right + $lvtn_grow + $hvtp_lvtn_space}]
        set need [max $need [expr {$hvtp_cut_right + $hvtp_width}]]
    }
    set width [expr {(($need + $site - 1) / $site) * $site}]

    set boxes {}

    # diffusion
    if {$header_w > $pfet_w} {
        set wide_right [expr {$header_right + $sd_extension}]
        if {$pullup eq "lvt"} {
            set wide_right [max $wide_right [expr {$p1_x + $licon + $diff_licon_end}]]
        }
        lappend boxes [list pdiff $diff_edge $header_bottom $wide_right $pdiff_top]
        lappend boxes [list pdiff $header_right $pdiff_bottom $top_end $chain_top]
    } else {
        lappend boxes [list pdiff $diff_edge $pdiff_bottom $top_end $pdiff_top]
    }
    set bottom_gate [lindex $pull_down end]
    set stack_step [expr {$bottom_gate - $sd_extension}]
    if {$footer_w > $nfet_bottom_w} {
        set n_step [expr {$footer_x - $sd_extension}]
    } else {
        set n_step [expr {$bottom_right + $sd_extension}]
    }
    if {$nfet_bottom_w > $nfet_w} {
        lappend boxes [list ndiff $bottom_start $ndiff_bottom $stack_step $nfet_top]
        lappend boxes [list ndiff $stack_step $ndiff_bottom $n_step $bottom_top]
    } else {
        lappend boxes [list ndiff $bottom_start $ndiff_bottom $n_step $nfet_top]
    }
    lappend boxes [list ndiff $n_step $ndiff_bottom $bottom_end $footer_top]

    # poly and gates
    lappend boxes [list poly $header_x $pad_bottom $header_right $poly_high]
    lappend boxes [list scpmoshvt $header_x $header_bottom $header_right $pdiff_top]
    lappend boxes [list poly [expr {$c1_contact - $pc_encl_short}] $pad_bottom $c1_pad_right $pad_top]
    foreach left [concat $chain $mirror] {
        lappend boxes [list poly $left $pad_top [expr {$left + $pfet_l}] $poly_high]
        lappend boxes [list $chain_type $left $pdiff_bottom [expr {$left + $pfet_l}] $chain_top]
    }
    foreach left $pull_down {
        set top [expr {$left == $bottom_gate ? $bottom_top : $nfet_top}]
        lappend boxes [list poly $left $poly_low [expr {$left + $nfet_l}] $pad_bottom]
        lappend boxes [list scnmos $left $ndiff_bottom [expr {$left + $nfet_l}] $top]
    }
    lappend boxes [list poly [expr {min($first, $a_contact - $pc_encl_short)}] $pad_bottom \
        $strap_right $pad_top]
    lappend boxes [list poly $footer_x $poly_low $footer_right $pad_top]
    lappend boxes [list scnmos $footer_x $ndiff_bottom $footer_right $footer_top]
    lappend boxes [list poly [expr {min($footer_x, $c0_contact - $pc_encl_short)}] $pad_bottom \
        [max $footer_right [expr {$c0_contact + $licon + $pc_encl_short}]] $pad_top]

    # poly contacts
    lassign [pad_contacts [list C1 $c1_contact A $a_contact C0 $c0_contact]] pad_boxes pins
    lappend boxes {*}$pad_boxes

    # pads on li1
    lappend boxes [list locali $li_edge $pin_low [expr {$c1_contact + $licon}] $pad_top]
    lappend boxes [list locali $a_contact $pin_low [expr {$a_contact + $licon}] \
        [expr {$link_bottom - $li_space}]]
    lappend boxes [list locali $c0_contact $pad_bottom [expr {$width - $li_edge}] $pad_top]

    # VPWR source
    lappend boxes {*}[vpwr_source [expr {$diff_edge + $diff_licon_end}] $header_bottom]

    # p1 drains and their link; the first drain lies on the header's width
    foreach x [list $p1_x $p1_end_x] low [list [expr {$header_w > $pfet_w ? $header_bottom : $pdiff_bottom}] $pdiff_bottom] \
            high [list $pdiff_top $chain_top] {
        set rows [contact_rows [max [expr {$low + $diff_licon_side}] $above_pad] \
            [expr {min($high - $diff_licon_side, $link_top - $li_encl)}] "a p1 drain"]
        foreach row $rows {
            lappend boxes [list pdiffc $x $row [expr {$x + $licon}] [expr {$row + $licon}]]
        }
        lappend boxes [list locali $x [expr {[lindex $rows 0] - $li_encl}] [expr {$x + $licon}] $link_top]
    }
    lappend boxes [list locali $p1_x $link_bottom [expr {$p1_end_x + $licon}] $link_top]

    # VGND source, under the C0 pad
    set rows [contact_rows [expr {$ndiff_bottom + $diff_licon_side}] \
        [expr {min($footer_top - $diff_licon_side, $pad_bottom - $li_space - $li_encl)}] \
        "the VGND source"]
    foreach row $rows {
        lappend boxes [list ndiffc $vgnd_x $row [expr {$vgnd_x + $licon}] [expr {$row + $licon}]]
    }
    lappend boxes [list locali $vgnd_x $vgnd_li_top [expr {$vgnd_x + $licon}] \
        [expr {[lindex $rows end] + $licon + $li_encl}]]

    # Y drains and the path between them
    set top_rows [contact_rows [expr {$pdiff_bottom + $diff_licon_side}] \
        [expr {min($chain_top - $diff_licon_side, $link_bottom - $li_space - $li_encl)}] "the top Y drain"]
    foreach row $top_rows {
        lappend boxes [list pdiffc $y_x $row [expr {$y_x + $licon}] [expr {$row + $licon}]]
    }
    set bottom_rows [contact_rows \
        [max [expr {$ndiff_bottom + $diff_licon_side}] [expr {$vgnd_li_top + $li_space + $li_encl}]] \
        [expr {$nfet_top - $diff_licon_side}] "the bottom Y drain"]
    foreach row $bottom_rows {
        lappend boxes [list ndiffc $y_bottom_x $row [expr {$y_bottom_x + $licon}] [expr {$row + $licon}]]
    }
    set y_low [expr {[lindex $bottom_rows 0] - $li_encl}]
    set y_high [expr {[lindex $top_rows end] + $licon + $li_encl}]
    lappend boxes [list locali [expr {min($y_x, $y_bottom_x)}] $y_low \
        [expr {max($y_x, $y_bottom_x) + $licon}] $y_high]
    dict set pins Y [list $y_x $contact_bottom [expr {$y_x + $licon}] $contact_top]

    lassign [frame $width] frame_boxes frame_pins hints
    lappend boxes {*}$frame_boxes
    set pins [dict merge $pins $frame_pins]

    # HVTP cut back round the LVTN of an lvt chain, its cell edges kept
    if {$pullup eq "lvt"} {
        lassign [dict get $hints HVTP] left bottom right top
        dict set hints HVTP [list $left $bottom $hvtp_cut_left $top $hvtp_cut_right $bottom $right $top]
    }

    return [dict create width $width height $height boxes $boxes pins $pins hints $hints]
}

# ------------------------------------------------------------------------------
# drive 1 floor plan, four chains
# ------------------------------------------------------------------------------

# The four pull-up chains lie on one p row, neighbours sharing their Y or p1
# drain: VPWR, header, p1, chain, Y, chain, p1, chain, Y, chain, p1. The n
# row sits under the right end: Y, k gates, n1, footer, VGND. The footer
# column keeps the poly space right of the A strap, and the A contact sits
# under the first chain with its pin running down towards the VGND rail.
# The three p1 drains are joined along the top of the p row. The Y drains
# are joined by the low link just above the pad row, which the contacts of
# the middle and end p1 drains clear.
proc eg::draw::plan_chains {stack sizes {pullup hvt}} {
    variable rule
    dict with rule {}
    if {$pullup ne "hvt"} {
        error "the four-chain plan draws an hvt pull-up only, got $pullup"
    }
    set steps [device_steps $sizes 4]
    dict with steps {}
    if {$nfet_bottom_w != $nfet_w} {
        error "the four-chain plan draws an n stack of one width"
    }
    set level [levels]
    dict with level {}

    # p row
    set items [list {contact vpwr} [list gate header $header_l $header_w] {contact p1a}]
    foreach chain {1 2 3 4} drain {y1 p1b y2 p1c} {
        lappend items {*}[chain_items pu$chain $stack $pfet_l $pfet_w] [list contact $drain]
    }
    set p_row [lay_row $diff_edge $items]
    set header_x [lindex [dict get $p_row gates header] 0]
    set header_right [expr {$header_x + $header_l}]
    set chain_left [lindex [dict get $p_row gates pu1.1] 0]
    set chain_right [expr {[lindex [dict get $p_row gates pu1.$stack] 0] + $pfet_l}]
    set end_right [expr {[lindex [dict get $p_row gates pu4.$stack] 0] + $pfet_l}]

    # C1 pad and the A contact under the first chain
    set c1_contact [max $npc_clear [expr {$header_right - $pc_encl_short - $licon}]]
    set c1_pad_right [max $header_right [expr {$c1_contact + $licon + $pc_encl_short}]]
    set a_contact [max [expr {($chain_left + $chain_right - $licon) / 2}] \
        [expr {$c1_pad_right + $poly_space + $pc_encl_short}] \
        [expr {$c1_contact + $licon + $li_space}]]

    # n row, its footer a poly space right of the last pull-up gate
    set items [list {contact yn}]
    lappend items {*}[chain_items pd $stack $nfet_l $nfet_w] {node} \
        [list gate footer $footer_l $footer_w] {contact vgnd}
    set trial [lay_row 0 $items]
    set footer_x [expr {$end_right + $poly_space}]
    set n_row [lay_row [expr {$footer_x - [lindex [dict get $trial gates footer] 0]}] $items]
    set footer_right [expr {$footer_x + $footer_l}]
    set c0_contact [max [expr {$end_right + $poly_space + $pc_encl_short}] \
        [expr {$footer_x + ($footer_l - $licon) / 2}]]
    set strap_left [expr {min($chain_left, $a_contact - $pc_encl_short,
        [lindex [dict get $n_row gates pd.1] 0])}]
    if {$strap_left < $c1_pad_right + $poly_space} {
        error "the A strap runs into the C1 pad"
    }

    # cell width
    set need [max [expr {[dict get $p_row right] + $diff_edge}] \
        [expr {[dict get $n_row right] + $diff_edge}] \
        [expr {$c0_contact + $licon + $npc_clear}] \
        [expr {$c0_contact + $licon + $pc_encl_short + $poly_edge}]]
    set width [expr {(($need + $site - 1) / $site) * $site}]

    # diffusion and gates
    set boxes [concat [row_boxes $p_row p] [row_boxes $n_row n]]

    # pads and the A strap in the pad row
    lappend boxes [list poly [expr {$c1_contact - $pc_encl_short}] $pad_bottom $c1_pad_right $pad_top]
    lappend boxes [list poly $strap_left $pad_bottom $end_right $pad_top]
    lappend boxes [list poly [expr {min($footer_x, $c0_contact - $pc_encl_short)}] $pad_bottom \
        [max $footer_right [expr {$c0_contact + $licon + $pc_encl_short}]] $pad_top]

    # poly contacts
    lassign [pad_contacts [list C1 $c1_contact A $a_contact C0 $c0_contact]] pad_boxes pins
    lappend boxes {*}$pad_boxes

    # pads on li1
    lappend boxes [list locali $li_edge $pin_low [expr {$c1_contact + $licon}] $pad_top]
    lappend boxes [list locali $a_contact $pin_low [expr {$a_contact + $licon}] $pad_top]
    lappend boxes [list locali $c0_contact $pad_bottom [expr {$width - $li_edge}] $pad_top]

    # VPWR source
    lassign [dict get $p_row contacts vpwr] x band
    lappend boxes {*}[vpwr_source $x [expr {$pdiff_top - $band}]]

    # p1 drains and the link along the top
    foreach name {p1a p1b p1c} low [list $above_pad [expr {$clear_link + $li_encl}] \
            [expr {$clear_link + $li_encl}]] {
        lassign [dict get $p_row contacts $name] x band
        set rows [contact_rows [max [expr {$pdiff_top - $band + $diff_licon_side}] $low] \
            [expr {min($pdiff_top - $diff_licon_side, $link_top - $li_encl)}] "the $name drain"]
        lappend boxes {*}[contacts pdiffc $x $rows]
        lappend boxes [list locali $x [expr {[lindex $rows 0] - $li_encl}] [expr {$x + $licon}] $link_top]
    }
    set p1_left [lindex [dict get $p_row contacts p1a] 0]
    set p1_right [lindex [dict get $p_row contacts p1c] 0]
    lappend boxes [list locali $p1_left $link_bottom [expr {$p1_right + $licon}] $link_top]

    # top Y drains, down to the low link
    foreach name {y1 y2} {
        lassign [dict get $p_row contacts $name] x band
        set rows [contact_rows [max [expr {$pdiff_top - $band + $diff_licon_side}] $above_pad] \
            [expr {min($pdiff_top - $diff_licon_side, $link_bottom - $li_space - $li_encl)}] \
            "the $name drain"]
        lappend boxes {*}[contacts pdiffc $x $rows]
        lappend boxes [list locali $x $low_link [expr {$x + $licon}] [expr {[lindex $rows end] + $licon + $li_encl}]]
        dict set y_x $name $x
    }

    # bottom Y drain, up to the low link
    lassign [dict get $n_row contacts yn] yn_x band
    if {$yn_x < $a_contact + $licon + $li_space} {
        error "the bottom Y drain runs into the A pin"
    }
    set rows [contact_rows \
        [max [expr {$ndiff_bottom + $diff_licon_side}] [expr {$vgnd_li_top + $li_space + $li_encl}]] \
        [expr {$ndiff_bottom + $band - $diff_licon_side}] "the bottom Y drain"]
    lappend boxes {*}[contacts ndiffc $yn_x $rows]
    lappend boxes [list locali $yn_x [expr {[lindex $rows 0] - $li_encl}] [expr {$yn_x + $licon}] \
        [expr {$low_link + $li_width}]]
    lappend boxes [list locali [expr {min([dict get $y_x y1], $yn_x)}] $low_link \
        [expr {max([dict get $y_x y2], $yn_x) + $licon}] [expr {$low_link + $li_width}]]
    dict set pins Y [list $yn_x $contact_bottom [expr {$yn_x + $licon}] $contact_top]

    # VGND source, under the C0 pad
    lassign [dict get $n_row contacts vgnd] x band
    set rows [contact_rows [expr {$ndiff_bottom + $diff_licon_side}] \
        [expr {min($ndiff_bottom + $band - $diff_licon_side, $pad_bottom - $li_space - $li_encl)}] \
        "the VGND source"]
    lappend boxes {*}[contacts ndiffc $x $rows]
    lappend boxes [list locali $x $vgnd_li_top [expr {$x + $licon}] [expr {[lindex $rows end] + $licon + $li_encl}]]

    lassign [frame $width] frame_boxes frame_pins hints
    lappend boxes {*}$frame_boxes
    set pins [dict merge $pins $frame_pins]

    return [dict create width $width height $height boxes $boxes pins $pins hints $hints]
}

# ------------------------------------------------------------------------------
# shared pieces of the drive 1 plans
# ------------------------------------------------------------------------------

# contact squares of one column at the given bottoms
proc eg::draw::contacts {layer x rows} {
    variable rule
    set licon [dict get $rule licon]
    return [lmap row $rows {
        list $layer $x $row [expr {$x + $licon}] [expr {$row + $licon}]
    }]
}

# poly contacts of the pad row and their pin boxes, from pin and left edge
proc eg::draw::pad_contacts {named} {
    variable rule
    set licon [dict get $rule licon]
    set level [levels]
    set bottom [dict get $level contact_bottom]
    set top [dict get $level contact_top]
    set boxes {}
    set pins {}
    foreach {pin left} $named {
        set box [list $left $bottom [expr {$left + $licon}] $top]
        lappend boxes [list polycont {*}$box]
        dict set pins $pin $box
    }
    return [list $boxes $pins]
}

# VPWR source contacts over the pad row, with their li1 up to the rail
proc eg::draw::vpwr_source {x bottom} {
    variable rule
    dict with rule {}
    set level [levels]
    dict with level {}
    set rows [contact_rows [max [expr {$bottom + $diff_licon_side}] $above_pad] \
        [expr {$pdiff_top - $diff_licon_side}] "the VPWR source"]
    set boxes [contacts pdiffc $x $rows]
    lappend boxes [list locali $x [expr {[lindex $rows 0] - $li_encl}] [expr {$x + $licon}] $vpwr_li_bottom]
    return $boxes
}

# Diffusion and gates of a row from lay_row, the p row hanging from its top
# and the n row standing on its foot. Gates reach the pad row, and the DUT
# gates (header, footer) cross it to carry their own pads.
proc eg::draw::row_boxes {row side} {
    set level [levels]
    dict with level {}
    set boxes {}
    foreach piece [dict get $row pieces] {
        lassign $piece from to size
        if {$side eq "p"} {
            lappend boxes [list pdiff $from [expr {$pdiff_top - $size}] $to $pdiff_top]
        } else {
            lappend boxes [list ndiff $from $ndiff_bottom $to [expr {$ndiff_bottom + $size}]]
        }
    }
    dict for {name gate} [dict get $row gates] {
        lassign $gate x length size
        set right [expr {$x + $length}]
        if {$side eq "p"} {
            set low [expr {[string match header* $name] ? $pad_bottom : $pad_top}]
            lappend boxes [list poly $x $low $right $poly_high]
            lappend boxes [list scpmoshvt $x [expr {$pdiff_top - $size}] $right $pdiff_top]
        } else {
            set high [expr {[string match footer* $name] ? $pad_top : $pad_bottom}]
            lappend boxes [list poly $x $poly_low $right $high]
            lappend boxes [list scnmos $x $ndiff_bottom $right [expr {$ndiff_bottom + $size}]]
        }
    }
    return $boxes
}

# ------------------------------------------------------------------------------
# diffusion rows
# ------------------------------------------------------------------------------

# Gates and contacts of one diffusion row, laid from its left edge. Items
# are {contact NAME}, {node} and {gate NAME LENGTH WIDTH}. The row starts and
# ends with a contact, and gates alternate with contacts or nodes. Where two
# gates differ in width, the wide diffusion reaches the source and drain
# extension past its own gate and the narrow gate keeps the poly spacing to
# that step. Contacts sit in the band both gates share.
proc eg::draw::lay_row {left items} {
    variable rule
    dict with rule {}
    set contact_span [expr {2 * $licon_gate + $licon}]
    set step_gap [expr {$sd_extension + $poly_diff}]
    if {[lindex $items 0 0] ne "contact" || [lindex $items end 0] ne "contact"} {
        error "a row must start and end with a contact, got \"$items\""
    }

    set gates {}
    set order {}
    set between {}
    set pending ""
    foreach item $items {
        switch -- [lindex $item 0] {
            contact - node {
                set pending $item
            }
            gate {
                lassign $item - name length width
                if {[llength $order] && $pending eq ""} {
                    error "gates $name and [lindex $order end] have no contact or node between them"
                }
                if {![llength $order]} {
                    set x [expr {$left + $diff_licon_end + $licon + $licon_gate}]
                } else {
                    lassign [dict get $gates [lindex $order end]] before_x before_length before_width
                    set before_right [expr {$before_x + $before_length}]
                    set span [expr {[lindex $pending 0] eq "contact" ? $contact_span : $poly_space}]
                    if {$width != $before_width} {
                        set span [max $span $step_gap]
                    }
                    set x [expr {$before_right + $span}]
                    if {[lindex $pending 0] eq "contact"} {
                        set at [expr {$before_width >= $width ? $before_right + $licon_gate \
                            : $x - $licon_gate - $licon}]
                        dict set between [lindex $pending 1] [list $at [expr {min($width, $before_width)}]]
                    }
                }
                dict set gates $name [list $x $length $width]
                lappend order $name
                set pending ""
            }
            default {
                error "unknown row item \"$item\""
            }
        }
    }

    # end contacts
    set first [lindex $order 0]
    set last [lindex $order end]
    lassign [dict get $gates $first] first_x - first_width
    lassign [dict get $gates $last] last_x last_length last_width
    set contacts [dict create [lindex $items 0 1] \
        [list [expr {$left + $diff_licon_end}] $first_width]]
    set contacts [dict merge $contacts $between]
    dict set contacts [lindex $items end 1] \
        [list [expr {$last_x + $last_length + $licon_gate}] $last_width]
    set right [expr {$last_x + $last_length + $licon_gate + $licon + $diff_licon_end}]

    # one diffusion piece for each gate
    set pieces {}
    foreach name $order index [lsearch -all $order *] {
        lassign [dict get $gates $name] x length width
        if {$index == 0} {
            set from $left
        } else {
            lassign [dict get $gates [lindex $order $index-1]] before_x before_length before_width
            set from [expr {$width > $before_width ? $x - $sd_extension : $before_x + $before_length}]
        }
        if {$index == [llength $order] - 1} {
            set to $right
        } else {
            lassign [dict get $gates [lindex $order $index+1]] after_x - after_width
            set to [expr {$width > $after_width ? $x + $length + $sd_extension : $after_x}]
        }
        lappend pieces [list $from $to $width]
    }

    return [dict create gates $gates contacts $contacts pieces $pieces right $right]
}

# Gates of one chain, named NAME.1 to NAME.k, for lay_row
proc eg::draw::chain_items {name stack length width} {
    set items {}
    for {set index 1} {$index <= $stack} {incr index} {
        if {$index > 1} { lappend items node }
        lappend items [list gate $name.$index $length $width]
    }
    return $items
}

# ------------------------------------------------------------------------------
# drive 2 floor plan
# ------------------------------------------------------------------------------

# Twice the devices of drive 1, with every pin still on li1. One p row holds
# the two headers at its left end and then 2 x fingers pull-up chains. The
# headers share a VPWR source, and a bar under them carries the C1 contact.
# Their outer drain p1 is joined to the inner one along the bottom of the p
# row, because the VPWR source blocks the top. The other p1 drains are linked
# along the top and the Y drains along the bottom of the row.
#
# The two footers share a VGND source in the middle of the n row, each with
# its own n1 drain and pull-down chain. The n row sits under a gap in the
# middle of the pull-up gates, which leaves room for the C0 contact over the
# VGND source. The A strap is split there, and its halves are joined by li1
# in the n row, under the C0 contact and over the VGND source, whose li1
# encloses the contact at the sides only to leave that track free.
#
# The C0 bar between the footers is held low, so that the pull-up gates over
# the footers reach the A strap through a raised poly link above the bar. The
# gap then needs to clear only the C0 contact. Pull-up fingers too wide for
# the link widen the gap to clear the whole C0 bar.
proc eg::draw::plan_double {stack sizes} {
    variable rule
    dict with rule {}
    set steps [device_steps $sizes {2 4}]
    dict with steps {}
    if {$nfet_bottom_w != $nfet_w} {
        error "the drive 2 plan draws an n stack of one width"
    }
    set chains [expr {2 * $fingers}]

    # rows from the template
    set ndiff_bottom   [grid $eg::template::ndiff_bottom]
    set pdiff_top      [grid $eg::template::pdiff_top]
    set height         [grid $eg::template::height]
    set site           [grid $eg::template::site_width]
    set contact_bottom [grid $eg::template::polycont_bottom]
    set contact_top    [grid $eg::template::polycont_top]
    set pad_bottom     [expr {$contact_bottom - $pc_encl_long}]
    set pad_top        [expr {$contact_top + $pc_encl_long}]
    set vgnd_li_top    [grid $eg::template::vgnd_li1_top]
    set vpwr_li_bottom [grid $eg::template::vpwr_li1_bottom]
    set link_top       [expr {$vpwr_li_bottom - $li_space}]
    set link_bottom    [expr {$link_top - $li_width}]
    set low_link       [expr {$pad_top + $li_space}]
    set clear_link     [expr {$low_link + $li_width + $li_space}]
    set poly_low       [expr {$ndiff_bottom - $poly_endcap}]
    set poly_high      [expr {$pdiff_top + $poly_endcap}]
    set pin_low        [expr {$vgnd_li_top + $li_space}]
    set npc_clear      [expr {$npc_space + $npc_encl}]
    set npc_apart      [expr {$licon + 2 * $npc_encl + $npc_space}]
    set pfet_bottom    [expr {$pdiff_top - $pfet_w}]
    set footer_top     [expr {$ndiff_bottom + $footer_w}]

    set header [list $header_l $header_w]
    set pfet [list $pfet_l $pfet_w]
    set nfet [list $nfet_l $nfet_w]
    set footer [list $footer_l $footer_w]

    # C0 bar held low, raised A link above it. The link must reach the top
    # of the A strap, which would otherwise leave a poly notch between them.
    set bar_bottom [expr {$footer_top + $poly_diff}]
    set bar_top [max [expr {$bar_bottom + $poly_width}] [expr {$footer_top + $poly_endcap}]]
    set raise_bottom [expr {$bar_top + $poly_space}]
    set raise_top [expr {$raise_bottom + $poly_width}]
    set raised [expr {$raise_bottom <= $pad_top && $raise_top + $poly_diff <= $pfet_bottom}]

    # n row laid from zero, and the span that the gap clears
    set n_items [list {contact yl}]
    lappend n_items {*}[chain_items pdl $stack {*}$nfet] {node} \
        [list gate footer1 {*}$footer] {contact vgnd} [list gate footer2 {*}$footer] {node}
    lappend n_items {*}[chain_items pdr $stack {*}$nfet] {contact yr}
    set n_row [lay_row 0 $n_items]
    if {$raised} {
        set clear_left [expr {[lindex [dict get $n_row contacts vgnd] 0] - $pc_encl_short}]
        set clear_right [expr {$clear_left + $licon + 2 * $pc_encl_short}]
    } else {
        set clear_left [lindex [dict get $n_row gates footer1] 0]
        lassign [dict get $n_row gates footer2] x length
        set clear_right [expr {$x + $length}]
    }
    set gap [max [expr {$clear_right - $clear_left + 2 * $poly_space}] \
        [expr {2 * ($licon_gate + $licon) + $licon}]]

    # left p row: headers and the first half of the chains
    set items [list {contact p1a} [list gate header1 {*}$header] {contact vpwr} \
        [list gate header2 {*}$header]]
    lappend items {*}[pull_up_items 1 $fingers $stack $pfet]
    set left_row [lay_row $diff_edge $items]
    lassign [dict get $left_row gates pu$fingers.$stack] x length
    set gap_left [expr {$x + $length}]
    set gap_right [expr {$gap_left + $gap}]

    # n row under the gap, right p row beyond it
    set n_row [lay_row [expr {$gap_left + ($gap - $clear_right + $clear_left) / 2 - $clear_left}] $n_items]
    set items [pull_up_items [expr {$fingers + 1}] $chains $stack $pfet]
    set trial [lay_row 0 $items]
    set right_row [lay_row [expr {$gap_right - [lindex [dict get $trial gates pu[expr {$fingers + 1}].1] 0]}] $items]
    set p_rows [list $left_row $right_row]

    set footer_x [lindex [dict get $n_row gates footer1] 0]
    lassign [dict get $n_row gates footer2] x length
    set bar_right [expr {$x + $length}]
    set c0_contact [lindex [dict get $n_row contacts vgnd] 0]

    # cell width
    set need [max [expr {[dict get $right_row right] + $diff_edge}] \
        [expr {[dict get $n_row right] + $diff_edge}]]
    set width [expr {(($need + $site - 1) / $site) * $site}]

    set boxes {}
    set pins {}

    # diffusion, the gap filled as one p1 drain
    foreach row $p_rows {
        foreach piece [dict get $row pieces] {
            lassign $piece from to size
            lappend boxes [list pdiff $from [expr {$pdiff_top - $size}] $to $pdiff_top]
        }
    }
    set fill_left [dict get $left_row right]
    set fill_right [lindex [dict get $right_row pieces] 0 0]
    if {$fill_right > $fill_left} {
        lappend boxes [list pdiff $fill_left $pfet_bottom $fill_right $pdiff_top]
    }
    foreach piece [dict get $n_row pieces] {
        lassign $piece from to size
        lappend boxes [list ndiff $from $ndiff_bottom $to [expr {$ndiff_bottom + $size}]]
    }

    # gates; those within the poly spacing of the C0 bar hang from the link
    set a_gates {}
    set raised_gates {}
    foreach row $p_rows {
        dict for {name gate} [dict get $row gates] {
            lassign $gate x length size
            set right [expr {$x + $length}]
            if {[string match header* $name]} {
                set low $pad_bottom
            } elseif {$right + $poly_space > $footer_x && $x < $bar_right + $poly_space} {
                if {!$raised} {
                    error "pull-up gate $name lies within the poly spacing of the C0 bar"
                }
                set low $raise_bottom
                lappend raised_gates $name [list $x $right]
            } else {
                set low $pad_top
                lappend a_gates $name [list $x $right]
            }
            lappend boxes [list poly $x $low $right $poly_high]
            lappend boxes [list scpmoshvt $x [expr {$pdiff_top - $size}] $right $pdiff_top]
        }
    }
    dict for {name gate} [dict get $n_row gates] {
        lassign $gate x length size
        set high [expr {[string match footer* $name] ? $bar_top : $pad_bottom}]
        lappend boxes [list poly $x $poly_low [expr {$x + $length}] $high]
        lappend boxes [list scnmos $x $ndiff_bottom [expr {$x + $length}] [expr {$ndiff_bottom + $size}]]
        if {![string match footer* $name]} {
            lappend a_gates $name [list $x [expr {$x + $length}]]
        }
    }

    # C1 bar under the headers, contact under the VPWR source
    set header1_x [lindex [dict get $left_row gates header1] 0]
    lassign [dict get $left_row gates header2] x length
    set c1_right [expr {$x + $length}]
    set c1_contact [lindex [dict get $left_row contacts vpwr] 0]
    if {$c1_contact < $npc_clear} {
        error "the C1 contact lies within the npc spacing of the cell edge"
    }
    lappend boxes [list poly $header1_x $pad_bottom $c1_right $pad_top]

    # C0 bar between the footers, pad over the VGND source
    lappend boxes [list poly $footer_x $bar_bottom $bar_right $bar_top]
    lappend boxes [list poly [expr {$c0_contact - $pc_encl_short}] $pad_bottom \
        [expr {$c0_contact + $licon + $pc_encl_short}] $pad_top]

    # Y drains: every top drain down to the Y link, both bottom drains up to it
    set y_columns {}
    foreach row $p_rows {
        dict for {name contact} [dict get $row contacts] {
            if {![string match y.* $name]} { continue }
            lassign $contact x band
            set rows [contact_rows [max [expr {$pdiff_top - $band + $diff_licon_side}] \
                [expr {$low_link + $li_encl}]] \
                [expr {min($pdiff_top - $diff_licon_side, $link_bottom - $li_space - $li_encl)}] \
                "a top Y drain"]
            foreach row_y $rows {
                lappend boxes [list pdiffc $x $row_y [expr {$x + $licon}] [expr {$row_y + $licon}]]
            }
            lappend boxes [list locali $x $low_link [expr {$x + $licon}] \
                [expr {[lindex $rows end] + $licon + $li_encl}]]
            lappend y_columns $x
        }
    }
    foreach name {yl yr} {
        lassign [dict get $n_row contacts $name] x band
        set rows [contact_rows \
            [max [expr {$ndiff_bottom + $diff_licon_side}] [expr {$vgnd_li_top + $li_space + $li_encl}]] \
            [expr {$ndiff_bottom + $band - $diff_licon_side}] "a bottom Y drain"]
        foreach row_y $rows {
            lappend boxes [list ndiffc $x $row_y [expr {$x + $licon}] [expr {$row_y + $licon}]]
        }
        lappend boxes [list locali $x [expr {[lindex $rows 0] - $li_encl}] [expr {$x + $licon}] \
            [expr {$low_link + $li_width}]]
        lappend y_columns $x
    }
    set y_left [tcl::mathfunc::min {*}$y_columns]
    lappend boxes [list locali $y_left $low_link [expr {[max {*}$y_columns] + $licon}] \
        [expr {$low_link + $li_width}]]
    set yl_x [lindex [dict get $n_row contacts yl] 0]
    set yr_x [lindex [dict get $n_row contacts yr] 0]
    dict set pins Y [list $yl_x $contact_bottom [expr {$yl_x + $licon}] $contact_top]
    if {$yl_x < $c1_contact + $licon + $li_space} {
        error "the left Y drain runs into the C1 pad"
    }

    # VGND source, held low so that the A link passes over it
    lassign [dict get $n_row contacts vgnd] vgnd_x band
    set row [expr {$ndiff_bottom + $diff_licon_side}]
    if {$row + $licon + $diff_licon_side > $ndiff_bottom + $band} {
        error "no room for a contact on the VGND source"
    }
    lappend boxes [list ndiffc $vgnd_x $row [expr {$vgnd_x + $licon}] [expr {$row + $licon}]]
    lappend boxes [list locali [expr {$vgnd_x - $li_encl}] $vgnd_li_top \
        [expr {$vgnd_x + $licon + $li_encl}] [expr {$row + $licon}]]
    set a_link_bottom [expr {$row + $licon + $li_space}]
    set a_link_top [expr {$a_link_bottom + $li_width}]
    if {$a_link_top + $li_space > $pad_bottom} {
        error "the A link does not fit between the VGND source and the C0 contact"
    }

    # A contacts, one on each strap, between the Y drains and the C0 contact.
    # Their npc keeps the npc spacing to that of the C0 contact, because
    # Magic does not merge npc across a narrower gap.
    set a_left [expr {$yl_x + $licon + $li_space}]
    set a_right [max [expr {$c0_contact + $npc_apart}] \
        [expr {$bar_right + $poly_space + $pc_encl_short}]]
    if {$a_left + $npc_apart > $c0_contact} {
        error "no room for the left A contact between the Y drain and the C0 contact"
    }
    if {$a_left < $c1_contact + $npc_apart} {
        error "the left A contact lies within the npc spacing of the C1 contact"
    }
    if {$a_right + $licon + $li_space > $yr_x} {
        error "no room for the right A contact between the C0 contact and the Y drain"
    }

    # A straps; the link joins raised gates to the nearest other pull-up gate
    foreach side {left right} contact [list $a_left $a_right] {
        set low [expr {$contact - $pc_encl_short}]
        set high [expr {$contact + $licon + $pc_encl_short}]
        set nearest {}
        foreach {name span} $a_gates {
            lassign $span x right
            if {($side eq "left") != ($x < $footer_x)} { continue }
            set low [expr {min($low, $x)}]
            set high [max $high $right]
            if {[string match pu* $name]} {
                lappend nearest [expr {$side eq "left" ? $right : $x}]
            }
        }
        if {$side eq "left"} {
            if {$high + $poly_space > $footer_x} {
                error "the left A strap runs into the C0 bar"
            }
            if {$low < $c1_right + $poly_space} {
                error "the left A strap runs into the C1 bar"
            }
        } elseif {$low < $bar_right + $poly_space} {
            error "the right A strap runs into the C0 bar"
        }
        lappend boxes [list poly $low $pad_bottom $high $pad_top]

        set ends {}
        foreach {name span} $raised_gates {
            if {($side eq "left") == ([lindex $span 0] < $footer_x)} {
                lappend ends {*}$span
            }
        }
        if {![llength $ends]} { continue }
        if {![llength $nearest]} {
            error "the raised $side pull-up gates have no other pull-up gate to join"
        }
        lappend ends [expr {$side eq "left" ? [max {*}$nearest] : [tcl::mathfunc::min {*}$nearest]}]
        lappend boxes [list poly [tcl::mathfunc::min {*}$ends] $raise_bottom [max {*}$ends] $raise_top]
    }

    # poly contacts
    foreach {pin left} [list C1 $c1_contact A $a_left C0 $c0_contact A $a_right] {
        set box [list $left $contact_bottom [expr {$left + $licon}] $contact_top]
        lappend boxes [list polycont {*}$box]
        if {![dict exists $pins $pin]} {
            dict set pins $pin $box
        }
    }

    # pads on li1 and the A link
    lappend boxes [list locali $li_edge $pin_low [expr {$c1_contact + $licon}] $pad_top]
    lappend boxes [list locali $c0_contact $pad_bottom [expr {$c0_contact + $licon}] $pad_top]
    foreach x [list $a_left $a_right] {
        lappend boxes [list locali $x $a_link_bottom [expr {$x + $licon}] $pad_top]
    }
    lappend boxes [list locali $a_left $a_link_bottom [expr {$a_right + $licon}] $a_link_top]

    # VPWR source between the headers, above the low p1 link
    lassign [dict get $left_row contacts vpwr] x band
    set rows [contact_rows [max [expr {$pdiff_top - $band + $diff_licon_side}] \
        [expr {$clear_link + $li_encl}]] [expr {$pdiff_top - $diff_licon_side}] "the VPWR source"]
    foreach row $rows {
        lappend boxes [list pdiffc $x $row [expr {$x + $licon}] [expr {$row + $licon}]]
    }
    lappend boxes [list locali $x [expr {[lindex $rows 0] - $li_encl}] [expr {$x + $licon}] $vpwr_li_bottom]

    # p1 drains: p1a to p1.0 low, the rest along the top above the Y link
    set p1 {}
    foreach row_plan $p_rows {
        dict for {name contact} [dict get $row_plan contacts] {
            if {![string match p1* $name]} { continue }
            lassign $contact x band
            set header_side [expr {$name in {p1a p1.0}}]
            set low [expr {$header_side ? $low_link : $clear_link}]
            set rows [contact_rows \
                [max [expr {$pdiff_top - $band + $diff_licon_side}] [expr {$low + $li_encl}]] \
                [expr {min($pdiff_top - $diff_licon_side, $link_top - $li_encl)}] "the $name drain"]
            foreach row $rows {
                lappend boxes [list pdiffc $x $row [expr {$x + $licon}] [expr {$row + $licon}]]
            }
            set bottom [expr {$header_side ? $low_link : [lindex $rows 0] - $li_encl}]
            set top [expr {$name eq "p1a" ? [lindex $rows end] + $licon + $li_encl : $link_top}]
            lappend boxes [list locali $x $bottom [expr {$x + $licon}] $top]
            lappend p1 $x
        }
    }
    set p1a_x [lindex [dict get $left_row contacts p1a] 0]
    set p1_first [lindex [dict get $left_row contacts p1.0] 0]
    if {$y_left < $p1_first + $licon + $li_space} {
        error "the Y link runs into the first p1 drain"
    }
    lappend boxes [list locali $p1a_x $low_link [expr {$p1_first + $licon}] [expr {$low_link + $li_width}]]
    lappend boxes [list locali $p1_first $link_bottom [expr {[max {*}$p1] + $licon}] $link_top]

    lassign [frame $width] frame_boxes frame_pins hints
    lappend boxes {*}$frame_boxes
    set pins [dict merge $pins $frame_pins]

    return [dict create width $width height $height boxes $boxes pins $pins hints $hints]
}

# Row items of pull-up chains FIRST to LAST, from the drain before the first
# chain to the drain after the last. The drain after chain k is Y for odd k
# and p1 for even k, named y.k or p1.k.
proc eg::draw::pull_up_items {first last stack pfet} {
    set items {}
    for {set chain [expr {$first - 1}]} {$chain <= $last} {incr chain} {
        if {$chain >= $first} {
            lappend items {*}[chain_items pu$chain $stack {*}$pfet]
        }
        lappend items [list contact [expr {$chain % 2 ? "y.$chain" : "p1.$chain"}]]
    }
    return $items
}

# ------------------------------------------------------------------------------
# painting
# ------------------------------------------------------------------------------

proc eg::draw::pin_layer {pin} {
    switch -- $pin {
        VGND - VPWR { return metal1 }
        VNB         { return pwell }
        VPB         { return nwell }
        default     { return locali }
    }
}

proc eg::draw::paint_plan {cell plan {port_list ""}} {
    variable ports
    if {$port_list eq ""} {
        set port_list $ports
    }

    tech unlock scnmos
    tech unlock scpmoshvt
    load $cell -force
    snap internal
    select top cell
    erase *

    # Diffusion goes first so that the gate types painted last replace the
    # transistors that Magic forms where poly crosses it.
    set order {ndiff pdiff poly scnmos scpmoshvt pfetlvt ndiffc pdiffc polycont locali viali metal1 nwell pwell}
    foreach layer $order {
        foreach box [dict get $plan boxes] {
            if {[lindex $box 0] ne $layer} { continue }
            box values {*}[lrange $box 1 end]
            paint $layer
        }
    }

    set index 0
    foreach {pin use direction} $port_list {
        incr index
        box values {*}[dict get $plan pins $pin]
        label $pin FreeSans 0.2um 0 0 0 c [pin_layer $pin]
        port $pin make $index
        port $pin use $use
        port $pin class $direction
        if {$pin in {VGND VPWR}} {
            port $pin shape abutment
        }
    }

    property FIXED_BBOX [list 0 0 [dict get $plan width] [dict get $plan height]]
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"
    box values 0 0 [dict get $plan width] [dict get $plan height]
}

# Magic 8.3.629 keeps a MASKHINTS_ property set by the property command for
# the session but writes it out empty, so the hints are added to the saved
# file, where a later load reads them back.
proc eg::draw::write_hints {path hints} {
    set stream [open $path]
    set text [read $stream]
    close $stream

    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$path was not saved at magscale 1 2, so the mask hints would be misplaced"
    }
    set lines {}
    foreach {layer box} $hints {
        lappend lines "string MASKHINTS_$layer [join $box { }]"
    }
    regsub -all -line {^string MASKHINTS_\S+.*\n} $text {} text
    set marker "<< end >>"
    set at [string last $marker $text]
    if {$at < 0 || ![string match "*<< properties >>*" $text]} {
        error "$path has no properties section to hold the mask hints"
    }
    set text "[string range $text 0 [expr {$at - 1}]][join $lines \n]\n[string range $text $at end]"

    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------

proc eg::draw {cell args} {
    set options [eg::draw::arguments $cell $args]

    set duts [eg::kit::dut_sizes]
    set stack [dict get $options stack]
    set sizes [eg::stack_sizes $stack [dict get $options pullup]]
    lassign [dict get $duts footer] footer_w footer_l
    lassign [dict get $duts header] header_w header_l
    lappend sizes footer_w $footer_w footer_l $footer_l header_w $header_w header_l $header_l

    if {[dict get $options drive] == 2} {
        set plan [eg::draw::plan_double $stack $sizes]
    } else {
        set plan [eg::draw::plan $stack $sizes [dict get $options pullup]]
    }

    return [eg::draw::save_plan $cell $plan]
}

# paints a plan into a fresh build/mag/CELL.mag with its implant hints
proc eg::draw::save_plan {cell plan {port_list ""}} {
    set folder [file join $eg::root build mag]
    file mkdir $folder
    set path [file join $folder $cell.mag]
    file delete $path
    eg::draw::paint_plan $cell $plan $port_list
    save $path
    eg::draw::write_hints $path [dict get $plan hints]
    return $path
}
