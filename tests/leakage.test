# The arc kind leakage against its reference (sta/leakage.tcl): every state's
# leakage_power and cell_leakage_power of our Liberty against an independent ngspice DC
# deck (spice/templates/ref_leak.sp) within spec gates leakage_rel, at both corners.
#   leak-ref-*        every check passes (nor2_1 and xnor2_1: a22oi_1 is too slow here)
#   leak-gate-*       the gate just past and just inside its limit, with the spec value
#   leak-fault-*      one state's value x1000 / x0.001 fails on that cell and state only;
#                     a state on one side only fails with value Inf
#   leak-deck-*       the reference deck is independent of the characterisation deck
#   leak-kit-*        ours against the kit's shipped values: a reported ratio, not a gate
source [file join [file dirname [info script]] common.tcl]
package require uscurve::sta

set corners $::fresh_corners
set cells {nor2_1 xnor2_1}
set nor sky130_fd_sc_hd__nor2_1
set xnor sky130_fd_sc_hd__xnor2_1
set rel [uscurve::spec gates leakage_rel]
set dir [uscurve::build_dir tests leakage]
# characterise both cells at both corners in one pool (cached by deck hash), then write
puts [uscurve::char::characterize -cells $cells -corners $corners]
foreach corner $corners { set lib($corner) [uscurve::char::write_liberty -corner $corner -cells $cells] }

# failing checks, by value: {cell state got/ref}
proc leak_failures {checks} {
    lmap c $checks {
        if {[dict get $c pass]} continue
        set r [expr {[dict get $c ref] == 0 || [dict get $c got] == Inf ? "Inf" : [format %.4g [expr {[dict get $c got] / [dict get $c ref]}]]}]
        list [dict get $c cell] [dict get $c state] $r
    }
}
proc leak_line {c} {
    format "  %-12s %-24s %-18s ours %-11.5g ref %-11.5g %+8.4f%% %s" [dict get $c corner] [dict get $c cell] \
        [dict get $c state] [dict get $c got] [dict get $c ref] [expr {100 * [dict get $c err_rel]}] \
        [expr {[dict get $c pass] ? "pass" : "FAIL"}]
}

# --- every state and cell_leakage_power against the reference ---------------------------
foreach corner $corners {
    test leak-ref-$corner "every leakage state and cell_leakage_power at $corner within leakage_rel of the reference deck" -body {
        set checks [uscurve::sta::leakage_compare -corner $corner -liberty $lib($corner)]
        foreach c $checks { puts [leak_line $c] }
        foreach f [uscurve::sta::leakage_figures -corner $corner -liberty $lib($corner)] {
            set d [uscurve::report::read_figure $f]
            puts "  figure $f: [uscurve::report::measured_text $d] bound [uscurve::report::bound_text $d] [uscurve::report::verdict $d]"
        }
        # 2 cells x (4 states + cell_leakage_power)
        list [llength $checks] [leak_failures $checks]
    } -result {10 {}}
}

# --- the gate at its limit --------------------------------------------------------------
test leak-gate-1 {leakage_rel: 1.021x and 0.979x the reference fail, 1.019x and 0.981x pass} -body {
    set ref 4.08198e-13
    lmap f {1.021 0.979 1.019 0.981} { dict get [uscurve::report::check leakage [expr {$f * $ref}] $ref $rel] pass }
} -result {0 0 1 1}

# --- planted faults ---------------------------------------------------------------------
foreach {factor want} {1000 1000 0.001 0.001} {
    test leak-fault-x$factor "one state of xnor2_1 x$factor fails on that cell and state only, by value" -body {
        set f [uscurve::sta::plant_leakage $lib(tt_025C_1v80) [file join $dir planted_$factor.lib] xnor2_1 A&!B $factor]
        leak_failures [uscurve::sta::leakage_compare -corner tt_025C_1v80 -liberty $f]
    } -result [list [list $xnor A&!B $want]]
}

test leak-fault-missing {a state missing from the Liberty and one the reference lacks are failed checks of value Inf} -body {
    # the nor2_1 state A&B renamed "A": A&B is missing, "A" is not a state
    set t [uscurve::liberty::parse_file $lib(tt_025C_1v80)]
    set t [uscurve::liberty::modify $t [list [list cell $nor]] [list apply {{cg} {
        uscurve::liberty::set_children $cg [lmap g [uscurve::liberty::children $cg] {
            if {[uscurve::liberty::type $g] eq "leakage_power" && [uscurve::liberty::value $g when] eq "A&B"} {
                set g [uscurve::liberty::set_attr $g when {"A"}]
            }
            set g
        }]
    }}]]
    set f [file join $dir missing.lib]
    uscurve::liberty::write_file $t $f
    lsort [leak_failures [uscurve::sta::leakage_compare -corner tt_025C_1v80 -liberty $f -cells nor2_1]]
} -result [list [list $nor A Inf] [list $nor A&B Inf]]

test leak-fault-plant-absent {planting on a state the cell lacks is an error naming the cell and state} -body {
    uscurve::sta::plant_leakage $lib(tt_025C_1v80) [file join $dir none.lib] nor2_1 A 2
} -returnCodes error -match glob -result "plant_leakage: * cell $nor has 0 leakage_power groups with when \"A\""

# --- independence of the reference deck -------------------------------------------------
test leak-deck-1 {the reference deck reads source power @V[p]; no i(v...) current arithmetic, no sense or ramp sources, the characterisation's gmin and abstol, every state at each gmin of the ladder} -body {
    set ref [dict get [uscurve::sta::leakage_job $nor tt_025C_1v80] deck]
    set char [uscurve::char::deck_leakage [uscurve::char::cell_info $nor] 1.80]
    list [regexp {i\(v} $char] [regexp -nocase {i\(v} $ref] [regexp -nocase {pwl|\mVi_|\mVo\M} $ref] \
        [regexp {let p_vpwr = -@vsup_vpwr\[p\]} $ref] [regexp {let p_vpb = -@vsup_vpb\[p\]} $ref] \
        [string match "*.options gmin=$uscurve::char::leak_gmin abstol=$uscurve::char::leak_abstol*" $ref] \
        [regexp -all {\mop\M} $ref]
} -result [list 1 0 0 1 1 1 [expr {4 * [llength $uscurve::char::leak_ladder]}]]

test leak-usage-1 {leakage_compare without -liberty is an error with its usage} -body {
    uscurve::sta::leakage_compare -corner tt_025C_1v80
} -returnCodes error -result "uscurve::sta::leakage_compare: -corner and -liberty are required\nusage: uscurve::sta::leakage_compare -corner corner -liberty file \[-cells cells\] \[-netlist extracted|schematic\]"

# --- the kit's shipped values: a reported figure ----------------------------------------
test leak-kit-1 {nor2_1 at tt_025C_1v80: ours, the kit's value and their ratio for every state (reported, not a gate)} -body {
    set rows [uscurve::sta::leakage_kit -corner tt_025C_1v80 -liberty $lib(tt_025C_1v80) -cells nor2_1]
    foreach r $rows {
        puts [format "  kit %-24s %-18s ours %-11.5g kit %-11.5g ours/kit %.4g" [dict get $r cell] [dict get $r state] \
                  [dict get $r ours] [dict get $r kit] [dict get $r ratio]]
    }
    list [lmap r $rows {dict get $r state}] [llength [lmap r $rows { if {![string is double -strict [dict get $r ratio]] || [dict get $r ratio] <= 0} continue; set r }]]
} -result {{!A&!B !A&B A&!B A&B cell_leakage_power} 5}

test leak-kit-2 {a corner that ships no Liberty has no kit comparison} -body {
    uscurve::sta::leakage_kit -corner tt_025C_0v60 -liberty $lib(tt_025C_0v60)
} -returnCodes error -result {uscurve::sta::leakage_kit: corner tt_025C_0v60 ships no Liberty}

cleanupTests
