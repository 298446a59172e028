* Regulator enable window on a slow rail ramp

* reg_enable holds the on level at or below 2.2 V, reg_off_margin and reg_off_margin_mc hold the
* off level at least 150 mV above pg's release in the same run, and reg_headroom holds vout at
* 1.122 V or more with the rail 20 mV above the off level.

* Ramp the rail up to 2.6 V and back down to 1.0 V at 1 V/ms
* The enable levels must sit inside the rail's range with 150 mV above pg's release, so the rail
* turns at 2.6 V, above the highest on level, and falls through both off levels.
VRAIL source 0 PWL(0 0 2.6m 2.6 4.2m 1.0)
RSRC source rail 1k
CRAIL rail 0 10p

* Power-good chain and regulator as in the front end
XREF rail 0 vref vbn reference
XDIV rail 0 vdiv pg divider
XCMP rail 0 vdiv vref vbn pg comparator
XREG rail 0 vref vbn vout regulator
CPG pg 0 20f

* The logic: it draws 0.1 uA at most in reset, and its power-on reset lets it take iload 20 us
* after vout passes 1.15 V
BPOR porin 0 V = (1 + tanh((v(vout) - 1.15)/0.01))/2
RPOR porin por 20k
CPOR por 0 1n
BLOGIC vout 0 I = {iload} * (1 + tanh((v(por) - 0.5)/0.02))/2 + 0.1u * v(vout)/1.2
CLOGIC vout 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u 4.2m 0 50n

* Enable on the way up, off and pg's release on the way down
meas tran t_on when v(xreg.xcore.en)=1.0 rise=1
meas tran von find v(rail) at=t_on
meas tran t_off when v(xreg.xcore.en)=0.9 fall=1
meas tran voff find v(rail) at=t_off
meas tran t_pgfall when v(pg)=0.7 fall=1
meas tran vpgfall find v(rail) at=t_pgfall
let off_margin_mv = (voff - vpgfall)*1000
echo "off_margin_mv = $&off_margin_mv"

* vout 20 mV above the off level on the way down
let near_off = voff + 0.02
meas tran vout_near_off find v(vout) when v(rail)=$&near_off fall=1

* Keep the sweep for the datasheet's plot
linearize v(rail) v(vout) v(pg) v(xreg.xcore.en)
wrdata regramp.dat v(rail) v(vout) v(pg) v(xreg.xcore.en)
.endc
.end
