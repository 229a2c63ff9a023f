* uscurve receiver/pin capacitance reference: @CELL@ pin @PIN@ at @CORNER@ (@NETLIST_KIND@ netlist)
* The pin gets an ideal linear ramp through a 0 V source (vsense) whose current is the
* charge flowing into the pin; the other inputs sit at their sensitising values and the
* output drives a capacitor. The charges are ngspice `meas ... integ` results between
* input crossings that are themselves `meas ... when` results at thresholds computed
* here from the supply:
*   c1 = Q(lower slew threshold -> delay threshold) / (delay - lower threshold voltage)
*   c2 = Q(delay threshold -> upper slew threshold) / (upper - delay threshold voltage)
*   cpin = Q(whole ramp) / supply
@MODELS@
.include "@NETLIST@"
Vvpwr vpwr 0 @VDD@
Vvgnd vgnd 0 0
Vvpb vpb 0 @VDD@
Vvnb vnb 0 0
Vdrv drv 0 pwl(0 0 1 0)
Vsense drv @PIN@ 0
@SIDE@
X1 @PORTS@ @CELL@
Cl @OUTPUT@ 0 1f
.control
option numdgt=12
setplot const
let vdd = @VDD@
let vmid_rise = @TH_IN_RISE@ * vdd
let vmid_fall = @TH_IN_FALL@ * vdd
let vlo_rise = @TH_LO_RISE@ * vdd
let vhi_rise = @TH_HI_RISE@ * vdd
let vlo_fall = @TH_LO_FALL@ * vdd
let vhi_fall = @TH_HI_FALL@ * vdd
@POINTS@
echo "@@ end"
.endc
.end
