# Corners: any corner by name, a temperature outside the models' range flagged as model
# extrapolation (warning, Liberty comment, report mark), each corner's grid from its own
# shipped file, extraction at its RC with LVS, the junction gmin shown converged (and a
# gmin too large caught by its value), and the temperature-inversion arithmetic.
source [file join [file dirname [info script]] common.tcl]
package require uscurve::sta
package require uscurve::corners_report

set kit [uscurve::kit::get]
set lib [uscurve::spec library]
set inv ${lib}__inv_2
set ::bin [file join [uscurve::root] bin uscurve]

# --- any corner by name -----------------------------------------------------------------
test corners-listed {a corner the kit lists keeps its kit data} -body {
    set bad {}
    dict for {n c} [dict get $kit corners] {
        set r [uscurve::corner $n]
        foreach k {process temperature voltage rc shipped} {
            if {[dict get $r $k] ne [dict get $c $k]} { lappend bad "$n $k" }
        }
    }
    set bad
} -result {}

test corners-process-rc {the kit's RC corner of each process is the spec's: every spec corner's process and rc agree with kit process_rc} -body {
    set bad {}
    dict for {n c} [uscurve::spec corners] {
        if {[dict get $kit process_rc [dict get $c process]] ne [dict get $c rc]} { lappend bad $n }
    }
    list [dict get $kit process_rc] $bad
} -result {{tt nom ss max ff min} {}}

test corners-by-name {a corner the kit does not list: process, temperature (n for minus), supply, the RC of its process, the shipped file where the kit has one} -body {
    lmap n {tt_100C_1v80 ss_n40C_1v60 ff_025C_0v40 tt_n41C_1v80 tt_126C_0v45} {
        set c [uscurve::corner $n]
        list [dict get $c process] [dict get $c temperature] [dict get $c voltage] [dict get $c rc] [dict get $c shipped]
    }
} -result [list {tt 100 1.80 nom sky130_fd_sc_hd__tt_100C_1v80.lib} {ss -40 1.60 max sky130_fd_sc_hd__ss_n40C_1v60.lib} \
               {ff 25 0.40 min {}} {tt -41 1.80 nom {}} {tt 126 0.45 nom {}}]

test corners-unknown {a name not of the kit's form, of an unknown process or at 0 V is an unknown corner ({USCURVE KIT 2}), naming it} -body {
    lmap n {xx_025C_1v80 tt_25C_1v8 tt_025C_1v80x tt_025C_0v00 typ_025C_1v80} {
        list [catch {uscurve::corner $n} m o] [dict get $o -errorcode] [string match "unknown corner '$n'*" $m]
    }
} -result [lrepeat 5 {1 {USCURVE KIT 2} 1}]

test corners-range-flag {extrapolated: 1 outside spec temperature_range_c (-41 C, 126 C), 0 at its ends (-40 C, 125 C) and inside} -body {
    lmap n {tt_n41C_1v80 tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80 tt_126C_1v80} { dict get [uscurve::corner $n] extrapolated }
} -result {1 0 0 0 1}

# --- model extrapolation through the command line: the warning and the Liberty comment ---
# inv_2 at four corners in one run: one each side of both ends of the range
set xcorners {tt_n41C_1v80 tt_n40C_1v80 tt_125C_1v80 tt_126C_1v80}
set errf [file join [uscurve::build_dir tests corners] stderr.txt]
set xrc [catch {exec $::bin characterize -cells inv_2 -corners $xcorners 2>$errf} xout]
set xerr [uscurve::read_file $errf]
set xlibs {}
foreach line [split $xout \n] {
    if {[regexp {^(\S+) extracted: (\S+)$} $line -> c f]} { dict set xlibs $c $f }
}
test corners-x-run {characterize runs at the four corners and writes four Liberty files} -body {
    list $xrc [lsort [dict keys $xlibs]]
} -result [list 0 [lsort $xcorners]]

foreach c $xcorners {
    set flagged [expr {$c in {tt_n41C_1v80 tt_126C_1v80}}]
    test corners-x-warning-$c "$c: [expr {$flagged ? "one warning line on stderr naming it as model extrapolation" : "no warning"}]" -body {
        llength [lsearch -all -regexp [split $xerr \n] "^uscurve: warning: corner $c: .*model extrapolation"]
    } -result $flagged
    test corners-x-comment-$c "$c: [expr {$flagged ? "a comment on model extrapolation in the Liberty header" : "no such comment"}]" -body {
        set tree [uscurve::liberty::parse_file [dict get $xlibs $c]]
        if {[catch {uscurve::liberty::value $tree comment} v]} { set v "" }
        list [string match "model extrapolation: *" $v] [string match "* [dict get [uscurve::corner $c] temperature] C is outside*" $v]
    } -result [list $flagged $flagged]
}
test corners-x-warning-once {the warning is one line per corner and run, whatever the number of sessions} -body {
    llength [lsearch -all -regexp [split $xerr \n] {^uscurve: warning: }]
} -result 2

test corners-x-report-mark {every report row of an extrapolated corner carries the mark; a corner inside the range has none} -body {
    set f [file join [uscurve::build_dir tests corners] report.md]
    uscurve::report::write_cells $f -plan [list tt_n41C_1v80 [list $inv] tt_n40C_1v80 [list $inv]] -command test
    set t [uscurve::read_file $f]
    list [regexp -all -line "^## tt_n41C_1v80: .*\\(model extrapolation\\)$" $t] \
         [regexp -all -line {^\| inv_2 \(model extrapolation\) \|} $t] \
         [regexp -all -line "^## tt_n40C_1v80: .*extrapolation" $t]
} -result {2 1 0}

# --- the grid of a corner that ships a Liberty: its own file's index points ----------------
# The first cell_rise index_1/index_2 of a cell in a shipped file, read from the text.
proc text_grid {file cell} {
    set t [uscurve::read_file $file]
    set at [string first "cell (\"$cell\")" $t]
    set at [string first "cell_rise (" $t $at]
    regexp -start $at {index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*index_2\s*\(\s*"([^"]*)"} $t -> a b
    return [list [lmap x [split $a ,] {expr {double([string trim $x])}}] [lmap x [split $b ,] {expr {double([string trim $x])}}]]
}
foreach c {ss_100C_1v60 ff_n40C_1v95 tt_025C_1v80} {
    test corners-grid-$c "$c: the base grid of inv_2 is the index of its own shipped file, and the NLDM grid holds every point of it" -body {
        lassign [text_grid [uscurve::kit::liberty $c] $inv] t1 t2
        lassign [uscurve::char::base_grid $inv $c] b1 b2
        lassign [uscurve::char::grid $inv $c] g1 g2
        list [expr {[lmap x $b1 {expr {double($x)}}] eq $t1}] [expr {[lmap x $b2 {expr {double($x)}}] eq $t2}] \
            [llength [lmap x $b1 {expr {[lsearch -real $g1 $x] >= 0 ? [continue] : $x}}]] \
            [llength [lmap x $b2 {expr {[lsearch -real $g2 $x] >= 0 ? [continue] : $x}}]]
    } -result {1 1 0 0}
}
test corners-grid-differ {the ss and ff index points are not tt's (the grid is not read from the tt file at every corner)} -body {
    set tt [uscurve::char::base_grid $inv tt_025C_1v80]
    list [expr {[uscurve::char::base_grid $inv ss_100C_1v60] ne $tt}] [expr {[uscurve::char::base_grid $inv ff_n40C_1v95] ne $tt}]
} -result {1 1}

# --- extraction at the corner's RC, with LVS ----------------------------------------------
test corners-rc-netlist {the extracted netlist at ss is the RC max extraction, at ff the min, at tt the nominal; their capacitances differ} -body {
    set n {}
    foreach c {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} {
        set f [uscurve::char::netlist $inv extracted $c]
        lappend n [file tail [file dirname $f]]
        set caps($c) [lsort -real [lmap l [split [uscurve::read_file $f] \n] {
            expr {[regexp -nocase {^C\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)([a-z]*)} $l -> v u] ? "$v[dict get {f e-15 a e-18 p e-12 {} {}} [string tolower $u]]" : [continue]}
        }]]
    }
    set tot {}
    foreach c {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} { lappend tot [tcl::mathop::+ 0.0 {*}$caps($c)] }
    lassign $tot nom max min
    list $n [expr {$max > $nom}] [expr {$min < $nom}]
} -result {{nom max min} 1 1}

foreach rc {max min} {
    test corners-lvs-$rc "inv_2 extracted at RC $rc matches the kit's netlist uniquely (Netgen)" -body {
        dict get [uscurve::extract::lvs $inv -rc $rc] match
    } -result unique
}

# --- gmin: in every deck, converged at the coldest, lowest corner; too large a gmin caught --
test corners-gmin-lines {every deck's model lines set the corner's gmin (kit models gmin)} -body {
    regexp -line "^\\.options gmin=[dict get $kit models gmin]$" [uscurve::spice::models_lines tt_n40C_0v40]
} -result 1

test corners-gmin-session {a characterisation session puts the corner's gmin back after the leakage operating points' own} -body {
    set s [uscurve::char::session $inv tt_n40C_0v40 extracted {}]
    set d [dict get $s job deck]
    set lines [regexp -all -inline -line {^option gmin=\S+} $d]
    list [lindex $lines 0] [lindex $lines end]
} -result [list "option gmin=$uscurve::char::leak_gmin" "option gmin=[dict get $kit models gmin]"]

test corners-cold-optran {below 0 C and 1 V ngspice's transient operating point runs as long as the subthreshold slope at the temperature asks (its .spiceinit, named in the deck); at 1.80 V, 25 and 125 C nothing is added} -body {
    lmap c {tt_n40C_0v40 tt_n40C_0v60 tt_n40C_1v80 tt_025C_0v40 tt_125C_0v40} {
        uscurve::spice::init_lines "* deck\n[uscurve::spice::models_lines $c]\n.end\n"
    }
} -result [list [format "optran 1 1 1 %.3g %.3g 0\n" [expr {10e-6 * exp(0.6 / (0.06 * 233.15 / 298.15)) / 100}] [expr {10e-6 * exp(0.6 / (0.06 * 233.15 / 298.15))}]] \
               [format "optran 1 1 1 %.3g %.3g 0\n" [expr {10e-6 * exp(0.4 / (0.06 * 233.15 / 298.15)) / 100}] [expr {10e-6 * exp(0.4 / (0.06 * 233.15 / 298.15))}]] {} {} {}]

set bound [expr {[uscurve::spec gates direct_worst rel] / 10.0}]
test corners-gmin-converged {tt_n40C_0v40: a decade either side of the corner's gmin moves no delay or transition of inv_2 by a tenth of the direct gate} -body {
    set r [lindex [uscurve::sta::gmin_check -corner tt_n40C_0v40 -cells inv_2] 0]
    puts "gmin tt_n40C_0v40 inv_2: [format %.2e [dict get $r measured]] at [dict get $r worst]"
    expr {abs([dict get $r measured]) <= $bound}
} -result 1
test corners-gmin-fault {a gmin of 1e-13 S at tt_025C_0v40: the decade up (ngspice's default) moves inv_2 far past the bound, caught by its value} -body {
    set r [lindex [uscurve::sta::gmin_check -corner tt_025C_0v40 -cells inv_2 -gmin 1e-13] 0]
    puts "gmin 1e-13 tt_025C_0v40 inv_2: [format %.2e [dict get $r measured]] at [dict get $r worst]"
    expr {abs([dict get $r measured]) > $bound}
} -result 1

# --- state leakage: the gmin ladder ----------------------------------------------------------
# A made-up leakage session of inv_2 (states A low, A high): the record of an operating
# point that did not converge has no numbers.
proc leak_records {spec} {
    set out {}
    foreach {key g vout ipwr} $spec {
        if {$vout eq ""} {
            lappend out [list leak $key gmin $g VGND VNB VPB VPWR in:A]
        } else {
            lappend out [list leak $key gmin $g $vout VGND 0 VNB 0 VPB 0 VPWR $ipwr in:A 0]
        }
    }
    return $out
}
test corners-leak-ladder {each state takes the smallest gmin whose operating point converged; gmin's share from the next one up} -body {
    set v [dict get [uscurve::corner tt_n40C_0v40] voltage]
    set res [dict create deck made-up.sp records [leak_records [list \
        0 1e-21 "" "" 0 1e-20 $v -1.0e-16 0 1e-19 $v -1.9e-16 \
        1 1e-21 0 -2.0e-16 1 1e-20 0 -2.0e-16]]]
    set r [uscurve::char::leakage_collect $res $inv tt_n40C_0v40]
    set a [dict get $r !A]; set b [dict get $r A]
    list [dict get $a gmin] [format %.4f [dict get $a share]] [format %.3e [dict get $a power]] \
         [dict get $b gmin] [format %.4f [dict get $b share]]
} -result [list 1e-20 0.1000 [format %.3e [expr {1.0e-16 * [dict get [uscurve::corner tt_n40C_0v40] voltage]}]] 1e-21 0.0000]
test corners-leak-ladder-none {a state that converges at no gmin of the ladder is an error naming the deck and the state, not a default} -body {
    set v [dict get [uscurve::corner tt_n40C_0v40] voltage]
    set res [dict create deck made-up.sp records [leak_records [list 0 1e-21 $v -1e-16 1 1e-21 "" ""]]]
    uscurve::char::leakage_collect $res $inv tt_n40C_0v40
} -returnCodes error -match glob -result {deck made-up.sp: the operating point of state A converges at no gmin of *}
test corners-leak-ladder-wrong {a converged operating point whose output is not the function's is an error naming the deck} -body {
    set v [dict get [uscurve::corner tt_n40C_0v40] voltage]
    set res [dict create deck made-up.sp records [leak_records [list 0 1e-21 0.0 -1e-16 1 1e-21 0 -1e-16]]]
    uscurve::char::leakage_collect $res $inv tt_n40C_0v40
} -returnCodes error -match glob -result {deck made-up.sp: state !A gives 0.0 V at its output*}

# nor2_1 at -40 C, 0.40 V, its own leakage session: states whose operating point does not
# converge at the smallest gmin there take a larger one, and each draws power from the rails
set nres [lindex [uscurve::spice::run_jobs [list [uscurve::char::leakage_job ${lib}__nor2_1 tt_n40C_0v40 extracted]]] 0]
test corners-leak-nor2-cold {nor2_1 at tt_n40C_0v40: every state converges at some gmin of the ladder, at least one above the smallest, each drawing power} -body {
    set r [uscurve::char::leakage_collect $nres ${lib}__nor2_1 tt_n40C_0v40]
    dict for {w d} $r { puts "nor2_1 tt_n40C_0v40 $w: [format %.3e [dict get $d power]] W at gmin [dict get $d gmin], share [dict get $d share]" }
    list [dict size $r] [expr {[llength [lmap {w d} $r {expr {[dict get $d gmin] > [lindex $uscurve::char::leak_ladder 0] ? 1 : [continue]}}]] > 0}] \
         [llength [lmap {w d} $r {expr {[dict get $d power] > 0 ? [continue] : $w}}]]
} -result {4 1 0}

# --- temperature inversion: the crossing supply ---------------------------------------------
# Rings whose period goes as exp(k(V) (T - 25)) with k linear in V and zero at V0: the
# crossing is V0 exactly (log ratio linear in V).
proc synthetic_rings {v0 {cells {c1}}} {
    set out {}
    foreach cell $cells {
        foreach x [uscurve::corners_report::grid] {
            lassign $x v t corner
            set k [expr {0.002 * ($v0 - $v)}]
            dict set out $cell $corner ring period [expr {1e-9 / $v * exp($k * ($t - 25))}]
        }
    }
    return $out
}
test corners-inversion-cross {the supply where period(125 C) = period(-40 C): 0.70 V for rings built to cross there; none where no sign changes} -body {
    set a [uscurve::corners_report::inversion [synthetic_rings 0.70]]
    set b [uscurve::corners_report::inversion [synthetic_rings 0.30]]
    list [format %.4f [dict get $a c1 cross]] [dict get $b c1 cross] \
        [format %.4f [dict get $a c1 ratios 1.80 125]] [format %.4f [dict get $a c1 ratios 0.40 -40]]
} -result [list 0.7000 {} [format %.4f [expr {exp(0.002 * (0.70 - 1.80) * 100)}]] [format %.4f [expr {exp(0.002 * (0.70 - 0.40) * -65)}]]]

test corners-inversion-complete {the report needs every supply x temperature of the spec: one corner missing is incomplete} -body {
    set all [lmap x [uscurve::corners_report::grid] {lindex $x 2}]
    list [uscurve::corners_report::complete $all] [uscurve::corners_report::complete [lrange $all 1 end]] [llength $all]
} -result [list 1 0 [expr {[llength [uscurve::spec supplies_v]] * [llength [uscurve::spec temperatures_c]]}]]

cleanupTests
