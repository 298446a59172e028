# ref_startup at ss_cold_high, attempt 1: both kicks released by vbn

## What was changed
XMD and XMDF took their gates from vbn instead of vref (2/0.5 um each, so that they also hold the
kick node against the leaker at ff and 3.3 V). The kicks then hold until vbn, the node that carries
the comparator's and the regulator's tails, is near its final value.

## Run
`signoff sim benches/crossings/crossings.toml refstart --corner ss_cold_high --samples 0 --at
tramp=10u` on a copy of the tree with the change, extracted multiplier and clamp, regulator in the
front end.

## Figure
1.414 V against 1.25 V. Before: 1.768 V (the reference as it stood, on the loaded refstart bench).
The same copy gave 1.084, 1.151 and 1.213 V at tt, ss and ff (`signoff sim signoff/alfrec.toml
refstart`), and at most 1.197 V over the 20 mismatch samples at ss.

## Why it fell short
At a 0.33 V/us ramp the kick holds vbp near 20 mV until vbn has arrived. By then the PMOS gates sit
about 0.2 V below their final level, and the charge that MP1 puts back on them is copied by MP2 into
vbn, which overshoots by about 100 mV. vref follows the core's current and enters its band only at
a 1.41 V rail.
