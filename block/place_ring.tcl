# ------------------------------------------------------------------------------
# place_ring.tcl    ring stages in order in one row, fixed
# ------------------------------------------------------------------------------

set block [ord::get_db_block]

# stages S0 to S20 by instance name
set stages {}
for {set index 0} {$index <= 20} {incr index} {
    set inst [$block findInst ring.stage$index]
    if {$inst eq "NULL"} {
        utl::error EG 1 "ring stage ring.stage$index is not in the netlist"
    }
    lappend stages $inst
}

# middle row of the core
set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]
set row [lindex $rows [expr {[llength $rows] / 2}]]
lassign [$row getOrigin] row_x row_y
set site_width [[$row getSite] getWidth]
set row_end [expr {$row_x + [$row getSiteCount] * $site_width}]

# instances already in the row, which are the tap cells
set taken {}
foreach inst [$block getInsts] {
    if {[$inst getPlacementStatus] eq "NONE" || [$inst getPlacementStatus] eq "UNPLACED"} { continue }
    set box [$inst getBBox]
    if {[$box yMin] == $row_y} {
        lappend taken [list [$box xMin] [$box xMax]]
    }
}
set taken [lsort -integer -index 0 $taken]

# total width, so that the ring sits in the middle of the row
set total 0
foreach inst $stages {
    incr total [[$inst getMaster] getWidth]
}
set cursor [expr {$row_x + (($row_end - $row_x - $total) / 2 / $site_width) * $site_width}]

foreach inst $stages {
    set width [[$inst getMaster] getWidth]
    set moved 1
    while {$moved} {
        set moved 0
        foreach span $taken {
            lassign $span low high
            if {$cursor < $high && $cursor + $width > $low} {
                set cursor [expr {$row_x + (($high - $row_x + $site_width - 1) / $site_width) * $site_width}]
                set moved 1
            }
        }
    }
    if {$cursor + $width > $row_end} {
        utl::error EG 2 "ring row is full at [$inst getName]"
    }
    $inst setOrient [$row getOrient]
    $inst setLocation $cursor $row_y
    $inst setPlacementStatus FIRM
    $inst setDoNotTouch 1
    set cursor [expr {$cursor + $width}]
}

# no buffer or resize on the ring's own nets
foreach inst $stages {
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net ne "NULL" && [$net getSigType] eq "SIGNAL"} {
            $net setDoNotTouch 1
        }
    }
}

# The tap clock is defined on the last tap inverter's output. CTS's
# repair_clock_inverters would replace that inverter by a clone and leave
# the clock without a source, on which clock_tree_synthesis crashes.
for {set index 1} {$index <= 4} {incr index} {
    set inst [$block findInst ring.tap$index]
    if {$inst eq "NULL"} {
        utl::error EG 4 "tap inverter ring.tap$index is not in the netlist"
    }
    $inst setDoNotTouch 1
}

utl::info EG 3 "placed [llength $stages] ring stages in row [$row getName]"
