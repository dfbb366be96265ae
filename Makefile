# ------------------------------------------------------------------
# Makefile  jacbiquad build, benches and tests
# ------------------------------------------------------------------

SIGNOFF   ?= signoff
CONFIG    := signoff/jacbiquad.toml
PYTHON    ?= python3
VENV      := build/venv
CELLS     := jb_ota jb_cmfb jb_bias jb_capbank jb_modesw jb_rcrep jb_cmp
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM    := xschem -q -x --rcfile $(XSCHEMRC)
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# a Python with KLayout's module (the machine's python3 has it too)
PYTHON_EXE ?= python3

CORNER    ?= tt
VDD       ?=
T         ?=
MODE      ?= wide
TRIM      ?= -1
SAMPLES   ?= 40
CROSSINGS := ff_hot_low_supply,ss_low_rc,ff_high_rc,ff_high_rc_high_supply,ff_cold
RANGES    := tt_low_rc,tt_high_rc,ss_low_rc,ss_high_rc,ff_low_rc,ff_high_rc,sf_low_rc,sf_high_rc,fs_low_rc,fs_high_rc
BENCHES   := func ota startup trim noise hd3 model rejection

WIDE      = $(if $(filter narrow,$(MODE)),0,1)
CONDITION = $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))

.PHONY: all netlist sar schematics layout ota filter tune mc mc-otacm mc-cmp crossings ranges model-check test pytest signoff cost datasheet venv clean

all: netlist

# ------------------------------------------------------------------
# netlists and schematic pictures
# ------------------------------------------------------------------
netlist: $(CELLS:%=build/cells/%.spice)

# each leaf comes out as a .subckt of its pins; xschem needs a ~/.xschem folder
build/cells/%.spice: cells/%.sch
	mkdir -p build/cells $(HOME)/.xschem
	cd cells && $(XSCHEM) -n -s --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/cells $*.sch
	grep -qi '^\.subckt $* ' $@ || { echo "netlist: $@ holds no .subckt $*"; rm -f $@; exit 1; }

# the SAR: Yosys maps rtl/jb_sar.sv (with its trim drivers, rtl/jb_sar_drive.sv) to the kit's
# sky130_fd_sc_hd cells and
# tools/sar_netlist.py writes their transistor-level netlist; cells/jb_sar.spice is the
# committed copy, which the sign-off compares with this one
sar: build/sar/jb_sar.spice

build/sar/jb_sar.spice: rtl/jb_sar.sv rtl/jb_sar_drive.sv tools/sar_netlist.py
	mkdir -p build/sar
	$(PYTHON) tools/sar_netlist.py build/sar/jb_sar.spice

schematics: venv $(CELLS:%=doc/plots/%.png)

doc/plots/%.png: cells/%.sch tools/schematic.tcl $(VENV)/done
	mkdir -p build/plots $(HOME)/.xschem
	$(XSCHEM) --tcl 'set dark_colorscheme 0; set svg_out $(CURDIR)/build/plots/$*.svg' --script tools/schematic.tcl $<
	$(VENV)/bin/python -c "import cairosvg, sys; cairosvg.svg2png(url=sys.argv[1], write_to=sys.argv[2], output_width=1400, background_color='white')" build/plots/$*.svg $@

# ------------------------------------------------------------------
# layout of the OTA with its common-mode loop (make signoff, and so make test, runs it first)
# ------------------------------------------------------------------
# layout/jb_otacm.tcl writes build/layout/jb_otacm.gds itself; magic's exit code does not
# tell a failed script, so the GDS is removed first and must be there afterwards.
# PYTHON_EXE is a Python with KLayout's module.
layout: netlist
	test -n "$(PYTHON_EXE)" || { echo "layout: set PYTHON_EXE to a Python with KLayout's module"; exit 1; }
	mkdir -p build/layout
	rm -f build/layout/jb_otacm.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/jb_otacm.tcl </dev/null
	test -s build/layout/jb_otacm.gds || { echo "layout: layout/jb_otacm.tcl wrote no build/layout/jb_otacm.gds"; exit 1; }
	$(SIGNOFF) extract signoff/jb_otacm.toml jb_otacm
	$(PYTHON_EXE) tools/layout_png.py build/layout/jb_otacm.gds doc/plots/jb_otacm_layout.png

# ------------------------------------------------------------------
# benches (each simulates the drawn OTA as extracted, so it draws it first)
# ------------------------------------------------------------------
ota: netlist layout
	$(SIGNOFF) sim $(CONFIG) ota --corner $(CORNER) $(CONDITION) --samples 0

filter: netlist layout venv
	$(SIGNOFF) sim $(CONFIG) trim noise hd3 --corner $(CORNER) --at wide=$(WIDE) --at trim=$(TRIM) $(CONDITION) --samples 0
	$(VENV)/bin/python tools/plots.py build/signoff/jacbiquad.sim.trim+noise+hd3/spec doc/plots

# the tuning loop at one corner: its code and cutoff against the search's, in both modes
tune: netlist layout
	$(SIGNOFF) sim $(CONFIG) tune --corner $(CORNER) $(CONDITION) --samples 0
	cat build/signoff/jacbiquad.sim.tune/spec/table.md

mc: netlist layout
	$(SIGNOFF) sim $(CONFIG) ota --corner ss --samples $(SAMPLES) $(if $(VDD),--at vdd=$(VDD))

# each block's shortest bench once at every crossing, the tuning loop's too, outside CI. signoff sim
# exits non-zero when a row is missed there (tune_code_error is, as at ss); the table is written all
# the same (it marks the misses), then make fails.
crossings: netlist layout
	status=0; $(SIGNOFF) sim benches/crossings.toml ota startup trim noise hd3 tune --corner $(CROSSINGS) --samples 0 \
	  --out build/signoff/crossings || status=$$?; \
	$(PYTHON) tools/crossings.py build/signoff/crossings/spec doc/crossings.md && exit $$status

# the CM loop's range over 200 fixed-seed mismatch samples of the otacm deck at ss, outside CI;
# the row (benches/mc-otacm.toml) holds sigma over mean at 0.2 or less; the mean and sigma of
# every figure go to doc/mc-otacm.md
mc-otacm: netlist layout
	status=0; $(SIGNOFF) sim benches/mc-otacm.toml otacm --corner ss --samples 200 --out build/signoff/mc-otacm \
	  > build/signoff/mc-otacm.log 2>&1 || status=$$?; cat build/signoff/mc-otacm.log; \
	$(PYTHON) tools/samples.py build/signoff/mc-otacm/spec/otacm doc/mc-otacm.md && exit $$status

# the tuning loop's comparator alone over 40 fixed-seed mismatch samples at ss, outside CI; the
# row (benches/mc-cmp.toml) holds the offset's sigma to the error budget; the table goes to
# doc/mc-cmp.md
mc-cmp: netlist
	status=0; $(SIGNOFF) sim benches/mc-cmp.toml cmp --corner ss --samples 40 --out build/signoff/mc-cmp \
	  > build/signoff/mc-cmp.log 2>&1 || status=$$?; cat build/signoff/mc-cmp.log; \
	$(PYTHON) tools/samples.py build/signoff/mc-cmp/spec/cmp doc/mc-cmp.md && exit $$status

# the ota bench at every process corner (skewed ones too) with R and C low and high, both ends
# of supply and temperature, both modes, outside CI; the table goes to doc/ranges.md
ranges: netlist layout
	status=0; $(SIGNOFF) sim benches/ranges.toml ota --corner $(RANGES) --at vdd=1.62,1.98 --at temp=-20,100 \
	  --at wide=0,1 --samples 0 --out build/signoff/ranges || status=$$?; \
	$(PYTHON) tools/crossings.py build/signoff/ranges/spec doc/ranges.md benches/ranges.toml && exit $$status

# the model against the transistors at one corner: its block runs, Icarus and Verilator, the table
model-check: netlist layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0
	$(PYTHON) benches/jbmodel.py table build/signoff/jacbiquad.sim.model/spec/model

# ------------------------------------------------------------------
# tests: the measurements' own, then every configuration as CI runs it
# ------------------------------------------------------------------
venv: $(VENV)/done

$(VENV)/done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy matplotlib pytest cairosvg
	touch $@

test: pytest signoff

pytest: venv netlist layout
	$(VENV)/bin/python -m pytest -q tests

# jb_otacm.toml and the filter's configuration judge the drawn block: draw and extract it first.
# Then the filter's benches once more at the typical corner with every leaf from its schematic,
# no mismatch samples, for the datasheet's schematic column (the tune bench and func, the two
# that simulate the loop's transistor-level SAR, and the other corners are left out for CI's
# time: jacbiquad design failures, T5).
signoff: netlist layout
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(SIGNOFF) sim $(CONFIG) $(filter-out func,$(BENCHES)) --schematic --corner tt --samples 0 --out build/signoff/schematic || status=1; \
	exit $$status

# seconds each bench took in the last sign-off runs, from their run folders
cost:
	$(PYTHON) tools/cost.py build/signoff/jacbiquad build/signoff/jb_otacm build/signoff/schematic

# tables and plots of doc/datasheet.md from the last sign-off runs (no simulation)
datasheet: venv
	$(VENV)/bin/python tools/datasheet.py build/signoff doc

clean:
	rm -rf build
