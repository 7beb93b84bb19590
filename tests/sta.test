# Tests for sta/check.tcl and synth/check.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $repo sta check.tcl]
source [file join $repo synth check.tcl]

set committed [file join $repo liberty allcorner_ccs_tt.lib]
set rising DFFHQNx1_ASAP7_75t_R
set falling DFFLQNx2_ASAP7_75t_R

# DFFHQNx1_ASAP7_75t_R and a copy of it renamed DFFLQNx2_ASAP7_75t_R and
# clocked on the falling edge, without setup_falling fall_constraint and
# hold_falling rise_constraint. The copy's numbers are DFFHQNx1's, so its
# tests check the logic of sta/check.tcl and synth/check.tcl on a
# falling-edge flop, not a model of DFFLQNx2.
set falling_case [file join $repo tests cases sta_falling_edge.lib]
set scratch [file join $repo build tests sta]
file delete -force $scratch
file mkdir $scratch

namespace eval statest {}

proc statest::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc statest::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A copy of the committed library with the first match of pattern replaced
proc statest::altered {name pattern replacement} {
    set text [read_file $::committed]
    if {![regsub -line $pattern $text $replacement text]} {
        error "pattern $pattern is not in $::committed"
    }
    write_file [file join $::scratch $name] $text
}

# A copy of a library without the setup or hold groups on D, or both
proc statest::without_checks {source name {checks {setup hold}}} {
    set lines [split [read_file $source] \n]
    set kept {}
    set skipping 0
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {$line eq "      timing () \{"
            && [regexp {timing_type : (\w+)_(?:rising|falling);} [join [lrange $lines $k+1 $k+2]] -> check]
            && $check in $checks} {
            set skipping 1
        }
        if {!$skipping} {
            lappend kept $line
        } elseif {$line eq "      \}"} {
            set skipping 0
        }
    }
    write_file [file join $::scratch $name] [join $kept \n]
}

# Exit status and printed lines of one check
proc statest::run {check args} {
    set status [catch {exec [info nameofexecutable] [file join $::repo $check check.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output
}

# First values row cut in half, so its string never closes
set garbled [statest::altered garbled.lib {^(\s*"[-0-9.e]+, [-0-9.e]+)[^\n]*$} {\1}]

# OpenSTA warns about an operating condition that does not exist
set warned [statest::altered warned.lib {default_operating_conditions : \S+;} {default_operating_conditions : missing_conditions;}]

set constraint_case [file join $repo tests cases sta_constraint.lib]
set no_checks [statest::without_checks $constraint_case no_checks.lib]

set good_output {clock_slew = 20
output_load = 5.76
report begin lib lumped rise
     Cap     Slew    Delay     Time   Description
   5.760   62.204   80.340   80.340 ^ flop/QN (DFFHQNx1_ASAP7_75t_R)
report end
lib.lumped_rise = 80.3400
ccs_failures = 0
}

test sta-1.1 {the committed library passes, with CCS close to NLDM on both edges and sta's setup and hold on the tables} -body {
    statest::run sta -cells $rising $committed
} -match glob -result {0 {ok allcorner_ccs_tt DFFHQNx1_ASAP7_75t_R at rising CLK 20 ps, 5.76 fF: rise NLDM * lumped * CCS * (*%); fall NLDM * lumped * CCS * (*%)
ok allcorner_ccs_tt DFFHQNx1_ASAP7_75t_R at D 30 ps, rising CLK 20 ps: setup_rising rise table * sta *; setup_rising fall table * sta *; hold_rising rise table * sta *; hold_rising fall table * sta *}}

test sta-1.2 {a missing library fails} -body {
    statest::run sta -cells $rising [file join $scratch nowhere.lib]
} -match glob -result {1 {FAIL *nowhere.lib DFFHQNx1_ASAP7_75t_R: library *nowhere.lib does not exist}}

test sta-1.3 {a garbled library fails} -body {
    statest::run sta -cells $rising $garbled
} -match glob -result {1 {FAIL *garbled.lib DFFHQNx1_ASAP7_75t_R: kit: syntax error in *garbled.lib line *: quoted string is not closed}}

test sta-1.4 {a library OpenSTA warns about fails} -body {
    statest::run sta -cells $rising $warned
} -match glob -result {1 {FAIL *warned.lib DFFHQNx1_ASAP7_75t_R: sta line *: Warning *missing_conditions not found*}}

test sta-1.5 {no library or no cells named fails} -body {
    list [statest::run sta -cells $rising] [statest::run sta $committed] [statest::run sta -cells "" $committed]
} -result [lrepeat 3 {1 {usage: tclsh sta/check.tcl -cells "CELL [CELL ...]" LIBERTY [LIBERTY ...]}}]

test sta-1.6 {a cell the library does not hold fails, and the other cell is still checked} -body {
    statest::run sta -cells [list DFFHQNx3_ASAP7_75t_R $rising] $committed
} -match glob -result {1 {FAIL *allcorner_ccs_tt.lib DFFHQNx3_ASAP7_75t_R: *allcorner_ccs_tt.lib holds no cell DFFHQNx3_ASAP7_75t_R
ok allcorner_ccs_tt DFFHQNx1_ASAP7_75t_R at rising CLK 20 ps, 5.76 fF: *
ok allcorner_ccs_tt DFFHQNx1_ASAP7_75t_R at D 30 ps, rising CLK 20 ps: *}}

test sta-2.1 {figures and reports are read} -body {
    lassign [sta_check::parse_output $good_output] figures reports
    list $figures [dict keys $reports]
} -result {{clock_slew 20 output_load 5.76 lib.lumped_rise 80.3400 ccs_failures 0} {{lib lumped rise}}}

test sta-2.2 {a value that is not a number fails} -body {
    sta_check::parse_output [string map {80.3400 80.34x0} $good_output]
} -returnCodes error -result {sta line 7: lib.lumped_rise is '80.34x0', which is not a number}

test sta-2.3 {an unknown line fails} -body {
    sta_check::parse_output [string map {"ccs_failures = 0" "ccs failures: 0"} $good_output]
} -returnCodes error -result {sta line 8 is not one we know: ccs failures: 0}

test sta-2.4 {a warning inside a report fails} -body {
    sta_check::parse_output [string map {"report end" "Warning 1: something\nreport end"} $good_output]
} -returnCodes error -result {sta line 6: Warning 1: something}

test sta-2.5 {a report that does not end fails} -body {
    sta_check::parse_output [string map {"report end" ""} $good_output]
} -returnCodes error -result {sta output ends inside report lib lumped rise}

test sta-2.6 {a figure printed twice fails} -body {
    sta_check::parse_output "$good_output\nclock_slew = 40"
} -returnCodes error -result {sta line 10: clock_slew printed twice}

test sta-3.1 {NLDM lookup on the grid and between its points} -body {
    list [sta_check::nldm_delay $committed $rising rise 20 5.76] \
        [format %.4f [sta_check::nldm_delay $committed $rising fall 15 5.76]]
} -result {80.34 78.4075}

test sta-3.2 {NLDM lookup outside the table fails} -body {
    sta_check::nldm_delay $committed $rising rise 20 100
} -returnCodes error -match glob -result {100.0 lies outside index_2 of cell_rise *}

# Setup and hold
#
# Figures by hand at D 30 ps, CLK 20 ps of tests/cases/sta_constraint.lib,
# two thirds of the way from D 10 to 40 ps and three sevenths from CLK 5 to
# 40 ps.
set case_figures {clock_slew 20 data_slew 30 case.setup_checks 2 case.setup_rise 13.4286
    case.setup_fall 26.8571 case.hold_checks 2 case.hold_rise -2.5238 case.hold_fall 51.5714}

test sta-4.1 {sta times setup rise and hold fall of a hand-written library off its grid} -body {
    lassign [sta_check::parse_output [sta_check::run_sta $constraint_case $rising 5.76]] figures
    list [dict get $figures sta_constraint.setup_rise] [dict get $figures sta_constraint.hold_fall] \
        [sta_check::check_constraints $constraint_case $rising sta_constraint $figures]
} -result {13.4286 51.5714 {sta_constraint DFFHQNx1_ASAP7_75t_R at D 30 ps, rising CLK 20 ps: setup_rising rise table 13.429 sta 13.4286; setup_rising fall table 26.857 sta 26.8571; hold_rising rise table -2.524 sta -2.5238; hold_rising fall table 51.571 sta 51.5714}}

test sta-4.2 {our reading of the hand-written tables off the grid} -body {
    lmap {check edge} {setup rise setup fall hold rise hold fall} {
        format %.4f [sta_check::constraint_time $constraint_case $rising ${check}_rising $edge 30 20]
    }
} -result {13.4286 26.8571 -2.5238 51.5714}

test sta-4.3 {a template with CLK's slew first reads the same} -body {
    set text [string map {
        "variable_1 : constrained_pin_transition" "variable_1 : related_pin_transition"
        "variable_2 : related_pin_transition" "variable_2 : constrained_pin_transition"
        {index_1 ("10, 40, 160")} {index_1 ("5, 40, 320")}
        {index_2 ("5, 40, 320")} {index_2 ("10, 40, 160")}
        {"11, 12, 13", "14, 15, 16", "17, 18, 19"} {"11, 14, 17", "12, 15, 18", "13, 16, 19"}
        {"22, 24, 26", "28, 30, 32", "34, 36, 38"} {"22, 28, 34", "24, 30, 36", "26, 32, 38"}
        {"-1, -3, -5", "-2, -4, -6", "-7, -8, -9"} {"-1, -2, -7", "-3, -4, -8", "-5, -6, -9"}
        {"41, 43, 47", "53, 61, 67", "71, 73, 79"} {"41, 53, 71", "43, 61, 73", "47, 67, 79"}
    } [statest::read_file $constraint_case]]
    set path [statest::write_file [file join $scratch clock_first.lib] $text]
    lmap {check edge} {setup rise setup fall hold rise hold fall} {
        format %.4f [sta_check::constraint_time $path $rising ${check}_rising $edge 30 20]
    }
} -result {13.4286 26.8571 -2.5238 51.5714}

test sta-4.4 {a template with a variable we do not read fails} -body {
    set path [statest::write_file [file join $scratch load_variable.lib] [string map \
        {"variable_2 : related_pin_transition" "variable_2 : total_output_net_capacitance"} \
        [statest::read_file $constraint_case]]]
    sta_check::constraint_time $path $rising setup_rising rise 30 20
} -returnCodes error -match glob -result {*load_variable.lib (template constraint_3x3_160_320) has variables constrained_pin_transition, total_output_net_capacitance, but the point gives *}

test sta-4.5 {a setup time just inside the tolerance passes, above and below the table} -body {
    lmap value {13.4290 13.4282} {
        catch {sta_check::check_constraints $constraint_case $rising case [dict replace $case_figures case.setup_rise $value]}
    }
} -result {0 0}

test sta-4.6 {a setup time just past the tolerance fails, above and below the table} -body {
    lmap value {13.4291 13.4280} {
        catch {sta_check::check_constraints $constraint_case $rising case [dict replace $case_figures case.setup_rise $value]} message
        set message
    }
} -result {{D rise setup time 13.4291 ps differs from the table 13.4286 ps by more than 0.0005 ps} {D rise setup time 13.4280 ps differs from the table 13.4286 ps by more than 0.0005 ps}}

test sta-4.7 {a hold time on the other edge's table fails} -body {
    sta_check::check_constraints $constraint_case $rising case [dict replace $case_figures case.hold_fall -2.5238]
} -returnCodes error -result {D fall hold time -2.5238 ps differs from the table 51.5714 ps by more than 0.0005 ps}

test sta-4.8 {a missing setup or hold figure fails} -body {
    list [catch {sta_check::check_constraints $constraint_case $rising case [dict remove $case_figures case.hold_fall]} message] $message \
        [catch {sta_check::check_constraints $constraint_case $rising case [dict remove $case_figures case.setup_checks]} message] $message
} -result {1 {sta printed no 'case.hold_fall = ...' line} 1 {sta printed no 'case.setup_checks = ...' line}}

test sta-4.9 {a library with tables for which sta times one check or none fails} -body {
    list [catch {sta_check::check_constraints $constraint_case $rising case [dict replace $case_figures case.hold_checks 1]} message] $message \
        [catch {sta_check::check_constraints $constraint_case $rising case {clock_slew 20 data_slew 30 case.setup_checks 0 case.hold_checks 0}} message] $message
} -result {1 {sta found 1 hold checks at flop/D, for the 2 hold_rising tables on D of DFFHQNx1_ASAP7_75t_R} 1 {sta found 0 setup checks at flop/D, for the 2 setup_rising tables on D of DFFHQNx1_ASAP7_75t_R}}

test sta-4.10 {a garbled setup figure fails} -body {
    sta_check::parse_output "$good_output\nlib.setup_checks = 2\nlib.setup_rise = 13.42.86"
} -returnCodes error -result {sta line 11: lib.setup_rise is '13.42.86', which is not a number}

test sta-4.11 {a library without setup or hold tables says so} -body {
    sta_check::check_constraints $no_checks $rising case {clock_slew 20 data_slew 30 case.setup_checks 0 case.hold_checks 0}
} -result {case carries no setup_rising or hold_rising tables on D of DFFHQNx1_ASAP7_75t_R, and sta times no check at flop/D}

test sta-4.12 {a library without setup or hold tables for which sta gives a figure fails} -body {
    list [catch {sta_check::check_constraints $no_checks $rising case $case_figures} message] $message \
        [catch {sta_check::check_constraints $no_checks $rising case {clock_slew 20 data_slew 30 case.setup_checks 0 case.hold_checks 1}} message] $message
} -result {1 {DFFHQNx1_ASAP7_75t_R has no setup_rising tables on D, yet sta printed case.setup_rise} 1 {DFFHQNx1_ASAP7_75t_R has no hold_rising tables on D, yet sta found 1 hold checks at flop/D}}

test sta-4.13 {a library with setup tables only names the missing hold tables} -body {
    set path [statest::without_checks $constraint_case setup_only.lib hold]
    sta_check::check_constraints $path $rising case [dict replace [dict remove $case_figures case.hold_rise case.hold_fall] case.hold_checks 0]
} -result {case DFFHQNx1_ASAP7_75t_R at D 30 ps, rising CLK 20 ps: setup_rising rise table 13.429 sta 13.4286; setup_rising fall table 26.857 sta 26.8571; no hold_rising tables on D}

test sta-4.14 {the committed library without setup and hold tables passes and says so} -body {
    statest::run sta -cells $rising [statest::without_checks $committed no_tables.lib]
} -match glob -result {0 {ok no_tables DFFHQNx1_ASAP7_75t_R at rising CLK 20 ps, 5.76 fF: rise NLDM * lumped * CCS * (*%); fall NLDM * lumped * CCS * (*%)
ok no_tables carries no setup_rising or hold_rising tables on D of DFFHQNx1_ASAP7_75t_R, and sta times no check at flop/D}}

# Falling-edge flop
#
# Figures of DFFLQNx2 at D 30 ps and the falling CLK's 40 ps, halfway
# between the table points of D 20 and 40 ps.

set falling_figures {clock_slew 40 data_slew 30 case.setup_checks 1 case.setup_rise 8.0500
    case.hold_checks 1 case.hold_fall 17.0000}

test sta-5.1 {a library with a rising-edge and a falling-edge flop passes, the falling one read at the falling CLK with the tables it carries} -body {
    statest::run sta -cells [list $rising $falling] $falling_case
} -match glob -result {0 {ok sta_falling_edge DFFHQNx1_ASAP7_75t_R at rising CLK 20 ps, 5.76 fF: rise NLDM 80.340 lumped 80.340 CCS * (*%); fall NLDM 79.914 lumped 79.914 CCS * (*%)
ok sta_falling_edge DFFHQNx1_ASAP7_75t_R at D 30 ps, rising CLK 20 ps: setup_rising rise table * sta *; setup_rising fall table * sta *; hold_rising rise table * sta *; hold_rising fall table * sta *
ok sta_falling_edge DFFLQNx2_ASAP7_75t_R at falling CLK 40 ps, 5.76 fF: rise NLDM 85.987 lumped 85.987 CCS * (*%); fall NLDM 85.657 lumped 85.657 CCS * (*%)
ok sta_falling_edge DFFLQNx2_ASAP7_75t_R at D 30 ps, falling CLK 40 ps: setup_falling rise table 8.050 sta 8.0500; hold_falling fall table 17.000 sta 17.0000; no setup_falling fall_constraint on D; no hold_falling rise_constraint on D}}

test sta-5.2 {the falling-edge flop without setup and hold tables passes and says so} -body {
    statest::run sta -cells $falling [statest::without_checks $falling_case falling_no_tables.lib]
} -match glob -result {0 {ok falling_no_tables DFFLQNx2_ASAP7_75t_R at falling CLK 40 ps, 5.76 fF: rise NLDM 85.987 *
ok falling_no_tables carries no setup_falling or hold_falling tables on D of DFFLQNx2_ASAP7_75t_R, and sta times no check at flop/D}}

test sta-5.3 {the clock edge of each cell, from its ff group and its CLK to QN arc} -body {
    list [sta_check::clock_edge $falling_case $rising] [sta_check::clock_edge $falling_case $falling]
} -result {rising falling}

test sta-5.4 {a CLK to QN arc on the other edge than the ff group fails} -body {
    set path [statest::write_file [file join $scratch clocked_rising.lib] \
                  [string map {{clocked_on : "!CLK";} {clocked_on : "CLK";}} [statest::read_file $falling_case]]]
    sta_check::clock_edge $path $falling
} -returnCodes error -match glob -result {*clocked_rising.lib: the CLK to QN arc of DFFLQNx2_ASAP7_75t_R is falling_edge, but its ff group is clocked on CLK}

test sta-5.5 {a check sta reports for a table the falling-edge flop does not carry fails} -body {
    list [catch {sta_check::check_constraints $falling_case $falling case [dict replace $falling_figures case.setup_fall 3.1000]} message] $message \
        [catch {sta_check::check_constraints $falling_case $falling case [dict replace $falling_figures case.hold_checks 2]} message] $message
} -result {1 {DFFLQNx2_ASAP7_75t_R has no setup_falling fall_constraint on D, yet sta printed case.setup_fall} 1 {sta found 2 hold checks at flop/D, for the 1 hold_falling tables on D of DFFLQNx2_ASAP7_75t_R}}

test sta-5.6 {the falling-edge flop's checks looked up at the rising CLK's slew miss sta's figures} -body {
    sta_check::check_constraints $falling_case $falling case [dict replace $falling_figures clock_slew 20]
} -returnCodes error -result {D rise setup time 8.0500 ps differs from the table 11.4500 ps by more than 0.0005 ps}

test sta-5.7 {sta told the wrong clock edge of the falling-edge flop fails} -body {
    set environment [dict create CCS_ARC_LIBS [list $falling_case] CCS_ARC_VERILOG [sta_check::write_design $falling] \
                         CCS_ARC_CLOCK_EDGE rising CCS_ARC_LOAD 5.76]
    timing::run_sta $environment 60 [file join $repo sta ccs_arc.tcl]
} -returnCodes error -match glob -result {sta exited with status 1*the rise path to qn is not launched by the rise edge of clk*}

# The CCS delay is held to the NLDM table at a load with its own vector;
# DFFLQNx2's vectors of 1.44 to 92.16 fF have none at 5.76 fF
test sta-5.10 {the CCS check's load is the stored vector load nearest 5.76 fF, the lighter on a tie; a cell without vectors fails} -body {
    set text [statest::read_file $committed]
    foreach {name map} {
        wide {{index_2 ("5.76")} {index_2 ("11.52")}}
        tie {{index_2 ("5.76")} {index_2 ("11.52")} {index_2 ("1.44")} {index_2 ("2.88")}}
        shifted {{index_2 ("5.76")} {index_2 ("8.0")}}
        bare {output_current_rise output_current_none}
    } {
        statest::write_file [file join $scratch $name.lib] [string map $map $text]
    }
    list [sta_check::vector_load $committed $rising] \
        {*}[lmap name {wide tie shifted} {sta_check::vector_load [file join $scratch $name.lib] $rising}] \
        [catch {sta_check::vector_load [file join $scratch bare.lib] $rising} message] [file tail $message]
} -result {5.76 11.52 2.88 8.0 1 {bare.lib: the CLK to QN arc of DFFHQNx1_ASAP7_75t_R has no output_current_rise vectors}}

test sta-5.8 {the design takes the cell in its flop} -body {
    regexp -inline -line {^.* flop \(.*$} [statest::read_file [sta_check::write_design $falling]]
} -result {{  DFFLQNx2_ASAP7_75t_R flop (.CLK(clk), .D(d), .QN(qn));}}

test sta-5.9 {the clock edge and slew at flop/CLK of a report} -body {
    set report {     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
           40.000  500.000  500.000   clock clk (fall edge)
                     0.000  500.000   clock network delay (ideal)
           40.000    0.000  500.000 v flop/CLK (DFFLQNx2_ASAP7_75t_R)
   5.760   62.205   85.987  585.987 ^ flop/QN (DFFLQNx2_ASAP7_75t_R)}
    list [sta_check::report_clock $report key $falling] \
        [catch {sta_check::report_clock $report key $rising} message] $message
} -result {{falling 40.000} 1 {report_checks for key has no single flop/CLK line with its slew}}

test synth-1.1 {the committed library maps each counter onto four flops of its edge, and says when it holds no falling-edge flop} -body {
    list [statest::run synth -flop $rising -negedge $falling $committed] \
        [statest::run synth -flop $rising -negedge DFFLQNx2_ASAP7_75t_L $committed]
} -match glob -result {{0 {ok allcorner_ccs_tt counter4: * cells, *4 DFFHQNx1_ASAP7_75t_R,* in *counter4_allcorner_ccs_tt.v
ok allcorner_ccs_tt counter4_negedge: * cells, *4 DFFLQNx2_ASAP7_75t_R,* in *counter4_negedge_allcorner_ccs_tt.v}} {0 {ok allcorner_ccs_tt counter4: * cells, *4 DFFHQNx1_ASAP7_75t_R,* in *counter4_allcorner_ccs_tt.v
ok allcorner_ccs_tt holds no DFFLQNx2_ASAP7_75t_L, so counter4_negedge is not mapped}}}

test synth-1.2 {a missing library fails} -body {
    statest::run synth -flop $rising [file join $scratch nowhere.lib]
} -match glob -result {1 {FAIL *nowhere.lib: library *nowhere.lib does not exist}}

test synth-1.3 {a garbled library fails} -body {
    statest::run synth -flop $rising $garbled
} -match glob -result {1 {FAIL *garbled.lib: yosys exited with status 1*Syntax error in liberty file*}}

test synth-1.4 {a library with a falling-edge flop maps the negative-edge counter onto it} -body {
    statest::run synth -flop $rising -negedge $falling $falling_case
} -match glob -result {0 {ok sta_falling_edge counter4: * cells, *4 DFFHQNx1_ASAP7_75t_R,* in *counter4_sta_falling_edge.v
ok sta_falling_edge counter4_negedge: * cells, *4 DFFLQNx2_ASAP7_75t_R,* in *counter4_negedge_sta_falling_edge.v}}

test synth-1.5 {no flop or no library named fails} -body {
    list [statest::run synth $committed] [statest::run synth -flop $rising] [statest::run synth -negedge $falling $committed]
} -result [lrepeat 3 {1 {usage: tclsh synth/check.tcl -flop CELL [-negedge CELL] LIBERTY [LIBERTY ...]}}]

test synth-1.6 {flops given for the other edge fail} -body {
    list [catch {synth_check::check $falling_case $falling} message] $message \
        [catch {synth_check::check $falling_case $rising $rising} message] $message
} -match glob -result {1 {netlist has 0 DFFLQNx2_ASAP7_75t_R instances instead of 4} 1 {DFFHQNx1_ASAP7_75t_R in *sta_falling_edge.lib is not a falling-edge flop}}

set netlist {module counter4(clk, reset, count);
  input clk;
  output [3:0] count;
  wire _1_;
  DFFHQNx1_ASAP7_75t_R _2_ (.CLK(clk), .D(_1_), .QN(count[0]));
  DFFHQNx1_ASAP7_75t_R _3_ (.CLK(clk), .D(_1_), .QN(count[1]));
  DFFHQNx1_ASAP7_75t_R _4_ (.CLK(clk), .D(_1_), .QN(count[2]));
  DFFHQNx1_ASAP7_75t_R _5_ (.CLK(clk), .D(_1_), .QN(count[3]));
  INVx1_ASAP7_75t_R _6_ (.A(reset), .Y(_1_));
  assign x = y;
endmodule
}

test synth-2.1 {cells of a mapped netlist are counted} -body {
    set counts [synth_check::cell_counts $netlist counter4]
    synth_check::check_counts $counts $rising [list $rising $falling]
    set counts
} -result {DFFHQNx1_ASAP7_75t_R 4 INVx1_ASAP7_75t_R 1}

test synth-2.2 {a fifth flop fails} -body {
    synth_check::check_counts [synth_check::cell_counts [string map {"  INVx1" "  DFFHQNx1_ASAP7_75t_R _7_ (.CLK(clk));\n  INVx1"} $netlist] counter4] $rising
} -returnCodes error -result {netlist has 5 DFFHQNx1_ASAP7_75t_R instances instead of 4}

test synth-2.3 {an unmapped gate fails} -body {
    synth_check::check_counts [synth_check::cell_counts [string map {"INVx1_ASAP7_75t_R _6_" "\\\$_NOT_ _6_"} $netlist] counter4] $rising
} -returnCodes error -result {netlist keeps unmapped cells: $_NOT_}

test synth-2.4 {a garbled statement fails} -body {
    synth_check::cell_counts [string map {"assign x = y" "x <= y"} $netlist] counter4
} -returnCodes error -result {netlist statement is not one we know: x <= y}

test synth-2.5 {an empty netlist fails} -body {
    synth_check::cell_counts "" counter4
} -returnCodes error -result {netlist has no module counter4}

test synth-2.6 {an ERROR in the log or a log cut short fails} -body {
    list [catch {synth_check::check_log "ERROR: Syntax error\nEnd of script. hash"} message] $message \
        [catch {synth_check::check_log "5. Executing ABC pass\n"} message] $message
} -result {1 {yosys log: ERROR: Syntax error} 1 {yosys log does not reach the end of the script}}

test synth-2.7 {a flop of the library other than the one asked for fails} -body {
    set negedge [string map {DFFHQNx1_ASAP7_75t_R DFFLQNx2_ASAP7_75t_R counter4 counter4_negedge} $netlist]
    set negedge [string map {"  INVx1" "  DFFHQNx1_ASAP7_75t_R _7_ (.CLK(clk));\n  INVx1"} $negedge]
    synth_check::check_counts [synth_check::cell_counts $negedge counter4_negedge] $falling [list $rising $falling]
} -returnCodes error -result {netlist has 1 DFFHQNx1_ASAP7_75t_R instances where DFFLQNx2_ASAP7_75t_R alone should be}

file delete -force $scratch
cleanupTests
