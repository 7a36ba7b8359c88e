#!/usr/bin/env tclsh
# Supply rejection against frequency, from an AC run around a settled operating point

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder tian.tcl]

proc fail {message} {
    return -code error -errorcode PSR $message
}

# the deck with signoff's header and netlist, its own .ac line kept
proc bench_lines {deck} {
    set parts [deck_parts $deck [environment SIGNOFF_HEADER] [environment SIGNOFF_NETLIST]]
    set bench [dict get $parts bench]
    set analyses [lsearch -all -inline -regexp $bench {(?i)^\s*\.(ac|op|dc|tran|noise|control)\y}]
    if {[llength $analyses] != 1 || [keyword [lindex $analyses 0]] ne ".ac"} {
        fail "$deck needs exactly one .ac line and no other analysis"
    }
    concat [list [dict get $parts title]] [dict get $parts header] [dict get $parts netlist] \
        $bench [dict get $parts overrides]
}

# frequency and rejection in dB, one row a frequency
proc read_rejection {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path line $number: expected frequency and rejection in '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                fail "$path line $number: '$field' is not a finite number"
            }
        }
        lappend rows [list [expr {double([lindex $fields 0])}] [expr {double([lindex $fields 1])}]]
    }
    if {[llength $rows] < 2} {
        fail "$path holds fewer than two frequencies"
    }
    return $rows
}

# rejection at one frequency, linear in dB against log frequency between the two rows around it
proc rejection_at {rows frequency} {
    set previous {}
    foreach row $rows {
        lassign $row f db
        if {$previous ne "" && $f > [lindex $previous 0] && $frequency >= [lindex $previous 0] && $frequency <= $f} {
            lassign $previous f0 db0
            set fraction [expr {log($frequency / $f0) / log($f / $f0)}]
            return [expr {$db0 + $fraction * ($db - $db0)}]
        }
        set previous $row
    }
    fail "$frequency Hz is outside the run's [lindex $rows 0 0] to [lindex $rows end 0] Hz"
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        fail "usage: tclsh psr_ac.tcl DECK (a signoff command)"
    }
    set folder [environment SIGNOFF_DIR]
    set lines [bench_lines [file normalize [lindex $arguments 0]]]

    # start_nodesets cuts the text at its .control line
    set nodesets [start_nodesets $folder [join [concat $lines {.control .endc .end}] \n] settle 1e-3]
    set control [list .control "set num_threads=1" "set numdgt=8" "set wr_singlescale" \
        "set wr_vecnames" run "let rejection_db = -vdb(vout)" "wrdata psr_ac.txt rejection_db" .endc .end]
    file delete [file join $folder psr_ac.txt]
    set log [simulate $folder psr_ac [join [concat $lines $nodesets $control] \n]]
    if {[regexp {(?i)transient op} $log]} {
        fail "the operating point fell back to a transient one (see [file join $folder psr_ac.log])"
    }
    set rows [read_rejection [file join $folder psr_ac.txt]]
    puts [format "psr_100k_db = %.3f" [rejection_at $rows 1e5]]
    puts [format "psr_1k_db = %.3f" [rejection_at $rows 1e3]]
    puts [format "psr_1meg_db = %.3f" [rejection_at $rows 1e6]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "psr_ac: $message"
        exit 1
    }
}
