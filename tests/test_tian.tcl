#!/usr/bin/env tclsh
# Tests of the Tian probe measurement

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches tian.tcl]
set cases [file join $root tests cases tian]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tian_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set runs 0

source $script

# expected answers

set pi [expr {acos(-1.0)}]
set degrees [expr {180.0 / $pi}]

proc parallel {a b} {
    expr {$a * $b / ($a + $b)}
}

proc pole {r c} {
    expr {1.0 / (2.0 * $::pi * $r * $c)}
}

# crossover and margin of K / ((1 + jf/f1) (1 + jf/f2))
proc two_pole {gain f1 f2} {
    set a [expr {1.0 / ($f1 * $f1 * $f2 * $f2)}]
    set b [expr {1.0 / ($f1 * $f1) + 1.0 / ($f2 * $f2)}]
    set c [expr {1.0 - $gain * $gain}]
    set ugf [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set margin [expr {180.0 - (atan($ugf / $f1) + atan($ugf / $f2)) * $::degrees}]
    list $margin $ugf [expr {20.0 * log10($gain)}]
}

proc loop_expected {gm2} {
    set load [parallel 20e3 20e3]
    set gain [expr {1e-3 * 200e3 * $gm2 * $load * 0.5}]
    two_pole $gain [pole 200e3 1e-9] [pole $load 20e-12]
}

# magnitude and phase of the notched loop, phase summed from its factors so it needs no unwrapping
proc notch_gain {frequency rseries rzero} {
    set omega [expr {2.0 * $::pi * $frequency}]
    set f1 [pole 200e3 1e-9]
    set f2 [pole 10e3 20e-12]
    set reactance [expr {$omega * 253e-6 - 1.0 / ($omega * 10e-9)}]
    set notch [expr {hypot($reactance, $rzero) / hypot($reactance, $rseries + $rzero)}]
    set magnitude [expr {1000.0 * $notch / hypot(1.0, $frequency / $f1) / hypot(1.0, $frequency / $f2)}]
    set phase [expr {(atan2($reactance, $rzero) - atan2($reactance, $rseries + $rzero)
        - atan($frequency / $f1) - atan($frequency / $f2)) * $::degrees}]
    list $magnitude $phase
}

# every 0 dB crossing of the notched loop as {margin frequency}, by scan and bisection
proc notch_crossings {rseries rzero} {
    set crossings {}
    set previous {}
    for {set step 0} {$step <= 5 * 2000} {incr step} {
        set frequency [expr {1e3 * pow(10.0, $step / 2000.0)}]
        set above [expr {[lindex [notch_gain $frequency $rseries $rzero] 0] >= 1.0}]
        if {$previous ne {} && $above != [lindex $previous 1]} {
            set low [lindex $previous 0]
            set high $frequency
            for {set halving 0} {$halving < 60} {incr halving} {
                set middle [expr {sqrt($low * $high)}]
                set middle_above [expr {[lindex [notch_gain $middle $rseries $rzero] 0] >= 1.0}]
                if {$middle_above == [lindex $previous 1]} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend crossings [list [expr {180.0 + [lindex [notch_gain $low $rseries $rzero] 1]}] $low]
        }
        set previous [list $frequency $above]
    }
    return $crossings
}

# running the script

proc run_tian {deck arguments {environment {}}} {
    set folder [file join $::scratch run[incr ::runs]]
    file mkdir $folder
    set environment [dict merge [dict create \
        SIGNOFF_HEADER [file join $::cases header.spice] \
        SIGNOFF_NETLIST [file join $::cases leaves.spice] \
        SIGNOFF_DIR $folder] $environment]

    set saved [dict create]
    dict for {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set status [catch {
        exec [info nameofexecutable] $::script [file join $::cases $deck] {*}$arguments \
            2> [file join $folder stderr.txt]
    } output options]
    dict for {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }

    set code 0
    if {$status} {
        set code -1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        }
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set channel [open [file join $folder stderr.txt] r]
    set errors [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict create code $code output $output errors $errors figures $figures folder $folder
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# margins on a known table

proc polar {magnitudes phases} {
    set gains {}
    foreach magnitude $magnitudes phase $phases {
        set size [expr {pow(10.0, $magnitude / 20.0)}]
        set angle [expr {$phase / $::degrees}]
        lappend gains [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
    }
    return $gains
}

test margins-worst-first {three crossings, the first has the smallest margin} -body {
    set result [margins {1 10 100 1000} [polar {10 -10 10 -10} {-140 -160 -120 -60}]]
    list [format %.3f [dict get $result pm_deg]] [format %.3f [dict get $result ugf_hz]] \
        [format %.3f [dict get $result gain_db]]
} -result {30.000 3.162 10.000}

test margins-worst-last {three crossings, the last has the smallest margin} -body {
    set result [margins {1 10 100 1000} [polar {10 -10 10 -10} {-60 -100 -120 -160}]]
    list [format %.3f [dict get $result pm_deg]] [format %.3f [dict get $result ugf_hz]]
} -result {40.000 316.228}

test margins-unwrap {three poles, phase past -180 at crossover gives a negative margin} -body {
    set frequencies {}
    set magnitudes {}
    set phases {}
    for {set step 0} {$step <= 200} {incr step} {
        set frequency [expr {10.0 * pow(10.0, $step / 50.0)}]
        lappend frequencies $frequency
        lappend magnitudes [expr {20.0 * log10(10.0) - 60.0 * log10(hypot(1.0, $frequency / 1e3))}]
        lappend phases [expr {-3.0 * atan($frequency / 1e3) * $::degrees}]
    }
    set result [margins $frequencies [polar $magnitudes $phases]]
    set ugf [expr {1e3 * sqrt(pow(10.0, 2.0 / 3.0) - 1.0)}]
    set margin [expr {180.0 - 3.0 * atan($ugf / 1e3) * $::degrees}]
    list [within [dict get $result pm_deg] $margin 0.2] [relative [dict get $result ugf_hz] $ugf 0.01] \
        [expr {$margin < 0}]
} -result {1 1 1}

test margins-no-crossing {a gain that stays above 0 dB fails} -body {
    margins {1 10 100} [polar {10 5 2} {0 -10 -20}]
} -returnCodes error -match glob -result {*does not cross 0 dB*}

test table-garbled {a non-number in the ngspice table fails} -body {
    set path [file join $scratch nan.txt]
    set channel [open $path w]
    puts $channel "frequency v i"
    puts $channel "1.0 0.5 0.0 1e-3 0.0"
    puts $channel "10.0 nan 0.0 1e-3 0.0"
    close $channel
    read_table $path
} -returnCodes error -match glob -result {*not a finite number*}

test table-short-row {a row with a missing column fails} -body {
    set path [file join $scratch short.txt]
    set channel [open $path w]
    puts $channel "frequency v i"
    puts $channel "1.0 0.5 0.0 1e-3 0.0"
    puts $channel "10.0 0.5 0.0 1e-3"
    close $channel
    read_table $path
} -returnCodes error -match glob -result {*expected 5 columns*}

test table-missing {a table that ngspice did not write fails} -body {
    read_table [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*wrote no*}

test loop-gain-lengths {runs of different lengths fail} -body {
    loop_gain [list {1.0 {1 0} {0 0}} {2.0 {1 0} {0 0}}] [list {1.0 {1 0} {0 0}}]
} -returnCodes error -match glob -result {*frequencies*}

# loops with known answers

test loop-two-pole {two-pole loop, probe on a subckt from an included file} -body {
    lassign [loop_expected 1e-3] margin ugf gain
    set run [run_tian loop.sp {loop out rf}]
    set figures [dict get $run figures]
    list [dict get $run code] [dict size $figures] \
        [within [dict get $figures pm_deg] $margin 1.0] \
        [relative [dict get $figures ugf_hz] $ugf 0.03] \
        [within [dict get $figures gain_db] $gain 0.1]
} -result {0 3 1 1 1}

test loop-double-gain {doubling the gain moves both figures beyond the tolerance} -body {
    lassign [loop_expected 1e-3] margin ugf
    lassign [loop_expected 2e-3] double_margin double_ugf double_gain
    set run [run_tian loop_double.sp {loop out rf}]
    set figures [dict get $run figures]
    list [dict get $run code] \
        [expr {![within $double_margin $margin 1.0] && ![relative $double_ugf $ugf 0.03]}] \
        [within [dict get $figures pm_deg] $double_margin 1.0] \
        [relative [dict get $figures ugf_hz] $double_ugf 0.03] \
        [within [dict get $figures gain_db] $double_gain 0.1]
} -result {0 1 1 1 1}

test header-wins {a parameter in the header overrides the deck's own default} -body {
    lassign [loop_expected 2e-3] double_margin double_ugf
    set run [run_tian loop_param.sp {loop out rf} [list SIGNOFF_HEADER [file join $::cases header_double.spice]]]
    set figures [dict get $run figures]
    list [dict get $run code] \
        [within [dict get $figures pm_deg] $double_margin 1.0] \
        [relative [dict get $figures ugf_hz] $double_ugf 0.03]
} -result {0 1 1}

test loop-positive {the same loop with positive feedback reports a negative margin} -body {
    lassign [loop_expected 1e-3] margin
    set run [run_tian loop_positive.sp {loop out rf}]
    set reported [dict get $run figures pm_deg]
    list [dict get $run code] [expr {![within $reported $margin 1.0]}] [expr {$reported < 0}] \
        [within $reported [expr {$margin - 180.0}] 1.0]
} -result {0 1 1 1}

test follower {probe on a netlist leaf, at a port, moving the sense node of a transconductor} -body {
    set load [parallel 1e3 1e3]
    lassign [two_pole [expr {1e-3 * 100e3 * 10e-3 * $load}] [pole 100e3 159.155e-12] \
        [pole $load 318.31e-12]] margin ugf gain
    set run [run_tian follower.sp {follower out g1}]
    set figures [dict get $run figures]
    list [dict get $run code] [within [dict get $figures pm_deg] $margin 1.0] \
        [relative [dict get $figures ugf_hz] $ugf 0.03] [within [dict get $figures gain_db] $gain 0.1]
} -result {0 1 1 1}

test follower-pattern {the transconductor picked by the node that senses the output} -body {
    set named [dict get [run_tian follower.sp {follower out g1}] figures]
    set run [run_tian follower.sp {follower out g*@4}]
    list [dict get $run code] [within [dict get $run figures pm_deg] [dict get $named pm_deg] 0.01] \
        [relative [dict get $run figures ugf_hz] [dict get $named ugf_hz] 1e-6]
} -result {0 1 1}

proc notch_check {deck rseries rzero} {
    set crossings [notch_crossings $rseries $rzero]
    set worst [lindex [lsort -real -index 0 $crossings] 0]
    set position [lsearch -exact $crossings $worst]
    set run [run_tian $deck {notch_loop out rf}]
    set figures [dict get $run figures]
    list [dict get $run code] [llength $crossings] $position \
        [within [dict get $figures pm_deg] [lindex $worst 0] 1.0] \
        [relative [dict get $figures ugf_hz] [lindex $worst 1] 0.03]
}

test notch-worst-first {of three crossings the notch's, the first, is the worst} -body {
    notch_check notch_first.sp 300 16
} -result {0 3 0 1 1}

test notch-worst-last {of three crossings the main one, the last, is the worst} -body {
    notch_check notch_last.sp 100 13
} -result {0 3 2 1 1}

# deck handling

test transparent {the probe leaves the operating point as it was} -body {
    set run [run_tian loop.sp {loop out rf}]
    set folder [dict get $run folder]
    set channel [open [file join $folder tian.spice] r]
    set probed [read $channel]
    close $channel
    set control ".control\nop\nprint v(out) v(xdut.fb)\n.endc\n.end\n"
    regsub {\.control.*$} $probed $control probed
    regsub -all -line {^\.save .*$} $probed "" probed

    set plain [join [list "Two-pole loop without the probe" \
        ".include [file join $cases header.spice]" \
        ".include [file join $cases leaves.spice]" \
        ".include [file join $cases loops.spice]" \
        "vin inp 0 dc 0.6" \
        "xdut inp out loop" \
        $control] \n]

    set values {}
    foreach {name text} [list probed $probed plain $plain] {
        set path [file join $folder $name.spice]
        set channel [open $path w]
        puts $channel $text
        close $channel
        set log [exec ngspice -b $path 2>@1]
        foreach node {out xdut.fb} {
            if {![regexp "v\\($node\\) = (\\S+)" $log -> value]} {
                error "no v($node) in the $name run"
            }
            lappend values $value
        }
    }
    lassign $values probed_out probed_fb plain_out plain_fb
    list [relative $probed_out $plain_out 1e-9] [relative $probed_fb $plain_fb 1e-9] \
        [within $plain_out [expr {0.6 * 2000.0 / 1001.0}] 1e-6]
} -result {1 1 1}

test stale-leaf-dropped {the deck's own copy of a netlist leaf is left out} -body {
    set run [run_tian loop.sp {loop out rf}]
    set channel [open [file join [dict get $run folder] tian.spice] r]
    set text [read $channel]
    close $channel
    list [dict get $run code] [regexp -all -line {^\.subckt stage } $text] [string match {*2\*r*} $text]
} -result {0 1 0}

test kit-lines-dropped {model lines under the kit root are left out} -body {
    lassign [loop_expected 1e-3] margin
    set kept [run_tian loop_kit.sp {loop out rf} [list PDK_ROOT $scratch]]
    set dropped [run_tian loop_kit.sp {loop out rf} [list PDK_ROOT [file join $cases kit_stub]]]
    list [expr {[dict get $kept code] != 0}] [dict get $dropped code] \
        [within [dict get $dropped figures pm_deg] $margin 1.0]
} -result {1 0 1}

# operating point by continuation

test loop-ramp {a ramp of the input source gives the same figures and writes its nodesets} -body {
    lassign [loop_expected 1e-3] margin ugf gain
    set run [run_tian loop.sp {--ramp vin=0.6 loop out rf}]
    set figures [dict get $run figures]
    set channel [open [file join [dict get $run folder] tian.spice] r]
    set deck [read $channel]
    close $channel
    list [dict get $run code] [dict size $figures] \
        [within [dict get $figures pm_deg] $margin 1.0] \
        [relative [dict get $figures ugf_hz] $ugf 0.03] \
        [regexp -line {^\.nodeset v\(xdut\.fb\)=5\.99} $deck]
} -result {0 3 1 1 1}

# inputs that must fail

proc failure {deck arguments {environment {}}} {
    set run [run_tian $deck $arguments $environment]
    list [expr {[dict get $run code] > 0}] [dict size [dict get $run figures]] \
        [string trim [dict get $run errors]]
}

test missing-deck {a deck that does not exist} -body {
    failure nosuch.sp {loop out rf}
} -match glob -result {1 0 {*cannot read*nosuch.sp*}}

test missing-netlist {a netlist that does not exist} -body {
    failure loop.sp {loop out rf} [list SIGNOFF_NETLIST [file join $cases nosuch.spice]]
} -match glob -result {1 0 {*cannot read*nosuch.spice*}}

test missing-header {a header that does not exist} -body {
    failure loop.sp {loop out rf} [list SIGNOFF_HEADER [file join $cases nosuch_header.spice]]
} -match glob -result {1 0 {*cannot read*nosuch_header.spice*}}

test unknown-subckt {a subckt that is not defined} -body {
    failure loop.sp {nosuch out rf}
} -match glob -result {1 0 {*subckt nosuch is not defined*}}

test unknown-net {a net that is not in the subckt} -body {
    failure loop.sp {loop nosuch rf}
} -match glob -result {1 0 {*net nosuch is not in subckt loop*}}

test unknown-instance {an instance that is not in the subckt} -body {
    failure loop.sp {loop out rf nosuch}
} -match glob -result {1 0 {*instance nosuch is not in subckt loop*}}

test instance-off-net {an instance that does not touch the net} -body {
    failure loop.sp {loop out rg}
} -match glob -result {1 0 {*instance rg in loop does not touch net out*}}

test pattern-no-match {a pattern whose position holds another net in every instance} -body {
    failure follower.sp {follower out g*@3}
} -match glob -result {1 0 {*no instance g\*@3 *}}

test pattern-garbled {a pattern without a node position} -body {
    failure follower.sp {follower out g*@x}
} -match glob -result {1 0 {*not NAME_GLOB@NODE_POSITION*}}

test garbled-netlist {a netlist line that ngspice rejects} -body {
    failure loop.sp {loop out rf} [list SIGNOFF_NETLIST [file join $cases leaves_garbled.spice]]
} -match glob -result {1 0 {*ngspice*too few nodes*}}

test no-crossing {a sweep that ends before the crossover} -body {
    failure loop_short.sp {loop out rf}
} -match glob -result {1 0 {*does not cross 0 dB*}}

test loop-settle {a transient start gives the same figures and writes its nodesets} -body {
    lassign [loop_expected 1e-3] margin ugf gain
    set run [run_tian loop.sp {--settle 1e-5 loop out rf}]
    set figures [dict get $run figures]
    set channel [open [file join [dict get $run folder] tian.spice] r]
    set deck [read $channel]
    close $channel
    list [dict get $run code] [dict size $figures] \
        [within [dict get $figures pm_deg] $margin 1.0] \
        [relative [dict get $figures ugf_hz] $ugf 0.03] \
        [regexp -line {^\.nodeset v\(xdut\.fb\)=5\.99} $deck]
} -result {0 3 1 1 1}

test settle-bad-time {a settling time that is not a number} -body {
    failure loop.sp {--settle soon loop out rf}
} -match glob -result {1 0 {*settle value 'soon' is not a positive number*}}

test settle-and-ramp {both starts at once} -body {
    failure loop.sp {--settle 1e-5 --ramp vin=0.6 loop out rf}
} -match glob -result {1 0 {*exclude each other*}}

test ramp-unknown-source {a ramp of a source that is not in the deck} -body {
    failure loop.sp {--ramp nosuch=0.6 loop out rf}
} -match glob -result {1 0 {*ngspice*}}

test ramp-bad-value {a ramp to a value that is not a number} -body {
    failure loop.sp {--ramp vin=high loop out rf}
} -match glob -result {1 0 {*ramp vin value 'high' is not a positive number*}}

test ramp-no-value {a ramp without its value} -body {
    failure loop.sp {--ramp vin loop out rf}
} -match glob -result {1 0 {*--ramp takes SOURCE=VALUE*}}

# held nodes

test hold-known {a bias node held at its load=1 value gives the load=1 loop at load=2} -body {
    lassign [loop_expected 1e-3] margin ugf gain
    lassign [loop_expected 2e-3] double_margin double_ugf
    set plain [dict get [run_tian loop_hold.sp {--settle 1e-5 held_loop out rf}] figures]
    set run [run_tian loop_hold.sp {--settle 1e-5 --hold load=1 xdut.bias held_loop out rf}]
    set figures [dict get $run figures]
    set channel [open [file join [dict get $run folder] tian.spice] r]
    set deck [read $channel]
    close $channel
    list [dict get $run code] \
        [within [dict get $plain pm_deg] $double_margin 1.0] \
        [relative [dict get $plain ugf_hz] $double_ugf 0.03] \
        [within [dict get $figures pm_deg] $margin 1.0] \
        [relative [dict get $figures ugf_hz] $ugf 0.03] \
        [within [dict get $figures gain_db] $gain 0.1] \
        [regexp -line {^vtian_hold1 xdut\.bias 0 dc (0\.99999|1\.0000)} $deck]
} -result {0 1 1 1 1 1 1}

test hold-unknown-node {a held node that is not in the deck} -body {
    failure loop_hold.sp {--settle 1e-5 --hold load=1 xdut.nosuch held_loop out rf}
} -match glob -result {1 0 {*held node xdut.nosuch is not in the start run*}}

test hold-no-start {a hold without a start run} -body {
    failure loop_hold.sp {--hold load=1 xdut.bias held_loop out rf}
} -match glob -result {1 0 {*--hold needs --settle or --ramp*}}

test hold-bad-parameter {a hold without its parameter value} -body {
    failure loop_hold.sp {--settle 1e-5 --hold load xdut.bias held_loop out rf}
} -match glob -result {1 0 {*--hold takes PARAMETER=VALUE*}}

test hold-no-node {a hold that names no node} -body {
    failure loop_hold.sp {--settle 1e-5 held_loop out rf --hold load=1}
} -match glob -result {1 0 {*names no node*}}

# summary, a skipped test counts as failed

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
