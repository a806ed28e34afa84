# amplitudeslicer: PAM4 receiver slice, IHP SG13G2

PYTHON ?= python3
CONFIG := signoff/pam4rx.toml
CORNER ?= typical

.PHONY: setup lane test build channel budget bench signoff clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

lane: setup build
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: setup build
	$(PYTHON) -m pytest -q tests

build: channel logic

channel: bench/channel.sp

bench/channel.sp: scripts/channel.py
	$(PYTHON) scripts/channel.py

budget:
	$(PYTHON) scripts/budget.py

# one block bench at one corner, for example: make bench BENCH=preamp CORNER=slow
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup build
	signoff run $(CONFIG)

clean:
	rm -rf build

# logic bench on the real-number model in Verilator, and the reset test in Icarus
LOGIC_MODEL_PACKAGES := model/pam4rx_params_pkg.sv model/pam4rx_wave_pkg.sv model/pam4rx_measure_pkg.sv
LOGIC_MODEL := $(LOGIC_MODEL_PACKAGES) \
	$(filter-out $(LOGIC_MODEL_PACKAGES) model/train_top.sv,$(wildcard model/*.sv))
LOGIC_RTL := $(wildcard rtl/*.sv)

.PHONY: logic
logic: build/logic/sim/Vlogic_tb build/logic/sim/reset_tb.vvp

build/logic/sim/Vlogic_tb: $(LOGIC_MODEL) $(LOGIC_RTL) bench/logic_tb.sv
	mkdir -p build/logic/sim/obj
	verilator --binary --timing --assert --timescale 1ps/1fs --top-module logic_tb \
		--build-jobs 2 -Wno-fatal -Wno-lint -Wno-style --Mdir build/logic/sim/obj -o ../Vlogic_tb \
		$(LOGIC_MODEL) $(LOGIC_RTL) bench/logic_tb.sv

build/logic/sim/reset_tb.vvp: $(LOGIC_RTL) bench/reset_tb.sv
	mkdir -p build/logic/sim
	iverilog -g2012 -s reset_tb -o $@ $(LOGIC_RTL) bench/reset_tb.sv
