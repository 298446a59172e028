* Reference start-up on a rail ramp

* Ramp the rail from 0 V to the corner's rail in tramp
VRAIL source 0 PWL(0 0 {tramp} {vdd})
RSRC source rail 1k

* Load the reference with the comparator and divider as in the front end
XREF rail 0 vref vbn reference
XDIV rail 0 vdiv pg divider
XCMP rail 0 vdiv vref vbn pg comparator
CLOAD pg 0 20f

* Run half a ramp longer to let vref settle
.tran {tramp/2000} {1.5*tramp + 20u} 0 {tramp/2000}

.control
set num_threads=1
run

* Write rail and vref on a uniform grid
linearize v(rail) v(vref)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata refstart.dat v(rail) v(vref)
.endc
.end
