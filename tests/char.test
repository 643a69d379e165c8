# ------------------------------------------------------------------------------
# char.test         characteriser: measures, tables, Liberty and Verilog
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root char]
package require egchar

set cases [file join $root tests cases]
set work [file join $root build test char]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc case_text {name} {
    global cases
    return [eg::char::read_file [file join $cases $name]]
}

proc expect_labels {names} {
    set labels {}
    foreach name $names { lappend labels $name "" }
    return $labels
}

set labels [expect_labels {inv/A/s0/cell_fall/0/0 inv/A/s0/cell_rise/0/0 run/complete}]

# a 3 by 3 table rising by 1 a slew step and 10 a load step
set grid [dict create index_1 {0.01 0.1 1.0} index_2 {0.001 0.01 0.1} \
    rows {{0 10 20} {1 11 21} {2 12 22}}]

# The output of the two-input test cell follows A whatever B is, and its arc
# has no when, so both states of B are side states.
dict set eg::char::cells eg_test_side2 {drive 1 output Y function !A arcs {{A negative_unate ""}}}
set side2 [eg::char::describe eg_test_side2 [file join $cases char_two_inputs.spice]]
set kit [eg::char::kit_liberty tt]
set thresholds [eg::char::kit_thresholds $kit]
set indices [dict create 1 [eg::char::kit_indices 1 $kit]]

# Measures for every label of the test cell's deck: side state B=0 (s0)
# and B=1 (s1) get the delays given, and transitions a tenth of them.
proc synthetic {first second} {
    global side2 indices thresholds
    set deck [eg::char::deck tt [list $side2] $indices $thresholds]
    set pins [eg::char::pin_deck tt [list $side2] $indices $thresholds]
    set leakage [eg::char::leakage_deck tt [list $side2] $thresholds]
    set values {}
    foreach {label name} [concat [dict get $deck labels] [dict get $pins labels] [dict get $leakage labels]] {
        set parts [split $label /]
        set quantity [lindex $parts 3]
        set state [lindex $parts 2]
        set delay [expr {$state eq "s0" ? $first : $second}]
        switch -glob -- $quantity {
            cell_*          { set value $delay }
            *_transition    { set value [expr {$delay / 10.0}] }
            rise_end_voltage { set value 1.8 }
            fall_end_voltage { set value 0.0 }
            *_supply_charge { set value -1e-14 }
            input_rise_charge { set value -2e-15 }
            input_fall_charge { set value 2e-15 }
            default         { set value 1e-12 }
        }
        dict set values $label $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# measure lines
# ------------------------------------------------------------------------------

test char-1.1 {a clean measure file is read} -body {
    dict get [eg::char::read_measures [case_text measures_good.txt] $labels] inv/A/s0/cell_rise/0/0
} -result 2.3e-10

test char-1.2 {a garbled value fails} -body {
    eg::char::read_measures [case_text measures_garbled.txt] $labels
} -returnCodes error -match glob -result {garbled measure inv/A/s0/cell_rise/0/0 at line 3*}

test char-1.3 {a missing point fails with its name} -body {
    eg::char::read_measures [case_text measures_missing.txt] $labels
} -returnCodes error -result {measure inv/A/s0/cell_rise/0/0 is missing}

test char-1.4 {an empty value, as ngspice echoes a failed measure, fails} -body {
    eg::char::read_measures [case_text measures_empty_value.txt] $labels
} -returnCodes error -match glob -result {garbled measure inv/A/s0/cell_rise/0/0*}

test char-1.5 {a failed measure is named by its label} -body {
    eg::char::read_measures [case_text measures_failed.txt] \
        {inv/A/s0/cell_fall/0/0 m1 inv/A/s0/cell_rise/0/0 m2 run/complete ""}
} -returnCodes error -match glob -result {measure inv/A/s0/cell_rise/0/0 failed*}

test char-1.6 {a measure printed twice fails} -body {
    eg::char::read_measures [case_text measures_twice.txt] $labels
} -returnCodes error -match glob -result {measure inv/A/s0/cell_rise/0/0 printed twice*}

test char-1.7 {an empty log fails on its first label} -body {
    eg::char::read_measures "" $labels
} -returnCodes error -result {measure inv/A/s0/cell_fall/0/0 is missing}

test char-1.8 {an ngspice error line fails} -body {
    eg::char::read_measures "Error: no such vector m3\n[case_text measures_good.txt]" $labels
} -returnCodes error -match glob -result {ngspice error at line 1*}

# ------------------------------------------------------------------------------
# table limits
# ------------------------------------------------------------------------------

test char-2.1 {a corner point of the table is read} -body {
    list [eg::char::table_value $grid 0.01 0.001] [eg::char::table_value $grid 1.0 0.1]
} -result {0.0 22.0}

test char-2.2 {a point between grid points is interpolated} -body {
    format %.6f [eg::char::table_value $grid 0.055 0.0055]
} -result 5.500000

test char-2.3 {a slew just under the table fails} -body {
    eg::char::table_value $grid 0.00999 0.01
} -returnCodes error -match glob -result {input slew 0.00999 lies outside the table*}

test char-2.4 {a slew just over the table fails} -body {
    eg::char::table_value $grid 1.00001 0.01
} -returnCodes error -match glob -result {input slew 1.00001 lies outside the table*}

test char-2.5 {a load just under the table fails} -body {
    eg::char::table_value $grid 0.1 0.00099
} -returnCodes error -match glob -result {load 0.00099 lies outside the table*}

test char-2.6 {a load just over the table fails} -body {
    eg::char::table_value $grid 0.1 0.10001
} -returnCodes error -match glob -result {load 0.10001 lies outside the table*}

# ------------------------------------------------------------------------------
# slowest side state
# ------------------------------------------------------------------------------

test char-3.1 {the greater delay is picked when it comes second} -body {
    eg::char::slowest {1.0e-10 2.0e-10}
} -result 1

test char-3.2 {the greater delay is picked when it comes first} -body {
    eg::char::slowest {2.0e-10 1.0e-10}
} -result 0

test char-3.3 {no delays fail} -body {
    eg::char::slowest {}
} -returnCodes error -result {no delays to pick the slowest from}

test char-3.4 {an arc with no when has both states of the other pin} -body {
    dict get [lindex [dict get $side2 arcs] 0] states
} -result {{B 0} {B 1}}

proc describe_as {function arcs} {
    global cases
    set saved [dict get $eg::char::cells eg_test_side2]
    dict set eg::char::cells eg_test_side2 function $function
    dict set eg::char::cells eg_test_side2 arcs $arcs
    set status [catch {eg::char::describe eg_test_side2 [file join $cases char_two_inputs.spice]} result]
    dict set eg::char::cells eg_test_side2 $saved
    return -code $status $result
}

test char-3.8 {a NAND arc with no when keeps the state that lets A through} -body {
    lmap arc [dict get [describe_as {!(A&B)} {{A negative_unate ""} {B negative_unate ""}}] arcs] {
        dict get $arc states
    }
} -result {{{B 1}} {{A 1}}}

test char-3.9 {a NOR arc keeps the state with the other pin low} -body {
    dict get [lindex [dict get [describe_as {!(A|B)} {{A negative_unate ""}}] arcs] 0] states
} -result {{B 0}}

test char-3.10 {a when that allows only a holding state fails} -body {
    describe_as {!(A&B)} {{A negative_unate !B}}
} -returnCodes error -match glob -result {eg_test_side2: no input state that the when "!B" allows lets pin A switch the output}

test char-3.5 {the table takes the slower state, second state slower} -body {
    set tables [eg::char::cell_tables $side2 [synthetic 1e-10 3e-10] $indices tt $thresholds]
    set arc [dict get [lindex [dict get $tables arcs] 0] tables]
    list [lindex [dict get $arc cell_fall] 2 3] [lindex [dict get $arc fall_transition] 2 3]
} -result {0.3 0.03}

test char-3.6 {the table takes the slower state, first state slower} -body {
    set tables [eg::char::cell_tables $side2 [synthetic 3e-10 1e-10] $indices tt $thresholds]
    set arc [dict get [lindex [dict get $tables arcs] 0] tables]
    list [lindex [dict get $arc cell_rise] 4 1] [lindex [dict get $arc rise_transition] 4 1]
} -result {0.3 0.03}

test char-3.7 {an output short of its rail at the end of a window fails} -body {
    set values [synthetic 1e-10 3e-10]
    dict set values eg_test_side2/A/s1/rise_end_voltage/5/6 1.7
    eg::char::cell_tables $side2 $values $indices tt $thresholds
} -returnCodes error -match glob -result {eg_test_side2 A s1 point 5 6: the output ends at 1.7 V*}

# ------------------------------------------------------------------------------
# cells, kit indices and expressions
# ------------------------------------------------------------------------------

test char-4.1 {a netlist without VNB fails} -body {
    eg::char::describe eg_lkmon_inv_1 [file join $cases char_no_vnb.spice]
} -returnCodes error -match glob -result {eg_lkmon_inv_1: port VNB is missing*}

test char-4.2 {a cell unknown to the characteriser fails} -body {
    eg::char::describe nokit_inv_1
} -returnCodes error -match glob -result {unknown cell "nokit_inv_1"*}

test char-4.3 {a missing netlist fails} -body {
    eg::char::describe eg_lkmon_inv_1 [file join $work absent.spice]
} -returnCodes error -match glob -result {*absent.spice not found}

test char-4.4 {a kit Liberty without the inverter fails} -body {
    eg::char::kit_indices 1 [file join $cases kit_liberty_no_inv.lib]
} -returnCodes error -match glob -result {*holds no cell sky130_fd_sc_hd__inv_1}

test char-4.5 {a kit table that is not 7 by 7 fails} -body {
    eg::char::kit_indices 1 [file join $cases kit_liberty_6x7.lib]
} -returnCodes error -match glob -result {*is not 7 by 7}

test char-4.6 {a kit Liberty header without a threshold fails} -body {
    eg::char::kit_thresholds [file join $cases kit_liberty_no_inv.lib]
} -returnCodes error -match glob -result {*no input_threshold_pct_rise in the library header}

test char-4.7 {the kit thresholds are 50, 20 and 80 percent} -body {
    dict values $thresholds
} -result {50.0 50.0 50.0 50.0 1.0 20.0 20.0 80.0 80.0}

test char-4.8 {the kit slews run from 0.01 to 1.5 ns} -body {
    set slews [dict get $indices 1 slews]
    list [llength $slews] [lindex $slews 0] [lindex $slews end]
} -result {7 0.01 1.5}

# the schematic's .subckt line stands in for the extracted one, which has the same ports
test char-4.9 {the monitor's arc has one side state} -body {
    dict get [lindex [dict get [eg::char::describe eg_lkmon_inv_1 \
        [file join $root cells eg_lkmon_inv_1.cdl]] arcs] 0] states
} -result {{C1 0 C0 1}}

test char-4.10 {an expression with a foreign operator fails} -body {
    eg::char::evaluate {A*B} {A 1 B 1}
} -returnCodes error -match glob -result {cannot read "\*"*}

test char-4.11 {an expression naming an unknown pin fails} -body {
    eg::char::evaluate {A&D} {A 1 B 1}
} -returnCodes error -match glob -result {*names D, which has no value}

test char-4.12 {an unknown corner fails} -body {
    eg::char::corner ff
} -returnCodes error -match glob -result {unknown corner "ff"*}

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

proc deck_counts {text} {
    list [regexp -all -line {^tran } $text] [regexp -all -line {^set num_threads=1$} $text] \
        [regexp -all -line {^op$} $text] [regexp -all -line {^option gmin=1e-15$} $text] \
        [regexp -all -line {^X\d+ } $text]
}

test char-5.1 {one transient for each of the 49 points, one thread, no op, the two arc fixtures} -body {
    deck_counts [dict get [eg::char::deck tt [list $side2] $indices $thresholds] text]
} -result {49 1 0 0 2}

test char-5.7 {the pin deck has one transient at the capacitance point and the pin fixture} -body {
    set text [dict get [eg::char::pin_deck tt [list $side2] $indices $thresholds] text]
    list {*}[deck_counts $text] [regexp -all -line {^\* point 3 3$} $text] \
        [regexp -all -line {^echo "eg_test_side2/B/pin/input_(rise|fall)_charge/3/3 = } $text]
} -result {1 1 0 0 1 1 2}

test char-5.5 {the leakage deck has one op at gmin 1e-15, one thread, a fixture each input state} -body {
    deck_counts [dict get [eg::char::leakage_deck tt [list $side2] $thresholds] text]
} -result {0 1 1 1 4}

proc unechoed {deck} {
    set text [dict get $deck text]
    set missing {}
    foreach {label name} [dict get $deck labels] {
        if {[regexp -all -line "^echo \"[string map {/ /} $label] = " $text] != 1} {
            lappend missing $label
        }
    }
    return $missing
}

test char-5.2 {each label of the three decks is echoed exactly once} -body {
    list [unechoed [eg::char::deck tt [list $side2] $indices $thresholds]] \
        [unechoed [eg::char::pin_deck tt [list $side2] $indices $thresholds]] \
        [unechoed [eg::char::leakage_deck tt [list $side2] $thresholds]]
} -result {{} {} {}}

test char-5.6 {a leakage fixture keeps its number from the full fixture list} -body {
    regexp -all -inline -line {^Vdd\d+ } [dict get [eg::char::leakage_deck tt [list $side2] $thresholds] text]
} -result {{Vdd4 } {Vdd5 } {Vdd6 } {Vdd7 }}

test char-5.3 {the deck holds the corner's models, temperature and supply} -body {
    set text [dict get [eg::char::deck ss [list $side2] $indices $thresholds] text]
    list [regexp -line {^\.lib \S+sky130\.lib\.spice ss$} $text] [regexp -line {^\.temp 100$} $text] \
        [regexp -line {^\.param vdd=1\.60 } $text]
} -result {1 1 1}

test char-5.4 {a 20 to 80 percent slew of 0.6 ns is a full ramp of 1 ns} -body {
    eg::char::ramp_ns 0.6 $thresholds rise
} -result 1.0

# ------------------------------------------------------------------------------
# Liberty written and read back
# ------------------------------------------------------------------------------

test char-6.1 {the written Liberty reads back with its figures} -body {
    set tables [eg::char::cell_tables $side2 [synthetic 1e-10 3e-10] $indices tt $thresholds]
    set text [join [list {*}[eg::char::liberty_header tt $thresholds tests/char.test] \
        {*}[eg::char::liberty_cell $tables 4.6] "\}"] \n]
    set library [eg::char::parse_liberty $text]
    set cell [eg::char::group $library cell eg_test_side2]
    set arc [eg::char::arc_tables $library eg_test_side2 A]
    list [eg::char::attribute $cell area] \
        [eg::char::attribute [eg::char::group $cell pin Y] function] \
        [lindex [dict get [dict get $arc cell_fall] rows] 6 6] \
        [eg::char::attribute [eg::char::group $cell pin B] capacitance] \
        [llength [eg::char::groups $cell leakage_power]] \
        [eg::char::attribute $library default_operating_conditions]
} -result {4.6000000 (!A) 0.3 0.0011111 4 tt_025C_1v80}

test char-6.2 {an unclosed group fails} -body {
    eg::char::parse_liberty [case_text liberty_unclosed.lib]
} -returnCodes error -result {Liberty text ends inside a group}

test char-6.3 {text after the library group fails} -body {
    eg::char::parse_liberty "library (x) \{ \}\ncell (y) \{ \}"
} -returnCodes error -result {Liberty text does not hold one library group}

test char-6.4 {a table with a short row fails} -body {
    eg::char::table [lindex [eg::char::parse_liberty {library (x) { cell_rise (t) {
        index_1 ("0.1, 0.2"); index_2 ("1, 2"); values ("1, 2", "3"); } }}] 3 0]
} -returnCodes error -match glob -result {a row of table cell_rise has 1 values for 2 loads}

test char-6.5 {each committed corner library reads back with the monitor cell} -body {
    lmap key {tt ss} {
        set library [eg::char::parse_liberty [eg::char::read_file \
            [file join $root lib [eg::char::library_name $key].lib]]]
        eg::char::attribute [eg::char::group $library cell eg_lkmon_inv_1] area
    }
} -result {8.7584000 8.7584000}

# ------------------------------------------------------------------------------
# chain point and Verilog
# ------------------------------------------------------------------------------

# cell_rise 2, cell_fall 1, transitions 0.05 and 0.04 everywhere
proc flat {value} {
    return [dict create index_1 {0.01 1.5} index_2 {0.0005 0.2} rows [list [list $value $value] [list $value $value]]]
}

test char-7.1 {the chain point gives each edge its own table} -body {
    set point [eg::char::chain_point [dict create cell_rise [flat 2.0] cell_fall [flat 1.0] \
        rise_transition [flat 0.05] fall_transition [flat 0.04]] 0.01]
    lmap name {tplh tphl rise_slew fall_slew} {format %.6f [dict get $point $name]}
} -result {2.000000 1.000000 0.050000 0.040000}

test char-7.2 {the rising edge reads its slew from the falling transition} -body {
    # cell_rise grows with slew, so a rise read at the rise transition would give 0.2
    set rising [dict create index_1 {0.01 1.5} index_2 {0.0005 0.2} rows {{0.0 0.0} {1.49 1.49}}]
    set point [eg::char::chain_point [dict create cell_rise $rising cell_fall [flat 1.0] \
        rise_transition [flat 0.2] fall_transition [flat 0.6]] 0.01]
    format %.3f [dict get $point tplh]
} -result 0.590

test char-7.3 {the Verilog model gains the Liberty delays of the chain} -body {
    set library [eg::char::parse_liberty [eg::char::read_file \
        [file join $root lib [eg::char::library_name tt].lib]]]
    set body [eg::char::read_file [file join $root cells eg_lkmon_inv_1.v]]
    set model [eg::char::verilog_model eg_lkmon_inv_1 $body $library tests/char.test]
    regexp -line {^\s*if \(!C1 && C0\) \(A => Y\) = \([0-9.]+, [0-9.]+\);$} $model
} -result 1

test char-7.4 {a body without endmodule fails} -body {
    set library [eg::char::parse_liberty [eg::char::read_file \
        [file join $root lib [eg::char::library_name tt].lib]]]
    eg::char::verilog_model eg_lkmon_inv_1 "// banner\nmodule eg_lkmon_inv_1 ();\n" $library tests/char.test
} -returnCodes error -result {the body of eg_lkmon_inv_1 has no endmodule}

test char-7.5 {the committed Verilog model is the one the committed tt Liberty gives} -body {
    set library [eg::char::parse_liberty [eg::char::read_file \
        [file join $root lib [eg::char::library_name tt].lib]]]
    set body [eg::char::read_file [file join $root cells eg_lkmon_inv_1.v]]
    expr {[eg::char::verilog_model eg_lkmon_inv_1 $body $library char/run.tcl]
        eq [eg::char::read_file [file join $root verilog eg_lkmon_inv_1.v]]}
} -result 1

# ------------------------------------------------------------------------------
# standard bench against the Liberty
# ------------------------------------------------------------------------------

set bench_names {eg_lkmon_inv_1_tplh_ps eg_lkmon_inv_1_tphl_ps eg_lkmon_inv_1_in_slew_fall_ps eg_lkmon_inv_1_in_slew_rise_ps}
set tt_text [eg::char::read_file [file join $root lib [eg::char::library_name tt].lib]]

proc ratio_error {figures text} {
    if {[catch {eg::char::ratio_check $figures [eg::char::parse_liberty $text] eg_lkmon_inv_1} message]} {
        return [expr {[string match "*tp ratio*differ by*" $message] ? "caught" : $message}]
    }
    return [format %.3f [dict get $message difference]]
}

test char-8.1 {the recorded bench figures agree with the committed tt Liberty} -body {
    set figures [eg::char::bench_figures [case_text standard_tt.txt] $bench_names]
    ratio_error $figures $tt_text
} -match regexp -result {^[-+]?0\.0\d\d$}

test char-8.2 {a Liberty with cell_rise and cell_fall exchanged is caught} -body {
    set figures [eg::char::bench_figures [case_text standard_tt.txt] $bench_names]
    ratio_error $figures [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $tt_text]
} -result caught

test char-8.3 {bench slews read against the wrong edge are caught} -body {
    set figures [eg::char::bench_figures [case_text standard_tt.txt] $bench_names]
    set fall [dict get $figures eg_lkmon_inv_1_in_slew_fall_ps]
    dict set figures eg_lkmon_inv_1_in_slew_fall_ps [dict get $figures eg_lkmon_inv_1_in_slew_rise_ps]
    dict set figures eg_lkmon_inv_1_in_slew_rise_ps $fall
    ratio_error $figures $tt_text
} -result caught

test char-8.4 {a bench tpLH twice as long is caught} -body {
    set figures [eg::char::bench_figures [case_text standard_tt.txt] $bench_names]
    dict set figures eg_lkmon_inv_1_tplh_ps [expr {2 * [dict get $figures eg_lkmon_inv_1_tplh_ps]}]
    ratio_error $figures $tt_text
} -result caught

test char-8.5 {a bench figure that is missing fails} -body {
    eg::char::bench_figures "eg_lkmon_inv_1_tplh_ps = 217.8\n" $bench_names
} -returnCodes error -result {the bench printed 0 lines for eg_lkmon_inv_1_tphl_ps, not one}

test char-8.6 {a bench figure that is not a number fails} -body {
    eg::char::bench_figures "eg_lkmon_inv_1_tplh_ps = \n" {eg_lkmon_inv_1_tplh_ps}
} -returnCodes error -result {the bench printed "" for eg_lkmon_inv_1_tplh_ps}

test char-8.7 {a bench slew outside the tables fails} -body {
    set figures [eg::char::bench_figures [case_text standard_tt.txt] $bench_names]
    dict set figures eg_lkmon_inv_1_in_slew_fall_ps 1600.0
    eg::char::ratio_check $figures [eg::char::parse_liberty $tt_text] eg_lkmon_inv_1
} -returnCodes error -match glob -result {input slew 1.6 lies outside the table*}

# ------------------------------------------------------------------------------
# enable bench against the NAND's Liberty
# ------------------------------------------------------------------------------

set enable_names {roen_tplh_ps roen_tphl_ps roen_in_slew_fall_ps roen_in_slew_rise_ps}

proc delay_error {figures text} {
    if {[catch {eg::char::delay_check $figures [eg::char::parse_liberty $text] \
            eg_roen_nand2_1 eg_lkmon_inv_1} message]} {
        return [expr {[string match "*differ by*" $message] ? "caught" : $message}]
    }
    return ok
}

# the bench's delays scaled so that they lie the given share off the tables'
proc scaled {figures text share} {
    set result [eg::char::delay_check $figures [eg::char::parse_liberty $text] \
        eg_roen_nand2_1 eg_lkmon_inv_1]
    foreach edge {tplh tphl} {
        dict set figures roen_${edge}_ps [expr {(1.0 + $share) * [dict get $result $edge liberty]}]
    }
    return $figures
}

test char-10.1 {the recorded enable bench agrees with the committed tt Liberty} -body {
    delay_error [eg::char::bench_figures [case_text enable_tt.txt] $enable_names] $tt_text
} -result ok

test char-10.2 {delays 24% long and 24% short pass, 26% long and 26% short are caught} -body {
    set figures [eg::char::bench_figures [case_text enable_tt.txt] $enable_names]
    lmap share {0.24 -0.24 0.26 -0.26} {delay_error [scaled $figures $tt_text $share] $tt_text}
} -result {ok ok caught caught}

test char-10.3 {a bench tpHL twice as long is caught} -body {
    set figures [eg::char::bench_figures [case_text enable_tt.txt] $enable_names]
    dict set figures roen_tphl_ps [expr {2 * [dict get $figures roen_tphl_ps]}]
    delay_error $figures $tt_text
} -result caught

test char-10.4 {a bench tpLH half as long is caught} -body {
    set figures [eg::char::bench_figures [case_text enable_tt.txt] $enable_names]
    dict set figures roen_tplh_ps [expr {0.5 * [dict get $figures roen_tplh_ps]}]
    delay_error $figures $tt_text
} -result caught

test char-10.5 {a Liberty without the load cell fails} -body {
    set figures [eg::char::bench_figures [case_text enable_tt.txt] $enable_names]
    eg::char::delay_check $figures [eg::char::parse_liberty $tt_text] eg_roen_nand2_1 nokit_inv_1
} -returnCodes error -match glob -result {*nokit_inv_1*}

test char-10.6 {an enable run without the NAND's slews fails} -body {
    eg::char::bench_figures "roen_tplh_ps = 210.0\nroen_tphl_ps = 200.0\n" $enable_names
} -returnCodes error -result {the bench printed 0 lines for roen_in_slew_fall_ps, not one}

# ------------------------------------------------------------------------------
# C1 and C0 capacitance against a hand calculation
# ------------------------------------------------------------------------------

# signoff does not swing C1 and C0, whose legal level is fixed. By hand, a
# pin is its gate's full oxide capacitance (epsrox 3.9, toxe 4.148 nm for
# nfet_01v8 and 4.23 nm for pfet_01v8_hvt) plus the wiring capacitors on its
# net in the extracted netlist of this layout (0.367 fF on C1, 0.227 fF on
# C0). The hand figure is an upper bound, because the channel charge goes
# away over part of the swing, so a figure within 25% below it passes.
proc oxide_ff {width length toxe_nm} {
    return [expr {3.9 * 8.854e-12 / ($toxe_nm * 1e-9) * $width * $length * 1e3}]
}

foreach {key} {tt ss} {
    test char-9.1-$key "C1 and C0 of the $key Liberty lie within 25% below the hand figure" -body {
        set library [eg::char::parse_liberty [eg::char::read_file \
            [file join $root lib [eg::char::library_name $key].lib]]]
        set cell [eg::char::group $library cell eg_lkmon_inv_1]
        set hand [dict create C1 [expr {[oxide_ff 1.00 0.15 4.23] + 0.367}] \
            C0 [expr {[oxide_ff 0.65 0.15 4.148] + 0.227}]]
        set outside {}
        foreach pin {C1 C0} {
            set liberty [expr {1000.0 * [eg::char::attribute [eg::char::group $cell pin $pin] capacitance]}]
            set share [expr {$liberty / [dict get $hand $pin]}]
            if {$share < 0.75 || $share > 1.0} {
                lappend outside [format "%s %.3f fF against %.3f fF" $pin $liberty [dict get $hand $pin]]
            }
        }
        set outside
    } -result {}
}

# ------------------------------------------------------------------------------
# reference cells
# ------------------------------------------------------------------------------

test char-11.1 {the kit's inverters are reference cells with one arc and one side state} -body {
    set description [eg::char::describe sky130_fd_sc_hd__inv_1 [file join $cases reference_inv_1.spice]]
    list [eg::char::reference_names] [eg::char::is_reference sky130_fd_sc_hd__inv_1] \
        [eg::char::is_reference eg_lkmon_inv_1] [dict get $description inputs] \
        [llength [dict get [lindex [dict get $description arcs] 0] states]]
} -result {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2} 1 0 A 1}

test char-11.2 {reference cells stay out of the library's cell list} -body {
    lmap cell [eg::char::reference_names] {expr {$cell in [eg::char::cell_names]}}
} -result {0 0}

test char-11.3 {two macros whose names share a prefix are read apart} -body {
    set text [case_text char_macros.lef]
    lmap name {nokit_inv_1 nokit_inv_12} {format %.4f [eg::char::macro_area $text $name char_macros.lef]}
} -result {3.7536 10.0096}

test char-11.4 {a macro missing from the LEF fails} -body {
    eg::char::macro_area [case_text char_macros.lef] nokit_inv_2 char_macros.lef
} -returnCodes error -result {char_macros.lef holds no macro nokit_inv_2}

test char-11.5 {a macro without SIZE fails} -body {
    eg::char::macro_area "MACRO nokit_inv_1\n  CLASS CORE ;\nEND nokit_inv_1\n" nokit_inv_1 case.lef
} -returnCodes error -result {case.lef: macro nokit_inv_1 has no SIZE line}

test char-11.6 {a macro without END fails} -body {
    eg::char::macro_area "MACRO nokit_inv_1\n  SIZE 1.38 BY 2.72 ;\n" nokit_inv_1 case.lef
} -returnCodes error -result {case.lef: macro nokit_inv_1 has no END line}

# ------------------------------------------------------------------------------
# reference leakage against the cell alone
# ------------------------------------------------------------------------------

set reference_ss [eg::char::parse_liberty [case_text reference_inv_1_ss.lib]]
set leakage_names {leakage_a_low_nw leakage_a_high_nw}

proc leakage_error {figures {library ""}} {
    global reference_ss
    if {$library eq ""} { set library $reference_ss }
    if {[catch {eg::char::leakage_check $figures $library sky130_fd_sc_hd__inv_1} message]} {
        return [expr {[string match "*differ by*" $message] ? "caught" : $message}]
    }
    return ok
}

proc leakage_scaled {low high} {
    global reference_ss
    return [dict create \
        leakage_a_low_nw [expr {$low * [eg::char::state_leakage $reference_ss sky130_fd_sc_hd__inv_1 !A]}] \
        leakage_a_high_nw [expr {$high * [eg::char::state_leakage $reference_ss sky130_fd_sc_hd__inv_1 A]}]]
}

test char-12.1 {the recorded run of the cell alone agrees with the reference Liberty} -body {
    leakage_error [eg::char::bench_figures [case_text kit_leakage_ss.txt] $leakage_names]
} -result ok

test char-12.2 {figures 4.8% off pass and 5.2% off are caught, in both directions} -body {
    lmap {low high} {1.048 1.0 0.952 1.0 1.0 1.048 1.0 0.952 1.052 1.0 0.948 1.0 1.0 1.052 1.0 0.948} {
        leakage_error [leakage_scaled [expr {1.0 / $low}] [expr {1.0 / $high}]]
    }
} -result {ok ok ok ok caught caught caught caught}

test char-12.3 {a leakage twice or half as large is caught} -body {
    lmap {low high} {2.0 1.0 0.5 1.0 1.0 2.0 1.0 0.5} {leakage_error [leakage_scaled $low $high]}
} -result {caught caught caught caught}

test char-12.4 {the two input states exchanged are caught} -body {
    set figures [eg::char::bench_figures [case_text kit_leakage_ss.txt] $leakage_names]
    leakage_error [dict create leakage_a_low_nw [dict get $figures leakage_a_high_nw] \
        leakage_a_high_nw [dict get $figures leakage_a_low_nw]]
} -result caught

test char-12.5 {a missing state fails} -body {
    eg::char::bench_figures "leakage_a_low_nw = 0.0065\n" $leakage_names
} -returnCodes error -result {the bench printed 0 lines for leakage_a_high_nw, not one}

test char-12.6 {a garbled state fails} -body {
    eg::char::bench_figures "leakage_a_low_nw = 0.0065\nleakage_a_high_nw = nan(x)\n" $leakage_names
} -returnCodes error -result {the bench printed "nan(x)" for leakage_a_high_nw}

test char-12.7 {a leakage of zero fails} -body {
    leakage_error [dict create leakage_a_low_nw 0.0 leakage_a_high_nw 0.0038]
} -match glob -result {*leakage must be positive*}

test char-12.8 {a Liberty without the A low state fails} -body {
    set text [string map {{when : "!A";} {when : "B";}} [case_text reference_inv_1_ss.lib]]
    leakage_error [eg::char::bench_figures [case_text kit_leakage_ss.txt] $leakage_names] \
        [eg::char::parse_liberty $text]
} -result {sky130_fd_sc_hd__inv_1 has 0 leakage_power groups with when "!A", not one}

# ------------------------------------------------------------------------------
# tail bench
# ------------------------------------------------------------------------------

proc tail_case {cell} {
    return [eg::char::tail_figures [case_text tail_tt.txt] $cell]
}

test char-13.1 {the recorded tail run splits the chain's excess into load and tail} -body {
    set study [eg::char::tail_study [tail_case eg_lkmon_inv_1] [eg::char::parse_liberty $tt_text] eg_lkmon_inv_1]
    set product [expr {(1.0 + [dict get $study load_share]) * (1.0 + [dict get $study tail_share]) \
        * [dict get $study lump_ratio] / [dict get $study table_ratio]}]
    list [format %.3f [dict get $study load_share]] [format %.3f [dict get $study tail_share]] \
        [format %.4f [expr {$product - 1.0 - [dict get $study chain_over_table]}]]
} -result {0.082 -0.029 0.0000}

test char-13.2 {the lumped-load stage lies within 1% of the tables on both edges} -body {
    lmap cell $eg::char::tail_cells {
        set study [eg::char::tail_study [tail_case $cell] [eg::char::parse_liberty $tt_text] $cell]
        expr {abs([dict get $study lump_over_table_tplh]) < 0.01 && abs([dict get $study lump_over_table_tphl]) < 0.01}
    }
} -result {1 1 1 1}

test char-13.3 {a tail run that misses a figure fails} -body {
    set text [regsub -line {^eg_lkmon_inv_1_lump_tphl_ps = .*$} [case_text tail_tt.txt] ""]
    eg::char::tail_figures $text eg_lkmon_inv_1
} -returnCodes error -result {the bench printed 0 lines for eg_lkmon_inv_1_lump_tphl_ps, not one}

test char-13.4 {a garbled tail figure fails} -body {
    set text [regsub -line {^(eg_lkmon_inv_1_chain_tail_ps = ).*$} [case_text tail_tt.txt] {\1 6x2}]
    eg::char::tail_figures $text eg_lkmon_inv_1
} -returnCodes error -result {the bench printed "6x2" for eg_lkmon_inv_1_chain_tail_ps}

test char-13.5 {a negative tail, as a crossing found before its trigger gives, fails} -body {
    set text [regsub -line {^(eg_lkmon_inv_1_chain_tail_ps = ).*$} [case_text tail_tt.txt] {\1-9373.06}]
    eg::char::tail_figures $text eg_lkmon_inv_1
} -returnCodes error -result {eg_lkmon_inv_1: the tail bench printed -9373.06 for chain_tail_ps, which must be positive}

test char-13.6 {chain and ramp delays exchanged reverse the sign of the tail share} -body {
    set figures [tail_case eg_lkmon_inv_1]
    foreach edge {tplh tphl} {
        set chain [dict get $figures chain_${edge}_ps]
        dict set figures chain_${edge}_ps [dict get $figures ramp_${edge}_ps]
        dict set figures ramp_${edge}_ps $chain
    }
    set study [eg::char::tail_study $figures [eg::char::parse_liberty $tt_text] eg_lkmon_inv_1]
    format %.3f [dict get $study tail_share]
} -result 0.030

# ------------------------------------------------------------------------------
# bench figures from signoff's own run
# ------------------------------------------------------------------------------

test char-14.1 {the tt log of a bench is read from the spec folder} -setup {
    set spec [file join $work spec]
    file mkdir [file join $spec standard tt_025C_1v80]
    eg::char::write_file [file join $spec standard tt_025C_1v80 run.log] "eg_lkmon_inv_1_tp_ratio = 1.03\n"
} -body {
    eg::char::spec_log $spec standard tt
} -result "eg_lkmon_inv_1_tp_ratio = 1.03\n"

test char-14.2 {a spec folder without the bench's log fails} -body {
    eg::char::spec_log [file join $work spec] enable tt
} -returnCodes error -match glob -result {*enable/tt_025C_1v80/run.log not found}

test char-14.3 {the post script's log is read beside the run log} -setup {
    set spec [file join $work spec]
    file mkdir [file join $spec thermal ss_100C_1v60]
    eg::char::write_file [file join $spec thermal ss_100C_1v60 post.log] "ln_tleak_slope_n = -0.07\n"
} -body {
    list [eg::char::spec_log $spec thermal ss post.log] \
        [catch {eg::char::spec_log $spec thermal ss} message] [string match {*run.log not found} $message]
} -result [list "ln_tleak_slope_n = -0.07\n" 1 1]

# ------------------------------------------------------------------------------
# Liberty figures for the reports
# ------------------------------------------------------------------------------

test char-15.1 {a cell is cut out of a Liberty file and parsed alone} -body {
    set group [eg::char::cell_group_of_file [file join $cases reference_inv_1_ss.lib] sky130_fd_sc_hd__inv_1]
    list [lindex $group 1] [lindex $group 2] [eg::char::attribute $group area]
} -result {cell sky130_fd_sc_hd__inv_1 3.7536000}

test char-15.2 {a cell missing from the file fails} -body {
    eg::char::cell_group_of_file [file join $cases reference_inv_1_ss.lib] nokit_inv_1
} -returnCodes error -match glob -result {*reference_inv_1_ss.lib holds no cell nokit_inv_1}

test char-15.3 {a cell group that is never closed fails} -body {
    set path [file join $work unclosed.lib]
    eg::char::write_file $path "library (x) \{\n    cell (\"nokit_inv_1\") \{\n        area : 1.0;\n"
    eg::char::cell_group_of_file $path nokit_inv_1
} -returnCodes error -match glob -result {*the group of cell nokit_inv_1 is not closed}

test char-15.4 {the report figures take the first, last and middle points, and sum both edges} -body {
    set group [eg::char::cell_group_of_file [file join $cases reference_inv_1_ss.lib] sky130_fd_sc_hd__inv_1]
    set figures [eg::char::report_figures $group]
    set tables [eg::char::arc_tables [list group library x [list $group]] sky130_fd_sc_hd__inv_1 A]
    set rise [dict get $tables cell_rise rows]
    list [expr {[dict get $figures cell_rise_first] == [lindex $rise 0 0]}] \
        [expr {[dict get $figures cell_rise_last] == [lindex $rise 6 6]}] \
        [expr {[dict get $figures cycle_energy] == [dict get $figures rise_power] + [dict get $figures fall_power]}] \
        [dict get $figures leakage]
} -result {1 1 1 0.00517259}

test char-15.5 {a cell with two arcs from A fails} -body {
    set text [case_text reference_inv_1_ss.lib]
    set at [string first "            timing () \{" $text]
    set text [string replace $text $at $at "            timing () \{ related_pin : \"A\"; \}\n "]
    set path [file join $work two_arcs.lib]
    eg::char::write_file $path $text
    eg::char::report_figures [eg::char::cell_group_of_file $path sky130_fd_sc_hd__inv_1]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 has 2 timing and 1 internal_power groups from A, not one each}

# ------------------------------------------------------------------------------
# second methods of the leakage bench
# ------------------------------------------------------------------------------

# Figures of the size that the schematic probes give at tt: t_leak,n about
# 82 ms and t_leak,p about 0.7 s with about 8 fF on the output. Each current
# is set so that C x 0.9 V / I equals the t_leak, and each case moves one.
set leak_figures {
    tleak_n_s2      0.082    c_out_n_s2  8e-15  i_net_n_s2  8.780487804878e-14
    tleak_p_s2      0.70     c_out_p_s2  8e-15  i_net_p_s2  1.028571428571e-14
    dut_share_n_s2  0.45     share_n_s2  0.45
    dut_share_p_s2  0.32     share_p_s2  0.32
}

proc leak_with {args} {
    global leak_figures
    set figures $leak_figures
    foreach {name value} $args {
        dict set figures $name $value
    }
    return $figures
}

proc tleak_verdict {figures sense} {
    if {[catch {eg::char::tleak_check $figures $sense 1.80} message]} {
        return fail
    }
    return pass
}

proc share_verdict {figures sense} {
    if {[catch {eg::char::share_check $figures $sense} message]} {
        return fail
    }
    return pass
}

test char-16.1 {t_leak equal to C x VDD/2 / I passes in both senses} -body {
    list [format %.6f [dict get [eg::char::tleak_check $leak_figures n 1.80] ratio]] \
        [format %.6f [dict get [eg::char::tleak_check $leak_figures p 1.80] ratio]]
} -result {1.000000 1.000000}

test char-16.2 {a factor of 1.49 passes and 1.51 fails, each way} -body {
    lmap factor {1.49 1.51 0.6711 0.6622} {
        tleak_verdict [leak_with tleak_n_s2 [expr {0.082 * $factor}]] n
    }
} -result {pass fail pass fail}

test char-16.3 {a factor of 2 each way fails} -body {
    list [tleak_verdict [leak_with tleak_p_s2 1.40] p] [tleak_verdict [leak_with tleak_p_s2 0.35] p] \
        [tleak_verdict [leak_with c_out_n_s2 16e-15] n] [tleak_verdict [leak_with i_net_n_s2 1.756e-13] n]
} -result {fail fail fail fail}

# The n sense's t_leak read against the p sense's current and the other way.
test char-16.4 {the two senses exchanged fail} -body {
    list [tleak_verdict [leak_with tleak_n_s2 0.70 tleak_p_s2 0.082] n] \
        [tleak_verdict [leak_with tleak_n_s2 0.70 tleak_p_s2 0.082] p]
} -result {fail fail}

test char-16.5 {a missing, garbled, zero or negative figure fails} -body {
    list [tleak_verdict [dict remove $leak_figures i_net_n_s2] n] \
        [tleak_verdict [leak_with c_out_p_s2 8e-15fF] p] \
        [tleak_verdict [leak_with tleak_n_s2 0] n] \
        [tleak_verdict [leak_with i_net_p_s2 -1.028571428571e-14] p]
} -result {fail fail fail fail}

test char-16.6 {a sensitivity 24% from s passes and 26% fails, each way} -body {
    lmap value {0.558 0.567 0.342 0.333} {
        share_verdict [leak_with dut_share_n_s2 $value] n
    }
} -result {pass fail pass fail}

test char-16.7 {a sensitivity of twice or half s fails} -body {
    list [share_verdict [leak_with dut_share_p_s2 0.64] p] [share_verdict [leak_with dut_share_p_s2 0.16] p]
} -result {fail fail}

test char-16.8 {the two senses' sensitivities exchanged fail} -body {
    set figures [leak_with dut_share_n_s2 0.32 dut_share_p_s2 0.45]
    list [share_verdict $figures n] [share_verdict $figures p]
} -result {fail fail}

test char-16.9 {a missing or garbled share fails} -body {
    list [share_verdict [dict remove $leak_figures share_p_s2] p] \
        [share_verdict [leak_with dut_share_n_s2 nan] n] \
        [share_verdict [leak_with share_n_s2 -0.45] n]
} -result {fail fail fail}

test char-16.10 {a miss needs its pending row, and a kind that holds must not have one} -body {
    set pending "library:check:tleak_estimate   reason\nlibrary:check:other x\n"
    list [eg::char::pending_problems {tleak_estimate {{tt n}} sensitivity_share {}} $pending] \
        [llength [eg::char::pending_problems {tleak_estimate {} sensitivity_share {}} $pending]] \
        [eg::char::pending_problems {tleak_estimate {{tt n}} sensitivity_share {{ss p}}} $pending]
} -result {{} 1 {{sensitivity_share misses at ss p and has no pending row library:check:sensitivity_share}}}

test char-16.11 {a row whose key only starts with the kind does not count} -body {
    eg::char::pending_problems {tleak_estimate {{tt n}}} "library:check:tleak_estimate_old reason\n"
} -result {{tleak_estimate misses at tt n and has no pending row library:check:tleak_estimate}}

test char-16.12 {a meas line with its padding and trigger and target times is read} -body {
    eg::char::bench_figures "tleak_n_s2          =  1.120758e-01 targ=  2.477421e-01 trig=  1.356663e-01\ntleak_n_s2_vth_up   =  1.4e-01 targ=  3.2e-01 trig=  1.7e-01\n" {tleak_n_s2}
} -result {tleak_n_s2 0.1120758}

test char-16.13 {a meas line with anything else after the value fails} -body {
    eg::char::bench_figures "tleak_n_s2          =  1.120758e-01 targ=  2.477421e-01\n" {tleak_n_s2}
} -returnCodes error -result {the bench printed "1.120758e-01 targ=  2.477421e-01" for tleak_n_s2}

# The recorded runs: the p sense at tt misses both comparisons, and every
# other sense and corner holds.
test char-16.14 {the recorded leakage runs give the verdicts of their pending rows} -body {
    set names {}
    foreach sense {n p} {
        lappend names tleak_${sense}_s2 c_out_${sense}_s2 i_net_${sense}_s2 dut_share_${sense}_s2 share_${sense}_s2
    }
    set verdicts {}
    foreach {key vdd} {tt 1.80 ss 1.60} {
        set figures [eg::char::bench_figures [case_text leakage_$key.txt] $names]
        foreach sense {n p} {
            lappend verdicts $key$sense \
                [expr {[catch {eg::char::tleak_check $figures $sense $vdd}] ? "fail" : "pass"}] \
                [share_verdict $figures $sense]
        }
    }
    set verdicts
} -result {ttn pass pass ttp fail fail ssn pass pass ssp pass pass}

# ------------------------------------------------------------------------------
# second method of the thermal bench
# ------------------------------------------------------------------------------

set slope_figures {
    ln_tleak_slope_n  -0.0500  ln_tleak_slope2_n  -0.0500
    ln_tleak_slope_p  -0.0300  ln_tleak_slope2_p  -0.0300
}

proc slope_verdict {args} {
    global slope_figures
    set figures $slope_figures
    set sense [lindex $args end]
    foreach {name value} [lrange $args 0 end-1] {
        dict set figures $name $value
    }
    if {[catch {eg::char::slope_check $figures $sense}]} {
        return fail
    }
    return pass
}

test char-17.1 {equal slopes pass in both senses} -body {
    list [slope_verdict n] [slope_verdict p]
} -result {pass pass}

test char-17.2 {19% off passes and 21% off fails, each way and in either role} -body {
    list [slope_verdict ln_tleak_slope_n -0.0595 n] [slope_verdict ln_tleak_slope_n -0.0605 n] \
        [slope_verdict ln_tleak_slope_n -0.0405 n] [slope_verdict ln_tleak_slope_n -0.0395 n] \
        [slope_verdict ln_tleak_slope2_p -0.0252 p] [slope_verdict ln_tleak_slope2_p -0.0248 p]
} -result {pass fail pass fail pass fail}

test char-17.3 {a slope of the wrong sign or of zero fails} -body {
    list [slope_verdict ln_tleak_slope_n 0.05 n] [slope_verdict ln_tleak_slope2_p 0.03 p] \
        [slope_verdict ln_tleak_slope2_n 0.0 n]
} -result {fail fail fail}

test char-17.4 {the two senses exchanged fail} -body {
    list [slope_verdict ln_tleak_slope_n -0.0300 ln_tleak_slope_p -0.0500 n] \
        [slope_verdict ln_tleak_slope_n -0.0300 ln_tleak_slope_p -0.0500 p]
} -result {fail fail}

test char-17.5 {a missing or garbled slope fails} -body {
    set figures [dict remove $slope_figures ln_tleak_slope2_p]
    list [catch {eg::char::slope_check $figures p}] [slope_verdict ln_tleak_slope_n -0.05x n]
} -result {1 fail}

cleanupTests
