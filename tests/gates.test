# Gate functions: uscurve::report::within / check / at_most / worst / median and the
# accuracy gates of uscurve::sta (median_gate, worst_gate, verdict), each just past its
# limit on each side (must fail) and just inside (must pass), relative and absolute.
source [file join [file dirname [info script]] common.tcl]
package require uscurve::sta

set ps 1e-12

# --- within: relative (ref 100 ps, rel 5 %) -------------------------------------
foreach {name got want} {
    rel-over-high   105.0001  0
    rel-over-low     94.9999  0
    rel-in-high     104.9999  1
    rel-in-low       95.0001  1
    rel-exact       100.0     1
} {
    test gates-within-$name "within: ref 100 ps, rel 5 %, got $got ps" -body {
        uscurve::report::within [expr {$got * $ps}] [expr {100 * $ps}] 0.05
    } -result $want
}

# --- within: absolute floor (ref 10 ps, rel 5 %, abs 2 ps) -----------------------
foreach {name got want} {
    abs-over-high   12.0001  0
    abs-over-low     7.9999  0
    abs-in-high     11.9999  1
    abs-in-low       8.0001  1
} {
    test gates-within-$name "within: ref 10 ps, rel 5 %, abs 2 ps, got $got ps" -body {
        uscurve::report::within [expr {$got * $ps}] [expr {10 * $ps}] 0.05 [expr {2 * $ps}]
    } -result $want
}

test gates-within-floor-not-rel {the absolute floor does not widen a large reference's relative bound} -body {
    # ref 100 ps: 5 % = 5 ps > 2 ps floor, so 105.0001 still fails and 104.9999 passes
    list [uscurve::report::within [expr {105.0001 * $ps}] [expr {100 * $ps}] 0.05 [expr {2 * $ps}]] \
         [uscurve::report::within [expr {104.9999 * $ps}] [expr {100 * $ps}] 0.05 [expr {2 * $ps}]]
} -result {0 1}

test gates-within-negative-ref {a negative reference uses its magnitude} -body {
    list [uscurve::report::within -105.0001 -100 0.05] [uscurve::report::within -95.0001 -100 0.05] \
         [uscurve::report::within -94.9999 -100 0.05]
} -result {0 1 0}

test gates-within-zero-ref {a zero reference passes only within the absolute floor} -body {
    list [uscurve::report::within 1.9999 0 0.05 2] [uscurve::report::within 2.0001 0 0.05 2] \
         [uscurve::report::within 1e-30 0 0.05]
} -result {1 0 0}

# --- check: the dict every gate decision goes through ---------------------------
foreach {name got ref rel abs want} {
    rel-over-high   105.0001 100 0.05 0   0
    rel-over-low     94.9999 100 0.05 0   0
    rel-in-high     104.9999 100 0.05 0   1
    rel-in-low       95.0001 100 0.05 0   1
    abs-over-high    12.0001  10 0.05 2   0
    abs-over-low      7.9999  10 0.05 2   0
    abs-in-high      11.9999  10 0.05 2   1
    abs-in-low        8.0001  10 0.05 2   1
} {
    test gates-check-$name "check: got $got ref $ref rel $rel abs $abs" -body {
        set c [uscurve::report::check fig [expr {$got * $ps}] [expr {$ref * $ps}] $rel [expr {$abs * $ps}]]
        list [dict get $c pass] [format %.4f [expr {[dict get $c err] / $ps}]] [format %.6f [dict get $c err_rel]]
    } -result [list $want [format %.4f [expr {$got - $ref}]] [format %.6f [expr {($got - $ref) / double($ref)}]]]
}

# --- at_most: a figure against its bound --------------------------------------
foreach {name value bound want} {
    over     0.100001 0.10 0
    in       0.099999 0.10 1
    equal    0.10     0.10 1
    neg-in  -0.5      0.10 1
} {
    test gates-at-most-$name "at_most $value $bound" -body {
        uscurve::report::at_most $value $bound
    } -result $want
}

# --- worst: the one furthest outside its own limit (max, never min) -------------
test gates-worst-max-not-min {worst picks the largest error relative to its limit, even among passing ones} -body {
    set cs [list \
        [uscurve::report::check a 101 100 0.05] \
        [uscurve::report::check b 110 100 0.05] \
        [uscurve::report::check c 10.5 10 0.05 2] \
        [uscurve::report::check d 99 100 0.05]]
    dict get [uscurve::report::worst $cs] figure
} -result b

test gates-worst-abs-floor {a small error under the absolute floor is not the worst} -body {
    set cs [list [uscurve::report::check a 1.9 1 0.05 2] [uscurve::report::check b 104 100 0.05 2]]
    dict get [uscurve::report::worst $cs] figure
} -result b

test gates-median-1 {median of an odd and an even count} -body {
    list [uscurve::report::median {3 1 2}] [uscurve::report::median {4 1 3 2}]
} -result {2 2.5}

test gates-median-2 {median of nothing is an error} -body {
    uscurve::report::median {}
} -returnCodes error -result {median of no values}

# --- uscurve::sta::median_gate (shipped tables: |median| <= bound) ---------------
foreach {name errors want} {
    over-high  {0.1001 0.1001 0.1001 -0.5 0.9}      0
    over-low   {-0.1001 -0.1001 -0.1001 0.5 -0.9}   0
    in-high    {0.0999 0.0999 0.0999 -0.5 0.9}      1
    in-low     {-0.0999 -0.0999 -0.0999 0.5 -0.9}   1
} {
    test gates-median-gate-$name "median_gate, bound 10 %: $errors" -body {
        dict get [uscurve::sta::median_gate fig $errors 0.10] pass
    } -result $want
}

test gates-median-gate-signed {median_gate reports the signed median and the median of |error|} -body {
    set g [uscurve::sta::median_gate fig {-0.3 0.1 0.2} 0.10]
    list [dict get $g median] [dict get $g median_abs] [dict get $g pass]
} -result {0.1 0.2 1}

# --- uscurve::sta::worst_gate (direct runs: every point within) -----------------
test gates-worst-gate-one-bad {one point outside among many inside fails the class (max, not min or median)} -body {
    set cs {}
    for {set i 0} {$i < 20} {incr i} { lappend cs [uscurve::report::check f 100.5 100 0.05 2] }
    lappend cs [uscurve::report::check f 105.0001 100 0.05 2]
    set g [uscurve::sta::worst_gate f $cs]
    list [dict get $g pass] [dict get $g n] [format %.6f [dict get $g measured]]
} -result {0 21 0.050001}

test gates-worst-gate-all-in {all points just inside pass, on both sides and under the floor} -body {
    set cs [list [uscurve::report::check f 104.9999 100 0.05 2] [uscurve::report::check f 95.0001 100 0.05 2] \
                 [uscurve::report::check f 11.9999 10 0.05 2] [uscurve::report::check f 8.0001 10 0.05 2]]
    dict get [uscurve::sta::worst_gate f $cs] pass
} -result 1

test gates-worst-gate-abs-low {just below the absolute floor on the low side fails} -body {
    set cs [list [uscurve::report::check f 7.9999 10 0.05 2] [uscurve::report::check f 10 10 0.05 2]]
    dict get [uscurve::sta::worst_gate f $cs] pass
} -result 0

test gates-worst-gate-rel-low-abs-high {just past the relative bound on the low side, and past the absolute floor on the high side, fail} -body {
    set ok [uscurve::report::check f 100 100 0.05 2]
    list [dict get [uscurve::sta::worst_gate f [list $ok [uscurve::report::check f 94.9999 100 0.05 2]]] pass] \
         [dict get [uscurve::sta::worst_gate f [list $ok [uscurve::report::check f 12.0001 10 0.05 2]]] pass]
} -result {0 0}

test gates-worst-gate-empty {a class with no checks is an error naming it} -body {
    uscurve::sta::worst_gate direct_worst/x {}
} -returnCodes error -result {class direct_worst/x has no checks}

# --- bounds come from the spec ------------------------------------------------
test gates-bounds-spec {the accuracy bounds are the spec's} -body {
    list [uscurve::sta::median_bound extracted] [uscurve::sta::median_bound schematic] [uscurve::sta::direct_bound]
} -result [list [dict get $spec gates shipped_median_rel extracted] [dict get $spec gates shipped_median_rel plain] \
              [list [dict get $spec gates direct_worst rel] [dict get $spec gates direct_worst abs_s]]]

# --- verdict: widened class bounds with measured reasons, and the unmet list ----------
set fail_med [uscurve::sta::median_gate shipped_median_rel/extracted/c/A/cell_rise {0.15 0.15 0.15} 0.10]
set pass_med [uscurve::sta::median_gate shipped_median_rel/extracted/c/A/cell_fall {0.05 0.05 0.05} 0.10]
set fail_dir [uscurve::sta::worst_gate direct_worst/x/c/A/cell_fall \
                  [list [uscurve::report::check direct_worst/x/c/A/cell_fall 93 100 0.05 0]]]
# evidence of a drive offset: 17 % at the largest load on both netlists (gap 0.5 %)
set reasoned [dict merge $fail_med {reason_offset 0.17 reason_gap 0.005}]
proc bounds {b {gap 0.02}} {
    return [list drive_offset_gap $gap rows [list shipped_median_rel/extracted/c/A/cell_rise \
        [list bound $b reason {drive} evidence drive_offset]]]
}
set nobounds {drive_offset_gap 0.02 rows {}}

test gates-verdict-pass {a passing class passes} -body {
    dict get [uscurve::sta::verdict $pass_med {{other 1 1 r}} $nobounds] status
} -result pass

test gates-verdict-fail {a failing class with no class bound and no unmet row fails} -body {
    dict get [uscurve::sta::verdict $fail_med {{other 1 1 r}} $nobounds] status
} -result fail

test gates-verdict-widened {a class bound with a reason that measures true, within it: widened} -body {
    set v [uscurve::sta::verdict $reasoned {{other 1 1 r}} [bounds 0.16]]
    list [dict get $v status] [dict get $v class_bound]
} -result {widened 0.16}

test gates-verdict-widened-limit {class bound at exactly class_bound_max_factor x the gate is allowed, just above is not} -body {
    set c [dict merge $reasoned {measured 0.1999 median 0.1999}]
    list [dict get [uscurve::sta::verdict $c {{other 1 1 r}} [bounds 0.20]] status] \
         [dict get [uscurve::sta::verdict $c {{other 1 1 r}} [bounds 0.2001]] status]
} -result {widened fail}

test gates-verdict-widened-missed {a class just over its widened bound fails} -body {
    dict get [uscurve::sta::verdict $reasoned {{other 1 1 r}} [bounds 0.1499]] status
} -result fail

test gates-verdict-no-reason {a class bound whose reason does not measure true does not apply} -body {
    list [dict get [uscurve::sta::verdict $fail_med {{other 1 1 r}} [bounds 0.16]] status] \
         [dict get [uscurve::sta::verdict [dict merge $reasoned {reason_gap 0.0201}] {{other 1 1 r}} [bounds 0.16]] status] \
         [dict get [uscurve::sta::verdict [dict merge $reasoned {reason_offset 0.0999}] {{other 1 1 r}} [bounds 0.16]] status]
} -result {fail fail fail}

test gates-verdict-unmet {a failing class listed in the unmet list with its own measured value is unmet} -body {
    set v [uscurve::sta::verdict $fail_med {{shipped_median_rel/extracted/c/A/cell_rise 0.15 0.10 {model version}}} $nobounds]
    list [dict get $v status] [lindex [dict get $v row] 3]
} -result {unmet {model version}}

test gates-verdict-unmet-stale {an unmet row whose measured value is not the class's fails} -body {
    dict get [uscurve::sta::verdict $fail_med {{shipped_median_rel/extracted/c/A/cell_rise 0.12 0.10 r}} $nobounds] status
} -result fail

test gates-verdict-unmet-met {a listed class that meets its bound fails: the list holds only what is not met} -body {
    list [dict get [uscurve::sta::verdict [dict merge $pass_med {figure shipped_median_rel/extracted/c/A/cell_fall}] \
              {{shipped_median_rel/extracted/c/A/cell_fall 0.05 0.10 r}} $nobounds] status] \
         [dict get [uscurve::sta::verdict $reasoned {{shipped_median_rel/extracted/c/A/cell_rise 0.15 0.10 r}} [bounds 0.16]] status]
} -result {fail fail}

test gates-verdict-direct {a direct class: unmet when listed with its measured worst, fail otherwise} -body {
    list [dict get [uscurve::sta::verdict $fail_dir {{direct_worst/x/c/A/cell_fall -0.07 0.05 r}} $nobounds] status] \
         [dict get [uscurve::sta::verdict $fail_dir {{other 1 1 r}} $nobounds] status]
} -result {unmet fail}

test gates-class-bounds-file {every row of sta/class_bounds.tcl is at most class_bound_max_factor x its gate and names its evidence} -body {
    set b [uscurve::sta::class_bounds]
    set bad {}
    dict for {f row} [dict get $b rows] {
        set gate [expr {[string match shipped_median_rel/*/extracted/* $f] ? [uscurve::sta::median_bound extracted] : -1}]
        if {$gate < 0 || [dict get $row bound] > [uscurve::spec gates class_bound_max_factor] * $gate + 1e-12} { lappend bad $f }
        if {[dict get $row evidence] ne "drive_offset" || [dict get $row reason] eq ""} { lappend bad $f }
    }
    list [expr {[dict size [dict get $b rows]] > 0}] $bad
} -result {1 {}}

test gates-verdict-stale-edges {an unmet row's value: just past half a point off fails, just inside is unmet} -body {
    set r {}
    foreach m {0.1551 0.1449 0.1549 0.1451} {
        lappend r [dict get [uscurve::sta::verdict $fail_med [list [list shipped_median_rel/extracted/c/A/cell_rise $m 0.10 r]] $nobounds] status]
    }
    set r
} -result {fail fail unmet unmet}

test gates-verdict-reason-edges {the reason's gap and offset just inside their limits widen, the offset's sign does not matter} -body {
    list [dict get [uscurve::sta::verdict [dict merge $reasoned {reason_gap 0.0199}] {{other 1 1 r}} [bounds 0.16]] status] \
         [dict get [uscurve::sta::verdict [dict merge $reasoned {reason_offset 0.1001}] {{other 1 1 r}} [bounds 0.16]] status] \
         [dict get [uscurve::sta::verdict [dict merge $reasoned {reason_offset -0.17}] {{other 1 1 r}} [bounds 0.16]] status]
} -result {widened widened widened}

test gates-verdict-widened-inside {a class just inside its widened bound is widened} -body {
    dict get [uscurve::sta::verdict $reasoned {{other 1 1 r}} [bounds 0.1501]] status
} -result widened

# --- report::judge: a figure against the unmet list -----------------------------------
set rows {{fig/a 0.0631 0.05 reason} {fig/b 0.2 0.05 reason}}
test gates-judge-pass {a met figure that is not listed passes} -body {
    lindex [uscurve::report::judge fig/c 0.01 1 $rows] 0
} -result pass

test gates-judge-listed-met {a met figure that is listed fails: the list holds only what is not met} -body {
    lindex [uscurve::report::judge fig/a 0.01 1 $rows] 0
} -result fail

test gates-judge-unmet {a figure not met and listed with its own value is unmet} -body {
    uscurve::report::judge fig/a 0.0631 0 $rows
} -result {unmet reason}

test gates-judge-stale {a listed value just past half a percentage point off the measured one fails, just inside is unmet} -body {
    list [lindex [uscurve::report::judge fig/a 0.0682 0 $rows] 0] [lindex [uscurve::report::judge fig/a 0.0580 0 $rows] 0] \
         [lindex [uscurve::report::judge fig/a 0.0680 0 $rows] 0] [lindex [uscurve::report::judge fig/a 0.0582 0 $rows] 0]
} -result {fail fail unmet unmet}

test gates-judge-relative {above 1 the tolerance on a listed value is half a percent of it} -body {
    set rows2 {{fig/r 2.0 1.0 reason}}
    list [lindex [uscurve::report::judge fig/r 2.0101 0 $rows2] 0] [lindex [uscurve::report::judge fig/r 2.0099 0 $rows2] 0]
} -result {fail unmet}

test gates-judge-unlisted {a figure not met and not listed fails} -body {
    lindex [uscurve::report::judge fig/c 0.2 0 $rows] 0
} -result fail

cleanupTests
