* Alfrec overdrive from a charged rail
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/models/inductor_q40.spice

* 50 ohm source, -10 dBm from zero, stepped up to pin_dbm after 10980 whole cycles (12.0 us)
.param pin={pin_dbm}
.param vsource={sqrt(8*50*1e-3*pow(10, pin/10))}
.param vlow={sqrt(8*50*1e-3*pow(10, -10/10))}
Vlow src step sin(0 {vlow} 915e6)
Vstep step 0 sin(0 {vsource - vlow} 915e6 {10980/915e6})
Rsource src ant 50
Xseries ant rfin inductor_q40
Cpad rfin 0 100f

* front end, its load and the chip's pg input
Xfe rfin rail pg vout 0 frontend
Rload rail 0 1meg
Cload rail 0 10p
Cpg pg 0 20f

* trapezoidal steps of 34 ps, as in the charge bench
.options reltol=1e-3 method=trap

* Charge from zero rather than from a preset rail. The operating point with the rail and pump
* nodes held by .ic fails (seen at tt and ss), so ngspice started from 0 V, and uic starts the
* blocks from inconsistent nodes that kick the rail to 4.6 V.

* every node of a kit device, for the stress measurement
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rail) v(rfin) v(pg) v(vout) v(xfe.vbn) v(xfe.vdiv) v(xfe.vref) v(xfe.xclamp.gate)
+ v(xfe.xclamp.xdrive.hold) v(xfe.xclamp.xdrive.middle) v(xfe.xclamp.xdrive.pull1)
+ v(xfe.xclamp.xdrive.pull2) v(xfe.xclamp.xdrive.pull3) v(xfe.xclamp.xdrive.pull4)
+ v(xfe.xclamp.xdrive.pull5) v(xfe.xclamp.xdrive.pull6) v(xfe.xclamp.xdrive.pull7)
+ v(xfe.xclamp.xdrive.sense) v(xfe.xcomp.first) v(xfe.xcomp.mirror) v(xfe.xcomp.pgbar)
+ v(xfe.xcomp.pgslow) v(xfe.xcomp.second) v(xfe.xcomp.tail) v(xfe.xdiv.lower1) v(xfe.xdiv.lower2)
+ v(xfe.xdiv.lower3) v(xfe.xdiv.pgb) v(xfe.xdiv.tap) v(xfe.xdiv.upper1) v(xfe.xdiv.upper2)
+ v(xfe.xmult.a1) v(xfe.xmult.a2) v(xfe.xmult.a3) v(xfe.xmult.a4) v(xfe.xmult.b1) v(xfe.xmult.b2)
+ v(xfe.xmult.b3) v(xfe.xref.bump) v(xfe.xref.kick) v(xfe.xref.nsrc) v(xfe.xref.vbp)
+ v(xfe.xref.short) v(xfe.xref.fillb) v(xfe.xref.vgate) v(xfe.xreg.xcore.adapt)
+ v(xfe.xreg.xcore.dmirror) v(xfe.xreg.xcore.dtail) v(xfe.xreg.xcore.en) v(xfe.xreg.xcore.enb)
+ v(xfe.xreg.xcore.fb) v(xfe.xreg.gate) v(xfe.xreg.xcore.lag) v(xfe.xreg.xcore.lagbias)
+ v(xfe.xreg.xcore.lagsrc) v(xfe.xreg.xcore.low) v(xfe.xreg.xcore.mirror) v(xfe.xreg.xcore.sense)
+ v(xfe.xreg.xcore.sensesrc) v(xfe.xreg.xcore.tail) v(xfe.xreg.xcore.tap) v(xfe.xreg.xcore.timer)
+ v(xfe.xreg.xcore.timersrc)
tran 137p 20u 0 34p
rusage totcputime

* Read vout before the step and its highest point after it
meas tran vout_at_step find v(vout) at=12u
meas tran vout_max max v(vout) from=12u to=20u
wrdata overstep.dat v(rail) v(rfin) v(pg) v(xfe.vbn) v(xfe.vdiv) v(xfe.vref) v(xfe.xclamp.gate)
+ v(xfe.xclamp.xdrive.hold) v(xfe.xclamp.xdrive.middle) v(xfe.xclamp.xdrive.pull1)
+ v(xfe.xclamp.xdrive.pull2) v(xfe.xclamp.xdrive.pull3) v(xfe.xclamp.xdrive.pull4)
+ v(xfe.xclamp.xdrive.pull5) v(xfe.xclamp.xdrive.pull6) v(xfe.xclamp.xdrive.pull7)
+ v(xfe.xclamp.xdrive.sense) v(xfe.xcomp.first) v(xfe.xcomp.mirror) v(xfe.xcomp.pgbar)
+ v(xfe.xcomp.pgslow) v(xfe.xcomp.second) v(xfe.xcomp.tail) v(xfe.xdiv.lower1) v(xfe.xdiv.lower2)
+ v(xfe.xdiv.lower3) v(xfe.xdiv.pgb) v(xfe.xdiv.tap) v(xfe.xdiv.upper1) v(xfe.xdiv.upper2)
+ v(xfe.xmult.a1) v(xfe.xmult.a2) v(xfe.xmult.a3) v(xfe.xmult.a4) v(xfe.xmult.b1) v(xfe.xmult.b2)
+ v(xfe.xmult.b3) v(xfe.xref.bump) v(xfe.xref.kick) v(xfe.xref.nsrc) v(xfe.xref.vbp)
+ v(xfe.xref.short) v(xfe.xref.fillb) v(xfe.xref.vgate) v(vout) v(xfe.xreg.xcore.adapt)
+ v(xfe.xreg.xcore.dmirror) v(xfe.xreg.xcore.dtail) v(xfe.xreg.xcore.en) v(xfe.xreg.xcore.enb)
+ v(xfe.xreg.xcore.fb) v(xfe.xreg.gate) v(xfe.xreg.xcore.lag) v(xfe.xreg.xcore.lagbias)
+ v(xfe.xreg.xcore.lagsrc) v(xfe.xreg.xcore.low) v(xfe.xreg.xcore.mirror) v(xfe.xreg.xcore.sense)
+ v(xfe.xreg.xcore.sensesrc) v(xfe.xreg.xcore.tail) v(xfe.xreg.xcore.tap) v(xfe.xreg.xcore.timer)
+ v(xfe.xreg.xcore.timersrc)
.endc
.end
