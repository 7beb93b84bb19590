# The release report of one corner, from what the build, the gates and signoff wrote

package require json
package require csv
package require allcorner::kit
package require allcorner::cost
package require allcorner::gate
package provide allcorner::release 1.0

namespace eval release {
    variable signoff_folder [file join build signoff release]
    variable playback_figures {delay {receiver slew} {driver slew}}
    variable playback_heading "The worst figure of each kind is the one nearest its bound, or furthest past it."
}

# Reading

# The text of a file given by its name under the project's root
proc release::read_text {root name} {
    set path [file join $root $name]
    if {![file isfile $path]} {
        error "$name does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc release::signoff_report {root folder} {
    set name [file join $folder report.json]
    set text [read_text $root $name]
    if {[catch {json::json2dict $text} report]} {
        error "$name does not read as JSON: $report"
    }
    foreach key {name verdict checks figures} {
        if {![dict exists $report $key]} {
            error "$name has no $key"
        }
    }
    return $report
}

proc release::check {report name shown} {
    if {![dict exists $report checks $name]} {
        error "$shown has no $name check"
    }
    set check [dict get $report checks $name]
    foreach key {status items} {
        if {![dict exists $check $key]} {
            error "the $name check in $shown has no $key"
        }
    }
    return $check
}

proc release::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Kit median

# The relative error (%) of every delay and slew entry of signoff's
# reference table, by cell: CELL -> {ERROR...}
proc release::kit_errors {text shown} {
    set rows [split [string trimright $text \n] \n]
    set header [csv::split [lindex $rows 0]]
    foreach column {cell table own_ps kit_ps} {
        set at($column) [lsearch -exact $header $column]
        if {$at($column) < 0} {
            error "$shown has no column $column"
        }
    }
    set errors [dict create]
    set number 1
    foreach row [lrange $rows 1 end] {
        incr number
        set fields [csv::split $row]
        if {[lindex $fields $at(table)] ni $cost::delay_tables} {
            continue
        }
        set own [lindex $fields $at(own_ps)]
        set kit [lindex $fields $at(kit_ps)]
        if {![kit::is_number $own] || ![kit::is_number $kit]} {
            error "$shown line $number holds '$own' and '$kit', not two numbers"
        }
        if {$kit == 0} {
            error "$shown line $number has a kit value of zero, so its relative error is undefined"
        }
        dict lappend errors [lindex $fields $at(cell)] [expr {100.0 * abs($own - $kit) / abs($kit)}]
    }
    return $errors
}

# signoff's reference item of the corner and the library's figure:
# {name N text T figure F value V entries N}
proc release::reference_item {report corner shown} {
    set items [lmap item [dict get [check $report reference $shown] items] {
        if {![string match $corner/* [dict get $item name]]} continue
        set item
    }]
    if {[llength $items] != 1} {
        error "the reference check in $shown has [llength $items] items of corner $corner, not one"
    }
    set item [lindex $items 0]
    set name [dict get $item name]
    set text [dict get $item text]
    if {![regexp {the median of (\d+) entries} $text -> entries]} {
        error "unparsed text of reference item $name in $shown: $text"
    }
    set figure kit_median_error_[string map {/ _} $name]_pct
    if {![dict exists $report figures $figure] || ![kit::is_number [dict get $report figures $figure]]} {
        error "$shown has no figure $figure"
    }
    return [dict create name $name text $text figure $figure value [dict get $report figures $figure] entries $entries]
}

# Arcs check

# The largest difference of the cell's delay and slew items from ngspice,
# as a share of ngspice and in ps: {relative {where W percent P table T
# ngspice N} absolute {where W ps D table T ngspice N} items N timed N}
proc release::arcs_worst {items cell corner shown} {
    set prefix $cell/$corner/
    set count 0
    set timed 0
    set relative {}
    set absolute {}
    foreach item $items {
        set name [dict get $item name]
        if {[string first $prefix $name] != 0} {
            continue
        }
        incr count
        if {![dict exists $item table_ps]} {
            continue
        }
        incr timed
        set where [string range $name [string length $prefix] end]
        set table [dict get $item table_ps]
        if {![dict exists $item ngspice_ps] || ![llength [dict get $item ngspice_ps]]} {
            error "arcs item $name in $shown has no ngspice_ps"
        }
        # An item can list more than one ngspice value, and the one
        # furthest from the table counts
        foreach ngspice [dict get $item ngspice_ps] {
            if {![kit::is_number $table] || ![kit::is_number $ngspice] || $ngspice == 0} {
                error "arcs item $name in $shown has table_ps '$table' and ngspice_ps '$ngspice'"
            }
            set difference [expr {$table - $ngspice}]
            set percent [expr {100.0 * $difference / abs($ngspice)}]
            if {$relative eq "" || abs($percent) > abs([dict get $relative percent])} {
                set relative [dict create where $where percent $percent table $table ngspice $ngspice]
            }
            if {$absolute eq "" || abs($difference) > abs([dict get $absolute ps])} {
                set absolute [dict create where $where ps $difference table $table ngspice $ngspice]
            }
        }
    }
    if {!$count} {
        error "the arcs check in $shown has no item of $cell at $corner"
    }
    if {!$timed} {
        error "the arcs check in $shown has no delay or slew item of $cell at $corner"
    }
    return [dict create relative $relative absolute $absolute items $count timed $timed]
}

# Gate summaries

# The receiver gate ends with a line for the unseen and one for the grid
# slews. Returns {kind K percent P items N misses M}.
proc release::receiver_worst {text shown} {
    set worst {}
    set items 0
    set misses 0
    foreach kind {unseen grid} {
        set lines [regexp -all -inline -line "^$kind: .*\$" $text]
        if {[llength $lines] != 1} {
            error "$shown has [llength $lines] summary lines of the $kind slews, not one"
        }
        set line [lindex $lines 0]
        if {$line eq "$kind: no items."} {
            continue
        }
        if {![regexp {^\w+: (\d+) items, (\d+) misses, worst ([-+]\d+\.\d+) %\.$} $line -> count missed percent]} {
            error "$shown has a garbled summary line: $line"
        }
        incr items $count
        incr misses $missed
        if {$worst eq "" || abs($percent) > abs([dict get $worst percent])} {
            set worst [dict create kind $kind percent $percent]
        }
    }
    if {$worst eq ""} {
        error "$shown has no items at either kind of slew"
    }
    return [dict merge $worst [dict create items $items misses $misses]]
}

proc release::last_line {text shown} {
    set line [lindex [split [string trimright $text] \n] end]
    if {$line eq ""} {
        error "$shown is empty"
    }
    return $line
}

# Returns {error E items N misses M}, with E as the report gives it
proc release::constraint_worst {text shown} {
    set line [last_line $text $shown]
    if {[regexp {^(\d+) items, (\d+) misses, worst error ([-+]\d+\.\d+) ps\.$} $line -> items misses error]} {
        return [dict create error "$error ps" items $items misses $misses]
    }
    if {[regexp {^(\d+) items, (\d+) misses, worst error beyond (\S+) ps \((\d+) without a transition in the sweep\)\.$} \
            $line -> items misses half blank]} {
        return [dict create error "beyond $half ps ($blank without a transition)" items $items misses $misses]
    }
    if {$line eq "No items."} {
        error "$shown has no items"
    }
    error "$shown has a garbled summary line: $line"
}

# The playback gate's summary line has no worst figure, so the worst is
# taken from the table of each kind's worst above it, by its share of the
# bound. Returns {figure F error E bound B share S case C slew S edge E
# items N misses M}.
proc release::playback_worst {text shown} {
    variable playback_figures
    variable playback_heading
    set line [last_line $text $shown]
    if {![regexp {^(\d+) items, (\d+) misses\.$} $line -> items misses]} {
        error "$shown has a garbled summary line: $line"
    }
    set at [string first $playback_heading $text]
    if {$at < 0} {
        error "$shown has no table of the worst figures"
    }
    set rows [string range $text $at end]
    set worst {}
    foreach figure $playback_figures {
        if {![regexp -line "^\\| $figure \\|.*\$" $rows row]} {
            error "$shown has no worst $figure"
        }
        set fields [lmap field [split [string trim $row "| "] |] {string trim $field}]
        lassign $fields -> error ngspice percent bound share case slew edge
        if {$error eq "none"} {
            continue
        }
        if {[llength $fields] != 9 || ![kit::is_number $error] || ![kit::is_number $bound] || $bound <= 0} {
            error "$shown has a garbled worst $figure: $row"
        }
        set share [expr {abs($error) / $bound}]
        if {$worst eq "" || $share > [dict get $worst share]} {
            set worst [dict create figure $figure error $error bound $bound share $share case $case slew $slew edge $edge]
        }
    }
    if {$worst eq ""} {
        error "$shown has no worst figure of any kind"
    }
    return [dict merge $worst [dict create items $items misses $misses]]
}

# Build records

proc release::record {root name} {
    if {![file isfile [file join $root $name]]} {
        error "$name does not exist"
    }
    set record [cost::read_record [file join $root $name]]
    foreach key {runs cached cpu} {
        if {![dict exists $record $key] || ![kit::is_number [dict get $record $key]]} {
            error "$name has no number of $key"
        }
    }
    return $record
}

# Report

proc release::count_text {summary} {
    format "%d items, %d misses" [dict get $summary items] [dict get $summary misses]
}

# reports/release-CORNER.md. The signoff folder and the names in the report
# are relative to the project's root.
# left: CELL -> {ROW REASON} for each cell a pending row leaves out of the
# library; it is named below the table and read nowhere else
proc release::report {root corner cells run {folder {}} {left {}}} {
    variable signoff_folder
    if {$folder eq ""} {
        set folder $signoff_folder
    }
    if {![llength $cells]} {
        error "no cells given"
    }

    # signoff
    set report_name [file join $folder report.json]
    set report [signoff_report $root $folder]
    set reference [reference_item $report $corner $report_name]
    set arcs_items [dict get [check $report arcs $report_name] items]
    set csv_name [file join $folder models reference.$corner.csv]
    set errors [kit_errors [read_text $root $csv_name] $csv_name]
    set entries [llength [concat {*}[dict values $errors]]]
    if {$entries != [dict get $reference entries]} {
        error "$csv_name holds $entries delay and slew entries, but reference item [dict get $reference name] in $report_name counts [dict get $reference entries]"
    }

    # Cells
    set rows {}
    foreach cell $cells {
        if {![dict exists $errors $cell]} {
            error "$csv_name has no delay or slew entry of $cell"
        }
        set values [dict get $errors $cell]

        set arcs [arcs_worst $arcs_items $cell $corner $report_name]
        set relative [dict get $arcs relative]
        set absolute [dict get $arcs absolute]
        set relative_text [format "%+.2f %% at %s (%.2f against %.2f ps)" [dict get $relative percent] \
            [dict get $relative where] [dict get $relative table] [dict get $relative ngspice]]
        set absolute_text [format "%+.2f ps at %s (%.2f against %.2f ps)" [dict get $absolute ps] \
            [dict get $absolute where] [dict get $absolute table] [dict get $absolute ngspice]]

        set name [file join build unseen receiver.$cell.$corner.md]
        set receiver [receiver_worst [read_text $root $name] $name]
        set receiver_text [format "%+.2f %% at %s slews, %s" [dict get $receiver percent] \
            [dict get $receiver kind] [count_text $receiver]]
        set name [file join build unseen constraint.$cell.$corner.md]
        set constraint [constraint_worst [read_text $root $name] $name]
        set constraint_text "[dict get $constraint error], [count_text $constraint]"
        set name [file join build unseen playback.$cell.$corner.md]
        set playback [playback_worst [read_text $root $name] $name]
        set playback_text [format "%s %+.2f ps, %.0f %% of its bound (case %s, clock slew %s ps, %s), %s" \
            [dict get $playback figure] [dict get $playback error] [expr {100 * [dict get $playback share]}] \
            [dict get $playback case] [dict get $playback slew] [dict get $playback edge] [count_text $playback]]

        set name [file join build frag $corner $cell.lib]
        if {![file isfile [file join $root $name]]} {
            error "$name does not exist"
        }
        # A release builds every table; the CI sample's leave-outs never reach it
        set sample_left [gate::sample_left_out [file join $root $name] $cell]
        if {[llength $sample_left]} {
            error "$name leaves out [join $sample_left {, }] by the CI sample's list, so it is no release fragment"
        }
        set size [file size [file join $root $name]]
        set build [record $root [file join build stats $cell.$corner.tcl]]

        lappend rows [format "| %s | %.2f | %d | %s | %s | %s | %s | %s | %d | %d | %d | %.1f |" $cell \
            [median $values] [llength $values] \
            $relative_text $absolute_text $receiver_text $constraint_text $playback_text \
            $size [dict get $build runs] [dict get $build cached] [dict get $build cpu]]
    }

    # Gate record
    set gate_name [file join build stats gate.$corner.tcl]
    set gate [record $root $gate_name]
    if {![dict exists $gate gate_cells] || ![dict exists $gate phases]} {
        error "$gate_name has no gate_cells or no phases"
    }
    foreach cell $cells {
        if {$cell ni [dict get $gate gate_cells]} {
            error "$gate_name does not cover $cell"
        }
    }
    set phases {}
    dict for {phase numbers} [dict get $gate phases] {
        if {![dict exists $numbers runs] || ![dict exists $numbers cpu]} {
            error "$gate_name has no runs or no cpu of phase $phase"
        }
        lappend phases [format "%s %d runs and %.1f s" $phase [dict get $numbers runs] [dict get $numbers cpu]]
    }

    # Checks
    set checks {}
    foreach name [dict keys [dict get $report checks]] {
        set check [check $report $name $report_name]
        lappend checks "| $name | [dict get $check status] | [llength [dict get $check items]] |"
    }
    set not_run [expr {[dict exists $report not_run] ? [dict get $report not_run] : {}}]

    set lines [list "# Release at $corner" ""]
    lappend lines "Made by \`allcorner release-report\` (lib/release.tcl), run: $run. It tabulates what these commands wrote and judges nothing itself: \`bin/allcorner char CELL $corner\` of each cell below (build/frag/$corner and build/stats), \`bin/allcorner unseen $corner [join $cells]\` (build/unseen and $gate_name) and signoff's run of configuration [dict get $report name] ($folder)."
    lappend lines "" "The kit median is the median error of a cell's delays and slews against the kit's tables, as a share of the kit's value, over its rows of $csv_name. This is the measure of signoff's reference check, which takes it over the library. The arcs columns give the largest difference of a table value from signoff's own ngspice run (table minus ngspice) over the cell's delay and slew items of the arcs check. Each gate column gives the worst figure that the gate's report ends with, and a receiver error is a share of ngspice."
    lappend lines "" "| cell | kit median (%) | kit entries | arcs, worst relative | arcs, worst absolute | receiver gate | setup and hold gate | playback gate | fragment (bytes) | build runs | runs from the cache | build CPU s |"
    lappend lines "| --- | ---: | ---: | --- | --- | --- | --- | --- | ---: | ---: | ---: | ---: |"
    lappend lines {*}$rows
    if {[dict size $left]} {
        lappend lines "" "These cells were built and judged but left out of the library, each under its pending row:" ""
        dict for {cell row} $left {
            lassign $row key reason
            lappend lines "- $cell: \`$key\` $reason"
        }
    }
    lappend lines "" [format "The library's kit median in %s is %.2f %% (%s). signoff's reference item %s reads \"%s\"." \
        $report_name [dict get $reference value] [dict get $reference figure] [dict get $reference name] [dict get $reference text]]
    lappend lines "" [format "The gate record %s does not split the gates' runs or CPU time by cell, so they are given once for the corner: %d runs, %d more taken from the cache, and %.1f s CPU for %s (%s)." \
        $gate_name [dict get $gate runs] [dict get $gate cached] [dict get $gate cpu] [join [dict get $gate gate_cells] {, }] [join $phases {, }]]
    lappend lines "" "## Signoff" ""
    set verdict "signoff's verdict is [dict get $report verdict]"
    if {[dict exists $report release] && [dict get $report release] eq "true"} {
        append verdict ", at the release bars"
    } else {
        append verdict ", not at the release bars"
    }
    if {[llength $not_run]} {
        append verdict ", with these checks not run: [join $not_run {, }]"
    }
    lappend lines "$verdict." "" "| check | status | items |" "| --- | --- | ---: |" {*}$checks
    return [join $lines \n]\n
}
