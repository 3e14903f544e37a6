SCHEMATICS := $(wildcard xschem/por_*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python
# benches start python3 from PATH: the virtual environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIGNOFF := signoff/andonreset.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SAR_GDS := build/flow/results/sky130hd/por_trim_sar/base/6_final.gds

.PHONY: netlist layout venv sim test pytest signoff crossings plots flow sarbench ramps yield

netlist: $(NETLISTS)

venv: $(VENV)/.installed

$(VENV)/.installed: tools/venv.sh
	tools/venv.sh $(VENV)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc tools/netlist.sh
	tools/netlist.sh $* build/xschem

# the drawn core from its script; magic writes the generated cells beside it
layout: build/layout/por_vstack.mag

build/layout/por_vstack.mag: layout/por_vstack.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/por_vstack.tcl </dev/null >magic.log 2>&1 || true
	@test -s build/layout/por_vstack.gds -a -s $@ || { cat build/layout/magic.log >&2; echo "layout of por_vstack was not written" >&2; rm -f $@; exit 1; }

# picture of the layout, committed
doc/por_vstack.png: build/layout/por_vstack.mag tools/layout_png.py
	$(KLAYOUT_PYTHON) tools/layout_png.py build/layout/por_vstack.gds $@

# the trim controller through the stock OpenROAD flow, then timed at both corners: build/flow
flow:
	flow/run.sh build/flow

$(SAR_GDS): rtl/por_trim_sar.sv flow/config.mk flow/por_trim_sar.sdc flow/run.sh flow/sta.tcl
	flow/run.sh build/flow

# picture of the routed controller, committed
doc/por_trim_sar.png: $(SAR_GDS) flow/layout_png.py
	$(KLAYOUT_PYTHON) flow/layout_png.py $(SAR_GDS) $@

# the whole macro at typical: 1 ms power-up, then the two dips, and their waveforms
sim: venv netlist layout
	signoff sim $(SIGNOFF) powerup --corner tt --at tramp=1m --samples 0
	signoff sim $(SIGNOFF) dips --corner tt --samples 0
	$(PYTHON) tools/sim_png.py build/sim.png

# each block's shortest bench at the corner crossings, outside CI: doc/crossings.md
crossings: venv netlist
	$(PYTHON) tools/crossings.py

# the trim controller's self-checking bench alone, in Icarus
sarbench: venv
	SIGNOFF_DIR=build/sarbench $(PYTHON) -m andonreset.sarbench

# the model's long records, outside CI: doc/ramps.md and doc/yield.md
ramps: venv netlist layout
	$(PYTHON) -m model.ramps

yield: venv netlist layout
	$(PYTHON) -m model.trimyield

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv netlist layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

# the datasheet's curves from runs at tt, ss_cold and ff_hot, outside CI: doc/*.png, doc/curves.md
plots: venv netlist layout
	$(PYTHON) tools/plots.py
