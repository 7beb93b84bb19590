# Tests for lib/spice.tcl: rendering, line classification, cache and runs

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::spice
package require allcorner::corner
package require allcorner::build

set scratch [file join $repo build tests spice]
file delete -force $scratch
file mkdir $scratch

# Output of a two-point batch as ngspice prints it
set good {Note: No compatibility mode selected!
Circuit: * test deck
Warning: Model issue on line 99 :
  .model nmos_rvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...
unrecognized parameter (version) - ignored
unrecognized parameter (coremod) - ignored
unrecognized parameter (capmod) - ignored
unrecognized parameter (nseg) - ignored
run = a
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
 Reference value :  1.15250e-10\r Reference value :  2.60250e-10
No. of Data Rows : 1844
m_t                 =  2.559341e-10
m_q                 =  1.00800e-15 from=  6.00000e-10 to=  9.00000e-10
t = 2.559341e-10
q = 1.007999e-15
run = b
Reset re-loads circuit * test deck
Circuit: * test deck
No. of Data Rows : 1844
t = 3.5e-10
ngspice-45 done
}
set good [string map [list {\r} \r] $good]

test spice-1.1 {known harmless lines pass and values are parsed per point} -body {
    set points [spice::classify $good]
    list [dict get $points a void] [dict get $points a values] [dict get $points b values]
} -result {{} {t 2.559341e-10 q 1.007999e-15} {t 3.5e-10}}

test spice-1.2 {an unknown warning voids its point only} -body {
    set text [string map [list "t = 3.5e-10" "Warning: unusual thing\nt = 3.5e-10"] $good]
    set points [spice::classify $text]
    list [dict get $points a void] [dict get $points b void]
} -result {{} {Warning: unusual thing}}

test spice-1.3 {a failed measure voids the run} -body {
    set text [string map [list "t = 3.5e-10" "Error: measure  m_t  when(WHEN) : out of interval\n meas tran m_t when v(qn)=0.35 rise=5 failed!"] $good]
    dict get [spice::classify $text] b void
} -result {Error: measure  m_t  when(WHEN) : out of interval}

test spice-1.4 {timestep too small voids the run} -body {
    set text [string map [list "t = 3.5e-10" {doAnalyses: TRAN:  Timestep too small; time = 1.6128e-09, timestep = 6.25e-25: trouble with node "xdut.n_4_7"}] $good]
    dict get [spice::classify $text] b void
} -match glob -result {*Timestep too small*}

test spice-1.5 {an unknown line before the first point voids every point} -body {
    set text [string map [list "Circuit: * test deck\n" "Circuit: * test deck\nWarning: tnom out of range\n"] $good]
    set points [spice::classify $text]
    list [dict get $points a void] [dict get $points b void]
} -result {{Warning: tnom out of range} {Warning: tnom out of range}}

test spice-1.6 {a harmless line with one character changed is unknown} -body {
    set text [string map [list "unrecognized parameter (nseg) - ignored" "unrecognized parameter (nsegs) - ignored"] $good]
    dict get [spice::classify $text] a void
} -result {unrecognized parameter (nsegs) - ignored}

test spice-1.7 {a value printed twice voids the point} -body {
    set text [string map [list "t = 3.5e-10" "t = 3.5e-10\nt = 3.6e-10"] $good]
    dict get [spice::classify $text] b void
} -result {t printed twice}

test spice-1.8 {a garbled value line is unknown, not a value} -body {
    set text [string map [list "t = 3.5e-10" "t = 3.5e-1x0"] $good]
    dict get [spice::classify $text] b void
} -result {t = 3.5e-1x0}

test spice-2.1 {render fills every field} -body {
    spice::render "v1 a 0 @vdd@\nc1 a 0 @cap@" {vdd 0.7 cap 1f}
} -result "v1 a 0 0.7\nc1 a 0 1f"

test spice-2.2 {render fails on a field left without value} -body {
    spice::render "v1 a 0 @vdd@\nc1 a 0 @cap@" {vdd 0.7}
} -returnCodes error -result {deck field @cap@ has no value}

test spice-2.3 {render fails on a value for no field} -body {
    spice::render "v1 a 0 @vdd@" {vdd 0.7 cap 1f}
} -returnCodes error -result {deck template has no field @cap@}

test spice-3.1 {a one-byte change of the deck gives a new key} -body {
    set deck "* deck\nv1 a 0 0.7\n"
    set other "* deck\nv1 a 0 0.8\n"
    set one [spice::key $deck netlist card ngspice-45]
    list [string length $one] [expr {$one eq [spice::key $deck netlist card ngspice-45]}] \
        [expr {$one eq [spice::key $other netlist card ngspice-45]}]
} -result {64 1 0}

test spice-3.2 {a changed card, netlist or version gives a new key} -body {
    set one [spice::key deck netlist card ngspice-45]
    list [expr {$one eq [spice::key deck netlist card2 ngspice-45]}] \
        [expr {$one eq [spice::key deck netlist2 card ngspice-45]}] \
        [expr {$one eq [spice::key deck netlist card ngspice-46]}]
} -result {0 0 0}

test spice-3.3 {a garbled cache entry fails} -body {
    set key [string repeat ab 32]
    set path [spice::cache_path $scratch $key]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "garbled"
    close $handle
    spice::cache_get $scratch $key
} -returnCodes error -match glob -result {cache entry * is garbled}

test spice-3.4 {a void entry is read back from the cache, and one with a second field fails} -body {
    set key [string repeat cd 32]
    spice::cache_put $scratch $key [dict create void "unsettled: output ends at 0.3 V"]
    set first [spice::cache_get $scratch $key]
    spice::cache_put $scratch $key [dict create void "unsettled" result 1.0]
    list $first [catch {spice::cache_get $scratch $key} message] [string match "cache entry * is garbled" $message]
} -result {{void {unsettled: output ends at 0.3 V}} 1 1}

test spice-4.1 {waveform file: missing, short line and empty all fail} -body {
    set path [file join $scratch wave.dat]
    set results [list [catch {spice::read_wave $path 2} message] $message]
    set handle [open $path w]
    puts $handle " 1e-12 1 1e-12 2\n 2e-12 1 2e-12"
    close $handle
    lappend results [catch {spice::read_wave $path 2} message] $message
    set handle [open $path w]
    close $handle
    lappend results [catch {spice::read_wave $path 2} message] $message
} -result {1 {waveform file wave.dat is missing} 1 {waveform file wave.dat has a line of 3 fields} 1 {waveform file wave.dat is empty}}

test spice-4.2 {CPU time of the children from the shell's times} -body {
    set path [file join $scratch cpu.txt]
    set handle [open $path w]
    puts $handle "0m0.010000s 0m0.002000s\n1m2.500000s 0m0.250000s"
    close $handle
    spice::child_cpu $path
} -result 62.75

# A real batch: an RC charged by a ramp, two points on two workers, one of
# which asks for a crossing that never comes
test spice-5.1 {batch on two workers: a good point and a voided one} -body {
    set circuit "* rc test\n.param rload=1k\nv1 a 0 pwl(0 0 10p 1)\nr1 a b {rload}\nc1 b 0 10f\n.options klu\n.tran 0.1p 200p uic\n"
    set points [list \
        [dict create id fast sim_ns 0.2 control "alterparam rload=1k\nreset\nrun\nmeas tran m_t when v(b)=0.5 rise=1\nlet t = m_t\nprint t\n"] \
        [dict create id never sim_ns 0.2 control "alterparam rload=1k\nreset\nrun\nmeas tran m_t when v(b)=2 rise=1\nlet t = m_t\nprint t\n"]]
    set results [spice::run_batch $scratch $circuit $points [list apply {{point values wave} {
        expr {[dict get $values t] * 1e12}}}] post-v1 2]
    set delay [dict get $results fast result]
    # tau = 10 ps: the 50 % point of a 10 ps ramp into RC lies near 5 + 6.9 ps
    list [expr {$delay > 9 && $delay < 14}] [dict exists $results never void]
} -result {1 1}

test spice-5.2 {the good point comes from the cache the second time} -body {
    set before [dict get $spice::stats cached]
    set circuit "* rc test\n.param rload=1k\nv1 a 0 pwl(0 0 10p 1)\nr1 a b {rload}\nc1 b 0 10f\n.options klu\n.tran 0.1p 200p uic\n"
    set points [list [dict create id fast sim_ns 0.2 control "alterparam rload=1k\nreset\nrun\nmeas tran m_t when v(b)=0.5 rise=1\nlet t = m_t\nprint t\n"]]
    spice::run_batch $scratch $circuit $points [list apply {{point values wave} {
        expr {[dict get $values t] * 1e12}}}] post-v1 2
    expr {[dict get $spice::stats cached] - $before}
} -result 1

test spice-5.2.1 {the same deck measured by another post command is not taken from the cache} -body {
    set before [dict get $spice::stats cached]
    set circuit "* rc test\n.param rload=1k\nv1 a 0 pwl(0 0 10p 1)\nr1 a b {rload}\nc1 b 0 10f\n.options klu\n.tran 0.1p 200p uic\n"
    set points [list [dict create id fast sim_ns 0.2 control "alterparam rload=1k\nreset\nrun\nmeas tran m_t when v(b)=0.5 rise=1\nlet t = m_t\nprint t\n"]]
    proc ::double_time {point values wave} {expr {2e12 * [dict get $values t]}}
    set results [spice::run_batch $scratch $circuit $points ::double_time post-v1 2]
    proc ::double_time {point values wave} {expr {3e12 * [dict get $values t]}}
    set again [spice::run_batch $scratch $circuit $points ::double_time post-v1 2]
    list [expr {[dict get $spice::stats cached] - $before}] \
        [expr {abs(1.5 * [dict get $results fast result] - [dict get $again fast result]) < 1e-9}]
} -result {0 1}

test spice-5.3 {ngspice missing from PATH fails} -body {
    set saved $::env(PATH)
    set spice::version {}
    set ::env(PATH) [file join $scratch empty]
    set status [catch {spice::ngspice_version} message]
    set ::env(PATH) $saved
    list $status $message
} -result {1 {ngspice is not on PATH}}

test spice-5.4 {runs count under the phase that asked for them, and the phase is restored after an error} -body {
    set saved $spice::stats
    dict set spice::stats phases {}
    set circuit "* rc test\n.param rload=1k\nv1 a 0 pwl(0 0 10p 1)\nr1 a b {rload}\nc1 b 0 10f\n.options klu\n.tran 0.1p 200p uic\n"
    set points [list [dict create id phased sim_ns 0.2 control "alterparam rload=2k\nreset\nrun\nmeas tran m_t when v(b)=0.5 rise=1\nlet t = m_t\nprint t\n"]]
    proc ::plain_time {point values wave} {dict get $values t}
    spice::in_phase search {spice::run_batch [file join $scratch phased] $circuit $points ::plain_time {} 1}
    set failed [catch {spice::in_phase reference {error broken}} message]
    set phases [dict get $spice::stats phases]
    set spice::stats $saved
    list [dict keys $phases] [dict get $phases search runs] [dict get $phases search simulated_ns] \
        [string is double -strict [dict get $phases search cpu]] $failed $message $spice::phase
} -result {search 1 0.2 1 1 broken other}


# Code digests on copies of lib/: each copy has one file changed
set posts {driver::post receiver::post capture::post capture::reference_post gate_runs::receiver_post}

proc lib_copy {name {file {}} {from {}} {to {}}} {
    set dir [file join $::scratch libs $name]
    file delete -force $dir
    file mkdir [file dirname $dir]
    file copy [file join $::repo lib] $dir
    if {$file ne ""} {
        set path [file join $dir $file]
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {$from eq ""} {
            append text "\nproc [file rootname $file]::edited {} {return 1}\n"
        } elseif {[string first $from $text] < 0} {
            error "$file has no '$from'"
        } else {
            set text [string map [list $from $to] $text]
        }
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    return $dir
}

proc post_keys {library {point {}}} {
    if {$point eq ""} {
        set point [dict create id p1 sim_ns 0.2 control "run\n" vdd 0.7 vmid_rise 0.35]
    }
    lmap post $::posts {spice::point_key "* circuit\n" $point $post {netlist card osdi} $library}
}

# 1 for each post whose key differs from the unchanged copy's
proc moved {keys} {
    lmap key $keys base $::base_keys {expr {$key ne $base}}
}

set base_keys [post_keys [lib_copy base]]

test spice-6.1 {a change to the writer, the build, the grid, the search and judge, the playback, the gates or their shared file keeps every key; the gates' runs move only the gate's} -body {
    set rows {}
    foreach file {liberty.tcl build.tcl grid.tcl constraint.tcl playback.tcl gate.tcl receiver_gate.tcl
            constraint_gate.tcl playback_gate.tcl path_gate.tcl rc_comparison.tcl gate_runs.tcl} {
        lappend rows $file [moved [post_keys [lib_copy [file rootname $file] $file]]]
    }
    set rows
} -result {liberty.tcl {0 0 0 0 0} build.tcl {0 0 0 0 0} grid.tcl {0 0 0 0 0} constraint.tcl {0 0 0 0 0} playback.tcl {0 0 0 0 0} gate.tcl {0 0 0 0 0} receiver_gate.tcl {0 0 0 0 0} constraint_gate.tcl {0 0 0 0 0} playback_gate.tcl {0 0 0 0 0} path_gate.tcl {0 0 0 0 0} rc_comparison.tcl {0 0 0 0 0} gate_runs.tcl {0 0 0 0 1}}

# The kit's reader is in every key, because each deck's clock levels come
# from the cell's clocked_on
test spice-6.2 {a change to a measurement package moves the keys of its posts and of every post that requires it} -body {
    set rows {}
    foreach file {driver.tcl numeric.tcl vector.tcl receiver.tcl capture.tcl deck.tcl spice.tcl corner.tcl netlist.tcl kit.tcl table.tcl} {
        lappend rows $file [moved [post_keys [lib_copy [file rootname $file] $file]]]
    }
    set rows
} -result {driver.tcl {1 0 0 0 0} numeric.tcl {1 0 0 0 0} vector.tcl {1 0 0 0 0} receiver.tcl {0 1 1 1 1} capture.tcl {0 0 1 1 0} deck.tcl {1 1 1 1 1} spice.tcl {1 1 1 1 1} corner.tcl {1 1 1 1 1} netlist.tcl {1 1 1 1 1} kit.tcl {1 1 1 1 1} table.tcl {1 1 1 1 1}}

test spice-6.8 {editing the constraint judge or the search keeps every key of the build's runs; editing the deck renderer moves them all} -body {
    set rows {}
    # Every 'return fail' of constraint.tcl is the judge's
    foreach {name file from to} {
        judge constraint.tcl "return fail" "return -level 1 fail"
        search constraint.tcl "incr steps\n" "incr steps 1\n"
        renderer deck.tcl "set unused 1\n" "set unused 2\n"
    } {
        lappend rows $name [lrange [moved [post_keys [lib_copy $name $file $from $to]]] 0 3]
    }
    set rows
} -result {judge {0 0 0 0} search {0 0 0 0} renderer {1 1 1 1}}

test spice-6.11 {the measuring-code digest of a fragment header moves with the driver, receiver, capture or deck code, and not with the judge, the search or the writer} -body {
    set base [build::measuring_digest [file join $scratch libs base]]
    set rows {}
    foreach file {driver.tcl receiver.tcl capture.tcl deck.tcl constraint.tcl liberty.tcl build.tcl} {
        lappend rows $file [expr {[build::measuring_digest [lib_copy digest_[file rootname $file] $file]] ne $base}]
    }
    set rows
} -result {driver.tcl 1 receiver.tcl 1 capture.tcl 1 deck.tcl 1 constraint.tcl 0 liberty.tcl 0 build.tcl 0}

test spice-6.9 {the Tcl patch level, the sha256 and tcltest versions and the spinit each move the key} -body {
    set library [file join $scratch libs base]
    set saved [spice::toolchain]
    set point [dict create id p1 sim_ns 0.2 control "run\n" vdd 0.7 vmid_rise 0.35]
    set base [spice::point_key "* circuit\n" $point driver::post {netlist card osdi} $library]
    set rows {}
    foreach field {tcl sha256 tcltest spinit} {
        set spice::toolchain [dict replace $saved $field [dict get $saved $field]x]
        lappend rows $field [expr {[spice::point_key "* circuit\n" $point driver::post {netlist card osdi} $library] ne $base}]
    }
    set spice::toolchain $saved
    list $rows [expr {[spice::point_key "* circuit\n" $point driver::post {netlist card osdi} $library] eq $base}] \
        [expr {[dict get $saved tcl] eq [info patchlevel]}] [expr {[dict get $saved sha256] eq [package present sha256]}] \
        [expr {[dict get $saved tcltest] eq [package present tcltest]}]
} -result {{tcl 1 sha256 1 tcltest 1 spinit 1} 1 1 1 1}

test spice-6.10 {the spinit digest is that of the file ngspice reads, and an ngspice that reads none fails} -body {
    set saved $spice::toolchain
    set folder [file join $scratch spinit_lib]
    file mkdir [file join $folder scripts]
    set text "* a spinit of our own\nalias exit quit\n"
    set handle [open [file join $folder scripts spinit] w]
    puts -nonewline $handle $text
    close $handle
    set env_saved [expr {[info exists ::env(SPICE_LIB_DIR)] ? $::env(SPICE_LIB_DIR) : ""}]
    set ::env(SPICE_LIB_DIR) $folder
    set spice::toolchain {}
    set own [dict get [spice::toolchain] spinit]
    set ::env(SPICE_LIB_DIR) [file join $scratch no_spinit]
    set spice::toolchain {}
    set status [catch {spice::toolchain} message]
    # A spinit in the folder that asks is not the one ngspice reads
    if {$env_saved eq ""} {
        unset ::env(SPICE_LIB_DIR)
    } else {
        set ::env(SPICE_LIB_DIR) $env_saved
    }
    set decoy [file join $scratch decoy]
    file mkdir $decoy
    set handle [open [file join $decoy spinit] w]
    puts $handle "* not read"
    close $handle
    set here [pwd]
    cd $decoy
    set spice::toolchain {}
    set from_decoy [dict get [spice::toolchain] spinit]
    cd $here
    set spice::toolchain $saved
    list [expr {$own eq [spice::key $text]}] [expr {$own ne [dict get $saved spinit]}] $status \
        [string match "ngspice reads no spinit: none in its sourcepath *no_spinit/scripts*" $message] \
        [expr {$from_decoy eq [dict get $saved spinit]}]
} -result {1 1 1 1 1}

test spice-6.3 {a point field that the post reads moves the key, and the same point gives the same key} -body {
    set library [file join $scratch libs base]
    set point [dict create id p1 sim_ns 0.2 control "run\n" vdd 0.7 vmid_rise 0.35]
    set again [post_keys $library $point]
    set lower [post_keys $library [dict replace $point vmid_rise 0.34]]
    list [expr {$again eq $base_keys}] [moved $lower]
} -result {1 {1 1 1 1 1}}

test spice-6.4 {a missing package file fails the posts that need it, not the others} -body {
    set library [lib_copy numeric_gone]
    file delete [file join $library numeric.tcl]
    list [catch {spice::code_digest driver::post $library} message] $message \
        [catch {spice::code_digest receiver::post $library}]
} -result {1 {package allcorner::numeric has no file numeric.tcl in numeric_gone/} 0}

test spice-6.5 {a garbled require or provide line fails} -body {
    set results {}
    foreach {name to} {
        single_colon {package require allcorner:numeric}
        capital {package require allcorner::Numeric}
        versioned {package require -exact allcorner::numeric 1.0}
    } {
        set library [lib_copy $name driver.tcl {package require allcorner::numeric} $to]
        lappend results [catch {spice::code_digest driver::post $library} message] $message
    }
    set library [lib_copy misnamed numeric.tcl {package provide allcorner::numeric 1.0} {package provide allcorner::numerics 1.0}]
    lappend results [catch {spice::code_digest driver::post $library} message] $message
} -result {1 {driver.tcl has a garbled require line: package require allcorner:numeric} 1 {driver.tcl has a garbled require line: package require allcorner::Numeric} 1 {driver.tcl has a garbled require line: package require -exact allcorner::numeric 1.0} 1 {numeric.tcl provides allcorner::numerics}}

test spice-6.6 {a post in a namespace without a package file fails} -body {
    set library [file join $scratch libs base]
    list [catch {spice::code_digest probe::post $library} message] $message \
        [catch {spice::code_digest driver::inner::post $library} message] $message
} -result {1 {package allcorner::probe has no file probe.tcl in base/} 1 {post command driver::inner::post is in a nested namespace}}

# Procs reached from a proc: names qualified by one of the spaces, and
# unqualified words that name a proc of its own namespace. Variables
# qualified by a space count as reached too.
proc reached {start spaces} {
    set seen {}
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue name]
        if {$name in $seen} {
            continue
        }
        lappend seen $name
        if {[info procs ::$name] eq ""} {
            continue
        }
        set own [namespace qualifiers $name]
        set text "[info args ::$name]\n[info body ::$name]"
        foreach {all space word} [regexp -all -inline {\m([a-z_]+)::([A-Za-z_][A-Za-z0-9_]*)} $text] {
            if {$space in $spaces} {
                lappend queue ${space}::$word
            }
        }
        foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text] {
            if {[info procs ::${own}::$word] ne ""} {
                lappend queue ${own}::$word
            }
        }
    }
    return $seen
}

test spice-6.7 {every post in lib/ reaches only code of the packages in its digest} -body {
    foreach name {gate_runs receiver_gate constraint_gate playback_gate path_gate rc_comparison} {
        package require allcorner::$name
    }
    set spaces [lmap space [namespace children ::] {string trimleft $space :}]
    set found {}
    foreach space $spaces {
        foreach name [info procs ::${space}::*] {
            if {[lrange [info args $name] end-2 end] eq {point values wave}} {
                lappend found [string trimleft $name :]
            }
        }
    }
    # Every post named in a package file is one of them
    set named {}
    foreach path [glob -directory [file join $repo lib] *.tcl] {
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach name [regexp -all -inline {\m[a-z_]+::[a-z_]*post\M} $text] {
            if {[info procs ::$name] ne "" && $name ni $found} {
                lappend named $name
            }
        }
    }
    set outside {}
    foreach post $found {
        set packages [spice::closure [file join $repo lib] [namespace qualifiers $post]]
        foreach name [reached $post $spaces] {
            set space [namespace qualifiers $name]
            if {$space ni $packages && $space ne "spice"} {
                lappend outside "$post reaches $name"
            }
        }
    }
    set known {gate_runs::constraint_post gate_runs::constraint_reference_post gate_runs::playback_post
        gate_runs::receiver_post gate_runs::replay_post capture::post capture::reference_post
        driver::post receiver::post}
    list [lmap post $known {expr {$post in $found}}] $named $outside
} -result {{1 1 1 1 1 1 1 1 1} {} {}}

# Voided runs in the cache: an RC that a B source makes stiff when kill=1,
# so the run stops with 'Timestep too small'
set stiff "* cached voids\n.param rload=1k kill=0\nv1 a 0 pwl(0 0 10p 1)\nr1 a b {rload}\nc1 b 0 10f
b1 0 c i = {kill} * (v(b) > 0.5 ? 1e9*(v(c)-0.5)*(v(c)-0.5) : 0)\nc2 c 0 1a
.options klu reltol=1e-9 itl4=3\n.tran 0.01p 200p 0 1p uic\n"

proc stiff_point {id kill rload {limit 100.0} {tail {}}} {
    dict create id $id sim_ns 0.2 limit $limit control "alterparam kill=$kill\nalterparam rload=$rload\nreset\nrun
meas tran m_t when v(b)=0.5 rise=1\nlet t = m_t\nprint t\n$tail"
}

proc ::limited_time {point values wave} {
    set delay [expr {[dict get $values t] * 1e12}]
    if {$delay > [dict get $point limit]} {
        error [format "unsettled: delay %.3f ps past %.3f ps" $delay [dict get $point limit]]
    }
    return $delay
}

test spice-7.1 {a good run, a 'Timestep too small' stop and a measurement error are all cached, and the second batch simulates nothing} -body {
    set points [list [stiff_point good 0 1k] [stiff_point stopped 1 1k] [stiff_point late 0 2k 15.0]]
    set runs [dict get $spice::stats runs]
    set cached [dict get $spice::stats cached]
    set first [spice::run_batch $scratch $stiff $points ::limited_time {} 2]
    set middle [list [expr {[dict get $spice::stats runs] - $runs}] [expr {[dict get $spice::stats cached] - $cached}]]
    set second [spice::run_batch $scratch $stiff $points ::limited_time {} 2]
    list $middle [expr {[dict get $spice::stats runs] - $runs}] [expr {[dict get $spice::stats cached] - $cached}] \
        [expr {[lsort -stride 2 $first] eq [lsort -stride 2 $second]}] [dict exists $first good result] \
        [string match "*Timestep too small*" [dict get $first stopped void]] \
        [string match "unsettled: delay *" [dict get $first late void]]
} -result {{3 0} 3 3 1 1 1 1}

test spice-7.2 {a batch that ngspice ends with an exit status is not cached} -body {
    set points [list [stiff_point quits 0 3k 100.0 "quit 3\n"]]
    set runs [dict get $spice::stats runs]
    set first [spice::run_batch $scratch $stiff $points ::limited_time {} 1]
    set second [spice::run_batch $scratch $stiff $points ::limited_time {} 1]
    list [dict get $first quits void] [dict get $second quits void] [expr {[dict get $spice::stats runs] - $runs}]
} -result {{ngspice exit 3} {ngspice exit 3} 2}

test spice-7.3 {an unknown line before the first point voids the batch and is not cached} -body {
    set points [list [stiff_point early 0 4k]]
    set runs [dict get $spice::stats runs]
    set circuit "$stiff.control\necho early note\n.endc\n"
    set first [spice::run_batch $scratch $circuit $points ::limited_time {} 1]
    spice::run_batch $scratch $circuit $points ::limited_time {} 1
    list [dict get $first early void] [expr {[dict get $spice::stats runs] - $runs}]
} -result {{early note} 2}

test spice-8.1 {with cache_only, a batch with runs missing from the cache fails naming how many, and simulates nothing} -body {
    set points [list [stiff_point good 0 1k] [stiff_point fresh 0 5k] [stiff_point fresher 0 6k]]
    set runs [dict get $spice::stats runs]
    set spice::cache_only 1
    set status [catch {spice::run_batch $scratch $stiff $points ::limited_time {} 2} message]
    set spice::cache_only 0
    list $status $message [expr {[dict get $spice::stats runs] - $runs}]
} -result {1 {2 of 3 runs of a batch are not in the cache (the first is fresh), and -cached allows no simulation} 0}

test spice-8.2 {with cache_only, a batch found whole in the cache returns its results and voids} -body {
    set points [list [stiff_point good 0 1k] [stiff_point stopped 1 1k] [stiff_point late 0 2k 15.0]]
    set runs [dict get $spice::stats runs]
    set spice::cache_only 1
    set results [spice::run_batch $scratch $stiff $points ::limited_time {} 2]
    set spice::cache_only 0
    list [lsort [dict keys $results]] [expr {[dict get $spice::stats runs] - $runs}]
} -result {{good late stopped} 0}

# Progress lines. A stand-in ngspice prints t for every point of its deck,
# and the stand-in version gives the runs cache keys of their own.
set stand_in [file join $scratch stand_in]
file mkdir $stand_in
set handle [open [file join $stand_in ngspice] w]
puts $handle "#!/bin/sh\nawk '/^echo run = /{print \"run = \" \$4; print \"t = 1e-12\"}' \"\$2\""
close $handle
file attributes [file join $stand_in ngspice] -permissions 0755
set progress_build [file join $scratch progress]
set progress_post [list apply {{point values wave} {dict get $values t}}]

proc progress_points {args} {
    lmap id $args {dict create id $id sim_ns 0.1 control "print t\n"}
}

proc progress_lines {script} {
    set saved [list $spice::version $spice::toolchain $::env(PATH) $spice::stats]
    set spice::version "ngspice-45 stand-in"
    set spice::toolchain {tcl stand-in}
    set ::env(PATH) $::stand_in:$::env(PATH)
    set spice::label "DFFHQNx1_ASAP7_75t_R tt"
    try {
        uplevel 1 $script
    } finally {
        set spice::label {}
        lassign $saved spice::version spice::toolchain ::env(PATH) spice::stats
    }
}

test spice-10.1 {a stage with a cached and two run points prints a line as each worker finishes, and none for a batch found whole in the cache} -body {
    progress_lines {
        set points [progress_points held first second]
        spice::cache_put $progress_build [spice::point_key "* progress\n" [lindex $points 0] $progress_post {}] \
            [dict create void "unsettled: held"]
        spice::in_phase driver {
            spice::run_batch $progress_build "* progress\n" $points $progress_post {} 2
            set again [spice::run_batch $progress_build "* progress\n" $points $progress_post {} 2]
        }
    }
    list [dict get $again held] [dict get $again second]
} -match glob -result {{void {unsettled: held}} {result 1e-12}} -output {DFFHQNx1_ASAP7_75t_R tt: driver started
DFFHQNx1_ASAP7_75t_R tt: driver 2 of 3 points, 1 runs, 1 voided, * s
DFFHQNx1_ASAP7_75t_R tt: driver 3 of 3 points, 2 runs, 1 voided, * s
DFFHQNx1_ASAP7_75t_R tt: driver ended, 3 of 3 points, 2 runs, 1 voided, * s
}

test spice-10.2 {a nested stage prints its own lines, its outer stage counts its points once, and a stage without points prints nothing} -body {
    progress_lines {
        spice::in_phase constraint_gate {
            spice::in_phase receiver {}
            spice::in_phase reference {
                spice::run_batch $progress_build "* progress\n" [progress_points near] $progress_post {} 2
            }
            spice::run_batch $progress_build "* progress\n" [progress_points near far] $progress_post {} 2
        }
    }
} -match glob -result {near {result 1e-12} far {result 1e-12}} -output {DFFHQNx1_ASAP7_75t_R tt: constraint_gate started
DFFHQNx1_ASAP7_75t_R tt: reference started
DFFHQNx1_ASAP7_75t_R tt: reference 1 of 1 points, 1 runs, 0 voided, * s
DFFHQNx1_ASAP7_75t_R tt: reference ended, 1 of 1 points, 1 runs, 0 voided, * s
DFFHQNx1_ASAP7_75t_R tt: constraint_gate 2 of 2 points, 2 runs, 0 voided, * s
DFFHQNx1_ASAP7_75t_R tt: constraint_gate ended, 2 of 2 points, 2 runs, 0 voided, * s
}

test spice-10.3 {a stage whose script fails prints its ended line as failed, and its error and the outer phase come through} -body {
    progress_lines {
        set points [progress_points stored absent]
        spice::cache_put $progress_build [spice::point_key "* progress\n" [lindex $points 0] $progress_post {}] \
            [dict create result 1e-12]
        set spice::cache_only 1
        set status [catch {spice::in_phase search {
            spice::run_batch $progress_build "* progress\n" $points $progress_post {} 2
        }} message]
        set spice::cache_only 0
    }
    list $status $message $spice::phase
} -match glob -result {1 {1 of 2 runs of a batch are not in the cache (the first is absent), and -cached allows no simulation} other} -output {DFFHQNx1_ASAP7_75t_R tt: search started
DFFHQNx1_ASAP7_75t_R tt: search failed, 1 of 2 points, 0 runs, 0 voided, * s
}

file delete -force $scratch
test spice-9.1 {run folders belong to one process and one worker, with the OSDI model and one thread in .spiceinit} -body {
    set folder [spice::run_folder [file join $repo build tests spice_folders] w1]
    set handle [open [file join $folder .spiceinit]]
    set text [read $handle]
    close $handle
    list [lrange [file split $folder] end-1 end] [regexp {^osdi \S+bsimcmg.osdi\nset num_threads=1\n$} $text]
} -result [list [list run w1.[pid]] 1]

cleanupTests
