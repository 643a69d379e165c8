# ------------------------------------------------------------------------------
# pkgIndex.tcl      package index of the characteriser
# ------------------------------------------------------------------------------

package ifneeded egchar 1.0 [list source [file join $dir char.tcl]]
