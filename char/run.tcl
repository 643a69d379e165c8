# ------------------------------------------------------------------------------
# run.tcl           make sim, verilog and ratio entry point
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require egchar

proc usage {} {
    error "usage: run.tcl sim CORNER | verilog | ratio | hand"
}

proc lef_area {cell} {
    set path [file join $eg::char::root lef $cell.lef]
    set text [eg::char::read_file $path]
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$path has no SIZE line"
    }
    return [expr {$width * $height}]
}

# one ngspice session for every cell of the corner
proc simulate {key} {
    set root $eg::char::root
    set folder [file join $root build char $key]
    file delete -force $folder
    file mkdir $folder

    set kit [eg::char::kit_liberty tt]
    set thresholds [eg::char::kit_thresholds $kit]
    set descriptions [lmap cell [eg::char::cell_names] {eg::char::describe $cell}]
    set indices {}
    foreach description $descriptions {
        set drive [dict get $description drive]
        dict set indices $drive [eg::char::kit_indices $drive $kit]
    }
    set decks [list char [eg::char::deck $key $descriptions $indices $thresholds] \
        pins [eg::char::pin_deck $key $descriptions $indices $thresholds] \
        leakage [eg::char::leakage_deck $key $descriptions $thresholds]]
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
    set cells {}
    foreach description $descriptions {
        set cell [dict get $description cell]
        set tables [eg::char::cell_tables $description $values $indices $key $thresholds]
        set lines [eg::char::liberty_cell $tables [lef_area $cell]]
        eg::char::write_file [file join $root build lib $key $cell.lib] \
            [join [list {*}$header {*}$lines "\}"] \n]\n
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

# a bench at tt on the extracted cells, in its own run folder
proc run_bench {name} {
    set root $eg::char::root
    set corner [eg::char::corner tt]
    set folder [file join $root build char $name]
    file delete -force $folder
    file mkdir $folder

    set bench [split [eg::char::read_file [file join $root benches $name.sp]] \n]
    set lines [list [lindex $bench 0] ".lib [eg::char::model_library] [dict get $corner process]" \
        ".param vdd=[dict get $corner vdd]" ".temp [dict get $corner temp]"]
    foreach cell [list {*}[eg::char::cell_names] sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2] {
        set netlist [file join $root build extracted $cell.spice]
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

proc tt_library {} {
    set root $eg::char::root
    return [eg::char::parse_liberty [eg::char::read_file \
        [file join $root lib [eg::char::library_name tt].lib]]]
}

# the standard and enable benches against the tt Liberty
proc compare_ratio {} {
    set library [tt_library]
    set text [run_bench standard]
    foreach cell [eg::char::cell_names] {
        set names [lmap quantity {tplh_ps tphl_ps in_slew_fall_ps in_slew_rise_ps} {string cat $cell _ $quantity}]
        set result [eg::char::ratio_check [eg::char::bench_figures $text $names] $library $cell]
        puts [format "%s at tt: bench tp ratio %.4f, Liberty %.4f (%+.1f%%); Liberty tpLH %.1f ps, tpHL %.1f ps" \
            $cell [dict get $result bench] [dict get $result liberty] \
            [expr {100.0 * [dict get $result difference]}] [dict get $result tplh_ps] [dict get $result tphl_ps]]
    }

    set text [run_bench enable]
    set names {roen_tplh_ps roen_tphl_ps roen_in_slew_fall_ps roen_in_slew_rise_ps}
    set result [eg::char::delay_check [eg::char::bench_figures $text $names] $library \
        eg_roen_nand2_1 eg_lkmon_inv_1]
    foreach edge {tplh tphl} {
        set item [dict get $result $edge]
        puts [format "eg_roen_nand2_1 at tt, enable bench %s: %.1f ps, Liberty %.1f ps (%+.1f%%)" \
            $edge [dict get $item bench] [dict get $item liberty] [expr {100.0 * [dict get $item difference]}]]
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
        ratio   { compare_ratio }
        hand    { hand_figures }
        default { usage }
    }
} message]} {
    puts stderr "run.tcl: $message"
    exit 1
}
