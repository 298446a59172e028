# reg_soft_current, attempt 1: a current limit from one pass finger of twenty

## What was changed
The first-cut regulator's soft start (a filtered vref ramp handed over by a ready latch) was
replaced by a current limit inside the error amplifier. One finger of a 20-finger pass device feeds
13 mm of precision poly (XRS), and a second input beside fb (XMA1S) compares that sense voltage
with vref, so the pass carries at most 20 x vref/XRS, about 2.7 uA.

## Run
Scratch copies of the regstatic deck at tt (ngspice, rail held at 2.3 V, 100 pF beside the
regulator's own 30 pF), not kept.

## Figure
4.1 to 5.6 uA over the worst microsecond at tt, against 3 uA. Before this attempt the first-cut
regulator drew 6.8 uA at tt.

## Why it fell short
The sense node's own RC, 6 Mohm of poly with its 0.27 pF, is about 1.9 us. The gate ran past the
limit before the sense caught up, so the pass carried up to twice the limit for a few
microseconds after the enable. The corners were not run.
