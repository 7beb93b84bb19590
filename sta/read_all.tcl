# Usage: tclsh sta/read_all.tcl -cell CELL [-build FOLDER] LIBERTY [LIBERTY ...]

package require Tcl 8.6

namespace eval read_all {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable cell {}
    variable build [file join $root build sta]
    variable calculator ccs_ceff
}
lappend auto_path [file join $read_all::root lib]
package require allcorner::path_gate
package require allcorner::timing

# The corner of a built library, from its name allcorner_ccs_CORNER.lib
proc read_all::corner {library} {
    set name [file rootname [file tail $library]]
    regsub {^allcorner_ccs_} $name {} name
    return $name
}

# The path cases of one cell timed on one library, with the SDF read back
proc read_all::check {library cell} {
    variable build
    variable calculator
    if {![file isfile $library]} {
        error "library $library does not exist"
    }
    set corner [corner $library]
    set folder [file join $build $corner]
    set written [timing::write_design $cell [path_gate::cases $cell] $library $folder]
    dict with written {}
    set sdf [file join $folder paths.sdf]

    set figures [timing::run $library $calculator $verilog $spef $design -sdf $sdf]
    set sdf_line [timing::sdf_check $library $verilog $sdf $design $figures]
    set iopath_line [timing::iopath_check $library $cell $figures]

    set least [timing::least_slack $figures]
    if {[llength $least]} {
        lassign $least id edge slack
        set slack_line [format "least setup slack %.4f ps (%s, %s %s)" $slack $id [dict get $design pins data] $edge]
    } else {
        set slack_line "setup slack is not timed at $corner, whose library has no setup tables on [dict get $design pins data]"
    }
    format "%s: %d paths of %s under %s, %s; %s; %s" $corner [dict size [dict get $design cases]] \
        $cell $calculator $slack_line $sdf_line $iopath_line
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments $argv
    while {[lindex $arguments 0] in {-cell -build} && [llength $arguments] > 1} {
        set arguments [lassign $arguments option value]
        set read_all::[string range $option 1 end] $value
    }
    if {![llength $arguments] || [string match -* [lindex $arguments 0]] || $read_all::cell eq ""} {
        puts stderr "usage: tclsh sta/read_all.tcl -cell CELL \[-build FOLDER\] LIBERTY \[LIBERTY ...\]"
        exit 1
    }
    set failed 0
    foreach library $arguments {
        if {[catch {read_all::check $library $read_all::cell} result]} {
            puts "FAIL $library: $result"
            set failed 1
        } else {
            puts "ok $result"
        }
    }
    exit $failed
}
