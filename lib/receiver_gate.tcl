# The receiver gate, which checks the written C1 and C2 tables against ngspice

package require allcorner::deck
package require allcorner::receiver
package require allcorner::kit
package require allcorner::table
package require allcorner::gate
package require allcorner::gate_runs
package provide allcorner::receiver_gate 1.0

namespace eval receiver_gate {
    # The specification's bound on C1 and C2: 10 % of the simulated value or
    # 0.03 fF, whichever is larger
    variable share 0.10
    variable floor 0.03
    # At the table's own slews the written value and the gate's measurement
    # of the same run differ only by the two codes and the 0.0001 fF format,
    # so a wrong index, edge or state shows as more than 1 %
    variable grid_share 0.01
}

# Every unseen slew lies strictly inside an interval of the index, and every
# interval holds one
proc receiver_gate::check_unseen_slews {index slews where} {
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
proc receiver_gate::written {library_path cell pin} {
    table::receiver [kit::parse $library_path] $cell $pin [file tail $library_path]
}

# The state of the larger summed charge, the first on a tie: {STATE TOTAL ...}
proc receiver_gate::larger_state {totals} {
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
proc receiver_gate::item {kind table simulated} {
    variable share
    variable floor
    variable grid_share
    switch -- $kind {
        unseen {set bound [expr {max($share * abs($simulated), $floor)}]}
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
proc receiver_gate::run {context library_path pins unseen} {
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
        set written [written $library_path $cell $pin]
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
        # The pin's window factor at the corner, from the probes of its build
        set factor [spice::in_phase receiver {receiver::corner_factor $context $pin}]
        foreach state [receiver::flop_states [dict get $context roles] $pin] {
            foreach slew [dict get $slews $pin] {
                lappend points [receiver_gate::point $context $pin $state $slew $factor $gate::tmax]
            }
        }
    }
    set results [deck::run_points $context $points gate_runs::receiver_post \
        [list receiver_gate::remake $context]]
    set items {}
    foreach pin $pins {
        set by_state [dict create]
        foreach state [receiver::flop_states [dict get $context roles] $pin] {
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
                        [item $kind $value [dict get $by_state $state $slew $edge c$part]]]
                }
            }
        }
    }
    return $items
}

proc receiver_gate::miss_text {cell item} {
    return [format "%s %s %s %s at %g ps: table %.4f fF, ngspice %.4f fF, bound %.4f fF" \
        $cell [dict get $item pin] [dict get $item part] [dict get $item edge] [dict get $item slew] \
        [dict get $item table] [dict get $item simulated] [dict get $item bound]]
}

# The gate's report: every item, and for each kind its misses, its worst
# error and a histogram of the C1 and C2 errors
proc receiver_gate::report {cell corner library_path items command run} {
    set lines [list "# C1 and C2 against ngspice: $cell at $corner" "" \
        "Made by $command (lib/receiver_gate.tcl) from [file tail $library_path]; run: $run." \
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
        lappend lines {*}[gate::histogram_rows $values $edges]
        if {[llength $values]} {
            lappend lines "" [format "%s: %d items, %d misses, worst %+.2f %%." $kind [llength $values] \
                [dict get $misses $kind] [dict get $worst $kind]]
        } else {
            lappend lines "" "$kind: no items."
        }
    }
    return [join $lines \n]\n
}

# One gate run of a pin: the product's stimulus for the state (the state
# is part of what the table means), measured only through the waveform
proc receiver_gate::point {context pin state slew factor tmax} {
    set conventions [dict get $context conventions]
    set vdd [dict get $context corner vdd]
    set skeleton [dict get $context skeleton]
    set fast [lindex [receiver::pin_slews $skeleton $pin] 0]
    set load [lindex [receiver::output_loads $skeleton] 0]
    set stimulus [receiver::flop_stimulus $conventions [dict get $context roles] $fast $pin $state $slew $factor \
        [receiver::state_pulse $context]]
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

proc receiver_gate::remake {context point change} {
    return [point $context [dict get $point pin] [dict get $point state] \
        [dict get $point slew] [dict get $change factor] [dict get $change tmax]]
}
