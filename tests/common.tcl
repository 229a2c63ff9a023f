# Shared set-up for the tcltest files; each test file sources this first.
package require tcltest
namespace import -force tcltest::*
tcltest::configure -verbose {error} {*}$argv
package require uscurve
# a scratch folder of this test file's own, so files other runs create are not "left behind"
set ::test_name [expr {[info exists ::env(USCURVE_TEST)] ? $::env(USCURVE_TEST) : "adhoc"}]
tcltest::configure -tmpdir [uscurve::build_dir tcltest $::test_name]
set ::spec [uscurve::spec]
# |got-ref| <= max(rel*|ref|, abs): the project's one gate function
interp alias {} within {} uscurve::report::within
