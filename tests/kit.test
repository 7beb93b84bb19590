# Tests for lib/kit.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::kit
set cases [file join $repo tests cases kit]
set scratch [file join $repo build tests kit]
file delete -force $scratch
file mkdir $scratch

namespace eval kittest {}

proc kittest::case {name} {
    file join $::cases $name
}

proc kittest::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc kittest::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Related pin, timing type and when of every arc of a pin
proc kittest::arc_summary {skeleton pin} {
    lmap arc [dict get $skeleton pins $pin arcs] {
        list [dict get $arc related_pin] \
            [expr {[dict exists $arc timing_type] ? [dict get $arc timing_type] : "-"}] \
            [expr {[dict exists $arc when] ? [dict get $arc when] : "-"}]
    }
}

set slews {5 10 20 40 80 160 320}
set loads_x1 {0.72 1.44 2.88 5.76 11.52 23.04 46.08}

# Cell names and files

test kit-1.1 {flavour from the cell name suffix} -body {
    list [kit::flavour DFFHQNx1_ASAP7_75t_R] [kit::flavour DLLx2_ASAP7_75t_L] \
        [kit::flavour ICGx2_ASAP7_75t_SL]
} -result {R L SL}

test kit-1.2 {made-up cell name has no flavour} -body {
    kit::flavour DFFHQNx1_nokit
} -returnCodes error -match glob -result {*DFFHQNx1_nokit*}

test kit-1.3 {suffix one letter past SL is no flavour} -body {
    kit::flavour DFFHQNx1_ASAP7_75t_SLX
} -returnCodes error -match glob -result {*DFFHQNx1_ASAP7_75t_SLX*}

test kit-1.4 {unknown flavour has no Liberty} -body {
    kit::liberty_path nokit
} -returnCodes error -match glob -result {*unknown flavour 'nokit'*}

test kit-1.5 {TT Liberty of each flavour} -body {
    lmap flavour {R L SL} {file tail [kit::liberty_path $flavour]}
} -result {asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib}

test kit-1.6 {FLOW_HOME unset stops the lookup} -setup {
    set saved $::env(FLOW_HOME)
    unset ::env(FLOW_HOME)
} -body {
    kit::liberty_path R
} -cleanup {
    set ::env(FLOW_HOME) $saved
} -returnCodes error -match glob -result {*FLOW_HOME*}

test kit-1.7 {no matching Liberty under FLOW_HOME} -setup {
    set saved $::env(FLOW_HOME)
    set ::env(FLOW_HOME) [file join $scratch empty_flow]
    file mkdir [file join $::env(FLOW_HOME) platforms asap7 lib NLDM]
} -body {
    kit::liberty_path R
} -cleanup {
    set ::env(FLOW_HOME) $saved
} -returnCodes error -match glob -result {*exactly one asap7sc7p5t_SEQ_RVT_TT_nldm_*.lib*found 0}

test kit-1.8 {two matching Liberty files under FLOW_HOME} -setup {
    set saved $::env(FLOW_HOME)
    set ::env(FLOW_HOME) [file join $scratch double_flow]
    set folder [file join $::env(FLOW_HOME) platforms asap7 lib NLDM]
    kittest::write_file [file join $folder asap7sc7p5t_SEQ_RVT_TT_nldm_1.lib] ""
    kittest::write_file [file join $folder asap7sc7p5t_SEQ_RVT_TT_nldm_2.lib] ""
} -body {
    kit::liberty_path R
} -cleanup {
    set ::env(FLOW_HOME) $saved
} -returnCodes error -match glob -result {*exactly one*found 2}

# Liberty parser

test kit-2.1 {hand-written library parses, comment skipped} -body {
    set tree [kit::parse [kittest::case header_good.lib]]
    list [lindex $tree 0] [lindex $tree 1] [lindex $tree 2] \
        [llength [kit::children $tree group cell]] \
        [llength [kit::children $tree group lu_table_template]]
} -result {group library kit_case_good 1 3}

test kit-2.2 {complex attribute keeps its arguments} -body {
    set tree [kit::parse [kittest::case header_good.lib]]
    lmap node [kit::children $tree complex *] {list [lindex $node 1] [lindex $node 2]}
} -result {{capacitive_load_unit {1 pf}} {voltage_map {VDD 0.75}} {voltage_map {VSS 0}}}

test kit-2.3 {continued values lines and quoted strings} -body {
    set tree [kit::parse [kittest::case header_good.lib]]
    set cell [lindex [kit::children $tree group cell] 0]
    set pin [lindex [kit::children $cell group pin] 0]
    set timing [lindex [kit::children $pin group timing] 0]
    set table [lindex [kit::children $timing group cell_rise] 0]
    lindex [kit::children $table complex values] 0 2
} -result {{0.031, 0.032, 0.033} {0.041, 0.042, 0.043}}

test kit-2.4 {attribute ended by a newline instead of ';'} -body {
    set tree [kit::parse [kittest::case header_good.lib]]
    list [kit::required $tree nom_voltage library header_good.lib] \
        [kit::required [lindex [kit::children $tree group cell] 0] area cell header_good.lib]
} -result {0.75 1.5}

test kit-2.5 {group line numbers} -body {
    set tree [kit::parse [kittest::case header_good.lib]]
    lindex [kit::children $tree group cell] 0 3
} -result 41

test kit-2.6 {two attributes on one line without ';'} -body {
    kit::parse [kittest::case syntax_same_line.lib]
} -returnCodes error -match glob -result {*syntax_same_line.lib line 3:*nom_process*}

test kit-2.7 {unterminated string} -body {
    kit::parse [kittest::case syntax_unterminated_string.lib]
} -returnCodes error -match glob -result {*syntax_unterminated_string.lib line 3:*not closed}

test kit-2.8 {unterminated comment} -body {
    kit::parse [kittest::case syntax_unterminated_comment.lib]
} -returnCodes error -match glob -result {*syntax_unterminated_comment.lib line 3:*comment is not closed}

test kit-2.9 {group never closed} -body {
    kit::parse [kittest::case syntax_unclosed_group.lib]
} -returnCodes error -match glob -result {*syntax_unclosed_group.lib*opened at line 1 is not closed}

test kit-2.10 {stray closing brace} -body {
    kit::parse [kittest::case syntax_stray_brace.lib]
} -returnCodes error -match glob -result {*syntax_stray_brace.lib line 4:*unmatched*}

test kit-2.11 {missing file} -body {
    kit::parse [kittest::case no_such_file.lib]
} -returnCodes error -match glob -result {*no_such_file.lib does not exist}

test kit-2.12 {file rewritten at the same size is parsed again} -body {
    set path [file join $scratch changing.lib]
    kittest::write_file $path "library (first) {\n}\n"
    set first [lindex [kit::parse $path] 2]
    kittest::write_file $path "library (second) {\n}\n"
    list $first [lindex [kit::parse $path] 2]
} -result {first second}

test kit-2.13 {kit R Liberty parses in a few seconds, then comes from the cache} -body {
    set path [kit::liberty_path R]
    dict unset kit::tree_cache [file normalize $path]
    set first [lindex [time {set tree [kit::parse $path]}] 0]
    set again [lindex [time {kit::parse $path}] 0]
    list [lindex $tree 2] [llength [kit::children $tree group cell]] \
        [expr {$first < 5e6}] [expr {$again < 1e5}]
} -result {asap7sc7p5t_SEQ_RVT_TT_nldm_220123 33 1 1}

# Library conventions

set convention_keys {
    time_unit capacitive_load_unit current_unit voltage_unit
    leakage_power_unit pulling_resistance_unit
    input_threshold_pct_rise input_threshold_pct_fall
    output_threshold_pct_rise output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
    slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library nom_voltage nom_temperature nom_process
    delay_model delay_variables constraint_variables
}

test kit-3.1 {kit R TT conventions} -body {
    set conventions [kit::conventions [kit::liberty_path R]]
    lmap key {
        time_unit capacitive_load_unit current_unit voltage_unit
        leakage_power_unit pulling_resistance_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage delay_model
        delay_variables constraint_variables
    } {dict get $conventions $key}
} -result {1ps 1ff 1mA 1V 1pW 1kohm 50 50 50 50 10 10 90 90 1 0.7 table_lookup {input_net_transition total_output_net_capacitance} {constrained_pin_transition related_pin_transition}}

test kit-3.2 {conventions hold exactly the agreed keys} -body {
    lsort [dict keys [kit::conventions [kit::liberty_path R]]]
} -result [lsort $convention_keys]

test kit-3.3 {L and SL conventions equal R} -body {
    set reference [kit::conventions [kit::liberty_path R]]
    lmap flavour {L SL} {
        expr {[kit::conventions [kit::liberty_path $flavour]] eq $reference}
    }
} -result {1 1}

test kit-3.4 {hand-written header gives its own values} -body {
    kit::conventions [kittest::case header_good.lib]
} -result {time_unit 1ns capacitive_load_unit 1pf current_unit 1uA voltage_unit 1V leakage_power_unit 1nW pulling_resistance_unit 1ohm input_threshold_pct_rise 45 input_threshold_pct_fall 55 output_threshold_pct_rise 48 output_threshold_pct_fall 52 slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 30 slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 70 slew_derate_from_library 0.5 nom_voltage 0.75 nom_temperature -40 nom_process 1 delay_model table_lookup delay_variables {input_net_transition total_output_net_capacitance} constraint_variables {constrained_pin_transition related_pin_transition}}

test kit-3.5 {header missing nom_voltage} -body {
    kit::conventions [kittest::case missing_nom_voltage.lib]
} -returnCodes error -match glob -result {*nom_voltage is missing*missing_nom_voltage.lib}

test kit-3.6 {each attribute missing in turn} -body {
    set text [kittest::read_file [kittest::case header_good.lib]]
    set failures {}
    foreach key [lrange $convention_keys 0 end-2] {
        if {$key eq "capacitive_load_unit"} {
            set pattern {\n *capacitive_load_unit *\([^\n]*}
        } else {
            set pattern "\\n *$key *:\[^\\n\]*"
        }
        if {[regsub $pattern $text "" reduced] != 1} {
            lappend failures "$key not found in header_good.lib"
            continue
        }
        set path [kittest::write_file [file join $scratch without_$key.lib] $reduced]
        if {![catch {kit::conventions $path} message]} {
            lappend failures "$key: no error"
        } elseif {![string match "*$key*without_$key.lib*" $message]} {
            lappend failures "$key: $message"
        }
    }
    set failures
} -result {}

test kit-3.6a {number forms for nom_voltage} -body {
    set text [kittest::read_file [kittest::case header_good.lib]]
    set results {}
    foreach value {0.7 7e-1 .7 +0.7 7. 0.7x fifty Inf NaN 0x1 1e ""} {
        set path [kittest::write_file [file join $scratch number.lib] \
            [string map [list "nom_voltage : 0.75" "nom_voltage : \"$value\""] $text]]
        lappend results [catch {kit::conventions $path}]
    }
    set results
} -result {0 0 0 0 0 1 1 1 1 1 1 1}

test kit-3.7 {garbled nom_voltage} -body {
    kit::conventions [kittest::case garbled_nom_voltage.lib]
} -returnCodes error -match glob -result {*nom_voltage*garbled_nom_voltage.lib*0.7x*}

test kit-3.8 {garbled threshold} -body {
    kit::conventions [kittest::case garbled_threshold.lib]
} -returnCodes error -match glob -result {*input_threshold_pct_fall*garbled_threshold.lib*fifty*}

test kit-3.9 {garbled time unit} -body {
    kit::conventions [kittest::case bad_time_unit.lib]
} -returnCodes error -match glob -result {*time_unit*bad_time_unit.lib*1px*}

test kit-3.10 {capacitive_load_unit with one argument} -body {
    kit::conventions [kittest::case bad_load_unit.lib]
} -returnCodes error -match glob -result {*capacitive_load_unit*bad_load_unit.lib*}

test kit-3.11 {attribute given twice} -body {
    kit::conventions [kittest::case duplicate_time_unit.lib]
} -returnCodes error -match glob -result {*time_unit appears 2 times*duplicate_time_unit.lib*}

test kit-3.12 {thresholds of 0 and 100 percent are accepted} -body {
    set conventions [kit::conventions [kittest::case pct_at_limits.lib]]
    list [dict get $conventions slew_lower_threshold_pct_rise] \
        [dict get $conventions slew_upper_threshold_pct_fall]
} -result {0 100}

test kit-3.13 {threshold just above 100 percent} -body {
    kit::conventions [kittest::case pct_above_limit.lib]
} -returnCodes error -match glob -result {*slew_upper_threshold_pct_fall*pct_above_limit.lib*100.01*}

test kit-3.14 {threshold just below 0 percent} -body {
    kit::conventions [kittest::case pct_below_limit.lib]
} -returnCodes error -match glob -result {*slew_lower_threshold_pct_rise*pct_below_limit.lib*-0.01*}

test kit-3.15 {variable order follows the template} -body {
    dict get [kit::conventions [kittest::case templates_swapped.lib]] delay_variables
} -result {total_output_net_capacitance input_net_transition}

test kit-3.16 {templates disagree on the order, plain one first} -body {
    kit::conventions [kittest::case templates_disagree.lib]
} -returnCodes error -match glob -result {*delay_variables*templates_disagree.lib*}

test kit-3.17 {templates disagree on the order, swapped one first} -body {
    kit::conventions [kittest::case templates_disagree_reversed.lib]
} -returnCodes error -match glob -result {*delay_variables*templates_disagree_reversed.lib*}

test kit-3.18 {no two-dimensional constraint template} -body {
    kit::conventions [kittest::case no_constraint_template.lib]
} -returnCodes error -match glob -result {*constraint_variables*no_constraint_template.lib*}

# Skeleton of the kit's DFFHQNx1

test kit-4.1 {DFFHQNx1 cell fields} -body {
    set path [kit::liberty_path R]
    set skeleton [kit::skeleton $path DFFHQNx1_ASAP7_75t_R]
    list [dict keys $skeleton] [dict get $skeleton cell] [dict get $skeleton area] \
        [expr {[dict get $skeleton file] eq $path}] \
        [dict get $skeleton clock_gating_integrated_cell] [dict get $skeleton pg_pins]
} -result {{cell area file pg_pins pins state clock_gating_integrated_cell} DFFHQNx1_ASAP7_75t_R 0.2916 1 {} {VDD {pg_type primary_power voltage_name VDD} VSS {pg_type primary_ground voltage_name VSS}}}

test kit-4.2 {DFFHQNx1 pins in file order} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] DFFHQNx1_ASAP7_75t_R]
    set pins [dict get $skeleton pins]
    list [dict keys $pins] \
        [dict get $pins QN direction] [dict get $pins QN function] \
        [dict get $pins CLK direction] [dict get $pins CLK clock] \
        [dict get $pins D direction] [dict exists $pins D clock]
} -result {{QN CLK D} output IQN input true input 0}

test kit-4.3 {DFFHQNx1 ff group} -body {
    dict get [kit::skeleton [kit::liberty_path R] DFFHQNx1_ASAP7_75t_R] state
} -result {{type ff names {IQN IQNN} attrs {clocked_on CLK next_state !D}}}

test kit-4.4 {DFFHQNx1 clock to output arc} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] DFFHQNx1_ASAP7_75t_R]
    set arcs [dict get $skeleton pins QN arcs]
    set arc [lindex $arcs 0]
    set tables [dict get $arc tables]
    set same 1
    dict for {name table} $tables {
        if {$table ne [list template delay_template_7x7 index_1 $slews index_2 $loads_x1]} {
            set same 0
        }
    }
    list [llength $arcs] [dict get $arc related_pin] [dict get $arc timing_type] \
        [dict get $arc timing_sense] [lsort [dict keys $tables]] $same
} -result {1 CLK rising_edge non_unate {cell_fall cell_rise fall_transition rise_transition} 1}

test kit-4.5 {DFFHQNx1 setup and hold arcs} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] DFFHQNx1_ASAP7_75t_R]
    set tables [dict get [lindex [dict get $skeleton pins D arcs] 0] tables]
    list [kittest::arc_summary $skeleton D] [dict keys $tables] \
        [dict get $tables rise_constraint index_2]
} -result [list {{CLK hold_rising -} {CLK setup_rising -}} {rise_constraint fall_constraint} $slews]

test kit-4.6 {DFFHQNx1 pulse width arcs under D and !D} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] DFFHQNx1_ASAP7_75t_R]
    set arc [lindex [dict get $skeleton pins CLK arcs] 0]
    list [kittest::arc_summary $skeleton CLK] [lmap arc [dict get $skeleton pins CLK arcs] {dict get $arc sdf_cond}] \
        [dict get $arc tables rise_constraint]
} -result [list {{CLK min_pulse_width D} {CLK min_pulse_width !D}} {D ~D} [list template mpw_constraint_template_7x7 index_1 $slews]]

test kit-4.7 {no power, capacitance or waveform survives} -body {
    set allowed {
        direction function clock state_function internal_node
        max_capacitance max_transition related_power_pin related_ground_pin
        clock_gate_clock_pin clock_gate_enable_pin clock_gate_test_pin
        clock_gate_out_pin arcs
    }
    set extra {}
    foreach cell {DFFHQNx1_ASAP7_75t_R DFFASRHQNx1_ASAP7_75t_R ICGx2_ASAP7_75t_R} {
        set skeleton [kit::skeleton [kit::liberty_path R] $cell]
        dict for {pin fields} [dict get $skeleton pins] {
            foreach key [dict keys $fields] {
                if {$key ni $allowed} {lappend extra $cell/$pin/$key}
            }
            foreach arc [dict get $fields arcs] {
                dict for {name table} [dict get $arc tables] {
                    foreach key [dict keys $table] {
                        if {$key ni {template index_1 index_2}} {lappend extra $cell/$pin/$name/$key}
                    }
                }
            }
        }
        foreach state [dict get $skeleton state] {
            if {[dict exists $state attrs power_down_function]} {lappend extra $cell/state}
        }
    }
    set extra
} -result {}

# Other kit cells

test kit-4.8 {DFFLQNx2 load index and max_capacitance} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] DFFLQNx2_ASAP7_75t_R]
    set arc [lindex [dict get $skeleton pins QN arcs] 0]
    set loads [dict get $arc tables cell_rise index_2]
    list [llength $loads] $loads [dict get $skeleton pins QN max_capacitance] \
        [dict get $arc timing_type]
} -result {7 {1.44 2.88 5.76 11.52 23.04 46.08 92.16} 92.16 falling_edge}

test kit-4.9 {ICGx2 keeps its CLK to GCLK arcs apart by when} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] ICGx2_ASAP7_75t_R]
    set gated {}
    foreach arc [dict get $skeleton pins GCLK arcs] {
        if {[dict exists $arc when]} {
            lappend gated [list [dict get $arc related_pin] [dict get $arc timing_type] \
                [dict get $arc when] [dict keys [dict get $arc tables]]]
        }
    }
    list [dict get $skeleton clock_gating_integrated_cell] $gated \
        [llength [lsort -unique [lmap arc $gated {lindex $arc 2}]]]
} -result {latch_posedge_precontrol {{CLK combinational_fall {(ENA) + (!ENA * SE)} {cell_fall fall_transition}} {CLK combinational_fall {(!ENA * !SE)} {cell_fall fall_transition}}} 2}

test kit-4.10 {ICGx2 third CLK to GCLK arc has no timing_type in the kit} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] ICGx2_ASAP7_75t_R]
    set arc [lindex [dict get $skeleton pins GCLK arcs] 2]
    list [dict keys $arc] [dict keys [dict get $arc tables]]
} -result {{related_pin timing_sense tables} {cell_rise rise_transition cell_fall fall_transition}}

test kit-4.11 {ICGx2 pins, statetable and gating flags} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] ICGx2_ASAP7_75t_R]
    set pins [dict get $skeleton pins]
    set state [lindex [dict get $skeleton state] 0]
    list [dict keys $pins] [dict get $pins IQ direction] [dict get $pins IQ internal_node] \
        [dict get $pins GCLK state_function] [dict get $pins GCLK clock_gate_out_pin] \
        [dict get $pins CLK clock_gate_clock_pin] [dict get $pins ENA clock_gate_enable_pin] \
        [dict get $pins SE clock_gate_test_pin] \
        [dict get $state type] [dict get $state names] [dict keys [dict get $state attrs]] \
        [regexp -all {:} [dict get $state attrs table]]
} -result {{IQ GCLK CLK ENA SE} internal IQ {CLK & IQ} true true true true statetable {{CLK ENA SE} IQ} table 10}

test kit-4.12 {cell absent from the kit} -body {
    kit::skeleton [kit::liberty_path R] NOCELLx1_ASAP7_75t_R
} -returnCodes error -match glob -result {*NOCELLx1_ASAP7_75t_R*asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib}

test kit-4.13 {L flavour latch} -body {
    set skeleton [kit::skeleton [kit::liberty_path L] DHLx1_ASAP7_75t_L]
    list [dict get $skeleton cell] [file tail [dict get $skeleton file]] \
        [dict get $skeleton state] [kittest::arc_summary $skeleton Q]
} -result {DHLx1_ASAP7_75t_L asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib {{type latch names {IQ IQN} attrs {data_in D enable CLK}}} {{CLK rising_edge -} {D combinational -}}}

test kit-4.14 {SL flavour scan flop} -body {
    set skeleton [kit::skeleton [kit::liberty_path SL] SDFHx1_ASAP7_75t_SL]
    list [dict get $skeleton cell] [file tail [dict get $skeleton file]] \
        [dict keys [dict get $skeleton pins]] \
        [dict get [lindex [dict get $skeleton state] 0] attrs next_state]
} -result {SDFHx1_ASAP7_75t_SL asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib {QN CLK D SE SI} {(!D * !SE) + (!D * !SI) + (SE * !SI)}}

test kit-4.15 {R cell absent from the L file} -body {
    kit::skeleton [kit::liberty_path L] DFFHQNx1_ASAP7_75t_R
} -returnCodes error -match glob -result {*DFFHQNx1_ASAP7_75t_R is not in*LVT*}

# Skeletons of hand-written cells

test kit-4.20 {hand-written flop drops power, capacitance and waveforms} -body {
    set skeleton [kit::skeleton [kittest::case header_good.lib] TOYDFFx1_ASAP7_75t_R]
    list [dict get $skeleton area] [dict get $skeleton pins] [dict get $skeleton state]
} -result {1.5 {Q {direction output function IQ max_capacitance 0.004 arcs {{related_pin CK timing_sense non_unate timing_type rising_edge tables {cell_rise {template delay_2x3 index_1 {0.01 0.1} index_2 {0.001 0.002 0.004}} fall_transition {template delay_2x3 index_1 {0.01 0.1} index_2 {0.001 0.002 0.004}}}}}} CK {direction input clock true arcs {}} D {direction input max_transition 0.1 arcs {{related_pin CK timing_type setup_rising when {{odd} ; text} tables {rise_constraint {template hold_2x2 index_1 {0.01 0.1} index_2 {0.01 0.1}}}}}}} {{type ff names {IQ IQN} attrs {clocked_on CK next_state D}}}}

test kit-4.21 {hand-written gate keeps arc order, when and statetable text} -body {
    set skeleton [kit::skeleton [kittest::case cell_cases.lib] GOODx1_ASAP7_75t_R]
    set table [dict get [lindex [dict get $skeleton state] 0] attrs table]
    list [dict get $skeleton clock_gating_integrated_cell] [kittest::arc_summary $skeleton GCLK] \
        [string match {L L : - : L , \\*H - : - : N } $table] [string first "\\\n" $table]
} -result {latch_posedge {{CLK combinational_fall EN} {CLK combinational_fall !EN} {CLK - -}} 1 14}

foreach {number cell pattern} {
    4.22 UNKNOWNATTRx1 {*pin A of cell UNKNOWNATTRx1_ASAP7_75t_R in *cell_cases.lib holds simple fanout_load*}
    4.23 NOINDEXx1 {*cell NOINDEXx1_ASAP7_75t_R in *cell_cases.lib has no index_1}
    4.24 BADINDEXx1 {*cell BADINDEXx1_ASAP7_75t_R in *cell_cases.lib line 82 holds '2x'*}
    4.25 TWOTABLESx1 {*cell TWOTABLESx1_ASAP7_75t_R in *cell_cases.lib has two cell_rise tables*}
    4.26 NODIRECTIONx1 {*direction is missing from pin A of cell NODIRECTIONx1_ASAP7_75t_R in *cell_cases.lib}
    4.27 NOAREAx1 {*area is missing from cell NOAREAx1_ASAP7_75t_R in *cell_cases.lib}
    4.28 NORELATEDx1 {*related_pin is missing from timing group*cell NORELATEDx1_ASAP7_75t_R in *cell_cases.lib}
    4.29 TWONAMESx1 {*cell TWONAMESx1_ASAP7_75t_R in *cell_cases.lib has 2 names instead of 1}
    4.30 TWICEx1 {*cell TWICEx1_ASAP7_75t_R appears twice in *cell_cases.lib}
    4.31 BADMAXCAPx1 {*max_capacitance of pin Y of cell BADMAXCAPx1_ASAP7_75t_R in *cell_cases.lib is '92.16f'*}
    4.32 HEXAREAx1 {*area of cell HEXAREAx1_ASAP7_75t_R in *cell_cases.lib is '0x1'*}
} {
    test kit-$number "hand-written cell $cell fails" -body {
        kit::skeleton [kittest::case cell_cases.lib] ${cell}_ASAP7_75t_R
    } -returnCodes error -match glob -result $pattern
}

# Build outputs

test kit-5.1 {write_build paths and header lines} -body {
    set paths [kit::write_build DFFHQNx1_ASAP7_75t_R [file join $scratch build_r]]
    list [lmap path $paths {file tail $path}] \
        [lmap path $paths {file tail [file dirname $path]}] \
        [lmap path $paths {lindex [split [kittest::read_file $path] \n] 0}]
} -result {{conventions_R.tcl DFFHQNx1_ASAP7_75t_R.skeleton} {kit kit} {{# Written by lib/kit.tcl from asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib} {# Written by lib/kit.tcl from asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib}}}

test kit-5.2 {written files source back to the same dicts} -body {
    lassign [kit::write_build DFFHQNx1_ASAP7_75t_R [file join $scratch build_r]] conventions_path skeleton_path
    set path [kit::liberty_path R]
    set conventions [source $conventions_path]
    set skeleton [source $skeleton_path]
    list [expr {$conventions eq [kit::conventions $path]}] \
        [expr {[kit::format_skeleton $skeleton] eq [kit::format_skeleton [kit::skeleton $path DFFHQNx1_ASAP7_75t_R]]}] \
        [dict get $skeleton pins QN function]
} -result {1 1 IQN}

test kit-5.3 {written statetable text survives the round trip} -body {
    lassign [kit::write_build ICGx2_ASAP7_75t_R [file join $scratch build_r]] conventions_path skeleton_path
    set written [dict get [lindex [dict get [source $skeleton_path] state] 0] attrs table]
    set direct [dict get [lindex [dict get [kit::skeleton [kit::liberty_path R] ICGx2_ASAP7_75t_R] state] 0] attrs table]
    expr {$written eq $direct}
} -result 1

test kit-5.4 {written skeleton carries no table values or power} -body {
    lassign [kit::write_build DFFASRHQNx1_ASAP7_75t_R [file join $scratch build_r]] conventions_path skeleton_path
    set text [kittest::read_file $skeleton_path]
    lmap word {values leakage internal_power rise_capacitance PreDriver power_down_function} {
        regexp -- $word $text
    }
} -result {0 0 0 0 0 0}

test kit-5.5 {write_build for the other flavours} -body {
    set tails {}
    foreach cell {DFFHQNx1_ASAP7_75t_L ICGx2_ASAP7_75t_SL} {
        foreach path [kit::write_build $cell [file join $scratch build_other]] {
            lappend tails [file tail $path]
        }
    }
    set tails
} -result {conventions_L.tcl DFFHQNx1_ASAP7_75t_L.skeleton conventions_SL.tcl ICGx2_ASAP7_75t_SL.skeleton}

test kit-5.6 {write_build of a made-up cell fails and writes nothing} -body {
    set folder [file join $scratch build_nokit]
    list [catch {kit::write_build DFFHQNx1_nokit $folder} message] \
        [string match *DFFHQNx1_nokit* $message] [file exists $folder]
} -result {1 1 0}

test kit-5.7 {write_build of a cell absent from the kit fails} -body {
    kit::write_build NOCELLx1_ASAP7_75t_R [file join $scratch build_nocell]
} -returnCodes error -match glob -result {*NOCELLx1_ASAP7_75t_R*asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib}

# Roles of a flop

proc kittest::with_flop {skeleton attribute value} {
    set flop [lindex [dict get $skeleton state] 0]
    if {$value eq ""} {
        dict unset flop attrs $attribute
    } else {
        dict set flop attrs $attribute $value
    }
    dict set skeleton state [list $flop]
    return $skeleton
}

test kit-20.1 {roles from the kit: DFFLQNx2 captures on the falling clock edge, DFFHQNx1 and DFFHQNx3 on the rising; each QN shows the captured D inverted} -body {
    set file [kit::liberty_path R]
    lmap cell {DFFLQNx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R} {
        kit::flop_roles [kit::skeleton $file $cell]
    }
} -result {{clock CLK edge fall data D output QN inverted 1} {clock CLK edge rise data D output QN inverted 1} {clock CLK edge rise data D output QN inverted 1}}

test kit-20.2 {the output's sense follows next_state and the function: each negation flips it} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] DFFLQNx2_ASAP7_75t_R]
    set plain [kittest::with_flop $skeleton next_state D]
    set complement $plain
    dict set complement pins QN function IQNN
    set negated $plain
    dict set negated pins QN function !IQN
    lmap case [list $plain $complement $negated] {dict get [kit::flop_roles $case] inverted}
} -result {0 1 1}

test kit-20.3 {a missing, garbled or two-pin clocked_on, or one naming an output, fails} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] DFFLQNx2_ASAP7_75t_R]
    lmap value {{} {!CLK & D} {CLK D} QN !NOPIN} {
        catch {kit::flop_roles [kittest::with_flop $skeleton clocked_on $value]} message
        set message
    }
} -result {{kit: the ff group of DFFLQNx2_ASAP7_75t_R has no clocked_on} {kit: clocked_on '!CLK & D' of DFFLQNx2_ASAP7_75t_R is not one pin or its negation} {kit: clocked_on 'CLK D' of DFFLQNx2_ASAP7_75t_R is not one pin or its negation} {kit: clocked_on 'QN' of DFFLQNx2_ASAP7_75t_R names QN, which is not an input pin} {kit: clocked_on '!NOPIN' of DFFLQNx2_ASAP7_75t_R names NOPIN, which is not an input pin}}

test kit-20.4 {a cell without one ff group, or whose output names no state variable, fails} -body {
    set skeleton [kit::skeleton [kit::liberty_path R] DFFLQNx2_ASAP7_75t_R]
    set none $skeleton
    dict set none state {}
    set stray $skeleton
    dict set stray pins QN function D
    list [catch {kit::flop_roles $none} message] $message [catch {kit::flop_roles $stray} message] $message
} -result {1 {kit: DFFLQNx2_ASAP7_75t_R has 0 ff groups, not one} 1 {kit: function 'D' of QN of DFFLQNx2_ASAP7_75t_R names neither IQN nor IQNN}}

file delete -force $scratch
catch {file delete [file dirname $scratch]}
cleanupTests
