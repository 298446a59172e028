# Alfrec 915 MHz harvesting front end

Alfrec turns a 915 MHz signal from a 50 ohm antenna into a storage rail for a low-power chip and
tells the chip when that rail is good, and a regulator supplies 1.2 V from it to the chip's logic.
At -10 dBm of available power it charges 1 Mohm || 10 pF to at least 2.28 V at every corner, and a
shunt clamp holds the rail below 3.3 V up to +10 dBm. It is
built on IHP SG13G2 from HV devices only and has no supply pin: every block runs from the rail it
makes.

```
 antenna   Ls 54 nH, Q 40 (off-chip)   rfin                          rail
 50 ohm ---^^^^^-----------------------+------+ multiplier +---------+-----------+--> to chip
                                       |      | 4 stages   |         |           |
                                     lmatch   +------------+       clamp     your load
                                     (cmim)                          |
                                       |        reference --vref--> comparator --+--> pg
                                      vss       divider ----vdiv--> (hysteresis)

                                     rail ---> regulator (enable window, soft start) ---> vout (1.2 V)
                                               biased by the reference's vref and vbn
```

The multiplier is a four-stage Dickson pump of diode-connected HV PMOS devices, each in its own
n-well tied to its drain, so a conducting diode sees a lowered threshold and a blocking one a raised
threshold. The series inductor and the on-chip cmim form an L-match. The reference, divider and
comparator drive pg high once the rail passes about 1.5 V.

Each block's idle current at tt, input off, comes from the iqblocks bench (`make idle-split`), which
feeds every block through its own sense source, at 2.0 V with the regulator on and no load (run on
the circuits of bcc0d92):

| block | 2.0 V, regulator on (nA) |
|---|---|
| reference | 233.4 |
| comparator | 204.6 |
| divider | 100.4 |
| clamp | 41.9 |
| multiplier | 0.002 |
| regulator | 107.9 |
| front end | 688.1 |

The bench's first phase, at 1.8 V, gives no figures, because the regulator turns on between 1.61
and 1.78 V and is not off there.

## Integrating the front end

1. Place the series inductor between the antenna pad and rfin, close to the pad. Its value and Q
   set the match (see External components).
2. Connect rail to the supply of the circuits that it feeds, and place your storage capacitance
   there. The figures below assume 10 pF and a 1 Mohm load. A larger capacitor slows the charge
   in proportion and does not change the settled rail.
3. Use pg as an active-high power-good input. It swings from vss to rail and is specified into
   20 fF. Do not draw current from it.
4. Tie vss to the substrate ground of the chip. The first stage's pump node swings below vss at
   high input, so keep N+ areas of other blocks away from the multiplier's substrate ring.

### Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF input after the series inductor, at the lmatch cmim |
| rail | output | storage rail, 0 to 3.3 V, clamped |
| pg | output | power-good, high when the rail has passed its rising threshold |
| vout | output | regulated 1.2 V for the chip's logic, up to 5 uA (Regulated output) |
| vss | ground | substrate and signal ground |

### Operating conditions

| parameter | range |
|---|---|
| input frequency | 915 MHz |
| available input power | -20 to +10 dBm from 50 ohm |
| rail | 0 to 3.3 V |
| die temperature | 0 to 70 C |
| load on rail | 1 Mohm || 10 pF (figures below) |
| load on pg | 20 fF |
| load on vout | 0 to 5 uA, 0 to 100 pF beside the regulator's own 20 pF |

The rail's figures hold with nothing on vout beyond its own 20 pF. A capacitor on vout delays the
rail's settling, because the soft start draws its limit from the rail until vout is charged: with
100 pF at tt and -10 dBm, vout is at 0.51 V at 30 us and the rail waits at 2.456 V against its
2.534 V, so it settles beyond 30 us (failing; charge bench with 100 pF added on vout, extracted
core, on 224486c).

### External components

| component | value | note |
|---|---|---|
| series inductor | 54 nH, Q at least 40 at 915 MHz | the benches model its loss as a series resistance of 7.8 ohm |
| pad capacitance at rfin | 100 fF | assumed in every bench |

A lower Q costs sensitivity: the inductor takes about a fifth of the available power at -10 dBm
into 50 kohm, and about a third at ss into 1 Mohm (Error budget).

### Area

| block | area (um2) | view |
|---|---|---|
| multiplier | 22081 | drawn, extracted |
| clamp_drive | 25719 | drawn, extracted |
| clamp_shunt | 1544.2 | drawn, extracted |

The reference, divider, comparator and lmatch cmim are not drawn yet.

## Performance

Unless noted, every figure is from the whole sign-off run of commit 224486c (`signoff run
signoff/alfrec.toml`), with the multiplier and clamp extracted from their layout, the other blocks
as schematics with the kit's junction areas and estimated wire loads, and nothing on vout beyond
the regulator's own 20 pF. The corners are tt (27 C), ss (0 C, resistors and capacitors wcs) and ff
(70 C, resistors and capacitors bcs). Margin is given against the specification's limit at the
worst corner.

| row | limit | tt | ss | ff | margin | view |
|---|---|---|---|---|---|---|
| rail at -10 dBm, 1 Mohm (rail_m10dbm) | at least 1.8 V | 2.534 V | 2.737 V | 2.281 V | 0.481 V | extracted core |
| settling at -10 dBm (settle_m10dbm) | at most 30 us | 18.10 us | 24.45 us | 14.31 us | 5.55 us | extracted core |
| time to pg at -10 dBm (main_tt, main) | at most 30 us | 3.48 us | 4.33 us | 2.79 us | 25.67 us | extracted core |
| efficiency at -10 dBm, 50 kohm (pce_m10dbm) | at least 15 % | 11.65 % | | | -3.35 %, unmet | extracted core |
| rail at +10 dBm (clamp_p10dbm) | at most 3.3 V | 2.909 V | 3.115 V | 2.691 V | 0.185 V | extracted core |
| device stress at +10 dBm (stress_p10dbm) | at most 3.6 V | 2.910 V | 3.115 V | 2.842 V | 0.485 V | extracted core |
| pg rising threshold (pg_rise) | 1.25 to 1.75 V | 1.488 V | 1.558 V | 1.424 V | 0.174 V | schematic |
| pg hysteresis (pg_hyst) | at least 100 mV | 148.5 mV | 159.9 mV | 145.3 mV | 45.3 mV | schematic |
| pg rising threshold, 40 mismatch samples (pg_rise_mc) | 1.25 to 1.75 V | | 1.475 to 1.624 V | | 0.126 V | schematic |
| pg hysteresis, 40 mismatch samples (pg_hyst_mc) | at least 100 mV | | at least 152.9 mV | | 52.9 mV | schematic |
| quiescent current at 2.0 V, regulator on (iq_2v0) | at most 700 nA | 688.0 nA | | | 12.0 nA | extracted core |
| clamp leakage at 1.8 V (clamp_leak) | at most 200 nA | 26.8 nA | 14.9 nA | 94.1 nA | 105.9 nA | extracted clamp |
| reference start-up, 10 us ramp (ref_startup) | at most 1.25 V | 0.855 V | 1.087 V | 1.145 V | 0.105 V | schematic |
| clamp phase margin, 10 uA to 1 mA (clamp_stability) | at least 45 deg | 101.5 deg | 101.7 deg | 101.3 deg | 56.3 deg | extracted clamp |
| model against transistors, -10 dBm, 1 Mohm (model_agreement) | at most 10 % | 0.51 % | 0.29 % | no figure, open | 9.49 % at tt | model against extracted core |
| rail at -14 dBm (rail_m14dbm, stretch) | at least 1.8 V | 1.246 V | no figure (1.040 V at 36 us, still rising) | 1.540 V | missed | extracted core |
| efficiency at -8 dBm (pce_m8dbm, stretch) | at least 25 % | 16.32 % | | | missed | extracted core |

The project holds further rows of its own, in the same run:

| row | limit | tt | ss | ff | view |
|---|---|---|---|---|---|
| highest rail when +10 dBm follows a charged rail (clamp_step_p10dbm) | at most 3.3 V | 2.923 V | 3.134 V | 2.691 V | extracted core |
| device stress in the same step (stress_step_p10dbm) | at most 3.6 V | 3.063 V | 3.134 V | 2.840 V | extracted core |
| clamp overshoot on a current step (clamp_step_overshoot) | at most 20 % | 0 % | 0.92 % | 0 % | extracted clamp |
| clamp leakage, 20 mismatch samples at ff (clamp_leak_mc) | at most 200 nA | | | 91.3 to 96.8 nA | extracted clamp |
| rail at pg release, RF removed (pg_release_decay) | at least 1.2 V | 1.292 V | 1.349 V | 1.229 V | extracted core |
| rail at pg release, 10 us dropout (pg_release_dropout) | at least 1.2 V | 1.292 V | 1.349 V | 1.229 V | extracted core |
| rail at pg reassertion after the dropout (pg_reassert_dropout) | at least 1.25 V | 1.889 V | 1.936 V | 1.830 V | extracted core |
| reference start-up, 20 mismatch samples at ss (ref_startup_mc) | at most 1.25 V | | 1.125 V | | schematic |
| rail dip as pg asserts (pg_dip_m10dbm) | at most 50 mV | 2.14 mV | 2.40 mV | 2.19 mV | extracted core |
| model against transistors, -10 dBm, 50 kohm (model_err_50k) | at most 10 % | 0.005 % | 0.48 % | no figure, open | model against extracted core |
| model against transistors, -20 dBm, 1 Mohm (model_err_m20dbm) | at most 10 % | 5.42 % | 7.07 % | 2.86 % | model against extracted core |
| model's rail, -10 dBm, 1 Mohm (model_rail_m10dbm) | at least 1.8 V | 2.549 V | 2.732 V | 2.293 V | model |
| model's sensitivity for 1.8 V into 1 Mohm (model_sensitivity) | at most -10 dBm | -12.85 dBm | -12.39 dBm | -13.47 dBm | model |

![Rail and pg at -10 dBm, tt](plots/charge_tt.png)

## Regulated output

The regulator turns the rail into 1.2 V for the chip's logic. An sg13_hv_pmos pass device runs from
the rail to vout, and an error amplifier on nanoamps, biased from the reference's vbn, holds vout at
1.394 times vref. Its tail grows with the load, and a lag network on the pass gate keeps the output
pole dominant from no load to 5 uA. vout carries 20 pF of its own, so the loop is stable with no
capacitor of yours.

The regulator has an enable window of its own on the rail. It turns on when the rail rises past
1.61 to 1.78 V and off when the rail falls to 1.49 to 1.60 V (ff to ss, both following vref), at
least 150 mV above pg's release at every corner, so pg always releases on an unloaded rail. After
the enable a soft start charges vout on a current limit of about 2.8 uA, taken from one finger of
the pass device and compared with vref, and a timer lifts the limit 120 to 290 us after the enable,
latest at ss on a high rail. While the regulator is off, a pull-down empties vout.

Hold the logic in reset, drawing at most 0.1 uA, until 400 us after vout passes 1.08 V (1.2 V less
10 %), and assert the reset again whenever vout falls below 1.08 V. The timer lifts the limit at
most 272 us after vout passes 1.08 V (ss, rail held at 3.3 V, nothing on vout beyond its own
20 pF). A detector at 1.15 V would never release at ff, where vout settles at 1.139 to 1.148 V.
With this reset the -10 dBm Thevenin source of the regcycle bench carried 5 uA at tt, ss and ff,
with and without 100 pF on vout, and 3.5 uA at ss, each on its first enable (vout 1.137 to
1.243 V at 1.2 ms).

A load larger than the limit before the lift, or a reset that does not assert again, can hold the
regulator off for good: when the timer lifts the limit, the pass device empties the 10 pF rail into
vout, the rail falls below the off level and pg's release, and the cycle repeats. Drawn from the
start, 5 uA with 100 pF on vout did so from the -10 dBm Thevenin source at tt, ss and ff, and
3.5 uA with nothing more on vout at ss (failing). The reset above avoids it.

The regramp, regstatic and regcycle benches model a shorter reset: the logic takes its load 20 us
after vout passes 1.15 V. At ss that comes before the lift, and 5 uA from the -10 dBm Thevenin
source pulls vout down to 1.103 V (failing 1.122 V) until the limit lifts. At ff vout stays below
1.15 V, so the benches' logic never takes its 5 uA there, and the ff figures of reg_headroom,
reg_vout_static and reg_supply_m10dbm are those of an unloaded vout. At -12 dBm the soft start alone
cycles the regulator and vout stays below 0.13 V, so reg_cycle_pg and reg_cycle_count run with the
logic in reset at every corner. The reg_supply_m10dbm figures are vout at the end of its run (mean
of 1.1 to 1.2 ms). The timer's and the reset's figures in this section, outside its table, are from
runs of the regstatic and regcycle benches on 224486c, schematic, with the logic's load, reset and
capacitance as each sentence states.

When the input cannot carry the load, the rail falls to the off level, the regulator turns off and
empties vout, the rail recovers to the on level and the regulator starts again. pg stays high
through this cycling, because the off level lies above pg's release. Give the rail enough storage
for the bursts that your logic draws: a burst of I for a time t from a rail settled at V needs
C = I t / (V - Voff) beside what the pump supplies. At -10 dBm the rail settles at 2.28 V or more
and the highest off level is 1.60 V, so 5 uA for 100 us needs about 0.7 nF.

The figures below are from the sign-off run of 224486c: the regulator's benches (regstab,
regramp, regstatic, regstep, regcycle), schematic, with the reference, divider and comparator
beside it, and iqreg, which runs the whole front end. The rail is held or fed from a Thevenin source
as each row names. Marked unloaded are the ff figures whose 5 uA the benches' logic never drew.

| row | limit | tt | ss | ff | margin |
|---|---|---|---|---|---|
| phase margin, 0 to 5 uA, 0 and 100 pF (reg_stability) | at least 45 deg | 51.8 deg | 49.5 deg | 48.0 deg | 3.0 deg |
| on level, rail rising (reg_enable) | at most 2.2 V | 1.693 V | 1.775 V | 1.609 V | 0.425 V |
| off level less pg's release (reg_off_margin) | at least 150 mV | 208.4 mV | 208.7 mV | 211.7 mV | 58.4 mV |
| vout 20 mV above the off level, 5 uA (reg_headroom) | at least 1.122 V | 1.185 V | 1.237 V | 1.133 V, unloaded | 63 mV at tt |
| static vout, 0 and 5 uA, rail 2.3 and 3.3 V (reg_vout_static) | 1.122 to 1.278 V | 1.191 to 1.200 V | 1.242 to 1.251 V | 1.139 to 1.148 V, unloaded at 5 uA | 17 mV |
| droop, 0.5 to 5 uA in 100 ns, rail held at 2.0 V, 100 pF (reg_droop) | at most 40 mV | 34.2 mV | 30.0 mV | 39.8 mV | 0.2 mV |
| overshoot, back to 0.5 uA after 30 us (reg_overshoot) | at most 40 mV | 24.4 mV | 22.3 mV | 26.3 mV | 13.7 mV |
| vout, rail 2.0 to 3.2 V in 50 ns (reg_line_step) | at most 1.32 V | 1.207 V | 1.264 V | 1.150 V | 56 mV |
| soft start on 130 pF (reg_soft_time) | at most 60 us | 53.7 us | 58.9 us | 48.8 us | 1.1 us |
| highest vout in the soft start (reg_soft_peak) | at most 1.32 V | 1.216 V | 1.251 V | 1.175 V | 69 mV |
| current from the rail over 1 us in the soft start (reg_soft_current) | at most 3 uA | 3.48 uA | 3.30 uA | 3.71 uA | -0.71 uA, unmet |
| vout below 0.1 V after the turn-off (reg_off_time) | at most 10 us | 7.8 us | 9.0 us | 7.3 us | 1.0 us |
| pg through the cycling, -12 dBm Thevenin (reg_cycle_pg) | at least 1.0 V | 1.51 V | 1.57 V | 1.46 V | 0.46 V |
| third enable in the same run (reg_cycle_count) | at most 1.2 ms | 0.036 ms | 0.049 ms | 0.029 ms | 1.15 ms |
| vout at the end, -10 dBm Thevenin, 5 uA (reg_supply_m10dbm) | 1.122 to 1.278 V | 1.190 V | 1.241 V | 1.144 V, unloaded | 37 mV at ss |
| front end at 2.0 V with the regulator on (iq_2v0_regulator) | at most 700 nA | 691.4 nA | | | 8.6 nA |

The droop and overshoot rows hold the rail at 2.0 V, with 100 pF on vout and 5 uA for 30 us. A
longer load, or a rail fed by the multiplier, gives a larger overshoot: at ff, 28.7 mV after 100 us
of 5 uA, and 34.4 mV with the rail fed from the -10 dBm Thevenin source, whose droop is 42.9 mV
(failing; regstep bench, schematic, on 224486c with the load or the source changed).

The soft start's current is missed and stays on the open items after its recorded attempts
(Alfrec design notes, Regulated output). A limit on vref over a precision poly resistor moves by
-5 % to +6 % over the corners, while the time and current rows leave it about 8 % either side of
its centre, and the limit is set for the time at ss and for the -10 dBm rail's settling. The rows that run the whole front end (regload, the ripple of the settled
-10 dBm charge, vout in the +10 dBm step and after the release) and the mismatch rows come from the
sign-off run.

![vout against the rail through the enable window, tt](plots/vout_vs_rail.png)

## Error budget

At tt, -10 dBm into 50 kohm || 10 pF, the available 100 uW split as below (`make power-split`,
extracted multiplier, 6 us from a preset rail). The efficiency row is missed mainly in the
multiplier, whose diodes drop about 0.55 V each against a swing of 0.68 V at rfin.

| share | tt, 50 kohm (uW) | ss, 1 Mohm (uW) |
|---|---|---|
| reflected at the source | 1.46 | 28.01 |
| series inductor (Q 40) | 18.95 | 32.55 |
| multiplier | 67.48 | 24.25 |
| reference, divider, comparator and clamp | 0.19 | 7.55 |
| load | 11.92 | 7.64 |

Into 1 Mohm the multiplier delivers only about 5.5 uA, so its input resistance is far above the
point that the L-match is tuned for. A quarter of the power is then reflected, and the inductor's
loss grows with the reactive current of a 0.93 V swing at rfin.

## Estimates

The kit's device models hold neither the n-well to substrate junction of the diodes nor the
vertical PNP that a conducting diode's source drives into the substrate. The benches estimate both
from the node voltages, with the kit's junction (dsub_mod, dsubedge0_mod) and pnpMPA_mod
parameters and their series resistances. They leave out the high-injection knee and the base
resistance, so at high bias the figures read high.

| estimate | -10 dBm, 50 kohm, tt | +10 dBm, tt | +10 dBm, ss | +10 dBm, ff |
|---|---|---|---|---|
| lowest well to substrate voltage | -0.560 V | -1.012 V | -1.048 V | -0.973 V |
| well to substrate current | 1.9 uA | 1.10 mA | 1.06 mA | 1.23 mA |
| PNP base-emitter voltage, highest | 0.560 V | 1.050 V | 1.087 V | 1.007 V |

At +10 dBm the first stage's well is forward biased by about 1 V, and the estimates say that
milliamps flow into the substrate there. The substrate ring around the first stage collects that
current, and its latch-up risk next to N+ on vss is not simulated.

Averaged over the settled end of each run, in `signoff sim` runs of the pce bench (-10 dBm into 50
kohm, 7 to 8 us) and of the overdrive bench (+10 dBm into 1 Mohm, 13 to 15 us) at tt, the diodes'
wells pass 0.18 uA into the substrate at -10 dBm and 212 uA at +10 dBm, almost all of it from the
first stage's well. The power lost to the substrate is taken as each well current times its
substrate-to-well voltage, plus each PNP collector current times its emitter-to-substrate voltage.
At -10 dBm it is 0.1 uW, about 0.1 % of the 100 uW available. At +10 dBm the wells alone take
0.2 mW, 2 % of the 10 mW available. The PNP estimate there exceeds the power that the source can
deliver, because it leaves out the high-injection knee and saturation, so no PNP loss is given at
+10 dBm. The benches print these averages at every corner (sub_well_ua_avg, sub_pnp_ua_avg and
sub_power_uw_avg).

The threshold noise of power-good is an estimate from .noise at a static balance point, because
ngspice devices are silent in transient (`make noise`, rail held at 1.5 V, integrated from 1 Hz to
1 GHz). Referred to the rail, the rising threshold moves by 1.12 mV rms at tt, 1.07 at ss and 1.20
at ff, far inside the hysteresis. The comparator with the reference gives most of it (640 uV rms
at its input at tt), and the divider's tap 48 uV rms.

## Rail model

A model of the rail, Vout = V0/(R0/RL + 1/n) with n = 4, is fitted at each corner from block runs
of the extracted multiplier, the clamp's and the other blocks' I-V and the lmatch cmim (Alfrec
design notes, Rail model). It takes the matching loss from the inductor's Q of 40 and the
multiplier's fitted input admittance. Use it to read the rail and the efficiency between the
transistor points.

![Rail against input power](plots/rail_vs_input.png)

![Efficiency against input power](plots/efficiency_vs_input.png)

| input (dBm) | rail into 1 Mohm, tt / ss / ff (V) | efficiency into 50 kohm, tt / ss / ff (%) |
|---|---|---|
| -20 | 0.04 / 0.00 / 0.20 | 0.00 / 0.00 / 0.06 |
| -16 | 0.61 / 0.57 / 0.83 | 0.78 / 0.28 / 1.73 |
| -14 | 1.22 / 1.36 / 1.34 | 3.80 / 2.00 / 5.10 |
| -12 | 2.06 / 2.21 / 2.14 | 7.81 / 5.13 / 10.36 |
| -10 | 2.53 / 2.76 / 2.31 | 11.76 / 9.36 / 14.54 |
| -5 | 2.70 / 2.92 / 2.45 | 23.40 / 21.08 / 25.21 |
| 0 | 2.77 / 2.99 / 2.54 | 14.54 / 16.85 / 12.15 |
| +10 | 2.92 / 3.12 / 2.70 | 1.68 / 1.93 / 1.44 |

These are model figures (`make sweep`). Against the extracted core the model is within 1 % at -10
dBm into 1 Mohm and into 50 kohm, within 9 % at -20 dBm into 1 Mohm, and within 0.1 % of
the pce bench's 11.73 % at tt. At -14 dBm it reads 2.6 % above the charge bench at tt, 2.6 % above
at ss and 1.9 % above at ff (1.300, 1.086 and 1.595 V against 1.267, 1.058 and 1.565 V, `make model`
and `make sweep`). The
sensitivity for a 1.8 V rail into 1 Mohm is -12.8 dBm at tt, -13.1 dBm at ss and -13.0 dBm at ff
(`make model`).

### Power-good yield at low input

At ss and 0 C, over 10,000 drawn parts (`make pg-yield`, the model's rail with the diodes'
spread, and the rising and falling thresholds fitted to 40 mismatch samples), pg asserts and stays
asserted in no part up to -13.25 dBm, in 4.9 % at -13 dBm, 99.3 % at -12.75 dBm and in every part
from -12.5 dBm up. The model reads 2.6 % above the charge bench at -14 dBm at ss, so plan on at
least -12 dBm of available power for a reliable pg at the slow corner.

![Power-good thresholds over mismatch](plots/pg_histogram.png)

## Unmet rows

| row | limit | best figure | status |
|---|---|---|---|
| pce_m10dbm | at least 15 % | 11.65 % at tt in the run of 998f22e (11.96 % in the fourth recorded attempt) | unmet after four recorded attempts |
| reg_soft_current | at most 3 uA | 3.71 uA at ff (regstatic, schematic) | unmet after four recorded attempts |
| rail_m14dbm (stretch) | at least 1.8 V | no figure at ss, where the rail reads 1.040 V at 36 us and still rises (run of 224486c) | missed, gates nothing |
| pce_m8dbm (stretch) | at least 25 % | 16.32 % at tt (run of 224486c) | missed, gates nothing |

## Layout

![Core layout](plots/core_layout.png)
