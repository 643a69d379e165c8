# ------------------------------------------------------------------------------
# compare.tcl       standard bench against the Liberty tables
# ------------------------------------------------------------------------------

namespace eval eg::char {

    # The tables load a stage with the full-swing charge of the next input,
    # while a chain stage crosses 50% before the next stage has drawn all of
    # it, and less so on its falling edge. At tt the bench's ratio lies 6% to
    # 9% above the tables' for that reason (make tail), and a swapped edge
    # moves it by 18% or more.
    variable ratio_tolerance 0.10

    # A code's tp ratio as the standard bench prints it against the one of
    # its own two delays, which differ by rounding alone.
    variable code_ratio_tolerance 0.005

    # The characteriser's leakage deck and a deck of the cell alone solve the
    # same operating point, so they agree far inside this share.
    variable leakage_tolerance 0.05

    # cells of the tail bench
    variable tail_cells {eg_lkmon_inv_1 eg_lkmon_inv_s3_1 eg_lkmon_inv_2 eg_roen_nand2_1}
    variable tail_names {
        in_slew_fall_ps in_slew_rise_ps chain_tail_ps ramp_tail_ps
        chain_tplh_ps chain_tphl_ps ramp_tplh_ps ramp_tphl_ps lump_tplh_ps lump_tphl_ps
    }

    # A delay read from the tables at the bench's slew and load lies within
    # this share of the bench's, well short of a factor of 2.
    variable delay_tolerance 0.25
    # t_leak against C x (VDD/2) / I, where C is the output node with its
    # load and I the held-output net current at VDD/2. The current grows
    # with the output's distance from VDD/2, so t_leak comes out shorter.
    variable tleak_factor 1.5

    # the sensitivity from C0 or C1 moved by 10 mV against the share s
    variable share_tolerance 0.25

    # p-side source currents of the held-output fixture against the devices'
    # own currents, at tt 0 C where the floor at a VDD node is about 16%
    variable device_tolerance 0.02

    # The least-squares slope of ln(t_leak) against the slope between the
    # -40 C and 125 C points. An Arrhenius line is curved in T, and both are
    # averages of its slope over the same span.
    variable slope_tolerance 0.20

    # the gmin share that the bench prints against the change of the p-side
    # rail current when gmin falls 1000 times; 20% catches a factor of 2 or
    # a wrong junction count
    variable gmin_tolerance 0.20
}

# "name = number" lines of a bench run, for the names asked, and the lines
# of ngspice's meas, which pad the name and add the trigger and target times
proc eg::char::bench_figures {text names} {
    set figures {}
    foreach name $names {
        set lines [regexp -all -inline -line "^[string map {. \\.} $name] *= (.*)\$" $text]
        if {[llength $lines] != 2} {
            error "the bench printed [expr {[llength $lines] / 2}] lines for $name, not one"
        }
        regsub { targ= +\S+ trig= +\S+$} [lindex $lines 1] {} value
        set value [string trim $value]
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

# The middle stage of a delay-select cell's chain in one code, read as the
# ratio check reads a cell, from the arc whose when gives that code. The
# mean of tpLH and tpHL is held to the tp ratio's tolerance.
proc eg::char::code_check {figures library cell when code} {
    variable ratio_tolerance
    variable code_ratio_tolerance
    set name ${cell}_d$code
    foreach quantity {tplh_ps tphl_ps tp_ratio in_slew_fall_ps in_slew_rise_ps} {
        set $quantity [positive $figures ${name}_$quantity]
    }
    set own [expr {$tplh_ps / $tphl_ps}]
    if {abs($tp_ratio / $own - 1.0) > $code_ratio_tolerance} {
        error [format "%s: the bench's tp ratio %.4f is not its tpLH over tpHL, %.4f" $name $tp_ratio $own]
    }

    set tables [arc_tables $library $cell A $when]
    set load [attribute [group [group $library cell $cell] pin A] capacitance]
    set tplh [expr {1000.0 * [table_value [dict get $tables cell_rise] [expr {$in_slew_fall_ps / 1000.0}] $load]}]
    set tphl [expr {1000.0 * [table_value [dict get $tables cell_fall] [expr {$in_slew_rise_ps / 1000.0}] $load]}]
    set bench [expr {($tplh_ps + $tphl_ps) / 2.0}]
    set liberty [expr {($tplh + $tphl) / 2.0}]
    set difference [expr {$bench / $liberty - 1.0}]
    set result [dict create bench_tplh $tplh_ps bench_tphl $tphl_ps bench $bench \
        liberty_tplh $tplh liberty_tphl $tphl liberty $liberty difference $difference]
    if {abs($difference) > $ratio_tolerance} {
        error [format "%s: the bench's mean delay %.1f ps and the Liberty's %.1f ps differ by %+.1f%%" \
            $name $bench $liberty [expr {100.0 * $difference}]]
    }
    return $result
}

# Each code of a delay-select cell against the arc of its when, as a list
# of code, verdict (pass or miss) and line. A figure that is missing or
# cannot be read is a miss of its code.
proc eg::char::code_comparisons {text library cell} {
    set entry [cell_entry $cell]
    if {![dict exists $entry selects]} {
        error "$cell has no select pins"
    }
    set comparisons {}
    foreach arc [dict get $entry arcs] {
        set when [lindex $arc 2]
        set code [select_code [dict get $entry selects] $when]
        set names [lmap quantity {tplh_ps tphl_ps tp_ratio in_slew_fall_ps in_slew_rise_ps} {
            string cat $cell _d $code _ $quantity
        }]
        if {[catch {code_check [bench_figures $text $names] $library $cell $when $code} result]} {
            lappend comparisons $code miss "$cell code $code at tt: $result"
            continue
        }
        lappend comparisons $code pass [format "%s code %s at tt: bench tpLH %.1f ps, tpHL %.1f ps,\
mean %.1f ps; Liberty tpLH %.1f ps, tpHL %.1f ps, mean %.1f ps (%+.1f%%)" $cell $code \
            [dict get $result bench_tplh] [dict get $result bench_tphl] [dict get $result bench] \
            [dict get $result liberty_tplh] [dict get $result liberty_tphl] [dict get $result liberty] \
            [expr {100.0 * [dict get $result difference]}]]
    }
    return $comparisons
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

# ------------------------------------------------------------------------------
# tail bench
# ------------------------------------------------------------------------------

proc eg::char::tail_figures {text cell} {
    variable tail_names
    set figures {}
    dict for {name value} [bench_figures $text [lmap name $tail_names {string cat $cell _ $name}]] {
        dict set figures [string range $name [string length ${cell}_] end] $value
    }
    foreach name $tail_names {
        if {[dict get $figures $name] <= 0.0} {
            error "$cell: the tail bench printed [dict get $figures $name] for $name, which must be positive"
        }
    }
    return $figures
}

# The three drives of one stage and the tables at the chain's slews and the
# Liberty load. The load share is the step from the lumped capacitor to the
# real next stage, and the tail share the step from the ramp to the chain.
proc eg::char::tail_study {figures library cell} {
    set tables [arc_tables $library $cell A]
    set load [attribute [group [group $library cell $cell] pin A] capacitance]
    set fall_slew [expr {[dict get $figures in_slew_fall_ps] / 1000.0}]
    set rise_slew [expr {[dict get $figures in_slew_rise_ps] / 1000.0}]
    set study $figures
    dict set study table_tplh_ps [expr {1000.0 * [table_value [dict get $tables cell_rise] $fall_slew $load]}]
    dict set study table_tphl_ps [expr {1000.0 * [table_value [dict get $tables cell_fall] $rise_slew $load]}]
    foreach drive {chain ramp lump table} {
        dict set study ${drive}_ratio [expr {[dict get $study ${drive}_tplh_ps] / [dict get $study ${drive}_tphl_ps]}]
    }
    dict set study load_share [expr {[dict get $study ramp_ratio] / [dict get $study lump_ratio] - 1.0}]
    dict set study tail_share [expr {[dict get $study chain_ratio] / [dict get $study ramp_ratio] - 1.0}]
    dict set study chain_over_table [expr {[dict get $study chain_ratio] / [dict get $study table_ratio] - 1.0}]
    foreach edge {tplh tphl} {
        dict set study lump_over_table_$edge \
            [expr {[dict get $study lump_${edge}_ps] / [dict get $study table_${edge}_ps] - 1.0}]
    }
    return $study
}

proc eg::char::tail_report {cell study} {
    set lines [list [format "%s at tt: falling input 20%% to 10 mV in %.0f ps in the chain, %.0f ps on the ramp" \
        $cell [dict get $study chain_tail_ps] [dict get $study ramp_tail_ps]]]
    foreach edge {tplh tphl} label {tpLH tpHL} {
        lappend lines [format "  %s: chain %.1f ps, ramp %.1f ps, lumped load %.1f ps, tables %.1f ps" $label \
            [dict get $study chain_${edge}_ps] [dict get $study ramp_${edge}_ps] \
            [dict get $study lump_${edge}_ps] [dict get $study table_${edge}_ps]]
    }
    lappend lines [format "  tp ratio: chain %.4f, ramp %.4f, lumped load %.4f, tables %.4f" \
        [dict get $study chain_ratio] [dict get $study ramp_ratio] \
        [dict get $study lump_ratio] [dict get $study table_ratio]]
    lappend lines [format "  chain over tables %+.1f%%: load %+.1f%%, tail %+.1f%%; lumped load over tables %+.1f%% and %+.1f%%" \
        [expr {100.0 * [dict get $study chain_over_table]}] [expr {100.0 * [dict get $study load_share]}] \
        [expr {100.0 * [dict get $study tail_share]}] [expr {100.0 * [dict get $study lump_over_table_tplh]}] \
        [expr {100.0 * [dict get $study lump_over_table_tphl]}]]
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# leakage of a cell alone
# ------------------------------------------------------------------------------

# leakage_power value of the one group whose when is given
proc eg::char::state_leakage {library cell when} {
    set found {}
    foreach group [groups [group $library cell $cell] leakage_power] {
        if {[attribute $group when] eq $when} {
            lappend found [attribute $group value]
        }
    }
    if {[llength $found] != 1} {
        error "$cell has [llength $found] leakage_power groups with when \"$when\", not one"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "$cell: leakage_power when \"$when\" is \"$value\""
    }
    return $value
}

# the log of one of the project's benches from signoff's spec runs, or the
# log of its post script (post.log)
proc eg::char::spec_log {spec bench key {log run.log}} {
    return [read_file [file join $spec $bench [dict get [corner $key] name] $log]]
}

# The single-input cell's leakage with A low and high, from a deck of the cell
# alone (nW), against its Liberty.
proc eg::char::leakage_check {figures library cell} {
    variable leakage_tolerance
    set result {}
    foreach state {low high} when {!A A} {
        set liberty [state_leakage $library $cell $when]
        set alone [dict get $figures leakage_a_${state}_nw]
        if {$alone <= 0.0 || $liberty <= 0.0} {
            error [format "%s, A %s: leakage must be positive, got %g nW alone and %g nW in Liberty" \
                $cell $state $alone $liberty]
        }
        set difference [expr {$liberty / $alone - 1.0}]
        dict set result liberty_$state $liberty
        dict set result alone_$state $alone
        dict set result difference_$state $difference
        if {abs($difference) > $leakage_tolerance} {
            error [format "%s, A %s: the Liberty's leakage %.4g nW and the cell alone's %.4g nW differ by %+.1f%%" \
                $cell $state $liberty $alone [expr {100.0 * $difference}]]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Liberty figures for the reports
# ------------------------------------------------------------------------------

# One cell's group from a large Liberty file, such as the kit's, parsed alone.
proc eg::char::cell_group_of_file {path cell} {
    set text [read_file $path]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "$path holds no cell $cell"
    }
    set open [string first "\{" $text $start]
    set depth 0
    set end -1
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {!$depth} { set end $index; break }
            }
        }
    }
    if {$end < 0} {
        error "$path: the group of cell $cell is not closed"
    }
    set library [parse_liberty "library (\"part\") \{\n[string range $text $start $end]\n\}\n"]
    return [group $library cell $cell]
}

# Area, pin A capacitance, the first and last delays and the energy at the
# table's middle point of the arc from A (the one of the given when, where A
# has several), and the cell's leakage (nW). The cycle energy is the sum of
# both edges, which does not depend on how a characteriser shares the load's
# CV2 between them.
proc eg::char::report_figures {cell_group {when ""}} {
    set figures [dict create area [attribute $cell_group area] \
        capacitance [attribute [group $cell_group pin A] capacitance] \
        leakage [attribute $cell_group cell_leakage_power]]
    set output {}
    foreach pin [groups $cell_group pin] {
        if {[attribute $pin direction] eq "output"} { lappend output $pin }
    }
    if {[llength $output] != 1} {
        error "[lindex $cell_group 2] has [llength $output] output pins"
    }
    set output [lindex $output 0]

    if {$when ne ""} {
        set timing [arc_groups $cell_group timing A $when]
        set power [arc_groups $cell_group internal_power A $when]
    } else {
        set timing {}
        foreach group [groups $output timing] {
            if {[attribute $group related_pin] eq "A"} { lappend timing $group }
        }
        set power {}
        foreach group [groups $output internal_power] {
            if {[attribute $group related_pin] eq "A"} { lappend power $group }
        }
        if {[llength $timing] != 1 || [llength $power] != 1} {
            error "[lindex $cell_group 2] has [llength $timing] timing and [llength $power] internal_power groups from A, not one each"
        }
        set timing [lindex $timing 0]
        set power [lindex $power 0]
    }
    foreach name {cell_rise cell_fall} {
        set rows [dict get [table [group $timing $name]] rows]
        dict set figures ${name}_first [lindex $rows 0 0]
        dict set figures ${name}_last [lindex $rows end end]
    }
    foreach name {rise_power fall_power} {
        set rows [dict get [table [group $power $name]] rows]
        set middle [expr {[llength $rows] / 2}]
        dict set figures $name [lindex $rows $middle $middle]
    }
    dict set figures cycle_energy [expr {[dict get $figures rise_power] + [dict get $figures fall_power]}]
    return $figures
}

# ------------------------------------------------------------------------------
# second methods of the leakage bench
# ------------------------------------------------------------------------------

proc eg::char::positive {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || $value <= 0.0} {
        error "$name is $value, not a positive number"
    }
    return $value
}

# t_leak of eg_lkmon_inv_1 in one sense against C x (VDD/2) / I
proc eg::char::tleak_check {figures sense vdd} {
    variable tleak_factor
    set tleak   [positive $figures tleak_${sense}_s2]
    set load    [positive $figures c_out_${sense}_s2]
    set current [positive $figures i_net_${sense}_s2]
    set estimate [expr {$load * $vdd / 2.0 / $current}]
    set ratio [expr {$tleak / $estimate}]
    set result [dict create tleak $tleak estimate $estimate ratio $ratio]
    if {$ratio > $tleak_factor || $ratio < 1.0 / $tleak_factor} {
        error [format "%s sense: t_leak %.4g s lies %.2f times C x VDD/2 / I = %.4g s, outside a factor of %.2f" \
            $sense $tleak $ratio $estimate $tleak_factor]
    }
    return $result
}

# the sensitivity of t_leak to the DUT's gate against the share s
proc eg::char::share_check {figures sense} {
    variable share_tolerance
    set sensitivity [positive $figures dut_share_${sense}_s2]
    set share       [positive $figures share_${sense}_s2]
    set difference [relative_difference $sense sensitivity $sensitivity "share s" $share $share_tolerance]
    return [dict create sensitivity $sensitivity share $share difference $difference]
}

# first over second less 1, which must lie within the tolerance
proc eg::char::relative_difference {sense first_name first second_name second tolerance} {
    set difference [expr {$first / $second - 1.0}]
    if {abs($difference) > $tolerance} {
        error [format "%s sense: the %s %.4g and the %s %.4g differ by %+.1f%%" \
            $sense $first_name $first $second_name $second [expr {100.0 * $difference}]]
    }
    return $difference
}

# Each comparison kind that misses somewhere must have its pending row
# library:check:KIND, and a kind that holds everywhere must not.
# Runs a comparison in the caller. One that misses its tolerance (its
# error says "differ by") is printed and added to the misses of its kind,
# which must stand in signoff/pending; any other error stops the caller.
proc eg::char::tolerance_miss {script kind label misses_name} {
    upvar 1 $misses_name misses
    if {[catch {uplevel 1 $script} result options]} {
        if {![string match "*differ by*" $result]} {
            return -options $options $result
        }
        puts "miss $result"
        dict lappend misses $kind $label
        return ""
    }
    return $result
}

proc eg::char::pending_problems {misses pending} {
    set problems {}
    dict for {kind missed} $misses {
        set listed [regexp -line "^library:check:$kind\\s" $pending]
        if {[llength $missed] && !$listed} {
            lappend problems "$kind misses at [join $missed {, }] and has no pending row library:check:$kind"
        }
        if {![llength $missed] && $listed} {
            lappend problems "$kind holds at every corner: remove the pending row library:check:$kind"
        }
    }
    return $problems
}

# I(VPWR) against the header's drain current and I(VPB) against the p
# devices' junction and GIDL currents. Junction currents leave the bulk as
# -(ibd + ibs) and GIDL enters the drain from the bulk.
proc eg::char::device_check {figures} {
    variable device_tolerance
    foreach name {i_vpwr i_vpb header_id p_junction p_gidl} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "no figure $name"
        }
    }
    set bulk [expr {-[dict get $figures p_junction] + [dict get $figures p_gidl]}]
    set result [dict create i_vpwr [dict get $figures i_vpwr] header_id [dict get $figures header_id] \
        i_vpb [dict get $figures i_vpb] bulk $bulk]
    foreach {name source device label} [list supply i_vpwr header_id "header drain current" \
            bulk i_vpb bulk "p junction and GIDL current"] {
        set reading [dict get $figures $source]
        set own [dict get $result $device]
        if {$own == 0.0 || $reading / $own <= 0.0} {
            error [format "%s %.4g A and %s %.4g A differ in sign or vanish" $source $reading $label $own]
        }
        dict set result ${name}_difference [relative_difference p $source $reading $label $own $device_tolerance]
    }
    return $result
}

# the fitted slope of ln(t_leak) against the two-point slope of one sense
proc eg::char::slope_check {figures sense} {
    variable slope_tolerance
    foreach name [list ln_tleak_slope_$sense ln_tleak_slope2_$sense] {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        if {![string is double -strict [dict get $figures $name]]} {
            error "$name is [dict get $figures $name], not a number"
        }
    }
    set fitted [dict get $figures ln_tleak_slope_$sense]
    set ends   [dict get $figures ln_tleak_slope2_$sense]
    if {$fitted * $ends <= 0.0} {
        error [format "%s sense: the fitted slope %.4g and the two-point slope %.4g differ in sign" \
            $sense $fitted $ends]
    }
    set difference [relative_difference $sense "fitted slope" $fitted "two-point slope" $ends $slope_tolerance]
    return [dict create fitted $fitted ends $ends difference $difference]
}

# The printed gmin share of one p-sense point against 100 x the change of
# the current into VPWR and VPB between the bench's gmin and a gmin 1000
# times lower, over the header's current at the bench's gmin.
proc eg::char::gmin_check {figures} {
    variable gmin_tolerance
    foreach name {printed_pct rail_bench rail_lower dut} {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        if {![string is double -strict [dict get $figures $name]]} {
            error "$name is [dict get $figures $name], not a number"
        }
    }
    set printed [dict get $figures printed_pct]
    set dut [dict get $figures dut]
    if {$printed <= 0.0 || $dut <= 0.0} {
        error [format "the printed share %.4g%% and the header current %.4g A must be positive" $printed $dut]
    }
    set change [expr {[dict get $figures rail_bench] - [dict get $figures rail_lower]}]
    set measured [expr {100.0 * $change / $dut}]
    if {$measured <= 0.0} {
        error [format "the p-side rail current does not fall with gmin (change %.4g A)" $change]
    }
    set difference [relative_difference p "rail-current share" $measured "printed share" $printed $gmin_tolerance]
    return [dict create printed $printed measured $measured difference $difference]
}
