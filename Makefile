SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CORNER ?= typical

.PHONY: all tables test lock tank behavioural plots signoff clean

all: tables

tables:
	$(PYTHON) sizing/tables.py --all

test:
	$(PYTHON) -m pytest -q tests

lock:
	mkdir -p build
	MLC_CORNER=$(CORNER) $(PYTHON) benches/loop64.py --plot doc/plots/lock64_$(CORNER).png | tee build/lock64_$(CORNER).txt

tank:
	mkdir -p build
	MLC_CORNER=$(CORNER) $(PYTHON) benches/tank.py | tee build/tank_$(CORNER).txt

behavioural:
	MLC_CORNER=$(CORNER) $(PYTHON) benches/behavioural/loop.py

plots: build/tank_typical.txt
	$(PYTHON) doc/plots/tuning.py build/tank_typical.txt --out doc/plots/tuning_typical.png

build/tank_typical.txt:
	$(MAKE) tank CORNER=typical

signoff:
	signoff run signoff/mainlane_clock.toml

clean:
	rm -rf build
