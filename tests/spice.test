# Tests for lib/spice.tcl: rendering, line classification, cache and runs

package require tcltest 2
namespace import ::tcltest::*
set repo [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $repo lib]
package require allcorner::spice
package require allcorner::corner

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

file delete -force $scratch
test spice-9.1 {run folders belong to one process and one worker, with the OSDI model and one thread in .spiceinit} -body {
    set folder [spice::run_folder [file join $repo build tests spice_folders] w1]
    set handle [open [file join $folder .spiceinit]]
    set text [read $handle]
    close $handle
    list [lrange [file split $folder] end-1 end] [regexp {^osdi \S+bsimcmg.osdi\nset num_threads=1\n$} $text]
} -result [list [list run w1.[pid]] 1]

cleanupTests
