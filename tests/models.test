# uscurve::spice models (spice/models.tcl): the model library trimmed to the devices the
# cells instantiate, and models_lines choosing it or the full section.
#   models-ref-*       device names read from element lines
#   models-synth-*     a small library of our own: sections, includes, globals, binning
#   models-devices-*   the devices of the spine's netlists
#   models-trim-*      the spine's trimmed library: contents, size, cache, determinism
#   models-lines-*     models_lines: full, trimmed, fallback, errors
#   models-decks-*     the direct reference, ring, VTC and ccs decks take the trimmed form
#   models-same-*      one full characterisation session of inv_2 per corner: the trimmed
#                      and the full library measure the same to the last printed digit
source [file join [file dirname [info script]] common.tcl]
package require uscurve::char
package require uscurve::extract
package require uscurve::ring
package require uscurve::sta

set ::spine [uscurve::spec cells spine]
set ::corners $::fresh_corners
set ::inv sky130_fd_sc_hd__inv_2
set ::fets {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
set ::model_file [uscurve::kit::path models/file]
set ::section [uscurve::kit::model_section tt]

# Which library a deck reads: "trimmed" (.include of a file in the cache's models/ and no
# .lib line), "full" (.lib of the kit's model file), else "other".
proc deck_library {deck} {
    set models [file join [uscurve::spice::cache_dir] models]
    set lib [regexp -line -nocase {^\s*\.lib\s} $deck]
    if {!$lib && [regexp -line "^\\.include \"[uscurve::spice::RegexQuote $models]/\[^/\"\]+\\.spice\"\$" $deck]} {
        return trimmed
    }
    if {[string first ".lib \"$::model_file\" $::section" $deck] >= 0} { return full }
    return other
}

# The path a models_lines text includes ("" if none).
proc included {lines} {
    if {[regexp {\.include "([^"]+)"} $lines -> f]} { return $f }
    return ""
}

# A characterisation session of CELL at CORNER (its full grid) with the full library:
# models_lines with its -netlist/-cells dropped while the deck is made.
proc full_library_session {cell corner} {
    rename ::uscurve::spice::models_lines ::uscurve::spice::models_lines_trimming
    proc ::uscurve::spice::models_lines {corner args} {
        return [uscurve::spice::models_lines_trimming $corner]
    }
    try {
        return [uscurve::char::session $cell $corner extracted [uscurve::char::grid_points $cell $corner]]
    } finally {
        rename ::uscurve::spice::models_lines {}
        rename ::uscurve::spice::models_lines_trimming ::uscurve::spice::models_lines
    }
}

# ---------------------------------------------------------------- device names

test models-ref-1 {the model or subckt an element names: X, M, D, Q, R and C lines} -body {
    lmap line {
        {X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u}
        {X1 a b c d Sub_A w = 1 l = {l*2}}
        {Xc a b c params: w=1}
        {M1 d g s b nshort_model l = {l} w = {w}}
        {D1 a k dmod 2.5 off}
        {Q1 c b e s qmod}
        {R1 a b 1k}
        {R2 a b rmod l=2}
        {C0 A Y 0.12f}
        {V1 a 0 1.8}
    } { uscurve::spice::device_ref [uscurve::spice::statement_words [list $line]] }
} -result {sky130_fd_pr__nfet_01v8 sub_a c nshort_model dmod qmod {} rmod {} {}}

test models-ref-2 {statements: + lines join across comment lines; comments alone are not statements} -body {
    set st [uscurve::spice::spice_statements [split ".param\n* note\n+ a = 1\n\n+ b = {a*2}\n* tail\n.option scale=1.0u" \n]]
    lmap s $st { list [lindex $s 0] [lindex $s 1] [llength [lindex $s 2]] }
} -result {{0 4 3} {6 6 1}}

# ---------------------------------------------------------------- a library of our own

set ::synth [makeDirectory models_synth]
makeDirectory [file join models_synth sub]
makeDirectory [file join models_synth sub deeper]
makeFile {* synthetic model library
.lib other
.include "nosuch.spice"
.endl other
.lib tt
.param corner_factor=1
.include "sub/a.spice"
.lib "top.lib" common
.endl tt
.lib common
.option scale=1.0u
.endl common
} top.lib $::synth
makeFile {* a
.param
* a comment inside the statement
+ pa = 1
+ pb = {pa*2}
.model nm.0 nmos level=1
+ vto=0.5
.model nm.1 nmos level=1 vto=0.6
.model unused nmos level=1
.subckt top d g s b
* the inner subckt
Xi d g s b inner w = 1
M1 d g s b own_model l=1
.model own_model nmos level=1
.ends top
.subckt inner d g s b w=1
M1 d g s b nm l={w*2}
.ends
.subckt unused_sub a b
R1 a b 1k
.ends
.include "deeper/b.spice"
} a.spice [file join $::synth sub]
makeFile {.param pc=3
.subckt other x y
D1 x y dmod
.ends
.model dmod d
} b.spice [file join $::synth sub deeper]

# the synthetic library's trimmed files and .names go to a cache folder of this file's own
proc own_cache {} {
    set ::keep_cache [expr {[info exists ::env(USCURVE_CACHE)] ? $::env(USCURVE_CACHE) : ""}]
    set ::env(USCURVE_CACHE) [makeDirectory models_cache]
}
proc shared_cache {} {
    if {$::keep_cache eq ""} { unset -nocomplain ::env(USCURVE_CACHE) } else { set ::env(USCURVE_CACHE) $::keep_cache }
}

test models-synth-1 {the section's files in reading order: the .lib call's section, the includes beside their includer, other sections skipped} -body {
    lmap f [uscurve::spice::section_files [file join $::synth top.lib] tt] {
        string range $f [string length [file normalize $::synth]]+1 end
    }
} -result {top.lib sub/a.spice sub/deeper/b.spice top.lib}

test models-synth-2 {the names the section defines; a device naming nm is defined by the binned cards nm.0, nm.1} -setup {
    own_cache
} -body {
    set names [uscurve::spice::section_names [file join $::synth top.lib] tt]
    list $names [lmap d {nm nm.1 nm.2 top other own_model nosuch} { uscurve::spice::defined_in $names $d }]
} -cleanup {
    shared_cache
} -result {{subckts {inner other top unused_sub} models {dmod nm.0 nm.1 unused}} {1 1 0 1 1 0 0}}

test models-synth-3 {the trimmed text: every global statement in order, the reachable subckts verbatim, the binned cards they name; nothing else} -body {
    set text [uscurve::spice::trimmed_text [file join $::synth top.lib] tt {TOP}]
    lrange [split $text \n] 5 end
} -result [list {.param corner_factor=1} .param {+ pa = 1} {+ pb = {pa*2}} {.model nm.0 nmos level=1} {+ vto=0.5} \
    {.model nm.1 nmos level=1 vto=0.6} {.subckt top d g s b} {* the inner subckt} {Xi d g s b inner w = 1} \
    {M1 d g s b own_model l=1} {.model own_model nmos level=1} {.ends top} {.subckt inner d g s b w=1} \
    {M1 d g s b nm l={w*2}} .ends {.param pc=3} {.option scale=1.0u} {}]

test models-synth-4 {a device the section lacks gives no trimmed file; a changed included file gives another one} -setup {
    set b [file join $::synth sub deeper b.spice]
    set keep [uscurve::read_file $b]
    own_cache
} -body {
    set lib [file join $::synth top.lib]
    set none [uscurve::spice::trimmed_models $lib tt {top nosuch}]
    set p1 [uscurve::spice::trimmed_models $lib tt {top}]
    set again [uscurve::spice::trimmed_models $lib tt {top}]
    uscurve::write_file $b [string map {pc=3 pc=30} $keep]
    set p2 [uscurve::spice::trimmed_models $lib tt {top}]
    list $none [expr {$p1 eq $again}] [expr {$p1 ne $p2}] [regexp {pc=30} [uscurve::read_file $p2]] \
        [regexp {pc=3\n} [uscurve::read_file $p1]] [string match [file join $::env(USCURVE_CACHE) models *] $p1]
} -cleanup {
    uscurve::write_file $b $keep
    shared_cache
} -result {{} 1 1 1 1 1}

# ---------------------------------------------------------------- the spine

test models-devices-1 {the spine cells instantiate the two fets, in the extracted netlists and the kit's schematic} -body {
    set out [list [uscurve::spice::netlist_devices [uscurve::kit::path spice] $::spine]]
    foreach c $::spine {
        lappend out [uscurve::spice::netlist_devices [uscurve::extract::netlist_for $c] [list $c]]
    }
    lsort -unique $out
} -result [list $::fets]

test models-trim-1 {the spine's trimmed library holds the two fet subckts and no other, is much smaller than the section's files, and is the same file again} -body {
    set lines {}
    foreach c $::spine {
        foreach net [list [uscurve::extract::netlist_for $c] [uscurve::kit::path spice]] {
            lappend lines [uscurve::spice::models_lines tt_025C_1v80 -netlist $net -cells [list $c]]
        }
    }
    lappend lines [uscurve::spice::models_lines tt_025C_1v80 -netlist [uscurve::kit::path spice] -cells $::spine]
    set f [included [lindex $lines 0]]
    set text [uscurve::read_file $f]
    set subckts [lmap {- n} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] { string tolower $n }]
    set full 0
    foreach s [uscurve::spice::section_files $::model_file $::section] { incr full [file size $s] }
    puts "trimmed library [file size $f] bytes, the section's files $full bytes"
    file stat $f st1
    set again [uscurve::spice::models_lines tt_025C_1v80 -netlist [uscurve::kit::path spice] -cells [list $::inv]]
    file stat $f st2
    list [llength [lsort -unique $lines]] [string match [file join [uscurve::spice::cache_dir] models *] $f] \
        $subckts [regexp -all -line -nocase {^\s*\.(include|inc|lib)\s} $text] \
        [expr {[file size $f] < $full / 4}] [expr {$again eq [lindex $lines 0]}] [expr {$st1(mtime) == $st2(mtime)}]
} -result [list 1 1 $::fets 0 1 1 1]

test models-trim-2 {the trimmed library comes out byte for byte the same from a fresh parse, which reads the files section_files lists} -body {
    set f [included [uscurve::spice::models_lines tt_025C_1v80 -netlist [uscurve::kit::path spice] -cells $::spine]]
    array unset uscurve::spice::items_memo
    set text [uscurve::spice::trimmed_text $::model_file $::section $::fets]
    lassign [uscurve::spice::section_items $::model_file $::section] items files
    list [expr {$text eq [uscurve::read_file $f]}] [expr {$files eq [uscurve::spice::section_files $::model_file $::section]}] \
        [expr {[llength $files] > 10}]
} -result {1 1 1}

test models-trim-3 {the globals are kept: the section's own .param lines and the scale option} -body {
    set f [included [uscurve::spice::models_lines tt_025C_1v80 -netlist [uscurve::kit::path spice] -cells $::spine]]
    set text [uscurve::read_file $f]
    list [regexp -line {^\.param MC_MM_SWITCH=0$} $text] [regexp -line {^\.option scale=1\.0u$} $text] \
        [regexp -line {^\.param mismatch_factor=1$} $text]
} -result {1 1 1}

# ---------------------------------------------------------------- models_lines

test models-lines-1 {without -netlist the full section as before; with it the trimmed .include and the same .temp and gmin, the same text each time} -body {
    set full [uscurve::spice::models_lines tt_025C_0v40]
    set net [uscurve::extract::netlist_for $::inv]
    set a [uscurve::spice::models_lines tt_025C_0v40 -netlist $net -cells [list $::inv]]
    set b [uscurve::spice::models_lines tt_025C_0v40 -netlist $net -cells [list $::inv]]
    set g [dict get [uscurve::kit::get] models gmin]
    list [expr {$full eq ".lib \"$::model_file\" $::section\n.temp 25\n.options gmin=$g"}] \
        [deck_library $a] [lrange [split $a \n] 1 2] [expr {$a eq $b}]
} -result [list 1 trimmed [list {.temp 25} ".options gmin=[dict get [uscurve::kit::get] models gmin]"] 1]

test models-lines-2 {-netlist needs -cells; a cell the netlist lacks is an error naming it} -body {
    set net [uscurve::extract::netlist_for $::inv]
    list [catch {uscurve::spice::models_lines tt_025C_1v80 -netlist $net} m1 o1] [dict get $o1 -errorcode] \
        [catch {uscurve::spice::models_lines tt_025C_1v80 -netlist $net -cells sky130_fd_sc_hd__nosuch_1} m2 o2] \
        [dict get $o2 -errorcode] [string match "*has no subckt sky130_fd_sc_hd__nosuch_1*" $m2]
} -result {1 USCURVE 1 USCURVE 1}

test models-lines-3 {fallback: a cell instantiating a device the section does not define gets the full .lib lines} -setup {
    set f [makeFile ".subckt odd_cell A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 Y A VPWR VPWR sky130_fd_pr__nosuch w=1 l=0.15\n.ends\n" odd_cell.spice]
} -body {
    list [uscurve::spice::netlist_devices $f odd_cell] \
        [expr {[uscurve::spice::models_lines tt_025C_1v80 -netlist $f -cells odd_cell] eq [uscurve::spice::models_lines tt_025C_1v80]}]
} -cleanup {
    removeFile odd_cell.spice
} -result {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__nosuch} 1}

test models-lines-4 {a subckt and a .model card the netlist defines itself are not devices: no fallback, the spine's trimmed file} -setup {
    set f [makeFile [join {
        {.model my_local nmos level=1}
        {.subckt half a y vss}
        {X0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15}
        {.ends}
        {.subckt own_cell A Y VGND VPWR}
        {Xh A Y VGND half}
        {X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15}
        {M2 Y A VGND VGND my_local w=1 l=1}
        {.ends}
    } \n] own_cell.spice]
} -body {
    set spine_lines [uscurve::spice::models_lines tt_025C_1v80 -netlist [uscurve::kit::path spice] -cells $::spine]
    set lines [uscurve::spice::models_lines tt_025C_1v80 -netlist $f -cells own_cell]
    list [uscurve::spice::netlist_devices $f own_cell] [deck_library $lines] [expr {$lines eq $spine_lines}]
} -cleanup {
    removeFile own_cell.spice
} -result [list $::fets trimmed 1]

# ---------------------------------------------------------------- the other decks

test models-decks-1 {the direct reference, closed ring, VTC and ccs reference decks of a spine cell and the write_path_spice model lines take the trimmed library} -body {
    set corner tt_025C_1v80
    set out {}
    foreach c [list $::inv sky130_fd_sc_hd__nand2_1] {
        set ties [dict get [uscurve::ring::ring_cells [list $c]] $c]
        set net [uscurve::extract::netlist_for $c]
        set want [uscurve::spice::models_lines $corner -netlist $net -cells [list $c]]
        set ports [uscurve::char::subckt_ports $net $c]
        set decks [list \
            [dict get [uscurve::sta::reference_session -cell $c -corner $corner -points {{1e-10 2e-15}}] job deck] \
            [dict get [uscurve::ring::ring_job $c $ties $corner] deck] \
            [dict get [uscurve::ring::vtc_job sweep $c $ties $corner] deck] \
            [dict get [uscurve::sta::ccs::deck_map $c $corner extracted 1.8 a y {} $ports ""] MODELS]]
        foreach d $decks { lappend out [list [deck_library $d] [expr {[string first $want $d] >= 0}]] }
    }
    set cells [dict keys [uscurve::ring::ring_cells]]
    lappend out [deck_library [uscurve::spice::models_lines $corner -netlist [uscurve::ring::path_subckts $cells] -cells $cells]]
    set out
} -result {{trimmed 1} {trimmed 1} {trimmed 1} {trimmed 1} {trimmed 1} {trimmed 1} {trimmed 1} {trimmed 1} trimmed}

# ---------------------------------------------------------------- the same results

# One full characterisation session of inv_2 (extracted) per corner, with the library
# char::session uses (trimmed, since char.tcl passes -netlist/-cells) and with the full
# library. The trimmed session is the one the rest of the suite runs (the same deck,
# cached); the full one is run only here. A deck that does not read the library it should
# fails the test before anything runs.
foreach ::corner $::corners {
    test models-same-$::corner "inv_2 at $::corner: the trimmed and the full library measure every point the same, to the last printed digit" -body {
        set pts [uscurve::char::grid_points $::inv $::corner]
        set trim [uscurve::char::session $::inv $::corner extracted $pts]
        set full [full_library_session $::inv $::corner]
        set kinds [list [deck_library [dict get $trim job deck]] [deck_library [dict get $full job deck]]]
        if {$kinds ne {trimmed full}} { return $kinds }
        lassign [uscurve::char::run_sessions [list $trim $full]] a b
        set differ 0
        foreach pa $a pb $b { if {$pa ne $pb} { incr differ } }
        list {*}$kinds [expr {[llength $a] == [llength $pts] && [llength $b] == [llength $pts]}] $differ
    } -result {trimmed full 1 0}
}

cleanupTests
