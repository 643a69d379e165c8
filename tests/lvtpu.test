# ------------------------------------------------------------------------------
# lvtpu.test        lvtpu p-sense chain and sensing-mode logic
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root char]
package require egchar
source [file join $root char bench.tcl]

set cases [file join $root tests cases]
set work [file join $root build test lvtpu]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc case {name} {
    global cases
    return [file join $cases $name.txt]
}

# bench lines from a DC log and a model output, at 1.80 V unless given
proc logic {dc model {vdd 1.8}} {
    return [eg::char::lvtpu_logic [eg::char::lvtpu_points [case $dc]] \
        [eg::char::lvtpu_model [case $model]] $vdd]
}

# the line of one figure or vector, by its name
proc named {lines name} {
    set found [lsearch -all -inline -regexp $lines "^${name}(:| |\$)"]
    if {[llength $found] != 1} {
        error "$name is on [llength $found] lines"
    }
    return [lindex $found 0]
}

# A key of one [[spec]] or [[bench]] entry of the project's configuration,
# unquoted, a list as its words
proc row_value {row key} {
    global root
    set text [eg::char::read_file [file join $root signoff egleakmon.toml]]
    foreach block [split [string map [list {[[spec]]} \x01 {[[bench]]} \x01] $text] \x01] {
        if {[regexp [format {name\s*=\s*"%s"} $row] $block]
                && [regexp [format {(?:^|\n)%s\s*=\s*(\[[^]]*\]|[^\n]*)} $key] $block -> value]} {
            return [string trim [string map {[ "" ] "" , " " \" ""} $value]]
        }
    }
    error "no $key for row $row"
}

# cell and the nets on A, C1, C0 and Y of each ring stage, by instance
proc ring_stages {} {
    global root
    set stages {}
    foreach {match cell name ports} [regexp -all -inline -line \
            {^\s*(\w+)\s+(stage\d+)\s*\((.*)\);} [eg::char::read_file [file join $root block eg_ring.v]]] {
        set stage [dict create cell $cell]
        foreach port {A Y} {
            regexp "\\.$port\\((\[^)]+)\\)" $ports -> net
            dict set stage $port $net
        }
        dict set stages $name $stage
    }
    return $stages
}

# cell, C1 and C0 of each role in the deck's chain
proc deck_chain {} {
    global root
    set chain {}
    foreach {match role c1 c0 cell} [regexp -all -inline -line \
            {^X(drive|sense|load)\s+\S+\s+(\S+)\s+(\S+)\s.*\s(\w+)\s*$} \
            [eg::char::read_file [file join $root benches lvtpu.sp]]] {
        dict set chain $role [list $cell $c1 $c0]
    }
    return $chain
}

# ------------------------------------------------------------------------------
# t_leak
# ------------------------------------------------------------------------------

test lvtpu-1.1 {a crossing gives t_leak from the DC start and with the ring history} -body {
    eg::char::lvtpu_chain [case lvtpu_ss_today]
} -result {{tleak_dc_p_lvtpu = 4.557602e-02} {tleak_p_lvtpu = 4.571582e-02}}

test lvtpu-1.2 {a stall gives no figure} -body {
    eg::char::lvtpu_chain [case lvtpu_tt_today]
} -result {{tleak_p_lvtpu stall: no crossing, the load at 1.7982 V and the sensing output at 0.647145 V after 20 s from the DC start}}

test lvtpu-1.3 {t_leak just past and just inside the row's 10 s is printed as read} -body {
    set maximum [row_value tleak_p_eg_lkmon_inv_lvtpu_1 max]
    set past [lindex [named [eg::char::lvtpu_chain [case lvtpu_chain_past_limit]] tleak_p_lvtpu] end]
    set inside [lindex [named [eg::char::lvtpu_chain [case lvtpu_chain_inside_limit]] tleak_p_lvtpu] end]
    list $past $inside [expr {$past > $maximum}] [expr {$inside <= $maximum}]
} -result {1.000010e+01 9.999990e+00 1 1}

test lvtpu-1.4 {a log without the t_leak line fails} -body {
    eg::char::lvtpu_chain [case lvtpu_chain_missing]
} -result {{tleak_dc_p_lvtpu = 4.557602e-02} {tleak_p_lvtpu fails: the log has no line for it}}

test lvtpu-1.5 {a t_leak with a unit after it fails} -body {
    eg::char::lvtpu_chain [case lvtpu_chain_garbled]
} -returnCodes error -result "garbled t_leak in [case lvtpu_chain_garbled]:\
    \"tleak_p_lvtpu       =  4.571582e-02s targ=  9.129185e-02 trig=  4.557603e-02\""

test lvtpu-1.6 {a t_leak printed twice fails} -body {
    eg::char::lvtpu_chain [case lvtpu_chain_twice]
} -returnCodes error -result "tleak_p_lvtpu printed twice in [case lvtpu_chain_twice]"

test lvtpu-1.7 {a t_leak beside a stall fails} -body {
    eg::char::lvtpu_chain [case lvtpu_chain_both]
} -returnCodes error -result "tleak_p_lvtpu has both a t_leak and a stall in [case lvtpu_chain_both]"

# ------------------------------------------------------------------------------
# cell levels against the model
# ------------------------------------------------------------------------------

test lvtpu-2.1 {outputs just below and just above VDD/2 against the model's 0 and 1} -body {
    logic lvtpu_dc_above_below lvtpu_model_library
} -result [list \
    {y_lvtpu_m00_a0 = 1.800000e+00} \
    {y_lvtpu_m00_a1 = 8.999990e-01} \
    {y_lvtpu_m11_a0 = 9.000010e-01} \
    {y_lvtpu_m11_a1 = 8.747187e-12} \
    {logic_lvtpu_m00_a0: cell 1, model 1, match} \
    {logic_lvtpu_m00_a1: cell 0, model 0, match} \
    {logic_lvtpu_m11_a0: cell 1, model 1, match} \
    {logic_lvtpu_m11_a1: cell 0, model 0, match} \
    {logic_mismatch_lvtpu = 0}]

test lvtpu-2.2 {the same outputs in the other order differ from the model, past the row's 0} -body {
    set lines [logic lvtpu_dc_below_above lvtpu_model_library]
    set count [lindex [named $lines logic_mismatch_lvtpu] end]
    list [named $lines logic_lvtpu_m00_a1] [named $lines logic_lvtpu_m11_a0] $count \
        [expr {$count > [row_value logic_sense_eg_lkmon_inv_lvtpu_1 max]}]
} -result {{logic_lvtpu_m00_a1: cell 1, model 0, mismatch} {logic_lvtpu_m11_a0: cell 0, model 1, mismatch} 2 1}

test lvtpu-2.3 {today's cell against today's model at both corners} -body {
    list [lrange [logic lvtpu_tt_today lvtpu_model_library] 4 end] \
        [lrange [logic lvtpu_ss_today lvtpu_model_library 1.6] 4 end]
} -result [list \
    [list {logic_lvtpu_m00_a0: cell 1, model 1, match} \
          {logic_lvtpu_m00_a1: cell 1, model 0, mismatch} \
          {logic_lvtpu_m11_a0: cell 0, model 1, mismatch} \
          {logic_lvtpu_m11_a1: cell 0, model 0, match} \
          {logic_mismatch_lvtpu = 2}] \
    [list {logic_lvtpu_m00_a0: cell 1, model 1, match} \
          {logic_lvtpu_m00_a1: cell 1, model 0, mismatch} \
          {logic_lvtpu_m11_a0: cell 1, model 1, match} \
          {logic_lvtpu_m11_a1: cell 0, model 0, match} \
          {logic_mismatch_lvtpu = 1}]]

test lvtpu-2.4 {an output exactly at VDD/2 has no level and no count} -body {
    set lines [logic lvtpu_dc_half lvtpu_model_library]
    list [named $lines y_lvtpu_m11_a0] [named $lines logic_lvtpu_m11_a0] [named $lines logic_mismatch_lvtpu]
} -result {{y_lvtpu_m11_a0 = 9.000000e-01} {logic_lvtpu_m11_a0: cell none, model 1, undecided} {logic_mismatch_lvtpu fails: Y at VDD/2 at m11_a0}}

test lvtpu-2.5 {a vector that is no DC solution has no output and no count} -body {
    set lines [logic lvtpu_dc_no_dc lvtpu_model_library]
    list [named $lines y_lvtpu_m11_a0] [named $lines logic_lvtpu_m11_a0] [named $lines logic_mismatch_lvtpu]
} -result {{y_lvtpu_m11_a0 no DC value: no DC solution (marker 0.0012 V)} {logic_lvtpu_m11_a0: cell none, model 1, undecided} {logic_mismatch_lvtpu fails: no DC value at m11_a0}}

test lvtpu-2.6 {a vector missing from the log has no output and no count} -body {
    set lines [logic lvtpu_dc_missing lvtpu_model_library]
    list [named $lines y_lvtpu_m11_a1] [named $lines logic_mismatch_lvtpu]
} -result {{y_lvtpu_m11_a1 no DC value: the log has no solve for it} {logic_mismatch_lvtpu fails: no DC value at m11_a1}}

test lvtpu-2.7 {a vector with no operating point printed has no output} -body {
    named [logic lvtpu_dc_no_op lvtpu_model_library] y_lvtpu_m00_a0
} -result {y_lvtpu_m00_a0 no DC value: no operating point}

test lvtpu-2.8 {a garbled output fails} -body {
    eg::char::lvtpu_points [case lvtpu_dc_garbled]
} -returnCodes error -result "garbled dc_y at DC vector m00_a1 (line 6 of [case lvtpu_dc_garbled]: dc_y = 1.8V)"

test lvtpu-2.9 {a log that stops inside a vector fails} -body {
    eg::char::lvtpu_points [case lvtpu_dc_unclosed]
} -returnCodes error -result "DC vector m11_a1 has no end in [case lvtpu_dc_unclosed]; the session stopped"

test lvtpu-2.10 {a model x gives no count} -body {
    set lines [logic lvtpu_dc_above_below lvtpu_model_x]
    list [named $lines logic_lvtpu_m11_a0] [named $lines logic_mismatch_lvtpu]
} -result {{logic_lvtpu_m11_a0: cell 1, model x, undecided} {logic_mismatch_lvtpu fails: model x at m11_a0}}

test lvtpu-2.11 {a model z gives no count} -body {
    named [logic lvtpu_dc_above_below lvtpu_model_z] logic_mismatch_lvtpu
} -result {logic_mismatch_lvtpu fails: model z at m00_a1}

test lvtpu-2.12 {a vector missing from the model's output gives no count} -body {
    set lines [logic lvtpu_dc_above_below lvtpu_model_missing]
    list [named $lines logic_lvtpu_m11_a1] [named $lines logic_mismatch_lvtpu]
} -result {{logic_lvtpu_m11_a1: cell 0, model none, undecided} {logic_mismatch_lvtpu fails: no model line at m11_a1}}

test lvtpu-2.13 {a garbled model line fails} -body {
    eg::char::lvtpu_model [case lvtpu_model_garbled]
} -returnCodes error -result "garbled model line 2 of [case lvtpu_model_garbled]: \"lvtpu m00 a1 Y 0 after 10 ns\""

test lvtpu-2.14 {a model vector printed twice fails} -body {
    eg::char::lvtpu_model [case lvtpu_model_twice]
} -returnCodes error -result "model vector m11_a0 printed twice in [case lvtpu_model_twice]"

# ------------------------------------------------------------------------------
# model run
# ------------------------------------------------------------------------------

test lvtpu-3.1 {the library's model gives a 0 or 1 at every vector} -body {
    set model [eg::char::lvtpu_model [eg::char::lvtpu_model_run $work]]
    list [lsort [dict keys $model]] [lsort -unique [dict values $model]]
} -result {{m00_a0 m00_a1 m11_a0 m11_a1} {0 1}}

test lvtpu-3.2 {a missing simulator fails} -body {
    set path $env(PATH)
    set env(PATH) $work
    set status [catch {eg::char::lvtpu_model_run $work} message]
    set env(PATH) $path
    list $status $message
} -result {1 {iverilog failed on the lvtpu testbench: couldn't execute "iverilog": no such file or directory}}

# ------------------------------------------------------------------------------
# deck and configuration
# ------------------------------------------------------------------------------

test lvtpu-4.1 {the chain's cells are S10, S11 and S12 of the ring, in a row} -body {
    set stages [ring_stages]
    set chain [deck_chain]
    set ring [lmap stage {stage10 stage11 stage12} {dict get $stages $stage cell}]
    set deck [lmap role {drive sense load} {lindex [dict get $chain $role] 0}]
    list [expr {$ring eq $deck}] \
        [expr {[dict get $stages stage10 Y] eq [dict get $stages stage11 A]}] \
        [expr {[dict get $stages stage11 Y] eq [dict get $stages stage12 A]}] $deck
} -result {1 1 1 {eg_lkmon_inv_s3_1 eg_lkmon_inv_lvtpu_1 eg_lkmon_inv_2}}

test lvtpu-4.2 {the neighbours are in mode 01 and the sensing stage in mode 11} -body {
    lmap role {drive sense load} {lrange [dict get [deck_chain] $role] 1 2}
} -result {{vgnd vpwr} {vpwr vpwr} {vgnd vpwr}}

test lvtpu-4.3 {the deck solves the vectors the figures are read for, each at its levels} -body {
    set text [eg::char::read_file [file join $root benches lvtpu.sp]]
    foreach list {vectors c1s c0s inputs} {
        regexp -line "^set $list\\s*=\\s*\\((.*)\\)" $text -> $list
    }
    list [expr {[lrange $vectors 0 end] eq $eg::char::lvtpu_vectors}] \
        [lmap c1 $c1s c0 $c0s input $inputs {string cat m $c1 $c0 _a $input}]
} -result {1 {m00_a0 m00_a1 m11_a0 m11_a1}}

test lvtpu-4.4 {the bench's cells hold every cell of the deck} -body {
    set listed [row_value lvtpu cell]
    set used [lsort -unique [regexp -all -inline -line {eg_\w+\s*$} \
        [eg::char::read_file [file join $root benches lvtpu.sp]]]]
    list [lsort $listed] [lmap cell $used {expr {[string trim $cell] in $listed ? [continue] : $cell}}]
} -result {{eg_lkmon_inv_2 eg_lkmon_inv_lvtpu_1 eg_lkmon_inv_s3_1} {}}

test lvtpu-4.5 {the rows: t_leak at most 10 s and no mismatch, at every corner} -body {
    set rows {}
    foreach row {tleak_p_eg_lkmon_inv_lvtpu_1 logic_sense_eg_lkmon_inv_lvtpu_1} {
        lappend rows [list [row_value $row figure] [row_value $row max] \
            [catch {row_value $row corners}]]
    }
    list {*}$rows [row_value tleak_p_eg_lkmon_inv_lvtpu_1 unit]
} -result {{lvtpu.tleak_p_lvtpu 10 1} {lvtpu.logic_mismatch_lvtpu 0 1} s}

test lvtpu-4.6 {the session deck keeps the title first and takes the corner's header} -body {
    set bench [split [eg::char::read_file [file join $root benches lvtpu.sp]] \n]
    set deck [split [eg::char::lvtpu_deck {{.include header.spice} {.include cells.spice}}] \n]
    list [expr {[lindex $deck 0] eq [lindex $bench 0]}] [lrange $deck 1 3] \
        [llength [lsearch -all -regexp $bench {^\.(lib|include|temp)\M}]]
} -result [list 1 [list {.include header.spice} {.include cells.spice} ".csparam bench_gmin = $eg::char::held_gmin"] 0]

# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------

test lvtpu-5.1 {the lvtpu bench outside signoff fails} -body {
    set environment [array get env]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set status [catch {exec tclsh [file join $root char bench.tcl] lvtpu 2>@1} message]
    array set env $environment
    list $status $message
} -result {1 {bench.tcl: SIGNOFF_DIR is not set; the bench runs under signoff
child process exited abnormally}}

test lvtpu-5.2 {the lvtpu bench without the corner's header fails} -body {
    set environment [array get env]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set env(SIGNOFF_DIR) $work
    set status [catch {exec tclsh [file join $root char bench.tcl] lvtpu 2>@1} message]
    array unset env SIGNOFF_*
    array set env $environment
    list $status $message
} -result {1 {bench.tcl: SIGNOFF_HEADER is not set; the bench runs under signoff
child process exited abnormally}}

cleanupTests
