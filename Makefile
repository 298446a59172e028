# Alfrec front end

PYTHON ?= python3
CONFIG := signoff/alfrec.toml

.PHONY: demo test unit signoff pending sweep-width plots clean

# Run the front end at typical, -10 dBm, 1 Mohm || 10 pF
demo:
	signoff sim $(CONFIG) charge --corner tt --at pin_dbm=-10

# Run what CI runs: the measurement tests, then the whole sign-off, then the open items
test: unit
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Sweep the diode width through the L-match, 50 kohm load
sweep-width:
	$(PYTHON) benches/sweeps/width_sweep.py --corner tt

# Redraw the charge plot from the last `make demo`
plots:
	PYTHONPATH=. $(PYTHON) doc/plots/plot_charge.py build/signoff/alfrec.sim.charge/spec/charge/tt_pin_dbm_-10.0/charge.dat doc/plots/charge_tt.png

clean:
	rm -rf build
