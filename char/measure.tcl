# uscurve::char measurement code: crossings, delays, transitions and charges read from
# the characterisation waveforms (columns: time, input pin voltage, output voltage,
# output current into the load, input current into the pin). All in SI units.
#
# This file and ccs.tcl hold no dependency beyond Tcl 8.6: the measurement runs in the
# worker that ran the session (char/worker.tcl, a plain tclsh), as soon as it ends.
# The loops walk the lists with foreach (no lindex per sample), search sorted times by
# bisection and scan from the end where the last crossing is wanted; every value is the
# same arithmetic as a plain forward scan, so the results do not depend on the scan.

namespace eval uscurve::char::measure {}

# Columns of a binary rawfile written by ngspice's `write` (`set filetype=binary`, real
# data): a list of columns, the scale (time) first. The doubles are read as they were
# computed (no decimal text in between), native little-endian as ngspice writes them
# on this machine kind.
proc uscurve::char::measure::read_raw {path} {
    if {![file readable $path]} { return -code error "waveform file $path missing" }
    set fh [open $path r]
    fconfigure $fh -translation binary
    # the text header, line by line, then the doubles as one byte array
    set head ""
    while {[gets $fh line] >= 0 && $line ne "Binary:"} { append head $line\n }
    if {[eof $fh]} {
        close $fh
        return -code error "rawfile $path: no binary data (empty or not written by ngspice write)"
    }
    set data [read $fh]
    close $fh
    if {![regexp {No\. Variables:\s*(\d+)} $head -> nv] || ![regexp {No\. Points:\s*(\d+)} $head -> np]} {
        return -code error "rawfile $path: header without variable or point count"
    }
    if {![regexp {Flags:\s*real} $head]} { return -code error "rawfile $path: not real data" }
    if {[string length $data] < 8 * $nv * $np} {
        return -code error "rawfile $path: [expr {[string length $data] / 8}] values for $np points of $nv variables"
    }
    binary scan $data q[expr {$nv * $np}] flat
    switch -- $nv {
        5 {
            set c0 {}; set c1 {}; set c2 {}; set c3 {}; set c4 {}
            foreach {a b c d e} $flat { lappend c0 $a; lappend c1 $b; lappend c2 $c; lappend c3 $d; lappend c4 $e }
            return [list $c0 $c1 $c2 $c3 $c4]
        }
        default {
            set out {}
            for {set c 0} {$c < $nv} {incr c} {
                set col {}
                for {set k $c} {$k < [llength $flat]} {incr k $nv} { lappend col [lindex $flat $k] }
                lappend out $col
            }
            return $out
        }
    }
}

# Index of the last sample at or before time x (sorted times), at least 0.
proc uscurve::char::measure::index_at {t x} {
    set i [lsearch -sorted -real -bisect $t $x]
    return [expr {$i < 0 ? 0 : $i}]
}

# Time at which v crosses level in direction dir (rise|fall); which = first|last.
# The search runs over samples from..to (to: default the last).
proc uscurve::char::measure::cross {t v level dir {which last} {from 0} {to end}} {
    if {$from != 0 || $to ne "end"} {
        set t [lrange $t $from $to]
        set v [lrange $v $from $to]
    }
    if {$which eq "first"} {
        set tp [lindex $t 0]; set vp [lindex $v 0]
        if {$dir eq "rise"} {
            foreach t1 [lrange $t 1 end] vi [lrange $v 1 end] {
                if {$vp < $level && $vi >= $level} {
                    return [expr {$tp + ($level - $vp) * ($t1 - $tp) / double($vi - $vp)}]
                }
                set tp $t1; set vp $vi
            }
        } else {
            foreach t1 [lrange $t 1 end] vi [lrange $v 1 end] {
                if {$vp > $level && $vi <= $level} {
                    return [expr {$tp + ($level - $vp) * ($t1 - $tp) / double($vi - $vp)}]
                }
                set tp $t1; set vp $vi
            }
        }
        return {}
    }
    # the last crossing: walk back from the end; the pair (earlier, later) is the same
    set t1 [lindex $t end]; set vi [lindex $v end]
    set rt [lreverse [lrange $t 0 end-1]]
    set rv [lreverse [lrange $v 0 end-1]]
    if {$dir eq "rise"} {
        foreach t0 $rt vp $rv {
            if {$vp < $level && $vi >= $level} {
                return [expr {$t0 + ($level - $vp) * ($t1 - $t0) / double($vi - $vp)}]
            }
            set t1 $t0; set vi $vp
        }
    } else {
        foreach t0 $rt vp $rv {
            if {$vp > $level && $vi <= $level} {
                return [expr {$t0 + ($level - $vp) * ($t1 - $t0) / double($vi - $vp)}]
            }
            set t1 $t0; set vi $vp
        }
    }
    return {}
}

# Integral of y over t from ta to tb (trapezoids, ends interpolated).
proc uscurve::char::measure::integral {t y ta tb} {
    set n [llength $t]
    set q 0.0
    if {$n < 2 || $tb <= $ta} { return $q }
    # the first interval whose end lies after ta, and the last whose start lies before tb
    set i [index_at $t $ta]
    set j [expr {min($n - 1, [index_at $t $tb] + 1)}]
    set t0 [lindex $t $i]; set y0 [lindex $y $i]
    foreach t1 [lrange $t $i+1 $j] y1 [lrange $y $i+1 $j] {
        if {$t0 >= $ta && $t1 <= $tb} {
            # an interval inside the window
            set q [expr {$q + 0.5 * ($y0 + $y1) * ($t1 - $t0)}]
        } elseif {$t1 > $ta && $t0 < $tb} {
            set a [expr {max($t0, $ta)}]
            set b [expr {min($t1, $tb)}]
            set ya [expr {$y0 + ($y1 - $y0) * ($a - $t0) / ($t1 - $t0)}]
            set yb [expr {$y0 + ($y1 - $y0) * ($b - $t0) / ($t1 - $t0)}]
            set q [expr {$q + 0.5 * ($ya + $yb) * ($b - $a)}]
        }
        set t0 $t1; set y0 $y1
    }
    return $q
}

# Value of y at time x (linear interpolation).
proc uscurve::char::measure::at {t y x} {
    if {$x <= [lindex $t 0]} { return [lindex $y 0] }
    if {$x >= [lindex $t end]} { return [lindex $y end] }
    set i [lsearch -sorted -real -bisect $t $x]
    if {[lindex $t $i] == $x} { return [lindex $y $i] }
    set t0 [lindex $t $i]; set t1 [lindex $t $i+1]
    set y0 [lindex $y $i]; set y1 [lindex $y $i+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}]
}

# One transient point.
#   waves: {t vin vout iout iin}; in_edge/out_edge: rise|fall; th: threshold dict
#   (fractions); vdd; tramp: {start end} of the input ramp; derate: slew derate.
# Returns dict: delay transition rc1 rc2 qin (input charge over the whole input ramp),
#   tcross (the output's slew- and delay-threshold crossings, in time order), tsettle (last time the
#   output is outside 0.5 % of its final value), ksettle (its sample), final (V).
proc uscurve::char::measure::point {waves in_edge out_edge th vdd tramp derate} {
    lassign $waves t vin vout iout iin
    lassign $tramp ts te
    set in_mid  [expr {[dict get $th input_$in_edge] * $vdd}]
    set out_mid [expr {[dict get $th output_$out_edge] * $vdd}]
    set lo [expr {[dict get $th slew_lower_$out_edge] * $vdd}]
    set hi [expr {[dict get $th slew_upper_$out_edge] * $vdd}]
    # settling: last sample outside 0.5 % of the final value; every output crossing
    # lies at or before it
    set vf [lindex $vout end]
    set band [expr {0.005 * $vdd}]
    set n [llength $vout]
    set ks 0
    set i $n
    foreach x [lreverse $vout] {
        incr i -1
        if {abs($x - $vf) > $band} { set ks [expr {$i + 1}]; break }
    }
    if {$ks >= $n} { set ks [expr {$n - 1}] }
    # the input crosses its levels within the ramp
    set k0 [index_at $t $ts]
    set k1 [expr {min($n - 1, [index_at $t $te] + 1)}]
    set tin [cross $t $vin $in_mid $in_edge first $k0]
    set tout [cross $t $vout $out_mid $out_edge last 0 $ks]
    if {$tin eq "" || $tout eq ""} {
        return -code error "no $in_edge input or $out_edge output crossing"
    }
    if {$out_edge eq "rise"} {
        set a [cross $t $vout $lo rise last 0 $ks]; set b [cross $t $vout $hi rise last 0 $ks]
    } else {
        set a [cross $t $vout $hi fall last 0 $ks]; set b [cross $t $vout $lo fall last 0 $ks]
    }
    if {$a eq "" || $b eq ""} { return -code error "output transition thresholds not crossed" }
    set tr [expr {($b - $a) / $derate}]
    # receiver capacitances: input charge between the input's slew thresholds and its
    # delay threshold, over the voltage change between them
    set ilo [expr {[dict get $th slew_lower_$in_edge] * $vdd}]
    set ihi [expr {[dict get $th slew_upper_$in_edge] * $vdd}]
    if {$in_edge eq "rise"} {
        set ta [cross $t $vin $ilo rise first $k0]; set tb [cross $t $vin $ihi rise first $k0]
        set v1a $ilo; set v2b $ihi
    } else {
        set ta [cross $t $vin $ihi fall first $k0]; set tb [cross $t $vin $ilo fall first $k0]
        set v1a $ihi; set v2b $ilo
    }
    set q1 [integral $t $iin $ta $tin]
    set q2 [integral $t $iin $tin $tb]
    set rc1 [expr {$q1 / ($in_mid - $v1a)}]
    set rc2 [expr {$q2 / ($v2b - $in_mid)}]
    set qin [integral $t $iin $ts $te]
    return [dict create delay [expr {$tout - $tin}] transition $tr rc1 $rc1 rc2 $rc2 \
                qin $qin tin $tin tcross [lsort -real [list $a $tout $b]] tsettle [lindex $t $ks] ksettle $ks final $vf]
}

# The measurement of a combinational arc's transient point (arc kind combinational,
# arcs.tcl): waves from read_raw, m the point's job entry {in_edge out_edge ts te vf ccs},
# tol the settle tolerance (V). The point's dict, with its CCS vector where m asks.
proc uscurve::char::measure::transient {waves m th vdd derate tol} {
    set final [lindex $waves 2 end]
    if {abs($final - [dict get $m vf]) > $tol} {
        return -code error "output did not settle (ends at [format %.4g $final] V, [dict get $m out_edge] to [dict get $m vf] V)"
    }
    set r [point $waves [dict get $m in_edge] [dict get $m out_edge] $th $vdd [list [dict get $m ts] [dict get $m te]] $derate]
    if {[dict get $m ccs]} {
        dict set r ccs [uscurve::char::ccs::vector [lindex $waves 0] [lindex $waves 3] [dict get $m ts] \
                            [dict get $r ksettle] [dict get $r tin] [dict get $r tcross]]
    }
    return $r
}

# The leakage states of a session (arc kind leakage): from its `@@ truth KEY VOUT
# NAME CURRENT ...` records (KEY the input bits in the order of `inputs`, input sources
# named in:PIN), per state KEY a dict: power (W) drawn from the power rails (over the
# supplies named in `rails`, -V * I with I into the source's + node), input_power (the
# same over the input sources, reported apart), vout and the currents.
proc uscurve::char::measure::leakage {records rails inputs vdd} {
    set out {}
    foreach r $records {
        if {[lindex $r 0] ne "truth"} continue
        set key [lindex $r 1]
        set vout [lindex $r 2]
        set p 0.0; set pin 0.0
        set cur {}
        foreach {name i} [lrange $r 3 end] {
            if {![string is double -strict $i]} { return -code error "state $key: current of $name is '$i'" }
            dict set cur $name $i
            if {$name in $rails} {
                set p [expr {$p - $vdd * $i}]
            } elseif {[string match in:* $name]} {
                set k [lsearch -exact $inputs [string range $name 3 end]]
                if {$k < 0} { return -code error "state $key: no input [string range $name 3 end]" }
                set pin [expr {$pin - ([string index $key $k] ? $vdd : 0.0) * $i}]
            }
        }
        dict set out $key [dict create power $p input_power $pin vout $vout currents $cur]
    }
    return $out
}
