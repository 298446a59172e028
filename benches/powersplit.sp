* Alfrec power split at a settled rail
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/models/inductor_q40.spice

* 50 ohm source at the available power, the network's current sensed before the inductor
.param pin={pin_dbm}
.param vsource={sqrt(8*50*1e-3*pow(10, pin/10))}
Vsource src 0 sin(0 {vsource} 915e6)
Rsource src ant 50
Vsense ant antl 0
Xseries antl rfin inductor_q40
Cpad rfin 0 100f

* front end and its load
Xfe rfin rail pg vout 0 frontend
Rload rail 0 {rload}
Cload rail 0 10p
Cpg pg 0 20f

* the rail's other loads, held at the settled rail after the run
Vreplica replica 0 0
Xclamp replica 0 clamp
Xref replica 0 vref_replica vbn_replica reference
Xdiv replica 0 vdiv_replica pg_replica divider
Xcomp replica 0 vdiv_replica vref_replica vbn_replica pg_replica comparator

* trapezoidal steps of 34 ps, as in the charge bench
.options reltol=1e-3 method=trap

* rail and pump nodes preset near their settled share
.ic v(rail)={vpreset} v(xfe.xmult.b3)={0.75*vpreset} v(xfe.xmult.b2)={0.5*vpreset}
+ v(xfe.xmult.b1)={0.25*vpreset}

* run long enough for the rail to settle from its preset, keep the last 1.2 us
.tran 137p {tstop} {tstop - 1.2u} 34p
.csparam pin_dbm={pin_dbm}
.csparam rload={rload}

.control
set num_threads=1
save v(ant) v(rfin) v(rail) i(vsense) i(vreplica)
run

* average over the last 1000 whole cycles and over its halves
let period = 1/915e6
let stop = time[length(time) - 1]
let start = stop - 1000*period
let middle = stop - 500*period
let p_net = v(ant)*i(vsense)
let p_rfin = v(rfin)*i(vsense)
let p_rail = v(rail)*v(rail)/rload
meas tran pnet avg p_net from=$&start to=$&stop
meas tran prfin avg p_rfin from=$&start to=$&stop
meas tran pload avg p_rail from=$&start to=$&stop
meas tran vrail avg v(rail) from=$&start to=$&stop
meas tran vfirst avg v(rail) from=$&start to=$&middle
meas tran vsecond avg v(rail) from=$&middle to=$&stop
meas tran vrf_max max v(rfin) from=$&start to=$&stop
meas tran vrf_min min v(rfin) from=$&start to=$&stop

* hold the replica at the settled rail for the other loads
alter vreplica dc = vrail
op
let iother = -i(vreplica)
setplot tran1

* split the available power
let pav_uw = 1e3*10^(pin_dbm/10)
let net_uw = pnet*1e6
let rfin_uw = prfin*1e6
let load_uw = pload*1e6
let other_uw = vrail*op1.iother*1e6
let reflected_uw = pav_uw - net_uw
let inductor_uw = net_uw - rfin_uw
let multiplier_uw = rfin_uw - load_uw - other_uw
let drift_mv = (vsecond - vfirst)*1e3
let vrf_amp = (vrf_max - vrf_min)/2
let iout_ua = (vrail/rload + op1.iother)*1e6
echo "vrail = $&vrail"
echo "drift_mv = $&drift_mv"
echo "vrf_amp = $&vrf_amp"
echo "iout_ua = $&iout_ua"
echo "pav_uw = $&pav_uw"
echo "reflected_uw = $&reflected_uw"
echo "inductor_uw = $&inductor_uw"
echo "multiplier_uw = $&multiplier_uw"
echo "other_uw = $&other_uw"
echo "load_uw = $&load_uw"
.endc
.end
