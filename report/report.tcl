# uscurve::report -- gates, figures and the report.
#
# Gates. Every bound in uscurve is one of two kinds, both from the spec:
#   within GOT REF REL ?ABS?   |GOT - REF| <= max(REL * |REF|, ABS)  (relative with an absolute floor)
#   at_most VALUE BOUND        VALUE <= BOUND                          (a figure against its bound)
# `check` returns a dict {figure got ref err err_rel bound_rel bound_abs pass} and is what
# the tests and the report use, so one function decides every pass or fail.
#
# Figures. `record FIGURE DICT` keeps a measured figure (with its bound, the command that
# made it, the corner, cell, arc class ...) in build/figures/<FIGURE>.tcl; `figures` reads
# them all back; `uscurve::cli::report` writes reports/spine.md from them.
#
#   uscurve::report::unmet          rows of tests/unmet.tcl

package require uscurve::core
package provide uscurve::report 0.1

namespace eval uscurve::report {}

proc uscurve::report::within {got ref rel {abs 0.0}} {
    return [expr {abs($got - $ref) <= max($rel * abs($ref), $abs)}]
}

proc uscurve::report::at_most {value bound} {
    return [expr {$value <= $bound}]
}

proc uscurve::report::rel_err {got ref} {
    if {$ref == 0} { return [expr {$got == 0 ? 0.0 : Inf}] }
    return [expr {($got - $ref) / abs($ref)}]
}

proc uscurve::report::check {figure got ref rel {abs 0.0}} {
    set err [expr {$got - $ref}]
    return [dict create figure $figure got $got ref $ref err $err err_rel [rel_err $got $ref] \
                bound_rel $rel bound_abs $abs pass [within $got $ref $rel $abs]]
}

# Worst of a list of checks: the one with the largest error relative to its own bound.
proc uscurve::report::worst {checks} {
    set w {}
    set wr -1
    foreach c $checks {
        set lim [expr {max([dict get $c bound_rel] * abs([dict get $c ref]), [dict get $c bound_abs])}]
        set r [expr {$lim > 0 ? abs([dict get $c err]) / $lim : Inf}]
        if {$r > $wr} { set wr $r; set w $c }
    }
    return $w
}

proc uscurve::report::median {values} {
    set s [lsort -real $values]
    set n [llength $s]
    if {$n == 0} { uscurve::fail "median of no values" }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n/2 - 1}]] + [lindex $s [expr {$n/2}]]) / 2.0}]
}

# Histogram text of values (fractions) into bins of width w: "-0.10..-0.05 ###  3"
proc uscurve::report::histogram {values {w 0.05}} {
    set counts {}
    foreach v $values {
        set b [expr {int(floor($v / $w))}]
        dict incr counts $b
    }
    set out {}
    foreach b [lsort -integer [dict keys $counts]] {
        set n [dict get $counts $b]
        lappend out [format "%+6.0f%%..%+4.0f%% %-30s %3d" [expr {$b * $w * 100}] [expr {($b + 1) * $w * 100}] \
                         [string repeat # [expr {min($n, 30)}]] $n]
    }
    return [join $out \n]
}

proc uscurve::report::figures_dir {} { return [uscurve::build_dir figures] }

proc uscurve::report::record {figure data} {
    if {![regexp {^[A-Za-z0-9_.+-]+$} $figure]} { uscurve::fail "bad figure name '$figure'" }
    uscurve::write_file [file join [figures_dir] $figure.tcl] [dict merge [dict create figure $figure] $data]
    return $figure
}

proc uscurve::report::figures {} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [figures_dir] *.tcl]] {
        lappend out [uscurve::read_file $f]
    }
    return $out
}

proc uscurve::report::unmet {} {
    return [uplevel #0 [list source [file join [uscurve::root] tests unmet.tcl]]]
}
