* uscurve VTC, direct: @CELL@ at @CORNER@ (extracted netlist), @TIE@
* An independent DC sweep (its own step) measured inside ngspice: the slope is
* ngspice's deriv() and the unity-gain points are `meas dc ... when slope=-1`:
* VIL at the first crossing of -1 (falling), VIH at the last (rising); VOH and VOL
* are the output there (the study's definition). VM is where v(out) = v(in).
@MODELS@
.include "@NETLIST@"
Vvpwr vpwr 0 @VDD@
Vin in 0 0
@STAGE@
.control
option numdgt=12
dc vin 0 @VDD@ @STEP@
let slope = deriv(v(out))
meas dc vil when slope=-1 fall=1
meas dc vih when slope=-1 rise=last
meas dc voh find v(out) when slope=-1 fall=1
meas dc vol find v(out) when slope=-1 rise=last
meas dc vm when v(out)=v(in)
echo "@@ vil $&vil vih $&vih voh $&voh vol $&vol vm $&vm"
echo "@@ end"
.endc
.end
