* Four-stage Dickson multiplier
.subckt multiplier rfin rail vss

* pump capacitors, one size and pitch
* 4 pF (51.6 um square) keeps the coupling to a_k near 96 % against about 0.15 pF on the node
* coupling capacitors have their bottom plate on rfin, a driven node, and their top plate on a_k
XCC1 a1 rfin cap_cmim w=51.6u l=51.6u
XCC2 a2 rfin cap_cmim w=51.6u l=51.6u
XCC3 a3 rfin cap_cmim w=51.6u l=51.6u
XCC4 a4 rfin cap_cmim w=51.6u l=51.6u
XCS1 b1 vss cap_cmim w=51.6u l=51.6u
XCS2 b2 vss cap_cmim w=51.6u l=51.6u
XCS3 b3 vss cap_cmim w=51.6u l=51.6u

* bulk-modulated diodes, each n-well on its own drain
* 50 um carries the 160 uA conduction peak at 0.48 V; wider adds input capacitance faster than current
* l=0.5u is the shortest HV PMOS length rated for the reverse voltage on the gate
XD1A a1 a1 vss a1 sg13_hv_pmos w=50u l=0.5u ng=5
XD1B b1 b1 a1 b1 sg13_hv_pmos w=50u l=0.5u ng=5
XD2A a2 a2 b1 a2 sg13_hv_pmos w=50u l=0.5u ng=5
XD2B b2 b2 a2 b2 sg13_hv_pmos w=50u l=0.5u ng=5
XD3A a3 a3 b2 a3 sg13_hv_pmos w=50u l=0.5u ng=5
XD3B b3 b3 a3 b3 sg13_hv_pmos w=50u l=0.5u ng=5
XD4A a4 a4 b3 a4 sg13_hv_pmos w=50u l=0.5u ng=5
XD4B rail rail a4 rail sg13_hv_pmos w=50u l=0.5u ng=5

* n-well to substrate junctions
* The PSP model has no well terminal, so each well's junction is added here at its 0 V value
* (kit ddnwpsub figures, 13 x 6.5 um well: 6 fF area and 18 fF sidewall).
XCWA1 a1 vss cparasitic c=24f
XCWA2 a2 vss cparasitic c=24f
XCWA3 a3 vss cparasitic c=24f
XCWA4 a4 vss cparasitic c=24f
XCWB1 b1 vss cparasitic c=24f
XCWB2 b2 vss cparasitic c=24f
XCWB3 b3 vss cparasitic c=24f
XCWB4 rail vss cparasitic c=24f

* wire loads
XCR rfin vss cparasitic c=20f
XCA1 a1 vss cparasitic c=5f
XCA2 a2 vss cparasitic c=5f
XCA3 a3 vss cparasitic c=5f
XCA4 a4 vss cparasitic c=5f
XCB1 b1 vss cparasitic c=5f
XCB2 b2 vss cparasitic c=5f
XCB3 b3 vss cparasitic c=5f
XCO rail vss cparasitic c=10f
.ends multiplier
