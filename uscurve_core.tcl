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
#   uscurve::fail msg             raise an error with errorcode USCURVE
#   uscurve::full_names cells     short cell names with the spec library's prefix
#   uscurve::puts_stderr text     a line on the process's stderr (also inside sta)
#   uscurve::help_requested cmd args   -help given: print the usage string, return 1

package require Tcl 8.6
package provide uscurve::core 0.1

namespace eval uscurve {
    variable root [file dirname [file normalize [info script]]]
    variable spec_cache {}
    variable cmd_args
    array set cmd_args {}
}

proc uscurve::root {} { variable root; return $root }

proc uscurve::fail {msg} {
    return -code error -errorcode USCURVE $msg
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

# (a command line's uscurve::cli::SUB reads "uscurve SUB")
proc uscurve::usage {cmd} {
    variable cmd_args
    set shown [regsub {^uscurve::cli::} $cmd {uscurve }]
    if {[info exists cmd_args($cmd)]} { return "$shown $cmd_args($cmd)" }
    return $shown
}

# A command given -help (or -h) prints its usage string and returns 1 (the caller returns);
#   if {[uscurve::help_requested uscurve::libmerge::merge $args]} return
proc uscurve::help_requested {cmd arglist} {
    if {[lsearch -exact $arglist -help] < 0 && [lsearch -exact $arglist -h] < 0} { return 0 }
    puts "usage: [usage $cmd]"
    return 1
}

# parse_key_args in OpenSTA's manner; works inside sta and in a plain tclsh.
proc uscurve::parse_key_args {cmd arg_var key_var keys {flag_var ""} {flags {}}} {
    upvar 1 $arg_var a
    upvar 1 $key_var kv
    if {$flag_var ne ""} { upvar 1 $flag_var fv }
    set rest {}
    while {[llength $a]} {
        set arg [lindex $a 0]
        set a [lrange $a 1 end]
        if {[string match -* $arg] && ![string is double -strict $arg]} {
            if {$arg in $keys} {
                if {![llength $a]} { fail "$cmd $arg missing value.\nusage: [usage $cmd]" }
                set kv($arg) [lindex $a 0]
                set a [lrange $a 1 end]
            } elseif {$arg in $flags} {
                set fv($arg) 1
            } else {
                fail "$cmd $arg is not a known keyword or flag.\nusage: [usage $cmd]"
            }
        } else {
            lappend rest $arg
        }
    }
    set a $rest
}

# Numbers as the kit writes them: fixed point with ten decimals (exponent form below
# 1e-4), and never more than eleven significant digits: from 10 on, one decimal fewer per
# digit before the point (the kit's tables never reach 10; ours at 0.40 V run to 1e5 ns,
# where ten decimals would carry nothing).
proc uscurve::fmt {x} {
    if {$x == 0} { return 0.0000000000 }
    set a [expr {abs($x)}]
    if {$a >= 1e-4 && $a < 10} { return [format %.10f $x] }
    if {$a >= 10 && $a < 1e10} {
        set e [expr {int(floor(log10($a)))}]
        return [format %.[expr {max(0, 10 - $e)}]f $x]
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
