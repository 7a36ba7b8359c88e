#!/usr/bin/env tclsh
# Tests of the comparison of two signoff runs' figures

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases compare]
source [file join $root scripts compare_values.tcl]

proc case {name} {
    file join $::cases $name
}

proc row_of {rows name} {
    foreach item $rows {
        if {[lindex $item 0] eq $name} {
            return $item
        }
    }
    error "no row $name"
}

proc rounded {item} {
    lassign $item row unit count change where before after
    list $row $unit $count [format %.6g $change] $where $before $after
}

# largest change of each row

test known {each row's largest change, its place and its two values} -body {
    set rows [compare [case before.csv] [case after.csv]]
    lmap name {undershoot_hi vout_static pm_hi ls_flips} {rounded [row_of $rows $name]}
} -result {{undershoot_hi mV 2 0.5 {tt esr=0.05} 14.0 14.5} {vout_static V 2 0.0003 {tt vdd=3.0} 1.2010 1.2007} {pm_hi deg 1 1.5 tt 60.0 58.5} {ls_flips {} 1 0 sf_cold 3.0 3.0}}

test swapped {the files in the other order give the same changes and places} -body {
    set forward [compare [case before.csv] [case after.csv]]
    set backward [compare [case after.csv] [case before.csv]]
    lmap one $forward other $backward {
        expr {[lindex $one 3] == [lindex $other 3] && [lindex $one 4] eq [lindex $other 4]}
    }
} -result {1 1 1 1}

test bounds {a step change of 0.29 mV stays inside, 0.31 mV and 0.3 mV of static error do not} -body {
    list [over_bound mV 0.29] [over_bound mV 0.31] [over_bound V 0.0003] \
        [over_bound deg 0.9] [over_bound dB 0.6] [over_bound uA 100.0]
} -result {0 1 1 0 1 0}

test table {the table marks the rows beyond their bounds} -body {
    set text [table [compare [case before.csv] [case after.csv]]]
    list [regexp {\* - undershoot_hi\n     - 2\n     - 0.5 mV\n[^*]*- yes} $text] \
        [regexp {\* - ls_flips\n     - 1\n     - 0 \n[^*]*- 3.0\n     - $} $text]
} -result {1 1}

# inputs that must fail

test count {a place with a value missing after fails} -body {
    compare [case before.csv] [case short.csv]
} -returnCodes error -match glob -result {row vout_static at tt vdd=3.0 has 2 values before and 1 after}

test row-missing {a row missing from one file fails} -body {
    compare [case before.csv] [case missing_row.csv]
} -returnCodes error -result {row pm_hi is missing from the after file}

test garbled {a value that is not a number fails} -body {
    compare [case before.csv] [case garbled.csv]
} -returnCodes error -match glob -result {*'failed' for undershoot_hi at tt esr=0.005 is not a number}

test header {a file without signoff's header fails} -body {
    compare [case headless.csv] [case after.csv]
} -returnCodes error -match glob -result {*does not start with signoff's header}

test absent {a file that is not there fails} -body {
    compare [case no_such.csv] [case after.csv]
} -returnCodes error -match glob -result {cannot read *no_such.csv}

cleanupTests
