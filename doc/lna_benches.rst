LNA benches
===========

Sign-off judges the LNA with six plain ngspice decks in ``benches/``. Each
instantiates ``lna`` by name, and sign-off supplies the cell, the corner's
models and temperature, ``{vdd}``, the spiral model and
``designs/NAME/bias.spice``. ``kasol netlist NAME`` writes that file from
the configuration and its sizing, and every bench and batch deck reads
these parameters from it, so no deck types a frequency:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - wsn-0v6-fbb
     - wsn-1v2-nobias
   * - ``vbulk``
     - VB of the isolated wells
     - 0.3 V
     - 0 V
   * - ``freq``
     - ``frequency_ghz`` of the configuration, on a 10 MHz grid
     - 2.4 GHz
     - 2.4 GHz
   * - ``p1db_settle``
     - Settling time of each p1db level (rule below)
     - 500 ns
     - 800 ns
   * - ``p1db_window``
     - Shortest window of 12 or more whole periods on the 6.25 ps step
     - 5 ns
     - 5 ns
   * - ``iip3_low``, ``iip3_high``
     - The two tones, ``freq`` ∓ 20 MHz
     - 2.38, 2.42 GHz
     - 2.38, 2.42 GHz
   * - ``iip3_window``
     - Shortest window of whole cycles of both tones and both third-order
       products on the 12.5 ps step
     - 50 ns
     - 50 ns

``kasol.config`` refuses a ``frequency_ghz`` off the 10 MHz grid, because
the windows of whole cycles grow as the grid gets finer (at 10 MHz the
iip3 window is at most 100 ns). ``tests/test_frequency.py`` renders
wsn-0v6-fbb at 2.45 GHz and checks that the sp, noise, p1db, iip3 and batch
decks measure there.

Every bench has the same testbench around the cell. VDD comes from
``{vdd}`` through 1 nH and 0.5 Ω, which stand for the bond wire, so the
on-block decoupling is part of what is judged. VB comes from an ideal
source. The LNA makes its own reference current in ``bias_ref``, so VDD and
VB are the only sources, and the reference, its start-up and both replica
stacks are inside the supply current.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Analysis
     - Figures
   * - sp
     - ``benches/lna_sp.sp``
     - ``.sp`` with two 50 Ω ports, once at ``freq`` and once from 0.1 to
       10 GHz at 200 points per decade
     - s21_db, s11_db, s22_db at ``freq``; mu_min (seven digits) and
       mu_min_ghz over the sweep; the sweep as ``lna.s2p`` in the run
       folder; the spiral metal (tm2_mohm, tm1_mohm, tv2_ohm)
   * - noise
     - ``benches/lna_noise.sp``
     - ``.noise`` at ``freq``, referred to the source
     - nf_db; the spiral metal
   * - dc
     - ``benches/lna_dc.sp``
     - Operating point
     - power_mw, ibulk_ua; for the designer vds_margin_m1_mv, _m3_mv,
       _mr1_mv, _mr3_mv, ibias_room_mv, mirror_error_m1_pct and _m3_pct
       (each stage's current density against its replica's), iout_ua (the
       reference's output), ibias1_ua (stage 1's replica current) and
       bias_margin_mv (VDS − VDSsat of the reference's MN2)
   * - fom
     - ``benches/lna_fom.sp``
     - Operating point, ``.ac`` and ``.noise`` at ``freq`` in one run
     - fom_per_mw = G / ((F − 1) · P) with G and F linear and P in mW, eq.
       (2) of the reference; gain_db and nf_db of the same run
   * - p1db
     - ``benches/lna_p1db.sp``
     - One transient at ``freq`` per level of available input power
     - gain_db at the lowest level, ip1db_dbm; the spiral metal
   * - iip3
     - ``benches/lna_iip3.sp``
     - One two-tone transient at ``iip3_low`` and ``iip3_high`` per level
     - im3_slope, iip3_dbm (levels per tone)

The noise bench drives the LNA from a 50 Ω source resistor and loads it
with 50 Ω, and both resistors are noiseless (``noisy=0``). The noise
referred to the source is then only what the LNA and its testbench add,
and the source's own noise at 290 K enters by formula,
F = 1 + v²/(4 k · 290 K · 50 Ω), whatever the corner's temperature. Power
is VDD times the supply current plus VB times the VB current.

The transient benches drive the LNA from a 50 Ω source into 50 Ω and write
the output of each level into the run folder. ``kasol.large_signal`` runs
after the deck (sign-off's ``post``) and works out the figures from these
files.

- The time step is fixed in the deck, 6.25 ps for p1db and 12.5 ps for
  iip3, and ``trtol = 1e4`` keeps the transient on that grid. Each deck
  writes the count of points of every level, and the post script fails a
  run that left the grid. ``linearize`` resamples the output on the step,
  which it keeps to six digits, so both steps are exact in six digits.
- p1db settles each level for ``p1db_settle``: four times the time
  constant of stage 2's gate feed, RB3 (CC + Cgs3) at typical passives
  with Cgs3 taken as 5.5 fF/µm² of M3's channel, rounded up to whole
  100 ns and never less than 200 ns. At high levels the DC level of that
  gate moves and recovers through RB3. An AC current into that gate at tt puts the pole at
  110 ns for wsn-0v6-fbb and 200 ns for wsn-1v2-nobias, against 103 and
  196 ns by the rule (``test_stage2_time_constant_against_an_ac_run``), so
  the two settle for 500 and 800 ns. At slow_cold the pole lies lower:
  500 ns left the 1.2 V sizing's −20 dBm level 0.052 dB apart between the
  windows, and 800 ns holds every level within 0.016 dB
  (``signoff run signoff/lna-1v2.toml``, 2026-12-25). The fundamental comes from a window
  of ``p1db_window`` by a single-bin DFT, and the post script fails a level
  whose fundamental moved more than 0.05 dB since the same window 100 ns
  earlier. The gain of the lowest level (−50 dBm) is the small-signal gain,
  and IP1dB is the first level at which the gain has fallen 1 dB below it,
  interpolated linearly between the two levels that bracket it. A sweep
  that never falls 1 dB prints no ip1db_dbm, and the row fails.
- iip3 places both tones and both third-order products (2.34 and
  2.46 GHz at 2.4 GHz) so that the ``iip3_window`` holds whole cycles of
  each and no window function is needed. A frequency that misses its bin
  stops the script. Each level settles for 100 ns. The deck sets
  reltol = 1e-5, vntol = 1e-10 and abstol = 1e-16, because the
  third-order products at the lowest levels are below ngspice's default
  tolerances. IIP3 = P_in + (P_tone − P_IM3)/2 is taken at the lowest level
  whose third-order product rises 2.5 to 3.5 dB per dB to the next level.
  Otherwise no iip3_dbm is printed.

CI runs the short forms: p1db at −50, −40, −35, −30, −27, −24, −22, −20,
−18, −15, −10 and −5 dBm, with 2 dB steps around the row's −20 dBm, and
iip3 at −45 and −40 dBm per tone. ``make characterise`` runs the full forms
(``full = 1``: p1db in 1 dB steps from −30 to −5 dBm, iip3 from −60 to
−15 dBm) at every corner, prints every level, and plots the output power
against the input power into ``build/characterise/pout_pin.png``.

The optimised LNA
-----------------

``cells/lna.spice`` is generated. ``kasol netlist wsn-0v6-fbb`` renders it
from ``templates/lna.spice.j2`` and ``designs/wsn-0v6-fbb/sizing.toml``,
which ``kasol optimize`` wrote on 2026-12-24 (Optuna TPE, 480 trials,
seed 1, trial 94 chosen, *Sizing search*), and renders the central cells
``cells/bias_ref.spice`` and ``cells/stage1.spice`` from the same sizing.
Until the LNA is laid out, every row is judged on this schematic. The
figures below are from ``signoff run signoff/lna.toml`` (``make lna``) on
2026-12-24 (``build/signoff/lna/spec/BENCH/RUN/``), and the 30-sample rows
are at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - 30 samples
   * - S21 (dB)
     - ≥ 12
     - 15.20
     - 14.38
     - 15.95
     - 14.62 to 15.62
   * - NF (dB)
     - ≤ 6
     - 3.58
     - 3.05
     - 3.98
     - 3.52 to 3.65
   * - S11 (dB)
     - ≤ −10
     - −22.10
     - −36.83
     - −15.79
     - −23.65 to −20.86
   * - Power (mW)
     - ≤ 0.6
     - 0.644
     - 0.421
     - **0.953**
     - **0.611 to 0.670**
   * - mu_min
     - ≥ 1
     - 1.0552
     - 1.0547
     - 1.0568
     -
   * - Bulk current (µA)
     - ≤ 10
     - 9.4e−6
     - 3.1e−8
     - 7.6e−4
     -
   * - S22 (dB), stretch
     - ≤ −10
     - −8.07
     - −6.28
     - −10.43
     -
   * - FOM (1/mW), stretch
     - ≥ 7.19
     - 40.2
     - 63.9
     - 27.5
     -
   * - IP1dB (dBm)
     - ≥ −20
     - **−24.41**
     - **−30.36**
     - **−24.46**
     -
   * - IIP3 (dBm), stretch
     - ≥ −5
     - −20.61
     - −24.46
     - −16.30
     -

S21, NF, S11, mu and the bulk current are met at all three corners and
over the 30 samples, and so are the stretch rows NF ≤ 4.9 dB (3.98 dB at
fast_hot) and FOM. S21 binds at slow_cold with 2.4 dB to spare. mu_min lies
at 0.1 GHz, the bottom of the band, where RLO loads the output, and it is
above 1.05 at every corner. S22 misses its stretch row at tt and
slow_cold. Every row stays in ``signoff/pending`` until the extracted LNA
meets it.

Power and IP1dB are missed. The output of ``bias_ref`` rises 2.2 times from
slow_cold to fast_hot (53.4 to 117.8 µA, ``iout_ua`` of the dc bench), and
the stage currents follow it, so power reaches 0.953 mW at fast_hot. At
slow_cold the gain of the p1db bench falls 1 dB by −30.4 dBm. At −20 dBm it
lies 2.27, 3.71 and 2.81 dB below the small-signal gain at tt, slow_cold
and fast_hot, against 2.31, 3.75 and 2.85 dB by the compression proxy of
the search. Of the 480 trials none met S21, IP1dB and power together
(*Sizing search*), and the misses stand in ``signoff/pending`` as
``lna:spec:power``, ``lna:spec:ip1db`` and ``kasol:bias_gain``. IIP3 lies
3.8 to 8.2 dB above IP1dB, where a plain cubic would put it 9.6 dB above.
The full sweeps of ``make characterise`` have not been run on this sizing.

Before the LNA took ``bias_ref`` inside, the hand sizing, fed from an ideal
reference through a kit PMOS mirror, met every small-signal and DC row in
``signoff run signoff/lna.toml`` on 2026-12-24, with S21 of 12.72 to
18.32 dB and 0.496 to 0.550 mW, and missed IP1dB with −20.11 dBm at tt and
−30.31 dBm at slow_cold.

Metal crossings
---------------

The kit's corners do not move the spiral model's sheet and via
resistances, so ``signoff/lna.toml`` holds five rows of its own that set
them to the ends of the process range (SG13G2 Process Specification,
sections 2.13 and 2.14). The largest resistance runs at fast_hot, where NF
is highest, and the least at slow_cold, where compression is worst. The
sp, noise and p1db benches print the metal they ran with, so every run log
shows whether a row took its values. The nominal runs read 11 mΩ/sq for
TopMetal2, 18 mΩ/sq for TopMetal1 and 1.1 Ω for TopVia2. The figures are
from the same sign-off run.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - TopMetal2, TopMetal1, TopVia2
     - Limit
     - Figure
     - At nominal metal
   * - s21_metal_high
     - fast_hot
     - 14.5 mΩ/sq, 21 mΩ/sq, 2.2 Ω
     - ≥ 12 dB
     - 13.55 dB
     - 15.95 dB
   * - nf_metal_high
     - fast_hot
     - 14.5 mΩ/sq, 21 mΩ/sq, 2.2 Ω
     - ≤ 6 dB
     - 4.62 dB
     - 3.98 dB
   * - mu_metal_high
     - fast_hot
     - 14.5 mΩ/sq, 21 mΩ/sq, 2.2 Ω
     - ≥ 1
     - 1.0569
     - 1.0568
   * - s21_metal_high_cold
     - slow_cold
     - 14.5 mΩ/sq, 21 mΩ/sq, 2.2 Ω
     - ≥ 12 dB
     - 12.41 dB
     - 14.38 dB
   * - ip1db_metal_low
     - slow_cold
     - 7.5 mΩ/sq, 15 mΩ/sq, 0.5 Ω
     - ≥ −20 dBm
     - **−32.13 dBm**
     - −30.36 dBm
   * - mu_metal_low
     - slow_cold
     - 7.5 mΩ/sq, 15 mΩ/sq, 0.5 Ω
     - ≥ 1
     - 1.0546
     - 1.0547

The largest metal resistance costs 2.4 dB of S21 and 0.64 dB of NF at
fast_hot. The least adds 1.7 dB of gain at slow_cold (S21 of 16.12 dB),
which moves IP1dB 1.8 dB lower, and ``lna:spec:ip1db_metal_low`` stands in
``signoff/pending`` with the other IP1dB rows. S21 of this sizing is
least at slow_cold, so the row s21_metal_high_cold, added after the
crossing runs below, holds it there with the largest metal resistance
(12.41 dB in ``signoff run signoff/lna.toml`` at commit 4c76802).

Crosscheck
----------

``make crosscheck`` holds the optimiser's figures to the plain benches. It
renders the LNA from ``designs/NAME/sizing.toml`` with ``kasol.netlist``
into ``build/crosscheck/NAME/lna.spice`` and runs ``benches/lna_sp.sp`` and
``benches/lna_noise.sp`` on it with ngspice alone, at each corner of the
configuration with that corner's models, temperature and supply, the spiral
model and ``designs/NAME/bias.spice``. S21 and NF must lie within 0.5 dB,
and mu_min within 0.005, of ``s21_db``, ``nf_db`` and ``mu_min`` in the
``[point.CORNER]`` table of the same corner, which the batch deck measured.
The rows are printed as the corners run. The command exits with 1 when a
figure differs by more than its tolerance either way,
when a bench fails, and when ``sizing.toml``, a point table or a figure is
missing or holds no finite number. You can run it for one configuration
with::

    python -m kasol.crosscheck wsn-0v6-fbb

On 2026-12-25, ``taskset -c 0,1 make crosscheck`` passed in 1.2 s for each
configuration; for wsn-0v6-fbb it printed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Optimiser
     - Plain bench
     - Difference
     - Verdict
   * - tt
     - S21 (dB)
     - 15.2029
     - 15.2029
     - 0.0000
     - agrees
   * - tt
     - NF (dB)
     - 3.5767
     - 3.5767
     - 0.0000
     - agrees
   * - tt
     - mu_min
     - 1.0542
     - 1.0552
     - +0.0009
     - agrees
   * - slow_cold
     - S21 (dB)
     - 14.3794
     - 14.3794
     - 0.0000
     - agrees
   * - slow_cold
     - NF (dB)
     - 3.0527
     - 3.0527
     - 0.0000
     - agrees
   * - slow_cold
     - mu_min
     - 1.0535
     - 1.0547
     - +0.0012
     - agrees
   * - fast_hot
     - S21 (dB)
     - 15.9538
     - 15.9538
     - 0.0000
     - agrees
   * - fast_hot
     - NF (dB)
     - 3.9839
     - 3.9839
     - 0.0000
     - agrees
   * - fast_hot
     - mu_min
     - 1.0561
     - 1.0568
     - +0.0007
     - agrees

The stored mu_min of both ``sizing.toml`` files come from the searches of
2026-12-24, whose deck read μ at 95.5 MHz, below the band, so they lie
0.0007 to 0.0012 below the sp bench for wsn-0v6-fbb and 0.0024 to 0.0039
for wsn-1v2-nobias. The deck now sweeps the same band as the sp bench,
and run again on trial 94 at tt it gives 1.0552, the sp bench's figure
(``test_plain_benches_against_the_batch_deck_at_tt`` holds it within
0.0001). A new search stores the band's figure.

The batch deck sets every size as a parameter of one cell and the benches
read the rendered numbers, but the devices and the testbench are the same,
so the two agree to the last printed digit.

``tests/test_crosscheck.py`` holds each figure 0.501 dB above and below the
optimiser's (a miss) and 0.499 dB either way (a pass). It also checks a
``[point.tt]`` that carries the figures of slow_cold (0.82 dB of S21 away),
plain runs at a corner that the sizing lacks, a missing table, a missing
figure, a figure given as text or NaN, a garbled file and a missing
``sizing.toml``, which must exit with 1. The inputs are in
``tests/cases/crosscheck/``. One test runs the benches at tt and compares
them with the stored figures and with the batch deck run again on the same
sizing. The file takes about 1.5 s on two cores.

Crossings
---------

The three corners of sign-off move process, temperature and passives
together at 0.6 V. ``make crossings-lna`` runs the sp, noise, dc and p1db
benches on the chosen sizing at the crossings between them, outside CI, and
judges every binding row against the limits of
``signoff/lna.limits.toml``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - VDD
     - Passives (res, cap)
     - Metal
   * - ss_cold_low
     - ss
     - −40 °C
     - 0.57 V
     - wcs
     - typical
   * - ff_hot_low
     - ff
     - 85 °C
     - 0.57 V
     - bcs
     - typical
   * - ff_hot_high
     - ff
     - 85 °C
     - 0.63 V
     - bcs
     - typical
   * - ss_bcs
     - ss
     - −40 °C
     - 0.6 V
     - bcs
     - typical
   * - ff_wcs
     - ff
     - 85 °C
     - 0.6 V
     - wcs
     - typical
   * - ss_metal_high
     - ss
     - −40 °C
     - 0.6 V
     - wcs
     - largest
   * - ff_metal_low
     - ff
     - 85 °C
     - 0.6 V
     - bcs
     - least

The supply of the low and high crossings is 95 % and 105 % of the
configuration's. The last two crossings put the metal extremes of the
metal rows at the corners where sign-off does not run them. Their sheet and
via resistances are set by ``.param`` lines after the spiral model's
include, and a run whose printed metal differs from what was set fails.
The study writes its table to ``build/crossings_lna/NAME/report.md`` and
exits with 1 when a row is missed or a run fails. Each p1db sweep takes
about five minutes, so the run takes about 20 minutes with two workers.
``tests/test_crossings_lna.py`` holds the judging to a value just past
each row's limit, a value on it, missing and garbled figures, a failed run
and a broken specification (``tests/cases/crossings_lna/``).

On 2026-12-24, with the files that commit 6c44575 holds, on trial 94 as the
mismatch screening left it, ``taskset -c 0,1 python -m
kasol.study.crossings_lna --workers 2`` made
all 28 bench runs without a failure in 20 min 33 s and missed 11 of 49 rows:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_low
     - ff_hot_low
     - ff_hot_high
     - ss_bcs
     - ff_wcs
     - ss_metal_high
     - ff_metal_low
   * - S21 (dB)
     - ≥ 12
     - 13.98
     - 15.67
     - 16.22
     - 16.99
     - 13.85
     - 12.41
     - 18.10
   * - NF (dB)
     - ≤ 6
     - 3.10
     - 4.02
     - 3.95
     - 2.81
     - 4.20
     - 3.49
     - 3.43
   * - S11 (dB)
     - ≤ −10
     - −36.52
     - −15.79
     - −15.75
     - −30.01
     - −17.04
     - −25.64
     - −15.50
   * - Power (mW)
     - ≤ 0.6
     - 0.393
     - **0.889**
     - **1.020**
     - 0.522
     - **0.777**
     - 0.420
     - **0.955**
   * - mu_min
     - ≥ 1
     - 1.0547
     - 1.0568
     - 1.0568
     - 1.0573
     - 1.0543
     - 1.0547
     - 1.0568
   * - IP1dB (dBm)
     - ≥ −20
     - **−33.24**
     - **−25.41**
     - **−23.75**
     - **−32.41**
     - **−21.90**
     - **−28.67**
     - **−26.34**
   * - Bulk current (µA)
     - ≤ 10
     - 3.3e−8
     - 7.7e−4
     - 7.6e−4
     - 3.1e−8
     - 7.7e−4
     - 3.1e−8
     - 7.7e−4

S21, NF, S11, mu and the bulk current are met at every crossing. S21 is
least at ss_metal_high, 12.41 dB, only 0.41 dB above its limit, so the
largest metal resistance at slow_cold, which sign-off does not run, binds
the gain. S21, NF, S11 and power at ss_cold_low and ff_hot_high are those
of the search's points slow_cold_low_supply and fast_hot_high_supply to the
printed digits.

Power is missed at all four ff crossings at 85 °C: 0.889 mW at 0.57 V,
1.020 mW at 0.63 V, 0.777 mW with wcs passives and 0.955 mW with the least
metal resistance. The cause is that of the power row at fast_hot. The
output of ``bias_ref`` is 116.6 to 118.9 µA at these crossings with bcs
passives, and 94.7 µA with wcs passives, whose larger RREF lowers it.

IP1dB is missed at every crossing, from −21.90 dBm at ff_wcs to −33.24 dBm
at ss_cold_low. It is least at ss and −40 °C, with −33.24 dBm at 0.57 V,
where MR3 keeps only 4.4 mV of VDS − VDSsat, and −32.41 dBm with bcs
passives, where S21 reaches 16.99 dB. The first lies below the −32.13 dBm
of the metal-low row, and both lie below the −30.36 dBm of slow_cold.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Build
     - Row
     - tt
     - slow_cold
     - fast_hot
     - Outcome
   * - m1_quarter (M1 at 33.26 µm in the sizing)
     - ``make netlist``
     - S11 (dB)
     - −0.44
     - −0.38
     - −0.50
     - caught
   * - vb_0v6 (VB at 0.6 V)
     - ``make netlist``
     - Power (mW)
     - 0.659
     - 0.431
     - 1.073
     - open
   * - worst_swap (worst pick in the wrong sense)
     - ``make test-worst``
     - the unit tests of ``kasol.worst``
     -
     -
     -
     - caught

m1_quarter sets M1 to a quarter of its width in the sizing, and its build
renders the LNA again, where MR1 follows at 1/N of M1, so IBIAS also
splits differently between the replicas. The match is lost at every
corner, and S21 falls to 6.70, 4.80 and 8.08 dB. worst_swap makes
``kasol.worst`` take the greatest value for a lower limit and the least for
an upper one, and ``make test-worst`` then fails with "worst corner of s21
is tt, expected slow_cold". These figures come from the fault runs of the
same sign-off (``build/signoff/lna/faults/NAME/``).

vb_0v6 is open. ``spec:power`` already fails without the fault (0.953 mW at
fast_hot), so it can catch nothing, and sign-off keeps
``lna:faults:vb_0v6`` in ``signoff/pending``. A separate ``kasol batch``
run of the chosen sizing on a copy of the configuration with
``vb = 0.6`` gave the power in the table above, against 0.644, 0.421 and
0.953 mW with VB at 0.3 V (+2.3, +2.6 and +12.6 %), with the VB current at
0.137, 0.0002 and 3.71 µA. Most of the rise at fast_hot comes through
``bias_ref``, whose pair sits in a well on VB as well, so its output rises
from 117.8 to 128.8 µA there. The sizing is not moved to catch the fault.

Checks of the benches
---------------------

``tests/test_benches.py`` runs the decks on two-ports that stand in for the
LNA (``tests/cases/benches/``), through ``kasol.bench``, which makes a deck
whole as sign-off does. Its figures on 2026-12-24
(``pytest tests/test_benches.py -s``):

.. list-table::
   :header-rows: 1

   * - Case
     - By hand
     - Bench
   * - L-pad, series 100 Ω, shunt 50 Ω at port 2
     - S21 −10.88, S11 −7.36, S22 −16.90 dB, μ = 5
     - −10.8814, −7.3595, −16.9020 dB, 5.000000
   * - Series 50 Ω, shunt −40 Ω at port 2
     - \|S11\| = 2, \|S22\| = 7, μ < 1
     - μ = −0.111111, as scikit-rf from ``lna.s2p``
   * - L-pad with a shunt tank open at 2.25 GHz
     - μ = 1.20 at 2.25 GHz
     - 1.200096 at 2.2387 GHz, as scikit-rf
   * - Matched 10 dB pad, 16.85 °C
     - NF = 10.00 dB
     - 10.0000 dB
   * - Matched 10 dB pad, −40 °C
     - NF = 10 log(1 + 9 · 233.15/290) = 9.157 dB
     - 9.1570 dB
   * - Hand-sized LNA at tt, dc bench, before ``bias_ref`` went inside
     - VDD · I + VB · I(VB) = 0.51055 mW, budget 0.510 mW
     - 0.51055 mW

The pads are not symmetric where it matters (\|S11\| differs from \|S22\|),
so a swapped port would show, and the −40 °C pad would read 10 dB if the
source took the corner's temperature. The power test now runs the
generated LNA and also holds the batch deck's power of the same sizing to
the dc bench's.

``tests/test_large_signal.py`` runs both transient benches on a memoryless
cubic amplifier (``tests/cases/benches/cubic_amplifier.spice``, 50 Ω in and
out, v = 10 v_in − 1000 v_in³). By hand, the fundamental falls 1 dB at
v_in² = (1 − 10^(−1/20)) · 4/3 · 10/1000 and the intercept lies at
v_in² = 4/3 · 10/1000, which are −18.39 and −8.75 dBm of available
power, 9.6 dB apart. The benches gave −18.46 and −8.76 dBm, a slope of
2.998 and a small-signal gain of 13.971 dB against 13.979 dB. With ngspice's
default tolerances the intercept read −8.60 dBm. The same test holds the
p1db bench's gain at −50 dBm within 0.1 dB of S21 of the sp bench on the
LNA at tt. In the sign-off run of 2026-12-24 the two read 15.228 and
15.203 dB on the chosen sizing, and ``test_fom_of_a_matched_attenuator``
runs the fom bench on the 10 dB pad with 1 kΩ on VB (gain −10.0000 dB, NF
10.0000 dB, power 0.18175 mW against 0.18273 mW by hand).

Run time
--------

``signoff run signoff/lna.toml`` on 2026-12-24 took 11 min 0 s and kept
about two cores busy (21 min 55 s of processor time), beside the stage and
bias sign-offs on the same 8-core machine. It made 112 bench runs (sp 35,
noise 34, dc 33, fom 3, p1db 4, iip3 3), of which the spec check took
646 s, and the three faults took 14 s. The four p1db runs are nearly all of
it, about five minutes each by the file times of their run folders, since
every level runs 505 ns at a 6.25 ps step. The fourth is the metal-low
crossing.

Earlier, each deck of the hand-sized LNA, fed from an ideal reference, was
run once more, one at a time, on the same machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - One mismatch sample
   * - sp
     - 0.19 s
     - 0.24 s
     - 0.28 s
     - 0.27 s
   * - noise
     - 0.23 s
     - 0.19 s
     - 0.26 s
     - 0.25 s
   * - dc
     - 0.29 s
     - 0.18 s
     - 0.28 s
     - 0.24 s
   * - fom
     - 0.30 s
     - 0.33 s
     - 0.28 s
     -
   * - p1db (12 levels)
     - 210.1 s
     - 216.3 s
     - 206.9 s
     -
   * - iip3 (2 levels)
     - 4.8 s
     - 5.2 s
     - 5.7 s
     -

That sign-off took 3 min 11 s with 105 bench runs and the faults, and
9 min 40 s of processor time. ``.ci/run`` on a clean clone with an empty
HOME, held to two cores with ``taskset -c 0,1``, took 11 min 40 s at commit
f581649 on 2026-12-24, of which the lna spec benches took 400 s, and
18 min 31 s at commit a346822 with the bias reference's sign-off added.
The time of ``make test`` on the sizing of the search is listed in *KASOL*.
