# uscurve::sta gates: the bounds of the two accuracy comparisons, from the spec, and the
# verdict of an arc class with the unmet list (report/unmet_figures.tcl).
#
#   uscurve::sta::liberty_file CORNER ?KIND? ?CELLS?  characterise (cached) and write our Liberty
#                                                of CELLS (default the library's, char::library_cells)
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

proc uscurve::sta::liberty_file {corner {kind extracted} {cells {}}} {
    variable made
    if {$cells eq ""} { set cells [uscurve::char::library_cells] }
    set cells [uscurve::char::full_names $cells]
    if {![info exists made($corner,$kind,$cells)]} {
        uscurve::char::characterize -cells $cells -corner $corner -netlist $kind
        set made($corner,$kind,$cells) [uscurve::char::write_liberty -corner $corner -netlist $kind -cells $cells]
    }
    return $made($corner,$kind,$cells)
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

# The class bounds file (sta/class_bounds.tcl): widened bounds with measured reasons.
proc uscurve::sta::class_bounds {} {
    return [uplevel #0 [list source [file join [uscurve::root] sta class_bounds.tcl]]]
}

# Does a widened row's reason measure true for this class? (evidence drive_offset needs
# the class's reason_offset and reason_gap, set by accuracy_figures / annotate_reasons.)
proc uscurve::sta::reason_holds {class row gap} {
    switch -- [dict get $row evidence] {
        drive_offset {
            if {![dict exists $class reason_offset]} { return 0 }
            return [expr {abs([dict get $class reason_offset]) >= [dict get $class bound]
                          && abs([dict get $class reason_gap]) <= $gap}]
        }
        default { uscurve::fail "class bound row for [dict get $class figure]: unknown evidence [dict get $row evidence]" }
    }
}

# Verdict of a class: pass (its gate), widened (a class bound with a reason that measures
# true, at most class_bound_max_factor x the gate), unmet (a row of report/unmet_figures.tcl whose
# measured value is the class's own), or fail. A listed class that meets its bound fails:
# the unmet list holds only what is not met.
proc uscurve::sta::verdict {class {unmet {}} {bounds {}}} {
    if {$unmet eq ""} { set unmet [uscurve::report::unmet] }
    if {$bounds eq ""} { set bounds [class_bounds] }
    set figure [dict get $class figure]
    set factor [uscurve::spec gates class_bound_max_factor]
    set listed {}
    foreach row $unmet { if {[lindex $row 0] eq $figure} { set listed $row } }
    set met [dict get $class pass]
    set status [expr {$met ? "pass" : "fail"}]
    # a class reported against a reference that is not its gate (a state the kit did not
    # characterise, a default group, against the shipped table): no verdict
    if {[dict exists $class gated] && ![dict get $class gated]} {
        return [dict merge $class [dict create status reported]]
    }
    if {!$met && [dict exists $bounds rows $figure]} {
        set row [dict get $bounds rows $figure]
        set b [dict get $row bound]
        if {$b <= $factor * [dict get $class bound] + 1e-12 && [meets_row_bound $class $b]
            && [reason_holds $class $row [dict get $bounds drive_offset_gap]]} {
            set status widened
            set class [dict merge $class [dict create class_bound $b reason [dict get $row reason]]]
        }
    }
    if {$listed ne ""} {
        if {$status in {pass widened}} {
            return [dict merge $class [dict create status fail row $listed \
                why "listed in report/unmet_figures.tcl but met: take the row out"]]
        }
        lassign $listed f measured rowbound reason
        if {![string is double -strict $measured] || abs($measured - [dict get $class measured]) > 0.005 * max(1.0, abs($measured))} {
            return [dict merge $class [dict create status fail row $listed \
                why "unmet row says measured $measured, the class measures [dict get $class measured]"]]
        }
        return [dict merge $class [dict create status unmet row $listed]]
    }
    return [dict merge $class [dict create status $status]]
}

# Put the drive-offset evidence on the extracted classes (from the schematic ones).
proc uscurve::sta::annotate_reasons {extracted schematic} {
    set offsets {}
    foreach d [drive_offsets $extracted $schematic] { dict set offsets [dict get $d class] $d }
    set out {}
    foreach c $extracted {
        set key [join [list [dict get $c cell] [dict get $c pin] [dict get $c entry]] /]
        if {[dict exists $offsets $key]} {
            set d [dict get $offsets $key]
            dict set c reason_offset [dict get $d extracted]
            dict set c reason_gap [dict get $d difference]
        }
        lappend out $c
    }
    return $out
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
