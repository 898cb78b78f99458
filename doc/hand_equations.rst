Hand equations
==============

The hand equations give the optimiser its starting point and its bounds for
one named configuration. They size the LNA of the plan from a handful of
kit simulations: the threshold of ``sg13_lv_nmos`` against its body bias,
its drain current in weak and moderate inversion, and its small-signal
figures near the bias of the stack. The equations are written in sympy in
``kasol/hand.py`` and evaluated numerically. Each kind of figure is compared
at one point with an ngspice run of the kit models.

You run them for one configuration with::

    .venv/bin/kasol hand wsn-0v6-fbb

The command characterises the kit in ``build/hand/NAME`` (about 10 s),
prints a table of the starting point and the bounds, the figures at tt and
the bias figures at every corner, and writes ``designs/NAME/hand.toml``.
That file is generated and committed, and its first line names the command
that wrote it. ``make hand`` runs the command for every configuration, and
CI checks that the committed files are the ones it writes.

Configurations
--------------

A configuration is a TOML file in ``configs/``, read by ``kasol/config.py``.
``wsn-0v6-fbb`` is the LNA of the specification at 0.6 V with VB = 0.3 V,
and ``wsn-1v2-nobias`` the same rows at 1.2 V with VB = 0 V. The target rows
of ``wsn-0v6-fbb`` are the rows of the specification exactly, which a test
compares with ``signoff/lna.limits.toml``.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - ``name``, ``vdd``, ``vb``, ``frequency_ghz``
     - The file's own name, the supply and the bulk bias in V, the design
       frequency
   * - ``cells``
     - Optional: the folder, within the project, that receives the
       configuration's rendered schematics (``cells`` for ``wsn-0v6-fbb``).
       Without it they go to ``designs/NAME/``
   * - ``[ibias]``
     - ``min_ua`` and ``max_ua``, the range of the reference current into
       both replica stacks that the hand equations aim at
   * - ``[budget]``
     - ``supply_ma``, the nominal supply current with both replica branches
       and the bench reference; ``supply_3sigma_ma``; ``replica_ratio_max``;
       ``stage_sigma_pct``, the largest spread of a stage current;
       ``vdd_min``, the lowest supply at which the bias bounds must hold;
       ``vds_margin_mv``, the least VDS − VDSsat of M1; ``ibias_room_mv``,
       the least VDD − V(IBIAS); ``spiral_outer_max_um``, the largest outer
       size of a spiral; ``mu_min``, the least mu of the search;
       ``stage_vds_mv`` and ``replica_error_pct``, the stage-1 cell's own
       limits on VDS of M1 and on the stage current against N times its
       replica
   * - ``[[corner]]``
     - The corners of the search, as in the specification
   * - ``[[target]]``
     - The rows, as in the specification; every binding row must be there
   * - ``[[point]]``
     - Optional: further points of the search, each a corner with its
       ``vdd`` or its spiral metal resistances (``metal``, within the
       process range) moved, and the binding rows that it judges (``rows``)
   * - ``[bounds]``
     - ``{min, max}`` of each design variable: widths and lengths of M1 to
       M4 in µm, the replica ratio N, LG, LS, LD1 and LD2 in nH, CIN, CEX,
       CC, COUT, CSH and CD in pF, RB and RW in kΩ, the de-Q loads RQ1 and
       RQ2, the output loads RLO and RSH and the reference's RREF in kΩ, and
       the reference's output mirror ratio

An unknown key, a missing key or target, a bound with its minimum above its
maximum, a value of the wrong type, a value that is not finite or has the
wrong sign, and a file that is not TOML are errors that name the file and
the key.

Device fits
-----------

*Threshold.* Vth is extracted from a VGS sweep of a 10 µm device at VDS =
50 mV by extrapolation in the linear region: the tangent to Id at the gm
maximum meets zero current at VGS − VDS/2. The sweeps at VBS = 0, 0.1, 0.2
and 0.3 V at each corner are fitted with eq. (1) of the reference (Section
2, *Forward body bias technique*),

.. math::

   V_{th} = V_{th0} + \gamma \left(\sqrt{2\phi_F - V_{BS}} - \sqrt{2\phi_F}\right),

by least squares in Vth0 and γ at each 2φF on a 1 mV grid from 0.4 to
1.2 V. A fit that ends on the edge of that range is an error. VBS is the
forward bias of the bulk against the source, so Vth falls as VBS rises.

.. list-table:: Fit of eq. (1), sg13_lv_nmos, L = 0.35 µm (make hand)
   :header-rows: 1

   * - Corner
     - Vth0 (mV)
     - γ (V^½)
     - 2φF (V)
     - Vth at VBS = 0.3 V (mV)
   * - tt
     - 341.4
     - 0.235
     - 0.865
     - 299.4
   * - slow_cold
     - 440.7
     - 0.230
     - 0.986
     - 402.7
   * - fast_hot
     - 244.6
     - 0.237
     - 0.758
     - 198.6

The forward bias of 0.3 V lowers Vth by 42 mV at tt. The fitted φF of 0.38
to 0.49 V lies at and above the range of 0.3 to 0.4 V that the reference
gives, and the fit of the cascode length (0.18 µm) gives the same γ within
1 %.

*Drain current.* Between 0.05 and 30 µA per µm of width, the saturation
sweep at VDS = 0.15 V and VBS = VB is fitted with the EKV current

.. math::

   I_D = I_{spec} \frac{W}{L} \ln^2\!\left(1 + e^{(V_{GS} - V_{th})/(2 n U_T)}\right),

with Vth from eq. (1), for the slope factor n and the specific current.
From it follow VGS of a device at a current and gm/Id at the inversion
coefficient IC:

.. math::

   \frac{g_m}{I_D} = \frac{1 - e^{-\sqrt{IC}}}{n U_T \sqrt{IC}}.

The fit holds Id to 11 to 21 % rms. At tt it gives n = 1.53 and Ispec =
1.21 µA at L = 0.35 µm, and n = 1.60 and Ispec = 1.99 µA at L = 0.18 µm
(make hand, ``[fit]`` of ``designs/wsn-0v6-fbb/hand.toml``). VDSsat is not
taken from the EKV form, whose 2UT√(IC + ¼) + 3UT came out 16 mV below the
model at slow_cold; the bounds read the model's own VDSsat from the
small-signal sweeps.

*Small-signal figures.* A 100 µm device is swept in VGS at every corner,
with VDS near the value that the stack leaves M1 (VDD less the cascode's
Vth) and the bulk at VB. At each point every terminal is driven in turn at the
design frequency, which gives Cgg, Cgd, Cgb, Cdd and Css, and the operating
point gives gmb, gds, VDSsat and the channel noise density, expressed as
γn = Sid / (4kT gm). The cascode length is swept the same way at its own VDS and VBS.
The hand equations interpolate these figures per µm at a device's current
density. A 10 µm device in two fingers was not used, because its Cgd per µm
is 17 % above that of twenty fingers.

Bias bounds
-----------

Each stage draws I, each replica branch I/N, and the bench's reference
branch carries IBIAS = 2I/N, so the supply budget gives

.. math::

   I = \frac{I_{supply}}{2\,(1 + 2/N)}.

The bias bounds hold at each corner's supply or at ``vdd_min`` where that
is lower (0.57 V for ``wsn-0v6-fbb``), because the specification's supply
rows move VDD to 0.57 V. The bounds of findings 1, 3 and 4 of the design
review follow from it:

.. list-table::
   :header-rows: 1

   * - Bound
     - Equation
     - Sets
   * - Headroom (finding 1)
     - VDS(M1) = VDD − VGS(M2), with M2's body at VB − VDS(M1), must exceed
       the model's VDSsat(M1) by ``vds_margin_mv`` at every corner
     - the least width of M2 and M4
   * - Replica spread (finding 3)
     - σ(I)/I = √[((gm/Id)·AVT)² + Aβ²]·√(1/(WR·L) + 1/(W1·L)) ⊕ √2·σL/L,
       with the kit's AVT = 3.9 mV·µm, Aβ = 0.5 %·µm and σL = 2 nm per
       device, and gm/Id at tt, where the mismatch rows are judged
     - the largest N that divides the fingers of M1 and keeps σ at
       ``stage_sigma_pct``
   * - IBIAS room (finding 4)
     - VDD − V(IBIAS), where V(IBIAS) = VGS(MR1) at the current density of M1,
       must stay above ``ibias_room_mv`` at every corner
     - the least width of M1 and M3
   * - Output swing
     - a drain sits at VDD and clips downward where both devices of its
       stage leave saturation, at VDSsat(M1) + VDSsat(M2); a one-sided clip
       costs 1 dB of the fundamental at 1.5 times its depth, so the swing
       is Vsw = 1.5·(VDD − VDSsat1 − VDSsat2) at the worst corner, and a
       load RL at the drain allows a power gain of at most
       Vsw²/(2·RL·Pin) with Pin at the IP1dB row
     - the tap's load RL, the largest S21, and IP1dB at both drains

Input match and noise
---------------------

The degenerated first stage is solved by nodal analysis of its small-signal
circuit in sympy. The source side (the source, CIN, LG and its loss) feeds
the gate, where RB, Cgb and Cgd to the cascode node meet Ct = Cgs + CEX to
the source. The source carries LS with its loss, Csb, gm, gmb and gds of M1,
and the cascode node the source conductance of M2 and its capacitance CX to
ground. The classic result is the limit of this circuit without Cgd, Cgb
and gmb:

.. math::

   \mathrm{Re}\,Z_{in} = R_{LG} + R_{LS} + \frac{g_m L_S}{C_t}, \qquad
   \omega^2 (L_G + L_S) \frac{C_t C_{IN}}{C_t + C_{IN}} = 1.

The current that Cgd draws from the gate follows VGS rather than the gate
voltage, because the cascode node moves with the drain current of M1. It
lowers the real part and raises the gate's capacitance, which is why the
classic result alone was 27 % off in Re(Zin) at the starting point.

The match is searched over the legal spirals of ``models/inductor2_legal.csv``
within the outer-size budget of 230 µm. Half of each spiral's winding
capacitance sits at each of its terminals, at the gate for LG and at the
source for LS. For each LG, the classic result gives a first
Ct and LS, LS is taken from the table (the highest Q within 5 %), and Ct is
tuned by bisection until Zin is real. LS is then moved by the error of the
real part and Ct tuned again. The LG with the lowest noise factor wins among
those whose reflection stays below −15 dB. CEX is what Ct needs beyond Cgs.

The noise factor is the output noise at the drain over the share of the
50 Ω source at 290 K, with every other element at the corner's temperature.
It counts the losses of LG and LS, RB, the channel noise of M1 and M2, and
the tank's resistance. The induced gate noise of M1 is not counted.

*Gain.* The stage gain at resonance is gm·Rp, where Rp = (R² + (ωL)²)/R of
the load spiral at the design frequency by the spiral model. The estimate of
S21 chains the first stage's drain voltage (from the nodal circuit with LD1
and RB3 as its load), the divider of CC and the gate of M3 with the Miller
capacitance of M3's Cgd, the second stage by the same nodal circuit without
LS into Rp of LD2 in parallel with the tap's load, and the tap's
transformation to 50 Ω. IP1dB is the lower of the input powers at which the
drain of M2 or of M4 reaches its swing.

Starting points
---------------

The input width is searched in steps of one 5 µm finger. At each width the
replica ratio is the largest that the spread allows, the stage current
follows from the budget, M2 is the narrowest that keeps the headroom, LD1
tunes the cascode node with CC in series with the gate of M3, and the match
is solved. The width with the lowest noise factor is kept, preferring those
that meet the headroom, the IBIAS range and the match. Stage 2 takes the
sizes of stage 1, and LD2, COUT and CSH are chosen so that the tap presents
the lower of Rp(LD2) and the load that the output swing allows for S21 =
14 dB (the row's 12 dB and 2 dB of margin).

The parts that the equations do not size start where a probe or the
signed-off cell put them: RQ1 and RQ2 at their upper bound, where they load
the tanks least, RLO at 2 kΩ and RSH at 0.3 kΩ, which lift mu above 1.05 at
both ends of the band on the hand sizing, and RREF and the mirror as
``bias_ref`` was signed off (34.67 kΩ, 32). The search keeps LG, LS, LD1,
LD2, CIN, CC, COUT and CSH within 0.75 to 1.35 times their starting values,
because a draw over the configuration's whole range almost never matches
the input or tunes the tanks.

.. list-table:: Starting points (make hand)
   :header-rows: 1

   * - Figure
     - wsn-0v6-fbb
     - wsn-1v2-nobias
   * - Stage current, IBIAS
     - 347.7 µA, 77.3 µA
     - 165.3 µA, 47.2 µA
   * - M1 / M2 width, N
     - 135 µm / 220 µm, 9
     - 70 µm / 20 µm, 7
   * - LG, LS (nH)
     - 11.48, 1.56
     - 11.48, 2.93
   * - CEX (pF)
     - 0.0002
     - 0.149
   * - gm of M1 at tt
     - 5.90 mS
     - 2.88 mS
   * - Re(Zin), S11 at tt
     - 51.5 Ω, −36.6 dB
     - 51.1 Ω, −39.5 dB
   * - NF of the first stage at tt
     - 3.70 dB
     - 4.60 dB
   * - S21 estimate, swing bound
     - 18.2 dB, 14.0 dB
     - 12.1 dB, 19.9 dB
   * - Swing at the worst corner, IP1dB estimate
     - 0.45 V, −24.2 dBm
     - 1.32 V, −12.2 dBm
   * - VDS − VDSsat of M1 at slow_cold, bias supply
     - 0.7 mV, 0.57 V
     - 446 mV, 1.2 V
   * - VDD − V(IBIAS) at slow_cold, bias supply
     - 154 mV
     - 687 mV
   * - Replica spread σ
     - 3.16 %
     - 3.98 %

At 0.6 V the starting S21 lies above what the output swing allows, so the
hand equations list a miss: 18.2 dB of S21 takes the drain of M4 to its
0.45 V swing at −24.2 dBm. The optimiser has to trade gain for linearity,
and the ip1db row stands in ``signoff/pending`` with this figure until the
p1db bench judges it. At 1.2 V the swing allows 19.9 dB, and the start
meets the s21 row by 0.1 dB only, because the 1.2 V stage draws half the
current of the 0.6 V one from the same power budget.

Comparison with ngspice
-----------------------

``tests/test_hand_ngspice.py`` runs the starting point of ``wsn-0v6-fbb``
through kit decks in ``tests/cases/hand/`` and compares each kind of figure
at one point. The decks hold the same spiral model with each winding's
capacitance at its terminals, ideal bias sources and ideal 50 Ω ports. Every
tolerance catches a factor of 2 or a swapped sign. The figures below are
from ``.venv/bin/python -m pytest tests/test_hand_ngspice.py -s``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - ngspice
     - Tolerance
   * - Vth at VBS = 0.15 V, tt (not a fit point)
     - 321.51 mV
     - 321.51 mV
     - ±3 mV
   * - Vth(0.15 V) − Vth(0)
     - −19.86 mV
     - −19.86 mV
     - ±20 %, negative
   * - Re(Zin) at 2.4 GHz
     - 51.5 Ω
     - 48.6 Ω
     - ±25 %
   * - Frequency where Im(Zin) = 0
     - 2.400 GHz
     - 2.471 GHz
     - ±5 %
   * - Stage gain gm·Rp against \|vd/vg\|
     - 7.21
     - 5.99
     - ±25 %
   * - F − 1 of the first stage
     - 1.343 (3.70 dB)
     - 1.328 (3.67 dB)
     - ±25 %
   * - VDS of M1 at slow_cold, 0.57 V
     - 113.1 mV
     - 122.4 mV
     - ±25 mV
   * - VDS − VDSsat of M1 at slow_cold, 0.57 V
     - 0.7 mV
     - 11.1 mV
     - ±25 mV
   * - VDD − V(IBIAS) at slow_cold, 0.57 V
     - 153.6 mV
     - 161.9 mV
     - ±25 mV
   * - Replica spread, stage-1 cell sizes, 100 samples at tt
     - 3.37 %
     - 3.42 %
     - ±25 %
   * - S21 of the idealised LNA at tt
     - 18.2 dB
     - 16.3 dB
     - ±3 dB
   * - Gain lost at IP1dB − 3 dB and + 3 dB (−27.2 and −21.2 dBm)
     - 1 dB at −24.2 dBm
     - −0.7 dB and 1.2 dB
     - under 1 dB and at least 1 dB

Every figure agrees within its tolerance. The first version of the input
model put Cgd from the gate to ground and took the capacitances from a
two-finger device, and it missed three of these points: Re(Zin) by −27 %,
the resonance by +6 %, and F − 1 by −53 %, because it also left out the
cascode's noise. The nodal circuit, the terminal-by-terminal capacitances
and the sweep of a device of the LNA's size closed them.

The shares of F − 1 differ more than their sum. ngspice gives 0.25 for the
channel noise of M1, 0.15 for its induced gate noise and 0.29 for M2, where
the hand gives 0.36 for M1 and 0.35 for M2. The stage gain comes out high
because gm·Rp leaves out the cascode's output conductance, which lowers the
drain resistance from 1223 Ω to 1083 Ω. The gain of the idealised LNA
rises by 0.7 dB before it compresses, so ngspice's 1 dB point lies between
−27.2 and −21.2 dBm, within 3 dB of the hand's −24.2 dBm.

Limits
------

The hand VDS of M1 comes from the EKV VGS of the cascode and lies 9 mV
below ngspice's at slow_cold, which errs on the safe side. The induced gate
noise is left out of the noise factor, and the figures of the small-signal
sweeps are interpolated at one VDS per corner. The output swing is a bound
rather than a compression figure, which the p1db bench will give.
