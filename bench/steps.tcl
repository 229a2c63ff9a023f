# The output step of the characterisation transients: one session (inv_2 at 1.80 V,
# every grid point) with the fixed step count halved and doubled, each measured value
# against today's (samples_per_run 2000). A step rule is taken only where every value
# stays within 1e-4 relative of today's; the rows say by how much each count moves them.
# Prints markdown rows `| samples per window | analysis s | delay | transition | rc1 | rc2 |`.
#   TCLLIBPATH=. sta -no_init -no_splash -exit bench/steps.tcl   (bench/run.sh runs it)
package require uscurve
set cell [expr {[info exists ::env(BENCH_STEPS_CELL)] ? $::env(BENCH_STEPS_CELL) : [lindex [uscurve::spec cells spine] 0]}]
set corner [lindex [uscurve::kit::default_corners] 0]
uscurve::extract::netlist_for $cell
set today $uscurve::char::samples_per_run

proc session_values {n} {
    set uscurve::char::samples_per_run $n
    set a0 [uscurve::spice::analysis_seconds]
    set s [uscurve::char::session $::cell $::corner extracted [uscurve::char::grid_points $::cell $::corner] -tag steps$n]
    set r [lindex [uscurve::char::run_sessions [list $s] steps] 0]
    return [list [expr {[uscurve::spice::analysis_seconds] - $a0}] $r]
}
lassign [session_values $today] a_today ref
foreach n [list [expr {$today / 2}] $today [expr {$today * 2}]] {
    lassign [session_values $n] a got
    # the count used is the reference run itself (taken from the cache here)
    if {$n == $today} { set a $a_today }
    set row [format "| %d | %.1f |" $n $a]
    foreach q {delay transition rc1 rc2} {
        set w 0.0
        foreach p $got r $ref {
            set w [expr {max($w, abs([dict get $p $q] - [dict get $r $q]) / abs([dict get $r $q]))}]
        }
        append row [format " %.2e |" $w]
    }
    puts $row
}
set uscurve::char::samples_per_run $today
