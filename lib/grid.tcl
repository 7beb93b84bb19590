# CCS grid of each cell: the slews and loads of its output_current vectors

package provide allcorner::grid 1.0

namespace eval grid {
    # Positions in the kit arc's seven-point slew and load index, and the
    # most points a vector may keep. The extra load of ICGx2 sits a factor
    # of 4 below the kit's smallest. DFFHQNx3 and DFFLQNx2 keep 16 points
    # because 12 misstated the current between 65 and 92 % of the swing by
    # up to 7 %, which a resistively shielded driver pin runs through.
    # DFFHQNx1 keeps 12: its shielded nets play back within their bounds on
    # them, and with 16 the wire delay that OpenSTA's ccs_ceff gives on the
    # path gate's 2 kOhm line rose from 1.98 to 2.01 ps, past the 2 ps bound.
    variable picks {
        DFFHQNx1 {slews {0 1 2 3 4 5 6} loads {0 1 3 5 6} below 0 points 12}
        DFFHQNx3 {slews {0 1 2 3 4 5 6} loads {0 1 3 5 6} below 0 points 16}
        DFFLQNx2 {slews {0 1 2 3 4 5 6} loads {0 1 3 5 6} below 0 points 16}
        DHLx1    {slews {0 1 2 3 4 5 6} loads {0 1 3 5 6} below 0 points 12}
        SDFHx1   {slews {0 2 4 5 6} loads {0 2 4 6} below 0 points 12}
        ICGx2    {slews {0 1 2 3 4 5 6} loads {0 2 4 6} below 1 points 12}
    }
    variable index_points 7
    variable widest_gap 4
}

proc grid::base {cell} {
    if {![regexp {^(.+)_ASAP7_75t_(R|L|SL)$} $cell -> base]} {
        error "grid: cell $cell has no ASAP7 flavour suffix (_ASAP7_75t_R, _L or _SL)"
    }
    return $base
}

proc grid::pick {cell} {
    variable picks
    set base [base $cell]
    if {![dict exists $picks $base]} {
        error "grid: no CCS grid for $base (known: [join [dict keys $picks] {, }])"
    }
    return [dict get $picks $base]
}

# Most points a CCS vector of the cell may keep
proc grid::points {cell} {
    return [dict get [pick $cell] points]
}

proc grid::increasing {name values} {
    variable index_points
    if {[llength $values] != $index_points} {
        error "grid: kit $name index has [llength $values] points instead of $index_points"
    }
    foreach value $values {
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value] || $value <= 0} {
            error "grid: kit $name index holds '$value', which is not a positive number"
        }
    }
    foreach earlier [lrange $values 0 end-1] later [lrange $values 1 end] {
        if {$later <= $earlier} {
            error "grid: kit $name index does not increase: $later after $earlier"
        }
    }
}

proc grid::ccs {cell slews loads} {
    variable widest_gap
    set pick [pick $cell]
    increasing slew $slews
    increasing load $loads

    set ccs_slews [lmap i [dict get $pick slews] {lindex $slews $i}]
    set ccs_loads [lmap i [dict get $pick loads] {lindex $loads $i}]
    if {[dict get $pick below]} {
        set ccs_loads [linsert $ccs_loads 0 [expr {double([lindex $loads 0]) / $widest_gap}]]
    }

    foreach smaller [lrange $ccs_loads 0 end-1] larger [lrange $ccs_loads 1 end] {
        if {$larger > $widest_gap * $smaller} {
            error "grid: CCS loads of $cell jump from $smaller to $larger fF, more than a factor of $widest_gap"
        }
    }
    return [dict create slews $ccs_slews loads $ccs_loads points [dict get $pick points]]
}
