# uscurve::char CCS: output current vectors from the characterisation waveforms.
#
# Rule for the time points of a vector. The window runs from the start of the input ramp
# to the time the output settles within 0.5 % of the supply of its final value. A CCS
# reader rebuilds the output voltage by integrating the vector's current with straight
# lines between its points, so the points are chosen for that rebuilt voltage:
#   1. the points of a Douglas-Peucker reduction of the current (5 % of its peak), the two
#      samples around every crossing of the slew and delay thresholds (so a reader's
#      linear interpolation of the rebuilt voltage finds them as the simulation did) and
#      the sample after each crossing of a tenth of its swing;
#   2. then, while the charge rebuilt from the kept points differs from the simulated
#      charge by more than 0.5 % of the swing's charge (0.5 % of the supply in voltage)
#      at any simulated sample, the worst sample of each interval that deviates by a
#      quarter of that (or whose net error would add up to half of it) is added
#      (at most 12 rounds, at most 80 points).
# Measured on inv_2 and nor2_1 (every 7th vector, both corners): median 43-66 points, and
# the 20-80 % slew of the rebuilt voltage within 1.0 % (median 0.1-0.2 %) of the NLDM's.
# The first and last window samples are always kept. Times are relative to the start of
# the input ramp, as is the reference_time (the input's delay-threshold crossing).

namespace eval uscurve::char::ccs {
    variable current_tol 0.05
    variable level_step 0.1
    variable charge_tol 0.005
    variable max_rounds 12
    variable max_points 80
}

proc uscurve::char::ccs::simplify {t y i0 i1 tol} {
    # iterative Douglas-Peucker on indices [i0, i1]; returns kept indices sorted
    set keep [list $i0 $i1]
    set stack [list [list $i0 $i1]]
    while {[llength $stack]} {
        lassign [lindex $stack end] a b
        set stack [lrange $stack 0 end-1]
        if {$b - $a < 2} continue
        set ta [lindex $t $a]; set tb [lindex $t $b]
        set ya [lindex $y $a]; set yb [lindex $y $b]
        set worst -1; set wi -1
        for {set k [expr {$a+1}]} {$k < $b} {incr k} {
            set tk [lindex $t $k]
            set yl [expr {$ya + ($yb - $ya) * ($tk - $ta) / ($tb - $ta)}]
            set e [expr {abs([lindex $y $k] - $yl)}]
            if {$e > $worst} { set worst $e; set wi $k }
        }
        if {$worst > $tol} {
            lappend keep $wi
            lappend stack [list $a $wi] [list $wi $b]
        }
    }
    return [lsort -integer -unique $keep]
}

# Cumulative trapezoid charge of the raw samples i0..i1 (list, first element 0).
proc uscurve::char::ccs::cumulative {t y i0 i1} {
    set q 0.0
    set out [list 0.0]
    for {set k [expr {$i0 + 1}]} {$k <= $i1} {incr k} {
        set q [expr {$q + 0.5 * ([lindex $y $k] + [lindex $y $k-1]) * ([lindex $t $k] - [lindex $t $k-1])}]
        lappend out $q
    }
    return $out
}

# For kept indices idx (sorted, within i0..i1): the worst cumulative |rebuilt - simulated|
# charge over the window, and per interval the worst local deviation (rebuilt increment
# from the interval's start against the simulated one) with the sample farthest from the
# chord of the current (where to split the interval).
# Returns {cumulative_worst {{local_error index end_error} ...}}.
proc uscurve::char::ccs::interval_errors {t y i0 qraw idx} {
    set out {}
    set qa 0.0
    set cum 0.0
    for {set s 1} {$s < [llength $idx]} {incr s} {
        set a [lindex $idx $s-1]
        set b [lindex $idx $s]
        set ta [lindex $t $a]; set tb [lindex $t $b]
        set ya [lindex $y $a]; set yb [lindex $y $b]
        set slope [expr {$tb > $ta ? ($yb - $ya) / ($tb - $ta) : 0.0}]
        set qsa [lindex $qraw [expr {$a - $i0}]]
        set worst 0.0
        # the split point: the sample farthest from the chord of the current
        set dev -1.0; set wi [expr {($a + $b) / 2}]
        for {set k [expr {$a + 1}]} {$k <= $b} {incr k} {
            set dt [expr {[lindex $t $k] - $ta}]
            set local [expr {$ya * $dt + 0.5 * $slope * $dt * $dt}]
            set qs [lindex $qraw [expr {$k - $i0}]]
            set e [expr {abs($local - ($qs - $qsa))}]
            if {$e > $worst} { set worst $e }
            if {$k < $b} {
                set d [expr {abs([lindex $y $k] - $ya - $slope * $dt)}]
                if {$d > $dev} { set dev $d; set wi $k }
            }
            set cum [expr {max($cum, abs($qa + $local - $qs))}]
        }
        # e is now the interval's end error: its net contribution to all later samples
        lappend out [list $worst $wi $e]
        set qa [expr {$qa + 0.5 * ($ya + $yb) * ($tb - $ta)}]
    }
    return [list $cum $out]
}

# Returns dict {times {...} currents {...} reference_time x charge q charge_err e} (SI).
#   vout, levels: the simulated output voltage and the voltages (slew and delay
#   thresholds) whose crossings must lie between two kept samples, as in the simulation.
proc uscurve::char::ccs::vector {t iout tstart ksettle tin {vout {}} {levels {}}} {
    variable current_tol
    variable level_step
    variable charge_tol
    variable max_rounds
    variable max_points
    set n [llength $t]
    set i0 0
    while {$i0 < $n - 1 && [lindex $t $i0] < $tstart} { incr i0 }
    set i1 [expr {max($ksettle, $i0 + 2)}]
    if {$i1 >= $n} { set i1 [expr {$n - 1}] }
    set peak 0.0
    for {set k $i0} {$k <= $i1} {incr k} {
        set peak [expr {max($peak, abs([lindex $iout $k]))}]
    }
    set idx [simplify $t $iout $i0 $i1 [expr {$current_tol * $peak}]]
    # samples at each level_step of the swing's charge (the output voltage's swing)
    set qraw [cumulative $t $iout $i0 $i1]
    set qtot [lindex $qraw end]
    set next $level_step
    for {set k 0} {$k < [llength $qraw] && $level_step > 0} {incr k} {
        set f [expr {$qtot != 0 ? [lindex $qraw $k] / $qtot : 0}]
        if {$f >= $next} {
            lappend idx [expr {$i0 + $k}]
            while {$f >= $next} { set next [expr {$next + $level_step}] }
        }
    }
    # a CCS reader interpolates the rebuilt voltage linearly between the vector's points:
    # keep both samples around every crossing of the thresholds, and samples at each
    # level_step of the swing
    if {[llength $vout]} {
        set v0 [lindex $vout $i0]
        set vf [lindex $vout $i1]
        set steps {}
        if {$level_step > 0} {
            for {set f $level_step} {$f < 1.0 - 1e-9} {set f [expr {$f + $level_step}]} {
                lappend steps [expr {$v0 + $f * ($vf - $v0)}]
            }
        }
        # one pass: both samples around a threshold crossing, the later one around a step
        set a [lindex $vout $i0]
        for {set k $i0} {$k < $i1} {incr k} {
            set b [lindex $vout $k+1]
            if {$a != $b} {
                set lo [expr {min($a, $b)}]
                set hi [expr {max($a, $b)}]
                foreach level $levels {
                    if {$level >= $lo && $level <= $hi} { lappend idx $k [expr {$k + 1}] }
                }
                foreach level $steps {
                    if {$level >= $lo && $level <= $hi} { lappend idx [expr {$k + 1}] }
                }
            }
            set a $b
        }
    }
    set idx [lsort -integer -unique $idx]
    set tol [expr {$charge_tol * abs($qtot)}]
    set worst 0.0
    for {set round 0} {$round < $max_rounds} {incr round} {
        lassign [interval_errors $t $iout $i0 $qraw $idx] worst errs
        if {$worst <= $tol} break
        # split every interval whose own deviation is a sizeable part of the bound, and
        # every interval whose net error, summed over all intervals, would matter, at the
        # sample farthest from its chord; the worst first, as many as the budget allows
        set cand {}
        set nint [llength $errs]
        foreach e $errs {
            lassign $e err k enet
            set score [expr {max($err / ($tol / 4.0), $enet / ($tol / (2.0 * $nint)))}]
            if {$score <= 1.0} continue
            if {$k in $idx} continue
            lappend cand [list $score $k]
        }
        set room [expr {$max_points - [llength $idx]}]
        if {![llength $cand] || $room <= 0} break
        set add [lmap c [lrange [lsort -real -decreasing -index 0 $cand] 0 [expr {$room - 1}]] {lindex $c 1}]
        set idx [lsort -integer -unique [concat $idx $add]]
    }
    lassign [interval_errors $t $iout $i0 $qraw $idx] worst errs
    set times {}; set cur {}
    foreach k $idx {
        lappend times [expr {[lindex $t $k] - $tstart}]
        lappend cur [lindex $iout $k]
    }
    set q 0.0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set q [expr {$q + 0.5 * ([lindex $cur $k] + [lindex $cur $k-1]) * ([lindex $times $k] - [lindex $times $k-1])}]
    }
    return [dict create times $times currents $cur reference_time [expr {$tin - $tstart}] \
                charge $q charge_err [expr {$qtot != 0 ? $worst / abs($qtot) : 0}]]
}
