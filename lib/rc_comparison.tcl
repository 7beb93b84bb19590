# The RC comparison report, written from the path gates' four-way tables of every corner

package require allcorner::path_gate
package provide allcorner::rc_comparison 1.0

namespace eval rc_comparison {
    variable marker "<!-- Everything below is written by bin/allcorner rc-comparison; edit above this line only. -->"
}

# The four-way tables of the path gates' saved items, one section per
# corner file (written by build::unseen), in the order given
proc rc_comparison::tables {paths} {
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
        lappend lines {*}[path_gate::four_way_tables [dict get $data items]]
    }
    return $lines
}

# The report with everything below the marker line written anew
proc rc_comparison::report {report paths} {
    variable marker
    if {![file readable $report]} {
        error "report $report is missing"
    }
    set handle [open $report]
    set text [read $handle]
    close $handle
    set at [string first $marker $text]
    if {$at < 0} {
        error "report $report has no marker line '$marker'"
    }
    set head [string range $text 0 [expr {$at + [string length $marker] - 1}]]
    return "$head\n[join [tables $paths] \n]\n"
}
