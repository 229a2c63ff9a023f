# uscurve::extract: Magic extraction, Netgen LVS, layout area, fault helpers
source [file join [file dirname [info script]] common.tcl]
package require uscurve::extract

set spine [uscurve::spec cells spine]
set inv sky130_fd_sc_hd__inv_2
set faults [uscurve::build_dir tests extract]

# --- extraction ----------------------------------------------------------
foreach c $spine {
    test extract-cell-$c "$c extracts with the kit's ports, devices and parasitic caps" -body {
        set p [uscurve::extract::cell $c]
        set got [uscurve::extract::subckt_of $p $c]
        set kit [uscurve::extract::kit_subckt $c]
        set header [lindex [regexp -inline -line -nocase {^\.subckt .*$} [uscurve::read_file $p]] 0]
        list [file tail $p] \
            [expr {$header eq ".subckt $c [join [dict get $kit ports]]"}] \
            [expr {[llength [dict get $got devices]] == [llength [dict get $kit devices]]}] \
            [expr {[dict get $got caps] > 0}] \
            [regexp -line {^X\S* .* w=[0-9.]+ l=0\.15$} [uscurve::read_file $p]]
    } -result [list $c.spice 1 1 1 1]
}

test extract-cache-1 {a second extraction reuses the netlist (newer than the .mag, same script)} -body {
    set p [uscurve::extract::cell $inv]
    list [expr {$p eq [uscurve::extract::netlist_for $inv]}] $uscurve::extract::seconds($inv,nom) \
        [file exists $p.hash]
} -result {1 0 1}

test extract-err-1 {a cell with no .mag is an error naming the cell and the folder} -body {
    uscurve::extract::cell sky130_fd_sc_hd__nosuch_1
} -returnCodes error -match glob -result {cell sky130_fd_sc_hd__nosuch_1 has no layout: sky130_fd_sc_hd__nosuch_1.mag not found in */mag}

test extract-err-2 {an unknown rc corner is an error naming it} -body {
    uscurve::extract::cell $inv -rc bogus
} -returnCodes error -match glob -result {no extraction style for rc corner 'bogus'*}

test extract-err-3 {a broken Magic run (bad style) is an error naming the run folder and log} -setup {
    set saved [expr {[info exists ::env(USCURVE_BUILD)] ? $::env(USCURVE_BUILD) : ""}]
    set ::env(USCURVE_BUILD) [uscurve::build_dir tests extract_badstyle]
} -body {
    set code [catch {uscurve::extract::cell $inv -style nosuch()} msg]
    set run [file join $::env(USCURVE_BUILD) extract nom $inv]
    list $code [string match "extraction of $inv failed: magic: \"nosuch()\" is not one of the extraction styles*see run folder $run (log $run/magic.log)" $msg] \
        [file exists [file join $::env(USCURVE_BUILD) extract nom $inv.spice]]
} -cleanup {
    set ::env(USCURVE_BUILD) $saved
} -result {1 1 0}

# --- area ------------------------------------------------------------------
test extract-area-1 {inv_2 area from the layout is 1.38 x 2.72 um} -body {
    uscurve::extract::area $inv
} -result 3.7536

foreach c $spine {
    test extract-area-$c "$c layout area equals the LEF SIZE product" -body {
        lassign [uscurve::extract::lef_size $c] w h
        within [uscurve::extract::area $c] [expr {$w * $h}] 0 1e-9
    } -result 1
}

# --- LVS -------------------------------------------------------------------
foreach c $spine {
    test extract-lvs-$c "Netgen LVS of extracted $c against the kit spice: unique match" -body {
        set r [uscurve::extract::lvs $c]
        list [dict get $r match] [dict get $r result] [dict get $r properties] \
            [expr {[dict get $r devices_a] == [dict get $r devices_b]}] \
            [expr {[dict get $r nets_a] == [dict get $r nets_b]}] [file exists [dict get $r report]]
    } -result {unique {Circuits match uniquely.} ok 1 1 1}
}

# inv_2 is two parallel fingers per transistor; Netgen merges parallel devices before it
# compares, so removing one finger keeps the topology and shows as a property error
# (merged w 1 vs 2). In nor2_1 every device is distinct, so removing one changes the
# device count. Both are a mismatch for uscurve.
test extract-fault-remove-1 {removing one finger from the extracted inv_2: LVS mismatch (w property)} -body {
    set bad [file join $faults ${inv}_removed.spice]
    set dev [uscurve::extract::remove_device [uscurve::extract::netlist_for $inv] $bad]
    set r [uscurve::extract::lvs $inv -netlist $bad]
    list $dev [dict get $r match] [dict get $r properties] [dict get $r property_errors]
} -result {X0 mismatch errors {{sky130_fd_pr__pfet_01v8_hvt:3 vs. sky130_fd_pr__pfet_01v8_hvt:1:} {w circuit1: 1   circuit2: 2   (delta=66.7%, cutoff=1%)}}}

test extract-fault-remove-2 {removing one device from the extracted nor2_1: LVS mismatch (device count)} -body {
    set c sky130_fd_sc_hd__nor2_1
    set bad [file join $faults ${c}_removed.spice]
    set dev [uscurve::extract::remove_device [uscurve::extract::netlist_for $c] $bad]
    set r [uscurve::extract::lvs $c -netlist $bad]
    list $dev [dict get $r match] [dict get $r devices_a] [dict get $r devices_b] \
        [dict get $r result]
} -result {X0 mismatch 3 4 {Top level cell failed pin matching.}}

# Netgen merges the two parallel pfets of inv_2 before comparing, so doubling X0's length
# shows as the merged network not matching: a property error on w (1 vs 2) while the
# topology still "matches uniquely". uscurve counts property errors as a mismatch.
test extract-fault-length {doubling one transistor's l in inv_2: LVS reports a property mismatch} -body {
    set bad [file join $faults ${inv}_ldouble.spice]
    set dev [uscurve::extract::plant_length_double [uscurve::extract::netlist_for $inv] $bad]
    set line [lindex [regexp -inline -line "^$dev .*\$" [uscurve::read_file $bad]] 0]
    set r [uscurve::extract::lvs $inv -netlist $bad]
    list $dev [regexp {l=0\.3$} $line] [dict get $r match] [dict get $r properties] \
        [dict get $r result] [expr {[llength [dict get $r property_errors]] > 0}] \
        [string match "*does not match*" [join [dict get $r property_errors] \n]]
} -result {X0 1 mismatch errors {Circuits match uniquely.} 1 1}

test extract-fault-device {the fault helpers take a named device and reject an unknown one} -body {
    set bad [file join $faults ${inv}_x2.spice]
    set dev [uscurve::extract::plant_length_double [uscurve::extract::netlist_for $inv] $bad -device X2]
    list $dev [regexp -line {^X2 .* l=0\.3$} [uscurve::read_file $bad]] \
        [regexp -line {^X0 .* l=0\.15$} [uscurve::read_file $bad]] \
        [catch {uscurve::extract::remove_device [uscurve::extract::netlist_for $inv] $bad -device X99} m] $m
} -match glob -result {X2 1 1 1 {netlist * has no device X99}}

# --- the same layout always gives the same netlist text ------------------------------
test extract-deterministic {extracting again from scratch gives the identical netlist (capacitors in one order)} -body {
    set out {}
    foreach c $spine {
        set a [uscurve::read_file [uscurve::extract::netlist_for $c]]
        # force a fresh Magic run
        set f [uscurve::extract::netlist_for $c]
        file delete $f $f.hash
        set b [uscurve::read_file [uscurve::extract::netlist_for $c]]
        lappend out [expr {$a eq $b}] [expr {[regexp -all -line {^C\d+ } $b] > 0}]
    }
    set out
} -result {1 1 1 1 1 1}

test extract-canonical-caps {capacitor lines are sorted by node pair and value and numbered again; devices untouched} -body {
    uscurve::extract::canonical_caps ".subckt x A Y\nX0 Y A VGND VNB n\nC0 Y A 2f\nC1 B A 1f\nC2 A Y 1f\n.ends"
} -result ".subckt x A Y\nX0 Y A VGND VNB n\nC0 A B 1f\nC1 A Y 1f\nC2 A Y 2f\n.ends"

# --- command line ------------------------------------------------------------
test extract-cli-1 {cli extract and lvs print one line per spine cell and return 0} -body {
    list [uscurve::cli::extract] [uscurve::cli::lvs]
} -match glob -output "[lindex $spine 0] *[lindex $spine 0].spice (cached)
[lindex $spine 1] *(cached)
[lindex $spine 2] *(cached)
[lindex $spine 0] unique (Circuits match uniquely.; devices 2/2 nets 6/6) *lvs.txt
[lindex $spine 1] unique *
[lindex $spine 2] unique *" -result {0 0}

# short names, as characterize takes them (bin/uscurve lvs -cells "inv_2 nand2_1" once
# failed: "inv_2.mag not found"); the lines name the cells in full
test extract-cli-short {cli extract and lvs take short cell names (and full ones beside them)} -body {
    list [uscurve::cli::extract -cells {inv_2 sky130_fd_sc_hd__nand2_1}] [uscurve::cli::lvs -cells "inv_2 nand2_1"]
} -match glob -output "$inv *$inv.spice (cached)
sky130_fd_sc_hd__nand2_1 *sky130_fd_sc_hd__nand2_1.spice (cached)
$inv unique (Circuits match uniquely.; devices 2/2 nets 6/6) *lvs.txt
sky130_fd_sc_hd__nand2_1 unique *" -result {0 0}

test extract-cli-short-unknown {a short name the kit lacks is an error naming it and the nearest names (errorcode USCURVE KIT 1), before any run} -body {
    list [catch {uscurve::cli::lvs -cells {nosuch_1}} e o] $e [dict get $o -errorcode]
} -result {1 {unknown cell 'nosuch_1': sky130_fd_sc_hd in kit sky130A has no sky130_fd_sc_hd__nosuch_1 (nearest: nor2_1, nor2b_1, nor3_1)} {USCURVE KIT 1}}

test extract-layout-missing {a cell whose layout is missing is an error naming the full cell and the file} -body {
    uscurve::extract::cell sky130_fd_sc_hd__nosuch_1
} -returnCodes error -match glob -result {cell sky130_fd_sc_hd__nosuch_1 has no layout: sky130_fd_sc_hd__nosuch_1.mag not found in */mag}

test extract-cli-short-bin {bin/uscurve lvs -cells "inv_2 nand2_1" (short names, as a user types them) matches both, exit 0} -body {
    set code [catch {exec [file join [uscurve::root] bin uscurve] lvs -cells "inv_2 nand2_1" 2>@1} out]
    list $code [regexp -all -line "^sky130_fd_sc_hd__(inv_2|nand2_1) unique " $out] [string match *not\ found* $out]
} -result {0 2 0}

test extract-cli-short-core {the name expansion is the core's (uscurve::full_names), which char::full_names calls: full names kept, short ones prefixed} -body {
    list [uscurve::full_names {inv_2 sky130_fd_sc_hd__nor2_1 o21ai_2}] \
        [expr {[uscurve::char::full_names {inv_2 nor2_1}] eq [uscurve::full_names {inv_2 nor2_1}]}]
} -result {{sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__o21ai_2} 1}

cleanupTests
