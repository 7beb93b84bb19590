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

set good_output {clock_slew = 20
output_load = 5.76
report begin lib lumped rise
     Cap     Slew    Delay     Time   Description
   5.760   62.204   80.340   80.340 ^ flop/QN (DFFHQNx1_ASAP7_75t_R)
report end
lib.lumped_rise = 80.3400
ccs_failures = 0
}

test sta-1.1 {the committed library passes, with CCS close to NLDM on both edges} -body {
    statest::run sta $committed
} -match glob -result {0 {ok allcorner_ccs_tt at 20 ps, 5.76 fF: rise NLDM * lumped * CCS * (*%); fall NLDM * lumped * CCS * (*%)}}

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
