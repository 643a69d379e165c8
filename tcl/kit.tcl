# ------------------------------------------------------------------------------
# kit.tcl           device sizes read from the kit netlist
# ------------------------------------------------------------------------------

namespace eval eg::kit {
    variable reference sky130_fd_sc_hd__inv_1
    variable nfet      sky130_fd_pr__nfet_01v8
    variable pfet      sky130_fd_pr__pfet_01v8_hvt
}

proc eg::kit::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it must name the folder that holds sky130A"
    }
    set root $::env(PDK_ROOT)
    if {![file isdirectory [file join $root sky130A]]} {
        error "PDK_ROOT ($root) holds no sky130A folder"
    }
    return $root
}

proc eg::kit::netlist {} {
    return [file join [pdk_root] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

# SPICE number with an optional scale suffix
proc eg::kit::number {text} {
    set suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        error "cannot read \"$text\" as a SPICE number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $suffixes [string tolower $suffix]]}]
    }
    return $value
}

# The kit netlist gives sizes in um with a 1e-6 suffix under its scale
# option (w=650000u is 0.65 um), so the parsed value is already in um.
proc eg::kit::devices {{cell ""} {path ""}} {
    variable reference
    if {$cell eq ""} { set cell $reference }
    if {$path eq ""} { set path [netlist] }
    if {![file isfile $path]} {
        error "kit netlist $path not found"
    }

    set stream [open $path]
    set text [read $stream]
    close $stream

    set devices {}
    set inside 0
    set found 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} { continue }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} { continue }
        if {$head eq ".ends"} { break }
        if {![string match x* $head]} { continue }

        set model ""
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]+)=(.+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                set model $word
            }
        }
        if {![dict exists $params w] || ![dict exists $params l]} {
            error "device [lindex $words 0] of $cell in $path has no w or l"
        }
        lappend devices [dict create name [lindex $words 0] model $model \
            w [number [dict get $params w]] l [number [dict get $params l]]]
    }
    if {!$found} {
        error "cell $cell not found in $path"
    }
    if {$inside && ![llength $devices]} {
        error "cell $cell in $path has no devices"
    }
    return $devices
}

# DUT sizes: the footer is the reference nfet, the header the reference pfet
proc eg::kit::dut_sizes {{path ""}} {
    variable reference
    variable nfet
    variable pfet
    set sizes {}
    foreach device [devices $reference $path] {
        set model [dict get $device model]
        foreach {role kind} [list footer $nfet header $pfet] {
            if {$model eq $kind} {
                if {[dict exists $sizes $role]} {
                    error "$reference has more than one $kind"
                }
                dict set sizes $role [list [dict get $device w] [dict get $device l]]
            }
        }
    }
    foreach role {footer header} {
        if {![dict exists $sizes $role]} {
            error "$reference has no device for the $role DUT"
        }
    }
    return $sizes
}
