PYTHON ?= python3
TABLES := build/tables
CONFIG := signoff/alpine_beacon.toml

.PHONY: setup rtl tables build main test signoff mismatch-core clean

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

build: rtl tables

# the main job: the whole circuit powers up, calibrates and amplifies at typical
main: setup build
	signoff sim $(CONFIG) whole --corner tt

test: setup build
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff: build
	signoff run $(CONFIG)

# design review DR1: 20 mismatch samples of the output stage and replica alone
mismatch-core: build
	scripts/mismatch_core.sh

clean:
	rm -rf build
