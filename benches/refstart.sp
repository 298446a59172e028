* Reference start-up on a rail ramp
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/models/inductor_q40.spice

* Terminate the input as in the front end, source off
Rsource 0 ant 50
Xseries ant rfin inductor_q40
Cpad rfin 0 100f

* Ramp the rail from 0 V to the corner's rail in tramp
VRAIL source 0 PWL(0 0 {tramp} {vdd})
RSRC source rail 1k

* Load the reference with the whole front end, regulator included
Xfe rfin rail pg vout 0 frontend
RLOAD rail 0 1meg
CRAIL rail 0 10p
CPG pg 0 20f

* Run half a ramp longer to let vref settle
.tran {tramp/4000} {1.5*tramp + 20u} 0 {tramp/4000}

.control
set num_threads=1
save v(rail) v(xfe.vref)
run

* Write rail and vref on a uniform grid
linearize v(rail) v(xfe.vref)
let vref = v(xfe.vref)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata refstart.dat v(rail) vref
.endc
.end
