CORNER ?= tt
CODE ?= 3
CONFIG := signoff/satrel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := satrel_pair satrel_fbnet satrel_injsw
BENCHES := function ac range noise ambient headroom loop cmloop startup inject leak power
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: setup sim testmode test signoff unit mc layout lvs pex model clean

# TOOLS
# The PDK and signoff are the machine's own. Tcl, ngspice, Magic, netgen and KLayout come from
# Debian where missing, and KLayout's Python module from PyPI.
setup:
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: the IHP SG13G2 PDK is not under PDK_ROOT ($$PDK_ROOT)"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: the signoff command is not installed; the project needs it"; exit 1; }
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
sim: setup
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

testmode: setup
	@signoff sim $(CONFIG) testmode --corner $(CORNER) --at code=$(CODE) | grep -o 'step_mv=[^,]*' | sed 's/step_mv=/differential step (mV): /'

# LAYOUT
# Each script draws its block afresh from the kit's generators and writes build/gds/CELL.gds.
layout: $(DRAWN:%=build/gds/%.gds)

# Magic writes rhigh without the nSD and EXTBlock layers that the kit's decks expect, so the
# network's GDS gets them added afterwards.
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) $< </dev/null >build/gds/$*.magic.log 2>&1 || { tail -20 build/gds/$*.magic.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; tail -20 build/gds/$*.magic.log; exit 1; }
	@if [ $* = satrel_fbnet ]; then $(PYTHON_EXE) layout/rhigh_layers.py $@; fi

build/gds/satrel_fbnet.gds: layout/rhigh_layers.py

lvs: setup layout
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only drc,lvs || exit 1; done

pex: setup layout
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

# MISMATCH
# The test-ratio row over 300 fixed-seed samples at each corner, summarised into doc/mismatch.md.
mc: setup layout
	@mkdir -p build/mc
	signoff sim $(CONFIG) inject --corner tt,slow,fast --samples 300 | tee build/mc/inject.log
	cp build/signoff/satrel.sim.inject/spec/values.csv build/mc/values.csv
	tclsh scripts/mc.tcl build/mc/values.csv doc/mismatch.md \
		"make mc (signoff sim inject --samples 300) on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip benches layout scripts 'signoff/*.toml' || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d); signoff printed '$$(grep -o 'Schematic of [^;]*' build/mc/inject.log)', so every other leaf ran extracted"

# CHECKS
# CI builds every view from source first, then runs every configuration whole. The channel's
# own configuration goes last, so its verdict is the last line.
test: setup layout unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	@status=0; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# NOT BUILT YET
model:
	@echo "make $@: not built yet; see signoff/pending"; exit 1

clean:
	rm -rf build spec
