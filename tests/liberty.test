source [file join [file dirname [info script]] common.tcl]
# uscurve::liberty: parser, writer, helpers, round trips, OpenSTA delay identity,
# malformed files.
package require uscurve::liberty
# the package's commands resolve unqualified in the tests
namespace eval :: { namespace path ::uscurve::liberty }
# a ` \` line end (a backslash-newline inside braces would become a space)
proc ::bs {text} { return [string map [list " BS\n" " \\\n"] $text] }
namespace eval ::lt {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable libdir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    variable tt [file join $libdir sky130_fd_sc_hd__tt_025C_1v80.lib]
    variable small [file join $here cases liberty_small.lib]
    variable bus [file join $here cases liberty_bus.lib]
}

# ---------------------------------------------------------------- tokens and tree

test liberty-parse-1 {group, simple and complex attributes in the fixed tree format} -body {
    parse_text {library ("x") {
        define(def_sim_opt,library,string);
        capacitive_load_unit(1.0000000000, "pf");
        cell ("inv") { area : 3.75; pin ("Y") { function : "(!A)"; } }
    }}
} -result {group library {{"x"}} {{complex define {def_sim_opt library string}} {complex capacitive_load_unit {1.0000000000 {"pf"}}} {group cell {{"inv"}} {{attr area 3.75} {group pin {{"Y"}} {{attr function {"(!A)"}}}}}}}}

test liberty-parse-2 {timing () has no arguments; repeated groups keep their order} -body {
    set l [parse_text {library (x) { cell (c) { pin (Y) {
        timing () { related_pin : "A"; }
        timing () { related_pin : "B"; }
    } } }}]
    set p [find [cell $l c] pin Y]
    list [lindex [find $p timing] 2] [lmap t [children $p timing] {value $t related_pin}]
} -result {{} {A B}}

test liberty-parse-3 {values with a line continuation are one token per row, quotes kept} -body {
    set l [parse_text [bs "library (x) \{ t (\"m\") \{\n  index_1(\"0.01, 0.02\");\n  values(\"a, b\", BS\n    \"c, d\");\n\}\n\}"]]
    lindex $l 3 0 3
} -result {{complex index_1 {{"0.01, 0.02"}}} {complex values {{"a, b"} {"c, d"}}}}

test liberty-parse-4 {attribute without a semicolon, space before the semicolon, comments} -body {
    set l [parse_text "library (x) \{\n /* a \"quoted\" ; \{ comment */ default_wire_load_mode : top\n  default_wire_load : \"Small\" ;\n  x : 1;\n\}"]
    lindex $l 3
} -result {{attr default_wire_load_mode top} {attr default_wire_load {"Small"}} {attr x 1}}

test liberty-parse-5 {quoted strings may hold punctuation; a /* inside a string is not a comment} -body {
    set l [parse_text {library (x) { table : "L L : - : L,L H : - : H"; s : "a /* b"; t : "{(;)}"; }}]
    lmap a [lindex $l 3] {lindex $a 2}
} -result {{"L L : - : L,L H : - : H"} {"a /* b"} {"{(;)}"}}

test liberty-parse-5b {comments holding quotes, and an escaped quote inside a string} -body {
    list [parse_text "library (x) \{ /* a \"q\" b */ a : 1; /* c */ b : \"x\\\"y\"; \}"] \
         [parse_text "library (x) \{ /* odd \" quote */ a : \"1\"; \}"]
} -result {{group library x {{attr a 1} {attr b {"x\"y"}}}} {group library x {{attr a {"1"}}}}}

test liberty-parse-6 {negative and exponent numbers stay as written} -body {
    set l [parse_text {library (x) { a : -0.0037983000; b : 1.42e-05; c : 25.000000000; }}]
    lmap a [lindex $l 3] {lindex $a 2}
} -result {-0.0037983000 1.42e-05 25.000000000}

test liberty-quote-1 {function : "1" survives parse -> write -> parse as "1"} -body {
    set l [parse_text {library (x) { cell (t) { pin (HI) { direction : "output"; function : "1"; } } }}]
    set txt [write $l]
    set l2 [parse_text $txt]
    list [attr [find [cell $l2 t] pin HI] function] [regexp {function : "1";} $txt] [equal $l $l2]
} -result {{"1"} 1 1}

test liberty-quote-2 {OpenSTA still sees function 1 on the rewritten small library} -body {
    set out [file join [uscurve::build_dir liberty_test] liberty_small.lib]
    write_file [parse_file $::lt::small] $out
    lassign [run_sta "read_liberty [list $out]\nreport_lib_cell liberty_small/small_tiehi\n" [uscurve::build_dir liberty_test sta]] rc o
    list $rc [regexp {HI output function=1} $o]
} -result {0 1}

test liberty-quote-3 {quote and unquote} -body {
    list [quote abc] [unquote {"abc"}] [unquote abc] [unquote {"}]
} -result {{"abc"} abc abc {"}}

# ---------------------------------------------------------------- writer layout

test liberty-write-1 {the kit's layout: 4-space indent, name : value;, name(arg, arg);, values rows} -body {
    write {group library {{"x"}} {{complex define {a library string}} {attr time_unit {"1ns"}}
        {group cell {{"c"}} {{group ff {{"IQ"} {"IQ_N"}} {{attr next_state {"D"}}}}
            {group timing {} {{group cell_rise {{"t"}} {{complex index_1 {{"1, 2"}}}
                {complex values {{"1, 2"} {"3, 4"}}}}}}}}}}}
} -result [bs {library ("x") {
    define(a,library,string);
    time_unit : "1ns";

    cell ("c") {
        ff ("IQ","IQ_N") {
            next_state : "D";
        }
        timing () {
            cell_rise ("t") {
                index_1("1, 2");
                values("1, 2", BS
                    "3, 4");
            }
        }
    }

}
}]

test liberty-write-2 {the rewrite of the shipped tt file differs from it only in layout details} -body {
    set out [file join [uscurve::build_dir liberty_test] tt.lib]
    write_file [parse_file $::lt::tt] $out
    # lines that differ (comments, blank lines, the wire_load indentation, double spaces)
    set rc [catch {exec diff $::lt::tt $out} d opts]
    set status [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    set n [llength [lsearch -all -regexp [split $d \n] {^[<>]}]]
    # diff exits 1 when the files differ (they do: comments), 2 on trouble
    list $status [expr {$n > 0 && $n < 400 ? "small" : "$n differing lines"}]
} -result {1 small}

test liberty-write-3 {write rejects a node that is not a Liberty node} -body {
    write {group library {{"x"}} {{bogus a b}}}
} -returnCodes error -match glob -result {*not a Liberty node*}

# ---------------------------------------------------------------- navigation and editing

test liberty-nav-1 {type, name, children, find, attr, value on the small library} -body {
    set l [parse_file $::lt::small]
    set c [cell $l small_nand2]
    set y [find $c pin Y]
    list [type $l] [name $l] [llength [cells $l]] [type $c] [name $c] \
        [llength [children $c pin]] [llength [children $c pg_pin]] [name [lindex [children $c pin B] 0]] \
        [attr $y function] [value $y function] [kind $y] [find $c pin NOPE] \
        [llength [children $l define]] [llength [children $l voltage_map]]
} -result {library liberty_small 2 cell small_nand2 3 2 B {"(!A) | (!B)"} {(!A) | (!B)} group {} 2 2}

test liberty-nav-2 {attr names the group when the attribute is missing} -body {
    attr [cell [parse_file $::lt::small] small_nand2] nosuch
} -returnCodes error -match glob -result {cell ("small_nand2") has no attribute 'nosuch'}

test liberty-nav-3 {cell names the cell and the file when missing} -body {
    cell [parse_file $::lt::small] nosuch
} -returnCodes error -match glob -result {cell 'nosuch' is not in library 'liberty_small' (read from *liberty_small.lib)}

test liberty-nav-4 {set_attr replaces the first attribute or appends one; modify edits at a path} -body {
    set p [find [cell [parse_file $::lt::small] small_nand2] pin A]
    set p2 [set_attr $p capacitance 0.1]
    set p3 [set_attr $p max_transition 1.5]
    set l2 [modify [parse_file $::lt::small] {{cell small_nand2} {pin A}} {apply {n {set_attr $n capacitance 0.2}}}]
    list [attr $p2 capacitance] [llength [children $p2]] [attr $p3 max_transition] \
        [expr {[llength [children $p3]] - [llength [children $p]]}] \
        [attr [find [cell $l2 small_nand2] pin A] capacitance]
} -result {0.1 4 1.5 1 0.2}

test liberty-table-1 {table gives the indices and rows as numbers} -body {
    set t [find [find [find [cell [parse_file $::lt::small] small_nand2] pin Y] timing] cell_fall]
    table $t
} -result {index_1 {0.0100000000 1.5000000000} index_2 {0.0005000000 0.3000000000} values {{0.0200000000 0.5000000000} {0.0900000000 0.9000000000}}}

test liberty-table-2 {make_table formats like the kit (%.10f) and reads back through table} -body {
    set g [make_table cell_rise del_1_7_7 {0.01 1.5} {0.0005 0.3} {{0.02 0.5} {0.0000382 -0.25}}]
    list [lindex $g 2] [lindex [table $g] end] [expr {[write $g] eq [bs {cell_rise ("del_1_7_7") {
    index_1("0.0100000000, 1.5000000000");
    index_2("0.0005000000, 0.3000000000");
    values("0.0200000000, 0.5000000000", BS
        "0.0000382000, -0.2500000000");
}
}] ? "kit layout" : [write $g]}]
} -result {{{"del_1_7_7"}} {{0.0200000000 0.5000000000} {0.0000382000 -0.2500000000}} {kit layout}}

test liberty-table-3 {make_table with no index_2 is one-dimensional} -body {
    set g [make_table fall_constraint constraint_3_0_1 {0.01 0.5 1.5} {} {{0.1 0.2 0.3}}]
    table $g
} -result {index_1 {0.0100000000 0.5000000000 1.5000000000} index_2 {} values {{0.1000000000 0.2000000000 0.3000000000}}}

test liberty-equal-1 {equal is tree identity; diff names the first differing path} -body {
    set a [parse_file $::lt::small]
    set b [modify $a {{cell small_nand2} {pin Y} timing cell_rise} {apply {t {
        set_children $t [lreplace [children $t] end end {complex values {{"0.03, 0.6"} {"0.1, 1.0"}}}]}}}]
    # the same tree typed with different spacing is still equal
    set c [string map {"\{group " "\{  group "} $a]
    list [equal $a $a] [equal $a $c] [equal $a $b] [diff $a $b]
} -result {1 1 0 {library ("liberty_small")/cell ("small_nand2")/pin ("Y")/timing ()#1/cell_rise ("del_1_2_2")/values: argument "0.0300000000, 0.6000000000" vs "0.03, 0.6"}}

# ---------------------------------------------------------------- gate 1: round trips

# every shipped corner, the project's own Liberty files (if written yet), the small one
proc ::lt::roundtrip_files {} {
    variable libdir
    variable root
    variable small
    set fs [lsort [glob -nocomplain -directory $libdir *.lib]]
    foreach d {build/lib samples} {
        lappend fs {*}[lsort [glob -nocomplain -directory [file join $root $d] *.lib]]
    }
    lappend fs $small
    return $fs
}

test liberty-roundtrip-0 {the shipped corners are all there (18 files), and the project's samples at the five supplies} -body {
    list [llength [glob -nocomplain -directory $::lt::libdir *.lib]] \
         [llength [glob -nocomplain -directory [file join $::lt::root samples] uscurve_sky130_fd_sc_hd__tt_025C_?v??.lib]]
} -result [list 18 [llength $::sample_corners]]

set ::lt::rt_t0 [clock milliseconds]
foreach ::lt::f [::lt::roundtrip_files] {
    test liberty-roundtrip-[file tail $::lt::f] "parse -> write -> parse is the identical tree: [file tail $::lt::f]" -body {
        set t1 [parse_file $::lt::f]
        set out [file join [uscurve::build_dir roundtrip] [file tail $::lt::f]]
        write_file $t1 $out
        set t2 [parse_file $out]
        set d [diff $t1 $t2]
        unset t1 t2
        set d
    } -result {}
}
puts "round trips of [llength [::lt::roundtrip_files]] files: [expr {([clock milliseconds] - $::lt::rt_t0) / 1000.0}] s"

test liberty-roundtrip-cli-1 {bin/uscurve roundtrip prints identical and exits 0} -body {
    set rc [catch {exec [file join $::lt::root bin uscurve] roundtrip $::lt::small 2>@1} out]
    list $rc [string match "*liberty_small.lib: identical*" $out]
} -result {0 1}


# ---------------------------------------------------------------- the C parser and the reference

test liberty-cparser-built {the C parser is built and parse_file uses it (gcc and tcl-dev come from .ci/install)} -body {
    list [parser] $::uscurve::liberty::c_error [llength [info commands ::uscurve::liberty::CParse]]
} -result {c {} 1}

# the C parser's verdict on a file: ok TREE | err LINE | fallback REASON
proc ::lt::cparse {f} {
    set fh [::uscurve::liberty::Open $f]
    try { return [::uscurve::liberty::CParse $fh] } finally { close $fh }
}

test liberty-cparser-equal {C and Tcl trees are string-equal on the small, bus, sample and shipped tt files} -body {
    set out {}
    foreach f [list $::lt::small $::lt::bus $::lt::tt [file join $::lt::root samples uscurve_sky130_fd_sc_hd__tt_025C_0v40.lib]] {
        lassign [::lt::cparse $f] st tree
        set ref [parse_text [::uscurve::liberty::ReadText $f] $f]
        lappend out [list [file tail $f] $st [expr {[string equal $tree $ref] ? "equal" : [diff $tree $ref]}]]
        unset tree ref
    }
    set out
} -result {{liberty_small.lib ok equal} {liberty_bus.lib ok equal} {sky130_fd_sc_hd__tt_025C_1v80.lib ok equal} {uscurve_sky130_fd_sc_hd__tt_025C_0v40.lib ok equal}}

test liberty-cparser-fallback {a token with a non-ASCII character goes to the Tcl parser, which reads it; parse_file gives its tree} -body {
    set f [file join [uscurve::build_dir liberty_test] nonascii.lib]
    set fh [open $f w]
    fconfigure $fh -encoding utf-8
    puts $fh "library (x) \{ /* caf\u00e9 in a comment is read by C */ cell (\"caf\u00e9\") \{ area : 1; \} \}"
    close $fh
    set c [::lt::cparse $f]
    set_parser c
    list [lindex $c 0] [name [lindex [cells [parse_file $f]] 0]]
} -result "fallback caf\u00e9"

test liberty-cparser-comment-ascii {non-ASCII inside a comment stays with the C parser} -body {
    set f [file join [uscurve::build_dir liberty_test] comment_utf8.lib]
    set fh [open $f w]
    fconfigure $fh -encoding utf-8
    puts $fh "library (x) \{ /* \u00b5m, \u00a9 */ a : 1; \}"
    close $fh
    ::lt::cparse $f
} -result {ok {group library x {{attr a 1}}}}

# Differential fuzzing, fixed seed: 600 mutants of the small and bus files and of a text with
# comments, escaped quotes and continued strings, each 1-3 edits that make or break
# strings, comments, bus ranges, empty statements and groups. The C parser must say ok
# exactly when the Tcl parser does, with the same tree, or hand the text over (fallback).
proc ::lt::mutate {text} {
    set bits [list "\"" "\\" "/*" "*/" ";" ":" "(" ")" "\{" "\}" "," "\n" "\\\n" "\\\r\n" \
                  "\[3:0\]" "<1:0>" "\[12:" " " "\r" "\\\"" "a" "0"]
    for {set k [expr {1 + int(rand() * 3)}]} {$k > 0} {incr k -1} {
        set n [string length $text]
        set i [expr {int(rand() * ($n + 1))}]
        switch [expr {int(rand() * 3)}] {
            0 { set text [string replace $text $i $i] }
            1 { set text "[string range $text 0 $i-1][lindex $bits [expr {int(rand() * [llength $bits])}]][string range $text $i end]" }
            2 {
                set j [expr {min($n, $i + int(rand() * 12))}]
                set text "[string range $text 0 $j][string range $text $i $j][string range $text $j+1 end]"
            }
        }
    }
    return $text
}

test liberty-cparser-fuzz {600 mutants: C and Tcl agree on every one (ok with equal trees, or both malformed)} -body {
    expr {srand(20261217)}
    set bases [list [uscurve::read_file $::lt::small] [uscurve::read_file $::lt::bus] \
        "library (x) \{ /* a \"q\" */ s : \"a\\\"b /* not */ c\"; t : \"x\\\\\"; \n u : \"line \\\n two\"; cell (c\[1:0\]) \{ v(\"1, 2\", \\\n \"3, 4\"); w : a<3:2>b; \}; \}\n"]
    set dir [uscurve::build_dir liberty_test fuzz]
    set counts [dict create ok 0 err 0 fallback 0]
    set bad {}
    for {set i 0} {$i < 600} {incr i} {
        set text [::lt::mutate [lindex $bases [expr {$i % 3}]]]
        set f [file join $dir m$i.lib]
        set fh [open $f wb]
        puts -nonewline $fh $text
        close $fh
        lassign [::lt::cparse $f] st tree
        set tclok [expr {![catch {parse_text [::uscurve::liberty::ReadText $f] $f} ref]}]
        dict incr counts $st
        if {$st eq "ok" && !($tclok && [string equal $tree $ref])} { lappend bad "m$i: C ok, Tcl [expr {$tclok ? [diff $tree $ref] : $ref}]" }
        if {$st eq "err" && $tclok} { lappend bad "m$i: C err, Tcl ok" }
        if {$st ni {ok err fallback}} { lappend bad "m$i: $st" }
        if {![llength $bad]} { file delete $f }
    }
    puts "fuzz: $counts"
    # both verdicts are well represented, and nothing disagrees
    list [expr {[dict get $counts ok] > 100 && [dict get $counts err] > 100}] [lrange $bad 0 4]
} -result {1 {}}

# ---------------------------------------------------------------- bus names, empty statements, .lib.gz

test liberty-bus-1 {unquoted bus names are one token: pin(A_ADDR[3:1]), bus(Q) with pin(Q[1:0]), A<3:0>, A[1:0][3:2]} -body {
    set l [parse_file $::lt::bus]
    set c [cell $l small_mem]
    set t [parse_text "library (x) \{ p (A<3:0>) \{ \} q (A\[1:0\]\[3:2\], B\[2\]) \{ \} r : x\[3:0\]; \}"]
    list [lmap p [children [find $c bus A_ADDR] pin] {name $p}] [name [lindex [children [find $c bus Q] pin] 0]] \
        [lmap g [children $t] {lindex $g 2}] \
        [catch {parse_text "library (x) \{ s (\[3:0\]); \}" lead.lib} e] $e
} -result {{{A_ADDR[0]} {A_ADDR[3:1]}} {Q[1:0]} {A<3:0> {{A[1:0][3:2]} {B[2]}} {x[3:0]}} 1 {lead.lib:1: unexpected ':' in the arguments of 's'}}

test liberty-empty-statements "';' alone, after a group's brace and doubled: empty statements, dropped, as OpenSTA reads them" -body {
    set l [parse_file $::lt::bus]
    list [llength [children $l type]] [llength [children [cell $l small_mem]]] \
        [parse_text "library (x) \{ ; a : 1;; g () \{ ; \}; \};"]
} -result {2 3 {group library x {{attr a 1} {group g {} {}}}}}

test liberty-bus-roundtrip {the bus file round-trips identical, and OpenSTA times the rewrite as the original} -body {
    set dir [uscurve::build_dir liberty_test bus]
    set l [parse_file $::lt::bus]
    set re [file join $dir liberty_bus.lib]
    write_file $l $re
    set script "read_liberty %s\nreport_lib_cell bus_small/small_mem\n"
    lassign [run_sta [format $script [list $::lt::bus]] [file join $dir a]] rc1 o1
    lassign [run_sta [format $script [list $re]] [file join $dir b]] rc2 o2
    # the report names the file it read; everything else is the same
    set strip {apply {o {regsub -line {^File .*$} $o {}}}}
    list [diff $l [parse_file $re]] $rc1 $rc2 [regexp {A_ADDR\[0\] -> Q\[1\]} $o1] \
        [expr {[{*}$strip $o1] eq [{*}$strip $o2]}] [regexp {Error|Warning} "$o1$o2"]
} -result {{} 0 0 1 1 0}

test liberty-gz-1 {a .lib.gz is read through gunzip (both parsers) and written gzip-compressed} -body {
    set dir [uscurve::build_dir liberty_test gz]
    set l [parse_file $::lt::small]
    set gz [write_file $l [file join $dir small.lib.gz]]
    set fh [open $gz rb]; set magic [read $fh 2]; close $fh
    set c [parse_file $gz]
    set_parser tcl
    set t [parse_file $gz]
    set_parser c
    list [expr {$magic eq "\x1f\x8b"}] [equal $l $c] [equal $l $t]
} -result {1 1 1}

test liberty-gz-2 {a broken .lib.gz is an error naming the file, errorcode USCURVE} -body {
    set f [file join [uscurve::build_dir liberty_test gz] broken.lib.gz]
    set data [uscurve::read_file $::lt::small]
    set fh [open $f wb]
    puts -nonewline $fh [string range [zlib gzip $data] 0 40]
    close $fh
    set rc [catch {parse_file $f} e opts]
    list $rc [dict get $opts -errorcode] [expr {$e eq "$f: cannot read Liberty file: its gzip stream is cut short" ? "ok" : $e}]
} -result {1 USCURVE ok}

test liberty-gz-kit {the kit's hdll tt file (.lib.gz on this machine) reads, and its rewrite is identical} -body {
    set f [file join $::env(PDK_ROOT) sky130_fd_sc_hdll nldm sky130_fd_sc_hdll__tt_025C_1v80.lib.gz]
    set l [parse_file $f]
    set out [write_file $l [file join [uscurve::build_dir liberty_test gz] [file tail $f]]]
    list [expr {[llength [cells $l]] > 100}] [diff $l [parse_file $out]]
} -result {1 {}}

# ---------------------------------------------------------------- gate 2: OpenSTA delays

# keys whose delays differ, or that only one side has
proc ::lt::delay_diffs {a b} {
    set out {}
    dict for {k v} $a {
        if {![dict exists $b $k]} { lappend out "$k: missing in the second"; continue }
        if {[dict get $b $k] ne $v} { lappend out "$k: $v vs [dict get $b $k]" }
    }
    dict for {k v} $b {
        if {![dict exists $a $k]} { lappend out "$k: missing in the first" }
    }
    return $out
}

test liberty-sta-1 {every arc delay of every cell of the tt file is identical on the rewrite} -body {
    set dir [uscurve::build_dir liberty_test arcs]
    set lib [parse_file $::lt::tt]
    set re [file join $dir rewrite.lib]
    write_file $lib $re
    set ::lt::d_orig [arc_delays $::lt::tt 0.05 0.01 [file join $dir orig]]
    set ::lt::d_re [arc_delays $re 0.05 0.01 [file join $dir rewrite]]
    # every cell is instantiated, and the cells with arcs are exactly the cells with timing groups
    set v [uscurve::read_file [file join $dir orig netlist.v]]
    set ninst [regexp -all -line {^  sky130_fd_sc_hd__\S+ u_} $v]
    set timed {}
    foreach c [cells $lib] {
        foreach p [children $c pin] { if {[llength [children $p timing]]} { lappend timed [name $c]; break } }
    }
    set witharcs [lsort -unique [lmap k [dict keys $::lt::d_orig] {lindex $k 0}]]
    puts "delay identity: [llength [cells $lib]] cells instantiated, [llength $witharcs] with arcs, [dict size $::lt::d_orig] arcs"
    list [expr {$ninst == [llength [cells $lib]]}] [expr {[lsort $timed] eq $witharcs}] \
        [expr {[dict size $::lt::d_orig] > 3000}] [::lt::delay_diffs $::lt::d_orig $::lt::d_re]
} -result {1 1 1 {}}

test liberty-sta-2 {the comparison catches one changed table: it reports exactly that arc} -body {
    set dir [uscurve::build_dir liberty_test arcs]
    set lib [parse_file $::lt::tt]
    # nand2_1, Y from A: cell_rise rows all slower by 1 ps
    set bad [modify $lib {{cell sky130_fd_sc_hd__nand2_1} {pin Y} timing cell_rise} {apply {t {
        set d [table $t]
        set rows [lmap r [dict get $d values] {lmap x $r {expr {$x + 0.001}}}]
        make_table cell_rise [unquote [lindex $t 2 0]] [dict get $d index_1] [dict get $d index_2] $rows
    }}}]
    set f [file join $dir mutated.lib]
    write_file $bad $f
    set d_bad [arc_delays $f 0.05 0.01 [file join $dir mutated]]
    lmap x [::lt::delay_diffs $::lt::d_orig $d_bad] {lindex [split $x :] 0}
} -result {{sky130_fd_sc_hd__nand2_1 A->Y combinational v->^}}

# ---------------------------------------------------------------- gate 3: malformed files

foreach ::lt::f [lsort [glob -directory [file join $::lt::here cases malformed] *.lib]] {
    # the first line of each case says: /* expect line N: MESSAGE */
    set ::lt::first [lindex [split [uscurve::read_file $::lt::f] \n] 0]
    if {![regexp {expect line (\d+): (.+) \*/} $::lt::first -> ::lt::line ::lt::msg]} {
        error "malformed case $::lt::f: its first line does not say /* expect line N: MESSAGE */"
    }
    test liberty-malformed-[file tail $::lt::f] "error naming the file and line $::lt::line, with either parser: [file tail $::lt::f]" -body {
        set out {}
        foreach p {c tcl} {
            set_parser $p
            set rc [catch {parse_file $::lt::f} e opts]
            lappend out $p $rc [dict get $opts -errorcode] [expr {[string first "$::lt::f:$::lt::line: $::lt::msg" $e] == 0 ? "ok" : $e}]
        }
        set_parser c
        lappend out [lindex [::lt::cparse $::lt::f] 0]
    } -result {c 1 USCURVE ok tcl 1 USCURVE ok err}
    test liberty-malformed-cli-[file tail $::lt::f] "bin/uscurve roundtrip exits non-zero: [file tail $::lt::f]" -body {
        set rc [catch {exec [file join $::lt::root bin uscurve] roundtrip $::lt::f 2>@1} out opts]
        set status [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
        list [expr {$status != 0}] [expr {[string first "$::lt::f:$::lt::line: " $out] >= 0 ? "ok" : $out}]
    } -result {1 ok}
}

test liberty-malformed-count {at least 5 malformed cases} -body {
    expr {[llength [glob -directory [file join $::lt::here cases malformed] *.lib]] >= 5}
} -result 1

test liberty-empty-1 {a file of no bytes at all is an empty Liberty file, line 1, named (not a Tcl list error)} -body {
    set f [file join [uscurve::build_dir liberty_test paths] zero_bytes.lib]
    uscurve::write_file $f ""
    set rc [catch {parse_file $f} e opts]
    list $rc [dict get $opts -errorcode] [expr {$e eq "$f:1: empty Liberty file (no library group)" ? "ok" : $e}]
} -result {1 USCURVE ok}

test liberty-empty-2 {white space only, and a comment holding a quote, are empty Liberty text} -body {
    list [catch {parse_text " \n\t\n" sp.lib} e1] $e1 [catch {parse_text "/* a \" in a comment */\n" q.lib} e2] $e2
} -result {1 {sp.lib:2: empty Liberty file (no library group)} 1 {q.lib:1: empty Liberty file (no library group)}}

test liberty-path-dir {a directory given as a Liberty file is an error naming it, errorcode USCURVE} -body {
    set d [uscurve::build_dir liberty_test paths a_dir.lib]
    set rc [catch {parse_file $d} e opts]
    list $rc [dict get $opts -errorcode] [expr {$e eq "$d: is a directory, not a Liberty file" ? "ok" : $e}]
} -result {1 USCURVE ok}

test liberty-path-missing {a missing file is an error naming it, errorcode USCURVE} -body {
    set f [file join [uscurve::build_dir liberty_test paths] nosuch.lib]
    file delete $f
    set rc [catch {parse_file $f} e opts]
    list $rc [dict get $opts -errorcode] [expr {$e eq "$f: no such Liberty file" ? "ok" : $e}]
} -result {1 USCURVE ok}

test liberty-malformed-text {parse_text names the given file name} -body {
    parse_text "library (x) \{\n  a : 1;\n  b : 2;\n\}\n\}\n" mine.lib
} -returnCodes error -result "mine.lib:5: unbalanced '\}'"

cleanupTests
