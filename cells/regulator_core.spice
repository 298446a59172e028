* 1.2 V regulator: everything but the pass device, which it drives at gate
.subckt regulator_core rail vss vref vbn vout gate

* Divide the rail for the enable window
* XMSW shorts XRB while the regulator is off, so the tap is 0.515 of a rising rail and 0.540 of
* a falling one. The on level is about 1.6 to 1.8 V and the off level 1.5 to 1.6 V over the
* corners, both following vref. The on level sits low so that the soft start runs while the
* -10 dBm pump still has current to spare and is over by 25 us at ss.
XRT rail tap vss rhigh w=0.5u l=12883u b=0 m=1
XRM tap low vss rhigh w=0.5u l=13702u b=0 m=1
XRB low vss vss rhigh w=0.5u l=1415u b=0 m=1
XMSW low enb vss vss sg13_hv_nmos w=1u l=1u ng=1

* Speed up the tap
* The legs carry about 3 pF of their own, so the tap alone lags a fast rail by tens of
* microseconds. XCU and XCLO set the same ratio on capacitance, and XCX adds the hysteresis step
* when en switches.
XCU rail tap cap_cmim w=47u l=47u
XCLO tap vss cap_cmim w=44.3u l=44.3u
XCX tap en cap_cmim w=10.3u l=10.3u

* Compare the tap with vref, enb high while the tap is below
* XDT runs at about 38 nA, so enb falls within 3 us of the rail passing the on level.
XDT dtail vbn vss vss sg13_hv_nmos w=2u l=4u ng=1
XD1 enb tap dtail vss sg13_hv_nmos w=1u l=2u ng=1
XD2 dmirror vref dtail vss sg13_hv_nmos w=1u l=2u ng=1
XD3 dmirror dmirror rail rail sg13_hv_pmos w=1u l=2u ng=1
XD4 enb dmirror rail rail sg13_hv_pmos w=1u l=2u ng=1

* Start off on a fast rail
* Before vbn is up nothing drives enb. XCS lifts it with the rail, and XCG holds en down.
XCS enb rail cap_cmim w=2u l=2u
XCG en vss cap_cmim w=3u l=3u

* Invert enb
* The weak PMOS keeps the crowbar current low while enb crosses on nanoamps. The strong NMOS
* drops en, and so turns the pass off, as soon as enb rises past XMPD's threshold, so that XMPD
* never fights a conducting pass at turn-off.
XIP en enb rail rail sg13_hv_pmos w=0.3u l=4u ng=1
XIN en enb vss vss sg13_hv_nmos w=0.3u l=1u ng=1

* Own output capacitance
* XCOUT is 20 pF: at 30 pF its charge at enable held the -10 dBm rail below its settled value past
* 30 us at ss.
XCOUT vout vss cap_cmim w=115u l=115u

* Divide vout by 1.394
* The ratio puts vout inside its window at ss under mismatch and at ff with 5 uA.
XR1 vout fb vss rhigh w=0.5u l=4330u b=0 m=1
XR3 fb vss vss rhigh w=0.5u l=11000u b=0 m=1
XCFF vout fb cap_cmim w=34u l=34u

* Error amplifier driving the pass gate
* XMA1S compares the soft start's current sense with vref beside fb, so the larger of the two is
* regulated.
XMT0 tail vbn vss vss sg13_hv_nmos w=1.4u l=4u ng=1
XMA1 mirror fb tail vss sg13_hv_nmos w=4u l=2u ng=1
XMA1S mirror sense tail vss sg13_hv_nmos w=4u l=2u ng=1
XMA2 gate vref tail vss sg13_hv_nmos w=4u l=2u ng=1
XMA3 mirror mirror rail rail sg13_hv_pmos w=2u l=2u ng=1
XMA4 gate mirror rail rail sg13_hv_pmos w=2u l=2u ng=1

* Add a tail that follows the load
* XMS2 passes about 1/400 of the pass current and XMT1 mirrors it 32 times, so the tail grows by
* about a twelfth of the load.
XMS2 adapt gate rail rail sg13_hv_pmos w=0.15u l=15u ng=1
XMD adapt adapt vss vss sg13_hv_nmos w=0.5u l=2u ng=1
XMT1 tail adapt vss vss sg13_hv_nmos w=16u l=2u ng=1

* Lag network on the pass gate
* XCL ties the gate to a diode node whose conductance follows the load, so the gate has a pole
* and a zero that both move with the load current while the output pole stays dominant. The
* diode's bias comes from adapt through XRLF and XCLF (13 us), because a bias that followed the
* gate within the loop's band would cancel the zero. XMLS at 8 times XMD keeps the phase margin
* above 50 degrees at ff with 5 uA and no capacitance on vout beyond XCOUT. XMLF0 keeps the lag
* diode biased with no load, where adapt carries tens of picoamps. At half its width the margin
* at ff with no load and nothing on vout beyond XCOUT was 23 degrees.
XCL gate lag cap_cmim w=28u l=28u
XML lag lag lagsrc rail sg13_hv_pmos w=0.15u l=2u ng=1
XMLS lag lagbias vss vss sg13_hv_nmos w=4u l=2u ng=1
XMLF0 lag vbn vss vss sg13_hv_nmos w=0.3u l=25u ng=1
XRLF adapt lagbias vss rhigh w=0.5u l=4000u b=0 m=1
XCLF lagbias vss cap_cmim w=26u l=26u

* Limit the lag diode's current
* On a load step the gate falls fast. XMLX, a copy of the amplifier's mirror, lets the lag node
* fall with it instead of holding XCL, so the amplifier need not discharge XCL before the pass
* current rises. The droop at ff fell from 66 to 40 mV.
* During the soft start the mirror idles at the rail, and an unheld lag node let the gate fall
* far past the current limit (7 uA for 3 us). XMLXS ties XML to the rail until the release.
XMLX lagsrc mirror rail rail sg13_hv_pmos w=2u l=2u ng=1
XMLXS lagsrc timer rail rail sg13_hv_pmos w=0.5u l=0.5u ng=1

* Limit the pass current during the soft start
* One pass finger feeds XRS, so sense reaches vref when the pass carries 10 x vref/XRS, about
* 2.8 uA. vref over a precision poly resistor moves by -5 % at ss and +6 % at ff. XMREL cuts the
* sense at the release, so it costs nothing afterwards.
XMREL sensesrc timer rail rail sg13_hv_pmos w=1u l=0.5u ng=1
XMS3 sense gate sensesrc rail sg13_hv_pmos w=0.4u l=1u ng=1
XRS sense vss vss rppd w=0.5u l=5800u b=0 m=1

* Release the limit 120 to 290 us after the enable, latest at ss on a 3.3 V rail
* XRTM and XCT (20 Mohm, 5 pF) lift timer toward the rail. XMREL and XMLXS turn off near the rail
* less 0.7 V, after the soft start at every corner. XMTS cuts XRTM while XMTR holds timer down, so
* that the timer draws nothing while the regulator is off (90 nA at 1.8 V without it). Hung from en
* instead, XRTM held en up through the inverter's drain diode when the rail fell, and the regulator
* did not turn off at ff.
XMTS timersrc enb rail rail sg13_hv_pmos w=0.3u l=0.5u ng=1
XRTM timersrc timer vss rhigh w=0.5u l=7350u b=0 m=1
XCT timer vss cap_cmim w=58u l=58u
XMTR timer enb vss vss sg13_hv_nmos w=0.3u l=1u ng=1

* Turn the pass off and empty vout while disabled
* XMOFFL lifts the lag node with the gate, so XCL holds no charge that the amplifier must
* remove at the enable.
XMOFF gate en rail rail sg13_hv_pmos w=0.5u l=0.5u ng=1
XMOFFL lag en rail rail sg13_hv_pmos w=0.3u l=0.5u ng=1
XMPD vout enb vss vss sg13_hv_nmos w=1u l=1u ng=1

* Add wire loads
XCW1 tap vss cparasitic c=5f
XCW2 enb vss cparasitic c=3f
XCW3 en vss cparasitic c=5f
XCW4 gate vss cparasitic c=3f
XCW5 fb vss cparasitic c=3f
XCW6 tail vss cparasitic c=2f
XCW7 mirror vss cparasitic c=2f
XCW8 lag vss cparasitic c=2f
XCW9 sense vss cparasitic c=3f
XCW10 timer vss cparasitic c=2f
.ends regulator_core
