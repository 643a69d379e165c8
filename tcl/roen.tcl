# ------------------------------------------------------------------------------
# roen.tcl          ring-enable NAND layout generator
# ------------------------------------------------------------------------------

namespace eval eg::roen {

    # --------------------------------------------------------------------------
    # device sizes in um, pon2 and pa per finger of two
    # --------------------------------------------------------------------------
    variable sizes {
        pon1  {w 1.00  l 0.15}
        pon2  {w 0.67  l 0.15}
        pa    {w 0.67  l 0.16}
        pb    {w 1.00  l 0.15}
        na    {w 0.42  l 0.42}
        nb    {w 0.42  l 0.65}
        non   {w 0.65  l 0.15}
    }

    # --------------------------------------------------------------------------
    # ports in the order of the .subckt line
    # --------------------------------------------------------------------------
    variable ports {
        A     signal  input
        B     signal  input
        VGND  ground  bidirectional
        VNB   ground  bidirectional
        VPB   power   bidirectional
        VPWR  power   bidirectional
        Y     signal  output
    }

    variable pfets {pon1 pon2 pa pb}
    variable nfets {na nb non}
}

# ------------------------------------------------------------------------------
# argument and size checks
# ------------------------------------------------------------------------------

proc eg::roen::arguments {cell arguments} {
    eg::claim_cell $cell roen
    if {[llength $arguments]} {
        error "eg::roen $cell: takes no options, got \"$arguments\""
    }
}

proc eg::roen::check_sizes {sizes} {
    variable pfets
    variable nfets

    set rows [dict create \
        p [list 0.42 [expr {$eg::template::pdiff_top - $eg::template::pdiff_bottom}]] \
        n [list 0.42 [expr {$eg::template::ndiff_top - $eg::template::ndiff_bottom}]]]
    foreach device [concat $pfets $nfets] {
        if {![dict exists $sizes $device]} {
            error "no size for device $device"
        }
        foreach key {w l} {
            if {![dict exists $sizes $device $key]} {
                error "device $device has no $key"
            }
            eg::draw::size_steps "device $device: $key" [dict get $sizes $device $key]
        }

        set kind [expr {$device in $pfets ? "p" : "n"}]
        lassign [dict get $rows $kind] least most
        set w [dict get $sizes $device w]
        if {$w < $least - 1e-9 || $w > $most + 1e-9} {
            error "device $device: w $w is outside the $kind row, which takes $least to [format %.2f $most] um"
        }
        set l [dict get $sizes $device l]
        if {$l < 0.15 - 1e-9} {
            error "device $device: l $l is below the least gate length of 0.15 um"
        }
    }
}

# ------------------------------------------------------------------------------
# floor plan helpers
# ------------------------------------------------------------------------------

# Diffusion length between two gates. A change of width needs the wider
# diffusion to run on past its gate and the step to clear the narrower gate.
proc eg::roen::gap {first second least} {
    set rule $eg::draw::rule
    if {$first == $second} {
        return $least
    }
    return [eg::draw::max $least \
        [expr {[dict get $rule sd_extension] + [dict get $rule poly_diff]}]]
}

# Contact left edge and pad box of a gate column, contact centred on it
proc eg::roen::pad {left right} {
    set rule $eg::draw::rule
    set licon [dict get $rule licon]
    set encl [dict get $rule pc_encl_short]
    set contact [expr {$left + ($right - $left - $licon) / 2}]
    return [list $contact [expr {min($left, $contact - $encl)}] \
        [expr {max($right, $contact + $licon + $encl)}]]
}

# Diffusion boxes of one row of gates in series. Gates are {x length width};
# the row runs from start to end, and grows up from edge or down from it.
proc eg::roen::diffusion {layer gates start end edge direction} {
    set extension [dict get $eg::draw::rule sd_extension]
    set boxes {}
    set previous {}
    foreach gate $gates {
        lassign $gate x length width
        if {![llength $previous]} {
            lappend boxes [list $start $x $width]
        } else {
            lassign $previous before_x before_length before_width
            set from [expr {$before_x + $before_length}]
            lappend boxes [list $from $x [expr {min($width, $before_width)}]]
            if {$before_width > $width} {
                lappend boxes [list $from [expr {$from + $extension}] $before_width]
            } elseif {$width > $before_width} {
                lappend boxes [list [expr {$x - $extension}] $x $width]
            }
        }
        lappend boxes [list $x [expr {$x + $length}] $width]
        set previous $gate
    }
    lassign $previous x length width
    lappend boxes [list [expr {$x + $length}] $end $width]

    return [lmap box $boxes {
        lassign $box left right width
        set far [expr {$edge + $direction * $width}]
        list $layer $left [expr {min($edge, $far)}] $right [expr {max($edge, $far)}]
    }]
}

# Shift that the right of two poly contacts in a row needs. Magic merges
# NPC gaps up to 0.26 um (grow and shrink of 0.13 um in its NPC output), and
# the deck wants 0.27 um, so a gap of exactly 0.265 um is the one to avoid.
proc eg::roen::npc_shortfall {left right} {
    set rule $eg::draw::rule
    set merged 52
    set gap [expr {$right - $left - [dict get $rule licon] - 2 * [dict get $rule npc_encl]}]
    if {$gap > $merged && $gap < [dict get $rule npc_space]} {
        return [expr {[dict get $rule npc_space] - $gap}]
    }
    return 0
}

# ------------------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------------------

# The p row is one diffusion: Y, PB, VPWR, Pon1, u1, then the two chains
# mirrored about the middle Y drain (Pon2, PA, Y, PA, Pon2) and u1 again.
# The n row runs VGND, Non, NB, NA, Y from the left, with NB under PB and NA
# under the first PA, so m1 spans the VGND strap of Pon1 and Pon2 between
# them. The pad row carries, from the left, the Non pad (tied up to VPWR at
# the cell edge), the B pad, the VGND strap of Pon1 and Pon2, the A strap
# and the pad of the second Pon2 (each VGND pad tied down to the rail). The
# two u1 drains are joined on li1 along the top of the p row, and the two Y
# drains along its bottom, above the pads. Boxes are {layer x1 y1 x2 y2} in
# 5 nm steps.
proc eg::roen::plan {sizes} {
    variable pfets
    variable nfets
    check_sizes $sizes
    set rule $eg::draw::rule
    dict with rule {}

    foreach device [concat $pfets $nfets] {
        set ${device}_w [eg::draw::grid [dict get $sizes $device w]]
        set ${device}_l [eg::draw::grid [dict get $sizes $device l]]
    }

    # rows from the template
    set ndiff_bottom   [eg::draw::grid $eg::template::ndiff_bottom]
    set pdiff_top      [eg::draw::grid $eg::template::pdiff_top]
    set height         [eg::draw::grid $eg::template::height]
    set site           [eg::draw::grid $eg::template::site_width]
    set contact_bottom [eg::draw::grid $eg::template::polycont_bottom]
    set contact_top    [eg::draw::grid $eg::template::polycont_top]
    set pad_bottom     [expr {$contact_bottom - $pc_encl_long}]
    set pad_top        [expr {$contact_top + $pc_encl_long}]
    set vgnd_li_top    [eg::draw::grid $eg::template::vgnd_li1_top]
    set vpwr_li_bottom [eg::draw::grid $eg::template::vpwr_li1_bottom]
    set contact_span   [expr {2 * $licon_gate + $licon}]
    set contact_end    [expr {$diff_licon_end + $licon + $licon_gate}]
    set npc_clear      [expr {$npc_space + $npc_encl}]

    # li1 tracks
    set band_bottom [expr {$pad_top + $li_space}]
    set band_top    [expr {$band_bottom + $li_width}]
    set link_top    [expr {$vpwr_li_bottom - $li_space}]
    set link_bottom [expr {$link_top - $li_width}]
    set over_band   [expr {$band_top + $li_space + $li_encl}]
    set above_pad   [expr {$pad_top + $li_space + $li_encl}]

    # VGND source and Non with its pad
    set vgnd_x [expr {$diff_edge + $diff_licon_end}]
    set non_x [eg::draw::max [expr {$vgnd_x + $licon + $licon_gate}] \
        [expr {$npc_clear - ($non_l - $licon) / 2}]]
    lassign [pad $non_x [expr {$non_x + $non_l}]] non_contact non_pad_left non_pad_right

    # NB, PB over it, and the Y end of the p row, moved right until the B
    # pad clears the Non pad and the VPWR tie fits between cell edge and Y
    set nb_x [expr {$non_x + $non_l + [gap $non_w $nb_w $poly_space]}]
    while 1 {
        set centre [expr {$nb_x + $nb_l / 2}]
        set pb_x [expr {$centre - $pb_l / 2}]
        lassign [pad [expr {min($nb_x, $pb_x)}] [expr {max($nb_x + $nb_l, $pb_x + $pb_l)}]] \
            b_contact b_pad_left b_pad_right
        set y_end_x [expr {$pb_x - $licon_gate - $licon}]
        set tie_x [expr {min($non_contact, $y_end_x - $li_space - $li_width)}]
        set shortfall [eg::draw::max \
            [expr {$non_pad_right + $poly_space - $b_pad_left}] \
            [expr {$li_edge - $tie_x}] \
            [expr {$non_contact + $licon + $li_space - $b_contact}] \
            [expr {$diff_edge + $diff_licon_end - $y_end_x}] \
            [npc_shortfall $non_contact $b_contact]]
        if {$shortfall <= 0} { break }
        incr nb_x $shortfall
    }
    set p_start [expr {$y_end_x - $diff_licon_end}]

    # VPWR source, Pon1, u1 and the first Pon2
    set pb_right [expr {$pb_x + $pb_l}]
    set vpwr_x [expr {$pb_right + $licon_gate}]
    set pon1_x [eg::draw::max [expr {$pb_right + [gap $pb_w $pon1_w $contact_span]}] \
        [expr {$b_pad_right + $poly_space}] [expr {$nb_x + $nb_l + $poly_space}]]
    incr pon1_x [npc_shortfall $b_contact [expr {$pon1_x + $pon1_l + $licon_gate}]]
    set pon1_right [expr {$pon1_x + $pon1_l}]
    set u1_x [expr {$pon1_right + $licon_gate}]
    set pon2a_x [expr {$pon1_right + [gap $pon1_w $pon2_w $contact_span]}]
    set pon2a_right [expr {$pon2a_x + $pon2_l}]
    set strap_contact $u1_x

    # first PA with NA under it, moved right until the A pad and NA clear
    # the VGND strap and m1 is long enough
    set pa_a_x [expr {$pon2a_right + [gap $pon2_w $pa_w $poly_space]}]
    while 1 {
        set centre [expr {$pa_a_x + $pa_l / 2}]
        set na_x [expr {$centre - $na_l / 2}]
        lassign [pad [expr {min($na_x, $pa_a_x)}] [expr {max($na_x + $na_l, $pa_a_x + $pa_l)}]] \
            a_contact a_pad_left a_pad_right
        set shortfall [eg::draw::max \
            [expr {$pon2a_right + $poly_space - $a_pad_left}] \
            [expr {$pon2a_right + $poly_space - $na_x}] \
            [expr {$nb_x + $nb_l + [gap $nb_w $na_w $poly_space] - $na_x}] \
            [expr {$strap_contact + $licon + $li_space - $a_contact}] \
            [npc_shortfall $strap_contact $a_contact]]
        if {$shortfall <= 0} { break }
        incr pa_a_x $shortfall
    }
    set pa_a_right [expr {$pa_a_x + $pa_l}]
    set na_right [expr {$na_x + $na_l}]

    # middle Y drain, second PA, and the Y drop clear of the A pad
    set y_x [expr {$pa_a_right + $licon_gate}]
    set pa_b_x [expr {$pa_a_right + $contact_span}]
    set pa_b_right [expr {$pa_b_x + $pa_l}]
    set yn_x [expr {$na_right + $licon_gate}]
    set drop_x [eg::draw::max $y_x [expr {$a_contact + $licon + $li_space}]]
    set n_end [expr {$yn_x + $licon + $diff_licon_end}]

    # second Pon2 with its pad to the right, over the u1 end
    set pon2b_x [eg::draw::max [expr {$pa_b_right + [gap $pa_w $pon2_w $poly_space]}] \
        [expr {$pa_b_right + $poly_space}]]
    while 1 {
        set pon2b_contact [expr {$pon2b_x + max(($pon2_l - $licon) / 2, $pc_encl_short)}]
        set shortfall [eg::draw::max \
            [expr {max($drop_x, $yn_x) + $licon + $li_space - $pon2b_contact}] \
            [npc_shortfall $a_contact $pon2b_contact]]
        if {$shortfall <= 0} { break }
        incr pon2b_x $shortfall
    }
    set pon2b_right [expr {$pon2b_x + $pon2_l}]
    set pon2b_pad_right [eg::draw::max $pon2b_right [expr {$pon2b_contact + $licon + $pc_encl_short}]]
    set u1_end_x [expr {$pon2b_right + $licon_gate}]
    set p_end [expr {$pon2b_right + $contact_end}]

    # cell width
    set need [eg::draw::max [expr {$p_end + $diff_edge}] [expr {$n_end + $diff_edge}] \
        [expr {$pon2b_pad_right + $poly_edge}] \
        [expr {$pon2b_contact + $licon + $npc_clear}] \
        [expr {$u1_end_x + $licon + $li_edge}]]
    set width [expr {(($need + $site - 1) / $site) * $site}]

    set boxes {}

    # diffusion
    set p_gates [list \
        [list $pb_x $pb_l $pb_w] [list $pon1_x $pon1_l $pon1_w] [list $pon2a_x $pon2_l $pon2_w] \
        [list $pa_a_x $pa_l $pa_w] [list $pa_b_x $pa_l $pa_w] [list $pon2b_x $pon2_l $pon2_w]]
    set n_gates [list [list $non_x $non_l $non_w] [list $nb_x $nb_l $nb_w] [list $na_x $na_l $na_w]]
    lappend boxes {*}[diffusion pdiff $p_gates $p_start $p_end $pdiff_top -1]
    lappend boxes {*}[diffusion ndiff $n_gates [expr {$vgnd_x - $diff_licon_end}] $n_end $ndiff_bottom 1]
    foreach gate $p_gates {
        lassign $gate x length w
        lappend boxes [list scpmoshvt $x [expr {$pdiff_top - $w}] [expr {$x + $length}] $pdiff_top]
        lappend boxes [list poly $x $pad_top [expr {$x + $length}] [expr {$pdiff_top + $poly_endcap}]]
    }
    foreach gate $n_gates {
        lassign $gate x length w
        lappend boxes [list scnmos $x $ndiff_bottom [expr {$x + $length}] [expr {$ndiff_bottom + $w}]]
        lappend boxes [list poly $x [expr {$ndiff_bottom - $poly_endcap}] [expr {$x + $length}] $pad_bottom]
    }

    # pads and straps
    foreach {left right} [list \
            $non_pad_left $non_pad_right \
            $b_pad_left $b_pad_right \
            $pon1_x $pon2a_right \
            [expr {min($a_pad_left, $na_x, $pa_a_x)}] [eg::draw::max $pa_b_right $a_pad_right] \
            $pon2b_x $pon2b_pad_right] {
        lappend boxes [list poly $left $pad_bottom $right $pad_top]
    }
    foreach left [list $non_contact $b_contact $strap_contact $a_contact $pon2b_contact] {
        lappend boxes [list polycont $left $contact_bottom [expr {$left + $licon}] $contact_top]
    }

    # Non tied up to VPWR at the left edge
    lappend boxes [list locali $tie_x $pad_bottom [expr {$non_contact + $licon}] $pad_top]
    lappend boxes [list locali $tie_x $pad_bottom [expr {$tie_x + $li_width}] $vpwr_li_bottom]

    # Pon1 and both Pon2 tied down to VGND
    foreach left [list $strap_contact $pon2b_contact] {
        lappend boxes [list locali $left $vgnd_li_top [expr {$left + $licon}] $pad_top]
    }

    # B pin
    lappend boxes [list locali $b_contact [expr {$vgnd_li_top + $li_space}] \
        [expr {$b_contact + $licon}] $pad_top]

    # VGND source
    set rows [eg::draw::contact_rows [expr {$ndiff_bottom + $diff_licon_side}] \
        [expr {min($ndiff_bottom + $non_w - $diff_licon_side, $pad_bottom - $li_space - $li_encl)}] \
        "the VGND source"]
    foreach row $rows {
        lappend boxes [list ndiffc $vgnd_x $row [expr {$vgnd_x + $licon}] [expr {$row + $licon}]]
    }
    lappend boxes [list locali $vgnd_x $vgnd_li_top [expr {$vgnd_x + $licon}] \
        [expr {[lindex $rows end] + $licon + $li_encl}]]

    # Y drain of the n row and the drop to it
    set rows [eg::draw::contact_rows \
        [eg::draw::max [expr {$ndiff_bottom + $diff_licon_side}] [expr {$vgnd_li_top + $li_space + $li_encl}]] \
        [expr {$ndiff_bottom + $na_w - $diff_licon_side}] "the Y drain of the n row"]
    foreach row $rows {
        lappend boxes [list ndiffc $yn_x $row [expr {$yn_x + $licon}] [expr {$row + $licon}]]
    }
    set yn_low [expr {[lindex $rows 0] - $li_encl}]
    set yn_high [expr {[lindex $rows end] + $licon + $li_encl}]
    lappend boxes [list locali [expr {min($yn_x, $drop_x)}] $yn_low \
        [expr {max($yn_x, $drop_x) + $licon}] $yn_high]
    lappend boxes [list locali $drop_x $yn_low [expr {$drop_x + $licon}] $band_top]

    # A pin, clear of the Y drain below it
    set a_low [expr {$yn_high + $li_space}]
    if {$a_low > $pad_bottom} {
        error "the A pad has no room above the Y drain of the n row"
    }
    lappend boxes [list locali $a_contact $a_low [expr {$a_contact + $licon}] $pad_top]

    # p row drains and sources
    foreach {net x low_w high_w lowest highest li_low li_high} [list \
            Y_end $y_end_x $pb_w $pb_w $band_bottom [expr {$vpwr_li_bottom - $li_space - $li_encl}] \
                $band_bottom top \
            VPWR $vpwr_x $pb_w $pon1_w $over_band $pdiff_top \
                bottom $vpwr_li_bottom \
            u1 $u1_x $pon1_w $pon2_w $over_band [expr {$link_top - $li_encl}] \
                bottom $link_top \
            Y $y_x $pa_w $pa_w $band_bottom [expr {$link_bottom - $li_space - $li_encl}] \
                $band_bottom top \
            u1_end $u1_end_x $pon2_w $pon2_w $above_pad [expr {$link_top - $li_encl}] \
                bottom $link_top] {
        set narrow [expr {min($low_w, $high_w)}]
        set rows [eg::draw::contact_rows \
            [eg::draw::max [expr {$pdiff_top - $narrow + $diff_licon_side}] $lowest] \
            [expr {min($pdiff_top - $diff_licon_side, $highest)}] "the $net contact of the p row"]
        foreach row $rows {
            lappend boxes [list pdiffc $x $row [expr {$x + $licon}] [expr {$row + $licon}]]
        }
        if {$li_low eq "bottom"} { set li_low [expr {[lindex $rows 0] - $li_encl}] }
        if {$li_high eq "top"} { set li_high [expr {[lindex $rows end] + $licon + $li_encl}] }
        lappend boxes [list locali $x $li_low [expr {$x + $licon}] $li_high]
    }
    lappend boxes [list locali $y_end_x $band_bottom [expr {$drop_x + $licon}] $band_top]
    lappend boxes [list locali $u1_x $link_bottom [expr {$u1_end_x + $licon}] $link_top]

    # pins of the signals
    set pins {}
    dict set pins A [list $a_contact $contact_bottom [expr {$a_contact + $licon}] $contact_top]
    dict set pins B [list $b_contact $contact_bottom [expr {$b_contact + $licon}] $contact_top]
    dict set pins Y [list $drop_x $contact_bottom [expr {$drop_x + $licon}] $contact_top]

    lassign [frame $width] frame_boxes frame_pins hints
    lappend boxes {*}$frame_boxes
    set pins [dict merge $pins $frame_pins]

    return [dict create width $width height $height boxes $boxes pins $pins hints $hints]
}

# ------------------------------------------------------------------------------
# rails, wells and implant hints
# ------------------------------------------------------------------------------

proc eg::roen::frame {width} {
    set rule $eg::draw::rule
    set licon [dict get $rule licon]
    set offset [dict get $rule mcon_offset]
    set site [eg::draw::grid $eg::template::site_width]
    set boxes {}
    set pins {}

    foreach {net li_bottom li_top m1_bottom m1_top} {
            VGND vgnd_li1_bottom vgnd_li1_top vgnd_met1_bottom vgnd_met1_top
            VPWR vpwr_li1_bottom vpwr_li1_top vpwr_met1_bottom vpwr_met1_top} {
        foreach name {li_bottom li_top m1_bottom m1_top} {
            set $name [eg::draw::grid [set eg::template::[set $name]]]
        }
        lappend boxes [list locali 0 $li_bottom $width $li_top]
        lappend boxes [list metal1 0 $m1_bottom $width $m1_top]
        for {set x $offset} {$x + $licon <= $width} {incr x $site} {
            lappend boxes [list viali $x $li_bottom [expr {$x + $licon}] $li_top]
        }
        dict set pins $net [list 0 $m1_bottom $width $m1_top]
        set ${net}_li [list $li_bottom $li_top]
    }

    lappend boxes [list nwell [eg::draw::grid $eg::template::nwell_left] \
        [eg::draw::grid $eg::template::nwell_bottom] \
        [expr {$width + [eg::draw::grid $eg::template::nwell_right_beyond]}] \
        [eg::draw::grid $eg::template::nwell_top]]
    lappend boxes [list pwell 0 [lindex $VGND_li 0] $width [eg::draw::grid $eg::template::nsdm_top]]
    dict set pins VNB [list $offset [lindex $VGND_li 0] [expr {$offset + $licon}] [lindex $VGND_li 1]]
    dict set pins VPB [list $offset [lindex $VPWR_li 0] [expr {$offset + $licon}] [lindex $VPWR_li 1]]

    set hints {}
    foreach {layer name} {NSDM nsdm PSDM psdm HVTP hvtp} {
        dict set hints $layer [list [eg::draw::grid [set eg::template::${name}_left]] \
            [eg::draw::grid [set eg::template::${name}_bottom]] \
            [expr {$width + [eg::draw::grid [set eg::template::${name}_right_beyond]]}] \
            [eg::draw::grid [set eg::template::${name}_top]]]
    }
    return [list $boxes $pins $hints]
}

# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------

proc eg::roen {cell args} {
    eg::roen::arguments $cell $args
    set plan [eg::roen::plan $eg::roen::sizes]

    return [eg::draw::save_plan $cell $plan $eg::roen::ports]
}
