package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

# listed misses
set misses [dict create]
set pending [open [file join $root signoff pending]]
foreach line [split [read $pending] \n] {
    if {[regexp {^okanotch:test:(\S+)\s+(.*)$} $line -> name reason]} {
        dict set misses $name $reason
    }
}
close $pending

set passed 0
set failed 0
set unlisted [list]
set missed [list]

# each file in its own interpreter
foreach file [lsort [glob -nocomplain -directory [file join $root tests] $pattern]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
    puts $output
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total filePassed skipped fileFailed]} {
        puts "$name: no tcltest summary (exit status $status), counted as one failure"
        incr failed
        lappend unlisted $name
        continue
    }
    if {$skipped > 0} {
        puts "$name: $skipped skipped tests are counted as failures"
        incr failed $skipped
        lappend unlisted "$name (skipped)"
    }
    incr passed $filePassed
    incr failed $fileFailed
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$test in $unlisted || $test in $missed} continue
        if {[dict exists $misses $test]} {
            lappend missed $test
        } else {
            lappend unlisted $test
        }
    }
}

# misses that now pass must leave the list
set stale [list]
if {$pattern eq "*.test"} {
    foreach test [dict keys $misses] {
        if {$test ni $missed} {lappend stale $test}
    }
}

foreach test $missed {
    puts "listed miss: $test ([dict get $misses $test])"
}
foreach test $stale {
    puts "listed in signoff/pending but not failing: $test"
}
foreach test $unlisted {
    puts "failed: $test"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || [llength $stale] ? 1 : 0}]
