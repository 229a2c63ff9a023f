# uscurve::sta::ccs -- checks of the CCS data and capacitances of our Liberty.
#
# A. Charge. Every output_current vector, integrated with trapezoids over index_3 (times)
#    x values (currents), unit-converted, is C_load * dV with C_load its index_2 and dV
#    +supply (rise) or -supply (fall); gate ccs_charge_rel. A vector whose charge has the
#    wrong sign fails its sign check (rise currents carry positive charge into the load,
#    fall negative). The largest current alone is no sign test: a fast input's Miller
#    kick can outweigh a weak driver's peak (nor2_1 B->Y rise at 10 ps does).
#       charge_checks LIB                -> list of check dicts (one per vector)
#       waveform_checks LIB              -> the vectors' rebuilt delay/slew against the NLDM
# B. ccs_ceff. OpenSTA (a child `sta` process: a crash there is an error, not ours) reads
#    our Liberty, a design with one instance per point and a SPEF giving each output net a
#    pi load (C1 at the driver pin, R to the output port, C2 there), and times it with
#    `set_delay_calculator ccs_ceff`. Arrivals and slews come from the path API
#    (pin properties arrival_max_<rf> / slew_max_<rf>, find_timing_paths to the port), as
#    report_dcalc crashes under ccs_ceff. The reference is a direct ngspice run of the
#    same cell, same ideal input ramp, same pi load (spice/templates/ccs_rc.sp, `meas`).
#    Both the driver pin and the far end (the port) are compared: delay from the input's
#    delay threshold, and the 20-80 slew; gate direct_worst {rel abs_s}.
#    Point rule (fixed, npoints per arc and edge and corner, all inside the grid): point k
#    takes the cell's index_1[k+1] as input transition and index_2[5-k] as total load,
#    split C1 = C2 = total/2, and R = r_factors[k] * Rd, where Rd is the driver's
#    resistance read from the cell's own transition tables at that slew (slope over the
#    two largest loads / ln 4, mean of rise and fall) -- so the wire shields the driver
#    comparably at every corner. The points come from the good Liberty of the corner.
#       ceff_points CELL CORNER          -> list of point dicts per arc
#       direct CELL CORNER POINTS        -> ngspice reference per point and output edge
#       sta_run LIB CORNER ENTRIES       -> OpenSTA ccs_ceff per point and output edge
#       ceff_checks CORNER ?-lib LIB? ?-cells C? -> list of check dicts
# C. Capacitances. capacitance, rise/fall_capacitance, the pin-level receiver_capacitance
#    tables and the timing groups' receiver_capacitance tables against an independent
#    ngspice charge integration (spice/templates/cap_integ.sp, `meas integ` between input
#    crossings found by `meas when`). Tolerance: ccs_charge_rel (these are charges over
#    voltages, the same quantity gate A bounds); a factor 2 is 100 %, a swap of rc1/rc2
#    where they differ is the difference between them.
#       cap_checks CORNER ?-lib LIB? ?-cells C? ?-sample N? -> list of check dicts
#                                        (-sample: N of the pin-level index points, evenly
#                                        spread, with the middle one, and one group point)
# E. figures ?-corners C?  records the worst figures via uscurve::report::record.
#
# Every failed ngspice run or meas is an error naming its deck (uscurve::spice).

package require uscurve::core
package require uscurve::spice
package require uscurve::char
package require uscurve::liberty
package require uscurve::report

namespace eval uscurve::sta::ccs {
    variable npoints 5
    variable r_factors {0.1 0.25 0.5 1.0 2.0}
    variable c1_share 0.5
    # the pin-level receiver points: every index_1 at the smallest load; timing-group
    # points (index_1 k, index_2 j) on top of those
    variable cap_group_points {{1 2} {3 4} {5 6} {6 1}}
    variable libcache
    array set libcache {}
}

# ------------------------------------------------------------------ libraries

proc uscurve::sta::ccs::cells {} { return [uscurve::char::library_cells] }

# Our Liberty of a corner and cells (default the library's); made from code
# (characterize + write_liberty, both cached).
proc uscurve::sta::ccs::lib_file {corner {cells {}}} {
    return [uscurve::sta::liberty_file $corner extracted $cells]
}

proc uscurve::sta::ccs::read_lib {path} {
    variable libcache
    set key "$path|[file mtime $path]|[file size $path]"
    if {![info exists libcache($key)]} {
        set libcache($key) [uscurve::liberty::parse_file $path]
    }
    return $libcache($key)
}

proc uscurve::sta::ccs::nums {s} {
    return [lmap x [split [string map {, " " \" " "} $s] " "] { if {$x eq ""} continue; set x }]
}

# SI scales and supply of a parsed library.
proc uscurve::sta::ccs::lib_units {lib} {
    set u [dict create]
    dict set u time [uscurve::char::unit_scale [uscurve::liberty::value $lib time_unit] s]
    dict set u current [uscurve::char::unit_scale [uscurve::liberty::value $lib current_unit] A]
    set clu [uscurve::liberty::find $lib capacitive_load_unit]
    lassign [lmap a [lindex $clu 2] {uscurve::liberty::unquote $a}] cv cu
    dict set u capacitance [expr {$cv * [uscurve::char::unit_scale 1$cu F]}]
    dict set u vdd [uscurve::liberty::value $lib nom_voltage]
    return $u
}

# The output pin and its timing groups of a cell: list of {output related_pin
# timing_group when label}, label naming the group in checks: the related pin, with
# its `when` where it has one, or "default" for a pin's group without `when` beside
# conditional ones.
proc uscurve::sta::ccs::timing_groups {cellg} {
    set out {}
    foreach p [uscurve::liberty::children $cellg pin] {
        if {[uscurve::liberty::value $p direction] ne "output"} continue
        set conds {}
        foreach t [uscurve::liberty::children $p timing] {
            if {[uscurve::sta::when_of $t] ne ""} { dict set conds [uscurve::liberty::value $t related_pin] 1 }
        }
        foreach t [uscurve::liberty::children $p timing] {
            set rp [uscurve::liberty::value $t related_pin]
            set w [uscurve::sta::when_of $t]
            set label [expr {$w ne "" ? "$rp|$w" : ([dict exists $conds $rp] ? "$rp|default|[uscurve::liberty::value $t timing_sense]" : $rp)}]
            lappend out [list [uscurve::liberty::name $p] $rp $t $w $label]
        }
    }
    return $out
}

# The arc (uscurve::char::cell_info) of a timing group label; "" for a default group.
proc uscurve::sta::ccs::group_arc {cell label} {
    foreach a [dict get [uscurve::char::cell_info $cell] arcs] {
        if {[dict get $a id] eq $label} { return $a }
    }
    return ""
}

# ------------------------------------------------------------------ A. charge

proc uscurve::sta::ccs::trapz {t y} {
    set q 0.0
    for {set k 1} {$k < [llength $t]} {incr k} {
        set q [expr {$q + 0.5 * ([lindex $y $k] + [lindex $y $k-1]) * ([lindex $t $k] - [lindex $t $k-1])}]
    }
    return $q
}

proc uscurve::sta::ccs::charge_checks {libpath} {
    set lib [read_lib $libpath]
    set u [lib_units $lib]
    set rel [uscurve::spec gates ccs_charge_rel]
    set vdd [dict get $u vdd]
    set out {}
    foreach cellg [uscurve::liberty::cells $lib] {
        set cell [uscurve::liberty::name $cellg]
        foreach tg [timing_groups $cellg] {
            lassign $tg opin rpin t when label
            foreach edge {rise fall} {
                set oc [uscurve::liberty::find $t output_current_$edge]
                if {$oc eq ""} { uscurve::fail "$libpath: $cell $rpin->$opin has no output_current_$edge" }
                set k 0
                foreach v [uscurve::liberty::children $oc vector] {
                    set d [uscurve::liberty::table $v]
                    set slew [lindex [dict get $d index_1] 0]
                    set load [lindex [dict get $d index_2] 0]
                    set ts [dict get $d index_3]
                    set is [lindex [dict get $d values] 0]
                    if {[llength $ts] != [llength $is] || [llength $ts] < 2} {
                        uscurve::fail "$libpath: $cell $rpin->$opin output_current_$edge vector $k: [llength $ts] times, [llength $is] currents"
                    }
                    set q [expr {[trapz $ts $is] * [dict get $u time] * [dict get $u current]}]
                    set ref [expr {$load * [dict get $u capacitance] * ($edge eq "rise" ? $vdd : -$vdd)}]
                    set sign_ok [expr {$q * $ref > 0}]
                    set c [uscurve::report::check ccs_charge $q $ref $rel]
                    dict set c pass [expr {[dict get $c pass] && $sign_ok}]
                    lappend out [dict merge $c [dict create cell $cell arc $label->$opin edge $edge \
                        vector $k slew $slew load $load sign_ok $sign_ok \
                        npoints [llength $ts] lib [file tail $libpath]]]
                    incr k
                }
            }
        }
    }
    return $out
}

# A'. The waveform a vector stands for, as a CCS reader rebuilds it (OpenSTA: cumulative
# trapezoids of the currents at the vector's own times over C_load, linear between them):
# its delay (delay-threshold crossing - reference_time) and slew (slew thresholds,
# / derate) against the same Liberty's NLDM cell_<edge> / <edge>_transition at the
# vector's grid point; gate direct_worst. NLDM and vectors come from one waveform, so
# a miss here is lost in the vector's reduction to few points.
proc uscurve::sta::ccs::waveform_checks {libpath} {
    set lib [read_lib $libpath]
    set u [lib_units $lib]
    set vdd [dict get $u vdd]
    set g [uscurve::spec gates direct_worst]
    set h [uscurve::char::header]
    set th [dict get $h th]
    set out {}
    foreach cellg [uscurve::liberty::cells $lib] {
        set cell [uscurve::liberty::name $cellg]
        foreach tg [timing_groups $cellg] {
            lassign $tg opin rpin t when label
            foreach edge {rise fall} {
                set del [table_rows $t cell_$edge]
                set tr [table_rows $t ${edge}_transition]
                set i1 [dict get $del index_1]; set i2 [dict get $del index_2]
                set k 0
                foreach v [uscurve::liberty::children [uscurve::liberty::find $t output_current_$edge] vector] {
                    set d [uscurve::liberty::table $v]
                    set si [lsearch -exact -real $i1 [lindex [dict get $d index_1] 0]]
                    set cj [lsearch -exact -real $i2 [lindex [dict get $d index_2] 0]]
                    set c [expr {[lindex [dict get $d index_2] 0] * [dict get $u capacitance]}]
                    set ts [lmap x [dict get $d index_3] {expr {$x * [dict get $u time]}}]
                    set is [lmap x [lindex [dict get $d values] 0] {expr {$x * [dict get $u current]}}]
                    set v0 [expr {$edge eq "rise" ? 0.0 : $vdd}]
                    set vs [list $v0]
                    for {set n 1} {$n < [llength $ts]} {incr n} {
                        lappend vs [expr {[lindex $vs end] + 0.5 * ([lindex $is $n] + [lindex $is $n-1]) * ([lindex $ts $n] - [lindex $ts $n-1]) / $c}]
                    }
                    set mid [uscurve::char::measure::cross $ts $vs [expr {[dict get $th output_$edge] * $vdd}] $edge last]
                    set lo [uscurve::char::measure::cross $ts $vs [expr {[dict get $th slew_lower_$edge] * $vdd}] $edge last]
                    set hi [uscurve::char::measure::cross $ts $vs [expr {[dict get $th slew_upper_$edge] * $vdd}] $edge last]
                    if {$mid eq "" || $lo eq "" || $hi eq ""} {
                        set dl Inf; set sl Inf
                    } else {
                        set dl [expr {$mid - [uscurve::liberty::value $v reference_time] * [dict get $u time]}]
                        set sl [expr {abs($hi - $lo) / [dict get $h derate]}]
                    }
                    foreach {q got tab} [list delay $dl $del slew $sl $tr] {
                        set ref [expr {[lindex [dict get $tab values] $si $cj] * [dict get $u time]}]
                        set ck [uscurve::report::check ccs_vector_$q $got $ref [dict get $g rel] [dict get $g abs_s]]
                        lappend out [dict merge $ck [dict create cell $cell arc $label->$opin edge $edge vector $k \
                            quantity $q slew [lindex $i1 $si] load [lindex $i2 $cj] npoints [llength $ts]]]
                    }
                    incr k
                }
            }
        }
    }
    return $out
}

# ------------------------------------------------------------------ B. ccs_ceff vs ngspice

proc uscurve::sta::ccs::table_rows {t name} {
    set g [uscurve::liberty::find $t $name]
    if {$g eq ""} { uscurve::fail "timing group has no $name" }
    return [uscurve::liberty::table $g]
}

# Points of the fixed rule for every arc (state) of a cell at a corner, from the good
# Liberty (-lib, default our Liberty of the cell). An arc whose pin has several states
# is marked isolate: OpenSTA merges at the output pin the slews of every group of the
# pin pair (sta/opensta.tcl), so it is timed on a copy of the library holding only its
# own group of that pin pair (isolated_lib).
proc uscurve::sta::ccs::ceff_points {cell corner {libpath {}}} {
    variable npoints
    variable r_factors
    variable c1_share
    if {$libpath eq ""} { set libpath [lib_file $corner [list $cell]] }
    set lib [read_lib $libpath]
    set u [lib_units $lib]
    set cellg [uscurve::liberty::cell $lib $cell]
    set info [uscurve::char::cell_info $cell]
    set out {}
    foreach tg [timing_groups $cellg] {
        lassign $tg opin rpin t when label
        set arc [group_arc $cell $label]
        if {$arc eq ""} continue
        set side [dict get $arc side]
        set sense [dict get $arc sense]
        set isolate [expr {$when ne ""}]
        set tr(rise) [table_rows $t rise_transition]
        set tr(fall) [table_rows $t fall_transition]
        set del(rise) [table_rows $t cell_rise]
        set del(fall) [table_rows $t cell_fall]
        set i1 [dict get $tr(rise) index_1]
        set i2 [dict get $tr(rise) index_2]
        set n2 [llength $i2]
        if {[llength $i1] < $npoints + 1 || $n2 < $npoints + 1} {
            uscurve::fail "$cell: grid [llength $i1]x$n2 too small for $npoints ccs_ceff points"
        }
        set pts {}
        for {set k 0} {$k < $npoints} {incr k} {
            set si [expr {$k + 1}]
            set cj [expr {$npoints - $k}]
            set slew [lindex $i1 $si]
            set ctot [lindex $i2 $cj]
            # driver resistance from the transition slope over the two largest loads
            set rd 0.0
            foreach e {rise fall} {
                set row [lindex [dict get $tr($e) values] $si]
                set dt [expr {[lindex $row end] - [lindex $row end-1]}]
                set dc [expr {[lindex $i2 end] - [lindex $i2 end-1]}]
                set rd [expr {$rd + 0.5 * $dt * [dict get $u time] / ($dc * [dict get $u capacitance]) / log(4.0)}]
            }
            set r [expr {[lindex $r_factors $k] * $rd}]
            # settle window from the tables at this grid point
            set w 0.0
            foreach e {rise fall} {
                set w [expr {max($w, [lindex [dict get $del($e) values] $si $cj] + [lindex [dict get $tr($e) values] $si $cj])}]
            }
            set ctot_f [expr {$ctot * [dict get $u capacitance]}]
            lappend pts [dict create k $k slew $slew slew_s [expr {$slew * [dict get $u time]}] \
                ctot $ctot c1 [expr {$c1_share * $ctot_f}] c2 [expr {(1 - $c1_share) * $ctot_f}] \
                r $r window [expr {$w * [dict get $u time]}]]
        }
        lappend out [dict create cell $cell pin $rpin id $label when $when isolate $isolate output $opin side $side sense $sense points $pts]
    }
    return $out
}

proc uscurve::sta::ccs::side_sources {side vdd prefix} {
    set s ""
    dict for {p v} $side {
        set n [string tolower $p]
        append s "V${prefix}_$n $n 0 [expr {$v ? $vdd : 0}]\n"
    }
    return $s
}

proc uscurve::sta::ccs::th_map {} {
    set th [dict get [uscurve::char::header] th]
    return [dict create TH_IN_RISE [dict get $th input_rise] TH_IN_FALL [dict get $th input_fall] \
        TH_OUT_RISE [dict get $th output_rise] TH_OUT_FALL [dict get $th output_fall] \
        TH_LO_RISE [dict get $th slew_lower_rise] TH_HI_RISE [dict get $th slew_upper_rise] \
        TH_LO_FALL [dict get $th slew_lower_fall] TH_HI_FALL [dict get $th slew_upper_fall]]
}

proc uscurve::sta::ccs::e {x} { return [format %.9e $x] }

# Input ramp of an edge: {ts te v0 v1} for a 20-80 transition of slew seconds.
proc uscurve::sta::ccs::ramp {edge slew vdd} {
    set h [uscurve::char::header]
    set th [dict get $h th]
    set full [expr {$slew * [dict get $h derate] / ([dict get $th slew_upper_$edge] - [dict get $th slew_lower_$edge])}]
    set ts [expr {max(0.1 * $full, 1e-12)}]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    return [list $ts [expr {$ts + $full}] $v0 $v1]
}

# The ccs_rc job of one arc (dict from ceff_points) on a netlist kind.
# The placeholders the reference decks (ccs_rc, cap_integ) share: thresholds, cell and
# corner, models, netlist, supply, driven pin, output, side inputs, ports and points.
proc uscurve::sta::ccs::deck_map {cell corner kind vdd pin out side ports body args} {
    set netlist [uscurve::char::netlist $cell $kind $corner]
    return [dict merge [th_map] [dict create CELL $cell CORNER $corner NETLIST_KIND [file tail $kind] \
        MODELS [uscurve::spice::models_lines $corner -netlist $netlist -cells [list $cell]] NETLIST $netlist VDD $vdd \
        PIN $pin OUTPUT $out SIDE [side_sources $side $vdd side] PORTS [string tolower $ports] \
        POINTS $body {*}$args]]
}

proc uscurve::sta::ccs::direct_job {arc corner {kind extracted}} {
    set cell [dict get $arc cell]
    set info [uscurve::char::cell_info $cell]
    set vdd [dict get [uscurve::corner $corner] voltage]
    set pin [string tolower [dict get $arc pin]]
    set out [string tolower [dict get $arc output]]
    set body ""
    foreach pt [dict get $arc points] {
        foreach ein {rise fall} {
            set eout [uscurve::char::out_edge $ein [dict get $arc sense]]
            lassign [ramp $ein [dict get $pt slew_s] $vdd] ts te v0 v1
            set rc [expr {[dict get $pt r] * [dict get $pt c2]}]
            set tstop [expr {$te + 10.0 * [dict get $pt window] + 20.0 * $rc}]
            set tstep [expr {$tstop / 4000.0}]
            set tmax [expr {min($tstep, ($te - $ts) / 50.0)}]
            set k [dict get $pt k]
            set o $eout
            set LAST [expr {$o eq "rise" ? "rise=LAST" : "fall=LAST"}]
            set hi_lo [expr {$o eq "rise" ? [list vlo_rise vhi_rise] : [list vhi_fall vlo_fall]}]
            lassign $hi_lo a b
            append body "* point $k: $pin $ein, transition [e [dict get $pt slew_s]] s, C1 [e [dict get $pt c1]] F, R [e [dict get $pt r]] ohm, C2 [e [dict get $pt c2]] F\n"
            append body "setplot const\n"
            append body "alter @vin\[pwl\] = \[ 0 $v0 [e $ts] $v0 [e $te] $v1 \]\n"
            append body "alter c1 = [e [dict get $pt c1]]\nalter r1 = [e [dict get $pt r]]\nalter c2 = [e [dict get $pt c2]]\n"
            append body "tran [e $tstep] [e $tstop] 0 [e $tmax]\n"
            append body "meas tran tin when v($pin)=\$&vin_mid_$ein $ein=1\n"
            foreach {node tag} [list $out d far f] {
                append body "meas tran tm_$tag when v($node)=\$&vout_mid_$o $LAST\n"
                append body "meas tran ta_$tag when v($node)=\$&$a $LAST\n"
                append body "meas tran tb_$tag when v($node)=\$&$b $LAST\n"
                append body "let delay_$tag = tm_$tag - tin\n"
                append body "let slew_$tag = (tb_$tag - ta_$tag) / derate\n"
            }
            append body "let vend = v(far)\[length(v(far))-1\]\n"
            append body "echo \"@@ point $k in_edge $ein out_edge $o delay_drv \$&delay_d slew_drv \$&slew_d delay_far \$&delay_f slew_far \$&slew_f vend \$&vend\"\n"
            append body "set tp = \$curplot\nsetplot const\ndestroy \$tp\n"
        }
    }
    set map [deck_map $cell $corner $kind $vdd $pin $out [dict get $arc side] [dict get $info ports] $body \
        DERATE [dict get [uscurve::char::header] derate]]
    set deck [uscurve::spice::template ccs_rc $map]
    set tag [regsub -all {[^A-Za-z0-9_.+-]} "ccsrc_${cell}_[dict get $arc id]_${corner}_[file tail $kind]" _]
    return [uscurve::spice::job $tag $deck]
}

# A copy of a Liberty whose output pin keeps, of the timing groups related to pin `rpin`,
# only the one with that `when` (the other groups of the library unchanged).
proc uscurve::sta::ccs::isolated_lib {in cell opin rpin when out} {
    set lib [uscurve::liberty::modify [uscurve::liberty::parse_file $in] [list [list cell $cell] [list pin $opin]] \
                 [list uscurve::sta::ccs::KeepGroup $rpin $when]]
    uscurve::liberty::write_file $lib $out
    return $out
}

proc uscurve::sta::ccs::KeepGroup {rpin when pin} {
    set ch {}
    set kept 0
    foreach t [uscurve::liberty::children $pin] {
        if {[uscurve::liberty::type $t] eq "timing" && [uscurve::liberty::value $t related_pin] eq $rpin} {
            if {[uscurve::sta::when_of $t] ne $when} continue
            incr kept
        }
        lappend ch $t
    }
    if {$kept != 1} { uscurve::fail "isolated_lib: $kept timing groups of related_pin $rpin with when '$when'" }
    return [uscurve::liberty::set_children $pin $ch]
}

# Direct ngspice reference of arcs (list from ceff_points): per arc a dict
# "k out_edge" -> {delay_drv slew_drv delay_far slew_far} (seconds).
proc uscurve::sta::ccs::direct {arcs corner {kind extracted}} {
    set vdd [dict get [uscurve::corner $corner] voltage]
    set jobs [lmap arc $arcs {direct_job $arc $corner $kind}]
    set results [uscurve::spice::run_jobs $jobs]
    set out {}
    foreach arc $arcs res $results {
        set d {}
        foreach r [dict get $res records] {
            if {[lindex $r 0] ne "point"} continue
            set m [lrange $r 2 end]
            set vf [expr {[dict get $m out_edge] eq "rise" ? $vdd : 0.0}]
            if {abs([dict get $m vend] - $vf) > 0.01 * $vdd} {
                uscurve::fail "deck [dict get $res deck] point [lindex $r 1] [dict get $m in_edge]: far end did not settle (ends at [dict get $m vend] V)"
            }
            dict set d "[lindex $r 1] [dict get $m out_edge]" $m
        }
        if {[dict size $d] != 2 * [llength [dict get $arc points]]} {
            uscurve::fail "deck [dict get $res deck]: [dict size $d] results for [llength [dict get $arc points]] points"
        }
        lappend out $d
    }
    return $out
}

# OpenSTA ccs_ceff on one library: one instance per (arc, point). Returns per arc a dict
# "k out_edge" -> {delay_drv slew_drv delay_far slew_far} (seconds).
proc uscurve::sta::ccs::sta_run {libpath corner arcs {tag run}} {
    set dir [uscurve::build_dir ccs $corner $tag]
    set lib [read_lib $libpath]
    set u [lib_units $lib]
    set ts [dict get $u time]
    set cs [dict get $u capacitance]
    set ports {}; set decl ""; set inst ""; set spef ""; set sdc ""
    set n 0
    set entries {}
    foreach arc $arcs {
        set info [uscurve::char::cell_info [dict get $arc cell]]
        foreach pt [dict get $arc points] {
            set conns {}
            lappend ports in_$n out_$n
            append decl "  input in_$n;\n  output out_$n;\n"
            lappend conns ".[dict get $arc pin](in_$n)" ".[dict get $arc output](out_$n)"
            dict for {sp sv} [dict get $arc side] {
                lappend ports s_${n}_$sp
                append decl "  input s_${n}_$sp;\n"
                lappend conns ".$sp\(s_${n}_$sp)"
                append sdc "set_case_analysis $sv \[get_ports s_${n}_$sp\]\n"
                # the side input's own arcs would merge their slews at the output pin
                append sdc "set_disable_timing -from $sp -to [dict get $arc output] \[get_cells u$n\]\n"
            }
            append inst "  [dict get $arc cell] u$n ([join $conns {, }]);\n"
            append sdc "set_input_transition [expr {[dict get $pt slew_s] / $ts}] \[get_ports in_$n\]\n"
            set c1 [expr {[dict get $pt c1] / $cs}]
            set c2 [expr {[dict get $pt c2] / $cs}]
            append spef "\n*D_NET out_$n [format %.9g [expr {$c1 + $c2}]]\n*CONN\n*I u$n:[dict get $arc output] O\n*P out_$n O\n"
            append spef "*CAP\n1 u$n:[dict get $arc output] [format %.9g $c1]\n2 out_$n [format %.9g $c2]\n"
            append spef "*RES\n1 u$n:[dict get $arc output] out_$n [format %.9g [expr {[dict get $pt r] / 1e3}]]\n*END\n"
            lappend entries [list $n [dict get $arc cell] [dict get $arc pin] [dict get $arc output] [dict get $pt k]]
            incr n
        }
    }
    set v "module top ([join $ports {, }]);\n$decl$inst\endmodule\n"
    set sp "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"top\"\n*DATE \"0\"\n*VENDOR \"uscurve\"\n*PROGRAM \"uscurve\"\n*VERSION \"0\"\n"
    append sp "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]\n"
    append sp "*T_UNIT 1 NS\n*C_UNIT [expr {$cs / 1e-12}] PF\n*R_UNIT 1 KOHM\n*L_UNIT 1 HENRY\n$spef"
    uscurve::write_file [file join $dir top.v] $v
    uscurve::write_file [file join $dir top.spef] $sp
    uscurve::write_file [file join $dir top.sdc] $sdc
    set script "read_liberty [list [file normalize $libpath]]\nread_verilog top.v\nlink_design top\n"
    append script "read_spef top.spef\nsource top.sdc\nset_delay_calculator ccs_ceff\nsta::find_delays\n"
    append script "foreach e [list $entries] {\n"
    append script {    lassign $e n cell pin out k
    foreach rf {rise fall} {
        set drv [get_pins u$n/$out]
        set port [get_ports out_$n]
        # pin properties first: they bring the arrivals up to date (find_timing_paths
        # -from on a fresh ccs_ceff graph crashes this sta)
        set line "@@ $n $rf [get_property $drv arrival_max_$rf] [get_property $drv slew_max_$rf]"
        set pe [find_timing_paths -from [get_ports in_$n] -${rf}_to $port -unconstrained]
        if {[llength $pe] != 1} { puts "@@ error $n $rf no path"; continue }
        puts "$line [expr {[$pe data_arrival_time] / 1e-9}] [get_property $port slew_max_$rf]"
    }
}
    append script "}\nputs \"@@ end\"\n"
    uscurve::write_file [file join $dir run.tcl] $script
    set exe [info nameofexecutable]
    if {![string match *sta $exe]} { set exe sta }
    set cwd [pwd]
    cd $dir
    set status [catch {exec $exe -no_init -no_splash -exit run.tcl 2>@1} out]
    cd $cwd
    uscurve::write_file [file join $dir sta.log] $out
    if {![string match "*@@ end*" $out]} {
        uscurve::fail "OpenSTA ccs_ceff run in [file join $dir run.tcl] did not finish (library [file tail $libpath]): [string range $out end-400 end]"
    }
    set res {}
    foreach line [split $out \n] {
        if {![string match "@@ *" $line] || [lindex $line 1] eq "end"} continue
        if {[lindex $line 1] eq "error"} {
            uscurve::fail "OpenSTA ccs_ceff run in [file join $dir run.tcl]: [lrange $line 2 end]"
        }
        lassign $line - n rf dd sd df sf
        dict set res "$n $rf" [dict create delay_drv [expr {$dd * $ts}] slew_drv [expr {$sd * $ts}] \
                                    delay_far [expr {$df * $ts}] slew_far [expr {$sf * $ts}]]
    }
    set out {}
    set n 0
    foreach arc $arcs {
        set d {}
        foreach pt [dict get $arc points] {
            foreach rf {rise fall} {
                if {![dict exists $res "$n $rf"]} { uscurve::fail "OpenSTA ccs_ceff run in $dir: no result for u$n $rf" }
                dict set d "[dict get $pt k] $rf" [dict get $res "$n $rf"]
            }
            incr n
        }
        lappend out $d
    }
    return $out
}

# ccs_ceff (our Liberty, or -lib) against the direct ngspice reference (good netlist).
# One check per (cell, arc, point, out edge, quantity); quantities delay_drv slew_drv
# delay_far slew_far.
uscurve::define_cmd_args "uscurve::sta::ccs::ceff_checks" {corner [-lib file] [-cells cells] [-tag tag]}
proc uscurve::sta::ccs::ceff_checks {corner args} {
    uscurve::parse_key_args uscurve::sta::ccs::ceff_checks args keys {-lib -cells -tag}
    set cells [expr {[info exists keys(-cells)] ? [uscurve::char::full_names $keys(-cells)] : [cells]}]
    set libpath [expr {[info exists keys(-lib)] ? $keys(-lib) : [lib_file $corner $cells]}]
    set tag [expr {[info exists keys(-tag)] ? $keys(-tag) : "good"}]
    set g [uscurve::spec gates direct_worst]
    set arcs {}
    foreach c $cells { lappend arcs {*}[ceff_points $c $corner $libpath] }
    set ref [direct $arcs $corner]
    # arcs of single-state pins on the library as it is; each conditional arc on its
    # isolated copy
    set plain [lmap a $arcs { if {[dict get $a isolate]} continue; set a }]
    set runs [expr {[llength $plain] ? [sta_run $libpath $corner $plain $tag] : {}}]
    set got {}
    foreach a $arcs {
        if {![dict get $a isolate]} {
            set runs [lassign $runs r]
            lappend got $r
            continue
        }
        set name [regsub -all {[^A-Za-z0-9_.+-]} "${tag}_[dict get $a cell]_[dict get $a id]" _]
        set iso [isolated_lib $libpath [dict get $a cell] [dict get $a output] [dict get $a pin] [dict get $a when] \
                     [file join [uscurve::build_dir ccs $corner isolated] $name.lib]]
        lappend got [lindex [sta_run $iso $corner [list $a] $name] 0]
    }
    set out {}
    foreach arc $arcs r $ref s $got {
        foreach pt [dict get $arc points] {
            foreach rf {rise fall} {
                set key "[dict get $pt k] $rf"
                foreach q {delay_drv slew_drv delay_far slew_far} {
                    set c [uscurve::report::check ccs_ceff_$q [dict get $s $key $q] [dict get $r $key $q] \
                               [dict get $g rel] [dict get $g abs_s]]
                    lappend out [dict merge $c [dict create cell [dict get $arc cell] \
                        arc [dict get $arc id]->[dict get $arc output] edge $rf quantity $q corner $corner \
                        k [dict get $pt k] slew [dict get $pt slew] ctot [dict get $pt ctot] r [dict get $pt r] \
                        lib [file tail $libpath]]]
                }
            }
        }
    }
    return $out
}

# ------------------------------------------------------------------ C. capacitances

proc uscurve::sta::ccs::cap_job {cell pin corner pts {kind extracted} {side {}} {label {}}} {
    set info [uscurve::char::cell_info $cell]
    set vdd [dict get [uscurve::corner $corner] voltage]
    if {$side eq ""} {
        foreach a [dict get $info arcs] { if {[dict get $a pin] eq $pin} { set side [dict get $a side] } }
    }
    if {$label eq ""} { set label $pin }
    set p [string tolower $pin]
    set body ""
    foreach pt $pts {
        lassign $pt key edge slew load
        lassign [ramp $edge $slew $vdd] ts te v0 v1
        set full [expr {$te - $ts}]
        set tstop [expr {$te + 0.05 * $full}]
        set tmax [expr {$full / 2000.0}]
        if {$edge eq "rise"} { set a vlo_rise; set b vhi_rise } else { set a vhi_fall; set b vlo_fall }
        append body "* $key: $pin $edge, transition [e $slew] s, load [e $load] F\n"
        append body "setplot const\nalter @vdrv\[pwl\] = \[ 0 $v0 [e $ts] $v0 [e $te] $v1 \]\nalter cl = [e $load]\n"
        append body "tran [e $tmax] [e $tstop] 0 [e $tmax]\n"
        append body "meas tran ta when v($p)=\$&$a $edge=1\n"
        append body "meas tran tm when v($p)=\$&vmid_$edge $edge=1\n"
        append body "meas tran tb when v($p)=\$&$b $edge=1\n"
        append body "meas tran q1 integ i(vsense) from=\$&ta to=\$&tm\n"
        append body "meas tran q2 integ i(vsense) from=\$&tm to=\$&tb\n"
        append body "meas tran qin integ i(vsense) from=[e $ts] to=[e $te]\n"
        append body "let c1 = q1 / (vmid_$edge - $a)\nlet c2 = q2 / ($b - vmid_$edge)\nlet cpin = abs(qin) / vdd\n"
        append body "echo \"@@ point [join $key _] c1 \$&c1 c2 \$&c2 cpin \$&cpin\"\n"
        append body "set tp = \$curplot\nsetplot const\ndestroy \$tp\n"
    }
    set map [deck_map $cell $corner $kind $vdd $p [string tolower [dict get $info output]] $side \
        [dict get $info ports] $body]
    set tag [regsub -all {[^A-Za-z0-9_.+-]} "capinteg_${cell}_${label}_${corner}_[file tail $kind]" _]
    return [uscurve::spice::job $tag [uscurve::spice::template cap_integ $map]]
}

# Capacitance checks of our Liberty (or -lib) at a corner.
uscurve::define_cmd_args "uscurve::sta::ccs::cap_checks" {corner [-lib file] [-cells cells]}
proc uscurve::sta::ccs::cap_checks {corner args} {
    variable cap_group_points
    uscurve::parse_key_args uscurve::sta::ccs::cap_checks args keys {-lib -cells -sample}
    set cells [expr {[info exists keys(-cells)] ? [uscurve::char::full_names $keys(-cells)] : [cells]}]
    set gpoints [expr {[info exists keys(-sample)] ? [lrange $cap_group_points 0 0] : $cap_group_points}]
    set libpath [expr {[info exists keys(-lib)] ? $keys(-lib) : [lib_file $corner $cells]}]
    set lib [read_lib $libpath]
    set u [lib_units $lib]
    set rel [uscurve::spec gates ccs_charge_rel]
    set cs [dict get $u capacitance]
    # the points come from the good Liberty's grid (same as the faulted one's); one
    # integration deck per arc (pin and side-input state); the default groups hold
    # their states' values (libgen.tcl) and are checked through them
    set jobs {}; set plan {}; set pinidx {}
    foreach cell $cells {
        set cellg [uscurve::liberty::cell $lib $cell]
        foreach tg [timing_groups $cellg] {
            lassign $tg opin rpin t when label
            set arc [group_arc $cell $label]
            if {$arc eq ""} continue
            set d [table_rows $t receiver_capacitance1_rise]
            set i1 [dict get $d index_1]; set i2 [dict get $d index_2]
            set pts {}
            # the pin-level points: every index_1 at the smallest load, or -sample N of them
            # (evenly spread) and the middle one the pin capacitances are read at
            set is [lsort -integer -unique [concat [uscurve::sta::sample_points [lsearch -all $i1 *] \
                [expr {[info exists keys(-sample)] ? $keys(-sample) : [llength $i1]}]] [expr {[llength $i1] / 2}]]]
            dict set pinidx $cell $rpin $is
            foreach edge {rise fall} {
                set ij {}
                foreach i $is { lappend ij [list $i 0] }
                lappend ij {*}$gpoints
                foreach x $ij {
                    lassign $x i j
                    lappend pts [list [list $edge $i $j] $edge [expr {[lindex $i1 $i] * [dict get $u time]}] \
                                     [expr {[lindex $i2 $j] * $cs}]]
                }
            }
            lappend jobs [cap_job $cell $rpin $corner $pts extracted [dict get $arc side] $label]
            lappend plan [list $cell $rpin $opin $t $i1 $i2 $label]
        }
    }
    set results [uscurve::spice::run_jobs $jobs]
    set out {}
    # per pin: the largest of its states' references (the pin-level values are the
    # largest over the pin's states, libgen.tcl)
    set pinref {}
    foreach p $plan res $results {
        lassign $p cell rpin opin t i1 i2 label
        set ref {}
        foreach r [dict get $res records] {
            if {[lindex $r 0] ne "point"} continue
            dict set ref [split [lindex $r 1] _] [lrange $r 2 end]
        }
        dict for {key m} $ref {
            dict for {q v} $m {
                if {![dict exists $pinref $cell $rpin $key $q] || $v > [dict get $pinref $cell $rpin $key $q]} {
                    dict set pinref $cell $rpin $key $q $v
                }
            }
        }
        dict set pindeck $cell $rpin [dict get $res deck]
        dict set pingrid $cell $rpin [list $i1 $i2]
        set base [dict create cell $cell pin $rpin corner $corner lib [file tail $libpath] deck [dict get $res deck]]
        # timing group tables at the chosen points (and the whole smallest-load column)
        foreach k {1 2} {
            foreach e {rise fall} {
                set vals [dict get [table_rows $t receiver_capacitance${k}_$e] values]
                dict for {key m} $ref {
                    lassign $key ee i j
                    if {$ee ne $e} continue
                    lappend out [dict merge [uscurve::report::check receiver_capacitance${k}_$e \
                        [expr {[lindex $vals $i $j] * $cs}] [dict get $m c$k] $rel] \
                        $base [dict create where timing arc $label->$opin attr receiver_capacitance${k}_$e \
                                   edge $e i $i j $j slew [lindex $i1 $i] load [lindex $i2 $j]]]
                }
            }
        }
    }
    dict for {cell pins} $pinref {
        dict for {rpin ref} $pins {
            lassign [dict get $pingrid $cell $rpin] i1 i2
            set pg [lindex [uscurve::liberty::children [uscurve::liberty::cell $lib $cell] pin $rpin] 0]
            set base [dict create cell $cell pin $rpin corner $corner lib [file tail $libpath] deck [dict get $pindeck $cell $rpin]]
            # pin capacitances at the middle index_1 point, smallest load
            set mid [expr {[llength $i1] / 2}]
            foreach e {rise fall} {
                set cref($e) [dict get $ref [list $e $mid 0] cpin]
                set got [uscurve::liberty::value $pg ${e}_capacitance]
                lappend out [dict merge [uscurve::report::check ${e}_capacitance [expr {$got * $cs}] $cref($e) $rel] \
                                 $base [dict create where pin attr ${e}_capacitance edge $e i $mid j 0]]
            }
            set got [uscurve::liberty::value $pg capacitance]
            lappend out [dict merge [uscurve::report::check capacitance [expr {$got * $cs}] \
                                         [expr {($cref(rise) + $cref(fall)) / 2}] $rel] \
                             $base [dict create where pin attr capacitance edge both i $mid j 0]]
            # pin-level receiver capacitance tables: every index_1 at the smallest load
            set rg [uscurve::liberty::find $pg receiver_capacitance]
            if {$rg eq ""} { uscurve::fail "$cell pin $rpin has no receiver_capacitance group" }
            foreach k {1 2} {
                foreach e {rise fall} {
                    set tab [uscurve::liberty::find $rg receiver_capacitance${k}_$e]
                    if {$tab eq ""} { uscurve::fail "$cell pin $rpin has no receiver_capacitance${k}_$e" }
                    set vals [lindex [dict get [uscurve::liberty::table $tab] values] 0]
                    foreach i [dict get $pinidx $cell $rpin] {
                        lappend out [dict merge [uscurve::report::check receiver_capacitance${k}_$e \
                            [expr {[lindex $vals $i] * $cs}] [dict get $ref [list $e $i 0] c$k] $rel] \
                            $base [dict create where pin attr receiver_capacitance${k}_$e edge $e i $i j 0 \
                                       slew [lindex $i1 $i] load [lindex $i2 0]]]
                    }
                }
            }
        }
    }
    return $out
}

# ------------------------------------------------------------------ faults as data

# A copy of a Liberty file with one output_current vector's currents negated.
proc uscurve::sta::ccs::plant_sign_flip {in out cell arc_pin edge vector} {
    set lib [uscurve::liberty::parse_file $in]
    set opin [dict get [uscurve::char::cell_info $cell] output]
    set lib [uscurve::liberty::modify $lib [list [list cell $cell] [list pin $opin]] \
        [list uscurve::sta::ccs::FlipIn $arc_pin $edge $vector]]
    uscurve::liberty::write_file $lib $out
    return $out
}

proc uscurve::sta::ccs::FlipIn {arc_pin edge vector pin} {
    set ch {}
    set done 0
    foreach t [uscurve::liberty::children $pin] {
        if {[uscurve::liberty::type $t] eq "timing" && [uscurve::liberty::value $t related_pin] eq $arc_pin} {
            set tch {}
            foreach g [uscurve::liberty::children $t] {
                if {[uscurve::liberty::type $g] eq "output_current_$edge"} {
                    set vs {}
                    set k 0
                    foreach v [uscurve::liberty::children $g] {
                        if {[uscurve::liberty::type $v] eq "vector" && $k == $vector} {
                            set vch {}
                            foreach a [uscurve::liberty::children $v] {
                                if {[uscurve::liberty::type $a] eq "values"} {
                                    set nums [nums [lindex $a 2 0]]
                                    set a [list complex values [list "\"[join [lmap x $nums {uscurve::fmt [expr {-$x}]}] {, }]\""]]
                                    set done 1
                                }
                                lappend vch $a
                            }
                            set v [uscurve::liberty::set_children $v $vch]
                        }
                        if {[uscurve::liberty::type $v] eq "vector"} { incr k }
                        lappend vs $v
                    }
                    set g [uscurve::liberty::set_children $g $vs]
                }
                lappend tch $g
            }
            set t [uscurve::liberty::set_children $t $tch]
        }
        lappend ch $t
    }
    if {!$done} { uscurve::fail "plant_sign_flip: no output_current_$edge vector $vector on arc $arc_pin" }
    return [uscurve::liberty::set_children $pin $ch]
}

# A copy of a Liberty file with a pin's receiver_capacitance1_EDGE and 2_EDGE swapped
# (pin level, and in every timing group related to that pin when -timing is given).
proc uscurve::sta::ccs::plant_rc_swap {in out cell pin edge} {
    set lib [uscurve::liberty::parse_file $in]
    set lib [uscurve::liberty::modify $lib [list [list cell $cell] [list pin $pin] receiver_capacitance] \
        [list uscurve::sta::ccs::SwapIn $edge]]
    uscurve::liberty::write_file $lib $out
    return $out
}

proc uscurve::sta::ccs::SwapIn {edge g} {
    set ch {}
    foreach c [uscurve::liberty::children $g] {
        set ty [uscurve::liberty::type $c]
        if {$ty eq "receiver_capacitance1_$edge"} {
            set c [lreplace $c 1 1 receiver_capacitance2_$edge]
        } elseif {$ty eq "receiver_capacitance2_$edge"} {
            set c [lreplace $c 1 1 receiver_capacitance1_$edge]
        }
        lappend ch $c
    }
    return [uscurve::liberty::set_children $g $ch]
}

# Characterise a netlist file (e.g. a faulted extraction) at a corner and write its
# Liberty to OUT. The netlist kind is the file's name, run from its folder.
proc uscurve::sta::ccs::lib_from_netlist {netlist cell corner out} {
    set cwd [pwd]
    cd [file dirname [file normalize $netlist]]
    set kind [file tail $netlist]
    set rc [catch {
        uscurve::char::characterize -cells [list $cell] -corner $corner -netlist $kind
        uscurve::char::write_liberty -corner $corner -netlist $kind -cells [list $cell] -file [file normalize $out]
    } err opts]
    cd $cwd
    if {$rc} { return -options $opts $err }
    return $out
}

# ------------------------------------------------------------------ E. figures

proc uscurve::sta::ccs::failing {checks} {
    return [lmap c $checks { if {[dict get $c pass]} continue; set c }]
}

uscurve::define_cmd_args "uscurve::sta::ccs::figures" {[-corners corners] [-cells cells]}
proc uscurve::sta::ccs::figures {args} {
    uscurve::parse_key_args uscurve::sta::ccs::figures args keys {-corners -cells}
    set corners [expr {[info exists keys(-corners)] ? $keys(-corners) : [uscurve::kit::default_corners]}]
    set cells [uscurve::char::full_names [expr {[info exists keys(-cells)] ? $keys(-cells) : [cells]}]]
    set recorded {}
    set dw [uscurve::spec gates direct_worst]
    set rel [uscurve::spec gates ccs_charge_rel]
    foreach corner $corners {
        set lib [lib_file $corner $cells]
        set a [charge_checks $lib]
        foreach cell $cells {
            set cc [lmap c $a { if {[dict get $c cell] ne $cell} continue; set c }]
            set w [uscurve::report::worst $cc]
            lappend recorded [uscurve::report::record ccs_charge_${corner}_$cell [dict merge [dict remove $w figure deck] [dict create \
                kind ccs_charge cell $cell corner $corner measured [dict get $w err_rel] bound $rel vectors [llength $cc] \
                sign_failures [llength [lmap c $cc { if {[dict get $c sign_ok]} continue; set c }]] \
                failures [llength [failing $cc]] \
                command "uscurve::sta::ccs::charge_checks \[uscurve::sta::ccs::lib_file $corner\]"]]]
        }
        set wv [waveform_checks $lib]
        foreach cell $cells {
            foreach q {delay slew} {
                set cc [lmap c $wv { if {[dict get $c cell] ne $cell || [dict get $c quantity] ne $q} continue; set c }]
                set w [uscurve::report::worst $cc]
                lappend recorded [uscurve::report::record ccs_vector_${q}_${corner}_$cell [dict merge [dict remove $w figure deck] [dict create \
                    kind ccs_vector cell $cell corner $corner measured [dict get $w err_rel] bound [dict get $dw rel] bound_abs_s [dict get $dw abs_s] \
                    vectors [llength $cc] failures [llength [failing $cc]] \
                    command "uscurve::sta::ccs::waveform_checks \[uscurve::sta::ccs::lib_file $corner\]"]]]
            }
        }
        set b [ceff_checks $corner -cells $cells]
        # per corner, cell and quantity: the figure the gate and the unmet list name (per
        # cell, so a run over any set of cells measures the same figure)
        foreach cell $cells {
            foreach q {delay_drv slew_drv delay_far slew_far} {
                set cc [lmap c $b { if {[dict get $c cell] ne $cell || [dict get $c quantity] ne $q} continue; set c }]
                if {![llength $cc]} continue
                set w [uscurve::report::worst $cc]
                set m [format %.4f [dict get $w err_rel]]
                lassign [uscurve::report::judge ccs_ceff/$corner/$cell/$q $m [expr {![llength [failing $cc]]}]] status why
                set qstatus($cell,$q) $status
                lappend recorded [uscurve::report::record ccs_ceff.$corner.$cell.$q [dict create kind ccs_ceff \
                    figure ccs_ceff/$corner/$cell/$q corner $corner cell $cell measured $m bound [dict get $dw rel] \
                    bound_abs_s [dict get $dw abs_s] points [llength $cc] failures [llength [failing $cc]] \
                    status $status why $why worst [dict remove $w figure deck] \
                    command "uscurve::sta::ccs::ceff_checks $corner -cells $cell"]]
            }
        }
        # per arc, edge and quantity: the detail behind them (a failing one is as its
        # cell's figure is: unmet when that is listed)
        foreach arc [lsort -unique [lmap c $b {list [dict get $c cell] [dict get $c arc]}]] {
            lassign $arc cell an
            set pin [regsub -all {[^A-Za-z0-9_.+-]} [lindex [split $an -] 0] _]
            foreach rf {rise fall} {
                foreach q {delay_drv slew_drv delay_far slew_far} {
                    set cc [lmap c $b { if {[dict get $c cell] ne $cell || [dict get $c arc] ne $an
                                            || [dict get $c edge] ne $rf || [dict get $c quantity] ne $q} continue; set c }]
                    set w [uscurve::report::worst $cc]
                    set nf [llength [failing $cc]]
                    lappend recorded [uscurve::report::record ccs_ceff_${corner}_${cell}_${pin}_${rf}_$q [dict merge [dict remove $w figure deck] [dict create \
                        kind ccs_ceff_arc figure ccs_ceff/$corner/$cell/$pin/$rf/$q \
                        corner $corner measured [dict get $w err_rel] bound [dict get $dw rel] bound_abs_s [dict get $dw abs_s] \
                        points [llength $cc] failures $nf status [expr {$nf ? $qstatus($cell,$q) : "pass"}] \
                        command "uscurve::sta::ccs::ceff_checks $corner -cells $cell"]]]
                }
            }
        }
        set c [cap_checks $corner -cells $cells]
        foreach cell $cells {
            foreach pin [lsort -unique [lmap x $c { if {[dict get $x cell] ne $cell} continue; dict get $x pin }]] {
                set cc [lmap x $c { if {[dict get $x cell] ne $cell || [dict get $x pin] ne $pin} continue; set x }]
                set w [uscurve::report::worst $cc]
                lappend recorded [uscurve::report::record cap_${corner}_${cell}_$pin [dict merge [dict remove $w figure deck] [dict create \
                    kind cap cell $cell pin $pin corner $corner measured [dict get $w err_rel] bound $rel checks [llength $cc] \
                    failures [llength [failing $cc]] \
                    command "uscurve::sta::ccs::cap_checks $corner -cells $cell"]]]
            }
        }
    }
    return $recorded
}
