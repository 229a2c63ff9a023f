# uscurve::unmet -- the one list of what stands between the project and a release.
#
# Two kinds of row:
#   figure     a figure measured and not met: a row of report/unmet_figures.tcl (with
#              its measured value and reason, checked by the gates against each new
#              measurement), or a recorded figure whose verdict is fail and that the list
#              does not hold
#   the rest   an item of spec `deliverables` not built yet, one row per group of items of
#              one kind, naming every item:
#     command       a subcommand of the mission (spec deliverables commands) that the
#                   command line does not provide (no uscurve::cli::NAME)
#     library       per corner of the spec, the cells of spec `cells usable` not built
#                   there: no committed sample samples/uscurve_<library>__<corner>.lib
#                   holding the cell, or a gate of the cell at the corner with no recorded
#                   figure (direct decks, CCS charge, capacitances, state leakage, and the
#                   shipped median where the corner ships a Liberty)
#     ring          per ring cell and supply (at 25 C), the stage counts of spec
#                   ring_stages with no recorded ring (closed ring, tPHL/tPLH/tau/f,
#                   OpenSTA's period, each with its gate)
#     noise_margin  per supply and temperature, the ring cells whose VTC noise margins
#                   have no recorded figure against the direct DC sweep
#     report        a report of the spec (reports/<name>.md) not written
#     fault         a fault of spec `faults` that no test has caught (no recorded fault
#                   figure with its value outside the tolerance)
#     format        a format that no recorded reader figure shows written and read by
#                   OpenSTA with no warning (liberty_nldm, liberty_ccs: our Liberty)
#     kit           per corner of a second kit, its cells not built (as library)
# "Built" is decided from what the project holds: the recorded figures (the build
# folder's, as `bin/uscurve all` and the test suite record them), the committed samples
# and reports, and the commands the command line has. The list is empty only when every
# item is built and every figure is met.
#
#   uscurve::unmet::evidence ?-figures LIST? ?-samples DIR? ?-reports DIR? ?-commands LIST?
#       what the project holds (defaults: uscurve::report::figures, samples/, reports/,
#       the uscurve::cli commands)
#   uscurve::unmet::rows ?EVIDENCE?     the rows, {kind item text} each, in kind order
#   uscurve::unmet::counts ROWS         {kind n ...} in kind order, every kind
#   uscurve::unmet::count_line ROWS     "unmet: 28 figures, 1 command, ... (N rows)"
#   bin/uscurve unmet ?-kind KIND?      prints the rows, one a line, then the counts;
#                                       exit 0 when the list is empty, 1 when it holds a row

package require uscurve::core
package require uscurve::kit
package require uscurve::report
package provide uscurve::unmet 0.1

namespace eval uscurve::unmet {
    # the kinds of row, in the order the list prints them
    variable kinds {figure command library ring noise_margin report fault format kit}
    # the figure kinds a cell's gates record at a corner, and what each is called
    variable cell_gates {
        direct_worst        {direct decks}
        ccs_charge          {CCS charge}
        cap                 {capacitances}
        leakage             {state leakage}
        shipped_median_rel  {shipped median}
    }
}

# ------------------------------------------------------------------ what the project holds

uscurve::define_cmd_args "uscurve::unmet::evidence" {[-figures list] [-samples dir] [-reports dir] [-commands list]}
proc uscurve::unmet::evidence {args} {
    set cmd uscurve::unmet::evidence
    uscurve::parse_key_args $cmd args keys {-figures -samples -reports -commands}
    uscurve::check_argc_eq0 $cmd $args
    set figs [expr {[info exists keys(-figures)] ? $keys(-figures) : [uscurve::report::figures]}]
    set sdir [expr {[info exists keys(-samples)] ? $keys(-samples) : [file join [uscurve::root] samples]}]
    set rdir [expr {[info exists keys(-reports)] ? $keys(-reports) : [file join [uscurve::root] reports]}]
    if {[info exists keys(-commands)]} {
        set cmds $keys(-commands)
    } else {
        # the subcommands the command line dispatches that have their command
        set subs [expr {[info exists ::uscurve::cli::providers] ? [dict keys $::uscurve::cli::providers] : {}}]
        set cmds [lsort [lmap n $subs { expr {[info commands ::uscurve::cli::$n] ne "" ? $n : [continue]} }]]
    }
    # the cells each committed sample holds, by file name
    set samples {}
    foreach f [lsort [glob -nocomplain -directory $sdir *.lib]] {
        set text [uscurve::read_file $f]
        dict set samples [file tail $f] [lmap {m c} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $text] {set c}]
    }
    set reports [lsort [lmap f [glob -nocomplain -directory $rdir *.md] {file rootname [file tail $f]}]]
    return [dict create figures $figs samples $samples reports $reports commands $cmds]
}

# A figure's kind: its own, else the first part of its name (direct_worst/..., ccs_charge_...).
proc uscurve::unmet::kind_of {f} {
    if {[dict exists $f kind]} { return [dict get $f kind] }
    set n [expr {[dict exists $f figure] ? [dict get $f figure] : ""}]
    foreach k {direct_worst direct_ongrid shipped_median_rel ccs_charge ccs_vector ccs_ceff cap leakage_kit leakage} {
        if {[string match $k* $n]} { return $k }
    }
    return ""
}

# Is a figure one of the extracted netlist's (the library's), not the kit's schematic?
proc uscurve::unmet::extracted {f} {
    return [expr {![dict exists $f netlist] || [dict get $f netlist] eq "extracted"}]
}

# The corner of the kit at a process, temperature and supply ("" when the kit has none).
proc uscurve::unmet::corner_at {corners process temperature voltage} {
    dict for {name c} $corners {
        if {[dict get $c process] eq $process && [dict get $c temperature] == $temperature
            && [dict get $c voltage] == $voltage} { return $name }
    }
    return ""
}

proc uscurve::unmet::short {lib cell} { return [regsub "^${lib}__" $cell {}] }

proc uscurve::unmet::v {x} { return [format %.2f $x] }

# ------------------------------------------------------------------ the rows

proc uscurve::unmet::rows {{ev {}}} {
    variable kinds
    if {$ev eq ""} { set ev [evidence] }
    set d [uscurve::spec deliverables]
    set rows {}
    lappend rows {*}[figure_rows [dict get $ev figures]]
    # commands
    foreach c [dict get $d commands] {
        if {$c ni [dict get $ev commands]} {
            lappend rows [list command $c "not built: the command line has no `uscurve $c` (uscurve::cli::$c)"]
        }
    }
    # the library at every corner
    set cellset [dict get $d library cells]
    set cornerset [dict get $d library corners]
    set cells [uscurve::spec cells $cellset]
    set corners [expr {$cornerset eq "all" ? [uscurve::spec corners] : [dict filter [uscurve::spec corners] key {*}$cornerset]}]
    lappend rows {*}[library_rows library [uscurve::spec library] $cells $corners $ev]
    # rings: cell x stage count x supply, at 25 C
    set r [dict get $d rings]
    set ring_cells [dict get $r cells]
    set stages [uscurve::spec [dict get $r stages]]
    set supplies [uscurve::spec [dict get $r supplies]]
    set figs [dict get $ev figures]
    foreach cell $ring_cells {
        foreach v $supplies {
            set corner [corner_at [uscurve::spec corners] tt 25 $v]
            set missing {}
            foreach n $stages {
                if {$corner eq "" || ![ring_built $figs $cell $corner $n]} { lappend missing $n }
            }
            if {[llength $missing]} {
                lappend rows [list ring "[short [uscurve::spec library] $cell] at [v $v] V" \
                    "stages [join $missing { }] not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded)[expr {$corner eq "" ? "; the spec has no tt 25 C corner at [v $v] V" : ""}]"]
            }
        }
    }
    # noise margins: ring cells x supply x temperature
    set nm [dict get $d noise_margins]
    foreach t [uscurve::spec [dict get $nm temperatures]] {
        foreach v [uscurve::spec [dict get $nm supplies]] {
            set corner [corner_at [uscurve::spec corners] tt $t $v]
            set missing [lmap cell $ring_cells {
                expr {$corner ne "" && [nm_built $figs $cell $corner] ? [continue] : [short [uscurve::spec library] $cell]}
            }]
            if {[llength $missing]} {
                lappend rows [list noise_margin "[v $v] V, $t C[expr {$corner ne "" ? " ($corner)" : ""}]" \
                    "VTC noise margins against the direct DC sweep not built: [join $missing { }]"]
            }
        }
    }
    # reports
    foreach name [dict get $d reports] {
        if {$name ni [dict get $ev reports]} {
            lappend rows [list report $name "not written: reports/$name.md"]
        }
    }
    # faults
    set faults [expr {[dict get $d faults] eq "every key of faults" ? [dict keys [uscurve::spec faults]] : [dict get $d faults]}]
    foreach fault $faults {
        if {![fault_built $figs $fault]} {
            # a recorded figure that says where and why it was not caught
            set why ""
            foreach f $figs {
                if {[kind_of $f] eq "fault" && [dict exists $f fault] && [dict get $f fault] eq $fault && [dict exists $f missed]} {
                    set why "; measured: [dict get $f missed]"
                }
            }
            lappend rows [list fault $fault "no test catches it: no recorded figure of it failing on a value outside the tolerance (spec: [fault_text [uscurve::spec faults $fault]])$why"]
        }
    }
    # formats
    foreach fmt [dict get $d formats] {
        if {![format_built $figs $fmt]} {
            lappend rows [list format $fmt "not built: no recorded reader figure of a file in this format that OpenSTA reads with no warning"]
        }
    }
    # second kits
    dict for {kit k} [dict get $d kits] {
        set kr [library_rows kit [dict get $k library] [dict get $k cells] [dict get $k corners] $ev]
        set nofile [expr {[file exists [file join [uscurve::root] kit $kit.tcl]] ? "" : "no kit file kit/$kit.tcl; "}]
        lappend rows {*}[lmap row $kr { list kit "$kit [lindex $row 1]" "$nofile[lindex $row 2]" }]
    }
    # in kind order
    set out {}
    foreach kind $kinds {
        foreach row $rows { if {[lindex $row 0] eq $kind} { lappend out $row } }
    }
    return $out
}

# Figures measured and not met: the listed rows, then recorded figures that fail and are
# not listed (a gate's verdict fail names what the list lacks).
proc uscurve::unmet::figure_rows {figs} {
    set rows {}
    set listed {}
    foreach row [uscurve::report::unmet] {
        lassign $row figure measured bound reason
        lappend rows [list figure $figure "measured $measured, bound $bound: $reason"]
        lappend listed $figure
    }
    foreach f $figs {
        if {[uscurve::report::verdict $f] ne "fail" || ![dict exists $f figure]} continue
        # a planted fault not caught is a row of its own kind (fault)
        if {[kind_of $f] eq "fault"} continue
        set name [dict get $f figure]
        if {$name in $listed} continue
        lappend listed $name
        set m [expr {[dict exists $f measured] ? [dict get $f measured] : "?"}]
        set b [expr {[dict exists $f bound] ? [dict get $f bound] : "?"}]
        lappend rows [list figure $name "measured $m, bound $b: recorded as failing and not in the list of figures not met"]
    }
    return $rows
}

# Rows of a library: one per corner whose cells are not all built, naming each missing
# cell with what it lacks. KIND library (the spec's) or kit.
proc uscurve::unmet::library_rows {kind lib cells corners ev} {
    variable cell_gates
    set figs [dict get $ev figures]
    # kind, corner, cell of every recorded figure of the extracted netlist
    set have {}
    foreach f $figs {
        if {![dict exists $f corner] || ![dict exists $f cell] || ![extracted $f]} continue
        dict set have [list [kind_of $f] [dict get $f corner] [dict get $f cell]] 1
    }
    set rows {}
    dict for {corner c} $corners {
        set sample uscurve_${lib}__$corner.lib
        set held [expr {[dict exists $ev samples $sample] ? [dict get $ev samples $sample] : {}}]
        set gates [dict keys $cell_gates]
        if {[dict get $c shipped] eq ""} { set gates [lsearch -all -inline -not -exact $gates shipped_median_rel] }
        set nosample {}
        set norun {}
        foreach cell $cells {
            if {$cell ni $held} { lappend nosample [short $lib $cell]; continue }
            set lacks [lmap g $gates { expr {[dict exists $have [list $g $corner $cell]] ? [continue] : [dict get $cell_gates $g]} }]
            if {[llength $lacks]} { lappend norun "[short $lib $cell] ([join $lacks {, }])" }
        }
        set parts {}
        if {[llength $nosample]} {
            lappend parts "not in a committed sample (samples/$sample): [join $nosample { }]"
        }
        if {[llength $norun]} {
            lappend parts "no recorded figure of: [join $norun {; }]"
        }
        if {[llength $parts]} { lappend rows [list $kind $corner [join $parts {; }]] }
    }
    return $rows
}

# A ring built: its recorded figures (kind ring) at the corner with the stage count: the
# ring's own figures and the gates of its frequency and of OpenSTA's period.
proc uscurve::unmet::ring_built {figs cell corner stages} {
    set need {figures ring_f sta_period}
    foreach f $figs {
        if {[kind_of $f] ne "ring" || ![dict exists $f stages] || [dict get $f stages] != $stages} continue
        if {[dict get $f cell] ne $cell || [dict get $f corner] ne $corner} continue
        set g [expr {[dict exists $f gate] ? [dict get $f gate] : "figures"}]
        set need [lsearch -all -inline -not -exact $need $g]
    }
    return [expr {![llength $need]}]
}

# Noise margins built: the ring cell's VTC gates NMH and NML at the corner recorded.
proc uscurve::unmet::nm_built {figs cell corner} {
    set need {vtc_nmh vtc_nml}
    foreach f $figs {
        if {[kind_of $f] ne "ring" || ![dict exists $f gate]} continue
        if {[dict get $f cell] ne $cell || [dict get $f corner] ne $corner} continue
        set need [lsearch -all -inline -not -exact $need [dict get $f gate]]
    }
    return [expr {![llength $need]}]
}

# A fault built: a recorded figure of kind fault for it, caught (its value outside the
# tolerance on the arc it was planted on).
proc uscurve::unmet::fault_built {figs fault} {
    foreach f $figs {
        if {[kind_of $f] eq "fault" && [dict exists $f fault] && [dict get $f fault] eq $fault
            && [dict exists $f caught] && [dict get $f caught]} { return 1 }
    }
    return 0
}

proc uscurve::unmet::fault_text {spec} {
    return [join [lmap {k v} $spec {string cat "$k " [join $v { }]}] ", "]
}

# A format built: a recorded reader figure that passed (OpenSTA with no warning) on a file
# holding it.
proc uscurve::unmet::format_built {figs fmt} {
    foreach f $figs {
        if {[kind_of $f] ne "readers" || ![dict exists $f formats]} continue
        if {$fmt in [dict get $f formats] && [dict exists $f sta_ok] && [dict get $f sta_ok]} { return 1 }
    }
    return 0
}

# ------------------------------------------------------------------ counts and printing

proc uscurve::unmet::counts {rows} {
    variable kinds
    set c {}
    foreach k $kinds { dict set c $k 0 }
    foreach row $rows { dict incr c [lindex $row 0] }
    return $c
}

proc uscurve::unmet::count_line {rows} {
    set parts {}
    dict for {k n} [counts $rows] {
        set word [dict get {figure {figure not met} command command library {library corner} ring {ring (cell, supply)}
            noise_margin {noise-margin (supply, temperature)} report report fault fault format format kit {kit corner}} $k]
        lappend parts "$n $word"
    }
    return "unmet: [join $parts {, }] ([llength $rows] rows)"
}

proc uscurve::unmet::row_line {row} {
    lassign $row kind item text
    return [format "%-12s %-40s %s" $kind $item $text]
}

namespace eval uscurve::cli {}

uscurve::define_cmd_args "uscurve::cli::unmet" {[-kind kind]}

# bin/uscurve unmet: the rows, one a line, and last the counts by kind; exit 0 when the
# list is empty, 1 when it holds a row (no release).
proc uscurve::cli::unmet {args} {
    set cmd uscurve::cli::unmet
    uscurve::parse_key_args $cmd args keys {-kind}
    uscurve::check_argc_eq0 $cmd $args
    set rows [uscurve::unmet::rows]
    if {[info exists keys(-kind)]} {
        if {$keys(-kind) ni $uscurve::unmet::kinds} {
            uscurve::args_error $cmd "-kind '$keys(-kind)' is not a kind of row ([join $uscurve::unmet::kinds {, }])" 7
        }
        set rows [lmap r $rows { expr {[lindex $r 0] eq $keys(-kind) ? $r : [continue]} }]
    }
    if {![llength [uscurve::report::figures]]} {
        puts "(no recorded figures in [uscurve::report::figures_dir]: `bin/uscurve all` or `bin/uscurve test` records them)"
    }
    foreach row $rows { puts [uscurve::unmet::row_line $row] }
    puts [uscurve::unmet::count_line $rows]
    return [expr {[llength $rows] ? 1 : 0}]
}
