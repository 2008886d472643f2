# =============================================================================
# Makefile  pamdrv13 build, benches and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lane.toml
CORNER  ?= typical
CORNERS ?= signoff/lane.limits.toml

BLOCKS  := ecl_front driver
PDK_ROOT ?= /opt/pdk
OSDI    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

.PHONY: all deps lane lane-ac sim test unit-tests ibis ami ami-corners ami-map blocks crossed crossed-lane plots logic orfs flow tap-sweep model-eye training-trace layout extract layout-plot clean

all: lane

# tools
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: transistor lane at one corner, with its eye plot
lane: deps extract ami
	@echo "lane: final_stage extracted from build/gds/final_stage.gds, every other block schematic"
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)
	cp build/signoff/lane.sim.lane/spec/lane/$(CORNER)/eye.png doc/plots/eye_$(CORNER).png

# far end AC-coupled through board capacitors, once, a record outside sign-off
AC_CORNER ?= slow

lane-ac: extract ami
	LANE_COUPLING=ac $(SIGNOFF) sim $(CONFIG) lane --corner $(AC_CORNER) --out build/lane_ac

# one bench at one corner
sim: extract ami
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# unit tests, the builds that sign-off reads, and each configuration as soon
# as its own inputs are built, each into its own log with its exit status.
# The short configurations take three jobs each and run while the logic is
# being routed. The lane takes ten jobs on the eight cores: its two single-run
# supply benches start late in row order, and with eight jobs they ran on
# alone for ten minutes.
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CI_LOGS   := build/ci
LANE_JOBS ?= 10

unit-tests:
	$(PYTHON) -m pytest -q tests

signoff-crossed:     extract
signoff-final_stage: extract
signoff-lane:        extract ibis ami orfs

signoff-%:
	@mkdir -p $(CI_LOGS)
	@$(SIGNOFF) run signoff/$*.toml $(if $(filter lane,$*),-j $(LANE_JOBS),-j 3) > $(CI_LOGS)/$*.log 2>&1; \
	echo $$? > $(CI_LOGS)/$*.status

# The routed logic is the same on any core count (6_final.odb byte for byte
# on two and six), and the lane's sign-off waits for it, so it takes more.
FLOW_CORES ?= 6

test: deps
	rm -f $(CI_LOGS)/*.status
	NUM_CORES=$(FLOW_CORES) $(MAKE) --no-print-directory --output-sync=target -j8 unit-tests $(CONFIGS:signoff/%.toml=signoff-%)
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "---- signoff run $$config ----"; \
	    cat $(CI_LOGS)/$$name.log; \
	    test "$$(cat $(CI_LOGS)/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "---- signoff/pending ----"; \
	cat signoff/pending; \
	exit $$status

# IBIS file of the driver at four corners, compared with ibis/pamdrv13.ibs by sign-off
IBIS_JOBS ?= 4

ibis: deps extract
	$(PYTHON) ibis/make_ibis.py --jobs $(IBIS_JOBS)

# IBIS-AMI transmitter model, library beside its parameter file and the
# IBIS file that names them both
AMI_FLAGS := -std=c++17 -O2 -fPIC -shared -Wall -Wextra

ami: build/ami/pamdrv13_tx.so build/ami/pamdrv13_tx.ami build/ami/pamdrv13.ibs

build/ami/pamdrv13_tx.so: ami/pamdrv13_tx.cpp ami/corners.h
	mkdir -p build/ami
	$(CXX) $(AMI_FLAGS) -o $@ ami/pamdrv13_tx.cpp

build/ami/pamdrv13_tx.ami: ami/pamdrv13_tx.ami
	mkdir -p build/ami
	cp $< $@

build/ami/pamdrv13.ibs: ibis/pamdrv13.ibs
	mkdir -p build/ami
	cp $< $@

# corner levels of the AMI model from the model fitted at each corner
ami-corners: deps extract
	$(PYTHON) ami/make_corners.py

# tap map of the AMI model from settings/tap_map.txt, fits and levels kept
ami-map: deps
	$(PYTHON) ami/make_corners.py --keep-fits

# block benches, plain decks, one run folder each
blocks: $(BLOCKS:%=block-%)

block-%:
	mkdir -p build/blocks/$*-$(CORNER)
	$(PYTHON) scripts/corner_header.py $(CORNER) --corners $(CORNERS) > build/blocks/$*-$(CORNER)/corner.spice
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi $(OSDI)/psp103.osdi\nosdi $(OSDI)/r3_cmc.osdi\nosdi $(OSDI)/mosvar.osdi\nsetcs sourcepath = ( $$sourcepath $(CURDIR)/benches )\n' \
	    > build/blocks/$*-$(CORNER)/.spiceinit
	cd build/blocks/$*-$(CORNER) && ngspice -b $(CURDIR)/benches/$*.sp > run.log 2>&1; \
	    status=$$?; tail -40 run.log; exit $$status

# short benches once at the crossed corners, outside sign-off
crossed:
	$(PYTHON) scripts/crossed_corners.py $(if $(ONLY),--only $(ONLY)) $(if $(BENCHES),--benches $(BENCHES))

# whole lane once at each crossing, outside CI, CROSSED_WORKERS crossings at a time
# The AMI model holds the four locked corners only, so the lane is told to
# report its AMI step as not run at a crossing rather than fail on it.
CROSSED_LANE_OPTIONS ?= --skip-ami
CROSSED_WORKERS      ?= 1

crossed-lane: deps extract
	$(PYTHON) scripts/crossed_corners.py --benches lane --workers $(CROSSED_WORKERS) $(if $(ONLY),--only $(ONLY)) \
	    --lane-options="$(CROSSED_LANE_OPTIONS)"

# tap map from the model fitted with the extracted final stage at every corner
tap-sweep: deps extract
	$(PYTHON) scripts/tap_sweep.py --jobs 2

# model bench at slow, with its record eye plot
model-eye: deps extract
	$(SIGNOFF) sim $(CONFIG) model --corner slow
	cp build/signoff/lane.sim.model/spec/model/slow/model_eye.png doc/plots/model_eye_slow.png

# logic bench and reset test outside sign-off, against the schematic cells
logic:
	mkdir -p build/logic
	cat cells/trim_dac.sp cells/predriver.sp > build/logic/cells.sp
	SIGNOFF_DIR=$(CURDIR)/build/logic SIGNOFF_NETLIST=$(CURDIR)/build/logic/cells.sp \
	    $(PYTHON) benches/logic.py

# logic through the stock ORFS flow, built before sign-off, with the manifest
# of its inputs that the flow bench checks
FLOW_INPUTS := $(wildcard rtl/*.sv) $(filter-out flow/timing.tcl,$(wildcard flow/*))

orfs: build/flow/manifest.json

build/flow/manifest.json: $(FLOW_INPUTS) scripts/flow_build.py
	$(PYTHON) scripts/flow_build.py

# flow bench on that build outside sign-off, against the schematic capture cell
flow: orfs
	mkdir -p build/flow/bench
	cp cells/cmos_mux2.sp build/flow/bench/cells.sp
	SIGNOFF_DIR=$(CURDIR)/build/flow/bench SIGNOFF_NETLIST=$(CURDIR)/build/flow/bench/cells.sp \
	    $(PYTHON) benches/flow.py

# trim code against clock cycles, model fitted at every corner
training-trace: deps
	$(PYTHON) scripts/training_trace.py doc/plots/training_trace.png

plots:
	$(PYTHON) scripts/plot_channel.py doc/plots/channel_loss.png

# drawn final stage, klayout.db script
PYTHON_EXE ?= $(PYTHON)

layout: build/gds/final_stage.gds

build/gds/final_stage.gds: layout/final_stage.py
	$(PYTHON_EXE) layout/final_stage.py $@

# Magic's extraction through signoff, with parallel gate fingers merged
extract: build/extracted/final_stage_merged.spice

build/extracted/final_stage_merged.spice: build/gds/final_stage.gds scripts/merge_fingers.py cells/final_stage.sp
	$(SIGNOFF) extract -D extracted= --out build/signoff/extract --to build/extracted/magic \
	    signoff/final_stage.toml final_stage
	$(PYTHON) scripts/merge_fingers.py build/extracted/magic/final_stage.spice $@

layout-plot: build/gds/final_stage.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/gds/final_stage.gds doc/plots/final_stage_layout.png

clean:
	rm -rf build
