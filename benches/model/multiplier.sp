* Alfrec multiplier at one amplitude and held rail, for the model's fit
.include @HEADER@
.include @NETLIST@

* sine at rfin, the rail loaded by a resistor to a held level
Vrf rfin 0 sin(0 @AMPLITUDE@ 915e6)
Xmult rfin rail 0 multiplier
Vhold hold 0 @HOLD@
Rhold hold rail @OHMS@
* the rail's next stage, the specification's 10 pF load, which holds the rail still at 915 MHz
* Without it the last diode's capacitance carries a4's swing onto the rail, that diode sees less
* of the drive, and near turn-on the pump delivered a quarter less than in the front end.
Crail rail 0 10p

* preset the rail and the pump nodes
.ic v(rail)=@RAIL@ v(xmult.b1)=@B1@ v(xmult.b2)=@B2@ v(xmult.b3)=@B3@
+ v(xmult.a1)=@A1@ v(xmult.a2)=@A2@ v(xmult.a3)=@A3@ v(xmult.a4)=@A4@

* trapezoidal steps of 34 ps, as in the front-end benches
.options reltol=1e-3 method=trap

* keep the raw steps from the start of the windows, for the node means and the fundamental
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(rail) v(rfin) i(vrf) v(xmult.a1) v(xmult.a2) v(xmult.a3) v(xmult.a4) v(xmult.b1) v(xmult.b2) v(xmult.b3)
tran 34p @STOP@ @START@ 34p
wrdata @DATA@ v(rail) i(vrf) v(rfin) v(xmult.a1) v(xmult.a2) v(xmult.a3) v(xmult.a4) v(xmult.b1) v(xmult.b2) v(xmult.b3)
.endc
.end
