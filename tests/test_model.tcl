#!/usr/bin/env tclsh
# Tests of the model bench's waveform reading and fits

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases model]
source [file join [file dirname $here] benches model.tcl]

proc case {name} {
    file join $::cases $name
}

proc undershoot_of {name} {
    set wave [read_columns [case $name] {time vout}]
    format %.4f [undershoot_mv [dict get $wave time] [dict get $wave vout] 300e-6 320e-6]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# undershoot

test dip {a 15 mV dip, read from the level of the last 10 us only} -body {
    undershoot_of dip_15mv.txt
} -result 15.0000

test rise {the same edge with its sign swapped} -body {
    undershoot_of rise_15mv.txt
} -result 15.0000

test both_ways {a 10 mV dip and a 12 mV rise give 12 mV in either order} -body {
    list [undershoot_of dip_then_rise.txt] [undershoot_of rise_then_dip.txt]
} -result {12.0000 12.0000}

test short {a waveform that ends before its window fails} -body {
    undershoot_of short.txt
} -returnCodes error -match glob -result {*ends at*}

test garbled {a value that is not a number fails} -body {
    read_columns [case garbled.txt] {time vout}
} -returnCodes error -match glob -result {*not a finite number*}

test missing_column {a row with a value missing fails} -body {
    read_columns [case missing_column.txt] {time vout}
} -returnCodes error -match glob -result {*expected 2 columns*}

test missing_file {a file that is not there fails} -body {
    read_columns [case absent.txt] {time vout}
} -returnCodes error -match glob -result {*cannot read*}

# error against the transistors

test worst_error {the worst case is picked in either order} -body {
    set first [worst_error {{a 11 10} {b 9 12}}]
    set second [worst_error {{b 9 12} {a 11 10}}]
    list [format %.1f [lindex $first 0]] [lindex $first 1] \
        [format %.1f [lindex $second 0]] [lindex $second 1]
} -result {25.0 b 25.0 b}

test error_sign {a model below the transistors counts as much as one above} -body {
    format %.1f [lindex [worst_error {{a 5 10}}] 0]
} -result 50.0

test error_unusable {a missing or zero transistor figure fails} -body {
    list [catch {worst_error {{a 10 0}}}] [catch {worst_error {{a 10 {}}}}] [catch {worst_error {}}]
} -result {1 1 1}

# pass device fit

test pass_fit {the EKV curve through four points is found again} -body {
    set thermal [thermal_voltage 27]
    set points {}
    foreach current {50e-6 0.5e-3 5e-3 50e-3} {
        # vsg for this current, by bisection on the known curve
        set low 0.0
        set high 3.0
        for {set iteration 0} {$iteration < 60} {incr iteration} {
            set middle [expr {($low + $high) / 2.0}]
            if {[ekv $middle 3e-4 0.57 0.07] > $current} {
                set high $middle
            } else {
                set low $middle
            }
        }
        lappend points [list $low $current]
    }
    set fit [fit_pass $points $thermal]
    list [near [dict get $fit vt] 0.57 0.01] [near [dict get $fit slope] 0.07 0.03] \
        [near [dict get $fit is] 3e-4 0.05]
} -result {1 1 1}

# detector fit, on a ramp made from known parameters

proc detector_table {rt tau s0 scale kcc lag} {
    set slope 49.5e3
    set step 0.5e-9
    set times {}
    set vs {}
    set x {}
    set gate {}
    set level 3.0
    set pull 0.0
    for {set index 0} {$index <= 1600} {incr index} {
        set time [expr {199.9e-6 + $index * $step}]
        set ramp [expr {max(0.0, min($time - 200e-6, 400e-9))}]
        set swing [expr {$ramp > 0.0 ? $rt * $slope * (1.0 - (1.0 + $ramp / $tau) * exp(-$ramp / $tau)) : 0.0}]
        set falling [expr {$ramp > 0.0 && $ramp < 400e-9}]
        lappend times $time
        lappend vs [expr {1.2 - $slope * $ramp}]
        lappend gate [expr {0.6 + $swing}]
        lappend x $level
        set pull [expr {$pull + $step / $lag * ($s0 * (exp($swing / $scale) - 1.0) - $pull)}]
        set rate [expr {-$kcc * $slope * $falling - $pull}]
        set level [expr {$level + $rate * $step}]
    }
    dict create time $times v(vsense) $vs v(xdut.xcore.x) $x v(xdut.xcore.xspike_spike_gate) $gate
}

test detector_fit {swing per slope, time constant, lag and exponential pull are found again} -body {
    set fit [fit_detector [detector_table 2.9e-6 50e-9 1.8e5 0.047 0.5 80e-9] \
        xdut.xcore.xspike_spike_gate 200e-6 400e-9 49.5e3 {0.0 0.0}]
    list [near [dict get $fit rt_det] 2.9e-6 0.02] [near [dict get $fit tau_det] 50e-9 0.05] \
        [near [dict get $fit s0_det] 1.8e5 0.15] [near [dict get $fit vs_det] 0.047 0.05] \
        [near [dict get $fit kcc] 0.5 0.15] [dict get $fit tau_pull]
} -result {1 1 1 1 1 80e-9}

test detector_doubled {twice the pull is read as twice the s0, not as a smaller vs} -body {
    set fit [fit_detector [detector_table 2.9e-6 50e-9 3.6e5 0.047 0.0 80e-9] \
        xdut.xcore.xspike_spike_gate 200e-6 400e-9 49.5e3 {0.0 0.0}]
    list [near [dict get $fit s0_det] 3.6e5 0.15] [near [dict get $fit vs_det] 0.047 0.05]
} -result {1 1}

test detector_flat {a gate that hardly moves leaves the pull out and keeps the Cc share} -body {
    set fit [fit_detector [detector_table 0.1e-6 50e-9 0.0 0.047 0.5 80e-9] \
        xdut.xcore.xspike_spike_gate 200e-6 400e-9 49.5e3 {0.0 0.0}]
    list [dict get $fit s0_det] [near [dict get $fit kcc] 0.5 0.05]
} -result {0.0 1}

test detector_missing {a ramp without the detector's gate fails} -body {
    set table [detector_table 2.9e-6 50e-9 1.8e5 0.047 0.5 80e-9]
    fit_detector [dict remove $table v(xdut.xcore.xspike_spike_gate)] \
        xdut.xcore.xspike_spike_gate 200e-6 400e-9 49.5e3 {0.0 0.0}
} -returnCodes error -match glob -result {*expected one column*}

# summary, a skipped test counts as failed

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
