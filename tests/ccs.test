# uscurve::sta::ccs: CCS charge of every output_current vector, OpenSTA ccs_ceff against a
# direct ngspice run with the same pi load, and pin/receiver capacitances against an
# independent charge integration. Both corners; our Liberty is made from code if missing.
source [file join [file dirname [info script]] common.tcl]

set corners $::fresh_corners
# the fixed sample characterised afresh (tests/common.tcl); the library is made of it
set cells $::ci_cells
# arcs (pin and side-input state) of the sample: ccs_ceff and the capacitances check each
set narcs 0
set npins 0
foreach c $cells {
    incr narcs [llength [dict get [uscurve::char::cell_info $c] arcs]]
    incr npins [llength [dict get [uscurve::char::cell_info $c] inputs]]
}

proc pick {checks args} {
    lmap c $checks {
        set ok 1
        foreach {k v} $args { if {[dict get $c $k] ne $v} { set ok 0 } }
        if {!$ok} continue
        set c
    }
}
# failing checks, shortly: {cell arc edge k quantity err_rel} ...
proc failures {checks} {
    lmap c [uscurve::sta::ccs::failing $checks] {
        set r {}
        foreach k {cell arc pin edge k vector quantity attr i j slew load} {
            if {[dict exists $c $k]} { lappend r [dict get $c $k] }
        }
        lappend r [format %+.4f [dict get $c err_rel]]
    }
}
# each corner's checks are run once and kept
proc memo {what corner} {
    global memo_
    if {![info exists memo_($what,$corner)]} {
        switch $what {
            charge { set memo_($what,$corner) [uscurve::sta::ccs::charge_checks [uscurve::sta::ccs::lib_file $corner]] }
            ceff   { set memo_($what,$corner) [uscurve::sta::ccs::ceff_checks $corner -cells $::cells] }
            cap    { set memo_($what,$corner) [uscurve::sta::ccs::cap_checks $corner -cells $::cells] }
        }
    }
    return $memo_($what,$corner)
}

# the number of vectors our Liberty must hold: two edges on every arc's CCS grid
proc expected_vectors {corner} {
    set lib [uscurve::liberty::parse_file [uscurve::sta::ccs::lib_file $corner]]
    set n 0
    foreach c [uscurve::liberty::cells $lib] {
        lassign [uscurve::char::ccs_grid [uscurve::liberty::name $c] $corner] c1 c2
        foreach p [uscurve::liberty::children $c pin] {
            foreach t [uscurve::liberty::children $p timing] {
                incr n [expr {2 * [llength $c1] * [llength $c2]}]
            }
        }
    }
    return $n
}

# --- A. charge -------------------------------------------------------------------------
foreach corner $corners {
    test ccs-charge-$corner "every output_current vector at $corner integrates to C_load*dV within ccs_charge_rel, sign right" -body {
        set a [memo charge $corner]
        list [expr {[llength $a] == [expected_vectors $corner] && [llength $a] >= 2 * 49 * 5}] [failures $a]
    } -result {1 {}}
}

# --- A'. the waveform each vector stands for, against the NLDM of the same point ----------
foreach corner $corners {
    foreach q {delay slew} {
        test ccs-vector-$q-$corner "every output_current vector at $corner, rebuilt as a CCS reader does, gives the NLDM $q of its grid point within direct_worst" -body {
            set w [pick [uscurve::sta::ccs::waveform_checks [uscurve::sta::ccs::lib_file $corner]] quantity $q]
            set f [failures $w]
            list [expr {[llength $w] == [expected_vectors $corner] && [llength $w] >= 2 * 49 * 5}] [llength $f] [lrange $f 0 4]
        } -result {1 0 {}}
    }
}

# --- B. ccs_ceff against ngspice -------------------------------------------------------
# Per corner, cell and quantity (delay and slew at the driver pin and at the far end), the
# worst point over the cell's arcs (every pin and side-input state) and edges is the
# figure ccs_ceff/<corner>/<cell>/<quantity>: it passes, or it is a row of report/unmet_figures.tcl
# carrying this measured value.
set unmet [uscurve::report::unmet]
foreach corner $corners {
    test ccs-ceff-$corner-count "ccs_ceff at $corner: every arc of the sample, both edges, 5 pi loads, 4 quantities" -body {
        expr {[llength [memo ceff $corner]] == $narcs * 2 * 5 * 4}
    } -result 1
    foreach cell $cells {
        foreach q {delay_drv slew_drv delay_far slew_far} {
            test ccs-ceff-$corner-$cell-$q "ccs_ceff $q of $cell at $corner: every arc, edge and pi load within direct_worst, or its worst in the unmet list" -body {
                set b [pick [memo ceff $corner] quantity $q cell $cell]
                set f [failures $b]
                foreach x $f { puts "    $x" }
                set w [uscurve::report::worst $b]
                lassign [uscurve::report::judge ccs_ceff/$corner/$cell/$q [format %.4f [dict get $w err_rel]] [expr {![llength $f]}] $unmet] status why
                if {$why ne ""} { puts "    $why" }
                list [expr {[llength $b] >= 10}] $status
            } -match regexp -result {^1 (pass|unmet)$}
        }
    }
}

test ccs-ceff-reached-1 {ccs_ceff reads the CCS vectors: stretching every index_3 by 1.3 moves its delay, NLDM untouched} -body {
    set corner tt_025C_1v80
    set good [uscurve::sta::ccs::lib_file $corner]
    set lib [uscurve::liberty::parse_file $good]
    set text [uscurve::liberty::write $lib]
    set text [regsub -all -line {index_3\("([^"]*)"\)} $text {index_3("STRETCH \1")}]
    set out ""
    foreach {whole body} [regexp -all -inline -line {index_3\("STRETCH ([^"]*)"\)} $text] {}
    # rebuild the stretched rows by hand (no regsub -command in 8.6)
    set parts [split $text \n]
    set text [join [lmap l $parts {
        if {[regexp {^(\s*)index_3\("STRETCH ([^"]*)"\);} $l -> ind nums]} {
            set l "${ind}index_3(\"[join [lmap x [uscurve::sta::ccs::nums $nums] {uscurve::fmt [expr {1.3 * $x}]}] {, }]\");"
        }
        set l
    }] \n]
    set f [file join [uscurve::build_dir tests ccs] stretched.lib]
    uscurve::write_file $f $text
    set arcs [uscurve::sta::ccs::ceff_points sky130_fd_sc_hd__inv_2 $corner]
    set a [lindex [uscurve::sta::ccs::sta_run $good $corner $arcs reached_good] 0]
    set b [lindex [uscurve::sta::ccs::sta_run $f $corner $arcs reached_stretched] 0]
    set moved 0
    dict for {key m} $a {
        if {abs([dict get $b $key delay_drv] - [dict get $m delay_drv]) > 0.05 * [dict get $m delay_drv]} { incr moved }
    }
    expr {$moved >= 8}
} -result 1

# --- C. capacitances -------------------------------------------------------------------
foreach corner $corners {
    foreach cell $cells {
        test ccs-cap-$corner-$cell "$cell capacitance, rise/fall_capacitance, receiver_capacitance1/2 (pin and timing) match charge integration at $corner" -body {
            set c [pick [memo cap $corner] cell $cell]
            list [expr {[llength $c] > 0}] [failures $c]
        } -result {1 {}}
    }
}

test ccs-cap-margin-1 {measured capacitance agreement is far tighter than a factor 2 or an rc1/rc2 swap (worst below a tenth of the tolerance)} -body {
    set w [uscurve::report::worst [concat [memo cap tt_025C_1v80] [memo cap $::fresh_new]]]
    expr {abs([dict get $w err_rel]) < 0.1 * [dict get $::spec gates ccs_charge_rel]}
} -result 1

# --- E. figures ------------------------------------------------------------------------
test ccs-figures-1 {figures records the worst CCS charge, vector waveform, ccs_ceff and capacitance errors per cell/arc/corner} -body {
    set t0 [expr {[clock seconds] - 1}]
    set names [uscurve::sta::ccs::figures -cells $::cells]
    set stale [lmap n $names { expr {[file mtime [file join [uscurve::report::figures_dir] $n.tcl]] >= $t0 ? [continue] : $n} }]
    if {[llength $stale]} { error "figures not written by this run: $stale" }
    set d [uscurve::read_file [file join [uscurve::report::figures_dir] ccs_ceff_tt_025C_1v80_sky130_fd_sc_hd__inv_2_A_rise_delay_drv.tcl]]
    # per corner and cell: charge, 2 vector waveform, 4 ccs_ceff quantity figures; per arc
    # 2 edges x 4 quantities; per pin a capacitance figure
    set nc [llength $::cells]
    list [expr {[llength $names] == 2 * (7 * $nc + 8 * $::narcs + $::npins)}] [dict exists $d bound] [dict exists $d command] [dict get $d corner]
} -result {1 1 1 tt_025C_1v80}

cleanupTests
