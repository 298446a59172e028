# Alfrec design notes

These notes keep the measurements that sized the front end, every design failure met on the way
with its cause and fix, and the record of attempts at each limit that is still missed. Every figure
names the run that made it. All runs here are schematic runs (transistors with junction areas from
the kit and estimated wire loads) unless a line says otherwise.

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

The diodes use l = 0.5 um, because the process specification rates the HV PMOS gate for 3.3 V only
from 0.5 um.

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

1. Width sweep above, 2 pF pump capacitors, l = 0.5 um. Best 11.8 % at 40 um. The diodes drop about
   0.5 V at their 150 uA peaks against a 0.74 V amplitude at rfin. A Dickson multiplier's efficiency
   is bounded near Vout/(Vout + 2n Vd), which is 0.77/(0.77 + 8 x 0.5) = 16 %, and the match loses
   another 15 to 17 % in the inductor at a network Q near 8. A wider diode lowers the drop, but its
   capacitance then passes what the match can absorb, so no width gives 15 %.
2. Pump capacitors 4 pF and diode length 0.4 um (`width_sweep.py --length 0.4 --pump 4e-12`), to
   raise the coupling to the pump nodes and the current per micron. Best 13.2 % at 60 um (12.4 %
   at 40 um, 13.0 % at 80 um). The same with l = 0.5 um gives 12.2 % at 50 and 60 um. The 0.4 um
   device is not taken, because its gate has no 3.3 V rating in the process specification.
3. Pump capacitors 8 pF, l = 0.4 um (`--pump 8e-12`). Best 12.6 % at 70 um, lower than with 4 pF.

The product multiplier takes 50 um, l = 0.5 um and 4 pF pump capacitors. Its own pce figure is in
the table of results.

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
microseconds, until its lag node catches up. The loop's phase margin with the coupling cmim in
place is not shown yet, because the clampstab bench is later work.

## Design failures

Each entry gives what was seen, its cause and the fix.

| block | what was seen | cause | fix |
|---|---|---|---|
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
| clamp | With the hold released at 2.0 to 2.2 V and 2.4 pF of coupling, -10 dBm at ff overshot to 2.64 V and crept down at 3 mV/us (t_settle 37.2 us). | The gate started well below its DC curve and the coupling was larger than the DC slope. | The earlier release and XCC cut to 1.6 pF. ff then settles in 6.7 us. |
| measurements | The first substrate estimate gave 55 A of well current at -1.03 V (overstep, ss). | An ideal diode law far into forward bias. | The estimate now solves the kit junction's law behind its series resistance (rs of dsub_mod and dsubedge0_mod, re of pnpMPA_mod). |
| charge bench | A charge run at ss took 23 CPU-minutes, and a looser tolerance moved the rail by 20 % or more. | Gear integration loses charge every RF cycle, and the error builds up over the charge. | Trapezoidal integration, reltol 1e-3 and a 34 ps largest step (run-time table above). |
| pce bench | The first product pce run gave 9.4 % where the sweep gave 12.2 % for the same diodes. | The multiplier's 20 fF rfin wire load detuned the match designed without it. | The series inductor went from 66 nH to 59 nH (11.9 % in a scratch L sweep of 58 to 67 nH), and the run was lengthened to 8 us so that its window is settled. |
