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
#   uscurve::corner NAME              a corner of the kit: {process temperature voltage rc shipped}
#                                     (an unknown corner: an error naming it and the nearest)

package require uscurve::core
package provide uscurve::kit 0.1

namespace eval uscurve::kit {
    variable kits
    array set kits {}
    variable cells_cache
    array set cells_cache {}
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

# A corner of the spec's kit (kit file `corners`).
proc uscurve::corner {name} {
    set corners [dict get [uscurve::kit::get] corners]
    if {![dict exists $corners $name]} {
        set near [uscurve::nearest $name [dict keys $corners]]
        uscurve::fail "unknown corner '$name' (kit [dict get [uscurve::kit::get] name] has [dict size $corners]\
            corners[expr {[llength $near] ? "; nearest: [join $near {, }]" : ": [join [dict keys $corners] {, }]"}])" {KIT 2}
    }
    return [dict get $corners $name]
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

# The corners a run characterises when none is named: kit file default_corners, unless
# USCURVE_CORNERS names others (the test suite's corners, tests/common.tcl); each must be
# a corner of the kit.
proc uscurve::kit::default_corners {} {
    if {[info exists ::env(USCURVE_CORNERS)] && [string trim $::env(USCURVE_CORNERS)] ne ""} {
        foreach c $::env(USCURVE_CORNERS) { uscurve::corner $c }
        return $::env(USCURVE_CORNERS)
    }
    return [dict get [get] default_corners]
}
