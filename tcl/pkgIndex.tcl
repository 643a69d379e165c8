# ------------------------------------------------------------------------------
# pkgIndex.tcl      package index of the eg layout package
# ------------------------------------------------------------------------------

package ifneeded eg 1.0 [list source [file join $dir eg.tcl]]
