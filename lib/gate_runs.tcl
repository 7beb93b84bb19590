# The gates' ngspice runs and the code that reads their output. A run's
# cache key covers this file and every package it requires, so the judges
# and bounds stay in the gate files, and this file must not require them.

package require allcorner::deck
package require allcorner::receiver
package require allcorner::driver
package require allcorner::netlist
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
    variable playback_fields {
        lumped {c}
        pi {cnear r cfar}
        line {r c sections}
    }
    # The replay's largest step (ps). The receiver's switch from C1 to C2
    # sets no breakpoint, so a crossing read just after it can be late by a
    # small part of a step.
    variable replay_tmax 0.05
    # How long the replay runs past the playback's last current point (ps)
    variable replay_tail 20.0
}

# One gate run of a pin: the product's stimulus for the state (the state
# is part of what the table means), measured only through the waveform
proc gate_runs::receiver_point {context pin state slew factor tmax} {
    set conventions [dict get $context conventions]
    set vdd [dict get $context corner vdd]
    set skeleton [dict get $context skeleton]
    set fast [lindex [receiver::pin_slews $skeleton $pin] 0]
    set load [lindex [receiver::output_loads $skeleton] 0]
    set stimulus [receiver::flop_stimulus $conventions $fast $pin $state $slew $factor]
    set section [deck::section $context pin_wave]
    set control [deck::stimulus_control $context [dict get $stimulus times] \
        [dict get $stimulus tstop] $load $tmax]
    append control $section
    return [dict create id [format gate_%s_%s_s%g $pin $state $slew] pin $pin state $state \
        slew $slew factor $factor tmax $tmax control $control vdd $vdd \
        sim_ns [expr {[dict get $stimulus tstop] / 1000.0}] \
        windows [dict get $stimulus windows] settle [dict get $stimulus settle] \
        source [dict get $stimulus source] columns [receiver::wave_columns $section] \
        vmid_rise [expr {$vdd * [dict get $conventions input_threshold_pct_rise] / 100.0}] \
        vmid_fall [expr {$vdd * [dict get $conventions input_threshold_pct_fall] / 100.0}]]
}

proc gate_runs::receiver_remake {context point change} {
    return [receiver_point $context [dict get $point pin] [dict get $point state] \
        [dict get $point slew] [dict get $change factor] [dict get $change tmax]]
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
        set clock_at [wave_crossing $times $clock $middle rise \
            $clock_start [expr {$clock_start + [dict get $capture clock_ramp]}]]
        set direction [expr {[dict get $spec edge] eq "rise" ? "rise" : "fall"}]
        set data_start [dict get $capture data_start]
        set data_at [wave_crossing $times $data $middle $direction \
            $data_start [expr {$data_start + [dict get $capture data_ramp]}]]
        if {$clock_at eq "" || $data_at eq ""} {
            error "stimulus: no clock rise or data $direction through 50 % within its ramp"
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

# Total capacitance of a net (fF). A net is {kind lumped c C}, {kind pi
# cnear C1 r R cfar C2} or {kind line r R c C sections N}, in fF and kOhm.
proc gate_runs::net_total {net} {
    variable playback_fields
    if {[catch {dict size $net}] || ![dict exists $net kind]} {
        error "net '$net' is not a dict with a kind"
    }
    set kind [dict get $net kind]
    if {![dict exists $playback_fields $kind]} {
        error "net kind '$kind' is not lumped, pi or line"
    }
    set fields [dict get $playback_fields $kind]
    foreach key [dict keys $net] {
        if {$key ne "kind" && $key ni $fields} {
            error "$kind net has an unknown field '$key'"
        }
    }
    foreach field $fields {
        if {![dict exists $net $field]} {
            error "$kind net has no $field"
        }
        set value [dict get $net $field]
        if {![string is double -strict $value] || $value <= 0} {
            error "$field '$value' of the $kind net is not a positive number"
        }
    }
    switch -- $kind {
        lumped {return [expr {double([dict get $net c])}]}
        pi {return [expr {double([dict get $net cnear]) + [dict get $net cfar]}]}
        line {
            if {![string is integer -strict [dict get $net sections]]} {
                error "sections '[dict get $net sections]' of the line net is not a whole number"
            }
            return [expr {double([dict get $net c])}]
        }
    }
}

# The net as the load argument of the playback command line
proc gate_runs::net_label {net} {
    switch -- [dict get $net kind] {
        lumped {return [dict get $net c]}
        pi {return pi:[join [list [dict get $net cnear] [dict get $net r] [dict get $net cfar]] ,]}
        line {return line:[join [list [dict get $net r] [dict get $net c] [dict get $net sections]] ,]}
    }
}

# SPICE lines of a net from node 'from'; every element and node it adds
# starts with prefix. Returns {lines LINES last NODE nodes NODES}, the
# receiver's node last and the added nodes in order.
proc gate_runs::net_lines {net from prefix} {
    net_total $net
    set lines {}
    set nodes {}
    switch -- [dict get $net kind] {
        lumped {
            lappend lines [format "c%s0 %s 0 %.9gf" $prefix $from [dict get $net c]]
            set last $from
        }
        pi {
            set last ${prefix}1
            lappend lines [format "c%s0 %s 0 %.9gf" $prefix $from [dict get $net cnear]] \
                [format "r%s1 %s %s %.9gk" $prefix $from $last [dict get $net r]] \
                [format "c%s1 %s 0 %.9gf" $prefix $last [dict get $net cfar]]
            lappend nodes $last
        }
        line {
            set count [dict get $net sections]
            set r [expr {double([dict get $net r]) / $count}]
            set c [expr {double([dict get $net c]) / $count}]
            set last $from
            for {set k 1} {$k <= $count} {incr k} {
                lappend lines [format "r%s%d %s %s%d %.9gk" $prefix $k $last $prefix $k $r] \
                    [format "c%s%d %s%d 0 %.9gf" $prefix $k $prefix $k $c]
                set last $prefix$k
                lappend nodes $last
            }
        }
    }
    return [dict create lines $lines last $last nodes $nodes]
}

# Ports of a subcircuit, from its one .subckt line in a netlist's text
proc gate_runs::subckt_ports {text cell} {
    set found {}
    foreach line [netlist::logical_lines $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports] && $name eq $cell} {
            lappend found [regexp -all -inline {\S+} $ports]
        }
    }
    if {[llength $found] != 1} {
        error "netlist has [llength $found] .subckt lines of $cell instead of 1"
    }
    return [lindex $found 0]
}

# The reference circuit of one net: the context's deck circuit with its
# load capacitor replaced by the net from QL, whose last node is pin
# receiver_pin of a second instance of the cell with its clock held at 0,
# or tied to the deck's node clock_node (no second instance when
# receiver_pin is empty). Returns {circuit TEXT receiver NODE}.
proc gate_runs::playback_circuit {context net receiver_pin {clock_node {}}} {
    set cell [dict get $context cell]
    set skeleton [dict get $context skeleton]
    set load "cl QL 0 {cload}"
    set lines [split [dict get $context circuit] \n]
    set at [lsearch -all -exact [lmap line $lines {string trim $line}] $load]
    if {[llength $at] != 1} {
        error "the deck circuit of $cell has [llength $at] lines '$load' instead of 1"
    }
    set network [net_lines $net QL net]
    if {$receiver_pin eq ""} {
        set lines [lreplace $lines [lindex $at 0] [lindex $at 0] {*}[dict get $network lines]]
        return [dict create circuit [join $lines \n] receiver [dict get $network last]]
    }

    # Receiver ports by name: supplies to the deck's supply nodes, the clock
    # to a source at 0, the pin to the net and each output to its own node
    set netlist_path [file join [dict get $context build] netlist $cell.sp]
    set ports [subckt_ports [deck::read_file $netlist_path] $cell]
    set nodes {}
    foreach port $ports {
        if {[dict exists $skeleton pg_pins $port]} {
            lappend nodes $port
        } elseif {$port eq $receiver_pin} {
            lappend nodes [dict get $network last]
        } elseif {![dict exists $skeleton pins $port]} {
            error "port $port of $cell is neither a pin nor a supply of its skeleton"
        } elseif {[dict get $skeleton pins $port direction] eq "output"} {
            lappend nodes rx_$port
        } elseif {[dict exists $skeleton pins $port clock] && [dict get $skeleton pins $port clock]} {
            lappend nodes rx_$port
            set clock $port
        } else {
            error "receiver $cell has input $port besides its clock and $receiver_pin"
        }
    }
    if {$receiver_pin ni $ports} {
        error "receiver $cell has no port $receiver_pin"
    }
    if {![info exists clock]} {
        error "receiver $cell has no clock port"
    }
    if {$clock_node eq ""} {
        set added [concat [dict get $network lines] [list "xrx $nodes $cell" "vrx_$clock rx_$clock 0 0"]]
    } else {
        set at_clock [lsearch -exact $ports $clock]
        set added [concat [dict get $network lines] [list "xrx [lreplace $nodes $at_clock $at_clock $clock_node] $cell"]]
    }
    set lines [lreplace $lines [lindex $at 0] [lindex $at 0] {*}$added]
    return [dict create circuit [join $lines \n] receiver [dict get $network last]]
}

# One reference run: the product's driver stimulus (a falling then a rising
# QN window) at the case's clock slew, its settling sized for the net and
# the receiver together
proc gate_runs::playback_point {context id net receiver_pin receiver_load slew factor tmax} {
    set conventions [dict get $context conventions]
    set vdd [dict get $context corner vdd]
    set fast [lindex [receiver::pin_slews [dict get $context skeleton] CLK] 0]
    set load [expr {[net_total $net] + $receiver_load}]
    set stimulus [driver::flop_stimulus $conventions $fast $slew $load $factor]
    set receiver [dict get [net_lines $net QL net] last]
    set control [deck::stimulus_control $context [dict get $stimulus times] \
        [dict get $stimulus tstop] $load $tmax]
    dict for {edge window} [dict get $stimulus windows] {
        set levels [driver::thresholds $conventions $vdd $edge]
        append control [spice::render [deck::section $context playback] [dict create \
            edge $edge start [deck::ps [lindex $window 0]] end [deck::ps [lindex $window 1]] \
            receiver $receiver vin [dict get $levels vin] vmid [dict get $levels vout] \
            vlo [dict get $levels vlo] vhi [dict get $levels vhi]]]
    }
    return [dict create id $id net $net receiver_pin $receiver_pin receiver_load $receiver_load \
        slew $slew factor $factor tmax $tmax control $control vdd $vdd \
        sim_ns [expr {[dict get $stimulus tstop] / 1000.0}] windows [dict get $stimulus windows]]
}

proc gate_runs::playback_remake {context point change} {
    return [playback_point $context [dict get $point id] [dict get $point net] \
        [dict get $point receiver_pin] [dict get $point receiver_load] [dict get $point slew] \
        [dict get $change factor] [dict get $change tmax]]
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

# The replay of one edge: ngspice drives the net from a PWL source that
# holds the playback's driver current at every point, into the receiver
# as C1 up to its vmid crossing and C2 after it. Time runs from the first
# current point, and the figures are given against t = 0 of the playback.
#
# The step from C1 to C2 is a capacitor of |C2 - C1| to a node that a
# voltage source holds at the pin's voltage in the phase where the step
# must not act and at vmid in the other. We do not use ddt() in a B source
# for it: in our runs of 0.1 mA into 10 fF with a 5 fF step at 50 %, ddt()
# lost charge at the switch and put 90 % 0.33 ps early at a 0.5 ps
# largest step and 0.05 ps early at 0.05 ps, while the capacitor's charge
# depends on the pin voltage alone and the same run came out exact.
proc gate_runs::replay_deck {net edge current receiver levels} {
    variable replay_tmax
    variable replay_tail
    lassign $current times currents
    if {[llength $times] < 2 || [llength $times] != [llength $currents]} {
        error "playback current has [llength $times] times and [llength $currents] currents"
    }
    foreach value [concat $times $currents] {
        if {![string is double -strict $value]} {
            error "playback current holds '$value', which is not a number"
        }
    }
    set shift [expr {-double([lindex $times 0])}]
    set pairs {}
    set last {}
    foreach t $times i $currents {
        if {$last ne "" && $t <= $last} {
            error "playback current times $last and $t do not increase"
        }
        set last $t
        lappend pairs "[deck::ps [expr {$t + $shift}]] [format %.9g [expr {$i * 1e-3}]]"
    }
    set rail [expr {$edge eq "rise" ? 0.0 : [dict get $levels vdd]}]
    set network [net_lines $net pb net]
    set lines [list "* playback current replay" ".options klu" "ipb 0 pb pwl("]
    for {set k 0} {$k < [llength $pairs]} {incr k 8} {
        lappend lines "+ [join [lrange $pairs $k $k+7]]"
    }
    lappend lines "+ )" {*}[dict get $network lines]
    set ic [list "v(pb)=$rail"]
    foreach node [dict get $network nodes] {
        lappend ic "v($node)=$rail"
    }

    # Receiver
    set pin pb
    if {$receiver ne ""} {
        set pin [dict get $network last]
        foreach key {c1 c2 vmid} {
            if {![dict exists $receiver $key] || ![string is double -strict [dict get $receiver $key]]} {
                error "receiver '$receiver' has no number $key"
            }
        }
        set c1 [dict get $receiver c1]
        set c2 [dict get $receiver c2]
        set vmid [dict get $receiver vmid]
        lappend lines "crx $pin 0 [format %.9gf [expr {min($c1, $c2)}]]"
        if {$c1 != $c2} {
            # Held at the pin before the crossing when C2 is the larger, and
            # after it when C1 is
            set hold [expr {($c2 > $c1) == ($edge eq "rise") ? "min" : "max"}]
            set held [expr {$hold eq "min" ? min($rail, $vmid) : max($rail, $vmid)}]
            lappend lines "erx rxh 0 vol={$hold\(v($pin), $vmid)}" \
                "cstep $pin rxh [format %.9gf [expr {abs($c2 - $c1)}]]"
            lappend ic "v(rxh)=$held"
        }
    }
    set tstop [deck::grid [expr {[lindex $times end] + $shift + $replay_tail}]]
    lappend lines ".ic [join $ic]" ".tran [format %gp $deck::step] [deck::ps $tstop] 0 [format %gp $replay_tmax] uic"

    set control "run\n"
    set names {}
    foreach {name node} [list d pb r $pin] {
        foreach {level key} {10 vlo 50 vmid 90 vhi} {
            append control "meas tran m_$name$level when v($node)=[dict get $levels $key] $edge=1\n"
            append control "let $name$level = m_$name$level\n"
            lappend names $name$level
        }
    }
    append control "print [join $names]\n"
    return [dict create circuit [join $lines \n]\n control $control shift $shift \
        sim_ns [expr {$tstop / 1000.0}]]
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
