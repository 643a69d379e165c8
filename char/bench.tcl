# ------------------------------------------------------------------------------
# bench.tcl         leakage, thermal, hot and lvtpu command benches
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require egchar

namespace eval eg::char {
    # stacks of the leakage and thermal benches, and the drains and sources
    # of each sense's own network that sit off the rails (gmin count)
    variable held_stacks {
        s1 {cell eg_lkmon_inv_s1_1 n 3 p 9}
        s2 {cell eg_lkmon_inv_1    n 5 p 17}
        s3 {cell eg_lkmon_inv_s3_1 n 7 p 25}
    }
    # cells beside the stacks in the leakage bench only
    variable held_variants {
        lvtpu {cell eg_lkmon_inv_lvtpu_1 n 5 p 9}
    }
    variable held_shift 0.010
    variable thermal_temperatures {-40 -20 0 25 50 75 100 125}

    # sensing cells, processes and supplies of the hot bench
    variable hot_cells     {eg_lkmon_inv_s1_1 eg_lkmon_inv_1 eg_lkmon_inv_2}
    variable hot_processes {tt ff}
    variable hot_supplies  {1v60 1v80 1v95}

    # DC vectors of the lvtpu bench, as mode C1 C0 and input A
    variable lvtpu_vectors {m00_a0 m00_a1 m11_a0 m11_a1}
}

proc eg::char::temperature_label {celsius} {
    return [expr {$celsius < 0 ? "m[expr {-$celsius}]" : $celsius}]
}

proc eg::char::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

# ------------------------------------------------------------------------------
# held-output points
# ------------------------------------------------------------------------------

# Points of one stack at the given temperatures, both senses, with the gate
# offsets where asked. The name is the figure tag, with _at_ and the
# temperature when at is set.
proc eg::char::stack_points {stack temperatures vdd offsets at} {
    variable held_shift
    set points {}
    foreach celsius $temperatures {
        foreach sense {n p} {
            foreach {suffix sign} $offsets {
                set name ${sense}_$stack$suffix
                if {$at} {
                    append name _at_[temperature_label $celsius]
                }
                lappend points [dict create name $name temp $celsius sense $sense \
                    levels [monitor_levels $sense $vdd [expr {$sign * $held_shift}]]]
            }
        }
    }
    return $points
}

# One session a cell; returns the judged points by name.
proc eg::char::held_session {folder includes cell ports points vdd} {
    set text [held_deck "Held output of $cell" $includes $cell $ports $points $vdd]
    set results [held_results [run_session $folder held_$cell $text]]
    set judged {}
    foreach point $points {
        dict set judged [dict get $point name] \
            [held_point $results [dict get $point name] $ports [dict get $point levels] $vdd]
    }
    return $judged
}

# The lines of one monitor point: its judgement, then each figure or why it
# has no DC value
proc eg::char::point_lines {name point sense junctions vdd figures} {
    set why [join [dict get $point causes] {; }]
    set lines [list "dc_$name = [dict get $point dc]"]
    foreach {label key form} {node_agreement_mv agreement_mv %.4g kcl_closure_pct closure_pct %.4g} {
        if {[dict get $point $key] ne ""} {
            lappend lines [format "%s_%s = $form" $label $name [dict get $point $key]]
        } else {
            lappend lines "${label}_$name no DC value: $why"
        }
    }
    if {[dict get $point dc]} {
        set values [monitor_figures $point $sense $junctions $vdd]
        foreach figure $figures {
            lappend lines [format "%s = %.6e" [figure_name $figure $name] [dict get $values $figure]]
        }
    } else {
        foreach figure $figures {
            lappend lines "[figure_name $figure $name] no DC value: $why"
        }
    }
    return $lines
}

# gmin_pct of a thermal point of stack 2 drops the stack from its name
proc eg::char::figure_name {figure name} {
    if {$figure eq "gmin_pct" && [regexp {^([np])_s2(_at_\w+)$} $name -> sense at]} {
        return gmin_pct_$sense$at
    }
    return ${figure}_$name
}

# ------------------------------------------------------------------------------
# chains
# ------------------------------------------------------------------------------

# The chain deck with the corner's models and cells. Figure and stall lines
# pass through, a measure's trig and targ dropped, and the steps' own
# measures stay in the deck's log.
proc eg::char::chain_lines {folder includes name} {
    variable root
    variable held_gmin
    set bench [split [read_file [file join $root benches $name.sp]] \n]
    set text [join [list [lindex $bench 0] {*}$includes ".csparam bench_gmin = $held_gmin" \
        {*}[lrange $bench 1 end]] \n]
    set lines {}
    foreach line [split [run_session $folder $name $text] \n] {
        set line [string trimright $line]
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            if {$name ni {pilot_cross load_cross held_n held_p ramped_n ramped_p}} {
                lappend lines "$name = $value"
            }
        } elseif {[regexp {^\w+ (stall|fails): } $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# the number printed under a name, or "" when the name was not printed
proc eg::char::line_value {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)" $line -> value]} {
            if {![string is double -strict $value]} {
                error "garbled figure: $line"
            }
            return $value
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------------

# r_leak, shares and the sensitivity at the corner's temperature
proc eg::char::leakage_bench {folder includes vdd celsius} {
    variable held_stacks
    variable held_variants
    variable held_shift
    variable monitor_ports
    variable inverter_ports
    variable held_gmin
    set lines [list "bench_gmin = $held_gmin"]
    set rleak {}
    set dut {}

    # held output of each stack and variant
    foreach {stack info} [concat $held_stacks $held_variants] {
        set offsets [expr {$stack eq "s2" ? {"" 0 _vth_up 1 _vth_down -1} : {"" 0}}]
        set points [stack_points $stack [list $celsius] $vdd $offsets 0]
        set judged [held_session $folder $includes [dict get $info cell] $monitor_ports $points $vdd]
        foreach point $points {
            set name [dict get $point name]
            set sense [dict get $point sense]
            set result [dict get $judged $name]
            if {[string match *_vth_* $name]} {
                if {[dict get $result dc]} {
                    set values [monitor_figures $result $sense 1 $vdd]
                    dict set dut $name [dict get $values dut]
                    lappend lines [format "i_dut_%s = %.6e" $name [dict get $values dut]]
                } else {
                    lappend lines "i_dut_$name no DC value: [join [dict get $result causes] {; }]"
                }
                continue
            }
            lappend lines {*}[point_lines $name $result $sense [dict get $info $sense] $vdd \
                {rleak share rdut gmin_pct i_vgnd i_vnb i_vpwr i_vpb i_net i_a i_c1 i_c0}]
            foreach port {VPWR VPB} {
                set label i_[string tolower $port]_vdd_node_$name
                if {[dict exists $result ground_currents $port]} {
                    lappend lines [format "%s = %.6e" $label [dict get $result ground_currents $port]]
                } else {
                    lappend lines "$label no DC value: no solve at the ground reference"
                }
            }
            if {[dict get $result dc]} {
                dict set rleak $name [dict get [monitor_figures $result $sense 1 $vdd] rleak]
            }
        }
    }

    # growth with the stack number
    foreach sense {n p} {
        foreach {low high} {s1 s2 s2 s3} {
            set name rleak_${sense}_growth_${low}_$high
            if {[dict exists $rleak ${sense}_$low] && [dict exists $rleak ${sense}_$high]} {
                lappend lines [format "%s = %.6e" $name \
                    [expr {[dict get $rleak ${sense}_$high] / [dict get $rleak ${sense}_$low]}]]
            } else {
                lappend lines "$name fails: r_leak has no DC value at both stacks"
            }
        }
    }

    # kit inverter
    set points [lmap sense {n p} {
        dict create name kit_$sense temp $celsius sense $sense levels [inverter_levels $sense $vdd]
    }]
    set judged [held_session $folder $includes sky130_fd_sc_hd__inv_1 $inverter_ports $points $vdd]
    foreach sense {n p} port {VGND VPWR} sign {-1 1} {
        set result [dict get $judged kit_$sense]
        if {[dict get $result dc]} {
            lappend lines [format "kit_ioff_%s = %.6e" $sense \
                [expr {$sign * [dict get $result currents $port]}]]
        } else {
            lappend lines "kit_ioff_$sense no DC value: [join [dict get $result causes] {; }]"
        }
    }

    # n vT of each DUT from its held current at the two gate offsets
    set nvt {}
    foreach sense {n p} {
        set up ${sense}_s2_vth_up
        set down ${sense}_s2_vth_down
        if {[dict exists $dut $up] && [dict exists $dut $down] \
                && [dict get $dut $up] > 0.0 && [dict get $dut $down] > 0.0} {
            dict set nvt $sense [expr {2.0 * $held_shift / abs(log([dict get $dut $down]) - log([dict get $dut $up]))}]
            lappend lines [format "nvt_%s_s2 = %.6e" $sense [dict get $nvt $sense]]
        } else {
            lappend lines "nvt_${sense}_s2 fails: the held DUT current is not a positive DC value at both offsets"
        }
    }

    # t_leak chains
    set chain [chain_lines $folder $includes leakage]
    lappend lines {*}$chain
    foreach sense {n p} {
        set up [line_value $chain tleak_${sense}_s2_vth_up]
        set down [line_value $chain tleak_${sense}_s2_vth_down]
        if {$up ne "" && $down ne "" && [dict exists $nvt $sense]} {
            lappend lines [format "dut_share_%s_s2 = %.6e" $sense \
                [expr {[dict get $nvt $sense] * (log($up) - log($down)) / (2.0 * $held_shift)}]]
        } else {
            lappend lines "dut_share_${sense}_s2 fails: t_leak or n vT is missing"
        }
    }
    return $lines
}

# held output and t_leak from -40 C to 125 C, then the study's figures
proc eg::char::thermal_bench {folder includes vdd} {
    variable root
    variable held_stacks
    variable held_gmin
    variable monitor_ports
    variable thermal_temperatures
    set lines [list "bench_gmin = $held_gmin"]

    foreach {stack info} $held_stacks {
        set points [stack_points $stack $thermal_temperatures $vdd {"" 0} 1]
        set judged [held_session $folder $includes [dict get $info cell] $monitor_ports $points $vdd]
        set figures {rleak share rdut}
        if {$stack eq "s2"} {
            lappend figures gmin_pct i_vgnd i_vnb i_vpwr i_vpb i_net
        }
        foreach point $points {
            set name [dict get $point name]
            set sense [dict get $point sense]
            lappend lines {*}[point_lines $name [dict get $judged $name] $sense \
                [dict get $info $sense] $vdd $figures]
        }
    }

    # t_leak chains, and the gmin share of each point from its t_leak, with
    # C x VDD/2 / t_leak as the DUT current
    set chain [chain_lines $folder $includes thermal]
    lappend lines {*}$chain
    foreach celsius $thermal_temperatures {
        set at [temperature_label $celsius]
        foreach sense {n p} {
            set name gmin_tleak_pct_${sense}_at_$at
            set tleak [line_value $chain tleak_${sense}_at_$at]
            set load [line_value $chain c_out_${sense}_at_$at]
            if {$tleak eq "" || $load eq "" || $load <= 0.0} {
                lappend lines "$name stall: no t_leak or no output capacitance at $celsius C"
                continue
            }
            set junctions [dict get $held_stacks s2 $sense]
            lappend lines [format "%s = %.6e" $name [expr {100.0 * $junctions * $held_gmin * $tleak / $load}]]
        }
    }

    # the study reads the figure lines
    set path [file join $folder figures.txt]
    write_file $path [join $lines \n]\n
    set study [exec python3 [file join $root study thermal.py] $path 2>@1]
    return [list {*}$lines {*}[split $study \n]]
}

# ------------------------------------------------------------------------------
# hot n sense
# ------------------------------------------------------------------------------

# the hot chains under one process's models
proc eg::char::hot_deck {netlist process} {
    variable root
    variable held_gmin
    set bench [split [read_file [file join $root benches hot.sp]] \n]
    return [join [list [lindex $bench 0] ".lib [model_library] $process" ".include $netlist" \
        ".csparam bench_gmin = $held_gmin" {*}[lrange $bench 1 end]] \n]
}

# one session a process; returns the path of its log
proc eg::char::hot_session {folder netlist process} {
    run_session $folder hot_$process [hot_deck $netlist $process]
    return [file join $folder hot_$process.log]
}

# Case lines and the figure of each cell from the session logs, given as
# process and path. A figure is the longest t_leak of its cell's cases,
# printed as the log gives it, and a cell with a case that did not cross
# gets none.
proc eg::char::hot_figures {logs} {
    variable hot_cells
    variable hot_processes
    variable hot_supplies
    set values {}
    set stalls {}
    foreach process $hot_processes {
        if {![dict exists $logs $process]} {
            error "no $process log of the hot chains"
        }
        set path [dict get $logs $process]

        # ngspice ends its progress lines with a carriage return, so a printed
        # line can follow one on the same line
        foreach line [split [string map {\r \n} [read_file $path]] \n] {
            set line [string trim $line]
            if {[regexp {^tleak_(\w+)_at_(\dv\d\d)\s*=\s*(\S*)} $line -> cell supply value]} {
                if {[string match dc_* $cell]} { continue }
                if {![string is double -strict $value] || !($value > 0.0 && $value < Inf)} {
                    error "garbled t_leak in $path: \"$line\""
                }
                set key [list $cell $process $supply]
                if {[dict exists $values $key]} {
                    error "t_leak of $cell at $process $supply printed twice in $path"
                }
                dict set values $key $value
            } elseif {[regexp {^tleak_(\w+)_at_(\dv\d\d) stall: (.+)$} $line -> cell supply reason]} {
                dict set stalls [list $cell $process $supply] $reason
            }
        }
    }

    set lines {}
    foreach cell $hot_cells {
        set longest ""
        set stalled {}
        set missing {}
        foreach process $hot_processes {
            foreach supply $hot_supplies {
                set key [list $cell $process $supply]
                set name tleak_n_hot_${cell}_${process}_$supply
                set case "$process [string map {v .} $supply] V"
                if {[dict exists $values $key] && [dict exists $stalls $key]} {
                    error "$cell at $case has both a t_leak and a stall"
                } elseif {[dict exists $values $key]} {
                    set value [dict get $values $key]
                    lappend lines "$name = $value"
                    if {$longest eq "" || $value > $longest} {
                        set longest $value
                    }
                } elseif {[dict exists $stalls $key]} {
                    lappend lines "$name stall: [dict get $stalls $key]"
                    lappend stalled $case
                } else {
                    lappend lines "$name missing: the $process log has no line for it"
                    lappend missing $case
                }
            }
        }
        set causes {}
        if {[llength $stalled]} {
            lappend causes "no crossing at [join $stalled {, }]"
        }
        if {[llength $missing]} {
            lappend causes "no line at [join $missing {, }]"
        }
        if {[llength $causes]} {
            lappend lines "tleak_n_hot_$cell fails: [join $causes { and }]"
        } else {
            lappend lines "tleak_n_hot_$cell = $longest"
        }
    }
    return $lines
}

# t_leak of the n sense at 125 C at tt and ff, each at three supplies
proc eg::char::hot_bench {folder netlist} {
    variable hot_processes
    set logs {}
    foreach process $hot_processes {
        dict set logs $process [hot_session $folder $netlist $process]
    }
    return [hot_figures $logs]
}

# ------------------------------------------------------------------------------
# lvtpu p sense and sensing-mode logic
# ------------------------------------------------------------------------------

proc eg::char::lvtpu_deck {includes} {
    variable root
    variable held_gmin
    set bench [split [read_file [file join $root benches lvtpu.sp]] \n]
    return [join [list [lindex $bench 0] {*}$includes ".csparam bench_gmin = $held_gmin" \
        {*}[lrange $bench 1 end]] \n]
}

# t_leak lines of the chain from the session log
proc eg::char::lvtpu_chain {path} {
    set values {}
    set stall ""
    foreach line [split [string map {\r \n} [read_file $path]] \n] {
        set line [string trim $line]
        if {[regexp {^(tleak(?:_dc)?_p_lvtpu)\s*=\s*(\S*)} $line -> name value]} {
            if {![string is double -strict $value] || !($value > 0.0 && $value < Inf)} {
                error "garbled t_leak in $path: \"$line\""
            }
            if {[dict exists $values $name]} {
                error "$name printed twice in $path"
            }
            dict set values $name $value
        } elseif {[regexp {^tleak_p_lvtpu stall: (.+)$} $line -> reason]} {
            if {$stall ne ""} {
                error "tleak_p_lvtpu stalls twice in $path"
            }
            set stall $reason
        }
    }

    set lines {}
    if {[dict exists $values tleak_dc_p_lvtpu]} {
        lappend lines "tleak_dc_p_lvtpu = [dict get $values tleak_dc_p_lvtpu]"
    }
    if {[dict exists $values tleak_p_lvtpu] && $stall ne ""} {
        error "tleak_p_lvtpu has both a t_leak and a stall in $path"
    } elseif {[dict exists $values tleak_p_lvtpu]} {
        lappend lines "tleak_p_lvtpu = [dict get $values tleak_p_lvtpu]"
    } elseif {$stall ne ""} {
        lappend lines "tleak_p_lvtpu stall: $stall"
    } else {
        lappend lines "tleak_p_lvtpu fails: the log has no line for it"
    }
    return $lines
}

# Output and marker of each DC vector from the session log, by vector
proc eg::char::lvtpu_points {path} {
    set points {}
    set open ""
    set number 0

    # ngspice ends its progress lines with a carriage return, so a printed
    # line can follow one on the same line
    foreach text [split [read_file $path] \n] {
        incr number
        foreach line [split $text \r] {
            set line [string trim $line]
            if {[regexp {^dc begin (\S+)$} $line -> vector]} {
                if {$open ne ""} {
                    error "DC vector $open has no end (line $number of $path)"
                }
                if {[dict exists $points $vector]} {
                    error "DC vector $vector is solved twice (line $number of $path)"
                }
                set open $vector
                dict set points $vector {}
            } elseif {[regexp {^dc end (\S+)$} $line -> vector]} {
                if {$open ne $vector} {
                    error "DC vector $vector ends without its begin (line $number of $path)"
                }
                set open ""
            } elseif {$open ne "" && [regexp {^(dc_y|marker)\s*=\s*(\S*)$} $line -> vector value]} {
                if {![string is double -strict $value]} {
                    error "garbled $vector at DC vector $open (line $number of $path: $line)"
                }
                if {[dict exists $points $open $vector]} {
                    error "$vector printed twice at DC vector $open (line $number of $path)"
                }
                dict set points $open $vector [expr {double($value)}]
            }
        }
    }
    if {$open ne ""} {
        error "DC vector $open has no end in $path; the session stopped"
    }
    return $points
}

# Y of each vector as the Verilog testbench prints it, by vector
proc eg::char::lvtpu_model {path} {
    set values {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {![string match "lvtpu *" $line]} { continue }
        if {![regexp {^lvtpu m([01][01]) a([01]) Y ([01xz])$} $line -> mode input value]} {
            error "garbled model line $number of $path: \"$line\""
        }
        set vector m${mode}_a$input
        if {[dict exists $values $vector]} {
            error "model vector $vector printed twice in $path"
        }
        dict set values $vector $value
    }
    return $values
}

# DC output, the cell's level against the model at each vector, and the
# count of vectors where they differ. An output exactly at VDD/2 has no
# level.
proc eg::char::lvtpu_logic {points model vdd} {
    variable lvtpu_vectors
    variable held_marker_tolerance
    set lines {}
    set levels {}
    set causes {}
    foreach vector $lvtpu_vectors {
        set name y_lvtpu_$vector
        set level ""
        set why ""
        if {![dict exists $points $vector]} {
            set why "the log has no solve for it"
        } elseif {![dict exists $points $vector dc_y] || ![dict exists $points $vector marker]} {
            set why "no operating point"
        } elseif {abs([dict get $points $vector marker] - 1.0) > $held_marker_tolerance} {
            set why [format "no DC solution (marker %.6g V)" [dict get $points $vector marker]]
        } else {
            set output [dict get $points $vector dc_y]
            lappend lines [format "%s = %.6e" $name $output]
            if {$output > $vdd / 2.0} {
                set level 1
            } elseif {$output < $vdd / 2.0} {
                set level 0
            }
        }
        if {$why ne ""} {
            lappend lines "$name no DC value: $why"
            lappend causes "no DC value at $vector"
        } elseif {$level eq ""} {
            lappend causes "Y at VDD/2 at $vector"
        }
        dict set levels $vector $level
    }

    set differ 0
    foreach vector $lvtpu_vectors {
        set level [dict get $levels $vector]
        set value [expr {[dict exists $model $vector] ? [dict get $model $vector] : ""}]
        if {$value eq ""} {
            lappend causes "no model line at $vector"
        } elseif {$value ni {0 1}} {
            lappend causes "model $value at $vector"
        }
        if {$level eq "" || $value ni {0 1}} {
            set verdict undecided
        } elseif {$level == $value} {
            set verdict match
        } else {
            set verdict mismatch
            incr differ
        }
        lappend lines [format "logic_lvtpu_%s: cell %s, model %s, %s" $vector \
            [expr {$level eq "" ? "none" : $level}] [expr {$value eq "" ? "none" : $value}] $verdict]
    }
    if {[llength $causes]} {
        lappend lines "logic_mismatch_lvtpu fails: [join $causes {, }]"
    } else {
        lappend lines "logic_mismatch_lvtpu = $differ"
    }
    return $lines
}

# The library's model of the cell under the vector testbench; returns the
# path of the simulator's output
proc eg::char::lvtpu_model_run {folder} {
    variable root
    set binary [file join $folder lvtpu_logic]
    set path [file join $folder lvtpu_logic.txt]
    if {[catch {exec iverilog -g2012 -o $binary [file join $root benches lvtpu_logic.v] \
            [file join $root verilog eg_lkmon_inv_lvtpu_1.v] 2>@1} message]} {
        error "iverilog failed on the lvtpu testbench: $message"
    }
    if {[catch {exec vvp -n $binary 2>@1} output]} {
        error "vvp failed on the lvtpu testbench: $output"
    }
    write_file $path $output\n
    return $path
}

# t_leak of the p sense of S11 in mode 11, and its DC output against its
# model in modes 00 and 11, at the corner
proc eg::char::lvtpu_bench {folder includes vdd} {
    set model [lvtpu_model [lvtpu_model_run $folder]]
    run_session $folder lvtpu [lvtpu_deck $includes]
    set log [file join $folder lvtpu.log]
    return [list {*}[lvtpu_logic [lvtpu_points $log] $model $vdd] {*}[lvtpu_chain $log]]
}

# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 1 || [lindex $argv 0] ni {leakage thermal hot lvtpu}} {
            error "usage: bench.tcl leakage | thermal | hot | lvtpu"
        }
        set folder [eg::char::environment SIGNOFF_DIR]
        file copy -force [eg::char::spice_init] [file join $folder .spiceinit]

        # The hot bench loads the tt and ff models itself and sets its own
        # temperature and supplies, so it takes the cells but not the
        # corner's header.
        if {[lindex $argv 0] eq "hot"} {
            set lines [eg::char::hot_bench $folder [eg::char::environment SIGNOFF_NETLIST]]
        } else {
            set includes [list ".include [eg::char::environment SIGNOFF_HEADER]" \
                ".include [eg::char::environment SIGNOFF_NETLIST]"]
            set vdd [eg::char::environment SIGNOFF_VDD]
            switch -- [lindex $argv 0] {
                leakage {
                    set lines [eg::char::leakage_bench $folder $includes $vdd [eg::char::environment SIGNOFF_TEMP]]
                }
                thermal {
                    set lines [eg::char::thermal_bench $folder $includes $vdd]
                }
                lvtpu {
                    set lines [eg::char::lvtpu_bench $folder $includes $vdd]
                }
            }
        }
        puts [join $lines \n]
    } message]} {
        puts stderr "bench.tcl: $message"
        exit 1
    }
}
