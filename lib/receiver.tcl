# Input pin capacitance from input-ramp runs

package require allcorner::deck
package provide allcorner::receiver 1.0

namespace eval receiver {
    # Pin voltage at the ends of a window, as a share of the supply
    variable settle_fraction 0.005
    # Change of the source current over the last half of the settling time,
    # as a share of the mean current over the window
    variable current_fraction 0.01
    # Largest time step of a first run (ps)
    variable tmax 0.5
}

# States of a rising-edge flop in which each input's edge reaches the first
# internal stage. D is run with the clock low (master open) and high; CLK
# with either value stored and D equal to it, so the clock edges store nothing
# new.
proc receiver::flop_states {pin} {
    switch -- $pin {
        D {return {clk_low clk_high}}
        CLK {return {stored_0 stored_1}}
        default {error "no input states for pin $pin"}
    }
}

# Stimulus of one pin run (ps): a state-setting clock edge, then a measured
# rising and a measured falling ramp on the pin, each in its own window
proc receiver::flop_stimulus {conventions fast_slew pin state slew factor} {
    set fast [deck::ramp $conventions $fast_slew rise]
    set rise_ramp [deck::ramp $conventions $slew rise]
    set fall_ramp [deck::ramp $conventions $slew fall]
    set settle [deck::grid [expr {$factor * 100.0}]]
    set rise_start 300.0
    set rise_end [expr {$rise_start + $rise_ramp + $settle}]
    set fall_start $rise_end
    set fall_end [expr {$fall_start + $fall_ramp + $settle}]
    set tstop [expr {$fall_end + 1.0}]

    switch -- $pin/$state {
        D/clk_low {
            dict set times c1 [list 80.0 $fast]
            dict set times c2 [list 140.0 $fast]
            set source vd
        }
        D/clk_high {
            dict set times c1 [list 80.0 $fast]
            set source vd
        }
        CLK/stored_0 {
            dict set times c1 [list 80.0 $fast]
            dict set times c2 [list 140.0 $fast]
            set source vclk
        }
        CLK/stored_1 {
            dict set times d1 [list 20.0 $fast]
            dict set times c1 [list 80.0 $fast]
            dict set times c2 [list 140.0 $fast]
            set source vclk
        }
        default {
            error "no stimulus for pin $pin in state $state"
        }
    }
    set prefix [expr {$pin eq "CLK" ? "c" : "d"}]
    set next [expr {[llength [lsearch -all -glob [dict keys $times] $prefix*]] + 1}]
    dict set times $prefix$next [list $rise_start $rise_ramp]
    dict set times $prefix[expr {$next + 1}] [list $fall_start $fall_ramp]
    return [dict create times $times tstop $tstop source $source settle $settle \
        windows [dict create rise [list $rise_start $rise_end] fall [list $fall_start $fall_end]]]
}

proc receiver::point {context pin state slew factor tmax} {
    set conventions [dict get $context conventions]
    set vdd [dict get $context corner vdd]
    set skeleton [dict get $context skeleton]
    set fast [lindex [pin_slews $skeleton $pin] 0]
    set load [lindex [output_loads $skeleton] 0]
    set stimulus [flop_stimulus $conventions $fast $pin $state $slew $factor]
    set control [spice::render [deck::section $context stimulus] \
        [deck::stimulus [dict get $stimulus times] [dict get $stimulus tstop] $load $tmax]]
    dict for {edge window} [dict get $stimulus windows] {
        lassign $window start end
        set late [expr {$end - 0.5 * [dict get $stimulus settle]}]
        append control [spice::render [deck::section $context pin] [dict create \
            pin $pin source [dict get $stimulus source] edge $edge \
            start [deck::ps $start] end [deck::ps $end] late [deck::ps $late] \
            vmid [expr {$vdd * [dict get $conventions input_threshold_pct_$edge] / 100.0}]]]
    }
    return [dict create id [format %s_%s_s%g $pin $state $slew] pin $pin state $state \
        slew $slew factor $factor tmax $tmax control $control vdd $vdd \
        sim_ns [expr {[dict get $stimulus tstop] / 1000.0}] \
        windows [dict get $stimulus windows]]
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

# Charge into the pin over each window (fC), from the driving source's current
proc receiver::post {point values wave} {
    variable settle_fraction
    variable current_fraction
    set vdd [dict get $point vdd]
    set result [dict create]
    dict for {edge window} [dict get $point windows] {
        foreach name {in q i1 i2 v1} {
            if {![dict exists $values ${name}_$edge]} {
                error "run printed no ${name}_$edge"
            }
            set $name [dict get $values ${name}_$edge]
        }
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        if {abs($v1 - $rail) > $settle_fraction * $vdd} {
            error "unsettled: pin ends the $edge window at $v1 V"
        }
        # The source's current is negative while it charges the pin
        set charge [expr {-$q * 1e15}]
        set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
        if {$sign * $charge <= 0} {
            error "pin charge $charge fC of the $edge edge has the wrong sign"
        }
        lassign $window start end
        set mean [expr {abs($charge) / ($end - $start)}]
        if {abs(($i1 - $i2) * 1e3) > $current_fraction * $mean} {
            error "unsettled: pin current moves from [expr {$i2 * 1e3}] to [expr {$i1 * 1e3}] mA at the end of the $edge window"
        }
        dict set result $edge [dict create charge $charge \
            capacitance [expr {abs($charge) / $vdd}] \
            crossing [expr {$in * 1e12 - $start}]]
    }
    return $result
}

# Every state and slew of one input pin
proc receiver::characterise {context pin} {
    variable tmax
    set points {}
    foreach state [flop_states $pin] {
        foreach slew [pin_slews [dict get $context skeleton] $pin] {
            lappend points [point $context $pin $state $slew 1.0 $tmax]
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
