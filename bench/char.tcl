# Characterisation overhead: wall time of `uscurve::char::characterize` on a fresh cache,
# one worker, against the summed ngspice analysis time (ngspice's own rusage) and the
# summed session time (model loading included).
#   TCLLIBPATH=. sta -no_init -no_splash -exit bench/char.tcl   (or bench/run.sh)
package require uscurve
set cells [expr {[info exists ::env(BENCH_CELLS)] ? $::env(BENCH_CELLS) : [uscurve::spec cells spine]}]
set corner [expr {[info exists ::env(BENCH_CORNER)] ? $::env(BENCH_CORNER) : "tt_025C_1v80"}]
set ::env(USCURVE_CACHE) [uscurve::build_dir bench cache-[pid]]
set ::env(USCURVE_JOBS) 1
# the shipped header and extracted netlists are inputs, not part of the timed work
uscurve::char::header
foreach c [uscurve::char::full_names $cells] {
    uscurve::char::cell_info $c
    uscurve::extract::netlist_for $c
}
set t0 [clock milliseconds]
uscurve::char::characterize -cells $cells -corner $corner -netlist extracted
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set ana [uscurve::spice::analysis_seconds]
set ses [uscurve::spice::session_seconds]
puts [format "characterisation %s at %s, 1 worker: wall %.2f s" $cells $corner $wall]
puts [format "  ngspice analysis (rusage) %.2f s  -> overhead %.1f %%" $ana [expr {100.0 * ($wall - $ana) / $ana}]]
puts [format "  ngspice sessions (incl. model load) %.2f s -> overhead %.1f %%" $ses [expr {100.0 * ($wall - $ses) / $ses}]]
file delete -force $::env(USCURVE_CACHE)
