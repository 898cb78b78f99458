LNA netlist and batch simulation
================================

The LNA is a Jinja2 template, ``templates/lna.spice.j2``, that holds the
two cascode stages of the plan with kit devices and the project's
``inductor2`` only. ``kasol netlist NAME`` renders it from the sizing of a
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
     - Bulk bias of both isolated wells, through RW1 and RW2
   * - IBIAS
     - Reference current sunk into both replica stacks

Each stage sits in its own well (``well1``, ``well2``). The input device M1
has LS at its source and LG with CIN at its gate, and M3 is grounded. M2
and M4 have their gates on VDD. IBIAS flows into the drains of MR2 and MR4,
whose gates are on VDD, and drives the gates of MR1 and MR3, so both
replica stacks share IBIAS in the ratio of their widths. RB1 and RB3 carry
that gate voltage to M1 and M3.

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
     - Fingers of about 5 µm on the 10 nm grid; MR2 and MR4 take the
       nearest whole number to 1/N of them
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
   * - RB1, RB3, RW1, RW2
     - ``rppd`` 0.5 µm wide, R = 260 Ω · l / (w + 0.012 µm) + 2 · 70 Ω at
       res_typ

The MIM and rppd expressions are those of the kit's models
(``capacitors_mod.lib``, ``resistors_mod.lib``), and the test
``test_capacitor_and_resistor_against_ngspice`` holds CIN, CD and RB of
the cell to 1 % of a kit simulation. A size that the sizing lacks, a key
that it does not know, a spiral outside the legal table or a template value
that is not given stops the rendering with an error that names it.

``make netlist`` writes ``cells/lna.spice`` for ``wsn-0v6-fbb``,
``designs/wsn-1v2-nobias/lna.spice`` for the other configuration, and
``designs/NAME/bias.spice`` for both. The bias file holds VB of the
configuration (``vbulk``) and the reference current of the sizing
(``iref``), which must lie in the configuration's IBIAS range. Every bench
reads it through ``spice.include``, so a change of VB in the configuration
reaches what sign-off simulates. CI checks that the committed files are
the ones that ``make netlist`` writes.

Batch decks
-----------

``kasol.batch`` writes one deck per corner from ``templates/batch.sp.j2``.
The deck loads the kit's models once, with the kit's ``.spiceinit`` copied
beside it, and sets each candidate after the first with ``alterparam`` for
every size that changed, followed by ``reset``. Each candidate is one
operating point and one S-parameter sweep, framed by the lines
``kasol candidate N begin`` and ``kasol candidate N end``. The testbench
feeds VDD through a 1 nH, 0.5 Ω bond wire, VB from an ideal source and
IBIAS from a ``sg13_lv_pmos`` mirror (400 µm / 2 µm) fed by the ideal
reference current.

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
   * - s21_db, s11_db, s22_db
     - At the design frequency, which is a point of the sweep
   * - mu_min, mu_min_ghz
     - Least μ over the sweep points from 0.1 to 10 GHz, and where it lies

The sweep has 20 points per decade and starts a whole number of points
below the design frequency (at 95.5 MHz for 2.4 GHz), so a single sweep
gives both the design-frequency figures and μ. Decks are spread over a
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
decks at its corners and prints the worst corner of each row that the decks
measure, marked met, missed or failed. It exits with 1 when a binding row
is missed or failed. These are the optimiser's figures, not sign-off's, which come from
the benches in ``benches/``. For the hand sizing of ``wsn-0v6-fbb``
(``kasol batch wsn-0v6-fbb``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - power_mw
     - 0.5105
     - 0.4957
     - 0.5499
   * - s21_db
     - 14.88
     - 18.32
     - 12.72
   * - s11_db
     - −18.85
     - −23.34
     - −16.73
   * - s22_db
     - −16.41
     - −12.60
     - −19.12
   * - mu_min (at 0.107 GHz)
     - 1.00013
     - 1.00012
     - 1.00012
   * - vds_margin_m1_mv
     - 102.3
     - 40.1
     - 158.7
   * - ibias_room_mv
     - 291.3
     - 195.0
     - 380.3
   * - mirror_error_m1_pct
     - +0.84
     - +0.07
     - +8.52
   * - mirror_error_m3_pct
     - +1.95
     - +1.00
     - +9.88

Every binding row that the decks measure holds at all three corners, and
S21 binds at fast_hot with 0.7 dB to spare. μ sits at 1.0001 at the bottom
of the band, as the first design review foresaw, so the optimiser treats it
as a constraint. The idealised LNA of the hand-equation tests gave 16.3 dB
of S21 at tt, and this cell gives 14.9 dB, because its schematic carries no
winding capacitance (the extraction adds it) and its bias comes through the
replicas, RB and the PMOS mirror.

At fast_hot each stage draws 8.5 to 9.9 % more than N times its replica.
IBIAS sits at VGS of MR1 (0.22 V), which leaves MR2 only about 12 mV of
VDS, so MR2 leaves saturation and holds MR1 at 0.21 V, while M1 sits at
0.31 V. The stage-1 cell shows the same effect at 0.63 V
(``stage:spec:mirror_error_supply``). The power still holds, and the
optimiser is to keep the error as a constraint.

The same run for ``wsn-1v2-nobias`` gives 5.1 to 9.7 dB of S21 and
0.69 mW at fast_hot, where the replica error is +41 % in stage 1 and +42 %
in stage 2, since M1 sits at about 0.7 V and MR1 at 0.25 V. That
configuration's hand sizing misses S21 and power (``lna-1v2:spec`` in
``signoff/pending``).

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
