#!/usr/bin/env tclsh
# Fit of the real-number model from block runs at one corner, and its load step against the transistors

source [file join [file dirname [file normalize [info script]]] tian.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# waveform files

# columns by name from a file of numbers with one header line (wr_vecnames), or without
# it when names are given; lines starting with # are skipped
proc read_columns {path {names {}}} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [lsearch -all -inline -not -regexp [split [string trim [read $channel]] \n] {^\s*#}]
    close $channel
    if {$names eq ""} {
        set names [regexp -all -inline {\S+} [lindex $lines 0]]
        set lines [lrange $lines 1 end]
    }
    set count [llength $names]
    if {$count < 2} {
        fail "$path names fewer than two columns"
    }
    set columns [lrepeat $count {}]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            fail "$path: expected $count columns in '$line'"
        }
        set index 0
        foreach field $fields {
            if {![regexp $number $field]} {
                fail "$path: '$field' is not a finite number"
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        fail "$path holds fewer than two rows"
    }
    set previous -Inf
    foreach time [lindex $columns 0] {
        if {$time < $previous} {
            fail "$path: time runs backwards at $time"
        }
        set previous $time
    }
    set result [dict create]
    foreach name $names column $columns {
        dict set result [string tolower $name] $column
    }
    return $result
}

proc column {table pattern} {
    set names [lsearch -all -inline -regexp [dict keys $table] $pattern]
    if {[llength $names] != 1} {
        fail "expected one column matching $pattern, found [llength $names] in [dict keys $table]"
    }
    dict get $table [lindex $names 0]
}

# value at a time, by linear interpolation
proc value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "time $time is outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# time average over a window, trapezoidal, as ngspice's avg
proc window_average {times values from to} {
    if {$to <= $from} {
        fail "empty window from $from to $to"
    }
    set points [list [list $from [value_at $times $values $from]]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $to [value_at $times $values $to]]
    set area 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first t0 v0
        lassign $second t1 v1
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    expr {$area / ($to - $from)}
}

# first time after from at which values pass level, rising or falling, by interpolation
proc crossing {times values level direction from} {
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from} {
            if {($direction eq "rise" && $previous < $level && $value >= $level)
                    || ($direction eq "fall" && $previous > $level && $value <= $level)} {
                return [expr {$previous_time
                    + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
            }
        }
        set previous_time $time
        set previous $value
    }
    fail "no $direction through $level after $from"
}

# Soft-start of the cell: the ramp's level where the detector's switch gate falls through
# 0.3 V, and the mean rate from enable to there, so that the model's detector is released
# as long after enable as the cell's
proc fit_ramp {times en ramp blank} {
    set t_en [crossing $times $en [expr {0.5 * [tcl::mathfunc::max {*}$en]}] rise [lindex $times 0]]
    set t_release [crossing $times $blank 0.3 fall $t_en]
    set release [value_at $times $ramp $t_release]
    if {$release <= 0.0} {
        fail "the ramp is at $release V when the detector is released"
    }
    dict create ramp_rate [expr {$release / ($t_release - $t_en)}] ramp_release $release \
        release_after [expr {$t_release - $t_en}]
}

# Undershoot in mV as the step benches read it: the worst deviation either way after the
# edge, from the level settled over the 10 us before it
proc undershoot_mv {times values edge stop} {
    set before [window_average $times $values [expr {$edge - 10e-6}] $edge]
    set low [value_at $times $values $edge]
    set high $low
    foreach time $times value $values {
        if {$time > $edge && $time <= $stop} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$stop > [lindex $times end]} {
        fail "the waveform ends at [lindex $times end], before $stop"
    }
    expr {max($before - $low, $high - $before) * 1000.0}
}

# error of the model against the transistors in percent, worst case first
proc worst_error {pairs} {
    if {[llength $pairs] == 0} {
        fail "no undershoot pairs to compare"
    }
    set worst {}
    foreach pair $pairs {
        lassign $pair case model transistors
        if {![string is double -strict $model] || ![string is double -strict $transistors]
                || $transistors <= 0.0} {
            fail "case $case: no usable undershoot pair ($model, $transistors)"
        }
        set error [expr {abs($model - $transistors) / double($transistors) * 100.0}]
        if {$worst eq {} || $error > [lindex $worst 0]} {
            set worst [list $error $case]
        }
    }
    return $worst
}

# decks

# A plain deck from the corner's header and netlist, the bench's own copies of the cells
# dropped. Includes named in skip are left out, and the lines in after go last.
proc plain_deck {deck_path header_path netlist_path skip after} {
    set parts [deck_parts $deck_path $header_path $netlist_path $skip]
    join [concat [list "Model fit: [dict get $parts title]"] [dict get $parts header] \
        [dict get $parts netlist] [dict get $parts bench] [dict get $parts overrides] $after] \n
}

proc control {saves file} {
    list ".save [join $saves]" ".control" "set num_threads=1" "set numdgt=12" \
        "set wr_singlescale" "set wr_vecnames" "run" "wrdata $file [join $saves]" ".endc" ".end"
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc seconds_since {start} {
    expr {([clock milliseconds] - $start) / 1000.0}
}

# loop gain with the loop broken at vsense, the operating point's nodes and the supply
# current kept from the start run
proc loop_case {folder deck load header netlist} {
    file mkdir $folder
    set paths [list $deck ldo_top vsense {xcore xfb} $header $netlist]
    set extra [list ".param iload=$load esr=0.005"]
    set nodesets [start_nodesets $folder [build_deck {*}$paths {} $extra] settle 1e-3]
    set start [read_columns [file join $folder tian_start.txt]]
    lassign [run_ngspice $folder [build_deck {*}$paths $nodesets $extra]] voltage_rows current_rows
    set result [margins {*}[loop_gain $voltage_rows $current_rows]]

    set times [column $start {^time$}]
    set vout [column $start {^xdut\.?vout$|^vout$}]
    set supply [column $start {^i\(vsupply\)$|^vsupply#branch$}]
    set half [expr {([lindex $times end] - [lindex $times 0]) / 2.0}]
    set from [lindex $times 0]
    set to [lindex $times end]
    set early [window_average $times $vout $from [expr {$from + $half}]]
    set late [window_average $times $vout [expr {$from + $half}] $to]
    set level [window_average $times $vout $from $to]
    set current [expr {$level / (1.2 / $load)}]
    dict set result iq [expr {-[window_average $times $supply $from $to] - $current
        - 1e-6 * ($late - $early) / $half}]
    dict set result load $current
    dict set result vout [lindex $vout end]
    dict set result x [lindex [column $start {^xdut\.xcore\.x$}] end]
    dict set result gate [lindex [column $start {^xdut\.gate$}] end]
    return $result
}

# a net of the detector by its extracted name, or by its schematic one
proc detector_node {netlist name} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {[regexp "\\mxspike_$name\\M" $text]} {
        return xdut.xcore.xspike_$name
    }
    return xdut.xcore.xspike.$name
}

# fits

proc thermal_voltage {temperature} {
    expr {8.617333e-5 * ($temperature + 273.15)}
}

proc ekv {vsg is vt slope} {
    set u [expr {($vsg - $vt) / $slope}]
    if {$u > 40.0} {
        return [expr {$is * $u * $u}]
    }
    expr {$is * log(1.0 + exp($u)) ** 2}
}

proc ekv_gm {vsg is vt slope} {
    set u [expr {($vsg - $vt) / $slope}]
    if {$u > 40.0} {
        return [expr {2.0 * $is * $u / $slope}]
    }
    expr {2.0 * $is * log(1.0 + exp($u)) / (1.0 + exp(-$u)) / $slope}
}

# EKV curve through points {vsg current}, least squares in log of the current
proc fit_pass {points thermal} {
    if {[llength $points] < 3} {
        fail "the pass device fit needs three points, it has [llength $points]"
    }
    set best {}
    for {set step 0} {$step <= 440} {incr step} {
        set vt [expr {0.1 + 0.0025 * $step}]
        for {set factor 0} {$factor <= 100} {incr factor} {
            set slope [expr {2.0 * (1.0 + 0.02 * $factor) * $thermal}]
            set offsets {}
            foreach point $points {
                lassign $point vsg current
                set shape [ekv $vsg 1.0 $vt $slope]
                if {$shape <= 0.0} {
                    set offsets {}
                    break
                }
                lappend offsets [expr {log($current) - log($shape)}]
            }
            if {$offsets eq {}} {
                continue
            }
            set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
            set residual 0.0
            foreach offset $offsets {
                set residual [expr {$residual + ($offset - $mean) ** 2}]
            }
            if {$best eq {} || $residual < [lindex $best 0]} {
                set best [list $residual [expr {exp($mean)}] $vt $slope]
            }
        }
    }
    lassign $best residual is vt slope
    dict create is $is vt $vt slope $slope \
        rms_pct [expr {(exp(sqrt($residual / [llength $points])) - 1.0) * 100.0}]
}

proc loop_parameter {light full load full_load} {
    set share [expr {log(max($load, 50e-6) / 50e-6) / log($full_load / 50e-6)}]
    set share [expr {min($share, 1.0)}]
    expr {$light * ($full / $light) ** $share}
}

# the model's loop gain at one frequency, as a complex pair
proc model_gain {frequency ax fx gm load parameters} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $frequency}]
    set omega_x [expr {2.0 * $pi * $fx}]
    set restore [expr {$omega * [dict get $parameters tau_restore]}]
    set detector [cmul [list [dict get $parameters kdet] 0.0] \
        [cdiv [list 0.0 $restore] [list 1.0 $restore]]]
    set detector [cdiv $detector [list 1.0 [expr {$omega * [dict get $parameters tau_det]}]]]
    set detector [cdiv $detector [list 1.0 [expr {$omega * [dict get $parameters tau_pull]}]]]
    set fast_path [cadd [list [dict get $parameters kcc] 0.0] $detector]
    set amplifier [cdiv [cadd [list [expr {$ax * $omega_x}] 0.0] [cmul [list 0.0 $omega] $fast_path]] \
        [list $omega_x $omega]]
    set buffer [cdiv {1.0 0.0} [list 1.0 [expr {$omega * [dict get $parameters tau_buffer]}]]]
    set capacitor [cadd [cdiv {1.0 0.0} [list 0.0 [expr {$omega * 1e-6}]]] \
        [list [dict get $parameters esr] [expr {$omega * 0.5e-9}]]]
    set admittance [cadd [list [expr {1.0 / (1.2 / $load) + 1.0 / 600e3}] 0.0] \
        [cdiv {1.0 0.0} $capacitor]]
    cmul [cmul $amplifier $buffer] [cdiv [list $gm 0.0] $admittance]
}

proc magnitude {pair} {
    expr {hypot([lindex $pair 0], [lindex $pair 1])}
}

# DC gain, pole and Cc gain of the amplifier that give the measured gain at the lowest
# frequency and the measured crossover and phase margin. The gain at the lowest
# frequency is nearly proportional to the DC gain, so three scalings find it.
proc fit_loop {loop gm parameters} {
    set load [dict get $loop load]
    set low_frequency [lindex [dict get $loop bode] 0 0]
    set target [expr {10.0 ** ([dict get $loop gain_db] / 20.0)}]
    set ugf [dict get $loop ugf_hz]
    set margin [dict get $loop pm_deg]
    set degrees [expr {180.0 / acos(-1.0)}]

    set best {}
    for {set kstep 0} {$kstep <= 40} {incr kstep} {
        set kcc [expr {$kstep == 0 ? 0.0 : 0.1 * 1000.0 ** (($kstep - 1) / 39.0)}]
        dict set parameters kcc $kcc
        for {set step 0} {$step <= 240} {incr step} {
            set fx [expr {10.0 ** (0.025 * $step)}]
            set ax 1000.0
            for {set iteration 0} {$iteration < 3} {incr iteration} {
                set ax [expr {$ax * $target
                    / [magnitude [model_gain $low_frequency $ax $fx $gm $load $parameters]]}]
            }
            lassign [model_gain $ugf $ax $fx $gm $load $parameters] re im
            set phase [expr {atan2($im, $re) * $degrees}]
            if {$phase > 90.0} {
                set phase [expr {$phase - 360.0}]
            }
            set size [expr {log(hypot($re, $im))}]
            set miss [expr {$size ** 2 + ((180.0 + $phase - $margin) / 20.0) ** 2}]
            if {$best eq {} || $miss < [lindex $best 0]} {
                set best [list $miss $ax $fx $kcc $size [expr {180.0 + $phase}]]
            }
        }
    }
    lassign $best miss ax fx kcc size model_margin
    dict create ax $ax fx $fx kcc $kcc miss_pct [expr {(exp(abs($size)) - 1.0) * 100.0}] \
        pm_deg $model_margin
}

# one pole on a sampled input, exact for an input that is linear between samples
proc one_pole {times values tau} {
    set output [list [lindex $values 0]]
    set level [lindex $values 0]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            u0 [lrange $values 0 end-1] u1 [lrange $values 1 end] {
        set rate [expr {($u1 - $u0) / ($t1 - $t0)}]
        set decay [expr {exp(-($t1 - $t0) / $tau)}]
        set level [expr {$u1 - $rate * $tau + ($level - $u0 + $rate * $tau) * $decay}]
        lappend output $level
    }
    return $output
}

# Detector from the ramp. The stage's output is an inverted copy of the fall of vs, gain
# times larger, through one pole. Its pull on x is linear, since Cd and Cn carry currents
# in proportion to the rate of that output, so x moves by kdet times the rate of what the
# stage sees of vs, through one lag for the cascode and the mirror. The rate of x is
# fitted as that plus kcc times the rate of vs (Cc), with the amplifier's own share taken
# out. Samples where x has run down to its floor are left out.
proc fit_detector {table spike start ramp slope integrator} {
    set times [column $table {^time$}]
    set vs [column $table {^v\(vsense\)$|^vsense$}]
    set x [column $table {^v\(xdut\.xcore\.x\)$|^xdut\.xcore\.x$}]
    set gate [column $table "^v\\([string map {. \\.} $spike]\\)\$|^[string map {. \\.} $spike]\$"]
    lassign $integrator ax omega_x

    set step 4e-9
    set count [expr {int(round(1.5 * $ramp / $step))}]
    set x0 [value_at $times $x $start]
    set vs0 [value_at $times $vs $start]
    set g0 [value_at $times $gate $start]
    set instants {}
    set drops {}
    set samples {}
    set peak 0.0
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$start + $index * $step}]
        set level [value_at $times $x $time]
        set swing [expr {[value_at $times $gate $time] - $g0}]
        set early [expr {$time - $step / 2.0}]
        set late [expr {$time + $step / 2.0}]
        set rate [expr {([value_at $times $x $late] - [value_at $times $x $early]) / $step}]
        set vs_rate [expr {([value_at $times $vs $late] - [value_at $times $vs $early]) / $step}]
        set change [expr {[value_at $times $vs $time] - $vs0}]
        set own [expr {$omega_x * ($ax * $change - ($level - $x0))}]
        lappend instants $time
        lappend drops $change
        lappend samples [list $swing $vs_rate [expr {$rate - $own}] [expr {$level > 0.45}]]
        set peak [expr {max($peak, abs($swing))}]
    }
    if {$peak < 0.01} {
        return [fit_without_detector $samples $slope $peak]
    }

    # gain and pole of the stage, least squares over the ramp and the settling after it
    set fit {}
    for {set index 0} {$index <= 160} {incr index} {
        set trial [expr {5e-9 * 80.0 ** ($index / 160.0)}]
        set seen [one_pole $instants $drops $trial]
        set product 0.0
        set square 0.0
        foreach view $seen sample $samples {
            set swing [lindex $sample 0]
            set product [expr {$product + $view * $swing}]
            set square [expr {$square + $view * $view}]
        }
        if {$square <= 0.0} {
            fail "vs does not move on the detector's ramp"
        }
        set gain [expr {-$product / $square}]
        set residual 0.0
        foreach view $seen sample $samples {
            set residual [expr {$residual + ([lindex $sample 0] + $gain * $view) ** 2}]
        }
        if {$fit eq {} || $residual < [lindex $fit 0]} {
            set fit [list $residual $gain $trial $seen]
        }
    }
    lassign $fit residual gain tau seen
    if {$gain <= 0.0} {
        fail "the detector's output follows vs instead of inverting it (gain [format %.3g $gain])"
    }

    # rate of x = kcc rate of vs + kdet rate of the stage's view, lagged
    set best {}
    foreach lag {4e-9 10e-9 20e-9 30e-9 40e-9 50e-9 60e-9 80e-9 100e-9 130e-9 160e-9 200e-9 250e-9 300e-9} {
        set weight [expr {1.0 - exp(-$step / $lag)}]
        set lagged 0.0
        set rows {}
        foreach view $seen drop $drops sample $samples {
            lassign $sample swing vs_rate rate valid
            set lagged [expr {$lagged + $weight * (($drop - $view) / $tau - $lagged)}]
            if {$valid} {
                lappend rows [list $vs_rate $lagged $rate]
            }
        }
        set result [least_squares $rows]
        if {$result eq {}} {
            continue
        }
        lassign $result kcc kdet residual
        if {$kdet <= 0.0} {
            continue
        }
        if {$best eq {} || $residual < [lindex $best 0]} {
            set largest 0.0
            foreach row $rows {
                set largest [expr {max($largest, abs($kdet * [lindex $row 1]))}]
            }
            set best [list $residual $kdet $kcc $lag [llength $rows] $largest]
        }
    }
    if {$best eq {}} {
        fail "no linear pull fits the detector's effect on x"
    }
    lassign $best residual kdet kcc lag used largest
    dict create gain_det $gain tau_det $tau kdet $kdet kcc $kcc tau_pull $lag \
        pull_peak $largest rms [expr {sqrt($residual / $used)}] swing_peak $peak gate_rest $g0
}

# An output that moves less than 10 mV, against some 300 mV in a working detector, has
# nothing to fit, so the detector is left out and only the Cc share is kept.
proc fit_without_detector {samples slope peak} {
    set total 0.0
    set count 0
    foreach sample $samples {
        lassign $sample swing vs_rate rate valid
        if {$valid && $vs_rate < -0.5 * $slope} {
            set total [expr {$total + $rate / $vs_rate}]
            incr count
        }
    }
    if {$count == 0} {
        fail "no sample of the ramp is left to fit"
    }
    dict create gain_det 0.0 tau_det 50e-9 kdet 0.0 kcc [expr {max(0.0, $total / $count)}] \
        tau_pull 50e-9 pull_peak 0.0 rms 0.0 swing_peak $peak gate_rest 0.0
}

# y as a sum of the columns before it, by least squares over rows {u v ... y}; a
# coefficient that comes out negative is held at 0 and the rest fitted again. Returns the
# coefficients and the residual, or nothing when the rows can't decide.
proc least_squares {rows} {
    set size [expr {[llength [lindex $rows 0]] - 1}]
    set free [lrepeat $size 1]
    while {1} {
        set columns {}
        for {set index 0} {$index < $size} {incr index} {
            if {[lindex $free $index]} {
                lappend columns $index
            }
        }
        if {$columns eq {}} {
            return {}
        }
        set solution [normal_equations $rows $columns]
        if {$solution eq {}} {
            return {}
        }
        set negative {}
        foreach index $columns value $solution {
            if {$value < 0.0} {
                lappend negative $index
            }
        }
        if {$negative eq {}} {
            break
        }
        foreach index $negative {
            lset free $index 0
        }
    }
    set coefficients [lrepeat $size 0.0]
    foreach index $columns value $solution {
        lset coefficients $index $value
    }
    set residual 0.0
    foreach row $rows {
        set estimate 0.0
        foreach coefficient $coefficients value [lrange $row 0 end-1] {
            set estimate [expr {$estimate + $coefficient * $value}]
        }
        set residual [expr {$residual + ([lindex $row end] - $estimate) ** 2}]
    }
    concat $coefficients [list $residual]
}

# solve the normal equations for the chosen columns by elimination with pivoting
proc normal_equations {rows columns} {
    set count [llength $columns]
    set matrix {}
    foreach first $columns {
        set line {}
        foreach second [concat $columns end] {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $first] * [lindex $row $second]}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    set scale 0.0
    for {set index 0} {$index < $count} {incr index} {
        set scale [expr {max($scale, abs([lindex $matrix $index $index]))}]
    }
    if {$scale <= 0.0} {
        return {}
    }
    for {set pivot 0} {$pivot < $count} {incr pivot} {
        set best $pivot
        for {set index $pivot} {$index < $count} {incr index} {
            if {abs([lindex $matrix $index $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $index
            }
        }
        if {abs([lindex $matrix $best $pivot]) <= 1e-12 * $scale} {
            return {}
        }
        set line [lindex $matrix $best]
        lset matrix $best [lindex $matrix $pivot]
        lset matrix $pivot $line
        for {set index 0} {$index < $count} {incr index} {
            if {$index == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $index $pivot] / [lindex $line $pivot]}]
            set other [lindex $matrix $index]
            lset matrix $index [lmap value $other top $line {expr {$value - $factor * $top}}]
        }
    }
    set solution {}
    for {set index 0} {$index < $count} {incr index} {
        lappend solution [expr {[lindex $matrix $index end] / [lindex $matrix $index $index]}]
    }
    return $solution
}

# the model in Icarus

proc model_bench {folder parameters vdd esr edge stop} {
    set assignments {}
    dict for {name value} $parameters {
        lappend assignments [format "        .%s(%.9g)" $name $value]
    }
    lappend assignments [format "        .esr(%.9g)" $esr]
    set text [string map [list @PARAMETERS@ [join $assignments ",\n"] @VDD@ $vdd \
        @EDGE@ [format %.0f [expr {$edge * 1e9}]] @STOP@ [format %.0f [expr {$stop * 1e9}]] \
        @FROM@ [format %.0f [expr {($edge - 20e-6) * 1e9}]]] {`timescale 1ns/1ps
module model_step;
    real vdd = @VDD@;
    real vref = 0.6;
    real iload = 0.0;
    logic en = 1'b0;
    logic [1:0] hi = 2'b11;
    real vout;
    integer file;

    ldo_model #(
@PARAMETERS@
    ) dut (.vdd(vdd), .vref(vref), .iload(iload), .en(en), .hi(hi), .vout(vout));

    // the load step of tran_hi: 0.5 mA from enable, 50 mA in 100 ns at the edge
    initial begin
        file = $fopen("model_step.txt", "w");
        #30000 en = 1'b1;
        repeat (1000) #1 iload = iload + 0.5e-6;
        #(@EDGE@ - 31000);
        repeat (100) #1 iload = iload + 49.5e-3 / 100.0;
    end

    always #1 if ($realtime >= @FROM@) $fdisplay(file, "%.4e %.9f", $realtime * 1e-9, vout);

    initial begin
        #(@STOP@);
        $fclose(file);
        $finish;
    end
endmodule}]
    file mkdir $folder
    write_text [file join $folder model_step_tb.sv] $text
    set here [pwd]
    cd $folder
    set status [catch {
        exec iverilog -g2012 -o model_step model_step_tb.sv [file join $::root models ldo_model.sv] 2>@1
        exec vvp -n model_step > vvp.log 2>@1
    } message]
    cd $here
    if {$status} {
        fail "Icarus failed in $folder: $message"
    }
    read_columns [file join $folder model_step.txt] {time vout}
}

proc parameters_drop {name key} {
    upvar 1 $name parameters
    set parameters [dict remove $parameters $key]
}

proc write_wave {path times values from} {
    set channel [open $path w]
    puts $channel "# time_s vout_v"
    foreach time $times value $values {
        if {$time >= $from} {
            puts $channel [format "%.6e %.6f" $time $value]
        }
    }
    close $channel
}

proc main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set vdd $::env(SIGNOFF_VDD)
    set thermal [thermal_voltage $::env(SIGNOFF_TEMP)]
    set benches [file join $::root benches]
    set edge 300e-6
    set stop 320e-6

    # loop gain at both ends of each range
    set loops [dict create]
    foreach {name deck load} [list hi_light stab_hi.sp 50e-6 hi_full stab_hi.sp 50e-3 \
            lo_light stab_lo.sp 50e-6 lo_full stab_lo.sp 5e-3] {
        set start [clock milliseconds]
        set result [loop_case [file join $folder loop_$name] [file join $benches $deck] $load \
            $header $netlist]
        dict set loops $name $result
        puts [format "loop %s: gain %.2f dB, crossover %.4g Hz, margin %.1f deg, x %.4f V, gate %.4f V, supply %.2f uA (%.1f s)" \
            $name [dict get $result gain_db] [dict get $result ugf_hz] [dict get $result pm_deg] \
            [dict get $result x] [dict get $result gate] [expr {[dict get $result iq] * 1e6}] \
            [seconds_since $start]]
    }

    # detector ramp with the loop broken
    set start [clock milliseconds]
    set spike [detector_node $netlist spike_gate]
    set blank [detector_node $netlist blank]
    set detector_folder [file join $folder detector]
    file mkdir $detector_folder
    set saves [list v(vsense) v(xdut.xcore.x) v($spike) v(xdut.gate) v(vout) v(en) v(xdut.ramp) \
        v($blank)]
    simulate $detector_folder detector [plain_deck [file join $benches model_detector.sp] \
        $header $netlist {} [control $saves detector.txt]]
    set ramp [read_columns [file join $detector_folder detector.txt]]
    set t_break 200e-6
    set rest_x [value_at [column $ramp {^time$}] [column $ramp {xcore\.x\)?$}] $t_break]
    set rest_gate [value_at [column $ramp {^time$}] [column $ramp {xdut\.gate\)?$}] $t_break]
    set rest_vout [value_at [column $ramp {^time$}] [column $ramp {^v\(vout\)$|^vout$}] $t_break]
    puts [format "detector run: x %.4f V, gate %.4f V at 0.5 mA (%.1f s)" $rest_x $rest_gate \
        [seconds_since $start]]
    set times [column $ramp {^time$}]
    set soft_start [fit_ramp $times [column $ramp {^v\(en\)$|^en$}] \
        [column $ramp {xdut\.ramp\)?$}] [column $ramp {blank\)?$}]]
    puts [format "soft start: detector released at %.3f V of ramp, %.2f us after enable, %.4g V/s" \
        [dict get $soft_start ramp_release] [expr {[dict get $soft_start release_after] * 1e6}] \
        [dict get $soft_start ramp_rate]]

    # pass device and buffer
    set points [list [list [expr {$vdd - $rest_gate}] [expr {0.5e-3 + $rest_vout / 600e3}]]]
    set offsets [list [expr {$rest_gate - $rest_x}]]
    dict for {name loop} $loops {
        lappend points [list [expr {$vdd - [dict get $loop gate]}] \
            [expr {[dict get $loop load] + [dict get $loop vout] / 600e3}]]
        lappend offsets [expr {[dict get $loop gate] - [dict get $loop x]}]
    }
    set pass [fit_pass $points $thermal]
    set parameters [dict create is_pass [dict get $pass is] vt_pass [dict get $pass vt] \
        slope_pass [dict get $pass slope] \
        v_buffer [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}] \
        tau_buffer 10e-9 x_center $rest_x esr 0.005 \
        ramp_rate [dict get $soft_start ramp_rate] ramp_release [dict get $soft_start ramp_release]]
    puts [format "pass fit: is %.4g A, vt %.4f V, 2nUt %.4f V, rms error %.1f %%" \
        [dict get $pass is] [dict get $pass vt] [dict get $pass slope] [dict get $pass rms_pct]]

    # detector and amplifier, each fit taking the other's last values
    foreach {name value} {kdet 0.0 tau_det 50e-9 tau_pull 50e-9 tau_restore 1e-3 kcc 0.0} {
        dict set parameters $name $value
    }
    set integrator {0.0 0.0}
    set pi [expr {acos(-1.0)}]
    for {set round 0} {$round < 3} {incr round} {
        set detector [fit_detector $ramp $spike [expr {$t_break + 1e-6}] 400e-9 49.5e3 $integrator]
        foreach name {kdet tau_det tau_pull} {
            dict set parameters $name [dict get $detector $name]
        }
        # The ramp runs at the load step's slope and the pull stays linear on it, so the
        # limit is not reached there. It is set half again above the fastest pull seen.
        dict set parameters slew_det [expr {max(1.5 * [dict get $detector pull_peak], 1.0)}]
        set gain [dict get $detector gain_det]
        set rest [dict get $detector gate_rest]
        if {$gain > 0.0} {
            dict set parameters range_rise [expr {$rest / $gain}]
            dict set parameters range_fall [expr {($vdd - $rest) / $gain}]
        } else {
            dict set parameters range_rise 0.0
            dict set parameters range_fall 0.0
        }
        dict set parameters slew_cc [expr {max([dict get $detector kcc], 0.1) * 49.5e3}]
        set fits [dict create]
        dict for {name loop} $loops {
            set vsg [expr {$vdd - [dict get $loop gate]}]
            set gm [ekv_gm $vsg [dict get $pass is] [dict get $pass vt] [dict get $pass slope]]
            dict set fits $name [fit_loop $loop $gm $parameters]
            foreach key {ax fx kcc} {
                dict set parameters ${key}_$name [dict get $fits $name $key]
            }
        }
        set ax [loop_parameter [dict get $parameters ax_hi_light] [dict get $parameters ax_hi_full] 0.5e-3 50e-3]
        set fx [loop_parameter [dict get $parameters fx_hi_light] [dict get $parameters fx_hi_full] 0.5e-3 50e-3]
        set integrator [list $ax [expr {2.0 * $pi * $fx}]]
    }
    parameters_drop parameters kcc
    puts [format "detector fit: output swing %.1f mV at rest %.4f V, gain %.2f, tau %.4g s, kdet %.3f, lag %.3g s, Cc share on the ramp %.3f, peak pull %.4g V/s, rms %.3g V/s" \
        [expr {[dict get $detector swing_peak] * 1e3}] [dict get $detector gate_rest] \
        [dict get $detector gain_det] [dict get $detector tau_det] [dict get $detector kdet] \
        [dict get $detector tau_pull] [dict get $detector kcc] [dict get $detector pull_peak] \
        [dict get $detector rms]]
    puts [format "detector range: %.2f mV of rise and %.1f mV of fall at vout, pull limit %.4g V/s" \
        [expr {[dict get $parameters range_rise] * 1e3}] [expr {[dict get $parameters range_fall] * 1e3}] \
        [dict get $parameters slew_det]]
    dict for {name fit} $fits {
        puts [format "amplifier fit %s: ax %.1f, fx %.4g Hz, kcc %.3f, crossover missed by %.1f %%, margin %.1f deg against %.1f" \
            $name [dict get $fit ax] [dict get $fit fx] [dict get $fit kcc] [dict get $fit miss_pct] \
            [dict get $fit pm_deg] [dict get $loops $name pm_deg]]
    }
    dict set parameters iq_hi [dict get $loops hi_light iq]
    dict set parameters iq_lo [dict get $loops lo_light iq]
    puts [format "quiescent current: high range %.2f uA, low range %.2f uA" \
        [expr {[dict get $parameters iq_hi] * 1e6}] [expr {[dict get $parameters iq_lo] * 1e6}]]

    set channel [open [file join $folder model_parameters.txt] w]
    dict for {name value} $parameters {
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel

    # the step on the model and on the transistors
    set pairs {}
    set own {}
    foreach esr {0.005 0.05} {
        set start [clock milliseconds]
        set model [model_bench [file join $folder model_esr_$esr] [dict remove $parameters esr] \
            $vdd $esr $edge $stop]
        set model_time [seconds_since $start]
        set start [clock milliseconds]
        set step_folder [file join $folder transistor_esr_$esr]
        file mkdir $step_folder
        simulate $step_folder step [plain_deck [file join $benches tran_hi.sp] $header $netlist \
            {step.inc} [concat [list ".param esr=$esr t_end=$stop"] [control {v(vout)} step.txt]]]
        set transistors [read_columns [file join $step_folder step.txt]]
        set transistor_time [seconds_since $start]

        set model_times [dict get $model time]
        set model_vout [dict get $model vout]
        set times [column $transistors {^time$}]
        set vout [column $transistors {^v\(vout\)$|^vout$}]
        write_wave [file join $folder model_step_esr_$esr.txt] $model_times $model_vout 0.0
        write_wave [file join $folder transistor_step_esr_$esr.txt] $times $vout [expr {$edge - 20e-6}]
        set model_mv [undershoot_mv $model_times $model_vout $edge $stop]
        set transistor_mv [undershoot_mv $times $vout $edge $stop]
        lappend pairs [list $esr $model_mv $transistor_mv]
        lappend own $model_mv
        puts [format "step esr %s: model %.3f mV, transistors %.3f mV (model %.1f s, transistors %.1f s)" \
            $esr $model_mv $transistor_mv $model_time $transistor_time]
    }
    lassign [worst_error $pairs] error case
    puts [format "undershoot_error_pct = %.3f" $error]
    puts [format "undershoot_mv = %.3f" [tcl::mathfunc::max {*}$own]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set started [clock milliseconds]
    if {[catch {main} message]} {
        puts stderr "model: $message"
        exit 1
    }
    puts [format "model bench took %.1f s" [seconds_since $started]]
}
