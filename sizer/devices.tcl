# ============================================================================
# devices.tcl : devices and nets of the classe_pa macro
# ============================================================================

namespace eval ::classe::devices {}

# ----------------------------------------------------------------------------
# Device records
# ----------------------------------------------------------------------------
# Fingers of at most the given width, each a whole 10 nm.
proc ::classe::devices::fingers {width widest} {
    set count [expr {max(1, int(ceil(double($width) / $widest - 1e-9)))}]
    set finger [expr {double($width) / $count}]
    if {abs($finger * 100 - round($finger * 100)) > 1e-6} {
        error "devices: width $width um does not split into $count fingers of whole 10 nm"
    }
    if {$finger < 0.3} {
        error "devices: finger of $finger um is under 0.3 um"
    }
    return $count
}

# The trailing pairs give segment and role, and stage and slot where they
# apply. Slot orders the devices of one kind within the segment's logic
# row in the layout. The last stage and the switch have their own places
# and no slot.
proc ::classe::devices::mos {name kind drain gate source width length widest args} {
    set count [fingers $width $widest]
    return [dict merge [dict create \
        name    $name \
        kind    $kind \
        drain   $drain \
        gate    $gate \
        source  $source \
        body    [dict get {n VSS p VDD} $kind] \
        width   $width \
        length  $length \
        finger  [expr {double($width) / $count}] \
        count   $count \
        segment {} \
        role    {} \
        stage   {} \
        slot    {}] $args]
}

proc ::classe::devices::mim {name plus minus width length role} {
    return [dict create name $name kind mim plus $plus minus $minus \
        width $width length $length role $role]
}

# ----------------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------------
# The power-up clear senses VDD: PORX sits a PMOS threshold under VDD,
# held down by a long NMOS, and three inverters turn it into CLR, which is
# high while VDD is below about two thresholds and pulls every latch output
# LQ to 0 (design review S1, P5). Its sizes are fixed, not sized by the
# steps: {name kind drain gate source width length}.
proc ::classe::devices::clear_devices {} {
    return {
        XPORPD  p  PORX  PORX  VDD  2.0  0.4
        XPORNL  n  PORX  VDD   VSS  0.6  10.0
        XPOR1N  n  PORA  PORX  VSS  0.6  0.45
        XPOR1P  p  PORA  PORX  VDD  1.0  0.4
        XPOR2N  n  PORB  PORA  VSS  0.6  0.45
        XPOR2P  p  PORB  PORA  VDD  1.0  0.4
        XPOR3N  n  CLR   PORB  VSS  1.2  0.45
        XPOR3P  p  CLR   PORB  VDD  2.0  0.4
    }
}

# Width of the NMOS that clears a latch output, in um.
proc ::classe::devices::clear_width {} {
    return 1.2
}

# Devices in netlist order. Each segment has its own IN buffer at the head
# of its rows, so that the latch clock INB runs only inside its column.
# The power-up clear stands at the end of segment 2's rows, the widest.
proc ::classe::devices::all {record} {
    set get [list ::classe::record::value $record]
    set length [dict create n [{*}$get drv_ln] p [{*}$get drv_lp]]
    set latch  [dict create n [{*}$get lat_wn] p [{*}$get lat_wp]]
    set wf     [{*}$get drv_wf]
    set devices {}

    # power-up clear
    set slot 30
    foreach {name kind drain gate_net source width len} [clear_devices] {
        lappend devices [mos $name $kind $drain $gate_net $source $width $len $wf \
            segment 2 role clear slot [incr slot]]
    }

    foreach segment {0 1 2} {
        # IN buffer of the segment's latch clock
        foreach kind {n p} rail {VSS VDD} {
            lappend devices [mos XINB$segment[string toupper $kind] $kind INB$segment IN $rail \
                [expr {2 * [dict get $latch $kind]}] [dict get $length $kind] $wf \
                segment $segment role buffer slot 0]
        }

        set en   EN$segment
        set lb   LB$segment
        set lq   LQ$segment
        set lap  LA${segment}P
        set lan  LA${segment}N
        set lbp  LB${segment}P
        set lbn  LB${segment}N
        set inb  INB$segment
        set gate G$segment
        set wn   [{*}$get drv${segment}_wn]
        set wp   [{*}$get drv${segment}_wp]

        # latch
        foreach {suffix kind drain gate_net source slot} [list \
            AP1  p  $lap  $en   VDD   1 \
            AP2  p  $lb   IN    $lap  2 \
            AN2  n  $lb   $inb  $lan  2 \
            AN1  n  $lan  $en   VSS   1 \
            QN   n  $lq   $lb   VSS   5 \
            QP   p  $lq   $lb   VDD   5 \
            BP1  p  $lbp  $lq   VDD   4 \
            BP2  p  $lb   $inb  $lbp  3 \
            BN2  n  $lb   IN    $lbn  3 \
            BN1  n  $lbn  $lq   VSS   4 \
        ] {
            lappend devices [mos XL$segment$suffix $kind $drain $gate_net $source \
                [dict get $latch $kind] [dict get $length $kind] $wf \
                segment $segment role latch slot $slot]
        }
        lappend devices [mos XL${segment}CN n $lq CLR VSS [clear_width] [dict get $length n] $wf \
            segment $segment role latch slot 6]

        # NAND, series NMOS each of the stage's full width
        set stage D${segment}S0
        foreach {suffix kind drain gate_net source slot} [list \
            NN1  n  $stage         IN   D${segment}NX  8 \
            NN2  n  D${segment}NX  $lq  VSS            7 \
            NP1  p  $stage         IN   VDD            7 \
            NP2  p  $stage         $lq  VDD            8 \
        ] {
            lappend devices [mos XD$segment$suffix $kind $drain $gate_net $source \
                [lindex [set w$kind] 0] [dict get $length $kind] $wf \
                segment $segment role nand stage 0 slot $slot]
        }

        # inverters, the last one driving the switch
        set last [expr {[llength $wn] - 1}]
        for {set index 1} {$index <= $last} {incr index} {
            set input $stage
            if {$index == $last} {
                set stage $gate
                set place [list role last]
            } else {
                set stage D${segment}S$index
                set place [list role inverter slot [expr {8 + $index}]]
            }
            foreach kind {n p} rail {VSS VDD} {
                set width [lindex [set w$kind] $index]
                lappend devices [mos XD${segment}I$index[string toupper $kind] $kind \
                    $stage $input $rail $width [dict get $length $kind] $wf \
                    segment $segment stage $index {*}$place]
            }
        }

        # switch
        set width [expr {[{*}$get sw_nf$segment] * [{*}$get sw_wf]}]
        lappend devices [mos XSW$segment n DRAIN $gate VSS $width [{*}$get sw_l] [{*}$get sw_wf] \
            segment $segment role switch]
    }

    # load network
    foreach {role plus minus} {csh DRAIN VSS  ce TANK DRAIN  cp RFOUT VSS} {
        for {set unit 1} {$unit <= [{*}$get ${role}_n]} {incr unit} {
            lappend devices [mim X[string toupper $role]$unit $plus $minus \
                [{*}$get ${role}_w] [{*}$get ${role}_l] $role]
        }
    }
    return $devices
}

# ----------------------------------------------------------------------------
# Selection
# ----------------------------------------------------------------------------
# Devices whose every given key has the given value, in list order.
proc ::classe::devices::pick {devices args} {
    return [lmap device $devices {
        set match 1
        dict for {key value} $args {
            if {![dict exists $device $key] || [dict get $device $key] ne $value} {
                set match 0
                break
            }
        }
        if {!$match} {
            continue
        }
        set device
    }]
}
