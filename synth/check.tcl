# Usage: tclsh synth/check.tcl -flop CELL [-negedge CELL] LIBERTY [LIBERTY ...]

package require Tcl 8.6

namespace eval synth_check {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    # Test designs by the clock edge of their register
    variable designs {rising counter4 falling counter4_negedge}
    variable flop_count 4
    variable seconds 300
    variable keywords {module input output inout wire reg assign parameter localparam supply0 supply1 tri}
}
lappend auto_path [file join $synth_check::root lib]
package require allcorner::kit

# Running yosys
#
# abc hangs when TERM is unset or dumb and TMPDIR is long, so the child
# always gets TMPDIR=/tmp. With -q yosys prints warnings and errors only,
# so any line on the console fails the run.
proc synth_check::run_yosys {liberty design netlist log} {
    variable root
    variable seconds
    set names {TMPDIR SYNTH_LIBERTY SYNTH_DESIGN SYNTH_NETLIST}
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(TMPDIR) /tmp
    set ::env(SYNTH_LIBERTY) $liberty
    set ::env(SYNTH_DESIGN) $design
    set ::env(SYNTH_NETLIST) $netlist
    try {
        set status [catch {
            exec timeout $seconds yosys -q -l $log -c [file join $root synth map.tcl] 2>@1
        } output options]
    } finally {
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
    regsub {\n?child process exited abnormally$} $output {} output
    set tail [join [lrange [split $output \n] end-5 end] "\n  "]
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set exit [lindex $code 2]
                if {$exit == 124} {
                    error "yosys timed out after $seconds s\n  $tail"
                }
                if {$exit > 128} {
                    error "yosys crashed (signal [expr {$exit - 128}])\n  $tail"
                }
                error "yosys exited with status $exit\n  $tail"
            }
            CHILDKILLED {
                error "yosys crashed ([lindex $code 2])\n  $tail"
            }
            default {
                error "yosys could not be run: $output"
            }
        }
    }
    if {[string trim $output] ne ""} {
        error "yosys printed:\n  $tail"
    }
}

proc synth_check::check_log {text} {
    foreach line [split $text \n] {
        if {[string match "ERROR*" $line]} {
            error "yosys log: $line"
        }
    }
    if {![regexp -line {^End of script\.} $text]} {
        error "yosys log does not reach the end of the script"
    }
}

# Mapped netlist
#
# Returns a dict from cell type to instance count. Every statement must be a
# declaration, an assign or an instance; anything else fails.
proc synth_check::cell_counts {text top} {
    variable keywords
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all -line {//.*$} $text {} text
    if {![regexp [format {(?:^|\n)\s*module\s+%s\s*\(} $top] $text]} {
        error "netlist has no module $top"
    }
    regsub -all {\mendmodule\M} $text {;} text

    set counts [dict create]
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} {
            continue
        }
        set first [lindex [regexp -inline {^\S+} $statement] 0]
        if {$first in $keywords} {
            continue
        }
        if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(} $statement -> type]} {
            error "netlist statement is not one we know: [string range $statement 0 80]"
        }
        dict incr counts [string trimleft $type \\]
    }
    return $counts
}

# The flop must take every register, and no other cell of the merged
# library may appear
proc synth_check::check_counts {counts flop {merged_cells {}}} {
    variable flop_count
    set internal [lsort [lmap type [dict keys $counts] {
        if {[string index $type 0] ne "\$"} continue
        set type
    }]]
    if {[llength $internal]} {
        error "netlist keeps unmapped cells: [join $internal {, }]"
    }
    set found [expr {[dict exists $counts $flop] ? [dict get $counts $flop] : 0}]
    if {$found != $flop_count} {
        error "netlist has $found $flop instances instead of $flop_count"
    }
    foreach cell $merged_cells {
        if {$cell ne $flop && [dict exists $counts $cell]} {
            error "netlist has [dict get $counts $cell] $cell instances where $flop alone should be"
        }
    }
}

# The merged library's cells

proc synth_check::library_cells {liberty} {
    lmap node [kit::children [kit::parse $liberty] group cell] {
        lindex $node 2 0
    }
}

# Clock edge of a flop of the library, rising or falling, from its ff group
proc synth_check::clock_edge {liberty cell} {
    foreach node [kit::children [kit::parse $liberty] group cell] {
        if {[lindex $node 2] ne [list $cell]} {
            continue
        }
        set flops [kit::children $node group ff]
        if {[llength $flops] != 1} {
            error "$cell in $liberty has [llength $flops] ff groups, and we map onto a flop with one"
        }
        set clocked_on [string map {" " ""} [kit::required [lindex $flops 0] clocked_on "the ff group of $cell" $liberty]]
        return [expr {[string index $clocked_on 0] eq "!" ? "falling" : "rising"}]
    }
    error "library $liberty holds no cell $cell"
}

# One design mapped onto one library

proc synth_check::map {liberty top flop} {
    variable root
    set name [file rootname [file tail $liberty]]
    set folder [file join $root build synth]
    file mkdir $folder
    set netlist [file join $folder ${top}_$name.v]
    set log [file join $folder ${top}_$name.log]
    file delete $netlist $log

    run_yosys [file normalize $liberty] [file join $root tests cases $top.v] $netlist $log
    foreach {path what} [list $log log $netlist netlist] {
        if {![file isfile $path]} {
            error "yosys wrote no $what ($path)"
        }
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    check_log $text

    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set counts [cell_counts $text $top]
    check_counts $counts $flop [library_cells $liberty]
    set total 0
    dict for {type count} $counts {
        incr total $count
    }
    return "$name $top: $total cells, [join [lmap {type count} [lsort -stride 2 $counts] {format "%d %s" $count $type}] {, }] in $netlist"
}

# One library: the counter on the flop, and the negative-edge counter on the
# falling-edge flop where the library holds it
#
# Yosys reads the library first, so its verdict on a library it cannot
# read is the one printed. dfflibmap can map a register onto a flop of the
# other edge with an inverter on its clock, so each flop's edge is checked.
proc synth_check::check {liberty flop {negedge {}}} {
    variable designs
    if {![file isfile $liberty]} {
        error "library $liberty does not exist"
    }
    set lines [list [map $liberty [dict get $designs rising] $flop]]
    if {[clock_edge $liberty $flop] ne "rising"} {
        error "$flop in $liberty is not a rising-edge flop"
    }
    if {$negedge eq ""} {
        return $lines
    }
    if {$negedge ni [library_cells $liberty]} {
        lappend lines "[file rootname [file tail $liberty]] holds no $negedge, so [dict get $designs falling] is not mapped"
        return $lines
    }
    if {[clock_edge $liberty $negedge] ne "falling"} {
        error "$negedge in $liberty is not a falling-edge flop"
    }
    lappend lines [map $liberty [dict get $designs falling] $negedge]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create -flop {} -negedge {}]
    set arguments $argv
    while {[lindex $arguments 0] in {-flop -negedge} && [llength $arguments] > 1} {
        set arguments [lassign $arguments option value]
        dict set options $option $value
    }
    if {![llength $arguments] || [string match -* [lindex $arguments 0]] || [dict get $options -flop] eq ""} {
        puts stderr "usage: tclsh synth/check.tcl -flop CELL \[-negedge CELL\] LIBERTY \[LIBERTY ...\]"
        exit 1
    }
    set failed 0
    foreach liberty $arguments {
        if {[catch {synth_check::check $liberty [dict get $options -flop] [dict get $options -negedge]} result]} {
            puts "FAIL $liberty: $result"
            set failed 1
        } else {
            foreach line $result {
                puts "ok $line"
            }
        }
    }
    exit $failed
}
