* uscurve characterisation deck: @CELL@ at @CORNER@ (@NETLIST_KIND@ netlist)
* One session for the cell and supply: every arc, edge, input transition and load
* is a transient inside the .control loop below; waveforms go to p<N>.raw (binary rawfiles).
@MODELS@
.include "@NETLIST@"
.param vdd=@VDD@
* supplies: one source per supply pin of the kit (V<pin>), at its rail
@SUPPLIES@* input drivers: an ideal ramp per input, and a 0 V source that senses the input current
@INPUTS@
X1 @PORTS@ @CELL@
* the load: a 0 V source that senses the output current, then the capacitor
Vo @OUTPUT@ @OUTPUT@_l 0
Cl @OUTPUT@_l 0 1f
.control
set filetype=binary
option numdgt=12
@TRUTH@
@POINTS@
rusage all
echo "@@ end"
.endc
.end
