# ------------------------------------------------------------------------------
# block.test        ring block testbench under Icarus Verilog
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test block]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# build and run
# ------------------------------------------------------------------------------

# The behavioural ring in tests/cases takes the place of block/eg_ring.v,
# which instantiates kit cells.
set binary [file join $work block_tb]
set sources [list \
    [file join $root block eg_ring_block.v] \
    [file join $root block eg_ring_ctrl.v] \
    [file join $root tests cases block_ring.v] \
    [file join $root tests cases block_tb.v]]
set built [expr {![catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} build_log]}]

proc keep_log {label started output} {
    global work
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set stream [open [file join $work $label.log] w]
    puts $stream $output
    close $stream
    puts [format "block.test: %-14s %6.1f s" $label $seconds]
}

proc simulate {label name args} {
    global binary built build_log
    if {!$built} {
        return -code error $build_log
    }
    set started [clock milliseconds]
    set output [exec vvp -n $binary +case=$name {*}$args 2>@1]
    keep_log $label $started $output
    return $output
}

proc start {label name args} {
    global binary built
    if {!$built} {
        return {}
    }
    set channel [open |[list vvp -n $binary +case=$name {*}$args 2>@1] r]
    return [list $label $channel [clock milliseconds]]
}

proc collect {variable} {
    global build_log
    upvar #0 $variable job
    if {$job eq ""} {
        return -code error $build_log
    }
    lassign $job label channel started
    set job {}
    set output [read $channel]
    close $channel
    keep_log $label $started $output
    return $output
}

# a job left over when its test was not run
proc abandon {variable} {
    upvar #0 $variable job
    if {$job ne ""} {
        set channel [lindex $job 1]
        catch {exec kill {*}[pid $channel]}
        catch {close $channel}
        set job {}
    }
}

# The 5 s leakage run takes over a minute, so it starts here and runs beside
# the others until block-2.3 collects it. No more than two simulators run at
# once.
set long_job [start leakage_5s leakage +period=5e9 +ref=1000]

# ------------------------------------------------------------------------------
# readings
# ------------------------------------------------------------------------------

# what follows the case name on its result line, the testbench's verdict first
proc result_line {output name} {
    if {![regexp -line "^result $name (.*)\$" $output -> fields]} {
        return -code error "no result line for $name"
    }
    return $fields
}

# the same as a dictionary, with the verdict under the key verdict
proc reading {output name} {
    set fields [result_line $output $name]
    return [dict create verdict {*}$fields]
}

# A count is accepted when it lies less than one REF cycle from the expected
# value. The simulation has no metastability, and both edges of the counted
# phase pass the same two synchroniser flops, so the count is the number of
# REF edges inside the phase. That is the phase over T_REF rounded up or
# down, and where the expected value is whole the count must equal it.
proc near {count expected} {
    if {![string is wide -strict $count]} {
        return $count
    }
    if {abs($count - $expected) < 1.0} {
        return near
    }
    return $count
}

# ------------------------------------------------------------------------------
# standard mode
# ------------------------------------------------------------------------------

# Sixteen 7.5 ns periods are exactly six REF cycles at 50 MHz.
test block-1.1 {standard mode, 7.5 ns period at div 4, reads six REF cycles} -body {
    result_line [simulate standard_7.5ns standard +period=7.5] standard
} -result {pass done 1 overflow 0 count 6 period 7.500}

# The period read back, count T_REF / 16, must lie within T_REF / 16 of 7 ns.
test block-1.2 {standard mode, 7 ns period at div 4} -body {
    set result [reading [simulate standard_7ns standard +period=7.0] standard]
    set period [dict get $result period]
    list [dict get $result verdict] [dict get $result done] [dict get $result overflow] \
        [near [dict get $result count] [expr {16 * 7.0 / 20.0}]] \
        [expr {abs($period - 7.0) <= 20.0 / 16.0 ? "near" : $period}]
} -result {pass 1 0 near near}

# The first periods run 10% slow and would read 22.
test block-1.3 {the first high phase is passed over} -body {
    result_line [simulate first first] first
} -result {pass done 1 overflow 0 count 20}

# ------------------------------------------------------------------------------
# leakage mode
# ------------------------------------------------------------------------------

test block-2.1 {2.6 ns tap pulse every 97 ms, REF 50 MHz, div 0} -body {
    set result [reading [simulate leakage_97ms leakage +period=97e6 +ref=20] leakage]
    list [dict get $result verdict] [dict get $result done] [dict get $result overflow] \
        [near [dict get $result count] 4850000]
} -result {pass 1 0 near}

test block-2.2 {2.6 ns tap pulse every 0.7 s, REF 1 MHz, div 0} -body {
    set result [reading [simulate leakage_0.7s leakage +period=0.7e9 +ref=1000] leakage]
    list [dict get $result verdict] [dict get $result done] [dict get $result overflow] \
        [near [dict get $result count] 700000]
} -result {pass 1 0 near}

test block-2.3 {2.6 ns tap pulse every 5 s, REF 1 MHz, div 0} -body {
    set result [reading [collect long_job] leakage]
    list [dict get $result verdict] [dict get $result done] [dict get $result overflow] \
        [near [dict get $result count] 5000000]
} -result {pass 1 0 near}

# ------------------------------------------------------------------------------
# measurement control
# ------------------------------------------------------------------------------

test block-3.1 {a stopped ring reads done 0} -body {
    result_line [simulate stopped stopped] stopped
} -result {pass done 0 overflow 0 count 0}

test block-3.2 {SCLK idle from the shift to CAP, correct count} -body {
    result_line [simulate idle idle] idle
} -result {pass done 1 overflow 0 count 10 sclk 0}

# CAP rises halfway through the counted phase of the second measurement and
# SCLK starts after its end.
test block-3.3 {a second measurement without a new shift, read mid-window} -body {
    set fields [result_line [simulate second second] second]
    if {![regexp {^(\S+) done (\S+) (\S+) (\S+) count (\S+) (\S+) (\S+)$} $fields -> \
            verdict done_first done_middle done_last count_first count_middle count_last]} {
        return $fields
    }
    set middle $count_middle
    if {[string is wide -strict $count_middle] && $count_middle < 20} {
        set middle below
    }
    list $verdict $done_first $done_middle $done_last \
        [near $count_first 20] $middle [near $count_last 20]
} -result {pass 1 0 1 near below near}

test block-3.4 {overflow sets at one count past full scale and the count saturates} -body {
    result_line [simulate overflow overflow] overflow
} -result {pass full 1 0 ffffffff past 1 1 ffffffff beyond 1 1 ffffffff}

# Every reading must be done 0, or done 1 with the count of the run in which
# RO_EN stays high (40).
test block-3.5 {RO_EN falling across the end of the counted window never reads a wrong count} -body {
    set output [simulate sweep sweep]
    set result [reading $output sweep]
    set total [dict get $result count]
    set done {}
    set wrong 0
    set readings [regexp -all -inline -line \
        {^sweep offset (\S+) done (\S+) overflow \S+ count (\S+)} $output]
    foreach {line offset flag count} $readings {
        lappend done $flag
        if {$flag ni {0 1} || ($flag == 1 && $count ne $total)} {
            incr wrong
        }
    }
    list [dict get $result verdict] [near $total 40] [expr {[llength $readings] / 4}] \
        $wrong [lindex $done 0] [lindex $done end]
} -result {pass near 13 0 0 1}

# ------------------------------------------------------------------------------
# register, decoder and read-out
# ------------------------------------------------------------------------------

test block-4.1 {the run copy follows the shift only while RST_N is low} -body {
    result_line [simulate register register] register
} -result {pass patterns 21 mismatches 0}

test block-4.2 {the decoder for every idx with hom 0 and 1} -body {
    set output [simulate decoder decoder]
    set result [reading $output decoder]
    set lines 0
    set wrong {}
    foreach {line hom idx sel} [regexp -all -inline -line \
            {^decoder hom (\d+) idx (\d+) sel (\S+)$} $output] {
        incr lines
        set expected ""
        for {set stage 12} {$stage >= 1} {incr stage -1} {
            append expected [expr {($hom && $stage <= 8) || $idx == $stage}]
        }
        if {$sel ne $expected} {
            lappend wrong "hom $hom idx $idx sel $sel"
        }
    }
    list [dict get $result verdict] $lines $wrong
} -result {pass 32 {}}

test block-4.3 {the read-out shifts 34 bits out MSB first} -body {
    set output [simulate readout readout]
    set result [reading $output readout]
    set wrong 0
    set words [regexp -all -inline -line {^readout sent (\S+) read (\S+)$} $output]
    foreach {line sent read} $words {
        if {$sent ne $read || [string length $read] != 34} {
            incr wrong
        }
    }
    list [dict get $result verdict] [expr {[llength $words] / 3}] $wrong
} -result {pass 3 0}

abandon long_job
cleanupTests
