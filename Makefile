CORNER ?= tt
CODE ?= 3
CONFIG := signoff/satrel.toml
BENCHES := function ac range noise ambient headroom loop cmloop startup inject leak power

.PHONY: setup sim testmode test signoff unit mc layout lvs pex model clean

# TOOLS
# The PDK and signoff are the machine's own; Tcl and ngspice come from Debian where missing.
setup:
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: the IHP SG13G2 PDK is not under PDK_ROOT ($$PDK_ROOT)"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: the signoff command is not installed; the project needs it"; exit 1; }
	@missing=""; \
	command -v tclsh >/dev/null || missing="$$missing tcl"; \
	echo 'package require tcltest' | tclsh >/dev/null 2>&1 || missing="$$missing tcl"; \
	command -v ngspice >/dev/null || missing="$$missing ngspice"; \
	if [ -n "$$missing" ]; then \
		echo "setup: installing$$missing"; \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi

# DESIGN
sim: setup
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

testmode: setup
	@signoff sim $(CONFIG) testmode --corner $(CORNER) --at code=$(CODE) | grep -o 'step_mv=[^,]*' | sed 's/step_mv=/differential step (mV): /'

# CHECKS
test: setup unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

# NOT BUILT YET
mc layout lvs pex model:
	@echo "make $@: not built yet; see signoff/pending"; exit 1

clean:
	rm -rf build spec
