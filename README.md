# Alfrec

Alfrec is a 915 MHz RF energy-harvesting front end for a wearable or implantable health-monitoring
chip, designed at transistor level on IHP SG13G2. It turns -10 dBm from a 50 ohm antenna into a
clamped storage rail of at least 1.8 V and tells the chip when that rail is good. An off-chip series
inductor and an on-chip cmim form an L-match, a four-stage Dickson multiplier of bulk-modulated HV
PMOS diodes (each n-well tied to its own drain) charges the rail, a shunt clamp keeps the rail below
3.3 V, and a nanoamp reference, an rhigh divider and a hysteretic comparator drive power-good (pg).
A regulator with an enable window of its own supplies 1.2 V (vout) to the chip's logic from the
rail. The front end runs from its own rail and has no supply pin.

```
 50 ohm    Ls 54 nH, Q 40 (off-chip)   rfin                          rail
 source ---^^^^^-----------------------+------+ multiplier +---------+-----------+--> to chip
                                       |      | 4 stages   |         |           |
                                     lmatch   +------------+       clamp     load (1 Mohm || 10 pF)
                                     (cmim)                          |
                                       |        reference --vref--> comparator --+--> pg
                                      vss       divider ----vdiv--> (hysteresis)

                                     rail ---> regulator (enable window, soft start) ---> vout (1.2 V)
                                               biased by the reference's vref and vbn
```

## Results

The figures below are from the whole sign-off run of commit 224486c (`signoff run
signoff/alfrec.toml`, 8 cores shared with other runs, 5853 s for the rows), with nothing on vout
beyond the regulator's own 20 pF (Alfrec datasheet, Operating conditions). The corners are those of
the specification: tt (27 C), ss (0 C, res and cap wcs) and ff (70 C, res and cap bcs). The
multiplier and the clamp are simulated as extracted from their layout, with the n-well junctions
added (`make extract`). The reference, divider, comparator, regulator and L-match cmim are
schematic, with the kit's junction areas and estimated wire loads. The model rows compare the rail
model with the extracted core (Alfrec datasheet, Rail model). The worst corner is given.

| row | limit | figure | worst corner | view | status |
|---|---|---|---|---|---|
| rail_m10dbm | at least 1.8 V | 2.281 V | ff | extracted core | met |
| settle_m10dbm | at most 30 us | 24.45 us | ss | extracted core | met |
| main_tt | at most 30 us (t_pg) | 3.48 us | tt | extracted core | met |
| main | at most 30 us (t_pg) | 4.33 us | ss | extracted core | met |
| pce_m10dbm | at least 15 % | 11.65 % | tt | extracted core | open |
| clamp_p10dbm | at most 3.3 V | 3.115 V | ss | extracted core | met |
| stress_p10dbm | at most 3.6 V | 3.115 V | ss | extracted core | met |
| pg_rise | 1.25 to 1.75 V | 1.558 V (ss), 1.424 V (ff) | ss, ff | schematic | met |
| pg_hyst | at least 100 mV | 145.3 mV | ff | schematic | met |
| pg_rise_mc (40 samples, ss) | 1.25 to 1.75 V | 1.475 to 1.624 V | ss | schematic | met |
| pg_hyst_mc (40 samples, ss) | at least 100 mV | 152.9 mV | ss | schematic | met |
| iq_2v0 | at most 700 nA | 688.0 nA | tt | extracted core | met |
| clamp_leak | at most 200 nA | 94.1 nA | ff | extracted clamp | met |
| ref_startup | at most 1.25 V | 1.145 V | ff, 10 us ramp | schematic | met |
| clamp_stability | at least 45 deg | 101.3 deg | ff, 1 mA | extracted clamp | met |
| model_agreement | at most 10 % | 0.51 % (tt), no figure at ff | tt | model against extracted core | open |
| rail_m14dbm (stretch) | at least 1.8 V | 1.246 V; no figure at ss (1.040 V at 36 us, still rising) | tt | extracted core | missed |
| pce_m8dbm (stretch) | at least 25 % | 16.32 % | tt | extracted core | missed |

The project's own rows in the same run:

| row | limit | figure | worst corner |
|---|---|---|---|
| clamp_step_p10dbm | at most 3.3 V | 3.134 V | ss |
| stress_step_p10dbm | at most 3.6 V | 3.134 V | ss |
| clamp_step_overshoot | at most 20 % | 0.92 % | ss, 10 uA |
| clamp_leak_mc (20 samples, ff) | at most 200 nA | 96.8 nA | ff |
| pg_release_decay | at least 1.2 V | 1.229 V | ff |
| pg_release_dropout | at least 1.2 V | 1.229 V | ff |
| pg_reassert_dropout | at least 1.25 V | 1.830 V | ff |
| ref_startup_mc (20 samples, ss) | at most 1.25 V | 1.125 V | ss, 10 us ramp |
| pg_dip_m10dbm | at most 50 mV | 2.40 mV | ss |
| model_err_50k (model against extracted core, -10 dBm, 50 kohm) | at most 10 % | 0.48 % (ss), no figure at ff (open) | ss |
| model_err_m20dbm (model against extracted core, -20 dBm, 1 Mohm) | at most 10 % | 7.07 % | ss |
| model_rail_m10dbm (model, -10 dBm, 1 Mohm) | at least 1.8 V | 2.293 V | ff |
| model_sensitivity (model, 1.8 V into 1 Mohm) | at most -10 dBm | -12.39 dBm | ss |

The regulator's rows below are from the same run (regstab, regramp, regstatic, regstep, regcycle
and iqreg, with the reference, divider and comparator beside the regulator). In regramp, regstatic
and regcycle the logic takes its 5 uA 20 us after vout passes 1.15 V. At ff vout settles below
1.15 V, so the rows marked unloaded ran without the 5 uA there, and at -12 dBm the logic stays in
reset at every corner (Alfrec datasheet, Regulated output).

| row | limit | figure | worst corner | status |
|---|---|---|---|---|
| reg_stability (loads 0, 0.5 and 5 uA, 0 and 100 pF) | at least 45 deg | 48.0 deg | ff, 5 uA, own 20 pF only | met |
| reg_enable | at most 2.2 V | 1.775 V (1.609 V at ff) | ss | met |
| reg_off_margin | at least 150 mV | 208.4 mV | tt | met |
| reg_headroom (20 mV above the off level, 5 uA) | at least 1.122 V | 1.133 V (unloaded) | ff | met |
| reg_vout_static (0 and 5 uA, rail 2.3 and 3.3 V) | 1.122 to 1.278 V | 1.139 to 1.251 V (ff at 5 uA unloaded) | ff, ss | met |
| reg_droop (rail held at 2.0 V, 100 pF, 0.5 to 5 uA for 30 us) | at most 40 mV | 39.8 mV | ff | met |
| reg_overshoot | at most 40 mV | 26.3 mV | ff | met |
| reg_line_step (2.0 to 3.2 V in 50 ns) | at most 1.32 V | 1.264 V | ss | met |
| reg_soft_time (130 pF) | at most 60 us | 58.9 us | ss | met |
| reg_soft_peak | at most 1.32 V | 1.251 V | ss | met |
| reg_soft_current | at most 3 uA | 3.71 uA (3.30 uA at ss) | ff | open |
| reg_off_time | at most 10 us | 8.95 us | ss | met |
| reg_cycle_pg (-12 dBm Thevenin, logic in reset) | at least 1.0 V | 1.456 V | ff | met |
| reg_cycle_count (third enable) | at most 1.2 ms | 0.049 ms | ss | met |
| reg_supply_m10dbm (-10 dBm Thevenin, 5 uA, vout at the end) | 1.122 to 1.278 V | 1.144 V (unloaded) | ff | met |
| iq_2v0_regulator (front end at 2.0 V, regulator on) | at most 700 nA | 691.4 nA | tt | met |

The soft start's current row is on signoff/pending after its recorded attempts (Alfrec design notes,
Regulated output). reg_vout_mc, settled vout over 40 mismatch samples at ss with 5 uA, met in the
same run: 1.184 to 1.2775 V against 1.122 to 1.278 V, with a mean of 1.237 V and
a sigma of 22.6 mV. The upper limit lies 1.8 sigma above the mean, so another set of 40 draws can
miss it; the regulator's pass device, now a cell of its own, draws its mismatch after the rest of
the regulator, which gave this set.

The drawn blocks have their own configurations. `signoff run signoff/clamp.toml` and `signoff run
signoff/multiplier.toml` ended SIGNOFF PASS in the clean-clone CI run of 47c384e, whose drawn cells
are those of 224486c: zero DRC errors, LVS matched, and the block rows multiplier_rail and
clamp_rail_100ua met at every corner. The layout fault (one diode's well on its source) was caught
by LVS there. In the run of 224486c the circuit faults are caught: the comparator's pull-up on a
mistyped net by pg_rise, the regulator's swapped inputs by reg_vout_static, and the L-match cmim at
four times its size by model_rail_m10dbm (0.086 V at ss).

![Rail and pg at -10 dBm, tt](doc/plots/charge_tt.png)

Rows marked open are on signoff/pending with their reason. The efficiency row is missed after four
recorded attempts (Alfrec design notes, Record of attempts). The Alfrec datasheet gives every row at every
corner with its margin, the error budget, the estimates, the model's sweep and the power-good yield.
The crossings of the specification's ranges, the clamp's harvester steps and the run times are
recorded in the design notes.

![Core layout](doc/plots/core_layout.png)

## Use

Charge the front end from 0 V at typical (-10 dBm, 1 Mohm || 10 pF). It prints the rail and pg
every simulated microsecond, stops once pg has asserted and the rail has settled, and then prints
the settled rail (vrail), the settling time (t_settle_us) and the time at which pg asserts
(t_pg_us). It is a demonstration, not the sign-off, and takes about 6 minutes on one core:

    make demo

Run the tests that CI runs: the measurement and model tests, the layout and extraction of the core,
the whole sign-off of every configuration in signoff/ and the list of open items. On a clean clone
of 47c384e it took 48.4 minutes on 8 cores (2625 s for the front end's rows), over the 30 minutes
that CI allows, because every RF run takes about 1.8 times as long with the regulator in the front
end:

    make test

Both commands install the Python packages of requirements.txt first. The other targets record
what CI has no time for:

| command | what it does | time on one core |
|---|---|---|
| `make model` | fits the rail model over the whole input range at tt, ss and ff (modelsweep bench) into build/model | about 10 minutes (2.5 to 3.7 a corner) |
| `make sweep` | `make model`, then the model from -20 to +10 dBm at each corner | `make model` and a few seconds |
| `make pg-yield` | `make model`, 40 pgthresh mismatch samples at ss, and the power-good yield over 10,000 draws | `make model` and about 3 minutes |
| `make model-m20dbm` | the model against the whole front end at -20 dBm into 1 Mohm at each corner, from the recorded states (the modellow bench that CI runs) | about 3 to 4 minutes a corner |
| `make model-presets` | records the settled states near turn-on at each corner into benches/model/presets.json | from the recorded states about 4 minutes a corner at tt and ff; from equal steps over an hour at ss, where the bench has 150 minutes |
| `make noise` | the power-good threshold noise estimate at each corner | under a minute |
| `make plots` | redraws the PNGs in doc/plots from the last `make demo`, `make test` and `make sweep` | under a minute |
| `make sweep-width` | the diode width sweep through the L-match | about 3 minutes (not timed again) |
| `make power-split` | the power split at tt into 50 kohm and at ss into 1 Mohm | not timed; 16 us of the front end, about 8 minutes at 30 CPU-seconds a microsecond |
| `make idle-split` | the idle current of each block at tt, at 2.0 V with the regulator on (iqblocks bench) | about 10 seconds |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, and +10 dBm from zero at ss_bcs | about 6 minutes, then 19 for the +10 dBm run |
| `make sequences` | the step from +10 to -10 dBm at each corner and the -5 dBm charge | not timed; 180 us of the front end, about 90 minutes at 30 CPU-seconds a microsecond |

## What you need

| tool | use |
|---|---|
| ngspice 45 with the OSDI PSP models | every bench |
| IHP SG13G2 PDK under $PDK_ROOT (ihp-sg13g2) | devices and corners |
| Python 3 with numpy, scipy, pytest and matplotlib (requirements.txt) | measurements, the model, their tests and the plots |
| `signoff` | the project's sign-off |

`signoff` is the sign-off tool that the project needs. It runs every bench at every corner, holds
each figure to the specification's limits and compares the locked limits. Its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of
open items (signoff/pending), and SIGNOFF FAIL means that something else failed.

## Layout of the project

| path | contents |
|---|---|
| cells/ | one subcircuit a block: lmatch, multiplier, clamp_drive, clamp_shunt, reference, divider, comparator; frontend wires them |
| layout/ | core.py draws the multiplier and the clamp with the kit's PCells, wells.py adds the n-well junctions to the extracted netlists |
| benches/ | ngspice testbenches, the model's block-run decks (benches/model), the inductor model (benches/models) and the width sweep (benches/sweeps) |
| alfrec/ | measurements (settling and power-good time, efficiency, threshold and hysteresis, reference start-up, device stress with substrate estimates), the rail model with its sweep and power-good yield, and the demo |
| tests/ | pytest tests of the measurements on synthetic waveforms, of the layout rule script, and of the product netlists, which must hold no ideal element (inputs in tests/cases) |
| signoff/ | the sign-off configurations (alfrec, and the drawn multiplier and clamp), the locked limits and the open items |
| doc/ | the datasheet, the design notes, the design review and the plots with their scripts |

## Blocks

| block | ports | contents |
|---|---|---|
| lmatch | rfin vss | the shunt cmim of the L-match (74 fF) |
| multiplier | rfin rail vss | four stages of two 50/0.5 um sg13_hv_pmos diodes (six fingers, source on the inner strips), 3 pF coupling and storage cmim |
| clamp_drive | rail gate vss | two long diode-connected sg13_hv_nmos from the rail to the shunt gate, a 5.6 Mohm rhigh pull-down, a rail-to-gate sg13_hv_pmos gate capacitor and a gate hold for the charge from zero |
| clamp_shunt | rail gate vss | the 500/0.6 um sg13_hv_nmos shunt, drawn apart so that the clamp loop can be broken at its gate |
| reference | rail vss vref vbn | beta multiplier in weak inversion on rppd with start-up, vref = Vgs + I R near 0.85 V |
| divider | rail vss vdiv pg | 20 Mohm rhigh divider, tap 4/7, a switched leg for hysteresis |
| comparator | rail vss vdiv vref vbn pg | NMOS-input stage, second stage and inverter, pg a rail-to-vss level |
| regulator | rail vss vref vbn vout | regulator_core (enable window on the rail, error amplifier with its divider from vout, soft start and its timer, 20 pF on vout, vout pull-down) driving regulator_pass, the 4/1 um sg13_hv_pmos pass device in ten fingers, a cell of its own so that the stability bench can break the loop at its drain |
