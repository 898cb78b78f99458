# KASOL

KASOL sizes low-power 2.4 GHz receiver blocks on IHP SG13G2. It runs batch ngspice under an optimiser to find transistor, inductor and bias values, and carries the chosen sizing through layout, extraction and sign-off. Its first block is a two-stage cascode LNA with forward body bias for a 0.6 V supply, which you can re-size for each supply and chip.

The project has its two central cells. The stage-1 cascode cell (`stage1`) holds the input device M1, its cascode M2 and the cascode replica MR1, MR2 in one nBuLay-isolated p-well whose bulk is fed from VB. Its schematic is `cells/stage1.spice`, its layout is drawn by `kasol/layout/stage1.py`, and `benches/stage_dc.sp` judges its bias over the corners (`doc/stage1.rst`). The load spiral cell (`spiral_ld`) is the kit's `inductor2` PCell with a VSS guard ring, simulated with the project's own lumped model `models/inductor2.lib`, chosen from the table of legal PCell parameters `models/inductor2_legal.csv`, extracted by `kasol/extract.py`, and judged by `benches/spiral_z.sp` (`doc/spiral_ld.rst`). The hand equations, the netlist templates, the optimiser and the LNA itself are not built yet; `signoff/pending` lists every part of the plan that is still open.

## Set-up

You need the tools below on your PATH and the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`). Create the Python environment once with `make venv`, which installs the packages pinned in `pyproject.toml` into `.venv`; the `kasol` package runs from the source tree. Then there are three commands:

| Command | What it does |
|---|---|
| `make stage` | Draws `build/gds/stage1.gds` from the schematic and runs `signoff run signoff/stage.toml` on it |
| `make spiral` | Draws `build/gds/spiral_ld.gds`, extracts it with `kasol.extract`, runs the guard-ring check `rules/guard_ring.py` on every built layout (`make rules`) and runs `signoff run signoff/spiral.toml` |
| `make test` | Runs the pytest suite, then `make stage` and `make spiral` |

`.ci/run` does the same on a clean machine: it installs what is missing, creates the environment, runs `make test` and prints `signoff/pending`.

Three one-off runs are kept outside CI: `make crossings` runs the stage bench at both ends of the supply range at every corner, `make stage-mc` runs it over 300 mismatch samples at tt, and `make spiral-table` redraws every candidate spiral into the legal table (about a minute).

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction and every specification row. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | Every simulation, with the kit's OSDI models |
| Magic, Netgen | Extraction and LVS, called by `signoff`; Magic also by `kasol.extract` for layouts with spirals |
| KLayout 0.30 | DRC, called by `signoff`; the `klayout` Python module draws the layouts with the kit's SG13_dev PCells |
| Python 3.11 | The `kasol` package; `klayout` and `pytest` from PyPI |

The later steps of the plan import sympy, Jinja2, spicelib, Optuna and pymoo. None of them is installed yet, since no part that imports them is built.

## Layout of the repository

| Path | Contents |
|---|---|
| `kasol/` | The Python package (`kasol.layout` draws layouts with klayout.db, `kasol.inductor` is the spiral model's twin, `kasol.extract` extracts layouts with spirals) |
| `models/` | The lumped spiral model and the legal spiral table |
| `rules/` | The project's own layout checks (KLayout Python) |
| `cells/` | Schematic netlists |
| `benches/` | Plain ngspice decks that sign-off runs |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Cell descriptions and the design review table |
| `tests/` | pytest tests, with `tests/cases/` for own inputs and `tests/faults/` for planted patches |
