# uscurve package index: one package per concern, each in its pipeline folder.
# Put the repository root on TCLLIBPATH (bin/uscurve does) and `package require uscurve`.
package ifneeded uscurve::core    0.1 [list source [file join $dir uscurve_core.tcl]]
package ifneeded uscurve::kit     0.1 [list source [file join $dir kit kit.tcl]]
package ifneeded uscurve::liberty 0.1 [list source [file join $dir liberty liberty.tcl]]
package ifneeded uscurve::libmerge 0.1 [list source [file join $dir liberty merge.tcl]]
package ifneeded uscurve::libcompare 0.1 [list source [file join $dir liberty compare.tcl]]
package ifneeded uscurve::extract 0.1 [list source [file join $dir extract extract.tcl]]
package ifneeded uscurve::spice   0.1 [list source [file join $dir spice spice.tcl]]
package ifneeded uscurve::char    0.1 [list source [file join $dir char char.tcl]]
package ifneeded uscurve::ring    0.1 [list source [file join $dir ring ring.tcl]]
package ifneeded uscurve::sta     0.1 [list source [file join $dir sta sta.tcl]]
package ifneeded uscurve::report  0.1 [list source [file join $dir report report.tcl]]
package ifneeded uscurve          0.1 [list source [file join $dir uscurve.tcl]]
