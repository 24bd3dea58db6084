# ============================================================================
# pkgIndex.tcl : package index of the classe sizing tool
# ============================================================================
package ifneeded classe 0.1 [list apply {{dir} {
    foreach file {
        record.tcl toml.tcl devices.tcl netlist.tcl spice.tcl workers.tcl
        designset.tcl switch.tcl driver.tcl matching.tcl pipeline.tcl macro.tcl optimise.tcl
    } {
        source [file join $dir $file]
    }
    package provide classe 0.1
}} $dir]
