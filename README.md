# KASOL

KASOL sizes low-power 2.4 GHz receiver blocks on IHP SG13G2. You name a configuration (supply, bulk bias, design frequency, corners and the rows to meet), and `kasol optimize` runs batch ngspice under an optimiser to find the transistor, inductor and bias values for the worst case of every corner. `kasol netlist` renders the chosen sizing into schematics and bench files, and `signoff` judges them. Its first block is a two-stage cascode LNA with forward body bias and its own constant-gm bias reference, for a 0.6 V supply (`wsn-0v6-fbb`), which you re-size for each supply and chip; `wsn-1v2-nobias` is the same LNA at 1.2 V.

## Where the design stands

| Block | Sign-off | Rows missed, worst figure against the limit |
|---|---|---|
| Stage-1 cascode cell `stage1` | `signoff run signoff/stage.toml`: SIGNOFF PASS | none |
| Bias reference `bias_ref`, extracted | `signoff run signoff/bias.toml`: SIGNOFF PASS | none |
| Load spiral `spiral_ld`, extracted | `signoff run signoff/spiral.toml`: SIGNOFF OPEN | quality with the largest metal resistance 6.88 at fast_hot (≥ 8) |
| LNA of `wsn-0v6-fbb`, schematic | `signoff run signoff/lna.toml`: SIGNOFF OPEN | power 0.953 mW at fast_hot (≤ 0.6); IP1dB −30.36 dBm at slow_cold (≥ −20); power over 30 samples 0.670 mW; IP1dB with the least metal −32.13 dBm |
| LNA of `wsn-1v2-nobias`, schematic | `signoff run signoff/lna-1v2.toml`: SIGNOFF OPEN | S21 11.85 dB at fast_hot (≥ 12); power 1.203 mW at fast_hot (≤ 0.6); IP1dB −30.98 dBm at slow_cold (≥ −20); power over 30 samples 1.162 mW |

The LNA has no layout yet, so its rows are judged on the schematic, and every row met there stays open until the extracted netlist meets it. S21 of the 0.6 V LNA already fails 12 dB at slow_cold once the extracted `stage1` and `bias_ref` cells and the spirals' winding capacitance are added to the schematic. `signoff/pending` lists every open row with its figures and cause, and every part of the plan not built yet. The figures are from `make test` on a clean clone on 2026-12-25 (doc/lna_benches.rst, doc/optimize.rst).

## Set-up

You need the tools below on your PATH and the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`). The first `make` command that needs Python creates `.venv` with the packages pinned in `pyproject.toml` (about 30 s), and creates it again whenever that file changes. It also installs the `kasol` command as `.venv/bin/kasol`, which runs the package from the source tree; call it by that path or use the Make targets below. From a fresh clone, these two commands do all the set-up:

| Command | What it does | Time on two cores |
|---|---|---|
| `make lna` | Renders the netlists of both configurations and runs `signoff run signoff/lna.toml` on the LNA of wsn-0v6-fbb: the six benches at three corners, 30 mismatch samples and the planted faults. It prints nothing until it ends. | 11 min |
| `make test` | Runs the pytest suite, prints the hand equations of both configurations (`make hand`), renders their netlists (`make netlist`), runs the chosen sizing of each configuration through the plain benches (`make crosscheck`), signs off the central cells (`make stage`, `make spiral`, `make bias`) and runs `make lna` and `make lna-1v2` | 44 min |

The last line of every sign-off is its verdict. Only `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every item that failed is a row of `signoff/pending`, and the command exits with 0, so `make lna`, `make lna-1v2` and `make spiral` succeed while their blocks are open. `kasol batch` exits with 1 when a row of the configuration misses, so `make batch` stops with an error on both committed sizings.

The times were taken from `.ci/run` on a clean clone held to two cores (`taskset -c 0,1`), as in CI, on 2026-12-25. Sign-off runs the corners of a bench side by side, so `make lna` and `make lna-1v2` gain from a third core (`make lna` took 9 min 10 s on three cores on 2026-12-25) and no more from further ones. The pytest suite runs one test at a time with at most two ngspice processes, so it gains nothing beyond two cores. These targets are also useful on their own:

| Command | What it does | Time on two cores |
|---|---|---|
| `make pytest` | Runs the pytest suite alone, a short search of two batches with ngspice included | 7 min |
| `make hand` | Runs `kasol hand NAME` for every configuration, which prints the starting point and bounds and writes `designs/NAME/hand.toml` | 20 s |
| `make netlist` | Runs `kasol netlist NAME` for every configuration, which writes the LNA, `bias_ref` and stage-1 schematics and `designs/NAME/bias.spice` and `stage.spice` | 2 s |
| `make stage` | Draws `build/gds/stage1.gds` from the schematic and runs `signoff run signoff/stage.toml` on it | 30 s |
| `make batch CONFIG=NAME` | Runs `kasol batch NAME`, the sizing of a configuration through the batch decks at every point of the search, and prints its figures and the worst corner of each row; it exits with 1 while a row misses | 30 s |
| `make spiral` | Draws `build/gds/spiral_ld.gds`, extracts it with `kasol.extract`, runs the guard-ring check `rules/guard_ring.py` on every built layout (`make rules`) and runs `signoff run signoff/spiral.toml` | 15 s |
| `make bias` | Draws `build/gds/bias_ref.gds` and runs `signoff run signoff/bias.toml` | 10 min |
| `make crosscheck` | Runs `python -m kasol.crosscheck NAME` for every configuration: the chosen point of `sizing.toml` through the plain `benches/lna_sp.sp` and `lna_noise.sp` at every corner, whose S21 and NF must agree with the optimiser's within 0.5 dB and mu_min within 0.005 | 10 s |
| `make lna-1v2` | Renders the netlists and runs `signoff run signoff/lna-1v2.toml`, the LNA of wsn-1v2-nobias on its schematic; its p1db levels settle for 800 ns, against 500 ns for wsn-0v6-fbb (doc/lna_benches.rst) | 15 min |

`kasol NAME` takes a configuration by its name (`configs/NAME.toml`) or by the path of a `.toml` file. A bare name that has no file is refused with the list of the configurations that exist. Each configuration writes only into its own folder: `designs/NAME/` beside the `configs/` folder that holds its file, and the schematic into its `cells` folder where the file names one (`wsn-0v6-fbb` names `cells/`). `kasol netlist` refuses to write over a file that it generated for another configuration, or that it did not generate, so a copy of `wsn-0v6-fbb.toml` must name a `cells` folder of its own or none. `kasol netlist wsn-0v6-fbb` typed by hand writes exactly what `make netlist` writes.

`.ci/run` does the same on a clean machine: it installs the Debian packages that are missing, runs `make test` on a clone without `.venv`, checks that the committed files under `designs/` and `cells/` are the ones that `make hand` and `make netlist` write, and prints `signoff/pending`.

These one-off runs are kept outside CI:

| Command | What it does | Time |
|---|---|---|
| `make optimize CONFIG=NAME WORKERS=6` | Runs `kasol optimize NAME --trials 480 --seed 1 --engine tpe` (change them with `TRIALS=`, `SEED=` and `ENGINE=tpe`, `pymoo` or `random`), which screens the best candidates over 30 mismatch samples and writes `designs/NAME/sizing.toml` and `front.csv`; a stopped TPE or random run resumes from its study in `build/optimize/NAME` | 50 min with six workers on eight cores |
| `make mc WORKERS=3` | Runs `python -m kasol.mc NAME --samples 500`: the chosen sizing over 500 mismatch samples at tt, with the statistics, yield and a histogram of every row in `build/mc/NAME` (`doc/mc.rst`) | 18 min with three workers |
| `make crossings-lna WORKERS=2` | Runs every binding bench of the LNA at seven crossings of process, temperature, supply, passives and metal (`python -m kasol.study.crossings_lna`); it exits with 1 while a row misses | 21 min with two workers |
| `make bench-optimize WORKERS=2 PARALLEL=3` | TPE, NSGA-II and random search at 96 trials with seeds 1, 2 and 3 each, reported in `build/bench_optimize/NAME/report.md` and `doc/optimize.rst` | 95 min with three searches of two workers on six cores |
| `make crossings` | The stage bench at both ends of the supply range at every corner; it exits with 1 when a supply-end row misses | 10 s |
| `make stage-mc` | The stage bench over 300 mismatch samples at tt | 1 min |
| `make spiral-table` | Redraws every candidate spiral into the legal table | 1 min |
| `make bench-batch WORKERS=2` | Times the same 40 candidates in batch decks and with one ngspice process each | 12 s |
| `make characterise WORKERS=3` | The full p1db and iip3 sweeps at every corner, with the output power plotted | 16 min with three workers on eight cores |
| `make compression WORKERS=4` | The hand-sized LNA at slow_cold with more room for M1 or M3, against IP1dB | 4 min with four workers |
| `make bias-variants` | `bias_ref` with its PMOS n-well on VB and without its start-up device, dc and start-up benches at every corner | 20 s |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction and every specification row. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | Every simulation, with the kit's OSDI models |
| Magic, Netgen | Extraction and LVS, called by `signoff`; Magic also by `kasol.extract` for layouts with spirals |
| KLayout 0.30 | DRC, called by `signoff`; the `klayout` Python module draws the layouts with the kit's SG13_dev PCells |
| Python 3.11 | The `kasol` package; `klayout`, `psutil` (for the klayout module), `sympy`, `mpmath` (for sympy), `jinja2`, `markupsafe` (for Jinja2), `spicelib`, `matplotlib` (for the plot of `make characterise`) and `optuna` with the packages that it needs (`alembic`, `sqlalchemy`, `mako`, `colorlog`, `pyyaml`, `tqdm`), and `pymoo` for the second engine with the packages that it needs (`moocore`, `cma`, `autograd`, `alive-progress`, `deprecated`) from PyPI, and for the tests `pytest` and `scikit-rf` |


## Layout of the repository

| Path | Contents |
|---|---|
| `configs/` | Named configurations: `wsn-0v6-fbb.toml` (0.6 V, VB = 0.3 V) and `wsn-1v2-nobias.toml` (1.2 V, VB = 0 V), read by `kasol.config` |
| `kasol/` | The Python package. `kasol.hand` holds the hand equations, which fit the kit's `sg13_lv_nmos` and give the search its starting point and bounds (`doc/hand_equations.rst`); `kasol.netlist` renders the LNA and the bench files from a sizing; `kasol.batch` evaluates batches of candidates at every point of the search, one ngspice process per point, and catches every run that fails (`doc/batch.rst`); `kasol.worst` takes the worst corner of each row; `kasol.optimize` is the sizing search (Optuna's multi-objective TPE, pymoo's NSGA-II or a random search) with its screening over 30 mismatch samples (`doc/optimize.rst`); `kasol.crosscheck` holds its figures to the plain benches; `kasol.mc` runs the mismatch samples (`doc/mc.rst`); `kasol.large_signal` works out IP1dB and IIP3 from the transient benches (`doc/lna_benches.rst`); `kasol.reference` and `kasol.startup` hold the bias reference's hand equations and start-up figures; `kasol.device` characterises the kit's NMOS; `kasol.layout` draws the layouts with klayout.db; `kasol.inductor` is the spiral model's twin and `kasol.extract` extracts layouts with spirals; `kasol.study` holds the one-off studies |
| `templates/` | Jinja2 templates of the LNA (`lna.spice.j2`: two cascode stages on their own `bias_ref`) and of the batch decks |
| `cells/` | Schematics of the signed-off configuration, generated by `kasol netlist wsn-0v6-fbb`: the LNA `lna.spice`, the stage-1 cascode cell `stage1.spice` (M1, its cascode M2 and the replica MR1, MR2 in one nBuLay-isolated p-well on VB, `doc/stage1.rst`) and the constant-gm reference `bias_ref.spice` (a beta multiplier with its NMOS pair in an isolated well at VB, a start-up circuit and an output mirror, `doc/bias_ref.rst`) |
| `designs/` | Per configuration: the starting point `hand.toml` (`make hand`), the chosen sizing and feasible front `sizing.toml` and `front.csv` (`make optimize`), and the bench files `bias.spice` (VB, the design frequency and the transient benches' timing) and `stage.spice` (`make netlist`); wsn-1v2-nobias keeps its schematics here too |
| `benches/` | Plain ngspice decks: `nmos_l.sp`, the kit NMOS drain current against channel length (`make nmos-l`), and those that sign-off runs, `stage_dc.sp` for the stage-1 cell, `spiral_z.sp` for the load spiral, `bias_dc.sp` and `bias_startup.sp` for the reference, and `lna_sp.sp`, `lna_noise.sp`, `lna_dc.sp`, `lna_fom.sp`, `lna_p1db.sp` and `lna_iip3.sp` for the LNA (`kasol.bench` runs them outside sign-off) |
| `models/` | The project's lumped model of the kit's `inductor2` spiral (`inductor2.lib`) and the table of legal PCell parameters it is chosen from (`inductor2_legal.csv`, `doc/spiral_ld.rst`) |
| `rules/` | The project's own layout checks (KLayout Python), among them the guard-ring check |
| `signoff/` | Sign-off configurations of each block, the locked limits and the pending list |
| `doc/` | Cell and bench descriptions, the sizing search, and the design review table |
| `tests/` | pytest tests, with `tests/cases/` for own inputs and `tests/faults/` for planted patches |
