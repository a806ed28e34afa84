# amplitudeslicer: PAM4 receiver slice, IHP SG13G2

PYTHON ?= python3
CONFIG := signoff/pam4rx.toml
CORNER ?= typical

.PHONY: setup lane test build channel budget bench signoff model-cases clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

lane: setup build
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: setup build
	$(PYTHON) -m pytest -q tests

build: channel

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
