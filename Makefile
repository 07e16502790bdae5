CORNER ?= tt
CONFIG = signoff/celtam.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: sim linear test crossings measure signoff layout model sweeps datasheet

# DESIGN RUNS
# Every bench simulates the drawn core from its layout, so the runs that use signoff build it first.
sim: layout
	signoff sim $(CONFIG) sim --corner $(CORNER)

# The whole signed curve at three corners, side by side, without mismatch samples.
LINEAR_CORNERS = tt slow_cold fast_cold
linear: $(addprefix linear-,$(LINEAR_CORNERS))
	for corner in $(LINEAR_CORNERS); do cp build/linear_$$corner/spec/linear/$$corner/linear_curve.csv doc/linear_$$corner.csv; done
	$(PYTHON) -m celtam.plots doc

# signoff sim exits non-zero on a missed row as well, so the curve file decides whether the run worked.
linear-%: layout
	-CELTAM_LINEAR_CURVE=1 signoff sim $(CONFIG) linear --corner $* --samples 0 --out build/linear_$* > build/linear_$*.log
	test -s build/linear_$*/spec/linear/$*/linear_curve.csv
	grep -h "point\|range_mv" build/linear_$*/spec/linear/$*/command.log

# Each block's shortest bench at the six crossings that the corners do not pair, into doc/crossings.md.
CROSSINGS_JOBS ?= 2
crossings: layout
	signoff extract $(CONFIG) celtam_core
	$(PYTHON) -m celtam.crossings --jobs $(CROSSINGS_JOBS)

# TESTS AND SIGN-OFF
test: measure signoff

measure:
	$(PYTHON) -m pytest -q tests

signoff: layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# LAYOUT
# The kit's PCells load only inside klayout, so the core is built there; the rule script needs klayout.db in $(PYTHON).
layout:
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
	$(PYTHON) layout/rules.py build/gds/celtam_core.gds

# NOT BUILT YET
model sweeps datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"
	@exit 1
