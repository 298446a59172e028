Design review
=============

The plan of the front end was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown with a concrete failing case. The table
gives the case, its severity, the fix taken (or the reason for none) and the bench, test or run that
covers it. Where that run belongs to later work, the entry says so, and the item is on the list of
open items (signoff/pending).

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Efficiency at -10 dBm into 50 kohm at typical: diodes wide enough for a 0.45 V drop put more
       capacitance on rfin than the L-match can absorb, so the match delivers far less than 80 %.
     - serious
     - The absolute condition at rfin replaces the plan's ratio rule. The diode width was swept
       through the match first (20 to 400 um). No width reaches 15 %, and the row's record of
       attempts starts from that sweep. The row stays open.
     - ``make sweep-width``; the pce bench; the record of attempts in the design notes.
   * - R2
     - Clamp at slow, 0 C: a 3 V onset leaves no room below 3.3 V at 1 mA, and a stack biased at a
       few hundred nA cannot charge the shunt gate when +10 dBm turns on.
     - serious
     - Two long-L stack devices and a 2000 um shunt, with three additions to the plan's clamp for
       the turn-on transient: a 1.6 pF rail-to-gate cmim, a gate hold that keeps it from stopping
       a charge from zero, and a gate boost that fires on a fast rail slope. The plain stack
       overshot to 4.5 V on a 3 mA step. The onset at ff is 2.0 V, below the plan's 2.2 V aim,
       and leakage at 1.8 V is 153 nA there, inside the specification's 200 nA.
     - clampleak, overdrive and overstep at every corner. The clampiv DC sweep (100 nA to 3 mA)
       was run with signoff sim at every corner. The whole sign-off skips it, because no row reads
       its figures.
   * - R3
     - Reference start-up with a 10 us rail ramp: 40 nA through megohms of rppd takes longer than
       the rail takes to reach 1.25 V.
     - serious
     - A 150 nA vref branch on minimum-width rppd, under 50 fF on vref, a slow-ramp and a fast-ramp
       start-up kick.
     - refstart at 10 us and 1 ms ramps, every corner.
   * - R4
     - One whole sign-off run over its CPU budget.
     - serious
     - One charge run was timed at ss before sizing (23 CPU-minutes as first set up). The RF benches
       now use trapezoidal integration with a 34 ps step, and the short RF benches keep only the
       window that their figure needs.
     - The run-time record in the design notes and the durations of each sign-off run.
   * - R5
     - pg held near two thirds of a rail below 0.6 V reads as asserted, so a dead comparator passes.
     - serious
     - pg counts as asserted only with the rail at 0.9 V or more. An early assertion counts at
       0.9 V, which fails pg_rise, and a missing release leaves no hysteresis figure.
     - tests/test_pgthresh.py and tests/test_charge.py (pg at 0.6 times the rail from 0 V), and the
       planted fault comparator_output_cut, which the pg_rise row catches.
   * - R6
     - Model agreement at -10 dBm into 1 Mohm, where the clamp hides errors in V0 and R0.
     - moderate
     - The model takes the clamp's I-V from its own block run and is also compared at two
       unclamped points, -10 dBm into 50 kohm and -20 dBm into 1 Mohm, the second near turn-on from
       recorded settled states. At -10 dBm into 1 Mohm the clamp carries more than the load at tt
       and ff (3.1 and 6.9 uA against 2.5 and 2.3 uA in the model's fit), so the 50 kohm row is the
       one that holds V0 and R0 there.
     - The model bench (model_agreement and model_err_50k), the modellow bench (model_err_m20dbm)
       and the modelfit bench, whose rows fail under the planted fault that oversizes the L-match
       cmim.
   * - R7
     - At +10 dBm the first pump node swings below the substrate, which forward-biases the n-well,
       and the conducting diodes drive the vertical PNP. The kit's models hold neither path.
     - moderate
     - The overdrive, overstep and pce benches print both currents as estimates with the lowest
       well voltage. The substrate ring of the first stage belongs to the layout.
     - overdrive, overstep and pce (sub_well and sub_pnp figures); the drawn multiplier's
       substrate ring (``make layout``).
   * - R8
     - A plain L-C break at the shunt gate puts the gate load on one side only.
     - moderate
     - A two-injection probe at the gate, with a step in iclamp as a cross-check.
     - The clampstab bench at every corner (row clamp_stability, at least 100 deg at 10 uA to
       1 mA) and its step rows (clamp_step_overshoot).
   * - R9
     - The multiplier presents about 11 kohm at 1 Mohm, not the 2 kohm of the efficiency point,
       which takes 2.7 dB from the sensitivity margin.
     - moderate
     - The budget holds a load-mismatch line. The multiplier's own capacitance fixes the series
       inductor, so one match serves both loads, and the rail rows keep their margin.
     - charge at every corner; charge at ss and -11.5 dBm, recorded in the design notes.

Second review
-------------

A second reading of the plan gave three more cases. Each was run on the shortest bench that shows
it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The n-well to substrate capacitance of the pump nodes was in no simulated netlist, so the
       diode sweep and the match missed about 0.12 pF at rfin.
     - serious
     - Each well's junction (24 fF from the kit's n-well junction figures) is a wire load on its
       node in the multiplier and in the width sweep. The extracted core must not count it twice.
     - Every RF bench; ``make sweep-width``.
   * - S2
     - A false power-good during a real charge: a reference that lags while vdiv is above it gives
       pg at a 1.1 V rail, and the first assertion was taken as t_pg.
     - serious
     - t_pg is the start of the assertion that lasts to the end of the run, and there is no
       figure if any assertion began below a 1.25 V rail. The comparator holds its first stage
       low until the bias is up.
     - tests/test_charge.py; charge at every corner.
   * - S3
     - The clamp was tested only from 0 V. From a rail charged at -10 dBm a step to +10 dBm finds
       the shunt gate low, and the rail passes 3.3 V.
     - serious
     - The overstep bench steps +10 dBm onto a charged rail, held by the project's rows
       clamp_step_p10dbm (3.3 V) and stress_step_p10dbm (3.6 V). The first clamp reached 3.72 V at
       ss. The rail-to-gate cmim and its gate hold bring the step to 3.01 V at ss.
     - overstep at every corner.

Review of the first circuit
---------------------------

The first circuit was reviewed on its waveforms, with short runs at one corner each. Each case has a
run of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the RF removed from a charged rail, pg released at 0.90 to 0.99 V, 3 to 5 us late, and
       stayed high through a 10 us dropout that took the rail to 1.10 V.
     - serious
     - Speed-up cmims across both divider legs, a cmim from pg to vdiv, a faster comparator tail
       and no hold capacitor on its first stage. pg now releases at 1.23 V (ff) to 1.35 V (ss).
     - decay and dropout at every corner, rows pg_release_decay, pg_release_dropout and
       pg_reassert_dropout.
   * - C2
     - The clamp's gate relaxed over 30 to 100 us, so the rail figures were read before it settled.
     - serious
     - A 500 um shunt with a stronger stack, and no rail figure from a run whose end still moves
       (alfrec.charge and alfrec.stress). The turn-on overshoot at ss (3.396 V on the first drawn
       clamp) was mended in the drawn cell's net tracks, and clamp_p10dbm is met (3.140 V at ss).
     - overdrive (15 us) and overstep at every corner; tests/test_charge.py and
       tests/test_stress.py. The -5 dBm charge settles within 3 us at every corner (design notes,
       The clamp through a harvester's steps).
   * - C3
     - The rail dipped 80 to 212 mV as pg asserted on a charged rail.
     - moderate
     - A starved inverter between the comparator's second stage and its output stages, which keeps
       the crowbar current low. The dip is 2.7 to 3.3 mV.
     - charge at -10 dBm at every corner, row pg_dip_m10dbm.
   * - C4
     - The gate-length rating of the HV devices was taken from the wrong document.
     - moderate
     - The process specification (sections 2.4 and 2.5) rates 3.3 V on the gate from 0.6 um (NMOS)
       and 0.5 um (PMOS). Both lengths stay, and the design notes cite the rating.
     - The design notes, section Bulk-modulated diode.
   * - C5
     - The error budget was missing.
     - moderate
     - The power split at tt into 50 kohm, schematic and extracted, and the fourth recorded attempt
       at pce_m10dbm on the extracted core (11.96 % at best), and the split at ss into 1 Mohm.
     - ``make power-split``; the design notes, sections Error budget and Record of attempts.
   * - C6
     - `make test` needed packages that only CI installed.
     - low
     - `make demo` and `make test` install requirements.txt first.
     - The Makefile's setup target.

Review of the regulated output
------------------------------

The plan of the 1.2 V regulator was reviewed before design work against the specification, the
plan, the locked limits and the figures of the landed front end, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A 3 uA soft start with the logic drawing 5 uA leaves vout at 0 V, and 130 pF takes 48 us to
       reach 1.11 V even with the logic idle.
     - serious
     - The logic holds itself in reset until vout is in regulation, and the soft start is
       specified on 130 pF with the logic in reset.
     - The regstatic bench's soft start on 100 pF beside the regulator's own capacitance, rows
       reg_soft_time, reg_soft_peak and reg_soft_current. reg_soft_current is missed at every
       corner (3.71 uA at ff) and stays on the open items with its records of attempts.
   * - V2
     - Enabled on pg, whose hysteresis is 150 mV, a 5 uA load at -12 dBm pulls the rail from 1.49 V
       to 1.16 V, pg releases and the cycle repeats.
     - serious
     - The regulator has an enable window of its own on the rail, above pg's release.
     - The regcycle bench from the -12 dBm and -10 dBm Thevenin sources with 5 uA, rows
       reg_cycle_pg and reg_cycle_count.
   * - V3
     - At ff the soft start's 3 uA still flows when the RF stops, the rail falls at 0.37 V/us and pg
       releases near 1.14 V.
     - serious
     - The regulator's off level stays at least 150 mV above pg's falling threshold, so pg
       releases on an unloaded rail.
     - The decay and dropout benches with the regulator in the front end, and the regramp bench's
       rows reg_off_margin and reg_off_margin_mc.
   * - V4
     - A 5 uA charge run at three corners and 15 to 20 more devices in every RF run would add more
       than 5 minutes to a CI run of 27 minutes.
     - moderate
     - The soft start, the enable window and the cycling run on regulator benches fed from a held
       rail or a Thevenin source, and the 5 uA case at -10 dBm runs from a settled rail. One ss
       charge with the first-cut regulator was timed before sizing (1753 CPU-s against 500 without
       it), and the regulator was cut to 30 devices (976 CPU-s). Open: every RF run still takes
       about 1.8 times as long, and CI no longer fits 30 minutes.
     - The design notes' CPU table (Regulated output).
   * - V5
     - At ff vref is 4.5 % low, and a 4.5 uA step answered in 2 us on 130 pF droops 69 mV, below the
       logic's 1.08 V.
     - serious
     - Static vout within 1.122 to 1.278 V over the corners and 40 mismatch samples at ss, and a
       droop of at most 40 mV.
     - The regstatic bench (reg_vout_static, reg_vout_mc) and the regstep bench (reg_droop,
       reg_overshoot).

Review of the landed front end
------------------------------

The landed front end, with its drawn and extracted core, model and datasheet, was reviewed on its
netlists, layout and waveforms.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - 76 % of the shunt's N+ outside wells (384 of 505 um2) lay more than 20 um from its only
       substrate tie, up to about 58 um, and the kit's DRC passed it, because its LU.b rule flags
       only N+ shapes that do not touch the ties grown by 20 um.
     - serious
     - The shunt is ringed with substrate ties, and layout/rules.py measures LU.b and the wide-line
       spacing on the drawn shapes of every cell. A row of the open items, under the project's own
       key, records what the kit's LU.b accepts.
     - ``make layout`` (so CI) runs layout/rules.py on every drawn cell; tests/test_rules.py feeds it
       planted violations of both rules and a clean layout.
   * - L2
     - At +10 dBm a1 falls to -1.01 V every cycle at ss, and the datasheet gave only a turn-on peak
       of the well current. The extracted wells were fixed capacitors.
     - moderate
     - Open. The kit's ddnwpsub diode in place of the fixed well capacitance was tried and is
       refused by the sign-off's netlist reader, and ngspice stalls on it, so the extracted wells
       stay fixed capacitors and the item is held by a pending row. The stress script averages the
       estimated well and PNP currents and the power lost to the substrate over the settled end of
       each run, and the datasheet gives them at +10 and -10 dBm as estimates. The PNP loss at
       +10 dBm is left out there, because its estimate exceeds what the source can deliver.
     - extract:well_diode on the open items, and the datasheet's Estimates.
   * - L3
     - The design review called clamp_p10dbm open and clampstab later work, the datasheet gave
       0.57 uA to the reference, divider and comparator, and the shunt's rail and vss risers were
       0.6 um.
     - moderate
     - The text is corrected, the datasheet gives each block's idle current from a run, and the
       shunt's risers are widened.
     - The datasheet's Quiescent current; ``make layout``.
   * - L4
     - The regulator's tails on vbn held vref out of band up to a 1.525 V rail (ss, 10 us
       ramp), unseen by refstart.
     - serious
     - refstart loads the front end, and a fill charges vbn below the operating point.
     - ref_startup, ref_startup_mc
   * - L5
     - +10 dBm from zero took the rail to 3.355 V at ss with bcs passives.
     - serious
     - XCC is HV PMOS gate oxide, tracking the shunt's gate; XM2 smaller and wider; XCS 7.2 um.
     - overdrive at ss_bcs (``make crossings``).
   * - L6
     - The regulator's netlist held Vprobe, an ideal 0 V source, as the stability bench's probe.
     - moderate
     - The pass device is a cell of its own; regstab breaks the loop between its drain and vout.
     - tests/test_cells.py; reg_stability.
   * - L7
     - Stale settling and idle figures; a 20 us reset that releases before the limit lifts; ff
       figures at 5 uA run unloaded.
     - moderate
     - Current figures; a reset held 400 us after vout passes 1.08 V.
     - The datasheet's Regulated output.
