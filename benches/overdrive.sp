* Alfrec overdrive from zero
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

* trapezoidal steps of 34 ps, as in the charge bench
.options reltol=1e-3 method=trap

* every node of a kit device, for the stress measurement
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rail) v(rfin) v(pg) v(xfe.vbn) v(xfe.vdiv) v(xfe.vref) v(xfe.xclamp.gate)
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
tran 137p 15u 0 34p
rusage totcputime
wrdata overdrive.dat v(rail) v(rfin) v(pg) v(xfe.vbn) v(xfe.vdiv) v(xfe.vref) v(xfe.xclamp.gate)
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
