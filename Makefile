# Bohlin build and sign-off

CELLS := $(basename $(notdir $(wildcard xschem/*.toml)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist schematics layout signoff test blocks clean

all: signoff

# type out schematics from their device tables
schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch: xschem/%.toml xschem/typeout.py
	python3 xschem/typeout.py $<

# netlist each leaf in batch xschem
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "netlist: $@ was not written"; exit 1; }

# draw the core cells in batch Magic
LAYOUTS := quad mirrors
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

signoff: netlist
	signoff run signoff/bohlin.toml

test: netlist
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done

# block testbenches at the locked corners, outside CI
blocks: netlist
	python3 bench/block/run.py

clean:
	rm -rf build
