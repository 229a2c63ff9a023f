# uscurve::libmerge -- Liberty libraries as wholes: merge (cells of several libraries at
# one corner; one cell set at several supply corners, as operating_conditions and
# scaled_cell groups), subset, and one corner taken back out of a multi-corner library.
#
# Files
#   merge -o OUT ?-replace? ?-name LIBNAME? FILE ...
#                          writes the merged library to OUT (atomically; gzip-compressed
#                          when OUT ends in .gz) and returns OUT. FILEs are .lib or .lib.gz.
#   subset -cells {CELL ...} -o OUT FILE
#                          writes FILE with only those cells (short names such as inv_2
#                          expand with uscurve::full_names when the library uses the
#                          kit's prefix), their scaled_cells and only the templates they
#                          use; returns OUT. An unknown cell is an error naming it and FILE.
# Trees (uscurve::liberty trees; what the commands above write)
#   merge_tree ?-replace? ?-name LIBNAME? FILE ...     the merged library
#   subset_tree lib cells ?file?                       the subset (file: for messages)
#   corner lib name        the library as it stands at operating condition NAME: at the
#                          default corner its cells; at another, each cell's scaled_cell
#                          for NAME in the cell's place (an error naming the cell when one
#                          is missing), default_operating_conditions and nom_process /
#                          nom_temperature / nom_voltage from that operating_conditions
#                          group, and every voltage_map rail that sits at the library's
#                          nom_voltage moved to the corner's voltage (the rule merge keeps).
#                          What belongs to the other corners only is left out: their
#                          scaled_cells, their operating_conditions groups (the default's
#                          and every one a scaled_cell names) and the templates only their
#                          cells use. corner of a merged library at each corner gives back
#                          the library merge read for it, up to the library name and the
#                          names of renamed templates (equiv).
#   op_conds lib           the operating_conditions names of a library, the default first
#   equiv a b              "" when the two trees are the same up to the library name and
#                          the names of templates (each template reference compared by the
#                          template's content); else the path of the first difference
#   line_of file node      the line of FILE where the statement NODE (a tree node: only
#                          its kind, name and first arguments are used) first begins, by
#                          text search -- `time_unit :`, `voltage_map("VPWR",`,
#                          `cell ("NAME")`, `lu_table_template ("NAME")`; 0 when none.
#                          The tree holds no line numbers; this names them in messages.
#   where file node        "FILE:LINE" (or FILE when the statement is not found)
#
# The merge rules
#   Corners. Each file's corner is its default_operating_conditions. The first file's
#   corner is the default corner; files of one corner are merged cell by cell, then every
#   other corner becomes an operating_conditions group and one scaled_cell ("CELL",
#   "CORNER") per cell, right after the cell (OpenSTA needs the cell first).
#   Headers. Every library-level attribute (units, thresholds, derate, voltage_map,
#   define, ...) but the library name, date, revision and comment must agree, or it is an
#   error naming both files (with lines) and the attribute. Across corners what a corner
#   changes may differ, exactly as corner gives it back: nom_voltage / nom_process /
#   nom_temperature must be the file's own operating_conditions values, and each
#   voltage_map rail must be the corner's voltage if the default file has it at its
#   nom_voltage, else the default file's value.
#   Groups. Library-level groups that are not templates (operating_conditions, wire_load,
#   ...) are kept once when identical, an error when they differ. Templates (a group type
#   ending in _template, and `type`) are kept once when identical; a later one with the
#   same name and other content is renamed (NAME_2, ... within a corner; NAME__CORNER for
#   another corner) and every reference in that file's cells updated (the first argument
#   of a group holding values(...), bus_type). New groups go where their own file has
#   them, before the next statement the merged library already holds.
#   Cells. A cell present twice at one corner is an error naming it and both files,
#   unless -replace (the later file's cell, and its scaled_cells, at the first one's
#   place; a template only the replaced cell used goes, one a file held unused stays). Across corners both cell sets must be the same, with the same pins and the
#   same timing groups in the same order (related_pin, timing_type, timing_sense, when,
#   sdf_cond): OpenSTA pairs a scaled_cell's arcs with its cell's by position.
#   Errors are one line, naming the file and line (line_of), the attribute, group or cell.
#   What the readers make of it: OpenSTA 3.1 times the default cells, and after
#   set_operating_conditions CORNER each cell's scaled_cell tables (it pairs their arcs
#   with the cell's by position and keeps the cell's `when`s); its power (leakage, the
#   rails' voltages) stays the default cells' at every corner. Yosys reads the cells only.
# Command line: bin/uscurve merge ... / subset ... print the path written (exit 0); an
# error is one line on stderr (exit 1).
#
# Faults (tests only; uscurve::libmerge::fault, empty in use):
#   {drop_when timing|leakage_power CELL ?CORNER?}  the merged library loses the `when`
#       of the first such group of CELL (in its scaled_cell for CORNER when given)
#   template_wrong_library   a template clash keeps the earlier library's template, and
#       the later file's cells point at it

package require uscurve::core
package require uscurve::liberty
package provide uscurve::libmerge 0.1

namespace eval uscurve::libmerge {
    namespace path ::uscurve::liberty
    variable fault {}
    # file -> {mtime-and-size text}, for line_of
    variable texts
    array set texts {}
    # library attributes that need not agree
    variable free_attrs {date revision comment}
    # what a corner changes: the nom_* attribute -> its operating_conditions attribute
    variable nom_attrs {nom_voltage voltage nom_process process nom_temperature temperature}
}

# ---------------------------------------------------------------- files and lines

# A Liberty file (.lib or .lib.gz, as parse_file reads them) as a tree.
proc uscurve::libmerge::Read {file} {
    return [parse_file $file]
}

proc uscurve::libmerge::Esc {s} { return [regsub -all {[][{}()*+?.\\^$|]} $s {\\&}] }

# the regular expression that finds where NODE's statement begins
proc uscurve::libmerge::StatementRe {node} {
    lassign $node k t a
    set re "^\\s*[Esc $t]\\s*"
    switch -- $k {
        attr { return "$re:" }
        complex {
            if {$t in {voltage_map define} && [llength $a]} {
                return "$re\\(\\s*\"?[Esc [unquote [lindex $a 0]]]\"?\\s*,"
            }
            return "$re\\("
        }
        default {
            if {![llength $a]} { return "$re\\(" }
            append re "\\(\\s*\"?[Esc [unquote [lindex $a 0]]]\"?\\s*"
            if {[llength $a] > 1} { append re ",\\s*\"?[Esc [unquote [lindex $a 1]]]\"?\\s*" }
            return "$re\\)"
        }
    }
}

proc uscurve::libmerge::line_of {file node} {
    variable texts
    # (read once per file and version)
    set stamp [expr {[catch {list [file mtime $file] [file size $file]} s] ? "" : $s}]
    if {![info exists texts($file)] || [lindex $texts($file) 0] ne $stamp} {
        if {[catch {uscurve::liberty::ReadText $file} t]} { set t "" }
        set texts($file) [list $stamp $t]
    }
    set text [lindex $texts($file) 1]
    if {![regexp -line -indices -- [StatementRe $node] $text m]} { return 0 }
    set head [string range $text 0 [lindex $m 0]]
    return [expr {1 + [string length $head] - [string length [string map {\n {}} $head]]}]
}

proc uscurve::libmerge::where {file node} {
    set l [line_of $file $node]
    if {$l} { return $file:$l }
    return $file
}

# ---------------------------------------------------------------- pieces of a library

proc uscurve::libmerge::IsTemplate {type} {
    return [expr {[string match *_template $type] || $type eq "type"}]
}

# a statement as messages name it: time_unit, voltage_map("VPWR"), cell ("inv")
proc uscurve::libmerge::Show {node} {
    lassign $node k t a
    switch -- $k {
        attr { return $t }
        complex {
            if {$t in {voltage_map define} && [llength $a]} { return "$t\([lindex $a 0])" }
            return $t
        }
        default { return "$t ([join $a {, }])" }
    }
}

# the key that matches a library-level statement across files
proc uscurve::libmerge::Key {node} {
    lassign $node k t a
    switch -- $k {
        attr { return $t }
        complex {
            if {$t eq "voltage_map" && [llength $a]} { return "voltage_map([unquote [lindex $a 0]])" }
            if {$t eq "define"} { return "define([join [lrange $a 0 1] ,])" }
            return $t
        }
        default {
            if {[IsTemplate $t]} { return "$t [unquote [lindex $a 0]]" }
            return "$t ([join [lmap x $a {unquote $x}] ,])"
        }
    }
}

# The library-level statements that are neither cells nor scaled cells: {key node ...},
# in order (a key seen again gets #2, #3 ...).
proc uscurve::libmerge::Items {lib} {
    set out {}
    set seen [dict create]
    foreach c [lindex $lib 3] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] in {cell scaled_cell}} continue
        set k [Key $c]
        if {[dict exists $seen $k]} {
            set k "$k#[dict incr seen $k]"
        } else {
            dict set seen $k 1
        }
        lappend out $k $c
    }
    return $out
}

# raw value of a simple attribute, "" when absent
proc uscurve::libmerge::Val {node nm} {
    foreach c [lindex $node 3] {
        if {[lindex $c 0] eq "attr" && [lindex $c 1] eq $nm} { return [lindex $c 2] }
    }
    return {}
}

# Two raw values alike: the same text, or the same number however written.
proc uscurve::libmerge::Same {a b} {
    set a [unquote $a]
    set b [unquote $b]
    if {$a eq $b} { return 1 }
    return [expr {[string is double -strict $a] && [string is double -strict $b] && $a == $b}]
}

proc uscurve::libmerge::SameNode {a b} {
    if {[lindex $a 0] ne [lindex $b 0]} { return 0 }
    if {[lindex $a 0] eq "attr"} { return [Same [lindex $a 2] [lindex $b 2]] }
    if {[llength [lindex $a 2]] != [llength [lindex $b 2]]} { return 0 }
    foreach x [lindex $a 2] y [lindex $b 2] {
        if {![Same $x $y]} { return 0 }
    }
    return 1
}

proc uscurve::libmerge::Raw {node} {
    if {[lindex $node 0] eq "attr"} { return [lindex $node 2] }
    return "([join [lindex $node 2] {, }])"
}

# a difference of two groups for a one-line message
proc uscurve::libmerge::Short {text} {
    set text [string map {\n " "} $text]
    if {[string length $text] > 240} { set text "[string range $text 0 236]..." }
    return $text
}

# ---------------------------------------------------------------- template references

# template name -> the template types that define it, in a library
proc uscurve::libmerge::Known {lib} {
    set known [dict create]
    foreach c [lindex $lib 3] {
        if {[lindex $c 0] eq "group" && [IsTemplate [lindex $c 1]]} {
            dict lappend known [unquote [lindex $c 2 0]] [lindex $c 1]
        }
    }
    return $known
}

# The template type a reference names: the one type that defines the name, or, when
# several do, the one the referring group's kind reads (a vector an
# output_current_template, a table in internal_power a power_lut_template, any other table
# an lu_table_template). "" when the library defines no such template (scalar).
proc uscurve::libmerge::RefType {gtype nm ctx known} {
    if {![dict exists $known $nm]} { return {} }
    set types [dict get $known $nm]
    if {[llength $types] == 1} { return [lindex $types 0] }
    if {$gtype eq "vector"} {
        set want output_current_template
    } elseif {"internal_power" in $ctx} {
        set want power_lut_template
    } else {
        set want lu_table_template
    }
    return [expr {$want in $types ? $want : [lindex $types 0]}]
}

# NODE with its template references renamed: map "TYPE NAME" -> new name.
proc uscurve::libmerge::Rename {node known map {ctx {}}} {
    lassign $node k t a ch
    set out {}
    set vals 0
    foreach c $ch {
        switch -- [lindex $c 0] {
            group { lappend out [Rename $c $known $map [linsert $ctx end $t]] }
            complex {
                if {[lindex $c 1] eq "values"} { set vals 1 }
                lappend out $c
            }
            default {
                if {[lindex $c 1] eq "bus_type" && [dict exists $map "type [unquote [lindex $c 2]]"]} {
                    set c [list attr bus_type [Requote [lindex $c 2] [dict get $map "type [unquote [lindex $c 2]]"]]]
                }
                lappend out $c
            }
        }
    }
    if {$vals && [llength $a]} {
        set nm [unquote [lindex $a 0]]
        set tt [RefType $t $nm $ctx $known]
        if {$tt ne "" && [dict exists $map "$tt $nm"]} {
            lset a 0 [Requote [lindex $a 0] [dict get $map "$tt $nm"]]
        }
    }
    return [list $k $t $a $out]
}

# NEW written as OLD was: quoted when OLD is
proc uscurve::libmerge::Requote {old new} {
    if {[string index $old 0] eq "\""} { return [quote $new] }
    return $new
}

# The templates NODE uses, added to the dict in usesVar as "TYPE NAME" keys.
proc uscurve::libmerge::Uses {node known usesVar {ctx {}}} {
    upvar 1 $usesVar uses
    lassign $node k t a ch
    set vals 0
    foreach c $ch {
        switch -- [lindex $c 0] {
            group { Uses $c $known uses [linsert $ctx end $t] }
            complex { if {[lindex $c 1] eq "values"} { set vals 1 } }
            default {
                if {[lindex $c 1] eq "bus_type"} { dict set uses "type [unquote [lindex $c 2]]" 1 }
            }
        }
    }
    if {$vals && [llength $a]} {
        set nm [unquote [lindex $a 0]]
        set tt [RefType $t $nm $ctx $known]
        if {$tt ne ""} { dict set uses "$tt $nm" 1 }
    }
}

# ---------------------------------------------------------------- corners

# the operating_conditions names of a library, the default first
proc uscurve::libmerge::op_conds {lib} {
    set def [unquote [Val $lib default_operating_conditions]]
    set names [lmap g [children $lib operating_conditions] {name $g}]
    if {$def ne "" && $def in $names} {
        set names [linsert [lsearch -all -inline -not -exact $names $def] 0 $def]
    }
    return $names
}

proc uscurve::libmerge::corner {lib nm} {
    set names [op_conds $lib]
    if {$nm ni $names} {
        uscurve::fail "library [name $lib] has no operating_conditions '$nm' (it has: [join $names {, }])"
    }
    set def [lindex $names 0]
    # scaled cells by cell and corner; the corners: the default and each a scaled_cell names
    set scaled [dict create]
    set corners [list $def]
    foreach g [children $lib scaled_cell] {
        set oc [unquote [lindex $g 2 1]]
        dict set scaled [unquote [lindex $g 2 0]] $oc $g
        if {$oc ni $corners} { lappend corners $oc }
    }
    set oc [find $lib operating_conditions $nm]
    set nomv [Val $lib nom_voltage]
    set volt [Val $oc voltage]
    set moves [expr {$nm ne $def && $volt ne "" && [string is double -strict $nomv]}]
    # the cells at this corner, and the templates they (and the other groups kept) use
    set known [Known $lib]
    set ch {}
    set all [dict create]
    set here [dict create]
    foreach c [lindex $lib 3] {
        lassign $c k t
        if {$k eq "group" && $t eq "scaled_cell"} {
            Uses $c $known all
            continue
        }
        if {$k eq "group" && $t eq "cell"} {
            Uses $c $known all
            if {$nm ne $def} {
                set cn [name $c]
                if {![dict exists $scaled $cn $nm]} {
                    uscurve::fail "library [name $lib]: cell $cn has no scaled_cell for operating_conditions '$nm'"
                }
                set c [list group cell [lrange [lindex [dict get $scaled $cn $nm] 2] 0 0] \
                           [lindex [dict get $scaled $cn $nm] 3]]
            }
            Uses $c $known here
            lappend ch $c
            continue
        }
        if {$k eq "group" && $t eq "operating_conditions" && [name $c] ne $nm && [name $c] in $corners} continue
        if {$k eq "group" && ![IsTemplate $t]} { Uses $c $known here }
        if {$nm ne $def} {
            if {$k eq "attr"} {
                switch -- $t {
                    default_operating_conditions { set c [list attr $t [quote $nm]] }
                    nom_voltage - nom_process - nom_temperature {
                        set v [Val $oc [dict get $::uscurve::libmerge::nom_attrs $t]]
                        if {$v ne ""} { set c [list attr $t $v] }
                    }
                }
            } elseif {$k eq "complex" && $t eq "voltage_map" && $moves} {
                lassign [lindex $c 2] rail v
                if {[string is double -strict $v] && $v == $nomv} { set c [list complex voltage_map [list $rail $volt]] }
            }
        }
        lappend ch $c
    }
    # templates only the other corners' cells use are theirs
    set out {}
    foreach c $ch {
        if {[lindex $c 0] eq "group" && [IsTemplate [lindex $c 1]]} {
            set key "[lindex $c 1] [unquote [lindex $c 2 0]]"
            if {[dict exists $all $key] && ![dict exists $here $key]} continue
        }
        lappend out $c
    }
    return [set_children $lib $out]
}

# ---------------------------------------------------------------- equivalence

# The tree with the library name emptied and every template named by its content.
proc uscurve::libmerge::Canon {lib} {
    set known [Known $lib]
    set map [dict create]
    foreach c [lindex $lib 3] {
        if {[lindex $c 0] eq "group" && [IsTemplate [lindex $c 1]]} {
            dict set map "[lindex $c 1] [unquote [lindex $c 2 0]]" "<[lindex $c 1] [lindex $c 3]>"
        }
    }
    set ch {}
    foreach c [lindex $lib 3] {
        if {[lindex $c 0] eq "group"} {
            if {[IsTemplate [lindex $c 1]]} {
                set c [lreplace $c 2 2 [lreplace [lindex $c 2] 0 0 \
                    [quote [dict get $map "[lindex $c 1] [unquote [lindex $c 2 0]]"]]]]
            } else {
                set c [Rename $c $known $map]
            }
        }
        lappend ch $c
    }
    return [list group library {{""}} $ch]
}

proc uscurve::libmerge::equiv {a b} {
    return [diff [Canon $a] [Canon $b]]
}

# ---------------------------------------------------------------- merge

# The pins and timing groups OpenSTA pairs by position between a cell and its scaled_cell.
proc uscurve::libmerge::Signature {cell} {
    set out {}
    foreach p [lindex $cell 3] {
        if {[lindex $p 0] ne "group" || [lindex $p 1] ni {pin bus bundle pg_pin}} continue
        set pn "[lindex $p 1] [name $p]"
        lappend out [list $pn direction [Val $p direction] function [Val $p function]]
        set k 0
        foreach t [lindex $p 3] {
            if {[lindex $t 0] ne "group" || [lindex $t 1] ne "timing"} continue
            incr k
            set s [list "$pn timing #$k"]
            foreach a {related_pin timing_type timing_sense when sdf_cond} { lappend s $a [Val $t $a] }
            lappend out $s
        }
    }
    return $out
}

# the first difference of two signatures, in words
proc uscurve::libmerge::SignatureDiff {a b} {
    foreach x $a y $b {
        if {$x eq $y} continue
        if {$x eq ""} { return "[lindex $y 0] is extra" }
        if {$y eq ""} { return "[lindex $x 0] is missing" }
        if {[lindex $x 0] ne [lindex $y 0]} { return "[lindex $y 0] where the default has [lindex $x 0]" }
        foreach {n v} [lrange $x 1 end] {n2 w} [lrange $y 1 end] {
            if {$v ne $w} {
                if {$w eq ""} { set w none }
                if {$v eq ""} { set v none }
                return "[lindex $x 0] $n $w where the default has $v"
            }
        }
    }
    return {}
}

# A merged library in the making (a dict):
#   items     {key node ...}: the library-level statements in order; a cell's place is
#             the key "cell NAME" with an empty node
#   from      key -> the file it came from
#   cells     name -> cell node; cellfrom: name -> file; scaled: name -> {scaled_cell ..};
#             scaledfrom: name -> corner -> {file cell}: where a scaled_cell merged as a
#             corner came from
#   variants  "TYPE NAME" -> {newname node ...}: the renamed templates of that original
#   idle      "TYPE NAME" -> 1: the templates that a file held and nothing in it used (kept;
#             any other template no cell uses once merged, left behind by -replace, goes)
#   corner    the default corner; files: the files read; libname: the first library's name
proc uscurve::libmerge::Start {file lib} {
    set st [dict create items {} from {} cells {} cellfrom {} scaled {} scaledfrom {} variants {} idle {} \
                corner [unquote [Val $lib default_operating_conditions]] files [list $file] \
                libname [name $lib]]
    set seen [dict create]
    set fsc [dict create]
    foreach c [lindex $lib 3] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] eq "cell"} {
            set cn [name $c]
            if {[dict exists $st cells $cn]} {
                uscurve::fail "[where $file $c]: cell $cn is twice in the file"
            }
            dict lappend st items "cell $cn" {}
            dict set st cells $cn $c
            dict set st cellfrom $cn $file
            dict set st scaled $cn {}
            continue
        }
        if {[lindex $c 0] eq "group" && [lindex $c 1] eq "scaled_cell"} {
            lappend fsc $c
            continue
        }
        set k [Key $c]
        if {[dict exists $seen $k]} { set k "$k#[dict incr seen $k]" } else { dict set seen $k 1 }
        dict lappend st items $k $c
        dict set st from $k $file
    }
    foreach g $fsc {
        set cn [unquote [lindex $g 2 0]]
        if {![dict exists $st cells $cn]} {
            uscurve::fail "[where $file $g]: scaled_cell of cell $cn, which the file does not hold"
        }
        dict set st scaled $cn [linsert [dict get $st scaled $cn] end $g]
    }
    dict set st idle [Idle $lib]
    return $st
}

# The templates a library holds and nothing in it uses: {"TYPE NAME" 1 ...}
proc uscurve::libmerge::Idle {lib} {
    set known [Known $lib]
    set uses [dict create]
    set idle [dict create]
    foreach c [lindex $lib 3] {
        if {[lindex $c 0] eq "group" && ![IsTemplate [lindex $c 1]]} { Uses $c $known uses }
    }
    foreach c [lindex $lib 3] {
        if {[lindex $c 0] eq "group" && [IsTemplate [lindex $c 1]]} {
            set k "[lindex $c 1] [unquote [lindex $c 2 0]]"
            if {![dict exists $uses $k]} { dict set idle $k 1 }
        }
    }
    return $idle
}

# The file's cells (and scaled_cells) into st: mode cells (the same corner), or mode
# corner (each becomes the scaled_cell of st's cell at the file's corner).
proc uscurve::libmerge::AddCells {stVar file lib replace mode} {
    upvar 1 $stVar st
    set corner [unquote [Val $lib default_operating_conditions]]
    set own [dict create]
    foreach c [lindex $lib 3] {
        if {[lindex $c 0] ne "group" || [lindex $c 1] ne "cell"} continue
        set cn [name $c]
        if {[dict exists $own $cn]} { uscurve::fail "[where $file $c]: cell $cn is twice in the file" }
        dict set own $cn $c
    }
    set fsc [dict create]
    foreach c [lindex $lib 3] {
        if {[lindex $c 0] ne "group" || [lindex $c 1] ne "scaled_cell"} continue
        set cn [unquote [lindex $c 2 0]]
        if {$mode eq "corner"} {
            uscurve::fail "[where $file $c]: scaled_cell ([join [lindex $c 2] {, }]) in a file of corner $corner, which is not the default corner: a corner's file must hold that corner alone"
        }
        if {![dict exists $own $cn]} {
            uscurve::fail "[where $file $c]: scaled_cell of cell $cn, which the file does not hold"
        }
        dict lappend fsc $cn $c
    }
    if {$mode eq "corner"} {
        dict for {cn c} $own {
            if {![dict exists $st cells $cn]} {
                uscurve::fail "[where $file $c]: cell $cn of corner $corner is not in the default corner [dict get $st corner] ([join [DefaultFiles $st] {, }])"
            }
            set d [dict get $st cells $cn]
            set df [dict get $st cellfrom $cn]
            set sd [SignatureDiff [Signature $d] [Signature $c]]
            if {$sd ne ""} {
                uscurve::fail "[where $file $c]: cell $cn differs from [where $df $d] in its pins or timing groups ($sd); OpenSTA pairs a scaled_cell's arcs with its cell's by position"
            }
            set keep {}
            foreach g [dict get $st scaled $cn] {
                if {[unquote [lindex $g 2 1]] ne $corner} {
                    lappend keep $g
                } elseif {!$replace} {
                    set sf [list [dict get $st cellfrom $cn] $g]
                    if {[dict exists $st scaledfrom $cn $corner]} { set sf [dict get $st scaledfrom $cn $corner] }
                    uscurve::fail "[where $file $c]: cell $cn at corner $corner is also in [where {*}$sf] (give -replace to take the later one)"
                }
            }
            lappend keep [list group scaled_cell [list [lindex $c 2 0] [quote $corner]] [lindex $c 3]]
            dict set st scaled $cn $keep
            dict set st scaledfrom $cn $corner [list $file [list group cell [lrange [lindex $c 2] 0 0] {}]]
        }
        return
    }
    dict for {cn c} $own {
        if {[dict exists $st cells $cn]} {
            if {!$replace} {
                uscurve::fail "cell $cn is in both [where [dict get $st cellfrom $cn] [dict get $st cells $cn]] and [where $file $c] (give -replace to take the later file's)"
            }
        } else {
            # after the last cell
            set items [dict get $st items]
            set at [llength $items]
            for {set i [expr {[llength $items] - 2}]} {$i >= 0} {incr i -2} {
                if {[string match "cell *" [lindex $items $i]]} { set at [expr {$i + 2}]; break }
            }
            dict set st items [linsert $items $at "cell $cn" {}]
        }
        dict set st cells $cn $c
        dict set st cellfrom $cn $file
        dict set st scaled $cn [expr {[dict exists $fsc $cn] ? [dict get $fsc $cn] : {}}]
    }
}

# the files of the default corner
proc uscurve::libmerge::DefaultFiles {st} {
    return [lsort -unique [dict values [dict get $st cellfrom]]]
}

# One more library into st: its header checked, its groups and templates merged, its
# cells added (mode cells) or made scaled_cells (mode corner).
proc uscurve::libmerge::Add {stVar file lib replace mode} {
    upvar 1 $stVar st
    variable free_attrs
    variable nom_attrs
    variable fault
    set corner [unquote [Val $lib default_operating_conditions]]
    set items [Items $lib]
    set fidle [Idle $lib]
    set have [dict get $st items]
    set lnode [list group library {} {}]
    set first [lindex [dict get $st files] 0]
    # ---- the header: simple and complex attributes
    if {$mode eq "corner"} {
        set oc [find $lib operating_conditions $corner]
        set dnomv {}
        if {[dict exists $have nom_voltage]} { set dnomv [lindex [dict get $have nom_voltage] 2] }
        set ocv [Val $oc voltage]
    }
    foreach {k n} $items {
        if {[lindex $n 0] eq "group"} continue
        if {[lindex $n 0] eq "attr" && [lindex $n 1] in $free_attrs} continue
        if {$mode eq "corner" && $k eq "default_operating_conditions"} continue
        if {![dict exists $have $k]} {
            uscurve::fail "[where $file $n]: library attribute [Show $n] is not in [where $first $lnode] (headers must agree)"
        }
        set d [dict get $have $k]
        set df [dict get $st from $k]
        if {$mode eq "corner" && [dict exists $nom_attrs $k]} {
            # a corner's nom_* is its operating condition's value
            set oa [dict get $nom_attrs $k]
            set want [Val $oc $oa]
            if {$want eq ""} {
                set want [lindex $d 2]
                set why "as in [where $df $d] (its operating_conditions ([quote $corner]) has no $oa)"
            } else {
                set why "the $oa of its operating_conditions ([quote $corner]) at [where $file $oc]"
            }
            if {![Same [lindex $n 2] $want]} {
                uscurve::fail "[where $file $n]: $k is [lindex $n 2], not [unquote $want], $why"
            }
            continue
        }
        if {$mode eq "corner" && [lindex $n 1] eq "voltage_map"} {
            set rail [lindex $n 2 0]
            set dv [lindex $d 2 1]
            if {$ocv ne "" && [string is double -strict $dnomv] && [string is double -strict $dv] && $dv == $dnomv} {
                if {![Same [lindex $n 2 1] $ocv]} {
                    uscurve::fail "[where $file $n]: voltage_map rail $rail is [lindex $n 2 1], not the corner's voltage $ocv: [where $df $d] has it at its nom_voltage $dnomv, so it moves with the corner"
                }
            } elseif {![Same [lindex $n 2 1] $dv]} {
                set nv $dnomv
                if {$nv eq ""} { set nv (none) }
                uscurve::fail "[where $file $n]: voltage_map rail $rail is [lindex $n 2 1], not $dv as in [where $df $d], where it is not at nom_voltage $nv and so is the same at every corner"
            }
            continue
        }
        if {![SameNode $d $n]} {
            uscurve::fail "[where $file $n]: library attribute [Show $n] is [Raw $n], [where $df $d] has [Raw $d] (headers must agree)"
        }
    }
    foreach {k d} $have {
        if {[string match "cell *" $k] || [lindex $d 0] eq "group"} continue
        if {[lindex $d 0] eq "attr" && [lindex $d 1] in $free_attrs} continue
        if {$mode eq "corner" && $k eq "default_operating_conditions"} continue
        if {![dict exists $items $k]} {
            uscurve::fail "[where $file $lnode]: library has no attribute [Show $d], which [where [dict get $st from $k] $d] has (headers must agree)"
        }
    }
    # ---- templates: kept once, or renamed where they clash
    set known [Known $lib]
    set taken [dict create]
    foreach {k n} $have {
        if {[lindex $n 0] eq "group" && [IsTemplate [lindex $n 1]]} { dict set taken [unquote [lindex $n 2 0]] 1 }
    }
    foreach {k n} $items {
        if {[lindex $n 0] eq "group" && [IsTemplate [lindex $n 1]]} { dict set taken [unquote [lindex $n 2 0]] 1 }
    }
    set map [dict create]
    set skey [dict create]
    set new [dict create]
    set suffix [expr {$mode eq "corner" ? "__$corner" : ""}]
    foreach {k n} $items {
        dict set skey $k $k
        if {[lindex $n 0] ne "group" || ![IsTemplate [lindex $n 1]]} continue
        if {![dict exists $have $k]} {
            dict set new $k $n
            continue
        }
        set d [dict get $have $k]
        if {[lindex $d 3] eq [lindex $n 3] || [diff [lreplace $d 2 2 {}] [lreplace $n 2 2 {}]] eq ""} continue
        # a clash: the same name, other content
        if {$fault eq "template_wrong_library"} continue
        set t [lindex $n 1]
        set nm [unquote [lindex $n 2 0]]
        set found {}
        if {[dict exists $st variants $k]} {
            foreach {vn vnode} [dict get $st variants $k] {
                if {[diff [lreplace $vnode 2 2 {}] [lreplace $n 2 2 {}]] eq ""} { set found $vn; break }
            }
        }
        if {$found eq ""} {
            set found $nm$suffix
            set i 1
            while {[dict exists $taken $found]} { set found $nm${suffix}_[incr i] }
            dict set taken $found 1
            set vs [expr {[dict exists $st variants $k] ? [dict get $st variants $k] : {}}]
            dict set st variants $k [linsert $vs end $found $n]
            dict set new "$t $found" [lreplace $n 2 2 [lreplace [lindex $n 2] 0 0 [Requote [lindex $n 2 0] $found]]]
        }
        dict set map "$t $nm" $found
        dict set skey $k "$t $found"
    }
    # the file's other groups with their template references renamed (its cells below)
    if {[dict size $map]} {
        set lib [lreplace $lib 3 3 [lmap c [lindex $lib 3] {
            expr {[lindex $c 0] eq "group" && ![IsTemplate [lindex $c 1]] && [lindex $c 1] ni {cell scaled_cell}
                  ? [Rename $c $known $map] : $c}
        }]]
        set renamed [Items $lib]
        set items [concat {*}[lmap {k n} $items {k2 n2} $renamed {
            expr {[lindex $n 0] eq "group" && [IsTemplate [lindex $n 1]] ? [list $k $n] : [list $k $n2]}
        }]]
    }
    # ---- other groups: kept once when identical
    foreach {k n} $items {
        if {[lindex $n 0] ne "group" || [IsTemplate [lindex $n 1]]} continue
        if {![dict exists $have $k]} {
            dict set new $k $n
            continue
        }
        set d [dict get $have $k]
        set dd [diff $d $n]
        if {$dd ne ""} {
            uscurve::fail "[where $file $n]: [Show $n] differs from [where [dict get $st from $k] $d] ([Short $dd])"
        }
    }
    # ---- new statements where their own file has them: before the next one st holds
    dict for {k -} $fidle {
        if {[dict exists $skey $k] && [dict exists $new [dict get $skey $k]]} { dict set st idle [dict get $skey $k] 1 }
    }
    set keys [dict keys $items]
    set i 0
    foreach k $keys {
        incr i
        set sk [dict get $skey $k]
        if {![dict exists $new $sk]} continue
        set cur [dict get $st items]
        set ck [dict keys $cur]
        set at -1
        foreach k2 [lrange $keys $i end] {
            set at [lsearch -exact $ck [dict get $skey $k2]]
            if {$at >= 0} break
        }
        if {$at < 0} {
            set at [lsearch -glob $ck "cell *"]
            if {$at < 0} { set at [llength $ck] }
        }
        dict set st items [linsert $cur [expr {2 * $at}] $sk [dict get $new $sk]]
        dict set st from $sk $file
    }
    # ---- cells
    if {[dict size $map]} {
        set lib [lreplace $lib 3 3 [lmap c [lindex $lib 3] {
            expr {[lindex $c 0] eq "group" && [lindex $c 1] in {cell scaled_cell} ? [Rename $c $known $map] : $c}
        }]]
    }
    AddCells st $file $lib $replace $mode
    dict lappend st files $file
}

# The library st holds, named NAME: each cell followed by its scaled_cells.
proc uscurve::libmerge::Emit {st name} {
    set ch {}
    foreach {k n} [dict get $st items] {
        if {[string match "cell *" $k]} {
            set cn [string range $k 5 end]
            lappend ch [dict get $st cells $cn] {*}[dict get $st scaled $cn]
        } else {
            lappend ch $n
        }
    }
    return [list group library [list [quote $name]] $ch]
}

# fault drop_when: the first `when` of a TYPE group of CELL (of its scaled_cell at CORNER)
proc uscurve::libmerge::DropWhen {lib type cell corner} {
    set ch [lindex $lib 3]
    set i 0
    foreach c $ch {
        if {[lindex $c 0] eq "group" && (
            ($corner eq "" && [lindex $c 1] eq "cell" && [name $c] eq $cell) ||
            ($corner ne "" && [lindex $c 1] eq "scaled_cell" && [unquote [lindex $c 2 0]] eq $cell
             && [unquote [lindex $c 2 1]] eq $corner))} {
            set done 0
            set c [DropWhenIn $c $type done]
            if {!$done} { uscurve::fail "fault drop_when: no $type group with a when in $cell" }
            return [lreplace $lib 3 3 [lreplace $ch $i $i $c]]
        }
        incr i
    }
    uscurve::fail "fault drop_when: no cell $cell[expr {$corner eq "" ? "" : " at $corner"}]"
}

proc uscurve::libmerge::DropWhenIn {node type doneVar} {
    upvar 1 $doneVar done
    set out {}
    foreach c [lindex $node 3] {
        if {!$done && [lindex $c 0] eq "group"} {
            if {[lindex $c 1] eq $type && [Val $c when] ne ""} {
                set c [lreplace $c 3 3 [lmap x [lindex $c 3] {
                    expr {[lindex $x 0] eq "attr" && [lindex $x 1] eq "when" ? [continue] : $x}
                }]]
                set done 1
            } else {
                set c [DropWhenIn $c $type done]
            }
        }
        lappend out $c
    }
    return [lreplace $node 3 3 $out]
}

# parse_key_args (keys and flags into the caller's arrays), its errors on one line
proc uscurve::libmerge::Args {cmd argsVar keysVar keys flagsVar flags} {
    upvar 1 $argsVar a $keysVar k $flagsVar f
    array set k {}
    array set f {}
    if {[catch {uscurve::parse_key_args $cmd a k $keys f $flags} err]} {
        uscurve::fail [join [split $err \n] " -- "]
    }
}

uscurve::define_cmd_args "uscurve::libmerge::merge_tree" {[-replace] [-name LIBNAME] FILE ...}

proc uscurve::libmerge::merge_tree {args} {
    variable fault
    variable texts
    Args uscurve::libmerge::merge_tree args keys {-name} flags {-replace}
    if {![llength $args]} {
        uscurve::fail "merge: no Liberty file given -- usage: [uscurve::usage uscurve::libmerge::merge]"
    }
    if {[info exists keys(-name)] && [string trim $keys(-name)] eq ""} {
        uscurve::fail "merge: -name is empty"
    }
    set replace [info exists flags(-replace)]
    array unset texts
    set libs {}
    set corners {}
    foreach f $args {
        set lib [Read $f]
        set c [unquote [Val $lib default_operating_conditions]]
        lappend libs $f $lib $c
        if {$c ni $corners} { lappend corners $c }
    }
    if {[llength $corners] > 1} {
        foreach {f lib c} $libs {
            if {$c eq ""} {
                uscurve::fail "[where $f [list group library {} {}]]: no default_operating_conditions, so its corner is unknown (the files are at [llength $corners] corners)"
            }
            if {[find $lib operating_conditions $c] eq ""} {
                uscurve::fail "[where $f [list attr default_operating_conditions {}]]: default_operating_conditions \"$c\" names no operating_conditions group of the file"
            }
        }
    }
    # the default corner's files cell by cell, then every other file as its corner
    set def [lindex $corners 0]
    set st {}
    foreach {f lib c} $libs {
        if {$c ne $def} continue
        if {$st eq ""} { set st [Start $f $lib] } else { Add st $f $lib $replace cells }
    }
    foreach {f lib c} $libs {
        if {$c ne $def} { Add st $f $lib $replace corner }
    }
    # every cell at every corner: the files' corners and those their scaled_cells name
    set where [dict create]
    foreach {f lib c} $libs { if {$c ne $def} { dict lappend where $c $f } }
    dict for {cn gs} [dict get $st scaled] {
        foreach g $gs {
            set oc [unquote [lindex $g 2 1]]
            set f [dict get $st cellfrom $cn]
            if {[dict exists $st scaledfrom $cn $oc]} { set f [lindex [dict get $st scaledfrom $cn $oc] 0] }
            if {![dict exists $where $oc] || $f ni [dict get $where $oc]} { dict lappend where $oc $f }
        }
    }
    dict for {oc cf} $where {
        foreach {k n} [dict get $st items] {
            if {![string match "cell *" $k]} continue
            set cn [string range $k 5 end]
            if {[lsearch -exact [lmap g [dict get $st scaled $cn] {unquote [lindex $g 2 1]}] $oc] < 0} {
                uscurve::fail "[where [dict get $st cellfrom $cn] [dict get $st cells $cn]]: cell $cn of the default corner $def is not in corner $oc ([join $cf {, }]): OpenSTA would time it there at the default corner's values"
            }
        }
    }
    set name [dict get $st libname]
    if {[info exists keys(-name)]} { set name $keys(-name) }
    set lib [Emit $st $name]
    # templates left unused by -replace (not those a file held unused) go
    set gone [dict remove [Idle $lib] {*}[dict keys [dict get $st idle]]]
    if {[dict size $gone]} {
        set lib [set_children $lib [lmap c [lindex $lib 3] {
            expr {[lindex $c 0] eq "group" && [dict exists $gone "[lindex $c 1] [unquote [lindex $c 2 0]]"] ? [continue] : $c}
        }]]
    }
    if {[lindex $fault 0] eq "drop_when"} {
        lassign $fault - type cell oc
        set lib [DropWhen $lib $type $cell $oc]
    }
    return $lib
}

# ---------------------------------------------------------------- subset

# Cell names as LIB holds them: a name it holds, or a short name with the kit's prefix.
proc uscurve::libmerge::CellNames {lib cells file} {
    set have [lmap c [cells $lib] {name $c}]
    set out {}
    foreach c $cells {
        if {$c ni $have && ![catch {uscurve::full_names [list $c]} full] && $full in $have} { set c $full }
        if {$c ni $have} {
            set shown [lrange $have 0 19]
            if {[llength $have] > 20} { lappend shown ... }
            uscurve::fail "$file: no cell '$c' in library [name $lib] (it has [llength $have]: [join $shown {, }])"
        }
        if {$c ni $out} { lappend out $c }
    }
    return $out
}

proc uscurve::libmerge::subset_tree {lib cells {file ""}} {
    if {$file eq ""} { set file "library [name $lib]" }
    if {![llength $cells]} { uscurve::fail "$file: subset of no cells" }
    set names [CellNames $lib $cells $file]
    set known [Known $lib]
    set ch {}
    set uses [dict create]
    foreach c [lindex $lib 3] {
        if {[lindex $c 0] eq "group"} {
            switch -- [lindex $c 1] {
                cell { if {[name $c] ni $names} continue }
                scaled_cell { if {[unquote [lindex $c 2 0]] ni $names} continue }
            }
            if {![IsTemplate [lindex $c 1]]} { Uses $c $known uses }
        }
        lappend ch $c
    }
    set out {}
    foreach c $ch {
        if {[lindex $c 0] eq "group" && [IsTemplate [lindex $c 1]]
            && ![dict exists $uses "[lindex $c 1] [unquote [lindex $c 2 0]]"]} continue
        lappend out $c
    }
    return [set_children $lib $out]
}

# ---------------------------------------------------------------- writing, commands

# The tree to PATH atomically; gzip-compressed when PATH ends in .gz.
proc uscurve::libmerge::Write {tree path} {
    if {[file isdirectory $path]} { uscurve::fail "$path: is a directory, not an output file" }
    if {[catch {uscurve::liberty::write_file $tree $path} err opts]} {
        if {[uscurve::user_error $opts]} { return -options $opts $err }
        uscurve::fail "$path: cannot write: [lindex [split $err \n] 0]"
    }
    return $path
}

# -o OUT, required and named
proc uscurve::libmerge::Out {cmd keysVar} {
    upvar 1 $keysVar keys
    if {![info exists keys(-o)] || $keys(-o) eq ""} {
        uscurve::fail "[namespace tail $cmd]: -o OUT is required -- usage: [uscurve::usage $cmd]"
    }
    return $keys(-o)
}

uscurve::define_cmd_args "uscurve::libmerge::merge" {-o OUT [-replace] [-name LIBNAME] FILE ...}

proc uscurve::libmerge::merge {args} {
    if {[uscurve::help_requested uscurve::libmerge::merge $args]} return
    Args uscurve::libmerge::merge args keys {-o -name} flags {-replace}
    set out [Out uscurve::libmerge::merge keys]
    set opts [expr {[info exists flags(-replace)] ? {-replace} : {}}]
    if {[info exists keys(-name)]} { lappend opts -name $keys(-name) }
    if {![llength $args]} {
        uscurve::fail "merge: no Liberty file given -- usage: [uscurve::usage uscurve::libmerge::merge]"
    }
    return [Write [merge_tree {*}$opts {*}$args] $out]
}

uscurve::define_cmd_args "uscurve::libmerge::subset" {-cells {CELL ...} -o OUT FILE}

proc uscurve::libmerge::subset {args} {
    if {[uscurve::help_requested uscurve::libmerge::subset $args]} return
    Args uscurve::libmerge::subset args keys {-cells -o} flags {}
    set out [Out uscurve::libmerge::subset keys]
    if {[info exists keys(-cells)] && [catch {llength $keys(-cells)}]} {
        uscurve::fail "subset: -cells '$keys(-cells)' is not a list of cells (quote it for the shell: -cells 'inv_2 nand2_1') -- usage: [uscurve::usage uscurve::libmerge::subset]"
    }
    if {![info exists keys(-cells)] || ![llength $keys(-cells)]} {
        uscurve::fail "subset: -cells {CELL ...} is required -- usage: [uscurve::usage uscurve::libmerge::subset]"
    }
    if {[llength $args] != 1} {
        uscurve::fail "subset: one Liberty file, not [llength $args] -- usage: [uscurve::usage uscurve::libmerge::subset]"
    }
    set file [lindex $args 0]
    return [Write [subset_tree [Read $file] $keys(-cells) $file] $out]
}

namespace eval uscurve::cli {}

# The command line's form of a package command's error: "uscurve merge: MESSAGE" (main
# adds the prefix), with the command line's usage string.
proc uscurve::cli::Run {sub cmd arglist} {
    if {[catch {$cmd {*}$arglist} r opts]} {
        if {![uscurve::user_error $opts]} { return -options $opts $r }
        set r [string map [list [uscurve::usage $cmd] [uscurve::usage uscurve::cli::$sub]] $r]
        regsub "^(?:$sub: |[uscurve::libmerge::Esc $cmd]:? )" $r {} r
        uscurve::fail $r
    }
    return $r
}

uscurve::define_cmd_args "uscurve::cli::merge" {-o OUT [-replace] [-name LIBNAME] FILE ...}

# bin/uscurve merge: the path written on stdout; an error is one line on stderr, exit 2
proc uscurve::cli::merge {args} {
    if {[uscurve::help_requested uscurve::cli::merge $args]} { return 0 }
    puts [Run merge uscurve::libmerge::merge $args]
    return 0
}

uscurve::define_cmd_args "uscurve::cli::subset" {-cells {CELL ...} -o OUT FILE}

# bin/uscurve subset: the path written on stdout; an error is one line on stderr, exit 2
proc uscurve::cli::subset {args} {
    if {[uscurve::help_requested uscurve::cli::subset $args]} { return 0 }
    puts [Run subset uscurve::libmerge::subset $args]
    return 0
}
