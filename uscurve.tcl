# uscurve -- library characterisation inside OpenSTA.
#
# `package require uscurve` loads every concern of the pipeline:
#   liberty  parse / edit / write Liberty (uscurve::liberty); merge, subset and corners
#            (uscurve::libmerge); diff with tolerances (uscurve::libcompare)
#   kit      process kits as data (uscurve::kit)
#   extract  Magic extraction and Netgen LVS (uscurve::extract)
#   spice    deck templates, ngspice runner and cache (uscurve::spice)
#   char     NLDM and CCS characterisation, Liberty assembly (uscurve::char); a library
#            scaled to another supply without a transient (uscurve::scale)
#   ring     VTC, noise margins and ring oscillators, the study's method (uscurve::ring)
#   sta      accuracy gates in OpenSTA and ngspice: shipped tables, direct runs, CCS (uscurve::sta)
#   report   figures, gates and the report (uscurve::report); the unmet list (uscurve::unmet)
# The command line is bin/uscurve SUBCOMMAND ...; each subcommand is uscurve::cli::SUBCOMMAND.

package require Tcl 8.6
package require uscurve::core
package provide uscurve 0.1

namespace eval uscurve::cli {
    # subcommand -> package that provides it
    variable providers {
        roundtrip   uscurve::liberty
        merge       uscurve::libmerge
        subset      uscurve::libmerge
        diff        uscurve::libcompare
        extract     uscurve::extract
        lvs         uscurve::extract
        characterize uscurve::char
        scale       uscurve::scale
        scaling     uscurve::scaling
        corners     uscurve::corners_report
        check       uscurve::sta
        ring        uscurve::ring
        report      uscurve::report
        histograms  uscurve::report
        unmet       uscurve::unmet
        all         uscurve
    }
    # subcommands that run the kit's tools: the kit is checked before any of their work
    variable needs_kit {extract lvs characterize scale scaling corners check ring all}
}

foreach pkg {uscurve::kit uscurve::liberty uscurve::libmerge uscurve::libcompare uscurve::extract uscurve::spice
             uscurve::char uscurve::scale uscurve::ring uscurve::sta uscurve::report uscurve::unmet uscurve::scaling
             uscurve::corners_report} {
    if {[catch {package require $pkg} err]} {
        # A concern that fails to load is reported when its subcommand is used.
        set ::uscurve::load_errors($pkg) $err
    }
}
unset -nocomplain pkg err
# the main job, run from here since it runs every concern
source [file join [file dirname [info script]] uscurve_all.tcl]

# The spec's kit on this machine: its kit file, $PDK_ROOT and the kit's folder under it.
# An error naming what is missing (the subcommands check the files they use themselves).
proc uscurve::cli::kit_ready {} {
    set k [uscurve::kit::get]
    set dir [file join [uscurve::kit::pdk_root] [dict get $k name]]
    if {![file isdirectory $dir]} {
        uscurve::fail "kit [dict get $k name] not found: no folder $dir (PDK_ROOT is $::env(PDK_ROOT))"
    }
    return $dir
}

# bin/uscurve SUBCOMMAND ?args?: the exit status, the same for every subcommand:
#   0 done; 1 a check failed (the subcommand's own verdict); 2 a usage or input error
#   (every errorcode USCURVE ...: one line on stderr, no stack); 3 a fault of uscurve's own
#   (its stack on stderr).
proc uscurve::cli::main {argv} {
    variable providers
    variable needs_kit
    set subs [lsort [dict keys $providers]]
    set usage "usage: uscurve SUBCOMMAND ?args?, SUBCOMMAND one of: [join $subs {, }], test (SUBCOMMAND -help: its usage)"
    if {![llength $argv]} {
        uscurve::puts_stderr $usage
        return 2
    }
    if {[lindex $argv 0] in {-h -help --help help}} {
        puts $usage
        return 0
    }
    set sub [lindex $argv 0]
    if {![dict exists $providers $sub]} {
        set near [uscurve::nearest $sub $subs]
        uscurve::puts_stderr "uscurve: unknown subcommand '$sub'[expr {[llength $near] ? " (nearest: [join $near {, }])" : ""}]; subcommands: $subs"
        return 2
    }
    set pkg [dict get $providers $sub]
    foreach p [list $pkg {*}[expr {$sub in $needs_kit ? "uscurve::kit" : ""}]] {
        if {[info exists ::uscurve::load_errors($p)]} {
            uscurve::puts_stderr "uscurve $sub: package $p failed to load: [lindex [split $::uscurve::load_errors($p) \n] 0]"
            return 3
        }
    }
    if {[info commands ::uscurve::cli::$sub] eq ""} {
        uscurve::puts_stderr "uscurve $sub: not provided by $pkg"
        return 3
    }
    set arglist [lrange $argv 1 end]
    # SUBCOMMAND -help: its usage string, nothing run
    if {[uscurve::help_requested uscurve::cli::$sub $arglist]} { return 0 }
    if {[catch {
        uscurve::check_words uscurve::cli::$sub $arglist
        if {$sub in $needs_kit} { kit_ready }
        ::uscurve::cli::$sub {*}$arglist
    } rc opts]} {
        if {[uscurve::user_error $opts]} {
            uscurve::puts_stderr [uscurve::user_line $sub $rc]
            return 2
        }
        uscurve::puts_stderr "uscurve $sub: internal error (a fault of uscurve's own): [dict get $opts -errorinfo]"
        return 3
    }
    if {$rc in {0 1 2}} { return $rc }
    return 0
}

