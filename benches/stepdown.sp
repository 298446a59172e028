* Alfrec rail stepped down from the clamp: +10 dBm from zero, then -10 dBm
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/models/inductor_q40.spice

* 50 ohm source at +10 dBm, cut to -10 dBm after 7320 whole cycles (8.0 us)
.param vhigh={sqrt(8*50*1e-3*pow(10, 10/10))}
.param vlow={sqrt(8*50*1e-3*pow(10, -10/10))}
Vhigh src cut sin(0 {vhigh} 915e6)
Vcut cut 0 sin(0 {vlow - vhigh} 915e6 {7320/915e6})
Rsource src ant 50
Xseries ant rfin inductor_q40
Cpad rfin 0 100f

* front end, its load and the chip's pg input
Xfe rfin rail pg vout 0 frontend
Rload rail 0 1meg
Cload rail 0 10p
Cpg pg 0 20f

* trapezoidal steps of 34 ps, as in the charge bench
* Without the limit ngspice takes tstep (137 ps) as its largest step, and the pump loses charge
* every cycle: at ss the rail settled at 2.643 V after the cut against 2.760 V from zero.
.options reltol=1e-3 method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rail) v(pg) v(xfe.xclamp.gate)
tran 137p 30u 0 34p
rusage totcputime
* highest rail before the step, lowest rail and pg after it, and the end in two halves
meas tran vrail_before avg v(rail) from=7u to=8u
meas tran vrail_min min v(rail) from=8u to=30u
meas tran pg_min min v(pg) from=8u to=30u
meas tran vfirst avg v(rail) from=26u to=28u
meas tran vsecond avg v(rail) from=28u to=30u
let drift_mv = (vsecond - vfirst)*1e3
echo "vrail_before = $&vrail_before"
echo "vrail_min = $&vrail_min"
echo "pg_min = $&pg_min"
echo "vrail_end = $&vsecond"
echo "drift_mv = $&drift_mv"
linearize v(rail) v(pg) v(xfe.xclamp.gate)
wrdata stepdown.dat v(rail) v(pg) v(xfe.xclamp.gate)
.endc
.end
