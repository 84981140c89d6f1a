# thoram bit cell: views, tests and sign-off

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

VENV := .venv
STAMP := $(VENV)/.thoram-installed

# Fault builds of sign-off run `make views` in a copy of the project that has no
# venv of its own. There we fall back to python3, which PATH below resolves to the
# original tree's venv, and `-m` still loads the copy's own thoram sources.
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG := signoff/bitcell.toml
PENDING := signoff/pending

.PHONY: setup netlist gds lef views check-views pytest range range-draw range-corners signoff switch-check bands size study study-check study-energy mc crossings switch-crossings array-crossings write-pulse electrical datasheet check-datasheet pending test cell clean FORCE

# environment
setup: $(STAMP)

$(STAMP): pyproject.toml $(if $(wildcard $(VENV)/bin/python),,FORCE)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

FORCE:

# views
netlist:
	$(PYTHON) -m thoram.cli netlist

gds:
	$(PYTHON) -m thoram.cli draw

# Magic writes the abstract from the drawn GDS, and thoram.layout.abstract adds the site and
# the li1 and met1 obstructions; lef/ holds the committed copy, which signoff compares with this one
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

lef: gds
	rm -rf build/lef
	mkdir -p build/lef/magic
	magic -dnull -noconsole -rcfile $(MAGICRC) thoram/layout/lef.tcl build/gds/thoram_bitcell.gds build/lef/magic \
		> build/lef/magic.log 2>&1 || { cat build/lef/magic.log; exit 1; }
	test -s build/lef/magic/thoram_bitcell.lef
	$(PYTHON) -m thoram.layout.abstract build/lef/magic/thoram_bitcell.lef build/lef/thoram_bitcell.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) thoram/layout/lef_colswitch.tcl build/gds/thoram_colswitch.gds \
		build/lef/magic > build/lef/magic_colswitch.log 2>&1 || { cat build/lef/magic_colswitch.log; exit 1; }
	test -s build/lef/magic/thoram_colswitch.lef
	$(PYTHON) -m thoram.layout.abstract --cell thoram_colswitch --no-site \
		build/lef/magic/thoram_colswitch.lef build/lef/thoram_colswitch.lef

views: netlist gds lef

check-views:
	$(PYTHON) -m thoram.cli netlist --check
	$(PYTHON) -m thoram.switchbench --check
	$(PYTHON) -m thoram.array --check

# checks
MISSES := tests/misses.txt
MISSED := $(shell sed -n 's/^\(tests\/[^ ]*\).*/\1/p' $(MISSES))

pytest:
	$(PYTHON) -m pytest --durations=8 $(addprefix --deselect ,$(MISSED))
	@echo "Listed misses ($(MISSES)), run on their own and not gating:"
	@# with no miss listed, pytest would run the whole suite again
	@if [ -n "$(MISSED)" ]; then \
		$(PYTHON) -m pytest -q -rA -p no:cacheprovider $(MISSED) | sed -n '/short test summary/,$$p' || true; \
	else echo "none"; fi

# every sizes file of tests/cases/sizes drawn in build/range/NAME and run through drc and lvs;
# a case that fails today stays listed in $(MISSES) as range:NAME with its rules
RANGE_JOBS ?= 2
range:
	$(PYTHON) -m thoram.cli range --jobs $(RANGE_JOBS) tests/cases/sizes/*.toml

# a fresh random draw inside the size range, printed as a score and never a gate
SEED ?= 1
COUNT ?= 6
range-draw:
	$(PYTHON) -m thoram.cli range --jobs $(RANGE_JOBS) --draw $(SEED) --count $(COUNT)

# all 64 corners of the size range, also a score
range-corners:
	$(PYTHON) -m thoram.cli range --jobs $(RANGE_JOBS) --corners

# the bit cell, the column switch and the arrays, each run even when one before it fails
SWITCH_CONFIG := signoff/colswitch.toml
ARRAY_CONFIG := signoff/array.toml
signoff:
	@status=0; for config in $(CONFIG) $(SWITCH_CONFIG) $(ARRAY_CONFIG); do \
		signoff run $$config || status=1; \
	done; exit $$status

# the switch bench's settle time at tt against a hand calculation, from the last sign-off
# run of the switch; writes doc/switch_settle.toml for the datasheet
switch-check:
	signoff extract $(SWITCH_CONFIG) thoram_colswitch
	$(PYTHON) -m thoram.cli switch-check

# guard bands of the binding rows from schematic, extracted and mismatch runs of the
# committed cell, and the spread at the supply levels; writes design/guard_bands.toml,
# run by make cell and outside CI
bands: views
	$(PYTHON) -m thoram.cli bands

# the Optuna study of the sizes, kept in build/size/study-KEY.db (KEY from its settings),
# which a second call with the same settings resumes,
# and the Monte Carlo of the five smallest feasible trials; `make cell` also writes the pick
# to the sizes file and the study's record to doc/
TRIALS ?= 2000
size: setup
	$(PYTHON) -m thoram.cli size --trials $(TRIALS) --hold leakage --start design/thoram_bitcell.toml

# the supply study's population (10,000 mismatched instances at tt, a few to an ngspice run,
# one thread each), the assignment on an array drawn from it, and doc/study.md, run outside CI
INSTANCES ?= 10000
STUDY_JOBS ?= $(shell nproc)
study: netlist
	$(PYTHON) -m thoram.cli study population --instances $(INSTANCES) --jobs $(STUDY_JOBS)
	$(PYTHON) -m thoram.cli study assign --figures build/study/figures.txt

# the energy check on the extracted column at the study's sense time, recorded for the report;
# then writes doc/study.md again with it
study-energy: views
	signoff extract signoff/bitcell.toml thoram_column16
	$(PYTHON) -m thoram.study.energy --run build/extracted/thoram_column16.spice \
		--sense-ps $$(sed -n 's/^sense_ps = //p' build/study/figures.txt) --record doc/study_energy.txt
	$(PYTHON) -m thoram.cli study assign --figures build/study/figures.txt

# the development of the study against transients of 100 instances at four supplies;
# the check's rows go to doc/study_check.csv for the study report; 1.7 V lies between two
# measured supplies, where each instance's edge offset is interpolated
study-check: netlist
	$(PYTHON) -m thoram.cli study check --instances 100 --supplies 1.656,1.7,1.8,1.944 \
		--jobs $(STUDY_JOBS) --out build/study-check
	cp build/study-check/check.csv doc/study_check.csv

# more mismatch samples of the read and write benches than the specification's 40
SAMPLES ?= 300
mc: views
	signoff sim $(CONFIG) read write --samples $(SAMPLES)

# read, write, hold and leakage on the extracted cell at the temperature crossings of the
# skewed corners, run outside CI; writes doc/crossings.csv for the datasheet
CROSSINGS_JOBS ?= 3
crossings: views
	$(PYTHON) -m thoram.cli crossings --jobs $(CROSSINGS_JOBS)

# the switch bench on the extracted column at ss and sf at -40 C and ff and fs at 125 C, one run
# for each, run outside CI; writes doc/switch_crossings.csv
switch-crossings: views
	$(PYTHON) -m thoram.cli crossings --switch --jobs $(CROSSINGS_JOBS)

# the trimmed array's bench on the extracted 16x4 array at ss and sf at -40 C and ff and fs at
# 125 C, one run for each, run outside CI; writes doc/array_crossings.csv
array-crossings: views
	$(PYTHON) -m thoram.cli crossings --array --jobs $(CROSSINGS_JOBS)

# the least wordline pulse that writes the extracted cell at every corner and column supply
# level at 27 C, found by bisection on a 1 ps grid and run outside CI; writes the worst with
# its condition to doc/write_pulse.toml for the datasheet and the Verilog model
PULSE_JOBS ?= 3
write-pulse: views
	signoff extract $(CONFIG) thoram_bitcell
	$(PYTHON) -m thoram.cli pulse --jobs $(PULSE_JOBS)

# bitline and wordline capacitance and the retention voltage of the extracted cell and column
# at every corner, run outside CI; writes doc/electrical.csv for the datasheet
ELECTRICAL_JOBS ?= 3
electrical: views
	signoff extract $(CONFIG) thoram_bitcell thoram_column16
	$(PYTHON) -m thoram.cli electrical --jobs $(ELECTRICAL_JOBS)

# the datasheet is written from the last sign-off run; check-datasheet compares the
# committed one with a fresh one from that run
datasheet:
	$(PYTHON) -m thoram.cli datasheet

check-datasheet:
	$(PYTHON) -m thoram.cli datasheet --check

pending:
	@echo "Open items ($(PENDING)):"
	@if [ ! -f $(PENDING) ]; then echo "$(PENDING) is missing" >&2; exit 1; fi
	@cat $(PENDING)

# Each step is a separate make so that it sees the venv that setup has just made.
# Later steps still run after a failed check, and pending is printed before the
# status is returned. Sign-off is skipped when the views fail to build, because
# it would otherwise judge a GDS left over from an earlier build.
test:
	@failed=""; \
	if $(MAKE) --no-print-directory setup; then \
		for step in views check-views pytest range signoff check-datasheet; do \
			if [ $$step = signoff ] && [[ "$$failed" == *" views"* ]]; then \
				echo "signoff skipped, the views did not build" >&2; \
				failed="$$failed signoff"; \
			else \
				$(MAKE) --no-print-directory $$step || failed="$$failed $$step"; \
			fi; \
		done; \
	else \
		failed=" setup"; \
	fi; \
	$(MAKE) --no-print-directory pending || failed="$$failed pending"; \
	if [ -n "$$failed" ]; then echo "make test failed in:$$failed" >&2; exit 1; fi

cell: setup
	$(PYTHON) -m thoram.cli size --trials $(TRIALS) --hold leakage --start design/thoram_bitcell.toml \
		--pick design/thoram_bitcell.toml --report doc
	$(PYTHON) -m thoram.cli fit
	$(PYTHON) -m thoram.cli calibrate
	$(PYTHON) -m thoram.cli faults
	@$(MAKE) --no-print-directory views
	cp build/lef/thoram_bitcell.lef lef/thoram_bitcell.lef
	cp build/lef/thoram_colswitch.lef lef/thoram_colswitch.lef
	@$(MAKE) --no-print-directory crossings
	@$(MAKE) --no-print-directory write-pulse
	@$(MAKE) --no-print-directory electrical
	@$(MAKE) --no-print-directory bands
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory switch-check
	@$(MAKE) --no-print-directory datasheet

clean:
	rm -rf build $(VENV) thoram.egg-info
