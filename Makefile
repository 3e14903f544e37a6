SCHEMATICS := $(wildcard xschem/por_*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
SIGNOFF := signoff/andonreset.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: netlist layout sim test pytest signoff crossings ramps yield

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc tools/netlist.sh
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

# the whole macro at typical: 1 ms power-up, then the two dips
sim: netlist layout
	signoff sim $(SIGNOFF) powerup --corner tt --at tramp=1m
	signoff sim $(SIGNOFF) dips --corner tt

# each block's shortest bench at the corner crossings, outside CI: doc/crossings.md
crossings: netlist
	$(PYTHON) tools/crossings.py

# the model's long records, outside CI: doc/ramps.md and doc/yield.md
ramps: netlist layout
	$(PYTHON) -m model.ramps

yield: netlist layout
	$(PYTHON) -m model.trimyield

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff
