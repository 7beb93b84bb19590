# Corner parameters for a deck

package provide allcorner::corner 1.0

namespace eval corner {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc corner::table {} {
    variable root
    set corners {}
    set droop_fraction {}
    source [file join $root corners.tcl]
    if {[llength $corners] % 4 != 0 || $droop_fraction eq ""} {
        error "corners.tcl is malformed"
    }
    return [list $corners $droop_fraction]
}

proc corner::names {} {
    set names {}
    foreach {name card supply temp} [lindex [table] 0] {
        lappend names $name
    }
    return $names
}

# nominal is the nom_voltage read from the kit's TT Liberty of the flavour
proc corner::get {name nominal} {
    lassign [table] corners droop_fraction
    if {![string is double -strict $nominal] || $nominal <= 0} {
        error "nominal supply '$nominal' is not a positive number"
    }
    foreach {corner card supply temp} $corners {
        if {$corner ne $name} {
            continue
        }
        switch -- $supply {
            nominal {set vdd $nominal}
            droop {set vdd [expr {$nominal * (1.0 - $droop_fraction)}]}
            default {error "corner $name has unknown supply '$supply'"}
        }
        set vdd [expr {double(round($vdd * 1e6)) / 1e6}]
        return [dict create name $name card $card vdd $vdd temp $temp supply $supply]
    }
    error "unknown corner '$name' (corners.tcl has [join [names] {, }])"
}

proc corner::card_path {card} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) asap7 models ngspice $card.pm]
    if {![file readable $path]} {
        error "model card $path is missing"
    }
    return $path
}

proc corner::osdi_path {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
    if {![file readable $path]} {
        error "OSDI model $path is missing"
    }
    return $path
}
