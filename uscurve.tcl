# uscurve -- library characterisation inside OpenSTA.
#
# `package require uscurve` loads every concern of the pipeline:
#   liberty  parse / edit / write Liberty (uscurve::liberty); merge, subset and corners
#            (uscurve::libmerge); diff with tolerances (uscurve::libcompare)
#   kit      process kits as data (uscurve::kit)
#   extract  Magic extraction and Netgen LVS (uscurve::extract)
#   spice    deck templates, ngspice runner and cache (uscurve::spice)
#   char     NLDM and CCS characterisation, Liberty assembly (uscurve::char)
#   ring     VTC, noise margins and ring oscillators, the study's method (uscurve::ring)
#   sta      accuracy gates in OpenSTA and ngspice: shipped tables, direct runs, CCS (uscurve::sta)
#   report   figures, gates and the report (uscurve::report)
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
        check       uscurve::sta
        ring        uscurve::ring
        report      uscurve::report
        histograms  uscurve::report
        all         uscurve
    }
    # subcommands that run the kit's tools: the kit is checked before any of their work
    variable needs_kit {extract lvs characterize check ring all}
}

foreach pkg {uscurve::kit uscurve::liberty uscurve::libmerge uscurve::libcompare uscurve::extract uscurve::spice
             uscurve::char uscurve::ring uscurve::sta uscurve::report} {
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

# bin/uscurve SUBCOMMAND ?args?: the exit status. A user's error (errorcode USCURVE) is its
# message on stderr; any other error is a fault of ours and prints its stack.
proc uscurve::cli::main {argv} {
    variable providers
    variable needs_kit
    if {![llength $argv] || [lindex $argv 0] in {-h -help --help help}} {
        puts "usage: uscurve SUBCOMMAND ?args?\nsubcommands: [lsort [dict keys $providers]]"
        return 0
    }
    set sub [lindex $argv 0]
    if {![dict exists $providers $sub]} {
        uscurve::puts_stderr "uscurve: unknown subcommand '$sub' (known: [lsort [dict keys $providers]])"
        return 2
    }
    set pkg [dict get $providers $sub]
    if {[info exists ::uscurve::load_errors($pkg)]} {
        uscurve::puts_stderr "uscurve $sub: package $pkg failed to load: $::uscurve::load_errors($pkg)"
        return 2
    }
    if {[info commands ::uscurve::cli::$sub] eq ""} {
        uscurve::puts_stderr "uscurve $sub: not provided by $pkg"
        return 2
    }
    if {$sub in $needs_kit && [info exists ::uscurve::load_errors(uscurve::kit)]} {
        uscurve::puts_stderr "uscurve $sub: package uscurve::kit failed to load: $::uscurve::load_errors(uscurve::kit)"
        return 2
    }
    # SUBCOMMAND -help: its usage string, nothing run
    if {[uscurve::help_requested uscurve::cli::$sub [lrange $argv 1 end]]} { return 0 }
    if {[catch {
        if {$sub in $needs_kit} { kit_ready }
        ::uscurve::cli::$sub {*}[lrange $argv 1 end]
    } rc opts]} {
        if {[dict get $opts -errorcode] eq "USCURVE"} {
            uscurve::puts_stderr "uscurve $sub: $rc"
        } else {
            uscurve::puts_stderr "uscurve $sub: [dict get $opts -errorinfo]"
        }
        return 1
    }
    if {[string is integer -strict $rc]} { return $rc }
    return 0
}
