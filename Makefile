# huvox: `make` builds the library and signs it off; `make test` runs the tests and signoff run.
# Every step writes its time to build/budget/STEP.s; `make budget` prints them.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= python3.11
PY := .venv/bin/python
HDL21 := .venv-hdl21/bin/python
CONFIG := signoff/huvox.toml
# The cells drawn so far (huvox architecture, section 2, in build order); each has Liberty and
# Verilog views.
DRAWN := hu_tap hu_lsup_1 hu_lsdn_1 hu_ulc_1
CELLS := $(DRAWN)

GDS := $(DRAWN:%=build/gds/%.gds)
BUILT_NETLISTS := $(DRAWN:%=build/views/netlist/%.spice)
BUILT_LEFS := $(DRAWN:%=build/views/lef/%.lef) build/views/lef/huvox_site.lef
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
# the specification's corners, in its order
CORNERS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('signoff/huvox.limits.toml', 'rb'))['corner']))")
$(if $(CORNERS),,$(error no [[corner]] read from signoff/huvox.limits.toml))
BUILT_LIBS := $(CORNERS:%=build/views/lib/huvox_%.lib)
BUILT_VERILOG := $(CELLS:%=build/views/verilog/%.v)
CHARACTERISER := huvox/characterise.py huvox/characterise_ulc.py huvox/benches.py huvox/measure.py huvox/liberty.py huvox/spice.py $(CELLS:%=cells/%/pins.toml)
GENERATOR := tech/rules.py tech/template.py huvox/stick.py huvox/draw.py
TIMED = mkdir -p build/budget && /usr/bin/time -f %e -o build/budget/$(1).s

# The block places every drawn row cell, with or without its Liberty view.
BLOCK_CELLS := $(DRAWN)
BLOCK_NETLIST := block/huvox_demo.v
BLOCK_GDS := build/block/6_final.gds

.PHONY: all venv gds extract lib views-built views test pytest probe block block-png kit-comparison ulc-circuit ulc-stages ranking study signoff budget clean
.DELETE_ON_ERROR:

all: views-built block signoff

venv: .venv/stamp .venv-hdl21/stamp

.venv/stamp: requirements.txt
	$(call TIMED,venv) bash -c '$(PYTHON) -m venv .venv && .venv/bin/pip install --no-cache-dir -q -r requirements.txt'
	touch $@

.venv-hdl21/stamp: requirements-hdl21.txt
	$(call TIMED,venv-hdl21) bash -c '$(PYTHON) -m venv .venv-hdl21 && .venv-hdl21/bin/pip install --no-cache-dir -q -r requirements-hdl21.txt'
	touch $@

# Layout: stick diagram + sizes + the kit's rules -> GDS (klayout.db).
gds: $(GDS)
build/gds/%.gds: cells/%/layout.stick cells/%/sizes.toml $(GENERATOR) .venv/stamp
	$(call TIMED,gds-$*) $(PY) -m huvox.draw $* --out $@

# Generated views go to build/views/ and never over the committed files (review R6);
# signoff's rebuilt check compares the two. `make views` copies them over when a change is meant.
views-built: $(BUILT_NETLISTS) $(BUILT_LEFS) $(BUILT_LIBS) $(BUILT_VERILOG) build/views/block/huvox_demo.v

build/views/netlist/%.spice: cells/%/schematic.py huvox/netlist.py .venv-hdl21/stamp
	$(call TIMED,netlist-$*) $(HDL21) -m huvox.netlist $* --out $@

build/views/lef/huvox_site.lef: tech/template.py tech/rules.py huvox/lef.py .venv/stamp
	$(call TIMED,lef-site) $(PY) -m huvox.lef --site --out $@

build/views/lef/%.lef: build/gds/%.gds build/views/netlist/%.spice huvox/lef.py
	$(call TIMED,lef-$*) $(PY) -m huvox.lef $* --gds $< --netlist-dir build/views/netlist --out $@

# The netlist signoff's models checks simulate: the GDS extracted by signoff itself (its pex step).
extract: $(EXTRACTED)
build/extracted/%.spice: build/gds/%.gds netlist/%.spice
	$(call TIMED,extract-$*) signoff extract $(CONFIG) $*

# Liberty at each locked corner, from the extracted netlists (huvox architecture, section 7).
lib: $(BUILT_LIBS)
build/views/lib/huvox_%.lib: $(CELLS:%=build/extracted/%.spice) $(BUILT_LEFS) $(CHARACTERISER) .venv/stamp
	$(call TIMED,char-$*) $(PY) -m huvox.characterise --corner $* --out $@ --cells $(CELLS)

# Verilog takes its specify delays from the committed Liberty, never the fresh one (review R6).
build/views/verilog/%.v: lib/huvox_tt.lib huvox/verilog.py huvox/liberty.py .venv/stamp
	$(PY) -m huvox.verilog $* --lib lib/huvox_tt.lib --out $@

build/views/block/huvox_demo.v: huvox/block.py .venv/stamp
	$(PY) -m huvox.block netlist --out $@

views: views-built
	mkdir -p netlist lef lib verilog block
	cp build/views/block/huvox_demo.v block/
	cp $(BUILT_NETLISTS) netlist/
	cp $(BUILT_LEFS) lef/
	cp $(BUILT_LIBS) lib/
	cp $(BUILT_VERILOG) verilog/

# The demonstration block (huvox architecture, section 10): the netlist's domain rules are
# checked before OpenROAD places it, and the power grid's Metal2 after (review R4).
block: $(BLOCK_GDS)
$(BLOCK_GDS): $(BLOCK_NETLIST) block/flow.tcl block/stream.py huvox/block.py $(BLOCK_CELLS:%=build/gds/%.gds) $(BLOCK_CELLS:%=lef/%.lef) $(BLOCK_CELLS:%=cells/%/pins.toml) lef/huvox_site.lef .venv/stamp
	$(PY) -m huvox.block check $(BLOCK_NETLIST) --cells $(BLOCK_CELLS)
	mkdir -p build/block
	$(call TIMED,block) bash -c 'HUVOX_CELLS="$(BLOCK_CELLS)" openroad -exit -no_init block/flow.tcl > build/block/flow.log 2>&1 || { tail -n 20 build/block/flow.log; exit 1; }'
	$(PY) -m huvox.block pdn build/block/pdn_metal2.txt --tap hu_tap
	$(call TIMED,block-stream) $(PY) block/stream.py build/block/6_final.def $@ --cells $(BLOCK_CELLS)

block-png: build/block/huvox_demo.png
build/block/huvox_demo.png: $(BLOCK_GDS) block/png.py
	$(PY) block/png.py $< $@

test: views-built pytest probe block signoff

# The row template's edges on the kit's deck: probe cells with devices at each band's full
# width, laid alone and abutted in every flip with hu_tap (the tech README, section "What was run").
probe: .venv/stamp .venv-hdl21/stamp
	$(call TIMED,probe) bash tests/cases/template/run_probe.sh

# Every ULC bench on the schematic and on the extracted netlist at every corner (reports/ulc-circuit.md;
# not part of test, where signoff runs the same benches on the extracted netlist).
ulc-circuit: netlist/hu_ulc_1.spice build/extracted/hu_ulc_1.spice build/extracted/hu_lsup_1.spice .venv/stamp
	$(call TIMED,ulc-circuit) bash -c 'benches/ulc_circuit.sh netlist/hu_ulc_1.spice build/ulc-circuit/schematic hu_ulc_1 netlist/hu_lsup_1.spice \
		&& benches/ulc_circuit.sh build/extracted/hu_ulc_1.spice build/ulc-circuit/extracted hu_ulc_1 build/extracted/hu_lsup_1.spice'

# Td_up and Td_down stage by stage at ss and ss_m40 on the extracted netlist, with and without its wiring capacitance
# (reports/ulc-circuit.md, section "Where Td goes"; not part of test).
ulc-stages: build/extracted/hu_ulc_1.spice .venv/stamp
	$(call TIMED,ulc-stages) $(PY) -m huvox.stages --netlist build/extracted/hu_ulc_1.spice --dir build/ulc-stages --corner ss ss_m40 --jobs 2

# The ULC study's per-device power ranking of hu_ulc_1 (reports/ranking.md; not part of test).
ranking: build/extracted/hu_ulc_1.spice netlist/hu_ulc_1.spice .venv/stamp
	$(call TIMED,ranking) $(PY) -m huvox.study.rank --netlist build/extracted/hu_ulc_1.spice --cell hu_ulc_1 --corner tt \
		--report reports/ranking.md

# The ULC study's sizing of hu_ulcx_1 (cells/hu_ulcx_1/sizes.toml, reports/sizing.md; not part of test).
study: build/extracted/hu_ulc_1.spice build/extracted/hu_lsup_1.spice netlist/hu_ulc_1.spice .venv/stamp
	$(call TIMED,study) $(PY) -m huvox.study.size --netlist build/extracted/hu_ulc_1.spice --jobs 8 --resume

# huvox's converters beside the kit's, by the same benches (reports/kit-comparison.md; not part of test).
kit-comparison: build/extracted/hu_lsup_1.spice build/extracted/hu_lsdn_1.spice build/extracted/hu_ulc_1.spice .venv/stamp
	$(PY) -m huvox.kitcompare --out reports/kit-comparison.md

pytest: .venv/stamp .venv-hdl21/stamp $(EXTRACTED)
	$(call TIMED,pytest) $(PY) -m pytest -q tests

# The project's sign-off: only a last line of SIGNOFF PASS is signed off. signoff exits 1 on
# SIGNOFF FAIL and 2 on SIGNOFF ERROR, which fails this target.
signoff: $(GDS) views-built $(BLOCK_GDS)
	$(call TIMED,signoff) signoff run $(CONFIG)

budget:
	@for f in build/budget/*.s; do printf '%-16s %8s s\n' "$$(basename $$f .s)" "$$(tail -n 1 $$f)"; done

clean:
	rm -rf build
