* Power-good threshold noise
* Hold the rail near the rising threshold
* ngspice has no noise in transient, so this is an estimate from .noise at a static balance point.
VRAIL rail 0 1.5

* Reference and comparator, vdiv from a source at the balance point
XREF rail 0 vref vbn reference
XCMP rail 0 vin vref vbn pg comparator
VIN vin 0 0.85 ac 1
CLOAD pg 0 20f
.nodeset v(xref.vbp)=0.825 v(vbn)=0.549 v(vref)=0.851
* The nodeset picks the started state of the reference, from a tt ramp.

* Divider alone on a quiet rail of its own, pg held low
VDIVRAIL divrail 0 1.5 ac 1
XDIV divrail 0 vdiv pglow divider
VPG pglow 0 0

.control
set num_threads=1

* Check that the reference started
op
let vref_started = v(vref)
echo "vref = $&vref_started"

* Find the balance of the input pair
dc vin 0.80 0.90 0.05m
meas dc vbalance when v(xcmp.first)=v(xcmp.mirror)
alter vin dc = $&vbalance

* Take the low-frequency gain to the first stage
ac lin 1 1 1
let gain = abs(v(xcmp.first))
echo "cmp_gain = $&gain"

* Integrate the noise at the first stage and at vdiv
noise v(xcmp.first) vin dec 20 1 1g
let cmp_uv = 1e6*onoise_total/ac1.gain
set cmp_value = $&cmp_uv
echo "cmp_noise_uv = $&cmp_uv"
noise v(vref) vin dec 20 1 1g
let ref_uv = 1e6*onoise_total
echo "ref_noise_uv = $&ref_uv"
noise v(vdiv) vdivrail dec 20 1 1g
let div_uv = 1e6*onoise_total
echo "div_noise_uv = $&div_uv"
let thresh_noise_mv = 1e-3*sqrt($cmp_value^2 + div_uv^2)*7/4
echo "thresh_noise_mv = $&thresh_noise_mv"
.endc
.end
