* cells of the stress test deck
.subckt front rfin rail vss wd=1u
xmult rfin rail vss pump w1={wd*2} ; the pump's diodes
XCAP rail VSS cap_cmim w=10u
+ l=10u
.ends front

.subckt pump in out gnd_local params: w1=1u
XD1 A1 A1 in A1 sg13_hv_pmos w={w1} l=0.5u ng=2
* inner diode, two copies by m on the kit device
XD2 out out a1 out sg13_hv_pmos
+ w=10u l=1u
+ ng=1 m=2
Mn1 out in gnd_local gnd_local sg13_hv_nmos w=1u l=1u
XR1 out in gnd_local rppd w=0.5u l=10u $ rail to input
Xwire a1 wire cparasitic c=1f
.ends
