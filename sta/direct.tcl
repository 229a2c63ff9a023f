# uscurve::sta comparison with direct ngspice runs at points the tables never saw.
#
#   uscurve::sta::lib_units LIB                 {time S cap F}: SI per library unit
#   uscurve::sta::cell_grid LIB CELL            {index_1 index_2} of the cell's cell_rise
#   uscurve::sta::offgrid_points LIB CELL       list of {slew load where rule}, library units
#   uscurve::sta::reference -cell C -corner X ?-netlist kind? -points {{slew load} ..} (SI)
#       one ngspice session: per point, pin and input edge a dict
#       {out_edge delay slew vend tries} (SI), as a list per point of dict pin -> edge -> ..
#   uscurve::sta::grid_points LIB CELL          index points (positions 0, middle, last)
#   uscurve::sta::direct_compare -corner X ?-netlist kind? ?-cells {..}? ?-rule offgrid|grid? ?-liberty F?
#       ?-min_liberty F? ?-analysis max|min? ?-tag T? ?-sample N?
#       -sample N: a fixed sample of N points per cell, evenly spread over the rule's list;
#       without it, USCURVE_DIRECT_POINTS (set by the test suite) gives N for the off-grid
#       rule, and unset every point is checked
#
# The reference deck (spice/templates/ref_direct.sp) shares nothing with the
# characterisation but the netlist and the models: its ramps start at 0 and end at the
# supply in slew / (upper - lower) slew thresholds (spec thresholds, derate 1), and delay
# and slew are ngspice's own meas TRIG/TARG (input's first crossing of its delay
# threshold to the output's last crossing of its own; output slew thresholds, last
# crossings). A point whose output has not settled within settle_tol of its rail after
# max_retries window growths is an error naming the deck.

namespace eval uscurve::sta {}

proc uscurve::sta::unit_si {u} {
    set u [string tolower [string trim $u {" }]]
    if {![regexp {^([0-9.eE+-]*)\s*([munpfk]?)(s|f)$} $u -> n p b]} {
        uscurve::fail "cannot read Liberty unit '$u'"
    }
    if {$n eq ""} { set n 1 }
    return [expr {$n * [dict get {"" 1 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $p]}]
}

proc uscurve::sta::lib_units {lib} {
    set t [unit_si [uscurve::liberty::value $lib time_unit]]
    set clu [uscurve::liberty::find $lib capacitive_load_unit]
    if {$clu eq ""} { uscurve::fail "library [uscurve::liberty::name $lib] has no capacitive_load_unit" }
    lassign [lmap a [uscurve::liberty::args $clu] {uscurve::liberty::unquote $a}] n u
    return [dict create time $t cap [expr {$n * [unit_si 1$u]}]]
}

proc uscurve::sta::cell_grid {lib cell} {
    return [uscurve::liberty::cell_grid $lib $cell]
}

# Park-Miller minimal standard generator: deterministic on every Tcl.
proc uscurve::sta::lcg {statevar} {
    upvar 1 $statevar x
    set x [expr {($x * 48271) % 2147483647}]
    return [expr {double($x) / 2147483647.0}]
}

# Index interval holding x: {i lo hi}.
proc uscurve::sta::interval {index x} {
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        set lo [lindex $index $i]; set hi [lindex $index [expr {$i + 1}]]
        if {$x >= $lo && $x <= $hi} { return [list $i $lo $hi] }
    }
    uscurve::fail "$x is outside the index $index"
}

proc uscurve::sta::where {i1 i2 slew load} {
    lassign [interval $i1 $slew] i a b
    lassign [interval $i2 $load] j c d
    return "index_1\[$i..[expr {$i+1}]\]=$a..$b index_2\[$j..[expr {$j+1}]\]=$c..$d"
}

proc uscurve::sta::offgrid_points {lib cell} {
    variable seed
    variable random_points
    lassign [cell_grid $lib $cell] i1 i2
    set pts {}
    # the geometric midpoint of every grid cell
    for {set i 0} {$i < [llength $i1] - 1} {incr i} {
        for {set j 0} {$j < [llength $i2] - 1} {incr j} {
            set s [format %.4g [expr {sqrt([lindex $i1 $i] * [lindex $i1 [expr {$i+1}]])}]]
            set c [format %.4g [expr {sqrt([lindex $i2 $j] * [lindex $i2 [expr {$j+1}]])}]]
            lappend pts [dict create slew $s load $c rule midpoint where [where $i1 $i2 $s $c]]
        }
    }
    # seeded log-uniform points strictly inside the grid, never on an index point
    set x $seed
    set n 0
    while {$n < $random_points} {
        set s [format %.4g [expr {exp(log([lindex $i1 0]) + [lcg x] * (log([lindex $i1 end]) - log([lindex $i1 0])))}]]
        set c [format %.4g [expr {exp(log([lindex $i2 0]) + [lcg x] * (log([lindex $i2 end]) - log([lindex $i2 0])))}]]
        if {$s <= [lindex $i1 0] || $s >= [lindex $i1 end] || $c <= [lindex $i2 0] || $c >= [lindex $i2 end]} continue
        if {[on_index $i1 $s] || [on_index $i2 $c]} continue
        lappend pts [dict create slew $s load $c rule random where [where $i1 $i2 $s $c]]
        incr n
    }
    return $pts
}

proc uscurve::sta::on_index {index x} {
    foreach v $index { if {abs($v - $x) <= 1e-9 * abs($v)} { return 1 } }
    return 0
}

proc uscurve::sta::e {x} { return [format %.9e $x] }

uscurve::define_cmd_args "uscurve::sta::reference" \
    {-cell cell -corner corner [-netlist extracted|schematic] -points {{slew load} ...} [-window s_per_F] [-tag tag] [-arcs ids] [-gmin S]}

proc uscurve::sta::reference {args} {
    set s [reference_session {*}$args]
    set res [uscurve::spice::run_jobs [list [dict get $s job]]]
    return [reference_results $s [lindex $res 0]]
}

# The session of a reference run: {job cell corner vdd info npoints}.
proc uscurve::sta::reference_session {args} {
    variable settle_tol
    variable max_retries
    variable samples
    variable c_intrinsic
    uscurve::parse_key_args uscurve::sta::reference args keys {-cell -corner -netlist -points -window -tag -arcs -gmin}
    foreach k {-cell -corner -points} {
        if {![info exists keys($k)]} {
            uscurve::fail "uscurve::sta::reference: $k is required\nusage: [uscurve::usage uscurve::sta::reference]"
        }
    }
    set cell $keys(-cell)
    set corner $keys(-corner)
    set kind [expr {[info exists keys(-netlist)] ? $keys(-netlist) : "extracted"}]
    set win [expr {[info exists keys(-window)] ? $keys(-window) : 1e4}]
    set vdd [dict get [uscurve::corner $corner] voltage]
    set th [uscurve::spec thresholds]
    set derate [dict get $th slew_derate_from_library]
    # the cell's pins, its arcs' senses and side-input values (kit data); -arcs: only
    # the arcs of those ids
    set info [uscurve::char::cell_info $cell]
    if {[info exists keys(-arcs)]} {
        set sel [lmap a [dict get $info arcs] { if {[dict get $a id] ni $keys(-arcs)} continue; set a }]
        if {[llength $sel] != [llength $keys(-arcs)]} { uscurve::fail "uscurve::sta::reference: $cell has no arc among '$keys(-arcs)'" }
        set info [dict replace $info arcs $sel]
    }
    set out [string tolower [dict get $info output]]
    set netlist [uscurve::char::netlist $cell $kind $corner]
    set ports [uscurve::char::subckt_ports $netlist $cell]
    set supplies [dict get [uscurve::kit::get] supply_pins]
    set sup ""
    set sources ""
    foreach p $ports {
        set n [string tolower $p]
        if {[dict exists $supplies $p]} {
            set v [expr {[dict get $supplies $p rail] eq "power" ? $vdd : 0}]
            append sup "Vsup_$n $n 0 $v\n"
        } elseif {$p in [dict get $info inputs]} {
            append sources "Vpin_$n $n 0 pwl(0 0 1 0)\n"
        } elseif {$p ne [dict get $info output]} {
            uscurve::fail "netlist $netlist: port $p of $cell is neither a supply, an input nor the output"
        }
    }
    set body ""
    set k 0
    foreach pt $keys(-points) {
        lassign $pt slew load
        set a -1
        foreach arc [dict get $info arcs] {
            incr a
            set pin [dict get $arc pin]
            set n [string tolower $pin]
            foreach ein {rise fall} {
                set eout [expr {([dict get $arc sense] eq "positive_unate") == ($ein eq "rise") ? "rise" : "fall"}]
                set lo [expr {[dict get $th slew_lower_threshold_pct_$ein] / 100.0}]
                set hi [expr {[dict get $th slew_upper_threshold_pct_$ein] / 100.0}]
                set full [expr {$slew * $derate / ($hi - $lo)}]
                set ts [expr {0.25 * $full + 2e-12}]
                set te [expr {$ts + $full}]
                lassign [expr {$ein eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
                set vf [expr {$eout eq "rise" ? $vdd : 0}]
                set imid [expr {[dict get $th input_threshold_pct_$ein] / 100.0 * $vdd}]
                set omid [expr {[dict get $th output_threshold_pct_$eout] / 100.0 * $vdd}]
                set olo [expr {[dict get $th slew_lower_threshold_pct_$eout] / 100.0 * $vdd}]
                set ohi [expr {[dict get $th slew_upper_threshold_pct_$eout] / 100.0 * $vdd}]
                set wdir [string toupper $eout]
                lassign [expr {$eout eq "rise" ? [list $olo $ohi] : [list $ohi $olo]}] oa ob
                set cc [expr {$load + $c_intrinsic}]
                append body "* point $k: arc [dict get $arc id] input $ein, slew [e $slew] s (ramp [e $full] s), load [e $load] F\n"
                append body "setplot const\n"
                append body "alter @vpin_$n\[pwl\] = \[ 0 $v0 [e $ts] $v0 [e $te] $v1 \]\n"
                dict for {sp sv} [dict get $arc side] {
                    set v [expr {$sv ? $vdd : 0}]
                    append body "alter @vpin_[string tolower $sp]\[pwl\] = \[ 0 $v 1 $v \]\n"
                }
                append body "alter cload = [e $load]\n"
                append body "let tries = 0\n"
                append body "let tstop = [e $te] + win * [e $cc]\n"
                append body "let tmax = tstop / $samples\n"
                append body "tran \$&tmax \$&tstop 0 \$&tmax\nset tp = \$curplot\nsetplot const\n"
                append body "let vend = {\$tp}.v($out)\[length({\$tp}.v($out))-1\]\n"
                append body "while (abs(vend - $vf) gt [e [expr {$settle_tol * $vdd}]]) and (tries lt $max_retries)\n"
                append body "  let tries = tries + 1\n  let win = win * 4\n"
                append body "  let tstop = [e $te] + win * [e $cc]\n  let tmax = tstop / $samples\n"
                append body "  destroy \$tp\n  tran \$&tmax \$&tstop 0 \$&tmax\n  set tp = \$curplot\n  setplot const\n"
                append body "  let vend = {\$tp}.v($out)\[length({\$tp}.v($out))-1\]\nend\n"
                append body "echo \"@@ settle $k $a $ein vend \$&vend tries \$&tries\"\n"
                append body "setplot \$tp\n"
                append body "meas tran dly TRIG v($n) VAL=[e $imid] [string toupper $ein]=1 TARG v($out) VAL=[e $omid] $wdir=LAST\n"
                append body "meas tran sl TRIG v($out) VAL=[e $oa] $wdir=LAST TARG v($out) VAL=[e $ob] $wdir=LAST\n"
                append body "echo \"@@ point $k $a $ein out $eout delay \$&dly slew \$&sl\"\n"
                append body "setplot const\ndestroy \$tp\n"
            }
        }
        incr k
    }
    set models [uscurve::spice::models_lines $corner -netlist $netlist -cells [list $cell]]
    # -gmin: another junction gmin than the corner's (its convergence, sta/gmin.tcl)
    if {[info exists keys(-gmin)]} { append models "\n.options gmin=$keys(-gmin)" }
    set deck [uscurve::spice::template ref_direct [dict create \
        CELL $cell CORNER $corner NETLIST_KIND $kind \
        MODELS $models \
        NETLIST $netlist SUPPLIES $sup SOURCES $sources PORTS [string tolower $ports] OUTPUT $out \
        WIN [e $win] POINTS $body]]
    set tag [expr {[info exists keys(-tag)] ? $keys(-tag) : "ref"}]
    # progress counts the deck's `@@ point` lines: one per point, arc and input edge
    set steps [expr {[llength $keys(-points)] * [llength [dict get $info arcs]] * 2}]
    set name ${tag}_${cell}_${corner}_$kind
    if {[info exists keys(-arcs)]} { append name _[regsub -all {[^A-Za-z0-9_]} [join $keys(-arcs) _] {}] }
    if {[info exists keys(-gmin)]} { append name _gmin$keys(-gmin) }
    return [dict create job [uscurve::spice::job $name $deck npoints $steps] \
                cell $cell vdd $vdd info $info npoints [llength $keys(-points)]]
}

# A reference run's results: a list per point of dict arc_id -> input edge -> {out_edge delay slew vend tries}
# (the deck's records name an arc by its index in the cell's arcs).
proc uscurve::sta::reference_results {session res} {
    variable settle_tol
    set info [dict get $session info]
    set vdd [dict get $session vdd]
    set deckpath [dict get $res deck]
    set got {}
    set ids [lmap a [dict get $info arcs] {dict get $a id}]
    foreach r [dict get $res records] {
        switch -- [lindex $r 0] {
            settle {
                lassign $r - k a ein - vend - tries
                set pin [lindex $ids $a]
                dict set got $k $pin $ein vend $vend
                dict set got $k $pin $ein tries $tries
            }
            point {
                lassign $r - k a ein - eout - dly - sl
                set pin [lindex $ids $a]
                foreach {q v} [list delay $dly slew $sl] {
                    if {![string is double -strict $v]} {
                        uscurve::fail "deck $deckpath point $k arc $pin input $ein: $q '$v' is not a number"
                    }
                }
                dict set got $k $pin $ein out_edge $eout
                dict set got $k $pin $ein delay $dly
                dict set got $k $pin $ein slew $sl
            }
        }
    }
    set outl {}
    for {set k 0} {$k < [dict get $session npoints]} {incr k} {
        foreach arc [dict get $info arcs] {
            set pin [dict get $arc id]
            foreach ein {rise fall} {
                if {![dict exists $got $k $pin $ein delay]} {
                    uscurve::fail "deck $deckpath: no result for point $k arc $pin input $ein"
                }
                set d [dict get $got $k $pin $ein]
                set vf [expr {[dict get $d out_edge] eq "rise" ? $vdd : 0}]
                if {abs([dict get $d vend] - $vf) > $settle_tol * $vdd} {
                    uscurve::fail "deck $deckpath point $k arc $pin input $ein: output did not settle (ends at [dict get $d vend] V after [dict get $d tries] retries)"
                }
            }
        }
        lappend outl [dict get $got $k]
    }
    return $outl
}

# Index points of a fixed subset (index_1 and index_2 positions 0, middle, last): the
# rule for checking that the reference and the tables agree where the tables were made.
proc uscurve::sta::grid_points {lib cell} {
    lassign [cell_grid $lib $cell] i1 i2
    set pts {}
    foreach i [list 0 [expr {[llength $i1] / 2}] [expr {[llength $i1] - 1}]] {
        foreach j [list 0 [expr {[llength $i2] / 2}] [expr {[llength $i2] - 1}]] {
            lappend pts [dict create slew [lindex $i1 $i] load [lindex $i2 $j] rule grid \
                             where "index_1\[$i\]=[lindex $i1 $i] index_2\[$j\]=[lindex $i2 $j]"]
        }
    }
    return $pts
}

uscurve::define_cmd_args "uscurve::sta::direct_compare" \
    {-corner corner [-netlist extracted|schematic] [-cells cells] [-rule offgrid|grid] [-liberty file] [-grid_liberty file] [-sample n] [-min_liberty file] [-analysis max|min] [-tag tag]}

# A fixed sample of n points of a rule's list: evenly spread over it, the last included.
proc uscurve::sta::sample_points {pts n} {
    set m [llength $pts]
    if {$n >= $m} { return $pts }
    if {$n < 1} { uscurve::fail "sample_points: a sample of $n points" }
    if {$n == 1} { return [list [lindex $pts end]] }
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [lindex $pts [expr {round($k * ($m - 1) / double($n - 1))}]] }
    return $out
}

proc uscurve::sta::direct_compare {args} {
    set cmd [concat uscurve::sta::direct_compare $args]
    uscurve::parse_key_args uscurve::sta::direct_compare args keys \
        {-corner -netlist -cells -rule -liberty -grid_liberty -sample -min_liberty -analysis -tag}
    if {![info exists keys(-corner)]} {
        uscurve::fail "uscurve::sta::direct_compare: -corner is required\nusage: [uscurve::usage uscurve::sta::direct_compare]"
    }
    set corner $keys(-corner)
    set kind [expr {[info exists keys(-netlist)] ? $keys(-netlist) : "extracted"}]
    set cells [uscurve::char::full_names [expr {[info exists keys(-cells)] ? $keys(-cells) : [uscurve::char::library_cells]}]]
    set rule [expr {[info exists keys(-rule)] ? $keys(-rule) : "offgrid"}]
    if {$rule ni {offgrid grid}} { uscurve::fail "uscurve::sta::direct_compare: -rule is offgrid or grid, not '$rule'" }
    # without -sample, USCURVE_DIRECT_POINTS (the test suite's) names a fixed sample of the
    # off-grid points per cell; unset, every point
    if {![info exists keys(-sample)] && $rule eq "offgrid" && [info exists ::env(USCURVE_DIRECT_POINTS)]
        && [string trim $::env(USCURVE_DIRECT_POINTS)] ne ""} {
        set n [string trim $::env(USCURVE_DIRECT_POINTS)]
        if {![string is integer -strict $n] || $n < 1} {
            uscurve::fail "USCURVE_DIRECT_POINTS is '$n': a count of off-grid points per cell (1 or more), or unset for every point" {ARGS 7}
        }
        set keys(-sample) $n
        lappend cmd -sample $n
    }
    # the points and the reference come from our own Liberty's grid (or -grid_liberty's:
    # a committed sample checked as it is), whatever is timed
    set ourf [expr {[info exists keys(-grid_liberty)] ? $keys(-grid_liberty) : [liberty_file $corner $kind $cells]}]
    set ours [uscurve::liberty::parse_file $ourf]
    set timed [expr {[info exists keys(-liberty)] ? $keys(-liberty) : $ourf}]
    set u [lib_units $ours]
    lassign [direct_bound] rel abs
    set prefix [expr {$rule eq "grid" ? "direct_ongrid" : "direct_worst"}]/$corner
    if {$kind ne "extracted"} { append prefix /$kind }
    if {[info exists keys(-tag)]} { append prefix /$keys(-tag) }
    set sopts {}
    foreach k {-min_liberty -analysis -tag} {
        if {[info exists keys($k)]} { lappend sopts $k $keys($k) }
    }
    # one reference session per cell and arc, all run together in the worker pool
    set sessions {}
    foreach cell $cells {
        set pts($cell) [expr {$rule eq "grid" ? [grid_points $ours $cell] : [offgrid_points $ours $cell]}]
        if {[info exists keys(-sample)]} { set pts($cell) [sample_points $pts($cell) $keys(-sample)] }
        lassign [cell_grid $ours $cell] i1 i2
        set si [lmap p $pts($cell) { list [expr {[dict get $p slew] * [dict get $u time]}] [expr {[dict get $p load] * [dict get $u cap]}] }]
        set span [expr {[lindex $i1 end] * [dict get $u time] / ([lindex $i2 end] * [dict get $u cap])}]
        foreach a [dict get [uscurve::char::cell_info $cell] arcs] {
            lappend sessions [list $cell [reference_session -cell $cell -corner $corner -netlist $kind -points $si \
                -window [expr {4 * $span}] -tag [expr {$rule eq "grid" ? "refgrid" : "ref"}] -arcs [list [dict get $a id]]]]
        }
    }
    set runs [uscurve::spice::run_jobs [lmap s $sessions {dict get [lindex $s 1] job}] -label reference]
    foreach s $sessions run $runs {
        lassign $s cell session
        set r [reference_results $session $run]
        if {![info exists refs($cell)]} {
            set refs($cell) $r
        } else {
            set refs($cell) [lmap x $refs($cell) y $r {dict merge $x $y}]
        }
    }
    set out {}
    foreach cell $cells {
        set ref $refs($cell)
        set ns [lmap p $pts($cell) { list [expr {[dict get $p slew] * [dict get $u time] * 1e9}] [expr {[dict get $p load] * [dict get $u cap] * 1e12}] }]
        set arcs [dcalc_arcs $cell]
        set sta [dcalc -liberty $timed -cell $cell -points $ns -arcs $arcs {*}$sopts]
        set checks {}
        set k 0
        foreach p $pts($cell) r $ref s $sta {
            # a default group's reference, what OpenSTA times with no case analysis: the
            # worst delay of its states, and the worst slew at that output edge of every
            # state of the pin (OpenSTA merges at the output pin the slews of every group
            # of the pin pair, opensta.tcl)
            foreach a $arcs {
                if {![dict exists $a default]} continue
                foreach ein {rise fall} {
                    set w {}
                    foreach id [dict get $a ids] {
                        set d [dict get $r $id $ein]
                        if {$w eq ""} { set w $d; continue }
                        dict set w delay [expr {max([dict get $w delay], [dict get $d delay])}]
                    }
                    foreach b $arcs {
                        if {[dict exists $b default] || [dict get $b pin] ne [dict get $a pin]} continue
                        dict for {e2 d} [dict get $r [dict get $b id]] {
                            if {[dict get $d out_edge] eq [dict get $w out_edge]} {
                                dict set w slew [expr {max([dict get $w slew], [dict get $d slew])}]
                            }
                        }
                    }
                    dict set r [dict get $a id] $ein $w
                }
            }
            dict for {pin edges} $r {
                dict for {ein d} $edges {
                    set eout [dict get $d out_edge]
                    set sd [dict get $s $pin $ein]
                    foreach {q entry} [list delay cell_$eout slew ${eout}_transition] {
                        set f $prefix/$cell/$pin/$entry
                        set c [uscurve::report::check $f [dict get $sd $q] [dict get $d $q] $rel $abs]
                        # OpenSTA reaching the other output edge (a wrong sense or state)
                        # fails the check on that value
                        if {[dict get $sd out_edge] ne $eout} { dict set c pass 0 }
                        dict set c point $k
                        dict set c slew [dict get $p slew]
                        dict set c load [dict get $p load]
                        dict set c rule [dict get $p rule]
                        dict set c where [dict get $p where]
                        dict set c input_edge $ein
                        dict set c sta_out_edge [dict get $sd out_edge]
                        dict lappend checks $f $c
                    }
                }
            }
            incr k
        }
        dict for {f cs} $checks {
            lassign [lrange [split $f /] end-2 end] c pin entry
            set cl [worst_gate $f $cs]
            set failing {}
            foreach x $cs {
                if {![dict get $x pass]} {
                    lappend failing [list [dict get $x point] [dict get $x where] [dict get $x err_rel] [dict get $x err]]
                }
            }
            dict set cl corner $corner
            dict set cl netlist $kind
            dict set cl cell $cell
            dict set cl pin $pin
            dict set cl entry $entry
            dict set cl rule $rule
            dict set cl checks $cs
            dict set cl failing $failing
            dict set cl intervals [failing_intervals $failing]
            dict set cl liberty [file tail $timed]
            dict set cl command $cmd
            lappend out $cl
        }
    }
    return $out
}

# Where a class fails, by grid cell: dict "index_1[i..i+1]" -> sorted index_2 interval starts.
proc uscurve::sta::failing_intervals {failing} {
    set iv {}
    foreach f $failing {
        if {[regexp {index_1\[(\d+)\.\.\d+\].*index_2\[(\d+)\.\.\d+\]} [lindex $f 1] -> i j]} {
            dict lappend iv "index_1\[$i..[expr {$i+1}]\]" $j
        }
    }
    set out {}
    foreach k [lsort [dict keys $iv]] { dict set out $k [lsort -integer -unique [dict get $iv $k]] }
    return $out
}
