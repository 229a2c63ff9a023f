# uscurve::report -- gates, figures and the report.
#
# Gates. Every bound in uscurve is one of two kinds, both from the spec:
#   within GOT REF REL ?ABS?   |GOT - REF| <= max(REL * |REF|, ABS)  (relative with an absolute floor)
#   at_most VALUE BOUND        VALUE <= BOUND                          (a figure against its bound)
# `check` returns a dict {figure got ref err err_rel bound_rel bound_abs pass} and is what
# the tests and the report use, so one function decides every pass or fail.
#
# Figures. `record FIGURE DICT` keeps a measured figure (with its bound, the command that
# made it, the corner, cell, arc class ...) in build/figures/<FIGURE>.tcl (while `all` runs,
# in its folder aside: see uscurve::cli::all); `figures` reads them all back;
# `uscurve::cli::report` writes reports/cells.md from them (and refuses when there are none).
# `record_fault FAULT CAUGHT ...` records a planted fault's verdict (the tests that plant
# them call it).
#
#   uscurve::report::unmet          the figures measured and not met (report/unmet_figures.tcl),
#                                   {figure measured bound reason} per row; the whole unmet
#                                   list, with the deliverables not built, is uscurve::unmet

package require uscurve::core
package provide uscurve::report 0.1

namespace eval uscurve::report {
    # the folder `all` records its figures in while it runs ("": build/figures)
    variable staging ""
}

proc uscurve::report::within {got ref rel {abs 0.0}} {
    return [expr {abs($got - $ref) <= max($rel * abs($ref), $abs)}]
}

proc uscurve::report::at_most {value bound} {
    return [expr {$value <= $bound}]
}

proc uscurve::report::rel_err {got ref} {
    if {$ref == 0} { return [expr {$got == 0 ? 0.0 : Inf}] }
    return [expr {double($got - $ref) / abs($ref)}]
}

proc uscurve::report::check {figure got ref rel {abs 0.0}} {
    set err [expr {$got - $ref}]
    return [dict create figure $figure got $got ref $ref err $err err_rel [rel_err $got $ref] \
                bound_rel $rel bound_abs $abs pass [within $got $ref $rel $abs]]
}

# Worst of a list of checks: the one with the largest error relative to its own bound.
proc uscurve::report::worst {checks} {
    set w {}
    set wr -1
    foreach c $checks {
        set lim [expr {max([dict get $c bound_rel] * abs([dict get $c ref]), [dict get $c bound_abs])}]
        set r [expr {$lim > 0 ? abs([dict get $c err]) / $lim : Inf}]
        if {$r > $wr} { set wr $r; set w $c }
    }
    return $w
}

proc uscurve::report::median {values} {
    set s [lsort -real $values]
    set n [llength $s]
    if {$n == 0} { uscurve::fail "median of no values" }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n/2 - 1}]] + [lindex $s [expr {$n/2}]]) / 2.0}]
}

# Histogram text of values (fractions) into bins of width w: "-0.10..-0.05 ###  3"
proc uscurve::report::histogram {values {w 0.05}} {
    set counts {}
    foreach v $values {
        set b [expr {int(floor($v / $w))}]
        dict incr counts $b
    }
    set out {}
    foreach b [lsort -integer [dict keys $counts]] {
        set n [dict get $counts $b]
        lappend out [format "%+6.0f%%..%+4.0f%% %-30s %3d" [expr {$b * $w * 100}] [expr {($b + 1) * $w * 100}] \
                         [string repeat # [expr {min($n, 30)}]] $n]
    }
    return [join $out \n]
}

proc uscurve::report::figures_dir {} {
    variable staging
    if {$staging ne ""} {
        file mkdir $staging
        return $staging
    }
    return [uscurve::build_dir figures]
}

# The record (file) name of a figure name: "/" as ".", an arc's "|", "&", "!" as "+", "_",
# "-" (direct_worst/tt_025C_1v80/C/A|!B/cell_rise -> direct_worst.tt_025C_1v80.C.A+-B.cell_rise).
proc uscurve::report::record_name {figure} {
    return [string map {/ . | + & _ ! -} $figure]
}

proc uscurve::report::record {figure data} {
    if {![regexp {^[A-Za-z0-9_.+-]+$} $figure]} { uscurve::fail "bad figure name '$figure'" }
    uscurve::write_file [file join [figures_dir] $figure.tcl] [dict merge [dict create figure $figure] $data]
    return $figure
}

# Into the figures folder of this run (the staging folder of `all`), the figures of FROM
# of the kinds `all` does not measure, when this run recorded none of them: the planted
# faults the test suite catches (kind fault) stay recorded when `all` replaces its own.
# Anything else of an earlier run goes.
proc uscurve::report::carry_over {from {kinds {fault}}} {
    set here [figures_dir]
    if {[file normalize $from] eq [file normalize $here]} return
    package require uscurve::unmet
    set made [lsort -unique [lmap f [figures] {uscurve::unmet::kind_of $f}]]
    foreach p [glob -nocomplain -directory $from *.tcl] {
        set f [uscurve::read_file $p]
        set k [uscurve::unmet::kind_of $f]
        if {$k ni $kinds || $k in $made || [file exists [file join $here [file tail $p]]]} continue
        file copy $p [file join $here [file tail $p]]
    }
}

# A planted fault's figure (kind fault, record fault.FAULT): caught 1 when it failed on a
# value outside the tolerance on the arc it was planted on (then status pass: the gate
# did its work), with what was measured there; args: more keys (arc measured bound ...).
proc uscurve::report::record_fault {fault caught args} {
    # not caught: unmet where the figure says where and why it was missed (the unmet
    # list's fault row gives it), else failed
    set missed [expr {[dict exists $args missed] && [dict get $args missed] ne ""}]
    return [record fault.$fault [dict create kind fault fault $fault caught [expr {$caught ? 1 : 0}] \
        status [expr {$caught ? "pass" : ($missed ? "unmet" : "fail")}] {*}$args]]
}

proc uscurve::report::figures {} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [figures_dir] *.tcl]] {
        lappend out [uscurve::read_file $f]
    }
    return $out
}

proc uscurve::report::unmet {} {
    return [uplevel #0 [list source [file join [uscurve::root] report unmet_figures.tcl]]]
}

# ------------------------------------------------------------------ the report

# A figure's verdict: its own status, failure count or pass flag.
proc uscurve::report::verdict {f} {
    if {[dict exists $f status]} { return [dict get $f status] }
    if {[dict exists $f failures]} { return [expr {[dict get $f failures] == 0 ? "pass" : "fail"}] }
    if {[dict exists $f pass]} { return [expr {[dict get $f pass] ? "pass" : "fail"}] }
    return ""
}

proc uscurve::report::pct {x} {
    if {![string is double -strict $x]} { return $x }
    return [format "%+.2f %%" [expr {100.0 * $x}]]
}

# The value a figure reports and its bound, as text.
proc uscurve::report::measured_text {f} {
    foreach k {measured error value} {
        if {[dict exists $f $k]} {
            set v [dict get $f $k]
            if {[dict exists $f unit]} { return "[format %.4g $v] [dict get $f unit]" }
            if {[string is double -strict $v] && abs($v) < 10} { return [pct $v] }
            return $v
        }
    }
    return ""
}

proc uscurve::report::bound_text {f} {
    set b ""
    if {[dict exists $f bound]} {
        set v [dict get $f bound]
        if {[dict exists $f unit]} {
            set b "[format %.4g $v] [dict get $f unit]"
        } elseif {[string is double -strict $v] && abs($v) < 10} {
            set b "[format %.4g [expr {100.0 * $v}]] %"
        } else {
            set b $v
        }
    }
    foreach k {bound_abs bound_abs_s} {
        if {[dict exists $f $k] && [dict get $f $k] > 0} {
            append b " or [format %.3g [expr {[dict get $f $k] * 1e12}]] ps"
            break
        }
    }
    return $b
}

# reports/cells.md: one table per corner (a row per arc: cell, related pin and state;
# per entry the shipped median and the direct worst, with their point counts), a table
# per corner of the cell-level figures (CCS, capacitances, leakage, density), the terms
# in one line each, and the unmet list once (uscurve::unmet: the figures not met and the
# deliverables not built). The shipped medians only at a corner that ships a Liberty.
# Renders the recorded figures only. Returns {verdicts {VERDICT N ...} unmet ROWS}.
uscurve::define_cmd_args "uscurve::report::write_cells" {path (-cells cells -corners corners | -plan {corner cells ...}) -command text}
proc uscurve::report::write_cells {path args} {
    package require uscurve::unmet
    uscurve::parse_key_args uscurve::report::write_cells args keys {-cells -corners -plan -command}
    set figs {}
    foreach f [figures] { dict set figs [dict get $f figure] $f }
    set counts [verdict_counts [dict values $figs]]
    if {[info exists keys(-plan)]} {
        set plan $keys(-plan)
    } else {
        set plan {}
        foreach c $keys(-corners) { dict set plan $c $keys(-cells) }
    }
    set keys(-corners) [dict keys $plan]
    # every cell of the run, in the order the plan first names them
    set cells {}
    dict for {c cs} $plan { foreach x $cs { if {$x ni $cells} { lappend cells $x } } }
    set lib [uscurve::spec library]
    set entries {cell_rise cell_fall rise_transition fall_transition}
    set g [uscurve::spec gates]
    set out {}
    set sets [dict create]
    dict for {c cs} $plan { dict lappend sets $cs $c }
    lappend out "# uscurve: [llength $cells] cells of $lib at [llength $plan] corners" ""
    if {[dict size $sets] > 1} {
        dict for {cs cn} $sets {
            lappend out "- [llength $cs] cells ([join [lmap c $cs {string map [list ${lib}__ {}] $c}] {, }]) at [join $cn {, }]"
        }
        lappend out ""
    } else {
        lappend out "Corners: [join $keys(-corners) {, }]." ""
    }
    lappend out "Made by `$keys(-command)` from the figures it recorded; `bin/uscurve report` renders them again." \
        "Cells: [join [lmap c $cells {string map [list ${lib}__ {}] $c}] {, }]. Verdicts over every figure:\
         [verdict_line $counts]." ""
    lappend out "## Terms" "" \
        "- **arc**: related pin and side-input state (`A (!B)`: pin A with B low, the group's `when`); a pin with one sensitising state has one group without `when`; `dflt+`/`dflt-` is the group without `when` beside conditional ones (positive/negative unate), at each table point the state whose delay is largest there." \
        "- **arc class**: cell x arc x entry (cell_rise, cell_fall, rise_transition, fall_transition)." \
        "- **shipped median**: median over the shipped table's index points of (ours - kit) / kit; gated (|median| <= [expr {100 * [dict get $g shipped_median_rel extracted]}] %) for the kit's state, the state whose four tables are closest to the kit's (marked `*`); other states and default groups are reported (in parentheses)." \
        "- **direct worst**: the largest relative error over the off-grid points (each grid cell's geometric midpoint and 4 seeded points) of OpenSTA on our Liberty, the state tied by set_case_analysis, against an independent ngspice deck; gate max([expr {100 * [dict get $g direct_worst rel]}] %, [expr {[dict get $g direct_worst abs_s] * 1e12}] ps) at every point." \
        "- **widened class bound** (w): a class over its gate passing on a bound at most [dict get $g class_bound_max_factor] x the gate's, whose measured reason holds (sta/class_bounds.tcl)." \
        "- **unmet** (u): over its bound and a row of the figures not met (report/unmet_figures.tcl) with this value; **x**: failed." \
        "- **ccs_ceff**: OpenSTA's CCS delay calculator with a pi load against ngspice with the same load, delay and slew at the driver pin and the far end (worst of 5 loads per arc and edge)." \
        "- **CCS charge**: each output_current vector's charge against C_load x supply (gate [expr {100 * [dict get $g ccs_charge_rel]}] %); **caps**: pin and receiver capacitances against an independent charge integration (same gate)." \
        "- **leakage**: each state's leakage_power against an independent DC deck (gate [expr {100 * [dict get $g leakage_rel]}] %); **ours/kit**: the ratio to the kit's state values (reported)." ""
    set rows [uscurve::unmet::rows]
    lappend out "## Unmet ([llength $rows])" "" "[uscurve::unmet::count_line $rows]." ""
    if {[llength $rows]} {
        lappend out "| kind | item | what |" "|---|---|---|"
        foreach row $rows { lassign $row a b c; lappend out "| $a | [cell_md $b] | [cell_md $c] |" }
    } else {
        lappend out "None: every deliverable is built and every figure met."
    }
    lappend out ""
    foreach corner $keys(-corners) {
        set cells [dict get $plan $corner]
        set xmark [extrapolation_mark $corner]
        # the shipped medians: only at a corner that ships a Liberty, and its own
        set shipped [expr {[dict get [uscurve::corner $corner] shipped] ne ""}]
        lappend out "## $corner: NLDM per arc[extrapolation_mark $corner]" ""
        if {!$shipped} { lappend out "No Liberty ships at $corner: no shipped column." "" }
        set hdr "| cell | arc |"; set sep "|---|---|"
        foreach e $entries {
            if {$shipped} { append hdr " $e shipped |"; append sep "---|" }
            append hdr " $e direct |"; append sep "---|"
        }
        lappend out "$hdr n [expr {$shipped ? "shipped / direct" : "direct"}] |" "$sep---|"
        foreach cell $cells {
            set arcs {}
            dict for {n f} $figs {
                if {[string match "direct_worst/$corner/$cell/*" $n]} { dict set arcs [lindex [split $n /] 3] 1 }
            }
            foreach arc [dict keys $arcs] {
                set row "| [string map [list ${lib}__ {}] $cell]$xmark | [arc_label $arc] |"
                set ns ""; set nd ""
                foreach e $entries {
                    set sf "shipped_median_rel/$corner/extracted/$cell/$arc/$e"
                    if {!$shipped} {
                    } elseif {[dict exists $figs $sf] && (![dict exists $figs $sf corner] || [dict get $figs $sf corner] eq $corner)} {
                        set f [dict get $figs $sf]
                        set t [format %+.1f%% [expr {100 * [dict get $f median]}]]
                        if {[dict exists $f gated] && ![dict get $f gated]} { set t "($t)" } else { append t "*" }
                        append row " $t[mark $f] |"
                        set ns [dict get $f n]
                    } else {
                        append row " |"
                    }
                    set df "direct_worst/$corner/$cell/$arc/$e"
                    if {[dict exists $figs $df]} {
                        set f [dict get $figs $df]
                        append row " [format %+.1f%% [expr {100 * [dict get $f measured]}]][mark $f] |"
                        set nd [dict get $f n]
                    } else {
                        append row " |"
                    }
                }
                lappend out "$row [expr {$shipped ? "[expr {$ns eq "" ? "-" : $ns}] / $nd" : $nd}] |"
            }
        }
        lappend out "" "## $corner: per cell[extrapolation_mark $corner]" ""
        lappend out "| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |" \
            "|---|---|---|---|---|---|---|---|---|"
        foreach cell $cells {
            set r "| [string map [list ${lib}__ {}] $cell]$xmark |"
            append r " [fig_pct $figs ccs_charge_${corner}_$cell] |"
            append r " [fig_pct $figs ccs_vector_delay_${corner}_$cell] / [fig_pct $figs ccs_vector_slew_${corner}_$cell] |"
            append r " [fig_pct $figs ccs_ceff/$corner/$cell/delay_drv] / [fig_pct $figs ccs_ceff/$corner/$cell/delay_far] |"
            append r " [fig_pct $figs ccs_ceff/$corner/$cell/slew_drv] / [fig_pct $figs ccs_ceff/$corner/$cell/slew_far] |"
            set caps [lmap {n f} $figs { if {![string match cap_${corner}_${cell}_* $n]} continue; set f }]
            if {[llength $caps]} {
                set w [lindex [lsort -real -decreasing -command {apply {{a b} {expr {abs([dict get $a measured]) < abs([dict get $b measured]) ? -1 : 1}}}} $caps] 0]
                append r " [format %+.2f%% [expr {100 * [dict get $w measured]}]][mark_all $caps] |"
            } else {
                append r " |"
            }
            append r " [fig_pct $figs leakage_${corner}_$cell] |"
            if {[dict exists $figs leakage_kit_${corner}_$cell]} {
                set f [dict get $figs leakage_kit_${corner}_$cell]
                append r " [format {%.2f (%.3g..%.3g)} [dict get $f ratio_median] [dict get $f ratio_min] [dict get $f ratio_max]] |"
            } else {
                append r " - |"
            }
            set b [lmap {n f} $figs { if {![string match bytes_per_timing_group.$corner.extracted.$cell $n]} continue; set f }]
            append r " [expr {[llength $b] ? [format %.0f [dict get [lindex $b 0] measured]] : {}}] |"
            lappend out $r
        }
        lappend out ""
    }
    lappend out "## Histograms" "" \
        "Error histograms per arc class (shipped tables, direct decks at every corner) are drawn as PNG files in build/report/ by \`bin/uscurve histograms\` (gnuplot); they are not committed." ""
    uscurve::write_file $path "[join $out \n]\n"
    return [dict create verdicts $counts unmet $rows]
}

# The mark of a corner characterised by model extrapolation (a temperature outside spec
# temperature_range_c): on every report row of that corner.
proc uscurve::report::extrapolation_mark {corner} {
    return [expr {[dict get [uscurve::corner $corner] extrapolated] ? " (model extrapolation)" : ""}]
}

# Figures counted by verdict: {pass N unmet N widened N reported N fail N {} N}.
proc uscurve::report::verdict_counts {figs} {
    set counts {}
    foreach v {pass unmet widened reported fail} { dict set counts $v 0 }
    foreach f $figs { dict incr counts [verdict $f] }
    return $counts
}

# The counts in words: "1221 passed, 28 unmet, 5 widened, 200 reported, 0 failed, 15
# recorded with no gate".
proc uscurve::report::verdict_line {counts} {
    set words {pass passed unmet unmet widened {on a widened class bound} reported {reported (no gate)} fail failed {} {recorded with no verdict}}
    set parts {}
    dict for {k n} $counts {
        if {$k eq "" && !$n} continue
        lappend parts "$n [expr {[dict exists $words $k] ? [dict get $words $k] : $k}]"
    }
    return [join $parts {, }]
}

# An arc id as the report writes it: "A|default|positive_unate" -> "A dflt+".
proc uscurve::report::arc_label {id} {
    if {[regexp {^(.*)\|default\|(positive|negative)_unate$} $id -> p s]} { return "$p dflt[expr {$s eq "positive" ? "+" : "-"}]" }
    if {[regexp {^([^|]+)\|(.+)$} $id -> p w]} { return "$p ($w)" }
    return $id
}

# Text for a markdown table cell: a "|" escaped.
proc uscurve::report::cell_md {text} { return [string map {| \\|} $text] }

# The verdict mark of a figure: "" pass or reported, w widened, u unmet, x fail.
proc uscurve::report::mark {f} {
    return [dict get {pass "" reported "" widened " w" unmet " u" fail " x" "" ""} [verdict $f]]
}

proc uscurve::report::mark_all {fs} {
    set m ""
    foreach f $fs { set x [mark $f]; if {$x eq " x" || ($x ne "" && $m eq "")} { set m $x } }
    return $m
}

# A figure's measured value as a percentage with its mark, by figure name or record name.
proc uscurve::report::fig_pct {figs name} {
    set f ""
    if {[dict exists $figs $name]} { set f [dict get $figs $name] }
    if {$f eq ""} {
        dict for {n g} $figs { if {[dict exists $g figure] && [dict get $g figure] eq $name} { set f $g; break } }
    }
    if {$f eq "" || ![dict exists $f measured] || ![string is double -strict [dict get $f measured]]} { return "-" }
    return "[format %+.2f%% [expr {100 * [dict get $f measured]}]][mark $f]"
}

# PNG histograms of the error of every arc class with recorded errors (shipped and
# direct figures), drawn by gnuplot into DIR (default build/report): one file per
# class. Returns the files written.
# gnuplot on a script written to GPF; WHAT names the drawing in the error when gnuplot is
# missing or fails.
proc uscurve::report::gnuplot {gpf script what} {
    set gp [auto_execok gnuplot]
    if {$gp eq ""} { uscurve::fail "gnuplot not found on PATH: it draws $what (apt-get install gnuplot-nox)" }
    uscurve::write_file $gpf $script
    if {[catch {exec {*}$gp $gpf 2>@1} err]} { uscurve::fail "gnuplot on $gpf: $err" }
}

proc uscurve::report::histograms {{dir {}}} {
    if {$dir eq ""} { set dir [uscurve::build_dir report] }
    if {[auto_execok gnuplot] eq ""} { uscurve::fail "gnuplot not found on PATH: it draws the histograms (apt-get install gnuplot-nox)" }
    file mkdir $dir
    set script "set terminal pngcairo size 640,400\nset yrange \[0:*\]\nset style fill solid 0.6\nset boxwidth 0.9 relative\nset xlabel 'relative error (%)'\nset ylabel 'points'\n"
    set files {}
    foreach f [figures] {
        if {![dict exists $f errors] || ![llength [dict get $f errors]]} continue
        set name [regsub -all {[^A-Za-z0-9_.+-]} [record_name [dict get $f figure]] _]
        set data [file join $dir $name.dat]
        set bins {}
        foreach e [dict get $f errors] {
            if {![string is double -strict $e] || $e != $e || abs($e) > 1e6} continue
            dict incr bins [expr {int(floor(100.0 * $e))}]
        }
        if {![dict size $bins]} continue
        uscurve::write_file $data [join [lmap b [lsort -integer [dict keys $bins]] {format "%g %d" [expr {$b + 0.5}] [dict get $bins $b]}] \n]\n
        set png [file join $dir $name.png]
        append script "set output '$png'\nset title '[string map {' {}} [dict get $f figure]]' noenhanced\nplot '$data' using 1:2 with boxes notitle\n"
        lappend files $png
    }
    gnuplot [file join $dir histograms.gp] $script "the histograms"
    return $files
}

uscurve::define_cmd_args "uscurve::cli::histograms" {[-dir folder]}
proc uscurve::cli::histograms {args} {
    set cmd uscurve::cli::histograms
    uscurve::parse_key_args $cmd args keys {-dir}
    uscurve::check_argc_eq0 $cmd $args
    set files [uscurve::report::histograms [expr {[info exists keys(-dir)] ? $keys(-dir) : ""}]]
    if {![llength $files]} { uscurve::fail "no recorded figure has errors to draw (bin/uscurve all records them)" }
    puts "[llength $files] histograms in [file dirname [lindex $files 0]]"
    return 0
}

uscurve::define_cmd_args "uscurve::cli::report" {[-file reports/cells.md] [-cells {cell ...}] [-corners {corner ...}]}
proc uscurve::cli::report {args} {
    set cmd uscurve::cli::report
    uscurve::parse_key_args $cmd args keys {-file -cells -corners}
    uscurve::check_argc_eq0 $cmd $args
    set f [expr {[info exists keys(-file)] ? $keys(-file) : [file join [uscurve::root] reports cells.md]}]
    set cells [expr {[info exists keys(-cells)] ? [uscurve::kit::check_cells $keys(-cells)] : {}}]
    set corners [expr {[info exists keys(-corners)] ? $keys(-corners) : {}}]
    set plan [uscurve::kit::plan $cells $corners]
    uscurve::report::writable $f
    # a report of nothing would only replace the one there
    if {![llength [glob -nocomplain -directory [uscurve::report::figures_dir] *.tcl]]} {
        uscurve::fail "no recorded figures in [uscurve::report::figures_dir] (bin/uscurve all records them); $f left as it was"
    }
    set r [uscurve::report::write_cells $f -plan $plan -command "bin/uscurve all"]
    puts "$f written"
    puts "figures: [uscurve::report::verdict_line [dict get $r verdicts]]"
    puts [uscurve::unmet::count_line [dict get $r unmet]]
    return 0
}

# ------------------------------------------------------------------ the main job

# An error unless PATH can be written: not a folder, its folder made and writable.
proc uscurve::report::writable {path} {
    if {[file isdirectory $path]} { uscurve::fail "$path: is a directory, not a report file" }
    set d [file dirname [file normalize $path]]
    if {[catch {file mkdir $d} err]} { uscurve::fail "$path: cannot make its folder: $err" }
    if {![file writable $d]} { uscurve::fail "$path: folder $d is not writable" }
    if {[file exists $path] && ![file writable $path]} { uscurve::fail "$path: not writable" }
    return $path
}

# The main job. Its figures are recorded in a folder aside (build/figures.run<pid>); only
# when every step has passed are the report written and the new figures put in the place
# of build/figures. A failed step leaves the report and the figures of an earlier run as
# they were, and is an error naming the steps (a non-zero exit). (Liberty files are each
# written whole, atomically, when their corner is characterised.) The kit, the corners
# and the report's folder are checked before any step runs.
# A figure given as a dict or by its recorded name.
proc uscurve::report::read_figure {f} {
    if {[llength $f] > 1} { return $f }
    set path [file join [figures_dir] $f.tcl]
    if {![file exists $path]} { uscurve::fail "no recorded figure $f" }
    return [uscurve::read_file $path]
}

# Verdict of a figure against the unmet list: pass when met (and then it must not be
# listed), unmet when not met and listed with this measured value (within half a percent
# of it), fail otherwise. Returns {status why}.
proc uscurve::report::judge {figure measured met {unmet {}}} {
    if {$unmet eq ""} { set unmet [unmet] }
    set listed {}
    foreach row $unmet { if {[lindex $row 0] eq $figure} { set listed $row } }
    if {$met} {
        if {$listed ne ""} { return [list fail "$figure is met but listed in report/unmet_figures.tcl: take the row out"] }
        return [list pass ""]
    }
    if {$listed eq ""} { return [list fail "$figure measures $measured, over its bound, and is not in report/unmet_figures.tcl"] }
    set m [lindex $listed 1]
    if {![string is double -strict $m] || abs($m - $measured) > 0.005 * max(1.0, abs($m))} {
        return [list fail "report/unmet_figures.tcl says $figure measured $m; it measures $measured"]
    }
    return [list unmet [lindex $listed 3]]
}
