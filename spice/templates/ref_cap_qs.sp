* uscurve quasi-static input capacitance reference: @CELL@ pin @PIN@ at @CORNER@ (@NETLIST_KIND@ netlist)
* Independent of the scaling law's AC runs: a transient. The pin gets a linear ramp from 0 to
* the supply over @TRAMP@ s, slow enough that the open output follows it, through a 0 V
* source whose current is the charge into the pin; the other inputs sit at the pin's first
* sensitising state. C_eff = Q(whole ramp) / supply, Q an ngspice `meas integ`.
@MODELS@
.include "@NETLIST@"
.options gmin=@GMIN@
@SUPPLIES@
@SIDE@
Vdrv drv 0 pwl(0 0 @TRAMP@ @VDD@)
Vsense drv @PIN@ 0
X1 @PORTS@ @CELL@
.control
option numdgt=12
tran @TSTEP@ @TRAMP@
meas tran q integ i(vsense) from=0 to=@TRAMP@
let c = q / @VDD@
echo "@@ ceff $&c"
echo "@@ end"
.endc
.end
