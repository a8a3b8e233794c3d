CONFIG := signoff/cocgain.toml
CONFIGS := $(wildcard signoff/*.toml)
BENCH ?= function
CORNER ?= tt
PYTHON ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all signoff test unit sim deps layout benches extract wires dip model records sigma datasheet pictures clean

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest klayout

# The view checks read the macro's LEF, and the wire check its extraction
unit: extract
	$(PYTHON) -m pytest -q tests

# Every drawn cell as SCRIPT:CELL. Each one is drawn and written in a Magic process of its own,
# with CELL naming it to a script that draws several, because a second gds write in one process
# writes the device cells that the first one wrote without their rpm layer. A block's script
# writes its cell, the generated device cells and the GDS into build/layout. The macros come
# last, because layout/cocgain.tcl places the built blocks, and each one's GDS goes into
# build/gds and its LEF into build/lef.
DRAWN := cocgain_bias:cocgain_bias cocgain_opamp:cocgain_opamp cocgain_trimdac:cocgain_trimdac \
	cocgain_rnet_series16:cocgain_rnet_series16 \
	cocgain_rnet:cocgain_rnet cocgain_rnet:cocgain_rnet_x4 cocgain_rnet:cocgain_rnet_x9 \
	cocgain_comp:cocgain_comp_x4 cocgain_comp:cocgain_comp_x9 \
	cocgain:cocgain cocgain:cocgain_x4 cocgain:cocgain_x9
DRAWN_CELLS := $(foreach item,$(DRAWN),$(lastword $(subst :, ,$(item))))

# Magic exits 0 after an error in a script named on its command line, so the script is sourced
# under catch instead.
layout:
	mkdir -p build/layout build/gds build/lef
	for item in $(DRAWN); do \
		(cd build/layout && echo 'if {[catch {source ../../layout/'$${item%%:*}'.tcl} message]} {puts stderr $$message; exit 1}' | \
			CELL=$${item#*:} $(MAGIC)) || exit 1; \
	done

# Each macro's decks, written from the decks in benches/ for the macro that the configuration's
# macro variable names
benches:
	$(PYTHON) benches/variant.py

# The Verilog-A model, which the model bench loads
model: build/model/cocgain.osdi

build/model/cocgain.osdi: model/cocgain.va
	mkdir -p build/model
	openvaf $< -o $@

# Records too long for CI, from the model with the parameters fitted at tt
records: model benches
	signoff sim $(CONFIG) model --corner tt --out build/records/fit
	$(PYTHON) benches/model_records.py build/records/fit/spec/model/tt/parameters.json build/records

# The sigma ratio of the two networks over 300 fixed-seed samples, with its 95% interval. The
# locked row takes 40 samples; this record, too long for CI, shows how far those 40 can move.
SIGMA_SAMPLES := 300
sigma: layout benches
	signoff sim $(CONFIG) montecarlo --corner tt --samples $(SIGMA_SAMPLES) --at vdd=1.62
	mkdir -p build/records
	$(PYTHON) benches/sigma_ratio.py build/signoff/cocgain.sim.montecarlo/spec/montecarlo | tee build/records/sigma_ratio.txt

# The wire loads that the benches use, written into each macro's design/MACRO_wired.spice from its
# drawn top level: its extraction less each block's own, and the straps that its script records
extract: layout
	for macro in cocgain cocgain_x4 cocgain_x9; do \
		signoff extract signoff/$${macro}_top.toml $$macro || exit 1; \
	done
	for block in bias opamp trimdac rnet rnet_x4 rnet_x9 comp_x4 comp_x9; do \
		signoff extract signoff/cocgain_$$block.toml cocgain_$$block || exit 1; \
	done

wires: extract
	$(PYTHON) design/make_wires.py

# Recovery after supply dips at the four corners, a datasheet figure with no row
DIP_CORNERS := tt ss_cold ff_hot sf_cold
dip: layout benches
	for corner in $(DIP_CORNERS); do \
		signoff sim $(CONFIG) supply_dip --corner $$corner --out build/records/dip/$$corner || exit 1; \
	done

# The datasheet's plots in doc/, from the last sign-off run and the model records. Run
# make signoff and make records first.
datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plot_datasheet.py

# The layout pictures in doc/ are drawn from the GDS by doc/plot_layout.py
pictures: layout
	for cell in $(DRAWN_CELLS); do \
		$(PYTHON_EXE) doc/plot_layout.py $$cell || exit 1; \
	done

# The limits files are included by the configurations, not run on their own. The configurations
# run side by side, the three macros first because they take longest. The verdicts are printed
# afterwards with each run's wall and CPU time, x16's last.
MACRO_CONFIGS := $(CONFIG) signoff/cocgain_x4.toml signoff/cocgain_x9.toml
SIGNOFF_JOBS ?= 4
signoff: layout model benches
	tools/signoff_all.sh $(SIGNOFF_JOBS) $(MACRO_CONFIGS) $(filter-out %.limits.toml $(MACRO_CONFIGS),$(CONFIGS))

test: unit signoff

# one bench at one corner while designing: make sim BENCH=gain CORNER=ss_cold
sim: benches
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --schematic

clean:
	rm -rf build

# Crossed corners, run by hand and kept out of CI, for one macro at a time (MACRO=cocgain_x4). A
# missed row is recorded in its log, and only a run that gives no value fails the target.
MACRO ?= cocgain
CROSSED := crossed/$(MACRO)_crossed.toml
CROSSED_CORNERS := crossed/corners.toml
CROSSED_BENCHES := startup powerdown wakeup psrr gain loop bandwidth
JOBS ?= 4

.PHONY: crossed
crossed: layout benches
	rm -rf build/crossed/$(MACRO)
	mkdir -p build/crossed/$(MACRO)
	corners=$$(awk -F'"' '/^\[/ {corner = ($$0 == "[[corner]]")} corner && /^name = / {print $$2}' $(CROSSED_CORNERS)); \
	test -n "$$corners" || { echo "$(CROSSED_CORNERS) names no corner" >&2; exit 1; }; \
	for bench in $(CROSSED_BENCHES); do \
		for corner in $$corners; do echo $$bench $$corner; done; \
	done | xargs -n 2 -P $(JOBS) sh crossed/run.sh $(CROSSED) build/crossed/$(MACRO); \
	status=$$?; \
	grep '^row ' build/crossed/$(MACRO)/*.log | sed 's|^build/crossed/$(MACRO)/||' >build/crossed/$(MACRO)/rows.txt; \
	cat build/crossed/$(MACRO)/rows.txt; \
	exit $$status
