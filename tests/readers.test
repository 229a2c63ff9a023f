source [file join [file dirname [info script]] common.tcl]
# Liberty readers: OpenSTA (no Warning/Error) and Yosys (maps a small design onto the
# library's cells only), on a 3-cell subset of the shipped tt file written by
# uscurve::liberty, on the spine libraries the project writes (made here, in this run's
# build folder, by uscurve::sta::liberty_file) and on the committed samples. Nothing else
# in the build folder is read: a library a user left there is no test input.
package require uscurve::liberty
package require uscurve::sta
namespace eval ::rt {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable tt [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    variable design [uscurve::liberty::readers_design]
    variable spine {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}
    variable corners $::fresh_corners
    # the nine-cell libraries: the committed samples at 1.80 and 0.40 V
    variable nine_corners {tt_025C_1v80 tt_025C_0v40}
    variable dir [uscurve::build_dir readers]
    variable subset [file join $dir sky130_fd_sc_hd__tt_025C_1v80_inv2_nand2_nor2.lib]
    variable bad [file join $dir sky130_fd_sc_hd__tt_025C_1v80_bad_related_pin.lib]
    variable inv_only [file join $dir sky130_fd_sc_hd__tt_025C_1v80_inv_only.lib]
}

# the subset and two deliberately faulty libraries, written by the writer (afresh: files
# left by an earlier run must not stand in for these)
file delete -force $::rt::subset $::rt::bad $::rt::inv_only
if {[catch {
    set ::rt::lib [uscurve::liberty::subset [uscurve::liberty::parse_file $::rt::tt] $::rt::spine]
    uscurve::liberty::write_file $::rt::lib $::rt::subset
    # inv_2's timing names a related pin that does not exist: OpenSTA warns
    uscurve::liberty::write_file [uscurve::liberty::modify $::rt::lib \
        {{cell sky130_fd_sc_hd__inv_2} {pin Y} timing} \
        {apply {t {uscurve::liberty::set_attr $t related_pin {"NOPE"}}}}] $::rt::bad
    # one inverter cannot implement the design: Yosys leaves generic gates
    uscurve::liberty::write_file [uscurve::liberty::subset $::rt::lib sky130_fd_sc_hd__inv_2] $::rt::inv_only
} ::rt::setup_err]} {
    error "readers.test set-up failed: $::rt::setup_err"
}

# the spine's libraries, made by the project's code into this run's build folder (the
# characterisation is cached); a failure is kept for the test below, not fatal here
namespace eval ::rt { variable made {} made_err {} }
foreach ::rt::c $::rt::corners {
    if {[catch {uscurve::sta::liberty_file $::rt::c} ::rt::r]} {
        lappend ::rt::made_err "$::rt::c: $::rt::r"
    } else {
        dict set ::rt::made $::rt::c $::rt::r
    }
}

# the Liberty files to check: the subset, the spine's libraries made above, the samples
proc ::rt::files {} {
    variable root
    variable subset
    variable made
    set fs {}
    if {[file exists $subset]} { lappend fs $subset }
    lappend fs {*}[dict values $made]
    lappend fs {*}[lsort [glob -nocomplain -directory [file join $root samples] *.lib]]
    return $fs
}

test readers-files {there are Liberty files to check: the subset, the spine's two libraries and the samples (five supplies, the five merged, and the temperature and process corners)} -body {
    set fs [::rt::files]
    puts "readers: [llength $fs] Liberty files: [lmap f $fs {file tail $f}]"
    list [expr {$::rt::subset in $fs}] $::rt::made_err [dict keys $::rt::made] \
        [lmap f [dict values $::rt::made] {expr {[file dirname $f] eq [uscurve::build_dir lib]}}] \
        [llength [glob -nocomplain -directory [file join $::rt::root samples] *.lib]] [llength $fs]
} -result [list 1 {} $::fresh_corners {1 1} [expr {[llength $::sample_corners] + 1 + [llength $::corner_samples]}] \
              [expr {3 + [llength $::sample_corners] + 1 + [llength $::corner_samples]}]]

test readers-files-stray {a library left in the build folder (a one-cell subset, or no Liberty at all) is not a file to check} -body {
    set stray [file join [uscurve::build_dir lib] uscurve_sky130_fd_sc_hd__tt_025C_1v80__readers_test_stray.lib]
    uscurve::write_file $stray "not a Liberty file: a reader given it would fail\n"
    expr {$stray in [::rt::files] ? "read" : "not read"}
} -cleanup {
    file delete $stray
} -result {not read}

test readers-subset {the 3-cell subset holds exactly inv_2, nand2_1, nor2_1} -body {
    lmap c [uscurve::liberty::cells [uscurve::liberty::parse_file $::rt::subset]] {uscurve::liberty::name $c}
} -result {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}

foreach ::rt::f [::rt::files] {
    test readers-sta-[file tail $::rt::f] "OpenSTA reads [file tail $::rt::f] without a Warning or Error" -body {
        set r [uscurve::liberty::check_sta $::rt::f]
        list [dict get $r ok] [dict get $r messages]
    } -result {1 {}}

    test readers-yosys-[file tail $::rt::f] "Yosys maps the design onto [file tail $::rt::f]'s cells only" -body {
        set r [uscurve::liberty::check_yosys $::rt::f $::rt::design]
        set names [lmap c [uscurve::liberty::cells [uscurve::liberty::parse_file $::rt::f]] {uscurve::liberty::name $c}]
        set foreign [lmap c [dict keys [dict get $r cells]] {expr {$c in $names ? [continue] : $c}}]
        puts "yosys [file tail $::rt::f]: abc [dict get $r abc]: [dict get $r cells] [dict get $r notes]"
        list [dict get $r ok] [dict get $r generic] $foreign [dict get $r messages] \
            [expr {[dict size [dict get $r cells]] > 0}]
    } -result {1 {} {} {} 1}
}

test readers-sta-bad {a Liberty OpenSTA warns about is reported as not ok, with the warning} -body {
    set r [uscurve::liberty::check_sta $::rt::bad]
    list [dict get $r ok] [expr {[lsearch -glob [dict get $r messages] "*Warning*NOPE*"] >= 0}]
} -result {0 1}

test readers-sta-missing {a missing file is not ok} -body {
    dict get [uscurve::liberty::check_sta [file join $::rt::dir nosuch.lib]] ok
} -result 0

test readers-yosys-bad {a library that cannot implement the design is reported as not ok} -body {
    set r [uscurve::liberty::check_yosys $::rt::inv_only $::rt::design]
    list [dict get $r ok] [expr {[llength [dict get $r generic]] > 0 || [llength [dict get $r messages]] > 0}]
} -result {0 1}

# --- the library's nine cells (spec cells usable) and Yosys's ABC scripts ---------------
# Yosys maps onto the 1.80 V library with its default ABC script (`abc -liberty LIB`, no
# -script) and with `+strash;map`, and onto the 0.40 V library as the readers' check does
# (map, amap where map gives up). The nine-cell libraries are the committed samples where
# they hold the nine cells, else made here from the characterisation (cached) by
# write_liberty -cells [spec cells usable].
namespace eval ::rt {
    variable usable [uscurve::full_names [uscurve::spec cells usable]]
    variable mission [uscurve::full_names [uscurve::spec cells first]]
    variable nine {} nine_from {} nine_err {}
    variable fa_mux [file join $here cases fa_mux.v]
    variable nobuf [file join $dir uscurve_sky130_fd_sc_hd__tt_025C_1v80_mission_no_buffer.lib]
}
# the cell names of a Liberty file, in its order
proc ::rt::cell_names {f} {
    return [lmap {- n} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} [uscurve::read_file $f]] {set n}]
}
foreach ::rt::c $::rt::nine_corners {
    set ::rt::sample [file join $::rt::root samples uscurve_sky130_fd_sc_hd__$::rt::c.lib]
    set ::rt::in [expr {[file exists $::rt::sample] ? [::rt::cell_names $::rt::sample] : {}}]
    if {[llength [lmap x $::rt::usable {expr {$x in $::rt::in ? [continue] : $x}}]] == 0} {
        dict set ::rt::nine $::rt::c $::rt::sample
        dict set ::rt::nine_from $::rt::c sample
    } elseif {[catch {uscurve::sta::liberty_file $::rt::c extracted $::rt::usable} ::rt::r]} {
        lappend ::rt::nine_err "$::rt::c: $::rt::r"
    } else {
        dict set ::rt::nine $::rt::c $::rt::r
        dict set ::rt::nine_from $::rt::c characterised
    }
}
puts "readers: nine-cell libraries: [lmap {c f} $::rt::nine {list $c [dict get $::rt::nine_from $c] [file tail $f]}] $::rt::nine_err"
# the eight mission cells without the buffer: a subset of the 1.80 V nine-cell library
file delete $::rt::nobuf
if {[dict exists $::rt::nine tt_025C_1v80]} {
    if {[catch {
        uscurve::liberty::write_file [uscurve::liberty::subset \
            [uscurve::liberty::parse_file [dict get $::rt::nine tt_025C_1v80]] $::rt::mission] $::rt::nobuf
    } ::rt::r]} { lappend ::rt::nine_err "no-buffer subset: $::rt::r" }
}

# the readers' figure of each library the project makes (recorded: the formats it holds,
# read by OpenSTA with no warning, are what the unmet list counts as built)
foreach ::rt::c $::rt::corners {
    test readers-figure-$::rt::c "the readers' figure at $::rt::c: OpenSTA clean, Yosys mapped, NLDM and CCS held" -body {
        if {![dict exists $::rt::made $::rt::c]} { error $::rt::made_err }
        set f [uscurve::sta::readers_figure $::rt::c [dict get $::rt::made $::rt::c]]
        set back [uscurve::report::read_figure readers.$::rt::c]
        set same [expr {[dict size $back] == [dict size $f]}]
        dict for {k v} $f { if {![dict exists $back $k] || [dict get $back $k] ne $v} { set same 0 } }
        list [dict get $f kind] [dict get $f sta_ok] [dict get $f yosys_ok] [dict get $f formats] $same
    } -result {readers 1 1 {liberty_nldm liberty_ccs} 1}
}

test readers-figure-formats {a Liberty with delay tables and no vectors holds liberty_nldm only (the shipped subset)} -body {
    dict get [uscurve::sta::readers_figure subset_check $::rt::subset] formats
} -cleanup {
    file delete [file join [uscurve::report::figures_dir] readers.subset_check.tcl]
} -result liberty_nldm

# the result of one Yosys run, in a form the tests compare: ok, generic cells left, cells
# not in the library, messages, script, at least one cell mapped
proc ::rt::yosys {lib design script} {
    set r [uscurve::liberty::check_yosys $lib $design -script $script]
    set names [::rt::cell_names $lib]
    set foreign [lmap c [dict keys [dict get $r cells]] {expr {$c in $names ? [continue] : $c}}]
    puts "yosys [file tail $lib] [file tail $design] -script $script: abc {[dict get $r abc]} ok [dict get $r ok]: [dict get $r cells] [dict get $r notes] [dict get $r messages]"
    return [list [dict get $r ok] [dict get $r generic] $foreign [dict get $r messages] [dict get $r abc] \
        [expr {[dict size [dict get $r cells]] > 0}]]
}

test readers-nine-cells {the 1.80 V and 0.40 V libraries hold the nine cells of spec cells usable; the no-buffer subset the eight mission cells} -body {
    if {[llength $::rt::nine_err]} { error $::rt::nine_err }
    list [lmap c $::rt::nine_corners {expr {[lsort [::rt::cell_names [dict get $::rt::nine $c]]] eq [lsort $::rt::usable]}}] \
        [expr {[lsort [::rt::cell_names $::rt::nobuf]] eq [lsort $::rt::mission]}] \
        [expr {"sky130_fd_sc_hd__buf_2" in [::rt::cell_names $::rt::nobuf]}] [llength $::rt::usable] [llength $::rt::mission]
} -result {{1 1} 1 0 9 8}

foreach ::rt::c $::rt::nine_corners {
    test readers-nine-sta-$::rt::c "OpenSTA reads the nine-cell library at $::rt::c without a Warning or Error" -body {
        if {![dict exists $::rt::nine $::rt::c]} { error $::rt::nine_err }
        set r [uscurve::liberty::check_sta [dict get $::rt::nine $::rt::c]]
        list [dict get $r ok] [dict get $r messages]
    } -result {1 {}}
}

foreach ::rt::d [list [uscurve::liberty::readers_design] $::rt::fa_mux] {
    foreach {::rt::s ::rt::abc} {default default map {strash map}} {
        test readers-nine-yosys-1v80-$::rt::s-[file rootname [file tail $::rt::d]] "Yosys maps [file tail $::rt::d] onto the 1.80 V nine-cell library's cells only with -script $::rt::s" -body {
            if {![dict exists $::rt::nine tt_025C_1v80]} { error $::rt::nine_err }
            ::rt::yosys [dict get $::rt::nine tt_025C_1v80] $::rt::d $::rt::s
        } -result [list 1 {} {} {} $::rt::abc 1]
    }
    # as the readers' check maps it: ABC's map gives up on the 0.40 V delays (beyond its
    # 10 us), amap maps
    test readers-nine-yosys-0v40-[file rootname [file tail $::rt::d]] "Yosys maps [file tail $::rt::d] onto the 0.40 V nine-cell library's cells only (map gives up, amap maps)" -body {
        if {![dict exists $::rt::nine tt_025C_0v40]} { error $::rt::nine_err }
        set r [uscurve::liberty::check_yosys [dict get $::rt::nine tt_025C_0v40] $::rt::d]
        list {*}[::rt::yosys [dict get $::rt::nine tt_025C_0v40] $::rt::d auto] [llength [dict get $r notes]]
    } -result {1 {} {} {} {strash amap} 1 1}
    # measured beside it: the default script (ABC's &nf) maps the 0.40 V library too
    test readers-nine-yosys-0v40-default-[file rootname [file tail $::rt::d]] "Yosys's default ABC script maps [file tail $::rt::d] onto the 0.40 V nine-cell library's cells only" -body {
        if {![dict exists $::rt::nine tt_025C_0v40]} { error $::rt::nine_err }
        ::rt::yosys [dict get $::rt::nine tt_025C_0v40] $::rt::d default
    } -result {1 {} {} {} default 1}
}

# the full adder, mux and and-or-invert design is mapped onto the library's complex cells,
# not only its inverter and two-input gates
test readers-nine-yosys-complex {fa_mux.v maps onto complex cells (xnor2, mux2i, a22oi, o21ai) with each script at each corner} -body {
    if {[llength $::rt::nine_err]} { error $::rt::nine_err }
    set complex [uscurve::full_names {xnor2_1 mux2i_1 a22oi_1 o21ai_2}]
    set out {}
    foreach {c script} {tt_025C_1v80 default tt_025C_1v80 map tt_025C_0v40 auto tt_025C_0v40 default} {
        set r [uscurve::liberty::check_yosys [dict get $::rt::nine $c] $::rt::fa_mux -script $script]
        set used [lmap x [dict keys [dict get $r cells]] {expr {$x in $complex ? $x : [continue]}}]
        lappend out [expr {[dict get $r ok] && [llength $used] > 0}]
    }
    set out
} -result {1 1 1 1}

# the measured reason for the buffer: the default script fails without one
test readers-nine-default-needs-buffer {Yosys's default ABC script fails on the eight mission cells without a buffer ("ABC failed with status B") and maps with buf_2 beside them; map maps both} -body {
    if {[llength $::rt::nine_err]} { error $::rt::nine_err }
    set d [uscurve::liberty::readers_design]
    set without [uscurve::liberty::check_yosys $::rt::nobuf $d -script default]
    set with [uscurve::liberty::check_yosys [dict get $::rt::nine tt_025C_1v80] $d -script default]
    set map [uscurve::liberty::check_yosys $::rt::nobuf $d -script map]
    list [dict get $without ok] [expr {[lsearch -glob [dict get $without messages] "*ABC failed with status B*"] >= 0}] \
        [dict get $with ok] [dict get $map ok]
} -result {0 1 1 1}

test readers-yosys-script-bad {an unknown -script is an error naming the choices} -body {
    uscurve::liberty::check_yosys $::rt::subset [uscurve::liberty::readers_design] -script fast
} -returnCodes error -result {check_yosys: -script is one of auto default map amap, not 'fast'}

cleanupTests
