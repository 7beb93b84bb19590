# Tests for lib/cost.tcl: the work count, the build records and the projection

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::cost

set case [file join $repo tests cases cost_cells.lib]
set scratch [file join $repo build tests cost]
file delete -force $scratch
file mkdir $scratch

namespace eval costtest {
    variable cell DFFHQNx1_ASAP7_75t_R
    variable count {driver_points 49 receiver_runs 28 constraint_points 196
        receiver_gate_runs 52 constraint_gate_runs 352 playback_cases 11}
}

# A gate record of DFFHQNx1 (52 receiver gate runs, 352 constraint gate
# runs, 11 playback cases) at a corner, with CPU times per stage; 14 probe
# runs came from the build's cache
proc costtest::gate_record {corner receiver constraint playback} {
    variable cell
    dict create cell {unseen gates} gate_cells [list $cell] corner $corner runs 420 cached 14 voided 0 rerun 0 \
        timestep_too_small 0 cpu [expr {$receiver + $constraint + $playback}] simulated_ns 500.0 wall 300.0 \
        phases [dict create \
            receiver_gate [dict create runs 52 cpu $receiver simulated_ns 50.0] \
            constraint_gate [dict create runs 352 cpu $constraint simulated_ns 300.0] \
            playback_gate [dict create runs 30 cpu $playback simulated_ns 20.0]] \
        constraint {} playback {}
}

# Gate records that cost 1, 0.5 and 3 s a unit at every corner given
proc costtest::gates {args} {
    lmap corner $args {gate_record $corner 52 176 33}
}

# A record of the kit's DFFHQNx1 (49 driver points, 28 receiver runs, 196
# constraint points) at a corner, with round CPU times per stage
proc costtest::record {corner driver receiver reference search {check 0.0}} {
    variable cell
    dict create cell $cell corner $corner runs 2262 cached 0 voided 0 rerun 0 timestep_too_small 0 \
        cpu [expr {$driver + $receiver + $reference + $search + $check}] simulated_ns 1577.1 wall 1007.7 \
        phases [dict create \
            driver [dict create runs 49 cpu $driver simulated_ns 60.2] \
            receiver [dict create runs 28 cpu $receiver simulated_ns 20.0] \
            reference [dict create runs 392 cpu $reference simulated_ns 300.0] \
            search [dict create runs 1793 cpu $search simulated_ns 1200.0] \
            step_check [dict create runs 88 cpu $check simulated_ns 69.5]] \
        constraint [dict create {D setup_rising rise_constraint} {points 98 runs 1000 misses 0} \
            {D hold_rising rise_constraint} {points 98 runs 1185 misses 0}]
}

proc costtest::write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Counting

test cost-1.1 {a flip-flop: one driver arc on the union grid, receiver runs of both pins, constraint groups with and without when} -body {
    set count [cost::count $case DFFHQNx1_ASAP7_75t_R]
    list [dict get $count driver_points] [dict get $count receiver_runs] [dict get $count constraint_points] \
        [lmap table [dict get $count constraint] {list [dict get $table type] [dict get $table when] \
            [dict get $table table] [dict get $table size] [dict get $table points]}] \
        [lmap pin [dict get $count receiver] {list [dict get $pin pin] [dict get $pin slews] [dict get $pin states]}] \
        [lmap arc [dict get $count later] {dict get $arc type}]
} -result {49 20 130 {{setup_rising SE rise_constraint 3x4 12} {setup_rising SE fall_constraint 3x4 12} {setup_rising {} rise_constraint 2x4 8} {hold_rising {} rise_constraint 7x7 49} {hold_rising {} fall_constraint 7x7 49}} {{CLK 7 2} {D 3 2}} min_pulse_width}

test cost-1.2 {a clock gate: the arc without timing_type and the conditioned arc count, each with the extra load below the kit's} -body {
    set count [cost::count $case ICGx2_ASAP7_75t_R]
    list [lmap arc [dict get $count driver] {list [dict get $arc type] [dict get $arc when] \
            [dict get $arc slews] [dict get $arc loads] [dict get $arc points]}] \
        [dict get $count driver_points] [dict get $count receiver_runs] [dict get $count constraint_points]
} -result {{{combinational_fall ENA 7 8 56} {{} {} 7 8 56}} 112 28 98}

test cost-1.3 {an input arc the count does not know, and a cell not in the library, fail} -body {
    list [catch {cost::count $case SDFHx1_ASAP7_75t_R} message] [string map [list $case [file tail $case]] $message] \
        [catch {cost::count $case DHLx1_ASAP7_75t_R} message] [string match {*DHLx1_ASAP7_75t_R is not in*} $message]
} -result {1 {cost: timing group 1 of pin D of SDFHx1_ASAP7_75t_R in cost_cells.lib has timing_type 'skew_rising', which the count does not know} 1 1}

# Build records

test cost-2.1 {cost per unit: driver CPU over driver points, receiver CPU over runs, reference, search and step check CPU over constraint points, and each gate's CPU over its units} -body {
    set costs [cost::unit_costs [list [costtest::record tt 98 56 392 1176 392] [costtest::record ss_hot 196 112 784 3136] \
        [costtest::record ff_cold 49 28 196 784] [costtest::gate_record tt 52 352 11] \
        [costtest::gate_record ss_hot 104 704 22] [costtest::gate_record ff_cold 26 176 5.5]] \
        [dict create $costtest::cell $costtest::count]]
    lmap class {tt ss ff} {
        list $class [dict get $costs $class corners] [dict get $costs $class driver] \
            [dict get $costs $class receiver] [dict get $costs $class constraint] \
            [dict get $costs $class receiver_gate] [dict get $costs $class constraint_gate] [dict get $costs $class playback_gate]
    }
} -result {{tt tt 2.0 2.0 10.0 1.0 1.0 1.0} {ss ss_hot 4.0 4.0 20.0 2.0 2.0 2.0} {ff ff_cold 1.0 1.0 5.0 0.5 0.5 0.5}}

test cost-2.2 {two records of a class are pooled} -body {
    set costs [cost::unit_costs [list [costtest::record tt 98 56 392 1568] [costtest::record tt_hot 196 112 784 3136] \
        [costtest::record ss 98 56 392 1568] [costtest::record ff 98 56 392 1568] \
        [costtest::gate_record tt 52 352 11] [costtest::gate_record tt_hot 156 1056 33] {*}[costtest::gates ss ff]] \
        [dict create $costtest::cell $costtest::count]]
    list [dict get $costs tt corners] [dict get $costs tt driver] [dict get $costs tt constraint] \
        [dict get $costs tt receiver_gate] [dict get $costs tt playback_gate]
} -result {{tt tt_hot} 3.0 15.0 2.0 2.0}

test cost-2.3 {a corner class with no measured record fails} -body {
    list [catch {cost::unit_costs [list [costtest::record tt 98 56 392 1568] [costtest::record ss 98 56 392 1568]] \
        [dict create $costtest::cell $costtest::count]} message] $message
} -result {1 {cost: corner class ff has no measured corner}}

test cost-2.4 {a record missing a stage fails, so does one whose class measured no constraint point} -body {
    set record [costtest::record ff 98 56 392 1568]
    set bare [dict remove [dict get $record phases] search]
    set none [dict replace $record constraint {}]
    set counts [dict create $costtest::cell $costtest::count]
    list [catch {cost::unit_costs [list [costtest::record tt 98 56 392 1568] [dict replace $record phases $bare]] $counts} message] $message \
        [catch {cost::unit_costs [list [costtest::record tt 98 56 392 1568] [costtest::record ss 98 56 392 1568] $none \
            {*}[costtest::gates tt ss ff]] $counts} message] $message
} -result {1 {cost: build record of DFFHQNx1_ASAP7_75t_R at ff has no search stage} 1 {cost: corner class ff has no measured constraint work (corners ff)}}

test cost-2.8 {a class without a gate record fails, and so does a gate record without a stage, naming no cell, with a garbled number or with a stage that simulated nothing} -body {
    set builds [list [costtest::record tt 98 56 392 1568] [costtest::record ss 98 56 392 1568] [costtest::record ff 98 56 392 1568]]
    set counts [dict create $costtest::cell $costtest::count]
    set gate [costtest::gate_record ff 52 176 33]
    set results [list [catch {cost::unit_costs [concat $builds [costtest::gates tt ss]] $counts} message] $message]
    set garbled $gate
    dict set garbled phases receiver_gate cpu x
    set idle $gate
    dict set idle phases constraint_gate runs 0
    foreach broken [list [dict replace $gate phases [dict remove [dict get $gate phases] playback_gate]] \
            [dict replace $gate gate_cells {}] $garbled $idle] {
        lappend results [catch {cost::unit_costs [concat $builds [costtest::gates tt ss] [list $broken]] $counts} message] $message
    }
    set results
} -result {1 {cost: corner class ff has no gate record that measures the receiver_gate} 1 {cost: gate record at ff has no playback_gate stage} 1 {cost: the gate record at ff names no cell} 1 {cost: receiver_gate stage of gate record at ff has cpu 'x', which is not a number} 1 {cost: constraint_gate stage of gate record at ff simulated nothing, so it measures no cost}}

test cost-2.5 {a garbled number in a record or in a stage fails} -body {
    set record [costtest::record tt 98 56 392 1568]
    set counts [dict create $costtest::cell $costtest::count]
    list [catch {cost::unit_costs [list [dict replace $record cpu 1784.0x]] $counts} message] $message \
        [catch {cost::unit_costs [list [dict set record phases driver cpu forty]] $counts} message] $message
} -result {1 {cost: build record of DFFHQNx1_ASAP7_75t_R at tt has cpu '1784.0x', which is not a number} 1 {cost: driver stage of build record of DFFHQNx1_ASAP7_75t_R at tt has cpu 'forty', which is not a number}}

test cost-2.6 {cached runs, fewer runs than planned, and a corner not in corners.tcl fail} -body {
    set record [costtest::record tt 98 56 392 1568]
    set counts [dict create $costtest::cell $costtest::count]
    list [catch {cost::unit_costs [list [dict replace $record cached 3]] $counts} message] $message \
        [catch {cost::unit_costs [list [dict set record phases driver runs 48]] $counts} message] $message \
        [catch {cost::unit_costs [list [costtest::record nokit_corner 98 56 392 1568]] $counts} message] $message
} -result {1 {cost: build record of DFFHQNx1_ASAP7_75t_R at tt took 3 runs from the cache, so its CPU time is not the whole cost} 1 {cost: build record of DFFHQNx1_ASAP7_75t_R at tt has 48 driver runs, fewer than the 49 planned from the kit} 1 {cost: corner nokit_corner is not in corners.tcl}}

test cost-2.7 {a record file is read; a missing file, garbled Tcl and a file without stats fail} -body {
    set good [costtest::write good.tcl [list set stats [costtest::record tt 98 56 392 1568]]\n]
    list [dict get [cost::read_record $good] corner] \
        [catch {cost::read_record [file join $scratch none.tcl]} message] [string match {*does not exist} $message] \
        [catch {cost::read_record [costtest::write garbled.tcl "set stats \{cell X\n"]} message] [string match {*does not read as Tcl*} $message] \
        [catch {cost::read_record [costtest::write empty.tcl "set other 1\n"]} message] [string match {*sets no stats} $message]
} -result {tt 1 1 1 1 1 1}

# Projection

# Hand sum: cell A has 100 driver points, 50 receiver runs and 200
# constraint points, so at tt (6, 12 and 12 s per unit) it costs 600 + 600 +
# 2400 s = 1 h; its gates (120 receiver gate runs, 400 constraint gate
# runs and 20 playback cases at 5, 6 and 60 s) add 600 + 2400 + 1200 s =
# 4200 s, 7/6 h; ss doubles every unit cost and ff halves it. Cell B has
# half of A's units. Two tt corners, one ss, one ff: A 3 * 13/6 + 13/12 h
# = 7.583 h, of which gates 4.083 h; B half of it; total 11.375 h.
test cost-3.1 {projected hours per kind and class, the gates' share, and the total} -body {
    set tt {driver 6 receiver 12 constraint 12 receiver_gate 5 constraint_gate 6 playback_gate 60}
    set costs [dict create tt $tt ss [dict map {unit value} $tt {expr {2 * $value}}] \
        ff [dict map {unit value} $tt {expr {$value / 2.0}}]]
    set counts [dict create DFFHQNx1_ASAP7_75t_R {driver_points 100 receiver_runs 50 constraint_points 200
            receiver_gate_runs 120 constraint_gate_runs 400 playback_cases 20} \
        SDFHx1_ASAP7_75t_L {driver_points 50 receiver_runs 25 constraint_points 100
            receiver_gate_runs 60 constraint_gate_runs 200 playback_cases 10}]
    set projection [cost::project $costs $counts {{tt tt} {tt_hot tt} {ss ss} {ff ff}}]
    set round {{values} {dict map {key value} $values {format %.3f $value}}}
    list [dict map {kind classes} [dict get $projection kinds] {apply $round $classes}] \
        [apply $round [dict get $projection classes]] [format %.3f [dict get $projection total]] \
        [dict map {kind classes} [dict get $projection gates] {apply $round $classes}]
} -result {{DFFHQNx1 {tt 4.333 ss 4.333 ff 1.083} SDFHx1 {tt 2.167 ss 2.167 ff 0.542}} {tt 6.500 ss 6.500 ff 1.625} 14.625 {DFFHQNx1 {tt 2.333 ss 2.333 ff 0.583} SDFHx1 {tt 1.167 ss 1.167 ff 0.292}}}

test cost-3.3 {the gates' work of the kit's DFFHQNx1: 26 receiver gate runs a pin, 88 constraint gate runs a table, the listed cases on its one clock-to-output arc; a kind without cases borrows DFFHQNx1's} -body {
    set counts [cost::release_counts]
    lmap cell {DFFHQNx1_ASAP7_75t_R ICGx2_ASAP7_75t_R} {
        dict filter [dict get $counts $cell] key *gate_runs playback_*
    }
} -result {{receiver_gate_runs 52 constraint_gate_runs 352 playback_cases 11 playback_listed DFFHQNx1} {receiver_gate_runs 78 constraint_gate_runs 1408 playback_cases 11 playback_listed DFFHQNx1}}

test cost-3.2 {every corner of corners.tcl falls in a class, six in each} -body {
    set corners [cost::release_corners]
    list [llength $corners] [llength [lsearch -all -index 1 $corners tt]] \
        [llength [lsearch -all -index 1 $corners ss]] [llength [lsearch -all -index 1 $corners ff]]
} -result {18 6 6 6}

# The kit

test cost-4.1 {the kit's 18 cells of the first release are counted} -body {
    set counts [cost::release_counts]
    list [dict size $counts] [dict get $counts DFFHQNx1_ASAP7_75t_R driver_points] \
        [dict get $counts DFFHQNx1_ASAP7_75t_R receiver_runs] [dict get $counts DFFHQNx1_ASAP7_75t_R constraint_points] \
        [dict get $counts SDFHx1_ASAP7_75t_SL constraint_points] [dict get $counts ICGx2_ASAP7_75t_L driver_points]
} -result {18 49 28 196 1764 168}

test cost-4.2 {the report names its records and the command, and gives the total against plan and target} -body {
    set paths {}
    foreach {corner scale} {tt 1 ss 2 ff 0.5} {
        lappend paths [costtest::write $corner.tcl [list set stats [costtest::record $corner \
            [expr {98 * $scale}] [expr {56 * $scale}] [expr {392 * $scale}] [expr {1568 * $scale}]]]\n]
        lappend paths [costtest::write gates_$corner.tcl [list set stats [lindex [costtest::gates $corner] 0]]\n]
    }
    set text [cost::report $paths "test run"]
    list [regexp {generated by `allcorner cost` \(lib/cost.tcl\), run: test run} $text] \
        [regexp {\| DFFHQNx1_ASAP7_75t_R \| ss \| 2262 \|} $text] \
        [regexp {\| tt \| tt \| DFFHQNx1_ASAP7_75t_R \| 2.000 \| 2.000 \| 10.000 \| 1.000 \| 0.500 \| 3.000 \|} $text] \
        [regexp {\| SDFHx1 \| scan flip-flop \| 147 \| 168 \| 5292 \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| projected with the costs per unit of DFFHQNx1_ASAP7_75t_R \(flip-flop\) \|} $text] \
        [regexp {\| DFFHQNx1_ASAP7_75t_R \| ff \| 52 \| 52.0 \| 352 \| 176.0 \| 30 \| 33.0 \|} $text] \
        [regexp -line {^The projected total is [0-9.]+ CPU hours, (within|over) the plan's 280 hours, and it (meets|misses) our target of under 100 hours\.$} $text]
} -result {1 1 1 1 1 1}

test cost-4.3 {the report fails without records, or with no record of a class} -body {
    list [catch {cost::report {} run} message] $message \
        [catch {cost::report [list [file join $scratch tt.tcl] [file join $scratch ss.tcl]] run} message] $message
} -result {1 {cost: no build records given} 1 {cost: corner class ff has no measured corner}}

cleanupTests
