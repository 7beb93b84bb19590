# Tests for corners.tcl and lib/corner.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::build

set nominal [dict get [kit::conventions [kit::liberty_path R]] nom_voltage]

test corner-1.1 {18 corners, named after card, supply and temperature} -body {
    set wrong {}
    foreach name [corner::names] {
        set corner [corner::get $name $nominal]
        set expected [string tolower [string range [dict get $corner card] 4 end]]
        if {[dict get $corner supply] eq "droop"} {
            append expected _droop
        }
        switch -- [dict get $corner temp] {
            -40 {append expected _cold}
            125 {append expected _hot}
            25 {}
            default {lappend wrong "$name at [dict get $corner temp] C"}
        }
        if {$expected ne $name} {
            lappend wrong "$name is $expected"
        }
    }
    list [llength [corner::names]] [llength [lsort -unique [corner::names]]] $wrong
} -result {18 18 {}}

test corner-1.2 {the nominal supply is the kit's nom_voltage and droop is 10 % below it} -body {
    list $nominal [dict get [corner::get tt $nominal] vdd] [dict get [corner::get ss_droop_hot $nominal] vdd] \
        [dict get [corner::get ff_droop_cold $nominal] vdd]
} -result {0.7 0.7 0.63 0.63}

test corner-1.3 {each card is a model file of the kit} -body {
    lmap card {7nm_TT 7nm_SS 7nm_FF} {file tail [corner::card_path $card]}
} -result {7nm_TT.pm 7nm_SS.pm 7nm_FF.pm}

test corner-1.4 {an unknown corner, a card of no kit and a garbled supply fail} -body {
    list [catch {corner::get nokit_tt $nominal} message] [string match {unknown corner 'nokit_tt'*} $message] \
        [catch {corner::card_path nokit_TT} message] [string match {model card *nokit_TT.pm is missing} $message] \
        [catch {corner::get tt 0.7x} message] $message \
        [catch {corner::get tt -0.7} message] $message
} -result {1 1 1 1 1 {nominal supply '0.7x' is not a positive number} 1 {nominal supply '-0.7' is not a positive number}}

test corner-1.5 {the temperatures are -40, 25 and 125 C on every card and supply} -body {
    set seen [dict create]
    foreach name [corner::names] {
        set corner [corner::get $name $nominal]
        dict lappend seen [dict get $corner card]/[dict get $corner supply] [dict get $corner temp]
    }
    lsort -unique [lmap {key temps} $seen {lsort -integer $temps}]
} -result {{-40 25 125}}

cleanupTests
