# The project's Python lives in build/venv; its bin comes first on PATH so that the benches'
# post scripts, which signoff starts as `python3 -m rfmeas...`, find scikit-rf there.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/.installed

BENCHES := sp_high sp_low noise_high gain_1g6 ibody power startup iip3
# the package benches on Magic's own netlist, at their default, the nominal package in high gain
PACKAGE_BENCHES := sp_pkg sp_reg noise_pkg noise_reg
RESULTS := $(addprefix lna:,$(BENCHES)) $(addprefix lna_core:,$(PACKAGE_BENCHES)) lna_bias:bias_ratio
CONFIGS := signoff/lna.toml signoff/lna_core.toml signoff/lna_bias.toml

.PHONY: all venv tables gmid-plots layout extracted results pytest signoff test mismatch vpw-sweep fbb-sweep \
	crossings datasheet-plots datasheet-table model-records clean

all: results

# The venv's python is a link to the system interpreter, so a stamp file marks the install.
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(STAMP)

venv: $(STAMP)

# M1's 12 um fingers sit in another width bin of the kit's model than the 5 um of the tables
tables: venv
	$(PYTHON) -m rfmeas.gmid build --out build/gmid --jobs 2
	$(PYTHON) -m rfmeas.gmid build --out build/gmid/w12 --device nfet_01v8 --w 12 --jobs 2

# gm/ID and fT plots of the design notes, from the two tt nfet tables (M1 on 12 um fingers)
gmid-plots: build/gmid/nfet_01v8_tt_1v0_27c.npz build/gmid/w12/nfet_01v8_tt_1v0_27c.npz
	$(PYTHON) doc/gmid_plots.py --dir build/gmid --dir-m1 build/gmid/w12 --out doc

build/gmid/nfet_01v8_tt_1v0_27c.npz: | $(STAMP)
	$(PYTHON) -m rfmeas.gmid build --out build/gmid --device nfet_01v8 --corner tt_1v0_27c

build/gmid/w12/nfet_01v8_tt_1v0_27c.npz: | $(STAMP)
	$(PYTHON) -m rfmeas.gmid build --out build/gmid/w12 --device nfet_01v8 --corner tt_1v0_27c --w 12

# the drawn core, sized from the netlists in cells/, and its picture (make doc/lna_core_layout.png)
layout: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.py layout/devices.py $(wildcard cells/*.spice) | $(STAMP)
	$(PYTHON) layout/lna_core.py $@

# Magic's extraction with the parallel fingers of each device merged into one multi-finger
# instance, which the transient benches need to finish in minutes; every capacitor is kept
extracted: build/extracted/lna_core_merged.spice

build/extracted/lna_core_merged.spice: build/gds/lna_core.gds layout/extract.toml layout/merge_fingers.py
	signoff extract layout/extract.toml lna_core
	$(PYTHON) layout/merge_fingers.py build/extracted/lna_core.spice $@

doc/lna_core_layout.png: build/gds/lna_core.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

# every bench at typical on the drawn core, the table of results and the datasheet plots
# bias_ratio runs without its mismatch samples, whose row is pending; the table takes the nominal row.
results: tables extracted
	@rm -rf build/results && mkdir -p build/results
	@for entry in $(RESULTS); do \
	  config=$${entry%%:*}; bench=$${entry#*:}; flags=; \
	  if [ $$bench = bias_ratio ]; then flags="--samples 0"; fi; \
	  signoff sim signoff/$$config.toml $$bench --corner tt_1v0_27c $$flags > build/results/$$bench.txt 2>&1 \
	    || { cat build/results/$$bench.txt; exit 1; }; \
	done
	@$(PYTHON) benches/results.py build/results $(RESULTS)
	@$(PYTHON) doc/plots.py build/signoff doc

pytest: venv
	$(PYTHON) -m pytest -q

signoff: venv extracted
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: tables pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# longer sweeps, recorded in doc/sweeps.rst
mismatch: extracted
	signoff sim signoff/lna.toml gain_1g6 --corner ss_0v9_0c --samples 300

vpw-sweep: extracted
	signoff sim signoff/lna.toml vpw_sweep --corner ff_1v1_70c

# The band's lowest S21 in both modes against the supply at ss, with the wells biased and at 0 V,
# and the lowest supply meeting both gain limits (doc/fbb_sweep.rst, doc/lna_fbb_sweep.png).
# Each --at vdd replaces the corner's 0.9 V. FBB_RUNS="/tmp/..." keeps the runs out of build/.
FBB_CORNERS := ss_0v9_0c,ss_0v9_70c
FBB_SUPPLIES := 0.70,0.725,0.75,0.775,0.80,0.825,0.85,0.875,0.90
FBB_RUNS := build/signoff/fbb_sweep

fbb-sweep: extracted
	signoff sim $(SIGNOFF_FLAGS) signoff/lna.toml fbb_sweep --corner $(FBB_CORNERS) --at vdd=$(FBB_SUPPLIES) \
	  --at wells=1,0 --out $(FBB_RUNS)
	$(PYTHON) doc/fbb_table.py $(FBB_RUNS) doc --corners $(FBB_CORNERS) --supplies $(FBB_SUPPLIES)

# The crossings are kept out of test because they are run once by hand before the corners close.
# SIGNOFF_FLAGS="-j 3" holds the run to three simulations at a time on a shared machine.
crossings: venv
	signoff run $(SIGNOFF_FLAGS) benches/crossings.toml
	$(PYTHON) doc/crossings_table.py build/signoff/crossings doc/crossings.rst

# The datasheet's plots read the folders of `signoff run signoff/lna.toml` and `make mismatch`. Both
# runs must be the latest, because `make results` writes its tt samples where `make mismatch` does.
datasheet-plots: venv
	$(PYTHON) doc/datasheet_plots.py build/signoff doc

# The datasheet's tables of rows and of S11 at the package pin, from the folders of the three
# sign-off runs (`make signoff`).
datasheet-table: venv
	$(PYTHON) doc/performance.py build/signoff doc

# The model's records: a fit at every corner on the extracted core, the extracted LNA's band at
# the same corner, and the model's P1dB and IIP3 against frequency (doc/model_records.rst). The
# corner cards are copied to model/cards for users of the model.
MODEL_CORNERS := tt_1v0_27c ss_0v9_0c ss_0v9_70c ff_1v1_0c ff_1v1_70c

# A missed row still leaves its files, so each run's verdict is kept in its log and the loop goes on.
model-records: tables extracted
	@rm -rf build/model && mkdir -p build/model/cards
	@for corner in $(MODEL_CORNERS); do \
	  for bench in model sp_high noise_high; do \
	    signoff sim signoff/lna.toml $$bench --corner $$corner > build/model/$${bench}_$$corner.txt 2>&1; \
	  done; \
	  run=build/signoff/lna.sim; out=build/model/extracted/$$corner; mkdir -p $$out; \
	  cp $$run.model/spec/model/$$corner/lna_fit.model build/model/cards/$$corner.model; \
	  cp $$run.sp_high/spec/sp_high/$$corner/coarse.s2p $$run.sp_high/spec/sp_high/$$corner/other.s2p $$out/; \
	  cp $$run.noise_high/spec/noise_high/$$corner/noise.dat $$out/; \
	done
	$(PYTHON) model/records.py build/model doc $$(git rev-parse --short HEAD)
	@mkdir -p model/cards && cp build/model/cards/*.model model/cards/

clean:
	rm -rf build
