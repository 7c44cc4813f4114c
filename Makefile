PYTHON ?= python3
CONFIGS := signoff/cdac8.toml

.PHONY: all gds netlists cells check signoff studies bench

all: gds netlists

gds:
	$(PYTHON) -m roltile.build --out build/gds

netlists:
	$(PYTHON) -m roltile.netlist --out build/cells

# the committed schematics and generated decks, after a change of their sources
cells:
	$(PYTHON) -m roltile.netlist --out cells
	$(PYTHON) benches/reset_deck.py
	$(PYTHON) studies/reference_bench/deck.py

check: gds
	$(PYTHON) -m roltile.netlist --check cells
	$(PYTHON) benches/reset_deck.py --check
	$(PYTHON) studies/reference_bench/deck.py --check
	$(PYTHON) -m pytest -q
	$(PYTHON) -m roltile.check designs/cdac8.toml build/gds/cdac8.gds
	$(PYTHON) studies/reference_bench/run.py mismatch --samples 40
	$(MAKE) --no-print-directory signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# every configuration runs even after one fails, so that each prints its verdict and time
signoff:
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

# the studies' figures; needs the studies extra for the plot
studies:
	$(PYTHON) studies/reference_bench/run.py reference
	$(PYTHON) studies/reference_bench/run.py parasitic --plot studies/reference_bench/parasitic.png
	$(PYTHON) studies/reference_bench/run.py mismatch --samples 500

# build times of the array and the time of its sign-off run, as figures
bench: gds
	$(PYTHON) -m roltile.bench
