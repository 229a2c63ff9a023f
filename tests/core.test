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

test core-keys-2 {unknown key is an error naming the command} -body {
    set a {-nosuch 1}
    uscurve::parse_key_args mycmd a kv {-cells}
} -returnCodes error -match glob -result {mycmd -nosuch is not a known keyword*}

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

cleanupTests
