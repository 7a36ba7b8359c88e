#!/usr/bin/env tclsh
# OpenROAD flow of the range controller on ihp-sg13g2: tclsh scripts/flow.tcl

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow ldo_ctrl]
set corners {slow fast}

proc fail {message} {
    return -code error -errorcode FLOW $message
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# worst setup and hold slack of each corner, from the hook's slack_only tables
proc read_corner_slack {path} {
    set slack [dict create]
    set section ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^Group\s+Slack$} $line]} {
            continue
        }
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
            set section [list $corner $check]
            if {[dict exists $slack {*}$section]} {
                fail "$path: corner $corner $check appears twice"
            }
            dict set slack {*}$section {}
        } elseif {$section ne "" && [regexp {^(\S+)\s+(\S+)$} $line -> group value]
                  && [string is double -strict $value]} {
            set worst [dict get $slack {*}$section]
            if {$worst eq "" || $value < $worst} {
                dict set slack {*}$section $value
            }
        } else {
            fail "$path: unreadable line '$line'"
        }
    }

    foreach corner $::corners {
        foreach check {setup hold} {
            if {![dict exists $slack $corner $check]} {
                fail "$path: no $check section for corner $corner"
            }
            if {[dict get $slack $corner $check] eq ""} {
                fail "$path: the $check section of corner $corner has no path group"
            }
        }
    }
    return $slack
}

proc read_metric {path key} {
    if {[catch {json::json2dict [read_text $path]} metrics]} {
        if {[string match "cannot read *" $metrics]} {
            fail $metrics
        }
        fail "$path: not JSON"
    }
    if {![dict exists $metrics $key]} {
        fail "$path: no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        fail "$path: $key is '$value', not a number"
    }
    return $value
}

# the figures from the corner report, the final metrics and the detailed route's metrics
proc flow_figures {corner_report final_metrics route_metrics} {
    set slack [read_corner_slack $corner_report]

    set figures [dict create]
    foreach check {setup hold} {
        set worst ""
        foreach corner $::corners {
            set value [dict get $slack $corner $check]
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }

        # The final report times both corners together, so its worst slack must agree
        set overall [read_metric $final_metrics finish__timing__${check}__ws]
        if {abs($overall - $worst) > 0.001} {
            fail "worst $check slack of the corners is $worst ns, the final report says $overall ns"
        }
        dict set figures $check $worst
    }

    set violations [read_metric $route_metrics detailedroute__route__drc_errors]
    if {![string is integer -strict $violations] || $violations < 0} {
        fail "$route_metrics: route violations '$violations' are not a count"
    }
    dict set figures route $violations
    return $figures
}

proc run_flow {} {
    global root work

    if {![info exists ::env(FLOW_HOME)]} {
        fail "FLOW_HOME is not set"
    }
    file delete -force $work
    file mkdir $work

    # abc hangs on a long TMPDIR
    set ::env(TMPDIR) /tmp

    set log [file join $work flow.log]
    set start [clock seconds]
    if {[catch {exec make -f [file join $::env(FLOW_HOME) Makefile] \
                    DESIGN_CONFIG=[file join $root flow ldo_ctrl config.mk] \
                    WORK_HOME=$work NUM_CORES=1 >& $log}]} {
        set lines [split [string trimright [read_text $log]] \n]
        fail "the flow failed, see $log:\n[join [lrange $lines end-20 end] \n]"
    }
    set seconds [expr {[clock seconds] - $start}]

    set tail [file join ihp-sg13g2 ldo_ctrl base]
    set figures [flow_figures \
        [file join $work reports $tail 6_corner_slack.rpt] \
        [file join $work logs $tail 6_report.json] \
        [file join $work logs $tail 5_2_route.json]]
    dict set figures seconds $seconds
    return $figures
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {run_flow} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    puts "flow note: ran in [dict get $figures seconds] s on one core, in $work"
    puts [format "setup_slack_ns = %.4f" [dict get $figures setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $figures hold]]
    puts "route_violations = [dict get $figures route]"
}
