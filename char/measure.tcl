# uscurve::char measurement code: crossings, delays, transitions and charges read from
# the characterisation waveforms (columns: time, input pin voltage, output voltage,
# output current into the load, input current into the pin). All in SI units.

namespace eval uscurve::char::measure {}

# Time at which v crosses level in direction dir (rise|fall); which = first|last.
proc uscurve::char::measure::cross {t v level dir {which last} {from 0}} {
    set n [llength $t]
    set found {}
    set vp [lindex $v $from]
    for {set i [expr {$from + 1}]} {$i < $n} {incr i} {
        set vi [lindex $v $i]
        if {($dir eq "rise" && $vp < $level && $vi >= $level) ||
            ($dir eq "fall" && $vp > $level && $vi <= $level)} {
            set t0 [lindex $t [expr {$i-1}]]
            set t1 [lindex $t $i]
            set x [expr {$t0 + ($level - $vp) * ($t1 - $t0) / double($vi - $vp)}]
            if {$which eq "first"} { return $x }
            set found $x
        }
        set vp $vi
    }
    return $found
}

# Integral of y over t from ta to tb (trapezoids, ends interpolated).
proc uscurve::char::measure::integral {t y ta tb} {
    set n [llength $t]
    set q 0.0
    for {set i 1} {$i < $n} {incr i} {
        set t0 [lindex $t [expr {$i-1}]]
        set t1 [lindex $t $i]
        if {$t1 <= $ta} continue
        if {$t0 >= $tb} break
        set y0 [lindex $y [expr {$i-1}]]
        set y1 [lindex $y $i]
        set a [expr {max($t0, $ta)}]
        set b [expr {min($t1, $tb)}]
        if {$b <= $a} continue
        set ya [expr {$y0 + ($y1 - $y0) * ($a - $t0) / ($t1 - $t0)}]
        set yb [expr {$y0 + ($y1 - $y0) * ($b - $t0) / ($t1 - $t0)}]
        set q [expr {$q + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return $q
}

# Value of y at time x (linear interpolation).
proc uscurve::char::measure::at {t y x} {
    set n [llength $t]
    if {$x <= [lindex $t 0]} { return [lindex $y 0] }
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $t $i]
        if {$t1 >= $x} {
            set t0 [lindex $t [expr {$i-1}]]
            set y0 [lindex $y [expr {$i-1}]]
            set y1 [lindex $y $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $y end]
}

# One transient point.
#   waves: {t vin vout iout iin}; in_edge/out_edge: rise|fall; th: threshold dict
#   (fractions); vdd; tramp: {start end} of the input ramp; derate: slew derate.
# Returns dict: delay transition rc1 rc2 qin (input charge over the whole input ramp),
#   tsettle (last time the output is outside 0.5 % of its final value), final (V).
proc uscurve::char::measure::point {waves in_edge out_edge th vdd tramp derate} {
    lassign $waves t vin vout iout iin
    lassign $tramp ts te
    set in_mid  [expr {[dict get $th input_$in_edge] * $vdd}]
    set out_mid [expr {[dict get $th output_$out_edge] * $vdd}]
    set lo [expr {[dict get $th slew_lower_$out_edge] * $vdd}]
    set hi [expr {[dict get $th slew_upper_$out_edge] * $vdd}]
    set tin [cross $t $vin $in_mid $in_edge first]
    set tout [cross $t $vout $out_mid $out_edge last]
    if {$tin eq "" || $tout eq ""} {
        return -code error "no $in_edge input or $out_edge output crossing"
    }
    if {$out_edge eq "rise"} {
        set a [cross $t $vout $lo rise last]; set b [cross $t $vout $hi rise last]
    } else {
        set a [cross $t $vout $hi fall last]; set b [cross $t $vout $lo fall last]
    }
    if {$a eq "" || $b eq ""} { return -code error "output transition thresholds not crossed" }
    set tr [expr {($b - $a) / $derate}]
    # receiver capacitances: input charge between the input's slew thresholds and its
    # delay threshold, over the voltage change between them
    set ilo [expr {[dict get $th slew_lower_$in_edge] * $vdd}]
    set ihi [expr {[dict get $th slew_upper_$in_edge] * $vdd}]
    if {$in_edge eq "rise"} {
        set ta [cross $t $vin $ilo rise first]; set tb [cross $t $vin $ihi rise first]
        set v1a $ilo; set v2b $ihi
    } else {
        set ta [cross $t $vin $ihi fall first]; set tb [cross $t $vin $ilo fall first]
        set v1a $ihi; set v2b $ilo
    }
    set q1 [integral $t $iin $ta $tin]
    set q2 [integral $t $iin $tin $tb]
    set rc1 [expr {$q1 / ($in_mid - $v1a)}]
    set rc2 [expr {$q2 / ($v2b - $in_mid)}]
    set qin [integral $t $iin $ts $te]
    # settling: last sample outside 0.5 % of the final value
    set vf [lindex $vout end]
    set band [expr {0.005 * $vdd}]
    set ks 0
    for {set i [expr {[llength $vout]-1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $vout $i] - $vf) > $band} { set ks [expr {$i+1}]; break }
    }
    if {$ks >= [llength $t]} { set ks [expr {[llength $t]-1}] }
    return [dict create delay [expr {$tout - $tin}] transition $tr rc1 $rc1 rc2 $rc2 \
                qin $qin tin $tin tsettle [lindex $t $ks] ksettle $ks final $vf]
}
