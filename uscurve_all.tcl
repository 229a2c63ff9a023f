# uscurve all -- the main job: extraction and LVS, characterisation, readers, rings, the
# accuracy and CCS gates, and the report, each step reported on stdout. Sourced by
# uscurve.tcl once every concern is loaded; report/ renders, this runs.

uscurve::define_cmd_args "uscurve::cli::all" {[-cells cells] [-corners corners] [-report path]}
proc uscurve::cli::all {args} {
    uscurve::parse_key_args all args keys {-cells -corners -report}
    if {[llength $args]} { uscurve::fail "all: unexpected argument '[lindex $args 0]'.\nusage: [uscurve::usage uscurve::cli::all]" }
    set cells [uscurve::char::full_names [expr {[info exists keys(-cells)] ? $keys(-cells) : [uscurve::char::library_cells]}]]
    set reportf [expr {[info exists keys(-report)] ? $keys(-report) : [file join [uscurve::root] reports cells.md]}]
    set corners [expr {[info exists keys(-corners)] ? $keys(-corners) : [uscurve::kit::default_corners]}]
    # before any step: what a user can get wrong
    uscurve::kit::check
    foreach corner $corners { uscurve::corner $corner }
    uscurve::report::writable $reportf
    # figures of this run only, aside until the run is complete
    set figdir [uscurve::report::figures_dir]
    set stage [file join [file dirname $figdir] figures.run[pid]]
    file delete -force $stage
    set uscurve::report::staging $stage
    try {
        set failed [uscurve::cli::AllSteps $cells $corners $reportf]
    } finally {
        set uscurve::report::staging ""
    }
    if {[llength $failed]} {
        file delete -force $stage
        uscurve::fail "failed steps: [join $failed {, }]; $reportf and $figdir left as they were"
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

# The steps of `all`, each reported on stdout; the names of the failed ones. The report is
# the last step, written only when every other step passed.
proc uscurve::cli::AllSteps {cells corners reportf} {
    set failed {}
    set t00 [clock milliseconds]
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
    apply $step "extract and LVS" {
        foreach cell [uscurve::char::full_names $cells] {
            set net [uscurve::extract::netlist_for $cell]
            set l [uscurve::extract::lvs $cell]
            uscurve::report::record lvs.$cell [dict create kind lvs figure lvs.$cell cell $cell \
                measured [dict get $l match] bound unique pass [expr {[dict get $l match] eq "unique"}] \
                command "uscurve::extract::lvs $cell"]
            puts "   $cell: [file tail $net], LVS [dict get $l match]"
            if {[dict get $l match] ne "unique"} { error "LVS of $cell: [dict get $l match]" }
        }
    }
    set libs {}
    apply $step characterise {
        # every corner's sessions in one pool; the kit's schematic netlist too where a
        # shipped Liberty is there to compare with
        puts [uscurve::char::characterize -cells $cells -corners $corners -netlist extracted]
        set shipped [lmap c $corners {expr {[dict get [uscurve::corner $c] shipped] ne "" ? $c : [continue]}}]
        if {[llength $shipped]} {
            puts [uscurve::char::characterize -cells $cells -corners $shipped -netlist schematic]
        }
        foreach corner $corners {
            dict set libs $corner [uscurve::char::write_liberty -corner $corner -cells $cells]
            puts "   $corner: [dict get $libs $corner]"
            if {$corner in $shipped} {
                puts "   $corner schematic: [uscurve::char::write_liberty -corner $corner -netlist schematic -cells $cells]"
            }
        }
    }
    apply $step readers {
        set design [uscurve::liberty::readers_design]
        dict for {corner lib} $libs {
            set s [uscurve::liberty::check_sta $lib]
            set y [uscurve::liberty::check_yosys $lib $design]
            uscurve::report::record readers.$corner [dict create kind readers figure readers.$corner corner $corner \
                measured "sta [llength [dict get $s messages]] warnings/errors; yosys [expr {[dict get $y ok] ? "mapped" : "failed"}]" \
                bound "no warning, mapped" pass [expr {[dict get $s ok] && [dict get $y ok]}] \
                command "uscurve::liberty::check_sta / check_yosys [file tail $lib]"]
            puts "   $corner: sta ok [dict get $s ok], yosys ok [dict get $y ok]"
        }
    }
    apply $step rings {
        # the study's rings of the spine cells (ring::ring_cells)
        set all [uscurve::ring::measure -corners $corners]
        dict for {cell byc} $all {
            dict for {corner d} $byc {
                set r [dict get $d ring]
                set s [dict get $d vtc_sweep]
                uscurve::report::record ring.$corner.$cell.figures [dict create kind ring figure ring.$corner.$cell.figures \
                    corner $corner cell $cell \
                    measured [format "VIL %.4g VIH %.4g VOL %.4g VOH %.4g NMH %.4g NML %.4g V; tPHL %.4g tPLH %.4g tau %.4g s; f %.4g Hz; period ring %.4g sta %.4g path %.4g s" \
                        [dict get $s vil] [dict get $s vih] [dict get $s vol] [dict get $s voh] [dict get $s nmh] [dict get $s nml] \
                        [dict get $r tphl] [dict get $r tplh] [dict get $r tau] [dict get $r f] [dict get $r period] \
                        [dict get $d sta period] [dict get $d path period]] \
                    command "uscurve::ring::measure -cells $cell -corners $corner"]
                dict for {g v} [dict get $d gates] {
                    uscurve::report::record ring.$corner.$cell.$g [dict create kind ring figure ring.$corner.$cell.$g \
                        corner $corner cell $cell measured [dict get $v error] bound [dict get $v bound] \
                        {*}[expr {[dict get $v kind] eq "abs" ? {unit V} : {}}] pass [dict get $v pass] \
                        command "uscurve::ring::measure -cells $cell -corners $corner"]
                }
            }
        }
    }
    apply $step "accuracy (shipped tables, direct runs)" { uscurve::sta::accuracy_figures -corners $corners -cells $cells }
    apply $step "CCS and capacitances" { uscurve::sta::ccs::figures -corners $corners -cells $cells }
    apply $step "state leakage" {
        dict for {corner lib} $libs { uscurve::sta::leakage_figures -corner $corner -liberty $lib -cells $cells }
    }
    if {[llength $failed]} {
        puts "== report: not written (failed steps)"
    } else {
        apply $step report {
            set counts [uscurve::report::write_cells $reportf -cells $cells -corners $corners -command "bin/uscurve all"]
            puts "   $reportf: $counts"
        }
    }
    puts [format "== done in %.0f s; failed steps: %s" [expr {([clock milliseconds] - $t00) / 1000.0}] \
              [expr {[llength $failed] ? [join $failed {, }] : "none"}]]
    return $failed
}

