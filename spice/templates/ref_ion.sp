* uscurve drive-current reference: @CELL@ at @CORNER@ (@NETLIST_KIND@ netlist), state @STATE@
* Independent of the scaling law's sweep: one operating point at the corner's supply, DC
* sources per pin (no pin tied to the supply node), the output held by a DC source at the
* rail it would leave; the drive current is ngspice's own source current there.
@MODELS@
.include "@NETLIST@"
.options gmin=@GMIN@
@SUPPLIES@
@INPUTS@
Vout @OUTPUT@ 0 dc @VOUT@
X1 @PORTS@ @CELL@
.control
option numdgt=12
op
let iout = i(vout)
echo "@@ iout $&iout"
echo "@@ end"
.endc
.end
