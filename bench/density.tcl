# What the CCS density rule costs on the CCS gates: the spine characterised once with a
# vector at every NLDM grid point (char::ccs_everywhere), then libraries whose vectors keep
# a sub-grid of it -- the whole grid, the base (shipped) 7 x 7 grid the rule takes, and
# coarser ones -- each checked as tests/ccs.test checks ours: OpenSTA ccs_ceff against the
# direct ngspice decks (worst of the 50 points per corner and quantity), and the CCS charge.
# Prints markdown rows `| corner | grid | bytes per timing group | delay_drv | delay_far |
# slew_drv | charge |` for reports/bench.md. Its own build folder (and cache in it).
#   TCLLIBPATH=. sta -no_init -no_splash -exit bench/density.tcl   (bench/run.sh runs it)
package require uscurve
package require uscurve::sta
set spine [uscurve::spec cells spine]
set corners [expr {[info exists ::env(BENCH_CORNERS)] ? $::env(BENCH_CORNERS) : {tt_025C_1v80 tt_025C_0v40}}]
# a build folder of the study's own: its results never stand in for the rule's
set ::env(USCURVE_BUILD) [uscurve::build_dir bench density]
set dir [uscurve::build_dir study]
# the study writes libraries over the density bound on purpose, the rule's own last
set uscurve::char::ccs_everywhere 1
uscurve::spec
dict set uscurve::spec_cache gates bytes_per_timing_group 1e12

# The tree with, in every cell, only the vectors at the slews s1 and loads s2 of that cell.
proc keep {node s1 s2} {
    if {[lindex $node 0] ne "group"} { return $node }
    if {[string match output_current_* [lindex $node 1]]} {
        set vs {}
        foreach v [lindex $node 3] {
            set d [uscurve::liberty::table $v]
            if {[lsearch -exact -real $s1 [lindex [dict get $d index_1] 0]] >= 0
                && [lsearch -exact -real $s2 [lindex [dict get $d index_2] 0]] >= 0} { lappend vs $v }
        }
        return [lreplace $node 3 3 $vs]
    }
    return [lreplace $node 3 3 [lmap c [lindex $node 3] {keep $c $s1 $s2}]]
}

# grids: name, then the index_1 and index_2 positions on the base grid ("all": the NLDM grid)
set grids {
    "NLDM grid"          all all
    "base 7 x 7 (rule)"  {0 1 2 3 4 5 6} {0 1 2 3 4 5 6}
    "7 x 5"              {0 1 2 3 4 5 6} {0 2 3 4 6}
    "6 x 6"              {0 1 2 3 5 6} {0 1 2 4 5 6}
    "4 x 4"              {0 2 4 6} {0 2 4 6}
}
foreach corner $corners {
    uscurve::char::characterize -cells $spine -corners $corner
    set full [uscurve::char::write_liberty -corner $corner -cells $spine -file [file join $dir $corner-full.lib]]
    set lib [uscurve::liberty::parse_file $full]
    set n 0
    foreach {name p1 p2} $grids {
        set top {}
        foreach c [lindex $lib 3] {
            if {[lindex $c 0] eq "group" && [lindex $c 1] eq "cell"} {
                set cell [uscurve::liberty::name $c]
                lassign [uscurve::char::grid $cell $corner] g1 g2
                lassign [uscurve::char::base_grid $cell $corner] b1 b2
                set s1 [expr {$p1 eq "all" ? $g1 : [lmap k $p1 {lindex $b1 $k}]}]
                set s2 [expr {$p2 eq "all" ? $g2 : [lmap k $p2 {lindex $b2 $k}]}]
                set c [keep $c $s1 $s2]
            }
            lappend top $c
        }
        set f [file join $dir $corner-[incr n].lib]
        set text [uscurve::liberty::write [lreplace $lib 3 3 $top]]
        uscurve::write_file $f $text
        set bpt [tcl::mathfunc::max {*}[lmap {c d} [uscurve::char::lib::density $text] {dict get $d per_timing_group}]]
        set checks [uscurve::sta::ccs::ceff_checks $corner -lib $f -cells $spine -tag density_$n]
        set row [format "| %s | %s | %.0f |" $corner $name $bpt]
        foreach q {delay_drv delay_far slew_drv} {
            set w [uscurve::report::worst [lmap c $checks {expr {[dict get $c quantity] eq $q ? $c : [continue]}}]]
            append row [format " %+.2f %% |" [expr {100.0 * [dict get $w err_rel]}]]
        }
        set w [uscurve::report::worst [uscurve::sta::ccs::charge_checks $f]]
        append row [format " %+.2f %% |" [expr {100.0 * [dict get $w err_rel]}]]
        puts $row
    }
}
set uscurve::char::ccs_everywhere 0
