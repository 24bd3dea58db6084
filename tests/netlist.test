# ============================================================================
# netlist.test : classe_pa netlist from the record
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::root sizer record.tcl]
source [file join $::support::root sizer devices.tcl]
source [file join $::support::root sizer netlist.tcl]
source [file join $::support::root layout plan.tcl]

# ----------------------------------------------------------------------------
# Fresh build
# ----------------------------------------------------------------------------
# Run from the repository root with the record's relative path, as the
# committed files were, so that their banner lines agree.
proc fresh_build {} {
    set folder [::support::scratch]
    set here [pwd]
    cd $::support::root
    try {
        set status [catch {exec [info nameofexecutable] sizer/netlist.tcl \
            designs/pa990.record.tcl [file join $folder classe_pa.spice] \
            [file join $folder design.sp] 2>@1} message]
        if {$status} {
            error "netlist.tcl failed: $message"
        }
        return [dict create \
            cell   [::support::slurp [file join $folder classe_pa.spice]] \
            params [::support::slurp [file join $folder design.sp]]]
    } finally {
        cd $here
        ::support::discard $folder
    }
}

# ----------------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------------
# A line that is not a comment, a MOS or a MIM capacitor is an error.
proc devices {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set inside 0
    set found 0
    set mos {}
    foreach line $joined {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [split [regsub -all {\s+} $line " "]]
        switch -glob -nocase -- [lindex $words 0] {
            .subckt {
                set inside [expr {[lindex $words 1] eq "classe_pa"}]
                incr found $inside
                continue
            }
            .ends {
                set inside 0
                continue
            }
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^[xm]\S*$} [lindex $words 0]]
                && [regexp -nocase {^sg13_(hv|lv)_([np])mos$} [lindex $words 5] -> - kind]} {
            set params [dict create]
            foreach word [lrange $words 6 end] {
                if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    error "unparsed parameter '$word' in: $line"
                }
                dict set params [string tolower $key] $value
            }
            lappend mos [dict create name [lindex $words 0] kind [string tolower $kind] \
                drain [lindex $words 1] gate [lindex $words 2] source [lindex $words 3] \
                params $params]
        } elseif {[regexp -nocase {^x\S*$} [lindex $words 0]] && [lindex $words 3] eq "cap_cmim"} {
            continue
        } else {
            error "unparsed line: $line"
        }
    }
    if {$found != 1} {
        error "expected one .subckt classe_pa, found $found"
    }
    return $mos
}

# SPICE width in um
proc micron {value} {
    if {![regexp -nocase {^([-+0-9.e]+)([a-z]*)$} $value -> number suffix]
            || ![string is double -strict $number]} {
        error "cannot read width $value"
    }
    set scale [dict create "" 1e6 m 1e3 u 1 n 1e-3 p 1e-6]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        error "cannot read width $value"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# ----------------------------------------------------------------------------
# Switch-level gates
# ----------------------------------------------------------------------------
# channel-connected devices of a node
proc stage {mos node} {
    set nodes [list $node]
    set members {}
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $mos {
            if {[dict get $device name] in $members} {
                continue
            }
            set ends [list [dict get $device drain] [dict get $device source]]
            foreach end $ends {
                if {$end in $nodes} {
                    lappend members [dict get $device name]
                    foreach other $ends {
                        if {$other ni $nodes && $other ni {VDD VSS}} {
                            lappend nodes $other
                        }
                    }
                    set grown 1
                    break
                }
            }
        }
    }
    return [lmap device $mos {
        expr {[dict get $device name] in $members ? $device : [continue]}
    }]
}

# conduction to a rail
proc reaches {devices levels node rail} {
    set seen [list $node]
    set queue [list $node]
    while {[llength $queue]} {
        set queue [lassign $queue here]
        foreach device $devices {
            set level [dict get $levels [dict get $device gate]]
            if {$level != ([dict get $device kind] eq "n")} {
                continue
            }
            foreach {from to} [list [dict get $device drain] [dict get $device source] \
                    [dict get $device source] [dict get $device drain]] {
                if {$from eq $here && $to ni $seen} {
                    if {$to eq $rail} {
                        return 1
                    }
                    if {$to ni {VDD VSS}} {
                        lappend seen $to
                        lappend queue $to
                    }
                }
            }
        }
    }
    return 0
}

# The static CMOS gate that drives NODE, as a dict of input to its sense
# (-1 inverting, 1 non-inverting), or an empty dict when NODE is not driven
# by one: a latch, a clocked stage or a rail fight.
proc senses {mos node} {
    set devices [stage $mos $node]
    if {![llength $devices]} {
        return {}
    }
    set inputs [lsort -unique [lmap device $devices {dict get $device gate}]]
    if {[llength $inputs] > 8} {
        return {}
    }
    foreach device $devices {
        if {[dict get $device gate] in [list $node {*}[lmap d $devices {dict get $d drain}]]} {
            return {}
        }
    }

    set table [dict create]
    for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
        set levels [dict create]
        foreach input $inputs bit [lsearch -all $inputs *] {
            dict set levels $input [expr {($code >> $bit) & 1}]
        }
        set up   [reaches $devices $levels $node VDD]
        set down [reaches $devices $levels $node VSS]
        if {$up == $down} {
            return {}
        }
        dict set table $code $up
    }

    set result [dict create]
    foreach input $inputs bit [lsearch -all $inputs *] {
        set rises 0
        set falls 0
        dict for {code out} $table {
            if {!(($code >> $bit) & 1)} {
                set other [dict get $table [expr {$code | (1 << $bit)}]]
                incr rises [expr {$other > $out}]
                incr falls [expr {$other < $out}]
            }
        }
        if {$rises && $falls} {
            error "node $node depends on $input both ways"
        }
        if {$rises} {
            dict set result $input 1
        } elseif {$falls} {
            dict set result $input -1
        }
    }
    return $result
}

# inversion counts from IN
proc paths {mos node {depth 0}} {
    if {$node eq "IN"} {
        return [list 0]
    }
    if {$depth > 32} {
        error "a loop of static gates through $node"
    }
    set counts {}
    dict for {input sense} [senses $mos $node] {
        foreach count [paths $mos $input [expr {$depth + 1}]] {
            lappend counts [expr {$count + ($sense < 0)}]
        }
    }
    return $counts
}

# gate paths of the switches
proc gate_path_misses {mos} {
    set misses {}
    set switches [switches $mos]
    if {[dict size $switches] != 3} {
        lappend misses "expected 3 switches, found [dict size $switches]"
    }
    dict for {segment device} $switches {
        set gate [dict get $device gate]
        set counts [paths $mos $gate]
        if {![llength $counts]} {
            lappend misses "$gate: no path of static gates from IN"
        }
        foreach count $counts {
            if {$count % 2} {
                lappend misses "$gate: a path from IN through $count inversions"
            }
        }
    }
    return $misses
}

# switches by segment
proc switches {mos} {
    set found [dict create]
    foreach device $mos {
        if {[dict get $device kind] eq "n"
                && [lsort [list [dict get $device drain] [dict get $device source]]] eq {DRAIN VSS}} {
            if {![regexp {(\d+)$} [dict get $device gate] -> segment]} {
                error "switch [dict get $device name] has gate [dict get $device gate], no segment number"
            }
            dict set found $segment $device
        }
    }
    return [dict map {segment device} [lsort -stride 2 -integer -index 0 $found] {set device}]
}

proc width_misses {mos} {
    set switches [switches $mos]
    if {[lsort [dict keys $switches]] ne {0 1 2}} {
        return [list "switch segments [dict keys $switches], expected 0 1 2"]
    }
    set widths [dict map {segment device} $switches {micron [dict get $device params w]}]
    set unit [dict get $widths 0]
    set misses {}
    foreach segment {1 2} weight {2 4} {
        set ratio [expr {[dict get $widths $segment] / $unit}]
        if {abs($ratio - $weight) > 1e-9} {
            lappend misses "segment $segment: width [dict get $widths $segment] um is $ratio times segment 0, expected $weight"
        }
    }
    return $misses
}

# writer output, record check bypassed
proc written {name} {
    set record [::classe::record::read [::support::record_case $name]]
    return [::classe::netlist::write $record]
}

# ----------------------------------------------------------------------------
# Device list against both views
# ----------------------------------------------------------------------------
proc checked {name} {
    return [::classe::record::check [::classe::record::read [::support::record_case $name]]]
}

proc design {} {
    return [::classe::record::check [::classe::record::read \
        [file join $::support::root designs pa990.record.tcl]]]
}

# instance lines of classe_pa as word lists
proc instances {text} {
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- [lindex $words 0] {
            .subckt { set inside [expr {[lindex $words 1] eq "classe_pa"}] }
            .ends   { set inside 0 }
            x*      { if {$inside} { lappend found $words } }
        }
    }
    return $found
}

proc near {got want} {
    return [expr {abs($got - $want) <= 1e-6 * abs($want)}]
}

# One netlist line against a device of the list.
proc line_misses {device words} {
    set name [dict get $device name]
    set params [dict create]
    foreach word [lrange $words 4 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        }
    }
    if {[dict get $device kind] eq "mim"} {
        set nets [list [dict get $device plus] [dict get $device minus]]
        set got  [lrange $words 1 2]
        set model cap_cmim
        set given [lindex $words 3]
    } else {
        set nets [lmap key {drain gate source body} {dict get $device $key}]
        set got  [lrange $words 1 4]
        set model sg13_hv_[dict get $device kind]mos
        set given [lindex $words 5]
        if {![dict exists $params ng] || [dict get $params ng] != [dict get $device count]} {
            return [list "$name: ng=[expr {[dict exists $params ng] ? [dict get $params ng] : {}}],\
                list gives [dict get $device count]"]
        }
    }
    if {$got ne $nets || $given ne $model} {
        return [list "$name: nets $got $given, list gives $nets $model"]
    }
    foreach key {width length} short {w l} {
        if {![dict exists $params $short] || ![near [micron [dict get $params $short]] [dict get $device $key]]} {
            return [list "$name: $short differs from the list's [dict get $device $key] um"]
        }
    }
    return {}
}

# The layout's MOS devices, from its columns, against the netlist lines:
# the logic rows by name, the last stage and the switch by their nets.
proc layout_misses {columns text} {
    set lines [lmap words [instances $text] {
        expr {[lindex $words 5] in {sg13_hv_nmos sg13_hv_pmos} ? $words : [continue]}
    }]
    set misses {}
    set placed 0
    foreach column $columns {
        dict with column {}
        foreach spec [concat $prow $nrow] {
            incr placed
            set name [dict get $spec name]
            set found [lsearch -all -inline -index 0 $lines $name]
            if {[llength $found] != 1} {
                lappend misses "$name: [llength $found] netlist lines"
                continue
            }
            set words [lindex $found 0]
            set want [list [dict get $spec even] [dict get $spec gate] [dict get $spec odd] \
                sg13_hv_[dict get $spec type]mos]
            if {[lrange $words 1 3] ne [lrange $want 0 2] || [lindex $words 5] ne [lindex $want 3]} {
                lappend misses "$name: netlist [lrange $words 1 5], row $want"
            }
            lappend misses {*}[size_misses $name $words [dict get $spec count] \
                [dict get $spec finger] [dict get $spec length]]
        }

        lassign $switch count finger length
        lassign $stage ncount nfinger nlength pcount pfinger plength
        foreach label {switch {last NMOS} {last PMOS}} pattern [list \
                [list * DRAIN $gate VSS * sg13_hv_nmos] \
                [list * $gate $input VSS * sg13_hv_nmos] \
                [list * $gate $input VDD * sg13_hv_pmos]] \
                size [list [list $count $finger $length] [list $ncount $nfinger $nlength] \
                [list $pcount $pfinger $plength]] {
            incr placed
            set found [lmap words $lines {
                expr {[string match $pattern [lrange $words 0 5]] ? $words : [continue]}
            }]
            if {[llength $found] != 1} {
                lappend misses "segment $segment $label: [llength $found] netlist lines match"
                continue
            }
            lappend misses {*}[size_misses "segment $segment $label" [lindex $found 0] {*}$size]
        }
    }
    if {$placed != [llength $lines]} {
        lappend misses "layout places $placed MOS devices, netlist has [llength $lines]"
    }
    return $misses
}

proc size_misses {label words count finger length} {
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            return [list "$label: unparsed parameter $word"]
        }
        dict set params $key $value
    }
    foreach key {ng w l} {
        if {![dict exists $params $key]} {
            return [list "$label: no $key= in the netlist line"]
        }
    }
    if {[dict get $params ng] != $count || ![near [micron [dict get $params w]] [expr {$count * $finger}]]
            || ![near [micron [dict get $params l]] $length]} {
        return [list "$label: netlist [lrange $words 6 end], layout $count x $finger um, l=$length um"]
    }
    return {}
}

# ----------------------------------------------------------------------------
# Checks of the fresh build
# ----------------------------------------------------------------------------
test netlist-gate-paths {every switch gate path from IN is non-inverting} -body {
    gate_path_misses [devices [dict get [fresh_build] cell]]
} -result {}

test netlist-switch-widths {switch widths of the segments are 1 : 2 : 4} -body {
    width_misses [devices [dict get [fresh_build] cell]]
} -result {}

test netlist-switch-widths-record {switch widths are sw_nfk times sw_wf of the record} -body {
    set record [::classe::record::read [file join $::support::root designs pa990.record.tcl]]
    set misses {}
    dict for {segment device} [switches [devices [dict get [fresh_build] cell]]] {
        set want [expr {[::classe::record::value $record sw_nf$segment] * [::classe::record::value $record sw_wf]}]
        set got [micron [dict get $device params w]]
        if {abs($got - $want) > 1e-6 * $want} {
            lappend misses "segment $segment: $got um, record gives $want um"
        }
    }
    return $misses
} -result {}

test netlist-committed-cell {cells/classe_pa.spice equals a fresh build} -body {
    set committed [::support::slurp [file join $::support::root cells classe_pa.spice]]
    set fresh [dict get [fresh_build] cell]
    if {$committed eq $fresh} {
        return ""
    }
    set committed [split $committed \n]
    set fresh [split $fresh \n]
    for {set index 0} {[lindex $committed $index] eq [lindex $fresh $index]} {incr index} {}
    return "line [expr {$index + 1}]: committed '[lindex $committed $index]', fresh '[lindex $fresh $index]'"
} -result {}

test netlist-committed-params {benches/design.sp equals a fresh build} -body {
    set committed [::support::slurp [file join $::support::root benches design.sp]]
    expr {$committed eq [dict get [fresh_build] params] ? "" : "benches/design.sp differs from a fresh build"}
} -result {}

# ----------------------------------------------------------------------------
# The checks themselves
# ----------------------------------------------------------------------------
# Netlists from broken records, written past the record check, must be
# caught by the checks above.
test netlist-odd-stages-caught {an odd driver chain shows as an inverting path} -body {
    gate_path_misses [devices [written stages_odd]]
} -match glob -result {{G1: a path from IN through 3 inversions}}

test netlist-uneven-segments-caught {segments 14 : 28 : 54 show as not 1 : 2 : 4} -body {
    width_misses [devices [written segments_not_124]]
} -match glob -result {{segment 2: width 540 um is * times segment 0, expected 4}}

test netlist-latch-not-static {the enable latch is not taken for a static gate} -body {
    set mos [devices [written valid]]
    list [senses $mos LB0] [senses $mos D0S0] [senses $mos INB0]
} -result {{} {IN -1 LQ0 -1} {IN -1}}

# Each latch output has one NMOS to VSS gated by CLR, and CLR comes from the
# power-up clear's last inverter.
test netlist-clear-every-latch {LQ0 to LQ2 each pulled to VSS by CLR} -body {
    set mos [devices [written valid]]
    set found {}
    foreach device $mos {
        if {[dict get $device gate] eq "CLR"} {
            lappend found [list [dict get $device drain] [dict get $device source] [dict get $device kind]]
        }
    }
    list [lsort $found] [senses $mos CLR] [senses $mos INB1] [senses $mos INB2]
} -result {{{LQ0 VSS n} {LQ1 VSS n} {LQ2 VSS n}} {PORB -1} {IN -1} {IN -1}}

# ----------------------------------------------------------------------------
# One device list for both views
# ----------------------------------------------------------------------------
test netlist-list-once {every device of the list is one netlist line with its nets and size} -body {
    set lines [instances [dict get [fresh_build] cell]]
    set misses {}
    set names {}
    foreach device [::classe::devices::all [design]] {
        set name [dict get $device name]
        lappend names $name
        set found [lsearch -all -inline -index 0 $lines $name]
        if {[llength $found] != 1} {
            lappend misses "$name: [llength $found] netlist lines"
            continue
        }
        lappend misses {*}[line_misses $device [lindex $found 0]]
    }
    foreach words $lines {
        if {[lindex $words 0] ni $names} {
            lappend misses "[lindex $words 0]: not in the list"
        }
    }
    return $misses
} -result {}

test netlist-layout-rows {the layout's columns hold exactly the netlist's MOS devices} -body {
    set record [design]
    layout_misses [::classe::layout::columns [::classe::devices::all $record]] \
        [::classe::netlist::write $record]
} -result {}

test netlist-layout-row-order {segment 0 rows in the layout's place order} -body {
    set column [lindex [::classe::layout::columns [::classe::devices::all [design]]] 0]
    lmap row {prow nrow} {lmap spec [dict get $column $row] {dict get $spec name}}
} -result {{XINB0P XL0AP1 XL0AP2 XL0BP2 XL0BP1 XL0QP XD0NP1 XD0NP2 XD0I1P XD0I2P}\
 {XINB0N XL0AN1 XL0AN2 XL0BN2 XL0BN1 XL0QN XL0CN XD0NN2 XD0NN1 XD0I1N XD0I2N}}

test netlist-finger-count-both-views {switch fingers 10 : 20 : 40 reach the netlist and the layout} -body {
    set record [checked segments_rescaled]
    set text [::classe::netlist::write $record]
    set columns [::classe::layout::columns [::classe::devices::all $record]]
    list [lmap device [dict values [switches [devices $text]]] {dict get $device params ng}] \
        [lmap column $columns {lindex [dict get $column switch] 0}] \
        [layout_misses $columns $text]
} -result {{10 20 40} {10 20 40} {}}

::support::discard_cases
test netlist-width-digits {a width of 109.62 um keeps its last digit in the netlist} -body {
    ::classe::netlist::um 109.62
} -result 109.62u

test netlist-driver-blocks-odd {an odd NMOS count splits with the larger half first} -body {
    ::classe::layout::driver_blocks 17 14
} -result {n 9 p 14 n 8}

test netlist-driver-blocks-single {a single NMOS finger is not split} -body {
    ::classe::layout::driver_blocks 1 2
} -result {n 1 p 2}

test netlist-driver-width-split {the split stage is one tap pair and gap wider} -body {
    set whole [expr {17 * 0.83 + 14 * 0.78 + 6.52}]
    format %.2f [expr {[::classe::layout::driver_width {17 5.0 0.45 14 5.0 0.40}] - $whole}]
} -result 4.12

cleanupTests
