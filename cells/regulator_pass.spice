* 1.2 V regulator: pass device
* Ten 0.4 um fingers, so that the core's XMS3 is one matched finger.
.subckt regulator_pass rail gate vout
XMP vout gate rail rail sg13_hv_pmos w=4u l=1u ng=10
.ends regulator_pass
