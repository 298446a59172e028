* 1.2 V regulator
* The pass device is a cell of its own, so that the stability bench can break the loop between
* its drain and vout, outside the product's netlist.
.subckt regulator rail vss vref vbn vout
Xcore rail vss vref vbn vout gate regulator_core
Xpass rail gate vout regulator_pass
.ends regulator
