* Clamp current-voltage sweep

* Current fed into the rail
IFEED 0 rail DC 0
XDRIVE rail gate 0 clamp_drive
XSHUNT rail gate 0 clamp_shunt

.control
set num_threads=1

* Sweep in small steps from zero current, and print the rail at each figure's current
* Jumping between points with op fails at the slow corner and falls back to a transient
* op, whose gate node has not settled, so it returns a wrong rail without an error.
dc IFEED 0 2u 10n
meas dc v_100na find v(rail) at=100n
meas dc v_1ua find v(rail) at=1u
dc IFEED 0 1.1m 2u
meas dc v_400ua find v(rail) at=400u
meas dc v_1ma find v(rail) at=1m
.endc
.end
