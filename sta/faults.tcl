# uscurve::sta planted faults: a copy of a Liberty with one fault, made by editing the
# uscurve::liberty tree, for showing that the accuracy gates catch it on a value.
#
#   uscurve::sta::plant -fault FAULT -liberty IN -file OUT ?-cell C? ?-pin P?
#     rise_fall_swap      cell_rise and cell_fall of the arc (C, related_pin P) swapped
#     unit_x1000          capacitive_load_unit 1000 times too small (pf -> ff)
#     timing_sense_wrong  the arc's timing_sense made positive_unate
#     factor_2            every cell_rise value of the arc doubled
#     min_copy            every delay and transition value of every arc halved (a "min" library)
#     when_swap           the `when` (and sdf_cond) of the arc's first two conditional groups
#                         swapped (xnor2_1 A: its positive- and negative-unate arcs)
#     state_copy          the conditional group of state -when given the tables (delays,
#                         transitions) of the group of state -from (a22oi_1: a state timed
#                         with another's table)
#   Returns OUT. The library keeps its name.

namespace eval uscurve::sta {}

# Apply a command prefix to the timing group of (cell, pin); error when there is none.
proc uscurve::sta::edit_arc {lib cell pin fn} {
    set found 0
    set cells {}
    foreach c [uscurve::liberty::children $lib] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] eq "cell" && [uscurve::liberty::name $c] eq $cell} {
            set pins {}
            foreach p [uscurve::liberty::children $c] {
                if {[lindex $p 0] eq "group" && [lindex $p 1] eq "pin"} {
                    set ts {}
                    foreach t [uscurve::liberty::children $p] {
                        if {[lindex $t 0] eq "group" && [lindex $t 1] eq "timing"
                            && ($pin eq "" || [uscurve::liberty::value $t related_pin] eq $pin)} {
                            set t [{*}$fn $t]
                            incr found
                        }
                        lappend ts $t
                    }
                    set p [uscurve::liberty::set_children $p $ts]
                }
                lappend pins $p
            }
            set c [uscurve::liberty::set_children $c $pins]
        }
        lappend cells $c
    }
    if {!$found} { uscurve::fail "plant: library [uscurve::liberty::name $lib] has no timing group of cell $cell related_pin $pin" }
    return [uscurve::liberty::set_children $lib $cells]
}

# Rename a timing group's children of type a to b and b to a.
proc uscurve::sta::swap_types {a b t} {
    set ch {}
    foreach c [uscurve::liberty::children $t] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] eq $a} {
            lset c 1 $b
        } elseif {[lindex $c 0] eq "group" && [lindex $c 1] eq $b} {
            lset c 1 $a
        }
        lappend ch $c
    }
    return [uscurve::liberty::set_children $t $ch]
}

# Scale the values of the timing group's tables of the given types by f.
proc uscurve::sta::scale_tables {types f t} {
    set ch {}
    foreach c [uscurve::liberty::children $t] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] in $types} {
            set d [uscurve::liberty::table $c]
            set rows [lmap r [dict get $d values] { lmap x $r { expr {$x * $f} } }]
            set c [uscurve::liberty::make_table [lindex $c 1] [lindex $c 2 0] \
                       [dict get $d index_1] [dict get $d index_2] $rows]
        }
        lappend ch $c
    }
    return [uscurve::liberty::set_children $t $ch]
}

proc uscurve::sta::set_sense {sense t} {
    return [uscurve::liberty::set_attr $t timing_sense [uscurve::liberty::quote $sense]]
}

uscurve::define_cmd_args "uscurve::sta::plant" \
    {-fault rise_fall_swap|unit_x1000|timing_sense_wrong|factor_2|min_copy|when_swap|state_copy -liberty in -file out [-cell cell] [-pin pin] [-when when] [-from when]}

# The conditional groups of a pin: swap the `when` and `sdf_cond` of its first two.
proc uscurve::sta::SwapWhen {pin g} {
    set ks {}
    set k 0
    foreach t [uscurve::liberty::children $g] {
        if {[uscurve::liberty::type $t] eq "timing" && [uscurve::liberty::value $t related_pin] eq $pin && [when_of $t] ne ""} { lappend ks $k }
        incr k
    }
    if {[llength $ks] < 2} { uscurve::fail "plant when_swap: pin $pin has [llength $ks] conditional groups" }
    lassign $ks a b
    set ch [uscurve::liberty::children $g]
    set ta [lindex $ch $a]; set tb [lindex $ch $b]
    foreach attr {when sdf_cond} {
        set va [uscurve::liberty::attr $ta $attr]; set vb [uscurve::liberty::attr $tb $attr]
        set ta [uscurve::liberty::set_attr $ta $attr $vb]
        set tb [uscurve::liberty::set_attr $tb $attr $va]
    }
    return [uscurve::liberty::set_children $g [lreplace [lreplace $ch $a $a $ta] $b $b $tb]]
}

# The group of (pin, when) given the delay and transition tables of (pin, from).
proc uscurve::sta::CopyState {pin when from g} {
    set src ""
    foreach t [uscurve::liberty::children $g] {
        if {[uscurve::liberty::type $t] eq "timing" && [uscurve::liberty::value $t related_pin] eq $pin && [when_of $t] eq $from} { set src $t }
    }
    if {$src eq ""} { uscurve::fail "plant state_copy: no group of pin $pin with when $from" }
    set tabs {}
    foreach c [uscurve::liberty::children $src] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] in {cell_rise cell_fall rise_transition fall_transition}} { dict set tabs [lindex $c 1] $c }
    }
    set ch {}
    set done 0
    foreach t [uscurve::liberty::children $g] {
        if {[uscurve::liberty::type $t] eq "timing" && [uscurve::liberty::value $t related_pin] eq $pin && [when_of $t] eq $when} {
            set t [uscurve::liberty::set_children $t [lmap c [uscurve::liberty::children $t] {
                expr {[lindex $c 0] eq "group" && [dict exists $tabs [lindex $c 1]] ? [dict get $tabs [lindex $c 1]] : $c}
            }]]
            incr done
        }
        lappend ch $t
    }
    if {$done != 1} { uscurve::fail "plant state_copy: no group of pin $pin with when $when" }
    return [uscurve::liberty::set_children $g $ch]
}

proc uscurve::sta::plant {args} {
    uscurve::parse_key_args uscurve::sta::plant args keys {-fault -liberty -file -cell -pin -when -from}
    foreach k {-fault -liberty -file} {
        if {![info exists keys($k)]} {
            uscurve::fail "uscurve::sta::plant: $k is required\nusage: [uscurve::usage uscurve::sta::plant]"
        }
    }
    set lib [uscurve::liberty::parse_file $keys(-liberty)]
    set cell [expr {[info exists keys(-cell)] ? $keys(-cell) : ""}]
    set pin [expr {[info exists keys(-pin)] ? $keys(-pin) : ""}]
    set fault $keys(-fault)
    if {$fault in {rise_fall_swap timing_sense_wrong factor_2 when_swap state_copy} && ($cell eq "" || $pin eq "")} {
        uscurve::fail "plant $fault: -cell and -pin name the arc"
    }
    switch -- $fault {
        rise_fall_swap     { set lib [edit_arc $lib $cell $pin {uscurve::sta::swap_types cell_rise cell_fall}] }
        timing_sense_wrong { set lib [edit_arc $lib $cell $pin {uscurve::sta::set_sense positive_unate}] }
        factor_2           { set lib [edit_arc $lib $cell $pin {uscurve::sta::scale_tables cell_rise 2.0}] }
        when_swap {
            set out [dict get [uscurve::char::cell_info $cell] output]
            set lib [uscurve::liberty::modify $lib [list [list cell $cell] [list pin $out]] [list uscurve::sta::SwapWhen $pin]]
        }
        state_copy {
            if {![info exists keys(-when)] || ![info exists keys(-from)]} { uscurve::fail "plant state_copy: -when and -from name the two states" }
            set out [dict get [uscurve::char::cell_info $cell] output]
            set lib [uscurve::liberty::modify $lib [list [list cell $cell] [list pin $out]] \
                         [list uscurve::sta::CopyState $pin $keys(-when) $keys(-from)]]
        }
        min_copy {
            foreach c [uscurve::liberty::cells $lib] {
                set lib [edit_arc $lib [uscurve::liberty::name $c] "" \
                    {uscurve::sta::scale_tables {cell_rise cell_fall rise_transition fall_transition} 0.5}]
            }
        }
        unit_x1000 {
            set clu [uscurve::liberty::find $lib capacitive_load_unit]
            if {$clu eq ""} { uscurve::fail "plant unit_x1000: no capacitive_load_unit in $keys(-liberty)" }
            lassign [lmap a [uscurve::liberty::args $clu] {uscurve::liberty::unquote $a}] n u
            set to [dict get {pf ff nf pf uf nf ff af} [string tolower $u]]
            set ch [lmap c [uscurve::liberty::children $lib] {
                expr {[lindex $c 0] eq "complex" && [lindex $c 1] eq "capacitive_load_unit"
                      ? [list complex capacitive_load_unit [list [lindex $c 2 0] [uscurve::liberty::quote $to]]] : $c}
            }]
            set lib [uscurve::liberty::set_children $lib $ch]
        }
        default { uscurve::fail "plant: unknown fault '$fault'\nusage: [uscurve::usage uscurve::sta::plant]" }
    }
    uscurve::liberty::write_file $lib $keys(-file)
    return $keys(-file)
}
