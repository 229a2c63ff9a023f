# uscurve::extract -- Magic extraction and Netgen LVS of the kit's standard cells.
#
# Extraction runs Magic in batch on the kit's .mag layout (not the GDS, which loses the
# port order), with the kit's extraction style for an RC corner, `ext2spice lvs` and
# `ext2spice cthresh 0` (so the parasitic capacitors are written). Each cell runs in its
# own folder  [uscurve::build_dir extract RC]/CELL/  and the netlist it gives is
# [uscurve::build_dir extract RC]/CELL.spice, with the subckt ports in the kit's order.
# A netlist is reused while it is newer than the .mag and the Magic script that made it
# is unchanged (its hash is kept beside it as CELL.spice.hash).
#
# LVS runs Netgen in batch against the kit's `spice` schematic (the `cdl` view names its
# devices nfet_01v8/pfet_01v8_hvt without the sky130_fd_pr__ prefix, so Netgen cannot
# compare it with the extracted netlist). The kit's Netgen setup is used as it is, plus
# `ignore class c`: the extracted parasitic capacitors are not schematic devices.
# A match is "unique" only when Netgen says "Circuits match uniquely." and reports no
# property errors; properties within the setup's tolerance (w, l: 1 %) count as equal.
#
#   uscurve::extract::cell CELL ?-rc nom? ?-style S?   extract (or reuse) -> netlist path
#   uscurve::extract::netlist_for CELL ?-rc nom?       netlist path, extracting if missing
#   uscurve::extract::area CELL                        cell area in um^2 from the .mag
#   uscurve::extract::lef_size CELL                    {width height} in um from the LEF
#   uscurve::extract::kit_subckt CELL                  {ports .. devices ..} of the kit spice
#   uscurve::extract::subckt_of NETLIST ?CELL?         {name .. ports .. devices .. caps ..}
#   uscurve::extract::lvs CELL ?-netlist P? ?-rc nom?  -> dict match unique|mismatch ...
#   uscurve::extract::plant_length_double IN OUT ?-device X0?
#   uscurve::extract::remove_device IN OUT ?-device X0?
#   uscurve::cli::extract ?-cells {..}? ?-rc nom?      one line per cell, 0 if all extract
#   uscurve::cli::lvs ?-cells {..}? ?-rc nom?          one line per cell, 0 if all match
#                                  (both take short names too: inv_2, as characterize)

package require uscurve::core
package require uscurve::kit
# tcllib's md5 names the hashes where it is installed (zlib's crc32 where it is not)
catch {package require md5}
package provide uscurve::extract 0.1

namespace eval uscurve::extract {
    # kit name -> dict cell -> {ports {..} devices {..}} parsed from the kit spice file
    variable kit_subckts
    array set kit_subckts {}
    # "cell,rc" -> seconds the last extraction took (0 when reused from the cache)
    variable seconds
    array set seconds {}
}

# ---------------------------------------------------------------------------
# Kit look-ups

proc uscurve::extract::style_for {rc} {
    set styles [dict get [uscurve::kit::get] extract_styles]
    if {![dict exists $styles $rc]} {
        uscurve::fail "no extraction style for rc corner '$rc' (kit extract_styles: [dict keys $styles])"
    }
    return [dict get $styles $rc]
}

proc uscurve::extract::mag_file {cell} {
    set dir [uscurve::kit::path mag_dir]
    set f [file join $dir $cell.mag]
    if {![file exists $f]} {
        uscurve::fail "cell $cell has no layout: $cell.mag not found in $dir"
    }
    return $f
}

# Logical lines of a SPICE file: continuation lines (+) joined, comments kept.
proc uscurve::extract::spice_lines {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[string index $line 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# Parse every .subckt of a SPICE text: dict name -> {ports .. devices {name ..} caps N}.
proc uscurve::extract::parse_subckts {text} {
    set result {}
    set cur ""
    foreach line [spice_lines $text] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set w0 [string tolower [lindex $t 0]]
        if {$w0 eq ".subckt"} {
            set cur [lindex $t 1]
            set ports {}
            foreach p [lrange $t 2 end] {
                if {[string first = $p] >= 0} break
                lappend ports $p
            }
            set devs {}; set caps 0
        } elseif {$w0 eq ".ends"} {
            if {$cur ne ""} {
                dict set result $cur [dict create ports $ports devices $devs caps $caps]
            }
            set cur ""
        } elseif {$cur ne ""} {
            switch -- [string tolower [string index $w0 0]] {
                x - m { lappend devs [lindex $t 0] }
                c { incr caps }
            }
        }
    }
    return $result
}

# The kit's schematic subckt of a cell (kit entry `spice`): {ports .. devices .. caps ..}.
proc uscurve::extract::kit_subckt {cell} {
    variable kit_subckts
    set kit [dict get [uscurve::kit::get] name]
    if {![info exists kit_subckts($kit)]} {
        set f [uscurve::kit::path spice]
        if {![file readable $f]} { uscurve::fail "kit $kit: spice file $f not readable" }
        set kit_subckts($kit) [parse_subckts [uscurve::read_file $f]]
    }
    if {![dict exists $kit_subckts($kit) $cell]} {
        uscurve::fail "cell $cell has no subckt in the kit spice file [uscurve::kit::path spice]"
    }
    return [dict get $kit_subckts($kit) $cell]
}

# The subckt of a netlist file (the named one, or the first): adds key name.
proc uscurve::extract::subckt_of {netlist {cell ""}} {
    if {![file readable $netlist]} { uscurve::fail "netlist $netlist not readable" }
    set all [parse_subckts [uscurve::read_file $netlist]]
    if {$cell eq ""} { set cell [lindex [dict keys $all] 0] }
    if {$cell eq "" || ![dict exists $all $cell]} {
        uscurve::fail "netlist $netlist has no subckt $cell"
    }
    return [dict merge [dict get $all $cell] [dict create name $cell]]
}

# ---------------------------------------------------------------------------
# Extraction

proc uscurve::extract::magic_script {cell style} {
    # No machine path in here: Magic runs in the cell's run folder, on a copy of the .mag.
    return [string map [list @CELL@ $cell @STYLE@ $style] {# uscurve::extract -- Magic batch extraction of @CELL@
crashbackups stop
drc off
if {[catch {
    load @CELL@ -dereference
    select top cell
    extract style @STYLE@
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o @CELL@.spice
} err]} {
    puts "USCURVE_MAGIC_ERROR: $err"
} else {
    puts "USCURVE_MAGIC_DONE"
}
quit -noprompt
}]
}

proc uscurve::extract::hash {text} {
    if {[info commands ::md5::md5] ne ""} {
        return [string tolower [md5::md5 -hex $text]]
    }
    return [format crc32-%08x-%d [zlib crc32 $text] [string length $text]]
}

# Run a command in a folder (Magic and Netgen write beside their inputs); returns
# {code output}.
proc uscurve::extract::run_in {dir log cmd} {
    set here [pwd]
    cd $dir
    try {
        set code [catch {exec {*}$cmd << "" >& $log} msg]
    } finally {
        cd $here
    }
    return [list $code $msg]
}

uscurve::define_cmd_args "uscurve::extract::cell" {cell [-rc nom] [-style magic_style]}

proc uscurve::extract::cell {args} {
    variable seconds
    uscurve::parse_key_args uscurve::extract::cell args keys {-rc -style}
    if {[llength $args] != 1} {
        uscurve::fail "uscurve::extract::cell takes one cell.\nusage: [uscurve::usage uscurve::extract::cell]"
    }
    set cell [lindex $args 0]
    set rc [expr {[info exists keys(-rc)] ? $keys(-rc) : "nom"}]
    set style [expr {[info exists keys(-style)] ? $keys(-style) : [style_for $rc]}]
    set mag [mag_file $cell]
    set ref [kit_subckt $cell]

    set outdir [uscurve::build_dir extract $rc]
    set out [file join $outdir $cell.spice]
    set hashfile $out.hash
    set script [magic_script $cell $style]
    set h [hash "$script\ncanonical_caps 1"]
    if {[file exists $out] && [file exists $hashfile]
        && [file mtime $out] > [file mtime $mag]
        && [string trim [uscurve::read_file $hashfile]] eq $h} {
        set seconds($cell,$rc) 0
        return $out
    }

    set run [file join $outdir $cell]
    file delete -force $run
    file mkdir $run
    file copy -force $mag [file join $run $cell.mag]
    uscurve::write_file [file join $run extract.tcl] $script
    set log [file join $run magic.log]
    set t0 [clock milliseconds]
    lassign [run_in $run $log [list magic -dnull -noconsole \
        -rcfile [uscurve::kit::path magicrc] extract.tcl]] code msg
    set seconds($cell,$rc) [expr {([clock milliseconds] - $t0) / 1000.0}]
    set logtext [expr {[file exists $log] ? [uscurve::read_file $log] : ""}]
    set made [file join $run $cell.spice]
    set why ""
    if {$code} {
        set why "magic failed ($msg)"
    } elseif {[regexp -line {^USCURVE_MAGIC_ERROR: (.*)$} $logtext -> e]} {
        set why "magic error: $e"
    } elseif {[regexp -line {"[^"]*" is not one of the extraction styles} $logtext what]} {
        set why "magic: $what"
    } elseif {![string match "*Extraction style is now \"$style\"*" $logtext]} {
        set why "magic did not select extraction style $style"
    } elseif {![string match *USCURVE_MAGIC_DONE* $logtext]} {
        set why "magic did not finish the script"
    } elseif {![file exists $made]} {
        set why "magic wrote no netlist $cell.spice"
    }
    if {$why ne ""} {
        uscurve::fail "extraction of $cell failed: $why; see run folder $run (log $log)"
    }

    # Ports in the kit's order: same names required; the header is written in kit order.
    set text [uscurve::read_file $made]
    set got [subckt_of $made $cell]
    set want [dict get $ref ports]
    if {[lsort [dict get $got ports]] ne [lsort $want]} {
        uscurve::fail "extraction of $cell: ports {[dict get $got ports]} differ from the kit's {$want}; see run folder $run"
    }
    if {[dict get $got ports] ne $want} {
        regsub -line -nocase "^\\.subckt\\s+$cell\\s.*\$" $text ".subckt $cell [join $want]" text
    }
    uscurve::write_file $out [canonical_caps $text]
    uscurve::write_file $hashfile $h\n
    return $out
}

# Magic writes the parasitic capacitors in an order that changes from run to run (the
# same capacitors, numbered differently), and ngspice's answers follow the element order in
# their last digits. Put the C lines in one order -- node pair (sorted), then value -- and
# number them again, so the same layout always gives the same netlist text (and the same
# cache key). Devices (X lines) keep Magic's order and names.
proc uscurve::extract::canonical_caps {text} {
    set lines [split $text \n]
    set caps {}
    set first -1
    set i 0
    foreach l $lines {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(.*)$} $l -> a b rest]} {
            if {$first < 0} { set first $i }
            lappend caps [list {*}[lsort [list $a $b]] [string trim $rest]]
        }
        incr i
    }
    if {$first < 0} { return $text }
    set out {}
    set k 0
    foreach l $lines {
        if {[regexp {^C\S*\s} $l]} continue
        lappend out $l
    }
    set sorted {}
    foreach c [lsort -dictionary $caps] {
        lassign $c a b rest
        lappend sorted "C$k $a $b $rest"
        incr k
    }
    return [join [linsert $out $first {*}$sorted] \n]
}

uscurve::define_cmd_args "uscurve::extract::netlist_for" {cell [-rc nom]}

proc uscurve::extract::netlist_for {args} {
    uscurve::parse_key_args uscurve::extract::netlist_for args keys {-rc}
    if {[llength $args] != 1} {
        uscurve::fail "uscurve::extract::netlist_for takes one cell.\nusage: [uscurve::usage uscurve::extract::netlist_for]"
    }
    set cell [lindex $args 0]
    set rc [expr {[info exists keys(-rc)] ? $keys(-rc) : "nom"}]
    set out [file join [uscurve::build_dir extract $rc] $cell.spice]
    if {[file exists $out]} { return $out }
    return [cell $cell -rc $rc]
}

# ---------------------------------------------------------------------------
# Area

# Micrometres per lambda from the Magic tech file (cifoutput scalefactor).
proc uscurve::extract::um_per_lambda {} {
    set rcfile [uscurve::kit::path magicrc]
    set tech ""
    if {[file readable $rcfile]
        && [regexp -line {^\s*tech\s+load\s+(\S+)} [uscurve::read_file $rcfile] -> t]} {
        set root [uscurve::kit::pdk_root]
        set tech [string map [list {$env(PDK_ROOT)} $root {$::env(PDK_ROOT)} $root {$PDK_ROOT} $root] $t]
        if {[file pathtype $tech] ne "absolute"} { set tech [file join [file dirname $rcfile] $tech] }
    }
    if {$tech eq "" || ![file readable $tech]} { set tech [file rootname $rcfile].tech }
    if {![file readable $tech]} { uscurve::fail "Magic tech file $tech not readable" }
    set text [uscurve::read_file $tech]
    set i [string first "\ncifoutput" $text]
    if {$i < 0 || ![regexp -start $i -line {^\s*scalefactor\s+([0-9.]+)\s*(\w*)} $text -> n unit]} {
        uscurve::fail "Magic tech file $tech has no cifoutput scalefactor"
    }
    switch -- $unit {
        nanometers { set nm $n }
        angstroms  { set nm [expr {$n / 10.0}] }
        default    { set nm [expr {$n * 10.0}] }
    }
    return [expr {$nm / 1000.0}]
}

uscurve::define_cmd_args "uscurve::extract::area" {cell}

# Cell area in um^2 from the layout: the .mag FIXED_BBOX, scaled by magscale and the tech.
proc uscurve::extract::area {cell} {
    set mag [mag_file $cell]
    set text [uscurve::read_file $mag]
    if {![regexp -line {^string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $text -> x0 y0 x1 y1]} {
        uscurve::fail "cell $cell: $mag has no FIXED_BBOX property"
    }
    set num 1; set den 1
    regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> num den
    set u [expr {[um_per_lambda] * double($num) / $den}]
    set a [expr {($x1 - $x0) * $u * ($y1 - $y0) * $u}]
    return [expr {round($a * 1e6) / 1e6}]
}

# {width height} in um from the kit LEF (MACRO CELL ... SIZE w BY h).
proc uscurve::extract::lef_size {cell} {
    set lef [uscurve::kit::path lef]
    if {![file readable $lef]} { uscurve::fail "kit LEF $lef not readable" }
    set text [uscurve::read_file $lef]
    set i [string first "MACRO $cell\n" $text]
    if {$i < 0} { uscurve::fail "cell $cell not in the kit LEF $lef" }
    set j [string first "END $cell" $text $i]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [string range $text $i $j] -> w h]} {
        uscurve::fail "cell $cell has no SIZE in the kit LEF $lef"
    }
    return [list $w $h]
}

# ---------------------------------------------------------------------------
# LVS

uscurve::define_cmd_args "uscurve::extract::lvs" {cell [-netlist path] [-rc nom]}

proc uscurve::extract::lvs {args} {
    uscurve::parse_key_args uscurve::extract::lvs args keys {-netlist -rc}
    if {[llength $args] != 1} {
        uscurve::fail "uscurve::extract::lvs takes one cell.\nusage: [uscurve::usage uscurve::extract::lvs]"
    }
    set cell [lindex $args 0]
    set rc [expr {[info exists keys(-rc)] ? $keys(-rc) : "nom"}]
    if {[info exists keys(-netlist)]} {
        set netlist [file normalize $keys(-netlist)]
        if {![file readable $netlist]} { uscurve::fail "LVS of $cell: netlist $netlist not readable" }
        set run [file rootname $netlist].lvs
    } else {
        set netlist [netlist_for $cell -rc $rc]
        set run [file join [file dirname $netlist] $cell.lvs]
    }
    set ref [uscurve::kit::path spice]
    kit_subckt $cell ;# the cell must be in the reference
    file delete -force $run
    file mkdir $run
    uscurve::write_file [file join $run setup.tcl] [join [list \
        "# kit Netgen setup, plus: extracted parasitic capacitors are not schematic devices" \
        [list source [uscurve::kit::path netgen_setup]] \
        {catch {ignore class "-circuit1 c"}} \
        {catch {ignore class "-circuit2 c"}}] \n]\n
    set report [file join $run lvs.txt]
    set log [file join $run netgen.log]
    lassign [run_in $run $log [list netgen -batch lvs "$netlist $cell" "$ref $cell" \
        setup.tcl lvs.txt -json]] code msg
    if {$code || ![file exists $report]} {
        uscurve::fail "LVS of $cell: netgen failed ($msg); see run folder $run (log $log)"
    }
    set text [uscurve::read_file $report]
    if {![regexp -line {^Final result:\s*(.*)$} $text -> final]} {
        uscurve::fail "LVS of $cell: netgen gave no final result; see $report (log $log)"
    }
    # The last summary table is the top cell's (after parallel merging).
    set da ""; set db ""; set na ""; set nb ""
    foreach {- a b} [regexp -all -inline -line {^Number of devices:\s*(\d+).*\|Number of devices:\s*(\d+)} $text] {
        set da $a; set db $b
    }
    foreach {- a b} [regexp -all -inline -line {^Number of nets:\s*(\d+).*\|Number of nets:\s*(\d+)} $text] {
        set na $a; set nb $b
    }
    if {$da eq ""} {
        regexp -line {Circuit 1 contains (\d+) devices, Circuit 2 contains (\d+) devices} $text -> da db
        regexp -line {Circuit 1 contains (\d+) nets,\s*Circuit 2 contains (\d+) nets} $text -> na nb
    }
    set perr {}
    set i [string first "with property errors." $text]
    if {$i >= 0} {
        foreach line [split [string range $text $i end] \n] {
            if {[regexp {^\s*(\S+:\S+ vs\. \S+:|.*delta=|.*does not match)} $line]} {
                lappend perr [string trim $line]
            }
            if {[string match "Subcircuit pins:*" $line]} break
        }
    }
    set props [expr {[string match "*Property errors were found*" $text] || [llength $perr] ? "errors" : "ok"}]
    set unique [expr {[string match "*Circuits match uniquely.*" $final] && $props eq "ok"}]
    return [dict create match [expr {$unique ? "unique" : "mismatch"}] \
        result [string trim $final] properties $props property_errors $perr \
        devices_a $da devices_b $db nets_a $na nets_b $nb \
        netlist $netlist reference $ref report $report]
}

# ---------------------------------------------------------------------------
# Fault helpers (for tests that must see LVS fail)

# Logical lines of a netlist and the index of the named device (or the first X/M device).
proc uscurve::extract::find_device {lines device netlist} {
    set i 0
    foreach line $lines {
        set name [lindex [string trim $line] 0]
        if {$device eq ""} {
            if {[string tolower [string index $name 0]] in {x m}} { return $i }
        } elseif {[string equal -nocase $name $device]} {
            return $i
        }
        incr i
    }
    uscurve::fail "netlist $netlist has no device [expr {$device eq {} ? {(X or M)} : $device}]"
}

uscurve::define_cmd_args "uscurve::extract::plant_length_double" {netlist_in netlist_out [-device name]}

proc uscurve::extract::plant_length_double {args} {
    uscurve::parse_key_args uscurve::extract::plant_length_double args keys {-device}
    if {[llength $args] != 2} {
        uscurve::fail "usage: [uscurve::usage uscurve::extract::plant_length_double]"
    }
    lassign $args in out
    set lines [spice_lines [uscurve::read_file $in]]
    set dev [expr {[info exists keys(-device)] ? $keys(-device) : ""}]
    set i [find_device $lines $dev $in]
    set line [lindex $lines $i]
    if {![regexp -nocase -indices {\ml=([-+0-9.eE]+)} $line -> span]} {
        uscurve::fail "netlist $in: device [lindex $line 0] has no l= value"
    }
    lassign $span s e
    set v [string range $line $s $e]
    set line [string replace $line $s $e [expr {2.0 * $v}]]
    lset lines $i $line
    uscurve::write_file $out [join $lines \n]
    return [lindex $line 0]
}

uscurve::define_cmd_args "uscurve::extract::remove_device" {netlist_in netlist_out [-device name]}

proc uscurve::extract::remove_device {args} {
    uscurve::parse_key_args uscurve::extract::remove_device args keys {-device}
    if {[llength $args] != 2} {
        uscurve::fail "usage: [uscurve::usage uscurve::extract::remove_device]"
    }
    lassign $args in out
    set lines [spice_lines [uscurve::read_file $in]]
    set dev [expr {[info exists keys(-device)] ? $keys(-device) : ""}]
    set i [find_device $lines $dev $in]
    set name [lindex [string trim [lindex $lines $i]] 0]
    uscurve::write_file $out [join [lreplace $lines $i $i] \n]
    return $name
}

# ---------------------------------------------------------------------------
# Command line: bin/uscurve extract | lvs

namespace eval uscurve::cli {}

uscurve::define_cmd_args "uscurve::cli::extract" {[-cells {cell ...}] [-rc nom]}

# Extraction of each cell: exit 2 when one cannot be extracted (its error on stderr).

proc uscurve::cli::extract {args} {
    set cmd uscurve::cli::extract
    uscurve::parse_key_args $cmd args keys {-cells -rc}
    uscurve::check_argc_eq0 $cmd $args
    set cells [uscurve::kit::check_cells [expr {[info exists keys(-cells)] ? $keys(-cells) : [uscurve::spec cells spine]}]]
    set rc [uscurve::cli::rc_arg $cmd keys]
    set bad 0
    foreach c $cells {
        if {[catch {uscurve::extract::cell $c -rc $rc} p opts]} {
            if {![uscurve::user_error $opts]} { return -options $opts $p }
            uscurve::puts_stderr [uscurve::user_line extract "$c: $p"]
            incr bad
        } else {
            set s $uscurve::extract::seconds($c,$rc)
            puts [format "%s %s (%s)" $c $p [expr {$s == 0 ? "cached" : [format %.2fs $s]}]]
        }
    }
    return [expr {$bad ? 2 : 0}]
}

# -rc: an RC corner of the kit (a key of its extract_styles), default nom.
proc uscurve::cli::rc_arg {cmd key_var} {
    upvar 1 $key_var keys
    if {![info exists keys(-rc)]} { return nom }
    set styles [dict get [uscurve::kit::get] extract_styles]
    if {![dict exists $styles $keys(-rc)]} {
        uscurve::args_error $cmd "-rc '$keys(-rc)' is not an RC corner of kit [dict get [uscurve::kit::get] name] ([join [dict keys $styles] {, }])" 7
    }
    return $keys(-rc)
}

uscurve::define_cmd_args "uscurve::cli::lvs" {[-cells {cell ...}] [-rc nom]}

# LVS of each cell: exit 1 when one does not match uniquely (a check failed), 2 when one
# cannot be run (its error on stderr).
proc uscurve::cli::lvs {args} {
    set cmd uscurve::cli::lvs
    uscurve::parse_key_args $cmd args keys {-cells -rc}
    uscurve::check_argc_eq0 $cmd $args
    set cells [uscurve::kit::check_cells [expr {[info exists keys(-cells)] ? $keys(-cells) : [uscurve::spec cells spine]}]]
    set rc [uscurve::cli::rc_arg $cmd keys]
    set bad 0
    set failed 0
    foreach c $cells {
        if {[catch {uscurve::extract::lvs $c -rc $rc} r opts]} {
            if {![uscurve::user_error $opts]} { return -options $opts $r }
            uscurve::puts_stderr [uscurve::user_line lvs "$c: $r"]
            incr failed
            continue
        }
        if {[dict get $r match] ne "unique"} { incr bad }
        puts [format "%s %s (%s; devices %s/%s nets %s/%s) %s" $c [dict get $r match] \
            [dict get $r result] [dict get $r devices_a] [dict get $r devices_b] \
            [dict get $r nets_a] [dict get $r nets_b] [dict get $r report]]
    }
    return [expr {$failed ? 2 : ($bad ? 1 : 0)}]
}
