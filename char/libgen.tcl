# uscurve::char Liberty assembly: the library the characterisation results make, built
# as a uscurve::liberty tree and written in the kit's layout (groups and attributes in
# the kit's alphabetical order inside a cell, 10-decimal numbers).

namespace eval uscurve::char::lib {}

proc uscurve::char::lib::A {name value} { return [list attr $name $value] }
proc uscurve::char::lib::Q {name value} { return [list attr $name "\"$value\""] }
proc uscurve::char::lib::C {name args} { return [list complex $name $args] }
proc uscurve::char::lib::G {type arg children} {
    set a [expr {$arg eq "" ? {} : [list "\"$arg\""]}]
    return [list group $type $a $children]
}
proc uscurve::char::lib::N {x} { return [uscurve::fmt $x] }
proc uscurve::char::lib::Row {nums} { return "\"[join [lmap x $nums {uscurve::fmt $x}] {, }]\"" }
# CCS vectors: times and currents with five significant digits, far finer than the
# vectors' own voltage rule (ccs.tcl) and half the size of the tables' fixed format; the
# times take more digits where five would not keep every interval between two of them
# open. The reference_time with seven, the vector's index_1 and index_2 with ten: the
# same numbers as the tables' index points.
proc uscurve::char::lib::RowG {nums {digits 5}} { return "\"[join [lmap x $nums {Gnum $x $digits}] {, }]\"" }
# x to `digits` significant digits, as %g but without an exponent where plain digits are
# as short (at 0.40 V the times run to 1e5 ns: 249090, not 2.4909e+05).
proc uscurve::char::lib::Gnum {x digits} {
    if {$x != 0 && abs($x) >= 1.0 && abs($x) < 1e9} {
        set e [expr {int(floor(log10(abs($x))))}]
        if {$e >= $digits - 1} { return [format %.0f [format %.${digits}g $x]] }
    }
    return [format %.${digits}g $x]
}
proc uscurve::char::lib::time_digits {times} {
    for {set d 5} {$d < 12} {incr d} {
        set f [lmap x $times {Gnum $x $d}]
        set ok 1
        for {set k 1} {$k < [llength $f]} {incr k} {
            if {[lindex $f $k] <= [lindex $f $k-1]} { set ok 0; break }
        }
        if {$ok} { return $d }
    }
    return 17
}

# Sort a group's children by name, as the kit does inside cells and pins.
proc uscurve::char::lib::sorted {children} {
    return [lsort -index 1 $children]
}

# The CCS grid of a result (the base grid; the NLDM grid for results made before it).
proc uscurve::char::lib::ccs_grid {res} {
    if {[dict exists $res ccs_index_1]} { return [list [dict get $res ccs_index_1] [dict get $res ccs_index_2]] }
    return [list [dict get $res index_1] [dict get $res index_2]]
}

# Table values [slew][load] of one quantity for one arc (its id, arcs.tcl) and edge, in
# library units, on the NLDM grid or on the given sub-grid {index_1 index_2} (library
# units).
proc uscurve::char::lib::table_of {res arc edge_key edge qty scale {grid {}}} {
    if {[llength $grid]} {
        lassign $grid i1 i2
    } else {
        set i1 [dict get $res index_1]
        set i2 [dict get $res index_2]
    }
    set sc [dict get [uscurve::char::header] scale]
    set m {}
    foreach p [dict get $res points] {
        if {[dict get $p arc] ne $arc || [dict get $p $edge_key] ne $edge} continue
        if {[llength $grid] && !([uscurve::char::on_index $i1 [expr {[dict get $p slew] / [dict get $sc time]}]]
                                 && [uscurve::char::on_index $i2 [expr {[dict get $p load] / [dict get $sc capacitance]}]])} continue
        lappend m [expr {[dict get $p $qty] / $scale}]
    }
    if {[llength $m] != [llength $i1] * [llength $i2]} {
        uscurve::fail "[dict get $res cell] arc $arc $edge_key=$edge: [llength $m] points for a [llength $i1]x[llength $i2] grid"
    }
    set rows {}
    for {set r 0} {$r < [llength $i1]} {incr r} {
        lappend rows [lrange $m [expr {$r * [llength $i2]}] [expr {($r + 1) * [llength $i2] - 1}]]
    }
    return $rows
}

proc uscurve::char::lib::table {type template i1 i2 rows} {
    set ch [list [C index_1 [Row $i1]]]
    if {[llength $i2]} { lappend ch [C index_2 [Row $i2]] }
    lappend ch [list complex values [lmap r $rows {Row $r}]]
    return [G $type $template $ch]
}

proc uscurve::char::lib::template_name {i1 i2} {
    return "del_1_[llength $i1]_[llength $i2]"
}

# CCS output current group for one arc (its id) and output edge.
proc uscurve::char::lib::output_current {res arc edge sc} {
    set vecs {}
    foreach p [dict get $res points] {
        if {[dict get $p arc] ne $arc || [dict get $p out_edge] ne $edge || ![dict exists $p ccs]} continue
        set v [dict get $p ccs]
        set times [lmap t [dict get $v times] {expr {$t / [dict get $sc time]}}]
        set ch [list \
            [A reference_time [Gnum [expr {[dict get $v reference_time] / [dict get $sc time]}] 7]] \
            [C index_1 [RowG [list [expr {[dict get $p slew] / [dict get $sc time]}]] 10]] \
            [C index_2 [RowG [list [expr {[dict get $p load] / [dict get $sc capacitance]}]] 10]] \
            [C index_3 [RowG $times [time_digits $times]]] \
            [C values [RowG [lmap i [dict get $v currents] {expr {$i / [dict get $sc current]}}]]]]
        lappend vecs [G vector ccs_template $ch]
    }
    return [G output_current_$edge "" $vecs]
}

# The library tree for a set of results (dict cell -> result) at one corner.
proc uscurve::char::lib::build {results corner libname} {
    set h [uscurve::char::header]
    set sc [dict get $h scale]
    set c [uscurve::corner $corner]
    set vdd [dict get $c voltage]
    set kit [uscurve::kit::get]
    set top {}
    lappend top [C technology {"cmos"}]
    if {[dict get $c extrapolated]} {
        # a corner outside the models' temperature range (spec temperature_range_c)
        lassign [uscurve::spec temperature_range_c] tlo thi
        lappend top [Q comment "model extrapolation: [uscurve::kit::temp_text [dict get $c temperature]] C is outside the device models' range $tlo to $thi C"]
    }
    lappend top [Q delay_model table_lookup]
    foreach u {time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit} {
        lappend top [Q $u [string trim [dict get $h units $u] {"}]]
    }
    lassign [dict get $h units capacitive_load_unit] cv cu
    lappend top [C capacitive_load_unit [N $cv] "\"$cu\""]
    lappend top [A revision 1.0000000000]
    lappend top [Q default_operating_conditions $corner]
    lappend top [G operating_conditions $corner [list \
        [A voltage [N $vdd]] [A process 1.0000000000] [A temperature [N [dict get $c temperature]]] \
        [Q tree_type balanced_tree]]]
    # templates: one delay template per grid size, receiver and CCS templates
    set sizes {}
    dict for {cell res} $results {
        foreach {g1 g2} [list [dict get $res index_1] [dict get $res index_2] {*}[ccs_grid $res]] {
            dict set sizes [template_name $g1 $g2] [list [llength $g1] [llength $g2]]
        }
    }
    dict for {tn sz} $sizes {
        lassign $sz n1 n2
        set p1 {}; set p2 {}
        for {set k 1} {$k <= $n1} {incr k} { lappend p1 $k }
        for {set k 1} {$k <= $n2} {incr k} { lappend p2 $k }
        lappend top [G lu_table_template $tn [list \
            [Q variable_1 input_net_transition] [Q variable_2 total_output_net_capacitance] \
            [C index_1 "\"[join $p1 {, }]\""] [C index_2 "\"[join $p2 {, }]\""]]]
        lappend top [G lu_table_template rc_1_$n1 [list \
            [Q variable_1 input_net_transition] [C index_1 "\"[join $p1 {, }]\""]]]
    }
    lappend top [G output_current_template ccs_template [list \
        [Q variable_1 input_net_transition] [Q variable_2 total_output_net_capacitance] [Q variable_3 time]]]
    # supplies: every pg pin's voltage, plus VDD/VSS (OpenSTA's ccs_ceff needs VDD)
    set vm {}
    dict for {pg d} [dict get $kit supply_pins] {
        dict set vm $pg [expr {[dict get $d rail] eq "power" ? $vdd : 0.0}]
    }
    dict set vm VDD $vdd
    dict set vm VSS 0.0
    foreach name [lsort [dict keys $vm]] {
        lappend top [C voltage_map "\"$name\"" [N [dict get $vm $name]]]
    }
    dict for {attr pct} [dict get $h pct] { lappend top [A $attr [N $pct]] }
    lappend top [A slew_derate_from_library [N [dict get $h derate]]]
    lappend top [A nom_process 1.0000000000]
    lappend top [A nom_temperature [N [dict get $c temperature]]]
    lappend top [A nom_voltage [N $vdd]]
    dict for {cell res} $results {
        lappend top [cell_group $res $sc $kit]
    }
    return [list group library [list "\"$libname\""] $top]
}

proc uscurve::char::lib::cell_group {res sc kit} {
    set cell [dict get $res cell]
    set info [dict get $res info]
    set i1 [dict get $res index_1]
    set i2 [dict get $res index_2]
    set tn [template_name $i1 $i2]
    set cgrid [ccs_grid $res]
    lassign $cgrid c1 c2
    set ctn [template_name $c1 $c2]
    set pwr [dict get $kit primary_power]
    set gnd [dict get $kit primary_ground]
    set ch {}
    lappend ch [A area [N [uscurve::extract::area $cell]]]
    dict for {pg d} [dict get $kit supply_pins] {
        set g [list [Q pg_type [dict get $d pg_type]]]
        if {[dict exists $d physical_connection]} { lappend g [Q physical_connection [dict get $d physical_connection]] }
        if {[dict exists $d related_bias_pin]} { lappend g [Q related_bias_pin [dict get $d related_bias_pin]] }
        lappend g [Q voltage_name $pg]
        lappend ch [G pg_pin $pg [sorted $g]]
    }
    set maxtr [tcl::mathfunc::max {*}$i1]
    set maxc [tcl::mathfunc::max {*}$i2]
    # input pins: capacitances are the largest over the pin's sensitising states (the
    # load a driver sees at worst)
    foreach pin [dict get $info inputs] {
        set g {}
        foreach e {rise fall} {
            set q [pin_charge $res $pin $e [lindex $c1 [expr {[llength $c1] / 2}]] [lindex $c2 0]]
            set cap($e) [expr {$q / [dict get $res vdd] / [dict get $sc capacitance]}]
        }
        lappend g [A capacitance [N [expr {($cap(rise) + $cap(fall)) / 2}]]]
        lappend g [Q direction input]
        lappend g [A fall_capacitance [N $cap(fall)]]
        lappend g [A max_transition [N $maxtr]]
        lappend g [Q related_ground_pin $gnd]
        lappend g [Q related_power_pin $pwr]
        lappend g [A rise_capacitance [N $cap(rise)]]
        # pin-level receiver capacitance: the timing tables' column at the smallest load,
        # the largest over the pin's states
        set ids [lmap a [dict get $info arcs] { if {[dict get $a pin] ne $pin} continue; dict get $a id }]
        set rg {}
        foreach k {1 2} {
            foreach e {fall rise} {
                set col {}
                foreach id $ids {
                    set rows [table_of $res $id in_edge $e rc$k [dict get $sc capacitance] $cgrid]
                    set c [lmap r $rows {lindex $r 0}]
                    set col [expr {[llength $col] ? [lmap x $col y $c {expr {max($x, $y)}}] : $c}]
                }
                lappend rg [table receiver_capacitance${k}_$e rc_1_[llength $c1] $c1 {} [list $col]]
            }
        }
        lappend g [G receiver_capacitance "" $rg]
        lappend ch [G pin $pin [sorted $g]]
    }
    # output pin
    set out [dict get $info output]
    set g {}
    lappend g [Q direction output]
    lappend g [A function [dict get $info function]]
    lappend g [A max_capacitance [N $maxc]]
    lappend g [A max_transition [N $maxtr]]
    lappend g [Q related_ground_pin $gnd]
    lappend g [Q related_power_pin $pwr]
    # every arc kind's Liberty writer (arcs.tcl), its items on the output pin or the cell
    set ctx [dict create sc $sc tn $tn ctn $ctn i1 $i1 i2 $i2 cgrid $cgrid]
    set cellitems {}
    foreach kind [uscurve::char::arcs::kinds] {
        set items [[uscurve::char::arcs::of $kind liberty] $res $ctx]
        switch -- [uscurve::char::arcs::of $kind place] {
            output { lappend g {*}$items }
            cell   { lappend cellitems {*}$items }
            default { uscurve::fail "arc kind $kind: place is output or cell" }
        }
    }
    lappend ch [G pin $out [sorted $g]]
    # the leakage_power groups first, as the kit writes them, then the rest in its order
    set first [lmap x $cellitems { expr {[lindex $x 0] eq "group" && [lindex $x 1] eq "leakage_power" ? $x : [continue]} }]
    set rest [lmap x $cellitems { expr {[lindex $x 0] eq "group" && [lindex $x 1] eq "leakage_power" ? [continue] : $x} }]
    return [G cell $cell [concat $first [sorted [concat $ch $rest]]]]
}

# The timing groups of a result (arc kind combinational): one per arc, with `when` and
# `sdf_cond` where the arc is one of several states of its pin, then one default group
# per (related_pin, sense) of such a pin (default_points: the default rule).
proc uscurve::char::lib::timing_groups {res ctx} {
    dict with ctx {}
    set info [dict get $res info]
    lassign $cgrid c1 c2
    set groups {}
    set arcs [dict get $info arcs]
    set pts [dict get $res points]
    foreach d [dict get $info defaults] {
        set id "[dict get $d pin]|default|[dict get $d sense]"
        lappend arcs [dict create id $id pin [dict get $d pin] sense [dict get $d sense] when "" sdf_cond ""]
        lappend pts {*}[default_points $res $d $id]
    }
    set r [dict replace $res points $pts]
    foreach arc $arcs {
        set id [dict get $arc id]
        set t {}
        foreach e {rise fall} {
            lappend t [table cell_$e $tn $i1 $i2 [table_of $r $id out_edge $e delay [dict get $sc time]]]
            lappend t [table ${e}_transition $tn $i1 $i2 [table_of $r $id out_edge $e transition [dict get $sc time]]]
            lappend t [output_current $r $id $e $sc]
            foreach k {1 2} {
                lappend t [table receiver_capacitance${k}_$e $ctn $c1 $c2 \
                               [table_of $r $id in_edge $e rc$k [dict get $sc capacitance] $cgrid]]
            }
        }
        lappend t [Q related_pin [dict get $arc pin]]
        if {[dict get $arc sdf_cond] ne ""} { lappend t [Q sdf_cond [dict get $arc sdf_cond]] }
        lappend t [Q timing_sense [dict get $arc sense]]
        lappend t [Q timing_type combinational]
        if {[dict get $arc when] ne ""} { lappend t [Q when [dict get $arc when]] }
        lappend groups [G timing "" [sorted $t]]
    }
    return $groups
}

# The default rule: the points of a default group (d: pin sense ids, from arcs.tcl) --
# at each table point and output edge, the point of the state (of that sense) whose
# delay is the largest there, with all it measured (delay, transition, receiver
# capacitances, CCS vector), under the arc id `id`.
proc uscurve::char::lib::default_points {res d id} {
    set best {}
    foreach p [dict get $res points] {
        if {[dict get $p arc] ni [dict get $d ids]} continue
        set key [list [dict get $p out_edge] [dict get $p slew] [dict get $p load]]
        if {![dict exists $best $key] || [dict get $p delay] > [dict get $best $key delay]} {
            dict set best $key $p
        }
    }
    set out {}
    foreach p [dict values $best] {
        dict set p state [dict get $p arc]
        dict set p arc $id
        lappend out $p
    }
    return $out
}

# The leakage groups of a result (arc kind leakage): one `leakage_power` per input
# state, value the power drawn from the power rails (library leakage_power_unit), with
# its `when`, and `cell_leakage_power`, their mean (the kit's rule: its value is the mean
# of its states'). Six significant digits: at 0.40 V a state draws 1e-7 nW, which the
# tables' ten decimals would cut to one digit.
proc uscurve::char::lib::leakage_groups {res ctx} {
    set unit [uscurve::char::unit_scale [dict get [uscurve::char::header] units leakage_power_unit] w]
    set out {}
    set sum 0.0
    set n 0
    dict for {when d} [dict get $res leakage] {
        set v [expr {[dict get $d power] / $unit}]
        set sum [expr {$sum + $v}]
        incr n
        lappend out [G leakage_power "" [list [A value [Gnum $v 6]] [Q when $when]]]
    }
    if {!$n} { uscurve::fail "[dict get $res cell]: no leakage states in its result" }
    lappend out [A cell_leakage_power [Gnum [expr {$sum / $n}] 6]]
    return $out
}

# Input charge over the whole input ramp at the point (slew, load) in library units: the
# largest over the pin's states.
proc uscurve::char::lib::pin_charge {res pin edge slew load} {
    set sc [dict get [uscurve::char::header] scale]
    set q {}
    foreach p [dict get $res points] {
        if {[dict get $p pin] ne $pin || [dict get $p in_edge] ne $edge} continue
        if {[uscurve::char::on_index [list $slew] [expr {[dict get $p slew] / [dict get $sc time]}]]
            && [uscurve::char::on_index [list $load] [expr {[dict get $p load] / [dict get $sc capacitance]}]]} {
            set x [expr {abs([dict get $p qin])}]
            if {$q eq "" || $x > $q} { set q $x }
        }
    }
    if {$q ne ""} { return $q }
    uscurve::fail "[dict get $res cell]: no $edge point for pin $pin at transition $slew, load $load"
}

uscurve::define_cmd_args "uscurve::char::write_liberty" {-corner corner [-netlist extracted|schematic] [-cells cells] [-file path]}
proc uscurve::char::write_liberty {args} {
    uscurve::parse_key_args uscurve::char::write_liberty args keys {-corner -netlist -cells -file}
    if {![info exists keys(-corner)]} { uscurve::fail "write_liberty: -corner is required" }
    set corner $keys(-corner)
    set kind [expr {[info exists keys(-netlist)] ? $keys(-netlist) : "extracted"}]
    set all [library_cells]
    set cells [expr {[info exists keys(-cells)] ? [full_names $keys(-cells)] : $all}]
    set results {}
    foreach cell $cells {
        set r [load_result $cell $corner $kind]
        if {$r eq ""} { uscurve::fail "write_liberty: $cell has no $kind results at $corner (run characterize first)" }
        dict set results $cell $r
    }
    set libname [libname $corner $kind]
    # a cell set other than the library's (library_cells) is a library of its own name,
    # never the library's file
    if {$cells ne $all} {
        set lib [uscurve::spec library]
        append libname __[join [lmap c $cells {string map [list ${lib}__ {}] $c}] _]
    }
    set file [expr {[info exists keys(-file)] ? $keys(-file) : [file join [uscurve::build_dir lib] $libname.lib]}]
    set text [uscurve::liberty::write [lib::build $results $corner $libname]]
    # the density gate: every cell within spec bytes_per_timing_group, else nothing is
    # written (the file already there stays)
    set bound [uscurve::spec gates bytes_per_timing_group]
    dict for {cell d} [lib::density $text] {
        uscurve::report::record bytes_per_timing_group.$corner.[kind_tag $kind].$cell [dict merge $d [dict create \
            kind bytes_per_timing_group unit B \
            corner $corner cell $cell bound $bound measured [dict get $d per_timing_group] \
            status [expr {[uscurve::report::at_most [dict get $d per_timing_group] $bound] ? "pass" : "fail"}] \
            command "uscurve::char::write_liberty -corner $corner -netlist $kind"]]
        if {![uscurve::report::at_most [dict get $d per_timing_group] $bound]} {
            uscurve::fail "write_liberty: $cell holds [format %.0f [dict get $d per_timing_group]] bytes per timing group, over spec gates bytes_per_timing_group $bound: $file not written"
        }
    }
    uscurve::write_file $file $text
    return $file
}

# Bytes per timing group of every cell of a Liberty text: the bytes of the cell group
# (from its `cell (` line to the next cell's) over its timing groups.
#   {CELL {bytes B timing_groups N per_timing_group B/N} ...}
proc uscurve::char::lib::density {text} {
    set starts [regexp -all -indices -line -inline {^\s*(?:cell|scaled_cell)\s*\(\s*"?([^")]+)"?} $text]
    set out {}
    set n [llength $starts]
    for {set k 0} {$k < $n} {incr k 2} {
        set a [lindex $starts $k 0]
        set z [expr {$k + 2 < $n ? [lindex $starts $k+2 0] : [string length $text]}]
        lassign [lindex $starts $k+1] na nb
        set body [string range $text $a [expr {$z - 1}]]
        set bytes [string length [encoding convertto utf-8 $body]]
        set ntg [regexp -all -line {^\s*timing\s*\(\s*\)} $body]
        dict set out [string range $text $na $nb] [dict create bytes $bytes timing_groups $ntg \
            per_timing_group [expr {$ntg ? double($bytes) / $ntg : double($bytes)}]]
    }
    return $out
}

proc uscurve::char::libname {corner kind} {
    set n "uscurve_[uscurve::spec library]__$corner"
    if {$kind ne "extracted"} { append n _[kind_tag $kind] }
    return $n
}
