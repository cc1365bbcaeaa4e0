# vistaglimiter: the project's commands. `signoff` (installed on the machine) is the sign-off;
# these targets only call it and the project's own short tests.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS    ?= $(shell nproc)
PYTHON  ?= python3
# the Python that has KLayout's module and the kit's PCells
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: sim test unit signoff bench readme clean layout crossings records plots

# The main job: the whole limiter at the typical corner through the function sequence, both
# ranges, printing each check's value and the number of misses.
sim: layout
	signoff sim signoff/vistaglimiter.toml function --corner tt

# One bench at one corner while designing: make bench B=vlim C=tt
B ?= function
C ?= tt
bench: layout
	signoff sim signoff/vistaglimiter.toml $(B) --corner $(C) --samples 0

# What CI runs: the project's own tests, then signoff run on every configuration in signoff/,
# then the open items. Passes only where each run ends SIGNOFF PASS or SIGNOFF OPEN.
test: unit layout signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

# The model's long records, outside CI (about 20 minutes on 6 cores): model parameters at each
# corner and RANGE, then the I-V staircase, the quiescent sweep and 100 ms reader-field bursts in
# Icarus; writes doc/records/ (committed, failures too) and exits 1 if a record holds a failure.
records: layout
	$(PYTHON) model/records.py -j $(JOBS)

# The five blocks and the top drawn with the kit's PCells into build/layout/ (GDS is never
# committed); doc/layout.png is its picture. Each build gets a temporary folder of its own: the
# kit's PCell library writes and deletes a file in the temporary folder as it is imported, and
# builds that share one (the faults build in parallel) race on it.
layout:
	@tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/vistaglimiter.py; status=$$?; rm -rf $$tmp; exit $$status

# The committed picture of the top layout (generated; its generator is tools/layout_png.py).
doc/layout.png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/vistaglimiter.gds $@

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  mkdir -p build; signoff run $$config -j $(JOBS) 2>&1 | tee $$log; \
	  last=$$(tail -n 1 $$log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "verdict: $$last"; exit 1;; esac; \
	done

# The README's tables of results, from the last full run's spec/table.md of each
# configuration (run `make test` first), and the datasheet's electrical characteristics from
# that run's spec/values.csv of the limiter; RUN names that run.
RUN ?= make test (signoff run of each configuration in signoff/, -j $(JOBS)), $(shell date -u +%Y-%m-%d), commit $(shell git rev-parse --short HEAD)
readme:
	$(PYTHON) tools/results_table.py README.md "$(RUN)" $(CONFIGS)
	$(PYTHON) tools/results_table.py doc/datasheet.md "$(RUN)" $(CONFIGS)
	$(PYTHON) tools/ec_table.py doc/datasheet.md "$(RUN)" signoff/vistaglimiter.toml doc/electrical.toml

# The crossings, outside CI: each block's shortest bench at the crossings of the ranges.
# Misses are recorded too: doc/crossings.md is written from whatever the run measured.
CROSSRUN ?= make crossings (signoff run signoff/crossings/crossings.toml -j $(JOBS)), $(shell date -u +%Y-%m-%d), commit $(shell git rev-parse --short HEAD)
crossings: layout
	mkdir -p build
	-signoff run signoff/crossings/crossings.toml -j $(JOBS) 2>&1 | tee build/signoff-crossings.log
	$(PYTHON) tools/results_table.py doc/crossings.md "$(CROSSRUN)" signoff/crossings/crossings.toml

# The datasheet's plots, outside CI (needs matplotlib): tools/plots.py runs its benches through
# signoff sim into build/plots/ (two at a time, one core each) and draws doc/plots/*.png, the
# model's I-V and quiescent current from doc/records/iv.csv and iq.csv. PLOTS names some of them.
PLOTS ?=
plots: layout doc/layout.png
	$(PYTHON) tools/plots.py $(PLOTS)

clean:
	rm -rf build
