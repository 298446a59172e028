* Power-good threshold and hysteresis on a slow rail ramp

* Ramp the rail at 1 V/ms through the source resistance
VRAIL source 0 PWL(0 0 2.5m 2.5 5m 0)
RSRC source rail 1k
* Load the rail with the specification's 10 pF
* Without it the rail is held only through the source resistance, and pg's edges, coupled onto it
* by the comparator's cmims, stopped the solver (below).
CRAIL rail 0 10p

* Wire the power-good chain as in the front end
XREF rail 0 vref vbn reference
XDIV rail 0 vdiv pg divider
XCMP rail 0 vdiv vref vbn pg comparator

* Load pg with the chip's input
CLOAD pg 0 20f

.control
set num_threads=1
* Gear steps of up to 0.25 us
* Without CRAIL the solver stopped with a timestep too small at pg edges of some mismatch samples:
* with 0.5 us steps at ss samples 5 and 36, with 200 ns at ss 27 and with 100 ns at tt 31. With
* CRAIL, gear ran all 40 samples at ss, tt and ff, tt sample 31 in a seventh of the CPU time of
* 50 ns steps; trap still stopped at 2 of 40 ss samples. With the mismatch values drawn once the
* reference's vbn fill came ahead of the divider and comparator, 0.5 us steps stopped at pg's
* falling edge in ss samples 14 and 24 with the fill off, and 0.25 us ran all 40.
tran 0.25u 5m

* Write rail and pg on a uniform grid
linearize v(rail) v(pg)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pgthresh.dat v(rail) v(pg)
.endc
.end
