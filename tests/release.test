# Tests for lib/release.tcl and bin/allcorner release-report

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::release

set cases [file join $repo tests cases release]
set scratch [file join $repo build tests release]
file delete -force $scratch
file mkdir $scratch

namespace eval releasetest {
    variable cell DFFHQNx1_ASAP7_75t_R
    variable places {
        report.json {build signoff release report.json}
        reference.tt.csv {build signoff release models reference.tt.csv}
        receiver.DFFHQNx1_ASAP7_75t_R.tt.md {build unseen receiver.DFFHQNx1_ASAP7_75t_R.tt.md}
        constraint.DFFHQNx1_ASAP7_75t_R.tt.md {build unseen constraint.DFFHQNx1_ASAP7_75t_R.tt.md}
        playback.DFFHQNx1_ASAP7_75t_R.tt.md {build unseen playback.DFFHQNx1_ASAP7_75t_R.tt.md}
        DFFHQNx1_ASAP7_75t_R.tt.lib {build frag tt DFFHQNx1_ASAP7_75t_R.lib}
        DFFHQNx1_ASAP7_75t_R.tt.tcl {build stats DFFHQNx1_ASAP7_75t_R.tt.tcl}
        gate.tt.tcl {build stats gate.tt.tcl}
    }
}

proc releasetest::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc releasetest::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A project root with every case file in its place. Each case begins with
# a line saying where it was cut from. JSON and CSV have no comment, so
# that line is dropped from those.
proc releasetest::lay_out {name {csv reference.tt.csv}} {
    variable places
    set root [file join $::scratch $name]
    file delete -force $root
    dict for {case place} $places {
        set source [expr {$case eq "reference.tt.csv" ? $csv : $case}]
        set text [read_file [file join $::cases $source]]
        if {[file extension $source] in {.json .csv}} {
            set text [string range $text [string first \n $text]+1 end]
        }
        write_file [file join $root {*}$place] $text
    }
    return $root
}

# The file of a case under a laid-out root
proc releasetest::path {root case} {
    variable places
    file join $root {*}[dict get $places $case]
}

# Replaces the first FROM in a laid-out file, which must hold it
proc releasetest::edit {root case from to} {
    set path [path $root $case]
    set text [read_file $path]
    set at [string first $from $text]
    if {$at < 0} {
        error "'$from' is not in $case"
    }
    write_file $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

# Removes a laid-out file's text from FROM up to TO
proc releasetest::cut {root case from to} {
    set path [path $root $case]
    set text [read_file $path]
    set start [string first $from $text]
    set end [string first $to $text $start]
    if {$start < 0 || $end < 0} {
        error "'$from' and '$to' are not in $case in that order"
    }
    write_file $path [string replace $text $start [expr {$end - 1}]]
}

proc releasetest::report {root} {
    variable cell
    release::report $root tt [list $cell] "test run"
}

# The first line of a text that begins with PREFIX
proc releasetest::line {text prefix} {
    foreach line [split $text \n] {
        if {[string first $prefix $line] == 0} {
            return $line
        }
    }
    return "no line $prefix"
}

proc releasetest::arcs_items {root} {
    dict get [json::json2dict [read_file [path $root report.json]]] checks arcs items
}

proc releasetest::timed {name table ngspice} {
    dict create name DFFHQNx1_ASAP7_75t_R/tt/$name status pass text {} table_ps $table ngspice_ps $ngspice
}

# Normal case

test release-1.1 {the cut CI run: one row of every figure, the library's figure, the gate total and the checks} -body {
    set root [releasetest::lay_out normal]
    set text [releasetest::report $root]
    set size [file size [file join $cases DFFHQNx1_ASAP7_75t_R.tt.lib]]
    list [expr {[releasetest::line $text "| DFFHQNx1"] eq "| DFFHQNx1_ASAP7_75t_R | 3.57 | 6 | -1.53 % at slew/CLK-QN/fall/between (22.92 against 23.28 ps) | -1.60 ps at slew/CLK-QN/rise (413.04 against 414.64 ps) | -1.08 % at unseen slews, 104 items, 0 misses | +1.00 ps, 16 items, 0 misses | driver slew +2.28 ps, 50 % of its bound (case line:1.0,10,10, clock slew 14.144 ps, fall), 22 items, 0 misses | $size | 1416 | 0 | 620.7 |"}] \
        [releasetest::line $text "Made by"] \
        [releasetest::line $text "The library's"] \
        [releasetest::line $text "The gate record"] \
        [releasetest::line $text "signoff's verdict"] \
        [regexp -all -inline -line {^\| [a-z]+ \| [a-z/]+ \| \d+ \|$} $text]
} -result [list 1 \
    {Made by `allcorner release-report` (lib/release.tcl), run: test run. It tabulates what these commands wrote and judges nothing itself: `bin/allcorner char CELL tt` of each cell below (build/frag/tt and build/stats), `bin/allcorner unseen tt DFFHQNx1_ASAP7_75t_R` (build/unseen and build/stats/gate.tt.tcl) and signoff's run of configuration allcorner (build/signoff/release).} \
    {The library's kit median in build/signoff/release/report.json is 3.57 % (kit_median_error_tt_plain_pct). signoff's reference item tt/plain reads "3.5702 % (at most 25), the median of 6 entries; DFFHQNx1_ASAP7_75t_R is furthest, at 3.57%".} \
    {The gate record build/stats/gate.tt.tcl does not split the gates' runs or CPU time by cell, so they are given once for the corner: 449 runs, 6 more taken from the cache, and 400.4 s CPU for DFFHQNx1_ASAP7_75t_R (receiver_gate 52 runs and 40.3 s, playback_gate 30 runs and 35.0 s, path_gate 15 runs and 57.6 s, constraint_gate 352 runs and 267.5 s).} \
    {signoff's verdict is PASS, not at the release bars.} \
    {{| lock | pass | 2 |} {| logic | pass | 1 |} {| liberty | pass | 2 |} {| arcs | pass | 6 |} {| reference | pass | 1 |} {| spec | n/a | 0 |} {| rebuilt | pass | 1 |} {| goals | pass | 1 |} {| faults | pass | 1 |}}]

# Kit median

test release-2.1 {five rows by hand: the kit's value is the base, the sign is dropped, and the middle error is that of fall_transition 1 3} -body {
    set root [releasetest::lay_out five reference_five.tt.csv]
    set name reference.tt.csv
    set errors [release::kit_errors [releasetest::read_file [releasetest::path $root $name]] $name]
    set median [release::median [dict get $errors DFFHQNx1_ASAP7_75t_R]]
    # cell_fall 0 0        100 * (48.189 - 45.3965) / 45.3965   = 6.151
    # cell_rise 1 4        100 * (101.627 - 98.3684) / 98.3684  = 3.313
    # fall_transition 1 3  100 * (55.194 - 53.1592) / 53.1592   = 3.828
    # rise_transition 1 2  100 * (38.116 - 37.1443) / 37.1443   = 2.616
    # rise_transition 6 3  100 * |58 - 60.9239| / 60.9239       = 4.799
    set hand [expr {100 * (55.194 - 53.1592) / 53.1592}]
    releasetest::edit $root report.json "the median of 6 entries" "the median of 5 entries"
    set text [releasetest::report $root]
    list [llength [dict get $errors DFFHQNx1_ASAP7_75t_R]] [expr {abs($median - $hand) < 1e-12}] \
        [lrange [split [releasetest::line $text "| DFFHQNx1"] |] 2 3]
} -result {5 1 {{ 3.83 } { 5 }}}

test release-2.2 {six rows and two constraint rows: the constraints are left out and the median is the mean of the middle two} -body {
    set name reference.tt.csv
    set errors [release::kit_errors [releasetest::read_file [releasetest::path [releasetest::lay_out six] $name]] $name]
    set median [release::median [dict get $errors DFFHQNx1_ASAP7_75t_R]]
    # 2.210 2.616 [3.313 3.828] 4.442 6.151: cell_rise 1 4 and fall_transition 1 3
    set hand [expr {(100 * (101.627 - 98.3684) / 98.3684 + 100 * (55.194 - 53.1592) / 53.1592) / 2}]
    list [llength [dict get $errors DFFHQNx1_ASAP7_75t_R]] [expr {abs($median - $hand) < 1e-12}]
} -result {6 1}

test release-2.3 {a table whose count of delays and slews is not that of signoff's reference item fails} -body {
    set root [releasetest::lay_out count]
    releasetest::edit $root report.json "the median of 6 entries" "the median of 196 entries"
    releasetest::report $root
} -returnCodes error -result {build/signoff/release/models/reference.tt.csv holds 6 delay and slew entries, but reference item tt/plain in build/signoff/release/report.json counts 196}

test release-2.4 {a cell with no row in the table fails} -body {
    release::report [releasetest::lay_out absent] tt DFFHQNx1_ASAP7_75t_L "test run"
} -returnCodes error -result {build/signoff/release/models/reference.tt.csv has no delay or slew entry of DFFHQNx1_ASAP7_75t_L}

test release-2.5 {a missing table fails and names it} -body {
    set root [releasetest::lay_out no_table]
    file delete [releasetest::path $root reference.tt.csv]
    releasetest::report $root
} -returnCodes error -result {build/signoff/release/models/reference.tt.csv does not exist}

# Arcs check

test release-3.1 {the worst relative and the worst absolute difference lie at different items, in either order} -body {
    set items [releasetest::arcs_items [releasetest::lay_out arcs]]
    lmap order [list $items [lreverse $items]] {
        set worst [release::arcs_worst $order DFFHQNx1_ASAP7_75t_R tt report.json]
        list [dict get $worst relative where] [format %+.3f [dict get $worst relative percent]] \
            [dict get $worst absolute where] [format %+.3f [dict get $worst absolute ps]] \
            [dict get $worst items] [dict get $worst timed]
    }
} -result {{slew/CLK-QN/fall/between -1.525 slew/CLK-QN/rise -1.604 5 3} {slew/CLK-QN/fall/between -1.525 slew/CLK-QN/rise -1.604 5 3}}

test release-3.2 {the larger of two unequal differences wins wherever it stands} -body {
    set small [releasetest::timed delay/a 101 100]
    set large [releasetest::timed delay/b 95 100]
    lmap order [list [list $small $large] [list $large $small]] {
        dict get [release::arcs_worst $order DFFHQNx1_ASAP7_75t_R tt report.json] relative where
    }
} -result {delay/b delay/b}

test release-3.3 {of two ngspice values of an item, the one furthest from the table counts, in either order} -body {
    lmap ngspice {{100 90} {90 100}} {
        set worst [release::arcs_worst [list [releasetest::timed slew/a 98 $ngspice]] DFFHQNx1_ASAP7_75t_R tt report.json]
        list [dict get $worst absolute ps] [dict get $worst absolute ngspice]
    }
} -result {{8 90} {8 90}}

test release-3.4 {a report without the arcs check fails} -body {
    set root [releasetest::lay_out no_arcs]
    releasetest::cut $root report.json {"arcs": } {"reference": }
    releasetest::report $root
} -returnCodes error -result {build/signoff/release/report.json has no arcs check}

test release-3.5 {a cell with no item in the arcs check fails} -body {
    set root [releasetest::lay_out no_items]
    set path [releasetest::path $root report.json]
    set text [releasetest::read_file $path]
    # The logic and liberty items are renamed too, and are not read
    releasetest::write_file $path [string map {DFFHQNx1_ASAP7_75t_R/tt/ DFFHQNx1_ASAP7_75t_L/tt/} $text]
    releasetest::report $root
} -returnCodes error -result {the arcs check in build/signoff/release/report.json has no item of DFFHQNx1_ASAP7_75t_R at tt}

test release-3.6 {a cell whose arcs items are all untimed fails} -body {
    release::arcs_worst [list [dict create name DFFHQNx1_ASAP7_75t_R/tt/capacitance/CLK status pass text {}]] \
        DFFHQNx1_ASAP7_75t_R tt report.json
} -returnCodes error -result {the arcs check in report.json has no delay or slew item of DFFHQNx1_ASAP7_75t_R at tt}

# Gate summaries

test release-4.1 {the receiver gate's worst is the larger of its two kinds, unseen or grid} -body {
    set root [releasetest::lay_out receiver]
    set case receiver.DFFHQNx1_ASAP7_75t_R.tt.md
    set first [release::receiver_worst [releasetest::read_file [releasetest::path $root $case]] $case]
    releasetest::edit $root $case "worst -0.31 %." "worst +1.50 %."
    set second [release::receiver_worst [releasetest::read_file [releasetest::path $root $case]] $case]
    lmap worst [list $first $second] {list [dict get $worst kind] [dict get $worst percent] [dict get $worst items]}
} -result {{unseen -1.08 104} {grid +1.50 104}}

test release-4.2 {a receiver kind with no items leaves the other's worst} -body {
    set root [releasetest::lay_out receiver_empty]
    set case receiver.DFFHQNx1_ASAP7_75t_R.tt.md
    releasetest::edit $root $case "unseen: 48 items, 0 misses, worst -1.08 %." "unseen: no items."
    set worst [release::receiver_worst [releasetest::read_file [releasetest::path $root $case]] $case]
    list [dict get $worst kind] [dict get $worst percent] [dict get $worst items]
} -result {grid -0.31 56}

test release-4.3 {a garbled receiver summary line fails and names the report} -body {
    set root [releasetest::lay_out receiver_garbled]
    releasetest::edit $root receiver.DFFHQNx1_ASAP7_75t_R.tt.md "worst -1.08 %." "worst -1.08%."
    releasetest::report $root
} -returnCodes error -result {build/unseen/receiver.DFFHQNx1_ASAP7_75t_R.tt.md has a garbled summary line: unseen: 48 items, 0 misses, worst -1.08%.}

test release-4.4 {a receiver report without its grid line fails} -body {
    set root [releasetest::lay_out receiver_short]
    releasetest::edit $root receiver.DFFHQNx1_ASAP7_75t_R.tt.md "grid: 56 items, 0 misses, worst -0.31 %." ""
    releasetest::report $root
} -returnCodes error -result {build/unseen/receiver.DFFHQNx1_ASAP7_75t_R.tt.md has 0 summary lines of the grid slews, not one}

test release-4.5 {the setup and hold summary, with and without a sweep that found no transition} -body {
    set lines {
        "16 items, 0 misses, worst error +1.00 ps."
        "16 items, 2 misses, worst error beyond 2 ps (2 without a transition in the sweep)."
    }
    lmap line $lines {
        set worst [release::constraint_worst "table\n\n$line\n" constraint.md]
        list [dict get $worst error] [dict get $worst misses]
    }
} -result {{{+1.00 ps} 0} {{beyond 2 ps (2 without a transition)} 2}}

test release-4.6 {a garbled setup and hold summary line fails} -body {
    set root [releasetest::lay_out constraint_garbled]
    releasetest::edit $root constraint.DFFHQNx1_ASAP7_75t_R.tt.md "worst error +1.00 ps." "worst error 1 ps."
    releasetest::report $root
} -returnCodes error -result {build/unseen/constraint.DFFHQNx1_ASAP7_75t_R.tt.md has a garbled summary line: 16 items, 0 misses, worst error 1 ps.}

test release-4.7 {a setup and hold gate without items fails} -body {
    release::constraint_worst "table\n\nNo items.\n" constraint.md
} -returnCodes error -result {constraint.md has no items}

test release-4.8 {the playback's worst is the figure nearest its bound, first or last in its table} -body {
    set root [releasetest::lay_out playback]
    set case playback.DFFHQNx1_ASAP7_75t_R.tt.md
    # Both slews print a share of 50 %, but the driver slew's is 2.28 / 4.53
    # against 2.28 / 4.57
    set last [release::playback_worst [releasetest::read_file [releasetest::path $root $case]] $case]
    releasetest::edit $root $case "| delay | +1.32 | 99.83 | +1.32 | 4.99 | 26 |" "| delay | +3.32 | 99.83 | +3.32 | 4.99 | 67 |"
    set first [release::playback_worst [releasetest::read_file [releasetest::path $root $case]] $case]
    lmap worst [list $last $first] {list [dict get $worst figure] [dict get $worst error] [dict get $worst case]}
} -result {{{driver slew} +2.28 line:1.0,10,10} {delay +3.32 11.07}}

test release-4.9 {a figure the playback gate had none of is passed over} -body {
    set root [releasetest::lay_out playback_none]
    set case playback.DFFHQNx1_ASAP7_75t_R.tt.md
    releasetest::edit $root $case "| driver slew | +2.28 | 90.54 | +2.52 | 4.53 | 50 | line:1.0,10,10 | 14.144 | fall |" \
        "| driver slew | none | - | - | - | - | - | - | - |"
    dict get [release::playback_worst [releasetest::read_file [releasetest::path $root $case]] $case] figure
} -result {receiver slew}

test release-4.10 {a garbled playback summary line fails} -body {
    set root [releasetest::lay_out playback_garbled]
    releasetest::edit $root playback.DFFHQNx1_ASAP7_75t_R.tt.md "22 items, 0 misses." "22 items."
    releasetest::report $root
} -returnCodes error -result {build/unseen/playback.DFFHQNx1_ASAP7_75t_R.tt.md has a garbled summary line: 22 items.}

# Missing inputs

test release-5.1 {a missing report.json fails and names it} -body {
    set root [releasetest::lay_out no_report]
    file delete [releasetest::path $root report.json]
    releasetest::report $root
} -returnCodes error -result {build/signoff/release/report.json does not exist}

test release-5.2 {a corner with no reference item fails} -body {
    release::report [releasetest::lay_out other_corner] ss_droop_hot DFFHQNx1_ASAP7_75t_R "test run"
} -returnCodes error -result {the reference check in build/signoff/release/report.json has 0 items of corner ss_droop_hot, not one}

test release-5.3 {a missing gate report fails and names it} -body {
    set root [releasetest::lay_out no_gate]
    file delete [releasetest::path $root constraint.DFFHQNx1_ASAP7_75t_R.tt.md]
    releasetest::report $root
} -returnCodes error -result {build/unseen/constraint.DFFHQNx1_ASAP7_75t_R.tt.md does not exist}

test release-5.4 {a missing fragment fails and names it} -body {
    set root [releasetest::lay_out no_fragment]
    file delete [releasetest::path $root DFFHQNx1_ASAP7_75t_R.tt.lib]
    releasetest::report $root
} -returnCodes error -result {build/frag/tt/DFFHQNx1_ASAP7_75t_R.lib does not exist}

test release-5.4.2 {a cell a pending row leaves out is named with its row below the table, and the others are tabulated} -body {
    set text [release::report [releasetest::lay_out left_out] tt [list $releasetest::cell] "test run" {} \
        {DFFHQNx1_ASAP7_75t_SL {release:liberty:DFFHQNx1_ASAP7_75t_SL/tt/present {misses by 4.5 ps}}}]
    list [llength [regexp -all -inline -line {^\| DFFHQNx1_ASAP7_75t_R \|} $text]] \
        [regexp -inline -line {^- DFFHQNx1_ASAP7_75t_SL: .*$} $text]
} -result {1 {{- DFFHQNx1_ASAP7_75t_SL: `release:liberty:DFFHQNx1_ASAP7_75t_SL/tt/present` misses by 4.5 ps}}}

test release-5.4.1 {a fragment that the CI sample's list cut short is no release fragment} -body {
    set root [releasetest::lay_out sample_fragment]
    releasetest::edit $root DFFHQNx1_ASAP7_75t_R.tt.lib "   receiver state of CLK:" \
        "   left out by the CI sample's list: D/hold_rising/rise_constraint\n   receiver state of CLK:"
    releasetest::report $root
} -returnCodes error -result {build/frag/tt/DFFHQNx1_ASAP7_75t_R.lib leaves out D/hold_rising/rise_constraint by the CI sample's list, so it is no release fragment}

test release-5.5.1 {a build record without its count of cached runs, or with a garbled one, fails} -body {
    set results {}
    foreach {name to} {no_cached {} garbled_cached {cached many }} {
        set root [releasetest::lay_out $name]
        releasetest::edit $root DFFHQNx1_ASAP7_75t_R.tt.tcl {cached 0 } $to
        lappend results [catch {releasetest::report $root} message] $message
    }
    set results
} -result {1 {build/stats/DFFHQNx1_ASAP7_75t_R.tt.tcl has no number of cached} 1 {build/stats/DFFHQNx1_ASAP7_75t_R.tt.tcl has no number of cached}}

test release-5.5 {a missing build record fails and names it} -body {
    set root [releasetest::lay_out no_record]
    file delete [releasetest::path $root DFFHQNx1_ASAP7_75t_R.tt.tcl]
    releasetest::report $root
} -returnCodes error -result {build/stats/DFFHQNx1_ASAP7_75t_R.tt.tcl does not exist}

test release-5.6 {a gate record that does not cover the cell fails} -body {
    set root [releasetest::lay_out gate_cells]
    releasetest::edit $root gate.tt.tcl "gate_cells DFFHQNx1_ASAP7_75t_R" "gate_cells DFFHQNx1_ASAP7_75t_L"
    releasetest::report $root
} -returnCodes error -result {build/stats/gate.tt.tcl does not cover DFFHQNx1_ASAP7_75t_R}

test release-5.7 {the command fails on a missing report.json, names it and writes no report} -body {
    set root [releasetest::lay_out command]
    file delete [releasetest::path $root report.json]
    set report [file join $root report.md]
    set status [catch {exec [info nameofexecutable] [file join $repo bin allcorner] release-report tt DFFHQNx1_ASAP7_75t_R \
        -run "test run" -signoff [file join $root build signoff release] -report $report 2>@1} output]
    list $status [string map [list $root ROOT] [lindex [split $output \n] 0]] [file exists $report]
} -result {1 {allcorner: release-report: ROOT/build/signoff/release/report.json does not exist} 0}

test release-5.8 {the command wants a run label} -body {
    set status [catch {exec [info nameofexecutable] [file join $repo bin allcorner] release-report tt DFFHQNx1_ASAP7_75t_R 2>@1} output]
    list $status [string match "usage:*release-report CORNER CELL... -run LABEL*" $output]
} -result {1 1}

cleanupTests
