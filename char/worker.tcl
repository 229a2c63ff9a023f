# uscurve characterisation worker: measures one finished ngspice session in its run
# folder, in the worker slot that ran it (a plain tclsh, started by the spice pool as the
# session's post step).
#
#   tclsh char/worker.tcl JOBFILE OUTFILE
#
# JOBFILE (in the run folder, written by uscurve::char) is a dict:
#   vdd, th (threshold fractions), derate, settle_tol, ccs (the CCS point rule's
#   parameters, ccs.tcl), points: one dict per transient
#   point k (waveforms in p<k>.raw): kind (its arc kind, arcs.tcl, whose measurement
#   reads it) in_edge out_edge ts te vf ccs (1: make its CCS vector)
# OUTFILE gets the list of measured dicts (uscurve::char::measure::point plus `ccs` where
# asked), written atomically. Progress goes to stdout as `@@ measured K` lines, the last
# line is `@@ end`; any failure is one line `error: deck DECK point K: ...` and exit 1.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require uscurve::core
namespace eval uscurve::char {}
source [file join $here arcs.tcl]
source [file join $here measure.tcl]
source [file join $here ccs.tcl]
namespace eval uscurve::char::worker {}

proc uscurve::char::worker::measure_session {jobfile outfile} {
    set job [uscurve::read_file $jobfile]
    set deck [file join [file dirname [file normalize $jobfile]] deck.sp]
    set vdd [dict get $job vdd]
    set th [dict get $job th]
    set derate [dict get $job derate]
    set tol [expr {[dict get $job settle_tol] * $vdd}]
    # the CCS point rule's parameters travel with the job
    dict for {k v} [dict get $job ccs] { set uscurve::char::ccs::$k $v }
    set out {}
    set k 0
    foreach m [dict get $job points] {
        if {[catch {uscurve::char::measure::read_raw p$k.raw} w]} { return -code error "deck $deck point $k: $w" }
        # each point is measured by its arc kind's measurement (arcs.tcl)
        set kind [expr {[dict exists $m kind] ? [dict get $m kind] : "combinational"}]
        if {[catch {[uscurve::char::arcs::of $kind measure] $w $m $th $vdd $derate $tol} r]} {
            return -code error "deck $deck point $k: $r"
        }
        lappend out $r
        incr k
        if {$k % 10 == 0} { puts "@@ measured $k"; flush stdout }
    }
    uscurve::write_file $outfile $out
    puts "@@ measured $k"
    return $k
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts "error: usage: tclsh char/worker.tcl JOBFILE OUTFILE"
        exit 2
    }
    if {[catch {uscurve::char::worker::measure_session {*}$argv} err]} {
        puts "error: [lindex [split $err \n] 0]"
        exit 1
    }
    puts "@@ end"
    exit 0
}
