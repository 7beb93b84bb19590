# Tests for lib/timing.tcl, sta/paths.tcl and sta/read_all.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::path_gate
package require allcorner::spef
package require allcorner::timing

set committed [file join $repo liberty allcorner_ccs_tt.lib]
set cell DFFHQNx1_ASAP7_75t_R
set scratch [file join $repo build tests timing]
file delete -force $scratch
file mkdir $scratch

namespace eval timingtest {}

proc timingtest::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc timingtest::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A copy of the committed library with each pair of the map replaced once
proc timingtest::altered {name map} {
    set text [read_file $::committed]
    foreach {from to} $map {
        set at [string first $from $text]
        if {$at < 0} {
            error "'$from' is not in $::committed"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    write_file [file join $::scratch $name] $text
}

# A copy of the committed library without its setup and hold groups on D
proc timingtest::without_checks {name} {
    set lines [split [read_file $::committed] \n]
    set kept {}
    set dropping 0
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {$line eq "      timing () \{"
            && [regexp {timing_type : (setup|hold)_rising;} [join [lrange $lines $k+1 $k+2]]]} {
            set dropping 1
        }
        if {!$dropping} {
            lappend kept $line
        } elseif {$line eq "      \}"} {
            set dropping 0
        }
    }
    write_file [file join $::scratch $name] [join $kept \n]
}

# A program in place of sta, a shell script of the given body
proc timingtest::stub {name body} {
    set path [write_file [file join $::scratch $name] "#!/bin/sh\n$body\n"]
    file attributes $path -permissions 0755
    return $path
}

proc timingtest::with_program {program script} {
    set saved $timing::program
    set timing::program $program
    try {
        uplevel 1 $script
    } finally {
        set timing::program $saved
    }
}

# Cases 6 and 3 of the path case list, a pi net at 20 ps and a line at
# 56.568 ps
set entry [path_gate::cases $cell]
dict set entry cases [lmap k {5 2} {lindex [dict get $entry cases] $k}]
set design [timing::design $cell $entry]
set verilog [timingtest::write_file [file join $scratch paths.v] [dict get $design verilog]]
set spef [spef::write [file join $scratch paths.spef] [dict get $design module] \
              [spef::units $committed] [dict get $design nets]]
lassign [dict keys [dict get $design cases]] first second

# What sta/paths.tcl prints for the two cases, with made-up figures
proc timingtest::stub_text {setup} {
    set lines {}
    foreach id [dict keys [dict get $::design cases]] {
        foreach edge {rise fall} {
            lappend lines "arrival.$edge.$id = 80.5000" "driver_arrival.$edge.$id = 79.5000"
            if {$setup} {
                lappend lines "setup.$edge.$id = 15.5000" "slack.$edge.$id = 404.0000"
            }
            lappend lines "slew.$edge.$id = 60.2500" "driver_slew.$edge.$id = 59.7500"
        }
    }
    lappend lines "iopath.load = 3.0000" "iopath.rise = 67.2492" "iopath.fall = 67.4815" \
        "annotation.unannotated = 0" "annotation.partial = 0"
    dict for {id case} [dict get $::design cases] {
        foreach edge {rise fall} {
            lappend lines [format "elmore.%s.%s = %.6f" $edge $id \
                [spef::elmore [dict get $case net_model] [dict get $::caps $edge]]]
        }
    }
    return [join $lines \n]\n
}
set caps [timing::data_pin_caps $committed $design]
set good_output [timingtest::stub_text 1]

proc timingtest::collect {text {setup 1}} {
    lassign [timing::parse_output $text] figures reports
    timing::collect $figures $reports $::design $setup $::caps
}

proc timingtest::message {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "passed: $message"
    }
    return $message
}

# The design

test timing-1.1 {pins of the flop come from its kit skeleton; a falling-edge flop is refused} -body {
    list [timing::roles $cell] [catch {timing::roles DFFLQNx2_ASAP7_75t_R} message] $message
} -result {{clock CLK data D output QN} 1 {DFFLQNx2_ASAP7_75t_R captures on the falling clock edge, and a timed path takes a rising-edge flop}}

test timing-1.2 {one clock port per slew in order of first use, and a flop pair per case} -body {
    set cases [dict get [path_gate::cases $cell] cases]
    set three [timing::design $cell [dict create capture_load 3.0 \
        cases [lmap k {5 10 7} {lindex $cases $k}]]]
    set lines [split [dict get $three verilog] \n]
    list [dict get $three clocks] [lindex $lines 0] \
        [lsearch -all -inline $lines "*_3 *"] \
        [lindex [dict get $three nets] 1] \
        [dict get $three cases path_s20_line_1.0_10_10]
} -result {{clk_1 20 clk_2 160} {module paths (d, clk_1, clk_2, q_1, q_2, q_3);} {{  DFFHQNx1_ASAP7_75t_R launch_3 (.CLK(clk_1), .D(d), .QN(n_3));} {  DFFHQNx1_ASAP7_75t_R capture_3 (.CLK(clk_1), .D(n_3), .QN(q_3));}} {name n_2 net {kind pi cnear 2.0 r 0.3 cfar 2.5} driver {launch_2 QN} receiver {capture_2 D}} {launch launch_3 capture capture_3 net n_3 clock clk_1 slew 20 net_model {kind line r 1.0 c 10 sections 10} q q_3}}

test timing-1.3 {case ids are those of the path case list, in its order} -body {
    list [dict keys [dict get $design cases]] [dict get $design capture_load]
} -result {{path_s20_pi_2.0_0.3_2.5 path_s56.568_line_1.0_10_10} 3.0}

test timing-1.4 {a cell of no kit flavour fails} -body {
    timing::design DFFHQNx1_nokit $entry
} -returnCodes error -result {kit: cell DFFHQNx1_nokit has no ASAP7 flavour suffix (_ASAP7_75t_R, _L or _SL)}

test timing-1.5 {a case listed twice fails} -body {
    set case [lindex [dict get $entry cases] 0]
    timing::design $cell [dict create capture_load 3.0 cases [list $case $case]]
} -returnCodes error -result {path case path_s20_pi_2.0_0.3_2.5 is listed twice}

# Reading what sta printed

test timing-2.1 {the figures of each case and edge, and the IOPATH of the first capturing flop} -body {
    set result [timingtest::collect $good_output]
    list [dict keys [dict get $result cases]] [dict get $result cases $second fall] [dict get $result iopath]
} -result {{path_s20_pi_2.0_0.3_2.5 path_s56.568_line_1.0_10_10} {arrival 80.5000 slew 60.2500 driver_slew 59.7500 driver_arrival 79.5000 setup 15.5000 slack 404.0000} {instance capture_1 slew 20 load 3.0000 rise 67.2492 fall 67.4815}}

test timing-2.2 {a Warning line fails, first or among the figures} -body {
    list [timingtest::message {timingtest::collect "Warning: paths.v line 1, module paths not found.\n$good_output"}] \
        [timingtest::message {timingtest::collect [string map {"iopath.load" "Warning 1: x\niopath.load"} $good_output]}]
} -result {{sta line 1: Warning: paths.v line 1, module paths not found.} {sta line 25: Warning 1: x}}

test timing-2.3 {an unknown line fails} -body {
    timingtest::collect [string map {"iopath.load = 3.0000" "iopath load: 3.0000"} $good_output]
} -returnCodes error -result {sta line 25 is not one we know: iopath load: 3.0000}

test timing-2.4 {a figure printed twice fails} -body {
    timingtest::collect "${good_output}iopath.rise = 67.2492\n"
} -returnCodes error -result {sta line 34: iopath.rise printed twice}

test timing-2.5 {a missing figure fails} -body {
    list [timingtest::message {timingtest::collect [string map [list "slew.fall.$second = 60.2500\n" ""] $good_output]}] \
        [timingtest::message {timingtest::collect [string map [list "iopath.fall = 67.4815\n" ""] $good_output]}]
} -result {{sta printed no 'slew.fall.path_s56.568_line_1.0_10_10 = ...' line} {sta printed no 'iopath.fall = ...' line}}

test timing-2.6 {a figure we do not expect fails} -body {
    timingtest::collect "${good_output}arrival.rise.path_s20_other = 80.5000\n"
} -returnCodes error -result {sta printed a figure we do not expect: arrival.rise.path_s20_other}

test timing-2.7 {a value that is not a number fails} -body {
    timingtest::collect [string map [list "arrival.fall.$first = 80.5000" "arrival.fall.$first = 80.5.0"] $good_output]
} -returnCodes error -result {sta line 7: arrival.fall.path_s20_pi_2.0_0.3_2.5 is '80.5.0', which is not a number}

test timing-2.8 {setup figures from a library without setup tables fail, and none from one with them fail} -body {
    list [timingtest::message {timingtest::collect $good_output 0}] \
        [timingtest::message {timingtest::collect [timingtest::stub_text 0] 1}] \
        [dict get [timingtest::collect [timingtest::stub_text 0] 0] cases $first rise]
} -result {{DFFHQNx1_ASAP7_75t_R has no setup tables on D, yet sta printed setup.rise.path_s20_pi_2.0_0.3_2.5} {sta printed no 'setup.rise.path_s20_pi_2.0_0.3_2.5 = ...' line} {arrival 80.5000 slew 60.2500 driver_slew 59.7500 driver_arrival 79.5000}}

test timing-2.9 {a load on q_1 just past 0.0001 fF from capture_load fails, above and below, and one just inside passes} -body {
    lmap load {3.00011 2.99989 3.00009 2.99991} {
        timingtest::message {dict get [timingtest::collect [string map [list "iopath.load = 3.0000" "iopath.load = $load"] $good_output]] iopath load}
    }
} -result {{sta put 3.00011 fF on q_1 instead of capture_load 3.0 fF} {sta put 2.99989 fF on q_1 instead of capture_load 3.0 fF} {passed: 3.00009} {passed: 2.99991}}

test timing-2.11 {a case net the SPEF leaves without parasitics, wholly or in part, fails} -body {
    list [timingtest::message {timingtest::collect [string map {"annotation.unannotated = 0" "annotation.unannotated = 1"} $good_output]}] \
        [timingtest::message {timingtest::collect [string map {"annotation.partial = 0" "annotation.partial = 2"} $good_output]}]
} -result {{the SPEF leaves 1 case nets without parasitics} {the SPEF leaves 2 case nets partly without parasitics}}

test timing-2.12 {an Elmore delay just past 1e-5 of ours fails, above and below, one just inside passes, and a missing one fails} -body {
    set id $second
    set ours [spef::elmore [dict get $design cases $id net_model] [dict get $caps fall]]
    set line [format "elmore.fall.%s = %.6f" $id $ours]
    set results {}
    foreach share {1.2e-5 -1.2e-5 0.8e-5 -0.8e-5 1000.0} {
        set text [string map [list $line [format "elmore.fall.%s = %.6f" $id [expr {$ours * (1 + $share)}]]] $good_output]
        lappend results [expr {[catch {timingtest::collect $text} message] ? [string range $message 0 40] : "passed"}]
    }
    lappend results [timingtest::message {timingtest::collect [string map [list "$line\n" ""] $good_output]}]
} -result {{OpenSTA holds an Elmore delay of 6.042373} {OpenSTA holds an Elmore delay of 6.042227} passed passed {OpenSTA holds an Elmore delay of 6048.342} {sta printed no 'elmore.fall.path_s56.568_line_1.0_10_10 = ...' line}}

test timing-2.14 {a prima run prints no Elmore delays, and one that does fails} -body {
    set bare [join [lsearch -all -inline -not -glob [split $good_output \n] elmore.*] \n]
    lassign [timing::parse_output $bare] figures reports
    set passed [dict exists [timing::collect $figures $reports $design 1 $caps 0] cases $first rise arrival]
    lassign [timing::parse_output $good_output] figures reports
    list $passed [catch {timing::collect $figures $reports $design 1 $caps 0} message] $message
} -result {1 1 {sta printed a figure we do not expect: elmore.rise.path_s20_pi_2.0_0.3_2.5}}

test timing-2.13 {the data pin's capacitance on each edge, read from the library} -body {
    timing::data_pin_caps $committed $design
} -result {rise 0.5428 fall 0.5423}

test timing-2.10 {a report block in a timing run fails, as does one left open} -body {
    list [timingtest::message {timingtest::collect "${good_output}report begin extra\nx\nreport end\n"}] \
        [timingtest::message {timingtest::collect "${good_output}report begin extra\nx\n"}]
} -result {{sta printed a report we do not expect: extra} {sta output ends inside report extra}}

# Running sta

test timing-3.1 {a crash of sta fails} -body {
    timingtest::with_program [timingtest::stub crash.sh {kill -SEGV $$}] {
        timing::run $committed ccs_ceff $verilog $spef $design
    }
} -returnCodes error -match glob -result {sta crashed (SIGSEGV)*}

test timing-3.2 {a time-out fails} -body {
    timingtest::with_program [timingtest::stub slow.sh {sleep 10}] {
        timing::run $committed ccs_ceff $verilog $spef $design -seconds 1
    }
} -returnCodes error -match glob -result {sta timed out after 1 s*}

test timing-3.3 {a nonzero exit fails with the last lines sta printed} -body {
    timingtest::with_program [timingtest::stub error.sh {echo "Error: paths.tcl, 12 no pin"; exit 1}] {
        timing::run $committed ccs_ceff $verilog $spef $design
    }
} -returnCodes error -result "sta exited with status 1\n  Error: paths.tcl, 12 no pin"

test timing-3.4 {a missing sta fails} -body {
    timingtest::with_program [file join $scratch no_such_sta] {
        timing::run $committed ccs_ceff $verilog $spef $design
    }
} -returnCodes error -match glob -result {sta exited with status 127*}

test timing-3.5 {a stub's output is read through a whole run, and a Warning in it fails} -body {
    set text [timingtest::write_file [file join $scratch good.txt] $good_output]
    set warned [timingtest::write_file [file join $scratch warned.txt] "Warning: clock clk_1 not found\n$good_output"]
    list [timingtest::with_program [timingtest::stub good.sh "cat '$text'"] {
        dict get [timing::run $committed ccs_ceff $verilog $spef $design] iopath
    }] [timingtest::message {
        timingtest::with_program [timingtest::stub warned.sh "cat '$warned'"] {
            timing::run $committed ccs_ceff $verilog $spef $design
        }
    }]
} -result {{instance capture_1 slew 20 load 3.0000 rise 67.2492 fall 67.4815} {sta line 1: Warning: clock clk_1 not found}}

test timing-3.6 {a run asked for an SDF that sta does not write fails} -body {
    set text [timingtest::write_file [file join $scratch good.txt] $good_output]
    timingtest::with_program [timingtest::stub good.sh "cat '$text'"] {
        timing::run $committed ccs_ceff $verilog $spef $design -sdf [file join $scratch none.sdf]
    }
} -returnCodes error -match glob -result {sta wrote no SDF to *none.sdf}

test timing-3.7 {a delay calculator we do not run, or a missing file, fails} -body {
    list [timingtest::message {timing::run $committed arnoldi $verilog $spef $design}] \
        [timingtest::message {timing::run $committed ccs_ceff $verilog [file join $scratch none.spef] $design}]
} -match glob -result {{delay calculator 'arnoldi' is not one of ccs_ceff, prima, dmp_ceff_elmore} {SPEF *none.spef does not exist}}

test timing-3.8 {a design pin the library cell does not have fails} -body {
    set text [timingtest::write_file [file join $scratch good.txt] $good_output]
    timingtest::with_program [timingtest::stub good.sh "cat '$text'"] {
        timing::run $committed ccs_ceff $verilog $spef [dict replace $design pins [dict replace [dict get $design pins] output QX]]
    }
} -returnCodes error -match glob -result {no pin QX in cell DFFHQNx1_ASAP7_75t_R in *allcorner_ccs_tt.lib}

# The real run of the two cases, under ccs_ceff with an SDF

set sdf [file join $scratch paths.sdf]
set real [timing::run $committed ccs_ceff $verilog $spef $design -sdf $sdf]

test timing-4.1 {arrivals are positive on both edges, and no earlier at D than at the launching flop's QN} -body {
    set checks {}
    dict for {id edges} [dict get $real cases] {
        foreach edge {rise fall} {
            set figures [dict get $edges $edge]
            lappend checks [expr {[dict get $figures driver_arrival] > 0
                                  && [dict get $figures arrival] >= [dict get $figures driver_arrival]
                                  && [dict get $figures slew] > 0 && [dict get $figures driver_slew] > 0}] \
                [lsort [dict keys $figures]]
        }
    }
    lsort -unique $checks
} -result {1 {arrival driver_arrival driver_slew setup slack slew}}

test timing-4.2 {the longer line arrives later on both edges} -body {
    lmap edge {rise fall} {
        expr {[dict get $real cases $second $edge arrival] > [dict get $real cases $first $edge arrival]}
    }
} -result {1 1}

test timing-4.3 {slack is the clock period less the setup time and the arrival} -body {
    set gaps {}
    dict for {id edges} [dict get $real cases] {
        foreach edge {rise fall} {
            set figures [dict get $edges $edge]
            lappend gaps [expr {abs(500 - [dict get $figures setup] - [dict get $figures arrival] - [dict get $figures slack]) < 0.0002}]
        }
    }
    set gaps
} -result {1 1 1 1}

test timing-4.4 {the IOPATH of capture_1 agrees with our lookup of the written tables} -body {
    timing::iopath_check $committed $cell $real
} -match glob -result {capture_1 IOPATH at 20 ps, 3 fF: rise table 67.249* sta 67.249*; fall table 67.481* sta 67.481*}

test timing-4.5 {a library without setup tables is timed with no setup figures and no slack} -body {
    set library [timingtest::without_checks no_checks.lib]
    set result [timing::run $library ccs_ceff $verilog $spef $design]
    list [lsort [dict keys [dict get $result cases $first rise]]] [timing::least_slack $result]
} -result {{arrival driver_arrival driver_slew slew} {}}

# The IOPATH check

set table_rise [timing::table_delay $committed $cell CLK QN rise 20 3.0]
set table_fall [timing::table_delay $committed $cell CLK QN fall 20 3.0]

proc timingtest::iopath {rise fall} {
    dict create cases {} iopath [dict create instance capture_1 slew 20 load 3.0 rise $rise fall $fall]
}

test timing-5.1 {an IOPATH just past 0.002 ps from the table fails, above and below, on either edge} -body {
    lmap {rise fall} [list [expr {$table_rise + 0.0021}] $table_fall [expr {$table_rise - 0.0021}] $table_fall \
                          $table_rise [expr {$table_fall + 0.0021}] $table_rise [expr {$table_fall - 0.0021}]] {
        timingtest::message {timing::iopath_check $committed $cell [timingtest::iopath $rise $fall]}
    }
} -match glob -result {{capture_1 rise IOPATH 67.251* ps differs from cell_rise 67.249* ps by more than 0.002 ps} {capture_1 rise IOPATH 67.247* ps differs *} {capture_1 fall IOPATH 67.483* ps differs from cell_fall 67.481* ps by more than 0.002 ps} {capture_1 fall IOPATH 67.479* ps differs *}}

test timing-5.2 {an IOPATH just inside 0.002 ps passes, above and below} -body {
    lmap offset {0.0019 -0.0019} {
        catch {timing::iopath_check $committed $cell [timingtest::iopath [expr {$table_rise + $offset}] [expr {$table_fall - $offset}]]}
    }
} -result {0 0}

test timing-5.3 {a swapped rise and fall fails, as does twice the delay} -body {
    list [timingtest::message {timing::iopath_check $committed $cell [timingtest::iopath $table_fall $table_rise]}] \
        [timingtest::message {timing::iopath_check $committed $cell [timingtest::iopath [expr {2 * $table_rise}] [expr {2 * $table_fall}]]}]
} -match glob -result {{capture_1 rise IOPATH 67.481* ps differs from cell_rise 67.249* ps*} {capture_1 rise IOPATH 134.498* ps differs*}}

test timing-5.4 {tables whose rise and fall would hide a swapped edge fail} -body {
    # cell_fall's row at 20 ps made that of cell_rise, for the loads around 3 fF
    set library [timingtest::altered equal_edges.lib {
        "52.691, 58.218, 66.941, 79.914" "53.376, 58.447, 66.68, 80.34"
    }]
    timing::iopath_check $library $cell [timingtest::iopath $table_rise $table_rise]
} -returnCodes error -result {cell_rise and cell_fall of DFFHQNx1_ASAP7_75t_R at 20 ps, 3 fF lie within 0.004 ps of each other, so a swapped edge would pass}

test timing-5.5 {cell_rise and cell_fall 0.0039 ps apart at the IOPATH's point fail, 0.0041 ps apart pass} -body {
    set rise_row {53.376, 58.447, 66.68, 80.34}
    set results {}
    foreach gap {0.0039 0.0041} {
        set row [join [lmap value [split [string map {, ""} $rise_row]] {format %.4f [expr {$value + $gap}]}] ", "]
        set library [timingtest::altered gap.lib [list "52.691, 58.218, 66.941, 79.914" $row]]
        set fall [timing::table_delay $library $cell CLK QN fall 20 3.0]
        lappend results [catch {timing::iopath_check $library $cell [timingtest::iopath $table_rise $fall]}]
    }
    set results
} -result {1 0}

# The SDF read back

set sdf_text [timingtest::read_file $sdf]

test timing-6.1 {the SDF of the real run reads back with every arc annotated and the same arrivals} -body {
    timing::sdf_check $committed $verilog $sdf $design $real
} -match glob -result {SDF annotates all 14 delay arcs and 8 check arcs; 4 arrivals within 0.00021 ps of the timed ones (largest gap 0.000* ps); capture_1 IOPATH rise 67.249* fall 67.481* ps}

test timing-6.2 {an IOPATH of a pin the cell does not have makes read_sdf warn, and the check fails} -body {
    set path [timingtest::write_file [file join $scratch garbled.sdf] \
        [regsub {(\(INSTANCE launch_2\)\s*\(DELAY\s*\(ABSOLUTE\s*\(IOPATH CLK) QN} $sdf_text {\1 QX}]]
    timing::sdf_check $committed $verilog $path $design $real
} -returnCodes error -match glob -result {sta line *: Warning*QX*}

test timing-6.3 {an SDF without one flop's IOPATH leaves an arc unannotated and fails} -body {
    set path [timingtest::write_file [file join $scratch short.sdf] \
        [regsub {(\(INSTANCE capture_2\)\s*\(DELAY\s*\(ABSOLUTE)\s*\(IOPATH[^\n]*} $sdf_text {\1}]]
    timing::sdf_check $committed $verilog $path $design $real
} -returnCodes error -result {the SDF leaves 1 of 4 cell arcs unannotated}

test timing-6.4 {an SDF whose capture_1 IOPATH is not the one timed fails} -body {
    set rise [dict get $real iopath rise]
    set path [timingtest::write_file [file join $scratch moved.sdf] \
        [string map [list "${rise}::${rise}" "[format %.4f [expr {$rise + 0.0002}]]::[format %.4f [expr {$rise + 0.0002}]]"] $sdf_text]]
    timing::sdf_check $committed $verilog $path $design $real
} -returnCodes error -match glob -result {SDF *moved.sdf gives the rise IOPATH of capture_1 as 67.2494 ps, and sta timed 67.2492 ps}

test timing-6.9 {an SDF whose capture_1 IOPATH lies within its printed rounding of the one timed passes} -body {
    set rise [dict get $real iopath rise]
    set path [timingtest::write_file [file join $scratch nudged.sdf] \
        [string map [list "${rise}::${rise}" "[format %.4f [expr {$rise + 0.0001}]]::[format %.4f [expr {$rise + 0.0001}]]"] $sdf_text]]
    string match "SDF annotates all*" [timing::sdf_check $committed $verilog $path $design $real]
} -result 1

test timing-6.10 {the largest arrival gap through the SDF is found with the gaps in either order} -body {
    set results {}
    foreach gaps {{0.0001 0.0002} {0.0002 0.0001}} {
        set read [dict create]
        set figures [dict create]
        set k 0
        foreach id [dict keys [dict get $design cases]] {
            foreach edge {rise fall} {
                dict set figures cases $id $edge arrival 100.0
                dict set read arrival.$edge.$id [expr {100.0 + ($edge eq "rise" ? [lindex $gaps $k] : 0.0)}]
            }
            incr k
        }
        lappend results [format %.4f [timing::compare_arrivals $read $figures $design 0.00021]]
    }
    set results
} -result {0.0002 0.0002}

test timing-6.5 {the time unit and digits of an SDF} -body {
    list [timing::sdf_format $sdf_text paths.sdf] \
        [timing::sdf_format [string map {"(TIMESCALE 1ps)" "(TIMESCALE 1ns)"} $sdf_text] paths.sdf] \
        [timingtest::message {timing::sdf_format [string map {"(TIMESCALE 1ps)" ""} $sdf_text] paths.sdf}] \
        [timingtest::message {timing::sdf_format [regsub {\(0\.0000::0\.0000\)} $sdf_text {(0.000::0.000)}] paths.sdf}]
} -result {{1 4} {1000 4} {SDF paths.sdf has no TIMESCALE in ps or ns} {SDF paths.sdf gives its delays with 3 or 4 decimals, where one count is read}}

test timing-6.6 {an IOPATH is read from its own instance, in either form, and a missing one fails} -body {
    set text {(CELL (CELLTYPE "X") (INSTANCE a) (DELAY (ABSOLUTE (IOPATH CLK QN (1.0::2.0) (3.0::4.0)))))
(CELL (CELLTYPE "X") (INSTANCE b) (DELAY (ABSOLUTE (IOPATH (posedge CLK) QN (0.005::0.006) (0.007::0.008)))))}
    list [timing::sdf_iopath $text t.sdf a CLK QN 1] [timing::sdf_iopath $text t.sdf b CLK QN 1000] \
        [timingtest::message {timing::sdf_iopath $text t.sdf c CLK QN 1}]
} -result {{2.0 4.0} {6.0 8.0} {SDF t.sdf holds 0 IOPATHs from CLK to QN of c instead of 1}}

test timing-6.7 {an annotation table is read by rows, and a line we do not know fails} -body {
    set table {                                                          Not
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                             4           3           1
internal net arcs                     2           2           0
----------------------------------------------------------------
                                      6           5           1}
    list [timing::annotation_rows $table table] \
        [timingtest::message {timing::annotation_rows "$table\nUnannotated Arcs" table}]
} -result {{{cell arcs} {total 4 annotated 3 missing 1} {internal net arcs} {total 2 annotated 2 missing 0} total {total 6 annotated 5 missing 1}} {table holds a line we do not know: Unannotated Arcs}}

test timing-6.8 {an arrival just past the tolerance from the timed one fails, above and below, and one just inside passes} -body {
    set tolerance [timing::sdf_tolerance 1 4]
    set timed [dict get $real cases $second fall arrival]
    set read [dict create]
    dict for {id edges} [dict get $real cases] {
        foreach edge {rise fall} {
            dict set read arrival.$edge.$id [dict get $edges $edge arrival]
        }
    }
    set results [list [format %.5f $tolerance]]
    foreach offset {0.00022 -0.00022 0.0002 -0.0002} {
        lappend results [timingtest::message {
            format %.5f [timing::compare_arrivals [dict replace $read arrival.fall.$second [expr {$timed + $offset}]] $real $design $tolerance]
        }]
    }
    set results
} -match glob -result {0.00021 {path_s56.568_line_1.0_10_10 fall arrival through the SDF is * ps (0.00022 ps apart, over 0.00021)} {path_s56.568_line_1.0_10_10 fall arrival * (0.00022 ps apart, over 0.00021)} {passed: 0.00020} {passed: 0.00020}}

# Least slack and the read-back over the libraries

test timing-7.1 {the least slack is found in either order} -body {
    set one [dict create cases [dict create a {rise {slack 5.0} fall {slack 7.0}} b {rise {slack 6.0} fall {slack 4.0}}]]
    set two [dict create cases [dict create b {rise {slack 6.0} fall {slack 4.0}} a {rise {slack 5.0} fall {slack 7.0}}]]
    set three [dict create cases [dict create a {rise {slack 3.0} fall {slack 7.0}} b {rise {slack 6.0} fall {slack 4.0}}]]
    list [timing::least_slack $one] [timing::least_slack $two] [timing::least_slack $three]
} -result {{b fall 4.0} {b fall 4.0} {a rise 3.0}}

test timing-7.2 {read_all passes the committed library, says a library without setup tables times no slack, and fails a missing one} -body {
    set status [catch {exec [info nameofexecutable] [file join $repo sta read_all.tcl] -cell DFFHQNx1_ASAP7_75t_R \
                           -build [file join $scratch read_all] $committed [file join $scratch no_checks.lib] [file join $scratch nowhere.lib] 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output
} -match glob -result {1 {ok tt: 15 paths of DFFHQNx1_ASAP7_75t_R under ccs_ceff, least setup slack * ps (*, D *); SDF annotates all 105 delay arcs and 60 check arcs; 30 arrivals within 0.00021 ps *; capture_1 IOPATH at 56.568 ps, 3 fF: *
ok no_checks: 15 paths of DFFHQNx1_ASAP7_75t_R under ccs_ceff, setup slack is not timed at no_checks, whose library has no setup tables on D; SDF annotates all 105 delay arcs and 0 check arcs; *
FAIL *nowhere.lib: library *nowhere.lib does not exist}}

test timing-7.3 {read_all without a cell fails} -body {
    set status [catch {exec [info nameofexecutable] [file join $repo sta read_all.tcl] $committed 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output
} -result {1 {usage: tclsh sta/read_all.tcl -cell CELL [-build FOLDER] LIBERTY [LIBERTY ...]}}

file delete -force $scratch
cleanupTests
