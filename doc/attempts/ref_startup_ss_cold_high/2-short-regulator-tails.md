# ref_startup at ss_cold_high, attempt 2: attempt 1 with shorter regulator tails

## What was changed
On top of attempt 1, the regulator's devices on vbn were shortened at about the same current: XDT
0.9/1 um, XMT0 0.67/1 um and XMLF0 0.15/6 um, which takes about 45 fF of gate off vbn at ss.

## Run
`signoff sim benches/crossings/crossings.toml refstart --corner ss_cold_high --samples 0 --at
tramp=10u` on a copy of the tree with the change, extracted multiplier and clamp.

## Figure
1.378 V against 1.25 V. Before: 1.414 V (attempt 1). At tt, ss and ff the same copy gave 1.046,
1.123 and 1.167 V, and at most 1.170 V over the 20 mismatch samples at ss.

## Why it fell short
The overshoot of attempt 1 comes from the kick's depth, not from vbn's load, so a lighter vbn moved
the figure by 36 mV. The change was left out: XMT0 sets the error amplifier's tail, which holds
reg_droop at ff within 0.2 mV of its limit, and XMLF0 sets the no-load phase margin.
