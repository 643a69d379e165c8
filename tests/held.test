# ------------------------------------------------------------------------------
# held.test         held-output decks, references and DC judgement
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root char]
package require egchar
source [file join $root char bench.tcl]

set vdd 1.8
set ports {A C1 C0 VGND VNB VPB VPWR Y}

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

# A solved point: nodes at the ground reference, each reference shifting
# them, and the currents into the cell at each port (the same at every
# reference unless a reference's own currents are given).
proc solved_point {name nodes currents {own {}} {moved {}}} {
    global vdd
    set results {}
    foreach {reference factor} $eg::char::held_references {
        set vectors [dict create marker 1.0]
        dict for {node value} $nodes {
            dict set vectors $node [expr {$value + $factor * $vdd}]
        }
        if {[dict exists $moved $reference]} {
            dict for {node change} [dict get $moved $reference] {
                dict set vectors $node [expr {[dict get $vectors $node] + $change}]
            }
        }
        set here $currents
        if {[dict exists $own $reference]} {
            set here [dict merge $here [dict get $own $reference]]
        }
        dict for {port current} $here {
            dict set vectors v_[string tolower $port]#branch [expr {-$current}]
        }
        dict set results $name $reference vectors $vectors
    }
    return $results
}

set nodes [dict create xfix.p1 1.79 xfix.n1 0.9 a 1.8 y 0.9]

# n sense: 40 fA into VGND, 1 fA into VNB, 2 fA from VPWR, 1 fA from VPB,
# so 38 fA leave the output node into the cell
set balanced [dict create A 0.0 C1 0.0 C0 0.0 VGND -40e-15 VNB -1e-15 VPB 1e-15 VPWR 2e-15 Y 38e-15]
set levels [eg::char::monitor_levels n $vdd]

# ------------------------------------------------------------------------------
# levels and references
# ------------------------------------------------------------------------------

test held-1.1 {n and p levels of the monitor cell, offset towards less drive} -body {
    list [eg::char::monitor_levels n 1.8 0.01] [eg::char::monitor_levels p 1.8 0.01]
} -result [list {VGND 0.0 VNB 0.0 VPB 1.8 VPWR 1.8 Y 0.9 A 1.8 C1 0.0 C0 -0.01} \
    {VGND 0.0 VNB 0.0 VPB 1.8 VPWR 1.8 Y 0.9 A 0.0 C1 1.81 C0 1.8}]

test held-1.2 {a sense other than n or p fails} -body {
    eg::char::monitor_levels q 1.8
} -returnCodes error -match glob -result {unknown sense "q"*}

test held-1.3 {each level reads at the reference nearest 0 V} -body {
    lmap level {0.0 -0.01 1.8 1.81 0.9 0.95 0.85} { eg::char::nearest_reference $level 1.8 }
} -result {ground ground supply supply output output output}

test held-1.4 {a level halfway between two references takes the first} -body {
    list [eg::char::nearest_reference 0.45 1.8] [eg::char::nearest_reference 1.35 1.8]
} -result {ground supply}

test held-1.5 {the deck solves each point at three references, each after a reset} -body {
    set points [list [dict create name n_s2 temp 25 levels $levels]]
    set text [eg::char::held_deck "Held output" {} eg_lkmon_inv_1 $ports $points 1.8]
    list [regexp -all {\nreset\n} $text] [regexp -all {\nop\n} $text] \
        [regexp {held begin n_s2 supply\"?\n} $text] \
        [regexp {temp=25\nalter v_a = 0\n(alter [^\n]+\n){3}alter v_vnb = -1.8\nalter v_vpb = 0\nalter v_vpwr = 0\nalter v_y = -0.9} $text]
} -result {3 3 1 1}

test held-1.6 {a point without a level for a port fails} -body {
    set points [list [dict create name n_s2 temp 25 levels [dict remove $levels VPB]]]
    eg::char::held_deck "Held output" {} eg_lkmon_inv_1 $ports $points 1.8
} -returnCodes error -result {point n_s2 gives no level for VPB of eg_lkmon_inv_1}

# ------------------------------------------------------------------------------
# log
# ------------------------------------------------------------------------------

test held-2.1 {vectors of each solve are read by point and reference} -body {
    set text "noise\nheld begin n_s2 ground\nmarker = 1.000000e+00\nv_y#branch = -3.8e-14\nheld end n_s2 ground\n"
    eg::char::held_results $text
} -result {n_s2 {ground {vectors {marker 1.0 v_y#branch -3.8e-14}}}}

test held-2.2 {a solve without its end fails} -body {
    eg::char::held_results "held begin n_s2 ground\nmarker = 1.0\n"
} -returnCodes error -result {held point n_s2 ground has no end; the session stopped}

test held-2.3 {a garbled value fails} -body {
    eg::char::held_results "held begin n_s2 ground\nmarker = 1.0x\nheld end n_s2 ground\n"
} -returnCodes error -match glob -result {garbled value of marker in held point n_s2 ground*}

test held-2.4 {a vector printed twice in one solve fails} -body {
    eg::char::held_results "held begin n_s2 ground\nmarker = 1.0\nmarker = 1.0\nheld end n_s2 ground\n"
} -returnCodes error -match glob -result {marker is printed twice*}

test held-2.5 {an end without its begin fails} -body {
    eg::char::held_results "held end n_s2 ground\n"
} -returnCodes error -match glob -result {held point n_s2 ground ends without its begin*}

# ------------------------------------------------------------------------------
# judgement
# ------------------------------------------------------------------------------

test held-3.1 {three references that agree and close KCL give a DC value} -body {
    set point [eg::char::held_point [solved_point n_s2 $nodes $balanced] n_s2 $ports $levels $vdd]
    list [dict get $point dc] [dict get $point agreement_mv] [format %.3g [dict get $point closure_pct]]
} -result {1 0.0 0}

test held-3.2 {a node 1.001 mV off at one reference is no DC value, 0.999 mV is} -body {
    set off [eg::char::held_point [solved_point n_s2 $nodes $balanced {} {output {xfix.p1 0.001001}}] \
        n_s2 $ports $levels $vdd]
    set near [eg::char::held_point [solved_point n_s2 $nodes $balanced {} {supply {xfix.p1 -0.000999}}] \
        n_s2 $ports $levels $vdd]
    list [dict get $off dc] [dict get $off causes] [dict get $near dc]
} -result {0 {{the references disagree by 1.001 mV at xfix.p1}} 1}

test held-3.3 {KCL just past 1% of the output current is no DC value, just inside is} -body {
    set past [dict replace $balanced Y [expr {38e-15 / (1.0 - 0.0101)}]]
    set inside [dict replace $balanced Y [expr {38e-15 / (1.0 - 0.0099)}]]
    set one [eg::char::held_point [solved_point n_s2 $nodes $past] n_s2 $ports $levels $vdd]
    set two [eg::char::held_point [solved_point n_s2 $nodes $inside] n_s2 $ports $levels $vdd]
    list [dict get $one dc] [dict get $two dc]
} -result {0 1}

test held-3.4 {a marker off its DC value at any reference is no DC value} -body {
    set results [solved_point n_s2 $nodes $balanced]
    dict set results n_s2 supply vectors marker [expr {1.0 - 2e-6}]
    set point [eg::char::held_point $results n_s2 $ports $levels $vdd]
    list [dict get $point dc] [dict get $point causes]
} -result {0 {{the supply reference is no DC solution (marker 0.999998 V)}}}

test held-3.5 {a solve that printed nothing is no DC value} -body {
    set results [solved_point n_s2 $nodes $balanced]
    dict set results n_s2 ground vectors {}
    dict get [eg::char::held_point $results n_s2 $ports $levels $vdd] causes
} -result {{no operating point at the ground reference}}

test held-3.6 {each current comes from the reference nearest its node, in either order} -body {
    set supply_low  [solved_point n_s2 $nodes $balanced {ground {VPWR 9e-15} supply {VGND -7e-15}}]
    set supply_high [solved_point n_s2 $nodes $balanced {ground {VGND -7e-15} supply {VPWR 9e-15}}]
    set one [eg::char::held_point $supply_low n_s2 $ports $levels $vdd]
    set two [eg::char::held_point $supply_high n_s2 $ports $levels $vdd]
    list [dict get $one currents VPWR] [dict get $one currents VGND] \
        [dict get $two currents VPWR] [dict get $two currents VGND] [dict get $one ground_currents VPWR]
} -result {2e-15 -4e-14 9e-15 -7e-15 9e-15}

test held-3.7 {a point missing from the log fails} -body {
    eg::char::held_point [solved_point n_s2 $nodes $balanced] p_s2 $ports $levels $vdd
} -returnCodes error -result {held point p_s2 is not in the log}

test held-3.8 {a reference missing from the log fails} -body {
    set results [solved_point n_s2 $nodes $balanced]
    dict unset results n_s2 output
    eg::char::held_point $results n_s2 $ports $levels $vdd
} -returnCodes error -result {held point n_s2 has no solve at the output reference}

test held-3.9 {a missing branch current fails} -body {
    set results [solved_point n_s2 $nodes $balanced]
    dict unset results n_s2 ground vectors v_vnb#branch
    eg::char::held_point $results n_s2 $ports $levels $vdd
} -returnCodes error -result {held point n_s2: no current v_vnb#branch at the ground reference}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

# r_leak,n = 41 / 3, s = 40 / 38, r_dut = 40 / 4, gmin = 100 x 5 x 1e-22 x 0.9 / 40e-15
test held-4.1 {n-sense figures from the currents, by hand} -body {
    set point [eg::char::held_point [solved_point n_s2 $nodes $balanced] n_s2 $ports $levels $vdd]
    set figures [eg::char::monitor_figures $point n 5 $vdd]
    lmap name {rleak share rdut gmin_pct i_net} { format %.6g [dict get $figures $name] }
} -result {13.6667 1.05263 10 1.125e-06 3.8e-14}

# p sense: 3 fA from VPWR, 2 fA from VPB, 0.5 fA into VGND and VNB each, so
# 4 fA enter the output node; r_leak,p = 5 / 1, s = 3 / 4, r_dut = 3 / 3
test held-4.2 {p-sense figures from the currents, by hand} -body {
    set currents [dict create A 0.0 C1 0.0 C0 0.0 VGND -0.5e-15 VNB -0.5e-15 VPB 2e-15 VPWR 3e-15 Y -4e-15]
    set p_levels [eg::char::monitor_levels p $vdd]
    set point [eg::char::held_point [solved_point p_s2 $nodes $currents] p_s2 $ports $p_levels $vdd]
    set figures [eg::char::monitor_figures $point p 9 $vdd]
    lmap name {rleak share rdut i_net} { format %.6g [dict get $figures $name] }
} -result {5 0.75 1 4e-15}

test held-4.3 {a figure over a current of 0 fails} -body {
    set currents [dict replace $balanced VPWR 0.0 VPB 0.0 Y 41e-15]
    set point [eg::char::held_point [solved_point n_s2 $nodes $currents] n_s2 $ports $levels $vdd]
    eg::char::monitor_figures $point n 5 $vdd
} -returnCodes error -result {rleak: division by a current of 0}

test held-4.4 {a point without a DC value prints its cause under every figure} -body {
    set point [dict create dc 0 causes {{no operating point at the ground reference}} \
        agreement_mv "" closure_pct "" currents {}]
    eg::char::point_lines n_s2_at_m40 $point n 5 $vdd {rleak gmin_pct}
} -result {{dc_n_s2_at_m40 = 0} {node_agreement_mv_n_s2_at_m40 no DC value: no operating point at the ground reference} {kcl_closure_pct_n_s2_at_m40 no DC value: no operating point at the ground reference} {rleak_n_s2_at_m40 no DC value: no operating point at the ground reference} {gmin_pct_n_at_m40 no DC value: no operating point at the ground reference}}

test held-4.5 {a garbled chain figure fails} -body {
    eg::char::line_value {{tleak_n_s2 = 0.11} {c_out_n_s2 = 6e-15fF}} c_out_n_s2
} -returnCodes error -result {garbled figure: c_out_n_s2 = 6e-15fF}

test held-4.6 {a chain figure not printed reads as missing} -body {
    eg::char::line_value {{tleak_n_s2 = 0.11}} tleak_p_s2
} -result {}

# ------------------------------------------------------------------------------
# p-side currents against the devices' own
# ------------------------------------------------------------------------------

# junction -5.47e-17 A (bulk to diffusion), GIDL 2.02e-17 A: the bulk gives
# 5.47e-17 + 2.02e-17 = 7.49e-17 A into the cell
set devices [dict create i_vpwr 7.006e-17 header_id 7.006e-17 i_vpb 7.49e-17 p_junction -5.47e-17 p_gidl 2.02e-17]

test held-6.1 {source currents equal to the devices' own pass} -body {
    set result [eg::char::device_check $devices]
    list [format %.3g [dict get $result bulk]] [dict get $result supply_difference] \
        [format %.2g [dict get $result bulk_difference]]
} -result {7.49e-17 0.0 0}

test held-6.2 {I(VPWR) 2.01% above or below the header's drain current fails} -body {
    set high [catch {eg::char::device_check [dict replace $devices i_vpwr [expr {7.006e-17 * 1.0201}]]} one]
    set low [catch {eg::char::device_check [dict replace $devices i_vpwr [expr {7.006e-17 * 0.9799}]]} two]
    set inside [catch {eg::char::device_check [dict replace $devices i_vpwr [expr {7.006e-17 * 1.0199}]]}]
    list $high $low $inside $one
} -result {1 1 0 {p sense: the i_vpwr 7.147e-17 and the header drain current 7.006e-17 differ by +2.0%}}

test held-6.3 {I(VPB) just past 2% of the bulk current fails} -body {
    eg::char::device_check [dict replace $devices i_vpb [expr {7.49e-17 * 1.0201}]]
} -returnCodes error -match glob -result {p sense: the i_vpb * and the p junction and GIDL current 7.49e-17 differ by +2.0%}

test held-6.4 {GIDL counted with the junction's sign misses by far} -body {
    eg::char::device_check [dict replace $devices p_gidl -2.02e-17]
} -returnCodes error -match glob -result {*differ by +117.1%}

test held-6.5 {a reading of the other sign fails} -body {
    eg::char::device_check [dict replace $devices i_vpwr -7.006e-17]
} -returnCodes error -result {i_vpwr -7.006e-17 A and header drain current 7.006e-17 A differ in sign or vanish}

test held-6.6 {a missing device current fails} -body {
    eg::char::device_check [dict remove $devices p_gidl]
} -returnCodes error -result {no figure p_gidl}

test held-6.7 {the header and the p devices are read off the extracted netlist} -body {
    set text ".subckt eg_test A C1 C0 VGND VNB VPB VPWR Y\nX0 n1 A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nX1 p1 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nX2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18\n.ends\n"
    lmap device [eg::char::p_devices $text eg_test] { list [dict get $device name] [dict get $device gate] }
} -result {{x0 A} {x1 C1}}

test held-6.8 {a cell without p devices fails} -body {
    eg::char::p_devices ".subckt eg_test A Y\nX2 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18\n.ends\n" eg_test
} -returnCodes error -result {no p device in the extracted eg_test}

# ------------------------------------------------------------------------------
# two off hvt pfets in series
# ------------------------------------------------------------------------------

# The pair alone has a DC value down to 0 C. From -10 C its references part
# by more than 1 mV on the floating middle node, and from -20 C Newton fails
# at one reference or another, as in the monitor cells' cold points.
test held-7.1 {the hvt pair has a DC value at 25 C and 0 C and none from -10 C down} -body {
    set pair_ports {VPWR C1 VPB Y}
    set pair_levels [dict create VPWR 1.8 C1 1.8 VPB 1.8 Y 0.9]
    set points [lmap celsius {25 0 -10 -20 -40} {
        dict create name pair_at_$celsius temp $celsius levels $pair_levels
    }]
    set folder [file join $root build test held]
    file delete -force $folder
    file mkdir $folder
    file copy [eg::char::spice_init] [file join $folder .spiceinit]
    set includes [list ".lib [eg::char::model_library] tt" ".include [file join $root tests cases hvt_pair.spice]"]
    set text [eg::char::held_deck "Two off hvt pfets in series" $includes hvt_pair $pair_ports $points 1.8]
    set results [eg::char::held_results [eg::char::run_session $folder hvt_pair $text]]
    lmap point $points {
        dict get [eg::char::held_point $results [dict get $point name] $pair_ports $pair_levels 1.8] dc
    }
} -result {1 1 0 0 0}

# ------------------------------------------------------------------------------
# gmin share against the rail current
# ------------------------------------------------------------------------------

# p sense at tt 0 C, 1e-22 S and 1e-25 S: the rails take 8.0919e-22 A more
# at the bench's gmin, 1.155e-3% of the header's 7.00624e-17 A
set gmin_rails [dict create printed_pct 1.156e-3 rail_bench 1.3688372e-16 \
    rail_lower [expr {1.3688372e-16 - 8.0919e-22}] dut 7.00624e-17]

proc rail_change {share} {
    expr {$share / 100.0 * 7.00624e-17}
}

test held-8.1 {a printed share that the rail current bears out passes} -body {
    set result [eg::char::gmin_check $gmin_rails]
    list [format %.4g [dict get $result measured]] [format %.2f [expr {100.0 * [dict get $result difference]}]]
} -result {0.001155 -0.09}

test held-8.2 {a rail change just past 20% above or below the printed share fails} -body {
    set outcomes {}
    foreach factor {1.2001 1.1999 0.7999 0.8001} {
        set figures [dict replace $gmin_rails rail_lower \
            [expr {1.3688372e-16 - [rail_change [expr {1.156e-3 * $factor}]]}]]
        lappend outcomes [catch {eg::char::gmin_check $figures}]
    }
    set outcomes
} -result {1 0 1 0}

test held-8.3 {a share printed twice too large, as with a doubled junction count, fails} -body {
    eg::char::gmin_check [dict replace $gmin_rails printed_pct 2.312e-3]
} -returnCodes error -result {p sense: the rail-current share 0.001155 and the printed share 0.002312 differ by -50.0%}

test held-8.4 {a rail current that does not fall with gmin fails} -body {
    eg::char::gmin_check [dict replace $gmin_rails rail_lower 1.3688372e-16]
} -returnCodes error -result {the p-side rail current does not fall with gmin (change 0 A)}

test held-8.5 {a missing or garbled figure fails} -body {
    list [catch {eg::char::gmin_check [dict remove $gmin_rails rail_lower]} one] $one \
        [catch {eg::char::gmin_check [dict replace $gmin_rails printed_pct 1.2e-3x]} two] $two
} -result {1 {no figure rail_lower} 1 {printed_pct is 1.2e-3x, not a number}}

test held-8.6 {a share or header current that is not positive fails} -body {
    eg::char::gmin_check [dict replace $gmin_rails dut -7.00624e-17]
} -returnCodes error -result {the printed share 0.001156% and the header current -7.006e-17 A must be positive}

# ------------------------------------------------------------------------------
# gmin counts
# ------------------------------------------------------------------------------

# drains and sources off the rails in a CDL, by the sense of their device
proc off_rail_terminals {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set counts {n 0 p 0}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {[Xx]*} [lindex $words 0]]} { continue }
        set sense [expr {[string match *pfet* [lindex $words 5]] ? "p" : "n"}]
        foreach net [list [lindex $words 1] [lindex $words 3]] {
            if {$net ni {VPWR VGND}} {
                dict incr counts $sense
            }
        }
    }
    return $counts
}

test held-9.1 {the gmin counts are the off-rail drains and sources of each CDL} -body {
    set wrong {}
    foreach {stack info} [concat $eg::char::held_stacks $eg::char::held_variants] {
        set counts [off_rail_terminals [file join $root cells [dict get $info cell].cdl]]
        foreach sense {n p} {
            if {[dict get $counts $sense] != [dict get $info $sense]} {
                lappend wrong "$stack $sense: [dict get $info $sense] listed, [dict get $counts $sense] in the CDL"
            }
        }
    }
    set wrong
} -result {}

# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------

test held-5.1 {the bench outside signoff fails} -body {
    set environment [array get env]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set status [catch {exec tclsh [file join $root char bench.tcl] leakage 2>@1} message]
    array set env $environment
    list $status $message
} -result {1 {bench.tcl: SIGNOFF_DIR is not set; the bench runs under signoff
child process exited abnormally}}

cleanupTests
