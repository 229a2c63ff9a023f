# uscurve::sta OpenSTA runs: one fresh `sta` process per Liberty and cell, so that a
# planted copy of a library never shares a process with the library it copies.
#
#   uscurve::sta::verilog CELL INPUTS OUTPUT     module top with the one instance u1
#   uscurve::sta::dcalc -liberty F -cell C -points {{slew load} ...}
#       ?-min_liberty F2? ?-analysis max|min? ?-tag T?
#   uscurve::sta::parse_dcalc TEXT WHAT           the `@@ point` / report_dcalc stream

namespace eval uscurve::sta {}

proc uscurve::sta::verilog {cell inputs output} {
    set ports [concat $inputs [list $output]]
    set t "// uscurve: one instance of $cell\nmodule top ([join $ports {, }]);\n"
    foreach p $inputs { append t "  input $p;\n" }
    append t "  output $output;\n"
    set conn [lmap p $ports { format ".%s(%s)" $p $p }]
    append t "  $cell u1 ([join $conn {, }]);\nendmodule\n"
    return $t
}

# Pins of a cell as our Liberty has them: {inputs output}.
proc uscurve::sta::cell_pins {lib cell} {
    set c [uscurve::liberty::cell $lib $cell]
    set inputs {}; set output ""
    foreach p [uscurve::liberty::children $c pin] {
        switch -- [uscurve::liberty::value $p direction] {
            input  { lappend inputs [uscurve::liberty::name $p] }
            output { set output [uscurve::liberty::name $p] }
        }
    }
    if {$output eq ""} { uscurve::fail "cell $cell has no output pin in library [uscurve::liberty::name $lib]" }
    return [list $inputs $output]
}

proc uscurve::sta::sta_exe {} {
    set exe [auto_execok sta]
    if {$exe eq ""} { uscurve::fail "OpenSTA (sta) is not on PATH" }
    return $exe
}

uscurve::define_cmd_args "uscurve::sta::dcalc" \
    {-liberty file -cell cell -points {{slew load} ...} [-arcs arcs] [-min_liberty file] [-analysis max|min] [-tag tag]}

# OpenSTA's delay and slew of every arc at every point, as a timing engineer gets them:
# one instance of the cell per arc (uscurve::char::cell_info arcs, and the default
# groups' {id pin sense default 1}), the arc's side inputs tied by set_case_analysis
# and their own arcs disabled (a default arc: side arcs disabled, no case analysis, so
# OpenSTA takes the worst of the pin's groups), each point's input transition and load
# set on the ports. The delay is read with the path API from the input edge to the
# output edge the arc's sense gives (report_dcalc lists every group whatever the case
# analysis); where that edge is not reached the other one is read and named, so a
# wrong sense or state is a value on the wrong edge. The slew of a conditional arc is
# its own group's (report_dcalc: the group whose delay for that edge pair is the one
# the path took), since OpenSTA 3.1 merges at the output pin the slews of every group
# of the pin pair whatever the case analysis (measured on xnor2_1 A, B tied to 1, input
# 1.3 ns: the pin slew is the `when : "!B"` group's 0.202 ns, the state's own is
# 0.051 ns); a default arc's slew is that pin slew. Slews and loads in library units
# (ns, pF); the answer in SI: per point a dict ARC_ID -> IN_EDGE -> {out_edge E delay S
# slew S}.
proc uscurve::sta::dcalc {args} {
    uscurve::parse_key_args uscurve::sta::dcalc args keys {-liberty -cell -points -arcs -min_liberty -analysis -tag}
    foreach k {-liberty -cell -points} {
        if {![info exists keys($k)]} {
            uscurve::fail "uscurve::sta::dcalc: $k is required\nusage: [uscurve::usage uscurve::sta::dcalc]"
        }
    }
    set lib $keys(-liberty)
    set cell $keys(-cell)
    set analysis [expr {[info exists keys(-analysis)] ? $keys(-analysis) : "max"}]
    if {$analysis ni {max min}} { uscurve::fail "uscurve::sta::dcalc: -analysis is max or min, not '$analysis'" }
    if {![file readable $lib]} { uscurve::fail "uscurve::sta::dcalc: Liberty $lib not found" }
    lassign [cell_pins [uscurve::liberty::parse_file $lib] $cell] inputs output
    set arcs [expr {[info exists keys(-arcs)] ? $keys(-arcs) : [dcalc_arcs $cell]}]
    set tag [expr {[info exists keys(-tag)] ? $keys(-tag) : [file rootname [file tail $lib]]}]
    set dir [uscurve::build_dir sta $tag $cell]
    # the netlist: instance u<k> per arc, ports p<k>_<PIN> and o<k>
    set ports {}; set decl ""; set inst ""; set sdc ""; set plan {}
    set k 0
    foreach arc $arcs {
        set conns {}
        foreach p $inputs {
            lappend ports p${k}_$p
            append decl "  input p${k}_$p;\n"
            lappend conns ".$p\(p${k}_$p)"
            if {$p eq [dict get $arc pin]} continue
            append sdc "set_disable_timing -from $p -to $output \[get_cells u$k\]\n"
            if {[dict exists $arc default] && [dict get $arc default]} {
                # no case analysis: every group of the pin is live
            } elseif {[dict exists $arc side $p]} {
                append sdc "set_case_analysis [dict get $arc side $p] \[get_ports p${k}_$p\]\n"
            } else {
                uscurve::fail "uscurve::sta::dcalc: arc [dict get $arc id] of $cell leaves input $p open"
            }
        }
        lappend ports o$k
        append decl "  output o$k;\n"
        lappend conns ".$output\(o$k)"
        append inst "  $cell u$k ([join $conns {, }]);\n"
        lappend plan [list $k [dict get $arc pin] [dict get $arc sense] [expr {[dict exists $arc default] ? -1 : [dict get $arc pos]}]]
        incr k
    }
    uscurve::write_file [file join $dir top.v] "// uscurve: one instance of $cell per arc\nmodule top ([join $ports {, }]);\n$decl$inst\endmodule\n"
    set s "# uscurve::sta::dcalc: $cell on [file tail $lib]\n"
    if {[info exists keys(-min_liberty)]} {
        append s [list read_liberty -max [file normalize $lib]] \n
        append s [list read_liberty -min [file normalize $keys(-min_liberty)]] \n
    } else {
        append s [list read_liberty [file normalize $lib]] \n
    }
    append s "read_verilog top.v\nlink_design top\n"
    # loads and slews below are in ns and pF whatever the library says
    append s "set_cmd_units -time ns -capacitance pF\nputs \"@@ units\"\nreport_units\n$sdc"
    append s "proc uscurve_arc {k pt pin sense pos} {\n"
    append s "    foreach ein {rise fall} {\n"
    append s "        set want \[expr {(\$sense eq \"positive_unate\") == (\$ein eq \"rise\") ? \"rise\" : \"fall\"}\]\n"
    append s "        set other \[expr {\$want eq \"rise\" ? \"fall\" : \"rise\"}\]\n"
    append s "        foreach eout \[list \$want \$other\] {\n"
    append s "            set pe \[find_timing_paths -\${ein}_from \[get_ports p\${k}_\$pin\] -\${eout}_to \[get_ports o\$k\] -unconstrained -path_delay $analysis\]\n"
    append s "            if {\[llength \$pe\]} {\n"
    append s "                puts \"@@ r \$pt \$k \$ein \$eout \[\[lindex \$pe 0\] data_arrival_time\] \[get_property \[get_ports o\$k\] slew_${analysis}_\$eout\]\"\n"
    append s "                break\n"
    append s "            }\n"
    append s "        }\n"
    append s "    }\n"
    append s "    if {\$pos >= 0} {\n"
    append s "        puts \"@@ dcalc \$pt \$k\"\n"
    append s "        report_dcalc -from u\$k/\$pin -to u\$k/$output -$analysis -digits 10\n"
    append s "    }\n"
    append s "}\n"
    set n 0
    foreach pt $keys(-points) {
        lassign $pt slew load
        append s "set_input_transition $slew \[all_inputs\]\nset_load $load \[all_outputs\]\n"
        foreach pl $plan {
            lassign $pl k pin sense pos
            append s [list uscurve_arc $k $n $pin $sense $pos] \n
        }
        incr n
    }
    append s "puts \"@@ end\"\n"
    uscurve::write_file [file join $dir run.tcl] $s
    set what "OpenSTA run [file join $dir run.tcl] (Liberty $lib, cell $cell)"
    set code [catch {exec -ignorestderr sh -c {cd "$1" && exec "$2" -no_init -no_splash -exit run.tcl 2>&1} \
                         sh $dir [sta_exe]} out]
    uscurve::write_file [file join $dir sta.log] $out
    if {$code} { uscurve::fail "$what failed: [string range $out end-600 end]" }
    return [parse_dcalc $out $what [llength $keys(-points)] [lmap a $arcs {dict get $a id}]]
}

# The arcs dcalc times by default: every arc of the cell and every default group.
proc uscurve::sta::dcalc_arcs {cell} {
    set info [uscurve::char::cell_info $cell]
    set arcs {}
    foreach a [dict get $info arcs] {
        dict set a pos 0
        lappend arcs $a
    }
    foreach d [dict get $info defaults] {
        lappend arcs [dict create id "[dict get $d pin]|default|[dict get $d sense]" pin [dict get $d pin] \
                          sense [dict get $d sense] default 1 ids [dict get $d ids]]
    }
    return $arcs
}

# The sta log into a list per point of dict arc_id -> in_edge -> {out_edge delay slew} (SI).
proc uscurve::sta::parse_dcalc {text what npoints ids} {
    set res {}
    set units ""
    set inunits 0
    set seen_end 0
    set own {}
    set dc ""
    foreach line [split $text \n] {
        if {[regexp {^(Error|ERROR)\b} $line]} { uscurve::fail "$what: $line" }
        if {[regexp {^@@ units} $line]} { set inunits 1; continue }
        if {$inunits && [regexp {^\s*(time|capacitance)\s+(\S+)} $line -> q u]} {
            dict set units $q $u
            continue
        }
        if {$line eq "@@ end"} { set seen_end 1; set dc ""; continue }
        # report_dcalc of a conditional arc: every group's edge, delay and slew; the
        # arc's own group is the one whose delay is the one the path took
        if {[regexp {^@@ dcalc (\d+) (\d+)$} $line -> dpt dk]} { set dc [list $dpt $dk]; continue }
        if {$dc ne "" && [regexp {^\S+ ([\^v]) -> \S+ ([\^v])$} $line -> fe te]} {
            set dedge [list [dict get {^ rise v fall} $fe] [dict get {^ rise v fall} $te]]
            continue
        }
        if {$dc ne "" && [regexp {^Delay = (\S+)} $line -> v]} { set ddel $v; continue }
        if {$dc ne "" && [regexp {^Slew = (\S+)} $line -> v]} {
            dict lappend own $dc [list {*}$dedge [expr {$ddel * 1e-9}] [expr {$v * 1e-9}]]
            continue
        }
        if {[regexp {^@@ r (\d+) (\d+) (rise|fall) (rise|fall) (\S+) (\S+)$} $line -> pt k ein eout d sl]} {
            set inunits 0
            set dc ""
            foreach {q v} [list delay $d slew $sl] {
                if {![string is double -strict $v]} { uscurve::fail "$what: point $pt arc [lindex $ids $k] input $ein: $q '$v' is not a number" }
            }
            dict set res $pt [lindex $ids $k] $ein [dict create out_edge $eout delay $d slew [expr {$sl * 1e-9}] k $k]
        }
    }
    if {!$seen_end} { uscurve::fail "$what did not reach its end (@@ end)" }
    if {![dict exists $units time] || [dict get $units time] ne "1ns" || [dict get $units capacitance] ne "1pF"} {
        uscurve::fail "$what: command units are $units, not 1ns and 1pF"
    }
    set out {}
    for {set k 0} {$k < $npoints} {incr k} {
        foreach id $ids {
            foreach e {rise fall} {
                if {![dict exists $res $k $id $e]} {
                    # OpenSTA times no arc from this input edge (every group of the pin
                    # disabled in this state): no finite delay or slew
                    dict set res $k $id $e [dict create out_edge none delay Inf slew Inf]
                    continue
                }
                set d [dict get $res $k $id $e]
                set key [list $k [dict get $d k]]
                if {[dict exists $own $key]} {
                    set sl ""
                    foreach g [dict get $own $key] {
                        lassign $g ge go gd gs
                        if {$ge eq $e && $go eq [dict get $d out_edge]
                            && abs($gd - [dict get $d delay]) <= 1e-6 * abs([dict get $d delay]) + 1e-16} { set sl $gs; break }
                    }
                    if {$sl eq ""} {
                        uscurve::fail "$what: point $k arc $id: no group in report_dcalc has the $e -> [dict get $d out_edge] delay [dict get $d delay] the path took"
                    }
                    dict set res $k $id $e slew $sl
                }
            }
        }
        lappend out [dict get $res $k]
    }
    return $out
}
