#------------------------------------------------------------------------------
# pkgIndex.tcl  Package index of bohprim
#------------------------------------------------------------------------------
package ifneeded bohprim 0.1 [list source [file join $dir bohprim.tcl]]
