# KASOL build and test

PYTHON ?= .venv/bin/python
VENV := .venv/.stamp
BASE_PYTHON ?= python3
SIGNOFF ?= signoff
WORKERS ?= 2
GDS := build/gds
export PYTHONPATH := $(CURDIR)

.PHONY: venv hand netlist lna lna-1v2 crosscheck batch optimize mc crossings-lna bench-optimize pytest compression bias bias-variants characterise stage layout rules spiral spiral-layout spiral-extract spiral-rules spiral-table test test-placement test-worst bench-batch crossings stage-mc stage-sweep nmos-l clean

# The pins live in pyproject.toml, and a .pth file and the kasol command point at the source tree.
# The stamp is a copy of pyproject.toml, so a copied tree with new file times keeps its environment.
venv: $(VENV)

$(VENV): pyproject.toml
	@if cmp -s pyproject.toml $@; then touch $@; else \
	  echo "venv: installing the packages of pyproject.toml into .venv"; \
	  rm -rf .venv && $(BASE_PYTHON) -m venv .venv && \
	  .venv/bin/pip install -q $$($(BASE_PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))') && \
	  echo "$(CURDIR)" > $$(.venv/bin/python -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')/kasol.pth && \
	  printf '#!/bin/sh\nexec "%s/.venv/bin/python" -m kasol "$$@"\n' "$(CURDIR)" > .venv/bin/kasol && chmod +x .venv/bin/kasol && \
	  cp pyproject.toml $@; fi

layout: $(GDS)/stage1.gds $(GDS)/spiral_ld.gds $(GDS)/bias_ref.gds

$(GDS)/stage1.gds: cells/stage1.spice kasol/spice.py $(wildcard kasol/layout/*.py) | $(VENV)
	$(PYTHON) -m kasol.layout.stage1 --schematic $< --gds $@

$(GDS)/bias_ref.gds: cells/bias_ref.spice kasol/spice.py $(wildcard kasol/layout/*.py) | $(VENV)
	$(PYTHON) -m kasol.layout.bias_ref --schematic $< --gds $@

$(GDS)/spiral_ld.gds: cells/spiral_ld.spice models/inductor2_legal.csv kasol/inductor.py kasol/spice.py $(wildcard kasol/layout/*.py) | $(VENV)
	$(PYTHON) -m kasol.layout.spiral_ld --schematic $< --gds $@

build/extracted/spiral_ld.spice: $(GDS)/spiral_ld.gds cells/spiral_ld.spice kasol/extract.py kasol/inductor.py | $(VENV)
	$(PYTHON) -m kasol.extract --gds $< --schematic cells/spiral_ld.spice --cell spiral_ld --out $@

# the project's own layout checks, on every built layout
rules: layout
	$(PYTHON) rules/guard_ring.py $(GDS)/*.gds

stage: $(GDS)/stage1.gds
	$(SIGNOFF) run signoff/stage.toml

spiral-layout: $(GDS)/spiral_ld.gds

spiral-extract: build/extracted/spiral_ld.spice

spiral-rules: spiral-layout
	$(PYTHON) rules/guard_ring.py $(GDS)/spiral_ld.gds

spiral: spiral-extract rules
	$(SIGNOFF) run signoff/spiral.toml

# the constant-gm bias reference, its start-up benches at every corner and its 30 mismatch samples
bias: $(GDS)/bias_ref.gds
	$(SIGNOFF) run signoff/bias.toml -v

# starting point and bounds of every configuration, written to designs/NAME/hand.toml
CONFIGS := wsn-0v6-fbb wsn-1v2-nobias

hand: $(VENV)
	for name in $(CONFIGS); do $(PYTHON) -m kasol hand $$name || exit 1; done

# LNA schematic of every configuration from its sizing, cells/lna.spice for the signed-off one, and the bench bias
netlist: $(VENV)
	for name in $(CONFIGS); do $(PYTHON) -m kasol netlist $$name || exit 1; done

# -v prints the rows met on the schematic too, with their figures at every corner and over the samples
lna: netlist
	@echo "lna: signoff run signoff/lna.toml runs the six benches at three corners, 30 mismatch samples and the faults;"
	@echo "lna: it takes about 11 minutes on two cores, most of it in the p1db transients, and prints nothing until it ends"
	$(SIGNOFF) run signoff/lna.toml -v

# the same for wsn-1v2-nobias, on the schematic at its three corners
lna-1v2: netlist
	$(SIGNOFF) run signoff/lna-1v2.toml -v

# the chosen sizing of every configuration through the plain sp and noise benches, against the optimiser's figures
crosscheck: netlist
	for name in $(CONFIGS); do $(PYTHON) -m kasol.crosscheck $$name || exit 1; done

# the sizing of one configuration through the batch decks at its corners
CONFIG ?= wsn-0v6-fbb
batch: $(VENV)
	$(PYTHON) -m kasol batch $(CONFIG) --workers $(WORKERS)

# outside CI: the worst-case sizing search of one configuration, written to designs/NAME/sizing.toml and front.csv;
# a stopped run resumes from its study in build/optimize/NAME
TRIALS ?= 480
SEED ?= 1
BATCH ?= 12
ENGINE ?= tpe
optimize: $(VENV)
	$(PYTHON) -m kasol optimize $(CONFIG) --trials $(TRIALS) --seed $(SEED) --workers $(WORKERS) --batch $(BATCH) \
	  --engine $(ENGINE)

# outside CI: 500 mismatch samples of the chosen sizing at tt, reported in build/mc/NAME
mc: netlist
	$(PYTHON) -m kasol.mc $(CONFIG) --samples 500 --workers $(WORKERS)

# outside CI: every binding bench at the crossings of process, temperature, supply, passives and metal
crossings-lna: netlist
	$(PYTHON) -m kasol.study.crossings_lna --workers $(WORKERS)

# outside CI: TPE, NSGA-II and random search at the same budget with three seeds each, PARALLEL searches at a time
BENCH_TRIALS ?= 96
PARALLEL ?= 3
bench-optimize: $(VENV)
	$(PYTHON) -m kasol.study.bench_optimize $(CONFIG) --trials $(BENCH_TRIALS) --workers $(WORKERS) --parallel $(PARALLEL)

# the pytest suite alone
pytest: $(VENV)
	$(PYTHON) -m pytest

test: $(VENV)
	$(PYTHON) -m pytest
	$(MAKE) hand
	$(MAKE) netlist
	$(MAKE) crosscheck
	$(MAKE) stage
	$(MAKE) spiral
	$(MAKE) bias
	$(MAKE) lna
	$(MAKE) lna-1v2

# outside CI: redraw every candidate spiral, a few minutes
spiral-table: $(VENV)
	$(PYTHON) -m kasol.spiral_table --out models/inductor2_legal.csv

test-placement: $(VENV)
	$(PYTHON) -m pytest tests/test_stage1_layout.py -k placement

test-worst: $(VENV)
	$(PYTHON) -m pytest tests/test_worst.py

# outside CI: the full p1db and iip3 sweeps at every corner, with the output power plotted
characterise: netlist
	$(PYTHON) -m kasol.study.characterise --workers $(WORKERS)

# outside CI: the cascode gates and L(M4) against IP1dB at slow_cold
compression: netlist
	$(PYTHON) -m kasol.study.compression --workers $(WORKERS)

# outside CI: bias_ref with its PMOS n-well on VB and without its start-up device
bias-variants: $(VENV)
	$(PYTHON) -m kasol.study.bias_variants --workers $(WORKERS)

# outside CI: the same candidates in batch decks and one ngspice run each, WORKERS at a time
bench-batch: $(VENV)
	$(PYTHON) -m kasol.batch --bench wsn-0v6-fbb --count 40 --workers $(WORKERS)

# one-off runs outside CI, written up in doc/stage1.rst
crossings: layout
	status=0; for corner in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim signoff/stage.toml dc --corner $$corner --samples 0 --at vdd=0.57,0.6,0.63 || status=1; \
	done; exit $$status

stage-mc: layout
	$(SIGNOFF) sim signoff/stage.toml dc --corner tt --samples 300

stage-sweep: $(VENV)
	$(PYTHON) -m kasol.study.stage1_sweep --workers 2

# the kit's .spiceinit beside the deck finds the model libraries
nmos-l:
	for corner in "tt 27" "ss -40"; do set -- $$corner; \
	  mkdir -p build/nmos_l/$$1; cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/nmos_l.sp build/nmos_l/$$1/; \
	  printf '.lib cornerMOSlv.lib mos_%s\n.temp %s\n' $$1 $$2 > build/nmos_l/$$1/corner.lib; \
	  echo "== $$1, $$2 C"; (cd build/nmos_l/$$1 && PDK=ihp-sg13g2 ngspice -b nmos_l.sp | grep -E '^(l_um|id_ua|gm_over_id) =') || exit 1; \
	done

clean:
	rm -rf build
