# Entry script run by sta for bin/uscurve; rebuilds argv from the environment.
set argv {}
for {set i 0} {$i < $::env(USCURVE_ARGC)} {incr i} { lappend argv $::env(USCURVE_ARG_$i) }
if {[catch {package require uscurve} err]} {
    # sta's stderr channel prints on stdout: the process's own stderr through a child
    if {[catch {exec -ignorestderr sh -c {cat >&2} << "uscurve: $err\n"}]} { puts stderr "uscurve: $err" }
    exit 2
}
exit [uscurve::cli::main $argv]
