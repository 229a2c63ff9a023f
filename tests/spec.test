# The project's own values (kit data, Liberty header, limits, ring SDC and derates)
# compared with the spec's (../shared/spec/spec.tcl).
source [file join [file dirname [info script]] common.tcl]

set ::kit [uscurve::kit::get]
set ::libs {}
foreach corner $::fresh_corners {
    uscurve::char::characterize -cells [uscurve::char::library_cells] -corner $corner -netlist extracted
    dict set ::libs $corner [uscurve::liberty::parse_file [uscurve::char::write_liberty -corner $corner]]
}

test spec-kit-1 {the kit file is the spec's kit and library} -body {
    list [dict get $::kit name] [dict get $::kit library]
} -result [list [uscurve::spec kit] [uscurve::spec library]]

test spec-models-1 {model file and section per process are the spec's} -body {
    list [dict get $::kit models file] [dict get $::kit models sections]
} -result [list [uscurve::spec models file] [uscurve::spec models section_of_process]]

test spec-corners-1 {corners: process, temperature, supply, RC corner and shipped file are the spec's} -body {
    if {[dict size [uscurve::spec corners]] == 0} { error "the spec lists no corners" }
    set bad {}
    dict for {name c} [uscurve::spec corners] {
        if {![dict exists $::kit corners $name]} { lappend bad "$name missing"; continue }
        set k [dict get $::kit corners $name]
        foreach key {process temperature rc shipped} {
            if {[dict get $k $key] ne [dict get $c $key]} { lappend bad "$name $key [dict get $k $key] != [dict get $c $key]" }
        }
        if {[dict get $k voltage] != [dict get $c voltage]} { lappend bad "$name voltage" }
    }
    if {[lsort [dict keys [dict get $::kit corners]]] ne [lsort [dict keys [uscurve::spec corners]]]} { lappend bad "corner names" }
    set bad
} -result {}

test spec-rc-1 {corner-RC pairs: the extraction style of each RC corner is the spec's} -body {
    set bad {}
    dict for {rc style} [uscurve::spec rc_styles] {
        if {![dict exists $::kit extract_styles $rc] || [dict get $::kit extract_styles $rc] ne $style} { lappend bad $rc }
    }
    dict for {name c} [dict get $::kit corners] {
        if {![dict exists $::kit extract_styles [dict get $c rc]]} { lappend bad "$name rc [dict get $c rc]" }
    }
    set bad
} -result {}

test spec-thresholds-1 {every Liberty we write has the spec's thresholds and slew derate} -body {
    set bad {}
    dict for {corner lib} $::libs {
        dict for {attr want} [uscurve::spec thresholds] {
            if {[uscurve::liberty::value $lib $attr] != $want} { lappend bad "$corner $attr" }
        }
    }
    set bad
} -result {}

test spec-units-1 {every Liberty we write has the spec's units} -body {
    set bad {}
    dict for {corner lib} $::libs {
        dict for {attr want} [uscurve::spec units] {
            if {$attr eq "capacitive_load_unit"} {
                lassign [lindex [uscurve::liberty::find $lib $attr] 2] n u
                if {$n != [lindex $want 0] || [uscurve::liberty::unquote $u] ne [lindex $want 1]} { lappend bad "$corner $attr" }
            } elseif {[uscurve::liberty::value $lib $attr] ne $want} { lappend bad "$corner $attr" }
        }
    }
    set bad
} -result {}

test spec-limits-1 {limits: max_transition and max_capacitance as the spec says (largest index of the cell's own tables)} -body {
    set bad {}
    dict for {corner lib} $::libs {
        foreach c [uscurve::liberty::cells $lib] {
            set i1 {}; set i2 {}
            foreach p [uscurve::liberty::children $c pin] {
                foreach t [uscurve::liberty::children $p timing] {
                    set d [uscurve::liberty::table [uscurve::liberty::find $t cell_rise]]
                    lappend i1 {*}[dict get $d index_1]; lappend i2 {*}[dict get $d index_2]
                }
            }
            foreach p [uscurve::liberty::children $c pin] {
                if {[uscurve::liberty::value $p max_transition] != [tcl::mathfunc::max {*}$i1]} { lappend bad max_transition }
                if {[uscurve::liberty::value $p direction] eq "output" &&
                    [uscurve::liberty::value $p max_capacitance] != [tcl::mathfunc::max {*}$i2]} { lappend bad max_capacitance }
            }
        }
    }
    list [uscurve::spec limits max_transition] [uscurve::spec limits max_capacitance] $bad
} -result {{largest index_1 of the cell's own tables} {largest index_2 of the cell's own tables} {}}

test spec-cells-1 {the short cell names resolve to the spec's spine, and the rings the project builds tie off as the spec says} -body {
    package require uscurve::ring
    set rings [uscurve::ring::ring_cells]
    set bad {}
    dict for {c ties} $rings {
        if {$ties ne [dict get [uscurve::spec cells rings] $c]} { lappend bad $c }
    }
    list [uscurve::char::full_names {inv_2 nand2_1 nor2_1}] [dict size $rings] $bad
} -result [list [uscurve::spec cells spine] 3 {}]


# ---- the ring SDC (ring/ring.sdc) and the loop rule of uscurve::ring
package require uscurve::ring
set ::sdc [uscurve::ring::sdc_template]
proc sdc_lines {cmd} { lsearch -all -inline -regexp [split $::sdc \n] "^\\s*$cmd\\s" }

test spec-sdc-derate-1 {set_timing_derate early and late are the spec's} -body {
    set got {}
    foreach l [sdc_lines set_timing_derate] {
        if {[regexp {\-(early|late)\s+([0-9.eE+-]+)} $l -> k v]} { dict set got $k $v }
    }
    set want [uscurve::spec sdc set_timing_derate]
    list [lsort [dict keys $got]] [expr {[dict get $got early] == [dict get $want early] && [dict get $got late] == [dict get $want late]}]
} -result {{early late} 1}

test spec-sdc-clocks-1 {the ring SDC has the spec's clocks (none)} -body {
    list [llength [sdc_lines create_clock]] [llength [sdc_lines create_generated_clock]] [uscurve::spec sdc ring clocks]
} -result {0 0 {}}

test spec-sdc-load-1 {set_load on ring_out, rise and fall, from stage 1's input pin capacitance as the spec says} -body {
    set l [sdc_lines set_load]
    list [llength $l] [llength [lsearch -all $l {*@LOAD_RISE@*ring_out*}]] [llength [lsearch -all $l {*@LOAD_FALL@*ring_out*}]] \
         [uscurve::spec sdc ring set_load]
} -result {2 1 1 {pin_capacitance_of stage1/A}}

test spec-sdc-transition-1 {set_input_transition on ring_in, iterated by the spec's loop rule} -body {
    set l [sdc_lines set_input_transition]
    set rule [lrange [uscurve::spec sdc ring set_input_transition] 1 end]
    list [llength [lsearch -all $l {*ring_in*}]] [lindex [uscurve::spec sdc ring set_input_transition] 0] \
         [expr {$uscurve::ring::loop_max_iterations == [dict get $rule max_iterations]}] \
         [expr {$uscurve::ring::loop_rel == [dict get $rule rel]}]
} -result {2 loop_consistent 1 1}

cleanupTests
