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

* Turn-on boost, lag node
* The stack charges the 7 pF shunt gate over microseconds, so a fast rail edge alone would
* overshoot by more than a volt. lag follows the rail with a 260 ns time constant, and XM4 opens
* once the rail outruns it by a PMOS threshold, which takes a slope above about 2.5 V/us.
* The -10 dBm charge is ten times slower. Note that lag and the gate of XM4 add about 3 pF to the
* rail on slow ramps. A smaller XCK lets lag ride up with the rail on a 5 ns edge.
XRK rail lag vss rppd w=0.5u l=170u b=0 m=1
XCK lag vss cap_cmim w=40u l=40u

* Turn-on boost, switch and level shift
* XM4 and the diodes move the shunt gate by 0.4 V within a few ns. The diodes keep the boost
* from lifting the gate while the rail is low, so after a fast start from 0 V the rail dips to
* no less than about 1.6 V and recovers within 20 us.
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
.ends clamp
