# amplitudeslicer: PAM4 receiver slice, IHP SG13G2

PYTHON ?= python3
CONFIG := signoff/pam4rx.toml
CORNER ?= typical

.PHONY: setup lane test build channel stimulus budget bench signoff clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

lane: setup build
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: setup build
	$(PYTHON) -m pytest -q tests

build: channel stimulus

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

clean:
	rm -rf build
