# ------------------------------------------------------------------------------
# deck.tcl          ngspice deck of one corner
# ------------------------------------------------------------------------------

namespace eval eg::char {
    variable start_ns     0.1
    variable leakage_gmin 1e-15

    # settling time after each input ramp: a floor for each deck plus this
    # many ns for each pF of load per unit of drive. eg_lkmon_inv_lvtpu_1 at
    # ss ended at 99.0% of its rail with 120 at the largest load, and the
    # four-chain eg_lkmon_inv_s3_1 at ss at 98.9% with a floor of 1 ns at the
    # lightest load, short of the 1% that the measures ask.
    variable settle_ns    {"" 2.0 dlycfg 1.0}
    variable settle_ns_pf 160.0

    # the transient runs on past the last window, so that a find at its end holds
    variable tail_ns      0.05

    # largest time step; ngspice would otherwise take the print step
    variable longest_step_ps 20.0
}

# ------------------------------------------------------------------------------
# fixtures
# ------------------------------------------------------------------------------

# One fixture per arc side state, per input pin without an arc and per input
# state for leakage. Every fixture has its own supply, so that the supply
# charge of each arc is read apart. The arcs of a pin with several are
# tagged w0, w1 and so on ahead of the side state.
proc eg::char::fixtures {descriptions} {
    set fixtures {}
    foreach description $descriptions {
        set cell [dict get $description cell]
        set related {}
        foreach arc [dict get $description arcs] {
            set index 0
            foreach state [dict get $arc states] {
                lappend fixtures [dict create kind arc cell $cell \
                    pin [dict get $arc related] sense [dict get $arc sense] \
                    state $state tag [dict get $arc tag]s$index drive [dict get $description drive]]
                incr index
            }
            lappend related [dict get $arc related]
        }

        # a pin without an arc is swung with the others at the first arc's
        # first side state and its related pin low
        set first [lindex [dict get $description arcs] 0]
        set base [dict merge [dict create [dict get $first related] 0] \
            [lindex [dict get $first states] 0]]
        foreach pin [dict get $description inputs] {
            if {$pin in $related} { continue }
            lappend fixtures [dict create kind pin cell $cell pin $pin \
                state [dict remove $base $pin] tag pin drive [dict get $description drive]]
        }

        foreach state [input_states [dict get $description inputs]] {
            lappend fixtures [dict create kind leakage cell $cell state $state \
                tag [join [dict values $state] ""] drive [dict get $description drive]]
        }
    }
    return $fixtures
}

proc eg::char::fixture_lines {number fixture description} {
    variable power_pins
    variable grounds
    set supply vdd$number
    set nodes {}
    foreach port [dict get $description ports] {
        if {$port in $grounds} {
            lappend nodes 0
        } elseif {$port in $power_pins} {
            lappend nodes $supply
        } elseif {$port eq [dict get $description output]} {
            lappend nodes y$number
        } elseif {[dict get $fixture kind] ne "leakage" && $port eq [dict get $fixture pin]} {
            lappend nodes in$number
        } elseif {[dict get $fixture state $port]} {
            lappend nodes hi
        } else {
            lappend nodes 0
        }
    }

    set lines [list "* [dict get $fixture cell] [dict get $fixture kind] [dict get $fixture tag]"]
    lappend lines "Vdd$number $supply 0 {vdd}"
    if {[dict get $fixture kind] ne "leakage"} {
        lappend lines "Vin$number in$number 0 pwl(0 {vdd} {t0} {vdd} {t0+ramp_fall} 0 {t1} 0 {t1+ramp_rise} {vdd} {t2} {vdd} {t2+ramp_fall} 0)"
        lappend lines "C$number y$number 0 {load_d[dict get $fixture drive]}"
    }
    lappend lines "X$number [join $nodes] [dict get $fixture cell]"
    return $lines
}

# ------------------------------------------------------------------------------
# points
# ------------------------------------------------------------------------------

# settling floor in ns of the deck that a cell description runs in
proc eg::char::settle_floor {description} {
    variable settle_ns
    set deck [expr {[dict exists $description deck] ? [dict get $description deck] : ""}]
    if {![dict exists $settle_ns $deck]} {
        error "no settling floor for the deck \"$deck\""
    }
    return [dict get $settle_ns $deck]
}

proc eg::char::ramp_ns {slew thresholds edge} {
    set swing [expr {([dict get $thresholds slew_upper_threshold_pct_$edge] \
        - [dict get $thresholds slew_lower_threshold_pct_$edge]) / 100.0}]
    return [expr {$slew * [dict get $thresholds slew_derate_from_library] / $swing}]
}

# Times of one table point, in ns. The input starts high and falls once
# before the two measured edges, so that the stack nodes start as they do in
# a running ring rather than at their DC levels.
proc eg::char::point_times {slew loads drives thresholds floor} {
    variable start_ns
    variable settle_ns_pf
    set heaviest 0.0
    foreach drive $drives {
        set heaviest [expr {max($heaviest, [dict get $loads $drive] / $drive)}]
    }
    set half [expr {$floor + $settle_ns_pf * $heaviest}]
    set rise [ramp_ns $slew $thresholds rise]
    set fall [ramp_ns $slew $thresholds fall]
    set t0 $start_ns
    set t1 [expr {$t0 + $fall + $half}]
    set t2 [expr {$t1 + $rise + $half}]
    set stop [expr {$t2 + $fall + $half}]
    return [dict create half $half t0 $t0 t1 $t1 t2 $t2 stop $stop rise $rise fall $fall]
}

proc eg::char::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# measures of one fixture at one point: a list of {meas-line label}
proc eg::char::point_measures {number fixture times vdd thresholds i j} {
    set name [dict get $fixture cell]/[dict get $fixture pin]/[dict get $fixture tag]
    set t1 [format %.6gn [dict get $times t1]]
    set t2 [format %.6gn [dict get $times t2]]
    set stop [format %.6gn [dict get $times stop]]
    set measures {}

    foreach input {rise fall} from [list $t1 $t2] to [list $t2 $stop] {
        lappend measures [list "integ i(Vin$number) from=$from to=$to" \
            $name/input_${input}_charge/$i/$j]
        if {[dict get $fixture kind] ne "arc"} { continue }

        set output [expr {[dict get $fixture sense] eq "negative_unate" ? [opposite $input] : $input}]
        set in_level [expr {$vdd * [dict get $thresholds input_threshold_pct_$input] / 100.0}]
        set out_level [expr {$vdd * [dict get $thresholds output_threshold_pct_$output] / 100.0}]
        set low [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$output] / 100.0}]
        set high [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$output] / 100.0}]
        foreach level {in_level out_level low high} {
            set $level [format %.6g [set $level]]
        }
        if {$output eq "fall"} {
            lassign [list $high $low] low high
        }
        lappend measures \
            [list "trig v(in$number) val=$in_level td=$from $input=1 targ v(y$number) val=$out_level td=$from $output=1" \
                $name/cell_$output/$i/$j] \
            [list "trig v(y$number) val=$low td=$from $output=1 targ v(y$number) val=$high td=$from $output=1" \
                $name/${output}_transition/$i/$j] \
            [list "integ i(Vdd$number) from=$from to=$to" $name/${output}_supply_charge/$i/$j] \
            [list "find v(y$number) at=$to" $name/${output}_end_voltage/$i/$j]
    }
    return $measures
}

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

# title, models, netlists and the fixtures of the kinds asked
proc eg::char::deck_circuit {key descriptions fixtures kinds drives thresholds} {
    variable start_ns
    set corner [corner $key]
    set vdd [dict get $corner vdd]
    set by_cell {}
    foreach description $descriptions {
        dict set by_cell [dict get $description cell] $description
    }

    set lines [list "egleakmon characterisation at [dict get $corner name]"]
    lappend lines ".lib [model_library] [dict get $corner process]"
    foreach description $descriptions {
        lappend lines ".include [dict get $description netlist]"
    }
    lappend lines ".temp [dict get $corner temp]" \
        ".param vdd=$vdd slew=0.01n half=1n t0=${start_ns}n"
    set ramp_rise [ramp_ns 1.0 $thresholds rise]
    set ramp_fall [ramp_ns 1.0 $thresholds fall]
    lappend lines ".param ramp_rise={slew*$ramp_rise} ramp_fall={slew*$ramp_fall}" \
        ".param t1={t0+ramp_fall+half} t2={t1+ramp_rise+half}" \
        ".option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16"
    foreach drive $drives {
        lappend lines ".param load_d$drive=1f"
    }
    lappend lines "Vhi hi 0 {vdd}" ""

    set number 0
    foreach fixture $fixtures {
        incr number
        if {[dict get $fixture kind] ni $kinds} { continue }
        lappend lines {*}[fixture_lines $number $fixture [dict get $by_cell [dict get $fixture cell]]] ""
    }
    return $lines
}

proc eg::char::deck_drives {descriptions} {
    set drives {}
    foreach description $descriptions {
        set drive [dict get $description drive]
        if {$drive ni $drives} { lappend drives $drive }
    }
    return [lsort -integer $drives]
}

# A transient deck over the given table points ({i j} pairs) with the
# fixtures of the given kinds. Returns its text and the labels that its run
# must print.
proc eg::char::transient_deck {key descriptions indices thresholds kinds points} {
    variable tail_ns
    variable longest_step_ps
    set vdd [dict get [corner $key] vdd]
    set fixtures [fixtures $descriptions]
    set drives [deck_drives $descriptions]
    set lines [deck_circuit $key $descriptions $fixtures $kinds $drives $thresholds]

    lappend lines .control "set num_threads=1"
    set labels {}
    set measure 0
    set slews [dict get $indices [lindex $drives 0] slews]
    set floor [settle_floor [lindex $descriptions 0]]
    foreach point $points {
        lassign $point i j
        set slew [lindex $slews $i]
        set loads {}
        foreach drive $drives {
            dict set loads $drive [lindex [dict get $indices $drive loads] $j]
        }
        set times [point_times $slew $loads $drives $thresholds $floor]
        lappend lines "* point $i $j" "alterparam slew=${slew}n" \
            "alterparam half=[format %.6g [dict get $times half]]n"
        foreach drive $drives {
            lappend lines "alterparam load_d$drive=[dict get $loads $drive]p"
        }
        set step [expr {min($longest_step_ps, max(1.0, $slew * 1000.0 / 5.0))}]
        lappend lines reset "tran 1p [format %.6g [expr {[dict get $times stop] + $tail_ns}]]n 0 [format %.3g $step]p"
        set echoes {}
        set number 0
        foreach fixture $fixtures {
            incr number
            if {[dict get $fixture kind] ni $kinds} { continue }
            foreach item [point_measures $number $fixture $times $vdd $thresholds $i $j] {
                lassign $item text label
                incr measure
                lappend lines "meas tran m$measure $text"
                lappend echoes "echo \"$label = \$&m$measure\""
                lappend labels $label m$measure
            }
        }
        lappend lines {*}$echoes
    }
    lappend lines "echo \"run/complete = 1\"" quit .endc .end
    lappend labels run/complete ""
    return [dict create text [join $lines \n]\n labels $labels fixtures $fixtures]
}

# The arcs at every table point. The pin and leakage fixtures go to decks of
# their own, because here they would only slow every time step.
proc eg::char::deck {key descriptions indices thresholds} {
    set drives [deck_drives $descriptions]
    set points {}
    for {set i 0} {$i < [llength [dict get $indices [lindex $drives 0] slews]]} {incr i} {
        for {set j 0} {$j < [llength [dict get $indices [lindex $drives 0] loads]]} {incr j} {
            lappend points [list $i $j]
        }
    }
    return [transient_deck $key $descriptions $indices $thresholds {arc} $points]
}

# pins without an arc, at the one point whose input charge gives capacitance
proc eg::char::pin_deck {key descriptions indices thresholds} {
    variable capacitance_point
    return [transient_deck $key $descriptions $indices $thresholds {pin} [list $capacitance_point]]
}

# The operating-point deck of the leakage of every input state, with the
# same fixture numbers as the transient deck.
proc eg::char::leakage_deck {key descriptions thresholds} {
    variable leakage_gmin
    set vdd [dict get [corner $key] vdd]
    set fixtures [fixtures $descriptions]
    set lines [deck_circuit $key $descriptions $fixtures {leakage} [deck_drives $descriptions] $thresholds]

    lappend lines .control "set num_threads=1" "option gmin=$leakage_gmin" op
    set labels {}
    set measure 0
    set number 0
    foreach fixture $fixtures {
        incr number
        if {[dict get $fixture kind] ne "leakage"} { continue }
        incr measure
        set label [dict get $fixture cell]/leakage/[dict get $fixture tag]/power
        lappend lines "let m$measure = -$vdd * i(Vdd$number)" "echo \"$label = \$&m$measure\""
        lappend labels $label m$measure
    }
    lappend lines "echo \"run/complete = 1\"" quit .endc .end
    lappend labels run/complete ""
    return [dict create text [join $lines \n]\n labels $labels fixtures $fixtures]
}
