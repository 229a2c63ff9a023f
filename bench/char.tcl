# Characterisation benchmarks, side by side in one run, each on a fresh cache of its own
# (1 and 2 workers take turns, twice; the faster run of each counts):
#   1 worker   wall time of `uscurve::char::characterize` (the spine at both corners, one
#              pool) against the summed bare ngspice analysis time of its sessions
#              (ngspice's own rusage): the engine's overhead (bound 1.25, goal 1.05)
#   2 workers  the same work: its speed-up over 1 worker (bound 1.8 on 2 cores)
#   density    bytes per timing group of every cell of the Liberty each corner writes
#              (spec gates bytes_per_timing_group)
# Prints markdown rows `| figure | measured | bound | note |` for reports/bench.md.
#   TCLLIBPATH=. sta -no_init -no_splash -exit bench/char.tcl   (bench/run.sh runs it)
package require uscurve
set cells [expr {[info exists ::env(BENCH_CELLS)] ? $::env(BENCH_CELLS) : [uscurve::spec cells spine]}]
set corners [expr {[info exists ::env(BENCH_CORNERS)] ? $::env(BENCH_CORNERS) : {tt_025C_1v80 tt_025C_0v40}}]
# the shipped header and the extracted netlists are inputs, not part of the timed work
uscurve::char::header
foreach c [uscurve::char::full_names $cells] {
    uscurve::char::cell_info $c
    uscurve::extract::netlist_for $c
}

# One characterisation on a fresh cache with N workers: {wall analysis sessions}.
proc run {workers} {
    set ::env(USCURVE_CACHE) [uscurve::build_dir bench cache-$workers-[pid]]
    set ::env(USCURVE_JOBS) $workers
    # nothing measured earlier in this process may stand in for this run
    array unset uscurve::char::grid_ratios
    set a0 [uscurve::spice::analysis_seconds]
    set s0 [uscurve::spice::session_seconds]
    set t0 [clock milliseconds]
    uscurve::char::characterize -cells $::cells -corners $::corners -netlist extracted
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set r [list $wall [expr {[uscurve::spice::analysis_seconds] - $a0}] [expr {[uscurve::spice::session_seconds] - $s0}]]
    file delete -force $::env(USCURVE_CACHE)
    return $r
}

set cores [exec nproc]
# the two configurations take turns, twice; each figure is the faster of its two runs
set best {}
for {set rep 0} {$rep < 2} {incr rep} {
    foreach workers {1 2} {
        set r [run $workers]
        if {![dict exists $best $workers] || [lindex $r 0] < [lindex [dict get $best $workers] 0]} {
            dict set best $workers $r
        }
    }
}
lassign [dict get $best 1] w1 a1 s1
lassign [dict get $best 2] w2 a2 s2
set spine [join $cells ", "]
puts [format "| characterisation wall / bare ngspice analysis, 1 worker | %.3f (%.1f s / %.1f s) | at most 1.25 (goal 1.05) | %s at %s, one pool; sessions incl. model load %.1f s |" \
          [expr {$w1 / $a1}] $w1 $a1 $spine [join $corners ", "] $s1]
puts [format "| speed-up of 2 workers over 1 | %.2f (%.1f s against %.1f s) | at least 1.8 on 2 cores | %d cores seen by this run |" \
          [expr {$w1 / $w2}] $w2 $w1 $cores]
puts [format "| characterisation wall x 2 / bare ngspice analysis, 2 workers | %.3f | | the per-core overhead with both slots busy |" \
          [expr {2.0 * $w2 / $a2}]]
# density of the Liberty each corner writes (from the last run's results)
set bound [uscurve::spec gates bytes_per_timing_group]
foreach corner $corners {
    set f [uscurve::char::write_liberty -corner $corner -cells $cells -file [file join [uscurve::build_dir bench] $corner.lib]]
    dict for {cell d} [uscurve::char::lib::density [uscurve::read_file $f]] {
        puts [format "| bytes per timing group, %s at %s | %.0f (%d B over %d) | at most %d | |" $cell $corner \
                  [dict get $d per_timing_group] [dict get $d bytes] [dict get $d timing_groups] $bound]
    }
}
