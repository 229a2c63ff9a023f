# NLDM accuracy gates, and the planted Liberty faults they must catch.
#   acc-shipped-*   our Liberty against the kit's shipped tables at tt_025C_1v80, per arc
#                   class: |median relative error| <= spec gates shipped_median_rel
#                   (extracted netlist: extracted bound; the kit's schematic netlist: plain)
#   acc-reason-*    the measured reason of a shipped offset: the largest-load column (the
#                   transistors' drive alone) gives the same offset on both netlists
#   acc-direct-*    OpenSTA on our Liberty against an independent ngspice deck at off-grid
#                   points (a fixed sample of 40 per cell; bin/uscurve all takes every one),
#                   per arc class and corner: every point within spec direct_worst
#   acc-ongrid-*    the same at index points: reference and tables agree where the tables
#                   were made, so the off-grid residual is the tables' interpolation
#   fault-*         a fault planted in a copy of our Liberty fails the direct gate on the
#                   values of the planted arc, and only there
# Arc classes are per cell, arc (related pin and side-input state, arcs.tcl) and entry, on
# the fixed sample characterised afresh (tests/common.tcl: the spine, o21ai_2, xnor2_1).
# Against the shipped tables only the kit's state of each shipped group is gated; the
# other states and the default groups are reported.
# A class over its bound passes as "widened" when sta/class_bounds.tcl gives it a bound at
# most spec class_bound_max_factor x the gate's with a reason that measures true, or as
# "unmet" when it is a row of report/unmet_figures.tcl carrying its measured value.
source [file join [file dirname [info script]] common.tcl]
package require uscurve::sta

set unmet [uscurve::report::unmet]
set corners $::fresh_corners
# the sample at both corners in one pool (the gates below then read it from the cache)
puts [uscurve::char::characterize -cells $::ci_cells -corners $corners]
# arc classes per netlist and corner: every arc and default group of the sample, 4 entries
set nclasses 0
foreach c $::ci_cells { incr nclasses [expr {4 * [llength [uscurve::sta::dcalc_arcs $c]]}] }
set shipped_corner tt_025C_1v80
set inv sky130_fd_sc_hd__inv_2
set nand sky130_fd_sc_hd__nand2_1
set faults_dir [uscurve::build_dir tests accuracy]
set offgrid_points $::env(USCURVE_DIRECT_POINTS)
set ongrid_points 12

# Verdict of a class with the unmet list; the class line goes to the output.
proc acc_status {class} {
    set v [uscurve::sta::verdict $class $::unmet]
    puts "[uscurve::sta::class_line $v]"
    if {[dict get $v status] ni {pass widened} && [dict exists $v intervals]} {
        dict for {i js} [dict get $v intervals] { puts "    fails in $i at index_2 intervals starting [join $js ,]" }
    }
    if {[dict get $v status] eq "fail" && [dict exists $v why]} { puts "    [dict get $v why]" }
    return [dict get $v status]
}

proc acc_name {class} {
    return [join [list [dict get $class cell] [dict get $class pin] [dict get $class entry]] -]
}

# --- A. against the shipped tables ----------------------------------------------
foreach kind {extracted schematic} {
    set shipped($kind) [uscurve::sta::shipped_compare -corner $shipped_corner -netlist $kind]
}
# the measured reason (drive offset at the largest load, both netlists) on each extracted class
set shipped(extracted) [uscurve::sta::annotate_reasons $shipped(extracted) $shipped(schematic)]
foreach kind {extracted schematic} {
    foreach c $shipped($kind) {
        puts "[dict get $c figure] histogram:\n[dict get $c histogram]"
        if {![dict get $c gated]} {
            puts "[uscurve::sta::class_line [uscurve::sta::verdict $c $::unmet]] (reported: the kit's state is [dict get $c kit_state])"
            continue
        }
        test acc-shipped-$kind-[acc_name $c] "[dict get $c figure]: |median| <= [dict get $c bound], or a class bound with its measured reason, or unmet" -body {
            acc_status $c
        } -match regexp -result {^(pass|widened|unmet)$}
    }
}

test acc-shipped-count {every arc and default group of the sample has its four classes on both netlists, on the shipped index points} -body {
    list [llength $shipped(extracted)] [llength $shipped(schematic)] \
        [lsort -unique [lmap c $shipped(extracted) {dict get $c n}]]
} -result [list $nclasses $nclasses 49]

test acc-kit-state {the kit's state of each shipped group: the only one of a single-state pin or sense; o21ai_2 B1 with A1 high, A2 low (measured)} -body {
    set ks {}
    foreach c $shipped(extracted) {
        if {[dict get $c cell] in [list sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__o21ai_2] && [dict get $c entry] eq "cell_rise"} {
            dict set ks [string map {sky130_fd_sc_hd__ {}} [dict get $c cell]]/[dict get $c related_pin]/[dict get $c sense] [dict get $c kit_state]
        }
    }
    set ks
} -result {o21ai_2/A1/negative_unate A1 o21ai_2/A2/negative_unate A2 o21ai_2/B1/negative_unate B1|A1&!A2 xnor2_1/A/negative_unate A|!B xnor2_1/A/positive_unate A|B xnor2_1/B/negative_unate B|!A xnor2_1/B/positive_unate B|A}

set gap [dict get [uscurve::sta::class_bounds] drive_offset_gap]
set offsets [uscurve::sta::drive_offsets $shipped(extracted) $shipped(schematic)]
test acc-reason-count {every extracted class has its drive-offset reason measured} -body {
    llength $offsets
} -result $nclasses
foreach d $offsets {
    puts [format "drive offset %-40s largest load: extracted %+6.2f%% schematic %+6.2f%% (all loads: %+6.2f%% / %+6.2f%%)" \
              [dict get $d class] [expr {100 * [dict get $d extracted]}] [expr {100 * [dict get $d schematic]}] \
              [expr {100 * [dict get $d median_extracted]}] [expr {100 * [dict get $d median_schematic]}]]
    # the reason is a claim only where a class bound (sta/class_bounds.tcl) rests on it
    if {![dict exists [uscurve::sta::class_bounds] rows shipped_median_rel/[dict get $d corner]/extracted/[dict get $d class]]} continue
    test acc-reason-[string map {/ -} [dict get $d class]] \
        "[dict get $d class]: at the largest load the offset from the shipped table is the same on the extracted and the kit's schematic netlist (within drive_offset_gap)" -body {
        expr {abs([dict get $d difference]) <= $::gap}
    } -result 1
}

# --- B. against direct ngspice runs at off-grid points ----------------------------
test acc-points-rule {off-grid points: every grid cell's geometric midpoint and 4 seeded points, none on an index, all inside; fixed} -body {
    set lib [uscurve::liberty::parse_file [uscurve::sta::liberty_file $shipped_corner]]
    lassign [uscurve::sta::cell_grid $lib $inv] i1 i2
    set pts [uscurve::sta::offgrid_points $lib $inv]
    set bad 0
    foreach p $pts {
        set s [dict get $p slew]; set l [dict get $p load]
        if {[uscurve::sta::on_index $i1 $s] || [uscurve::sta::on_index $i2 $l]} { incr bad }
        if {$s <= [lindex $i1 0] || $s >= [lindex $i1 end] || $l <= [lindex $i2 0] || $l >= [lindex $i2 end]} { incr bad }
    }
    set cells [expr {([llength $i1] - 1) * ([llength $i2] - 1)}]
    list [expr {[llength $pts] - $cells}] [expr {[llength [lsearch -all -index 5 $pts midpoint]] == $cells}] $bad \
        [expr {$pts eq [uscurve::sta::offgrid_points $lib $inv]}] [expr {$cells >= 36}]
} -result {4 1 0 1 1}

test acc-ref-independent {the reference deck is its own template, measured by ngspice meas, no waveform files} -body {
    set s [uscurve::sta::reference_session -cell $inv -corner $shipped_corner -points {{2e-11 5e-15}}]
    set deck [dict get $s job deck]
    list [string match "* uscurve direct reference deck*" $deck] [regexp -line {^meas tran dly TRIG v\(a\) } $deck] \
        [regexp -line {^meas tran sl TRIG v\(y\) } $deck] [string match *wrdata* $deck] [string match *char_tran* $deck]
} -result {1 1 1 0 0}

test acc-ref-meas-fails {a reference point whose output never switches fails its meas: an error naming the deck, no value} -body {
    # nand2_1 A with its side input B held low instead of high: Y stays high
    set s [uscurve::sta::reference_session -cell $nand -corner $shipped_corner -points {{2e-11 5e-15}}]
    set deck [string map {"alter @vpin_b\[pwl\] = \[ 0 1.8 1 1.8 \]" "alter @vpin_b\[pwl\] = \[ 0 0 1 0 \]"} \
                  [dict get $s job deck]]
    uscurve::sta::reference_results $s [uscurve::spice::run acc_measfail $deck]
} -returnCodes error -match glob -result {ngspice reported errors on deck */acc_measfail-*/deck.sp*}

test acc-ref-missing-point {a reference run without a point's result is an error naming the deck and the point} -body {
    set s [uscurve::sta::reference_session -cell $inv -corner $shipped_corner -points {{2e-11 5e-15}}]
    uscurve::sta::reference_results $s [dict create deck some/deck.sp records {{point 0 0 rise out fall delay 1e-11 slew 1e-11} {settle 0 0 rise vend 0 tries 0}}]
} -returnCodes error -result {deck some/deck.sp: no result for point 0 arc A input fall}

test acc-ref-unsettled {a reference point whose output has not settled is an error naming the deck and the point} -body {
    set s [uscurve::sta::reference_session -cell $inv -corner $shipped_corner -points {{2e-11 5e-15}}]
    uscurve::sta::reference_results $s [dict create deck some/deck.sp records {
        {point 0 0 rise out fall delay 1e-11 slew 1e-11} {settle 0 0 rise vend 0.5 tries 6}
        {point 0 0 fall out rise delay 1e-11 slew 1e-11} {settle 0 0 fall vend 1.8 tries 0}}]
} -returnCodes error -match glob -result {deck some/deck.sp point 0 arc A input rise: output did not settle*}

foreach corner $corners {
    # a fixed sample of each cell's off-grid points (evenly spread over the rule's list:
    # midpoints row by row, then the seeded random points, the last included); bin/uscurve
    # all checks every one
    set direct($corner) [uscurve::sta::direct_compare -corner $corner -sample $offgrid_points]
    foreach c $direct($corner) {
        test acc-direct-$corner-[acc_name $c] "[dict get $c figure]: every off-grid point within max([dict get $c bound_rel] rel, [dict get $c bound_abs] s)" -body {
            acc_status $c
        } -match regexp -result {^(pass|unmet)$}
    }
    test acc-direct-$corner-count "$corner: every arc, state, edge, delay and slew has at least 5 off-grid points" -body {
        list [llength $direct($corner)] [expr {[tcl::mathfunc::min {*}[lmap c $direct($corner) {dict get $c n}]] >= 5}]
    } -result [list $nclasses 1]

    # a fixed sample of the index points (evenly spread over each arc's list, the last
    # included): that the reference and the tables agree where the tables were made needs
    # no more; bin/uscurve all checks every index point
    set ongrid($corner) [uscurve::sta::direct_compare -corner $corner -rule grid -sample $ongrid_points]
    test acc-ongrid-$corner-count "$corner: every arc, state, edge, delay and slew is checked at 5 to $ongrid_points index points" -body {
        set ns [lmap c $ongrid($corner) {dict get $c n}]
        list [llength $ongrid($corner)] [expr {[tcl::mathfunc::min {*}$ns] >= 5 && [tcl::mathfunc::max {*}$ns] <= $ongrid_points}]
    } -result [list $nclasses 1]
    foreach c $ongrid($corner) {
        test acc-ongrid-$corner-[acc_name $c] "[dict get $c figure]: at index points reference and table agree" -body {
            acc_status $c
        } -result pass
    }
}

# --- D. planted faults: caught on the value of the planted arc -----------------------
# Unplanted pass flags of the 1.8 V classes, by figure tail cell/pin/entry.
foreach c $direct($shipped_corner) {
    set base([join [list [dict get $c cell] [dict get $c pin] [dict get $c entry]] /]) $c
}
set lib0 [uscurve::sta::liberty_file $shipped_corner]

# Plant, compare, and sum up: {planted classes failing at >= 90 % of points with finite
# values} {classes elsewhere whose pass flag changed}.
proc fault_run {fault cell pin planted args} {
    set f [uscurve::sta::plant -fault $fault -liberty $::lib0 -file [file join $::faults_dir $fault.lib] \
               {*}[expr {$cell ne "" ? [list -cell $cell -pin $pin] : {}}]]
    set classes [uscurve::sta::direct_compare -corner $::shipped_corner -cells $::fault_cells($fault) \
                     -liberty $f -tag $fault -sample $::offgrid_points {*}$args]
    set caught {}
    set changed {}
    set worst {}
    foreach c $classes {
        set key [join [list [dict get $c cell] [dict get $c pin] [dict get $c entry]] /]
        set nfail [llength [dict get $c failing]]
        set finite 1
        foreach x [dict get $c checks] {
            if {![string is double -strict [dict get $x got]] || abs([dict get $x got]) > 1.0} { set finite 0 }
        }
        puts [format "  %-26s %-52s fails at %2d of %2d points, worst %+.1f%%" $fault $key $nfail [dict get $c n] \
                  [expr {100 * [dict get $c measured]}]]
        if {$key in $planted} {
            if {$nfail >= 0.9 * [dict get $c n] && $finite} { lappend caught $key }
            lappend worst [dict get $c measured]
        } elseif {[dict get $c pass] != [dict get $::base($key) pass]} {
            lappend changed $key
        }
    }
    # the fault's figure: caught when every planted class fails on its values and no
    # other class changes
    uscurve::report::record_fault $fault [expr {[lsort $caught] eq [lsort $planted] && ![llength $changed]}] \
        arc [join $planted {, }] corner $::shipped_corner gate direct_worst bound [lindex [uscurve::sta::direct_bound] 0] \
        measured [lindex [lsort -real -decreasing -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $worst] 0] \
        command "uscurve::sta::direct_compare -corner $::shipped_corner -liberty (our Liberty with $fault planted)"
    return [list [lsort $caught] $changed]
}

set xnor sky130_fd_sc_hd__xnor2_1
array set fault_cells [list rise_fall_swap $inv timing_sense_wrong $inv unit_x1000 [list $inv $nand] \
                           factor_2 $nand min_copy $inv when_swap $xnor]

test fault-when-swap {the when of xnor2_1 A's negative- and positive-unate groups swapped: both states fail on their values at every point (OpenSTA, the state tied, finds the group whose when holds of the wrong sense and times no arc: no finite value), nothing else changes} -body {
    set f [uscurve::sta::plant -fault when_swap -liberty $lib0 -file [file join $faults_dir when_swap.lib] -cell $xnor -pin A]
    set planted {}; set changed {}
    foreach c [uscurve::sta::direct_compare -corner $shipped_corner -cells $xnor -liberty $f -tag when_swap -sample $offgrid_points] {
        set key [join [list [dict get $c cell] [dict get $c pin] [dict get $c entry]] /]
        if {[dict get $c pin] in {A|!B A|B}} {
            if {[llength [dict get $c failing]] == [dict get $c n]} { lappend planted $key }
        } elseif {[dict get $c pass] != [dict get $base($key) pass]} {
            lappend changed $key
        }
    }
    list [llength $planted] $changed
} -result {8 {}}

test fault-rise-fall-swap-arc {the swap's arc (inv_2 A) has cell_rise and cell_fall apart beyond the direct tolerance at every table point} -body {
    set t [uscurve::sta::timing_of [uscurve::liberty::children [uscurve::liberty::find \
              [uscurve::liberty::cell [uscurve::liberty::parse_file $lib0] $inv] pin Y] timing] A arc]
    lassign [uscurve::sta::direct_bound] rel abs
    set apart 0; set n 0
    foreach rr [dict get [uscurve::liberty::table [uscurve::liberty::find $t cell_rise]] values] \
            rf [dict get [uscurve::liberty::table [uscurve::liberty::find $t cell_fall]] values] {
        foreach r $rr f $rf {
            incr n
            if {![uscurve::report::within [expr {$r * 1e-9}] [expr {$f * 1e-9}] $rel $abs]} { incr apart }
        }
    }
    list [expr {$apart == $n}] [expr {$n >= 49}]
} -result {1 1}

test fault-rise-fall-swap {cell_rise and cell_fall swapped on inv_2 A: both fail on their values, nothing else changes} -body {
    fault_run rise_fall_swap $inv A [list $inv/A/cell_fall $inv/A/cell_rise]
} -result [list [list $inv/A/cell_fall $inv/A/cell_rise] {}]

test fault-timing-sense-wrong {positive_unate on the inverter: the input edges' delays and slews are read from the other output edge's tables and fail on their values} -body {
    fault_run timing_sense_wrong $inv A \
        [list $inv/A/cell_fall $inv/A/cell_rise $inv/A/fall_transition $inv/A/rise_transition]
} -result [list [lsort [list $inv/A/cell_fall $inv/A/cell_rise $inv/A/fall_transition $inv/A/rise_transition]] {}]

test fault-unit-x1000 {capacitive_load_unit 1000 times too small: every arc's delay and slew fails on its value} -body {
    set all {}
    foreach c [list $inv $nand] {
        foreach p [expr {$c eq $inv ? {A} : {A B}}] {
            foreach e {cell_fall cell_rise fall_transition rise_transition} { lappend all $c/$p/$e }
        }
    }
    lassign [fault_run unit_x1000 "" "" $all] caught changed
    expr {$caught eq [lsort $all] && $changed eq {}}
} -result 1

test fault-factor-2 {cell_rise of nand2_1 B doubled: that class fails on its value, nothing else changes} -body {
    fault_run factor_2 $nand B [list $nand/B/cell_rise]
} -result [list [list $nand/B/cell_rise] {}]

test fault-min-for-max {a halved library read as -min: timing the max analysis is unchanged, the min analysis fails on every value} -body {
    set all [list $inv/A/cell_fall $inv/A/cell_rise $inv/A/fall_transition $inv/A/rise_transition]
    set f [uscurve::sta::plant -fault min_copy -liberty $lib0 -file [file join $faults_dir min_copy.lib]]
    set res {}
    foreach a {max min} {
        set n 0
        foreach c [uscurve::sta::direct_compare -corner $shipped_corner -cells $inv -min_liberty $f -analysis $a -tag min_copy_$a -sample $offgrid_points] {
            set key [join [list [dict get $c cell] [dict get $c pin] [dict get $c entry]] /]
            if {[llength [dict get $c failing]] >= 0.9 * [dict get $c n]} { incr n }
            if {$a eq "max" && [dict get $c measured] != [dict get $base($key) measured]} { incr n 100 }
        }
        lappend res $a $n
    }
    set res
} -result {max 0 min 4}

test acc-direct-points-bad {USCURVE_DIRECT_POINTS that is not a count of points is an error naming it (ARGS 7), before any deck runs} -setup {
    set saved $::env(USCURVE_DIRECT_POINTS)
} -body {
    set out {}
    foreach v {0 abc 2.5} {
        set ::env(USCURVE_DIRECT_POINTS) $v
        lappend out [catch {uscurve::sta::direct_compare -corner $shipped_corner -cells $inv} msg opts] \
            [dict get $opts -errorcode] [string match "USCURVE_DIRECT_POINTS is '$v'*" $msg]
    }
    set out
} -cleanup {
    set ::env(USCURVE_DIRECT_POINTS) $saved
} -result {1 {USCURVE ARGS 7} 1 1 {USCURVE ARGS 7} 1 1 {USCURVE ARGS 7} 1}

test fault-plant-unknown {an unknown fault is an error naming it} -body {
    uscurve::sta::plant -fault nosuch -liberty $lib0 -file [file join $faults_dir nosuch.lib]
} -returnCodes error -match glob -result {plant: unknown fault 'nosuch'*}

# --- E. figures ------------------------------------------------------------------
test acc-figures {every class is recorded as a figure with its bound, verdict and command} -body {
    set all [concat $shipped(extracted) $shipped(schematic) {*}[lmap c $corners {set direct($c)}] \
                 {*}[lmap c $corners {set ongrid($c)}]]
    set t0 [expr {[clock seconds] - 1}]
    set figs [uscurve::sta::accuracy_figures -classes $all]
    set ok 0
    foreach f $figs {
        set file [file join [uscurve::report::figures_dir] [uscurve::report::record_name [dict get $f figure]].tcl]
        if {[file exists $file] && [file mtime $file] >= $t0 && [dict exists $f bound] && [dict get $f status] in {pass widened unmet fail reported}
            && [string match uscurve::sta::* [dict get $f command]]} { incr ok }
    }
    expr {$ok == [llength $all] && [llength $all] == 2 * $nclasses + 2 * 2 * $nclasses}
} -result 1

cleanupTests
