* Regulator on a weak source: the rail from a Thevenin source with the logic's load

* reg_cycle_pg holds pg at 1 V or more after its first assertion, reg_cycle_count needs a third
* enable within 1200 us so that the run spans two cycles, and reg_supply_m10dbm holds vout within
* 1.122 to 1.278 V at the end of the -10 dBm run.

* vth behind rth stands for the multiplier near the clamp's onset: 3.8 V behind 200 kohm at
* -10 dBm, 2.63 V behind 215 kohm at -12 dBm (typical)
VTH source 0 PWL(0 0 1u {vth})
RTH source rail {rth}
RLOAD rail 0 1meg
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
BLOGIC vout 0 I = 5u * (1 + tanh((v(por) - 0.5)/0.02))/2 + 0.1u * v(vout)/1.2
CLOGIC vout 0 100p

.control
set num_threads=1
tran 0.2u 1.2m 0 20n

* pg from its first assertion to the end, and the regulator's enable edges
meas tran t_pg when v(pg)=0.9 rise=1
meas tran t_third_on when v(xreg.xcore.en)=1.0 rise=3
let t_high = t_pg + 2e-6
meas tran pg_min min v(pg) from=$&t_high to=1.2m
meas tran rail_min min v(rail) from=$&t_pg to=1.2m
meas tran vout_end avg v(vout) from=1.1m to=1.2m
meas tran rail_end avg v(rail) from=1.1m to=1.2m
.endc
.end
