# ------------------------------------------------------------------------------
# model.test        Verilog model body against the mode table
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test model]
file delete -force $work
file mkdir $work

proc simulate {args} {
    global root work
    set model [file join $root cells eg_lkmon_inv_1.v]
    if {[lindex $args 0] eq "-model"} {
        set model [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set binary [file join $work inv_modes]
    exec iverilog -g2012 {*}$args -o $binary $model [file join $root tests cases inv_modes_tb.v] 2>@1
    return [exec vvp -n $binary]
}

test model-1.1 {Y is !A in modes 01, 00 and 11 and X in mode 10} -body {
    set lines [regexp -all -inline -line {^mode \S+ A \S+ Y \S+$} [simulate]]
    join $lines \n
} -result [join {
    {mode 00 A 0 Y 1}
    {mode 00 A 1 Y 0}
    {mode 01 A 0 Y 1}
    {mode 01 A 1 Y 0}
    {mode 10 A 0 Y x}
    {mode 10 A 1 Y x}
    {mode 11 A 0 Y 1}
    {mode 11 A 1 Y 0}
} \n]

test model-1.2 {power pins compile in} -body {
    set lines [regexp -all -inline -line {^mode \S+ A \S+ Y \S+$} [simulate -DUSE_POWER_PINS]]
    llength $lines
} -result 8

test model-1.3 {the generated model with its specify delays keeps the mode table} -body {
    set lines [regexp -all -inline -line {^mode \S+ A \S+ Y \S+$} \
        [simulate -model [file join $root verilog eg_lkmon_inv_1.v] -gspecify]]
    join $lines \n
} -result [join {
    {mode 00 A 0 Y 1}
    {mode 00 A 1 Y 0}
    {mode 01 A 0 Y 1}
    {mode 01 A 1 Y 0}
    {mode 10 A 0 Y x}
    {mode 10 A 1 Y x}
    {mode 11 A 0 Y 1}
    {mode 11 A 1 Y 0}
} \n]

set modes [join {
    {mode 00 A 0 Y 1}
    {mode 00 A 1 Y 0}
    {mode 01 A 0 Y 1}
    {mode 01 A 1 Y 0}
    {mode 10 A 0 Y x}
    {mode 10 A 1 Y x}
    {mode 11 A 0 Y 1}
    {mode 11 A 1 Y 0}
} \n]

# The lvt cell holds Y high in mode 00, because its off lvt pull-up
# outleaks the footer.
set lvt_modes [string map {{mode 00 A 1 Y 0} {mode 00 A 1 Y 1}} $modes]

test model-1.4 {every monitor body in the cell table keeps its mode table} -setup {
    lappend auto_path [file join $root tcl]
    package require eg
} -body {
    set wrong {}
    foreach cell [eg::cell_names] {
        if {[eg::cell_generator $cell] ne "draw"} { continue }
        set expected [expr {[dict get [eg::cell_arguments $cell] -pullup] eq "lvt" ? $lvt_modes : $modes}]
        set output [simulate -model [file join $root cells $cell.v] -DCELL=$cell]
        set lines [join [regexp -all -inline -line {^mode \S+ A \S+ Y \S+$} $output] \n]
        if {$lines ne $expected} {
            lappend wrong $cell
        }
    }
    set wrong
} -result {}

test model-1.6 {the lvt cell's body and generated model give Y 1 in mode 00 at either A} -body {
    set found {}
    foreach model [list [file join $root cells eg_lkmon_inv_lvtpu_1.v] \
            [file join $root verilog eg_lkmon_inv_lvtpu_1.v]] {
        set output [simulate -model $model -DCELL=eg_lkmon_inv_lvtpu_1 -gspecify]
        lappend found [join [regexp -all -inline -line {^mode 00 A \S+ Y \S+$} $output] \n]
    }
    set found
} -result [list "mode 00 A 0 Y 1\nmode 00 A 1 Y 1" "mode 00 A 0 Y 1\nmode 00 A 1 Y 1"]

test model-1.5 {a body that lacks the cell's module fails to compile} -body {
    simulate -model [file join $root cells eg_lkmon_inv_1.v] -DCELL=eg_lkmon_inv_2
} -returnCodes error -match glob -result {*eg_lkmon_inv_2*}

test model-2.1 {the enable NAND body is !(A & B)} -body {
    set binary [file join $work nand]
    exec iverilog -g2012 -o $binary [file join $root cells eg_roen_nand2_1.v] \
        [file join $root tests cases nand_tb.v] 2>@1
    join [regexp -all -inline -line {^A \S+ B \S+ Y \S+$} [exec vvp -n $binary]] \n
} -result [join {
    {A 0 B 0 Y 1}
    {A 0 B 1 Y 1}
    {A 1 B 0 Y 1}
    {A 1 B 1 Y 0}
} \n]

cleanupTests
