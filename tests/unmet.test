# uscurve::unmet: the one list of figures not met and deliverables not built. On evidence
# made here (every deliverable built, then one item taken away at a time) and on what the
# project holds now (bin/uscurve unmet).
source [file join [file dirname [info script]] common.tcl]
package require uscurve::unmet

namespace eval ::um {
    variable lib [uscurve::spec library]
    variable d [uscurve::spec deliverables]
    variable corners [uscurve::spec corners]
    variable cells [uscurve::full_names [uscurve::spec cells usable]]
    variable ring_cells [dict get $d rings cells]
    variable gates {direct_worst ccs_charge cap leakage shipped_median_rel}
}

# The corner of the spec at a process, temperature and supply.
proc ::um::corner_at {t v} { uscurve::unmet::corner_at $::um::corners tt $t $v }

# Figures that build every cell's gates at every corner of a library.
proc ::um::library_figures {cells corners} {
    set out {}
    dict for {corner c} $corners {
        foreach cell $cells {
            foreach g $::um::gates {
                if {$g eq "shipped_median_rel" && [dict get $c shipped] eq ""} continue
                lappend out [dict create figure $g/$corner/$cell kind $g corner $corner cell $cell status pass]
            }
        }
    }
    return $out
}

# Evidence in which every deliverable of the spec is built (the figures not met aside).
proc ::um::complete {} {
    variable d
    set figs [library_figures $::um::cells $::um::corners]
    set samples {}
    dict for {corner c} $::um::corners { dict set samples uscurve_${::um::lib}__$corner.lib $::um::cells }
    dict for {kit k} [dict get $d kits] {
        lappend figs {*}[library_figures [dict get $k cells] [dict get $k corners]]
        dict for {corner c} [dict get $k corners] {
            dict set samples uscurve_[dict get $k library]__$corner.lib [dict get $k cells]
        }
    }
    foreach cell $::um::ring_cells {
        foreach v [uscurve::spec supplies_v] {
            set corner [corner_at 25 $v]
            foreach n [uscurve::spec ring_stages] {
                foreach g {figures ring_f sta_period} {
                    set f [dict create figure ring.$corner.$cell.s$n.$g kind ring corner $corner cell $cell stages $n pass 1]
                    if {$g ne "figures"} { dict set f gate $g }
                    lappend figs $f
                }
            }
        }
        foreach t [uscurve::spec temperatures_c] {
            foreach v [uscurve::spec supplies_v] {
                foreach g {vtc_nmh vtc_nml} {
                    lappend figs [dict create figure nm.$t.$v.$cell.$g kind ring corner [corner_at $t $v] cell $cell \
                                      stages 3 gate $g pass 1]
                }
            }
        }
    }
    foreach fault [dict keys [uscurve::spec faults]] {
        lappend figs [dict create figure fault.$fault kind fault fault $fault caught 1 status pass]
    }
    lappend figs [dict create figure readers.x kind readers formats [dict get $d formats] sta_ok 1 pass 1]
    return [dict create figures $figs samples $samples reports [dict get $d reports] commands [dict get $d commands]]
}

# The evidence with the figures that match PATTERN ({key value ...}, every pair) left out.
proc ::um::without {ev args} {
    set figs [lmap f [dict get $ev figures] {
        set all 1
        foreach {k v} $args { if {![dict exists $f $k] || [dict get $f $k] ne $v} { set all 0 } }
        expr {$all ? [continue] : $f}
    }]
    dict set ev figures $figs
    return $ev
}

# Rows of EV that are not rows of BASE, and the other way round.
proc ::um::delta {base ev} {
    set a [uscurve::unmet::rows $base]
    set b [uscurve::unmet::rows $ev]
    list [lmap r $b { expr {$r in $a ? [continue] : $r} }] [lmap r $a { expr {$r in $b ? [continue] : $r} }]
}

set ::um::full [::um::complete]
set ::um::nfig [llength [uscurve::report::unmet]]

test unmet-complete {every deliverable built: the list holds only the figures not met, each once, in the list's order} -body {
    set rows [uscurve::unmet::rows $::um::full]
    list [lsort -unique [lmap r $rows {lindex $r 0}]] [expr {[llength $rows] == $::um::nfig}] \
        [expr {[lmap r $rows {lindex $r 1}] eq [lmap r [uscurve::report::unmet] {lindex $r 0}]}]
} -result {figure 1 1}

test unmet-empty {every deliverable built and no figure left unmet: the list is empty, its count line says 0 rows} -body {
    set saved [info body uscurve::report::unmet]
    proc uscurve::report::unmet {} { return {} }
    try {
        set rows [uscurve::unmet::rows $::um::full]
        list [llength $rows] [uscurve::unmet::count_line $rows]
    } finally {
        proc uscurve::report::unmet {} $saved
    }
} -result {0 {unmet: 0 figure not met, 0 command, 0 library corner, 0 ring (cell, supply), 0 noise-margin (supply, temperature), 0 report, 0 fault, 0 format, 0 kit corner (0 rows)}}

# --- one item planted missing at a time: its row appears, the others stay ------------

test unmet-plant-corner-figures {one cell's figures at one corner gone: one library row naming that corner, the cell and every gate it lacks} -body {
    set c sky130_fd_sc_hd__a22oi_1
    ::um::delta $::um::full [::um::without $::um::full corner tt_025C_0v60 cell $c]
} -result {{{library tt_025C_0v60 {no recorded figure of: a22oi_1 (direct decks, CCS charge, capacitances, state leakage)}}} {}}

test unmet-plant-corner-all {a corner's figures all gone: its library row names all nine cells, its noise-margin row the ring cells} -body {
    ::um::delta $::um::full [::um::without $::um::full corner tt_125C_1v20]
} -result [list [list [list library tt_125C_1v20 "no recorded figure of: [join [lmap c $::um::cells {string cat [string map [list ${::um::lib}__ {}] $c] { (direct decks, CCS charge, capacitances, state leakage)}}] {; }]"] \
                      {noise_margin {1.20 V, 125 C (tt_125C_1v20)} {VTC noise margins against the direct DC sweep not built: inv_2 nand2_1 nor2_1}}] {}]

test unmet-plant-shipped {the shipped median is a gate only where the corner ships a Liberty: gone at tt_025C_1v80 it is a row} -body {
    lindex [::um::delta $::um::full [::um::without $::um::full kind shipped_median_rel corner tt_025C_1v80 cell sky130_fd_sc_hd__buf_2]] 0
} -result {{library tt_025C_1v80 {no recorded figure of: buf_2 (shipped median)}}}

test unmet-plant-sample {a cell not in its corner's committed sample: the row names the sample and the cell} -body {
    set ev $::um::full
    set s uscurve_sky130_fd_sc_hd__tt_025C_0v40.lib
    dict set ev samples $s [lsearch -all -inline -not -exact [dict get $ev samples $s] sky130_fd_sc_hd__mux2i_1]
    ::um::delta $::um::full $ev
} -result {{{library tt_025C_0v40 {not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_025C_0v40.lib): mux2i_1}}} {}}

test unmet-plant-fault {a fault's test gone (its figure not recorded): one fault row naming it} -body {
    set r [::um::delta $::um::full [::um::without $::um::full kind fault fault receiver_cap_swap]]
    list [lmap x [lindex $r 0] {lrange $x 0 1}] [lindex $r 1]
} -result {{{fault receiver_cap_swap}} {}}

test unmet-plant-fault-not-caught {a fault recorded but not caught is not built: one fault row (its figure is not a figure row as well)} -body {
    set ev $::um::full
    dict set ev figures [lmap f [dict get $ev figures] {
        expr {[dict exists $f fault] && [dict get $f fault] eq "unit_x1000" ? [dict merge $f {caught 0 status fail measured 0.01 bound 0.05}] : $f}
    }]
    lmap x [lindex [::um::delta $::um::full $ev] 0] {lrange $x 0 1}
} -result {{fault unit_x1000}}

test unmet-plant-fault-missed {a fault not caught with its measured reason: the fault row gives the reason} -body {
    set ev $::um::full
    dict set ev figures [lmap f [dict get $ev figures] {
        expr {[dict exists $f fault] && [dict get $f fault] eq "unit_x1000" ? [dict merge $f {caught 0 status unmet missed {at X it moves 2 %}}] : $f}
    }]
    set rows [lindex [::um::delta $::um::full $ev] 0]
    list [llength $rows] [lrange [lindex $rows 0] 0 1] [string match "*; measured: at X it moves 2 %" [lindex $rows 0 2]]
} -result {1 {fault unit_x1000} 1}

test unmet-plant-ring-stage {one ring stage count gone (nor2_1, 7 stages, 0.60 V): one ring row naming that stage count} -body {
    ::um::delta $::um::full [::um::without $::um::full kind ring cell sky130_fd_sc_hd__nor2_1 stages 7 corner [::um::corner_at 25 0.60]]
} -result {{{ring {nor2_1 at 0.60 V} {stages 7 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded)}}} {}}

test unmet-plant-ring-gate {a ring whose OpenSTA period gate is not recorded is not built} -body {
    lindex [::um::delta $::um::full [::um::without $::um::full kind ring cell sky130_fd_sc_hd__inv_2 stages 11 gate sta_period]] 0 0 1
} -result {inv_2 at 1.80 V}

test unmet-plant-noise-margin {one noise margin gone (inv_2 at 0.40 V, -40 C): one row naming the supply, temperature and cell} -body {
    ::um::delta $::um::full [::um::without $::um::full kind ring cell sky130_fd_sc_hd__inv_2 corner tt_n40C_0v40 gate vtc_nml]
} -result {{{noise_margin {0.40 V, -40 C (tt_n40C_0v40)} {VTC noise margins against the direct DC sweep not built: inv_2}}} {}}

test unmet-plant-command {a command gone: one command row} -body {
    set ev $::um::full
    dict set ev commands [lsearch -all -inline -not -exact [dict get $ev commands] subset]
    ::um::delta $::um::full $ev
} -result {{{command subset {not built: the command line has no `uscurve subset` (uscurve::cli::subset)}}} {}}

test unmet-plant-report {a report not written: one report row} -body {
    set ev $::um::full
    dict set ev reports cells
    ::um::delta $::um::full $ev
} -result {{{report scaling {not written: reports/scaling.md}}} {}}

test unmet-plant-format {a format no reader figure shows (OpenSTA warned on it): one format row} -body {
    set ev $::um::full
    dict lappend ev figures [dict create figure readers.y kind readers formats spef sta_ok 0 pass 0]
    dict set ev figures [lmap f [dict get $ev figures] { expr {[dict get $f figure] eq "readers.x" ? [dict set f formats {liberty_nldm liberty_ccs sdf}] : $f} }]
    lmap x [lindex [::um::delta $::um::full $ev] 0] {lrange $x 0 1}
} -result {{figure readers.y} {format spef}}

test unmet-plant-kit {a second kit's cell gone at one of its corners: one kit row naming the kit, corner and cell} -body {
    ::um::delta $::um::full [::um::without $::um::full corner typ_0p40V_25C cell sg13g2_mux2_1]
} -result [list [list [list kit {ihp-sg13g2 typ_0p40V_25C} "[expr {[file exists [file join [uscurve::root] kit ihp-sg13g2.tcl]] ? "" : "no kit file kit/ihp-sg13g2.tcl; "}]no recorded figure of: sg13g2_mux2_1 (direct decks, CCS charge, capacitances, state leakage)"]] {}]

test unmet-schematic-not-built {a figure of the kit's schematic netlist does not build the library's (extracted) cell} -body {
    set ev [::um::without $::um::full corner tt_025C_1v20 cell sky130_fd_sc_hd__inv_2 kind cap]
    dict lappend ev figures [dict create figure cap_s kind cap corner tt_025C_1v20 cell sky130_fd_sc_hd__inv_2 netlist schematic]
    lindex [::um::delta $::um::full $ev] 0
} -result {{library tt_025C_1v20 {no recorded figure of: inv_2 (capacitances)}}}

test unmet-failing-figure {a recorded figure that fails and is not in the list is a figure row; a listed one is not repeated} -body {
    set listed [lindex [uscurve::report::unmet] 0 0]
    set ev $::um::full
    dict lappend ev figures [dict create figure cap_x kind cap corner tt_025C_1v80 cell sky130_fd_sc_hd__inv_2 measured 0.031 bound 0.03 failures 2] \
        [dict create figure $listed status fail measured 1 bound 0.1]
    ::um::delta $::um::full $ev
} -result {{{figure cap_x {measured 0.031, bound 0.03: recorded as failing and not in the list of figures not met}}} {}}

test unmet-rebuilt {a row disappears when its item is built again} -body {
    set ev [::um::without $::um::full kind fault fault unit_x1000]
    dict lappend ev figures [dict create figure fault.unit_x1000 kind fault fault unit_x1000 caught 1 status pass]
    ::um::delta $::um::full $ev
} -result {{} {}}

# --- what the project holds -------------------------------------------------------------

test unmet-evidence-samples {the committed samples hold the nine cells at every supply (read from the files)} -body {
    set ev [uscurve::unmet::evidence -figures {}]
    lmap c $::sample_corners { expr {[lsort [dict get $ev samples uscurve_${::um::lib}__$c.lib]] eq [lsort $::um::cells]} }
} -result {1 1 1 1 1}

test unmet-evidence-commands {the commands are the command line's: every spec command is there} -body {
    set ev [uscurve::unmet::evidence -figures {}]
    lmap c [dict get $::um::d commands] { expr {$c in [dict get $ev commands] ? [continue] : $c} }
} -result {}

test unmet-cli {bin/uscurve unmet: a row a line, the count line last, exit 1 while it holds a row; -kind keeps one kind} -body {
    set rc [catch {exec [file join [uscurve::root] bin uscurve] unmet 2>@1} out opts]
    set lines [split [regsub {\n?child process exited abnormally$} $out {}] \n]
    set last [lindex $lines end]
    regexp {\((\d+) rows\)$} $last -> n
    set rows [lsearch -all -inline -regexp $lines {^(figure|command|library|ring|noise_margin|report|fault|format|kit) }]
    set rc2 [catch {exec [file join [uscurve::root] bin uscurve] unmet -kind format 2>@1} out2]
    set kept [lsearch -all -inline -regexp [split $out2 \n] {^(figure|command|library|ring|noise_margin|report|fault|format|kit) }]
    list $rc [lindex [dict get $opts -errorcode] end] [string match "unmet: *" $last] [expr {$n == [llength $rows] && $n > 0}] \
        [expr {[llength $kept] > 0}] [lsort -unique [lmap r $kept {lindex $r 0}]] [expr {$kept eq [lsearch -all -inline -regexp $rows {^format }]}]
} -result [list 1 1 1 1 1 format 1]

cleanupTests
