#!/usr/bin/env tclsh
# Electrical characteristics table of the datasheet, from the values.csv files of signoff

set root [file normalize [file join [file dirname [info script]] ..]]

# review rows that the datasheet shows, after every locked row
set review_rows {
    inrush short_current recover_start recover_hi recover_lo sequence_restart_peak
    sequence_vcore_return_peak sequence_disabled open_sense soa_over_3v3
}

proc fail {message} {
    return -code error -errorcode DATASHEET $message
}

# rows of a configuration

# The [[spec]] tables of a signoff configuration, one key a line, as signoff/*.toml are
# written. Each comes back as a dict of its keys with the strings unquoted.
proc read_specs {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set specs {}
    set inside 0
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend specs $current
            }
            set inside [expr {$line eq "\[\[spec\]\]"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path line $number: cannot read '$line'"
        }
        dict set current $key [toml_value $value "$path line $number"]
    }
    if {$inside} {
        lappend specs $current
    }
    foreach spec $specs {
        if {![dict exists $spec name] || ![dict exists $spec figure]} {
            fail "$path: a \[\[spec\]\] without name or figure"
        }
    }
    return $specs
}

# strings unquoted, arrays and inline tables as Tcl lists and dicts
proc toml_value {text place} {
    set text [string trim $text]
    regsub {\s+#[^"\]\}]*$} $text "" text
    switch -- [string index $text 0] {
        \" {
            if {![regexp {^"([^"]*)"$} $text -> inner]} {
                fail "$place: cannot read the string $text"
            }
            return $inner
        }
        \[ {
            if {[string index $text end] ne "\]"} {
                fail "$place: an array that does not close on its line"
            }
            set items {}
            foreach item [split [string range $text 1 end-1] ,] {
                if {[string trim $item] ne ""} {
                    lappend items [toml_value $item $place]
                }
            }
            return $items
        }
        \{ {
            if {[string index $text end] ne "\}"} {
                fail "$place: an inline table that does not close on its line"
            }
            set table [dict create]
            set body [string range $text 1 end-1]
            while {[regexp {^\s*(\w+)\s*=\s*(\[[^\]]*\]|"[^"]*"|[^,]+)\s*,?(.*)$} $body -> key value body]} {
                dict set table $key [toml_value $value $place]
            }
            if {[string trim $body] ne ""} {
                fail "$place: cannot read the inline table $text"
            }
            return $table
        }
    }
    return $text
}

# figures

# row -> list of {corner sample parameters value}, every line checked
proc read_values {paths} {
    set values [dict create]
    set units [dict create]
    foreach path $paths {
        if {![file isfile $path] || ![file readable $path]} {
            fail "cannot read $path"
        }
        set channel [open $path r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
            fail "$path does not start with signoff's header"
        }
        set seen {}
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set fields [split [string trim $line] ,]
            if {[llength $fields] != 5} {
                fail "$path line $number: cannot read '$line'"
            }
            lassign $fields row where value unit
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                fail "$path line $number: '$value' is not a number"
            }
            if {![regexp {^(\w+)((?: sample \d+)?)((?: \w+=\S+)*)$} $where -> corner sample parameters]} {
                fail "$path line $number: cannot read the place '$where'"
            }
            if {[dict exists $values $row] && $row ni $seen} {
                fail "row $row is in more than one file"
            }
            lappend seen $row
            dict lappend values $row [list $corner [string trim $sample] [string trim $parameters] $value]
            dict set units $row $unit
        }
        if {[llength $seen] == 0} {
            fail "$path holds no values"
        }
    }
    list $values $units
}

# min, typ and max over the corners, and min and max over the mismatch samples
proc summary {points} {
    set corners {}
    set typical {}
    set samples {}
    foreach point $points {
        lassign $point corner sample parameters value
        if {$sample ne ""} {
            lappend samples $value
        } else {
            lappend corners $value
            if {$corner eq "tt"} {
                lappend typical $value
            }
        }
    }
    set result [dict create min "" typ "" max "" mc_min "" mc_max ""]
    if {[llength $corners] > 0} {
        dict set result min [tcl::mathfunc::min {*}$corners]
        dict set result max [tcl::mathfunc::max {*}$corners]
    }
    if {[llength $typical] > 0} {
        dict set result typ [expr {[tcl::mathop::+ {*}$typical] / double([llength $typical])}]
    }
    if {[llength $samples] > 0} {
        dict set result mc_min [tcl::mathfunc::min {*}$samples]
        dict set result mc_max [tcl::mathfunc::max {*}$samples]
    }
    return $result
}

# words

proc number {value} {
    if {$value eq ""} {
        return ""
    }
    format %.5g $value
}

proc si {value unit} {
    foreach {scale prefix} {1.0 "" 1e-3 m 1e-6 u 1e-9 n} {
        if {abs($value) >= $scale * 0.999} {
            return "[format %g [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "[format %g $value] $unit"
}

proc spread {values unit} {
    set values [lsort -real $values]
    set words [lmap value $values {si $value $unit}]
    if {[llength $words] == 1} {
        return [lindex $words 0]
    }
    if {[llength $words] == 2} {
        return "[lindex $words 0] and [lindex $words 1]"
    }
    return "[lindex $words 0] to [lindex $words end]"
}

proc condition {spec} {
    set parts {}
    if {[dict exists $spec at]} {
        dict for {key values} [dict get $spec at] {
            switch -- $key {
                esr {lappend parts "ESR [spread $values Ohm]"}
                iload {lappend parts "load [spread $values A]"}
                vdd {lappend parts "vdd [spread $values V]"}
                temp {lappend parts "[spread $values C]"}
                default {lappend parts "$key [join $values {, }]"}
            }
        }
    }
    if {[dict exists $spec samples]} {
        lappend parts "[dict get $spec samples] mismatch samples"
    }
    if {[dict exists $spec corners]} {
        lappend parts "[join [dict get $spec corners] { and }] only"
    }
    join $parts ", "
}

proc limit {spec} {
    set low [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set high [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    }
    if {$low ne ""} {
        return "at least $low"
    }
    return "at most $high"
}

# the table

proc table {specs values units first_line} {
    set lines [list $first_line "" ".. list-table::" "   :header-rows: 1" ""]
    set columns {Parameter Condition Min Typ Max "Mismatch min" "Mismatch max" Limit Unit}
    lappend lines "   * - [lindex $columns 0]"
    foreach column [lrange $columns 1 end] {
        lappend lines "     - $column"
    }
    foreach spec $specs {
        set row [dict get $spec name]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : $row}]
        if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
            append about " (stretch)"
        }
        if {[dict exists $values $row]} {
            if {[dict get $units $row] ne $unit} {
                fail "row $row is in [dict get $units $row] in the values, in $unit in its configuration"
            }
            set figures [summary [dict get $values $row]]
            set cells [lmap key {min typ max mc_min mc_max} {number [dict get $figures $key]}]
        } else {
            set cells {"" "not measured" "" "" ""}
        }
        set cells [concat [list $about [condition $spec]] $cells [list [limit $spec] $unit]]
        lappend lines "   * - [lindex $cells 0]"
        foreach cell [lrange $cells 1 end] {
            lappend lines [string trimright "     - $cell"]
        }
    }
    join $lines \n
}

proc main {arguments} {
    set out [file join $::root doc datasheet_table.rst]
    set at [lsearch -exact $arguments -o]
    if {$at >= 0} {
        set out [lindex $arguments $at+1]
        set arguments [lreplace $arguments $at $at+1]
    }
    set paths [list [file join build signoff ldo spec values.csv] [file join build signoff review spec values.csv]]
    switch -- [llength $arguments] {
        1 {
            set run [lindex $arguments 0]
        }
        3 {
            lassign $arguments run ldo review
            set paths [list $ldo $review]
        }
        default {
            fail "usage: tclsh scripts/datasheet_table.tcl \[-o RST\] RUN \[LDO_VALUES REVIEW_VALUES\]"
        }
    }
    if {[string trim $run] eq "" || $out eq ""} {
        fail "the run needs a name and the table a file"
    }

    set specs [read_specs [file join $::root signoff ldo.limits.toml]]
    set review [read_specs [file join $::root signoff review.toml]]
    foreach name $::review_rows {
        set index [lsearch -exact [lmap spec $review {dict get $spec name}] $name]
        if {$index < 0} {
            fail "review row $name is not in signoff/review.toml"
        }
        lappend specs [lindex $review $index]
    }
    lassign [read_values $paths] values units

    set first ".. Generated by tclsh scripts/datasheet_table.tcl from [join $paths { and }], $run"
    set text [table $specs $values $units $first]
    set channel [open $out w]
    puts $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
}
