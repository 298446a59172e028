* Alfrec idle current
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/models/inductor_q40.spice

* source off, its impedance still on rfin
Rsource 0 ant 50
Xseries ant rfin inductor_q40
Cpad rfin 0 100f

* rail held at vdd, ramped up to start the reference as at power-up
Vrail supply 0 pwl(0 0 10u {vdd})
Rsense supply rail 10
Xfe rfin rail pg vout 0 frontend
Cpg pg 0 20f

.control
set num_threads=1
save v(rail) v(supply) i(vrail) v(pg)

* Average the last 50 us of 1 ms
* The regulator's timer lifts toward the rail through 20 Mohm on 5 pF after the enable, so at
* 300 us it still drew 9 nA. Ten of its time constants later it draws none.
tran 100n 1m
meas tran iq_amps avg i(vrail) from=950u to=1m
let iq_na = -iq_amps*1e9
echo "iq_na = $&iq_na"
.endc
.end
