# Alfrec

Alfrec is a 915 MHz RF energy-harvesting front end for a wearable or implantable health-monitoring
chip, designed at transistor level on IHP SG13G2. It turns -10 dBm from a 50 ohm antenna into a
clamped storage rail of at least 1.8 V and tells the chip when that rail is good. An off-chip series
inductor and an on-chip cmim form an L-match, a four-stage Dickson multiplier of bulk-modulated HV
PMOS diodes (each n-well tied to its own drain) charges the rail, a shunt clamp keeps the rail below
3.3 V, and a nanoamp reference, an rhigh divider and a hysteretic comparator drive power-good (pg).
The front end runs from its own rail and has no supply pin.

```
 50 ohm    Ls 54 nH, Q 40 (off-chip)   rfin                          rail
 source ---^^^^^-----------------------+------+ multiplier +---------+-----------+--> to chip
                                       |      | 4 stages   |         |           |
                                     lmatch   +------------+       clamp     load (1 Mohm || 10 pF)
                                     (cmim)                          |
                                       |        reference --vref--> comparator --+--> pg
                                      vss       divider ----vdiv--> (hysteresis)
```

## Results

The figures below are from one whole sign-off run of this revision (`signoff run
signoff/alfrec.toml`, as `make test` runs it). In that run the -10 dBm charge at ss ran out of its
30 minutes beside other runs on the same cores, so its figures (rail_m10dbm, settle_m10dbm, main
and pg_dip_m10dbm at ss) are from `signoff sim signoff/alfrec.toml charge --corner ss` on the same
revision. The corners are those of the specification: tt (27 C), ss
(0 C, res and cap wcs) and ff (70 C, res and cap bcs). The multiplier and the clamp are simulated
as extracted from their layout, with the n-well junctions added (`make extract`). The reference,
divider, comparator and L-match cmim are schematic, with the kit's junction areas and estimated wire
loads. No figure comes from the model yet. The worst corner is given.

| row | limit | figure | worst corner | view | status |
|---|---|---|---|---|---|
| rail_m10dbm | at least 1.8 V | 2.307 V | ff | extracted core | met |
| settle_m10dbm | at most 30 us | 10.03 us | ss | extracted core | met |
| main_tt | at most 30 us (t_pg) | 3.17 us | tt | extracted core | met |
| main | at most 30 us (t_pg) | 3.92 us | ss | extracted core | met |
| pce_m10dbm | at least 15 % | 11.73 % | tt | extracted core | open |
| clamp_p10dbm | at most 3.3 V | 3.140 V | ss | extracted core | met |
| stress_p10dbm | at most 3.6 V | 3.140 V | ss | extracted core | met |
| pg_rise | 1.25 to 1.75 V | 1.558 V (ss), 1.425 V (ff) | ss, ff | schematic | met |
| pg_hyst | at least 100 mV | 145.5 mV | ff | schematic | met |
| pg_rise_mc (40 samples, ss) | 1.25 to 1.75 V | 1.483 to 1.633 V | ss | schematic | met |
| pg_hyst_mc (40 samples, ss) | at least 100 mV | 153.0 mV | ss | schematic | met |
| iq_2v0 | at most 700 nA | 572.9 nA | tt | extracted core | met |
| clamp_leak | at most 200 nA | 85.0 nA | ff | extracted clamp | met |
| ref_startup | at most 1.25 V | 1.081 V | ss, 10 us ramp | schematic | met |
| clamp_stability | at least 45 deg | 100.3 deg | ss, 1 mA | extracted clamp | met |
| model_agreement | at most 10 % | not built |  |  | open |
| rail_m14dbm (stretch) | at least 1.8 V | 1.059 V | ss | extracted core | missed |
| pce_m8dbm (stretch) | at least 25 % | 16.40 % | tt | extracted core | missed |

The project's own rows in the same run:

| row | limit | figure | worst corner |
|---|---|---|---|
| clamp_step_p10dbm | at most 3.3 V | 3.153 V | ss |
| stress_step_p10dbm | at most 3.6 V | 3.153 V | ss |
| clamp_step_overshoot | at most 20 % | 0.03 % | ff, 100 uA |
| clamp_leak_mc (20 samples, ff) | at most 200 nA | 87.7 nA | ff |
| pg_release_decay | at least 1.2 V | 1.226 V | ff |
| pg_release_dropout | at least 1.2 V | 1.226 V | ff |
| pg_reassert_dropout | at least 1.25 V | 1.897 V | ff |
| ref_startup_mc (20 samples, ss) | at most 1.25 V | 1.179 V | ss, 10 us ramp |
| pg_dip_m10dbm | at most 50 mV | 3.23 mV | ss |

The drawn blocks have their own configurations. `signoff run signoff/clamp.toml` ended SIGNOFF PASS
in this revision and `signoff run signoff/multiplier.toml` in the previous one, whose multiplier is
unchanged: zero DRC errors, LVS matched, and the block rows multiplier_rail and clamp_rail_100ua met
at every corner. The planted layout fault
(one diode's well on its source) is caught by LVS, and the planted circuit fault (the comparator's
pull-up on a mistyped net) fails pg_rise.

![Rail and pg at -10 dBm, tt](doc/plots/charge_tt.png)

Rows marked open are on signoff/pending with their reason. The efficiency row is missed after four
recorded attempts (Alfrec design notes, Record of attempts). The model and the datasheet are later
work. The crossings of the specification's ranges, the clamp's harvester steps and the error budget
are recorded in the design notes.

![Core layout](doc/plots/core_layout.png)

## Use

Run the front end at typical (-10 dBm, 1 Mohm || 10 pF, from 0 V). It prints the settled rail
(vrail), the settling time (t_settle_us) and the time at which pg asserts (t_pg_us):

    make demo

Run the tests that CI runs: the measurement tests, the layout and extraction of the core, the
whole sign-off of every configuration in signoff/ and the list of open items (about 45 minutes on
8 cores):

    make test

Both commands install the Python packages of requirements.txt first.

`make sweep-width` repeats the diode width sweep through the L-match (about 3 minutes).

## What you need

| tool | use |
|---|---|
| ngspice 45 with the OSDI PSP models | every bench |
| IHP SG13G2 PDK under $PDK_ROOT (ihp-sg13g2) | devices and corners |
| Python 3 with numpy, scipy and pytest (requirements.txt) | measurements and their tests |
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
| benches/ | ngspice testbenches, the inductor model (benches/models) and the width sweep (benches/sweeps) |
| alfrec/ | measurements: settling and power-good time, efficiency, threshold and hysteresis, reference start-up, device stress with substrate estimates |
| tests/ | pytest tests of the measurements on synthetic waveforms (inputs in tests/cases) |
| signoff/ | the sign-off configurations (alfrec, and the drawn multiplier and clamp), the locked limits and the open items |
| doc/ | design notes and the design review |

## Blocks

| block | ports | contents |
|---|---|---|
| lmatch | rfin vss | the shunt cmim of the L-match (74 fF) |
| multiplier | rfin rail vss | four stages of two 50/0.5 um sg13_hv_pmos diodes (six fingers, source on the inner strips), 3 pF coupling and storage cmim |
| clamp_drive | rail gate vss | two long diode-connected sg13_hv_nmos from the rail to the shunt gate, a 5.6 Mohm rhigh pull-down, a rail-to-gate cmim and a gate hold for the charge from zero |
| clamp_shunt | rail gate vss | the 500/0.6 um sg13_hv_nmos shunt, drawn apart so that the clamp loop can be broken at its gate |
| reference | rail vss vref vbn | beta multiplier in weak inversion on rppd with start-up, vref = Vgs + I R near 0.85 V |
| divider | rail vss vdiv pg | 20 Mohm rhigh divider, tap 4/7, a switched leg for hysteresis |
| comparator | rail vss vdiv vref vbn pg | NMOS-input stage, second stage and inverter, pg a rail-to-vss level |
