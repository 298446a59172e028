# pce_m10dbm, attempt 2: larger pump capacitors and a shorter diode

## What was changed
Pump capacitors from 2 to 4 pF and the diode length from 0.5 to 0.4 um, to raise the coupling onto
the pump nodes and the current per micron of diode.

## Run
`benches/sweeps/width_sweep.py --corner tt --length 0.4 --pump 4e-12`, and the same with
`--length 0.5`, schematic multiplier.

## Figure
From 11.8 % (attempt 1) to a best of 13.2 % at 60 um with l = 0.4 um (12.4 % at 40 um, 13.0 % at
80 um). With l = 0.5 um the best was 12.2 % at 50 and 60 um.

## Why it fell short
The diode drop still takes most of the multiplier's loss. The 0.4 um device was not taken, because
its gate has no 3.3 V rating in the process specification.
