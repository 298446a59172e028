* Alfrec rail loads against the rail, for the model's fit
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/frontend.spice

* clamp alone
Vclamp crail 0 0
Xclamp crail 0 clamp

* reference, divider and comparator
Vquiet qrail 0 0
Xref qrail 0 vref vbn reference
Xdiv qrail 0 vdiv pg divider
Xcomp qrail 0 vdiv vref vbn pg comparator
Cpg pg 0 20f

* regulator, its rail pin through its own sense source, with the reference that biases it
Vregrail rrail 0 dc 0 pwl(0 0 5m @STOP@ 5.1m @STOP@ 10.1m 0 10.2m 0)
Vregsense rrail regrail 0
Xrref rrail 0 rvref rvbn reference
Xreg regrail 0 rvref rvbn rvout regulator

* lmatch cmim at 915 MHz
Vmatch match 0 dc 0 ac 1
Xmatch match 0 lmatch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Sweep each rail up from zero in small steps
* Jumping between points with op falls back to a transient op at the slow corner, whose clamp
* gate has not settled, so both loads are swept from zero.
dc Vclamp 0 @STOP@ @STEP@
wrdata @CLAMPDATA@ v(crail) i(vclamp)
dc Vquiet 0 @STOP@ @STEP@
wrdata @QUIETDATA@ v(qrail) i(vquiet)

* Ramp the regulator's rail up and back down
* A DC sweep through its enable window falls back to gmin and source stepping at every point, so
* a slow transient follows the hysteresis instead. 5 ms a way keeps the rail-side capacitors'
* current under a few nanoamps.
tran 2u 10.2m
wrdata @REGDATA@ v(rrail) i(vregsense) v(rvout)

ac lin 1 915e6 915e6
let cmim_ff = -imag(i(vmatch))/(2*pi*915e6)*1e15
echo "cmim_ff = $&cmim_ff"
.endc
.end
