# Tests for lib/playback.tcl and lib/numeric.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::playback

set constant_lib [file join $repo tests cases playback constant.lib]

# Models built in the test
#
# Each vector is {slew reference load times currents}; the thresholds are
# the kit's 10, 50 and 90 %, and both edges take the driver capacitance.
proc model_of {vectors {receiver {}} {vdd 0.7} {driver 0.0}} {
    set model [dict create vdd $vdd]
    foreach edge {rise fall} sign {1 -1} {
        dict set model driver_capacitance $edge $driver
        set list {}
        foreach vector $vectors {
            lassign $vector slew reference load times currents
            lappend list [dict create slew $slew load $load reference_time $reference \
                times $times currents [lmap i $currents {expr {$sign * $i}}]]
        }
        dict set model vectors $edge $list
        dict set model thresholds $edge {lower 0.1 middle 0.5 upper 0.9}
    }
    if {[llength $receiver]} {
        lassign $receiver c1 c2
        foreach edge {rise fall} {
            foreach stage {c1 c2} {
                set value [set $stage]
                dict set model receiver tables $edge $stage [dict create where "$stage $edge" \
                    variables input_net_transition index_1 {5 20 400} values [list [list $value $value $value]]]
            }
        }
    }
    return $model
}

# A current that ramps up over the first 1 ps and then holds until the
# load has moved the swing; its charge is that of the constant current
# from 0.5 ps on
proc constant_vectors {current loads {rows {10 5 20 10}} {vdd 0.7}} {
    set vectors {}
    foreach {slew reference} $rows {
        foreach load $loads {
            set end [expr {0.5 + $load * $vdd / $current}]
            lappend vectors [list $slew $reference $load [list 0.0 1.0 $end [expr {$end + 0.01}]] \
                [list 0.0 $current $current 0.0]]
        }
    }
    return $vectors
}

# Time at which f rises through target, by bisection
proc solve_for {f target low high} {
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[$f $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# Load text

test playback-1.1 {lumped, pi and line loads of the command line} -body {
    list [playback::parse_load 2.5] [playback::parse_load pi:2,0.3,2.5] [playback::parse_load line:1.0,10,10]
} -result {{kind lumped c 2.5} {kind pi cnear 2.0 r 0.3 cfar 2.5} {kind line r 1.0 c 10.0 sections 10}}

test playback-1.2 {a garbled load fails} -body {
    lmap text {pi:2,0.3 line:1,10,0 line:1,10,1.5 abc -1 0 pi:2,0,3 line:0,10,2 pi:1,2,3,4 {}} {
        list [catch {playback::parse_load $text} message] [string trim [lindex [split $message '] 0]]
    }
} -result [lrepeat 10 {1 load}]

# Hand checks

test playback-2.1 {a constant current into a capacitor gives the straight ramp, rising and falling} -body {
    # 0.01 mA into 2 fF, as if from t = -4.5 ps: 50 % at -4.5 + 0.35 * 2 / 0.01
    # = 65.5 ps, 10 to 90 % in 0.56 * 2 / 0.01 = 112 ps
    set model [model_of [constant_vectors 0.01 {1 4 16}]]
    set results {}
    foreach edge {rise fall} {
        set result [playback::simulate $model 10 [playback::parse_load 2] $edge]
        lappend results [within [dict get $result delay] 65.5 0.005] [within [dict get $result slew] 112.0 0.005] \
            [within [dict get $result driver_slew] 112.0 0.005]
    }
    set results
} -result [lrepeat 6 ok]

proc pi_drive {t} {
    # Driver pin of a pi net (2 fF, 1 kOhm, 3 fF) under 0.01 mA from t = -4.5 ps
    set tau [expr {$t + 4.5}]
    set series [expr {2.0 * 3.0 / 5.0}]
    set d [expr {0.01 * 1.0 * $series / 2.0 * (1.0 - exp(-$tau / (1.0 * $series)))}]
    return [expr {(0.01 * $tau + 3.0 * $d) / 5.0}]
}

test playback-2.2 {a current step into one RC section follows its closed form at the driver pin} -body {
    # d = I R Cs / Cnear (1 - exp(-t / R Cs)), V0 = (I t + Cfar d) / (Cnear + Cfar)
    set model [model_of [constant_vectors 0.01 {1 4 16}]]
    set result [playback::simulate $model 10 [playback::parse_load pi:2,1,3] rise]
    set middle [solve_for pi_drive 0.35 -5 400]
    set low [solve_for pi_drive 0.07 -5 400]
    set high [solve_for pi_drive 0.63 -5 400]
    list [within [dict get $result delay] $middle 0.005] [within [dict get $result slew] [expr {$high - $low}] 0.005] \
        [within [expr {3.0 * 0.01 * 1.0 * 1.2 / 2.0 / 5.0}] 0.0036 1e-12]
} -result {ok ok ok}

test playback-2.3 {the receiver takes C1 until its pin crosses 50 % and C2 after, on both edges} -body {
    # 2 fF plus C1 0.4 fF to 50 %: -4.5 + 0.35 * 2.4 / 0.01 = 79.5 ps; 10 % at
    # -4.5 + 0.07 * 2.4 / 0.01 = 12.3 ps, 90 % at 79.5 + 0.28 * 2.6 / 0.01 = 152.3 ps
    set model [model_of [constant_vectors 0.01 {1 4 16}] {0.4 0.6}]
    set results {}
    foreach edge {rise fall} {
        set result [playback::simulate $model 10 [playback::parse_load 2] $edge]
        lappend results [within [dict get $result delay] 79.5 0.005] [within [dict get $result slew] 140.0 0.005] \
            [format %.6f [dict get $result receiver c1]] [format %.6f [dict get $result receiver c2]]
    }
    set results
} -result {ok ok 0.400000 0.600000 ok ok 0.400000 0.600000}

test playback-2.4 {a line's driver pin carries no capacitance and steps by I R at once} -body {
    # One section of 1 kOhm and 2 fF: V0 = I t / C + I R, 50 % at t = 68 - 4.5
    set model [model_of [constant_vectors 0.01 {1 4 16}]]
    set result [playback::simulate $model 10 [playback::parse_load line:1,2,1] rise]
    within [dict get $result delay] 63.5 0.005
} -result ok

test playback-2.4.1 {net values given as whole numbers divide as real numbers} -body {
    # A line of 3 fF in 2 sections has 1.5 fF a section, not 1
    set model [model_of [constant_vectors 0.01 {1 4 16}]]
    set whole [playback::simulate $model 10 {kind line r 1 c 3 sections 2} rise]
    set real [playback::simulate $model 10 {kind line r 1.0 c 3.0 sections 2} rise]
    list [playback::network {kind line r 1 c 3 sections 2}] [expr {[dict get $whole delay] == [dict get $real delay]}]
} -result {{{0.0 1.5 1.5} {2.0 2.0}} 1}

test playback-2.5 {above the heaviest stored load the heaviest curve holds} -body {
    set model [model_of [constant_vectors 0.01 {1 4 16}]]
    set result [playback::simulate $model 10 [playback::parse_load 20] fall]
    within [dict get $result delay] [expr {-4.5 + 0.35 * 20 / 0.01}] 0.005
} -result ok

test playback-2.6 {a vector whose charge runs against its edge fails} -body {
    set model [model_of [constant_vectors 0.01 {1 4 16}]]
    dict set model vectors rise [dict get $model vectors fall]
    playback::simulate $model 10 [playback::parse_load 2] rise
} -returnCodes error -match glob -result {vector at 10 ps and 1 fF carries charge of the wrong sign*}

# A driver whose current depends on its output voltage alone: 0.05 mA up
# to 0.2 V, then falling linearly to 0 at the 0.7 V rail. Each load's
# vector samples the exact waveform of that current into the load, after a
# first step of 0.05 ps from zero (a current that jumps at the vector's
# first point would cost the trapezoid half a step).
proc saturating_vectors {loads} {
    set vectors {}
    foreach {slew reference} {10 5 20 10} {
        foreach load $loads {
            set knee [expr {4.0 * $load}]
            set times {0.0}
            set currents {0.0}
            for {set k 0} {$k <= 400} {incr k} {
                set t [expr {0.05 + $k * 0.25 * $load}]
                lappend times $t
                if {$t - 0.025 <= $knee} {
                    lappend currents 0.05
                } else {
                    lappend currents [expr {0.05 * exp(-($t - 0.025 - $knee) * 0.1 / $load)}]
                }
            }
            lappend vectors [list $slew $reference $load $times $currents]
        }
    }
    return $vectors
}

test playback-2.7 {a driver whose current saturates in voltage plays back exactly between its loads} -body {
    # Into C: 10 % at 1.4 C, 50 % at 4 C + ln(0.5 / 0.35) 10 C, 90 % at
    # 4 C + ln(0.5 / 0.07) 10 C, counted from t = -5 + 0.025 ps; at 2 fF
    # 10.158 and 44.522 ps
    set model [model_of [saturating_vectors {1 4 16}]]
    set result [playback::simulate $model 10 [playback::parse_load 2] rise]
    set middle [expr {-4.975 + 2.0 * (4.0 + 10.0 * log(0.5 / 0.35))}]
    set slew [expr {2.0 * (4.0 + 10.0 * log(0.5 / 0.07)) - 2.0 * 1.4}]
    list [within [dict get $result delay] $middle 0.02] [within [dict get $result slew] $slew 0.02] \
        [within $middle 10.158 0.001] [within $slew 44.522 0.001]
} -result {ok ok ok ok}

test playback-2.8 {at the delay table's loads that have no vector, lumped playback agrees with the table's own runs} -body {
    # The tt sample's cell_rise and cell_fall at 2.88 and 11.52 fF are direct
    # ngspice runs on a capacitor, and no vector was measured there. Within
    # 2 % at the smallest, a middle and the largest slew, both edges.
    set library [file join $repo liberty allcorner_ccs_tt.lib]
    set tree [kit::parse $library]
    set arc [lindex [table::arcs [table::pin [table::cell $tree DFFHQNx1_ASAP7_75t_R $library] QN $library] $library -related CLK] 0]
    set model [playback::model $library DFFHQNx1_ASAP7_75t_R]
    set worst 0.0
    foreach edge {rise fall} {
        set table [table::read $tree [table::group $arc cell_$edge "arc" $library] cell_$edge $library]
        foreach slew {5 40 320} {
            foreach load {2.88 11.52} {
                set result [playback::simulate $model $slew [playback::parse_load $load] $edge]
                set expected [table::lookup $table [dict create input_net_transition $slew total_output_net_capacitance $load]]
                set worst [expr {max($worst, abs([dict get $result delay] / $expected - 1.0))}]
            }
        }
    }
    expr {$worst < 0.02}
} -result 1

test playback-2.9 {a load of exactly the lightest stored load plays back on both edges} -body {
    # The feedthrough lifts this load 3 % the wrong way first (falling, 5 ps)
    set model [playback::model [file join $repo liberty allcorner_ccs_tt.lib] DFFHQNx1_ASAP7_75t_R]
    lmap edge {rise fall} {
        format %.1f [dict get [playback::simulate $model 5 [playback::parse_load 0.72] $edge] delay]
    }
} -result {48.9 48.2}

# Slew rows

# A pulse of 0.02 mA that rises over 10 ps, holds 20 ps and falls over 30
# ps, starting at start; its charge is 0.02 * 40 = 0.8 fC
proc pulse {start} {
    list [list $start [expr {$start + 10.0}] [expr {$start + 30.0}] [expr {$start + 60.0}]] {0.0 0.02 0.02 0.0}
}

test playback-3.1 {rows with a known shift blend to the interpolated shift and keep their slew} -body {
    # Row 10 ps: output starts 12 ps after its input's 50 % point; row 30 ps:
    # 32 ps after. At 20 ps the blend must start 22 ps after, with the
    # shape unchanged; blending at equal time would smear it.
    set vectors {}
    foreach {slew reference start} {10 5 17 30 15 47} {
        foreach load {0.5 1 2} {
            lappend vectors [list $slew $reference $load {*}[pulse $start]]
        }
    }
    set model [model_of $vectors {} 0.8]
    set rows [playback::rows [dict get $model vectors rise] 1.0]
    set blend [playback::blend $rows 20 0.5 0.8 1.0]
    set middle [lindex [dict get $blend curves] 1]
    set original [lindex [dict get $rows 10] 1 1]
    set own [playback::curve_slew $original {0.1 0.5 0.9} 0.8 1.0]
    set blended [playback::curve_slew $middle {0.1 0.5 0.9} 0.8 1.0]
    set first [lindex $middle 1 0]
    list [within [expr {[dict get $blend delay] - ([dict get [playback::blend $rows 10 0.5 0.8 1.0] delay])}] 10.0 1e-9] \
        [within $first 22.0 1e-9] [within $blended $own 1e-6] [dict get $blend weight]
} -result {ok ok ok 0.5}

test playback-3.2 {the blend at a row's own slew is that row, and a slew outside the rows fails} -body {
    set model [model_of [constant_vectors 0.01 {1 4 16}]]
    set rows [playback::rows [dict get $model vectors rise] 1.0]
    set blend [playback::blend $rows 20 0.5 0.7 1.0]
    list [dict get $blend weight] [lmap t [lindex [dict get $blend curves] 0 1] {format %.2f $t}] \
        [catch {playback::blend $rows 20.001 0.5 0.7 1.0} message] $message \
        [catch {playback::blend $rows 9.999 0.5 0.7 1.0} message] $message
} -result {0.0 {-10.00 -9.00 60.50 60.51} 1 {input slew 20.001 ps lies outside the vectors' slews 10 to 20 ps} 1 {input slew 9.999 ps lies outside the vectors' slews 10 to 20 ps}}

# Range

test playback-4.1 {a load below the lightest stored curve stops with an out-of-range error} -body {
    set model [model_of [constant_vectors 0.01 {1 4 16}]]
    set code [catch {playback::simulate $model 10 [playback::parse_load 0.5] rise} message options]
    list $code [dict get $options -errorcode] [string match {out of range: *ahead of the lightest stored load's curve (1 fF)} $message]
} -result {1 {PLAYBACK RANGE} 1}

test playback-4.2 {the range limit: 0.1 ps ahead of the lightest curve passes, just past it fails} -body {
    # On 0.01 mA a load C below 1 fF runs ahead of the 1 fF curve by
    # 70 (1 - C) p ps at progress p; the run ends just past p = 0.9, so
    # 0.9986 fF leads by 0.088 ps at most and 0.9982 fF by 0.1 ps at p = 0.79
    set model [model_of [constant_vectors 0.01 {1 4 16}]]
    set inside [catch {playback::simulate $model 10 [playback::parse_load 0.9986] rise}]
    set past [catch {playback::simulate $model 10 [playback::parse_load 0.9982] rise} message options]
    list $inside $past [dict get $options -errorcode]
} -result {0 1 {PLAYBACK RANGE}}

test playback-4.3 {a near capacitor far below the lightest load behind a large resistor is out of range} -body {
    set model [model_of [constant_vectors 0.01 {1 4 16}]]
    catch {playback::simulate $model 10 [playback::parse_load pi:0.1,5,10] fall} message options
    dict get $options -errorcode
} -result {PLAYBACK RANGE}

# Receiver slew

test playback-5.1 {a receiver pin slew outside its receiver table fails} -body {
    set model [model_of [constant_vectors 0.01 {1 4 16}] {0.4 0.6}]
    dict set model receiver tables rise c1 index_1 {5 20 100}
    dict set model receiver tables rise c2 index_1 {5 20 100}
    playback::simulate $model 10 [playback::parse_load 2] rise
} -returnCodes error -match regexp -result {^the receiver pin's slew 1(39\.99[0-9]|40\.00[0-9]) ps lies outside its receiver_capacitance index 5 to 100 ps$}

test playback-5.2 {a receiver pin slew that does not settle within the pass limit fails} -setup {
    set saved $playback::pass_limit
    set playback::pass_limit 1
} -body {
    # C1 of 0.4 fF at 5 ps and 2.4 fF at 400 ps moves the slew on each pass
    set model [model_of [constant_vectors 0.01 {1 4 16}] {0.4 0.6}]
    dict set model receiver tables rise c1 values {{0.4 0.4 2.4}}
    playback::simulate $model 10 [playback::parse_load 2] rise
} -cleanup {
    set playback::pass_limit $saved
} -returnCodes error -match glob -result {the receiver pin's slew did not settle within 1 passes*}

# Numerical kernels

test playback-6.1 {the tridiagonal solver against a hand solution, and a singular system} -body {
    # [2 -1 0; -1 2 -1; 0 -1 2] x = [1 0 1] gives x = [1 1 1]
    list [lmap x [numeric::tridiagonal {2 2 2} {-1 -1 0} {1 0 1}] {format %.12f $x}] \
        [catch {numeric::tridiagonal {1 1} {-1 0} {1 1}} message] $message
} -result {{1.000000000000 1.000000000000 1.000000000000} 1 {tridiagonal system is singular at row 1}}

test playback-6.4 {the dense solver against a hand solution that needs a row exchange, a singular system and a garbled one} -body {
    # [0 1 1; 1 1 0; 1 0 2] x = [2 2 3] gives x = [1 1 1]
    list [lmap x [numeric::solve {{0 1 1} {1 1 0} {1 0 2}} {2 2 3}] {format %.12f $x}] \
        [catch {numeric::solve {{1 2} {2 4}} {1 2}} message] $message \
        [catch {numeric::solve {{1 2} {3}} {1 2}} message] $message \
        [catch {numeric::solve {} {}} message] $message
} -result {{1.000000000000 1.000000000000 1.000000000000} 1 {dense system is singular at column 1} 1 {dense system row of 1 values for 2 unknowns} 1 {dense system of 0 rows and 0 right-hand sides}}

test playback-6.2 {the monotone cubic meets its knots, stays within monotone data and fails outside} -body {
    set xs {0 1 2 4}
    set ys {0 0.1 1.0 1.1}
    set inside 1
    set previous -1
    for {set x 0.0} {$x <= 4.0} {set x [expr {$x + 0.05}]} {
        set y [numeric::pchip $xs $ys $x]
        if {$y < $previous - 1e-12 || $y < 0 || $y > 1.1} {
            set inside 0
        }
        set previous $y
    }
    list [lmap x $xs {format %.6f [numeric::pchip $xs $ys $x]}] $inside \
        [catch {numeric::pchip $xs $ys 4.01} message] $message \
        [catch {numeric::pchip {0 1 1} {0 1 2} 0.5} message] $message
} -result {{0.000000 0.100000 1.000000 1.100000} 1 1 {monotone cubic evaluated at 4.01 outside 0 to 4} 1 {monotone cubic abscissae 1 and 1 do not increase}}

test playback-6.5 {linear interpolation inside, on a knot and at both ends; just outside either end, mismatched lists or a single point fail} -body {
    set xs {0 10 30}
    set ys {1.0 2.0 -2.0}
    list [lmap x {0 5 10 20 30} {format %.6f [numeric::linear $xs $ys $x]}] \
        [catch {numeric::linear $xs $ys -0.001} message] $message \
        [catch {numeric::linear $xs $ys 30.001} message] $message \
        [catch {numeric::linear $xs {1.0 2.0} 5} message] $message \
        [catch {numeric::linear {0} {1.0} 0} message] $message
} -result {{1.000000 1.500000 2.000000 0.000000 -2.000000} 1 {linear interpolation at -0.001 lies outside 0 to 30} 1 {linear interpolation at 30.001 lies outside 0 to 30} 1 {linear interpolation needs two or more matching points} 1 {linear interpolation needs two or more matching points}}

test playback-6.3 {the first passage of a ramp of current solves its charge exactly} -body {
    # 0.01 mA/ps from 0: charge 0.005 t^2, so 0.5 fC at 10 ps with 0.1 mA
    set curve [playback::curve 1.0 {0 20} {0 0.2} 1.0]
    lmap value [playback::first_passage $curve 0.5 1.0] {format %.9f $value}
} -result {10.000000000 0.100000000}

# The written library and the command line

set scratch [file join $repo build tests playback]
file delete -force $scratch
file mkdir $scratch

# A copy of constant.lib with one change made by string map
proc changed_library {name mapping} {
    global constant_lib scratch
    set handle [open $constant_lib]
    set text [read $handle]
    close $handle
    set changed [string map $mapping $text]
    if {$changed eq $text} {
        error "the change to $name found nothing to change"
    }
    set path [file join $scratch $name.lib]
    set handle [open $path w]
    puts -nonewline $handle $changed
    close $handle
    return $path
}

proc allcorner {args} {
    global repo
    set status [catch {exec [info nameofexecutable] [file join $repo bin allcorner] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $code $output
}

test playback-7.1 {the hand-check library read through the written form gives the hand figures} -body {
    set results {}
    foreach edge {rise fall} {
        set result [playback::run $constant_lib DFFHQNx1_ASAP7_75t_R 10 [playback::parse_load 2] $edge {DFFHQNx1_ASAP7_75t_R D}]
        lappend results [within [dict get $result delay] 79.5 0.005] [within [dict get $result slew] 140.0 0.005] \
            [expr {[dict get $result cpu] >= 0}]
    }
    set results
} -result {ok ok 1 ok ok 1}

test playback-7.2 {the command line prints one line of delay and slews} -body {
    allcorner playback $constant_lib DFFHQNx1_ASAP7_75t_R 20 line:1,2,1 -edge fall
} -result {0 {delay_ps=58.500 slew_ps=112.000 driver_slew_ps=112.000}}

test playback-7.3 {bad input is an error with exit status 1} -body {
    set no_vectors [changed_library no_vectors {output_current_rise output_rise output_current_fall output_fall}]
    set results {}
    foreach {arguments pattern} [list \
            [list $constant_lib DFFHQNx1_ASAP7_75t_L 10 2 -edge rise] {no cell DFFHQNx1_ASAP7_75t_L in the library *} \
            [list $no_vectors DFFHQNx1_ASAP7_75t_R 10 2 -edge rise] {cell DFFHQNx1_ASAP7_75t_R in *no_vectors.lib has no output current vectors} \
            [list $constant_lib DFFHQNx1_ASAP7_75t_R 10 pi:2,1 -edge rise] {load 'pi:2,1' is garbled: *} \
            [list $constant_lib DFFHQNx1_ASAP7_75t_R 10 0.5 -edge rise] {out of range: *ahead of the lightest stored load's curve (1 fF)} \
            [list $constant_lib DFFHQNx1_ASAP7_75t_R 10 2 -edge rise -receiver D] {receiver 'D' is not CELL/PIN} \
            [list $constant_lib DFFHQNx1_ASAP7_75t_R 10 2 -edge up] {edge 'up' is not rise or fall} \
            [list $constant_lib DFFHQNx1_ASAP7_75t_R 400 2 -edge rise] {input slew 400 ps lies outside the vectors' slews 10 to 20 ps} \
            [list [file join $scratch nokit.lib] DFFHQNx1_ASAP7_75t_R 10 2 -edge rise] {kit: Liberty file *nokit.lib does not exist}] {
        lassign [allcorner playback {*}$arguments] code output
        lappend results [list $code [string match "allcorner: playback: $pattern" $output]]
    }
    set results
} -result [lrepeat 8 {1 1}]

test playback-7.4 {a missing vector and a garbled vector fail} -body {
    set missing [changed_library missing_vector [list \
        {          vector (ccs_current) { reference_time : 10; index_1 ("20"); index_2 ("4"); index_3 ("0, 1, 280.50, 280.51"); values ("0, 0.01, 0.01, 0"); }} {}]]
    set garbled [changed_library garbled_vector {{values ("0, 0.01, 0.01, 0"); } {values ("0, 0.01, 0.0.1, 0"); }}]
    list [catch {playback::run $missing DFFHQNx1_ASAP7_75t_R 10 [playback::parse_load 2] rise} message] \
        [string match {*has no vector at slew 20.0 and load 4.0, which other slews have} $message] \
        [catch {playback::run $garbled DFFHQNx1_ASAP7_75t_R 10 [playback::parse_load 2] rise} message] \
        [string match {*holds '0.0.1', which is not a number} $message]
} -result {1 1 1 1}

# Driver capacitance

test playback-8.1 {a lumped load equal to a stored load replays its own curve whatever the driver capacitance: 0 and 2 fF agree within 1e-3 ps on both edges} -body {
    set behind [changed_library behind_2 {
        {allcorner_driver_capacitance_rise : 0;} {allcorner_driver_capacitance_rise : 2;}
        {allcorner_driver_capacitance_fall : 0;} {allcorner_driver_capacitance_fall : 2;}}]
    set results {}
    foreach edge {rise fall} {
        set bare [playback::run $constant_lib DFFHQNx1_ASAP7_75t_R 10 [playback::parse_load 4] $edge]
        set loaded [playback::run $behind DFFHQNx1_ASAP7_75t_R 10 [playback::parse_load 4] $edge]
        foreach key {delay slew driver_slew} {
            lappend results [within [dict get $loaded $key] [dict get $bare $key] 1e-3]
        }
    }
    set results
} -result [lrepeat 6 ok]

test playback-8.2 {the reported current is the current into the net: behind 2 fF the source gives 0.015 mA into 4 fF, and the net takes the stored 0.01 mA from 10 to 90 %, on both edges} -body {
    set behind [changed_library behind_2 {
        {allcorner_driver_capacitance_rise : 0;} {allcorner_driver_capacitance_rise : 2;}
        {allcorner_driver_capacitance_fall : 0;} {allcorner_driver_capacitance_fall : 2;}}]
    set results {}
    foreach edge {rise fall} sign {1 -1} {
        set result [playback::run $behind DFFHQNx1_ASAP7_75t_R 10 [playback::parse_load 4] $edge]
        # A straight ramp passes 10 % half a slew before 50 %
        set from [expr {[dict get $result delay] - 0.5 * [dict get $result slew]}]
        set worst 0.0
        set count 0
        foreach t [lindex [dict get $result current] 0] current [lindex [dict get $result current] 1] {
            if {$t >= $from} {
                set worst [expr {max($worst, abs($current - $sign * 0.01))}]
                incr count
            }
        }
        lappend results [expr {$count > 100}] [expr {$worst <= 1e-6}]
    }
    set results
} -result {1 1 1 1}

test playback-8.3 {a library without either edge's driver capacitance, or with a garbled or negative one, fails naming the attribute; 0 fF passes} -body {
    set results {}
    foreach {name mapping} {
        no_rise {{        allcorner_driver_capacitance_rise : 0;
} {}}
        no_fall {{        allcorner_driver_capacitance_fall : 0;
} {}}
        garbled {{allcorner_driver_capacitance_fall : 0;} {allcorner_driver_capacitance_fall : abc;}}
        negative {{allcorner_driver_capacitance_rise : 0;} {allcorner_driver_capacitance_rise : -1;}}
        just_negative {{allcorner_driver_capacitance_rise : 0;} {allcorner_driver_capacitance_rise : -0.0001;}}
    } {
        set path [changed_library $name $mapping]
        catch {playback::model $path DFFHQNx1_ASAP7_75t_R} message
        lappend results [string map [list $path LIB] $message]
    }
    lappend results [dict get [playback::model $constant_lib DFFHQNx1_ASAP7_75t_R] driver_capacitance]
} -result {{kit: attribute allcorner_driver_capacitance_rise is missing from the timing group of pin QN of DFFHQNx1_ASAP7_75t_R with vectors in LIB} {kit: attribute allcorner_driver_capacitance_fall is missing from the timing group of pin QN of DFFHQNx1_ASAP7_75t_R with vectors in LIB} {allcorner_driver_capacitance_fall of DFFHQNx1_ASAP7_75t_R in LIB is 'abc', not a capacitance of 0 fF or more} {allcorner_driver_capacitance_rise of DFFHQNx1_ASAP7_75t_R in LIB is '-1', not a capacitance of 0 fF or more} {allcorner_driver_capacitance_rise of DFFHQNx1_ASAP7_75t_R in LIB is '-0.0001', not a capacitance of 0 fF or more} {rise 0.0 fall 0.0}}

test playback-8.4 {behind C each curve gains 1 + C / C_k, and both lookups take the gain; 0 fF leaves the curves, a negative or garbled capacitance fails} -body {
    set curves [lmap load {1 4 16} {
        playback::curve $load [list 0.0 1.0 [expr {0.5 + $load * 70.0}] [expr {0.51 + $load * 70.0}]] {0.0 0.01 0.01 0.0} 1.0
    }]
    # At 30 ps every curve holds 0.01 mA; the 4 fF curve passes 50 % at
    # 0.5 + 0.35 * 4 / 0.01 = 140.5 ps
    set behind [playback::behind $curves 2.0]
    list [lmap curve $behind {format %.4f [lindex $curve 5]}] \
        [expr {[playback::behind $curves 0] eq $curves}] \
        [format %.6f [playback::equal_time $behind 30.0 1.0 1.0]] \
        [format %.6f [playback::equal_time $behind 30.0 1.0 1.5]] \
        [format %.6f [playback::equal_voltage $behind 140.5 0.5 0.7 1.0]] \
        [catch {playback::behind $curves -0.0001} message] $message \
        [catch {playback::behind $curves abc} message] $message
} -result {{3.0000 1.5000 1.1250} 1 0.015000 0.013125 0.015000 1 {driver capacitance '-0.0001' is not a capacitance of 0 fF or more} 1 {driver capacitance 'abc' is not a capacitance of 0 fF or more}}

cleanupTests
