# KASOL build and test

PYTHON ?= .venv/bin/python
BASE_PYTHON ?= python3
SIGNOFF ?= signoff
GDS := build/gds
export PYTHONPATH := $(CURDIR)

.PHONY: venv stage layout rules spiral spiral-layout spiral-extract spiral-rules spiral-table test test-placement crossings stage-mc stage-sweep nmos-l clean

# the pins live in pyproject.toml; the package itself runs from the source tree
venv:
	rm -rf .venv
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install -q $$($(BASE_PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))')

layout: $(GDS)/stage1.gds $(GDS)/spiral_ld.gds

$(GDS)/stage1.gds: cells/stage1.spice kasol/spice.py $(wildcard kasol/layout/*.py)
	$(PYTHON) -m kasol.layout.stage1 --schematic $< --gds $@

$(GDS)/spiral_ld.gds: cells/spiral_ld.spice models/inductor2_legal.csv kasol/inductor.py kasol/spice.py $(wildcard kasol/layout/*.py)
	$(PYTHON) -m kasol.layout.spiral_ld --schematic $< --gds $@

build/extracted/spiral_ld.spice: $(GDS)/spiral_ld.gds cells/spiral_ld.spice kasol/extract.py kasol/inductor.py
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

test:
	$(PYTHON) -m pytest
	$(MAKE) stage
	$(MAKE) spiral

# outside CI: redraw every candidate spiral, a few minutes
spiral-table:
	$(PYTHON) -m kasol.spiral_table --out models/inductor2_legal.csv

test-placement:
	$(PYTHON) -m pytest tests/test_stage1_layout.py -k placement

# one-off runs outside CI, written up in doc/stage1.rst
crossings: layout
	status=0; for corner in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim signoff/stage.toml dc --corner $$corner --samples 0 --at vdd=0.57,0.6,0.63 || status=1; \
	done; exit $$status

stage-mc: layout
	$(SIGNOFF) sim signoff/stage.toml dc --corner tt --samples 300

stage-sweep:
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
