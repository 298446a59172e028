* Clamp shunt
* Shunt, 10 fingers of 50 um
* 500 um carries the 0.37 mA that the multiplier gives at +10 dBm at 3.13 V (slow, 0 C) and
* about 1 mA below 3.3 V. A wider shunt adds gate capacitance and leakage at 1.8 V. L = 0.6 um
* is the shortest length rated for 3.3 V on the gate.
.subckt clamp_shunt rail gate vss
XM3 rail gate vss vss sg13_hv_nmos w=500u l=0.6u ng=10
.ends clamp_shunt
