* Alfrec clamp loop stability

* The clamp's drive and shunt are cells of their own, extracted apart, so the loop is broken
* between them on the drawn clamp too.

* Multiplier output, a current feed behind its output resistance
* Runs of the multiplier with its rail held through 10 ohm (typical, 2.5 us from a preset rail)
* give 233 kohm between 1.8 and 2.4 V at -10 dBm, 221 kohm between 2.2 and 2.8 V at -5 dBm and
* 150 kohm between 2.6 and 3.2 V at +10 dBm, so the multiplier is close to a current source.
* The overdrive runs settle where the clamp's DC curve takes 390 to 400 uA, near the held-rail
* figure, but each overdrive or charge run gives a single settled point, so the held-rail runs set
* ROUT at 200 kohm. The phase margin moves by less than 10 degrees between 50 kohm and 1 Mohm.
* The far end of ROUT is set to the rail times (1 + ROUT/RLOAD) below, so that ROUT carries the
* load current and the clamp carries iclamp.
IFEED 0 rail DC {iclamp}
ROUT rail far 200k
VFAR far 0 DC {vdd}
RLOAD rail 0 1meg
CLOAD rail 0 10p

* Step of a tenth of iclamp for the cross-check, with 10 ns edges
ISTEP 0 rail DC 0 PULSE(0 {0.1*iclamp} 2u 10n 10n 1 2)

* Clamp with its loop broken at the shunt gate
* VPROBE and IPROBE are the two injections of the Tian probe. Both sides keep their own load
* (the drive network on gate, the shunt's gate capacitance on probe). Both are zero in DC and
* transient, so the loop is closed there.
Xdrive rail gate 0 clamp_drive
Xshunt rail probe 0 clamp_shunt
VPROBE probe gate DC 0 AC 0
IPROBE 0 probe DC 0 AC 0

.control
set num_threads=1

* Set ROUT's far end so that it feeds the load
let ratio = 1 + 200k/1meg
op
let far = v(rail)*ratio
alter vfar dc = $&far
op
let far = v(rail)*ratio
alter vfar dc = $&far
op
let far = v(rail)*ratio
alter vfar dc = $&far
op
let vrail_op = v(rail)
let vgate_op = v(gate)
echo "vrail_op = $&vrail_op"
echo "vgate_op = $&vgate_op"

* Inject a voltage, then a current
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1k 10g
set voltage_run = $curplot
let v1 = v(probe)
let i1 = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 10g
let v2 = v(probe)
let i2 = i(vprobe)

* Combine the two runs into the loop gain
* With i the current through VPROBE from probe to gate, T is positive at DC for negative
* feedback, so the phase margin is 180 degrees plus its phase where |T| = 1.
let loop = -1/(1 - 1/(2*({$voltage_run}.i1*v2 - {$voltage_run}.v1*i2) + {$voltage_run}.v1 + i2))
let loop_mag = abs(loop)
let loop_phase = cph(loop)*180/pi
let gain_dc = loop_mag[0]
echo "gain_dc = $&gain_dc"
meas ac fc_hz when loop_mag=1 fall=1
meas ac phase_fc find loop_phase at=fc_hz
let pm_deg = 180 + phase_fc
echo "pm_deg = $&pm_deg"

* Step iclamp up by a tenth with the loop closed
* Five periods of fc after the step any ringing of the loop has died out, while the slow part
* set by the coupling and the stack has barely moved, so the overshoot is read against the rail
* there, and the slow part against the settled rail.
let tfast = 2e-6 + 5/fc_hz
set tfast_value = "$&tfast"
tran 1n 40u
meas tran vbefore avg v(rail) from=1u to=2u
meas tran vpeak max v(rail) from=2u to=$tfast_value
meas tran vfast find v(rail) at=$tfast_value
meas tran vfirst avg v(rail) from=30u to=35u
meas tran vsecond avg v(rail) from=35u to=40u
let vfinal = (vfirst + vsecond)/2
let overshoot = 100*(vpeak - vfast)/(vfast - vbefore)
let step_overshoot_pct = (overshoot + abs(overshoot))/2
let step_tail_pct = 100*(vfast - vfinal)/(vfinal - vbefore)
let step_drift_pct = 100*(vsecond - vfirst)/(vfinal - vbefore)
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "step_tail_pct = $&step_tail_pct"
echo "step_drift_pct = $&step_drift_pct"
.endc
.end
