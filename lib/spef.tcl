# SPEF of two-pin nets, written in the units of a Liberty library

package require allcorner::kit
package require allcorner::gate_runs
package provide allcorner::spef 1.0

namespace eval spef {
    # Liberty unit, its SPEF unit and its size in fF or kOhm
    variable time_units {1ps {1 PS} 1ns {1 NS}}
    variable cap_units {1ff {{1 FF} 1.0} 1pf {{1 PF} 1000.0}}
    variable res_units {1kohm {{1 KOHM} 1.0} 1ohm {{1 OHM} 0.001}}

    # Significant figures of a value. We print no exponent, so that a small
    # capacitance in pF does not depend on how a reader takes one.
    variable figures 10

    # The date is fixed so that the same nets give the same file
    variable date "not recorded"

    variable name_pattern {^[A-Za-z_][A-Za-z0-9_]*$}
}

# Units

proc spef::unit_key {value} {
    string tolower [string map {{"} {} { } {}} $value]
}

proc spef::units {library_path} {
    variable time_units
    variable cap_units
    variable res_units
    set library [kit::parse $library_path]
    set where "the library group"

    set time [unit_key [kit::required $library time_unit $where $library_path]]
    if {![dict exists $time_units $time]} {
        error "spef: time_unit '$time' in $library_path is not a unit we write (1ps or 1ns)"
    }

    set nodes [kit::children $library complex capacitive_load_unit]
    if {[llength $nodes] != 1} {
        error "spef: expected one capacitive_load_unit in $library_path, found [llength $nodes]"
    }
    set cap [unit_key [join [lindex $nodes 0 2] ""]]
    if {![dict exists $cap_units $cap]} {
        error "spef: capacitive_load_unit '$cap' in $library_path is not a unit we write (1ff or 1pf)"
    }

    set res [unit_key [kit::required $library pulling_resistance_unit $where $library_path]]
    if {![dict exists $res_units $res]} {
        error "spef: pulling_resistance_unit '$res' in $library_path is not a unit we write (1kohm or 1ohm)"
    }

    lassign [dict get $cap_units $cap] cap_unit cap_factor
    lassign [dict get $res_units $res] res_unit res_factor
    dict create T_UNIT [dict get $time_units $time] C_UNIT $cap_unit R_UNIT $res_unit \
        cap_factor $cap_factor res_factor $res_factor
}

proc spef::check_units {units} {
    if {[catch {dict size $units}] || [lsort [dict keys $units]] ne {C_UNIT R_UNIT T_UNIT cap_factor res_factor}} {
        error "spef: units '$units' are not {T_UNIT U C_UNIT U R_UNIT U cap_factor F res_factor F}"
    }
    foreach key {T_UNIT C_UNIT R_UNIT} {
        set unit [dict get $units $key]
        if {![regexp {^[0-9]+(\.[0-9]+)? [A-Z]+$} $unit]} {
            error "spef: $key '$unit' is not a number and a unit name"
        }
    }
    foreach key {cap_factor res_factor} {
        set factor [dict get $units $key]
        if {![kit::is_number $factor] || $factor <= 0} {
            error "spef: $key '$factor' is not a positive number"
        }
    }
}

# Numbers

proc spef::number {value} {
    variable figures
    if {$value == 0} {
        return 0
    }
    set places [expr {max(0, $figures - 1 - int(floor(log10(abs($value)))))}]
    set text [format %.*f $places $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# Nets

proc spef::check_net {item} {
    variable name_pattern
    if {[catch {dict size $item}] || [lsort [dict keys $item]] ne {driver name net receiver}} {
        error "spef: net entry '$item' is not {name NET net NETDICT driver {INSTANCE PIN} receiver {INSTANCE PIN}}"
    }
    set name [dict get $item name]
    if {![regexp $name_pattern $name]} {
        error "spef: net name '$name' is empty or needs escaping, which we do not write"
    }
    foreach end {driver receiver} {
        set pin [dict get $item $end]
        if {[catch {llength $pin} count] || $count != 2
            || ![regexp $name_pattern [lindex $pin 0]] || ![regexp $name_pattern [lindex $pin 1]]} {
            error "spef: $end '$pin' of net $name is not {INSTANCE PIN} of plain names"
        }
    }
    if {[dict get $item driver] eq [dict get $item receiver]} {
        error "spef: net $name drives its own receiver pin [join [dict get $item driver] :]"
    }
    set net [dict get $item net]
    if {[catch {gate::net_total $net} message]} {
        error "spef: net $name: $message"
    }
    # OpenSTA leaves the receiver pin of a net without resistance unconnected,
    # and report_net then gives less than the net's capacitance
    if {[dict get $net kind] eq "lumped"} {
        error "spef: net $name is lumped and has no resistance, so its receiver pin would not be connected"
    }
}

proc spef::net_text {item units} {
    set name [dict get $item name]
    set net [dict get $item net]
    set driver [join [dict get $item driver] :]
    set receiver [join [dict get $item receiver] :]
    set cap_factor [dict get $units cap_factor]
    set res_factor [dict get $units res_factor]

    set caps {}
    set resistors {}
    switch -- [dict get $net kind] {
        pi {
            lappend caps [list $driver [dict get $net cnear]] [list $receiver [dict get $net cfar]]
            lappend resistors [list $driver $receiver [dict get $net r]]
        }
        line {
            set sections [dict get $net sections]
            set nodes [list $driver]
            for {set k 1} {$k < $sections} {incr k} {
                lappend nodes $name:$k
            }
            lappend nodes $receiver
            set c [expr {double([dict get $net c]) / $sections}]
            set r [expr {double([dict get $net r]) / $sections}]
            for {set k 1} {$k <= $sections} {incr k} {
                lappend caps [list [lindex $nodes $k] $c]
                lappend resistors [list [lindex $nodes [expr {$k - 1}]] [lindex $nodes $k] $r]
            }
        }
    }

    set total [expr {[gate::net_total $net] / $cap_factor}]
    set lines [list "*D_NET $name [number $total]" *CONN "*I $driver O" "*I $receiver I" *CAP]
    set index 0
    foreach cap $caps {
        lassign $cap node value
        lappend lines "[incr index] $node [number [expr {$value / $cap_factor}]]"
    }
    lappend lines *RES
    set index 0
    foreach resistor $resistors {
        lassign $resistor from to value
        lappend lines "[incr index] $from $to [number [expr {$value / $res_factor}]]"
    }
    lappend lines *END
    join $lines \n
}

# Files

proc spef::text {design units nets} {
    variable date
    variable name_pattern
    if {![regexp $name_pattern $design]} {
        error "spef: design name '$design' is empty or needs escaping, which we do not write"
    }
    check_units $units
    if {[catch {llength $nets} count] || $count == 0} {
        error "spef: no nets to write for $design"
    }

    set names {}
    set pins {}
    foreach item $nets {
        check_net $item
        set name [dict get $item name]
        if {$name in $names} {
            error "spef: net $name is given twice"
        }
        lappend names $name
        foreach end {driver receiver} {
            set pin [join [dict get $item $end] :]
            if {[dict exists $pins $pin]} {
                error "spef: pin $pin is on nets [dict get $pins $pin] and $name"
            }
            dict set pins $pin $name
        }
    }

    set header [list \
        {*SPEF "IEEE 1481-1998"} \
        "*DESIGN \"$design\"" \
        "*DATE \"$date\"" \
        {*VENDOR "allcorner_ccs"} \
        {*PROGRAM "allcorner_ccs"} \
        "*VERSION \"[package present allcorner::spef]\"" \
        {*DESIGN_FLOW "PIN_CAP NONE"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} \
        "*T_UNIT [dict get $units T_UNIT]" \
        "*C_UNIT [dict get $units C_UNIT]" \
        "*R_UNIT [dict get $units R_UNIT]" \
        {*L_UNIT 1 HENRY}]
    set blocks [list [join $header \n]]
    foreach item $nets {
        lappend blocks [net_text $item $units]
    }
    return "[join $blocks \n\n]\n"
}

# Elmore delay (ps) of a net from its driver pin to its receiver pin with
# pin_cap (fF) at the receiver: R (cfar + Cpin) for a pi net, and
# R (C (N + 1) / 2N + Cpin) for a line of N sections
proc spef::elmore {net pin_cap} {
    gate::net_total $net
    if {![string is double -strict $pin_cap] || $pin_cap < 0} {
        error "spef: pin capacitance '$pin_cap' is not a number of at least 0"
    }
    switch -- [dict get $net kind] {
        pi {
            return [expr {double([dict get $net r]) * ([dict get $net cfar] + $pin_cap)}]
        }
        line {
            set sections [dict get $net sections]
            return [expr {double([dict get $net r]) * ([dict get $net c] * ($sections + 1) / (2.0 * $sections) + $pin_cap)}]
        }
        default {
            error "spef: a [dict get $net kind] net has no resistance to give an Elmore delay"
        }
    }
}

proc spef::write {path design units nets} {
    set text [text $design $units $nets]
    file mkdir [file dirname $path]
    kit::write_text $path $text
    return $path
}
