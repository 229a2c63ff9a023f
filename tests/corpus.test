source [file join [file dirname [info script]] common.tcl]
# The Liberty files on this machine that OpenSTA reads: a fixed sample of them
# (tests/cases/corpus_sample.txt, 34 files across the families) through
# uscurve::liberty::corpus_check -- OpenSTA reads it; the C and the Tcl parsers give equal
# trees; parse -> write -> parse is the identical tree; OpenSTA reads the rewrite.
# bench/corpus.tcl runs all of them (reports/bench.md).
package require uscurve::liberty
namespace eval ::ct {
    variable here [file dirname [file normalize [info script]]]
    variable sample {}
    foreach line [split [uscurve::read_file [file join $here cases corpus_sample.txt]] \n] {
        if {$line eq "" || [string match #* $line]} continue
        lappend sample [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$FLOW_HOME} $::env(FLOW_HOME)] $line]
    }
    variable dir [uscurve::build_dir corpus]
}

test corpus-sample-1 {the sample holds at least 30 files, each on the machine's corpus list, across the families} -body {
    set all [uscurve::liberty::machine_files]
    set missing [lmap f $::ct::sample {expr {$f in $all ? [continue] : $f}}]
    set families {}
    foreach {fam pat} {
        hd */sky130_fd_sc_hd__* ccsnoise *ccsnoise* hdll_gz */sky130_fd_sc_hdll__*.lib.gz hs */sky130_fd_sc_hs__*
        io */sky130_fd_io/* sky130_sram *sky130_sram* sg13g2_stdcell */sg13g2_stdcell_* sg13g2_io */sg13g2_io_*
        sg13g2_sram */RM_IHPSG13_* asap7_gz */asap7sc7p5t_*.lib.gz flow */platforms/*
    } {
        if {[llength [lsearch -all -glob $::ct::sample $pat]]} { lappend families $fam }
    }
    list [expr {[llength $::ct::sample] >= 30}] [expr {[llength $all] > 800}] $missing $families
} -result {1 1 {} {hd ccsnoise hdll_gz hs io sky130_sram sg13g2_stdcell sg13g2_io sg13g2_sram asap7_gz flow}}

foreach ::ct::f $::ct::sample {
    test corpus-[file tail $::ct::f] "OpenSTA reads it; C = Tcl; the round trip is identical; OpenSTA reads the rewrite: [file tail $::ct::f]" -body {
        set r [uscurve::liberty::corpus_check $::ct::f [file join $::ct::dir [file rootname [file tail $::ct::f]]]]
        if {[dict exists $r parse_error]} { return [dict get $r parse_error] }
        list [dict get $r sta_ok] [dict get $r c_equal] [dict get $r roundtrip] [dict get $r rewrite_sta_ok]
    } -result {1 1 {} 1}
}

cleanupTests
