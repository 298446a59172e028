# ref_startup at ss_cold_high, attempt 3: the kicks released by vref, vbn filled from the rail

## What was changed
The kicks release on vref as before, and a fill charges vbn from the rail while the core runs below
its operating point. XMSP (an eighth of the PMOS current) and XMSN (half of MN1's current) compare
the two currents on node short, which is high only while MN2 carries more than twice MN1's current.
An inverter turns short into fillb, the gate of XMH (0.3/2 um from the rail into vbn).

## Run
`make crossings`, extracted multiplier and clamp, regulator in the front end.

## Figure
1.362 V against 1.25 V. Before: 1.768 V (the reference as it stood). Attempt 2's 1.378 V was not
kept. The other crossings start by 1.213 V (ff_wcs), and the sign-off corners by 1.144 V (ff).

## Why it falls short
While the fast kick holds vbp down, the PMOS copy in the comparison reads the kicked current, so the
fill runs until the kick lets go, and vbn still passes its final value by about 80 mV. vref then
follows the core's slowest modes, R1 with its own 0.15 pF at nsrc and R2 with vref's, for about
0.8 us, while the rail climbs 0.27 V. The row stays on the list of open items.
