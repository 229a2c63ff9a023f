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
# k=2 (grid values, on the CCS grid), so ccs_ceff at that point reads it; its position
# among the vectors is looked up in our Liberty by its index values.
proc vector_index {lib cell slew load} {
    set c [uscurve::liberty::cell [uscurve::liberty::parse_file $lib] $cell]
    set t [lindex [uscurve::liberty::children [uscurve::liberty::find $c pin Y] timing] 0]
    set k 0
    foreach v [uscurve::liberty::children [uscurve::liberty::find $t output_current_rise] vector] {
        set d [uscurve::liberty::table $v]
        if {[lindex [dict get $d index_1] 0] == $slew && [lindex [dict get $d index_2] 0] == $load} { return $k }
        incr k
    }
    error "no vector at $slew x $load in $lib"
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
    uscurve::report::record_fault ccs_sign_flip [expr {[llength $f] == 1 && [dict get $c vector] == $flipped && ![dict get $c sign_ok]}] \
        arc "$inv [dict get $c arc] [dict get $c edge] vector [dict get $c vector]" corner $corner \
        measured [dict get $c err_rel] bound $rel gate ccs_charge_rel command "uscurve::sta::ccs::charge_checks (inv_2 A->Y output_current_rise vector $flipped negated)"
    list [llength $f] [dict get $c cell] [dict get $c arc] [dict get $c edge] [dict get $c vector] \
        [expr {[dict get $c slew] == $k2slew}] [expr {[dict get $c load] == $k2load}] [dict get $c sign_ok] \
        [expr {abs([dict get $c err_rel] + 2.0) < 2 * $rel}]
} -result [list 1 $inv A->Y rise $flipped 1 1 0 1]

# The ccs_ceff points whose input transition and total load lie in a cell of the CCS grid
# that has the flipped vector at a corner: OpenSTA interpolates between the vectors at
# that cell's corners, so these, and only these, read the flipped one.
proc reading_points {cell slew load} {
    lassign [uscurve::char::ccs_grid $cell $::corner] c1 c2
    set r [lsearch -exact -real $c1 $slew]
    set j [lsearch -exact -real $c2 $load]
    set out {}
    foreach pt [dict get [lindex [uscurve::sta::ccs::ceff_points $cell $::corner] 0] points] {
        set s [dict get $pt slew]; set l [dict get $pt ctot]
        if {$s >= [lindex $c1 [expr {max($r - 1, 0)}]] && $s <= [lindex $c1 [expr {min($r + 1, [llength $c1] - 1)}]]
            && $l >= [lindex $c2 [expr {max($j - 1, 0)}]] && $l <= [lindex $c2 [expr {min($j + 1, [llength $c2] - 1)}]]} {
            lappend out [dict get $pt k]
        }
    }
    return $out
}

test fault-ccs-sign-2 {the negated vector moves OpenSTA ccs_ceff off the direct reference at k=2, the point on it, and nowhere but the points that interpolate with it (rise only)} -body {
    set b [uscurve::sta::ccs::ceff_checks $corner -cells inv_2 -lib $flip -tag fault_sign_flip]
    set f [fails_of [pick $b quantity delay_drv]]
    set ks [lsort -integer [lmap c $f {dict get $c k}]]
    set reading [reading_points $inv $k2slew $k2load]
    puts "    flipped vector read by points $reading; failing: [lmap c $f {list [dict get $c k] [dict get $c err_rel]}]"
    # on the vector itself the delay is far off (a falling waveform for a rising one)
    list [lsort -unique [lmap c $f {list [dict get $c arc] [dict get $c edge]}]] \
        [llength [lmap c $f {expr {[dict get $c k] == 2 && abs([dict get $c err_rel]) > 0.5 ? $c : [continue]}}]] \
        [llength [lmap k $ks {expr {$k in $reading ? [continue] : $k}}]]
} -result {{{A->Y rise}} 1 0}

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
    uscurve::report::record_fault receiver_cap_swap [expr {$ok && [llength $where] == 2 && abs([dict get $c err_rel]) > $rel}] \
        arc "$inv A receiver_capacitance1_rise (pin, index_1\[3\])" corner $corner \
        measured [expr {$ok ? [dict get $c err_rel] : "none"}] bound $rel gate ccs_charge_rel \
        command "uscurve::sta::ccs::cap_checks $corner -cells inv_2 (receiver_capacitance1/2_rise of A swapped)"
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
    uscurve::report::record_fault transistor_l_double \
        [expr {[lsort -unique [lmap c $f {dict get $c arc}]] eq "A->Y" && $edges eq "fall" && [dict get $w err_rel] > 0.10}] \
        arc "$inv A->Y fall (ccs_ceff driver delay)" corner $corner measured [dict get $w err_rel] \
        bound [dict get $::spec gates direct_worst rel] gate direct_worst \
        command "uscurve::sta::ccs::ceff_checks $corner -cells inv_2 (extracted X1 at double length)"
    list [lsort -unique [lmap c $f {dict get $c arc}]] $edges [llength [pick $f edge fall]] \
        [expr {[dict get $w err_rel] > 0.10}]
} -result {A->Y fall 5 1}

cleanupTests
