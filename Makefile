PYTHON ?= python3
CONFIGS := signoff/cdac8.toml signoff/comparator.toml
GROUPS := input_pair tail_mirror load_pair latch_pair cross_pmos cross_nmos latch_pmos latch_nmos reset_nmos reset_pmos comparator
# released configurations run with the release bars, so that nothing of theirs may open again
RELEASED := signoff/cdac8.toml

.PHONY: all gds netlists cells check signoff gradient studies bench

all: gds netlists

gds:
	$(PYTHON) -m roltile.build --out build/gds

netlists:
	$(PYTHON) -m roltile.netlist --out build/cells

# the committed schematics and generated decks, after a change of their sources
cells:
	$(PYTHON) -m roltile.netlist --out cells
	$(PYTHON) benches/cdac8_deck.py
	$(PYTHON) studies/reference_bench/deck.py

check: gds
	$(PYTHON) -m roltile.netlist --check cells
	$(PYTHON) benches/cdac8_deck.py --check
	$(PYTHON) studies/reference_bench/deck.py --check
	$(PYTHON) -m pytest -q
	$(PYTHON) -m roltile.check designs/cdac8.toml build/gds/cdac8.gds
	for cell in $(GROUPS); do $(PYTHON) -m roltile.check designs/comparator.toml build/gds/$$cell.gds || exit 1; done
	$(MAKE) --no-print-directory gradient
	$(PYTHON) studies/reference_bench/run.py mismatch --samples 40
	$(MAKE) --no-print-directory signoff
	$(PYTHON) studies/second_calculations/run.py --netlist build/extracted/cdac8.spice
	$(PYTHON) studies/second_calculations/groups.py
	$(PYTHON) studies/second_calculations/comparator.py
	@echo "signoff/pending:"
	@cat signoff/pending

# every configuration runs even after one fails, so that each prints its verdict and time
signoff:
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  release=""; case " $(RELEASED) " in *" $$config "*) release="--release";; esac; \
	  signoff run $$config $$release || status=1; \
	  echo "wall time of signoff run $$config $$release: $$(( $$(date +%s) - start )) s"; \
	  echo "seconds of every bench run of $$config:"; \
	  $(PYTHON) -m roltile.runtimes build/signoff/$$(basename $$config .toml)/spec || status=1; \
	done; exit $$status

# the gradient gate on the arrays just built; signoff extract writes their netlists
gradient:
	signoff extract signoff/cdac8.toml cdac8 cdac8_rows
	$(PYTHON) -m roltile.model.gradient designs/cdac8.toml \
	  --library build/gds/cdac8.gds build/extracted/cdac8.spice \
	  --baseline build/gds/cdac8_rows.gds build/extracted/cdac8_rows.spice

# the studies' figures; needs the studies extra for the plot
studies:
	$(PYTHON) studies/reference_bench/run.py reference
	$(PYTHON) studies/reference_bench/run.py parasitic --plot studies/reference_bench/parasitic.png
	$(PYTHON) studies/reference_bench/run.py mismatch --samples 500
	$(PYTHON) studies/diffusion_edge/run.py

# build times of the array and the time of its sign-off run, as figures
bench: gds
	$(PYTHON) -m roltile.bench
