# Tests for lib/netlist.tcl

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::netlist

set scratch [file join $repo build tests netlist]
file delete -force $scratch
file mkdir $scratch

set cell DFFHQNx1_ASAP7_75t_R
set kit_sp [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.sp]

namespace eval nettest {}

# The cell's lines as the kit file has them: continuations joined, comments
# and blank lines dropped, every subcircuit of the cell and its PM_ parts
proc nettest::kit_lines {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            lset joined end "[lindex $joined end] [string trim [string range $line 1 end]]"
        } else {
            lappend joined [string trim $line]
        }
    }
    set lines {}
    set inside 0
    foreach line $joined {
        if {[regexp {^\.subckt (\S+)} $line -> name] && ($name eq $cell || [string match PM_$cell%* $name])} {
            set inside 1
        }
        if {$inside && $line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
        if {[string match .ends* $line]} {
            set inside 0
        }
    }
    return $lines
}

# What ngspice should get from one kit line: no $ annotations, and a
# device named N... without W=
proc nettest::expected {line} {
    set words [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $line] {$*}]
    if {[string match M* $line]} {
        set words [lsearch -all -inline -not -glob $words W=*]
        lset words 0 N[lindex $words 0]
    }
    return [join $words " "]
}

set prepared [netlist::cell $cell]
set kit_lines [nettest::kit_lines $kit_sp $cell]

test netlist-1.1 {every device line starts with N, none with M} -body {
    set devices [lsearch -all -inline -regexp $prepared {^[MmNn]}]
    list [llength $devices] [llength [lsearch -all -inline -regexp $devices {^[Mm]}]] \
        [llength [lsearch -all -inline -regexp $kit_lines {^M}]]
} -result {24 0 24}

test netlist-1.2 {no W= and no $ annotation is left} -body {
    list [llength [lsearch -all -inline -regexp $prepared {(?i)\mW=}]] \
        [llength [lsearch -all -inline -glob $prepared {*$*}]] \
        [llength [lsearch -all -inline -regexp $kit_lines {\mW=}]] \
        [expr {[llength [lsearch -all -inline -glob $kit_lines {*$*}]] > 0}]
} -result {0 0 24 1}

test netlist-1.3 {every kit line comes through with its nodes, names and values} -body {
    set differ {}
    foreach kit $kit_lines ours $prepared {
        if {[nettest::expected $kit] ne $ours} {
            lappend differ [list $kit $ours]
        }
    }
    list [llength $prepared] [llength $kit_lines] [lrange $differ 0 2]
} -result [list [llength $kit_lines] [llength $kit_lines] {}]

test netlist-1.4 {lines read off the kit file} -body {
    lmap line {
        {.subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN}
        {.subckt PM_DFFHQNx1_ASAP7_75t_R%CLK vss 17 9 15 3 1 7 8 4 5 6}
        {.subckt PM_DFFHQNx1_ASAP7_75t_R%8 vss 21 25 52 55 61 64 11 19 13 14 3 4 18 10 15 20 12 16 1 17 9}
        {c1 1 vss 0.00415199f}
        {r1 8 25 3.22357}
        {NM0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2}
        {NM15 N_M15_d N_M15_g N_M15_s VDD pmos_rvt L=2e-08 nfin=3}
        {x_PM_DFFHQNx1_ASAP7_75t_R%CLK vss CLK N_M0_g N_M12_g N_CLK_3 N_CLK_1 N_CLK_7 N_CLK_8 N_CLK_4 N_CLK_5 N_CLK_6 PM_DFFHQNx1_ASAP7_75t_R%CLK}
        {cc_1 N_15_1 N_6_15 0.00756212f}
    } {
        expr {[lsearch -exact $prepared $line] >= 0}
    }
} -result {1 1 1 1 1 1 1 1 1}

test netlist-1.5 {each subcircuit is closed} -body {
    list [llength [lsearch -all -inline -regexp $prepared {^\.subckt}]] \
        [llength [lsearch -all -inline -regexp $prepared {^\.ends}]] \
        [lindex $prepared end]
} -result [list [llength [lsearch -all -inline -regexp $kit_lines {^\.subckt}]] \
    [llength [lsearch -all -inline -regexp $kit_lines {^\.subckt}]] .ends]

test netlist-1.6 {hand-written device with a continued annotation} -body {
    netlist::prepare [netlist::logical_lines "* comment\nM5 a b c d nmos_rvt L=2e-08 W=2.7e-08 nfin=1 \$X=0.5\n+ \$Y=0.2\n\nr1 a b 1.5 \$w=1e-08 \$layer=M1"]
} -result {{NM5 a b c d nmos_rvt L=2e-08 nfin=1} {r1 a b 1.5}}

# Failures

test netlist-2.1 {a cell absent from the kit netlist fails} -body {
    netlist::cell NOCELLx1_ASAP7_75t_R
} -returnCodes error -result {cell NOCELLx1_ASAP7_75t_R is not in the kit netlist}

test netlist-2.2 {nokit as a flavour fails} -body {
    netlist::kit_file nokit
} -returnCodes error -result {unknown flavour 'nokit' (expected R, L or SL)}

test netlist-2.3 {nokit as a cell suffix fails} -body {
    lmap name {DFFHQNx1_nokit DFFHQNx1_ASAP7_75t_nokit} {
        list [catch {netlist::cell $name} message] $message
    }
} -result {{1 {cell name 'DFFHQNx1_nokit' is not an ASAP7 7.5-track cell of flavour R, L or SL}} {1 {cell name 'DFFHQNx1_ASAP7_75t_nokit' is not an ASAP7 7.5-track cell of flavour R, L or SL}}}

test netlist-2.4 {PDK_ROOT unset fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    netlist::cell $cell
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

test netlist-2.5 {a kit without the netlist file fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch empty_pdk]
} -body {
    netlist::cell $cell
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit netlist */empty_pdk/asap7/netlist/asap7sc7p5t_28_R.sp is missing}

test netlist-2.6 {a subcircuit without .ends fails} -body {
    netlist::extract TOYx1_ASAP7_75t_R ".subckt TOYx1_ASAP7_75t_R A Y\nM0 Y A VSS VSS nmos_rvt L=2e-08\n"
} -returnCodes error -result {subcircuit of TOYx1_ASAP7_75t_R has no .ends}

# Written file

test netlist-3.1 {written netlist names its source and holds the prepared lines} -body {
    set path [netlist::write $cell [file join $scratch out]]
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    list [file tail $path] [lindex $lines 0] [expr {[lrange $lines 1 end] eq $prepared}]
} -result {DFFHQNx1_ASAP7_75t_R.sp {* DFFHQNx1_ASAP7_75t_R from asap7sc7p5t_28_R.sp, written by lib/netlist.tcl} 1}

file delete -force $scratch
catch {file delete [file dirname $scratch]}
cleanupTests
