#!/usr/bin/env bash
# One run of the benchmarks, written to reports/bench.md (and printed):
#   - characterisation (bench/char.tcl): wall time against bare ngspice analysis with one
#     worker, the speed-up of two workers over one, bytes per timing group;
#   - Liberty parse seconds (bench/parse.tcl): uscurve (C parser, Tcl reference) against
#     Yosys and OpenSTA on the shipped tt file, with ratios; peak memory on the ccsnoise file;
#   - every Liberty file on the machine through parse, write and parse (bench/corpus.tcl);
#   - what the CCS density rule costs on the CCS gates (bench/density.tcl);
#   - how far the measured values move with the transient step count (bench/steps.tcl).
# Ratios are measured side by side in this one run; the machine's core count is recorded.
# Benchmarks, not tests: nothing here passes or fails on a time.
#   bash bench/run.sh        (BENCH_CELLS, BENCH_CORNERS, USCURVE_BENCH_REPS to vary)
set -eu
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export TCLLIBPATH="$root${TCLLIBPATH:+ $TCLLIBPATH}"
out=${BENCH_REPORT:-$root/reports/bench.md}
tmp=$(mktemp)
trap 'rm -f "$tmp" "$tmp.char" "$tmp.parse" "$tmp.corpus" "$tmp.density" "$tmp.steps"' EXIT
sta -no_init -no_splash -exit "$root/bench/char.tcl" > "$tmp.char"
sta -no_init -no_splash -exit "$root/bench/parse.tcl" > "$tmp.parse"
tclsh "$root/bench/corpus.tcl" > "$tmp.corpus"
sta -no_init -no_splash -exit "$root/bench/density.tcl" > "$tmp.density"
sta -no_init -no_splash -exit "$root/bench/steps.tcl" > "$tmp.steps"
{
    echo "# uscurve benchmarks"
    echo
    echo "Made by \`bash bench/run.sh\` on $(date -u +%Y-%m-%d), $(nproc) cores ($(uname -m)), $(sta -version 2>/dev/null | head -1 | sed 's/^/OpenSTA /'), $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1)."
    echo "Each figure comes from this one run; the configurations ran one after the other, each on a fresh cache."
    echo
    echo "## Characterisation"
    echo
    echo "| figure | measured | bound | note |"
    echo "|---|---|---|---|"
    grep '^|' "$tmp.char"
    echo
    echo "## What the CCS density rule costs"
    echo
    echo 'The spine with a vector at every NLDM grid point, then only the vectors of a sub-grid; each library checked as `tests/ccs.test` checks ours (OpenSTA ccs_ceff against direct ngspice decks, worst of 50 points; CCS charge, worst vector). The rule takes the base 7 x 7 grid. Gate: delays within 5 % (or 2 ps), charge within 3 %; slews in the unmet list.'
    echo
    echo "| corner | CCS grid | bytes per timing group | ccs_ceff delay_drv | ccs_ceff delay_far | ccs_ceff slew_drv | charge |"
    echo "|---|---|---|---|---|---|---|"
    grep '^|' "$tmp.density"
    echo
    echo "## The transient step count"
    echo
    echo 'One session (inv_2 at 1.80 V, all grid points) with the fixed output step count halved and doubled: the worst relative move of each measured value against the count used (2000). A rule tied to the transition would be taken only where every value stays within 1e-4.'
    echo
    echo "| samples per window | ngspice analysis, s | delay | transition | rc1 | rc2 |"
    echo "|---|---|---|---|---|---|"
    grep '^|' "$tmp.steps"
    echo
    echo "## Liberty parse"
    echo
    echo '```'
    cat "$tmp.parse"
    echo '```'
    echo
    echo "## Every Liberty file on the machine"
    echo
    cat "$tmp.corpus"
} > "$tmp"
mkdir -p "$(dirname "$out")"
mv "$tmp" "$out"
cat "$out"
