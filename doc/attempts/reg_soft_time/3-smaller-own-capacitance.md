# reg_soft_time, attempt 3: 20 pF of own capacitance and a faster enable

## What was changed
The regulator's own capacitance went from 30 to 20 pF (the charge at enable held the -10 dBm rail
below its settled value past 30 us at ss), the enable comparator's tail from 9 to 55 nA, and the
limit up by 8 % (XRS 6.1 mm). The bench's logic capacitance became 110 pF, so the soft start still
charges 130 pF.

## Run
`signoff sim signoff/alfrec.toml regstatic --corner tt,ss,ff --samples 0`, schematic, rail 2.3 V,
110 pF beside the regulator's own 20 pF.

## Figure
56.2 us at tt, 61.5 us at ss and 51.2 us at ff, against 60 us. Before: 67.0, 74.0 and 60.3 us
(attempt 2). The best figure is 61.5 us at ss.

## Why it fell short
A constant current must average at least 2.43 uA to put 146 pC on 130 pF in 60 us (2.56 uA at ss,
whose cmim is 10 % larger), and the rail may give at most 3 uA over any 1 us, of which the sense
takes a tenth and the regulator's bias about 0.1 uA. That leaves the limit about 8 % either side
of its centre. vref over the precision poly moves by -5 % at ss and +6 % at ff, and the start adds
a few microseconds, so a limit centred for ss draws 3.6 uA at ff (reg_soft_current) and one
centred for ff leaves ss above 60 us. A limit that tracks the corners more closely than vref/R
would need a reference of its own, which the regulator's device budget in the RF benches does not
allow.
