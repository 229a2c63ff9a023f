# uscurve::core -- shared plumbing for the uscurve packages.
#
# The repository root, the spec (../shared/spec/spec.tcl beside the checkout, or
# $USCURVE_SPEC), the build folder ($USCURVE_BUILD, default build/ in the checkout),
# the worker count ($USCURVE_JOBS, default the machine's core count), command usage
# strings in OpenSTA's style (define_cmd_args / parse_key_args), and number formatting
# in the kit's Liberty style.
#
#   uscurve::root                 repository root
#   uscurve::spec ?key ...?       the spec dict, or a value inside it
#   uscurve::build_dir ?sub ...?  a folder under the build folder (created)
#   uscurve::jobs                 worker count
#   uscurve::fail msg ?code?      raise a user's error (errorcode USCURVE, or {USCURVE AREA N})
#   uscurve::user_error opts      is a caught error a user's (errorcode USCURVE ...)?
#   uscurve::full_names cells     short cell names with the spec library's prefix
#   uscurve::puts_stderr text     a line on the process's stderr (also inside sta)
#   uscurve::help_requested cmd args   -help given: print the usage string, return 1
#   uscurve::parse_key_args, check_argc_eq0/eq1/ge1, exclusive, check_words
#                                 arguments in OpenSTA's manner; errors {USCURVE ARGS N}:
#                                 1 unknown key, 2 missing value, 3 given twice,
#                                 4 positional count, 5 words split by the shell, 6 contradiction
#   uscurve::nearest word names   the names nearest a word (edit distance)

package require Tcl 8.6
package provide uscurve::core 0.1

namespace eval uscurve {
    variable root [file dirname [file normalize [info script]]]
    variable spec_cache {}
    variable cmd_args
    array set cmd_args {}
}

proc uscurve::root {} { variable root; return $root }

# A user's error: errorcode USCURVE, or {USCURVE AREA N} with a code (`fail MSG {ARGS 3}`).
# The command line treats every USCURVE code as the user's (one line on stderr, exit 2).
proc uscurve::fail {msg {code {}}} {
    return -code error -errorcode [list USCURVE {*}$code] $msg
}

# Is an error (its catch options) a user's error: an errorcode starting with USCURVE?
proc uscurve::user_error {opts} {
    return [expr {[dict exists $opts -errorcode] && [lindex [dict get $opts -errorcode] 0] eq "USCURVE"}]
}

# Cell names as the kit spells them: inv_2 -> sky130_fd_sc_hd__inv_2 (the spec's library
# prefix); a full name is kept as it is.
proc uscurve::full_names {cells} {
    set lib [spec library]
    return [lmap c $cells { expr {[string match ${lib}__* $c] ? $c : "${lib}__$c"} }]
}

proc uscurve::spec_file {} {
    variable root
    if {[info exists ::env(USCURVE_SPEC)] && $::env(USCURVE_SPEC) ne ""} {
        return $::env(USCURVE_SPEC)
    }
    return [file normalize [file join $root .. shared spec spec.tcl]]
}

proc uscurve::spec {args} {
    variable spec_cache
    if {$spec_cache eq ""} {
        set f [spec_file]
        if {![file readable $f]} {
            fail "spec file $f not found (set USCURVE_SPEC or lay ../shared beside the checkout)"
        }
        set spec_cache [uplevel #0 [list source $f]]
    }
    if {[llength $args] == 0} { return $spec_cache }
    if {![dict exists $spec_cache {*}$args]} {
        fail "spec has no value at [join $args /]"
    }
    return [dict get $spec_cache {*}$args]
}

proc uscurve::build_dir {args} {
    variable root
    if {[info exists ::env(USCURVE_BUILD)] && $::env(USCURVE_BUILD) ne ""} {
        set b $::env(USCURVE_BUILD)
    } else {
        set b [file join $root build]
    }
    set d [file normalize [file join $b {*}$args]]
    file mkdir $d
    return $d
}

proc uscurve::jobs {} {
    if {[info exists ::env(USCURVE_JOBS)] && [string is integer -strict $::env(USCURVE_JOBS)]} {
        return [expr {max(1, $::env(USCURVE_JOBS))}]
    }
    if {![catch {exec nproc} n] && [string is integer -strict $n]} { return $n }
    return 2
}

# Usage strings, as OpenSTA's define_cmd_args keeps them.
proc uscurve::define_cmd_args {cmd arglist} {
    variable cmd_args
    set cmd_args($cmd) $arglist
}

# The name a command goes by: a command line's uscurve::cli::SUB reads "uscurve SUB".
proc uscurve::cmd_name {cmd} {
    return [regsub {^(::)?uscurve::cli::} $cmd {uscurve }]
}

# Its usage string: the name and its arguments as define_cmd_args keeps them.
proc uscurve::usage {cmd} {
    variable cmd_args
    set cmd [regsub {^::} $cmd {}]
    if {[info exists cmd_args($cmd)]} { return "[cmd_name $cmd] $cmd_args($cmd)" }
    return [cmd_name $cmd]
}

# A command given -help (or -h) prints its usage string and returns 1 (the caller returns);
#   if {[uscurve::help_requested uscurve::libmerge::merge $args]} return
proc uscurve::help_requested {cmd arglist} {
    if {[lsearch -exact $arglist -help] < 0 && [lsearch -exact $arglist -h] < 0} { return 0 }
    puts "usage: [usage $cmd]"
    return 1
}

# An error about a command's arguments, one line: "NAME: WHAT; usage: USAGE" ({USCURVE ARGS N}).
proc uscurve::args_error {cmd what n} {
    fail "[cmd_name $cmd]: $what; usage: [usage $cmd]" [list ARGS $n]
}

# parse_key_args in OpenSTA's manner (keys with a value, flags without); works inside sta
# and in a plain tclsh. CMD is the command's full name (its usage string). A key or flag
# given twice, a key without its value (the end, or another of the keys and flags where
# the value should be) and an unknown one are errors naming them, with the usage.
proc uscurve::parse_key_args {cmd arg_var key_var keys {flag_var ""} {flags {}}} {
    upvar 1 $arg_var a
    upvar 1 $key_var kv
    if {$flag_var ne ""} { upvar 1 $flag_var fv }
    set rest {}
    set seen {}
    while {[llength $a]} {
        set arg [lindex $a 0]
        set a [lrange $a 1 end]
        if {[string match -* $arg] && ![string is double -strict $arg]} {
            if {$arg in $seen} { args_error $cmd "$arg given twice" 3 }
            lappend seen $arg
            if {$arg in $keys} {
                if {![llength $a] || [lindex $a 0] in $keys || [lindex $a 0] in $flags} {
                    args_error $cmd "$arg needs a value" 2
                }
                set kv($arg) [lindex $a 0]
                set a [lrange $a 1 end]
            } elseif {$arg in $flags} {
                set fv($arg) 1
            } else {
                args_error $cmd "$arg is not a known keyword or flag" 1
            }
        } else {
            lappend rest $arg
        }
    }
    set a $rest
}

# OpenSTA's check_argc_*: the count of positional arguments left after parse_key_args.
proc uscurve::check_argc_eq0 {cmd arglist} {
    if {[llength $arglist]} { args_error $cmd "unexpected argument '[lindex $arglist 0]'" 4 }
}
proc uscurve::check_argc_eq1 {cmd arglist} {
    if {[llength $arglist] != 1} { args_error $cmd "one argument expected, [llength $arglist] given" 4 }
}
proc uscurve::check_argc_ge1 {cmd arglist} {
    if {![llength $arglist]} { args_error $cmd "an argument is required" 4 }
}

# Keys that contradict each other: at most one of them given (-corner and -corners).
proc uscurve::exclusive {cmd key_var args} {
    upvar 1 $key_var kv
    set given [lmap k $args { expr {[info exists kv($k)] ? $k : [continue]} }]
    if {[llength $given] > 1} { args_error $cmd "[join $given { and }] contradict each other: give one" 6 }
}

# Words the shell split: an argument that is not a whole Tcl list (`-cells {inv_2 nand2_1}`
# typed in bash reaches us as '{inv_2' and 'nand2_1}'). An error naming them, with the fix.
proc uscurve::check_words {cmd arglist} {
    for {set i 0} {$i < [llength $arglist]} {incr i} {
        set w [lindex $arglist $i]
        if {![catch {llength $w}]} continue
        # the words that together make one list
        set j $i
        set text $w
        while {[catch {llength $text}] && $j + 1 < [llength $arglist]} {
            incr j
            append text " " [lindex $arglist $j]
        }
        set words [join [lmap x [lrange $arglist $i $j] {string cat ' $x '}] " "]
        set key [expr {$i > 0 && [string match -* [lindex $arglist $i-1]] ? "[lindex $arglist $i-1] " : ""}]
        if {[catch {llength $text}]} {
            args_error $cmd "$words: not a list (an unmatched brace or quote)" 5
        }
        args_error $cmd "the shell split ${key}[string trim $text] into [expr {$j - $i + 1}] words ($words): quote it, ${key}\"[join $text { }]\"" 5
    }
}

# The names of a list nearest a word, by edit distance (at most N of them, each within
# half the word's length): for "unknown cell" and "unknown corner" messages.
proc uscurve::nearest {word names {n 3}} {
    set scored {}
    foreach name $names {
        set d [edit_distance $word $name]
        if {$d <= max(2, [string length $word] / 2)} { lappend scored [list $d $name] }
    }
    return [lrange [lmap x [lsort -integer -index 0 [lsort -index 1 $scored]] {lindex $x 1}] 0 $n-1]
}

proc uscurve::edit_distance {a b} {
    set la [string length $a]
    set lb [string length $b]
    set prev {}
    for {set j 0} {$j <= $lb} {incr j} { lappend prev $j }
    for {set i 1} {$i <= $la} {incr i} {
        set cur [list $i]
        set ca [string index $a $i-1]
        for {set j 1} {$j <= $lb} {incr j} {
            set cost [expr {$ca eq [string index $b $j-1] ? 0 : 1}]
            lappend cur [expr {min([lindex $prev $j] + 1, [lindex $cur $j-1] + 1, [lindex $prev $j-1] + $cost)}]
        }
        set prev $cur
    }
    return [lindex $prev end]
}

# Numbers as the kit writes them: fixed point with ten decimals (exponent form below
# 1e-4); from 10 on (the kit's tables never reach 10; ours at 0.40 V run to 1e5 ns, at
# -40 C and 0.40 V to 3e8 ns) eight significant digits, one decimal fewer per digit before
# the point: ten decimals would carry nothing there, and eleven digits took buf_2 at
# -40 C, 0.40 V over spec bytes_per_timing_group.
proc uscurve::fmt {x} {
    if {$x == 0} { return 0.0000000000 }
    set a [expr {abs($x)}]
    if {$a >= 1e-4 && $a < 10} { return [format %.10f $x] }
    if {$a >= 10 && $a < 1e10} {
        set e [expr {int(floor(log10($a)))}]
        return [format %.[expr {max(0, 7 - $e)}]f $x]
    }
    return [format %.10e $x]
}

# A line on the process's own stderr. Inside sta, Tcl's stderr channel is sta's report,
# which prints on stdout; so the line goes through a child that inherits descriptor 2
# (stdout flushed first, to keep the order of the two).
proc uscurve::puts_stderr {text} {
    flush stdout
    if {[catch {exec -ignorestderr sh -c {cat >&2} << "$text\n"}]} {
        puts stderr $text
    }
}

# A user's error as the command line prints it: one line, "uscurve SUB: MESSAGE" (the
# message's own "uscurve SUB: " not repeated; its line breaks joined).
proc uscurve::user_line {sub msg} {
    set msg [join [lmap l [split [string trim $msg] \n] {string trim $l}] "; "]
    regsub "^uscurve $sub: " $msg {} msg
    return "uscurve $sub: $msg"
}

# Write text to a file atomically (temp file + rename), so a failure loses nothing already written.
proc uscurve::write_file {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set fh [open $tmp w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $text
    close $fh
    file rename -force $tmp $path
    return $path
}

proc uscurve::read_file {path} {
    set fh [open $path r]
    set t [read $fh]
    close $fh
    return $t
}
