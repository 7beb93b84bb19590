# The setup and hold gate, which checks the written constraint tables with ngspice sweeps

package require allcorner::deck
package require allcorner::kit
package require allcorner::table
package require allcorner::constraint
package require allcorner::gate
package require allcorner::gate_runs
package provide allcorner::constraint_gate 1.0

namespace eval constraint_gate {
    variable criteria {pushout passfail}
    # Sweep around the table's value and the bound on the first passing
    # offset (ps)
    variable sweep_half 2.0
    variable sweep_step 0.2
    variable bound 1.5
    # Pushout limit as a multiple of the reference delay
    variable pushout_limit 1.10
    # Bins of the report's histogram (ps)
    variable edges {-1.5 -1 -0.5 -0.2 0 0.2 0.5 1 1.5}
}

# Each pair lies strictly inside an interval of both indices, and the last
# interval of each index holds one
proc constraint_gate::check_unseen_pairs {index_1 index_2 pairs where} {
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
proc constraint_gate::written {library_path cell pin type table} {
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
proc constraint_gate::pair_value {table pair} {
    lassign $pair constrained related
    table::lookup $table [dict create constrained_pin_transition $constrained related_pin_transition $related]
}

# Pins of a written cell that have an arc of the given timing type
proc constraint_gate::constrained_pins {library_path cell type} {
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
proc constraint_gate::checks {library_path cell unseen} {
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
            set written [written $library_path $cell $pin $type $table]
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
# the cell's roles, whose data pin must be the constrained one: {PIN INVERTED}
proc constraint_gate::output {skeleton data_pin} {
    set roles [kit::flop_roles $skeleton]
    if {[dict get $roles data] ne $data_pin} {
        error "next_state of [dict get $skeleton cell] names [dict get $roles data], not $data_pin"
    }
    return [list [dict get $roles output] [dict get $roles inverted]]
}

# pass, fail or void for one capture. An output away from its prior level
# where the state-setting cycle ends makes the run void.
proc constraint_gate::judge {criterion expect measured vdd reference} {
    variable criteria
    variable pushout_limit
    if {$criterion ni $criteria} {
        error "no constraint criterion '$criterion' (known: [join $criteria {, }])"
    }
    set limit [expr {$gate_runs::constraint_share * $vdd}]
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
proc constraint_gate::sweep_offsets {base value} {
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
proc constraint_gate::first_passing {offsets outcomes} {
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
proc constraint_gate::item {check first} {
    variable bound
    if {$first eq ""} {
        return [dict merge $check [dict create first {} error {} bound $bound pass 0]]
    }
    set error [expr {[dict get $check value] - $first}]
    return [dict merge $check [dict create first $first error $error bound $bound \
        pass [expr {abs($error) <= $bound}]]]
}

# pass or fail of one gate run's entry from run_points; a run that failed
# or is void is an error naming it
proc constraint_gate::outcome {criterion expect entry vdd reference id} {
    if {![dict exists $entry result]} {
        error "gate run $id failed: [dict get $entry void]"
    }
    set outcome [judge $criterion $expect [lindex [dict get $entry result] 0] $vdd $reference]
    if {$outcome eq "void"} {
        error [format "gate run %s is void: output at %.3f V where the state-setting cycle ends, not at its prior %.3f V" \
            $id [dict get [lindex [dict get $entry result] 0] read] [dict get $expect prior]]
    }
    return $outcome
}

proc constraint_gate::run_id {prefix check offset} {
    lassign [dict get $check pair] constrained related
    return [format %s_%s_%s_d%g_c%g_o%.3f $prefix [dict get $check type] [dict get $check table] \
        $constrained $related $offset]
}

# The gate's runs of the checks: one batch of references (pushout only)
# and one of every sweep, each run the product's stimulus for its offset.
# Returns the checks as items with their related pin, reference delay,
# offsets and outcomes.
proc constraint_gate::run {context criterion checks} {
    variable criteria
    if {$criterion ni $criteria} {
        error "no constraint criterion '$criterion' (known: [join $criteria {, }])"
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
        lassign [output $skeleton $pin] output inverted
        if {[lmap {match name} $columns {set name}] ne [list $related $pin $output]} {
            error "the capture section of $cell writes [lmap {match name} $columns {set name}], not $related, $pin and $output"
        }
        set roles [constraint::table_roles $type [dict get $check table]]
        set kind [dict get $roles kind]
        set edge [dict get $roles edge]
        lassign [dict get $check pair] constrained related_slew
        set clock_edge [dict get $context roles edge]
        set base [capture::offset_base [deck::ramp $conventions $related_slew $clock_edge] \
            [deck::ramp $conventions $constrained $edge]]
        set table [dict create kind $kind edge $edge index_1 [list $constrained] index_2 [list $related_slew]]
        lappend plans [dict create related $related inverted $inverted table $table \
            expect [gate_runs::constraint_levels $kind $edge $inverted $vdd] \
            offsets [sweep_offsets $base [dict get $check value]] \
            reference_offset [lindex [capture::reference_offsets $conventions $clock_edge $related_slew $constrained $edge] 0]]
    }

    # References
    set references [lrepeat [llength $checks] {}]
    set factors [lrepeat [llength $checks] [constraint::window_factor $context]]
    if {$criterion eq "pushout"} {
        set batches [dict create]
        foreach check $checks plan $plans {
            set offset [dict get $plan reference_offset]
            set id [run_id gate_ref $check $offset]
            set point [capture::point $context $id \
                [list [constraint::spec [dict get $plan table] 0 0 $offset]] [constraint::window_factor $context] $gate::tmax]
            dict lappend batches [dict get $plan inverted] $point
        }
        set results [dict create]
        dict for {inverted points} $batches {
            set results [dict merge $results [deck::run_points $context $points \
                [list gate_runs::constraint_reference_post $inverted] [list capture::remake $context]]]
        }
        set references {}
        set factors {}
        foreach check $checks plan $plans {
            set id [run_id gate_ref $check [dict get $plan reference_offset]]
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
            lappend points [capture::point $context [run_id gate $check $offset] \
                [list [constraint::spec [dict get $plan table] 0 0 $offset]] $factor $gate::tmax]
        }
    }
    set results [deck::run_points $context $points gate_runs::constraint_post [list capture::remake $context]]
    set items {}
    foreach check $checks plan $plans reference $references {
        set outcomes [lmap offset [dict get $plan offsets] {
            outcome $criterion [dict get $plan expect] \
                [dict get $results [run_id gate $check $offset]] $vdd $reference \
                [run_id gate $check $offset]
        }]
        set item [item $check [first_passing [dict get $plan offsets] $outcomes]]
        lappend items [dict merge $item [dict create related [dict get $plan related] reference $reference \
            offsets [dict get $plan offsets] outcomes $outcomes]]
    }
    return $items
}

proc constraint_gate::miss_text {cell item} {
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
proc constraint_gate::report {cell corner library_path criterion items command run} {
    variable bound
    variable edges
    variable sweep_half
    variable sweep_step
    set lines [list "# Setup and hold against ngspice: $cell at $corner" "" \
        "Made by $command (lib/constraint_gate.tcl) from [file tail $library_path]; run: $run." \
        "Criterion: $criterion. Each item sweeps the offset in $sweep_step ps steps from $sweep_half ps below to $sweep_half ps above the table's value and passes when the first passing offset lies within $bound ps of that value. A sweep without a transition is a miss." \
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
    lappend lines {*}[gate::histogram_rows $errors $edges] "| no transition in the sweep | $blank |"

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
