PYTHON ?= python3
CONFIG := signoff/xo16m.toml
CORNER ?= tt
TABLES := build/tables

BLOCKS := xo_core xo_ref xo_isrc
GDS := $(BLOCKS:%=build/gds/%.gds)

.PHONY: setup tables sizes layout model flow ready-cells png run test sim signoff crossings mismatch-bound phase-noise records xrecord sweeps plots clean

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	mkdir -p build && touch $@

tables: $(TABLES)/gmid_tt.csv $(TABLES)/gmid_ss.csv

$(TABLES)/gmid_%.csv: tools/gmid.py build/.setup
	$(PYTHON) tools/gmid.py $(TABLES) --corner $*

sizes: tables
	$(PYTHON) tools/size.py $(TABLES)

layout: $(GDS)

build/gds/%.gds: layout/%.py layout/sky130.py build/.setup
	$(PYTHON) layout/$*.py $@

# the behavioural model, for ngspice's osdi loader
model: build/xo16m.osdi

build/xo16m.osdi: model/xo16m.va
	mkdir -p build
	openvaf $< -o $@

# the clock-ready logic through the stock OpenROAD flow, from scratch each time
FLOW_RESULTS := build/flow/results/sky130hd/xo_ready/base
FLOW_SOURCES := rtl/xo_ready.sv flow/config.mk flow/xo_ready.sdc flow/post_cts.tcl flow/run.sh
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: $(FLOW_SOURCES)
	rm -rf build/flow
	flow/run.sh

# the flow's netlist as the kit's cells, committed in cells/
ready-cells: flow
	$(PYTHON) tools/ready_netlist.py $(FLOW_RESULTS)/6_final.v $(HD)/spice/sky130_fd_sc_hd.spice \
		$(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib cells/xo_ready.spice --source $(FLOW_RESULTS)/6_final.v

# committed pictures, rendered from the GDS
png: $(GDS)
	for block in $(BLOCKS); do \
		klayout -zz -r layout/render.py -rd gds=build/gds/$$block.gds -rd png=doc/$$block.png || exit 1; \
	done

# the oscillator at the typical corner
run: build/.setup layout model
	signoff sim $(CONFIG) rneg growth steady --corner tt --samples 0

test: tables layout model flow
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tools/size.py $(TABLES) --check

sim: build/.setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build/.setup layout model
	signoff run $(CONFIG)

# each block's short benches at the crossings of the ranges, outside CI
CROSSING_BENCHES := rneg headroom refnodeset isrcloop isrcnodeset slicer
crossings: build/.setup layout
	$(PYTHON) tools/crossings.py signoff/crossings/xo16m.toml doc/crossings.md $(CROSSING_BENCHES)

# rneg's mismatch samples with the model cards' larger PMOS Vth coefficient, outside CI
mismatch-bound: build/.setup layout
	$(PYTHON) tools/mismatch_bound.py doc/mismatch-bound.md

# the clock's phase-noise floor at each corner, estimated from .noise, outside CI
phase-noise: build/.setup layout
	$(PYTHON) tools/phase_noise.py signoff/records/pnoise.toml doc/phase-noise.md

# the model's long records at every corner, with the transistor record's comparison, outside CI
records: build/.setup layout model
	$(PYTHON) tools/records.py doc/records.md

# rneg against temperature at each process corner, for the datasheet, outside CI
SWEEP_CORNERS := tt_typ ss_typ ff_typ sf_typ fs_typ tt_rc_high tt_rc_low
SWEEP_TEMPS := -40,-10,27,55,85,125
sweeps: build/.setup layout
	for corner in $(SWEEP_CORNERS); do \
		signoff sim signoff/records/process.toml rneg --corner $$corner --samples 0 --at temp=$(SWEEP_TEMPS) \
			--out build/sweeps/$$corner || exit 1; \
	done

# the datasheet's plots from the records, the sweeps and a CI run's tree (CI=path)
CI ?= .
plots: build/.setup
	$(PYTHON) tools/plots.py --ci $(CI)

# transistor-level build-up record at tt, outside CI
xrecord: build/.setup layout
	signoff sim signoff/records/xo16m.toml xrecord --corner tt --samples 0 -j 1 --out build/records/xo16m

clean:
	rm -rf build spec
