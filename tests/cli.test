# bin/uscurve: usage, errors, and the subcommands not covered by their own package's tests
# (characterize, check, report, all). Runs the real command line in child processes.
source [file join [file dirname [info script]] common.tcl]

set ::bin [file join [uscurve::root] bin uscurve]
proc run {args} {
    set rc [catch {exec $::bin {*}$args 2>@1} out opts]
    set status [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    return [list $status $out]
}

test cli-usage-1 {no subcommand prints the usage and the subcommands, exit 0} -body {
    lassign [run] status out
    list $status [regexp {usage: uscurve SUBCOMMAND} $out] [regexp {characterize.*check.*extract.*lvs.*ring.*roundtrip} $out]
} -result {0 1 1}

test cli-unknown-1 {an unknown subcommand is an error naming it, exit 2} -body {
    lassign [run nosuch] status out
    list $status [string match "*unknown subcommand 'nosuch'*" $out]
} -result {2 1}

test cli-characterize-1 {characterize writes the Liberty of a corner and names it (a subset under its own name)} -body {
    lassign [run characterize -cells inv_2 -corner tt_025C_1v80] status out
    # a cell set other than the spine gets a library of its own name
    list $status [regexp {tt_025C_1v80 extracted: .*uscurve_sky130_fd_sc_hd__tt_025C_1v80__inv_2\.lib} $out]
} -cleanup {
    # a one-inverter library is no reader's test input: take it away again
    file delete [file join [uscurve::build_dir lib] uscurve_sky130_fd_sc_hd__tt_025C_1v80__inv_2.lib]
} -result {0 1}

test cli-characterize-2 {an unknown corner is an error naming it, non-zero exit} -body {
    lassign [run characterize -cells inv_2 -corner xx_1v00] status out
    list [expr {$status != 0}] [string match "*unknown corner 'xx_1v00'*" $out]
} -result {1 1}

test cli-characterize-3 {an unknown key is an error naming it and the usage} -body {
    lassign [run characterize -nosuch 1] status out
    list [expr {$status != 0}] [string match "*-nosuch is not a known keyword*" $out]
} -result {1 1}

test cli-check-1 {check runs the readers and every accuracy gate on our Liberty and passes (unmet rows aside)} -body {
    lassign [run check] status out
    list $status [regexp {readers tt_025C_1v80: OpenSTA clean, Yosys mapped} $out] \
        [regexp {readers tt_025C_0v40: OpenSTA clean, Yosys mapped} $out] [regexp {check: (\d+) figures, 0 not met} $out]
} -result {0 1 1 1}

test cli-all-1 {all runs the main job and writes the report with the unmet list and every figure kind} -body {
    set f [file join [uscurve::build_dir tests cli] spine.md]
    file delete $f
    lassign [run all -report $f] status out
    set r [uscurve::read_file $f]
    list $status [regexp {failed steps: none} $out] \
        [regexp "## Unmet figures \\([llength [uscurve::report::unmet]]\\)" $r] \
        [lsort [lmap {m k} [regexp -all -inline {\n## ([a-z_]+) \(\d+\)} $r] {set k}]]
} -result {0 1 1 {cap ccs ccs_ceff ccs_ceff_arc direct_worst lvs readers ring shipped_median_rel}}

cleanupTests
