#!/usr/bin/env tclsh
# Operating point of every core device at 50 uA and 50 mA, high range, from settled transients

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder tian.tcl]

set loads {light 50u full 50m}
set quantities {ids gm vds vdss vgs vth}

# core devices, as paths below the top cell's xcore
proc core_devices {lines} {
    set blocks {}
    set current ""
    foreach line $lines {
        set tokens [words $line]
        switch -- [keyword $line] {
            .subckt {
                set current [lindex [subckt_header $line] 0]
                dict set blocks $current {}
                continue
            }
            .ends {
                set current ""
                continue
            }
        }
        if {$current eq "" || ![string match -nocase x* [lindex $tokens 0]]} {
            continue
        }
        set model [string tolower [lindex $tokens [lindex [node_positions $tokens] end]+1]]
        dict lappend blocks $current [list [string tolower [lindex $tokens 0]] $model]
    }
    if {![dict exists $blocks ldo_core]} {
        fail "the netlist holds no ldo_core"
    }

    set devices {}
    foreach instance [dict get $blocks ldo_core] {
        lassign $instance name block
        if {$block ni {ldo_ea ldo_spike ldo_buf}} {
            continue
        }
        if {![dict exists $blocks $block]} {
            fail "the netlist holds no $block"
        }
        foreach device [dict get $blocks $block] {
            lassign $device device_name model
            if {[regexp {^sg13_hv_[np]mos$} $model]} {
                lappend devices [list $name.$device_name $model]
            }
        }
    }
    if {[llength $devices] == 0} {
        fail "ldo_core holds no transistors"
    }
    return $devices
}

proc bench_text {header_path lines devices} {
    set header {}
    foreach line [logical_lines $header_path] {
        if {[keyword $line] ne ".end"} {
            lappend header $line
        }
    }
    set overrides [lsearch -all -inline -regexp $header {(?i)^\s*\.param\s}]

    set control [list .control "set num_threads=1"]
    foreach {case load} $::loads {
        lappend control "alterparam load=$load" reset "tran 20n 600u"
        foreach device $devices {
            lassign $device path model
            set instance "n.xdut.xcore.$path.n$model"
            set values {}
            foreach quantity $::quantities {
                lappend control "let $quantity = @$instance\[$quantity\]"
                append values " \$&$quantity"
            }
            lappend control "echo \"op_row $case $path$values\""
        }
    }
    lappend control .endc .end
    join [concat [list "Operating point of the core devices"] $header $lines $overrides $control] \n
}

# one row a device and case, every quantity a number
proc read_rows {log devices} {
    set rows {}
    foreach line [split $log \n] {
        if {![string match op_row* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 + [llength $::quantities]} {
            fail "unreadable line: $line"
        }
        lassign $fields - case path
        set values [lrange $fields 3 end]
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                fail "unreadable line: $line"
            }
        }
        dict set rows $case $path $values
    }
    foreach {case load} $::loads {
        foreach device $devices {
            set path [lindex $device 0]
            if {![dict exists $rows $case $path]} {
                fail "no operating point of $path at $case load"
            }
        }
    }
    return $rows
}

# current, gm/Id and headroom past saturation, magnitudes for either polarity
# A device cut off to exactly zero current (a soft-start device with its gate at vdd) reads as off.
proc device_figures {values} {
    lassign $values ids gm vds vdss
    set ids [expr {abs($ids)}]
    if {$ids == 0} {
        return {0 off off}
    }
    list [expr {$ids * 1e6}] [expr {abs($gm) / $ids}] [expr {abs($vds) - abs($vdss)}]
}

proc main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set netlist [expand [file normalize $::env(SIGNOFF_NETLIST)] {}]
    set deck [file join $::bench_folder op.sp]
    set deck_lines [logical_lines $deck]
    set lines [concat $netlist [expand_lines [lrange $deck_lines 1 end] [file dirname $deck] \
        [subckt_names $netlist] 0]]
    set devices [core_devices $lines]
    set text [bench_text [file normalize $::env(SIGNOFF_HEADER)] $lines $devices]
    set log [simulate $folder op $text]
    set rows [read_rows $log $devices]

    set channel [open [file join $folder op.tsv] w]
    puts $channel "# case device current_ua gm_over_id headroom_v"
    foreach {case load} $::loads {
        foreach device $devices {
            set path [lindex $device 0]
            lassign [device_figures [dict get $rows $case $path]] current ratio headroom
            if {$ratio eq "off"} {
                puts $channel "$case $path 0 off off"
            } else {
                puts $channel [format "%s %s %.4g %.3g %.3f" $case $path $current $ratio $headroom]
            }
        }
    }
    close $channel

    puts "devices = [llength $devices]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main} message]} {
        puts stderr "op: $message"
        exit 1
    }
}
