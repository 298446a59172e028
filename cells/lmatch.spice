* L-match shunt capacitor
.subckt lmatch rfin vss
* smallest cmim (7 um square, 74 fF): the multiplier's own input capacitance nearly fills the match
XC1 rfin vss cap_cmim w=7u l=7u
.ends lmatch
