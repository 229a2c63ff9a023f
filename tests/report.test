# report/: reports/cells.md rendered from recorded figures, and the PNG histograms per arc
# class drawn by gnuplot. Figures recorded into a folder of this test's own.
source [file join [file dirname [info script]] common.tcl]

set dir [uscurve::build_dir tests report]
file delete -force $dir
set uscurve::report::staging [file join $dir figures]
set cell sky130_fd_sc_hd__xnor2_1
# two arc classes of one state and one default group, and a cell-level figure
foreach {arc entry m st} {A|!B cell_rise 0.031 pass A|default|positive_unate cell_fall -0.012 pass} {
    uscurve::report::record [uscurve::report::record_name direct_worst/tt_025C_1v80/$cell/$arc/$entry] \
        [dict create figure direct_worst/tt_025C_1v80/$cell/$arc/$entry kind direct_worst measured $m n 103 status $st \
             errors {0.01 0.02 0.031 -0.004 0.0}]
}
uscurve::report::record [uscurve::report::record_name shipped_median_rel/tt_025C_1v80/extracted/$cell/A|!B/cell_rise] \
    [dict create figure shipped_median_rel/tt_025C_1v80/extracted/$cell/A|!B/cell_rise median 0.022 n 49 status pass gated 1 \
         errors {0.01 0.03 -0.02 0.022}]
uscurve::report::record ccs_charge_tt_025C_1v80_$cell [dict create measured -0.0108 failures 0]

test report-cells-1 {cells.md: the arc's row carries its shipped median (the kit's state marked) and direct worst, the default group named, the cell's CCS charge} -body {
    set f [file join $dir cells.md]
    uscurve::report::write_cells $f -cells [list $cell] -corners tt_025C_1v80 -command test
    set t [uscurve::read_file $f]
    list [regexp {\| xnor2_1 \| A \(!B\) \| \+2\.2%\* \| \+3\.1% \|} $t] [regexp {\| xnor2_1 \| A dflt\+ \|} $t] \
        [regexp {\| xnor2_1 \| -1\.08% \|} $t] [regexp {## Unmet \((\d+)\)} $t -> n] [expr {$n == [llength [uscurve::unmet::rows]]}]
} -result {1 1 1 1 1}

# the same arc at 0.40 V, where no Liberty ships; the shipped figure is the 1.80 V one's
uscurve::report::record [uscurve::report::record_name direct_worst/tt_025C_0v40/$cell/A|!B/cell_rise] \
    [dict create figure direct_worst/tt_025C_0v40/$cell/A|!B/cell_rise kind direct_worst corner tt_025C_0v40 cell $cell \
         measured 0.027 n 169 status pass]

test report-cells-noshipped {at a corner that ships no Liberty (0.40 V) the table has no shipped column and shows no shipped median; at 1.80 V it has} -body {
    set f [file join $dir cells_0v40.md]
    uscurve::report::write_cells $f -cells [list $cell] -corners {tt_025C_1v80 tt_025C_0v40} -command test
    set t [uscurve::read_file $f]
    set i [string first "## tt_025C_0v40: NLDM per arc" $t]
    set t04 [string range $t $i [string first "## tt_025C_0v40: per cell" $t]]
    set t18 [string range $t [string first "## tt_025C_1v80: NLDM per arc" $t] $i]
    list [regexp {No Liberty ships at tt_025C_0v40: no shipped column} $t04] \
        [llength [regexp -all -inline {shipped} [regsub {No Liberty ships[^\n]*} $t04 {}]]] \
        [regexp {\| xnor2_1 \| A \(!B\) \| \+2\.7% \| \| \| \| 169 \|} $t04] [regexp {\+2\.2%} $t04] \
        [regexp {\| cell_rise shipped \| cell_rise direct \|} $t18] [regexp {\| xnor2_1 \| A \(!B\) \| \+2\.2%\* \| \+3\.1% \|} $t18]
} -result {1 0 1 0 1 1}

test report-verdict-line {the verdict counts in words, every verdict named, figures with none counted apart} -body {
    uscurve::report::verdict_line [uscurve::report::verdict_counts [list {pass 1} {pass 0} {status unmet} {status widened} {status reported} {failures 0} {measured 3}]]
} -result {2 passed, 1 unmet, 1 on a widened class bound, 1 reported (no gate), 1 failed, 1 recorded with no verdict}

test report-histograms-1 {a PNG per arc class with recorded errors, drawn by gnuplot} -body {
    set files [uscurve::report::histograms [file join $dir png]]
    set png 0
    foreach f $files {
        set fh [open $f rb]; set head [read $fh 8]; close $fh
        if {$head eq "\x89PNG\r\n\x1a\n"} { incr png }
    }
    list [llength $files] $png
} -result {3 3}

test report-histograms-nognuplot {without gnuplot on PATH: an error naming it} -setup {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    auto_reset
} -body {
    uscurve::report::histograms [file join $dir png2]
} -cleanup {
    set ::env(PATH) $path
    auto_reset
} -returnCodes error -match glob -result {gnuplot not found on PATH*}

set uscurve::report::staging ""
cleanupTests
