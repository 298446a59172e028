* Alfrec front end from a preset rail, for the model's agreement
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/frontend.spice
.include @ROOT@/benches/models/inductor_q40.spice

* 50 ohm source at the available power
Vsource src 0 sin(0 @VSOURCE@ 915e6)
Rsource src ant 50
Xseries ant rfin inductor_q40
Cpad rfin 0 100f

* front end, its load and the chip's pg input
Xfe rfin rail pg vout 0 frontend
Rload rail 0 @RLOAD@
Cload rail 0 @CLOAD@
Cpg pg 0 20f

* the logic on vout, where the point has it
@LOGIC@

* Preset the rail and the pump nodes
* An .ic on the rail fails the operating point of the whole front end, so each node is held by
* a source through a switch that opens 0.1 ns into the run. The operating point then starts the
* reference and the comparator at the preset rail.
Vrelease release 0 pwl(0 1 0.1n 0)
.model hold sw vt=0.5 ron=10 roff=1e14
Vrail hrail 0 @RAIL@
Srail hrail rail release 0 hold
Vb1 hb1 0 @B1@
Sb1 hb1 xfe.xmult.b1 release 0 hold
Vb2 hb2 0 @B2@
Sb2 hb2 xfe.xmult.b2 release 0 hold
Vb3 hb3 0 @B3@
Sb3 hb3 xfe.xmult.b3 release 0 hold
Va1 ha1 0 @A1@
Sa1 ha1 xfe.xmult.a1 release 0 hold
Va2 ha2 0 @A2@
Sa2 ha2 xfe.xmult.a2 release 0 hold
Va3 ha3 0 @A3@
Sa3 ha3 xfe.xmult.a3 release 0 hold
Va4 ha4 0 @A4@
Sa4 ha4 xfe.xmult.a4 release 0 hold

* hold the regulator's timer too, where the rail is above the regulator's on level
@REGULATOR@

* trapezoidal steps of 34 ps, as in the charge bench, because gear loses charge every cycle
.options reltol=1e-3 method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rail) v(pg) v(vout) v(xfe.xmult.a1) v(xfe.xmult.a2) v(xfe.xmult.a3) v(xfe.xmult.a4) v(xfe.xmult.b1)
+ v(xfe.xmult.b2) v(xfe.xmult.b3)
* Solve the starting point, falling back on 1 ms of the held circuit without RF
* Where the plain operating point fails, ngspice's own fallback left the regulator's pass fully
* on, with vout at 1.9 V at tt, and the rail fell from its preset. The supplies ramp over 10 us,
* because a step stopped the fallback on the pump nodes at ff.
optran 0 1 1 0.1u 1m 10u
tran 137p @STOP@ 0 34p
linearize v(rail) v(pg) v(vout) v(xfe.xmult.a1) v(xfe.xmult.a2) v(xfe.xmult.a3) v(xfe.xmult.a4) v(xfe.xmult.b1)
+ v(xfe.xmult.b2) v(xfe.xmult.b3)
wrdata @DATA@ v(rail) v(pg) v(vout) v(xfe.xmult.a1) v(xfe.xmult.a2) v(xfe.xmult.a3) v(xfe.xmult.a4) v(xfe.xmult.b1)
+ v(xfe.xmult.b2) v(xfe.xmult.b3)
.endc
.end
