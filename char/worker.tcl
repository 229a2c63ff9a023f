# uscurve characterisation worker: measures one finished ngspice session in its run
# folder, in the worker slot that ran it (a plain tclsh, started by the spice pool as the
# session's post step).
#
#   tclsh char/worker.tcl JOBFILE OUTFILE
#
# JOBFILE (in the run folder, written by uscurve::char) is a dict:
#   vdd, th (threshold fractions), derate, settle_tol, ccs (the CCS point rule's
#   parameters, ccs.tcl), points: one dict per transient
#   point k (waveforms in p<k>.raw): in_edge out_edge ts te vf ccs (1: make its CCS vector)
# OUTFILE gets the list of measured dicts (uscurve::char::measure::point plus `ccs` where
# asked), written atomically. Progress goes to stdout as `@@ measured K` lines, the last
# line is `@@ end`; any failure is one line `error: deck DECK point K: ...` and exit 1.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require uscurve::core
namespace eval uscurve::char {}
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
        set final [lindex $w 2 end]
        if {abs($final - [dict get $m vf]) > $tol} {
            return -code error "deck $deck point $k: output did not settle (ends at [format %.4g $final] V, [dict get $m out_edge] to [dict get $m vf] V)"
        }
        if {[catch {uscurve::char::measure::point $w [dict get $m in_edge] [dict get $m out_edge] $th $vdd \
                        [list [dict get $m ts] [dict get $m te]] $derate} r]} {
            return -code error "deck $deck point $k: $r"
        }
        if {[dict get $m ccs]} {
            dict set r ccs [uscurve::char::ccs::vector [lindex $w 0] [lindex $w 3] [dict get $m ts] [dict get $r ksettle] [dict get $r tin] \
                                     [dict get $r tcross]]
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
