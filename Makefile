# ------------------------------------------------------------------
# Makefile  jacbiquad build, benches and tests
# ------------------------------------------------------------------

SIGNOFF  ?= signoff
CONFIG   := signoff/jacbiquad.toml
PYTHON   ?= python3
VENV     := build/venv
CELLS    := jb_ota jb_cmfb jb_bias jb_capbank jb_modesw
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CORNER   ?= tt
VDD      ?=
T        ?=
MODE     ?= wide
TRIM     ?= -1
SAMPLES  ?= 40

WIDE      = $(if $(filter narrow,$(MODE)),0,1)
CONDITION = $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))

.PHONY: all netlist schematics ota filter mc test pytest signoff venv clean

all: netlist

# ------------------------------------------------------------------
# schematics and netlists
# ------------------------------------------------------------------
schematics:
	for cell in $(CELLS); do $(PYTHON) cells/src/$$cell.py || exit 1; done

netlist: $(CELLS:%=build/cells/%.spice)

# each leaf comes out as a .subckt of its pins; xschem needs a ~/.xschem folder
build/cells/%.spice: cells/%.sch
	mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/cells $*.sch
	grep -qi '^\.subckt $* ' $@ || { echo "netlist: $@ holds no .subckt $*"; rm -f $@; exit 1; }

# ------------------------------------------------------------------
# benches
# ------------------------------------------------------------------
ota: netlist
	$(SIGNOFF) sim $(CONFIG) ota --corner $(CORNER) $(CONDITION) --samples 0

filter: netlist venv
	$(SIGNOFF) sim $(CONFIG) trim noise hd3 --corner $(CORNER) --at wide=$(WIDE) --at trim=$(TRIM) $(CONDITION) --samples 0
	$(VENV)/bin/python tools/plots.py build/signoff/jacbiquad.sim.trim+noise+hd3/spec docs/plots

mc: netlist
	$(SIGNOFF) sim $(CONFIG) ota --corner ss --samples $(SAMPLES) $(if $(VDD),--at vdd=$(VDD))

# ------------------------------------------------------------------
# tests: the measurements' own, then every configuration as CI runs it
# ------------------------------------------------------------------
venv: $(VENV)/done

$(VENV)/done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy matplotlib pytest
	touch $@

test: pytest signoff

pytest: venv netlist
	$(VENV)/bin/python -m pytest -q tests

signoff: netlist
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
