# uscurve::spice -- SPICE deck templates, the ngspice runner and its cache.
#
# Decks are made from templates in spice/templates/ (placeholders @NAME@) and run with
# `ngspice -b`, one session per deck, each in its own run folder holding the deck, a
# .spiceinit with `set num_threads=1` and the session log. A deck reports its results
# on stdout as lines `@@ key value key value ...`, and ends with `@@ end`.
#
# A run folder is named by the sha256 of the deck text and of every model file the deck
# includes (followed through .lib/.include), so it is also the cache: a folder holding
# `results.tcl` is a finished run and is not run again. A session runs in <folder>.run<pid>
# and is renamed into place when it succeeds. Any failure -- a non-zero exit,
# an `Error` line (a failed .meas among them), a missing `@@ end` -- is an error naming
# the deck; no run ever gets a default value.
#
#   uscurve::spice::template NAME MAP         template text with @KEY@ replaced from MAP
#   uscurve::spice::models_lines CORNER       .lib, .temp and gmin lines for a corner
#   uscurve::spice::job TAG DECK ?post P? ?npoints N?   a job (dict); P: a step the same
#                                             worker slot runs in the run folder when the
#                                             session ends (the measurement)
#   uscurve::spice::run_jobs JOBS ?-workers N? ?-label L?  run (or take from cache); list
#                                             of results; progress on stderr
#   uscurve::spice::run TAG DECK              one job; its result
# A result is a dict: tag, dir (run folder), deck (path), results (dict of the @@ pairs
# in order, repeated keys become lists via `records`), records (list of @@ lines as
# lists), cached (0/1), seconds (ngspice wall time of the session).

package require uscurve::core
package require uscurve::kit
package provide uscurve::spice 0.1

namespace eval uscurve::spice {
    variable file_hash
    array set file_hash {}
    variable pool
    variable analysis_seconds 0.0
    variable session_seconds 0.0
    # a pool reports its progress when it has at least this many point steps to do
    variable progress_min 100
}
source [file join [file dirname [info script]] models.tcl]

proc uscurve::spice::template {name map} {
    set f [file join [uscurve::root] spice templates $name.sp]
    if {![file readable $f]} { uscurve::fail "no deck template spice/templates/$name.sp" }
    set text [uscurve::read_file $f]
    set m {}
    dict for {k v} $map { lappend m @$k@ $v }
    set text [string map $m $text]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        uscurve::fail "template $name: placeholder $left not given"
    }
    return $text
}

# Model lines for a corner: the kit's model file and section, the temperature and the
# corner's junction gmin (a template's own .options after them takes precedence).
# With -netlist and -cells, the library trimmed to the devices those cells of the netlist
# instantiate (models.tcl) when the section defines every one of them, else the full
# section. The same input gives the same text (decks are cached by their text's hash).
uscurve::define_cmd_args "uscurve::spice::models_lines" {corner [-netlist file -cells {cell ...}]}
proc uscurve::spice::models_lines {corner args} {
    uscurve::parse_key_args uscurve::spice::models_lines args keys {-netlist -cells}
    if {[llength $args]} {
        uscurve::fail "uscurve::spice::models_lines: unexpected '$args'.\nusage: [uscurve::usage uscurve::spice::models_lines]"
    }
    if {[info exists keys(-netlist)] != [info exists keys(-cells)]} {
        uscurve::fail "uscurve::spice::models_lines: -netlist and -cells go together.\nusage: [uscurve::usage uscurve::spice::models_lines]"
    }
    set c [uscurve::corner $corner]
    set file [uscurve::kit::path models/file]
    set section [uscurve::kit::model_section [dict get $c process]]
    set temp ".temp [dict get $c temperature]\n.options gmin=[dict get $c gmin]"
    set o [optran_of $corner]
    if {$o ne ""} { append temp "\n* ngspice's transient operating point (run folder .spiceinit): $o" }
    if {[info exists keys(-netlist)]} {
        set trimmed [trimmed_models $file $section [netlist_devices $keys(-netlist) $keys(-cells)]]
        if {$trimmed ne ""} { return [join [list ".include \"$trimmed\"" $temp] \n] }
    }
    return [join [list ".lib \"$file\" $section" $temp] \n]
}

# sha256 of a file, memoised by path, size and mtime.
proc uscurve::spice::sha_file {path} {
    variable file_hash
    file stat $path st
    set key "$path|$st(size)|$st(mtime)"
    if {![info exists file_hash($key)]} {
        set file_hash($key) [lindex [exec sha256sum $path] 0]
    }
    return $file_hash($key)
}

proc uscurve::spice::sha_text {text} {
    return [lindex [exec sha256sum << $text] 0]
}

# Files a deck includes, followed recursively (relative paths resolve beside the includer).
proc uscurve::spice::included_files {text {dir .} {seen {}}} {
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.(include|inc|lib)\s+("[^"]+"|'[^']+'|\S+)} $line -> kw f]} continue
        set f [string trim $f {"'}]
        if {[string tolower $kw] eq "lib" && ![regexp {\s\S+\s*$} [string trim $line]]} continue
        if {[file pathtype $f] ne "absolute"} { set f [file join $dir $f] }
        set f [file normalize $f]
        if {$f in $seen} continue
        if {![file readable $f]} { continue }
        lappend seen $f
        set seen [included_files [uscurve::read_file $f] [file dirname $f] $seen]
    }
    return $seen
}

proc uscurve::spice::deck_hash {deck} {
    set parts [list [sha_text $deck]]
    foreach f [lsort [included_files $deck [pwd]]] { lappend parts [sha_file $f] }
    return [sha_text [join $parts \n]]
}

proc uscurve::spice::cache_dir {} {
    if {[info exists ::env(USCURVE_CACHE)] && $::env(USCURVE_CACHE) ne ""} {
        file mkdir $::env(USCURVE_CACHE)
        return [file normalize $::env(USCURVE_CACHE)]
    }
    return [uscurve::build_dir cache spice]
}

# A job: tag and deck; optionally
#   post    {cmd {WORD ...} files {NAME TEXT ...} creates NAME}: a step run in the run
#           folder by the same worker slot as soon as the session has ended (the
#           measurement), whose output ends with `@@ end`; its `creates` file is kept in
#           the cache folder, so a finished post step is not run again
#   npoints the session's transient points (progress counts them: the deck echoes
#           `@@ point K`, the post step `@@ measured K`)
proc uscurve::spice::job {tag deck args} {
    if {![regexp {^[A-Za-z0-9_.+-]+$} $tag]} { uscurve::fail "bad job tag '$tag'" }
    return [dict merge [dict create tag $tag deck $deck npoints 0] $args]
}

# Parse a session's output; error naming the deck on any failure.
proc uscurve::spice::parse_output {deckpath out exitcode {tolerate ""}} {
    set records {}
    set errors {}
    foreach line [split $out \n] {
        if {[string match "@@ *" $line]} {
            lappend records [lrange $line 1 end]
        } elseif {$tolerate ne "" && [regexp $tolerate $line]} {
            continue
        } elseif {[regexp {(^|\s)(Error|ERROR)\b|\merror:|failed!|[Tt]imestep too small|singular matrix} $line]} {
            lappend errors [string trim $line]
        }
    }
    if {$exitcode != 0} {
        if {![llength $errors]} {
            # no error line: the last thing the session said
            set said [lsearch -all -inline -not -regexp [split $out \n] {^\s*$}]
            set errors [list [expr {[llength $said] ? [string trim [lindex $said end]] : "no output at all"}]]
        }
        uscurve::fail "ngspice failed (exit $exitcode) on deck $deckpath: [join [lrange $errors 0 4] {; }]"
    }
    if {[llength $errors]} {
        uscurve::fail "ngspice reported errors on deck $deckpath: [join [lrange $errors 0 4] {; }]"
    }
    if {![llength $records] || [lindex $records end] ne "end"} {
        uscurve::fail "ngspice session did not reach its end (@@ end) on deck $deckpath"
    }
    return [lrange $records 0 end-1]
}

proc uscurve::spice::records_dict {records} {
    set d {}
    foreach r $records {
        foreach {k v} $r { dict set d $k $v }
    }
    return $d
}

# The post step still to run for a result (its creates file missing), or "".
proc uscurve::spice::post_due {job res} {
    if {![dict exists $job post]} { return "" }
    set post [dict get $job post]
    if {[file exists [file join [dict get $res dir] [dict get $post creates]]]} { return "" }
    return $post
}

# Lines of a run folder's .spiceinit beyond `set num_threads=1`, from the deck: the
# `optran` a cold corner's model lines name (models_lines).
proc uscurve::spice::init_lines {deck} {
    if {[regexp -line {^\* ngspice's transient operating point \(run folder \.spiceinit\): (optran [-0-9.e ]+)$} $deck -> o]} {
        return "$o\n"
    }
    return ""
}

# The transient operating point of a corner below 0 C: there ngspice's operating point
# often fails to converge (internal nodes whose conductances are ~1e-19 S) and falls back
# to a transient of 10 us, too short for the cell to settle at a low supply (mux2i_1 at
# -40 C, 0.40 V started its transients with the output at 0.09 V instead of 0.40 V). Its
# length follows the subthreshold slope at the temperature, as the ring's period guess
# does: 10 us x exp((1 V - supply) / (60 mV x T / 298.15 K)) below 1 V, in 100 steps (the
# default's ratio); at 1 V and above the default. "" where nothing is changed.
proc uscurve::spice::optran_of {corner} {
    set c [uscurve::corner $corner]
    set t [dict get $c temperature]
    set v [dict get $c voltage]
    if {$t >= 0 || $v >= 1.0} { return "" }
    set slope [expr {0.06 * ($t + 273.15) / 298.15}]
    set stop [expr {10e-6 * exp((1.0 - $v) / $slope)}]
    return [format "optran 1 1 1 %.3g %.3g 0" [expr {$stop / 100.0}] $stop]
}

proc uscurve::spice::prepare {job} {
    set deck [dict get $job deck]
    # (the init lines come from the deck's text, so its hash covers them)
    set init [init_lines $deck]
    set h [deck_hash $deck]
    set dir [file join [cache_dir] [dict get $job tag]-[string range $h 0 15]]
    set res [dict create tag [dict get $job tag] dir $dir deck [file join $dir deck.sp] hash $h]
    # error lines the deck expects (a leakage ladder's operating points that do not converge;
    # below 0 C, ngspice's warning of a singular matrix while its operating point fails
    # before its transient fallback takes over: the deck's own measurements still decide)
    set tol [expr {[dict exists $job tolerate] ? [dict get $job tolerate] : ""}]
    if {[regexp -line {^\.temp\s+(-[0-9.eE+-]+)\s*$} $deck]} {
        set tol [join [concat [expr {$tol eq "" ? {} : [list $tol]}] {{Warning: singular matrix}}] |]
    }
    if {$tol ne ""} { dict set res tolerate $tol }
    if {[file exists [file join $dir results.tcl]]} {
        set saved [uscurve::read_file [file join $dir results.tcl]]
        dict set res records [dict get $saved records]
        dict set res seconds [dict get $saved seconds]
        dict set res analysis [expr {[dict exists $saved analysis] ? [dict get $saved analysis] : ""}]
        dict set res results [records_dict [dict get $res records]]
        dict set res cached 1
        return $res
    }
    # run in a folder of this process's own; it becomes the cache folder when it succeeds,
    # so two processes running the same deck never write into one folder
    set work $dir.run[pid]
    file delete -force $work
    file mkdir $work
    uscurve::write_file [file join $work .spiceinit] "* uscurve run folder\nset num_threads=1\n$init"
    uscurve::write_file [file join $work deck.sp] $deck
    dict set res final $dir
    dict set res dir $work
    dict set res deck [file join $work deck.sp]
    dict set res cached 0
    return $res
}

proc uscurve::spice::finish {res out exitcode seconds} {
    set dir [dict get $res dir]
    uscurve::write_file [file join $dir ngspice.log] $out
    set records [parse_output [dict get $res deck] $out $exitcode \
                     [expr {[dict exists $res tolerate] ? [dict get $res tolerate] : ""}]]
    # ngspice's own accounting, where the deck asks for it (rusage all)
    set analysis ""
    regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $out -> analysis
    uscurve::write_file [file join $dir results.tcl] [list records $records seconds $seconds analysis $analysis]
    set final [dict get $res final]
    if {[file exists [file join $final results.tcl]]} {
        file delete -force $dir
    } else {
        file delete -force $final
        if {[catch {file rename $dir $final}]} {
            if {![file exists [file join $final results.tcl]]} { uscurve::fail "cannot move run folder $dir to $final" }
            file delete -force $dir
        }
    }
    dict set res dir $final
    dict set res deck [file join $final deck.sp]
    dict set res analysis $analysis
    dict set res records $records
    dict set res results [records_dict $records]
    dict set res seconds $seconds
    return $res
}

# The ngspice executable, or an error naming the session that could not run.
proc uscurve::spice::ngspice_exe {tag} {
    set exe [auto_execok ngspice]
    if {$exe eq ""} {
        uscurve::fail "ngspice not found on PATH: cannot run session $tag (install ngspice 45 or put it on PATH)"
    }
    return [lindex $exe 0]
}

# Run jobs in a pool of worker slots (one ngspice per slot, one thread each). A slot
# that ran a session runs its post step (the measurement) as soon as the session ends,
# so measuring overlaps the other slots' simulation and nothing waits for the last
# session. Jobs start in the order given: give the longest first. Progress (sessions,
# points simulated and measured of the total, an ETA from the points done) goes to
# stderr at every tenth of the work and at each session's end, when anything runs.
uscurve::define_cmd_args "uscurve::spice::run_jobs" {jobs [-workers n] [-label text]}
proc uscurve::spice::run_jobs {jobs args} {
    variable pool
    variable analysis_seconds
    uscurve::parse_key_args uscurve::spice::run_jobs args keys {-workers -label}
    set workers [expr {[info exists keys(-workers)] ? $keys(-workers) : [uscurve::jobs]}]
    set n [llength $jobs]
    set results [lrepeat $n {}]
    set queue {}
    array unset pool
    set pool(label) [expr {[info exists keys(-label)] ? $keys(-label) : "spice"}]
    set pool(running) 0
    set pool(failures) {}
    set pool(done) {}
    set pool(sessions) 0
    set pool(sessions_done) 0
    set pool(total) 0
    set pool(units) 0
    set pool(next_report) 0
    set pool(steps) "points simulated"
    set pool(t0) [clock milliseconds]
    for {set i 0} {$i < $n} {incr i} {
        set job [lindex $jobs $i]
        set r [prepare $job]
        set np [dict get $job npoints]
        if {![dict get $r cached]} {
            lappend queue [list sim $i $job $r]
            incr pool(sessions)
            # simulated and measured: two units a point
            incr pool(total) [expr {[dict exists $job post] ? 2 * $np : $np}]
            if {[dict exists $job post]} { set pool(steps) "point steps (simulated + measured)" }
        } elseif {[post_due $job $r] ne ""} {
            lappend queue [list post $i $job $r]
            incr pool(sessions)
            incr pool(total) $np
            if {$pool(steps) eq "points simulated"} { set pool(steps) "points measured" }
        } else {
            lset results $i $r
        }
    }
    if {[llength [lsearch -all -index 0 $queue sim]]} {
        if {[catch {ngspice_exe [dict get [lindex $queue [lsearch -index 0 $queue sim] 2] tag]} exe opts]} {
            drop_unstarted $queue
            return -options $opts $exe
        }
    }
    while {[llength $queue] || $pool(running) > 0} {
        while {[llength $queue] && $pool(running) < $workers} {
            lassign [lindex $queue 0] phase i job r
            set queue [lrange $queue 1 end]
            incr pool(running)
            if {$phase eq "sim"} {
                # stdout and stderr line-buffered, so that a note on stderr never lands
                # inside an `@@` record line (a leakage ladder's ops print many)
                start $i $job $r [list | sh -c {cd "$1" && exec stdbuf -oL -eL "$2" -b deck.sp 2>&1} sh [dict get $r dir] $exe] sim
            } else {
                start_post $i $job $r
            }
        }
        vwait uscurve::spice::pool(event)
        foreach {i r} $pool(done) { lset results $i $r }
        set pool(done) {}
    }
    if {$pool(sessions)} { progress 1 }
    if {[llength $pool(failures)]} {
        drop_unstarted $queue
        uscurve::fail [join $pool(failures) \n]
    }
    variable session_seconds
    foreach r $results {
        if {![dict get $r cached]} {
            set session_seconds [expr {$session_seconds + [dict get $r seconds]}]
            if {[dict get $r analysis] ne ""} {
                set analysis_seconds [expr {$analysis_seconds + [dict get $r analysis]}]
            }
        }
    }
    return $results
}

# The run folders of sessions that never started (a failure stopped the pool first):
# nothing ran in them, so nothing is lost.
proc uscurve::spice::drop_unstarted {queue} {
    foreach q $queue {
        lassign $q phase i job r
        if {$phase eq "sim"} { file delete -force [dict get $r dir] }
    }
}

# Start a process of a slot: phase sim (ngspice) or post (the measurement).
proc uscurve::spice::start {i job r cmd phase} {
    variable pool
    set fh [open $cmd r]
    fconfigure $fh -blocking 0 -translation auto
    set pool(out,$fh) ""
    set pool(tail,$fh) ""
    set pool(job,$fh) [list $i $job $r [clock milliseconds] $phase]
    fileevent $fh readable [list uscurve::spice::on_read $fh]
}

proc uscurve::spice::start_post {i job r} {
    set post [dict get $job post]
    set dir [dict get $r dir]
    foreach {name text} [expr {[dict exists $post files] ? [dict get $post files] : {}}] {
        uscurve::write_file [file join $dir $name] $text
    }
    start $i $job $r [list | sh -c {cd "$1" && shift && exec "$@" 2>&1} sh $dir {*}[dict get $post cmd]] post
}

# Count progress lines in what a process printed (complete lines only).
proc uscurve::spice::count_progress {fh chunk} {
    variable pool
    set text $pool(tail,$fh)$chunk
    set cut [string last \n $text]
    if {$cut < 0} { set pool(tail,$fh) $text; return }
    set pool(tail,$fh) [string range $text $cut+1 end]
    set lines [string range $text 0 $cut]
    incr pool(units) [regexp -all -line {^@@ point } $lines]
    # the post step prints cumulative counts: take the step since its last line
    foreach {- k} [regexp -all -inline -line {^@@ measured (\d+)} $lines] {
        set last [expr {[info exists pool(measured,$fh)] ? $pool(measured,$fh) : 0}]
        incr pool(units) [expr {$k - $last}]
        set pool(measured,$fh) $k
    }
}

proc uscurve::spice::progress {{final 0}} {
    variable pool
    variable progress_min
    if {$pool(total) < $progress_min} return
    set frac [expr {min(1.0, double($pool(units)) / $pool(total))}]
    if {!$final && $frac < $pool(next_report)} return
    while {$pool(next_report) <= $frac} { set pool(next_report) [expr {$pool(next_report) + 0.1}] }
    set el [expr {([clock milliseconds] - $pool(t0)) / 1000.0}]
    set eta [expr {$pool(units) > 0 ? $el * ($pool(total) - $pool(units)) / $pool(units) : -1}]
    uscurve::puts_stderr [format "uscurve %s: %d/%d sessions, %d/%d %s, %.0f s%s" \
        $pool(label) $pool(sessions_done) $pool(sessions) $pool(units) $pool(total) $pool(steps) $el \
        [expr {$final ? ", done" : ($eta >= 0 ? [format ", ETA %.0f s" $eta] : "")}]]
}

proc uscurve::spice::on_read {fh} {
    variable pool
    set chunk [read $fh]
    append pool(out,$fh) $chunk
    count_progress $fh $chunk
    progress
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set code 0
    if {[catch {close $fh} err opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code 1 }
    }
    lassign $pool(job,$fh) i job r t0 phase
    set out $pool(out,$fh)
    unset -nocomplain pool(out,$fh) pool(job,$fh) pool(tail,$fh) pool(measured,$fh)
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$phase eq "sim"} {
        if {[catch {finish $r $out $code $secs} res]} {
            lappend pool(failures) $res
        } elseif {[post_due $job $res] ne ""} {
            # the same slot measures what it ran
            if {[catch {start_post $i $job $res} err]} {
                lappend pool(failures) $err
            } else {
                set pool(event) 1
                return
            }
        } else {
            lappend pool(done) $i $res
            incr pool(sessions_done)
        }
    } else {
        set post [dict get $job post]
        set made [file join [dict get $r dir] [dict get $post creates]]
        set lines [split [string trim $out] \n]
        if {$code != 0 || [lindex $lines end] ne "@@ end" || ![file exists $made]} {
            set why [lsearch -inline -glob $lines "error: *"]
            if {$why ne ""} {
                set why [string range $why 7 end]
            } else {
                set why "measurement of deck [dict get $r deck] failed (exit $code): [lindex [lsearch -all -inline -not -regexp $lines {^@@ }] end]"
            }
            lappend pool(failures) $why
        } else {
            lappend pool(done) $i $r
            incr pool(sessions_done)
        }
    }
    incr pool(running) -1
    progress
    set pool(event) 1
}
set uscurve::spice::pool(done) {}

proc uscurve::spice::run {tag deck} {
    return [lindex [run_jobs [list [job $tag $deck]] -workers 1] 0]
}

# Summed ngspice analysis seconds (its own `rusage` accounting) and session wall
# seconds of the runs made in this process (cached runs count nothing).
proc uscurve::spice::analysis_seconds {} {
    variable analysis_seconds
    return $analysis_seconds
}
proc uscurve::spice::session_seconds {} {
    variable session_seconds
    return $session_seconds
}

# Read a wrdata file written with `set wr_singlescale`: a list of columns, time first.
proc uscurve::spice::read_wrdata {path} {
    if {![file readable $path]} { uscurve::fail "waveform file $path missing" }
    set fh [open $path r]
    set text [string trim [read $fh]]
    close $fh
    if {$text eq ""} { uscurve::fail "waveform file $path is empty" }
    set rows [split $text \n]
    if {![string is double -strict [lindex $rows 0 0]]} { set rows [lrange $rows 1 end] }
    set ncol [llength [lindex $rows 0]]
    set out {}
    for {set c 0} {$c < $ncol} {incr c} {
        lappend out [lmap r $rows {lindex $r $c}]
    }
    return $out
}
