# uscurve::scale -- a library at another supply without a transient (bin/uscurve scale).
#
#   uscurve::scale::scale -from FILE -to CORNER -o OUT
#       reads our Liberty FILE (its default_operating_conditions is a kit corner), writes
#       it at CORNER's supply (same process and temperature) and returns OUT. Where the
#       scaling study (reports/scaling.md, report/scaling.tcl) measured the law beyond the
#       direct-run bound for that pair of supplies, it warns on stderr by how much.
#   uscurve::scale::law CELL CORNER ?KIND?     the law's parameters of a cell (below)
#   uscurve::scale::factors LAW VFROM VTO      the factors of every entry kind
#   uscurve::scale::tree LIB FROM TO ?-law_supplies {VF VT}?
#       the library tree at TO; -law_supplies gives the supplies the factors are
#       evaluated at (the planted fault scale_ratio_inverted passes them swapped)
#
# The law. Its parameters come from the cells' own devices: one ngspice deck per cell,
# process and temperature with a DC sweep of the supply and small-signal AC runs
# (spice/templates/scale_law.sp, cached by its hash like every deck), and no transient.
# The cells' devices, rather than a fit to characterised supplies, so that scaling to a
# supply is never fitted on that supply's own characterisation: the study of where the law
# breaks compares it with fresh characterisation it has not seen.
#   Drive. Delay and transition scale as t_p = C_L V / I_on ("Ultra Low Power Design for
#     Digital CMOS Circuits Operating Near Threshold", Eq. (8)):
#         k_e = (V_to / I_on(V_to)) / (V_from / I_on(V_from))
#     for output edge e, I_on that of the input state the arc ends in (output held at the
#     rail it leaves, |Vgs| = |Vds| = V), the geometric mean over the states of a default
#     timing group of its related pin and sense. I_on is the swept current itself (10 mV
#     steps, log-linear between them), not the paper's alpha-power law with EKV
#     interpolation (Eq. (6)): fitted to the same sweep from 0.30 to 2.00 V by least
#     squares on ln I (I_S, V_th, n, alpha per state; kept in the law as `ekv` and shown in
#     the report), that law's residual is 7 % (nMOS) to 17 % (pMOS) rms in inv_2's I_on
#     and up to 64 % at single supplies, an error in every delay before any other term.
#   Leakage. Each state's leakage current, output open, times V, from a DC operating
#     point at each supply of the kit's corners (junction gmin 1e-21 S, as the leakage
#     states themselves: the sweep's 1e-15 S draws femtoamps, as much as the leakage of a
#     stacked state at 0.40 V), gives the factor of that state's leakage_power
#     (log-linear between supplies); cell_leakage_power is again the
#     mean of the states.
#   Capacitance. Each input pin's effective capacitance over the swing, as the
#     characterisation defines it (charge over the whole ramp divided by the supply), is
#     the mean of its small-signal capacitance over the biases 0..V (trapezoids over
#     the AC runs, quasi-static: the output follows), at the pin's first sensitising
#     state: k_C = C_eff(V_to) / C_eff(V_from)
#     scales capacitance, rise/fall_capacitance and the receiver capacitances of the pin
#     (and those of the timing groups it is the related pin of).
#   Grid and slew. The loads (index_2) stay; input transitions (index_1, max_transition)
#     scale by k_lib, the geometric mean of every k_e of the library, so all cells keep
#     one grid. An NLDM entry is split in two: its value at the smallest input transition
#     (the drive term) scales by the edge's k_e, and what a larger input transition adds
#     to it (the input-slew term: how long the ramp takes to reach the cell's switching
#     point) by k_lib, the input ramp's own factor:
#         v'(k_lib s, C) = k_e v(s_0, C) + k_lib (v(s, C) - v(s_0, C)).
#     Scaling whole entries by k_e instead missed more (median cell_fall -36 % at 1.20 V
#     and +17 % from 0.80 to 0.60 V, against -28 % and +1 %). Reading the source table at
#     (s' / k_e, C) was tried too and not taken: beyond the source's index_1 it has to
#     extrapolate the slew term, and gave negative delays at 0.40 V.
#   CCS vectors. Each vector keeps its shape on a time axis k_e longer (times and the
#     currents' width), currents times (V_to / V_from) / k_e so that its charge is
#     C_load V_to, index_1 times k_lib, and reference_time such that its delay (the time
#     its charge reaches half, less reference_time) follows the NLDM rule above, d_0 the
#     delay of the group's vector at the smallest input transition and the same load; the
#     time axis moves later where that reference_time would fall before zero.
# Any entry with no law here is an error naming it, so nothing is carried over unscaled.

package require uscurve::core
package require uscurve::kit
package require uscurve::spice
package require uscurve::liberty
package require uscurve::char
package provide uscurve::scale 0.1

namespace eval uscurve::scale {
    # the DC sweep of the supply (V)
    variable vmin 0.30
    variable vmax 2.00
    variable vstep 0.01
    # AC: biases per supply, frequency (Hz)
    variable ac_points 51
    # quasi-static: low enough that the open output follows the input at every supply
    # (at 0.40 V the output node's own pole is near 300 kHz)
    variable ac_freq 10
    # Nelder-Mead: evaluations per start, and starting points (V_th, n, alpha)
    variable nm_evals 1500
    variable nm_starts {{0.45 1.3 1.3} {0.6 1.5 2.0} {0.3 1.2 1.0}}
    # the law's fit uses every fit_stride-th point of the sweep
    variable fit_stride 2
    # the sweep's junction gmin and current tolerance (the leakage states' own 1e-21
    # leaves a node that every device of a state isolates singular in a sweep, and at
    # 1e-18 the AC runs' operating points fall back on gmin stepping): 1e-15 S moves the
    # smallest current the law reads (10 pA at 0.30 V) by 4e-5 of itself
    variable gmin 1e-15
    variable abstol 1e-18
    variable laws
    array set laws {}
    # the study's measured misses (report/scaling.tcl writes them, scale reads them)
    variable misses_file [file join [file dirname [info script]] scale_misses.tcl]
}

# ---------------------------------------------------------------- the law's deck

# The law's job for a cell at a corner's process and temperature (the supply is swept,
# so one deck serves every supply of that process and temperature).
proc uscurve::scale::law_job {cell corner {kind extracted}} {
    variable vmin
    variable vmax
    variable vstep
    variable ac_points
    variable ac_freq
    variable gmin
    variable abstol
    set info [uscurve::char::cell_info $cell]
    set c [uscurve::corner $corner]
    set netlist [uscurve::char::netlist $cell $kind $corner]
    set inputs [dict get $info inputs]
    set output [dict get $info output]
    set ports [dict get $info ports]
    set supplies [dict get [uscurve::kit::get] supply_pins]
    set dc ""
    set vecs {}
    set states {}
    foreach a [uscurve::char::arcs::assignments $inputs] {
        set b [join [dict values $a] ""]
        set high [uscurve::char::eval_function [dict get $info function] $a]
        # drive: the output held at the rail it would leave, through a 0 V ammeter
        set on [PortNets $ports $inputs $output $supplies $a sup sup on_$b]
        append dc "Xon_$b $on $cell\n"
        append dc [expr {$high ? "Von_$b on_$b 0 0\n" : "Von_$b sup on_$b 0\n"}]
        lappend vecs i(von_$b)
        lappend states $a
    }
    set ac ""
    foreach p $inputs {
        set side [FirstSide $info $p]
        set a [dict merge $side [list $p 0]]
        set nets [PortNets $ports $inputs $output $supplies $a sac sac ao_[string tolower $p] [list $p ai_[string tolower $p]]]
        append ac "Xac_[string tolower $p] $nets $cell\nVac_[string tolower $p] ai_[string tolower $p] 0 dc 0 ac 1\n"
    }
    # leakage: one instance, its output open, its inputs from sources of their own, its
    # power pins through an ammeter; one operating point per supply and state
    set over {}
    foreach p $inputs { dict set over $p li_[string tolower $p] }
    append dc "Xlk [PortNets $ports $inputs $output $supplies {} sup pl lo $over] $cell\nVlk sup pl 0\n"
    foreach p $inputs { append dc "Vli_[string tolower $p] li_[string tolower $p] 0 dc 0\n" }
    set leak "option gmin=$uscurve::char::leak_gmin\n"
    foreach s [ac_supplies $corner] {
        append leak "alter @vsup\[dc\] = $s\n"
        foreach a $states {
            set b [join [dict values $a] ""]
            dict for {p v} $a { append leak "alter @vli_[string tolower $p]\[dc\] = [expr {$v ? $s : 0}]\n" }
            append leak "op\nlet l_$b = i(vlk)\necho \"@@ leak $s $b \$&l_$b\"\ndestroy \$curplot\n"
        }
    }
    append leak "option gmin=$gmin\n"
    set runs ""
    foreach s [ac_supplies $corner] {
        append runs "* supply $s\nalter @vsac\[dc\] = $s\n"
        for {set j 0} {$j < $ac_points} {incr j} {
            set x [expr {double($j) / ($ac_points - 1)}]
            foreach p $inputs { append runs "alter @vac_[string tolower $p]\[dc\] = [format %.6g [expr {$x * $s}]]\n" }
            append runs "ac lin 1 $ac_freq $ac_freq\n"
            foreach p $inputs {
                set n [string tolower $p]
                append runs "let c_$n = -imag(i(vac_$n)) / (2 * pi * $ac_freq)\n"
                append runs "echo \"@@ cap $s [format %.4f $x] $p \$&c_$n\"\n"
            }
            append runs "destroy \$curplot\n"
        }
    }
    set deck [uscurve::spice::template scale_law [dict create CELL $cell PROCESS [dict get $c process] \
        TEMPERATURE [dict get $c temperature] NETLIST_KIND $kind \
        MODELS [uscurve::spice::models_lines $corner -netlist $netlist -cells [list $cell]] NETLIST $netlist \
        GMIN $gmin ABSTOL $abstol VMIN $vmin VMAX $vmax VSTEP $vstep DC_INSTANCES $dc DC_VECTORS [join $vecs] \
        AC_INSTANCES $ac LEAK_RUNS $leak AC_RUNS $runs AC_FREQ $ac_freq AC_POINTS $ac_points]]
    set tag "scalelaw_${cell}_[dict get $c process]_[dict get $c temperature]C_[uscurve::char::kind_tag $kind]"
    return [uscurve::spice::job [regsub -all {[^A-Za-z0-9_.+-]} $tag _] $deck]
}

# The supplies of the AC runs: every kit corner's at this process and temperature.
proc uscurve::scale::ac_supplies {corner} {
    set c [uscurve::corner $corner]
    set vs {}
    dict for {n d} [uscurve::kit::corners] {
        if {[dict get $d process] eq [dict get $c process] && [dict get $d temperature] == [dict get $c temperature]} {
            lappend vs [format %.2f [dict get $d voltage]]
        }
    }
    return [lsort -real -unique $vs]
}

# A cell instance's nets in port order: inputs at their state's rail (`hi` or 0), power
# pins on `pwr`, ground pins on 0, the output on `out`; `over` maps pins to other nets.
proc uscurve::scale::PortNets {ports inputs output supplies assign hi pwr out {over {}}} {
    set nets {}
    foreach port $ports {
        if {[dict exists $over $port]} {
            lappend nets [dict get $over $port]
        } elseif {$port in $inputs} {
            lappend nets [expr {[dict get $assign $port] ? $hi : 0}]
        } elseif {$port eq $output} {
            lappend nets $out
        } elseif {[dict exists $supplies $port]} {
            lappend nets [expr {[dict get $supplies $port rail] eq "power" ? $pwr : 0}]
        } else {
            uscurve::fail "scale law: port $port is neither a pin nor a supply of the kit"
        }
    }
    return $nets
}

proc uscurve::scale::FirstSide {info pin} {
    foreach arc [dict get $info arcs] {
        if {[dict get $arc pin] eq $pin} { return [dict get $arc side] }
    }
    uscurve::fail "[dict get $info cell]: pin $pin has no arc"
}

# ---------------------------------------------------------------- the law's parameters

# The law of a cell at a corner's process and temperature: dict
#   phi_t, supplies (the sweep), on {BITS {currents}} (I_on per supply of the sweep),
#   leak {BITS {SUPPLY current}}, cap {PIN {SUPPLY C_eff}}, deck (path).
# uscurve::scale::ekv_fits LAW: the alpha-power law fitted to each state's I_on (report).
proc uscurve::scale::law {cell corner {kind extracted}} {
    variable laws
    set c [uscurve::corner $corner]
    set key "$cell|[dict get $c process]|[dict get $c temperature]|$kind"
    if {[info exists laws($key)]} { return $laws($key) }
    set res [uscurve::spice::run_jobs [list [law_job $cell $corner $kind]] -label scale]
    set laws($key) [law_of $cell $corner [lindex $res 0]]
    return $laws($key)
}

# Several cells' laws in one pool (the decks run in parallel).
proc uscurve::scale::laws {cells corner {kind extracted}} {
    variable laws
    set c [uscurve::corner $corner]
    set todo {}
    foreach cell $cells {
        if {![info exists laws($cell|[dict get $c process]|[dict get $c temperature]|$kind)]} { lappend todo $cell }
    }
    if {[llength $todo]} {
        set res [uscurve::spice::run_jobs [lmap cell $todo { law_job $cell $corner $kind }] -label scale]
        foreach cell $todo r $res {
            set laws($cell|[dict get $c process]|[dict get $c temperature]|$kind) [law_of $cell $corner $r]
        }
    }
    return [lmap cell $cells { law $cell $corner $kind }]
}

proc uscurve::scale::law_of {cell corner res} {
    set deck [dict get $res deck]
    set c [uscurve::corner $corner]
    set info [uscurve::char::cell_info $cell]
    set phi [expr {1.380649e-23 * ([dict get $c temperature] + 273.15) / 1.602176634e-19}]
    # the DC sweep
    set f [file join [dict get $res dir] dc.txt]
    if {![file readable $f]} { uscurve::fail "deck $deck: no dc.txt written" }
    set lines [split [string trim [uscurve::read_file $f]] \n]
    set names [lindex $lines 0]
    set cols {}
    foreach line [lrange $lines 1 end] {
        set k 0
        foreach x $line {
            if {![string is double -strict $x]} { uscurve::fail "deck $deck: dc.txt holds '$x'" }
            dict lappend cols [lindex $names $k] $x
            incr k
        }
    }
    set vs [dict get $cols [lindex $names 0]]
    set law [dict create cell $cell phi_t $phi deck $deck supplies $vs]
    foreach a [uscurve::char::arcs::assignments [dict get $info inputs]] {
        set b [join [dict values $a] ""]
        set vec i(von_$b)
        set key [lsearch -inline -nocase [dict keys $cols] $vec]
        if {$key eq ""} { uscurve::fail "deck $deck: dc.txt has no column $vec" }
        set is [dict get $cols $key]
        foreach i $is v $vs {
            if {$i <= 0} { uscurve::fail "deck $deck: state $b drive current $i A at $v V (not positive)" }
        }
        dict set law on $b $is
    }
    # the leakage operating points: BITS -> {SUPPLY current ...}
    foreach r [dict get $res records] {
        if {[lindex $r 0] ne "leak"} continue
        lassign $r - s b i
        if {[llength $r] != 4 || ![string is double -strict $i] || $i <= 0} { uscurve::fail "deck $deck: leakage of state $b at $s V: '[lrange $r 3 end]'" }
        dict set law leak $b $s $i
    }
    foreach a [uscurve::char::arcs::assignments [dict get $info inputs]] {
        set b [join [dict values $a] ""]
        if {![dict exists $law leak $b]} { uscurve::fail "deck $deck: no leakage of state $b" }
    }
    # the AC runs: C(v) per pin and supply -> C_eff = mean over 0..V
    set caps {}
    foreach r [dict get $res records] {
        if {[lindex $r 0] ne "cap"} continue
        lassign $r - s x pin cv
        if {[llength $r] != 5 || ![string is double -strict $cv] || $cv <= 0} { uscurve::fail "deck $deck: capacitance of $pin at $s V, bias $x: '$cv'" }
        dict lappend caps $pin $s [list $x $cv]
    }
    foreach pin [dict get $info inputs] {
        if {![dict exists $caps $pin]} { uscurve::fail "deck $deck: no capacitance of pin $pin" }
        set bysup {}
        foreach {s pt} [dict get $caps $pin] { dict lappend bysup $s $pt }
        dict for {s pts} $bysup {
            set pts [lsort -real -index 0 $pts]
            set area 0.0
            for {set k 1} {$k < [llength $pts]} {incr k} {
                lassign [lindex $pts $k-1] x0 c0
                lassign [lindex $pts $k] x1 c1
                set area [expr {$area + ($x1 - $x0) * ($c0 + $c1) / 2}]
            }
            dict set law cap $pin $s $area
        }
    }
    return $law
}

# ---------------------------------------------------------------- fits

proc uscurve::scale::ekv {p v phi} {
    lassign $p is vth n alpha
    set u [expr {($v - $vth) / (2.0 * $n * $phi)}]
    set l [expr {$u > 30 ? $u : log1p(exp($u))}]
    return [expr {$is * pow($l, $alpha)}]
}

proc tcl::mathfunc::log1p {x} { return [expr {$x < 1e-8 ? $x : log(1.0 + $x)}] }

# Least squares on ln I of the EKV law: {is vth n alpha rms} (rms of ln I).
proc uscurve::scale::FitEkv {vs is phi} {
    variable nm_evals
    variable nm_starts
    set lis [lmap i $is { expr {log($i)} }]
    # for a guess (vth n alpha), ln I_S follows in closed form: the mean residual
    set cost {{vs lis phi x} {
        lassign $x vth ln la
        set n [expr {exp($ln)}]; set alpha [expr {exp($la)}]
        set r {}
        foreach v $vs li $lis {
            set u [expr {($v - $vth) / (2.0 * $n * $phi)}]
            set l [expr {$u > 30 ? $u : log1p(exp($u))}]
            if {$l <= 0} { return [list 1e300 0] }
            lappend r [expr {$li - $alpha * log($l)}]
        }
        set m [expr {[tcl::mathop::+ {*}$r] / [llength $r]}]
        set s 0.0
        foreach x $r { set s [expr {$s + ($x - $m) ** 2}] }
        return [list $s $m]
    }}
    set best {}
    foreach st $nm_starts {
        lassign $st vth n alpha
        set x [NelderMead [list apply $cost $vs $lis $phi] [list $vth [expr {log($n)}] [expr {log($alpha)}]] {0.05 0.1 0.1} $nm_evals]
        set c [apply $cost $vs $lis $phi $x]
        if {![llength $best] || [lindex $c 0] < [lindex $best 0]} { set best [list {*}$c $x] }
    }
    lassign $best s m x
    lassign $x vth ln la
    return [dict create is [expr {exp($m)}] vth $vth n [expr {exp($ln)}] alpha [expr {exp($la)}] \
        rms [expr {sqrt($s / [llength $vs])}]]
}

# Nelder-Mead minimisation of {*}f x (its first result), from x0 with initial steps;
# at most `evals` evaluations. Returns the best point.
proc uscurve::scale::NelderMead {f x0 steps evals} {
    set n [llength $x0]
    set simplex [list $x0]
    for {set k 0} {$k < $n} {incr k} {
        lappend simplex [lreplace $x0 $k $k [expr {[lindex $x0 $k] + [lindex $steps $k]}]]
    }
    set fs [lmap x $simplex { lindex [{*}$f $x] 0 }]
    set used [llength $fs]
    while {$used < $evals} {
        set order [lsort -real -indices $fs]
        set simplex [lmap i $order { lindex $simplex $i }]
        set fs [lmap i $order { lindex $fs $i }]
        if {[lindex $fs end] - [lindex $fs 0] < 1e-12 * (1.0 + abs([lindex $fs 0]))} break
        set c {}
        for {set k 0} {$k < $n} {incr k} {
            set s 0.0
            foreach x [lrange $simplex 0 end-1] { set s [expr {$s + [lindex $x $k]}] }
            lappend c [expr {$s / $n}]
        }
        set worst [lindex $simplex end]
        set xr [lmap ci $c wi $worst { expr {$ci + ($ci - $wi)} }]
        set fr [lindex [{*}$f $xr] 0]; incr used
        if {$fr < [lindex $fs 0]} {
            set xe [lmap ci $c wi $worst { expr {$ci + 2.0 * ($ci - $wi)} }]
            set fe [lindex [{*}$f $xe] 0]; incr used
            if {$fe < $fr} { lset simplex end $xe; lset fs end $fe } else { lset simplex end $xr; lset fs end $fr }
        } elseif {$fr < [lindex $fs end-1]} {
            lset simplex end $xr; lset fs end $fr
        } else {
            set xc [lmap ci $c wi $worst { expr {$ci + 0.5 * ($wi - $ci)} }]
            set fc [lindex [{*}$f $xc] 0]; incr used
            if {$fc < [lindex $fs end]} {
                lset simplex end $xc; lset fs end $fc
            } else {
                set best [lindex $simplex 0]
                for {set k 1} {$k <= $n} {incr k} {
                    set x [lmap bi $best xi [lindex $simplex $k] { expr {$bi + 0.5 * ($xi - $bi)} }]
                    lset simplex $k $x
                    lset fs $k [lindex [{*}$f $x] 0]; incr used
                }
            }
        }
    }
    return [lindex $simplex [lindex [lsort -real -indices $fs] 0]]
}

# ---------------------------------------------------------------- factors

# A swept current at v: log-linear between the two nearest points of the sweep.
proc uscurve::scale::swept {law what bits v} {
    set vs [dict get $law supplies]
    set is [dict get $law $what $bits]
    if {$v < [lindex $vs 0] - 1e-9 || $v > [lindex $vs end] + 1e-9} {
        uscurve::fail "scale: supply $v V is outside the law's sweep [lindex $vs 0]..[lindex $vs end] V ([dict get $law deck])" {SCALE 8}
    }
    for {set k 1} {$k < [llength $vs] - 1 && [lindex $vs $k] < $v} {incr k} {}
    set v0 [lindex $vs $k-1]; set v1 [lindex $vs $k]
    set l0 [expr {log([lindex $is $k-1])}]; set l1 [expr {log([lindex $is $k])}]
    return [expr {exp($l0 + ($l1 - $l0) * ($v - $v0) / ($v1 - $v0))}]
}

# The time factor of a state between two supplies: (V/I_on) at vt over the same at vf.
proc uscurve::scale::k_time {law bits vf vt} {
    return [expr {($vt / [swept $law on $bits $vt]) / ($vf / [swept $law on $bits $vf])}]
}

# A state's leakage current at v: its operating point there, or log-linear between the
# two nearest supplies.
proc uscurve::scale::leak_at {law bits v} {
    set pts [lsort -real -index 0 [lmap {s i} [dict get $law leak $bits] { list $s $i }]]
    foreach p $pts { if {abs([lindex $p 0] - $v) < 1e-9} { return [lindex $p 1] } }
    if {$v < [lindex $pts 0 0] || $v > [lindex $pts end 0]} {
        uscurve::fail "scale: supply $v V is outside the law's leakage supplies [lindex $pts 0 0]..[lindex $pts end 0] V ([dict get $law deck])" {SCALE 8}
    }
    for {set k 1} {$k < [llength $pts] - 1 && [lindex $pts $k 0] < $v} {incr k} {}
    lassign [lindex $pts $k-1] s0 i0
    lassign [lindex $pts $k] s1 i1
    return [expr {exp(log($i0) + (log($i1) - log($i0)) * ($v - $s0) / ($s1 - $s0))}]
}

# The leakage power factor of a state: V I_leak(V) at vt over the same at vf.
proc uscurve::scale::k_leak {law bits vf vt} {
    return [expr {$vt * [leak_at $law $bits $vt] / ($vf * [leak_at $law $bits $vf])}]
}

# The alpha-power law (EKV interpolation) fitted to each state's swept I_on, every
# fit_stride-th point: dict BITS -> {is vth n alpha rms worst} (rms and worst of ln I).
proc uscurve::scale::ekv_fits {law} {
    variable fit_stride
    set out {}
    set vs [dict get $law supplies]
    dict for {b is} [dict get $law on] {
        set fv {}; set fi {}
        for {set k 0} {$k < [llength $vs]} {incr k $fit_stride} { lappend fv [lindex $vs $k]; lappend fi [lindex $is $k] }
        set p [FitEkv $fv $fi [dict get $law phi_t]]
        set worst 0.0
        foreach v $vs i $is {
            set e [expr {log([ekv [list [dict get $p is] [dict get $p vth] [dict get $p n] [dict get $p alpha]] $v [dict get $law phi_t]] / $i)}]
            if {abs($e) > abs($worst)} { set worst $e }
        }
        dict set p worst $worst
        dict set out $b $p
    }
    return $out
}

# C_eff at a supply: the AC runs' value there, or linear between the two nearest supplies.
proc uscurve::scale::c_eff {law pin v} {
    set pts [lsort -real -index 0 [lmap {s c} [dict get $law cap $pin] { list $s $c }]]
    foreach p $pts { if {abs([lindex $p 0] - $v) < 1e-9} { return [lindex $p 1] } }
    if {$v < [lindex $pts 0 0] || $v > [lindex $pts end 0]} {
        uscurve::fail "scale: supply $v V is outside the law's capacitance supplies [lindex $pts 0 0]..[lindex $pts end 0] V ([dict get $law deck])"
    }
    for {set k 1} {$k < [llength $pts]} {incr k} {
        lassign [lindex $pts $k-1] s0 c0
        lassign [lindex $pts $k] s1 c1
        if {$v <= $s1} { return [expr {$c0 + ($c1 - $c0) * ($v - $s0) / ($s1 - $s0)}] }
    }
}

proc uscurve::scale::k_cap {law pin vf vt} { return [expr {[c_eff $law $pin $vt] / [c_eff $law $pin $vf]}] }

# The states a timing group's output edge ends in: the related pin's arcs (that `when`,
# or every state of that sense for a default group), each with the pin at the value that
# gives the edge. Bits in the cell's input order.
proc uscurve::scale::end_states {info pin when sense edge} {
    set want [expr {$edge eq "rise" ? 1 : 0}]
    set out {}
    foreach arc [dict get $info arcs] {
        if {[dict get $arc pin] ne $pin} continue
        if {$when ne "" && [dict get $arc when] ne $when} continue
        if {$when eq "" && $sense ne "" && [dict get $arc sense] ne $sense} continue
        foreach v {0 1} {
            set a [dict merge [dict get $arc side] [list $pin $v]]
            if {[uscurve::char::eval_function [dict get $info function] $a] == $want} {
                set full {}
                foreach p [dict get $info inputs] { dict set full $p [dict get $a $p] }
                lappend out [join [dict values $full] ""]
            }
        }
    }
    if {![llength $out]} {
        uscurve::fail "scale: [dict get $info cell] has no state for pin $pin[expr {$when ne "" ? " when \"$when\"" : ""}] $sense $edge"
    }
    return [lsort -unique $out]
}

# Geometric mean of k_time over states.
proc uscurve::scale::k_edge {law states vf vt} {
    set s 0.0
    foreach b $states { set s [expr {$s + log([k_time $law $b $vf $vt])}] }
    return [expr {exp($s / [llength $states])}]
}

# ---------------------------------------------------------------- the library

# The corner a library is at: its default_operating_conditions, a corner of the kit.
proc uscurve::scale::lib_corner {lib file} {
    set oc [uscurve::liberty::find $lib default_operating_conditions]
    set name [expr {$oc eq "" ? "" : [uscurve::liberty::unquote [lindex $oc 2]]}]
    if {$name eq "" || ![dict exists [uscurve::kit::corners] $name]} {
        uscurve::fail "$file: its default_operating_conditions '$name' is not a corner of kit [dict get [uscurve::kit::get] name]" {SCALE 1}
    }
    return $name
}

uscurve::define_cmd_args "uscurve::scale::tree" {lib from to [-law_supplies {vfrom vto}] [-file name]}

proc uscurve::scale::tree {lib from to args} {
    uscurve::parse_key_args uscurve::scale::tree args keys {-law_supplies -file}
    set file [expr {[info exists keys(-file)] ? $keys(-file) : "<library>"}]
    set cf [uscurve::corner $from]
    set ct [uscurve::corner $to]
    foreach k {process temperature} {
        if {[dict get $cf $k] ne [dict get $ct $k]} {
            uscurve::fail "scale: $from and $to differ in $k ([dict get $cf $k], [dict get $ct $k]): scale changes the supply only" {SCALE 2}
        }
    }
    set vf [dict get $cf voltage]
    set vt [dict get $ct voltage]
    # the factors' supplies (a planted fault swaps them; the header is always `to`'s)
    lassign [expr {[info exists keys(-law_supplies)] ? $keys(-law_supplies) : [list $vf $vt]}] lf lt
    set cells [lmap c [uscurve::liberty::cells $lib] { uscurve::liberty::name $c }]
    set lawd {}
    foreach cell $cells l [laws $cells $from] { dict set lawd $cell $l }
    # per cell: time factors of each timing group and edge; k_lib over all of them
    set logs {}
    set kt {}
    foreach c [uscurve::liberty::cells $lib] {
        set cell [uscurve::liberty::name $c]
        set info [uscurve::char::cell_info $cell]
        foreach pin [uscurve::liberty::children $c pin] {
            set k 0
            foreach t [uscurve::liberty::children $pin timing] {
                set rp [uscurve::liberty::value $t related_pin]
                set w [expr {[uscurve::liberty::find $t when] ne "" ? [uscurve::liberty::value $t when] : ""}]
                set sense [expr {[uscurve::liberty::find $t timing_sense] ne "" ? [uscurve::liberty::value $t timing_sense] : ""}]
                foreach e {rise fall} {
                    set f [k_edge [dict get $lawd $cell] [end_states $info $rp $w $sense $e] $lf $lt]
                    dict set kt $cell [uscurve::liberty::name $pin] $k $e $f
                    lappend logs [expr {log($f)}]
                }
                incr k
            }
        }
    }
    if {![llength $logs]} { uscurve::fail "$file: no timing group to scale" {SCALE 3} }
    set klib [expr {exp([tcl::mathop::+ {*}$logs] / [llength $logs])}]
    set ctx [dict create vf $lf vt $lt klib $klib kt $kt laws $lawd file $file]
    # header
    set libname "uscurve_[uscurve::spec library]__$to"
    set ch {}
    foreach n [uscurve::liberty::children $lib] {
        lappend ch [Header $n $from $to $vf $vt $ctx]
    }
    return [list group library [list [uscurve::liberty::quote $libname]] $ch]
}

proc uscurve::scale::Header {n from to vf vt ctx} {
    set kind [uscurve::liberty::kind $n]
    set type [uscurve::liberty::type $n]
    switch -- $kind/$type {
        attr/default_operating_conditions { return [list attr $type [uscurve::liberty::quote $to]] }
        attr/nom_voltage { return [list attr $type [uscurve::fmt $vt]] }
        group/operating_conditions {
            set ch [lmap x [lindex $n 3] {
                expr {[uscurve::liberty::kind $x] eq "attr" && [uscurve::liberty::type $x] eq "voltage" ? [list attr voltage [uscurve::fmt $vt]] : $x}
            }]
            return [list group operating_conditions [list [uscurve::liberty::quote $to]] $ch]
        }
        complex/voltage_map {
            lassign [lindex $n 2] rail v
            if {abs($v - $vf) < 1e-9} { return [list complex voltage_map [list $rail [uscurve::fmt $vt]]] }
            return $n
        }
        group/cell { return [Cell $n $ctx] }
        group/scaled_cell {
            uscurve::fail "[dict get $ctx file]: a multi-corner library (scaled_cell [uscurve::liberty::name $n]); scale one corner of it (bin/uscurve merge's corner)" {SCALE 4}
        }
    }
    return $n
}

proc uscurve::scale::Cell {c ctx} {
    set cell [uscurve::liberty::name $c]
    set law [dict get $ctx laws $cell]
    set info [uscurve::char::cell_info $cell]
    set vf [dict get $ctx vf]; set vt [dict get $ctx vt]
    set ch {}
    set leaks {}
    foreach n [lindex $c 3] {
        set kind [uscurve::liberty::kind $n]
        set type [uscurve::liberty::type $n]
        if {$kind eq "group" && $type eq "leakage_power"} {
            set w [uscurve::liberty::value $n when]
            set bits [StateBits $info $w $cell]
            set v [expr {[uscurve::liberty::value $n value] * [k_leak $law $bits $vf $vt]}]
            lappend leaks $v
            lappend ch [uscurve::liberty::set_attr $n value [uscurve::char::lib::Gnum $v 6]]
        } elseif {$kind eq "attr" && $type eq "cell_leakage_power"} {
            lappend ch CELL_LEAKAGE
        } elseif {$kind eq "group" && $type eq "pin"} {
            lappend ch [Pin $n $cell $law $ctx]
        } else {
            lappend ch $n
        }
    }
    set k [lsearch -exact $ch CELL_LEAKAGE]
    if {$k >= 0} {
        if {![llength $leaks]} { uscurve::fail "[dict get $ctx file]: $cell has cell_leakage_power but no leakage_power states" {SCALE 5} }
        lset ch $k [list attr cell_leakage_power [uscurve::char::lib::Gnum [expr {[tcl::mathop::+ {*}$leaks] / [llength $leaks]}] 6]]
    }
    return [lreplace $c 3 3 $ch]
}

proc uscurve::scale::StateBits {info when cell} {
    set a {}
    foreach t [split [string map {" " ""} $when] &] {
        dict set a [string trimleft $t !] [expr {![string match !* $t]}]
    }
    set bits ""
    foreach p [dict get $info inputs] {
        if {![dict exists $a $p]} { uscurve::fail "scale: $cell leakage when \"$when\" does not give pin $p" {SCALE 6} }
        append bits [dict get $a $p]
    }
    return $bits
}

proc uscurve::scale::Pin {pin cell law ctx} {
    set name [uscurve::liberty::name $pin]
    set vf [dict get $ctx vf]; set vt [dict get $ctx vt]
    set klib [dict get $ctx klib]
    set isin [expr {[uscurve::liberty::value $pin direction] eq "input"}]
    set kc [expr {$isin ? [k_cap $law $name $vf $vt] : 1.0}]
    set ch {}
    set k 0
    foreach n [lindex $pin 3] {
        set kind [uscurve::liberty::kind $n]
        set type [uscurve::liberty::type $n]
        switch -- $kind/$type {
            attr/capacitance - attr/rise_capacitance - attr/fall_capacitance {
                if {!$isin} { uscurve::fail "[dict get $ctx file]: $cell/$name: $type on an output pin has no law" {SCALE 7} }
                lappend ch [list attr $type [uscurve::fmt [expr {[lindex $n 2] * $kc}]]]
            }
            attr/max_transition { lappend ch [list attr $type [uscurve::fmt [expr {[lindex $n 2] * $klib}]]] }
            group/receiver_capacitance { lappend ch [Tables $n $klib $kc $ctx $cell/$name] }
            group/timing {
                set rp [uscurve::liberty::value $n related_pin]
                set kr [dict get $ctx kt $cell $name $k rise]
                set kf [dict get $ctx kt $cell $name $k fall]
                lappend ch [Timing $n $klib $kr $kf [k_cap $law $rp $vf $vt] $ctx "$cell/$name/$rp"]
                incr k
            }
            group/internal_power - group/power {
                uscurve::fail "[dict get $ctx file]: $cell/$name: no law for $type" {SCALE 7}
            }
            default { lappend ch $n }
        }
    }
    return [lreplace $pin 3 3 $ch]
}

# Tables of a receiver_capacitance group: index_1 x klib, values x kc.
proc uscurve::scale::Tables {g klib kc ctx where} {
    set ch {}
    foreach t [lindex $g 3] {
        if {[uscurve::liberty::kind $t] ne "group" || ![string match receiver_capacitance* [uscurve::liberty::type $t]]} {
            uscurve::fail "[dict get $ctx file]: $where: no law for [uscurve::liberty::type $t] in [uscurve::liberty::type $g]" {SCALE 7}
        }
        lappend ch [Table $t $klib $kc]
    }
    return [lreplace $g 3 3 $ch]
}

proc uscurve::scale::Nums {tok} {
    return [lmap x [split [string map {\" "" , " "} $tok] " "] { if {$x eq ""} continue; set x }]
}

# A table: index_1 x k1, values x kv (index_2 kept).
proc uscurve::scale::Table {t k1 kv} {
    set ch {}
    foreach n [lindex $t 3] {
        switch -- [uscurve::liberty::type $n] {
            index_1 { lappend ch [list complex index_1 [list [uscurve::char::lib::Row [lmap x [Nums [lindex $n 2 0]] { expr {$x * $k1} }]]]] }
            values { lappend ch [list complex values [lmap r [lindex $n 2] { uscurve::char::lib::Row [lmap x [Nums $r] { expr {$x * $kv} }] }]] }
            default { lappend ch $n }
        }
    }
    return [lreplace $t 3 3 $ch]
}

# An NLDM table split into its drive term and its input-slew term: the row at the smallest
# input transition scales by the edge's ke, what each row adds to it by klib (the input
# ramp's own factor); index_1 x klib.
proc uscurve::scale::Split {t klib ke} {
    set ch {}
    foreach n [lindex $t 3] {
        switch -- [uscurve::liberty::type $n] {
            index_1 { lappend ch [list complex index_1 [list [uscurve::char::lib::Row [lmap x [Nums [lindex $n 2 0]] { expr {$x * $klib} }]]]] }
            values {
                set rows [lmap r [lindex $n 2] { Nums $r }]
                set r0 [lindex $rows 0]
                lappend ch [list complex values [lmap r $rows {
                    uscurve::char::lib::Row [lmap x $r x0 $r0 { expr {$ke * $x0 + $klib * ($x - $x0)} }]
                }]]
            }
            default { lappend ch $n }
        }
    }
    return [lreplace $t 3 3 $ch]
}

proc uscurve::scale::Timing {t klib kr kf kc ctx where} {
    set ratio [expr {[dict get $ctx vt] / [dict get $ctx vf]}]
    set ch {}
    foreach n [lindex $t 3] {
        set kind [uscurve::liberty::kind $n]
        set type [uscurve::liberty::type $n]
        if {$kind ne "group"} { lappend ch $n; continue }
        switch -glob -- $type {
            cell_rise - rise_transition { lappend ch [Split $n $klib $kr] }
            cell_fall - fall_transition { lappend ch [Split $n $klib $kf] }
            receiver_capacitance?_* { lappend ch [Table $n $klib $kc] }
            output_current_rise { lappend ch [Vectors $n $klib $kr $ratio $where] }
            output_current_fall { lappend ch [Vectors $n $klib $kf $ratio $where] }
            default { uscurve::fail "[dict get $ctx file]: $where: no law for $type" {SCALE 7} }
        }
    }
    return [lreplace $t 3 3 $ch]
}

# A vector's delay: when its cumulative charge reaches half its total, less its
# reference_time; {index_1 index_2 delay t50}, or {} when the charge never reaches half.
proc uscurve::scale::vector_delay {v} {
    set d [uscurve::liberty::table $v]
    set ts [dict get $d index_3]
    set is [lindex [dict get $d values] 0]
    set acc {0.0}
    set q 0.0
    for {set k 1} {$k < [llength $ts]} {incr k} {
        set q [expr {$q + ([lindex $ts $k] - [lindex $ts $k-1]) * ([lindex $is $k] + [lindex $is $k-1]) / 2}]
        lappend acc $q
    }
    set half [expr {$q / 2.0}]
    for {set k 1} {$k < [llength $acc]} {incr k} {
        set a [lindex $acc $k-1]; set b [lindex $acc $k]
        if {($a - $half) * ($b - $half) <= 0 && $a != $b} {
            set t [expr {[lindex $ts $k-1] + ($half - $a) / ($b - $a) * ([lindex $ts $k] - [lindex $ts $k-1])}]
            return [list [lindex [dict get $d index_1] 0] [lindex [dict get $d index_2] 0] \
                        [expr {$t - [uscurve::liberty::value $v reference_time]}] $t]
        }
    }
    return {}
}

# CCS vectors (the rule in the header): times x ke, currents x ratio / ke, index_1 x klib,
# reference_time from the split delay.
proc uscurve::scale::Vectors {g klib ke ratio where} {
    set vs [lindex $g 3]
    # d_0 per load: the delay of the vector at the smallest input transition
    set d0 {}
    set info {}
    foreach v $vs {
        set d [vector_delay $v]
        if {![llength $d]} { uscurve::fail "scale: $where [uscurve::liberty::type $g]: a vector whose charge never reaches half" {SCALE 9} }
        lappend info $d
        lassign $d s c del
        if {![dict exists $d0 $c] || $s < [lindex [dict get $d0 $c] 0]} { dict set d0 $c [list $s $del] }
    }
    set vecs {}
    foreach v $vs d $info {
        lassign $d s c del t50
        set dto [expr {$ke * [lindex [dict get $d0 $c] 1] + $klib * ($del - [lindex [dict get $d0 $c] 1])}]
        set ref [expr {$ke * $t50 - $dto}]
        set shift [expr {$ref < 0 ? -$ref : 0.0}]
        set ch {}
        foreach n [lindex $v 3] {
            switch -- [uscurve::liberty::type $n] {
                reference_time { lappend ch [list attr reference_time [uscurve::char::lib::Gnum [expr {$ref + $shift}] 7]] }
                index_1 { lappend ch [list complex index_1 [list [uscurve::char::lib::RowG [lmap x [Nums [lindex $n 2 0]] { expr {$x * $klib} }] 10]]] }
                index_3 {
                    set ts [lmap x [Nums [lindex $n 2 0]] { expr {$x * $ke + $shift} }]
                    lappend ch [list complex index_3 [list [uscurve::char::lib::RowG $ts [uscurve::char::lib::time_digits $ts]]]]
                }
                values { lappend ch [list complex values [list [uscurve::char::lib::RowG [lmap x [Nums [lindex $n 2 0]] { expr {$x * $ratio / $ke} }]]]] }
                default { lappend ch $n }
            }
        }
        lappend vecs [lreplace $v 3 3 $ch]
    }
    return [lreplace $g 3 3 $vecs]
}

# ---------------------------------------------------------------- the command

uscurve::define_cmd_args "uscurve::scale::scale" {-from file -to corner -o out}

# The keys of a scale command line (-from -to -o, each required) as a dict; errors name CMD.
proc uscurve::scale::Args {cmd arglist} {
    uscurve::parse_key_args $cmd arglist keys {-from -to -o}
    uscurve::check_argc_eq0 $cmd $arglist
    foreach k {-from -to -o} {
        if {![info exists keys($k)]} { uscurve::args_error $cmd "$k is required" 2 }
    }
    return [array get keys]
}

proc uscurve::scale::scale {args} {
    array set keys [Args uscurve::scale::scale $args]
    set to $keys(-to)
    uscurve::corner $to
    set lib [uscurve::liberty::parse_file $keys(-from)]
    set from [lib_corner $lib $keys(-from)]
    set out [tree $lib $from $to -file $keys(-from)]
    foreach line [warnings $from $to] { uscurve::puts_stderr "uscurve scale: warning: $line" }
    uscurve::liberty::write_file $out $keys(-o)
    return $keys(-o)
}

# The study's measured misses for this pair of supplies (scale_misses.tcl, written by
# report/scaling.tcl): one line per arc class beyond the direct-run bound.
proc uscurve::scale::warnings {from to} {
    variable misses_file
    if {![file readable $misses_file]} { return {} }
    set misses [source $misses_file]
    set key "$from $to"
    if {![dict exists $misses $key]} {
        # a pair the study did not make: the misses of a studied pair into the same corner
        set out {}
        dict for {pair m} $misses {
            lassign $pair f t
            if {$t eq $to && [llength $m]} {
                lappend out "the law was measured beyond the direct-run bound into $to from $f (not from $from): [join [lmap x $m {dict get $x text}] {; }] (reports/scaling.md)"
                break
            }
        }
        return $out
    }
    return [lmap x [dict get $misses $key] { expr {"$from -> $to: [dict get $x text] (reports/scaling.md)"} }]
}

namespace eval uscurve::cli {}

uscurve::define_cmd_args "uscurve::cli::scale" {-from file -to corner -o out}
proc uscurve::cli::scale {args} {
    array set keys [uscurve::scale::Args uscurve::cli::scale $args]
    puts [uscurve::scale::scale -from $keys(-from) -to $keys(-to) -o $keys(-o)]
    return 0
}
