source [file join [file dirname [info script]] common.tcl]
# uscurve::libmerge (bin/uscurve merge, subset): the committed samples at 1.80 V and
# 0.40 V merged into one library and each corner taken back out equal to the standalone
# library, OpenSTA timing both corners of the merged file as it times each standalone file,
# Yosys and OpenSTA reading it; cell merges, template clashes (hand-written libraries in
# tests/cases/merge/ whose tables read their template's index), header and corner
# mismatches, duplicate cells and -replace, subset, the command line, atomic output; the
# planted faults (a dropped `when`, a template from the wrong library) caught by value; the
# committed multi-supply sample (the spine and o21ai_2 at the five supplies) regenerated.
package require uscurve::libmerge
namespace eval :: { namespace path {::uscurve::libmerge ::uscurve::liberty} }
namespace eval ::mt {
    namespace path {::uscurve::libmerge ::uscurve::liberty}
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases merge]
    variable a [file join $cases merge_a.lib]
    variable b [file join $cases merge_b.lib]
    variable lo [file join $cases merge_a_lo.lib]
    variable s18 [file join $root samples uscurve_sky130_fd_sc_hd__tt_025C_1v80.lib]
    variable s04 [file join $root samples uscurve_sky130_fd_sc_hd__tt_025C_0v40.lib]
    variable multi [file join $root samples uscurve_sky130_fd_sc_hd__tt_025C_multi.lib]
    variable bin [file join $root bin uscurve]
    variable dir [uscurve::build_dir tests merge]
    variable four {inv_2 nand2_1 nor2_1 a22oi_1}
    variable c18 tt_025C_1v80
    variable c04 tt_025C_0v40
    variable a22 sky130_fd_sc_hd__a22oi_1
}

# ---------------------------------------------------------------- helpers

proc ::mt::out {name} { variable dir; return [file join $dir $name] }

# A file of DIR holding TEXT (made from a case file by string map, for mismatches).
proc ::mt::variant {name from map} {
    return [uscurve::write_file [out $name] [string map $map [uscurve::read_file $from]]]
}

# The line of FILE where the first line matching RE is (an independent count).
proc ::mt::line {file re} {
    set i 0
    foreach l [split [uscurve::read_file $file] \n] {
        incr i
        if {[regexp -- $re $l]} { return $i }
    }
    return 0
}

# Every arc OpenSTA builds from a Liberty file, keyed by its `when` too, with its delays,
# and every instance's power (internal switching leakage total): one instance of each
# cell, SLEW on every input, LOAD on every output, under set_operating_conditions OPC when
# given (uscurve::liberty::arc_delays with power). dict "CELL FROM->TO ROLE E->E ?when
# COND?" -> delays, "CELL power" -> powers.
proc ::mt::probe {path slew load opc tag} {
    return [arc_delays $path $slew $load [file join [out sta] $tag] $opc 1]
}

# What differs between two probes: {key a b} for each key on either side that differs
# (power keys only when WHAT is all, arcs only when arcs).
proc ::mt::probe_diff {a b {what all}} {
    set out {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        if {$what eq "arcs" && [string match "* power" $k]} continue
        set x (none)
        set y (none)
        if {[dict exists $a $k]} { set x [dict get $a $k] }
        if {[dict exists $b $k]} { set y [dict get $b $k] }
        if {$x ne $y} { lappend out [list $k $x $y] }
    }
    return $out
}

# The arcs of a probe or an arc_delays dict for the named cells only.
proc ::mt::only {d cells} {
    return [dict filter $d script {k v} { expr {[lindex $k 0] in $cells} }]
}

# How many simple attributes NAME a tree holds, at any depth.
proc ::mt::count {node nm} {
    set n 0
    foreach c [lindex $node 3] {
        switch -- [lindex $c 0] {
            group { incr n [count $c $nm] }
            attr { if {[lindex $c 1] eq $nm} { incr n } }
        }
    }
    return $n
}

# A library tree with its name set (to compare a corner with a standalone file).
proc ::mt::named {lib nm} { return [lreplace $lib 2 2 [list [quote $nm]]] }

# merge with a fault planted, the fault cleared whatever happens
proc ::mt::with_fault {fault args} {
    set ::uscurve::libmerge::fault $fault
    try {
        return [merge {*}$args]
    } finally {
        set ::uscurve::libmerge::fault {}
    }
}

# bin/uscurve: status, stdout, stderr
proc ::mt::run {args} {
    variable bin
    set errf [out stderr.[pid].txt]
    set rc [catch {exec $bin {*}$args 2>$errf} o opts]
    set status [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    if {$rc} { regsub {\n?child process exited abnormally$} $o {} o }
    set err [uscurve::read_file $errf]
    file delete $errf
    return [list $status $o $err]
}

# stderr is exactly one line (and a newline)
proc ::mt::one_line {err} {
    expr {[string index $err end] eq "\n" && [llength [split [string range $err 0 end-1] \n]] == 1 ? 1 : $err}
}

# An index point inside a cell's first cell_rise table: {slew load} both within range.
proc ::mt::inside {file cell slew load} {
    lassign [cell_grid [parse_file $file] $cell] i1 i2
    expr {$slew > [lindex $i1 0] && $slew < [lindex $i1 end] && $load > [lindex $i2 0] && $load < [lindex $i2 end]}
}

# ---------------------------------------------------------------- the samples, subset and merged

# the four cells of the multi-supply sample at each supply, and the two merged
set ::mt::t0 [clock milliseconds]
set ::mt::sub18 [subset -cells $::mt::four -o [::mt::out sub18.lib] $::mt::s18]
set ::mt::sub04 [subset -cells $::mt::four -o [::mt::out sub04.lib] $::mt::s04]
set ::mt::m [merge -name uscurve_sky130_fd_sc_hd__tt_025C_multi -o [::mt::out multi.lib] $::mt::sub18 $::mt::sub04]
puts "merge.test: subset x2 and merge [expr {[clock milliseconds] - $::mt::t0}] ms, [file size $::mt::m] bytes"
set ::mt::M [parse_file $::mt::m]
# the (slew, load) each corner is timed at: inside every table of the four cells
set ::mt::at [dict create $::mt::c18 {0.1 0.01} $::mt::c04 {5000 0.01}]

test merge-samples-1 {the slew and load each corner is timed at are inside its tables} -body {
    set r {}
    foreach {c f} [list $::mt::c18 $::mt::sub18 $::mt::c04 $::mt::sub04] {
        lassign [dict get $::mt::at $c] slew load
        foreach cn [lmap x [cells [parse_file $f]] {name $x}] {
            lappend r [::mt::inside $f $cn $slew $load]
        }
    }
    lsort -unique $r
} -result 1

test merge-samples-2 {the merged sample: one cell and one scaled_cell per cell, two operating conditions, the default the 1.80 V one} -body {
    list [name $::mt::M] [value $::mt::M default_operating_conditions] [op_conds $::mt::M] \
        [lmap c [cells $::mt::M] {name $c}] \
        [lmap g [children $::mt::M scaled_cell] {lmap x [lindex $g 2] {unquote $x}}]
} -result {uscurve_sky130_fd_sc_hd__tt_025C_multi tt_025C_1v80 {tt_025C_1v80 tt_025C_0v40} {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__a22oi_1} {{sky130_fd_sc_hd__inv_2 tt_025C_0v40} {sky130_fd_sc_hd__nand2_1 tt_025C_0v40} {sky130_fd_sc_hd__nor2_1 tt_025C_0v40} {sky130_fd_sc_hd__a22oi_1 tt_025C_0v40}}}

test merge-samples-3 {each corner taken back out is the standalone library exactly, but for its name (every group, attribute and when)} -body {
    set r {}
    foreach {c f} [list $::mt::c18 $::mt::sub18 $::mt::c04 $::mt::sub04] {
        set s [parse_file $f]
        set k [corner $::mt::M $c]
        lappend r $c [diff [::mt::named $k [name $s]] $s] [equiv $k $s] [string equal [write [::mt::named $k [name $s]]] [uscurve::read_file $f]]
    }
    set r
} -result {tt_025C_1v80 {} {} 1 tt_025C_0v40 {} {} 1}

test merge-samples-4 {the merged file holds every when of both standalone files} -body {
    set r {}
    foreach f [list $::mt::sub18 $::mt::sub04] {
        lappend r [regexp -all {when : } [uscurve::read_file $f]]
    }
    list [expr {[regexp -all {when : } [uscurve::read_file $::mt::m]] == [lindex $r 0] + [lindex $r 1]}] {*}$r
} -result {1 38 38}

test merge-sta-1 {OpenSTA: arc_delays of the merged file under set_operating_conditions are the standalone file's, string-equal, at both corners} -body {
    set r {}
    foreach {c f} [list $::mt::c18 $::mt::sub18 $::mt::c04 $::mt::sub04] {
        lassign [dict get $::mt::at $c] slew load
        set dm [arc_delays $::mt::m $slew $load [::mt::out sta/ad_m_$c] $c]
        set ds [arc_delays $f $slew $load [::mt::out sta/ad_s_$c]]
        lappend r $c [dict size $dm] [string equal $dm $ds]
    }
    # and the two corners are timed apart (the scaled cells are used)
    set d18 [arc_delays $::mt::m {*}[dict get $::mt::at $::mt::c04] [::mt::out sta/ad_m_both] $::mt::c18]
    set d04 [arc_delays $::mt::m {*}[dict get $::mt::at $::mt::c04] [::mt::out sta/ad_m_both4] $::mt::c04]
    set k "sky130_fd_sc_hd__inv_2 A->Y combinational ^->v"
    lappend r [expr {[lindex [dict get $d04 $k] 0] > 1000 * [lindex [dict get $d18 $k] 0]}]
} -result {tt_025C_1v80 42 1 tt_025C_0v40 42 1 1}

test merge-sta-2 {OpenSTA: every arc with its when and delays is the standalone file's at both corners; power too at the default corner} -body {
    set r {}
    foreach {c f} [list $::mt::c18 $::mt::sub18 $::mt::c04 $::mt::sub04] {
        lassign [dict get $::mt::at $c] slew load
        set pm [::mt::probe $::mt::m $slew $load $c m_$c]
        set ps [::mt::probe $f $slew $load "" s_$c]
        lappend r $c [llength [lsearch -all [dict keys $pm] "* when ?*"]] [::mt::probe_diff $pm $ps [expr {$c eq $::mt::c18 ? "all" : "arcs"}]]
    }
    set r
} -result {tt_025C_1v80 24 {} tt_025C_0v40 24 {}}

test merge-sta-3 {OpenSTA's limit: at a scaled corner its power is the default cells' (leakage and the 1.80 V rails), not the scaled cells'} -body {
    lassign [dict get $::mt::at $::mt::c04] slew load
    set pm [::mt::probe $::mt::m $slew $load $::mt::c04 m_$::mt::c04]
    set pd [::mt::probe $::mt::m $slew $load $::mt::c18 m_pw18]
    set ps [::mt::probe $::mt::sub04 $slew $load "" s_$::mt::c04]
    set k "$::mt::a22 power"
    list [expr {[lindex [dict get $pm $k] 2] == [lindex [dict get $pd $k] 2]}] \
         [expr {[lindex [dict get $pm $k] 2] > 100 * [lindex [dict get $ps $k] 2]}]
} -result {1 1}

test merge-readers-1 {OpenSTA reads the merged file with no Warning or Error; Yosys read_liberty -lib reads it} -body {
    set s [check_sta $::mt::m]
    set rc [catch {exec yosys -q -p "read_liberty -lib [file normalize $::mt::m]" 2>@1} o]
    list [dict get $s ok] [dict get $s messages] $rc $o
} -result {1 {} 0 {}}

# ---------------------------------------------------------------- cells of one corner

test merge-cells-1 {two disjoint subsets of the 1.80 V sample merge into their union} -body {
    set x [subset -cells {inv_2 a22oi_1} -o [::mt::out x.lib] $::mt::s18]
    set y [subset -cells {nand2_1 nor2_1 xnor2_1} -o [::mt::out y.lib] $::mt::s18]
    set u [merge -o [::mt::out xy.lib] $x $y]
    set want [subset_tree [parse_file $::mt::s18] {inv_2 a22oi_1 nand2_1 nor2_1 xnor2_1}]
    set got [parse_file $u]
    # the union: the first file's cells, then the second's
    set order [lmap c [cells $got] {name $c}]
    list $order [equiv $got [set_children $want [concat \
        [lmap c [lindex $want 3] {expr {[lindex $c 1] eq "cell" ? [continue] : $c}}] \
        [lmap n $order {cell $want $n}]]]] [dict get [check_sta $u] ok]
} -result {{sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__a22oi_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__xnor2_1} {} 1}

test merge-clash-1 {a template clash: the later one renamed, its file's references updated; identical templates kept once} -body {
    set u [parse_file [merge -o [::mt::out ab.lib] $::mt::a $::mt::b]]
    set tpl [lmap g [lindex $u 3] {
        expr {[lindex $g 0] eq "group" && [string match *_template [lindex $g 1]] ? [list [lindex $g 1] [name $g] [dict get [table $g] index_1]] : [continue]}
    }]
    set refs {}
    foreach c [cells $u] {
        set t [write $c]
        lappend refs [name $c] [lsort -unique [regexp -all -inline {(?:cell|fall|rise)_(?:rise|fall|transition|power) \("[^"]+"\)} $t]]
    }
    list $tpl $refs
} -result {{{lu_table_template del_3x3 {0.01 0.1 1.0}} {lu_table_template del_3x3_2 {0.02 0.2 2.0}} {lu_table_template tran_3x3 {0.01 0.1 1.0}} {power_lut_template pwr_3 {0.01 0.1 1.0}} {power_lut_template pwr_3_2 {0.03 0.3 3.0}}} {ma_inv {{cell_fall ("del_3x3")} {cell_rise ("del_3x3")} {fall_power ("pwr_3")} {fall_transition ("tran_3x3")} {rise_power ("pwr_3")} {rise_transition ("tran_3x3")}} mb_buf {{cell_fall ("del_3x3_2")} {cell_rise ("del_3x3_2")} {fall_power ("pwr_3_2")} {fall_transition ("tran_3x3")} {rise_power ("pwr_3_2")} {rise_transition ("tran_3x3")}}}}

test merge-clash-2 {the clash: each cell's tables still read its own library's index (cell_rise/fall), each library taken back out equal up to template names} -body {
    set u [parse_file [::mt::out ab.lib]]
    set r {}
    foreach c [cells $u] {
        lappend r [name $c] [lsort -unique [regexp -all -inline {cell_(?:rise|fall) \("[^"]+"\)} [write $c]]]
    }
    foreach {cn f} [list ma_inv $::mt::a mb_buf $::mt::b] {
        set s [parse_file $f]
        # the merged library with that file's cell alone, its date and name the file's
        set k [subset_tree $u $cn]
        set k [set_attr [::mt::named $k [name $s]] date [attr $s date]]
        lappend r [equiv $k $s] [expr {[diff $k $s] ne ""}]
    }
    set r
} -result {ma_inv {{cell_fall ("del_3x3")} {cell_rise ("del_3x3")}} mb_buf {{cell_fall ("del_3x3_2")} {cell_rise ("del_3x3_2")}} {} 0 {} 1}

test merge-clash-3 {OpenSTA: the merged cells time as in their own libraries; it reads the merge clean} -body {
    set u [::mt::out ab.lib]
    set d [arc_delays $u 0.2 0.02 [::mt::out sta/ab]]
    set da [arc_delays $::mt::a 0.2 0.02 [::mt::out sta/a]]
    set db [arc_delays $::mt::b 0.2 0.02 [::mt::out sta/b]]
    list [string equal [::mt::only $d ma_inv] $da] [string equal [::mt::only $d mb_buf] $db] [dict size $d] [dict get [check_sta $u] ok]
} -result {1 1 4 1}

test merge-clash-4 {a third library with the renamed template's content reuses it; one with a third content gets NAME_3} -body {
    set c [::mt::variant c.lib $::mt::b {merge_b merge_c mb_buf mc_buf}]
    set e [::mt::variant e.lib $::mt::b {merge_b merge_e mb_buf me_buf {"0.02, 0.2, 2.0"} {"0.04, 0.4, 4.0"}}]
    set u [parse_file [merge -o [::mt::out abce.lib] $::mt::a $::mt::b $c $e]]
    set r [lmap g [children $u lu_table_template] {name $g}]
    foreach cn {mb_buf mc_buf me_buf} {
        lappend r [lsort -unique [regexp -all -inline {cell_rise \("[^"]+"\)} [write [cell $u $cn]]]]
    }
    set r
} -result {del_3x3 del_3x3_2 del_3x3_3 tran_3x3 {{cell_rise ("del_3x3_2")}} {{cell_rise ("del_3x3_2")}} {{cell_rise ("del_3x3_3")}}}

test merge-clash-5 {a clash whose obvious new name the later file holds itself: NAME_3, and each reference renamed once} -body {
    set v [::mt::variant b_chain.lib $::mt::b [list \
        {    lu_table_template ("tran_3x3")} "    lu_table_template (\"del_3x3_2\") \{\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1(\"0.5, 1, 2\");\n        index_2(\"0.002, 0.02, 0.2\");\n    \}\n    lu_table_template (\"tran_3x3\")" \
        {fall_transition ("tran_3x3")} {fall_transition ("del_3x3_2")}]]
    set u [parse_file [merge -o [::mt::out chain.lib] $::mt::a $v]]
    set vt [parse_file $v]
    list [lmap g [children $u lu_table_template] {list [name $g] [dict get [table $g] index_1]}] \
        [regexp -all -inline {(?:cell_fall|fall_transition) \("[^"]+"\)} [write [cell $u mb_buf]]] \
        [equiv [subset_tree $u mb_buf] [set_attr [lreplace $vt 2 2 [lindex $u 2]] date [attr $u date]]]
} -result {{{del_3x3 {0.01 0.1 1.0}} {del_3x3_3 {0.02 0.2 2.0}} {del_3x3_2 {0.5 1 2}} {tran_3x3 {0.01 0.1 1.0}}} {{cell_fall ("del_3x3_3")} {fall_transition ("del_3x3_2")}} {}}

test merge-corner-small-1 {two corners of the small library: the clashing template renamed NAME__CORNER; each corner back equal up to template names; OpenSTA times both as the standalone files} -body {
    set u [merge -o [::mt::out alo.lib] $::mt::a $::mt::lo]
    set U [parse_file $u]
    set r [list [lmap g [children $U lu_table_template] {name $g}] \
        [lsort -unique [regexp -all -inline {cell_rise \("[^"]+"\)} [write [lindex [children $U scaled_cell] 0]]]]]
    foreach {c f} [list tt_025C_1v80 $::mt::a tt_025C_0v90 $::mt::lo] {
        set s [parse_file $f]
        set k [corner $U $c]
        lappend r $c [equiv $k $s] [string equal \
            [arc_delays $u 0.2 0.02 [::mt::out sta/alo_$c] $c] [arc_delays $f 0.2 0.02 [::mt::out sta/lo_$c]]]
    }
    lappend r [dict get [check_sta $u] ok]
} -result {{del_3x3 del_3x3__tt_025C_0v90 tran_3x3} {{cell_rise ("del_3x3__tt_025C_0v90")}} tt_025C_1v80 {} 1 tt_025C_0v90 {} 1 1}

# ---------------------------------------------------------------- headers and corners

test merge-header-1 {a header attribute that differs: one line naming both files, their lines and the attribute} -body {
    set v [::mt::variant b_ps.lib $::mt::b {{time_unit : "1ns"} {time_unit : "1ps"}}]
    catch {merge -o [::mt::out h.lib] $::mt::a $v} err
    list [string equal $err "$v:[::mt::line $v {time_unit :}]: library attribute time_unit is \"1ps\", $::mt::a:[::mt::line $::mt::a {time_unit :}] has \"1ns\" (headers must agree)"] \
        [string match *\n* $err] [::mt::line $v {time_unit :}] $::errorCode
} -result {1 0 9 USCURVE}

test merge-header-2 {a voltage_map rail, a threshold, a complex unit that differ; an attribute one file lacks; date, revision and comment may differ} -body {
    set a $::mt::a
    set r {}
    set v [::mt::variant merge_b_vm.lib $::mt::b {{"VGND", 0.0000000000} {"VGND", 0.1}}]
    lappend r [catch {merge -o [::mt::out h.lib] $a $v} err] [string equal $err \
        "$v:[::mt::line $v {voltage_map\("VGND"}]: library attribute voltage_map(\"VGND\") is (\"VGND\", 0.1), $a:[::mt::line $a {voltage_map\("VGND"}] has (\"VGND\", 0.0000000000) (headers must agree)"]
    set v [::mt::variant merge_b_th.lib $::mt::b {{output_threshold_pct_fall : 50.000000000} {output_threshold_pct_fall : 40.0}}]
    lappend r [catch {merge -o [::mt::out h.lib] $a $v} err] [string equal $err \
        "$v:[::mt::line $v output_threshold_pct_fall]: library attribute output_threshold_pct_fall is 40.0, $a:[::mt::line $a output_threshold_pct_fall] has 50.000000000 (headers must agree)"]
    set v [::mt::variant merge_b_cap.lib $::mt::b {{"pf")} {"ff")}}]
    lappend r [catch {merge -o [::mt::out h.lib] $a $v} err] [string equal $err \
        "$v:[::mt::line $v capacitive_load_unit]: library attribute capacitive_load_unit is (1.0000000000, \"ff\"), $a:[::mt::line $a capacitive_load_unit] has (1.0000000000, \"pf\") (headers must agree)"]
    set v [::mt::variant merge_b_lack.lib $::mt::b {{    slew_derate_from_library : 1.0000000000;} {}}]
    lappend r [catch {merge -o [::mt::out h.lib] $a $v} err] [string equal $err \
        "$v:[::mt::line $v {^library }]: library has no attribute slew_derate_from_library, which $a:[::mt::line $a slew_derate_from_library] has (headers must agree)"]
    set v [::mt::variant merge_b_extra.lib $::mt::b [list "    nom_process" "    default_max_transition : 1.5;\n    nom_process"]]
    lappend r [catch {merge -o [::mt::out h.lib] $a $v} err] [string equal $err \
        "$v:[::mt::line $v default_max_transition]: library attribute default_max_transition is not in $a:[::mt::line $a {^library }] (headers must agree)"]
    set v [::mt::variant merge_b_free.lib $::mt::b {{revision : 1.0;} {revision : 7.0;
    comment : "another";}}]
    lappend r [catch {merge -o [::mt::out free.lib] $a $v}] [value [parse_file [::mt::out free.lib]] revision]
} -result {1 1 1 1 1 1 1 1 1 1 0 1.0}

test merge-header-3 {a library-level group that differs (operating_conditions) is an error naming both files and lines; an identical one is kept once} -body {
    set v [::mt::variant merge_b_oc.lib $::mt::b {{        temperature : 25.000000000;} {        temperature : 26.0;}}]
    catch {merge -o [::mt::out h.lib] $::mt::a $v} err
    set u [parse_file [::mt::out ab.lib]]
    set re {operating_conditions \("tt_025C_1v80"\)}
    list [string match "$v:[::mt::line $v $re]: operating_conditions (\"tt_025C_1v80\") differs from $::mt::a:[::mt::line $::mt::a $re] (*temperature*26.0*)" $err] \
        [llength [children $u operating_conditions]] [::mt::line $v $re]
} -result {1 1 16}

test merge-corner-1 {another corner's nom_voltage not its operating condition's voltage: an error naming the file, line and attribute} -body {
    set v [::mt::variant lo_nom.lib $::mt::lo {{nom_voltage : 0.9000000000} {nom_voltage : 1.8000000000}}]
    catch {merge -o [::mt::out h.lib] $::mt::a $v} err
    string equal $err "$v:[::mt::line $v nom_voltage]: nom_voltage is 1.8000000000, not 0.9000000000, the voltage of its operating_conditions (\"tt_025C_0v90\") at $v:[::mt::line $v {operating_conditions \(}]"
} -result 1

test merge-corner-2 {a voltage_map rail neither at the corner's voltage nor the default's value: an error naming the file, line and rail} -body {
    set r {}
    set v [::mt::variant lo_vpwr.lib $::mt::lo {{voltage_map("VPWR", 0.9000000000)} {voltage_map("VPWR", 1.8000000000)}}]
    catch {merge -o [::mt::out h.lib] $::mt::a $v} err
    lappend r [string equal $err "$v:[::mt::line $v {voltage_map\("VPWR"}]: voltage_map rail \"VPWR\" is 1.8000000000, not the corner's voltage 0.9000000000: $::mt::a:[::mt::line $::mt::a {voltage_map\("VPWR"}] has it at its nom_voltage 1.8000000000, so it moves with the corner"]
    set v [::mt::variant lo_vgnd.lib $::mt::lo {{voltage_map("VGND", 0.0000000000)} {voltage_map("VGND", 0.9000000000)}}]
    catch {merge -o [::mt::out h.lib] $::mt::a $v} err
    lappend r [string equal $err "$v:[::mt::line $v {voltage_map\("VGND"}]: voltage_map rail \"VGND\" is 0.9000000000, not 0.0000000000 as in $::mt::a:[::mt::line $::mt::a {voltage_map\("VGND"}], where it is not at nom_voltage 1.8000000000 and so is the same at every corner"]
} -result {1 1}

test merge-corner-3 {a cell of another corner the default lacks, and one of the default another corner lacks: errors naming the cell} -body {
    set v [::mt::variant lo_other.lib $::mt::lo {ma_inv ma_other}]
    catch {merge -o [::mt::out h.lib] $::mt::a $v} e1
    catch {merge -o [::mt::out h.lib] $::mt::a $::mt::b $::mt::lo} e2
    list [string equal $e1 "$v:[::mt::line $v {cell \("ma_other"}]: cell ma_other of corner tt_025C_0v90 is not in the default corner tt_025C_1v80 ($::mt::a)"] \
        [string equal $e2 "$::mt::b:[::mt::line $::mt::b {cell \("mb_buf"}]: cell mb_buf of the default corner tt_025C_1v80 is not in corner tt_025C_0v90 ($::mt::lo): OpenSTA would time it there at the default corner's values"]
} -result {1 1}

test merge-corner-4 {a cell of another corner whose timing groups differ (OpenSTA pairs them by position): an error naming the cell, both files and the difference} -body {
    set v [::mt::variant lo_sense.lib $::mt::lo {negative_unate positive_unate}]
    catch {merge -o [::mt::out h.lib] $::mt::a $v} err
    string equal $err "$v:[::mt::line $v {cell \("ma_inv"}]: cell ma_inv differs from $::mt::a:[::mt::line $::mt::a {cell \("ma_inv"}] in its pins or timing groups (pin Y timing #1 timing_sense \"positive_unate\" where the default has \"negative_unate\"); OpenSTA pairs a scaled_cell's arcs with its cell's by position"
} -result 1

test merge-corner-5 {a file with no default_operating_conditions among several corners cannot be placed} -body {
    set v [::mt::variant lo_nodef.lib $::mt::lo {{default_operating_conditions : "tt_025C_0v90";} {}}]
    catch {merge -o [::mt::out h.lib] $::mt::a $v} err
    string equal $err "$v:[::mt::line $v {^library }]: no default_operating_conditions, so its corner is unknown (the files are at 2 corners)"
} -result 1

test merge-corner-6 {a multi-corner library and a one-corner file merged cell by cell: the one-corner file's cell lacks the other corner, an error naming it} -body {
    set alo [::mt::out alo.lib]
    catch {merge -o [::mt::out h.lib] $alo $::mt::b} err
    string equal $err "$::mt::b:[::mt::line $::mt::b {cell \("mb_buf"}]: cell mb_buf of the default corner tt_025C_1v80 is not in corner tt_025C_0v90 ($alo): OpenSTA would time it there at the default corner's values"
} -result 1

# ---------------------------------------------------------------- duplicate cells

test merge-dup-1 {a cell in two files is an error naming it and both files with lines} -body {
    set v [::mt::variant b_dup.lib $::mt::b {mb_buf ma_inv}]
    catch {merge -o [::mt::out h.lib] $::mt::a $v} err
    set re {cell \("ma_inv"}
    string equal $err "cell ma_inv is in both $::mt::a:[::mt::line $::mt::a $re] and $v:[::mt::line $v $re] (give -replace to take the later file's)"
} -result 1

test merge-dup-2 {-replace: the later file's cell at the first one's place} -body {
    set v [::mt::variant b_dup2.lib $::mt::b {mb_buf ma_inv {pin ("X")} {pin ("Y")} {function : "A"} {function : "(!A)"} positive_unate negative_unate}]
    set w [merge -replace -o [::mt::out rep.lib] $::mt::a $::mt::b $v]
    set u [parse_file $w]
    set vt [parse_file $v]
    list [lmap c [cells $u] {name $c}] [value [find [cell $u ma_inv] pin Y] function] \
        [equiv [lreplace [subset_tree $u ma_inv] 2 2 [lindex $vt 2]] [set_attr $vt date [attr [parse_file $::mt::a] date]]]
} -result {{ma_inv mb_buf} (!A) {}}

test merge-dup-3 {a cell twice at another corner is an error naming both files; -replace takes the later one} -body {
    set v [::mt::variant lo2.lib $::mt::lo {{"0.05, 0.5, 5.0"} {"0.06, 0.6, 6.0"}}]
    catch {merge -o [::mt::out h.lib] $::mt::a $::mt::lo $v} err
    set w [parse_file [merge -replace -o [::mt::out rep2.lib] $::mt::a $::mt::lo $v]]
    set re {cell \("ma_inv"}
    list [string equal $err "$v:[::mt::line $v $re]: cell ma_inv at corner tt_025C_0v90 is also in $::mt::lo:[::mt::line $::mt::lo $re] (give -replace to take the later one)"] \
        [llength [children $w scaled_cell]] [equiv [corner $w tt_025C_0v90] [parse_file $v]]
} -result {1 1 {}}

test merge-idle-1 {a template a file holds and none of its cells uses is kept} -body {
    set v [::mt::variant b_spare.lib $::mt::b [list {    voltage_map("VPWR"} "    lu_table_template (\"spare_2\") \{\n        variable_1 : \"input_net_transition\";\n        index_1(\"1, 2\");\n    \}\n    voltage_map(\"VPWR\""]]
    set u [parse_file [merge -o [::mt::out spare.lib] $::mt::a $v]]
    lmap g [children $u lu_table_template] {name $g}
} -result {del_3x3 del_3x3_2 tran_3x3 spare_2}

test merge-cells-2 {multi-corner libraries merge cell by cell: each cell's scaled_cells come along} -body {
    set x [subset -cells inv_2 -o [::mt::out mx.lib] $::mt::m]
    set y [subset -cells {nand2_1 a22oi_1} -o [::mt::out my.lib] $::mt::m]
    set u [parse_file [merge -o [::mt::out mxy.lib] $x $y]]
    list [llength [children $u scaled_cell]] [equiv $u [subset_tree $::mt::M {inv_2 nand2_1 a22oi_1}]]
} -result {3 {}}

# ---------------------------------------------------------------- subset

test merge-subset-1 {an unknown cell is an error naming it and the file; short names expand} -body {
    catch {subset -cells {inv_2 no_such_cell} -o [::mt::out s.lib] $::mt::s18} err
    set w [subset -cells {inv_2 sky130_fd_sc_hd__nor2_1 inv_2} -o [::mt::out s2.lib] $::mt::s18]
    list [string match "$::mt::s18: no cell 'no_such_cell' in library uscurve_sky130_fd_sc_hd__tt_025C_1v80 (it has 9: sky130_fd_sc_hd__inv_2, *)" $err] \
        [lmap c [cells [parse_file $w]] {name $c}]
} -result {1 {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_1}}

test merge-subset-2 {subset keeps only the templates its cells use; of a merged library, the cells' scaled_cells too} -body {
    # the templates inv_2 names in the 1.80 V sample, read from its text
    set l [parse_file $::mt::s18]
    set used [lsort -unique [lmap m [regexp -all -inline {\(\"([^"]+)\"\) \{} [write [cell $l sky130_fd_sc_hd__inv_2]]] {
        expr {[string match *(* $m] ? [continue] : $m}
    }]]
    set s [parse_file [subset -cells inv_2 -o [::mt::out s3.lib] $::mt::s18]]
    set kept [lsort [lmap g [lindex $s 3] {expr {[lindex $g 0] eq "group" && [string match *_template [lindex $g 1]] ? [name $g] : [continue]}}]]
    set all [lsort [lmap g [lindex $l 3] {expr {[lindex $g 0] eq "group" && [string match *_template [lindex $g 1]] ? [name $g] : [continue]}}]]
    set sm [parse_file [subset -cells nor2_1 -o [::mt::out s4.lib] $::mt::m]]
    list [expr {[lsort [lmap t $kept {expr {$t in $used ? $t : [continue]}}]] eq $kept}] \
        [expr {[llength $kept] < [llength $all]}] $kept \
        [lmap g [children $sm scaled_cell] {lmap x [lindex $g 2] {unquote $x}}] \
        [equiv [corner $sm $::mt::c04] [subset_tree [parse_file $::mt::sub04] nor2_1]] [dict get [check_sta [::mt::out s4.lib]] ok]
} -result {1 1 {ccs_template del_1_12_10 del_1_7_7 rc_1_7} {{sky130_fd_sc_hd__nor2_1 tt_025C_0v40}} {} 1}

# ---------------------------------------------------------------- corner, equiv, line_of

test merge-corner-identity {corner of a single-corner library at its own corner is the library} -body {
    set l [parse_file $::mt::sub18]
    list [op_conds $l] [diff [corner $l $::mt::c18] $l]
} -result {tt_025C_1v80 {}}

test merge-equiv-1 {equiv ignores template names but catches a dropped when and a template's other index} -body {
    set s [parse_file $::mt::a]
    set ren [parse_text [string map {del_3x3 dd} [write $s]] x]
    set nowhen [parse_file $::mt::sub18]
    set nowhen2 [parse_text [regsub {when : "!A";} [write $nowhen] {}] y]
    set idx [parse_text [string map {{"0.001, 0.01, 0.1"} {"0.001, 0.01, 0.2"}} [write $s]] z]
    list [equiv $s $ren] [expr {[equiv $nowhen $nowhen2] ne ""}] [expr {[equiv $s $idx] ne ""}]
} -result {{} 1 1}

test merge-line-1 {line_of: the first line where a statement begins, by text search} -body {
    set r {}
    foreach {node re} [list \
        {attr time_unit {}} {time_unit :} \
        {complex voltage_map {{"VGND"} 0}} {voltage_map\("VGND"} \
        [list group cell [list [quote $::mt::a22]] {}] "cell \\(\"$::mt::a22\"\\)" \
        {group lu_table_template {{"del_1_7_7"}} {}} {lu_table_template \("del_1_7_7"\)} \
        [list group scaled_cell [list [quote $::mt::a22] [quote $::mt::c04]] {}] {scaled_cell \("sky130_fd_sc_hd__a22oi_1","tt_025C_0v40"\)}] {
        set l [line_of $::mt::m $node]
        lappend r [expr {$l > 0 && $l == [::mt::line $::mt::m $re]}]
    }
    lappend r [line_of $::mt::m {attr no_such_attribute {}}] [where $::mt::a {attr no_such {}}]
    string map [list $::mt::a A] $r
} -result {1 1 1 1 1 0 A}

# ---------------------------------------------------------------- faults

test merge-fault-when-1 {fault: a merge drops a when of an a22oi_1 timing group (default cell): the conditional arc missing in OpenSTA at both corners (a scaled cell's conditions are its cell's), the default corner's tree differs, OpenSTA warns} -body {
    set f [::mt::with_fault [list drop_when timing $::mt::a22] -o [::mt::out f_when.lib] $::mt::sub18 $::mt::sub04]
    set r {}
    set F [parse_file $f]
    foreach {c s} [list $::mt::c18 $::mt::sub18 $::mt::c04 $::mt::sub04] {
        lassign [dict get $::mt::at $c] slew load
        set pf [::mt::probe $f $slew $load $c f_$c]
        set ps [::mt::probe $s $slew $load "" s_$c]
        set d [::mt::probe_diff [::mt::only $pf $::mt::a22] [::mt::only $ps $::mt::a22] arcs]
        # the state's arc is missing from the faulty file
        lappend r $c [llength [lmap x $d {expr {[lindex $x 1] eq "(none)" && [string match "*A1->Y combinational * when (A2\\*!B1)\\*!B2*" [lindex $x 0]] ? 1 : [continue]}}]]
        set k [corner $F $c]
        set S [parse_file $s]
        lappend r [string match {*cell ("sky130_fd_sc_hd__a22oi_1")/pin ("Y")/timing ()#1:*} [equiv $k $S]] [expr {[::mt::count $S when] - [::mt::count $k when]}]
    }
    lappend r [string match "*Warning 1208*a22oi_1*timing does not match*" [dict get [check_sta $f] messages]]
    # the fault's figure: caught when OpenSTA times no value on the dropped arc at both corners
    uscurve::report::record_fault merge_drops_when [expr {$r eq {tt_025C_1v80 2 1 1 tt_025C_0v40 2 0 0 1}}] \
        arc "$::mt::a22 A1->Y when A2&!B1&!B2" measured "no delay (the arc missing in OpenSTA) at both corners" \
        bound "the standalone file's delay" command "uscurve::libmerge::merge (when dropped from an a22oi_1 timing group)"
    set r
} -result {tt_025C_1v80 2 1 1 tt_025C_0v40 2 0 0 1}

test merge-fault-when-2 {fault: the when dropped in the 0.40 V scaled_cell instead: the corner's tree differs and OpenSTA warns; its arcs stay (OpenSTA takes a scaled cell's conditions from its cell)} -body {
    set f [::mt::with_fault [list drop_when timing $::mt::a22 $::mt::c04] -o [::mt::out f_when2.lib] $::mt::sub18 $::mt::sub04]
    lassign [dict get $::mt::at $::mt::c04] slew load
    set pf [::mt::probe $f $slew $load $::mt::c04 f2_$::mt::c04]
    set ps [::mt::probe $::mt::sub04 $slew $load "" s_$::mt::c04]
    set k [corner [parse_file $f] $::mt::c04]
    set S [parse_file $::mt::sub04]
    list [string match {*cell ("sky130_fd_sc_hd__a22oi_1")/pin ("Y")/timing ()#1:*} [equiv $k $S]] [expr {[::mt::count $S when] - [::mt::count $k when]}] \
        [equiv [corner [parse_file $f] $::mt::c18] [parse_file $::mt::sub18]] \
        [string match "*Warning 1208*a22oi_1*" [dict get [check_sta $f] messages]] \
        [::mt::probe_diff $pf $ps arcs]
} -result {1 1 {} 1 {}}

test merge-fault-when-3 {fault: a merge drops a when of an a22oi_1 leakage_power group: OpenSTA's leakage differs at the default corner, the corner's tree differs} -body {
    set f [::mt::with_fault [list drop_when leakage_power $::mt::a22] -o [::mt::out f_leak.lib] $::mt::sub18 $::mt::sub04]
    lassign [dict get $::mt::at $::mt::c18] slew load
    set pf [::mt::probe $f $slew $load $::mt::c18 fl_$::mt::c18]
    set ps [::mt::probe $::mt::sub18 $slew $load "" s_$::mt::c18]
    set lf [lindex [dict get $pf "$::mt::a22 power"] 2]
    set ls [lindex [dict get $ps "$::mt::a22 power"] 2]
    set k [corner [parse_file $f] $::mt::c18]
    set S [parse_file $::mt::sub18]
    list [expr {abs($lf - $ls) > 1e-3 * $ls}] [::mt::probe_diff $pf $ps arcs] \
        [string match {*cell ("sky130_fd_sc_hd__a22oi_1")/leakage_power ()#1:*} [equiv $k $S]] [expr {[::mt::count $S when] - [::mt::count $k when]}] \
        [equiv [corner [parse_file $f] $::mt::c04] [parse_file $::mt::sub04]]
} -result {1 {} 1 1 {}}

test merge-fault-when-4 {fault: the leakage when dropped in the 0.40 V scaled_cell: the corner's tree differs (OpenSTA reads no scaled cell's leakage, so its values cannot)} -body {
    set f [::mt::with_fault [list drop_when leakage_power $::mt::a22 $::mt::c04] -o [::mt::out f_leak2.lib] $::mt::sub18 $::mt::sub04]
    lassign [dict get $::mt::at $::mt::c04] slew load
    set pf [::mt::probe $f $slew $load $::mt::c04 fl2_$::mt::c04]
    set pm [::mt::probe $::mt::m $slew $load $::mt::c04 m_$::mt::c04]
    set k [corner [parse_file $f] $::mt::c04]
    set S [parse_file $::mt::sub04]
    list [string match {*cell ("sky130_fd_sc_hd__a22oi_1")/leakage_power ()#1:*} [equiv $k $S]] [expr {[::mt::count $S when] - [::mt::count $k when]}] \
        [::mt::probe_diff $pf $pm all]
} -result {1 1 {}}

test merge-fault-template-1 {fault: a clash keeps the earlier library's template: OpenSTA's delays of the later library's cell differ from its own library's, at one corner and across corners} -body {
    set f [::mt::with_fault template_wrong_library -o [::mt::out f_tpl.lib] $::mt::a $::mt::b]
    set d [::mt::only [arc_delays $f 0.2 0.02 [::mt::out sta/f_tpl]] mb_buf]
    set db [arc_delays $::mt::b 0.2 0.02 [::mt::out sta/b]]
    set g [::mt::with_fault template_wrong_library -o [::mt::out f_tpl2.lib] $::mt::a $::mt::lo]
    set e [arc_delays $g 0.2 0.02 [::mt::out sta/f_tpl2] tt_025C_0v90]
    set elo [arc_delays $::mt::lo 0.2 0.02 [::mt::out sta/lo_tt_025C_0v90]]
    set r {}
    foreach {x y} [list $d $db $e $elo] {
        lappend r [dict size $x] [llength [lmap k [dict keys $y] {
            expr {[lindex [dict get $x $k] 0] != [lindex [dict get $y $k] 0] ? $k : [continue]}}]]
    }
    lappend r [expr {[equiv [corner [parse_file $g] tt_025C_0v90] [parse_file $::mt::lo]] ne ""}]
} -result {2 2 2 2 1}

test merge-fault-diff-1 {bin/uscurve diff (uscurve::libcompare) catches both faults: exit 1, the dropped when's arc listed, the template's delays} -body {
    set r {}
    lassign [::mt::run diff [::mt::out f_when.lib] $::mt::sub18 -corner $::mt::c18] st o
    lappend r $st [string match {*Only in B:*a22oi_1/Y/arc(A1, when "A2&!B1&!B2", negative_unate)*} $o]
    lassign [::mt::run diff [::mt::out f_leak.lib] $::mt::sub18 -corner $::mt::c18] st o
    lappend r $st [string match {*Only in B:*a22oi_1/leakage_power(when "!A1&!A2&!B1&!B2")*} $o]
    lassign [::mt::run diff [::mt::out f_tpl2.lib] $::mt::lo -corner tt_025C_0v90] st o
    lappend r $st [string match {*cell_rise*} $o]
    lassign [::mt::run diff $::mt::m $::mt::sub04 -corner $::mt::c04] st o
    lappend r $st
} -result {1 1 1 1 1 1 0}

# ---------------------------------------------------------------- command line and output

test merge-cli-1 {bin/uscurve merge and subset: the path written on stdout, exit 0; -help prints the usage} -body {
    set r {}
    lassign [::mt::run merge -o [::mt::out cli.lib] $::mt::a $::mt::b] st o e
    lappend r $st [string equal $o [::mt::out cli.lib]] $e [equiv [parse_file [::mt::out cli.lib]] [parse_file [::mt::out ab.lib]]]
    lassign [::mt::run subset -cells ma_inv -o [::mt::out clis.lib] [::mt::out cli.lib]] st o e
    lappend r $st [lmap c [cells [parse_file $o]] {name $c}]
    foreach sub {merge subset} {
        lappend r {*}[::mt::run $sub -help]
    }
    set r
} -result {0 1 {} {} 0 ma_inv 0 {usage: uscurve merge -o OUT [-replace] [-name LIBNAME] FILE ...} {} 0 {usage: uscurve subset -cells {CELL ...} -o OUT FILE} {}}

test merge-cli-2 {bin/uscurve merge and subset errors: exit 2, one line on stderr naming the file, line, cell or argument} -body {
    set v [::mt::variant b_ps.lib $::mt::b {{time_unit : "1ns"} {time_unit : "1ps"}}]
    set r {}
    foreach {args want} [list \
        [list merge -o [::mt::out x.lib] $::mt::a $v] "uscurve merge: $v:9: library attribute time_unit is*" \
        [list merge -o [::mt::out x.lib]] "uscurve merge: no Liberty file given -- usage: uscurve merge *" \
        [list merge $::mt::a] "uscurve merge: -o OUT is required -- usage: uscurve merge *" \
        [list merge -bogus -o [::mt::out x.lib] $::mt::a] "uscurve merge: -bogus is not a known keyword or flag; usage: uscurve merge *" \
        [list merge -o [::mt::out x.lib] [::mt::out no_such.lib]] "uscurve merge: *no_such.lib: no such Liberty file" \
        [list subset -cells {ma_inv nope} -o [::mt::out x.lib] $::mt::a] "uscurve subset: $::mt::a: no cell 'nope' in library merge_a (it has 1: ma_inv)" \
        [list subset -o [::mt::out x.lib] $::mt::a] "uscurve subset: -cells {CELL ...} is required*" \
        [list subset -cells ma_inv -o [::mt::out x.lib] $::mt::a $::mt::b] "uscurve subset: one Liberty file, not 2*" \
        [list subset -cells "\{ma_inv" "nope\}" -o [::mt::out x.lib] $::mt::a] "uscurve subset: the shell split -cells {ma_inv nope} into 2 words *"] {
        lassign [::mt::run {*}$args] st o e
        lappend r [list $st [::mt::one_line $e] [string match "$want\n" $e] $o]
    }
    set r
} -result [lrepeat 9 {2 1 1 {}}]

test merge-help-1 {inside sta, -help prints each command's usage and does nothing} -body {
    list [merge -help] [subset -help]
} -output "usage: uscurve::libmerge::merge -o OUT \[-replace\] \[-name LIBNAME\] FILE ...\nusage: uscurve::libmerge::subset -cells {CELL ...} -o OUT FILE\n" -result {{} {}}

test merge-atomic-1 {a failed merge or subset leaves an existing OUT untouched and no temporary file} -body {
    set o [::mt::out keep.lib]
    uscurve::write_file $o "precious\n"
    set v [::mt::variant b_ps.lib $::mt::b {{time_unit : "1ns"} {time_unit : "1ps"}}]
    set r [list [catch {merge -o $o $::mt::a $v}] [catch {subset -cells nope -o $o $::mt::a}]]
    lassign [::mt::run merge -o $o $::mt::a $v] st
    lappend r $st [uscurve::read_file $o] [glob -nocomplain -directory [file dirname $o] keep.lib.tmp*]
} -result {1 1 2 {precious
} {}}

test merge-gz-1 {OUT ending in .gz is gzip-compressed and reads back as the same library; a .lib.gz input merges too} -body {
    set g [merge -o [::mt::out ab.lib.gz] $::mt::a $::mt::b]
    set fh [open $g rb]
    set bytes [read $fh]
    close $fh
    set h [merge -o [::mt::out abg.lib] $g]
    list [string equal [string range $bytes 0 1] "\x1f\x8b"] [diff [parse_text [encoding convertfrom utf-8 [zlib gunzip $bytes]]] [parse_file [::mt::out ab.lib]]] \
        [diff [parse_file $h] [parse_file [::mt::out ab.lib]]]
} -result {1 {} {}}

# ---------------------------------------------------------------- the committed multi-supply sample
# the spine and o21ai_2 (conditional arcs: B1 in three states) at every supply of spec
# supplies_v (the five samples), merged in order of supply from 1.80 V, the default
namespace eval ::mt {
    variable five $::sample_corners
    variable multi_cells {inv_2 nand2_1 nor2_1 o21ai_2}
    variable sub5 {}
    foreach c $five {
        dict set sub5 $c [subset -cells $multi_cells -o [out sub5_$c.lib] [file join $root samples uscurve_sky130_fd_sc_hd__$c.lib]]
    }
    variable m5 [merge -name uscurve_sky130_fd_sc_hd__tt_025C_multi -o [out multi5.lib] {*}[dict values $sub5]]
    variable M5 [parse_file $m5]
    # the (slew, load) each corner is timed at: the geometric middle of inv_2's input
    # transitions there, and 10 fF
    variable at5 {}
    foreach c $five {
        set t [uscurve::liberty::table [find [lindex [children [find [cell [parse_file [dict get $sub5 $c]] sky130_fd_sc_hd__inv_2] pin Y] timing] 0] cell_rise]]
        set i1 [dict get $t index_1]
        dict set at5 $c [list [format %.4g [expr {sqrt([lindex $i1 0] * [lindex $i1 end])}]] 0.01]
    }
}

test merge-multi-sample-1 {samples/uscurve_sky130_fd_sc_hd__tt_025C_multi.lib is what subset and merge make of the five committed samples} -body {
    list [diff [parse_file $::mt::multi] $::mt::M5] [op_conds $::mt::M5] [value $::mt::M5 default_operating_conditions] \
        [llength [children $::mt::M5 scaled_cell]]
} -result [list {} $::sample_corners tt_025C_1v80 16]

test merge-multi-sample-2 {the committed multi-supply sample: each supply taken back out is that supply's subset exactly, but for its name} -body {
    set r {}
    dict for {c f} $::mt::sub5 {
        set s [parse_file $f]
        lappend r [diff [::mt::named [corner $::mt::M5 $c] [name $s]] $s]
    }
    set r
} -result {{} {} {} {} {}}

test merge-multi-sample-3 {the committed multi-supply sample: OpenSTA reads it clean and times every supply as the standalone samples, its conditional arcs (when) included} -body {
    set r [list [dict get [check_sta $::mt::multi] messages]]
    foreach c $::mt::five {
        lassign [dict get $::mt::at5 $c] slew load
        set f [file join $::mt::root samples uscurve_sky130_fd_sc_hd__$c.lib]
        set dm [arc_delays $::mt::multi $slew $load [::mt::out sta/ms_$c] $c]
        set ds [::mt::only [arc_delays $f $slew $load [::mt::out sta/ss_$c]] [uscurve::full_names $::mt::multi_cells]]
        lappend r [expr {[dict size $dm] > 20}] [string equal $dm $ds] [llength [lsearch -all [dict keys $dm] "* when *"]]
    }
    list [lindex $r 0] [lsort -unique [lmap {a b w} [lrange $r 1 end] {list $a $b [expr {$w > 0}]}]]
} -result {{} {{1 1 1}}}

cleanupTests
