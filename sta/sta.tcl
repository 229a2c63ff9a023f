# uscurve::sta -- OpenSTA on the project's Liberty, and the NLDM accuracy gates.
#
# OpenSTA runs (sta/opensta.tcl)
#   uscurve::sta::dcalc -liberty FILE -cell CELL -points {{slew load} ...} ?-min_liberty FILE? ?-analysis max|min?
#       a fresh `sta` process reads the Liberty and a Verilog netlist with the one
#       instance u1, and for every point sets set_input_transition on the input ports
#       and set_load on the output net, then reads each arc's delay and slew from
#       `report_dcalc -digits 10` (default delay calculator). Slews and loads are in
#       library units (ns, pF); the answer is in SI: a list, per point, of
#       dict PIN -> IN_EDGE -> {out_edge E delay S slew S}.
# Accuracy against the shipped Liberty (sta/shipped.tcl)
#   uscurve::sta::shipped_compare -corner C ?-netlist extracted|schematic? ?-cells {...}?
#       per arc class (cell, related_pin, entry in cell_rise cell_fall rise_transition
#       fall_transition): the relative error of every table value against the kit's,
#       its median (the gate: |median| <= spec gates shipped_median_rel extracted|plain),
#       the median of |error|, and the histogram.
# Accuracy against direct ngspice runs at off-grid points (sta/direct.tcl)
#   uscurve::sta::offgrid_points LIBERTY CELL
#       the rule: the geometric midpoint of every grid cell of the cell's tables, and
#       `random_points` seeded log-uniform points inside the grid (4 significant digits)
#   uscurve::sta::reference -cell C -corner X ?-netlist kind? -points {...}
#       one ngspice session per cell and corner (spice/templates/ref_direct.sp), every
#       arc and input edge at every point, measured by ngspice's meas (TRIG/TARG)
#   uscurve::sta::direct_compare -corner X ?-netlist kind? ?-cells {...}? ?-rule offgrid|grid?
#       ?-liberty FILE? ?-min_liberty FILE -analysis min|max? ?-tag T?
#       OpenSTA on the Liberty against the reference: per arc class (cell, pin, entry
#       named by the reference's output edge) the checks, the worst, and the grid interval
#       of every failing point. Gate: |sta - ref| <= max(rel * |ref|, abs), spec gates
#       direct_worst {rel abs_s}, for every point. -rule grid takes index points instead
#       (figures direct_ongrid/...): the reference and the tables agree there, so what the
#       off-grid points add is the tables' interpolation.
# References of the supply-scaling law (sta/scale_ref.tcl)
#   uscurve::sta::ion_ref CELL BITS CORNER / cap_ref CELL PIN CORNER
#       a state's drive current and a pin's quasi-static capacitance from decks of their own
# Gates, faults and figures (sta/gates.tcl, sta/faults.tcl, sta/figures.tcl)
#   uscurve::sta::liberty_file CORNER ?KIND?   our Liberty, made (cached) from code
#   uscurve::sta::verdict CLASS                pass | unmet | fail, with report/unmet_figures.tcl
#   uscurve::sta::plant -fault F -liberty IN -file OUT ?-cell C? ?-pin P?
#       a copy of a Liberty with one fault: rise_fall_swap unit_x1000 timing_sense_wrong
#       factor_2 min_copy
#   uscurve::sta::accuracy_figures ?-corners {...}? ?-cells {...}?
#       every class figure of both comparisons, recorded with uscurve::report::record

package require Tcl 8.6
package require uscurve::core
package require uscurve::kit
package require uscurve::liberty
package require uscurve::spice
package require uscurve::report
package require uscurve::char
package provide uscurve::sta 0.1

namespace eval uscurve::sta {
    # the arc classes, in Liberty's names
    variable entries {cell_rise cell_fall rise_transition fall_transition}
    # off-grid point rule: seeded log-uniform points besides the midpoints
    variable seed 20261216
    variable random_points 4
    # reference deck: settle tolerance (fraction of the supply), retries, samples per window
    variable settle_tol 0.01
    variable max_retries 6
    variable samples 5000
    # parasitic load assumed for the first settle window (F)
    variable c_intrinsic 2e-15
    # corner,kind -> Liberty made in this process
    variable made
    array set made {}
}

source [file join [file dirname [info script]] opensta.tcl]
source [file join [file dirname [info script]] gates.tcl]
source [file join [file dirname [info script]] shipped.tcl]
source [file join [file dirname [info script]] direct.tcl]
source [file join [file dirname [info script]] faults.tcl]
source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] ccs.tcl]
source [file join [file dirname [info script]] leakage.tcl]
source [file join [file dirname [info script]] scale_ref.tcl]
source [file join [file dirname [info script]] gmin.tcl]

# bin/uscurve check: the readers and the accuracy gates on our Liberty at each corner;
# prints one line per figure that is not met and returns 0 when every gate passes (or its
# figure is a row of report/unmet_figures.tcl).
uscurve::define_cmd_args "uscurve::cli::check" {[-corners {corner ...}] [-cells {cell ...}]}
proc uscurve::cli::check {args} {
    set cmd uscurve::cli::check
    uscurve::parse_key_args $cmd args keys {-corners -cells}
    uscurve::check_argc_eq0 $cmd $args
    set corners [expr {[info exists keys(-corners)] ? $keys(-corners) : [uscurve::kit::default_corners]}]
    foreach corner $corners { uscurve::corner $corner }
    set copt [expr {[info exists keys(-cells)] ? [list -cells [uscurve::kit::check_cells $keys(-cells)]] : {}}]
    set bad 0
    set design [uscurve::liberty::readers_design]
    foreach corner $corners {
        set lib [uscurve::sta::liberty_file $corner]
        set s [uscurve::liberty::check_sta $lib]
        set y [uscurve::liberty::check_yosys $lib $design]
        puts "readers $corner: OpenSTA [expr {[dict get $s ok] ? "clean" : "WARNINGS [dict get $s messages]"}], Yosys [expr {[dict get $y ok] ? "mapped" : "FAILED"}]"
        if {![dict get $s ok] || ![dict get $y ok]} { incr bad }
    }
    set figs [concat [uscurve::sta::accuracy_figures -corners $corners {*}$copt] [uscurve::sta::ccs::figures -corners $corners]]
    set n 0
    foreach f $figs {
        set v [uscurve::report::verdict [uscurve::report::read_figure $f]]
        incr n
        if {$v ni {pass widened unmet reported}} {
            incr bad
            puts "FAIL [expr {[dict exists $f figure] ? [dict get $f figure] : $f}]"
        }
    }
    puts "check: $n figures, $bad not met"
    return [expr {$bad ? 1 : 0}]
}
