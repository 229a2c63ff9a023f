# uscurve::sta leakage -- the reference of the arc kind leakage (char/arcs.tcl): a
# Liberty's state leakage against an independent ngspice DC deck, and against the kit.
#
#   uscurve::sta::leakage_job CELL CORNER ?KIND?
#       the reference deck (spice/templates/ref_leak.sp): the same models and netlist as
#       the characterisation, its leakage gmin and abstol (uscurve::char::leak_gmin,
#       leak_abstol), DC supplies from the kit's supply_pins, one `op` per input state
#       (2^n); a state's leakage is the power the kit's power rails deliver there, read
#       from ngspice's source power @V[p] -- no current-times-voltage arithmetic of ours
#   uscurve::sta::leakage_compare -corner C -liberty FILE ?-cells {...}? ?-netlist kind?
#       one check per (cell, state): the Liberty's leakage_power value (library
#       leakage_power_unit) against the reference; one per cell: cell_leakage_power
#       against the mean of the reference states. Gate: spec gates leakage_rel, no
#       absolute floor. A state on one side only is a failed check of value Inf.
#   uscurve::sta::leakage_kit -corner C -liberty FILE ?-cells {...}?
#       per (cell, state): ours, the kit's shipped value and ours/kit (W); a reported
#       figure, not a gate; only corners that ship a Liberty
#   uscurve::sta::leakage_figures -corner C -liberty FILE ?-cells {...}?
#       records leakage_<corner>_<cell> (the worst check) and, where the corner ships a
#       Liberty, leakage_kit_<corner>_<cell> (min/median/max of the ratio)
#   uscurve::sta::plant_leakage IN OUT CELL WHEN FACTOR
#       a copy of a Liberty with one state's leakage_power value times FACTOR
#
# Every failed ngspice run is an error naming its deck (uscurve::spice).

namespace eval uscurve::sta {}

# A `when` in one form: its terms in the cell's input order ("B&!A" -> "!A&B"); a
# string that is not a full assignment of the inputs stays as written.
proc uscurve::sta::leak_when {when inputs} {
    set a {}
    foreach t [split [string map {" " ""} $when] &] {
        set neg [string match !* $t]
        set p [string trimleft $t !]
        if {$p ni $inputs || [dict exists $a $p]} { return $when }
        dict set a $p [expr {!$neg}]
    }
    if {[dict size $a] != [llength $inputs]} { return $when }
    return [uscurve::char::arcs::when $a $inputs]
}

proc uscurve::sta::leakage_job {cell corner {kind extracted}} {
    set info [uscurve::char::cell_info $cell]
    set vdd [dict get [uscurve::corner $corner] voltage]
    set netlist [uscurve::char::netlist $cell $kind $corner]
    # supplies at their rails (kit data); the power rails are the ones whose power counts
    set sup ""; set rails {}
    dict for {sp d} [dict get [uscurve::kit::get] supply_pins] {
        set n [string tolower $sp]
        set power [expr {[dict get $d rail] eq "power"}]
        append sup "Vsup_$n $n 0 dc [expr {$power ? $vdd : 0}]\n"
        if {$power} { lappend rails $n }
    }
    set ins ""
    foreach p [dict get $info inputs] { append ins "Vdc_[string tolower $p] [string tolower $p] 0 dc 0\n" }
    # every state at each gmin of the characterisation's ladder, ngspice's transient
    # fallback off; the reference takes the smallest gmin that converges (its own choice)
    set body "optran 1 1 1 0 0 0\n"
    foreach a [uscurve::char::arcs::assignments [dict get $info inputs]] {
        append body "* state [uscurve::char::arcs::when $a [dict get $info inputs]]\n"
        dict for {p b} $a { append body "alter @vdc_[string tolower $p]\[dc\] = [expr {$b ? $vdd : 0}]\n" }
        foreach g $uscurve::char::leak_ladder {
            append body "option gmin=$g\nop\nlet vout = v([string tolower [dict get $info output]])\n"
            set echo "@@ state [join [dict values $a] {}] gmin $g vout \$&vout power \$&p_rails"
            set sum {}
            foreach n $rails {
                append body "let p_$n = -@vsup_$n\[p\]\n"
                lappend sum p_$n
                append echo " [string toupper $n] \$&p_$n"
            }
            append body "let p_rails = [join $sum { + }]\necho \"$echo\"\ndestroy \$curplot\n"
        }
    }
    set deck [uscurve::spice::template ref_leak [dict create CELL $cell CORNER $corner NETLIST_KIND $kind \
        MODELS [uscurve::spice::models_lines $corner -netlist $netlist -cells [list $cell]] NETLIST $netlist \
        GMIN $uscurve::char::leak_gmin ABSTOL $uscurve::char::leak_abstol \
        SUPPLIES $sup INPUTS $ins PORTS [string tolower [dict get $info ports]] STATES $body]]
    return [uscurve::spice::job [regsub -all {[^A-Za-z0-9_.+-]} "refleak_${cell}_${corner}_[uscurve::char::kind_tag $kind]" _] $deck \
                tolerate $uscurve::char::leak_tolerate]
}

# The reference of a run result: dict when -> {power W vout V}; an error naming the deck
# when a state is missing, a power is not a number, or the output is not the function's.
proc uscurve::sta::leakage_reference {cell corner res} {
    set info [uscurve::char::cell_info $cell]
    set inputs [dict get $info inputs]
    set vdd [dict get [uscurve::corner $corner] voltage]
    # per state the smallest gmin whose operating point converged (its values numbers)
    set got {}
    foreach r [dict get $res records] {
        if {[lindex $r 0] ne "state" || [lindex $r 2] ne "gmin" || [llength $r] < 8} continue
        lassign $r - bits - g - vout - power
        if {![string is double -strict $vout] || ![string is double -strict $power]} continue
        if {[dict exists $got $bits] && [dict get $got $bits gmin] <= $g} continue
        dict set got $bits [dict create gmin $g vout $vout power $power]
    }
    set out {}
    foreach a [uscurve::char::arcs::assignments $inputs] {
        set bits [join [dict values $a] ""]
        set w [uscurve::char::arcs::when $a $inputs]
        if {![dict exists $got $bits]} { uscurve::fail "deck [dict get $res deck]: no operating point for the state $w" }
        set m [dict get $got $bits]
        if {![string is double -strict [dict get $m power]]} { uscurve::fail "deck [dict get $res deck]: state $w power is '[dict get $m power]'" }
        set want [expr {[uscurve::char::eval_function [dict get $info function] $a] ? $vdd : 0.0}]
        if {abs([dict get $m vout] - $want) > 0.1 * $vdd} {
            uscurve::fail "deck [dict get $res deck]: state $w gives [dict get $m vout] V at [dict get $info output], function [dict get $info function] wants $want V"
        }
        dict set out $w $m
    }
    return $out
}

# A Liberty's leakage of a cell: dict states (when -> W, whens in the cell's input
# order) and cell (cell_leakage_power W, or "" when absent).
proc uscurve::sta::leakage_of {lib cell inputs} {
    set unit [uscurve::char::unit_scale [uscurve::liberty::value $lib leakage_power_unit] w]
    set cg [uscurve::liberty::cell $lib $cell]
    set st {}
    foreach g [uscurve::liberty::children $cg leakage_power] {
        set w [expr {[uscurve::liberty::find $g when] eq "" ? "" : [uscurve::liberty::value $g when]}]
        dict set st [leak_when $w $inputs] [expr {[uscurve::liberty::value $g value] * $unit}]
    }
    set c [expr {[uscurve::liberty::find $cg cell_leakage_power] eq "" ? "" : [uscurve::liberty::value $cg cell_leakage_power] * $unit}]
    return [dict create states $st cell $c]
}

proc uscurve::sta::leak_cells {lib args} {
    if {[llength $args]} { return [uscurve::char::full_names [lindex $args 0]] }
    return [lmap c [uscurve::liberty::cells $lib] {uscurve::liberty::name $c}]
}

uscurve::define_cmd_args "uscurve::sta::leakage_compare" {-corner corner -liberty file [-cells cells] [-netlist extracted|schematic]}
proc uscurve::sta::leakage_compare {args} {
    uscurve::parse_key_args uscurve::sta::leakage_compare args keys {-corner -liberty -cells -netlist}
    if {[llength $args] || ![info exists keys(-corner)] || ![info exists keys(-liberty)]} {
        uscurve::fail "uscurve::sta::leakage_compare: -corner and -liberty are required\nusage: [uscurve::usage uscurve::sta::leakage_compare]"
    }
    set corner $keys(-corner)
    set kind [expr {[info exists keys(-netlist)] ? $keys(-netlist) : "extracted"}]
    set libf $keys(-liberty)
    set lib [uscurve::liberty::parse_file $libf]
    set cells [leak_cells $lib {*}[expr {[info exists keys(-cells)] ? [list $keys(-cells)] : {}}]]
    set rel [uscurve::spec gates leakage_rel]
    set results [uscurve::spice::run_jobs [lmap c $cells {leakage_job $c $corner $kind}] -label leakage]
    set out {}
    foreach cell $cells res $results {
        set ref [leakage_reference $cell $corner $res]
        set ours [leakage_of $lib $cell [dict get [uscurve::char::cell_info $cell] inputs]]
        set base [dict create cell $cell corner $corner lib [file tail $libf] deck [dict get $res deck]]
        # every state of either side; one side only: value Inf, a failed check
        set whens [dict keys $ref]
        foreach w [dict keys [dict get $ours states]] { if {$w ni $whens} { lappend whens $w } }
        set sum 0.0
        foreach w $whens {
            set r [expr {[dict exists $ref $w] ? [dict get $ref $w power] : Inf}]
            set g [expr {[dict exists $ours states $w] ? [dict get $ours states $w] : Inf}]
            if {$r == Inf} {
                # a Liberty state the reference lacks: Inf against 0, its value kept aside
                set c [dict merge [uscurve::report::check leakage/$corner/$cell/$w Inf 0.0 $rel] [list liberty_value $g]]
            } else {
                set c [uscurve::report::check leakage/$corner/$cell/$w $g $r $rel]
            }
            lappend out [dict merge $c $base [dict create state $w]]
            if {[dict exists $ref $w]} { set sum [expr {$sum + $r}] }
        }
        set g [expr {[dict get $ours cell] eq "" ? Inf : [dict get $ours cell]}]
        lappend out [dict merge [uscurve::report::check cell_leakage_power/$corner/$cell $g \
            [expr {$sum / [dict size $ref]}] $rel] $base [dict create state cell_leakage_power]]
    }
    return $out
}

# The keys of a leakage command (-corner -liberty ?-cells?) into the caller's array;
# -corner and -liberty required.
proc uscurve::sta::leak_args {cmd arglist keyvar} {
    upvar 1 $keyvar keys
    uscurve::parse_key_args $cmd arglist keys {-corner -liberty -cells}
    if {[llength $arglist] || ![info exists keys(-corner)] || ![info exists keys(-liberty)]} {
        uscurve::fail "$cmd: -corner and -liberty are required\nusage: [uscurve::usage $cmd]"
    }
}

uscurve::define_cmd_args "uscurve::sta::leakage_kit" {-corner corner -liberty file [-cells cells]}
proc uscurve::sta::leakage_kit {args} {
    leak_args uscurve::sta::leakage_kit $args keys
    set corner $keys(-corner)
    if {[dict get [uscurve::corner $corner] shipped] eq ""} { uscurve::fail "uscurve::sta::leakage_kit: corner $corner ships no Liberty" }
    set lib [uscurve::liberty::parse_file $keys(-liberty)]
    set shipf [uscurve::kit::liberty $corner]
    set kit [shipped_tree $shipf]
    set out {}
    foreach cell [leak_cells $lib {*}[expr {[info exists keys(-cells)] ? [list $keys(-cells)] : {}}]] {
        set inputs [dict get [uscurve::char::cell_info $cell] inputs]
        set o [leakage_of $lib $cell $inputs]
        set k [leakage_of $kit $cell $inputs]
        # the states of ours, then cell_leakage_power; a side that lacks one gives ""
        set rows [dict get $o states]
        dict set rows cell_leakage_power [dict get $o cell]
        dict set k states cell_leakage_power [dict get $k cell]
        dict for {w v} $rows {
            set kv [expr {[dict exists $k states $w] ? [dict get $k states $w] : ""}]
            set ratio [expr {$kv ne "" && $v ne "" && $kv != 0 ? $v / $kv : ""}]
            lappend out [dict create cell $cell corner $corner state $w ours $v kit $kv ratio $ratio \
                             lib [file tail $keys(-liberty)] shipped [file tail $shipf]]
        }
    }
    return $out
}

uscurve::define_cmd_args "uscurve::sta::leakage_figures" {-corner corner -liberty file [-cells cells]}
proc uscurve::sta::leakage_figures {args} {
    leak_args uscurve::sta::leakage_figures $args keys
    set corner $keys(-corner)
    set opts [list -corner $corner -liberty $keys(-liberty)]
    # the command a figure names: the Liberty by its file name (no machine path)
    set named "-corner $corner -liberty [file tail $keys(-liberty)]"
    if {[info exists keys(-cells)]} { lappend opts -cells $keys(-cells) }
    set rel [uscurve::spec gates leakage_rel]
    set checks [leakage_compare {*}$opts]
    set recorded {}
    foreach cell [lsort -unique [lmap c $checks {dict get $c cell}]] {
        set cc [lmap c $checks { if {[dict get $c cell] ne $cell} continue; set c }]
        set w [uscurve::report::worst $cc]
        set nf [llength [lmap c $cc { if {[dict get $c pass]} continue; set c }]]
        lappend recorded [uscurve::report::record leakage_${corner}_$cell [dict merge [dict remove $w figure deck] [dict create \
            kind leakage cell $cell corner $corner measured [dict get $w err_rel] bound $rel checks [llength $cc] failures $nf \
            status [expr {$nf ? "fail" : "pass"}] command "uscurve::sta::leakage_compare $named -cells $cell"]]]
    }
    # gmin's share of each state's leakage (the characterisation's gmin ladder): where a
    # state converged only at a larger gmin, its value holds gmin's current too; the
    # cell's largest share against the same gate, with its unmet row where it is over
    set unmet [uscurve::report::unmet]
    foreach cell [lsort -unique [lmap c $checks {dict get $c cell}]] {
        set res [uscurve::char::load_result $cell $corner extracted]
        if {$res eq "" || ![dict exists $res leakage]} continue
        set worst 0.0; set at ""; set gmax 0.0
        dict for {w d} [dict get $res leakage] {
            if {![dict exists $d gmin]} continue
            set gmax [expr {max($gmax, [dict get $d gmin])}]
            if {[dict get $d share] ne "" && abs([dict get $d share]) > abs($worst)} { set worst [dict get $d share]; set at $w }
        }
        set name leakage_gmin/$corner/$cell
        set pass [expr {abs($worst) <= $rel}]
        set listed [lsearch -inline -index 0 $unmet $name]
        set status [expr {$pass ? ($listed eq "" ? "pass" : "fail") : ($listed ne "" && abs([lindex $listed 1] - $worst) <= 0.005 * max(1.0, abs($worst)) ? "unmet" : "fail")}]
        lappend recorded [uscurve::report::record [uscurve::report::record_name $name] [dict create kind leakage_gmin figure $name \
            cell $cell corner $corner measured $worst bound $rel state $at gmin_max $gmax status $status \
            command "uscurve::char::leakage_job $cell $corner extracted (gmin ladder)"]]
    }
    if {[dict get [uscurve::corner $corner] shipped] ne ""} {
        set rows [leakage_kit {*}$opts]
        foreach cell [lsort -unique [lmap r $rows {dict get $r cell}]] {
            set rs [lsort -real [lmap r $rows { if {[dict get $r cell] ne $cell || [dict get $r ratio] eq ""} continue; dict get $r ratio }]]
            if {![llength $rs]} continue
            set m [uscurve::report::median $rs]
            lappend recorded [uscurve::report::record leakage_kit_${corner}_$cell [dict create kind leakage_kit \
                corner $corner cell $cell ratio_min [lindex $rs 0] ratio_median $m ratio_max [lindex $rs end] \
                measured [format "ours/kit min %.3g median %.3g max %.3g (%d values)" [lindex $rs 0] $m [lindex $rs end] [llength $rs]] \
                command "uscurve::sta::leakage_kit $named -cells $cell"]]
        }
    }
    return $recorded
}

# A copy of a Liberty with one state's leakage_power value times FACTOR (the state named
# as in its `when`, in any term order); an error naming the cell and state when absent.
proc uscurve::sta::plant_leakage {in out cell when factor} {
    set lib [uscurve::liberty::parse_file $in]
    set cell [lindex [uscurve::char::full_names [list $cell]] 0]
    set inputs [dict get [uscurve::char::cell_info $cell] inputs]
    set lib [uscurve::liberty::modify $lib [list [list cell $cell]] \
        [list uscurve::sta::ScaleLeak [leak_when $when $inputs] $inputs $factor "$in cell $cell"]]
    uscurve::liberty::write_file $lib $out
    return $out
}

proc uscurve::sta::ScaleLeak {when inputs factor what cg} {
    set ch {}; set done 0
    foreach g [uscurve::liberty::children $cg] {
        if {[uscurve::liberty::type $g] eq "leakage_power" && [uscurve::liberty::find $g when] ne ""
            && [leak_when [uscurve::liberty::value $g when] $inputs] eq $when} {
            set v [expr {[uscurve::liberty::value $g value] * $factor}]
            set g [uscurve::liberty::set_attr $g value [format %.6g $v]]
            incr done
        }
        lappend ch $g
    }
    if {$done != 1} { uscurve::fail "plant_leakage: $what has $done leakage_power groups with when \"$when\"" }
    return [uscurve::liberty::set_children $cg $ch]
}
