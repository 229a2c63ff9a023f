# uscurve -- library characterisation inside OpenSTA.
#
# `package require uscurve` loads every concern of the pipeline:
#   liberty  parse / edit / write Liberty (uscurve::liberty)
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
        extract     uscurve::extract
        lvs         uscurve::extract
        characterize uscurve::char
        check       uscurve::sta
        ring        uscurve::ring
        report      uscurve::report
        all         uscurve::report
    }
}

foreach pkg {uscurve::kit uscurve::liberty uscurve::extract uscurve::spice
             uscurve::char uscurve::ring uscurve::sta uscurve::report} {
    if {[catch {package require $pkg} err]} {
        # A concern that fails to load is reported when its subcommand is used.
        set ::uscurve::load_errors($pkg) $err
    }
}
unset -nocomplain pkg err

proc uscurve::cli::main {argv} {
    variable providers
    if {![llength $argv] || [lindex $argv 0] in {-h -help --help help}} {
        puts "usage: uscurve SUBCOMMAND ?args?\nsubcommands: [lsort [dict keys $providers]]"
        return 0
    }
    set sub [lindex $argv 0]
    if {![dict exists $providers $sub]} {
        puts stderr "uscurve: unknown subcommand '$sub' (known: [lsort [dict keys $providers]])"
        return 2
    }
    set pkg [dict get $providers $sub]
    if {[info exists ::uscurve::load_errors($pkg)]} {
        puts stderr "uscurve $sub: package $pkg failed to load: $::uscurve::load_errors($pkg)"
        return 2
    }
    if {[info commands ::uscurve::cli::$sub] eq ""} {
        puts stderr "uscurve $sub: not provided by $pkg"
        return 2
    }
    if {[catch {::uscurve::cli::$sub {*}[lrange $argv 1 end]} rc opts]} {
        if {[dict get $opts -errorcode] eq "USCURVE"} {
            puts stderr "uscurve $sub: $rc"
        } else {
            puts stderr "uscurve $sub: $::errorInfo"
        }
        return 1
    }
    if {[string is integer -strict $rc]} { return $rc }
    return 0
}
