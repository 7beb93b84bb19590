# Tests for lib/movement.tcl and bin/allcorner movement

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::movement

set base [file join $repo tests cases movement_base.lib]
set scratch [file join $repo build tests movement]
file delete -force $scratch
file mkdir $scratch

namespace eval movetest {
    variable cell DFFHQNx1_ASAP7_75t_R
}

# A copy of the base library with each pair of the map replaced once
proc movetest::altered {name map} {
    set handle [open $::base]
    set text [read $handle]
    close $handle
    foreach {from to} $map {
        set at [string first $from $text]
        if {$at < 0} {
            error "'$from' is not in [file tail $::base]"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    set path [file join $::scratch $name.lib]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The result of one table of the base against an altered copy
proc movetest::result {name map pin arc table} {
    variable cell
    set comparison [movement::compare $::base [altered $name $map]]
    foreach row [dict get $comparison rows] {
        if {[lindex $row 0] eq [list $cell $pin $arc $table]} {
            return [lindex $row 1]
        }
    }
    error "no row for $pin $arc $table"
}

proc movetest::status {name map pin arc table} {
    dict get [result $name $map $pin $arc $table] status
}

# Bounds

test movement-1.1 {the base against itself: every table passes, the CCS groups are information} -body {
    set comparison [movement::compare $base $base]
    list [llength [dict get $comparison rows]] [dict get $comparison failures] [movement::verdict $comparison]
} -result {24 {} {movement: PASS, 24 tables, 22 with a bound and 0 beyond it, 2 CCS groups for information, 0 in one library only, 0 with other indices}}

test movement-1.2 {a constraint may move by 0.3 ps either way, not by 0.31 ps} -body {
    lmap {name value} {up_300 10.5 up_310 10.51 down_300 9.9 down_310 9.89} {
        movetest::status constraint_$name [list {"10.2, 8.7} "\"$value, 8.7"] D {CLK setup_rising} rise_constraint
    }
} -result {pass beyond pass beyond}

test movement-1.3 {a delay of 100 ps may move by 0.5 ps, not by 0.51 ps} -body {
    lmap {name value} {up_500 100.5 up_510 100.51 down_500 99.5 down_510 99.49} {
        movetest::status delay_$name [list {"100, 53.983} "\"$value, 53.983"] QN {CLK rising_edge} cell_rise
    }
} -result {pass beyond pass beyond}

test movement-1.4 {a slew of 10 ps may move by 0.2 ps, not by 0.21 ps} -body {
    lmap {name value} {up_200 10.2 up_210 10.21 down_200 9.8 down_210 9.79} {
        movetest::status slew_$name [list {"10, 25.533} "\"$value, 25.533"] QN {CLK rising_edge} rise_transition
    }
} -result {pass beyond pass beyond}

test movement-1.5 {C1 and pin capacitance may move by 0.5 % of the committed value, not more} -body {
    list [movetest::status c1_500 {{"0.4, 0.4248} {"0.402, 0.4248}} D {} receiver_capacitance1_rise] \
        [movetest::status c1_503 {{"0.4, 0.4248} {"0.40201, 0.4248}} D {} receiver_capacitance1_rise] \
        [movetest::status cap_500 {{      capacitance : 0.543;} {      capacitance : 0.545715;}} D {} capacitance] \
        [movetest::status cap_501 {{      capacitance : 0.543;} {      capacitance : 0.54572;}} D {} capacitance]
} -result {pass beyond pass beyond}

test movement-1.6 {a failure line names the table, the movement, the point and the bound} -body {
    set comparison [movement::compare $base [movetest::altered line_delay {{"100, 53.983} {"100.51, 53.983}}]]
    list [dict get $comparison failures] [string match {movement: FAIL, 24 tables, 22 with a bound and 1 beyond it, *} [movement::verdict $comparison]]
} -result {{{DFFHQNx1_ASAP7_75t_R / QN / CLK rising_edge / cell_rise: moved +0.51 ps at slew 5, load 0.72, beyond its bound of 0.5}} 1}

# The largest movement

test movement-2.1 {the largest movement is picked with unequal movements in both orders} -body {
    set first [movetest::result order_a {{"10.2, 8.7} {"10.3, 8.95}} D {CLK setup_rising} rise_constraint]
    set second [movetest::result order_b {{"10.2, 8.7} {"10.45, 8.8}} D {CLK setup_rising} rise_constraint]
    lmap result [list $first $second] {
        set largest [dict get $result largest]
        list [movement::rounded [dict get $largest movement]] [movement::point_text $result $largest]
    }
} -result {{0.25 {constrained 5, related 10}} {0.25 {constrained 5, related 5}}}

test movement-2.2 {a delay's largest share of its bound can lie elsewhere than its largest movement} -body {
    set result [movetest::result share {{"100, 53.983} {"100.45, 53.983} {147.104, 240.451} {147.104, 241.451}} \
        QN {CLK rising_edge} cell_rise]
    list [dict get $result status] [movement::rounded [dict get $result largest movement]] \
        [movement::point_text $result [dict get $result largest]] \
        [format %.2f [dict get $result worst share]] [movement::point_text $result [dict get $result worst]]
} -result {pass 1.0 {slew 5, load 46.08} 0.90 {slew 5, load 0.72}}

test movement-2.3 {the report has one row per table with the largest movement and the result} -body {
    set comparison [movement::compare $base [movetest::altered report {{"100, 53.983} {"100.51, 53.983}}]]
    set text [movement::report $base [file join $scratch report.lib] $comparison "test run"]
    list [llength [regexp -all -inline -line {^\| DFFHQNx1_ASAP7_75t_R \|} $text]] \
        [regexp {\| QN \| CLK rising_edge \| cell_rise \| 49 \| \+0.51 ps \| slew 5, load 0.72 \| 100 \| 0.5 \| 1.02 \| BEYOND \|} $text] \
        [regexp {run: test run} $text] [regexp {tests/cases/movement_base.lib is the committed library} $text]
} -result {24 1 1 1}

# Tables that are not alike

test movement-3.1 {a table in one library only fails, on either side} -body {
    set block "        receiver_capacitance2_fall (receiver_7_320) \{\n          values (\"0.6455, 0.6506, 0.6428, 0.6292, 0.6098, 0.601, 0.5982\");\n        \}\n"
    set short [movetest::altered missing [list $block ""]]
    list [dict get [movement::compare $base $short] failures] [dict get [movement::compare $short $base] failures]
} -result {{{DFFHQNx1_ASAP7_75t_R / D / receiver_capacitance2_fall: only in tests/cases/movement_base.lib}} {{DFFHQNx1_ASAP7_75t_R / D / receiver_capacitance2_fall: only in tests/cases/movement_base.lib}}}

test movement-3.2 {other indices fail: a table with its own index, and a CCS vector at another load} -body {
    list [movetest::status index {{values ("0.6455,} {index_1 ("5, 10, 20, 40, 80, 160, 300"); values ("0.6455,}} \
            D {} receiver_capacitance2_fall] \
        [movetest::status vector {{index_1 ("5"); index_2 ("0.72");} {index_1 ("5"); index_2 ("0.73");}} \
            QN {CLK rising_edge} output_current_rise]
} -result {indices indices}

test movement-3.3 {a CCS current that moves is information, relative to the vector's peak} -body {
    set result [movetest::result current {{0.022267, 0.026329} {0.022267, 0.025329}} QN {CLK rising_edge} output_current_rise]
    set largest [dict get $result largest]
    list [dict get $result status] [format %.4f [dict get $largest relative]] [dict get $largest slew] \
        [dict get $largest load] [dict get $largest time]
} -result {information -0.0380 5 0.72 52}

# Inputs that cannot be read

test movement-4.1 {a missing library, a garbled value and a syntax error fail} -body {
    list [catch {movement::compare $base [file join $scratch none.lib]} message] [string match {*does not exist} $message] \
        [catch {movement::compare $base [movetest::altered garbled {{"100, 53.983} {"1OO, 53.983}}]} message] \
        [string match {*'1OO', which is not a number*} $message] \
        [catch {movement::compare [movetest::altered syntax {{area : 0.2916;} {area : 0.2916; ;}}] $base} message] \
        [string match {*syntax error*} $message]
} -result {1 1 1 1 1 1}

test movement-4.2 {a library in other time units fails} -body {
    list [catch {movement::compare $base [movetest::altered units {{time_unit : "1ps";} {time_unit : "1ns";}}]} message] $message
} -result {1 {movement: units.lib has time_unit 1ns, where the bounds are in ps and fF}}

# The command

proc movetest::command {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::repo bin allcorner] movement {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test movement-5.1 {the command writes the report, prints the verdict and exits 1 on a table beyond its bound} -body {
    set report [file join $scratch command.md]
    lassign [movetest::command $base $base -report $report -run "test run"] pass_status pass_output
    lassign [movetest::command $base [movetest::altered command {{"10.2, 8.7} {"10.51, 8.7}}] -report $report] \
        fail_status fail_output
    list $pass_status [lindex [split $pass_output \n] end] [file exists $report] $fail_status \
        [regexp -line {^DFFHQNx1_ASAP7_75t_R / D / CLK setup_rising / rise_constraint: moved \+0.31 ps at constrained 5, related 5, beyond its bound of 0.3$} $fail_output] \
        [regexp -line {^movement: FAIL} $fail_output]
} -result {0 {movement: PASS, 24 tables, 22 with a bound and 0 beyond it, 2 CCS groups for information, 0 in one library only, 0 with other indices} 1 1 1 1}

test movement-5.2 {without a report path, or with a missing library, the command fails} -body {
    list [lindex [movetest::command $base $base] 0] \
        [movetest::command $base [file join $scratch none.lib] -report [file join $scratch none.md]]
} -match glob -result {2 {1 {allcorner: movement could not run: kit: Liberty file * does not exist}}}

cleanupTests
