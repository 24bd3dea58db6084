# ============================================================================
# macro.test : macro-level candidates, drawn and extracted
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
foreach file {record.tcl devices.tcl netlist.tcl spice.tcl workers.tcl driver.tcl pipeline.tcl macro.tcl \
        optimise.tcl} {
    source [file join $::support::root sizer $file]
}

set start     [::classe::record::read [file join $::support::cases records valid.record.tcl]]
set committed [file join $::support::root designs pa990.record.tcl]
set worker    [list [info nameofexecutable] [file join $::support::root sizer macro.tcl] draw]
set neutral   {width 1.0 last 1.0 ratio 1.0 early 1.0 csh 1.0 ce 1.0}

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

proc point {args} {
    return [dict merge $::neutral $args]
}

# Keys whose value differs between two records
proc changed {before after} {
    set keys {}
    dict for {key entry} $after {
        if {![dict exists $before $key] || [dict get $before $key] ne $entry} {
            lappend keys $key
        }
    }
    return $keys
}

# One draw through the pool, with PATH given where it is not empty.
# Returns the worker's dict, or error and its message.
proc pooled {folder record {path {}}} {
    set command $::worker
    if {$path ne ""} {
        set command [concat [list env PATH=$path] $command]
    }
    set task [dict create folder [file join $folder draw] record $record]
    return [lindex [::classe::workers::run [list $task] 1 $command] 0]
}

proc failure {result pattern} {
    if {![dict exists $result error]} {
        return "drawn: $result"
    }
    if {![regexp -- $pattern [dict get $result error]]} {
        return "message does not match '$pattern': [dict get $result error]"
    }
    return ""
}

# A PATH that holds the draw's tools but one, each linked from where it
# stands.
proc path_without {folder tool} {
    set bin [file join $folder bin]
    file mkdir $bin
    foreach name $::classe::macro::tools {
        if {$name ne $tool} {
            file link -symbolic [file join $bin $name] [lindex [auto_execok $name] 0]
        }
    }
    return $bin
}

# Switch fingers in an extracted netlist, by segment: sg13_hv_nmos of the
# switch finger width with its gate on G0, G1 or G2 as Magic names the
# pieces (g1__label1xt36). Fingers of that width on any other gate are
# counted last.
proc switch_fingers {netlist finger} {
    set counts {0 0 0 0}
    foreach line [split [::support::slurp $netlist] \n] {
        if {![regexp -nocase {^x\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_hv_nmos\s.*\yw=(\S+)u\y} \
                $line -> gate width]} {
            continue
        }
        if {$width != $finger} {
            continue
        }
        set segment 3
        regexp -nocase {^g([0-2])(__|$)} $gate -> segment
        lset counts $segment [expr {[lindex $counts $segment] + 1}]
    }
    return $counts
}

# The committed record is drawn once, through the pool, for every case
# that reads the drawing.
proc committed_draw {} {
    if {![info exists ::drawn]} {
        set ::drawn_folder [::support::scratch]
        set record [::classe::record::read $::committed]
        set ::drawn [list $record [pooled $::drawn_folder $record]]
    }
    return $::drawn
}

# ----------------------------------------------------------------------------
# Variables
# ----------------------------------------------------------------------------
test macro-variables {six factors, each starting at 1.0 within its bounds} -body {
    ::classe::macro::variables
} -result {width 1.0 0.6 1.4 last 1.0 0.6 1.6 ratio 1.0 0.5 2.0 early 1.0 0.4 1.6 csh 1.0 0.7 1.4 ce 1.0 0.7 1.4}

test macro-variables-search {the pattern search takes the variables and starts at 1.0 each} -body {
    set found [::classe::optimise::search [::classe::macro::variables] \
        {apply {{points} {lmap point $points {dict create status failed}}}} -evaluations 1]
    dict get $found best
} -result {width 1.0 last 1.0 ratio 1.0 early 1.0 csh 1.0 ce 1.0}

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------
test macro-split-committed {119 fingers split into 17, 34 and 68} -body {
    ::classe::macro::split 119
} -result {17 34 68}

test macro-split-below-point {7 k + 3.49 fingers round down to k} -body {
    list [::classe::macro::split 115.49] [::classe::macro::split 10.49]
} -result {{16 32 64} {1 2 4}}

test macro-split-above-point {7 k + 3.51 fingers round up to k + 1} -body {
    list [::classe::macro::split 115.51] [::classe::macro::split 10.51]
} -result {{17 34 68} {2 4 8}}

test macro-split-least {under 3.5 fingers the unit segment keeps one finger} -body {
    list [::classe::macro::split 0.1] [::classe::macro::split 3.49] [::classe::macro::split 3.51]
} -result {{1 2 4} {1 2 4} {1 2 4}}

foreach {name value} {zero 0 negative -7 word abc empty {} hexadecimal 0x10 octal 012 huge 1e400 \
        nan NaN infinite Inf unit {12 fingers}} {
    test macro-split-refused-$name "a finger count of '$value' is refused" -body {
        refused {::classe::macro::split $value} {not a positive number}
    } -result {}
}

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
# Start record: 98 fingers, drv_wf 5 um, C_SH 3 units of 30 x 27 um, C_e
# 4 units of 30 x 30 um. Width 1.2 gives 117.6 fingers, unit 16.8, so 17.
# The last stage is scaled up and split again into fingers of at most the
# record's 5 um, each rounded up to 10 nm (35 um x 1.5 is 11 fingers of
# 4.78 um, where fingers of 3 um would give 52.56 um). The stages before it
# keep their finger and take half the count, rounded up, and a single
# finger halves in width down to 0.7 um. C_SH x 1.1 is 4.0245 pF, three
# units of 29.71 um, and C_e x 0.9 is 4.8773 pF, four units of 26.99 um.
test macro-candidate-hand {a point's changed keys against hand values} -body {
    set record [::classe::macro::candidate $start \
        {width 1.2 last 1.5 ratio 0.8 early 0.5 csh 1.1 ce 0.9}]
    set misses {}
    foreach {key value} {
        sw_nf0   17
        sw_nf1   34
        sw_nf2   68
        drv0_wn  {0.7 1 4 52.58}
        drv0_wp  {0.7 1.5 10 54.01}
        drv1_wn  {0.7 2 9 105}
        drv1_wp  {1 4 15 108.02}
        drv2_wn  {1 4.5 20 210}
        drv2_wp  {2 10 30 216.04}
        csh_n    3
        csh_l    29.71
        ce_n     4
        ce_l     26.99
    } {
        set got [::classe::record::value $record $key]
        if {[llength $got] != [llength $value]} {
            lappend misses "$key: $got, hand value $value"
            continue
        }
        foreach item $got expected $value {
            if {abs($item - $expected) > 1e-9} {
                lappend misses "$key: $got, hand value $value"
                break
            }
        }
    }
    join $misses \n
} -result {}

test macro-candidate-others-kept {every other key and every unit stays as the start record has it} -body {
    set record [::classe::macro::candidate $start \
        {width 1.2 last 1.5 ratio 0.8 early 0.5 csh 1.1 ce 0.9}]
    set moved {sw_nf0 sw_nf1 sw_nf2 drv0_wn drv0_wp drv1_wn drv1_wp drv2_wn drv2_wp csh_n csh_l ce_n ce_l}
    set misses {}
    dict for {key entry} $start {
        if {$key ni $moved && [dict get $record $key] ne $entry} {
            lappend misses "$key: $entry became [dict get $record $key]"
        }
        if {[::classe::record::unit $record $key] ne [lindex $entry 1]} {
            lappend misses "$key: unit [lindex $entry 1] became [::classe::record::unit $record $key]"
        }
    }
    list [lsort [dict keys $record]] [join $misses \n]
} -result [list [lsort [dict keys $start]] {}]

# The start record's C_SH and C_e are the fewest units of their width, as
# step 3 makes them, so every key comes back. A record with more units
# than that would come back with fewer, longer units.
test macro-candidate-neutral {a point at 1.0 everywhere gives the start record} -body {
    changed $start [::classe::macro::candidate $start $neutral]
} -result {}

test macro-candidate-committed-neutral {the committed record at 1.0 everywhere comes back whole} -body {
    set record [::classe::record::read $committed]
    changed $record [::classe::macro::candidate $record $neutral]
} -result {}

test macro-candidate-lowest {the point at every lower bound gives a record that checks} -body {
    set record [::classe::macro::candidate $start {width 0.6 last 0.6 ratio 0.5 early 0.4 csh 0.7 ce 0.7}]
    lmap key {sw_nf0 sw_nf1 sw_nf2} {::classe::record::value $record $key}
} -result {8 16 32}

test macro-candidate-highest {the point at every upper bound gives a record that checks} -body {
    set record [::classe::macro::candidate $start {width 1.4 last 1.6 ratio 2.0 early 1.6 csh 1.4 ce 1.4}]
    lmap key {sw_nf0 sw_nf1 sw_nf2} {::classe::record::value $record $key}
} -result {20 40 80}

foreach {name start_value low high} [::classe::macro::variables] {
    test macro-candidate-below-$name "$name just under its lower bound is refused" -body {
        refused {::classe::macro::candidate $start [point $name [expr {$low - 0.001}]]} \
            "key $name: factor .* is outside $low to $high"
    } -result {}

    test macro-candidate-above-$name "$name just over its upper bound is refused" -body {
        refused {::classe::macro::candidate $start [point $name [expr {$high + 0.001}]]} \
            "key $name: factor .* is outside $low to $high"
    } -result {}

    test macro-candidate-missing-$name "a point without $name is refused" -body {
        refused {::classe::macro::candidate $start [dict remove $neutral $name]} "key $name: missing"
    } -result {}
}

test macro-candidate-unknown {a point with a key that is no variable is refused} -body {
    refused {::classe::macro::candidate $start [point lsh 1.0]} {key lsh: not a variable}
} -result {}

foreach {name value} {word abc empty {} hexadecimal 0x1 huge 1e400 nan NaN list {1.0 1.1}} {
    test macro-candidate-garbled-$name "a factor of '$value' is refused" -body {
        refused {::classe::macro::candidate $start [point ce $value]} {key ce: not a number}
    } -result {}
}

test macro-candidate-not-dict {a point that is no dict is refused} -body {
    refused {::classe::macro::candidate $start {width 1.0 last}} {not a dict of factors}
} -result {}

test macro-candidate-start-checked {a start record that fails its check is refused} -body {
    refused {::classe::macro::candidate [dict replace $start sw_nf0 {0 fingers}] $neutral} {key sw_nf0}
} -result {}

# ----------------------------------------------------------------------------
# Drawing without a drawing
# ----------------------------------------------------------------------------
test macro-copy-tracked {the tree holds the tracked files and nothing else} -setup {
    set folder [::support::scratch]
} -body {
    set count [::classe::macro::copy $::support::root [file join $folder tree] [file join $folder tracked.txt]]
    set tracked [lsort [lsearch -all -inline -not -exact \
        [split [exec git -C $::support::root ls-files -z] \0] ""]]
    set copied {}
    set here [pwd]
    cd [file join $folder tree]
    try {
        foreach path [exec find . -type f] {
            lappend copied [string range $path 2 end]
        }
    } finally {
        cd $here
    }
    list [expr {$count == [llength $tracked]}] [expr {[lsort $copied] eq $tracked}]
} -cleanup {
    ::support::discard $folder
} -result {1 1}

test macro-draw-tree-exists {a folder that already holds a tree is refused} -setup {
    set folder [::support::scratch]
    file mkdir [file join $folder tree]
} -body {
    refused {::classe::macro::draw $folder $start} {tree already exists}
} -cleanup {
    ::support::discard $folder
} -result {}

foreach tool $::classe::macro::tools {
    test macro-draw-no-$tool "with $tool taken out of PATH the draw fails naming it" -setup {
        set folder [::support::scratch]
    } -body {
        set result [pooled $folder $start [path_without $folder $tool]]
        list [failure $result "$tool is not on PATH"] [file exists [file join $folder draw tree]]
    } -cleanup {
        ::support::discard $folder
    } -result {{} 0}
}

test macro-draw-worker-usage {the worker without a task prints its usage and exits 2} -setup {
    set folder [::support::scratch]
} -body {
    set result [::support::run $folder [lrange $worker 0 end-1]]
    list [dict get $result status] [string trim [dict get $result stderr]]
} -cleanup {
    ::support::discard $folder
} -result {2 {usage: tclsh sizer/macro.tcl draw TASK}}

# sw_nf0 = 0 is written past the record check, and the netlist writer
# refuses it inside make.
test macro-draw-broken-key {a record the views refuse fails the draw at make} -setup {
    set folder [::support::scratch]
} -body {
    set result [refused {::classe::macro::draw $folder [dict replace $start sw_nf0 {0 fingers}]} \
        {make netlist layout failed with status [1-9][0-9]*, see \S+/make\.log:\n.*key sw_nf0}]
    list $result [file isfile [file join $folder make.log]]
} -cleanup {
    ::support::discard $folder
} -result {{} 1}

foreach {name stand_in pattern} {
    magic-fails    magic_exit      {Magic \(make layout\) failed with status [1-9][0-9]*, see \S+/make\.log:\n.*classe_pa\.tcl: stand-in failure}
    signoff-fails  signoff_exit    {signoff extract failed with status 1, see \S+/extract\.log:\n.*stand-in mismatch}
    no-netlist     signoff_silent  {signoff extract wrote no netlist \S+/build/extracted/classe_pa\.spice, see \S+/extract\.log$}
    empty-netlist  signoff_empty   {the netlist \S+/classe_pa\.spice that signoff extract wrote is empty, see \S+/extract\.log$}
} {
    test macro-draw-$name "a draw through the stand-in $stand_in fails naming its step and log" -setup {
        set folder [::support::scratch]
    } -body {
        failure [pooled $folder $start [file join $::support::cases macro $stand_in]:$::env(PATH)] $pattern
    } -cleanup {
        ::support::discard $folder
    } -result {}
}

# ----------------------------------------------------------------------------
# Drawing of the committed record
# ----------------------------------------------------------------------------
test macro-draw-switch {the extracted switch has the record's fingers in each segment} -body {
    lassign [committed_draw] record result
    if {[dict exists $result error]} {
        error [dict get $result error]
    }
    set expected [lmap key {sw_nf0 sw_nf1 sw_nf2} {::classe::record::value $record $key}]
    list [switch_fingers [dict get $result netlist] [::classe::record::value $record sw_wf]] $expected
} -result {{17 34 68 0} {17 34 68}}

test macro-draw-netlist-path {the netlist is the tree's build/extracted/classe_pa.spice, by absolute path} -body {
    lassign [committed_draw] record result
    set netlist [dict get $result netlist]
    list [file pathtype $netlist] \
        [expr {$netlist eq [file join $::drawn_folder draw tree build extracted classe_pa.spice]}]
} -result {absolute 1}

test macro-draw-record {the tree's record is the one given, under a header naming the generator} -body {
    lassign [committed_draw] record result
    set path [file join $::drawn_folder draw tree designs pa990.record.tcl]
    list [lindex [::support::read_lines $path] 0] [changed $record [::classe::record::read $path]] \
        [changed [::classe::record::read $path] $record]
} -result {{# Generated by sizer/macro.tcl draw; do not edit} {} {}}

# Magic prints the bounding box of the cell it writes; KLayout reads it
# back from the GDS.
test macro-draw-area {the area from the GDS is Magic's bounding box} -body {
    lassign [committed_draw] record result
    set log [::support::slurp [file join $::drawn_folder draw make.log]]
    if {![regexp {classe_pa: bounding box (\S+) x (\S+) um} $log -> width height]} {
        error "make.log has no bounding box line"
    }
    expr {abs([dict get $result area_um2] - $width * $height) < 0.01}
} -result 1

test macro-draw-seconds {the draw reports its wall time} -body {
    lassign [committed_draw] record result
    set seconds [dict get $result seconds]
    expr {[::classe::record::finite $seconds] && $seconds > 0}
} -result 1

if {[info exists ::drawn_folder]} {
    ::support::discard $::drawn_folder
}
cleanupTests
