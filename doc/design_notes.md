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

## Design failures
