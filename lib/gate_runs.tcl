# The code that reads the output of the gates' ngspice runs. A run's cache
# key covers this file and every package it requires, so the judges and
# bounds stay in the gate files, and so does the code that builds the runs,
# whose rendered deck and fields are in the key anyway.

package require allcorner::receiver
package provide allcorner::gate_runs 1.0

namespace eval gate_runs {
    # Pin voltage at the end of a window, as a share of the supply, and the
    # settling of its current, as a share of the edge's peak current
    variable settle_fraction 0.005
    variable settle_share 0.01
    # Output levels of a capture as a share of the supply, which the setup
    # and hold judge reads too
    variable constraint_share 0.10
    # The data edge is an ideal ramp on the print-step grid, so its measured
    # distance from the clock is the asked offset to within the waveform's
    # printed digits
    variable offset_tolerance 0.005
}

# C1 and C2 of each edge of a gate run, from the written waveform. The pin's
# 50 % crossing is found on its own voltage samples, the current is taken as
# settled after the last sample that lies more than 1 % of the edge's peak
# from its final value (the product's definition), and the source's charge
# is summed by trapezoids on either side of the crossing.
proc gate_runs::receiver_post {point values wave} {
    variable settle_fraction
    variable settle_share
    set vdd [dict get $point vdd]
    set pin [dict get $point pin]
    lassign [receiver::pin_wave $point $wave] times currents voltages
    set result [dict create]
    dict for {edge window} [dict get $point windows] {
        lassign $window start end
        set t0 [expr {$start * 1e-12}]
        set t1 [expr {$end * 1e-12}]
        set vmid [dict get $point vmid_$edge]
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        set samples [window_samples $times $currents $voltages $t0 $t1]
        if {$samples eq ""} {
            error "waveform does not cover the $edge window"
        }

        # Crossing, peak and final current; the final current is that of the
        # last sample the run wrote, not of the next edge's start
        set crossing {}
        set peak 0.0
        set previous {}
        set final {}
        foreach sample $samples {
            lassign $sample t i v
            set peak [expr {max($peak, abs($i))}]
            if {![lindex $sample 3]} {
                set final $i
            }
            if {$crossing eq "" && $previous ne ""} {
                lassign $previous last_t last_i last_v
                if {$edge eq "rise" ? ($last_v < $vmid && $v >= $vmid) : ($last_v > $vmid && $v <= $vmid)} {
                    set crossing [expr {$last_t + ($vmid - $last_v) / ($v - $last_v) * ($t - $last_t)}]
                }
            }
            set previous $sample
        }
        lassign $previous last_t last_i last_v
        if {$crossing eq ""} {
            error "pin $pin never crosses 50 % in the $edge window"
        }
        if {abs($last_v - $rail) > $settle_fraction * $vdd} {
            error "unsettled: pin $pin ends the $edge window at [format %.4f $last_v] V"
        }

        # Settling time
        set settled $crossing
        foreach sample $samples {
            lassign $sample t i
            if {$t > $crossing && abs($i - $final) > $settle_share * $peak} {
                set settled $t
            }
        }
        if {$settled > $t1 - 0.5e-12 * [dict get $point settle]} {
            error "unsettled: pin $pin current of the $edge edge still moves at [format %.2f [expr {$settled * 1e12}]] ps"
        }

        # The source's current is negative while it charges the pin
        set first_swing [expr {$edge eq "rise" ? $vmid : $vdd - $vmid}]
        set sign [expr {$edge eq "rise" ? -1.0 : 1.0}]
        set c1 [expr {$sign * [trapezoid $samples $t0 $crossing] * 1e15 / $first_swing}]
        set c2 [expr {$sign * [trapezoid $samples $crossing $settled] * 1e15 / ($vdd - $first_swing)}]
        if {$c1 <= 0 || $c2 <= 0} {
            error "pin $pin $edge charge splits into C1 $c1 and C2 $c2 fF, not both positive"
        }
        dict set result $edge [dict create c1 $c1 c2 $c2 total [expr {$c1 * $first_swing + $c2 * ($vdd - $first_swing)}]]
    }
    return $result
}

# Integral of the current of samples {t i v} from a to b, both inside them
proc gate_runs::trapezoid {samples a b} {
    set total 0.0
    set previous {}
    foreach sample $samples {
        lassign $sample t i
        if {$previous ne ""} {
            lassign $previous pt pi
            set lo [expr {max($pt, $a)}]
            set hi [expr {min($t, $b)}]
            if {$hi > $lo} {
                set ilo [expr {$pi + ($i - $pi) * ($lo - $pt) / ($t - $pt)}]
                set ihi [expr {$pi + ($i - $pi) * ($hi - $pt) / ($t - $pt)}]
                set total [expr {$total + 0.5 * ($ilo + $ihi) * ($hi - $lo)}]
            }
        }
        set previous $sample
    }
    return $total
}

# Samples {t i v interpolated} from t0 to t1, the ends interpolated where no
# sample falls on them; empty when the waveform does not cover the window
proc gate_runs::window_samples {times currents voltages t0 t1} {
    if {![llength $times] || [lindex $times 0] > $t0 || [lindex $times end] < $t1} {
        return {}
    }
    set samples {}
    set previous {}
    foreach t $times i $currents v $voltages {
        if {$previous ne ""} {
            lassign $previous pt pi pv
            foreach edge [list $t0 $t1] {
                if {$pt < $edge && $t > $edge} {
                    set x [expr {($edge - $pt) / ($t - $pt)}]
                    lappend samples [list $edge [expr {$pi + $x * ($i - $pi)}] [expr {$pv + $x * ($v - $pv)}] 1]
                }
            }
        }
        if {$t >= $t0 && $t <= $t1} {
            lappend samples [list $t $i $v 0]
        }
        set previous [list $t $i $v]
    }
    return $samples
}

# What a capture must show on the output, in V: the prior level the
# state-setting cycle leaves, the stored level after the capture and the
# edge between them. Setup must store the new data, hold the old.
proc gate_runs::constraint_levels {kind edge inverted vdd} {
    switch -- $edge {
        rise {set new 1}
        fall {set new 0}
        default {error "no data edge $edge"}
    }
    switch -- $kind {
        setup {set stored $new}
        hold {set stored [expr {!$new}]}
        default {error "no constraint kind $kind"}
    }
    set stored [expr {$stored ^ $inverted}]
    return [dict create prior [expr {$stored ? 0.0 : $vdd}] stored [expr {$stored ? $vdd : 0.0}] \
        edge [expr {$stored ? "rise" : "fall"}]]
}

# Value of a sampled waveform at t
proc gate_runs::wave_value {times values t} {
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "time $t ps lies outside the waveform"
    }
    lassign [lrange $times $index $index+1] t0 t1
    lassign [lrange $values $index $index+1] v0 v1
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First crossing of level in the direction rise or fall between from and
# to, or empty
proc gate_runs::wave_crossing {times values level direction from to} {
    set index [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    for {} {$index < [llength $times] - 1} {incr index} {
        lassign [lrange $times $index $index+1] t0 t1
        if {$t0 > $to} {
            break
        }
        lassign [lrange $values $index $index+1] v0 v1
        if {$direction eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
            set t [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$t >= $from && $t <= $to} {
                return $t
            }
        }
    }
    return {}
}

# Raw readings of each capture of a constraint run (ps and V): the clock
# and data crossings, the offset they give, the output at the read time and
# at the window's end, and its first crossing each way after the clock
proc gate_runs::constraint_measure {point wave} {
    variable offset_tolerance
    set vdd [dict get $point vdd]
    set middle [expr {$vdd / 2.0}]
    lassign [spice::read_wave $wave 3] seconds clock data output
    set times [lmap t $seconds {expr {$t * 1e12}}]
    set measured {}
    foreach capture [dict get $point captures] spec [dict get $point specs] {
        set clock_start [dict get $capture clock_start]
        set clock_at [wave_crossing $times $clock $middle [dict get $capture clock_edge] \
            $clock_start [expr {$clock_start + [dict get $capture clock_ramp]}]]
        set direction [expr {[dict get $spec edge] eq "rise" ? "rise" : "fall"}]
        set data_start [dict get $capture data_start]
        set data_at [wave_crossing $times $data $middle $direction \
            $data_start [expr {$data_start + [dict get $capture data_ramp]}]]
        if {$clock_at eq "" || $data_at eq ""} {
            error "stimulus: no clock [dict get $capture clock_edge] or data $direction through 50 % within its ramp"
        }
        set offset [expr {[dict get $spec kind] eq "setup" ? $clock_at - $data_at : $data_at - $clock_at}]
        if {abs($offset - [dict get $spec offset]) > $offset_tolerance} {
            error [format "stimulus: data %s %.4f ps from the clock, not at the offset %.4f ps" \
                $direction $offset [dict get $spec offset]]
        }
        set end [dict get $capture window_end]
        lappend measured [dict create clock $clock_at data $data_at offset $offset \
            read [wave_value $times $output [dict get $capture read]] \
            final [wave_value $times $output $end] \
            rise [wave_crossing $times $output $middle rise $clock_at $end] \
            fall [wave_crossing $times $output $middle fall $clock_at $end]]
    }
    return $measured
}

proc gate_runs::constraint_post {point values wave} {
    return [constraint_measure $point $wave]
}

# Reference delay of a run's single capture and the window factor it
# needed, which the check's sweep takes too. An output short of its stored
# level asks run_points for a longer window.
proc gate_runs::constraint_reference_post {inverted point values wave} {
    set spec [lindex [dict get $point specs] 0]
    set expect [constraint_levels [dict get $spec kind] [dict get $spec edge] $inverted [dict get $point vdd]]
    return [dict create delay [constraint_reference $expect [lindex [constraint_measure $point $wave] 0] \
        [dict get $point vdd]] factor [dict get $point factor]]
}

proc gate_runs::constraint_reference {expect measured vdd} {
    variable constraint_share
    set limit [expr {$constraint_share * $vdd}]
    set edge [dict get $expect edge]
    if {abs([dict get $measured read] - [dict get $expect prior]) > $limit} {
        error [format "prior state: output at %.3f V where the state-setting cycle ends" [dict get $measured read]]
    }
    if {[dict get $measured $edge] eq "" || abs([dict get $measured final] - [dict get $expect stored]) > $limit} {
        error "unsettled: the reference output makes no settled $edge edge in its window"
    }
    return [expr {[dict get $measured $edge] - [dict get $measured clock]}]
}

# Delay, receiver slew and driver slew of both edges of a reference run
# (ps). Both pins must sit on their rails at the ends of each window.
proc gate_runs::playback_post {point values wave} {
    variable settle_fraction
    set vdd [dict get $point vdd]
    set result [dict create]
    foreach edge {fall rise} {
        foreach name {clk d10 d50 d90 r10 r50 r90 dv0 dv1 rv0 rv1} {
            if {![dict exists $values ${name}_$edge]} {
                error "run printed no ${name}_$edge"
            }
            set $name [dict get $values ${name}_$edge]
        }
        if {$edge eq "rise"} {
            lassign [list 0.0 $vdd 1.0] before after sign
        } else {
            lassign [list $vdd 0.0 -1.0] before after sign
        }
        foreach {pin start end} [list driver $dv0 $dv1 receiver $rv0 $rv1] {
            if {abs($start - $before) > $settle_fraction * $vdd || abs($end - $after) > $settle_fraction * $vdd} {
                error [format "unsettled: the %s pin of the %s window goes from %.4f to %.4f V" \
                    $pin $edge $start $end]
            }
        }
        set figures [dict create delay [expr {($r50 - $clk) * 1e12}] \
            slew [expr {$sign * ($r90 - $r10) * 1e12}] \
            driver_slew [expr {$sign * ($d90 - $d10) * 1e12}] \
            driver_delay [expr {($d50 - $clk) * 1e12}]]
        dict for {name value} $figures {
            if {$value <= 0} {
                error [format "%s %s of %.4f ps is not positive" $edge $name $value]
            }
        }
        dict set result $edge $figures
    }
    return $result
}

proc gate_runs::replay_post {point values wave} {
    set sign [expr {[dict get $point edge] eq "rise" ? 1.0 : -1.0}]
    foreach name {d10 d50 d90 r10 r50 r90} {
        if {![dict exists $values $name]} {
            error "replay printed no $name"
        }
        set $name [expr {[dict get $values $name] * 1e12 - [dict get $point shift]}]
    }
    return [dict create delay $r50 slew [expr {$sign * ($r90 - $r10)}] \
        driver_slew [expr {$sign * ($d90 - $d10)}] driver_delay $d50]
}
