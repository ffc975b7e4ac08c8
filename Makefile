# Tidmul make targets

SHELL := /bin/bash
PYTHON := build/venv/bin/python
CONFIG := signoff/tidmul.toml
CORNERS := tt ss_1v08_0c ff_1v32_70c
BLOCKS := cmult
CORNER ?= tt
BLOCK ?= cmult
SIM = signoff sim $(CONFIG)
RUNS = build/signoff/tidmul.sim.$(1)/spec/$(1)/$(CORNER)
CORE_GDS := build/core/cmult_core.gds

.PHONY: all venv logic flow tran ac wake selftest selftest-mismatch op-guess check test core core-gds core-png model datasheet corner-ok block-ok clean

all: venv logic

venv: build/venv/.done
build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# standard-cell netlist of the test logic, for the power and pdown benches
logic: build/logic/selftest_cells.sp build/logic/selftest_cosim.vvp
build/logic/selftest_cells.sp: rtl/selftest.sv flow/synth_logic.sh flow/synth_logic.tcl flow/synth_logic.py venv
	flow/synth_logic.sh

# the logic for d_cosim in the self-test bench
build/logic/selftest_cosim.vvp: rtl/selftest.sv rtl/selftest_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ rtl/selftest.sv rtl/selftest_cosim.sv

# test logic through the stock ORFS flow into build/flow, and its figures
flow: venv
	$(SIM) flow

corner-ok:
	@if [[ " $(CORNERS) " != *" $(CORNER) "* ]]; then \
	  echo "error: unknown CORNER '$(CORNER)'; use one of: $(CORNERS)" >&2; exit 2; fi

block-ok:
	@if [[ " $(BLOCKS) " != *" $(BLOCK) "* ]]; then \
	  echo "error: unknown BLOCK '$(BLOCK)'; use one of: $(BLOCKS)" >&2; exit 2; fi

tran: corner-ok venv $(CORE_GDS)
	$(SIM) filter --corner $(CORNER)

ac: corner-ok block-ok venv $(CORE_GDS)
	@# a missed row still leaves zin.txt, and the table step fails on its own without it
	-$(SIM) $(BLOCK)_ac --corner $(CORNER)
	$(PYTHON) -m meas.zfit_post $(call RUNS,$(BLOCK)_ac) --table

wake: corner-ok venv $(CORE_GDS)
	$(SIM) wake --corner $(CORNER)

selftest: corner-ok venv logic $(CORE_GDS)
	$(SIM) selftest --corner $(CORNER)

# The self-test on fixed-seed mismatch samples at tt (signoff/selftest_mismatch.toml), outside CI
# because each whole test-mode run costs 25 to 35 CPU-minutes. The record names the commit and
# keeps failed runs; the sign-off's own exit status does not stop it.
RECORD_LABEL = signoff run signoff/selftest_mismatch.toml of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- circuits benches meas rtl signoff/selftest_mismatch.toml || echo ' with changes')
selftest-mismatch: venv logic $(CORE_GDS)
	-signoff run signoff/selftest_mismatch.toml
	mkdir -p doc/records
	$(PYTHON) -m meas.selftest_record build/signoff/selftest_mismatch --label "$(RECORD_LABEL)" > build/selftest_mismatch.md
	mv build/selftest_mismatch.md doc/records/selftest_mismatch.md

# Newton's starting guess for the benches that start with EN high, from the filter bench at tt.
# The filter bench reads the present guess, so a changed circuit starts from the old one.
op-guess: venv $(CORE_GDS)
	$(SIM) filter --corner tt
	$(PYTHON) -m meas.op_guess build/signoff/tidmul.sim.filter/spec/filter/tt/run.log \
	  "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- circuits benches || echo ' with changes')" > build/op_guess.inc
	mv build/op_guess.inc benches/op_guess.inc

test: venv
	$(PYTHON) -m pytest -q tests

check: venv logic test core
	signoff run signoff/cmult.toml; cmult=$$?; \
	signoff run $(CONFIG); tidmul=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	test $$cmult -eq 0 && test $$tidmul -eq 0

# Verilog-A models; the model bench compiles its own copy in its run folder
MODELS := $(patsubst models/%.va,build/models/%.osdi,$(wildcard models/*.va))
build/models/%.osdi: models/%.va
	@mkdir -p build/models
	openvaf $< -o $@

model: corner-ok venv $(MODELS) $(CORE_GDS)
	$(SIM) model --corner $(CORNER)
	@# a failed meas keeps its old value without an error exit, so the log is searched too
	ngspice -b benches/model_filter.sp > build/models/model_filter.log 2>&1
	@! grep -iE 'error|failed' build/models/model_filter.log
	@grep -E '^[a-z_0-9]+ = ' build/models/model_filter.log

# datasheet from a finished sign-off folder; LABEL names its run (for example "CI run of 1af27e4")
# and EXTRA lists signoff sim folders that hold the cmult_area run
SIGNOFF_DIR ?= build/signoff/tidmul
LABEL ?=
EXTRA ?=
datasheet: venv build/models/tidmul.osdi
	$(PYTHON) -m meas.datasheet $(SIGNOFF_DIR) $(if $(LABEL),--label "$(LABEL)") $(foreach dir,$(EXTRA),--extra $(dir))

# drawn multiplier core: layout, the kit's DRC on one thread, our two kit rules, extraction
KIT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech

# the benches simulate the core extracted from this GDS
$(CORE_GDS): layout/cmult_core.tcl
	$(MAKE) core-gds

core-gds:
	mkdir -p build/core
	rm -f $(CORE_GDS)
	magic -dnull -noconsole -rcfile $(KIT_TECH)/magic/ihp-sg13g2.magicrc layout/cmult_core.tcl \
	  < /dev/null > build/core/magic.log 2>&1
	@# magic exits 0 after a script error, so the log and the written file are checked
	@! grep -E '^Error|rror parsing' build/core/magic.log
	test -s $(CORE_GDS)

core: venv core-gds
	rm -rf build/core/drc
	@# the deck exits 1 on violations; the report is read either way, and both must pass
	python3 $(KIT_TECH)/klayout/tech/drc/run_drc.py --path=$(CORE_GDS) --topcell=cmult_core \
	  --run_mode=flat --run_dir=build/core/drc --no_density > build/core/drc.log 2>&1; status=$$?; \
	$(PYTHON) -m meas.drc_report build/core/drc/cmult_core_cmult_core_full.lyrdb && test $$status -eq 0
	$(PYTHON) -m meas.kit_rules $(CORE_GDS) cmult_core
	signoff extract signoff/cmult.toml cmult_core

# picture of the core for the datasheet
core-png: core-gds
	klayout -zz -r layout/snapshot.py -rd gds=$(CORE_GDS) -rd png=doc/datasheet/layout.png

clean:
	rm -rf build
