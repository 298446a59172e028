* Rail clamp
.subckt clamp rail vss

* Gate stack, two diodes with their bodies on vss
* L = 30 um puts them in moderate inversion at the 30 to 80 nA set by the pull-down, which trims
* the spread of their Vgs over the corners and keeps the stack current at 1.8 V low.
XM1 rail rail middle vss sg13_hv_nmos w=0.5u l=30u ng=1
XM2 middle middle gate vss sg13_hv_nmos w=0.5u l=30u ng=1

* Gate pull-down, about 15 Mohm of rhigh in five units
* It fixes the stack current at onset near 30 nA. Its negative TC raises that current when hot,
* which lifts the onset at the fast, hot corner.
XR1 gate pull1 vss rhigh w=0.5u l=1000u b=0 m=1
XR2 pull1 pull2 vss rhigh w=0.5u l=1000u b=0 m=1
XR3 pull2 pull3 vss rhigh w=0.5u l=1000u b=0 m=1
XR4 pull3 pull4 vss rhigh w=0.5u l=1000u b=0 m=1
XR5 pull4 vss vss rhigh w=0.5u l=1000u b=0 m=1

* Shunt, 40 fingers of 50 um
* 2000 um keeps 1 uA to 3 mA within about 0.4 V of gate swing. L = 0.6 um is the shortest
* length rated for 3.3 V on the gate.
XM3 rail gate vss vss sg13_hv_nmos w=2000u l=0.6u ng=40

* Rail-to-gate coupling
* The stack moves the gate with a time constant near 100 us, far too slow for +10 dBm arriving
* on a charged rail. XCC (1.6 pF) and the shunt's own Cgd give the gate about half of any fast
* rail change against its 2 pF, which is the slope of the stack's DC gate curve, so the shunt
* follows its DC characteristic on a step instead of waiting for the stack.
XCC rail gate cap_cmim w=33u l=33u

* Gate hold during a charge from zero
* On a slow charge XCC would lift the gate by half the rail while the stack's DC gate is still
* near 0 V, and the shunt would stop the charge near 1 V. XMH holds the gate at vss until XMI
* sees the stack's middle node at 0.55 to 0.75 V, which the rail reaches at 1.3 V (fast, hot)
* to 1.7 V (slow, cold), about where the DC gate curve starts. The hold node has no DC path from
* the rail, so the hold draws no idle current. XCH charges it as the rail rises and XMI
* discharges it.
XCH rail hold cap_cmim w=12u l=12u
XMH gate hold vss vss sg13_hv_nmos w=10u l=1u ng=1
XMI hold middle vss vss sg13_hv_nmos w=2u l=2u ng=1

* Turn-on boost, lag node
* lag follows the rail with a 260 ns time constant, and XM4 opens once the rail outruns it by a
* PMOS threshold, which takes a slope above about 2.5 V/us. It serves +10 dBm from a discharged
* rail, where the hold delays the coupling. The -10 dBm charge rises at 1 V/us at most.
* Note that lag and the gate of XM4 add about 3 pF to the rail on slow ramps.
XRK rail lag vss rppd w=0.5u l=170u b=0 m=1
XCK lag vss cap_cmim w=40u l=40u

* Turn-on boost, switch and level shift
* XM4 and the diodes move the shunt gate by 0.4 V within a few ns. The diodes keep the boost
* from lifting the gate while the rail is low, so after a fast start from 0 V the boost holds
* the rail at 1.8 to 2.4 V over the corners for some microseconds, until lag catches up.
XM4 boost lag rail rail sg13_hv_pmos w=200u l=0.5u ng=20
XM5 boost boost level vss sg13_hv_nmos w=100u l=0.6u ng=10
XM6 level level gate vss sg13_hv_nmos w=100u l=0.6u ng=10

* Wire loads
XCW1 rail vss cparasitic c=20f
XCW2 middle vss cparasitic c=5f
XCW3 gate vss cparasitic c=20f
XCW4 lag vss cparasitic c=10f
XCW5 boost vss cparasitic c=10f
XCW6 level vss cparasitic c=5f
XCW7 hold vss cparasitic c=5f
.ends clamp
