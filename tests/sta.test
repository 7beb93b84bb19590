# Tests for sta/check.tcl and synth/check.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $repo sta check.tcl]
source [file join $repo synth check.tcl]

set committed [file join $repo liberty allcorner_ccs_tt.lib]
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
            && [regexp {timing_type : (\w+)_rising;} [join [lrange $lines $k+1 $k+2]] -> check]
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
    statest::run sta $committed
} -match glob -result {0 {ok allcorner_ccs_tt at 20 ps, 5.76 fF: rise NLDM * lumped * CCS * (*%); fall NLDM * lumped * CCS * (*%)
ok allcorner_ccs_tt at D 30 ps, CLK 20 ps: setup rise table * sta *; setup fall table * sta *; hold rise table * sta *; hold fall table * sta *}}

test sta-1.2 {a missing library fails} -body {
    statest::run sta [file join $scratch nowhere.lib]
} -match glob -result {1 {FAIL *nowhere.lib: library *nowhere.lib does not exist}}

test sta-1.3 {a garbled library fails} -body {
    statest::run sta $garbled
} -match glob -result {1 {FAIL *garbled.lib: sta exited with status 1*unterminated string*}}

test sta-1.4 {a library OpenSTA warns about fails} -body {
    statest::run sta $warned
} -match glob -result {1 {FAIL *warned.lib: sta line *: Warning *missing_conditions not found*}}

test sta-1.5 {no library named fails} -body {
    statest::run sta
} -result {1 {usage: tclsh sta/check.tcl LIBERTY [LIBERTY ...]}}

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
    list [sta_check::nldm_delay $committed rise 20 5.76] \
        [format %.4f [sta_check::nldm_delay $committed fall 15 5.76]]
} -result {80.34 78.4075}

test sta-3.2 {NLDM lookup outside the table fails} -body {
    sta_check::nldm_delay $committed rise 20 100
} -returnCodes error -match glob -result {100.0 lies outside index_2 of cell_rise *}

# Setup and hold
#
# Figures by hand at D 30 ps, CLK 20 ps of tests/cases/sta_constraint.lib,
# two thirds of the way from D 10 to 40 ps and three sevenths from CLK 5 to
# 40 ps.
set case_figures {clock_slew 20 data_slew 30 case.setup_checks 2 case.setup_rise 13.4286
    case.setup_fall 26.8571 case.hold_checks 2 case.hold_rise -2.5238 case.hold_fall 51.5714}

test sta-4.1 {sta times setup rise and hold fall of a hand-written library off its grid} -body {
    lassign [sta_check::parse_output [sta_check::run_sta $constraint_case]] figures
    list [dict get $figures sta_constraint.setup_rise] [dict get $figures sta_constraint.hold_fall] \
        [sta_check::check_constraints $constraint_case sta_constraint $figures]
} -result {13.4286 51.5714 {sta_constraint at D 30 ps, CLK 20 ps: setup rise table 13.429 sta 13.4286; setup fall table 26.857 sta 26.8571; hold rise table -2.524 sta -2.5238; hold fall table 51.571 sta 51.5714}}

test sta-4.2 {our reading of the hand-written tables off the grid} -body {
    lmap {check edge} {setup rise setup fall hold rise hold fall} {
        format %.4f [sta_check::constraint_time $constraint_case $check $edge 30 20]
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
        format %.4f [sta_check::constraint_time $path $check $edge 30 20]
    }
} -result {13.4286 26.8571 -2.5238 51.5714}

test sta-4.4 {a template with a variable we do not read fails} -body {
    set path [statest::write_file [file join $scratch load_variable.lib] [string map \
        {"variable_2 : related_pin_transition" "variable_2 : total_output_net_capacitance"} \
        [statest::read_file $constraint_case]]]
    sta_check::constraint_time $path setup rise 30 20
} -returnCodes error -match glob -result {*load_variable.lib (template constraint_3x3_160_320) has variables constrained_pin_transition, total_output_net_capacitance, but the point gives *}

test sta-4.5 {a setup time just inside the tolerance passes, above and below the table} -body {
    lmap value {13.4290 13.4282} {
        catch {sta_check::check_constraints $constraint_case case [dict replace $case_figures case.setup_rise $value]}
    }
} -result {0 0}

test sta-4.6 {a setup time just past the tolerance fails, above and below the table} -body {
    lmap value {13.4291 13.4280} {
        catch {sta_check::check_constraints $constraint_case case [dict replace $case_figures case.setup_rise $value]} message
        set message
    }
} -result {{D rise setup time 13.4291 ps differs from the table 13.4286 ps by more than 0.0005 ps} {D rise setup time 13.4280 ps differs from the table 13.4286 ps by more than 0.0005 ps}}

test sta-4.7 {a hold time on the other edge's table fails} -body {
    sta_check::check_constraints $constraint_case case [dict replace $case_figures case.hold_fall -2.5238]
} -returnCodes error -result {D fall hold time -2.5238 ps differs from the table 51.5714 ps by more than 0.0005 ps}

test sta-4.8 {a missing setup or hold figure fails} -body {
    list [catch {sta_check::check_constraints $constraint_case case [dict remove $case_figures case.hold_fall]} message] $message \
        [catch {sta_check::check_constraints $constraint_case case [dict remove $case_figures case.setup_checks]} message] $message
} -result {1 {sta printed no 'case.hold_fall = ...' line} 1 {sta printed no 'case.setup_checks = ...' line}}

test sta-4.9 {a library with tables for which sta times one check or none fails} -body {
    list [catch {sta_check::check_constraints $constraint_case case [dict replace $case_figures case.hold_checks 1]} message] $message \
        [catch {sta_check::check_constraints $constraint_case case {clock_slew 20 data_slew 30 case.setup_checks 0 case.hold_checks 0}} message] $message
} -result {1 {sta found 1 of the 2 hold checks at flop/D} 1 {sta found 0 of the 2 setup checks at flop/D}}

test sta-4.10 {a garbled setup figure fails} -body {
    sta_check::parse_output "$good_output\nlib.setup_checks = 2\nlib.setup_rise = 13.42.86"
} -returnCodes error -result {sta line 11: lib.setup_rise is '13.42.86', which is not a number}

test sta-4.11 {a library without setup or hold tables says so} -body {
    sta_check::check_constraints $no_checks case {clock_slew 20 data_slew 30 case.setup_checks 0 case.hold_checks 0}
} -result {case carries no setup or hold tables on D of DFFHQNx1_ASAP7_75t_R, and sta times no check at flop/D}

test sta-4.12 {a library without setup or hold tables for which sta gives a figure fails} -body {
    list [catch {sta_check::check_constraints $no_checks case $case_figures} message] $message \
        [catch {sta_check::check_constraints $no_checks case {clock_slew 20 data_slew 30 case.setup_checks 0 case.hold_checks 1}} message] $message
} -result {1 {DFFHQNx1_ASAP7_75t_R has no setup_rising tables on D, yet sta printed case.setup_rise} 1 {DFFHQNx1_ASAP7_75t_R has no hold_rising tables on D, yet sta found 1 hold checks at flop/D}}

test sta-4.13 {a library with setup tables only names the missing hold tables} -body {
    set path [statest::without_checks $constraint_case setup_only.lib hold]
    sta_check::check_constraints $path case [dict replace [dict remove $case_figures case.hold_rise case.hold_fall] case.hold_checks 0]
} -result {case at D 30 ps, CLK 20 ps: setup rise table 13.429 sta 13.4286; setup fall table 26.857 sta 26.8571; no hold tables on D}

test sta-4.14 {the committed library without setup and hold tables passes and says so} -body {
    statest::run sta [statest::without_checks $committed no_tables.lib]
} -match glob -result {0 {ok no_tables at 20 ps, 5.76 fF: rise NLDM * lumped * CCS * (*%); fall NLDM * lumped * CCS * (*%)
ok no_tables carries no setup or hold tables on D of DFFHQNx1_ASAP7_75t_R, and sta times no check at flop/D}}

test synth-1.1 {the committed library maps the counter with four flops} -body {
    statest::run synth $committed
} -match glob -result {0 {ok allcorner_ccs_tt: * cells, *4 DFFHQNx1_ASAP7_75t_R,* in *counter4_allcorner_ccs_tt.v}}

test synth-1.2 {a missing library fails} -body {
    statest::run synth [file join $scratch nowhere.lib]
} -match glob -result {1 {FAIL *nowhere.lib: library *nowhere.lib does not exist}}

test synth-1.3 {a garbled library fails} -body {
    statest::run synth $garbled
} -match glob -result {1 {FAIL *garbled.lib: yosys exited with status 1*Syntax error in liberty file*}}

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
    set counts [synth_check::cell_counts $netlist]
    synth_check::check_counts $counts
    set counts
} -result {DFFHQNx1_ASAP7_75t_R 4 INVx1_ASAP7_75t_R 1}

test synth-2.2 {a fifth flop fails} -body {
    synth_check::check_counts [synth_check::cell_counts [string map {"  INVx1" "  DFFHQNx1_ASAP7_75t_R _7_ (.CLK(clk));\n  INVx1"} $netlist]]
} -returnCodes error -result {netlist has 5 DFFHQNx1_ASAP7_75t_R instances instead of 4}

test synth-2.3 {an unmapped gate fails} -body {
    synth_check::check_counts [synth_check::cell_counts [string map {"INVx1_ASAP7_75t_R _6_" "\\\$_NOT_ _6_"} $netlist]]
} -returnCodes error -result {netlist keeps unmapped cells: $_NOT_}

test synth-2.4 {a garbled statement fails} -body {
    synth_check::cell_counts [string map {"assign x = y" "x <= y"} $netlist]
} -returnCodes error -result {netlist statement is not one we know: x <= y}

test synth-2.5 {an empty netlist fails} -body {
    synth_check::cell_counts ""
} -returnCodes error -result {netlist has no module counter4}

test synth-2.6 {an ERROR in the log or a log cut short fails} -body {
    list [catch {synth_check::check_log "ERROR: Syntax error\nEnd of script. hash"} message] $message \
        [catch {synth_check::check_log "5. Executing ABC pass\n"} message] $message
} -result {1 {yosys log: ERROR: Syntax error} 1 {yosys log does not reach the end of the script}}

file delete -force $scratch
cleanupTests
