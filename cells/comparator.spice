* Power-good comparator
.subckt comparator rail vss vdiv vref vbn pg

* Tail at several times the core current
* The pair must follow vdiv on a rail that falls at 0.15 V/us, so the first stage runs on about
* 220 nA (iq_2v0 rose from 387 to 573 nA). The short channel keeps the gate load on vbn small,
* because the reference starts within a 10 us ramp only with little load there.
XMT tail vbn vss vss sg13_hv_nmos w=8u l=1u ng=1

* Compare vdiv with vref
XM1 mirror vdiv tail vss sg13_hv_nmos w=1u l=2u ng=1
XM2 first vref tail vss sg13_hv_nmos w=1u l=2u ng=1

* Load the pair with a PMOS mirror, diode on the vdiv side
XMP4 mirror mirror rail rail sg13_hv_pmos w=2u l=2u ng=1
XMP5 first mirror rail rail sg13_hv_pmos w=2u l=2u ng=1

* Amplify with a small PMOS against a sink of about twice the core current
* first carries no capacitor to vss, so it follows a falling rail instead of holding MP6 off.
* MN6 has a short channel for the same reason as the tail.
XMP6 second first rail rail sg13_hv_pmos w=4u l=1u ng=1
XMN6 second vbn vss vss sg13_hv_nmos w=1u l=1u ng=1

* Hold pg low on a fast rail ramp
* Before the bias is up, nothing drives second. CS lifts it with the rail, so pg stays low until
* the pair has a valid vref to compare. Biased, MN6 outruns CS by far.
XCS second rail cap_cmim w=3.6u l=3.6u

* Buffer second with a starved inverter
* second crosses the inverter threshold on tens of nanoamps, so the first inverter runs on long
* channels to keep its crowbar current low. The next two switch on sharp edges.
XMP8 pgslow second rail rail sg13_hv_pmos w=0.3u l=4u ng=1
XMN8 pgslow second vss vss sg13_hv_nmos w=0.3u l=4u ng=1
XMP9 pgbar pgslow rail rail sg13_hv_pmos w=0.5u l=0.5u ng=1
XMN9 pgbar pgslow vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1

* Hold the buffer in its pg-low state on a fast rail ramp
* Below about 0.9 V the inverters barely conduct, and the divider's feedback cmim drags pg up
* with vdiv. CB lifts pgbar with the rail and CG holds pgslow down, so MN7 sinks that current.
XCG pgslow vss cap_cmim w=3u l=3u
XCB pgbar rail cap_cmim w=3u l=3u

* Drive pg rail to rail into the divider's feedback cmim and the chip's input
XMP7 pg pgbar rail rail sg13_hv_pmos w=1u l=0.5u ng=1
XMN7 pg pgbar vss vss sg13_hv_nmos w=2u l=0.6u ng=1

* Add wire loads
XCW1 tail vss cparasitic c=2f
XCW2 mirror vss cparasitic c=2f
XCW3 first vss cparasitic c=2f
XCW4 second vss cparasitic c=2f
XCW5 pgslow vss cparasitic c=2f
XCW6 pgbar vss cparasitic c=2f
XCW7 pg vss cparasitic c=5f
.ends comparator
