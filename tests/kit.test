# ------------------------------------------------------------------------------
# kit.test          DUT sizes from the kit netlist and the CDL
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require eg
set cases [file join $root tests cases]

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

# devices of a hand-written CDL: name drain gate source bulk model w l
proc cdl_devices {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set devices {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {[Xx]*} [lindex $words 0]]} { continue }
        if {[llength $words] != 8} {
            error "$path: a device line needs eight words: $line"
        }
        lassign $words name drain gate source bulk model width length
        if {![regexp {^w=([0-9.]+)$} $width -> w] || ![regexp {^l=([0-9.]+)$} $length -> l]} {
            error "$path: no w= and l= in: $line"
        }
        lappend devices [dict create name $name drain $drain gate $gate source $source model $model w $w l $l]
    }
    return $devices
}

proc gated_by {devices net} {
    return [lmap device $devices {
        expr {[dict get $device gate] eq $net ? $device : [continue]}
    }]
}

proc sizes_of {devices} {
    return [lsort -unique [lmap device $devices {
        list [dict get $device model] [format %.3f [dict get $device w]] [format %.3f [dict get $device l]]
    }]]
}

set cdl [file join $root cells eg_lkmon_inv_1.cdl]

# ------------------------------------------------------------------------------
# DUT and stack sizes against the CDL
# ------------------------------------------------------------------------------

test kit-1.1 {kit inv_1 gives the footer and header DUT sizes} -body {
    set sizes [eg::kit::dut_sizes]
    list [dict get $sizes footer] [dict get $sizes header]
} -result {{0.65 0.15} {1.0 0.15}}

test kit-1.2 {CDL header and footer equal the kit's DUT sizes} -body {
    set sizes [eg::kit::dut_sizes]
    set devices [cdl_devices $cdl]
    lassign [dict get $sizes header] header_w header_l
    lassign [dict get $sizes footer] footer_w footer_l
    list [sizes_of [gated_by $devices C1]] [sizes_of [gated_by $devices C0]]
} -result [list \
    [list [list sky130_fd_pr__pfet_01v8_hvt 1.000 0.150]] \
    [list [list sky130_fd_pr__nfet_01v8 0.650 0.150]]]

test kit-1.3 {CDL header and footer agree with what the reader returns} -body {
    set sizes [eg::kit::dut_sizes]
    set devices [cdl_devices $cdl]
    set header [lindex [sizes_of [gated_by $devices C1]] 0]
    set footer [lindex [sizes_of [gated_by $devices C0]] 0]
    list [expr {[lindex $header 1] == [lindex [dict get $sizes header] 0]}] \
        [expr {[lindex $header 2] == [lindex [dict get $sizes header] 1]}] \
        [expr {[lindex $footer 1] == [lindex [dict get $sizes footer] 0]}] \
        [expr {[lindex $footer 2] == [lindex [dict get $sizes footer] 1]}]
} -result {1 1 1 1}

test kit-1.4 {CDL stack devices equal the cell table, with the finger count} -body {
    lassign [eg::cell_arguments eg_lkmon_inv_1] - stack - pullup
    set table [eg::stack_sizes $stack $pullup]
    set devices [gated_by [cdl_devices $cdl] A]
    set nfets [lmap device $devices {
        expr {[string match *nfet* [dict get $device model]] ? $device : [continue]}
    }]
    set pfets [lmap device $devices {
        expr {[string match *pfet* [dict get $device model]] ? $device : [continue]}
    }]
    list [llength $nfets] [llength $pfets] [sizes_of $nfets] [sizes_of $pfets]
} -result [list 2 8 \
    [list [list sky130_fd_pr__nfet_01v8 0.420 0.180]] \
    [list [list sky130_fd_pr__pfet_01v8_hvt 0.900 0.200]]]

test kit-1.5 {cell table stack sizes are the ones the CDL was written with} -body {
    eg::stack_sizes 2 hvt
} -result {nfet_w 0.42  nfet_l 0.18  pfet_w 0.90  pfet_l 0.20  pfet_fingers 4}

test kit-1.6 {every monitor cell's CDL has the DUT and stack devices of its table entry} -body {
    set sizes [eg::kit::dut_sizes]
    set wrong {}
    foreach cell [eg::cell_names] {
        if {[eg::cell_generator $cell] ne "draw"} { continue }
        set options [eg::cell_arguments $cell]
        set stack [dict get $options -stack]
        set drive [dict get $options -drive]
        set table [eg::stack_sizes $stack [dict get $options -pullup]]
        set devices [cdl_devices [file join $root cells $cell.cdl]]
        set nfets [list [list sky130_fd_pr__nfet_01v8 [format %.3f [dict get $table nfet_w]] [format %.3f [dict get $table nfet_l]]]]
        if {[dict exists $table nfet_bottom_w]} {
            lappend nfets [list sky130_fd_pr__nfet_01v8 [format %.3f [dict get $table nfet_bottom_w]] [format %.3f [dict get $table nfet_l]]]
        }
        set expected [list \
            C1 $drive [list [list sky130_fd_pr__pfet_01v8_hvt {*}[lmap value [dict get $sizes header] {format %.3f $value}]]] \
            C0 $drive [list [list sky130_fd_pr__nfet_01v8 {*}[lmap value [dict get $sizes footer] {format %.3f $value}]]] \
            A  [expr {$stack * $drive * (1 + [dict get $table pfet_fingers])}] \
               [lsort -unique [list {*}$nfets \
                     [list sky130_fd_pr__pfet_01v8_[dict get $options -pullup] [format %.3f [dict get $table pfet_w]] [format %.3f [dict get $table pfet_l]]]]]]
        foreach {net count kinds} $expected {
            set gated [gated_by $devices $net]
            if {[llength $gated] != $count || [sizes_of $gated] ne $kinds} {
                lappend wrong "$cell $net: [llength $gated] devices of [sizes_of $gated]"
            }
        }
    }
    set wrong
} -result {}

# The delay-select cells name each device after its group (Xsel0p, Xen1n,
# Xmainb and so on), so the CDL is read group by group.
# The n device at Y and the one beside the footer are told apart by their
# nets, so a CDL with the two widths swapped fails.
test kit-1.8 {the lvt cell's CDL has the table's n width at Y and its bottom width beside the footer} -body {
    set table [eg::stack_sizes 2 lvt]
    set devices [cdl_devices [file join $root cells eg_lkmon_inv_lvtpu_1.cdl]]
    set footer [lindex [gated_by $devices C0] 0]
    set footer_nets [list [dict get $footer drain] [dict get $footer source]]
    set found {}
    foreach device [gated_by $devices A] {
        if {![string match *nfet* [dict get $device model]]} { continue }
        set nets [list [dict get $device drain] [dict get $device source]]
        if {"Y" in $nets} {
            lappend found at_y [dict get $device w]
        } elseif {[llength [lmap net $nets {expr {$net in $footer_nets ? $net : [continue]}}]]} {
            lappend found bottom [dict get $device w]
        }
    }
    list [lsort -stride 2 $found] [dict get $table nfet_w] [dict get $table nfet_bottom_w]
} -result {{at_y 0.42 bottom 0.65} 0.42 0.65}

test kit-1.7 {every delay-select cell's CDL has the devices of its table entry} -body {
    set checked 0
    set wrong {}
    foreach cell [eg::cell_names] {
        if {[eg::cell_generator $cell] ne "dlycfg"} { continue }
        incr checked
        set found {}
        foreach device [cdl_devices [file join $root cells $cell.cdl]] {
            if {![regexp {^X(sel|en1|en2|a1|a2|main)} [dict get $device name] -> group]} {
                lappend wrong "$cell: [dict get $device name] is in no group"
                continue
            }
            set kind [expr {[string match *pfet* [dict get $device model]] ? "p" : "n"}]
            dict lappend found $group/$kind [list [dict get $device model] \
                [format %.3f [dict get $device w]] [format %.3f [dict get $device l]]]
        }
        dict for {group sizes} [eg::cell_delay_sizes $cell] {
            foreach kind {p n} model {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__nfet_01v8} {
                set length [expr {[dict exists $sizes ${kind}_l] ? [dict get $sizes ${kind}_l] : 0.15}]
                switch -- $group {
                    sel     { set count 2 }
                    main    { set count [dict get $sizes ${kind}_fingers] }
                    default { set count 1 }
                }
                set expected [lrepeat $count [list $model \
                    [format %.3f [dict get $sizes ${kind}_w]] [format %.3f $length]]]
                set got [expr {[dict exists $found $group/$kind] ? [dict get $found $group/$kind] : {}}]
                if {$got ne $expected} {
                    lappend wrong "$cell $group $kind: $got"
                }
            }
        }
    }
    list $checked $wrong
} -result {2 {}}

# ------------------------------------------------------------------------------
# SPICE numbers
# ------------------------------------------------------------------------------

test kit-2.1 {kit widths with the u suffix read in um} -body {
    list [eg::kit::number 650000u] [eg::kit::number 1e+06u] [eg::kit::number 150000U]
} -result {0.65 1.0 0.15}

test kit-2.2 {meg is not read as milli} -body {
    eg::kit::number 2meg
} -result 2000000.0

test kit-2.3 {garbled number fails} -body {
    eg::kit::number 0.65x
} -returnCodes error -result {cannot read "0.65x" as a SPICE number}

# ------------------------------------------------------------------------------
# bad netlists
# ------------------------------------------------------------------------------

test kit-3.1 {missing netlist fails} -body {
    eg::kit::dut_sizes [file join $cases no_such.spice]
} -returnCodes error -match glob -result {kit netlist *no_such.spice not found}

test kit-3.2 {netlist without inv_1 fails} -body {
    eg::kit::dut_sizes [file join $cases kit_other_cell.spice]
} -returnCodes error -match glob -result {cell sky130_fd_sc_hd__inv_1 not found in *}

test kit-3.3 {device without a width fails} -body {
    eg::kit::dut_sizes [file join $cases kit_no_width.spice]
} -returnCodes error -match glob -result {device X0 of sky130_fd_sc_hd__inv_1 in * has no w or l}

test kit-3.4 {garbled width fails} -body {
    eg::kit::dut_sizes [file join $cases kit_garbled_width.spice]
} -returnCodes error -result {cannot read "six" as a SPICE number}

test kit-3.5 {two nfets in inv_1 fail} -body {
    eg::kit::dut_sizes [file join $cases kit_two_nfets.spice]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 has more than one sky130_fd_pr__nfet_01v8}

test kit-3.6 {inv_1 with no pfet fails, continuation line read} -body {
    eg::kit::dut_sizes [file join $cases kit_no_pfet.spice]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 has no device for the header DUT}

test kit-3.7 {PDK_ROOT unset fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    eg::kit::dut_sizes
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test kit-3.8 {PDK_ROOT without sky130A fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $cases
} -body {
    eg::kit::dut_sizes
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {PDK_ROOT (*) holds no sky130A folder}

test kit-3.9 {CDL reader refuses a device line it cannot read} -body {
    set path [file join $root build test kit bad.cdl]
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts $stream "Xbad Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42"
    close $stream
    cdl_devices $path
} -returnCodes error -match glob -result {*a device line needs eight words*}

cleanupTests
