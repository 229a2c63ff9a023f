# Liberty parse time: uscurve::liberty against Yosys read_liberty and OpenSTA
# read_liberty on the shipped sky130_fd_sc_hd tt file (or the file given in
# $USCURVE_BENCH_LIB). Each tool runs in a child process, best of $USCURVE_BENCH_REPS
# (default 5); the same child with an empty job is subtracted (process start-up,
# loading the package).
#   sta -no_init -no_splash -exit bench/parse.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
if {$root ni $auto_path} { lappend auto_path $root }
package require uscurve::core
package require uscurve::liberty

if {[info exists ::env(USCURVE_BENCH_LIB)] && $::env(USCURVE_BENCH_LIB) ne ""} {
    set lib [file normalize $::env(USCURVE_BENCH_LIB)]
} else {
    set lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
}
set reps [expr {[info exists ::env(USCURVE_BENCH_REPS)] ? $::env(USCURVE_BENCH_REPS) : 5}]
set dir [uscurve::build_dir bench parse]
set ::env(TCLLIBPATH) $root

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

set q [list $lib]
set tools [list \
    uscurve [list \
        [list sta -no_init -no_splash -exit [script us_parse.tcl "package require uscurve::liberty\nuscurve::liberty::parse_file $q\n"]] \
        [list sta -no_init -no_splash -exit [script us_empty.tcl "package require uscurve::liberty\n"]]] \
    yosys [list \
        [list yosys -q -p "read_liberty -lib $lib"] \
        [list yosys -q -p ""]] \
    sta [list \
        [list sta -no_init -no_splash -exit [script sta_parse.tcl "read_liberty $q\n"]] \
        [list sta -no_init -no_splash -exit [script sta_empty.tcl "\n"]]]]

puts "Liberty parse time of [file tail $lib] ([format %.1f [expr {[file size $lib] / 1e6}]] MB), best of $reps, start-up subtracted"
# the tools take turns within each repetition, so a busy machine slows all alike
set best [dict create]
for {set i 0} {$i < $reps} {incr i} {
    foreach {name cmds} $tools {
        foreach kind {run empty} cmd $cmds {
            set t [wall $cmd]
            if {![dict exists $best $name $kind] || $t < [dict get $best $name $kind]} {
                dict set best $name $kind $t
            }
        }
    }
}
set secs [dict create]
foreach {name cmds} $tools {
    set t [dict get $best $name run]
    set e [dict get $best $name empty]
    dict set secs $name [expr {max($t - $e, 1e-6)}]
    puts [format "  %-8s %7.3f s   (run %.3f s, empty %.3f s)" $name [dict get $secs $name] $t $e]
}
# in-process, for reference
set b 1e9
for {set i 0} {$i < $reps} {incr i} {
    set t0 [clock microseconds]
    set tree [uscurve::liberty::parse_file $lib]
    set b [expr {min($b, ([clock microseconds] - $t0) / 1e6)}]
    unset tree
}
puts [format "  %-8s %7.3f s   (in this process, clock)" uscurve $b]
set u [dict get $secs uscurve]
puts [format "ratios: uscurve/yosys %.2f   uscurve/sta %.2f   yosys/sta %.2f" \
    [expr {$u / [dict get $secs yosys]}] [expr {$u / [dict get $secs sta]}] \
    [expr {[dict get $secs yosys] / [dict get $secs sta]}]]
