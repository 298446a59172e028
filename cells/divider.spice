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

* Add wire loads
XCW1 vdiv vss cparasitic c=5f
XCW2 tap vss cparasitic c=2f
XCW3 pgb vss cparasitic c=2f
.ends divider
