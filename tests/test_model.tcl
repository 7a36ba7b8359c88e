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

# one pole

test one_pole_ramp {a ramp through one pole lags by its time constant} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend times [expr {$index * 10e-9}]
        lappend values [expr {$index * 10e-9 * 1e3}]
    }
    set output [one_pole $times $values 100e-9]
    set expected [expr {1e3 * (1e-6 - 100e-9 * (1.0 - exp(-10.0)))}]
    list [near [lindex $output end] $expected 1e-6] [near [lindex $output 10] \
        [expr {1e3 * (100e-9 - 100e-9 * (1.0 - exp(-1.0)))}] 1e-6]
} -result {1 1}

# detector fit, on a ramp made from known parameters

# The stage's output is gain times the fall of vs through one pole, and x moves by kcc
# times the rate of vs plus kdet times the rate of the stage's view, lagged.
proc detector_table {gain tau kdet kcc lag {sign -1.0}} {
    set slope 49.5e3
    set step 0.5e-9
    set times {}
    set vs {}
    set x {}
    set gate {}
    set level 3.0
    set view 0.0
    set pull 0.0
    for {set index 0} {$index <= 1600} {incr index} {
        set time [expr {199.9e-6 + $index * $step}]
        set elapsed [expr {$time - 200e-6}]
        set ramp [expr {max(0.0, min($elapsed, 400e-9))}]
        set falling [expr {$elapsed > 0.0 && $elapsed < 400e-9}]
        set drop [expr {-$slope * $ramp}]
        lappend times $time
        lappend vs [expr {1.2 + $drop}]
        lappend gate [expr {0.45 + $sign * $gain * $view}]
        lappend x $level
        set view_rate [expr {($drop - $view) / $tau}]
        set pull [expr {$pull + $step / $lag * ($kdet * $view_rate - $pull)}]
        set rate [expr {-$kcc * $slope * $falling + $pull}]
        set level [expr {$level + $rate * $step}]
        set view [expr {$view + $view_rate * $step}]
    }
    dict create time $times v(vsense) $vs v(xdut.xcore.x) $x v(xdut.xcore.xspike_spike_gate) $gate
}

proc detector_fit_of {table} {
    fit_detector $table xdut.xcore.xspike_spike_gate 200e-6 400e-9 49.5e3 {0.0 0.0}
}

test detector_fit {gain, pole, linear pull, lag and Cc share are found again} -body {
    set fit [detector_fit_of [detector_table 17.0 70e-9 35.0 5.0 130e-9]]
    list [near [dict get $fit gain_det] 17.0 0.02] [near [dict get $fit tau_det] 70e-9 0.05] \
        [near [dict get $fit kdet] 35.0 0.1] [near [dict get $fit kcc] 5.0 0.1] \
        [dict get $fit tau_pull] [near [dict get $fit gate_rest] 0.45 1e-6]
} -result {1 1 1 1 130e-9 1}

test detector_doubled {twice the pull is read as twice kdet, with the gain unchanged} -body {
    set fit [detector_fit_of [detector_table 17.0 70e-9 70.0 0.0 80e-9]]
    list [near [dict get $fit kdet] 70.0 0.1] [near [dict get $fit gain_det] 17.0 0.02]
} -result {1 1}

test detector_peak {the fastest pull is the detector's own, not the Cc share} -body {
    set fit [detector_fit_of [detector_table 17.0 70e-9 35.0 5.0 80e-9]]
    near [dict get $fit pull_peak] [expr {35.0 * 49.5e3}] 0.1
} -result 1

test detector_sign {an output that follows vs instead of inverting it fails} -body {
    detector_fit_of [detector_table 17.0 70e-9 35.0 0.5 130e-9 1.0]
} -returnCodes error -match glob -result {*follows vs instead of inverting*}

test detector_pull_sign {an x that rises while vs falls has no pull to fit and fails} -body {
    detector_fit_of [detector_table 17.0 70e-9 -35.0 0.0 130e-9]
} -returnCodes error -match glob -result {*no linear pull fits*}

test detector_flat {an output that hardly moves leaves the detector out and keeps the Cc share} -body {
    set fit [detector_fit_of [detector_table 0.2 70e-9 0.0 0.5 80e-9]]
    list [dict get $fit kdet] [near [dict get $fit kcc] 0.5 0.05]
} -result {0.0 1}

test detector_missing {a ramp without the detector's output fails} -body {
    set table [detector_table 17.0 70e-9 35.0 0.5 130e-9]
    detector_fit_of [dict remove $table v(xdut.xcore.xspike_spike_gate)]
} -returnCodes error -match glob -result {*expected one column*}

test detector_short {a ramp that ends before the fit's window fails} -body {
    set table [detector_table 17.0 70e-9 35.0 0.5 130e-9]
    dict for {name values} $table {
        dict set table $name [lrange $values 0 1000]
    }
    detector_fit_of $table
} -returnCodes error -match glob -result {*outside the waveform*}

# soft start

# en rises at 30 us, the ramp climbs 20 mV/us from 33 us, and the switch gate falls
# from 3.3 V to 0 between fall and fall + 1 us
proc ramp_table {fall {blank_rises 0}} {
    set times {}
    set en {}
    set ramp {}
    set blank {}
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 0.1e-6}]
        lappend times $time
        lappend en [expr {$time < 30e-6 ? 0.0 : ($time < 30.1e-6 ? ($time - 30e-6) / 0.1e-6 * 1.2 : 1.2)}]
        lappend ramp [expr {$time < 33e-6 ? 0.0 : ($time - 33e-6) * 20e3}]
        set open [expr {$time < $fall ? 0.0 : ($time < $fall + 1e-6 ? ($time - $fall) / 1e-6 : 1.0)}]
        lappend blank [expr {3.3 * ($blank_rises ? $open : 1.0 - $open)}]
    }
    list $times $en $ramp $blank
}

test ramp_known {the ramp's level at the release and the mean rate from enable} -body {
    set fit [fit_ramp {*}[ramp_table 83e-6]]
    set release_time [expr {83e-6 + 3.0 / 3.3 * 1e-6}]
    set release [expr {($release_time - 33e-6) * 20e3}]
    set after [expr {$release_time - 30.05e-6}]
    list [near [dict get $fit ramp_release] $release 1e-3] [near [dict get $fit release_after] $after 1e-3] \
        [near [dict get $fit ramp_rate] [expr {$release / $after}] 1e-3]
} -result {1 1 1}

test ramp_later {a release 40 us later reads 0.8 V more of ramp, 40 us further from enable} -body {
    set early [fit_ramp {*}[ramp_table 83e-6]]
    set late [fit_ramp {*}[ramp_table 123e-6]]
    list [near [dict get $late ramp_release] [expr {[dict get $early ramp_release] + 0.8}] 1e-3] \
        [near [dict get $late release_after] [expr {[dict get $early release_after] + 40e-6}] 1e-3]
} -result {1 1}

test ramp_rising_gate {a switch gate that rises instead of falling gives no release} -body {
    fit_ramp {*}[ramp_table 83e-6 1]
} -returnCodes error -match glob -result {*no fall through 0.3*}

test ramp_never_released {a switch gate that stays high gives no release} -body {
    fit_ramp {*}[ramp_table 300e-6]
} -returnCodes error -match glob -result {*no fall through 0.3*}

test ramp_no_enable {an enable that never rises fails} -body {
    lassign [ramp_table 83e-6] times en ramp blank
    fit_ramp $times [lrepeat [llength $times] 0.0] $ramp $blank
} -returnCodes error -match glob -result {*no rise*}

test ramp_flat {a ramp still at 0 V at the release fails} -body {
    lassign [ramp_table 83e-6] times en ramp blank
    fit_ramp $times $en [lrepeat [llength $times] 0.0] $blank
} -returnCodes error -match glob -result {*ramp is at 0.0 V*}

# least squares

test least_squares_exact {three known coefficients are found again} -body {
    lmap value [least_squares {{1 0 0 2} {0 1 0 3} {0 0 1 4} {1 1 1 9}}] {format %.6f $value}
} -result {2.000000 3.000000 4.000000 0.000000}

test least_squares_held {a coefficient that comes out negative is held at 0} -body {
    lmap value [least_squares {{1 0 -2} {0 1 3} {1 1 1}}] {format %.3f $value}
} -result {0.000 2.000 6.000}

test least_squares_undecided {columns that can't be told apart give nothing} -body {
    least_squares {{1 1 2} {2 2 4}}
} -result {}

# summary, a skipped test counts as failed

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
