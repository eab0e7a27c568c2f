# Bohlin build and sign-off

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
TABLES := $(basename $(notdir $(wildcard xschem/*.toml)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist schematics layout model pictures signoff test blocks clean

all: signoff

# type out the schematics that still have device tables; drawn ones have none
schematics: $(TABLES:%=xschem/%.sch)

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

# compile the CDTA model for ngspice
model: build/model/cdta.osdi

build/model/cdta.osdi: model/cdta.va
	@mkdir -p build/model
	openvaf $< -o $@

# picture each drawn cell for the docs
pictures: layout
	@for cell in $(LAYOUTS); do \
	  klayout -zz -r layout/picture.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

# the commit of each run is kept beside its report, for the datasheet
RUN_COMMIT := git describe --always --dirty --abbrev=7

signoff: netlist layout model
	signoff run signoff/bohlin.toml
	$(RUN_COMMIT) > build/signoff/bohlin/commit

test: netlist layout model
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  $(RUN_COMMIT) > build/signoff/$$(basename $$config .toml)/commit; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done

# block testbenches through signoff sim at the locked corners, outside CI
blocks: netlist model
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
offset200: netlist layout model
	@mkdir -p build
	$(OFFSET200) | tee build/offset200.log
	python3 bench/offset_spread.py build/signoff/bohlin.sim.offset/spec/offset doc/offset_200.rst --corner tt \
	  --command "$(OFFSET200)" --commit $$(git rev-parse --short HEAD)

# the core's bench with the wiring's resistance extracted, from a scratch configuration, outside CI
.PHONY: core_rc
core_rc: netlist layout
	@mkdir -p build/core_rc
	@{ sed '/^\[\[spec\]\]/,$$d' signoff/core.toml; \
	  for cell in quad mirrors; do printf '\n[[cell]]\nname = "%s"\nparasitics = "rc"\n' $$cell; done; \
	} > build/core_rc/core.toml
	@signoff sim -j 3 --out build/core_rc/run build/core_rc/core.toml core --corner tt,ss_cold,ff_hot \
	  > build/core_rc/sim.log 2>&1; status=$$?; cat build/core_rc/sim.log; exit $$status

# crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: netlist model
	@mkdir -p build/crossings
	signoff run bench/crossings.toml --only spec 2>&1 | tee build/crossings/signoff.log
	python3 bench/crossings_table.py --commit $$(git rev-parse --short HEAD) \
	  build/signoff/crossings/spec/values.csv doc/crossings.rst
	@tail -n 1 build/crossings/signoff.log | grep -q '^SIGNOFF \(PASS\|PARTIAL\)' \
	  || { echo "crossings: signoff did not pass, see doc/crossings.rst and build/crossings/signoff.log"; exit 1; }

# headroom of every saturated device at the locked corners and the crossings, outside CI
HEADROOM_CORNERS := tt ss_cold ff_hot $(shell sed -n 's/^name = "\(.*\)"/\1/p' bench/crossings.toml)

.PHONY: headroom
headroom: netlist
	@rm -rf build/headroom; mkdir -p build/headroom
	@failed=0; for corner in $(HEADROOM_CORNERS); do \
	  bench/block/sim.sh build/headroom/$$corner headroom $$corner > /dev/null \
	    || { failed=1; echo "headroom: the bench failed at $$corner, see build/headroom/$$corner.log"; }; \
	done; test $$failed -eq 0
	python3 bench/block/headroom_table.py build/headroom doc/headroom.rst \
	  --corners $$(echo $(HEADROOM_CORNERS) | tr ' ' ,) --command "make headroom" --commit $$($(RUN_COMMIT))

clean:
	rm -rf build

# datasheet benches at the locked corners, then its curves, pages and table, outside CI
# The table and the offset histogram read the last signoff run of signoff/bohlin.toml, so run
# make signoff first whenever a bench, a cell or the layout has changed since.
DATASHEET := bench/datasheet/datasheet.toml
DATASHEET_SIM := signoff sim -j 2 $(DATASHEET)
DATASHEET_CORNERS := --corner tt,ss_cold,ff_hot
DATASHEET_RUNS := build/signoff/datasheet.sim

.PHONY: datasheet
datasheet: netlist layout model
	@mkdir -p build/datasheet
	@started=$$(date +%s); failed=0; \
	for bench in response transient distortion supply output_range compliance model_records; do \
	  case $$bench in distortion|model_records) corners="--corner tt";; *) corners="$(DATASHEET_CORNERS)";; esac; \
	  echo "datasheet: $(DATASHEET_SIM) $$bench $$corners"; \
	  $(DATASHEET_SIM) $$bench $$corners > build/datasheet/$$bench.log 2>&1 \
	    || { failed=$$((failed + 1)); echo "datasheet: $$bench failed, see build/datasheet/$$bench.log"; }; \
	done; \
	echo "datasheet: benches run in $$(( $$(date +%s) - started )) s, $$failed failed"; \
	test $$failed -eq 0
	@commit=$$($(RUN_COMMIT)); set -e; \
	signed=$$(cat build/signoff/bohlin/commit) \
	  || { echo "datasheet: no commit is recorded for the last sign-off; run make signoff first"; exit 1; }; \
	python3 bench/datasheet/response.py $(DATASHEET_RUNS).response/spec/response \
	  --png doc/datasheet_response.png --rst doc/datasheet_response.rst --commit $$commit \
	  --command "$(DATASHEET_SIM) response $(DATASHEET_CORNERS)"; \
	python3 bench/datasheet/transient.py $(DATASHEET_RUNS).transient/spec/transient \
	  --png doc/datasheet_transient.png --rst doc/datasheet_transient.rst --commit $$commit \
	  --command "$(DATASHEET_SIM) transient $(DATASHEET_CORNERS)"; \
	python3 bench/datasheet/distortion.py $(DATASHEET_RUNS).distortion/spec/distortion/tt \
	  --png doc/datasheet_distortion.png --rst doc/datasheet_distortion.rst --commit $$commit \
	  --command "$(DATASHEET_SIM) distortion --corner tt"; \
	python3 bench/datasheet/supply.py $(DATASHEET_RUNS).supply/spec/supply \
	  --rst doc/datasheet_supply.rst --commit $$commit \
	  --command "$(DATASHEET_SIM) supply $(DATASHEET_CORNERS)"; \
	python3 bench/datasheet/output_range.py $(DATASHEET_RUNS).output_range/spec/output_range \
	  $(DATASHEET_RUNS).compliance/spec/compliance --rst doc/datasheet_range.rst --commit $$commit \
	  --range-command "$(DATASHEET_SIM) output_range $(DATASHEET_CORNERS)" \
	  --compliance-command "$(DATASHEET_SIM) compliance $(DATASHEET_CORNERS)"; \
	python3 bench/datasheet/offset_histogram.py build/signoff/bohlin/spec/offset doc/offset_200.rst \
	  --png doc/datasheet_offset.png --rst doc/datasheet_offset.rst --commit $$signed \
	  --command "signoff run signoff/bohlin.toml"; \
	python3 model/plot_records.py $(DATASHEET_RUNS).model_records/spec/model_records/tt \
	  --rst doc/datasheet_model.rst --commit $$commit \
	  --command "$(DATASHEET_SIM) model_records --corner tt"; \
	python3 bench/datasheet/table.py build/signoff/bohlin doc/datasheet_table.rst --commit $$signed \
	  --command "signoff run signoff/bohlin.toml"
