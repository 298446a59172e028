# reg_soft_current, attempt 3: 20 pF of own capacitance and a faster enable

## What was changed
The regulator's own capacitance went from 30 to 20 pF, the enable comparator's tail from 9 to
55 nA, and the limit up by 8 % (XRS 6.1 mm), to bring the soft start under 60 us. The bench's logic
capacitance became 110 pF, so the soft start still charges 130 pF.

## Run
`signoff sim signoff/alfrec.toml regstatic --corner tt,ss,ff --samples 0`, schematic, rail 2.3 V,
110 pF beside the regulator's own 20 pF.

## Figure
3.35 uA at tt, 3.18 uA at ss and 3.59 uA at ff, against 3 uA. Before: 3.06, 3.03 and 3.17 uA
(attempt 2). The best figure over the three attempts is 3.03 uA at ss (attempt 2); the design
keeps this attempt, because it meets the locked settling row at -10 dBm and is closer to the time
row.

## Why it fell short
The two soft-start rows leave the limit about 8 % either side of its centre (the reasons are in
reg_soft_time, attempt 3), and vref over the precision poly alone moves by -5 % to +6 % over the
corners. A limit centred for ss, where the time row binds, draws 3.6 uA at ff.
