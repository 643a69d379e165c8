# ------------------------------------------------------------------------------
# cells.tcl         cell table and stack sizes
# ------------------------------------------------------------------------------

namespace eval eg {

    # --------------------------------------------------------------------------
    # cells drawn by eg::draw
    # --------------------------------------------------------------------------
    variable cells {
        eg_lkmon_inv_1     {-stack 2 -pullup hvt -drive 1}
        eg_lkmon_inv_s3_1  {-stack 3 -pullup hvt -drive 1}
        eg_lkmon_inv_2     {-stack 2 -pullup hvt -drive 2}
    }

    # --------------------------------------------------------------------------
    # stack devices by stack number and pull-up type, W and L in um
    # --------------------------------------------------------------------------
    variable stacks {
        {2 hvt}  {nfet_w 0.42  nfet_l 0.18  pfet_w 1.00  pfet_l 0.15  pfet_fingers 2}
        {3 hvt}  {nfet_w 0.42  nfet_l 0.18  pfet_w 1.00  pfet_l 0.15  pfet_fingers 2}
    }
}

proc eg::cell_names {} {
    variable cells
    return [dict keys $cells]
}

proc eg::cell_arguments {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "unknown cell \"$cell\"; the cell table holds [join [cell_names] {, }]"
    }
    return [dict get $cells $cell]
}

proc eg::stack_sizes {stack pullup} {
    variable stacks
    if {![dict exists $stacks [list $stack $pullup]]} {
        error "no stack size for stack $stack with a $pullup pull-up in the cell table"
    }
    return [dict get $stacks [list $stack $pullup]]
}
