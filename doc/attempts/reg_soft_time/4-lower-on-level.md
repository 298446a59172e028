# reg_soft_time, attempt 4: a lower on level and a 5 % higher limit

## What was changed
The enable divider's ratio on a rising rail went from 0.486 to 0.515, which lowers the on level
to 1.61 to 1.78 V and keeps the off level, and the limit went up by 5 % (XRS 5.8 mm). Both were
made so that the regulator's charge at enable ends sooner in the -10 dBm charge at ss, where the
rail still moved by 1.15 mV/us at 30 us after attempt 3.

## Run
`signoff sim signoff/alfrec.toml regstatic --corner tt,ss,ff --samples 0`, schematic, rail 2.3 V,
110 pF beside the regulator's own 20 pF.

## Figure
53.7 us at tt, 59.0 us at ss and 48.9 us at ff, against 60 us: the row is met. Before: 56.2, 61.5
and 51.2 us (attempt 3).

## What it cost
The current from the rail rose to 3.48, 3.30 and 3.71 uA (reg_soft_current, attempt 4).
