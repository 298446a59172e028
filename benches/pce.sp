* Alfrec efficiency into 50 kohm
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/models/inductor_q40.spice

* 50 ohm source at the available power
.param pin={pin_dbm}
.param vsource={sqrt(8*50*1e-3*pow(10, pin/10))}
Vsource src 0 sin(0 {vsource} 915e6)
Rsource src ant 50
Xseries ant rfin inductor_q40
Cpad rfin 0 100f

* front end and the efficiency load
Xfe rfin rail pg vout 0 frontend
Rload rail 0 50k
Cload rail 0 10p
Cpg pg 0 20f

* trapezoidal steps of 34 ps hold the rail within about 1 % of a reltol=1e-5 run at a
* quarter of its CPU time, where gear loses charge every cycle
.options reltol=1e-3 method=trap

* keep the settled window only, with the PMOS nodes for the substrate estimates
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rail) v(pg) v(vout) v(xfe.vbn) v(xfe.vref) v(xfe.xcomp.first) v(xfe.xcomp.mirror)
+ v(xfe.xcomp.second) v(xfe.xcomp.pgslow) v(xfe.xcomp.pgbar) v(xfe.xdiv.pgb) v(xfe.xmult.a1)
+ v(xfe.xmult.a2) v(xfe.xmult.a3) v(xfe.xmult.a4) v(xfe.xmult.b1) v(xfe.xmult.b2) v(xfe.xmult.b3)
+ v(xfe.xref.kick) v(xfe.xref.vbp) v(xfe.xref.short) v(xfe.xref.fillb) v(xfe.xreg.xcore.adapt)
+ v(xfe.xreg.xcore.dmirror) v(xfe.xreg.xcore.dtail) v(xfe.xreg.xcore.en) v(xfe.xreg.xcore.enb)
+ v(xfe.xreg.xcore.fb) v(xfe.xreg.gate) v(xfe.xreg.xcore.lag) v(xfe.xreg.xcore.lagbias)
+ v(xfe.xreg.xcore.lagsrc) v(xfe.xreg.xcore.low) v(xfe.xreg.xcore.mirror) v(xfe.xreg.xcore.sense)
+ v(xfe.xreg.xcore.sensesrc) v(xfe.xreg.xcore.tail) v(xfe.xreg.xcore.tap) v(xfe.xreg.xcore.timer)
+ v(xfe.xreg.xcore.timersrc)
tran 137p 8u 6.9u 34p
wrdata pce.dat v(rail) v(pg) v(vout) v(xfe.vbn) v(xfe.vref) v(xfe.xcomp.first) v(xfe.xcomp.mirror)
+ v(xfe.xcomp.second) v(xfe.xcomp.pgslow) v(xfe.xcomp.pgbar) v(xfe.xdiv.pgb) v(xfe.xmult.a1)
+ v(xfe.xmult.a2) v(xfe.xmult.a3) v(xfe.xmult.a4) v(xfe.xmult.b1) v(xfe.xmult.b2) v(xfe.xmult.b3)
+ v(xfe.xref.kick) v(xfe.xref.vbp) v(xfe.xref.short) v(xfe.xref.fillb) v(xfe.xreg.xcore.adapt)
+ v(xfe.xreg.xcore.dmirror) v(xfe.xreg.xcore.dtail) v(xfe.xreg.xcore.en) v(xfe.xreg.xcore.enb)
+ v(xfe.xreg.xcore.fb) v(xfe.xreg.gate) v(xfe.xreg.xcore.lag) v(xfe.xreg.xcore.lagbias)
+ v(xfe.xreg.xcore.lagsrc) v(xfe.xreg.xcore.low) v(xfe.xreg.xcore.mirror) v(xfe.xreg.xcore.sense)
+ v(xfe.xreg.xcore.sensesrc) v(xfe.xreg.xcore.tail) v(xfe.xreg.xcore.tap) v(xfe.xreg.xcore.timer)
+ v(xfe.xreg.xcore.timersrc)
.endc
.end
