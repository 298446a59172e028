* Regulator soft start, static output and turn-off

* reg_vout_static and reg_vout_mc hold the settled vout within 1.122 to 1.278 V, reg_soft_time
* holds the soft start to 60 us, reg_soft_peak keeps vout below 1.32 V, reg_soft_current holds the
* regulator to 3 uA over any 1 us, and reg_off_time takes vout below 0.1 V within 10 us of the
* turn-off.

* Bring the rail to vrail, hold it, and drop it to 1.2 V at 500 us
* The hold outlasts the soft start, the release of its current limit (at most about 290 us after
* the enable, at ss on a 3.3 V rail) and the divider's feed-forward settling after it.
.param vr={vrail}
VRAIL source 0 PWL(0 0 10u {vr} 500u {vr} 501u 1.2 560u 1.2)
VSENSE source rail 0
CRAIL rail 0 10p

* Power-good chain and regulator as in the front end
XREF rail 0 vref vbn reference
XDIV rail 0 vdiv pg divider
XCMP rail 0 vdiv vref vbn pg comparator
VREG rail railreg 0
XREG railreg 0 vref vbn vout regulator
CPG pg 0 20f

* The logic: it draws 0.1 uA at most in reset, and its power-on reset lets it take iload 20 us
* after vout passes 1.15 V
BPOR porin 0 V = (1 + tanh((v(vout) - 1.15)/0.01))/2
RPOR porin por 20k
CPOR por 0 1n
BLOGIC vout 0 I = {iload} * (1 + tanh((v(por) - 0.5)/0.02))/2 + 0.1u * v(vout)/1.2
* The logic's capacitance, 110 pF beside the regulator's own 20 pF, 130 pF in all
CLOGIC vout 0 110p

.control
set num_threads=1
tran 0.2u 560u 0 0.2u

* Soft start from the enable edge: time to 1.122 V, highest vout, and the regulator's largest
* current from the rail over 1 us, from a uniform 0.2 us grid
meas tran t_en when v(xreg.xcore.en)=1.0 rise=1
meas tran t_ready when v(vout)=1.122 rise=1
let t_soft_us = (t_ready - t_en)*1e6
echo "t_soft_us = $&t_soft_us"
meas tran vout_peak max v(vout) from=10u to=500u
let ireg = i(vreg)
linearize ireg
let charge = integ(ireg)
let last = length(charge) - 1
let ione = (charge[5,last] - charge[0,last-5])/1e-6
let isoft_ua = vecmax(ione)*1e6
echo "isoft_ua = $&isoft_ua"
setplot tran1

* Static vout over the last 50 us of the hold
meas tran vout_static avg v(vout) from=450u to=500u
meas tran vout_first avg v(vout) from=450u to=475u
meas tran vout_second avg v(vout) from=475u to=500u
let vout_drift_mv = abs(vout_second - vout_first)*1000
echo "vout_drift_mv = $&vout_drift_mv"

* Turn-off: from the enable falling to vout below 0.1 V
meas tran t_dis when v(xreg.xcore.en)=0.6 fall=1
meas tran t_low when v(vout)=0.1 fall=1
let t_off_us = (t_low - t_dis)*1e6
echo "t_off_us = $&t_off_us"
.endc
.end
