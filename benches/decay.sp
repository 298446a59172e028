* Alfrec power-good release on a decaying rail

* pg_release_decay holds pg's release at a rail of 1.2 V or more, and reg_vout_release holds vout
* below 0.1 V 10 us after the regulator turns off.
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/models/inductor_q40.spice

* 50 ohm source at -10 dBm, cancelled after 5490 whole cycles (6.0 us)
.param vsource={sqrt(8*50*1e-3*pow(10, -10/10))}
Von src stop sin(0 {vsource} 915e6)
Voff stop 0 sin(0 {-vsource} 915e6 {5490/915e6})
Rsource src ant 50
Xseries ant rfin inductor_q40
Cpad rfin 0 100f

* front end, its load and the chip's pg input
Xfe rfin rail pg vout 0 frontend
Rload rail 0 1meg
Cload rail 0 10p
Cpg pg 0 20f

* trapezoidal steps without the charge bench's 34 ps limit
* The figures are read with the RF off or at the pg edge, where the rail's level from the pump
* matters little, and the limit would double the run time.
.options reltol=1e-3 method=trap

* precharge the rail through a diode from a 3.3 V pulse
* An .ic on the rail is lost here, because the operating point fails and ngspice falls back to a
* transient one. The pulse ends at 3.1 us and leaves the diode reverse biased.
Vcharge charge 0 pwl(0 0 2u {3.3 + 0} 3u {3.3 + 0} 3.1u 0)
XMcharge charge charge rail 0 sg13_hv_nmos w=20u l=0.45u ng=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rail) v(pg) v(vout) v(xfe.xreg.xcore.en)

* Run past the regulator's turn-off by the 10 us in which vout must be emptied
tran 137p 26u
linearize v(rail) v(pg) v(vout) v(xfe.xreg.xcore.en)
wrdata decay.dat v(rail) v(pg) v(vout) v(xfe.xreg.xcore.en)
.endc
.end
