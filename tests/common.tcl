# Shared set-up for the tcltest files; each test file sources this first.
package require tcltest
namespace import -force tcltest::*
tcltest::configure -verbose {error} {*}$argv
package require uscurve
set ::spec [uscurve::spec]
# assert a relative or absolute bound: |got-ref| <= max(rel*|ref|, abs)
proc within {got ref rel {abs 0}} {
    expr {abs($got - $ref) <= max($rel * abs($ref), $abs)}
}
