# Cell netlists from the kit's extracted SPICE, prepared for ngspice with OSDI

package provide allcorner::netlist 1.0

namespace eval netlist {}

proc netlist::kit_file {flavour} {
    if {$flavour ni {R L SL}} {
        error "unknown flavour '$flavour' (expected R, L or SL)"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_$flavour.sp]
    if {![file readable $path]} {
        error "kit netlist $path is missing"
    }
    return $path
}

# Join '+' continuations, so each element is one line
proc netlist::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r \t"]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The cell's subcircuit and its PM_ parasitic subcircuits, unchanged
proc netlist::extract {cell text} {
    set out {}
    set inside 0
    set found 0
    foreach line [logical_lines $text] {
        if {!$inside} {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]
                    && ($name eq $cell || [string match "PM_$cell%*" $name])} {
                set inside 1
                if {$name eq $cell} {
                    set found 1
                }
            }
        }
        if {$inside} {
            lappend out $line
            if {[regexp -nocase {^\.ends\M} $line]} {
                set inside 0
            }
        }
    }
    if {!$found} {
        error "cell $cell is not in the kit netlist"
    }
    if {$inside} {
        error "subcircuit of $cell has no .ends"
    }
    return $out
}

# Devices become N... with no W=, and layout annotations ($X=, $w= ...) go
proc netlist::prepare {lines} {
    set out {}
    foreach line $lines {
        if {[string index $line 0] eq "*" || $line eq ""} {
            continue
        }
        regsub -all {\s\$[A-Za-z0-9_]+=\S*} $line {} line
        if {[regexp -nocase {^m\S*\s} $line]} {
            set line N$line
            regsub -nocase -all {\sW=\S+} $line {} line
        }
        lappend out [string trimright $line]
    }
    return $out
}

proc netlist::cell {cell} {
    set flavour [lindex [split $cell _] end]
    if {![regexp {^[A-Za-z0-9]+_ASAP7_75t_(R|L|SL)$} $cell]} {
        error "cell name '$cell' is not an ASAP7 7.5-track cell of flavour R, L or SL"
    }
    set path [kit_file $flavour]
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [prepare [extract $cell $text]]
}

proc netlist::write {cell dir} {
    set lines [cell $cell]
    file mkdir $dir
    set path [file join $dir $cell.sp]
    set handle [open $path w]
    puts $handle "* $cell from [file tail [kit_file [lindex [split $cell _] end]]], written by lib/netlist.tcl"
    puts $handle [join $lines \n]
    close $handle
    return $path
}
