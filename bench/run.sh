#!/usr/bin/env bash
# One run of the benchmarks: Liberty parse seconds (uscurve against Yosys and OpenSTA on
# the shipped tt file, with ratios), then characterisation wall time against the summed
# ngspice analysis time (overhead %), on a fresh cache with one worker.
#   bash bench/run.sh            (BENCH_CELLS, BENCH_CORNER, USCURVE_BENCH_REPS to vary)
set -eu
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export TCLLIBPATH="$root${TCLLIBPATH:+ $TCLLIBPATH}"
sta -no_init -no_splash -exit "$root/bench/parse.tcl"
sta -no_init -no_splash -exit "$root/bench/char.tcl"
