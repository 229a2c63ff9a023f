# uscurve::char::arcs -- the one arc model: which arcs a cell has, and, for each kind of
# arc, the procs that make its deck lines, measure it, write its Liberty and check it
# against an independent deck. A new kind (sequential arcs, say) is one entry here.
#
# Plain Tcl 8.6 with no package: the measurement worker (char/worker.tcl) reads it too.
#
# Kinds
#   combinational  a transition arc from an input pin to the output at one side-input
#                  state: deck lines per (state, input edge, transition, load) point, the
#                  transient measurement and CCS vector of a point, a `timing ()` group
#                  (with `when`/`sdf_cond` where the pin has more than one state), checked
#                  by the direct decks at off-grid points (sta/direct.tcl)
#   leakage        one DC operating point per input state: the power drawn from the power
#                  rails (kit supply_pins with rail power) at that state, written as
#                  `leakage_power` with `when` and `cell_leakage_power` (their mean),
#                  checked by an independent DC deck (sta/leakage.tcl)
#
# Arc rule (derive): for each input pin, the sensitising side-input states are those
# in which the output depends on the pin; each is one combinational arc with the sense
# it has there. A pin with one such state gets one timing group without `when`; a pin
# with several gets one conditional group per state (`when`, `sdf_cond`, its own
# timing_sense) and one default group per (related_pin, sense) without `when`, made
# by the default rule (libgen.tcl: at each table point and output edge, the state of
# that sense whose delay is the largest there, all its entries). The leakage states are
# every assignment of the inputs (2^n).

# Roles of an entry:
#   per        point: the deck procedure makes the lines of one transient point of an arc
#              ({k point out vdd th derate} -> {lines meta}), measured by the worker from
#              its waveform ({waves meta th vdd derate tol} -> dict);
#              session: it makes lines once per session ({info vdd} -> lines, before the
#              points), measured from the session's records ({records rails inputs vdd}
#              -> dict), kept in the result under the kind's name
#   deck, measure, liberty (the Liberty writer: {result ctx} -> groups and attributes)
#   place      where the writer's items go: output (the output pin) or cell
#   reference  the independent check of the kind (sta/)
namespace eval uscurve::char::arcs {
    variable kinds {
        combinational {
            per       point
            deck      uscurve::char::deck_transient
            measure   uscurve::char::measure::transient
            liberty   uscurve::char::lib::timing_groups
            place     output
            reference uscurve::sta::direct_compare
        }
        leakage {
            per       session
            deck      uscurve::char::deck_leakage
            measure   uscurve::char::measure::leakage
            liberty   uscurve::char::lib::leakage_groups
            place     cell
            reference uscurve::sta::leakage_compare
        }
    }
}

# The proc registered for a kind and role (deck measure liberty reference).
proc uscurve::char::arcs::of {kind role} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        return -code error -errorcode {USCURVE ARC 1} "arc kind '$kind' is not registered (known: [dict keys $kinds])"
    }
    if {![dict exists $kinds $kind $role]} {
        return -code error -errorcode {USCURVE ARC 2} "arc kind '$kind' has no $role"
    }
    return [dict get $kinds $kind $role]
}

# The registered kinds, or those whose role `role` is `value` (kinds per session).
proc uscurve::char::arcs::kinds {{role {}} {value {}}} {
    variable kinds
    if {$role eq ""} { return [dict keys $kinds] }
    return [lmap k [dict keys $kinds] { expr {[dict get $kinds $k $role] eq $value ? $k : [continue]} }]
}

# Liberty `when` of an assignment {pin 0|1 ...}, pins in the given order: "A2&!B1".
proc uscurve::char::arcs::when {assign order} {
    set terms {}
    foreach p $order {
        if {![dict exists $assign $p]} continue
        lappend terms [expr {[dict get $assign $p] ? $p : "!$p"}]
    }
    return [join $terms &]
}

# SDF condition of the same assignment: "A2 == 1'b1 && B1 == 1'b0".
proc uscurve::char::arcs::sdf_cond {assign order} {
    set terms {}
    foreach p $order {
        if {![dict exists $assign $p]} continue
        lappend terms "$p == 1'b[dict get $assign $p]"
    }
    return [join $terms " && "]
}

# Every assignment of the pins, in binary order (the first pin most significant).
proc uscurve::char::arcs::assignments {pins} {
    set n [llength $pins]
    set out {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set a {}
        for {set k 0} {$k < $n} {incr k} { dict set a [lindex $pins $k] [expr {($m >> ($n-1-$k)) & 1}] }
        lappend out $a
    }
    return $out
}

# The arcs of a cell from its function (evalcmd: a command prefix taking function and
# assignment, giving 0/1). Returns {arcs ARCS defaults DEFAULTS leakage STATES}:
#   ARCS: one dict per (pin, state): kind combinational id pin output side sense when
#         sdf_cond (when and sdf_cond empty for a pin with a single state)
#   DEFAULTS: one dict per (pin, sense) of a pin with several states: pin sense ids
#         (the ids of its states of that sense)
#   STATES: one dict per input assignment: kind leakage id (its when) assign when
proc uscurve::char::arcs::derive {cell inputs output func evalcmd} {
    set arcs {}
    set defaults {}
    foreach p $inputs {
        set others [lsearch -all -inline -exact -not $inputs $p]
        set states {}
        foreach a [assignments $others] {
            set f0 [{*}$evalcmd $func [dict merge $a [list $p 0]]]
            set f1 [{*}$evalcmd $func [dict merge $a [list $p 1]]]
            if {$f0 == $f1} continue
            lappend states [list $a [expr {$f1 > $f0 ? "positive_unate" : "negative_unate"}]]
        }
        if {![llength $states]} {
            return -code error -errorcode {USCURVE ARC 3} "cell $cell: pin $p does not affect $output"
        }
        set cond [expr {[llength $states] > 1}]
        set bysense {}
        foreach s $states {
            lassign $s side sense
            set w [expr {$cond ? [when $side $inputs] : ""}]
            set id [expr {$cond ? "$p|$w" : $p}]
            lappend arcs [dict create kind combinational id $id pin $p output $output side $side sense $sense \
                              when $w sdf_cond [expr {$cond ? [sdf_cond $side $inputs] : ""}]]
            dict lappend bysense $sense $id
        }
        if {$cond} {
            foreach sense [lsort [dict keys $bysense]] {
                lappend defaults [dict create pin $p sense $sense ids [dict get $bysense $sense]]
            }
        }
    }
    set leak {}
    foreach a [assignments $inputs] {
        set w [when $a $inputs]
        lappend leak [dict create kind leakage id $w assign $a when $w]
    }
    return [dict create arcs $arcs defaults $defaults leakage $leak]
}
