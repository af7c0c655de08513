# ---------------------------------------------------------------------------
# Makefile   Oliwid build, benches, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG  ?= signoff/oliwid.toml
BENCH   ?= function
CORNER  ?= tt
PYTHON  ?= python3

BENCHES := trim range ptat supply compliance startup idd loop function model core_point noise psrr range_switch disable tmode column

.PHONY: all setup netlists check-netlists layout layout-png test model-test model-sweep main sim mismatch signoff plots clean $(BENCHES)

all: check-netlists test

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
setup:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir pytest \
	  || $(PYTHON) -m pip install --quiet --no-cache-dir --break-system-packages pytest

# ---------------------------------------------------------------------------
# Generated netlists
# ---------------------------------------------------------------------------
netlists:
	$(PYTHON) scripts/gen_core_res.py
	$(PYTHON) scripts/gen_mirror_bank.py
	$(PYTHON) scripts/gen_mirror_low.py

check-netlists:
	@mkdir -p build/gen
	$(PYTHON) scripts/gen_core_res.py --out build/gen/oliwid_core_res.spice
	cmp build/gen/oliwid_core_res.spice cells/oliwid_core_res.spice
	$(PYTHON) scripts/gen_mirror_bank.py --out build/gen/oliwid_mirror_bank.spice
	cmp build/gen/oliwid_mirror_bank.spice cells/oliwid_mirror_bank.spice
	$(PYTHON) scripts/gen_mirror_low.py --out build/gen/oliwid_mirror_low.spice
	cmp build/gen/oliwid_mirror_low.spice cells/oliwid_mirror_low.spice

# ---------------------------------------------------------------------------
# Layout of the core, built from its script; the GDS is never committed
# ---------------------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# Each drawn block is built by its own script in layout/, which sources the
# shared helpers of layout/oliwid_lib.tcl and any parts named after it.
DRAWN := oliwid_core oliwid_trim oliwid_mirror oliwid_test oliwid_range

layout: $(DRAWN:%=build/gds/%.gds)

.SECONDEXPANSION:
build/gds/%.gds: layout/%.tcl layout/oliwid_lib.tcl $$(wildcard layout/$$*_*.tcl)
	@command -v magic >/dev/null || { echo "magic is missing"; exit 1; }
	@mkdir -p build/layout/$* build/gds
	rm -f $@
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@; see build/layout/$*/magic.log"; tail -n 20 build/layout/$*/magic.log; exit 1; }

build/gds/oliwid_core.gds: scripts/gen_core_res.py

# the klayout module is in the flow's Python, $(PYTHON_EXE)
layout-png: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) scripts/plot_layout.py build/gds/$$cell.gds --out doc/$${cell}_layout.png || exit 1; done

# ---------------------------------------------------------------------------
# Tests and the main job
# ---------------------------------------------------------------------------
test: setup model-test
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

model-test:
	@command -v iverilog >/dev/null || { echo "iverilog is missing"; exit 1; }
	@command -v vvp >/dev/null || { echo "vvp is missing"; exit 1; }
	@mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/tb_oliwid.vvp tests/model/tb_oliwid.sv model/oliwid.sv
	vvp -n build/model/tb_oliwid.vvp

# model curves over every code and -40 to 85 C, from the parameters of one model bench run
MODEL_PARAMS ?= build/signoff/oliwid.sim.model/spec/model/tt/model_params.json

model-sweep:
	@mkdir -p build/model
	$(PYTHON) benches/model.py sweep --params $(MODEL_PARAMS) --out build/model/sweep.csv

main: setup check-netlists layout
	signoff sim $(CONFIG) function --corner tt

# ---------------------------------------------------------------------------
# Benches, one corner at a time
# ---------------------------------------------------------------------------
sim: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# make ptat CORNER=ss_cold; core_point reads device parameters, so it runs the schematic
$(BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(if $(filter core_point,$@),--schematic)

# ---------------------------------------------------------------------------
# Mismatch at 300 samples, outside CI
# ---------------------------------------------------------------------------
# A missed row ends signoff sim with status 1 and is recorded, not stopped on;
# a run that ends without its row lines stops the summary. Rows that the
# sign-off judges on the nominal part only (ptat) are counted from the sample
# folders that each run keeps under --out.
MISMATCH_SAMPLES := 300
MISMATCH_JOBS    ?=
MISMATCH_BENCHES := trim range ptat
CORNERS          := tt ss_cold ff_hot

mismatch: setup layout
	@mkdir -p build/mismatch
	for bench in $(MISMATCH_BENCHES); do for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples $(MISMATCH_SAMPLES) $(if $(MISMATCH_JOBS),-j $(MISMATCH_JOBS)) --out build/mismatch/$$bench.$$corner \
	    > build/mismatch/$$bench.$$corner.log 2>&1; \
	  echo "$$bench $$corner: status $$?"; \
	done; done
	$(PYTHON) scripts/mismatch_summary.py build/mismatch --benches $(MISMATCH_BENCHES) --corners $(CORNERS) > build/mismatch/summary.md
	cat build/mismatch/summary.md

# The trim and ptat benches read both ranges in every run, so make mismatch
# covers their low-range rows. The range bench sweeps one range a run; this
# target runs it in the low range, where its rows judge the 200 nA currents.
mismatch-low: setup layout
	@mkdir -p build/mismatch-low
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) range --corner $$corner --samples $(MISMATCH_SAMPLES) $(if $(MISMATCH_JOBS),-j $(MISMATCH_JOBS)) --at low=1 --out build/mismatch-low/range.$$corner \
	    > build/mismatch-low/range.$$corner.log 2>&1; \
	  echo "range $$corner, low range: status $$?"; \
	done
	$(PYTHON) scripts/mismatch_summary.py build/mismatch-low --benches range --corners $(CORNERS) > build/mismatch-low/summary.md
	cat build/mismatch-low/summary.md

# ---------------------------------------------------------------------------
# Crossings, outside CI
# ---------------------------------------------------------------------------
CROSSINGS_CONFIG := crossings/oliwid_crossings.toml
CROSSINGS_JOBS   ?= 2

# Each crossing as corner:temperature. Slow and cold is the locked ss_cold corner.
CROSSINGS := ss_cold:-40 ff_low_1v62_hot:85 \
             ss_low_1v62_cold:-40 ss_low_1v62_hot:85 ss_low_1v98_cold:-40 ss_low_1v98_hot:85 \
             ff_high_1v62_cold:-40 ff_high_1v62_hot:85 ff_high_1v98_cold:-40 ff_high_1v98_hot:85
CROSSING_BENCHES := core_point range compliance test_ratio startup

# one corner of each process, resistor and supply set, for the trim at 25 C and the PTAT sweep
CROSSING_SETS := ss_cold ff_low_1v62_hot ss_low_1v62_cold ss_low_1v98_cold ff_high_1v62_cold ff_high_1v98_cold

.PHONY: crossings mismatch-low

# Every run goes on after a failure so that the log holds them all. The
# target fails at the end if any run failed or missed a binding row.
# core_point reads device parameters by schematic name, so it alone runs the
# schematic; the others simulate the extracted core.
crossings: setup check-netlists layout
	@mkdir -p build/crossings
	@rm -f build/crossings/crossings.log
	@status=0; \
	run() { \
	  out=$$1; shift; \
	  case "$$2" in core_point) netlist=--schematic ;; *) netlist= ;; esac; \
	  echo "signoff sim $$* $$netlist -j $(CROSSINGS_JOBS) --out build/crossings/$$out" | tee -a build/crossings/crossings.log; \
	  signoff sim "$$@" $$netlist -j $(CROSSINGS_JOBS) --out build/crossings/$$out >> build/crossings/crossings.log 2>&1 \
	    || { status=1; echo "run ended with an error or a missed row: $$*" | tee -a build/crossings/crossings.log; }; \
	}; \
	for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; temp=$${crossing##*:}; \
	  for bench in $(CROSSING_BENCHES); do \
	    run $$bench/$$corner $(CROSSINGS_CONFIG) $$bench --corner $$corner --at temp=$$temp; \
	  done; \
	done; \
	for corner in $(CROSSING_SETS); do \
	  run range_25c/$$corner $(CROSSINGS_CONFIG) range --corner $$corner --at temp=25; \
	  run trim/$$corner $(CROSSINGS_CONFIG) trim --corner $$corner --at temp=25; \
	  run ptat/$$corner $(CROSSINGS_CONFIG) ptat --corner $$corner; \
	done; \
	echo "rows missed or not measured, stretch rows included (rows locked at 25 C are also printed at other temperatures):"; \
	grep ', missed\|, not measured' build/crossings/crossings.log || true; \
	echo "runs whose operating point fell back to a transient one:"; \
	grep -l 'Transient op started' build/crossings/*/*/spec/*/*/*.log || true; \
	exit $$status

# ---------------------------------------------------------------------------
# PTAT line with res_high_po head coefficients, outside CI
# ---------------------------------------------------------------------------
HEADS_CONFIG   := sensitivity/oliwid_heads.toml
HEADS_VARIANTS := shipped kit body
HEADS_JOBS     ?= 1
HEADS_OUT      ?= build/heads
HEADS_FLAGS    ?=

.PHONY: ptat-heads

# The resistor models are written from the kit's file at every run and never
# kept. A missed ptat row is a result here and is tabulated, not stopped on;
# a run without its figures, or one that simulated the wrong models, fails
# the summary and with it the target.
ptat-heads: setup check-netlists layout
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@rm -rf $(HEADS_OUT)
	@mkdir -p $(HEADS_OUT)
	$(PYTHON) scripts/head_tc_model.py --out build/heads/models
	@for heads in $(HEADS_VARIANTS); do \
	  echo "signoff sim $(HEADS_CONFIG) head_tc --corner tt -D heads=$$heads $(HEADS_FLAGS) -j $(HEADS_JOBS)" | tee -a $(HEADS_OUT)/heads.log; \
	  signoff sim $(HEADS_CONFIG) head_tc --corner tt -D heads=$$heads $(HEADS_FLAGS) -j $(HEADS_JOBS) \
	    --out $(HEADS_OUT)/$$heads/head_tc >> $(HEADS_OUT)/heads.log 2>&1 \
	    || echo "head_tc ended with an error: $$heads" | tee -a $(HEADS_OUT)/heads.log; \
	  for corner in $(CORNERS); do \
	    echo "signoff sim $(HEADS_CONFIG) ptat --corner $$corner -D heads=$$heads $(HEADS_FLAGS) -j $(HEADS_JOBS)" | tee -a $(HEADS_OUT)/heads.log; \
	    signoff sim $(HEADS_CONFIG) ptat --corner $$corner -D heads=$$heads $(HEADS_FLAGS) -j $(HEADS_JOBS) \
	      --out $(HEADS_OUT)/$$heads/ptat.$$corner >> $(HEADS_OUT)/heads.log 2>&1 \
	      || echo "ptat ended with an error or a missed row: $$heads $$corner" | tee -a $(HEADS_OUT)/heads.log; \
	  done; \
	done
	$(PYTHON) scripts/ptat_heads.py $(HEADS_OUT) --variants $(HEADS_VARIANTS) --corners $(CORNERS) > $(HEADS_OUT)/summary.md
	cat $(HEADS_OUT)/summary.md

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------
signoff: setup check-netlists layout
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

# ---------------------------------------------------------------------------
# Datasheet plots, from a finished run of signoff/oliwid.toml
# ---------------------------------------------------------------------------
# The plots name the commit that made the run; give RUN_COMMIT when the run
# is older than the checkout.
RUN        ?= build/signoff/oliwid
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
PLOTS_OUT  ?= doc

plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib \
	  || $(PYTHON) -m pip install --quiet --break-system-packages matplotlib
	$(PYTHON) scripts/plot_datasheet.py --run $(RUN) --commit $(RUN_COMMIT) --out $(PLOTS_OUT)

clean:
	rm -rf build
