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

ac lin 1 915e6 915e6
let cmim_ff = -imag(i(vmatch))/(2*pi*915e6)*1e15
echo "cmim_ff = $&cmim_ff"
.endc
.end
