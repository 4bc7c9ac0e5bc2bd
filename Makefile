# funnel-rail build

# The kit's install folder comes from the environment, and a target that needs it stops without it
KIT = $(if $(PDK_ROOT),$(PDK_ROOT),$(error PDK_ROOT is not set; point it at the folder that holds sky130A))
LIBERTY_TT = $(KIT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

LOGIC_DIR := build/logic
LOGIC_RTL := rtl/fr_levels.sv rtl/fr_sequencer.sv rtl/fr_burst.sv rtl/fr_control.sv
IVERILOG_FLAGS := -g2012 -Wall

.PHONY: cosim synth flow logic-test logic-gate-test cosim-smoke logic-power

# Control logic
cosim: $(LOGIC_DIR)/fr_control.vvp

synth: $(LOGIC_DIR)/fr_control_syn.v

# Placement and routing in the kit's stock flow, under build/flow
flow: synth
	bash flow/run.sh

logic-test: $(LOGIC_DIR)/fr_control_tb.vvp
	vvp -n $<

# The same testbench on the synthesised netlists of its three parameter sets
logic-gate-test:
	bash tests/logic/gate_level.sh

# Logic power on the routed netlist from the model's activity at the budget points
logic-power: flow
	python3 benches/logic_model_power.py

cosim-smoke: $(LOGIC_DIR)/fr_control.vvp
	ngspice -b tests/logic/cosim_smoke.sp > $(LOGIC_DIR)/cosim_smoke.log
	sed -n '/^period/,/failed$$/p' $(LOGIC_DIR)/cosim_smoke.log | grep -v '^w_'
	grep -q '^13 passed 0 failed' $(LOGIC_DIR)/cosim_smoke.log

$(LOGIC_DIR):
	mkdir -p $@

$(LOGIC_DIR)/fr_control.vvp: $(LOGIC_RTL) | $(LOGIC_DIR)
	iverilog $(IVERILOG_FLAGS) -s fr_control -o $@ $(LOGIC_RTL)

$(LOGIC_DIR)/fr_control_tb.vvp: $(LOGIC_RTL) tests/logic/fr_control_tb.sv | $(LOGIC_DIR)
	iverilog $(IVERILOG_FLAGS) -s fr_control_tb -o $@ $(LOGIC_RTL) tests/logic/fr_control_tb.sv

# The Yosys script reads the Liberty from the run folder
$(LOGIC_DIR)/fr_control_syn.v: $(LOGIC_RTL) scripts/synth.ys | $(LOGIC_DIR)
	ln -sf $(LIBERTY_TT) $(LOGIC_DIR)/
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/synth.log -s scripts/synth.ys
	cat $(LOGIC_DIR)/fr_control_cells.txt

# Converter runs
SIGNOFF_CONFIG := signoff/funnel_rail.toml
STAGE_CONFIG := signoff/fr_power_stage.toml
CORNER ?= tt_27C_1v80
JOBS ?= 2
CORNERS := tt_27C_1v80,ss_n40C_1v62,ff_85C_1v98

.PHONY: all layout typical check unit-test signoff ron driver open-loop step-sweep throttle-sweep comparator
.PHONY: datasheet-plots
.PHONY: ratio-change light-after-rated crossings load-sweep weak-light

all: cosim synth flow layout

# Power stage layout from the kit's generators
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(KIT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/fr_power_stage.tcl > build/layout/magic.log 2>&1
	tail -n 1 build/layout/magic.log

# Typical closed-loop start-up and regulation
typical: all
	signoff sim $(SIGNOFF_CONFIG) startup --corner $(CORNER)

# Everything that CI runs
check: all unit-test signoff

unit-test: logic-test logic-gate-test cosim-smoke model-test
	python3 -m pytest -q tests

signoff: all
	signoff run $(SIGNOFF_CONFIG)
	signoff run $(STAGE_CONFIG)
	@echo "Pending rows (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# Load step at eight times over a clock period and a burst
step-sweep: all
	python3 benches/step_sweep.py --corner $(CORNER) --jobs $(JOBS)

# Efficiency at 0.55 V and 100 uA with the 1/2 throttle held at codes 8, 10, 12, 16 and 32
throttle-sweep: all
	python3 benches/throttle_sweep.py --corner $(CORNER) --jobs $(JOBS)

# Design-review runs outside sign-off
REVIEW_CONFIG := benches/review.toml

# Ratio change from 1/2 to 1/3 at 0.55 V through EN low, at 1.98 V where the table changes
ratio-change: all
	signoff sim $(REVIEW_CONFIG) ratio_change --corner ff_85C_1v98 --out build/review/ratio_change

# 5 uA after rated load on 1/3 at 0.55 V and on 2/3 at 1.0 V
light-after-rated: all
	signoff sim $(REVIEW_CONFIG) light_after_rated --corner ff_85C_1v98 --at vref=0.55 --out build/review/light_third
	signoff sim $(REVIEW_CONFIG) light_after_rated --corner $(CORNER) --at vref=1.0 --out build/review/light_two_thirds

# Stage, comparator, drivers and start-up of the whole circuit at the crossings of process,
# supply and temperature
CROSSINGS := ss_n40C_1v98,ff_85C_1v62,ss_n40C_1v62_low_rc,ff_85C_1v98_high_rc

crossings: all
	signoff sim $(REVIEW_CONFIG) stage_load --corner $(CROSSINGS) --at vref=0.35,0.55,1.0 -j $(JOBS) \
		--out build/review/crossings_stage
	signoff sim $(REVIEW_CONFIG) comparator_range --corner $(CROSSINGS),$(CORNERS) -j $(JOBS) \
		--out build/review/crossings_comparator
	signoff sim $(REVIEW_CONFIG) driver --corner $(CROSSINGS),$(CORNERS) -j $(JOBS) \
		--out build/review/crossings_driver
	signoff sim $(REVIEW_CONFIG) startup --corner $(CROSSINGS) -j $(JOBS) --out build/review/crossings

# Real-number model
MODEL_DIR := build/model
MODEL_RTL := $(LOGIC_RTL) model/fr_analog.sv model/funnel_rail.sv

.PHONY: model-test model-sweep model-packets

$(MODEL_DIR):
	mkdir -p $@

# Known answers of the model in Icarus
model-test: | $(MODEL_DIR)
	iverilog -g2012 -s fr_model_test -o $(MODEL_DIR)/fr_model_test.vvp $(MODEL_RTL) tests/model/fr_model_test.sv
	cd $(MODEL_DIR) && vvp -n fr_model_test.vvp +fr_params=$(CURDIR)/tests/model/known.txt +fr_vout_start=0.5

# Packets at 5 uA per phase and code on the model's default tables, one point per ratio
MODEL_PACKET_POINTS := 0:1.8:0.35 2:1.8:0.55 1:1.98:0.55 3:1.8:1.0

model-packets: | $(MODEL_DIR)
	iverilog -g2012 -s fr_model_tb -s fr_packet_probe -o $(MODEL_DIR)/fr_packet_probe.vvp $(MODEL_RTL) \
		model/fr_model_tb.sv tests/model/fr_packet_probe.sv
	cd $(MODEL_DIR) && for point in $(MODEL_PACKET_POINTS); do \
		set -- $$(echo $$point | tr : ' '); \
		echo "model-packets: ratio code $$1 at $$2 V, VREF $$3 V, 5 uA"; \
		vvp -n fr_packet_probe.vvp +ratio=$$1 +vin=$$2 +vref=$$3 +iload=5e-6 +start=5e-6 +stop=45e-6 \
			+fr_vout_start=$$3 | grep -E '^(packet|bursts|fire_rate|vout_mean_v)' || exit 1; \
	done

# Efficiency against load and the output range of each ratio, on tt parameters from the block runs
model-sweep: all | $(MODEL_DIR)
	signoff sim benches/review.toml model_parameters --corner tt_27C_1v80 --out $(MODEL_DIR)/parameters
	python3 benches/model_sweep.py --params $(MODEL_DIR)/parameters/spec/model_parameters/tt_27C_1v80/fr_params.txt

# Runs outside sign-off, each in its own folder under build/bench_runs
RUNS := build/bench_runs
SHOW = for log in $(1)/spec/*/*/run.log; do echo "$$log"; grep '^|' "$$log" || true; done

# Switch on-resistance against node voltage, and the off-state leakage, at three corners
ron:
	signoff sim $(REVIEW_CONFIG) stage_ron --schematic --corner $(CORNERS) -j $(JOBS) --out $(RUNS)/ron
	@$(call SHOW,$(RUNS)/ron)

# Driver delays, dead time, edges and energy on the switch gates at three corners
driver:
	signoff sim $(REVIEW_CONFIG) driver --corner $(CORNERS) -j $(JOBS) --out $(RUNS)/driver
	@$(call SHOW,$(RUNS)/driver)

# Stage at full rate on every ratio, then the charge of one cycle at codes 63 and 1
open-loop:
	signoff sim $(REVIEW_CONFIG) stage_open_loop --schematic --corner $(CORNERS) --at ratio=0,1,2,3 -j $(JOBS) \
		--out $(RUNS)/open_loop
	signoff sim $(REVIEW_CONFIG) stage_open_loop --schematic --corner $(CORNERS) --at ratio=0,1,2,3 \
		--at single=1 --at code=63,1 -j $(JOBS) --out $(RUNS)/open_loop_single

# Comparator at three common-mode levels and three corners, then eight mismatch samples trimmed
# at 27 C and 1.8 V and held at each corner, then the ends of the input range
COMPARATOR_CELL := cells/fr_comparator.spice benches/comparator_fixture.spice

$(RUNS)/comparator/spec/values.csv: benches/comparator.sp $(COMPARATOR_CELL)
	signoff sim $(REVIEW_CONFIG) comparator --corner $(CORNERS) -j $(JOBS) --out $(RUNS)/comparator

$(RUNS)/comparator_trim/spec/values.csv: benches/comparator_trim.sp $(COMPARATOR_CELL)
	signoff sim $(REVIEW_CONFIG) comparator_trim --corner $(CORNERS) --samples 8 -j $(JOBS) \
		--out $(RUNS)/comparator_trim

comparator: $(RUNS)/comparator/spec/values.csv $(RUNS)/comparator_trim/spec/values.csv
	@$(call SHOW,$(RUNS)/comparator)
	python3 benches/comparator_samples.py $(RUNS)/comparator_trim
	signoff sim $(REVIEW_CONFIG) comparator_range --corner $(CORNERS) -j $(JOBS) --out $(RUNS)/comparator_range

# Datasheet runs at tt and their plots in doc/, with matplotlib in a virtual environment
VENV := build/venv
CONVERTER := cells/fr_comparator.spice cells/fr_driver.spice cells/fr_power_stage.spice cells/funnel_rail.spice \
	benches/harness.spice $(LOGIC_DIR)/fr_control.vvp

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib

$(RUNS)/startup/spec/values.csv: benches/startup.sp $(CONVERTER)
	signoff sim $(SIGNOFF_CONFIG) startup --corner tt_27C_1v80 --out $(RUNS)/startup

$(RUNS)/line_load_step/spec/values.csv: benches/line_load_step.sp $(CONVERTER)
	signoff sim $(SIGNOFF_CONFIG) line_load_step --corner tt_27C_1v80 --out $(RUNS)/line_load_step

$(MODEL_DIR)/efficiency_load.csv: $(MODEL_RTL) benches/model_blocks.py benches/model_sweep.py
	$(MAKE) model-sweep

datasheet-plots: $(VENV)/bin/python $(RUNS)/startup/spec/values.csv $(RUNS)/line_load_step/spec/values.csv \
		$(RUNS)/comparator_trim/spec/values.csv $(MODEL_DIR)/efficiency_load.csv
	$(VENV)/bin/python scripts/datasheet_plots.py

# Output mean from 1 uA to rated load on every ratio, on the model at three corners and on
# transistors at tt and ff
LOAD_SWEEP := $(RUNS)/load_sweep

load-sweep: all | $(MODEL_DIR)
	for corner in tt_27C_1v80 ss_n40C_1v62 ff_85C_1v98; do \
		signoff sim $(REVIEW_CONFIG) model_parameters --corner $$corner --out $(MODEL_DIR)/parameters_$$corner || exit 1; \
	done
	iverilog -g2012 -s fr_model_tb -s fr_packet_probe -o $(MODEL_DIR)/fr_packet_probe.vvp $(MODEL_RTL) \
		model/fr_model_tb.sv tests/model/fr_packet_probe.sv
	python3 benches/load_sweep.py --model $(MODEL_DIR)/fr_packet_probe.vvp --parameters $(MODEL_DIR) \
		--transistors $(LOAD_SWEEP) --jobs $(JOBS)

# Regulation at ss_n40C_1v62, 1.0 V and 5 uA on eight trimmed dies
weak-light:
	signoff sim $(SIGNOFF_CONFIG) regulation --corner ss_n40C_1v62 --at vref=1.0 --samples 8 -j $(JOBS) \
		--out $(RUNS)/weak_light
	@grep -H '^trim_code\|^mean_light_mv\|^packet_light_pc\|^mean_rated_mv' $(RUNS)/weak_light/spec/regulation/*/command.log
