# The playback gate, which checks the CCS playback of the listed nets against ngspice

package require allcorner::deck
package require allcorner::driver
package require allcorner::receiver
package require allcorner::playback
package require allcorner::constraint
package require allcorner::gate
package require allcorner::gate_runs
package provide allcorner::playback_gate 1.0

namespace eval playback_gate {
    # The replay's largest step (ps). The receiver's switch from C1 to C2
    # sets no breakpoint, so a crossing read just after it can be late by a
    # small part of a step.
    variable replay_tmax 0.05
    # How long the replay runs past the playback's last current point (ps)
    variable replay_tail 20.0
    # The specification's bound on delay, receiver slew and driver slew: 5 %
    # of the ngspice value or 2 ps, whichever is larger
    variable share 0.05
    variable floor 2.0
    variable figures {delay slew driver_slew}
}

# The reference runs of the cases: one batch a case, since each case is
# its own circuit, with the receiver held as held gives it for the edge the
# receiver pin makes ({rise HELD fall HELD}, see circuit). Where the two
# edges hold it apart, each edge comes from a run of its own. Returns ID ->
# {result {fall F rise R}} or {void REASON}.
proc playback_gate::reference {context cases receiver_pin receiver_load held} {
    set results [dict create]
    foreach case $cases {
        set id [case_id $case]
        set net [dict get $case net]
        set pin [case_receiver $case $receiver_pin]
        set load [expr {$pin eq "" ? 0.0 : $receiver_load}]
        set holds [expr {$pin eq "" || [dict get $held rise] eq [dict get $held fall]
            ? [dict create {} [dict get $held rise]] : $held}]
        set runs [dict create]
        dict for {edge hold} $holds {
            set run_id [expr {$edge eq "" ? $id : "${id}_held_$edge"}]
            set own [dict replace $context circuit [dict get [circuit $context $net $pin $hold] circuit]]
            set point [point $own $run_id $net $pin $load [dict get $case slew] [constraint::window_factor $context] $gate::tmax]
            dict set runs $edge [dict get [deck::run_points $own [list $point] gate_runs::playback_post \
                [list playback_gate::remake $own]] $run_id]
        }
        if {[dict exists $runs {}]} {
            dict set results $id [dict get $runs {}]
            continue
        }
        set entry [dict create result {}]
        foreach edge {fall rise} {
            set run [dict get $runs $edge]
            if {[dict exists $run void]} {
                set entry [dict create void "$edge run: [dict get $run void]"]
                break
            }
            dict set entry result $edge [dict get $run result $edge]
        }
        dict set results $id $entry
    }
    return $results
}

# How a receiving cell is held for each edge of its pin: in the receiver
# state the library records for the pin, every other input at the level
# that state's setting edges leave it
proc playback_gate::receiver_held {context library_path pin} {
    set cell [dict get $context cell]
    set states [gate::receiver_states $library_path $cell]
    if {![dict exists $states $pin]} {
        error "[file tail $library_path] records no receiver state of pin $pin of $cell"
    }
    set held [dict create]
    foreach edge {rise fall} {
        set levels [receiver::held_levels [dict get $context conventions] [dict get $context roles] \
            $pin [dict get $states $pin $edge]]
        dict set held $edge [dict map {port level} $levels {expr {$level ? "high" : "low"}}]
    }
    return $held
}

# Runs the replay of one edge; returns {result {delay D slew S driver_slew
# T driver_delay D0}} or {void REASON}. Without a receiver, delay and slew
# are those of the driver pin, as in the playback.
proc playback_gate::replay {context id net edge current receiver} {
    set conventions [dict get $context conventions]
    set vdd [dict get $context corner vdd]
    set levels [driver::thresholds $conventions $vdd $edge [dict get $context roles edge]]
    set levels [dict create vdd $vdd vmid [dict get $levels vout] vlo [dict get $levels vlo] \
        vhi [dict get $levels vhi]]
    set deck [playback_gate::replay_deck $net $edge $current $receiver $levels]
    set point [dict create id $id edge $edge shift [dict get $deck shift] \
        control [dict get $deck control] sim_ns [dict get $deck sim_ns]]
    set batch [spice::run_batch [dict get $context build] [dict get $deck circuit] [list $point] \
        gate_runs::replay_post [list [deck::code_digest]] 1]
    return [dict get $batch $id]
}

proc playback_gate::out_of_range {case} {
    return [expr {[dict exists $case expect] && [dict get $case expect] eq "out_of_range"}]
}

# The receiver pin a case drives, or empty for a case judged at the driver pin
proc playback_gate::case_receiver {case pin} {
    if {[dict exists $case receiver]} {
        return {}
    }
    return $pin
}

# The cases against the cell's CCS grid (slews and loads in ps and fF) and
# the least and greatest receiver capacitance of the receiver pin (fF).
# Every slew lies strictly between two grid slews. Every net's total, with
# the receiver at both its least and its greatest capacitance, lies strictly
# inside one interval of stored loads, so no case sits on a stored load and
# the lightest stays above the lightest one. A lumped case lies in the last
# interval of each axis, and one net must stop the playback as out of range.
proc playback_gate::check_unseen_playback {cases slews loads receiver where} {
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
        gate::check_playback_case $case "$where: case '$case'"
        set net [dict get $case net]
        set label "[gate::net_label $net] at [dict get $case slew] ps"
        if {![gate::interval $slews [dict get $case slew]]} {
            error "$where: $label has a slew not strictly between two grid slews of $slews"
        }
        if {[out_of_range $case]} {
            incr range
            continue
        }
        set total [gate::net_total $net]
        if {[case_receiver $case D] eq ""} {
            set span [list $total $total]
        } else {
            set span [list [expr {$total + $least}] [expr {$total + $greatest}]]
        }
        set within [gate::interval $loads [lindex $span 0]]
        if {!$within || [gate::interval $loads [lindex $span 1]] != $within} {
            error [format "%s: %s has %g to %g fF with its receiver, not strictly inside one interval of the stored loads %s" \
                $where $label {*}$span $loads]
        }
        if {[dict get $net kind] eq "lumped"} {
            if {[gate::interval $slews [dict get $case slew]] == [llength $slews] - 1} {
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
proc playback_gate::cases {unseen cell} {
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
proc playback_gate::case_id {case} {
    set id [format playback_s%g_%s [dict get $case slew] [string map {: _ , _} [gate::net_label [dict get $case net]]]]
    if {[dict exists $case receiver]} {
        append id _driver
    }
    return $id
}

# The CCS grid of a cell in a written library, read as the playback reads
# it, and the least and greatest C1 or C2 of its receiver pin:
# {slews S loads L receiver {LEAST GREATEST}}
proc playback_gate::grid {library_path cell receiver_pin} {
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
proc playback_gate::call {playback library_path cell slew net edge receiver} {
    set status [catch {{*}$playback $library_path $cell $slew $net $edge $receiver} result options]
    if {$status == 1} {
        return [dict create error $result errorcode [dict get $options -errorcode]]
    }
    if {$status != 0 && $status != 2} {
        return [dict create error "playback ended with return code $status" errorcode NONE]
    }
    if {[catch {check_result $result $receiver} message]} {
        return [dict create error "garbled playback result: $message" errorcode NONE]
    }
    return [dict create result $result]
}

proc playback_gate::check_result {result receiver} {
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
proc playback_gate::figure {ngspice playback} {
    variable share
    variable floor
    set error [expr {$playback - $ngspice}]
    set bound [expr {max($share * abs($ngspice), $floor)}]
    return [dict create ngspice $ngspice playback $playback error $error bound $bound \
        pass [expr {abs($error) <= $bound}]]
}

# A gate item of one case and edge. reference and replay are run entries
# ({result FIGURES} or {void REASON}, the replay empty when there was no
# playback to replay), playback what call returns. The item passes when
# all three runs gave figures and every figure is within its bound.
proc playback_gate::item {case edge reference playback replay} {
    variable figures
    set item [dict create case [gate::net_label [dict get $case net]] slew [dict get $case slew] net [dict get $case net] \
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
    foreach name $figures {
        if {[dict get $item ngspice] ne "" && [dict get $item playback] ne ""} {
            set figure [figure [dict get $item ngspice $name] [dict get $item playback $name]]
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
proc playback_gate::range_item {case edge playback} {
    set item [dict create case [gate::net_label [dict get $case net]] slew [dict get $case slew] net [dict get $case net] \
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
proc playback_gate::run {context library_path grid cases playback receiver_pin} {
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
            dict set played [case_id $case] $edge [call $playback $library_path $cell \
                [dict get $case slew] [dict get $case net] $edge $receiver]
        }
    }
    set measured [lmap case $cases {
        if {[out_of_range $case]} continue
        set case
    }]
    set references [reference $context $measured $receiver_pin $receiver_load \
        [receiver_held $context $library_path $receiver_pin]]

    set items {}
    foreach case $cases {
        set id [case_id $case]
        foreach edge {rise fall} {
            set playback_entry [dict get $played $id $edge]
            if {[out_of_range $case]} {
                lappend items [range_item $case $edge $playback_entry]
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
            lappend items [item $case $edge $reference $playback_entry $replay]
        }
    }
    return $items
}

proc playback_gate::miss_text {cell item} {
    return [format "%s playback %s at %g ps, %s: %s" $cell [dict get $item case] [dict get $item slew] \
        [dict get $item edge] [join [dict get $item reasons] "; "]]
}

# The item whose figure comes nearest its bound, or exceeds it most:
# {item ITEM figure F} or empty when no item has the figure
proc playback_gate::worst {items name} {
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

# The gate's report: every case and edge against ngspice, the replay and
# the two errors it separates, the playback's CPU time and the worst figures
proc playback_gate::report {cell corner library_path items command run} {
    variable figures
    set lines [list "# CCS playback against ngspice: $cell at $corner" "" \
        "Made by $command (lib/playback_gate.tcl) from [file tail $library_path]; run: $run." \
        "Each case drives its net from the transistor-level $cell into the data pin of a second one held in the receiver state that the library records for that pin and edge, once in ngspice and once in the playback of the library's CCS vectors. A case marked 'no receiver' drives the net alone and is judged at the driver pin. Delay is taken from the clock's 50 % to the receiver pin's 50 %, and slews from 10 to 90 %, all in ps. A figure passes within 5 % of the ngspice value or 2 ps, whichever is larger, and an item passes when its delay, receiver slew and driver slew all pass." \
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
        foreach name $figures {
            if {[dict exists $item figures $name]} {
                set figure [dict get $item figures $name]
                lappend cells [gate::report_number [dict get $figure ngspice]] [gate::report_number [dict get $figure playback]] \
                    [gate::report_number [dict get $figure error] %+.2f] [gate::report_number [dict get $figure bound]]
                continue
            }
            foreach part {ngspice playback} {
                lappend cells [gate::report_number [expr {[dict exists $item $part $name] ? [dict get $item $part $name] : ""}]]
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
            foreach name $figures {
                lappend cells [gate::report_number [expr {[dict exists $item $part $name] ? [dict get $item $part $name] : ""}] $format]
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
    foreach name $figures label {delay {receiver slew} {driver slew}} {
        set worst [worst $items $name]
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
    lappend lines {*}[gate::miss_lines $items {}]
    lappend lines "" [format "%d items, %d misses." [llength $items] $misses]
    return [join $lines \n]\n
}

# Ports of a subcircuit, from its one .subckt line in a netlist's text
proc playback_gate::subckt_ports {text cell} {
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
proc playback_gate::circuit {context net receiver_pin {held {}}} {
    set cell [dict get $context cell]
    set skeleton [dict get $context skeleton]
    set load "cl QL 0 {cload}"
    set lines [split [dict get $context circuit] \n]
    set at [lsearch -all -exact [lmap line $lines {string trim $line}] $load]
    if {[llength $at] != 1} {
        error "the deck circuit of $cell has [llength $at] lines '$load' instead of 1"
    }
    set network [gate::net_lines $net QL net]
    if {$receiver_pin eq ""} {
        set lines [lreplace $lines [lindex $at 0] [lindex $at 0] {*}[dict get $network lines]]
        return [dict create circuit [join $lines \n] receiver [dict get $network last]]
    }

    # Receiver ports by name: supplies to the deck's supply nodes, the pin
    # to the net, each output to its own node, and every other input as
    # held gives it: low, high or a node of the deck. A high input rises at
    # 40 ps, once the supply is up, as the deck's own first clock edge does:
    # tied high from the start of the supply ramp, the receiving flop's
    # start-up crawled at femtosecond steps.
    set netlist_path [file join [dict get $context build] netlist $cell.sp]
    set ports [subckt_ports [deck::read_file $netlist_path] $cell]
    set nodes {}
    set sources {}
    foreach port $ports {
        if {[dict exists $skeleton pg_pins $port]} {
            lappend nodes $port
        } elseif {$port eq $receiver_pin} {
            lappend nodes [dict get $network last]
        } elseif {![dict exists $skeleton pins $port]} {
            error "port $port of $cell is neither a pin nor a supply of its skeleton"
        } elseif {[dict get $skeleton pins $port direction] eq "output"} {
            lappend nodes rx_$port
        } elseif {![dict exists $held $port]} {
            error "receiver $cell has input $port, which is neither the driven pin $receiver_pin nor held"
        } else {
            switch -- [dict get $held $port] {
                low {
                    lappend nodes rx_$port
                    lappend sources "vrx_$port rx_$port 0 0"
                }
                high {
                    lappend nodes rx_$port
                    lappend sources "vrx_$port rx_$port 0 pwl(0 0 40p 0 46.25p {vdd})"
                }
                default {
                    lappend nodes [dict get $held $port]
                }
            }
        }
    }
    if {$receiver_pin ni $ports} {
        error "receiver $cell has no port $receiver_pin"
    }
    set added [concat [dict get $network lines] [list "xrx $nodes $cell"] $sources]
    set lines [lreplace $lines [lindex $at 0] [lindex $at 0] {*}$added]
    return [dict create circuit [join $lines \n] receiver [dict get $network last]]
}

# One reference run: the product's driver stimulus (a falling then a rising
# QN window) at the case's clock slew, its settling sized for the net and
# the receiver together
proc playback_gate::point {context id net receiver_pin receiver_load slew factor tmax} {
    set conventions [dict get $context conventions]
    set vdd [dict get $context corner vdd]
    set roles [dict get $context roles]
    set fast [lindex [receiver::pin_slews [dict get $context skeleton] [dict get $roles clock]] 0]
    set load [expr {[gate::net_total $net] + $receiver_load}]
    set stimulus [driver::flop_stimulus $conventions $roles $fast $slew $load $factor]
    # A case without a receiver is judged at the driver pin, as the
    # playback and the replay judge it
    set receiver [expr {$receiver_pin eq "" ? [dict get $roles output] : [dict get [gate::net_lines $net QL net] last]}]
    set control [deck::stimulus_control $context [dict get $stimulus times] \
        [dict get $stimulus tstop] $load $tmax]
    dict for {edge window} [dict get $stimulus windows] {
        set levels [driver::thresholds $conventions $vdd $edge [dict get $roles edge]]
        append control [spice::render [deck::section $context playback] [dict create \
            edge $edge clock_edge [dict get $roles edge] start [deck::ps [lindex $window 0]] end [deck::ps [lindex $window 1]] \
            receiver $receiver vin [dict get $levels vin] vmid [dict get $levels vout] \
            vlo [dict get $levels vlo] vhi [dict get $levels vhi]]]
    }
    return [dict create id $id net $net receiver_pin $receiver_pin receiver_load $receiver_load \
        slew $slew factor $factor tmax $tmax control $control vdd $vdd \
        sim_ns [expr {[dict get $stimulus tstop] / 1000.0}] windows [dict get $stimulus windows]]
}

proc playback_gate::remake {context point change} {
    return [point $context [dict get $point id] [dict get $point net] \
        [dict get $point receiver_pin] [dict get $point receiver_load] [dict get $point slew] \
        [dict get $change factor] [dict get $change tmax]]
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
proc playback_gate::replay_deck {net edge current receiver levels} {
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
    set network [gate::net_lines $net pb net]
    set lines [list "* playback current replay" ".options klu minbreak=1e-18" "ipb 0 pb pwl("]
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
