* uscurve direct reference for ccs_ceff: @CELL@ arc @PIN@ -> @OUTPUT@ at @CORNER@ (@NETLIST_KIND@ netlist)
* The arc's input gets an ideal linear ramp (0 -> 100 % over transition * derate / (upper
* - lower)); the other inputs sit at their sensitising values. The output pin drives a pi
* network: C1 at the pin, R1 to the far node, C2 there. Each point is one transient in the
* .control block below; delays and slews are ngspice `meas` results whose thresholds are
* computed here from the supply and the threshold fractions. A failed meas is an error.
@MODELS@
.include "@NETLIST@"
Vvpwr vpwr 0 @VDD@
Vvgnd vgnd 0 0
Vvpb vpb 0 @VDD@
Vvnb vnb 0 0
Vin @PIN@ 0 pwl(0 0 1 0)
@SIDE@
X1 @PORTS@ @CELL@
C1 @OUTPUT@ 0 1f
R1 @OUTPUT@ far 1k
C2 far 0 1f
.control
option numdgt=12
setplot const
let vdd = @VDD@
let vin_mid_rise = @TH_IN_RISE@ * vdd
let vin_mid_fall = @TH_IN_FALL@ * vdd
let vout_mid_rise = @TH_OUT_RISE@ * vdd
let vout_mid_fall = @TH_OUT_FALL@ * vdd
let vlo_rise = @TH_LO_RISE@ * vdd
let vhi_rise = @TH_HI_RISE@ * vdd
let vlo_fall = @TH_LO_FALL@ * vdd
let vhi_fall = @TH_HI_FALL@ * vdd
let derate = @DERATE@
@POINTS@
echo "@@ end"
.endc
.end
