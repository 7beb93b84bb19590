# Usage: CCS_ARC_LIBS="a.lib [b.lib ...]" CCS_ARC_VERILOG=design.v CCS_ARC_CLOCK_EDGE=rising|falling CCS_ARC_LOAD=fF sta -no_init -no_splash -exit sta/ccs_arc.tcl

# The clock's edges have their own slews, so that a lookup at the edge that
# does not clock the flop misses OpenSTA's figure.
set clock_slews {rise 20 fall 40}
set data_slew 30
set data_delay 100
set pi_resistance 0.001

foreach name {CCS_ARC_LIBS CCS_ARC_VERILOG CCS_ARC_CLOCK_EDGE CCS_ARC_LOAD} {
    if {![info exists env($name)] || ![llength $env($name)]} {
        error "$name is not set"
    }
}
set netlist [file normalize $env(CCS_ARC_VERILOG)]
if {![file isfile $netlist]} {
    error "design $netlist does not exist"
}
if {$env(CCS_ARC_CLOCK_EDGE) ni {rising falling}} {
    error "CCS_ARC_CLOCK_EDGE '$env(CCS_ARC_CLOCK_EDGE)' is neither rising nor falling"
}
if {![string is double -strict $env(CCS_ARC_LOAD)] || $env(CCS_ARC_LOAD) <= 0} {
    error "CCS_ARC_LOAD '$env(CCS_ARC_LOAD)' is not a positive load in fF"
}
set output_load $env(CCS_ARC_LOAD)
set clock_edge [dict get {rising rise falling fall} $env(CCS_ARC_CLOCK_EDGE)]
set clock_mark [dict get {rise ^ fall v} $clock_edge]

# Libraries, one scene each
set scenes [dict create]
foreach path $env(CCS_ARC_LIBS) {
    if {![file isfile $path]} {
        error "library $path does not exist"
    }
    set scene [file rootname [file tail $path]]
    if {[dict exists $scenes $scene]} {
        error "two libraries are named $scene"
    }
    dict set scenes $scene [file normalize $path]
    read_liberty [file normalize $path]
}

# Design
read_verilog $netlist
link_design ccs_arc
dict for {scene path} $scenes {
    define_scene $scene -liberty $path
}

# Constraints
set_cmd_units -time ps -capacitance fF -resistance kOhm
create_clock -name clk -period 1000 [get_ports clk]
dict for {edge slew} $clock_slews {
    set_clock_transition -$edge $slew [get_clocks clk]
}
set_input_transition $data_slew [get_ports d]
set_input_delay $data_delay -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports qn]
set_load $output_load [get_ports qn]
set_delay_calculator ccs_ceff

# CLK to QN from the timing path, so that each scene is read on its own
#
# The path points start at flop/QN. We take the clock arrival at flop/CLK
# from the JSON form of the same path: the pin's arrival_max_rise property
# segfaults sta 3.1.0 when asked before timing is updated, and it is a
# maximum over all scenes anyway.
proc arc_delay {scene edge} {
    global clock_edge
    set ends [find_timing_paths -scenes $scene -${edge}_to [get_ports qn]]
    if {[llength $ends] != 1} {
        error "scene $scene: expected one $edge path to qn, found [llength $ends]"
    }
    set points [get_property [lindex $ends 0] points]
    if {[get_full_name [get_property [lindex $points 0] pin]] ne "flop/QN"} {
        error "scene $scene: the $edge path to qn does not start at flop/QN"
    }
    set data_arrival [get_property [lindex $points 0] arrival]

    sta::redirect_string_begin
    try {
        report_checks -scenes $scene -${edge}_to [get_ports qn] -format json
    } finally {
        set json [sta::redirect_string_end]
    }
    if {![regexp {"source_clock_edge": "(\w+)"} $json -> launch] || $launch ne $clock_edge} {
        error "scene $scene: the $edge path to qn is not launched by the $clock_edge edge of clk"
    }
    if {![regexp {"pin": "flop/CLK",[^\}]*"arrival": ([-+0-9.eE]+),} $json -> seconds]} {
        error "scene $scene: the $edge path to qn has no clock arrival at flop/CLK"
    }
    expr {$data_arrival - $seconds * 1e12}
}

proc report_arc {scene load_model} {
    foreach edge {rise fall} {
        sta::redirect_string_begin
        try {
            report_checks -scenes $scene -${edge}_to [get_ports qn] -fields {slew cap} -digits 3
        } finally {
            set text [sta::redirect_string_end]
        }
        puts "report begin $scene $load_model $edge"
        puts [string trimright $text \n]
        puts "report end"
    }
}

# Library setup or hold time of the check at flop/D, empty when sta times none
#
# The path end's margin is the check arc's own table lookup, in seconds
# whatever the command units, with no clock or data arrival folded in.
proc check_time {scene check edge} {
    global clock_mark
    set delay [dict get {setup max hold min} $check]
    set ends [find_timing_paths -scenes $scene -path_delay $delay -${edge}_to [get_pins flop/D]]
    if {![llength $ends]} {
        return {}
    }
    if {[llength $ends] != 1} {
        error "scene $scene: expected one $delay $edge path to flop/D, found [llength $ends]"
    }
    set end [lindex $ends 0]
    if {![$end is_check] || [$end check_role] ne $check
        || [get_full_name [$end pin]] ne "flop/D" || [$end end_transition] ne [dict get {rise ^ fall v} $edge]} {
        error "scene $scene: the $delay $edge path to flop/D does not end in a $edge $check check at flop/D"
    }
    if {[[$end target_clk_edge] transition] ne $clock_mark} {
        error "scene $scene: the $edge $check check at flop/D is not taken at the clock edge that clocks the flop"
    }
    expr {[$end margin] * 1e12}
}

puts "clock_slew = [dict get $clock_slews $clock_edge]"
puts "data_slew = $data_slew"
puts "output_load = $output_load"

# Lumped load
dict for {scene path} $scenes {
    report_arc $scene lumped
    foreach edge {rise fall} {
        puts [format "%s.lumped_%s = %.4f" $scene $edge [arc_delay $scene $edge]]
    }
}

# Setup and hold at flop/D
#
# We time them for a one-library run only. With more than one scene sta
# 3.1.0 takes the check arcs from the library the design was linked against,
# so a second library without tables shows the first one's figures (with a
# warning), and a second library's tables go unseen when the first has none.
# A library without tables gives no check at flop/D, so we print how many
# checks sta found ahead of their figures.
if {[dict size $scenes] == 1} {
    set scene [lindex [dict keys $scenes] 0]
    foreach check {setup hold} {
        set times [dict create]
        foreach edge {rise fall} {
            set time [check_time $scene $check $edge]
            if {$time ne ""} {
                dict set times $edge $time
            }
        }
        puts "$scene.${check}_checks = [dict size $times]"
        dict for {edge time} $times {
            puts [format "%s.%s_%s = %.4f" $scene $check $edge $time]
        }
    }
}

# Same load behind a 1 ohm pi model
#
# ccs_ceff takes the output_current vectors only for a net with a pi model
# whose Rpi and C1 are above zero; on a lumped load it hands the arc to the
# NLDM tables, so the figures above are table lookups. The ccs_dcalc debug
# trace tells us which way each arc went.
#
# With more than one scene OpenSTA 3.1.0 takes the CCS thresholds from the
# supply of the library the design was linked against, so a second corner's
# CCS delay comes out wrong (tt read after ss_droop_hot gave 77.25 ps instead
# of 80.35). We give CCS figures for a one-library run only.
if {[dict size $scenes] == 1} {
    set scene [lindex [dict keys $scenes] 0]
    set half [expr {$output_load / 2.0}]
    set_load 0 [get_ports qn]
    sta::set_pi_model flop/QN $half $pi_resistance $half
    sta::set_elmore flop/QN qn [expr {$pi_resistance * $half}]

    # The first path search runs the delay calculation for both edges; the
    # capture must not wrap arc_delay, whose own capture would cut it short.
    sta::set_debug ccs_dcalc 1
    sta::redirect_string_begin
    try {
        find_timing_paths -scenes $scene -to [get_ports qn]
    } finally {
        set trace [sta::redirect_string_end]
        sta::set_debug ccs_dcalc 0
    }

    set routes [dict create rise 0 fall 0]
    set failures 0
    foreach line [split $trace \n] {
        if {[regexp {^ccs_dcalc: \S+ ([\^v])$} $line -> mark]} {
            dict incr routes [expr {$mark eq "^" ? "rise" : "fall"}]
        } elseif {[string match "delay_calc: CCS failed*" $line]} {
            incr failures
        } elseif {[string trim $line] ne ""} {
            puts $line
        }
    }

    report_arc $scene ccs
    foreach edge {rise fall} {
        puts [format "%s.ccs_%s = %.4f" $scene $edge [arc_delay $scene $edge]]
    }
    puts "ccs_route_rise = [dict get $routes rise]"
    puts "ccs_route_fall = [dict get $routes fall]"
    puts "ccs_failures = $failures"
}
