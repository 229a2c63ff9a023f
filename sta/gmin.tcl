# uscurve::sta gmin convergence: every deck runs at the corner's junction gmin (kit models
# gmin, spice::models_lines). That it is small enough is measured at each corner, not
# assumed: the independent reference deck (direct.tcl) at two points of each spine cell's
# grid, every arc and input edge, once at the corner's gmin and once a decade either side
# of it. The figure is the largest relative change of a delay or an output transition;
# the bound is a tenth of the direct gate (spec gates direct_worst rel), so that gmin's
# share of the direct error stays under a tenth of it.
#
#   uscurve::sta::gmin_points CELL CORNER       the two points {slew load} (SI)
#   uscurve::sta::gmin_check -corner X -cells {..} ?-gmin G?
#       per cell {cell corner gmin measured worst}: measured the largest |change|
#   uscurve::sta::gmin_figures -plan {corner cells ...}   records gmin/<corner>/<cell>

namespace eval uscurve::sta {
    # the decade either side of the corner's gmin
    variable gmin_factor 10.0
}

# Two points of the cell's grid at the corner: index_1[2] x index_2[2], where the cell's
# own parasitics weigh most, and index_1[-3] x index_2[-3], a slow input into a large load.
proc uscurve::sta::gmin_points {cell corner} {
    set sc [dict get [uscurve::char::header] scale]
    lassign [uscurve::char::grid $cell $corner] i1 i2
    set pts {}
    foreach k {2 end-2} {
        lappend pts [list [expr {[lindex $i1 $k] * [dict get $sc time]}] [expr {[lindex $i2 $k] * [dict get $sc capacitance]}]]
    }
    return $pts
}

# The change of every delay and transition at gmin / f and gmin * f against gmin.
uscurve::define_cmd_args "uscurve::sta::gmin_check" {-corner corner -cells {cell ...} [-gmin S]}
proc uscurve::sta::gmin_check {args} {
    variable gmin_factor
    uscurve::parse_key_args uscurve::sta::gmin_check args keys {-corner -cells -gmin}
    uscurve::check_argc_eq0 uscurve::sta::gmin_check $args
    set corner $keys(-corner)
    set g [expr {[info exists keys(-gmin)] ? $keys(-gmin) : [dict get [uscurve::corner $corner] gmin]}]
    set gs [list $g [expr {$g / $gmin_factor}] [expr {$g * $gmin_factor}]]
    set sessions {}
    set what {}
    set sc [dict get [uscurve::char::header] scale]
    foreach cell [uscurve::full_names $keys(-cells)] {
        set pts [gmin_points $cell $corner]
        # the settle window as the direct gate sets it: 4 x (largest slew / largest load)
        lassign [uscurve::char::grid $cell $corner] i1 i2
        set win [expr {4 * [lindex $i1 end] * [dict get $sc time] / ([lindex $i2 end] * [dict get $sc capacitance])}]
        foreach x $gs {
            lappend sessions [reference_session -cell $cell -corner $corner -points $pts -tag gmin -window $win -gmin [format %.3g $x]]
            lappend what [list $cell $x]
        }
    }
    set res [uscurve::spice::run_jobs [lmap s $sessions {dict get $s job}]]
    set got {}
    foreach w $what s $sessions r $res {
        lassign $w cell x
        dict set got $cell $x [reference_results $s $r]
    }
    set out {}
    foreach cell [uscurve::full_names $keys(-cells)] {
        set base [dict get $got $cell $g]
        set worst {err 0.0}
        foreach x [lrange $gs 1 end] {
            foreach pb $base pa [dict get $got $cell $x] k {0 1} {
                dict for {pin edges} $pb {
                    dict for {ein d} $edges {
                        foreach q {delay slew} {
                            set b [dict get $d $q]
                            set a [dict get $pa $pin $ein $q]
                            set err [expr {($a - $b) / abs($b)}]
                            if {abs($err) > abs([dict get $worst err])} {
                                set worst [dict create err $err gmin $x point $k pin $pin input_edge $ein quantity $q base $b got $a]
                            }
                        }
                    }
                }
            }
        }
        lappend out [dict create cell $cell corner $corner gmin $g measured [dict get $worst err] worst $worst]
    }
    return $out
}

# The convergence figure of every spine cell of the plan at its corner, recorded.
uscurve::define_cmd_args "uscurve::sta::gmin_figures" {-plan {corner cells ...}}
proc uscurve::sta::gmin_figures {args} {
    uscurve::parse_key_args uscurve::sta::gmin_figures args keys {-plan}
    uscurve::check_argc_eq0 uscurve::sta::gmin_figures $args
    set bound [expr {[uscurve::spec gates direct_worst rel] / 10.0}]
    set spine [uscurve::full_names [uscurve::spec cells spine]]
    set out {}
    dict for {corner cells} $keys(-plan) {
        set cs [lmap c $spine { expr {$c in [uscurve::full_names $cells] ? $c : [continue]} }]
        if {![llength $cs]} continue
        foreach r [gmin_check -corner $corner -cells $cs] {
            set cell [dict get $r cell]
            set name gmin/$corner/$cell
            set w [dict get $r worst]
            set f [dict create kind gmin figure $name corner $corner cell $cell gmin [dict get $r gmin] \
                measured [dict get $r measured] bound $bound pass [expr {abs([dict get $r measured]) <= $bound}] \
                worst $w command "uscurve::sta::gmin_check -corner $corner -cells [regsub {^.*__} $cell {}]"]
            uscurve::report::record [uscurve::report::record_name $name] $f
            lappend out $f
        }
    }
    return $out
}
