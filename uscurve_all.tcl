# uscurve all -- the main job: extraction and LVS, characterisation, readers, rings, the
# accuracy and CCS gates, and the report, each step reported on stdout. Sourced by
# uscurve.tcl once every concern is loaded; report/ renders, this runs.

uscurve::define_cmd_args "uscurve::cli::all" {[-cells {cell ...}] [-corners {corner ...}] [-report path]}
# Exit 0 when every step passed (the report written, the figures replaced), 1 when a step
# failed (one line on stderr naming the failed steps; the report and the figures of the
# earlier run left as they were).
proc uscurve::cli::all {args} {
    set cmd uscurve::cli::all
    uscurve::parse_key_args $cmd args keys {-cells -corners -report}
    uscurve::check_argc_eq0 $cmd $args
    set reportf [expr {[info exists keys(-report)] ? $keys(-report) : [file join [uscurve::root] reports cells.md]}]
    # before any step: what a user can get wrong
    uscurve::kit::check
    set cells [expr {[info exists keys(-cells)] ? [uscurve::kit::check_cells $keys(-cells)] : {}}]
    set corners [expr {[info exists keys(-corners)] ? $keys(-corners) : {}}]
    # each corner with its cells: the kit's main job, or the cells named at the corners named
    set plan [uscurve::kit::plan $cells $corners]
    uscurve::report::writable $reportf
    # figures of this run only, aside until the run is complete
    set figdir [uscurve::report::figures_dir]
    set stage [file join [file dirname $figdir] figures.run[pid]]
    file delete -force $stage
    set uscurve::report::staging $stage
    try {
        set failed [uscurve::cli::AllSteps $plan $reportf $figdir]
    } finally {
        set uscurve::report::staging ""
    }
    if {[llength $failed]} {
        file delete -force $stage
        uscurve::puts_stderr "uscurve all: failed steps: [join $failed {, }]; $reportf and $figdir left as they were"
        return 1
    }
    # the new figures in the place of the old
    set old [file join [file dirname $figdir] figures.old[pid]]
    file delete -force $old
    file rename $figdir $old
    if {[catch {file rename $stage $figdir} err]} {
        file rename $old $figdir
        uscurve::fail "cannot put $stage in the place of $figdir: $err"
    }
    file delete -force $old
    return 0
}

# The steps of `all`, each reported on stdout, for a plan (corner -> cells); the names of
# the failed ones. The report is the last step, written only when every other step passed.
proc uscurve::cli::AllSteps {plan reportf figdir} {
    set failed {}
    set t00 [clock milliseconds]
    set corners [dict keys $plan]
    set step {{name body} {
        upvar failed failed
        set t0 [clock milliseconds]
        puts "== $name"
        if {[catch {uplevel 1 $body} err]} {
            puts "   FAILED: $err"
            lappend failed $name
        }
        puts [format "   %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }}
    # the corners of each cell set, and the cells of each RC corner
    set groups {}
    set byrc {}
    dict for {corner cells} $plan {
        dict lappend groups $cells $corner
        set rc [dict get [uscurve::corner $corner] rc]
        foreach c $cells {
            if {![dict exists $byrc $rc] || $c ni [dict get $byrc $rc]} { dict lappend byrc $rc $c }
        }
    }
    apply $step "extract and LVS" {
        dict for {rc cells} $byrc {
            foreach cell $cells {
                set net [uscurve::extract::netlist_for $cell -rc $rc]
                set l [uscurve::extract::lvs $cell -rc $rc]
                set name [expr {$rc eq "nom" ? "lvs.$cell" : "lvs.$cell.$rc"}]
                uscurve::report::record $name [dict create kind lvs figure $name cell $cell rc $rc \
                    measured [dict get $l match] bound unique pass [expr {[dict get $l match] eq "unique"}] \
                    command "uscurve::extract::lvs $cell -rc $rc"]
                puts "   $cell ($rc): [file tail $net], LVS [dict get $l match]"
                if {[dict get $l match] ne "unique"} { error "LVS of $cell at RC $rc: [dict get $l match]" }
            }
        }
    }
    set libs {}
    apply $step characterise {
        # every corner's sessions of one cell set in one pool; the kit's schematic netlist
        # too where a shipped Liberty is there to compare with
        dict for {cells cs} $groups {
            puts [uscurve::char::characterize -cells $cells -corners $cs -netlist extracted]
            set shipped [lmap c $cs {expr {[dict get [uscurve::corner $c] shipped] ne "" ? $c : [continue]}}]
            if {[llength $shipped]} {
                puts [uscurve::char::characterize -cells $cells -corners $shipped -netlist schematic]
            }
        }
        dict for {corner cells} $plan {
            dict set libs $corner [uscurve::char::write_liberty -corner $corner -cells $cells]
            puts "   $corner: [dict get $libs $corner]"
            if {[dict get [uscurve::corner $corner] shipped] ne ""} {
                puts "   $corner schematic: [uscurve::char::write_liberty -corner $corner -netlist schematic -cells $cells]"
            }
        }
    }
    apply $step readers {
        set design [uscurve::liberty::readers_design]
        dict for {corner lib} $libs {
            set f [uscurve::sta::readers_figure $corner $lib $design]
            puts "   $corner: [dict get $f measured]"
        }
    }
    apply $step "gmin convergence" {
        foreach f [uscurve::sta::gmin_figures -plan $plan] {
            puts "   [dict get $f figure]: [format %.2e [dict get $f measured]] (bound [dict get $f bound])"
        }
    }
    # the study's rings of the spine cells (ring::ring_cells) at every tt corner of the plan
    # that has them, on this run's libraries
    set rcorners [lmap c $corners {
        set rc [uscurve::ring::ring_cells]
        expr {[dict get [uscurve::corner $c] process] eq "tt"
              && [llength [lmap x [dict keys $rc] {expr {$x in [dict get $plan $c] ? [continue] : $x}}]] == 0 ? $c : [continue]}
    }]
    apply $step rings {
        set rl {}
        foreach c $rcorners { lappend rl $c [dict get $libs $c] }
        uscurve::ring::record_figures [uscurve::ring::measure -corners $rcorners -liberty $rl]
    }
    apply $step "accuracy (shipped tables, direct runs)" {
        dict for {corner cells} $plan { uscurve::sta::accuracy_figures -corners [list $corner] -cells $cells }
    }
    apply $step "CCS and capacitances" {
        dict for {corner cells} $plan { uscurve::sta::ccs::figures -corners [list $corner] -cells $cells }
    }
    apply $step "state leakage" {
        dict for {corner lib} $libs { uscurve::sta::leakage_figures -corner $corner -liberty $lib -cells [dict get $plan $corner] }
    }
    # the scaling study, on this run's libraries, when the run holds every supply it scales
    set usable [lsort [uscurve::full_names [uscurve::spec cells usable]]]
    set tt [uscurve::scaling::tt_corners]
    if {[llength [lmap c $tt { expr {[dict exists $plan $c] && [lsort [dict get $plan $c]] eq $usable ? [continue] : $c} }]] == 0} {
        apply $step "scaling (scale against this run's libraries)" {
            set r [uscurve::scaling::write -dir [uscurve::build_dir lib]]
            puts "   [dict get $r file], [dict get $r plot], [dict get $r misses]"
        }
    } else {
        puts "== scaling: not run (it needs the library's nine cells at every supply of spec supplies_v, tt, 25 C)"
    }
    # the temperature report, when the run holds the rings at every supply and temperature
    if {[uscurve::corners_report::complete $rcorners]} {
        apply $step "corners (temperature and process corners)" {
            set r [uscurve::corners_report::write -plan $plan -libs $libs]
            puts "   [dict get $r file], [dict get $r plot]"
        }
    } else {
        puts "== corners report: not written (it needs the rings at every supply and temperature of the spec)"
    }
    if {[llength $failed]} {
        puts "== report: not written (failed steps)"
    } else {
        # figures of kinds this run does not measure (the planted faults the test suite
        # catches) stay from the earlier runs
        uscurve::report::carry_over $figdir
        apply $step report {
            set r [uscurve::report::write_cells $reportf -plan $plan -command "bin/uscurve all"]
            puts "   $reportf written"
        }
    }
    puts [format "== done in %.0f s; failed steps: %s" [expr {([clock milliseconds] - $t00) / 1000.0}] \
              [expr {[llength $failed] ? [join $failed {, }] : "none"}]]
    if {![llength $failed]} {
        # last, the counts the report gives
        puts "figures: [uscurve::report::verdict_line [dict get $r verdicts]]"
        puts [uscurve::unmet::count_line [dict get $r unmet]]
    }
    return $failed
}
