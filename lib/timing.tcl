# Whole timed paths through OpenSTA: the design, its runs and their checks

package require Tcl 8.6
package require allcorner::kit
package require allcorner::table
package require allcorner::spef
package provide allcorner::timing 1.0

namespace eval timing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root sta paths.tcl]
    variable program sta
    variable seconds 300
    variable calculators {ccs_ceff prima dmp_ceff_elmore}
    variable period 500
    variable module paths
    variable sdf_digits 4
    variable iopath_tolerance 0.002
    variable elmore_share 1e-5
    # A printed figure is get_property's six decimals rounded to four
    variable figure_rounding 0.0000505
    variable time_units {1ps 1 1ns 1000}
    variable cap_units {1ff 1 1pf 1000}
}

# Pins of a flop

# Clock, data and output pin of a flop from its kit skeleton. The timed
# paths are written for flops that capture on the rising clock edge.
proc timing::roles {cell} {
    set roles [kit::flop_roles [kit::skeleton [kit::liberty_path [kit::flavour $cell]] $cell]]
    if {[dict get $roles edge] ne "rise"} {
        error "$cell captures on the falling clock edge, and a timed path takes a rising-edge flop"
    }
    return [dict filter $roles key clock data output]
}

# Design

# The module of the path cases of one cell: per case K a launching and a
# capturing flop joined by net n_K, the capturing flop driving port q_K, and
# one clock port per clock slew
proc timing::design {cell entry} {
    variable module
    package require allcorner::path_gate

    set roles [roles $cell]
    set clock_pin [dict get $roles clock]
    set data_pin [dict get $roles data]
    set output_pin [dict get $roles output]

    set clocks [dict create]
    set ports {}
    set cases [dict create]
    set nets {}
    set instances {}
    set number 0
    foreach case [dict get $entry cases] {
        incr number
        set slew [dict get $case slew]
        set clock {}
        dict for {port clock_slew} $clocks {
            if {$clock_slew == $slew} {
                set clock $port
            }
        }
        if {$clock eq ""} {
            set clock clk_[expr {[dict size $clocks] + 1}]
            dict set clocks $clock $slew
        }
        set id [path_gate::case_id $case]
        if {[dict exists $cases $id]} {
            error "path case $id is listed twice"
        }
        set launch launch_$number
        set capture capture_$number
        set net n_$number
        set q q_$number
        dict set cases $id [dict create launch $launch capture $capture net $net \
            clock $clock slew $slew net_model [dict get $case net] q $q]
        lappend nets [dict create name $net net [dict get $case net] \
            driver [list $launch $output_pin] receiver [list $capture $data_pin]]
        lappend ports $q
        lappend instances \
            [format "  %s %s (.%s(%s), .%s(d), .%s(%s));" $cell $launch $clock_pin $clock $data_pin $output_pin $net] \
            [format "  %s %s (.%s(%s), .%s(%s), .%s(%s));" $cell $capture $clock_pin $clock $data_pin $net $output_pin $q]
    }
    if {![dict size $cases]} {
        error "the entry of $cell has no path cases"
    }

    set inputs [list d {*}[dict keys $clocks]]
    set lines [list "module $module ([join [concat $inputs $ports] {, }]);"]
    foreach port $inputs {
        lappend lines "  input $port;"
    }
    foreach port $ports {
        lappend lines "  output $port;"
    }
    foreach net $nets {
        lappend lines "  wire [dict get $net name];"
    }
    lappend lines "" {*}$instances endmodule
    set verilog [join $lines \n]\n

    dict create module $module cell $cell pins $roles verilog $verilog clocks $clocks \
        cases $cases nets $nets capture_load [dict get $entry capture_load]
}

# The design of the path cases written under folder as paths.v, with the
# SPEF of its nets in the library's units: {design D verilog PATH spef PATH}
proc timing::write_design {cell entry library_path folder} {
    file mkdir $folder
    set design [design $cell $entry]
    set verilog [file join $folder paths.v]
    kit::write_text $verilog [dict get $design verilog]
    set spef [spef::write [file join $folder paths.spef] [dict get $design module] \
        [spef::units $library_path] [dict get $design nets]]
    dict create design $design verilog $verilog spef $spef
}

# Running sta

# Output of one sta run of a script (sta/paths.tcl unless given) with the
# given environment
proc timing::run_sta {environment seconds {script {}}} {
    variable program
    if {$script eq ""} {
        set script $timing::script
    }
    set names [dict keys $environment]
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    try {
        dict for {name value} $environment {
            set ::env($name) $value
        }
        set status [catch {exec timeout $seconds $program -no_init -no_splash -exit $script 2>@1} output options]
    } finally {
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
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
                error "sta timed out after $seconds s\n  $tail"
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

# Figures and report blocks of what sta printed: {figures reports}. A line
# we do not know fails, as does a Warning or Error line anywhere. A report
# block's name matches block_name.
proc timing::parse_output {text {block_name {\S+}}} {
    set figures [dict create]
    set reports [dict create]
    set block {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(Warning|Error)} $line]} {
            error "sta line $number: $line"
        }
        if {$block ne ""} {
            if {$line eq "report end"} {
                dict set reports $block [join $lines \n]
                set block {}
            } else {
                lappend lines $line
            }
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp "^report begin ($block_name)\$" $line -> block]} {
            if {[dict exists $reports $block]} {
                error "sta line $number: report $block printed twice"
            }
            set lines {}
            continue
        }
        if {[regexp {^(\S+) = (.*)$} $line -> name value]} {
            if {![kit::is_number $value]} {
                error "sta line $number: $name is '$value', which is not a number"
            }
            if {[dict exists $figures $name]} {
                error "sta line $number: $name printed twice"
            }
            dict set figures $name $value
            continue
        }
        error "sta line $number is not one we know: $line"
    }
    if {$block ne ""} {
        error "sta output ends inside report $block"
    }
    list $figures $reports
}

# The figures a run must print, exactly: name -> {id edge field}
proc timing::expected_names {design fields} {
    set names [dict create]
    foreach id [dict keys [dict get $design cases]] {
        foreach edge {rise fall} {
            foreach field $fields {
                dict set names $field.$edge.$id [list $id $edge $field]
            }
        }
    }
    return $names
}

proc timing::check_names {figures expected} {
    dict for {name where} $expected {
        if {![dict exists $figures $name]} {
            error "sta printed no '$name = ...' line"
        }
    }
    foreach name [dict keys $figures] {
        if {![dict exists $expected $name]} {
            error "sta printed a figure we do not expect: $name"
        }
    }
}

# Whether the library holds setup tables on the data pin of the design's
# cell. The cell must have every pin the design connects.
proc timing::has_setup {library_path design} {
    set library [kit::parse $library_path]
    set cell [table::cell $library [dict get $design cell] $library_path]
    dict for {role name} [dict get $design pins] {
        dict set pins $role [table::pin $cell $name $library_path]
    }
    set arcs [table::arcs [dict get $pins data] $library_path -related [dict get $design pins clock] -type setup_rising]
    expr {[llength $arcs] > 0}
}

# Capacitance of the data pin on each edge (fF), which OpenSTA adds at the
# far end of each case net
proc timing::data_pin_caps {library_path design} {
    set library [kit::parse $library_path]
    set cell [table::cell $library [dict get $design cell] $library_path]
    set pin [table::pin $cell [dict get $design pins data] $library_path]
    set where "pin [dict get $design pins data] of [dict get $design cell]"
    set factor [dict get [spef::units $library_path] cap_factor]
    dict create rise [expr {$factor * [kit::required $pin rise_capacitance $where $library_path]}] \
        fall [expr {$factor * [kit::required $pin fall_capacitance $where $library_path]}]
}

# OpenSTA's Elmore delay of every case net against ours from the net we
# wrote. Single-precision storage keeps it within 1e-5 of ours, and it is
# printed to 0.000001 ps.
proc timing::check_elmore {figures design caps} {
    variable elmore_share
    dict for {id case} [dict get $design cases] {
        foreach edge {rise fall} {
            set ours [spef::elmore [dict get $case net_model] [dict get $caps $edge]]
            set theirs [dict get $figures elmore.$edge.$id]
            if {abs($theirs - $ours) > $elmore_share * $ours + 0.000001} {
                error [format "OpenSTA holds an Elmore delay of %.6f ps for %s on %s, where our SPEF gives %.6f ps" \
                    $theirs [dict get $case net] $edge $ours]
            }
        }
    }
}

# The result of a run from its figures: {cases {ID {rise FIGURES fall
# FIGURES} ...} iopath {instance I slew S load L rise R fall F}}
proc timing::collect {figures reports design setup caps {elmore 1}} {
    set fields {arrival slew driver_slew driver_arrival}
    if {$setup} {
        lappend fields setup slack
    }
    set expected [expected_names $design $fields]
    foreach name {iopath.load iopath.rise iopath.fall annotation.unannotated annotation.partial} {
        dict set expected $name {}
    }
    if {[dict size $reports]} {
        error "sta printed a report we do not expect: [lindex [dict keys $reports] 0]"
    }
    if {!$setup} {
        foreach name [dict keys $figures] {
            if {[regexp {^(setup|slack)\.} $name]} {
                error "[dict get $design cell] has no setup tables on [dict get $design pins data], yet sta printed $name"
            }
        }
    }
    if {$elmore} {
        foreach name [dict keys [expected_names $design elmore]] {
            dict set expected $name {}
        }
    }
    check_names $figures $expected
    if {$elmore} {
        check_elmore $figures $design $caps
    }

    set cases [dict create]
    dict for {name where} $expected {
        if {[llength $where]} {
            lassign $where id edge field
            dict set cases $id $edge $field [dict get $figures $name]
        }
    }
    foreach section {unannotated partial} {
        if {[dict get $figures annotation.$section] != 0} {
            error "the SPEF leaves [dict get $figures annotation.$section] case nets [expr {$section eq "partial" ? "partly " : ""}]without parasitics"
        }
    }
    set first [lindex [dict values [dict get $design cases]] 0]
    set load [dict get $figures iopath.load]
    if {abs($load - [dict get $design capture_load]) > 0.0001} {
        error "sta put $load fF on [dict get $first q] instead of capture_load [dict get $design capture_load] fF"
    }
    dict create cases $cases iopath [dict create instance [dict get $first capture] \
        slew [dict get $first slew] load $load \
        rise [dict get $figures iopath.rise] fall [dict get $figures iopath.fall]]
}

# What sta/paths.tcl reads of a design
proc timing::sta_design {design digits} {
    variable period
    set cases [dict map {id case} [dict get $design cases] {
        dict remove $case net_model
    }]
    dict create module [dict get $design module] pins [dict get $design pins] \
        clocks [dict get $design clocks] cases $cases \
        capture_load [dict get $design capture_load] period $period digits $digits
}

proc timing::options {arguments allowed} {
    if {[llength $arguments] % 2} {
        error "options '$arguments' are not pairs of -name value"
    }
    set result [dict create]
    foreach {option value} $arguments {
        if {$option ni $allowed} {
            error "option $option is not one of [join $allowed {, }]"
        }
        dict set result $option $value
    }
    return $result
}

proc timing::required_file {path what} {
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    file normalize $path
}

# One timing of the design under one delay calculator
proc timing::run {library_path calculator verilog_path spef_path design args} {
    variable calculators
    variable seconds
    variable sdf_digits
    set options [options $args {-sdf -seconds}]
    if {$calculator ni $calculators} {
        error "delay calculator '$calculator' is not one of [join $calculators {, }]"
    }
    set environment [dict create \
        PATHS_LIBRARY [required_file $library_path library] \
        PATHS_VERILOG [required_file $verilog_path Verilog] \
        PATHS_SPEF [required_file $spef_path SPEF] \
        PATHS_CALCULATOR $calculator \
        PATHS_DESIGN [sta_design $design $sdf_digits]]
    set sdf {}
    if {[dict exists $options -sdf]} {
        set sdf [file normalize [dict get $options -sdf]]
        file mkdir [file dirname $sdf]
        file delete $sdf
        dict set environment PATHS_SDF $sdf
    }
    set limit [expr {[dict exists $options -seconds] ? [dict get $options -seconds] : $seconds}]

    lassign [parse_output [run_sta $environment $limit]] figures reports
    set result [collect $figures $reports $design [has_setup $library_path $design] \
        [data_pin_caps $library_path $design] [expr {$calculator ne "prima"}]]
    if {$sdf ne "" && (![file isfile $sdf] || [file size $sdf] == 0)} {
        error "sta wrote no SDF to $sdf"
    }
    return $result
}

# Reading the SDF back

# Time unit of an SDF's TIMESCALE in ps, and the decimals of its delays
proc timing::sdf_format {text path} {
    if {![regexp {\(TIMESCALE\s+([0-9.]+)\s*(ps|ns)\s*\)} $text -> count unit]} {
        error "SDF $path has no TIMESCALE in ps or ns"
    }
    set factor [expr {$count * [dict get {ps 1 ns 1000} $unit]}]
    set decimals {}
    foreach line [regexp -all -inline -line {^\s*\((?:IOPATH|INTERCONNECT)\s.*$} $text] {
        foreach {match triple} [regexp -all -inline {\(([-0-9.:]+)\)} $line] {
            foreach value [split $triple :] {
                if {$value ne ""} {
                    lappend decimals [string length [lindex [split $value .] 1]]
                }
            }
        }
    }
    set decimals [lsort -unique $decimals]
    if {[llength $decimals] != 1} {
        error "SDF $path gives its delays with [join $decimals { or }] decimals, where one count is read"
    }
    list $factor [lindex $decimals 0]
}

# The rise and fall of an IOPATH of one instance (ps), the max of each triple
proc timing::sdf_iopath {text path instance from to factor} {
    set starts [lmap pair [regexp -all -inline -indices {\(CELL\s} $text] {lindex $pair 0}]
    lappend starts [string length $text]
    set pattern [format {\(IOPATH\s+(?:\(posedge\s+%s\)|%s)\s+%s\s+\(([^()]*)\)\s+\(([^()]*)\)\s*\)} $from $from $to]
    set found {}
    foreach start [lrange $starts 0 end-1] end [lrange $starts 1 end] {
        set block [string range $text $start $end-1]
        if {![regexp {\(INSTANCE\s+([^()\s]+)\s*\)} $block -> name] || $name ne $instance} {
            continue
        }
        foreach {match rise fall} [regexp -all -inline $pattern $block] {
            lappend found [list $rise $fall]
        }
    }
    if {[llength $found] != 1} {
        error "SDF $path holds [llength $found] IOPATHs from $from to $to of $instance instead of 1"
    }
    lmap triple [lindex $found 0] edge {rise fall} {
        set parts [split $triple :]
        set value [lindex $parts end]
        if {![kit::is_number $value]} {
            error "SDF $path: the $edge IOPATH of $instance is '$triple', which has no max value"
        }
        expr {$value * $factor}
    }
}

# Rows of a report_annotated_delay or report_annotated_check table:
# {ROW {total T annotated A missing M} ...}, the sum row as total
proc timing::annotation_rows {text what} {
    set rows [dict create]
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || $trimmed eq "Not" || [regexp {^-+$} $trimmed]
            || [regexp {^(Delay|Check) type\s+Total\s+Annotated\s+Annotated$} $trimmed]} {
            continue
        }
        if {[regexp {^(?:([A-Za-z].*?)\s+)?(\d+)\s+(\d+)\s+(\d+)$} $trimmed -> name total annotated missing]} {
            if {$name eq ""} {
                set name total
            }
            if {[dict exists $rows $name]} {
                error "$what has the row '$name' twice"
            }
            dict set rows $name [dict create total $total annotated $annotated missing $missing]
            continue
        }
        error "$what holds a line we do not know: $line"
    }
    if {![dict exists $rows total]} {
        error "$what has no total row"
    }
    return $rows
}

# Largest gap an arrival read through the SDF may show: half a printed
# digit on each of the two delays the path sums (the launching flop's IOPATH
# and the net's INTERCONNECT), the rounding of the figure in each of the two
# runs, and 0.00001 ps for sta's single-precision delays near 200 ps.
proc timing::sdf_tolerance {factor decimals} {
    variable figure_rounding
    expr {2 * 0.5 * $factor * pow(10, -$decimals) + 2 * $figure_rounding + 0.00001}
}

# Arrivals read through the SDF against the run that wrote it: the largest
# gap, or an error past the tolerance
proc timing::compare_arrivals {read figures design tolerance} {
    set worst 0.0
    foreach id [dict keys [dict get $design cases]] {
        foreach edge {rise fall} {
            set timed [dict get $figures cases $id $edge arrival]
            set value [dict get $read arrival.$edge.$id]
            set gap [expr {abs($value - $timed)}]
            if {$gap > $tolerance} {
                error [format "%s %s arrival through the SDF is %.4f ps, and the run that wrote it timed %.4f ps (%.5f ps apart, over %.5f)" \
                           $id $edge $value $timed $gap $tolerance]
            }
            set worst [expr {max($worst, $gap)}]
        }
    }
    return $worst
}

# A fresh sta reads the SDF in place of the parasitics and must annotate
# every arc and give the arrivals of the run that wrote it
proc timing::sdf_check {library_path verilog_path sdf_path design figures args} {
    variable seconds
    variable figure_rounding
    set options [options $args {-seconds}]
    set limit [expr {[dict exists $options -seconds] ? [dict get $options -seconds] : $seconds}]
    set sdf_path [required_file $sdf_path SDF]
    set handle [open $sdf_path]
    set text [read $handle]
    close $handle
    lassign [sdf_format $text $sdf_path] factor decimals
    set tolerance [sdf_tolerance $factor $decimals]

    # The IOPATH of the flop whose arc we check against the table
    set iopath [dict get $figures iopath]
    set instance [dict get $iopath instance]
    set written [sdf_iopath $text $sdf_path $instance [dict get $design pins clock] [dict get $design pins output] $factor]
    set rounding [expr {0.5 * $factor * pow(10, -$decimals) + $figure_rounding}]
    foreach edge {rise fall} value $written {
        set timed [dict get $iopath $edge]
        if {abs($value - $timed) > $rounding} {
            error [format "SDF %s gives the %s IOPATH of %s as %.4f ps, and sta timed %.4f ps" \
                       $sdf_path $edge $instance $value $timed]
        }
    }

    set environment [dict create \
        PATHS_LIBRARY [required_file $library_path library] \
        PATHS_VERILOG [required_file $verilog_path Verilog] \
        PATHS_READ_SDF $sdf_path \
        PATHS_DESIGN [sta_design $design $decimals]]
    lassign [parse_output [run_sta $environment $limit]] read reports
    check_names $read [expected_names $design arrival]

    set counts {}
    foreach {report what} {annotated_delay {delay arcs} annotated_check {check arcs}} {
        if {![dict exists $reports $report]} {
            error "sta printed no $report report"
        }
        set rows [annotation_rows [dict get $reports $report] "the $report report"]
        dict for {row numbers} $rows {
            if {[dict get $numbers missing] != 0} {
                error "the SDF leaves [dict get $numbers missing] of [dict get $numbers total] $row unannotated"
            }
        }
        lappend counts "[dict get $rows total total] $what"
    }
    foreach report [dict keys $reports] {
        if {$report ni {annotated_delay annotated_check}} {
            error "sta printed a report we do not expect: $report"
        }
    }
    set delays [annotation_rows [dict get $reports annotated_delay] "the annotated_delay report"]
    set cases [dict size [dict get $design cases]]
    foreach {row count} [list {cell arcs} [expr {2 * $cases}] {internal net arcs} $cases] {
        if {![dict exists $delays $row] || [dict get $delays $row total] != $count} {
            set total [expr {[dict exists $delays $row] ? [dict get $delays $row total] : 0}]
            error "the annotated_delay report counts $total $row, where the design has $count"
        }
    }

    set worst [compare_arrivals $read $figures $design $tolerance]
    format "SDF annotates all %s; %d arrivals within %.5f ps of the timed ones (largest gap %.5f ps); %s IOPATH rise %.4f fall %.4f ps" \
        [join $counts { and }] [expr {2 * $cases}] $tolerance $worst $instance {*}$written
}

# The clock to output arc of the first capturing flop against our own lookup
# of the written table
#
# With no resistance on its net, ccs_ceff takes the NLDM table, so the two
# differ only by the printed four decimals and single-precision storage. We
# allow 0.002 ps, as for the lumped CLK to QN figures of the arc check.
proc timing::iopath_check {library_path cell figures} {
    variable iopath_tolerance
    set roles [roles $cell]
    set iopath [dict get $figures iopath]
    set slew [dict get $iopath slew]
    set load [dict get $iopath load]
    set tables [dict create]
    foreach edge {rise fall} {
        dict set tables $edge [table_delay $library_path $cell [dict get $roles clock] [dict get $roles output] $edge $slew $load]
    }
    if {abs([dict get $tables rise] - [dict get $tables fall]) <= 2 * $iopath_tolerance} {
        error [format "cell_rise and cell_fall of %s at %g ps, %g fF lie within %g ps of each other, so a swapped edge would pass" \
                   $cell $slew $load [expr {2 * $iopath_tolerance}]]
    }
    set parts {}
    foreach edge {rise fall} {
        set table [dict get $tables $edge]
        set timed [dict get $iopath $edge]
        if {abs($timed - $table) > $iopath_tolerance} {
            error [format "%s %s IOPATH %.4f ps differs from cell_%s %.4f ps by more than %g ps" \
                       [dict get $iopath instance] $edge $timed $edge $table $iopath_tolerance]
        }
        lappend parts [format "%s table %.4f sta %.4f" $edge $table $timed]
    }
    format "%s IOPATH at %g ps, %g fF: %s" [dict get $iopath instance] $slew $load [join $parts {; }]
}

# Value of cell_rise or cell_fall of a cell's arc at slew (ps) and load
# (fF), in ps
proc timing::table_delay {library_path cell related output edge slew load} {
    variable time_units
    variable cap_units
    set library [kit::parse $library_path]
    set time_unit [string tolower [kit::required $library time_unit library $library_path]]
    if {![dict exists $time_units $time_unit]} {
        error "$library_path: time_unit '$time_unit' is not one we read"
    }
    set cap_nodes [kit::children $library complex capacitive_load_unit]
    if {[llength $cap_nodes] != 1} {
        error "$library_path: expected one complex capacitive_load_unit in library, found [llength $cap_nodes]"
    }
    set cap_unit [string tolower [join [lmap part [lindex $cap_nodes 0 2] {string trim $part}] ""]]
    if {![dict exists $cap_units $cap_unit]} {
        error "$library_path: capacitive_load_unit '$cap_unit' is not one we read"
    }
    set time_factor [dict get $time_units $time_unit]
    set cap_factor [dict get $cap_units $cap_unit]

    set pin [table::pin [table::cell $library $cell $library_path] $output $library_path]
    set arcs [table::arcs $pin $library_path -related $related]
    if {[llength $arcs] != 1} {
        error "$library_path: expected one timing arc from $related to $output in $cell, found [llength $arcs]"
    }
    set where "cell_$edge of $cell $related to $output"
    set table [table::read $library [table::group [lindex $arcs 0] cell_$edge $where $library_path] $where $library_path]
    set point [dict create \
        input_net_transition [expr {$slew / double($time_factor)}] \
        total_output_net_capacitance [expr {$load / double($cap_factor)}]]
    expr {[table::lookup $table $point] * $time_factor}
}

# Least setup slack of a run: {ID EDGE SLACK}, empty when the library has
# no setup tables
proc timing::least_slack {figures} {
    set least {}
    dict for {id edges} [dict get $figures cases] {
        foreach edge {rise fall} {
            if {![dict exists $edges $edge slack]} {
                continue
            }
            set slack [dict get $edges $edge slack]
            if {![llength $least] || $slack < [lindex $least 2]} {
                set least [list $id $edge $slack]
            }
        }
    }
    return $least
}
