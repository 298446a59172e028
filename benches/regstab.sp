* Regulator loop gain

* The locked reg_stability holds the loop to at least 45 degrees of phase margin at 0, 0.5 and
* 5 uA, with vout carrying its own capacitance alone and with 100 pF more.
.param iload=0 cout=0
Vrail rail 0 2.5

* Find the operating point by powering up
* A plain operating point landed in the soft start's current-limited state, or found none at
* ss, because the timer, the enable's hysteresis and the reference's own start-up each give the
* solver a second state. These node values start it in the released state, and where it still
* fails, optran runs the circuit for 1 ms from them, past the soft start and the release, and
* solves the operating point from where that ends.
.nodeset v(vref)=0.87 v(vbn)=0.58 v(xref.vbp)=1.75 v(xref.vgate)=0.66 v(xref.nsrc)=0.05
.nodeset v(vout)=1.2 v(drain)=1.2 v(xreg.fb)=0.856 v(xreg.en)=2.5 v(xreg.enb)=0.24
.nodeset v(xreg.dmirror)=1.85 v(xreg.dtail)=0.24 v(xreg.low)=0.26 v(xreg.tap)=1.35
.nodeset v(gate)={1.95 - 0.05*iload/1u} v(xreg.lag)={1.95 - 0.05*iload/1u}
.nodeset v(xreg.adapt)={0.38 + 0.015*iload/1u} v(xreg.lagbias)={0.38 + 0.015*iload/1u}
.nodeset v(xreg.lagsrc)=2.5 v(xreg.mirror)=1.9 v(xreg.sense)=0 v(xreg.sensesrc)=2.1
.nodeset v(xreg.tail)=0.28 v(xreg.timer)=2.5
Xref rail 0 vref vbn reference

* The regulator as its two cells, with the loop broken between the pass device's drain and vout
* VPROBE and IINJ are the two injections of the Tian probe. Both are zero in DC and transient, so
* the loop is closed there. Each side keeps its own load: the pass device's drain on drain, and
* the regulator's own capacitance, divider and pull-down, with the logic's load, on vout.
Xreg rail 0 vref vbn vout gate regulator_core
Xpass rail gate drain regulator_pass
VPROBE vout drain DC 0 AC 0
IINJ 0 vout DC 0 AC 0

* The logic's load, held off below 0.8 V as its power-on reset does in the other benches, so
* that the search for the operating point never drives vout below vss
Bload vout 0 I = {iload}*(1 + tanh((v(vout) - 0.8)/0.05))/2
Cout vout 0 {cout + 1e-18}
.control
set num_threads=1
optran 0 1 1 1u 1m 0
op
let vout_op = v(vout)
let vg_op = v(gate)
let ipass = -i(vprobe)
let irail = -i(vrail)
echo "vout_op = $&vout_op"
echo "vg_op = $&vg_op"
echo "ipass = $&ipass"
echo "irail = $&irail"
alter @vprobe[acmag] = 1
ac dec 20 10 1g
set vrun = $curplot
let v1 = v(vout)
let i1 = i(vprobe)
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let v2 = v(vout)
let i2 = i(vprobe)
let loop = -1/(1 - 1/(2*({$vrun}.i1*v2 - {$vrun}.v1*i2) + {$vrun}.v1 + i2))
let loop_mag = abs(loop)
let loop_ph = cph(loop)*180/pi
let gdc = loop_mag[0]
echo "gdc = $&gdc"

* Phase margin at the crossover
meas ac fc_hz when loop_mag=1 fall=1
meas ac phase_fc find loop_ph at=fc_hz
* Fold the unwrapped phase into -360 to 0 degrees, because cph can start a turn away
let phase_folded = phase_fc - 360*ceil(phase_fc/360)
let pm_deg = 180 + phase_folded
echo "pm_deg = $&pm_deg"
wrdata loop.dat loop_mag loop_ph
.endc
.end
