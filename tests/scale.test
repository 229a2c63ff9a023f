# bin/uscurve scale: a library at another supply without a transient (char/scale.tcl).
#   scale-law-*     the law's parameters against independent decks (sta/scale_ref.tcl and the
#                   leakage reference): drive currents, quasi-static capacitances, state
#                   leakage, at three supplies
#   scale-entry-*   every entry kind of a scaled library is the source's times the factor the
#                   independent references give for its edge, state or pin
#   scale-gate-*    the scaled library passes the CCS charge gate at its new supply; OpenSTA
#                   reads it with no warning
#   scale-fault-*   scale_ratio_inverted (spec faults): the law's supplies swapped, caught by
#                   the charge gate and against the fresh library at that supply
#   scale-cli-*     usage, -help, the warning where the study measured misses, the errors
# The source is the committed 0.80 V sample; the target a supply the suite characterises
# afresh (tests/common.tcl ::fresh_new), where the scaling study found the law within the
# direct-run bound on the median (reports/scaling.md).
source [file join [file dirname [info script]] common.tcl]
package require uscurve::scale
package require uscurve::sta
package require uscurve::scaling

set from tt_025C_0v80
set to $::fresh_new
set vf [dict get [uscurve::corner $from] voltage]
set vt [dict get [uscurve::corner $to] voltage]
set src [file join [uscurve::root] samples uscurve_[uscurve::spec library]__$from.lib]
set dir [uscurve::build_dir tests scale]
set scaled [uscurve::scale::scale -from $src -to $to -o [file join $dir scaled_$to.lib]]
set S [uscurve::liberty::parse_file $src]
set T [uscurve::liberty::parse_file $scaled]
set nor sky130_fd_sc_hd__nor2_1
set inv sky130_fd_sc_hd__inv_2
set rel_law 0.02

# --- the law against independent decks ------------------------------------------------
foreach corner [list $from $to tt_025C_0v40] {
    set v [dict get [uscurve::corner $corner] voltage]
    test scale-law-ion-$corner "the law's drive current of every nor2_1 state at $corner within $rel_law of an independent op" -body {
        set law [uscurve::scale::law $nor $from]
        lmap b {00 01 10 11} {
            set r [uscurve::sta::ion_ref $nor $b $corner]
            expr {[within [uscurve::scale::swept $law on $b $v] $r $rel_law] ? "ok" : "$b [uscurve::scale::swept $law on $b $v] against $r"}
        }
    } -result {ok ok ok ok}
    test scale-law-cap-$corner "the law's quasi-static capacitance of nor2_1 A and B at $corner within $rel_law of a slow ramp's charge" -body {
        set law [uscurve::scale::law $nor $from]
        lmap p {A B} {
            set r [uscurve::sta::cap_ref $nor $p $corner]
            expr {[within [uscurve::scale::c_eff $law $p $v] $r $rel_law] ? "ok" : "$p [uscurve::scale::c_eff $law $p $v] against $r"}
        }
    } -result {ok ok}
}

test scale-law-leak "the law's leakage factor of every nor2_1 state, $from to $to, within leakage_rel of the leakage reference decks' ratio" -body {
    set law [uscurve::scale::law $nor $from]
    set rf [uscurve::sta::leakage_reference $nor $from [lindex [uscurve::spice::run_jobs [list [uscurve::sta::leakage_job $nor $from]]] 0]]
    set rt [uscurve::sta::leakage_reference $nor $to [lindex [uscurve::spice::run_jobs [list [uscurve::sta::leakage_job $nor $to]]] 0]]
    set out {}
    dict for {w m} $rt {
        set bits [uscurve::scale::StateBits [uscurve::char::cell_info $nor] $w $nor]
        set ref [expr {[dict get $m power] / [dict get $rf $w power]}]
        set got [uscurve::scale::k_leak $law $bits $vf $vt]
        lappend out [expr {[within $got $ref [uscurve::spec gates leakage_rel]] ? "ok" : "$w $got against $ref"}]
    }
    set out
} -result {ok ok ok ok}

test scale-law-control "the factors tell the edges, states and supplies apart: from 1.80 V rise and fall differ by more than 2x at $to, the two leakage states of inv_2 by more than 20 %, and $from to $to is a factor above 2" -body {
    set law [uscurve::scale::law $inv $from]
    list [expr {[uscurve::scale::k_time $law 0 1.80 $vt] / [uscurve::scale::k_time $law 1 1.80 $vt] > 2}] \
         [expr {abs([uscurve::scale::k_leak $law 0 1.80 $vt] / [uscurve::scale::k_leak $law 1 1.80 $vt] - 1) > 0.2}] \
         [expr {[uscurve::scale::k_time $law 1 $vf $vt] > 2}]
} -result {1 1 1}

# --- every entry kind of the scaled library ---------------------------------------------
# The factors from the independent references: inv_2's fall ends in A=1 (pull-down), its
# rise in A=0; its pin A's capacitance; its states' leakage.
proc ref_factors {} {
    global inv from to vf vt
    set k {}
    foreach b {0 1} {
        dict set k time$b [expr {($vt / [uscurve::sta::ion_ref $inv $b $to]) / ($vf / [uscurve::sta::ion_ref $inv $b $from])}]
    }
    dict set k cap [expr {[uscurve::sta::cap_ref $inv A $to] / [uscurve::sta::cap_ref $inv A $from]}]
    return $k
}
set K [ref_factors]
proc first_group {lib cell} {
    set c [uscurve::liberty::cell $lib $cell]
    set y [uscurve::liberty::find $c pin Y]
    return [list $c [uscurve::liberty::find $c pin A] [lindex [uscurve::liberty::children $y timing] 0]]
}
proc values_of {g type} { concat {*}[dict get [uscurve::liberty::table [uscurve::liberty::find $g $type]] values] }
proc ratios {a b} { lmap x $a y $b { expr {$y == 0 ? 1.0 : $x / $y} } }
proc all_within {xs ref rel} { expr {[llength [lmap x $xs { expr {[within $x $ref $rel] ? [continue] : $x} }]] == 0} }

test scale-entry-delay "inv_2: at the smallest input transition cell_fall and fall_transition are the source's times the pull-down's factor, cell_rise and rise_transition the pull-up's (independent ops, within $rel_law); what larger transitions add scales by the library's factor" -body {
    lassign [first_group $S $inv] - - gs
    lassign [first_group $T $inv] - - gt
    set out {}
    foreach e {cell_fall fall_transition cell_rise rise_transition} b {1 1 0 0} {
        set ts [uscurve::liberty::table [uscurve::liberty::find $gs $e]]
        set tt [uscurve::liberty::table [uscurve::liberty::find $gt $e]]
        set klib [expr {[lindex [dict get $tt index_1] 0] / [lindex [dict get $ts index_1] 0]}]
        lappend out [all_within [ratios [lindex [dict get $tt values] 0] [lindex [dict get $ts values] 0]] [dict get $K time$b] $rel_law]
        # increments over the first row, row by row
        set inc {}
        foreach rs [lrange [dict get $ts values] 1 end] rt [lrange [dict get $tt values] 1 end] {
            foreach a $rs a0 [lindex [dict get $ts values] 0] c $rt c0 [lindex [dict get $tt values] 0] {
                # increments the written digits resolve (ten decimals)
                if {abs($a - $a0) > 1e-3 * abs($a0)} { lappend inc [expr {($c - $c0) / ($a - $a0)}] }
            }
        }
        lappend out [expr {[llength $inc] > 10 && [all_within $inc $klib 1e-4]}]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

test scale-entry-grid "inv_2: the loads stay, the input transitions scale by one library factor between the two edges' factors" -body {
    lassign [first_group $S $inv] - - gs
    lassign [first_group $T $inv] - - gt
    set ts [uscurve::liberty::table [uscurve::liberty::find $gs cell_fall]]
    set tt [uscurve::liberty::table [uscurve::liberty::find $gt cell_fall]]
    set r [ratios [dict get $tt index_1] [dict get $ts index_1]]
    set k [lindex $r 0]
    list [expr {[dict get $tt index_2] eq [dict get $ts index_2]}] [all_within $r $k 1e-6] \
         [expr {$k > min([dict get $K time0], [dict get $K time1]) && $k < max([dict get $K time0], [dict get $K time1])}]
} -result {1 1 1}

test scale-entry-caps "inv_2 A: capacitance, rise/fall_capacitance and every receiver capacitance are the source's times the quasi-static ratio (within $rel_law)" -body {
    lassign [first_group $S $inv] - ps gs
    lassign [first_group $T $inv] - pt gt
    set r {}
    foreach a {capacitance rise_capacitance fall_capacitance} { lappend r [expr {[uscurve::liberty::value $pt $a] / [uscurve::liberty::value $ps $a]}] }
    foreach t [lindex [uscurve::liberty::find $pt receiver_capacitance] 3] u [lindex [uscurve::liberty::find $ps receiver_capacitance] 3] {
        lappend r {*}[ratios [concat {*}[dict get [uscurve::liberty::table $t] values]] [concat {*}[dict get [uscurve::liberty::table $u] values]]]
    }
    all_within $r [dict get $K cap] $rel_law
} -result 1

test scale-entry-vectors "inv_2: each CCS vector keeps its shape, its times take its edge's factor and its charge the supply ratio" -body {
    lassign [first_group $S $inv] - - gs
    lassign [first_group $T $inv] - - gt
    set out {}
    foreach e {rise fall} b {0 1} {
        set vs [uscurve::liberty::children [uscurve::liberty::find $gs output_current_$e] vector]
        set vt_ [uscurve::liberty::children [uscurve::liberty::find $gt output_current_$e] vector]
        set v0 [uscurve::liberty::table [lindex $vs 0]]
        set v1 [uscurve::liberty::table [lindex $vt_ 0]]
        set tr [ratios [lrange [dict get $v1 index_3] 1 end] [lrange [dict get $v0 index_3] 1 end]]
        set q0 [uscurve::sta::ccs::trapz [dict get $v0 index_3] [lindex [dict get $v0 values] 0]]
        set q1 [uscurve::sta::ccs::trapz [dict get $v1 index_3] [lindex [dict get $v1 values] 0]]
        lappend out [expr {[llength $vs] > 1 && [llength $vs] == [llength $vt_]}] [all_within $tr [dict get $K time$b] $rel_law] \
            [within [expr {$q1 / $q0}] [expr {$vt / $vf}] 1e-3]
    }
    set out
} -result {1 1 1 1 1 1}

test scale-entry-leakage "every cell's leakage_power states take their own state's factor; cell_leakage_power is their mean" -body {
    set bad {}
    foreach cs [uscurve::liberty::cells $S] {
        set cell [uscurve::liberty::name $cs]
        set ct [uscurve::liberty::cell $T $cell]
        set law [uscurve::scale::law $cell $from]
        set vals {}
        foreach gs [uscurve::liberty::children $cs leakage_power] gt [uscurve::liberty::children $ct leakage_power] {
            set w [uscurve::liberty::value $gs when]
            set k [uscurve::scale::k_leak $law [uscurve::scale::StateBits [uscurve::char::cell_info $cell] $w $cell] $vf $vt]
            set v [uscurve::liberty::value $gt value]
            lappend vals $v
            if {![within $v [expr {[uscurve::liberty::value $gs value] * $k}] 1e-5]} { lappend bad "$cell $w" }
        }
        if {![within [uscurve::liberty::value $ct cell_leakage_power] [expr {[tcl::mathop::+ {*}$vals] / [llength $vals]}] 1e-5]} { lappend bad "$cell mean" }
    }
    set bad
} -result {}

test scale-entry-header "the header is the target's: library name, default and nom_voltage, operating_conditions, the power rails' voltage_map" -body {
    list [uscurve::liberty::name $T] [uscurve::liberty::value $T default_operating_conditions] \
         [expr {[uscurve::liberty::value $T nom_voltage] == $vt}] \
         [uscurve::liberty::name [uscurve::liberty::find $T operating_conditions]] \
         [lmap m [uscurve::liberty::children $T voltage_map] { expr {[lindex $m 2 1] == $vt || [lindex $m 2 1] == 0} }]
} -result [list uscurve_sky130_fd_sc_hd__$to $to 1 $to {1 1 1 1 1 1}]

# --- gates on the scaled library ------------------------------------------------------------
set charge [uscurve::sta::ccs::charge_checks $scaled]
test scale-gate-charge "every output_current vector of the scaled library carries C_load x $vt V within ccs_charge_rel" -body {
    list [expr {[llength $charge] > 1000}] [llength [uscurve::sta::ccs::failing $charge]]
} -result {1 0}

test scale-gate-reader "OpenSTA reads the scaled library with no warning" -body {
    dict get [uscurve::liberty::check_sta $scaled] ok
} -result 1

# --- the fault: the supply ratio inverted ---------------------------------------------------
set inverted [file join $dir inverted_$to.lib]
uscurve::liberty::write_file [uscurve::scale::tree $S $from $to -law_supplies [list $vt $vf] -file $src] $inverted
set icharge [uscurve::sta::ccs::charge_checks $inverted]
set fresh [uscurve::sta::liberty_file $to extracted]
# the drive term (each table's row at its smallest input transition, load by load): the
# inverted library's input transitions do not overlap the fresh ones at all
set good [uscurve::scaling::drive_compare $scaled $fresh]
set bad [uscurve::scaling::drive_compare $inverted $fresh]
proc med {pts} { dict get [uscurve::scaling::stats $pts] median }
test scale-fault-inverted-charge "scale_ratio_inverted: the charge gate fails on every vector by its value (its charge (V_from / V_to)^2 too large: +78 %), the good law on none" -body {
    set f [uscurve::sta::ccs::failing $icharge]
    set r [lsort -real [lmap c $f { expr {abs([dict get $c err_rel])} }]]
    list [expr {[llength $f] == [llength $icharge]}] [expr {[lindex $r 0] > 0.5}] [llength [uscurve::sta::ccs::failing $charge]]
} -result {1 1 0}

test scale-fault-inverted-fresh "scale_ratio_inverted: against the fresh library at $to the median delay at the smallest input transition is off by more than a factor 2 on both edges; the good law's is within it" -body {
    set out {}
    foreach c {cell_rise cell_fall} {
        set mg [med [dict get $good $c]]
        set mb [med [dict get $bad $c]]
        # within a factor 2: the ratio scaled/fresh in [1/2, 2]
        lappend out [expr {1 + $mg >= 0.5 && 1 + $mg <= 2.0}] [expr {1 + $mb < 0.5 || 1 + $mb > 2.0}]
    }
    set out
} -result {1 1 1 1}
uscurve::report::record_fault scale_ratio_inverted \
    [expr {[llength [uscurve::sta::ccs::failing $icharge]] == [llength $icharge] && [llength $icharge] > 0
           && (1 + [med [dict get $bad cell_fall]] < 0.5 || 1 + [med [dict get $bad cell_fall]] > 2.0)}] \
    arc "every timing group ($from -> $to)" gate ccs_charge_rel bound [uscurve::spec gates ccs_charge_rel] \
    measured [format "charge worst %+.3g; cell_fall median %+.3g against fresh" \
        [lindex [lsort -real [lmap c $icharge { dict get $c err_rel }]] 0] [med [dict get $bad cell_fall]]] \
    command "uscurve::scale::tree LIB $from $to -law_supplies {$vt $vf}"

# --- the study's misses, which scale warns with, are what the committed samples give -----------
test scale-study-reproduced "the scaling study of $from -> $to made again from the committed samples gives the committed misses (classes, points beyond, medians)" -body {
    set st [uscurve::scaling::study -pairs [list [list $from $to]]]
    set got [dict get [uscurve::scaling::misses $st] [list $from $to]]
    set want [dict get [source $::uscurve::scale::misses_file] [list $from $to]]
    set bad {}
    foreach g $got w $want {
        if {$g eq "" || $w eq "" || [dict get $g class] ne [dict get $w class] || [dict get $g beyond] != [dict get $w beyond]
            || abs([dict get $g median] - [dict get $w median]) > 1e-9} { lappend bad [list $g $w] }
    }
    list [expr {[llength $want] > 0}] $bad
} -result {1 {}}

# --- command line ---------------------------------------------------------------------------
set ::bin [file join [uscurve::root] bin uscurve]
proc run3 {args} {
    set errf [file join $::dir stderr.[pid].txt]
    set rc [catch {exec $::bin {*}$args 2>$errf} out opts]
    set status [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    set err [uscurve::read_file $errf]
    file delete $errf
    return [list $status $out $err]
}
proc one_line {err} { expr {[string index $err end] eq "\n" && [llength [split [string range $err 0 end-1] \n]] == 1} }

test scale-cli-help "scale -help prints its usage naming every flag, exit 0" -body {
    lassign [run3 scale -help] status out err
    list $status [regexp {usage: .*scale -from file -to corner -o out} $out] $err
} -result {0 1 {}}

test scale-cli-warn-unstudied "scaling between supplies the study did not pair warns with the misses it measured into the same corner, naming that pair" -body {
    set o [file join $dir cli_unstudied.lib]
    lassign [run3 scale -from $src -to tt_025C_0v40 -o $o] status out err
    list $status [file exists $o] [regexp -all {warning:} $err] \
        [regexp {warning: the law was measured beyond the direct-run bound into tt_025C_0v40 from tt_025C_\d+v\d+ \(not from tt_025C_0v80\): .*cell_fall worst [-+]} $err]
} -result {0 1 1 1}

test scale-cli-warn-count "scale warns once per class the study found beyond the bound for the pair, no more" -body {
    set o [file join $dir cli_quiet.lib]
    set m [source $::uscurve::scale::misses_file]
    lassign [run3 scale -from $src -to $to -o $o] status out err
    list $status [llength [dict get $m [list $from $to]]] [regexp -all {warning:} $err]
} -result [list 0 [llength [dict get [source $::uscurve::scale::misses_file] [list tt_025C_0v80 $::fresh_new]]] [llength [dict get [source $::uscurve::scale::misses_file] [list tt_025C_0v80 $::fresh_new]]]]

test scale-cli-run "bin/uscurve scale writes the library and names it on stdout" -body {
    set o [file join $dir cli_$to.lib]
    file delete $o
    lassign [run3 scale -from $src -to $to -o $o] status out err
    list $status [expr {$out eq $o}] [file exists $o] [uscurve::liberty::equal [uscurve::liberty::parse_file $o] $T]
} -result {0 1 1 1}

test scale-cli-warn "scaling to a supply where the study measured the law beyond the bound warns on stderr by how much, and still writes" -body {
    set o [file join $dir cli_warn.lib]
    lassign [run3 scale -from [file join [uscurve::root] samples uscurve_[uscurve::spec library]__tt_025C_1v80.lib] -to tt_025C_0v40 -o $o] status out err
    list $status [file exists $o] [regexp {warning: tt_025C_1v80 -> tt_025C_0v40: cell_fall worst [-+][0-9.]+(%|x), median [-+][0-9.]+%, [0-9]+ of [0-9]+ points beyond the bound} $err]
} -result {0 1 1}

test scale-cli-errors "errors are one line, exit 2: a missing flag, an unknown corner, another temperature, a library at no kit corner" -body {
    set o [file join $dir cli_err.lib]
    file delete $o
    regsub {default_operating_conditions : "[^"]*"} [uscurve::read_file $src] {default_operating_conditions : "typical"} text
    set nocorner [uscurve::write_file [file join $dir nocorner.lib] $text]
    set out {}
    foreach {args pat} [list \
        [list -from $src -to $to] {scale: -o is required; usage: uscurve scale -from file -to corner -o out} \
        [list -from $src -to xx_025C_0v45 -o $o] {unknown corner*} \
        [list -from $src -to tt_125C_1v80 -o $o] {*differ in temperature*scale changes the supply only*} \
        [list -from $nocorner -to $to -o $o] {*nocorner.lib: its default_operating_conditions 'typical' is not a corner of kit sky130A*}] {
        lassign [run3 scale {*}$args] status - err
        lappend out [list $status [one_line $err] [string match *$pat* $err]]
    }
    list $out [file exists $o]
} -result {{{2 1 1} {2 1 1} {2 1 1} {2 1 1}} 0}

cleanupTests
