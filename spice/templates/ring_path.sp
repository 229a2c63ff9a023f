* uscurve opened ring, OpenSTA write_path_spice deck: @CELL@ at @CORNER@, ring_in @IN_EDGE@
* The body below is the deck OpenSTA wrote (its .tran, .print and .end removed).
* write_path_spice does not write set_load: the load on ring_out (@LOAD@ F, the
* pin capacitance of stage 1's input) is added here. Count-limited: @STEPS@ steps.
@BODY@
Cload_ring_out ring_out 0 @LOAD@
.control
option numdgt=12
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
meas tran delay trig v(ring_in) val=@VTH_IN@ @IN_EDGE@=1 targ v(ring_out) val=@VTH_OUT@ @OUT_EDGE@=1
echo "@@ delay $&delay"
echo "@@ end"
.endc
.end
