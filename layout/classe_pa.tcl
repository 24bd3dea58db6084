# ============================================================================
# classe_pa.tcl : Magic layout of the class-E stage macro
# ============================================================================

source sizer/record.tcl
source sizer/devices.tcl
source layout/plan.tcl

namespace eval ::classe::layout {
    variable record {}
    variable cells  [dict create]
    variable dry    0
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
# Coordinates are in um and may be written as expressions ($top-0.07).
proc ::classe::layout::rect {layer x1 y1 x2 y2} {
    variable dry
    if {$dry} {
        return
    }
    foreach name {x1 y1 x2 y2} {
        set $name [expr [set $name]]
    }
    set left   [snap [expr {min($x1, $x2)}]]
    set right  [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top    [snap [expr {max($y1, $y2)}]]
    if {$right <= $left || $top <= $bottom} {
        error "layout: empty $layer rectangle at $x1 $y1 $x2 $y2"
    }
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc ::classe::layout::pin {name layer x y {port 1}} {
    set x [expr $x]
    set y [expr $y]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    if {$port} {
        select clear
        select area label
        port make
        select clear
    }
}

# One cell per parameter set, drawn by the kit's generator and placed with
# its origin (the device centre) at x y.
proc ::classe::layout::generate {kind parameters x y} {
    variable cells
    variable dry
    if {$dry} {
        return
    }
    set parameters [dict merge [sg13g2::${kind}_defaults] $parameters]
    set key [list $kind $parameters]
    if {![dict exists $cells $key]} {
        set name ${kind}_[expr {[dict size $cells] + 1}]
        cellname create $name
        pushstack $name
        sg13g2::${kind}_draw $parameters
        property library    sg13g2
        property gencell    $kind
        property parameters $parameters
        popstack
        dict set cells $key $name
    }
    box values 0 0 0 0
    getcell [dict get $cells $key] child 0 0 parent [snap $x]um [snap $y]um
}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# Every MOS has its gate contacts on one side only and none of the
# generator's vias. The stripe pitch and the shift of the diffusion against
# the cell origin follow from the kit's generator rules.
proc ::classe::layout::mos {type count finger length x side edge} {
    set rules $sg13g2::ruleset
    set pitch [expr {$length + 2 * [dict get $rules gate_to_diffcont]}]
    set shift [expr {([dict get $rules gate_to_polycont] + [dict get $rules poly_surround] \
        + [dict get $rules contact_size] / 2.0 - [dict get $rules gate_extension]) / 2.0}]
    if {$side eq "top"} {
        set options {topc 1 botc 0}
        set top     $edge
        set bottom  [expr {$edge - $finger}]
        set center  [expr {$bottom + $finger / 2.0 + $shift}]
    } else {
        set options {topc 0 botc 1}
        set bottom  $edge
        set top     [expr {$edge + $finger}]
        set center  [expr {$bottom + $finger / 2.0 - $shift}]
    }
    generate sg13_hv_${type}mos [dict merge $options [dict create w $finger l $length nf $count \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0 doports 0]] $x $center
    set first [expr {$x - $count * $pitch / 2.0}]
    set stripes {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend stripes [expr {$first + $index * $pitch}]
    }
    return [dict create stripes $stripes bottom $bottom top $top \
        first $first last [lindex $stripes end]]
}

proc ::classe::layout::tap_row {type left right center} {
    set diffusion [dict get {n hvnsd p hvpsd} $type]
    set contact   [dict get {n hvnsc p hvpsc} $type]
    rect $diffusion $left     $center-0.18 $right     $center+0.18
    rect $contact   $left+0.1 $center-0.08 $right-0.1 $center+0.08
    rect m1         $left     $center-0.13 $right     $center+0.13
}

# Upright tap with its Metal3 line running to the given height.
proc ::classe::layout::tap_column {type x bottom top reach} {
    foreach name {x bottom top reach} {
        set $name [expr [set $name]]
    }
    set diffusion [dict get {n hvnsd p hvpsd} $type]
    set contact   [dict get {n hvnsc p hvpsc} $type]
    rect $diffusion $x-0.18 $bottom      $x+0.18 $top
    rect $contact   $x-0.08 $bottom+0.1  $x+0.08 $top-0.1
    rect m1         $x-0.13 $bottom+0.05 $x+0.13 $top-0.05
    rect via1       $x-0.1  $bottom+0.1  $x+0.1  $top-0.1
    rect m2         $x-0.13 $bottom+0.05 $x+0.13 $top-0.05
    rect via2       $x-0.1  $bottom+0.1  $x+0.1  $top-0.1
    rect m3         $x-0.13 [expr {min($bottom + 0.05, $reach)}] $x+0.13 [expr {max($top - 0.05, $reach)}]
}

# Via1 to via3 on one spot, with Metal2 and Metal3 pads of minimum area.
proc ::classe::layout::stack {x y} {
    set y [expr $y]
    foreach cut {via1 via2 via3} {
        rect $cut $x-0.1 $y $x+0.1 $y+0.2
    }
    foreach layer {m2 m3} {
        rect $layer $x-0.13 $y-0.18 $x+0.13 $y+0.38
    }
}

# ----------------------------------------------------------------------------
# Switch segment
# ----------------------------------------------------------------------------
# Drain stripes climb Metal1 to Metal4 with via1 to via4 along their length
# into the drain plate on Metal5, which TopVia1 ties to the TopMetal1 drain
# bus. Source stripes run Metal1 to Metal4 and leave at both ends into the
# source bands, so a stripe carries at most half its current lengthwise.
# Drain Metal3 and Metal4 stop 0.6 um short of each end, where the source
# lines widen into the bands.
proc ::classe::layout::switch_segment {x top count finger length} {
    set device [mos n $count $finger $length $x top $top]
    dict with device {}
    foreach stripe $stripes index [lsearch -all $stripes *] {
        if {$index % 2 == 0} {
            rect m2   $stripe-0.295 $bottom+0.3   $stripe+0.295 $top-0.07
            rect via1 $stripe-0.1   $bottom+0.345 $stripe+0.1   $top-0.115
            foreach layer {m3 m4} {
                rect $layer $stripe-0.295 $bottom+0.6 $stripe+0.295 $top-0.6
            }
            foreach cut {via2 via3 via4} {
                rect $cut $stripe-0.1 $bottom+0.645 $stripe+0.1 $top-0.645
            }
        } else {
            rect m1 $stripe-0.13  $bottom-0.8 $stripe+0.13  $bottom+0.07
            rect m2 $stripe-0.295 $bottom     $stripe+0.295 $top-0.07
            foreach layer {m3 m4} {
                rect $layer $stripe-0.295 $bottom $stripe+0.295 $top
            }
            foreach cut {via1 via2 via3} {
                rect $cut $stripe-0.1 $bottom+0.115 $stripe+0.1 $top-0.115
            }
        }
    }

    # Gate strap on Metal1 under the Metal2 strap of the segment, 2.86 um
    # tall, because the strap carries the gate charge sideways between the
    # last stage's NMOS and PMOS halves.
    rect m1   $first       $top+0.14   $last        $top+3.0
    rect via1 $first+0.1   $top+0.37   $last-0.1    $top+2.77

    # drain plate
    rect m5   $first-0.295 $bottom+0.6 $last+0.295  $top-0.6
    rect via5 $first-0.295 $bottom+0.6 $last+0.295  $top-2.23
}

# ----------------------------------------------------------------------------
# Last driver stage
# ----------------------------------------------------------------------------
# The last inverter sits above its segment, gates on top. Its NMOS is split
# into two halves on either side of its PMOS (from two fingers up), so the
# gate charge does not cross the whole segment sideways on the strap. Drain
# lines drop on Metal2 onto the segment's gate strap, NMOS sources drop on
# Metal3 into the upper source band and PMOS sources rise on Metal3 into the
# supply rail. Every block gets taps on either side.
proc ::classe::layout::driver {stage left right edge band rail strap} {
    foreach name {left right edge band rail strap} {
        set $name [expr [set $name]]
    }
    lassign $stage ncount nfinger nlength pcount pfinger plength
    set center [expr {($left + $right) / 2.0}]
    set x      [expr {$center - [driver_width $stage] / 2.0 + 0.18}]

    # blocks left to right, each between two taps
    set blocks {}
    foreach {type count} [driver_blocks $ncount $pcount] {
        set length [expr {$type eq "n" ? $nlength : $plength}]
        set finger [expr {$type eq "n" ? $nfinger : $pfinger}]
        if {[llength $blocks]} {
            set x [expr {$x + 2.76}]
        }
        set device [mos $type $count $finger $length \
            [expr {$x + 0.68 + $count * ($length + 0.38) / 2.0}] top $edge]
        set after [expr {[dict get $device last] + 0.68}]
        set reach [expr {$type eq "n" ? $band : $rail}]
        set tap   [expr {$type eq "n" ? "p" : "n"}]
        foreach position [list $x $after] {
            tap_column $tap $position [dict get $device bottom] $edge-0.07 $reach
        }
        if {$type eq "p"} {
            rect nwell $x-0.8 [dict get $device bottom]-0.8 $after+0.8 $edge+0.8
        }
        lappend blocks [list $type $device]
        set x $after
    }

    # Drain stripes drop on Metal2 onto the gate strap, which reaches up to
    # 0.25 um under the lowest finger. Source stripes run Metal2 to Metal4
    # and leave on Metal3 and Metal4, NMOS into the upper source band and
    # PMOS into the supply rail. Drain stripes get no Metal3, because its
    # coupling to the source lines beside it cost 0.46 points of PAE at
    # ss_hot_low.
    foreach block $blocks {
        lassign $block type device
        set half [expr {$type eq "n" ? 0.295 : 0.27}]
        dict with device {}
        foreach stripe $stripes index [lsearch -all $stripes *] {
            rect m2   $stripe-$half $bottom+0.07  $stripe+$half $top-0.07
            rect via1 $stripe-0.1   $bottom+0.115 $stripe+0.1   $top-0.115
            if {$index % 2 == 0} {
                rect m2 $stripe-$half $strap $stripe+$half $bottom+0.07
            } else {
                rect via2 $stripe-0.1 $bottom+0.115 $stripe+0.1 $top-0.115
                rect via3 $stripe-0.1 $bottom+0.115 $stripe+0.1 $top-0.115
                foreach layer {m3 m4} {
                    if {$type eq "n"} {
                        rect $layer $stripe-$half $band $stripe+$half $top-0.07
                    } else {
                        rect $layer $stripe-$half $bottom+0.07 $stripe+$half $rail
                    }
                }
            }
        }
        rect m1   $first     $top+0.14 $last     $top+0.6
        rect via1 $first+0.1 $top+0.3  $last-0.1 $top+0.5
    }
    rect m2 $left+0.15 $edge+0.25 $right-0.15 $edge+1.05
}

# ----------------------------------------------------------------------------
# Logic rows and channel
# ----------------------------------------------------------------------------
# PMOS row under the channel, NMOS row over it, gates facing the channel
# and picked up 0.6 um left of the first stripe. Channel pins leave the
# PMOS row on Metal2 and the NMOS row on Metal4, so the two rows never
# compete for a vertical track; tracks run on Metal3.
# Returns the next free x and the channel pins: net, x, end of the stub.
proc ::classe::layout::logic_device {row spec x} {
    dict with row {}
    set gate_x [expr {$x + 0.3}]
    set pitch  [expr {[dict get $spec length] + 0.38}]
    set center [expr {$gate_x + 0.6 + [dict get $spec count] * $pitch / 2.0}]
    set device [mos $type [dict get $spec count] [dict get $spec finger] [dict get $spec length] \
        $center [expr {$type eq "p" ? "top" : "bottom"}] $edge]
    set stripes [dict get $device stripes]
    set bottom  [dict get $device bottom]
    set top     [dict get $device top]
    set reach   [expr {[dict get $spec count] == 1 ? $center + 0.205 : [lindex $stripes end]}]
    set pins {}

    # gate
    if {$type eq "p"} {
        rect m1   $gate_x-0.15 $edge+0.14 $reach      $edge+0.6
        rect via1 $gate_x-0.1  $edge+0.3  $gate_x+0.1 $edge+0.5
        lappend pins [list [dict get $spec gate] $gate_x [expr {$edge + 0.25}]]
    } elseif {[dict get $spec gate] eq "VDD"} {
        # An NMOS held on by VDD takes a Metal4 strap straight down across
        # the channel and the PMOS row, which use no Metal4 there, into the
        # supply rail.
        rect m1 $gate_x-0.15 $edge-0.6 $reach $edge-0.14
        stack $gate_x $edge-0.5
        rect m4 $gate_x-0.13 $vdd_top-0.3 $gate_x+0.13 $edge-0.12
    } else {
        rect m1 $gate_x-0.15 $edge-0.6 $reach $edge-0.14
        stack $gate_x $edge-0.5
        lappend pins [list [dict get $spec gate] $gate_x [expr {$edge - 0.12}]]
    }

    # source and drain
    foreach stripe $stripes index [lsearch -all $stripes *] {
        set net [dict get $spec [expr {$index % 2 ? "odd" : "even"}]]
        if {$net eq $supply} {
            if {$type eq "p"} {
                rect via1 $stripe-0.1  $bottom+0.115 $stripe+0.1  $bottom+0.315
                rect m2   $stripe-0.13 $rail-0.35    $stripe+0.13 $bottom+0.365
                rect via2 $stripe-0.1  $rail-0.3     $stripe+0.1  $rail-0.1
            } else {
                rect via1 $stripe-0.1  $top-0.315 $stripe+0.1  $top-0.115
                rect m2   $stripe-0.13 $top-0.365 $stripe+0.13 $rail+0.35
                rect via2 $stripe-0.1  $rail+0.1  $stripe+0.1  $rail+0.3
            }
            rect via1 $stripe-0.1 $tap-0.1 $stripe+0.1 $tap+0.1
        } elseif {$type eq "p"} {
            rect via1 $stripe-0.1 $top-0.315 $stripe+0.1 $top-0.115
            lappend pins [list $net $stripe [expr {$top - 0.365}]]
        } else {
            stack $stripe $bottom+0.115
            lappend pins [list $net $stripe [expr {$bottom + 0.45}]]
        }
    }
    return [list [expr {[lindex $stripes end] + 0.6}] $pins]
}

proc ::classe::layout::place_row {row specs x} {
    set pins {}
    foreach item $specs {
        lassign [logic_device $row $item $x] x found
        foreach pin $found {
            lappend pins [list {*}$pin [dict get $row type]]
        }
    }
    return [list $x $pins]
}

# Left-edge assignment: net -> {track low high}.
proc ::classe::layout::assign_tracks {pins} {
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net {*}[dict get $spans $net]}]]
    set ends {}
    set assignment [dict create]
    foreach item $order {
        lassign $item net low high
        set chosen -1
        foreach end $ends index [lsearch -all $ends *] {
            if {$end + 0.7 < $low} {
                set chosen $index
                break
            }
        }
        if {$chosen < 0} {
            lappend ends $high
            set chosen [expr {[llength $ends] - 1}]
        } else {
            lset ends $chosen $high
        }
        dict set assignment $net [list $chosen $low $high]
    }
    return $assignment
}

# ----------------------------------------------------------------------------
# Capacitor bank
# ----------------------------------------------------------------------------
# Units of one capacitor share both plates, so each group is one merged
# Metal5 bottom plate and one merged TopMetal1 top plate over a grid of
# MIM units 0.6 um apart. Rows are returned top first as {top bottom right}.
proc ::classe::layout::cap_group_height {count length columns} {
    set rows [expr {($count + $columns - 1) / $columns}]
    return [expr {$rows * ($length + 0.6) - 0.6}]
}

proc ::classe::layout::cap_group {count width length columns left top} {
    set rows {}
    for {set unit 0} {$unit < $count} {incr unit} {
        set row    [expr {$unit / $columns}]
        set column [expr {$unit % $columns}]
        set x [expr {$left + $column * ($width + 0.6) + $width / 2.0}]
        set y [expr {$top - $row * ($length + 0.6) - $length / 2.0}]
        generate cap_cmim [dict create w $width l $length guard 0 doports 0] $x $y
        set right [expr {$x + $width / 2.0}]
        if {$column == 0} {
            lappend rows [list [expr {$y + $length / 2.0}] [expr {$y - $length / 2.0}] $right]
        } else {
            lset rows end 2 $right
        }
    }
    foreach row $rows index [lsearch -all $rows *] {
        lassign $row high low right
        rect m5 $left-0.6 $low-0.6 $right+0.6 $high+0.6
        rect m6 $left+0.2 $low+0.2 $right-0.2 $high-0.2
        if {$index > 0} {
            rect m6 $left+0.2 $high-0.2 $right-0.2 $high+0.8
        }
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------
# From the bottom: capacitor bank, lower source band, switch segments,
# upper source band, last driver stages, supply rail, logic rows, ground
# rail. Each segment owns one column, from its switch up to its logic.
proc ::classe::layout::build {} {
    variable record
    variable dry

    # devices by segment
    set devices [::classe::devices::all $record]
    set columns [columns $devices]

    # column positions
    set spine_left  0.0
    set spine_right 9.0
    set start       [expr {$spine_right + 2.0}]
    set drain_left  [expr {$spine_right + 1.74}]
    set rail_left   [expr {$spine_right + 2.06}]
    set x $start
    foreach column $columns index [lsearch -all $columns *] {
        set right [expr {$x + [dict get $column span]}]
        lset columns $index [dict merge $column [dict create left $x right $right]]
        set x $right
    }
    set row_end $x

    # channel tracks, from a pass that places without drawing
    set dry 1
    set pins {}
    foreach column $columns {
        set left [expr {[dict get $column left] + 0.3}]
        lassign [place_row {type p edge 0 supply VDD rail 0 tap 0 vdd_top 0} [dict get $column prow] $left] end found
        lappend pins {*}$found [list [dict get $column input] [expr {$end + 0.3}]]
        lassign [place_row {type n edge 0 supply VSS rail 0 tap 0 vdd_top 0} [dict get $column nrow] $left] end found
        lappend pins {*}$found
    }
    set dry 0
    foreach pin $pins {
        if {[lindex $pin 0] in {IN EN0 EN1 EN2}} {
            lappend pins [list [lindex $pin 0] [expr {[lindex $pin 1] - 1.0}]]
        }
    }
    set assignment [assign_tracks $pins]
    set tracks 0
    foreach item [dict values $assignment] {
        set tracks [expr {max($tracks, [lindex $item 0] + 1)}]
    }

    # heights
    set driver_finger 0
    set pfinger 0
    set nfinger 0
    foreach column $columns {
        set driver_finger [expr {max($driver_finger, [lindex [dict get $column stage] 1], \
            [lindex [dict get $column stage] 4])}]
        foreach item [dict get $column prow] {
            set pfinger [expr {max($pfinger, [dict get $item finger])}]
        }
        foreach item [dict get $column nrow] {
            set nfinger [expr {max($nfinger, [dict get $item finger])}]
        }
    }
    set bottom      0.0
    set top         [lindex [dict get [lindex $columns 0] switch] 1]
    set low_band    6.0
    set band        [expr {$top + 3.0}]
    set driver_edge [expr {$band + 0.8 + $driver_finger}]
    set vdd_low     [expr {max($driver_edge + 2.1, $band + 5.36)}]
    set vdd_high    [expr {$vdd_low + 3.0}]
    set ntap        [expr {$vdd_high + 0.7}]
    set pedge       [expr {$ntap + 0.88 + $pfinger}]
    set channel     [expr {$pedge + 1.1}]
    set nedge       [expr {$channel + $tracks * 0.5 + 0.9}]
    set ptap        [expr {$nedge + $nfinger + 0.9}]
    set vss_low     [expr {$ptap + 0.78}]
    set vss_high    [expr {$vss_low + 3.0}]
    set sh_top      [expr {$bottom - $low_band - 0.6}]

    # capacitor columns for the smallest bounding box
    set groups {}
    foreach role {csh ce cp} {
        set units [::classe::devices::pick $devices role $role]
        set first [lindex $units 0]
        lappend groups [list [llength $units] [dict get $first width] [dict get $first length]]
    }
    set best {}
    for {set across 1} {$across <= 16} {incr across} {
        set height 9.0
        set width  0
        foreach group $groups {
            lassign $group n w l
            set height [expr {$height + [cap_group_height $n $l $across]}]
            set width  [expr {max($width, min($n, $across) * ($w + 0.6))}]
        }
        # The shunt group must reach past the spine for the drain bus to land.
        lassign [lindex $groups 0] n w
        set left [expr {max(0.6, $drain_left + 2.44 - min($n, $across) * ($w + 0.6))}]
        set area [expr {max($row_end, $left + $width) * ($vss_high - $sh_top + $height)}]
        if {$best eq {} || $area < [lindex $best 1]} {
            set best [list $across $area $left]
        }
    }
    lassign $best across area cap_left
    set right_end $row_end
    foreach group $groups {
        lassign $group n w
        set right_end [expr {max($right_end, $cap_left + min($n, $across) * ($w + 0.6))}]
    }

    # capacitor bank
    lassign [lindex $groups 0] n w l
    set shunt     [cap_group $n $w $l $across $cap_left $sh_top]
    set sh_bottom [lindex $shunt end 1]
    set e_top     [expr {$sh_bottom - 3.68}]
    lassign [lindex $groups 1] n w l
    set series    [cap_group $n $w $l $across $cap_left $e_top]
    set e_bottom  [lindex $series end 1]
    set p_top     [expr {$e_bottom - 1.8}]
    lassign [lindex $groups 2] n w l
    set parallel  [cap_group $n $w $l $across $cap_left $p_top]
    set p_bottom  [lindex $parallel end 1]

    # drain to the series capacitor's bottom plate
    set reach [expr {min([lindex $shunt end 2], [lindex $series 0 2])}]
    rect m6   $cap_left+0.2  $sh_bottom-2.14 $reach-0.2                $sh_bottom+0.2
    rect via5 $cap_left+0.52 $sh_bottom-1.82 $reach-0.52               $sh_bottom-1.2
    rect m5   $cap_left-0.6  $e_top+0.6      [lindex $series 0 2]+0.6  $sh_bottom-1.2

    # source spine
    rect m6   $spine_left      $sh_top+1.5  $spine_right      $vss_high+0.32
    rect via5 $spine_left+0.32 $sh_top+1.82 $spine_right-0.32 $bottom-0.05

    # The output capacitor's ground plate reaches the source plate on
    # TopMetal2, over the bank. Its landing under the group is two rows
    # deep, TopVia1 above and TopVia2 below, so that both run the group's
    # whole width, and the strap is wide, because C_P's current crosses the
    # bank's whole height on it.
    set island  [expr {$p_bottom - 1.44}]
    set p_right [expr {max([lindex $parallel 0 2], $cap_left + 9.5)}]
    set strap   [expr {min(24.0, $p_right - 0.2 - $cap_left)}]
    rect m5   $cap_left-0.6 $island-3.68 $p_right+0.6  $p_bottom-0.6
    rect m6   $cap_left     $island-7.4  $p_right-0.2  $island
    rect via5 $cap_left+0.32 $island-3.58 $p_right-0.52 $island-0.32
    rect via6 $cap_left     $island-7.4  $p_right-0.2  $island-4.4
    rect m7   $cap_left     $island-7.4  $p_right-0.2  $island-4.4
    rect m7   $cap_left     $island-7.4  $cap_left+$strap $band+3.3

    # lower source band
    rect m2 $spine_left $bottom-$low_band $right_end $bottom+0.06
    foreach layer {m3 m4} {
        rect $layer $spine_left $bottom-$low_band $right_end $bottom+0.36
    }
    rect m5   $spine_left     $bottom-$low_band     $right_end     $bottom-0.05
    rect via2 $spine_left+0.1 $bottom-$low_band+0.1 $right_end-0.1 $bottom-0.25
    rect via3 $spine_left+0.1 $bottom-$low_band+0.1 $right_end-0.1 $bottom-0.25
    rect via4 $spine_left+0.1 $bottom-$low_band+0.1 $right_end-0.1 $bottom-0.1
    tap_row p $start+0.2 $right_end-0.3 $bottom-1.0
    rect m1   $start+0.2 $bottom-1.25 $right_end-0.3 $bottom-0.75
    rect via1 $start+0.3 $bottom-1.1  $right_end-0.4 $bottom-0.9

    # upper source band
    foreach layer {m3 m4} {
        rect $layer $spine_left $top-0.36 $right_end $band
    }
    rect m5   $spine_left      $top+0.05 $right_end      $band
    rect via3 $spine_left+0.1  $top+0.2  $right_end-0.1  $band-0.1
    rect via4 $spine_left+0.1  $top+0.15 $right_end-0.1  $band-0.1
    rect via5 $spine_left+0.32 $top+0.05 $right_end-0.32 $band
    rect m6   $spine_left      $top-0.27 $right_end      $band+3.3

    # The switch source returns on a TopMetal2 plate over the drain bus,
    # tied to the upper band and the spine along their whole length. The
    # bands alone left the far segment 100 um of thin metal from the spine.
    rect m7   $spine_left $bottom-$low_band $right_end   $band+3.3
    rect via6 $spine_left $top-0.27         $right_end   $band+3.3
    rect via6 $spine_left $sh_top+1.5       $spine_right $top-0.27

    # drain bus
    rect m6 $drain_left $sh_top+0.7 $right_end                  $top-1.91
    rect m6 $drain_left $sh_top-1.0 [lindex $shunt 0 2]-0.2     $sh_top+0.8

    # segments and their last stages
    foreach column $columns {
        dict with column {}
        lassign $switch count finger length
        set middle [expr {($left + $right) / 2.0}]
        switch_segment $middle $top $count $finger $length
        set strap_top [expr {$driver_edge - max([lindex $stage 1], [lindex $stage 4]) - 0.25}]
        rect m2 $left+0.15 $top+0.3 $right-0.15 $strap_top
        pin $gate m2 $middle $top+0.8 0
        driver $stage $left $right $driver_edge $band $vdd_low+0.5 $top+0.8
    }

    # supply and ground rails
    foreach {low high from} [list $vdd_low $vdd_high $rail_left $vss_low $vss_high $spine_left] {
        foreach layer {m3 m4 m5} {
            rect $layer $from $low $right_end $high
        }
        rect via3 $from+0.1 $low+0.1 $right_end-0.1 $high-0.1
        rect via4 $from+0.1 $low+0.1 $right_end-0.1 $high-0.1
        rect via5 [expr {max($from, $spine_left + 0.32)}] $low $right_end-0.32 $high
        rect m6   [expr {$from == $spine_left ? $from : $from - 0.32}] $low-0.32 $right_end $high+0.32
    }

    # logic rows
    tap_row n $start+0.2 $right_end-1.0 $ntap
    tap_row p $start+0.2 $right_end-1.0 $ptap
    rect nwell $start-0.5 $ntap-0.8 $right_end-0.2 $pedge+0.75
    set prow [dict create type p edge $pedge supply VDD rail $vdd_high tap $ntap vdd_top $vdd_high]
    set nrow [dict create type n edge $nedge supply VSS rail $vss_low  tap $ptap vdd_top $vdd_high]
    set pins {}
    foreach column $columns {
        set left [expr {[dict get $column left] + 0.3}]
        lassign [place_row $prow [dict get $column prow] $left] end found
        lappend pins {*}$found [list [dict get $column input] [expr {$end + 0.3}] [expr {$driver_edge + 0.65}] p]
        lassign [place_row $nrow [dict get $column nrow] $left] end found
        lappend pins {*}$found
    }

    # channel
    dict for {net item} $assignment {
        lassign $item index low high
        set y [expr {$channel + 0.25 + $index * 0.5}]
        rect m3 $low-0.2 $y-0.13 $high+0.2 $y+0.13
        if {$net in {IN EN0 EN1 EN2}} {
            pin $net m3 $low+0.3 $y
        } elseif {$net in {CLR PORX}} {
            # labelled for the benches' probes, not ports
            pin $net m3 $low+0.3 $y 0
        }
    }
    foreach pin $pins {
        lassign $pin net x from type
        set y [expr {$channel + 0.25 + [lindex [dict get $assignment $net] 0] * 0.5}]
        if {$type eq "p"} {
            rect m2   $x-0.13 $from  $x+0.13 $y+0.145
            rect via2 $x-0.1  $y-0.1 $x+0.1  $y+0.1
        } else {
            rect m4   $x-0.13 $y-0.145 $x+0.13 $from
            rect via3 $x-0.1  $y-0.1   $x+0.1  $y+0.1
        }
    }

    # ports
    pin VSS   m6 [expr {($spine_left + $spine_right) / 2.0}] $bottom
    pin VDD   m6 $rail_left+1.0  [expr {($vdd_low + $vdd_high) / 2.0}]
    pin DRAIN m6 $drain_left+1.0 $bottom+1.0
    lassign [lindex $series 0] high low
    pin TANK  m6 $cap_left+2.0   [expr {($high + $low) / 2.0}]
    lassign [lindex $parallel 0] high low
    pin RFOUT m6 $cap_left+2.0   [expr {($high + $low) / 2.0}]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
if {[catch {
    set source [expr {[info exists ::env(RECORD)] ? $::env(RECORD) : "designs/pa990.record.tcl"}]
    set ::classe::layout::record [::classe::record::check [::classe::record::read $source]]
    drc off
    box values 0 0 0 0
    cellname create classe_pa
    load classe_pa
    ::classe::layout::build
    select top cell
    puts "classe_pa: bounding box [box width] x [box height] um"
    file mkdir build/gds
    gds write build/gds/classe_pa.gds
}]} {
    puts stderr "classe_pa.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
