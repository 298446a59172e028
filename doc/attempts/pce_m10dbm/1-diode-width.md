# pce_m10dbm, attempt 1: diode width through the L-match

## What was changed
The width of the bulk-modulated diodes was swept through the L-match with 2 pF pump capacitors and
l = 0.5 um, each width with the inductor tuned for it, into 50 kohm at -10 dBm, typical.

## Run
`make sweep-width` (benches/sweeps/width_sweep.py --corner tt), schematic multiplier.

## Figure
Best 11.8 % at 40 um, against the specification's 15 %. Before this attempt there was no figure.

## Why it fell short
At their 150 uA peaks the diodes drop about 0.5 V against a 0.74 V amplitude at rfin. A Dickson
multiplier's efficiency is bounded near Vout/(Vout + 2n Vd), 0.77/(0.77 + 8 x 0.5) = 16 %, and the
inductor takes another 15 to 17 % at a network Q near 8. A wider diode lowers the drop, but its
capacitance then passes what the match can absorb, so no width gives 15 %. The analysis is in the
design notes (Diode width through the L-match).
