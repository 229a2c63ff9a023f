# Every Liberty file on this machine (uscurve::liberty::machine_files: the kits under
# $PDK_ROOT, the flow's platforms) through uscurve::liberty::corpus_check: does OpenSTA
# read it; are the C and Tcl parsers' trees equal; does parse -> write -> parse give the
# identical tree; does OpenSTA read the rewrite. A pool of tclsh workers over pipes
# (USCURVE_JOBS, default the cores), one file a job, a run folder each.
#   tclsh bench/corpus.tcl            -> a Markdown table per family, then every failure
#   tclsh bench/corpus.tcl -one FILE  -> one file's dict (what a worker runs)
set root [file dirname [file dirname [file normalize [info script]]]]
if {$root ni $auto_path} { lappend auto_path $root }
package require uscurve::core
package require uscurve::liberty

if {[lindex $argv 0] eq "-one"} {
    set f [lindex $argv 1]
    set dir [uscurve::build_dir bench corpus [format %08x [zlib crc32 $f]]]
    if {[catch {uscurve::liberty::corpus_check $f $dir} r]} { set r [dict create file $f crash [lindex [split $r \n] 0]] }
    file delete -force $dir
    puts $r
    exit 0
}

# the family a file belongs to: its kit or platform and library folder
proc family {f} {
    foreach {pat fam} {
        */sky130_fd_sc_hd/*ccsnoise* "sky130 hd ccsnoise"  */sky130_fd_sc_hd/* "sky130 hd"
        */sky130_fd_sc_hdll/* "sky130 hdll (.gz)"  */sky130hd/* "sky130 hd (flow)"
        */sky130hs/* "sky130 hs (flow)"  */sky130_fd_io/* "sky130 io"  */sky130io/* "sky130 io (flow)"
        */sky130_sram_macros/* "sky130 SRAM"  */sky130ram/* "sky130 SRAM (flow)"
        */sg13g2_stdcell/* "sg13g2 stdcell"  */sg13g2_io/* "sg13g2 io"  */sg13g2_sram/* "sg13g2 SRAM"
        */ihp-sg13g2/lib/* "sg13g2 (flow)"  */asap7/* "asap7 (.gz)"
    } {
        if {[string match $pat $f]} { return $fam }
    }
    return other
}

set files [uscurve::liberty::machine_files]
# every file's result, as it comes (build/bench/corpus/results.txt)
set log [open [file join [uscurve::build_dir bench corpus] results.txt] w]
set jobs [uscurve::jobs]
set queue $files
set running 0
set results {}
set t0 [clock seconds]
proc start {} {
    global queue running root
    if {![llength $queue]} return
    set f [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set ch [open [list | tclsh [file join $root bench corpus.tcl] -one $f 2>@1] r]
    fconfigure $ch -blocking 0
    fileevent $ch readable [list collect $ch $f]
    incr running
}
proc collect {ch f} {
    global running results files done
    upvar #0 buf($ch) buf
    append buf [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    if {[catch {close $ch} err]} { append buf " crash {$err}" }
    set r [string trim $buf]
    unset buf
    if {[catch {dict get $r file}]} { set r [dict create file $f crash $r] }
    lappend results $r
    puts $::log $r
    flush $::log
    incr running -1
    if {[llength $results] % 50 == 0} {
        puts stderr "corpus: [llength $results] of [llength $files] files checked"
    }
    start
    if {!$running} { set done 1 }
}
for {set i 0} {$i < $jobs} {incr i} { start }
if {$running} { vwait done }

proc n {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : 0} }
proc bump {fam k {by 1}} {
    global fams
    set v [expr {[dict exists $fams $fam $k] ? [dict get $fams $fam $k] : 0}]
    dict set fams $fam $k [expr {$v + $by}]
}
# per family: files, OpenSTA reads (no Error), and of those: the C and Tcl trees equal,
# the round trip identical, OpenSTA reads the rewrite
set fams {}
set fails {}
foreach r $results {
    set fam [family [dict get $r file]]
    bump $fam files
    if {[dict exists $r crash]} { lappend fails "[dict get $r file]: crash: [dict get $r crash]"; continue }
    if {![dict get $r sta_ok]} { bump $fam sta_rejects; continue }
    bump $fam sta_reads
    bump $fam bytes [dict get $r bytes]
    if {[dict exists $r parse_error]} {
        lappend fails "[dict get $r file]: OpenSTA reads it, uscurve does not: [dict get $r parse_error]"
        continue
    }
    foreach k {c_equal rewrite_sta_ok} { if {[dict get $r $k]} { bump $fam $k } }
    if {[dict get $r roundtrip] eq ""} { bump $fam identical }
    if {![dict get $r c_equal]} { lappend fails "[dict get $r file]: C and Tcl trees differ" }
    if {[dict get $r roundtrip] ne ""} { lappend fails "[dict get $r file]: round trip differs at [dict get $r roundtrip]" }
    if {![dict get $r rewrite_sta_ok]} { lappend fails "[dict get $r file]: OpenSTA does not read the rewrite" }
    foreach k {c_ms tcl_ms} { if {[dict exists $r $k]} { bump $fam $k [dict get $r $k] } }
}
puts "[llength $files] Liberty files on this machine ($jobs workers, [expr {[clock seconds] - $t0}] s)."
puts "Of the files OpenSTA reads without error, how many uscurve reads with the C and Tcl"
puts "parsers to equal trees, writes back and reads to the identical tree, and OpenSTA reads"
puts "again; parse seconds summed over the family's files."
puts ""
puts "| family | files | OpenSTA reads | C = Tcl | round trip identical | OpenSTA reads the rewrite | MB | C parse s | Tcl parse s |"
puts "|---|---|---|---|---|---|---|---|---|"
set tot {}
foreach fam [lsort [dict keys $fams]] {
    set d [dict get $fams $fam]
    foreach k {files sta_reads c_equal identical rewrite_sta_ok bytes c_ms tcl_ms} { dict set tot $k [expr {[n $tot $k] + [n $d $k]}] }
    puts [format "| %s | %d | %d | %d | %d | %d | %.1f | %.2f | %.2f |" $fam [n $d files] [n $d sta_reads] \
        [n $d c_equal] [n $d identical] [n $d rewrite_sta_ok] [expr {[n $d bytes] / 1e6}] \
        [expr {[n $d c_ms] / 1e3}] [expr {[n $d tcl_ms] / 1e3}]]
}
set d $tot
puts [format "| all | %d | %d | %d | %d | %d | %.1f | %.2f | %.2f |" [n $d files] [n $d sta_reads] \
    [n $d c_equal] [n $d identical] [n $d rewrite_sta_ok] [expr {[n $d bytes] / 1e6}] \
    [expr {[n $d c_ms] / 1e3}] [expr {[n $d tcl_ms] / 1e3}]]
puts ""
if {[llength $fails]} {
    puts "Failures ([llength $fails]):"
    foreach f $fails { puts "- $f" }
} else {
    puts "No failures: every file OpenSTA reads round-trips identical."
}
