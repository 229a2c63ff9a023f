# bin/uscurve: usage, errors, and the subcommands not covered by their own package's tests
# (characterize, check, report, all). Runs the real command line in child processes.
source [file join [file dirname [info script]] common.tcl]

set ::bin [file join [uscurve::root] bin uscurve]
proc run {args} {
    set rc [catch {exec $::bin {*}$args 2>@1} out opts]
    set status [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    return [list $status $out]
}

# Status, stdout and stderr of bin/uscurve apart, with ENV (name value ..., value "" unsets
# the name) in the child's environment only.
proc run_apart {env args} {
    set errf [file join [uscurve::build_dir tests cli] stderr.[pid].txt]
    set saved {}
    foreach {k v} $env {
        dict set saved $k [expr {[info exists ::env($k)] ? [list $::env($k)] : {}}]
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    try {
        set rc [catch {exec $::bin {*}$args 2>$errf} out opts]
    } finally {
        dict for {k v} $saved {
            if {[llength $v]} { set ::env($k) [lindex $v 0] } else { unset -nocomplain ::env($k) }
        }
    }
    set status [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    if {$rc} { regsub {\n?child process exited abnormally$} $out {} out }
    set err [uscurve::read_file $errf]
    file delete $errf
    return [list $status $out $err]
}

# stderr is exactly one line (and a newline)
proc one_line {err} {
    expr {[string index $err end] eq "\n" && [llength [split [string range $err 0 end-1] \n]] == 1 ? 1 : $err}
}

# Every file under DIR with its bytes, and every folder: {relative-path bytes ...}
proc snapshot {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *]] {
        set rel [string range $f [string length $dir]+1 end]
        if {[file isdirectory $f]} {
            lappend out $rel/ {}
            foreach {r b} [snapshot $f] { lappend out $rel/$r $b }
        } else {
            set fh [open $f rb]
            lappend out $rel [read $fh]
            close $fh
        }
    }
    return $out
}

# A build folder of an earlier run: a report (the committed one), recorded figures and a
# Liberty file (a committed sample). Returns the folder; the report is DIR/cells.md.
proc earlier_build {name} {
    set d [uscurve::build_dir tests cli $name]
    file delete -force $d
    file mkdir [file join $d figures] [file join $d lib]
    file copy [file join [uscurve::root] reports cells.md] [file join $d cells.md]
    set lib [lindex [lsort [glob -directory [file join [uscurve::root] samples] *.lib]] 0]
    file copy $lib [file join $d lib [file tail $lib]]
    foreach i {1 2 3} {
        uscurve::write_file [file join $d figures earlier_$i.tcl] \
            [dict create figure earlier_$i kind earlier measured 0.0$i bound 0.05 pass 1 command "an earlier run"]
    }
    return $d
}

# The spec with another kit, in a folder of its own: the file's path
proc spec_with_kit {kit} {
    set text [uscurve::read_file [uscurve::spec_file]]
    if {[regsub -line {^(\s*kit\s+)\S+} $text "\\1$kit" text] != 1} {
        error "the spec [uscurve::spec_file] has no `kit NAME` line to replace"
    }
    return [uscurve::write_file [file join [uscurve::build_dir tests cli spec_$kit] spec.tcl] $text]
}

test cli-usage-1 {no subcommand: the usage and the subcommands on one line of stderr, nothing on stdout, exit 2} -body {
    lassign [run_apart {}] status out err
    list $status $out [one_line $err] [regexp {^usage: uscurve SUBCOMMAND} $err] [regexp {characterize.*check.*extract.*lvs.*ring.*roundtrip.*unmet} $err]
} -result {2 {} 1 1 1}

test cli-usage-2 {-help alone: the usage on stdout, exit 0} -body {
    lassign [run_apart {} -help] status out err
    list $status [regexp {^usage: uscurve SUBCOMMAND} $out] $err
} -result {0 1 {}}

# The user's mistakes, each through bin/uscurve: exit 2, one line on stderr (that line
# matched), nothing on stdout. {args... stderr-pattern}
set ::cli_usage [string map {[ \\[ ] \\]} [uscurve::usage uscurve::cli::characterize]]
foreach {::name ::case} [list \
    split      [list characterize -cells "\{inv_2" nand2_1 "nor2_1\}" -corner tt_025C_1v80 \
                    "uscurve characterize: the shell split -cells {inv_2 nand2_1 nor2_1} into 3 words ('{inv_2' 'nand2_1' 'nor2_1}'): quote it, -cells \"inv_2 nand2_1 nor2_1\"; usage: $::cli_usage"] \
    split-open [list characterize -cells "\{inv_2" nand2_1 "uscurve characterize: '{inv_2' 'nand2_1': not a list (an unmatched brace or quote); usage: *"] \
    missing    [list characterize -corner tt_025C_1v80 -cells "uscurve characterize: -cells needs a value; usage: $::cli_usage"] \
    missing-2  [list characterize -cells -corner tt_025C_1v80 "uscurve characterize: -cells needs a value; usage: $::cli_usage"] \
    twice      [list characterize -cells inv_2 -cells nand2_1 "uscurve characterize: -cells given twice; usage: $::cli_usage"] \
    contradict [list characterize -cells inv_2 -corner tt_025C_1v80 -corners {tt_025C_0v40} \
                    "uscurve characterize: -corner and -corners contradict each other: give one; usage: $::cli_usage"] \
    unknown    [list characterize -bogus 1 "uscurve characterize: -bogus is not a known keyword or flag; usage: $::cli_usage"] \
    positional [list characterize inv_2 "uscurve characterize: unexpected argument 'inv_2'; usage: $::cli_usage"] \
    cell       [list characterize -cells nand2_x -corner tt_025C_1v80 \
                    "uscurve characterize: unknown cell 'nand2_x': sky130_fd_sc_hd in kit sky130A has no sky130_fd_sc_hd__nand2_x (nearest: nand2_1, nand2_2, nand2_4)"] \
    corner     [list characterize -cells inv_2 -corner tt_025C_1v8 \
                    "uscurve characterize: unknown corner 'tt_025C_1v8': not a corner of kit sky130A nor a name of the form <process>_<temp>C_<X>v<YY> with process tt, ss, ff (e.g. tt_n40C_1v60, ss_100C_1v80); nearest: tt_025C_1v80, tt_025C_0v80, tt_025C_1v20"] \
    netlist    [list characterize -cells inv_2 -corner tt_025C_1v80 -netlist layout \
                    "uscurve characterize: -netlist 'layout' is neither extracted, schematic nor a netlist file; usage: $::cli_usage"] \
    arc        [list characterize -cells ebufn_1 -corner tt_025C_1v80 "uscurve characterize: cell sky130_fd_sc_hd__ebufn_1: pin TE_B does not affect Z"] \
    extract    [list extract -cells foo_1 "uscurve extract: unknown cell 'foo_1': sky130_fd_sc_hd in kit sky130A has no sky130_fd_sc_hd__foo_1 (nearest: fa_1, fah_1)"] \
    lvs-rc     [list lvs -cells inv_2 -rc typ "uscurve lvs: -rc 'typ' is not an RC corner of kit sky130A (nom, max, min); usage: uscurve lvs *"] \
    ring       [list ring -corners tt_025C_1v8 "uscurve ring: unknown corner 'tt_025C_1v8': *"] \
    check      [list check -cells inv_2 -cells nand2_1 "uscurve check: -cells given twice; usage: uscurve check *"] \
    report     [list report -corners {tt_025C_1v80 xx} "uscurve report: unknown corner 'xx': *"] \
    all        [list all -cells foo_1 "uscurve all: unknown cell 'foo_1': sky130_fd_sc_hd in kit sky130A has no sky130_fd_sc_hd__foo_1 (nearest: fa_1, fah_1)"] \
    diff       [list diff -bogus "uscurve diff: -bogus is not a known keyword or flag; usage: uscurve diff A B *"] \
    subset     [list subset -cell x "uscurve subset: -cell is not a known keyword or flag; usage: uscurve subset -cells {CELL ...} -o OUT FILE"] \
    merge      [list merge -o x.lib -o y.lib "uscurve merge: -o given twice; usage: uscurve merge *"] \
    roundtrip  [list roundtrip "uscurve roundtrip: an argument is required; usage: uscurve roundtrip FILE ..."] \
    histograms [list histograms -dir "uscurve histograms: -dir needs a value; usage: uscurve histograms *"] \
    unmet      [list unmet -kind nosuch "uscurve unmet: -kind 'nosuch' is not a kind of row (figure, command, library, ring, noise_margin, report, fault, format, kit); usage: uscurve unmet *"] \
    sub        [list charactrize "uscurve: unknown subcommand 'charactrize' (nearest: characterize); subcommands: *"] \
    test       [list test -bogus "uscurve test: -bogus is not a known keyword or flag; usage: uscurve test *"] \
    test-file  [list test tests/nosuch.test "uscurve test: tests/nosuch.test: no such test file; usage: uscurve test *"] \
    ] {
    test cli-mistake-$::name "bin/uscurve [lrange $::case 0 end-1]: exit 2, one line on stderr naming the mistake, nothing on stdout" -body {
        lassign [run_apart {} {*}[lrange $::case 0 end-1]] status out err
        list $status $out [one_line $err] [expr {[string match "[lindex $::case end]\n" $err] ? "matched" : $err}]
    } -result {2 {} 1 matched}
}

test cli-help-all {every subcommand's -help: its usage under its own name, naming each of its flags, on stdout, exit 0} -body {
    set bad {}
    foreach sub [lsort [dict keys $uscurve::cli::providers]] {
        lassign [run_apart {} $sub -help] status out err
        if {$status != 0 || $err ne "" || ![string match "usage: uscurve $sub*" $out]} { lappend bad "$sub: $status $out $err" }
    }
    lassign [run_apart {} test -help] status out err
    if {$status != 0 || ![string match "usage: uscurve test*" $out]} { lappend bad "test: $status $out" }
    # the flags each subcommand's parser takes are in its usage
    foreach {sub flags} {characterize {-cells -corner -corners -netlist} extract {-cells -rc} lvs {-cells -rc} check {-corners -cells}
                         ring {-cells -corners} report {-file -cells -corners} histograms {-dir} all {-cells -corners -report}
                         unmet {-kind} merge {-o -replace -name} subset {-cells -o} diff {-rel -abs -corner -max_points}} {
        foreach f $flags { if {![regexp "\[\\\[ \]$f\[\\\] \]" "[uscurve::usage uscurve::cli::$sub] "]} { lappend bad "$sub lacks $f" } }
    }
    set bad
} -result {}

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

test cli-characterize-nocells {characterize with no -cells characterises the library's cells at the corner and writes their Liberty} -body {
    lassign [run_apart {} characterize -corner tt_025C_1v80] status out err
    list $status [regexp {^tt_025C_1v80 extracted: \S+\.lib$} $out] \
        [regexp "tt_025C_1v80 extracted: [llength [uscurve::char::library_cells]] cells, \\d+ points" $err]
} -result {0 1 1}

test cli-characterize-2 {an unknown corner is an error naming it, non-zero exit} -body {
    lassign [run characterize -cells inv_2 -corner xx_1v00] status out
    list [expr {$status != 0}] [string match "*unknown corner 'xx_1v00'*" $out]
} -result {1 1}

test cli-characterize-4 {a sequential cell (sky130_fd_sc_hd__dfxtp_1) is one line on stderr naming it and why, non-zero exit, before any run} -body {
    lassign [run_apart {} characterize -cells dfxtp_1 -corner tt_025C_1v80] status out err
    list [expr {$status != 0}] [one_line $err] \
        [string match "uscurve characterize: cell sky130_fd_sc_hd__dfxtp_1 is sequential (it has a ff group)*" $err] $out
} -result {1 1 1 {}}

test cli-characterize-5 {ngspice missing from PATH is one line on stderr naming the tool and the session, non-zero exit} -setup {
    # a PATH with every tool but ngspice, and a cache of its own (nothing run before)
    set nocache [uscurve::build_dir tests cli no_ngspice_cache]
    file delete -force $nocache
    set nobin [uscurve::build_dir tests cli no_ngspice_bin]
    foreach tool {bash sh dirname sta tclsh sha256sum magic netgen nproc cat} {
        set exe [lindex [auto_execok $tool] 0]
        if {$exe eq ""} continue
        file delete [file join $nobin $tool]
        file link -symbolic [file join $nobin $tool] $exe
    }
} -body {
    lassign [run_apart [list PATH $nobin USCURVE_CACHE $nocache] characterize -cells inv_2 -corner tt_025C_1v80 -netlist schematic] status out err
    list [expr {$status != 0}] [one_line $err] \
        [string match "uscurve characterize: ngspice not found on PATH: cannot run session char_sky130_fd_sc_hd__inv_2_tt_025C_1v80_schematic (*" $err] \
        [glob -nocomplain -directory $nocache -types d char_*]
} -cleanup {
    file delete -force $nocache
} -result {1 1 1 {}}

test cli-characterize-6 {characterize prints the files it writes on stdout, and its summary on stderr} -body {
    lassign [run_apart {} characterize -cells {inv_2 nand2_1 nor2_1} -corners $::fresh_corners] status out err
    list $status [llength [split [string trim $out] \n]] \
        [regexp {tt_025C_1v80 extracted: \S+/uscurve_sky130_fd_sc_hd__tt_025C_1v80__inv_2_nand2_1_nor2_1\.lib} $out] \
        [regexp "tt_025C_1v80 extracted: 3 cells, 1200 points\n$::fresh_new extracted: 3 cells, 1690 points\n6 sessions in " $err]
} -result {0 2 1 1}

test cli-characterize-3 {an unknown key is an error naming it and the usage} -body {
    lassign [run characterize -nosuch 1] status out
    list [expr {$status != 0}] [string match "*-nosuch is not a known keyword*" $out]
} -result {1 1}

test cli-check-1 {check runs the readers and every accuracy gate on our Liberty and passes (unmet rows aside)} -body {
    lassign [run check] status out
    list $status [regexp {readers tt_025C_1v80: OpenSTA clean, Yosys mapped} $out] \
        [regexp "readers $::fresh_new: OpenSTA clean, Yosys mapped" $out] [regexp {check: (\d+) figures, 0 not met} $out]
} -result {0 1 1 1}

test cli-all-1 {all runs the main job, writes the report with the unmet list and every figure kind, its figures replace the earlier ones, and its last lines are the report's counts} -body {
    set f [file join [uscurve::build_dir tests cli] cells.md]
    file delete $f
    # a figure of an earlier run: a complete run replaces the whole set, but for the
    # planted faults' figures (kind fault), which it does not measure
    set figs [uscurve::report::figures_dir]
    uscurve::write_file [file join $figs earlier_stale.tcl] [dict create figure earlier_stale kind earlier pass 1]
    uscurve::write_file [file join $figs fault.earlier_fault.tcl] [dict create figure fault.earlier_fault kind fault fault earlier_fault caught 1 status pass]
    lassign [run all -report $f] status out
    set r [uscurve::read_file $f]
    set names [lmap g [glob -nocomplain -tails -directory $figs *.tcl] {file rootname $g}]
    set lines [split [string trim $out] \n]
    regexp {## Unmet \((\d+)\)\n\n(unmet: [^\n]*)\.\n} $r -> nrows countline
    regexp {Verdicts over every figure: ([^\n]*)\.} $r -> verdicts
    list $status [regexp {failed steps: none} $out] \
        [lmap {m k} [regexp -all -inline {\n## ([^\n]+)} $r] {regsub {^Unmet \(\d+\)$} $k {Unmet (N)}}] \
        [expr {"earlier_stale" in $names}] [expr {"fault.earlier_fault" in $names}] [expr {[llength $names] > 100}] \
        [glob -nocomplain -tails -directory [file dirname $figs] figures.*] \
        [expr {[llength [lsearch -all -glob $names leakage_*]] && [llength [lsearch -all -glob $names shipped_median_rel.*]]
               && [llength [lsearch -all -glob $names direct_worst.*]] && [llength [lsearch -all -glob $names ring.*]]
               && [llength [lsearch -all -glob $names readers.*]]}] \
        [expr {[lindex $lines end] eq $countline}] [string match "* ($nrows rows)" $countline] \
        [expr {[lindex $lines end-1] eq "figures: $verdicts"}]
} -cleanup {
    file delete [file join [uscurve::report::figures_dir] fault.earlier_fault.tcl]
} -result [list 0 1 [list Terms "Unmet (N)" {tt_025C_1v80: NLDM per arc} {tt_025C_1v80: per cell} \
                          "$::fresh_new: NLDM per arc" "$::fresh_new: per cell" Histograms] 0 1 1 {} 1 1 1 1]

test cli-all-shipped {the report: the shipped columns at the corner that ships a Liberty (1.80 V), none at the lower supply} -body {
    set r [uscurve::read_file [file join [uscurve::build_dir tests cli] cells.md]]
    set t18 [lindex [regexp -inline {## tt_025C_1v80: NLDM per arc\n\n([^\n]*)\n} $r] 1]
    set i [string first "## $::fresh_new: NLDM per arc" $r]
    set t04 [string range $r $i [string first "## $::fresh_new: per cell" $r]]
    list [regexp {cell_rise shipped \| cell_rise direct} $t18] [regexp "No Liberty ships at $::fresh_new: no shipped column" $t04] \
        [regexp {shipped} [regsub {No Liberty ships[^\n]*} $t04 {}]] [regexp {\| xnor2_1 \| A \(B\) \| [-+][0-9.]+%[^|]* \| [-+]} $t04]
} -result {1 1 0 1}

# ---------------------------------------------------------------- a run that cannot be complete

test cli-all-nopdk {all with PDK_ROOT unset: one line on stderr naming it, no step runs, the earlier report and figures byte-identical} -body {
    set d [earlier_build all_nopdk]
    set before [snapshot $d]
    lassign [run_apart [list PDK_ROOT "" USCURVE_BUILD $d] all -report [file join $d cells.md]] status out err
    list [expr {$status != 0}] [one_line $err] [string match "uscurve all: PDK_ROOT is not set*" $err] \
        [expr {$out eq "" ? "no step ran" : $out}] [expr {[snapshot $d] eq $before}] [expr {[llength $before] / 2}]
} -result {1 1 1 {no step ran} 1 7}

test cli-all-nokit {all with the spec's kit nokit: one line on stderr naming kit/nokit.tcl, no step runs, nothing changed} -body {
    set d [earlier_build all_nokit]
    set before [snapshot $d]
    lassign [run_apart [list USCURVE_SPEC [spec_with_kit nokit] USCURVE_BUILD $d] all -report [file join $d cells.md]] status out err
    list [expr {$status != 0}] [one_line $err] [string match "uscurve all: *no kit file kit/nokit.tcl*" $err] \
        [expr {$out eq "" ? "no step ran" : $out}] [expr {[snapshot $d] eq $before}]
} -result {1 1 1 {no step ran} 1}

test cli-all-kitfiles {all with a kit folder that lacks the kit's files: named before any step runs (all's own check), nothing changed} -body {
    set d [earlier_build all_kitfiles]
    set pdk [file join $d pdk]
    file mkdir [file join $pdk [uscurve::spec kit]]
    set before [snapshot $d]
    lassign [run_apart [list PDK_ROOT $pdk USCURVE_BUILD $d] all -report [file join $d cells.md]] status out err
    list [expr {$status != 0}] [one_line $err] [string match "uscurve all: kit [uscurve::spec kit]: * not found at $pdk/*" $err] \
        [expr {$out eq "" ? "no step ran" : $out}] [expr {[snapshot $d] eq $before}]
} -result {1 1 1 {no step ran} 1}

test cli-all-corner {all with an unknown corner: named before any step runs, nothing changed} -body {
    set d [earlier_build all_corner]
    set before [snapshot $d]
    lassign [run_apart [list USCURVE_BUILD $d] all -corners xx_1v00 -report [file join $d cells.md]] status out err
    list [expr {$status != 0}] [one_line $err] [string match "uscurve all: unknown corner 'xx_1v00'*" $err] \
        [expr {$out eq "" ? "no step ran" : $out}] [expr {[snapshot $d] eq $before}]
} -result {1 1 1 {no step ran} 1}

test cli-all-partial {all whose later steps fail (the spice cache is a file): steps ran, the report is not written, the earlier figures stay and the new ones are thrown away} -body {
    set d [earlier_build all_partial]
    set cache [file join [uscurve::build_dir tests cli] not_a_folder]
    uscurve::write_file $cache "a file where the spice cache folder should be\n"
    set before [snapshot $d]
    lassign [run_apart [list USCURVE_BUILD $d USCURVE_CACHE $cache] all -report [file join $d cells.md]] status out err
    # what the run made of its own (extraction folders) aside, every earlier file is as it was
    set after [snapshot $d]
    set changed [lmap {f b} $before {expr {[dict exists $after $f] && [dict get $after $f] eq $b ? [continue] : $f}}]
    set staged [glob -nocomplain -directory $d figures.*]
    list [expr {$status != 0}] [one_line $err] \
        [regexp {LVS unique} $out] [regexp {FAILED} $out] [regexp {== report: not written} $out] \
        [string match "uscurve all: failed steps: *; [file join $d cells.md] and [file join $d figures] left as they were\n" $err] \
        $changed $staged [lsort [glob -tails -directory [file join $d figures] *]]
} -result {1 1 1 1 1 1 {} {} {earlier_1.tcl earlier_2.tcl earlier_3.tcl}}

test cli-report-nofigures {report with no recorded figures refuses, one line on stderr, the report unchanged} -body {
    set d [uscurve::build_dir tests cli report_nofigures]
    set b [uscurve::build_dir tests cli report_nofigures_build]
    file delete -force $d $b
    set f [file join [uscurve::build_dir tests cli report_nofigures] cells.md]
    file copy [file join [uscurve::root] reports cells.md] $f
    set before [snapshot $d]
    lassign [run_apart [list USCURVE_BUILD $b] report -file $f] status out err
    list [expr {$status != 0}] [one_line $err] \
        [string match "uscurve report: no recorded figures in [file join $b figures] *; $f left as it was\n" $err] \
        $out [expr {[snapshot $d] eq $before}]
} -result {1 1 1 {} 1}

# every subcommand that runs the kit's tools names a missing PDK_ROOT or kit first
foreach ::sub {extract lvs characterize check ring} {
    test cli-$::sub-nopdk "$::sub with PDK_ROOT unset: one line on stderr naming it, nothing on stdout" -body {
        lassign [run_apart [list PDK_ROOT "" USCURVE_BUILD [uscurve::build_dir tests cli nopdk]] $::sub] status out err
        list [expr {$status != 0}] [one_line $err] [string match "uscurve $::sub: PDK_ROOT is not set*" $err] $out
    } -result {1 1 1 {}}
    test cli-$::sub-nokit "$::sub with the kit nokit: one line on stderr naming kit/nokit.tcl, nothing on stdout" -body {
        lassign [run_apart [list USCURVE_SPEC [spec_with_kit nokit] USCURVE_BUILD [uscurve::build_dir tests cli nokit]] $::sub] status out err
        list [expr {$status != 0}] [one_line $err] [string match "uscurve $::sub: *no kit file kit/nokit.tcl*" $err] $out
    } -result {1 1 1 {}}
}

test cli-characterize-nokitdir {characterize with PDK_ROOT where the kit is not: one line naming the folder} -body {
    set pdk [uscurve::build_dir tests cli empty_pdk]
    lassign [run_apart [list PDK_ROOT $pdk] characterize -cells inv_2 -corner tt_025C_1v80] status out err
    list [expr {$status != 0}] [one_line $err] \
        [string match "uscurve characterize: kit [uscurve::spec kit] not found: no folder [file join $pdk [uscurve::spec kit]]*" $err] $out
} -result {1 1 1 {}}

# ---------------------------------------------------------------- roundtrip: errors on stderr

test cli-roundtrip-empty {roundtrip of a file of no bytes: one line on stderr naming it and line 1, nothing on stdout} -body {
    set f [uscurve::write_file [file join [uscurve::build_dir tests cli roundtrip] empty.lib] ""]
    lassign [run_apart {} roundtrip $f] status out err
    list [expr {$status != 0}] $out \
        [expr {$err eq "uscurve roundtrip: $f:1: empty Liberty file (no library group)\n" ? "ok" : $err}]
} -result {1 {} ok}

test cli-roundtrip-dir {roundtrip of a directory: one line on stderr, it is not a Liberty file} -body {
    set d [uscurve::build_dir tests cli roundtrip a_folder.lib]
    lassign [run_apart {} roundtrip $d] status out err
    list [expr {$status != 0}] $out [expr {$err eq "uscurve roundtrip: $d: is a directory, not a Liberty file\n" ? "ok" : $err}]
} -result {1 {} ok}

test cli-roundtrip-missing {roundtrip of a missing file: one line on stderr naming it} -body {
    set f [file join [uscurve::build_dir tests cli roundtrip] nosuch.lib]
    file delete $f
    lassign [run_apart {} roundtrip $f] status out err
    list [expr {$status != 0}] $out [expr {$err eq "uscurve roundtrip: $f: no such Liberty file\n" ? "ok" : $err}]
} -result {1 {} ok}

test cli-roundtrip-malformed {roundtrip of a malformed file: one line on stderr with file and line, nothing on stdout} -body {
    set f [file join [uscurve::root] tests cases malformed unbalanced_brace.lib]
    regexp {expect line (\d+): (.+) \*/} [uscurve::read_file $f] -> line msg
    lassign [run_apart {} roundtrip $f] status out err
    list [expr {$status != 0}] $out [one_line $err] [string match "uscurve roundtrip: $f:$line: $msg*" $err]
} -result {1 {} 1 1}

test cli-roundtrip-mixed {roundtrip of a good and a bad file: identical on stdout, the error alone on stderr, non-zero exit} -body {
    set good [file join [uscurve::root] tests cases liberty_small.lib]
    set bad [file join [uscurve::build_dir tests cli roundtrip] nosuch.lib]
    file delete $bad
    lassign [run_apart {} roundtrip $good $bad] status out err
    list [expr {$status != 0}] [expr {$out eq "$good: identical" ? "ok" : $out}] \
        [expr {$err eq "uscurve roundtrip: $bad: no such Liberty file\n" ? "ok" : $err}]
} -result {1 ok ok}

test cli-roundtrip-usage {roundtrip without a file: the usage on stderr, nothing on stdout, exit 2} -body {
    lassign [run_apart {} roundtrip] status out err
    list $status $out [one_line $err] [string match "uscurve roundtrip: an argument is required; usage: uscurve roundtrip FILE ...*" $err]
} -result {2 {} 1 1}

cleanupTests
