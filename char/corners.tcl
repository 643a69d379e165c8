# ------------------------------------------------------------------------------
# corners.tcl       characterisation corners
# ------------------------------------------------------------------------------

namespace eval eg::char {

    # --------------------------------------------------------------------------
    # corners by the name that make sim takes
    # --------------------------------------------------------------------------
    variable corners {
        tt  {name tt_025C_1v80  process tt  vdd 1.80  temp 25}
        ss  {name ss_100C_1v60  process ss  vdd 1.60  temp 100}
    }

    variable library egleakmon
}

proc eg::char::corner {key} {
    variable corners
    if {![dict exists $corners $key]} {
        error "unknown corner \"$key\"; the corners are [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $key]
}

proc eg::char::corner_keys {} {
    variable corners
    return [dict keys $corners]
}

proc eg::char::library_name {key} {
    variable library
    return ${library}__[dict get [corner $key] name]
}

proc eg::char::cell_library_name {key cell} {
    return ${cell}__[dict get [corner $key] name]
}

proc eg::char::reference_library_name {key} {
    variable library
    return ${library}_reference__[dict get [corner $key] name]
}

proc eg::char::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it must name the folder that holds sky130A"
    }
    return $::env(PDK_ROOT)
}

proc eg::char::model_library {} {
    set path [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "model library $path not found"
    }
    return $path
}

proc eg::char::kit_liberty {key} {
    set path [file join [pdk_root] sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__[dict get [corner $key] name].lib]
    if {![file isfile $path]} {
        error "kit Liberty $path not found"
    }
    return $path
}

proc eg::char::kit_lef {} {
    set path [file join [pdk_root] sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    if {![file isfile $path]} {
        error "kit LEF $path not found"
    }
    return $path
}

proc eg::char::kit_spice {} {
    set path [file join [pdk_root] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file isfile $path]} {
        error "kit netlist $path not found"
    }
    return $path
}

# the kit's ngspice settings, which it asks to be the run folder's .spiceinit
proc eg::char::spice_init {} {
    set path [file join [pdk_root] sky130A libs.tech combined spinit]
    if {![file isfile $path]} {
        error "kit ngspice settings $path not found"
    }
    return $path
}
