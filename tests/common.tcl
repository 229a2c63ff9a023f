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
# The fixed sample the tests characterise afresh, at both corners: the spine (the rings'
# cells), o21ai_2 (B1 has three side-input states) and xnor2_1 (non-unate: A and B are
# positive unate in one state, negative in the other). The library's other cells
# (clkinv_8, a22oi_1, mux2i_1, buf_2) are checked in the committed samples against
# direct decks at a fixed sample of points (tests/samples.test).
set ::ci_cells [uscurve::char::full_names {inv_2 nand2_1 nor2_1 o21ai_2 xnor2_1}]
set ::env(USCURVE_CELLS) $::ci_cells
set ::rest_cells [lmap c [uscurve::char::full_names [uscurve::spec cells usable]] {expr {$c in $::ci_cells ? [continue] : $c}}]
