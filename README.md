# KASOL

KASOL sizes low-power 2.4 GHz receiver blocks on IHP SG13G2. It runs batch ngspice under an optimiser to find transistor, inductor and bias values, and carries the chosen sizing through layout, extraction and sign-off. Its first block is a two-stage cascode LNA with forward body bias for a 0.6 V supply, which you can re-size for each supply and chip.

The project has three central cells. The stage-1 cascode cell (`stage1`) holds the input device M1, its cascode M2 and the cascode replica MR1, MR2 in one nBuLay-isolated p-well whose bulk is fed from VB. Its schematic is `cells/stage1.spice`, its layout is drawn by `kasol/layout/stage1.py`, and `benches/stage_dc.sp` judges its bias over the corners (`doc/stage1.rst`). The load spiral cell (`spiral_ld`) is the kit's `inductor2` PCell with a VSS guard ring, simulated with the project's own lumped model `models/inductor2.lib`, chosen from the table of legal PCell parameters `models/inductor2_legal.csv`, extracted by `kasol/extract.py`, and judged by `benches/spiral_z.sp` (`doc/spiral_ld.rst`). The constant-gm bias reference (`bias_ref`) makes the LNA's own reference current. It is a beta multiplier with its NMOS pair in an isolated well at VB, a start-up circuit and an output mirror. Its schematic is `cells/bias_ref.spice`, its layout is drawn by `kasol/layout/bias_ref.py`, `benches/bias_dc.sp` and `benches/bias_startup.sp` judge it, `kasol.reference` holds its hand equations, and `signoff/bias.toml` signs it off after extraction (`doc/bias_ref.rst`). The first step of the tool is in place too: the named configurations `configs/wsn-0v6-fbb.toml` (0.6 V, VB = 0.3 V) and `configs/wsn-1v2-nobias.toml` (1.2 V, VB = 0 V), read by `kasol/config.py`, and the hand equations of `kasol/hand.py`, which fit the kit's `sg13_lv_nmos` and give the optimiser its starting point and bounds (`doc/hand_equations.rst`). The second step renders the LNA from a sizing: `templates/lna.spice.j2` holds its two cascode stages on their own `bias_ref`, `kasol netlist` writes `cells/lna.spice`, the central cells `cells/bias_ref.spice` and `cells/stage1.spice` from the same sizing, and the bench files `designs/NAME/bias.spice` and `designs/NAME/stage.spice`, and `kasol.batch` evaluates batches of candidates at every point of the search with one ngspice process per point and catches every run that fails (`doc/batch.rst`). The third step is the sizing search: `kasol optimize NAME` runs Optuna's multi-objective TPE, pymoo's NSGA-II or a random search over the worst case of every point, screens the best candidates over 30 mismatch samples, and writes `designs/NAME/sizing.toml` and `designs/NAME/front.csv` (`doc/optimize.rst`). `make crosscheck` holds the optimiser's S21 and NF to the plain benches at every corner, and `make mc` runs the chosen sizing over 500 mismatch samples (`doc/mc.rst`). The same code sizes both configurations, and `signoff/lna-1v2.toml` judges the 1.2 V one. `signoff/lna.toml` judges the LNA's schematic with the benches `benches/lna_sp.sp`, `lna_noise.sp`, `lna_dc.sp`, `lna_fom.sp`, `lna_p1db.sp` and `lna_iip3.sp` at three corners and over 30 mismatch samples, and `kasol.large_signal` works out IP1dB and IIP3 from the transient runs (`doc/lna_benches.rst`). The LNA layout is not built yet, and `signoff/pending` lists every part of the plan that is still open, among them the rows that the sizing misses.

## Set-up

You need the tools below on your PATH and the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`). The first `make` command that needs Python creates `.venv` with the packages pinned in `pyproject.toml` (about 30 s), and creates it again whenever that file changes. It also installs the `kasol` command as `.venv/bin/kasol`, which runs the package from the source tree. The command is not on your PATH, so either call it as `.venv/bin/kasol` or use the Make targets below. Then there are two commands:

| Command | What it does | Time |
|---|---|---|
| `make stage` | Draws `build/gds/stage1.gds` from the schematic and runs `signoff run signoff/stage.toml` on it | 30 s |
| `make test` | Runs the pytest suite, prints the hand equations of both configurations (`make hand`), renders their netlists (`make netlist`), runs the chosen sizing of each configuration through the plain benches (`make crosscheck`), signs off the central cells (`make stage`, `make spiral`, `make bias`) and runs `signoff run signoff/lna.toml` (`make lna`) and `signoff run signoff/lna-1v2.toml` (`make lna-1v2`) | 46 min |

The times were taken on this machine with the runs held to two cores (`taskset -c 0,1`), as in CI, on 2026-12-24. These targets are also useful on their own:

| Command | What it does | Time |
|---|---|---|
| `make pytest` | Runs the pytest suite alone, a short search of two batches with ngspice included | 9 min |
| `make hand` | Runs `kasol hand NAME` for every configuration, which prints the starting point and bounds and writes `designs/NAME/hand.toml` | 20 s |
| `make netlist` | Runs `kasol netlist NAME` for every configuration, which writes the LNA, `bias_ref` and stage-1 schematics and `designs/NAME/bias.spice` and `stage.spice` | 2 s |
| `make lna` | Renders the netlists and runs `signoff run signoff/lna.toml`, which prints nothing until it ends | 11 min |
| `make batch CONFIG=NAME` | Runs `kasol batch NAME`, the sizing of a configuration through the batch decks at every point of the search, and prints its figures and the worst corner of each row | 30 s |
| `make spiral` | Draws `build/gds/spiral_ld.gds`, extracts it with `kasol.extract`, runs the guard-ring check `rules/guard_ring.py` on every built layout (`make rules`) and runs `signoff run signoff/spiral.toml` | 15 s |
| `make bias` | Draws `build/gds/bias_ref.gds` and runs `signoff run signoff/bias.toml` | 10 min |
| `make crosscheck` | Runs `python -m kasol.crosscheck NAME` for every configuration: the chosen point of `sizing.toml` through the plain `benches/lna_sp.sp` and `lna_noise.sp` at every corner, whose S21 and NF must agree with the optimiser's within 0.5 dB | 10 s |
| `make lna-1v2` | Renders the netlists and runs `signoff run signoff/lna-1v2.toml`, the LNA of wsn-1v2-nobias on its schematic | 10 min |

`kasol NAME` takes a configuration by its name (`configs/NAME.toml`) or by the path of a `.toml` file. A bare name that has no file is refused with the list of the configurations that exist. Each configuration writes only into its own folder: `designs/NAME/` beside the `configs/` folder that holds its file, and the schematic into its `cells` folder where the file names one (`wsn-0v6-fbb` names `cells/`). `kasol netlist wsn-0v6-fbb` typed by hand therefore writes exactly what `make netlist` writes.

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
| `kasol/` | The Python package (`kasol.reference` holds the bias reference's hand equations, `kasol.startup` works out its start-up figures, `kasol.config` reads configurations, `kasol.hand` holds the hand equations, `kasol.netlist` renders the LNA, `kasol.batch` runs batch decks, `kasol.worst` takes the worst corner of each row, `kasol.optimize` is the sizing search with its mismatch screening, `kasol.crosscheck` holds its figures to the plain benches, `kasol.mc` runs the mismatch samples, `kasol.study` holds the one-off studies (among them the crossings and the engine benchmark), `kasol.device` characterises the kit's NMOS, `kasol.layout` draws layouts with klayout.db, `kasol.inductor` is the spiral model's twin, `kasol.extract` extracts layouts with spirals) |
| `configs/` | Named configurations |
| `templates/` | Jinja2 templates of the LNA and of the batch decks |
| `designs/` | Starting point of each configuration (`designs/NAME/hand.toml`, generated by `make hand`), its chosen sizing and feasible front (`sizing.toml`, `front.csv`, generated by `make optimize`) and its bench files (`bias.spice`, `stage.spice`, generated by `make netlist`) |
| `models/` | The lumped spiral model and the legal spiral table |
| `rules/` | The project's own layout checks (KLayout Python) |
| `cells/` | Schematic netlists |
| `benches/` | Plain ngspice decks that sign-off runs (`kasol.bench` runs them outside sign-off) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Cell descriptions and the design review table |
| `tests/` | pytest tests, with `tests/cases/` for own inputs and `tests/faults/` for planted patches |
