# Tests for the receiver gate in lib/receiver_gate.tcl, its runs in lib/gate_runs.tcl
# and the unseen-point list and histogram of lib/gate.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::build

set scratch [file join $repo build tests receiver_gate]
file delete -force $scratch
file mkdir $scratch
source [file join $repo tests cases pin_wave.tcl]

# A table whose entries all differ, on the kit's slew index
set index {5 10 20 40 80 160 320}
set values {0.41 0.43 0.44 0.46 0.47 0.49 0.52}

proc slew_value {index values x} {
    table::lookup [dict create variables input_net_transition index_1 $index values [list $values]] \
        [dict create input_net_transition $x]
}

test receiver_gate-1.1 {interpolation between grid points, in the first and the last interval, and on a point} -body {
    lmap x {7.5 30 240 320 5} {format %.4f [slew_value $index $values $x]}
} -result {0.4200 0.4500 0.5050 0.5200 0.4100}

test receiver_gate-1.2 {interpolation outside the index, or on a garbled table, fails} -body {
    list [catch {slew_value $index $values 400} message] $message \
        [catch {slew_value $index $values 4.9} message] $message \
        [catch {slew_value {5 20 10} {1 2 3} 15} message] $message \
        [catch {slew_value {5 10} {1 2 3} 7} message] $message
} -result {1 {400 lies outside index_1 of table (5 to 320)} 1 {4.9 lies outside index_1 of table (5 to 320)} 1 {index_1 of table does not increase: 10 follows 20} 1 {table has a row of 3 values for 2 index_1 values}}

test receiver_gate-2.1 {bound of 10 % at an unseen slew: a table value just past it fails and one just inside passes, above and below} -body {
    lmap table {0.5501 0.5499 0.4499 0.4501} {dict get [receiver_gate::item unseen $table 0.5] pass}
} -result {0 1 0 1}

test receiver_gate-2.2 {bound of 0.03 fF where it is the larger: just past fails, just inside passes, above and below} -body {
    set results [lmap table {0.2301 0.2299 0.1699 0.1701} {dict get [receiver_gate::item unseen $table 0.2] pass}]
    lappend results [dict get [receiver_gate::item unseen 0.2 0.2] bound]
} -result {0 1 0 1 0.03}

test receiver_gate-2.3 {bound of 1 % at a grid slew, with no floor: just past fails, just inside passes, above and below} -body {
    set results [lmap table {0.50501 0.50499 0.49499 0.49501} {dict get [receiver_gate::item grid $table 0.5] pass}]
    lappend results {*}[lmap table {0.2021 0.2019} {dict get [receiver_gate::item grid $table 0.2] pass}]
} -result {0 1 0 1 0 1}

test receiver_gate-2.4 {an item of another kind fails} -body {
    receiver_gate::item near 0.5 0.5
} -returnCodes error -result {no receiver bound for kind near}

test receiver_gate-3.1 {the gate compares the state of larger summed charge, whichever comes first} -body {
    list [receiver_gate::larger_state {s0 4.33 s1 4.34}] [receiver_gate::larger_state {s1 4.34 s0 4.33}] \
        [receiver_gate::larger_state {s0 4.30 s1 4.29}] [receiver_gate::larger_state {s1 4.29 s0 4.30}]
} -result {s1 s1 s0 s0}

test receiver_gate-4.1 {the committed unseen list holds the six interval means of both DFFHQNx1 pins, one in each interval} -body {
    set unseen [gate::unseen]
    foreach pin {D CLK} {
        receiver_gate::check_unseen_slews $index [dict get $unseen receiver DFFHQNx1 $pin] $pin
    }
    dict get $unseen receiver DFFHQNx1 CLK
} -result {7.072 14.144 28.288 56.568 113.136 226.272}

test receiver_gate-4.2 {an unseen slew on a grid value, outside the index, or an interval without one, fails} -body {
    list [catch {receiver_gate::check_unseen_slews {5 10 20} {7 10} T} message] $message \
        [catch {receiver_gate::check_unseen_slews {5 10 20} {7 25} T} message] $message \
        [catch {receiver_gate::check_unseen_slews {5 10 20} {7} T} message] $message
} -result {1 {T: unseen slew 10 ps is not strictly between two index values of 5 10 20} 1 {T: unseen slew 25 ps is not strictly between two index values of 5 10 20} 1 {T: no unseen slew between 10 and 20 ps}}

test receiver_gate-4.3 {a missing or garbled unseen list fails} -body {
    set garbled [file join $scratch unseen.tcl]
    set handle [open $garbled w]
    puts $handle {set unseen {receiver {DFFHQNx1 {D {7.072 fast}}}}}
    close $handle
    set empty [file join $scratch empty.tcl]
    set handle [open $empty w]
    puts $handle {set unseen {}}
    close $handle
    list [catch {gate::unseen [file join $scratch none.tcl]} message] [string match {unseen-point list * is missing} $message] \
        [catch {gate::unseen $garbled} message] $message \
        [catch {gate::unseen $empty} message] $message
} -result {1 1 1 {unseen-point list unseen.tcl: slew 'fast' of DFFHQNx1 D is not a positive number} 1 {unseen-point list empty.tcl has no receiver entry}}

# Every slew index of a pin in a kit skeleton: index_1 of the tables on the
# pin and of the delay tables it clocks, index_2 of the constraint tables
# it clocks
proc pin_indices {skeleton pin} {
    set indices {}
    dict for {name data} [dict get $skeleton pins] {
        foreach arc [dict get $data arcs] {
            dict for {table info} [dict get $arc tables] {
                if {$name eq $pin} {
                    lappend indices [dict get $info index_1]
                } elseif {[dict get $arc related_pin] eq $pin} {
                    lappend indices [dict get $info [expr {[string match *_constraint $table] ? "index_2" : "index_1"}]]
                }
            }
        }
    }
    return $indices
}

test receiver_gate-4.4 {the unseen slews of DFFHQNx3 and DFFLQNx2 lie one in each interval of every slew index of their input pins in the kit, in every flavour} -body {
    set unseen [gate::unseen]
    set results {}
    foreach base {DFFHQNx3 DFFLQNx2} {
        foreach flavour {R L SL} {
            set kit_skeleton [kit::skeleton [kit::liberty_path $flavour] ${base}_ASAP7_75t_$flavour]
            set inputs [dict keys [dict filter [dict get $kit_skeleton pins] script {pin data} {
                expr {[dict get $data direction] eq "input"}
            }]]
            set count 0
            foreach pin $inputs {
                foreach pin_index [pin_indices $kit_skeleton $pin] {
                    receiver_gate::check_unseen_slews $pin_index [dict get $unseen receiver $base $pin] \
                        "$base $flavour $pin"
                    incr count
                }
            }
            lappend results "$base $flavour [lsort $inputs] $count"
        }
        lappend results [lsort [dict keys [dict get $unseen receiver $base]]]
    }
    set results
} -result {{DFFHQNx3 R CLK D 16} {DFFHQNx3 L CLK D 16} {DFFHQNx3 SL CLK D 16} {CLK D} {DFFLQNx2 R CLK D 16} {DFFLQNx2 L CLK D 16} {DFFLQNx2 SL CLK D 16} {CLK D}}

# The gate's own measurement on the synthetic 1 fF pin
set wave [file join $scratch pin.dat]

test receiver_gate-5.1 {the gate's own integration of a synthetic pin of 1 fF to 50 % and 2 fF after it gives C1 1 fF and C2 2 fF on both edges} -body {
    pin_wave::write $wave 0.7 1.0 2.0 20.0
    set result [gate_runs::receiver_post [pin_wave::point 0.7] {} $wave]
    lmap edge {rise fall} {lmap key {c1 c2 total} {format %.3f [dict get $result $edge $key]}}
} -result {{1.000 2.000 1.050} {1.000 2.000 1.050}}

test receiver_gate-5.2 {a pin that never crosses 50 %, one that has not settled, or a waveform short of the window, fails} -body {
    # A 400 ps ramp from 300 ps is at 49.6 % at 490 ps
    pin_wave::write $wave 0.7 1.0 1.0 400.0
    set slow [catch {gate_runs::receiver_post [dict replace [pin_wave::point 0.7] windows {rise {300.0 490.0}}] {} $wave} message]
    lappend slow $message
    # A 190 ps ramp is still short of the rail at 470 ps
    pin_wave::write $wave 0.7 1.0 1.0 190.0
    set unsettled [catch {gate_runs::receiver_post [dict replace [pin_wave::point 0.7] windows {rise {300.0 470.0}} settle 0.0] {} $wave} message]
    lappend unsettled $message
    pin_wave::write $wave 0.7 1.0 1.0 20.0 650.0
    set short [catch {gate_runs::receiver_post [pin_wave::point 0.7] {} $wave} message]
    list $slow $unsettled $short $message
} -result {{1 {pin D never crosses 50 % in the rise window}} {1 {unsettled: pin D ends the rise window at 0.6600 V}} 1 {waveform does not cover the fall window}}

test receiver_gate-5.2.1 {the end of a window within 0.5 % of VDD of its rail passes, just past fails} -body {
    # The second half of a 100 ps ramp from 300 ps is 3.3 mV short of 0.7 V
    # at 397.14 ps and 3.7 mV short at 396.97 ps; the limit is 3.5 mV
    pin_wave::write $wave 0.7 1.0 1.0 100.0
    lmap end {397.14 396.97} {
        catch {gate_runs::receiver_post [dict replace [pin_wave::point 0.7] windows [list rise [list 300.0 $end]] settle 0.0] {} $wave}
    }
} -result {0 1}

test receiver_gate-5.2.2 {current settling, just inside and just past: within 1 % of its peak, by half the settling time before the end} -body {
    set results {}
    foreach {share end} {0.009 480.0 0.011 480.0 0.05 449.0 0.05 451.0} {
        pin_wave::write $wave 0.7 1.0 2.0 20.0 701.0 $share $end
        lappend results [catch {gate_runs::receiver_post [pin_wave::point 0.7] {} $wave}]
    }
    set results
} -result {0 1 0 1}

test receiver_gate-5.3 {window samples are interpolated at both ends} -body {
    gate_runs::window_samples {0 1 2 3} {0 2 2 0} {0 1 1 0} 0.5 2.5
} -result {{0.5 1.0 0.5 1} {1 2 1 0} {2 2 1 0} {2.5 1.0 0.5 1}}

test receiver_gate-5.4 {histogram bins by fixed edges, a value on an edge in the upper bin} -body {
    gate::histogram {-12 -1 0 0.5 1 11} {-10 0 1 10}
} -result {1 1 2 1 1}

# Tables read back from a library the writer made
set liberty [kit::liberty_path R]
set conventions [kit::conventions $liberty]
set skeleton [kit::skeleton $liberty DFFHQNx1_ASAP7_75t_R]
set corner [corner::get tt [dict get $conventions nom_voltage]]

proc one_pin_library {path skeleton conventions corner} {
    set group [dict create]
    set k 0
    foreach name $liberty::receiver_tables {
        dict set group $name [dict create index_1 $::index values [lmap v $::values {expr {$v + 0.1 * $k}}]]
        incr k
    }
    set measured [dict create pins [dict create D [dict create capacitance 0.5 rise_capacitance 0.5 \
        fall_capacitance 0.5 rise_capacitance_range {0.5 0.5} fall_capacitance_range {0.5 0.5} \
        receiver_capacitance $group]]]
    set data [dict get $skeleton pins D]
    dict set data arcs {}
    dict set skeleton pins [dict create D $data]
    dict set skeleton state {}
    set fragment [liberty::fragment [file join [file dirname $path] D.frag] $skeleton $measured tt {}]
    return [liberty::merge $path one $conventions $corner [list $fragment] test]
}

test receiver_gate-6.1 {the four tables of a written pin read back with the template's index} -body {
    set library [one_pin_library [file join $scratch one.lib] $skeleton $conventions $corner]
    set tables [receiver_gate::written $library DFFHQNx1_ASAP7_75t_R D]
    list [dict keys $tables] [dict get $tables receiver_capacitance1_fall index_1] \
        [dict get $tables receiver_capacitance2_rise values]
} -result {{receiver_capacitance1_rise receiver_capacitance1_fall receiver_capacitance2_rise receiver_capacitance2_fall} {5 10 20 40 80 160 320} {{0.61 0.63 0.64 0.66 0.67 0.69 0.72}}}

test receiver_gate-6.2 {a pin without the group, a missing table or a short row fails} -body {
    set library [one_pin_library [file join $scratch one.lib] $skeleton $conventions $corner]
    set handle [open $library]
    set text [read $handle]
    close $handle
    set results [list [catch {receiver_gate::written $library DFFHQNx1_ASAP7_75t_R CLK} message] $message]
    set cut [file join $scratch cut.lib]
    foreach {from to} {{receiver_capacitance2_fall (} {receiver_capacitance3_fall (}
            {"0.61, 0.63, } {"0.63, }} {
        set handle [open $cut w]
        puts -nonewline $handle [string map [list $from $to] $text]
        close $handle
        lappend results [catch {receiver_gate::written $cut DFFHQNx1_ASAP7_75t_R D} message] $message
    }
    set results
} -result {1 {no pin CLK in cell DFFHQNx1_ASAP7_75t_R in one.lib} 1 {receiver_capacitance of pin D of DFFHQNx1_ASAP7_75t_R in cut.lib has 0 receiver_capacitance2_fall groups instead of 1} 1 {receiver_capacitance2_rise of pin D of DFFHQNx1_ASAP7_75t_R in cut.lib has a row of 6 values for 7 index_1 values}}

# Hand check of the gate's own measurement in ngspice: 1 fF capacitors in
# place of the cell give C1 = C2 = 1 fF within 1 %
set template [deck::parse [deck::read_file [file join $repo tests cases decks linear_cap.sp]]]
set linear [dict create cell linear_cap corner $corner conventions $conventions skeleton $skeleton \
    roles [kit::flop_roles $skeleton] state_pulse 73.88 build $scratch jobs 2 template $template files {} \
    circuit [spice::render [dict get $template circuit] [dict create vdd [dict get $corner vdd] \
        temp [dict get $corner temp] tstep [format %gp $deck::step]]]]

test receiver_gate-7.1 {hand check: the gate reads 1 fF as C1 and C2 within 1 % at unseen slews of D and CLK} -body {
    set points {}
    foreach pin {D CLK} state {clk_low stored_0} {
        foreach slew {7.072 226.272} {
            lappend points [receiver_gate::point $linear $pin $state $slew 1.0 0.5]
        }
    }
    set off {}
    dict for {id entry} [deck::run_points $linear $points gate_runs::receiver_post \
            [list receiver_gate::remake $linear]] {
        foreach edge {rise fall} {
            foreach key {c1 c2} {
                set value [dict get $entry result $edge $key]
                if {abs($value - 1.0) > 0.01} {
                    lappend off $id/$edge/$key=$value
                }
            }
        }
    }
    list [llength $points] $off
} -result {4 {}}

# Second measurement of one real point: the gate's code and the product's on
# the same DFFHQNx1 run agree on C1 and C2
test receiver_gate-7.2 {DFFHQNx1 D at tt, 20 ps, clock low: the gate's C1 and C2 agree with the product's within 0.5 %} -body {
    set context [dict replace [deck::context DFFHQNx1_ASAP7_75t_R $corner $conventions $skeleton $scratch 2] state_pulse 73.88]
    set product [dict get [deck::run_points $context [list [receiver::point $context D clk_low 20 1.0 0.5]] \
        receiver::post [list receiver::remake $context]] D_clk_low_s20 result]
    set gate [dict get [deck::run_points $context [list [receiver_gate::point $context D clk_low 20 1.0 0.5]] \
        gate_runs::receiver_post [list receiver_gate::remake $context]] gate_D_clk_low_s20 result]
    set off {}
    foreach edge {rise fall} {
        foreach key {c1 c2} {
            set a [dict get $product $edge $key]
            set b [dict get $gate $edge $key]
            if {abs($a - $b) > 0.005 * $b} {
                lappend off $edge/$key=$a/$b
            }
        }
    }
    set off
} -result {}

file delete -force $scratch
cleanupTests
