SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CORNER ?= typical
MODE ?= m64
PACKAGES := build/.packages

.PHONY: all packages tables test lock locks held-lock rest rests tank curves model logic crossings behavioural plots signoff clean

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
	$(if $(MLC_WORKERS),MLC_WORKERS=$(MLC_WORKERS)) MLC_CORNER=$(CORNER) $(PYTHON) benches/lock.py --mode $(MODE) --run whole \
		--plot doc/plots/lock$(MODE:m%=%)_$(CORNER).png | tee build/lock_$(MODE)_$(CORNER).txt

# every mode and corner, whole transistors: make -j 6 locks (one ngspice a run, so -j is the core count)
LOCK_RUNS := $(foreach mode,m64 m50,$(foreach corner,typical slow_hot fast_cold,lock-$(mode)-$(corner)))
locks: $(LOCK_RUNS)

lock-%: $(PACKAGES)
	$(MAKE) --no-print-directory lock MODE=$(word 1,$(subst -, ,$*)) CORNER=$(word 2,$(subst -, ,$*)) MLC_WORKERS=1

# rest run on transistors from the lock presets, no step, outside CI: make rest MODE=m50 CORNER=slow_hot
# VCTRL=0.9 moves the reference so that the loop rests at that vctrl, at one end of the force-tap window
rest: $(PACKAGES)
	mkdir -p build
	$(if $(MLC_WORKERS),MLC_WORKERS=$(MLC_WORKERS)) MLC_CORNER=$(CORNER) $(PYTHON) benches/lock.py --mode $(MODE) --run rest \
		$(if $(VCTRL),--vctrl $(VCTRL)) | tee build/rest_$(MODE)_$(CORNER)$(if $(VCTRL),_v$(VCTRL)).txt

# the whole loop on the band and pump trim of a cold start at 25 C, held at 125 C (tt), outside CI:
# make held-lock MODE=m50 [VDD=1.14]; it fails where the loop does not lock there
held-lock: $(PACKAGES)
	mkdir -p build
	$(if $(MLC_WORKERS),MLC_WORKERS=$(MLC_WORKERS)) MLC_CORNER=typical MLC_TEMP=125 $(if $(VDD),MLC_VDD=$(VDD)) \
		$(PYTHON) benches/lock.py --mode $(MODE) --run whole --search-temp 25 \
		| tee build/held_lock_$(MODE)$(if $(VDD),_v$(VDD)).txt

# every mode and corner: make -j 6 rests
REST_RUNS := $(foreach mode,m64 m50,$(foreach corner,typical slow_hot fast_cold,rest-$(mode)-$(corner)))
rests: $(REST_RUNS)

rest-%: $(PACKAGES)
	$(MAKE) --no-print-directory rest MODE=$(word 1,$(subst -, ,$*)) CORNER=$(word 2,$(subst -, ,$*)) MLC_WORKERS=1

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

# every bank code and every pair at five vctrl levels, for the tuning curves and as a check of the
# sign-off bench's choice of pairs
curves: $(PACKAGES)
	mkdir -p build
	MLC_CORNER=$(CORNER) $(PYTHON) benches/tank.py --curves | tee build/curves_$(CORNER).txt

plots: build/curves_typical.txt
	$(PYTHON) doc/plots/tuning.py build/curves_typical.txt --out doc/plots/tuning_typical.png

build/curves_typical.txt:
	$(MAKE) curves CORNER=typical

# As many benches at once as cores, each with one ngspice run at a time, so the runs at once stay at
# the core count through the long single transients too (two ngspice a bench at half as many benches
# left half the cores idle while the lock transients ran).
CORES := $(shell nproc)
signoff: $(PACKAGES)
	MLC_WORKERS=1 signoff run -j $(CORES) signoff/mainlane_clock.toml

clean:
	rm -rf build
