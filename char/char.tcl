# uscurve::char -- NLDM and CCS characterisation with ngspice, and the Liberty it makes.
#
#   uscurve::char::characterize -cells {inv_2 ...} -corner tt_025C_1v80 ?-netlist extracted|schematic?
#       one ngspice session per cell and supply (spice/templates/char_tran.sp); every arc,
#       input edge, input transition (index_1) and load (index_2) is a transient in it.
#       Returns and saves (build/char/<corner>/<kind>/<cell>.tcl) a dict per cell.
#   uscurve::char::write_liberty -corner C ?-netlist kind? ?-cells {...}? ?-file path?
#       assembles the Liberty (header from the shipped tt file, pg_pins, pins, timing
#       groups with NLDM tables, CCS vectors and receiver capacitances) and writes it,
#       atomically, when every cell is within spec gates bytes_per_timing_group.
#   uscurve::char::grid CELL CORNER      {index_1 index_2} in library units (ns, pF)
#   uscurve::char::header                thresholds, derate and units of the shipped header
#
# Grid rule. At a corner with a shipped Liberty the index points are those of the cell's
# tables in that corner's own shipped file (indices only; no value is read), with index_1 refined where fall delay
# bends with input transition at small loads: the geometric midpoint of each interval from
# index_1[3] on, and then again of the top two shipped intervals (measured without them:
# up to 22 %, then 8 % interpolation error at their midpoints; 12 points in all), and
# index_2 refined between index_2[1] and index_2[4], where fall delay at large input
# transitions bends with load (8 % at those midpoints without them; 10 points in all).
# At a corner without one (every supply but 1.80 V, every temperature but 25 C at tt, and
# any other corner by name) the loads are the cell's index_2 of the header's file
# (tt_025C_1v80: the same physical loads), and the input transitions are its index_1
# scaled by r = (rise + fall output transition of the first spine cell at the corner,
# on the kit's schematic netlist) / (the same at tt_025C_1v80), both measured by ngspice
# with a 1 ps input ramp into the load index_2[3]; there the geometric midpoint of every interval of both indices is inserted
# (13 x 13: without them, 5-10 % interpolation error along the diagonal where output
# transition meets input transition). New values keep 4 digits.
#
# Input ramps are linear from 0 to 100 % over transition * derate / (upper - lower)
# slew thresholds, so the lower->upper time equals the table's input transition.
# Capacitance rule: rise/fall_capacitance is the input charge over the whole input ramp
# divided by the supply, at the CCS grid's middle index_1 point and the smallest load;
# capacitance is their mean. The receiver_capacitance1/2 tables of the timing groups are
# on the CCS grid (ccs_grid: the base grid), as the vectors are; the pin-level ones are
# their column at the smallest load.

package require uscurve::core
package require uscurve::kit
package require uscurve::spice
package require uscurve::liberty
package require uscurve::report
package require uscurve::extract
package provide uscurve::char 0.1

namespace eval uscurve::char {
    variable header_cache {}
    variable kitinfo
    array set kitinfo {}
    variable kitlib {}
    variable corner_libs
    array set corner_libs {}
    # settling control: output must end within this fraction of the supply of its rail
    variable settle_tol 0.01
    variable max_retries 6
    variable samples_per_run 2000
    # 1: a CCS vector at every NLDM grid point (the density study only; the rule is the
    # CCS grid, ccs.tcl)
    variable ccs_everywhere 0
    variable c0 2e-15
    # the leakage states' operating points: junction gmin and current tolerance (A)
    variable leak_gmin 1e-21
    variable leak_abstol 1e-18
    # the state leakage's own DC session: each state's operating point at every gmin of
    # this ladder, ngspice's transient fallback off, and the smallest gmin whose operating
    # point converges taken (leakage_job)
    variable leak_ladder {1e-21 1e-20 1e-19 1e-18 1e-17 1e-16 1e-15}
    # ngspice's lines for an operating point of the ladder that does not converge
    variable leak_tolerate {operating point could not be simulated|op simulation\(s\) aborted|RHS "[^"]*" invalid|no such variable|Warning: singular matrix}
    # grid refinement (see the grid rule): each pass inserts the geometric midpoints of the
    # intervals from that index on
    variable refine_shipped_from {3 7}
    variable refine_shipped_loads {1 3}
    variable refine_scaled_from {0}
    variable refine_scaled_loads_from {0}
}
source [file join [file dirname [info script]] arcs.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] ccs.tcl]
source [file join [file dirname [info script]] libgen.tcl]

# The shipped Liberty the header comes from (spec header_from), parsed once.
proc uscurve::char::kit_liberty {} {
    variable kitlib
    if {$kitlib eq ""} {
        set k [uscurve::kit::get]
        set f [file join [uscurve::kit::pdk_root] [dict get $k name] [dict get $k liberty_dir] [uscurve::spec header_from]]
        set kitlib [uscurve::liberty::parse_file $f]
    }
    return $kitlib
}

proc uscurve::char::num {s} {
    return [string trim $s {" }]
}

# Thresholds (fractions), slew derate and units read from the shipped header.
proc uscurve::char::header {} {
    variable header_cache
    if {$header_cache ne ""} { return $header_cache }
    set lib [kit_liberty]
    set h {}
    foreach {key attr} {
        input_rise input_threshold_pct_rise input_fall input_threshold_pct_fall
        output_rise output_threshold_pct_rise output_fall output_threshold_pct_fall
        slew_lower_rise slew_lower_threshold_pct_rise slew_lower_fall slew_lower_threshold_pct_fall
        slew_upper_rise slew_upper_threshold_pct_rise slew_upper_fall slew_upper_threshold_pct_fall
    } {
        dict set h th $key [expr {[num [uscurve::liberty::value $lib $attr]] / 100.0}]
        dict set h pct $attr [num [uscurve::liberty::value $lib $attr]]
    }
    dict set h derate [num [uscurve::liberty::value $lib slew_derate_from_library]]
    foreach u {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        dict set h units $u [uscurve::liberty::value $lib $u]
    }
    set clu [uscurve::liberty::find $lib capacitive_load_unit]
    dict set h units capacitive_load_unit [lmap a [lindex $clu 2] {uscurve::liberty::unquote $a}]
    dict set h scale time [unit_scale [dict get $h units time_unit] s]
    dict set h scale current [unit_scale [dict get $h units current_unit] A]
    dict set h scale voltage [unit_scale [dict get $h units voltage_unit] V]
    lassign [dict get $h units capacitive_load_unit] cv cu
    dict set h scale capacitance [expr {$cv * [unit_scale 1$cu F]}]
    set header_cache $h
    return $h
}

# "1ns" -> 1e-9 (SI per library unit)
proc uscurve::char::unit_scale {u base} {
    set u [string tolower [string trim $u {" }]]
    if {![regexp {^([0-9.eE+-]*)\s*([munpfk]?)(s|v|a|f|w|ohm)$} $u -> n p b]} {
        uscurve::fail "cannot read unit '$u'"
    }
    if {$n eq ""} { set n 1 }
    set m [dict get {"" 1 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $p]
    return [expr {$n * $m}]
}

# Boolean value of a Liberty function for an assignment dict pin -> 0/1.
proc uscurve::char::eval_function {func assign} {
    set e [string trim $func {" }]
    if {[regexp {[^A-Za-z0-9_!&|*+^()' ]} $e bad]} {
        uscurve::fail "function '$func': unsupported character '$bad'"
    }
    set e [regsub -all {([A-Za-z_][A-Za-z0-9_]*)'} $e {!\1}]
    set e [string map {& " && " * " && " | " || " + " || " ^ " ^ "} $e]
    set e [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $e {[dict get $assign &]}]
    return [expr [subst -nobackslashes -novariables $e] ? 1 : 0]
}

# Pins, directions, function, netlist port order of a cell (from the kit's header Liberty
# and spice view), its arcs (one per input pin and sensitising side-input state), the
# default groups and the leakage states (arcs.tcl, derive).
proc uscurve::char::cell_info {cell} {
    variable kitinfo
    if {[info exists kitinfo($cell)]} { return $kitinfo($cell) }
    set lib [kit_liberty]
    set c [uscurve::liberty::cell $lib $cell]
    foreach seq {ff latch ff_bank latch_bank statetable} {
        if {[uscurve::liberty::find $c $seq] ne ""} {
            uscurve::fail "cell $cell is sequential (it has a $seq group): only combinational cells are characterised so far"
        }
    }
    set inputs {}; set output ""; set func ""
    foreach p [uscurve::liberty::children $c pin] {
        set dir [uscurve::liberty::value $p direction]
        set name [uscurve::liberty::name $p]
        if {$dir eq "input"} { lappend inputs $name }
        if {$dir eq "output"} {
            if {$output ne ""} { uscurve::fail "cell $cell: more than one output pin" }
            set output $name
            set func [uscurve::liberty::attr $p function]
        }
    }
    if {$output eq "" || $func eq ""} { uscurve::fail "cell $cell: no output pin with a function" }
    set d [arcs::derive $cell $inputs $output $func uscurve::char::eval_function]
    set info [dict merge $d [dict create cell $cell inputs $inputs output $output function $func \
                  ports [subckt_ports [uscurve::kit::path spice] $cell]]]
    set kitinfo($cell) $info
    return $info
}

proc uscurve::char::subckt_ports {netlist cell} {
    set fh [open $netlist r]
    set text [read $fh]
    close $fh
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        uscurve::fail "no subckt $cell in $netlist"
    }
    return [string trim $ports]
}

# Index points of the cell's shipped tables (indices only), in library units: of the
# corner's own shipped Liberty, or without a corner (or at one that ships none) of the
# header's.
proc uscurve::char::shipped_grid {cell {corner ""}} {
    if {$corner ne "" && [dict get [uscurve::corner $corner] shipped] ne ""} {
        return [uscurve::liberty::cell_grid [corner_liberty $corner] $cell]
    }
    return [uscurve::liberty::cell_grid [kit_liberty] $cell]
}

# The corner's shipped Liberty, parsed once.
proc uscurve::char::corner_liberty {corner} {
    variable corner_libs
    set shipped [dict get [uscurve::corner $corner] shipped]
    if {$shipped eq [uscurve::spec header_from]} { return [kit_liberty] }
    if {![info exists corner_libs($shipped)]} {
        set corner_libs($shipped) [uscurve::liberty::parse_file [uscurve::kit::liberty $corner]]
    }
    return $corner_libs($shipped)
}

proc uscurve::char::sig4 {x} { return [format %.4g $x] }

# The base grid of a cell at a corner, before refinement: the shipped index points at a
# corner that ships a Liberty, else the loads and the input transitions scaled by the
# measured ratio. The CCS vectors are written on this grid (ccs.tcl's grid rule).
proc uscurve::char::base_grid {cell corner} {
    set shipped [dict get [uscurve::corner $corner] shipped]
    lassign [shipped_grid $cell $corner] i1 i2
    if {$shipped ne ""} { return [list $i1 $i2] }
    set r [grid_ratio $corner]
    return [list [lmap s $i1 {sig4 [expr {$s * $r}]}] $i2]
}

# The NLDM grid: the base grid refined (the grid rule above).
proc uscurve::char::grid {cell corner} {
    variable refine_shipped_from
    variable refine_scaled_from
    variable refine_scaled_loads_from
    variable refine_shipped_loads
    lassign [base_grid $cell $corner] i1 i2
    if {[dict get [uscurve::corner $corner] shipped] ne ""} {
        foreach from $refine_shipped_from { set i1 [refine $i1 $from] }
        set i2 [refine $i2 {*}$refine_shipped_loads]
        return [list $i1 $i2]
    }
    foreach from $refine_scaled_from { set i1 [refine $i1 $from] }
    foreach from $refine_scaled_loads_from { set i2 [refine $i2 $from] }
    return [list $i1 $i2]
}

# The CCS grid: the base grid (every point of it is a point of the NLDM grid).
proc uscurve::char::ccs_grid {cell corner} {
    return [base_grid $cell $corner]
}

# Insert the geometric midpoint (4 digits) of every interval from index `from` on, up to
# the interval starting at `to` (default: the last).
proc uscurve::char::refine {points from {to {}}} {
    if {$from < 0} { return $points }
    if {$to eq ""} { set to [expr {[llength $points] - 2}] }
    set out [lrange $points 0 $from]
    for {set k $from} {$k < [llength $points] - 1} {incr k} {
        set a [lindex $points $k]
        set b [lindex $points $k+1]
        if {$k <= $to} { lappend out [sig4 [expr {sqrt($a * $b)}]] }
        lappend out $b
    }
    return $out
}

# Reference corner: the one whose shipped Liberty is the header.
proc uscurve::char::ref_corner {} {
    dict for {name c} [uscurve::kit::corners] {
        if {[dict get $c shipped] eq [uscurve::spec header_from]} { return $name }
    }
    uscurve::fail "no corner in the spec ships [uscurve::spec header_from]"
}

# r = output transition sum at the corner / at the reference corner (first spine cell).
proc uscurve::char::grid_ratio {corner} {
    variable grid_ratios
    if {[info exists grid_ratios($corner)]} { return $grid_ratios($corner) }
    set cell [lindex [uscurve::spec cells spine] 0]
    set sum {}
    foreach cn [list $corner [ref_corner]] {
        lassign [shipped_grid $cell] i1 i2
        set pts {}
        set arc [lindex [dict get [cell_info $cell] arcs] 0]
        foreach e {rise fall} {
            lappend pts [dict create arc $arc in_edge $e slew 1e-12 load [expr {[lindex $i2 3] * [dict get [header] scale capacitance]}]]
        }
        set res [lindex [run_sessions [list [session $cell $cn schematic $pts -tag grid]]] 0]
        lappend sum [expr {[dict get [lindex $res 0] transition] + [dict get [lindex $res 1] transition]}]
    }
    set grid_ratios($corner) [expr {[lindex $sum 0] / [lindex $sum 1]}]
    return $grid_ratios($corner)
}

# A name for a netlist kind: extracted, schematic, or for a netlist file its root name
# and a short hash of its normalised path (so results of two files never meet).
proc uscurve::char::kind_tag {kind} {
    if {$kind in {extracted schematic}} { return $kind }
    set f [file normalize $kind]
    set base [regsub -all {[^A-Za-z0-9_.+-]} [file rootname [file tail $f]] _]
    return file_${base}_[string range [uscurve::spice::sha_text $f] 0 7]
}

proc uscurve::char::netlist {cell kind {corner ""}} {
    switch -- $kind {
        schematic { return [uscurve::kit::path spice] }
        extracted {
            # extracted at the corner's RC (nom without a corner)
            set rc [expr {$corner eq "" ? "nom" : [dict get [uscurve::corner $corner] rc]}]
            return [uscurve::extract::netlist_for $cell -rc $rc]
        }
        default {
            if {[file exists $kind]} { return [file normalize $kind] }
            uscurve::fail "netlist kind '$kind' is neither schematic, extracted nor a file"
        }
    }
}

proc uscurve::char::e {x} { return [format %.9e $x] }

# Prepare one session (deck, measurement job and bookkeeping). points: list of dicts
# {arc in_edge slew(s) load(F) ?ccs 0|1?}; ccs 1 asks for the point's CCS vector.
# The session's job runs ngspice and then, in the same worker slot, char/worker.tcl on its
# waveforms (binary rawfiles p<K>.raw); run_sessions returns the measured dict per point.
uscurve::define_cmd_args "uscurve::char::session" {cell corner kind points [-tag tag]}
proc uscurve::char::session {cell corner kind points args} {
    variable settle_tol
    uscurve::parse_key_args uscurve::char::session args keys {-tag}
    set tag [expr {[info exists keys(-tag)] ? $keys(-tag) : "char"}]
    set info [cell_info $cell]
    set h [header]
    set th [dict get $h th]
    set derate [dict get $h derate]
    set vdd [dict get [uscurve::corner $corner] voltage]
    set out [string tolower [dict get $info output]]
    set netlist [netlist $cell $kind $corner]
    set ports [subckt_ports $netlist $cell]
    if {$ports ne [dict get $info ports]} {
        uscurve::fail "netlist $netlist: $cell ports '$ports' differ from the kit's '[dict get $info ports]'"
    }
    set inputs {}
    foreach p [dict get $info inputs] {
        set n [string tolower $p]
        append inputs "Vin_$n ${n}_drv 0 pwl(0 0 1 0)\nVi_$n ${n}_drv $n 0\n"
    }
    # the lines of the kinds made once per session (the leakage states' operating points,
    # which give the truth table too), then every point by its arc kind's deck procedure
    # (arcs.tcl)
    set truth ""
    foreach ak [arcs::kinds per session] { append truth [[arcs::of $ak deck] $info $vdd] }
    append truth "option gmin=[dict get [uscurve::corner $corner] gmin] abstol=1e-12\n"
    set body ""
    set wpf [expr {1e4 * [ramp_guess $corner]}]
    append body "setplot const\nlet wpf = [e $wpf]\n"
    set meta {}
    set k 0
    foreach pt $points {
        set arc [dict get $pt arc]
        lassign [[arcs::of [dict get $arc kind] deck] $k $pt $out $vdd $th $derate] lines m
        append body $lines
        lappend meta $m
        incr k
    }
    set ports_line [string tolower $ports]
    set sup ""
    dict for {sp d} [dict get [uscurve::kit::get] supply_pins] {
        set n [string tolower $sp]
        append sup "V$n $n 0 [expr {[dict get $d rail] eq "power" ? $vdd : 0}]\n"
    }
    set deck [uscurve::spice::template char_tran [dict create \
        CELL $cell CORNER $corner NETLIST_KIND $kind SUPPLIES $sup \
        MODELS [uscurve::spice::models_lines $corner -netlist $netlist -cells [list $cell]] \
        NETLIST $netlist VDD $vdd INPUTS $inputs PORTS $ports_line OUTPUT $out \
        TRUTH $truth POINTS $body]]
    # the measurement job the worker reads, and the file it makes (named by the
    # measurement code and the job, so new code or a new job measures again)
    set mjob [dict create vdd $vdd th $th derate $derate settle_tol $settle_tol ccs [ccs::params] points $meta]
    set made measured-[string range [uscurve::spice::sha_text [code_hash]\n$mjob] 0 15].tcl
    set post [dict create cmd [list [tclsh_exe] [file join [uscurve::root] char worker.tcl] measure.job $made] \
                  files [list measure.job $mjob] creates $made]
    # ngspice's warning of a singular matrix in the session's own leakage operating points
    # at -40 C is no error of its transients (each checked for settling); the state
    # leakage and the truth table come from the leakage session (leakage_job)
    return [dict create job [uscurve::spice::job ${tag}_${cell}_${corner}_[kind_tag $kind] $deck \
                                 post $post npoints [llength $points] tolerate {Warning: singular matrix}] \
                info $info points $points vdd $vdd measured $made]
}

# Deck lines of one transient point k of a combinational arc: the input ramp of the arc's
# pin, its side inputs at their state, the load, then a transient whose window grows
# (x8, counted) until the output settles; the waveforms go to p<k>.raw. Returns
# {lines meta}, meta being what the worker needs to measure the point.
proc uscurve::char::deck_transient {k pt out vdd th derate} {
    variable settle_tol
    variable max_retries
    variable samples_per_run
    variable c0
    set arc [dict get $pt arc]
    set pin [dict get $arc pin]
    set ein [dict get $pt in_edge]
    set eout [out_edge $ein [dict get $arc sense]]
    set lo [dict get $th slew_lower_$ein]
    set hi [dict get $th slew_upper_$ein]
    set full [expr {[dict get $pt slew] * $derate / ($hi - $lo)}]
    set ts [expr {max($full * 0.1, 1e-12)}]
    set te [expr {$ts + $full}]
    lassign [expr {$ein eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    set vf [expr {$eout eq "rise" ? $vdd : 0}]
    set body "* point $k: [dict get $arc id] $ein, transition [e [dict get $pt slew]] s, load [e [dict get $pt load]] F\n"
    append body "alter @vin_[string tolower $pin]\[pwl\] = \[ 0 $v0 [e $ts] $v0 [e $te] $v1 \]\n"
    dict for {sp sv} [dict get $arc side] {
        set v [expr {$sv ? $vdd : 0}]
        append body "alter @vin_[string tolower $sp]\[pwl\] = \[ 0 $v 1 $v \]\n"
    }
    set c [dict get $pt load]
    append body "alter cl = [e $c]\n"
    # control vectors live in the const plot; each transient makes its own plot
    set last "{\$tp}.v($out)\[length({\$tp}.v($out))-1\]"
    append body "setplot const\n"
    append body "let tstop = [e $te] + 2 * wpf * [e [expr {$c + $c0}]]\n"
    append body "let tstep = tstop / $samples_per_run\n"
    append body "let tries = 0\n"
    append body "tran \$&tstep \$&tstop\nset tp = \$curplot\nsetplot const\n"
    append body "let vend = $last\n"
    append body "while (abs(vend - $vf) gt [e [expr {$settle_tol * $vdd}]]) and (tries lt $max_retries)\n"
    append body "  let tries = tries + 1\n  let tstop = tstop * 8\n  let tstep = tstop / $samples_per_run\n"
    append body "  destroy \$tp\n  tran \$&tstep \$&tstop\n  set tp = \$curplot\n  setplot const\n"
    append body "  let vend = $last\nend\n"
    append body "let wn = (tstop - [e $te]) / [e [expr {$c + $c0}]] / 4\n"
    append body "if wn gt wpf\n  let wpf = wn\nend\n"
    append body "setplot \$tp\n"
    append body "write p$k.raw v($pin) v($out) i(vo) i(vi_[string tolower $pin])\n"
    append body "destroy \$tp\n"
    append body "echo \"@@ point $k tries \$&tries\"\n"
    return [list $body [dict create kind combinational in_edge $ein out_edge $eout ts $ts te $te vf $vf \
                            ccs [expr {[dict exists $pt ccs] ? [dict get $pt ccs] : 1}]]]
}

# Deck lines of the leakage states: one DC operating point per input assignment, with
# ngspice's junction conductance gmin (1e-12 S by default, across every junction: 1.8 pA
# at 1.8 V, more than a cell's whole leakage) taken down to leak_gmin for these points;
# the session puts the corner's back for the transients. Each prints `@@ truth KEY VOUT` and the current of
# every supply source and input source (A, into the + node).
proc uscurve::char::deck_leakage {info vdd} {
    variable leak_gmin
    variable leak_abstol
    set t "option gmin=$leak_gmin abstol=$leak_abstol\n"
    foreach st [dict get $info leakage] {
        lassign [state_alters $st $vdd] key alters
        append t $alters [op_lines $info "@@ truth $key"]
    }
    return $t
}

# The alter lines that set a leakage state's inputs, and its key (the bits in input order).
proc uscurve::char::state_alters {st vdd} {
    set key ""
    set t ""
    dict for {p b} [dict get $st assign] {
        append key $b
        set v [expr {$b ? $vdd : 0}]
        append t "alter @vin_[string tolower $p]\[pwl\] = \[ 0 $v 1 $v \]\n"
    }
    return [list $key $t]
}

# An operating point and its record HEAD: the output's voltage, then the current of every
# supply source and input source (A, into the + node).
proc uscurve::char::op_lines {info head} {
    set out [string tolower [dict get $info output]]
    set t "op\nlet vout = v($out)\n"
    set echo "$head \$&vout"
    foreach s [dict keys [dict get [uscurve::kit::get] supply_pins]] {
        set n [string tolower $s]
        append t "let i_$n = i(v$n)\n"
        append echo " $s \$&i_$n"
    }
    foreach p [dict get $info inputs] {
        set n [string tolower $p]
        append t "let i_in_$n = i(vin_$n)\n"
        append echo " in:$p \$&i_in_$n"
    }
    append t "echo \"$echo\"\n"
    return $t
}

# State leakage, its own DC session per cell and corner. At -40 C a state's operating
# point at gmin 1e-21 may not converge (Newton, gmin and source stepping fail on internal
# nodes whose conductances are ~1e-19 S); ngspice then falls back to a 10 us transient
# whose end is no operating point (nor2_1 state A&!B at -40 C, 0.40 V: 1.6 pA flowing
# back into VPWR, where the converged states draw 0.08 fA from it). So the fallback is off (optran
# 1 1 1 0 0 0), every state runs at each gmin of leak_ladder, and the smallest gmin whose
# operating point converges is the state's; the next one up gives gmin's share of it,
# (P(10 g) - P(g)) / (9 P(g)), the residual named with the value.
proc uscurve::char::leakage_lines {info vdd} {
    variable leak_ladder
    variable leak_abstol
    set t "optran 1 1 1 0 0 0\n"
    foreach st [dict get $info leakage] {
        lassign [state_alters $st $vdd] key alters
        append t $alters
        foreach g $leak_ladder {
            append t "option gmin=$g abstol=$leak_abstol\n" [op_lines $info "@@ leak $key gmin $g"] "destroy \$curplot\n"
        }
    }
    return $t
}

# The job of a cell's leakage session at a corner (the char_tran template, DC lines only).
proc uscurve::char::leakage_job {cell corner kind} {
    variable leak_tolerate
    set info [cell_info $cell]
    set vdd [dict get [uscurve::corner $corner] voltage]
    set out [string tolower [dict get $info output]]
    set netlist [netlist $cell $kind $corner]
    set ports [subckt_ports $netlist $cell]
    set inputs {}
    foreach p [dict get $info inputs] {
        set n [string tolower $p]
        append inputs "Vin_$n ${n}_drv 0 pwl(0 0 1 0)\nVi_$n ${n}_drv $n 0\n"
    }
    set sup ""
    dict for {sp d} [dict get [uscurve::kit::get] supply_pins] {
        append sup "V[string tolower $sp] [string tolower $sp] 0 [expr {[dict get $d rail] eq "power" ? $vdd : 0}]\n"
    }
    set deck [uscurve::spice::template char_tran [dict create \
        CELL $cell CORNER $corner NETLIST_KIND $kind SUPPLIES $sup \
        MODELS [uscurve::spice::models_lines $corner -netlist $netlist -cells [list $cell]] \
        NETLIST $netlist VDD $vdd INPUTS $inputs PORTS [string tolower $ports] OUTPUT $out \
        TRUTH [leakage_lines $info $vdd] POINTS ""]]
    return [uscurve::spice::job leak_${cell}_${corner}_[kind_tag $kind] $deck tolerate $leak_tolerate]
}

# A leakage session's states: per state (its when) {power input_power vout currents gmin
# share}: the smallest gmin of the ladder whose operating point converged; share is
# gmin's measured share ("" where the next gmin up did not converge). An error naming the
# deck when a state converges at no gmin of the ladder or its output is not the function's.
proc uscurve::char::leakage_collect {res cell corner} {
    set info [cell_info $cell]
    set vdd [dict get [uscurve::corner $corner] voltage]
    set deck [dict get $res deck]
    set rails {}
    dict for {sp d} [dict get [uscurve::kit::get] supply_pins] {
        if {[dict get $d rail] eq "power"} { lappend rails $sp }
    }
    set by {}
    foreach r [dict get $res records] {
        if {[lindex $r 0] ne "leak"} continue
        lassign $r - key - g vout
        if {![string is double -strict $vout]} continue
        dict set by $key $g [concat truth $key [lrange $r 4 end]]
    }
    set out {}
    foreach st [dict get $info leakage] {
        set key [join [dict values [dict get $st assign]] ""]
        if {![dict exists $by $key]} {
            uscurve::fail "deck $deck: the operating point of state [dict get $st when] converges at no gmin of [join $uscurve::char::leak_ladder {, }]"
        }
        set gs [lsort -real [dict keys [dict get $by $key]]]
        set g [lindex $gs 0]
        set m [dict get [measure::leakage [list [dict get $by $key $g]] $rails [dict get $info inputs] $vdd] $key]
        set want [expr {[eval_function [dict get $info function] [dict get $st assign]] ? $vdd : 0.0}]
        if {abs([dict get $m vout] - $want) > 0.1 * $vdd} {
            uscurve::fail "deck $deck: state [dict get $st when] gives [dict get $m vout] V at its output at gmin $g, the function wants $want V"
        }
        set up [format %g [expr {$g * 10}]]
        set share ""
        foreach x $gs { if {abs($x - $g * 10) < 1e-3 * $g * 10} { set up $x } }
        if {[dict exists $by $key $up]} {
            set p10 [dict get [measure::leakage [list [dict get $by $key $up]] $rails [dict get $info inputs] $vdd] $key power]
            if {[dict get $m power] != 0} { set share [expr {($p10 - [dict get $m power]) / (9.0 * [dict get $m power])}] }
        }
        dict set m gmin $g
        dict set m share $share
        dict set out [dict get $st when] $m
    }
    return $out
}

# The Tcl shell the measurement workers run in.
proc uscurve::char::tclsh_exe {} {
    set exe [auto_execok tclsh]
    if {$exe eq ""} { set exe [auto_execok tclsh8.6] }
    if {$exe eq ""} { uscurve::fail "tclsh not found on PATH: the measurement workers run in it (install tcl)" }
    return [lindex $exe 0]
}

# Run prepared sessions in the worker pool, the largest first; a list of per-point
# measurement lists, in the order of the sessions.
proc uscurve::char::run_sessions {sessions {label char} {with_leakage 0}} {
    set order [lsort -integer -decreasing -index 1 \
        [lmap s $sessions k [lsearch -all $sessions *] {list $k [llength [dict get $s points]]}]]
    set jobs [lmap o $order {dict get [lindex $sessions [lindex $o 0]] job}]
    set res [uscurve::spice::run_jobs $jobs -label $label]
    set byk {}
    foreach o $order r $res { dict set byk [lindex $o 0] $r }
    set out {}
    set k 0
    foreach s $sessions {
        set pts [collect [dict get $byk $k] $s]
        if {$with_leakage} {
            lappend out [list $pts [collect_session [dict get $byk $k] $s]]
        } else {
            lappend out $pts
        }
        incr k
    }
    return $out
}

# The measurements of a session, one dict per point (with its arc's id), after a check
# of the truth table against the kit's function.
proc uscurve::char::collect {res session} {
    set info [dict get $session info]
    set vdd [dict get $session vdd]
    set deck [dict get $res deck]
    # (the truth table is checked against the kit's function on the leakage session's
    # converged operating points: leakage_collect)
    set f [file join [dict get $res dir] [dict get $session measured]]
    if {![file exists $f]} { uscurve::fail "deck $deck: its measurement [file tail $f] is missing" }
    set measured [uscurve::read_file $f]
    set points [dict get $session points]
    if {[llength $measured] != [llength $points]} {
        uscurve::fail "deck $deck: [llength $measured] measured points for [llength $points]"
    }
    set out {}
    foreach r $measured pt $points {
        set arc [dict get $pt arc]
        dict set r load [dict get $pt load]
        dict set r slew [dict get $pt slew]
        dict set r in_edge [dict get $pt in_edge]
        dict set r out_edge [out_edge [dict get $pt in_edge] [dict get $arc sense]]
        dict set r pin [dict get $arc pin]
        dict set r arc [dict get $arc id]
        lappend out $r
    }
    return $out
}

# The measurements of the kinds made once per session (arcs.tcl, per session): a dict
# kind -> its measurement (collect_<kind> where one checks it, as for leakage).
proc uscurve::char::collect_session {res session} {
    set rails {}
    dict for {sp d} [dict get [uscurve::kit::get] supply_pins] {
        if {[dict get $d rail] eq "power"} { lappend rails $sp }
    }
    set out {}
    foreach kind [arcs::kinds per session] {
        if {[catch {[arcs::of $kind measure] [dict get $res records] $rails [dict get [dict get $session info] inputs] \
                        [dict get $session vdd]} m]} {
            uscurve::fail "deck [dict get $res deck]: $kind $m"
        }
        if {[info commands collect_$kind] ne ""} { set m [collect_$kind $res $session $m] }
        dict set out $kind $m
    }
    return $out
}

# The leakage states of a session (arc kind leakage): per state, in the kit's `when`
# form, {power input_power vout currents}; an error naming the deck when a state is
# missing.
proc uscurve::char::collect_leakage {res session m} {
    set info [dict get $session info]
    set deck [dict get $res deck]
    set out {}
    foreach st [dict get $info leakage] {
        set key [join [dict values [dict get $st assign]] ""]
        if {![dict exists $m $key]} { uscurve::fail "deck $deck: no operating point for the state [dict get $st when]" }
        dict set out [dict get $st when] [dict get $m $key]
    }
    return $out
}

# sha256 of the measurement code: the worker, arcs.tcl, measure.tcl and ccs.tcl.
proc uscurve::char::code_hash {} {
    variable code_hash
    if {![info exists code_hash]} {
        set text ""
        foreach f {worker.tcl arcs.tcl measure.tcl ccs.tcl} { append text [uscurve::read_file [file join [uscurve::root] char $f]] }
        set code_hash [uscurve::spice::sha_text $text]
    }
    return $code_hash
}

proc uscurve::char::out_edge {ein sense} {
    if {$sense eq "positive_unate"} { return $ein }
    return [expr {$ein eq "rise" ? "fall" : "rise"}]
}

# Starting guess of the settle time scale (s per F) relative to 1.8 V: grows steeply
# below threshold; the in-deck retries (x8, counted) correct any miss.
proc uscurve::char::ramp_guess {corner} {
    set v [dict get [uscurve::corner $corner] voltage]
    return [expr {$v >= 1.0 ? 1.0 : exp((1.0 - $v) / 0.06)}]
}

# Characterise cells at one or more corners in one worker pool (every session of every
# corner, the largest first, so no slot idles while another corner's sessions wait).
# Saves each cell's result (build/char/<corner>/<kind>/<cell>.tcl, read back by
# load_result and write_liberty) and returns a short summary: one line per corner with
# its cells, points, sessions run and wall time.
uscurve::define_cmd_args "uscurve::char::characterize" \
    {-cells cells -corner corner|-corners corners [-netlist extracted|schematic]}
proc uscurve::char::characterize {args} {
    set cmd uscurve::char::characterize
    uscurve::parse_key_args $cmd args keys {-cells -corner -corners -netlist}
    uscurve::check_argc_eq0 $cmd $args
    uscurve::exclusive $cmd keys -corner -corners
    if {![info exists keys(-cells)] || (![info exists keys(-corner)] && ![info exists keys(-corners)])} {
        uscurve::args_error $cmd "-cells and one of -corner, -corners are required" 4
    }
    set kind [expr {[info exists keys(-netlist)] ? $keys(-netlist) : "extracted"}]
    set corners [expr {[info exists keys(-corner)] ? [list $keys(-corner)] : $keys(-corners)}]
    set cells [full_names $keys(-cells)]
    set t0 [clock milliseconds]
    set sessions {}
    set what {}
    foreach corner $corners {
        uscurve::corner $corner
        foreach cell $cells {
            cell_info $cell
            lappend sessions [session $cell $corner $kind [grid_points $cell $corner]]
            lappend what [list $cell $corner [grid $cell $corner] [ccs_grid $cell $corner]]
        }
    }
    set runs [uscurve::spice::analysis_seconds]
    set summary {}
    set rls [run_sessions $sessions char 1]
    # the state leakage of each cell and corner from its own DC session (leakage_job)
    set ljobs [lmap w $what { leakage_job [lindex $w 0] [lindex $w 1] $kind }]
    set lres [uscurve::spice::run_jobs $ljobs -label leakage]
    foreach w $what rl $rls lr $lres {
        lassign $w cell corner g cg
        lassign $rl r bykind
        dict set bykind leakage [leakage_collect $lr $cell $corner]
        lassign $g i1 i2
        lassign $cg c1 c2
        set result [dict create cell $cell corner $corner netlist $kind info [cell_info $cell] \
                        index_1 $i1 index_2 $i2 ccs_index_1 $c1 ccs_index_2 $c2 points $r {*}$bykind \
                        vdd [dict get [uscurve::corner $corner] voltage]]
        uscurve::write_file [file join [uscurve::build_dir char $corner [kind_tag $kind]] $cell.tcl] $result
        dict lappend summary $corner [list $cell [llength $r]]
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set lines {}
    dict for {corner cs} $summary {
        set np 0
        foreach c $cs { incr np [lindex $c 1] }
        lappend lines "$corner $kind: [llength $cs] cells, $np points"
    }
    lappend lines [format "%d sessions in %.1f s (ngspice analysis %.1f s in the sessions run now)" \
                       [llength $sessions] $secs [expr {[uscurve::spice::analysis_seconds] - $runs}]]
    return [join $lines \n]
}

# Every point of a cell's grid at a corner: arc x input edge x index_1 x index_2 (SI),
# each marked ccs 1 where it lies on the CCS grid (ccs_grid).
proc uscurve::char::grid_points {cell corner} {
    variable ccs_everywhere
    set sc [dict get [header] scale]
    lassign [grid $cell $corner] i1 i2
    lassign [ccs_grid $cell $corner] c1 c2
    set points {}
    foreach arc [dict get [cell_info $cell] arcs] {
        foreach e {rise fall} {
            foreach s $i1 {
                foreach c $i2 {
                    set on [expr {$ccs_everywhere || ([on_index $c1 $s] && [on_index $c2 $c])}]
                    lappend points [dict create arc $arc in_edge $e ccs $on \
                        slew [expr {$s * [dict get $sc time]}] load [expr {$c * [dict get $sc capacitance]}]]
                }
            }
        }
    }
    return $points
}

# Is x one of the index values (to 1e-9 relative)?
proc uscurve::char::on_index {index x} {
    foreach v $index {
        if {abs($v - $x) <= 1e-9 * abs($v)} { return 1 }
    }
    return 0
}

# The cells the library holds: spec cells usable (the mission's cells and a buffer),
# unless USCURVE_CELLS names others (the test suite's fixed sample, tests/common.tcl).
proc uscurve::char::library_cells {} {
    if {[info exists ::env(USCURVE_CELLS)] && [string trim $::env(USCURVE_CELLS)] ne ""} {
        return [full_names $::env(USCURVE_CELLS)]
    }
    return [full_names [uscurve::spec cells usable]]
}

# inv_2 -> sky130_fd_sc_hd__inv_2
proc uscurve::char::full_names {cells} {
    return [uscurve::full_names $cells]
}

proc uscurve::char::load_result {cell corner kind} {
    set f [file join [uscurve::build_dir char $corner [kind_tag $kind]] $cell.tcl]
    if {![file exists $f]} { return {} }
    return [uscurve::read_file $f]
}

# bin/uscurve characterize ?-cells {...}? ?-corner c|-corners {...}? ?-netlist kind?
# characterises and writes one Liberty per corner; prints each file written. No -cells:
# the library's cells (library_cells); no corner: the kit's default corners.
uscurve::define_cmd_args "uscurve::cli::characterize" \
    {[-cells {cell ...}] [-corner corner | -corners {corner ...}] [-netlist extracted|schematic|FILE]}
proc uscurve::cli::characterize {args} {
    set cmd uscurve::cli::characterize
    uscurve::parse_key_args $cmd args keys {-cells -corner -corners -netlist}
    uscurve::check_argc_eq0 $cmd $args
    uscurve::exclusive $cmd keys -corner -corners
    set cells [expr {[info exists keys(-cells)] ? [uscurve::kit::check_cells $keys(-cells)] : [uscurve::char::library_cells]}]
    set kind [expr {[info exists keys(-netlist)] ? $keys(-netlist) : "extracted"}]
    if {$kind ni {extracted schematic} && ![file isfile $kind]} {
        uscurve::args_error $cmd "-netlist '$kind' is neither extracted, schematic nor a netlist file" 7
    }
    if {[info exists keys(-corner)]} {
        set corners [list $keys(-corner)]
    } elseif {[info exists keys(-corners)]} {
        set corners $keys(-corners)
    } else {
        set corners [uscurve::kit::default_corners]
    }
    foreach corner $corners { uscurve::corner $corner }
    uscurve::puts_stderr [uscurve::char::characterize -cells $cells -corners $corners -netlist $kind]
    foreach corner $corners {
        puts "$corner $kind: [uscurve::char::write_liberty -corner $corner -netlist $kind -cells $cells]"
    }
    return 0
}
