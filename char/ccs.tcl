# uscurve::char CCS: output current vectors from the characterisation waveforms.
#
# Grid rule. Vectors are written on the cell's base grid (char::ccs_grid: the shipped
# index points at a corner that ships a Liberty, the scaled ones elsewhere), a complete
# slew x load grid inside the NLDM tables' refined one; a reader (OpenSTA's ccs_ceff)
# interpolates between vectors, as it does between table points.
#
# Rule for the points of a vector. The window runs from the start of the input ramp to
# the time the output settles within 0.5 % of the supply of its final value. A CCS reader
# rebuilds the output voltage by integrating the vector's currents with trapezoids and
# interpolates that voltage linearly between the vector's times (OpenSTA's ccs_ceff reads
# nothing else of the vector: the times at which it crosses its region voltages). So:
#   - the times: the window's ends, the output's slew- and delay-threshold crossings
#     (each a point of its own), and then, Douglas-Peucker on the simulated charge (the
#     output voltage times the load), the sample farthest from the chord of each
#     interval, until the voltage, linear between the kept times, is within charge_tol
#     of the swing at every simulated sample, or the vector holds max_points;
#   - the currents: each interval's trapezoid carries the interval's simulated charge,
#     so the rebuilt voltage is the simulated one at every kept time (the first current
#     is the simulated one, each next one follows from the interval's charge); where a
#     current so made is further than current_tol of the peak from the simulated current
#     at its time, the interval before it is split too.
# Times are relative to the start of the input ramp, as is the reference_time (the
# input's delay-threshold crossing).

namespace eval uscurve::char::ccs {
    variable charge_tol 0.02
    variable current_tol 0.25
    variable max_points 40
}

# The rule's parameters, as the measurement job carries them to the worker.
proc uscurve::char::ccs::params {} {
    set out {}
    foreach k {charge_tol current_tol max_points} { dict set out $k [set [namespace current]::$k] }
    return $out
}

# The sample of a..b (slice indices) farthest from the chord of the cumulative charge Q
# between the kept points a and b, and that distance: {index distance}.
proc uscurve::char::ccs::farthest {T Q a b} {
    set ta [lindex $T $a]; set qa [lindex $Q $a]
    set slope [expr {([lindex $Q $b] - $qa) / ([lindex $T $b] - $ta)}]
    set far 0.0; set at -1
    set i $a
    foreach ti [lrange $T $a+1 $b-1] qi [lrange $Q $a+1 $b-1] {
        incr i
        set d [expr {abs($qa + $slope * ($ti - $ta) - $qi)}]
        if {$d > $far} { set far $d; set at $i }
    }
    return [list $at $far]
}

# The currents that give each interval of the kept points its simulated charge.
proc uscurve::char::ccs::conserving {T I Q keep} {
    set y [list [lindex $I [lindex $keep 0]]]
    set a [lindex $keep 0]
    foreach b [lrange $keep 1 end] {
        lappend y [expr {2.0 * ([lindex $Q $b] - [lindex $Q $a]) / ([lindex $T $b] - [lindex $T $a]) - [lindex $y end]}]
        set a $b
    }
    return $y
}

# Returns dict {times {...} currents {...} reference_time x charge q charge_err e} (SI).
#   t, iout: the simulated samples; tstart: start of the input ramp; ksettle: the
#   settle sample; tin: the input's delay-threshold crossing; crossings: the times the
#   simulated output crosses its slew and delay thresholds. charge_err is the largest
#   deviation of the voltage a reader rebuilds (linear between the times) from the
#   simulated one, over the swing.
proc uscurve::char::ccs::vector {t iout tstart ksettle tin crossings} {
    variable charge_tol
    variable current_tol
    variable max_points
    set n [llength $t]
    # the window: the first sample at or after the ramp's start, to the settle sample
    set i0 [lsearch -sorted -real -bisect $t $tstart]
    if {$i0 < 0} { set i0 0 } elseif {[lindex $t $i0] < $tstart} { incr i0 }
    if {$i0 > $n - 1} { set i0 [expr {$n - 1}] }
    set i1 [expr {max($ksettle, $i0 + 2)}]
    if {$i1 >= $n} { set i1 [expr {$n - 1}] }
    set T [lrange $t $i0 $i1]
    set I [lrange $iout $i0 $i1]
    # each threshold crossing becomes a sample of its own, its current interpolated
    # linearly between the two simulated samples around it (which changes no trapezoid
    # charge)
    foreach x [lsort -real -decreasing $crossings] {
        set k [lsearch -sorted -real -bisect $T $x]
        if {$k < 0 || $k >= [llength $T] - 1 || [lindex $T $k] == $x} continue
        set ta [lindex $T $k]; set tb [lindex $T $k+1]
        set ya [lindex $I $k]; set yb [lindex $I $k+1]
        set T [linsert $T $k+1 $x]
        set I [linsert $I $k+1 [expr {$ya + ($yb - $ya) * ($x - $ta) / ($tb - $ta)}]]
    }
    set m [llength $T]
    # cumulative simulated charge (trapezoids) and the current's peak
    set Q [list 0.0]
    set q 0.0
    set peak [expr {abs([lindex $I 0])}]
    set tp [lindex $T 0]; set yp [lindex $I 0]
    foreach ti [lrange $T 1 end] yi [lrange $I 1 end] {
        set q [expr {$q + 0.5 * ($yi + $yp) * ($ti - $tp)}]
        lappend Q $q
        if {abs($yi) > $peak} { set peak [expr {abs($yi)}] }
        set tp $ti; set yp $yi
    }
    set tolq [expr {max($charge_tol * abs($q), 1e-300)}]
    set toli [expr {max($current_tol * $peak, 1e-300)}]
    # the ends and the crossings
    set keep [list 0 [expr {$m - 1}]]
    foreach x $crossings {
        set k [lsearch -sorted -real -bisect $T $x]
        if {$k > 0 && $k < $m - 1 && [lindex $T $k] == $x} { lappend keep $k }
    }
    set keep [lsort -integer -unique $keep]
    set far {}
    for {set k 1} {$k < [llength $keep]} {incr k} {
        lappend far [farthest $T $Q [lindex $keep $k-1] [lindex $keep $k]]
    }
    while {[llength $keep] < $max_points} {
        # the interval whose voltage deviates most
        set best -1; set worst $tolq
        set k 0
        foreach f $far {
            if {[lindex $f 1] > $worst && [lindex $f 0] >= 0} { set worst [lindex $f 1]; set best $k }
            incr k
        }
        if {$best < 0} {
            # the voltage holds: then the currents that carry the charges
            set y [conserving $T $I $Q $keep]
            set k 0
            foreach c $y j $keep {
                if {$k > 0 && abs($c - [lindex $I $j]) > $toli && [lindex $far $k-1 0] >= 0} { set best [expr {$k - 1}]; break }
                incr k
            }
            if {$best < 0} break
        }
        set a [lindex $keep $best]
        set b [lindex $keep $best+1]
        set x [lindex $far $best 0]
        set keep [linsert $keep $best+1 $x]
        set far [lreplace $far $best $best [farthest $T $Q $a $x] [farthest $T $Q $x $b]]
    }
    set y [conserving $T $I $Q $keep]
    set times [lmap k $keep {expr {[lindex $T $k] - $tstart}}]
    set worst 0.0
    foreach f $far { set worst [expr {max($worst, [lindex $f 1])}] }
    return [dict create times $times currents $y reference_time [expr {$tin - $tstart}] \
                charge [lindex $Q end] charge_err [expr {$worst / max(abs($q), 1e-300)}]]
}
