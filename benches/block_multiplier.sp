* Multiplier alone from a preset rail

* sine at rfin through 50 ohm, near the rfin amplitude of -10 dBm through the match
Vsource src 0 sin(0 0.7 915e6)
Rsource src rfin 50
Xmult rfin rail 0 multiplier
Rload rail 0 50k
Cload rail 0 10p
.ic v(rail)=0.7

* trapezoidal steps of 34 ps, as in the front-end benches
.options reltol=1e-3 method=trap

.control
set num_threads=1
save v(rail)
tran 137p 5u 0 34p uic

* Average the last 2 us in two halves; a drift between them shows an unsettled rail
meas tran vrail avg v(rail) from=3u to=5u
meas tran vrail_early avg v(rail) from=3u to=4u
meas tran vrail_late avg v(rail) from=4u to=5u
let drift_mv = 1000*(vrail_late - vrail_early)
echo "vrail = $&vrail"
echo "drift_mv = $&drift_mv"
.endc
.end
