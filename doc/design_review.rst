Design review
=============

The table below keeps the reviews of the plan. Each row is a case in which
the design or the flow fails as planned, with its fix and the part of the
project that checks it. When you change the architecture, the change gets
the same kind of review, and its cases are entered here with numbers of
their own.

Rows 1 to 10 come from the first review, whose cases were worked with short
ngspice runs on the kit models. Rows R2-1 to R2-5 come from a second review
that read the plan and the specification. Its two spiral cases were checked
with lumped ngspice runs of plain L, R and K elements, and the other three by
reasoning from the plan. Figures of the stage-1 cell come from its sign-off
run and the runs named in *Stage-1 cascode cell*.

Rows R3-1 to R3-11 come from a review of the stage-1 cell by a reviewer who
had no part in it. It ran the cell's sign-off, its benches at 27 PVT points,
and an idealised first stage of the LNA built for the review, whose NF and
gain serve only to compare cases.

Rows R4-1 to R4-8 come from a review of the spiral cell spiral_ld, its
lumped model, the legal spiral table, ``kasol.extract`` and the guard-ring
check, by a reviewer who had no part in them. It ran the kit's DRC on nine
table rows and four rejected drawings, the kit's LVS on the nine rows, a
filament sum and a PEEC solve of the chosen spiral, the cell's sign-off in a
scratch copy with the model or layout changed, and layouts drawn for the
check and the extraction. No field solver was run.

Rows R5-1 to R5-11 come from a review of the named configurations and the
hand equations (``kasol.config``, ``kasol.hand``, ``kasol hand``) by a
reviewer who had no part in them. It ran ``kasol hand`` on both
configurations, the comparison decks of ``tests/cases/hand/``, an
idealised LNA at the starting point, the stage-1 cell's dc bench with its
PMOS mirror at reduced room, and 100-sample mismatch runs of the replica
pair at L = 0.13 and 0.35 µm, and it fed the configuration loader values
built for the review. The figures under *Fix* are those of the corrected
hand equations (``make hand``, ``pytest tests/test_hand_ngspice.py -s``).

Rows R6-1 to R6-7 come from a review of the LNA template, ``kasol.netlist``,
the batch decks of ``kasol.batch``, ``kasol.worst`` and ``kasol batch`` by
a reviewer who had no part in them. It ran ``kasol batch`` on both
configurations, ``make bench-batch``, 240 batch runs of random candidates
within the hand bounds, batch against single runs with edited candidates,
and the tests on copies of the code with single changes, and it read the
kit's PCell, tech and DRC files.

Rows R7-1 to R7-7 come from a review of the LNA benches, ``kasol.bench``,
``kasol.large_signal`` and ``make characterise`` by a reviewer who had no
part in them. It ran ``make lna``, the bench tests, the p1db and iip3 decks
with longer settling, other tolerances and other steps, probes of the
wells and gates over 1 to 2 µs, and the tests on copies of the benches and
the code with single changes.

Rows B1 to B5 come from the review of the plan's bias reference change,
which worked a beta-multiplier cell with its NMOS bulk on VB and a DC
stand-in for the hand-sized LNA. The plan was changed as those rows say,
and *Covered by* names the part of the project that now checks each.

Rows R8-1 to R8-6 come from a review of the bias reference ``bias_ref``,
its benches, ``kasol.startup``, ``kasol.reference`` and the studies
``make bias-variants`` and ``make bias-gain`` by a reviewer who had no part
in them. It ran the cell's benches at 13 corners and at temperatures
between them, start-ups with VB ramped in several ways, supply dips and
ramps of 10 ns to 10 ms, 200 mismatch samples, the hand loop at seven
corners, and the LNA fed by the cell. It did not run the layout, which
was being drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 32 24 18

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The cascode stack runs out of headroom at slow_cold.
     - high
     - With M2 as wide as M1 and its gate on VDD, VDS of M1 was 73 to 77 mV
       at ss, −40 °C, 0.6 V and 53 to 56 mV at 0.57 V. VDSsat is 120 mV, so
       M1 is in triode and each stage loses about 1.8 dB of gm.
     - M2 and M4 have widths of their own. VDS − VDSsat of M1, M3 and the
       replicas is a search constraint at every corner, and the dc bench
       prints vds_margin_mv. A miss at 0.57 V is kept as a row.
     - At cell level, the vds1 row of the stage dc bench at tt, slow_cold and
       fast_hot in ``signoff run signoff/stage.toml`` (run by ``make test``
       in CI), 111.6 mV at slow_cold. The own row vds1_supply runs the same
       bench at 0.57 and 0.63 V and misses with 85.3 mV at slow_cold and
       0.57 V, which stands in ``signoff/pending``. The hand equations bound
       the cascode width by it, checked by ``test_headroom_by_hand`` and
       ``test_wider_cascode_raises_vds`` in ``tests/test_hand.py`` and
       against ngspice at slow_cold and 0.57 V by
       ``test_vds_of_m1_at_slow_cold`` and
       ``test_vds_margin_of_m1_at_slow_cold`` in
       ``tests/test_hand_ngspice.py``. The LNA dc bench and the search
       constraint are not built yet (LNA benches, ``kasol.optimize``).
   * - 2
     - A diode replica does not hold the stage current.
     - high
     - With the replica at VDS = VGS and M1 at 0.07 to 0.22 V, a stage drew
       445 µA at tt and 521 µA at fast_hot, which put fast_hot at 0.638 mW
       against the 0.6 mW power row.
     - Cascode replica, with MR2 stacked on MR1, its gate on VDD and IBIAS
       into its drain. MR2 falls into triode at fast_hot, because
       V(IBIAS) = VGS(M1) drops to 0.27 V, and the PMOS reference loses 4.2 %
       at slow_cold. The extracted stage cell holds −3.05 to +4.03 % at
       0.6 V.
     - At cell level, the mirror_error row of the stage dc bench at the three
       corners in ``signoff run signoff/stage.toml``. The own row
       mirror_error_supply misses with +5.33 % at fast_hot and 0.63 V, which
       stands in ``signoff/pending``. The power row of the LNA dc bench is
       not built yet (LNA benches).
   * - 3
     - A small replica fails the mismatch power row.
     - high
     - A 2 µm replica gave a power σ of 9.3 %, and 7 of 30 samples exceeded
       0.6 mW at 0.549 mW nominal.
     - The replica width is bounded by Pelgrom scaling for a stage current σ
       of 4 % or less. The final candidates are screened with a 30-sample
       operating point, power is judged at mean + 3σ, and the nominal current
       is near 0.8 mA. The kit's mismatch model draws L per device instance
       (σ = 2 nm) besides Vth (3.9 mV·µm). At ss a 0.13 µm device carries
       7.9 % more current for 2 nm more L, and a 0.35 µm device 0.4 %
       (``make nmos-l``), which is one reason the stage uses L = 0.35 µm for
       M1. With N = 8 the σ of the stage current is 3.32 % over the 30
       sign-off samples and 2.94 % over 300 (``make stage-mc``).
     - At cell level, the mirror_sigma row over 30 mismatch samples in
       ``signoff run signoff/stage.toml``. The hand equations' replica bound
       is checked by ``test_pelgrom_spread_by_hand``,
       ``test_sigma_takes_gm_over_id_at_tt`` and the
       ``test_largest_ratio_*`` cases in ``tests/test_hand.py``, and against
       100 mismatch samples by ``test_replica_spread`` in
       ``tests/test_hand_ngspice.py``. The power_mc row and the unit test of
       the screening step are not built yet (LNA sign-off,
       ``kasol.optimize``).
   * - 4
     - IBIAS has no room at slow_cold.
     - high
     - The IBIAS node sits at VGS of the replica, 0.544 V at ss, −40 °C. That
       leaves 26 mV at 0.57 V for the PMOS reference of the chip, which an
       ideal bench source hid.
     - The benches feed IBIAS through a kit PMOS mirror, and the dc bench
       prints ibias_room_mv. The current density of the replica is a search
       variable.
     - At cell level, the kit PMOS mirror of the stage dc bench, whose lost
       current counts in the mirror_error row at the three corners in
       ``signoff run signoff/stage.toml``. The bench also prints
       ibias_room_mv, 156.0 mV at slow_cold and 121.6 mV at 0.57 V
       (``make crossings``). The hand equations bound the input width by the
       room, checked by ``test_ibias_room_by_hand`` and
       ``test_bias_supply_takes_the_lower`` in ``tests/test_hand.py`` and
       against ngspice at slow_cold and 0.57 V by
       ``test_ibias_room_at_slow_cold`` in ``tests/test_hand_ngspice.py``.
       The LNA dc bench and the search variable are not built yet (LNA
       benches, ``kasol.optimize``).
   * - 5
     - Planted faults change files that sign-off never reads.
     - high
     - vb_0v6 changed only the configuration and m1_quarter only the sizing.
       Neither had a build, so sign-off simulated the unchanged design. A
       ``[[fault]]`` names one item, so "s21 or s11" cannot be written.
     - VB and IBIAS are rendered from the configuration into
       ``designs/NAME/bias.spice``, which every bench reads. Every fault has
       a build, and m1_quarter must fail spec:s11 (−4.6 to −7.4 dB in a
       probe).
     - The faults check of ``signoff run signoff/lna.toml`` in CI: the builds
       of m1_quarter and vb_0v6 run ``make netlist``, and m1_quarter is
       caught by spec:s11 on the schematic at −0.38 to −0.40 dB
       (*LNA benches*).
   * - 6
     - The bulk-bias fault is marginal, and the plan had its mechanism
       backwards.
     - medium
     - At VB = 0.6 V the junctions draw 0.04 µA at tt and about 3 µA at
       fast_hot. Power moves only through the stack, by 7 to 11 % with a
       diode replica, and the row failed only where fast_hot power was
       already above about 0.555 mW.
     - The risk row states the real mechanism. The outcome is measured and
       recorded at every corner, and the fault is listed as a miss if it is
       not caught. The sizing is never moved to catch it.
     - The vb_0v6 fault in ``signoff run signoff/lna.toml``. With the
       cascode replica it moves the power by +2.0, +0.9 and +4.8 % at tt,
       slow_cold and fast_hot, to 0.576 mW at most, so it is not caught and
       stays in ``signoff/pending`` with its figures per corner
       (*LNA benches*).
   * - 7
     - mu is pinned near 1 at 0.1 GHz.
     - high
     - With DC blocks, S21 falls to zero and mu approaches 1/\|S22\|, which
       is 1.0002 for a lossless output. The least normalised margin was then
       always set by mu and hid S21, NF and S11.
     - mu, power, bulk current, headroom and IBIAS room are constraints, not
       margins. mu_min is printed with six digits and with its frequency, and
       the output gets real loss at low frequency.
     - The sp bench prints mu_min with seven digits and its frequency
       (1.0001 at 0.1 GHz for the hand sizing), and ``kasol.batch`` gives it
       to the optimiser. The output's loss at low frequency and the unit test
       of ``kasol.optimize`` in which mu is near 1 come with the optimiser.
   * - 8
     - A run that does not converge still prints a figure.
     - medium
     - On a singular operating point ngspice reported failed gmin and source
       stepping, fell back to transient op, printed v(n) = 1e9 V and exited
       with 0.
     - Every candidate is framed by a marker line. Failed stepping, transient
       op, a singular matrix or a node voltage out of range fails the
       candidate, which counts as a constraint violation with finite
       objectives.
     - ``tests/test_batch.py``: the singular deck
       ``tests/cases/batch/singular.sp`` fails on its warnings and, with
       them removed, on its node voltage; ``floating.sp`` prints 2e11 V with
       no warning and exits 0, and only that candidate fails; eleven garbled
       logs and a run folder lost before reading fail their candidates. The
       constraint side comes with ``kasol.optimize``.
   * - 9
     - The LEF was written after the sign-off that checks it.
     - medium
     - Step 9 wrote the LEF, but the lef and rebuilt checks of sign-off run
       in step 8, so a clean CI build had no LEF to judge.
     - The LEF and the symbol are written from the GDS in the layout step.
       Only the Verilog-A model and the datasheet follow sign-off, and own
       tests check them.
     - Not built yet (``kasol.layout`` for the LNA, and the lef and rebuilt
       checks of its sign-off).
   * - 10
     - The cross-check compared worst-case figures with one corner.
     - medium
     - The S21 of the optimiser is the slow_cold value, while a plain deck
       run alone is at tt. They differ by about 3.6 dB, seven times the
       0.5 dB tolerance.
     - ``sizing.toml`` keeps the figures of every corner, and the plain decks
       run corner by corner with the header of each corner.
     - Not built yet (``make crosscheck`` and a test fed with a mismatched
       corner).
   * - R2-1
     - The closed guard ring is a shorted turn around each spiral.
     - high
     - Take LG (8.5 nH, 7 turns, 8 µm, 226 µm outer size). Its winding has
       5.0 Ω at the TopMetal2 sheet resistance of 11 mΩ/sq (SG13G2 Process
       Specification, section 2.13). A closed Metal1 ring of 0.8 nH and 13 Ω
       coupled by M = 0.6 nH lowered Q at 2.4 GHz from 25.6 to 14.9 and L
       from 8.50 to 8.29 nH in a lumped ngspice run. With the ring opened, L
       and Q did not change. A filament estimate of the ring gives M = 0.67
       to 0.83 nH, so the loss can be larger. Neither the lumped model nor
       RC extraction sees the ring, and the planned layout check requires it
       closed.
     - Break every ring once, through the metal and the ptap together, and
       tie it to VSS at one point. The layout check requires exactly one gap,
       and the missing-ring fault is kept.
     - At cell level, ``rules/guard_ring.py`` on every built layout
       (``make rules`` in CI), which requires exactly one gap in both the
       Metal1 and the ptap of each ring, and the planted fault guard_ring of
       ``signoff/spiral.toml``. The LNA's rings are not built yet.
   * - R2-2
     - Winding capacitance cannot be read per spiral from the full layout.
     - high
     - In the full GDS each winding shorts its two ends. LD1 and LD2 both end
       on VDD, so Magic sees one net holding both windings, both cascode
       drains and the VDD wiring. LS ends on VSS, so its capacitance to the
       substrate vanishes, and the net of LG holds gate wiring that step 1
       already counted. A 5 nH tank needs 880 fF at 2.4 GHz, and 150 fF
       placed on it in error lowers its resonance by about 8 %. The check for
       at least half of the capacitance that Magic finds cannot catch an
       excess.
     - Extract each spiral cell alone, as in the probe of the extraction
       route, and use its winding capacitance for every instance. All other
       wiring capacitance comes from step 1 only.
     - ``kasol.extract`` extracts each spiral cell alone
       (``tests/test_extract.py``, two spirals with their own winding
       capacitance). For spiral_ld the netlist holds 95.63 fF against the
       95.62 fF that Magic finds on the whole layout in ``signoff run
       signoff/spiral.toml``.
   * - R2-3
     - The crossings run only the shortest bench, and 0.63 V is never run.
     - high
     - The dc bench gives only power and bulk current as row figures, so at
       ss, −40 °C, 0.57 V the S21, NF and S11 rows can miss while dc passes.
       Capacitor corners do not change an operating point, so the crossings
       with bcs and wcs passives cannot find a detuned tank. The cascode
       replica holds the supply current almost constant over VDD, so power
       is highest at 0.63 V, where the 1.0 mA budget gives 0.63 mW against
       the 0.6 mW row.
     - Run the benches of every binding row at each crossing, add ff, 85 °C,
       0.63 V, and lower the supply current budget to 0.95 mA.
     - At cell level, the own rows vds1_supply and mirror_error_supply of
       ``signoff/stage.toml`` run the stage bench at 0.57 and 0.63 V at every
       corner in CI. Both miss and stand in ``signoff/pending``. The LNA's
       crossing runs of every binding bench and the budget in the
       ``wsn-0v6-fbb`` configuration are not built yet.
   * - R2-4
     - The IBIAS port range cannot supply the planned stage currents.
     - high
     - Each stage needs about 380 µA and N is at most about 12, so each
       replica needs about 32 µA, and both stacks share the one port for
       63 µA in total. The port table allows 5 to 20 µA. At 20 µA each stage
       gets 120 µA, whose gm cannot exceed 120 µA / 26 mV = 4.6 mS against
       the budget of 6 to 7 mS. Reaching 380 µA from 20 µA needs N = 38, and
       Pelgrom scaling of the 2.94 % at N = 8 (``make stage-mc``) gives about
       6 % there, above the 4 % bound. The stage cell uses IBIAS = 50 µA at
       N = 8 for a stage current of 400 µA, outside the port range. The
       0.8 mA nominal is also low, since the stages and replicas draw 823 µA
       before the reference branch of the bench mirror is counted.
     - State that both replicas share IBIAS by width. Derive the IBIAS range
       from stage current and N (about 65 µA nominal), and recompute the
       nominal current with the reference branch.
     - The stage cell's IBIAS of 50 µA is stated in *Stage-1 cascode cell*,
       section Ports. The IBIAS port and range of the LNA, its
       configurations and the LNA dc bench are not built yet, and the case
       stands in ``signoff/pending`` under lna:spec:power.
   * - R2-5
     - Spiral loss is judged at the DC resistance.
     - high
     - TopMetal2 is 3.0 µm thick at 11 mΩ/sq (SG13G2 Process Specification,
       sections 2.13 and 2.16), so its skin depth at 2.4 GHz is 1.87 µm. The
       one-sided closed form t/(δ(1 − exp(−t/δ))) gives 2.01 times the DC
       resistance (1.86 to 2.27 over the sheet resistance range). A load
       spiral with a DC Q of 14 then has a Q of 7.0 and fails the Q ≥ 8 row
       that it passes on the DC model. A stage limited by its tank loses up
       to 6.1 dB. A slab carrying current on both faces gives only 1.04, so
       the factor is an estimate and needs its source.
     - Add the closed-form loss at 2.4 GHz to the shared spiral model, for
       example as an R-L ladder that keeps the DC value, so every row
       includes it. The model file states the form and its source.
     - ``models/inductor2.lib`` carries the ladder, and the quality row of
       ``signoff run signoff/spiral.toml`` judges it (8.76 at fast_hot). Row
       R4-3 finds the factor too large by a PEEC solve.
   * - R3-1
     - The gate of M1 is fed through about 10 Ω of wiring.
     - medium
     - The first extracted layout had 0.66 + 9.78 Ω between port G and the 16
       gates (two Via1, a 0.2 µm Metal1 bus and a long Metal2 route). In an
       idealised first stage that cost 0.47 dB of NF at an LG Q of 10. The
       poly fingers add about 2 Ω more by hand, and no run sees them, because
       the models run without their RF gate network and Magic extracts no
       poly resistance.
     - The gate bus of M1 is tied along its length to a Metal2 strap and
       leaves on a 0.8 µm line. The extracted series resistance is now 2.95
       Ω. The poly finger resistance stays out of every simulation.
     - The extracted netlist of ``signoff run signoff/stage.toml``, read
       once. No gate checks the figure, and the poly resistance stands in
       ``signoff/pending`` under lna:spec:nf.
   * - R3-2
     - mirror_error_pct adds the bench's mirror to the cell's own ratio.
     - medium
     - At fast_hot and 0.63 V the 5.33 % miss is 4.94 % from the cell and
       0.37 % from the PMOS mirror, and at slow_cold the mirror's −4.2 %
       hides a +1.2 % cell error. The pending row gave no shares.
     - The bench also prints cell_ratio_pct and ibias_error_pct. The row
       keeps its meaning (against N times the reference), and the pending row
       and the cell description give both shares.
     - ``make crossings``, which prints both shares at every corner and
       supply.
   * - R3-3
     - M1 and MR1 run below VDSsat at slow_cold.
     - medium
     - By the model's VDSsat the margin is −15.8 mV (M1) and −22.0 mV (MR1)
       at 0.6 V and −44 to −49 mV at 0.57 V, against the plan's rule that VDS
       − VDSsat stays above zero. gm falls about 0.4 dB at 111.7 mV. The
       bench cannot print the margin on the extracted netlist, whose devices
       are renumbered.
     - None in this cell. With L(M1) = 0.35 µm the sweep keeps the margin
       positive at 0.6 V only where the fast_hot error reaches 4.86 % or
       more. The item stands in ``signoff/pending`` (kasol:stage_headroom).
     - ``make stage-sweep``, which reports the margins of M1 and MR1 at every
       corner.
   * - R3-4
     - The cell description said that L = 0.7 µm leaves no gain at 2.4 GHz.
     - medium
     - In an idealised first stage (ideal LS, LG at Q = 10, a 600 Ω tank) L =
       0.7 µm gave 15.7 dB and 4.63 dB NF against 17.1 dB and 3.54 dB for L =
       0.35 µm, so the cost is about 1.1 dB of NF and 1.4 dB of gain. L = 0.5
       µm missed the supply rows by only 0.06 points.
     - The description now states the trade. The cell keeps L = 0.35 µm,
       since the LNA's sizing should weigh the supply-end rows against NF and
       S21.
     - Not built yet (``kasol.optimize`` with the LNA's sp and noise
       benches).
   * - R3-5
     - The plan's input-match numbers do not hold for this M1.
     - medium
     - The fT seen by the match, from dRe(Zin)/dLS, is 2.9 GHz on the
       schematic and 2.7 GHz extracted. Re(Zin) is already 24 to 36 Ω at LS =
       0. Without CEX, LG must be 17 to 18 nH against the plan's 8.5 nH, and
       gm is 5.6 mS against the plan's 6 to 7 mS.
     - The hand equations must carry the input conductance of M1, and CEX is
       part of the match.
     - Not built yet (``kasol.hand``, listed as kasol:hand).
   * - R3-6
     - Two stage-1 cells at N = 8 use up the power budget.
     - medium
     - One stage with its replica and the bench reference draws 499 µA at tt.
       Two stages with one shared reference draw 948 µA (0.569 mW) at tt and
       982 µA (0.589 mW) at fast_hot, and mean + 3σ is about 998 µA against
       1.0 mA.
     - The LNA's sizing must budget the replica current explicitly, or use a
       larger N (N = 12 gives an estimated 3.7 % spread at 33 µA).
     - Not built yet (the LNA dc bench, listed under lna:spec:power).
   * - R3-7
     - RB1 at 10.4 kΩ adds noise when LG is large.
     - low
     - By hand the added noise factor is 0.137 at LG = 17.4 nH. In the
       idealised stage RB1 and the replica noise through it cost 0.34 dB
       without CEX and 0.14 dB with it.
     - The LNA's sizing should take RB1 at 50 kΩ or more.
     - Not built yet (the LNA noise bench, listed under lna:spec:nf).
   * - R3-8
     - The extraction has no junction between the isolated well and the
       nBuLay.
     - low
     - The kit's isolbox model gives about 0.51 pF from the well to VDD,
       while the extracted netlist has 12 fF. At 2.4 GHz that is about 130 Ω
       against RW1's 10.4 kΩ, so the well is held near VDD, not at its
       sources. The effect in the idealised stage was at most 0.5 dB of gain
       and 0.02 dB of NF.
     - The cell description is corrected. The LNA's extraction must add the
       junction.
     - Not built yet (``kasol.extract``, listed as kasol:extract).
   * - R3-9
     - Three statements of the cell description did not match the runs.
     - low
     - gm/Id of M1 at slow_cold is 16 /V, not 25 /V, so each ohm in its
       source moves the current by 0.6 %, not 1 %. MR1 sits 14.7, 6.3, 49 and
       65 mV below the VDS of M1 at tt, slow_cold, fast_hot and fast_hot at
       0.63 V, not at the same VDS, which makes the cell's positive error.
       The ibulk entries at tt and slow_cold change from run to run at the pA
       level.
     - Corrected in the cell description.
     - The cell description's results, which name their runs.
   * - R3-10
     - The DC resistance of LS will push slow_cold at 0.57 V past the mirror
       row.
     - low
     - About 2.2 Ω of LS in the source of M1 only, at gm/Id = 16 /V and 388
       µA, is −1.4 %, which takes −3.76 % to about −5.1 %.
     - Put N times R(LS) in the source of MR1, or count the effect in the
       LNA's rows. The effect is counted: the stage bench places LS of the
       sizing at S, and reads −3.30 % at slow_cold and 0.57 V on the chosen
       sizing, and the batch decks read the replica error in the whole LNA.
     - ``signoff run signoff/stage.toml`` (*Stage-1 cascode cell*); the
       search's replica_error constraints.
   * - R3-11
     - The fT comparison test compared two device forms.
     - low
     - The test compared the sweep's sixteen single-finger devices (fug 3.75
       GHz) with one 16-finger device (AC current gain 4.66 GHz) and passed
       within its 30 % tolerance.
     - The test now builds the same sixteen single-finger devices. Their AC
       fT is 4.10 GHz against 3.75 GHz, and the tolerance is 20 %.
     - ``tests/test_stage1_sweep.py``.
   * - R4-1
     - The quality row is never judged over the spread of the metal sheet
       resistance.
     - high
     - The kit's corner libraries carry no metal, so the three corners move
       the winding's resistance by temperature alone. With TopMetal2,
       TopMetal1 and TopVia2 at the maxima of the SG13G2 Process
       Specification (14.5 mΩ/sq, 21 mΩ/sq, 2.2 Ω), Q is 6.88 at fast_hot
       and 7.61 at tt, against 8.
     - The model reads its sheet and via resistances from ``rsh_tm2``,
       ``rsh_tm1`` and ``r_tv2`` (targets by default), and the own row
       quality_metal runs the bench with all three at their maxima. It misses
       and stands in ``signoff/pending``, since no legal spiral of 4.5 to 5.5
       nH up to 320 µm reaches it.
     - The quality_metal row of ``signoff run signoff/spiral.toml``, and
       ``tests/test_inductor.py`` (the model's DC resistance at the maxima
       against a hand figure).
   * - R4-2
     - The modified Wheeler formula overstates L.
     - medium
     - For the chosen spiral the Wheeler value is 5.015 nH and a filament
       sum of the drawn path 4.635 nH (8.2 % less), and on six other table
       rows the Wheeler value is 0.7 to 13 % higher. With the filament L the
       bench gives 4.80 to 4.93 nH and a Q of 8.14 at fast_hot. A tank tuned
       on the Wheeler value would resonate about 4 % high.
     - None in this cell. The model keeps the Wheeler form that the plan
       names, and the gap stands in ``signoff/pending`` as
       kasol:spiral_accuracy until a field solver's figure is at hand.
     - None yet (kasol:spiral_accuracy).
   * - R4-3
     - The one-dimensional skin factor overstates the loss.
     - medium
     - A PEEC solve of the four turns, proximity effect included, gives
       R(2.4 GHz)/RDC = 1.50 (and 1.88 at 4.8 GHz) against the model's 2.01
       (2.53). With these factors and the filament L, Q is 11.02 at fast_hot
       and 8.68 with the metal at its maxima. The Q row passes through two
       errors of opposite sign, and substrate loss is in neither figure.
     - None in this cell. The factor is stated as an estimate in the model
       and in *Load spiral cell*, and kasol:spiral_accuracy asks for one EM
       run of the cell with its ring.
     - None yet (kasol:spiral_accuracy).
   * - R4-4
     - The guard-ring check passed rings closed on other layers.
     - medium
     - The ring's gap bridged on Metal2 through two Via1, or by contacted
       GatPoly, a closed Metal3 loop over the ring and a closed Metal1 loop
       10 µm outside the block all passed, and ``make spiral`` ended SIGNOFF
       PASS with the Metal2 bridge. A filament estimate gave M = 0.58 nH to
       the ring and Q falling from 8.76 to 8.22 at fast_hot.
     - The check traces the nets of every conducting layer from Activ and
       GatPoly to TopMetal2, fill included, and fails any net outside the
       IND area that encloses the spiral's centre within 50 µm of the
       PWell:block.
     - ``tests/test_guard_ring.py`` (Metal2, GatPoly and fill bridges, a
       Metal3 loop, Metal1 loops just inside and just outside 50 µm, a
       TopMetal1 wire over the gap).
   * - R4-5
     - A short from a lead into the winding passed extraction and LVS.
     - medium
     - One TopVia2 where the A lead passes under the outer turn: the kit's
       LVS deck reported the same w, s, d and nr_r, ``kasol.extract`` wrote
       the full inductor2, and ``make spiral`` ended SIGNOFF PASS.
     - ``kasol.extract`` stops when any conductor from Activ to TopMetal2
       other than the spiral's own lies inside its IND area, except
       TopMetal1 over the PCell's pins.
     - ``tests/test_extract.py`` (the via, a TopMetal2 strip, a stub 5 nm
       past its pin, rotated, mirrored, nested and arrayed spirals).
   * - R4-6
     - The guard-ring check failed spirals whose rings are close.
     - low
     - Two spiral_ld cells with rings 1 µm apart both failed with "guard ring
       has 2 gaps", because each search frame held a side of the other's
       ring.
     - Ring pieces that do not circle the spiral's own block go to the
       nearer block and are noted as a neighbour's. Touching rings still
       fail.
     - ``tests/test_guard_ring.py`` (rings 1 µm apart with unequal
       clearances in both orders, touching rings, three spirals in a row).
   * - R4-7
     - A layout without a substrate tie left the substrate floating.
     - low
     - With the ring's Activ, pSD and Cont removed, the netlist put the
       windings and the inductor2's third terminal on a node sub that
       reached VSS only through 143 fF, and the bench gave a resonance of
       11.71 GHz against 10.49 GHz, with no error.
     - ``kasol.extract`` stops when the substrate node is not a port of the
       cell.
     - ``tests/test_extract.py`` (a layout without a ptap, through Magic).
   * - R4-8
     - Capacitance inside the winding is in no netlist.
     - low
     - Magic sees the winding as one net. By hand, the facing turn walls and
       about 900 µm² of TopMetal1 under TopMetal2 give 7 to 19 fF across the
       winding, which would lower the resonance from 10.5 to about 8.9 to
       9.8 GHz. The row still holds.
     - None in this cell. The estimate is stated in *Load spiral cell*, and
       the same EM run would give the figure.
     - None yet (kasol:spiral_accuracy).
   * - R5-1
     - The IP1dB bound judged the wrong node.
     - high
     - The bound took the swing of the drain of M4 as VGS(M4) − VDSsat(M4),
       0.19 V at fast_hot, which limits the cascode node rather than the
       drain, and judged no other drain. With the starting S21 of 26.0 dB of
       that version it put IP1dB at −32.0 dBm.
     - A drain sits at VDD and clips downward where both devices of its
       stage leave saturation; a one-sided clip loses 1 dB at 1.5 times its
       depth, so the swing is 1.5·(VDD − VDSsat1 − VDSsat2), judged at the
       drains of M2 and M4, and IP1dB is the lower of the two. At 0.6 V the
       drain of M4 sets it at −24.2 dBm, which is a listed miss.
     - ``test_swing_by_hand`` and ``test_compression_point_by_hand`` in
       ``tests/test_hand.py``; ``test_lna_compression_point`` in
       ``tests/test_hand_ngspice.py``, where the idealised LNA loses less
       than 1 dB at −27.2 dBm and 1.2 dB at −21.2 dBm.
   * - R5-2
     - S21 was estimated 5 to 6 dB high, and LD1 tuned off resonance.
     - high
     - The gate of M3 was loaded without the Miller capacitance of its Cgd,
       and stage 2 was taken as gm·Rp, so LD1 resonated away from 2.4 GHz
       and the estimate lay 5 to 6 dB above an idealised LNA at the same
       sizes.
     - The gate of M3 carries the Miller capacitance of its Cgd, and the
       second stage is solved by the nodal circuit of the first without LS.
       The estimate is 18.2 dB against 16.3 dB.
     - ``test_lna_s21`` in ``tests/test_hand_ngspice.py`` (±3 dB).
   * - R5-3
     - 100 mV of IBIAS room does not hold the bench mirror.
     - high
     - At ss, −40 °C the kit PMOS mirror of the stage dc bench lost 8.4 % of
       its current with 100 mV of room, and 4.2 % with 170 mV.
     - ``ibias_room_mv`` is 150 mV in both configurations, held at
       ``vdd_min`` = 0.57 V. The starting point keeps 153.6 mV at slow_cold
       by hand and 161.9 mV in ngspice.
     - ``test_ibias_room_at_slow_cold`` in ``tests/test_hand_ngspice.py``;
       the configuration test of the budget in ``tests/test_config.py``.
   * - R5-4
     - The replica bound cut the search, and took the wrong corner.
     - medium
     - The hand set the upper bound of N to the ratio of its starting point,
       so the optimiser could not reach a wider M1 with a larger N. The
       spread took gm/Id of slow_cold, while the mismatch rows are judged at
       tt, which made N smaller than it needs to be.
     - The bound of N stays the configuration's (4 to 12), N must divide the
       fingers of M1, and the spread takes gm/Id at tt: 3.37 % by hand
       against 3.42 % over 100 samples for the stage-1 cell's sizes.
     - ``test_sigma_takes_gm_over_id_at_tt``,
       ``test_largest_ratio_divides_the_fingers`` in ``tests/test_hand.py``;
       ``test_replica_spread`` in ``tests/test_hand_ngspice.py``.
   * - R5-5
     - Pelgrom scaling fails at the shortest input length.
     - medium
     - With L(M1) = 0.13 µm the mismatch runs gave a spread of 9.54 % where
       the hand gave 5.79 %, because the kit's L mismatch per device makes
       the current far more sensitive at short L than the area law says.
     - The input lengths l1 and l3 start at 0.35 µm in both
       configurations, where the hand and the samples agree.
     - The configuration test of the bounds in ``tests/test_config.py``;
       ``test_replica_spread`` at L = 0.35 µm.
   * - R5-6
     - The corners' supply was read but not used.
     - medium
     - The bias bounds were judged at the configuration's VDD at every
       corner, while the specification's supply rows run the stack at
       0.57 V.
     - The bounds hold at the corner's supply or the budget's ``vdd_min``,
       whichever is lower, and the table prints that supply per corner.
     - ``test_bias_supply_takes_the_lower`` in ``tests/test_hand.py``; the
       slow_cold runs of ``tests/test_hand_ngspice.py`` at 0.57 V.
   * - R5-7
     - The loader took values that no circuit can have.
     - medium
     - NaN and infinite values, negative currents and widths, a fractional
       replica ratio, an unknown process corner and a temperature outside
       the kit's range loaded without an error.
     - Every value is checked for being finite, its sign and its range, and
       the error names the file and the key.
     - The value cases of ``tests/test_config.py``.
   * - R5-8
     - The hand VDSsat lay 16 mV below the model's at slow_cold.
     - medium
     - The EKV form 2UT√(IC + ¼) + 3UT gave too little VDSsat, so the
       headroom bound passed cascode widths that leave M1 in triode in
       ngspice.
     - The bounds read the model's VDSsat from the small-signal sweeps of
       every corner: 112.4 mV by hand against 111.3 mV in ngspice at the
       starting point.
     - ``test_vds_margin_of_m1_at_slow_cold`` in
       ``tests/test_hand_ngspice.py``.
   * - R5-9
     - The winding capacitance of LG and LS was left out of the match.
     - medium
     - Half of each winding's capacitance sits at the gate and at the source
       in the extracted LNA, which detunes a match solved without it.
     - The match adds half of LG's winding capacitance at the gate and half
       of LS's at the source, and the comparison decks hold the same.
     - ``test_input_resistance`` and ``test_input_resonance`` in
       ``tests/test_hand_ngspice.py``.
   * - R5-10
     - The spirals alone could fill the block's area.
     - low
     - The outer-size budget of 320 µm let each of the four spirals reach
       0.10 mm², 0.41 mm² in all, against the plan's block area of 0.3 to
       0.4 mm².
     - ``spiral_outer_max_um`` is 230 µm, at most 0.21 mm² for four
       spirals.
     - The configuration test of the budget in ``tests/test_config.py``.
   * - R5-11
     - The table gave no power figure for the budget.
     - low
     - The table printed the supply current budget only, so the reader had
       to multiply it by VDD to compare it with the power row.
     - The table prints ``power_budget_mw``, the supply budget times VDD.
     - ``kasol hand`` output, ``designs/NAME/hand.toml``.
   * - R6-1
     - The cascode replica leaves the stage current at fast_hot.
     - medium
     - IBIAS sits at VGS of MR1, 0.22 V at fast_hot, and MR2's source at
       0.21 V, so MR2 has 12 mV of VDS and leaves saturation. MR1 then sits
       at 0.21 V while M1 sits at 0.31 V, and each stage draws +8.5 % and
       +9.9 % over N times its replica. In wsn-1v2-nobias the error is +28
       to +42 %, which is most of its 0.69 mW.
     - The batch decks and the dc bench print mirror_error_m1_pct and
       _m3_pct, for the optimiser to hold as constraints. The topology is
       kept for now, as the power row still holds at 0.6 V, and the case
       stays in ``signoff/pending`` as ``kasol:replica_error``.
     - ``kasol batch NAME`` and the dc bench in ``signoff run
       signoff/lna.toml``; the constraint comes with ``kasol.optimize``.
   * - R6-2
     - A candidate whose reset fails takes every later candidate of its deck
       with it.
     - medium
     - LD2 drawn at w = 1.5 µm, which no table row holds, stopped the reset
       with a parse error, and ngspice had no circuit for the next two
       candidates, which ran well on their own.
     - A candidate whose spirals are not legal rows or whose sizes cannot be
       drawn fails before the deck. The candidates after a failed one run
       again in a deck of their own.
     - ``test_candidate_that_cannot_be_drawn_fails_before_the_deck`` and
       ``test_candidates_after_a_failed_reset_run_again`` in
       ``tests/test_batch.py``.
   * - R6-3
     - The tests passed on batch code that gives wrong figures.
     - medium
     - With the deck groups blind to CEX, CSH and the CD count, or with each
       candidate's changes taken against the first instead of the previous
       one, all 60 tests passed while a candidate got S11 of −18.85 against
       −3.66 dB, or S21 of −9.61 against 14.88 dB.
     - The batch against single-run test holds seven candidates of five
       groups and ends on a return to the first.
     - ``test_batch_agrees_with_one_run_per_candidate``; both changes fail
       it.
   * - R6-4
     - ``kasol batch NAME --runs DIR`` deleted DIR.
     - medium
     - A file placed in the run folder was gone after the run, and
       ``--runs .`` would have removed the work tree.
     - Only the deck folders that a run writes are emptied.
     - ``test_run_folder_keeps_what_is_not_a_deck``.
   * - R6-5
     - The smallest MIM breaks the kit's area rule.
     - low
     - A side of 1.14 µm, the PCell's least, draws 1.2996 µm² against the
       1.30 µm² of MIM.f, and a CEX or CSH of 2.132 to 2.14 fF was drawn so.
     - The least side is 1.15 µm (2.17 fF).
     - ``test_optional_capacitor_below_the_smallest_mim_is_left_out``.
   * - R6-6
     - Two checks had no case that tells a wrong version apart.
     - low
     - Unsigned margins in the two-limit pick of ``kasol.worst``, and a
       range check that skips every node name with a dot (every node of
       the LNA), both passed the tests.
     - A two-limit case with 5.5, 4.8 and 0 against ±5, and the rail cases
       on ``xdut.m1`` as well as on a top-level node.
     - ``tests/test_worst.py``, ``test_node_just_past_either_rail_fails``.
   * - R6-7
     - ``kasol batch`` did not mark a missed row.
     - low
     - For wsn-1v2-nobias it printed S21 of 5.05 against 12 dB and power of
       0.691 against 0.6 mW, and exited with 0.
     - Each row is marked met, missed or failed, and the command exits with
       1 when a binding row is missed or failed.
     - ``test_batch_command_marks_a_missed_row``.
   * - R7-1
     - The p1db settle of 100 ns was too short, and IP1dB read low.
     - medium
     - With 100 ns of settling IP1dB read −20.27, −30.75 and −18.49 dBm at
       tt, slow_cold and fast_hot, against −20.10, −30.22 and −18.38 dBm
       after 1 to 2 µs. The slow part is the DC level of the stage-2 gate,
       with τ ≈ RB3 (CC + Cgs3) ≈ 150 ns, not the wells. A settle of 5 ns
       passed every test.
     - Each level settles for 500 ns, and the post script compares the
       fundamental in two 5 ns windows 100 ns apart and fails the run if
       it moved more than 0.05 dB. The hand sizing then moves by at most
       0.009 dB and gives −20.11 and −30.31 dBm at tt and slow_cold.
     - ``test_unsettled_run_fails`` (0.052 dB fails, 0.048 dB passes), and
       the p1db bench in ``signoff run signoff/lna.toml``.
   * - R7-2
     - ngspice's default tolerances, not ``linearize``, biased the
       intercept, and the slope check accepted it.
     - medium
     - At −60 dBm per tone the third-order output was 0.32 µV, below the
       default vntol of 1 µV, and the full sweep gave IIP3 of −22.70 dBm
       where tight tolerances give −22.24. The cubic amplifier read −8.60
       against −8.75 dBm by hand with every point on the grid.
     - The iip3 deck sets reltol = 1e-5, vntol = 1e-10 and abstol = 1e-16.
       The cubic amplifier now reads −8.76 dBm, and the test holds it to
       0.05 dB.
     - ``test_cubic_amplifier_by_both_benches``.
   * - R7-3
     - Nothing showed when ``linearize`` interpolated between points off
       the step grid.
     - low
     - With reltol = 1e-5 the transient took 5173 to 6360 points where the
       grid has 4001, and the third-order product at −45 dBm read 2.9 dB
       high. p1db at slow_cold already took 802 and 808 points.
     - Both decks set trtol = 1e4, so the step stays on its grid, write the
       count of points of each level, and the post script fails a run whose
       count differs from the grid's.
     - ``test_run_off_the_step_grid_fails``.
   * - R7-4
     - The power test could not see the VB term.
     - low
     - The VB current of the hand sizing is about 5e-9 of the power, so a
       flipped sign of the VB term passed.
     - The test runs the dc bench once more with 1 kΩ from VB to ground,
       whose 0.09 mW the term must carry.
     - ``test_power_is_vdd_times_the_supply_current``.
   * - R7-5
     - The fom bench had no numerical check.
     - low
     - Dropping the factor 2 of the gain, or the mW scale and the VB term of
       the power, passed every test.
     - The fom bench prints its power too, and runs on the 10 dB pad at
       290 K with 1 kΩ on VB: gain −10 dB, NF 10 dB, the power within 5 %
       of 2 IREF · VDD + VB²/1 kΩ, and the FOM from them.
     - ``test_fom_of_a_matched_attenuator``.
   * - R7-6
     - The m1_quarter patch moves more than M1.
     - low
     - MR1 follows at 1/N of M1, so IBIAS splits differently between the
       replicas. At tt M1 drew 135 µA (not 87 µA) and M3 560 µA (+60 %).
     - The patch says so in its first lines, and *LNA benches* reads its S21
       as an effect of both stages. The fault is still caught by S11.
     - The faults check of ``signoff run signoff/lna.toml``.
   * - R7-7
     - ``kasol.bench`` did not write sign-off's header.
     - low
     - It loaded only the low-voltage MOS, resistor and capacitor
       libraries, where sign-off also loads the high-voltage MOS, HBT,
       diode and bondpad libraries and sets the seed, which an extracted
       netlist with the kit's isolation diodes would need.
     - ``kasol.bench`` writes the same libraries, seed and
       temperature as sign-off.
     - Every test that runs a bench through ``kasol.bench``.
   * - B1
     - A constant-gm reference rises too steeply for the LNA's gain.
     - critical
     - The current rose 2.3 to 2.6 times from slow_cold to fast_hot in the
       review's sizings against the 1.64 that flattens S21 with the
       hand-sized load.
     - Ratiometric rppd de-Q loads in the plan; the current follows
       constant gm and the search holds power at ff, 85 °C, 0.63 V. R8-4
       shows that the de-Q loads do little on the hand-sized LNA.
     - ``make bias-gain`` (*Constant-gm bias reference*); the LNA's rows at
       every search point, with the optimiser.
   * - B2
     - The PMOS diode's branch is the binding one.
     - major
     - At ss, −40 °C, 0.57 V the PMOS diode left the degenerated NMOS 22
       to 58 mV of VDS, below VDSsat, and the line row failed.
     - A wide MP1 in weak inversion and L = 4 µm for the pair: VDS − VDSsat
       of MN2 is 34.0 mV at slow_cold and 0.57 V, and the line 3.09 %.
       The n-well on VB gives 83.8 mV but a worse line and a junction
       current, so the n-wells stay on VDD.
     - ``signoff/bias.toml`` (line row, ``margin_low_mv`` of the dc
       bench); ``make bias-variants``.
   * - B3
     - The binding power point was not in the search.
     - major
     - With the fast_hot reference into the hand-sized stacks, power was
       0.602 mW at 0.63 V.
     - ff, 85 °C, 0.63 V joins the search's corners.
     - The optimiser (``kasol:optimize`` in ``signoff/pending``).
   * - B4
     - Both metal crossings cannot pass with a flat 13 dB.
     - major
     - The largest metal resistance costs 2.46 dB of S21 at fast_hot and
       the least adds 1.9 dB at slow_cold, 4.4 dB in a 3 dB window.
     - Own rows at both crossings in ``signoff/lna.toml``, with the
       optimiser.
     - ``kasol:crossings:lna`` in ``signoff/pending``.
   * - B5
     - The start-up row could not tell a dead cell.
     - moderate
     - A dead cell's final current of −0.09 nA made the 5 % band ±4.6 pA,
       and a flat leakage floor settled at 0 µs.
     - The row of the output 30 µs after the ramp (≥ 20 µA).
     - The no_startup fault, caught by ``spec:startup_current`` at
       slow_cold (0.0011 µA) and by the settling row at tt (18.1 µs).
   * - R8-1
     - The start-up device stayed off between the corners' temperatures.
     - major
     - With an NMOS MS2 on na in the forward-biased well, MS2 leaked more
       than the 0.15 µm / 40 µm pull-up could supply, so su peaked at
       0.144 V at ss, 65 °C and the cell started from leakage in 14.96 µs
       after a 1 µs ramp to 0.57 V (12.28 µs at ss, 75 °C, 10.91 µs at tt,
       45 °C). Removing MS1 changed almost nothing.
     - A new start-up circuit: MS1 (PMOS, gate su) drives current into
       MN1, MS3 (NMOS, gate on VDD) holds su low, and MS2, a finger of the
       mirror, lifts su once the cell runs. Worst settling 5.88 µs at the
       corners and 5.46 µs at 0, 45 and 65 °C.
     - The own row ``startup_temps`` of ``signoff/bias.toml``.
   * - R8-2
     - The dc bench read its nominal figures at 0.63 V.
     - moderate
     - After the second ``op``, ``$&vdd`` named the node vector v(vdd),
       0.63 V, and not the parameter, so iout_ua was 63.55 against 62.81 µA
       at tt and the line was divided by the 0.63 V current.
     - The nominal supply is kept as ``nominal``, which no node is called,
       and the bench prints ``vdd_v`` beside the figures.
     - ``vdd_v = 0.6`` in every dc run of ``make bias``.
   * - R8-3
     - The hand loop was checked at tt only, and gm·RREF was 13 to 19 % low.
     - moderate
     - With RREF at res_typ the hand current was 22.1 % low at fast_hot,
       and gm·RREF was low at every corner tried.
     - The EKV fit of the pair uses a window around the cell's own
       density, and the test takes RREF as each corner's run sees it: the
       current is 5 to 15 % low and gm·RREF within 5 % at the three
       corners.
     - ``tests/test_reference.py`` at tt, slow_cold and fast_hot.
   * - R8-4
     - The de-Q loads do not make the hand-sized LNA's gain ratiometric.
     - major
     - With the cell's mirror of 32 the S21 spread went from 3.76 dB
       without de-Q to 3.14 dB with 1 kΩ, while the greatest S21 fell
       from 14.59 to 8.32 dB. No point held S21 ≥ 12 dB at slow_cold and
       power ≤ 0.6 mW at fast_hot, 0.63 V.
     - None in the cell. The LNA must be resized for the constant-gm
       current, which the optimiser does; the miss is recorded.
     - ``kasol:bias_gain`` in ``signoff/pending``; ``make bias-gain``.
   * - R8-5
     - Nothing checks the output's compliance.
     - minor
     - With IOUT held at 0.5 V instead of 0.3 V at 0.57 V the output fell
       4.9 to 12.7 %, and 42 to 58 % at 0.55 V. The hand-sized LNA fed by
       the cell keeps V(IBIAS) at 0.23 to 0.38 V.
     - The dc bench prints the room of MP3, and the LNA's dc bench prints
       ``ibias_room_mv``, which the search holds as a constraint.
     - ``room_low_mv`` of ``benches/bias_dc.sp`` (120.1 mV at slow_cold).
   * - R8-6
     - The no_startup fault was recorded as caught at slow_cold only.
     - minor
     - Without MS1, tt settled in 17.94 µs, failing the start-up row.
     - The outcome is recorded per corner: caught at tt and slow_cold,
       not at fast_hot.
     - *Planted fault* in *Constant-gm bias reference*.

Rows R9-1 to R9-8 come from a review of the sizing search: the LNA template
with ``bias_ref`` inside, its new loads, the batch decks at the further
points and ``kasol.optimize``, by a reviewer who had no part in them. It
ran the batch decks against the plain sp, noise, dc and p1db benches at
three corners, the metal crossings, variants of the hand sizing, the
stage-1 bench on a sizing from the search, ``judge()`` on two candidates
and 3,200 draws through the problem's mapping to drawn netlists. It read
``choose()`` and did not run a search.

.. list-table::
   :header-rows: 1

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R9-1
     - The batch deck never read mu at 0.1 GHz.
     - minor
     - The sweep starts at 95.5 MHz, which the band filter dropped, so the
       least mu came from 0.107 GHz and read 0.0007 to 0.0012 above the sp
       bench at 0.1 GHz, where the least mu lies at every corner.
     - The first point at or below each band edge counts, which reads mu
       about 0.001 below the bench.
     - *Batch decks* in *LNA netlist and batch simulation*;
       ``test_stability_factor_against_the_sweep``.
   * - R9-2
     - The compression proxy outweighed the other rows.
     - moderate
     - The IP1dB margin was (1 − c)/1, so 1 dB of compression weighed as
       12 dB of S21; a candidate with 3 dB of compression at
       slow_cold_metal_low read −2.01 and hid an S21 shortfall of −0.019.
     - The margin is the input power at which a cubic compression would
       reach 1 dB, against the −20 dBm limit over 20 dB.
     - ``test_compression_margin_weighs_a_db_of_ip1db_as_a_db_of_gain``.
   * - R9-3
     - The stage-1 bench fed the tt share of IBIAS at every corner.
     - moderate
     - On a sizing of the search the LNA had VDS(M1) = 106.7 mV at
       slow_cold and the stage bench 92.7 mV, because the LNA carries
       about two thirds of the tt current there; the hand sizing's
       mirror error at fast_hot was 10.5 % on the bench and 6.8 % in the
       LNA.
     - ``designs/NAME/stage.spice`` holds the share at tt, slow_cold and
       fast_hot from the sizing's points, and the bench feeds the one of
       the corner nearest its temperature.
     - ``test_stage_bench_file_carries_the_replica_share_and_ratio``;
       ``signoff run signoff/stage.toml``.
   * - R9-4
     - The cascode replicas were off 1/N.
     - minor
     - In about 24 % of draws MR2 or MR4 was off 1/N of its cascode by more
       than 5 % (N = 8, M4 of 44 fingers, MR4 of 6), because the cascode's
       fingers were rounded without N.
     - M2 and M4 are drawn in N times a whole number of fingers, as M1
       and M3.
     - ``test_replicas_share_the_finger_of_their_device``.
   * - R9-5
     - No check of the rppd's least length.
     - minor
     - RSH at its 0.1 kΩ bound draws exactly 0.5 µm, the PCell's least
       length, and nothing stopped a shorter one.
     - ``rppd_length`` refuses a length below 0.5 µm.
     - ``netlist.rppd_length``.
   * - R9-6
     - The template's comment on RSH was wrong.
     - minor
     - With the hand sizing's CSH, RSH and CSH corner at 0.73 GHz, so at
       2.4 GHz the branch is a shunt of about 300 − j91 Ω and costs
       0.47 dB of S21 at tt.
     - The comment says that RSH costs gain at 2.4 GHz; its value is left
       to the search.
     - ``templates/lna.spice.j2``.
   * - R9-7
     - Power is judged at its nominal value.
     - moderate
     - ``budget.supply_3sigma_ma`` is not used, and no 30-sample screening
       precedes the choice, as the plan and finding B3 ask.
     - The first eight trials in the order of choice run 30 mismatch
       samples at tt before one is written, and power counts at
       mean + 3σ (*Mismatch screening* in *Sizing search*). The budget's
       ``supply_3sigma_ma`` stays a figure of the hand equations, because
       the screen judges the power row itself.
     - ``test_the_screen_just_past_the_limit``,
       ``test_a_feasible_candidate_past_the_screen_gives_way``.
   * - R9-8
     - The gain is still not ratiometric.
     - major
     - On the hand sizing S21 is 9.35, 11.10 and 13.10 dB at slow_cold, tt
       and fast_hot; with RQ at 3, 1.5 and 0.8 kΩ the spread is 3.50,
       3.23 and 2.88 dB while slow_cold S21 falls to 7.6, 5.9 and 3.3 dB.
       gm1 · RREF is 174, 182 and 194, so the reference at L = 4 µm does
       not hold gm of M1 at 0.35 µm. The pair's sizes and the n-well bias
       of ``bias_ref`` are not variables of the search.
     - None in this step; the search's result is recorded with its
       figures (*Sizing search*).
     - ``kasol:bias_gain`` in ``signoff/pending``.

Rows R10-1 to R10-12 come from the optimiser's proof: ``make crosscheck``,
the mismatch screening, ``make mc`` with 500 samples, the crossing runs of
``make crossings-lna``, the two further engines with ``make
bench-optimize``, and the search and sign-off of wsn-1v2-nobias. They are
the cases of those runs that failed or were mended. No reviewer outside the
work ran them.

.. list-table::
   :header-rows: 1

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R10-1
     - Power misses at every ff crossing.
     - major
     - 0.889 mW at ff, 85 °C and 0.57 V, 1.020 mW at 0.63 V, 0.777 mW
       with wcs passives and 0.955 mW with the least metal, because
       ``bias_ref`` puts out 94.7 to 118.9 µA there.
     - None in this step; the cause is R9-8 and ``kasol:bias_gain``.
     - ``kasol:crossings:lna`` in ``signoff/pending``.
   * - R10-2
     - IP1dB misses at every crossing.
     - major
     - −21.90 to −33.24 dBm, least at ss, −40 °C and 0.57 V, where MR3
       has 4.4 mV of VDS − VDSsat, and −32.41 dBm at ss with bcs
       passives, where S21 rises to 16.99 dB.
     - None in this step; the same trade as ``lna:spec:ip1db``.
     - ``kasol:crossings:lna``.
   * - R10-3
     - S21 at slow_cold with the largest metal was in no row.
     - moderate
     - The crossing gave 12.41 dB, 0.41 dB above the limit, while
       sign-off held the largest metal only at fast_hot (13.55 dB).
     - ``signoff/lna.toml`` holds the own row ``s21_metal_high_cold``.
     - ``signoff run signoff/lna.toml``.
   * - R10-4
     - No mismatch sample meets power or IP1dB.
     - major
     - Over 500 samples at tt power is 0.607 to 0.701 mW and the
       compression at −20 dBm 1.88 to 2.86 dB, both with 0 % yield,
       while S21, NF and S11 hold in every sample (*Mismatch samples of
       the LNA*).
     - None; the nominal sizing misses both rows, and mismatch only
       spreads them.
     - ``lna:spec:power_mc/schematic``, ``lna:spec:ip1db/schematic``.
   * - R10-5
     - The screen cannot rescue the chosen trial.
     - moderate
     - Only three trials hold every constraint besides the rows and the
       power, and trial 94 reads 0.6836 mW at mean + 3σ, the least of
       the three.
     - None; the choice is recorded in ``[screen]`` of ``sizing.toml``.
     - ``test_the_screen_joins_the_violation_without_a_feasible_trial``.
   * - R10-6
     - A template edited during a search stopped it.
     - moderate
     - The search of wsn-1v2-nobias stopped at trial 48 with "no value
       for small_signal", because every batch read
       ``templates/batch.sp.j2`` from disk again, and the file had just
       gained that value. The run resumed from its study.
     - ``kasol.netlist`` reads each template once per process, so a run
       renders its last batch from the template of its first.
     - ``test_a_template_edited_during_a_run_is_not_read_again``.
   * - R10-7
     - ``sizing.toml`` was written readable by its owner alone.
     - minor
     - ``tempfile.mkstemp`` creates mode 600, which ``os.replace`` kept.
     - The file is set to mode 644 before it replaces the old one.
     - Reading (``write_results``).
   * - R10-8
     - The replica budget held the 1.2 V search to useless sizings.
     - major
     - At 1.2 V M1 sits at VDD − VGS(M2), about 0.55 V, while MR1 sits at
       VGS(MR1) below its cascode, which its gate at VDD drives into
       triode, so the stages draw 4 to 20 % above N times the replica
       current (the hand sizing). With the 0.6 V budget of 4 %, 476 of
       480 trials broke it, and the choice fell on trial 354, with S21 of
       −1.56 to 3.09 dB and 2.59 mW at fast_hot and 1.26 V.
     - ``configs/wsn-1v2-nobias.toml`` allows 25 %, because no stage cell
       is signed off at 1.2 V and the power row judges the current
       itself, and the search ran again from a new study.
     - *The 1.2 V configuration* in *Sizing search*.
   * - R10-9
     - Without a feasible trial, the choice preferred an attenuator.
     - major
     - The rows count at a tenth in the violation that steers the
       sampler. In the search of wsn-1v2-nobias with the 25 % replica
       budget, the least such violation was trial 188, with S21 of −8.6
       to −6.1 dB at 0.75 mW, ahead of trial 24 with 8.6 dB at 1.37 mW.
     - The choice counts the rows' shortfall at full weight. On
       wsn-0v6-fbb it still chooses trial 94.
     - ``test_without_a_feasible_trial_the_rows_count_at_full_weight``.
   * - R10-10
     - The screen counted power twice without a feasible trial.
     - moderate
     - The screen's excess at tt was added to a shortfall that already
       held the worst point's power, so on wsn-1v2-nobias trial 209
       (−7.85 to −5.09 dB of S21, 0.63 mW at mean + 3σ) won over trial 24
       (8.65 to 16.87 dB, 1.17 mW).
     - The power's part of the shortfall is the greater of the worst
       point's excess and the screen's.
     - ``test_the_screen_does_not_count_power_twice``.
   * - R10-11
     - The p1db bench did not settle on the 1.2 V sizing.
     - moderate
     - The bench settles each level for 500 ns, five times RB3 (CC +
       Cgs3) of the 0.6 V sizing (91 ns). Trial 24 of wsn-1v2-nobias has
       95.5 kΩ and 1.87 pF, about 180 ns, and at slow_cold its −20 dBm
       level drifted 0.052 dB between the windows, against 0.05 dB, so
       the post script gave no value.
     - Mended by R11-6: the settling time follows the sizing.
     - ``lna-1v2:spec:ip1db/schematic`` in ``signoff/pending``.
   * - R10-12
     - The compression proxy misses a gain dip below −20 dBm.
     - major
     - On trial 24 of wsn-1v2-nobias at tt the gain falls 1.07 dB at
       −24 dBm and expands back to 0.36 dB below its small-signal value
       at −20 dBm. The proxy read 0.50 dB at −20 dBm and took IP1dB as
       met, while the p1db bench gives −25.42 dBm.
     - None in this step. A second level of the proxy at −25 dBm would
       catch this case at the cost of a second transient per point.
     - ``lna-1v2:spec:ip1db/schematic``.

Rows R11-1 to R11-12 come from the review of main at 52460f5 after the
sizing search: a new-user run on a clean clone, a fixed-seed draw of 12
single-change mutants (seed 20261225, 10 killed) and a clean-clone CI run
held to two cores. Each repair came with a test that fails on the code
before it.

.. list-table::
   :header-rows: 1

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R11-1
     - A copied configuration overwrote the signed-off schematics.
     - major
     - ``configs/wsn-0v6-fbb.toml`` copied to ``configs/my.toml`` keeps
       ``cells = "cells"``, and ``kasol netlist my`` wrote over
       ``cells/lna.spice``, ``bias_ref.spice`` and ``stage1.spice``
       without a word. A ``sizing.toml`` of another configuration was
       rendered too.
     - ``kasol netlist`` refuses to write over a file whose title line
       names another configuration, or that it did not generate, and
       names both configurations and the file; ``read_sizing`` refuses a
       sizing whose ``configuration`` is missing or another.
     - ``test_a_copied_configuration_does_not_overwrite_the_signed_off_cells``,
       ``test_a_file_that_kasol_netlist_did_not_write_is_kept``,
       ``test_a_sizing_of_another_configuration_is_refused``,
       ``test_a_sizing_without_its_configuration_is_refused``.
   * - R11-2
     - A misspelt figure dropped its row from the verdict.
     - major
     - ``figure = "sp.s21_bd"`` passed ``kasol hand``, and ``kasol
       batch`` left the row out of its verdict.
     - ``kasol.config`` holds the figures that each bench prints and
       refuses any other name with the file, the row and the figures that
       exist, in every command that reads a configuration.
     - ``test_figure_that_no_bench_prints_is_refused``,
       ``test_every_command_refuses_an_unknown_figure``,
       ``test_every_bench_prints_the_figures_that_a_target_may_name``.
   * - R11-3
     - A size outside its bound was rendered.
     - moderate
     - ``w3_um = 1000`` against a bound of 20 to 200 was drawn, and a
       negative size stopped with "a finger of -11.17 um is too narrow",
       which names neither the size nor the file.
     - ``read_sizing`` refuses every size outside its bound and names
       the size, the bound and the configuration. The planted fault
       ``m1_quarter_1v2`` now lowers the bound of w1 with the width,
       since it plants a sizing that the bounds refuse.
     - ``test_a_size_outside_its_bound_is_refused``.
   * - R11-4
     - A count of 0 ended in a traceback.
     - minor
     - ``kasol batch wsn-0v6-fbb --workers 0`` raised ZeroDivisionError.
     - Every ``--workers``, ``--trials``, ``--samples``, ``--count``,
       ``--parallel`` and ``--batch`` takes one argument type that
       refuses a count below 1 or not a whole number.
     - ``tests/test_arguments.py``.
   * - R11-5
     - The design frequency was typed into the benches.
     - moderate
     - 2.4 GHz stood in seven places of five benches, so a configuration
       at another ``frequency_ghz`` would be judged at 2.4 GHz.
     - ``designs/NAME/bias.spice`` carries ``freq``, the iip3 tones and
       the windows of whole cycles, and every bench and batch deck reads
       them (*LNA benches*).
     - ``tests/test_frequency.py`` (wsn-0v6-fbb at 2.45 GHz).
   * - R11-6
     - The p1db bench's settling did not follow the sizing.
     - major
     - See R10-11: 500 ns left trial 24 of wsn-1v2-nobias unsettled at
       slow_cold.
     - ``p1db_settle`` is four times RB3 (CC + Cgs3) of the sizing in
       whole 100 ns, at least 200 ns: 500 ns for wsn-0v6-fbb (103 ns) and
       800 ns for wsn-1v2-nobias (196 ns). An AC run into stage 2's gate
       at tt gives 110 and 200 ns.
     - ``test_stage2_time_constant_against_an_ac_run``,
       ``test_settling_is_four_time_constants_in_whole_100_ns``,
       ``signoff run signoff/lna-1v2.toml``.
   * - R11-7
     - The batch deck read μ below the band.
     - minor
     - The deck's sweep counted 95.5 MHz, below the 0.1 GHz band edge, so
       its mu_min was 1.0542 against the sp bench's 1.0552 at tt.
     - The deck reads the design point in a run of its own and sweeps
       0.1 to 10 GHz as the sp bench does; ``make crosscheck`` holds
       mu_min within 0.005.
     - ``test_deck_reads_the_design_point_and_the_band_of_the_sp_bench``,
       ``test_tolerances_are_half_a_db_and_five_thousandths_of_mu``,
       ``make crosscheck``.
   * - R11-8
     - A mutant of the crosscheck's missing-sizing error survived.
     - minor
     - ``raise CrosscheckError(...)`` changed to ``return`` passed,
       because the test also matched the error of ``read_sizing``.
     - A case that only the crosscheck's own error satisfies.
     - ``test_missing_sizing_is_the_crosschecks_own_error``.
   * - R11-9
     - A sizing without point tables had no test.
     - minor
     - Replacing the raise of ``read_points`` by ``return {}`` passed.
     - The case ``tests/cases/crosscheck/no_points.toml``.
     - ``test_sizing_without_point_tables_fails``.
   * - R11-10
     - The mismatch run's chunk size had no test.
     - minor
     - ``CHUNK_PER_WORKER`` 8 to 16 survived; it changes only how often
       progress is printed.
     - A case on the parts of 37 samples over two workers.
     - ``test_the_samples_run_in_parts_of_sixteen_on_two_workers``.
   * - R11-11
     - The search printed "best feasible margin nan".
     - minor
     - Every batch of both searches printed it, since no trial was
       feasible.
     - Without a feasible trial the line gives the least shortfall, its
       trial and the row or constraint that sets most of it.
     - ``test_progress_names_the_least_shortfall_in_both_orders``,
       ``test_progress_names_the_largest_part_of_the_shortfall``.
   * - R11-12
     - The README began with 415 words of file paths.
     - minor
     - A new user could not tell what the tool does or where the design
       stands.
     - The README begins with the design and a table of each block's
       verdict and missed rows, then the set-up.
     - Reading.
   * - R12-1
     - S21 fails 12 dB once built parasitics are added.
     - major
     - Extracted ``stage1`` and ``bias_ref``, winding capacitance and well
       junctions on the schematic, at slow_cold.
     - None yet; the tanks are tuned without them.
     - ``lna:spec:s21`` rows.

Notes
-----

No case of the second review was found wrong. Two of them rest on estimates
rather than runs on the kit. R2-1 uses a lumped ring with the coupling of the
case and a filament estimate of it, and R2-5 uses a one-dimensional closed
form, which R4-3 finds too large. An EM run of one spiral with its ring would
settle both.

The fourth review found no fault in these cases: the kit's DRC on nine legal
table rows (w of 3 to 12 µm, 1 to 8 turns, both spaces) was clean, four
rejected drawings failed it on off-grid and 45-degree rules, every one of
the 935 rejected drawings has faults on layers that the deck checks, and the
kit's LVS reported w and nr_r exactly and s and d within 0.17 % on the nine
rows. Extraction of the cell rotated, mirrored and placed one level down
gave the same netlist figures.

The sixth review found these to hold: every parameter kind that
``alterparam`` sets takes effect (spirals, ratio, lengths, RB, RW, IREF and
CD), with no difference between batch and single runs, and none in
``make bench-batch``; no failure in 240 runs within the hand bounds; an
instability inside the band is caught (μ of 0.61 at 1.9 GHz); error lines
land inside the right candidate's markers; no deck parameter shares a name
with the kit's libraries; and the connections, bulks, wells, output tap and
decoupling of the cell are those of the plan. A failed dynamic gmin
stepping fails a candidate even when true gmin stepping then converges,
which is as intended; none of the 240 runs hit it.

The seventh review found these to hold: the FOM arithmetic (40.5 by hand
against 40.55), the gain and NF of the fom bench against the sp and noise
benches to 1e-8, a forced transient failure that stops the post script,
the full forms with ``full = 1``, the iip3 settle (1 µs moves IIP3 by at
most 0.015 dB), and the vb_0v6 patch. By reading, it found the noise
referred to a 290 K source, the port order, the μ formula and band, the
power's sign and branches, the whole-cycle windows and the intercept
formula right.

The eighth review found these to hold: DC at 13 corners (line 1.74 to
3.18 %, own current 2.65 to 5.77 µA, margin of MN2 at 0.57 V 26.6 to
119.5 mV); start-ups with VB ramping with VDD, late, early or at 0 V,
ramps of 10 ns to 10 ms, dips to 0 V, 0.2 V and 0.3 V, and plateaus at
0.25 and 0.35 V, all within 8.64 µs; runs of up to 500 µs; no other
operating point from a dead-state nodeset; MS1's leakage into the binding
branch (0.33 % at fast_hot); σ/mean of the output 1.05 % over 200 samples
at tt; VB at 0.6 V (output +1.5 to +11.9 %, VB current 2.17 µA at
fast_hot); and that a dead cell fails the 20 µA row. Those runs were made
on the first start-up circuit and the dc bench before R8-2 was mended.

The first review also closed these budgets: an input match with Rin ≈ 46 Ω
at LS = 2.5 nH and Cgs + CEX = 0.4 pF, LG ≈ 8.5 nH within the legal spiral
table, an NF estimate of 2 to 3 dB, a bulk current of 0.23 nA per stage at
fast_hot, a block area of 0.3 to 0.4 mm² and an IP1dB of about −17.5 dBm at
10 dB gain on a rough schematic. The CI time is tight, but no failure could
be shown (65 s for one 300 ns transient on a lightly extracted probe).
