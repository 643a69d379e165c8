# ------------------------------------------------------------------------------
# measures.tcl      measure lines of an ngspice run
# ------------------------------------------------------------------------------

# A measure line is "cell/.../quantity = value", the name holding a slash.
# ngspice prints a failed measure as "meas ... mN ... failed!" and echoes an
# empty value for it, so both are traced back to the label.
proc eg::char::read_measures {text labels} {
    set names {}
    foreach {label name} $labels {
        if {$name ne ""} { dict set names $name $label }
    }

    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[regexp {\mm(\d+)\M.*failed} $line -> measure]} {
            set label [expr {[dict exists $names m$measure] ? [dict get $names m$measure] : "m$measure"}]
            error "measure $label failed (line $number: $line)"
        }
        if {[regexp -nocase {^\s*error\M} $line] || [regexp {^Error} $line]} {
            error "ngspice error at line $number: $line"
        }
        if {![regexp {^(\S+/\S+) =(.*)$} $line -> label value]} { continue }
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "garbled measure $label at line $number: \"$line\""
        }
        if {[dict exists $values $label]} {
            error "measure $label printed twice (line $number)"
        }
        dict set values $label [expr {double($value)}]
    }

    foreach {label name} $labels {
        if {![dict exists $values $label]} {
            error "measure $label is missing"
        }
    }
    return $values
}
