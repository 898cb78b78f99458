Sizing search
=============

``kasol optimize`` sizes the LNA of a configuration for the worst case of
every point of the search, with the least margin of the binding rows as
its first objective and the worst power as its second. It runs Optuna's
multi-objective TPE sampler, or pymoo's NSGA-II or a random search, over
the batch decks of *LNA netlist and batch simulation*, asks and tells its
trials in batches so that a batch runs as one deck per point, screens the
best candidates over mismatch samples, and writes the chosen sizing to
``designs/NAME/sizing.toml``. From then on ``kasol netlist`` renders
``cells/lna.spice``, ``cells/bias_ref.spice`` and ``cells/stage1.spice``
from that file, and sign-off judges it.

You run it with::

    make optimize CONFIG=wsn-0v6-fbb WORKERS=6

which calls ``kasol optimize wsn-0v6-fbb --trials 480 --seed 1 --workers 6
--batch 12``. The trial count is the total of the study, so a run that was
stopped resumes from ``build/optimize/NAME/study-seedS.db`` to the same
count, and a run that has reached it only writes its results again. Each
batch prints one line with the trials done, the feasible count and the
failed count. Once a trial is feasible, the line gives the best feasible
margin. Until then it gives the least shortfall (the one by which an
infeasible trial is chosen, *The problem*), its trial, and the row or
constraint that sets most of it, as in ``least shortfall S (trial N, most
from ROW X)``. The row is the binding row of the least margin; a
constraint goes by its name.

Engines
-------

Three engines search the same problem: the same variables and bounds, the
same first batch (the hand sizing and the draws around it), the same
points, objectives and constraints, and the same choice and screening.
You pick one with ``--engine`` (``make optimize ENGINE=...``):

.. list-table::
   :header-rows: 1

   * - ``--engine``
     - Sampler
     - Recorded as
     - Resumes
   * - ``tpe`` (the default)
     - Optuna's multi-objective TPE, multivariate, modelling after the
       first batch
     - ``optuna-tpe``
     - yes, from ``build/optimize/NAME/study-seedS.db``
   * - ``pymoo``
     - pymoo's NSGA-II with a population of one batch and duplicates
       removed, by ask and tell over the unit cube of the variables (log
       resistors on a log scale, whole numbers rounded)
     - ``pymoo-nsga2``
     - no, because pymoo holds its population in memory; a stopped run
       is refused until you remove ``study-pymoo-seedS.db``
   * - ``random``
     - Optuna's random sampler after the first batch
     - ``optuna-random``
     - yes, from ``study-random-seedS.db``

NSGA-II minimises, so it sees the negative margin and the power, and its
constraint vector G is the constraints of the table below in the same
order. Every point that pymoo evaluates is added to an Optuna study as a
finished trial, so the choice, the screening and ``sizing.toml`` are the
same code for every engine.

The LNA on its own reference
----------------------------

The template ``templates/lna.spice.j2`` holds the reference ``bias_ref``
(XREF) on the internal IBIAS node, so the LNA has five ports (RFIN, RFOUT,
VDD, VSS, VB) and the benches feed it from VDD through the bond wire and
VB alone. The search adds these parts to the hand-sized cell:

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn as
     - Role
   * - RQ1, RQ2
     - rppd 0.5 µm wide, VDD to d1 and d2
     - De-Q loads across the tanks, which make the gain follow the
       reference's RREF
   * - RLO
     - rppd 0.5 µm wide, RFOUT to VSS
     - Loss at the bottom of the band, where COUT opens and mu would
       approach 1/\|S22\|
   * - RSH
     - rppd 2 µm wide in series with CSH
     - Loss at the top of the band, at some cost in gain at 2.4 GHz
   * - RREF, MP3 of ``bias_ref``
     - rppd 0.5 µm wide; 8 fingers of 10 µm / 2 µm per unit of the mirror
       ratio
     - The reference current and its output mirror

The other devices of ``bias_ref`` (the pair at K = 8, the PMOS mirror, the
start-up circuit) and the n-well bias of its PMOS devices (VDD) stay as
the cell was signed off. The study of *Constant-gm bias reference* found
that n-wells on VB give 50 mV more margin but worse line regulation and
junction current, so the configuration does not offer that choice.

The problem
-----------

The variables and their bounds are those of ``designs/NAME/hand.toml``
(*Hand equations*), and the hand sizing is the first trial. The first
batch holds it and draws around it, each size scaled by a log-normal
factor of 15 % spread and each whole number moved by up to two, because
uniform draws over the bounds almost never match the input. The sampler
starts modelling after that batch. Widths, lengths and capacitors are
searched on a linear scale, the resistors RB, RW, RQ1, RQ2, RLO and RSH
on a log scale, and N and the mirror ratio as whole numbers. A spiral is
asked for by its inductance and drawn as the legal ``inductor2`` row of
the highest Q within 3 % of it that fits the outer-size budget, else the
nearest row, and its inductance is the model's.

Each trial is simulated at every point of the configuration:

.. list-table::
   :header-rows: 1

   * - Point
     - Corner
     - Change
     - Rows in the first objective
   * - tt, slow_cold, fast_hot
     - the specification's
     - none
     - s21, nf, s11, ip1db
   * - fast_hot_high_supply
     - fast_hot
     - VDD = 0.63 V
     - none (the constraints only)
   * - slow_cold_low_supply
     - slow_cold
     - VDD = 0.57 V
     - s21
   * - fast_hot_metal_high
     - fast_hot
     - TopMetal2, TopMetal1 and TopVia2 at 14.5 mΩ/sq, 21 mΩ/sq, 2.2 Ω
     - s21, nf
   * - slow_cold_metal_low
     - slow_cold
     - the same at 7.5 mΩ/sq, 15 mΩ/sq, 0.5 Ω
     - ip1db

For each row the worst point is taken in the row's own sense with
``kasol.worst``. A margin is the distance to the limit over the limit's
magnitude, positive while the row holds. IP1dB enters as the compression
at −20 dBm of available power, S21 less the large-signal gain of one short
transient, which must be below 1 dB. Its margin is the input power at
which a cubic compression would reach 1 dB, against the −20 dBm limit over
20 dB, so a dB of IP1dB weighs about as much as a dB of S21, and gain
expansion reads as a large margin. The test
``test_compression_proxy_against_the_p1db_bench`` holds the proxy within
0.5 dB of the p1db bench at tt (−0.83 dB against −0.82 dB on the hand
sizing).

The constraints hold at every point, each scaled so that a violation is a
share of its limit:

.. list-table::
   :header-rows: 1

   * - Constraint
     - Limit
     - Points
   * - rows
     - the first objective at or above 0, counted at a tenth
     - every point
   * - mu
     - mu_min ≥ 1.05 from 0.1 to 10 GHz
     - every point
   * - power
     - ≤ 0.6 mW
     - every point
   * - ibulk
     - ≤ 10 µA
     - every point
   * - headroom
     - VDS − VDSsat ≥ 0 of M1, M3, MR1 and MR3
     - every point
   * - bias_branch
     - VDS − VDSsat ≥ 0 of MN2 in ``bias_ref``
     - every point
   * - ibias_room
     - VDD − V(IBIAS) ≥ 150 mV
     - every point
   * - replica_error_low, _high
     - each stage within ±5 % of N times its replica
     - the three corners, where the stage-1 cell's own row holds it
   * - stage_vds
     - VDS of M1 ≥ 100 mV
     - the three corners, as the stage-1 cell's own row

The rows count at a tenth in an infeasible trial's violation, so that the
sampler holds the power row and the bias constraints first and then closes
the rows. A candidate that fails at any point is infeasible, with a margin
of −10 and a power of 10 mW, never a good value. Optuna 5 replaces the
sampler's ``constraints_func`` by ``Trial.set_constraint``, which the
search uses.

The result is the feasible trial of the largest margin. Without one, it
is the trial of the least shortfall among those that hold every other
constraint besides the rows and the power, because those carry the central
cells' own rows, and else the least shortfall of all. The shortfall is the
sum of every constraint's scaled excess with the rows' least margin at
full weight, not at the tenth that steers the sampler. At a tenth, the
search of wsn-1v2-nobias would have chosen a trial of −6 to −9 dB
of S21 at 0.75 mW over one of 8.6 dB at 1.37 mW (design review R10-9).
``sizing.toml`` holds its
sizes and spirals, the run (engine, seed, trials, trial, commit, margin,
power and each constraint's value) and every point's figures, not only the
worst. ``front.csv`` holds the feasible trials that no other feasible
trial beats in both margin and power.

Mismatch screening
------------------

Before a sizing is written, the first eight trials in the order of choice
run 30 mismatch samples at tt, and power is judged at mean + 3σ against
the power row. Each sample is one operating-point deck with the kit's
``_mismatch`` model sections and ``.option seed=K`` (K = 1 to 30) that
holds every screened trial, as ``alterparam`` and ``reset`` keep a run's
draws. The seeds are those of sign-off's 30 samples, and on trial 94 the
batch's samples 1 and 2 read 0.6349815 and 0.6544366 mW against
sign-off's 0.63498169799 and 0.65443660015 mW of ``power_mc``.

The first feasible trial whose mean + 3σ holds is chosen. Where no
feasible trial holds it, or none is feasible, the scaled excess of
mean + 3σ over the limit joins each trial's violation, and the least total
is chosen. ``sizing.toml`` keeps the chosen trial's mean, σ and bound in
its ``[screen]`` table and every screened trial's bound in
``[screen.candidates]``.

On wsn-0v6-fbb only three trials hold every constraint besides the rows
and the power, so three were screened (``kasol optimize wsn-0v6-fbb
--trials 480 --seed 1`` on the study of the run below, 15 s on one core).
Trial 94 stays chosen: 0.6434 mW mean, 0.0134 mW σ, 0.6836 mW at
mean + 3σ, against 0.7466 and 0.7764 mW for trials 98 and 22.

The run for wsn-0v6-fbb
-----------------------

``make optimize CONFIG=wsn-0v6-fbb WORKERS=6`` ran 480 trials with seed 1
in batches of 12 on 2026-12-24, in 50 minutes on six cores of this
machine (192 minutes of core time, about 24 s of core time per trial over
seven points). No trial was feasible, and none failed. The chosen trial is
number 94, one of the three trials that hold every constraint besides the
rows and the power, with a least margin of −0.33 (set by the compression)
and a worst power of 1.020 mW. ``front.csv`` is therefore empty. Its
figures in the batch decks:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow cold
     - fast hot
     - fast hot high supply
     - slow cold low supply
     - fast hot metal high
     - slow cold metal low
   * - S21 (dB)
     - 15.20
     - 14.38
     - 15.95
     - 16.22
     - 13.98
     - 13.55
     - 16.12
   * - NF (dB)
     - 3.58
     - 3.05
     - 3.98
     - 3.95
     - 3.10
     - 4.62
     - 2.69
   * - S11 (dB)
     - −22.10
     - −36.83
     - −15.79
     - −15.75
     - −36.52
     - −14.65
     - −22.34
   * - Compression at −20 dBm (dB)
     - 2.31
     - 3.75
     - 2.85
     - 
     - 
     - 
     - 4.59
   * - Power (mW)
     - 0.644
     - 0.421
     - 0.953
     - 1.020
     - 0.393
     - 0.950
     - 0.421
   * - mu_min
     - 1.0542
     - 1.0535
     - 1.0561
     - 1.0561
     - 1.0535
     - 1.0562
     - 1.0534
   * - Reference output (µA)
     - 81.5
     - 53.4
     - 117.8
     - 118.9
     - 52.5
     - 117.8
     - 53.4
   * - Replica error, stage 1 (%)
     - +0.34
     - +0.21
     - +3.24
     - +4.45
     - +0.11
     - +2.60
     - +0.47
   * - Replica error, stage 2 (%)
     - +1.65
     - +1.14
     - +3.92
     - +4.94
     - +1.13
     - +3.90
     - +1.14
   * - VDS − VDSsat of MR3 (mV)
     - 59.3
     - 29.2
     - 54.5
     - 63.7
     - 4.4
     - 54.5
     - 29.2
   * - VDS − VDSsat of MN2 (mV)
     - 93.9
     - 59.7
     - 131.2
     - 160.1
     - 30.7
     - 131.2
     - 59.7
   * - VDD − V(IBIAS) (mV)
     - 272.6
     - 202.0
     - 330.5
     - 360.2
     - 171.2
     - 330.5
     - 202.0

The binding rows hold on the schematic at the three corners for S21, NF,
S11, mu and the bulk current, and sign-off confirms them
(``signoff run signoff/lna.toml``, *LNA benches*). Power is 0.953 mW at
fast_hot, and IP1dB is −30.4 dBm at slow_cold by the full p1db bench, as
the compression proxy foretold (3.75 dB at −20 dBm). At the four further
points:

.. list-table::
   :header-rows: 1

   * - Point
     - Row
     - Figure
     - Margin
   * - fast_hot_high_supply
     - power
     - 1.020 mW
     - 0.420 mW over
   * - slow_cold_low_supply
     - s21
     - 13.98 dB
     - 1.98 dB
   * - fast_hot_metal_high
     - s21, nf
     - 13.55 dB, 4.62 dB
     - 1.55 dB, 1.38 dB
   * - slow_cold_metal_low
     - ip1db (proxy)
     - 4.59 dB of compression
     - 3.59 dB over
   * - every point
     - mu
     - 1.0534 to 1.0562
     - 0.0034 above the search's 1.05

The central cells drawn from the same sizing pass their own sign-off:
``bias_ref`` with RREF = 31.95 kΩ and a mirror of 38
(``signoff run signoff/bias.toml``, SIGNOFF PASS) and ``stage1`` with
N = 12, whose supply-end rows now hold as well (4.61 % at fast_hot and
0.63 V, 153.1 mV at slow_cold and 0.57 V).

Why no trial meets every row
----------------------------

The reference's output rises 2.2 times from slow_cold at 0.57 V to fast_hot
at 0.63 V (52.5 to 118.9 µA on the chosen sizing), and the stage currents
follow it. Over the 480 trials:

.. list-table::
   :header-rows: 1

   * - Trials that hold
     - Count
     - Best of the other row
   * - power ≤ 0.6 mW at every point
     - 12
     - S21 of at most 6.1 dB
   * - power ≤ 0.6 mW at the three corners
     - 18
     - S21 of at most 9.07 dB (the hand sizing)
   * - S21 ≥ 12 dB at every point that judges it
     - 11
     - power of at least 0.876 mW, with 4.6 dB of compression
   * - compression below 1 dB at every point that judges it
     - 53
     - S21 of at most 9.07 dB

No trial held S21 and the compression together, at any power. Gain at
slow_cold needs current there, and the constant-gm slope then puts fast_hot
over the power row, while the same gain at slow_cold compresses the output
at −20 dBm. The de-Q loads that were to make the gain ratiometric settled
near their 30 kΩ bound in the chosen trial (27.0 and 23.7 kΩ), because
heavier loads cost more gain than they recover (design review R8-4,
R9-8). The replica error at fast_hot, which the stage-1 cell's own row
holds, falls with the current density of the replicas, so the trials that
hold it draw more current still. The rows that miss stand in
``signoff/pending`` with these figures (``lna:spec:power``,
``lna:spec:ip1db``, ``kasol:bias_gain``). A flatter reference, such as the
plan's blended second branch, and the pair's sizes and n-well bias as
variables are the next things to try.

The hand sizing on the same reference, the first trial, meets power
(0.585 mW at fast_hot) and IP1dB (−19.4 dBm) at the three corners but
misses S21 (9.38 dB at slow_cold), and its stages draw 6.8 % above their
replicas at fast_hot, which the stage-1 cell's own row does not allow.

Engines against each other
--------------------------

``make bench-optimize WORKERS=2 PARALLEL=3`` runs TPE, NSGA-II and the
random sampler over the problem of wsn-0v6-fbb with 96 trials each, in
batches of 12, with seeds 1, 2 and 3. All three start from the same first
batch for a given seed. The benchmark is a one-off comparison, not a test,
and its report is ``build/bench_optimize/wsn-0v6-fbb/report.md``.

No run found a feasible trial, so every run's best feasible margin is
empty, and the engines are compared by the least shortfall over every
trial that ran (the measure of the choice, with the rows at full weight),
with that trial's least margin and worst power:

.. list-table::
   :header-rows: 1

   * - Engine
     - Seed
     - First feasible trial
     - Least shortfall
     - Its least margin
     - Its worst power (mW)
   * - TPE
     - 1
     - none
     - 0.7308
     - −0.2216
     - 0.8095
   * - TPE
     - 2
     - none
     - 0.7574
     - −0.2601
     - 0.7514
   * - TPE
     - 3
     - none
     - 0.8118
     - −0.1091
     - 0.8231
   * - NSGA-II
     - 1
     - none
     - 0.8137
     - −0.2193
     - 0.8927
   * - NSGA-II
     - 2
     - none
     - 0.7098
     - −0.2575
     - 0.7511
   * - NSGA-II
     - 3
     - none
     - 0.7455
     - −0.2943
     - 0.7686
   * - random
     - 1
     - none
     - 0.8261
     - −0.224
     - 0.8556
   * - random
     - 2
     - none
     - 0.7845
     - −0.3109
     - 0.6521
   * - random
     - 3
     - none
     - 1.049
     - −0.3139
     - 0.6521

The means of the least shortfall are 0.767 for TPE, 0.756 for NSGA-II and
0.887 for the random sampler. At 96 trials NSGA-II and TPE are level,
random search is behind on the mean, and the three seeds of each engine
overlap, so three seeds cannot rank TPE and NSGA-II. No engine came near a
feasible trial, which agrees with the 480-trial run above. The searches ran on
2026-12-24 on the code of commit 5cc0047, three at a time with two workers
each on six cores that the search of wsn-1v2-nobias shared, in 95 minutes.
The table was then made again on the code of commit 6cc7e32, which
only chose again from the finished studies (``make bench-optimize`` once
more, 2 minutes), because the choice had changed to the full shortfall
(design review R10-9).

The 1.2 V configuration
-----------------------

``make optimize CONFIG=wsn-1v2-nobias`` sizes the same template for a
1.2 V supply with VB = 0 V. The isolated p-wells of both stages and of
``bias_ref`` sit at 0 V through VB, and the PMOS n-wells stay on VDD, as
in the 0.6 V configuration. The code, the template, the benches and the
search are the same for both configurations. Only these entries of
``configs/wsn-1v2-nobias.toml`` differ from ``configs/wsn-0v6-fbb.toml``:

.. list-table::
   :header-rows: 1

   * - Entry
     - wsn-0v6-fbb
     - wsn-1v2-nobias
   * - ``vdd``, the corners' VDD
     - 0.6 V
     - 1.2 V
   * - ``vb``
     - 0.3 V
     - 0 V
   * - ``[ibias]`` of the hand equations
     - 40 to 90 µA
     - 20 to 60 µA
   * - ``budget.supply_ma``, ``supply_3sigma_ma``
     - 0.85, 0.95 mA
     - 0.425, 0.475 mA
   * - ``budget.vdd_min``
     - 0.57 V
     - 1.14 V
   * - ``budget.replica_error_pct``
     - 4 %
     - 25 %
   * - VDD of the points ``fast_hot_high_supply``, ``slow_cold_low_supply``
     - 0.63 V, 0.57 V
     - 1.26 V, 1.14 V
   * - ``cells``
     - ``cells/``, the signed-off schematics
     - none, so the schematics go to ``designs/wsn-1v2-nobias/``

The target rows, the further points, the metal crossings and the bounds
are the same, and ``signoff/lna-1v2.limits.toml`` differs from
``signoff/lna.limits.toml`` only in VDD.

The replica budget differs because the replica cannot track at 1.2 V. M1
sits at VDD − VGS(M2), about 0.55 V, while MR1 sits at VGS(MR1) below a
cascode whose gate at VDD drives it into triode, so the stages draw 4 to
25 % above N times the replica current over the corners. With the 0.6 V
budget of 4 %, 476 of the first search's 480 trials broke it, and its
choice was trial 354, with S21 of −1.56 to 3.09 dB at 2.59 mW (design
review R10-8). No stage cell is signed off at 1.2 V, and the power row
judges the current itself, so the search allows 25 %.

The search with that budget (``make optimize CONFIG=wsn-1v2-nobias
WORKERS=5 TRIALS=360``, seed 1, 360 trials in 30 minutes on five cores
that a benchmark shared, on 2026-12-24) found no feasible trial either.
It chose trial 24, and the mismatch screen gave 1.112 mW mean and
0.020 mW σ at tt, 1.172 mW at mean + 3σ. Its figures in the batch decks:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow cold
     - fast hot
     - fast hot high supply
     - slow cold low supply
     - fast hot metal high
     - slow cold metal low
   * - S21 (dB)
     - 13.14
     - 14.65
     - 11.85
     - 12.62
     - 13.56
     - 8.65
     - 16.87
   * - NF (dB)
     - 4.28
     - 3.35
     - 5.07
     - 4.94
     - 3.49
     - 5.98
     - 2.89
   * - S11 (dB)
     - −15.65
     - −12.52
     - −19.46
     - −18.69
     - −12.61
     - −16.93
     - −10.90
   * - Compression at −20 dBm (dB)
     - 0.50
     - 0.67
     - 0.42
     -
     -
     -
     - 0.69
   * - Power (mW)
     - 1.106
     - 0.977
     - 1.203
     - 1.370
     - 0.836
     - 1.200
     - 0.979
   * - mu_min
     - 1.0666
     - 1.0736
     - 1.0615
     - 1.0615
     - 1.0736
     - 1.0616
     - 1.0735
   * - Replica error, stage 1 (%)
     - +18.7
     - +11.9
     - +24.2
     - +25.1
     - +9.8
     - +23.4
     - +12.4

At 1.2 V the LNA compresses less than at 0.6 V, and IP1dB holds by the
proxy at every point, but the power row asks for half the current of the
0.6 V LNA. Of the 360 trials, 10 held S21 ≥ 12 dB at the three corners,
and the least power among them was 1.277 mW (trial 20). The 127 trials
within 0.6 mW at the three corners reach at most −1.0 dB of S21 there,
because the cascode's extra headroom at 1.2 V buys no gm.

``signoff run signoff/lna-1v2.toml`` judges the schematic
(``designs/wsn-1v2-nobias/lna.spice``) with the same benches at the three
corners of ``signoff/lna-1v2.limits.toml``, over 30 mismatch samples and
with the same planted faults, whose patches act on this configuration's
files. On trial 24 it gave (``taskset -c 0,1``, 9 min 48 s, 2026-12-24;
IP1dB from the run of 2026-12-25 with 800 ns of settling, which left the
other figures as they were, ``taskset -c 5,6,7``, spec in 7 min 19 s):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow cold
     - fast hot
     - Verdict
   * - S21 (dB)
     - ≥ 12
     - 13.14
     - 14.65
     - 11.85
     - missed
   * - NF (dB)
     - ≤ 6
     - 4.28
     - 3.35
     - 5.07
     - met
   * - S11 (dB)
     - ≤ −10
     - −15.65
     - −12.52
     - −19.46
     - met
   * - Power (mW)
     - ≤ 0.6
     - 1.106
     - 0.977
     - 1.203
     - missed
   * - IP1dB (dBm)
     - ≥ −20
     - −25.09
     - −30.98
     - −11.86
     - missed

mu is at least 1.0639 (fast_hot) and the bulk current at most 0.00004 µA.
Over 30 samples at tt, S21 is at least 12.85 dB, NF at most 4.33 dB and
S11 at most −15.14 dB, and power lies from 1.072 to 1.162 mW. The fault
m1_quarter is caught (S11 of −3.12 dB at fast_hot), and so is worst_swap.
vb_0v6 is not judged, because power fails without it; it raises power by
9.2 to 9.7 % on this sizing. At tt and slow_cold the gain dips 1.05 and
1.55 dB at −24 dBm and recovers to within 0.32 and 0.44 dB at −20 dBm,
where the search's proxy looked (design review R10-12). With 500 ns of
settling the slow_cold sweep gave no value, since its −20 dBm level still
moved 0.052 dB between the windows; 800 ns, the rule of *LNA benches*,
holds every level within 0.016 dB (R10-11, R11-6). Every miss
stands in ``signoff/pending`` with its figure.

Tests
-----

``tests/test_optimize.py`` holds the margins and each constraint just past
and just within its limit, the worst point and the worst power in both
orders, mu at 1.049 and 1.051 while S21 still steers the margin, a failed
or missing point, the choice with and without a feasible trial in both
orders, the drawing of legal spirals, a garbled bound, zero trials and the
configuration ``nokit``, which leave no ``sizing.toml``, the same first
batch from the same seed and a resumed run on a stand-in for the
simulations, the compression proxy against the p1db bench, and a search of
two batches of two trials with ngspice (about 1 minute on two cores).

The screening tests take mean and σ of unequal samples in both orders, a
bound just past and just within the limit, a missing, ``None``, NaN or
text sample and a single sample, which fail the screen, the choice when a
feasible trial misses the screen and when none is feasible, in both
orders, and the operating-point deck against the full deck on samples 1
and 2 with ngspice. The engine tests map the hand sizing through the unit
cube and back, repeat pymoo and the random sampler with their seed from
the hand sizing, refuse a stopped pymoo run and the engine ``nokit``.
``tests/test_bench_optimize.py`` holds the least violation and the first
feasible trial of a study in both orders, an empty study, and a benchmark
of four trials per engine on a stand-in.
