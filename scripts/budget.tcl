#!/usr/bin/env tclsh
# Mismatch budget: output sigma of each device group from its gate-source sensitivity at tt

set root [file normalize [file join [file dirname [info script]] ..]]

# kit HV mismatch library, sigma of Vt times sqrt(W L) in mV um
set coefficients {sg13_hv_nmos 7.0 sg13_hv_pmos 4.5}
set step_mv 2.0

# the dc bench's five points, in its order
set points {
    "High, 50 uA" "High, 5 mA" "High, 50 mA" "Low, 5 mA" "Low, 50 uA"
}

# group, subcircuit, one device, devices that mismatch against each other
set groups {
    {"Input pair" ldo_ea XMinp 2}
    {"Folding sinks, static" ldo_ea XMsds 2}
    {"Folding sinks, tracked" ldo_ea XMsdi 2}
    {"Detector stage device" ldo_spike XMtia 1}
    {"PMOS mirror" ldo_ea XMmc 2}
    {"PMOS mirror cascodes" ldo_ea XMmd 2}
    {"Slew-boost outputs" ldo_ea XMr2o 2}
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the five vout_v figures of a dc run, in order
proc read_points {log} {
    if {![file readable $log]} {
        error "no log $log"
    }
    set values {}
    foreach line [split [read_text $log] \n] {
        if {[regexp {^\s*vout_v\s*=\s*(\S+)} $line -> value]} {
            if {![string is double -strict $value]} {
                error "unreadable vout_v '$value' in $log"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 5} {
        error "[llength $values] vout_v figures in $log, five expected"
    }
    return $values
}

# line numbers of an instance inside one subcircuit of the netlist's lines
proc instance_lines {lines subckt instance} {
    set inside 0
    set found {}
    set index -1
    foreach line $lines {
        incr index
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [lindex $line 0] eq $instance} {
            lappend found $index
        }
    }
    return $found
}

# model, total width and length in um of one instance of a subcircuit
proc device_size {netlist subckt instance} {
    set lines [split $netlist \n]
    set found [instance_lines $lines $subckt $instance]
    if {[llength $found] == 0} {
        error "no $instance in $subckt"
    }
    set line [lindex $lines [lindex $found 0]]
    set model [lindex $line 5]
    if {![regexp {\sw=([0-9.]+)u} $line -> width]
            || ![regexp {\sl=([0-9.]+)u} $line -> length]} {
        error "no w or l on $instance in $subckt"
    }
    list $model $width $length
}

# the netlist with a source of step_mv in series with the instance's gate
proc offset_gate {netlist subckt instance step_mv} {
    set lines [split $netlist \n]
    set found [instance_lines $lines $subckt $instance]
    if {[llength $found] != 1} {
        error "[llength $found] instances of $instance in $subckt"
    }
    set index [lindex $found 0]
    set line [lindex $lines $index]
    set gate [lindex $line 2]
    set shifted ${gate}_offset_[string tolower $instance]
    regsub {^(\S+\s+\S+\s+)\S+} $line "\\1$shifted" line
    set source "voffset_[string tolower $instance] $shifted $gate dc ${step_mv}m"
    join [lreplace $lines $index $index $line $source] \n
}

# output sigma in mV at each point, from the nominal and the offset run
proc group_sigma {nominal shifted step_mv sigma_vt devices} {
    set sigmas {}
    foreach base $nominal moved $shifted {
        set sensitivity [expr {abs($moved - $base) * 1000.0 / $step_mv}]
        lappend sigmas [expr {$sensitivity * $sigma_vt * sqrt($devices)}]
    }
    return $sigmas
}

proc sigma_vt {model width length} {
    if {![dict exists $::coefficients $model]} {
        error "no mismatch coefficient for $model"
    }
    expr {[dict get $::coefficients $model] / sqrt($width * $length)}
}

proc root_sum_square {columns} {
    set totals {}
    foreach index {0 1 2 3 4} {
        set sum 0.0
        foreach column $columns {
            set sum [expr {$sum + [lindex $column $index] ** 2}]
        }
        lappend totals [expr {sqrt($sum)}]
    }
    return $totals
}

# reStructuredText list-table, sigmas in mV
proc budget_table {rows totals} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    lappend lines "   * - Group" "     - Device" "     - Sigma Vt (mV)"
    foreach point $::points {
        lappend lines "     - $point"
    }
    foreach row [concat $rows [list [list Total "" "" $totals]]] {
        lassign $row group device sigma_vt sigmas
        lappend lines "   * - $group" "     - $device" "     - $sigma_vt"
        foreach sigma $sigmas {
            lappend lines "     - [format %.2f $sigma]"
        }
    }
    join $lines \n
}

proc fail {message} {
    puts stderr "budget: $message"
    exit 1
}

# one ngspice run in each folder, two at a time
proc run_decks {folders init} {
    while {[llength $folders] > 0} {
        set batch [lrange $folders 0 1]
        set folders [lrange $folders 2 end]
        set commands [lmap folder $batch {
            format {(cd '%s' && ngspice -b run.sp > run.log 2>&1)} $folder
        }]
        set ::env(SPICE_USERINIT_DIR) $init
        catch {exec sh -c "[join $commands { & }] & wait"}
    }
}

proc main {} {
    global root groups step_mv
    cd $root
    set out build/budget
    set table_file doc/mismatch_budget.rst

    # nominal run at tt and 3.3 V, on the schematic, since a drawn core left in build may
    # be that of other cells
    catch {exec signoff sim signoff/ldo.toml dc --corner tt --samples 0 --at vdd=3.3 \
        --schematic -j 2 --out $out/nominal 2>@1} output
    set runs [glob -nocomplain -type d $out/nominal/spec/dc/tt*]
    if {[llength $runs] != 1} {
        fail "expected one nominal dc run under $out/nominal, found [llength $runs]"
    }
    set nominal_folder [lindex $runs 0]
    set nominal [read_points $nominal_folder/run.log]
    set netlist [read_text $nominal_folder/cells.spice]

    # one run for each group with its device's gate offset
    set folders {}
    foreach group $groups {
        lassign $group name subckt instance devices
        set folder $out/[string tolower $instance]
        file delete -force $folder
        file copy $nominal_folder $folder
        file delete $folder/run.log
        write_text $folder/cells.spice [offset_gate $netlist $subckt $instance $step_mv]
        lappend folders $folder
    }
    run_decks $folders [file normalize $out/nominal/spice]

    set rows {}
    set columns {}
    foreach group $groups folder $folders {
        lassign $group name subckt instance devices
        lassign [device_size $netlist $subckt $instance] model width length
        set sigma [sigma_vt $model $width $length]
        set sigmas [group_sigma $nominal [read_points $folder/run.log] $step_mv $sigma $devices]
        set label [format "%s %gu/%gu" $instance $width $length]
        if {$devices > 1} {
            append label " (pair)"
        }
        lappend rows [list $name $label [format %.2f $sigma] $sigmas]
        lappend columns $sigmas
    }

    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain cells] ne ""} {
        append commit " with uncommitted changes to cells/"
    }
    set heading "Output sigma in mV from ``make budget`` on commit $commit, schematic, tt,\
3.3 V, 27 C. Nominal output: [join [lmap value $nominal {format %.4f $value}] {, }] V."
    write_text $table_file "$heading\n\n[budget_table $rows [root_sum_square $columns]]\n"
    puts [read_text $table_file]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
