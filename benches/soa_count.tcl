#!/usr/bin/env tclsh
# Devices past their voltage limits, from the node voltages of converged operating points

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder tian.tcl]

proc fail {message} {
    return -code error -errorcode SOA $message
}

# The cards' limits (VDS_MAX and the rest, which warn with SWSOA set) and the 3.3 V that
# the hv model file gives as the maximum drain-source voltage.
set limits {
    hv {Vds 3.0 Vgs 3.0 Vgd 3.0 Vgb 3.0 Vdb 1.6 Vsb 1.6}
    lv {Vds 1.6 Vgs 1.6 Vgd 1.6 Vgb 1.6 Vdb 1.6 Vsb 1.6}
}
set rating 3.3

# The rails are solved to within nanovolts, so a device held exactly at the rail must
# not count on that.
set tolerance 1e-3

# the pairs counted against 3.3 V, the junctions (Vdb, Vsb) only against the cards
set across {Vds Vgs Vgd Vgb}

# Each state is reached by a settled transient from power-up (its length and en_off)
# and then solved as an operating point from that run's node voltages, with en given by
# en_on. vout must land in the state's window, so a run that did not reach the state it
# names gives no list.
set states {
    regulating {length 600e-6 en_off 1 en_on 1 low 1.176 high 1.224}
    disabled {length 900e-6 en_off 600e-6 en_on 0 low -0.1 high 0.1}
}

# netlist

# every instance of the kit's MOS subcircuits, as path, kind, type and the nets on d,
# g, s and b
proc devices {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set definitions [dict create]
    set top {}
    set current ""
    set control 0
    foreach line [expand [file normalize $path] {}] {
        set key [keyword $line]
        if {$key eq ".control"} {
            set control 1
        } elseif {$key eq ".endc"} {
            set control 0
            continue
        }
        if {$control || $key eq "" || [string match {[*.]*} $key] && $key ni {.subckt .ends}} {
            continue
        }
        switch -- $key {
            .subckt {
                if {$current ne ""} {
                    fail "$path: nested .subckt definitions are not supported"
                }
                lassign [subckt_header $line] current ports
                if {[dict exists $definitions $current]} {
                    dict set definitions $current twice 1
                }
                dict set definitions $current ports $ports
                dict set definitions $current lines {}
            }
            .ends {
                set current ""
            }
            default {
                if {$current eq ""} {
                    lappend top $line
                } else {
                    dict with definitions $current {
                        lappend lines $line
                    }
                }
            }
        }
    }

    set found [flatten $definitions $top "" {}]
    if {[llength $found] == 0} {
        fail "$path holds no MOS device of the kit"
    }
    return $found
}

proc flatten {definitions lines prefix nets {depth 0}} {
    if {$depth > 20} {
        fail "subcircuits nested too deeply at $prefix"
    }
    set found {}
    foreach line $lines {
        set tokens [words $line]
        set name [string tolower [lindex $tokens 0]]
        if {![string match x* $name]} {
            continue
        }
        set positions [node_positions $tokens]
        set model [string tolower [lindex $tokens [lindex $positions end]+1]]
        set mapped [lmap position $positions {
            net_name [string tolower [lindex $tokens $position]] $prefix $nets
        }]
        if {[dict exists $definitions $model]} {
            if {[dict exists $definitions $model twice]} {
                fail "subckt $model is defined more than once"
            }
            set ports [dict get $definitions $model ports]
            if {[llength $ports] != [llength $mapped]} {
                fail "$prefix$name has [llength $mapped] nodes, subckt $model has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $mapped {
                dict set inner $port $net
            }
            lappend found {*}[flatten $definitions [dict get $definitions $model lines] \
                "$prefix$name." $inner [expr {$depth + 1}]]
        } elseif {[regexp {^sg13_(hv|lv)_(n|p)mos$} $model -> kind type]} {
            if {[llength $mapped] != 4} {
                fail "$prefix$name has [llength $mapped] nodes, a MOS device has 4"
            }
            lappend found [list $prefix$name $kind $type {*}$mapped]
        }
    }
    return $found
}

proc net_name {net prefix nets} {
    if {$net in {0 gnd}} {
        return 0
    }
    if {[dict exists $nets $net]} {
        return [dict get $nets $net]
    }
    return $prefix$net
}

# node voltages at the last point of a table written by wrdata with its vector names
proc node_voltages {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set rows [split [string trim [read $channel]] \n]
    close $channel

    # the first column is the scale, time or a copy of the first vector
    set names [string tolower [regexp -all -inline {\S+} [lindex $rows 0]]]
    if {[llength $names] < 2 || [llength $rows] < 2} {
        fail "$path holds no node voltages"
    }
    set values [dict create 0 0.0]
    set number 0
    foreach row [lrange $rows 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != [llength $names]} {
            fail "$path row $number: [llength $fields] values for [llength $names] names"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                fail "$path row $number: '$field' is not a finite number"
            }
        }
    }
    foreach name [lrange $names 1 end] field [lrange $fields 1 end] {
        if {![string match *#* $name]} {
            dict set values $name [expr {double($field)}]
        }
    }
    return $values
}

# The six voltages with the model's signs, positive for a pmos that conducts. They are
# taken at the terminals, while the model checks its inner nodes behind the access
# resistances, so the two differ by the drop on those in a device that conducts.
proc device_voltages {device values} {
    lassign $device name kind type d g s b
    foreach terminal {d g s b} {
        set net [set $terminal]
        if {![dict exists $values $net]} {
            fail "node $net of $name is not in the table"
        }
        set $terminal [dict get $values $net]
    }
    set sign [expr {$type eq "p" ? -1.0 : 1.0}]
    dict create \
        Vds [expr {$sign * ($d - $s)}] Vgs [expr {$sign * ($g - $s)}] \
        Vgd [expr {$sign * ($g - $d)}] Vgb [expr {$sign * ($g - $b)}] \
        Vdb [expr {$sign * ($d - $b)}] Vsb [expr {$sign * ($s - $b)}]
}

proc terminals {quantity} {
    string tolower [string range $quantity 1 2]
}

# counts and the list

proc assess {devices tables} {
    set over_rating {}
    set over_card {}
    set junction {}
    set worst 0.0
    set rows {}
    dict for {state values} $tables {
        foreach device $devices {
            lassign $device name kind type d g s b
            set nets [dict create d $d g $g s $s b $b]
            dict for {quantity voltage} [device_voltages $device $values] {
                set size [expr {abs($voltage)}]
                set limit [dict get $::limits $kind $quantity]
                if {$quantity in $::across} {
                    set worst [expr {max($worst, $size)}]
                    if {$size > $::rating + $::tolerance} {
                        lappend over_rating $name
                    }
                    if {$size > $limit + $::tolerance} {
                        lappend over_card $name
                    }
                } elseif {$size > $limit + $::tolerance} {
                    lappend junction $name
                }
                if {$size > $limit + $::tolerance} {
                    lassign [split [terminals $quantity] ""] first second
                    lappend rows [list $name $quantity $voltage $limit $state \
                        "[dict get $nets $first] [dict get $nets $second]"]
                }
            }
        }
    }
    set rows [lsort -command list_order $rows]
    dict create soa_devices [llength $devices] \
        soa_over_3v3 [llength [lsort -unique $over_rating]] \
        soa_over_card [llength [lsort -unique $over_card]] \
        soa_junction_over_card [llength [lsort -unique $junction]] \
        soa_worst_v $worst rows $rows
}

# largest voltage first, then by device, quantity and state
proc list_order {a b} {
    set difference [expr {abs([lindex $b 2]) - abs([lindex $a 2])}]
    if {$difference != 0.0} {
        return [expr {$difference > 0.0 ? 1 : -1}]
    }
    foreach index {0 1 4} {
        set first [lindex $a $index]
        set second [lindex $b $index]
        if {$first ne $second} {
            return [expr {[lindex [lsort -dictionary [list $first $second]] 0] eq $first ? -1 : 1}]
        }
    }
    return 0
}

proc list_text {rows} {
    set lines [list [format "%-28s %-8s %9s %6s %-11s %s" device quantity voltage limit state nets]]
    foreach row $rows {
        lassign $row name quantity voltage limit state nets
        lappend lines [format "%-28s %-8s %9.4f %6.2f %-11s %s" $name $quantity $voltage $limit $state $nets]
    }
    join $lines \n
}

# simulation

# the bench with signoff's header and netlist, for the runs to add their analyses to
proc bench_lines {deck} {
    set parts [deck_parts $deck [environment SIGNOFF_HEADER] [environment SIGNOFF_NETLIST]]
    set bench [dict get $parts bench]
    foreach line $bench {
        set key [keyword $line]
        if {$key in {.control .endc .op .dc .tran .ac .noise .pz .tf .sens .disto .sp}} {
            fail "$deck has a $key line, the states' runs add their own"
        }
    }
    concat [list [dict get $parts title]] [dict get $parts header] [dict get $parts netlist] \
        $bench [dict get $parts overrides]
}

proc simulate_state {folder lines state} {
    set settings [dict get $::states $state]
    set parameters [list ".param en_off=[dict get $settings en_off] en_on=[dict get $settings en_on]"]

    # start_nodesets cuts the text at its .control line
    set text [join [concat $lines $parameters {.control .endc .end}] \n]
    set nodesets [start_nodesets $folder $text settle [dict get $settings length]]
    foreach suffix {spice log txt} {
        file rename -force [file join $folder tian_start.$suffix] \
            [file join $folder soa_${state}_start.$suffix]
    }

    set control [list .control "set num_threads=1" "set numdgt=12" "set wr_singlescale" \
        "set wr_vecnames" op "wrdata soa_$state.txt all" .endc .end]
    set text [join [concat $lines $parameters $nodesets $control] \n]
    file delete [file join $folder soa_$state.txt]
    set log [simulate $folder soa_$state $text]
    if {[regexp {(?i)transient op} $log]} {
        fail "the $state operating point fell back to a transient one (see [file join $folder soa_$state.log])"
    }
}

# counting

proc count {folder} {
    set devices [devices [file join $folder soa_regulating.spice]]
    set tables [dict create]
    dict for {state settings} $::states {
        set path [file join $folder soa_$state.txt]
        set values [node_voltages $path]
        if {![dict exists $values vout]} {
            fail "$path holds no vout"
        }
        set vout [dict get $values vout]
        set low [dict get $settings low]
        set high [dict get $settings high]
        if {$vout < $low || $vout > $high} {
            fail "vout is $vout V in $path, outside $low to $high V, so the run is not $state"
        }
        dict set tables $state $values
    }

    set result [assess $devices $tables]
    set channel [open [file join $folder soa_list.txt] w]
    puts $channel [list_text [dict get $result rows]]
    close $channel

    foreach name {soa_devices soa_over_3v3 soa_over_card soa_junction_over_card} {
        puts "$name = [dict get $result $name]"
    }
    puts [format "soa_worst_v = %.4f" [dict get $result soa_worst_v]]
}

proc main {arguments} {
    set usage "usage: tclsh soa_count.tcl --run DECK (a signoff command), or FOLDER to count a finished run"
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--run"} {
        set folder [environment SIGNOFF_DIR]
        set lines [bench_lines [file normalize [lindex $arguments 1]]]
        dict for {state settings} $::states {
            simulate_state $folder $lines $state
        }
        count $folder
    } elseif {[llength $arguments] == 1 && ![string match -* [lindex $arguments 0]]} {
        count [lindex $arguments 0]
    } else {
        fail $usage
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "soa_count: $message"
        exit 1
    }
}
