# Input pin capacitance and the C1 and C2 receiver model from input-ramp runs

package require allcorner::deck
package provide allcorner::receiver 1.0

namespace eval receiver {
    # Pin voltage at the ends of a window, as a share of the supply
    variable settle_fraction 0.005
    # The current has settled once it stays within this share of the edge's
    # peak current of its value at the window's end. Some D inputs keep a
    # tail that falls off as 1/t for nanoseconds, so charge is counted to
    # that time and not to the window's end, which would make C2 depend on
    # the window.
    variable settle_share 0.01
    # Largest time step of a first run (ps)
    variable tmax 0.5
}

# States of a flop in which each input's edge reaches the first internal
# stage. The data pin is run with the clock low and high (either latch
# open); the clock pin with either value stored and the data equal to it, so
# its capturing edges store nothing new.
proc receiver::flop_states {roles pin} {
    if {$pin eq [dict get $roles data]} {
        return {clk_low clk_high}
    }
    if {$pin eq [dict get $roles clock]} {
        return {stored_0 stored_1}
    }
    error "no input states for pin $pin"
}

# Stimulus of one pin run (ps): state-setting clock edges, then two measured
# ramps on the pin, each in its own window named by its direction. Clock
# edges 1 and 3 capture (see deck::clock_levels), so a state is named by
# the level the clock is left at, not by its count of edges.
proc receiver::flop_stimulus {conventions roles fast_slew pin state slew factor pulse} {
    set clock [dict get $roles clock]
    set fast [deck::ramp $conventions $fast_slew [dict get $roles edge]]
    set settle [deck::grid [expr {$factor * 100.0}]]
    # The state-setting pulse outlasts the cell's measured settling
    set back [expr {80.0 + max(60.0, $pulse)}]

    switch -- [expr {$pin eq $clock ? "clock" : $pin eq [dict get $roles data] ? "data" : ""}]/$state {
        data/clk_low - data/clk_high {
            set level [expr {$state eq "clk_high"}]
            dict set times c1 [list 80.0 $fast]
            if {[deck::clock_level $roles 1] != $level} {
                dict set times c2 [list $back $fast]
            }
            set source vd
        }
        clock/stored_0 {
            dict set times c1 [list 80.0 $fast]
            dict set times c2 [list $back $fast]
            set source vclk
        }
        clock/stored_1 {
            dict set times d1 [list 20.0 $fast]
            dict set times c1 [list 80.0 $fast]
            dict set times c2 [list $back $fast]
            set source vclk
        }
        default {
            error "no stimulus for pin $pin in state $state"
        }
    }

    # The pin's own edges so far set the direction of its first measured ramp
    set prefix [expr {$pin eq $clock ? "c" : "d"}]
    set count [llength [lsearch -all -glob [dict keys $times] $prefix*]]
    set level [expr {$pin eq $clock ? [deck::clock_level $roles $count] : $count % 2}]
    lassign [expr {$level ? {fall rise} : {rise fall}}] first second
    set first_ramp [deck::ramp $conventions $slew $first]
    set second_ramp [deck::ramp $conventions $slew $second]
    set first_start 300.0
    set first_end [expr {$first_start + $first_ramp + $settle}]
    set second_start $first_end
    set second_end [expr {$second_start + $second_ramp + $settle}]
    set tstop [expr {$second_end + 1.0}]
    dict set times $prefix[expr {$count + 1}] [list $first_start $first_ramp]
    dict set times $prefix[expr {$count + 2}] [list $second_start $second_ramp]
    return [dict create times $times tstop $tstop source $source settle $settle \
        windows [dict create $first [list $first_start $first_end] $second [list $second_start $second_end]]]
}

# Levels (0 or 1) at which a state's setting edges leave the cell's other
# inputs: each source's edges alternate from its idle level (low for the
# data, see deck::clock_level for the clock). A receiving cell held at these
# levels is in the state.
proc receiver::held_levels {conventions roles pin state} {
    set stimulus [flop_stimulus $conventions $roles 5 $pin $state 20 1.0 0.0]
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set levels [dict create]
    foreach {prefix other} [list c $clock d $data] {
        if {$other eq $pin} {
            continue
        }
        set count [llength [lsearch -all -glob [dict keys [dict get $stimulus times]] $prefix*]]
        dict set levels $other [expr {$other eq $clock ? [deck::clock_level $roles $count] : $count % 2}]
    }
    return $levels
}

# The measured state-setting pulse of a context (see build::state_pulse)
proc receiver::state_pulse {context} {
    if {![dict exists $context state_pulse]} {
        error "the context of [dict get $context cell] at [dict get $context corner name] has no state-setting pulse"
    }
    return [dict get $context state_pulse]
}

proc receiver::point {context pin state slew factor tmax} {
    set conventions [dict get $context conventions]
    set vdd [dict get $context corner vdd]
    set skeleton [dict get $context skeleton]
    set fast [lindex [pin_slews $skeleton $pin] 0]
    set load [lindex [output_loads $skeleton] 0]
    set stimulus [flop_stimulus $conventions [dict get $context roles] $fast $pin $state $slew $factor \
        [receiver::state_pulse $context]]
    set control [deck::stimulus_control $context [dict get $stimulus times] \
        [dict get $stimulus tstop] $load $tmax]
    dict for {edge window} [dict get $stimulus windows] {
        lassign $window start end
        append control [spice::render [deck::section $context pin] [dict create \
            pin $pin edge $edge start [deck::ps $start] end [deck::ps $end] \
            vmid [expr {$vdd * [dict get $conventions input_threshold_pct_$edge] / 100.0}]]]
    }
    set wave_section [deck::section $context pin_wave]
    append control $wave_section
    return [dict create id [format %s_%s_s%g $pin $state $slew] pin $pin state $state \
        slew $slew factor $factor tmax $tmax control $control vdd $vdd \
        sim_ns [expr {[dict get $stimulus tstop] / 1000.0}] \
        windows [dict get $stimulus windows] settle [dict get $stimulus settle] \
        source [dict get $stimulus source] \
        vmid_rise [expr {$vdd * [dict get $conventions input_threshold_pct_rise] / 100.0}] \
        vmid_fall [expr {$vdd * [dict get $conventions input_threshold_pct_fall] / 100.0}] \
        columns [wave_columns $wave_section]]
}

# The vectors a pin_wave section writes, in order: {i(vclk) v(CLK) ...}
proc receiver::wave_columns {section} {
    if {![regexp {wrdata\s+@wave@\s+([^\n]+)} $section -> names]} {
        error "pin_wave section has no 'wrdata @wave@' line"
    }
    return [regexp -all -inline {\S+} $names]
}

# The input's slew index: the kit's index of the tables that name the pin
# (its constraints) or that it drives (its clock-to-output arcs)
proc receiver::pin_slews {skeleton pin} {
    dict for {name data} [dict get $skeleton pins] {
        foreach arc [dict get $data arcs] {
            set slews {}
            dict for {table info} [dict get $arc tables] {
                if {$name eq $pin && [string match *_constraint $table]} {
                    set slews [dict get $info index_1]
                } elseif {[dict get $arc related_pin] eq $pin && [dict exists $info index_2]} {
                    set slews [dict get $info index_1]
                }
            }
            if {[llength $slews]} {
                return $slews
            }
        }
    }
    error "no slew index for pin $pin"
}

proc receiver::output_loads {skeleton} {
    dict for {name data} [dict get $skeleton pins] {
        if {[dict get $data direction] ne "output"} {
            continue
        }
        foreach arc [dict get $data arcs] {
            dict for {table info} [dict get $arc tables] {
                if {[dict exists $info index_2]} {
                    return [dict get $info index_2]
                }
            }
        }
    }
    error "no output load index in the skeleton"
}

# Charge of a piecewise-linear current between two times inside its samples,
# the ends interpolated (ps and mA give fC)
proc receiver::charge {times currents from to} {
    set total 0.0
    set previous_t {}
    foreach t $times i $currents {
        if {$previous_t ne "" && $t > $from && $previous_t < $to} {
            set a [expr {max($previous_t, $from)}]
            set b [expr {min($t, $to)}]
            set slope [expr {($i - $previous_i) / ($t - $previous_t)}]
            set ia [expr {$previous_i + $slope * ($a - $previous_t)}]
            set ib [expr {$previous_i + $slope * ($b - $previous_t)}]
            set total [expr {$total + 0.5 * ($ia + $ib) * ($b - $a)}]
        }
        set previous_t $t
        set previous_i $i
    }
    if {$previous_t eq "" || [lindex $times 0] > $from + 1e-6 || $previous_t < $to - 1e-6} {
        error "waveform does not cover $from to $to ps"
    }
    return $total
}

# Time (s), source current (A) and pin voltage (V) of a point's pin from the
# file its pin_wave section wrote
proc receiver::pin_wave {point wave} {
    set pin [dict get $point pin]
    set columns [dict get $point columns]
    set current_at [lsearch -exact $columns i([dict get $point source])]
    set voltage_at [lsearch -exact $columns v($pin)]
    if {$current_at < 0 || $voltage_at < 0} {
        error "waveform has no i([dict get $point source]) or v($pin) column"
    }
    set data [spice::read_wave $wave [llength $columns]]
    return [list [lindex $data 0] [lindex $data [expr {$current_at + 1}]] \
        [lindex $data [expr {$voltage_at + 1}]]]
}

# Last time in a window at which a current differs from its value at the
# window's end by more than share times its peak; the crossing when it never
# does after it
proc receiver::settling_time {times currents start end crossing share} {
    set peak 0.0
    set final {}
    foreach t $times i $currents {
        if {$t >= $start && $t <= $end} {
            set peak [expr {max($peak, abs($i))}]
            set final $i
        }
    }
    if {$final eq ""} {
        error "waveform has no sample between $start and $end ps"
    }
    set settled $crossing
    foreach t $times i $currents {
        if {$t > $crossing && $t <= $end && abs($i - $final) > $share * $peak} {
            set settled $t
        }
    }
    return $settled
}

# Charge into the pin over each window (fC), integrated from the driving
# source's current in the waveform: C1 up to the input's 50 % crossing as
# ngspice measured it, C2 from there until the current has settled, and the
# capacitance from both
proc receiver::post {point values wave} {
    variable settle_fraction
    variable settle_share
    set vdd [dict get $point vdd]
    set pin [dict get $point pin]
    lassign [pin_wave $point $wave] times currents
    set times [lmap t $times {expr {$t * 1e12}}]
    # The source's current is negative while it charges the pin
    set currents [lmap i $currents {expr {-$i * 1e3}}]
    set result [dict create]
    dict for {edge window} [dict get $point windows] {
        lassign $window start end
        foreach name {in v1} {
            if {![dict exists $values ${name}_$edge]} {
                if {$name eq "in"} {
                    error "pin $pin never crosses 50 % of the swing in the $edge window"
                }
                error "run printed no ${name}_$edge"
            }
            set $name [dict get $values ${name}_$edge]
        }
        if {$edge eq "rise"} {
            set rail $vdd
            set first_swing [dict get $point vmid_rise]
        } else {
            set rail 0.0
            set first_swing [expr {$vdd - [dict get $point vmid_fall]}]
        }
        set second_swing [expr {$vdd - $first_swing}]
        if {abs($v1 - $rail) > $settle_fraction * $vdd} {
            error "unsettled: pin ends the $edge window at $v1 V"
        }
        set crossing [expr {$in * 1e12}]
        if {$crossing <= $start || $crossing >= $end} {
            error "pin $pin crosses 50 % at $crossing ps, outside the $edge window $start to $end ps"
        }
        set settled [settling_time $times $currents $start $end $crossing $settle_share]
        if {$settled > $end - 0.5 * [dict get $point settle]} {
            error "unsettled: pin $pin current of the $edge edge still moves at [format %.2f $settled] ps, within half the settling time of the window's end"
        }
        set first [charge $times $currents $start $crossing]
        set second [charge $times $currents $crossing $settled]
        set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
        if {$sign * $first <= 0 || $sign * $second <= 0} {
            error "pin charge of the $edge edge splits into $first and $second fC at 50 %, not both of its sign"
        }
        set charge [expr {$first + $second}]
        dict set result $edge [dict create charge $charge \
            capacitance [expr {abs($charge) / $vdd}] \
            c1 [expr {abs($first) / $first_swing}] \
            c2 [expr {abs($second) / $second_swing}] \
            crossing [expr {$crossing - $start}] settled [expr {$settled - $start}]]
    }
    return $result
}

# Every state and slew of one input pin
proc receiver::characterise {context pin} {
    variable tmax
    set factor [corner_factor $context $pin]
    set points {}
    foreach state [flop_states [dict get $context roles] $pin] {
        foreach slew [pin_slews [dict get $context skeleton] $pin] {
            lappend points [point $context $pin $state $slew $factor $tmax]
        }
    }
    set results [deck::run_points $context $points receiver::post \
        [list receiver::remake $context]]
    foreach point $points {
        dict set results [dict get $point id] state [dict get $point state]
        dict set results [dict get $point id] slew [dict get $point slew]
    }
    return $results
}

# Window factor of a pin at the context's corner, from one probe per state
# at the smallest slew with long windows, run at the reference corner and at
# this one. Each edge is timed by its slowest state.
proc receiver::corner_factor {context pin} {
    variable tmax
    set slew [lindex [lsort -real [pin_slews [dict get $context skeleton] $pin]] 0]
    set settling {}
    foreach probe_context [deck::probe_contexts $context] {
        # The reference's probes take the build's pulse, which only sets
        # the state before the measured ramps
        dict set probe_context state_pulse [receiver::state_pulse $context]
        set probes [lmap state [flop_states [dict get $context roles] $pin] {
            point $probe_context $pin $state $slew $deck::probe_factor $tmax
        }]
        set results [deck::run_points $probe_context $probes receiver::post \
            [list receiver::remake $probe_context]]
        set times {}
        foreach probe $probes {
            set entry [dict get $results [dict get $probe id]]
            if {![dict exists $entry result]} {
                error "probe [dict get $probe id] at [dict get $probe_context corner name] has no result: [dict get $entry void]"
            }
            lappend times [dict get $entry result]
        }
        lappend settling [slowest $times]
    }
    return [deck::window_factor [lindex $settling 0] [lindex $settling end]]
}

# Greatest settling time of each edge over the results of several runs (ps
# from the input's 50 % crossing)
proc receiver::slowest {results} {
    if {![llength $results]} {
        error "no probe results"
    }
    set slowest [dict create]
    foreach result $results {
        foreach edge {rise fall} {
            if {![dict exists $result $edge settled] || ![dict exists $result $edge crossing]} {
                error "probe result has no $edge settling"
            }
            set time [expr {[dict get $result $edge settled] - [dict get $result $edge crossing]}]
            if {![dict exists $slowest $edge] || $time > [dict get $slowest $edge]} {
                dict set slowest $edge $time
            }
        }
    }
    return $slowest
}

proc receiver::remake {context point change} {
    return [point $context [dict get $point pin] [dict get $point state] [dict get $point slew] \
        [dict get $change factor] [dict get $change tmax]]
}

# Liberty's pin capacitances from the runs of one pin: each edge's value is
# the largest over states and slews, with the range beside it, and
# capacitance is the larger of the two
proc receiver::pin_capacitance {results} {
    set values [dict create rise {} fall {}]
    dict for {id entry} $results {
        if {![dict exists $entry result]} {
            error "pin run $id has no result: [dict get $entry void]"
        }
        foreach edge {rise fall} {
            dict lappend values $edge [dict get $entry result $edge capacitance]
        }
    }
    set capacitance [dict create]
    foreach edge {rise fall} {
        set list [dict get $values $edge]
        if {![llength $list]} {
            error "no $edge capacitance runs"
        }
        dict set capacitance ${edge}_capacitance [tcl::mathfunc::max {*}$list]
        dict set capacitance ${edge}_capacitance_range \
            [list [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
    }
    dict set capacitance capacitance [expr {max([dict get $capacitance rise_capacitance], \
        [dict get $capacitance fall_capacitance])}]
    return $capacitance
}

# C1 and C2 tables of one pin on its slew index. Each edge's tables come
# from one state: the one whose total charge, summed over the slews, is the
# larger (the first listed on a tie).
# Returns {receiver_capacitance {receiver_capacitance1_rise {index_1 S values C} ...}
#          states {rise STATE fall STATE} charges {rise {STATE Q ...} fall {...}}}
proc receiver::tables {results slews} {
    set by [dict create]
    set order {}
    dict for {id entry} $results {
        if {![dict exists $entry result]} {
            error "pin run $id has no result: [dict get $entry void]"
        }
        set state [dict get $entry state]
        if {$state ni $order} {
            lappend order $state
        }
        dict set by $state [dict get $entry slew] [dict get $entry result]
    }
    if {![llength $order]} {
        error "no pin runs for the receiver tables"
    }
    set group [dict create]
    set chosen [dict create]
    set charges [dict create rise {} fall {}]
    foreach edge {rise fall} {
        set best {}
        foreach state $order {
            set total 0.0
            foreach slew $slews {
                if {![dict exists $by $state $slew]} {
                    error "state $state has no pin run at slew $slew ps"
                }
                set total [expr {$total + abs([dict get $by $state $slew $edge charge])}]
            }
            dict set charges $edge $state $total
            if {$best eq "" || $total > $best_total} {
                set best $state
                set best_total $total
            }
        }
        dict set chosen $edge $best
        foreach part {1 2} {
            dict set group receiver_capacitance${part}_$edge [dict create index_1 $slews \
                values [lmap slew $slews {dict get $by $best $slew $edge c$part}]]
        }
    }
    return [dict create receiver_capacitance $group states $chosen charges $charges]
}
