Mismatch samples of the LNA
===========================

The LNA of ``wsn-0v6-fbb`` is the two-stage cascode on its own constant-gm
reference of *LNA netlist and batch simulation*, drawn from the sizing that
``kasol optimize`` chose and screened over 30 mismatch samples (*Sizing
search*). ``make mc`` runs that sizing at the tt corner (tt models, 27 °C,
0.6 V) over 500 mismatch samples and gives the spread and the yield of every
binding row that mismatch can move.

Each sample is one batch deck of the tt corner in which the kit's models are
taken from their mismatch sections (``mos_tt_mismatch``,
``res_typ_mismatch`` and ``cap_typ_mismatch``) with ``.option seed=k``, for
k from 1 to the sample count. Every device of the LNA and of ``bias_ref``
draws its own mismatch, so a sample moves the reference's output, the
replica mirrors and the passives together. The seeds are fixed, so a run
repeats to the last digit. Samples 1 to 30 are the same draws as the 30
mismatch samples of sign-off, and the figures of the batch deck are those
of *LNA netlist and batch simulation*, not of the sign-off benches.

The rows and their limits are read from the LNA's sign-off limits
(``signoff/lna.limits.toml``):

.. list-table::
   :header-rows: 1

   * - Row
     - Figure of the batch deck
     - Limit
   * - S21
     - s21_db at 2.4 GHz
     - ≥ 12 dB
   * - NF
     - nf_db at 2.4 GHz
     - ≤ 6 dB
   * - S11
     - s11_db at 2.4 GHz
     - ≤ −10 dB
   * - Power
     - power_mw, reference and VB current included
     - ≤ 0.6 mW
   * - IP1dB
     - compression_db, S21 less the gain at −20 dBm of available power
     - ≤ 1 dB, which stands for IP1dB ≥ −20 dBm

The compression proxy only stands for the IP1dB row when the transient
drives the row's own input power, so the command stops with an error when
the limits give IP1dB at another power than the configuration's
``ip1db`` target. A value exactly at its limit holds the row.

Running it
----------

You run it with::

    make mc WORKERS=3

which calls ``python -m kasol.mc wsn-0v6-fbb --samples 500 --workers 3``.
You can give another configuration, sample count or output folder
(``--folder``). The nominal tt corner runs with the samples, for the
table's nominal column. The decks go to the workers eight per worker at a
time, and after each group a line gives the runs done, the failed count and
the time left.

.. list-table::
   :header-rows: 1

   * - Output in ``build/mc/NAME/``
     - Contents
   * - ``report.md``
     - The results table, the run and every failed sample with its reason
   * - ``samples.csv``
     - Every figure of the nominal corner (sample 0) and of each sample,
       and the reason of a failed run
   * - ``s21.png``, ``nf.png``, ``s11.png``, ``power.png``, ``ip1db.png``
     - Histogram of each row, with its limit (dashed) and the nominal
       figure (dotted)
   * - ``runs/``
     - One deck folder per sample

A sample whose run fails is reported with its reason and counts against
the yield of every row. It is never left out. The command then exits with
1 after it has written its files, and so it does when a figure is missing
or is no finite number. The yields themselves do not set the exit status.

Results for wsn-0v6-fbb
-----------------------

No sample failed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Nominal tt
     - Mean
     - σ
     - Least
     - Greatest
     - Yield
   * - S21 (dB)
     - ≥ 12
     - 15.20
     - 15.18
     - 0.227
     - 14.53
     - 16.05
     - 100 %
   * - NF (dB)
     - ≤ 6
     - 3.577
     - 3.582
     - 0.034
     - 3.465
     - 3.672
     - 100 %
   * - S11 (dB)
     - ≤ −10
     - −22.10
     - −22.18
     - 0.851
     - −24.51
     - −19.09
     - 100 %
   * - Power (mW)
     - ≤ 0.6
     - 0.644
     - 0.642
     - 0.0146
     - 0.607
     - 0.701
     - **0 %**
   * - Compression at −20 dBm (dB)
     - ≤ 1
     - 2.31
     - 2.29
     - 0.159
     - 1.88
     - 2.86
     - **0 %**

S21, NF and S11 hold in every sample with room. The least S21 is 2.53 dB
above its limit, the greatest NF 2.33 dB below and the greatest S11
9.09 dB below.

Power and IP1dB miss in every one of the 500 samples. Power lies from
0.607 to 0.701 mW, from 7 µW to 101 µW over the 0.6 mW limit, and its mean
of 0.642 mW is 7 % over. Mean + 3σ is 0.686 mW, against 0.684 mW by the
30-sample screen of the sizing. The compression at −20 dBm lies from 1.88
to 2.86 dB, so the proxy misses its 1 dB by 0.88 to 1.86 dB. The proxy's
cubic reading (*Sizing search*) puts IP1dB at −22.7 to −24.6 dBm, 2.7 to
4.6 dB under the row, and it reads the nominal tt 0.8 dB above the p1db
bench (−23.6 against −24.41 dBm, *LNA benches*). Both misses are already
those of the nominal sizing (``lna:spec:power_mc`` and
``lna:spec:ip1db`` in ``signoff/pending``), and mismatch only spreads them.

Over samples 1 to 30 the figures agree with the 30-sample rows of *LNA
benches* to their printed digits: S21 of 14.62 to 15.62 dB, NF of 3.52 to
3.65 dB, S11 of −23.65 to −20.86 dB and power of 0.611 to 0.670 mW.

The histograms are in ``build/mc/wsn-0v6-fbb/``.

The run
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Command
     - ``python -m kasol.mc wsn-0v6-fbb --samples 500 --workers 3``, on
       three cores by ``taskset -c 2,3,4``
   * - Commit
     - bfdbcf5, with the mismatch sample of the batch decks (``Point.sample``
       and the ``_mismatch`` sections) as 5cc0047 then committed it
   * - Sizing
     - Trial 94 of 480 of ``kasol optimize``, seed 1, with its ``[screen]``
       table
   * - Date
     - 2026-12-24, 21:28 UTC
   * - Time
     - 1097 s for 501 decks

A deck takes about 6.6 s of core time, most of it in the transient of the
compression proxy, and a timing run of 6 samples had forecast about
14 minutes. Another job shared one of the three cores for part of the run,
so 1097 s is an upper figure.

Tests
-----

``tests/test_mc.py`` holds the limits read from the sign-off file and four
garbled copies of it in ``tests/cases/mc/``, the least and greatest in both
orders, a value just inside and just past each row's limit, a missing,
``None``, NaN and infinite figure and a failed run, which fail and count
against the yield, a single sample, and the command on a stand-in for the
simulations with a failed sample, a failed nominal run and a missing
compression, each of which exits with 1. One short run with ngspice, with
the compression switched off, checks that samples 1 and 2 differ, that
they repeat exactly, and that their mean lies within about three σ of its
own of the nominal tt (about 2 s on one core).
