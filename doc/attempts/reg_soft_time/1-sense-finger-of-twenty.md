# reg_soft_time, attempt 1: a current limit from one pass finger of twenty

## What was changed
The first-cut regulator's soft start (a filtered vref ramp handed over by a ready latch) was
replaced by a current limit inside the error amplifier. One finger of a 20-finger pass device feeds
13 mm of precision poly (XRS), and a second input beside fb (XMA1S) compares that sense voltage
with vref, so the pass carries at most 20 x vref/XRS, about 2.7 uA. A timer releases the limit after
the soft start.

## Run
Scratch copies of the regstatic deck at tt (ngspice, rail held at 2.3 V, 100 pF beside the
regulator's own 30 pF), not kept.

## Figure
Enable to vout above 1.122 V in 52.7 to 58.5 us at tt, against 60 us, with the error amplifier's
fixed tail at 11 to 38 nA. Before this attempt, the first-cut regulator took 50.4 us at tt but drew
6.8 uA (reg_soft_current).

## Why it fell short
The time was met at tt, but the current row was not (attempt 1 of reg_soft_current): the sense
node's own RC, 6 Mohm of poly with its 0.27 pF, is about 1.9 us, and the gate ran past the limit
before the sense caught up, so 4.1 to 5.6 uA flowed for a few microseconds after the enable. The
corners were not run.
