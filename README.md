# Alfrec

Alfrec is a 915 MHz RF energy-harvesting front end for a wearable or implantable health-monitoring
chip, designed at transistor level on IHP SG13G2. It turns -10 dBm from a 50 ohm antenna into a
clamped storage rail of at least 1.8 V and tells the chip when that rail is good. An off-chip series
inductor and an on-chip cmim form an L-match, a four-stage Dickson multiplier of bulk-modulated HV
PMOS diodes (each n-well tied to its own drain) charges the rail, a shunt clamp keeps the rail below
3.3 V, and a nanoamp reference, an rhigh divider and a hysteretic comparator drive power-good (pg).
The front end runs from its own rail and has no supply pin.

```
 50 ohm    Ls 59 nH, Q 40 (off-chip)   rfin                          rail
 source ---^^^^^-----------------------+------+ multiplier +---------+-----------+--> to chip
                                       |      | 4 stages   |         |           |
                                     lmatch   +------------+       clamp     load (1 Mohm || 10 pF)
                                     (cmim)                          |
                                       |        reference --vref--> comparator --+--> pg
                                      vss       divider ----vdiv--> (hysteresis)
```

## Results

The figures below are from one whole sign-off run (`make test`, as CI runs it) at the corners of
the specification: tt (27 C), ss (0 C, res and cap wcs) and ff (70 C, res and cap bcs). Every
figure is a transistor-level schematic run with junction areas from the kit and estimated wire
loads. No figure is extracted or from the model yet. The worst corner is given. The sign-off tool
prints rail_m14dbm as not measured, because its locked row names no reason for the corners' vdd,
so its figure here is from `signoff sim` of the charge bench at ss and -14 dBm with the first clamp.

| row | limit | figure | worst corner | status |
|---|---|---|---|---|
| rail_m10dbm | at least 1.8 V | 2.210 V | ff | met |
| settle_m10dbm | at most 30 us | 13.6 us | ss | met |
| main_tt | at most 30 us (t_pg) | 9.07 us | tt | met |
| main | at most 30 us (t_pg) | 12.2 us | ss | met |
| pce_m10dbm | at least 15 % | 12.2 % | tt | open |
| clamp_p10dbm | at most 3.3 V | 2.637 V | ss | met |
| stress_p10dbm | at most 3.6 V | 2.637 V | ss | met |
| pg_rise | 1.25 to 1.75 V | 1.578 V | ss | met |
| pg_hyst | at least 100 mV | 173 mV | ff | met |
| pg_rise_mc (40 samples, ss) | 1.25 to 1.75 V | 1.521 to 1.623 V | ss | met |
| pg_hyst_mc (40 samples, ss) | at least 100 mV | 195 mV | ss | met |
| iq_2v0 | at most 700 nA | 387 nA | tt | met |
| clamp_leak | at most 200 nA | 153 nA | ff | met |
| ref_startup | at most 1.25 V | 0.899 V | ss, 1 ms ramp | met |
| clamp_step_p10dbm (project) | at most 3.3 V | 3.014 V | ss | met |
| stress_step_p10dbm (project) | at most 3.6 V | 3.014 V | ss | met |
| model_agreement | at most 10 % | not built |  | open |
| clamp_stability | at least 45 deg | not built |  | open |
| rail_m14dbm (stretch) | at least 1.8 V | 1.295 V | ss | missed |
| pce_m8dbm (stretch) | at least 25 % | 16.6 % | tt | missed |

![Rail and pg at -10 dBm, tt](doc/plots/charge_tt.png)

The plot is drawn by doc/plots/plot_charge.py from the charge run at tt of that sign-off run (`make plots` redraws it after `make demo`).

Rows marked open are on signoff/pending with their reason. The efficiency row is missed after
three recorded attempts (Alfrec design notes, Record of attempts). The drawn and extracted core, the model, the
planted faults, the clamp's loop stability and the datasheet are later work.

## Use

Run the front end at typical (-10 dBm, 1 Mohm || 10 pF, from 0 V). It prints the settled rail
(vrail), the settling time (t_settle_us) and the time at which pg asserts (t_pg_us):

    make demo

Run the tests that CI runs: the measurement tests, the whole sign-off and the list of open items:

    make test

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
| cells/ | one subcircuit a block: lmatch, multiplier, clamp, reference, divider, comparator; frontend wires them |
| benches/ | ngspice testbenches, the inductor model (benches/models) and the width sweep (benches/sweeps) |
| alfrec/ | measurements: settling and power-good time, efficiency, threshold and hysteresis, reference start-up, device stress with substrate estimates |
| tests/ | pytest tests of the measurements on synthetic waveforms (inputs in tests/cases) |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design notes and the design review |

## Blocks

| block | ports | contents |
|---|---|---|
| lmatch | rfin vss | the shunt cmim of the L-match (74 fF) |
| multiplier | rfin rail vss | four stages of two 50/0.5 um sg13_hv_pmos diodes, 4 pF coupling and storage cmim |
| clamp | rail vss | two long diode-connected sg13_hv_nmos on the gate of a 2000/0.6 um shunt, with a rail-to-gate cmim, a gate hold for the charge from zero and a slope-triggered gate boost |
| reference | rail vss vref vbn | beta multiplier in weak inversion on rppd with start-up, vref = Vgs + I R near 0.85 V |
| divider | rail vss vdiv pg | 20 Mohm rhigh divider, tap 4/7, a switched leg for hysteresis |
| comparator | rail vss vdiv vref vbn pg | NMOS-input stage, second stage and inverter, pg a rail-to-vss level |
