#!/usr/bin/env tclsh
# Tests of the step and tone measurements

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases measures]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measures_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set runs 0

# ngspice settings

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set plain_init [file join $scratch plain_init]
file mkdir $plain_init
write_file [file join $plain_init .spiceinit] "set num_threads=1\n"

# running ngspice

proc with_environment {environment body} {
    set saved [dict create]
    dict for {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status [catch {uplevel 1 $body} result options]
    dict for {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -options $options $result
}

proc exit_code {status options} {
    if {!$status} {
        return 0
    }
    set error_code [dict get $options -errorcode]
    if {[lindex $error_code 0] eq "CHILDSTATUS"} {
        return [lindex $error_code 2]
    }
    return -1
}

# only figures that are numbers are kept
proc figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc run_ngspice {deck {init {}}} {
    if {$init eq ""} {
        set init $::plain_init
    }
    set folder [file join $::scratch run[incr ::runs]]
    file mkdir $folder
    set log [file join $folder run.log]
    set status [with_environment [list SPICE_USERINIT_DIR $init] {
        catch {exec ngspice -b [file join $::cases $deck] > $log 2>@1} output options
    }]
    set text [read_file $log]
    dict create code [exit_code $status $options] log $log text $text figures [figures $text]
}


proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        error "no $name in [dict get $run log]"
    }
    dict get $figures $name
}

# load step

proc step_check {deck undershoot overshoot} {
    set run [run_ngspice $deck]
    list [dict get $run code] [within [figure $run undershoot_mv] $undershoot 0.05] \
        [within [figure $run overshoot_mv] $overshoot 0.05]
}

test step-known {a dip after the step up and a spike after the release, settled levels differ} -body {
    step_check step_known.sp [expr {(1.2 - 1.17) * 1000}] [expr {(1.215 - 1.19) * 1000}]
} -result {0 1 1}

test step-swapped {a large dip ahead of the step up is outside every window} -body {
    step_check step_swapped.sp [expr {(1.2025 - 1.2) * 1000}] [expr {(1.2005 - 1.199) * 1000}]
} -result {0 1 1}

test step-ringing {the far swing of a ring counts when it is the larger one} -body {
    step_check step_ringing.sp [expr {(1.22 - 1.2) * 1000}] [expr {(1.2 - 1.188) * 1000}]
} -result {0 1 1}

# every value printed under a name, in order
proc all_values {run name} {
    set values {}
    foreach line [split [dict get $run text] \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

test step-drift {a level still rising 2 mV and falling 1 mV per 100 us before the edges} -body {
    set run [run_ngspice step_drift.sp]
    set sizes [all_values $run vout_slope_mv_100us]
    list [dict get $run code] [within [figure $run up_drift_mv_100us] 2.0 0.01] \
        [within [figure $run down_drift_mv_100us] -1.0 0.01] [llength $sizes] \
        [within [lindex $sizes 0] 2.0 0.01] [within [lindex $sizes 1] 1.0 0.01] \
        [within [figure $run undershoot_mv] 10.7 0.05] [within [figure $run overshoot_mv] 10.35 0.05]
} -result {0 1 1 2 1 1 1 1}

test step-flat {settled levels give no drift} -body {
    set run [run_ngspice step_known.sp]
    lmap value [all_values $run vout_slope_mv_100us] {within $value 0.0 1e-6}
} -result {1 1}

test step-unequal {an undershoot twice the overshoot keeps the two apart} -body {
    step_check step_unequal.sp [expr {(1.2 - 1.16) * 1000}] [expr {(1.22 - 1.2) * 1000}]
} -result {0 1 1}

test step-no-vout {a deck without vout gives no figures and an ngspice error} -body {
    set run [run_ngspice step_no_vout.sp]
    set figures [dict get $run figures]
    list [dict exists $figures undershoot_mv] [dict exists $figures overshoot_mv] \
        [regexp -line {^Error: measure\s+before_up} [dict get $run text]] \
        [regexp -line {failed!\s*$} [dict get $run text]]
} -result {0 0 1 1}

# ringing after each edge

proc ring_check {deck up down} {
    set run [run_ngspice $deck]
    set ratios [all_values $run ring_ratio]
    list [dict get $run code] [llength $ratios] \
        [within [figure $run ring_ratio_up] $up 1e-3] [within [figure $run ring_ratio_down] $down 1e-3] \
        [within [lindex $ratios 0] $up 1e-3] [within [lindex $ratios 1] $down 1e-3]
}

test ring-damped {a quarter after the step up and 0.4 after the release, each from its own level} -body {
    ring_check step_damped.sp 0.25 0.4
} -result {0 2 1 1 1 1}

test ring-growing {a second swing larger than the first gives a ratio above one} -body {
    ring_check step_ringing.sp 2.5 2.0
} -result {0 2 1 1 1 1}

test ring-none {a dip that recovers without crossing its level gives zero, though the level before it was higher} -body {
    ring_check step_known.sp 0.0 0.0
} -result {0 2 1 1 1 1}

test ring-no-vout {a deck without vout gives no ratio} -body {
    set run [run_ngspice step_no_vout.sp]
    list [dict exists [dict get $run figures] ring_ratio] \
        [regexp -line {^Error: measure\s+up_settled} [dict get $run text]]
} -result {0 1}

test ring-flat {an output that does not move after an edge gives no ratio} -body {
    set run [run_ngspice step_swapped.sp]
    list [dict exists [dict get $run figures] ring_ratio] \
        [regexp -line {^Error: Can't evaluate} [dict get $run text]]
} -result {0 1}

# detector blanking

test blank-released {a gate released at 60 us reads its low level in the window} -body {
    set run [run_ngspice blank_released.sp]
    list [dict get $run code] [within [figure $run blank_v] 0.05 1e-3]
} -result {0 1}

test blank-late {a gate that falls only after 99.5 us reads high} -body {
    set run [run_ngspice blank_late.sp]
    list [dict get $run code] [within [figure $run blank_v] 3.3 1e-3]
} -result {0 1}

test blank-no-node {a deck without the switch gate gives no figure} -body {
    set run [run_ngspice blank_no_node.sp]
    dict exists [dict get $run figures] blank_v
} -result {0}

# start-up against ready and the load's edge

proc start_check {deck ready_vout ramp margin undershoot} {
    set run [run_ngspice $deck]
    list [dict get $run code] [within [figure $run ready_vout_v] $ready_vout 1e-4] \
        [within [figure $run ready_ramp_v] $ramp 1e-3] \
        [within [figure $run release_margin_us] $margin 0.01] \
        [within [figure $run start_undershoot_mv] $undershoot 0.05]
}

test start-known {vout and the ramp as ready rises, ready 39.08 us after the blanking opens, a 30 mV dip} -body {
    start_check start_known.sp 1.19 1.0 [expr {100.005 - (60.0 + 3.0 / 3.25)}] 30.0
} -result {0 1 1 1 1}

test start-unequal {a rise after the load edge larger than the dip is the figure} -body {
    start_check start_unequal.sp 1.19 1.0 [expr {100.005 - (60.0 + 3.0 / 3.25)}] 25.0
} -result {0 1 1 1 1}

test start-late {blanking that opens after ready gives a negative margin, and a dip before the load edge is outside the window} -body {
    start_check start_late.sp 1.19 1.0 [expr {100.005 - (130.0 + 3.0 / 3.25)}] 30.0
} -result {0 1 1 1 1}

test start-no-blank {a deck without the switch gate gives no margin} -body {
    set run [run_ngspice start_no_blank.sp]
    list [dict exists [dict get $run figures] release_margin_us] \
        [dict exists [dict get $run figures] start_undershoot_mv] \
        [regexp -line {^Error: .*margin} [dict get $run text]]
} -result {0 1 1}

test start-no-vout {a deck without vout gives no step or ready figure} -body {
    set run [run_ngspice start_no_vout.sp]
    set figures [dict get $run figures]
    list [dict exists $figures ready_vout_v] [dict exists $figures start_undershoot_mv] \
        [regexp -line {^Error: measure\s+load_low} [dict get $run text]]
} -result {0 0 1}

# recovery

test recover-known {6 mV above a flat level at the check time} -body {
    set run [run_ngspice recover_known.sp]
    list [dict get $run code] [within [figure $run recover_error_mv] 6.0 0.01] \
        [within [figure $run settled_slope_mv_per_ms] 0.0 1e-6]
} -result {0 1 1}

test recover-drift {3 mV below a level that still rises 2 mV per ms} -body {
    set run [run_ngspice recover_drift.sp]
    list [dict get $run code] [within [figure $run recover_error_mv] 3.0 0.01] \
        [within [figure $run settled_slope_mv_per_ms] 2.0 0.01]
} -result {0 1 1}

test recover-no-vout {a deck without vout gives no figures and an ngspice error} -body {
    set run [run_ngspice recover_no_vout.sp]
    list [dict exists [dict get $run figures] recover_error_mv] \
        [regexp -line {^Error: no such vector as v\(vout\)} [dict get $run text]] \
        [regexp -line {recover_v find v\(vout\).*failed!\s*$} [dict get $run text]]
} -result {0 1 1}

# supply tone

set pi [expr {acos(-1.0)}]

proc tone_check {deck ratio gate} {
    set run [run_ngspice $deck]
    set expected [expr {-20.0 * log10($ratio)}]
    list [dict get $run code] [within [figure $run psr_db] $expected 0.05] \
        [relative [figure $run gate_tracking] $gate 0.01]
}

test tone-tenth {vout a tenth of vdd is 20 dB} -body {
    tone_check tone_tenth.sp 0.1 0.4
} -result {0 1 1}

test tone-twentieth {vout a twentieth of vdd is 26.02 dB} -body {
    tone_check tone_twentieth.sp 0.05 0.8
} -result {0 1 1}

test tone-corner {an RC at its corner adds 3.01 dB, not the 6.02 dB of the in-phase part alone} -body {
    set corner [expr {1.0 / (2.0 * $pi * 1e3 * 1.591549e-9)}]
    set magnitude [expr {0.1 / hypot(1.0, 100e3 / $corner)}]
    set in_phase [expr {$magnitude / hypot(1.0, 100e3 / $corner)}]
    set run [run_ngspice tone_corner.sp]
    set psr [figure $run psr_db]
    list [dict get $run code] [within $psr [expr {-20.0 * log10($magnitude)}] 0.05] \
        [expr {![within $psr [expr {-20.0 * log10($in_phase)}] 1.0]}] \
        [relative [figure $run gate_tracking] 0.5 0.01]
} -result {0 1 1 1}

test tone-no-vout {a deck without vout gives no psr figure and an ngspice error} -body {
    set run [run_ngspice tone_no_vout.sp]
    list [dict exists [dict get $run figures] psr_db] \
        [regexp -line {^Error: no such vector v\(vout\)} [dict get $run text]]
} -result {0 1}

# summary, a skipped test counts as failed

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
