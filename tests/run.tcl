# Test runner: each tests/*.test file runs in its own OpenSTA process (sta), so a crash
# in one file is counted, not fatal. Prints the unmet list and, last, "N passed, N failed".
#   tclsh tests/run.tcl ?FILE.test ...?
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set files $argv
if {![llength $files]} { set files [lsort [glob -directory $here *.test]] }
set passed 0; set failed 0; set skipped 0
set failures {}
foreach f $files {
    set f [file normalize $f]
    set name [file tail $f]
    set t0 [clock milliseconds]
    set ::env(USCURVE_TEST) [file rootname $name]
    set status [catch {exec sta -no_init -no_splash -exit $f 2>@1} out opts]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set ok 0
    if {[regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> tot p s fl]} {
        incr passed $p; incr failed $fl; incr skipped $s
        set ok 1
        if {$tot == 0} {
            # a file whose loops made no test at all is a failure, not a pass
            incr failed
            lappend failures "$name (no test ran)"
        } elseif {$fl > 0 || $s > 0} { lappend failures $name }
    } else {
        # no summary: the file itself died
        incr failed
        lappend failures "$name (no summary: crashed or did not call cleanupTests)"
    }
    puts "==== $name  [format %.1f $secs] s"
    set show 0
    foreach line [split $out \n] {
        # a failed test's block runs from its "==== name ... FAILED" line to "==== name FAILED"
        if {[regexp {^==== .* FAILED$} $line]} { set show [expr {!$show}]; puts "  $line"; continue }
        if {$show} { puts "  $line"; continue }
        if {[regexp {^(==== |---- |Test file error|Total|.*FAILED|Error|Warning|Contents of test case|Test generated error|Result (was|should have been)|.*ERROR)} $line]
            || !$ok} {
            puts "  $line"
        }
    }
    flush stdout
}
# the one list of unmet figures
set unmet [source [file join $here unmet.tcl]]
puts "==== unmet figures: [llength $unmet]"
foreach row $unmet {
    lassign $row figure measured bound reason
    puts [format "  %-48s measured %-12s bound %-10s %s" $figure $measured $bound $reason]
}
if {$skipped > 0} {
    puts "==== $skipped skipped tests count as failed: nothing may be skipped"
    incr failed $skipped
}
if {[llength $failures]} { puts "==== files with failures: [join $failures {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
