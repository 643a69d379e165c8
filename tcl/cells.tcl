# ------------------------------------------------------------------------------
# cells.tcl         cell table and stack sizes
# ------------------------------------------------------------------------------

namespace eval eg {

    # --------------------------------------------------------------------------
    # cells and their generator options, eg::draw unless -generator names another
    # --------------------------------------------------------------------------
    variable cells {
        eg_lkmon_inv_1        {-stack 2 -pullup hvt -drive 1}
        eg_lkmon_inv_s3_1     {-stack 3 -pullup hvt -drive 1}
        eg_lkmon_inv_2        {-stack 2 -pullup hvt -drive 2}
        eg_roen_nand2_1       {-generator roen}
        eg_lkmon_inv_s1_1     {-stack 1 -pullup hvt -drive 1}
        eg_lkmon_inv_lvtpu_1  {-stack 2 -pullup lvt -drive 1}
        eg_dlycfg_inv_1       {-generator dlycfg -drive 1}
        eg_dlycfg_inv_2       {-generator dlycfg -drive 2}
    }

    # --------------------------------------------------------------------------
    # stack devices by stack number and pull-up type, W and L in um; the
    # bottom n device, beside the footer, takes nfet_bottom_w where given
    # --------------------------------------------------------------------------
    variable stacks {
        {1 hvt}  {nfet_w 0.42  nfet_l 0.18  pfet_w 1.00  pfet_l 0.20  pfet_fingers 4}
        {2 hvt}  {nfet_w 0.42  nfet_l 0.18  pfet_w 0.90  pfet_l 0.20  pfet_fingers 4}
        {3 hvt}  {nfet_w 0.42  nfet_l 0.18  pfet_w 0.90  pfet_l 0.20  pfet_fingers 4}
        {2 lvt}  {nfet_w 0.42  nfet_l 0.18  nfet_bottom_w 0.65  pfet_w 0.42  pfet_l 0.35  pfet_fingers 2}
    }

    # --------------------------------------------------------------------------
    # delay-select inverter devices by cell and group, W and L in um; the
    # select and A-gated devices are at L 0.15
    # --------------------------------------------------------------------------
    variable delay_sizes {
        eg_dlycfg_inv_1 {
            sel   {p_w 0.42  n_w 0.42}
            en1   {p_w 0.75  p_l 0.30  n_w 0.42  n_l 1.00}
            a1    {p_w 0.75  n_w 0.42}
            main  {p_w 1.00  n_w 0.42  p_fingers 2  n_fingers 1}
            a2    {p_w 1.00  n_w 0.42}
            en2   {p_w 0.75  p_l 0.15  n_w 0.42  n_l 0.50}
        }
        eg_dlycfg_inv_2 {
            sel   {p_w 0.42  n_w 0.42}
            en1   {p_w 0.75  p_l 0.30  n_w 0.42  n_l 1.00}
            a1    {p_w 0.60  n_w 0.42}
            main  {p_w 1.00  n_w 0.42  p_fingers 4  n_fingers 2}
            a2    {p_w 1.00  n_w 0.42}
            en2   {p_w 0.75  p_l 0.15  n_w 0.42  n_l 0.50}
        }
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

proc eg::cell_delay_sizes {cell} {
    variable delay_sizes
    if {![dict exists $delay_sizes $cell]} {
        error "no delay-select sizes for $cell in the cell table"
    }
    return [dict get $delay_sizes $cell]
}

proc eg::cell_generator {cell} {
    set options [cell_arguments $cell]
    if {[llength $options] % 2 == 0 && [dict exists $options -generator]} {
        return [dict get $options -generator]
    }
    return draw
}

# command that draws a cell, with the options of the table
proc eg::cell_command {cell} {
    set generator [cell_generator $cell]
    set options [dict remove [cell_arguments $cell] -generator]
    if {![llength [info commands ::eg::$generator]]} {
        error "cell $cell names generator \"$generator\", which has no command eg::$generator"
    }
    return [list eg::$generator $cell {*}$options]
}

# refuses a cell that the table gives to another generator
proc eg::claim_cell {cell generator} {
    set owner [cell_generator $cell]
    if {$owner ne $generator} {
        error "eg::$generator $cell: the cell table gives this cell to eg::$owner"
    }
}
