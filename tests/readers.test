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
    variable corners {tt_025C_1v80 tt_025C_0v40}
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

test readers-files {there are Liberty files to check: the subset, the spine's two libraries and the two samples} -body {
    set fs [::rt::files]
    puts "readers: [llength $fs] Liberty files: [lmap f $fs {file tail $f}]"
    list [expr {$::rt::subset in $fs}] $::rt::made_err [dict keys $::rt::made] \
        [lmap f [dict values $::rt::made] {expr {[file dirname $f] eq [uscurve::build_dir lib]}}] \
        [llength [glob -nocomplain -directory [file join $::rt::root samples] *.lib]] [llength $fs]
} -result {1 {} {tt_025C_1v80 tt_025C_0v40} {1 1} 2 5}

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

cleanupTests
