# ============================================================================
# pkgIndex.tcl : package index of the classe sizing tool
# ============================================================================
package ifneeded classe 0.1 [list apply {{dir} {
    source [file join $dir record.tcl]
    source [file join $dir devices.tcl]
    source [file join $dir netlist.tcl]
    source [file join $dir spice.tcl]
    source [file join $dir workers.tcl]
    source [file join $dir designset.tcl]
    source [file join $dir switch.tcl]
    source [file join $dir driver.tcl]
    source [file join $dir matching.tcl]
    source [file join $dir pipeline.tcl]
    source [file join $dir optimise.tcl]
    package provide classe 0.1
}} $dir]
