# The committed samples (samples/uscurve_sky130_fd_sc_hd__<corner>.lib, the library's nine
# cells) checked as they are: the cells the suite does not characterise afresh
# (tests/common.tcl ::rest_cells) against independent direct decks at a fixed sample of
# off-grid points of every arc, state and default group, at both corners; the state
# leakage of every cell against the DC deck; and the planted faults on a22oi_1 (a state
# timed with another state's table; one state's leakage x1000), each caught by a value
# on that arc or state.
source [file join [file dirname [info script]] common.tcl]
package require uscurve::sta

set corners [uscurve::kit::default_corners]
set unmet [uscurve::report::unmet]
set a22 sky130_fd_sc_hd__a22oi_1
# points per arc, state and edge: every sample_points'th of the off-grid rule (a subset of
# the points bin/uscurve all checks)
set npoints 5
set dir [uscurve::build_dir tests samples]
foreach corner $corners {
    set sample($corner) [file join [uscurve::root] samples uscurve_[uscurve::spec library]__$corner.lib]
}

# A class passes when every point is within the gate, or when its full-run figure is a row
# of tests/unmet.tcl and this subset's worst is no worse than the row's value.
proc sample_status {c} {
    if {[dict get $c pass]} { return pass }
    set full [string map {/samples/ /} [dict get $c figure]]
    foreach row $::unmet {
        if {[lindex $row 0] eq $full && abs([dict get $c measured]) <= abs([lindex $row 1]) + 0.005} { return unmet }
    }
    return fail
}

test samples-files {both samples hold the nine cells of spec cells usable} -body {
    lmap corner $corners {
        expr {[lsort [lmap c [uscurve::liberty::cells [uscurve::liberty::parse_file $sample($corner)]] {uscurve::liberty::name $c}]]
              eq [lsort [uscurve::char::full_names [uscurve::spec cells usable]]]}
    }
} -result {1 1}

foreach corner $corners {
    set direct($corner) [uscurve::sta::direct_compare -corner $corner -cells $::rest_cells -liberty $sample($corner) \
                             -grid_liberty $sample($corner) -sample $npoints -tag samples]
    foreach c $direct($corner) {
        test samples-direct-$corner-[dict get $c cell]-[dict get $c pin]-[dict get $c entry] \
            "[dict get $c figure]: $npoints off-grid points of the committed sample within direct_worst" -body {
            set s [sample_status $c]
            puts [uscurve::sta::class_line [dict merge $c [dict create status $s]]]
            set s
        } -match regexp -result {^(pass|unmet)$}
    }
    test samples-direct-$corner-count "$corner: every arc, state and default group of the other cells, each entry at $npoints points" -body {
        set n 0
        foreach cell $::rest_cells { incr n [expr {4 * [llength [uscurve::sta::dcalc_arcs $cell]]}] }
        list [expr {[llength $direct($corner)] == $n}] [lsort -unique [lmap c $direct($corner) {dict get $c n}]]
    } -result [list 1 $npoints]

    test samples-leakage-$corner "$corner: every cell's state leakage and cell_leakage_power in the sample within leakage_rel of the DC deck" -body {
        set ch [uscurve::sta::leakage_compare -corner $corner -liberty $sample($corner)]
        # every state of the nine cells and their cell_leakage_power: 59 checks
        list [expr {[llength $ch] == 59}] \
            [lmap c $ch { if {[dict get $c pass]} continue; list [dict get $c cell] [dict get $c err_rel] }]
    } -result {1 {}}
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
