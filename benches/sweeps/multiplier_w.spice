* Multiplier with diode width as a parameter
* Sweep copy of cells/multiplier.spice with a sense source in the first diode.
.subckt multiplier_w rfin rail vss wd=80u ngd=8 ld=0.5u cc=2p cs=2p cwell=30f
.param side_c={sqrt(cc/1.5e-15)*1e-6}
.param side_s={sqrt(cs/1.5e-15)*1e-6}
XC1 rfin a1 cap_cmim w={side_c} l={side_c}
XC2 rfin a2 cap_cmim w={side_c} l={side_c}
XC3 rfin a3 cap_cmim w={side_c} l={side_c}
XC4 rfin a4 cap_cmim w={side_c} l={side_c}
XS1 b1 vss cap_cmim w={side_s} l={side_s}
XS2 b2 vss cap_cmim w={side_s} l={side_s}
XS3 b3 vss cap_cmim w={side_s} l={side_s}
Vsense vss s1 0
XD1a a1 a1 s1 a1 sg13_hv_pmos w={wd} l={ld} ng={ngd}
XD1b b1 b1 a1 b1 sg13_hv_pmos w={wd} l={ld} ng={ngd}
XD2a a2 a2 b1 a2 sg13_hv_pmos w={wd} l={ld} ng={ngd}
XD2b b2 b2 a2 b2 sg13_hv_pmos w={wd} l={ld} ng={ngd}
XD3a a3 a3 b2 a3 sg13_hv_pmos w={wd} l={ld} ng={ngd}
XD3b b3 b3 a3 b3 sg13_hv_pmos w={wd} l={ld} ng={ngd}
XD4a a4 a4 b3 a4 sg13_hv_pmos w={wd} l={ld} ng={ngd}
XD4b rail rail a4 rail sg13_hv_pmos w={wd} l={ld} ng={ngd}
XW1 a1 vss cparasitic c={cwell}
XW2 a2 vss cparasitic c={cwell}
XW3 a3 vss cparasitic c={cwell}
XW4 a4 vss cparasitic c={cwell}
.ends
