# uscurve::libcompare -- two Liberty libraries compared table by table (bin/uscurve diff).
#
# What a timing engineer wants instead of eyeballing report_dcalc: every entry of A that
# differs from B beyond a tolerance, per-class statistics, and what one side has alone.
#
#   compare treeA treeB ?-rel r? ?-abs a? ?-max_points n?
#       two parsed libraries (uscurve::liberty trees) -> a dict:
#         rel, abs         the tolerance used
#         differences      one dict per entry that differs beyond the tolerance:
#                            class   the entry's Liberty name (cell_rise, capacitance, ...;
#                                    a vector's times and reference_time are
#                                    output_current_rise.index_3 / .reference_time)
#                            path    where it is (see Paths below)
#                            kind    numeric | string | shape
#                            axes    what a point's coordinates are: {index_1 index_2},
#                                    {index_1}, {index_3} (a vector's times), {position}
#                                    (the k-th number of a list, from 1) or {}
#                            points  the worst points (at most max_points, the largest
#                                    |rel| first, then |a-b|): {at a b rel}; at: the point's
#                                    coordinates in A's index (empty for a single value);
#                                    string: {{} a b {}}; shape: {{} "7x7" "1-D 7" {}}
#                            nfail   points beyond the tolerance; ncompared: points compared
#                            interpolated  1 when B was evaluated at A's index points (the
#                                    indices differ); outside: A's points outside B's range,
#                                    skipped (not compared)
#         stats            class -> dict kind numeric|string|shape n (points compared) ndiff
#                          (beyond tolerance); numeric: median (signed relative difference),
#                          worst_rel (signed, largest |rel|) worst_rel_at (path and point),
#                          worst_abs (signed a-b, largest |a-b|) worst_abs_at
#         only_a, only_b   {type path} of each cell, pin, arc, group or attribute present on
#                          that side only (type: group type, or the attribute's name); a
#                          group on one side only is one item (its contents are not listed)
#         interpolated     tables compared by interpolation (listed only when they differ);
#                          outside: A's points skipped there, outside B's range
#   render result ?-a label? ?-b label?
#       the result as terminal text (what diff prints); the last line is the summary
#       "N entries differ beyond tolerance (rel r, abs a); N only in A, N only in B"
#   diff A B ?-rel r? ?-abs a? ?-corner NAME? ?-max_points n?
#       two Liberty files (.lib, or .lib.gz as parse_file reads): prints the rendering and
#       returns dict differ N only_a N only_b N. Unreadable input is an error naming the
#       file (and line).
#   uscurve::cli::diff A B ...     bin/uscurve diff: exit 0 when nothing differs and nothing
#       is on one side only, 1 otherwise, 2 for unreadable input or bad arguments (one line
#       on stderr)
#
# Rules.
#   Tolerance: an entry's point differs when |a-b| > max(rel*|b|, abs), B the reference --
#     uscurve::report::within's rule; relative difference (a-b)/|b| (0 when both are 0,
#     +-Inf when only b is). Defaults rel 0, abs 0: exact.
#   Matching: cells, pins and other named groups by type and arguments; timing groups by
#     (related_pin, when, timing_sense, timing_type); internal_power by (related_pin, when);
#     leakage_power by when; tables (cell_rise, receiver_capacitance1_rise, rise_power ...)
#     and argument-less groups (receiver_capacitance, output_current_rise) by type; CCS
#     vectors by their (index_1, index_2) point; simple attributes by name; complex ones by
#     name and first argument when that is a name (voltage_map VPWR, define a). Several
#     items with one key on a side are matched in order (#k in the path).
#   Tables: an index a table does not carry comes from its template (the library-level
#     lu_table_template / power_lut_template / output_current_template its argument
#     names). The same index points (within 1e-9 relative) -> point by point; other points
#     (1-D or 2-D) -> B interpolated (linearly, bilinearly) at A's points inside B's range,
#     the others skipped and counted; different dimensions -> a shape difference. A vector's
#     reference_time, times (index_3) and values compare element by element when the
#     lengths agree, else a shape difference.
#   Attributes: numeric values (both sides bare numbers) with the tolerance (leakage_power's
#     `value` is class leakage_power), others as strings, exactly (quotes dropped); a complex
#     attribute's numbers element by element, its length a shape difference.
#   The library's own name is not compared; its header (units, thresholds, derates,
#     voltage_map, operating_conditions, templates) is, under the path "library".
#   -corner NAME (diff): each side is viewed at operating condition NAME through
#     uscurve::libmerge::corner (a side whose default is NAME is itself, less its
#     scaled_cell groups), and its other operating_conditions groups are left out; a side
#     without NAME is an error naming its file.
#
# Paths: CELL/PIN/arc(related_pin, when "W", sense, type)/ENTRY (the items a group lacks
# are left out; type when not combinational), CELL/leakage_power(when "W"),
# CELL/PIN/internal_power(A, when "W")/rise_power,
# CELL/PIN/arc(..)/output_current_rise/vector(0.01, 0.0005), CELL/pg_pin(VPWR)/pg_type,
# library/voltage_map(VPWR), library/lu_table_template(del_1_7_7)/index_1.

package require uscurve::core
package require uscurve::liberty
package require uscurve::libmerge
package require uscurve::report
package provide uscurve::libcompare 0.1

namespace eval uscurve::libcompare {
    namespace path ::uscurve::liberty
    # the state of one compare (reset by compare)
    variable rel 0.0
    variable abs 0.0
    variable max_points 5
    variable diffs {}
    variable only_a {}
    variable only_b {}
    variable n_interp 0
    variable n_outside 0
    # templates per side: TYPE NAME -> dict index_1 .. index_2 .. index_3 ..
    variable tmpl
    array set tmpl {}
    # per-class statistics
    variable st_kind; variable st_n; variable st_nd; variable st_rels
    variable st_wr; variable st_wrat; variable st_wa; variable st_waat
}

# ---------------------------------------------------------------- the comparison

proc uscurve::libcompare::compare {ta tb args} {
    variable rel; variable abs; variable max_points
    variable diffs; variable only_a; variable only_b; variable n_interp; variable n_outside
    variable tmpl
    variable st_kind; variable st_n; variable st_nd; variable st_rels
    variable st_wr; variable st_wrat; variable st_wa; variable st_waat
    uscurve::parse_key_args uscurve::libcompare::compare args keys {-rel -abs -max_points}
    if {[llength $args]} { uscurve::fail "uscurve::libcompare::compare: unexpected arguments: $args" }
    set rel [Tolerance -rel [expr {[info exists keys(-rel)] ? $keys(-rel) : 0}]]
    set abs [Tolerance -abs [expr {[info exists keys(-abs)] ? $keys(-abs) : 0}]]
    set max_points [expr {[info exists keys(-max_points)] ? $keys(-max_points) : 5}]
    if {![string is integer -strict $max_points] || $max_points < 0} {
        uscurve::fail "-max_points $max_points is not a count"
    }
    foreach t [list $ta $tb] side {A B} {
        if {[kind $t] ne "group" || [type $t] ne "library"} {
            uscurve::fail "compare: side $side is not a library group"
        }
    }
    set diffs {}; set only_a {}; set only_b {}; set n_interp 0; set n_outside 0
    foreach v {st_kind st_n st_nd st_rels st_wr st_wrat st_wa st_waat} {
        unset -nocomplain $v
        array set $v {}
    }
    array unset tmpl
    Templates A $ta
    Templates B $tb
    Walk $ta $tb "" 1
    set stats [dict create]
    foreach c [lsort [array names st_n]] {
        set d [dict create kind $st_kind($c) n $st_n($c) ndiff $st_nd($c)]
        if {$st_kind($c) eq "numeric"} {
            if {![info exists st_wr($c)]} {
                set st_wr($c) {}; set st_wrat($c) {}; set st_wa($c) {}; set st_waat($c) {}
            }
            dict set d median [Median $st_rels($c)]
            dict set d worst_rel $st_wr($c)
            dict set d worst_rel_at $st_wrat($c)
            dict set d worst_abs $st_wa($c)
            dict set d worst_abs_at $st_waat($c)
        }
        dict set stats $c $d
    }
    set r [dict create rel $rel abs $abs differences $diffs stats $stats only_a $only_a \
               only_b $only_b interpolated $n_interp outside $n_outside]
    # the lists are large: free them
    foreach v {st_rels st_wrat st_waat} { unset -nocomplain $v; array set $v {} }
    return $r
}

proc uscurve::libcompare::Tolerance {flag v} {
    if {![string is double -strict $v] || [catch {expr {$v >= 0}} ok] || !$ok} {
        uscurve::fail "$flag $v is not a non-negative number"
    }
    return [expr {double($v)}]
}

proc uscurve::libcompare::Median {values} {
    set s [lsort -real $values]
    set n [llength $s]
    if {$n == 0} { return {} }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    set x [lindex $s [expr {$n/2 - 1}]]
    set y [lindex $s [expr {$n/2}]]
    if {$x == $y} { return $x }
    return [expr {($x + $y) / 2.0}]
}

# The library-level templates of a side, with their indices.
proc uscurve::libcompare::Templates {side lib} {
    variable tmpl
    foreach g [lindex $lib 3] {
        if {[lindex $g 0] ne "group" || ![string match *template [lindex $g 1]]} continue
        set d [dict create]
        foreach c [lindex $g 3] {
            if {[lindex $c 0] eq "complex" && [lindex $c 1] in {index_1 index_2 index_3}} {
                dict set d [lindex $c 1] [Numbers {*}[lindex $c 2]]
            }
        }
        set key [list $side [lindex $g 1] [name $g]]
        if {![info exists tmpl($key)]} { set tmpl($key) $d }
    }
}

# A table's indices (its own, else its template's) and its values in one flat list:
# dict index_1 .. index_2 .. index_3 .. values .. rows N
proc uscurve::libcompare::Resolve {side g} {
    variable tmpl
    set t [table $g]
    set tn [name $g]
    set own {}
    if {$tn ne ""} {
        set ty [lindex $g 1]
        set order [expr {[string match *power* $ty] ? {power_lut_template lu_table_template}
                         : $ty eq "vector" ? {output_current_template lu_table_template}
                         : {lu_table_template power_lut_template}}]
        foreach tt $order {
            if {[info exists tmpl([list $side $tt $tn])]} { set own $tmpl([list $side $tt $tn]); break }
        }
        if {$own eq ""} {
            set hits [array names tmpl [list $side * $tn]]
            if {[llength $hits]} { set own $tmpl([lindex $hits 0]) }
        }
    }
    set d [dict create]
    foreach k {index_1 index_2 index_3} {
        set v [expr {[dict exists $t $k] ? [dict get $t $k] : {}}]
        if {![llength $v] && [dict exists $own $k]} { set v [dict get $own $k] }
        dict set d $k $v
    }
    set rows [dict get $t values]
    dict set d rows [llength $rows]
    dict set d values [concat {*}$rows]
    return $d
}

# ---------------------------------------------------------------- keys and labels

# key of a child node (its kind, name and matching attributes) and the path segment it
# gets: {key segment}
proc uscurve::libcompare::Key {side n root} {
    lassign $n k t a ch
    switch -- $k {
        attr { return [list a:$t $t] }
        complex {
            if {[llength $a] >= 2} {
                set f [unquote [lindex $a 0]]
                if {![string is double -strict $f]} { return [list "c:$t $f" "$t\($f)"] }
            }
            return [list c:$t $t]
        }
    }
    switch -- $t {
        cell { return [list "g:cell [name $n]" [name $n]] }
        pin { return [list "g:pin [lmap x $a {unquote $x}]" [join [lmap x $a {unquote $x}] ,]] }
        timing {
            set f [Attrs $ch {related_pin when timing_sense timing_type}]
            lassign $f rp w s ty
            set lab [list]
            if {$rp ne ""} { lappend lab $rp }
            if {$w ne ""} { lappend lab "when \"$w\"" }
            if {$s ne ""} { lappend lab $s }
            if {$ty ne "" && $ty ne "combinational"} { lappend lab $ty }
            return [list "g:timing $f" "arc([join $lab {, }])"]
        }
        internal_power {
            lassign [Attrs $ch {related_pin when}] rp w
            set lab [list]
            if {$rp ne ""} { lappend lab $rp }
            if {$w ne ""} { lappend lab "when \"$w\"" }
            return [list "g:internal_power [list $rp $w]" "internal_power([join $lab {, }])"]
        }
        leakage_power {
            set w [lindex [Attrs $ch when] 0]
            return [list "g:leakage_power [list $w]" [expr {$w eq "" ? "leakage_power()" : "leakage_power(when \"$w\")"}]]
        }
        vector {
            set pt [lmap x [VectorPoint $side $n] {format %.9g $x}]
            return [list "g:vector $pt" "vector([join $pt {, }])"]
        }
    }
    if {![llength $a]} { return [list g:$t $t] }
    if {[Values $ch]} {
        # a table: by its type (its template may have another name on the other side)
        set wn [lindex [Attrs $ch driver_waveform_name] 0]
        if {$wn eq ""} { return [list g:$t $t] }
        return [list "g:$t $wn" "$t\($wn)"]
    }
    set args [lmap x $a {unquote $x}]
    return [list "g:$t $args" "$t\([join $args {, }])"]
}

# a vector's (index_1, index_2): its own, else its template's
proc uscurve::libcompare::VectorPoint {side n} {
    set d [dict create]
    foreach c [lindex $n 3] {
        if {[lindex $c 0] eq "complex" && [lindex $c 1] in {index_1 index_2}} {
            dict set d [lindex $c 1] [Numbers {*}[lindex $c 2]]
        }
    }
    if {[dict size $d] < 2} {
        set t [Resolve $side $n]
        foreach k {index_1 index_2} {
            if {![dict exists $d $k]} { dict set d $k [dict get $t $k] }
        }
    }
    return [concat [dict get $d index_1] [dict get $d index_2]]
}

# unquoted values of simple attributes among children ("" when absent)
proc uscurve::libcompare::Attrs {ch names} {
    set out [lrepeat [llength $names] {}]
    foreach c $ch {
        if {[lindex $c 0] ne "attr"} continue
        set i [lsearch -exact $names [lindex $c 1]]
        if {$i >= 0} { lset out $i [unquote [lindex $c 2]] }
    }
    return $out
}

# 1 when children hold a `values` complex attribute (a table)
proc uscurve::libcompare::Values {ch} {
    foreach c $ch {
        if {[lindex $c 0] eq "complex" && [lindex $c 1] eq "values"} { return 1 }
    }
    return 0
}

# children of a group keyed: dict key -> {segment node ...} in order
proc uscurve::libcompare::Keyed {side g root skip} {
    set d [dict create]
    foreach c [lindex $g 3] {
        if {[lindex $c 0] ne "group" && [lindex $c 1] in $skip} continue
        if {$root && [lindex $c 0] eq "group" && [lindex $c 1] eq "scaled_cell"} {
            set a [lmap x [lindex $c 2] {unquote $x}]
            set kk [list "g:scaled_cell $a" "scaled_cell([join $a {, }])"]
        } else {
            set kk [Key $side $c $root]
        }
        lassign $kk key seg
        if {![dict exists $d $key]} { dict set d $key [list $seg] }
        dict lappend d $key $c
    }
    return $d
}

proc uscurve::libcompare::Join {path seg root n} {
    if {$root && !([lindex $n 0] eq "group" && [lindex $n 1] in {cell scaled_cell})} {
        return library/$seg
    }
    if {$path eq ""} { return $seg }
    return $path/$seg
}

# ---------------------------------------------------------------- walking

# Compare the children of two matched groups (skip: attribute names handled by the caller).
proc uscurve::libcompare::Walk {ga gb path root {skip {}}} {
    variable only_a; variable only_b
    set da [Keyed A $ga $root $skip]
    set db [Keyed B $gb $root $skip]
    set keys [dict keys $da]
    foreach k [dict keys $db] { if {![dict exists $da $k]} { lappend keys $k } }
    foreach k $keys {
        set la [expr {[dict exists $da $k] ? [lassign [dict get $da $k] seg] : {}}]
        set lb [expr {[dict exists $db $k] ? [lassign [dict get $db $k] seg] : {}}]
        set many [expr {max([llength $la], [llength $lb]) > 1}]
        set n [expr {max([llength $la], [llength $lb])}]
        for {set i 0} {$i < $n} {incr i} {
            set x [lindex $la $i]
            set y [lindex $lb $i]
            set node [expr {$x ne "" ? $x : $y}]
            set p [Join $path [expr {$many ? "$seg#[expr {$i + 1}]" : $seg}] $root $node]
            if {$y eq ""} { lappend only_a [list [lindex $x 1] $p]; continue }
            if {$x eq ""} { lappend only_b [list [lindex $y 1] $p]; continue }
            Pair $x $y $p [lindex $ga 1]
        }
    }
}

# one matched pair of nodes
proc uscurve::libcompare::Pair {x y p ptype} {
    lassign $x k t
    switch -- $k {
        attr {
            set cls [expr {$t eq "value" ? $ptype : $t}]
            # a number is written bare (a quoted "1" is a string: function : "1")
            set a [lindex $x 2]
            set b [lindex $y 2]
            if {[string is double -strict $a] && [string is double -strict $b]} {
                Numeric $cls $p {} {} [list $a] [list $b]
            } else {
                String $cls $p [unquote $a] [unquote $b]
            }
        }
        complex {
            set a [Items [lindex $x 2]]
            set b [Items [lindex $y 2]]
            # a first argument that is the key (voltage_map VPWR) is equal on both sides
            set xa [lindex $x 2]
            if {[llength $xa] >= 2 && ![string is double -strict [unquote [lindex $xa 0]]]} {
                set a [lrange $a 1 end]
                set b [lrange $b 1 end]
            }
            if {[llength $a] != [llength $b]} {
                Shape $t $p "[llength $a] items" "[llength $b] items"
                return
            }
            set na {}; set nb {}; set pos {}; set sa {}; set sb {}
            set i 0
            foreach u $a v $b {
                incr i
                if {[string is double -strict $u] && [string is double -strict $v]} {
                    lappend na $u; lappend nb $v; lappend pos $i
                } else {
                    lappend sa $u; lappend sb $v
                }
            }
            if {[llength $na]} { Numeric $t $p position [list $pos] $na $nb }
            if {[llength $sa]} { String $t $p [join $sa {, }] [join $sb {, }] }
        }
        group {
            if {$t eq "vector"} {
                Vector $x $y $p $ptype
            } elseif {[Values [lindex $x 3]] || [Values [lindex $y 3]]} {
                Table $x $y $p
                Walk $x $y $p 0 {index_1 index_2 index_3 values}
            } else {
                Walk $x $y $p 0
            }
        }
    }
}

# the arguments of a complex attribute as items: a quoted list of numbers is its numbers
proc uscurve::libcompare::Items {toks} {
    set out {}
    foreach a $toks {
        set u [unquote $a]
        set nums [Numbers $u]
        set ok [expr {[llength $nums] > 0}]
        foreach z $nums { if {![string is double -strict $z]} { set ok 0; break } }
        if {$ok} { lappend out {*}$nums } else { lappend out $u }
    }
    return $out
}

# ---------------------------------------------------------------- entries

proc uscurve::libcompare::Class {cls kind} {
    variable st_kind; variable st_n; variable st_nd; variable st_rels
    if {![info exists st_n($cls)]} {
        set st_kind($cls) $kind
        set st_n($cls) 0
        set st_nd($cls) 0
        set st_rels($cls) {}
    } elseif {$st_kind($cls) ne $kind} {
        # a class holding numbers and strings: its numbers are its statistics
        set st_kind($cls) numeric
    }
}

proc uscurve::libcompare::String {cls p a b} {
    variable st_n; variable st_nd; variable diffs
    Class $cls string
    incr st_n($cls)
    if {$a ne $b} {
        incr st_nd($cls)
        lappend diffs [dict create class $cls path $p kind string axes {} \
            points [list [list {} $a $b {}]] nfail 1 ncompared 1 interpolated 0 outside 0]
    }
}

proc uscurve::libcompare::Shape {cls p a b} {
    variable st_n; variable st_nd; variable diffs
    Class $cls shape
    incr st_n($cls)
    incr st_nd($cls)
    lappend diffs [dict create class $cls path $p kind shape axes {} \
        points [list [list {} $a $b {}]] nfail 1 ncompared 0 interpolated 0 outside 0]
}

# the coordinates of flat position q in grid (a list of axes, row-major)
proc uscurve::libcompare::At {grid q} {
    set at {}
    for {set k [expr {[llength $grid] - 1}]} {$k >= 0} {incr k -1} {
        set ax [lindex $grid $k]
        set m [llength $ax]
        set at [linsert $at 0 [lindex $ax [expr {$q % $m}]]]
        set q [expr {$q / $m}]
    }
    return $at
}

# Numbers a (A) against b (B), point by point. grid: the axes of A's points (row-major);
# pos: each point's flat position in grid ({} = 0, 1, 2, ...). Records the class's
# statistics and, when a point is beyond the tolerance, the entry.
proc uscurve::libcompare::Numeric {cls p axes grid as bs {pos {}} {interp 0} {outside 0}} {
    variable rel; variable abs; variable max_points; variable diffs
    variable st_n; variable st_nd; variable st_rels
    variable st_wr; variable st_wrat; variable st_wa; variable st_waat
    Class $cls numeric
    set fails {}
    set rels {}
    set q -1
    set wr 0.0; set wrq -1; set wa 0.0; set waq -1
    if {[catch {
        foreach a $as b $bs {
            incr q
            set d [expr {double($a) - $b}]
            if {$b == 0} {
                set r [expr {$d == 0 ? 0.0 : ($d > 0 ? Inf : -Inf)}]
            } else {
                set r [expr {$d / abs($b)}]
            }
            lappend rels $r
            if {abs($r) > abs($wr)} { set wr $r; set wrq $q }
            if {abs($d) > abs($wa)} { set wa $d; set waq $q }
            if {![uscurve::report::within $a $b $rel $abs]} { lappend fails [list $q $a $b $r [expr {abs($r)}] [expr {abs($d)}]] }
        }
    } err]} {
        uscurve::fail "$p: a value is not a number ($err)"
    }
    set n [llength $rels]
    incr st_n($cls) $n
    lappend st_rels($cls) {*}$rels
    if {![info exists st_wr($cls)] && $n} {
        set st_wr($cls) 0.0; set st_wrat($cls) {}; set st_wa($cls) 0.0; set st_waat($cls) {}
    }
    if {$wrq >= 0 && abs($wr) > abs($st_wr($cls))} {
        set st_wr($cls) $wr
        set st_wrat($cls) [Where $p $axes $grid $pos $wrq]
    }
    if {$waq >= 0 && abs($wa) > abs($st_wa($cls))} {
        set st_wa($cls) $wa
        set st_waat($cls) [Where $p $axes $grid $pos $waq]
    }
    if {![llength $fails]} { return }
    incr st_nd($cls)
    # the worst first (|rel|, then |a-b|)
    set fails [lsort -real -decreasing -index 4 [lsort -real -decreasing -index 5 $fails]]
    set pts {}
    foreach f [lrange $fails 0 [expr {$max_points - 1}]] {
        lassign $f q a b r
        set fq [expr {[llength $pos] ? [lindex $pos $q] : $q}]
        # (not expr's ?: -- it would turn "0.0700" into 0.07)
        set at {}
        if {[llength $grid]} { set at [At $grid $fq] }
        lappend pts [list $at $a $b $r]
    }
    lappend diffs [dict create class $cls path $p kind numeric axes $axes points $pts \
        nfail [llength $fails] ncompared $n interpolated $interp outside $outside]
}

# "PATH (x, y)" of point q
proc uscurve::libcompare::Where {p axes grid pos q} {
    if {![llength $grid]} { return $p }
    set fq [expr {[llength $pos] ? [lindex $pos $q] : $q}]
    return "$p [Point $axes [At $grid $fq]]"
}

proc uscurve::libcompare::Point {axes at} {
    if {![llength $at]} { return "" }
    if {$axes eq "position"} { return "\[[join $at {, }]\]" }
    return "([join [lmap x $at {Num $x}] {, }])"
}

proc uscurve::libcompare::Num {x} {
    if {![string is double -strict $x]} { return $x }
    return [format %.6g $x]
}

# ---------------------------------------------------------------- tables and vectors

# 1 when two index lists hold the same points (within 1e-9 relative)
proc uscurve::libcompare::SameIndex {x y} {
    if {[llength $x] != [llength $y]} { return 0 }
    foreach u $x v $y {
        if {abs($u - $v) > 1e-9 * max(abs($u), abs($v), 1e-30)} { return 0 }
    }
    return 1
}

# where x lies in axis X (ascending): {lo hi t}, or "" outside X's range
proc uscurve::libcompare::Locate {X x} {
    set n [llength $X]
    set x0 [lindex $X 0]
    set xn [lindex $X end]
    set eps [expr {1e-9 * max(abs($x0), abs($xn), 1e-30)}]
    if {$x < $x0 - $eps || $x > $xn + $eps} { return {} }
    if {$n == 1} { return {0 0 0.0} }
    for {set i 0} {$i < $n - 2} {incr i} {
        if {$x <= [lindex $X [expr {$i + 1}]]} break
    }
    set lo [lindex $X $i]
    set hi [lindex $X [expr {$i + 1}]]
    set t [expr {($x - $lo) / double($hi - $lo)}]
    set t [expr {min(1.0, max(0.0, $t))}]
    return [list $i [expr {$i + 1}] $t]
}

proc uscurve::libcompare::Ascending {X} {
    set prev {}
    foreach x $X {
        if {![string is double -strict $x]} { return 0 }
        if {$prev ne "" && $x <= $prev} { return 0 }
        set prev $x
    }
    return 1
}

proc uscurve::libcompare::Dims {d} {
    set dims {}
    foreach k {index_1 index_2 index_3} {
        if {[llength [dict get $d $k]]} { lappend dims [llength [dict get $d $k]] }
    }
    return $dims
}

proc uscurve::libcompare::ShapeText {dims nvals} {
    if {![llength $dims]} { return "scalar ($nvals values)" }
    set s "[llength $dims]-D [join $dims x]"
    set want 1
    foreach m $dims { set want [expr {$want * $m}] }
    if {$want != $nvals} { append s " with $nvals values" }
    return $s
}

proc uscurve::libcompare::Table {x y p} {
    variable n_interp; variable n_outside
    set cls [lindex $x 1]
    set ta [Resolve A $x]
    set tb [Resolve B $y]
    set va [dict get $ta values]
    set vb [dict get $tb values]
    set dimsA [Dims $ta]
    set dimsB [Dims $tb]
    set wantA 1
    foreach m $dimsA { set wantA [expr {$wantA * $m}] }
    set wantB 1
    foreach m $dimsB { set wantB [expr {$wantB * $m}] }
    set axes [lrange {index_1 index_2 index_3} 0 [expr {[llength $dimsA] - 1}]]
    set grid {}
    foreach k $axes { lappend grid [dict get $ta $k] }
    if {[llength $va] != $wantA || [llength $vb] != $wantB || [llength $dimsA] != [llength $dimsB]} {
        Shape $cls $p [ShapeText $dimsA [llength $va]] [ShapeText $dimsB [llength $vb]]
        return
    }
    set same 1
    foreach k $axes {
        if {![SameIndex [dict get $ta $k] [dict get $tb $k]]} { set same 0 }
    }
    if {$same} {
        Numeric $cls $p $axes $grid $va $vb
        return
    }
    # different index points: B at A's points, inside B's range
    if {[llength $dimsA] > 2 || ![Ascending [dict get $tb index_1]] || ![Ascending [dict get $tb index_2]]} {
        Shape $cls $p "[ShapeText $dimsA [llength $va]] at other index points" \
            "[ShapeText $dimsB [llength $vb]] (not interpolated: [expr {[llength $dimsA] > 2 ? {3-D} : {index not ascending}}])"
        return
    }
    set X [dict get $tb index_1]
    set Y [dict get $tb index_2]
    set nyb [expr {[llength $Y] ? [llength $Y] : 1}]
    set lx [lmap u [dict get $ta index_1] {Locate $X $u}]
    set ly [expr {[llength $Y] ? [lmap u [dict get $ta index_2] {Locate $Y $u}] : {{0 0 0.0}}}]
    set as {}; set bs {}; set pos {}
    set q 0
    set skipped 0
    foreach li $lx {
        foreach lj $ly {
            if {$li eq "" || $lj eq ""} { incr skipped; incr q; continue }
            lassign $li i0 i1 t
            lassign $lj j0 j1 u
            set v00 [lindex $vb [expr {$i0 * $nyb + $j0}]]
            set v01 [lindex $vb [expr {$i0 * $nyb + $j1}]]
            set v10 [lindex $vb [expr {$i1 * $nyb + $j0}]]
            set v11 [lindex $vb [expr {$i1 * $nyb + $j1}]]
            if {[catch {
                lappend bs [expr {(1 - $t) * (1 - $u) * $v00 + (1 - $t) * $u * $v01
                                  + $t * (1 - $u) * $v10 + $t * $u * $v11}]
            } err]} {
                uscurve::fail "$p: a value of B is not a number ($err)"
            }
            lappend as [lindex $va $q]
            lappend pos $q
            incr q
        }
    }
    incr n_interp
    incr n_outside $skipped
    Numeric $cls $p $axes $grid $as $bs $pos 1 $skipped
}

# a CCS vector pair (matched by their index_1/index_2 point)
proc uscurve::libcompare::Vector {x y p ptype} {
    set cls $ptype
    lassign [Attrs [lindex $x 3] reference_time] ra
    lassign [Attrs [lindex $y 3] reference_time] rb
    if {$ra ne "" && $rb ne ""} {
        Numeric $cls.reference_time $p {} {} [list $ra] [list $rb]
    } elseif {$ra ne "" || $rb ne ""} {
        variable only_a; variable only_b
        if {$ra ne ""} { lappend only_a [list reference_time $p/reference_time] } else { lappend only_b [list reference_time $p/reference_time] }
    }
    set ta [Resolve A $x]
    set tb [Resolve B $y]
    set xa [dict get $ta index_3]
    set xb [dict get $tb index_3]
    set va [dict get $ta values]
    set vb [dict get $tb values]
    if {[llength $xa] != [llength $xb] || [llength $va] != [llength $vb] || [llength $va] != [llength $xa]} {
        Shape $cls $p "[llength $xa] times, [llength $va] values" "[llength $xb] times, [llength $vb] values"
    } else {
        set k 0
        Numeric $cls.index_3 $p position [list [lmap _ $xa {incr k}]] $xa $xb
        Numeric $cls $p index_3 [list $xa] $va $vb
    }
    Walk $x $y $p 0 {index_1 index_2 index_3 values reference_time}
}

# ---------------------------------------------------------------- rendering

proc uscurve::libcompare::render {r args} {
    uscurve::parse_key_args uscurve::libcompare::render args keys {-a -b}
    set out {}
    if {[info exists keys(-a)] || [info exists keys(-b)]} {
        lappend out "A: [expr {[info exists keys(-a)] ? $keys(-a) : {(tree)}}]"
        lappend out "B: [expr {[info exists keys(-b)] ? $keys(-b) : {(tree)}}]"
    }
    set tol "rel [format %g [dict get $r rel]], abs [format %g [dict get $r abs]]"
    set diffs [dict get $r differences]
    if {[llength $diffs]} {
        lappend out "" "Differences beyond tolerance ($tol); a = A, b = B, rel = (a-b)/|b|:"
        foreach d $diffs {
            set cls [dict get $d class]
            set p [dict get $d path]
            switch -- [dict get $d kind] {
                string {
                    lassign [lindex [dict get $d points] 0] - a b
                    lappend out "  $cls  $p: a \"$a\"  b \"$b\""
                }
                shape {
                    lassign [lindex [dict get $d points] 0] - a b
                    lappend out "  $cls  $p: shape differs: a $a, b $b"
                }
                numeric {
                    set nf [dict get $d nfail]
                    set nc [dict get $d ncompared]
                    set pts [dict get $d points]
                    set axes [dict get $d axes]
                    set head "  $cls  $p"
                    if {$nc == 1} {
                        lassign [lindex $pts 0] at a b rl
                        set pt [Point $axes $at]
                        lappend out "$head[expr {$pt eq "" ? "" : " $pt"}]: a [Num $a]  b [Num $b]  rel [Rel $rl]"
                        continue
                    }
                    append head ": $nf of $nc points"
                    if {$axes ne "" && $axes ne "position"} { append head " ([join $axes {, }])" }
                    if {[dict get $d interpolated]} {
                        append head " \[interpolated: B at A's index points"
                        if {[dict get $d outside]} { append head ", [dict get $d outside] outside B's range skipped" }
                        append head "\]"
                    }
                    lappend out $head
                    foreach pt $pts {
                        lassign $pt at a b rl
                        lappend out [format "      %-24s a %-13s b %-13s rel %s" [Point $axes $at] [Num $a] [Num $b] [Rel $rl]]
                    }
                    if {$nf > [llength $pts]} { lappend out "      ... and [expr {$nf - [llength $pts]}] more" }
                }
            }
        }
    }
    set stats [dict get $r stats]
    if {[dict size $stats]} {
        lappend out "" "Per class: n compared, differing beyond tolerance; median and worst rel = (a-b)/|b|; worst abs = a-b:"
        set w [expr {max(5, [tcl::mathfunc::max {*}[lmap c [dict keys $stats] {string length $c}]])}]
        lappend out [format "  %-${w}s %8s %7s  %-10s  %-10s  %-10s  %s" class n differ median "worst rel" "worst abs" "worst rel at"]
        dict for {c s} $stats {
            if {[dict get $s kind] eq "numeric"} {
                lappend out [format "  %-${w}s %8d %7d  %-10s  %-10s  %-10s  %s" $c [dict get $s n] [dict get $s ndiff] \
                    [Rel [dict get $s median]] [Rel [dict get $s worst_rel]] [Rel [dict get $s worst_abs]] \
                    [expr {[dict get $s worst_rel_at] eq "" ? "-" : [dict get $s worst_rel_at]}]]
            } else {
                lappend out [format "  %-${w}s %8d %7d  (%s)" $c [dict get $s n] [dict get $s ndiff] \
                    [expr {[dict get $s kind] eq "string" ? "compared as strings" : "shapes"}]]
            }
        }
        if {[dict get $r interpolated]} {
            lappend out "  [dict get $r interpolated] tables compared by interpolation (B at A's index points);\
                [dict get $r outside] points outside B's range skipped"
        }
    }
    foreach side {A B} key {only_a only_b} {
        set items [dict get $r $key]
        if {![llength $items]} continue
        lappend out "" "Only in $side:"
        set w [tcl::mathfunc::max {*}[lmap i $items {string length [lindex $i 0]}]]
        foreach i $items {
            lappend out [format "  %-${w}s  %s" {*}$i]
        }
    }
    lappend out "" [Summary $r]
    return [join $out \n]
}

proc uscurve::libcompare::Rel {x} {
    if {$x eq ""} { return - }
    if {$x == 0} { return 0 }
    return [format %+.4g $x]
}

proc uscurve::libcompare::Summary {r} {
    return "[llength [dict get $r differences]] entries differ beyond tolerance\
        (rel [format %g [dict get $r rel]], abs [format %g [dict get $r abs]]);\
        [llength [dict get $r only_a]] only in A, [llength [dict get $r only_b]] only in B"
}

# ---------------------------------------------------------------- files and the command line

uscurve::define_cmd_args "uscurve::libcompare::diff" {A B [-rel r] [-abs a] [-corner name] [-max_points n]}
uscurve::define_cmd_args "uscurve::cli::diff" {A B [-rel r] [-abs a] [-corner name] [-max_points n]}

# A Liberty file as compared: parsed, and at -corner NAME viewed at that corner.
proc uscurve::libcompare::Load {path corner} {
    set lib [parse_file $path]
    if {$corner eq ""} { return $lib }
    set names [uscurve::libmerge::op_conds $lib]
    if {$corner ni $names} {
        uscurve::fail "$path: library [name $lib] has no operating_conditions '$corner'\
            (it has: [expr {[llength $names] ? [join $names {, }] : {none}}])"
    }
    if {[catch {uscurve::libmerge::corner $lib $corner} view]} {
        uscurve::fail "$path: $view"
    }
    # the library at that corner: its other operating conditions left out
    return [set_children $view [lmap c [children $view] {
        expr {[lindex $c 0] eq "group" && [lindex $c 1] eq "operating_conditions" && [name $c] ne $corner
              ? [continue] : $c}
    }]]
}

proc uscurve::libcompare::diff {args} {
    if {[uscurve::help_requested uscurve::libcompare::diff $args]} { return }
    set r [Run uscurve::libcompare::diff $args]
    puts [lindex $r 1]
    return [lindex $r 0]
}

# -> {{differ N only_a N only_b N} text}
proc uscurve::libcompare::Run {cmd arglist} {
    uscurve::parse_key_args $cmd arglist keys {-rel -abs -corner -max_points}
    if {[llength $arglist] != 2} {
        uscurve::args_error $cmd "two Liberty files, A and B, not [llength $arglist]" 4
    }
    lassign $arglist fa fb
    set corner [expr {[info exists keys(-corner)] ? $keys(-corner) : ""}]
    set opts {}
    foreach k {-rel -abs -max_points} {
        if {[info exists keys($k)]} { lappend opts $k $keys($k) }
    }
    # the options checked before the (long) reading
    if {[info exists keys(-rel)]} { Tolerance -rel $keys(-rel) }
    if {[info exists keys(-abs)]} { Tolerance -abs $keys(-abs) }
    set la [Load $fa $corner]
    set lb [Load $fb $corner]
    set r [compare $la $lb {*}$opts]
    set lab [expr {$corner eq "" ? "" : " at $corner"}]
    set text [render $r -a "$fa (library [name $la])$lab" -b "$fb (library [name $lb])$lab"]
    set s [dict create differ [llength [dict get $r differences]] only_a [llength [dict get $r only_a]] \
               only_b [llength [dict get $r only_b]]]
    return [list $s $text]
}

# bin/uscurve diff A B ...: 0 identical within tolerance, 1 differences, 2 bad input.
proc uscurve::cli::diff {args} {
    if {[uscurve::help_requested uscurve::cli::diff $args]} { return 0 }
    if {[catch {uscurve::libcompare::Run uscurve::cli::diff $args} r opts]} {
        # a fault of ours (not the input's) keeps its stack
        if {![uscurve::user_error $opts]} { return -options $opts $r }
        uscurve::puts_stderr [uscurve::user_line diff $r]
        return 2
    }
    lassign $r s text
    puts $text
    return [expr {[dict get $s differ] || [dict get $s only_a] || [dict get $s only_b] ? 1 : 0}]
}
