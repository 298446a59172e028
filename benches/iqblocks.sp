* Alfrec idle current of each block
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/models/inductor_q40.spice

* keep the source's impedance on rfin, the source off
Rsource 0 ant 50
Xseries ant rfin inductor_q40
Cpad rfin 0 100f

* ramp the rail to 1.8 V with the regulator off, then to 2.5 V and back to 2.0 V with it on
* The phases sit either side of the regulator's on level (1.84 to 2.03 V over the corners), not
* at the corner's vdd.
Vrail supply 0 pwl(0 0 10u 1.8 300u 1.8 310u 2.5 400u 2.5 410u 2.0)
Rsense supply rail 10

* feed each block of the front end through its own sense source
Vsref rail rail_ref 0
Vscomp rail rail_comp 0
Vsdiv rail rail_div 0
Vsclamp rail rail_clamp 0
Vsmult rail rail_mult 0
Vsreg rail rail_reg 0
Xmatch rfin 0 lmatch
Xmult rfin rail_mult 0 multiplier
Xclamp rail_clamp 0 clamp
Xref rail_ref 0 vref vbn reference
Xdiv rail_div 0 vdiv pg divider
Xcomp rail_comp 0 vdiv vref vbn pg comparator
Xreg rail_reg 0 vref vbn vout regulator
Cpg pg 0 20f

.control
set num_threads=1
save v(rail) v(supply) v(pg) v(vout) i(vrail) i(vsref) i(vscomp) i(vsdiv) i(vsclamp) i(vsmult)
+ i(vsreg)
tran 100n 700u

* list the settled end of each phase, and whether vout regulates in it
set phases = ( off on )
set starts = ( 250u 650u )
set middles = ( 275u 675u )
set stops = ( 300u 700u )
set states = ( 0 1 )

foreach index 1 2
  set phase = $phases[$index]
  set start = $starts[$index]
  set middle = $middles[$index]
  set stop = $stops[$index]

  * check the regulator's state at vout, near 1.2 V only while it is on
  * Compare with gt, because let reads > as a redirection to a file.
  meas tran vout_{$phase} avg v(vout) from=$start to=$stop
  let level = vout_{$phase}
  let regulating = level gt 0.6
  if regulating ne $states[$index]
    echo "no figures of the $phase phase, vout averages $&level V"
  else
    * average each block and find the largest change between the window's halves
    * The halves differ by twice the distance of the first half from the whole window.
    let drift = 0
    foreach block ref comp div clamp mult reg
      meas tran i_{$block}_{$phase} avg i(vs$block) from=$start to=$stop
      meas tran i_{$block}_{$phase}_first avg i(vs$block) from=$start to=$middle
      let value = i_{$block}_{$phase}*1e9
      echo "iq_{$block}_{$phase}_na = $&value"
      let change = 2*abs(i_{$block}_{$phase} - i_{$block}_{$phase}_first)*1e9
      if change gt drift
        let drift = change
      end
    end
    echo "drift_{$phase}_na = $&drift"

    * average the total from the rail
    meas tran i_total_{$phase} avg i(vrail) from=$start to=$stop
    let total = -i_total_{$phase}*1e9
    echo "iq_{$phase}_na = $&total"
  end
end
.endc
.end
