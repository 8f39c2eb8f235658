# shrewdclock: one target a bench, `make lock` for the main job, `make check` for all tests.
# Benches run through the project's sign-off command (`signoff sim`), which supplies the
# corner's models and the cells; CORNER is typ, slow or fast.

CONFIG  := signoff/shrewdclock.toml
PDK_ROOT ?= /opt/pdk
CORNER  ?= typ
VENV    := .venv
PY      := $(VENV)/bin/python
SIMDIR   = build/signoff/shrewdclock.sim.$(1)/spec/$(1)/$(CORNER)

.PHONY: all venv lock check pytest cocotb synth signoff signoff_dco skew_agreement pending dco dco_pn loop bbpd divider model rtl fabric flow crossings design regs layout clean

all: lock

# The project's own virtual environment, from pyproject.toml's dependencies.
$(PY): pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet numpy scipy control matplotlib cocotb pytest
	touch $(PY)

venv: $(PY)

# Main job: the transistor loop at the typical corner; prints lock and power (the analog
# supply, and the logic's from the flow run beside it: benches/logic_power.py) and
# writes docs/plots/lock_typ.png.
# signoff sim exits non-zero when a row of the bench misses, so the job's own verdict is
# the bench's `locked`; its other rows are judged by `make check`.
lock: $(PY) layout
	-PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) loop --corner typ
	cp $(call SIMDIR,loop)/lock_typ.png docs/plots/lock_typ.png
	@echo "lock transient: docs/plots/lock_typ.png; run folder: $(call SIMDIR,loop)"
	@grep -q '^locked = 1' $(call SIMDIR,loop)/command.log || { echo "the loop did not lock" >&2; exit 1; }

# Tests: our measurement code and the model's grid, the logic's cocotb regression and its
# synthesis check (no latch), the sign-off, then the agreement of two of its benches, the
# pending list. The sign-off's benches take the longest, so the other three run beside it.
check:
	$(MAKE) -j5 pytest cocotb synth signoff signoff_dco
	$(MAKE) skew_agreement
	$(MAKE) pending

pytest: $(PY)
	$(PY) -m pytest -q tests

cocotb: $(PY)
	PATH=$(abspath $(VENV))/bin:$$PATH $(MAKE) -C tb

synth:
	TMPDIR=/tmp $(MAKE) -C tb synth

# -j 6: the three loop runs (the longest, started first) keep whole cores while the other
# benches share three (docs/notes/loop-bench-time.md)
signoff: $(PY) layout
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(CONFIG) -j 6

# The drawn DCO alone: DRC (the kit's KLayout deck), LVS (netgen), its extraction and
# its wiring row (signoff/dco.toml), beside the main run.
signoff_dco: $(PY) layout
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/dco.toml

# Review T3: bench bbpd's nominal offset_ps within 1 ps of bench loop's locked
# src_skew_locked_ps at each corner, read from the run folders of the `signoff` target's run
# (no row can hold two benches' figures together); fails when either figure is missing.
skew_agreement:
	python3 benches/skew_agreement.py build/signoff/shrewdclock

pending:
	@echo "---- signoff/pending: what is not built or not met yet ----"
	@cat signoff/pending

dco dco_pn loop bbpd divider model rtl: $(PY) layout
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) $@ --corner $(CORNER)
	@echo "results: $(call SIMDIR,$@)"

# benches that hold no dco: the fabric clock's duty (CORNER=slow for its row, with
# --samples 30 by hand) and the logic's OpenROAD flow (no corners: it times the logic at
# the kit's slow and fast Liberty itself)
fabric flow: $(PY)
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) $@ --corner $(CORNER)
	@echo "results: $(call SIMDIR,$@)"

# The crossings of the specification's ranges (signoff/crossings.toml: ss at -40 C and
# 1.14 V), outside CI: the loop's clock path from the DCO (bench clock_path, ~6 minutes).
crossings: $(PY) layout
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/crossings.toml
	@echo "results: build/signoff/crossings"

# The gear schedule on the model over its grid of starts (model/design.py).
design: $(PY)
	$(PY) model/design.py

# The logic's register reset values from the one source of defaults.
regs:
	python3 model/registers.py

# The DCO's layout (layout/dco.tcl, Magic with the kit's device generators), then the
# rppd EXTBlock that Magic's GDS lacks: build/layout/dco.gds, which signoff/dco.toml checks;
# then its extraction (capacitance only, signoff extract) with the parallel devices merged
# (layout/merge.py): build/extracted/dco_merged.spice, the dco that the benches simulate.
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dco.tcl </dev/null
	python3 layout/extblock.py build/layout/dco_magic.gds build/layout/dco.gds
	signoff extract signoff/dco.toml dco
	python3 layout/merge.py build/extracted/dco.spice build/extracted/dco_merged.spice

clean:
	rm -rf build tb/sim_build tb/results.xml
