# ------------------------------------------------------------------------------
# compare.tcl       standard bench against the Liberty tables
# ------------------------------------------------------------------------------

namespace eval eg::char {

    # The tables are driven by a straight ramp, while a chain stage sees the
    # long tail of its driver's edge, which slows the hvt pull-up. At tt the
    # bench's ratio lies about 6% above the tables' for that reason, and a
    # swapped edge moves it by 18% or more.
    variable ratio_tolerance 0.10

    # A delay read from the tables at the bench's slew and load lies within
    # this share of the bench's, well short of a factor of 2.
    variable delay_tolerance 0.25
}

# "name = number" lines of a bench run, for the names asked
proc eg::char::bench_figures {text names} {
    set figures {}
    foreach name $names {
        set lines [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)\$" $text]
        if {[llength $lines] != 2} {
            error "the bench printed [expr {[llength $lines] / 2}] lines for $name, not one"
        }
        set value [string trim [lindex $lines 1]]
        if {![string is double -strict $value]} {
            error "the bench printed \"$value\" for $name"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# The bench's middle stage is read at its measured input slews, loaded by
# the Liberty capacitance of the next stage's input.
proc eg::char::ratio_check {figures library cell} {
    variable ratio_tolerance
    set tables [arc_tables $library $cell A]
    set load [attribute [group [group $library cell $cell] pin A] capacitance]
    set fall_slew [expr {[dict get $figures ${cell}_in_slew_fall_ps] / 1000.0}]
    set rise_slew [expr {[dict get $figures ${cell}_in_slew_rise_ps] / 1000.0}]
    set tplh [table_value [dict get $tables cell_rise] $fall_slew $load]
    set tphl [table_value [dict get $tables cell_fall] $rise_slew $load]
    set liberty [expr {$tplh / $tphl}]
    set bench [expr {[dict get $figures ${cell}_tplh_ps] / [dict get $figures ${cell}_tphl_ps]}]
    set difference [expr {$bench / $liberty - 1.0}]
    set result [dict create bench $bench liberty $liberty difference $difference \
        tplh_ps [expr {$tplh * 1000.0}] tphl_ps [expr {$tphl * 1000.0}]]
    if {abs($difference) > $ratio_tolerance} {
        error [format "%s: the bench's tp ratio %.4f and the Liberty's %.4f differ by %+.1f%%" \
            $cell $bench $liberty [expr {100.0 * $difference}]]
    }
    return $result
}

# The enable bench's NAND stage, with B high, is read from the NAND's tables
# at its measured input slews and loaded by the Liberty capacitance of the
# monitor inverter that follows it.
proc eg::char::delay_check {figures library cell load_cell} {
    variable delay_tolerance
    set tables [arc_tables $library $cell A]
    set load [attribute [group [group $library cell $load_cell] pin A] capacitance]
    set fall_slew [expr {[dict get $figures roen_in_slew_fall_ps] / 1000.0}]
    set rise_slew [expr {[dict get $figures roen_in_slew_rise_ps] / 1000.0}]
    set result {}
    foreach edge {tplh tphl} table {cell_rise cell_fall} slew [list $fall_slew $rise_slew] {
        set liberty [expr {1000.0 * [table_value [dict get $tables $table] $slew $load]}]
        set bench [dict get $figures roen_${edge}_ps]
        set difference [expr {$bench / $liberty - 1.0}]
        dict set result $edge [dict create bench $bench liberty $liberty difference $difference]
        if {abs($difference) > $delay_tolerance} {
            error [format "%s: the bench's %s of %.1f ps and the Liberty's %.1f ps differ by %+.1f%%" \
                $cell $edge $bench $liberty [expr {100.0 * $difference}]]
        }
    }
    return $result
}
