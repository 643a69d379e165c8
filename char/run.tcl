# ------------------------------------------------------------------------------
# run.tcl           make sim, verilog and ratio entry point
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require egchar

proc usage {} {
    error "usage: run.tcl sim CORNER | verilog | ratio ?SPEC_FOLDER? | second SPEC_FOLDER | refleak | hand | tail | table | models | gmin"
}

proc lef_area {cell} {
    if {[eg::char::is_reference $cell]} {
        set path [eg::char::kit_lef]
    } else {
        set path [file join $eg::char::root lef $cell.lef]
    }
    return [eg::char::macro_area [eg::char::read_file $path] $cell $path]
}

# each arc's own figure where a pin has several, beside the one Liberty takes
proc report_capacitances {key cell tables} {
    set counts {}
    foreach arc [dict get $tables arcs] {
        dict incr counts [dict get $arc related]
    }
    foreach arc [dict get $tables arcs] {
        set related [dict get $arc related]
        if {[dict get $counts $related] < 2} { continue }
        set own [dict get $arc capacitance]
        set taken [dict get $tables pins $related]
        puts [format "%s: %s %s capacitance %.3f fF rise, %.3f fF fall where %s; Liberty %.3f fF, %.3f fF" \
            $key $cell $related [expr {1000.0 * [dict get $own rise]}] [expr {1000.0 * [dict get $own fall]}] \
            [dict get $arc when] [expr {1000.0 * [dict get $taken rise]}] [expr {1000.0 * [dict get $taken fall]}]]
    }
}

# one ngspice session for every cell of the corner
proc simulate {key} {
    set root $eg::char::root
    set folder [file join $root build char $key]
    file delete -force $folder
    file mkdir $folder

    set kit [eg::char::kit_liberty tt]
    set thresholds [eg::char::kit_thresholds $kit]
    set descriptions [lmap cell [list {*}[eg::char::cell_names] {*}[eg::char::reference_names]] {
        eg::char::describe $cell
    }]
    set indices {}
    foreach description $descriptions {
        set drive [dict get $description drive]
        dict set indices $drive [eg::char::kit_indices $drive $kit]
    }
    set decks {}
    dict for {group members} [eg::char::deck_groups $descriptions] {
        set suffix [expr {$group eq "" ? "" : "_$group"}]
        lappend decks char$suffix [eg::char::deck $key $members $indices $thresholds] \
            pins$suffix [eg::char::pin_deck $key $members $indices $thresholds] \
            leakage$suffix [eg::char::leakage_deck $key $members $thresholds]
    }
    file copy [eg::char::spice_init] [file join $folder .spiceinit]

    set values {}
    foreach {name deck} $decks {
        eg::char::write_file [file join $folder $name.sp] [dict get $deck text]
        set started [clock milliseconds]
        set here [pwd]
        cd $folder
        set status [catch {exec ngspice -b $name.sp < /dev/null > $name.log 2>@1} message]
        cd $here
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        set log [eg::char::read_file [file join $folder $name.log]]
        if {$status} {
            error "ngspice at $key stopped on $name.sp: $message"
        }
        set measures [eg::char::read_measures $log [dict get $deck labels]]
        set values [dict merge $values [dict remove $measures run/complete]]
        set transients [regexp -all -line {^tran } [dict get $deck text]]
        puts "$key: $name.sp, $transients transients in [format %.1f $seconds] s"
    }

    set generator "char/run.tcl"
    set header [eg::char::liberty_header $key $thresholds $generator]
    set reference_header [eg::char::liberty_header $key $thresholds $generator \
        [eg::char::reference_library_name $key]]
    set cells {}
    foreach description $descriptions {
        set cell [dict get $description cell]
        set tables [eg::char::cell_tables $description $values $indices $key $thresholds]
        set lines [eg::char::liberty_cell $tables [lef_area $cell]]
        report_capacitances $key $cell $tables
        if {[eg::char::is_reference $cell]} {
            set path [file join $root build lib reference $key $cell.lib]
            eg::char::write_file $path [join [list {*}$reference_header {*}$lines "\}"] \n]\n
            eg::char::parse_liberty [eg::char::read_file $path]
            puts "wrote $path"
            continue
        }

        # Each cell file gets a library name of its own, because the flow reads
        # them side by side and OpenSTA warns on every further file of a name
        # it has already read.
        set cell_header [eg::char::liberty_header $key $thresholds $generator \
            [eg::char::cell_library_name $key $cell]]
        eg::char::write_file [file join $root build lib $key $cell.lib] \
            [join [list {*}$cell_header {*}$lines "\}"] \n]\n
        lappend cells {*}$lines
    }
    set path [file join $root build lib [eg::char::library_name $key].lib]
    eg::char::write_file $path [join [list {*}$header {*}$cells "\}"] \n]\n
    eg::char::parse_liberty [eg::char::read_file $path]
    puts "wrote $path"
}

proc write_verilog {} {
    set root $eg::char::root
    set path [file join $root build lib [eg::char::library_name tt].lib]
    set library [eg::char::parse_liberty [eg::char::read_file $path]]
    foreach cell [eg::char::cell_names] {
        set body [eg::char::read_file [file join $root cells $cell.v]]
        set target [file join $root build verilog $cell.v]
        eg::char::write_file $target [eg::char::verilog_model $cell $body $library char/run.tcl]
        puts "wrote $target"
    }
}

# A bench at one corner in the run folder build/char/FOLDER, with the given
# netlists and parameters
proc run_deck {name key netlists folder {parameters {}}} {
    set root $eg::char::root
    set corner [eg::char::corner $key]
    set folder [file join $root build char $folder]
    file delete -force $folder
    file mkdir $folder

    set bench [split [eg::char::read_file [file join $root benches $name.sp]] \n]
    set lines [list [lindex $bench 0] ".lib [eg::char::model_library] [dict get $corner process]" \
        ".param vdd=[dict get $corner vdd]" ".temp [dict get $corner temp]"]
    dict for {parameter value} $parameters {
        lappend lines ".param $parameter=$value"
    }
    foreach netlist $netlists {
        if {![file isfile $netlist]} {
            error "$netlist not found"
        }
        lappend lines ".include $netlist"
    }
    eg::char::write_file [file join $folder $name.sp] [join [list {*}$lines {*}[lrange $bench 1 end]] \n]
    file copy [eg::char::spice_init] [file join $folder .spiceinit]

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp < /dev/null > $name.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice stopped on the $name bench: $message"
    }
    return [eg::char::read_file [file join $folder $name.log]]
}

# a bench on every extracted cell, the reference cells included
proc run_bench {name {key tt} {parameters {}}} {
    set netlists [lmap cell [list {*}[eg::char::cell_names] {*}[eg::char::reference_names]] {
        file join $eg::char::root build extracted $cell.spice
    }]
    return [run_deck $name $key $netlists $name $parameters]
}

proc tt_library {} {
    set root $eg::char::root
    return [eg::char::parse_liberty [eg::char::read_file \
        [file join $root lib [eg::char::library_name tt].lib]]]
}

# The bench's own run, or its tt log from a signoff run when the folder of
# signoff's spec runs is given.
proc bench_text {name spec} {
    if {$spec eq ""} {
        return [run_bench $name]
    }
    return [eg::char::spec_log $spec $name tt]
}

# The standard and enable benches against the tt Liberty. A tp ratio or an
# enable delay outside its tolerance must stand in signoff/pending as
# library:check:liberty_ratio or liberty_delay.
proc compare_ratio {{spec ""}} {
    set library [tt_library]
    set text [bench_text standard $spec]
    set misses {}
    set tolerance_misses {liberty_ratio {} liberty_delay {}}
    foreach cell [eg::char::cell_names] {
        set entry [eg::char::cell_entry $cell]
        if {[dict exists $entry selects]} {
            foreach {code verdict line} [eg::char::code_comparisons $text $library $cell] {
                puts $line
                if {$verdict ne "pass"} { lappend misses "$cell $code" }
            }
            continue
        }
        set names [lmap quantity {tplh_ps tphl_ps in_slew_fall_ps in_slew_rise_ps} {string cat $cell _ $quantity}]
        set result [eg::char::tolerance_miss {eg::char::ratio_check [eg::char::bench_figures $text $names] \
            $library $cell} liberty_ratio $cell tolerance_misses]
        if {$result eq ""} {
            continue
        }
        puts [format "%s at tt: bench tp ratio %.4f, Liberty %.4f (%+.1f%%); Liberty tpLH %.1f ps, tpHL %.1f ps" \
            $cell [dict get $result bench] [dict get $result liberty] \
            [expr {100.0 * [dict get $result difference]}] [dict get $result tplh_ps] [dict get $result tphl_ps]]
    }
    if {[llength $misses]} {
        error "codes that miss against the tt Liberty: [join $misses {, }]"
    }

    set text [bench_text enable $spec]
    set names {roen_tplh_ps roen_tphl_ps roen_in_slew_fall_ps roen_in_slew_rise_ps}
    set result [eg::char::tolerance_miss {eg::char::delay_check [eg::char::bench_figures $text $names] \
        $library eg_roen_nand2_1 eg_lkmon_inv_1} liberty_delay eg_roen_nand2_1 tolerance_misses]
    if {$result ne ""} {
        foreach edge {tplh tphl} {
            set item [dict get $result $edge]
            puts [format "eg_roen_nand2_1 at tt, enable bench %s: %.1f ps, Liberty %.1f ps (%+.1f%%)" \
                $edge [dict get $item bench] [dict get $item liberty] [expr {100.0 * [dict get $item difference]}]]
        }
    }

    set pending [eg::char::read_file [file join $eg::char::root signoff pending]]
    set problems [eg::char::pending_problems $tolerance_misses $pending]
    if {[llength $problems]} {
        error [join $problems "\n"]
    }
}

# t_leak against C x (VDD/2) / I and the sensitivity against the share s,
# from signoff's leakage runs at both corners, and the fitted slope of
# ln(t_leak) against the two-point slope from its thermal runs. A comparison that misses must
# stand in signoff/pending as library:check:KIND, and one that holds at
# every corner must not.
proc second_methods {spec} {
    set names {}
    foreach sense {n p} {
        lappend names tleak_${sense}_s2 c_out_${sense}_s2 i_net_${sense}_s2 \
            dut_share_${sense}_s2 share_${sense}_s2
    }
    set misses {tleak_estimate {} sensitivity_share {} thermal_slope {}}
    foreach key [eg::char::corner_keys] {
        set corner [eg::char::corner $key]
        set label [dict get $corner name]
        set figures [eg::char::bench_figures [eg::char::spec_log $spec leakage $key command.log] $names]
        set thermal [eg::char::spec_log $spec thermal $key command.log]
        foreach sense {n p} {
            set checks [list \
                tleak_estimate {t_leak %.4g s, C x VDD/2 / I %.4g s, ratio %.3f} {tleak estimate ratio} \
                    [list eg::char::tleak_check $figures $sense [dict get $corner vdd]] \
                sensitivity_share {sensitivity %.4f, share s %.4f (%+.1f%%)} {sensitivity share difference} \
                    [list eg::char::share_check $figures $sense] \
                thermal_slope {fitted slope %.4g, two-point slope %.4g per K (%+.1f%%)} {fitted ends difference} \
                    [list apply {{text sense} {
                        eg::char::slope_check [eg::char::bench_figures $text \
                            [list ln_tleak_slope_$sense ln_tleak_slope2_$sense]] $sense
                    }} $thermal $sense]]
            foreach {kind form keys command} $checks {
                if {[catch $command result]} {
                    puts "miss $label: $result"
                    dict lappend misses $kind "$label $sense"
                    continue
                }
                set values [lmap name $keys {dict get $result $name}]
                if {[lindex $keys end] eq "difference"} {
                    lset values end [expr {100.0 * [lindex $values end]}]
                }
                puts "pass $label $sense sense: [format $form {*}$values]"
            }
        }
    }

    dict set misses device_currents {}
    if {[catch {device_currents} result]} {
        puts "miss tt 0 C: $result"
        dict lappend misses device_currents "tt 0 C"
    } else {
        puts [format "pass tt 0 C p sense: I(VPWR) %.5g A, header drain %.5g A (%+.2f%%);\
I(VPB) %.5g A, p junction and GIDL %.5g A (%+.2f%%)" \
            [dict get $result i_vpwr] [dict get $result header_id] [expr {100.0 * [dict get $result supply_difference]}] \
            [dict get $result i_vpb] [dict get $result bulk] [expr {100.0 * [dict get $result bulk_difference]}]]
    }

    dict set misses gmin_share {}
    if {[catch {gmin_share $spec} result]} {
        puts "miss tt 0 C: $result"
        dict lappend misses gmin_share "tt 0 C"
    } else {
        puts [format "pass tt 0 C p sense: gmin share %.4g%% printed, %.4g%% from the rail current (%+.1f%%)" \
            [dict get $result printed] [dict get $result measured] [expr {100.0 * [dict get $result difference]}]]
    }

    set pending [eg::char::read_file [file join $eg::char::root signoff pending]]
    set problems [eg::char::pending_problems $misses $pending]
    if {[llength $problems]} {
        error [join $problems "\n"]
    }
}

# an emptied run folder under build/char with the kit's spinit
proc fresh_folder {name} {
    set folder [file join $eg::char::root build char $name]
    file delete -force $folder
    file mkdir $folder
    file copy [eg::char::spice_init] [file join $folder .spiceinit]
    return $folder
}

proc extracted_netlist {cell} {
    set netlist [file join $eg::char::root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "$netlist not found"
    }
    return $netlist
}

# The p-sense fixture of eg_lkmon_inv_1 at tt 0 C, solved as the leakage
# bench solves it, with each p device's drain, junction and GIDL currents
# printed beside the sources. The readings at the ground reference, where
# VPWR and VPB sit at VDD, are printed for comparison.
proc device_currents {} {
    set cell eg_lkmon_inv_1
    set vdd [dict get [eg::char::corner tt] vdd]
    set folder [fresh_folder device_currents]
    set netlist [extracted_netlist $cell]
    set devices [eg::char::p_devices [eg::char::read_file $netlist] $cell]
    set headers [lmap device $devices {
        expr {[dict get $device gate] eq "C1" && "VPWR" in [list [dict get $device drain] [dict get $device source]]
              ? [dict get $device name] : [continue]}
    }]
    if {[llength $headers] != 1} {
        error "$cell has [llength $headers] p devices between VPWR and C1, not one header"
    }
    set probes {}
    set paths {}
    foreach device $devices {
        set path @m.xfix.[dict get $device name].m[dict get $device model]
        dict set paths [dict get $device name] $path
        lappend probes [join [lmap quantity {id ibd ibs igidl igisl} { string cat $path \[ $quantity \] }]]
    }

    set point [dict create name p_s2_at_0 temp 0 levels [eg::char::monitor_levels p $vdd]]
    set includes [list ".lib [eg::char::model_library] tt" ".param vdd=$vdd" ".include $netlist"]
    set ports $eg::char::monitor_ports
    set text [eg::char::held_deck "Held output of $cell, p sense, tt 0 C" $includes $cell $ports \
        [list $point] $vdd $probes]
    set results [eg::char::held_results [eg::char::run_session $folder device_currents $text]]
    set judged [eg::char::held_point $results p_s2_at_0 $ports [dict get $point levels] $vdd]
    if {![dict get $judged dc]} {
        error "the point has no DC value: [join [dict get $judged causes] {; }]"
    }

    # device currents at the supply reference, where the p side sits at 0 V
    set vectors [dict get $results p_s2_at_0 supply vectors]
    set figures [dict create i_vpwr [dict get $judged currents VPWR] i_vpb [dict get $judged currents VPB] \
        p_junction 0.0 p_gidl 0.0]
    dict for {name path} $paths {
        foreach quantity {id ibd ibs igidl igisl} {
            if {![dict exists $vectors $path\[$quantity\]]} {
                error "no $quantity of $name in the log"
            }
            set $quantity [dict get $vectors $path\[$quantity\]]
        }
        if {$name in $headers} {
            dict set figures header_id $id
        }
        dict set figures p_junction [expr {[dict get $figures p_junction] + $ibd + $ibs}]
        dict set figures p_gidl [expr {[dict get $figures p_gidl] + $igidl + $igisl}]
    }
    set result [eg::char::device_check $figures]

    set ground [dict get $judged ground_currents]
    foreach {port own} [list VPWR [dict get $result header_id] VPB [dict get $result bulk]] {
        puts [format "at the ground reference, I(%s) %.5g A, %+.1f%% from the devices' own %.5g A" \
            $port [dict get $ground $port] [expr {100.0 * ([dict get $ground $port] / $own - 1.0)}] $own]
    }
    return $result
}

# The p-sense fixture of eg_lkmon_inv_1 at tt 0 C, at the gmin that the
# thermal bench printed and at one 1000 times lower. The p-side rails are
# read at the supply reference, where they sit at 0 V.
proc gmin_share {spec} {
    set cell eg_lkmon_inv_1
    set vdd [dict get [eg::char::corner tt] vdd]
    set figures [eg::char::bench_figures [eg::char::spec_log $spec thermal tt command.log] \
        {bench_gmin gmin_pct_p_at_0}]
    set folder [fresh_folder gmin_share]
    set netlist [extracted_netlist $cell]
    set point [dict create name p_s2_at_0 temp 0 levels [eg::char::monitor_levels p $vdd]]
    set includes [list ".lib [eg::char::model_library] tt" ".param vdd=$vdd" ".include $netlist"]
    set bench [dict get $figures bench_gmin]
    set saved $eg::char::held_gmin
    set rails {}
    try {
        foreach {label gmin} [list bench $bench lower [expr {$bench / 1000.0}]] {
            set eg::char::held_gmin $gmin
            set text [eg::char::held_deck "Held output of $cell, p sense, tt 0 C, gmin $gmin" $includes \
                $cell $eg::char::monitor_ports [list $point] $vdd]
            set results [eg::char::held_results [eg::char::run_session $folder gmin_$label $text]]
            if {![dict exists $results p_s2_at_0 supply vectors]} {
                error "no solve at the supply reference at gmin $gmin"
            }
            set vectors [dict get $results p_s2_at_0 supply vectors]
            foreach name {marker v_vpwr#branch v_vpb#branch} {
                if {![dict exists $vectors $name]} {
                    error "no $name at the supply reference at gmin $gmin"
                }
            }
            if {abs([dict get $vectors marker] - 1.0) > $eg::char::held_marker_tolerance} {
                error "the supply reference at gmin $gmin is no DC solution (marker [dict get $vectors marker] V)"
            }
            dict set rails $label [expr {-[dict get $vectors v_vpwr#branch] - [dict get $vectors v_vpb#branch]}]
            if {$label eq "bench"} {
                set dut [expr {-[dict get $vectors v_vpwr#branch]}]
            }
        }
    } finally {
        set eg::char::held_gmin $saved
    }
    return [eg::char::gmin_check [dict create printed_pct [dict get $figures gmin_pct_p_at_0] \
        rail_bench [dict get $rails bench] rail_lower [dict get $rails lower] dut $dut]]
}

# Held-output points of every stack from -40 C to 125 C at each gmin, at
# tt and ss, on the extracted cells. A gmin counts when every point that is
# a DC value at 1e-18 S stays one.
proc gmin_study {} {
    set root $eg::char::root
    source [file join $root char bench.tcl]
    set gmins {1e-18 1e-19 1e-20 1e-21 1e-22 1e-23 1e-24 1e-25}
    set saved $eg::char::held_gmin
    set table {}
    try {
        foreach key [eg::char::corner_keys] {
            set corner [eg::char::corner $key]
            set vdd [dict get $corner vdd]
            set includes [list ".lib [eg::char::model_library] [dict get $corner process]" ".param vdd=$vdd"]
            foreach {stack info} $eg::char::held_stacks {
                set netlist [file join $root build extracted [dict get $info cell].spice]
                if {![file isfile $netlist]} {
                    error "$netlist not found"
                }
                lappend includes ".include $netlist"
            }
            foreach gmin $gmins {
                set eg::char::held_gmin $gmin
                set folder [file join $root build char gmin $key $gmin]
                file delete -force $folder
                file mkdir $folder
                file copy [eg::char::spice_init] [file join $folder .spiceinit]
                set solved {}
                foreach {stack info} $eg::char::held_stacks {
                    set points [eg::char::stack_points $stack $eg::char::thermal_temperatures $vdd {"" 0} 1]
                    set judged [eg::char::held_session $folder $includes [dict get $info cell] \
                        $eg::char::monitor_ports $points $vdd]
                    dict for {name point} $judged {
                        if {[dict get $point dc]} {
                            lappend solved $name
                        }
                    }
                }
                dict set table $key $gmin $solved
                puts [format "%s gmin %-6s %2d DC points: %s" $key $gmin [llength $solved] [lsort $solved]]
            }
            set reference [dict get $table $key 1e-18]
            foreach gmin $gmins {
                set lost [lmap name $reference {
                    expr {$name in [dict get $table $key $gmin] ? [continue] : $name}
                }]
                set gained [lmap name [dict get $table $key $gmin] {
                    expr {$name in $reference ? [continue] : $name}
                }]
                puts [format "%s gmin %-6s lost %s, gained %s" $key $gmin \
                    [expr {[llength $lost] ? [join $lost {, }] : "none"}] \
                    [expr {[llength $gained] ? [join $gained {, }] : "none"}]]
            }
        }
    } finally {
        set eg::char::held_gmin $saved
    }
}

# Held-output figures of eg_lkmon_inv_1 at tt 25 C under the kit's two
# model sets, solved as the leakage bench solves them
proc model_sets {} {
    set root $eg::char::root
    source [file join $root char bench.tcl]
    set stack [dict get $eg::char::held_stacks s2]
    set cell [dict get $stack cell]
    set vdd [dict get [eg::char::corner tt] vdd]
    set netlist [file join $root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "$netlist not found"
    }
    set ports $eg::char::monitor_ports
    set points [lmap sense {n p} {
        dict create name ${sense}_s2 temp 25 sense $sense levels [eg::char::monitor_levels $sense $vdd]
    }]
    set names {rleak share rdut dut i_net}
    set rows {}
    foreach set {combined ngspice} {
        set library [file join [eg::char::pdk_root] sky130A libs.tech $set sky130.lib.spice]
        if {![file isfile $library]} {
            error "model library $library not found"
        }
        set folder [file join $root build char model_sets $set]
        file delete -force $folder
        file mkdir $folder
        file copy [file join [eg::char::pdk_root] sky130A libs.tech $set spinit] [file join $folder .spiceinit]
        set includes [list ".lib $library tt" ".param vdd=$vdd" ".include $netlist"]
        set text [eg::char::held_deck "Held output of $cell under libs.tech/$set" $includes $cell $ports $points $vdd]
        set results [eg::char::held_results [eg::char::run_session $folder held $text]]
        foreach point $points {
            set sense [dict get $point sense]
            set judged [eg::char::held_point $results [dict get $point name] $ports [dict get $point levels] $vdd]
            if {![dict get $judged dc]} {
                error "$set, $sense sense: no DC value: [join [dict get $judged causes] {; }]"
            }
            set figures [eg::char::monitor_figures $judged $sense [dict get $stack $sense] $vdd]
            foreach name $names {
                dict set rows $name$sense $set [dict get $figures $name]
            }
        }
    }

    puts [format "%-28s %12s %12s %8s" "k = 2, tt 25 C" libs.tech/combined libs.tech/ngspice ratio]
    foreach sense {n p} {
        foreach name $names label {r_leak "share s" r_dut "DUT current (A)" "net current (A)"} {
            set combined [dict get $rows $name$sense combined]
            set ngspice [dict get $rows $name$sense ngspice]
            puts [format "%-28s %12.4g %12.4g %8.3g" "$label, $sense sense" $combined $ngspice \
                [expr {$combined != 0.0 ? $ngspice / $combined : "nan"}]]
        }
    }
}

# chain, ramp and lumped-load drive of each cell's stage, against the tables
proc tail_study {} {
    set library [tt_library]
    set parameters {}
    foreach cell $eg::char::tail_cells {
        set capacitance [eg::char::attribute [eg::char::group [eg::char::group $library cell $cell] pin A] capacitance]
        dict set parameters cap_$cell [format %.6gp $capacitance]
    }
    set text [run_bench tail tt $parameters]
    foreach cell $eg::char::tail_cells {
        set study [eg::char::tail_study [eg::char::tail_figures $text $cell] $library $cell]
        puts [eg::char::tail_report $cell $study]
    }
}

# The kit's inverter alone at ss, once from the kit's netlist as shipped and
# once from its extracted netlist, against the reference Liberty.
proc reference_leakage {} {
    set root $eg::char::root
    set key ss
    set cell sky130_fd_sc_hd__inv_1
    set kit [eg::char::kit_spice]
    set extracted [file join $root build extracted $cell.spice]
    set figures {}
    foreach source {kit extracted} netlist [list $kit $extracted] {
        set text [run_deck kit_leakage $key [list $netlist] kit_leakage-$source]
        dict set figures $source [eg::char::bench_figures $text {leakage_a_low_nw leakage_a_high_nw}]
    }
    set path [file join $root build lib reference $key $cell.lib]
    set library [eg::char::parse_liberty [eg::char::read_file $path]]
    set result [eg::char::leakage_check [dict get $figures extracted] $library $cell]
    set corner [dict get [eg::char::corner $key] name]
    foreach state {low high} {
        puts [format "%s at %s, A %s: reference Liberty %.4g nW, extracted netlist alone %.4g nW (%+.1f%%), kit netlist alone %.4g nW" \
            $cell $corner $state [dict get $result liberty_$state] [dict get $result alone_$state] \
            [expr {100.0 * [dict get $result difference_$state]}] \
            [dict get $figures kit leakage_a_${state}_nw]]
    }
}

# the library, the reference cells and the kit's Liberty side by side
proc report_table {} {
    set root $eg::char::root
    set columns {}
    foreach key {tt ss} {
        set library [eg::char::parse_liberty [eg::char::read_file \
            [file join $root lib [eg::char::library_name $key].lib]]]
        foreach cell [eg::char::cell_names] {
            set group [eg::char::group $library cell $cell]
            if {![llength [eg::char::groups $group pin A]]} { continue }
            set entry [eg::char::cell_entry $cell]
            if {![dict exists $entry selects]} {
                dict set columns $cell $key [eg::char::report_figures $group]
                continue
            }
            foreach arc [dict get $entry arcs] {
                set when [lindex $arc 2]
                set code [eg::char::select_code [dict get $entry selects] $when]
                dict set columns ${cell}_d$code $key [eg::char::report_figures $group $when]
            }
        }
        foreach cell [eg::char::reference_names] {
            set path [file join $root build lib reference $key $cell.lib]
            set reference [eg::char::parse_liberty [eg::char::read_file $path]]
            dict set columns reference/$cell $key [eg::char::report_figures [eg::char::group $reference cell $cell]]
            dict set columns kit/$cell $key [eg::char::report_figures \
                [eg::char::cell_group_of_file [eg::char::kit_liberty $key] $cell]]
        }
    }

    set rows {
        area            tt  1     "area (um2)"
        capacitance     tt  1000  "A capacitance, tt (fF)"
        capacitance     ss  1000  "A capacitance, ss (fF)"
        cell_rise_first tt  1000  "cell_rise, first point, tt (ps)"
        cell_rise_last  tt  1000  "cell_rise, last point, tt (ps)"
        cell_fall_first tt  1000  "cell_fall, first point, tt (ps)"
        cell_fall_last  tt  1000  "cell_fall, last point, tt (ps)"
        rise_power      tt  1000  "rise_power, middle point, tt (fJ)"
        fall_power      tt  1000  "fall_power, middle point, tt (fJ)"
        cycle_energy    tt  1000  "both edges, middle point, tt (fJ)"
        leakage         tt  1     "cell leakage, tt (nW)"
        leakage         ss  1     "cell leakage, ss (nW)"
    }
    puts [join [list [format %-34s figure] {*}[lmap column [dict keys $columns] {format %12s [lindex [split $column /] end]}]]]
    puts [join [list [format %-34s source] {*}[lmap column [dict keys $columns] {
        format %12s [expr {[string match */* $column] ? [lindex [split $column /] 0] : "library"}]
    }]]]
    foreach {name key scale label} $rows {
        set line [format %-34s $label]
        foreach column [dict keys $columns] {
            append line [format " %12.4g" [expr {$scale * [dict get $columns $column $key $name]}]]
        }
        puts $line
    }
}

# drive current and output capacitance of the NAND, for the hand estimate
proc hand_figures {} {
    foreach line [split [run_bench enable_hand] \n] {
        if {[regexp {^\w+_(ua|ff) = } $line]} {
            puts $line
        }
    }
}

if {[catch {
    switch -- [lindex $argv 0] {
        sim {
            if {[llength $argv] != 2} { usage }
            simulate [lindex $argv 1]
        }
        verilog { write_verilog }
        ratio   {
            if {[llength $argv] > 2} { usage }
            compare_ratio [lindex $argv 1]
        }
        refleak { reference_leakage }
        second  {
            if {[llength $argv] != 2} { usage }
            second_methods [lindex $argv 1]
        }
        hand    { hand_figures }
        models  { model_sets }
        gmin    { gmin_study }
        tail    { tail_study }
        table   { report_table }
        default { usage }
    }
} message]} {
    puts stderr "run.tcl: $message"
    exit 1
}
