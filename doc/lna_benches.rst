LNA benches
===========

Sign-off judges the LNA with six plain ngspice decks in ``benches/``. Each
instantiates ``lna`` by name, and sign-off supplies the cell, the corner's
models and temperature, ``{vdd}``, the spiral model and
``designs/wsn-0v6-fbb/bias.spice``, which holds VB (``vbulk``) of the
configuration.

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
     - ``.sp`` with two 50 Ω ports, once at 2.4 GHz and once from 0.1 to
       10 GHz at 200 points per decade
     - s21_db, s11_db, s22_db at 2.4 GHz; mu_min (seven digits) and
       mu_min_ghz over the sweep; the sweep as ``lna.s2p`` in the run folder
   * - noise
     - ``benches/lna_noise.sp``
     - ``.noise`` at 2.4 GHz, referred to the source
     - nf_db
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
     - Operating point, ``.ac`` and ``.noise`` at 2.4 GHz in one run
     - fom_per_mw = G / ((F − 1) · P) with G and F linear and P in mW, eq.
       (2) of the reference; gain_db and nf_db of the same run
   * - p1db
     - ``benches/lna_p1db.sp``
     - One transient at 2.4 GHz per level of available input power
     - gain_db at the lowest level, ip1db_dbm
   * - iip3
     - ``benches/lna_iip3.sp``
     - One two-tone transient at 2.38 and 2.42 GHz per level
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
- p1db settles each level for 500 ns (1200 periods), five times
  RB3 (CC + Cgs3), because at high levels the DC level of the stage-2 gate
  moves with τ ≈ 150 ns. The fundamental comes from a window of 12 whole
  periods (5 ns) by a single-bin DFT, and the post script fails a level
  whose fundamental moved more than 0.05 dB since the same window 100 ns
  earlier. The gain of the lowest level (−50 dBm) is the small-signal gain,
  and IP1dB is the first level at which the gain has fallen 1 dB below it,
  interpolated linearly between the two levels that bracket it. A sweep
  that never falls 1 dB prints no ip1db_dbm, and the row fails.
- iip3 places both tones and both third-order products (2.34 and
  2.46 GHz) on whole multiples of 20 MHz, so the 50 ns window holds whole
  cycles of each and no window function is needed. A frequency that misses
  its bin stops the script. Each level settles for 100 ns. The deck sets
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

The optimised sizing
--------------------

``cells/lna.spice`` is rendered from ``designs/wsn-0v6-fbb/sizing.toml``,
trial 94 of the sizing search (*Sizing search*). Until the LNA is laid out,
every row is judged on this schematic. The figures below are from
``signoff run signoff/lna.toml`` on 2026-12-24, and the 30-sample rows are
at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Verdict
   * - S21
     - ≥ 12 dB
     - 14.38 dB at slow_cold
     - met
   * - NF
     - ≤ 6 dB
     - 3.98 dB at fast_hot
     - met
   * - S11
     - ≤ −10 dB
     - −15.79 dB at fast_hot
     - met
   * - Power
     - ≤ 0.6 mW
     - 0.953 mW at fast_hot
     - missed
   * - mu
     - > 1
     - 1.0547 at slow_cold
     - met
   * - IP1dB
     - ≥ −20 dBm
     - −30.36 dBm at slow_cold
     - missed
   * - Bulk current
     - ≤ 10 µA
     - 0.0008 µA at fast_hot
     - met
   * - S21, NF, S11 over 30 samples
     - as above
     - 14.62 dB, 3.65 dB, −20.86 dB
     - met
   * - Power over 30 samples
     - ≤ 0.6 mW
     - 0.670 mW
     - missed
   * - S21, NF, mu at fast_hot, largest metal resistance
     - as above
     - 13.55 dB, 4.62 dB, 1.0569
     - met
   * - IP1dB at slow_cold, least metal resistance
     - ≥ −20 dBm
     - −32.13 dBm
     - missed
   * - mu at slow_cold, least metal resistance
     - > 1
     - 1.0546
     - met

The stretch rows give IIP3 of −24.46 dBm at slow_cold, S22 of −6.28 dB at
slow_cold, NF of 3.98 dB and a FOM of 27.5 per mW. The metal rows set the
spiral model's ``rsh_tm2``, ``rsh_tm1`` and ``r_tv2``, and the sp, noise
and p1db benches print the values they ran with (``tm2_mohm``,
``tm1_mohm``, ``tv2_ohm``). Before the LNA took ``bias_ref`` inside, the
hand sizing on an ideal 77.3 µA reference gave 12.72 dB of S21 at fast_hot
and −30.31 dBm of IP1dB at slow_cold in the same sign-off.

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
   * - m1_quarter (M1 at a quarter of the sizing's 133 µm)
     - ``make netlist``
     - S11 (dB)
     - 
     - −0.38
     - 
     - caught, −0.38 to −0.50 dB over the corners
   * - vb_0v6 (VB at 0.6 V)
     - ``make netlist``
     - Power (mW)
     - 0.659
     - 0.431
     - 1.073
     - not judged

The quarter-width M1 loses the match at every corner. Sign-off cannot judge
vb_0v6 on this sizing, because the power row already fails without the
fault (0.953 mW at fast_hot). Its figures come from ``kasol batch`` on a
copy of the configuration with ``vb = 0.6``: power rises by 2.3, 2.5 and
12.6 % against the unpatched sizing, mostly through ``bias_ref``, whose pair
sits in a VB well too, and the VB current reaches 0.14, 0.0002 and 3.7 µA.
The fault stays in ``signoff/pending`` as ``lna:faults:vb_0v6``, and the
sizing is not moved to catch it.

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
   * - LNA at tt, dc bench
     - VDD · I + VB · I(VB) = 0.51055 mW, budget 0.510 mW
     - 0.51055 mW

The pads are not symmetric where it matters (\|S11\| differs from \|S22\|),
so a swapped port would show, and the −40 °C pad would read 10 dB if the
source took the corner's temperature.

``tests/test_large_signal.py`` runs both transient benches on a memoryless
cubic amplifier (``tests/cases/benches/cubic_amplifier.spice``, 50 Ω in and
out, v = 10 v_in − 1000 v_in³). By hand, the fundamental falls 1 dB at
v_in² = (1 − 10^(−1/20)) · 4/3 · 10/1000 and the intercept lies at
v_in² = 4/3 · 10/1000, which are −18.39 and −8.75 dBm of available
power, 9.6 dB apart. The benches gave −18.46 and −8.76 dBm, a slope of
2.998 and a small-signal gain of 13.971 dB against 13.979 dB. With ngspice's
default tolerances the intercept read −8.60 dBm. The same test holds the
p1db bench's gain at −50 dBm to S21 of the sp bench on the hand-sized LNA
at tt, 14.909 against 14.878 dB, and ``test_fom_of_a_matched_attenuator``
runs the fom bench on the 10 dB pad with 1 kΩ on VB (gain −10.0000 dB, NF
10.0000 dB, power 0.18175 mW against 0.18273 mW by hand).

Run time
--------

Each deck that ``signoff run signoff/lna.toml`` wrote was run once more,
one at a time, on the 8-core machine of the run above.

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

p1db is nearly all of it, since every level runs 505 ns at a 6.25 ps step.
The whole ``signoff run signoff/lna.toml`` took 3 min 11 s there, with 105
bench runs and the three faults, and 9 min 40 s of processor time.
``.ci/run`` on a clean clone with an empty HOME, held to two cores with
``taskset -c 0,1``, took 11 min 40 s at commit f581649 on 2026-12-24, of
which the lna spec benches took 400 s. With the bias reference's sign-off
added it took 18 min 31 s at commit a346822, so about 41 of CI's 60 minutes
are left for the LNA's layout, its extraction and the optimiser's checks.
