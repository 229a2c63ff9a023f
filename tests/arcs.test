# The one arc model (char/arcs.tcl): the arcs of every library cell from its function, the
# conditional and default timing groups and the state leakage our Liberty carries, on the
# fixed sample characterised afresh (tests/common.tcl).
source [file join [file dirname [info script]] common.tcl]
package require uscurve::sta

set lib [uscurve::spec library]
set corners $::fresh_corners
puts [uscurve::char::characterize -cells $::ci_cells -corners $corners]
foreach corner $corners {
    set libfile($corner) [uscurve::sta::liberty_file $corner]
    set tree($corner) [uscurve::liberty::parse_file $libfile($corner)]
}
proc short {c} { string map [list ${::lib}__ {}] $c }
# timing groups of a cell's output pin in our Liberty: {related_pin when sense group}
proc groups {corner cell} {
    set c [uscurve::liberty::cell $::tree($corner) $cell]
    set out {}
    foreach p [uscurve::liberty::children $c pin] {
        foreach t [uscurve::liberty::children $p timing] {
            lappend out [list [uscurve::liberty::value $t related_pin] [uscurve::sta::when_of $t] \
                             [uscurve::liberty::value $t timing_sense] $t]
        }
    }
    return $out
}
proc values {t entry} { dict get [uscurve::liberty::table [uscurve::liberty::find $t $entry]] values }

# --- the arcs of every library cell --------------------------------------------------
test arcs-count {states per pin, default groups and leakage states of the nine cells} -body {
    lmap c [uscurve::char::full_names [uscurve::spec cells usable]] {
        set i [uscurve::char::cell_info $c]
        list [short $c] [llength [dict get $i arcs]] [llength [dict get $i defaults]] [llength [dict get $i leakage]]
    }
} -result {{inv_2 1 0 2} {clkinv_8 1 0 2} {nand2_1 2 0 4} {nor2_1 2 0 4} {a22oi_1 12 4 16} {o21ai_2 5 1 8} {mux2i_1 6 4 8} {xnor2_1 4 4 4} {buf_2 1 0 2}}

test arcs-xnor2 {xnor2_1: A and B positive unate in one state, negative in the other, each with its when and sdf_cond} -body {
    lmap a [dict get [uscurve::char::cell_info ${lib}__xnor2_1] arcs] {
        list [dict get $a id] [dict get $a sense] [dict get $a when] [dict get $a sdf_cond]
    }
} -result {{A|!B negative_unate !B {B == 1'b0}} {A|B positive_unate B {B == 1'b1}} {B|!A negative_unate !A {A == 1'b0}} {B|A positive_unate A {A == 1'b1}}}

test arcs-mux2i {mux2i_1: S is negative unate with A0 low and A1 high, positive with A0 high and A1 low; A0 and A1 in two states each} -body {
    lmap a [dict get [uscurve::char::cell_info ${lib}__mux2i_1] arcs] { list [dict get $a id] [dict get $a sense] }
} -result {{A0|!A1&!S negative_unate} {A0|A1&!S negative_unate} {A1|!A0&S negative_unate} {A1|A0&S negative_unate} {S|!A0&A1 negative_unate} {S|A0&!A1 positive_unate}}

test arcs-single-state {a pin with one sensitising state has one arc without when (nand2_1, o21ai_2 A1)} -body {
    list [lmap a [dict get [uscurve::char::cell_info ${lib}__nand2_1] arcs] { list [dict get $a id] [dict get $a side] [dict get $a when] }] \
         [lmap a [dict get [uscurve::char::cell_info ${lib}__o21ai_2] arcs] { list [dict get $a id] [dict get $a side] }]
} -result {{{A {B 1} {}} {B {A 1} {}}} {{A1 {A2 0 B1 1}} {A2 {A1 0 B1 1}} {B1|!A1&A2 {A1 0 A2 1}} {B1|A1&!A2 {A1 1 A2 0}} {B1|A1&A2 {A1 1 A2 1}}}}

test arcs-from-function {every arc's state makes the output depend on its pin with its sense, and no other state does (all nine cells)} -body {
    set bad {}
    foreach c [uscurve::char::full_names [uscurve::spec cells usable]] {
        set i [uscurve::char::cell_info $c]
        set f [dict get $i function]
        foreach p [dict get $i inputs] {
            set others [lsearch -all -inline -exact -not [dict get $i inputs] $p]
            foreach a [uscurve::char::arcs::assignments $others] {
                set f0 [uscurve::char::eval_function $f [dict merge $a [list $p 0]]]
                set f1 [uscurve::char::eval_function $f [dict merge $a [list $p 1]]]
                set arc [lmap x [dict get $i arcs] { if {[dict get $x pin] ne $p || [dict get $x side] ne $a} continue; set x }]
                if {$f0 == $f1 && [llength $arc]} { lappend bad "$c $p $a: an arc where $p does not count" }
                if {$f0 != $f1} {
                    set want [expr {$f1 > $f0 ? "positive_unate" : "negative_unate"}]
                    if {[llength $arc] != 1 || [dict get [lindex $arc 0] sense] ne $want} { lappend bad "$c $p $a" }
                }
            }
        }
    }
    set bad
} -result {}

test arcs-registry {every arc kind names a deck, a measurement, a Liberty writer and a reference that exist; an unknown kind is an error} -body {
    set missing {}
    foreach k [uscurve::char::arcs::kinds] {
        foreach role {deck measure liberty reference} {
            set p [uscurve::char::arcs::of $k $role]
            if {[info commands $p] eq ""} { lappend missing $k/$role/$p }
        }
    }
    list [uscurve::char::arcs::kinds] $missing [catch {uscurve::char::arcs::of sequential deck} e opts] [dict get $opts -errorcode]
} -result {{combinational leakage} {} 1 {USCURVE ARC 1}}

# --- the Liberty: conditional and default groups --------------------------------------
foreach corner $corners {
    test arcs-groups-$corner "$corner: one group per state with when/sdf_cond, one default per (pin, sense) where a pin has several states" -body {
        lmap c [list ${lib}__xnor2_1 ${lib}__o21ai_2 ${lib}__nand2_1] {
            lmap g [groups $corner $c] { lrange $g 0 2 }
        }
    } -result {{{A !B negative_unate} {A B positive_unate} {B !A negative_unate} {B A positive_unate} {A {} negative_unate} {A {} positive_unate} {B {} negative_unate} {B {} positive_unate}} {{A1 {} negative_unate} {A2 {} negative_unate} {B1 !A1&A2 negative_unate} {B1 A1&!A2 negative_unate} {B1 A1&A2 negative_unate} {B1 {} negative_unate}} {{A {} negative_unate} {B {} negative_unate}}}

    test arcs-default-rule-$corner "$corner: o21ai_2 B1's default group is, at every table point and edge, its state of largest delay (delay and transition of that state)" -body {
        set gs [groups $corner ${lib}__o21ai_2]
        set conds [lmap g $gs { if {[lindex $g 0] ne "B1" || [lindex $g 1] eq ""} continue; lindex $g 3 }]
        set dflt [lindex [lmap g $gs { if {[lindex $g 0] ne "B1" || [lindex $g 1] ne ""} continue; lindex $g 3 }] 0]
        set bad 0; set n 0; set chosen {}
        foreach e {rise fall} {
            set d [values $dflt cell_$e]; set tr [values $dflt ${e}_transition]
            set cd [lmap t $conds {values $t cell_$e}]; set ct [lmap t $conds {values $t ${e}_transition}]
            for {set i 0} {$i < [llength $d]} {incr i} {
                for {set j 0} {$j < [llength [lindex $d $i]]} {incr j} {
                    incr n
                    set best 0
                    for {set s 1} {$s < [llength $conds]} {incr s} {
                        if {[lindex $cd $s $i $j] > [lindex $cd $best $i $j]} { set best $s }
                    }
                    dict incr chosen $best
                    if {[lindex $d $i $j] != [lindex $cd $best $i $j] || [lindex $tr $i $j] != [lindex $ct $best $i $j]} { incr bad }
                }
            }
        }
        list [llength $conds] [expr {$n >= 2 * 100}] $bad
    } -result {3 1 0}

    test arcs-when-sdf-$corner "$corner: each conditional group's when is its state and sdf_cond says the same" -body {
        set bad {}
        foreach c [list ${lib}__xnor2_1 ${lib}__o21ai_2] {
            set i [uscurve::char::cell_info $c]
            foreach g [groups $corner $c] {
                lassign $g pin when sense t
                if {$when eq ""} continue
                set a [lmap x [dict get $i arcs] { if {[dict get $x pin] ne $pin || [dict get $x when] ne $when} continue; set x }]
                if {[llength $a] != 1 || [dict get [lindex $a 0] sense] ne $sense
                    || [uscurve::liberty::value $t sdf_cond] ne [uscurve::char::arcs::sdf_cond [dict get [lindex $a 0] side] [dict get $i inputs]]} {
                    lappend bad "$c $pin $when"
                }
            }
        }
        set bad
    } -result {}

    test arcs-leakage-$corner "$corner: leakage_power per input state (2^n, each with its when) and cell_leakage_power their mean" -body {
        set out {}
        foreach c $::ci_cells {
            set cg [uscurve::liberty::cell $::tree($corner) $c]
            set i [uscurve::char::cell_info $c]
            set lp [uscurve::liberty::children $cg leakage_power]
            set whens [lsort [lmap g $lp {uscurve::liberty::value $g when}]]
            set want [lsort [lmap a [uscurve::char::arcs::assignments [dict get $i inputs]] {uscurve::char::arcs::when $a [dict get $i inputs]}]]
            set vals [lmap g $lp {uscurve::liberty::value $g value}]
            set mean [expr {[tcl::mathop::+ {*}$vals] / [llength $vals]}]
            set cl [uscurve::liberty::value $cg cell_leakage_power]
            lappend out [expr {$whens eq $want && [llength $lp] == (1 << [llength [dict get $i inputs]])
                               && abs($cl - $mean) <= 1e-5 * $mean && [tcl::mathfunc::min {*}$vals] > 0}]
        }
        set out
    } -result {1 1 1 1 1}

    test arcs-pin-cap-$corner "$corner: a pin's capacitances are the largest over its states (o21ai_2 B1, xnor2_1 A)" -body {
        set out {}
        set sc [dict get [uscurve::char::header] scale capacitance]
        foreach {c pin} [list ${lib}__o21ai_2 B1 ${lib}__xnor2_1 A] {
            set res [uscurve::char::load_result $c $corner extracted]
            lassign [uscurve::char::ccs_grid $c $corner] c1 c2
            set s [lindex $c1 [expr {[llength $c1] / 2}]]
            set qs {}
            foreach p [dict get $res points] {
                if {[dict get $p pin] ne $pin || [dict get $p in_edge] ne "rise"} continue
                if {[uscurve::char::on_index [list $s] [expr {[dict get $p slew] / 1e-9}]] && [uscurve::char::on_index [list [lindex $c2 0]] [expr {[dict get $p load] / $sc}]]} {
                    dict set qs [dict get $p arc] [expr {abs([dict get $p qin]) / [dict get $res vdd] / $sc}]
                }
            }
            set pg [uscurve::liberty::find [uscurve::liberty::cell $::tree($corner) $c] pin $pin]
            set got [uscurve::liberty::value $pg rise_capacitance]
            set mx [tcl::mathfunc::max {*}[dict values $qs]]
            lappend out [dict size $qs] [expr {abs($got - $mx) <= 1e-6 * $mx}]
        }
        set out
    } -result {3 1 2 1}
}

cleanupTests
