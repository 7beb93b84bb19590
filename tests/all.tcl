# Runs every tests/*.test file in its own tclsh. A failed test fails the run
# unless tests/misses lists it; a listed miss that passes fails the run too,
# so the list never outlives its case.

set here [file dirname [file normalize [info script]]]
set misses [dict create]
set handle [open [file join $here misses]]
while {[gets $handle line] >= 0} {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts stderr "tests/misses: a row has a name and no reason: $line"
        exit 1
    }
    dict set misses $name $reason
}
close $handle

set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
}
set failed {}
set listed {}
set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]
foreach file $files {
    set name [file tail $file]
    set started [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped fails]} {
        puts $output
        puts "$name: no tcltest summary (exit status $status); counted as failed"
        lappend failed $name
        continue
    }
    foreach key {Total Passed Skipped Failed} value [list $total $passed $skipped $fails] {
        dict incr totals $key $value
    }
    set these [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output]
    # tcltest names a failed test on its first and its last line
    set names [lsort -unique [lmap {line test} $these {set test}]]
    foreach test $names {
        if {[dict exists $misses $test]} {
            lappend listed $test
        } else {
            lappend failed $test
        }
    }
    if {[llength $names] != $fails} {
        lappend failed "$name: $fails failures but [llength $names] named"
    }
    if {$skipped > 0} {
        lappend failed "$name: $skipped skipped"
    }
    if {[llength $names]} {
        puts $output
    }
    puts [format "%-22s %3d tests, %3d failed, %6.1f s" $name $total $fails $seconds]
}

dict for {test reason} $misses {
    if {$test ni $listed && [llength $argv] == 0} {
        lappend failed "$test is listed in tests/misses but did not fail"
    }
}
puts "tests: [dict get $totals Passed] passed, [dict get $totals Failed] failed"
foreach test $listed {
    puts "listed miss: $test ([dict get $misses $test])"
}
if {[llength $failed]} {
    puts "FAILED: [join $failed {, }]"
    exit 1
}
