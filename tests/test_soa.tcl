#!/usr/bin/env tclsh
# Tests of the device voltage list behind the SOA count

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches soa_count.tcl]
set cases [file join $root tests cases soa]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] soa_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set runs 0

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a copy of the known case, with one file replaced or removed
proc known_folder {{replace {}}} {
    set folder [file join $::scratch case[incr ::runs]]
    file copy [file join $::cases known] $folder
    dict for {name source} $replace {
        file delete [file join $folder $name]
        if {$source ne ""} {
            file copy [file join $::cases $source] [file join $folder $name]
        }
    }
    return $folder
}

proc run_count {arguments {environment {}}} {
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
    set errors [file join $::scratch stderr[incr ::runs].txt]
    set status [catch {exec [info nameofexecutable] $::script {*}$arguments 2> $errors} output]
    dict for {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    regsub {\n?child process exited abnormally$} $output "" output
    list $status [lsearch -all -inline -not [split $output \n] ""] [string trim [read_file $errors]]
}

set known_figures {{soa_devices = 4} {soa_over_3v3 = 1} {soa_over_card = 3} {soa_junction_over_card = 4} {soa_worst_v = 3.5000}}

set known_list [string trim {
device                       quantity   voltage  limit state       nets
xdut.xinner.xmn              Vdb         3.5000   1.60 disabled    gate 0
xdut.xmp                     Vdb         3.5000   1.60 disabled    vout vdd
xdut.xmp                     Vds         3.5000   3.00 disabled    vout vdd
xdut.xmp                     Vgd        -3.5000   3.00 disabled    gate vout
xdut.xinner.xmn              Vgd        -3.3000   3.00 disabled    en gate
xdut.xinner.xmn              Vdb         2.5000   1.60 regulating  gate 0
xdut.xmp                     Vdb         2.3000   1.60 regulating  vout vdd
xdut.xmj                     Vdb         2.0000   1.60 disabled    bias 0
xdut.xmj                     Vdb         2.0000   1.60 regulating  bias 0
xdut.xmj                     Vsb         2.0000   1.60 disabled    bias 0
xdut.xmj                     Vsb         2.0000   1.60 regulating  bias 0
xdut.xinner.xmc              Vdb         1.7000   1.60 disabled    xdut.xinner.mid 0
xdut.xinner.xmc              Vds         1.7000   1.60 disabled    xdut.xinner.mid 0
xdut.xinner.xmn              Vsb         1.7000   1.60 disabled    xdut.xinner.mid 0
}]

# known states

test known {the pmos at 3.5 V is the one device past 3.3 V, the nmos at 3.3 V and 0.5 uV is past only its card, the lv device past 1.6 V} -body {
    set folder [known_folder]
    lassign [run_count [list $folder]] status figures
    list $status $figures [string trim [read_file [file join $folder soa_list.txt]]]
} -result [list 0 $known_figures $known_list]

test run-without-signoff {--run outside a signoff run} -body {
    lassign [run_count [list --run [file join $root benches soa.sp]] \
        {SIGNOFF_DIR "" SIGNOFF_HEADER "" SIGNOFF_NETLIST ""}] status figures errors
    list $status [llength $figures] $errors
} -match glob -result {1 0 {*SIGNOFF_DIR is not set}}

test worst-either-order {the states in either order give the same counts and the same worst voltage} -body {
    source $::script
    set devices [devices [file join $::cases known soa_regulating.spice]]
    set regulating [node_voltages [file join $::cases known soa_regulating.txt]]
    set disabled [node_voltages [file join $::cases known soa_disabled.txt]]
    set forward [assess $devices [dict create regulating $regulating disabled $disabled]]
    set backward [assess $devices [dict create disabled $disabled regulating $regulating]]
    lmap name {soa_over_3v3 soa_over_card soa_junction_over_card soa_worst_v} {
        list [dict get $forward $name] [dict get $backward $name]
    }
} -result {{1 1} {3 3} {4 4} {3.5 3.5}}

test terminals {each device's four nets after the ports are mapped through two levels} -body {
    source $::script
    lmap device [devices [file join $::cases known soa_regulating.spice]] {lrange $device 0 end}
} -result {{xdut.xmp hv p vout gate vdd vdd} {xdut.xinner.xmn hv n gate en xdut.xinner.mid 0} {xdut.xinner.xmc lv n xdut.xinner.mid en 0 0} {xdut.xmj hv n bias bias bias 0}}

test pmos-sign {a conducting pmos reads positive, an nmos with the same nets negative} -body {
    source $::script
    set values {d 1.2 g 2.5 s 3.5 b 3.5}
    list [dict get [device_voltages {p hv p d g s b} $values] Vds] \
        [dict get [device_voltages {n hv n d g s b} $values] Vds] \
        [dict get [device_voltages {p hv p d g s b} $values] Vgd]
} -result {2.3 -2.3 -1.3}

# inputs that must fail

proc failure {replace} {
    set folder [known_folder $replace]
    lassign [run_count [list $folder]] status figures errors
    list $status [llength $figures] $errors [file exists [file join $folder soa_list.txt]]
}

test missing-state {no table of the disabled state} -body {
    failure {soa_disabled.txt {}}
} -match glob -result {1 0 {*cannot read*soa_disabled.txt} 0}

test missing-netlist {no netlist} -body {
    failure {soa_regulating.spice {}}
} -match glob -result {1 0 {*cannot read*soa_regulating.spice} 0}

test missing-cells {the netlist includes a file that is not there} -body {
    failure {cells.spice {}}
} -match glob -result {1 0 {*cannot read*cells.spice} 0}

test garbled {a value cut into by a log line} -body {
    failure {soa_disabled.txt garbled.txt}
} -match glob -result {1 0 {*soa_disabled.txt row 2: '2.0OSDI' is not a finite number} 0}

test short-row {the last row one value short} -body {
    failure {soa_disabled.txt short.txt}
} -match glob -result {1 0 {*soa_disabled.txt row 3: 8 values for 9 names} 0}

test not-a-number {nan on a node} -body {
    failure {soa_disabled.txt nan.txt}
} -match glob -result {1 0 {*'nan' is not a finite number} 0}

test missing-node {a device's node absent from the table} -body {
    failure {soa_disabled.txt no_mid.txt}
} -match glob -result {1 0 {*node xdut.xinner.mid of xdut.xinner.xmn is not in the table} 0}

test not-disabled {vout still at 0.6 V in the disabled state} -body {
    failure {soa_disabled.txt not_disabled.txt}
} -match glob -result {1 0 {*vout is 0.6 V*so the run is not disabled} 0}

test no-rows {a table with names and no values} -body {
    failure {soa_disabled.txt no_rows.txt}
} -match glob -result {1 0 {*soa_disabled.txt holds no node voltages} 0}

test usage {two arguments} -body {
    lassign [run_count [list $cases extra]] status figures errors
    list $status [llength $figures] $errors
} -match glob -result {1 0 {*usage*}}

test no-argument {no argument} -body {
    lassign [run_count {}] status figures errors
    list $status [llength $figures] $errors
} -match glob -result {1 0 {*usage*}}

# a real ngspice run with the kit's models, for the names ngspice gives the nodes

test kit {an hv nmos in a subcircuit with 3.5 V from drain to source, as ngspice writes its nodes} -body {
    set folder [file join $scratch kit]
    file mkdir $folder
    file copy [file join $cases kit soa_regulating.spice] $folder
    set init [file join $scratch kit_init]
    file mkdir $init
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    write_file [file join $init .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nosdi [file join $osdi psp103.osdi]\n"
    set here [pwd]
    cd $folder
    set status [catch {exec env SPICE_USERINIT_DIR=$init ngspice -b soa_regulating.spice > run.log 2>@1}]
    cd $here
    lassign [run_count [list $folder]] counted figures
    set list [split [string trim [read_file [file join $folder soa_list.txt]]] \n]
    list $status $counted $figures [llength $list] \
        [llength [lsearch -all -regexp $list {^xdut\.xm +Vds +3\.(4999|5000) +3\.00 }]]
} -result {0 0 {{soa_devices = 1} {soa_over_3v3 = 1} {soa_over_card = 1} {soa_junction_over_card = 1} {soa_worst_v = 3.5000}} 5 2}

# summary, a skipped test counts as failed

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
