# uscurve::kit -- a process kit as data.
#
# Each kit is one file kit/<name>.tcl returning a dict of paths relative to
# $PDK_ROOT/<name> (models and their sections, cell views, supply pins, extraction
# styles). Nothing here names a machine path: $PDK_ROOT comes from the environment.
#
#   uscurve::kit::get ?name?          the kit dict (default: the spec's kit)
#   uscurve::kit::path key ?name?     absolute path of a kit entry
#   uscurve::kit::liberty corner      path of the shipped Liberty of a corner
#   uscurve::kit::model_section process
#   uscurve::kit::check ?name?        error naming what is missing on this machine
#   uscurve::kit::default_corners     the corners a run takes when none is named (USCURVE_CORNERS)
#   uscurve::kit::cells ?name?        the cells of the kit's library (its spice netlist's subckts)
#   uscurve::kit::check_cells CELLS   the cells in full (short names expanded); an error naming
#                                     an unknown one and the kit's nearest names
#   uscurve::corner NAME              a corner of the kit: {name process temperature voltage rc
#                                     shipped gmin extrapolated}; any name of the kit's form
#                                     (an unknown corner: an error naming it and the nearest)

package require uscurve::core
package provide uscurve::kit 0.1

namespace eval uscurve::kit {
    variable kits
    array set kits {}
    variable cells_cache
    array set cells_cache {}
}
namespace eval uscurve {
    variable corner_cache
    array set corner_cache {}
}

proc uscurve::kit::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        uscurve::fail "PDK_ROOT is not set: the kits are found under \$PDK_ROOT"
    }
    return $::env(PDK_ROOT)
}

proc uscurve::kit::get {{name ""}} {
    variable kits
    if {$name eq ""} { set name [uscurve::spec kit] }
    if {![info exists kits($name)]} {
        set f [file join [uscurve::root] kit $name.tcl]
        if {![file exists $f]} {
            uscurve::fail "no kit file kit/$name.tcl for kit '$name'"
        }
        # comment lines inside the braces are dropped before the text is used as a dict
        set kits($name) [regsub -all -line {^\s*#.*$} [uplevel #0 [list source $f]] {}]
    }
    return $kits($name)
}

proc uscurve::kit::path {key {name ""}} {
    set k [get $name]
    set keys [split $key /]
    if {![dict exists $k {*}$keys]} {
        uscurve::fail "kit [dict get $k name] has no entry '$key'"
    }
    return [file join [pdk_root] [dict get $k name] [dict get $k {*}$keys]]
}

proc uscurve::kit::liberty {corner {name ""}} {
    set k [get $name]
    set shipped [dict get [uscurve::corner $corner] shipped]
    if {$shipped eq ""} { set shipped [format [dict get $k liberty] $corner] }
    return [file join [pdk_root] [dict get $k name] [dict get $k liberty_dir] $shipped]
}

proc uscurve::kit::model_section {process {name ""}} {
    set k [get $name]
    set s [dict get $k models sections]
    if {![dict exists $s $process]} {
        uscurve::fail "kit [dict get $k name] has no model section for process '$process'"
    }
    return [dict get $s $process]
}

proc uscurve::kit::check {{name ""}} {
    set k [get $name]
    foreach key {spice cdl mag_dir magicrc netgen_setup models/file} {
        set p [path $key $name]
        if {![file exists $p]} { uscurve::fail "kit [dict get $k name]: $key not found at $p" }
    }
    return 1
}

# A corner of the spec's kit: a corner the kit file lists keeps its data; any other name of
# the kit's form <process>_<temp>C_<X>v<YY> (n for minus: tt_n40C_1v60, ss_100C_1v80) is
# resolved from it: the process's model section, the RC corner of its process (kit
# process_rc), and the shipped Liberty where the kit has a file of that name. Each corner
# also carries its name, the transient gmin (kit models gmin) and `extrapolated`: 1 when
# its temperature lies outside spec temperature_range_c (the models' range), announced
# once per process by a warning line on stderr. Anything else is an unknown corner.
proc uscurve::corner {name} {
    variable corner_cache
    if {[info exists corner_cache($name)]} { return $corner_cache($name) }
    set k [uscurve::kit::get]
    set corners [dict get $k corners]
    if {[dict exists $corners $name]} {
        set c [dict get $corners $name]
    } else {
        set c [uscurve::kit::parse_corner $name]
    }
    dict set c name $name
    if {![dict exists $c gmin]} { dict set c gmin [dict get $k models gmin] }
    lassign [uscurve::spec temperature_range_c] tlo thi
    set t [dict get $c temperature]
    dict set c extrapolated [expr {$t < $tlo || $t > $thi}]
    if {[dict get $c extrapolated]} {
        uscurve::puts_stderr "uscurve: warning: corner $name: [uscurve::kit::temp_text $t] C is outside the models' range $tlo to $thi C (spec temperature_range_c): characterised by model extrapolation"
    }
    set corner_cache($name) $c
    return $c
}

# A temperature as the corner text gives it: -41 -> "-41".
proc uscurve::kit::temp_text {t} {
    return [expr {$t == round($t) ? int($t) : $t}]
}

# A corner name of the kit's form, resolved from kit data (see uscurve::corner); an
# error naming it when it is not of that form or its process has no model section.
proc uscurve::kit::parse_corner {name} {
    set k [get]
    set corners [dict get $k corners]
    set procs [dict keys [dict get $k models sections]]
    # the kit's spelling only (tt_025C_1v80, not tt_25C_1v8): one name per corner
    if {![regexp {^([a-z]+)_(n[0-9]{2,3}|[0-9]{3})C_([0-9])v([0-9]{2})$} $name -> proc t vi vf]
        || $proc ni $procs} {
        set near [uscurve::nearest $name [dict keys $corners]]
        uscurve::fail "unknown corner '$name': not a corner of kit [dict get $k name] nor a name of the form <process>_<temp>C_<X>v<YY> with process [join $procs {, }] (e.g. tt_n40C_1v60, ss_100C_1v80)[expr {[llength $near] ? "; nearest: [join $near {, }]" : ""}]" {KIT 2}
    }
    set neg [expr {[string index $t 0] eq "n"}]
    set t [string trimleft $t n]
    set temp [expr {($neg ? -1 : 1) * [scan $t %d]}]
    set v [expr {double("$vi.$vf")}]
    if {$v <= 0} { uscurve::fail "unknown corner '$name': its supply is 0 V" {KIT 2} }
    set rc [dict get $k process_rc $proc]
    set f [format [dict get $k liberty] $name]
    set shipped [expr {[file exists [file join [pdk_root] [dict get $k name] [dict get $k liberty_dir] $f]] ? $f : ""}]
    return [dict create process $proc temperature $temp voltage [format %.2f $v] rc $rc shipped $shipped]
}

# The cells of the kit's library: the subckt names of its spice netlist, read once.
proc uscurve::kit::cells {{name ""}} {
    variable cells_cache
    set k [get $name]
    set kn [dict get $k name]
    if {![info exists cells_cache($kn)]} {
        set f [path spice $name]
        if {![file readable $f]} { uscurve::fail "kit $kn: spice netlist not found at $f" {KIT 3} }
        set cells_cache($kn) [lmap {m c} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [uscurve::read_file $f]] {set c}]
    }
    return $cells_cache($kn)
}

# CELLS (short or full names) in full; an unknown cell is an error naming it, the kit and
# the nearest names the kit has.
proc uscurve::kit::check_cells {cells {name ""}} {
    set known [cells $name]
    set lib [dict get [get $name] library]
    set out {}
    foreach c [uscurve::full_names $cells] {
        if {$c ni $known} {
            set short [regsub "^${lib}__" $c {}]
            set near [uscurve::nearest $short [lmap k $known {regsub "^${lib}__" $k {}}]]
            uscurve::fail "unknown cell '$short': $lib in kit [dict get [get $name] name] has no $c[expr {[llength $near] ? " (nearest: [join $near {, }])" : ""}]" {KIT 1}
        }
        lappend out $c
    }
    return $out
}

proc uscurve::kit::corners {} {
    return [dict get [get] corners]
}

# The corners a run characterises when none is named: the kit's main_job corners, unless
# USCURVE_CORNERS names others (the test suite's corners, tests/common.tcl); each must be
# a corner of the kit.
proc uscurve::kit::default_corners {} {
    if {[info exists ::env(USCURVE_CORNERS)] && [string trim $::env(USCURVE_CORNERS)] ne ""} {
        foreach c $::env(USCURVE_CORNERS) { uscurve::corner $c }
        return $::env(USCURVE_CORNERS)
    }
    return [dict keys [dict get [get] main_job]]
}

# The main job's plan: a dict corner -> cells (full names). With CELLS or CORNERS given
# (or USCURVE_CORNERS or USCURVE_CELLS set), every corner takes the same cells (CELLS,
# default the library's: USCURVE_CELLS or spec cells usable); else the kit's main_job,
# its cell sets read from spec `cells`.
proc uscurve::kit::plan {{cells {}} {corners {}}} {
    set env [expr {[info exists ::env(USCURVE_CORNERS)] && [string trim $::env(USCURVE_CORNERS)] ne ""}]
    set envcells [expr {[info exists ::env(USCURVE_CELLS)] && [string trim $::env(USCURVE_CELLS)] ne ""}]
    if {[llength $cells] || [llength $corners] || $env || $envcells} {
        # the library's cells: USCURVE_CELLS where it names them, else spec cells usable
        if {![llength $cells]} { set cells [expr {$envcells ? $::env(USCURVE_CELLS) : [uscurve::spec cells usable]}] }
        if {![llength $corners]} { set corners [default_corners] }
        set out {}
        foreach c $corners { uscurve::corner $c; dict set out $c [uscurve::full_names $cells] }
        return $out
    }
    set out {}
    dict for {c set} [dict get [get] main_job] {
        uscurve::corner $c
        dict set out $c [uscurve::full_names [uscurve::spec cells $set]]
    }
    return $out
}
