* Front-end idle current with the regulator on

* iq_2v0_regulator holds the whole front end to 700 nA.
.include $ROOT/cells/frontend.spice

* source off, its impedance still on rfin
.include $ROOT/benches/models/inductor_q40.spice
Rsource 0 ant 50
Xseries ant rfin inductor_q40
Cpad rfin 0 100f

* rail ramped to 2.5 V, past the regulator's on level, then brought down to 2.0 V, where the
* regulator stays on
Vrail supply 0 pwl(0 0 10u 2.5 100u 2.5 110u 2.0)
Rsense supply rail 10
Xfe rfin rail pg vout 0 frontend
Cpg pg 0 20f

.control
set num_threads=1
save v(rail) v(supply) i(vrail) v(pg) v(vout) v(xfe.xreg.xcore.en)
tran 100n 400u
meas tran iq_amps avg i(vrail) from=350u to=400u
let iq_on_na = -iq_amps*1e9
echo "iq_on_na = $&iq_on_na"
meas tran en_end find v(xfe.xreg.xcore.en) at=400u
meas tran vout_end find v(vout) at=400u
.endc
.end
