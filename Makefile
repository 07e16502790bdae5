CORNER ?= tt
CONFIG = signoff/celtam.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: sim linear test crossings measure signoff layout model sweeps datasheet

# DESIGN RUNS
# Every bench simulates the drawn core and buffer from their layouts, so the runs that use signoff build them first.
sim: layout
	signoff sim $(CONFIG) sim --corner $(CORNER)

# The whole signed curve at three corners, side by side, without mismatch samples, into build/linear.
# make sweeps records it at all five corners in doc/sweeps.
LINEAR_CORNERS = tt slow_cold fast_cold
linear: $(addprefix linear-,$(LINEAR_CORNERS))
	mkdir -p build/linear
	for corner in $(LINEAR_CORNERS); do cp build/linear_$$corner/spec/linear/$$corner/linear_curve.csv build/linear/linear_$$corner.csv; done
	$(PYTHON) -m celtam.plots build/linear

# signoff sim exits non-zero on a missed row as well, so the curve file decides whether the run worked.
linear-%: layout
	-CELTAM_LINEAR_CURVE=1 signoff sim $(CONFIG) linear --corner $* --samples 0 --out build/linear_$* > build/linear_$*.log
	test -s build/linear_$*/spec/linear/$*/linear_curve.csv
	grep -h "point\|range_mv" build/linear_$*/spec/linear/$*/command.log

# Each block's shortest bench at the six crossings that the corners do not pair and the four MOS against HBT skews, into doc/crossings.md.
CROSSINGS_JOBS ?= 2
crossings: layout
	signoff extract $(CONFIG)
	$(PYTHON) -m celtam.crossings --jobs $(CROSSINGS_JOBS)

# TESTS AND SIGN-OFF
test: measure signoff datasheet

measure:
	$(PYTHON) -m pytest -q tests

# Every configuration at once, each into its own log, shown in turn: the drawn blocks' short runs share the macro's
# cores in place of waiting for it.
signoff: layout
	mkdir -p build/logs
	pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# LAYOUT
# The kit's PCells load only inside klayout, so the blocks are built there; the rule script needs klayout.db in $(PYTHON).
# The kit's PCell library writes a fixed file in /tmp, so builds running at once (the faults' copies) take turns.
# The bias blocks are simulated from the project's own extractions (layout/extraction.py): Magic's, with the
# junctions' selft=0 given back and the parallel fingers merged. signoff extract refuses a configuration whose own
# extraction is not there yet, so Magic's is asked for through a copy of the block's configuration without it.
DRAWN = core inbias buffer power replica reference
OWN = replica reference
layout:
	for block in $(DRAWN); do \
	  flock /tmp/celtam-pcells.lock env KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout \
	    klayout -zz -r layout/$$block.py || exit 1; \
	  $(PYTHON) layout/rules.py build/gds/celtam_$$block.gds || exit 1; \
	done
	for block in $(OWN); do \
	  grep -v '^extracted = ' signoff/celtam_$$block.toml > build/celtam_$${block}_magic.toml || exit 1; \
	  signoff extract build/celtam_$${block}_magic.toml celtam_$$block || exit 1; \
	  $(PYTHON) layout/extraction.py celtam_$$block spice/$$block.spice build/extracted/celtam_$$block.spice \
	    build/own/celtam_$$block.spice || exit 1; \
	done

# MODEL
# Fits the model to the transistors at one corner and prints its agreement and dynamic range.
model: layout
	-signoff sim $(CONFIG) model --corner $(CORNER) --out build/model_$(CORNER) > build/model_$(CORNER).log
	test -s build/model_$(CORNER)/spec/model/$(CORNER)/model.json
	grep -h "range_mv\|gain_error_db\|dr_db" build/model_$(CORNER)/spec/model/$(CORNER)/command.log

# SWEEPS
# The runs that CI is too short for, failures included, into doc/sweeps (make -j3 sweeps runs three at once).
SWEEPS = linear gain mismatch model correlation loops startup power
SWEEP_JOBS ?= 4
sweeps: $(addprefix sweeps-,$(SWEEPS))

sweeps-%: layout
	$(PYTHON) -m celtam.sweeps $* --jobs $(SWEEP_JOBS)

# DATASHEET
# From the last sign-off run's figures and the sweep records; make test leaves the figures.
SIGNED = celtam celtam_core celtam_inbias celtam_buffer celtam_replica celtam_reference celtam_power
VALUES = $(foreach config,$(SIGNED),build/signoff/$(config)/spec/values.csv)

datasheet:
	for values in $(VALUES); do test -s $$values || { $(MAKE) signoff; break; }; done
	$(PYTHON) -m celtam.datasheet $(foreach config,$(SIGNED),--values $(config)=build/signoff/$(config)/spec/values.csv)
