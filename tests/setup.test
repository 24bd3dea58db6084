# ============================================================================
# setup.test : kit location of the Makefile and the package
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
foreach file {record.tcl toml.tcl switch.tcl} {
    source [file join $::support::root sizer $file]
}

# make in the project root with PDK_ROOT taken out of the environment and
# the given words added
proc make_run {folder args} {
    return [::support::run $folder [list env -u PDK_ROOT make --no-print-directory -C $::support::root {*}$args]]
}

# ----------------------------------------------------------------------------
# Makefile
# ----------------------------------------------------------------------------
test setup-make-default-root {without PDK_ROOT, make takes the machine's kit folder} -body {
    set folder [::support::scratch]
    try {
        set run [make_run $folder -n test]
    } finally {
        ::support::discard $folder
    }
    list [dict get $run status] [regexp {tclsh tests/run.tcl} [dict get $run stdout]]
} -result {0 1}

test setup-make-no-kit {a PDK_ROOT without the kit stops make with one line naming PDK_ROOT} -body {
    set folder [::support::scratch]
    try {
        set run [make_run $folder -n views PDK_ROOT=[file join $folder nokit]]
    } finally {
        ::support::discard $folder
    }
    set message [string trim [dict get $run stderr]]
    list [expr {[dict get $run status] != 0}] [llength [split $message \n]] \
        [regexp {PDK_ROOT=\S*nokit} $message] [string trim [dict get $run stdout]]
} -result {1 1 1 {}}

test setup-make-clean-no-kit {clean needs no kit} -body {
    set folder [::support::scratch]
    try {
        set run [make_run $folder -n clean PDK_ROOT=[file join $folder nokit]]
    } finally {
        ::support::discard $folder
    }
    dict get $run status
} -result 0

# ----------------------------------------------------------------------------
# Package
# ----------------------------------------------------------------------------
test setup-package-no-root {the package names PDK_ROOT when it is not set} -body {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
    try {
        catch {::classe::switch::kit ihp-sg13g2} message
    } finally {
        array set ::env $saved
    }
    regexp {PDK_ROOT is not set} $message
} -result 1

test setup-package-no-kit {the package names the missing model file of a kit} -body {
    set saved [array get ::env PDK_ROOT]
    set folder [::support::scratch]
    set ::env(PDK_ROOT) $folder
    try {
        catch {::classe::switch::kit nokit} message
    } finally {
        unset ::env(PDK_ROOT)
        array set ::env $saved
        ::support::discard $folder
    }
    regexp {kit nokit: no \S*cornerMOShv.lib} $message
} -result 1

cleanupTests
