* uscurve direct reference deck: @CELL@ at @CORNER@ (@NETLIST_KIND@ netlist)
* The NLDM accuracy gate's reference, independent of the characterisation: its own
* sources and load, its own settling loop, and its measurements made by ngspice itself
* (meas tran TRIG/TARG at the Liberty header's thresholds). One transient per point:
*   @@ point K pin P in EDGE out EDGE delay S slew S vend V tries N
@MODELS@
.include "@NETLIST@"
* supplies
@SUPPLIES@
* one ideal piecewise-linear source per input (altered per point)
@SOURCES@
X1 @PORTS@ @CELL@
Cload @OUTPUT@ 0 1f
.control
* starting settle window, seconds per farad of load (grows by 4 on each retry)
setplot const
let win = @WIN@
@POINTS@
echo "@@ end"
.endc
.end
