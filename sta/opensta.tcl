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
    {-liberty file -cell cell -points {{slew load} ...} [-min_liberty file] [-analysis max|min] [-tag tag]}

proc uscurve::sta::dcalc {args} {
    uscurve::parse_key_args uscurve::sta::dcalc args keys {-liberty -cell -points -min_liberty -analysis -tag}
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
    set tag [expr {[info exists keys(-tag)] ? $keys(-tag) : [file rootname [file tail $lib]]}]
    set dir [uscurve::build_dir sta $tag $cell]
    uscurve::write_file [file join $dir top.v] [verilog $cell $inputs $output]
    set s "# uscurve::sta::dcalc: $cell on [file tail $lib]\n"
    if {[info exists keys(-min_liberty)]} {
        append s [list read_liberty -max [file normalize $lib]] \n
        append s [list read_liberty -min [file normalize $keys(-min_liberty)]] \n
    } else {
        append s [list read_liberty [file normalize $lib]] \n
    }
    append s "read_verilog top.v\nlink_design top\n"
    # loads and slews below are in ns and pF whatever the library says
    append s "set_cmd_units -time ns -capacitance pF\nputs \"@@ units\"\nreport_units\n"
    set k 0
    foreach pt $keys(-points) {
        lassign $pt slew load
        append s [list set_input_transition $slew [list get_ports $inputs]] \n
        append s [list set_load $load [list get_nets $output]] \n
        foreach p $inputs {
            append s [list puts "@@ point $k pin $p"] \n
            append s "report_dcalc -from u1/$p -to u1/$output -$analysis -digits 10\n"
        }
        incr k
    }
    append s "puts \"@@ end\"\n"
    uscurve::write_file [file join $dir run.tcl] $s
    set what "OpenSTA run [file join $dir run.tcl] (Liberty $lib, cell $cell)"
    set code [catch {exec -ignorestderr sh -c {cd "$1" && exec "$2" -no_init -no_splash -exit run.tcl 2>&1} \
                         sh $dir [sta_exe]} out]
    uscurve::write_file [file join $dir sta.log] $out
    if {$code} { uscurve::fail "$what failed: [string range $out end-600 end]" }
    return [parse_dcalc $out $what [llength $keys(-points)] $inputs]
}

# The sta log into a list per point of dict pin -> in_edge -> {out_edge delay slew} (SI).
proc uscurve::sta::parse_dcalc {text what npoints inputs} {
    set res {}
    set k ""; set pin ""; set ein ""; set units ""
    set seen_end 0
    set edge {^ rise v fall}
    foreach line [split $text \n] {
        if {[regexp {^(Error|ERROR)\b} $line]} { uscurve::fail "$what: $line" }
        if {[regexp {^@@ units} $line]} { set units "" ; set k "" ; continue }
        if {[regexp {^\s*(time|capacitance)\s+(\S+)} $line -> q u] && $k eq ""} {
            dict set units $q $u
            continue
        }
        if {[regexp {^@@ point (\d+) pin (\S+)} $line -> k pin]} { set ein ""; continue }
        if {$line eq "@@ end"} { set seen_end 1; continue }
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> fp fe tp te]} {
            set ein [dict get $edge $fe]
            dict set res $k $pin $ein out_edge [dict get $edge $te]
            continue
        }
        if {$ein eq ""} continue
        if {[regexp {^Delay = (\S+)} $line -> v]} {
            dict set res $k $pin $ein delay [expr {$v * 1e-9}]
        } elseif {[regexp {^Slew = (\S+)} $line -> v]} {
            dict set res $k $pin $ein slew [expr {$v * 1e-9}]
        }
    }
    if {!$seen_end} { uscurve::fail "$what did not reach its end (@@ end)" }
    if {[dict get $units time] ne "1ns" || [dict get $units capacitance] ne "1pF"} {
        uscurve::fail "$what: command units are $units, not 1ns and 1pF"
    }
    set out {}
    for {set k 0} {$k < $npoints} {incr k} {
        foreach p $inputs {
            foreach e {rise fall} {
                foreach q {out_edge delay slew} {
                    if {![dict exists $res $k $p $e $q]} {
                        uscurve::fail "$what: point $k pin $p input $e has no $q in the report_dcalc output"
                    }
                    set v [dict get $res $k $p $e $q]
                    if {$q ne "out_edge" && ![string is double -strict $v]} {
                        uscurve::fail "$what: point $k pin $p input $e: $q '$v' is not a number"
                    }
                }
            }
        }
        lappend out [dict get $res $k]
    }
    return $out
}
