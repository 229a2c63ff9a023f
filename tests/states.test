# OpenSTA picks the state's arc: our Liberty's conditional timing groups (`when`/`sdf_cond`,
# one per input pin and sensitising side-input state, char/arcs.tcl) and the default
# groups (one per related_pin and sense, no `when`) as OpenSTA times them.
#
# sky130_fd_sc_hd__xnor2_1 and __o21ai_2 at tt_025C_1v80, characterised here (cached by
# deck hash) and written by write_liberty. For every arc (pin and side-input state) a
# Verilog netlist with one instance whose side inputs are tied -- constants 1'b0/1'b1 in
# the netlist ("const"), or ports with set_case_analysis ("case") -- is timed by a fresh
# `sta` process at one off-grid point (input transition and load strictly between index
# points), read with the path API (find_timing_paths -unconstrained, data_arrival_time;
# report_dcalc lists every arc whatever the case analysis, so it does not say which one is
# timed). Checked:
#   (a) the sense OpenSTA times is the state's: the two edge pairs of its sense have a path,
#       the two of the other sense none;
#   (b) each arrival is the bilinear interpolation of THAT state's cell_rise/cell_fall (the
#       group whose `when` matches) within 1e-4 relative, and differs from every other group
#       of the pin (other states, default groups) where that group's value differs;
#   (c) OpenSTA drops the default groups once a case analysis enables a conditional group
#       (sta_cond_default_arcs_enabled left at its default, 1): on a copy of the library with
#       every default group's delays planted 1.5 times larger, the tied arrivals stay the
#       state's, and with nothing tied they are the planted defaults';
#   (d) with no case analysis the arrival of each edge pair is the worst over the states
#       and the default groups of that pin.
source [file join [file dirname [info script]] common.tcl]
package require uscurve::liberty

namespace eval ::st {
    variable corner tt_025C_1v80
    variable short {xnor2_1 o21ai_2}
    variable cells [uscurve::full_names $short]
    # the off-grid point, in library units (ns, pF): strictly inside a grid cell of every table
    variable slew 0.07
    variable load 0.005
    variable rel 1e-4
    # the planted default groups' delay factor
    variable plant 1.5
    variable dir [uscurve::build_dir states]
    variable lib {} tree {} groups {} funcs {} inputs {} setup_err {}
}

# the library: characterised (cached) and written here, by the project's code
if {[catch {
    uscurve::char::characterize -cells $::st::short -corner $::st::corner
    set ::st::lib [uscurve::char::write_liberty -corner $::st::corner -cells $::st::short]
    set ::st::tree [uscurve::liberty::parse_file $::st::lib]
} err]} {
    set ::st::setup_err "characterise/write $::st::short at $::st::corner: $err"
}

# "!A1&A2" -> {A1 0 A2 1}
proc ::st::when_assign {w} {
    set a {}
    foreach t [split $w &] {
        set t [string trim $t]
        if {[string index $t 0] eq "!"} { dict set a [string range $t 1 end] 0 } else { dict set a $t 1 }
    }
    return $a
}

# Every timing group of a cell's output: {pin P sense S when W tables {cell_rise T cell_fall T}}
proc ::st::timing_groups {c} {
    set out {}
    foreach p [uscurve::liberty::children $c pin] {
        if {[uscurve::liberty::value $p direction] ne "output"} continue
        foreach t [uscurve::liberty::children $p timing] {
            set w [expr {[catch {uscurve::liberty::value $t when} v] ? "" : $v}]
            set tb {}
            foreach q {cell_rise cell_fall} { dict set tb $q [uscurve::liberty::table [uscurve::liberty::find $t $q]] }
            lappend out [dict create pin [uscurve::liberty::value $t related_pin] \
                             sense [uscurve::liberty::value $t timing_sense] when $w tables $tb]
        }
    }
    return $out
}

proc ::st::cell_pins {c} {
    set ins {}; set out ""; set func ""
    foreach p [uscurve::liberty::children $c pin] {
        switch -- [uscurve::liberty::value $p direction] {
            input { lappend ins [uscurve::liberty::name $p] }
            output { set out [uscurve::liberty::name $p]; set func [uscurve::liberty::value $p function] }
        }
    }
    return [list $ins $out $func]
}

# the sensitising side-input states of a pin, from the library's function (each as an
# assignment dict, and its sense)
proc ::st::states_of {func inputs pin} {
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set out {}
    for {set m 0} {$m < (1 << [llength $others])} {incr m} {
        set a {}
        set k [llength $others]
        foreach o $others { dict set a $o [expr {($m >> [incr k -1]) & 1}] }
        set f0 [uscurve::char::eval_function $func [dict merge $a [list $pin 0]]]
        set f1 [uscurve::char::eval_function $func [dict merge $a [list $pin 1]]]
        if {$f0 != $f1} { lappend out [list $a [expr {$f1 ? "positive_unate" : "negative_unate"}]] }
    }
    return $out
}

if {$::st::setup_err eq ""} {
    foreach c $::st::cells {
        set cg [uscurve::liberty::cell $::st::tree $c]
        dict set ::st::groups $c [::st::timing_groups $cg]
        lassign [::st::cell_pins $cg] ins out func
        dict set ::st::inputs $c [list $ins $out]
        dict set ::st::funcs $c $func
    }
}

# Bilinear interpolation of a table at (x1, x2); an error if the point is on an index
# point or outside the table (the point must be off-grid).
proc ::st::interp {tb x1 x2} {
    set i1 [dict get $tb index_1]; set i2 [dict get $tb index_2]; set v [dict get $tb values]
    foreach {x ix kv} [list $x1 $i1 k1 $x2 $i2 k2] {
        set $kv -1
        for {set k 0} {$k < [llength $ix] - 1} {incr k} {
            if {$x > [lindex $ix $k] && $x < [lindex $ix $k+1]} { set $kv $k; break }
        }
        if {[set $kv] < 0} { error "point $x is on an index point or outside {$ix}" }
    }
    set a [lindex $i1 $k1]; set b [lindex $i1 $k1+1]
    set c [lindex $i2 $k2]; set d [lindex $i2 $k2+1]
    set t [expr {($x1 - $a) / ($b - $a)}]
    set u [expr {($x2 - $c) / ($d - $c)}]
    set y00 [lindex $v $k1 $k2]; set y01 [lindex $v $k1 $k2+1]
    set y10 [lindex $v $k1+1 $k2]; set y11 [lindex $v $k1+1 $k2+1]
    return [expr {(1-$t)*(1-$u)*$y00 + (1-$t)*$u*$y01 + $t*(1-$u)*$y10 + $t*$u*$y11}]
}

# the output edge of an input edge for a sense
proc ::st::out_edge {e sense} {
    if {$sense eq "positive_unate"} { return $e }
    return [expr {$e eq "rise" ? "fall" : "rise"}]
}

# a group's delay (s) for an input edge at the point: {out_edge delay}
proc ::st::group_delay {g e} {
    variable slew
    variable load
    set o [out_edge $e [dict get $g sense]]
    return [list $o [expr {[interp [dict get $g tables cell_$o] $slew $load] * 1e-9}]]
}

# A netlist with one instance u1 of CELL: PIN and the output on ports; each side input in
# SIDE tied by a constant (method const) or on a port (method case: set_case_analysis in
# the script); method free: every input on a port, nothing tied.
proc ::st::verilog {cell pin side method} {
    lassign [dict get $::st::inputs $cell] ins out
    set ports [list $pin $out]
    set conns {}
    foreach p $ins {
        if {$p eq $pin || $method ne "const" || ![dict exists $side $p]} {
            if {$p ni $ports} { lappend ports $p }
            lappend conns ".$p\($p\)"
        } else {
            lappend conns ".$p\(1'b[dict get $side $p]\)"
        }
    }
    lappend conns ".$out\($out\)"
    set t "module top ([join $ports {, }]);\n"
    foreach p $ports { append t "  [expr {$p eq $out ? "output" : "input"}] $p;\n" }
    append t "  $cell u1 ([join $conns {, }]);\nendmodule\n"
    return $t
}

# A fresh sta on LIB and the netlist: the arrival (s) at the output of each input edge and
# output edge from PIN, or "none" where no path is found; and the value of
# sta_cond_default_arcs_enabled. -> {paths {{rise fall} D ...} cond_default V}
proc ::st::time_arc {lib cell pin side method tag} {
    variable slew
    variable load
    lassign [dict get $::st::inputs $cell] ins out
    set d [uscurve::build_dir states $tag]
    set v [file join $d top.v]
    uscurve::write_file $v [verilog $cell $pin $side $method]
    set s "read_liberty [list [file normalize $lib]]\nread_verilog [list $v]\nlink_design top\n"
    append s "set_cmd_units -time ns -capacitance pF\n"
    append s "set_input_transition $slew \[get_ports [list $pin]\]\n"
    append s "set_load $load \[get_ports [list $out]\]\n"
    if {$method eq "case"} {
        dict for {p val} $side { append s "set_case_analysis $val \[get_ports [list $p]\]\n" }
    }
    append s "puts \"@@ cond_default \$::sta_cond_default_arcs_enabled\"\n"
    append s [string map [list @PIN@ $pin @OUT@ $out] {
foreach fe {rise fall} {
    foreach te {rise fall} {
        set ends [find_timing_paths -${fe}_from [get_ports @PIN@] -${te}_to [get_ports @OUT@] -unconstrained]
        if {[llength $ends]} {
            puts "@@ path $fe $te [[lindex $ends 0] data_arrival_time] [llength $ends]"
        } else {
            puts "@@ path $fe $te none 0"
        }
    }
}
puts "@@ end"
}]
    lassign [uscurve::liberty::run_sta $s $d] rc text
    uscurve::write_file [file join $d sta.log] $text
    if {$rc || ![regexp -line {^@@ end$} $text]} { error "sta on $cell $pin ($tag) failed: [string range $text end-800 end]" }
    set paths {}
    set cd ""
    foreach line [split $text \n] {
        if {[regexp {^@@ path (\w+) (\w+) (\S+) (\d+)$} $line -> fe te a n]} { dict set paths [list $fe $te] $a }
        regexp {^@@ cond_default (\S+)$} $line -> cd
        if {[regexp {^(Warning|Error)} $line]} { error "sta on $cell $pin ($tag): $line" }
    }
    return [dict create paths $paths cond_default $cd]
}

# The edge pairs found, in order rise-rise rise-fall fall-rise fall-fall.
proc ::st::found {r} {
    set out {}
    dict for {k a} [dict get $r paths] { if {$a ne "none"} { lappend out $k } }
    return $out
}

# The groups of a pin: the state groups (with `when`, or the pin's single group) and the
# default groups (no `when`, beside states).
proc ::st::pin_groups {cell pin} {
    return [lmap g [dict get $::st::groups $cell] { expr {[dict get $g pin] eq $pin ? $g : [continue]} }]
}

# The arcs to time: every pin's states (from the function), each with the group that
# carries it -- the one whose `when` is the state, or the pin's only group.
proc ::st::arcs {cell} {
    lassign [dict get $::st::inputs $cell] ins out
    set out {}
    foreach pin $ins {
        set states [states_of [dict get $::st::funcs $cell] $ins $pin]
        foreach s $states {
            lassign $s side sense
            set match {}
            foreach g [pin_groups $cell $pin] {
                if {[llength $states] == 1 ? [dict get $g when] eq "" : ([dict get $g when] ne "" && [when_assign [dict get $g when]] eq $side)} {
                    lappend match $g
                }
            }
            lappend out [dict create pin $pin side $side sense $sense groups $match nstates [llength $states]]
        }
    }
    return $out
}

proc ::st::label {side} {
    return [join [lmap {p v} $side { expr {$v ? $p : "!$p"} }] &]
}

# One tied run checked against the state's group g; returns a result list:
#   found edge pairs, cond_default, per found pair 1 if within rel of g, then the number of
#   other groups' values it was told apart from and the number it should have been
proc ::st::check_tied {lib cell arc method tag {scale 1.0}} {
    variable rel
    set g [lindex [dict get $arc groups] 0]
    set r [time_arc $lib $cell [dict get $arc pin] [dict get $arc side] $method $tag]
    set ok {}
    set told 0
    set should 0
    set line {}
    foreach e {rise fall} {
        lassign [group_delay $g $e] o want
        if {![dict exists $r paths [list $e $o]] || [dict get $r paths [list $e $o]] eq "none"} { lappend ok 0; continue }
        set got [dict get $r paths [list $e $o]]
        lappend ok [within $got $want $rel]
        lappend line [format "%s->%s sta %.6f ps table %.6f ps" $e $o [expr {$got * 1e12}] [expr {$want * 1e12}]]
        # every other group of the pin, the value it gives for this input edge
        foreach h [pin_groups $cell [dict get $arc pin]] {
            if {$h eq $g} continue
            lassign [group_delay $h $e] ho hv
            # on the planted copy the default groups (no `when`) carry the factor
            if {[dict get $h when] eq ""} { set hv [expr {$hv * $scale}] }
            if {abs($hv - $want) > 2 * $rel * abs($want)} {
                incr should
                if {abs($got - $hv) > $rel * abs($want)} { incr told }
            }
        }
    }
    puts "states: $cell [dict get $arc pin] [label [dict get $arc side]] $method: [join $line {; }]"
    return [list [found $r] [dict get $r cond_default] $ok $told $should]
}

# --- the library holds the groups the arc model gives --------------------------------
test states-lib {the library holds xnor2_1's four conditional groups and four defaults, and o21ai_2's three B1 states and one default} -body {
    if {$::st::setup_err ne ""} { error $::st::setup_err }
    set out {}
    foreach c $::st::cells {
        lappend out [lmap g [dict get $::st::groups $c] { list [dict get $g pin] [dict get $g when] [dict get $g sense] }]
    }
    set out
} -result {{{A !B negative_unate} {A B positive_unate} {B !A negative_unate} {B A positive_unate} {A {} negative_unate} {A {} positive_unate} {B {} negative_unate} {B {} positive_unate}} {{A1 {} negative_unate} {A2 {} negative_unate} {B1 !A1&A2 negative_unate} {B1 A1&!A2 negative_unate} {B1 A1&A2 negative_unate} {B1 {} negative_unate}}}

test states-point {the point is off-grid: strictly inside one grid cell of every table} -body {
    if {$::st::setup_err ne ""} { error $::st::setup_err }
    set n 0
    foreach c $::st::cells {
        foreach g [dict get $::st::groups $c] {
            foreach q {cell_rise cell_fall} { ::st::interp [dict get $g tables $q] $::st::slew $::st::load; incr n }
        }
    }
    set n
} -result 28

# the senses of xnor2_1 written out (the loop below takes them from the function)
test states-xnor2-senses {xnor2_1: A with B=0 negative unate, with B=1 positive unate (the edge pairs OpenSTA finds, B tied by a constant)} -body {
    if {$::st::setup_err ne ""} { error $::st::setup_err }
    set c sky130_fd_sc_hd__xnor2_1
    list [::st::found [::st::time_arc $::st::lib $c A {B 0} const xnor-B0]] \
         [::st::found [::st::time_arc $::st::lib $c A {B 1} const xnor-B1]]
} -result {{{rise fall} {fall rise}} {{rise rise} {fall fall}}}

# --- (a) and (b): every arc, tied both ways ------------------------------------------
if {$::st::setup_err eq ""} {
    foreach ::st::c $::st::cells {
        foreach ::st::arc [::st::arcs $::st::c] {
            foreach ::st::m {const case} {
                set ::st::tag "[string map {sky130_fd_sc_hd__ {}} $::st::c]-[dict get $::st::arc pin]-[string map {! n & _} [::st::label [dict get $::st::arc side]]]-$::st::m"
                set ::st::want [expr {[dict get $::st::arc sense] eq "positive_unate" ? {{rise rise} {fall fall}} : {{rise fall} {fall rise}}}]
                test states-$::st::tag "$::st::c [dict get $::st::arc pin] at [::st::label [dict get $::st::arc side]] ($::st::m): OpenSTA times the state's sense, its group's delays within 1e-4, told apart from the other groups" -body {
                    if {[llength [dict get $::st::arc groups]] != 1} { error "[llength [dict get $::st::arc groups]] groups carry this state" }
                    lassign [::st::check_tied $::st::lib $::st::c $::st::arc $::st::m $::st::tag] found cd ok told should
                    list $found $cd $ok [expr {$told == $should}]
                } -result [list $::st::want 1 {1 1} 1]
            }
        }
    }
} else {
    test states-arcs {every arc timed} -body { error $::st::setup_err } -result {}
}

# the loop above can tell a wrong group: each conditional pin had groups whose values differ
test states-distinct {for each conditional state, other groups of the pin differ from its own at the point (so a wrong group would be caught)} -body {
    if {$::st::setup_err ne ""} { error $::st::setup_err }
    set out {}
    foreach c $::st::cells {
        foreach arc [::st::arcs $c] {
            if {[dict get $arc nstates] < 2} continue
            set g [lindex [dict get $arc groups] 0]
            set n 0
            foreach e {rise fall} {
                lassign [::st::group_delay $g $e] o want
                foreach h [::st::pin_groups $c [dict get $arc pin]] {
                    if {$h eq $g} continue
                    lassign [::st::group_delay $h $e] ho hv
                    if {abs($hv - $want) > 2 * $::st::rel * abs($want)} { incr n }
                }
            }
            lappend out [expr {$n > 0}]
        }
    }
    set out
} -result {1 1 1 1 1 1 1}

# --- (d) no case analysis: the worst over the states and the default groups ----------
proc ::st::check_free {lib cell pin tag {planted 0}} {
    variable rel
    variable plant
    set r [time_arc $lib $cell $pin {} free $tag]
    set ok {}
    set line {}
    foreach pair [found $r] {
        lassign $pair e o
        set worst ""; set by ""
        foreach h [pin_groups $cell $pin] {
            lassign [group_delay $h $e] ho hv
            if {$ho ne $o} continue
            if {$planted && [dict get $h when] eq ""} { set hv [expr {$hv * $plant}] }
            if {$worst eq "" || $hv > $worst} { set worst $hv; set by [expr {[dict get $h when] eq "" ? "default [dict get $h sense]" : [dict get $h when]}] }
        }
        set got [dict get $r paths $pair]
        lappend ok [within $got $worst $rel]
        lappend line [format "%s->%s sta %.6f ps worst %.6f ps (%s)" $e $o [expr {$got * 1e12}] [expr {$worst * 1e12}] $by]
    }
    puts "states: $cell $pin free[expr {$planted ? " planted" : ""}]: [join $line {; }]"
    return [list [found $r] [dict get $r cond_default] $ok]
}

test states-free-xnor2-A {xnor2_1 A, nothing tied: both senses timed, each arrival the worst over the states and defaults} -body {
    if {$::st::setup_err ne ""} { error $::st::setup_err }
    ::st::check_free $::st::lib sky130_fd_sc_hd__xnor2_1 A xnor2_1-A-free
} -result {{{rise rise} {rise fall} {fall rise} {fall fall}} 1 {1 1 1 1}}

test states-free-xnor2-B {xnor2_1 B, nothing tied: both senses timed, each arrival the worst over the states and defaults} -body {
    if {$::st::setup_err ne ""} { error $::st::setup_err }
    ::st::check_free $::st::lib sky130_fd_sc_hd__xnor2_1 B xnor2_1-B-free
} -result {{{rise rise} {rise fall} {fall rise} {fall fall}} 1 {1 1 1 1}}

test states-free-o21ai2-B1 {o21ai_2 B1, nothing tied: negative unate, each arrival the worst over the three states and the default} -body {
    if {$::st::setup_err ne ""} { error $::st::setup_err }
    ::st::check_free $::st::lib sky130_fd_sc_hd__o21ai_2 B1 o21ai_2-B1-free
} -result {{{rise fall} {fall rise}} 1 {1 1}}

# --- (c) the default groups are dropped when a case analysis enables a state ---------
# a copy of the library whose default groups' (no `when`, beside conditional groups)
# cell_rise and cell_fall are planted 1.5 times larger
namespace eval ::st { variable planted [file join $dir planted_defaults.lib] }
proc ::st::plant_defaults {tree factor} {
    set cells {}
    foreach c [uscurve::liberty::children $tree] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] eq "cell"} {
            set pins {}
            foreach p [uscurve::liberty::children $c] {
                if {[lindex $p 0] eq "group" && [lindex $p 1] eq "pin"} {
                    set conds {}
                    foreach t [uscurve::liberty::children $p timing] {
                        if {![catch {uscurve::liberty::value $t when}]} { lappend conds [uscurve::liberty::value $t related_pin] }
                    }
                    set ts {}
                    foreach t [uscurve::liberty::children $p] {
                        if {[lindex $t 0] eq "group" && [lindex $t 1] eq "timing" && [catch {uscurve::liberty::value $t when}]
                            && [uscurve::liberty::value $t related_pin] in $conds} {
                            set tc {}
                            foreach x [uscurve::liberty::children $t] {
                                if {[lindex $x 0] eq "group" && [lindex $x 1] in {cell_rise cell_fall}} {
                                    set tb [uscurve::liberty::table $x]
                                    set x [uscurve::liberty::make_table [lindex $x 1] [lindex $x 2 0] \
                                               [dict get $tb index_1] [dict get $tb index_2] \
                                               [lmap row [dict get $tb values] { lmap v $row { expr {$v * $factor} } }]]
                                }
                                lappend tc $x
                            }
                            set t [uscurve::liberty::set_children $t $tc]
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
    return [uscurve::liberty::set_children $tree $cells]
}
if {$::st::setup_err eq ""} {
    file delete $::st::planted
    uscurve::liberty::write_file [::st::plant_defaults $::st::tree $::st::plant] $::st::planted
}

test states-planted {the planted copy: only the default groups beside conditional ones changed, by 1.5} -body {
    if {$::st::setup_err ne ""} { error $::st::setup_err }
    set p [uscurve::liberty::parse_file $::st::planted]
    set out {}
    foreach c $::st::cells {
        set a [::st::timing_groups [uscurve::liberty::cell $::st::tree $c]]
        set b [::st::timing_groups [uscurve::liberty::cell $p $c]]
        foreach ga $a gb $b {
            set r [expr {[lindex [dict get $gb tables cell_rise values] 3 3] / [lindex [dict get $ga tables cell_rise values] 3 3]}]
            lappend out [format %.6f $r]
        }
    }
    set out
} -result {1.000000 1.000000 1.000000 1.000000 1.500000 1.500000 1.500000 1.500000 1.000000 1.000000 1.000000 1.000000 1.000000 1.500000}

if {$::st::setup_err eq ""} {
    foreach ::st::c $::st::cells {
        foreach ::st::arc [::st::arcs $::st::c] {
            if {[dict get $::st::arc nstates] < 2} continue
            foreach ::st::m {const case} {
                set ::st::tag "planted-[string map {sky130_fd_sc_hd__ {}} $::st::c]-[dict get $::st::arc pin]-[string map {! n & _} [::st::label [dict get $::st::arc side]]]-$::st::m"
                set ::st::want [expr {[dict get $::st::arc sense] eq "positive_unate" ? {{rise rise} {fall fall}} : {{rise fall} {fall rise}}}]
                test states-$::st::tag "planted defaults: $::st::c [dict get $::st::arc pin] at [::st::label [dict get $::st::arc side]] ($::st::m) still times the state's own group (the defaults are dropped)" -body {
                    lassign [::st::check_tied $::st::planted $::st::c $::st::arc $::st::m $::st::tag $::st::plant] found cd ok told should
                    list $found $cd $ok [expr {$should > 0 && $told == $should}]
                } -result [list $::st::want 1 {1 1} 1]
            }
        }
    }
}

foreach {::st::c ::st::p ::st::want} {
    sky130_fd_sc_hd__xnor2_1 A  {{{rise rise} {rise fall} {fall rise} {fall fall}} 1 {1 1 1 1}}
    sky130_fd_sc_hd__xnor2_1 B  {{{rise rise} {rise fall} {fall rise} {fall fall}} 1 {1 1 1 1}}
    sky130_fd_sc_hd__o21ai_2 B1 {{{rise fall} {fall rise}} 1 {1 1}}
} {
    test states-planted-free-[string map {sky130_fd_sc_hd__ {}} $::st::c]-$::st::p "planted defaults, nothing tied: $::st::c $::st::p arrivals are the planted defaults' (the worst)" -body {
        if {$::st::setup_err ne ""} { error $::st::setup_err }
        ::st::check_free $::st::planted $::st::c $::st::p planted-[string map {sky130_fd_sc_hd__ {}} $::st::c]-$::st::p-free 1
    } -result $::st::want
}

cleanupTests
