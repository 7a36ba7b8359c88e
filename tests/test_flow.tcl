#!/usr/bin/env tclsh
# Tests of the flow's report reading

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flow]
source [file join $root scripts flow.tcl]

proc case {name} {
    file join $::cases $name
}

proc figures {report final route} {
    set result [flow_figures [case $report] [case $final] [case $route]]
    list [dict get $result setup] [dict get $result hold] [dict get $result route]
}

# known slack, the worst in either corner

test slow-worst {worst setup at slow and worst hold at fast} -body {
    figures slow_worst.rpt known.json route_clean.json
} -result {12.5000 0.1200 0}

test fast-worst {worst setup at fast and worst hold at slow} -body {
    figures fast_worst.rpt known.json route_clean.json
} -result {12.5000 0.1200 0}

test corners {each corner's own worst, over its path groups} -body {
    set slack [read_corner_slack [case slow_worst.rpt]]
    list [dict get $slack slow setup] [dict get $slack slow hold] \
        [dict get $slack fast setup] [dict get $slack fast hold]
} -result {12.5000 0.2900 40.2500 0.1200}

test negative {a negative slack keeps its sign} -body {
    figures negative.rpt negative_hold.json route_clean.json
} -result {12.5000 -0.0500 0}

test route {violations left after detailed routing, not those of its first passes} -body {
    figures slow_worst.rpt known.json route_dirty.json
} -result {12.5000 0.1200 3}

# reports that must fail

test no-section {a corner's hold section missing fails} -body {
    figures no_fast_hold.rpt known.json route_clean.json
} -returnCodes error -match glob -result {*: no hold section for corner fast}

test empty-section {a section without a path group fails} -body {
    figures empty_section.rpt known.json route_clean.json
} -returnCodes error -match glob -result {*: the setup section of corner slow has no path group}

test garbled-report {a slack with a unit after it fails} -body {
    figures garbled.rpt known.json route_clean.json
} -returnCodes error -match glob -result {*: unreadable line 'clk                                  12.5 ns'}

test missing-report {a report that is not there fails} -body {
    figures no_such.rpt known.json route_clean.json
} -returnCodes error -match glob -result {cannot read */no_such.rpt}

test disagree {corner slack that the final report does not confirm fails} -body {
    figures slow_worst.rpt disagree.json route_clean.json
} -returnCodes error -result {worst hold slack of the corners is 0.1200 ns, the final report says 0.35 ns}

test no-metric {final metrics without the hold slack fail} -body {
    figures slow_worst.rpt no_hold.json route_clean.json
} -returnCodes error -match glob -result {*no_hold.json: no finish__timing__hold__ws}

test garbled-json {metrics cut short fail} -body {
    figures slow_worst.rpt garbled.json route_clean.json
} -returnCodes error -match glob -result {*garbled.json: not JSON}

test missing-route {route metrics that are not there fail} -body {
    figures slow_worst.rpt known.json no_such.json
} -returnCodes error -match glob -result {cannot read */no_such.json}

test fraction {a route violation count that is not whole fails} -body {
    figures slow_worst.rpt known.json route_fraction.json
} -returnCodes error -match glob -result {*route violations '2.5' are not a count}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
