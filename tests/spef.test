# Tests for lib/spef.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::spef
package require allcorner::table
package require allcorner::path_gate

set scratch [file join $repo build tests spef]
file delete -force $scratch
file mkdir $scratch
set cases [file join $repo tests cases]
set library [file join $repo liberty allcorner_ccs_tt.lib]
set units_case [file join $cases spef_units.lib]
set cell DFFHQNx1_ASAP7_75t_R

namespace eval spef_test {
    # OpenSTA holds parasitics in single precision, whose step is 1.2e-7 of
    # the value, and report_net prints six decimals
    variable relative 1e-6
    variable printed 0.5e-6
    variable seconds 10
}

proc spef_test::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spef_test::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A copy of the units case with the first match of pattern replaced
proc spef_test::altered {name pattern replacement} {
    set text [read_text $::units_case]
    if {![regsub -line $pattern $text $replacement text]} {
        error "pattern $pattern is not in $::units_case"
    }
    write_text [file join $::scratch $name] $text
}

proc spef_test::outcome {command} {
    set status [catch {uplevel 1 $command} result]
    list $status $result
}

# Lines of one *D_NET block, from its header to *END
proc spef_test::block {text name} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines "^\\*D_NET $name "]
    if {$first < 0} {
        error "no *D_NET $name"
    }
    set last [lsearch -exact -start $first $lines *END]
    lrange $lines $first $last
}

# Sections of a block: {total conn caps resistors}, caps as {node value},
# resistors as {from to value}
proc spef_test::sections {lines} {
    set total [lindex [lindex $lines 0] 2]
    set part {}
    set conn {}
    set caps {}
    set resistors {}
    foreach line [lrange $lines 1 end-1] {
        if {$line in {*CONN *CAP *RES}} {
            set part $line
            continue
        }
        switch -- $part {
            *CONN {lappend conn $line}
            *CAP {lappend caps [lrange $line 1 end]}
            *RES {lappend resistors [lrange $line 1 end]}
        }
    }
    list $total $conn $caps $resistors
}

proc spef_test::sum {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return $total
}

set pi_net {kind pi cnear 2.0 r 0.3 cfar 2.5}
set line_net {kind line r 1.0 c 10 sections 10}
set ps_units [spef::units $library]
set ns_units [spef::units $units_case]

proc spef_test::entry {name net {driver {launch QN}} {receiver {capture D}}} {
    dict create name $name net $net driver $driver receiver $receiver
}

# Units

test spef-1.1 {the kit's Liberty and ours are in ps, fF and kOhm, with factors 1} -body {
    list [spef::units [kit::liberty_path R]] [spef::units $library]
} -result {{T_UNIT {1 PS} C_UNIT {1 FF} R_UNIT {1 KOHM} cap_factor 1.0 res_factor 1.0} {T_UNIT {1 PS} C_UNIT {1 FF} R_UNIT {1 KOHM} cap_factor 1.0 res_factor 1.0}}

test spef-1.2 {a library in 1ns, 1pf and 1ohm} -body {
    set ns_units
} -result {T_UNIT {1 NS} C_UNIT {1 PF} R_UNIT {1 OHM} cap_factor 1000.0 res_factor 0.001}

test spef-1.3 {a missing, doubled or unknown unit fails, as does a missing library} -body {
    set results {}
    foreach {name pattern replacement} [list \
        no_cap.lib {^\s*capacitive_load_unit.*$} {} \
        two_cap.lib {^(\s*capacitive_load_unit.*)$} "\\1\n\\1" \
        no_time.lib {^\s*time_unit.*$} {} \
        no_res.lib {^\s*pulling_resistance_unit.*$} {} \
        furlong_time.lib {"1ns"} {"1furlong"} \
        furlong_cap.lib {\(1, pf\)} {(1, furlong)} \
        furlong_res.lib {"1ohm"} {"1furlong"} \
        bare_cap.lib {\(1, pf\)} {(1)}] {
        set path [spef_test::altered $name $pattern $replacement]
        lassign [spef_test::outcome [list spef::units $path]] status message
        lappend results $name $status [regsub -all {\S*/} $message {}]
    }
    lappend results missing [lindex [spef_test::outcome [list spef::units [file join $scratch missing.lib]]] 0]
} -result {no_cap.lib 1 {spef: expected one capacitive_load_unit in no_cap.lib, found 0} two_cap.lib 1 {spef: expected one capacitive_load_unit in two_cap.lib, found 2} no_time.lib 1 {kit: attribute time_unit is missing from the library group in no_time.lib} no_res.lib 1 {kit: attribute pulling_resistance_unit is missing from the library group in no_res.lib} furlong_time.lib 1 {spef: time_unit '1furlong' in furlong_time.lib is not a unit we write (1ps or 1ns)} furlong_cap.lib 1 {spef: capacitive_load_unit '1furlong' in furlong_cap.lib is not a unit we write (1ff or 1pf)} furlong_res.lib 1 {spef: pulling_resistance_unit '1furlong' in furlong_res.lib is not a unit we write (1kohm or 1ohm)} bare_cap.lib 1 {spef: capacitive_load_unit '1' in bare_cap.lib is not a unit we write (1ff or 1pf)} missing 1}

test spef-1.4 {garbled units given to the writer fail} -body {
    set results {}
    foreach units [list \
        {T_UNIT {1 PS} C_UNIT {1 FF}} \
        [dict replace $ps_units cap_factor 0] \
        [dict replace $ps_units res_factor -1] \
        [dict replace $ps_units R_UNIT KOHM] \
        {T_UNIT}] {
        lappend results [lindex [spef_test::outcome [list spef::text spef_pair $units [list [spef_test::entry n1 $pi_net]]]] 0]
    }
    set results
} -result {1 1 1 1 1}

# Nets that are refused

test spef-2.1 {a garbled net fails: not a dict, an unknown kind, a negative r, a missing field, a line of 0 or 2.5 sections} -body {
    set results {}
    foreach net {
        {kind pi cnear}
        {kind star c 1}
        {kind pi cnear 2.0 r -0.3 cfar 2.5}
        {kind pi cnear 2.0 cfar 2.5}
        {kind line r 1.0 c 10 sections 0}
        {kind line r 1.0 c 10 sections 2.5}
    } {
        lappend results {*}[spef_test::outcome [list spef::text spef_pair $ps_units [list [spef_test::entry n1 $net]]]]
    }
    set results
} -result {1 {spef: net n1: net 'kind pi cnear' is not a dict with a kind} 1 {spef: net n1: net kind 'star' is not lumped, pi or line} 1 {spef: net n1: r '-0.3' of the pi net is not a positive number} 1 {spef: net n1: pi net has no r} 1 {spef: net n1: sections '0' of the line net is not a positive number} 1 {spef: net n1: sections '2.5' of the line net is not a whole number}}

test spef-2.2 {a lumped net fails, because it has no resistance} -body {
    spef::text spef_pair $ps_units [list [spef_test::entry n1 {kind lumped c 5}]]
} -returnCodes error -result {spef: net n1 is lumped and has no resistance, so its receiver pin would not be connected}

test spef-2.3 {two nets of one name, an empty or escaped name, a malformed driver or receiver, a pin on two nets, a garbled entry fail} -body {
    set results {}
    foreach nets [list \
        [list [spef_test::entry n1 $pi_net] [spef_test::entry n1 $line_net {capture QN} {launch D}]] \
        [list [spef_test::entry {} $pi_net]] \
        [list [spef_test::entry n/1 $pi_net]] \
        [list [spef_test::entry n1 $pi_net {launch}]] \
        [list [spef_test::entry n1 $pi_net {launch QN} {capture D extra}]] \
        [list [spef_test::entry n1 $pi_net {launch QN} {capture {}}]] \
        [list [spef_test::entry n1 $pi_net {launch QN} {launch QN}]] \
        [list [spef_test::entry n1 $pi_net] [spef_test::entry n2 $line_net {capture QN} {capture D}]] \
        [list [dict remove [spef_test::entry n1 $pi_net] receiver]] \
        [list [dict replace [spef_test::entry n1 $pi_net] cell DFFHQNx1_ASAP7_75t_R]] \
        [list {name}] \
        {}] {
        lappend results {*}[spef_test::outcome [list spef::text spef_pair $ps_units $nets]]
    }
    set results
} -result {1 {spef: net n1 is given twice} 1 {spef: net name '' is empty or needs escaping, which we do not write} 1 {spef: net name 'n/1' is empty or needs escaping, which we do not write} 1 {spef: driver 'launch' of net n1 is not {INSTANCE PIN} of plain names} 1 {spef: receiver 'capture D extra' of net n1 is not {INSTANCE PIN} of plain names} 1 {spef: receiver 'capture {}' of net n1 is not {INSTANCE PIN} of plain names} 1 {spef: net n1 drives its own receiver pin launch:QN} 1 {spef: pin capture:D is on nets n1 and n2} 1 {spef: net entry 'name n1 net {kind pi cnear 2.0 r 0.3 cfar 2.5} driver {launch QN}' is not {name NET net NETDICT driver {INSTANCE PIN} receiver {INSTANCE PIN}}} 1 {spef: net entry 'name n1 net {kind pi cnear 2.0 r 0.3 cfar 2.5} driver {launch QN} receiver {capture D} cell DFFHQNx1_ASAP7_75t_R' is not {name NET net NETDICT driver {INSTANCE PIN} receiver {INSTANCE PIN}}} 1 {spef: net entry 'name' is not {name NET net NETDICT driver {INSTANCE PIN} receiver {INSTANCE PIN}}} 1 {spef: no nets to write for spef_pair}}

test spef-2.4 {an empty or escaped design name fails} -body {
    lmap design {{} {spef pair}} {
        lindex [spef_test::outcome [list spef::text $design $ps_units [list [spef_test::entry n1 $pi_net]]]] 0
    }
} -result {1 1}

# Written nets

test spef-3.1 {the header, and the same text on a second call} -body {
    set nets [list [spef_test::entry n_pi $pi_net]]
    set text [spef::text spef_pair $ps_units $nets]
    list [lrange [split $text \n] 0 14] [expr {$text eq [spef::text spef_pair $ps_units $nets]}]
} -result {{{*SPEF "IEEE 1481-1998"} {*DESIGN "spef_pair"} {*DATE "not recorded"} {*VENDOR "allcorner_ccs"} {*PROGRAM "allcorner_ccs"} {*VERSION "1.0"} {*DESIGN_FLOW "PIN_CAP NONE"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} {*T_UNIT 1 PS} {*C_UNIT 1 FF} {*R_UNIT 1 KOHM} {*L_UNIT 1 HENRY} {}} 1}

test spef-3.2 {a pi net: C1 on the driver pin, R between the pins, C2 on the receiver pin, the total on *D_NET} -body {
    spef_test::block [spef::text spef_pair $ps_units [list [spef_test::entry n_pi $pi_net]]] n_pi
} -result {{*D_NET n_pi 4.5} *CONN {*I launch:QN O} {*I capture:D I} *CAP {1 launch:QN 2} {2 capture:D 2.5} *RES {1 launch:QN capture:D 0.3} *END}

test spef-3.3 {a line of 10 sections: 10 capacitors and resistors, nodes n_line:1 to n_line:9, no capacitor on the driver pin, sums equal to the net} -body {
    set text [spef::text spef_pair $ps_units [list [spef_test::entry n_line $line_net {capture QN} {launch D}]]]
    lassign [spef_test::sections [spef_test::block $text n_line]] total conn caps resistors
    set nodes [lmap cap $caps {lindex $cap 0}]
    set path [concat [lmap resistor $resistors {lindex $resistor 0}] [list [lindex $resistors end 1]]]
    set c [spef_test::sum [lmap cap $caps {lindex $cap 1}]]
    set r [spef_test::sum [lmap resistor $resistors {lindex $resistor 2}]]
    list $total $conn [llength $caps] [llength $resistors] $nodes $path \
        [lsort -unique [lmap cap $caps {lindex $cap 1}]] [lsort -unique [lmap resistor $resistors {lindex $resistor 2}]] \
        [expr {abs($c - 10) <= 10 * 0.5e-9}] [expr {abs($r - 1) <= 10 * 0.5e-10}]
} -result {10 {{*I capture:QN O} {*I launch:D I}} 10 10 {n_line:1 n_line:2 n_line:3 n_line:4 n_line:5 n_line:6 n_line:7 n_line:8 n_line:9 launch:D} {capture:QN n_line:1 n_line:2 n_line:3 n_line:4 n_line:5 n_line:6 n_line:7 n_line:8 n_line:9 launch:D} 1 0.1 1 1}

test spef-3.4 {a line of 3 sections prints thirds to 10 figures, whose sums equal the net to the printed digits} -body {
    set net {kind line r 2.0 c 7 sections 3}
    lassign [spef_test::sections [spef_test::block [spef::text spef_pair $ps_units [list [spef_test::entry n3 $net]]] n3]] total conn caps resistors
    set c [spef_test::sum [lmap cap $caps {lindex $cap 1}]]
    set r [spef_test::sum [lmap resistor $resistors {lindex $resistor 2}]]
    list $total [lmap cap $caps {lindex $cap 1}] [lmap resistor $resistors {lindex $resistor 2}] \
        [expr {abs($c - 7) <= 3 * 0.5e-9}] [expr {abs($r - 2) <= 3 * 0.5e-10}]
} -result {7 {2.333333333 2.333333333 2.333333333} {0.6666666667 0.6666666667 0.6666666667} 1 1}

test spef-3.5 {a line of 1 section, the least: one capacitor on the receiver pin and one resistor between the pins} -body {
    spef_test::block [spef::text spef_pair $ps_units [list [spef_test::entry n1 {kind line r 1.5 c 4 sections 1}]]] n1
} -result {{*D_NET n1 4} *CONN {*I launch:QN O} {*I capture:D I} *CAP {1 capture:D 4} *RES {1 launch:QN capture:D 1.5} *END}

test spef-3.6 {in ns, pF and ohm a 2 fF capacitor is written 0.002 and a 1 kOhm resistor 1000} -body {
    set text [spef::text spef_pair $ns_units [list [spef_test::entry n_pi {kind pi cnear 2 r 1 cfar 3}]]]
    list [lrange [split $text \n] 10 12] [spef_test::block $text n_pi]
} -result {{{*T_UNIT 1 NS} {*C_UNIT 1 PF} {*R_UNIT 1 OHM}} {{*D_NET n_pi 0.005} *CONN {*I launch:QN O} {*I capture:D I} *CAP {1 launch:QN 0.002} {2 capture:D 0.003} *RES {1 launch:QN capture:D 1000} *END}}

test spef-3.7 {numbers keep at least 10 significant figures, whole numbers all of theirs, and never take an exponent} -body {
    lmap value {1e-5 0.01 1.234567 123456.789 12345678901.5 1.0 0.1} {spef::number $value}
} -result {0.00001 0.01 1.234567 123456.789 12345678902 1 0.1}

test spef-3.8 {write creates the folder and returns the path of the text} -body {
    set path [file join $scratch new folder pair.spef]
    set nets [list [spef_test::entry n_pi $pi_net]]
    list [expr {[spef::write $path spef_pair $ps_units $nets] eq $path}] \
        [expr {[spef_test::read_text $path] eq [spef::text spef_pair $ps_units $nets]}]
} -result {1 1}

# OpenSTA read-back

# Output of one OpenSTA run, which fails on a missing sta, a time-out, a
# crash or a non-zero exit
proc spef_test::run_sta {script settings {limit {}}} {
    variable seconds
    if {$limit eq ""} {
        set limit $seconds
    }
    # auto_execok keeps what it found under an earlier PATH
    unset -nocomplain ::auto_execs(sta) ::auto_execs(timeout)
    if {[auto_execok sta] eq "" || [auto_execok timeout] eq ""} {
        error "sta or timeout is not on PATH"
    }
    set saved [array get ::env]
    array set ::env $settings
    try {
        set status [catch {exec timeout $limit sta -no_init -no_splash -exit $script 2>@1} output options]
    } finally {
        foreach name [dict keys $settings] {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
    if {!$status} {
        return $output
    }
    set code [dict get $options -errorcode]
    regsub {\n?child process exited abnormally$} $output {} output
    set tail [join [lrange [split $output \n] end-5 end] "\n  "]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            set exit [lindex $code 2]
            if {$exit == 124} {
                error "sta timed out after $limit s\n  $tail"
            }
            if {$exit > 128} {
                error "sta crashed (signal [expr {$exit - 128}])\n  $tail"
            }
            error "sta exited with status $exit\n  $tail"
        }
        CHILDKILLED {
            error "sta crashed ([lindex $code 2])\n  $tail"
        }
        default {
            error "sta could not be run: $output"
        }
    }
}

# Figures of tests/cases/spef_readback.tcl: a dict of net, edge and name
# (wire, near, rpi, far, elmore) in fF, kOhm and ps. Every line must be
# known, and every figure of both nets and edges present.
proc spef_test::parse_readback {text} {
    set figures [dict create]
    set reports [dict create]
    set block {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^(Warning|Error)} $line]} {
            error "sta line $number: $line"
        }
        if {$block ne ""} {
            if {$line eq "report end"} {
                dict set reports $block $lines
                set block {}
            } else {
                lappend lines $line
            }
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^report begin (\S+)$} $line -> block]} {
            set lines {}
            continue
        }
        if {[regexp {^pi (\S+) (rise|fall) (\S+) (\S+) (\S+)$} $line -> net edge near rpi far]} {
            foreach value [list $near $rpi $far] {
                if {![kit::is_number $value]} {
                    error "sta line $number: '$value' is not a number"
                }
            }
            dict set figures $net $edge near [expr {$near * 1e15}]
            dict set figures $net $edge rpi [expr {$rpi * 1e-3}]
            dict set figures $net $edge far [expr {$far * 1e15}]
            continue
        }
        if {[regexp {^elmore (\S+) (rise|fall) (\S+)$} $line -> net edge elmore] && [kit::is_number $elmore]} {
            dict set figures $net $edge elmore [expr {$elmore * 1e12}]
            continue
        }
        error "sta line $number is not one we read: $line"
    }
    if {$block ne ""} {
        error "sta report $block has no end"
    }

    foreach net {n_pi n_line} {
        if {![dict exists $reports $net]} {
            error "sta printed no report_net of $net"
        }
        set wire [lsearch -all -inline -regexp [dict get $reports $net] {^\s*Wire capacitance:}]
        if {[llength $wire] != 1
            || ![regexp {^\s*Wire capacitance: ([0-9.]+)(?:-([0-9.]+))?$} [lindex $wire 0] -> least most]} {
            error "report_net of $net has no one Wire capacitance line"
        }
        if {$most eq ""} {
            set most $least
        }
        dict set figures $net wire [list $least $most]
        foreach edge {rise fall} {
            foreach name {near rpi far elmore} {
                if {![dict exists $figures $net $edge $name]} {
                    error "sta printed no $name of $net on $edge"
                }
            }
        }
    }
    return $figures
}

proc spef_test::near {ours theirs} {
    variable relative
    expr {abs($theirs - $ours) <= $relative * abs($ours)}
}

# Figures that differ from ours, as {net edge name ours theirs}. The pi net
# is read as OpenSTA's reduced pi model of itself plus the pin, and both nets
# by their Elmore delay to the receiver, R (cfar + Cpin) for the pi and
# R (C (N + 1) / 2N + Cpin) for a line of N sections.
proc spef_test::compare_readback {figures pi line pins} {
    variable printed
    variable relative
    set gaps {}
    foreach {net total} [list n_pi [gate::net_total $pi] n_line [gate::net_total $line]] {
        foreach value [dict get $figures $net wire] {
            if {abs($value - $total) > $printed + $relative * $total} {
                lappend gaps [list $net wire $total $value]
            }
        }
    }
    foreach edge {rise fall} {
        set pin [dict get $pins $edge]
        set ours [dict create \
            near [dict get $pi cnear] \
            rpi [dict get $pi r] \
            far [expr {[dict get $pi cfar] + $pin}] \
            elmore_r [dict get $pi r]]
        set theirs [dict get $figures n_pi $edge]
        dict set theirs elmore_r [expr {[dict get $theirs elmore] / ([dict get $pi cfar] + $pin)}]
        dict for {name value} $ours {
            if {![near $value [dict get $theirs $name]]} {
                lappend gaps [list n_pi $edge $name $value [dict get $theirs $name]]
            }
        }

        set sections [dict get $line sections]
        set load [expr {[dict get $line c] * ($sections + 1) / (2.0 * $sections) + $pin}]
        set r [expr {[dict get $figures n_line $edge elmore] / $load}]
        if {![near [dict get $line r] $r]} {
            lappend gaps [list n_line $edge elmore_r [dict get $line r] $r]
        }
    }
    return $gaps
}

# The pi net and the line of the DFFHQNx1 path cases that come first
set path_nets [lmap case [dict get [path_gate::cases $cell] cases] {dict get $case net}]
set path_pi [lindex $path_nets [lsearch -index 1 $path_nets pi]]
set path_line [lindex $path_nets [lsearch -index 1 $path_nets line]]

# Pin capacitance of D under max, which OpenSTA adds to the far end
set d_pin [table::pin [table::cell [kit::parse $library] $cell $library] D $library]
set d_caps [dict create \
    rise [kit::required $d_pin rise_capacitance "pin D" $library] \
    fall [kit::required $d_pin fall_capacitance "pin D" $library]]

proc spef_test::readback {name units} {
    set nets [list \
        [entry n_pi $::path_pi {launch QN} {capture D}] \
        [entry n_line $::path_line {capture QN} {launch D}]]
    set path [spef::write [file join $::scratch $name.spef] spef_pair $units $nets]
    set output [run_sta [file join $::cases spef_readback.tcl] [list \
        SPEF_LIBERTY $::library SPEF_VERILOG [file join $::cases spef_pair.v] SPEF_FILE $path]]
    compare_readback [parse_readback $output] $::path_pi $::path_line $::d_caps
}

test spef-4.1 {the path cases hold a pi net and a line} -body {
    list [dict get $path_pi kind] [dict get $path_line kind]
} -result {pi line}

test spef-4.2 {OpenSTA reads back the pi net and the line in ps, fF and kOhm: wire capacitance, pi model and Elmore resistance equal ours} -body {
    spef_test::readback ps_ff_kohm $ps_units
} -result {}

test spef-4.3 {OpenSTA reads back the same nets written in ns, pF and ohm} -body {
    spef_test::readback ns_pf_ohm $ns_units
} -result {}

# The read-back harness

set good_output {report begin checks
report end
report begin n_pi
 Wire capacitance: 4.500000-4.500000
report end
pi n_pi rise 2.000000007e-15 3.000000000e+02 3.042999956e-15
elmore n_pi rise 9.128999640e-13
pi n_pi fall 2.000000007e-15 3.000000000e+02 3.042299883e-15
elmore n_pi fall 9.126899540e-13
report begin n_line
 Wire capacitance: 10.000000-10.000001
report end
pi n_line rise 1.375263763e-15 5.326500854e+02 9.167736591e-15
elmore n_line rise 6.043000302e-12
pi n_line fall 1.375155978e-15 5.326182251e+02 9.167143668e-15
elmore n_line fall 6.042299907e-12
}

test spef-5.1 {the harness reads a good run, and a wire or Elmore figure just past its limit is a gap, above and below} -body {
    set good [spef_test::parse_readback $good_output]
    set nets {{kind pi cnear 2.0 r 0.3 cfar 2.5} {kind line r 1.0 c 10 sections 10}}
    set pins {rise 0.543 fall 0.5423}
    set results [list [spef_test::compare_readback $good {*}$nets $pins]]

    # 4.5 fF allows 0.5e-6 + 4.5e-6 fF
    foreach wire {{4.5 4.5000051} {4.4999949 4.5} {4.5000049 4.4999951}} {
        set figures $good
        dict set figures n_pi wire $wire
        lappend results [lmap gap [spef_test::compare_readback $figures {*}$nets $pins] {lrange $gap 0 1}]
    }

    # The line of 1 kOhm and 10 fF into 0.5423 fF has 6.0423 ps
    foreach share {1.1e-6 -1.1e-6 0.9e-6 -0.9e-6} {
        set figures $good
        dict set figures n_line fall elmore [expr {6.0423 * (1 + $share)}]
        lappend results [lmap gap [spef_test::compare_readback $figures {*}$nets $pins] {lrange $gap 0 2}]
    }
    set results
} -result {{} {{n_pi wire}} {{n_pi wire}} {} {{n_line fall elmore_r}} {{n_line fall elmore_r}} {} {}}

test spef-5.2 {a Warning or Error line, an unknown line, a missing figure or report, an empty pi model, an open report fail} -body {
    set results {}
    foreach {pattern replacement} {
        {report begin checks\n} {report begin checks\nWarning: spef_pair.spef line 3, unknown field.\n}
        {\n$} {\nError: sta crashed\n}
        {elmore n_pi rise} {elmore_n_pi rise}
        {elmore n_line fall [^\n]*\n} {}
        {report begin n_line\n[^\n]*\nreport end\n} {}
        {pi n_pi fall [^\n]*\n} {pi n_pi fall \n}
        { Wire capacitance: 4.500000-4.500000\n} {}
        {elmore n_line fall [^\n]*\n$} {elmore n_line fall 6.0e-12\nreport begin tail\n}
    } {
        set replacement [string map [list {\n} \n] $replacement]
        if {![regsub $pattern $good_output $replacement text]} {
            error "pattern $pattern is not in the good output"
        }
        lappend results [regsub {^sta line \d+} [lindex [spef_test::outcome [list spef_test::parse_readback $text]] 1] {sta line N}]
    }
    set results
} -result {{sta line N: Warning: spef_pair.spef line 3, unknown field.} {sta line N: Error: sta crashed} {sta line N is not one we read: elmore_n_pi rise 9.128999640e-13} {sta printed no elmore of n_line on fall} {sta printed no report_net of n_line} {sta line N is not one we read: pi n_pi fall } {report_net of n_pi has no one Wire capacitance line} {sta report tail has no end}}

test spef-5.3 {a missing sta, a crash, a time-out and a missing SPEF fail the run} -body {
    set results {}
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch empty_path]
    try {
        lappend results [spef_test::outcome [list spef_test::run_sta [file join $cases spef_readback.tcl] {}]]
    } finally {
        set ::env(PATH) $saved
    }
    set crash [spef_test::write_text [file join $scratch crash.tcl] "exec kill -KILL \[pid\]\n"]
    lappend results [string match {sta crashed*} [lindex [spef_test::outcome [list spef_test::run_sta $crash {}]] 1]]
    set slow [spef_test::write_text [file join $scratch slow.tcl] "after 5000\n"]
    lappend results [lindex [split [lindex [spef_test::outcome [list spef_test::run_sta $slow {} 1]] 1] \n] 0]
    set settings [list SPEF_LIBERTY $library SPEF_VERILOG [file join $cases spef_pair.v] SPEF_FILE [file join $scratch missing.spef]]
    set outcome [spef_test::outcome {spef_test::parse_readback [spef_test::run_sta [file join $cases spef_readback.tcl] $settings]}]
    lappend results [lindex $outcome 0] [lindex [split [lindex $outcome 1] \n] 0]
} -result {{1 {sta or timeout is not on PATH}} 1 {sta timed out after 1 s} 1 {sta exited with status 1}}

test spef-6.1 {Elmore delay against a hand calculation: 1 kOhm into 2.5 fF and 0.5 fF of pin is 3 ps, and a line of 2 sections of 1 kOhm and 10 fF with 0.5 fF of pin is 8 ps} -body {
    list [spef::elmore {kind pi cnear 2.0 r 1.0 cfar 2.5} 0.5] \
        [spef::elmore {kind line r 1.0 c 10 sections 2} 0.5] \
        [spef::elmore {kind line r 2.0 c 15 sections 10} 0.0]
} -result {3.0 8.0 16.5}

test spef-6.2 {an Elmore delay of a lumped or garbled net, or with a negative or missing pin capacitance, fails} -body {
    set results {}
    foreach {net pin} {{kind lumped c 3} 0.5 {kind line r 1 c 10 sections 0} 0.5 {kind pi cnear 1 r 1 cfar 1} -0.1 {kind pi cnear 1 r 1 cfar 1} {}} {
        lappend results [catch {spef::elmore $net $pin} message] $message
    }
    set results
} -result {1 {spef: a lumped net has no resistance to give an Elmore delay} 1 {sections '0' of the line net is not a positive number} 1 {spef: pin capacitance '-0.1' is not a number of at least 0} 1 {spef: pin capacitance '' is not a number of at least 0}}

file delete -force $scratch
cleanupTests
