# Liberty parse time and memory, side by side in one run.
#   time:   uscurve::liberty::parse_file (the C parser, and the Tcl reference) against
#           Yosys `read_liberty -lib` and OpenSTA `read_liberty` on the shipped
#           sky130_fd_sc_hd tt file ($USCURVE_BENCH_LIB to change it). Each tool in a child
#           process; the tools take turns within each of $USCURVE_BENCH_REPS repetitions
#           (default 7), so a busy machine slows all alike; the median of each, less the
#           median of the same child with an empty job (start-up, loading the package).
#   memory: the peak resident set (VmHWM) of an OpenSTA process that parses the kit's
#           ccsnoise file (71 MB; $USCURVE_BENCH_BIG), against the file's size, with and
#           without the empty process's own peak.
#   sta -no_init -no_splash -exit bench/parse.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
if {$root ni $auto_path} { lappend auto_path $root }
package require uscurve::core
package require uscurve::liberty

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}
set libdir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set lib [file normalize [env_or USCURVE_BENCH_LIB [file join $libdir sky130_fd_sc_hd__tt_025C_1v80.lib]]]
set big [file normalize [env_or USCURVE_BENCH_BIG [file join $libdir sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib]]]
set reps [env_or USCURVE_BENCH_REPS 7]
set dir [uscurve::build_dir bench parse]
set ::env(TCLLIBPATH) $root
# the C part is built before anything is timed
if {[uscurve::liberty::parser] ne "c"} { puts "note: the C parser is not built ($::uscurve::liberty::c_error)" }

proc script {name text} {
    set f [file join $::dir $name]
    uscurve::write_file $f $text
    return $f
}
# wall time of one run of a command, in seconds
proc wall {cmd} {
    set t0 [clock microseconds]
    if {[catch {exec {*}$cmd 2>@1} out]} { error "[lindex $cmd 0] failed: $out" }
    return [expr {([clock microseconds] - $t0) / 1e6}]
}
proc median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    expr {$n % 2 ? [lindex $s [expr {$n / 2}]] : ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}
}

set q [list $lib]
set sta {sta -no_init -no_splash -exit}
set tools [list \
    uscurve [list \
        [list {*}$sta [script us_parse.tcl "package require uscurve::liberty\nuscurve::liberty::parse_file $q\n"]] \
        [list {*}$sta [script us_empty.tcl "package require uscurve::liberty\n"]]] \
    uscurve_tcl [list \
        [list {*}$sta [script ust_parse.tcl "package require uscurve::liberty\nuscurve::liberty::set_parser tcl\nuscurve::liberty::parse_file $q\n"]] \
        [list {*}$sta [script ust_empty.tcl "package require uscurve::liberty\nuscurve::liberty::set_parser tcl\n"]]] \
    yosys [list \
        [list yosys -q -p "read_liberty -lib $lib"] \
        [list yosys -q -p ""]] \
    sta [list \
        [list {*}$sta [script sta_parse.tcl "read_liberty $q\n"]] \
        [list {*}$sta [script sta_empty.tcl "\n"]]]]

puts "Parse time of [file tail $lib] ([format %.1f [expr {[file size $lib] / 1e6}]] MB), median of $reps, start-up subtracted; uscurve is parse_file in OpenSTA (the C parser), uscurve_tcl the Tcl reference"
set times [dict create]
for {set i 0} {$i < $reps} {incr i} {
    foreach {name cmds} $tools {
        foreach kind {run empty} cmd $cmds {
            dict lappend times "$name $kind" [wall $cmd]
        }
    }
}
set secs [dict create]
foreach {name cmds} $tools {
    set t [median [dict get $times "$name run"]]
    set e [median [dict get $times "$name empty"]]
    dict set secs $name [expr {max($t - $e, 1e-6)}]
    puts [format "  %-11s %7.3f s   (run %.3f s, empty %.3f s)" $name [dict get $secs $name] $t $e]
}
# in-process, for reference: parse_file alone, clock around it
set b {}
for {set i 0} {$i < $reps} {incr i} {
    set t0 [clock microseconds]
    set tree [uscurve::liberty::parse_file $lib]
    lappend b [expr {([clock microseconds] - $t0) / 1e6}]
    unset tree
}
puts [format "  %-11s %7.3f s   (parse_file in this process, clock, median)" uscurve [median $b]]
# the round trip, in this process: parse, write_file, parse again, compare (equal)
set rt {}
set out [file join $dir roundtrip.lib]
for {set i 0} {$i < $reps} {incr i} {
    set t0 [clock microseconds]
    set t1 [uscurve::liberty::parse_file $lib]
    uscurve::liberty::write_file $t1 $out
    set t2 [uscurve::liberty::parse_file $out]
    if {![uscurve::liberty::equal $t1 $t2]} { error "round trip of $lib differs" }
    lappend rt [expr {([clock microseconds] - $t0) / 1e6}]
    unset t1 t2
}
file delete $out
puts [format "  %-11s %7.3f s   (round trip in this process: parse, write, parse, compare; median)" uscurve [median $rt]]
set u [dict get $secs uscurve]
set y [dict get $secs yosys]
puts [format "ratios: uscurve/yosys %.2f (bound 1.0, goal 0.5)   uscurve/sta %.2f   uscurve_tcl/yosys %.2f   in-process uscurve/yosys %.2f   round trip/yosys %.2f" \
    [expr {$u / $y}] [expr {$u / [dict get $secs sta]}] [expr {[dict get $secs uscurve_tcl] / $y}] [expr {[median $b] / $y}] \
    [expr {[median $rt] / $y}]]

# peak memory: VmHWM of the OpenSTA process itself, printed at its end
proc peak {parser path {roundtrip 0}} {
    set f [script peak_$parser$roundtrip.tcl [string map [list @P@ $parser @F@ [list $path] @RT@ $roundtrip \
                                                   @O@ [list [file join $::dir peak_rt.lib]]] {
package require uscurve::liberty
uscurve::liberty::set_parser @P@
set f @F@
if {$f ne ""} { set tree [uscurve::liberty::parse_file $f] }
if {@RT@} {
    uscurve::liberty::write_file $tree @O@
    set tree2 [uscurve::liberty::parse_file @O@]
    if {![uscurve::liberty::equal $tree $tree2]} { error "round trip differs" }
    file delete @O@
}
set fh [open /proc/self/status]
regexp -line {^VmHWM:\s+(\d+) kB} [read $fh] -> kb
close $fh
puts "PEAK $kb"
}]]
    set out [exec sta -no_init -no_splash -exit $f 2>@1]
    if {![regexp {PEAK (\d+)} $out -> kb]} { error "no peak from $f: $out" }
    return [expr {$kb * 1024.0}]
}
set size [file size $big]
puts ""
puts "Peak memory parsing [file tail $big] ([format %.1f [expr {$size / 1e6}]] MB) in OpenSTA: VmHWM of the process, and less the same process with nothing parsed"
set base [peak c ""]
foreach {p rt} {c 0 tcl 0 c 1} {
    set m [peak $p $big $rt]
    if {$rt} { set p "c, round trip (parse, write, parse, compare)" }
    puts [format "  %s: peak %6.1f MB = %.2f x the file;  less the empty process (%.1f MB): %6.1f MB = %.2f x%s" \
        $p [expr {$m / 1e6}] [expr {$m / $size}] [expr {$base / 1e6}] [expr {($m - $base) / 1e6}] [expr {($m - $base) / $size}] \
        [expr {$rt ? "" : " (bound 3, on the parse)"}]]
}
