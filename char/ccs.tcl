# uscurve::char CCS: output current vectors from the characterisation waveforms.
#
# Rule for the time points of a vector: the window runs from the start of the input ramp
# to the time the output settles within 0.5 % of the supply of its final value; inside it
# the current waveform is reduced to the fewest samples whose piecewise-linear
# interpolation stays within 1 % of the peak current (Douglas-Peucker), and never more
# than 40 points (the tolerance grows by half until it fits). The first and last window
# samples are always kept. Times are relative to the start of the input ramp, as is the
# reference_time (the input's delay-threshold crossing).

namespace eval uscurve::char::ccs {}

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

# Returns dict {times {...} currents {...} reference_time x charge q} in SI units.
proc uscurve::char::ccs::vector {t iout tstart ksettle tin {maxpts 40}} {
    set n [llength $t]
    # first sample at or after the ramp start
    set i0 0
    while {$i0 < $n - 1 && [lindex $t $i0] < $tstart} { incr i0 }
    set i1 [expr {max($ksettle, $i0 + 2)}]
    if {$i1 >= $n} { set i1 [expr {$n - 1}] }
    set peak 0.0
    for {set k $i0} {$k <= $i1} {incr k} {
        set peak [expr {max($peak, abs([lindex $iout $k]))}]
    }
    set tol [expr {0.01 * $peak}]
    while 1 {
        set idx [simplify $t $iout $i0 $i1 $tol]
        if {[llength $idx] <= $maxpts} break
        set tol [expr {$tol * 1.5}]
    }
    set times {}; set cur {}
    foreach k $idx {
        lappend times [expr {[lindex $t $k] - $tstart}]
        lappend cur [lindex $iout $k]
    }
    # charge of the vector as written (trapezoids over the kept points)
    set q 0.0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set q [expr {$q + 0.5 * ([lindex $cur $k] + [lindex $cur $k-1]) * ([lindex $times $k] - [lindex $times $k-1])}]
    }
    return [dict create times $times currents $cur reference_time [expr {$tin - $tstart}] charge $q]
}
