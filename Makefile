SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CORNER ?= typical
MODE ?= m64
PACKAGES := build/.packages

.PHONY: all packages tables test lock tank model logic crossings behavioural plots signoff clean

all: tables

# the pinned Python packages, installed once per requirements file
packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: $(PACKAGES)
	$(PYTHON) sizing/tables.py --all

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# whole-transistor lock run from the 90 degree step: make lock MODE=m50 CORNER=slow_hot
lock: $(PACKAGES)
	mkdir -p build
	MLC_CORNER=$(CORNER) $(PYTHON) benches/lock.py --mode $(MODE) --plot doc/plots/lock$(MODE:m%=%)_$(CORNER).png \
		| tee build/lock_$(MODE)_$(CORNER).txt

tank: $(PACKAGES)
	mkdir -p build
	MLC_CORNER=$(CORNER) $(PYTHON) benches/tank.py | tee build/tank_$(CORNER).txt

model: $(PACKAGES)
	mkdir -p build
	MLC_CORNER=$(CORNER) $(PYTHON) benches/model_rows.py | tee build/model_$(CORNER).txt

logic: $(PACKAGES)
	$(PYTHON) benches/logic.py

# block benches, tank bench and a free run at the crossing corners; outside CI
crossings: $(PACKAGES)
	$(PYTHON) benches/crossings.py | tee build/crossings.txt

behavioural: $(PACKAGES)
	MLC_CORNER=$(CORNER) $(PYTHON) benches/behavioural/loop.py

plots: build/tank_typical.txt
	$(PYTHON) doc/plots/tuning.py build/tank_typical.txt --out doc/plots/tuning_typical.png

build/tank_typical.txt:
	$(MAKE) tank CORNER=typical

# With -j 13 signoff starts ten benches at once (eight by default), so all six lock benches are in
# the first wave. The model bench runs at the lowest priority (its command in the configuration), so
# the lock runs, the longest chain, keep the cores they need.
signoff: $(PACKAGES)
	signoff run -j 13 signoff/mainlane_clock.toml

clean:
	rm -rf build
