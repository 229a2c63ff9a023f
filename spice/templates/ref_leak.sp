* uscurve leakage reference: @CELL@ at @CORNER@ (@NETLIST_KIND@ netlist)
* Independent of the characterisation deck: DC sources only (no sense sources, no ramps),
* the junction gmin and current tolerance set as netlist options, and the power of each
* state read from ngspice's own source power @V[p] (V * I into the + node, negative when
* the source delivers), so the leakage of a state is -(sum of @V[p] over the power rails).
@MODELS@
.include "@NETLIST@"
.options gmin=@GMIN@ abstol=@ABSTOL@
* supplies: one DC source per supply pin of the kit, at its rail
@SUPPLIES@
* inputs: one DC source per input pin, set per state below
@INPUTS@
X1 @PORTS@ @CELL@
.control
option numdgt=12
* one operating point per input state: `@@ state BITS power W vout V RAIL W ...`
@STATES@
echo "@@ end"
.endc
.end
