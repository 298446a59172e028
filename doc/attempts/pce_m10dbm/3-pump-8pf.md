# pce_m10dbm, attempt 3: pump capacitors of 8 pF

## What was changed
Pump capacitors from 4 to 8 pF, with l = 0.4 um.

## Run
`benches/sweeps/width_sweep.py --corner tt --length 0.4 --pump 8e-12`, schematic multiplier.

## Figure
Best 12.6 % at 70 um, against 13.2 % with 4 pF (attempt 2).

## Why it fell short
The larger capacitors gave less, not more. The diode drop, which bounds the efficiency (attempt 1),
does not fall with the pump capacitance, and the sweep did not separate the cause of the loss.
