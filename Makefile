PYTHON ?= python3
TABLES := build/tables
CONFIG := signoff/alpine_beacon.toml
CONFIGS := signoff/pa_core.toml $(CONFIG)
# one simulator a core: signoff's jobs, with the model bench running its own decks one at a time, and up to
# three once signoff leaves cores idle (MODEL_JOBS=idle, see IdleCores in the bench)
JOBS ?= $(shell nproc)
export MODEL_JOBS ?= idle

.PHONY: setup rtl tables layout layout-plot flow build main test signoff ground-sweep mismatch-corners mismatch-core comparator bias-chain logic-tb calib-20mhz pae-code-high pcomp-dwell model-dwell model-drift held-gain held-check crossings sparam-crossings op-scan driver-sweep touchstone clean

setup:
	scripts/setup.sh

rtl:
	scripts/build_rtl.sh

tables:
	mkdir -p $(TABLES) doc
	scripts/kit_header.sh tt > $(TABLES)/kit_header.spice
	cp scripts/spiceinit $(TABLES)/.spiceinit
	cd $(TABLES) && ngspice -b ../../benches/tables/npn13g2_ft.sp > npn13g2_ft.log 2>&1
	cd $(TABLES) && ngspice -b ../../benches/tables/hv_mos_gmid.sp > hv_mos_gmid.log 2>&1
	PYTHONPATH=python $(PYTHON) -m alpine_beacon.tables $(TABLES) doc/tables.png

# the drawn output core, and the inductance estimate of its wiring (both generated, in build/gds)
layout:
	mkdir -p build/gds
	$(PYTHON) layout/pa_core.py build/gds/pa_core.gds
	$(PYTHON) scripts/core_wiring.py build/gds/pa_core_strips.json build/gds/pa_core_wiring.inc

# picture of the drawn core
layout-plot: layout
	$(PYTHON) scripts/layout_plot.py build/gds/pa_core.gds doc/pa_core_layout.png

# the SAR controller through the stock OpenROAD flow, up to the routed layout and its reports
flow:
	scripts/flow.sh

build: rtl tables layout flow

# the main job: the whole circuit powers up, calibrates and amplifies at typical
main: setup build
	signoff sim $(CONFIG) whole --corner tt

# both configurations run even when the first fails, so CI shows every verdict
test: setup build
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

signoff: build
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

# design review DR1: 20 mismatch samples of the output stage and replica alone
mismatch-core: build
	signoff sim signoff/pa_core.toml core --corner tt --samples 20

# the two-port at every corner, bond and lead against the common ground inductance, with each
# stability row's worst point at each inductance, into build/ground_sweep/ground_sweep.md
GROUND_CORNERS ?= tt,slow_cold,slow_hot,fast_cold
GROUND_LGND ?= 0,5p,10p,15p
GROUND_JOBS ?= $(JOBS)
ground-sweep: build
	$(PYTHON) scripts/ground_sweep.py $(CONFIG) --corners $(GROUND_CORNERS) --lgnd $(GROUND_LGND) \
	  --jobs $(GROUND_JOBS) --out build/ground_sweep

# the calibration's 20 mismatch samples at the three extreme corners
# MISMATCH_SEED draws another fixed set of samples (signoff sim --seed), in a folder of its own.
MISMATCH_JOBS ?= $(JOBS)
MISMATCH_SEED ?=
MISMATCH_RUNS := build/mismatch_corners$(if $(MISMATCH_SEED),_seed$(MISMATCH_SEED))
mismatch-corners: build
	-signoff sim $(CONFIG) calib --corner slow_cold,slow_hot,fast_cold --samples 20 -j $(MISMATCH_JOBS) \
	  $(if $(MISMATCH_SEED),--seed $(MISMATCH_SEED)) --out $(MISMATCH_RUNS)
	$(PYTHON) scripts/mismatch_corners.py $(MISMATCH_RUNS)

# design review DR3: comparator threshold through the real Rs and Rref, 10 and 20 MHz strobes
comparator:
	for corner in tt slow_cold slow_hot fast_cold; do scripts/run_deck.sh benches/comparator.sp $$corner || exit 1; done

# reference, DAC and mirror with stand-in stage loads: code range, LSB and start-up
bias-chain:
	for corner in tt slow_cold slow_hot fast_cold; do scripts/run_deck.sh benches/bias_chain.sp $$corner || exit 1; done

# design review DR2: calibration with a 20 MHz clock
calib-20mhz: build
	signoff sim $(CONFIG) calib --corner tt --samples 0 --at tclk=50n

# design review DR6: PAE at slow_hot with the trim code one step high
pae-code-high: build
	signoff sim $(CONFIG) pcomp --corner slow_hot --at trim_offset=1

# the model bench at slow_hot with every step of its stage sweeps doubled, against CI's steps
model-dwell: build
	mkdir -p build/model_dwell
	-signoff sim $(CONFIG) model --corner slow_hot --out build/model_dwell/ci > build/model_dwell/ci.log 2>&1
	-MODEL_DWELL=4n signoff sim $(CONFIG) model --corner slow_hot --out build/model_dwell/long > build/model_dwell/long.log 2>&1
	grep -h '^model slow_hot' build/model_dwell/ci.log build/model_dwell/long.log

# the model's gain over temperature from its temperature runs alone at tt, on the present circuits and
# on a copy with the planted bias slope fault
DRIFT := build/model_drift
DRIFT_FAULT := tests/faults/ptat_share_long.patch

model-drift: build
	rm -rf $(DRIFT) && mkdir -p $(DRIFT)/copy
	tar --exclude=./.git --exclude=./$(DRIFT) -cf - . | tar -xf - -C $(DRIFT)/copy
	patch -p1 -d $(DRIFT)/copy < $(DRIFT_FAULT)
	-signoff sim benches/model_drift.toml model_drift --corner tt -j 1 --out $(DRIFT)/present > $(DRIFT)/present.log 2>&1
	-cd $(DRIFT)/copy && signoff sim benches/model_drift.toml model_drift --corner tt -j 1 --out ../fault > ../fault.log 2>&1
	@for run in present fault; do \
	  line=$$(grep -h '^model_drift tt: model_gain_drift_db' $(DRIFT)/$$run.log) || \
	    { echo "model-drift: no figures in $(DRIFT)/$$run.log"; exit 1; }; \
	  echo "$$run: $${line#model_drift tt: }"; \
	done

# the path's gain on the transistors at -40, 27 and 105 C with the code of a 27 C trim held, each corner
# beside the model's range (gain_drift_db), which reads the same two-ports through its stages
held-gain: build
	signoff sim benches/model_drift.toml held_gain --corner tt,slow_cold,slow_hot,fast_cold -j 4 --out build/held_gain

# the held-code figures of the model's laws against transistor sweeps at the held code, both printed
# signoff sim fails on a missed row, so the table checks for the figures instead.
HELD_CORNERS ?= tt slow_cold slow_hot fast_cold
HELD_JOBS ?= 2
HELD_RUNS := build/held_check

held-check: build
	mkdir -p $(HELD_RUNS)
	for corner in $(HELD_CORNERS); do \
	  rm -rf $(HELD_RUNS)/$$corner; \
	  MODEL_HELD_SWEEPS=1 MODEL_JOBS=$(HELD_JOBS) signoff sim $(CONFIG) model --corner $$corner -j 1 \
	    --out $(HELD_RUNS)/$$corner > $(HELD_RUNS)/$$corner.log 2>&1 || true; \
	done
	$(PYTHON) scripts/held_check.py $(HELD_RUNS) $(HELD_CORNERS)

# design review DR5: the driver alone into a stand-in of the output-stage input, against the cascade's P1dB
# The cascade's figures at each corner are kept, so a rerun with another DWELL only reruns the driver.
DRIVER_CORNERS ?= slow_hot tt
DWELL ?= 2n
DRIVER_RUNS := build/driver_sweep
CASCADE_INPUTS := $(wildcard spice/*.spice) benches/rf_fixture.inc benches/trim_search.inc \
	benches/sparam.sp benches/pcomp.sp benches/post/sparam.py benches/post/pcomp.py

# signoff sim fails on a missed row (PAE at slow_hot), so the post script checks for the figures instead
$(DRIVER_RUNS)/cascade_%.log: $(CASCADE_INPUTS)
	mkdir -p $(DRIVER_RUNS)
	signoff sim $(CONFIG) sparam pcomp --corner $* --at lbond=0.35n --at lbyp=50p -j 2 \
	  --out $(DRIVER_RUNS)/cascade_$* > $@.part || true
	mv $@.part $@

driver-sweep: build $(foreach corner,$(DRIVER_CORNERS),$(DRIVER_RUNS)/cascade_$(corner).log)
	for corner in $(DRIVER_CORNERS); do \
	  line=$$($(PYTHON) benches/post/driver_sweep.py params $(DRIVER_RUNS)/cascade_$$corner.log) || exit 1; \
	  name=driver_sweep_$${corner}_$(DWELL); \
	  sed -e "s/^\.param vfeed=.*/$$line/" -e "s/^\.param dwell=.*/.param dwell=$(DWELL)/" \
	    benches/driver_sweep.sp > $(DRIVER_RUNS)/$$name.sp || exit 1; \
	  scripts/run_deck.sh $(DRIVER_RUNS)/$$name.sp $$corner || exit 1; \
	  echo "driver_sweep $$corner, dwell $(DWELL):"; \
	  SIGNOFF_DIR=build/decks/$${name}_$$corner $(PYTHON) benches/post/driver_sweep.py figures \
	    $(DRIVER_RUNS)/cascade_$$corner.log --dwell $(DWELL) || exit 1; \
	done

# pcomp at slow_hot with five times the dwell of each step, beside the sweep that CI runs
# The slow copy takes about half an hour, so it is run as a copy of the CI run's deck with the
# dwell raised.
PCOMP_DWELL := 2n
PCOMP_DWELL_LONG := 10n

pcomp-dwell: build
	grep -q '^\.param hold=[0-9]* dwell=$(PCOMP_DWELL) ' benches/pcomp.sp || \
	  { echo "pcomp-dwell: benches/pcomp.sp does not step by $(PCOMP_DWELL)"; exit 1; }
	rm -rf build/pcomp_dwell
	-signoff sim $(CONFIG) pcomp --corner slow_hot -j 1 --out build/pcomp_dwell/ci
	run=$$(dirname build/pcomp_dwell/ci/spec/pcomp/*/run.sp); long=build/pcomp_dwell/long; \
	mkdir -p $$long && cp -P $$run/cells.spice $$run/cosim* $$long/ && cp scripts/spiceinit $$long/.spiceinit && \
	sed 's/^\.end$$/.param dwell=$(PCOMP_DWELL_LONG)\n.end/' $$run/run.sp > $$long/run.sp && \
	(cd $$long && ngspice -b run.sp > run.log 2>&1) && \
	SIGNOFF_DIR=$$long SIGNOFF_VDD=2.375 SIGNOFF_VDDD=1.14 $(PYTHON) benches/post/pcomp.py > $$long/post.log 2>&1; \
	tail -3 $$long/post.log
	@printf '%-24s %12s %12s\n' figure "dwell $(PCOMP_DWELL)" "dwell $(PCOMP_DWELL_LONG)"
	@for figure in op1db_dbm pae_pct pdc_p1db_mw vcb_peak_v psat_dbm gain_error_db; do \
	  ci=$$(grep -h "^$$figure = " build/pcomp_dwell/ci/spec/pcomp/*/post.log | awk '{print $$3}'); \
	  long=$$(grep -h "^$$figure = " build/pcomp_dwell/long/post.log | awk '{print $$3}'); \
	  [ -n "$$ci" ] && [ -n "$$long" ] || { echo "pcomp-dwell: $$figure missing"; exit 1; }; \
	  printf '%-24s %12s %12s\n' $$figure $$ci $$long; \
	done

# every bench once at the crossings of the ranges that the corners leave out
CROSSING_JOBS ?= $(JOBS)
CROSSING_CORNERS ?= fast_hot_low,tt_passives_wcs,tt_passives_bcs,hot_low_hbt_slow,hot_low_hbt_fast,cold_low_hbt_slow,cold_low_hbt_fast
crossings: build
	signoff sim benches/crossings.toml sparam pcomp calib whole startup --corner $(CROSSING_CORNERS) \
	  --samples 0 -j $(CROSSING_JOBS) --out build/crossings

# the two-port at every bond and lead at the crossings above and at each crossing of supply and
# temperature that the corners leave out, for the stability and base rows there
SPARAM_CROSSINGS ?= $(CROSSING_CORNERS),tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,slow_cold_high,slow_hot_high,fast_cold_low,fast_hot_high
sparam-crossings: build
	signoff sim benches/crossings.toml sparam --corner $(SPARAM_CROSSINGS) --samples 0 -j $(CROSSING_JOBS) --out build/sparam_crossings

# pcomp's operating point at every trim code from 8 to 23, at the corners and the crossings
OP_SCAN_CORNERS ?= tt,slow_cold,slow_hot,fast_cold,$(CROSSING_CORNERS)
op-scan: build
	rm -rf build/op_scan
	-signoff sim benches/crossings.toml op_scan --corner $(OP_SCAN_CORNERS) --samples 0 -j $(CROSSING_JOBS) --out build/op_scan > build/op_scan.log 2>&1
	$(PYTHON) scripts/op_scan.py build/op_scan

# two-port of the transmit path at every corner of the specification, as .s2p files for system simulation
TOUCHSTONE := build/touchstone
LBOND := 0.35n
LBYP := 50p

touchstone: build
	rm -f $(TOUCHSTONE)/*.s2p
	corners=$$($(PYTHON) scripts/touchstone.py corners signoff/alpine_beacon.limits.toml) && \
	signoff sim $(CONFIG) sparam --corner $$corners --at lbond=$(LBOND) --at lbyp=$(LBYP) -j 4 --out $(TOUCHSTONE)/runs && \
	$(PYTHON) scripts/touchstone.py write $(TOUCHSTONE)/runs $(TOUCHSTONE) $$corners --lbond $(LBOND) --lbyp $(LBYP)

# self-checking Icarus testbench of the SAR controller
logic-tb: rtl
	vvp -n build/sar_ctrl_tb.vvp

clean:
	rm -rf build
