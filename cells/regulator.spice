* 1.2 V regulator
.subckt regulator rail vss vref vbn vout

* Divide the rail for the enable window, 7:5:2 units
* The 2-unit leg is shorted while the regulator is off, so the tap is 5/12 of the rail rising
* (on near 2.05 V) and 7/14 falling (off near 1.7 V).
XRU1 rail u1 vss rhigh w=0.5u l=2000u b=0 m=1
XRU2 u1 u2 vss rhigh w=0.5u l=2000u b=0 m=1
XRU3 u2 u3 vss rhigh w=0.5u l=2000u b=0 m=1
XRU4 u3 u4 vss rhigh w=0.5u l=2000u b=0 m=1
XRU5 u4 u5 vss rhigh w=0.5u l=2000u b=0 m=1
XRU6 u5 u6 vss rhigh w=0.5u l=2000u b=0 m=1
XRU7 u6 tap vss rhigh w=0.5u l=2000u b=0 m=1
XRL1 tap l1 vss rhigh w=0.5u l=2000u b=0 m=1
XRL2 l1 l2 vss rhigh w=0.5u l=2000u b=0 m=1
XRL3 l2 l3 vss rhigh w=0.5u l=2000u b=0 m=1
XRL4 l3 l4 vss rhigh w=0.5u l=2000u b=0 m=1
XRL5 l4 low vss rhigh w=0.5u l=2000u b=0 m=1
XRH1 low h1 vss rhigh w=0.5u l=2000u b=0 m=1
XRH2 h1 vss vss rhigh w=0.5u l=2000u b=0 m=1
XMSW low enb vss vss sg13_hv_nmos w=1u l=1u ng=1

* Speed up the enable tap
* The 14 units carry about 2.7 pF of their own, so the tap alone lags a fast rail by tens of
* microseconds. XCU and XCLO set the same 5/12 ratio on capacitance, trimmed against the legs'
* own load, and XCX (to en) adds the hysteresis step at once when en switches.
XCU rail tap cap_cmim w=47u l=47u
XCLO tap vss cap_cmim w=45u l=45u
XCX tap en cap_cmim w=22u l=22u

* Compare the tap with vref
XDT dtail vbn vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XD1 dmirror tap dtail vss sg13_hv_nmos w=1u l=2u ng=1
XD2 dfirst vref dtail vss sg13_hv_nmos w=1u l=2u ng=1
XD3 dmirror dmirror rail rail sg13_hv_pmos w=1u l=2u ng=1
XD4 dfirst dmirror rail rail sg13_hv_pmos w=1u l=2u ng=1
XD5 dsecond dfirst rail rail sg13_hv_pmos w=1u l=1u ng=1
XD6 dsecond vbn vss vss sg13_hv_nmos w=0.3u l=4u ng=1

* Hold the regulator off on a fast rail ramp
* Before vbn is up nothing drives dsecond. XCS lifts it with the rail, and XCG and XCB keep the
* buffer in its off state, as in the power-good comparator.
XCS dsecond rail cap_cmim w=3u l=3u
XCG enslow vss cap_cmim w=3u l=3u
XCB enb rail cap_cmim w=3u l=3u

* Buffer the enable, the first inverter starved
XI1P enslow dsecond rail rail sg13_hv_pmos w=0.3u l=4u ng=1
XI1N enslow dsecond vss vss sg13_hv_nmos w=0.3u l=4u ng=1
XI2P enb enslow rail rail sg13_hv_pmos w=0.5u l=0.5u ng=1
XI2N enb enslow vss vss sg13_hv_nmos w=0.3u l=0.5u ng=1
XI3P en enb rail rail sg13_hv_pmos w=1u l=0.5u ng=1
XI3N en enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* Filter vref for the loop
* The loop's input pairs switch on and off with the regulator. The filter takes their kick, so
* vref, which the power-good comparator shares, does not.
XRF vref vfilt vss rhigh w=0.5u l=4000u b=0 m=1
XCF vfilt vss cap_cmim w=18u l=18u

* Pass device, loop probe and own output capacitance
* Vprobe is zero in DC and transient. The stability bench breaks the loop there by injecting
* through it, and benches read the pass current from it.
XMP drain gate rail rail sg13_hv_pmos w=2u l=0.5u ng=1
Vprobe vout drain dc 0
XCOUT vout vss cap_cmim w=141u l=141u

* Divide vout, 31 units for a ratio of 1.409
* fbready sits 3 % above fb, so the soft start hands over at 97 % of the set point.
XR1A vout fbready vss rhigh w=0.5u l=8320u b=0 m=1
XR1B fbready fb vss rhigh w=0.5u l=680u b=0 m=1
XR3 fb vss vss rhigh w=0.5u l=22000u b=0 m=1
XCFF vout fb cap_cmim w=48u l=48u

* Error amplifier, driving the pass gate directly
XMT0 t0 vbn vss vss sg13_hv_nmos w=0.6u l=4u ng=1
XMT0S tail ready t0 vss sg13_hv_nmos w=1u l=0.5u ng=1
XMT1 t1 adapt vss vss sg13_hv_nmos w=12u l=2u ng=1
XMT1S tail ready t1 vss sg13_hv_nmos w=2u l=0.5u ng=1
XMA1 mirror fb tail vss sg13_hv_nmos w=4u l=2u ng=1
XMA2 gate vfilt tail vss sg13_hv_nmos w=4u l=2u ng=1
XMA3 mirror mirror rail rail sg13_hv_pmos w=2u l=2u ng=1
XMA4 gate mirror rail rail sg13_hv_pmos w=2u l=2u ng=1

* Bias the tail from a copy of the pass current
* XMS2 passes about 1/107 of the pass current and XMSA takes a quarter of that into adapt, so the
* tail is 10 nA plus about 1/18 of the load. XMS2 is short to keep the gate's load small.
XMS2W sensesw enb rail rail sg13_hv_pmos w=1u l=0.5u ng=1
XMS2 sense gate sensesw rail sg13_hv_pmos w=0.15u l=3.75u ng=1
XMSA adapt vss sense rail sg13_hv_pmos w=0.5u l=1u ng=1
XMSB vss vss sense rail sg13_hv_pmos w=1.5u l=1u ng=1
XMD adapt adapt vss vss sg13_hv_nmos w=0.5u l=2u ng=1

* Lag network on the pass gate
* XCL ties the gate to a diode node whose conductance follows the load, so the gate has a pole
* and a zero that both move with the load current while the output pole stays dominant. The
* diode is biased at about 1/30 of the tail, for a gain of about 15 above the zero. Its bias
* comes from adapt through XRLF and XCLF (13 us), because a bias that followed the gate within
* the loop's band would cancel the zero. The lag node follows the rail through its PMOS diode,
* so the gate follows a rail step.
XCL gate lag cap_cmim w=28u l=28u
XML lag lag lagsrc rail sg13_hv_pmos w=0.15u l=0.5u ng=1
XMLS lag lagbias vss vss sg13_hv_nmos w=0.6u l=2u ng=1
XMLF0 lag vbn vss vss sg13_hv_nmos w=0.15u l=25u ng=1
XRLF adapt lagbias vss rhigh w=0.5u l=4000u b=0 m=1
XCLF lagbias vss cap_cmim w=26u l=26u

* Limit the lag diode to twice its bias
* On a load step the gate falls fast. The limit lets the lag node fall with it instead of holding
* XCL, so the amplifier need not recharge XCL before the pass current rises. XMLX is in triode
* at the bias current.
XMLX lagsrc laglimit rail rail sg13_hv_pmos w=3u l=1u ng=1
XMLKP laglimit laglimit rail rail sg13_hv_pmos w=0.5u l=1u ng=1
XMLK laglimit lagbias vss vss sg13_hv_nmos w=1.2u l=2u ng=1
XMLK0 laglimit vbn vss vss sg13_hv_nmos w=0.15u l=12.5u ng=1

* Turn the pass off and empty vout while disabled
XMOFF gate en rail rail sg13_hv_pmos w=0.5u l=0.5u ng=1
XMPD vout enb vss vss sg13_hv_nmos w=1u l=1u ng=1

* Latch the end of the soft start
* ready is cleared while disabled and set by the ready comparator. XCRY and XCRB slow its edges
* to a few nanoseconds. Left bare, the latch flipped in picoseconds and stopped the solver.
XL1P readyb ready rail rail sg13_hv_pmos w=0.3u l=4u ng=1
XL1N readyb ready vss vss sg13_hv_nmos w=0.3u l=1u ng=1
XL2P ready readyb rail rail sg13_hv_pmos w=0.3u l=1u ng=1
XL2N ready readyb vss vss sg13_hv_nmos w=0.3u l=1u ng=1
XCRY ready vss cap_cmim w=4.5u l=4.5u
XCRB readyb vss cap_cmim w=4.5u l=4.5u
XLR ready enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XLS1 readyb rfirst setpath vss sg13_hv_nmos w=1u l=0.5u ng=1
XLS2 setpath en vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* Compare fbready with vfilt during the soft start
* rfirst drives the latch directly. It is held low while disabled and high once ready, so no
* gate is left floating.
XRT rt2 vbn vss vss sg13_hv_nmos w=1u l=4u ng=1
XRTS1 rt1 en rt2 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XRTS2 rtail readyb rt1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XRA rmirror fbready rtail vss sg13_hv_nmos w=1u l=2u ng=1
XRB rfirst vfilt rtail vss sg13_hv_nmos w=1u l=2u ng=1
XR3P rmirror rmirror rail rail sg13_hv_pmos w=1u l=2u ng=1
XR4P rfirst rmirror rail rail sg13_hv_pmos w=1u l=2u ng=1
XRD1 rfirst enb vss vss sg13_hv_nmos w=0.3u l=0.5u ng=1
XRU2 rfirst readyb rail rail sg13_hv_pmos w=0.3u l=0.5u ng=1

* Force vfilt across rppd during the soft start
XVT vt2 vbn vss vss sg13_hv_nmos w=1u l=4u ng=1
XVTS1 vt1 en vt2 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XVTS2 vtail readyb vt1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1
XV1 vdrive vsense vtail vss sg13_hv_nmos w=2u l=2u ng=1
XV2 vmirror vfilt vtail vss sg13_hv_nmos w=2u l=2u ng=1
XV3 vmirror vmirror rail rail sg13_hv_pmos w=1u l=2u ng=1
XV4 vdrive vmirror rail rail sg13_hv_pmos w=1u l=2u ng=1
XCVO vdrive vss cap_cmim w=8u l=8u
XVOD1 vdrive enb vss vss sg13_hv_nmos w=0.3u l=0.5u ng=1
XVOD2 vdrive ready vss vss sg13_hv_nmos w=0.3u l=0.5u ng=1
XMY startgate vdrive vsense vss sg13_hv_nmos w=1u l=1u ng=1
XRV vsense vss vss rppd w=0.5u l=11800u b=0 m=1

* Mirror vfilt/rppd into the pass during the soft start
* The diode is a stack of three 0.3u/0.6u fingers. Its ratio to the pass falls from slow to fast
* by about as much as vfilt/rppd rises, so the charging current holds within a few per cent
* over the corners.
XMDG1 startgate startgate start1 rail sg13_hv_pmos w=0.3u l=0.6u ng=1
XMDG2 start1 startgate start2 rail sg13_hv_pmos w=0.3u l=0.6u ng=1
XMDG3 start2 startgate rail rail sg13_hv_pmos w=0.3u l=0.6u ng=1
XSWD gate ready startgate rail sg13_hv_pmos w=0.5u l=0.5u ng=1

* Add wire loads
XCW1 tap vss cparasitic c=5f
XCW2 low vss cparasitic c=2f
XCW3 en vss cparasitic c=5f
XCW4 enb vss cparasitic c=5f
XCW5 enslow vss cparasitic c=2f
XCW6 dfirst vss cparasitic c=2f
XCW7 dmirror vss cparasitic c=2f
XCW8 dsecond vss cparasitic c=2f
XCW9 dtail vss cparasitic c=2f
XCW10 vfilt vss cparasitic c=3f
XCW11 gate vss cparasitic c=3f
XCW12 fb vss cparasitic c=3f
XCW13 fbready vss cparasitic c=2f
XCW14 tail vss cparasitic c=2f
XCW15 mirror vss cparasitic c=2f
XCW16 adapt vss cparasitic c=2f
XCW17 sense vss cparasitic c=2f
XCW18 lag vss cparasitic c=2f
XCW19 lagbias vss cparasitic c=2f
XCW20 lagsrc vss cparasitic c=2f
XCW21 laglimit vss cparasitic c=2f
XCW22 ready vss cparasitic c=3f
XCW23 readyb vss cparasitic c=3f
XCW24 rfirst vss cparasitic c=2f
XCW25 rmirror vss cparasitic c=2f
XCW26 rtail vss cparasitic c=2f
XCW27 setpath vss cparasitic c=2f
XCW28 vdrive vss cparasitic c=2f
XCW29 vmirror vss cparasitic c=2f
XCW30 vtail vss cparasitic c=2f
XCW31 vsense vss cparasitic c=2f
XCW32 startgate vss cparasitic c=2f
.ends regulator
