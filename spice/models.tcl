# uscurve::spice models -- a model library trimmed to the devices the netlist's cells use.
#
# The kit's model file is a .lib file; its section (kit `models sections`) reads, for
# sky130A tt, some hundred files (about 3.5 MB), and ngspice spends 3.5-5.4 s reading them
# in every session, while the cells instantiate two of its devices. The trimmed library
# holds, in the section's own reading order:
#   - every top-level statement of the section's files that is neither a .subckt block nor
#     a .model card (.param, .option, .func, ...: the globals), with its + lines;
#   - the .subckt blocks reachable from the devices (a device naming a subckt, through the
#     kept bodies, recursively), copied verbatim with their inner .model cards;
#   - the top-level .model cards the devices and kept bodies name (ngspice's binning: a
#     device naming foo also takes the cards foo.0, foo.1, ...).
# .include and .lib lines are followed (a relative path resolves beside the including file)
# and not copied; a `.lib NAME` block that is not the section is skipped, as ngspice does.
#
# It is made at run time into [cache_dir]/models/, never committed: the file is named by a
# hash of the section's file contents (in reading order), the section and the sorted
# device names, so unchanged input reuses it; it is written atomically and the same input
# gives the same bytes. Beside it, <section>-<hash>.names keeps the names the section
# defines, so deciding on the trimmed form needs no parse of the section once made.
#
#   uscurve::spice::section_files FILE SECTION        files the section reads, in order
#   uscurve::spice::section_hash FILE SECTION         sha256 over the section and its files' contents
#   uscurve::spice::section_names FILE SECTION        {subckts {..} models {..}} (lower case)
#   uscurve::spice::netlist_devices NETLIST CELLS     devices (lower case, sorted) the cells
#                                                     instantiate, through NETLIST's own subckts
#   uscurve::spice::trimmed_text FILE SECTION DEVICES the trimmed library's text
#   uscurve::spice::trimmed_models FILE SECTION DEVICES
#       its path (made if missing); "" when a device is not defined in the section

namespace eval uscurve::spice {
    # memo: section key -> {files hash}; section hash -> parsed items; netlist key -> subckts
    variable section_memo
    array set section_memo {}
    variable items_memo
    array set items_memo {}
    variable netlist_memo
    array set netlist_memo {}
    # first node-or-model token index at which an element's model (or subckt) name may
    # stand, per element letter; the name is the last plain word from there on before
    # the first name=value
    variable model_index {x 1 n 1 m 5 d 3 q 4 j 4 z 4 r 3 c 3 l 3 s 5 w 4 o 5 u 4}
}

# A SPICE text as statements: a list of {first last lines}, lines being the statement's
# own raw lines (its first and its + lines; comment and blank lines between them are
# skipped, as ngspice skips them), first/last the raw line numbers (0-based) it spans.
proc uscurve::spice::spice_statements {raw} {
    set out {}
    set n [llength $raw]
    set i 0
    while {$i < $n} {
        set line [lindex $raw $i]
        if {[regexp {^\s*(\*|\+|$)} $line]} { incr i; continue }
        set own [list $line]
        set last $i
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set l [lindex $raw $j]
            if {[regexp {^\s*\+} $l]} {
                lappend own $l
                set last $j
            } elseif {![regexp {^\s*(\*|$)} $l]} {
                break
            }
        }
        lappend out [list $i $last $own]
        set i [expr {$last + 1}]
    }
    return $out
}

# The statement's words, + lines joined, inline comments cut, `a = b` as `a=b`, and
# {..} / '..' expressions kept as one word each.
proc uscurve::spice::statement_words {own} {
    set t [lindex $own 0]
    foreach l [lrange $own 1 end] { append t " " [regsub {^\s*\+} $l {}] }
    set t [regsub {\s[$;].*$} $t {}]
    set prev ""
    while {$prev ne $t} {
        set prev $t
        set t [regsub -all {\{[^{}]*\}} $t {(expr)}]
    }
    set t [regsub -all {'[^']*'} $t {(expr)}]
    set t [regsub -all {\s*=\s*} $t =]
    return [regexp -all -inline {\S+} [string trim $t]]
}

# The model or subckt name an element statement names (lower case), or "".
proc uscurve::spice::device_ref {words} {
    variable model_index
    set letter [string tolower [string index [lindex $words 0] 0]]
    if {![dict exists $model_index $letter]} { return "" }
    set min [dict get $model_index $letter]
    set ref ""
    for {set k 1} {$k < [llength $words]} {incr k} {
        set w [lindex $words $k]
        if {[string first = $w] >= 0 || [string tolower $w] eq "params:"} break
        if {$k < $min || $w eq "(expr)" || [string tolower $w] eq "off"} continue
        if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[A-Za-z]*$} $w]} continue
        set ref $w
    }
    return [string tolower $ref]
}

# A file a .include/.lib names, beside the including file when relative.
proc uscurve::spice::resolve_include {word dir} {
    set f [string trim $word {"'}]
    if {[file pathtype $f] ne "absolute"} { set f [file join $dir $f] }
    set f [file normalize $f]
    if {![file readable $f]} { uscurve::fail "model file $f (included from $dir) not readable" }
    return $f
}

# Files the section reads, in reading order (the .lib file first), from their
# .include/.lib/.endl/.end lines only.
proc uscurve::spice::section_files {file section} {
    set file [file normalize $file]
    if {![file readable $file]} { uscurve::fail "model file $file not readable" }
    set files {}
    ScanFile $file $section files
    return $files
}

proc uscurve::spice::ScanFile {path section filesVar} {
    upvar 1 $filesVar files
    lappend files $path
    set text [uscurve::read_file $path]
    set in [expr {$section eq ""}]
    set skip 0
    set found 0
    foreach line [regexp -all -inline -line -nocase {^\s*\.(?:lib|endl|include|inc|end)\M[^\n]*$} $text] {
        set w [regexp -all -inline {\S+} [string trim [regsub {\s[$;].*$} $line {}]]]
        set kw [string tolower [lindex $w 0]]
        if {!$in} {
            if {$kw eq ".lib" && [llength $w] == 2 && [string equal -nocase [lindex $w 1] $section]} {
                set in 1
                set found 1
            }
            continue
        }
        if {$skip} {
            if {$kw eq ".endl"} { set skip 0 }
            continue
        }
        switch -- $kw {
            .endl { if {$section ne ""} break }
            .end { break }
            .lib {
                if {[llength $w] == 2} { set skip 1; continue }
                ScanFile [resolve_include [lindex $w 1] [file dirname $path]] [lindex $w 2] files
            }
            default { ScanFile [resolve_include [lindex $w 1] [file dirname $path]] "" files }
        }
    }
    if {$section ne "" && !$found} { uscurve::fail "model file $path has no section '$section'" }
}

# sha256 over the model file's name (under $PDK_ROOT), the section and its files' contents
# in reading order (the file list memoised; file hashes follow size and mtime).
proc uscurve::spice::section_hash {file section} {
    variable section_memo
    set key [file normalize $file]|$section
    if {![info exists section_memo($key)]} {
        set files [section_files $file $section]
        set section_memo($key) [list $files [file_stamps $files]]
    }
    lassign $section_memo($key) files stamps
    # a file changed since: its includes may have changed too
    if {[file_stamps $files] ne $stamps} {
        unset section_memo($key)
        return [section_hash $file $section]
    }
    set parts [list "[pdk_relative $file] section [string tolower $section]"]
    foreach f $files { lappend parts [sha_file $f] }
    return [sha_text [join $parts \n]]
}

proc uscurve::spice::file_stamps {files} {
    return [lmap f $files { file stat $f st; string cat $st(size) / $st(mtime) }]
}

# The section parsed: a list of items in reading order, each
#   {stmt LINES}                  a top-level statement other than .subckt/.model
#   {subckt NAME LINES REFS}      a .subckt block verbatim; REFS the names its elements
#                                 name that it does not define itself
#   {model NAME LINES}            a top-level .model card
# and the files read (to compare with section_files).
proc uscurve::spice::section_items {file section} {
    variable items_memo
    set h [section_hash $file $section]
    if {![info exists items_memo($h)]} {
        set walk(items) {}
        set walk(files) {}
        WalkFile [file normalize $file] $section walk
        set items_memo($h) [list $walk(items) $walk(files)]
    }
    return $items_memo($h)
}

proc uscurve::spice::WalkFile {path section walkVar} {
    upvar 1 $walkVar walk
    lappend walk(files) $path
    set raw [split [string map {\r {}} [uscurve::read_file $path]] \n]
    set in [expr {$section eq ""}]
    set skip 0
    set depth 0
    foreach st [spice_statements $raw] {
        lassign $st first last own
        set w [statement_words $own]
        set kw [string tolower [lindex $w 0]]
        if {!$in} {
            if {$kw eq ".lib" && [llength $w] == 2 && [string equal -nocase [lindex $w 1] $section]} { set in 1 }
            continue
        }
        if {$skip} {
            if {$kw eq ".endl"} { set skip 0 }
            continue
        }
        if {$depth > 0} {
            switch -- $kw {
                .subckt { incr depth; lappend locals [string tolower [lindex $w 1]] }
                .ends {
                    incr depth -1
                    if {$depth == 0} {
                        set refs {}
                        foreach r [lsort -unique $body_refs] {
                            if {$r ni $locals && [regsub {\.[0-9]+$} $r {}] ni $locals} { lappend refs $r }
                        }
                        lappend walk(items) [list subckt $name [lrange $raw $start $last] $refs]
                    }
                }
                .model {
                    set m [string tolower [lindex $w 1]]
                    lappend locals $m [regsub {\.[0-9]+$} $m {}]
                }
                .include - .inc - .lib {
                    uscurve::fail "model file $path: $kw inside .subckt $name is not supported"
                }
                default {
                    set r [device_ref $w]
                    if {$r ne ""} { lappend body_refs $r }
                }
            }
            continue
        }
        switch -- $kw {
            .endl { if {$section ne ""} return }
            .end { return }
            .lib {
                if {[llength $w] == 2} { set skip 1; continue }
                WalkFile [resolve_include [lindex $w 1] [file dirname $path]] [lindex $w 2] walk
            }
            .include - .inc {
                WalkFile [resolve_include [lindex $w 1] [file dirname $path]] "" walk
            }
            .subckt {
                set depth 1
                set name [string tolower [lindex $w 1]]
                set start $first
                set locals {}
                set body_refs {}
            }
            .model {
                lappend walk(items) [list model [string tolower [lindex $w 1]] $own]
            }
            default {
                lappend walk(items) [list stmt $own]
            }
        }
    }
    if {$depth > 0} { uscurve::fail "model file $path: .subckt $name has no .ends" }
}

# Names the section defines at top level: {subckts {...} models {...}}, lower case, from
# the cache's .names file of the section hash (made by a parse when missing).
proc uscurve::spice::section_names {file section} {
    set h [section_hash $file $section]
    set f [file join [cache_dir] models [string tolower $section]-[string range $h 0 15].names]
    if {[file exists $f]} { return [uscurve::read_file $f] }
    set subckts {}
    set models {}
    foreach it [lindex [section_items $file $section] 0] {
        switch -- [lindex $it 0] {
            subckt { lappend subckts [lindex $it 1] }
            model { lappend models [lindex $it 1] }
        }
    }
    set names [dict create subckts [lsort -unique $subckts] models [lsort -unique $models]]
    uscurve::write_file $f $names
    return $names
}

# 1 when a device name is a subckt or a model (a binned foo.N counts for foo) of the names.
proc uscurve::spice::defined_in {names device} {
    if {$device in [dict get $names subckts] || $device in [dict get $names models]} { return 1 }
    return [expr {[lsearch -regexp [dict get $names models] "^[RegexQuote $device]\\.\[0-9\]+\$"] >= 0}]
}

proc uscurve::spice::RegexQuote {s} {
    return [regsub -all {[][\\.^$*+?(){}|]} $s {\\&}]
}

# The subckts a netlist file defines: dict name -> {refs {...} models {...}} (lower case);
# models are the .model cards inside it (and at its top level under the key "").
proc uscurve::spice::netlist_subckts {netlist} {
    variable netlist_memo
    if {![file readable $netlist]} { uscurve::fail "netlist $netlist not readable" }
    set path [file normalize $netlist]
    file stat $path fs
    set key "$path|$fs(size)|$fs(mtime)"
    if {[info exists netlist_memo($key)]} { return $netlist_memo($key) }
    set raw [split [string map {\r {}} [uscurve::read_file $path]] \n]
    set subckts [dict create {} [dict create refs {} models {}]]
    set stack {}
    foreach st [spice_statements $raw] {
        set w [statement_words [lindex $st 2]]
        set kw [string tolower [lindex $w 0]]
        set cur [expr {[llength $stack] ? [lindex $stack end] : ""}]
        switch -- $kw {
            .subckt {
                set name [string tolower [lindex $w 1]]
                lappend stack $name
                dict set subckts $name [dict create refs {} models {}]
            }
            .ends { set stack [lrange $stack 0 end-1] }
            .model {
                set l [dict get $subckts $cur models]
                dict set subckts $cur models [lappend l [string tolower [lindex $w 1]]]
            }
            default {
                set r [device_ref $w]
                if {$r ne ""} {
                    set l [dict get $subckts $cur refs]
                    dict set subckts $cur refs [lappend l $r]
                }
            }
        }
    }
    set netlist_memo($key) $subckts
    return $subckts
}

# Devices (lower case, sorted) the cells' subckts in NETLIST instantiate, followed through
# the subckts NETLIST itself defines; names NETLIST defines (subckts, .model cards) are
# not devices.
proc uscurve::spice::netlist_devices {netlist cells} {
    set subckts [netlist_subckts $netlist]
    set local [dict get $subckts {} models]
    dict for {n s} $subckts { lappend local {*}[dict get $s models] }
    set devices {}
    set seen {}
    set todo {}
    foreach c $cells {
        set c [string tolower $c]
        if {$c eq "" || ![dict exists $subckts $c]} { uscurve::fail "netlist $netlist has no subckt $c" }
        lappend todo $c
    }
    while {[llength $todo]} {
        set c [lindex $todo 0]
        set todo [lrange $todo 1 end]
        if {$c in $seen} continue
        lappend seen $c
        foreach r [dict get $subckts $c refs] {
            if {$r ne "" && [dict exists $subckts $r]} {
                lappend todo $r
            } elseif {$r ni $local && [regsub {\.[0-9]+$} $r {}] ni $local} {
                lappend devices $r
            }
        }
    }
    return [lsort -unique $devices]
}

# The trimmed library's text for DEVICES (names the section defines).
proc uscurve::spice::trimmed_text {file section devices} {
    lassign [section_items $file $section] items files
    set devices [lsort -unique [lmap d $devices {string tolower $d}]]
    # subckts and model names by name (a name may be defined more than once: all are kept,
    # in order, as ngspice would read them)
    set subckt_refs [dict create]
    set models {}
    foreach it $items {
        switch -- [lindex $it 0] {
            subckt { dict lappend subckt_refs [lindex $it 1] {*}[lindex $it 3] }
            model { lappend models [lindex $it 1] }
        }
    }
    # the names reached: devices, then what kept bodies name
    set want {}
    set todo $devices
    while {[llength $todo]} {
        set n [lindex $todo 0]
        set todo [lrange $todo 1 end]
        if {[dict exists $want $n]} continue
        dict set want $n 1
        if {[dict exists $subckt_refs $n]} { lappend todo {*}[dict get $subckt_refs $n] }
    }
    set body {}
    set nsub 0; set nmod 0; set nstmt 0
    foreach it $items {
        switch -- [lindex $it 0] {
            stmt {
                lappend body {*}[lindex $it 1]
                incr nstmt
            }
            subckt {
                if {[dict exists $want [lindex $it 1]]} {
                    lappend body {*}[lindex $it 2]
                    incr nsub
                }
            }
            model {
                set m [lindex $it 1]
                if {[dict exists $want $m] || [dict exists $want [regsub {\.[0-9]+$} $m {}]]} {
                    lappend body {*}[lindex $it 2]
                    incr nmod
                }
            }
        }
    }
    set head [list \
        "* uscurve trimmed model library (uscurve::spice::trimmed_models); made from the files below, not edited" \
        "* model file [pdk_relative $file], section $section: [llength $files] files" \
        "* section sha256 [section_hash $file $section]" \
        "* devices: $devices" \
        "* kept: $nsub subckt blocks, $nmod top-level model cards, $nstmt other top-level statements"]
    return "[join [concat $head $body] \n]\n"
}

proc uscurve::spice::pdk_relative {path} {
    set p [file split [file normalize $path]]
    if {![catch {uscurve::kit::pdk_root} root]} {
        set r [file split [file normalize $root]]
        if {[lrange $p 0 [llength $r]-1] eq $r} { return "\$PDK_ROOT/[join [lrange $p [llength $r] end] /]" }
    }
    return [lindex $p end]
}

# Path of the trimmed library for DEVICES (made into the cache if missing), or "" when
# one of them is not defined in the section.
proc uscurve::spice::trimmed_models {file section devices} {
    set devices [lsort -unique [lmap d $devices {string tolower $d}]]
    if {![llength $devices]} { return "" }
    set h [section_hash $file $section]
    set key [sha_text [join [list $h [string tolower $section] {*}$devices] \n]]
    set out [file join [cache_dir] models [string tolower $section]-[string range $key 0 15].spice]
    if {[file exists $out]} { return $out }
    set names [section_names $file $section]
    foreach d $devices {
        if {![defined_in $names $d]} { return "" }
    }
    return [uscurve::write_file $out [trimmed_text $file $section $devices]]
}
