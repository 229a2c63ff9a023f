# uscurve::sta figures for the report: every accuracy class, its measured figure, its
# bound, its verdict (with the unmet list) and the command that made it, recorded with
# uscurve::report::record (one file per figure; the file name is the figure name with
# "/" written as ".", the figure inside keeps its "/" name).
#
#   uscurve::sta::accuracy_figures ?-corners {...}? ?-cells {...}? ?-classes {...}?
#       without -classes: shipped_compare (extracted and schematic) at each corner with a
#       shipped Liberty, and direct_compare (extracted, off-grid) at each corner (default
#       the kit's default corners). Returns the recorded figure dicts.

namespace eval uscurve::sta {}

uscurve::define_cmd_args "uscurve::sta::accuracy_figures" {[-corners corners] [-cells cells] [-classes classes]}

proc uscurve::sta::accuracy_figures {args} {
    uscurve::parse_key_args uscurve::sta::accuracy_figures args keys {-corners -cells -classes}
    set corners [expr {[info exists keys(-corners)] ? $keys(-corners) : [uscurve::kit::default_corners]}]
    set copt [expr {[info exists keys(-cells)] ? [list -cells $keys(-cells)] : {}}]
    if {[info exists keys(-classes)]} {
        set classes $keys(-classes)
    } else {
        set classes {}
        foreach corner $corners {
            if {[dict get [uscurve::corner $corner] shipped] ne ""} {
                set ex [shipped_compare -corner $corner -netlist extracted {*}$copt]
                set sc [shipped_compare -corner $corner -netlist schematic {*}$copt]
                lappend classes {*}[annotate_reasons $ex $sc] {*}$sc
            }
            lappend classes {*}[direct_compare -corner $corner {*}$copt]
        }
    }
    set unmet [uscurve::report::unmet]
    set out {}
    foreach c $classes {
        set v [verdict $c $unmet]
        set d [dict create]
        foreach k {figure corner netlist cell pin entry n measured max_rel bound bound_abs median median_abs
                   max_load_median histogram liberty shipped rule intervals command status row
                   class_bound reason reason_offset reason_gap why gated kit_state related_pin when sense errors} {
            if {[dict exists $v $k]} { dict set d $k [dict get $v $k] }
        }
        dict set d kind [lindex [split [dict get $v figure] /] 0]
        if {[dict exists $v worst]} {
            set w [dict get $v worst]
            dict set d worst [dict create got [dict get $w got] ref [dict get $w ref] err [dict get $w err] \
                                  err_rel [dict get $w err_rel] slew [dict get $w slew] load [dict get $w load] \
                                  where [dict get $w where] input_edge [dict get $w input_edge]]
            dict set d failing_points [llength [dict get $v failing]]
            dict set d errors [lmap x [dict get $v checks] {dict get $x err_rel}]
        }
        uscurve::report::record [uscurve::report::record_name [dict get $v figure]] $d
        lappend out $d
    }
    return $out
}

# The readers on a Liberty of ours at a corner, recorded (kind readers): OpenSTA reads it
# with no warning (sta_ok), Yosys maps the readers' design onto it (yosys_ok), and the
# formats it holds (liberty_nldm: delay tables; liberty_ccs: output_current vectors).
# Returns the figure.
proc uscurve::sta::readers_figure {corner lib {design ""}} {
    if {$design eq ""} { set design [uscurve::liberty::readers_design] }
    set s [uscurve::liberty::check_sta $lib]
    set y [uscurve::liberty::check_yosys $lib $design]
    set text [uscurve::read_file $lib]
    set formats {}
    if {[regexp {\ycell_rise\s*\(} $text]} { lappend formats liberty_nldm }
    if {[regexp {\youtput_current_rise\s*\(} $text]} { lappend formats liberty_ccs }
    set f [dict create kind readers figure readers.$corner corner $corner liberty [file tail $lib] formats $formats \
        sta_ok [dict get $s ok] yosys_ok [dict get $y ok] \
        measured "sta [llength [dict get $s messages]] warnings/errors; yosys [expr {[dict get $y ok] ? "mapped" : "failed"}]" \
        bound "no warning, mapped" pass [expr {[dict get $s ok] && [dict get $y ok]}] \
        command "uscurve::liberty::check_sta / check_yosys [file tail $lib]"]
    uscurve::report::record readers.$corner $f
    return $f
}
