* Power-good comparator
.subckt comparator rail vss vdiv vref vbn pg

* Copy the core's diode into the tail
XMT tail vbn vss vss sg13_hv_nmos w=2u l=4u ng=1

* Compare vdiv with vref on a small pair to keep vref's gate load low
XM1 mirror vdiv tail vss sg13_hv_nmos w=1u l=2u ng=1
XM2 first vref tail vss sg13_hv_nmos w=1u l=2u ng=1

* Load the pair with a PMOS mirror, diode on the vdiv side
XMP4 mirror mirror rail rail sg13_hv_pmos w=2u l=2u ng=1
XMP5 first mirror rail rail sg13_hv_pmos w=2u l=2u ng=1

* Amplify with a wide PMOS against a weak sink
* The sink is half the tail, and the PMOS still wins from a 0.9 V rail
XMP6 second first rail rail sg13_hv_pmos w=8u l=1u ng=2
XMN6 second vbn vss vss sg13_hv_nmos w=1u l=4u ng=1

* Hold the default state on a fast rail ramp
* Before the bias is up, MP6's gate capacitance drags first towards the rail, which would float pg high.
* CF holds first near vss instead, so pg stays low until the input pair has a valid vref to compare.
XCF first vss cap_cmim w=7u l=7u

* Drive pg rail to rail
XMP7 pg second rail rail sg13_hv_pmos w=1u l=0.5u ng=1
XMN7 pg second vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* Add wire loads
XCW1 tail vss cparasitic c=2f
XCW2 mirror vss cparasitic c=2f
XCW3 first vss cparasitic c=2f
XCW4 second vss cparasitic c=2f
XCW5 pg vss cparasitic c=5f
.ends comparator
