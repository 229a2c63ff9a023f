# uscurve::core and uscurve::kit
source [file join [file dirname [info script]] common.tcl]

test core-spec-1 {spec is read from ../shared/spec and holds the spine cells} -body {
    uscurve::spec cells spine
} -result {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}

test core-spec-2 {a missing spec key is an error naming the key} -body {
    uscurve::spec corners nosuch
} -returnCodes error -match glob -result {*corners/nosuch*}

test core-keys-1 {parse_key_args takes keys and flags, rejects unknown ones} -body {
    set a {-cells {x y} -fast z}
    uscurve::parse_key_args cmd a kv {-cells} fl {-fast}
    list $a $kv(-cells) [info exists fl(-fast)]
} -result {z {x y} 1}

test core-keys-2 {unknown key is one line naming the command and the key, with the usage; errorcode USCURVE ARGS 1} -setup {
    uscurve::define_cmd_args mycmd {[-cells cells]}
} -body {
    set a {-nosuch 1}
    list [catch {uscurve::parse_key_args mycmd a kv {-cells}} e o] $e [dict get $o -errorcode]
} -result {1 {mycmd: -nosuch is not a known keyword or flag; usage: mycmd [-cells cells]} {USCURVE ARGS 1}}

test core-keys-3 {a key given twice, a key without its value (at the end, or another key in its place): errors naming it} -body {
    set out {}
    foreach a [list {-cells a -cells b} {-cells} {-cells -corner x} {-fast -fast}] {
        lappend out [catch {uscurve::parse_key_args mycmd a kv {-cells -corner} fl {-fast}} e o] $e [lindex [dict get $o -errorcode] end]
        array unset kv; array unset fl
    }
    set out
} -result {1 {mycmd: -cells given twice; usage: mycmd [-cells cells]} 3 1 {mycmd: -cells needs a value; usage: mycmd [-cells cells]} 2 1 {mycmd: -cells needs a value; usage: mycmd [-cells cells]} 2 1 {mycmd: -fast given twice; usage: mycmd [-cells cells]} 3}

test core-keys-4 {a negative number is a value, not a key} -body {
    set a {-rel -0.5 x}
    uscurve::parse_key_args mycmd a kv {-rel}
    list $kv(-rel) $a
} -result {-0.5 x}

test core-argc {check_argc_eq0 / eq1 / ge1: the count of positional arguments} -body {
    list [catch {uscurve::check_argc_eq0 mycmd {x}} e1] $e1 [catch {uscurve::check_argc_eq1 mycmd {}} e2] $e2 \
        [catch {uscurve::check_argc_ge1 mycmd {}}] [catch {uscurve::check_argc_eq0 mycmd {}}] [catch {uscurve::check_argc_eq1 mycmd {a}}]
} -result {1 {mycmd: unexpected argument 'x'; usage: mycmd [-cells cells]} 1 {mycmd: one argument expected, 0 given; usage: mycmd [-cells cells]} 1 0 0}

test core-exclusive {keys that contradict each other: an error naming both; one alone is fine} -body {
    array set k {-corner a -corners {a b}}
    list [catch {uscurve::exclusive mycmd k -corner -corners} e o] $e [dict get $o -errorcode] \
        [apply {{} { array set k {-corner a}; uscurve::exclusive mycmd k -corner -corners; return ok }}]
} -result {1 {mycmd: -corner and -corners contradict each other: give one; usage: mycmd [-cells cells]} {USCURVE ARGS 6} ok}

test core-words {words the shell split are one line naming them and the quoting; whole lists pass} -body {
    set split [list -cells "\{inv_2" nand2_1 "nor2_1\}" -corner tt_025C_1v80]
    set open [list -cells "\{inv_2" nand2_1]
    list [catch {uscurve::check_words mycmd $split} e1 o1] $e1 [dict get $o1 -errorcode] \
        [catch {uscurve::check_words mycmd $open} e2] $e2 [catch {uscurve::check_words mycmd {-cells {inv_2 nand2_1} x}}]
} -result [list 1 {mycmd: the shell split -cells {inv_2 nand2_1 nor2_1} into 3 words ('{inv_2' 'nand2_1' 'nor2_1}'): quote it, -cells "inv_2 nand2_1 nor2_1"; usage: mycmd [-cells cells]} {USCURVE ARGS 5} \
              1 "mycmd: '\{inv_2' 'nand2_1': not a list (an unmatched brace or quote); usage: mycmd \[-cells cells\]" 0]

test core-nearest {the nearest names by edit distance, closest first; none when nothing is near} -body {
    list [uscurve::nearest nand2_x {inv_2 nand2_1 nand2_2 nor2_1 nand3_1}] [uscurve::nearest zzzzzzzz {inv_2 nand2_1}] \
        [uscurve::edit_distance kitten sitting]
} -result {{nand2_1 nand2_2 nand3_1} {} 3}

test core-fail-code {fail raises errorcode USCURVE or {USCURVE AREA N}; user_error knows both and nothing else} -body {
    catch {uscurve::fail x} e1 o1
    catch {uscurve::fail y {KIT 1}} e2 o2
    catch {error z} e3 o3
    list [dict get $o1 -errorcode] [dict get $o2 -errorcode] [uscurve::user_error $o1] [uscurve::user_error $o2] [uscurve::user_error $o3]
} -result {USCURVE {USCURVE KIT 1} 1 1 0}

test kit-1 {the spec's kit resolves under PDK_ROOT and its files exist} -body {
    uscurve::kit::check
} -result 1

test kit-2 {an unknown kit is an error that says nokit} -body {
    uscurve::kit::get nokit
} -returnCodes error -result {no kit file kit/nokit.tcl for kit 'nokit'}

test kit-3 {shipped Liberty of the tt corner} -body {
    file tail [uscurve::kit::liberty tt_025C_1v80]
} -result sky130_fd_sc_hd__tt_025C_1v80.lib

test kit-4 {model section of each process} -body {
    list [uscurve::kit::model_section tt] [uscurve::kit::model_section ss] [uscurve::kit::model_section ff]
} -result {tt ss ff}

test core-corner-1 {an unknown corner is an error naming it} -body {
    uscurve::corner xx_1v00
} -returnCodes error -match glob -result {unknown corner 'xx_1v00'*}

test core-corner-2 {an unknown corner near known ones names the nearest} -body {
    uscurve::corner tt_025C_1v8
} -returnCodes error -result {unknown corner 'tt_025C_1v8': not a corner of kit sky130A nor a name of the form <process>_<temp>C_<X>v<YY> with process tt, ss, ff (e.g. tt_n40C_1v60, ss_100C_1v80); nearest: tt_025C_1v80, tt_025C_0v80, tt_025C_1v20}

test kit-cells {the kit's cells: short names expanded; an unknown one an error naming it and the nearest, errorcode USCURVE KIT 1} -body {
    list [uscurve::kit::check_cells {inv_2 sky130_fd_sc_hd__nand2_1}] [llength [uscurve::kit::cells]] \
        [catch {uscurve::kit::check_cells {inv_2 nand2_x}} e o] $e [dict get $o -errorcode]
} -result {{sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1} 437 1 {unknown cell 'nand2_x': sky130_fd_sc_hd in kit sky130A has no sky130_fd_sc_hd__nand2_x (nearest: nand2_1, nand2_2, nand2_4)} {USCURVE KIT 1}}

cleanupTests
