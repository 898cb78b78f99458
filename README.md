# KASOL

KASOL sizes low-power 2.4 GHz receiver blocks on IHP SG13G2. It runs batch ngspice under an optimiser to find transistor, inductor and bias values, and carries the chosen sizing through layout, extraction and sign-off. Its first block is a two-stage cascode LNA with forward body bias for a 0.6 V supply, which you can re-size for each supply and chip.

The project has its two central cells. The stage-1 cascode cell (`stage1`) holds the input device M1, its cascode M2 and the cascode replica MR1, MR2 in one nBuLay-isolated p-well whose bulk is fed from VB. Its schematic is `cells/stage1.spice`, its layout is drawn by `kasol/layout/stage1.py`, and `benches/stage_dc.sp` judges its bias over the corners (`doc/stage1.rst`). The load spiral cell (`spiral_ld`) is the kit's `inductor2` PCell with a VSS guard ring, simulated with the project's own lumped model `models/inductor2.lib`, chosen from the table of legal PCell parameters `models/inductor2_legal.csv`, extracted by `kasol/extract.py`, and judged by `benches/spiral_z.sp` (`doc/spiral_ld.rst`). The first step of the tool is in place too: the named configurations `configs/wsn-0v6-fbb.toml` (0.6 V, VB = 0.3 V) and `configs/wsn-1v2-nobias.toml` (1.2 V, VB = 0 V), read by `kasol/config.py`, and the hand equations of `kasol/hand.py`, which fit the kit's `sg13_lv_nmos` and give the optimiser its starting point and bounds (`doc/hand_equations.rst`). The second step renders the LNA from a sizing: `templates/lna.spice.j2` holds its two cascode stages, `kasol netlist` writes `cells/lna.spice` and the bench bias file `designs/NAME/bias.spice`, and `kasol.batch` evaluates batches of candidates at every corner with one ngspice process per corner and catches every run that fails (`doc/batch.rst`). `signoff/lna.toml` judges the LNA's schematic with the benches `benches/lna_sp.sp`, `lna_noise.sp`, `lna_dc.sp`, `lna_fom.sp`, `lna_p1db.sp` and `lna_iip3.sp` at three corners and over 30 mismatch samples, and `kasol.large_signal` works out IP1dB and IIP3 from the transient runs (`doc/lna_benches.rst`). The hand sizing meets every small-signal and DC row on the schematic and misses IP1dB at tt and slow_cold. The optimiser and the LNA layout are not built yet; `signoff/pending` lists every part of the plan that is still open.

## Set-up

You need the tools below on your PATH and the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`). The first `make` command that needs Python creates `.venv` with the packages pinned in `pyproject.toml`, and creates it again whenever that file changes. It also installs the `kasol` command in `.venv/bin`, which runs the package from the source tree. Then there are two commands:

| Command | What it does |
|---|---|
| `make stage` | Draws `build/gds/stage1.gds` from the schematic and runs `signoff run signoff/stage.toml` on it |
| `make test` | Runs the pytest suite, prints the hand equations of both configurations (`make hand`), renders their LNA netlists (`make netlist`), signs off both central cells (`make stage`, `make spiral`) and runs `signoff run signoff/lna.toml` (`make lna`) |

These targets are also useful on their own:

| Command | What it does |
|---|---|
| `make hand` | Runs `kasol hand NAME` for every configuration, which prints the starting point and bounds and writes `designs/NAME/hand.toml` |
| `make netlist` | Runs `kasol netlist NAME` for every configuration, which writes the LNA schematic (`cells/lna.spice` for `wsn-0v6-fbb`, `designs/NAME/lna.spice` for the others) and `designs/NAME/bias.spice` |
| `make lna` | Renders the netlists and runs `signoff run signoff/lna.toml` |
| `kasol batch NAME` | Runs the sizing of a configuration through the batch decks at its corners and prints its figures and the worst corner of each row |
| `make spiral` | Draws `build/gds/spiral_ld.gds`, extracts it with `kasol.extract`, runs the guard-ring check `rules/guard_ring.py` on every built layout (`make rules`) and runs `signoff run signoff/spiral.toml` |

`.ci/run` does the same on a clean machine: it installs the Debian packages that are missing, runs `make test` on a clone without `.venv`, checks that the committed files under `designs/` and `cells/` are the ones that `make hand` and `make netlist` write, and prints `signoff/pending`.

Five one-off runs are kept outside CI: `make crossings` runs the stage bench at both ends of the supply range at every corner, `make stage-mc` runs it over 300 mismatch samples at tt, `make spiral-table` redraws every candidate spiral into the legal table (about a minute), `make bench-batch WORKERS=2` times the same 40 candidates in batch decks and with one ngspice process each, and `make characterise WORKERS=3` runs the full p1db and iip3 sweeps at every corner and plots the output power (16 minutes with three workers).

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction and every specification row. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | Every simulation, with the kit's OSDI models |
| Magic, Netgen | Extraction and LVS, called by `signoff`; Magic also by `kasol.extract` for layouts with spirals |
| KLayout 0.30 | DRC, called by `signoff`; the `klayout` Python module draws the layouts with the kit's SG13_dev PCells |
| Python 3.11 | The `kasol` package; `klayout`, `psutil` (for the klayout module), `sympy`, `mpmath` (for sympy), `jinja2`, `markupsafe` (for Jinja2), `spicelib` and `matplotlib` (for the plot of `make characterise`) from PyPI, and for the tests `pytest` and `scikit-rf` |

The optimiser will import Optuna and pymoo, which are not installed yet.

## Layout of the repository

| Path | Contents |
|---|---|
| `kasol/` | The Python package (`kasol.config` reads configurations, `kasol.hand` holds the hand equations, `kasol.netlist` renders the LNA, `kasol.batch` runs batch decks, `kasol.worst` takes the worst corner of each row, `kasol.device` characterises the kit's NMOS, `kasol.layout` draws layouts with klayout.db, `kasol.inductor` is the spiral model's twin, `kasol.extract` extracts layouts with spirals) |
| `configs/` | Named configurations |
| `templates/` | Jinja2 templates of the LNA and of the batch decks |
| `designs/` | Starting point of each configuration (`designs/NAME/hand.toml`, generated by `make hand`) and its bench bias file (`designs/NAME/bias.spice`, generated by `make netlist`) |
| `models/` | The lumped spiral model and the legal spiral table |
| `rules/` | The project's own layout checks (KLayout Python) |
| `cells/` | Schematic netlists |
| `benches/` | Plain ngspice decks that sign-off runs (`kasol.bench` runs them outside sign-off) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Cell descriptions and the design review table |
| `tests/` | pytest tests, with `tests/cases/` for own inputs and `tests/faults/` for planted patches |
