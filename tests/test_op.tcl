#!/usr/bin/env tclsh
# Tests of the core operating-point table

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases op]
source [file join $root benches op.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set devices [core_devices [logical_lines [file join $cases core.spice]]]
set rows [read_rows [read_text [file join $cases rows.log]] $devices]

# device list

test devices-found {every transistor below ldo_core, with its block's path} -body {
    set devices
} -result {{xea.xminp sg13_hv_pmos} {xea.xmib sg13_hv_nmos} {xspike.xmtia sg13_hv_nmos} {xbuf.xm1 sg13_hv_pmos}}

test devices-no-core {a netlist without ldo_core fails} -body {
    core_devices [lrange [logical_lines [file join $cases core.spice]] 0 10]
} -returnCodes error -match glob -result {*no ldo_core*}

# figures

test figures-pmos {a PMOS row in its negative polarity reads as magnitudes} -body {
    lassign [device_figures [dict get $rows light xea.xminp]] current ratio headroom
    format "%.3f %.2f %.3f" $current $ratio $headroom
} -result {1.000 20.00 0.700}

test figures-nmos {an NMOS row, 8 per volt and 0.55 V past saturation} -body {
    lassign [device_figures [dict get $rows light xea.xmib]] current ratio headroom
    format "%.3f %.2f %.3f" $current $ratio $headroom
} -result {2.000 8.00 0.550}

test figures-cases {each load keeps its own row, and a device out of saturation reads negative} -body {
    set light [device_figures [dict get $rows light xbuf.xm1]]
    set full [device_figures [dict get $rows full xbuf.xm1]]
    format "%.1f %.3f %.1f %.3f" [lindex $light 0] [lindex $light 2] [lindex $full 0] [lindex $full 2]
} -result {4.0 1.300 40.0 -0.200}

test figures-off {a device cut off to zero current reads as off, not as a division by zero} -body {
    device_figures {0 1e-12 0.5 0.1 -2.1 0.6}
} -result {0 off off}

# broken input

test rows-missing {a device with no row at one load fails} -body {
    set text [read_text [file join $cases rows.log]]
    read_rows [string map {"op_row full xbuf.xm1" "op_row full xbuf.xm9"} $text] $devices
} -returnCodes error -match glob -result {*xbuf.xm1 at full*}

test rows-garbled {a row with a value that is not a number fails} -body {
    set text [read_text [file join $cases rows.log]]
    read_rows [string map {"2e-05 -0.8" "nan -0.8"} $text] $devices
} -returnCodes error -match glob -result {*unreadable*}

test rows-short {a row with a value missing fails} -body {
    set text [read_text [file join $cases rows.log]]
    read_rows [string map {"0.3 0.1 0.4 0.5\nop_row light xbuf" "0.3 0.1 0.4\nop_row light xbuf"} $text] $devices
} -returnCodes error -match glob -result {*unreadable*}

test rows-empty {a log with no rows fails} -body {
    read_rows "no rows here\n" $devices
} -returnCodes error -match glob -result {*no operating point*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
