* Four-stage Dickson multiplier
.subckt multiplier rfin rail vss

* pump capacitors, one size and pitch
* 3 pF (44.7 um square) keeps the coupling to a_k near 95 % against about 0.16 pF on the node,
* and each coupling plate adds about 19 fF from its Metal5 bottom plate to the substrate at rfin
* coupling capacitors have their bottom plate on rfin, a driven node, and their top plate on a_k
XCC1 a1 rfin cap_cmim w=44.7u l=44.7u
XCC2 a2 rfin cap_cmim w=44.7u l=44.7u
XCC3 a3 rfin cap_cmim w=44.7u l=44.7u
XCC4 a4 rfin cap_cmim w=44.7u l=44.7u
XCS1 b1 vss cap_cmim w=44.7u l=44.7u
XCS2 b2 vss cap_cmim w=44.7u l=44.7u
XCS3 b3 vss cap_cmim w=44.7u l=44.7u

* bulk-modulated diodes, each n-well on its own drain
* 50 um carries the 160 uA conduction peak at 0.48 V; wider adds input capacitance faster than current
* l=0.5u is the shortest HV PMOS length rated for the reverse voltage on the gate
* Six fingers put the source on the three inner strips, as drawn. The kit's default for an even ng
* puts the source on the outer strips, so the junctions are given here.
XD1A a1 a1 vss a1 sg13_hv_pmos w=50u l=0.5u ng=6 as=9.5p ad=12.0p ps=52.28u pd=69.55u
XD1B b1 b1 a1 b1 sg13_hv_pmos w=50u l=0.5u ng=6 as=9.5p ad=12.0p ps=52.28u pd=69.55u
XD2A a2 a2 b1 a2 sg13_hv_pmos w=50u l=0.5u ng=6 as=9.5p ad=12.0p ps=52.28u pd=69.55u
XD2B b2 b2 a2 b2 sg13_hv_pmos w=50u l=0.5u ng=6 as=9.5p ad=12.0p ps=52.28u pd=69.55u
XD3A a3 a3 b2 a3 sg13_hv_pmos w=50u l=0.5u ng=6 as=9.5p ad=12.0p ps=52.28u pd=69.55u
XD3B b3 b3 a3 b3 sg13_hv_pmos w=50u l=0.5u ng=6 as=9.5p ad=12.0p ps=52.28u pd=69.55u
XD4A a4 a4 b3 a4 sg13_hv_pmos w=50u l=0.5u ng=6 as=9.5p ad=12.0p ps=52.28u pd=69.55u
XD4B rail rail a4 rail sg13_hv_pmos w=50u l=0.5u ng=6 as=9.5p ad=12.0p ps=52.28u pd=69.55u

.ends multiplier
