# Alfrec design notes

These notes keep the measurements that sized the front end, every design failure met on the way
with its cause and fix, and the record of attempts at each limit that is still missed. Every figure
names the run that made it. Runs before the section "Drawn and extracted core" are schematic runs
(transistors with junction areas from the kit and estimated wire loads). Later runs use the extracted
multiplier and clamp unless a line says otherwise.

## Bulk-modulated diode

One diode-connected sg13_hv_pmos with its n-well on the drain, l = 0.45 um, typical, 27 C, from a
DC sweep of one 1 um device (scratch deck, ngspice 45 with the kit's PSP models):

| Vsd (V) | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 |
|---|---|---|---|---|---|---|---|
| current (uA/um) | 0.005 | 0.033 | 0.16 | 0.52 | 1.26 | 2.47 | 4.23 |

The small-signal capacitance between its terminals at 0.45 V forward and 915 MHz is 1.5 fF/um. The
model has no well terminal, so the n-well to substrate junction is not in that figure. The
multiplier adds it per well as a wire load from the kit's n-well junction figures (70 aF/um2 of area
and 471 aF/um of perimeter at 0 V), 24 fF for the 13 x 6.5 um well of a 50 um diode.

The diodes use l = 0.5 um. The SG13G2 Process Specification (Rev. 1.2) rates VGS up to 3.3 V at
27 C only for LG of 0.5 um or more on the HV PMOS (section 2.5 HV-PMOS, the rating line above its
parameter table) and 0.6 um or more on the HV NMOS (section 2.4 HV-NMOS). The layout rules' minimum
channel lengths (Gat.a3 0.45 um, Gat.a4 0.4 um) and the 0.4 um and 0.45 um devices of those
parameter tables are the drawable and characterised devices, not the 3.3 V gate rating. The diodes
see about 3 V at +10 dBm (overdrive, vdev_max), so 0.5 um is the shortest rated length, and every
NMOS that can see the rail on its gate keeps 0.6 um.

## Diode width through the L-match (design review R1)

`make sweep-width` (benches/sweeps/width_sweep.py, typical) drives the multiplier with a sine at
rfin into 50 kohm || 10 pF to read its input resistance and capacitance at the amplitude that takes
85 % of the available -10 dBm, designs the series-L, shunt-cmim match for that load (the smallest
cmim, 7 um square, where the multiplier's own capacitance is already too large), and then runs the
multiplier from the 50 ohm source through the Q 40 inductor and the 100 fF pad for 4 us. The rail
is settled within 1 % by 3 us. Pump capacitors were 2 pF, diodes l = 0.5 um.

| W (um) | Rin (kohm) | Cin (fF) | Ls (nH) | cmim (fF) | Re Z (ohm) | Vrf (V) | Vd at peak (V) | Id peak (uA) | rail (V) | pce (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 20 | 3.70 | 180 | 74.3 | 122 | 50 | 0.773 | 0.603 | 119 | 0.716 | 10.3 |
| 40 | 3.38 | 252 | 70.0 | 73 | 49 | 0.736 | 0.499 | 153 | 0.769 | 11.8 |
| 80 | 3.11 | 386 | 53.5 | 73 | 31 | 0.701 | 0.452 | 204 | 0.764 | 11.7 |
| 160 | 3.00 | 626 | 37.6 | 73 | 16 | 0.637 | 0.412 | 240 | 0.555 | 6.2 |
| 240 | 3.01 | 841 | 29.7 | 73 | 10 | 0.572 | n/a | 275 | 0.309 | 1.9 |
| 400 | 3.05 | 1212 | 21.8 | 73 | 5 | 0.460 | n/a | 331 | 0.038 | 0.0 |

Re Z is the real part that the match presents to the 50 ohm source. Above 80 um the multiplier's
input capacitance alone is more than the match needs, so the match cannot reach 50 ohm and the
rail collapses. At 240 um and above the first diode no longer has a clear conduction peak, so its
drop is not given.

Into 1 Mohm the same multiplier (sine at rfin, 770 kohm for the load and the quiescent current)
presents 20 to 35 kohm at 0.55 to 0.65 V, with the same input capacitance. With the capacitance
already past what a 50 ohm match to that resistance needs, the series inductor only resonates it,
so one inductor serves both loads. The first full charge run at ss, -10 dBm, with no clamp in the
netlist reached 3.40 V, so the rail rows have several dB in hand and the match is not traded away
for them.

## Record of attempts: pce_m10dbm (15 % at -10 dBm into 50 kohm, typical)

The row is out of reach for this multiplier. A Dickson multiplier's efficiency is bounded near
Vout/(Vout + 2n Vd). Into 50 kohm at -10 dBm the rail is about 0.77 V, and at their 150 uA peaks the
diodes drop about 0.5 V against a 0.74 V amplitude at rfin, so the bound is 0.77/(0.77 + 8 x 0.5)
= 16 %. The inductor takes another 15 to 17 % of the available power at a network Q near 8. A wider
diode lowers the drop, but its capacitance then passes what the L-match can absorb. The power split
(Error budget, below) puts nearly all of the multiplier's loss in the diode drop.

Each attempt has a record of its own, with what was changed, the run, the figure before and after,
and why it fell short:

| attempt | best figure |
|---|---|
| pce_m10dbm, attempt 1: diode width through the L-match | 11.8 % at 40 um (schematic) |
| pce_m10dbm, attempt 2: larger pump capacitors and a shorter diode | 13.2 % at 60 um, l = 0.4 um, not taken for its gate rating (schematic) |
| pce_m10dbm, attempt 3: pump capacitors of 8 pF | 12.6 % at 70 um (schematic) |
| pce_m10dbm, attempt 4: the extracted core re-tuned | 11.96 % (extracted core) |

The product takes the fourth attempt's multiplier (ng = 6, source on the inner strips, 3 pF pump
capacitors, 54 nH). The row stays on the list of open items with its best figure.

## Error budget

Power split at tt, -10 dBm into 50 kohm || 10 pF (powersplit bench, `make power-split`, first
part). The available power is 100 uW. The other blocks' share is the current of a copy of the rail's
other loads held at the settled rail.

| share (uW) | schematic, first multiplier, 4 us | extracted, product multiplier, 6 us |
|---|---|---|
| reflected | 0.32 | 1.46 |
| inductor (Q 40) | 17.52 | 18.95 |
| multiplier | 69.46 | 67.48 |
| other blocks | 0.23 | 0.19 |
| load | 12.47 | 11.92 |

In the extracted run this is about 1.0 dB of matching, 8.2 dB in the multiplier and 0.07 dB of
quiescent load. The ideal Dickson output 2n Vp k - n Iout/(f C) splits the multiplier's share. With
Vp = 0.68 V, Iout = 16 uA and C = 3 pF the stage resistance costs about 23 mV of the rail, the
coupling ratio (0.95) about 0.27 V, and the diode drop (about 0.55 V a diode) the rest, so the
diode drop is nearly all of the multiplier's loss.

The same split at ss, -10 dBm into 1 Mohm || 10 pF (`make power-split`, second part, extracted
multiplier and clamp of the previous layout revision, whose clamp draws the same DC current, rail
preset to 2.75 V, 10 us). The rail reads 2.765 V, and the two halves of the last 1000 cycles differ
by 4.4 mV.

| share (uW) | ss, 1 Mohm |
|---|---|
| reflected | 28.01 |
| inductor (Q 40) | 32.55 |
| multiplier | 24.25 |
| other blocks | 7.55 |
| load | 7.64 |

The multiplier delivers only 5.5 uA here, so its input resistance is far above the 50 kohm point
that the L-match is tuned for. A quarter of the power is reflected, and the inductor's series
resistance takes a third, because the network carries the reactive current of a 0.93 V swing at
rfin. The other blocks draw 2.73 uA at 2.77 V, as much as the load. The clamp alone draws 1.6 uA
at 2.8 V at ss (a DC sweep of its schematic), so its onset is part of that share. The rail is still 0.96 V above the 1.8 V limit, so at ss the
sensitivity is set by the diode drop against that swing, not by the load.


## Run time (design review R4)

One charge run (45 us at -10 dBm, one thread) at ss, as first set up (gear integration, reltol 1e-4,
50 ps largest step), took 23.3 CPU-minutes, against the plan's budget of 4. A study on the first
3 us of the same run (scratch, rail at 0.5 and 0.95 us against a reltol 1e-5 run) gave:

| integration | reltol | largest step | rail error at 0.95 us | CPU for 1 us |
|---|---|---|---|---|
| gear | 1e-5 | none | reference | 69 s |
| gear | 1e-4 | 50 ps | -4.3 % | 33 s |
| gear | 1e-3 | 50 ps | about -20 % (at 1 us) | 10 s |
| trap | 1e-4 | none | -1.4 % | 23 s |
| trap | 1e-3 | 34 ps | -1.1 % | 15 s |
| trap | 1e-3 | 45 ps | -2.8 % | 11 s |
| trap | 1e-3 | 55 ps | -4.8 % | 9 s |

Gear loses charge every RF cycle, and the error builds up over the charge. The RF benches therefore
use trapezoidal integration, reltol 1e-3 and a 34 ps largest step (32 points a cycle).
With these settings one 45 us charge run at ss took about 14 minutes on one core, and one at tt
about 12 (wall-clock times of `signoff sim` with other runs on the machine). That is three times
the plan's 4-minute budget, so the charge runs dominate a whole sign-off run. The pce (8 us),
overdrive (6 us) and overstep (8 us) runs take 2 to 4 minutes each.

## Sensitivity margin at the slow corner (design review R9)

The charge bench at ss (0 C, res and cap wcs), schematic, with the clamp of the first cut
(`signoff sim signoff/alfrec.toml charge --corner ss --at pin_dbm=...`):

| input (dBm) | vrail (V) | t_settle (us) | t_pg (us) |
|---|---|---|---|
| -10 | 2.738 | 19.8 | 12.2 |
| -11.5 | 2.552 | 25.4 | 12.7 |
| -14 | 1.295 | 30.5 | none |

The rail keeps 1.8 V with the plan's 1.5 dB of margin. At -14 dBm the multiplier leaves its
conducting region and the rail falls steeply, so the stretch row is missed, as the plan expected.
At ff (70 C, bcs) the same runs gave 2.208 V at -10 dBm, held by the clamp, and 1.518 V at -14 dBm.

## Shunt clamp

The clamp is the plan's stack of two diode-connected sg13_hv_nmos (0.5/30 um) on the gate of a
2000/0.6 um shunt, with 15 Mohm of rhigh from the gate to vss. Three additions serve the turn-on
transient. A 1.6 pF rail-to-gate cmim gives the gate about half of any fast rail change. A hold
device keeps the gate at vss during a charge from zero until the rail reaches 1.3 to 1.7 V. A
slope-triggered PMOS boost lifts the gate when +10 dBm arrives on a discharged rail. DC figures
from the clampiv and clampleak benches (`signoff sim`, schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| rail at 100 nA (V) | 2.192 | 2.502 | 1.746 |
| rail at 1 uA, onset (V) | 2.379 | 2.657 | 2.006 |
| rail at 1 mA (V) | 2.896 | 3.108 | 2.663 |
| rail at 3 mA (V) | 3.029 | 3.230 | 2.818 |
| leakage at 1.8 V (nA) | 10.5 | 5.3 | 152.6 |

The onset at ff is 2.0 V, below the plan's 2.2 V aim. A higher ff onset would push the ss rail at
3 mA past 3.3 V, because the onset spreads about 0.65 V from ss, 0 C to ff, 70 C. The
specification's leakage limit (200 nA at 1.8 V) still holds at ff. The clamp draws 21.9 nA at
2.0 V, tt. Front-end runs with this clamp (`signoff sim`, schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| overdrive, highest rail (V) | 2.441 | 2.637 | 2.209 |
| overstep, highest rail (V) | 2.812 | 3.014 | 2.568 |
| overstep, largest device voltage (V) | 2.812 | 3.014 | 2.591 |

After a fast start from 0 V at +10 dBm the boost holds the rail at 1.8 to 2.4 V for some
microseconds, until its lag node catches up. This first clamp was replaced (Clamp rework, below),
and the clampstab bench gives the phase margin of the replacement.

## Clamp rework (design review C2)

The first clamp's gate relaxed over 30 to 100 us, because a 2000 um shunt's gate (about 2 pF in
subthreshold) was moved by a stack biased at tens of nanoamps. The multiplier gives under 0.4 mA at
+10 dBm once the rail is above 2.9 V, so the shunt is now 500/0.6 um, the stack devices are 1.25/30
and 1/20 um in strong inversion, and the pull-down is 5.6 Mohm, which sets 50 to 150 nA in the stack
and lets the gate settle in a few microseconds. The rail-to-gate capacitance is 0.54 pF, the gate
oxide of an 11/11 um HV PMOS. The slope-triggered boost is gone. The gate hold is released on a slow
charge by the stack's middle node and on a fast rise by a 7.2 um square cmim onto its sense node.
The shunt is a cell of its own (clamp_shunt), so that the clampstab bench can break the loop at its
gate with a two-injection probe. The overdrive bench now runs 15 us, and alfrec.stress gives no
figure from a run whose rail still moves at its end.

Whole sign-off run of the rework, extracted core, with a 1.25/30 um lower stack device, a 0.54 pF
cmim from rail to gate and a 6.8 um sense cmim (the charge at ss from its own `signoff sim` run):

| figure | tt | ss | ff |
|---|---|---|---|
| overdrive, highest rail (V) | 2.937 | 3.140 | 2.723 |
| overdrive, mean rail over the last us (V) | 2.923 | 3.126 | 2.709 |
| overstep, highest rail (V) | 2.959 | 3.153 | 2.742 |
| charge at -10 dBm, t_settle (us) | 7.55 | 10.03 | 6.67 |
| clamp leakage at 1.8 V (nA) | 25.9 | 14.4 | 85.0 |
| clampstab phase margin at 10 uA, 100 uA, 1 mA (deg) | 105.8, 102.1, 101.5 | 103.8, 100.7, 100.3 | 108.6, 103.9, 103.1 |

### Record of attempts: clamp_p10dbm (3.3 V at +10 dBm, every corner)

With the clamp above, the whole sign-off run missed the row at ss (3.396 V on the extracted core).
The rail reached 3.38 V within 0.2 us of +10 dBm arriving on a discharged rail (17 V/us), because
the gate hold released only at a 2.4 V rail, and it then fell to 3.13 V over about 8 us.

1. Shunt widened to 750 and 1000 um (scratch overdrive runs at ss, extracted core): 3.393 and
   3.394 V. The shunt's size is not the cause.
2. Larger hold-release coupling (scratch overdrive runs at ss with the clamp_drive schematic in the
   extracted core). XCS of 7, 8.5 and 12 um released the hold at a 1.6, 1.3 and 1.05 V rail. The
   gate then stood above its DC value, and the rail was held at 2.0 to 1.4 V and crept up at under
   0.1 V/us, so it still moved at 15 us and no figure was given. A capacitive divider on sense (XCS
   8 or 9 um over 10 or 12 um to vss, XRS 500 um) released later and gave 3.84 and 3.93 V. These
   runs showed what the release must meet. Above an offset of 1.43 V (ff), 1.59 V (tt) and 1.72 V
   (ss) the stack and the pull-down set the gate at about 0.5 of the rail (DC sweep of the clamp
   alone), and XCC against the gate's capacitance divides a fast change by about the same ratio.
   Released at the offset, the gate starts on its DC line. Any other release leaves a charge error
   on XCC that decays with the divider's time constant, about 10 us (3.8 Mohm against 2.5 pF).
3. The drawn cell (this revision). A block run of the clamp fed from 8 V through 13 kohm into 28
   pF, which rises at about 17 V/us like +10 dBm, peaked at 3.55 V at ss with the extracted
   clamp_drive and did not overshoot with its schematic (3.185 V settled). Every Metal4 net track
   of the drawn cell ran the full 1000 um length of the pull-down resistors, which put 30 to 74 fF
   on gate, hold, middle and sense, and 38 fF from hold to sense, so sense rose late. The tracks
   now run only between their own terminals, the pull-down is folded into eight 250 um units, and
   XCS is 6.8 um for the 21 fF that sense still carries. The block run then settles at 3.185 V
   without overshoot at ss. On the extracted core the overdrive bench now gives 3.140 V at ss, and the
   rail reaches 2.90 V within 0.2 us and rises to its settled 3.126 V without overshoot (table
   above). The row is met.

### The clamp through a harvester's steps

`make sequences` drives the front end through the steps that the rows do not cover: +10 dBm from
zero cut to -10 dBm after 8 us (stepdown bench, 30 us, 1 Mohm || 10 pF), and a -5 dBm charge from
zero (charge bench). The overstep bench covers the step up, and the decay and dropout benches cover
the input removed and dropped.

| figure | tt | ss | ff |
|---|---|---|---|
| stepdown, rail before the cut (V) | 2.889 | 3.093 | 2.670 |
| stepdown, lowest rail after the cut (V) | 2.447 | 2.535 | 2.232 |
| stepdown, settled rail at 30 us (V) | 2.534 | 2.737 | 2.281 |
| -5 dBm charge, settled rail (V) | 2.676 | 2.899 | 2.422 |
| -5 dBm charge, t_settle (us) | 6.14 | 6.19 | 7.17 |
| -5 dBm charge, t_pg (us) | 1.99 | 2.38 | 1.74 |

The figures are from `signoff sim` runs of both benches at each corner on the circuits of bcc0d92
(extracted multiplier and clamp, the other blocks schematic, regulator included), the runs that
`make sequences` makes. After the cut the rail falls below its settled -10 dBm value and stays there
for some microseconds, 87 mV at tt around 11 us and 202 mV at ss around 16 us, before it settles
(by 20 us at tt and 25 us at ss); pg stays high throughout. The shunt gate meanwhile sits at its DC
value for the rail (0.46 V at tt, 0.46 to 0.51 V at ss), where the shunt is off, so the clamp is not
what holds the rail down; in block runs of the clamp alone, fed from a +10 dBm-like source and then
from 3.8 V through 200 kohm, the rail falls 16 to 23 mV below its settled value after the cut.
Which block draws the rest was not run down. The -5 dBm charge settles within 7.2 us at every
corner; the earlier runs of this table, with no regulator in the front end, settled within 3 us.

The bench first ran without the charge bench's 34 ps largest step, and at ss the rail then settled
at 2.643 V, 0.12 V below the 2.760 V of a charge from zero. The charge bench with the same steps
settles at 2.644 V, and with the 34 ps limit both settle at 2.7595 V, so the step leaves no history
in the circuit. With 137 ps steps even two 0 V sense sources in the block rails moved the rail by
83 mV, which shows that those runs were not converged. The first clamp took 30 us to settle at
-5 dBm.

## Power-good on a decaying rail (design review C1 and C3)

The rhigh legs carry about 70 fF of their own a unit, so vdiv lagged a rail falling at 0.11 V/us by
1.5 us. A 1.11 pF cmim across the upper leg and 0.47 pF across the lower leg make a capacitive tap
that tracks the resistive one, and a 111 fF cmim from pg to vdiv steps vdiv with each pg edge, so
the release is regenerative. The comparator's tail runs at about 220 nA and its first stage no
longer carries a hold capacitor, so the pair follows a falling rail. A starved inverter buffers the
second stage, which keeps the output stage's crowbar current low. The quiescent current rose from
387 to 573 nA. Whole sign-off run of this revision:

| figure | tt | ss | ff |
|---|---|---|---|
| decay, rail at pg release (V) | 1.289 | 1.346 | 1.226 |
| dropout, rail at pg release (V) | 1.289 | 1.346 | 1.226 |
| dropout, rail at the assertion after the restore (V) | 1.976 | 1.958 | 1.892 |
| charge at -10 dBm, rail dip after pg asserts (mV) | 3.00 | 3.30 | 2.68 |
| pgthresh, rising threshold (V) | 1.492 | 1.558 | 1.425 |
| pgthresh, hysteresis (mV) | 152.4 | 159.9 | 145.5 |

On the restore the rail climbs by more than 1 V/us, so pg asserts about 0.4 V above its static
threshold. The decay and dropout benches precharge the rail through a diode-connected NMOS, because
a `.ic` start was lost when the operating point failed (see below).

## Drawn and extracted core

layout/core.py draws the multiplier (one stage cell placed four times on a 49.1 um pitch, every
pump cmim 44.7 um square on that pitch, each diode in its own n-well tapped to its drain, substrate
ties around the first stage) and the clamp's two cells from a table of devices. `make extract`
extracts them with `signoff extract` and adds, with layout/wells.py, one capacitor a drawn n-well
from the kit's n-well junction figures at 0 V (29.5 fF a diode well), because Magic's extraction
rules for this kit leave the well junction out. Each well is therefore counted once. wells.py also
merges Magic's finger-by-finger transistors into one device a drawn transistor, which cut the
time a simulated microsecond of the RF benches from 30 to 39 CPU-seconds to about 22. In this revision both configurations of the drawn blocks ended SIGNOFF
PASS (zero DRC errors, LVS matched). In the clamp_drive cell each Metal4 net track runs only between
its own terminals, and the 5.6 Mohm pull-down is folded into eight 250 um units that alternate ends,
so the cell is 25719 um2 and no net runs beside another along the resistors (record of attempts for
clamp_p10dbm). `make plots` redraws the layout picture from build/gds.

### Latch-up ties, the shunt's current path and the rule script

The first drawn shunt had one substrate tie strip below its ten 50 um fingers, and 384 of its
505 um2 of N+ lay more than 20 um from it, up to 58 um. The kit's DRC deck passed it, because its
LU.b rule flags only N+ shapes that do not touch the ties grown by 20 um. Each clamp row is now
ringed by four 1 um ptap strips on one Metal1 ring (their actives 0.5 um apart, because overlapping
PCells draw broken ties), and the multiplier's first-stage ring is drawn by the same helper. The
shunt's rail and vss risers are 2.0 um of Metal3, its Metal2 drain and source bars 1.2 um, and each
via landing has eight cuts. Against the kit's technology LEF ratings (2 mA/um on Metal2 to Metal5,
0.4 mA a via) the 1 mA path now has margins of 4 on the risers, 3.2 on the landings, 2.4 on the bars
and 2 on the 1 um Metal4 tracks.

layout/rules.py measures both rules that the specification names on the drawn shapes of every
cell, and `make layout` runs it, so CI does. N+ is Activ outside pSD, nSD:block, NWell and
PWell:block, as in the kit's deck; the ties are Activ in pSD. The script grows the ties by a true
20 um circle and reports the farthest N+. Wide-line spacing is checked on Metal1 to Metal5 (.e and
.f) and TopMetal2 with the parallel run of the kit's deck. Its figures on this revision:

| cell | N+ outside wells (um2) | beyond 20 um | farthest from a tie (um) | violations |
|---|---|---|---|---|
| clamp_shunt | 505.00 | 0.00 | 9.55 | 0 |
| clamp_drive | 92.63 | 0.00 | 10.33 | 0 |
| multiplier | none | | | 0 |

On the shunt as first drawn it reports 383.80 um2 beyond 20 um and 58.00 um at the farthest. Both
drawn configurations end SIGNOFF PASS with the rings (clamp_shunt 1544 um2).

The n-well junctions stay fixed capacitors in the extracted netlists. The kit's ddnwpsub diode was
tried in their place: signoff's netlist reader refuses it as an unknown device, and with the diode
fed in through a netlist of its own, the pce run at tt did not finish in 30 CPU-minutes (the first
50 ns took 4.5 CPU-minutes, against 2.6 s with capacitors), because the subcircuit's corner element
stalls ngspice once a well falls about 0.25 V below the substrate. The well and PNP currents stay
estimates from the kit's junction law (Alfrec datasheet, Estimates), and the item is on the list of
open items.

## Crossings of the specification's ranges

`make crossings` runs each block's shortest bench once at the crossings that the specification's
ranges allow (benches/crossings/crossings.toml, extracted multiplier and clamp, no mismatch), and
the +10 dBm overdrive bench at ss_bcs alone, where the clamp's knee is highest. The crossings are
ss_cold_high (ss, 0 C, 3.3 V, wcs passives), ff_hot_low (ff, 70 C, 1.8 V, bcs), ss_bcs (ss, 0 C,
1.8 V, bcs) and ff_wcs (ff, 70 C, 3.3 V, wcs). The rows of that configuration carry the
specification's and the project's limits. Figures of the run of this revision:

| figure | limit | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| multiplier alone, rail (V) | at least 0.45 | 0.530 | 1.003 | 0.514 | 1.020 |
| clamp alone, rail at 100 uA (V) | at most 3.3 | 2.984 | 2.519 | 3.125 | 2.375 |
| clamp leakage at 1.8 V (nA) | at most 200 | 14.9 | 94.1 | 19.8 | 169.3 |
| +10 dBm from zero, highest rail (V) | at most 3.3 | not run | not run | 3.264 | not run |
| +10 dBm from zero, largest device voltage (V) | at most 3.6 | not run | not run | 3.265 | not run |
| reference start-up, 10 us ramp (V) | at most 1.25 | 1.361, missed | 0.837 | 0.919 | 1.214 |
| reference start-up, 1 ms ramp (V) | at most 1.25 | 0.909 | 0.853 | 0.919 | 0.837 |
| pg rising threshold (V) | 1.25 to 1.75 | 1.558 | 1.424 | 1.589 | 1.388 |
| pg hysteresis (mV) | at least 100 | 159.9 | 145.3 | 162.2 | 142.0 |
| rail at pg release on a decay (V) | at least 1.2 | 1.349 | 1.229 | 1.372 | 1.204 |
| current at the crossing's rail, no input (nA) | printed only | 1.47 mA | 932.7 | 695.2 | 8.55 mA |

The reference's start-up misses its row at ss_cold_high, where the rail climbs at 0.33 V/us with
slow, cold devices. The fast kick pulls vbp to about 20 mV at a 0.9 V rail, the fill and the
recovery of vbp then carry vbn 80 mV past its final value, and the core's slowest modes (R1 with its
own capacitance at nsrc, R2 with vref's) take about 0.8 us to settle. The row is on the list of open
items with its recorded attempts (ref_startup_ss_cold_high, attempts 1 to 3). Every other row holds.
The refstart bench loads the reference with the whole front end, regulator included. At +10 dBm
from zero the ss_bcs rail reaches 3.05 V within 0.3 us, rises without overshoot to 3.249 V by 7 us
and holds 3.249 to 3.252 V (means over 0.1 us) to the end of the 15 us run; the highest value
carries the 915 MHz ripple. ss_cold_high has the same devices and passives as the sign-off's ss corner, and the ff
crossings set the knee lower, so the overdrive bench is not run there. The pg release at ff_wcs
keeps only 4 mV of margin over 1.2 V, because fast devices with slow passives put the falling
threshold at its lowest. The current at 3.3 V is the clamp conducting, as designed. The 932.7 nA at
ff_hot_low, regulator included, is above the 700 nA that the specification sets at 2.0 V and
typical only, so it is given for the record.

## Rail model

The model (alfrec/model.py) is Vout = V0/(R0/RL + 1/n) with n = 4, so V0 is the open-circuit rail
of one stage and n R0 the pump's output resistance. It is fitted at each corner from the
corner's own block runs, which the command benches make through the sign-off's header and
netlist:

| block run | what it gives |
|---|---|
| extracted multiplier, a sine of fixed amplitude at rfin, two loads, the rail carrying the specification's 10 pF | V0 and R0 at that amplitude (the chord through the two points), and the input admittance from the fundamental of the rfin current |
| clamp, DC sweep of the rail 0 to 3.6 V | the clamp's I-V |
| reference, divider and comparator, the same sweep | the quiescent current |
| lmatch cmim, AC at 915 MHz | the match capacitance |
| 40 diode-connected HV PMOS diodes with the kit's mismatch sections, 10 uA each | the spread of the diode drop |

From 0.55 to 0.85 V at rfin the two loads are the figures' own, 1 Mohm and 50 kohm, so each chord
runs through the rails that the figures use. Above that the rail would pass the clamp, so it is
held near 1.6 V and 3.1 V through 10 kohm or 300 ohm. Near turn-on (0.3, 0.325, 0.35 and 0.4 V)
the pump is a current source of nanoamps, which neither 50 kohm nor 10 Mohm tells apart from 1
Mohm at ss, so the second point there holds the rail through 100 kohm at 0.2 V above the rail of the 1 Mohm
point. A fixed held level did not serve every corner (design failures, below). The amplitude at rfin is solved from the available power through the 50 ohm source, the
inductor with its Q of 40 (7.8 ohm), the 100 fF pad, the cmim and the fitted admittance, which is
the model's matching loss. The rail is then solved with the load, the clamp and the quiescent
current drawn together. V0 is interpolated linearly between the amplitudes, and R0 on a log scale,
because near turn-on it falls exponentially with the amplitude (the pump's current triples every
25 mV there). An amplitude whose two runs deliver under 1 nA counts as below turn-on (V0 zero). The
diode-drop spread is carried into V0 as that of 2n independent diodes in series, divided over n
stages.

The block runs carry the rail's next stage, the specification's 10 pF. Without it the last diode's
capacitance carries the swing of its pump node onto the rail, that diode sees less of the drive,
and the pump delivers less than in the front end (design failures, below).

The pump's slowest internal mode lasts microseconds at a few microamps, so a run from nodes preset
in equal steps does not settle within a short run. From 0.55 V up each block run therefore starts
0.7 us from equal steps, extrapolates each pump node's mean from three windows of 183 cycles to
its geometric limit, and reruns 0.6 us from there, up to five times, until the two halves of the
last 366 cycles agree within 1 % (0.5 nA floor). Near turn-on the slowest mode lasts 5 to over 100
us (3 pF pump capacitors through diodes that carry nanoamps), so those runs are judged over 1 us
windows: the rail current's change between the last two windows, carried over 30 us, must stay
within 1 % (0.1 nA floor). They start from settled states recorded by `make model-presets`
(benches/model/presets.json) and last 3 us. A run that drifts is rerun for 16 us from the fixed
point that minimal polynomial extrapolation finds in its last seven 2 us means (up to four runs,
eight when recording). Recording starts each run from equal steps.

The figures' fit (`modelfit` in CI) takes the amplitudes from 0.55 V up, where the -10 dBm and
sensitivity figures lie. `make model` fits every amplitude (the `modelsweep` bench) for the sweep
and the yield.

### Agreement with the extracted core

The `model` bench fits the amplitudes 0.55 to 1.05 V only, because the rail is interpolated between
neighbouring amplitudes and the agreement points lie there, and then runs the whole front end
(extracted multiplier and clamp) at each point from a preset rail. The presets are settled rails
of earlier transistor runs, held on the rail and the pump nodes through switches that open 0.1 ns
into the run, and the figure is read by the rule of the charge bench. The -10 dBm runs at 1 Mohm
last 3.5 us (the rail's time constant there is about 2.3 us) and those at 50 kohm 2.5 us.
Whole sign-off run of `make test` on a clean clone of 26d205d (the model bench's command log at each
corner):

| corner | transistors, 1 Mohm (V) | model, 1 Mohm (V) | err_pct | transistors, 50 kohm (V) | model, 50 kohm (V) | err_50k_pct | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 2.5575 | 2.5321 | 0.99 | 0.7657 | 0.7669 | 0.16 | 205 |
| ss | 2.7595 | 2.7589 | 0.02 | 0.6880 | 0.6841 | 0.57 | 198 |
| ff | 2.3074 | 2.3085 | 0.05 | 0.8599 | 0.8525 | 0.86 | 218 |

At -10 dBm into 1 Mohm the clamp carries more current than the load at tt and ff (3.1 and 6.9 uA
against 2.5 and 2.3 uA), so the 50 kohm point is the one that holds V0 and R0. Before the block
runs carried the rail's 10 pF, the model read 5 to 7 % low at 50 kohm (4.95, 7.15 and 4.91 % at
tt, ss and ff) and 0.3 to 3 % low at 1 Mohm; that capacitor was the cause (design failures,
below).

### Record of attempts: model_err_m20dbm (model within 10 % at -20 dBm into 1 Mohm)

The third agreement point, -20 dBm into 1 Mohm, is a project row (model_err_m20dbm, at most 10 %,
the same bar as the 50 kohm point). The front end is near its turn-on there: the rail carries tens
of nanoamps, and the rail and the pump settle over tens of microseconds, at about 30 CPU-seconds a
simulated microsecond. The `modellow` bench therefore fits the amplitudes 0.3 to 0.4 V and runs the
whole front end (extracted multiplier and clamp) for 3.5 us from its recorded settled state (the
rail and the seven pump nodes), read by the rule of the charge bench, so a stale state gives no
figure. `make model-presets` (the `modelrecord` bench) records those states: it settles the slow
block runs, then runs the front end for 12 us from the nearest block state, extrapolates its state
and checks it with the 3.5 us run, up to five times.

The transistors' settled rail, from two independent runs at each corner: scratch runs of the
front end for 80 us from a preset rail (0.0397, 0.02 and 0.213 V, pump nodes in equal steps, the
rail's mean over each 5 us), and the recorded check runs of `make model-presets`:

| corner | 80 us run, last 5 us (V) | its last 25 us | rfin amplitude (V) | recorded check run (V) |
|---|---|---|---|---|
| tt | 0.03926 | falling 0.02 mV in 25 us | 0.3345 | 0.03929 |
| ss | 0.00464 | still falling, 0.41 mV in 25 us | 0.3410 | 0.00407 |
| ff | 0.21065 | falling 0.01 mV in 25 us | 0.3223 | 0.21067 |

Attempts, each at the three corners:

| attempt | change | tt | ss | ff |
|---|---|---|---|---|
| before the row | amplitudes 0.3 and 0.4 V with runs of 0.7 to 3 us, 0.3 V below turn-on; the front end 40 us from 0.05 V (`make model-m20dbm` at that time) | model 0.0199 V against 0.0403 V still falling | model 0 V, the front end's run passed 900 s | model 0.0722 V against 0.2077 V still rising |
| 1 | amplitudes 0.3, 0.325, 0.35 and 0.4 V, 10 Mohm as the second load, settled slow runs, R0 on a log scale | not finished (the recording was stopped for attempt 2) | not finished | model 0.1430 V against 0.2108 V, 32.2 % |
| 2 | the block runs' rail carries the specification's 10 pF (design failures, below) | model 0.03682 V against 0.03929 V, 6.29 % | no figure: the fit stopped as ill-conditioned at 0.35 V (5.58 nA into 1 Mohm, 4.48 nA into 10 Mohm) | model 0.20291 V against 0.21067 V, 3.69 % |
| 3 | the second point near turn-on holds the rail through 100 kohm at 0.2 V above the 1 Mohm point's rail, and the fit asks that V0/R0 rise with the amplitude | model 0.03675 V against 0.03929 V, 6.45 % | model 0.00370 V against 0.00407 V, 9.09 % | model 0.20286 V against 0.21067 V, 3.71 % |

The third attempt meets the row at every corner, in the recording runs of `make model-presets`; the
sign-off run of 26d205d gives 6.43, 8.85 and 3.71 % at tt, ss and ff. The margin at ss is small: there the rail carries 4 nA and the
pump's current triples every 25 mV of amplitude, so 2 mV (0.6 %) in the solved amplitude moves the
rail by about 9 %. At ss the recording passed signoff's 30-minute limit on one bench; its eight
block runs were then settled side by side by scratch runs of the same procedure (the model's
slow_block_run from equal steps, up to twelve runs), and the `modelrecord` bench, given 150 minutes,
started from them. The front end at ss took three extrapolations (0.00419, 0.00402 and 0.00407 V
at the end of its check runs).

With the clamp's rail-to-gate capacitor drawn as HV PMOS gate oxide (design failures, below), the
recorded ss state at -20 dBm checked with its rail falling 1.4 uV/us, past the 3.5 us check's band
(1 % of 4 mV over 30 us), and the CI run of bcc0d92 gave no model_err_m20dbm at ss. The recorder's
extrapolations from its 12 us runs did not converge there (3.12, 3.40 and 7.27 mV after a first run
that ended at 4.013 mV): from below the rail rose toward about 3.75 mV with a time constant near
20 us, while from 4.02 mV it fell only about 1.2 uV/us, which one fixed point of the rail and the
pump nodes alone does not fit.
The ss states of the point were recorded again (`python3 -m alfrec.model --low --record` at ss, then
`--merge`), starting from the state at the end of that first 12 us run, which checked at 1.3 uV/us:
4.017 mV against the model's 3.728 mV, 7.20 %. The same run settled the ss block runs near turn-on
again; their rails moved by at most 1.1 %.

### The model's own figures

The `modelfit` bench (amplitudes 0.4 V up) in the sign-off run of 26d205d (73 to 85 CPU-seconds of
ngspice at each corner), with the same figures from `make model` (all amplitudes) on the same
circuits:

| corner | rail at -10 dBm, 1 Mohm (V) | rfin (V) | V0 (V) | R0 (kohm) | sensitivity for 1.8 V (dBm) | diode-drop sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 2.5321 | 0.867 | 0.6910 | 9.44 | -12.78 | 0.62 |
| ss | 2.7589 | 0.941 | 0.7376 | 9.06 | -13.14 | 0.59 |
| ff | 2.3085 | 0.777 | 0.7027 | 11.80 | -13.00 | 0.67 |

Before the block runs carried the rail's 10 pF the same figures were 2.5335, 2.6780 and 2.3000 V
and -12.32, -12.10 and -12.89 dBm.

### Sweep

`make sweep` (the `modelsweep` fits made for it at each corner, then `python3 -m alfrec.sweep`), the
model from -20 to +10 dBm, the rail into 1 Mohm and the efficiency into 50 kohm:

| input (dBm) | rail tt (V) | pce tt (%) | rail ss (V) | pce ss (%) | rail ff (V) | pce ff (%) |
|---|---|---|---|---|---|---|
| -20 | 0.037 | 0.00 | 0.004 | 0.00 | 0.203 | 0.06 |
| -18 | 0.233 | 0.05 | 0.080 | 0.00 | 0.490 | 0.38 |
| -16 | 0.612 | 0.78 | 0.570 | 0.28 | 0.826 | 1.73 |
| -14 | 1.217 | 3.80 | 1.357 | 2.00 | 1.340 | 5.10 |
| -12 | 2.061 | 7.81 | 2.213 | 5.13 | 2.136 | 10.36 |
| -10 | 2.532 | 11.76 | 2.759 | 9.36 | 2.309 | 14.54 |
| -8 | 2.630 | 15.67 | 2.855 | 13.64 | 2.380 | 18.73 |
| -5 | 2.699 | 23.40 | 2.917 | 21.08 | 2.448 | 25.21 |
| -4 | 2.717 | 25.71 | 2.932 | 23.88 | 2.467 | 24.85 |
| 0 | 2.771 | 14.54 | 2.986 | 16.85 | 2.535 | 12.15 |
| +5 | 2.839 | 4.98 | 3.051 | 5.76 | 2.610 | 4.20 |
| +10 | 2.918 | 1.68 | 3.121 | 1.93 | 2.699 | 1.44 |

Against the extracted core: into 50 kohm at tt the model gives 11.76 % at -10 dBm and 15.67 % at -8
dBm, against 11.73 and 16.40 % from the pce bench. At -14 dBm into 1 Mohm it reads 1.300, 1.086
and 1.595 V against 1.267, 1.058 and 1.565 V from the charge bench at tt, ss and ff, 2.6, 2.6 and
1.9 % high (`make model` and `make sweep` on the committed model). It read 1.217, 1.357 and 1.340 V
before, 28 % high at ss. The cause was the block runs into 1 Mohm: they lasted 0.7 us, while the
rail's 10 pF with the pump makes a mode of 4 to 6 us, so a run read back its preset rail and still
passed the halves test. Those points are now judged as slow runs from recorded states, as the
points near turn-on are. At
+10 dBm the model is within 0.4 % of the settled rail of the overdrive runs (2.923, 3.127 and 2.709
V), and at -5 dBm within 0.4 % of the clamp's harvester steps above (2.699, 2.920 and 2.449 V).
Efficiency peaks near -4 to -3 dBm, where the rail into 50 kohm reaches the clamp's onset.

### Power-good yield at low input

`make pg-yield`: 10,000 draws at ss and 0 C (seed 20261224). Each part draws a V0 shift from the
diode-drop spread and a rising and falling threshold pair from a normal fit (mean and covariance)
of the 40 pgthresh mismatch samples at ss (rising 1.549 V, sigma 31.2 mV). pg asserts when the
model's rail reaches the rising threshold and stays asserted when the rail, less the 3.3 mV dip of
pg_dip_m10dbm, stays above the falling one.

| input (dBm) | model rail (V) | parts whose pg asserts and stays asserted (%) |
|---|---|---|
| -16 to -13.25 | 0.476 to 1.384 | 0 |
| -13 | 1.498 | 4.87 |
| -12.75 | 1.625 | 99.31 |
| -12.5 to -10 | 1.748 to 2.748 | 100 |

The rail's own spread from the diodes is about 1 mV, against 31 mV in the threshold, so the yield
edge is the threshold's spread on the slope of the rail (about 0.5 V/dB there). The table is from
`make pg-yield` on the corrected model; with the model's old 28 % error at -14 dBm the edge sat
0.75 dB lower. The datasheet plans on -12 dBm.

### Threshold noise

`make noise` (an estimate from .noise, because ngspice devices are silent in transient; rail
held at 1.5 V, the comparator's input at its balance, integrated from 1 Hz to 1 GHz):

| figure | tt | ss | ff |
|---|---|---|---|
| comparator and reference, referred to the comparator input (uV rms) | 640 | 612 | 684 |
| divider tap (uV rms) | 48 | 44 | 54 |
| rising threshold, referred to the rail (mV rms) | 1.12 | 1.07 | 1.20 |

### Planted fault

The patch tests/faults/lmatch_cmim_oversized.patch sizes the lmatch cmim at a 14 um side, four
times its capacitance. The match detunes and the model takes the larger cmim from its own block
run. `signoff sim signoff/alfrec.toml modelfit --corner tt` on a patched copy (with the rail's 10 pF
in the block runs) gave an amplitude at rfin of 0.485 V at -10 dBm, a rail of 0.521 V and a
sensitivity of -6.7 dBm, so model_rail_m10dbm and model_sensitivity fail. That amplitude lies below
0.55 V, which is why the figures' fit keeps 0.4 V. In the sign-off run of 26d205d the fault was caught
with the model's rail at 0.091 to 1.072 V (0.091 V at ss). A first attempt at this fault left the rfin bridge to the fourth coupling
cmim out of the drawn multiplier. LVS then failed, so `make extract` wrote no netlist and no row
could run, which is no catch.

## Regulated output

### CPU time of a charge with the regulator

One -10 dBm charge at ss (30 us, the charge bench, one thread, `signoff sim signoff/alfrec.toml
charge --corner ss --at pin_dbm=-10`, two or three runs sharing the machine) was timed before the
regulator was sized, on copies of the tree that differ only in the regulator:

| front end | regulator | CPU (s) | wall (min) |
|---|---|---|---|
| without the regulator | | 500 | 8.4 |
| with the first cut | 67 MOS, 23 resistors, 46 cmim | 1753 | 29.6 |
| with a first lean cell | 29 MOS | 902 | 16.5 |
| with the committed regulator | 30 MOS, 8 resistors, 10 cmim | 976 | 17.8 |

The cost follows the number of MOS devices: the front end's own 40 MOS take about 12 CPU-s a
microsecond at ss, and each added device about 0.3 CPU-s a microsecond, whether it switches or not.
The resistors and cmim add under a tenth of that (2 us runs with ideal resistors and capacitors in
the regulator took 62.4 s against 66.8 s). Every RF run of the front end therefore takes about 1.8
times as long as before the regulator. CI on a clean clone of 9ec34f7 took 34.7 minutes (1882 s for
the rows), against 27.3 minutes at 26d205d, so it no longer fits 30 minutes with the RF benches as
they are. Starting the overstep run and the -14 dBm charge from
recorded settled states, as the model's runs do, would save about a third of their simulated time;
that is not done yet.

### Design

The enable comparator is a five-transistor stage on the rail divider's tap against vref, with a
switched leg for the hysteresis and capacitors that keep the tap's ratio on a fast rail. Its tail
runs at about 38 nA so that the regulator starts within 3 us of the rail passing the on level.

The error amplifier drives the pass gate directly. Its tail grows with the load through a copy of
the pass current, and a lag network (XCL to a diode whose bias follows the load through a 13 us
filter) puts a pole and a zero on the gate that move with the load, so the output pole stays
dominant from no load to 5 uA and from 20 to 120 pF. XMLX limits the lag diode's current, so a load
step does not have to discharge XCL first; it took the droop at ff from 66 to 40 mV.

The soft start limits the pass current instead of ramping the reference. One finger of the ten-finger
pass device feeds a precision poly resistor, and a second input of the error amplifier regulates
the larger of fb and that sense voltage against vref. A timer of 20 Mohm and 5 pF then cuts the
sense and lets the lag diode go. The limit's accuracy is that of vref over a poly resistor, -5 % at
ss and +6 % at ff. The limit is set for the time row at ss and for the -10 dBm rail's settling,
which leaves the current row missed at ff (Records of attempts below).

The own capacitance is 20 pF. With 30 pF the regulator's charge at enable, taken at the current
limit from the -10 dBm pump while the rail was still rising, held the rail below its settled value
past 30 us at ss, and settle_m10dbm had no figure. With 20 pF, a faster enable comparator and the
on level at 1.61 to 1.78 V, the regulator's charge ends early enough for the rail to settle (the
figures are in the datasheet's Performance).

### Records of attempts: reg_soft_time and reg_soft_current

Each row has four recorded attempts (reg_soft_time, attempts 1 to 4, and reg_soft_current,
attempts 1 to 4). The soft start must put 146 pC on 130 pF within 60 us, an average of at least
2.43 uA (2.56 uA at ss, whose cmim is 10 % larger), while the rail gives at most 3 uA over any
microsecond, of which the sense takes a tenth and the bias about 0.1 uA. That leaves the limit
about 8 % either side of its centre, and the limit moves by 11 % over the corners. The fourth
attempt meets the time row (59.0 us at ss) and leaves the current row at 3.71 uA at ff; the best
current figure is 3.03 uA at ss, in the second.

## CPU time of the RF benches

One thread a run, eight runs sharing the 8 cores, so each time below is the wall time of one run
beside seven others, from the whole sign-off run of `make test` on a clean clone of a95e3ba (spec
group 2006 s, CI 35 minutes) and of 26d205d (spec group 1483 s, CI 27.3 minutes), which adds the
model's three benches and its planted fault. The runs of the revisions in between, which shortened
the charge and overstep runs in two steps, were made on commits that are not in the history, and
are left out.

| bench | runs | simulated | a95e3ba, each (s) | 26d205d, each (s) | 26d205d, all runs (s) |
|---|---|---|---|---|---|
| charge, -10 dBm | 3 | 45, now 30 us | 1256 to 1329 | 751 to 795 | 2310 |
| charge, -14 dBm | 3 | 45, now 36 us | 1111 to 1132 | 897 to 935 | 2734 |
| overstep | 3 | 26, now 20 us | 716 to 721 | 524 to 555 | 1605 |
| overdrive | 3 | 15 us | 508 to 536 | 434 to 476 | 1347 |
| modellow (fit near turn-on and one front-end run) | 3 | 3.5 us of the front end | | 195 to 409 | 830 |
| model (fit and two front-end runs) | 3 | 3.5 and 2.5 us of the front end | | 203 to 223 | 636 |
| dropout | 3 | 23 us | 143 to 194 | 142 to 193 | 502 |
| pce | 2 | 8 us | 205 to 231 | 187 to 208 | 395 |
| decay | 3 | 14 us | 81 to 109 | 96 to 110 | 303 |
| modelfit | 3 | | | 78 to 91 | 257 |
| pgthresh | 43 | 5 ms ramp | 36 to 51 | 3 to 6 | 165 |
| refstart, clampstab, clampleak, iq | 79 | | | 0 to 7 | 178 |

The planted faults took 88 s after the rows, most of it the modelfit bench at three corners under
the oversized L-match cmim. The model bench's agreement runs are the reason its fault is aimed at
the modelfit bench: a fault reruns its row's bench at every corner after every other run. Sign-off
starts the benches in the order of their rows, the locked rows first, and model_err_m20dbm leads the
project's rows, so the modellow runs start beside the longest ones. As the last row, in the
clean-clone run of 01bc528 (29.8 minutes, which failed on a block run's drift test at tt, design
failures below), they started 18 minutes in and ended the spec group at 1594 s.

The 14,000 s of runs of a95e3ba could not fit 30 minutes on 8 cores with room for the model bench,
so the runs were cut where their waveforms showed nothing left to read:

- charge: at -10 dBm the ten-cycle rail moves by under 0.2 mV after 25 us at every corner (2.7593
  V at 25 us, 2.7595 V at 45 us, ss), so the -10 dBm runs end at 30 us. At -14 dBm the rail still
  climbs 0.7 mV/us at 30 us at ss, which the end-window test rejects, and 0.23 mV/us at 36 us,
  inside it, so those runs end at 36 us (after a step at 40 us). rail_m14dbm reads 1.0579 V at ss
  (1.0586 V at 40 us, 1.0589 V at 45 us).
- overstep: after the step at 12 us the rail is flat by 17 us at every corner, so the run ends at
  20 us, with the same 3.1529 V at ss.
- pgthresh: the bench's rail now carries the specification's 10 pF, which lets gear take its 0.5 us
  steps through the pg edges (design failures, below). The 40 samples at ss give 1.483 to 1.630 V
  and at least 153.3 mV, against 1.483 to 1.633 V and 153.0 mV with 50 ns steps.

With the shorter runs the settling time at ss moved from 10.031 to 10.029 us, because the settled
value is now the mean of 28 to 30 us, and pg_hyst at ff from 145.53 to 145.49 mV; rail_m14dbm
moved with the shorter -14 dBm runs. In the comparison made when the runs were shortened, every
other row's figure stayed the same to the last printed digit.

## Design failures

Each entry gives what was seen, its cause and the fix.

| block | what was seen | cause | fix |
|---|---|---|---|
| pgthresh bench | A run stopped with "timestep too small" at a pg edge: gear with 0.5 us steps at ss samples 5 and 36, with 200 ns at ss 27, with 100 ns at tt 31, and trap at ss 6. Gear with 50 ns steps ran every sample, at about seven times the CPU time. | The bench's rail was held only through its 1 kohm source, and pg's edges couple onto it through the comparator's cmims (XCB, XCS) and the divider's XCU, which moves the supply of every stage in the loop at once. This is the likely cause, not a proven one: with the 10 pF, trap still stops at 2 of 40 ss samples. | The rail carries the specification's 10 pF, as in the front end. Gear with 0.5 us steps ran all 40 samples at each of ss, tt and ff. |
| refstart bench | At the 1 ms ramp, ss mismatch sample 19 stopped with "timestep too small" at the inductor's inner node (xseries.mid) as pg asserted (CI run of 08aeb4e, after the regulator's pass device moved to the end of the netlist and the regulator drew new mismatch values). | Gear with 0.5 us steps did not get through pg's regenerative edge, which also moves the terminated input through the pump. | 0.25 us steps (tramp/4000), as in the threshold bench. The sample runs, and the refstart figures at the corners and crossings move by at most 0.7 mV (ff, 10 us ramp: 1.1439 to 1.1446 V). |
| model | Block runs of the multiplier from nodes preset in equal steps still moved by 1 to 30 % between the halves of their last 0.4 us. | The pump's slowest internal mode lasts microseconds at a few microamps, and equal steps are not its loaded state. | Each run is repeated from each node's mean extrapolated to its geometric limit, until the halves agree. |
| model | At 2.2 V amplitude the rail held through 10 kohm rose to 6.3 V. | Hundreds of microamps across the holding resistor. | 300 ohm above 1.4 V amplitude. |
| model | The fit stopped as ill-conditioned at 0.3 V amplitude (tt, ss) and 0.4 V (ss). | Below turn-on the two loads carry under a nanoamp to a few nanoamps. | Such an amplitude counts as no output, with V0 zero. |
| model | Near turn-on the block runs into a held 0 V read 0.5 nA at 0.3 V and 2.5 nA at 0.35 V (tt), and 0.3 V counted as below turn-on, while the front end delivered 39 nA at 0.334 V. | The runs lasted 0.7 to 3 us, and there the pump's slowest mode lasts 5 to over 100 us: a 20 us run at 0.35 V into a held 0 V climbed from 2.3 to 38 nA and was still rising. | Runs judged over 1 us windows with their drift carried over 30 us, from recorded settled states, and reruns from the fixed point of minimal polynomial extrapolation. |
| model | Extrapolating each node alone to its geometric limit, or all of them from 1 us means, jumped between runs (0.35 V into 10 Mohm at tt: 15.7, 12.7 and 14.3 nA, no end after eight runs). | Several modes of similar length, and the first microseconds after a preset. | Minimal polynomial extrapolation of the whole state from 2 us means, over 16 us runs. |
| model | At ss a 0.35 V run into 1 Mohm counted as below turn-on (0.3 nA), where the front end delivered 4.6 nA at 0.341 V. | Its first 8 us from equal steps had not yet charged the pump nodes. | An amplitude counts as below turn-on only after an extrapolated rerun or from a recorded state. |
| model | With the rail's 10 pF and 10 Mohm as the second load near turn-on, the fit at ss stopped as ill-conditioned at 0.35 V: 5.58 nA into 1 Mohm and 4.48 nA into 10 Mohm. The 10 Mohm runs at ss also took up to eight 16 us runs each. | The pump there is a current source whose output resistance is far above 10 Mohm, and 10 Mohm with 10 pF is a 100 us mode. | The second point holds the rail at 0.3 V through 100 kohm. |
| model | With the rail held at 0.3 V through 100 kohm as the second point near turn-on, the fit stopped at tt (V0 fell from 0.093 to 0.083 V between 0.3 and 0.35 V) and at ff (0.35 V: 311.5 nA into 1 Mohm at 0.3115 V against 287.9 nA at 0.3288 V). | At ff the 1 Mohm rail reaches the held level, and chords through different rails need not give a rising V0. | The second point holds the rail 0.2 V above the 1 Mohm point's rail, and the fit asks that the short-circuit current V0/R0 rise with the amplitude. |
| model | In the clean-clone CI run of 01bc528 the modellow bench stopped at tt: the 0.35 V run held through 100 kohm read 9.1963 and 9.2083 nA in its last two 1 us windows, four runs in a row. | Its 1 us means of the rail scatter by about 1 uV, which through 100 kohm and carried over 30 us is 0.3 nA, more than the test allowed (0.34 nA in all). | The test allows for a 2 uV scatter of the rail's mean through the run's resistor. |
| model | At ff the model read 0.143 V at -20 dBm into 1 Mohm against 0.211 V from the front end; a block run at the front end's 0.3223 V from the front end's state fell to 0.16 V within 1 us. At -10 dBm into 50 kohm it read 5 to 7 % low at every corner. | The block runs had no capacitor on the rail. The last diode's capacitance carried the swing of a4 onto the rail, and that diode saw less of the drive. | The block runs carry the specification's 10 pF on the rail, the next stage. The same run then held 0.2125 to 0.2154 V, and the 50 kohm error fell to 0.16 to 0.86 %. |
| reference | A run stopped with "timestep too small" at mismatch sample 6, rail near 0.72 V. | A sharp regenerative start-up event when the kick engaged. | The start-up was redesigned. No stop in 120 pgthresh and 60 refstart samples since. |
| reference | The reference did not start within a 10 us rail ramp. | The kick node could not follow the rail through the leaker's large gate capacitance. | A separate fast-start node, coupled to the rail by a small cmim. |
| reference | vref read 6 to 8 % high while the rail ramped. | A leaker gate on a bias node injected the rail's slope through its gate-to-well capacitance, and the PMOS gate node's capacitance to vss drew extra current. | The leaker gate goes to vss, and a 3.5 um cmim from the rail to the top of R1 cancels the slope current to about 1 %. |
| reference | A device saw about 4.8 V on a 100 V/us rail edge. | The leaker drew its channel charge from the kick node, which fell to -1.5 V. | A cmim from the rail to the kick node. The worst voltage is now 3.315 V. |
| comparator | pg asserted at ss from a 1.0 V rail. | Current pushed into the NMOS bias node biased the comparator while vref was still low. | The start-up kicks the PMOS gates instead, which brings vref up before the comparator can decide. |
| comparator | pg floated high on a 1 to 2 us rail ramp. | Before the bias was up, the second-stage PMOS gate capacitance pulled the first-stage output up with the rail. | A 73 fF cmim from that output to vss holds pg low until the input pair has a valid vref. |
| clamp | A 3 mA step overshot to 4.5 V (tt) and 5 V (ss). | A stack biased at tens of nA charges the shunt gate (about 2 pF in subthreshold) over microseconds. A plain rail-to-gate capacitor would turn the shunt on during the -10 dBm charge. | A slope-triggered PMOS boost with a two-diode level shift onto the shunt gate. |
| clamp | The DC sweep returned 2.81 V at 1 mA, ss, where the rail is 3.11 V, with no error. | Stepping with op failed to converge and fell back to a transient operating point whose gate had not settled. | A dc sweep in small steps from zero current. |
| clamp | With +10 dBm arriving on a rail charged at -10 dBm, the rail reached 3.72 V at ss (overstep, schematic). | The boost fires only after the rail outruns its lag node by a PMOS threshold, and the stack moves the gate with a time constant near 100 us. | A 1.6 pF rail-to-gate cmim, which with the shunt's Cgd gives the gate about half of a fast rail change, the slope of its DC curve. The step now peaks at 3.01 V at ss. |
| clamp | A 5.4 pF rail-to-gate cmim alone fixed the step (2.83 V at ss) but stalled a charge from zero at 0.8 to 1.1 V. | The coupling lifted the gate by half the rail while the stack's DC gate was still near 0 V. | A gate hold (XMH) powered from the rail through 0.22 pF (XCH), released by the stack's middle node (XMI) at a 1.3 to 1.7 V rail. |
| clamp | With a weaker hold (XCH 50 fF) the rail stalled near 0.8 V for microseconds. | XMH was too weak at a low rail. | XCH 0.22 pF and XMH 10/1 um. |
| clamp | With a 0.5/10 um release device, +10 dBm from 0 V at ss released the hold only at 3.1 V, and the rail peaked at 3.28 V. | XMI must sink XCH's current at about 17 V/us. | XMI 2/2 um, with the slope boost kept. |
| clamp | The drawn clamp reached 3.396 V at ss at +10 dBm from zero, where its schematic settled without overshoot. | Every net track of the drawn cell ran the 1000 um length of the pull-down, which put 30 to 74 fF on gate, hold, middle and sense and 38 fF from hold to sense, so the hold released at a 2.4 V rail. | Tracks between their own terminals only, the pull-down folded into eight units, and XCS 6.8 um for the wiring that sense still carries. |
| reference | At ss, 0 C with the rail ramped to 3.3 V in 10 us (wcs passives), vref overshot 8 % and came within 5 % only at a 1.303 V rail. With that fixed, 2 of 20 mismatch samples there still overshot, worst 1.285 V. | Both kicks release through a capacitor's current, which grows with the ramp's slope. MDF and MD at l = 4 um emptied bump and kick only once vref had reached its final value, so the core ran flat out until then. | MDF and MD at l = 1.5 um. The crossing's 20 samples (the sign-off's sample decks run with the rail ramped to 3.3 V) then start by 0.932 V. The ss 1.8 V start-up rose (ref_startup_mc at 10 us: 1.087 to 1.179 V), because an earlier release leaves vbn short at low headroom. |
| clamp | With the hold released at 2.0 to 2.2 V and 2.4 pF of coupling, -10 dBm at ff overshot to 2.64 V and crept down at 3 mV/us (t_settle 37.2 us). | The gate started well below its DC curve and the coupling was larger than the DC slope. | The earlier release and XCC cut to 1.6 pF. ff then settles in 6.7 us. |
| measurements | The first substrate estimate gave 55 A of well current at -1.03 V (overstep, ss). | An ideal diode law far into forward bias. | The estimate now solves the kit junction's law behind its series resistance (rs of dsub_mod and dsubedge0_mod, re of pnpMPA_mod). |
| regulator | With 30 pF of its own, the -10 dBm charge at ss gave no vrail: the rail still fell at 6 to 10 mV/us at 30 us. | The regulator charged its own capacitance at the current limit from 15 us on, when the pump had no current to spare, and the rail recovered only after 30 us. | 20 pF of own capacitance, the enable comparator at 38 nA, the on level lowered to 1.61 to 1.78 V and the limit raised 5 %, so the charge runs from about 8 us while the rail still rises. The rail settled at 2.754 V in 24.54 us at ss (2.555 V in 18.06 us at tt, 2.305 V in 13.87 us at ff). |
| regulator | The regulator drew 4 uA from the rail for about 2 us after it turned off. | The vout pull-down switched on with enb while the pass gate was still low, because en lagged enb through the starved inverter. | The inverter's NMOS is short, so en falls, and the pass turns off, as enb rises past the pull-down's threshold. |
| regulator | Adding the lag diode's current limit (XMLX) put 7 uA into vout for 3 us at the enable. | At the enable the amplifier's mirror idles at the rail, so XMLX was off, the lag node fell freely and the gate ran past the current limit. | XMLXS ties the lag diode to the rail until the timer releases the limit. |
| regstab bench | The operating point landed in the soft start's current-limited state, with vout near 0.5 V, or found none at ss with 5 uA. | The timer, the enable's hysteresis and the reference's start-up each give the solver a second state, and an ideal 5 uA source drives vout below vss while it searches. | Node values of the released state, optran (1 ms of power-up when the plain search fails), and the logic's load held off below 0.8 V as in the other benches. All 18 points converge. |
| regulator | The phase margin at ff with no load and no capacitor beyond the regulator's own read 23 degrees at reltol 1e-4 and 59 degrees at 1e-3. | With no load the copy of the pass current is tens of picoamps, so the lag diode's bias, and with it the zero, was set by leakage. | XMLF0, the lag diode's fixed bias from vbn, doubled: 48 to 74 degrees over all 18 points. |
| regulator | With the timer's resistor hung from en, the regulator did not turn off at ff when the rail fell from 3.3 to 1.2 V. | The timer's 5 pF discharged through the resistor into en and held en up through the inverter's drain diode, and en held the tap up through XCX. | The resistor hangs from the rail. It draws about 90 nA while the regulator is off. |
| model | Recording the front end at -10 dBm from a preset rail with the regulator in it, the rail fell by tens of mV/us in every check run, and the extrapolated rail at ss came out at 2.05 V. | The operating point at the run's start left the regulator's pass fully on (vout at 1.9 V at tt), or in the soft start's current limit, so each run began by draining the rail into vout. Holding vout at 1.2 V instead sent the loop to full drive at ss, where vout regulates 45 mV higher. | The deck holds the regulator's timer at the rail, and where the plain operating point fails it solves the starting point with optran, 1 ms of the held circuit without RF with the supplies ramped over 10 us; vout then starts at its regulated 1.194 V at tt and the rail stays flat. A supply step stopped that fallback on the pump nodes at ff. |
| model | Recording the 50 kohm point stopped with "extrapolation needs at least three snapshots". | A 6 us run after its 1 us lead gives five 1 us means, which pair into two snapshots. | The point records over 8 us, as the 1 Mohm point does. |
| charge bench | A charge run at ss took 23 CPU-minutes, and a looser tolerance moved the rail by 20 % or more. | Gear integration loses charge every RF cycle, and the error builds up over the charge. | Trapezoidal integration, reltol 1e-3 and a 34 ps largest step (run-time table above). |
| pce bench | The first product pce run gave 9.4 % where the sweep gave 12.2 % for the same diodes. | The multiplier's 20 fF rfin wire load detuned the match designed without it. | The series inductor went from 66 nH to 59 nH (11.9 % in a scratch L sweep of 58 to 67 nH), and the run was lengthened to 8 us so that its window is settled. |
| clamp | The -5 dBm charge crept from 2.90 V at 2 us to 2.645 V at 45 us, and overdrive ended still rising 16 mV/us. | A 2000 um shunt's gate moved by a stack at tens of nanoamps. | A 500 um shunt, a stronger stack and pull-down, and no figure from a run whose end still moves. |
| clamp | +10 dBm from zero reaches 3.396 V at ss (extracted). | The gate hold releases at a 2.4 V rail on a 17 V/us rise, because the drawn net tracks loaded sense. | Tracks between their own terminals and XCS 6.8 um (record of attempts for clamp_p10dbm). 3.140 V at ss. |
| clamp | +10 dBm from zero reached 3.355 V at ss_bcs (ss, 0 C, bcs passives; crossings configuration, extracted), above 3.3 V for 2.2 us, then about 3.28 V. | The knee is highest there: low rhigh drives more current through the stack for a given shunt gate. The rail rose 65 mV past its settled value after the hold's release, because the cmim XCC is 10 % small with bcs passives while the shunt's gate is not, and XM2's 37.5 um2 gate on middle made the stack lag. In block runs of the drawn clamp (8 V through 13 kohm into 28 pF) XCC at its typical value cut that to 18 mV. | XCC the gate oxide of an 11/11 um HV PMOS, XM2 1/20 um (the knee 28 mV lower, 1.8 V leakage at ff_wcs 169 against 146 nA), XCS 7.2 um. 3.264 V at ss_bcs without overshoot (make crossings). |
| divider | vdiv/rail read 0.730 on a decaying rail against 0.634 static, and pg released near 0.9 V. | The rhigh legs' own capacitance, about 70 fF a unit. | Speed-up cmims across both legs. |
| comparator | pg released 2.7 us after vdiv crossed vref. | A 38 nA tail and a hold cmim on the first stage's output. | A 220 nA tail, the hold moved to the second stage. |
| reference | ref_startup at the 10 us ramp read 1.47 V (tt) and 1.74 V (ss). | Four times the gate load on vbn from long-channel copies in the comparator. | 1 um long copies. |
| reference | With the regulator's tails on vbn, the whole front end ramped in 10 us with no input put vref in its band for good only at a 1.525 V rail at ss and 1.314 V at tt, and at 1.768 V at ss_cold_high. 50 fF on vbn in place of the regulator gave 1.80 V at ss. The refstart bench, loaded by the comparator and divider alone, still passed. | The kicks let go as soon as vref rises, with vbn near 0.4 V at ss, and the core then lifted vbn's 45 fF of extra gate on its own nanoamps while vref sagged by up to 20 %. | The refstart bench loads the reference with the whole front end. A fill charges vbn from the rail while MN2 carries over twice MN1's current, which holds only below the operating point (XMSP, XMSN, XMIP, XMIN, XMH, about 5 nA at rest). ref_startup then read 0.855, 1.087 and 1.144 V at tt, ss and ff, and the pce bench at tt moved from 11.70 to 11.65 %. Releasing the kicks on vbn instead, and shortening the regulator's tails, left ss_cold_high at 1.414 and 1.378 V, and the fill at 1.362 V (record of attempts ref_startup_ss_cold_high). |
| decay bench | The `.ic` start of the rail was lost. | The operating point failed and ngspice fell back to a transient one without an error. | A diode precharge from a pulsed source. |
| core | The extracted pce fell to 6.38 % at 59 nH. | 97 fF of bottom plate on rfin and 30 fF of n-well on each pump node. | The inductor re-tuned to 54 nH. |
| core | A charge run at ss on the extracted multiplier stopped at signoff's 30-minute limit. | Magic writes each finger as its own device, 48 MOS in place of 8. | wells.py merges the fingers. |
| core | The simulated junctions of the six-finger diodes were those of the wrong strips. | The kit's sg13_hv_pmos puts the source on the outer strips for an even ng when as is zero. | Explicit as, ad, ps and pd on every diode. |
