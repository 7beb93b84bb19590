# The timed path gate, which checks OpenSTA's arrival on our library and SPEF against ngspice

package require allcorner::deck
package require allcorner::constraint
package require allcorner::gate
package require allcorner::gate_runs
package require allcorner::playback_gate
package provide allcorner::path_gate 1.0

namespace eval path_gate {
    # The specification's bound on a whole timed path: 10 % of the ngspice
    # arrival
    variable share 0.10
    # OpenSTA's delay calculators of the four-way table, our library under
    # each; the gated one first
    variable calculators {ccs_ceff prima dmp_ceff_elmore}
    # Clock period of OpenSTA's setup check (ps), and how far its slack may
    # lie from the period less the setup time and the arrival, each of
    # which it prints to 0.0001 ps
    variable period 500.0
    variable slack_tolerance 0.001
    # The wire's own delay, from the driver pin's 50 % to the receiver
    # pin's, must lie within 10 % or 2 ps of ngspice's, whichever is
    # larger, but for the misses listed with the cases
    variable wire_floor 2.0
}

proc path_gate::list_path {path} {
    if {$path eq ""} {
        return [file join $gate::root tests cases paths.tcl]
    }
    return $path
}

proc path_gate::base {cell} {
    if {![regexp {^([A-Za-z0-9]+)_} $cell -> base]} {
        error "cell name '$cell' has no base name"
    }
    return $base
}

# The dict that tests/cases/paths.tcl sets, by base name
proc path_gate::listed {{path {}}} {
    set path [list_path $path]
    if {![file readable $path]} {
        error "path case list $path is missing"
    }
    set paths {}
    source $path
    if {[catch {dict size $paths}]} {
        error "path case list [file tail $path] sets no dict of cases"
    }
    return $paths
}

# Whether the path case list has cases for a cell
proc path_gate::has_cases {cell {path {}}} {
    dict exists [listed $path] [base $cell]
}

# Timed path cases of a cell from tests/cases/paths.tcl, which sets the
# dict 'paths': {capture_load L cases {{slew S net NET} ...}}. Every net has
# resistance, because a net of capacitors alone leaves the capturing pin
# unconnected in the SPEF.
proc path_gate::cases {cell {path {}}} {
    set paths [listed $path]
    set base [base $cell]
    set where "path case list [file tail [list_path $path]]"
    if {![dict exists $paths $base]} {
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
        if {[catch {gate::net_total [dict get $case net]} message]} {
            error "$where: case '$case' of $base: $message"
        }
        if {[dict get $case net kind] eq "lumped"} {
            error "$where: case '$case' of $base is a lumped net, which has no resistance"
        }
        set id [case_id $case]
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
proc path_gate::case_id {case} {
    format path_s%g_%s [dict get $case slew] [string map {: _ , _} [gate::net_label [dict get $case net]]]
}

# The kit ships one library, at its TT card, nominal supply and nominal
# temperature; its column is timed at that corner alone
proc path_gate::kit_corner {context} {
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
proc path_gate::reference {context cases data_pin clock_pin receiver_load} {
    set by_net [dict create]
    foreach case $cases {
        dict lappend by_net [dict get $case net] $case
    }
    set results [dict create]
    dict for {net shared} $by_net {
        set circuit [dict get [playback_gate::circuit $context $net $data_pin [dict create $clock_pin $clock_pin]] circuit]
        set own [dict replace $context circuit $circuit]
        set points [lmap case $shared {
            playback_gate::point $own [case_id $case] $net $data_pin $receiver_load [dict get $case slew] [constraint::window_factor $context] $gate::tmax
        }]
        set results [dict merge $results [deck::run_points $own $points gate_runs::playback_post \
            [list playback_gate::remake $own]]]
    }
    return $results
}

# One OpenSTA figure set of a case and data edge, or a reason it is missing
proc path_gate::sta_figures {timed name id edge} {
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
# returns, playback what playback_gate::call returns. The item passes when
# ngspice and every OpenSTA run gave figures, the playback ran, and the
# ccs_ceff arrival lies within 10 % of the ngspice arrival.
proc path_gate::item {case edge reference timed playback kit {listed {}}} {
    variable share
    variable wire_floor
    variable calculators
    variable period
    variable slack_tolerance
    set id [case_id $case]
    set item [dict create id $id case [gate::net_label [dict get $case net]] slew [dict get $case slew] \
        net [dict get $case net] edge $edge ngspice {} sta {} playback {} refused {} figure {} wire {} reasons {}]
    if {[dict exists $reference result]} {
        dict set item ngspice [dict get $reference result]
    } else {
        dict lappend item reasons "ngspice run void: [dict get $reference void]"
    }
    set names $calculators
    if {$kit} {
        lappend names kit
    }
    foreach name $names {
        set figures [sta_figures $timed $name $id $edge]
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

    set gated [lindex $calculators 0]
    if {[dict get $item ngspice] ne "" && [dict exists $item sta $gated]} {
        set ngspice [dict get $item ngspice delay]
        set sta [dict get $item sta $gated arrival]
        set error [expr {$sta - $ngspice}]
        set bound [expr {$share * abs($ngspice)}]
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
        set bound [expr {max($share * abs($ngspice), $wire_floor)}]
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
            set expected [expr {$period - [dict get $figures setup] - [dict get $figures arrival]}]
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
proc path_gate::run {context library_path entry timing playback folder} {
    set cell [dict get $context cell]
    set skeleton [dict get $context skeleton]
    lassign [pins $skeleton] clock_pin data_pin
    if {[namespace which -command [lindex $playback 0]] eq ""} {
        error "playback command '[lindex $playback 0]' does not exist"
    }
    set cases [dict get $entry cases]
    set grid [playback_gate::grid $library_path $cell $data_pin]
    set receiver_load [lindex [dict get $grid receiver] 0]

    set timed [{*}$timing $context $library_path $entry $folder]
    set references [reference $context $cases $data_pin $clock_pin $receiver_load]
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
        set id [case_id $case]
        set entry_run [dict get $references $id]
        foreach edge {rise fall} {
            set reference [expr {[dict exists $entry_run result]
                ? [dict create result [dict get $entry_run result $edge]] : $entry_run}]
            set played [playback_gate::call $playback $library_path $cell [dict get $case slew] \
                [dict get $case net] $edge [list $cell $data_pin]]
            lappend items [item $case $edge $reference $timed $played $kit \
                [expr {[dict exists $listed $id $edge] ? [dict get $listed $id $edge] : ""}]]
        }
    }
    return [dict create items $items timed $timed]
}

# The clock pin and the data pin of a flop's skeleton: the one clock input
# and the one other input
proc path_gate::pins {skeleton} {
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

proc path_gate::miss_text {cell item} {
    return [format "%s path %s at %g ps, data %s: %s" $cell [dict get $item case] [dict get $item slew] \
        [dict get $item edge] [join [dict get $item reasons] "; "]]
}

# The item whose arrival error comes nearest its bound, or exceeds it most
proc path_gate::worst {items} {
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
proc path_gate::against {value ngspice} {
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
proc path_gate::column {item column figure} {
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

proc path_gate::columns {items} {
    variable calculators
    set columns [concat ngspice playback $calculators]
    foreach item $items {
        if {[dict exists $item sta kit]} {
            return [concat $columns kit]
        }
    }
    return $columns
}

# The four-way tables of a corner's items, arrival and far-end slew, and
# the range of each column's error
proc path_gate::four_way_tables {items} {
    set columns [columns $items]
    set heads [dict create ngspice ngspice playback "our playback" ccs_ceff "OpenSTA ccs_ceff" \
        prima "OpenSTA prima" dmp_ceff_elmore "OpenSTA dmp_ceff_elmore" kit "kit TT library, dmp_ceff_elmore"]
    set lines {}
    set ranges [dict create]
    foreach figure {arrival slew} title {"Arrival at D (ps)" "Slew at D, 10 to 90 % (ps)"} {
        lappend lines "" "### $title" "" \
            "| case | clock slew | data edge | [join [lmap column $columns {dict get $heads $column}] { | }] |" \
            "| [join [lrepeat [expr {[llength $columns] + 3}] ---] { | }] |"
        foreach item $items {
            set ngspice [column $item ngspice $figure]
            set cells [list [dict get $item case] [dict get $item slew] [dict get $item edge]]
            foreach column $columns {
                set value [column $item $column $figure]
                if {$column eq "playback" && [dict get $item refused] ne ""} {
                    lappend cells refused
                    continue
                }
                if {$column eq "ngspice"} {
                    lappend cells [gate::report_number $value]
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
proc path_gate::report {cell corner library_path items command run} {
    set slack 0
    foreach item $items {
        if {[dict exists $item sta ccs_ceff slack]} {
            set slack 1
        }
    }
    set lines [list "# Timed paths against ngspice: $cell at $corner" "" \
        "Made by $command (lib/path_gate.tcl) from [file tail $library_path] and our SPEF of each net; run: $run." \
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
                lappend cells [gate::report_number [expr {[dict exists $item sta ccs_ceff $name] ? [dict get $item sta ccs_ceff $name] : ""}]]
            }
        }
        lappend cells [expr {[dict get $item pass] ? "pass" : "MISS"}]
        lappend lines "| [join $cells { | }] |"
    }
    set worst [worst $items]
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
    lappend lines {*}[gate::miss_lines $items "data "]
    lappend lines "" [format "%d items, %d misses, %d listed wire misses." \
        [llength $items] $misses [llength $wires]]
    return [join $lines \n]\n
}
