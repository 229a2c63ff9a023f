* uscurve closed ring: @N@ stages of @CELL@ at @CORNER@ (extracted netlist), @TIE@
* An initial condition that no stage agrees with starts it. The transient is
* count-limited: @STEPS@ time steps at most per run; while node n1 has fewer than
* @NEED@ rising crossings of VDD/2 the run is repeated 4x longer, at most @RETRIES@ times.
@MODELS@
.include "@NETLIST@"
Vvpwr vpwr 0 @VDD@
@STAGES@
.ic @IC@
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
setplot const
let tstop = @TSTOP@
let tstep = tstop / @STEPS@
let tries = 0
tran $&tstep $&tstop 0 $&tstep
set tp = $curplot
let above = pos(v(n1) - @VTH@)
let nab = length(above)
let nrise = mean(pos(above[1,nab-1] - above[0,nab-2])) * (nab - 1)
setplot const
let nr = {$tp}.nrise
while (nr lt @NEED@) and (tries lt @RETRIES@)
  let tries = tries + 1
  let tstop = tstop * 4
  let tstep = tstop / @STEPS@
  destroy $tp
  tran $&tstep $&tstop 0 $&tstep
  set tp = $curplot
  let above = pos(v(n1) - @VTH@)
  let nab = length(above)
  let nrise = mean(pos(above[1,nab-1] - above[0,nab-2])) * (nab - 1)
  setplot const
  let nr = {$tp}.nrise
end
echo "@@ rises $&nr tries $&tries tstop $&tstop"
setplot $tp
wrdata ring.txt @NODES@
echo "@@ end"
.endc
.end
