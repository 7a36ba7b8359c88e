#!/usr/bin/env tclsh
# Tests of the mismatch budget's reading, netlist offset and arithmetic

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases budget]
source [file join $root scripts budget.tcl]

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name} {
    file join $::cases $name
}

# reading the dc run's five points

test points-known {five values in order, other figures ignored} -body {
    read_points [case dc_nominal.log]
} -result {1.200000e+00 1.201000e+00 1.202000e+00 1.203000e+00 1.204000e+00}

test points-four {a run with a point missing fails} -body {
    read_points [case dc_four.log]
} -returnCodes error -match glob -result {4 vout_v figures in *}

test points-garbled {a point that is not a number fails} -body {
    read_points [case dc_garbled.log]
} -returnCodes error -match glob -result {unreadable vout_v 'failed' *}

test points-missing {no log fails} -body {
    read_points [case no_such.log]
} -returnCodes error -match glob -result {no log *}

# sensitivity times sigma of Vt

test sigma-known {4 mV out for 2 mV at the gate of a 10u/4u NMOS pair} -body {
    set sigma [sigma_vt sg13_hv_nmos 10 4]
    set sigmas [group_sigma {1.2 1.2} {1.204 1.2} 2.0 $sigma 2]
    list [within $sigma [expr {7.0 / sqrt(40)}] 1e-9] \
        [within [lindex $sigmas 0] [expr {2.0 * 7.0 / sqrt(40) * sqrt(2)}] 1e-6] \
        [within [lindex $sigmas 1] 0.0 1e-12]
} -result {1 1 1}

test sigma-sign {a fall and a rise of the same size give the same sigma} -body {
    set sigma [sigma_vt sg13_hv_pmos 40 2]
    set falling [group_sigma {1.2} {1.199} 2.0 $sigma 1]
    set rising [group_sigma {1.2} {1.201} 2.0 $sigma 1]
    list [within [lindex $falling 0] [lindex $rising 0] 1e-12] \
        [within [lindex $rising 0] [expr {0.5 * 4.5 / sqrt(80)}] 1e-6]
} -result {1 1}

test sigma-files {the test logs give 2, 1, 0, 1 and 0.25 mV per mV} -body {
    set sigmas [group_sigma [read_points [case dc_nominal.log]] \
        [read_points [case dc_shifted.log]] 2.0 1.0 1]
    lmap value $sigmas expected {2.0 1.0 0.0 1.0 0.25} {within $value $expected 1e-6}
} -result {1 1 1 1 1}

test sigma-model {a model without a coefficient fails} -body {
    sigma_vt sg13_lv_nmos 1 1
} -returnCodes error -result {no mismatch coefficient for sg13_lv_nmos}

test total-known {groups of 3 and 4 mV give 5 mV, in either order} -body {
    list [root_sum_square {{3 0 1 1 1} {4 0 1 1 1}}] [root_sum_square {{4 0 1 1 1} {3 0 1 1 1}}]
} -match glob -result {{5.0 0.0 1.414* 1.414* 1.414*} {5.0 0.0 1.414* 1.414* 1.414*}}

# netlist

test size-known {the instance of the named subcircuit, not its namesake} -body {
    set netlist [read_text [case cells.spice]]
    list [device_size $netlist first XMa] [device_size $netlist second XMa]
} -result {{sg13_hv_nmos 10 4} {sg13_hv_nmos 2 40}}

test size-no-length {a device without l fails} -body {
    device_size [read_text [case cells.spice]] second XMc
} -returnCodes error -result {no w or l on XMc in second}

test offset-known {the gate moves to a new node behind a source, only in that subcircuit} -body {
    set lines [split [offset_gate [read_text [case cells.spice]] first XMa 2.0] \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 6]
} -result {{XMa out inp_offset_xma vss vss sg13_hv_nmos w=10u l=4u ng=1} {voffset_xma inp_offset_xma inp dc 2.0m} {XMa out inp vss vss sg13_hv_nmos w=2u l=40u ng=1}}

test offset-missing {an instance that is not there fails} -body {
    offset_gate [read_text [case cells.spice]] first XMz 2.0
} -returnCodes error -result {0 instances of XMz in first}

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
