# uscurve::ring -- the study's method: VTC, noise margins and ring oscillators.
#
# The study ("A Subthreshold Biased CMOS Ring Oscillator Model Design in 180-nm Process",
# spec `study`) characterises inverting gates by their voltage transfer curve (VTC) and
# three-stage rings of them. Here every figure is made for the extracted netlists of the
# ring cells (spec `cells rings`, restricted to the spine), each with its tie-off, at each
# supply (spec corners; the models are uscurve::spice::models_lines CORNER).
#
# Definitions (the study's, Sec. 2.1 and Eqs. (2), (3)):
#   VIL, VIH   the input voltages where the VTC slope dVout/dVin = -1; VIL the lower
#              (first crossing of -1, the slope falling), VIH the upper (last crossing,
#              the slope rising back).
#   VOH, VOL   the OUTPUT voltage at those two points: VOH = Vout(VIL), VOL = Vout(VIH)
#              (the study's VOH 386 mV and VOL 13.7 mV at VDD 400 mV are not the rails).
#   NMH = VOH - VIH,  NML = VIL - VOL.
#   tPHL, tPLH input 50 % to output 50 % (the Liberty header's thresholds), output
#              falling / rising; tau = (tPHL + tPLH) / 2; f = 1 / (2 N tau).
#
# Two VTCs per cell and supply, independent in step and in measurement:
#   sweep   spice/templates/vtc_sweep.sp: DC sweep written to a file; the slope is a
#           central finite difference in Tcl and the -1 points are interpolated here.
#   direct  spice/templates/vtc_direct.sp: another DC sweep (other step) measured in
#           ngspice with deriv() and `meas dc ... when`.
# They must agree within spec gates noise_margin_abs_v.
#
# The closed ring (spice/templates/ring_closed.sp): N = spec study stages instances in a
# loop, started by an initial condition; count-limited transient; the period is the mean
# over the rising crossings of node n1 after the first `ring_skip` periods; tPHL/tPLH per
# stage are the means over the same window.
#
# The opened ring in OpenSTA (spec sdc ring): ring_in -> u1 -> u2 -> u3 -> ring_out, ties
# as constants (1'b1 / 1'b0) in the Verilog, set_load on ring_out = u1/A's Liberty pin
# rise_capacitance / fall_capacitance (set_load -rise / -fall; OpenSTA's own `capacitance`
# property is their max), set_input_transition iterated JOINTLY for rise and fall (each iteration
# sets the rise and the fall input transition to the rise and fall slew at ring_out;
# done when both change by at most rel, within max_iterations). Period = arrival at
# ring_out for ring_in rising + for ring_in falling, default delay calculator. The same
# two paths are written by write_path_spice over the extracted netlists and simulated
# (spice/templates/ring_path.sp); their delays summed are the write_path_spice period.
# OpenSTA runs in a child `sta` per cell and supply (fresh libraries and design each).
#
#   uscurve::ring::nmh VOH VIH / nml VIL VOL / tau TPHL TPLH / freq N TAU / period N TAU
#   uscurve::ring::gate_error GOT REF KIND          |GOT-REF| (abs) or |GOT-REF|/|REF| (rel)
#   uscurve::ring::gate GOT REF KIND BOUND          1 if within the bound, else 0
#   uscurve::ring::vtc_fit VIN VOUT                 dict vil vih voh vol vm nmh nml
#   uscurve::ring::our_liberty CORNER               our Liberty (char::characterize + write_liberty, cached)
#   uscurve::ring::measure ?-cells {..}? ?-corners {..}? ?-liberty {corner file ..}?
#                                                   every figure, as a dict (-liberty: another
#                                                   Liberty per corner: a committed sample
#                                                   where the run has not characterised it)
#   uscurve::ring::report_dict ...                  the same, for the report
#   uscurve::ring::fault_nor2 ?-corners {..}?        spec fault nor2_nmos_l_double
#   uscurve::cli::ring ?-cells {..}? ?-corners {..}?  prints the figures; 0 if all gates pass

package require uscurve::core
package require uscurve::kit
package require uscurve::spice
package require uscurve::extract
package require uscurve::char
package provide uscurve::ring 0.1

namespace eval uscurve::ring {
    # VTC sweep steps per supply (the two sweeps use different steps)
    variable sweep_steps 2000
    variable direct_steps 5000
    # closed ring: time steps per run, rising crossings needed, start-up periods left out, retries
    variable ring_steps 20000
    variable ring_need 12
    variable ring_skip 3
    variable ring_retries 8
    # starting guess of the ring period at 1.8 V and 25 C (s); lower supplies scale it by
    # exp((1 V - supply) / (60 mV x T / 298.15 K)), the subthreshold slope at the temperature
    # (the in-deck retries, 4x each, correct any miss: inv_2 at -40 C, 0.40 V runs about
    # 20 ms against 41 us at 25 C)
    variable period_guess 100e-12
    # write_path_spice decks: time steps, and the stop time as a multiple of OpenSTA's
    variable path_steps 5000
    variable path_stop_factor 4.0
    # opened ring: the input transition is iterated to loop consistency (spec sdc ring)
    variable loop_max_iterations 10
    variable loop_rel 0.001
    # memo of measure results: key "cells|corners" -> dict
    variable memo
    array set memo {}
}

# ---------------------------------------------------------------------------
# The study's formulas

proc uscurve::ring::nmh {voh vih} { return [expr {double($voh) - $vih}] }
proc uscurve::ring::nml {vil vol} { return [expr {double($vil) - $vol}] }
proc uscurve::ring::tau {tphl tplh} { return [expr {(double($tphl) + $tplh) / 2.0}] }

proc uscurve::ring::freq {n tau} {
    if {$n < 1 || $tau <= 0} { uscurve::fail "freq: needs N >= 1 and tau > 0 (got N $n, tau $tau)" }
    return [expr {1.0 / (2.0 * $n * $tau)}]
}

proc uscurve::ring::period {n tau} { return [expr {2.0 * $n * $tau}] }

# Gate functions: KIND rel -> |got-ref|/|ref|, abs -> |got-ref|.
proc uscurve::ring::gate_error {got ref kind} {
    switch -- $kind {
        abs { return [expr {abs(double($got) - $ref)}] }
        rel {
            if {$ref == 0} { uscurve::fail "gate_error: relative error against a zero reference" }
            return [expr {abs(double($got) - $ref) / abs(double($ref))}]
        }
        default { uscurve::fail "gate_error: kind '$kind' is neither rel nor abs" }
    }
}

proc uscurve::ring::gate {got ref kind bound} {
    return [expr {[gate_error $got $ref $kind] <= $bound}]
}

# ---------------------------------------------------------------------------
# Cells, stages, supplies

# Ring cells: spec `cells rings` restricted to the spine, as a dict cell -> tie list.
proc uscurve::ring::ring_cells {{cells {}}} {
    set rings [uscurve::spec cells rings]
    set spine [uscurve::spec cells spine]
    if {![llength $cells]} {
        set cells [lmap c $spine { expr {[dict exists $rings $c] ? $c : [continue]} }]
    }
    set out {}
    foreach c [uscurve::char::full_names $cells] {
        if {![dict exists $rings $c]} {
            uscurve::fail "cell $c is not a ring cell (spec cells rings: [dict keys $rings])"
        }
        dict set out $c [dict get $rings $c]
    }
    return $out
}

proc uscurve::ring::short {cell} {
    return [regsub "^[uscurve::spec library]__" $cell {}]
}

proc uscurve::ring::vdd {corner} { return [dict get [uscurve::corner $corner] voltage] }

# Net of a supply pin: the power rails go to vpwr, the ground rails to 0.
proc uscurve::ring::rail_net {pin} {
    set sp [dict get [uscurve::kit::get] supply_pins]
    if {![dict exists $sp $pin]} { return "" }
    return [expr {[dict get $sp $pin rail] eq "power" ? "vpwr" : "0"}]
}

# The driven input and output of a ring cell: the inputs less the tied ones.
proc uscurve::ring::cell_pins {cell ties} {
    set info [uscurve::char::cell_info $cell]
    set free [lmap p [dict get $info inputs] { expr {[dict exists $ties $p] ? [continue] : $p} }]
    if {[llength $free] != 1} {
        uscurve::fail "ring cell $cell: ties {$ties} leave inputs {$free}, need exactly one"
    }
    return [list [lindex $free 0] [dict get $info output]]
}

# An X line for one stage of CELL in NETLIST, input net IN, output net OUT.
proc uscurve::ring::stage_line {name cell ties netlist in out} {
    lassign [cell_pins $cell $ties] pin_in pin_out
    set ports [dict get [uscurve::extract::subckt_of $netlist $cell] ports]
    set nets {}
    foreach p $ports {
        if {$p eq $pin_in} {
            lappend nets $in
        } elseif {$p eq $pin_out} {
            lappend nets $out
        } elseif {[dict exists $ties $p]} {
            set n [rail_net [dict get $ties $p]]
            if {$n eq ""} { uscurve::fail "ring cell $cell: tie $p to [dict get $ties $p] is not a supply pin" }
            lappend nets $n
        } elseif {[set n [rail_net $p]] ne ""} {
            lappend nets $n
        } else {
            uscurve::fail "ring cell $cell: port $p of $netlist is neither input, output, tie nor supply"
        }
    }
    return "$name [join $nets] $cell"
}

proc uscurve::ring::tie_text {ties} {
    if {![llength $ties]} { return "no tie-off" }
    return [join [lmap {p r} $ties {string cat "$p at $r"}] ", "]
}

proc uscurve::ring::thresholds {} {
    set th [dict get [uscurve::char::header] th]
    return [list [dict get $th input_rise] [dict get $th input_fall] \
                 [dict get $th output_rise] [dict get $th output_fall]]
}

proc uscurve::ring::e {x} { return [format %.9e $x] }

# ---------------------------------------------------------------------------
# VTC

# Unity-gain points of a VTC sampled at ascending vin: central differences at the
# interior samples; VIL at the first crossing of -1 going down, VIH at the last going up,
# both interpolated linearly in the slope; VOH/VOL the output there (interpolated);
# VM where vout = vin.
proc uscurve::ring::vtc_fit {vin vout} {
    set n [llength $vin]
    if {$n < 5 || [llength $vout] != $n} { uscurve::fail "vtc_fit: needs two equal columns of 5 points or more" }
    set xs {}; set gs {}
    for {set i 1} {$i < $n - 1} {incr i} {
        set x0 [lindex $vin [expr {$i-1}]]; set x1 [lindex $vin [expr {$i+1}]]
        lappend xs [lindex $vin $i]
        lappend gs [expr {([lindex $vout [expr {$i+1}]] - [lindex $vout [expr {$i-1}]]) / ($x1 - $x0)}]
    }
    set vil ""; set vih ""
    for {set i 1} {$i < [llength $gs]} {incr i} {
        set ga [lindex $gs [expr {$i-1}]]; set gb [lindex $gs $i]
        set xa [lindex $xs [expr {$i-1}]]; set xb [lindex $xs $i]
        if {$ga > -1 && $gb <= -1 && $vil eq ""} {
            set vil [expr {$xa + (-1 - $ga) * ($xb - $xa) / ($gb - $ga)}]
        }
        if {$ga <= -1 && $gb > -1} {
            set vih [expr {$xa + (-1 - $ga) * ($xb - $xa) / ($gb - $ga)}]
        }
    }
    if {$vil eq "" || $vih eq ""} { uscurve::fail "vtc_fit: the slope never reaches -1 (no gain)" }
    set voh [interp $vin $vout $vil]
    set vol [interp $vin $vout $vih]
    set vm ""
    for {set i 1} {$i < $n} {incr i} {
        set da [expr {[lindex $vout [expr {$i-1}]] - [lindex $vin [expr {$i-1}]]}]
        set db [expr {[lindex $vout $i] - [lindex $vin $i]}]
        if {$da > 0 && $db <= 0} {
            set xa [lindex $vin [expr {$i-1}]]; set xb [lindex $vin $i]
            set vm [expr {$xa + $da * ($xb - $xa) / ($da - $db)}]
            break
        }
    }
    return [dict create vil $vil vih $vih voh $voh vol $vol vm $vm \
                nmh [nmh $voh $vih] nml [nml $vil $vol]]
}

proc uscurve::ring::interp {xs ys x} {
    set n [llength $xs]
    for {set i 1} {$i < $n} {incr i} {
        set xb [lindex $xs $i]
        if {$xb >= $x} {
            set xa [lindex $xs [expr {$i-1}]]
            set ya [lindex $ys [expr {$i-1}]]; set yb [lindex $ys $i]
            return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
        }
    }
    return [lindex $ys end]
}

proc uscurve::ring::vtc_job {kind cell ties corner} {
    variable sweep_steps
    variable direct_steps
    set netlist [uscurve::char::netlist $cell extracted $corner]
    set vdd [vdd $corner]
    set steps [expr {$kind eq "sweep" ? $sweep_steps : $direct_steps}]
    set deck [uscurve::spice::template vtc_$kind [dict create \
        CELL $cell CORNER $corner TIE [tie_text $ties] \
        MODELS [uscurve::spice::models_lines $corner -netlist $netlist -cells [list $cell]] \
        NETLIST $netlist VDD $vdd STEP [e [expr {$vdd / $steps}]] \
        STAGE [stage_line X1 $cell $ties $netlist in out]]]
    return [uscurve::spice::job vtc_${kind}_[short $cell]_$corner $deck]
}

proc uscurve::ring::vtc_collect {kind res} {
    set deck [dict get $res deck]
    if {$kind eq "sweep"} {
        lassign [uscurve::spice::read_wrdata [file join [dict get $res dir] vtc.txt]] vin vout
        if {[catch {vtc_fit $vin $vout} d]} { uscurve::fail "deck $deck: $d" }
        return $d
    }
    set r [dict get $res results]
    foreach k {vil vih voh vol vm} {
        if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} {
            uscurve::fail "deck $deck: no measured $k"
        }
    }
    set d [dict filter $r key vil vih voh vol vm]
    dict set d nmh [nmh [dict get $d voh] [dict get $d vih]]
    dict set d nml [nml [dict get $d vil] [dict get $d vol]]
    return $d
}

# ---------------------------------------------------------------------------
# Closed ring

proc uscurve::ring::ring_job {cell ties corner {netlist ""} {tag ring}} {
    variable ring_steps
    variable ring_need
    variable ring_retries
    variable period_guess
    if {$netlist eq ""} { set netlist [uscurve::char::netlist $cell extracted $corner] }
    set n [uscurve::spec study stages]
    set vdd [vdd $corner]
    set stages {}
    set ic {}
    for {set i 1} {$i <= $n} {incr i} {
        set j [expr {$i % $n + 1}]
        lappend stages [stage_line Xu$i $cell $ties $netlist n$i n$j]
        # alternate levels: the closing stage sees its input and output at the same level
        lappend ic "v(n$i)=[expr {$i % 2 ? 0 : $vdd}]"
    }
    # below about 1 V the delay grows steeply; the in-deck retries correct any miss
    set slope [expr {0.06 * ([dict get [uscurve::corner $corner] temperature] + 273.15) / 298.15}]
    set guess [expr {$period_guess * ($vdd >= 1.0 ? 1.0 : exp((1.0 - $vdd) / $slope))}]
    set deck [uscurve::spice::template ring_closed [dict create \
        N $n CELL $cell CORNER $corner TIE [tie_text $ties] STEPS $ring_steps NEED $ring_need \
        RETRIES $ring_retries MODELS [uscurve::spice::models_lines $corner -netlist $netlist -cells [list $cell]] \
        NETLIST $netlist \
        VDD $vdd STAGES [join $stages \n] IC [join $ic] TSTOP [e [expr {$guess * $ring_need}]] \
        VTH [e [expr {$vdd / 2.0}]] NODES [join [lmap k [range 1 $n] {string cat "v(n$k)"}]]]]
    return [uscurve::spice::job ${tag}_[short $cell]_$corner $deck]
}

proc uscurve::ring::range {a b} {
    set l {}
    for {set i $a} {$i <= $b} {incr i} { lappend l $i }
    return $l
}

# Crossings of level: list of {time rise|fall}, linear interpolation.
proc uscurve::ring::crossings {t v level} {
    set out {}
    set vp [lindex $v 0]
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set vi [lindex $v $i]
        if {($vp < $level && $vi >= $level) || ($vp > $level && $vi <= $level)} {
            set t0 [lindex $t [expr {$i-1}]]; set t1 [lindex $t $i]
            lappend out [list [expr {$t0 + ($level - $vp) * ($t1 - $t0) / double($vi - $vp)}] \
                             [expr {$vi > $vp ? "rise" : "fall"}]]
        }
        set vp $vi
    }
    return $out
}

proc uscurve::ring::ring_collect {res corner} {
    variable ring_need
    variable ring_skip
    set deck [dict get $res deck]
    set r [dict get $res results]
    set n [uscurve::spec study stages]
    set rises [expr {round([dict get $r rises])}]
    if {$rises < $ring_need} {
        uscurve::fail "deck $deck: the ring made $rises rising crossings, $ring_need needed (after [dict get $r tries] retries)"
    }
    set w [uscurve::spice::read_wrdata [file join [dict get $res dir] ring.txt]]
    set t [lindex $w 0]
    set vdd [vdd $corner]
    lassign [thresholds] in_r in_f out_r out_f
    # node k is stage k's input; period from node 1's rising crossings at VDD/2
    set c1 [lmap c [crossings $t [lindex $w 1] [expr {$vdd / 2.0}]] {
        expr {[lindex $c 1] eq "rise" ? [lindex $c 0] : [continue]}
    }]
    set used [lrange $c1 $ring_skip end]
    if {[llength $used] < 3} { uscurve::fail "deck $deck: too few periods after start-up" }
    set t_start [lindex $used 0]
    set t_end [lindex $used end]
    set period [expr {($t_end - $t_start) / ([llength $used] - 1)}]
    set stages {}
    set sum_hl 0.0; set sum_lh 0.0
    for {set k 1} {$k <= $n} {incr k} {
        set kin $k
        set kout [expr {$k % $n + 1}]
        set cin_r [crossings $t [lindex $w $kin] [expr {$in_r * $vdd}]]
        set cin_f [crossings $t [lindex $w $kin] [expr {$in_f * $vdd}]]
        set cout_f [crossings $t [lindex $w $kout] [expr {$out_f * $vdd}]]
        set cout_r [crossings $t [lindex $w $kout] [expr {$out_r * $vdd}]]
        set hl [stage_delays $cin_r rise $cout_f fall $t_start $t_end]
        set lh [stage_delays $cin_f fall $cout_r rise $t_start $t_end]
        if {![llength $hl] || ![llength $lh]} { uscurve::fail "deck $deck: stage $k has no edges in the window" }
        set tphl [mean $hl]; set tplh [mean $lh]
        lappend stages [dict create stage $k tphl $tphl tplh $tplh edges [expr {[llength $hl] + [llength $lh]}]]
        set sum_hl [expr {$sum_hl + $tphl}]
        set sum_lh [expr {$sum_lh + $tplh}]
    }
    set tphl [expr {$sum_hl / $n}]
    set tplh [expr {$sum_lh / $n}]
    set tau [tau $tphl $tplh]
    set vmin [tcl::mathfunc::min {*}[lindex $w 1]]
    set vmax [tcl::mathfunc::max {*}[lindex $w 1]]
    return [dict create period $period periods [expr {[llength $used] - 1}] \
                tphl $tphl tplh $tplh tau $tau f [freq $n $tau] f_period [expr {1.0 / $period}] \
                stages $stages swing [expr {$vmax - $vmin}] tries [dict get $r tries] deck $deck]
}

# Delays from each input crossing (direction din) in [t0, t1] to the next output crossing
# in direction dout.
proc uscurve::ring::stage_delays {cin din cout dout t0 t1} {
    set out {}
    set outs [lmap c $cout { expr {[lindex $c 1] eq $dout ? [lindex $c 0] : [continue]} }]
    foreach c $cin {
        lassign $c tc d
        if {$d ne $din || $tc < $t0 || $tc > $t1} continue
        foreach to $outs {
            if {$to > $tc} { lappend out [expr {$to - $tc}]; break }
        }
    }
    return $out
}

proc uscurve::ring::mean {l} {
    return [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}]
}

# ---------------------------------------------------------------------------
# Our Liberty for a corner (characterised from the extracted netlists; cached runs)

# The library (uscurve::char::library_cells; the rings' cells are among them).
proc uscurve::ring::our_liberty {corner} {
    set cells [uscurve::char::library_cells]
    uscurve::char::characterize -cells $cells -corner $corner -netlist extracted
    return [uscurve::char::write_liberty -corner $corner -netlist extracted -cells $cells]
}

# ---------------------------------------------------------------------------
# Opened ring in OpenSTA

proc uscurve::ring::verilog {cell ties top} {
    set n [uscurve::spec study stages]
    lassign [cell_pins $cell $ties] pin_in pin_out
    set v "// opened ring: ring_in -> u1 -> ... -> u$n -> ring_out, ties as constants\n"
    append v "module $top (ring_in, ring_out);\n  input ring_in;\n  output ring_out;\n"
    set wires [lmap k [range 2 $n] {string cat n$k}]
    if {[llength $wires]} { append v "  wire [join $wires {, }];\n" }
    for {set k 1} {$k <= $n} {incr k} {
        set in [expr {$k == 1 ? "ring_in" : "n$k"}]
        set out [expr {$k == $n ? "ring_out" : "n[expr {$k + 1}]"}]
        set conns [list ".$pin_in\($in\)"]
        foreach {p r} $ties {
            switch -- [rail_net $r] {
                vpwr { lappend conns ".$p\(1'b1\)" }
                0 { lappend conns ".$p\(1'b0\)" }
                default { uscurve::fail "ring cell $cell: tie $p to $r is not a supply pin" }
            }
        }
        lappend conns ".$pin_out\($out\)"
        append v "  $cell u$k ([join $conns {, }]);\n"
    }
    append v "endmodule\n"
    return $v
}

# The kit's extracted netlists with every device line indented (write_path_spice reads
# the subckt file that way), written once into the build folder.
proc uscurve::ring::path_subckts {cells} {
    set text "* extracted netlists of the ring cells, device lines indented for write_path_spice\n"
    foreach c $cells {
        foreach line [split [uscurve::read_file [uscurve::extract::netlist_for $c]] \n] {
            if {[regexp {^[A-Za-z]} $line] && ![string match .* $line]} { set line " $line" }
            append text $line\n
        }
    }
    return [uscurve::write_file [file join [uscurve::build_dir ring sta] cells.spice] $text]
}

# The child sta script: loop-consistent input transition, arrivals, write_path_spice.
# The ring SDC (ring/ring.sdc) with its placeholders, and the loop-consistency rule.
proc uscurve::ring::sdc_template {} {
    return [uscurve::read_file [file join [uscurve::root] ring ring.sdc]]
}

proc uscurve::ring::sta_script {liberty verilog top cell pin_in cap_rise cap_fall dir subckts models} {
    variable loop_max_iterations
    variable loop_rel
    set n [uscurve::spec study stages]
    return [string map [list @LIB@ [list $liberty] @V@ [list $verilog] @TOP@ $top @CELL@ $cell \
        @PIN@ $pin_in @CR@ $cap_rise @CF@ $cap_fall @MAXIT@ $loop_max_iterations @REL@ $loop_rel @LAST@ u$n @DIR@ [list $dir] \
        @SUB@ [list $subckts] @MODELS@ [list $models] @SDC@ [list [sdc_template]]] {
# uscurve::ring -- opened ring in OpenSTA (written by uscurve::ring::sta_run)
proc out {args} { puts "@@ [join $args]"; flush stdout }
if {[catch {
    read_liberty @LIB@
    read_verilog @V@
    link_design @TOP@
    set_cmd_units -time ps -capacitance fF
    set lib [get_name [lindex [get_libs *] 0]]
    set libpin [get_lib_pins $lib/@CELL@/@PIN@]
    if {[llength $libpin] != 1} { error "no lib pin @CELL@/@PIN@ in $lib" }
    # the pin's rise and fall capacitance (fF) read from this Liberty by uscurve::liberty;
    # OpenSTA's own capacitance property (their max) is logged beside them
    out load_rise_ff @CR@ load_fall_ff @CF@ sta_pin_capacitance_ff [get_property $libpin capacitance]
    set tr_r 0.0; set tr_f 0.0
    set done 0
    set sdc_file [file join @DIR@ ring.sdc]
    for {set it 1} {$it <= @MAXIT@} {incr it} {
        # the project's ring SDC, filled with this iteration's values, written and read
        set fh [open $sdc_file w]
        puts -nonewline $fh [string map [list @LOAD_RISE@ @CR@ @LOAD_FALL@ @CF@ @TR_RISE@ $tr_r @TR_FALL@ $tr_f] @SDC@]
        close $fh
        read_sdc $sdc_file
        set sr [get_property [get_pins @LAST@/Y] slew_max_rise]
        set sf [get_property [get_pins @LAST@/Y] slew_max_fall]
        set dr [expr {abs($sr - $tr_r) / $sr}]
        set df [expr {abs($sf - $tr_f) / $sf}]
        out iter $it in_rise_ps $tr_r in_fall_ps $tr_f out_rise_ps $sr out_fall_ps $sf rel_rise $dr rel_fall $df
        if {$dr <= @REL@ && $df <= @REL@} { set done 1; break }
        set tr_r $sr; set tr_f $sf
    }
    out converged $done iterations [expr {min($it, @MAXIT@)}] slew_rise_ps $tr_r slew_fall_ps $tr_f
    foreach e {rise fall} {
        set pe [lindex [find_timing_paths -${e}_from [get_ports ring_in] -to [get_ports ring_out] -unconstrained -path_delay max] 0]
        if {$pe eq ""} { error "no path from ring_in ($e) to ring_out" }
        out arrival_$e [[$pe path] arrival]
        write_path_spice -path_args [list -${e}_from ring_in -to ring_out -unconstrained] \
            -spice_file [file join @DIR@ path_$e] -lib_subckt_file @SUB@ -model_file @MODELS@ \
            -power VPWR -ground VGND -simulator ngspice
    }
} err]} {
    out error [string map {\n { }} $err]
    exit 1
}
out end
}]
}

# rise_capacitance and fall_capacitance (F) of CELL/PIN in a Liberty file; error if missing.
proc uscurve::ring::pin_caps {liberty cell pin} {
    if {![file readable $liberty]} { uscurve::fail "Liberty $liberty not readable (opened $cell ring)" }
    set tree [uscurve::liberty::parse_file $liberty]
    set c [uscurve::liberty::cell $tree $cell]
    set p [uscurve::liberty::find $c pin $pin]
    if {$p eq ""} { uscurve::fail "Liberty $liberty: cell $cell has no pin $pin" }
    set scale [dict get [uscurve::char::header] scale capacitance]
    set out {}
    foreach a {rise_capacitance fall_capacitance} {
        if {[catch {uscurve::liberty::value $p $a} v] && [catch {uscurve::liberty::value $p capacitance} v]} {
            uscurve::fail "Liberty $liberty: $cell/$pin has neither $a nor capacitance"
        }
        if {![string is double -strict $v]} { uscurve::fail "Liberty $liberty: $cell/$pin $a '$v' is not a number" }
        lappend out [expr {$v * $scale}]
    }
    return $out
}

# Run OpenSTA on the opened ring of CELL at CORNER with LIBERTY; dict of its figures.
proc uscurve::ring::sta_run {cell ties corner liberty} {
    set top ring_open_[short $cell]
    set dir [uscurve::build_dir ring sta [short $cell]_$corner]
    foreach f [glob -nocomplain -directory $dir path_*] { file delete $f }
    lassign [cell_pins $cell $ties] pin_in
    set v [uscurve::write_file [file join $dir $top.v] [verilog $cell $ties $top]]
    set subckts [path_subckts [dict keys [ring_cells]]]
    set models [uscurve::write_file [file join $dir models.spice] \
        "* device models for write_path_spice decks\n[uscurve::spice::models_lines $corner -netlist $subckts -cells [dict keys [ring_cells]]]\n"]
    lassign [pin_caps $liberty $cell $pin_in] cr cf
    set script [uscurve::write_file [file join $dir sta.tcl] \
        [sta_script $liberty $v $top $cell $pin_in [expr {$cr * 1e15}] [expr {$cf * 1e15}] $dir $subckts $models]]
    set code [catch {exec sta -no_init -no_splash -exit $script 2>@1} out]
    uscurve::write_file [file join $dir sta.log] $out
    set r {}
    set iters {}
    foreach line [split $out \n] {
        if {![string match "@@ *" $line]} continue
        set rec [lrange $line 1 end]
        if {[lindex $rec 0] eq "iter"} { lappend iters [dict create iter {*}[lrange $rec 1 end]]; continue }
        foreach {k val} $rec { dict set r $k $val }
    }
    if {[dict exists $r error]} {
        uscurve::fail "OpenSTA on the opened $cell ring at $corner ($script): [dict get $r error]"
    }
    if {![dict exists $r end]} {
        uscurve::fail "OpenSTA on the opened $cell ring at $corner did not finish ($script; log [file join $dir sta.log])"
    }
    if {![dict get $r converged]} {
        uscurve::fail "OpenSTA on the opened $cell ring at $corner: input transition not loop-consistent after [dict get $r iterations] iterations ($script)"
    }
    set ts [dict get [uscurve::char::header] scale time]
    set tps 1e-12
    return [dict create load_rise $cr load_fall $cf iterations [dict get $r iterations] iters $iters \
        slew_rise [expr {[dict get $r slew_rise_ps] * $tps}] slew_fall [expr {[dict get $r slew_fall_ps] * $tps}] \
        arrival_rise [dict get $r arrival_rise] arrival_fall [dict get $r arrival_fall] \
        period [expr {[dict get $r arrival_rise] + [dict get $r arrival_fall]}] \
        dir $dir liberty $liberty]
}

# Jobs simulating the two write_path_spice decks of a sta_run.
proc uscurve::ring::path_jobs {cell corner sta} {
    variable path_steps
    variable path_stop_factor
    set dir [dict get $sta dir]
    lassign [thresholds] in_r in_f out_r out_f
    set vdd [vdd $corner]
    set jobs {}
    foreach e {rise fall} {
        set f [file join $dir path_${e}_1.sp]
        if {![file readable $f]} { uscurve::fail "write_path_spice wrote no deck $f for the $cell ring at $corner" }
        set body {}
        set tstop ""
        foreach line [split [uscurve::read_file $f] \n] {
            if {[regexp -nocase {^\s*\.tran\s+(\S+)\s+(\S+)} $line -> - ts]} { set tstop $ts; continue }
            if {[regexp -nocase {^\s*\.(print|end)\M} $line]} continue
            # relative includes resolve beside the deck
            if {[regexp -nocase {^\s*\.include\s+"([^"]+)"} $line -> inc] && [file pathtype $inc] ne "absolute"} {
                set line ".include \"[file join $dir $inc]\""
            }
            lappend body $line
        }
        if {$tstop eq ""} { uscurve::fail "write_path_spice deck $f has no .tran line" }
        # a cold corner's transient operating point, as the model lines name it
        set o [uscurve::spice::optran_of $corner]
        if {$o ne ""} { lappend body "* ngspice's transient operating point (run folder .spiceinit): $o" }
        set tstop [expr {$tstop * $path_stop_factor}]
        set oe [expr {$e eq "rise" ? "fall" : "rise"}]
        # ring_out makes the opposite edge: its load is the pin capacitance of that edge
        set deck [uscurve::spice::template ring_path [dict create CELL $cell CORNER $corner \
            IN_EDGE $e OUT_EDGE $oe BODY [join $body \n] LOAD [e [dict get $sta load_$oe]] \
            STEPS $path_steps TSTEP [e [expr {$tstop / $path_steps}]] TSTOP [e $tstop] \
            VTH_IN [e [expr {($e eq "rise" ? $in_r : $in_f) * $vdd}]] \
            VTH_OUT [e [expr {($oe eq "rise" ? $out_r : $out_f) * $vdd}]]]]
        # ngspice's warning of a singular matrix while its operating point fails at a cold
        # corner is no error: the transient operating point follows, and the delay is
        # measured or the run fails
        lappend jobs [uscurve::spice::job path_${e}_[short $cell]_$corner $deck tolerate {Warning: singular matrix}]
    }
    return $jobs
}

# ---------------------------------------------------------------------------
# Every figure per cell and supply

uscurve::define_cmd_args "uscurve::ring::measure" {[-cells {cell ...}] [-corners {corner ...}] [-liberty {corner file ...}] [-closed]}

proc uscurve::ring::measure {args} {
    variable memo
    uscurve::parse_key_args uscurve::ring::measure args keys {-cells -corners -liberty} flags {-closed}
    uscurve::check_argc_eq0 uscurve::ring::measure $args
    # -closed: the VTCs and the closed rings only (no Liberty, no OpenSTA)
    set closed [info exists flags(-closed)]
    set rings [ring_cells [expr {[info exists keys(-cells)] ? $keys(-cells) : {}}]]
    set corners [expr {[info exists keys(-corners)] ? $keys(-corners) : [uscurve::kit::default_corners]}]
    set libs [expr {[info exists keys(-liberty)] ? $keys(-liberty) : {}}]
    set key "[dict keys $rings]|$corners|$libs|$closed"
    if {[info exists memo($key)]} { return $memo($key) }
    foreach c $corners { uscurve::corner $c }
    set n [uscurve::spec study stages]
    set nm_abs [uscurve::spec gates noise_margin_abs_v]
    set path_rel [uscurve::spec gates path_rel]
    set f_rel [uscurve::spec study ring rel]

    # ngspice: VTCs and closed rings in one pool
    set jobs {}; set keys_ {}
    dict for {cell ties} $rings {
        foreach corner $corners {
            foreach kind {sweep direct} {
                lappend jobs [vtc_job $kind $cell $ties $corner]
                lappend keys_ [list $cell $corner $kind]
            }
            lappend jobs [ring_job $cell $ties $corner]
            lappend keys_ [list $cell $corner ring]
        }
    }
    set out {}
    foreach k $keys_ res [uscurve::spice::run_jobs $jobs] {
        lassign $k cell corner kind
        if {$kind eq "ring"} {
            dict set out $cell $corner ring [ring_collect $res $corner]
        } else {
            dict set out $cell $corner vtc_$kind [vtc_collect $kind $res]
        }
    }
    # OpenSTA on the opened rings, then their write_path_spice decks in one pool
    set jobs {}; set keys_ {}
    foreach corner [expr {$closed ? {} : $corners}] {
        set lib [expr {[dict exists $libs $corner] ? [dict get $libs $corner] : [our_liberty $corner]}]
        dict for {cell ties} $rings {
            set sta [sta_run $cell $ties $corner $lib]
            dict set out $cell $corner sta $sta
            # the write_path_spice cross-check needs ngspice's own operating point: below
            # 0 C and 1 V its transient fallback (spice::optran_of) did not end within 10
            # minutes on these decks (inv_2 at -40 C, 0.40 V), so it is not run there
            if {[uscurve::spice::optran_of $corner] ne ""} {
                dict set out $cell $corner path_skipped "below 0 C and 1 V ngspice's operating point of the write_path_spice deck needs its transient fallback, which did not end within 10 minutes"
                continue
            }
            foreach j [path_jobs $cell $corner $sta] e {rise fall} {
                lappend jobs $j
                lappend keys_ [list $cell $corner $e]
            }
        }
    }
    foreach k $keys_ res [uscurve::spice::run_jobs $jobs] {
        lassign $k cell corner e
        set r [dict get $res results]
        if {![dict exists $r delay] || ![string is double -strict [dict get $r delay]]} {
            uscurve::fail "deck [dict get $res deck]: no measured delay"
        }
        dict set out $cell $corner path delay_$e [dict get $r delay]
        dict set out $cell $corner path deck_$e [dict get $res deck]
    }
    # figures and gates
    dict for {cell ties} $rings {
        foreach corner $corners {
            set d [dict get $out $cell $corner]
            set ring [dict get $d ring]
            set gates {}
            foreach q {vil vih voh vol nmh nml} {
                set a [dict get $d vtc_sweep $q]
                set b [dict get $d vtc_direct $q]
                dict set gates vtc_$q [list got $a ref $b kind abs bound $nm_abs \
                    error [gate_error $a $b abs] pass [gate $a $b abs $nm_abs]]
            }
            set fp [dict get $ring f_period]
            dict set gates ring_f [list got [dict get $ring f] ref $fp kind rel bound $f_rel \
                error [gate_error [dict get $ring f] $fp rel] pass [gate [dict get $ring f] $fp rel $f_rel]]
            if {!$closed} {
                set ps [dict get $d sta period]
                set pr [dict get $ring period]
                dict set gates sta_period [list got $ps ref $pr kind rel bound $path_rel \
                    error [gate_error $ps $pr rel] pass [gate $ps $pr rel $path_rel]]
                if {[dict exists $d path]} {
                    set p [dict get $d path]
                    dict set p period [expr {[dict get $p delay_rise] + [dict get $p delay_fall]}]
                    dict set d path $p
                    set pw [dict get $p period]
                    dict set d path_vs_ring [gate_error $pw $pr rel]
                    dict set d path_vs_sta [gate_error $pw $ps rel]
                }
            }
            dict set d ties $ties
            dict set d gates $gates
            dict set d pass [expr {[llength [lmap {g v} $gates { expr {[dict get $v pass] ? [continue] : 1} }]] == 0}]
            dict set out $cell $corner $d
        }
    }
    set memo($key) $out
    return $out
}

# ---------------------------------------------------------------------------
# Fault nor2_nmos_l_double (spec faults): the closed nor ring with the NMOS of the
# driven input at double length, against the OpenSTA period on our unfaulted Liberty.

proc uscurve::ring::fault_netlist {cell ties} {
    set netlist [uscurve::extract::netlist_for $cell]
    lassign [cell_pins $cell $ties] pin_in
    set dev ""
    foreach line [uscurve::extract::spice_lines [uscurve::read_file $netlist]] {
        set w [string trim $line]
        if {[string tolower [string index $w 0]] ne "x"} continue
        # X d g s b model ...
        if {[lindex $w 2] eq $pin_in && [string match *nfet* [lindex $w 5]]} { set dev [lindex $w 0]; break }
    }
    if {$dev eq ""} { uscurve::fail "netlist $netlist: no NMOS gated by $pin_in" }
    set out [file join [uscurve::build_dir ring fault] [short $cell]_nmos_l_double.spice]
    uscurve::extract::plant_length_double $netlist $out -device $dev
    return [list $out $dev]
}

uscurve::define_cmd_args "uscurve::ring::fault_nor2" {[-corners {corner ...}] [-liberty {corner file ...}]}

proc uscurve::ring::fault_nor2 {args} {
    uscurve::parse_key_args uscurve::ring::fault_nor2 args keys {-corners -liberty}
    set corners [expr {[info exists keys(-corners)] ? $keys(-corners) : [uscurve::kit::default_corners]}]
    set f [uscurve::spec faults nor2_nmos_l_double]
    set cell [dict get $f cell]
    set ties [dict get [ring_cells [list $cell]] $cell]
    lassign [fault_netlist $cell $ties] netlist dev
    set margs [list -cells [list $cell] -corners $corners]
    if {[info exists keys(-liberty)]} { lappend margs -liberty $keys(-liberty) }
    set good [measure {*}$margs]
    set path_rel [uscurve::spec gates path_rel]
    set jobs [lmap corner $corners { ring_job $cell $ties $corner $netlist fault_l_double }]
    set out {}
    foreach corner $corners res [uscurve::spice::run_jobs $jobs] {
        set ring [ring_collect $res $corner]
        set ps [dict get $good $cell $corner sta period]
        set pf [dict get $ring period]
        dict set out $corner [dict create device $dev netlist $netlist period $pf \
            period_unfaulted [dict get $good $cell $corner ring period] sta_period $ps \
            error [gate_error $ps $pf rel] bound $path_rel caught [expr {![gate $ps $pf rel $path_rel]}]]
    }
    return $out
}

# ---------------------------------------------------------------------------
# Command line: bin/uscurve ring

namespace eval uscurve::cli {}

proc uscurve::ring::si {x unit} {
    if {$x eq ""} { return - }
    set a [expr {abs($x)}]
    foreach {s p} {1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
        if {$a >= $s || $p eq "f"} { return [format "%.4g %s%s" [expr {$x / $s}] $p $unit] }
    }
}

uscurve::define_cmd_args "uscurve::cli::ring" {[-cells {cell ...}] [-corners {corner ...}]}

proc uscurve::cli::ring {args} {
    set cmd uscurve::cli::ring
    uscurve::parse_key_args $cmd args keys {-cells -corners}
    uscurve::check_argc_eq0 $cmd $args
    set margs {}
    if {[info exists keys(-cells)]} { lappend margs -cells [uscurve::kit::check_cells $keys(-cells)] }
    if {[info exists keys(-corners)]} {
        foreach corner $keys(-corners) { uscurve::corner $corner }
        lappend margs -corners $keys(-corners)
    }
    set all [uscurve::ring::measure {*}$margs]
    set bad 0
    dict for {cell byc} $all {
        dict for {corner d} $byc {
            set s [dict get $d vtc_sweep]
            set r [dict get $d ring]
            puts "$cell $corner ([uscurve::ring::tie_text [dict get $d ties]])"
            puts [format "  VTC sweep (Tcl fit)       VIL %s  VIH %s  VOL %s  VOH %s  NMH %s  NML %s  VM %s" \
                {*}[lmap q {vil vih vol voh nmh nml vm} {uscurve::ring::si [dict get $s $q] V}]]
            set dv [dict get $d vtc_direct]
            puts [format "  VTC direct (deriv, meas)  VIL %s  VIH %s  VOL %s  VOH %s  NMH %s  NML %s" \
                {*}[lmap q {vil vih vol voh nmh nml} {uscurve::ring::si [dict get $dv $q] V}]]
            puts [format "  ring  tPHL %s  tPLH %s  tau %s  f=1/(2N tau) %s  1/period %s  period %s (%d periods)" \
                [uscurve::ring::si [dict get $r tphl] s] [uscurve::ring::si [dict get $r tplh] s] \
                [uscurve::ring::si [dict get $r tau] s] [uscurve::ring::si [dict get $r f] Hz] \
                [uscurve::ring::si [dict get $r f_period] Hz] [uscurve::ring::si [dict get $r period] s] \
                [dict get $r periods]]
            puts [format "  sta   period %s (rise %s + fall %s, %d iterations)  write_path_spice period %s" \
                [uscurve::ring::si [dict get $d sta period] s] [uscurve::ring::si [dict get $d sta arrival_rise] s] \
                [uscurve::ring::si [dict get $d sta arrival_fall] s] [dict get $d sta iterations] \
                [expr {[dict exists $d path] ? [format "%s (vs ring %.2f %%)" [uscurve::ring::si [dict get $d path period] s] [expr {100 * [dict get $d path_vs_ring]}]] : "not run: [dict get $d path_skipped]"}]]
            dict for {g v} [dict get $d gates] {
                set k [dict get $v kind]
                set err [expr {$k eq "abs" ? [uscurve::ring::si [dict get $v error] V] : [format "%.3f %%" [expr {100 * [dict get $v error]}]]}]
                set bnd [expr {$k eq "abs" ? [uscurve::ring::si [dict get $v bound] V] : [format "%.3f %%" [expr {100 * [dict get $v bound]}]]}]
                puts [format "  gate  %-12s error %-12s bound %-10s %s" $g $err $bnd [expr {[dict get $v pass] ? "pass" : "FAIL"}]]
                if {![dict get $v pass]} { incr bad }
            }
        }
    }
    return [expr {$bad ? 1 : 0}]
}

# Record the figures of measure's result (uscurve::report::record, kind ring, with cell,
# corner and stage count): per ring the figures (VIL VIH VOL VOH NMH NML; tPHL tPLH tau;
# f; the closed ring's, OpenSTA's and the write_path_spice period) and each gate (gate:
# vtc_vil ... vtc_nml against the direct DC sweep, ring_f, sta_period). Returns the names.
proc uscurve::ring::record_figures {all} {
    set n [uscurve::spec study stages]
    set names {}
    dict for {cell byc} $all {
        dict for {corner d} $byc {
            set r [dict get $d ring]
            set s [dict get $d vtc_sweep]
            set base ring.$corner.$cell.s$n
            set cmd "uscurve::ring::measure -cells [short $cell] -corners $corner"
            lappend names [uscurve::report::record $base.figures [dict create kind ring figure $base.figures \
                corner $corner cell $cell stages $n \
                measured [format "VIL %.4g VIH %.4g VOL %.4g VOH %.4g NMH %.4g NML %.4g V; tPHL %.4g tPLH %.4g tau %.4g s; f %.4g Hz; period ring %.4g sta %s path %s s" \
                    [dict get $s vil] [dict get $s vih] [dict get $s vol] [dict get $s voh] [dict get $s nmh] [dict get $s nml] \
                    [dict get $r tphl] [dict get $r tplh] [dict get $r tau] [dict get $r f] [dict get $r period] \
                    [expr {[dict exists $d sta] ? [format %.4g [dict get $d sta period]] : "-"}] \
                    [expr {[dict exists $d path] ? [format %.4g [dict get $d path period]] : "-"}]] \
                command $cmd]]
            dict for {g v} [dict get $d gates] {
                lappend names [uscurve::report::record $base.$g [dict create kind ring figure $base.$g \
                    corner $corner cell $cell stages $n gate $g measured [dict get $v error] bound [dict get $v bound] \
                    {*}[expr {[dict get $v kind] eq "abs" ? {unit V} : {}}] pass [dict get $v pass] \
                    status [gate_status $base.$g $v] command $cmd]]
            }
        }
    }
    return $names
}

# A ring gate's verdict: pass, or unmet where the figure is a row of the figures not met
# (report/unmet_figures.tcl) with this measured value, else fail.
proc uscurve::ring::gate_status {name v} {
    if {[dict get $v pass]} { return pass }
    set row [lsearch -inline -index 0 [uscurve::report::unmet] $name]
    if {$row ne "" && abs([lindex $row 1] - [dict get $v error]) <= 0.005 * max(1.0, abs([dict get $v error]))} { return unmet }
    return fail
}

# The same figures for the report, as a dict cell -> corner -> {vtc_sweep vtc_direct ring sta path gates pass}.
proc uscurve::ring::report_dict {args} {
    return [measure {*}$args]
}
