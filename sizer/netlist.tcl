# ============================================================================
# netlist.tcl : classe_pa macro netlist from a design record
# ============================================================================

namespace eval ::classe::netlist {}

# ----------------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------------
proc ::classe::netlist::um {value} {
    return "[format %.4g $value]u"
}

# Fingers of at most the record's finger width, each a whole 10 nm.
proc ::classe::netlist::fingers {width widest} {
    set count [expr {max(1, int(ceil(double($width) / $widest - 1e-9)))}]
    set finger [expr {double($width) / $count}]
    if {abs($finger * 100 - round($finger * 100)) > 1e-6} {
        error "netlist: width $width um does not split into $count fingers of whole 10 nm"
    }
    if {$finger < 0.3} {
        error "netlist: finger of $finger um is under 0.3 um"
    }
    return $count
}

proc ::classe::netlist::mos {name kind drain gate source body width length widest} {
    set count [fingers $width $widest]
    return [format "%-8s %-6s %-6s %-6s %-4s sg13_hv_%s w=%s l=%s ng=%d" \
        $name $drain $gate $source $body [dict get {n nmos p pmos} $kind] [um $width] [um $length] $count]
}

# ----------------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------------
proc ::classe::netlist::write {record} {
    namespace upvar ::classe::record required required
    set get [list ::classe::record::value $record]

    set ln  [{*}$get drv_ln]
    set lp  [{*}$get drv_lp]
    set wf  [{*}$get drv_wf]
    set lwn [{*}$get lat_wn]
    set lwp [{*}$get lat_wp]
    set lines {}

    lappend lines "* classe_pa : class-E switch, drivers, enable latches and MIM network"
    lappend lines ".subckt classe_pa IN EN0 EN1 EN2 VDD VSS DRAIN TANK RFOUT"

    lappend lines "" "* IN buffer for the latch clocks"
    lappend lines [mos XINBN n INB IN VSS VSS [expr {2 * $lwn}] $ln $wf]
    lappend lines [mos XINBP p INB IN VDD VDD [expr {2 * $lwp}] $lp $wf]

    foreach segment {0 1 2} {
        set en  EN$segment
        set lb  LB$segment
        set lq  LQ$segment
        set gate G$segment
        set wn  [{*}$get drv${segment}_wn]
        set wp  [{*}$get drv${segment}_wp]

        lappend lines "" "* segment $segment: latch, transparent while IN is low"
        lappend lines [mos XL${segment}AP1 p LA${segment}P $en VDD VDD $lwp $lp $wf]
        lappend lines [mos XL${segment}AP2 p $lb IN LA${segment}P VDD $lwp $lp $wf]
        lappend lines [mos XL${segment}AN2 n $lb INB LA${segment}N VSS $lwn $ln $wf]
        lappend lines [mos XL${segment}AN1 n LA${segment}N $en VSS VSS $lwn $ln $wf]
        lappend lines [mos XL${segment}QN n $lq $lb VSS VSS $lwn $ln $wf]
        lappend lines [mos XL${segment}QP p $lq $lb VDD VDD $lwp $lp $wf]
        lappend lines [mos XL${segment}BP1 p LB${segment}P $lq VDD VDD $lwp $lp $wf]
        lappend lines [mos XL${segment}BP2 p $lb INB LB${segment}P VDD $lwp $lp $wf]
        lappend lines [mos XL${segment}BN2 n $lb IN LB${segment}N VSS $lwn $ln $wf]
        lappend lines [mos XL${segment}BN1 n LB${segment}N $lq VSS VSS $lwn $ln $wf]

        lappend lines "" "* segment $segment: gate = IN AND latched enable"
        set stage D${segment}S0
        lappend lines [mos XD${segment}NN1 n $stage IN D${segment}NX VSS [lindex $wn 0] $ln $wf]
        lappend lines [mos XD${segment}NN2 n D${segment}NX $lq VSS VSS [lindex $wn 0] $ln $wf]
        lappend lines [mos XD${segment}NP1 p $stage IN VDD VDD [lindex $wp 0] $lp $wf]
        lappend lines [mos XD${segment}NP2 p $stage $lq VDD VDD [lindex $wp 0] $lp $wf]
        set last [expr {[llength $wn] - 1}]
        for {set index 1} {$index <= $last} {incr index} {
            set input $stage
            set stage [expr {$index == $last ? $gate : "D${segment}S$index"}]
            lappend lines [mos XD${segment}I${index}N n $stage $input VSS VSS [lindex $wn $index] $ln $wf]
            lappend lines [mos XD${segment}I${index}P p $stage $input VDD VDD [lindex $wp $index] $lp $wf]
        }

        lappend lines "" "* segment $segment: switch"
        set nf [{*}$get sw_nf$segment]
        set width [expr {$nf * [{*}$get sw_wf]}]
        lappend lines [mos XSW$segment n DRAIN $gate VSS VSS $width [{*}$get sw_l] [{*}$get sw_wf]]
    }

    lappend lines "" "* load network, top plate first"
    foreach {prefix plus minus} {csh DRAIN VSS  ce TANK DRAIN  cp RFOUT VSS} {
        set w [{*}$get ${prefix}_w]
        set l [{*}$get ${prefix}_l]
        for {set unit 1} {$unit <= [{*}$get ${prefix}_n]} {incr unit} {
            set name X[string toupper $prefix]$unit
            lappend lines [format "%-8s %-6s %-6s cap_cmim w=%s l=%s" \
                $name $plus $minus [um $w] [um $l]]
        }
    }

    lappend lines "" ".ends classe_pa"
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Bench parameters
# ----------------------------------------------------------------------------
# The design values that the benches take from the record, in SI units.
proc ::classe::netlist::params {record} {
    set get [list ::classe::record::value $record]
    set lines {}
    lappend lines "* design.sp : design values of [{*}$get design] for the benches"
    foreach {name key scale} {
        f0      f0      1
        duty    duty    1
        duty_tol duty_tol 1
        vcc_nom vcc_nom 1
        r_load  r_load  1
        lsh     lsh     1e-9
        ls      ls      1e-9
    } {
        lappend lines [format ".param %-9s = %.6g" $name [expr {[{*}$get $key] * $scale}]]
    }
    return [join $lines \n]\n
}

proc ::classe::netlist::save {path text} {
    set handle [open $path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.tmp $path
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# tclsh sizer/netlist.tcl RECORD NETLIST PARAMS
if {[info exists argv0] && [file tail $argv0] eq "netlist.tcl"} {
    source [file join [file dirname [info script]] record.tcl]
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh sizer/netlist.tcl RECORD NETLIST PARAMS"
        exit 2
    }
    lassign $argv source netlist params
    if {[catch {
        set record [::classe::record::check [::classe::record::read $source]]
        set cell [::classe::netlist::write $record]
        set values [::classe::netlist::params $record]
    } message]} {
        puts stderr $message
        exit 1
    }
    set banner "* Generated by sizer/netlist.tcl from $source; do not edit\n"
    ::classe::netlist::save $netlist $banner$cell
    ::classe::netlist::save $params $banner$values
}
