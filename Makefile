# amplitudeslicer: PAM4 receiver slice, IHP SG13G2

PYTHON ?= python3
CONFIG := signoff/pam4rx.toml
CORNER ?= typical

.PHONY: setup lane test build channel stimulus budget bench signoff model-cases clean slicer-gds slicer-netlist layout-plot flow

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

lane: setup build
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: setup build
	$(PYTHON) -m pytest -q tests

build: channel stimulus model-sim logic slicer-netlist

# slicer layout, drawn by its KLayout script from the kit's PCells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_SCRIPTS := $(wildcard layout/*.py)

slicer-gds: build/gds/slicer.gds

build/gds/slicer.gds: $(LAYOUT_SCRIPTS)
	mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/slicer.py -rd out=$@

# Magic's extraction of the slicer, with its fingers joined into multi-finger transistors for the
# receiver's benches
slicer-netlist: build/extracted/slicer_merged.spice

build/extracted/slicer_merged.spice: build/gds/slicer.gds scripts/merge_fingers.py $(wildcard ip/*.sp)
	signoff extract signoff/slicer.toml slicer
	$(PYTHON) scripts/merge_fingers.py build/extracted/slicer.spice $@

# picture of the drawn slicer for the datasheet
layout-plot: build/gds/slicer.gds
	$(KLAYOUT) -r scripts/plot_layout.py -rd gds=$< -rd png=doc/plots/slicer_layout.png

# the logic through the kit's stock OpenROAD flow, timed at the slow and fast corners (build/flow)
flow:
	$(PYTHON) flow/run.py

channel: bench/channel.sp

bench/channel.sp: scripts/channel.py
	$(PYTHON) scripts/channel.py

stimulus: bench/backend_stimulus.sp

bench/backend_stimulus.sp: scripts/backend.py scripts/pam4.py
	$(PYTHON) scripts/backend.py --stimulus

budget:
	$(PYTHON) scripts/budget.py

# one block bench at one corner, for example: make bench BENCH=preamp CORNER=slow
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup build
	signoff run $(CONFIG)

# The model's test cases: the parameter files that scripts/blocks.py writes at typical, each
# run through signoff so that it sees the corner's header and cells as a signoff bench does.
# One command bench for each common mode sits in a configuration of its own under build/,
# which takes the corners from the locked limits. The files are committed, so run this again
# after a block changes.
CASE_VCMS := 0.2 0.6 1.0
CASE_CONFIG := build/model-cases/blocks.toml
CELLS := "rx_pad", "rx_term", "ctle", "preamp", "thr_dac", "sa_latch", "sr_latch", "clk_buf", \
         "therm2gray", "dff", "divider", "bias"
case_bench = params_vcm$(subst .,p,$(1))

define CASE_TOML
include = "signoff/pam4rx.limits.toml"

[library]
cells = [$(CELLS)]
schematic = "ip/{cell}.sp"
$(foreach vcm,$(CASE_VCMS),
[[bench]]
name = "$(call case_bench,$(vcm))"
command = "python3 scripts/blocks.py --vcm $(vcm) --out tests/cases/params_$${SIGNOFF_CORNER}_vcm$(subst .,p,$(vcm)).txt --run 'make model-cases, signoff sim $(CASE_CONFIG) $(call case_bench,$(vcm)) --corner typical'"
cell = [$(CELLS)]
)
endef

model-cases: setup build
	$(shell mkdir -p $(dir $(CASE_CONFIG)))$(file >$(CASE_CONFIG),$(CASE_TOML))
	$(foreach vcm,$(CASE_VCMS),signoff sim $(CASE_CONFIG) $(call case_bench,$(vcm)) --corner typical &&) true

clean:
	rm -rf build

# real-number model, its check bench and the training harness around the logic
MODEL_PACKAGES := model/pam4rx_params_pkg.sv model/pam4rx_wave_pkg.sv model/pam4rx_measure_pkg.sv
MODEL_BLOCKS := $(filter-out $(MODEL_PACKAGES) model/train_top.sv,$(wildcard model/*.sv))
VERILATOR := verilator --binary --timing --assert --timescale 1ps/1fs --build-jobs 4 -Wno-fatal
SEED ?= 1
TITLE ?= model margin against sampling phase

.PHONY: model-sim model-check margin-scan

model-sim: build/model/Vtrain_top

model-check: build/model/Vmodel_check

build/model/Vtrain_top: $(MODEL_PACKAGES) $(MODEL_BLOCKS) model/train_top.sv $(wildcard rtl/*.sv)
	mkdir -p build/model/train_top
	$(VERILATOR) --top-module train_top --Mdir build/model/train_top -o ../Vtrain_top $^

build/model/Vmodel_check: $(MODEL_PACKAGES) $(MODEL_BLOCKS) tests/model/model_check.sv
	mkdir -p build/model/model_check
	$(VERILATOR) --top-module model_check --Mdir build/model/model_check -o ../Vmodel_check $^

# margin against sampling phase at the trained codes, for doc/plots/margin_scan.png; PARAMS
# must name a whole parameter file, its six latch offsets included
margin-scan: build/model/Vtrain_top
	@test -n "$(PARAMS)" || { echo "margin-scan: give PARAMS=FILE"; exit 1; }
	build/model/Vtrain_top +params=$(PARAMS) +seed=$(SEED) +scan=build/model/margin_scan.csv
	$(PYTHON) scripts/plot_margin_scan.py build/model/margin_scan.csv doc/plots/margin_scan.png --title "$(TITLE)"

# logic bench: the logic trains on the real-number model in Verilator; reset test in Icarus
LOGIC_RTL := $(wildcard rtl/*.sv)

.PHONY: logic
logic: build/logic/sim/Vlogic_tb build/logic/sim/reset_tb.vvp

build/logic/sim/Vlogic_tb: $(MODEL_PACKAGES) $(MODEL_BLOCKS) $(LOGIC_RTL) bench/logic_tb.sv
	mkdir -p build/logic/sim/obj
	$(VERILATOR) -Wno-lint -Wno-style --top-module logic_tb --Mdir build/logic/sim/obj -o ../Vlogic_tb $^

build/logic/sim/reset_tb.vvp: $(LOGIC_RTL) bench/reset_tb.sv
	mkdir -p build/logic/sim
	iverilog -g2012 -s reset_tb -o $@ $^
