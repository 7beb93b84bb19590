# Unseen-point gates: the written library's tables against direct ngspice
# runs at points no table was built from. The gate reads the tables back
# from the Liberty text and measures the runs with its own code, so neither
# the writer nor the product's measurement stands between the two.

package require allcorner::deck
package require allcorner::receiver
package require allcorner::kit
package provide allcorner::compare 1.0

namespace eval compare {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable unseen_path [file join $root tests cases unseen.tcl]
    # The specification's bound on C1 and C2: 10 % of the simulated value or
    # 0.03 fF, whichever is larger
    variable receiver_share 0.10
    variable receiver_floor 0.03
    # At the table's own slews the written value and the gate's measurement
    # of the same run differ only by the two codes and the 0.0001 fF format,
    # so a wrong index, edge or state shows as more than 1 %
    variable grid_share 0.01
    # Pin voltage at the end of a window, as a share of the supply, and the
    # settling of its current, as a share of the edge's peak current
    variable settle_fraction 0.005
    variable settle_share 0.01
    # Largest time step of a first run (ps)
    variable tmax 0.5
}

# The fixed unseen points: tests/cases/unseen.tcl sets the dict 'unseen'
proc compare::unseen {{path {}}} {
    variable unseen_path
    if {$path eq ""} {
        set path $unseen_path
    }
    if {![file readable $path]} {
        error "unseen-point list $path is missing"
    }
    set unseen {}
    source $path
    if {![dict exists $unseen receiver]} {
        error "unseen-point list [file tail $path] has no receiver entry"
    }
    dict for {cell pins} [dict get $unseen receiver] {
        dict for {pin slews} $pins {
            if {![llength $slews]} {
                error "unseen-point list [file tail $path] has no slews for $cell $pin"
            }
            foreach slew $slews {
                if {![string is double -strict $slew] || $slew <= 0} {
                    error "unseen-point list [file tail $path]: slew '$slew' of $cell $pin is not a positive number"
                }
            }
        }
    }
    return $unseen
}

# Linear interpolation in a one-dimensional table, as a timing tool reads
# it between index points; a value outside the index is an error
proc compare::interpolate {index values x} {
    if {[llength $index] != [llength $values] || [llength $index] < 2} {
        error "table of [llength $index] index values and [llength $values] values"
    }
    for {set k 1} {$k < [llength $index]} {incr k} {
        if {[lindex $index $k] <= [lindex $index [expr {$k - 1}]]} {
            error "table index $index does not increase"
        }
    }
    for {set k 1} {$k < [llength $index]} {incr k} {
        set x0 [lindex $index [expr {$k - 1}]]
        set x1 [lindex $index $k]
        if {$x >= $x0 && $x <= $x1} {
            set y0 [lindex $values [expr {$k - 1}]]
            set y1 [lindex $values $k]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    error "$x lies outside the table index [lindex $index 0] to [lindex $index end]"
}

# Every unseen slew lies strictly inside an interval of the index, and every
# interval holds one
proc compare::check_unseen_slews {index slews where} {
    set hit [lrepeat [expr {[llength $index] - 1}] 0]
    foreach slew $slews {
        set inside 0
        for {set k 1} {$k < [llength $index]} {incr k} {
            if {$slew > [lindex $index [expr {$k - 1}]] && $slew < [lindex $index $k]} {
                lset hit [expr {$k - 1}] 1
                set inside 1
            }
        }
        if {!$inside} {
            error "$where: unseen slew $slew ps is not strictly between two index values of $index"
        }
    }
    for {set k 0} {$k < [llength $hit]} {incr k} {
        if {![lindex $hit $k]} {
            error "$where: no unseen slew between [lindex $index $k] and [lindex $index [expr {$k + 1}]] ps"
        }
    }
}

# The four receiver tables of a pin, read back from a written library:
# {receiver_capacitance1_rise {index_1 I values V} ...}
proc compare::written_receiver {library_path cell pin} {
    set library [kit::parse $library_path]
    set where "pin $pin of $cell in [file tail $library_path]"
    set templates [dict create]
    foreach node [kit::children $library group lu_table_template] {
        set index {}
        foreach child [kit::children $node complex index_1] {
            set index [kit::number_list [lindex $child 2 0] "index_1 of template [lindex $node 2]" \
                $library_path [lindex $child 3]]
        }
        dict set templates [lindex $node 2 0] $index
    }
    set found {}
    foreach node [kit::children $library group cell] {
        if {[lindex $node 2] eq [list $cell]} {
            foreach pin_node [kit::children $node group pin] {
                if {[lindex $pin_node 2] eq [list $pin]} {
                    set found $pin_node
                }
            }
        }
    }
    if {$found eq ""} {
        error "no $where"
    }
    set groups [kit::children $found group receiver_capacitance]
    if {[llength $groups] != 1} {
        error "$where has [llength $groups] receiver_capacitance groups instead of 1"
    }
    set tables [dict create]
    foreach name {receiver_capacitance1_rise receiver_capacitance1_fall
            receiver_capacitance2_rise receiver_capacitance2_fall} {
        set nodes [kit::children [lindex $groups 0] group $name]
        if {[llength $nodes] != 1} {
            error "$where has [llength $nodes] $name tables instead of 1"
        }
        set node [lindex $nodes 0]
        set template [lindex $node 2 0]
        set index {}
        foreach child [kit::children $node complex index_1] {
            set index [kit::number_list [lindex $child 2 0] "index_1 of $name" $library_path [lindex $child 3]]
        }
        if {![llength $index]} {
            if {![dict exists $templates $template] || ![llength [dict get $templates $template]]} {
                error "$name of $where has no index_1 and its template $template gives none"
            }
            set index [dict get $templates $template]
        }
        set values_nodes [kit::children $node complex values]
        if {[llength $values_nodes] != 1 || [llength [lindex $values_nodes 0 2]] != 1} {
            error "$name of $where has no single row of values"
        }
        set values [kit::number_list [lindex $values_nodes 0 2 0] "values of $name" $library_path \
            [lindex $values_nodes 0 3]]
        if {[llength $values] != [llength $index]} {
            error "$name of $where has [llength $values] values for [llength $index] index values"
        }
        dict set tables $name [dict create index_1 $index values $values]
    }
    return $tables
}

# One gate run of a pin: the product's stimulus for the state (the state
# is part of what the table means), measured only through the waveform
proc compare::receiver_point {context pin state slew factor tmax} {
    set conventions [dict get $context conventions]
    set vdd [dict get $context corner vdd]
    set skeleton [dict get $context skeleton]
    set fast [lindex [receiver::pin_slews $skeleton $pin] 0]
    set load [lindex [receiver::output_loads $skeleton] 0]
    set stimulus [receiver::flop_stimulus $conventions $fast $pin $state $slew $factor]
    set section [deck::section $context pin_wave]
    set control [spice::render [deck::section $context stimulus] \
        [deck::stimulus [dict get $stimulus times] [dict get $stimulus tstop] $load $tmax]]
    append control $section
    return [dict create id [format gate_%s_%s_s%g $pin $state $slew] pin $pin state $state \
        slew $slew factor $factor tmax $tmax control $control vdd $vdd \
        sim_ns [expr {[dict get $stimulus tstop] / 1000.0}] \
        windows [dict get $stimulus windows] settle [dict get $stimulus settle] \
        source [dict get $stimulus source] columns [receiver::wave_columns $section] \
        vmid_rise [expr {$vdd * [dict get $conventions input_threshold_pct_rise] / 100.0}] \
        vmid_fall [expr {$vdd * [dict get $conventions input_threshold_pct_fall] / 100.0}]]
}

proc compare::receiver_remake {context point change} {
    return [receiver_point $context [dict get $point pin] [dict get $point state] \
        [dict get $point slew] [dict get $change factor] [dict get $change tmax]]
}

# C1 and C2 of each edge of a gate run, from the written waveform. The pin's
# 50 % crossing is found on its own voltage samples, the current is taken as
# settled after the last sample that lies more than 1 % of the edge's peak
# from its final value (the product's definition), and the source's charge
# is summed by trapezoids on either side of the crossing.
proc compare::receiver_post {point values wave} {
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
proc compare::trapezoid {samples a b} {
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
proc compare::window_samples {times currents voltages t0 t1} {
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

# The state of the larger summed charge, the first on a tie: {STATE TOTAL ...}
proc compare::larger_state {totals} {
    set best {}
    dict for {state total} $totals {
        if {$best eq "" || $total > $best_total} {
            set best $state
            set best_total $total
        }
    }
    return $best
}

# One gate item: the table's value against the simulated one, within the
# specification's bound at an unseen slew and within grid_share at a grid slew
proc compare::receiver_item {kind table simulated} {
    variable receiver_share
    variable receiver_floor
    variable grid_share
    switch -- $kind {
        unseen {set bound [expr {max($receiver_share * abs($simulated), $receiver_floor)}]}
        grid {set bound [expr {$grid_share * abs($simulated)}]}
        default {error "no receiver bound for kind $kind"}
    }
    set error [expr {$table - $simulated}]
    return [dict create kind $kind table $table simulated $simulated error $error bound $bound \
        pass [expr {abs($error) <= $bound}]]
}

# The receiver gate of the listed pins of one cell in one written library,
# at the listed unseen slews and at the table's own slews. Each edge is
# compared in the state of the larger charge summed over the table's slews,
# the product's rule. Returns a list of items {pin P edge E part C1|C2 slew S
# state ST kind unseen|grid table T simulated X error D bound B pass 0|1};
# a run that fails is an error.
proc compare::receiver_gate {context library_path pins unseen} {
    variable tmax
    set cell [dict get $context cell]
    regexp {^([A-Za-z0-9]+)_} $cell -> base
    if {![dict exists $unseen receiver $base]} {
        error "the unseen-point list has no receiver slews for $base"
    }
    set listed [dict get $unseen receiver $base]
    set points {}
    set tables [dict create]
    set slews [dict create]
    set grids [dict create]
    foreach pin $pins {
        if {![dict exists $listed $pin]} {
            error "the unseen-point list has no receiver slews for pin $pin of $base"
        }
        set written [written_receiver $library_path $cell $pin]
        dict set tables $pin $written
        set grid {}
        dict for {name table} $written {
            check_unseen_slews [dict get $table index_1] [dict get $listed $pin] "$name of $cell $pin"
            if {$grid ne "" && [dict get $table index_1] ne $grid} {
                error "the receiver tables of $cell $pin have different indices"
            }
            set grid [dict get $table index_1]
        }
        dict set slews $pin [lsort -real [concat $grid [dict get $listed $pin]]]
        dict set grids $pin $grid
        foreach state [receiver::flop_states $pin] {
            foreach slew [dict get $slews $pin] {
                lappend points [receiver_point $context $pin $state $slew 1.0 $tmax]
            }
        }
    }
    set results [deck::run_points $context $points compare::receiver_post \
        [list compare::receiver_remake $context]]
    set items {}
    foreach pin $pins {
        set by_state [dict create]
        foreach state [receiver::flop_states $pin] {
            foreach slew [dict get $slews $pin] {
                set id [format gate_%s_%s_s%g $pin $state $slew]
                set entry [dict get $results $id]
                if {![dict exists $entry result]} {
                    error "gate run $id of $cell failed: [dict get $entry void]"
                }
                dict set by_state $state $slew [dict get $entry result]
            }
        }
        foreach edge {rise fall} {
            set totals [dict create]
            dict for {state runs} $by_state {
                set sum 0.0
                foreach slew [dict get $grids $pin] {
                    set sum [expr {$sum + [dict get $runs $slew $edge total]}]
                }
                dict set totals $state $sum
            }
            set state [larger_state $totals]
            foreach slew [dict get $slews $pin] {
                set kind [expr {$slew in [dict get $grids $pin] ? "grid" : "unseen"}]
                foreach part {1 2} {
                    set table [dict get $tables $pin receiver_capacitance${part}_$edge]
                    set value [interpolate [dict get $table index_1] [dict get $table values] $slew]
                    lappend items [dict merge [dict create pin $pin edge $edge part C$part \
                        slew $slew state $state] \
                        [receiver_item $kind $value [dict get $by_state $state $slew $edge c$part]]]
                }
            }
        }
    }
    return $items
}

proc compare::miss_text {cell item} {
    return [format "%s %s %s %s at %g ps: table %.4f fF, ngspice %.4f fF, bound %.4f fF" \
        $cell [dict get $item pin] [dict get $item part] [dict get $item edge] [dict get $item slew] \
        [dict get $item table] [dict get $item simulated] [dict get $item bound]]
}

# Counts of relative errors (%) in fixed bins, for the report
proc compare::histogram {errors edges} {
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $errors {
        set bin 0
        foreach edge $edges {
            if {$value >= $edge} {
                incr bin
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

# The gate's report: every item, and for each kind its misses, its worst
# error and a histogram of the C1 and C2 errors
proc compare::receiver_report {cell corner library_path items command run} {
    set lines [list "# C1 and C2 against ngspice: $cell at $corner" "" \
        "Made by $command (lib/compare.tcl) from [file tail $library_path]; run: $run." \
        "Unseen slews: within 10 % of the simulated value or 0.03 fF, whichever is larger." \
        "Grid slews: within 1 % of the gate's own measurement of the run the table was built from." "" \
        "| pin | edge | part | slew (ps) | kind | state | table (fF) | ngspice (fF) | error (fF) | error (%) | bound (fF) | result |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    set relative [dict create unseen {} grid {}]
    set misses [dict create unseen 0 grid 0]
    set worst [dict create unseen {} grid {}]
    foreach item $items {
        set kind [dict get $item kind]
        set percent [expr {100.0 * [dict get $item error] / [dict get $item simulated]}]
        dict lappend relative $kind $percent
        if {![dict get $item pass]} {
            dict incr misses $kind
        }
        if {[dict get $worst $kind] eq "" || abs($percent) > abs([dict get $worst $kind])} {
            dict set worst $kind $percent
        }
        lappend lines [format "| %s | %s | %s | %g | %s | %s | %.4f | %.4f | %+.4f | %+.2f | %.4f | %s |" \
            [dict get $item pin] [dict get $item edge] [dict get $item part] [dict get $item slew] \
            $kind [dict get $item state] [dict get $item table] [dict get $item simulated] \
            [dict get $item error] $percent [dict get $item bound] \
            [expr {[dict get $item pass] ? "pass" : "MISS"}]]
    }
    set edges {-10 -5 -2 -1 0 1 2 5 10}
    foreach kind {unseen grid} {
        set values [dict get $relative $kind]
        lappend lines "" "Errors at $kind slews (table minus ngspice, % of ngspice), C1 and C2 together:" ""
        lappend lines "| error (%) | count |" "| --- | --- |"
        set counts [histogram $values $edges]
        for {set k 0} {$k < [llength $counts]} {incr k} {
            if {$k == 0} {
                set label "below [lindex $edges 0]"
            } elseif {$k == [llength $edges]} {
                set label "[lindex $edges end] and above"
            } else {
                set label "[lindex $edges [expr {$k - 1}]] to [lindex $edges $k]"
            }
            lappend lines "| $label | [lindex $counts $k] |"
        }
        if {[llength $values]} {
            lappend lines "" [format "%s: %d items, %d misses, worst %+.2f %%." $kind [llength $values] \
                [dict get $misses $kind] [dict get $worst $kind]]
        } else {
            lappend lines "" "$kind: no items."
        }
    }
    return [join $lines \n]\n
}
