# TORSA: 16-word x 16-bit SRAM hard macro on SKY130. Run from the project's root.
#   make            the whole-macro march at typical, printing its figures
#   make test       the Python tests, the drawn column pair, the whole sign-off, the pending list
#   make gds        build/gds/colpair.gds from layout/colpair.py (never committed)
# Longer runs, recorded, not part of CI:
#   make trim-sweep dv_sae_mv against trim code at every corner -> trim/sweep.md
#   make crossings  the read slice's shortest runs at the range's crossings (doc/crossings.md)
#   make energy     read energy per block at tt against the budget of doc/read_loop.md
#   make views      the drawn pair's benches on its extraction and its schematic at tt (doc/views.md)
#   make trim-codes trim/codes.sp from the controller's search on the model at every corner
#   make model-spread the model's worst of twenty against the read bench's worst seed (doc/model_spread.md)
#   make flow       the trim-search controller through the stock OpenROAD flow (flow/run.sh)
#   make plots      the datasheet's PNGs (doc/plots.py) from the last sign-off run and make energy
# Generated netlists and stimulus (committed with their generators):
#   make netlists   spice/colpair, column, array, torsa and row_decoder
#   make stimulus   benches/march_stim.sp and benches/march_schedule.csv

PYTHON ?= python3
# the Python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all march test pytest gds signoff pending trim-sweep netlists stimulus crossings energy views plots flow trim-codes model-spread clean

all: march

# signoff sim exits 1 when a row misses: read_energy does (signoff/pending)
march:
	signoff sim signoff/torsa.toml march --corner tt

test: pytest gds signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

gds:
	$(KLAYOUT_PYTHON) layout/colpair.py build/gds/colpair.gds

# signoff exits 0 on PASS and OPEN, 1 on FAIL, 2 on ERROR; each configuration's log is kept
signoff:
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  start=$$(date +%s); \
	  signoff run $$c; \
	  echo "== $$c took $$(( $$(date +%s) - start )) s; each bench's runs (R9):"; \
	  $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$c .toml)/spec; \
	done

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

trim-sweep:
	$(PYTHON) trim/sweep.py --corners tt ss_cold ff_hot sf_hot fs_hot

# the march's missed read_energy row (exit 1) does not stop the split; a run that cannot go
# (exit 2) does, and energy.py fails on a run with no output
energy:
	signoff sim signoff/torsa.toml march --corner tt; rc=$$?; [ $$rc -le 1 ] || exit $$rc
	$(PYTHON) tools/energy.py --csv doc/energy_split.csv

# the extraction needs the GDS; each bench once on each view
views: gds
	$(PYTHON) tools/views.py --md doc/views.md

netlists:
	$(PYTHON) spice/gen_row_decoder.py
	$(PYTHON) spice/gen_parents.py

stimulus:
	$(PYTHON) benches/gen_march.py

crossings: ; $(PYTHON) tools/crossings.py

plots: ; $(PYTHON) doc/plots.py

flow: ; flow/run.sh

trim-codes: ; $(PYTHON) trim/from_controller.py

# design review B10: the model's worst of twenty against the read bench's worst seed, every corner
model-spread: gds
	$(PYTHON) -m model.compare --doc doc/model_spread.md

clean:
	rm -rf build
