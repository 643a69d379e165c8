# ------------------------------------------------------------------------------
# held.tcl          held-output leakage points, one cell a session
# ------------------------------------------------------------------------------

namespace eval eg::char {
    # The lowest gmin at which every point that is a DC value at 1e-18 S
    # stays one at both corners (Leakage report, section 4.2). At 1e-25 S
    # the p sense at tt 0 C loses its DC value.
    variable held_gmin   1e-22
    variable held_reltol 1e-4

    # A point is a DC value only when its three references agree on every
    # node and its currents close KCL.
    variable held_agreement_mv 1.0
    variable held_closure_pct  1.0

    # marker node: 1 uA into 1 Mohm and 1 F, so 1 V only in a DC solution
    variable held_marker_tolerance 1e-6

    # Every source of a point is moved by the shift, in units of VDD. Each
    # current is read where its own node sits nearest 0 V, because a branch
    # current at 1.8 V is resolved to no better than about 1e-16 A.
    variable held_references {ground 0.0 supply -1.0 output -0.5}

    variable monitor_ports  {A C1 C0 VGND VNB VPB VPWR Y}
    variable inverter_ports {A VGND VNB VPB VPWR Y}
}

# ------------------------------------------------------------------------------
# source levels at the ground reference
# ------------------------------------------------------------------------------

# Monitor cell, n sense (C1 C0 = 0 0, A = 1) or p sense (C1 C0 = 1 1, A = 0),
# with the DUT's gate moved by offset volts towards less drive for offset > 0
proc eg::char::monitor_levels {sense vdd {offset 0.0}} {
    set levels [dict create VGND 0.0 VNB 0.0 VPB $vdd VPWR $vdd Y [expr {$vdd / 2.0}]]
    switch -- $sense {
        n {
            dict set levels A  $vdd
            dict set levels C1 0.0
            dict set levels C0 [expr {-$offset}]
        }
        p {
            dict set levels A  0.0
            dict set levels C1 [expr {$vdd + $offset}]
            dict set levels C0 $vdd
        }
        default { error "unknown sense \"$sense\"; the senses are n and p" }
    }
    return $levels
}

# the kit's inverter with its n device off (A = 0) or its p device off (A = 1)
proc eg::char::inverter_levels {sense vdd} {
    set levels [dict create VGND 0.0 VNB 0.0 VPB $vdd VPWR $vdd Y [expr {$vdd / 2.0}]]
    switch -- $sense {
        n       { dict set levels A 0.0 }
        p       { dict set levels A $vdd }
        default { error "unknown sense \"$sense\"; the senses are n and p" }
    }
    return $levels
}

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

proc eg::char::held_node {port} {
    return [string tolower $port]
}

# One instance of the cell. Each point is solved at every reference, each
# solve after a reset, so that no solve starts from another one's solution.
# points: list of dicts with name, temp and levels (port to volts).
# probes: more vectors to print at each solve (device currents).
proc eg::char::held_deck {title includes cell ports points vdd {probes {}}} {
    variable held_gmin
    variable held_reltol
    variable held_references

    set lines [list $title {*}$includes]
    lappend lines "" "* operating point marker" \
        "Imarker 0 marker 1u" "Rmarker marker 0 1meg" "Cmarker marker 0 1" "" "* fixture"
    foreach port $ports {
        set node [held_node $port]
        lappend lines [format "%-8s %-6s 0 0" v_$node $node]
    }
    lappend lines "Xfix [join [lmap port $ports {held_node $port}]] $cell" ""

    # Twelve digits resolve a rail current's change with gmin, which is
    # 1e-5 of the current at 1e-22 S.
    lappend lines ".control" "set num_threads=1" "set numdgt=12"
    foreach point $points {
        set name [dict get $point name]
        set levels [dict get $point levels]
        foreach port $ports {
            if {![dict exists $levels $port]} {
                error "point $name gives no level for $port of $cell"
            }
        }
        foreach {reference factor} $held_references {
            lappend lines "reset" \
                "option gmin=$held_gmin reltol=$held_reltol temp=[dict get $point temp]"
            foreach port $ports {
                set level [expr {[dict get $levels $port] + $factor * $vdd}]
                lappend lines "alter v_[held_node $port] = [format %.9g $level]"
            }
            lappend lines "destroy all" "echo \"held begin $name $reference\"" "op" "print all"
            foreach probe $probes {
                lappend lines "print $probe"
            }
            lappend lines "echo \"held end $name $reference\""
        }
    }
    lappend lines "quit" ".endc" "" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# log
# ------------------------------------------------------------------------------

# The vectors of each solve by point and reference. A solve that printed no
# vectors failed.
proc eg::char::held_results {text} {
    set results {}
    set open ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[regexp {^held begin (\S+) (\S+)$} $line -> name reference]} {
            if {$open ne ""} {
                error "held point [join $open] has no end (line $number)"
            }
            set open [list $name $reference]
            if {[dict exists $results $name $reference]} {
                error "held point $name $reference is solved twice (line $number)"
            }
            dict set results $name $reference [dict create vectors {}]
            continue
        }
        if {[regexp {^held end (\S+) (\S+)$} $line -> name reference]} {
            if {$open ne [list $name $reference]} {
                error "held point $name $reference ends without its begin (line $number)"
            }
            set open ""
            continue
        }
        if {$open eq ""} { continue }
        if {[regexp {^(\S+) = (\S+)$} $line -> vector value]} {
            if {![string is double -strict $value]} {
                error "garbled value of $vector in held point [join $open] (line $number: $line)"
            }
            if {[dict exists $results {*}$open vectors $vector]} {
                error "$vector is printed twice in held point [join $open] (line $number)"
            }
            dict set results {*}$open vectors $vector [expr {double($value)}]
        }
    }
    if {$open ne ""} {
        error "held point [join $open] has no end; the session stopped"
    }
    return $results
}

# ------------------------------------------------------------------------------
# one point
# ------------------------------------------------------------------------------

proc eg::char::reference_shift {reference vdd} {
    variable held_references
    if {![dict exists $held_references $reference]} {
        error "unknown reference \"$reference\""
    }
    return [expr {[dict get $held_references $reference] * $vdd}]
}

# The reference that puts the node nearest 0 V, the first one on a tie
proc eg::char::nearest_reference {level vdd} {
    variable held_references
    set best ""
    foreach {reference factor} $held_references {
        set distance [expr {abs($level + $factor * $vdd)}]
        if {$best eq "" || $distance < $least} {
            set best $reference
            set least $distance
        }
    }
    return $best
}

# the p devices of an extracted cell: instance, gate, drain and source
proc eg::char::p_devices {text cell} {
    set inside 0
    set devices {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__pfet_\S+)} $line \
                -> name drain gate source model]} {
            lappend devices [dict create name [string tolower $name] model $model \
                gate $gate drain $drain source $source]
        }
    }
    if {![llength $devices]} {
        error "no p device in the extracted $cell"
    }
    return $devices
}

# Currents into the cell at each port, the node agreement and the KCL
# closure of one point, and whether it is a DC value (dc 1) or why not.
proc eg::char::held_point {results name ports levels vdd} {
    variable held_references
    variable held_agreement_mv
    variable held_closure_pct
    variable held_marker_tolerance

    if {![dict exists $results $name]} {
        error "held point $name is not in the log"
    }
    set point [dict create dc 1 causes {} agreement_mv "" closure_pct "" currents {} \
        ground_currents {}]

    # every current as the ground reference reads it, for comparison only
    if {[dict exists $results $name ground vectors]} {
        foreach port $ports {
            set vector v_[held_node $port]#branch
            if {[dict exists $results $name ground vectors $vector]} {
                dict set point ground_currents $port [expr {-[dict get $results $name ground vectors $vector]}]
            }
        }
    }

    set solved {}
    foreach {reference factor} $held_references {
        if {![dict exists $results $name $reference]} {
            error "held point $name has no solve at the $reference reference"
        }
        set vectors [dict get $results $name $reference vectors]
        if {![dict exists $vectors marker]} {
            dict lappend point causes "no operating point at the $reference reference"
        } elseif {abs([dict get $vectors marker] - 1.0) > $held_marker_tolerance} {
            dict lappend point causes [format "the %s reference is no DC solution (marker %.6g V)" \
                $reference [dict get $vectors marker]]
        } else {
            lappend solved $reference
        }
    }
    if {[llength $solved] < [llength [dict keys $held_references]]} {
        dict set point dc 0
        return $point
    }

    # agreement of every node, shift removed
    set nodes {}
    foreach reference $solved {
        set shift [reference_shift $reference $vdd]
        set names {}
        dict for {vector value} [dict get $results $name $reference vectors] {
            if {[string match *#branch $vector] || [string match @* $vector] || $vector eq "marker"} {
                continue
            }
            lappend names $vector
            dict lappend nodes $vector [expr {$value - $shift}]
        }
        if {![info exists first_names]} {
            set first_names [lsort $names]
        } elseif {[lsort $names] ne $first_names} {
            error "held point $name: the $reference reference prints other nodes than the first"
        }
    }
    set spread 0.0
    set worst ""
    dict for {node values} $nodes {
        set range [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        if {$range > $spread} {
            set spread $range
            set worst $node
        }
    }
    dict set point agreement_mv [expr {1000.0 * $spread}]
    if {1000.0 * $spread > $held_agreement_mv} {
        dict set point dc 0
        dict lappend point causes [format "the references disagree by %.4g mV at %s" [expr {1000.0 * $spread}] $worst]
    }

    # currents into the cell, each at its nearest reference
    set total 0.0
    foreach port $ports {
        set reference [nearest_reference [dict get $levels $port] $vdd]
        set vector v_[held_node $port]#branch
        if {![dict exists $results $name $reference vectors $vector]} {
            error "held point $name: no current $vector at the $reference reference"
        }
        set current [expr {-[dict get $results $name $reference vectors $vector]}]
        dict set point currents $port $current
        set total [expr {$total + $current}]
    }
    set output [dict get $point currents Y]
    if {$output == 0.0} {
        dict set point dc 0
        dict lappend point causes "the output current is 0, so KCL closure is undefined"
        return $point
    }
    set closure [expr {100.0 * $total / abs($output)}]
    dict set point closure_pct $closure
    if {abs($closure) > $held_closure_pct} {
        dict set point dc 0
        dict lappend point causes [format "KCL closes to %.3g%% of the output current" $closure]
    }
    return $point
}

# Figures of a monitor point: rails counted from the cell into VGND and VNB
# and from VPWR and VPB into the cell, the net current as the output sees it
proc eg::char::monitor_figures {point sense junctions vdd} {
    variable held_gmin
    set currents [dict get $point currents]
    set ground [expr {-[dict get $currents VGND]}]
    set nb     [expr {-[dict get $currents VNB]}]
    set pwr    [dict get $currents VPWR]
    set pb     [dict get $currents VPB]
    if {$sense eq "n"} {
        set dut  $ground
        set net  [dict get $currents Y]
        set rleak_top [expr {$ground + $nb}]
        set rleak_bottom [expr {$pwr + $pb}]
        set rest [expr {abs($nb) + abs($pwr) + abs($pb)}]
    } else {
        set dut  $pwr
        set net  [expr {-[dict get $currents Y]}]
        set rleak_top [expr {$pwr + $pb}]
        set rleak_bottom [expr {$ground + $nb}]
        set rest [expr {abs($pb) + abs($ground) + abs($nb)}]
    }
    set figures [dict create i_vgnd $ground i_vnb $nb i_vpwr $pwr i_vpb $pb i_net $net dut $dut]
    foreach port {A C1 C0} {
        if {[dict exists $currents $port]} {
            dict set figures i_[string tolower $port] [dict get $currents $port]
        }
    }
    foreach {name top bottom} [list rleak $rleak_top $rleak_bottom share $dut $net rdut $dut $rest \
            gmin_pct [expr {100.0 * $junctions * $held_gmin * $vdd / 2.0}] $dut] {
        if {$bottom == 0.0} {
            error "$name: division by a current of 0"
        }
        dict set figures $name [expr {$top / $bottom}]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# session
# ------------------------------------------------------------------------------

# Writes the deck into the folder, runs ngspice there and returns its
# printed output. Notes and errors go to a file of their own, because they
# would otherwise break into printed lines, and an error stops the bench.
proc eg::char::run_session {folder name text} {
    write_file [file join $folder $name.sp] $text
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp < /dev/null > $name.log 2> $name.err} message]
    cd $here
    if {$status} {
        error "ngspice stopped on $name.sp: $message"
    }
    foreach file [list $name.err $name.log] {
        set number 0
        foreach line [split [read_file [file join $folder $file]] \n] {
            incr number
            if {[regexp {^\s*Error\M} $line] || [regexp {^\s*meas .* failed!$} $line]} {
                error "$name.sp: line $number of $file: $line"
            }
        }
    }
    return [read_file [file join $folder $name.log]]
}
