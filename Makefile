CONFIG := signoff/cocgain.toml
CONFIGS := $(wildcard signoff/*.toml)
BENCH ?= function
CORNER ?= tt
PYTHON ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all signoff test unit sim deps layout clean

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

unit:
	$(PYTHON) -m pytest -q tests

# Each script writes its cell, the generated device cells and the GDS into build/layout
layout:
	mkdir -p build/layout
	for script in $(wildcard layout/*.tcl); do \
		(cd build/layout && $(MAGIC) ../../$$script </dev/null) || exit 1; \
	done

# The limits files are included by the configurations, not run on their own
signoff: layout
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run $$config || exit 1; \
	done

test: unit signoff

# one bench at one corner while designing: make sim BENCH=gain CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --schematic

clean:
	rm -rf build
