# uscurve::sta gates: the bounds of the two accuracy comparisons, from the spec, and the
# verdict of an arc class with the unmet list (tests/unmet.tcl).
#
#   uscurve::sta::liberty_file CORNER ?KIND?     characterise (cached) and write our Liberty
#   uscurve::sta::median_bound KIND              spec gates shipped_median_rel (extracted|plain)
#   uscurve::sta::direct_bound                   {rel abs} of spec gates direct_worst
#   uscurve::sta::median_gate FIGURE ERRORS BOUND
#       class dict: figure n median median_abs bound pass (|median| <= bound)
#   uscurve::sta::worst_gate FIGURE CHECKS
#       class dict: figure n worst (a check) measured (the worst's relative error)
#       max_rel (largest |relative error| of any check) bound_rel bound_abs pass
#       (every check passes; the worst is the one furthest outside its own limit)
#   uscurve::sta::verdict CLASS ?UNMET?
#       pass when the class passes; unmet when its figure is a row of the unmet list
#       whose bound it meets, with that bound at most spec class_bound_max_factor times
#       the gate's; fail otherwise. Returns the class with status and, if unmet, the row.

namespace eval uscurve::sta {}

proc uscurve::sta::liberty_file {corner {kind extracted}} {
    variable made
    if {![info exists made($corner,$kind)]} {
        package require uscurve::char
        set cells [uscurve::spec cells spine]
        uscurve::char::characterize -cells $cells -corner $corner -netlist $kind
        set made($corner,$kind) [uscurve::char::write_liberty -corner $corner -netlist $kind -cells $cells]
    }
    return $made($corner,$kind)
}

proc uscurve::sta::median_bound {kind} {
    set key [expr {$kind eq "extracted" ? "extracted" : "plain"}]
    return [uscurve::spec gates shipped_median_rel $key]
}

proc uscurve::sta::direct_bound {} {
    set g [uscurve::spec gates direct_worst]
    return [list [dict get $g rel] [dict get $g abs_s]]
}

proc uscurve::sta::median_gate {figure errors bound} {
    set m [uscurve::report::median $errors]
    set ma [uscurve::report::median [lmap e $errors {expr {abs($e)}}]]
    return [dict create figure $figure n [llength $errors] median $m median_abs $ma \
                measured $m bound $bound pass [uscurve::report::at_most [expr {abs($m)}] $bound]]
}

proc uscurve::sta::worst_gate {figure checks} {
    if {![llength $checks]} { uscurve::fail "class $figure has no checks" }
    set w [uscurve::report::worst $checks]
    set pass 1
    set max_rel 0.0
    foreach c $checks {
        if {![dict get $c pass]} { set pass 0 }
        set max_rel [expr {max($max_rel, abs([dict get $c err_rel]))}]
    }
    return [dict create figure $figure n [llength $checks] worst $w max_rel $max_rel \
                measured [dict get $w err_rel] worst_err [dict get $w err] \
                bound_rel [dict get $w bound_rel] bound_abs [dict get $w bound_abs] \
                bound [dict get $w bound_rel] pass $pass]
}

# The class's own measured figure against a row bound (same kind of gate as the class).
proc uscurve::sta::meets_row_bound {class rowbound} {
    if {[dict exists $class worst]} {
        set w [dict get $class worst]
        return [uscurve::report::within [dict get $w got] [dict get $w ref] $rowbound [dict get $w bound_abs]]
    }
    return [uscurve::report::at_most [expr {abs([dict get $class measured])}] $rowbound]
}

proc uscurve::sta::verdict {class {unmet {}}} {
    if {$unmet eq ""} { set unmet [uscurve::report::unmet] }
    set figure [dict get $class figure]
    if {[dict get $class pass]} { return [dict merge $class {status pass}] }
    foreach row $unmet {
        lassign $row f measured rowbound reason
        if {$f ne $figure} continue
        set factor [uscurve::spec gates class_bound_max_factor]
        if {$rowbound <= $factor * [dict get $class bound] && [meets_row_bound $class $rowbound]} {
            return [dict merge $class [dict create status unmet row $row]]
        }
        return [dict merge $class [dict create status fail row $row \
            why "unmet row bound $rowbound not met or above $factor x [dict get $class bound]"]]
    }
    return [dict merge $class {status fail}]
}

# One line per class for logs and test messages.
proc uscurve::sta::class_line {class} {
    set f [dict get $class figure]
    set st [expr {[dict exists $class status] ? [dict get $class status] : ([dict get $class pass] ? "pass" : "fail")}]
    if {[dict exists $class worst]} {
        set w [dict get $class worst]
        set s [format "%-72s %-5s worst %+7.2f%% (%+.3g s) ref %.4g s" $f $st \
                   [expr {100 * [dict get $w err_rel]}] [dict get $w err] [dict get $w ref]]
        if {[dict exists $w where]} { append s " at [dict get $w where]" }
        return $s
    }
    return [format "%-72s %-5s median %+7.2f%% median|e| %6.2f%% bound %.0f%%" $f $st \
                [expr {100 * [dict get $class median]}] [expr {100 * [dict get $class median_abs]}] \
                [expr {100 * [dict get $class bound]}]]
}
