#!/usr/bin/env tclsh
# Range controller testbench in Icarus: tclsh benches/logic.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set sources {benches/logic_tb.sv rtl/ldo_ctrl.sv models/ldo_model.sv}

proc fail {message} {
    return -code error -errorcode LOGIC $message
}

# figures and notes of one run's output, and an error on any other line
proc parse_output {text} {
    set figures [dict create]
    set failed 0
    set notes {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^logic\.(failures|reset_unknowns) = ([0-9]+)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                fail "logic.$name printed twice"
            }
            dict set figures $name [scan $value %d]
        } elseif {[regexp {^logic fail at [0-9.]+ us: .+$} $line]} {
            incr failed
            lappend notes $line
        } elseif {[regexp {^logic note: .+$} $line]} {
            lappend notes $line
        } elseif {[regexp {^\S+:[0-9]+: \$finish called at [0-9]+ \([^)]+\)$} $line]} {
            continue
        } elseif {[regexp {^ *[0-9]+ ldo_model: .+$} $line]} {
            # the model's own report, with its time stamp
            continue
        } else {
            fail "unparsed line from the testbench: '$line'"
        }
    }

    foreach name {failures reset_unknowns} {
        if {![dict exists $figures $name]} {
            fail "the testbench printed no logic.$name"
        }
    }
    if {[dict get $figures failures] != $failed} {
        fail "logic.failures = [dict get $figures failures], but $failed failed checks were printed"
    }
    dict set figures notes $notes
    return $figures
}

proc run_bench {} {
    global root sources

    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
        set scratch 0
    } else {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set work [file join $base logic-[pid]-[clock clicks]]
        set scratch 1
    }
    file mkdir $work
    try {
        return [compile_and_run $work]
    } finally {
        if {$scratch} {
            file delete -force $work
        }
    }
}

proc compile_and_run {work} {
    global root sources

    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file isfile $path]} {
            fail "missing source $source"
        }
        lappend paths $path
    }

    set image [file join $work logic.vvp]
    if {[catch {exec iverilog -g2012 -s logic_tb -o $image {*}$paths 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} text]} {
        fail "vvp failed: $text"
    }
    set channel [open [file join $work logic.log] w]
    puts $channel $text
    close $channel

    return [parse_output $text]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {run_bench} figures]} {
        puts stderr "logic: $figures"
        exit 1
    }
    foreach line [dict get $figures notes] {
        puts $line
    }
    puts "failures = [dict get $figures failures]"
    puts "reset_unknowns = [dict get $figures reset_unknowns]"
}
