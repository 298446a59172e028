# reg_soft_time, attempt 2: one finger of ten, and the lag node held at the enable

## What was changed
The sense became one finger of ten (XRS 3.3 mm, its RC near 0.7 us), so the limit follows the
gate's fall. The lag node is lifted with the gate while the regulator is off (XMOFFL), so the
error amplifier need not discharge XCL at the enable, and the lag diode is tied to the rail until
the release (XMLXS), so that the gate stops near the limit.

## Run
`signoff sim signoff/alfrec.toml regstatic --corner tt,ss,ff --samples 0`, schematic, rail 2.3 V,
100 pF beside the regulator's own 30 pF.

## Figure
67.0 us at tt, 74.0 us at ss and 60.3 us at ff, against 60 us. Before: 52.7 to 58.5 us at tt
(attempt 1).

## Why it fell short
The start overshoot is gone (3.03 to 3.17 uA over 1 us), but the sense now takes a tenth of the
pass current from the rail while the limit holds, and the limit had to come down to keep the rail's
current near 3 uA. The 130 pF then charge at about 2.3 uA, and the enable and the gate's slide to
the limit take another 7 us.
