# uscurve::libmerge -- Liberty libraries as wholes: merge (cells of several libraries at
# one corner; one cell set at several supply corners, as operating_conditions and
# scaled_cell groups), subset, and one corner taken back out of a multi-corner library.
#
#   corner lib name        the library as it stands at operating condition NAME: at the
#                          default corner its cells; at another, each cell's scaled_cell
#                          for NAME in the cell's place (an error naming the cell when one
#                          is missing), default_operating_conditions and nom_process /
#                          nom_temperature / nom_voltage from that operating_conditions
#                          group, and every voltage_map rail that sits at the library's
#                          nom_voltage moved to the corner's voltage (the rule merge keeps)

package require uscurve::core
package require uscurve::liberty
package provide uscurve::libmerge 0.1

namespace eval uscurve::libmerge {
    namespace path ::uscurve::liberty
}

# the operating_conditions names of a library, the default first
proc uscurve::libmerge::op_conds {lib} {
    set def [expr {[catch {value $lib default_operating_conditions} d] ? "" : $d}]
    set names [lmap g [children $lib operating_conditions] {name $g}]
    if {$def ne "" && $def in $names} {
        set names [linsert [lsearch -all -inline -not -exact $names $def] 0 $def]
    }
    return $names
}

proc uscurve::libmerge::corner {lib nm} {
    set names [op_conds $lib]
    if {$nm ni $names} {
        uscurve::fail "library [name $lib] has no operating_conditions '$nm' (it has: [join $names {, }])"
    }
    set def [lindex $names 0]
    # scaled cells by cell and corner
    set scaled [dict create]
    foreach g [children $lib scaled_cell] {
        dict set scaled [unquote [lindex $g 2 0]] [unquote [lindex $g 2 1]] $g
    }
    if {$nm eq $def} {
        return [set_children $lib [lmap c [children $lib] {
            expr {[lindex $c 0] eq "group" && [lindex $c 1] eq "scaled_cell" ? [continue] : $c}
        }]]
    }
    set oc [find $lib operating_conditions $nm]
    set nomv [expr {[catch {value $lib nom_voltage} v] ? "" : $v}]
    set volt [value $oc voltage]
    set ch {}
    foreach c [children $lib] {
        lassign $c k t
        if {$k eq "group" && $t eq "scaled_cell"} continue
        if {$k eq "group" && $t eq "cell"} {
            set cn [name $c]
            if {![dict exists $scaled $cn $nm]} {
                uscurve::fail "library [name $lib]: cell $cn has no scaled_cell for operating_conditions '$nm'"
            }
            lappend ch [list group cell [lrange [lindex [dict get $scaled $cn $nm] 2] 0 0] \
                            [lindex [dict get $scaled $cn $nm] 3]]
            continue
        }
        if {$k eq "attr"} {
            switch -- $t {
                default_operating_conditions { set c [list attr $t [quote $nm]] }
                nom_voltage { set c [list attr $t [value $oc voltage]] }
                nom_process { set c [list attr $t [value $oc process]] }
                nom_temperature { set c [list attr $t [value $oc temperature]] }
            }
        } elseif {$k eq "complex" && $t eq "voltage_map" && $nomv ne ""} {
            lassign [lindex $c 2] rail v
            if {[string is double -strict $v] && $v == $nomv} { set c [list complex voltage_map [list $rail $volt]] }
        }
        lappend ch $c
    }
    return [set_children $lib $ch]
}
