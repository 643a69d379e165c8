# ------------------------------------------------------------------------------
# template_check.tcl  row template measurement and comparison
# ------------------------------------------------------------------------------

namespace eval eg::template {
    variable script_dir [file dirname [file normalize [info script]]]
    variable grid_nm    5
}

# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------

proc eg::template::measure {out args} {
    variable script_dir

    if {[llength $args] % 2} {
        error "measure: options come in pairs, got \"$args\""
    }
    set command [list klayout -b -r [file join $script_dir measure_template.py] -rd out=$out]
    foreach {option value} $args {
        switch -- $option {
            -gds - -lef - -cell {
                lappend command -rd [string range $option 1 end]=$value
            }
            default {
                error "measure: unknown option $option, expected -gds, -lef or -cell"
            }
        }
    }

    # Only a non-zero exit of the script counts as a failed measurement. Any other
    # exec error (klayout missing, killed) is passed on unchanged.
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
            return -code error -errorcode [list EG TEMPLATE MEASURE $status] \
                "measure_template.py exited with status $status: $output"
        }
        return -options $options $output
    }
    return $output
}

# ------------------------------------------------------------------------------
# template file reader
# ------------------------------------------------------------------------------

proc eg::template::parse_file {path} {
    if {![file isfile $path]} {
        error "template file $path not found"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {![info complete $text]} {
        error "template file $path is not complete Tcl"
    }

    # Only the lines the generator writes are accepted. Tcl itself would take
    # some garbled lines quietly (variable a 1 b declares b), so no eval here.
    set state outside
    set values [dict create]
    set measured {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$state ne "list" && [string index $line 0] eq "#"} {
            continue
        }
        switch -- $state {
            outside {
                if {$line eq "namespace eval eg::template \{"} {
                    set state namespace
                    continue
                }
            }
            namespace {
                if {$line eq "variable measured \{"} {
                    if {[llength $measured]} {
                        error "$path line $number: measured is given twice"
                    }
                    set state list
                    continue
                }
                if {$line eq "\}"} {
                    set state closed
                    continue
                }
                set word {-?[0-9]+(?:\.[0-9]+)?|"[^"\\$\[\]{}]*"}
                if {[regexp "^variable\\s+(\[a-z\]\[a-z0-9_\]*)\\s+($word)\$" $line -> name value]} {
                    if {$name eq "measured" || [dict exists $values $name]} {
                        error "$path line $number: $name is given twice"
                    }
                    dict set values $name [lindex $value 0]
                    continue
                }
            }
            list {
                if {$line eq "\}"} {
                    set state namespace
                    continue
                }
                if {[regexp {^[a-z][a-z0-9_]*$} $line]} {
                    if {$line in $measured} {
                        error "$path line $number: $line is listed twice in measured"
                    }
                    lappend measured $line
                    continue
                }
            }
        }
        error "$path line $number does not parse: $line"
    }

    # whole-file checks
    if {$state eq "outside"} {
        error "template file $path holds no namespace eval eg::template"
    }
    if {$state ne "closed"} {
        error "template file $path ends inside the namespace"
    }
    if {![llength $measured]} {
        error "template file $path has no measured list"
    }
    foreach name $measured {
        if {![dict exists $values $name]} {
            error "template file $path lists $name in measured but gives it no value"
        }
    }
    return [dict create values $values measured $measured]
}

# ------------------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------------------

proc eg::template::grid_steps {what value} {
    variable grid_nm
    set exact [expr {$value * 1000.0}]
    set nm [expr {round($exact)}]
    if {abs($exact - $nm) > 1e-6 || $nm % $grid_nm} {
        error "$what $value is off the $grid_nm nm grid"
    }
    return [expr {$nm / $grid_nm}]
}

proc eg::template::compare_files {reference other} {
    set expected [parse_file $reference]
    set actual [parse_file $other]
    set expected_names [dict get $expected measured]
    set actual_names [dict get $actual measured]

    set differences {}
    foreach name $expected_names {
        if {$name ni $actual_names} {
            lappend differences "$name: not measured in $other"
            continue
        }
        set want [dict get $expected values $name]
        set got [dict get $actual values $name]
        set want_number [string is double -strict $want]
        set got_number [string is double -strict $got]
        if {$want_number && $got_number} {
            set same [expr {[grid_steps "$name in $reference" $want]
                            == [grid_steps "$name in $other" $got]}]
        } elseif {$want_number || $got_number} {
            set same 0
        } else {
            set same [expr {$want eq $got}]
        }
        if {!$same} {
            lappend differences "$name: $want in $reference, $got in $other"
        }
    }
    foreach name $actual_names {
        if {$name ni $expected_names} {
            lappend differences "$name: not measured in $reference"
        }
    }
    return $differences
}

proc eg::template::check_files {reference other} {
    set differences [compare_files $reference $other]
    if {[llength $differences]} {
        return -code error -errorcode {EG TEMPLATE DIFFERS} \
            "template $other differs from $reference:\n    [join $differences "\n    "]"
    }
    return [llength [dict get [parse_file $reference] measured]]
}
