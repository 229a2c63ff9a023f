source [file join [file dirname [info script]] common.tcl]
# uscurve::libcompare (bin/uscurve diff): a library against itself, planted faults caught
# by value on the entry or arc they were planted on, the tolerance gate on each side of
# its limit, one-sided items, -corner, interpolation, the output, the command line's exit
# statuses, and the kit's tt file against its ss_n40C_1v28 file.
package require uscurve::libcompare
# the Liberty package's commands resolve unqualified in the tests
namespace eval :: { namespace path ::uscurve::liberty }
namespace eval ::ct {
    namespace path ::uscurve::liberty
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases compare]
    variable sample [file join $root samples uscurve_sky130_fd_sc_hd__tt_025C_1v80.lib]
    variable small [file join $cases small.lib]
    variable corners [file join $cases corners.lib]
    variable c1 [file join $cases c1.lib]
    variable c2 [file join $cases c2.lib]
    variable libdir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    variable bin [file join $root bin uscurve]
    variable dir [uscurve::build_dir tests compare]
    variable S [parse_file $sample]
    variable M [parse_file $small]
    variable inv sky130_fd_sc_hd__inv_2
}

# ---------------------------------------------------------------- helpers

# The tree with the group at PATH replaced by [{*}CMD group]. A step is {TYPE} (the first
# such group), {TYPE NAME}, {TYPE #K} (the K-th, from 1) or {TYPE ATTR VALUE ...} (the first
# whose simple attributes hold those unquoted values; VALUE "" = the attribute is absent).
proc ::ct::edit {n path cmd} {
    if {![llength $path]} { return [{*}$cmd $n] }
    set step [lindex $path 0]
    set type [lindex $step 0]
    set ch [lindex $n 3]
    set i 0
    set k 0
    foreach c $ch {
        if {[lindex $c 0] eq "group" && [lindex $c 1] eq $type} {
            incr k
            set ok 1
            if {[llength $step] == 2} {
                set s [lindex $step 1]
                set ok [expr {[string match #* $s] ? $k == [string range $s 1 end] : [name $c] eq $s}]
            } else {
                foreach {a v} [lrange $step 1 end] {
                    set have [expr {[catch {value $c $a} x] ? "" : $x}]
                    if {$have ne $v} { set ok 0 }
                }
            }
            if {$ok} {
                return [lreplace $n 3 3 [lreplace $ch $i $i [edit $c [lrange $path 1 end] $cmd]]]
            }
        }
        incr i
    }
    error "no group $step under [lindex $n 1] [lindex $n 2]"
}

# a table group with the flat value number Q (row-major) multiplied by F (setpoint: set to F)
proc ::ct::setpoint {q f g} { point $q $f $g set }
proc ::ct::point {q f g {op mul}} {
    set ch {}
    foreach c [lindex $g 3] {
        if {[lindex $c 0] eq "complex" && [lindex $c 1] eq "values"} {
            set rows {}
            set p 0
            foreach r [lindex $c 2] {
                set nums [Numbers $r]
                set out {}
                foreach x $nums {
                    if {$p == $q} { set x [expr {$op eq "mul" ? [format %.15g [expr {$x * $f}]] : $f}] }
                    lappend out $x
                    incr p
                }
                lappend rows "\"[join $out {, }]\""
            }
            set c [list complex values $rows]
        }
        lappend ch $c
    }
    return [lreplace $g 3 3 $ch]
}

# every value of a table or vector negated
proc ::ct::negate {g} {
    set ch {}
    foreach c [lindex $g 3] {
        if {[lindex $c 0] eq "complex" && [lindex $c 1] eq "values"} {
            set c [list complex values [lmap r [lindex $c 2] {
                set nums [lmap x [Numbers $r] {format %.15g [expr {-$x}]}]
                string cat \" [join $nums {, }] \"
            }]]
        }
        lappend ch $c
    }
    return [lreplace $g 3 3 $ch]
}

# a simple attribute set to a raw value ("" removes it), or a complex one's (by name and
# first argument) arguments
proc ::ct::setattr {name val g} {
    if {$val eq ""} {
        return [lreplace $g 3 3 [lmap c [lindex $g 3] {
            expr {[lindex $c 0] eq "attr" && [lindex $c 1] eq $name ? [continue] : $c}
        }]]
    }
    return [set_attr $g $name $val]
}
proc ::ct::scale_attr {name f g} {
    return [set_attr $g $name [format %.15g [expr {[attr $g $name] * $f}]]]
}
proc ::ct::drop_child {type nm g} {
    return [lreplace $g 3 3 [lmap c [lindex $g 3] {
        expr {[lindex $c 1] eq $type && ($nm eq "" || [name $c] eq $nm) ? [continue] : $c}
    }]]
}
proc ::ct::set_complex {type first newargs g} {
    return [lreplace $g 3 3 [lmap c [lindex $g 3] {
        if {[lindex $c 0] eq "complex" && [lindex $c 1] eq $type && [unquote [lindex $c 2 0]] eq $first} {
            set c [list complex $type $newargs]
        }
        set c
    }]]
}
# cell_rise <-> cell_fall and rise_transition <-> fall_transition inside a timing group
proc ::ct::swap_rise_fall {g} {
    return [lreplace $g 3 3 [lmap c [lindex $g 3] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] in {cell_rise cell_fall rise_transition fall_transition}} {
            lset c 1 [string map {rise fall fall rise} [lindex $c 1]]
        }
        set c
    }]]
}

# the differences as {class path nfail}, and the one-sided items
proc ::ct::diffs {r} {
    lmap d [dict get $r differences] { list [dict get $d class] [dict get $d path] [dict get $d nfail] }
}
proc ::ct::sides {r} { list [dict get $r only_a] [dict get $r only_b] }
proc ::ct::cmp {a b args} { uscurve::libcompare::compare $a $b {*}$args }
# one difference entry, by path and class
proc ::ct::entry {r class path} {
    foreach d [dict get $r differences] {
        if {[dict get $d class] eq $class && [dict get $d path] eq $path} { return $d }
    }
    error "no difference $class at $path in: [diffs $r]"
}

# bin/uscurve: {status stdout stderr}
proc ::ct::run {args} {
    variable bin
    variable dir
    set errf [file join $dir stderr.[pid].txt]
    set rc [catch {exec $bin {*}$args 2>$errf} out opts]
    set status [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    if {$rc} { regsub {\n?child process exited abnormally$} $out {} out }
    set err [uscurve::read_file $errf]
    file delete $errf
    return [list $status $out $err]
}
proc ::ct::one_line {err} {
    expr {[string index $err end] eq "\n" && [llength [split [string range $err 0 end-1] \n]] == 1 ? 1 : $err}
}
proc ::ct::save {tree name} {
    variable dir
    set f [file join $dir $name]
    write_file $tree $f
    return $f
}
# lines of the output holding a difference or a one-sided item
proc ::ct::listed {out} {
    set n 0
    foreach l [split $out \n] {
        if {[regexp {^(Differences beyond|Only in)} $l]} { incr n }
    }
    return $n
}

# ---------------------------------------------------------------- a library against itself

test compare-self-1 {the committed sample against itself: nothing differs, nothing one-sided, every class compared} -body {
    set r [ct::cmp $ct::S $ct::S]
    set st [dict get $r stats]
    list [dict get $r differences] [ct::sides $r] \
        [lmap c {cell_rise fall_transition output_current_rise output_current_rise.index_3 receiver_capacitance2_fall
                 leakage_power capacitance cell_leakage_power timing_sense when voltage_map} {
            list $c [expr {[dict get $st $c n] > 0}] [dict get $st $c ndiff]
        }] [dict get $st cell_rise n] [dict get $st leakage_power n]
} -result {{} {{} {}} {{cell_rise 1 0} {fall_transition 1 0} {output_current_rise 1 0} {output_current_rise.index_3 1 0} {receiver_capacitance2_fall 1 0} {leakage_power 1 0} {capacitance 1 0} {cell_leakage_power 1 0} {timing_sense 1 0} {when 1 0} {voltage_map 1 0}} 5640 50}

test compare-self-2 {the small case against itself: every table kind compared point by point from its template's index} -body {
    set r [ct::cmp $ct::M $ct::M]
    set st [dict get $r stats]
    list [dict get $r differences] [ct::sides $r] [dict get $r interpolated] \
        [lmap c {cell_rise cell_fall rise_transition rise_power receiver_capacitance1_rise output_current_rise
                 output_current_rise.reference_time leakage_power index_2} {list $c [dict get $st $c n]}]
} -result {{} {{} {}} 0 {{cell_rise 24} {cell_fall 24} {rise_transition 6} {rise_power 6} {receiver_capacitance1_rise 2} {output_current_rise 11} {output_current_rise.reference_time 2} {leakage_power 6} {index_2 6}}}

test compare-self-3 {bin/uscurve diff of the sample against itself: exit 0, nothing listed, the summary last} -body {
    lassign [ct::run diff $ct::sample $ct::sample] st out err
    list $st [ct::listed $out] [lindex [split $out \n] end] $err
} -result {0 0 {0 entries differ beyond tolerance (rel 0, abs 0); 0 only in A, 0 only in B} {}}

test compare-self-4 {a library and its rewrite (parse -> write) are the same library} -body {
    set f [ct::save $ct::M small_rewritten.lib]
    lassign [ct::run diff $ct::small $f] st out
    list $st [ct::listed $out]
} -result {0 0}

# ---------------------------------------------------------------- planted faults

test compare-fault-1 {a factor of 2 on one table point: that point alone, named by cell/pin/arc/entry and its index values} -body {
    set bad [ct::edit $ct::S [list [list cell $ct::inv] {pin Y} timing cell_rise] {::ct::point 23 2.0}]
    set r [ct::cmp $bad $ct::S]
    set d [ct::entry $r cell_rise "$ct::inv/Y/arc(A, negative_unate)/cell_rise"]
    lassign [lindex [dict get $d points] 0] at a b rel
    list [ct::diffs $r] [ct::sides $r] [dict get $d ncompared] [dict get $d axes] $at [expr {$a / $b}] [format %.9f $rel] \
        [dict get $d interpolated]
} -result [list [list [list cell_rise "sky130_fd_sc_hd__inv_2/Y/arc(A, negative_unate)/cell_rise" 1]] {{} {}} 120 \
               {index_1 index_2} {0.0531329000 0.0043595800} 2.0 1.000000000 0]

test compare-fault-2 {a factor of 2 on one point of a table that takes its index from the template} -body {
    set bad [ct::edit $ct::M {{cell small_xnor2} {pin Y} {timing related_pin A when !B} cell_fall} {::ct::point 4 2.0}]
    set r [ct::cmp $bad $ct::M]
    lassign [lindex [dict get [lindex [dict get $r differences] 0] points] 0] at a b rel
    list [ct::diffs $r] $at $a $b $rel
} -result {{{cell_fall {small_xnor2/Y/arc(A, when "!B", negative_unate)/cell_fall} 1}} {0.1000000000 0.0100000000} 0.148 0.0740000000 1.0}

test compare-fault-3 {cell_rise and cell_fall swapped (and the transitions): those four tables of that arc, nothing else} -body {
    set bad [ct::edit $ct::S [list [list cell sky130_fd_sc_hd__nand2_1] {pin Y} {timing related_pin B}] ::ct::swap_rise_fall]
    set r [ct::cmp $bad $ct::S]
    lsort [lmap d [dict get $r differences] {
        list [dict get $d class] [dict get $d path] [expr {[dict get $d nfail] > 100}]
    }]
} -result [lsort [lmap c {cell_fall cell_rise fall_transition rise_transition} {
    list $c "sky130_fd_sc_hd__nand2_1/Y/arc(B, negative_unate)/$c" 1
}]]

test compare-fault-4 {a timing group's when dropped: that state's arc is on one side only} -body {
    set bad [ct::edit $ct::M {{cell small_xnor2} {pin Y} {timing related_pin B when A}} {::ct::setattr when ""}]
    set r [ct::cmp $ct::M $bad]
    list [ct::diffs $r] [ct::sides $r]
} -result {{} {{{timing {small_xnor2/Y/arc(B, when "A", positive_unate)}}} {{timing {small_xnor2/Y/arc(B, positive_unate)}}}}}

test compare-fault-5 {a timing group's when changed (the sample's xnor2_1): old state only in A, new only in B} -body {
    set x sky130_fd_sc_hd__xnor2_1
    set bad [ct::edit $ct::S [list [list cell $x] {pin Y} {timing related_pin A when B}] {::ct::setattr when {"A&B"}}]
    set r [ct::cmp $ct::S $bad]
    list [ct::diffs $r] [ct::sides $r]
} -result {{} {{{timing {sky130_fd_sc_hd__xnor2_1/Y/arc(A, when "B", positive_unate)}}} {{timing {sky130_fd_sc_hd__xnor2_1/Y/arc(A, when "A&B", positive_unate)}}}}}

test compare-fault-6 {a when dropped from the sample's xnor2_1 state group: the state's arc only in A; B's two defaults matched in order, the second only in B (the first, the former state group, brings its sdf_cond)} -body {
    set x sky130_fd_sc_hd__xnor2_1
    set bad [ct::edit $ct::S [list [list cell $x] {pin Y} {timing related_pin B when !A}] {::ct::setattr when ""}]
    set r [ct::cmp $ct::S $bad]
    list [ct::sides $r]
} -result {{{{timing {sky130_fd_sc_hd__xnor2_1/Y/arc(B, when "!A", negative_unate)}}} {{sdf_cond {sky130_fd_sc_hd__xnor2_1/Y/arc(B, negative_unate)#1/sdf_cond}} {timing {sky130_fd_sc_hd__xnor2_1/Y/arc(B, negative_unate)#2}}}}}

test compare-fault-7 {a leakage_power when dropped, and one changed: those states on one side only} -body {
    set bad [ct::edit $ct::M {{cell small_inv} {leakage_power when A}} {::ct::setattr when ""}]
    set r1 [ct::cmp $ct::M $bad]
    set bad [ct::edit $ct::S [list [list cell $ct::inv] {leakage_power when !A}] {::ct::setattr when {"A&!A"}}]
    set r2 [ct::cmp $ct::S $bad]
    list [ct::diffs $r1] [ct::sides $r1] [ct::diffs $r2] [ct::sides $r2]
} -result {{} {{{leakage_power {small_inv/leakage_power(when "A")}}} {{leakage_power small_inv/leakage_power()}}} {} {{{leakage_power {sky130_fd_sc_hd__inv_2/leakage_power(when "!A")}}} {{leakage_power {sky130_fd_sc_hd__inv_2/leakage_power(when "A&!A")}}}}}

test compare-fault-8 {timing_sense changed: the arc with the old sense only in A, the new only in B} -body {
    set bad [ct::edit $ct::S [list [list cell $ct::inv] {pin Y} timing] {::ct::setattr timing_sense {"positive_unate"}}]
    set r [ct::cmp $ct::S $bad]
    list [ct::diffs $r] [ct::sides $r]
} -result {{} {{{timing {sky130_fd_sc_hd__inv_2/Y/arc(A, negative_unate)}}} {{timing {sky130_fd_sc_hd__inv_2/Y/arc(A, positive_unate)}}}}}

test compare-fault-9 {a template's index changed where the tables use it: the template's index, and each table using it, interpolated, at the moved column} -body {
    set bad [ct::edit $ct::M {{lu_table_template del_2_3}} \
                 {::ct::set_complex index_2 {0.0010000000, 0.0100000000, 0.1000000000} {{"0.0010000000, 0.0200000000, 0.1000000000"}}}]
    set r [ct::cmp $ct::M $bad]
    set tables [lsearch -all -inline -index 0 -not [ct::diffs $r] index_2]
    set cols [lsort -unique [concat {*}[lmap d [dict get $r differences] {
        expr {[dict get $d class] eq "index_2" ? [continue] : [lmap p [dict get $d points] {lindex $p 0 1}]}
    }]]]
    list [lsearch -all -inline -index 0 [ct::diffs $r] index_2] [llength $tables] \
        [lsort -unique [lmap d [dict get $r differences] {dict get $d interpolated}]] $cols \
        [lsort -unique [lmap d [dict get $r differences] {dict get $d nfail}]] [dict get $r interpolated] [dict get $r outside] \
        [lsort -unique [lmap t $tables {lindex $t 0}]]
} -result {{{index_2 library/lu_table_template(del_2_3)/index_2 1}} 10 {0 1} 0.0100000000 {1 2} 10 0 {cell_fall cell_rise fall_transition rise_transition}}

test compare-fault-10 {a template's index shrunk: A's points outside B's range skipped and counted, the others equal} -body {
    set bad [ct::edit $ct::M {{lu_table_template del_2_3}} \
                 {::ct::set_complex index_2 {0.0010000000, 0.0100000000, 0.1000000000} {{"0.0010000000, 0.0100000000, 0.0500000000"}}}]
    set r [ct::cmp $ct::M $bad]
    # and one of the compared points changed: its entry says how many were skipped
    set bad2 [ct::edit $bad {{cell small_inv} {pin Y} timing cell_rise} {::ct::point 0 1.5}]
    set d [ct::entry [ct::cmp $ct::M $bad2] cell_rise "small_inv/Y/arc(A, negative_unate)/cell_rise"]
    list [ct::diffs $r] [dict get $r interpolated] [dict get $r outside] [dict get $r stats cell_rise n] \
        [dict get $d interpolated] [dict get $d outside] [dict get $d ncompared] [dict get $d nfail]
} -result {{{index_2 library/lu_table_template(del_2_3)/index_2 1}} 10 20 16 1 2 4 1}

test compare-fault-11 {a CCS vector negated: that vector's values, named by its index point, relative difference -2, the largest change first} -body {
    set bad [ct::edit $ct::M {{cell small_inv} {pin Y} timing output_current_rise {vector #2}} ::ct::negate]
    set r [ct::cmp $bad $ct::M]
    set d [lindex [dict get $r differences] 0]
    list [ct::diffs $r] [lsort -unique [lmap p [dict get $d points] {format %.6f [lindex $p 3]}]] [dict get $d axes] \
        [lindex [dict get $d points] 0 0]
} -result {{{output_current_rise {small_inv/Y/arc(A, negative_unate)/output_current_rise/vector(0.1, 0.001)} 6}} -2.000000 index_3 0.0700}

test compare-fault-12 {a CCS vector of the sample negated: caught on that vector alone} -body {
    set bad [ct::edit $ct::S [list [list cell $ct::inv] {pin Y} timing output_current_fall {vector #10}] ::ct::negate]
    set r [ct::cmp $ct::S $bad]
    lmap x [ct::diffs $r] {lrange $x 0 1}
} -result {{output_current_fall {sky130_fd_sc_hd__inv_2/Y/arc(A, negative_unate)/output_current_fall/vector(0.0230506, 0.00435958)}}}

test compare-fault-13 {vector times of another length: a shape difference} -body {
    set v {vector ("ccs_template") { reference_time : 0.01; index_1("0.01"); index_2("0.001"); index_3("0.1, 0.2"); values("1, 2"); }}
    set w {vector ("ccs_template") { reference_time : 0.01; index_1("0.01"); index_2("0.001"); index_3("0.1, 0.2, 0.3"); values("1, 2, 3"); }}
    set a [parse_text "library (x) { cell (c) { pin (Y) { timing () { related_pin : A; output_current_rise () { $v } } } } }"]
    set b [parse_text "library (x) { cell (c) { pin (Y) { timing () { related_pin : A; output_current_rise () { $w } } } } }"]
    set r [ct::cmp $a $b]
    set d [lindex [dict get $r differences] 0]
    list [ct::diffs $r] [dict get $d kind] [lindex [dict get $d points] 0]
} -result {{{output_current_rise {c/Y/arc(A)/output_current_rise/vector(0.01, 0.001)} 1}} shape {{} {2 times, 2 values} {3 times, 3 values} {}}}

# ---------------------------------------------------------------- tolerance gates

# A point of each kind changed by factor F (or by D added), compared with the options:
# the number of differences.
proc ::ct::gate {kind how x args} {
    variable M
    set f [expr {$how eq "factor" ? $x : 1.0}]
    switch -- $kind {
        table { set path {{cell small_inv} {pin Y} timing cell_rise}; set q 4 }
        receiver { set path {{cell small_inv} {pin A} receiver_capacitance receiver_capacitance1_rise}; set q 1 }
        vector { set path {{cell small_inv} {pin Y} timing output_current_rise {vector #1}}; set q 2 }
        capacitance { set path {{cell small_inv} {pin A}} }
        leakage { set path {{cell small_inv} {leakage_power when A}} }
    }
    set g [lindex [ct::find_at $M $path] 0]
    switch -- $kind {
        capacitance { set b [attr $g capacitance] }
        leakage { set b [attr $g value] }
        default { set b [lindex [concat {*}[dict get [table $g] values]] $q] }
    }
    set a [expr {$how eq "factor" ? $b * $x : $b + $x}]
    set a [format %.15g $a]
    switch -- $kind {
        capacitance { set bad [edit $M $path [list ::ct::setattr capacitance $a]] }
        leakage { set bad [edit $M $path [list ::ct::setattr value $a]] }
        default { set bad [edit $M $path [list ::ct::setpoint $q $a]] }
    }
    set r [cmp $bad $M {*}$args]
    return [llength [dict get $r differences]]
}
proc ::ct::find_at {n path} {
    variable grabbed {}
    edit $n $path ::ct::grab
    return [list $grabbed]
}
proc ::ct::grab {g} { variable grabbed $g; return $g }

test compare-gate-1 {relative: just past the limit fails, just inside passes, both signs, on each kind} -body {
    set rel 0.05
    lmap kind {table receiver vector capacitance leakage} {
        list $kind [lmap s {1 -1} {
            list [ct::gate $kind factor [expr {1 + $s * $rel * 1.01}] -rel $rel] \
                 [ct::gate $kind factor [expr {1 + $s * $rel * 0.99}] -rel $rel]
        }] [ct::gate $kind factor [expr {(1 + $rel) * 1.01}] -rel $rel] [ct::gate $kind factor [expr {(1 + $rel) * 0.99}] -rel $rel]
    }
} -result {{table {{1 0} {1 0}} 1 0} {receiver {{1 0} {1 0}} 1 0} {vector {{1 0} {1 0}} 1 0} {capacitance {{1 0} {1 0}} 1 0} {leakage {{1 0} {1 0}} 1 0}}

test compare-gate-2 {absolute: just past the limit fails, just inside passes, both signs, on each kind} -body {
    set abs 1e-4
    lmap kind {table receiver vector capacitance leakage} {
        list $kind [lmap s {1 -1} {
            list [ct::gate $kind add [expr {$s * $abs * 1.01}] -abs $abs] [ct::gate $kind add [expr {$s * $abs * 0.99}] -abs $abs]
        }]
    }
} -result {{table {{1 0} {1 0}}} {receiver {{1 0} {1 0}}} {vector {{1 0} {1 0}}} {capacitance {{1 0} {1 0}}} {leakage {{1 0} {1 0}}}}

test compare-gate-3 {the limit is max(rel*|b|, abs): the larger of the two decides; exact by default} -body {
    # table point b = 0.08 (small_inv cell_rise (0.1, 0.01)): with rel 0.01 (8e-4) abs 1e-3 decides,
    # with rel 0.03 (2.4e-3) rel decides over abs 1e-4
    list [ct::gate table add 0.00099 -rel 0.01 -abs 0.001] [ct::gate table add 0.00101 -rel 0.01 -abs 0.001] \
         [ct::gate table add 0.0023 -rel 0.03 -abs 0.0001] [ct::gate table add 0.0025 -rel 0.03 -abs 0.0001] \
         [ct::gate table factor 1.000000001] [ct::gate table factor 1.0]
} -result {0 1 0 1 1 0}

test compare-gate-4 {a zero reference: any change fails at rel alone, abs admits it; the relative difference is infinite} -body {
    set a [parse_text {library (x) { cell (c) { area : 1e-9; } }}]
    set b [parse_text {library (x) { cell (c) { area : 0; } }}]
    set r [ct::cmp $a $b -rel 10]
    list [ct::diffs $r] [lindex [dict get [lindex [dict get $r differences] 0] points] 0 3] \
        [llength [dict get [ct::cmp $a $b -abs 1e-8] differences]]
} -result {{{area c/area 1}} Inf 0}

test compare-gate-5 {a bad tolerance is an error naming the option} -body {
    list [catch {ct::cmp $ct::M $ct::M -rel -0.1} e1] $e1 [catch {ct::cmp $ct::M $ct::M -abs x} e2] $e2
} -result {1 {-rel -0.1 is not a non-negative number} 1 {-abs x is not a non-negative number}}

# ---------------------------------------------------------------- one side only, strings, header

test compare-side-1 {a cell, a pin, an arc, a group and an attribute on one side only are each one item} -body {
    set b $ct::M
    set b [ct::drop_child cell small_inv $b]
    set b [ct::edit $b {{cell small_xnor2}} {::ct::drop_child pin B}]
    set b [ct::edit $b {{cell small_xnor2} {pin Y}} {::ct::drop_child timing ""}]
    set b [ct::edit $b {{cell small_xnor2} {pin Y}} {::ct::setattr max_capacitance ""}]
    set b [ct::edit $b {{cell small_xnor2}} {::ct::drop_child leakage_power ""}]
    set r [ct::cmp $ct::M $b]
    list [ct::diffs $r] [dict get $r only_b] [join [dict get $r only_a] \n]
} -result [list {} {} [join {
    {cell small_inv}
    {leakage_power {small_xnor2/leakage_power(when "!A&!B")}}
    {leakage_power {small_xnor2/leakage_power(when "!A&B")}}
    {leakage_power {small_xnor2/leakage_power(when "A&!B")}}
    {leakage_power {small_xnor2/leakage_power(when "A&B")}}
    {pin small_xnor2/B}
    {max_capacitance small_xnor2/Y/max_capacitance}
    {timing {small_xnor2/Y/arc(A, when "B", positive_unate)}}
    {timing {small_xnor2/Y/arc(A, when "!B", negative_unate)}}
    {timing {small_xnor2/Y/arc(B, when "A", positive_unate)}}
} \n]]

test compare-side-2 {a pin only in B, a receiver table only in A} -body {
    set b [ct::edit $ct::M {{cell small_inv}} {apply {{g} { lreplace $g 3 3 [linsert [lindex $g 3] end {group pin {{"Z"}} {{attr direction input}}}] }}}]
    set b [ct::edit $b {{cell small_inv} {pin A} receiver_capacitance} {::ct::drop_child receiver_capacitance1_fall ""}]
    ct::sides [ct::cmp $ct::M $b]
} -result {{{receiver_capacitance1_fall small_inv/A/receiver_capacitance/receiver_capacitance1_fall}} {{pin small_inv/Z}}}

test compare-side-3 {library header: units and strings exactly, thresholds and derate with the tolerance, voltage_map and operating_conditions; the library name is not compared} -body {
    set b $ct::M
    set b [lreplace $b 2 2 {{"another_name"}}]
    set b [ct::setattr time_unit {"1ps"} $b]
    set b [ct::setattr slew_derate_from_library 0.5 $b]
    set b [ct::setattr input_threshold_pct_rise 40.0 $b]
    set b [ct::set_complex voltage_map VPWR {{"VPWR"} 1.6} $b]
    set b [ct::drop_child voltage_map "" $b]
    set b [lreplace $b 3 3 [linsert [lindex $b 3] 1 {complex voltage_map {{"VPWR"} 1.6}}]]
    set b [ct::edit $b {{operating_conditions tt_025C_1v80}} {::ct::setattr temperature 100}]
    set r [ct::cmp $ct::M $b]
    list [ct::diffs $r] [ct::sides $r]
} -result {{{time_unit library/time_unit 1} {slew_derate_from_library library/slew_derate_from_library 1} {input_threshold_pct_rise library/input_threshold_pct_rise 1} {voltage_map library/voltage_map(VPWR) 1} {temperature library/operating_conditions(tt_025C_1v80)/temperature 1}} {{{voltage_map library/voltage_map(VGND)}} {}}}

test compare-side-4 {string attributes exactly: a function changed; a quoted "1" is a string} -body {
    set b [ct::edit $ct::M {{cell small_inv} {pin Y}} {::ct::setattr function {"(A)"}}]
    set r [ct::cmp $ct::M $b -rel 1 -abs 1]
    set d [lindex [dict get $r differences] 0]
    set x [parse_text {library (x) { cell (c) { pin (Y) { function : "1"; } } }}]
    set y [parse_text {library (x) { cell (c) { pin (Y) { function : "1.0"; } } }}]
    list [ct::diffs $r] [dict get $d kind] [lindex [dict get $d points] 0] [ct::diffs [ct::cmp $x $y -rel 1]]
} -result {{{function small_inv/Y/function 1}} string {{} (!A) (A) {}} {{function c/Y/function 1}}}

test compare-side-5 {repeated groups with one key are matched in order; the extra one is one-sided, numbered} -body {
    set a [parse_text {library (x) { cell (c) { pin (Y) {
        timing () { related_pin : "A"; timing_type : "min_pulse_width"; rise_constraint (s) { values("1"); } }
        timing () { related_pin : "A"; timing_type : "min_pulse_width"; rise_constraint (s) { values("2"); } } } } }}]
    set b [parse_text {library (x) { cell (c) { pin (Y) {
        timing () { related_pin : "A"; timing_type : "min_pulse_width"; rise_constraint (s) { values("1"); } } } } }}]
    set r [ct::cmp $a $b]
    list [ct::diffs $r] [ct::sides $r]
} -result {{} {{{timing {c/Y/arc(A, min_pulse_width)#2}}} {}}}

# ---------------------------------------------------------------- tables: interpolation, shapes

test compare-table-1 {other index points: B interpolated bilinearly at A's points} -body {
    # B: v = 2*x + 10*y on a 3x3 grid; A on its own 2x2 grid inside it, with one point off
    set b [parse_text {library (x) { cell (c) { pin (Y) { timing () { related_pin : A;
        cell_rise (t) { index_1("0, 1, 2"); index_2("0, 0.1, 0.2"); values("0, 1, 2", "2, 3, 4", "4, 5, 6"); } } } } }}]
    set a [parse_text {library (x) { cell (c) { pin (Y) { timing () { related_pin : A;
        cell_rise (t) { index_1("0.5, 1.5"); index_2("0.05, 0.15"); values("1.5, 2.5", "3.5, 4.6"); } } } } }}]
    set r [ct::cmp $a $b]
    set d [lindex [dict get $r differences] 0]
    list [ct::diffs $r] [dict get $d interpolated] [dict get $d outside] [dict get $d ncompared] \
        [lmap x [concat {*}[lindex [dict get $d points] 0]] {format %.6g $x}]
} -result {{{cell_rise c/Y/arc(A)/cell_rise 1}} 1 0 4 {1.5 0.15 4.6 4.5 0.0222222}}

test compare-table-2 {1-D tables interpolated linearly; A's points outside B's range are skipped and counted} -body {
    set b [parse_text {library (x) { cell (c) { pin (A) { receiver_capacitance () {
        receiver_capacitance1_rise (t) { index_1("1, 3"); values("10, 30"); } } } } }}]
    set a [parse_text {library (x) { cell (c) { pin (A) { receiver_capacitance () {
        receiver_capacitance1_rise (t) { index_1("0.5, 2, 3, 4"); values("99, 20, 30, 99"); } } } } }}]
    set r [ct::cmp $a $b]
    list [ct::diffs $r] [dict get $r interpolated] [dict get $r outside] [dict get $r stats receiver_capacitance1_rise n]
} -result {{} 1 2 2}

test compare-table-3 {a 2-D table against a 1-D one: a shape difference} -body {
    set a [parse_text {library (x) { cell (c) { pin (Y) { timing () { related_pin : A;
        cell_rise (t) { index_1("1, 2"); index_2("1, 2"); values("1, 2", "3, 4"); } } } } }}]
    set b [parse_text {library (x) { cell (c) { pin (Y) { timing () { related_pin : A;
        cell_rise (t) { index_1("1, 2"); values("1, 2"); } } } } }}]
    set d [lindex [dict get [ct::cmp $a $b] differences] 0]
    list [dict get $d kind] [lindex [dict get $d points] 0]
} -result {shape {{} {2-D 2x2} {1-D 2} {}}}

test compare-table-4 {the template is looked up by the table's argument on each side: other names, the same index, no difference} -body {
    set a [parse_text {library (x) { lu_table_template (t1) { index_1("1, 2"); }
        cell (c) { pin (A) { receiver_capacitance () { receiver_capacitance1_rise (t1) { values("1, 2"); } } } } }}]
    set b [parse_text {library (x) { lu_table_template (t2) { index_1("1, 2"); }
        cell (c) { pin (A) { receiver_capacitance () { receiver_capacitance1_rise (t2) { values("1, 2"); } } } } }}]
    set r [ct::cmp $a $b]
    list [ct::diffs $r] [ct::sides $r] [dict get $r stats receiver_capacitance1_rise n]
} -result {{} {{{lu_table_template library/lu_table_template(t1)}} {{lu_table_template library/lu_table_template(t2)}}} 2}

# ---------------------------------------------------------------- statistics and output

test compare-stats-1 {per class: count, median and worst relative difference (signed, where), worst absolute} -body {
    set b [ct::edit $ct::M {{cell small_inv} {pin Y} timing cell_rise} {::ct::point 1 2.0}]
    set b [ct::edit $b {{cell small_xnor2} {pin Y} {timing related_pin A when B} cell_rise} {::ct::point 5 0.5}]
    set r [ct::cmp $ct::M $b]
    set s [dict get $r stats cell_rise]
    list [dict get $s n] [dict get $s ndiff] [dict get $s median] [format %.6f [dict get $s worst_rel]] [dict get $s worst_rel_at] \
        [format %.6f [dict get $s worst_abs]] [dict get $s worst_abs_at]
} -result {24 2 0.0 1.000000 {small_xnor2/Y/arc(A, when "B", positive_unate)/cell_rise (0.1, 0.1)} 0.175000 {small_xnor2/Y/arc(A, when "B", positive_unate)/cell_rise (0.1, 0.1)}}

test compare-render-1 {the output: each differing entry with its points (capped, "and N more"), the per-class line, one-sided items, the summary last} -body {
    set b [ct::edit $ct::M {{cell small_inv} {pin Y} timing cell_fall} {::ct::point 0 1.1}]
    set b [ct::edit $b {{cell small_inv} {pin Y} timing cell_fall} {::ct::point 1 1.2}]
    set b [ct::edit $b {{cell small_inv} {pin Y} timing cell_fall} {::ct::point 2 1.3}]
    set b [ct::edit $b {{cell small_xnor2}} {::ct::drop_child pin B}]
    set r [ct::cmp $ct::M $b -max_points 2]
    set out [uscurve::libcompare::render $r]
    set lines [split $out \n]
    list [lsearch -inline -glob $lines "  cell_fall  small_inv/*"] \
        [lrange $lines [expr {[lsearch -glob $lines "  cell_fall  small_inv/*"] + 1}] [expr {[lsearch -glob $lines "  cell_fall  small_inv/*"] + 3}]] \
        [regexp -inline -all {\S+} [lsearch -inline -regexp $lines {^  cell_fall +\d}]] \
        [lsearch -inline -glob $lines "  pin *"] [lindex $lines end]
} -result [list {  cell_fall  small_inv/Y/arc(A, negative_unate)/cell_fall: 3 of 6 points (index_1, index_2)} \
    {{      (0.01, 0.1)              a 0.19          b 0.247         rel -0.2308} {      (0.01, 0.01)             a 0.032         b 0.0384        rel -0.1667} {      ... and 1 more}} \
    {cell_fall 24 1 0 -0.2308 -0.057 small_inv/Y/arc(A, negative_unate)/cell_fall (0.01, 0.1)} \
    {  pin  small_xnor2/B} {1 entries differ beyond tolerance (rel 0, abs 0); 1 only in A, 0 only in B}]

test compare-render-2 {an interpolated entry says so, with the points skipped} -body {
    set bad [ct::edit $ct::M {{lu_table_template del_2_3}} \
                 {::ct::set_complex index_2 {0.0010000000, 0.0100000000, 0.1000000000} {{"0.0010000000, 0.0200000000, 0.0500000000"}}}]
    set out [uscurve::libcompare::render [ct::cmp $ct::M $bad]]
    list [lsearch -inline -glob [split $out \n] "  cell_rise  small_inv/*"] [lsearch -inline -glob [split $out \n] "*tables compared by interpolation*"]
} -result {{  cell_rise  small_inv/Y/arc(A, negative_unate)/cell_rise: 2 of 4 points (index_1, index_2) [interpolated: B at A's index points, 2 outside B's range skipped]} {  10 tables compared by interpolation (B at A's index points); 20 points outside B's range skipped}}

# ---------------------------------------------------------------- -corner

test compare-corner-1 {-corner: the two-corner library at each corner is the one-corner library (exit 0), either way round} -body {
    list [lindex [ct::run diff $ct::corners $ct::c2 -corner c2] 0] [lindex [ct::run diff $ct::c2 $ct::corners -corner c2] 0] \
         [lindex [ct::run diff $ct::corners $ct::c1 -corner c1] 0] [ct::listed [lindex [ct::run diff $ct::corners $ct::c2 -corner c2] 1]]
} -result {0 0 0 0}

test compare-corner-2 {without -corner the default corner is compared: the c2 library differs, the scaled cell is one-sided} -body {
    lassign [ct::run diff $ct::corners $ct::c2] st out
    list $st [regexp {corner_inv/Y/arc\(A, negative_unate\)/cell_rise: 4 of 4 points} $out] \
        [regexp -line {^  scaled_cell +scaled_cell\(corner_inv, c2\)$} $out] [lindex [split $out \n] end]
} -result {1 1 1 {6 entries differ beyond tolerance (rel 0, abs 0); 2 only in A, 0 only in B}}

test compare-corner-3 {-corner catches a change in the scaled cell} -body {
    set lib [parse_file $ct::corners]
    set bad [ct::edit $lib {{scaled_cell corner_inv} {pin Y} timing cell_fall} {::ct::point 3 1.5}]
    set f [ct::save $bad corners_bad.lib]
    lassign [ct::run diff $f $ct::c2 -corner c2] st out
    lassign [ct::run diff $f $ct::c1 -corner c1] st1
    list $st [regexp {corner_inv/Y/arc\(A, negative_unate\)/cell_fall: 1 of 4 points} $out] [regexp {\(0.1, 0.01\) +a 0.195 +b 0.13 +rel \+0.5} $out] $st1
} -result {1 1 1 0}

test compare-corner-4 {-corner a side lacks, or a cell without its scaled_cell: exit 2, one stderr line naming the file} -body {
    lassign [ct::run diff $ct::corners $ct::c1 -corner c2] st out err
    lassign [ct::run diff $ct::corners $ct::c2 -corner c3] st2 out2 err2
    set lib [parse_file $ct::corners]
    set extra [lreplace $lib 3 3 [linsert [lindex $lib 3] end {group cell {{"lonely"}} {{attr area 1.0}}}]]
    set f [ct::save $extra corners_lonely.lib]
    lassign [ct::run diff $f $ct::c2 -corner c2] st3 out3 err3
    list $st [ct::one_line $err] [string match "uscurve diff: $ct::c1: library compare_c1 has no operating_conditions 'c2' (it has: c1)\n" $err] \
        $st2 [string match "uscurve diff: $ct::corners: library compare_corners has no operating_conditions 'c3' (it has: c1, c2)\n" $err2] $out \
        $st3 [ct::one_line $err3] [string match "uscurve diff: $f: *cell lonely has no scaled_cell for operating_conditions 'c2'\n" $err3]
} -result {2 1 1 2 1 {} 2 1 1}

# ---------------------------------------------------------------- the command line

test compare-cli-1 {exit 1 on a difference, 0 when the tolerance admits it, the summary naming the tolerance} -body {
    set bad [ct::edit $ct::M {{cell small_inv} {pin A}} {::ct::scale_attr capacitance 1.02}]
    set f [ct::save $bad small_cap.lib]
    lassign [ct::run diff $f $ct::small] st out
    lassign [ct::run diff $f $ct::small -rel 0.021] st2 out2
    lassign [ct::run diff $f $ct::small -abs 1e-4] st3 out3
    list $st [regexp -line {^  capacitance  small_inv/A/capacitance: a 0.004692  b 0.0046  rel \+0.02$} $out] \
        $st2 [lindex [split $out2 \n] end] $st3 [lindex [split $out3 \n] end]
} -result {1 1 0 {0 entries differ beyond tolerance (rel 0.021, abs 0); 0 only in A, 0 only in B} 0 {0 entries differ beyond tolerance (rel 0, abs 0.0001); 0 only in A, 0 only in B}}

test compare-cli-1b {a gzip-compressed library (.lib.gz) reads as its text: exit 0 against the plain file, 1 against a changed one} -body {
    set gz [file join $ct::dir small.lib.gz]
    set fh [open $gz wb]
    puts -nonewline $fh [zlib gzip [encoding convertto utf-8 [uscurve::read_file $ct::small]]]
    close $fh
    set f [ct::save [ct::edit $ct::M {{cell small_inv} {pin A}} {::ct::scale_attr capacitance 2}] small_cap2.lib]
    lassign [ct::run diff $gz $ct::small] st out
    lassign [ct::run diff $gz $f] st2 out2
    list $st [ct::listed $out] $st2 [regexp -line {^  capacitance  small_inv/A/capacitance: a 0.0046  b 0.0092  rel -0.5$} $out2]
} -result {0 0 1 1}

test compare-cli-2 {exit 1 on a one-sided item alone} -body {
    set f [ct::save [ct::drop_child cell small_inv $ct::M] small_noinv.lib]
    lassign [ct::run diff $ct::small $f] st out
    list $st [regexp -line {^  cell  small_inv$} $out] [lindex [split $out \n] end]
} -result {1 1 {0 entries differ beyond tolerance (rel 0, abs 0); 1 only in A, 0 only in B}}

test compare-cli-3 {unreadable input: exit 2, one stderr line naming the file (and the line of a malformed one)} -body {
    set bad [file join $ct::here cases malformed truncated.lib]
    set missing [file join $ct::dir no_such.lib]
    lassign [ct::run diff $ct::small $bad] st out err
    lassign [ct::run diff $missing $ct::small] st2 out2 err2
    list $st [ct::one_line $err] [string match "uscurve diff: $bad:11: *" $err] $out \
        $st2 [ct::one_line $err2] [string match "uscurve diff: $missing: no such Liberty file*" $err2]
} -result {2 1 1 {} 2 1 1}

test compare-cli-4 {bad arguments: exit 2, one stderr line} -body {
    lassign [ct::run diff $ct::small] st out err
    lassign [ct::run diff $ct::small $ct::small -rel abc] st2 out2 err2
    lassign [ct::run diff $ct::small $ct::small -bogus 1] st3 out3 err3
    list $st [ct::one_line $err] $st2 [ct::one_line $err2] [string match "*-rel abc is not a non-negative number*" $err2] \
        $st3 [ct::one_line $err3] [string match "*-bogus is not a known keyword*" $err3]
} -result {2 1 2 1 1 2 1 1}

test compare-cli-5 {-help prints the usage, runs nothing, exit 0; inside sta too} -body {
    lassign [ct::run diff -help] st out err
    list $st $out $err
} -result {0 {usage: uscurve diff A B [-rel r] [-abs a] [-corner name] [-max_points n]} {}}

test compare-cli-6 {inside sta: uscurve::libcompare::diff prints the comparison and returns its counts; -help its usage} -body {
    set r [uscurve::libcompare::diff $ct::small $ct::small]
    uscurve::libcompare::diff -help
    set r
} -output [string map {[ \\[ ] \\]} "*0 entries differ beyond tolerance (rel 0, abs 0); 0 only in A, 0 only in B
usage: uscurve::libcompare::diff A B \[-rel r\] \[-abs a\] \[-corner name\] \[-max_points n\]
"] -match glob -result {differ 0 only_a 0 only_b 0}

# ---------------------------------------------------------------- the kit's libraries

test compare-kit-1 {the kit's tt file against its ss_n40C_1v28 file (12.8 MB each): under 30 s, sensible per-class medians} -body {
    set t0 [clock milliseconds]
    set a [parse_file [file join $ct::libdir sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set b [parse_file [file join $ct::libdir sky130_fd_sc_hd__ss_n40C_1v28.lib]]
    set r [ct::cmp $a $b]
    set text [uscurve::libcompare::render $r]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set st [dict get $r stats]
    set med [lmap c {cell_rise cell_fall rise_transition fall_transition} { dict get $st $c median }]
    list [expr {$secs < 30 ? "fast" : "$secs s"}] \
        [lmap m $med {expr {$m > -0.9 && $m < -0.6}}] \
        [expr {[dict get $st leakage_power median] > 1}] \
        [expr {[dict get $st cell_rise n] > 50000}] [dict get $st area ndiff] [dict get $st function ndiff] \
        [dict get $st timing_sense ndiff] [lmap x [ct::sides $r] {lsort $x}] \
        [regexp -line {^  cell_rise +\d+ +\d+ +-0\.\d+} $text]
} -result {fast {1 1 1 1} 1 1 0 0 0 {{{operating_conditions library/operating_conditions(tt_025C_1v80)} {voltage_map library/voltage_map(VSS)}} {{clk_width library/clk_width} {define library/define(clk_width)} {operating_conditions library/operating_conditions(ss_n40C_1v28)}}} 1}

cleanupTests
