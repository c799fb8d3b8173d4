PYTHON ?= python3
CORNER ?= typical

.PHONY: all tables test lock tank behavioural plots signoff clean

all: tables

tables:
	$(PYTHON) sizing/tables.py --all

test:
	$(PYTHON) -m pytest -q tests

lock:
	MLC_CORNER=$(CORNER) $(PYTHON) benches/loop64.py --plot doc/plots/lock64_$(CORNER).png

tank:
	MLC_CORNER=$(CORNER) $(PYTHON) benches/tank.py

behavioural:
	MLC_CORNER=$(CORNER) $(PYTHON) benches/behavioural/loop.py

plots:
	$(PYTHON) doc/plots/tuning.py

signoff:
	signoff run signoff/mainlane_clock.toml

clean:
	rm -rf build
