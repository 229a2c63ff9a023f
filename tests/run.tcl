# Test runner: each tests/*.test file runs in its own OpenSTA process (sta), so a crash
# in one file is counted, not fatal. Prints the unmet list (bin/uscurve unmet) and, last,
# "N passed, N failed".
#   tclsh tests/run.tcl ?FILE.test ...?      (bin/uscurve test)
# Exit 0 when every test passed, 1 when one failed, 2 on a usage error.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set usage "usage: uscurve test \[tests/FILE.test ...\] (no file: every tests/*.test)"
proc usage_error {msg} {
    puts stderr "uscurve test: $msg; $::usage"
    exit 2
}
set files {}
foreach a $argv {
    if {$a in {-h -help --help}} { puts $usage; exit 0 }
    if {[string match -* $a]} { usage_error "$a is not a known keyword or flag" }
    if {![file isfile $a] || [file extension $a] ne ".test"} { usage_error "$a: no such test file" }
    lappend files $a
}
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
# the one unmet list: the figures not met and the deliverables not built, from what this
# run recorded and what the project holds
puts "==== unmet list (bin/uscurve unmet)"
catch {exec [file join $root bin uscurve] unmet 2>@1} out
foreach line [split [regsub {\n?child process exited abnormally$} $out {}] \n] { puts "  $line" }
if {$skipped > 0} {
    puts "==== $skipped skipped tests count as failed: nothing may be skipped"
    incr failed $skipped
}
if {[llength $failures]} { puts "==== files with failures: [join $failures {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
