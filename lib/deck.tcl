# Cell deck templates and the context every measurement shares

package require allcorner::spice
package require allcorner::corner
package require allcorner::netlist
package require allcorner::kit
package provide allcorner::deck 1.0

namespace eval deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Print step of every .tran (ps). Stimulus and stop times off this grid
    # can end a run with 'timestep too small' at its stop time, so every
    # time a deck holds must lie on it.
    variable step 0.01
    # Windows of slow corners and flavours: probes run with long windows on
    # the R flavour at the reference corner and on the build's cell and
    # corner, and their ratio scales every window
    variable reference_corner tt
    variable reference_flavour R
    variable probe_factor 2.0
}

# DFFHQNx1_ASAP7_75t_SL -> decks/DFFHQNx1.sp
proc deck::template_path {cell} {
    variable root
    if {![regexp {^([A-Za-z0-9]+)_ASAP7_75t_(R|L|SL)$} $cell -> base]} {
        error "cell name '$cell' is not an ASAP7 7.5-track cell of flavour R, L or SL"
    }
    set path [file join $root decks $base.sp]
    if {![file readable $path]} {
        error "no deck template decks/$base.sp for $cell"
    }
    return $path
}

# The circuit is the text before the first '*@ NAME' line; each such line
# starts a control section
proc deck::parse {text} {
    set circuit {}
    set sections [dict create]
    set name {}
    foreach line [split $text \n] {
        if {[regexp {^\*@ +([a-z_]+) *$} $line -> next]} {
            if {[dict exists $sections $next]} {
                error "deck section '$next' appears twice"
            }
            set name $next
            dict set sections $name {}
            continue
        }
        if {$name eq ""} {
            append circuit $line\n
        } elseif {[string index $line 0] ne "*" && [string trim $line] ne ""} {
            dict append sections $name $line\n
        }
    }
    if {![dict size $sections]} {
        error "deck template has no control sections"
    }
    # Every run starts from the stimulus section, whose minbreak must
    # follow its reset, which restores the deck's own options
    if {[dict exists $sections stimulus]
            && ![regexp {(^|\n)reset\noption minbreak=[0-9.eE+-]+\n} [dict get $sections stimulus]]} {
        error "deck template's stimulus section sets no minbreak right after its reset"
    }
    return [dict create circuit $circuit sections $sections]
}

proc deck::section {context name} {
    set sections [dict get $context template sections]
    if {![dict exists $sections $name]} {
        error "deck template of [dict get $context cell] has no section '$name'"
    }
    return [dict get $sections $name]
}

proc deck::read_binary {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

# Digest of the code that renders and runs a deck. run_batch adds that of
# the run's measurement package; a run whose post is outside every package
# can pass this one among its files.
proc deck::code_digest {} {
    return [spice::package_digest deck]
}

proc deck::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Everything a measurement needs for one cell at one corner
proc deck::context {cell corner conventions skeleton build jobs} {
    set template [parse [read_file [template_path $cell]]]
    set netlist_path [netlist::write $cell [file join $build netlist]]
    set card_path [corner::card_path [dict get $corner card]]
    set roles [kit::flop_roles $skeleton]
    lassign [clock_levels [dict get $roles edge]] idle pulse
    set circuit [spice::render [dict get $template circuit] [dict create \
        card $card_path \
        netlist ../../netlist/$cell.sp \
        vdd [dict get $corner vdd] \
        temp [dict get $corner temp] \
        cell $cell \
        clock_idle $idle \
        clock_pulse $pulse \
        tstep [format %gp $deck::step]]]
    # Netlist, card and OSDI model digests for the cache key, to which
    # run_batch adds the deck, the ngspice version and the measuring code
    set files [list [spice::key [read_file $netlist_path]] [spice::key [read_file $card_path]] \
        [spice::key [read_binary [corner::osdi_path]]]]
    return [dict create cell $cell corner $corner conventions $conventions \
        skeleton $skeleton roles $roles build $build jobs $jobs template $template \
        circuit $circuit files $files]
}

# The clock source's levels as deck expressions: {IDLE PULSE}. The clock
# idles at the level its capturing edge leaves, so edge 1, 3, 5 ... of the
# clock source captures on a rising and a falling-edge flop alike.
proc deck::clock_levels {edge} {
    switch -- $edge {
        rise {return {0 {{vdd}}}}
        fall {return {{{vdd}} 0}}
        default {error "no clock edge '$edge'"}
    }
}

# Level (0 or 1) of the clock source after COUNT of its edges
proc deck::clock_level {roles count} {
    return [expr {([dict get $roles edge] eq "fall") ^ ($count % 2)}]
}

# Full-swing ramp of a table slew: the slew is measured between the slew
# thresholds, so a straight ramp is slew / (upper - lower) long
proc deck::ramp {conventions slew edge} {
    if {[dict get $conventions slew_derate_from_library] != 1} {
        error "slew_derate_from_library [dict get $conventions slew_derate_from_library] is not handled"
    }
    set low [dict get $conventions slew_lower_threshold_pct_$edge]
    set high [dict get $conventions slew_upper_threshold_pct_$edge]
    if {$high <= $low} {
        error "slew thresholds $low and $high of $edge are out of order"
    }
    return [expr {$slew / (($high - $low) / 100.0)}]
}

# Nearest time on the print-step grid
proc deck::grid {value} {
    variable step
    return [expr {round($value / $step) * $step}]
}

# A deck time in ps; one off the grid is an error, not a rounding
proc deck::ps {value} {
    variable step
    set count [expr {$value / $step}]
    if {abs($count - round($count)) > 1e-6} {
        error "time $value ps is off the $step ps print-step grid"
    }
    return [format %.2fp $value]
}

proc deck::ff {value} {
    return [format %.6gf $value]
}

# Edges of each source that a stimulus section sets: {c COUNT d COUNT}
proc deck::edge_counts {section} {
    set counts {}
    foreach prefix {c d} {
        set count [llength [regexp -all -inline -line "^alterparam ${prefix}\\d+=" $section]]
        if {!$count} {
            error "stimulus section sets no $prefix edges"
        }
        dict set counts $prefix $count
    }
    return $counts
}

# alterparam values for the stimulus section; unused edges go after tstop
proc deck::stimulus {times tstop cload tmax {counts {c 6 d 4}}} {
    set values [dict create tstop [ps $tstop] cload [ff $cload] tmax [format %gp $tmax]]
    set spare [expr {$tstop + 100.0}]
    foreach key [dict keys $times] {
        if {![regexp {^([cd])([0-9]+)$} $key -> prefix number] || $number < 1
                || $number > [dict get $counts $prefix]} {
            error "edge $key is not one of the template's [dict get $counts c] clock and [dict get $counts d] data edges"
        }
    }
    dict for {prefix count} $counts {
        set last -1.0
        set unused 0
        for {set i 1} {$i <= $count} {incr i} {
            if {[dict exists $times $prefix$i]} {
                if {$unused} {
                    error "edge $prefix$i follows an unused edge"
                }
                lassign [dict get $times $prefix$i] start ramp
                if {$start <= $last || $ramp <= 0 || $start + $ramp >= $tstop} {
                    error "edge $prefix$i at $start ps (ramp $ramp ps) is out of order or past tstop"
                }
                set last [expr {$start + $ramp}]
            } else {
                set unused 1
                set start $spare
                set ramp 6.25
                set spare [expr {$spare + 100.0}]
            }
            dict set values $prefix$i [ps $start]
            dict set values r$prefix$i [ps $ramp]
        }
    }
    return $values
}

# The context's stimulus section rendered for one run
proc deck::stimulus_control {context times tstop cload tmax} {
    set section [section $context stimulus]
    return [spice::render $section [stimulus $times $tstop $cload $tmax [edge_counts $section]]]
}

# Run points, and run again those that failed in a way a longer window or a
# finer step can mend: an output or input that had not settled, or a measure
# that found no crossing in its window, gets twice the window; a run that
# stopped with 'timestep too small' half the maximum step.
# The number of repeats is fixed.
#   remake   command prefix called with a point and {factor F tmax T}
proc deck::run_points {context points post remake {retries 2}} {
    set results [dict create]
    for {set attempt 0} {$attempt <= $retries && [llength $points]} {incr attempt} {
        set cached [dict get $spice::stats cached]
        set batch [spice::run_batch [dict get $context build] [dict get $context circuit] \
            $points $post [dict get $context files] [dict get $context jobs]]
        set again {}
        foreach point $points {
            set id [dict get $point id]
            set entry [dict get $batch $id]
            dict set results $id $entry
            if {![dict exists $entry void] || $attempt == $retries} {
                continue
            }
            set reason [dict get $entry void]
            set factor [dict get $point factor]
            set tmax [dict get $point tmax]
            if {[string match unsettled* $reason] || [string match "*out of interval*" $reason]} {
                set factor [expr {2.0 * $factor}]
            } elseif {[string match "*Timestep too small*" $reason]} {
                set tmax [expr {$tmax / 2.0}]
            } else {
                continue
            }
            lappend again [{*}$remake $point [dict create factor $factor tmax $tmax]]
        }
        # Reruns served from the cache are not counted as reruns
        if {$attempt > 0} {
            dict incr spice::stats rerun [expr {[llength $points] - ([dict get $spice::stats cached] - $cached)}]
        }
        set points $again
    }
    return $results
}

# The cell and corner the windows were set on: the R flavour of the same
# cell at the reference corner
proc deck::reference_cell {cell} {
    variable reference_flavour
    if {![regexp {^(.+_ASAP7_75t_)(R|L|SL)$} $cell -> stem]} {
        error "cell name '$cell' is not an ASAP7 7.5-track cell of flavour R, L or SL"
    }
    return $stem$reference_flavour
}

proc deck::is_reference {context} {
    variable reference_corner
    expr {[dict get $context corner name] eq $reference_corner
        && [dict get $context cell] eq [reference_cell [dict get $context cell]]}
}

# The measurement context of the reference cell and corner, on the same
# build. Another flavour brings its own kit file, skeleton and conventions.
proc deck::reference_context {context} {
    variable reference_corner
    if {[is_reference $context]} {
        return $context
    }
    set cell [reference_cell [dict get $context cell]]
    set conventions [dict get $context conventions]
    set skeleton [dict get $context skeleton]
    if {$cell ne [dict get $context cell]} {
        set liberty_path [kit::liberty_path [kit::flavour $cell]]
        set conventions [kit::conventions $liberty_path]
        set skeleton [kit::skeleton $liberty_path $cell]
    }
    return [deck::context $cell [corner::get $reference_corner [dict get $conventions nom_voltage]] \
        $conventions $skeleton [dict get $context build] [dict get $context jobs]]
}

# The contexts whose probes a window factor compares: the reference's, then
# the build's own unless it is the reference, whose probes then stand on
# both sides
proc deck::probe_contexts {context} {
    if {[is_reference $context]} {
        return [list $context]
    }
    return [list [reference_context $context] $context]
}

# The factor of a corner's settling windows: the greatest ratio of a probe's
# settling time at the corner to the same probe's at the reference corner,
# and at least 1, so the reference corner keeps the windows it was set for
proc deck::window_factor {reference measured} {
    if {![dict size $reference]} {
        error "no reference settling times"
    }
    foreach key [dict keys $measured] {
        if {![dict exists $reference $key]} {
            error "probe $key has no reference settling time"
        }
    }
    set factor 1.0
    dict for {key base} $reference {
        if {![dict exists $measured $key]} {
            error "probe $key has no settling time at the corner"
        }
        set value [dict get $measured $key]
        foreach number [list $base $value] {
            if {![string is double -strict $number] || $number <= 0} {
                error "settling time '$number' of probe $key is not a positive number"
            }
        }
        set factor [expr {max($factor, double($value) / $base)}]
    }
    return $factor
}
