# ============================================================================
# plan.tcl : device columns of the classe_pa layout
# ============================================================================

namespace eval ::classe::layout {}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
proc ::classe::layout::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# A logic row entry: the source stripes are the odd ones, the drain
# stripes the even ones.
proc ::classe::layout::spec {device} {
    return [dict create \
        name   [dict get $device name] \
        type   [dict get $device kind] \
        count  [dict get $device count] \
        finger [snap [dict get $device finger]] \
        length [dict get $device length] \
        gate   [dict get $device gate] \
        even   [dict get $device drain] \
        odd    [dict get $device source]]
}

proc ::classe::layout::row_width {specs} {
    set total 0.3
    foreach item $specs {
        set total [expr {$total + [dict get $item count] * ([dict get $item length] + 0.38) + 1.5}]
    }
    return $total
}

# The last stage's NMOS is split in two halves on either side of its
# PMOS, so that the gate strap carries the gate charge at most a quarter of
# the segment sideways. A block is a device between two taps, and blocks
# stand 2.76 um apart, tap to tap.
proc ::classe::layout::driver_blocks {ncount pcount} {
    if {$ncount < 2} {
        return [list n $ncount p $pcount]
    }
    set first [expr {($ncount + 1) / 2}]
    return [list n $first p $pcount n [expr {$ncount - $first}]]
}

proc ::classe::layout::driver_width {stage} {
    lassign $stage ncount nfinger nlength pcount pfinger plength
    set blocks [driver_blocks $ncount $pcount]
    set count [expr {[llength $blocks] / 2}]
    return [expr {$ncount * ($nlength + 0.38) + $pcount * ($plength + 0.38) \
        + 1.36 * $count + 2.76 * ($count - 1) + 1.04}]
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
# Logic row of one kind, left to right by slot.
proc ::classe::layout::row {devices kind} {
    set placed {}
    foreach device [::classe::devices::pick $devices kind $kind] {
        if {[dict get $device slot] ne ""} {
            lappend placed [list [dict get $device slot] [spec $device]]
        }
    }
    if {[llength [lsort -integer -unique -index 0 $placed]] != [llength $placed]} {
        error "layout: two devices share a slot in the $kind row"
    }
    return [lmap item [lsort -integer -index 0 $placed] {lindex $item 1}]
}

# One column a segment, from its switch up to its logic rows. The last
# driver stage is {ncount nfinger nlength pcount pfinger plength}.
proc ::classe::layout::columns {devices} {
    set columns {}
    set segments [lsort -integer -unique [lmap device \
        [::classe::devices::pick $devices role switch] {dict get $device segment}]]
    foreach segment $segments {
        set members [::classe::devices::pick $devices segment $segment]
        set switch  [lindex [::classe::devices::pick $members role switch] 0]
        set stage   {}
        foreach kind {n p} {
            set found [::classe::devices::pick $members role last kind $kind]
            if {[llength $found] != 1} {
                error "layout: segment $segment has [llength $found] last-stage devices of kind $kind"
            }
            set device [lindex $found 0]
            lappend stage [dict get $device count] [snap [dict get $device finger]] \
                [dict get $device length]
        }
        set input  [dict get [lindex [::classe::devices::pick $members role last] 0] gate]
        set prow   [row $members p]
        set nrow   [row $members n]
        set count  [dict get $switch count]
        set length [dict get $switch length]
        set span   [expr {max($count * ($length + 0.38) + 0.59, [driver_width $stage], \
            [row_width $prow] + 0.9, [row_width $nrow]) + 0.6}]
        lappend columns [dict create \
            segment $segment \
            gate    [dict get $switch gate] \
            switch  [list $count [snap [dict get $switch finger]] $length] \
            stage   $stage \
            prow    $prow \
            nrow    $nrow \
            input   $input \
            span    $span]
    }
    return $columns
}
