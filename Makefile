# ILFD23 build, tests and sign-off
SHELL := /bin/bash

PYTHON ?= python3
CORNERS ?= tt,ss_cold,ss_hot,ff_cold
RATIO ?= 2
JOBS ?= $(shell nproc)
# Sign-off runs one job more than the cores, so that the whole-divider run and all eight lock
# benches start together and lock3 at ff_cold, the longest, does not wait for a lock2 to end
SIGNOFF_JOBS ?= $(shell echo $$(( $(JOBS) + 1 )))
COSIM := build/cosim/ilfd_trim_cosim.so

.PHONY: setup all cosim whole test pytest signoff logic flow core blocks corners crossings checks code-range lock-mismatch freerun model curves plots clean layout layout-png pairs

all: cosim

# Python packages and a check of the machine's tools
setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in ngspice verilator iverilog yosys openroad klayout magic netgen signoff g++ patch; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool not found on PATH"; exit 1; }; done
	@$${PYTHON_EXE:-$(PYTHON)} -c "import klayout.db" || { echo "setup: no klayout module in $${PYTHON_EXE:-$(PYTHON)}"; exit 1; }
	@touch $@

# Verilator model of the search logic for d_cosim
cosim: $(COSIM)

$(COSIM): rtl/ilfd_trim.sv rtl/ilfd_trim_cosim.sv rtl/build_cosim.sh
	bash rtl/build_cosim.sh

# Whole divider at typical: lock, code and acquisition time, on the drawn core
whole: setup cosim layout
	signoff sim signoff/ilfd.toml whole --corner tt

# Unit tests, then sign-off of every configuration
# The unit tests work in temporary folders, so they run beside the sign-off
test: setup cosim layout
	$(MAKE) --no-print-directory -j2 pytest signoff

# Unit tests alone
pytest: setup
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration alone, on the drawn core
signoff: setup cosim layout
	@mkdir -p build
	@echo "== signoff/pending"
	@cat signoff/pending
	@# every configuration at once, each log printed when its run ends; any failure fails
	@status=0; runs=""; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run -j $(SIGNOFF_JOBS) $$config > build/signoff.$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  echo "== signoff $${run#*:}"; cat build/signoff.$${run#*:}.log; \
	done; \
	exit $$status

# Logic bench alone
logic: setup
	$(PYTHON) benches/logic.py

# Stock OpenROAD flow of the search logic alone, each corner then timed alone
flow: setup
	bash flow/run.sh

# Core lock sweep at typical, with ideal bias currents
core: setup
	$(PYTHON) benches/core_sweep.py --ratio $(RATIO)

# Block benches at every corner, none of which uses the core
blocks: setup
	signoff sim signoff/ilfd.toml startup --corner $(CORNERS)
	signoff sim signoff/ilfd.toml dac --corner $(CORNERS)
	signoff sim signoff/ilfd.toml dac_step --corner $(CORNERS)
	signoff sim signoff/ilfd.toml buf --corner $(CORNERS)
	signoff sim signoff/ilfd.toml tff --corner $(CORNERS)

clean:
	rm -rf build spec

# Band ends of the extracted core over the corners and the crossings
corners: setup layout
	signoff extract signoff/ilfd_core.toml ilfd_core
	$(PYTHON) benches/corners.py $(JOBS) --lock

# Blocks' shortest benches and lock at 1.80 GHz at the four crossings, outside CI
crossings: setup cosim layout
	signoff sim benches/crossings.toml startup dac dac_step buf tff lock -j $(JOBS) --out build/crossings

# Recorded lock-bench cases at typical, outside CI: the search record against
# separate records, and a search made with the LO off
checks: setup cosim layout
	signoff sim benches/checks.toml record lo_off -j 2 --out build/checks

# Band ends and the mid-code frequency over 20 mismatch seeds on the extracted
# core, outside CI, after both bands' code 0 at every corner: the mid code at tt, the band tops at ss_hot and the band
# bottoms at ff_cold, where the ends are tightest; summarised by ends_summary.py
code-range: setup layout
	signoff sim benches/mismatch.toml lowest --corner tt,ss_cold,ss_hot,ff_cold -j $(JOBS) --out build/code_range_lowest
	signoff sim benches/mismatch.toml ends --corner tt,ss_hot,ff_cold --samples 20 -j $(JOBS) --out build/code_range
	$(PYTHON) benches/ends_summary.py build/code_range

# Outer lock points over 20 mismatch seeds at tt, outside CI: divide-by-2 at
# 1.90 GHz +/-2% and divide-by-3 at 1.80 GHz +/-0.8%, each seed with its own
# search, and a lost point's edge bisected towards the centre
# The summary runs even when a sample fails, so that it prints the failure
lock-mismatch: setup layout
	@status=0; \
	signoff sim benches/mismatch.toml outer2 outer3 --corner tt --samples 20 -j 2 --out build/lock_mismatch \
	  || { status=$$?; echo "lock-mismatch: signoff sim exited $$status"; }; \
	$(PYTHON) benches/lock_mismatch_summary.py build/lock_mismatch 20 || status=1; \
	exit $$status

# Free-running frequency at band 0, code 32, tt, LO at 0 V and injection off,
# outside CI: both ratios on the core's schematic (--schematic) and on its
# extraction, and their ratio, which shows what the core's wiring adds
freerun: setup layout
	signoff sim benches/freerun.toml freerun --corner tt --schematic --out build/freerun/schematic
	signoff sim benches/freerun.toml freerun --corner tt --out build/freerun/extracted
	$(PYTHON) benches/freerun_summary.py build/freerun

# Model report, outside CI: the trim laws at ss_cold and ss_hot and the lock
# band at tt give the drift at a fixed code and the temperature change after
# trim that the lock range allows; the phase noise is an estimate
model: setup layout
	signoff sim signoff/ilfd.toml trim --corner ss_cold,ss_hot -j 2 --out build/model_trim
	signoff sim signoff/ilfd.toml agree --corner tt --out build/model_agree
	$(PYTHON) benches/model_report.py build/model_trim build/model_agree

# Datasheet curves, outside CI: the trim laws at every corner, lock edges at tt
# over the LO's frequency and amplitude, and the free-running frequency at a
# fixed code over the supply, then every curve's CSV and PNG.
# The trim bench runs its two ratios side by side, so its corners run one at a
# time to keep two ngspice processes.
curves: setup layout
	signoff sim signoff/ilfd.toml trim --corner tt,ss_cold,ss_hot,ff_cold -j 1 --out build/curves/trim
	signoff sim benches/curves.toml range2 range3 level2 level3 --corner tt -j 2 --out build/curves/lock
	signoff sim benches/curves.toml pushing --corner tt --at vdd=1.62,1.68,1.74,1.80,1.86,1.92,1.98 -j 2 --out build/curves/pushing
	$(MAKE) --no-print-directory plots

# Curves' CSV and PNG files again from the runs in build/curves
plots: setup
	$(PYTHON) -m ilfd.plots build/curves doc/curves doc/img

# Core layout, drawn by its script with the schematic's device sizes
layout:
	$${PYTHON_EXE:-$(PYTHON)} layout/ilfd_core.py build/layout/ilfd_core.gds

# Wiring capacitance of the core's differential pairs, from its extraction
pairs: layout
	signoff extract signoff/ilfd_core.toml ilfd_core
	$(PYTHON) benches/pairs.py build/extracted/ilfd_core.spice

# Picture of the drawn core for the documents
layout-png: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/plot_layout.py build/layout/ilfd_core.gds doc/ilfd_core_layout.png
