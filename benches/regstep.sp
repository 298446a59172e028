* Regulator load and line steps

* reg_droop and reg_overshoot hold vout within 40 mV of its level before each load step, and
* reg_line_step holds it at or below 1.32 V through the rail step.

* Bring the rail up past the on level, down to 2.0 V, then step it to 3.2 V in 50 ns at 400 us
* The regulator stays on from 2.4 V down to 2.0 V, inside its window at every corner.
VRAIL source 0 PWL(0 0 10u 2.4 50u 2.4 60u 2.0 400u 2.0 400.05u 3.2 500u 3.2)
VSENSE source rail 0
CRAIL rail 0 10p

* Power-good chain and regulator as in the front end
XREF rail 0 vref vbn reference
XDIV rail 0 vdiv pg divider
XCMP rail 0 vdiv vref vbn pg comparator
XREG rail 0 vref vbn vout regulator
CPG pg 0 20f

* The logic's 100 pF, 0.5 uA from 300 us, 5 uA from 330 us to 360 us, edges of 100 ns
* The line step follows at 400 us with the logic back at 0.5 uA.
RRESET vout 0 12meg
CLOGIC vout 0 100p
ILOGIC vout 0 PWL(0 0 300u 0 300.1u 0.5u 330u 0.5u 330.1u 5u 360u 5u 360.1u 0.5u 500u 0.5u)

.control
set num_threads=1
tran 0.1u 500u 0 0.1u

* Droop on the step up and overshoot on the step down, against the level before each
meas tran vout_before avg v(vout) from=320u to=330u
meas tran vout_low min v(vout) from=330u to=360u
meas tran vout_heavy avg v(vout) from=350u to=360u
meas tran vout_high max v(vout) from=360u to=400u
let droop_mv = (vout_before - vout_low)*1000
let overshoot_mv = (vout_high - vout_heavy)*1000
echo "droop_mv = $&droop_mv"
echo "overshoot_mv = $&overshoot_mv"

* Line step
meas tran vout_line_max max v(vout) from=400u to=500u
.endc
.end
