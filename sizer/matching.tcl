# ============================================================================
# matching.tcl : step 3, output L-section and series resonator
# ============================================================================

namespace eval ::classe::matching {
    variable pi [expr {acos(-1)}]
}

# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------
# The L-section takes r_load down to R_opt with shunt C_P at the load and
# series L_m on the low side. L_m joins the resonator's L_0 in L_s, and C_e
# holds the resonator capacitance and the excess reactance X, so the drain
# sees R_opt + jX at f0. values are step 1's circuit (r_opt, x, l0, ce).
proc ::classe::matching::network {values r_load f0} {
    variable pi
    foreach key {r_opt x l0 ce} {
        if {![dict exists $values $key]} {
            error "matching: key $key: missing from step 1"
        }
        ::classe::record::number $key [dict get $values $key]
    }
    ::classe::record::number r_load $r_load
    ::classe::record::number f0 $f0
    dict with values {}
    foreach {key value} [list r_load $r_load f0 $f0 r_opt $r_opt] {
        if {$value <= 0} {
            error "matching: key $key: $value is not positive"
        }
    }
    if {$r_opt >= $r_load} {
        error "matching: key r_opt: $r_opt ohm is not below the load of $r_load ohm, so a low-pass L-section cannot match it"
    }
    if {$l0 <= 0 || $ce <= 0} {
        error "matching: key q_loaded: L_0 = $l0 H and C_e = $ce F, both must be positive (Q_L above KX)"
    }

    set omega [expr {2 * $pi * $f0}]
    set qm [expr {sqrt(double($r_load) / $r_opt - 1)}]
    set lm [expr {$qm * $r_opt / $omega}]
    set cp [expr {$qm / ($omega * $r_load)}]
    return [dict create r_opt $r_opt r_load $r_load x $x qm $qm \
        lm $lm l0 $l0 ls [expr {$l0 + $lm}] ce $ce cp $cp]
}

# Impedance into C_e, L_s and C_P with the load at f, as {real imag}.
proc ::classe::matching::impedance {network f} {
    variable pi
    dict with network {}
    set omega [expr {2 * $pi * $f}]
    set b [expr {$omega * $cp * $r_load}]
    set denominator [expr {1 + $b * $b}]
    set real [expr {$r_load / $denominator}]
    set imag [expr {-$r_load * $b / $denominator + $omega * $ls - 1.0 / ($omega * $ce)}]
    return [list $real $imag]
}

# ----------------------------------------------------------------------------
# Check run
# ----------------------------------------------------------------------------
# ngspice AC run of the network alone, driven from the drain side by a 1 V
# source. A current source there would leave C_e's node without a dc path.
proc ::classe::matching::deck {network f} {
    dict with network {}
    return [join [list \
        "* output network of step 3 at [format %.6g $f] Hz" \
        "vin drain 0 dc 0 ac 1" \
        [format "ce drain mid %.9g" $ce] \
        [format "ls mid out %.9g" $ls] \
        [format "cp out 0 %.9g" $cp] \
        [format "rload out 0 %.9g" $r_load] \
        ".control" \
        [format "ac lin 1 %.9g %.9g" $f $f] \
        "let z = -1 / vin#branch" \
        "let zr = real(z)" \
        "let zi = imag(z)" \
        "echo \"zr = \$&zr\"" \
        "echo \"zi = \$&zi\"" \
        ".endc" \
        ".end"] \n]\n
}

proc ::classe::matching::ac_run {folder network f} {
    set values [::classe::spice::run $folder [deck $network $f] {zr zi}]
    return [list [dict get $values zr] [dict get $values zi]]
}

# ----------------------------------------------------------------------------
# Step 3
# ----------------------------------------------------------------------------
# Steps 1 and 3 from a design file, with the load of key r_load.
proc ::classe::matching::step {design} {
    if {![dict exists $design r_load]} {
        error "matching: key r_load: missing"
    }
    set r_load [::classe::record::number r_load [lindex [dict get $design r_load] 0]]
    lassign [::classe::designset::step $design] record set values
    set f0 [::classe::record::value $record f0]
    return [list [network $values $r_load $f0] $record]
}
