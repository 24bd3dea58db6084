# ============================================================================
# pipeline.test : steps 1 to 3 into the design record
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
foreach file {record.tcl toml.tcl devices.tcl netlist.tcl spice.tcl workers.tcl designset.tcl switch.tcl driver.tcl \
        matching.tcl pipeline.tcl} {
    source [file join $::support::root sizer $file]
}

set tool   [file join $::support::root bin classe-size]
set limits [::classe::switch::limits [file join $::support::root signoff classe_pa.limits.toml]]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted: $message"
    }
    if {![regexp -- $pattern $message]} {
        return "message does not match '$pattern': $message"
    }
    return ""
}

proc design_case {name} {
    return [::classe::record::read [::support::record_case $name pipeline]]
}

proc tool {folder args} {
    return [::support::run $folder [list [info nameofexecutable] $::tool {*}$args]]
}

# Capacitance of count cap_cmim units by an ngspice AC run at 1 MHz.
proc mim_spice {count width length} {
    set folder [::support::scratch]
    set lines [list "* cap_cmim units" ".lib [file join $::models cornerCAP.lib] cap_typ" \
        "vin a 0 dc 0 ac 1"]
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend lines "xc$unit a 0 cap_cmim w=${width}u l=${length}u"
    }
    lappend lines ".control" "ac lin 1 1e6 1e6" \
        "let c = -imag(vin#branch) / (2 * pi * 1e6)" "echo \"c = \$&c\"" ".endc" ".end"
    try {
        return [dict get [::classe::spice::run [file join $folder run] [join $lines \n]\n c] c]
    } finally {
        ::support::discard $folder
    }
}

# Drain charge of a device from 0 to vpeak, by small-signal C_dd at points
# of the drain bias, the gate at 0.
proc output_ac {name vpeak count {points 24}} {
    set corner [::classe::switch::corner $::limits $name]
    set kit [::classe::switch::kit [dict get $::limits kit]]
    set lines [list ".control" "let point = 0" "while point <= $points" \
        "  alter vd dc = $vpeak * point / $points" \
        "  ac lin 1 1e6 1e6" \
        "  let cdd = -imag(i(vd)) / (2 * pi * 1e6)" \
        "  echo \"cdd_\$&point = \$&cdd\"" \
        "  destroy" "  let point = point + 1" "end" ".endc"]
    set names [lmap index [lsort -integer [::support::range 0 $points]] {set index cdd_$index}]
    set folder [::support::scratch]
    try {
        set values [::classe::switch::finger_run [file join $folder run] $kit $corner \
            "Drain capacitance over bias" 0 "dc 0 ac 1" 0.45 10 $lines $names $count]
    } finally {
        ::support::discard $folder
    }
    set charge 0.0
    for {set index 0} {$index < $points} {incr index} {
        set charge [expr {$charge + 0.5 * ([dict get $values cdd_$index] \
            + [dict get $values cdd_[expr {$index + 1}]]) * $vpeak / $points}]
    }
    return [expr {$charge / $vpeak}]
}

proc ::support::range {from to} {
    set list {}
    for {set index $from} {$index <= $to} {incr index} {
        lappend list $index
    }
    return $list
}

# A step 2 result as ::classe::switch::step returns it, for the record.
proc second {unit} {
    set entries [dict create drv_wf [list $::classe::driver::widest um]]
    foreach segment {0 1 2} {
        set factor [expr {1 << $segment}]
        dict set entries drv${segment}_wn [list [list 0.7 [expr {2.1 * $factor}]] um]
        dict set entries drv${segment}_wp [list [list 1.05 [expr {2.1 * $factor}]] um]
    }
    return [dict create segments [list $unit [expr {2 * $unit}] [expr {4 * $unit}]] \
        driver [dict create entries $entries]]
}

# The result of a run with step 2 and the switch measurement replaced.
proc result {design coss} {
    lassign [::classe::pipeline::inputs $design] design values
    lassign [::classe::designset::step $design] first set circuit
    set sized [dict merge [dict remove $design pout] \
        [dict create r_opt [list [::classe::record::value $first r_opt] ohm]]]
    lassign [::classe::matching::step $sized] network
    set wiring [expr {[dict get $values drain_wiring] * 1e-15 * 98}]
    set csh [dict get $circuit csh]
    return [dict create first $first set $set circuit $circuit second [second 14] \
        network $network values $values design $design coss $coss wiring $wiring \
        fingers 98 csh $csh mim [::classe::pipeline::shunt $csh $coss $wiring]]
}

# ----------------------------------------------------------------------------
# MIM units
# ----------------------------------------------------------------------------
# The kit's model gives 1.5 fF/um2 and 0.04 fF/um of edge, so one unit of
# 30 x 30 um is 1.35 pF + 4.8 fF.
test pipeline-mim-hand {one unit of 30 x 30 um is 1.3548 pF} -body {
    format %.6g [expr {1e12 * [::classe::pipeline::mim_value 1 30 30]}]
} -result 1.3548

foreach capacitance {0.5e-12 2.2251e-12 10.7507e-12} {
    test pipeline-mim-spice-$capacitance "the units for $capacitance F measure within 0.1 % in ngspice" -body {
        lassign [::classe::pipeline::mim csh $capacitance 30] count length
        set measured [mim_spice $count 30 $length]
        ::support::compare [dict create c $measured] [list c $capacitance 0.001 rel]
    } -result {}
}

test pipeline-mim-one-unit {exactly one unit of 30 x 30 um stays one unit} -body {
    ::classe::pipeline::mim csh [::classe::pipeline::mim_value 1 30 30] 30
} -result {1 30}

test pipeline-mim-two-units {0.1 % above one unit of 30 x 30 um takes two} -body {
    lindex [::classe::pipeline::mim csh [expr {1.001 * [::classe::pipeline::mim_value 1 30 30]}] 30] 0
} -result 2

foreach {name capacitance width pattern} {
    zero        0          30  {key csh: 0 pF is not positive}
    negative    -1e-12     30  {key csh: -1 pF is not positive}
    garbled     1,5e-12    30  {key csh: not a number}
    below-unit  0.05e-12   30  {less than one unit of 30 x 2 um}
    wide        1e-12      31  {key csh_w: 31 um is outside}
} {
    test pipeline-mim-refused-$name "MIM units refuse $name" -body {
        refused {::classe::pipeline::mim csh $capacitance $width} $pattern
    } -result {}
}

# ----------------------------------------------------------------------------
# C_SH less the switch and wiring
# ----------------------------------------------------------------------------
test pipeline-shunt-hand {3.4429 - 0.3554 - 0.8624 pF leaves 2.2251 pF} -body {
    format %.4f [expr {1e12 * [::classe::pipeline::shunt 3.4429e-12 0.3554e-12 0.8624e-12]}]
} -result 2.2251

test pipeline-shunt-inside {C_SH 1 fF above the others is kept} -body {
    format %.4f [expr {1e15 * [::classe::pipeline::shunt 1.001e-12 0.6e-12 0.4e-12]}]
} -result 1.0000

test pipeline-shunt-past {C_SH equal to the others is refused} -body {
    refused {::classe::pipeline::shunt 1e-12 0.6e-12 0.4e-12} {key csh: C_SH 1 pF is not above}
} -result {}

foreach {name coss wiring pattern} {
    coss-negative    -1e-13  0       {neither may be negative}
    wiring-negative  0       -1e-13  {neither may be negative}
    coss-garbled     0.3p    0       {key coss: not a number}
} {
    test pipeline-shunt-refused-$name "the MIM part refuses $name" -body {
        refused {::classe::pipeline::shunt 3e-12 $coss $wiring} $pattern
    } -result {}
}

# ----------------------------------------------------------------------------
# Switch output capacitance
# ----------------------------------------------------------------------------
test pipeline-output-second-method {C_oss of 14 fingers at tt agrees with C_dd integrated over bias within 2 %} -body {
    set folder [::support::scratch]
    try {
        set charge [::classe::switch::output [file join $folder run] $limits tt 2.7 14]
    } finally {
        ::support::discard $folder
    }
    ::support::compare [dict create coss $charge] [list coss [output_ac tt 2.7 14] 0.02 rel]
} -result {}

test pipeline-output-per-width {C_oss of 14 fingers is 0.3 to 0.45 pF/mm at tt} -body {
    set folder [::support::scratch]
    try {
        set value [expr {1e12 * [::classe::switch::output [file join $folder run] $limits tt 2.7 14] / 0.14}]
    } finally {
        ::support::discard $folder
    }
    expr {$value > 0.3 && $value < 0.45 ? "" : "C_oss $value pF/mm"}
} -result {}

foreach {name vpeak count pattern} {
    no-fingers   2.7   0    {0 fingers is not a whole number}
    half-finger  2.7   1.5  {1.5 fingers is not a whole number}
    zero-peak    0     14   {key vpeak: 0 is not positive}
    garbled      2,7   14   {key vpeak: not a number}
} {
    test pipeline-output-refused-$name "the output capacitance refuses $name" -body {
        refused {::classe::switch::output /nonexistent $limits tt $vpeak $count} $pattern
    } -result {}
}

test pipeline-output-nokit {a kit that is not installed fails naming it} -body {
    set other [dict replace $limits kit nokit]
    refused {::classe::switch::output /nonexistent $other tt 2.7 14} {kit nokit}
} -result {}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# VCC = 3.3 / (0.95 x 3.6056), the peak factor at D = 0.5 and q = 1.05.
test pipeline-inputs-vcc {VCC is the peak limit over the ratio and the peak factor} -body {
    lassign [::classe::pipeline::inputs [design_case valid]] design
    set vcc [lindex [dict get $design vcc_nom] 0]
    ::support::compare [dict create vcc $vcc] [list vcc [expr {3.3 / (0.95 * 3.6056)}] 1e-4 abs]
} -result {}

test pipeline-inputs-number-forms {pout written 50.0 and 5.0e1 give the same VCC and pout} -body {
    set verdicts {}
    foreach name {valid number_pout_point number_pout_exponent} {
        lassign [::classe::pipeline::inputs [design_case $name]] design
        lappend verdicts [list [dict get $design vcc_nom] [expr {[lindex [dict get $design pout] 0] == 50}]]
    }
    list [llength [lsort -unique $verdicts]] [lindex $verdicts 0 1]
} -result {1 1}

test pipeline-inputs-zero-wiring {drain_wiring 0 is taken} -body {
    dict get [lindex [::classe::pipeline::inputs [design_case zero_wiring]] 1] drain_wiring
} -result 0

foreach {name pattern} {
    missing_peak_ratio   {key peak_ratio: missing}
    missing_pout         {key pout: missing}
    missing_cap_w        {key cap_w: missing}
    garbled_peak_ratio   {key peak_ratio: not a number}
    garbled_vpeak        {key vpeak_max: not a number}
    negative_wiring      {key drain_wiring: -0.1 is negative}
    ratio_not_measured   {key peak_ratio: 2.5 is above 2}
    vcc_given            {key vcc_nom: set by the pipeline}
    number_octal_pout    {key pout: not a number: 062}
    number_hex_pout      {key pout: not a number: 0x3E}
    number_binary_ratio  {key peak_ratio: not a number: 0b1}
    number_overflow_pout {key pout: not a number: 1e400}
} {
    test pipeline-inputs-refused-$name "the design file case $name is refused" -body {
        refused {::classe::pipeline::inputs [design_case $name]} $pattern
    } -result {}
}

test pipeline-inputs-garbled-line {a design line without its unit fails on reading} -body {
    refused {design_case garbled_line} {expected 'key value unit'}
} -result {}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
test pipeline-record-values {the record holds VCC, the inductors and the MIM parts of steps 1 and 3} -body {
    set result [result [design_case valid] 0.3554e-12]
    set record [::classe::pipeline::record $result]
    set get [list ::classe::record::value $record]
    set figures [dict create \
        vcc [{*}$get vcc_nom] \
        lsh [{*}$get lsh] \
        ls  [{*}$get ls] \
        csh [::classe::pipeline::mim_value [{*}$get csh_n] [{*}$get csh_w] [{*}$get csh_l]] \
        ce  [::classe::pipeline::mim_value [{*}$get ce_n] [{*}$get ce_w] [{*}$get ce_l]] \
        cp  [::classe::pipeline::mim_value [{*}$get cp_n] [{*}$get cp_w] [{*}$get cp_l]]]
    dict with result {}
    ::support::compare $figures [list \
        vcc [expr {3.3 / (0.95 * 3.6056)}] 1e-4 abs \
        lsh [expr {1e9 * [dict get $circuit lsh]}] 1e-4 abs \
        ls  [expr {1e9 * [dict get $network ls]}] 1e-4 abs \
        csh [expr {[dict get $circuit csh] - 0.3554e-12 - 8.8e-15 * 98}] 0.001 rel \
        ce  [dict get $network ce] 0.001 rel \
        cp  [dict get $network cp] 0.001 rel]
} -result {}

test pipeline-record-keys {the record passes the record check with origin all and the switch of step 2} -body {
    set record [::classe::pipeline::record [result [design_case valid] 0.3554e-12]]
    list [::classe::record::value $record origin] [::classe::record::value $record sw_nf2] \
        [::classe::record::value $record drv_lp]
} -result {all 56 0.40}

test pipeline-record-written {the written record reads back equal} -body {
    set record [::classe::pipeline::record [result [design_case valid] 0.3554e-12]]
    set folder [::support::scratch]
    try {
        set path [::classe::record::write [file join $folder out.record.tcl] $record header banner \
            $::classe::pipeline::sections]
        set back [::classe::record::read $path]
    } finally {
        ::support::discard $folder
    }
    set misses {}
    foreach key [lsort [dict keys $record]] {
        if {![dict exists $back $key] || [dict get $back $key] ne [dict get $record $key]} {
            lappend misses $key
        }
    }
    list [llength [dict keys $back]] $misses
} -result [list [expr {[llength $::classe::record::required] / 2 + 2}] {}]

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
# Each refused design file stops the command before any run, and the
# record it would have written keeps its old contents.
foreach {name pattern} {
    missing_peak_ratio   {key peak_ratio: missing}
    garbled_peak_ratio   {key peak_ratio: not a number}
    garbled_line         {expected 'key value unit'}
} {
    test pipeline-all-refused-$name "all refuses the case $name and leaves the record as it was" -body {
        set folder [::support::scratch]
        try {
            set target [file join $folder old.record.tcl]
            file copy [::support::record_case valid] $target
            set before [::support::slurp $target]
            set run [tool $folder all [::support::record_case $name pipeline] --record $target \
                --run [file join $folder run]]
            set after [::support::slurp $target]
        } finally {
            ::support::discard $folder
        }
        list [expr {[dict get $run status] != 0}] [regexp -- $pattern [dict get $run stderr]] \
            [expr {$before eq $after}] [file exists [file join $folder run]]
    } -result {1 1 1 0}
}

test pipeline-all-record-folder {all refuses a record path that is a folder before any run} -body {
    set folder [::support::scratch]
    try {
        set target [file join $folder out]
        file mkdir $target
        set run [tool $folder all [::support::record_case valid pipeline] --record $target \
            --run [file join $folder run]]
        list [expr {[dict get $run status] != 0}] [regexp {key record} [dict get $run stderr]] \
            [llength [split [string trim [dict get $run stderr]] \n]] \
            [glob -nocomplain -directory $target *] [file exists [file join $folder run]]
    } finally {
        ::support::discard $folder
    }
} -result {1 1 1 {} 0}

# A record that is the design file, by a link or ../, and an empty record
# path are refused before any run and change no file.
foreach {name record pattern} {
    record-is-design design.tcl            {key record: design\.tcl is the design file design\.tcl}
    record-by-link   link.tcl              {key record: link\.tcl is the design file design\.tcl}
    record-dot-dot   ../FOLDER/design.tcl  {key record: \.\./\S+/design\.tcl is the design file}
    record-empty     {}                    {key record: empty value}
} {
    test pipeline-all-$name "all refuses --record $name and changes no file" -body {
        set folder [::support::scratch]
        try {
            file copy [::support::record_case valid pipeline] [file join $folder design.tcl]
            file link -symbolic [file join $folder link.tcl] design.tcl
            set before [::support::slurp [file join $folder design.tcl]]
            set target [string map [list FOLDER [file tail $folder]] $record]
            set run [tool $folder all design.tcl --record $target --run run]
            set after [::support::slurp [file join $folder design.tcl]]
            set left [::support::contents $folder]
        } finally {
            ::support::discard $folder
        }
        list [::support::refusal $run $pattern] [expr {$before eq $after}] $left
    } -result {{} 1 {design.tcl link.tcl stderr.txt stdout.txt}}
}

foreach {name value} {octal 09 hex 0x8 sign +4} {
    test pipeline-all-workers-$name "all refuses --workers $value" -body {
        set folder [::support::scratch]
        try {
            set run [tool $folder all [::support::record_case valid pipeline] --workers $value \
                --run [file join $folder run]]
        } finally {
            ::support::discard $folder
        }
        list [dict get $run status] [regexp {key workers} [dict get $run stderr]]
    } -result {2 1}
}

test pipeline-all-workers {all refuses nine workers} -body {
    set folder [::support::scratch]
    try {
        set run [tool $folder all [::support::record_case valid pipeline] --workers 9]
    } finally {
        ::support::discard $folder
    }
    list [dict get $run status] [regexp {key workers} [dict get $run stderr]]
} -result {2 1}

# ----------------------------------------------------------------------------
# Driver targets and scaling
# ----------------------------------------------------------------------------
proc candidate {high fall power args} {
    return [dict create gate_high_pct $high fall_ps $fall power_mw $power {*}$args]
}

foreach {name high fall met} {
    gate-inside  85.0   150     1
    gate-past    84.99  150     0
    fall-inside  90     200.0   1
    fall-past    90     200.01  0
} {
    test pipeline-targets-$name "with targets 85 % and 200 ps, gate $high % and fall $fall ps give met $met" -body {
        lindex [::classe::driver::pick [list [candidate $high $fall 1.0]] {gate_min 85 fall_max 200}] 1
    } -result $met
}

foreach {name order} {lower-first {a b} lower-second {b a}} {
    test pipeline-targets-power-$name "under design targets the met chain of lower power wins ($name)" -body {
        set pool [dict create a [candidate 86 190 1.5 tag a] b [candidate 99 90 2.0 tag b]]
        dict get [lindex [::classe::driver::pick [lmap key $order {dict get $pool $key}] \
            {gate_min 85 fall_max 200}] 0] tag
    } -result a
}

foreach {name targets pattern} {
    unknown   {gate_max 85}                   {unknown target gate_max}
    above     {gate_min 100.5 fall_max 200}   {above VDD}
    duty-full {duty_min 100}                  {duty_min: 100 % is not from 0}
    duty-neg  {duty_min -1}                   {duty_min: -1 % is not from 0}
    zero      {gate_min 85 fall_max 0}        {fall_max: 0 is not positive}
    garbled   {gate_min 85% fall_max 200}     {key gate_min: not a number}
} {
    test pipeline-targets-refused-$name "driver targets refuse $name" -body {
        refused {::classe::driver::targets $targets} $pattern
    } -result {}
}

foreach {name duty met} {
    duty-inside  45.0   1
    duty-past    44.99  0
} {
    test pipeline-targets-$name "with a 45 % duty target, a gate duty of $duty % gives met $met" -body {
        lindex [::classe::driver::pick [list [candidate 90 150 1.0 duty_pct $duty]] \
            {gate_min 85 fall_max 200 duty_min 45}] 1
    } -result $met
}

test pipeline-targets-duty-missing {a chain without a duty figure does not meet a duty target} -body {
    lindex [::classe::driver::pick [list [candidate 90 150 1.0]] {gate_min 85 fall_max 200 duty_min 45}] 1
} -result 0

foreach {name order} {short-first {short long} short-second {long short}} {
    test pipeline-targets-duty-power-$name "a chain under the duty target loses to a met one of higher power ($name)" -body {
        set pool [dict create short [candidate 90 150 1.0 duty_pct 40 tag short] \
            long [candidate 90 150 2.0 duty_pct 47 tag long]]
        dict get [lindex [::classe::driver::pick [lmap key $order {dict get $pool $key}] \
            {gate_min 85 fall_max 200 duty_min 45}] 0] tag
    } -result long
}

# The scaling cases were written for fingers of at most 3.3 um, so they
# hold that limit whatever the driver's own.
proc pin_widest {} {
    set ::saved_widest $::classe::driver::widest
    set ::classe::driver::widest 3.3
}

proc unpin_widest {} {
    set ::classe::driver::widest $::saved_widest
}

# 75.67 um is 23 fingers of 3.29 um and 25.2 um 8 of 3.15 um; a quarter
# keeps the finger and takes 6 and 2 fingers. 8.4 um in 3 fingers falls under
# one finger and is scaled in width.
test pipeline-scaled-quarter {a quarter of a chain keeps its finger widths} -setup pin_widest -cleanup unpin_widest -body {
    ::classe::driver::scaled {2.8 8.4 25.2 75.67} 0.25
} -result {0.7 2.1 6.3 19.74}

test pipeline-scaled-half-fingers {every stage of a half chain keeps the device split rule} -setup pin_widest -cleanup unpin_widest -body {
    set half [::classe::driver::scaled {2.8 9.81 34.32 120.25} 0.5]
    list $half [lmap value $half {::classe::devices::fingers $value $::classe::driver::widest}]
} -result {{1.4 6.54 18.72 61.75} {1 2 6 19}}

# 14 um is five fingers of 2.8 um; a whole-number width must not divide as
# an integer into its fingers.
test pipeline-scaled-whole-number {a stage of 14 um kept at factor 1 stays 14 um} -setup pin_widest -cleanup unpin_widest -body {
    ::classe::driver::scaled {5.6 14} 1.0
} -result {5.6 14}

test pipeline-scaled-floor {a stage scaled under the first width is held at it} -setup pin_widest -cleanup unpin_widest -body {
    ::classe::driver::scaled {0.7 1.4} 0.25
} -result {0.7 0.7}

test pipeline-scaled-up {a chain scaled up by 1.1 is split again into fingers of at most the limit} -setup pin_widest -cleanup unpin_widest -body {
    ::classe::driver::scaled {2.8 75.67} 1.1
} -result {3.08 83.46}

foreach {name factor} {zero 0 negative -0.5 garbled 0,5} {
    test pipeline-scaled-refused-$name "a scale factor of $factor is refused" -body {
        refused {::classe::driver::scaled {2.8 8.4} $factor} {scale factor}
    } -result {}
}

# A chain found for 16 fingers in the widest segment, given for a unit of
# 2 fingers (8 in the widest), is halved and run at every corner with no
# search.
test pipeline-chain-given {a given chain is scaled to the new width and not searched again} -setup pin_widest -cleanup unpin_widest -body {
    set folder [::support::scratch]
    set chain [dict create count 1 taper 8 first 0.7 last_ratio 1.0 wn {1.4 11.22} wp {2.1 11.22} \
        fingers 16]
    try {
        set driver [::classe::driver::size 2 [file join $folder run] -chain $chain -workers 8 \
            -targets {gate_min 85 fall_max 200}]
    } finally {
        ::support::discard $folder
    }
    list [dict get $driver runs] [lindex [dict get $driver entries drv2_wn] 0] \
        [lindex [dict get $driver entries drv0_wn] 0] [dict get $driver chain fingers]
} -result {18 {0.7 7.48} {0.7 1.87} 8}

# The same with a chain of three inverters found for 32 fingers, taken to
# 8 fingers: a quarter of each stage, and a quarter again for segment 0.
test pipeline-chain-given-three {a given chain of three inverters is scaled to the new width and not searched again} -setup pin_widest -cleanup unpin_widest -body {
    set folder [::support::scratch]
    set chain [dict create count 3 taper 3.5 first 1.4 last_ratio 0.6 \
        wn {1.4 4.9 17.16 60.04} wp {1.05 7.35 25.76 36.08} fingers 32]
    try {
        set driver [::classe::driver::size 2 [file join $folder run] -chain $chain -workers 8 \
            -targets {gate_min 85 fall_max 200}]
    } finally {
        ::support::discard $folder
    }
    list [dict get $driver runs] [lindex [dict get $driver entries drv2_wn] 0] \
        [lindex [dict get $driver entries drv0_wn] 0] [dict get $driver chain fingers]
} -result {18 {0.7 1.23 5.72 15.8} {0.7 0.7 1.43 6.32} 8}

test pipeline-chain-incomplete {a given chain without its fingers is refused before any run} -body {
    refused {::classe::driver::size 2 /nonexistent/run -chain {count 1 taper 8 first 0.7 \
        last_ratio 1.0 wn {1.4 11.2} wp {2.1 11.2}}} {the given chain has no fingers}
} -result {}

cleanupTests
