* uscurve supply-scaling law: @CELL@, process @PROCESS@ at @TEMPERATURE@ C (@NETLIST_KIND@ netlist)
* No transient. Two analyses of the cell's own devices:
* DC  the supply swept from @VMIN@ to @VMAX@ V: one instance per input state, its output
*     held by a 0 V ammeter at the rail it would leave (the current of the network that
*     pulls the output, at |Vgs| = |Vds| = supply: the drive current I_on). Written to
*     dc.txt, the sweep first.
* OP  the leakage: one instance, its output open and its inputs from sources of their
*     own, at each supply of the kit's corners and each input state, with the leakage
*     states' own junction gmin: the current its power pins draw through an ammeter,
*     `@@ leak SUPPLY BITS I`.
* AC  each input pin's small-signal capacitance, -Im(I)/(2 pi f) at @AC_FREQ@ Hz with the output
*     open (so Miller's gain is in it), at @AC_POINTS@ biases from 0 to the supply, for each supply
*     of the kit's corners: `@@ cap SUPPLY FRACTION PIN C`.
@MODELS@
.include "@NETLIST@"
.options gmin=@GMIN@ abstol=@ABSTOL@
Vsup sup 0 @VMAX@
@DC_INSTANCES@
Vsac sac 0 @VMAX@
@AC_INSTANCES@
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vsup @VMIN@ @VMAX@ @VSTEP@
wrdata dc.txt @DC_VECTORS@
destroy $curplot
@LEAK_RUNS@
@AC_RUNS@
echo "@@ end"
.endc
.end
