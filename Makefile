# Alfrec front end

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/alfrec.toml
CONFIGS := signoff/multiplier.toml signoff/clamp.toml $(CONFIG)

.PHONY: demo test unit signoff pending sweep-width power-split idle-split crossings sequences model model-m20dbm model-presets sweep pg-yield noise plots layout extract clean setup

# Install the Python packages that the measurements import
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# Charge the front end from 0 V at typical, -10 dBm, 1 Mohm || 10 pF, printing the rail and pg as
# it runs and stopping once the rail has settled (a demonstration, not the sign-off)
demo: setup extract
	$(PYTHON) -m alfrec.demo build/demo

# Run what CI runs: the measurement tests, the drawn core, the whole sign-off of every
# configuration, then the open items
test: unit extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

# Sweep the diode width through the L-match, 50 kohm load
sweep-width:
	$(PYTHON) benches/sweeps/width_sweep.py --corner tt

# Split the available power at -10 dBm: tt into 50 kohm, ss into 1 Mohm
power-split: setup
	signoff sim $(CONFIG) powersplit --corner tt --at pin_dbm=-10 --at rload=50k --at vpreset=0.8 \
		--at tstop=6u --out build/power-split/tt
	signoff sim $(CONFIG) powersplit --corner ss --at pin_dbm=-10 --at rload=1meg --at vpreset=2.75 \
		--at tstop=10u --out build/power-split/ss

# Split the idle current between the blocks at tt, at 1.8 V with the regulator off and at 2.0 V with it on
idle-split: setup extract
	signoff sim $(CONFIG) iqblocks --corner tt --out build/idle-split

# Run each block's shortest bench at the crossings of the specification's ranges, and +10 dBm from
# zero at ss_bcs, where the clamp's knee is highest
CROSSINGS := ss_cold_high,ff_hot_low,ss_bcs,ff_wcs
crossings: setup extract
	@status=0; \
	signoff sim benches/crossings/crossings.toml block_multiplier block_clamp clampleak refstart pgthresh \
		iq decay --corner $(CROSSINGS) --samples 0 --out build/crossings || status=1; \
	signoff sim benches/crossings/crossings.toml overdrive --corner ss_bcs --samples 0 \
		--out build/crossings-overdrive || status=1; \
	exit $$status

# Drive the clamp through a harvester's steps: +10 dBm cut to -10 dBm, and a -5 dBm charge from zero
sequences: setup extract
	@for corner in tt ss ff; do \
		signoff sim $(CONFIG) stepdown --corner $$corner --out build/sequences/stepdown_$$corner || exit 1; \
	done
	signoff sim $(CONFIG) charge --corner tt,ss,ff --at pin_dbm=-5 --out build/sequences/charge_m5

# Fit the rail model over the whole input range at every corner into build/model
model: setup extract
	@for corner in tt ss ff; do \
		signoff sim $(CONFIG) modelsweep --corner $$corner --out build/model/$$corner || exit 1; \
	done

# Compare the model with the whole front end at -20 dBm into 1 Mohm at each corner, from the
# recorded states
model-m20dbm: setup extract
	@for corner in tt ss ff; do \
		signoff sim $(CONFIG) modellow --corner $$corner --out build/model/m20dbm_$$corner || exit 1; \
	done

# Record the settled states of the slow block runs and of the front end's agreement points at each
# corner into benches/model/presets.json (from equal steps this runs for over an hour at ss)
model-presets: setup extract
	@for corner in tt ss ff; do \
		signoff sim $(CONFIG) modelrecord --corner $$corner --out build/model/record_$$corner || exit 1; \
	done
	$(PYTHON) -m alfrec.model --merge $(foreach corner,tt ss ff,$(foreach part,sweep low agreement,\
		build/model/record_$(corner)/spec/modelrecord/$(corner)/presets_$(part).json))

# Sweep the model from -20 to +10 dBm at every corner
sweep: model
	$(PYTHON) -m alfrec.sweep build/model/tt/spec/modelsweep/tt/fit.json \
		build/model/ss/spec/modelsweep/ss/fit.json build/model/ff/spec/modelsweep/ff/fit.json \
		--out build/model/sweep.csv

# Estimate the power-good yield at low input, slow and 0 C, from the model and 40 threshold samples,
# with the rail dipping by 3.3 mV as pg asserts (pg_dip_m10dbm at ss)
pg-yield: model
	signoff sim $(CONFIG) pgthresh --corner ss --samples 40 --out build/model/pgthresh
	$(PYTHON) -m alfrec.pgyield build/model/ss/spec/modelsweep/ss/fit.json \
		build/model/pgthresh/spec/values.csv --dip 0.0033

# Estimate the power-good threshold noise from .noise at every corner
noise: setup
	@for corner in tt ss ff; do \
		signoff sim $(CONFIG) noise --corner $$corner --out build/noise/$$corner || exit 1; \
	done

# Redraw the plots: the charge from the last `make demo`, the power-good thresholds and the
# transistor points from the last `make test`, the model's lines from the last `make sweep`
plots:
	PYTHONPATH=. $(PYTHON) doc/plots/plot_charge.py build/demo/charge.dat doc/plots/charge_tt.png
	PYTHONPATH=. $(PYTHON) doc/plots/plot_pg_histogram.py build/signoff/alfrec/spec/values.csv doc/plots/pg_histogram.png
	PYTHONPATH=. $(PYTHON) doc/plots/plot_regulator.py build/signoff/alfrec/spec/regramp/tt_iload_0/regramp.dat \
		doc/plots/vout_vs_rail.png
	$(PYTHON) doc/plots/plot_sweep.py build/model/sweep.csv build/signoff/alfrec/spec/values.csv \
		doc/plots/rail_vs_input.png doc/plots/efficiency_vs_input.png
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) doc/plots/plot_layout.py build/gds doc/plots/core_layout.png

# Draw the multiplier and the clamp into build/gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
	$(PYTHON_EXE) layout/rules.py build/gds

# Extract the drawn core, then add the n-well junctions that Magic's rules leave out
extract: layout
	signoff extract -D extracted= signoff/multiplier.toml multiplier
	signoff extract -D extracted= signoff/clamp.toml clamp_drive clamp_shunt
	@for cell in multiplier clamp_drive clamp_shunt; do \
		$(PYTHON_EXE) layout/wells.py build/gds/$$cell.gds build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; \
	done

clean:
	rm -rf build
