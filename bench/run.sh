#!/usr/bin/env bash
# One run of the benchmarks, written to reports/bench.md (and printed):
#   - characterisation (bench/char.tcl): wall time against bare ngspice analysis with one
#     worker, the speed-up of two workers over one, bytes per timing group;
#   - Liberty parse seconds (bench/parse.tcl): uscurve against Yosys and OpenSTA on the
#     shipped tt file, with ratios.
# Ratios are measured side by side in this one run; the machine's core count is recorded.
# Benchmarks, not tests: nothing here passes or fails on a time.
#   bash bench/run.sh        (BENCH_CELLS, BENCH_CORNERS, USCURVE_BENCH_REPS to vary)
set -eu
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export TCLLIBPATH="$root${TCLLIBPATH:+ $TCLLIBPATH}"
out=${BENCH_REPORT:-$root/reports/bench.md}
tmp=$(mktemp)
trap 'rm -f "$tmp" "$tmp.char" "$tmp.parse"' EXIT
sta -no_init -no_splash -exit "$root/bench/char.tcl" > "$tmp.char"
sta -no_init -no_splash -exit "$root/bench/parse.tcl" > "$tmp.parse"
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
    echo "## Liberty parse"
    echo
    echo '```'
    cat "$tmp.parse"
    echo '```'
} > "$tmp"
mkdir -p "$(dirname "$out")"
mv "$tmp" "$out"
cat "$out"
