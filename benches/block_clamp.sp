* Clamp alone at a fed current

* current fed into the rail
IFEED 0 rail DC 0
XDRIVE rail gate 0 clamp_drive
XSHUNT rail gate 0 clamp_shunt

.control
set num_threads=1

* Sweep in small steps from zero current, as in the clamp I-V bench
dc IFEED 0 110u 100n
meas dc vrail_100ua find v(rail) at=100u
.endc
.end
