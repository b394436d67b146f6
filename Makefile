SHELL := bash
# a failing command on the left of a pipe fails the recipe
.SHELLFLAGS := -o pipefail -c
CARGO ?= cargo
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
VICTILE := target/release/victile
BUILD := build
SOURCES := Cargo.toml Cargo.lock $(shell find src tech -type f)
INPAIR := array --unit sg13_lv_nmos:w=2u,l=0.5u --pattern ABBA/BAAB --dummies 1 --ring ptap
SQUARE := square --len 150 --w 8 --s 2 --turns 3 --metal TopMetal2 --exit TopMetal1
SYMSQ := symsq --len 150 --w 8 --s 2 --turns 2 --ilen 15 --org 100,100

.PHONY: all views test checks xschem-testbench klayout-lvs lu-b-tile signoff bench tables crossings mc picture datasheet clean

all: views

$(VICTILE): $(SOURCES)
	$(CARGO) build --release --locked

$(BUILD):
	mkdir -p $@

views: $(BUILD)/cells.done

$(BUILD)/cells.done: $(VICTILE) specs/cells.toml specs/ota_fd.toml $(wildcard tables/*.csv) xschem/make_symbol.py | $(BUILD)
	$(VICTILE) cells --list specs/cells.toml -o $(BUILD)
	python3 xschem/make_symbol.py $(BUILD)/ota_fd.sym
	touch $@

# signoff's verdict decides the exit status, and the pending list and the
# drawn area of the OTA's tiles, signoff's goal figure, are printed whatever
# the verdict
define TILES_AREA
import json
goals = json.load(open("build/signoff/ota_fd/report.json"))["checks"]["goals"]
print("tiles_area_um2 =", goals["figures"]["tiles_area_um2"]["value"])
endef
export TILES_AREA

# The low-supply crossing decides the sense chains, so its gain row is
# judged here as well as in make crossings.
test: views
	$(CARGO) test --release --locked
	$(PYTHON_EXE) -m unittest discover -s checks -p 'test_*.py'
	$(MAKE) checks
	$(MAKE) xschem-testbench
	$(MAKE) crossings CROSSINGS=ff_hot_low CROSSING_BENCHES=loop_dm
	$(MAKE) klayout-lvs
	$(SIGNOFF) lock
	$(SIGNOFF) run signoff/ota_fd.toml; status=$$?; \
	  echo "signoff/pending:"; cat signoff/pending; \
	  $(PYTHON_EXE) -c "$$TILES_AREA" || status=1; exit $$status

# the picture of the assembled layout in the OTA's description
picture: views
	$(PYTHON_EXE) doc/picture.py $(BUILD)/ota_fd.gds ota_fd doc/ota_fd.png

DATASHEET_RUN ?= $(BUILD)/signoff/ota_fd
DATASHEET_SAMPLES := 40
DATASHEET_SIMS := cmrr psrr noise
VENV := $(BUILD)/venv

# matplotlib for the plots, in a virtual environment of the build folder
$(VENV)/matplotlib.done: | $(BUILD)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q matplotlib==3.10.0
	touch $@

# The datasheet comes from the signoff run in DATASHEET_RUN, which must have
# read the files that the tree holds now. The benches without a row run here
# on the same tree, cmrr and psrr over the samples of the mismatch rows. The
# behavioural model is fitted again to the new figures.
datasheet: picture $(VENV)/matplotlib.done
	$(SIGNOFF) sim signoff/ota_fd.toml cmrr --corner tt --samples $(DATASHEET_SAMPLES) | tail -1
	$(SIGNOFF) sim signoff/ota_fd.toml psrr --corner tt --samples $(DATASHEET_SAMPLES) | tail -1
	$(SIGNOFF) sim signoff/ota_fd.toml noise --samples 0 | tail -1
	$(PYTHON_EXE) doc/datasheet/collect.py $(DATASHEET_RUN) \
	  $(foreach bench,$(DATASHEET_SIMS),$(BUILD)/signoff/ota_fd.sim.$(bench)) -o doc/datasheet
	$(VENV)/bin/python doc/datasheet/plot.py $(DATASHEET_RUN) $(BUILD)/signoff/ota_fd.sim.noise -o doc/datasheet
	$(PYTHON_EXE) doc/datasheet/render.py doc/datasheet -o doc/datasheet.md
	python3 veriloga/fit.py doc/datasheet -o veriloga/ota_fd.va

RULE_SCRIPTS := latch_up wide_space contacts

# own checks on the built cells; the rule scripts print one figure per rule
# and cell
checks: views lu-b-tile
	$(PYTHON_EXE) checks/one_net.py $(BUILD)/vias_metal1_metal3_2000.gds a
	$(PYTHON_EXE) checks/one_net.py $(BUILD)/square.gds a b
	$(PYTHON_EXE) checks/one_net.py $(BUILD)/symsq.gds a b ct
	bash xschem/check_symbol.sh
	for tile in $(BUILD)/*.tile.toml; do \
	  $(PYTHON_EXE) checks/centroid_ring.py $${tile%.tile.toml}.gds $$tile | tail -1; \
	  test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done
	for gds in $(BUILD)/*.gds; do \
	  for script in $(RULE_SCRIPTS); do \
	    $(PYTHON_EXE) checks/$$script.py $$gds | tail -1 | sed "s|^|$$(basename $$gds .gds): |" || exit 1; \
	  done; \
	done

# the hand-drawn testbench of tests/cases/xschem, netlisted by xschem with
# the OTA's symbol and simulated, against loop_dm's gain at tt; it stays out
# of checks, which the fault copies run
xschem-testbench: views
	$(PYTHON_EXE) checks/xschem_testbench.py tests/cases/xschem/loop_dm.sch $(BUILD)/xschem_testbench

KIT_LVS_JOBS ?= 2

# the kit's run_lvs.py on every built cell against its CDL view, one run
# folder per cell; the verdict is read from each run's log, since run_lvs.py
# exits 0 on a mismatch
klayout-lvs: views
	$(PYTHON_EXE) checks/kit_lvs.py $(BUILD) $(BUILD)/klayout_lvs --jobs $(KIT_LVS_JOBS)

LU_B_PATTERN := ABABABABABABABABABABABABABABABAB/BABABABABABABABABABABABABABABABA/ABABABABABABABABABABABABABABABAB/BABABABABABABABABABABABABABABABA
LU_B_TILE := --unit sg13_lv_nmos:w=10u,l=0.5u --ring ptap --pattern $(LU_B_PATTERN)

# four rows of 32 NMOS units 10 um wide, whose innermost Activ lies 22.6 um
# from the ring; the compiler must refuse the tile, or draw it so that the
# LU.b script passes it
lu-b-tile: $(VICTILE) | $(BUILD)
	@mkdir -p $(BUILD)/lu_b
	@if $(VICTILE) array $(LU_B_TILE) -o $(BUILD)/lu_b/wide 2>$(BUILD)/lu_b/refused; then \
	  $(PYTHON_EXE) checks/latch_up.py $(BUILD)/lu_b/wide.gds; \
	else \
	  grep "past LU.b" $(BUILD)/lu_b/refused; \
	fi

signoff: views
	$(SIGNOFF) run signoff/ota_fd.toml

bench: $(VICTILE) | $(BUILD)
	@mkdir -p $(BUILD)/bench
	@runs=200; start=$$(date +%s%N); \
	for i in $$(seq $$runs); do $(VICTILE) $(INPAIR) -o $(BUILD)/bench/inpair >/dev/null || exit 1; done; \
	end=$$(date +%s%N); \
	echo "victile array (inpair): $$(( (end - start) / runs / 1000 )) us per run, mean of $$runs runs"
	@runs=200; start=$$(date +%s%N); \
	for i in $$(seq $$runs); do $(VICTILE) $(SQUARE) -o $(BUILD)/bench/square >/dev/null || exit 1; done; \
	end=$$(date +%s%N); \
	echo "victile square: $$(( (end - start) / runs / 1000 )) us per run, mean of $$runs runs"
	@runs=200; start=$$(date +%s%N); \
	for i in $$(seq $$runs); do $(VICTILE) $(SYMSQ) -o $(BUILD)/bench/symsq >/dev/null || exit 1; done; \
	end=$$(date +%s%N); \
	echo "victile symsq: $$(( (end - start) / runs / 1000 )) us per run, mean of $$runs runs"
	@runs=20; start=$$(date +%s%N); \
	for i in $$(seq $$runs); do $(VICTILE) ota --spec specs/ota_fd.toml -o $(BUILD)/bench >/dev/null || exit 1; done; \
	end=$$(date +%s%N); \
	echo "victile ota: $$(( (end - start) / runs / 1000 )) us per run, mean of $$runs runs"

MC_BENCHES := loop_dm offset
MC_SAMPLES := 300

# the rows with mismatch samples, with 300 samples at tt instead of CI's 40
mc: views
	for bench in $(MC_BENCHES); do \
	  $(SIGNOFF) sim signoff/ota_fd.toml $$bench --schematic --corner tt --samples $(MC_SAMPLES) \
	    | grep "^$$bench " || exit 1; \
	done

CROSSINGS := ss_cold ff_hot_low ss_bcs_hot ff_wcs_cold
CROSSING_BENCHES := op loop_dm loop_cm startup

# the benches of ota_fd's schematic at the corner crossings outside the
# locked corners, one corner and bench at a time, with the rows they judge
crossings: views
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim doc/study/crossings/crossings.toml $$bench --schematic --corner $$corner --samples 0 \
	      | grep -E "^($$bench |row )" || exit 1; \
	  done; \
	done

# the gm/ID tables are committed; this remakes them from their decks
tables:
	python3 tables/sweep.py --jobs 4

clean:
	rm -rf $(BUILD)
