# uscurve::sta -- independent references of the supply-scaling law (char/scale.tcl): its
# parameters checked against ngspice decks of their own, as every figure is.
#
#   uscurve::sta::ion_ref CELL BITS CORNER ?KIND?
#       the drive current (A) of the input state BITS (in the cell's input order) at the
#       corner's supply: one `op`, DC sources per pin, the output held at the rail it
#       would leave (spice/templates/ref_ion.sp)
#   uscurve::sta::cap_ref CELL PIN CORNER ?KIND?
#       the pin's quasi-static effective capacitance (F) at the corner's supply: a slow
#       ramp's charge over the supply (spice/templates/ref_cap_qs.sp)
# A state's leakage has its reference already (sta/leakage.tcl).

namespace eval uscurve::sta {
    # the quasi-static ramp (s) and its step count
    variable qs_ramp 1e-3
    variable qs_steps 2000
}

proc uscurve::sta::RefSupplies {vdd} {
    set sup ""
    dict for {sp d} [dict get [uscurve::kit::get] supply_pins] {
        set n [string tolower $sp]
        append sup "Vsup_$n $n 0 dc [expr {[dict get $d rail] eq "power" ? $vdd : 0}]\n"
    }
    return $sup
}

proc uscurve::sta::ion_ref {cell bits corner {kind extracted}} {
    set info [uscurve::char::cell_info $cell]
    set vdd [dict get [uscurve::corner $corner] voltage]
    set netlist [uscurve::char::netlist $cell $kind $corner]
    set ins ""
    set a {}
    foreach p [dict get $info inputs] b [split $bits ""] {
        append ins "Vin_[string tolower $p] [string tolower $p] 0 dc [expr {$b ? $vdd : 0}]\n"
        dict set a $p $b
    }
    set high [uscurve::char::eval_function [dict get $info function] $a]
    set deck [uscurve::spice::template ref_ion [dict create CELL $cell CORNER $corner NETLIST_KIND $kind STATE $bits \
        MODELS [uscurve::spice::models_lines $corner -netlist $netlist -cells [list $cell]] NETLIST $netlist \
        GMIN $uscurve::char::leak_gmin SUPPLIES [RefSupplies $vdd] INPUTS $ins OUTPUT [string tolower [dict get $info output]] \
        VOUT [expr {$high ? 0 : $vdd}] PORTS [string tolower [dict get $info ports]]]]
    set res [uscurve::spice::run [regsub -all {[^A-Za-z0-9_.+-]} "refion_${cell}_${bits}_${corner}_[uscurve::char::kind_tag $kind]" _] $deck]
    set i [dict get $res results iout]
    if {![string is double -strict $i]} { uscurve::fail "deck [dict get $res deck]: drive current '$i'" }
    # i(vout): the current into the source's + node (the output): the pull-down draws it
    # out of the output (negative); the pull-up pushes it in (positive)
    return [expr {abs($i)}]
}

proc uscurve::sta::cap_ref {cell pin corner {kind extracted}} {
    variable qs_ramp
    variable qs_steps
    set info [uscurve::char::cell_info $cell]
    set vdd [dict get [uscurve::corner $corner] voltage]
    set netlist [uscurve::char::netlist $cell $kind $corner]
    set side ""
    foreach arc [dict get $info arcs] {
        if {[dict get $arc pin] ne $pin} continue
        dict for {p b} [dict get $arc side] { append side "Vside_[string tolower $p] [string tolower $p] 0 dc [expr {$b ? $vdd : 0}]\n" }
        break
    }
    set deck [uscurve::spice::template ref_cap_qs [dict create CELL $cell PIN [string tolower $pin] CORNER $corner NETLIST_KIND $kind \
        MODELS [uscurve::spice::models_lines $corner -netlist $netlist -cells [list $cell]] NETLIST $netlist \
        GMIN $uscurve::char::leak_gmin SUPPLIES [RefSupplies $vdd] SIDE $side VDD $vdd TRAMP $qs_ramp TSTEP [expr {$qs_ramp / $qs_steps}] \
        PORTS [string tolower [dict get $info ports]]]]
    set res [uscurve::spice::run [regsub -all {[^A-Za-z0-9_.+-]} "refcapqs_${cell}_${pin}_${corner}_[uscurve::char::kind_tag $kind]" _] $deck]
    set c [dict get $res results ceff]
    if {![string is double -strict $c] || $c <= 0} { uscurve::fail "deck [dict get $res deck]: capacitance '$c'" }
    return $c
}
