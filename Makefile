CORNER ?= tt
JOBS ?= $(shell nproc)
CODE ?= 3
TSEL ?= 0
CONFIG := signoff/satrel.toml
DATASHEET := signoff/datasheet/satrel_datasheet.toml
TESTER := signoff/datasheet/satrel_tester.toml
TESTER_CORNERS := tester_tt,tester_tt_wcs,tester_tt_bcs,tester_ss,tester_ss_wcs,tester_ss_bcs,tester_ff,tester_ff_wcs,tester_ff_bcs
ALL_CORNERS := tt,slow,fast,fast_wcs,slow_bcs
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := satrel_pair satrel_amp satrel_fbnet satrel_bias satrel_injsw satrel_cmfb
RHIGH_CELLS := satrel_amp satrel_fbnet satrel_bias satrel_cmfb
BENCHES := function ac range noise ambient headroom loop cmloop startup inject direct leak power model ppg
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

OSDI := build/model/satrel.osdi

DEFECTS := $(basename $(notdir $(wildcard tests/defects/*.patch)))

.PHONY: setup sim testmode test signoff unit mc tester defects layout lvs pex model osdi budget plots datasheet clean

# TOOLS
# The PDK and signoff are the machine's own. Tcl, ngspice, Magic, netgen and KLayout come from
# Debian where missing, and KLayout's Python module from PyPI.
setup:
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: the IHP SG13G2 PDK is not under PDK_ROOT ($$PDK_ROOT)"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: the signoff command is not installed; the project needs it"; exit 1; }
	@command -v openvaf >/dev/null || { echo "setup: OpenVAF is not installed; the model needs it"; exit 1; }
	@missing=""; \
	command -v tclsh >/dev/null || missing="$$missing tcl"; \
	echo 'package require tcltest' | tclsh >/dev/null 2>&1 || missing="$$missing tcl"; \
	command -v ngspice >/dev/null || missing="$$missing ngspice"; \
	command -v magic >/dev/null || missing="$$missing magic"; \
	command -v netgen >/dev/null || missing="$$missing netgen-lvs"; \
	command -v klayout >/dev/null || missing="$$missing klayout"; \
	if [ -n "$$missing" ]; then \
		echo "setup: installing$$missing"; \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || $(PYTHON_EXE) -m pip install -q klayout

# DESIGN
# Both simulate the drawn blocks as extracted, so the layout comes first.
sim: setup layout $(OSDI)
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

testmode: setup layout
	@out=$$(signoff sim $(CONFIG) testmode --corner $(CORNER) --at code=$(CODE) --at tsel=$(TSEL) 2>&1) || { echo "$$out"; exit 1; }; \
	step=$$(echo "$$out" | grep -o 'step_mv=[^,]*' | sed 's/step_mv=//'); \
	test -n "$$step" || { echo "$$out"; echo "testmode: the bench printed no step"; exit 1; }; \
	echo "differential step (mV): $$step"

# LAYOUT
# Each script draws its block afresh from the kit's generators and writes build/gds/CELL.gds.
layout: $(DRAWN:%=build/gds/%.gds)

# Magic writes rhigh without the nSD and EXTBlock layers that the kit's decks expect, so every
# cell with rhigh gets them added afterwards.
build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) $< </dev/null >build/gds/$*.magic.log 2>&1 || { tail -20 build/gds/$*.magic.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; tail -20 build/gds/$*.magic.log; exit 1; }
	@if echo " $(RHIGH_CELLS) " | grep -q " $* "; then $(PYTHON_EXE) layout/rhigh_layers.py $@; fi

$(RHIGH_CELLS:%=build/gds/%.gds): layout/rhigh_layers.py

lvs: setup layout
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only drc,lvs || exit 1; done

pex: setup layout
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

# MISMATCH
# The test-ratio rows over 300 fixed-seed samples at each corner, summarised into doc/mismatch.md.
mc: setup layout
	@mkdir -p build/mc
	echo "make mc (signoff sim inject direct --samples 300) on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip benches layout scripts 'signoff/*.toml' || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d)" >build/mc/label.txt
	signoff sim $(CONFIG) inject direct --corner tt,slow,fast --samples 300 -j $(JOBS) --out build/mc/run | tee build/mc/inject.log
	echo "$$(cat build/mc/label.txt); signoff printed '$$(grep -o 'Schematic of [^;]*' build/mc/inject.log)', so every other leaf ran extracted" >build/mc/label.txt
	tclsh scripts/mc.tcl build/mc/run/spec/values.csv doc/mismatch.md "$$(cat build/mc/label.txt)" \
		test_ratio test_ratio_inn test_ratio_source test_ratio_source_inn test_ratio_direct

# TESTER'S WINDOWS
# Every code and input at the nine corners of the tester's condition (27 C, 1.2 V), and 30
# mismatch samples at its typical corner, written into the datasheet. The step windows are
# widened by the worst ratio error of the mismatch record, so make mc must have run first.
tester: setup layout
	@test -s build/mc/run/spec/values.csv -a -s build/mc/label.txt || { echo "tester: no mismatch record in build/mc, run make mc first"; exit 1; }
	@mkdir -p build/tester
	signoff sim $(TESTER) testmode --corner $(TESTER_CORNERS) --samples 0 -j $(JOBS) --out build/tester/corners >build/tester/corners.log 2>&1 || { tail -5 build/tester/corners.log; exit 1; }
	signoff sim $(TESTER) testmode --corner tester_tt --samples 30 -j $(JOBS) --out build/tester/samples >build/tester/samples.log 2>&1 || { tail -5 build/tester/samples.log; exit 1; }
	tclsh scripts/tester.tcl build/tester/corners/spec/values.csv build/tester/samples/spec/values.csv \
		build/mc/run/spec/values.csv doc/datasheet.md \
		"make tester on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip benches layout scripts 'signoff/*.toml' 'signoff/datasheet/*.toml' || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d), the three drawn blocks extracted and the rest schematic, with the mismatch record of $$(cat build/mc/label.txt)"

# DEFECT TABLE
# Each defect patch is applied to a copy of the project, and the copy's schematic runs at the
# tester's typical corner. A patch to a drawn block's SPICE would not reach its layout, and the
# readings are DC steps, which the capacitance-only extraction leaves alone. The tester's
# procedure then judges every copy, so make tester must have run first.
defects: setup
	@test -s build/tester/corners/spec/values.csv -a -s build/tester/samples/spec/values.csv || { echo "defects: no tester windows in build/tester, run make tester first"; exit 1; }
	@rm -rf build/defects && mkdir -p build/defects
	@for name in healthy $(DEFECTS); do \
		copy=build/defects/$$name; mkdir -p $$copy; \
		git ls-files -z | xargs -0 cp --parents -t $$copy || exit 1; \
		if [ $$name != healthy ]; then patch -s -p1 -d $$copy <tests/defects/$$name.patch || exit 1; fi; \
		echo "defects: $$name"; \
		(cd $$copy && signoff sim $(TESTER) testmode --schematic --corner tester_tt --samples 0 -j $(JOBS) --out run >sim.log 2>&1) || { tail -5 $$copy/sim.log; exit 1; }; \
	done
	tclsh scripts/defects.tcl build/tester/corners/spec/values.csv build/tester/samples/spec/values.csv \
		build/mc/run/spec/values.csv build/defects doc/defects.md \
		"make defects on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip benches layout scripts tests/defects 'signoff/*.toml' 'signoff/datasheet/*.toml' || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d), each copy's schematic at tester_tt"

# CHECKS
# CI builds every view from source first, then runs every configuration whole. The channel's
# own configuration goes last, so its verdict is the last line.
test: setup layout $(OSDI) unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	@status=0; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# MODEL
# OpenVAF compiles the Verilog-A model, and the model bench fits it at CORNER from block
# simulations and compares its bandwidth with the transistors'.
osdi: $(OSDI)

$(OSDI): model/satrel.va
	@mkdir -p build/model
	openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

model: setup layout $(OSDI)
	signoff sim $(CONFIG) model --corner $(CORNER)

# ERROR BUDGET
# The noise expression against .noise, term by term, at three corners. Each corner has its own
# folder because signoff empties its output folder first.
budget: setup layout
	@for corner in tt slow fast; do \
		signoff sim $(DATASHEET) budget --corner $$corner --out build/budget/$$corner || exit 1; \
	done

# DATASHEET TABLES
# Every code at every corner, Zt over temperature and supply at tt, the model and PPG record,
# noise for every code, overload with and without the photodiode junction, 30 supply-ripple and
# 100 offset samples per code and the ambient limit, each into its own folder. signoff sim exits
# with 1 whenever a row held at one code is run at the others, so its status is not used:
# scripts/datasheet.tcl fails on any figure that a run did not print.
datasheet: setup layout $(OSDI)
	@mkdir -p build/datasheet
	-signoff sim $(DATASHEET) ac loop --corner $(ALL_CORNERS) --at code=0,1,2,3 -j $(JOBS) --out build/datasheet/codes >build/datasheet/codes.log 2>&1
	-signoff sim $(DATASHEET) ac --corner tt --at code=0,1,2,3 --at temp=-10,27,70 -j $(JOBS) --out build/datasheet/temperature >build/datasheet/temperature.log 2>&1
	-signoff sim $(DATASHEET) ac --corner tt --at code=0,1,2,3 --at vdd=1.08,1.2,1.32 -j $(JOBS) --out build/datasheet/supply >build/datasheet/supply.log 2>&1
	-signoff sim $(DATASHEET) model ppg power --corner $(ALL_CORNERS) -j $(JOBS) --out build/datasheet/model >build/datasheet/model.log 2>&1
	-signoff sim $(DATASHEET) noise --corner $(ALL_CORNERS) --at code=0,1,2,3 -j $(JOBS) --out build/datasheet/noise >build/datasheet/noise.log 2>&1
	-signoff sim $(DATASHEET) overload overload_junction --corner $(ALL_CORNERS) -j $(JOBS) --out build/datasheet/overload >build/datasheet/overload.log 2>&1
	-signoff sim $(DATASHEET) psrr --corner tt --at code=0,3 --samples 30 -j $(JOBS) --out build/datasheet/psrr >build/datasheet/psrr.log 2>&1
	-signoff sim $(DATASHEET) ambient_limit -j $(JOBS) --out build/datasheet/ambient_limit >build/datasheet/ambient_limit.log 2>&1
	-signoff sim $(DATASHEET) offset --samples 100 -j $(JOBS) --out build/datasheet/offset >build/datasheet/offset.log 2>&1
	tclsh scripts/datasheet.tcl build/datasheet doc/datasheet.md \
		"make datasheet on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip benches layout scripts model 'signoff/*.toml' || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d); signoff printed '$$(grep -o -m 1 'Schematic of [^;]*' build/datasheet/codes.log)', so every other leaf ran extracted"

# DATASHEET PLOTS
# The curves come from the ac, noise and ambient benches through signoff sim, Zt against
# temperature and supply from the ac bench at tt, and the pictures
# from the GDS that make layout draws. Both are written into doc/ and committed.
plots: setup layout
	@command -v gnuplot >/dev/null || { \
		echo "plots: installing gnuplot-nox"; \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; \
	}
	tclsh scripts/plots.tcl
	@for cell in $(DRAWN); do \
		$(PYTHON_EXE) layout/picture.py build/gds/$$cell.gds doc/$$cell.png || exit 1; \
		echo "doc/$$cell.png: $$(stat -c %s doc/$$cell.png) bytes"; \
	done

clean:
	rm -rf build spec
