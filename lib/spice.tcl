# Deck rendering, ngspice runs, output classification and the result cache

package require sha256
package provide allcorner::spice 1.0

namespace eval spice {
    # Known harmless output, by exact text. The OSDI BSIM-CMG model ignores four
    # HSPICE-style card parameters; the cards differ only in line numbers.
    variable harmless {
        {Note: No compatibility mode selected!}
        {unrecognized parameter (version) - ignored}
        {unrecognized parameter (coremod) - ignored}
        {unrecognized parameter (capmod) - ignored}
        {unrecognized parameter (nseg) - ignored}
        {Warning: Model issue on line 35 :}
        {Warning: Model issue on line 99 :}
        {Warning: Model issue on line 163 :}
        {Warning: Model issue on line 291 :}
        {Warning: Model issue on line 355 :}
        {Warning: Model issue on line 356 :}
        {Warning: Model issue on line 419 :}
        {Warning: Model issue on line 420 :}
        {  .model nmos_lvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...}
        {  .model nmos_rvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...}
        {  .model nmos_slvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod ...}
        {  .model pmos_lvt bsimcmg_va type=-1 version=107 bulkmod=1 igcmod=1 igbmod ...}
        {  .model pmos_rvt bsimcmg_va type=-1 version=107 bulkmod=1 igcmod=1 igbmod ...}
        {  .model pmos_slvt bsimcmg_va type=-1 version=107 bulkmod=1 igcmod=1 igbmo ...}
        {Using KLU as Direct Linear Solver}
        {Operating point simulation skipped by 'uic',}
        {  now using transient initial conditions.}
        {ngspice-45 done}
    }

    # ngspice's progress and banner lines that carry a number or the title
    variable progress {
        {^Circuit: \* .*$}
        {^Reset re-loads circuit \* .*$}
        {^Doing analysis at TEMP = -?[0-9.]+ and TNOM = [0-9.]+$}
        {^ *Reference value : +[-+0-9.e]+$}
        {^No\. of Data Rows : [0-9]+$}
    }

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable version {}
    variable toolchain {}
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Digests of package files by path, and of package closures
    variable file_digests [dict create]
    variable closures [dict create]
    # Set by 'allcorner char -cached': a run missing from the cache is an
    # error, and nothing is simulated
    variable cache_only 0
    variable stats [dict create runs 0 cached 0 cpu 0.0 simulated_ns 0.0 voided 0 timestep_too_small 0 rerun 0 phases {}]
    # The stage whose runs the statistics count under phases
    variable phase other
    # Cell and corner that begin each progress line. Without a label no
    # progress lines are printed.
    variable label {}
    # Open stages, outermost first
    variable stages {}
    # Each stage's points by level and id: pending, good or void
    variable outcomes
    array set outcomes {}
}

# Runs a script with its ngspice runs counted under the phase name, and
# prints the stage's progress lines
proc spice::in_phase {name script} {
    variable phase
    variable stages
    variable outcomes
    set outer $phase
    set phase $name
    lappend stages [dict create name $name started [clock milliseconds] shown 0 \
        points 0 done 0 runs 0 voided 0]
    set outcome ended
    try {
        uplevel 1 $script
    } on error {message options} {
        set outcome failed
        return -options $options $message
    } finally {
        set phase $outer
        set stage [lindex $stages end]
        array unset outcomes [expr {[llength $stages] - 1}],*
        set stages [lrange $stages 0 end-1]
        if {[dict get $stage shown]} {
            progress [stage_line $stage $outcome]
        }
    }
}

proc spice::progress {text} {
    variable label
    # A closed stdout must not stop the runs, so a failed write is dropped
    if {$label ne ""} {
        catch {
            puts "$label: $text"
            flush stdout
        }
    }
}

proc spice::stage_line {stage {outcome {}}} {
    set seconds [expr {([clock milliseconds] - [dict get $stage started]) / 1000}]
    set head [dict get $stage name]
    if {$outcome ne ""} {
        append head " $outcome,"
    }
    return [format "%s %d of %d points, %d runs, %d voided, %d s" $head \
        [dict get $stage done] [dict get $stage points] [dict get $stage runs] \
        [dict get $stage voided] $seconds]
}

# A batch's points join every open stage. A stage prints its started line
# at its first batch, so a stage that runs no points prints nothing. A
# point already seen in the stage is a rerun, which adds no point and
# holds the point back from done until its entry comes.
proc spice::stage_points {points} {
    variable stages
    variable outcomes
    if {![llength $points]} {
        return
    }
    for {set level 0} {$level < [llength $stages]} {incr level} {
        set stage [lindex $stages $level]
        if {![dict get $stage shown]} {
            dict set stage shown 1
            progress "[dict get $stage name] started"
        }
        foreach point $points {
            set id [dict get $point id]
            if {![info exists outcomes($level,$id)]} {
                dict incr stage points
            } elseif {$outcomes($level,$id) ne "pending"} {
                dict incr stage done -1
                if {$outcomes($level,$id) eq "void"} {
                    dict incr stage voided -1
                }
            }
            set outcomes($level,$id) pending
        }
        lset stages $level $stage
    }
}

# Progress of the innermost stage, after a worker has finished
proc spice::stage_progress {} {
    variable stages
    if {[llength $stages]} {
        progress [stage_line [lindex $stages end]]
    }
}

# A point's entry, from the cache or from a run, in every open stage
proc spice::stage_result {id entry ran} {
    variable stages
    variable outcomes
    set now [expr {[dict exists $entry void] ? "void" : "good"}]
    for {set level 0} {$level < [llength $stages]} {incr level} {
        set stage [lindex $stages $level]
        switch -- $outcomes($level,$id) {
            pending {dict incr stage done}
            void {dict incr stage voided -1}
        }
        if {$now eq "void"} {
            dict incr stage voided
        }
        set outcomes($level,$id) $now
        dict incr stage runs $ran
        lset stages $level $stage
    }
}

proc spice::count_phase {key amount} {
    variable stats
    variable phase
    if {![dict exists $stats phases $phase]} {
        dict set stats phases $phase [dict create runs 0 cpu 0.0 simulated_ns 0.0]
    }
    dict set stats phases $phase $key [expr {[dict get $stats phases $phase $key] + $amount}]
}

# Template text with @name@ fields; every field must be given and used
proc spice::render {template values} {
    set mapping {}
    dict for {name value} $values {
        if {[string first @$name@ $template] < 0} {
            error "deck template has no field @$name@"
        }
        lappend mapping @$name@ $value
    }
    set text [string map $mapping $template]
    if {[regexp {@[A-Za-z_][A-Za-z0-9_]*@} $text field]} {
        error "deck field $field has no value"
    }
    return $text
}

proc spice::ngspice_version {} {
    variable version
    if {$version eq ""} {
        array unset ::auto_execs ngspice
        if {[auto_execok ngspice] eq ""} {
            error "ngspice is not on PATH"
        }
        set text [exec ngspice -v 2>@1]
        if {![regexp {ngspice-([0-9]+)} $text -> major]} {
            error "ngspice -v printed no version: $text"
        }
        set version [string trim $text]
    }
    return $version
}

# What else a run's result depends on besides the deck, the models and
# the measuring code: the Tcl patch level, tcllib's sha256 and tcltest
# versions, and the spinit file ngspice reads at start-up. ngspice names
# the folders it sources from in $sourcepath, and reads spinit from the
# first one that holds it.
proc spice::toolchain {} {
    variable toolchain
    if {$toolchain eq ""} {
        ngspice_version
        set text [exec ngspice -b << "* sourcepath\n.control\necho sourcepath: \$sourcepath\nquit\n.endc\n.end\n" 2>@1]
        if {![regexp -line {^sourcepath: (.*)$} $text -> folders]} {
            error "ngspice printed no sourcepath: $text"
        }
        set spinit {}
        foreach folder $folders {
            if {$folder ne "." && [file isfile [file join $folder spinit]]} {
                set spinit [file join $folder spinit]
                break
            }
        }
        if {$spinit eq ""} {
            error "ngspice reads no spinit: none in its sourcepath $folders"
        }
        set handle [open $spinit rb]
        set content [read $handle]
        close $handle
        set toolchain [list tcl [info patchlevel] sha256 [package present sha256] \
            tcltest [package require tcltest] spinit [key $content]]
    }
    return $toolchain
}

proc spice::key {args} {
    return [sha2::sha256 -hex [join $args \x00]]
}

# The allcorner packages that NAME needs, itself included, in order of
# discovery, from the 'package require allcorner::X' lines of their files in
# the library folder. A missing file or a require line of any other form
# fails, because a package left out of a digest would serve stale results.
proc spice::closure {library name} {
    set found {}
    set queue [list $name]
    while {[llength $queue]} {
        set queue [lassign $queue name]
        if {$name in $found} {
            continue
        }
        set path [file join $library $name.tcl]
        if {![file isfile $path]} {
            error "package allcorner::$name has no file $name.tcl in [file tail $library]/"
        }
        lappend found $name
        set handle [open $path]
        set text [read $handle]
        close $handle
        set provided 0
        foreach line [split $text \n] {
            if {[regexp {^\s*#} $line]} {
                continue
            }
            if {[regexp {^package provide allcorner::([a-z_]+) 1\.0$} $line -> provide]} {
                if {$provide ne $name} {
                    error "$name.tcl provides allcorner::$provide"
                }
                set provided 1
            } elseif {[regexp {^\s*package\s+require\M} $line] && [string match *allcorner* $line]} {
                if {![regexp {^\s*package require allcorner::([a-z_]+)$} $line -> required]} {
                    error "$name.tcl has a garbled require line: [string trim $line]"
                }
                lappend queue $required
            }
        }
        if {!$provided} {
            error "$name.tcl has no 'package provide allcorner::$name 1.0' line"
        }
    }
    return $found
}

# Digest of the files of a package and of every package it requires
proc spice::package_digest {name {library {}}} {
    variable root
    variable closures
    variable file_digests
    if {$library eq ""} {
        set library [file join $root lib]
    }
    set library [file normalize $library]
    if {![dict exists $closures $library $name]} {
        set parts {}
        foreach package [lsort [closure $library $name]] {
            set path [file join $library $package.tcl]
            if {![dict exists $file_digests $path]} {
                set handle [open $path]
                dict set file_digests $path [key [read $handle]]
                close $handle
            }
            lappend parts $package [dict get $file_digests $path]
        }
        dict set closures $library $name [key {*}$parts]
    }
    return [dict get $closures $library $name]
}

# Digest of the code that measures a run: the package of the post command's
# namespace (capture::post is in capture.tcl) with what it requires,
# and this package, which writes the deck's control block and .spiceinit
# and sorts the output. A post outside any namespace (a test's own proc or
# lambda) has only this package's digest; its text is in the key anyway.
proc spice::code_digest {post {library {}}} {
    set name [string trimleft [namespace qualifiers [lindex $post 0]] :]
    set parts [list spice [package_digest spice $library]]
    if {$name ne ""} {
        if {[string first :: $name] >= 0} {
            error "post command [lindex $post 0] is in a nested namespace"
        }
        lappend parts $name [package_digest $name $library]
    }
    return [key {*}$parts]
}

# Cache key of one run: the rendered deck, the netlist, card and OSDI
# digests in files, the ngspice version, the toolchain, the measuring code
# and the point's own fields, which its post command reads
proc spice::point_key {circuit point post files {library {}}} {
    set single [render [dict get $point control] [wave_field $point wave.dat]]
    set measure [list $post]
    set command [lindex $post 0]
    if {[info procs ::[string trimleft $command :]] ne ""} {
        lappend measure [info args ::[string trimleft $command :]] [info body ::[string trimleft $command :]]
    }
    return [key $circuit $single {*}$files [ngspice_version] {*}[toolchain] [code_digest $post $library] \
        [dict remove $point key control] {*}$measure]
}

# Sort every printed line into results, known harmless lines and anything else.
# Lines between 'run = K' markers belong to point K; an unknown line before the
# first marker voids every point.
proc spice::classify {text} {
    variable harmless
    variable progress
    variable number
    set points [dict create]
    set current {}
    set preamble_void {}
    foreach line [split [string map {\r \n} $text] \n] {
        set line [string trimright $line]
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^run = (\S+)$} $line -> id]} {
            set current $id
            dict set points $id [dict create values {} void {}]
            continue
        }
        set known 0
        if {$line in $harmless} {
            set known 1
        } else {
            foreach pattern $progress {
                if {[regexp $pattern $line]} {
                    set known 1
                    break
                }
            }
        }
        if {$known} {
            continue
        }
        # A measure echoes its own m_ result, which the deck prints again
        if {[regexp "^m_\\w+ +=  ?${number}( from= +${number} to= +${number})?\$" $line]} {
            continue
        }
        if {[regexp "^(\\w+) = (${number})\$" $line -> name value] && $current ne ""} {
            if {[dict exists $points $current values $name]} {
                dict set points $current void "$name printed twice"
            } else {
                dict set points $current values $name $value
            }
            continue
        }
        if {$current eq ""} {
            if {$preamble_void eq ""} {
                set preamble_void $line
            }
        } elseif {[dict get $points $current void] eq ""} {
            dict set points $current void $line
        }
    }
    if {$preamble_void ne ""} {
        dict for {id point} $points {
            dict set points $id void $preamble_void
        }
        dict set points {} [dict create values {} void $preamble_void]
    }
    return $points
}

# A worker's run folder with its own .spiceinit
# Each process has its own folders: two commands on one build tree would
# otherwise write into each other's decks and outputs. The depth stays two
# below the build folder, which the decks' relative netlist path assumes.
proc spice::run_folder {build worker} {
    set dir [file join $build run $worker.[pid]]
    file mkdir $dir
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "osdi [corner::osdi_path]"
    puts $handle "set num_threads=1"
    close $handle
    return $dir
}

proc spice::cache_path {build key} {
    return [file join $build cache [string range $key 0 1] $key]
}

proc spice::cache_get {build key} {
    set path [cache_path $build $key]
    if {![file exists $path]} {
        return {}
    }
    set handle [open $path]
    set value [read $handle]
    close $handle
    if {[catch {dict size $value} size] || $size != 1
            || !([dict exists $value result] || [dict exists $value void])} {
        error "cache entry $path is garbled"
    }
    return $value
}

proc spice::cache_put {build key value} {
    set path [cache_path $build $key]
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts -nonewline $handle $value
    close $handle
    file rename -force $path.tmp $path
}

# Run a batch of points that share one circuit.
#
#   circuit   deck text up to the control block (title, includes, sources)
#   points    list of dicts: id, control (the point's control lines with an
#             @wave@ field for its waveform file), sim_ns (simulated length)
#   post      command prefix called as {*}$post point values wavefile; its
#             result is what is cached and returned for the point
#   files     digests of the netlist, card and OSDI model
#
# Returns a dict id -> {result R} or {void REASON}. A void of a run that
# ngspice finished is cached like a result; one from an exit status, a
# missing output or a line before the first point is not.
proc spice::run_batch {build circuit points post files jobs} {
    variable stats
    variable cache_only
    set results [dict create]
    set missing {}
    stage_points $points
    foreach point $points {
        set id [dict get $point id]
        set key [point_key $circuit $point $post $files]
        set cached [cache_get $build $key]
        if {$cached ne ""} {
            dict set results $id $cached
            dict incr stats cached
            stage_result $id $cached 0
            continue
        }
        dict set point key $key
        lappend missing $point
    }
    if {![llength $missing]} {
        return $results
    }
    if {$cache_only} {
        error "[llength $missing] of [llength $points] runs of a batch are not in the cache\
            (the first is [dict get [lindex $missing 0] id]), and -cached allows no simulation"
    }

    # Deal points out to the workers in turn
    set workers [expr {min($jobs, [llength $missing])}]
    set shares {}
    for {set w 0} {$w < $workers} {incr w} {
        lappend shares {}
    }
    set index 0
    foreach point $missing {
        set w [expr {$index % $workers}]
        lset shares $w [concat [lindex $shares $w] [list $point]]
        incr index
    }

    set pipes {}
    for {set w 0} {$w < $workers} {incr w} {
        set dir [run_folder $build w$w]
        file delete {*}[glob -nocomplain -directory $dir w*.dat]
        set deck $circuit\n.control\n
        foreach point [lindex $shares $w] {
            set wave w[string range [dict get $point key] 0 15].dat
            append deck "echo run = [dict get $point id]\n"
            append deck [render [dict get $point control] [wave_field $point $wave]]\n
        }
        append deck "quit\n.endc\n.end\n"
        set handle [open [file join $dir deck.sp] w]
        puts -nonewline $handle $deck
        close $handle
        file delete [file join $dir ngspice.out] [file join $dir cpu.txt]
        # The shell's 'times' gives the CPU time of ngspice, its child
        set script "cd '$dir' && { ngspice -b deck.sp > ngspice.out 2>&1; status=\$?; times > cpu.txt; exit \$status; }"
        set pipe [open [list | sh -c $script] r]
        fconfigure $pipe -blocking 0
        dict set pipes $pipe [dict create worker $w dir $dir]
        fileevent $pipe readable [list spice::collect $pipe]
    }
    variable pending $workers
    variable collected $pipes

    # Read each worker as it finishes, for the progress line
    set entries [dict create]
    while {[dict size $entries] < $workers} {
        vwait spice::pending
        dict for {pipe info} $collected {
            set w [dict get $info worker]
            if {![dict exists $info status] || [dict exists $entries $w]} {
                continue
            }
            set dir [dict get $info dir]
            set handle [open [file join $dir ngspice.out]]
            set output [read $handle]
            close $handle
            set parsed [classify $output]
            set share [dict create]
            foreach point [lindex $shares $w] {
                set id [dict get $point id]
                dict incr stats runs
                dict set stats simulated_ns [expr {[dict get $stats simulated_ns] + [dict get $point sim_ns]}]
                count_phase runs 1
                count_phase simulated_ns [dict get $point sim_ns]
                set wave [file join $dir w[string range [dict get $point key] 0 15].dat]
                set keep 1
                if {[dict get $info status] ne ""} {
                    set entry [dict create void "ngspice [dict get $info status]"]
                    set keep 0
                } elseif {![dict exists $parsed $id]} {
                    set entry [dict create void "no output for point $id"]
                    set keep 0
                } elseif {[dict get $parsed $id void] ne ""} {
                    set entry [dict create void [dict get $parsed $id void]]
                    set keep [expr {![dict exists $parsed {}]}]
                } elseif {[catch {{*}$post $point [dict get $parsed $id values] $wave} value]} {
                    set entry [dict create void $value]
                } else {
                    set entry [dict create result $value]
                }
                file delete $wave
                if {$keep} {
                    cache_put $build [dict get $point key] $entry
                }
                if {[dict exists $entry void]} {
                    dict incr stats voided
                    if {[string match -nocase "*timestep too small*" [dict get $entry void]]} {
                        dict incr stats timestep_too_small
                    }
                }
                dict set share $id $entry
                stage_result $id $entry 1
            }
            dict set stats cpu [expr {[dict get $stats cpu] + [dict get $info cpu]}]
            count_phase cpu [dict get $info cpu]
            dict set entries $w $share
            stage_progress
        }
    }

    # Results in the workers' order, whichever finished first
    for {set w 0} {$w < $workers} {incr w} {
        set results [dict merge $results [dict get $entries $w]]
    }
    return $results
}

# A point that writes a waveform has a @wave@ field in its control lines
proc spice::wave_field {point name} {
    if {[string first @wave@ [dict get $point control]] < 0} {
        return {}
    }
    return [dict create wave $name]
}

proc spice::collect {pipe} {
    variable collected
    variable pending
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status {}
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "exit [lindex $code 2]"
        } elseif {[lindex $code 0] ne "NONE"} {
            set status "failed: $message"
        }
    }
    dict set collected $pipe status $status
    dict set collected $pipe cpu [child_cpu [file join [dict get $collected $pipe dir] cpu.txt]]
    incr pending -1
}

# Second line of 'times': user and system time of the children, as 0m1.23s
proc spice::child_cpu {path} {
    if {![file exists $path]} {
        return 0.0
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set total 0.0
    foreach field [lindex $lines 1] {
        if {[regexp {^([0-9]+)m([0-9.]+)s$} $field -> minutes seconds]} {
            set total [expr {$total + 60 * $minutes + $seconds}]
        }
    }
    return $total
}

# Waveform file written by 'wrdata FILE v1 v2 ...': columns time v1 time v2 ...
proc spice::read_wave {path count} {
    if {![file exists $path]} {
        error "waveform file [file tail $path] is missing"
    }
    set handle [open $path]
    set columns {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend columns {}
    }
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 2 * $count} {
            close $handle
            error "waveform file [file tail $path] has a line of [llength $fields] fields"
        }
        lset columns 0 end+1 [lindex $fields 0]
        for {set i 0} {$i < $count} {incr i} {
            lset columns [expr {$i + 1}] end+1 [lindex $fields [expr {2 * $i + 1}]]
        }
    }
    close $handle
    if {[llength [lindex $columns 0]] < 3} {
        error "waveform file [file tail $path] is empty"
    }
    return $columns
}
