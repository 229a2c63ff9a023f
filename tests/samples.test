# The committed samples (samples/uscurve_sky130_fd_sc_hd__<corner>.lib: the library's nine
# cells at each supply of spec supplies_v, tt, 25 C; the spine and xnor2_1 at the
# temperature and process corners, tests/common.tcl ::corner_samples) checked as they are:
# against independent direct decks at a fixed sample of off-grid points of every arc, state
# and default group, the cells the suite does not characterise afresh (tests/common.tcl
# ::rest_cells) at its fresh corners and every cell of the sample elsewhere; the state
# leakage of every cell against the DC deck; the CCS charge of every vector and the
# capacitances of the same cells (outside the fresh corners at as many pin-level index
# points as direct points, and one group point); their medians against the shipped tables
# where the corner ships one (1.80 V, ss, ff); and the planted faults on a22oi_1 (a state
# timed with another state's table; one state's leakage x1000), each caught by a value on
# that arc or state. Every gate's figure is recorded (the unmet list reads what was
# checked).
source [file join [file dirname [info script]] common.tcl]
package require uscurve::sta

set corners [concat $::sample_corners $::corner_samples]
set unmet [uscurve::report::unmet]
set a22 sky130_fd_sc_hd__a22oi_1
# points per arc, state and edge: every sample_points'th of the off-grid rule (a subset of
# the points bin/uscurve all checks); fewer where all nine cells are checked
set npoints 5
set npoints_all 3
# the cells checked against direct decks and charge integration at a corner
proc sample_cells {corner} {
    if {$corner in $::corner_samples} { return $::corner_sample_cells }
    expr {$corner in $::fresh_corners ? $::rest_cells : [uscurve::char::full_names [uscurve::spec cells usable]]}
}
# the cells a committed sample holds
proc sample_holds {corner} {
    expr {$corner in $::corner_samples ? $::corner_sample_cells : [uscurve::char::full_names [uscurve::spec cells usable]]}
}
proc sample_npoints {corner} { expr {$corner in $::fresh_corners ? $::npoints : $::npoints_all} }
set dir [uscurve::build_dir tests samples]
foreach corner $corners {
    set sample($corner) [file join [uscurve::root] samples uscurve_[uscurve::spec library]__$corner.lib]
}

# A class passes when every point is within the gate, or when its full-run figure is a row
# of report/unmet_figures.tcl and this subset's worst is no worse than the row's value.
proc sample_status {c} {
    if {[dict get $c pass]} { return pass }
    set full [string map {/samples/ /} [dict get $c figure]]
    foreach row $::unmet {
        if {[lindex $row 0] eq $full && abs([dict get $c measured]) <= abs([lindex $row 1]) + 0.005} { return unmet }
    }
    return fail
}

# Each class's figure recorded with its verdict (kind, corner and cell: the unmet list
# reads what was checked), under the name of the sample's subset
proc record_class {c status} {
    uscurve::report::record [uscurve::report::record_name [dict get $c figure]] [dict create \
        figure [dict get $c figure] kind [lindex [split [dict get $c figure] /] 0] corner [dict get $c corner] \
        cell [dict get $c cell] netlist extracted measured [dict get $c measured] bound [dict get $c bound] \
        n [dict get $c n] status $status liberty [file tail $::sample([dict get $c corner])] \
        command "uscurve::sta::direct_compare -corner [dict get $c corner] -cells [dict get $c cell] -sample [sample_npoints [dict get $c corner]] (committed sample)"]
}

# A cell's worst check of a gate recorded as the figure NAME (kind, corner, cell).
proc record_worst {name kind corner cell checks bound} {
    set w [uscurve::report::worst $checks]
    set nf [llength [lmap c $checks { if {[dict get $c pass]} continue; set c }]]
    # over its bound: unmet where the full run's figure (the name without _samples) is a
    # row of the figures not met with this worst
    set status [expr {$nf ? "fail" : "pass"}]
    set row [lsearch -inline -index 0 $::unmet [string map {_samples_ _} $name]]
    if {$nf && $row ne "" && abs(abs([dict get $w err_rel]) - abs([lindex $row 1])) <= 0.005} { set status unmet }
    uscurve::report::record $name [dict create kind $kind corner $corner cell $cell measured [dict get $w err_rel] \
        bound $bound checks [llength $checks] failures $nf status $status \
        liberty [file tail $::sample($corner)] command "$kind of the committed sample at $corner"]
}

test samples-files {the five supplies' samples hold the nine cells of spec cells usable; the temperature and process corners' the spine and xnor2_1} -body {
    lmap corner $corners {
        expr {[lsort [lmap c [uscurve::liberty::cells [uscurve::liberty::parse_file $sample($corner)]] {uscurve::liberty::name $c}]]
              eq [lsort [sample_holds $corner]]}
    }
} -result [lrepeat [llength $corners] 1]

foreach corner $corners {
    set cells [sample_cells $corner]
    set np [sample_npoints $corner]
    set direct($corner) [uscurve::sta::direct_compare -corner $corner -cells $cells -liberty $sample($corner) \
                             -grid_liberty $sample($corner) -sample $np -tag samples]
    foreach c $direct($corner) {
        test samples-direct-$corner-[dict get $c cell]-[dict get $c pin]-[dict get $c entry] \
            "[dict get $c figure]: $np off-grid points of the committed sample within direct_worst" -body {
            set s [sample_status $c]
            puts [uscurve::sta::class_line [dict merge $c [dict create status $s]]]
            record_class $c $s
            set s
        } -match regexp -result {^(pass|unmet)$}
    }
    test samples-direct-$corner-count "$corner: every arc, state and default group of [llength $cells] cells, each entry at $np points" -body {
        set n 0
        foreach cell $cells { incr n [expr {4 * [llength [uscurve::sta::dcalc_arcs $cell]]}] }
        list [expr {[llength $direct($corner)] == $n}] [lsort -unique [lmap c $direct($corner) {dict get $c n}]]
    } -result [list 1 $np]

    set leak($corner) [uscurve::sta::leakage_compare -corner $corner -liberty $sample($corner)]
    foreach cell [sample_holds $corner] {
        record_worst leakage_samples_${corner}_$cell leakage $corner $cell \
            [lmap c $leak($corner) { expr {[dict get $c cell] eq $cell ? $c : [continue]} }] [dict get $::spec gates leakage_rel]
    }
    test samples-leakage-$corner "$corner: every cell's state leakage and cell_leakage_power in the sample within leakage_rel of the DC deck, or the cell's worst a row of the figures not met" -body {
        set ch $leak($corner)
        # every state of the cells and their cell_leakage_power (59 checks for the nine)
        set n 0
        foreach cell [sample_holds $corner] { incr n [expr {[llength [dict get [uscurve::char::cell_info $cell] leakage]] + 1}] }
        set bad {}
        foreach cell [sample_holds $corner] {
            set cc [lmap c $ch { expr {[dict get $c cell] eq $cell ? $c : [continue]} }]
            if {![llength [lmap c $cc { if {[dict get $c pass]} continue; set c }]]} continue
            # the same cell's figure of the full run (leakage_<corner>_<cell>) listed with this worst
            set w [dict get [uscurve::report::worst $cc] err_rel]
            set row [lsearch -inline -index 0 $::unmet leakage_${corner}_$cell]
            if {$row eq "" || abs(abs($w) - abs([lindex $row 1])) > 0.005} { lappend bad [list $cell $w] }
        }
        list [expr {[llength $ch] == $n}] $bad
    } -result {1 {}}

    # CCS charge of every vector, and the pin and receiver capacitances against the
    # charge integration, of the other cells in the sample
    set charge($corner) [uscurve::sta::ccs::charge_checks $sample($corner)]
    set caps($corner) [uscurve::sta::ccs::cap_checks $corner -cells $cells -lib $sample($corner) \
                           {*}[expr {$corner in $::fresh_corners ? {} : [list -sample $np]}]]
    foreach cell $cells {
        set a [lmap c $charge($corner) { expr {[dict get $c cell] eq $cell ? $c : [continue]} }]
        set b [lmap c $caps($corner) { expr {[dict get $c cell] eq $cell ? $c : [continue]} }]
        test samples-ccs-charge-$corner-$cell "$corner: every output_current vector of $cell in the sample carries C_load x supply within ccs_charge_rel" -body {
            record_worst ccs_charge_samples_${corner}_$cell ccs_charge $corner $cell $a [dict get $::spec gates ccs_charge_rel]
            list [expr {[llength $a] > 0}] [llength [uscurve::sta::ccs::failing $a]]
        } -result {1 0}
        test samples-caps-$corner-$cell "$corner: the pin and receiver capacitances of $cell in the sample within ccs_charge_rel of the charge integration" -body {
            record_worst cap_samples_${corner}_$cell cap $corner $cell $b [dict get $::spec gates ccs_charge_rel]
            list [expr {[llength $b] > 0}] [llength [uscurve::sta::ccs::failing $b]]
        } -result {1 0}
    }
}

# --- the other cells against the shipped tables (the corners that ship one) ----------
foreach corner $corners {
    if {[dict get [uscurve::corner $corner] shipped] eq ""} continue
    set scells($corner) [expr {$corner in $::fresh_corners ? $::rest_cells : [sample_holds $corner]}]
    set shipped($corner) [uscurve::sta::shipped_compare -corner $corner -netlist extracted -cells $scells($corner) -liberty $sample($corner)]
    foreach c $shipped($corner) {
        test samples-shipped-$corner-[dict get $c cell]-[dict get $c pin]-[dict get $c entry] \
            "[dict get $c figure]: the committed sample's median against the shipped table, or reported, or unmet" -body {
            set v [uscurve::sta::verdict $c $::unmet]
            puts [uscurve::sta::class_line $v]
            dict get $v status
        } -match regexp -result {^(pass|unmet|reported)$}
    }
    test samples-shipped-$corner-recorded "$corner: every shipped class of the other cells is recorded with its verdict" -body {
        set figs [uscurve::sta::accuracy_figures -classes $shipped($corner)]
        set n 0
        foreach cell $scells($corner) { incr n [expr {4 * [llength [uscurve::sta::dcalc_arcs $cell]]}] }
        list [expr {[llength $figs] == $n}] [lsort -unique [lmap f $figs {dict get $f kind}]]
    } -result {1 shipped_median_rel}
}

# --- planted faults on a22oi_1 -----------------------------------------------------
set corner tt_025C_1v80
test samples-fault-state-copy-control {a22oi_1 A1: its states' cell_fall tables differ beyond the direct tolerance somewhere} -body {
    set c [uscurve::liberty::cell [uscurve::liberty::parse_file $sample($corner)] $a22]
    set ts [uscurve::liberty::children [uscurve::liberty::find $c pin Y] timing]
    set a [uscurve::sta::timing_of $ts A1 x negative_unate A2&!B1&!B2]
    set b [uscurve::sta::timing_of $ts A1 x negative_unate A2&B1&!B2]
    set apart 0
    foreach ra [dict get [uscurve::liberty::table [uscurve::liberty::find $a cell_fall]] values] \
            rb [dict get [uscurve::liberty::table [uscurve::liberty::find $b cell_fall]] values] {
        foreach x $ra y $rb { if {![uscurve::report::within $x $y 0.05]} { incr apart } }
    }
    expr {$apart > 10}
} -result 1

test samples-fault-state-copy {a22oi_1 A1 state A2&!B1&!B2 given the tables of state A2&B1&!B2: that state fails on its values, no other class changes} -body {
    set f [uscurve::sta::plant -fault state_copy -liberty $sample($corner) -file [file join $dir state_copy.lib] \
               -cell $a22 -pin A1 -when A2&!B1&!B2 -from A2&B1&!B2]
    set classes [uscurve::sta::direct_compare -corner $corner -cells $a22 -liberty $f -grid_liberty $sample($corner) \
                     -sample $npoints -tag samples_state_copy]
    foreach c $direct($corner) { set base([dict get $c cell]/[dict get $c pin]/[dict get $c entry]) [dict get $c pass] }
    set failed {}; set changed {}
    foreach c $classes {
        set key [dict get $c cell]/[dict get $c pin]/[dict get $c entry]
        if {![dict get $c pass]} {
            puts "    $key fails at [llength [dict get $c failing]] of [dict get $c n] points, worst [format %+.1f%% [expr {100 * [dict get $c measured]}]]"
            lappend failed [dict get $c pin]/[dict get $c entry]
        }
        if {[dict get $c pin] ne "A1|A2&!B1&!B2" && [dict get $c pass] != $base($key)} { lappend changed $key }
    }
    list [lsort -unique [lmap x $failed {lindex [split $x /] 0}]] $changed
} -result {A1|A2&!B1&!B2 {}}

test samples-fault-leakage-x1000 {one state's leakage_power of a22oi_1 off by 1000: that state fails by its value, no other state} -body {
    set f [uscurve::sta::plant_leakage $sample($corner) [file join $dir leak_x1000.lib] $a22 A1&!A2&B1&!B2 1000]
    set ch [uscurve::sta::leakage_compare -corner $corner -liberty $f -cells $a22]
    lmap c $ch { if {[dict get $c pass]} continue; list [dict get $c state] [format %.0f [expr {[dict get $c got] / [dict get $c ref]}]] }
} -result {{A1&!A2&B1&!B2 1000}}

cleanupTests
