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
# The corners the suite characterises afresh: 1.80 V, the corner that ships a Liberty, and
# one of the supplies below it. The committed samples (one per supply of spec supplies_v,
# tt, 25 C) are checked as they are at every supply (tests/samples.test).
set ::fresh_new tt_025C_0v60
set ::fresh_corners [list tt_025C_1v80 $::fresh_new]
set ::sample_corners {tt_025C_1v80 tt_025C_1v20 tt_025C_0v80 tt_025C_0v60 tt_025C_0v40}
# The committed samples of the temperature and process corners, each holding the spine and
# xnor2_1 (the other corners' libraries stay in build/, their figures in the reports).
set ::corner_samples {tt_n40C_1v80 tt_125C_1v80 tt_n40C_0v40 tt_125C_0v40 ss_100C_1v60 ff_n40C_1v95}
set ::corner_sample_cells [uscurve::full_names [concat [uscurve::spec cells spine] xnor2_1]]
# what a command run without -corners takes here (bin/uscurve all, check, ring, report)
set ::env(USCURVE_CORNERS) $::fresh_corners
# the direct decks check a fixed sample of 40 off-grid points per cell here (evenly spread
# over the rule's list); bin/uscurve all, outside the suite, checks every one
set ::env(USCURVE_DIRECT_POINTS) 40
# The fixed sample the tests characterise afresh, at those corners: the spine (the rings'
# cells), o21ai_2 (B1 has three side-input states) and xnor2_1 (non-unate: A and B are
# positive unate in one state, negative in the other). The library's other cells
# (clkinv_8, a22oi_1, mux2i_1, buf_2) are checked in the committed samples against
# direct decks at a fixed sample of points (tests/samples.test).
set ::ci_cells [uscurve::char::full_names {inv_2 nand2_1 nor2_1 o21ai_2 xnor2_1}]
set ::env(USCURVE_CELLS) $::ci_cells
set ::rest_cells [lmap c [uscurve::char::full_names [uscurve::spec cells usable]] {expr {$c in $::ci_cells ? [continue] : $c}}]
