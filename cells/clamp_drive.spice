* Clamp gate drive
.subckt clamp_drive rail gate vss

* Gate stack, two diodes with their bodies on vss
* Both run in strong inversion at the current set by the pull-down, near their zero-TC point, so
* their Vgs moves little with temperature. XM1 (1/24, L = 30 um for small mismatch) has its gate on
* the rail, so its gate capacitance helps middle follow a fast rail. XM2 has its gate on middle,
* whose charge XM1 must supply: its 20 um2 of gate (37.5 um2 at 1.25/30 um) let middle, and with it
* sense and the stack's current, follow a fast rise sooner. Its W/L of 1/20 puts the knee at slow
* devices and 0 C with fast passives, the clamp's highest, 28 mV lower than 1/24 does, for 1.8 V
* leakage at fast, 70 C and slow passives of 170 against 147 nA (DC runs of the schematic).
XM1 rail rail middle vss sg13_hv_nmos w=1.25u l=30u ng=1
XM2 middle middle gate vss sg13_hv_nmos w=1u l=20u ng=1

* Gate pull-down, about 5.6 Mohm of rhigh in eight 250 um units
* The stack current that it sets (50 to 150 nA) gives the gate node the conductance to settle in a
* few us against about 1.2 pF. More current would raise the leakage at 1.8 V (fast, 70 C), which
* is about 94 nA against 200 nA. The units fold the resistor to the width of the device row.
XR1 gate pull1 vss rhigh w=0.5u l=250u b=0 m=1
XR2 pull1 pull2 vss rhigh w=0.5u l=250u b=0 m=1
XR3 pull2 pull3 vss rhigh w=0.5u l=250u b=0 m=1
XR4 pull3 pull4 vss rhigh w=0.5u l=250u b=0 m=1
XR5 pull4 pull5 vss rhigh w=0.5u l=250u b=0 m=1
XR6 pull5 pull6 vss rhigh w=0.5u l=250u b=0 m=1
XR7 pull6 pull7 vss rhigh w=0.5u l=250u b=0 m=1
XR8 pull7 vss vss rhigh w=0.5u l=250u b=0 m=1

* Rail-to-gate coupling
* XCC (about 0.54 pF) and the shunt's Cgd give the gate about half of a fast rail change, the slope
* of its DC curve near 0.3 mA, so a fast step meets a gate that is already near its DC value. XCC is
* the gate oxide of an HV PMOS, its channel, source, drain and n-well on the rail, so that its ratio
* to the shunt's gate capacitance holds over the corners. A cmim here, 10 % small with fast passives
* while the shunt's gate is not, let the rail rise 47 mV further after the hold's release at slow
* devices in the block runs below. With 1.3 V or more across it, as once the hold has let go, the
* channel is inverted and XCC is within 3 % of its full value; it falls toward its depletion value
* only below about 0.8 V, early in a charge while the hold is on. 3.3 V across its oxide is within
* the device's rating.
XCC rail gate rail rail sg13_hv_pmos w=11u l=11u ng=1

* Gate hold during a charge from zero
* On a slow charge XCC would lift the gate by half the rail while the stack's DC gate is still
* near 0 V. XMH holds the gate at vss until XMI sees sense at its threshold. The hold node has no
* DC path from the rail, so the hold draws no idle current. XCH (0.15 pF) charges it to about 0.7
* of the rail as the rail rises. XMH (10/1 um) sinks XCC's current at 1 V/us from a 1 V rail, and
* XMI (10/1 um) empties XCH within about 20 ns at the slope of +10 dBm.
XCH rail hold cap_cmim w=10u l=10u
XMH gate hold vss vss sg13_hv_nmos w=10u l=1u ng=1
XMI hold sense vss vss sg13_hv_nmos w=10u l=1u ng=1

* Hold release
* Above an offset of 1.4 to 1.7 V the stack and pull-down set the gate at about half the rail, and
* XCC against the gate's own capacitance divides a fast rail change by about the same ratio, so once
* the hold lets go the gate is a compensated divider. Released at the offset, the gate starts on its
* DC line. Released later, it starts low and the rail overshoots; released earlier, it starts high
* and the rail is held low; either error decays only with the divider's time constant of about
* 10 us. On a slow charge sense follows the stack's middle node through XRS, which releases the
* hold at a 1.3 to 1.7 V rail. On a fast rise the middle node lags the rail by volts, because XM1
* charges XM2's gate on about 1 uA. XCS then lifts sense by XCS*XRS times the rail's slope, so the
* hold releases near the same rail. XCS is sized on the drawn cell, where sense carries about 21 fF
* of wiring to vss. In block runs of that cell fed from 8 V through 13 kohm into 28 pF, about the
* slope of +10 dBm, the fast rise stops 210 mV (slow devices, fast passives) to 370 mV (slow devices,
* slow passives) below the settled rail, from where the stack lifts it without overshoot; with every
* cmim a further 10 % small it still stops 150 mV below.
XCS rail sense cap_cmim w=7.2u l=7.2u
XRS sense middle vss rhigh w=0.5u l=185u b=0 m=1

.ends clamp_drive
