#!/usr/bin/env tclsh
# Curves of the datasheet as small PNGs in doc/plots, from signoff sim runs

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts datasheet_table.tcl]

set plots [file join $root doc plots]
set out [file join $root build datasheet]
set png_limit 60000

proc stop {message} {
    puts stderr "datasheet: $message"
    exit 1
}

# runs

# signoff sim exits non-zero for a missed row as well as for a failed run, so a run
# counts as done when its figure is in values.csv, and the figure is checked there.
proc signoff_sim {config bench corners arguments} {
    set folder [file join $::out $bench]
    set command [list signoff sim $config $bench --corner [join $corners ,] -j 2 --out $folder {*}$arguments]
    puts "datasheet: [join $command]"
    catch {exec {*}$command 2>@1} output
    regsub {\n?child process exited abnormally$} $output "" output
    puts $output
    return $folder
}

# the run of one place, which must have given the row's figure
proc run_folder {folder bench row corner parameters} {
    lassign [read_values [list [file join $folder spec values.csv]]] values
    if {![dict exists $values $row]
            || [lsearch -exact -index 0 [lsearch -all -inline -exact -index 2 [dict get $values $row] $parameters] $corner] < 0} {
        fail "$bench gave no $row at $corner $parameters (see $folder)"
    }
    set name [string map {= _ " " _} [string trim "$corner $parameters"]]
    set path [file join $folder spec $bench $name]
    if {![file isdirectory $path]} {
        fail "no run folder $path"
    }
    return $path
}

proc need {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "missing $path"
    }
    return $path
}

# The deck is run again in its run folder, with only the plotted nodes saved and its
# measurements dropped, since they may read vectors that are no longer saved. Its own
# control section (the step benches' ringing figures) goes with them.
proc waveform {folder run nodes} {
    set channel [open [need [file join $run run.sp]] r]
    set deck [read $channel]
    close $channel
    regsub -all -nocase {\n\s*\.control\s*\n.*?\n\s*\.endc\s*(?=\n)} $deck "" deck
    if {[regexp -nocase -line {^\s*\.(control|endc)} $deck]} {
        fail "[file join $run run.sp] has a .control section without its end"
    }
    regsub {\n\.end\s*$} $deck "" deck
    regsub -all -nocase -line {^\s*\.(meas|csparam).*(\n\+.*)*$} $deck "" deck

    set vectors [lmap node $nodes {format v(%s) $node}]
    append deck "\n.save [join $vectors]\n.control\nset num_threads=1\nrun\nset wr_singlescale\n" \
        "set wr_vecnames\nwrdata wave.txt [join $vectors]\n.endc\n.end\n"
    set channel [open [file join $run wave.sp] w]
    puts -nonewline $channel $deck
    close $channel

    file delete [file join $run wave.txt]
    set init [file normalize [file join $folder spice]]
    set here [pwd]
    cd $run
    set failed [catch {exec env SPICE_USERINIT_DIR=$init ROOT=$::root ngspice -b wave.sp > wave.log 2>@1} output]
    cd $here
    set channel [open [file join $run wave.log] r]
    set log [read $channel]
    close $channel
    if {$failed || [regexp -nocase -line {^.*\y(error|fatal)\y.*$} $log line]} {
        fail "ngspice on [file join $run wave.sp]: [expr {$failed ? $output : $line}]"
    }
    need [file join $run wave.txt]
}

# a deck parameter's value, in seconds or volts
proc deck_parameter {run name} {
    set channel [open [need [file join $run run.sp]] r]
    set deck [read $channel]
    close $channel
    if {![regexp -nocase "\\y$name=(\\S+)" $deck -> text]} {
        fail "[file join $run run.sp] sets no $name"
    }
    spice_number $text
}

proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        fail "'$text' is not a SPICE number"
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# gnuplot's enhanced text would set the letter after an underscore as a subscript
proc label {text} {
    string map {_ \\_} $text
}

proc gnuplot {png script} {
    set text "set terminal pngcairo size 640,400 font ',9'\nset output '$png'\nset grid\n$script\n"
    if {[catch {exec gnuplot << $text 2>@1} output]} {
        fail "gnuplot for $png: $output"
    }
    need $png
}

# plots

proc load_step {bench corners esr png title} {
    set folder [signoff_sim signoff/ldo.toml $bench $corners [list --at esr=$esr]]
    set curves {}
    foreach corner $corners {
        set run [run_folder $folder $bench undershoot_[string range $bench end-1 end] $corner esr=$esr]
        lappend curves [list [waveform $folder $run vout] [label $corner]]
        set up [deck_parameter $run t_up]
        set down [deck_parameter $run t_down]
    }
    set panels {}
    foreach {edge name key} [list $up "step up" "bottom right" $down "release" "top right"] {
        set lines [join [lmap curve $curves {
            format {'%s' using (($1-%g)*1e6):2 with lines title '%s'} [lindex $curve 0] $edge [lindex $curve 1]
        }] ", "]
        append panels "set title '$name'\nset key $key\nplot $lines\n"
    }
    gnuplot $png "set multiplot layout 1,2 title '[label $title]'
set xrange \[-10:60\]
set xlabel 'time from the edge (us)'
set ylabel 'vout (V)'
${panels}unset multiplot"
}

proc bode {bench loads png title} {
    set folder [signoff_sim signoff/ldo.toml $bench tt [list --at esr=0.005 --at iload=[join $loads ,]]]
    set curves {}
    foreach load $loads {
        set run [run_folder $folder $bench pm_[string range $bench end-1 end] tt "esr=0.005 iload=$load"]
        lappend curves [list [need [file join $run tian_gain.txt]] [si $load A]]
    }
    set gain [join [lmap curve $curves {format {'%s' using 1:2 with lines title '%s'} {*}$curve}] ", "]
    set phase [join [lmap curve $curves {format {'%s' using 1:3 with lines notitle} {*}$curve}] ", "]
    gnuplot $png "set multiplot layout 2,1 title '$title'
set logscale x
set xrange \[10:1e8\]
set format x '10^{%L}'
set ylabel 'gain (dB)'
plot $gain
set ylabel 'phase (deg)'
set xlabel 'frequency (Hz)'
plot $phase
unset multiplot"
}

proc rejection {png} {
    set folder [signoff_sim signoff/sweeps/datasheet.toml psr_ac tt {}]
    set run [run_folder $folder psr_ac psr_ac_100k tt ""]
    set table [need [file join $run psr_ac.txt]]
    gnuplot $png "set title 'Supply rejection at 50 mA, high range, tt, 1 uF, 10 mOhm (extracted core)'
set logscale x
set xrange \[10:1e8\]
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'rejection (dB)'
plot '$table' using 1:2 with lines notitle"
}

proc ground_current {png} {
    set folder [signoff_sim signoff/sweeps/datasheet.toml iq_load tt {}]
    lassign [read_values [list [file join $folder spec values.csv]]] values
    set tables {}
    foreach {row range count} {ground_current_hi high 4 ground_current_lo low 3} {
        if {![dict exists $values $row]} {
            fail "iq_load gave no $row (see $folder)"
        }
        set points [lsort -real -index 0 [lmap point [dict get $values $row] {
            if {![regexp {iload=(\S+)} [lindex $point 2] -> load]} {
                fail "no load in '[lindex $point 2]' of $row"
            }
            list [expr {$load * 1e3}] [lindex $point 3]
        }]]
        if {[llength $points] != $count} {
            fail "$row has [llength $points] loads, the curve needs $count"
        }
        set table [file join $folder $row.txt]
        set channel [open $table w]
        puts $channel [join [lmap point $points {join $point " "}] \n]
        close $channel
        lappend tables [list $table $range]
    }
    set lines [join [lmap table $tables {format {'%s' using 1:2 with linespoints title '%s range'} {*}$table}] ", "]
    gnuplot $png "set title 'Ground current against load at tt (extracted core)'
set logscale x
set key left top
set xlabel 'load (mA)'
set ylabel 'supply current less load (uA)'
plot $lines"
}

proc start_up {png} {
    set folder [signoff_sim signoff/ldo.toml func tt {}]
    set run [run_folder $folder func function_tt tt ""]
    set wave [waveform $folder $run {vout en ready xdut.gate}]
    gnuplot $png "set title '[label {Start-up at tt with ldo_ctrl, 0.5 to 50 mA at range_done (extracted core)}]'
set xrange \[0:300\]
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set key right bottom
plot '$wave' using (\$1*1e6):2 with lines title 'vout', '' using (\$1*1e6):3 with lines title 'en', '' using (\$1*1e6):4 with lines title 'ready', '' using (\$1*1e6):5 with lines title 'pass gate'"
}

proc range_change {png} {
    set folder [signoff_sim signoff/ldo.toml range tt {}]
    set run [run_folder $folder range range_change tt ""]
    set wave [waveform $folder $run {vout hi1 hi0}]
    gnuplot $png "set multiplot layout 2,1 title 'Range change under 5 mA at tt (extracted core)'
set xrange \[280:500\]
set ylabel 'vout (V)'
plot '$wave' using (\$1*1e6):2 with lines notitle
set xlabel 'time (us)'
set ylabel 'voltage (V)'
plot '$wave' using (\$1*1e6):3 with lines title 'hi1', '' using (\$1*1e6):4 with lines title 'hi0'
unset multiplot"
}

# The model bench writes both steps into its run folder, and the plot spans the
# transistors' file.
proc model_step {png} {
    set folder [signoff_sim signoff/ldo.toml model tt {}]
    set run [run_folder $folder model model_undershoot tt ""]
    set model [need [file join $run model_step_esr_0.005.txt]]
    set transistors [need [file join $run transistor_step_esr_0.005.txt]]
    gnuplot $png "set title 'High range load step at tt, 0.5 to 50 mA, 5 mOhm, model and extracted core'
stats '$transistors' using 1 nooutput
set xrange \[STATS_min*1e6:STATS_max*1e6\]
set xlabel 'time (us)'
set ylabel 'vout (V)'
plot '$transistors' using (\$1*1e6):2 with lines title 'transistors', '$model' using (\$1*1e6):2 with lines title 'model'"
}

proc layout_picture {png} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        fail "PYTHON_EXE must name a Python with the klayout module"
    }
    set gds [need [file join $::root build core ldo_core.gds]]
    if {[catch {exec $::env(PYTHON_EXE) [file join $::root layout png.py] $gds $png 2>@1} output]} {
        fail "layout/png.py: $output"
    }
    need $png
}

proc main {arguments} {
    set at [lsearch -exact $arguments -out]
    if {$at >= 0} {
        set ::out [file normalize [lindex $arguments $at+1]]
        set arguments [lreplace $arguments $at $at+1]
    }
    set all {step_hi step_lo bode_hi bode_lo psr ground start range layout model}
    set chosen [expr {[llength $arguments] > 0 ? $arguments : $all}]
    foreach name $chosen {
        if {$name ni $all} {
            fail "usage: tclsh scripts/datasheet.tcl \[-out FOLDER\] \[[join $all |] ...\]"
        }
    }
    cd $::root
    file mkdir $::out $::plots

    # the model's plot goes last, so that the others are drawn while its bench is missing
    set written {}
    foreach name $all {
        if {$name ni $chosen} {
            continue
        }
        switch -- $name {
            step_hi {
                lappend written [load_step tran_hi {tt ff_hot} 0.005 [file join $::plots load_step_high.png] \
                    "High range load step, 0.5 to 50 mA, 1 uF, 5 mOhm, tt and ff_hot (extracted core)"]
            }
            step_lo {
                lappend written [load_step tran_lo {tt ff_hot} 0.05 [file join $::plots load_step_low.png] \
                    "Low range load step, 50 uA to 5 mA, 1 uF, 50 mOhm, tt and ff_hot (extracted core)"]
            }
            bode_hi {
                lappend written [bode stab_hi {5e-05 0.005 0.05} [file join $::plots bode_high.png] \
                    "High range loop gain at tt, 5 mOhm (extracted core)"]
            }
            bode_lo {
                lappend written [bode stab_lo {5e-05 0.0005 0.005} [file join $::plots bode_low.png] \
                    "Low range loop gain at tt, 5 mOhm (extracted core)"]
            }
            psr {
                lappend written [rejection [file join $::plots supply_rejection.png]]
            }
            ground {
                lappend written [ground_current [file join $::plots ground_current.png]]
            }
            start {
                lappend written [start_up [file join $::plots start_up.png]]
            }
            range {
                lappend written [range_change [file join $::plots range_change.png]]
            }
            layout {
                lappend written [layout_picture [file join $::plots core_layout.png]]
            }
            model {
                lappend written [model_step [file join $::plots model_step.png]]
            }
        }
    }

    foreach png $written {
        if {[file size $png] > $::png_limit} {
            fail "$png is [file size $png] bytes, over $::png_limit"
        }
        puts "datasheet: wrote $png ([file size $png] bytes)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        stop $message
    }
}
