# uscurve::report -- gates, figures and the report.
#
# Gates. Every bound in uscurve is one of two kinds, both from the spec:
#   within GOT REF REL ?ABS?   |GOT - REF| <= max(REL * |REF|, ABS)  (relative with an absolute floor)
#   at_most VALUE BOUND        VALUE <= BOUND                          (a figure against its bound)
# `check` returns a dict {figure got ref err err_rel bound_rel bound_abs pass} and is what
# the tests and the report use, so one function decides every pass or fail.
#
# Figures. `record FIGURE DICT` keeps a measured figure (with its bound, the command that
# made it, the corner, cell, arc class ...) in build/figures/<FIGURE>.tcl (while `all` runs,
# in its folder aside: see uscurve::cli::all); `figures` reads them all back;
# `uscurve::cli::report` writes reports/spine.md from them (and refuses when there are none).
#
#   uscurve::report::unmet          rows of tests/unmet.tcl

package require uscurve::core
package provide uscurve::report 0.1

namespace eval uscurve::report {
    # the folder `all` records its figures in while it runs ("": build/figures)
    variable staging ""
}

proc uscurve::report::within {got ref rel {abs 0.0}} {
    return [expr {abs($got - $ref) <= max($rel * abs($ref), $abs)}]
}

proc uscurve::report::at_most {value bound} {
    return [expr {$value <= $bound}]
}

proc uscurve::report::rel_err {got ref} {
    if {$ref == 0} { return [expr {$got == 0 ? 0.0 : Inf}] }
    return [expr {double($got - $ref) / abs($ref)}]
}

proc uscurve::report::check {figure got ref rel {abs 0.0}} {
    set err [expr {$got - $ref}]
    return [dict create figure $figure got $got ref $ref err $err err_rel [rel_err $got $ref] \
                bound_rel $rel bound_abs $abs pass [within $got $ref $rel $abs]]
}

# Worst of a list of checks: the one with the largest error relative to its own bound.
proc uscurve::report::worst {checks} {
    set w {}
    set wr -1
    foreach c $checks {
        set lim [expr {max([dict get $c bound_rel] * abs([dict get $c ref]), [dict get $c bound_abs])}]
        set r [expr {$lim > 0 ? abs([dict get $c err]) / $lim : Inf}]
        if {$r > $wr} { set wr $r; set w $c }
    }
    return $w
}

proc uscurve::report::median {values} {
    set s [lsort -real $values]
    set n [llength $s]
    if {$n == 0} { uscurve::fail "median of no values" }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n/2 - 1}]] + [lindex $s [expr {$n/2}]]) / 2.0}]
}

# Histogram text of values (fractions) into bins of width w: "-0.10..-0.05 ###  3"
proc uscurve::report::histogram {values {w 0.05}} {
    set counts {}
    foreach v $values {
        set b [expr {int(floor($v / $w))}]
        dict incr counts $b
    }
    set out {}
    foreach b [lsort -integer [dict keys $counts]] {
        set n [dict get $counts $b]
        lappend out [format "%+6.0f%%..%+4.0f%% %-30s %3d" [expr {$b * $w * 100}] [expr {($b + 1) * $w * 100}] \
                         [string repeat # [expr {min($n, 30)}]] $n]
    }
    return [join $out \n]
}

proc uscurve::report::figures_dir {} {
    variable staging
    if {$staging ne ""} {
        file mkdir $staging
        return $staging
    }
    return [uscurve::build_dir figures]
}

proc uscurve::report::record {figure data} {
    if {![regexp {^[A-Za-z0-9_.+-]+$} $figure]} { uscurve::fail "bad figure name '$figure'" }
    uscurve::write_file [file join [figures_dir] $figure.tcl] [dict merge [dict create figure $figure] $data]
    return $figure
}

proc uscurve::report::figures {} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [figures_dir] *.tcl]] {
        lappend out [uscurve::read_file $f]
    }
    return $out
}

proc uscurve::report::unmet {} {
    return [uplevel #0 [list source [file join [uscurve::root] tests unmet.tcl]]]
}

# ------------------------------------------------------------------ the report

# A figure's verdict: its own status, failure count or pass flag.
proc uscurve::report::verdict {f} {
    if {[dict exists $f status]} { return [dict get $f status] }
    if {[dict exists $f failures]} { return [expr {[dict get $f failures] == 0 ? "pass" : "fail"}] }
    if {[dict exists $f pass]} { return [expr {[dict get $f pass] ? "pass" : "fail"}] }
    return ""
}

proc uscurve::report::pct {x} {
    if {![string is double -strict $x]} { return $x }
    return [format "%+.2f %%" [expr {100.0 * $x}]]
}

# The value a figure reports and its bound, as text.
proc uscurve::report::measured_text {f} {
    foreach k {measured error value} {
        if {[dict exists $f $k]} {
            set v [dict get $f $k]
            if {[dict exists $f unit]} { return "[format %.4g $v] [dict get $f unit]" }
            if {[string is double -strict $v] && abs($v) < 10} { return [pct $v] }
            return $v
        }
    }
    return ""
}

proc uscurve::report::bound_text {f} {
    set b ""
    if {[dict exists $f bound]} {
        set v [dict get $f bound]
        if {[dict exists $f unit]} {
            set b "[format %.4g $v] [dict get $f unit]"
        } elseif {[string is double -strict $v] && abs($v) < 10} {
            set b "[format %.4g [expr {100.0 * $v}]] %"
        } else {
            set b $v
        }
    }
    foreach k {bound_abs bound_abs_s} {
        if {[dict exists $f $k] && [dict get $f $k] > 0} {
            append b " or [format %.3g [expr {[dict get $f $k] * 1e12}]] ps"
            break
        }
    }
    return $b
}

# reports/spine.md from the recorded figures (grouped by their kind) and the unmet list.
proc uscurve::report::write_markdown {path args} {
    uscurve::parse_key_args write_markdown args keys {-title -command -notes}
    set figs [figures]
    set groups {}
    foreach f $figs {
        set kind [expr {[dict exists $f kind] ? [dict get $f kind] : [lindex [split [dict get $f figure] /._] 0]}]
        dict lappend groups $kind $f
    }
    set out {}
    lappend out "# [expr {[info exists keys(-title)] ? $keys(-title) : {uscurve spine report}}]" ""
    if {[info exists keys(-command)]} { lappend out "Made by \`$keys(-command)\`; every row names the command that measured it." "" }
    if {[info exists keys(-notes)]} { lappend out {*}$keys(-notes) "" }
    set unmet [unmet]
    lappend out "## Unmet figures ([llength $unmet])" ""
    if {[llength $unmet]} {
        lappend out "| figure | measured | bound | reason |" "|---|---|---|---|"
        foreach row $unmet { lassign $row a b c d; lappend out "| $a | $b | $c | $d |" }
    } else {
        lappend out "None."
    }
    lappend out ""
    set counts {}
    dict for {kind fs} $groups {
        lappend out "## $kind ([llength $fs])" ""
        lappend out "| figure | measured | bound | verdict | command |" "|---|---|---|---|---|"
        foreach f $fs {
            set v [verdict $f]
            dict incr counts $v
            set cmd [expr {[dict exists $f command] ? "`[dict get $f command]`" : ""}]
            lappend out "| [dict get $f figure] | [measured_text $f] | [bound_text $f] | $v | $cmd |"
        }
        lappend out ""
        foreach f $fs {
            if {[dict exists $f histogram] && [dict get $f histogram] ne ""} {
                lappend out "<details><summary>[dict get $f figure] histogram</summary>" "" "```" [dict get $f histogram] "```" "</details>" ""
            }
        }
    }
    lappend out "Verdicts: [join [lmap {k v} $counts {expr {$k eq "" ? "$v recorded" : "$v $k"}}] {, }]."
    uscurve::write_file $path "[join $out \n]\n"
    return $counts
}

uscurve::define_cmd_args "uscurve::cli::report" {[-file reports/spine.md]}
proc uscurve::cli::report {args} {
    uscurve::parse_key_args report args keys {-file}
    if {[llength $args]} { uscurve::fail "report: unexpected argument '[lindex $args 0]'.\nusage: [uscurve::usage uscurve::cli::report]" }
    set f [expr {[info exists keys(-file)] ? $keys(-file) : [file join [uscurve::root] reports spine.md]}]
    uscurve::report::writable $f
    # a report of nothing would only replace the one there
    if {![llength [glob -nocomplain -directory [uscurve::report::figures_dir] *.tcl]]} {
        uscurve::fail "no recorded figures in [uscurve::report::figures_dir] (bin/uscurve all records them); $f left as it was"
    }
    set c [uscurve::report::write_markdown $f -command "bin/uscurve report"]
    puts "$f: $c"
    return 0
}

# ------------------------------------------------------------------ the main job

# An error unless PATH can be written: not a folder, its folder made and writable.
proc uscurve::report::writable {path} {
    if {[file isdirectory $path]} { uscurve::fail "$path: is a directory, not a report file" }
    set d [file dirname [file normalize $path]]
    if {[catch {file mkdir $d} err]} { uscurve::fail "$path: cannot make its folder: $err" }
    if {![file writable $d]} { uscurve::fail "$path: folder $d is not writable" }
    if {[file exists $path] && ![file writable $path]} { uscurve::fail "$path: not writable" }
    return $path
}

# The main job. Its figures are recorded in a folder aside (build/figures.run<pid>); only
# when every step has passed are the report written and the new figures put in the place
# of build/figures. A failed step leaves the report and the figures of an earlier run as
# they were, and is an error naming the steps (a non-zero exit). (Liberty files are each
# written whole, atomically, when their corner is characterised.) The kit, the corners
# and the report's folder are checked before any step runs.
# A figure given as a dict or by its recorded name.
proc uscurve::report::read_figure {f} {
    if {[llength $f] > 1} { return $f }
    set path [file join [figures_dir] $f.tcl]
    if {![file exists $path]} { uscurve::fail "no recorded figure $f" }
    return [uscurve::read_file $path]
}

# Verdict of a figure against the unmet list: pass when met (and then it must not be
# listed), unmet when not met and listed with this measured value (within half a percent
# of it), fail otherwise. Returns {status why}.
proc uscurve::report::judge {figure measured met {unmet {}}} {
    if {$unmet eq ""} { set unmet [unmet] }
    set listed {}
    foreach row $unmet { if {[lindex $row 0] eq $figure} { set listed $row } }
    if {$met} {
        if {$listed ne ""} { return [list fail "$figure is met but listed in tests/unmet.tcl: take the row out"] }
        return [list pass ""]
    }
    if {$listed eq ""} { return [list fail "$figure measures $measured, over its bound, and is not in tests/unmet.tcl"] }
    set m [lindex $listed 1]
    if {![string is double -strict $m] || abs($m - $measured) > 0.005 * max(1.0, abs($m))} {
        return [list fail "tests/unmet.tcl says $figure measured $m; it measures $measured"]
    }
    return [list unmet [lindex $listed 3]]
}
