# Unseen-point gates: the written library's tables against direct ngspice
# runs at points no table was built from. The gate reads the tables back
# from the Liberty text and measures the runs with its own code, so neither
# the writer nor the product's measurement stands between the two.

package require allcorner::deck
package require allcorner::receiver
package require allcorner::kit
package require allcorner::table
package require allcorner::constraint
package require allcorner::driver
package require allcorner::playback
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
    if {![dict exists $unseen constraint]} {
        error "unseen-point list [file tail $path] has no constraint entry"
    }
    check_unseen_constraint [dict get $unseen constraint] "unseen-point list [file tail $path]"
    if {![dict exists $unseen playback]} {
        error "unseen-point list [file tail $path] has no playback entry"
    }
    check_unseen_playback_shape [dict get $unseen playback] "unseen-point list [file tail $path]"
    return $unseen
}

# Timed path cases of a cell from tests/cases/paths.tcl, which sets the
# dict 'paths': {capture_load L cases {{slew S net NET} ...}}. Every net has
# resistance, because a net of capacitors alone leaves the capturing pin
# unconnected in the SPEF.
proc compare::path_cases {cell {path {}}} {
    variable root
    if {$path eq ""} {
        set path [file join $root tests cases paths.tcl]
    }
    if {![file readable $path]} {
        error "path case list $path is missing"
    }
    if {![regexp {^([A-Za-z0-9]+)_} $cell -> base]} {
        error "cell name '$cell' has no base name"
    }
    set paths {}
    source $path
    set where "path case list [file tail $path]"
    if {[catch {dict exists $paths $base} found] || !$found} {
        error "$where has no cases for $base"
    }
    set entry [dict get $paths $base]
    if {[catch {dict size $entry}] || [lsort [dict keys $entry]] ni {{capture_load cases} {capture_load cases wire_misses}}} {
        error "$where: the entry of $base is not {capture_load L cases C ?wire_misses M?}"
    }
    if {![dict exists $entry wire_misses]} {
        dict set entry wire_misses {}
    }
    set load [dict get $entry capture_load]
    if {![string is double -strict $load] || $load <= 0} {
        error "$where: capture_load '$load' of $base is not a positive number"
    }
    set cases [dict get $entry cases]
    if {![llength $cases]} {
        error "$where has no cases for $base"
    }
    set seen {}
    foreach case $cases {
        if {[catch {dict size $case}] || [lsort [dict keys $case]] ne {net slew}} {
            error "$where: case '$case' of $base is not {slew S net NET}"
        }
        set slew [dict get $case slew]
        if {![string is double -strict $slew] || $slew <= 0} {
            error "$where: slew '$slew' of $base is not a positive number"
        }
        if {[catch {net_total [dict get $case net]} message]} {
            error "$where: case '$case' of $base: $message"
        }
        if {[dict get $case net kind] eq "lumped"} {
            error "$where: case '$case' of $base is a lumped net, which has no resistance"
        }
        set id [path_id $case]
        if {$id in $seen} {
            error "$where: case '$case' of $base is listed twice"
        }
        lappend seen $id
    }
    set listed {}
    set misses [dict get $entry wire_misses]
    if {[catch {llength $misses} count] || $count % 4} {
        error "$where: wire_misses of $base is not a list of CORNER ID EDGE REASON"
    }
    foreach {corner id edge reason} $misses {
        if {$id ni $seen || $edge ni {rise fall} || [string trim $reason] eq ""} {
            error "$where: wire miss '$corner $id $edge' of $base names no case and edge, or gives no reason"
        }
        if {[list $corner $id $edge] in $listed} {
            error "$where: wire miss '$corner $id $edge' of $base is listed twice"
        }
        lappend listed [list $corner $id $edge]
    }
    return $entry
}

# A run id of a path case
proc compare::path_id {case} {
    format path_s%g_%s [dict get $case slew] [string map {: _ , _} [net_label [dict get $case net]]]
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
# {receiver_capacitance1_rise TABLE ...} with TABLE from table::read
proc compare::written_receiver {library_path cell pin} {
    table::receiver [kit::parse $library_path] $cell $pin [file tail $library_path]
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
                    set value [table::lookup $table [dict create input_net_transition $slew]]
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

# Rows of a Markdown histogram table, one a bin
proc compare::histogram_rows {values edges} {
    set counts [histogram $values $edges]
    set rows {}
    for {set k 0} {$k < [llength $counts]} {incr k} {
        if {$k == 0} {
            set label "below [lindex $edges 0]"
        } elseif {$k == [llength $edges]} {
            set label "[lindex $edges end] and above"
        } else {
            set label "[lindex $edges [expr {$k - 1}]] to [lindex $edges $k]"
        }
        lappend rows "| $label | [lindex $counts $k] |"
    }
    return $rows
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
        lappend lines {*}[histogram_rows $values $edges]
        if {[llength $values]} {
            lappend lines "" [format "%s: %d items, %d misses, worst %+.2f %%." $kind [llength $values] \
                [dict get $misses $kind] [dict get $worst $kind]]
        } else {
            lappend lines "" "$kind: no items."
        }
    }
    return [join $lines \n]\n
}

# Setup and hold gate

namespace eval compare {
    variable constraint_criteria {pushout passfail}
    # Sweep around the table's value and the bound on the first passing
    # offset (ps)
    variable sweep_half 2.0
    variable sweep_step 0.2
    variable constraint_bound 1.5
    # Output levels as a share of the supply, and the pushout limit as a
    # multiple of the reference delay
    variable constraint_share 0.10
    variable pushout_limit 1.10
    # The data edge is an ideal ramp on the print-step grid, so its measured
    # distance from the clock is the asked offset to within the waveform's
    # printed digits
    variable offset_tolerance 0.005
    variable constraint_edges {-1.5 -1 -0.5 -0.2 0 0.2 0.5 1 1.5}
}

# Shape of the constraint entry of an unseen-point list: CELL -> TYPE ->
# TABLE -> four {CONSTRAINED RELATED} slew pairs, all positive and distinct.
# Where each pair lies in the index is checked against the written table.
proc compare::check_unseen_constraint {entry where} {
    if {[catch {dict size $entry} size] || !$size} {
        error "$where: the constraint entry is empty or not a dict"
    }
    dict for {cell types} $entry {
        if {[catch {dict size $types} size] || !$size} {
            error "$where: the constraint entry of $cell is empty or not a dict"
        }
        dict for {type tables} $types {
            if {[catch {dict size $tables} size] || !$size} {
                error "$where: $type of $cell is empty or not a dict"
            }
            dict for {table pairs} $tables {
                constraint::table_roles $type $table
                set name "$type $table of $cell"
                if {[llength $pairs] != 4} {
                    error "$where: $name has [llength $pairs] slew pairs instead of 4"
                }
                foreach pair $pairs {
                    if {[llength $pair] != 2} {
                        error "$where: $name has a pair '$pair' that is not two slews"
                    }
                    foreach slew $pair {
                        if {![string is double -strict $slew] || $slew <= 0} {
                            error "$where: $name has a slew '$slew' that is not a positive number"
                        }
                    }
                }
                if {[llength [lsort -unique $pairs]] != [llength $pairs]} {
                    error "$where: $name lists a slew pair twice"
                }
            }
        }
    }
}

# Each pair lies strictly inside an interval of both indices, and the last
# interval of each index holds one
proc compare::check_unseen_pairs {index_1 index_2 pairs where} {
    set last_index_1 0
    set last_index_2 0
    foreach pair $pairs {
        lassign $pair x y
        foreach value [list $x $y] index [list $index_1 $index_2] axis {index_1 index_2} {
            set inside 0
            for {set k 1} {$k < [llength $index]} {incr k} {
                if {$value > [lindex $index [expr {$k - 1}]] && $value < [lindex $index $k]} {
                    set inside $k
                }
            }
            if {!$inside} {
                error "$where: unseen pair {$pair} has $value ps, not strictly between two values of $axis $index"
            }
            if {$inside == [llength $index] - 1} {
                set last_$axis 1
            }
        }
    }
    foreach axis {index_1 index_2} {
        if {![set last_$axis]} {
            set index [set $axis]
            error "$where: no unseen pair between [lindex $index end-1] and [lindex $index end] ps of $axis"
        }
    }
}

# One constraint table of a pin read back from a written library, as
# table::read gives it. The template must put the constrained pin's slew
# first, since the unseen pairs are read that way.
proc compare::written_constraint {library_path cell pin type table} {
    set library [kit::parse $library_path]
    set file [file tail $library_path]
    set where "$type $table of pin $pin of $cell"
    set pin_node [table::pin [table::cell $library $cell $file] $pin $file]
    set arcs [table::arcs $pin_node $file -type $type]
    if {[llength $arcs] != 1} {
        error "pin $pin of $cell in $file has [llength $arcs] $type arcs instead of 1"
    }
    set node [table::group [lindex $arcs 0] $table $where $file]
    set result [table::read $library $node $where $file]
    if {[dict get $result variables] ne {constrained_pin_transition related_pin_transition}} {
        error "$where in $file: template [dict get $result template] has variables [dict get $result variables], not constrained_pin_transition and related_pin_transition"
    }
    return $result
}

# A constraint table's value at an unseen {CONSTRAINED RELATED} slew pair
proc compare::pair_value {table pair} {
    lassign $pair constrained related
    table::lookup $table [dict create constrained_pin_transition $constrained related_pin_transition $related]
}

# Pins of a written cell that have an arc of the given timing type
proc compare::constrained_pins {library_path cell type} {
    set pins {}
    set file [file tail $library_path]
    set cell_node [table::cell [kit::parse $library_path] $cell $file]
    foreach pin_node [kit::children $cell_node group pin] {
        if {[llength [table::arcs $pin_node $file -type $type]]} {
            lappend pins [lindex $pin_node 2 0]
        }
    }
    return [lsort -unique $pins]
}

# The gate's checks of one cell: each listed pair with the written table's
# value there, {pin P type T table N pair {C R} value V}
proc compare::constraint_checks {library_path cell unseen} {
    if {![regexp {^([A-Za-z0-9]+)_} $cell -> base]} {
        error "cell name '$cell' has no base name"
    }
    if {![dict exists $unseen constraint $base]} {
        error "the unseen-point list has no constraint pairs for $base"
    }
    set checks {}
    dict for {type tables} [dict get $unseen constraint $base] {
        set pins [constrained_pins $library_path $cell $type]
        if {[llength $pins] != 1} {
            error "$cell in [file tail $library_path] has $type arcs on [llength $pins] pins ([join $pins {, }]), not one"
        }
        set pin [lindex $pins 0]
        dict for {table pairs} $tables {
            set written [written_constraint $library_path $cell $pin $type $table]
            set index_1 [dict get $written index_1]
            set index_2 [dict get $written index_2]
            check_unseen_pairs $index_1 $index_2 $pairs "$type $table of $cell $pin"
            foreach pair $pairs {
                lappend checks [dict create pin $pin type $type table $table pair $pair \
                    value [pair_value $written $pair]]
            }
        }
    }
    return $checks
}

# Output pin of a flop and whether it shows the stored data inverted, from
# the ff group's next_state and the output's function: {PIN INVERTED}
proc compare::constraint_output {skeleton data_pin} {
    set flops {}
    foreach group [dict get $skeleton state] {
        if {[dict get $group type] eq "ff"} {
            lappend flops $group
        }
    }
    if {[llength $flops] != 1} {
        error "[dict get $skeleton cell] has [llength $flops] ff groups; the gate takes one"
    }
    set flop [lindex $flops 0]
    set next [string map {( {} ) {} { } {}} [dict get $flop attrs next_state]]
    if {![regexp "^(!?)$data_pin\$" $next -> data_not]} {
        error "next_state '[dict get $flop attrs next_state]' of [dict get $skeleton cell] is not $data_pin or !$data_pin"
    }
    set outputs {}
    dict for {pin data} [dict get $skeleton pins] {
        if {[dict get $data direction] eq "output"} {
            lappend outputs $pin
        }
    }
    if {[llength $outputs] != 1} {
        error "[dict get $skeleton cell] has [llength $outputs] output pins; the gate takes one"
    }
    set output [lindex $outputs 0]
    set function [string map {( {} ) {} { } {}} [dict get $skeleton pins $output function]]
    if {![regexp {^(!?)(\w+)$} $function -> output_not variable]} {
        error "function '$function' of $output is not a state variable"
    }
    lassign [dict get $flop names] state complement
    if {$variable eq $state} {
        set inverted 0
    } elseif {$variable eq $complement} {
        set inverted 1
    } else {
        error "function '$function' of $output names neither $state nor $complement"
    }
    foreach negation [list $data_not $output_not] {
        if {$negation eq "!"} {
            set inverted [expr {!$inverted}]
        }
    }
    return [list $output $inverted]
}

# What a capture must show on the output, in V: the prior level the
# state-setting cycle leaves, the stored level after the capture and the
# edge between them. Setup must store the new data, hold the old.
proc compare::constraint_levels {kind edge inverted vdd} {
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
proc compare::wave_value {times values t} {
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
proc compare::wave_crossing {times values level direction from to} {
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
proc compare::constraint_measure {point wave} {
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

proc compare::constraint_post {point values wave} {
    return [constraint_measure $point $wave]
}

# Reference delay of a run's single capture and the window factor it
# needed, which the check's sweep takes too. An output short of its stored
# level asks run_points for a longer window.
proc compare::constraint_reference_post {inverted point values wave} {
    set spec [lindex [dict get $point specs] 0]
    set expect [constraint_levels [dict get $spec kind] [dict get $spec edge] $inverted [dict get $point vdd]]
    return [dict create delay [constraint_reference $expect [lindex [constraint_measure $point $wave] 0] \
        [dict get $point vdd]] factor [dict get $point factor]]
}

proc compare::constraint_reference {expect measured vdd} {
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

# pass, fail or void for one capture. An output away from its prior level
# where the state-setting cycle ends makes the run void.
proc compare::constraint_judge {criterion expect measured vdd reference} {
    variable constraint_criteria
    variable constraint_share
    variable pushout_limit
    if {$criterion ni $constraint_criteria} {
        error "no constraint criterion '$criterion' (known: [join $constraint_criteria {, }])"
    }
    set limit [expr {$constraint_share * $vdd}]
    if {abs([dict get $measured read] - [dict get $expect prior]) > $limit} {
        return void
    }
    if {abs([dict get $measured final] - [dict get $expect stored]) > $limit} {
        return fail
    }
    set at [dict get $measured [dict get $expect edge]]
    if {$at eq ""} {
        return fail
    }
    if {$criterion eq "pushout" && $at - [dict get $measured clock] > $pushout_limit * $reference} {
        return fail
    }
    return pass
}

# Offsets of the sweep around a table value, each on the stimulus' grid of
# base plus whole print steps
proc compare::sweep_offsets {base value} {
    variable sweep_half
    variable sweep_step
    set count [expr {round(2 * $sweep_half / $sweep_step)}]
    set offsets {}
    for {set k 0} {$k <= $count} {incr k} {
        set wanted [expr {$value - $sweep_half + $k * $sweep_step}]
        set steps [expr {round(($wanted - $base) / $deck::step)}]
        lappend offsets [expr {round(($base + $steps * $deck::step) * 1e4) / 1e4}]
    }
    return $offsets
}

# Lowest offset of the unbroken run of passes that reaches the top of the
# sweep; empty when the top fails or every offset passes
proc compare::first_passing {offsets outcomes} {
    if {[llength $offsets] != [llength $outcomes] || ![llength $offsets]} {
        error "[llength $offsets] offsets and [llength $outcomes] outcomes"
    }
    foreach outcome $outcomes {
        if {$outcome ni {pass fail}} {
            error "outcome '$outcome' is neither pass nor fail"
        }
    }
    set order [lsort -real -indices $offsets]
    set first {}
    foreach index [lreverse $order] {
        if {[lindex $outcomes $index] ne "pass"} {
            return $first
        }
        set first [lindex $offsets $index]
    }
    return {}
}

# A checked item: the table's value against the first passing offset
proc compare::constraint_item {check first} {
    variable constraint_bound
    if {$first eq ""} {
        return [dict merge $check [dict create first {} error {} bound $constraint_bound pass 0]]
    }
    set error [expr {[dict get $check value] - $first}]
    return [dict merge $check [dict create first $first error $error bound $constraint_bound \
        pass [expr {abs($error) <= $constraint_bound}]]]
}

# pass or fail of one gate run's entry from run_points; a run that failed
# or is void is an error naming it
proc compare::constraint_outcome {criterion expect entry vdd reference id} {
    if {![dict exists $entry result]} {
        error "gate run $id failed: [dict get $entry void]"
    }
    set outcome [constraint_judge $criterion $expect [lindex [dict get $entry result] 0] $vdd $reference]
    if {$outcome eq "void"} {
        error [format "gate run %s is void: output at %.3f V where the state-setting cycle ends, not at its prior %.3f V" \
            $id [dict get [lindex [dict get $entry result] 0] read] [dict get $expect prior]]
    }
    return $outcome
}

proc compare::constraint_run_id {prefix check offset} {
    lassign [dict get $check pair] constrained related
    return [format %s_%s_%s_d%g_c%g_o%.3f $prefix [dict get $check type] [dict get $check table] \
        $constrained $related $offset]
}

# The gate's runs of the checks: one batch of references (pushout only)
# and one of every sweep, each run the product's stimulus for its offset.
# Returns the checks as items with their related pin, reference delay,
# offsets and outcomes.
proc compare::constraint_items {context criterion checks} {
    variable constraint_criteria
    variable tmax
    if {$criterion ni $constraint_criteria} {
        error "no constraint criterion '$criterion' (known: [join $constraint_criteria {, }])"
    }
    if {![llength $checks]} {
        error "no constraint checks for [dict get $context cell]"
    }
    set cell [dict get $context cell]
    set conventions [dict get $context conventions]
    set skeleton [dict get $context skeleton]
    set vdd [dict get $context corner vdd]
    set columns [regexp -all -inline {v\((\w+)\)} [deck::section $context capture]]

    # Stimulus of each check
    set plans {}
    foreach check $checks {
        set pin [dict get $check pin]
        set type [dict get $check type]
        set related {}
        if {[dict exists $skeleton pins $pin arcs]} {
            foreach arc [dict get $skeleton pins $pin arcs] {
                if {[dict exists $arc timing_type] && [dict get $arc timing_type] eq $type} {
                    set related [dict get $arc related_pin]
                }
            }
        }
        if {$related eq ""} {
            error "$cell has no $type arc on pin $pin"
        }
        lassign [constraint_output $skeleton $pin] output inverted
        if {[lmap {match name} $columns {set name}] ne [list $related $pin $output]} {
            error "the capture section of $cell writes [lmap {match name} $columns {set name}], not $related, $pin and $output"
        }
        set roles [constraint::table_roles $type [dict get $check table]]
        set kind [dict get $roles kind]
        set edge [dict get $roles edge]
        lassign [dict get $check pair] constrained related_slew
        set base [capture::offset_base [deck::ramp $conventions $related_slew rise] \
            [deck::ramp $conventions $constrained $edge]]
        set table [dict create kind $kind edge $edge index_1 [list $constrained] index_2 [list $related_slew]]
        lappend plans [dict create related $related inverted $inverted table $table \
            expect [constraint_levels $kind $edge $inverted $vdd] \
            offsets [sweep_offsets $base [dict get $check value]] \
            reference_offset [lindex [capture::reference_offsets $conventions $related_slew $constrained $edge] 0]]
    }

    # References
    set references [lrepeat [llength $checks] {}]
    set factors [lrepeat [llength $checks] 1.0]
    if {$criterion eq "pushout"} {
        set batches [dict create]
        foreach check $checks plan $plans {
            set offset [dict get $plan reference_offset]
            set id [constraint_run_id gate_ref $check $offset]
            set point [capture::point $context $id \
                [list [constraint::spec [dict get $plan table] 0 0 $offset]] 1.0 $tmax]
            dict lappend batches [dict get $plan inverted] $point
        }
        set results [dict create]
        dict for {inverted points} $batches {
            set results [dict merge $results [deck::run_points $context $points \
                [list compare::constraint_reference_post $inverted] [list capture::remake $context]]]
        }
        set references {}
        set factors {}
        foreach check $checks plan $plans {
            set id [constraint_run_id gate_ref $check [dict get $plan reference_offset]]
            set entry [dict get $results $id]
            if {![dict exists $entry result]} {
                error "gate reference run $id of $cell failed: [dict get $entry void]"
            }
            lappend references [dict get $entry result delay]
            lappend factors [dict get $entry result factor]
        }
    }

    # Sweeps
    set points {}
    foreach check $checks plan $plans factor $factors {
        foreach offset [dict get $plan offsets] {
            lappend points [capture::point $context [constraint_run_id gate $check $offset] \
                [list [constraint::spec [dict get $plan table] 0 0 $offset]] $factor $tmax]
        }
    }
    set results [deck::run_points $context $points compare::constraint_post [list capture::remake $context]]
    set items {}
    foreach check $checks plan $plans reference $references {
        set outcomes [lmap offset [dict get $plan offsets] {
            constraint_outcome $criterion [dict get $plan expect] \
                [dict get $results [constraint_run_id gate $check $offset]] $vdd $reference \
                [constraint_run_id gate $check $offset]
        }]
        set item [constraint_item $check [first_passing [dict get $plan offsets] $outcomes]]
        lappend items [dict merge $item [dict create related [dict get $plan related] reference $reference \
            offsets [dict get $plan offsets] outcomes $outcomes]]
    }
    return $items
}

proc compare::constraint_miss_text {cell item} {
    variable sweep_half
    lassign [dict get $item pair] constrained related
    set where [format "%s %s %s %s at %g ps, %g ps: table %.2f ps" $cell [dict get $item pin] \
        [dict get $item type] [dict get $item table] $constrained $related [dict get $item value]]
    if {[dict get $item first] eq ""} {
        return [format "%s, no transition from %.2f to %.2f ps (error beyond %g ps)" $where \
            [lindex [dict get $item offsets] 0] [lindex [dict get $item offsets] end] $sweep_half]
    }
    return [format "%s, first passing offset %.2f ps, error %+.2f ps, bound %.1f ps" $where \
        [dict get $item first] [dict get $item error] [dict get $item bound]]
}

# The gate's report: every item, a histogram of the errors and a summary
proc compare::constraint_report {cell corner library_path criterion items command run} {
    variable constraint_bound
    variable constraint_edges
    variable sweep_half
    variable sweep_step
    set lines [list "# Setup and hold against ngspice: $cell at $corner" "" \
        "Made by $command (lib/compare.tcl) from [file tail $library_path]; run: $run." \
        "Criterion: $criterion. Each item sweeps the offset in $sweep_step ps steps from $sweep_half ps below to $sweep_half ps above the table's value and passes when the first passing offset lies within $constraint_bound ps of that value. A sweep without a transition is a miss." \
        "" \
        "| pin | arc | table | constrained slew (ps) | related slew (ps) | table (ps) | first passing (ps) | error (ps) | reference (ps) | result |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    set errors {}
    set misses 0
    set blank 0
    set worst {}
    foreach item $items {
        lassign [dict get $item pair] constrained related
        if {![dict get $item pass]} {
            incr misses
        }
        set reference [expr {[dict get $item reference] eq "" ? "-" : [format %.2f [dict get $item reference]]}]
        if {[dict get $item first] eq ""} {
            incr blank
            set first "none"
            set error "beyond [format %g $sweep_half]"
        } else {
            lappend errors [dict get $item error]
            if {$worst eq "" || abs([dict get $item error]) > abs($worst)} {
                set worst [dict get $item error]
            }
            set first [format %.2f [dict get $item first]]
            set error [format %+.2f [dict get $item error]]
        }
        lappend lines [format "| %s | %s | %s | %g | %g | %.2f | %s | %s | %s | %s |" \
            [dict get $item pin] [dict get $item type] [dict get $item table] $constrained $related \
            [dict get $item value] $first $error $reference [expr {[dict get $item pass] ? "pass" : "MISS"}]]
    }

    # Histogram
    lappend lines "" "Errors (table minus first passing offset, ps):" "" "| error (ps) | count |" "| --- | --- |"
    lappend lines {*}[histogram_rows $errors $constraint_edges] "| no transition in the sweep | $blank |"

    # Summary
    if {![llength $items]} {
        lappend lines "" "No items."
    } elseif {$blank} {
        lappend lines "" [format "%d items, %d misses, worst error beyond %g ps (%d without a transition in the sweep)." \
            [llength $items] $misses $sweep_half $blank]
    } else {
        lappend lines "" [format "%d items, %d misses, worst error %+.2f ps." [llength $items] $misses $worst]
    }
    return [join $lines \n]\n
}

# Playback gate

namespace eval compare {
    # The specification's bound on delay, receiver slew and driver slew: 5 %
    # of the ngspice value or 2 ps, whichever is larger
    variable playback_share 0.05
    variable playback_floor 2.0
    variable playback_figures {delay slew driver_slew}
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

# Total capacitance of a net (fF). A net is {kind lumped c C}, {kind pi
# cnear C1 r R cfar C2} or {kind line r R c C sections N}, in fF and kOhm.
proc compare::net_total {net} {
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
proc compare::net_label {net} {
    switch -- [dict get $net kind] {
        lumped {return [dict get $net c]}
        pi {return pi:[join [list [dict get $net cnear] [dict get $net r] [dict get $net cfar]] ,]}
        line {return line:[join [list [dict get $net r] [dict get $net c] [dict get $net sections]] ,]}
    }
}

# SPICE lines of a net from node 'from'; every element and node it adds
# starts with prefix. Returns {lines LINES last NODE nodes NODES}, the
# receiver's node last and the added nodes in order.
proc compare::net_lines {net from prefix} {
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
proc compare::subckt_ports {text cell} {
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
proc compare::playback_circuit {context net receiver_pin {clock_node {}}} {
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
proc compare::playback_point {context id net receiver_pin receiver_load slew factor tmax} {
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

proc compare::playback_remake {context point change} {
    return [playback_point $context [dict get $point id] [dict get $point net] \
        [dict get $point receiver_pin] [dict get $point receiver_load] [dict get $point slew] \
        [dict get $change factor] [dict get $change tmax]]
}

# Delay, receiver slew and driver slew of both edges of a reference run
# (ps). Both pins must sit on their rails at the ends of each window.
proc compare::playback_post {point values wave} {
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

# The reference runs of the cases: one batch a case, since each case is
# its own circuit. Returns ID -> {result {fall F rise R}} or {void REASON}.
proc compare::playback_reference {context cases receiver_pin receiver_load} {
    variable tmax
    set results [dict create]
    foreach case $cases {
        set id [case_id $case]
        set net [dict get $case net]
        set pin [case_receiver $case $receiver_pin]
        set circuit [dict get [playback_circuit $context $net $pin] circuit]
        set own [dict replace $context circuit $circuit]
        set load [expr {$pin eq "" ? 0.0 : $receiver_load}]
        set point [playback_point $own $id $net $pin $load [dict get $case slew] 1.0 $tmax]
        set results [dict merge $results [deck::run_points $own [list $point] compare::playback_post \
            [list compare::playback_remake $own]]]
    }
    return $results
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
proc compare::replay_deck {net edge current receiver levels} {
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

proc compare::replay_post {point values wave} {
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

# Runs the replay of one edge; returns {result {delay D slew S driver_slew
# T driver_delay D0}} or {void REASON}. Without a receiver, delay and slew
# are those of the driver pin, as in the playback.
proc compare::replay {context id net edge current receiver} {
    set conventions [dict get $context conventions]
    set vdd [dict get $context corner vdd]
    set levels [driver::thresholds $conventions $vdd $edge]
    set levels [dict create vdd $vdd vmid [dict get $levels vout] vlo [dict get $levels vlo] \
        vhi [dict get $levels vhi]]
    set deck [replay_deck $net $edge $current $receiver $levels]
    set point [dict create id $id edge $edge shift [dict get $deck shift] \
        control [dict get $deck control] sim_ns [dict get $deck sim_ns]]
    set batch [spice::run_batch [dict get $context build] [dict get $deck circuit] [list $point] \
        compare::replay_post [list [deck::code_digest]] 1]
    return [dict get $batch $id]
}

# Shape of the playback entry of an unseen-point list: CELL -> a list of
# cases {slew S net NET}, one of them with 'expect out_of_range'. Where
# each case lies on the cell's grid is checked against its CCS grid.
proc compare::check_unseen_playback_shape {entry where} {
    if {[catch {dict size $entry} size] || !$size} {
        error "$where: the playback entry is empty or not a dict"
    }
    dict for {cell cases} $entry {
        if {![llength $cases]} {
            error "$where: the playback entry of $cell has no cases"
        }
        foreach case $cases {
            check_playback_case $case "$where: playback case '$case' of $cell"
        }
    }
}

proc compare::check_playback_case {case where} {
    if {[catch {dict size $case}] || ![dict exists $case slew] || ![dict exists $case net]} {
        error "$where has no slew or no net"
    }
    foreach key [dict keys $case] {
        if {$key ni {slew net expect receiver}} {
            error "$where has an unknown field '$key'"
        }
    }
    if {[dict exists $case receiver] && [dict get $case receiver] ne "none"} {
        error "$where: receiver '[dict get $case receiver]' is not none"
    }
    set slew [dict get $case slew]
    if {![string is double -strict $slew] || $slew <= 0} {
        error "$where: slew '$slew' is not a positive number"
    }
    if {[dict exists $case expect] && [dict get $case expect] ne "out_of_range"} {
        error "$where: expect '[dict get $case expect]' is not out_of_range"
    }
    if {[catch {net_total [dict get $case net]} message]} {
        error "$where: $message"
    }
}

proc compare::out_of_range {case} {
    return [expr {[dict exists $case expect] && [dict get $case expect] eq "out_of_range"}]
}

# The receiver pin a case drives, or empty for a case judged at the driver pin
proc compare::case_receiver {case pin} {
    if {[dict exists $case receiver]} {
        return {}
    }
    return $pin
}

# Interval of a sorted index that holds x strictly inside it, counted from
# 1, or 0
proc compare::interval {index x} {
    for {set k 1} {$k < [llength $index]} {incr k} {
        if {$x > [lindex $index [expr {$k - 1}]] && $x < [lindex $index $k]} {
            return $k
        }
    }
    return 0
}

# The cases against the cell's CCS grid (slews and loads in ps and fF) and
# the least and greatest receiver capacitance of the receiver pin (fF).
# Every slew lies strictly between two grid slews. Every net's total, with
# the receiver at both its least and its greatest capacitance, lies strictly
# inside one interval of stored loads, so no case sits on a stored load and
# the lightest stays above the lightest one. A lumped case lies in the last
# interval of each axis, and one net must stop the playback as out of range.
proc compare::check_unseen_playback {cases slews loads receiver where} {
    foreach index [list $slews $loads] {
        if {[llength $index] < 2} {
            error "$where: a grid axis of [llength $index] values"
        }
        foreach value $index {
            if {![string is double -strict $value]} {
                error "$where: grid value '$value' is not a number"
            }
        }
        foreach earlier [lrange $index 0 end-1] later [lrange $index 1 end] {
            if {$later <= $earlier} {
                error "$where: grid $index does not increase"
            }
        }
    }
    if {[llength $receiver] != 2} {
        error "$where: receiver capacitance '$receiver' is not a least and a greatest value"
    }
    lassign $receiver least greatest
    if {![string is double -strict $least] || ![string is double -strict $greatest]
            || $least < 0 || $greatest < $least} {
        error "$where: receiver capacitance '$receiver' is not a range of 0 fF or more"
    }

    set range 0
    set last_slew 0
    set last_load 0
    foreach case $cases {
        check_playback_case $case "$where: case '$case'"
        set net [dict get $case net]
        set label "[net_label $net] at [dict get $case slew] ps"
        if {![interval $slews [dict get $case slew]]} {
            error "$where: $label has a slew not strictly between two grid slews of $slews"
        }
        if {[out_of_range $case]} {
            incr range
            continue
        }
        set total [net_total $net]
        if {[case_receiver $case D] eq ""} {
            set span [list $total $total]
        } else {
            set span [list [expr {$total + $least}] [expr {$total + $greatest}]]
        }
        set within [interval $loads [lindex $span 0]]
        if {!$within || [interval $loads [lindex $span 1]] != $within} {
            error [format "%s: %s has %g to %g fF with its receiver, not strictly inside one interval of the stored loads %s" \
                $where $label {*}$span $loads]
        }
        if {[dict get $net kind] eq "lumped"} {
            if {[interval $slews [dict get $case slew]] == [llength $slews] - 1} {
                set last_slew 1
            }
            if {$within == [llength $loads] - 1} {
                set last_load 1
            }
        }
    }
    if {!$range} {
        error "$where: no out-of-range net"
    }
    if {!$last_slew} {
        error "$where: no lumped case between the grid slews [lindex $slews end-1] and [lindex $slews end] ps"
    }
    if {!$last_load} {
        error "$where: no lumped case between the stored loads [lindex $loads end-1] and [lindex $loads end] fF"
    }
}

# The playback cases of a cell from the unseen-point list
proc compare::playback_cases {unseen cell} {
    if {![regexp {^([A-Za-z0-9]+)_} $cell -> base]} {
        error "cell name '$cell' has no base name"
    }
    if {![dict exists $unseen playback $base]} {
        error "the unseen-point list has no playback cases for $base"
    }
    return [dict get $unseen playback $base]
}

# A run id of a case. ngspice's echo prints a comma as a space, so the id
# takes none.
proc compare::case_id {case} {
    set id [format playback_s%g_%s [dict get $case slew] [string map {: _ , _} [net_label [dict get $case net]]]]
    if {[dict exists $case receiver]} {
        append id _driver
    }
    return $id
}

# The CCS grid of a cell in a written library, read as the playback reads
# it, and the least and greatest C1 or C2 of its receiver pin:
# {slews S loads L receiver {LEAST GREATEST}}
proc compare::playback_grid {library_path cell receiver_pin} {
    set model [playback::model $library_path $cell [list $cell $receiver_pin]]
    set slews {}
    set loads {}
    dict for {edge vectors} [dict get $model vectors] {
        foreach vector $vectors {
            lappend slews [dict get $vector slew]
            lappend loads [dict get $vector load]
        }
    }
    set values {}
    dict for {edge tables} [dict get $model receiver tables] {
        dict for {stage table} $tables {
            lappend values {*}[join [dict get $table values]]
        }
    }
    set values [lsort -real $values]
    return [dict create slews [lsort -real -unique $slews] loads [lsort -real -unique $loads] \
        receiver [list [lindex $values 0] [lindex $values end]]]
}

# One playback of a case and edge: {result R} or {error MESSAGE errorcode
# CODE}. A result without its figures, current or receiver counts as an
# error.
proc compare::playback_call {playback library_path cell slew net edge receiver} {
    set status [catch {{*}$playback $library_path $cell $slew $net $edge $receiver} result options]
    if {$status == 1} {
        return [dict create error $result errorcode [dict get $options -errorcode]]
    }
    if {$status != 0 && $status != 2} {
        return [dict create error "playback ended with return code $status" errorcode NONE]
    }
    if {[catch {playback_result $result $receiver} message]} {
        return [dict create error "garbled playback result: $message" errorcode NONE]
    }
    return [dict create result $result]
}

proc compare::playback_result {result receiver} {
    if {[catch {dict size $result}]} {
        error "not a dict"
    }
    foreach key {delay slew driver_slew cpu} {
        if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
            error "no number $key"
        }
    }
    if {![dict exists $result current] || [llength [dict get $result current]] != 2} {
        error "no current {TIMES CURRENTS}"
    }
    if {$receiver ne ""} {
        if {![dict exists $result receiver] || [catch {dict size [dict get $result receiver]}]} {
            error "no receiver"
        }
        foreach key {c1 c2 vmid} {
            if {![dict exists $result receiver $key] || ![string is double -strict [dict get $result receiver $key]]} {
                error "no number receiver $key"
            }
        }
    }
}

# One figure of an item against its bound
proc compare::playback_figure {ngspice playback} {
    variable playback_share
    variable playback_floor
    set error [expr {$playback - $ngspice}]
    set bound [expr {max($playback_share * abs($ngspice), $playback_floor)}]
    return [dict create ngspice $ngspice playback $playback error $error bound $bound \
        pass [expr {abs($error) <= $bound}]]
}

# A gate item of one case and edge. reference and replay are run entries
# ({result FIGURES} or {void REASON}, the replay empty when there was no
# playback to replay), playback what playback_call returns. The item
# passes when all three runs gave figures and every figure is within its
# bound.
proc compare::playback_item {case edge reference playback replay} {
    variable playback_figures
    set item [dict create case [net_label [dict get $case net]] slew [dict get $case slew] net [dict get $case net] \
        edge $edge kind figures ngspice {} playback {} second {} figures {} integrator {} model {} \
        cpu {} reasons {}]
    if {[dict exists $reference result]} {
        dict set item ngspice [dict get $reference result]
    } else {
        dict lappend item reasons "ngspice run void: [dict get $reference void]"
    }
    if {[dict exists $playback result]} {
        dict set item playback [dict get $playback result]
        dict set item cpu [dict get $playback result cpu]
    } else {
        dict lappend item reasons "playback failed: [dict get $playback error]"
    }
    if {[dict exists $replay result]} {
        dict set item second [dict get $replay result]
    } elseif {[dict exists $replay void]} {
        dict lappend item reasons "replay void: [dict get $replay void]"
    }
    foreach name $playback_figures {
        if {[dict get $item ngspice] ne "" && [dict get $item playback] ne ""} {
            set figure [playback_figure [dict get $item ngspice $name] [dict get $item playback $name]]
            dict set item figures $name $figure
            if {![dict get $figure pass]} {
                dict lappend item reasons [format "%s %+.2f ps, bound %.2f ps" [string map {_ " "} $name] \
                    [dict get $figure error] [dict get $figure bound]]
            }
        }
        if {[dict get $item second] ne ""} {
            set second [dict get $item second $name]
            if {[dict get $item playback] ne ""} {
                dict set item integrator $name [expr {[dict get $item playback $name] - $second}]
            }
            if {[dict get $item ngspice] ne ""} {
                dict set item model $name [expr {$second - [dict get $item ngspice $name]}]
            }
        }
    }
    if {[dict get $item playback] ne "" && $replay eq ""} {
        dict lappend item reasons "the playback's current was not replayed"
    }
    dict set item pass [expr {![llength [dict get $item reasons]]}]
    return $item
}

# The item of the out-of-range net at one edge: it passes only when the
# playback stops with its out-of-range error
proc compare::playback_range_item {case edge playback} {
    set item [dict create case [net_label [dict get $case net]] slew [dict get $case slew] net [dict get $case net] \
        edge $edge kind out_of_range cpu {} reasons {}]
    if {[dict exists $playback result]} {
        dict set item outcome "figures"
        dict lappend item reasons "the playback gave figures for a net beyond its lightest curve"
    } elseif {[lrange [dict get $playback errorcode] 0 1] eq {PLAYBACK RANGE}} {
        dict set item outcome [dict get $playback error]
    } else {
        dict set item outcome "error: [dict get $playback error]"
        dict lappend item reasons "the playback stopped with another error: [dict get $playback error]"
    }
    dict set item pass [expr {![llength [dict get $item reasons]]}]
    return $item
}

# The playback gate of one cell: every case of the unseen-point list on
# both edges, the playback against the transistor-level reference with the
# replay of the playback's own current beside it. Returns the items.
proc compare::playback_gate {context library_path grid cases playback receiver_pin} {
    set cell [dict get $context cell]
    if {[namespace which -command [lindex $playback 0]] eq ""} {
        error "playback command '[lindex $playback 0]' does not exist"
    }
    check_unseen_playback $cases [dict get $grid slews] [dict get $grid loads] [dict get $grid receiver] \
        "playback cases of $cell"
    set receiver_load [lindex [dict get $grid receiver] 0]

    set played [dict create]
    foreach case $cases {
        set pin [case_receiver $case $receiver_pin]
        set receiver [expr {$pin eq "" ? "" : [list $cell $pin]}]
        foreach edge {rise fall} {
            dict set played [case_id $case] $edge [playback_call $playback $library_path $cell \
                [dict get $case slew] [dict get $case net] $edge $receiver]
        }
    }
    set measured [lmap case $cases {
        if {[out_of_range $case]} continue
        set case
    }]
    set references [playback_reference $context $measured $receiver_pin $receiver_load]

    set items {}
    foreach case $cases {
        set id [case_id $case]
        foreach edge {rise fall} {
            set playback_entry [dict get $played $id $edge]
            if {[out_of_range $case]} {
                lappend items [playback_range_item $case $edge $playback_entry]
                continue
            }
            set entry [dict get $references $id]
            set reference [expr {[dict exists $entry result]
                ? [dict create result [dict get $entry result $edge]] : $entry}]
            set replay {}
            if {[dict exists $playback_entry result]} {
                set result [dict get $playback_entry result]
                set used [expr {[dict exists $result receiver] ? [dict get $result receiver] : ""}]
                if {[catch {replay $context ${id}_$edge [dict get $case net] $edge \
                        [dict get $result current] $used} replay]} {
                    set replay [dict create void $replay]
                }
            }
            lappend items [playback_item $case $edge $reference $playback_entry $replay]
        }
    }
    return $items
}

proc compare::playback_miss_text {cell item} {
    return [format "%s playback %s at %g ps, %s: %s" $cell [dict get $item case] [dict get $item slew] \
        [dict get $item edge] [join [dict get $item reasons] "; "]]
}

# The item whose figure comes nearest its bound, or exceeds it most:
# {item ITEM figure F} or empty when no item has the figure
proc compare::playback_worst {items name} {
    set worst {}
    foreach item $items {
        if {[dict get $item kind] ne "figures" || ![dict exists $item figures $name]} {
            continue
        }
        set figure [dict get $item figures $name]
        set share [expr {abs([dict get $figure error]) / [dict get $figure bound]}]
        if {$worst eq "" || $share > $largest} {
            set largest $share
            set worst [dict create item $item figure $figure]
        }
    }
    return $worst
}

# The misses of a report's items, one line each with its reasons, after a
# heading; nothing when every item passed
proc compare::miss_lines {items edge_label} {
    set reasons {}
    foreach item $items {
        if {![dict get $item pass]} {
            lappend reasons "- [dict get $item case] at [dict get $item slew] ps, $edge_label[dict get $item edge]: [join [dict get $item reasons] {; }]"
        }
    }
    if {![llength $reasons]} {
        return {}
    }
    return [list "" "Misses:" "" {*}$reasons]
}

# A report cell: the number in the format, or a dash when there is none
proc compare::report_number {value {format %.2f}} {
    if {$value eq ""} {
        return -
    }
    return [format $format $value]
}

# The gate's report: every case and edge against ngspice, the replay and
# the two errors it separates, the playback's CPU time and the worst figures
proc compare::playback_report {cell corner library_path items command run} {
    variable playback_figures
    set lines [list "# CCS playback against ngspice: $cell at $corner" "" \
        "Made by $command (lib/compare.tcl) from [file tail $library_path]; run: $run." \
        "Each case drives its net from the transistor-level $cell into the data pin of a second one whose clock is held low, once in ngspice and once in the playback of the library's CCS vectors. A case marked 'no receiver' drives the net alone and is judged at the driver pin. Delay is taken from the clock's 50 % to the receiver pin's 50 %, and slews from 10 to 90 %, all in ps. A figure passes within 5 % of the ngspice value or 2 ps, whichever is larger, and an item passes when its delay, receiver slew and driver slew all pass." \
        "" \
        "| case | clock slew | edge | delay ngspice | delay playback | difference | bound | receiver slew ngspice | receiver slew playback | difference | bound | driver slew ngspice | driver slew playback | difference | bound | result |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    set misses 0
    set ranges {}
    set cpu [dict create]
    foreach item $items {
        if {![dict get $item pass]} {
            incr misses
        }
        set result [expr {[dict get $item pass] ? "pass" : "MISS"}]
        if {[dict get $item kind] eq "out_of_range"} {
            lappend ranges "| [dict get $item case] | [dict get $item slew] | [dict get $item edge] | [dict get $item outcome] | $result |"
            continue
        }
        set key [list [dict get $item case] [dict get $item slew]]
        if {[dict get $item cpu] ne ""} {
            dict set cpu $key [expr {([dict exists $cpu $key] ? [dict get $cpu $key] : 0.0) + [dict get $item cpu]}]
        }
        set cells [list [dict get $item case] [dict get $item slew] [dict get $item edge]]
        foreach name $playback_figures {
            if {[dict exists $item figures $name]} {
                set figure [dict get $item figures $name]
                lappend cells [report_number [dict get $figure ngspice]] [report_number [dict get $figure playback]] \
                    [report_number [dict get $figure error] %+.2f] [report_number [dict get $figure bound]]
                continue
            }
            foreach part {ngspice playback} {
                lappend cells [report_number [expr {[dict exists $item $part $name] ? [dict get $item $part $name] : ""}]]
            }
            lappend cells - -
        }
        lappend cells $result
        lappend lines "| [join $cells { | }] |"
    }

    # Replay
    lappend lines "" "The replay drives the same net in ngspice from the playback's own driver current, with the receiver as the C1 and C2 that the playback used. The playback minus the replay is the integrator's error, and the replay minus ngspice is the model's. Neither is gated." "" \
        "| case | clock slew | edge | delay replay | receiver slew replay | driver slew replay | delay integrator | receiver slew integrator | driver slew integrator | delay model | receiver slew model | driver slew model |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach item $items {
        if {[dict get $item kind] ne "figures"} {
            continue
        }
        set cells [list [dict get $item case] [dict get $item slew] [dict get $item edge]]
        foreach part {second integrator model} format {%.2f %+.2f %+.2f} {
            foreach name $playback_figures {
                lappend cells [report_number [expr {[dict exists $item $part $name] ? [dict get $item $part $name] : ""}] $format]
            }
        }
        lappend lines "| [join $cells { | }] |"
    }

    if {[llength $ranges]} {
        lappend lines "" "A net that runs ahead of the lightest stored curve must stop the playback with its out-of-range error." "" \
            "| case | clock slew | edge | playback | result |" "| --- | --- | --- | --- | --- |" {*}$ranges
    }

    lappend lines "" "| case | clock slew | playback CPU of both edges (s) |" "| --- | --- | --- |"
    dict for {key seconds} $cpu {
        lappend lines "| [lindex $key 0] | [lindex $key 1] | [format %.2f $seconds] |"
    }

    # Worst figures and misses
    lappend lines "" "The worst figure of each kind is the one nearest its bound, or furthest past it." "" \
        "| figure | error | ngspice | error (%) | bound | share of bound (%) | case | clock slew | edge |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach name $playback_figures label {delay {receiver slew} {driver slew}} {
        set worst [playback_worst $items $name]
        if {$worst eq ""} {
            lappend lines "| $label | none | - | - | - | - | - | - | - |"
            continue
        }
        set item [dict get $worst item]
        set figure [dict get $worst figure]
        lappend lines [format "| %s | %+.2f | %.2f | %+.2f | %.2f | %.0f | %s | %g | %s |" $label \
            [dict get $figure error] [dict get $figure ngspice] \
            [expr {100.0 * [dict get $figure error] / [dict get $figure ngspice]}] [dict get $figure bound] \
            [expr {100.0 * abs([dict get $figure error]) / [dict get $figure bound]}] \
            [dict get $item case] [dict get $item slew] [dict get $item edge]]
    }
    lappend lines {*}[miss_lines $items {}]
    lappend lines "" [format "%d items, %d misses." [llength $items] $misses]
    return [join $lines \n]\n
}

# Timed paths

namespace eval compare {
    # The specification's bound on a whole timed path: 10 % of the ngspice
    # arrival
    variable path_share 0.10
    # OpenSTA's delay calculators of the four-way table, our library under
    # each; the gated one first
    variable path_calculators {ccs_ceff prima dmp_ceff_elmore}
    # Clock period of OpenSTA's setup check (ps), and how far its slack may
    # lie from the period less the setup time and the arrival, each of
    # which it prints to 0.0001 ps
    variable path_period 500.0
    variable slack_tolerance 0.001
    # The wire's own delay, from the driver pin's 50 % to the receiver
    # pin's, must lie within 10 % or 2 ps of ngspice's, whichever is
    # larger, but for the misses listed with the cases
    variable wire_floor 2.0
}

# The kit ships one library, at its TT card, nominal supply and nominal
# temperature; its column is timed at that corner alone
proc compare::kit_corner {context} {
    set corner [dict get $context corner]
    set conventions [dict get $context conventions]
    expr {[string match *_TT [dict get $corner card]] && [dict get $corner supply] eq "nominal"
        && [dict get $corner temp] == [dict get $conventions nom_temperature]}
}

# The ngspice runs of the timed paths: the deck's flop launches into the
# case's net, whose far node is the data pin of a second flop clocked by
# the same clock node. Returns ID -> {result {fall F rise R}} or {void
# REASON}, where F and R are playback_post's figures of the QN edge, which
# is the data edge at the capturing pin: delay is the arrival there from
# the launching clock's 50 %.
#
# The cases of one net share its circuit, so their slews run as one batch
# across the context's jobs.
proc compare::path_reference {context cases data_pin clock_pin receiver_load} {
    variable tmax
    set by_net [dict create]
    foreach case $cases {
        dict lappend by_net [dict get $case net] $case
    }
    set results [dict create]
    dict for {net shared} $by_net {
        set circuit [dict get [playback_circuit $context $net $data_pin $clock_pin] circuit]
        set own [dict replace $context circuit $circuit]
        set points [lmap case $shared {
            playback_point $own [path_id $case] $net $data_pin $receiver_load [dict get $case slew] 1.0 $tmax
        }]
        set results [dict merge $results [deck::run_points $own $points compare::playback_post \
            [list compare::playback_remake $own]]]
    }
    return $results
}

# One OpenSTA figure set of a case and data edge, or a reason it is missing
proc compare::path_sta_figures {timed name id edge} {
    if {![dict exists $timed $name]} {
        return [dict create error "no $name run"]
    }
    set entry [dict get $timed $name]
    if {[dict exists $entry error]} {
        return [dict create error "$name run failed: [dict get $entry error]"]
    }
    if {![dict exists $entry result cases $id $edge arrival]} {
        return [dict create error "$name run has no $edge arrival of $id"]
    }
    return [dict create result [dict get $entry result cases $id $edge]]
}

# A gate item of one case and data edge. reference is the ngspice run
# entry of the edge ({result F} or {void REASON}), timed what path_timing
# returns, playback what playback_call returns. The item passes when
# ngspice and every OpenSTA run gave figures, the playback ran, and the
# ccs_ceff arrival lies within 10 % of the ngspice arrival.
proc compare::path_item {case edge reference timed playback kit {listed {}}} {
    variable path_share
    variable wire_floor
    variable path_calculators
    variable path_period
    variable slack_tolerance
    set id [path_id $case]
    set item [dict create id $id case [net_label [dict get $case net]] slew [dict get $case slew] \
        net [dict get $case net] edge $edge ngspice {} sta {} playback {} refused {} figure {} wire {} reasons {}]
    if {[dict exists $reference result]} {
        dict set item ngspice [dict get $reference result]
    } else {
        dict lappend item reasons "ngspice run void: [dict get $reference void]"
    }
    set names $path_calculators
    if {$kit} {
        lappend names kit
    }
    foreach name $names {
        set figures [path_sta_figures $timed $name $id $edge]
        if {[dict exists $figures error]} {
            dict lappend item reasons [dict get $figures error]
        } else {
            dict set item sta $name [dict get $figures result]
        }
    }
    # The playback refuses a receiver slew outside D's receiver tables,
    # which stands only where ngspice's slew at D lies outside them too
    if {[dict exists $playback result]} {
        dict set item playback [dict get $playback result]
    } elseif {[lrange [dict get $playback errorcode] 0 1] eq {PLAYBACK RECEIVER_RANGE}} {
        lassign [lrange [dict get $playback errorcode] 2 3] least greatest
        dict set item refused [dict get $playback error]
        if {[dict get $item ngspice] eq ""} {
            dict lappend item reasons "playback refused, with no ngspice slew to judge it by: [dict get $playback error]"
        } elseif {[dict get $item ngspice slew] >= $least && [dict get $item ngspice slew] <= $greatest} {
            dict lappend item reasons [format "playback refused, yet ngspice's slew at D of %.2f ps lies inside %g to %g ps: %s" \
                [dict get $item ngspice slew] $least $greatest [dict get $playback error]]
        }
    } else {
        dict lappend item reasons "playback failed: [dict get $playback error]"
    }

    set gated [lindex $path_calculators 0]
    if {[dict get $item ngspice] ne "" && [dict exists $item sta $gated]} {
        set ngspice [dict get $item ngspice delay]
        set sta [dict get $item sta $gated arrival]
        set error [expr {$sta - $ngspice}]
        set bound [expr {$path_share * abs($ngspice)}]
        dict set item figure [dict create ngspice $ngspice sta $sta error $error bound $bound \
            pass [expr {abs($error) <= $bound}]]
        if {abs($error) > $bound} {
            dict lappend item reasons [format "arrival %+.2f ps (%+.1f %%), bound %.2f ps" \
                $error [expr {100.0 * $error / $ngspice}] $bound]
        }
    }

    # The wire's delay, where a listed miss stands only while it misses
    if {[dict get $item ngspice] ne "" && [dict exists $item sta $gated driver_arrival]} {
        set ngspice [expr {[dict get $item ngspice delay] - [dict get $item ngspice driver_delay]}]
        set sta [expr {[dict get $item sta $gated arrival] - [dict get $item sta $gated driver_arrival]}]
        set error [expr {$sta - $ngspice}]
        set bound [expr {max($path_share * abs($ngspice), $wire_floor)}]
        dict set item wire [dict create ngspice $ngspice sta $sta error $error bound $bound \
            pass [expr {abs($error) <= $bound}] listed $listed]
        if {abs($error) > $bound && $listed eq ""} {
            dict lappend item reasons [format "wire delay %+.2f ps against %.2f ps, bound %.2f ps" $error $ngspice $bound]
        } elseif {abs($error) <= $bound && $listed ne ""} {
            dict lappend item reasons [format "listed wire miss (%s) now passes at %+.2f ps against %.2f ps; take it off the list" \
                $listed $error $ngspice]
        }
    } elseif {$listed ne ""} {
        dict lappend item reasons "listed wire miss ($listed) has no wire delay to judge"
    } elseif {[dict exists $item sta $gated] && ![dict exists $item sta $gated driver_arrival]} {
        dict lappend item reasons "$gated run gives no arrival at the driver pin"
    }

    # OpenSTA's slack, where it times a setup check, against the period
    # less the setup time and the arrival
    if {[dict exists $item sta $gated]} {
        set figures [dict get $item sta $gated]
        set named [llength [lmap name {setup slack} {if {![dict exists $figures $name]} continue; set name}]]
        if {$named == 1} {
            dict lappend item reasons "$gated run gives one of setup time and slack without the other"
        } elseif {$named == 2} {
            set expected [expr {$path_period - [dict get $figures setup] - [dict get $figures arrival]}]
            if {abs([dict get $figures slack] - $expected) > $slack_tolerance} {
                dict lappend item reasons [format "slack %.4f ps is not the period less setup and arrival, %.4f ps" \
                    [dict get $figures slack] $expected]
            }
        }
    }
    dict set item pass [expr {![llength [dict get $item reasons]]}]
    return $item
}

# The path gate of one cell at one corner. timing is the command that
# returns OpenSTA's figures (path_timing's arguments follow it), playback
# the playback command. Returns {items ITEMS timed TIMED}.
proc compare::path_gate {context library_path entry timing playback folder} {
    set cell [dict get $context cell]
    set skeleton [dict get $context skeleton]
    lassign [path_pins $skeleton] clock_pin data_pin
    if {[namespace which -command [lindex $playback 0]] eq ""} {
        error "playback command '[lindex $playback 0]' does not exist"
    }
    set cases [dict get $entry cases]
    set grid [playback_grid $library_path $cell $data_pin]
    set receiver_load [lindex [dict get $grid receiver] 0]

    set timed [{*}$timing $context $library_path $entry $folder]
    set references [path_reference $context $cases $data_pin $clock_pin $receiver_load]
    set kit [kit_corner $context]
    set corner [dict get $context corner name]
    set listed [dict create]
    foreach {name id edge reason} [expr {[dict exists $entry wire_misses] ? [dict get $entry wire_misses] : {}}] {
        if {$name eq $corner} {
            dict set listed $id $edge $reason
        }
    }
    set items {}
    foreach case $cases {
        set id [path_id $case]
        set entry_run [dict get $references $id]
        foreach edge {rise fall} {
            set reference [expr {[dict exists $entry_run result]
                ? [dict create result [dict get $entry_run result $edge]] : $entry_run}]
            set played [playback_call $playback $library_path $cell [dict get $case slew] \
                [dict get $case net] $edge [list $cell $data_pin]]
            lappend items [path_item $case $edge $reference $timed $played $kit \
                [expr {[dict exists $listed $id $edge] ? [dict get $listed $id $edge] : ""}]]
        }
    }
    return [dict create items $items timed $timed]
}

# The clock pin and the data pin of a flop's skeleton: the one clock input
# and the one other input
proc compare::path_pins {skeleton} {
    set clocks {}
    set data {}
    dict for {pin fields} [dict get $skeleton pins] {
        if {[dict get $fields direction] ne "input"} {
            continue
        }
        if {[dict exists $fields clock] && [dict get $fields clock]} {
            lappend clocks $pin
        } else {
            lappend data $pin
        }
    }
    if {[llength $clocks] != 1 || [llength $data] != 1} {
        error "a timed path needs one clock and one data input, the skeleton has clocks {$clocks} and inputs {$data}"
    }
    return [list [lindex $clocks 0] [lindex $data 0]]
}

proc compare::path_miss_text {cell item} {
    return [format "%s path %s at %g ps, data %s: %s" $cell [dict get $item case] [dict get $item slew] \
        [dict get $item edge] [join [dict get $item reasons] "; "]]
}

# The item whose arrival error comes nearest its bound, or exceeds it most
proc compare::path_worst {items} {
    set worst {}
    foreach item $items {
        if {![dict exists $item figure bound]} {
            continue
        }
        set figure [dict get $item figure]
        set share [expr {abs([dict get $figure error]) / [dict get $figure bound]}]
        if {$worst eq "" || $share > $largest} {
            set largest $share
            set worst $item
        }
    }
    return $worst
}

# A value and its error against ngspice in percent, or a dash
proc compare::against {value ngspice} {
    if {$value eq ""} {
        return -
    }
    if {$ngspice eq "" || $ngspice == 0} {
        return [format %.2f $value]
    }
    format "%.2f (%+.1f %%)" $value [expr {100.0 * ($value - $ngspice) / $ngspice}]
}

# A figure of one column of the four-way table: what ngspice, the playback
# or an OpenSTA run gave for arrival or far-end slew, or empty
proc compare::path_column {item column figure} {
    switch -- $column {
        ngspice - playback {
            set source [dict get $item $column]
            set name [dict get {arrival delay slew slew} $figure]
            return [expr {$source ne "" && [dict exists $source $name] ? [dict get $source $name] : ""}]
        }
        default {
            return [expr {[dict exists $item sta $column $figure] ? [dict get $item sta $column $figure] : ""}]
        }
    }
}

proc compare::path_columns {items} {
    variable path_calculators
    set columns [concat ngspice playback $path_calculators]
    foreach item $items {
        if {[dict exists $item sta kit]} {
            return [concat $columns kit]
        }
    }
    return $columns
}

# The four-way tables of a corner's items, arrival and far-end slew, and
# the range of each column's error
proc compare::four_way_tables {items} {
    set columns [path_columns $items]
    set heads [dict create ngspice ngspice playback "our playback" ccs_ceff "OpenSTA ccs_ceff" \
        prima "OpenSTA prima" dmp_ceff_elmore "OpenSTA dmp_ceff_elmore" kit "kit TT library, dmp_ceff_elmore"]
    set lines {}
    set ranges [dict create]
    foreach figure {arrival slew} title {"Arrival at D (ps)" "Slew at D, 10 to 90 % (ps)"} {
        lappend lines "" "### $title" "" \
            "| case | clock slew | data edge | [join [lmap column $columns {dict get $heads $column}] { | }] |" \
            "| [join [lrepeat [expr {[llength $columns] + 3}] ---] { | }] |"
        foreach item $items {
            set ngspice [path_column $item ngspice $figure]
            set cells [list [dict get $item case] [dict get $item slew] [dict get $item edge]]
            foreach column $columns {
                set value [path_column $item $column $figure]
                if {$column eq "playback" && [dict get $item refused] ne ""} {
                    lappend cells refused
                    continue
                }
                if {$column eq "ngspice"} {
                    lappend cells [report_number $value]
                    continue
                }
                lappend cells [against $value $ngspice]
                if {$value ne "" && $ngspice ne "" && $ngspice != 0} {
                    dict lappend ranges [list $figure $column] [expr {100.0 * ($value - $ngspice) / $ngspice}]
                }
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    lappend lines "" "### Error ranges against ngspice (%)" "" \
        "| figure | [join [lmap column [lrange $columns 1 end] {dict get $heads $column}] { | }] |" \
        "| [join [lrepeat [llength $columns] ---] { | }] |"
    foreach figure {arrival slew} label {arrival {slew at D}} {
        set cells [list $label]
        foreach column [lrange $columns 1 end] {
            if {![dict exists $ranges [list $figure $column]]} {
                lappend cells -
                continue
            }
            set values [lsort -real [dict get $ranges [list $figure $column]]]
            lappend cells [format "%+.1f to %+.1f" [lindex $values 0] [lindex $values end]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# The gate's report of a corner: every case and data edge, OpenSTA's
# arrival under ccs_ceff against ngspice, then the four-way tables
proc compare::path_report {cell corner library_path items command run} {
    set slack 0
    foreach item $items {
        if {[dict exists $item sta ccs_ceff slack]} {
            set slack 1
        }
    }
    set lines [list "# Timed paths against ngspice: $cell at $corner" "" \
        "Made by $command (lib/compare.tcl) from [file tail $library_path] and our SPEF of each net; run: $run." \
        "Each case is a launching $cell whose CLK to QN arc drives the net into D of a capturing $cell, both clocked by one clock. ngspice runs the two transistor-level flops with the net between them, and OpenSTA times the same design with our library and SPEF under ccs_ceff. The figure is the data arrival at the capturing D pin, from the launching clock's 50 % to D's 50 %, in ps. It passes within 10 % of the ngspice arrival, and its wire's own delay, from QN's 50 % to D's, within 10 % or 2 ps of ngspice's, whichever is larger, but for the wire misses listed with the cases in tests/cases/paths.tcl. A listed miss that passes fails the item. Every timing run but prima's also reads OpenSTA's Elmore delay of each net back against our SPEF."]
    if {$slack} {
        lappend lines "" "The setup time and slack are OpenSTA's setup check at the capturing D with our setup table and a 500 ps clock period. They are reported, not gated."
    } else {
        lappend lines "" "The library carries no setup table at this corner, so OpenSTA times no setup check at the capturing D, and the figure is the arrival alone."
    }
    set head "| case | clock slew | data edge | arrival ngspice | arrival OpenSTA | difference | difference (%) | bound | wire ngspice | wire OpenSTA | difference | bound |"
    if {$slack} {
        append head " setup time | setup slack |"
    }
    append head " result |"
    lappend lines "" $head "| [join [lrepeat [expr {$slack ? 14 : 12}] ---] { | }] |"
    set misses 0
    foreach item $items {
        if {![dict get $item pass]} {
            incr misses
        }
        set cells [list [dict get $item case] [dict get $item slew] [dict get $item edge]]
        if {[dict get $item figure] ne ""} {
            set figure [dict get $item figure]
            lappend cells [format %.2f [dict get $figure ngspice]] [format %.2f [dict get $figure sta]] \
                [format %+.2f [dict get $figure error]] \
                [format %+.1f [expr {100.0 * [dict get $figure error] / [dict get $figure ngspice]}]] \
                [format %.2f [dict get $figure bound]]
        } else {
            lappend cells - - - - -
        }
        if {[dict get $item wire] ne ""} {
            set wire [dict get $item wire]
            lappend cells [format %.2f [dict get $wire ngspice]] [format %.2f [dict get $wire sta]] \
                [format %+.2f [dict get $wire error]] [format %.2f [dict get $wire bound]]
        } else {
            lappend cells - - - -
        }
        if {$slack} {
            foreach name {setup slack} {
                lappend cells [report_number [expr {[dict exists $item sta ccs_ceff $name] ? [dict get $item sta ccs_ceff $name] : ""}]]
            }
        }
        lappend cells [expr {[dict get $item pass] ? "pass" : "MISS"}]
        lappend lines "| [join $cells { | }] |"
    }
    set worst [path_worst $items]
    if {$worst ne ""} {
        set figure [dict get $worst figure]
        lappend lines "" [format "Worst: %s at %g ps, data %s, %+.2f ps against %.2f ps (%+.1f %%, %.0f %% of the bound)." \
            [dict get $worst case] [dict get $worst slew] [dict get $worst edge] [dict get $figure error] \
            [dict get $figure ngspice] [expr {100.0 * [dict get $figure error] / [dict get $figure ngspice]}] \
            [expr {100.0 * abs([dict get $figure error]) / [dict get $figure bound]}]]
    }

    lappend lines "" "## Four ways of timing the same net" "" \
        "Our playback integrates the library's CCS vectors into the net with D's C1 and C2. The OpenSTA columns time the design with our library under each delay calculator, one process each, and the kit column, where there is one, with the kit's shipped TT library (NLDM) at the corner it was made for. The error against ngspice is in parentheses. None of these columns is gated." \
        {*}[four_way_tables $items]

    set wires {}
    foreach item $items {
        if {[dict get $item wire] ne "" && ![dict get $item wire pass] && [dict get $item wire listed] ne ""} {
            set wire [dict get $item wire]
            lappend wires [format "- %s at %g ps, data %s: %+.2f ps against %.2f ps (%+.1f %%), bound %.2f ps; listed as %s" \
                [dict get $item case] [dict get $item slew] [dict get $item edge] [dict get $wire error] \
                [dict get $wire ngspice] [expr {100.0 * [dict get $wire error] / [dict get $wire ngspice]}] \
                [dict get $wire bound] [dict get $wire listed]]
        }
    }
    if {[llength $wires]} {
        lappend lines "" "Listed wire misses, which do not fail the gate while they miss:" "" {*}$wires
    }
    lappend lines {*}[miss_lines $items "data "]
    lappend lines "" [format "%d items, %d misses, %d listed wire misses." \
        [llength $items] $misses [llength $wires]]
    return [join $lines \n]\n
}

# RC comparison report

namespace eval compare {
    variable rc_marker "<!-- Everything below is written by bin/allcorner rc-comparison; edit above this line only. -->"
}

# The four-way tables of the path gates' saved items, one section per
# corner file (written by build::unseen), in the order given
proc compare::rc_tables {paths} {
    if {![llength $paths]} {
        error "no path gate data to compare"
    }
    set lines {}
    foreach path $paths {
        if {![file readable $path]} {
            error "path gate data $path is missing"
        }
        set handle [open $path]
        set data [read $handle]
        close $handle
        if {[catch {dict size $data}] || ![dict exists $data cell] || ![dict exists $data corner]
                || ![dict exists $data run] || ![dict exists $data items] || ![llength [dict get $data items]]} {
            error "path gate data $path is garbled or has no items"
        }
        lappend lines "" "## [dict get $data cell] at [dict get $data corner]" "" \
            "From the path gate of [dict get $data run], [llength [dict get $data items]] items."
        lappend lines {*}[four_way_tables [dict get $data items]]
    }
    return $lines
}

# The report with everything below the marker line written anew
proc compare::rc_report {report paths} {
    variable rc_marker
    if {![file readable $report]} {
        error "report $report is missing"
    }
    set handle [open $report]
    set text [read $handle]
    close $handle
    set at [string first $rc_marker $text]
    if {$at < 0} {
        error "report $report has no marker line '$rc_marker'"
    }
    set head [string range $text 0 [expr {$at + [string length $rc_marker] - 1}]]
    return "$head\n[join [rc_tables $paths] \n]\n"
}
