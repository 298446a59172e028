# reg_soft_current, attempt 4: a lower on level and a 5 % higher limit

## What was changed
The enable divider's ratio on a rising rail went from 0.486 to 0.515, which lowers the on level
to 1.61 to 1.78 V, and the limit went up by 5 % (XRS 5.8 mm), so that the regulator's charge at
enable ends sooner in the -10 dBm charge at ss and that rail settles within 30 us.

## Run
`signoff sim signoff/alfrec.toml regstatic --corner tt,ss,ff --samples 0`, schematic, rail 2.3 V,
110 pF beside the regulator's own 20 pF.

## Figure
3.48 uA at tt, 3.30 uA at ss and 3.71 uA at ff, against 3 uA. Before: 3.35, 3.18 and 3.59 uA
(attempt 3). The best figure over the four attempts is 3.03 uA at ss (attempt 2).

## Why it fell short
This attempt trades the current row for the settling of the locked rows at -10 dBm and for the
time row, which it meets (59.0 us at ss). With the limit centred for ss and vref over the
precision poly 6 % high at ff, the current at ff stays about 24 % over the row.
