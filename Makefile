# gwaro-slicer: build, test and demo. `make test` is the project's test command (.ci/run calls it).
IVERILOG ?= iverilog
BUILD   := build
# The Python packages that the project imports (requirements.txt) live in a venv of its own, made on
# first use; it goes first on PATH, so that the `python3` of signoff's post scripts and command
# benches is this one too.
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# cores for the make targets outside CI (mismatch-corners, crossings, drift)
JOBS ?= 4

.PHONY: all test pytest rtl-test logic-test signoff demo sizing clean check-generated regenerate layout layout-png \
        mismatch-corners crossings drift cal-shift relaxed flow datasheet model-params model-plots

all: $(VENV)/ok $(BUILD)/cal_fsm_cosim.vvp check-generated layout

# The drawn core (comparator, replica_bias, trim_dac): GDS in build/layout, never committed. Devices
# come from Magic's sky130 generators (layout/kit.py); the script places and wires them.
layout: $(VENV)/ok
	$(PYTHON) layout/core.py
	$(PYTHON) layout/floorplan.py

# The drawn cells as small PNGs for the docs, in the kit's layer colours.
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=$(BUILD)/layout/trim_dac.gds -rd png=doc/layout_trim_dac.png
	klayout -zz -r layout/png.py -rd gds=$(BUILD)/layout/comparator.gds -rd png=doc/layout_comparator.png
	klayout -zz -r layout/png.py -rd gds=$(BUILD)/layout/replica_bias.gds -rd png=doc/layout_replica_bias.png
	klayout -zz -r layout/png.py -rd gds=$(BUILD)/layout/core.gds -rd png=doc/layout_core.png

$(VENV)/ok: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# The calibration logic compiled for ngspice's d_cosim (Icarus, ivlng): the cal, pattern and idle
# benches name this file in their sim_args.
$(BUILD)/cal_fsm_cosim.vvp: rtl/cal_fsm.sv rtl/cal_fsm_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ rtl/cal_fsm_cosim.sv rtl/cal_fsm.sv

# Generated files are committed; this fails if one is out of date with its generator.
check-generated: $(VENV)/ok
	$(PYTHON) benches/manchester.py | cmp -s - benches/pattern_src.inc || \
	  { echo "benches/pattern_src.inc is not what benches/manchester.py makes: run make regenerate"; exit 1; }
	$(PYTHON) analog/gen_trim_dac.py | cmp -s - analog/trim_dac.sp || \
	  { echo "analog/trim_dac.sp is not what analog/gen_trim_dac.py makes: run make regenerate"; exit 1; }

regenerate: $(VENV)/ok
	$(PYTHON) benches/manchester.py > benches/pattern_src.inc
	$(PYTHON) analog/gen_trim_dac.py > analog/trim_dac.sp

# The plain Icarus test of the logic: reset with every output known, one search to a known code.
rtl-test:
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/tb_cal_fsm.vvp rtl/tb_cal_fsm.sv rtl/cal_fsm.sv
	vvp -n $(BUILD)/tb_cal_fsm.vvp

# The cocotb bench of the logic against the model, alone (the logic bench adds the Icarus test).
# MODEL_PARAMS names the parameter file; without it, model/params/tt.json.
logic-test: $(VENV)/ok
	$(PYTHON) benches/logic.py --cocotb-only --dir $(BUILD)/logic

pytest: $(VENV)/ok
	$(PYTHON) -m pytest -q tests

# Sign-off: every configuration in signoff/. Only a last line SIGNOFF PASS is signed off; OPEN
# means that everything that failed stands in signoff/pending.
signoff: all
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: all pytest rtl-test signoff

# The main job: calibrate and slice the Manchester pattern at tt; print the chips; plot OUT.
demo: all
	signoff sim signoff/slicer.toml pattern --corner tt
	$(PYTHON) benches/plot_pattern.py build/signoff/slicer.sim.pattern/spec/pattern/tt $(BUILD)/demo/pattern.png

# Calibration and pattern with the ten mismatch samples at the slow and fast corners and two fast
# crossings (design review R16), outside CI; doc/mismatch-corners.md is made from the runs. The
# pattern runs carry the OOK packet after the THR step (pattern_ook, design review R24). A case
# that fails still leaves its runs for the table, which lists every failing sample.
MISMATCH := $(BUILD)/mismatch
mismatch-corners: all
	-signoff sim signoff/slicer.toml cal pattern --corner ss_1v62_0c --samples 10 -j $(JOBS) --out $(MISMATCH)/ss_1v62_0c
	-signoff sim signoff/slicer.toml cal pattern --corner ff_1v98_70c --samples 10 -j $(JOBS) --out $(MISMATCH)/ff_1v98_70c
	-signoff sim signoff/slicer.toml cal pattern --corner ff_1v98_70c --at vdd=1.62 --samples 10 -j $(JOBS) --out $(MISMATCH)/ff_1v62_70c
	-signoff sim signoff/slicer.toml cal pattern --corner ff_1v98_70c --at temp=0 --samples 10 -j $(JOBS) --out $(MISMATCH)/ff_1v98_0c
	$(PYTHON) benches/mismatch_corners.py doc/mismatch-corners.md \
	  ss_1v62_0c $(MISMATCH)/ss_1v62_0c "--corner ss_1v62_0c" \
	  ff_1v98_70c $(MISMATCH)/ff_1v98_70c "--corner ff_1v98_70c" \
	  "ff 1.62 V 70 C" $(MISMATCH)/ff_1v62_70c "--corner ff_1v98_70c --at vdd=1.62" \
	  "ff 1.98 V 0 C" $(MISMATCH)/ff_1v98_0c "--corner ff_1v98_70c --at temp=0"

# Each block's shortest bench once at the five crossings of benches/crossings/corners.toml (the drawn
# core extracted), outside CI; cmp_switch with its row's ten samples. Then the envelope case (design review
# R10) with the ten samples at tt. doc/crossings.md is made from the runs; a failing case still
# leaves its runs, and the table lists it.
CROSSINGS := $(BUILD)/crossings
CROSS_CORNERS := ss_1v62_70c ff_1v62_70c ff_1v98_0c tt_rc_high tt_rc_low
CROSS_SLICER := startup ota_loop cm_loop ac noise replica_loop trim cal pattern
CROSS_CORE := cmp_switch cmp_cm_loop
crossings: $(VENV)/ok $(BUILD)/cal_fsm_cosim.vvp
	rm -rf $(CROSSINGS)
	-for b in $(CROSS_SLICER); do for c in $(CROSS_CORNERS); do echo "slicer $$b $$c 0"; done; done > $(BUILD)/crossings.jobs
	-for b in $(CROSS_CORE); do for c in $(CROSS_CORNERS); do echo "core $$b $$c $$([ $$b = cmp_switch ] && echo 10 || echo 0)"; done; done >> $(BUILD)/crossings.jobs
	-xargs -P $(JOBS) -L 1 sh -c 'signoff sim benches/crossings/$$0.toml $$1 --corner $$2 --samples $$3 -j 1 --out $(CROSSINGS)/runs/$$1/$$2 > /dev/null 2>&1' < $(BUILD)/crossings.jobs
	-signoff sim signoff/slicer.toml cal cal_envelope --corner tt --samples 10 -j $(JOBS) --out $(CROSSINGS)/envelope
	$(PYTHON) benches/crossings.py doc/crossings.md $(CROSSINGS)/runs $(CROSSINGS)/envelope

# The calibrated state held 1 s with gmin 1e-15 (design review R7, R22) at tt and ff_1v98_70c, and
# with the ten samples at tt, outside CI; doc/drift.md is made from the runs.
DRIFT := $(BUILD)/drift
drift: $(VENV)/ok $(BUILD)/cal_fsm_cosim.vvp
	-signoff sim signoff/slicer.toml drift --corner tt,ff_1v98_70c --samples 0 -j $(JOBS) --out $(DRIFT)/nominal
	-signoff sim signoff/slicer.toml drift --corner tt --samples 10 -j $(JOBS) --out $(DRIFT)/samples
	$(PYTHON) benches/drift_table.py doc/drift.md $(DRIFT)/nominal $(DRIFT)/samples

# The residual after calibration when VDD moves across its range and at 0 and 70 C with the code
# held (design review R17), with the ten samples at tt, outside CI; doc/cal_shift.md is made from the runs.
CAL_SHIFT := $(BUILD)/cal_shift
cal-shift: $(VENV)/ok $(BUILD)/cal_fsm_cosim.vvp
	-signoff sim signoff/slicer.toml cal_shift --corner tt --samples 10 -j $(JOBS) --out $(CAL_SHIFT)
	$(PYTHON) benches/cal_shift_table.py doc/cal_shift.md $(CAL_SHIFT)

# The calibrated state against the state that RUN relaxes to (the OTA's common-mode range), thirty
# samples at ss_1v62_0c and tt, outside CI; doc/relaxed.md is made from the runs and lists every
# failing sample.
RELAXED := $(BUILD)/relaxed
RELAXED_SAMPLES := 30
relaxed: all
	rm -rf $(RELAXED)
	-signoff sim signoff/slicer.toml relaxed --corner ss_1v62_0c --samples $(RELAXED_SAMPLES) -j $(JOBS) --out $(RELAXED)/ss_1v62_0c > /dev/null
	-signoff sim signoff/slicer.toml relaxed --corner tt --samples $(RELAXED_SAMPLES) -j $(JOBS) --out $(RELAXED)/tt > /dev/null
	$(PYTHON) benches/relaxed_table.py doc/relaxed.md $(RELAXED_SAMPLES) ss_1v62_0c $(RELAXED)/ss_1v62_0c tt $(RELAXED)/tt

# The stock OpenROAD flow on the logic into build/flow, for looking at the result (CI runs it in the
# flow bench).
flow:
	flow/run.sh $(BUILD)/flow

# The datasheet from the last sign-off run (make signoff or .ci/run: build/signoff/slicer), the runs of
# make cal-shift and the model; it runs the bandwidth at 150 and 600 kOhm and draws the curves itself.
DATASHEET := $(BUILD)/datasheet
datasheet: $(VENV)/ok
	rm -rf $(DATASHEET)/rdet
	-signoff sim signoff/slicer.toml ac --corner tt,ss_1v62_0c,ff_1v98_70c --at rdet=150k,600k -j $(JOBS) --out $(DATASHEET)/rdet > /dev/null
	$(PYTHON) -m model.plots build/signoff/slicer/spec/model/tt/model_params.json doc
	$(PYTHON) benches/plot_pattern.py build/signoff/slicer/spec/pattern/tt doc/pattern_tt.png
	$(PYTHON) model/datasheet.py doc/datasheet.md build/signoff/slicer $(DATASHEET)/rdet $(CAL_SHIFT)

# The model's parameters at tt, as the model bench fits them (benches/model.py): the logic's cocotb
# bench reads model/params/tt.json, a generated file whose generated_by and run fields name its maker.
# The bench renames its file into place only when it has every figure, so a failed run copies nothing.
model-params: all
	rm -rf $(BUILD)/model
	signoff sim signoff/slicer.toml model --corner tt --samples 0 --out $(BUILD)/model
	mkdir -p model/params
	cp $(BUILD)/model/spec/model/tt/model_params.json model/params/tt.json

# The model's datasheet curves from the committed tt parameters (PLOTS: the folder for the PNGs).
PLOTS ?= $(BUILD)/plots
model-plots: $(VENV)/ok
	$(PYTHON) -m model.plots model/params/tt.json $(PLOTS)

# Regenerates the committed gm/ID and delay tables (a few minutes).
sizing: $(VENV)/ok
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

clean:
	rm -rf $(BUILD)
