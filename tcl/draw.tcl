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
        npc_encl         20
        mcon_offset      29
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

# ------------------------------------------------------------------------------
# argument check
# ------------------------------------------------------------------------------

proc eg::draw::arguments {cell arguments} {
    eg::cell_arguments $cell
    set generator [eg::cell_generator $cell]
    if {$generator ne "draw"} {
        error "eg::draw $cell: the cell table gives this cell to eg::$generator"
    }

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

    # Both are legal arguments with no layout yet. They are refused by name
    # so that no cell is drawn with the wrong devices.
    if {$pullup eq "lvt"} {
        error "eg::draw $cell: the lvt pull-up has no layout in this generator yet"
    }
    if {$drive == 2} {
        error "eg::draw $cell: drive 2 has no layout in this generator yet"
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
# floor plan
# ------------------------------------------------------------------------------

# The pull-up is two chains of k gates in parallel, mirrored about the top Y
# drain: VPWR, header, p1, chain, Y, chain, p1. The pull-down chain sits under
# the second pull-up chain: Y, k gates, n1, footer, VGND. Both DUT columns
# stay outside the span of the A columns, so the A strap in the middle row
# crosses neither. The two p1 drains are joined by li1 along the top of the
# p row, above the single top Y contact. Boxes are {layer x1 y1 x2 y2} in 5 nm
# steps.
proc eg::draw::plan {stack sizes} {
    variable rule
    dict with rule {}

    # device sizes
    foreach {name value} $sizes {
        if {$name eq "pfet_fingers"} {
            set fingers $value
        } else {
            set $name [grid $value]
        }
    }
    if {$fingers != 2} {
        error "a pull-up of $fingers fingers has no floor plan; the plan draws two"
    }
    if {$header_w != $pfet_w} {
        error "the header ($header_w steps) and the pull-up fingers ($pfet_w steps) must be equally wide"
    }
    set wide_gate [max $nfet_l $pfet_l]
    if {($wide_gate - $nfet_l) % 2 || ($wide_gate - $pfet_l) % 2} {
        error "stack gate lengths $nfet_l and $pfet_l must differ by an even number of grid steps"
    }
    set n_inset [expr {($wide_gate - $nfet_l) / 2}]
    set p_inset [expr {($wide_gate - $pfet_l) / 2}]
    set pitch [expr {$wide_gate + $poly_space}]

    # rows from the template
    set ndiff_bottom [grid $eg::template::ndiff_bottom]
    set pdiff_top    [grid $eg::template::pdiff_top]
    set height       [grid $eg::template::height]
    set site         [grid $eg::template::site_width]
    if {$ndiff_bottom + [max $footer_w $nfet_w] > [grid $eg::template::ndiff_top]} {
        error "an nfet of [max $footer_w $nfet_w] steps does not fit the template's n row"
    }
    if {$pdiff_top - $pfet_w < [grid $eg::template::pdiff_bottom]} {
        error "a pfet of $pfet_w steps does not fit the template's p row"
    }
    set pdiff_bottom   [expr {$pdiff_top - $pfet_w}]
    set nfet_top       [expr {$ndiff_bottom + $nfet_w}]
    set footer_top     [expr {$ndiff_bottom + $footer_w}]
    set contact_bottom [grid $eg::template::polycont_bottom]
    set contact_top    [grid $eg::template::polycont_top]
    set pad_bottom     [expr {$contact_bottom - $pc_encl_long}]
    set pad_top        [expr {$contact_top + $pc_encl_long}]
    set vgnd_li_top    [grid $eg::template::vgnd_li1_top]
    set vpwr_li_bottom [grid $eg::template::vpwr_li1_bottom]
    set contact_end    [expr {$diff_licon_end + $licon + $licon_gate}]
    set contact_span   [expr {2 * $licon_gate + $licon}]
    set link_top       [expr {$vpwr_li_bottom - $li_space}]
    set link_bottom    [expr {$link_top - $li_width}]
    set above_pad      [expr {$pad_top + $li_space + $li_encl}]

    # The npc that Magic grows round a poly contact keeps the kit's npc
    # spacing to the cell edge, because a neighbour's npc may reach its edge.
    set npc_clear [expr {$npc_space + $npc_encl}]

    # header column and C1 pad
    set header_x [expr {$diff_edge + $contact_end}]
    set header_right [expr {$header_x + $header_l}]
    set c1_contact [max $npc_clear [expr {$header_right - $pc_encl_short - $licon}]]
    set c1_pad_right [max $header_right [expr {$c1_contact + $licon + $pc_encl_short}]]
    set p1_x [expr {$header_right + $licon_gate}]

    # first chain, moved right until the A contact clears the C1 pad and p1
    set first [max [expr {$c1_pad_right + $poly_space}] \
        [expr {$header_right + $contact_span - $p_inset}]]
    while 1 {
        set chain {}
        for {set index 0} {$index < $stack} {incr index} {
            lappend chain [expr {$first + $index * $pitch}]
        }
        set top_right [expr {[lindex $chain end] + $p_inset + $pfet_l}]
        set y_x [expr {$top_right + $licon_gate}]
        if {$stack > 1} {
            set centre [expr {$first + $wide_gate + $poly_space / 2}]
        } else {
            set centre [expr {$first + $wide_gate / 2}]
        }
        set y_left [expr {$y_x + min(0, $n_inset - $p_inset)}]
        set a_contact [expr {min($centre - $licon / 2, $y_left - $li_space - $licon)}]
        set shortfall [max [expr {$c1_pad_right + $poly_space - ($a_contact - $pc_encl_short)}] \
            [expr {$p1_x + $licon + $li_space - $a_contact}]]
        if {$shortfall <= 0} { break }
        incr first $shortfall
    }

    # second chain, mirrored, carrying the pull-down gates
    set second_first [expr {$top_right + $contact_span - $p_inset}]
    set mirror {}
    for {set index 0} {$index < $stack} {incr index} {
        lappend mirror [expr {$second_first + $index * $pitch}]
    }
    set last [lindex $mirror end]
    set end_right [expr {$last + $p_inset + $pfet_l}]
    set p1_end_x [expr {$end_right + $licon_gate}]
    set top_end [expr {$end_right + $contact_end}]
    set bottom_left [expr {$second_first + $n_inset}]
    set y_bottom_x [expr {$bottom_left - $licon_gate - $licon}]
    set bottom_start [expr {$bottom_left - $contact_end}]
    set bottom_right [expr {$last + $n_inset + $nfet_l}]

    # footer column and C0 pad
    set n_gap [expr {$footer_w == $nfet_w ? $poly_space : $sd_extension + $poly_diff}]
    set footer_x [expr {$bottom_right + $n_gap}]
    set footer_right [expr {$footer_x + $footer_l}]
    set c0_contact [max [expr {$last + $wide_gate + $poly_space + $pc_encl_short}] \
        [expr {$footer_x + ($footer_l - $licon) / 2}]]
    set vgnd_x [expr {$footer_right + $licon_gate}]
    set bottom_end [expr {$footer_right + $contact_end}]

    # cell width
    set need [max [expr {$bottom_end + $diff_edge}] [expr {$top_end + $diff_edge}] \
        [expr {$c0_contact + $licon + $npc_clear}] \
        [expr {$c0_contact + $licon + $pc_encl_short + $poly_edge}]]
    set width [expr {(($need + $site - 1) / $site) * $site}]

    set boxes {}

    # diffusion
    lappend boxes [list pdiff $diff_edge $pdiff_bottom $top_end $pdiff_top]
    if {$footer_w > $nfet_w} {
        set n_step [expr {$footer_x - $sd_extension}]
    } else {
        set n_step [expr {$bottom_right + $sd_extension}]
    }
    lappend boxes [list ndiff $bottom_start $ndiff_bottom $n_step $nfet_top]
    lappend boxes [list ndiff $n_step $ndiff_bottom $bottom_end $footer_top]

    # poly and gates
    set poly_low [expr {$ndiff_bottom - $poly_endcap}]
    set poly_high [expr {$pdiff_top + $poly_endcap}]
    lappend boxes [list poly $header_x $pad_bottom $header_right $poly_high]
    lappend boxes [list scpmoshvt $header_x $pdiff_bottom $header_right $pdiff_top]
    lappend boxes [list poly [expr {$c1_contact - $pc_encl_short}] $pad_bottom $c1_pad_right $pad_top]
    foreach column [concat $chain $mirror] {
        set left [expr {$column + $p_inset}]
        lappend boxes [list poly $left $pad_top [expr {$left + $pfet_l}] $poly_high]
        lappend boxes [list scpmoshvt $left $pdiff_bottom [expr {$left + $pfet_l}] $pdiff_top]
    }
    foreach column $mirror {
        set left [expr {$column + $n_inset}]
        lappend boxes [list poly $left $poly_low [expr {$left + $nfet_l}] $pad_bottom]
        lappend boxes [list scnmos $left $ndiff_bottom [expr {$left + $nfet_l}] $nfet_top]
    }
    lappend boxes [list poly [expr {min($first, $a_contact - $pc_encl_short)}] $pad_bottom \
        [expr {$last + $wide_gate}] $pad_top]
    lappend boxes [list poly $footer_x $poly_low $footer_right $pad_top]
    lappend boxes [list scnmos $footer_x $ndiff_bottom $footer_right $footer_top]
    lappend boxes [list poly [expr {min($footer_x, $c0_contact - $pc_encl_short)}] $pad_bottom \
        [max $footer_right [expr {$c0_contact + $licon + $pc_encl_short}]] $pad_top]

    # poly contacts
    set pins {}
    foreach {pin left} [list C1 $c1_contact A $a_contact C0 $c0_contact] {
        set box [list $left $contact_bottom [expr {$left + $licon}] $contact_top]
        lappend boxes [list polycont {*}$box]
        dict set pins $pin $box
    }

    # pads on li1
    set pin_low [expr {$vgnd_li_top + $li_space}]
    lappend boxes [list locali $li_edge $pin_low [expr {$c1_contact + $licon}] $pad_top]
    lappend boxes [list locali $a_contact $pin_low [expr {$a_contact + $licon}] \
        [expr {$link_bottom - $li_space}]]
    lappend boxes [list locali $c0_contact $pad_bottom [expr {$width - $li_edge}] $pad_top]

    # VPWR source
    set rows [contact_rows [max [expr {$pdiff_bottom + $diff_licon_side}] $above_pad] \
        [expr {$pdiff_top - $diff_licon_side}] "the VPWR source"]
    set x [expr {$diff_edge + $diff_licon_end}]
    foreach row $rows {
        lappend boxes [list pdiffc $x $row [expr {$x + $licon}] [expr {$row + $licon}]]
    }
    lappend boxes [list locali $x [expr {[lindex $rows 0] - $li_encl}] [expr {$x + $licon}] $vpwr_li_bottom]

    # p1 drains and their link
    foreach x [list $p1_x $p1_end_x] {
        set rows [contact_rows [max [expr {$pdiff_bottom + $diff_licon_side}] $above_pad] \
            [expr {min($pdiff_top - $diff_licon_side, $link_top - $li_encl)}] "a p1 drain"]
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
        [expr {$link_bottom - $li_space - $li_encl}] "the top Y drain"]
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

    return [dict create width $width height $height boxes $boxes pins $pins hints $hints]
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
    set order {ndiff pdiff poly scnmos scpmoshvt ndiffc pdiffc polycont locali viali metal1 nwell pwell}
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

    set plan [eg::draw::plan $stack $sizes]

    set folder [file join $eg::root build mag]
    file mkdir $folder
    set path [file join $folder $cell.mag]
    file delete $path
    eg::draw::paint_plan $cell $plan
    save $path
    eg::draw::write_hints $path [dict get $plan hints]
    return $path
}
