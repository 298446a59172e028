* Alfrec front end
.subckt frontend rfin rail pg vout vss
Xmatch rfin vss lmatch
Xmult rfin rail vss multiplier
Xclamp rail vss clamp
Xref rail vss vref vbn reference
Xdiv rail vss vdiv pg divider
Xcomp rail vss vdiv vref vbn pg comparator
Xreg rail vss vref vbn vout regulator
.ends frontend

* Shunt clamp, its gate drive and shunt drawn apart so that its loop can be broken at the gate
.subckt clamp rail vss
Xdrive rail gate vss clamp_drive
Xshunt rail gate vss clamp_shunt
.ends clamp
