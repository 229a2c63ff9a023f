# uscurve::corners_report -- temperature and process corners: reports/corners.md.
#
# Temperature inversion from the rings: per supply of spec supplies_v and ring cell, the
# closed ring's period at each temperature of spec temperatures_c over its period at
# 25 C, and the supply below which the period falls as the temperature rises: where
# ln(period(hottest) / period(coldest)) crosses 0, linear in the supply between the two
# supplies around the change of sign. One PNG (gnuplot): period against supply, a line
# per cell and temperature, log scale.
# Process corners (a corner whose process is not tt and that ships a Liberty): the shipped
# medians per entry, and the models' spread against the shipped file's: per class
# (1 + median at the corner) / (1 + median of the same class at the reference corner),
# which is (ours at corner / ours at tt) over (shipped at corner / shipped at tt) on the
# median; pin capacitances and leakage against the shipped values.
# Every corner: the worst figure of each gate and the gmin convergence.
#
#   uscurve::corners_report::complete CORNERS    do CORNERS hold every supply x temperature?
#   uscurve::corners_report::inversion RINGS     per cell {ratios {V {T ratio ..} ..} cross V|""}
#   uscurve::corners_report::write ?-plan P? ?-libs {corner lib ..}? ?-file F? ?-plot PNG?
#   bin/uscurve corners ?-file reports/corners.md? ?-plot build/report/corners.png?

package require uscurve::core
package require uscurve::kit
package require uscurve::liberty
package require uscurve::report
package require uscurve::char
package require uscurve::sta
package require uscurve::ring
package provide uscurve::corners_report 0.1

namespace eval uscurve::corners_report {}

# The tt corner of the kit at a supply and temperature ("" when the kit has none).
proc uscurve::corners_report::tt_at {v t} {
    dict for {n c} [uscurve::kit::corners] {
        if {[dict get $c process] eq "tt" && abs([dict get $c voltage] - $v) < 1e-9 && [dict get $c temperature] == $t} {
            return $n
        }
    }
    return ""
}

# The tt corners of every supply and temperature of the spec, as {v t corner}.
proc uscurve::corners_report::grid {} {
    set out {}
    foreach v [uscurve::spec supplies_v] {
        foreach t [uscurve::spec temperatures_c] { lappend out [list $v $t [tt_at $v $t]] }
    }
    return $out
}

proc uscurve::corners_report::complete {corners} {
    foreach x [grid] {
        if {[lindex $x 2] eq "" || [lindex $x 2] ni $corners} { return 0 }
    }
    return 1
}

# Period ratios and the inversion supply per ring cell, from ring::measure's dict.
proc uscurve::corners_report::inversion {rings} {
    set temps [uscurve::spec temperatures_c]
    set tlo [lindex [lsort -real $temps] 0]
    set thi [lindex [lsort -real $temps] end]
    set out {}
    dict for {cell byc} $rings {
        set ratios {}
        set lr {}
        foreach v [uscurve::spec supplies_v] {
            set p25 [dict get $byc [tt_at $v 25] ring period]
            foreach t $temps {
                dict set ratios $v $t [expr {[dict get $byc [tt_at $v $t] ring period] / $p25}]
            }
            lappend lr [list $v [expr {log([dict get $byc [tt_at $v $thi] ring period] / [dict get $byc [tt_at $v $tlo] ring period])}]]
        }
        # the supply where ln(P(hot) / P(cold)) changes sign, from the highest supply down
        set cross ""
        set lr [lsort -real -decreasing -index 0 $lr]
        for {set k 0} {$k < [llength $lr] - 1} {incr k} {
            lassign [lindex $lr $k] v1 l1
            lassign [lindex $lr $k+1] v2 l2
            if {($l1 > 0) != ($l2 > 0)} {
                set cross [expr {$v1 + ($v2 - $v1) * $l1 / ($l1 - $l2)}]
                break
            }
        }
        dict set out $cell [dict create ratios $ratios logs $lr cross $cross]
    }
    return $out
}

proc uscurve::corners_report::short {cell} { return [regsub "^[uscurve::spec library]__" $cell {}] }
proc uscurve::corners_report::pct {x} { return [format %+.1f%% [expr {100.0 * $x}]] }
proc uscurve::corners_report::si {x unit} {
    foreach {f p} {1 "" 1e-3 m 1e-6 µ 1e-9 n 1e-12 p 1e-15 f} {
        if {abs($x) >= $f} { return [format "%.3g %s%s" [expr {$x / $f}] $p $unit] }
    }
    return [format "%.3g %s" $x $unit]
}

# Pin capacitances of ours against the shipped file's: {cell.pin ratio ...}.
proc uscurve::corners_report::cap_ratios {lib corner cells} {
    set ours [uscurve::liberty::parse_file $lib]
    set ship [uscurve::sta::shipped_tree [uscurve::kit::liberty $corner]]
    set out {}
    foreach cell $cells {
        lassign [uscurve::sta::cell_pins $ours $cell] inputs
        foreach p $inputs {
            set a [uscurve::liberty::value [uscurve::liberty::find [uscurve::liberty::cell $ours $cell] pin $p] capacitance]
            set b [uscurve::liberty::value [uscurve::liberty::find [uscurve::liberty::cell $ship $cell] pin $p] capacitance]
            dict set out [short $cell].$p [expr {double($a) / $b}]
        }
    }
    return $out
}

proc uscurve::corners_report::median {l} { return [uscurve::report::median $l] }

uscurve::define_cmd_args "uscurve::corners_report::write" {[-plan {corner cells ...}] [-libs {corner file ...}] [-file reports/corners.md] [-plot build/report/corners.png]}
proc uscurve::corners_report::write {args} {
    uscurve::parse_key_args uscurve::corners_report::write args keys {-plan -libs -file -plot}
    uscurve::check_argc_eq0 uscurve::corners_report::write $args
    set file [expr {[info exists keys(-file)] ? $keys(-file) : [file join [uscurve::root] reports corners.md]}]
    set png [expr {[info exists keys(-plot)] ? $keys(-plot) : [file join [uscurve::build_dir report] corners.png]}]
    set plan [expr {[info exists keys(-plan)] ? $keys(-plan) : [uscurve::kit::plan]}]
    set libs [expr {[info exists keys(-libs)] ? $keys(-libs) : {}}]
    # the rings' corners in the plan's order (the main job's rings step measured them so)
    set gc [lmap x [grid] {lindex $x 2}]
    set rcorners [lmap c [dict keys $plan] {expr {$c in $gc ? $c : [continue]}}]
    if {!([complete $rcorners])} { uscurve::fail "corners report: the plan has no tt corner at every supply and temperature of the spec" }
    # our Liberty at each ring corner: the run's, else written from the plan's results
    # (write_liberty: an error naming what is missing)
    set rl {}
    foreach c $rcorners {
        if {![dict exists $libs $c]} { dict set libs $c [uscurve::char::write_liberty -corner $c -cells [dict get $plan $c]] }
        lappend rl $c [dict get $libs $c]
    }
    set rings [uscurve::ring::measure -corners $rcorners {*}[expr {[llength $rl] ? [list -liberty $rl] : {}}]]
    set inv [inversion $rings]
    set temps [uscurve::spec temperatures_c]
    set figs {}
    foreach f [uscurve::report::figures] { dict set figs [dict get $f figure] $f }

    set L {}
    lappend L "# uscurve: temperature and process corners" "" \
        "Made by \`bin/uscurve all\` (\`bin/uscurve corners\` renders it again from the same runs). Every number is from our ngspice runs of the extracted cells; the shipped files give only the values compared against." ""
    # ---- temperature inversion
    lappend L "## Temperature inversion (closed rings, [uscurve::spec study stages] stages)" "" \
        "Period at each temperature over the period at 25 C; the period at 25 C in the last columns." ""
    set cells [dict keys $inv]
    set hdr "| supply (V) |"; set sep "|---|"
    foreach c $cells {
        foreach t $temps { if {$t == 25} continue; append hdr " [short $c] [uscurve::kit::temp_text $t] C |"; append sep "---|" }
    }
    foreach c $cells { append hdr " [short $c] 25 C |"; append sep "---|" }
    lappend L $hdr $sep
    foreach v [uscurve::spec supplies_v] {
        set row "| $v |"
        foreach c $cells {
            foreach t $temps { if {$t == 25} continue; append row [format " %.3f |" [dict get $inv $c ratios $v $t]] }
        }
        foreach c $cells { append row " [si [dict get $rings $c [tt_at $v 25] ring period] s] |" }
        lappend L $row
    }
    set tl [lindex [lsort -real $temps] 0]; set th [lindex [lsort -real $temps] end]
    lappend L "" "The supply below which the period falls as the temperature rises (where period([uscurve::kit::temp_text $th] C) = period([uscurve::kit::temp_text $tl] C), interpolated linearly in the supply on the log of their ratio):" ""
    foreach c $cells {
        set x [dict get $inv $c cross]
        set logs [join [lmap p [dict get $inv $c logs] {format "%s V %.3f" {*}$p}] ", "]
        set vs [uscurve::spec supplies_v]
        set lo [tcl::mathfunc::min {*}$vs]; set hi [tcl::mathfunc::max {*}$vs]
        if {$x ne ""} {
            set t [format "%.3f V" $x]
        } elseif {[lindex [dict get $inv $c logs] 0 1] < 0} {
            set t "above $hi V: the period falls as it warms at every supply from $lo to $hi V"
        } else {
            set t "below $lo V or none: the period rises as it warms at every supply from $lo to $hi V"
        }
        lappend L "- [short $c]: $t (ratio [uscurve::kit::temp_text $th] C / [uscurve::kit::temp_text $tl] C: [join [lmap p [dict get $inv $c logs] {format "%s V %.3g" [lindex $p 0] [expr {exp([lindex $p 1])}]}] {, }])."
    }
    lappend L "" "OpenSTA's period on our Liberty against the closed ring (gate [expr {100 * [uscurve::spec gates path_rel]}] %), worst over the ring cells, and the VTC noise margins' worst difference from the direct DC sweep (gate [expr {1000 * [uscurve::spec gates noise_margin_abs_v]}] mV):" ""
    lappend L "| supply (V) | [join [lmap t $temps {string cat "[uscurve::kit::temp_text $t] C period"}] { | }] | [join [lmap t $temps {string cat "[uscurve::kit::temp_text $t] C NM"}] { | }] |"
    lappend L "|---|[string repeat ---| [expr {2 * [llength $temps]}]]"
    foreach v [uscurve::spec supplies_v] {
        set row "| $v |"
        set nmr ""
        foreach t $temps {
            set corner [tt_at $v $t]
            set w 0.0; set nm 0.0
            foreach c $cells {
                set g [dict get $rings $c $corner gates]
                set e [expr {([dict get $rings $c $corner sta period] - [dict get $rings $c $corner ring period]) / [dict get $rings $c $corner ring period]}]
                if {abs($e) > abs($w)} { set w $e }
                foreach q {vtc_nmh vtc_nml} { set nm [expr {max($nm, abs([dict get $g $q error]))}] }
            }
            append row " [pct $w] |"
            append nmr [format " %.1f µV |" [expr {1e6 * $nm}]]
        }
        lappend L "$row$nmr"
    }
    lappend L "" "\`bin/uscurve corners\` draws \`[file tail $png]\` in build/report/ (gnuplot): the period against the supply, a line per cell and temperature. It is not committed." ""
    Plot $rings $cells $png

    # ---- every corner: the worst figure per gate
    lappend L "## Gates per corner" "" \
        "Worst figure of each gate over the corner's cells (u: a row of the unmet list; x: failed); gmin: the largest change of a delay or transition a decade either side of the corner's gmin (bound a tenth of the direct gate)." ""
    lappend L "| corner | cells | direct worst | CCS charge | capacitances | state leakage | gmin | shipped median | leakage states above gmin [lindex $uscurve::char::leak_ladder 0] |" "|---|---|---|---|---|---|---|---|---|"
    dict for {corner cs} $plan {
        set row "| $corner[uscurve::report::extrapolation_mark $corner] | [llength $cs] |"
        # the states whose operating point converged only at a larger gmin of the ladder
        set above {}
        foreach cell $cs {
            set res [uscurve::char::load_result $cell $corner extracted]
            if {$res eq "" || ![dict exists $res leakage]} continue
            dict for {w d} [dict get $res leakage] {
                if {![dict exists $d gmin] || [dict get $d gmin] <= [lindex $uscurve::char::leak_ladder 0]} continue
                lappend above [list [short $cell] $w [dict get $d gmin] [dict get $d share]]
            }
        }
        foreach pat [list "direct_worst/$corner/*" "ccs_charge_${corner}_*" "cap_${corner}_*" "leakage_${corner}_*" "gmin/$corner/*" "shipped_median_rel/$corner/extracted/*"] {
            set w ""; set wm ""
            dict for {n f} $figs {
                if {![string match $pat $n] || ![dict exists $f measured] || ![string is double -strict [dict get $f measured]]} continue
                if {[dict exists $f gated] && ![dict get $f gated]} continue
                set m [expr {[string match shipped_* $n] ? [dict get $f median] : [dict get $f measured]}]
                if {$w eq "" || abs($m) > abs($w)} { set w $m; set wm [uscurve::report::mark $f] }
            }
            append row [expr {$w eq "" ? " - |" : " [format %+.2f%% [expr {100 * $w}]]$wm |"}]
        }
        if {[llength $above]} {
            set gmax [tcl::mathfunc::max {*}[lmap x $above {lindex $x 2}]]
            set shares [lmap x $above {expr {[lindex $x 3] eq "" ? [continue] : abs([lindex $x 3])}}]
            append row " [llength $above] (gmin up to $gmax S; gmin's share [expr {[llength $shares] ? [format "up to %.1f %%" [expr {100 * [tcl::mathfunc::max {*}$shares]}]] : "not measured: the next gmin does not converge"}]) |"
        } else {
            append row " 0 |"
        }
        lappend L $row
        foreach x $above { lappend leak_above [list $corner {*}$x] }
    }
    lappend L ""
    if {[info exists leak_above]} {
        lappend L "State leakage is each state's DC operating point at the smallest gmin of [join $uscurve::char::leak_ladder {, }] S at which ngspice converges without its transient fallback (char/char.tcl, leakage_job); gmin's share is (P(10 g) - P(g)) / (9 P(g)). The states above the smallest:" ""
        lappend L "| corner | cell | state | gmin (S) | gmin's share |" "|---|---|---|---|---|"
        foreach x $leak_above {
            lassign $x c cell w g sh
            lappend L "| $c | $cell | $w | $g | [expr {$sh eq "" ? "-" : [format %+.1f%% [expr {100 * $sh}]]}] |"
        }
        lappend L ""
    }

    lappend L "Below 0 C and 1 V ngspice finds no operating point for most cells (internal nodes of ~1e-19 S): the characterisation and the independent decks start each transient from its transient fallback, and at -40 C, 0.40 V they disagree on falling outputs far beyond interpolation. Those corners' tables, leakage and CCS are in the unmet list with what was measured; they are not to be trusted for sign-off." ""

    # ---- process corners
    set ref [uscurve::char::ref_corner]
    dict for {corner cs} $plan {
        set c [uscurve::corner $corner]
        if {[dict get $c process] eq "tt" || [dict get $c shipped] eq ""} continue
        lappend L "## $corner against its shipped file" "" \
            "Extracted at RC [dict get $c rc], on the index points of [dict get $c shipped] refined by the grid rule. Per entry over the kit's states: median of the classes' shipped medians (range), and the spread (1 + median here) / (1 + median at $ref) of the same class: below 1 the models spread less from tt to this corner than the shipped tables do." ""
        lappend L "| entry | shipped median | spread against the shipped file |" "|---|---|---|"
        foreach e {cell_rise cell_fall rise_transition fall_transition} {
            set ms {}; set sp {}
            dict for {n f} $figs {
                if {![string match "shipped_median_rel/$corner/extracted/*/$e" $n] || ([dict exists $f gated] && ![dict get $f gated])} continue
                lappend ms [dict get $f median]
                set rn [string map [list "/$corner/" "/$ref/"] $n]
                if {[dict exists $figs $rn]} { lappend sp [expr {(1 + [dict get $f median]) / (1 + [dict get $figs $rn median])}] }
            }
            if {![llength $ms]} { lappend L "| $e | - | - |"; continue }
            set ms [lsort -real $ms]; set sp [lsort -real $sp]
            lappend L "| $e | [pct [median $ms]] ([pct [lindex $ms 0]] .. [pct [lindex $ms end]]) | [expr {[llength $sp] ? [format "%.2f (%.2f .. %.2f)" [median $sp] [lindex $sp 0] [lindex $sp end]] : "-"}] |"
        }
        if {![dict exists $libs $corner]} { dict set libs $corner [uscurve::char::write_liberty -corner $corner -cells $cs] }
        if {[dict exists $libs $corner]} {
            set cr [cap_ratios [dict get $libs $corner] $corner $cs]
            set v [lsort -real [dict values $cr]]
            lappend L "" "Pin capacitance ours / shipped: median [format %.3f [median $v]] ([format %.3f [lindex $v 0]] .. [format %.3f [lindex $v end]]) over [llength $v] pins."
        }
        set lk {}
        dict for {n f} $figs {
            if {[string match "leakage_kit_${corner}_*" $n]} { lappend lk "[short [dict get $f cell]] [format %.3g [dict get $f ratio_median]]" }
        }
        if {[llength $lk]} { lappend L "" "Cell leakage ours / shipped, median over the states: [join $lk {, }]." }
        lappend L ""
    }
    uscurve::write_file $file [join $L \n]\n
    return [dict create file $file plot $png inversion $inv]
}

proc uscurve::corners_report::Plot {rings cells png} {
    if {[auto_execok gnuplot] eq ""} { uscurve::fail "gnuplot not found on PATH: it draws the corners plot (apt-get install gnuplot-nox)" }
    file mkdir [file dirname $png]
    set data [file rootname $png].dat
    set temps [uscurve::spec temperatures_c]
    set rows {}
    foreach v [lsort -real [uscurve::spec supplies_v]] {
        set row $v
        foreach c $cells { foreach t $temps { append row " [dict get $rings $c [tt_at $v $t] ring period]" } }
        lappend rows $row
    }
    uscurve::write_file $data [join $rows \n]\n
    set s "set terminal pngcairo size 800,500 noenhanced\nset output '$png'\nset logscale y\nset xlabel 'supply (V)'\nset ylabel 'closed ring period (s)'\nset key outside right\nset title 'ring period against supply and temperature'\nplot "
    set parts {}
    set k 2
    set dash 1
    foreach c $cells {
        foreach t $temps {
            lappend parts "'$data' using 1:$k with linespoints dashtype $dash title '[short $c] [uscurve::kit::temp_text $t] C'"
            incr k
        }
        incr dash
    }
    append s [join $parts ", "]\n
    uscurve::report::gnuplot [file rootname $png].gp $s "the corners plot"
    return $png
}

namespace eval uscurve::cli {}
uscurve::define_cmd_args "uscurve::cli::corners" {[-file reports/corners.md] [-plot build/report/corners.png]}
proc uscurve::cli::corners {args} {
    set cmd uscurve::cli::corners
    uscurve::parse_key_args $cmd args keys {-file -plot}
    uscurve::check_argc_eq0 $cmd $args
    set r [uscurve::corners_report::write {*}[array get keys]]
    puts "[dict get $r file] and [dict get $r plot] written"
    return 0
}
