# ------------------------------------------------------------------------------
# template.test     row template measurement and comparison
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl template_check.tcl]

set template [file join $root tcl template.tcl]
set work [file join $root build test template]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc write_text {name text} {
    global work
    set path [file join $work $name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

proc format_um {nm} {
    set text [string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc set_value {text name value} {
    set pattern "(\n\\s*variable\\s+$name\\s+)\[^\n\]+\n"
    if {![regsub $pattern $text "\\1$value\n" text]} {
        error "no variable $name in the template text"
    }
    return $text
}

proc move_edge {text name steps} {
    if {![regexp "\n\\s*variable\\s+$name\\s+(\[^\n\]+)\n" $text -> value]} {
        error "no variable $name in the template text"
    }
    return [set_value $text $name [format_um [expr {round($value * 1000) + 5 * $steps}]]]
}

proc cases_gds {} {
    global root work
    set gds [file join $work cases.gds]
    if {![file exists $gds]} {
        exec {*}[eg::template::script_command [file join $root tests cases template_cells.py] \
            [list out $gds]] 2>@1
    }
    return $gds
}

proc with_runner {runner body} {
    set saved [eg::template::runner]
    set eg::template::runner $runner
    try {
        uplevel 1 $body
    } finally {
        set eg::template::runner $saved
    }
}

# A measurement that must fail. Any error other than the script's own non-zero
# exit (Python or klayout missing, a crash) is passed on, never taken as the
# expected failure.
proc measure_failure {args} {
    global work
    set out [file join $work failed.tcl]
    file delete $out
    if {![catch {eg::template::measure $out {*}$args} message options]} {
        error "measurement passed where it must fail"
    }
    if {[lrange [dict get $options -errorcode] 0 2] ne {EG TEMPLATE MEASURE}} {
        return -options $options $message
    }
    if {[file exists $out]} {
        error "failed measurement left $out behind"
    }
    return $message
}

# ------------------------------------------------------------------------------
# template against the kit
# ------------------------------------------------------------------------------

test template-1.1 {kit inv_1 measured again equals tcl/template.tcl in every measured value} -body {
    set out [file join $work kit.tcl]
    file delete $out
    eg::template::measure $out
    eg::template::check_files $template $out
} -match regexp -result {^[1-9][0-9]*$}

test template-1.2 {tclsh sourcing tcl/template.tcl gives the values the reader gives} -setup {
    set child [interp create]
} -body {
    $child eval [list source $template]
    set parsed [eg::template::parse_file $template]
    set differences {}
    set names [$child eval {set eg::template::measured}]
    if {[lrange $names 0 end] ne [dict get $parsed measured]} {
        lappend differences "measured lists differ"
    }
    foreach name $names {
        set sourced [$child eval [list set eg::template::$name]]
        if {$sourced ne [dict get $parsed values $name]} {
            lappend differences "$name: $sourced sourced, [dict get $parsed values $name] read"
        }
    }
    set differences
} -cleanup {
    interp delete $child
} -result {}

test template-1.3 {probe cell drawn to the template edges measures to the template} -body {
    set out [file join $work eg_probe.tcl]
    eg::template::measure $out -gds [cases_gds] -cell eg_probe
    eg::template::compare_files $template $out
} -match glob -result {{boundary_layer: 236 0 in *, 235 4 in *}}

test template-1.4 {kit inv_1 measured under klayout -b -r gives the file the chosen runner gives} -body {
    set chosen [file join $work chosen kit.tcl]
    set fallback [file join $work klayout kit.tcl]
    file delete $chosen $fallback
    eg::template::measure $chosen
    with_runner klayout {
        eg::template::measure $fallback
    }
    expr {[read_text $chosen] eq [read_text $fallback]}
} -result 1

# ------------------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------------------

test template-2.1 {nwell_top moved up one grid step fails by name} -body {
    set moved [write_text nwell_up.tcl [move_edge [read_text $template] nwell_top 1]]
    eg::template::check_files $template $moved
} -returnCodes error -match glob -result "*differs from*:\n    nwell_top: 2.91 in *, 2.915 in *"

test template-2.2 {nwell_top moved down one grid step fails by name} -body {
    set moved [write_text nwell_down.tcl [move_edge [read_text $template] nwell_top -1]]
    eg::template::check_files $template $moved
} -returnCodes error -match glob -result "*differs from*:\n    nwell_top: 2.91 in *, 2.905 in *"

test template-2.3 {moved template as the reference fails by name} -body {
    set moved [write_text nwell_up.tcl [move_edge [read_text $template] nwell_top 1]]
    eg::template::check_files $moved $template
} -returnCodes error -match glob -result "*differs from*:\n    nwell_top: 2.915 in *, 2.91 in *"

test template-2.4 {every numeric edge moved one step either way is reported alone, both orders} -body {
    set text [read_text $template]
    set parsed [eg::template::parse_file $template]
    set names [dict get $parsed measured]
    set wrong {}
    set cases 0
    foreach name $names {
        if {![string is double -strict [dict get $parsed values $name]]} {
            continue
        }
        foreach steps {1 -1} {
            set moved [write_text moved.tcl [move_edge $text $name $steps]]
            foreach pair [list [list $template $moved] [list $moved $template]] {
                set differences [eg::template::compare_files {*}$pair]
                if {[llength $differences] != 1 || ![string match "$name: *" [lindex $differences 0]]} {
                    lappend wrong "$name $steps: $differences"
                }
                if {![catch {eg::template::check_files {*}$pair}]} {
                    lappend wrong "$name $steps: check passed"
                }
                incr cases
            }
        }
    }
    list $wrong [expr {$cases == 4 * ([llength $names] - 1)}]
} -result {{} 1}

test template-2.5 {boundary_layer changed fails by name, both orders} -body {
    set changed [write_text boundary.tcl [set_value [read_text $template] boundary_layer {"235 4"}]]
    set messages {}
    foreach pair [list [list $template $changed] [list $changed $template]] {
        catch {eg::template::check_files {*}$pair} message
        lappend messages [regexp -inline {boundary_layer: [^,]*,} $message]
    }
    set messages
} -match glob -result {{{boundary_layer: 236 0 in *,}} {{boundary_layer: 235 4 in *,}}}

test template-2.6 {same grid value written with trailing zeros is equal} -body {
    set text [set_value [read_text $template] nwell_top 2.910]
    set text [set_value $text nsdm_left 0.000]
    eg::template::compare_files $template [write_text zeros.tcl $text]
} -result {}

test template-2.7 {name dropped from one measured list fails, both orders} -body {
    set text [read_text $template]
    if {![regsub "\n\\s*nwell_top\n" $text "\n" text]} {
        error "nwell_top not in the measured list"
    }
    set dropped [write_text dropped.tcl $text]
    set messages {}
    foreach pair [list [list $template $dropped] [list $dropped $template]] {
        catch {eg::template::check_files {*}$pair} message
        lappend messages [regexp -inline {nwell_top: not measured in [^\n]*} $message]
    }
    set messages
} -match glob -result {{{nwell_top: not measured in *dropped.tcl}} {{nwell_top: not measured in *dropped.tcl}}}

# ------------------------------------------------------------------------------
# measurement failures
# ------------------------------------------------------------------------------

test template-3.1 {missing GDS file fails} -body {
    measure_failure -gds [file join $work missing.gds]
} -match glob -result {*GDS file *missing.gds not found*}

test template-3.2 {GDS without the cell fails} -body {
    measure_failure -gds [cases_gds]
} -match glob -result {*cell sky130_fd_sc_hd__inv_1 not found in *cases.gds*}

test template-3.3 {missing layer fails by name} -body {
    measure_failure -gds [cases_gds] -cell eg_probe_no_hvtp
} -match glob -result {*hvtp 78/44 has no shape in eg_probe_no_hvtp*}

test template-3.4 {missing boundary fails} -body {
    measure_failure -gds [cases_gds] -cell eg_probe_no_boundary
} -match glob -result {*prBoundary (235/4 or 236/0) has no shape*}

test template-3.5 {nwell in two pieces fails} -body {
    measure_failure -gds [cases_gds] -cell eg_probe_split_nwell
} -match glob -result {*nwell is 2 shapes, not the single box expected*}

test template-3.6 {notched nsdm fails} -body {
    measure_failure -gds [cases_gds] -cell eg_probe_notched_nsdm
} -match glob -result {*nsdm is a polygon of 6 points, not the single box expected*}

test template-3.7 {edge off the 5 nm grid fails} -body {
    measure_failure -gds [cases_gds] -cell eg_probe_off_grid
} -match glob -result {*nwell top at 2.9120 um is off the 5 nm grid*}

test template-3.8 {cell height other than the site height fails} -body {
    measure_failure -gds [cases_gds] -cell eg_probe_tall
} -match glob -result {*cell height 2.73 differs from the height 2.72 of site unithd*}

test template-3.9 {cell width not a whole number of sites fails} -body {
    measure_failure -gds [cases_gds] -cell eg_probe_wide
} -match glob -result {*cell width 1.4 is not a whole number of unithd sites*}

test template-3.10 {missing li1 rail fails} -body {
    measure_failure -gds [cases_gds] -cell eg_probe_no_vpwr_li1
} -match glob -result {*VPWR li1 rail is missing*}

test template-3.11 {missing poly contact fails} -body {
    measure_failure -gds [cases_gds] -cell eg_probe_no_polycont
} -match glob -result {*licon on poly is 0 shapes, not the single box expected*}

test template-3.12 {two boundary layers that differ fail} -body {
    measure_failure -gds [cases_gds] -cell eg_probe_two_boundaries
} -match glob -result {*prBoundary 235/4 and 236/0 differ*}

test template-3.13 {missing technology LEF fails} -body {
    measure_failure -lef [file join $work missing.tlef]
} -match glob -result {*technology LEF *missing.tlef not found*}

test template-3.14 {technology LEF without site unithd fails} -body {
    measure_failure -lef [file join $root tests cases template_site_missing.tlef]
} -match glob -result {*site unithd not found in *template_site_missing.tlef*}

test template-3.15 {kit paths without PDK_ROOT fail} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    measure_failure
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {*PDK_ROOT is not set*}

test template-3.16 {klayout missing is an error, not the expected failure} -setup {
    set saved $env(PATH)
    file mkdir [file join $work empty]
    set env(PATH) [file join $work empty]
} -body {
    with_runner klayout {
        measure_failure -gds [file join $work missing.gds]
    }
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result {couldn't execute "klayout"*}

test template-3.17 {Python missing is an error, not the expected failure} -body {
    with_runner [list python [file join $work empty python3]] {
        measure_failure -gds [file join $work missing.gds]
    }
} -returnCodes error -match glob -result {couldn't execute "*python3"*}

# ------------------------------------------------------------------------------
# garbled template files
# ------------------------------------------------------------------------------

test template-4.1 {line that does not parse fails as the measured file} -body {
    set text [string map [list "namespace eval eg::template \{\n" "namespace eval eg::template \{\nnwell_top = 2.91\n"] \
        [read_text $template]]
    eg::template::check_files $template [write_text garbled.tcl $text]
} -returnCodes error -match glob -result {*garbled.tcl line * does not parse: nwell_top = 2.91}

test template-4.2 {line that does not parse fails as the reference} -body {
    set text [string map [list "namespace eval eg::template \{\n" "namespace eval eg::template \{\nnwell_top = 2.91\n"] \
        [read_text $template]]
    eg::template::check_files [write_text garbled.tcl $text] $template
} -returnCodes error -match glob -result {*garbled.tcl line * does not parse: nwell_top = 2.91}

test template-4.3 {variable without a value fails} -body {
    set text [set_value [read_text $template] nwell_top {}]
    eg::template::check_files $template [write_text no_value.tcl $text]
} -returnCodes error -match glob -result {*no_value.tcl line * does not parse: variable nwell_top}

test template-4.4 {variable with an extra word fails} -body {
    set text [set_value [read_text $template] nwell_top {2.91 extra}]
    eg::template::check_files $template [write_text extra_word.tcl $text]
} -returnCodes error -match glob -result {*extra_word.tcl line * does not parse: variable nwell_top*2.91 extra}

test template-4.5 {unbalanced brace fails} -body {
    set text [set_value [read_text $template] nwell_top "\{2.91"]
    eg::template::check_files $template [write_text brace.tcl $text]
} -returnCodes error -match glob -result {*brace.tcl is not complete Tcl}

test template-4.6 {measured name without a value fails} -body {
    set text [read_text $template]
    if {![regsub "\n\\s*variable\\s+nwell_top\\s+\[^\n\]+\n" $text "\n" text]} {
        error "no variable nwell_top in the template text"
    }
    eg::template::check_files $template [write_text no_variable.tcl $text]
} -returnCodes error -match glob -result {*no_variable.tcl lists nwell_top in measured but gives it no value}

test template-4.7 {value off the 5 nm grid fails} -body {
    set text [set_value [read_text $template] nwell_top 2.912]
    eg::template::check_files $template [write_text off_grid.tcl $text]
} -returnCodes error -match glob -result {nwell_top in *off_grid.tcl 2.912 is off the 5 nm grid}

test template-4.8 {variable given twice fails} -body {
    set text [string map [list "namespace eval eg::template \{\n" "namespace eval eg::template \{\n    variable nwell_top 2.91\n"] \
        [read_text $template]]
    eg::template::check_files $template [write_text twice.tcl $text]
} -returnCodes error -match glob -result {*twice.tcl line * nwell_top is given twice}

test template-4.9 {empty template file fails} -body {
    eg::template::check_files $template [write_text empty.tcl ""]
} -returnCodes error -match glob -result {*empty.tcl holds no namespace eval eg::template}

test template-4.10 {missing template file fails} -body {
    eg::template::check_files $template [file join $work missing.tcl]
} -returnCodes error -match glob -result {template file *missing.tcl not found}

test template-4.11 {text after the namespace fails} -body {
    eg::template::check_files $template [write_text trailing.tcl "[read_text $template]set height 3\n"]
} -returnCodes error -match glob -result {*trailing.tcl line * does not parse: set height 3}

cleanupTests
