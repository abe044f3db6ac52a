SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

PYTHON_SYSTEM := $(shell command -v python3.11 || command -v python3)
VENV := .venv
BUILD := build/ltsa
EXTRACTED := build/extracted/ltsa.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all sizing netlist layout extract check-layout fit confirm floor datasheet crossings fresh-seeds candidate range compare size signoff test clean clsa signoff-clsa check-layout-clsa fit-clsa compare-clsa clock-low confirm-fresh size-clsa attempt-clsa confirm-clsa kickback-clsa

all: signoff

sizing: $(BUILD)/sizing.tcl $(BUILD)/clock.spice
netlist: $(BUILD)/ltsa.spice
layout: $(BUILD)/ltsa.gds
extract: $(EXTRACTED)

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# the build steps need only the standard library, so they run without the virtual environment
$(BUILD)/sizing.tcl: sizing/ltsa.toml citsam/sizing.py
	mkdir -p $(BUILD)
	$(PYTHON_SYSTEM) -m citsam sizing $< --tcl $@

# the read bench includes the CLK-low time from here
$(BUILD)/clock.spice: sizing/ltsa.toml citsam/sizing.py
	mkdir -p $(BUILD)
	$(PYTHON_SYSTEM) -m citsam sizing $< --clock $@

# xschem takes the port order from ltsa.sym beside the schematic; it can stop with no netlist
# where HOME has no .xschem folder
$(BUILD)/ltsa.spice: xschem/ltsa.sch xschem/ltsa.sym
	mkdir -p $(BUILD) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(BUILD) --tcl 'set undo_type memory; set top_is_subckt 1' xschem/ltsa.sch
	grep -qx '\.subckt ltsa bl blb outp outn clk en vdd vss' $@ || { echo '$@: no .subckt ltsa in the port order of xschem/ltsa.sym' >&2; exit 1; }

# Magic returns 0 after a Tcl error, so the outputs are removed first and looked for afterwards
$(BUILD)/ltsa.gds $(BUILD)/ltsa.lef &: mag/ltsa.tcl $(BUILD)/sizing.tcl
	rm -f $(BUILD)/ltsa.gds $(BUILD)/ltsa.lef $(BUILD)/ltsa.mag
	LTSA_SIZING=$(BUILD)/sizing.tcl LTSA_OUT=$(BUILD) \
		magic -dnull -noconsole -rcfile $(MAGICRC) mag/ltsa.tcl </dev/null >$(BUILD)/magic.log 2>&1 \
		|| { tail -20 $(BUILD)/magic.log; exit 1; }
	@if grep -q "^Error" $(BUILD)/magic.log || [ ! -s $(BUILD)/ltsa.gds ] || [ ! -s $(BUILD)/ltsa.lef ]; then \
		tail -20 $(BUILD)/magic.log; echo "layout: Magic did not write the GDS and LEF"; exit 1; fi

$(EXTRACTED): $(BUILD)/ltsa.gds $(BUILD)/ltsa.spice signoff/ltsa.toml
	signoff extract signoff/ltsa.toml ltsa

# the current-latch variant, built the same way
CLSA := build/clsa
CLSA_EXTRACTED := build/extracted/clsa.spice
clsa: $(CLSA)/clsa.gds $(CLSA)/clsa.spice $(CLSA)/clock.spice

$(CLSA)/sizing.tcl: sizing/clsa.toml citsam/sizing.py citsam/topology.py
	mkdir -p $(CLSA)
	$(PYTHON_SYSTEM) -m citsam sizing $< --tcl $@

$(CLSA)/clock.spice: sizing/clsa.toml citsam/sizing.py citsam/topology.py
	mkdir -p $(CLSA)
	$(PYTHON_SYSTEM) -m citsam sizing $< --clock $@

$(CLSA)/clsa.spice: xschem/clsa.sch xschem/clsa.sym
	mkdir -p $(CLSA) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(CLSA) --tcl 'set undo_type memory; set top_is_subckt 1' xschem/clsa.sch
	grep -qx '\.subckt clsa bl blb outp outn clk en vdd vss' $@ || { echo '$@: no .subckt clsa in the port order of xschem/clsa.sym' >&2; exit 1; }

$(CLSA)/clsa.gds $(CLSA)/clsa.lef &: mag/clsa.tcl $(CLSA)/sizing.tcl
	rm -f $(CLSA)/clsa.gds $(CLSA)/clsa.lef $(CLSA)/clsa.mag
	CLSA_SIZING=$(CLSA)/sizing.tcl CLSA_OUT=$(CLSA) \
		magic -dnull -noconsole -rcfile $(MAGICRC) mag/clsa.tcl </dev/null >$(CLSA)/magic.log 2>&1 \
		|| { tail -20 $(CLSA)/magic.log; exit 1; }
	@if grep -q "^Error" $(CLSA)/magic.log || [ ! -s $(CLSA)/clsa.gds ] || [ ! -s $(CLSA)/clsa.lef ]; then \
		tail -20 $(CLSA)/magic.log; echo "layout: Magic did not write the GDS and LEF of clsa"; exit 1; fi

$(CLSA_EXTRACTED): $(CLSA)/clsa.gds $(CLSA)/clsa.spice signoff/clsa.toml
	signoff extract signoff/clsa.toml clsa

signoff-clsa: $(CLSA)/clsa.gds $(CLSA)/clsa.spice $(CLSA)/clock.spice
	signoff run signoff/clsa.toml

check-layout: $(VENV)/installed $(BUILD)/ltsa.gds $(EXTRACTED)
	$(VENV)/bin/python -m citsam check-layout $(BUILD)/ltsa.gds
	$(VENV)/bin/python -m citsam check-symmetry $(EXTRACTED)

check-layout-clsa: $(VENV)/installed $(CLSA)/clsa.gds $(CLSA_EXTRACTED)
	$(VENV)/bin/python -m citsam check-layout --cell clsa $(CLSA)/clsa.gds
	$(VENV)/bin/python -m citsam check-symmetry --cell clsa $(CLSA_EXTRACTED)

fit: $(VENV)/installed $(BUILD)/ltsa.spice $(EXTRACTED)
	$(VENV)/bin/python -m citsam fit --corners all --samples 200 --checks --report doc/fit.rst

# the offset row of the last run of signoff/clsa.toml is compared with the single-copy samples
fit-clsa: $(VENV)/installed $(CLSA)/clsa.spice $(CLSA_EXTRACTED)
	$(VENV)/bin/python -m citsam fit --cell clsa --corners all --samples 200 --checks --report doc/fit_clsa.rst

# the offset row of the last signoff run is printed beside the confirming figure
confirm: $(VENV)/installed $(EXTRACTED)
	$(VENV)/bin/python -m citsam confirm --offset-run build/signoff/ltsa --report doc/confirm.rst

# the variant's confirming run, in decks of 10 copies, where 25 copies of its RC netlist take twice the core
# time a copy
confirm-clsa: $(VENV)/installed $(CLSA_EXTRACTED)
	$(VENV)/bin/python -m citsam confirm --cell clsa --copies 10 --out build/confirm_clsa \
		--offset-run build/signoff/clsa --report doc/confirm_clsa.rst

# the swing of tail and the input pair's gate for the hand calculation of the variant's kickback
kickback-clsa: $(VENV)/installed $(CLSA_EXTRACTED)
	$(VENV)/bin/python -m citsam kickback --cell clsa --corner ff_hot

# the same run on the seed that first showed the probability at ff_cold over its bound
confirm-fresh: $(VENV)/installed $(EXTRACTED)
	$(VENV)/bin/python -m citsam confirm --seed 6029 --out build/confirm_fresh --offset-run build/signoff/ltsa \
		--report doc/confirm_fresh.rst

# from the run folder of the last signoff run, which must be a run of the files as they are
datasheet: $(VENV)/installed
	$(VENV)/bin/python -m citsam datasheet build/signoff/ltsa --out doc/datasheet.rst

# the read decks of the last signoff run, which must be a run of the files as they are, with the
# CLK-low time bisected at every corner
clock-low: $(VENV)/installed
	$(VENV)/bin/python -m citsam clock-low --report doc/clock_low.rst

# outside CI: the read and offset benches at the crossings, on the extracted block and on copies
# of it with the wiring scaled
crossings: $(VENV)/installed $(EXTRACTED)
	$(VENV)/bin/python -m citsam crossings --report doc/crossings.rst

# outside CI: every fit of doc/fit.rst again on seeds that no report used, beside the report's own
fresh-seeds: $(VENV)/installed $(EXTRACTED)
	$(VENV)/bin/python -m citsam reseed --report doc/fresh_seeds.rst

# the study's deck must repeat the read row of the last signoff run, as make test runs it
floor: $(VENV)/installed $(EXTRACTED)
	$(VENV)/bin/python -m citsam floor --report doc/attempts/energy_floor.rst

# Another sizing file is drawn, extracted and simulated in a copy of the sources, so that the
# block's own build stays as it is. The copy's rows run without its faults.
CHECKS = drc,lvs,spec
CELL = ltsa
CANDIDATE_DIR = build/candidates/$(basename $(notdir $(CANDIDATE)))
CANDIDATE_TARGETS_ltsa = layout netlist sizing extract
CANDIDATE_TARGETS_clsa = clsa $(CLSA_EXTRACTED)
candidate:
	test -n "$(CANDIDATE)" || { echo 'candidate: name a sizing file with CANDIDATE=FILE' >&2; exit 1; }
	test -n "$(CANDIDATE_TARGETS_$(CELL))" || { echo 'candidate: CELL must be ltsa or clsa' >&2; exit 1; }
	rm -rf $(CANDIDATE_DIR)
	mkdir -p $(CANDIDATE_DIR)
	cp -r Makefile pyproject.toml citsam mag xschem sizing signoff benches lef doc $(CANDIDATE_DIR)/
	cp $(CANDIDATE) $(CANDIDATE_DIR)/sizing/$(CELL).toml
	cd $(CANDIDATE_DIR) && $(PYTHON_SYSTEM) xschem/$(CELL)_sch.py sizing/$(CELL).toml xschem/$(CELL).sch
	$(MAKE) -C $(CANDIDATE_DIR) --no-print-directory $(CANDIDATE_TARGETS_$(CELL))
	cd $(CANDIDATE_DIR) && ln -s $(CURDIR)/.venv .venv && signoff run signoff/$(CELL).toml --only $(CHECKS)

# the corners of the search's range and the sizings on which the generator was found wanting
RANGE_CASES = $(wildcard tests/cases/sizing_range_*.toml) tests/cases/sizing_blb_clk_short.toml \
	tests/cases/sizing_m1_spacing.toml tests/cases/sizing_pelgrom_only.toml
range: $(VENV)/installed
	@failed=0; for case in $(RANGE_CASES); do \
		stem=$$(basename $$case .toml); dir=build/candidates/$$stem; \
		if $(MAKE) --no-print-directory candidate CANDIDATE=$$case CHECKS=drc,lvs >build/$$stem.log 2>&1 \
			&& $(VENV)/bin/python -m citsam check-layout $$dir/build/ltsa/ltsa.gds >>build/$$stem.log 2>&1 \
			&& $(VENV)/bin/python -m citsam check-symmetry $$dir/build/extracted/ltsa.spice >>build/$$stem.log 2>&1; \
		then echo "range: $$stem passes"; \
		else echo "range: $$stem FAILS: $$(grep -h -E 'FAIL' build/$$stem.log | head -1)"; failed=1; fi; \
	done; exit $$failed

# The block's own offset row must have run, as make test runs it. The Pelgrom-only sizing misses
# decision_time, so only its offset bench runs. signoff sim exits non-zero when a row misses, and the
# values table must then still hold the offset row.
PELGROM := build/candidates/sizing_pelgrom_only
compare: $(VENV)/installed $(EXTRACTED)
	$(MAKE) --no-print-directory candidate CANDIDATE=tests/cases/sizing_pelgrom_only.toml CHECKS=drc,lvs
	cd $(PELGROM) && { signoff sim signoff/ltsa.toml offset --out build/offset \
		|| grep -q '^offset,' build/offset/spec/values.csv; }
	$(VENV)/bin/python -m citsam compare sizing/ltsa.toml $(EXTRACTED) \
		tests/cases/sizing_pelgrom_only.toml $(PELGROM)/build/extracted/ltsa.spice \
		--names 'the block,the Pelgrom-only sizing' --corners tt,ss_hot,ff_hot --samples 400 \
		--offset-runs build/signoff/ltsa/spec/offset $(PELGROM)/build/offset/spec/offset \
		--report doc/compare.rst

# the variant's one sizing, whose input pair the area rule sized, with the offset row of the last run
# of signoff/clsa.toml, on seeds apart from those of doc/fit_clsa.rst
compare-clsa: $(VENV)/installed $(CLSA_EXTRACTED)
	$(VENV)/bin/python -m citsam compare --cell clsa sizing/clsa.toml $(CLSA_EXTRACTED) \
		--names 'the hand-sized variant' --corners all --samples 200 --seed 2 \
		--offset-runs build/signoff/clsa/spec/offset --report doc/compare_clsa.rst

# The study is kept in build/search/study.db, so a second run with the same count only reads it.
# A chosen trial is written over sizing/ltsa.toml, and the schematic must then be typed again.
# The study holds decision_time and the offset 5 % and one in twenty inside their rows, and tries the
# block of trial 2 of ltsa-rc first, and then three of its sizings with a larger input pair.
STUDY = ltsa-margin
TRIALS = 100
CONFIRM = 5
STARTS = sizing/starts_stretch/block_2.toml sizing/starts_margin/input_wide.toml \
	sizing/starts_margin/input_eight.toml sizing/starts_margin/input_long.toml
SIZE_REPORT = doc/search_margin.rst
size: $(VENV)/installed
	$(VENV)/bin/python -m citsam size --study $(STUDY) --trials $(TRIALS) --workers 2 --cores 4 --margins \
		$(foreach start,$(STARTS),--start $(start)) --confirm $(CONFIRM) --report $(SIZE_REPORT) $(SIZE_OPTIONS)

# An attempt at a floor of the variant: the cell clsa drawn by mag/attempts/clsa_NAME.tcl at the sizes of
# sizing/clsa.toml, against the hand-written schematic mag/attempts/clsa_NAME.spice, in a folder of its
# own. It is judged for DRC and LVS, extracted with resistance and run on the read bench at every corner.
ATTEMPT_DIR = build/attempts/clsa_$(ATTEMPT)
ATTEMPT_JOBS = 2
attempt-clsa: $(CLSA)/sizing.tcl $(CLSA)/clock.spice
	test -f mag/attempts/clsa_$(ATTEMPT).tcl && test -f mag/attempts/clsa_$(ATTEMPT).spice \
		|| { echo 'attempt-clsa: ATTEMPT=NAME must name mag/attempts/clsa_NAME.tcl and .spice' >&2; exit 1; }
	rm -rf $(ATTEMPT_DIR)
	mkdir -p $(ATTEMPT_DIR)/signoff $(ATTEMPT_DIR)/build/clsa
	cp signoff/clsa.limits.toml $(ATTEMPT_DIR)/signoff/clsa.limits.toml
	cp mag/attempts/signoff.toml $(ATTEMPT_DIR)/signoff/clsa.toml
	cp $(CLSA)/clock.spice $(ATTEMPT_DIR)/build/clsa/clock.spice
	cp mag/attempts/clsa_$(ATTEMPT).spice $(ATTEMPT_DIR)/build/clsa/clsa.spice
	ln -s $(CURDIR)/benches $(ATTEMPT_DIR)/benches
	CLSA_SIZING=$(CURDIR)/$(CLSA)/sizing.tcl CLSA_OUT=$(ATTEMPT_DIR)/build/clsa \
		magic -dnull -noconsole -rcfile $(MAGICRC) mag/attempts/clsa_$(ATTEMPT).tcl </dev/null \
		>$(ATTEMPT_DIR)/magic.log 2>&1 || { tail -20 $(ATTEMPT_DIR)/magic.log; exit 1; }
	@if grep -q "^Error" $(ATTEMPT_DIR)/magic.log || [ ! -s $(ATTEMPT_DIR)/build/clsa/clsa.gds ]; then \
		tail -20 $(ATTEMPT_DIR)/magic.log; echo "attempt-clsa: Magic did not write the GDS"; exit 1; fi
	cd $(ATTEMPT_DIR) && signoff run signoff/clsa.toml --only drc,lvs
	cd $(ATTEMPT_DIR) && signoff extract signoff/clsa.toml clsa
	cd $(ATTEMPT_DIR) && signoff sim signoff/clsa.toml read -j $(ATTEMPT_JOBS) --out build/read

# The variant's study tries the hand-sized block first and then two sizings with a larger latch pair. Its
# trials run four at once on two cores each, since each Monte Carlo corner of a trial is five decks.
CLSA_STUDY = clsa-least-area
CLSA_STARTS = sizing/clsa.toml sizing/starts_clsa/latch_long.toml sizing/starts_clsa/latch_wide.toml
size-clsa: $(VENV)/installed
	$(VENV)/bin/python -m citsam size --cell clsa --study $(CLSA_STUDY) --trials $(TRIALS) --workers 4 --cores 2 \
		$(foreach start,$(CLSA_STARTS),--start $(start)) --report doc/search_clsa.rst $(SIZE_OPTIONS)

signoff: $(BUILD)/ltsa.gds $(BUILD)/ltsa.spice $(BUILD)/clock.spice
	signoff run signoff/ltsa.toml

# the tests marked signoff_run read the run folder, so they run after signoff
test: $(VENV)/installed $(BUILD)/ltsa.gds $(BUILD)/ltsa.spice $(BUILD)/clock.spice \
		$(CLSA)/clsa.gds $(CLSA)/clsa.spice $(CLSA)/clock.spice
	$(VENV)/bin/python -m pytest -q -m "not signoff_run"
	$(MAKE) --no-print-directory check-layout
	$(MAKE) --no-print-directory check-layout-clsa
	signoff run signoff/ltsa.toml
	signoff run signoff/clsa.toml
	$(VENV)/bin/python -m pytest -q -m signoff_run
	$(VENV)/bin/python -m citsam confirm --offset-run build/signoff/ltsa --report build/confirm.rst
	$(VENV)/bin/python -m citsam datasheet build/signoff/ltsa --confirm build/confirm.rst --out build/datasheet.rst
	$(VENV)/bin/python -m citsam floor

clean:
	rm -rf build
