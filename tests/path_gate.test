# Tests for the timed path gate in lib/path_gate.tcl and the RC comparison in lib/rc_comparison.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::build
package require allcorner::rc_comparison

set scratch [file join $repo build tests path_gate]
file delete -force $scratch
file mkdir $scratch
set cell DFFHQNx1_ASAP7_75t_R
set liberty [kit::liberty_path R]
set conventions [kit::conventions $liberty]
set skeleton [kit::skeleton $liberty $cell]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Cases

test path-1.1 {the committed cases: 5 nets with resistance, one line over 20 fF, at 3 clock slews of which one lies off the kit's index} -body {
    set entry [path_gate::cases $cell]
    set cases [dict get $entry cases]
    set slews [lsort -real -unique [lmap case $cases {dict get $case slew}]]
    set nets [lsort -unique [lmap case $cases {gate::net_label [dict get $case net]}]]
    set index {5 10 20 40 80 160 320}
    list [llength $cases] [dict get $entry capture_load] $slews [llength $nets] \
        [lmap slew $slews {expr {$slew in $index}}] \
        [llength [lmap case $cases {if {[gate::net_total [dict get $case net]] <= 20} continue; set case}]] \
        [lsort -unique [lmap case $cases {dict get $case net kind}]]
} -result {15 3.0 {20 56.568 160} 5 {1 0 1} 3 {line pi}}

test path-1.2 {a missing, garbled or doubled case list fails: no file, no cell, a lumped net, a line of 0 sections, a bad slew or load, an unknown field} -body {
    set results [list [catch {path_gate::cases $cell [file join $scratch absent.tcl]} message] [string match "*is missing" $message]]
    lappend results [catch {path_gate::cases nokit} message] $message
    foreach text {
        {dict set paths OTHERx1 {capture_load 3 cases {{slew 20 net {kind pi cnear 1 r 1 cfar 1}}}}}
        {dict set paths DFFHQNx1 {capture_load 3 cases {{slew 20 net {kind lumped c 3}}}}}
        {dict set paths DFFHQNx1 {capture_load 3 cases {{slew 20 net {kind line r 1 c 10 sections 0}}}}}
        {dict set paths DFFHQNx1 {capture_load 3 cases {{slew -1 net {kind pi cnear 1 r 1 cfar 1}}}}}
        {dict set paths DFFHQNx1 {capture_load none cases {{slew 20 net {kind pi cnear 1 r 1 cfar 1}}}}}
        {dict set paths DFFHQNx1 {capture_load 3 cases {{slew 20 net {kind pi cnear 1 r 1 cfar 1} edge rise}}}}
        {dict set paths DFFHQNx1 {capture_load 3 cases {{slew 20 net {kind pi cnear 1 r 1 cfar 1}} {slew 20 net {kind pi cnear 1 r 1 cfar 1}}}}}
        {dict set paths DFFHQNx1 {capture_load 3 cases {{slew 20 net {kind pi cnear 1 r 1 cfar 1}}} other 1}}
        {dict set paths DFFHQNx1 {capture_load 3 cases {}}}
        {set paths garbled}
    } {
        set path [write_text [file join $scratch cases.tcl] $text]
        lappend results [catch {path_gate::cases $cell $path} message] $message
    }
    set results
} -result {1 1 1 {cell name 'nokit' has no base name} 1 {path case list cases.tcl has no cases for DFFHQNx1} 1 {path case list cases.tcl: case 'slew 20 net {kind lumped c 3}' of DFFHQNx1 is a lumped net, which has no resistance} 1 {path case list cases.tcl: case 'slew 20 net {kind line r 1 c 10 sections 0}' of DFFHQNx1: sections '0' of the line net is not a positive number} 1 {path case list cases.tcl: slew '-1' of DFFHQNx1 is not a positive number} 1 {path case list cases.tcl: capture_load 'none' of DFFHQNx1 is not a positive number} 1 {path case list cases.tcl: case 'slew 20 net {kind pi cnear 1 r 1 cfar 1} edge rise' of DFFHQNx1 is not {slew S net NET}} 1 {path case list cases.tcl: case 'slew 20 net {kind pi cnear 1 r 1 cfar 1}' of DFFHQNx1 is listed twice} 1 {path case list cases.tcl: the entry of DFFHQNx1 is not {capture_load L cases C ?wire_misses M?}} 1 {path case list cases.tcl has no cases for DFFHQNx1} 1 {path case list cases.tcl sets no dict of cases}}

test path-1.3 {the clock and data pins of the flop come from its skeleton; a skeleton with two data inputs or no clock fails} -body {
    set wide $skeleton
    dict set wide pins SE {direction input}
    set unclocked $skeleton
    dict set unclocked pins CLK clock 0
    list [path_gate::pins $skeleton] [catch {path_gate::pins $wide} message] $message \
        [catch {path_gate::pins $unclocked} message] $message
} -result {{CLK D} 1 {a timed path needs one clock and one data input, the skeleton has clocks {CLK} and inputs {D SE}} 1 {a timed path needs one clock and one data input, the skeleton has clocks {} and inputs {CLK D}}}

test path-1.4 {the kit's library is compared at its own card, supply and temperature only} -body {
    lmap name {tt tt_hot tt_droop ss ff ss_droop_hot} {
        path_gate::kit_corner [dict create corner [corner::get $name 0.7] conventions $conventions]
    }
} -result {1 0 0 0 0 0}

# Reference circuit

set circuit_text "* deck\nxdut VSS VDD CLK D QN @cell@\nvq QN QL 0\ncl QL 0 {cload}\n.tran 0.01p {tstop} 0 {tmax} uic\n"

test path-2.1 {the path's capturing flop takes the launching clock node in its clock port, with no source of its own} -body {
    set context [dict create cell $cell skeleton $skeleton roles [kit::flop_roles $skeleton] build $scratch circuit $circuit_text]
    write_text [file join $scratch netlist $cell.sp] ".subckt $cell D VDD QN VSS CLK\n.ends\n"
    set lines [split [dict get [playback_gate::circuit $context {kind pi cnear 1 r 0.5 cfar 3} D {CLK CLK}] circuit] \n]
    list [lrange $lines 3 6] [llength [lsearch -all -glob $lines vrx*]]
} -result {{{cnet0 QL 0 1f} {rnet1 QL net1 0.5k} {cnet1 net1 0 3f} {xrx net1 VDD rx_QN VSS CLK DFFHQNx1_ASAP7_75t_R}} 0}

# Items

set case {slew 20 net {kind line r 1.0 c 10 sections 10}}
set ngspice {delay 100.0 slew 90.0 driver_slew 89.0 driver_delay 94.0}
set played {result {delay 101.0 slew 91.0 driver_slew 90.0 cpu 1.0}}

# The ngspice wire delay is 100 - 94 = 6 ps, so its bound is the 2 ps floor
proc timed {arrival args} {
    set id [path_gate::case_id $::case]
    set timed [dict create]
    foreach name {ccs_ceff prima dmp_ceff_elmore kit} value [list $arrival 66.0 104.0 110.0] {
        set figures [dict create arrival $value driver_arrival [expr {$value - 6.0}] slew 95.0 driver_slew 90.0]
        if {$name eq "ccs_ceff"} {
            set figures [dict merge $figures $args]
        }
        dict set timed $name [dict create result [dict create cases [dict create $id [dict create rise $figures fall $figures]]]]
    }
    return $timed
}

test path-3.1 {bound of 10 % of the ngspice arrival: just inside passes and just past fails, late and early} -body {
    lmap arrival {110.0 110.01 90.0 89.99} {
        dict get [path_gate::item $case rise [dict create result $ngspice] [timed $arrival] $played 1] pass
    }
} -result {1 0 1 0}

test path-3.2 {a miss names the arrival error, its share and the bound} -body {
    path_gate::miss_text $cell [path_gate::item $case fall [dict create result $ngspice] [timed 112.5] $played 1]
} -result {DFFHQNx1_ASAP7_75t_R path line:1.0,10,10 at 20 ps, data fall: arrival +12.50 ps (+12.5 %), bound 10.00 ps}

test path-3.3 {a void ngspice run, a failed or missing OpenSTA run, a missing figure or a failed playback fails the item, never a default} -body {
    set results {}
    set item [path_gate::item $case rise {void {Timestep too small}} [timed 100.0] $played 1]
    lappend results [dict get $item pass] [dict get $item reasons] [dict get $item figure]
    set timed [timed 100.0]
    dict set timed prima {error {sta crashed (signal 11)}}
    lappend results [dict get [path_gate::item $case rise [dict create result $ngspice] $timed $played 1] reasons]
    set timed [timed 100.0]
    dict unset timed kit
    lappend results [dict get [path_gate::item $case rise [dict create result $ngspice] $timed $played 1] reasons] \
        [dict get [path_gate::item $case rise [dict create result $ngspice] $timed $played 0] pass]
    set timed [timed 100.0]
    dict unset timed ccs_ceff result cases [path_gate::case_id $case] rise
    lappend results [dict get [path_gate::item $case rise [dict create result $ngspice] $timed $played 1] reasons]
    lappend results [dict get [path_gate::item $case rise [dict create result $ngspice] [timed 100.0] \
        {error {no vectors} errorcode NONE} 1] reasons]
} -result {0 {{ngspice run void: Timestep too small}} {} {{prima run failed: sta crashed (signal 11)}} {{no kit run}} 1 {{ccs_ceff run has no rise arrival of path_s20_line_1.0_10_10}} {{playback failed: no vectors}}}

test path-3.4 {OpenSTA's slack must be the 500 ps period less setup time and arrival: just inside passes, just past fails, and one without the other fails} -body {
    lmap extra {{setup 20.0 slack 380.0} {setup 20.0 slack 380.0009} {setup 20.0 slack 380.0011} {setup 20.0 slack 379.9989} {setup 20.0}} {
        dict get [path_gate::item $case rise [dict create result $ngspice] [timed 100.0 {*}$extra] $played 1] reasons
    }
} -result {{} {} {{slack 380.0011 ps is not the period less setup and arrival, 380.0000 ps}} {{slack 379.9989 ps is not the period less setup and arrival, 380.0000 ps}} {{ccs_ceff run gives one of setup time and slack without the other}}}

test path-3.5 {the wire delay within 10 % or 2 ps of ngspice's: the floor just inside and just past on both sides, 10 % on a slow wire, and a missing driver arrival fails} -body {
    set results {}
    foreach wire {8.0 8.01 4.0 3.99} {
        set item [path_gate::item $case rise [dict create result $ngspice] \
            [timed 100.0 driver_arrival [expr {100.0 - $wire}]] $played 1]
        lappend results [dict get $item pass] [dict get $item reasons]
    }
    set slow [dict replace $ngspice driver_delay 60.0]
    foreach wire {44.0 44.01 36.0 35.99} {
        lappend results [dict get [path_gate::item $case rise [dict create result $slow] \
            [timed 100.0 driver_arrival [expr {100.0 - $wire}]] $played 1] pass]
    }
    set timed [timed 100.0]
    dict unset timed ccs_ceff result cases [path_gate::case_id $case] rise driver_arrival
    lappend results [dict get [path_gate::item $case rise [dict create result $ngspice] $timed $played 1] reasons]
} -result {1 {} 0 {{wire delay +2.01 ps against 6.00 ps, bound 2.00 ps}} 1 {} 0 {{wire delay -2.01 ps against 6.00 ps, bound 2.00 ps}} 1 0 1 0 {{ccs_ceff run gives no arrival at the driver pin}}}

test path-3.7 {a listed wire miss stands while it misses, fails the item once it passes or has no wire delay, and is named in the report} -body {
    set results {}
    foreach wire {8.01 8.0} {
        set item [path_gate::item $case rise [dict create result $ngspice] \
            [timed 100.0 driver_arrival [expr {100.0 - $wire}]] $played 1 {+4.08 ps against 29.91 ps}]
        lappend results [dict get $item pass] [dict get $item reasons]
    }
    lappend results [dict get [path_gate::item $case rise {void x} [timed 100.0] $played 1 {+4.08 ps}] reasons]
    set text [path_gate::report $cell tt lib.lib [list [path_gate::item $case rise [dict create result $ngspice] \
        [timed 100.0 driver_arrival 91.99] $played 1 {+4.08 ps against 29.91 ps}]] x y]
    lappend results [string match "*Listed wire misses, which do not fail the gate while they miss:*- line:1.0,10,10 at 20 ps, data rise: +2.01 ps against 6.00 ps (+33.5 %), bound 2.00 ps; listed as +4.08 ps against 29.91 ps*1 items, 0 misses, 1 listed wire misses.*" $text]
} -result {1 {} 0 {{listed wire miss (+4.08 ps against 29.91 ps) now passes at +2.00 ps against 6.00 ps; take it off the list}} {{ngspice run void: x} {listed wire miss (+4.08 ps) has no wire delay to judge}} 1}

test path-3.8 {the committed wire misses name cases and edges of the list; a garbled, unknown or doubled one fails} -body {
    set results [list [llength [dict get [path_gate::cases $cell] wire_misses]]]
    set good {{slew 20 net {kind pi cnear 1 r 1 cfar 1}}}
    foreach misses {{tt path_s20_pi_1_1_1 rise} {tt path_s20_pi_1_1_1 up x} {tt path_s99_pi_1_1_1 rise x} {tt path_s20_pi_1_1_1 rise x tt path_s20_pi_1_1_1 rise y} {tt path_s20_pi_1_1_1 rise {}}} {
        set path [write_text [file join $scratch cases.tcl] [list dict set paths DFFHQNx1 [dict create capture_load 3 cases $good wire_misses $misses]]]
        lappend results [catch {path_gate::cases $cell $path} message] $message
    }
    set results
} -result {24 1 {path case list cases.tcl: wire_misses of DFFHQNx1 is not a list of CORNER ID EDGE REASON} 1 {path case list cases.tcl: wire miss 'tt path_s20_pi_1_1_1 up' of DFFHQNx1 names no case and edge, or gives no reason} 1 {path case list cases.tcl: wire miss 'tt path_s99_pi_1_1_1 rise' of DFFHQNx1 names no case and edge, or gives no reason} 1 {path case list cases.tcl: wire miss 'tt path_s20_pi_1_1_1 rise' of DFFHQNx1 is listed twice} 1 {path case list cases.tcl: wire miss 'tt path_s20_pi_1_1_1 rise' of DFFHQNx1 names no case and edge, or gives no reason}}

test path-3.6 {a playback refused for D's slew stands only where ngspice's slew at D lies outside D's receiver tables too} -body {
    set refusal {error {the receiver pin's slew 334.000 ps lies outside its receiver_capacitance index 5 to 320 ps} errorcode {PLAYBACK RECEIVER_RANGE 5 320}}
    set results {}
    foreach slew {320.01 320.0 4.99} {
        set item [path_gate::item $case rise [dict create result [dict replace $ngspice slew $slew]] [timed 100.0] $refusal 1]
        lappend results [dict get $item pass]
    }
    set item [path_gate::item $case rise {void x} [timed 100.0] $refusal 1]
    lappend results [lindex [dict get $item reasons] end]
    set text [path_gate::report $cell tt lib.lib [list [path_gate::item $case rise \
        [dict create result [dict replace $ngspice slew 330.0]] [timed 100.0] $refusal 1]] x y]
    lappend results [regexp {\| line:1.0,10,10 \| 20 \| rise \| 100.00 \| refused \| 100.00 } $text]
} -result {1 0 1 {playback refused, with no ngspice slew to judge it by: the receiver pin's slew 334.000 ps lies outside its receiver_capacitance index 5 to 320 ps} 1}

test path-4.1 {the worst item is the one nearest its bound or furthest past it, with the items in either order} -body {
    set early [path_gate::item $case rise [dict create result $ngspice] [timed 93.0] $played 1]
    set late [path_gate::item $case fall [dict create result $ngspice] [timed 105.0] $played 1]
    set void [path_gate::item $case fall {void x} [timed 100.0] $played 1]
    list [dict get [path_gate::worst [list $early $late $void]] edge] \
        [dict get [path_gate::worst [list $void $late $early]] edge] [path_gate::worst [list $void]]
} -result {rise rise {}}

test path-5.1 {the report: the gate's rows with slack where OpenSTA times it, the four-way tables with their error ranges, the worst item and the misses} -body {
    set items [list [path_gate::item $case rise [dict create result $ngspice] [timed 95.0 setup 20.0 slack 385.0] $played 1] \
        [path_gate::item $case fall [dict create result $ngspice] [timed 111.0 setup 20.0 slack 369.0] $played 1]]
    set text [path_gate::report $cell tt lib.lib $items "bin/allcorner unseen" "test run"]
    list [regexp {\| line:1.0,10,10 \| 20 \| rise \| 100.00 \| 95.00 \| -5.00 \| -5.0 \| 10.00 \| 6.00 \| 6.00 \| \+0.00 \| 2.00 \| 20.00 \| 385.00 \| pass \|} $text] \
        [regexp {\| line:1.0,10,10 \| 20 \| fall \| 100.00 \| 101.00 \(\+1.0 %\) \| 111.00 \(\+11.0 %\) \| 66.00 \(-34.0 %\) \| 104.00 \(\+4.0 %\) \| 110.00 \(\+10.0 %\) \|} $text] \
        [regexp {\| arrival \| \+1.0 to \+1.0 \| -5.0 to \+11.0 \| -34.0 to -34.0 \| \+4.0 to \+4.0 \| \+10.0 to \+10.0 \|} $text] \
        [string match "*Worst: line:1.0,10,10 at 20 ps, data fall, +11.00 ps*" $text] \
        [string match "*- line:1.0,10,10 at 20 ps, data fall: arrival +11.00 ps*" $text] \
        [string match "*2 items, 1 misses, 0 listed wire misses*" $text] [string match "*setup time*" $text]
} -result {1 1 1 1 1 1 1}

test path-5.2 {at a corner without setup tables the report says the figure is the arrival alone, and has no kit column without a kit run} -body {
    set timed [timed 95.0]
    dict unset timed kit
    set text [path_gate::report $cell ss_droop_hot lib.lib [list [path_gate::item $case rise [dict create result $ngspice] $timed $played 0]] x y]
    list [string match "*no setup table at this corner*arrival alone*" $text] [string match "*kit TT library*" $text] \
        [string match "*setup slack*" $text]
} -result {1 0 0}

test path-5.3 {the four-way error ranges are the least and greatest errors, with the items in either order} -body {
    set low [path_gate::item $case rise [dict create result $ngspice] [timed 95.0] $played 1]
    set high [path_gate::item $case fall [dict create result $ngspice] [timed 108.0] $played 1]
    lmap items [list [list $low $high] [list $high $low]] {
        set lines [path_gate::four_way_tables $items]
        lindex $lines [lsearch -glob $lines {| arrival |*}]
    }
} -result {{| arrival | +1.0 to +1.0 | -5.0 to +8.0 | -34.0 to -34.0 | +4.0 to +4.0 | +10.0 to +10.0 |} {| arrival | +1.0 to +1.0 | -5.0 to +8.0 | -34.0 to -34.0 | +4.0 to +4.0 | +10.0 to +10.0 |}}

test path-5.4 {the RC comparison keeps the text above its marker and writes one section a corner below it; a missing report, marker or data file, or garbled or empty data, fails} -body {
    set item [path_gate::item $case rise [dict create result $ngspice] [timed 95.0] $played 1]
    set data [write_text [file join $scratch path.tt.tcl] [list cell $cell corner tt run "test run" items [list $item]]]
    set report [write_text [file join $scratch rc.md] "# Title\n\nWords.\n\n$rc_comparison::marker\nold tables\n"]
    set text [rc_comparison::report $report [list $data $data]]
    set results [list [string match "# Title\n\nWords.\n\n<!--*-->\n\n## $cell at tt\n*## $cell at tt\n*" $text] \
        [string match "*old tables*" $text]]
    lappend results [catch {rc_comparison::report [file join $scratch none.md] [list $data]} message] [string match "*is missing" $message]
    set bare [write_text [file join $scratch bare.md] "# Title\n"]
    lappend results [catch {rc_comparison::report $bare [list $data]} message] [string match "*has no marker line*" $message]
    lappend results [catch {rc_comparison::report $report [list [file join $scratch none.tcl]]} message] [string match "*is missing" $message]
    lappend results [catch {rc_comparison::report $report {}} message] $message
    foreach garbled [list "cell $cell corner tt" [list cell $cell corner tt run x items {}] "\{"] {
        set path [write_text [file join $scratch garbled.tcl] $garbled]
        lappend results [catch {rc_comparison::report $report [list $path]} message] [string match "*is garbled or has no items" $message]
    }
    set results
} -result {1 0 1 1 1 1 1 1 1 {no path gate data to compare} 1 1 1 1 1 1}

# The OpenSTA runs of the path gate with timing::run replaced: prima fails
namespace eval fake {}
proc fake::timing_run {library calculator verilog spef design args} {
    if {$calculator eq "prima"} {
        error "sta crashed (SIGSEGV)"
    }
    return [dict create cases {} library [file tail $library] options $args]
}

test path-7.1 {the gate's OpenSTA runs: one per calculator, the kit's library at the kit's corner only, an SDF from ccs_ceff, a failed run kept as an error} -body {
    package require allcorner::timing
    rename ::timing::run ::fake::real_timing_run
    interp alias {} ::timing::run {} ::fake::timing_run
    try {
        set results {}
        foreach corner {tt ss_droop_hot} {
            set context [build::context $cell $corner $scratch 1]
            set timed [build::path_timing $context [file join $repo liberty allcorner_ccs_tt.lib] \
                [path_gate::cases $cell] [file join $scratch timing.$corner]]
            lappend results [dict keys $timed] [dict get $timed prima] \
                [file tail [lindex [dict get $timed ccs_ceff result options] 1]] [dict get $timed dmp_ceff_elmore result options]
            if {[dict exists $timed kit]} {
                lappend results [string match "asap7sc7p5t_SEQ_RVT_TT_nldm_*.lib" [dict get $timed kit result library]]
            }
        }
    } finally {
        interp alias {} ::timing::run {}
        rename ::fake::real_timing_run ::timing::run
    }
    set results
} -result {{ccs_ceff prima dmp_ceff_elmore kit} {error {sta crashed (SIGSEGV)}} paths.sdf {} 1 {ccs_ceff prima dmp_ceff_elmore} {error {sta crashed (SIGSEGV)}} paths.sdf {}}

test path-7.2 {the path gate alone fails without a built library} -body {
    list [catch {build::path_check $cell tt [file join $scratch nobuild] 1 test} message] $message
} -result {1 {no built library allcorner_ccs_tt.lib to time the paths with; build the sample first}}

# One real path run: DFFHQNx1 at tt, 20 ps clock slew, a 1 kOhm 10 fF line
# into D of a second flop. The same net with the receiver's clock held low
# (the playback gate's reference) is a second simulation of the arrival
# and the slew at D: the two differ only through the receiver's clock
# state. That changes D's capacitance by at most 0.24 fF (0.41 to 0.65 fF
# at tt), 2.3 % of the 10.5 fF the driver sees, which bounds the slew's
# move at about 2 %. The arrival, mostly the flop's own delay, moves far
# less, and 1 % still tells the two edges apart (103.02 against 100.57 ps).
# When this test was written the arrival moved by 0.2 % and the falling
# slew by 1.3 % (90.26 against 91.40 ps).
test path-6.1 {DFFHQNx1 at tt, 20 ps, 1 kOhm 10 fF line: the arrival at D follows the driver pin on both edges, and the path's clocked receiver moves its arrival under 1 % and its slew at D under 2 % from the held one} -body {
    set context [build::with_window_factor [build::context $cell tt $scratch 2]]
    set path [dict get [path_gate::reference $context [list $case] D CLK 0.4121] [path_gate::case_id $case] result]
    set held [dict get [playback_gate::reference $context [list $case] D 0.4121 {rise {CLK low} fall {CLK low}}] [playback_gate::case_id $case] result]
    set results {}
    foreach edge {rise fall} {
        set figures [dict get $path $edge]
        lappend results [expr {[dict get $figures driver_delay] < [dict get $figures delay]}] \
            [expr {abs([dict get $figures delay] - [dict get $held $edge delay]) < 0.01 * [dict get $held $edge delay]}] \
            [expr {abs([dict get $figures slew] - [dict get $held $edge slew]) < 0.02 * [dict get $held $edge slew]}] \
            [expr {[dict get $figures delay] > 80 && [dict get $figures delay] < 130}]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

file delete -force $scratch
cleanupTests
