PYTHON ?= python3
BENCHES := sp_high sp_low noise_high gain_1g6 ibody power startup iip3 bias_ratio
CONFIGS := signoff/lna.toml signoff/lna_core.toml

.PHONY: all tables test results pytest signoff clean

all: results

tables:
	$(PYTHON) -m rfmeas.gmid build --out build/gmid --jobs 2

# every bench at typical, and the table of results
results: tables
	@rm -rf build/results && mkdir -p build/results
	@for bench in $(BENCHES); do \
	  signoff sim signoff/lna.toml $$bench --corner tt_1v0_27c > build/results/$$bench.txt 2>&1 \
	    || { cat build/results/$$bench.txt; exit 1; }; \
	  cp build/signoff/lna.sim.$$bench/spec/values.csv build/results/$$bench.csv; \
	done
	@$(PYTHON) -m rfmeas.results build/results

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: tables pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
