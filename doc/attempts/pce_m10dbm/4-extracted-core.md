# pce_m10dbm, attempt 4: the extracted core re-tuned

## What was changed
The drawn multiplier put 97 fF of coupling-capacitor bottom plate on rfin and 30 fF of n-well on each
pump node. Finger count, source placement, pump capacitance and the series inductor were varied on
the extracted multiplier.

## Run
pce bench at tt, -10 dBm into 50 kohm, from a scratch configuration with the inductor as a parameter,
8 us runs with every window's halves within 0.2 mV.

| variant | L (nH) | pce (%) |
|---|---|---|
| ng = 5, 4 pF (before) | 59 | 6.38 |
| ng = 5, 4 pF | 50 | 11.24 |
| ng = 6, source on the inner strips, 4 pF | 52 | 11.66 |
| ng = 6, inner source, 3 pF | 52 | 11.43 |
| ng = 6, inner source, 3 pF | 54 | 11.96 |
| ng = 6, inner source, 3 pF | 56 | 11.79 |
| ng = 6, inner source, 4 pF, W = 42 um | 54 | 11.59 |

## Figure
From 6.38 % to a best of 11.96 % (ng = 6, inner source, 3 pF, 54 nH), which the product takes. The
whole sign-off run of 26d205d reads 11.73 % on the product netlist.

## Why it fell short
The multiplier converts about 15 % of what reaches rfin, and the diode drop is most of its loss
(design notes, Error budget). With three earlier attempts this one shows the row out of reach for
this multiplier: the diode drop against the amplitude at rfin and the capacitance that the L-match
can absorb set the limit.
