# uscurve::ring: the study's method -- formulas, VTC noise margins, closed rings,
# OpenSTA timing of the opened rings (our Liberty) and write_path_spice, the nor2 fault.
source [file join [file dirname [info script]] common.tcl]
package require uscurve::ring

set study [uscurve::spec study]
set nm_abs [uscurve::spec gates noise_margin_abs_v]
set path_rel [uscurve::spec gates path_rel]
set f_rel [uscurve::spec study ring rel]
# every supply of spec supplies_v at 25 C and the temperature corners with a committed
# sample: our Liberty characterised afresh where the suite does, the committed sample at
# the others; the other temperature corners (no Liberty committed) run the VTCs and the
# closed rings only, and their OpenSTA periods are the main job's (reports/corners.md)
set corners [concat $::sample_corners [lmap c $::corner_samples {expr {[dict get [uscurve::corner $c] process] eq "tt" ? $c : [continue]}}]]
set libs {}
foreach c $corners {
    if {$c ni $::fresh_corners} { dict set libs $c [file join [uscurve::root] samples uscurve_[uscurve::spec library]__$c.lib] }
}
package require uscurve::corners_report
set closed_corners [lmap x [uscurve::corners_report::grid] {expr {[lindex $x 2] in $corners ? [continue] : [lindex $x 2]}}]
set rings [uscurve::ring::ring_cells]

# A pin's capacitance in F read from a Liberty file by our parser (the set_load reference).
proc pin_cap {lib cell pin attr} {
    set tree [uscurve::liberty::parse_file $lib]
    set p [uscurve::liberty::find [uscurve::liberty::cell $tree $cell] pin $pin]
    return [expr {[uscurve::liberty::value $p $attr] * [dict get [uscurve::char::header] scale capacitance]}]
}

# The VTC gates of a ring that fail and are not a row of the figures not met with their value.
proc vtc_bad {d cell corner} {
    set bad {}
    foreach q {vil vih vol voh nmh nml} {
        set a [dict get $d vtc_sweep $q]; set b [dict get $d vtc_direct $q]
        if {[uscurve::ring::gate $a $b abs $::nm_abs]} continue
        set v [dict create pass 0 error [uscurve::ring::gate_error $a $b abs]]
        if {[uscurve::ring::gate_status ring.$corner.$cell.s[uscurve::spec study stages].vtc_$q $v] ne "unmet"} { lappend bad "$q $a vs $b" }
    }
    return $bad
}

# --- the study's formulas with the study's values (spec study) ------------------------
test ring-formula-nmh {NMH = VOH - VIH = 386 - 216 = 170 mV} -body {
    within [uscurve::ring::nmh [dict get $study nmh voh] [dict get $study nmh vih]] \
        [dict get $study nmh expect] 0 1e-12
} -result 1

test ring-formula-nml {NML = VIL - VOL = 186 - 13.7 = 172.3 mV} -body {
    within [uscurve::ring::nml [dict get $study nml vil] [dict get $study nml vol]] \
        [dict get $study nml expect] 0 1e-12
} -result 1

test ring-formula-tau {tau = (tPHL + tPLH) / 2 = (22.5 + 19.9) / 2 = 21.2 ns} -body {
    within [uscurve::ring::tau [dict get $study tau tphl] [dict get $study tau tplh]] \
        [dict get $study tau expect] 0 1e-18
} -result 1

test ring-formula-freq {f = 1/(2 N tau): N 3, tau 21.2 ns gives 1/127.2 ns} -body {
    set f [uscurve::ring::freq 3 21.2e-9]
    list [within $f [expr {1.0 / 127.2e-9}] 1e-12] [within [uscurve::ring::period 3 21.2e-9] 127.2e-9 1e-12]
} -result {1 1}

test ring-formula-freq-err {freq refuses N < 1 and tau <= 0} -body {
    list [catch {uscurve::ring::freq 0 1e-9}] [catch {uscurve::ring::freq 3 0}]
} -result {1 1}

test ring-study-period {the study's period 121 ns gives its 8.25 MHz within spec study ring rel} -body {
    uscurve::ring::gate [expr {1.0 / [dict get $study ring period]}] [dict get $study ring f] rel $f_rel
} -result 1

# The study's own tau and period under f = 1/(2 N tau): 1/(6 x 21.2 ns) = 7.862 MHz, 4.7 %
# below its 8.25 MHz (2 N tau = 127.2 ns against its 121 ns period). That is the study's
# Tables 3 and 7 disagreeing with each other, not a figure of ours: the formula is checked
# above, and the study's period against its frequency passes within spec study ring rel.
test ring-study-freq {f = 1/(2 N tau) from the study's tau: 7.862 MHz, 0.953 of its 8.25 MHz} -body {
    set f [uscurve::ring::freq [dict get $study stages] [dict get $study tau expect]]
    list [format %.4g $f] [format %.3f [expr {$f / [dict get $study ring f]}]]
} -result {7.862e+06 0.953}

# --- the gate functions: just past the limit fails, just inside passes, both sides -----
set eps 1e-9
test ring-gate-abs {abs gate at spec noise_margin_abs_v: 5 mV + eps fails, 5 mV - eps passes, both sides} -body {
    set ref 0.2
    list [uscurve::ring::gate [expr {$ref + $nm_abs + $eps}] $ref abs $nm_abs] \
         [uscurve::ring::gate [expr {$ref + $nm_abs - $eps}] $ref abs $nm_abs] \
         [uscurve::ring::gate [expr {$ref - $nm_abs - $eps}] $ref abs $nm_abs] \
         [uscurve::ring::gate [expr {$ref - $nm_abs + $eps}] $ref abs $nm_abs]
} -result {0 1 0 1}

test ring-gate-rel {rel gate at spec path_rel: 10 % + eps fails, 10 % - eps passes, both sides} -body {
    set ref 41.4e-6
    list [uscurve::ring::gate [expr {$ref * (1 + $path_rel + $eps)}] $ref rel $path_rel] \
         [uscurve::ring::gate [expr {$ref * (1 + $path_rel - $eps)}] $ref rel $path_rel] \
         [uscurve::ring::gate [expr {$ref * (1 - $path_rel - $eps)}] $ref rel $path_rel] \
         [uscurve::ring::gate [expr {$ref * (1 - $path_rel + $eps)}] $ref rel $path_rel]
} -result {0 1 0 1}

test ring-gate-kinds {rel and abs differ: 1 mV off a 5 mV reference is 20 % rel, 1 mV abs} -body {
    list [format %.6f [uscurve::ring::gate_error 0.006 0.005 abs]] [format %.6f [uscurve::ring::gate_error 0.006 0.005 rel]]
} -result {0.001000 0.200000}

test ring-gate-err {an unknown gate kind and a relative error against zero are errors} -body {
    list [catch {uscurve::ring::gate 1 1 pct 0.1} m1] $m1 [catch {uscurve::ring::gate_error 1 0 rel} m2] $m2
} -match glob -result {1 {*kind 'pct'*} 1 {*zero reference*}}

# --- the Tcl VTC fit on a curve with known unity-gain points ---------------------------
test ring-vtc-fit-tanh {vtc_fit finds the -1 points of Vout = V/2 (1 - tanh((Vin - m)/s))} -body {
    set V 0.4; set m 0.19; set s 0.03
    set xs {}; set ys {}
    for {set i 0} {$i <= 4000} {incr i} {
        set x [expr {$V * $i / 4000.0}]
        lappend xs $x
        lappend ys [expr {$V / 2.0 * (1 - tanh(($x - $m) / $s))}]
    }
    set d [uscurve::ring::vtc_fit $xs $ys]
    set c [expr {sqrt($V / (2.0 * $s))}]
    set u [expr {log($c + sqrt($c * $c - 1))}]
    set vil [expr {$m - $s * $u}]; set vih [expr {$m + $s * $u}]
    set voh [expr {$V / 2.0 * (1 + tanh($u))}]; set vol [expr {$V / 2.0 * (1 - tanh($u))}]
    list [within [dict get $d vil] $vil 0 1e-5] [within [dict get $d vih] $vih 0 1e-5] \
         [within [dict get $d voh] $voh 0 1e-5] [within [dict get $d vol] $vol 0 1e-5] \
         [within [expr {$V / 2.0 * (1 - tanh(([dict get $d vm] - $m) / $s))}] [dict get $d vm] 0 1e-5]
} -result {1 1 1 1 1}

test ring-vtc-fit-nogain {a VTC whose slope never reaches -1 is an error, not a default} -body {
    uscurve::ring::vtc_fit {0 0.1 0.2 0.3 0.4} {0.4 0.35 0.3 0.25 0.2}
} -returnCodes error -match glob -result {*never reaches -1*}

# --- every figure per cell and supply (one measure call; ngspice runs are cached) -----
set all [uscurve::ring::measure -corners $corners -liberty $libs]

test ring-figures-recorded {every ring's figures and its gates are recorded with cell, corner and stage count} -body {
    set names [uscurve::ring::record_figures $all]
    set figs [lmap n $names {uscurve::report::read_figure $n}]
    list [llength $names] [lsort -unique [lmap f $figs {dict get $f kind}]] [lsort -unique [lmap f $figs {dict get $f stages}]] \
        [lsort -unique [lmap f $figs {expr {[dict exists $f gate] ? [dict get $f gate] : "figures"}}]]
} -result [list [expr {[dict size $rings] * [llength $corners] * 9}] ring [uscurve::spec study stages] \
              {figures ring_f sta_period vtc_nmh vtc_nml vtc_vih vtc_vil vtc_voh vtc_vol}]

test ring-cells {the ring cells are the spine cells that the spec lists with tie-offs, each at every supply} -body {
    set want [lmap c [uscurve::spec cells spine] { expr {[dict exists [uscurve::spec cells rings] $c] ? $c : [continue]} }]
    list [lsort [dict keys $rings]] [lsort [dict keys $all]] [lsort -unique [lmap c [dict keys $all] {llength [dict keys [dict get $all $c]]}]]
} -result [list [lsort [lmap c [uscurve::spec cells spine] { expr {[dict exists [uscurve::spec cells rings] $c] ? $c : [continue]} }]] \
              [lsort [lmap c [uscurve::spec cells spine] { expr {[dict exists [uscurve::spec cells rings] $c] ? $c : [continue]} }]] [llength $corners]]

dict for {cell ties} $rings {
    foreach corner $corners {
        set vdd [dict get [uscurve::corner $corner] voltage]
        set d [dict get $all $cell $corner]

        test ring-vtc-$cell-$corner "$cell at $corner: sweep and direct VTC agree within noise_margin_abs_v on VIL VIH VOL VOH NMH NML, or the gate is a row of the figures not met with this value" -body {
            vtc_bad $d $cell $corner
        } -result {}

        test ring-vtc-order-$cell-$corner "$cell at $corner: 0 < VOL < VIL < VM < VIH < VOH < VDD, NMH and NML positive" -body {
            set s [dict get $d vtc_sweep]
            list [expr {0 < [dict get $s vol] && [dict get $s vol] < [dict get $s vil]
                        && [dict get $s vil] < [dict get $s vm] && [dict get $s vm] < [dict get $s vih]
                        && [dict get $s vih] < [dict get $s voh] && [dict get $s voh] < $vdd}] \
                 [expr {[dict get $s nmh] > 0 && [dict get $s nml] > 0}] \
                 [within [dict get $s nmh] [expr {[dict get $s voh] - [dict get $s vih]}] 0 1e-15] \
                 [within [dict get $s nml] [expr {[dict get $s vil] - [dict get $s vol]}] 0 1e-15]
        } -result {1 1 1 1}

        test ring-vtc-edge-$cell-$corner "$cell at $corner: VIH off by 5 mV + eps fails the VTC gate, 5 mV - eps passes" -body {
            set b [dict get $d vtc_direct vih]
            list [uscurve::ring::gate [expr {$b + $nm_abs + 1e-6}] $b abs $nm_abs] \
                 [uscurve::ring::gate [expr {$b + $nm_abs - 1e-6}] $b abs $nm_abs] \
                 [uscurve::ring::gate [expr {$b - $nm_abs - 1e-6}] $b abs $nm_abs] \
                 [uscurve::ring::gate [expr {$b - $nm_abs + 1e-6}] $b abs $nm_abs]
        } -result {0 1 0 1}

        test ring-closed-$cell-$corner "$cell at $corner: the closed ring oscillates rail to rail over several periods" -body {
            set r [dict get $d ring]
            list [expr {[dict get $r periods] >= 8}] [expr {[dict get $r swing] > 0.9 * $vdd}] \
                 [expr {[dict get $r tphl] > 0 && [dict get $r tplh] > 0}] [llength [dict get $r stages]]
        } -result [list 1 1 1 [dict get $study stages]]

        test ring-freq-$cell-$corner "$cell at $corner: f = 1/(2 N tau) against 1/period within spec study ring rel" -body {
            set r [dict get $d ring]
            uscurve::ring::gate [dict get $r f] [dict get $r f_period] rel $f_rel
        } -result 1

        test ring-sta-liberty-$cell-$corner "$cell at $corner: OpenSTA timed our Liberty, input transition loop-consistent" -body {
            set s [dict get $d sta]
            set last [lindex [dict get $s iters] end]
            set sdc [lrange [uscurve::spec sdc ring set_input_transition] 1 end]
            list [file tail [dict get $s liberty]] [expr {[dict get $s iterations] <= [dict get $sdc max_iterations]}] \
                [expr {[dict get $last rel_rise] <= [dict get $sdc rel] && [dict get $last rel_fall] <= [dict get $sdc rel]}] \
                [within [dict get $s load_rise] [pin_cap [dict get $s liberty] $cell A rise_capacitance] 1e-9] \
                [within [dict get $s load_fall] [pin_cap [dict get $s liberty] $cell A fall_capacitance] 1e-9]
        } -result [list uscurve_sky130_fd_sc_hd__$corner.lib 1 1 1 1]

        test ring-sta-period-$cell-$corner "$cell at $corner: OpenSTA period within spec gates path_rel of the closed ring" -body {
            uscurve::ring::gate [dict get $d sta period] [dict get $d ring period] rel $path_rel
        } -result 1

        test ring-sta-edge-$cell-$corner "$cell at $corner: a period 10 % + eps off either side fails, 10 % - eps passes" -body {
            set p [dict get $d ring period]
            list [uscurve::ring::gate [expr {$p * (1 + $path_rel + 1e-6)}] $p rel $path_rel] \
                 [uscurve::ring::gate [expr {$p * (1 + $path_rel - 1e-6)}] $p rel $path_rel] \
                 [uscurve::ring::gate [expr {$p * (1 - $path_rel - 1e-6)}] $p rel $path_rel] \
                 [uscurve::ring::gate [expr {$p * (1 - $path_rel + 1e-6)}] $p rel $path_rel]
        } -result {0 1 0 1}

        if {[uscurve::spice::optran_of $corner] ne ""} {
            test ring-path-$cell-$corner "$cell at $corner (below 0 C and 1 V): the write_path_spice cross-check is not run, and the figure says why" -body {
                list [dict exists $d path] [string match "below 0 C and 1 V *" [dict get $d path_skipped]]
            } -result {0 1}
            continue
        }
        test ring-path-$cell-$corner "$cell at $corner: the write_path_spice period is within path_rel of the closed ring" -body {
            set p [dict get $d path]
            list [expr {[dict get $p delay_rise] > 0 && [dict get $p delay_fall] > 0}] \
                 [uscurve::ring::gate [dict get $p period] [dict get $d ring period] rel $path_rel]
        } -result {1 1}
    }
}

# --- the other temperature corners: VTCs and closed rings (no Liberty committed there) ---
set closed [uscurve::ring::measure -corners $closed_corners -closed]
test ring-closed-recorded {the other temperature corners' rings and VTC gates are recorded (no OpenSTA period)} -body {
    set names [uscurve::ring::record_figures $closed]
    set figs [lmap n $names {uscurve::report::read_figure $n}]
    list [llength $names] [lsort -unique [lmap f $figs {expr {[dict exists $f gate] ? [dict get $f gate] : "figures"}}]]
} -result [list [expr {[dict size $rings] * [llength $closed_corners] * 8}] {figures ring_f vtc_nmh vtc_nml vtc_vih vtc_vil vtc_voh vtc_vol}]
dict for {cell ties} $rings {
    foreach corner $closed_corners {
        set vdd [dict get [uscurve::corner $corner] voltage]
        set d [dict get $closed $cell $corner]
        test ring-vtc-$cell-$corner "$cell at $corner: sweep and direct VTC agree within noise_margin_abs_v on VIL VIH VOL VOH NMH NML, or the gate is a row of the figures not met with this value" -body {
            vtc_bad $d $cell $corner
        } -result {}
        test ring-closed-$cell-$corner "$cell at $corner: the closed ring oscillates rail to rail; f = 1/(2 N tau) against 1/period within spec study ring rel" -body {
            set r [dict get $d ring]
            list [expr {[dict get $r periods] >= 8}] [expr {[dict get $r swing] > 0.9 * $vdd}] \
                 [uscurve::ring::gate [dict get $r f] [dict get $r f_period] rel $f_rel]
        } -result {1 1 1}
    }
}

# --- temperature inversion: the committed report against these rings ------------------
# reports/corners.md (bin/uscurve all) gives per supply each ring cell's period ratio to
# 25 C and the supply below which the period falls as it warms; the same from the rings
# run here at every supply and temperature must agree with it to its printed digits.
set every $all
dict for {cell byc} $closed { dict for {c d} $byc { dict set every $cell $c $d } }
set inv [uscurve::corners_report::inversion $every]
set report [uscurve::read_file [file join [uscurve::root] reports corners.md]]
set temps [lmap t [uscurve::spec temperatures_c] {expr {$t == 25 ? [continue] : $t}}]
dict for {cell ties} $rings {
    set short [uscurve::ring::short $cell]
    test ring-inversion-ratios-$short "$short: the period ratios to 25 C at every supply and temperature agree with reports/corners.md within 0.002" -body {
        set hdr [lsearch -inline -regexp [split $report \n] {^\| supply \(V\) \|.* C \|}]
        set cols [lmap x [lrange [split $hdr |] 1 end-1] {string trim $x}]
        set bad {}
        foreach v [uscurve::spec supplies_v] {
            set row [lsearch -inline -regexp [split $report \n] "^\\| $v \\| \[0-9\]"]
            set vals [lmap x [lrange [split $row |] 1 end-1] {string trim $x}]
            foreach t $temps {
                set k [lsearch -exact $cols "$short [uscurve::kit::temp_text $t] C"]
                set got [dict get $inv $cell ratios $v $t]
                if {$k < 0 || abs($got - [lindex $vals $k]) > 0.002} { lappend bad "$v V $t C: $got vs [lindex $vals $k]" }
            }
        }
        set bad
    } -result {}
    test ring-inversion-cross-$short "$short: the inversion supply agrees with reports/corners.md within 2 mV, or both find none in the spec's supplies (and the same side)" -body {
        set x [dict get $inv $cell cross]
        if {$x eq ""} {
            set side [expr {[lindex [dict get $inv $cell logs] 0 1] < 0 ? "above" : "below"}]
            regexp -line "^- $short: $side " $report
        } else {
            if {![regexp -line "^- $short: (\[0-9.\]+) V" $report -> r]} { set r none }
            expr {$r ne "none" ? abs($x - $r) <= 0.002 : "$x vs $r"}
        }
    } -result 1
}

# --- the fault nor2_nmos_l_double: through the ring period at 1.80, 0.60 and 0.40 V -----
# Caught at 1.80 and 0.40 V. At 0.60 V the period moves by 2 % only: sky130's nfet_01v8 at
# twice its length has a lower threshold (0.30 um against 0.15 um), which there makes up
# for the halved W/L, so no period gate within path_rel can see it; the figure records that
# with its measured reason (the device's drive current, an independent op) and the unmet
# list holds the row.
package require uscurve::sta
set fcorners {tt_025C_1v80 tt_025C_0v60 tt_025C_0v40}
set fexpect {tt_025C_1v80 1 tt_025C_0v60 0 tt_025C_0v40 1}
set fault [uscurve::ring::fault_nor2 -corners $fcorners -liberty $libs]
set fcell [uscurve::spec faults nor2_nmos_l_double cell]
set missed {}
foreach c $fcorners {
    set f [dict get $fault $c]
    # the driven input's pull-down alone: A high, B low
    set ion($c) [expr {[uscurve::sta::ion_ref $fcell 10 $c [dict get $f netlist]] / [uscurve::sta::ion_ref $fcell 10 $c extracted]}]
    if {![dict get $f caught]} {
        lappend missed [format "at %s the faulted ring's period moves %+.1f %% and OpenSTA's period on our Liberty is %.1f %% from it (path_rel %g %%): the nMOS at twice its length drives %.2fx the current there" \
            $c [expr {100 * ([dict get $f period] / [dict get $f period_unfaulted] - 1)}] [expr {100 * [dict get $f error]}] \
            [expr {100 * $path_rel}] $ion($c)]
    }
}
uscurve::report::record_fault nor2_nmos_l_double \
    [expr {[llength [lmap c $fcorners { expr {[dict get $fault $c caught] ? [continue] : $c} }]] == 0}] \
    arc "$fcell ring period" gate path_rel bound $path_rel \
    measured [lmap c $fcorners {dict get $fault $c error}] corners $fcorners \
    {*}[expr {[llength $missed] ? [list missed [join $missed "; "]] : {}}] \
    command "uscurve::ring::fault_nor2 -corners {$fcorners}"
foreach corner $fcorners {
    if {[dict get $fexpect $corner]} {
        test ring-fault-nor2-$corner "nor2_1 with its NMOS at double length: OpenSTA period on our Liberty is outside path_rel of the faulted ring at $corner" -body {
            set f [dict get $fault $corner]
            list [dict get $f caught] [expr {[dict get $f error] > $path_rel}] \
                 [expr {abs([dict get $f period] - [dict get $f period_unfaulted]) > 0}]
        } -result {1 1 1}
    } else {
        test ring-fault-nor2-missed-$corner "nor2_1 with its NMOS at double length at $corner: the period moves less than path_rel, because the longer nMOS drives more current there (an independent op), not less" -body {
            set f [dict get $fault $corner]
            list [dict get $f caught] [expr {abs([dict get $f period] / [dict get $f period_unfaulted] - 1) < $path_rel}] \
                 [expr {$ion($corner) > 1.2}] [expr {$ion(tt_025C_1v80) < 0.8}]
        } -result {0 1 1 1}
    }
}

# --- errors name the object -----------------------------------------------------------
test ring-err-cell {a cell that is not a ring cell is an error naming it} -body {
    uscurve::ring::ring_cells sky130_fd_sc_hd__a22oi_1
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__a22oi_1 is not a ring cell*}

test ring-err-dead {a ring that cannot oscillate (driven NMOS removed) is an error naming the deck} -body {
    set inv sky130_fd_sc_hd__inv_2
    set dead [file join [uscurve::build_dir tests ring] inv_2_no_nmos.spice]
    file copy -force [uscurve::extract::netlist_for $inv] $dead
    foreach line [split [uscurve::read_file $dead] \n] {
        if {[string match X* $line] && [string match *nfet* [lindex $line 5]]} {
            uscurve::extract::remove_device $dead $dead -device [lindex $line 0]
        }
    }
    set res [uscurve::spice::run ring_dead_inv_2 [dict get [uscurve::ring::ring_job $inv {} tt_025C_1v80 $dead dead] deck]]
    uscurve::ring::ring_collect $res tt_025C_1v80
} -returnCodes error -match glob -result {deck *ring_dead*deck.sp: the ring made * rising crossings, 12 needed*}

test ring-err-lib {a missing Liberty is an error naming it and the ring} -body {
    uscurve::ring::sta_run sky130_fd_sc_hd__inv_2 {} tt_025C_1v80 [file join [uscurve::build_dir tests ring] nosuch.lib]
} -returnCodes error -match glob -result {Liberty *nosuch.lib not readable (opened sky130_fd_sc_hd__inv_2 ring)}

# --- command line -----------------------------------------------------------------------
test ring-cli {bin/uscurve ring prints every figure per cell and supply and returns 0 when all gates pass} -body {
    set rc [uscurve::cli::ring]
    list $rc [dict size [uscurve::ring::report_dict]]
} -result [list 0 3]

cleanupTests
