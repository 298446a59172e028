Stress measurement test deck
* two levels of subcircuits under the top level
.include cells.spice
.param wtop=2u
XFE rfin RAIL GND front wd={wtop}
Rload rail big 1meg
Vbig big 0 10
.control
meas tran peak max v(rail)
wrdata stress.dat v(rail)
.endc
.end
