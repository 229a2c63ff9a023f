* uscurve VTC sweep: @CELL@ at @CORNER@ (extracted netlist), @TIE@
* One DC sweep of the input from 0 to VDD; the waveform goes to vtc.txt and the
* unity-gain points are found in Tcl (uscurve::ring::vtc_fit, central differences).
@MODELS@
.include "@NETLIST@"
Vvpwr vpwr 0 @VDD@
Vin in 0 0
@STAGE@
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vin 0 @VDD@ @STEP@
let npts = length(v(out))
wrdata vtc.txt v(out)
echo "@@ points $&npts"
echo "@@ end"
.endc
.end
