# uscurve::sta comparison with the kit's shipped Liberty: table value by table value, on
# the same index points (the grid rule takes them from the shipped tables).
#
#   uscurve::sta::shipped_compare -corner C ?-netlist extracted|schematic? ?-cells {...}? ?-liberty F?
#       list of class dicts (see median_gate) with: corner netlist cell pin entry errors
#       (row-major over index_1 x index_2) max_load_median (median over the largest
#       index_2 column) histogram liberty shipped command
#   uscurve::sta::drive_offsets CLASSES_EXTRACTED CLASSES_SCHEMATIC
#       per class: the largest-load medians of both netlists and their difference -- the
#       measured reason of a rise/fall offset: equal on both netlists means it is the
#       devices' drive (models), not the extraction or the measurement

namespace eval uscurve::sta {}

uscurve::define_cmd_args "uscurve::sta::shipped_compare" \
    {-corner corner [-netlist extracted|schematic] [-cells cells] [-liberty file]}

proc uscurve::sta::shipped_compare {args} {
    variable entries
    set cmd [concat uscurve::sta::shipped_compare $args]
    uscurve::parse_key_args uscurve::sta::shipped_compare args keys {-corner -netlist -cells -liberty}
    if {![info exists keys(-corner)]} {
        uscurve::fail "uscurve::sta::shipped_compare: -corner is required\nusage: [uscurve::usage uscurve::sta::shipped_compare]"
    }
    set corner $keys(-corner)
    set kind [expr {[info exists keys(-netlist)] ? $keys(-netlist) : "extracted"}]
    if {[dict get [uscurve::corner $corner] shipped] eq ""} {
        uscurve::fail "corner $corner has no shipped Liberty to compare with"
    }
    set cells [uscurve::char::full_names [expr {[info exists keys(-cells)] ? $keys(-cells) : [uscurve::char::library_cells]}]]
    set ourf [expr {[info exists keys(-liberty)] ? $keys(-liberty) : [liberty_file $corner $kind $cells]}]
    set shipf [uscurve::kit::liberty $corner]
    set ours [uscurve::liberty::parse_file $ourf]
    set ship [shipped_tree $shipf]
    foreach u {time_unit} {
        if {[uscurve::liberty::value $ours $u] ne [uscurve::liberty::value $ship $u]} {
            uscurve::fail "$ourf: $u differs from the shipped $shipf"
        }
    }
    if {[uscurve::liberty::find $ours capacitive_load_unit] ne [uscurve::liberty::find $ship capacitive_load_unit]} {
        uscurve::fail "$ourf: capacitive_load_unit differs from the shipped $shipf"
    }
    set bound [median_bound $kind]
    set out {}
    foreach cell $cells {
        set oc [uscurve::liberty::cell $ours $cell]
        set sc [uscurve::liberty::cell $ship $cell]
        lassign [cell_pins $ours $cell] inputs output
        set otim [uscurve::liberty::children [uscurve::liberty::find $oc pin $output] timing]
        set stim [uscurve::liberty::children [uscurve::liberty::find $sc pin $output] timing]
        # every arc (state) of ours against the shipped group of its pin and sense; the
        # kit's state is the state whose four tables are closest (the smallest largest
        # |median| of its four classes)
        set byship {}
        foreach arc [uscurve::sta::dcalc_arcs $cell] {
            set pin [dict get $arc pin]
            set sense [dict get $arc sense]
            set when [expr {[dict exists $arc default] ? "" : [dict get $arc when]}]
            set ot [timing_of $otim $pin "$ourf cell $cell pin $output" $sense $when [dict exists $arc default]]
            set st [timing_of $stim $pin "$shipf cell $cell pin $output" $sense]
            set cls {}
            foreach entry $entries {
                set figure shipped_median_rel/$corner/$kind/$cell/[dict get $arc id]/$entry
                set errors [table_errors $ot $st $entry "$figure ($ourf vs $shipf)"]
                set c [median_gate $figure $errors $bound]
                set n2 [llength [dict get [uscurve::liberty::table [uscurve::liberty::find $st $entry]] index_2]]
                # the largest load's column: the load's charge dominates the cell's own
                # parasitics there, so it reads the transistors' drive alone
                set col {}
                for {set k [expr {$n2 - 1}]} {$k < [llength $errors]} {incr k $n2} { lappend col [lindex $errors $k] }
                dict set c max_load_median [uscurve::report::median $col]
                dict set c corner $corner
                dict set c netlist $kind
                dict set c cell $cell
                dict set c pin [dict get $arc id]
                dict set c related_pin $pin
                dict set c sense $sense
                dict set c when $when
                dict set c entry $entry
                dict set c errors $errors
                dict set c histogram [uscurve::report::histogram $errors]
                dict set c liberty [file tail $ourf]
                dict set c shipped [file tail $shipf]
                dict set c command $cmd
                lappend cls $c
            }
            # closeness: the largest |median| of its four classes
            set score [tcl::mathfunc::max {*}[lmap c $cls {expr {abs([dict get $c median])}}]]
            dict lappend byship [list $pin $sense] [list [dict get $arc id] [dict exists $arc default] $score $cls]
        }
        # gated: the kit's state of each shipped group (or its only state); the other
        # states and the default groups are reported against it, not gated (a state the
        # kit did not characterise differs from its table by the cell's own physics)
        dict for {ps list} $byship {
            set best ""; set bs Inf
            foreach x $list {
                lassign $x id def score cls
                if {!$def && $score < $bs} { set bs $score; set best $id }
            }
            foreach x $list {
                lassign $x id def score cls
                foreach c $cls {
                    dict set c kit_state $best
                    dict set c state_score $score
                    dict set c gated [expr {$id eq $best}]
                    lappend out $c
                }
            }
        }
    }
    return $out
}

# The shipped Liberty, parsed once per process (it is large).
proc uscurve::sta::shipped_tree {path} {
    variable shipped_cache
    if {![info exists shipped_cache($path)]} {
        set shipped_cache($path) [uscurve::liberty::parse_file $path]
    }
    return $shipped_cache($path)
}

# The `when` of a timing group, "" where it has none.
proc uscurve::sta::when_of {t} {
    foreach c [lindex $t 3] {
        if {[lindex $c 0] eq "attr" && [lindex $c 1] eq "when"} { return [uscurve::liberty::unquote [lindex $c 2]] }
    }
    return ""
}

# The timing group of a pin (and, where given, a sense and a `when`; default 1: the one
# without `when`); the first that matches.
proc uscurve::sta::timing_of {timings pin what {sense ""} {when ""} {default 0}} {
    foreach t $timings {
        if {[uscurve::liberty::value $t related_pin] ne $pin} continue
        if {$sense ne "" && [uscurve::liberty::value $t timing_sense] ne $sense} continue
        set w [when_of $t]
        if {$when ne "" && $w ne $when} continue
        if {$default && $w ne ""} continue
        return $t
    }
    uscurve::fail "$what has no timing group with related_pin $pin[expr {$sense ne "" ? " timing_sense $sense" : ""}][expr {$when ne "" ? " when $when" : ""}]"
}

# Relative errors (ours - shipped) / |shipped| of one entry, on identical index points.
proc uscurve::sta::table_errors {ours shipped entry what} {
    set a [uscurve::liberty::find $ours $entry]
    set b [uscurve::liberty::find $shipped $entry]
    if {$a eq "" || $b eq ""} { uscurve::fail "$what: $entry missing" }
    set ta [uscurve::liberty::table $a]
    set tb [uscurve::liberty::table $b]
    # our grid holds every shipped index point (and may hold more): compare at those
    foreach ix {index_1 index_2} {
        set map($ix) {}
        foreach y [dict get $tb $ix] {
            set k -1
            set i 0
            foreach x [dict get $ta $ix] {
                if {abs($x - $y) <= 1e-6 * abs($y)} { set k $i; break }
                incr i
            }
            if {$k < 0} { uscurve::fail "$what: $entry has no $ix point at the shipped $y" }
            lappend map($ix) $k
        }
    }
    set errors {}
    set rows [dict get $ta values]
    foreach rb [dict get $tb values] r $map(index_1) {
        foreach y $rb c $map(index_2) {
            set x [lindex $rows $r $c]
            if {$y == 0} { uscurve::fail "$what: $entry has a zero shipped value" }
            lappend errors [expr {($x - $y) / abs($y)}]
        }
    }
    return $errors
}

proc uscurve::sta::drive_offsets {extracted schematic} {
    set sch {}
    foreach c $schematic {
        dict set sch [join [list [dict get $c cell] [dict get $c pin] [dict get $c entry]] /] $c
    }
    set out {}
    foreach c $extracted {
        set key [join [list [dict get $c cell] [dict get $c pin] [dict get $c entry]] /]
        if {![dict exists $sch $key]} { uscurve::fail "drive_offsets: no schematic class for $key" }
        set e [dict get $c max_load_median]
        set s [dict get $sch $key max_load_median]
        lappend out [dict create class $key corner [dict get $c corner] extracted $e schematic $s difference [expr {$e - $s}] \
                         median_extracted [dict get $c median] median_schematic [dict get $sch $key median]]
    }
    return $out
}
