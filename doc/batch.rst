LNA netlist and batch simulation
================================

The LNA is a Jinja2 template, ``templates/lna.spice.j2``, that holds the
two cascode stages of the plan and their own constant-gm reference
``bias_ref`` (``templates/bias_ref.spice.j2``) with kit devices and the
project's ``inductor2`` only. ``kasol netlist NAME`` renders it from the sizing of a
configuration, and the batch decks render it once more with every size as a
parameter, so that the optimiser can evaluate a whole batch of candidates
with one ngspice process per corner.

The cell
--------

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - RFIN
     - 50 Ω input, DC-blocked by CIN
   * - RFOUT
     - 50 Ω output, from the capacitive tap COUT and CSH on LD2
   * - VDD
     - Supply of both stacks, the cascode gates and the load spirals
   * - VSS
     - Ground, the spirals' substrate and the resistors' bulk
   * - VB
     - Bulk bias of both isolated wells, through RW1 and RW2, and of the
       reference's well

Each stage sits in its own well (``well1``, ``well2``). The input device M1
has LS at its source and LG with CIN at its gate, and M3 is grounded. M2
and M4 have their gates on VDD. The reference's output IBIAS, an internal
node, flows into the drains of MR2 and MR4, whose gates are on VDD, and
drives the gates of MR1 and MR3, so both replica stacks share IBIAS in the
ratio of their widths. RB1 and RB3 carry that gate voltage to M1 and M3.
RQ1 and RQ2 lie across the load tanks. The output is nearly lossless at both
ends of the band, where mu would approach 1, so RLO loads RFOUT at the
bottom, where COUT opens, and RSH in series with CSH at the top.

``kasol netlist NAME`` reads ``designs/NAME/sizing.toml``, or
``designs/NAME/hand.toml`` until the optimiser has written one, and draws
the sizes as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn as
   * - M1, M3
     - N times a whole number of fingers of about 5 µm, the finger on the
       10 nm grid; MR1 and MR3 take 1/N of those fingers
   * - M2, M4
     - N times a whole number of fingers of about 5 µm on the 10 nm grid;
       MR2 and MR4 take 1/N of those fingers
   * - LG, LS, LD1, LD2
     - The legal ``inductor2`` row of the sizing, whose model inductance
       must lie within 0.5 % of the sizing's value
   * - CIN, CEX, CC, COUT, CSH
     - A square ``cap_cmim`` of C = 1.5 fF/µm² · A + 0.04 fF/µm · P, at
       most 8 pF; CEX and CSH are left out below the smallest MIM
       (1.15 µm, 2.17 fF, since the PCell's 1.14 µm breaks the kit's
       1.30 µm² area rule)
   * - CD
     - As many equal ``cap_cmim`` as the 8 pF limit needs
   * - RB1, RB3, RW1, RW2, RQ1, RQ2, RLO, RREF
     - ``rppd`` 0.5 µm wide, R = 260 Ω · l / (w + 0.012 µm) + 2 · 35 Ω · µm / w
       at res_typ
   * - RSH
     - ``rppd`` 2 µm wide by the same expression, at least 0.5 µm long
   * - MP3 of ``bias_ref``
     - 8 times the mirror ratio in fingers of 10 µm / 2 µm, as MP1

The MIM and rppd expressions are those of the kit's models
(``capacitors_mod.lib``, ``resistors_mod.lib``), and the test
``test_capacitor_and_resistor_against_ngspice`` holds CIN, CD and RB of
the cell to 1 % of a kit simulation. A size that the sizing lacks, a key
that it does not know, a spiral outside the legal table or a template value
that is not given stops the rendering with an error that names it.

``make netlist`` writes ``cells/lna.spice``, ``cells/bias_ref.spice`` and
``cells/stage1.spice`` for ``wsn-0v6-fbb``, the same three in
``designs/wsn-1v2-nobias/`` for the other configuration, and
``designs/NAME/bias.spice`` and ``designs/NAME/stage.spice`` for both. The
LNA cell holds ``bias_ref`` before ``lna``, and the central cells are the
same rendering of the same sizing, so that their own sign-off judges the
LNA's devices. The bias file holds VB of the configuration (``vbulk``).
Every bench reads it through ``spice.include``, so a change of VB in the
configuration reaches what sign-off simulates. The stage file holds the
stage-1 replica's share of IBIAS at tt, slow_cold and fast_hot, which the
stage bench feeds at the corner nearest its temperature, and N. CI checks
that the committed files are the ones that ``make netlist`` writes.

Batch decks
-----------

``kasol.batch`` writes one deck per point of the search from
``templates/batch.sp.j2``: the configuration's corners and its further
points (*Sizing search*), whose spiral metal resistances are set by
``.param`` lines after the spiral model.
The deck loads the kit's models once, with the kit's ``.spiceinit`` copied
beside it, and sets each candidate after the first with ``alterparam`` for
every size that changed, followed by ``reset``. Each candidate is one
operating point, an S-parameter run at the design frequency, an
S-parameter sweep over the band, one noise analysis at the design
frequency and, at the points that judge IP1dB, one transient, framed by
the lines ``kasol candidate N begin`` and ``kasol candidate N end``. The
testbench feeds VDD through a 1 nH, 0.5 Ω bond wire and VB from an ideal
source, and the LNA makes its own reference current. The ports are
noiseless and act as 50 Ω sources in the transient too, so the noise
figure is referred to 290 K as in the noise bench. The transient drives
−20 dBm of available power, the IP1dB row's limit, in steps of 12.5 ps:
200 ns of settling and then the shortest window of 12 or more whole periods
on that step (5 ns at 2.4 GHz), whose fundamental gives the large-signal
gain. At slow_cold this reads within 0.1 dB of 500 ns in steps of
6.25 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - power_mw
     - VDD times the supply current, reference branch included, plus VB
       times the VB current
   * - ibulk_ua
     - Magnitude of the VB current
   * - vds_margin_m1_mv, _m3_mv, _mr1_mv, _mr3_mv
     - VDS − VDSsat of the input devices and their replicas
   * - ibias_room_mv
     - VDD − V(IBIAS)
   * - mirror_error_m1_pct, _m3_pct
     - Current density of M1 (M3) against its replica MR1 (MR3), so the
       stage current against N times the replica's
   * - vds1_mv
     - VDS of M1, which the stage-1 cell's own row holds
   * - iout_ua, ibias1_ua, bias_margin_mv
     - The reference's output, stage 1's replica current, and VDS − VDSsat
       of the reference's MN2, its binding branch
   * - s21_db, s11_db, s22_db
     - At the design frequency, in a run of their own
   * - design_ghz
     - The frequency of that run, the configuration's ``frequency_ghz``
   * - mu_min, mu_min_ghz
     - Least μ over the sweep from 0.1 to 10 GHz, and where it lies
   * - nf_db
     - At the design frequency
   * - gain_large_db, compression_db
     - The gain at −20 dBm, and S21 less that gain, the IP1dB proxy

The sweep has 20 points per decade from 0.1 to 10 GHz, the band of the
sp bench, so both start at the specification's band edge, where the least
μ lies. ``make crosscheck`` holds the deck's mu_min to the sp bench's
within 0.005 at every corner. Decks are spread over a
fixed number of workers through spicelib's ngspice interface, each in its
own run folder with one thread and a fixed seed. spicelib's ``SimRunner``
is not used, because its wait loop needs a time limit in seconds and it
keeps every run in one folder. A corner's candidates are split over more
decks only when there are more workers than corners. Each deck folder
(``CORNER_N``) is emptied before its run, and nothing else in the run
folder is touched.

A candidate whose spirals are not legal table rows, or whose sizes cannot
be drawn, fails before it reaches a deck, because a ``reset`` that cannot
parse the circuit leaves ngspice without one for every later candidate.
For the same reason, the candidates that follow a failed one in a deck run
once more in a deck of their own, and their first results are dropped.

A candidate fails at a corner, with its reason, when

- ngspice exits with an error, or prints an error line in the candidate
  (an error outside every candidate fails the whole deck),
- the run folder or the log is missing, or the log ends inside the
  candidate or has its marker lines out of order,
- gmin or source stepping fails, ngspice falls back to transient op, or it
  reports a singular matrix,
- a node voltage of the operating point lies outside −0.1 V to VDD + 0.1 V
  (names with ``#`` are branch currents and device-internal quantities and
  are not checked), or
- a figure is missing, printed twice or no finite number.

A failed candidate has no figures, never a zero. ``kasol.worst`` takes the
worst corner of each row in the row's own sense (the least value for a
lower limit, the greatest for an upper limit, and the least margin for a
row with both), and a failed corner sets the row as failed.

The cases are in ``tests/cases/batch/``. ``singular.sp`` drives a current
into a node with only a capacitor, and ngspice reports the singular matrix,
fails gmin and source stepping, falls back to transient op and exits 0.
``floating.sp`` holds a second candidate whose node sits behind 1e15 Ω,
which prints 2e11 V with no warning at all. The garbled logs are written by
``garbled_cases.py`` from ``healthy.out``.

Figures of the hand sizing
--------------------------

``kasol batch NAME`` runs the configuration's sizing through the batch
decks at every point of the search and prints the worst corner of each row
that the decks measure over the specification's corners, marked met,
missed or failed. It exits with 1 when a binding row is missed or failed.
These are the optimiser's figures, not sign-off's, which come from the
benches in ``benches/``. For the hand sizing of ``wsn-0v6-fbb`` on its own
reference (``kasol batch`` on a copy of the configuration with
``hand.toml`` alone, on 2026-12-24, and mu_min from the same run on
2026-12-25, after the sweep moved to the band of the sp bench):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - fast_hot, 0.63 V
     - slow_cold, 0.57 V
   * - power_mw
     - 0.385
     - 0.251
     - 0.585
     - 0.629
     - 0.235
   * - iout_ua
     - 62.8
     - 41.2
     - 90.8
     - 91.6
     - 40.6
   * - s21_db
     - 11.11
     - 9.38
     - 13.08
     - 13.41
     - 9.07
   * - s11_db
     - −15.22
     - −12.70
     - −17.26
     - −17.20
     - −13.02
   * - nf_db
     - 4.41
     - 4.04
     - 4.53
     - 4.48
     - 4.10
   * - mu_min
     - 1.0578
     - 1.0554
     - 1.0612
     - 1.0612
     - 1.0554
   * - compression_db
     - −0.81
     - −0.47
     - +0.76
     -
     -
   * - mirror_error_m1_pct
     - +1.35
     - +0.73
     - +6.82
     - +8.47
     - +0.59

The reference's output rises 2.2 times from slow_cold to fast_hot, so the
hand sizing, drawn for a fixed 77 µA, loses 3.7 dB of S21 at slow_cold and
is 5 % over the power row at fast_hot and 0.63 V. The stages still draw
6.8 to 10 % more than N times their replicas at fast_hot (design review
R6-1). The sizing search starts from this point.

Batch against one run per candidate
-----------------------------------

``make bench-batch WORKERS=2`` evaluates 40 candidates, drawn with a fixed
seed within 20 % of the hand sizing in the device widths and capacitors, at
the three corners, once in batch decks and once with one ngspice process
per candidate, and prints both wall times from one run. Both modes gave the
same figures to the last printed digit.

.. list-table::
   :header-rows: 1

   * - Workers
     - Batch decks
     - One run per candidate
     - Ratio
   * - 2
     - 3.17 s
     - 13.07 s
     - 4.12

The run was made on 2026-12-24 on an 8-core AMD EPYC machine with nothing
else running. The plan's goal of 5 is missed. A candidate costs 32 ms in the
tt deck and 47 ms in the slow_cold deck, where every operating point needs
gmin stepping, against about 180 ms for a process that loads the kit's
models. Of a batch candidate's time, about 17 ms is ``reset``, which
evaluates the kit's model parameters again. With two workers and three
decks, one worker runs two of them. The miss is listed in ``signoff/pending`` as ``kasol:bench_batch``.
Repeated runs on the same machine gave ratios of 3.5 to 5.5, at one to
three workers, so a single figure carries about ±20 %.
