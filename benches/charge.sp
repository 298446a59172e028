* Alfrec charge from zero
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/models/inductor_q40.spice

* 50 ohm source at the available power
.param pin={pin_dbm}
.param vsource={sqrt(8*50*1e-3*pow(10, pin/10))}
Vsource src 0 sin(0 {vsource} 915e6)
Rsource src ant 50
Xseries ant rfin inductor_q40
Cpad rfin 0 100f

* front end, its load and the chip's pg input
Xfe rfin rail pg vout 0 frontend
Rload rail 0 1meg
Cload rail 0 10p
Cpg pg 0 20f

* trapezoidal steps of 34 ps hold the rail within about 1 % of a reltol=1e-5 run at a
* quarter of its CPU time, where gear loses charge every cycle
.options reltol=1e-3 method=trap

* Run until the rail is flat
* At -10 dBm the ten-cycle rail moves by under 0.2 mV after 25 us at every corner; at -14 dBm it
* still climbs 0.7 mV/us at 30 us at ss and 0.23 mV/us at 36 us, inside the end-window test.
.csparam tstop={pin_dbm > -12 ? 30e-6 : 36e-6}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rail) v(pg)
tran 137p $&tstop 0 34p
linearize v(rail) v(pg)
wrdata charge.dat v(rail) v(pg)
.endc
.end
