SCHEMATICS := $(wildcard xschem/por_*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: netlist
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc tools/netlist.sh
	tools/netlist.sh $* build/xschem
