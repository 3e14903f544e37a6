SCHEMATICS := $(wildcard xschem/por_*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
SIGNOFF := signoff/andonreset.toml

.PHONY: netlist sim test pytest signoff crossings

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc tools/netlist.sh
	tools/netlist.sh $* build/xschem

# the whole macro at typical: 1 ms power-up, then the two dips
sim: netlist
	signoff sim $(SIGNOFF) powerup --corner tt --at tramp=1m
	signoff sim $(SIGNOFF) dips --corner tt

# each block's shortest bench at the corner crossings, outside CI: doc/crossings.md
crossings: netlist
	$(PYTHON) tools/crossings.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff
