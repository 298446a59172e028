* Power-good threshold and hysteresis on a slow rail ramp

* Ramp the rail at 1 V/ms through the source resistance
VRAIL source 0 PWL(0 0 2.5m 2.5 5m 0)
RSRC source rail 1k

* Wire the power-good chain as in the front end
XREF rail 0 vref vbn reference
XDIV rail 0 vdiv pg divider
XCMP rail 0 vdiv vref vbn pg comparator

* Load pg with the chip's input
CLOAD pg 0 20f

.control
set num_threads=1
* Steps of at most 50 ns through the pg edges
* With 0.5 us steps the solver met the regenerative release in one step and stopped with a timestep
* too small at some mismatch samples (ss samples 5 and 36). The same samples run through with trap,
* with reltol 1e-3, or with this limit.
tran 0.5u 5m 0 50n

* Write rail and pg on a uniform grid
linearize v(rail) v(pg)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pgthresh.dat v(rail) v(pg)
.endc
.end
