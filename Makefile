# KUSMO reference: simulation, tests and sign-off

CONFIG := signoff/kusmo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYEDA ?= $(or $(PYTHON_EXE),python3)
RUN ?= build/signoff/kusmo/spec
CURVES ?= build/signoff/curves
RUN_LABEL ?=
SIMFLAGS ?=
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim test unit signoff model layout layout-plot characterise crossings mismatch power drift curves level core-replica core-views plots clean

# typical corner: power-up and trim of the whole reference
sim: layout model
	signoff sim $(CONFIG) startup --corner tt
	signoff sim $(CONFIG) trim --corner tt --samples 0

# unit tests, then every sign-off configuration, then what is still open
test: unit signoff

unit: model
	$(PYTHON) -m pytest -v tests

signoff: layout model
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 || status=1; \
	  cat $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Verilog-A model, compiled for ngspice's OSDI
model:
	@mkdir -p build/model
	openvaf model/kusmo.va -o build/model/kusmo.osdi

# core layout from its script, into build/layout (never committed)
layout:
	$(MAGIC) layout/kusmo_core.tcl < /dev/null

# picture of the core layout for the documents, committed with its generator
layout-plot: layout
	$(PYEDA) doc/layout_plot.py

# chord target S* for the trim procedure, from every slope code at typical
characterise:
	signoff sim trim/characterise.toml characterise --corner tt --samples 0

# each group's share of the untrimmed output's mismatch, on the schematic
mismatch:
	signoff sim benches/mismatch.toml share --corner tt --samples 30 --schematic

# power-up from a 10 ms ramp, and recovery from a 20 us dip to 0 V
power:
	signoff sim benches/power.toml startup_slow --corner ss_cold,ff_hot --samples 0
	signoff sim benches/power.toml dip --corner tt,ss_cold --samples 0
	signoff sim benches/power.toml supply --corner tt,ss_cold,ff_hot,ss_cold_lowrc --samples 0

# TC after trim of every mismatch sample, at typical and the extreme corners
drift:
	signoff sim benches/drift.toml trim_drift --corner tt --samples 30
	signoff sim benches/drift.toml trim_drift --corner ss_cold,ff_hot,ss_cold_lowrc,ff_hot_highrc --samples 12

# every bench once at the crossing corners, outside the sign-off
crossings:
	signoff sim benches/crossings.toml startup startup_fast psrr buf_pm buf_load kick supply_step buf_offset ada_pm trim core sq openpins \
	  --corner ff_hot_low,ss_hot_low --samples 0

# supply step and output noise for the datasheet, outside the sign-off
# (give SIMFLAGS="-j 2" on a shared machine)
curves:
	signoff sim benches/curves.toml supply_step noise --out $(CURVES) $(SIMFLAGS)

# core bench at typical on the schematic and on the extracted core
core-views: layout
	signoff sim $(CONFIG) core --corner tt --schematic --out build/core-views/schematic
	signoff sim $(CONFIG) core --corner tt --out build/core-views/extracted

# replica of the core's leaves for the core bench, typed out from the schematic
core-replica:
	$(PYTHON) benches/gen_core_replica.py

# level string, typed out by its generator
level:
	$(PYTHON) ip/gen_level.py

# datasheet plots from a sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py --run $(RUN) --run-label "$(RUN_LABEL)"

clean:
	rm -rf build
