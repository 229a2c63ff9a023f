# uscurve::scaling -- where supply scaling breaks: `scale` against fresh characterisation
# (bin/uscurve scaling; reports/scaling.md).
#
#   uscurve::scaling::pairs                 the pairs studied: 1.80 V to each lower supply of
#                                           spec supplies_v, and each supply to its neighbours
#   uscurve::scaling::compare SCALED FRESH  every entry of a scaled library against the fresh
#                                           one at the same supply: dict class -> list of
#                                           {rel pass where} (pass: within the direct-run bound)
#   uscurve::scaling::study ?-dir D? ?-cells {...}?
#                                           scales each pair's source sample, compares it, runs
#                                           the CCS charge gate on it and OpenSTA's reader:
#                                           dict "FROM TO" -> {classes, charge, reader, file}
#   uscurve::scaling::write ?-file F? ?-plot P? ?-misses M? ?-dir D?
#                                           the study rendered: reports/scaling.md, the plot
#                                           (gnuplot PNG, build/report/scaling.png) and the
#                                           misses `scale` warns with (char/scale_misses.tcl)
#
# Classes (an entry's Liberty name, pooled where the Liberty has several for one thing):
#   cell_rise cell_fall rise_transition fall_transition   every table point
#   output_current   each CCS vector's delay (the time its charge reaches half, less its
#                    reference_time) against the fresh cell_rise/cell_fall at its point
#   capacitance      capacitance, rise_capacitance, fall_capacitance of every input pin
#   receiver_capacitance  every point of receiver_capacitance1/2_rise/fall, pin and timing
#   leakage_power    each state's value, and cell_leakage_power
# Fresh values are read at the scaled library's index points, bilinear inside the fresh
# grid (points outside it are counted apart, not compared). The bound is the direct-run
# gate's (spec gates direct_worst: rel, and abs in seconds for the time classes) for the
# time classes, and ccs_charge_rel for capacitances, leakage_rel for leakage.

package require uscurve::core
package require uscurve::kit
package require uscurve::liberty
package require uscurve::scale
package require uscurve::report
package require uscurve::sta
package require uscurve::ring
package provide uscurve::scaling 0.1

namespace eval uscurve::scaling {
    variable classes {cell_rise cell_fall rise_transition fall_transition output_current capacitance receiver_capacitance leakage_power}
    variable time_classes {cell_rise cell_fall rise_transition fall_transition output_current}
    variable nldm {cell_rise cell_fall rise_transition fall_transition}
}

proc uscurve::scaling::corner_of {v} {
    foreach c [tt_corners] { if {abs([dict get [uscurve::corner $c] voltage] - $v) < 1e-9} { return $c } }
    uscurve::fail "scaling: no tt 25 C corner at $v V"
}

# The 25 C tt corners of spec supplies_v, highest supply first.
proc uscurve::scaling::tt_corners {} {
    set out {}
    foreach v [lsort -real -decreasing [uscurve::spec supplies_v]] {
        dict for {n c} [uscurve::kit::corners] {
            if {[dict get $c process] eq "tt" && [dict get $c temperature] == 25 && abs([dict get $c voltage] - $v) < 1e-9} { lappend out $n }
        }
    }
    return $out
}

proc uscurve::scaling::pairs {} {
    set cs [tt_corners]
    set out {}
    foreach to [lrange $cs 1 end] { lappend out [list [lindex $cs 0] $to] }
    for {set k 0} {$k < [llength $cs]} {incr k} {
        foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$j < 0 || $j >= [llength $cs]} continue
            set p [list [lindex $cs $k] [lindex $cs $j]]
            if {$p ni $out} { lappend out $p }
        }
    }
    return $out
}

proc uscurve::scaling::sample {corner {dir {}}} {
    if {$dir eq ""} { set dir [file join [uscurve::root] samples] }
    return [file join $dir uscurve_[uscurve::spec library]__$corner.lib]
}

# ---------------------------------------------------------------- interpolation

proc uscurve::scaling::Locate {xs x} {
    set n [llength $xs]
    if {$n == 1} { return [list 0 0 0.0] }
    if {$x < [lindex $xs 0] * (1 - 1e-9) || $x > [lindex $xs end] * (1 + 1e-9)} { return {} }
    set k 1
    while {$k < $n - 1 && [lindex $xs $k] < $x} { incr k }
    set x0 [lindex $xs $k-1]; set x1 [lindex $xs $k]
    return [list [expr {$k - 1}] $k [expr {($x - $x0) / ($x1 - $x0)}]]
}

# A table (uscurve::liberty::table dict) at (x, y): bilinear, "" outside its grid.
proc uscurve::scaling::At {t x {y {}}} {
    set l1 [Locate [dict get $t index_1] $x]
    if {![llength $l1]} { return "" }
    lassign $l1 i0 i1 wx
    set rows [dict get $t values]
    if {![dict exists $t index_2] || $y eq ""} {
        set r [lindex $rows 0]
        if {[llength $rows] > 1} { set r [lmap row $rows { lindex $row 0 }] }
        return [expr {[lindex $r $i0] + $wx * ([lindex $r $i1] - [lindex $r $i0])}]
    }
    set l2 [Locate [dict get $t index_2] $y]
    if {![llength $l2]} { return "" }
    lassign $l2 j0 j1 wy
    set a [expr {[lindex $rows $i0 $j0] + $wy * ([lindex $rows $i0 $j1] - [lindex $rows $i0 $j0])}]
    set b [expr {[lindex $rows $i1 $j0] + $wy * ([lindex $rows $i1 $j1] - [lindex $rows $i1 $j0])}]
    return [expr {$a + $wx * ($b - $a)}]
}

# ---------------------------------------------------------------- comparison

# The bound of a class: {rel abs} (abs in the library's units).
proc uscurve::scaling::bound {class tunit} {
    variable time_classes
    if {[lindex [split $class :] end] in $time_classes} {
        set d [uscurve::spec gates direct_worst]
        return [list [dict get $d rel] [expr {[dict get $d abs_s] / $tunit}]]
    }
    if {$class eq "leakage_power"} { return [list [uscurve::spec gates leakage_rel] 0.0] }
    return [list [uscurve::spec gates ccs_charge_rel] 0.0]
}

proc uscurve::scaling::Add {outvar class got ref where tunit} {
    upvar 1 $outvar out
    if {$got eq "" || $ref eq ""} { dict lappend out outside $class; return }
    lassign [bound $class $tunit] rel abs
    set e [expr {$ref != 0 ? ($got - $ref) / abs($ref) : ($got == 0 ? 0.0 : Inf)}]
    dict lappend out $class [list $e [uscurve::report::within $got $ref $rel $abs] $where]
}

proc uscurve::scaling::Groups {cellg} {
    set out {}
    foreach tg [uscurve::sta::ccs::timing_groups $cellg] {
        lassign $tg opin rpin t when label
        set sense [expr {[uscurve::liberty::find $t timing_sense] ne "" ? [uscurve::liberty::value $t timing_sense] : ""}]
        dict set out "$opin|$rpin|$when|$sense" $t
    }
    return $out
}

# The cells two libraries share: the scaled library's time unit (s) and {cell scaled fresh}
# per cell (a cell the fresh library does not hold is not compared).
proc uscurve::scaling::Pairs {scaled fresh} {
    set sl [uscurve::liberty::parse_file $scaled]
    set fl [uscurve::liberty::parse_file $fresh]
    set cells {}
    foreach sc [uscurve::liberty::cells $sl] {
        set cell [uscurve::liberty::name $sc]
        set fc [uscurve::liberty::find $fl cell $cell]
        if {$fc ne ""} { lappend cells [list $cell $sc $fc] }
    }
    return [list [uscurve::char::unit_scale [uscurve::liberty::value $sl time_unit] s] $cells]
}

proc uscurve::scaling::compare {scaled fresh} {
    lassign [Pairs $scaled $fresh] tunit cells
    set out {}
    foreach x $cells {
        lassign $x cell sc fc
        # leakage
        set fleak {}
        foreach g [uscurve::liberty::children $fc leakage_power] { dict set fleak [uscurve::liberty::value $g when] [uscurve::liberty::value $g value] }
        foreach g [uscurve::liberty::children $sc leakage_power] {
            set w [uscurve::liberty::value $g when]
            Add out leakage_power [uscurve::liberty::value $g value] [expr {[dict exists $fleak $w] ? [dict get $fleak $w] : ""}] "$cell when $w" $tunit
        }
        Add out leakage_power [uscurve::liberty::value $sc cell_leakage_power] [uscurve::liberty::value $fc cell_leakage_power] "$cell cell_leakage_power" $tunit
        # pins
        foreach sp [uscurve::liberty::children $sc pin] {
            set pin [uscurve::liberty::name $sp]
            set fp [uscurve::liberty::find $fc pin $pin]
            if {[uscurve::liberty::value $sp direction] eq "input"} {
                foreach a {capacitance rise_capacitance fall_capacitance} {
                    Add out capacitance [uscurve::liberty::value $sp $a] [uscurve::liberty::value $fp $a] "$cell/$pin $a" $tunit
                }
                Receivers out [uscurve::liberty::find $sp receiver_capacitance] [uscurve::liberty::find $fp receiver_capacitance] "$cell/$pin" $tunit
            }
        }
        set fg [Groups $fc]
        dict for {key st} [Groups $sc] {
            if {![dict exists $fg $key]} { uscurve::fail "scaling: $fresh has no timing group $cell $key" }
            set ft [dict get $fg $key]
            foreach e {cell_rise cell_fall rise_transition fall_transition} {
                set s [uscurve::liberty::table [uscurve::liberty::find $st $e]]
                set f [uscurve::liberty::table [uscurve::liberty::find $ft $e]]
                # the drive term (the smallest input transition compared) and the slew term
                # (the largest) apart
                set rows {}
                foreach x [dict get $s index_1] row [dict get $s values] {
                    set pts {}
                    foreach y [dict get $s index_2] v $row {
                        set ref [At $f $x $y]
                        Add out $e $v $ref "$cell $key $e ($x, $y)" $tunit
                        if {$ref ne ""} { lappend pts [list $v $ref] }
                    }
                    if {[llength $pts]} { lappend rows $pts }
                }
                foreach t {slew_min slew_max} r [list [lindex $rows 0] [lindex $rows end]] {
                    foreach p $r { Add out $t:$e {*}$p "" $tunit }
                }
            }
            foreach k {1 2} {
                foreach e {rise fall} {
                    set s [uscurve::liberty::find $st receiver_capacitance${k}_$e]
                    if {$s eq ""} continue
                    set s [uscurve::liberty::table $s]
                    set f [uscurve::liberty::table [uscurve::liberty::find $ft receiver_capacitance${k}_$e]]
                    foreach x [dict get $s index_1] row [dict get $s values] {
                        foreach y [expr {[dict exists $s index_2] ? [dict get $s index_2] : {{}}}] v $row {
                            Add out receiver_capacitance $v [At $f $x $y] "$cell $key receiver_capacitance${k}_$e" $tunit
                        }
                    }
                }
            }
            foreach e {rise fall} {
                set f [uscurve::liberty::table [uscurve::liberty::find $ft cell_$e]]
                foreach v [uscurve::liberty::children [uscurve::liberty::find $st output_current_$e] vector] {
                    set d [uscurve::scale::vector_delay $v]
                    if {![llength $d]} { uscurve::fail "scaling: $scaled $cell $key output_current_$e: a vector whose charge never reaches half" }
                    lassign $d x y t -
                    Add out output_current $t [At $f $x $y] "$cell $key output_current_$e ($x, $y)" $tunit
                }
            }
        }
    }
    return $out
}

proc uscurve::scaling::Receivers {outvar sg fg where tunit} {
    upvar 1 $outvar out
    if {$sg eq ""} return
    foreach t [lindex $sg 3] {
        set s [uscurve::liberty::table $t]
        set f [uscurve::liberty::table [uscurve::liberty::find $fg [uscurve::liberty::type $t]]]
        foreach x [dict get $s index_1] v [lindex [dict get $s values] 0] {
            Add out receiver_capacitance $v [At $f $x] "$where [uscurve::liberty::type $t] ($x)" $tunit
        }
    }
}

# The drive term alone: each NLDM table's row at its smallest input transition against the
# fresh table's row at its own smallest one, load by load (the index_2 points are the same
# physical loads at every supply): dict class -> list of {rel pass where}. Needs no
# overlap of the two libraries' input transitions.
proc uscurve::scaling::drive_compare {scaled fresh} {
    lassign [Pairs $scaled $fresh] tunit cells
    set out {}
    foreach x $cells {
        lassign $x cell sc fc
        set fg [Groups $fc]
        dict for {key st} [Groups $sc] {
            foreach e {cell_rise cell_fall rise_transition fall_transition} {
                set s [uscurve::liberty::table [uscurve::liberty::find $st $e]]
                set f [uscurve::liberty::table [uscurve::liberty::find [dict get $fg $key] $e]]
                foreach y [dict get $s index_2] v [lindex [dict get $s values] 0] {
                    set k [lsearch -exact -real [dict get $f index_2] $y]
                    Add out $e $v [expr {$k < 0 ? "" : [lindex [dict get $f values] 0 $k]}] "$cell $key $e (index_1 0, $y)" $tunit
                }
            }
        }
    }
    return $out
}

# Median, worst (largest |rel|) and the share beyond the bound of a class's points.
proc uscurve::scaling::stats {pts} {
    set rels [lsort -real [lmap p $pts { lindex $p 0 }]]
    set n [llength $rels]
    if {!$n} { return [dict create n 0] }
    set med [expr {$n % 2 ? [lindex $rels [expr {$n / 2}]] : ([lindex $rels [expr {$n / 2 - 1}]] + [lindex $rels [expr {$n / 2}]]) / 2.0}]
    set w [lindex $pts 0]
    set nf 0
    foreach p $pts {
        if {abs([lindex $p 0]) > abs([lindex $w 0])} { set w $p }
        if {![lindex $p 1]} { incr nf }
    }
    return [dict create n $n median $med worst [lindex $w 0] worst_at [lindex $w 2] beyond $nf]
}

# ---------------------------------------------------------------- the study

uscurve::define_cmd_args "uscurve::scaling::study" {[-dir samples] [-pairs {{from to} ...}]}

proc uscurve::scaling::study {args} {
    variable classes
    uscurve::parse_key_args uscurve::scaling::study args keys {-dir -pairs}
    set dir [expr {[info exists keys(-dir)] ? $keys(-dir) : ""}]
    set pairs [expr {[info exists keys(-pairs)] ? $keys(-pairs) : [pairs]}]
    set work [uscurve::build_dir scaling]
    set out {}
    foreach p $pairs {
        lassign $p from to
        set src [sample $from $dir]
        set ref [sample $to $dir]
        foreach f [list $src $ref] { if {![file readable $f]} { uscurve::fail "scaling: no sample $f" } }
        set file [file join $work scaled_${from}__$to.lib]
        # scale's own work, without the warnings this study is the source of
        set lib [uscurve::liberty::parse_file $src]
        uscurve::liberty::write_file [uscurve::scale::tree $lib [uscurve::scale::lib_corner $lib $src] $to -file $src] $file
        set pts [compare $file $ref]
        set st {}
        foreach c $classes { dict set st $c [stats [expr {[dict exists $pts $c] ? [dict get $pts $c] : {}}]] }
        set terms {}
        foreach c $::uscurve::scaling::nldm {
            foreach t {slew_min slew_max} { dict set terms $t:$c [stats [expr {[dict exists $pts $t:$c] ? [dict get $pts $t:$c] : {}}]] }
        }
        set charge [uscurve::sta::ccs::charge_checks $file]
        set w [uscurve::report::worst $charge]
        set nf [llength [uscurve::sta::ccs::failing $charge]]
        set rd [uscurve::liberty::check_sta $file]
        dict set out $p [dict create classes $st terms $terms outside [expr {[dict exists $pts outside] ? [llength [dict get $pts outside]] : 0}] \
            charge [dict create n [llength $charge] failing $nf worst [dict get $w err_rel]] \
            reader [dict get $rd ok] file $file]
    }
    return $out
}

# ---------------------------------------------------------------- rendering

proc uscurve::scaling::pct {x} {
    if {$x eq ""} { return - }
    if {$x == Inf || $x == -Inf} { return "inf" }
    if {abs($x) >= 10} { return [format %+.0fx [expr {$x + 1}]] }
    return [format %+.1f%% [expr {100.0 * $x}]]
}

proc uscurve::scaling::volts {corner} { return [format %.2f [dict get [uscurve::corner $corner] voltage]] }

# The misses of each pair: class -> {median worst beyond n text}, the classes beyond the bound.
proc uscurve::scaling::misses {st} {
    variable classes
    set out {}
    dict for {p d} $st {
        set m {}
        foreach c $classes {
            set x [dict get $d classes $c]
            if {![dict get $x n] || ![dict get $x beyond]} continue
            lassign [bound $c 1e-9] rel abs
            lappend m [dict create class $c median [dict get $x median] worst [dict get $x worst] \
                beyond [dict get $x beyond] n [dict get $x n] \
                text "$c worst [pct [dict get $x worst]], median [pct [dict get $x median]], [dict get $x beyond] of [dict get $x n] points beyond the bound ([format %g [expr {100 * $rel}]] %[expr {$abs > 0 ? [format ", %g ps" [expr {$abs * 1e3}]] : ""}])"]
        }
        dict set out $p $m
    }
    return $out
}

uscurve::define_cmd_args "uscurve::scaling::write" {[-file reports/scaling.md] [-plot build/report/scaling.png] [-misses char/scale_misses.tcl] [-dir samples]}

proc uscurve::scaling::write {args} {
    variable classes
    variable nldm
    set cmd uscurve::scaling::write
    uscurve::parse_key_args $cmd args keys {-file -plot -misses -dir}
    uscurve::check_argc_eq0 $cmd $args
    set file [expr {[info exists keys(-file)] ? $keys(-file) : [file join [uscurve::root] reports scaling.md]}]
    set png [expr {[info exists keys(-plot)] ? $keys(-plot) : [file join [uscurve::build_dir report] scaling.png]}]
    set mfile [expr {[info exists keys(-misses)] ? $keys(-misses) : $::uscurve::scale::misses_file}]
    set dir [expr {[info exists keys(-dir)] ? $keys(-dir) : ""}]
    set st [study -dir $dir]
    set miss [misses $st]
    set corners [tt_corners]
    set top [lindex $corners 0]
    # ---- the text
    set L {}
    lappend L "# Supply scaling: where the law holds" ""
    lappend L "Written by \`bin/uscurve scaling\` from the committed samples (one per supply, tt, 25 C, the" \
        "library's nine cells). It scales each source sample with \`bin/uscurve scale -from FILE -to CORNER\`" \
        "(no transient: the law's DC and AC runs of the cells' own devices) and compares every entry" \
        "with the fresh characterisation at that supply. The same command draws the plot of error" \
        "against supply (\`build/report/scaling.png\`, gnuplot) and writes the misses that \`scale\` warns" \
        "with. Errors are (scaled - fresh) / fresh, the fresh value read at the scaled library's index" \
        "points (bilinear; points outside the fresh grid are not compared). A point is beyond the bound" \
        "when it is outside the direct-run gate (spec \`direct_worst\`: 5 % or 2 ps) for the time classes," \
        "\`ccs_charge_rel\` (3 %) for capacitances and \`leakage_rel\` (2 %) for leakage." ""
    lappend L "## The law" "" \
        "- **Delay and transition** scale as t = C V / I_on (\"Ultra Low Power Design for Digital CMOS Circuits" \
        "  Operating Near Threshold\", Section III, Eq. (8)), per output edge, with I_on the drive current of" \
        "  the input state the arc ends in, swept in DC from 0.30 to 2.00 V on the cell's own extracted" \
        "  devices. The paper's alpha-power law with EKV interpolation (Eq. (6)) is fitted to the same sweep" \
        "  and shown below; it is not what scales, because its residual is already a delay error." \
        "- **Input transitions** (index_1) scale by k_lib, the geometric mean of every edge factor of the" \
        "  library; the loads stay. An entry's value at the smallest input transition (the drive term)" \
        "  takes its edge's factor, what a slower input adds to it (the input-slew term) takes k_lib." \
        "- **CCS vectors** keep their shape on a time axis their edge's factor longer, currents scaled so" \
        "  their charge is C_load V at the new supply, and a reference_time that gives the NLDM rule's delay." \
        "- **Capacitances** by the ratio of the pin's quasi-static effective capacitance (small-signal AC at" \
        "  10 Hz, averaged over biases 0..V), **leakage** by each state's DC leakage power at the two supplies." \
        "" "Its parameters come from the cells' own devices (one cached ngspice deck per cell, DC and AC," \
        "no transient), not from a fit to characterised supplies: scaling to a supply must not have seen" \
        "that supply's characterisation, or this comparison would measure the fit. The rule in full is in" \
        "the header of \`char/scale.tcl\`." ""
    # ---- tables
    foreach {title sel} [list "From $top to each lower supply" from_top "Between neighbouring supplies" neighbours] {
        lappend L "## $title" ""
        lappend L "| from -> to (V) | [join $classes { | }] | charge gate | OpenSTA reads |"
        lappend L "|---|[string repeat ---| [llength $classes]]---|---|"
        dict for {p d} $st {
            lassign $p f t
            if {($sel eq "from_top") != ($f eq $top)} continue
            set row "| [volts $f] -> [volts $t] |"
            foreach c $classes {
                set x [dict get $d classes $c]
                append row [expr {[dict get $x n] ? " [pct [dict get $x median]] / [pct [dict get $x worst]] ([dict get $x beyond]/[dict get $x n]) |" : " - |"}]
            }
            set ch [dict get $d charge]
            append row " [dict get $ch failing] of [dict get $ch n] fail, worst [pct [dict get $ch worst]] | [expr {[dict get $d reader] ? "yes" : "no"}] |"
            lappend L $row
        }
        lappend L "" "Each cell: median / worst (points beyond the bound / points compared)." ""
    }
    # ---- where it breaks
    set holds {}
    dict for {p d} $st {
        set worst_ok 1; set med_ok 1; set missing {}
        foreach c $::uscurve::scaling::time_classes {
            set x [dict get $d classes $c]
            if {[dict get $x beyond]} { set worst_ok 0 }
            lassign [bound $c 1e-9] rel abs
            if {abs([dict get $x median]) > $rel} { set med_ok 0; lappend missing "$c [pct [dict get $x median]]" }
        }
        dict set holds $p [list $worst_ok $med_ok $missing]
    }
    set last_worst $top; set last_med $top
    foreach to [lrange $corners 1 end] {
        lassign [dict get $holds [list $top $to]] w m
        set prev [lindex $corners [expr {[lsearch $corners $to] - 1}]]
        if {$w && $last_worst eq $prev} { set last_worst $to }
        if {$m && $last_med eq $prev} { set last_med $to }
    }
    set nb_ok {}; set nb_miss {}
    dict for {p h} $holds {
        lassign $p f t
        if {$f eq $top} continue
        if {[lindex $h 1]} { lappend nb_ok "[volts $f] -> [volts $t] V" } else { lappend nb_miss "[volts $f] -> [volts $t] V ([join [lindex $h 2] {, }])" }
    }
    set first [lindex $corners 1]
    lappend L "## Where it breaks" ""
    lappend L "- **Every point** within the direct-run bound, scaling from [volts $top] V: [expr {$last_worst eq $top ? "at no lower supply" : "down to [volts $last_worst] V"}]. Between neighbouring supplies: [expr {[llength [lmap {p h} $holds {expr {[lindex $h 0] ? 1 : [continue]}}]] ? "in some pairs" : "in no pair"}]." \
        "- **The median** of every time class within the bound, scaling from [volts $top] V: [expr {$last_med eq $top ? "at no lower supply: it misses already at [volts $first] V ([join [lindex [dict get $holds [list $top $first]] 2] {, }])" : "down to [volts $last_med] V"}]." \
        "- Between neighbouring supplies the median holds for [expr {[llength $nb_ok] ? [join $nb_ok {, }] : "no pair"}] and misses for [expr {[llength $nb_miss] ? [join $nb_miss {; }] : "no pair"}]." ""
    lappend L "Why, from the measurement: the error at the smallest input transition (the drive term, C V / I_on) against the error at the largest (the input slew term), median / worst, scaling from [volts $top] V:" ""
    lappend L "| to (V) | [join [lmap c $nldm {expr {"$c smallest slew | $c largest slew"}}] { | }] |"
    lappend L "|---|[string repeat ---| [expr {2 * [llength $nldm]}]]"
    foreach to [lrange $corners 1 end] {
        set d [dict get $st [list $top $to]]
        set row "| [volts $to] |"
        foreach c $nldm {
            foreach t {slew_min slew_max} {
                set x [dict get $d terms $t:$c]
                append row [expr {[dict get $x n] ? " [pct [dict get $x median]] / [pct [dict get $x worst]] |" : " - |"}]
            }
        }
        lappend L $row
    }
    lappend L ""
    # the devices: drive ratio and the fitted alpha-power law of inv_2
    set inv [lindex [uscurve::spec cells spine] 0]
    set law [uscurve::scale::law $inv $top]
    set rings [uscurve::ring::measure -corners $corners]
    lappend L "The cell's own devices ($inv): pull-down over pull-up drive current and each against its value at [volts $top] V (the law's DC sweep), and the switching point VM (where Vout = Vin) as a fraction of the supply (the rings' VTC sweep):" ""
    lappend L "| supply (V) | I_on pull-down / pull-up | pull-down I_on(V) / I_on([volts $top]) | pull-up I_on(V) / I_on([volts $top]) | VM / supply |"
    lappend L "|---|---|---|---|---|"
    set vt [dict get [uscurve::corner $top] voltage]
    foreach c $corners {
        set v [dict get [uscurve::corner $c] voltage]
        set n [uscurve::scale::swept $law on 1 $v]; set pu [uscurve::scale::swept $law on 0 $v]
        lappend L [format "| %.2f | %.2f | %.3g | %.3g | %.3f |" $v [expr {$n / $pu}] [expr {$n / [uscurve::scale::swept $law on 1 $vt]}] \
            [expr {$pu / [uscurve::scale::swept $law on 0 $vt]}] [expr {[dict get $rings $inv $c vtc_sweep vm] / $v}]]
    }
    set d1 [dict get $st [list $top $first]]
    set dmax 0.0; set smin Inf; set smax 0.0
    foreach to [lrange $corners 1 end] {
        foreach c {cell_rise cell_fall} {
            set dmax [expr {max($dmax, abs([dict get $st [list $top $to] terms slew_min:$c median]))}]
            set m [expr {abs([dict get $st [list $top $to] terms slew_max:$c median])}]
            set smin [expr {min($smin, $m)}]; set smax [expr {max($smax, $m)}]
        }
    }
    set dl [dict get $st [list $top [lindex $corners end]]]
    lappend L "" "Reading the tables: from [volts $top] V to [volts $first] V the drive term (smallest input transition) misses by a median of [pct [dict get $d1 terms slew_min:cell_fall median]] on cell_fall and [pct [dict get $d1 terms slew_min:cell_rise median]] on cell_rise, the input-slew term (largest input transition) by [pct [dict get $d1 terms slew_max:cell_fall median]] and [pct [dict get $d1 terms slew_max:cell_rise median]]; to [volts [lindex $corners end]] V, [pct [dict get $dl terms slew_min:cell_fall median]] and [pct [dict get $dl terms slew_min:cell_rise median]] against [pct [dict get $dl terms slew_max:cell_fall median]] and [pct [dict get $dl terms slew_max:cell_rise median]]. At every supply the drive term misses far less than the input-slew term (medians within [format %.0f [expr {100 * $dmax}]] % against [format %.0f [expr {100 * $smin}]] to [format %.0f [expr {100 * $smax}]] % on cell_rise and cell_fall): C V / I_on carries the drive; what breaks first is the input-slew term. The law gives it the input ramp's factor, as if the cell switched at the same fraction of its swing at every supply. It does not: the pull-down's drive over the pull-up's changes with the supply (the hd cells pair nfet_01v8 with the high-threshold pfet_01v8_hvt, whose current falls faster as the supply drops), so the switching point moves within the swing (VM / supply above), and with it the part of a slow input ramp that passes before the output moves. Between neighbouring supplies it moves less, and the law holds on the median for [expr {[llength $nb_ok] ? [join $nb_ok {, }] : "no pair"}]."
    lappend L "" "The alpha-power law with EKV interpolation fitted to those sweeps (0.30 to 2.00 V, least squares on ln I):" ""
    lappend L "| state | V_th (V) | n | alpha | rms of ln I | worst of ln I |" "|---|---|---|---|---|---|"
    dict for {b p} [uscurve::scale::ekv_fits $law] {
        lappend L [format "| A=%s (%s) | %.3f | %.2f | %.2f | %.3f | %+.3f |" $b [expr {$b ? "pull-down" : "pull-up"}] \
            [dict get $p vth] [dict get $p n] [dict get $p alpha] [dict get $p rms] [dict get $p worst]]
    }
    lappend L ""
    # ---- rings
    lappend L {*}[Rings $corners]
    # ---- the plot
    set plot [Plot $st $corners $top $png]
    lappend L "## Plot" "" "\`bin/uscurve scaling\` draws \`build/report/scaling.png\` (gnuplot): |median| and |worst| error of each class against the supply, scaling from [volts $top] V. It is not committed." ""
    set text [join $L \n]
    uscurve::write_file $file $text
    # the misses scale warns with
    set m "# The scaling study's misses, per pair of corners: what \`scale\` warns with.\n# Written by bin/uscurve scaling (report/scaling.tcl) with reports/scaling.md; do not edit.\nreturn {\n"
    dict for {p x} $miss {
        append m "    {$p} {\n"
        foreach r $x { append m "        {[dict map {k v} $r { set v }]}\n" }
        append m "    }\n"
    }
    append m "}\n"
    uscurve::write_file $mfile $m
    return [dict create file $file plot $plot misses $mfile study $st]
}

# The rings' period against supply (closed ring in ngspice, OpenSTA on our Liberty at
# that supply), beside the study's own 400 mV figures.
proc uscurve::scaling::Rings {corners} {
    set all [uscurve::ring::measure -corners $corners]
    set inv [lindex [dict keys $all] 0]
    set study [uscurve::spec study]
    set n [dict get $study stages]
    set L {}
    lappend L "## Rings against supply" "" \
        "Closed $n-stage rings of the extracted cells (ngspice) and OpenSTA's period of the opened ring on our Liberty at that supply (gate: spec \`path_rel\`, [format %g [expr {100 * [uscurve::spec gates path_rel]}]] %); f = 1 / (2 N tau)." ""
    set cells [dict keys $all]
    lappend L "| supply (V) | [join [lmap c $cells {expr {"[string map [list [uscurve::spec library]__ {}] $c] period | OpenSTA | f"}}] { | }] |"
    lappend L "|---|[string repeat ---| [expr {3 * [llength $cells]}]]"
    foreach corner $corners {
        set row "| [volts $corner] |"
        foreach c $cells {
            set d [dict get $all $c $corner]
            set p [dict get $d ring period]
            set ps [dict get $d sta period]
            append row " [uscurve::ring::si $p s] | [pct [expr {($ps - $p) / $p}]] | [uscurve::ring::si [dict get $d ring f] Hz] |"
        }
        lappend L $row
    }
    # VTC noise margins: the sweep's, and how far the direct DC run is from it
    set nm [uscurve::spec gates noise_margin_abs_v]
    lappend L "" "VTC noise margins (NMH = VOH - VIH, NML = VIL - VOL, from the DC sweep) and the largest difference of VIL, VIH, VOL, VOH, NMH and NML between the sweep and the direct DC run (gate: spec \`noise_margin_abs_v\`, [format %g [expr {1000 * $nm}]] mV):" ""
    lappend L "| supply (V) | [join [lmap c $cells {expr {"[string map [list [uscurve::spec library]__ {}] $c] NMH / NML | sweep - direct"}}] { | }] |"
    lappend L "|---|[string repeat ---| [expr {2 * [llength $cells]}]]"
    foreach corner $corners {
        set row "| [volts $corner] |"
        foreach c $cells {
            set sw [dict get $all $c $corner vtc_sweep]
            set dr [dict get $all $c $corner vtc_direct]
            set w 0.0
            foreach q {vil vih vol voh nmh nml} { set w [expr {max($w, abs([dict get $sw $q] - [dict get $dr $q]))}] }
            append row [format " %.1f / %.1f mV | %.1f uV |" [expr {1000 * [dict get $sw nmh]}] [expr {1000 * [dict get $sw nml]}] [expr {1e6 * $w}]]
        }
        lappend L $row
    }
    set d [dict get $all $inv [lindex $corners end]]
    lappend L "" "The study (\"A Subthreshold Biased CMOS Ring Oscillator Model Design in 180-nm Process\", Tables 3 and 7) gives its 3-stage NOT ring at [dict get $study vdd] V a period of [uscurve::ring::si [dict get $study ring period] s] (f [uscurve::ring::si [dict get $study ring f] Hz], tau [uscurve::ring::si [dict get $study tau expect] s]); ours at [volts [lindex $corners end]] V is [uscurve::ring::si [dict get $d ring period] s] (tau [uscurve::ring::si [dict get $d ring tau] s]), [format %.0f [expr {[dict get $d ring period] / [dict get $study ring period]}]] times slower." \
        "The two differ in process (a 180 nm process against sky130's 130 nm), in device flavour (the study's devices are biased for subthreshold operation, with a low threshold; the hd cells use sky130's 1.8 V nfet_01v8 and the high-threshold pfet_01v8_hvt, whose fitted V_th in the table above is well above 0.40 V, so both are deep in weak inversion there and the pull-up far weaker than the pull-down: see the drive currents above) and in sizes (the study's own transistors against inv_2, nand2_1 and nor2_1 as laid out, with their extracted wiring)." ""
    return $L
}

proc uscurve::scaling::Plot {st corners top png} {
    variable classes
    if {[auto_execok gnuplot] eq ""} { uscurve::fail "gnuplot not found on PATH: it draws the scaling plot (apt-get install gnuplot-nox)" }
    file mkdir [file dirname $png]
    set data [file rootname $png].dat
    set rows {}
    foreach to [lrange $corners 1 end] {
        set d [dict get $st [list $top $to]]
        set row [volts $to]
        foreach c $classes {
            set x [dict get $d classes $c]
            append row [format " %g %g" [expr {100 * abs([dict get $x median]) + 1e-3}] [expr {100 * abs([dict get $x worst]) + 1e-3}]]
        }
        lappend rows $row
    }
    uscurve::write_file $data [join $rows \n]\n
    set s "set terminal pngcairo size 800,500 noenhanced\nset output '$png'\nset logscale y\nset xlabel 'supply (V), scaled from [volts $top] V'\nset ylabel '|error| (%)'\nset key outside right\nset title 'scale against fresh characterisation'\nplot "
    set parts [list "[expr {100 * [dict get [uscurve::spec gates direct_worst] rel]}] with lines lc rgb 'black' lw 2 title 'direct-run bound'"]
    set k 2
    foreach c $classes {
        lappend parts "'$data' using 1:$k with linespoints title '$c median'"
        lappend parts "'$data' using 1:[expr {$k + 1}] with lines dashtype 2 title '$c worst'"
        incr k 2
    }
    append s [join $parts ", "]\n
    uscurve::report::gnuplot [file rootname $png].gp $s "the scaling plot"
    return $png
}

namespace eval uscurve::cli {}
uscurve::define_cmd_args "uscurve::cli::scaling" {[-file reports/scaling.md] [-plot build/report/scaling.png] [-dir samples]}
proc uscurve::cli::scaling {args} {
    set cmd uscurve::cli::scaling
    uscurve::parse_key_args $cmd args keys {-file -plot -dir}
    uscurve::check_argc_eq0 $cmd $args
    set r [uscurve::scaling::write {*}[array get keys]]
    puts "[dict get $r file], [dict get $r plot] and [dict get $r misses] written"
    return 0
}
