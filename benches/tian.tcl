#!/usr/bin/env tclsh
# Loop gain and phase margin from a Tian probe placed in a copy of the netlist

proc fail {message} {
    return -code error -errorcode TIAN $message
}

# netlist text

proc logical_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set last -1
    foreach line [split [string map [list \r ""] $text] \n] {
        if {[string index $line 0] eq "+"} {
            if {$last < 0} {
                fail "$path starts with a continuation line"
            }
            lset lines $last "[lindex $lines $last] [string range $line 1 end]"
            continue
        }
        lappend lines $line
        if {[string trim $line] ne "" && [string index [string trim $line] 0] ne "*"} {
            set last [expr {[llength $lines] - 1}]
        }
    }
    return $lines
}

proc words {line} {
    regsub {;.*$} $line "" line
    regsub {\s\$\s.*$} $line "" line
    regsub -all {\s*=\s*} [string trim $line] = line

    # braces, parentheses and quotes hold their spaces
    set result {}
    set current ""
    set depth 0
    set quote ""
    foreach char [split $line ""] {
        if {$quote ne ""} {
            append current $char
            if {$char eq $quote} {
                set quote ""
            }
            continue
        }
        switch -- $char {
            ' - \" {
                set quote $char
                append current $char
            }
            \{ - ( {
                incr depth
                append current $char
            }
            \} - ) {
                incr depth -1
                append current $char
            }
            " " - \t {
                if {$depth > 0} {
                    append current $char
                } elseif {$current ne ""} {
                    lappend result $current
                    set current ""
                }
            }
            default {
                append current $char
            }
        }
    }
    if {$current ne ""} {
        lappend result $current
    }
    return $result
}

proc keyword {line} {
    string tolower [lindex [words $line] 0]
}

# positions of the nodes in an element line
proc node_positions {tokens} {
    set count [llength $tokens]
    switch -- [string tolower [string index [lindex $tokens 0] 0]] {
        r - c - l - v - i - f - h - b - d - w {
            set last 2
        }
        j - z - u {
            set last 3
        }
        m - t - o - s - y {
            set last 4
        }
        e - g {
            set last 2
            set control [lindex $tokens 3]
            if {$count > 4 && [regexp {^[^=(){}'"]+$} $control]
                    && [string tolower $control] ni {value vol cur poly table laplace}} {
                set last 4
            }
        }
        x - q - n {
            # nodes run up to the model or subcircuit name, the last plain word
            set last 0
            foreach token [lrange $tokens 1 end] {
                if {[string match *=* $token] || [string tolower $token] eq "params:"} {
                    break
                }
                incr last
            }
            while {$last > 1 && [string is double -strict [lindex $tokens $last]]} {
                incr last -1
            }
            incr last -1
        }
        default {
            set last 0
        }
    }
    if {$last >= $count} {
        set last [expr {$count - 1}]
    }
    set positions {}
    for {set index 1} {$index <= $last} {incr index} {
        lappend positions $index
    }
    return $positions
}

proc subckt_header {line} {
    set tokens [words $line]
    set ports {}
    foreach token [lrange $tokens 2 end] {
        if {[string match *=* $token] || [string tolower $token] eq "params:"} {
            break
        }
        lappend ports [string tolower $token]
    }
    list [string tolower [lindex $tokens 1]] $ports
}

proc subckt_names {lines} {
    set names {}
    foreach line $lines {
        if {[keyword $line] eq ".subckt"} {
            lappend names [lindex [subckt_header $line] 0]
        }
    }
    return $names
}

# include expansion

proc kit_path {path} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return 0
    }
    set root [file normalize $::env(PDK_ROOT)]
    expr {[string first "$root/" "[file normalize $path]/"] == 0}
}

proc resolve {name folder} {
    set name [string trim $name "\"'"]
    if {[info exists ::env(PDK_ROOT)]} {
        set name [string map [list \${PDK_ROOT} $::env(PDK_ROOT) \$PDK_ROOT $::env(PDK_ROOT)] $name]
    }
    file normalize [file join $folder $name]
}

proc expand {path drop {depth 0}} {
    if {$depth > 20} {
        fail "includes nested too deeply at $path"
    }
    expand_lines [logical_lines $path] [file dirname $path] $drop $depth
}

proc expand_lines {lines folder drop depth} {
    set result {}
    set skipping 0
    foreach line $lines {
        set key [keyword $line]

        if {$skipping > 0} {
            if {$key eq ".subckt"} {
                incr skipping
            } elseif {$key eq ".ends"} {
                incr skipping -1
            }
            continue
        }

        switch -- $key {
            .include - .inc - .includes {
                set target [resolve [lindex [words $line] 1] $folder]
                if {![kit_path $target]} {
                    lappend result {*}[expand $target $drop [expr {$depth + 1}]]
                }
            }
            .lib {
                set tokens [words $line]
                if {[llength $tokens] == 3} {
                    set target [resolve [lindex $tokens 1] $folder]
                    if {![kit_path $target]} {
                        lappend result ".lib \"$target\" [lindex $tokens 2]"
                    }
                } else {
                    lappend result $line
                }
            }
            .end {
            }
            .subckt {
                if {[lindex [subckt_header $line] 0] in $drop} {
                    set skipping 1
                } else {
                    lappend result $line
                }
            }
            default {
                lappend result $line
            }
        }
    }
    return $result
}

# probe insertion

proc insert_probe {lines subckt net instances} {
    set subckt [string tolower $subckt]
    set net [string tolower $net]
    set moved "${net}_tian"
    set wanted {}
    set patterns {}
    foreach item [lsort -unique [string tolower $instances]] {
        if {[regexp {^(.+)@([0-9]+)$} $item -> glob position]} {
            lappend patterns [list $glob $position]
        } elseif {[string match *@* $item]} {
            fail "instance pattern $item is not NAME_GLOB@NODE_POSITION"
        } else {
            lappend wanted $item
        }
    }

    set start -1
    set end -1
    set inside 0
    set index -1
    foreach line $lines {
        incr index
        switch -- [keyword $line] {
            .subckt {
                if {$inside} {
                    fail "nested .subckt definitions are not supported"
                }
                set inside 1
                if {[lindex [subckt_header $line] 0] eq $subckt} {
                    if {$start >= 0} {
                        fail "subckt $subckt is defined more than once"
                    }
                    set start $index
                }
            }
            .ends {
                set inside 0
                if {$start >= 0 && $end < 0} {
                    set end $index
                }
            }
        }
    }
    if {$start < 0} {
        fail "subckt $subckt is not defined"
    }
    if {$end < 0} {
        fail "subckt $subckt has no .ends"
    }

    set nets [lindex [subckt_header [lindex $lines $start]] 1]
    set found [dict create]
    set matched [dict create]
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        set tokens [words [lindex $lines $index]]
        set name [string tolower [lindex $tokens 0]]
        if {$name eq "" || [string match {[*.]*} $name]} {
            continue
        }
        if {$name in {vtian itian}} {
            fail "subckt $subckt already has an element named $name"
        }
        foreach position [node_positions $tokens] {
            lappend nets [string tolower [lindex $tokens $position]]
        }
        if {$name in $wanted} {
            dict set found $name [list $index all]
        }
        # an extracted netlist names its devices by number, so they are picked by a node
        foreach pattern $patterns {
            lassign $pattern glob position
            if {[string match $glob $name] && $position in [node_positions $tokens]
                    && [string tolower [lindex $tokens $position]] eq $net} {
                dict set found $name [list $index $position]
                dict set matched $pattern 1
            }
        }
    }

    if {$net ni $nets} {
        fail "net $net is not in subckt $subckt"
    }
    if {$moved in $nets} {
        fail "subckt $subckt already has a net named $moved"
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            fail "instance $name is not in subckt $subckt"
        }
        if {[string index $name 0] eq "a"} {
            fail "cannot move the nodes of XSPICE instance $name"
        }
    }
    foreach pattern $patterns {
        if {![dict exists $matched $pattern]} {
            fail "no instance [join $pattern @] in subckt $subckt has net $net there"
        }
    }

    # move the loaded side
    dict for {name place} $found {
        lassign $place index only
        set tokens [words [lindex $lines $index]]
        set touches 0
        foreach position [node_positions $tokens] {
            if {($only eq "all" || $position == $only)
                    && [string tolower [lindex $tokens $position]] eq $net} {
                lset tokens $position $moved
                set touches 1
            }
        }
        if {!$touches} {
            fail "instance $name in $subckt does not touch net $net"
        }
        lset lines $index [join $tokens " "]
    }

    # 0 V and 0 A at DC, so the operating point is untouched
    set probe [list \
        "vtian $moved $net dc 0 ac {tian_vinj}" \
        "itian 0 $moved dc 0 ac {tian_iinj}"]
    linsert $lines $end {*}$probe
}

# the one hierarchical path to the probed subckt
proc instance_path {lines subckt} {
    set subckt [string tolower $subckt]
    set owner ""
    set children [dict create "" {}]
    foreach line $lines {
        switch -- [keyword $line] {
            .subckt {
                set owner [lindex [subckt_header $line] 0]
                dict lappend children $owner
            }
            .ends {
                set owner ""
            }
            default {
                set tokens [words $line]
                if {[string match -nocase x* [lindex $tokens 0]]} {
                    set target [lindex $tokens [expr {[llength [node_positions $tokens]] + 1}]]
                    dict lappend children $owner \
                        [list [string tolower [lindex $tokens 0]] [string tolower $target]]
                }
            }
        }
    }

    set paths {}
    set queue [list [list "" ""]]
    while {[llength $queue] > 0} {
        set queue [lassign $queue item]
        lassign $item scope prefix
        if {[llength [split $prefix .]] > 30} {
            fail "subckt hierarchy is recursive at $prefix"
        }
        foreach child [dict get $children $scope] {
            lassign $child instance target
            set path [string trimleft "$prefix.$instance" .]
            if {$target eq $subckt} {
                lappend paths $path
            } elseif {[dict exists $children $target]} {
                lappend queue [list $target $path]
            }
        }
    }
    if {[llength $paths] == 0} {
        fail "subckt $subckt is not instantiated in the deck"
    }
    if {[llength $paths] > 1} {
        fail "subckt $subckt is instantiated [llength $paths] times ([join $paths {, }]), the probe needs exactly one"
    }
    lindex $paths 0
}

# simulation

# A bench deck with the corner's header and netlist, in parts: its title, the header
# without .end, the netlist, the bench's lines with its own copies of the cells dropped,
# and the header's parameters, which go again after the bench so that they win over its
# defaults. Includes whose file name is in skip are left out.
proc deck_parts {deck_path header_path netlist_path {skip {}}} {
    set header {}
    foreach line [logical_lines $header_path] {
        if {[keyword $line] ne ".end"} {
            lappend header $line
        }
    }

    set netlist [expand $netlist_path {}]
    set deck_lines [logical_lines $deck_path]
    set kept {}
    foreach line [lrange $deck_lines 1 end] {
        if {[keyword $line] in {.include .inc} && [file tail [lindex [words $line] 1]] in $skip} {
            continue
        }
        lappend kept $line
    }
    set bench [expand_lines $kept [file dirname $deck_path] [subckt_names $netlist] 0]
    dict create title [lindex $deck_lines 0] header $header netlist $netlist bench $bench \
        overrides [lsearch -all -inline -regexp $header {(?i)^\s*\.param\s}]
}

# a path that signoff gives in the environment
proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    file normalize $::env($name)
}

proc build_deck {deck_path subckt net instances header_path netlist_path {nodesets {}} {extra {}}} {
    set parts [deck_parts $deck_path $header_path $netlist_path]
    set bench [dict get $parts bench]

    set analyses 0
    foreach line $bench {
        set key [keyword $line]
        if {$key in {.control .endc}} {
            fail "$deck_path has a .control section of its own"
        }
        if {$key eq ".ac"} {
            incr analyses
        } elseif {$key in {.op .dc .tran .noise .pz .tf .sens .disto .sp}} {
            fail "$deck_path has a $key analysis, the probe needs the .ac line alone"
        }
    }
    if {$analyses != 1} {
        fail "$deck_path needs exactly one .ac line, it has $analyses"
    }

    set body [insert_probe [concat [dict get $parts netlist] $bench] $subckt $net $instances]
    set path [instance_path $body $subckt]
    set voltage "v($path.[string tolower $net]_tian)"
    set current "i(v.$path.vtian)"

    set control [concat $nodesets [list \
        ".param tian_vinj=1 tian_iinj=0" \
        ".save $voltage $current" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=15" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "wrdata tian_voltage.txt $voltage $current" \
        "alterparam tian_vinj=0" \
        "alterparam tian_iinj=1" \
        "reset" \
        "run" \
        "wrdata tian_current.txt $voltage $current" \
        ".endc" \
        ".end"]]
    set text [concat [list "Tian probe at $net in $subckt: [dict get $parts title]"] \
        [dict get $parts header] $body [dict get $parts overrides] $extra $control]
    join $text \n
}

# Power-up transient with its step limit as a share of its length. The limit lets the
# integrator stretch its step once the output has settled. Only the last three steps'
# worth is kept, or a fine step writes gigabytes.
proc settle_analysis {length share} {
    format "tran %g %g %g %g" [expr {$length / 2000.0}] $length \
        [expr {$length * (1.0 - 3.0 * $share)}] [expr {$length * $share}]
}

# Operating point from a run that can't miss it: either the named source swept up from
# 0 V (--ramp) or a transient from power-up (--settle), with every node's last value
# written as a nodeset. High-gain loops at light load fail ngspice's own operating point,
# and its transient fallback can stop short of a settled state.
proc start_nodesets {folder text mode value} {
    if {![string is double -strict $value] || $value <= 0.0} {
        fail "$mode value '$value' is not a positive number"
    }
    lassign $mode kind source

    # The power-up can stop on a time step too small while the supplies ramp, on a NaN at
    # the bias node or in a shifter latch, and no step limit avoids it every time. Each
    # retry takes a ten times smaller limit, and so another path through the ramp. The
    # failures come within the ramp, so a failed try costs little.
    if {$kind eq "ramp"} {
        set analyses [list "dc $source 0 $value [expr {$value / 1000.0}]"]
    } else {
        set analyses [lmap share {1e-2 1e-3 1e-4 1e-5} {settle_analysis $value $share}]
    }
    set lines [split $text \n]
    set cut [lsearch -exact $lines ".control"]
    set lines [lsearch -all -inline -not -glob [lrange $lines 0 [expr {$cut - 1}]] {.save *}]

    # A point of the ramp may need ngspice's transient fallback. The operating point of
    # the loop-gain runs must not, and is checked there.
    foreach analysis $analyses {
        set control [list ".control" "set num_threads=1" "set numdgt=15" "set wr_singlescale" \
            "set wr_vecnames" $analysis "wrdata tian_start.txt all" ".endc" ".end"]
        if {![catch {simulate $folder tian_start [join [concat $lines $control] \n]} message]} {
            set message ""
            break
        }
    }
    if {$message ne ""} {
        fail $message
    }

    set path [file join $folder tian_start.txt]
    if {![file readable $path]} {
        fail "ngspice wrote no $path"
    }
    set channel [open $path r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    set values [regexp -all -inline {\S+} [lindex $rows end]]
    if {[llength $rows] < 3 || [llength $names] != [llength $values]} {
        fail "$path is not a complete run"
    }
    if {abs([lindex $values 0] - $value) > 1e-6 * $value} {
        fail "the start-up run stopped at [lindex $values 0], not $value"
    }
    set nodesets {}
    foreach name [lrange $names 1 end] number [lrange $values 1 end] {
        if {[string match *#* $name] || [string match -nocase i(* $name] || $name in {v-sweep time}} {
            continue
        }
        if {![string is double -strict $number]} {
            fail "$path: '$number' for $name is not a number"
        }
        lappend nodesets ".nodeset v($name)=$number"
    }
    if {[llength $nodesets] == 0} {
        fail "$path holds no node voltages"
    }
    return $nodesets
}

# Held nodes: each named node is driven from the bench to the value it took in a start
# run with one parameter changed, so the loop gain is taken with that part of the
# circuit frozen in another state. The source has no AC value, so the node is also
# still for the probe.
proc hold_sources {nodesets nodes} {
    set values [dict create]
    foreach line $nodesets {
        if {[regexp {^\.nodeset v\((.+)\)=(\S+)$} $line -> name number]} {
            dict set values [string tolower $name] $number
        }
    }
    set sources {}
    set index 0
    foreach node $nodes {
        set node [string tolower $node]
        if {![dict exists $values $node]} {
            fail "held node $node is not in the start run"
        }
        incr index
        lappend sources "vtian_hold$index $node 0 dc [dict get $values $node]"
    }
    return $sources
}

# every held node must sit where its source put it
proc check_held {nodesets sources} {
    set values [dict create]
    foreach line $nodesets {
        if {[regexp {^\.nodeset v\((.+)\)=(\S+)$} $line -> name number]} {
            dict set values $name $number
        }
    }
    foreach source $sources {
        lassign $source -> node -> -> value
        if {![dict exists $values $node]} {
            fail "held node $node is missing from the start run"
        }
        set actual [dict get $values $node]
        if {abs($actual - $value) > 1e-6} {
            fail "held node $node sits at $actual V, not at $value V"
        }
    }
}

# one ngspice run in the folder, failing on any error line
proc simulate {folder name text} {
    foreach file [list $name.spice $name.log] {
        file delete [file join $folder $file]
    }
    set channel [open [file join $folder $name.spice] w]
    puts $channel $text
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.spice >& $name.log} result]
    cd $here

    set log ""
    if {[file readable [file join $folder $name.log]]} {
        set channel [open [file join $folder $name.log] r]
        set log [read $channel]
        close $channel
    }
    set lines [split $log \n]
    set index [lsearch -regexp $lines {(?i)\y(error|fatal)\y|aborted|interrupted}]
    if {$index >= 0} {
        set detail [string trim [join [lrange $lines $index [expr {$index + 2}]] " "]]
        fail "ngspice: $detail (see [file join $folder $name.log])"
    }
    if {$status} {
        fail "ngspice failed: $result (see [file join $folder $name.log])"
    }
    return $log
}

proc run_ngspice {folder text} {
    foreach name {tian_voltage.txt tian_current.txt} {
        file delete [file join $folder $name]
    }
    set log [simulate $folder tian $text]
    if {[regexp {(?i)transient op} $log]} {
        fail "the operating point fell back to a transient one, so it may not be settled (see [file join $folder tian.log])"
    }
    list [read_table [file join $folder tian_voltage.txt]] \
        [read_table [file join $folder tian_current.txt]]
}

# frequency, probe voltage and probe current, one row a frequency
proc read_table {path} {
    if {![file readable $path]} {
        fail "ngspice wrote no $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            fail "$path: expected 5 columns in '$line'"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                fail "$path: '$field' is not a finite number"
            }
        }
        lassign $fields frequency vre vim ire iim
        lappend rows [list [expr {double($frequency)}] \
            [list [expr {double($vre)}] [expr {double($vim)}]] \
            [list [expr {double($ire)}] [expr {double($iim)}]]]
    }
    if {[llength $rows] < 2} {
        fail "$path holds fewer than two frequencies"
    }
    return $rows
}

# loop gain

proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        fail "division by zero in the loop gain"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# Tian's formula (M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for
# small-signal stability", IEEE Circuits and Devices Magazine, 2001), with vx and ix the
# loaded-side voltage and the series-source current of the voltage (1) and current (2) runs.
# The result is the return ratio, so negative feedback gives a positive gain at DC.
proc loop_gain {voltage_rows current_rows} {
    if {[llength $voltage_rows] != [llength $current_rows]} {
        fail "the two runs have [llength $voltage_rows] and [llength $current_rows] frequencies"
    }
    set frequencies {}
    set gains {}
    foreach first $voltage_rows second $current_rows {
        lassign $first frequency vx1 ix1
        lassign $second frequency2 vx2 ix2
        if {abs($frequency - $frequency2) > 1e-9 * $frequency} {
            fail "the two runs differ in frequency ($frequency, $frequency2)"
        }
        set cross [csub [cmul $ix1 $vx2] [cmul $vx1 $ix2]]
        set u [cadd [cadd [cmul {2.0 0.0} $cross] $vx1] $ix2]
        lappend frequencies $frequency
        lappend gains [cdiv $u [csub {1.0 0.0} $u]]
    }
    list $frequencies $gains
}

proc margins {frequencies gains} {
    set count [llength $frequencies]
    if {$count < 2 || $count != [llength $gains]} {
        fail "loop gain needs at least two frequencies"
    }
    set degrees [expr {180.0 / acos(-1.0)}]

    set magnitudes {}
    set phases {}
    foreach frequency $frequencies gain $gains {
        lassign $gain re im
        set size [expr {hypot($re, $im)}]
        if {$frequency <= 0.0 || $size == 0.0} {
            fail "loop gain is zero or the frequency is not positive at $frequency Hz"
        }
        lappend magnitudes [expr {20.0 * log10($size)}]
        set phase [expr {atan2($im, $re) * $degrees}]
        if {[llength $phases] > 0} {
            set previous [lindex $phases end]
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
    }

    # A stable negative-feedback loop starts near 0 degrees. A start beyond 90 degrees
    # is positive feedback, so it is counted from -180 to give a negative margin.
    set shift [expr {-360.0 * ceil(([lindex $phases 0] - 90.0) / 360.0)}]

    set worst {}
    for {set index 0} {$index < $count - 1} {incr index} {
        set low [lindex $magnitudes $index]
        set high [lindex $magnitudes [expr {$index + 1}]]
        if {($low >= 0.0) == ($high >= 0.0)} {
            continue
        }
        set fraction [expr {$low / ($low - $high)}]
        set f0 [lindex $frequencies $index]
        set f1 [lindex $frequencies [expr {$index + 1}]]
        set p0 [lindex $phases $index]
        set p1 [lindex $phases [expr {$index + 1}]]
        set frequency [expr {$f0 * pow($f1 / $f0, $fraction)}]
        set margin [expr {180.0 + $shift + $p0 + $fraction * ($p1 - $p0)}]
        if {$worst eq {} || $margin < [lindex $worst 0]} {
            set worst [list $margin $frequency]
        }
    }
    if {$worst eq {}} {
        fail [format "loop gain does not cross 0 dB from %g to %g Hz (%.2f dB at %g Hz)" \
            [lindex $frequencies 0] [lindex $frequencies end] [lindex $magnitudes 0] [lindex $frequencies 0]]
    }
    dict create pm_deg [lindex $worst 0] ugf_hz [lindex $worst 1] gain_db [lindex $magnitudes 0] \
        bode [lmap frequency $frequencies magnitude $magnitudes phase $phases {
            list $frequency $magnitude [expr {$phase + $shift}]}]
}

proc main {arguments} {
    set start {}
    set at [lsearch -exact $arguments --ramp]
    if {$at >= 0} {
        if {![regexp {^(\w+)=(.*)$} [lindex $arguments $at+1] -> source value]} {
            fail "--ramp takes SOURCE=VALUE, not '[lindex $arguments $at+1]'"
        }
        set start [list [list ramp $source] $value]
        set arguments [lreplace $arguments $at $at+1]
    }
    set hold {}
    set at [lsearch -exact $arguments --hold]
    if {$at >= 0} {
        if {![regexp {^(\w+)=(\S+)$} [lindex $arguments $at+1] -> parameter value]} {
            fail "--hold takes PARAMETER=VALUE NODE\[,NODE...\], not '[lindex $arguments $at+1]'"
        }
        set nodes [split [lindex $arguments $at+2] ,]
        if {[llength $nodes] == 0 || "" in $nodes || [string match -* [lindex $nodes 0]]} {
            fail "--hold $parameter=$value names no node"
        }
        set hold [list $parameter $value $nodes]
        set arguments [lreplace $arguments $at $at+2]
    }
    set at [lsearch -exact $arguments --settle]
    if {$at >= 0} {
        if {[llength $start] > 0} {
            fail "--ramp and --settle exclude each other"
        }
        set start [list settle [lindex $arguments $at+1]]
        set arguments [lreplace $arguments $at $at+1]
    }
    if {[llength $arguments] < 4} {
        fail "usage: tclsh tian.tcl \[--ramp SOURCE=VALUE | --settle SECONDS\] \[--hold PARAMETER=VALUE NODE\[,NODE...\]\] DECK SUBCKT NET INSTANCE|GLOB@POSITION \[...\]"
    }
    if {[llength $hold] > 0 && [llength $start] == 0} {
        fail "--hold needs --settle or --ramp for its start run"
    }
    set instances [lassign $arguments deck subckt net]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    if {![file isdirectory $folder]} {
        fail "SIGNOFF_DIR $folder is not a folder"
    }

    set paths [list [file normalize $deck] $subckt $net $instances \
        [file normalize $::env(SIGNOFF_HEADER)] [file normalize $::env(SIGNOFF_NETLIST)]]
    set sources {}
    if {[llength $hold] > 0} {
        lassign $hold parameter value nodes
        set text [build_deck {*}$paths {} [list ".param $parameter=$value"]]
        set sources [hold_sources [start_nodesets $folder $text {*}$start] $nodes]
        foreach suffix {spice log txt} {
            file rename -force [file join $folder tian_start.$suffix] [file join $folder tian_hold.$suffix]
        }
    }
    set text [build_deck {*}$paths {} $sources]
    if {[llength $start] > 0} {
        set nodesets [start_nodesets $folder $text {*}$start]
        check_held $nodesets $sources
        set text [build_deck {*}$paths $nodesets $sources]
    }
    lassign [run_ngspice $folder $text] voltage_rows current_rows
    set result [margins {*}[loop_gain $voltage_rows $current_rows]]

    # loop gain for the Bode plots
    set channel [open [file join $folder tian_gain.txt] w]
    puts $channel "# frequency_hz gain_db phase_deg"
    foreach row [dict get $result bode] {
        puts $channel [format "%.6e %.4f %.3f" {*}$row]
    }
    close $channel

    puts [format "pm_deg = %.3f" [dict get $result pm_deg]]
    puts [format "ugf_hz = %.6g" [dict get $result ugf_hz]]
    puts [format "gain_db = %.3f" [dict get $result gain_db]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "tian: $message"
        exit 1
    }
}
