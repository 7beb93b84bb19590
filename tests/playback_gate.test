# Tests for the playback gate in lib/playback_gate.tcl and its runs in lib/gate_runs.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::build

set scratch [file join $repo build tests playback_gate]
file delete -force $scratch
file mkdir $scratch
set cell DFFHQNx1_ASAP7_75t_R
set liberty [kit::liberty_path R]
set conventions [kit::conventions $liberty]
set skeleton [kit::skeleton $liberty $cell]
set library [file join $repo liberty allcorner_ccs_tt.lib]

# The CCS grid of DFFHQNx1 and the least C1 of its D pin at tt
set slews {5 10 20 40 80 160 320}
set loads {0.72 1.44 5.76 23.04 46.08}
set receiver_range {0.4121 0.6507}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Nets and their SPICE lines

test gate-1.1 {total capacitance and label of each kind of net} -body {
    lmap net {{kind lumped c 1.018} {kind pi cnear 2.0 r 0.3 cfar 2.5} {kind line r 1.0 c 10 sections 10}} {
        list [gate::net_total $net] [gate::net_label $net]
    }
} -result {{1.018 1.018} {4.5 pi:2.0,0.3,2.5} {10.0 line:1.0,10,10}}

test gate-1.2 {a garbled net fails: a missing field, a non-number, a line of 0 sections or part of one, an unknown kind or field} -body {
    set results {}
    foreach net {{kind pi cnear 2.0 cfar 2.5} {kind lumped c thin} {kind line r 1.0 c 10 sections 0}
            {kind line r 1.0 c 10 sections 2.5} {kind star c 1} {kind lumped c 1 r 2} {c 1} {kind}} {
        lappend results [catch {gate::net_total $net} message] $message
    }
    set results
} -result {1 {pi net has no r} 1 {c 'thin' of the lumped net is not a positive number} 1 {sections '0' of the line net is not a positive number} 1 {sections '2.5' of the line net is not a whole number} 1 {net kind 'star' is not lumped, pi or line} 1 {lumped net has an unknown field 'r'} 1 {net 'c 1' is not a dict with a kind} 1 {net 'kind' is not a dict with a kind}}

test gate-1.3 {SPICE lines of each net in kOhm and fF (1 kOhm is 1k, 1 fF is 1f), every name prefixed, the receiver at the last node} -body {
    set results {}
    foreach net {{kind lumped c 1} {kind pi cnear 1 r 1 cfar 2.5} {kind line r 1.0 c 3 sections 3}} {
        set network [gate::net_lines $net QL pb]
        lappend results [dict get $network lines] [dict get $network last] [dict get $network nodes]
    }
    set results
} -result {{{cpb0 QL 0 1f}} QL {} {{cpb0 QL 0 1f} {rpb1 QL pb1 1k} {cpb1 pb1 0 2.5f}} pb1 pb1 {{rpb1 QL pb1 0.333333333k} {cpb1 pb1 0 1f} {rpb2 pb1 pb2 0.333333333k} {cpb2 pb2 0 1f} {rpb3 pb2 pb3 0.333333333k} {cpb3 pb3 0 1f}} pb3 {pb1 pb2 pb3}}

test gate-1.4 {a line of 10 sections: each a tenth of R in series, then a tenth of C to ground, none at the driver pin} -body {
    set lines [dict get [gate::net_lines {kind line r 2.0 c 20 sections 10} QL net] lines]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines end-1] [lindex $lines end] \
        [llength [lsearch -all -glob $lines {* QL 0 *}]]
} -result {20 {rnet1 QL net1 0.2k} {cnet1 net1 0 2f} {rnet10 net9 net10 0.2k} {cnet10 net10 0 2f} 0}

# Reference circuit

set circuit_text "* deck\nxdut VSS VDD CLK D QN @cell@\nvq QN QL 0\ncl QL 0 {cload}\n.tran 0.01p {tstop} 0 {tmax} uic\n"

test gate-2.1 {the receiver's ports come from the netlist's .subckt line, continued or not; none or two fail} -body {
    list [playback_gate::subckt_ports ".subckt PM_X%1 vss 1\n.subckt X VSS VDD\n+ CLK D QN\nNM0 a b c d nmos_rvt\n.ends\n" X] \
        [catch {playback_gate::subckt_ports ".subckt Y A B\n" X} message] $message \
        [catch {playback_gate::subckt_ports ".subckt X A\n.SUBCKT X A\n" X} message] $message
} -result {{VSS VDD CLK D QN} 1 {netlist has 0 .subckt lines of X instead of 1} 1 {netlist has 2 .subckt lines of X instead of 1}}

test gate-2.2 {the load capacitor becomes the net and the receiver, its ports in the netlist's order with the clock held at 0} -body {
    set context [dict create cell $cell skeleton $skeleton roles [kit::flop_roles $skeleton] build $scratch circuit $circuit_text]
    write_text [file join $scratch netlist $cell.sp] ".subckt $cell D VDD QN VSS CLK\n.ends\n"
    set lumped [playback_gate::circuit $context {kind lumped c 2} D {CLK low}]
    set pi [playback_gate::circuit $context {kind pi cnear 1 r 0.5 cfar 3} D {CLK low}]
    list [dict get $lumped receiver] [lrange [split [dict get $lumped circuit] \n] 2 5] \
        [dict get $pi receiver] [lrange [split [dict get $pi circuit] \n] 3 7]
} -result {QL {{vq QN QL 0} {cnet0 QL 0 2f} {xrx QL VDD rx_QN VSS rx_CLK DFFHQNx1_ASAP7_75t_R} {vrx_CLK rx_CLK 0 0}} net1 {{cnet0 QL 0 1f} {rnet1 QL net1 0.5k} {cnet1 net1 0 3f} {xrx net1 VDD rx_QN VSS rx_CLK DFFHQNx1_ASAP7_75t_R} {vrx_CLK rx_CLK 0 0}}}

test gate-2.3 {a deck without its load line or with two, a receiver pin the cell lacks, or another input on the receiver, fails} -body {
    write_text [file join $scratch netlist $cell.sp] ".subckt $cell VSS VDD CLK D QN\n.ends\n"
    set context [dict create cell $cell skeleton $skeleton roles [kit::flop_roles $skeleton] build $scratch circuit $circuit_text]
    set results {}
    foreach text [list [string map {cl cx} $circuit_text] "$circuit_text cl QL 0 {cload}\n"] {
        lappend results [catch {playback_gate::circuit [dict replace $context circuit $text] {kind lumped c 2} D {CLK low}} message] $message
    }
    lappend results [catch {playback_gate::circuit $context {kind lumped c 2} SE {CLK low}} message] $message
    lappend results [catch {playback_gate::circuit $context {kind lumped c 2} D {}} message] $message
    write_text [file join $scratch netlist $cell.sp] ".subckt $cell VSS VDD CLK D SE QN\n.ends\n"
    lappend results [catch {playback_gate::circuit $context {kind lumped c 2} D {CLK low}} message] $message
} -result {1 {the deck circuit of DFFHQNx1_ASAP7_75t_R has 0 lines 'cl QL 0 {cload}' instead of 1} 1 {the deck circuit of DFFHQNx1_ASAP7_75t_R has 2 lines 'cl QL 0 {cload}' instead of 1} 1 {receiver DFFHQNx1_ASAP7_75t_R has input D, which is neither the driven pin SE nor held} 1 {receiver DFFHQNx1_ASAP7_75t_R has input CLK, which is neither the driven pin D nor held} 1 {port SE of DFFHQNx1_ASAP7_75t_R is neither a pin nor a supply of its skeleton}}

# Printed values of a reference run in seconds and volts: the clock's
# crossing at 100 ps in each window, QN falls from 130 to 150 ps and rises
# from 530 to 560 ps, the receiver pin 2 ps behind
set printed [dict create]
foreach edge {fall rise} clock {100e-12 500e-12} first {130e-12 530e-12} last {150e-12 560e-12} \
        from {0.7 0.0} to {0.0 0.7} {
    set middle [expr {($first + $last) / 2.0}]
    set low [expr {$edge eq "rise" ? $first : $last}]
    set high [expr {$edge eq "rise" ? $last : $first}]
    foreach {name value} [list clk $clock d10 $low d50 $middle d90 $high \
            r10 [expr {$low + 2e-12}] r50 [expr {$middle + 2e-12}] r90 [expr {$high + 2e-12}] \
            dv0 $from dv1 $to rv0 $from rv1 $to] {
        dict set printed ${name}_$edge $value
    }
}
set reference_point [dict create vdd 0.7]

test gate-3.1 {reference figures of both edges: delay from the clock to the receiver pin, slews from 10 to 90 % on a rise and 90 to 10 % on a fall} -body {
    set result [gate_runs::playback_post $reference_point $printed {}]
    lmap edge {fall rise} {lmap key {delay slew driver_slew driver_delay} {format %.2f [dict get $result $edge $key]}}
} -result {{42.00 20.00 20.00 40.00} {47.00 30.00 30.00 45.00}}

test gate-3.2 {either pin off its rail by more than 0.5 % of VDD at a window's start or end is unsettled, just inside passes; a missing value fails} -body {
    set results {}
    foreach {name value} {dv0_fall 0.6964 dv0_fall 0.6966 rv1_fall 0.0036 rv1_fall 0.0034 rv0_rise 0.0036 dv1_rise 0.6964} {
        if {[catch {gate_runs::playback_post $reference_point [dict replace $printed $name $value] {}} message]} {
            lappend results [string range $message 0 9]
        } else {
            lappend results passes
        }
    }
    lappend results [catch {gate_runs::playback_post $reference_point [dict remove $printed r90_rise] {}} message] $message
} -result {unsettled: passes unsettled: passes unsettled: unsettled: 1 {run printed no r90_rise}}

test gate-3.3 {a receiver that crosses before the clock, or a slew of the wrong sign, fails} -body {
    list [catch {gate_runs::playback_post $reference_point [dict replace $printed r50_fall 90e-12] {}} message] $message \
        [catch {gate_runs::playback_post $reference_point [dict replace $printed d10_rise 570e-12] {}} message] $message
} -result {1 {fall delay of -10.0000 ps is not positive} 1 {rise driver_slew of -10.0000 ps is not positive}}

# Replay of a playback current in ngspice: hand checks

set replay_context [dict create build $scratch jobs 2 conventions $conventions corner {vdd 0.7} roles {clock CLK edge rise data D output QN inverted 1}]

# A current of amps mA held from the first point at -10 ps to 400 ps
proc held_current {amps} {
    set times {}
    set currents {}
    for {set k 0} {$k <= 8200} {incr k} {
        lappend times [expr {-10.0 + 0.05 * $k}]
        lappend currents $amps
    }
    return [list $times $currents]
}

# First time at which the monotone function rises through level, by
# bisection
proc crossing {function level low high} {
    for {set k 0} {$k < 80} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function $middle] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Closed form of a current step i into a pi net: with d = v0 - v1,
# d(t) = i r cs / cnear (1 - exp(-t / (r cs))), cs = cnear cfar / (cnear +
# cfar), v0 = (i t + cfar d) / (cnear + cfar), v1 = v0 - d
proc pi_voltage {node i cnear r cfar t} {
    set cs [expr {double($cnear) * $cfar / ($cnear + $cfar)}]
    set d [expr {$i * $r * $cs / $cnear * (1.0 - exp(-$t / ($r * $cs)))}]
    set v0 [expr {($i * $t + $cfar * $d) / ($cnear + $cfar)}]
    return [expr {$node eq "near" ? $v0 : $v0 - $d}]
}

test gate-4.1 {hand check: a constant 0.1 mA into 10 fF is a straight ramp, 50 % at C VDD / 2 I = 35 ps and slew 0.8 C VDD / I = 56 ps, on both edges} -body {
    set results {}
    foreach edge {rise fall} sign {1 -1} {
        set entry [playback_gate::replay $replay_context hand_$edge {kind lumped c 10} $edge [held_current [expr {0.1 * $sign}]] {}]
        set result [dict get $entry result]
        # The current starts at -10 ps
        lappend results [expr {abs([dict get $result delay] + 10.0 - 35.0) < 0.01}] \
            [expr {abs([dict get $result slew] - 56.0) < 0.01}] [expr {abs([dict get $result driver_slew] - 56.0) < 0.01}]
    }
    set results
} -result {1 1 1 1 1 1}

test gate-4.2 {hand check: the receiver adds C1 up to vmid and C2 after it, either one the larger, on both edges} -body {
    set results {}
    foreach edge {rise fall} sign {1 -1} {
        foreach {c1 c2} {1.0 3.0 3.0 1.0} {
            set entry [playback_gate::replay $replay_context hand_${edge}_$c1 {kind lumped c 10} $edge \
                [held_current [expr {0.1 * $sign}]] [dict create c1 $c1 c2 $c2 vmid 0.35]]
            set result [dict get $entry result]
            # 10 % and 50 % on 10 fF + C1, 90 % 0.28 V after 50 % on 10 fF + C2
            set t10 [expr {(10 + $c1) * 0.07 / 0.1}]
            set t50 [expr {(10 + $c1) * 0.35 / 0.1}]
            set t90 [expr {$t50 + (10 + $c2) * 0.28 / 0.1}]
            lappend results [expr {abs([dict get $result delay] + 10.0 - $t50) < 0.01}] \
                [expr {abs([dict get $result slew] - ($t90 - $t10)) < 0.01}]
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test gate-4.3 {hand check: a 0.05 mA step into pi 1 fF, 5 kOhm, 9 fF crosses 50 % at the closed form's time within 0.05 ps, at the driver pin alone and at a 1 fF receiver on the far node, on both edges} -body {
    set results {}
    foreach edge {rise fall} sign {1 -1} {
        set near [playback_gate::replay $replay_context pi_near_$edge {kind pi cnear 1 r 5 cfar 9} $edge \
            [held_current [expr {0.05 * $sign}]] {}]
        set far [playback_gate::replay $replay_context pi_far_$edge {kind pi cnear 1 r 5 cfar 9} $edge \
            [held_current [expr {0.05 * $sign}]] {c1 1 c2 1 vmid 0.35}]
        set expect_near [crossing {pi_voltage near 0.05 1 5 9} 0.35 0.0 400.0]
        set expect_far [crossing {pi_voltage far 0.05 1 5 10} 0.35 0.0 400.0]
        lappend results [expr {abs([dict get $near result delay] + 10.0 - $expect_near) <= 0.05}] \
            [expr {abs([dict get $far result delay] + 10.0 - $expect_far) <= 0.05}] \
            [format %.1f $expect_near] [format %.1f $expect_far]
    }
    set results
} -result {1 1 29.6 81.5 1 1 29.6 81.5}

test gate-4.4 {the replay's current must rise in time on the 0.01 ps grid once shifted, with a current for every time} -body {
    set levels {vdd 0.7 vmid 0.35 vlo 0.07 vhi 0.63}
    list [catch {playback_gate::replay_deck {kind lumped c 1} rise {{0 0.05 0.095} {0 1 1}} {} $levels} message] $message \
        [catch {playback_gate::replay_deck {kind lumped c 1} rise {{-1.0 -0.95 -0.95} {0 1 1}} {} $levels} message] $message \
        [catch {playback_gate::replay_deck {kind lumped c 1} rise {{-1.0 -0.95} {0 1 1}} {} $levels} message] $message \
        [catch {playback_gate::replay_deck {kind lumped c 1} rise {{-1.0 -0.95} {0 high}} {} $levels} message] $message \
        [catch {playback_gate::replay_deck {kind lumped c 1} rise {{-1.0 -0.95} {0 1}} {c1 1 vmid 0.35} $levels} message] $message
} -result {1 {time 0.095 ps is off the 0.01 ps print-step grid} 1 {playback current times -0.95 and -0.95 do not increase} 1 {playback current has 2 times and 3 currents} 1 {playback current holds 'high', which is not a number} 1 {receiver 'c1 1 vmid 0.35' has no number c2}}

test gate-4.5 {the replay deck: the current in A at shifted times, every node and the held node starting on the rail of the edge} -body {
    set deck [playback_gate::replay_deck {kind pi cnear 1 r 2 cfar 3} fall {{-1.25 -1.2 -1.15} {0 -0.5 -0.5}} \
        {c1 0.4 c2 0.6 vmid 0.35} {vdd 0.7 vmid 0.35 vlo 0.07 vhi 0.63}]
    list [dict get $deck shift] [lrange [split [dict get $deck circuit] \n] 2 end-1]
} -result {1.25 {{ipb 0 pb pwl(} {+ 0.00p 0 0.05p -0.0005 0.10p -0.0005} {+ )} {cnet0 pb 0 1f} {rnet1 pb net1 2k} {cnet1 net1 0 3f} {crx net1 0 0.4f} {erx rxh 0 vol={max(v(net1), 0.35)}} {cstep net1 rxh 0.2f} {.ic v(pb)=0.7 v(net1)=0.7 v(rxh)=0.7} {.tran 0.01p 20.10p 0 0.05p uic}}}

# The unseen cases against the CCS grid

proc unseen_cases {} {
    return [dict get [gate::unseen] playback DFFHQNx1]
}

test gate-5.1 {the committed cases: 6 lumped, one of them without a receiver, 3 pi, one of them without a receiver, 2 ten-section lines and 1 out-of-range net, all fitting the DFFHQNx1 grid} -body {
    set cases [unseen_cases]
    playback_gate::check_unseen_playback $cases $slews $loads $receiver_range DFFHQNx1
    set kinds {}
    foreach case $cases {
        dict incr kinds [expr {[playback_gate::out_of_range $case] ? "range" : [dict get $case net kind]}]
    }
    list $kinds [lsort -unique [lmap case $cases {
        if {[dict get $case net kind] ne "line"} continue
        dict get $case net sections
    }]] [llength [lmap case $cases {if {[playback_gate::case_receiver $case D] ne ""} continue; set case}]]
} -result {{lumped 6 pi 3 line 2 range 1} 10 2}

test gate-5.2 {a slew on a grid value or outside it, a lumped load that reaches a stored load with its receiver, no lumped case in the last interval of either axis, or no out-of-range net, fails} -body {
    set cases [unseen_cases]
    set results {}
    foreach {index change} {
        0 {slew 10} 0 {slew 330} 10 {slew 4.9} 1 {net {kind lumped c 5.31}} 1 {net {kind lumped c 50}}
    } {
        catch {playback_gate::check_unseen_playback [lreplace $cases $index $index \
            [dict merge [lindex $cases $index] $change]] $slews $loads $receiver_range T} message
        lappend results $message
    }
    # The one lumped case of each last interval moved to another
    catch {playback_gate::check_unseen_playback [lreplace $cases 5 5 {slew 113.136 net {kind lumped c 0.57}}] \
        $slews $loads $receiver_range T} message
    lappend results $message
    catch {playback_gate::check_unseen_playback [lreplace $cases 2 2 {slew 28.288 net {kind lumped c 11.07}}] \
        $slews $loads $receiver_range T} message
    lappend results $message
    # The out-of-range net left out
    catch {playback_gate::check_unseen_playback [lreplace $cases 10 10] $slews $loads $receiver_range T} message
    lappend results $message
} -result {{T: 0.57 at 10 ps has a slew not strictly between two grid slews of 5 10 20 40 80 160 320} {T: 0.57 at 330 ps has a slew not strictly between two grid slews of 5 10 20 40 80 160 320} {T: pi:0.01,20.0,10 at 4.9 ps has a slew not strictly between two grid slews of 5 10 20 40 80 160 320} {T: 5.31 at 14.144 ps has 5.7221 to 5.9607 fF with its receiver, not strictly inside one interval of the stored loads 0.72 1.44 5.76 23.04 46.08} {T: 50 at 14.144 ps has 50.4121 to 50.6507 fF with its receiver, not strictly inside one interval of the stored loads 0.72 1.44 5.76 23.04 46.08} {T: no lumped case between the grid slews 160 and 320 ps} {T: no lumped case between the stored loads 23.04 and 46.08 fF} {T: no out-of-range net}}

test gate-5.3 {a pi or line total that reaches a stored load with its receiver, or lies beyond the heaviest, fails; a case without a receiver counts its net alone, and the out-of-range net is exempt} -body {
    set cases [unseen_cases]
    set results {}
    foreach {index net} {6 {kind pi cnear 2.0 r 0.3 cfar 3.2} 9 {kind line r 2.0 c 46 sections 10}
            9 {kind line r 2.0 c 60 sections 10} 2 {kind lumped c 46.08} 2 {kind lumped c 46.0}
            10 {kind pi cnear 0.1 r 5.0 cfar 1.34}} {
        set status [catch {playback_gate::check_unseen_playback [lreplace $cases $index $index \
            [dict replace [lindex $cases $index] net $net]] $slews $loads $receiver_range T} message]
        lappend results $status $message
    }
    set results
} -result {1 {T: pi:2.0,0.3,3.2 at 28.288 ps has 5.6121 to 5.8507 fF with its receiver, not strictly inside one interval of the stored loads 0.72 1.44 5.76 23.04 46.08} 1 {T: line:2.0,46,10 at 56.568 ps has 46.4121 to 46.6507 fF with its receiver, not strictly inside one interval of the stored loads 0.72 1.44 5.76 23.04 46.08} 1 {T: line:2.0,60,10 at 56.568 ps has 60.4121 to 60.6507 fF with its receiver, not strictly inside one interval of the stored loads 0.72 1.44 5.76 23.04 46.08} 1 {T: 46.08 at 28.288 ps has 46.08 to 46.08 fF with its receiver, not strictly inside one interval of the stored loads 0.72 1.44 5.76 23.04 46.08} 0 {} 0 {}}

test gate-5.4 {the receiver's least capacitance must keep the lightest load above the lightest stored load and its greatest below the next: just inside passes, just past fails, at both ends} -body {
    set rest [lrange [unseen_cases] 1 end]
    set results {}
    # 0.3 fF with 0.4121 to 0.6507 fF spans 0.7121 to 0.9507 fF
    foreach {c} {0.3079 0.3080 0.7892 0.7894} {
        lappend results [catch {playback_gate::check_unseen_playback [concat [list [list slew 7.072 net [list kind lumped c $c]]] $rest] \
            $slews $loads $receiver_range T}]
    }
    set results
} -result {1 0 0 1}

test gate-5.5 {a garbled case, grid or receiver range fails: a missing slew or net, a non-number, a line of 0 sections, an unknown expectation or receiver, a grid that does not increase} -body {
    set cases [unseen_cases]
    set results {}
    foreach case {{net {kind lumped c 0.57}} {slew fast net {kind lumped c 0.57}}
            {slew 7.072 net {kind line r 1.0 c 10 sections 0}} {slew 7.072 net {kind lumped c 0.57} expect slow}
            {slew 7.072 net {kind lumped c 0.57} receiver CLK}} {
        lappend results [catch {playback_gate::check_unseen_playback [lreplace $cases 0 0 $case] $slews $loads $receiver_range T} message] $message
    }
    lappend results [catch {playback_gate::check_unseen_playback $cases $slews {0.72 5.76 1.44 23.04 46.08} $receiver_range T} message] $message
    foreach range {thin 0.4 {0.6 0.4} {-0.1 0.4}} {
        lappend results [catch {playback_gate::check_unseen_playback $cases $slews $loads $range T} message] $message
    }
    set results
} -result {1 {T: case 'net {kind lumped c 0.57}' has no slew or no net} 1 {T: case 'slew fast net {kind lumped c 0.57}': slew 'fast' is not a positive number} 1 {T: case 'slew 7.072 net {kind line r 1.0 c 10 sections 0}': sections '0' of the line net is not a positive number} 1 {T: case 'slew 7.072 net {kind lumped c 0.57} expect slow': expect 'slow' is not out_of_range} 1 {T: case 'slew 7.072 net {kind lumped c 0.57} receiver CLK': receiver 'CLK' is not none} 1 {T: grid 0.72 5.76 1.44 23.04 46.08 does not increase} 1 {T: receiver capacitance 'thin' is not a least and a greatest value} 1 {T: receiver capacitance '0.4' is not a least and a greatest value} 1 {T: receiver capacitance '0.6 0.4' is not a range of 0 fF or more} 1 {T: receiver capacitance '-0.1 0.4' is not a range of 0 fF or more}}

test gate-5.6 {the unseen list without a playback entry, or with a garbled one, fails} -body {
    set head "set unseen {}\ndict set unseen receiver DFFHQNx1 {D {7.072} CLK {7.072}}\ndict set unseen constraint DFFHQNx1 setup_rising rise_constraint {{7.072 7.072} {28.288 226.272} {226.272 56.568} {113.136 14.144}}\n"
    set results {}
    foreach entry {{} {dict set unseen playback DFFHQNx1 {}} {dict set unseen playback DFFHQNx1 {{slew 7.072 net {kind pi cnear 1 cfar 2}}}}
            {dict set unseen playback {DFFHQNx1}}} {
        set path [write_text [file join $scratch unseen.tcl] "$head$entry\n"]
        lappend results [catch {gate::unseen $path} message] $message
    }
    lappend results [catch {playback_gate::cases [gate::unseen] DFFHQNx2_ASAP7_75t_R} message] $message
} -result {1 {unseen-point list unseen.tcl has no playback entry} 1 {unseen-point list unseen.tcl: the playback entry of DFFHQNx1 has no cases} 1 {unseen-point list unseen.tcl: playback case 'slew 7.072 net {kind pi cnear 1 cfar 2}' of DFFHQNx1: pi net has no r} 1 {unseen-point list unseen.tcl: the playback entry is empty or not a dict} 1 {the unseen-point list has no playback cases for DFFHQNx2}}

test gate-5.7 {the CCS grid and the receiver range of D read from the committed tt library; a library without vectors or without the pin fails} -body {
    list [playback_gate::grid $library $cell D] \
        [catch {playback_gate::grid $liberty $cell D} message] [string match "cell $cell in * has no output current vectors" $message] \
        [catch {playback_gate::grid $library $cell SE} message] [string match "no pin SE in cell $cell in *" $message]
} -result {{slews {5 10 20 40 80 160 320} loads {0.72 1.44 5.76 23.04 46.08} receiver {0.4121 0.6506}} 1 1 1 1}

test gate-5.8 {a vector missing from a slew row, or a vector of two slews, fails the grid} -body {
    set text [deck::read_file $library]
    set results {}
    foreach {from to pattern} {{index_1 ("5"); index_2 ("0.72");} {index_1 ("5"); index_2 ("1.44");} {*has two vectors at slew 5 and load 1.44*}
            {index_1 ("10"); index_2 ("0.72");} {index_1 ("10, 20"); index_2 ("0.72");} {*has 2 slew values instead of 1}} {
        set path [write_text [file join $scratch cut.lib] [string map [list $from $to] $text]]
        lappend results [catch {playback_gate::grid $path $cell D} message] [string match $pattern $message]
    }
    set results
} -result {1 1 1 1}

# The CCS grid of a cell from its clock-to-output arc in the kit, as the
# build picks it
proc kit_grid {cell} {
    set skeleton [kit::skeleton [kit::liberty_path [kit::flavour $cell]] $cell]
    set arcs [lmap arc [dict get $skeleton pins QN arcs] {
        if {[dict get $arc timing_type] ni {rising_edge falling_edge}} continue
        set arc
    }]
    if {[llength $arcs] != 1} {
        error "$cell has [llength $arcs] clock-to-output arcs"
    }
    set grid [build::arc_grid [lindex $arcs 0]]
    grid::ccs $cell [dict get $grid slews] [dict get $grid loads]
}

# D's least and greatest C1 or C2 at tt over both clock states, from the
# build's receiver runs of each flavour, rounded outwards
set measured_range {
    DFFHQNx3 {R {0.4046 0.6513} L {0.4294 0.6990} SL {0.4579 0.7318}}
    DFFLQNx2 {R {0.3990 0.6521} L {0.4240 0.6999} SL {0.4525 0.7324}}
}

test gate-5.9 {the committed cases of DFFHQNx3 and DFFLQNx2 fit the kit's CCS grid of each flavour, each lumped load the mean of its interval less 0.45 fF, the case of the last load interval judged at the driver pin, and DFFLQNx2's shielded net too} -body {
    set results {}
    foreach base {DFFHQNx3 DFFLQNx2} {
        set cases [dict get [gate::unseen] playback $base]
        foreach flavour {R L SL} {
            set ccs [kit_grid ${base}_ASAP7_75t_$flavour]
            playback_gate::check_unseen_playback $cases [dict get $ccs slews] [dict get $ccs loads] \
                [dict get $measured_range $base $flavour] "$base $flavour"
        }
        set stored [dict get $ccs loads]
        set off {}
        foreach listed $cases {
            if {[dict get $listed net kind] ne "lumped"} {
                continue
            }
            set c [dict get $listed net c]
            set k [gate::interval $stored $c]
            set mean [expr {sqrt([lindex $stored [expr {$k - 1}]] * [lindex $stored $k])}]
            if {[format %.2f [expr {$mean - 0.45}]] != $c} {
                lappend off $c
            }
        }
        lappend results $base $stored $off [lmap listed $cases {
            if {[playback_gate::case_receiver $listed D] ne ""} continue
            gate::net_label [dict get $listed net]
        }]
    }
    set results
} -result {DFFHQNx3 {1.44 2.88 11.52 46.08 92.16} {} 64.72 DFFLQNx2 {1.44 2.88 11.52 46.08 92.16} {} {64.72 pi:4.0,2.0,40}}

test gate-5.10 {DFFHQNx1's cases do not fit the DFFHQNx3 grid: with the receiver its lightest lumped load lies below the lightest stored load, two reach a stored load, and none lies in the last load interval} -body {
    set ccs [kit_grid DFFHQNx3_ASAP7_75t_R]
    set stored [dict get $ccs loads]
    lassign [dict get $measured_range DFFHQNx3 R] least greatest
    set status [catch {playback_gate::check_unseen_playback [unseen_cases] [dict get $ccs slews] $stored \
        [list $least $greatest] T} message]
    set spans {}
    foreach listed [unseen_cases] {
        if {[dict get $listed net kind] ne "lumped"} {
            continue
        }
        set c [dict get $listed net c]
        set span [expr {[playback_gate::case_receiver $listed D] eq "" ? [list $c $c]
            : [list [expr {$c + $least}] [expr {$c + $greatest}]]}]
        lappend spans [list $c {*}[lmap total $span {gate::interval $stored $total}]]
    }
    list $status $message $spans
} -result {1 {T: 0.57 at 7.072 ps has 0.9746 to 1.2213 fF with its receiver, not strictly inside one interval of the stored loads 1.44 2.88 11.52 46.08 92.16} {{0.57 0 0} {11.07 2 3} {32.13 3 3} {2.43 1 2} {11.07 2 3} {0.57 0 0}}}

# Items and their judgement

set case {slew 28.288 net {kind pi cnear 2.0 r 0.3 cfar 2.5}}
set range_case {slew 28.288 net {kind pi cnear 0.01 r 20.0 cfar 10} expect out_of_range}
set ngspice {delay 100.0 slew 20.0 driver_slew 40.0}
proc played {delay slew driver_slew} {
    dict create result [dict create delay $delay slew $slew driver_slew $driver_slew cpu 0.8 \
        current {{0 0.05} {0 0.1}} receiver {cell DFFHQNx1_ASAP7_75t_R pin D c1 0.42 c2 0.48 vmid 0.35}]
}

test gate-6.1 {bound of 5 % where it is the larger: just past fails and just inside passes, above and below} -body {
    lmap value {105.01 104.99 94.99 95.01} {dict get [playback_gate::figure 100.0 $value] pass}
} -result {0 1 0 1}

test gate-6.2 {bound of 2 ps where it is the larger: just past fails and just inside passes, above and below} -body {
    set results [lmap value {22.01 21.99 17.99 18.01} {dict get [playback_gate::figure 20.0 $value] pass}]
    lappend results [dict get [playback_gate::figure 20.0 20.0] bound] [dict get [playback_gate::figure 60.0 60.0] bound]
} -result {0 1 0 1 2.0 3.0}

test gate-6.3 {an item passes when delay, receiver slew and driver slew are all within bound, and each figure past it is a miss named in the item} -body {
    set results {}
    foreach figures {{104.9 21.9 41.9} {105.1 20.0 40.0} {100.0 17.9 40.0} {100.0 20.0 42.1}} {
        set item [playback_gate::item $case rise [dict create result $ngspice] [played {*}$figures] \
            {result {delay 100.5 slew 20.5 driver_slew 40.5}}]
        lappend results [dict get $item pass] [dict get $item reasons]
    }
    set results
} -result {1 {} 0 {{delay +5.10 ps, bound 5.00 ps}} 0 {{slew -2.10 ps, bound 2.00 ps}} 0 {{driver slew +2.10 ps, bound 2.00 ps}}}

test gate-6.4 {the integrator's error is the playback minus the replay and the model's the replay minus ngspice, neither gated} -body {
    set item [playback_gate::item $case fall [dict create result $ngspice] [played 101.0 21.0 41.0] \
        {result {delay 90.0 slew 30.0 driver_slew 44.0}}]
    list [dict get $item pass] [dict get $item integrator] [dict get $item model] [dict get $item cpu]
} -result {1 {delay 11.0 slew -9.0 driver_slew -3.0} {delay -10.0 slew 10.0 driver_slew 4.0} 0.8}

test gate-6.5 {a void reference run, a failed playback, a void replay or a playback never replayed is a miss naming its reason, never a default} -body {
    set good [played 100.0 20.0 40.0]
    set replayed {result {delay 100.0 slew 20.0 driver_slew 40.0}}
    set results {}
    foreach {reference playback replay} [list \
            {void {Error: measure m_r50_rise out of interval}} $good $replayed \
            [dict create result $ngspice] {error {out of range: driver ahead of 0.72 fF} errorcode {PLAYBACK RANGE}} {} \
            [dict create result $ngspice] $good {void {Timestep too small}} \
            [dict create result $ngspice] $good {}] {
        set item [playback_gate::item $case rise $reference $playback $replay]
        lappend results [dict get $item pass] [dict get $item reasons]
    }
    set results
} -result {0 {{ngspice run void: Error: measure m_r50_rise out of interval}} 0 {{playback failed: out of range: driver ahead of 0.72 fF}} 0 {{replay void: Timestep too small}} 0 {{the playback's current was not replayed}}}

proc fake_playback {library cell slew net edge receiver} {
    if {[dict get $net kind] eq "pi" && [dict get $net cnear] < 0.05} {
        return -code error -errorcode {PLAYBACK RANGE} "out of range: the driver pin runs ahead of the 0.72 fF curve"
    }
    return [dict get [played 100.0 20.0 40.0] result]
}

test gate-6.6 {the out-of-range net passes only on the playback's range error: figures, another error or a garbled result are misses} -body {
    set results {}
    foreach command {fake_playback {apply {{args} {dict get [played 50.0 10.0 10.0] result}}}
            {apply {{args} {error "no vectors for QN"}}}
            {apply {{args} {return -code error -errorcode {PLAYBACK SLEW} "out of range of slews"}}}} {
        set entry [playback_gate::call $command $library $cell 28.288 [dict get $range_case net] rise \
            {DFFHQNx1_ASAP7_75t_R D}]
        set item [playback_gate::range_item $range_case rise $entry]
        lappend results [dict get $item pass] [dict get $item outcome]
    }
    set results
} -result {1 {out of range: the driver pin runs ahead of the 0.72 fF curve} 0 figures 0 {error: no vectors for QN} 0 {error: out of range of slews}}

test gate-6.7 {a playback result without its figures, current or receiver is an error of the call} -body {
    set receiver {DFFHQNx1_ASAP7_75t_R D}
    set full [dict get [played 1 2 3] result]
    set results {}
    foreach result [list [dict remove $full slew] [dict replace $full cpu {}] [dict remove $full current] \
            [dict replace $full receiver {c1 0.4 c2 0.5}] {delay}] {
        lappend results [dict get [playback_gate::call [list apply {{result args} {return $result}} $result] \
            $library $cell 28.288 [dict get $case net] rise $receiver] error]
    }
    set results
} -result {{garbled playback result: no number slew} {garbled playback result: no number cpu} {garbled playback result: no current {TIMES CURRENTS}} {garbled playback result: no number receiver vmid} {garbled playback result: not a dict}}

# Items of two cases with unequal errors, each the worst of one figure:
# the pi case's delay error is 95 % of its bound against 80 %, the line's
# receiver slew error 95 % against 80 % and its driver slew error 75 %
# against 50 %
proc two_items {} {
    set big [playback_gate::item $::case rise {result {delay 200.0 slew 100.0 driver_slew 20.0}} \
        [played 209.5 104.0 21.0] {result {delay 201.0 slew 101.0 driver_slew 20.5}}]
    set near [playback_gate::item {slew 56.568 net {kind line r 2.0 c 20 sections 10}} fall \
        {result {delay 30.0 slew 20.0 driver_slew 20.0}} [played 31.6 21.9 21.5] \
        {result {delay 31.0 slew 21.0 driver_slew 21.0}}]
    return [list $big $near]
}

test gate-7.1 {the worst figure is the one nearest its bound or furthest past it, with the items in either order} -body {
    set results {}
    foreach items [list [two_items] [lreverse [two_items]]] {
        foreach name {delay slew driver_slew} {
            set worst [playback_gate::worst $items $name]
            lappend results [dict get $worst item case] [format %+.2f [dict get $worst figure error]]
        }
    }
    set results
} -result {pi:2.0,0.3,2.5 +9.50 line:2.0,20,10 +1.90 line:2.0,20,10 +1.50 pi:2.0,0.3,2.5 +9.50 line:2.0,20,10 +1.90 line:2.0,20,10 +1.50}

test gate-7.2 {the report: a row of every case and edge with its bounds, the replay's errors, the out-of-range net, the CPU per case, the worst figures and the misses} -body {
    set items [two_items]
    lappend items [playback_gate::item $case fall {void {Timestep too small}} [played 100.0 20.0 40.0] {}] \
        [playback_gate::range_item $range_case rise {error {out of range: ahead} errorcode {PLAYBACK RANGE}}]
    set lines [split [playback_gate::report $cell tt $library $items test {make unseen at abc1234}] \n]
    list [lindex $lines 2] [lsearch -all -inline -glob $lines {| pi:2.0,0.3,2.5 | 28.288 | *}] \
        [lsearch -all -inline -glob $lines {| line:2.0,20,10 | 56.568 | fall | *}] \
        [lsearch -all -inline -glob $lines {| pi:0.01,20.0,10 *}] \
        [lsearch -all -inline -glob $lines {| receiver slew | *}] [lsearch -all -inline -glob $lines {- *}] [lindex $lines end-1]
} -result {{Made by test (lib/playback_gate.tcl) from allcorner_ccs_tt.lib; run: make unseen at abc1234.} {{| pi:2.0,0.3,2.5 | 28.288 | rise | 200.00 | 209.50 | +9.50 | 10.00 | 100.00 | 104.00 | +4.00 | 5.00 | 20.00 | 21.00 | +1.00 | 2.00 | pass |} {| pi:2.0,0.3,2.5 | 28.288 | fall | - | 100.00 | - | - | - | 20.00 | - | - | - | 40.00 | - | - | MISS |} {| pi:2.0,0.3,2.5 | 28.288 | rise | 201.00 | 101.00 | 20.50 | +8.50 | +3.00 | +0.50 | +1.00 | +1.00 | +0.50 |} {| pi:2.0,0.3,2.5 | 28.288 | fall | - | - | - | - | - | - | - | - | - |} {| pi:2.0,0.3,2.5 | 28.288 | 1.60 |}} {{| line:2.0,20,10 | 56.568 | fall | 30.00 | 31.60 | +1.60 | 2.00 | 20.00 | 21.90 | +1.90 | 2.00 | 20.00 | 21.50 | +1.50 | 2.00 | pass |} {| line:2.0,20,10 | 56.568 | fall | 31.00 | 21.00 | 21.00 | +0.60 | +0.90 | +0.50 | +1.00 | +1.00 | +1.00 |}} {{| pi:0.01,20.0,10 | 28.288 | rise | out of range: ahead | pass |}} {{| receiver slew | +1.90 | 20.00 | +9.50 | 2.00 | 95 | line:2.0,20,10 | 56.568 | fall |}} {{- pi:2.0,0.3,2.5 at 28.288 ps, fall: ngspice run void: Timestep too small; the playback's current was not replayed}} {4 items, 1 misses.}}

test gate-7.3 {the miss text names the cell, case, slew, edge and every reason} -body {
    playback_gate::miss_text $cell [playback_gate::item $case rise [dict create result $ngspice] [played 106.0 20.0 40.0] \
        {void {Timestep too small}}]
} -result {DFFHQNx1_ASAP7_75t_R playback pi:2.0,0.3,2.5 at 28.288 ps, rise: replay void: Timestep too small; delay +6.00 ps, bound 5.00 ps}

# The gate with its runs replaced: every case and edge becomes an item,
# and the out-of-range net gets no reference run
namespace eval fake {
    variable references {}
}

proc fake::reference {context cases receiver_pin receiver_load held} {
    variable references
    set references [lmap case $cases {gate::net_label [dict get $case net]}]
    set results [dict create]
    foreach case $cases {
        set id [playback_gate::case_id $case]
        if {[dict get $case net] eq {kind lumped c 2.43}} {
            dict set results $id {void {unsettled: the receiver pin of the rise window goes from 0.0000 to 0.6000 V}}
            continue
        }
        dict set results $id [dict create result [dict create rise $::ngspice fall $::ngspice]]
    }
    return $results
}

proc fake::replay {context id net edge current receiver} {
    return [dict create result $::ngspice]
}

proc with_run_fakes {body} {
    foreach name {reference replay} {
        rename ::playback_gate::$name ::fake::real_$name
        interp alias {} ::playback_gate::$name {} ::fake::$name
    }
    set status [catch {uplevel 1 $body} result options]
    foreach name {reference replay} {
        interp alias {} ::playback_gate::$name {}
        rename ::fake::real_$name ::playback_gate::$name
    }
    return -options $options $result
}

test gate-8.1 {the gate: 24 items, the unsettled reference a miss on both edges, the out-of-range net passing on its error and never simulated} -body {
    set context [dict create cell $cell conventions $conventions roles {clock CLK edge rise data D output QN inverted 1}]
    with_run_fakes {
        set items [playback_gate::run $context $library [dict create slews $slews loads $loads receiver $receiver_range] \
            [unseen_cases] fake_playback D]
    }
    list [llength $items] [llength $fake::references] [lsearch -exact $fake::references pi:0.01,20.0,10] \
        [lmap item $items {if {[dict get $item pass]} continue; list [dict get $item case] [dict get $item edge]}] \
        [lsort -unique [lmap item $items {dict get $item kind}]]
} -result {24 11 -1 {{2.43 rise} {2.43 fall}} {figures out_of_range}}

test gate-8.2 {the gate refuses a playback command that does not exist and cases that do not fit the grid, before any run} -body {
    set context [dict create cell $cell]
    set fake::references {}
    set grid {slews {5 320} loads {0.72 11.52 46.08} receiver {0.4 0.6}}
    with_run_fakes {
        set results [list [catch {playback_gate::run $context $library $grid [unseen_cases] absent_playback D} message] $message]
        lappend results [catch {playback_gate::run $context $library $grid [unseen_cases] fake_playback D} message] $message
    }
    lappend results $fake::references
} -result {1 {playback command 'absent_playback' does not exist} 1 {playback cases of DFFHQNx1_ASAP7_75t_R: 11.07 at 14.144 ps has 11.47 to 11.67 fF with its receiver, not strictly inside one interval of the stored loads 0.72 11.52 46.08} {}}

# One real reference run: DFFHQNx1 at tt, 14.144 ps clock slew, 11.52 fF
# into the receiver's D pin. The receiver pin is the driver pin here, and
# the receiver adds under 1 fF: the delays lie between those of the
# product's own driver runs at 11.52 and 12.52 fF.
test gate-10.1 {the receiver states the library records for every input pin, and a library without them or with a garbled line fails} -body {
    set text [deck::read_file $library]
    set results [list [gate::receiver_states $library $cell]]
    foreach {name from to} {
        none {receiver state of} {recipient state of}
        garbled {receiver state of D: rise clk_low,} {receiver state of D: rise clk_low;}
    } {
        set copy [write_text [file join $scratch states_$name.lib] [string map [list $from $to] $text]]
        lappend results [catch {gate::receiver_states $copy $cell} message] $message
    }
    lappend results [catch {gate::receiver_states $library DFFHQNx2_ASAP7_75t_R} message] $message
} -result {{CLK {rise stored_0 fall stored_0} D {rise clk_low fall clk_low}} 1 {states_none.lib records no receiver state of DFFHQNx1_ASAP7_75t_R} 1 {states_garbled.lib: garbled receiver state of DFFHQNx1_ASAP7_75t_R: receiver state of D: rise clk_low; fall clk_low (the larger total charge) */} 1 {no cell DFFHQNx2_ASAP7_75t_R in allcorner_ccs_tt.lib}}

test gate-10.2 {the receiving cell is held in the recorded state of the pin it receives on, edge by edge, with its other inputs where that state's setting edges leave them} -body {
    set context [dict create cell $cell skeleton $skeleton roles [kit::flop_roles $skeleton] build $scratch circuit $circuit_text conventions $conventions]
    set copy [write_text [file join $scratch states_mixed.lib] [string map \
        {{receiver state of D: rise clk_low} {receiver state of D: rise clk_high}
         {receiver state of CLK: rise stored_0, fall stored_0} {receiver state of CLK: rise stored_1, fall stored_0}} \
        [deck::read_file $library]]]
    write_text [file join $scratch netlist $cell.sp] ".subckt $cell VSS VDD CLK D QN\n.ends\n"
    set held [playback_gate::receiver_held $context $copy D]
    list $held [playback_gate::receiver_held $context $copy CLK] \
        [lsearch -inline -all -glob [split [dict get [playback_gate::circuit $context {kind lumped c 2} D [dict get $held rise]] circuit] \n] vrx*] \
        [lsearch -inline -all -glob [split [dict get [playback_gate::circuit $context {kind lumped c 2} D [dict get $held fall]] circuit] \n] vrx*]
} -result {{rise {CLK high} fall {CLK low}} {rise {D high} fall {D low}} {{vrx_CLK rx_CLK 0 pwl(0 0 40p 0 46.25p {vdd})}} {{vrx_CLK rx_CLK 0 0}}}

# Every gate's first runs at a corner, caught before ngspice: the factor
# of each point that run_points is given
proc first_factors {context body} {
    rename ::deck::run_points ::real_run_points
    rename ::receiver::corner_factor ::real_corner_factor
    proc ::deck::run_points {context points post remake {retries 2}} {
        lappend ::factors {*}[lmap point $points {dict get $point factor}]
        dict create {*}[concat {*}[lmap point $points {list [dict get $point id] {void stub}}]]
    }
    proc ::receiver::corner_factor {context pin} {
        return 1.452
    }
    set ::factors {}
    catch {uplevel 1 $body}
    rename ::deck::run_points {}
    rename ::receiver::corner_factor {}
    rename ::real_run_points ::deck::run_points
    rename ::real_corner_factor ::receiver::corner_factor
    return [lsort -unique $::factors]
}

test gate-9.2 {the first runs of every gate take the corner's window factor, the receiver gate its pin's, and a context without one fails} -body {
    set context [dict replace [build::context $cell tt $scratch 2] window_factor 1.685 state_pulse 73.88]
    set case [lindex [unseen_cases] 1]
    set library [file join $repo liberty allcorner_ccs_tt.lib]
    set checks [constraint_gate::checks $library $cell [gate::unseen]]
    list [first_factors $context {playback_gate::reference $context [list $case] D 0.4121 {rise {CLK low} fall {CLK low}}}] \
        [first_factors $context {path_gate::reference $context [list [dict create slew 20 net {kind line r 1.0 c 10 sections 10}]] D CLK 0.4121}] \
        [first_factors $context {constraint_gate::run $context pushout [lrange $checks 0 0]}] \
        [first_factors $context {constraint_gate::run $context passfail [lrange $checks 0 0]}] \
        [first_factors $context {receiver_gate::run $context $library D [gate::unseen]}] \
        [catch {constraint::window_factor [dict remove $context window_factor]} message] $message
} -result {1.685 1.685 1.685 1.685 1.452 1 {constraint: the context of DFFHQNx1_ASAP7_75t_R at tt has no window factor}}

test gate-9.3 {the receiver's state changes the net: at tt, 7.072 ps into 0.57 fF, D held with its clock high gives another slew at D than with it low, and a reference of mixed states takes each edge from its own state's run} -body {
    set context [build::with_window_factor [build::context $cell tt $scratch 2]]
    set case {slew 7.072 net {kind lumped c 0.57}}
    set id [playback_gate::case_id $case]
    set low [dict get [playback_gate::reference $context [list $case] D 0.4121 {rise {CLK low} fall {CLK low}}] $id result]
    set high [dict get [playback_gate::reference $context [list $case] D 0.4121 {rise {CLK high} fall {CLK high}}] $id result]
    set mixed [dict get [playback_gate::reference $context [list $case] D 0.4121 {rise {CLK high} fall {CLK low}}] $id result]
    list [expr {abs([dict get $high rise slew] / [dict get $low rise slew] - 1.0) > 0.02}] \
        [expr {abs([dict get $high fall slew] / [dict get $low fall slew] - 1.0) > 0.02}] \
        [expr {[dict get $mixed rise] eq [dict get $high rise]}] [expr {[dict get $mixed fall] eq [dict get $low fall]}]
} -result {1 1 1 1}

test gate-9.1 {DFFHQNx1 at tt, 14.144 ps, 11.52 fF into D of a second flop: one pin read twice, and the receiver adds between 0 and 1 fF on both edges} -body {
    set context [build::with_window_factor [build::context $cell tt $scratch 2]]
    set case {slew 14.144 net {kind lumped c 11.52}}
    set reference [dict get [playback_gate::reference $context [list $case] D 0.4121 {rise {CLK low} fall {CLK low}}] [playback_gate::case_id $case] result]
    set points [lmap load {11.52 12.52} {driver::point $context {slews {5} points 16} 14.144 $load 1.0 0.5}]
    set driver [deck::run_points $context $points driver::post [list driver::remake $context {slews {5} points 16}]]
    set results {}
    foreach edge {rise fall} {
        set figures [dict get $reference $edge]
        set light [dict get $driver s14.144c11.52 result $edge delay]
        set heavy [dict get $driver s14.144c12.52 result $edge delay]
        lappend results [expr {[dict get $figures delay] == [dict get $figures driver_delay]}] \
            [expr {[dict get $figures slew] == [dict get $figures driver_slew]}] \
            [expr {$light < [dict get $figures delay] && [dict get $figures delay] < $heavy}]
    }
    set results
} -result {1 1 1 1 1 1}

file delete -force $scratch
cleanupTests
