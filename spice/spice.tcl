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
#   uscurve::spice::models_lines CORNER       .lib and .temp lines for a corner
#   uscurve::spice::job TAG DECK              a job (dict)
#   uscurve::spice::run_jobs JOBS ?-workers N?  run (or take from cache); list of results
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

# Model lines for a corner: the kit's model file and section, and the temperature.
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
    set temp ".temp [dict get $c temperature]"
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

proc uscurve::spice::job {tag deck} {
    if {![regexp {^[A-Za-z0-9_.+-]+$} $tag]} { uscurve::fail "bad job tag '$tag'" }
    return [dict create tag $tag deck $deck]
}

# Parse a session's output; error naming the deck on any failure.
proc uscurve::spice::parse_output {deckpath out exitcode} {
    set records {}
    set errors {}
    foreach line [split $out \n] {
        if {[string match "@@ *" $line]} {
            lappend records [lrange $line 1 end]
        } elseif {[regexp {(^|\s)(Error|ERROR)\b|\merror:|failed!|[Tt]imestep too small|singular matrix} $line]} {
            lappend errors [string trim $line]
        }
    }
    if {$exitcode != 0} {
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

proc uscurve::spice::prepare {job} {
    set deck [dict get $job deck]
    set h [deck_hash $deck]
    set dir [file join [cache_dir] [dict get $job tag]-[string range $h 0 15]]
    set res [dict create tag [dict get $job tag] dir $dir deck [file join $dir deck.sp] hash $h]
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
    uscurve::write_file [file join $work .spiceinit] "* uscurve run folder\nset num_threads=1\n"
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
    set records [parse_output [dict get $res deck] $out $exitcode]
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

# Run jobs in a pool of worker pipes (one ngspice per worker, one thread each).
proc uscurve::spice::run_jobs {jobs args} {
    variable pool
    variable analysis_seconds
    uscurve::parse_key_args run_jobs args keys {-workers}
    set workers [expr {[info exists keys(-workers)] ? $keys(-workers) : [uscurve::jobs]}]
    set n [llength $jobs]
    set results [lrepeat $n {}]
    set queue {}
    for {set i 0} {$i < $n} {incr i} {
        set r [prepare [lindex $jobs $i]]
        if {[dict get $r cached]} {
            lset results $i $r
        } else {
            lappend queue [list $i $r]
        }
    }
    set pool(running) 0
    set pool(failures) {}
    array unset pool out,*
    while {[llength $queue] || $pool(running) > 0} {
        while {[llength $queue] && $pool(running) < $workers} {
            lassign [lindex $queue 0] i r
            set queue [lrange $queue 1 end]
            set dir [dict get $r dir]
            set cmd [list | sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} sh $dir]
            set fh [open $cmd r]
            fconfigure $fh -blocking 0 -translation auto
            set pool(out,$fh) ""
            set pool(job,$fh) [list $i $r [clock milliseconds]]
            incr pool(running)
            fileevent $fh readable [list uscurve::spice::on_read $fh]
        }
        vwait uscurve::spice::pool(event)
        foreach {i r} $pool(done) { lset results $i $r }
        set pool(done) {}
    }
    if {[llength $pool(failures)]} {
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

proc uscurve::spice::on_read {fh} {
    variable pool
    append pool(out,$fh) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set code 0
    if {[catch {close $fh} err opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code 1 }
    }
    lassign $pool(job,$fh) i r t0
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {[catch {finish $r $pool(out,$fh) $code $secs} res]} {
        lappend pool(failures) $res
    } else {
        lappend pool(done) $i $res
    }
    unset pool(out,$fh) pool(job,$fh)
    incr pool(running) -1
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
