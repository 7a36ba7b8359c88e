#!/usr/bin/env tclsh
# Tests of the step and tone measurements and of the safe operating area count

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches soa_count.tcl]
set cases [file join $root tests cases measures]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measures_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set runs 0

source $script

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

set kit_init [file join $scratch kit_init]
file mkdir $kit_init
set osdi [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] \
    ihp-sg13g2 libs.tech ngspice osdi]
set lines [list "set num_threads=1" "set ng_nomodcheck"]
foreach library {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
    lappend lines "osdi [file join $osdi $library]"
}
write_file [file join $kit_init .spiceinit] "[join $lines \n]\n"

# running ngspice and the script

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

proc run_count {arguments {environment {}}} {
    set folder [file join $::scratch run[incr ::runs]]
    file mkdir $folder
    set errors [file join $folder stderr.txt]
    set status [with_environment $environment {
        catch {exec [info nameofexecutable] $::script {*}$arguments 2> $errors} output options
    }]
    regsub {\n?child process exited abnormally$} $output "" output
    set lines [lsearch -all -inline -not [split $output \n] ""]
    dict create code [exit_code $status $options] output $output lines $lines \
        errors [string trim [read_file $errors]] figures [figures $output] folder $folder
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

# warning lines

test parse-warning {a well-formed warning gives the instance path, quantity and value} -body {
    parse_warning "OSDI(debug) n.xdut.xpass.xmpass.nsg13_hv_pmos: PSP103VA: Vgs=-3.95 has exceeded Vgs_max=3"
} -result {xdut.xpass.xmpass Vgs -3.95}

test parse-warning-garbled {warnings that cannot be read give nothing} -body {
    set results {}
    foreach line {
        "OSDI(debug) n.xm.nsg13_hv_nmos: PSP103VA: Vds=3.5x has exceeded Vds_max=3"
        "OSDI(debug) n.xm.nsg13_hv_nmos: PSP103VA: Vds=3.5 has exceeded Vgs_max=3"
        "OSDI(debug) n.xm.nsg13_hv_nmos: PSP103VA: Vxy=3.5 has exceeded Vxy_max=3"
        "OSDI(debug) n.xm.nsg13_hv_nmos: PSP103VA: Vds=nan has exceeded Vds_max=3"
        "vout 1.2OSDI(debug) n.xm.nsg13_hv_nmos: PSP103VA: Vds=3.5 has exceeded Vds_max=3"
        "OSDI(debug) n.xm.nsg13_hv_nmos: PSP103VA: Vds=3.5 has exceeded"
    } {
        lappend results [llength [parse_warning $line]]
    }
    return $results
} -result {0 0 0 0 0 0}

# counting logs

set known_list [join {
    "xdut.xcore.xm7 Vds=3.3 Vgb=3.6"
    "xdut.xls.xm3 Vgd=3.38 Vdb=4.2"
    "xdut.xpass.xmpass Vds=3.5 Vgs=-3.95"
} \n]

proc count_check {log} {
    set list [file join $::scratch list[incr ::runs].txt]
    set run [run_count [list $log $list]]
    list [dict get $run code] [dict get $run lines] [string trim [read_file $list]]
}

test count-known {three devices, two past 3.3 V, while exactly 3.3 V or a Vgb or Vdb past it does not count} -body {
    count_check [file join $cases soa_known.log]
} -result [list 0 {{soa_devices = 3} {soa_over_3v3 = 2} {soa_worst_v = 3.95}} $known_list]

test count-reversed {the same warnings in the opposite order give the same answers} -body {
    set lines [split [string trimright [read_file [file join $cases soa_known.log]] \n] \n]
    set reversed [file join $scratch reversed.log]
    write_file $reversed "[join [lreverse $lines] \n]\n"
    count_check $reversed
} -result [list 0 {{soa_devices = 3} {soa_over_3v3 = 2} {soa_worst_v = 3.95}} $known_list]

test count-clean {a finished run without warnings gives zeros and an empty list} -body {
    count_check [file join $cases soa_clean.log]
} -result {0 {{soa_devices = 0} {soa_over_3v3 = 0} {soa_worst_v = 0}} {}}

test count-signoff {without arguments the log and list are in SIGNOFF_DIR} -body {
    set folder [file join $scratch signoff]
    file mkdir $folder
    file copy -force [file join $cases soa_known.log] [file join $folder run.log]
    set run [run_count {} [list SIGNOFF_DIR $folder]]
    list [dict get $run code] [dict get $run lines] \
        [string trim [read_file [file join $folder soa_list.txt]]]
} -result [list 0 {{soa_devices = 3} {soa_over_3v3 = 2} {soa_worst_v = 3.95}} $known_list]

test count-no-list {without LIST only the figures are printed} -body {
    set run [run_count [list [file join $cases soa_known.log]]]
    set written [lmap path [glob -nocomplain -directory [dict get $run folder] *] {file tail $path}]
    list [dict get $run code] [dict get $run lines] $written
} -result {0 {{soa_devices = 3} {soa_over_3v3 = 2} {soa_worst_v = 3.95}} stderr.txt}

# logs that must fail

proc failure {arguments {environment {}}} {
    set run [run_count $arguments $environment]
    list [expr {[dict get $run code] > 0}] [llength [dict get $run lines]] [dict get $run errors]
}

test count-garbled {a warning line cut short} -body {
    failure [list [file join $cases soa_garbled.log]]
} -match glob -result {1 0 {*soa_garbled.log line 25: cannot parse*Vgs_m'}}

test count-missing {a log that does not exist} -body {
    failure [list [file join $cases nosuch.log]]
} -match glob -result {1 0 {*cannot read*nosuch.log}}

test count-unreadable {a folder in place of the log} -body {
    failure [list $cases]
} -match glob -result {1 0 {*cannot read*measures}}

test count-not-run {a log of a deck that never reached an analysis} -body {
    failure [list [file join $cases soa_not_run.log]]
} -match glob -result {1 0 {*soa_not_run.log shows no simulation*}}

test count-no-signoff-dir {no arguments and no SIGNOFF_DIR} -body {
    failure {} [list SIGNOFF_DIR ""]
} -match glob -result {1 0 {*usage*}}

test count-extra-argument {three arguments} -body {
    failure [list [file join $cases soa_known.log] list.txt extra]
} -match glob -result {1 0 {*usage*}}

# a real run with the kit's models

test kit-stress {an hv nmos with 3.5 V from drain to source counts as one device past 3.3 V} -body {
    set simulation [run_ngspice soa_nmos.sp $kit_init]
    set list [file join $scratch kit_list.txt]
    set run [run_count [list [dict get $simulation log] $list]]
    list [dict get $simulation code] [within [figure $simulation drain_v] 3.5 1e-9] \
        [dict get $run code] [dict get $run lines] [regexp {^xdut\.xm Vds=3\.5 } [read_file $list]]
} -result {0 1 0 {{soa_devices = 1} {soa_over_3v3 = 1} {soa_worst_v = 3.5}} 1}

test kit-safe {the same nmos at 1.2 V gives no warnings} -body {
    set simulation [run_ngspice soa_nmos_safe.sp $kit_init]
    set run [run_count [list [dict get $simulation log]]]
    list [dict get $simulation code] [within [figure $simulation drain_v] 1.2 1e-9] \
        [dict get $run code] [dict get $run lines]
} -result {0 1 0 {{soa_devices = 0} {soa_over_3v3 = 0} {soa_worst_v = 0}}}

# summary, a skipped test counts as failed

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
