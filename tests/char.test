# uscurve::spice (runner, cache, errors) and uscurve::char (decks, measurement, Liberty)
source [file join [file dirname [info script]] common.tcl]

set ::spine [uscurve::spec cells spine]
set ::corners $::fresh_corners
# this file tests the spine's Liberty: the library of these cells
set ::env(USCURVE_CELLS) $::spine
# make (or take from cache) the spine Liberty at both corners
foreach corner $::corners {
    uscurve::char::characterize -cells $::spine -corner $corner -netlist extracted
    set ::libfile($corner) [uscurve::char::write_liberty -corner $corner -netlist extracted]
    set ::lib($corner) [uscurve::liberty::parse_file $::libfile($corner)]
}
set ::ship [uscurve::char::kit_liberty]

proc rc_deck {body} {
    return "* runner test\nV1 in 0 pwl(0 0 1n 1)\nR1 in out 1k\nC1 out 0 1p\n.control\n$body\necho \"@@ end\"\n.endc\n.end\n"
}

# ---------------------------------------------------------------- runner

test spice-run-1 {a deck reports @@ results; the run folder holds the deck and a one-thread .spiceinit} -body {
    set r [uscurve::spice::run runner_ok [rc_deck "tran 1p 5n\nmeas tran t50 when v(out)=0.5 rise=1\necho \"@@ t50 \$&t50\""]]
    set init [uscurve::read_file [file join [dict get $r dir] .spiceinit]]
    list [expr {[dict get $r results t50] > 1e-9}] [string match *num_threads=1* $init] [file exists [dict get $r deck]]
} -result {1 1 1}

test spice-run-2 {a deck never seen runs; the same deck again is taken from the cache} -body {
    # a deck of its own (a comment unique to this run), so the first call really runs it
    set d "* [clock microseconds] [pid]\n[rc_deck "tran 1p 5n\nmeas tran t50 when v(out)=0.5 rise=1\necho \"@@ t50 \$&t50\""]"
    set a [uscurve::spice::run runner_fresh $d]
    set b [uscurve::spice::run runner_fresh $d]
    list [dict get $a cached] [dict get $b cached] [expr {[dict get $a results t50] == [dict get $b results t50]}] \
         [expr {[dict get $a dir] eq [dict get $b dir]}]
} -result {0 1 1 1}

test spice-run-3 {a failing .meas is an error naming the deck, never a default} -body {
    uscurve::spice::run runner_badmeas [rc_deck "tran 1p 5n\nmeas tran t50 when v(out)=2.5 rise=1\necho \"@@ t50 \$&t50\""]
} -returnCodes error -match glob -result {ngspice reported errors on deck */runner_badmeas-*/deck.sp*}

test spice-run-4 {a deck ngspice cannot read is an error naming the deck} -body {
    uscurve::spice::run runner_bad "* bad\nX1 a b nosuchsubckt\n.control\ntran 1p 1n\necho \"@@ end\"\n.endc\n.end\n"
} -returnCodes error -match glob -result {*deck */runner_bad-*/deck.sp*}

test spice-run-5 {a session that stops before @@ end is an error naming the deck} -body {
    uscurve::spice::run runner_noend "* no end\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result {*did not reach its end*runner_noend-*/deck.sp}

test spice-hash-1 {the run folder name follows the included model files' contents} -setup {
    set dir [uscurve::build_dir tests spice]
    set inc [file join $dir inc.sp]
    uscurve::write_file $inc "R2 out 0 1meg\n"
} -body {
    set d "* inc\n.include \"$inc\"\nV1 in 0 1\nR1 in out 1k\n.control\nop\necho \"@@ end\"\n.endc\n.end\n"
    set h1 [uscurve::spice::deck_hash $d]
    after 1100
    uscurve::write_file $inc "R2 out 0 2meg\n"
    set h2 [uscurve::spice::deck_hash $d]
    # the same content again (a newer file): the same hash, so it is the content that counts
    after 1100
    uscurve::write_file $inc "R2 out 0 1meg\n"
    set h3 [uscurve::spice::deck_hash $d]
    list [expr {$h1 ne $h2}] [expr {$h3 eq $h1}]
} -result {1 1}

test spice-models-1 {model lines take the kit's file and section and set .temp} -body {
    set m [uscurve::spice::models_lines tt_025C_1v80]
    list [regexp {\.lib ".*libs\.tech/combined/sky130\.lib\.spice" tt} $m] [regexp {\.temp 25} $m]
} -result {1 1}

test spice-template-1 {a template placeholder left unset is an error naming it} -body {
    uscurve::spice::template char_tran {CELL x}
} -returnCodes error -match glob -result {template char_tran: placeholder @*@ not given}

# ---------------------------------------------------------------- measurement

test measure-1 {crossing, integral and value at a time on a known ramp} -body {
    set t {0 1 2 3 4}
    set v {0 0.25 0.5 0.75 1}
    list [uscurve::char::measure::cross $t $v 0.5 rise] \
         [uscurve::char::measure::integral $t $v 0 4] \
         [uscurve::char::measure::at $t $v 2.5]
} -result {2.0 2.0 0.625}

test measure-2 {a falling crossing is not found on a rising wave} -body {
    uscurve::char::measure::cross {0 1 2} {0 0.5 1} 0.5 fall
} -result {}

test ccs-farthest-1 {the split point is the sample farthest from the chord of the cumulative charge} -body {
    # Q rises slowly, then fast: the knee at t=3 is farthest from the chord 0..6
    list [uscurve::char::ccs::farthest {0 1 2 3 4 5 6} {0 0.1 0.2 0.3 2 4 6} 0 6] \
         [uscurve::char::ccs::farthest {0 1 2} {0 1 2} 0 2]
} -result {{3 2.7} {-1 0.0}}

test ccs-conserving-1 {the currents give every kept interval its simulated charge} -body {
    # Q = cumulative trapezoids of I on t; keep 0, 2, 4: the interval charges are 2 and 6
    set t {0 1 2 3 4}
    set i {0 2 2 4 2}
    set q {0.0 1.0 3.0 6.0 9.0}
    set y [uscurve::char::ccs::conserving $t $i $q {0 2 4}]
    # 0.5 (y0 + y1) 2 = 3 and 0.5 (y1 + y2) 2 = 6
    list $y [expr {(([lindex $y 0] + [lindex $y 1])) == 3.0 && ([lindex $y 1] + [lindex $y 2]) == 6.0}]
} -result {{0 3.0 3.0} 1}

test ccs-vector-1 {a vector keeps its ends and threshold crossings, rebuilds the simulated voltage at every point and within charge_tol between them} -body {
    # a smooth bell of current from t=0 to 10 (arbitrary units), 1001 samples
    set t {}; set i {}
    for {set k 0} {$k <= 1000} {incr k} {
        set x [expr {$k / 100.0}]
        lappend t $x
        lappend i [expr {exp(-($x - 3.0) * ($x - 3.0) / 2.0)}]
    }
    # the cumulative charge and its crossings of 20, 50 and 80 % of the total
    set q {0.0}
    for {set k 1} {$k <= 1000} {incr k} {
        lappend q [expr {[lindex $q end] + 0.5 * ([lindex $i $k] + [lindex $i $k-1]) * 0.01}]
    }
    set tot [lindex $q end]
    set cross {}
    foreach f {0.2 0.5 0.8} {
        set k [lsearch -sorted -real -bisect $q [expr {$f * $tot}]]
        set a [lindex $q $k]; set b [lindex $q $k+1]
        lappend cross [expr {[lindex $t $k] + 0.01 * ($f * $tot - $a) / ($b - $a)}]
    }
    set v [uscurve::char::ccs::vector $t $i 0.0 1000 1.0 $cross]
    set ts [dict get $v times]; set ys [dict get $v currents]
    # the rebuilt charge at every kept time against the simulated one there
    set worst 0.0; set qr 0.0
    for {set k 1} {$k < [llength $ts]} {incr k} {
        set qr [expr {$qr + 0.5 * ([lindex $ys $k] + [lindex $ys $k-1]) * ([lindex $ts $k] - [lindex $ts $k-1])}]
    }
    set ends [expr {[lindex $ts 0] == 0.0 && [lindex $ts end] == 10.0}]
    set kept [llength [lmap x $cross {expr {[lsearch -exact -real $ts $x] >= 0 ? 1 : [continue]}}]]
    list $ends $kept [expr {abs($qr - $tot) < 1e-9 * $tot}] \
        [expr {[dict get $v charge_err] <= $uscurve::char::ccs::charge_tol}] \
        [expr {[llength $ts] >= 6 && [llength $ts] < 30}]
} -result {1 3 1 1 1}

test function-1 {Liberty functions evaluate like the cells they describe} -body {
    set out {}
    foreach f {{"(!A)"} {"!(A&B)"} {"(!A) | (!B)"} {"!(A|B)"} {"A^B"} {"A'"}} {
        set row {}
        foreach a {0 1} { foreach b {0 1} { lappend row [uscurve::char::eval_function $f [dict create A $a B $b]] } }
        lappend out [join $row ""]
    }
    set out
} -result {1100 1110 1110 1000 0110 1100}

test cellinfo-1 {arcs and sensitising side inputs of the spine} -body {
    lmap c $::spine {
        lmap a [dict get [uscurve::char::cell_info $c] arcs] { list [dict get $a pin] [dict get $a side] [dict get $a sense] }
    }
} -result {{{A {} negative_unate}} {{A {B 1} negative_unate} {B {A 1} negative_unate}} {{A {B 0} negative_unate} {B {A 0} negative_unate}}}

test cellinfo-2 {a cell the kit does not have is an error naming it} -body {
    uscurve::char::cell_info sky130_fd_sc_hd__nosuch_1
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nosuch_1*}

test settle-1 {a point whose output never settles is an error naming the deck and point} -setup {
    set keep [list $uscurve::char::max_retries $uscurve::char::samples_per_run]
    set uscurve::char::max_retries 0
} -body {
    set cell sky130_fd_sc_hd__inv_2
    set arc [lindex [dict get [uscurve::char::cell_info $cell] arcs] 0]
    # 0.40 V starting from the 1.80 V settle guess: the first window is far too short
    proc ::uscurve::char::ramp_guess_saved {c} {}
    rename ::uscurve::char::ramp_guess ::uscurve::char::ramp_guess_real
    proc ::uscurve::char::ramp_guess {c} { return 1.0 }
    set pts [list [dict create arc $arc in_edge rise slew 1e-9 load 1e-13]]
    uscurve::char::run_sessions [list [uscurve::char::session $cell tt_025C_0v40 schematic $pts -tag settle]]
} -cleanup {
    lassign $keep uscurve::char::max_retries uscurve::char::samples_per_run
    rename ::uscurve::char::ramp_guess {}
    rename ::uscurve::char::ramp_guess_real ::uscurve::char::ramp_guess
} -returnCodes error -match glob -result {deck */settle_sky130_fd_sc_hd__inv_2_tt_025C_0v40_schematic-*/deck.sp point 0: output did not settle*}

test session-1 {characterize runs one ngspice session per cell and supply, the largest first, then one leakage session per cell and supply (and, at a corner with no shipped Liberty, one grid-sizing session per supply)} -setup {
    array unset uscurve::char::grid_ratios
    rename ::uscurve::spice::run_jobs ::uscurve::spice::run_jobs_real
    set ::seen {}
    proc ::uscurve::spice::run_jobs {jobs args} {
        foreach j $jobs { lappend ::seen [dict get $j tag] }
        return [uscurve::spice::run_jobs_real $jobs {*}$args]
    }
} -body {
    foreach corner $::corners {
        uscurve::char::characterize -cells $::spine -corner $corner -netlist extracted
    }
    set ::seen
} -cleanup {
    rename ::uscurve::spice::run_jobs {}
    rename ::uscurve::spice::run_jobs_real ::uscurve::spice::run_jobs
} -result {char_sky130_fd_sc_hd__nand2_1_tt_025C_1v80_extracted char_sky130_fd_sc_hd__nor2_1_tt_025C_1v80_extracted char_sky130_fd_sc_hd__inv_2_tt_025C_1v80_extracted leak_sky130_fd_sc_hd__inv_2_tt_025C_1v80_extracted leak_sky130_fd_sc_hd__nand2_1_tt_025C_1v80_extracted leak_sky130_fd_sc_hd__nor2_1_tt_025C_1v80_extracted grid_sky130_fd_sc_hd__inv_2_tt_025C_0v60_schematic grid_sky130_fd_sc_hd__inv_2_tt_025C_1v80_schematic char_sky130_fd_sc_hd__nand2_1_tt_025C_0v60_extracted char_sky130_fd_sc_hd__nor2_1_tt_025C_0v60_extracted char_sky130_fd_sc_hd__inv_2_tt_025C_0v60_extracted leak_sky130_fd_sc_hd__inv_2_tt_025C_0v60_extracted leak_sky130_fd_sc_hd__nand2_1_tt_025C_0v60_extracted leak_sky130_fd_sc_hd__nor2_1_tt_025C_0v60_extracted}

test session-2 {every point of a cell and supply is a transient inside its one deck} -body {
    set c sky130_fd_sc_hd__nand2_1
    set r [uscurve::char::load_result $c tt_025C_1v80 extracted]
    set n [llength [dict get $r points]]
    set expect [expr {2 * 2 * [llength [dict get $r index_1]] * [llength [dict get $r index_2]]}]
    set deck [dict get [uscurve::char::session $c tt_025C_1v80 extracted [uscurve::char::grid_points $c tt_025C_1v80]] job deck]
    set netlist [uscurve::char::netlist $c extracted]
    # one transient per point, one netlist, one (trimmed) model library, no other include
    list [expr {$n == $expect}] [expr {[regexp -all {\ntran } $deck] == $expect}] \
        [regexp -all "\\.include \"[string map {. \\.} $netlist]\"" $deck] [regexp -all {\.include} $deck] \
        [regexp -all {\.include "[^"]*/models/[^"]*\.spice"} $deck]
} -result {1 1 1 2 1}

test session-3 {a session's job measures its waveforms in the worker that ran it: the post step, its job file and the file it makes} -body {
    set c sky130_fd_sc_hd__inv_2
    set s [uscurve::char::session $c tt_025C_1v80 extracted [uscurve::char::grid_points $c tt_025C_1v80]]
    set post [dict get $s job post]
    set mjob [dict get $post files measure.job]
    set nccs [llength [lsearch -all -index 1 [lmap m [dict get $mjob points] {list x [dict get $m ccs]}] 1]]
    lassign [uscurve::char::ccs_grid $c tt_025C_1v80] c1 c2
    list [string match */char/worker.tcl [lindex [dict get $post cmd] 1]] [dict get $post creates] \
        [expr {[dict get $s job npoints] == [llength [dict get $mjob points]]}] \
        [expr {$nccs == 2 * [llength $c1] * [llength $c2]}] [dict keys [dict get $mjob ccs]]
} -match glob -result {1 measured-*.tcl 1 1 {charge_tol current_tol max_points}}

test session-4 {a second characterisation runs no simulation and no measurement} -setup {
    rename ::uscurve::spice::start ::uscurve::spice::start_real
    set ::started 0
    proc ::uscurve::spice::start {args} { incr ::started; uplevel 1 [list ::uscurve::spice::start_real {*}$args] }
} -body {
    uscurve::char::characterize -cells $::spine -corners $::corners -netlist extracted
    set ::started
} -cleanup {
    rename ::uscurve::spice::start {}
    rename ::uscurve::spice::start_real ::uscurve::spice::start
} -result 0

test session-5 {ngspice missing from PATH is one error naming the tool and the session, before anything runs} -setup {
    set path $::env(PATH)
    # a PATH with the shell tools the runner needs, and no ngspice
    set bin [uscurve::build_dir tests char nongspice_bin]
    foreach tool {sh sha256sum} {
        file delete [file join $bin $tool]
        file link -symbolic [file join $bin $tool] [lindex [auto_execok $tool] 0]
    }
    set ::env(PATH) $bin
    auto_reset
    set d "* [clock microseconds] [pid] no ngspice\n[rc_deck "op"]"
} -body {
    uscurve::spice::run runner_nongspice $d
} -cleanup {
    set ::env(PATH) $path
    auto_reset
} -returnCodes error -result {ngspice not found on PATH: cannot run session runner_nongspice (install ngspice 45 or put it on PATH)}

test session-6 {a measurement that fails is an error naming the deck and the point, no value} -setup {
    set d [uscurve::build_dir tests char badmeasure]
    file delete -force $d
    file mkdir $d
    uscurve::write_file [file join $d measure.job] [dict create vdd 1.8 th {} derate 1.0 settle_tol 0.01 \
        ccs [uscurve::char::ccs::params] points [list [dict create in_edge rise out_edge fall ts 0 te 1 vf 0 ccs 0]]]
} -body {
    set cwd [pwd]
    cd $d
    set rc [catch {exec [uscurve::char::tclsh_exe] [file join [uscurve::root] char worker.tcl] measure.job out.tcl 2>@1} out]
    cd $cwd
    list $rc [string match "error: deck */badmeasure/deck.sp point 0: waveform file p0.raw missing" [lindex [split $out \n] 0]] \
        [file exists [file join $d out.tcl]]
} -result {1 1 0}

# ---------------------------------------------------------------- grid

test grid-1 {at 1.80 V the index points are the shipped tables' plus the refinement's midpoints} -body {
    set out {}
    foreach c $::spine {
        lassign [uscurve::char::grid $c tt_025C_1v80] i1 i2
        lassign [uscurve::char::shipped_grid $c] s1 s2
        set m1 {}
        foreach k {3 4 5} { lappend m1 [format %.4g [expr {sqrt([lindex $s1 $k] * [lindex $s1 $k+1])}]] }
        set t1 [lsort -real [concat $s1 $m1]]
        foreach k {7 8} { lappend m1 [format %.4g [expr {sqrt([lindex $t1 $k] * [lindex $t1 $k+1])}]] }
        set m2 {}
        foreach k {1 2 3} { lappend m2 [format %.4g [expr {sqrt([lindex $s2 $k] * [lindex $s2 $k+1])}]] }
        lappend out [expr {[lsort -real [concat $s1 $m1]] eq $i1}] [expr {[lsort -real [concat $s2 $m2]] eq $i2}] \
            [llength $i1] [llength $i2]
    }
    set out
} -result {1 1 12 10 1 1 12 10 1 1 12 10}

test grid-2 {at a supply without a shipped Liberty loads are the 1.80 V loads and transitions scale by the measured ratio, each with every midpoint} -body {
    set c sky130_fd_sc_hd__inv_2
    lassign [uscurve::char::grid $c $::fresh_new] i1 i2
    lassign [uscurve::char::shipped_grid $c] s1 s2
    set r [uscurve::char::grid_ratio $::fresh_new]
    set ok 1
    foreach k {0 1 2 3 4 5 6} {
        set a [lindex $i1 [expr {2 * $k}]]
        if {abs($a - [lindex $s1 $k] * $r) > 1e-3 * $a} { set ok 0 }
    }
    foreach k {0 1 2 3 4 5} {
        set m [lindex $i1 [expr {2 * $k + 1}]]
        if {abs($m - sqrt([lindex $i1 [expr {2*$k}]] * [lindex $i1 [expr {2*$k+2}]])) > 1e-3 * $m} { set ok 0 }
    }
    list [expr {$i2 eq [uscurve::char::refine $s2 0]}] $ok [llength $i1] [llength $i2] [expr {$r > 1000}]
} -result {1 1 13 13 1}

test grid-3 {refine inserts geometric midpoints from the given interval on (up to the given one)} -body {
    list [uscurve::char::refine {1 4 16 64} 1] [uscurve::char::refine {1 4 16} 0] [uscurve::char::refine {1 4} -1] \
         [uscurve::char::refine {1 4 16 64 256} 1 2]
} -result {{1 4 8 16 32 64} {1 2 4 8 16} {1 4} {1 4 8 16 32 64 256}}

# ---------------------------------------------------------------- the Liberty

# the cells of our Liberty at a corner; an error unless they are the three spine cells, so
# no test below can pass on an empty library
proc lib_cells {corner} {
    set cs [uscurve::liberty::cells $::lib($corner)]
    if {[llength $cs] != 3} { error "our Liberty at $corner has [llength $cs] cells, not the 3 of the spine" }
    return $cs
}

test lib-header-1 {thresholds, slew derate and units are the shipped header's} -body {
    set bad {}
    foreach corner $::corners {
        foreach a {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
                   output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                   slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
            if {[uscurve::liberty::value $::lib($corner) $a] != [uscurve::liberty::value $::ship $a]} { lappend bad $corner/$a }
        }
        foreach a {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
            if {[uscurve::liberty::value $::lib($corner) $a] ne [uscurve::liberty::value $::ship $a]} { lappend bad $corner/$a }
        }
        set u1 [lindex [uscurve::liberty::find $::lib($corner) capacitive_load_unit] 2]
        set u2 [lindex [uscurve::liberty::find $::ship capacitive_load_unit] 2]
        if {[lindex $u1 0] != [lindex $u2 0] || [lindex $u1 1] ne [lindex $u2 1]} { lappend bad $corner/capacitive_load_unit }
    }
    set bad
} -result {}

test lib-header-2 {a voltage_map for every pg pin and VDD, at the corner's supply} -body {
    set out {}
    foreach corner $::corners {
        set v [dict get [uscurve::corner $corner] voltage]
        set m {}
        foreach c [uscurve::liberty::children $::lib($corner) voltage_map] {
            lassign [lindex $c 2] n x
            dict set m [uscurve::liberty::unquote $n] $x
        }
        lappend out [expr {[dict get $m VDD] == $v && [dict get $m VPWR] == $v && [dict get $m VPB] == $v
                           && [dict get $m VGND] == 0 && [dict get $m VNB] == 0}]
    }
    set out
} -result {1 1}

test lib-cells-1 {the spine cells with the kit's cell and pin names} -body {
    set out {}
    foreach corner $::corners {
        foreach c [lib_cells $corner] {
            set pins [lmap p [uscurve::liberty::children $c pin] {uscurve::liberty::name $p}]
            set kpins [lmap p [uscurve::liberty::children [uscurve::liberty::cell $::ship [uscurve::liberty::name $c]] pin] {uscurve::liberty::name $p}]
            lappend out [expr {[lsort $pins] eq [lsort $kpins]}]
        }
        lappend out [expr {[lmap c [lib_cells $corner] {uscurve::liberty::name $c}] eq $::spine}]
    }
    lsort -unique $out
} -result 1

test lib-pg-1 {pg_pin groups with pg_type and voltage_name, related power and ground pins} -body {
    set bad {}
    foreach corner $::corners {
        foreach c [lib_cells $corner] {
            set pg {}
            foreach g [uscurve::liberty::children $c pg_pin] {
                dict set pg [uscurve::liberty::name $g] [list [uscurve::liberty::value $g pg_type] [uscurve::liberty::value $g voltage_name]]
            }
            if {$pg ne {VGND {primary_ground VGND} VNB {pwell VNB} VPB {nwell VPB} VPWR {primary_power VPWR}}} { lappend bad $pg }
            foreach p [uscurve::liberty::children $c pin] {
                if {[uscurve::liberty::value $p related_power_pin] ne "VPWR" ||
                    [uscurve::liberty::value $p related_ground_pin] ne "VGND"} { lappend bad [uscurve::liberty::name $p] }
            }
        }
    }
    set bad
} -result {}

test lib-pins-1 {direction, function (quoted, as the kit's), related_pin, timing_sense, timing_type} -body {
    set bad {}
    foreach corner $::corners {
        foreach c [lib_cells $corner] {
            set kc [uscurve::liberty::cell $::ship [uscurve::liberty::name $c]]
            foreach p [uscurve::liberty::children $c pin] {
                set kp [uscurve::liberty::find $kc pin [uscurve::liberty::name $p]]
                if {[uscurve::liberty::value $p direction] ne [uscurve::liberty::value $kp direction]} { lappend bad dir }
                if {[uscurve::liberty::value $p direction] ne "output"} continue
                if {[uscurve::liberty::attr $p function] ne [uscurve::liberty::attr $kp function]} { lappend bad function }
                set rel {}
                foreach t [uscurve::liberty::children $p timing] {
                    set rp [uscurve::liberty::value $t related_pin]
                    lappend rel $rp
                    foreach kt [uscurve::liberty::children $kp timing] {
                        if {[uscurve::liberty::value $kt related_pin] ne $rp} continue
                        foreach a {timing_sense timing_type} {
                            if {[uscurve::liberty::value $t $a] ne [uscurve::liberty::value $kt $a]} { lappend bad $a }
                        }
                    }
                }
                set krel [lmap t [uscurve::liberty::children $kp timing] {uscurve::liberty::value $t related_pin}]
                if {[lsort $rel] ne [lsort $krel]} { lappend bad related_pin }
            }
        }
    }
    set bad
} -result {}

test lib-limits-1 {max_transition and max_capacitance are the largest index_1 and index_2 of the cell's own tables} -body {
    set bad {}
    foreach corner $::corners {
        foreach c [lib_cells $corner] {
            set i1 {}; set i2 {}
            foreach p [uscurve::liberty::children $c pin] {
                foreach t [uscurve::liberty::children $p timing] {
                    foreach q {cell_rise cell_fall rise_transition fall_transition} {
                        set d [uscurve::liberty::table [uscurve::liberty::find $t $q]]
                        lappend i1 {*}[dict get $d index_1]; lappend i2 {*}[dict get $d index_2]
                    }
                }
            }
            set m1 [tcl::mathfunc::max {*}$i1]; set m2 [tcl::mathfunc::max {*}$i2]
            foreach p [uscurve::liberty::children $c pin] {
                if {[uscurve::liberty::value $p max_transition] != $m1} { lappend bad max_transition }
                if {[uscurve::liberty::value $p direction] eq "output" && [uscurve::liberty::value $p max_capacitance] != $m2} { lappend bad max_capacitance }
            }
        }
    }
    set bad
} -result {}

test lib-area-1 {area measured from the layout equals the kit's} -body {
    set bad {}
    foreach c [lib_cells tt_025C_1v80] {
        set kc [uscurve::liberty::cell $::ship [uscurve::liberty::name $c]]
        if {abs([uscurve::liberty::value $c area] - [uscurve::liberty::value $kc area]) > 1e-6} { lappend bad [uscurve::liberty::name $c] }
    }
    set bad
} -result {}

test lib-ccs-1 {output_current vectors on the complete CCS grid (the base grid, inside the NLDM one), rise positive and fall negative} -body {
    set bad {}
    foreach corner $::corners {
        foreach c [lib_cells $corner] {
            lassign [uscurve::char::ccs_grid [uscurve::liberty::name $c] $corner] c1 c2
            foreach p [uscurve::liberty::children $c pin] {
                foreach t [uscurve::liberty::children $p timing] {
                    set d [uscurve::liberty::table [uscurve::liberty::find $t cell_rise]]
                    foreach x [concat $c1 $c2] {
                        if {[lsearch -exact -real [concat [dict get $d index_1] [dict get $d index_2]] $x] < 0} { lappend bad "$x not an NLDM index" }
                    }
                    if {[llength $c1] >= [llength [dict get $d index_1]] || [llength $c2] > [llength [dict get $d index_2]]} { lappend bad "not coarser" }
                    set grid {}
                    foreach s $c1 { foreach l $c2 { lappend grid [list [expr {double($s)}] [expr {double($l)}]] } }
                    foreach e {rise fall} {
                        set vecs [uscurve::liberty::children [uscurve::liberty::find $t output_current_$e] vector]
                        set got {}
                        foreach v $vecs {
                            set vt [uscurve::liberty::table $v]
                            lappend got [list [expr {double([dict get $vt index_1])}] [expr {double([dict get $vt index_2])}]]
                            set vals [lindex [dict get $vt values] 0]
                            set peak [lindex [lsort -real [lmap x $vals {expr {$e eq "rise" ? $x : -$x}}]] end]
                            if {$peak <= 0} { lappend bad "$corner [uscurve::liberty::name $c] $e sign" }
                            if {[llength [dict get $vt index_3]] != [llength $vals] || [llength $vals] < 3} { lappend bad "$e points" }
                        }
                        if {[lsort $got] ne [lsort $grid]} { lappend bad "$corner [uscurve::liberty::name $c] $e grid" }
                    }
                }
            }
        }
    }
    set bad
} -result {}

test lib-rc-1 {receiver_capacitance1/2_rise/fall per input pin, at pin level and in the timing group} -body {
    set bad {}
    foreach corner $::corners {
        foreach c [lib_cells $corner] {
            foreach p [uscurve::liberty::children $c pin] {
                if {[uscurve::liberty::value $p direction] eq "input"} {
                    set rc [uscurve::liberty::find $p receiver_capacitance]
                    foreach q {receiver_capacitance1_rise receiver_capacitance1_fall receiver_capacitance2_rise receiver_capacitance2_fall} {
                        if {[uscurve::liberty::find $rc $q] eq ""} { lappend bad "pin $q" }
                    }
                    foreach a {capacitance rise_capacitance fall_capacitance} {
                        if {[uscurve::liberty::value $p $a] <= 0} { lappend bad $a }
                    }
                } else {
                    foreach t [uscurve::liberty::children $p timing] {
                        # on the CCS grid, as the vectors
                        lassign [uscurve::char::ccs_grid [uscurve::liberty::name $c] $corner] c1 c2
                        foreach q {receiver_capacitance1_rise receiver_capacitance1_fall receiver_capacitance2_rise receiver_capacitance2_fall} {
                            set g [uscurve::liberty::find $t $q]
                            if {$g eq ""} { lappend bad "timing $q"; continue }
                            set d [uscurve::liberty::table $g]
                            if {[llength [dict get $d values]] != [llength $c1] || [llength [lindex [dict get $d values] 0]] != [llength $c2]
                                || [lmap x [dict get $d index_1] {expr {double($x)}}] ne [lmap x $c1 {expr {double($x)}}]} { lappend bad "timing $q grid" }
                        }
                    }
                }
            }
        }
    }
    set bad
} -result {}

test lib-units-1 {delays below 1.80 V stay in the library's nanoseconds: at 0.60 V tens of them} -body {
    set c [uscurve::liberty::cell $::lib($::fresh_new) sky130_fd_sc_hd__inv_2]
    set t [lindex [uscurve::liberty::children [uscurve::liberty::find $c pin Y] timing] 0]
    set fall [dict get [uscurve::liberty::table [uscurve::liberty::find $t cell_fall]] values]
    set rise [dict get [uscurve::liberty::table [uscurve::liberty::find $t cell_rise]] values]
    # at 2.5 fF (index_2[3]) and the fastest input: about 24 ns fall and 80 ns rise
    list [expr {[lindex $fall 0 3] > 5 && [lindex $fall 0 3] < 100}] [expr {[lindex $rise 0 3] > 20 && [lindex $rise 0 3] < 400}]
} -result {1 1}

test lib-write-1 {writing a Liberty for results that are missing is an error naming the cell and corner} -body {
    uscurve::char::write_liberty -corner ss_100C_1v60 -cells inv_2
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_2 has no extracted results at ss_100C_1v60*}

test lib-write-2 {a failed write keeps the Liberty already written} -body {
    set f $::libfile(tt_025C_1v80)
    set before [uscurve::read_file $f]
    set rc [catch {uscurve::char::write_liberty -corner tt_025C_1v80 -cells nosuch_9}]
    list $rc [expr {[uscurve::read_file $f] eq $before}]
} -result {1 1}

test lib-density-1 {bytes per timing group: the cell group's bytes over its timing groups} -body {
    set text "library (x) {\n    cell (\"a\") {\n        pin (Y) {\n            timing () {\n            }\n            timing () {\n            }\n        }\n    }\n    cell (\"b\") {\n        timing () {\n        }\n    }\n}\n"
    set d [uscurve::char::lib::density $text]
    set a [string range $text [string first "    cell (\"a\")" $text] [expr {[string first "    cell (\"b\")" $text] - 1}]]
    list [dict keys $d] [dict get $d a timing_groups] [expr {[dict get $d a bytes] == [string length $a]}] \
        [expr {[dict get $d a per_timing_group] == [string length $a] / 2.0}] [dict get $d b timing_groups]
} -result {{a b} 2 1 1 1}

test lib-density-2 {every Liberty written is within spec bytes_per_timing_group, and the gate refuses one just past it, keeping the file} -setup {
    set spec0 $uscurve::spec_cache
} -body {
    set out {}
    foreach corner $::corners {
        set d [uscurve::char::lib::density [uscurve::read_file $::libfile($corner)]]
        set worst [tcl::mathfunc::max {*}[lmap {c x} $d {dict get $x per_timing_group}]]
        lappend out [expr {[dict size $d] == 3 && $worst <= [dict get $::spec gates bytes_per_timing_group]}]
        set before [uscurve::read_file $::libfile($corner)]
        # the bound just at the densest cell passes; one byte below it fails, naming the cell
        dict set uscurve::spec_cache gates bytes_per_timing_group [expr {int(ceil($worst))}]
        lappend out [catch {uscurve::char::write_liberty -corner $corner}]
        dict set uscurve::spec_cache gates bytes_per_timing_group [expr {int(ceil($worst)) - 1}]
        lappend out [catch {uscurve::char::write_liberty -corner $corner} err] \
            [regexp {write_liberty: sky130_fd_sc_hd__\w+ holds \d+ bytes per timing group, over spec gates bytes_per_timing_group \d+: .* not written} $err] \
            [expr {[uscurve::read_file $::libfile($corner)] eq $before}]
        set uscurve::spec_cache $spec0
    }
    set out
} -cleanup {
    set uscurve::spec_cache $spec0
} -result {1 0 1 1 1 1 0 1 1 1}

# the committed samples are what the characterisation writes now (numbers within 1e-6
# relative, or 1e-12 in library units: currents of a femtoampere are numerical noise)
proc numbers_and_rest {text} {
    set nums [regexp -all -inline {[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?} $text]
    set rest [regsub -all {[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?} $text #]
    return [list $nums $rest]
}
# the committed samples hold the library's cells (spec cells usable); their spine cell
# groups are what the characterisation writes now
proc cell_text {lib cell} { uscurve::liberty::write [uscurve::liberty::cell $lib $cell] }
foreach corner $::corners {
    test samples-$corner "samples/[file tail $::libfile($corner)]: the spine's cell groups are what the characterisation writes now" -body {
        set s [uscurve::liberty::parse_file [file join [uscurve::root] samples [file tail $::libfile($corner)]]]
        set bad 0; set n 0; set same 1
        foreach c $::spine {
            lassign [numbers_and_rest [cell_text $s $c]] sn sr
            lassign [numbers_and_rest [cell_text $::lib($corner) $c]] bn br
            if {$sr ne $br || [llength $sn] != [llength $bn]} { set same 0 }
            foreach a $sn b $bn {
                incr n
                if {$a eq "" || $b eq "" || abs($a - $b) > 1e-6 * max(abs($a), abs($b)) + 1e-12} { incr bad }
            }
        }
        list $same $n $bad [lsort [lmap c [uscurve::liberty::cells $s] {uscurve::liberty::name $c}]]
    } -match regexp -result "^1 \[1-9\]\[0-9\]{4,} 0 [list [lsort [uscurve::char::full_names [uscurve::spec cells usable]]]]\$"
}

cleanupTests
