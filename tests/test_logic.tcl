#!/usr/bin/env tclsh
# Tests of the range controller testbench's output reading

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases logic]
source [file join $root benches logic.tcl]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc figures_of {name} {
    set figures [parse_output [read_case $name]]
    list [dict get $figures failures] [dict get $figures reset_unknowns] \
        [llength [dict get $figures notes]]
}

# known figures

test pass {a clean run with the model's own report lines} -body {
    figures_of pass.log
} -result {0 0 2}

test failed {two failed checks and three unknown outputs} -body {
    figures_of failed.log
} -result {2 3 3}

# outputs that must fail

test no-reset {a run without the reset figure fails} -body {
    figures_of no_reset.log
} -returnCodes error -result {the testbench printed no logic.reset_unknowns}

test empty {an empty output fails} -body {
    figures_of empty.log
} -returnCodes error -result {the testbench printed no logic.failures}

test garbled {a figure that is not a count fails} -body {
    figures_of garbled.log
} -returnCodes error -result {unparsed line from the testbench: 'logic.reset_unknowns = none'}

test stray {a line of no known form fails} -body {
    figures_of stray.log
} -returnCodes error -match glob -result {unparsed line from the testbench: 'ERROR: *}

test miscount {a failure count that disagrees with the printed failures fails} -body {
    figures_of miscount.log
} -returnCodes error -result {logic.failures = 0, but 1 failed checks were printed}

test twice {a figure printed twice fails} -body {
    figures_of twice.log
} -returnCodes error -result {logic.failures printed twice}

# sources

test missing-source {a missing source fails before compiling} -body {
    set sources {benches/logic_tb.sv rtl/ldo_ctrl.sv tests/cases/logic/no_such_model.sv}
    run_bench
} -returnCodes error -result {missing source tests/cases/logic/no_such_model.sv}

test compile-error {a source that does not compile fails} -body {
    set sources {tests/cases/logic/broken.sv}
    run_bench
} -returnCodes error -match glob -result {iverilog failed: *}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
