#!/usr/bin/env tclsh
# Largest change of each row between two values.csv files of signoff, as an RST table

# changes beyond these, by unit, need a run at a finer time step to say which figure is right
set bounds {mV 0.3 V 0.0002 deg 1.0 dB 0.5}

proc fail {message} {
    return -code error -errorcode COMPARE $message
}

# row -> where -> list of values in the order signoff wrote them, and the rows' units
proc read_values {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with signoff's header"
    }

    set values [dict create]
    set units [dict create]
    set order {}
    foreach line [lrange $lines 1 end] {
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5} {
            fail "$path: unreadable line '$line'"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            fail "$path: '$value' for $row at $where is not a number"
        }
        set list [list_values $values $row $where]
        lappend list $value
        dict set values $row $where $list
        dict set units $row $unit
        if {$row ni $order} {
            lappend order $row
        }
    }
    if {[llength $order] == 0} {
        fail "$path holds no rows"
    }
    list $order $values $units
}

proc list_values {values row where} {
    if {[dict exists $values $row $where]} {
        return [dict get $values $row $where]
    }
    return {}
}

# For each row of either file: the number of values, the largest change and where it is.
# Values pair up by row, place and order, so every value must be in both files.
proc compare {before_path after_path} {
    lassign [read_values $before_path] before_rows before_values before_units
    lassign [read_values $after_path] after_rows after_values after_units
    set rows $before_rows
    foreach row $after_rows {
        if {$row ni $rows} {
            lappend rows $row
        }
    }

    set result {}
    foreach row $rows {
        foreach side {before after} {
            if {![dict exists [set ${side}_values] $row]} {
                fail "row $row is missing from the $side file"
            }
        }
        set places [dict keys [dict get $before_values $row]]
        foreach where [dict keys [dict get $after_values $row]] {
            if {$where ni $places} {
                lappend places $where
            }
        }

        set count 0
        set largest -1.0
        set worst {}
        foreach where $places {
            set old [list_values $before_values $row $where]
            set new [list_values $after_values $row $where]
            if {[llength $old] != [llength $new]} {
                fail "row $row at $where has [llength $old] values before and [llength $new] after"
            }
            foreach a $old b $new {
                incr count
                set change [expr {abs($b - $a)}]
                if {$change > $largest} {
                    set largest $change
                    set worst [list $where $a $b]
                }
            }
        }
        lappend result [list $row [dict get $after_units $row] $count $largest {*}$worst]
    }
    return $result
}

proc over_bound {unit change} {
    if {[dict exists $::bounds $unit]} {
        return [expr {$change > [dict get $::bounds $unit]}]
    }
    return 0
}

proc table {rows} {
    set lines [list \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - Row" \
        "     - Values" \
        "     - Largest change" \
        "     - Where" \
        "     - Before" \
        "     - After" \
        "     - Beyond its bound"]
    foreach item $rows {
        lassign $item row unit count change where before after
        set over [expr {[over_bound $unit $change] ? "yes" : ""}]
        lappend lines "   * - $row" "     - $count" "     - [format %.4g $change] $unit" \
            "     - $where" "     - $before" "     - $after" "     - $over"
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/compare_values.tcl BEFORE.csv AFTER.csv"
        exit 2
    }
    if {[catch {puts [table [compare {*}$argv]]} message]} {
        puts stderr "compare_values: $message"
        exit 1
    }
}
