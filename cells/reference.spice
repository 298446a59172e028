* Nanoamp reference
.subckt reference rail vss vref vbn

* Mirror the core current, one unit finger a device
XMP1 vbp vbp rail rail sg13_hv_pmos w=2u l=4u ng=1
XMP2 vbn vbp rail rail sg13_hv_pmos w=2u l=4u ng=1

* Set about 38 nA a branch in the beta multiplier, K = 8
XMN1 vbn vbn vss vss sg13_hv_nmos w=2u l=4u ng=1
XMN2 vbp vbn nsrc vss sg13_hv_nmos w=16u l=4u ng=8
XR1 nsrc vss vss rppd w=0.5u l=3300u b=0 m=1

* Compensate the rail ramp
* While the rail ramps, vbp's capacitance to vss takes extra current from MP1 and the core runs hot.
* CN feeds the same slope into R1, which cancels it to within 1% at 0.33 V/us.
XCN rail nsrc cap_cmim w=3.5u l=3.5u

* Form vref at four times the core current
XMP3 vref vbp rail rail sg13_hv_pmos w=8u l=4u ng=4
* The PTAT drop across R2 offsets most of the fall of Vgs with temperature
XR2 vref vgate vss rppd w=0.5u l=3100u b=0 m=1
XMN3 vgate vgate vss vss sg13_hv_nmos w=2u l=4u ng=1

* Start the core on a slow ramp
* The leaker's gate stays on vss. On a bias node its gate-to-well capacitance would inject the rail's slope.
XML kick vss rail rail sg13_hv_pmos w=0.15u l=800u ng=1
* On a fast rail edge the leaker's channel charge is drawn from kick, which fell to -1.5 V at 100 V/us
* and put 4.8 V across the leaker. CL supplies that charge from the rail instead.
XCL rail kick cap_cmim w=10u l=10u
* CL lifts kick with a fast rail as well, so MK pulls vbp beside MKF. MD is short so that it empties
* kick as soon as vref rises. At l=4u MK held the core flat out after MKF had let go, and on a 3.3 V
* ramp in 10 us at ss and 0 C vref overshot 8% in some mismatch samples.
XMD kick vref vss vss sg13_hv_nmos w=0.3u l=1.5u ng=1
XMK vbp kick vss vss sg13_hv_nmos w=0.5u l=1u ng=1

* Start the core on a fast ramp
* CK lifts bump with the rail. It has its own node so that the leaker does not load the coupling.
XCK rail bump cap_cmim w=5u l=5u
* MDF is short so that it empties CK while vref is still rising. At l=4u, on a 3.3 V ramp in 10 us at
* ss and 0 C, it held MKF on until vref had reached its final value, and the overdriven core then
* lifted vref 8% above it.
XMDF bump vref vss vss sg13_hv_nmos w=0.3u l=1.5u ng=1
XMKF vbp bump vss vss sg13_hv_nmos w=0.5u l=1u ng=1

* Fill vbn until the core carries its own current
* The kicks let go once vref is up. With the comparator's and the regulator's tails on vbn, the core
* was then left to lift vbn on its own nanoamps, and vref sagged 20% on a 10 us ramp at ss.
* short is high while an eighth of the PMOS current exceeds half of MN1's, which holds only below
* the operating point, where MN2 carries up to eight times MN1's current. MH then fills vbn.
XMSP short vbp rail rail sg13_hv_pmos w=0.5u l=8u ng=1
XMSN short vbn vss vss sg13_hv_nmos w=1u l=4u ng=1
XMIP fillb short rail rail sg13_hv_pmos w=0.3u l=1u ng=1
XMIN fillb short vss vss sg13_hv_nmos w=0.3u l=1u ng=1
XMH vbn fillb rail rail sg13_hv_pmos w=0.3u l=2u ng=1

* Add wire loads
XCW1 vref vss cparasitic c=5f
XCW2 vbn vss cparasitic c=5f
XCW3 vbp vss cparasitic c=3f
XCW4 vgate vss cparasitic c=2f
XCW5 kick vss cparasitic c=2f
XCW6 bump vss cparasitic c=2f
XCW7 short vss cparasitic c=2f
XCW8 fillb vss cparasitic c=2f
.ends reference
