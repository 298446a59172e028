* Power-good divider
.subckt divider rail vss vdiv pg

* Build the upper leg of three units
XRU1 rail upper1 vss rhigh w=0.5u l=750u b=0 m=1
XRU2 upper1 upper2 vss rhigh w=0.5u l=750u b=0 m=1
XRU3 upper2 vdiv vss rhigh w=0.5u l=750u b=0 m=1

* Build the lower leg of four units for a rising tap of 4/7
XRL1 vdiv lower1 vss rhigh w=0.5u l=750u b=0 m=1
XRL2 lower1 lower2 vss rhigh w=0.5u l=750u b=0 m=1
XRL3 lower2 lower3 vss rhigh w=0.5u l=750u b=0 m=1
XRL4 lower3 tap vss rhigh w=0.5u l=750u b=0 m=1

* Short the 1.2-unit hysteresis leg while pg is low
XRH tap vss vss rhigh w=0.5u l=900u b=0 m=1
XMSW tap pgb vss vss sg13_hv_nmos w=1u l=1u ng=1

* Invert pg for the switch gate
XMPI pgb pg rail rail sg13_hv_pmos w=0.3u l=0.5u ng=1
XMNI pgb pg vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1

* Speed up the divider
* The rhigh legs carry about 70 fF of their own per unit, so vdiv alone lags a rail falling at
* 0.11 V/us by 1.5 us. XCU (1.11 pF) and XCL (0.47 pF, plus about 80 fF of rhigh and gate on vdiv)
* put the capacitive tap at 0.627 with pg low and 0.690 with pg high, against 0.571 and 0.634 from
* the resistors. The surplus on XCU cancels the lag of the legs' own capacitance, so vdiv tracks
* 0.636 of a falling rail. Any larger surplus would lead on a fall, but would also store every fast
* rail change for the divider's 7 us and move the release by tens of millivolts.
XCU vdiv rail cap_cmim w=27.2u l=27.2u
XCL vdiv vss cap_cmim w=17.6u l=17.6u

* Step vdiv with pg
* XCX (111 fF) is 0.063 of the tap's capacitance, the same share as the resistive hysteresis step,
* so a pg edge moves vdiv at once to where the switched legs will hold it. The release is then
* regenerative, and nothing relaxes after an edge.
XCX vdiv pg cap_cmim w=8.55u l=8.55u

* Add wire loads
XCW1 vdiv vss cparasitic c=5f
XCW2 tap vss cparasitic c=2f
XCW3 pgb vss cparasitic c=2f
.ends divider
