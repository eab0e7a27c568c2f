# Bohlin build and sign-off

CELLS := $(basename $(notdir $(wildcard xschem/*.toml)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist schematics layout pictures signoff test blocks clean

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

# picture each drawn cell for the docs
pictures: layout
	@for cell in $(LAYOUTS); do \
	  klayout -zz -r layout/picture.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

signoff: netlist layout
	signoff run signoff/bohlin.toml

test: netlist layout
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done

# block testbenches through signoff sim at the locked corners, outside CI
blocks: netlist
	@mkdir -p build/blocks
	@started=$$(date +%s); runs=0; failed=0; \
	for deck in bench/block/*.sp; do \
	  bench=$$(basename $$deck .sp); \
	  case $$bench in *_mc) corners=tt; samples="--samples 20";; *) corners="tt ss_cold ff_hot"; samples="";; esac; \
	  for corner in $$corners; do \
	    runs=$$((runs + 1)); \
	    bench/block/sim.sh build/blocks/$$bench.$$corner $$bench $$corner $$samples \
	      || { failed=$$((failed + 1)); echo "blocks: $$bench at $$corner failed"; }; \
	  done; \
	done; \
	echo "blocks: $$runs runs, $$failed failed, $$(( $$(date +%s) - started )) s, logs in build/blocks"; \
	test $$failed -eq 0

# offset over 200 seeds at tt, outside CI
OFFSET200 := signoff sim signoff/bohlin.toml offset --corner tt --samples 200

.PHONY: offset200
offset200: netlist layout
	@mkdir -p build
	$(OFFSET200) | tee build/offset200.log
	python3 bench/offset_spread.py build/signoff/bohlin.sim.offset/spec/offset doc/offset_200.rst --corner tt \
	  --command "$(OFFSET200)" --commit $$(git rev-parse --short HEAD)

# crossings of the specification's ranges and the quad headroom there, outside CI
.PHONY: crossings
crossings: netlist
	@mkdir -p build/crossings
	signoff run bench/crossings.toml --only spec 2>&1 | tee build/crossings/signoff.log
	python3 bench/crossings_table.py --commit $$(git rev-parse --short HEAD) \
	  build/signoff/crossings/spec/values.csv doc/crossings.rst
	@failed=0; \
	corners=$$(awk '/^\[\[/ { corner = ($$0 == "[[corner]]") } corner && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' \
	  bench/crossings.toml); \
	test -n "$$corners" || { echo "crossings: bench/crossings.toml has no corner"; exit 1; }; \
	for corner in $$corners; do \
	  bench/block/sim.sh build/crossings/quad_iv.$$corner quad_iv $$corner \
	    || { failed=1; echo "crossings: quad_iv at $$corner failed"; }; \
	done; \
	tail -n 1 build/crossings/signoff.log | grep -q '^SIGNOFF \(PASS\|PARTIAL\)' \
	  || { failed=1; echo "crossings: signoff did not pass, see doc/crossings.rst and build/crossings/signoff.log"; }; \
	exit $$failed

clean:
	rm -rf build
