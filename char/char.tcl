# ------------------------------------------------------------------------------
# char.tcl          egleakmon characteriser package
# ------------------------------------------------------------------------------

namespace eval eg::char {
    variable library_dir [file dirname [file normalize [info script]]]
    variable root        [file dirname $library_dir]
}

foreach part {corners cells deck measures liberty verilog compare held} {
    source [file join $eg::char::library_dir $part.tcl]
}
unset part

package provide egchar 1.0
