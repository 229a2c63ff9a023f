# Planted faults (spec faults: ccs_sign_flip, receiver_cap_swap, transistor_l_double): each
# is caught by a value outside its tolerance on the arc it was planted on, never by a
# crash or a simulator error; each has an unfaulted control that passes.
source [file join [file dirname [info script]] common.tcl]

set corner tt_025C_1v80
set inv sky130_fd_sc_hd__inv_2
set dir [uscurve::build_dir tests faults]
set good [uscurve::sta::ccs::lib_file $corner]
set rel [dict get $::spec gates ccs_charge_rel]

proc fails_of {checks} { uscurve::sta::ccs::failing $checks }
proc pick {checks args} {
    lmap c $checks {
        set ok 1
        foreach {k v} $args { if {[dict get $c $k] ne $v} { set ok 0 } }
        if {!$ok} continue
        set c
    }
}

# --- (1) one output_current vector negated --------------------------------------------
# inv_2 A->Y output_current_rise at the input transition and total load of ccs_ceff point
# k=2 (grid values), so ccs_ceff at that point reads it; its position (row-major over our
# grid) is looked up in our Liberty.
proc vector_index {lib cell slew load} {
    set c [uscurve::liberty::cell [uscurve::liberty::parse_file $lib] $cell]
    set t [lindex [uscurve::liberty::children [uscurve::liberty::find $c pin Y] timing] 0]
    set d [uscurve::liberty::table [uscurve::liberty::find $t cell_rise]]
    set r [lsearch -exact -real [dict get $d index_1] $slew]
    set k [lsearch -exact -real [dict get $d index_2] $load]
    if {$r < 0 || $k < 0} { error "no grid point $slew x $load in $lib" }
    return [expr {$r * [llength [dict get $d index_2]] + $k}]
}
set k2 [lindex [dict get [lindex [uscurve::sta::ccs::ceff_points $inv $corner] 0] points] 2]
set k2slew [format %.10f [dict get $k2 slew]]
set k2load [format %.10f [dict get $k2 ctot]]
set flipped [vector_index $good $inv $k2slew $k2load]
set flip [uscurve::sta::ccs::plant_sign_flip $good [file join $dir ccs_sign_flip.lib] $inv A rise $flipped]

test fault-ccs-sign-control {unfaulted: every inv_2 vector carries C_load*dV within ccs_charge_rel, right sign} -body {
    set a [pick [uscurve::sta::ccs::charge_checks $good] cell $inv]
    list [expr {[llength $a] >= 2 * 49}] [llength [fails_of $a]]
} -result {1 0}

test fault-ccs-sign-1 {a negated output_current vector fails the charge and sign check on that vector only} -body {
    set f [fails_of [uscurve::sta::ccs::charge_checks $flip]]
    set c [lindex $f 0]
    list [llength $f] [dict get $c cell] [dict get $c arc] [dict get $c edge] [dict get $c vector] \
        [dict get $c slew] [dict get $c load] [dict get $c sign_ok] \
        [expr {abs([dict get $c err_rel] + 2.0) < 2 * $rel}]
} -result [list 1 $inv A->Y rise $flipped $k2slew $k2load 0 1]

test fault-ccs-sign-2 {the negated vector moves OpenSTA ccs_ceff off the direct reference at the point that uses it (k=2, rise) only} -body {
    set b [uscurve::sta::ccs::ceff_checks $corner -cells inv_2 -lib $flip -tag fault_sign_flip]
    set f [fails_of [pick $b quantity delay_drv]]
    set c [lindex $f 0]
    list [llength $f] [dict get $c arc] [dict get $c edge] [dict get $c k] [expr {abs([dict get $c err_rel]) > 0.5}]
} -result {1 A->Y rise 2 1}

# --- (2) receiver_capacitance1/2_rise swapped on inv_2 pin A ---------------------------
set swap [uscurve::sta::ccs::plant_rc_swap $good [file join $dir receiver_cap_swap.lib] $inv A rise]

test fault-rc-swap-control {unfaulted: inv_2 pin A capacitances all within ccs_charge_rel of the charge integration} -body {
    set a [uscurve::sta::ccs::cap_checks $corner -cells inv_2]
    list [expr {[llength [pick $a attr receiver_capacitance1_rise where pin]] > 0}] [llength [fails_of $a]]
} -result {1 0}

test fault-rc-swap-1 {swapped rc1/rc2_rise on inv_2 A fail at the pin-level points where they differ beyond tolerance} -body {
    set all [uscurve::sta::ccs::cap_checks $corner -cells inv_2 -lib $swap]
    set f [fails_of $all]
    # every failure is a pin-level rise receiver capacitance of pin A; none elsewhere
    set where [lsort -unique [lmap c $f {list [dict get $c pin] [dict get $c where] [dict get $c attr]}]]
    # at index_1[3] (0.1224740 ns) rc1 and rc2 differ by ~27 %: the swapped rc1 is the true rc2
    set c [lindex [pick $f attr receiver_capacitance1_rise i 3] 0]
    set ok [expr {[dict size $c] > 0}]
    list $where [expr {$ok && abs([dict get $c err_rel]) > 0.2}] \
        [expr {$ok && [within [dict get $c got] [dict get [lindex [pick $all attr receiver_capacitance2_rise i 3 where pin] 0] ref] $rel]}]
} -result {{{A pin receiver_capacitance1_rise} {A pin receiver_capacitance2_rise}} 1 1}

# --- (3) one transistor's length doubled in the extracted inv_2 -------------------------
# X1 is an nfet finger: the pull-down weakens, so A->Y fall (output falling) is slow.
set bad_net [file join $dir ${inv}_X1_l2.spice]
uscurve::extract::plant_length_double [uscurve::extract::netlist_for $inv] $bad_net -device X1
set bad_lib [uscurve::sta::ccs::lib_from_netlist $bad_net $inv $corner [file join $dir transistor_l_double.lib]]

test fault-ldouble-control {unfaulted: our Liberty's ccs_ceff delays on inv_2 match the direct ngspice run} -body {
    set b [pick [uscurve::sta::ccs::ceff_checks $corner -cells inv_2 -tag fault_control] quantity delay_drv]
    list [llength $b] [llength [fails_of $b]]
} -result {10 0}

test fault-ldouble-1 {doubled nfet length: ccs_ceff on the faulted Liberty misses the direct reference on A->Y fall} -body {
    set b [uscurve::sta::ccs::ceff_checks $corner -cells inv_2 -lib $bad_lib -tag fault_ldouble]
    set d [pick $b quantity delay_drv]
    set f [fails_of $d]
    set edges [lsort -unique [lmap c $f {dict get $c edge}]]
    set w [uscurve::report::worst [pick $d edge fall]]
    list [lsort -unique [lmap c $f {dict get $c arc}]] $edges [llength [pick $f edge fall]] \
        [expr {[dict get $w err_rel] > 0.10}]
} -result {A->Y fall 5 1}

cleanupTests
