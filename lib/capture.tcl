# Constraint runs: the captures of a setup or hold run, each after its own
# state-setting clock cycle, and the reading of their waveform. Offsets
# count so that a larger one gives the data more margin: setup is clock
# 50 % minus data 50 %, hold is data 50 % minus clock 50 %.

package require allcorner::deck
package require allcorner::receiver
package require allcorner::kit
package provide allcorner::capture 1.0

namespace eval capture {
    # Output level that counts as reached, as a share of the supply
    variable level_share 0.10
    # The flatness run of a reference sits this much further out (ps)
    variable flat_shift 100.0
    # Stimulus (ps). The capture's low clock phase is the ample-margin
    # distance: both half ramps plus phase_margin.
    variable phase_margin 150.0
    variable settle 120.0
    variable window 150.0
    variable state_high 60.0
    variable data_lead 50.0
    variable edge_gap 20.0
    variable start 40.0
}

# Data levels of a capture (1 or 0): the new level the data edge goes to,
# the value that must be stored, and the prior value the state-setting
# cycle stores, which is its opposite
proc capture::levels {kind edge} {
    set new [expr {$edge eq "rise"}]
    switch -- $kind {
        setup {set stored $new}
        hold {set stored [expr {!$new}]}
        default {error "constraint: no kind $kind"}
    }
    return [dict create new $new stored $stored prior [expr {!$stored}]]
}

# Whether the output pin shows the stored data inverted, from the ff group
# and the output's function: {PIN INVERTED}
proc capture::output {skeleton} {
    set roles [kit::flop_roles $skeleton]
    return [list [dict get $roles output] [dict get $roles inverted]]
}

# The smallest load of the kit's delay index: every constraint run,
# reference and sweep uses it
proc capture::load {skeleton} {
    return [lindex [receiver::output_loads $skeleton] 0]
}

# Offsets that place the data edge on the print-step grid: BASE + k * step
proc capture::offset_base {clock_ramp data_ramp} {
    set half [expr {($clock_ramp - $data_ramp) / 2.0}]
    return [expr {$half - [deck::grid $half]}]
}

proc capture::offset {base steps} {
    return [expr {$base + $steps * $deck::step}]
}

proc capture::steps {base offset} {
    return [expr {round(($offset - $base) / $deck::step)}]
}

# The capture's low clock phase: a setup reference puts the data edge this
# far before the capturing edge, a hold reference this far after it
proc capture::phase {clock_ramp data_ramp} {
    variable phase_margin
    return [deck::grid [expr {$clock_ramp / 2.0 + $data_ramp / 2.0 + $phase_margin}]]
}

# Reference offset and its flatness run, on the offset grid
proc capture::reference_offsets {conventions clock_edge related constrained edge} {
    variable flat_shift
    set clock_ramp [deck::ramp $conventions $related $clock_edge]
    set data_ramp [deck::ramp $conventions $constrained $edge]
    set base [offset_base $clock_ramp $data_ramp]
    set near [offset $base [steps $base [phase $clock_ramp $data_ramp]]]
    return [list $near [offset $base [steps $base [expr {$near + $flat_shift}]]]]
}

# One capture's edges, in ps from the start of the capturing clock ramp:
#   spec  {kind setup|hold edge rise|fall related SLEW constrained SLEW offset PS}
# Clock edges are {start ramp}, data edges {level start ramp}. clock_edge is
# the direction of the capturing edge, and pulse the cell's measured
# settling after a clock edge, which the state-setting pulse must outlast.
proc capture::capture_plan {conventions clock_edge fast_slew spec factor pulse} {
    variable settle
    variable window
    variable state_high
    variable data_lead
    variable edge_gap
    foreach key {kind edge related constrained offset} {
        if {![dict exists $spec $key]} {
            error "constraint: capture has no $key"
        }
        set $key [dict get $spec $key]
    }
    set levels [levels $kind $edge]
    set fast [deck::ramp $conventions $fast_slew $clock_edge]
    set clock_ramp [deck::ramp $conventions $related $clock_edge]
    set data_ramp [deck::ramp $conventions $constrained $edge]
    set middle [expr {$clock_ramp / 2.0}]
    set phase [phase $clock_ramp $data_ramp]

    # Data edges of the capture
    set fall_start [deck::grid [expr {$middle - $phase - $fast / 2.0}]]
    if {$kind eq "setup"} {
        set data_start [expr {$middle - $offset - $data_ramp / 2.0}]
        set data [list [list [dict get $levels new] $data_start $data_ramp]]
    } else {
        set data_start [expr {$middle + $offset - $data_ramp / 2.0}]
        set old_start [expr {min($fall_start, [deck::grid [expr {$data_start - $fast - $edge_gap}]])}]
        set data [list [list [dict get $levels stored] $old_start $fast] \
            [list [dict get $levels new] $data_start $data_ramp]]
    }
    deck::ps $data_start

    # The state-setting cycle ends before the capture's first ramp, where
    # the output is read
    set first [expr {min(0.0, [lindex $data 0 1])}]
    set read [expr {$first - 1.0}]
    set high [expr {max($state_high, $pulse)}]
    set rise_middle [expr {min($middle - $phase - $high, $read - $factor * $settle)}]
    set rise_start [deck::grid [expr {$rise_middle - $fast / 2.0}]]
    set data_end [expr {max([lindex $data end 1] + [lindex $data end 2], [lindex $data 0 1] + [lindex $data 0 2])}]
    set window_end [deck::grid [expr {max($clock_ramp + $factor * $window, $data_end + $edge_gap)}]]
    return [dict create levels $levels fast $fast phase $phase \
        state [list [list $rise_start $fast] [list $fall_start $fast]] \
        clock [list 0.0 $clock_ramp] data $data \
        data_start $data_start data_ramp $data_ramp read $read window_end $window_end \
        lead [expr {$rise_start - $data_lead - $fast}]]
}

# Stimulus of one run of one or more captures, each after its own
# state-setting cycle: {times TIMES tstop T captures {CAPTURE ...}} where
# each capture gives its clock, data, read and window times and the
# output's prior and stored levels in V
proc capture::stimulus {conventions skeleton vdd fast_slew specs factor pulse} {
    variable start
    variable edge_gap
    variable state_high
    set roles [kit::flop_roles $skeleton]
    set pin [dict get $roles output]
    set inverted [dict get $roles inverted]
    set clock_edge [dict get $roles edge]
    set clock_edges {}
    set data_edges {}
    set clock_level 0
    set data_level 0
    set free $start
    set captures {}
    foreach spec $specs {
        set plan [capture_plan $conventions $clock_edge $fast_slew $spec $factor $pulse]
        set levels [dict get $plan levels]
        set fast [dict get $plan fast]

        # Edges relative to the capturing clock ramp
        set clock {}
        set data {}
        lassign [dict get $plan state] rise fall
        if {$clock_level} {
            lappend clock [list [deck::grid [expr {[lindex $rise 0] - $fast - $state_high}]] $fast]
        }
        lappend clock $rise $fall [dict get $plan clock]
        if {$data_level != [dict get $levels prior]} {
            lappend data [list [dict get $levels prior] [dict get $plan lead] $fast]
        }
        lappend data {*}[dict get $plan data]
        set earliest [lindex $clock 0 0]
        if {[llength $data]} {
            set earliest [expr {min($earliest, [lindex $data 0 1])}]
        }
        set shift [expr {ceil(($free - $earliest) / $deck::step - 1e-6) * $deck::step}]

        foreach edge $clock {
            lassign $edge at ramp
            lappend clock_edges [list [expr {$at + $shift}] $ramp]
        }
        foreach edge $data {
            lassign $edge level at ramp
            if {$level == $data_level} {
                error "constraint: data edge to $level follows a data level of $level"
            }
            set data_level $level
            lappend data_edges [list [expr {$at + $shift}] $ramp]
        }
        set clock_level 1
        set prior [expr {[dict get $levels prior] ^ $inverted}]
        set stored [expr {[dict get $levels stored] ^ $inverted}]
        lappend captures [dict create output $pin clock_edge $clock_edge \
            clock_start $shift clock_ramp [lindex [dict get $plan clock] 1] \
            data_start [expr {[dict get $plan data_start] + $shift}] data_ramp [dict get $plan data_ramp] \
            data_edge [expr {[dict get $levels new] ? "rise" : "fall"}] \
            read [expr {[dict get $plan read] + $shift}] window_end [expr {[dict get $plan window_end] + $shift}] \
            prior [expr {$prior * $vdd}] stored [expr {$stored * $vdd}] \
            edge [expr {$stored ? "rise" : "fall"}]]
        set free [expr {[dict get $plan window_end] + $shift + $edge_gap}]
    }
    set times [dict create]
    set number 0
    foreach edge $clock_edges {
        dict set times c[incr number] $edge
    }
    set number 0
    foreach edge $data_edges {
        dict set times d[incr number] $edge
    }
    return [dict create times $times tstop [expr {[dict get [lindex $captures end] window_end] + 1.0}] \
        captures $captures]
}

# One run: its captures in a transient of its own
proc capture::point {context id specs factor tmax} {
    set conventions [dict get $context conventions]
    set skeleton [dict get $context skeleton]
    set vdd [dict get $context corner vdd]
    set fast [lindex [receiver::pin_slews $skeleton [dict get $context roles clock]] 0]
    set stimulus [stimulus $conventions $skeleton $vdd $fast $specs $factor [receiver::state_pulse $context]]
    set control [deck::stimulus_control $context [dict get $stimulus times] \
        [dict get $stimulus tstop] [load $skeleton] $tmax]
    append control [deck::section $context capture]
    return [dict create id $id specs $specs factor $factor tmax $tmax control $control vdd $vdd \
        sim_ns [expr {[dict get $stimulus tstop] / 1000.0}] captures [dict get $stimulus captures]]
}

proc capture::remake {context point change} {
    return [point $context [dict get $point id] [dict get $point specs] \
        [dict get $change factor] [dict get $change tmax]]
}

# Value of a sampled waveform at time t (ps)
proc capture::value_at {times values t} {
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "time $t ps lies outside the waveform"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First crossing of level in direction rise or fall within [from, to] (ps);
# empty when there is none
proc capture::crossing {times values level direction from to} {
    set index [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    set count [llength $times]
    for {} {$index < $count - 1} {incr index} {
        set t0 [lindex $times $index]
        if {$t0 > $to} {
            break
        }
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        set through [expr {$direction eq "rise" ? $v0 < $level && $v1 >= $level : $v0 > $level && $v1 <= $level}]
        if {$through} {
            set t1 [lindex $times [expr {$index + 1}]]
            set t [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$t >= $from && $t <= $to} {
                return $t
            }
        }
    }
    return {}
}

# Crossings and levels of every capture of a run, in ps and V. The clock and
# data crossings are stimulus and must be found; the output's are recorded
# whether or not they happened.
proc capture::post {point values wave} {
    set vdd [dict get $point vdd]
    set middle [expr {$vdd / 2.0}]
    lassign [spice::read_wave $wave 3] seconds clock data output
    set times [lmap t $seconds {expr {$t * 1e12}}]
    set measured {}
    foreach capture [dict get $point captures] {
        set clock_start [dict get $capture clock_start]
        set clock_end [expr {$clock_start + [dict get $capture clock_ramp]}]
        set clock_at [crossing $times $clock $middle [dict get $capture clock_edge] $clock_start $clock_end]
        set data_start [dict get $capture data_start]
        set data_at [crossing $times $data $middle [dict get $capture data_edge] \
            $data_start [expr {$data_start + [dict get $capture data_ramp]}]]
        if {$clock_at eq "" || $data_at eq ""} {
            error "stimulus: clock or data never crosses 50 % within its ramp"
        }
        set end [dict get $capture window_end]
        lappend measured [dict create clock $clock_at data $data_at \
            read [value_at $times $output [dict get $capture read]] \
            final [value_at $times $output $end] \
            rise [crossing $times $output $middle rise $clock_at $end] \
            fall [crossing $times $output $middle fall $clock_at $end]]
    }
    return $measured
}

# Clock-to-output delay of a reference run on its judged edge. An output
# that has not made that edge by the window's end asks for a longer window.
proc capture::reference_delay {capture measured vdd} {
    variable level_share
    set edge [dict get $capture edge]
    if {abs([dict get $measured read] - [dict get $capture prior]) > $level_share * $vdd} {
        error "prior state: output at [format %.3f [dict get $measured read]] V where the state-setting cycle ends"
    }
    if {[dict get $measured $edge] eq ""
            || abs([dict get $measured final] - [dict get $capture stored]) > $level_share * $vdd} {
        error "unsettled: the reference output makes no settled $edge edge in its window"
    }
    return [expr {[dict get $measured $edge] - [dict get $measured clock]}]
}

# The reference delay and the window factor it needed, which the point's
# search runs take too
proc capture::reference_post {point values wave} {
    set measured [post $point $values $wave]
    return [dict create delay [reference_delay [lindex [dict get $point captures] 0] [lindex $measured 0] \
        [dict get $point vdd]] factor [dict get $point factor]]
}
