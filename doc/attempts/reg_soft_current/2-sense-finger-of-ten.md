# reg_soft_current, attempt 2: one finger of ten, and the lag node held at the enable

## What was changed
The sense became one finger of ten (XRS 3.3 mm, its RC near 0.7 us), so the limit follows the
gate's fall. The lag node is lifted with the gate while the regulator is off (XMOFFL), and the lag
diode is tied to the rail until the release (XMLXS), so the gate stops near the limit instead of
running past it.

## Run
`signoff sim signoff/alfrec.toml regstatic --corner tt,ss,ff --samples 0`, schematic, rail 2.3 V,
100 pF beside the regulator's own 30 pF.

## Figure
3.06 uA at tt, 3.03 uA at ss and 3.17 uA at ff, against 3 uA. Before: 4.1 to 5.6 uA at tt
(attempt 1).

## Why it fell short
The overshoot is gone, and what is left is the limit itself: the pass's 2.7 uA, the sense's tenth
of it and about 0.1 uA of bias, with vref over the poly 6 % high at ff. Lowering the limit by the
missing 2 to 6 % put the soft start above 60 us at every corner (reg_soft_time, attempt 2).
