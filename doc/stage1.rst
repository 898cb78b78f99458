Stage-1 cascode cell
====================

``stage1`` is the first stage of the LNA without its inductors: the input
device M1, its common-gate cascode M2, and the cascode replica MR1, MR2 that
sets the stage current from IBIAS. All four are ``sg13_lv_nmos`` in one
nBuLay-isolated p-well, whose bulk is fed from VB through RW1 and forward
biased at VB = 0.3 V. IBIAS flows into the drain of MR2, whose gate is on
VDD like that of M2. That drain drives the gate of MR1 directly and the gate
of M1 through RB1, so MR1 sits near the VDS of M1 and the stage current
follows N times IBIAS over process, temperature and supply. The offset that
remains is described in Limits of the replica.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - G
     - input
     - Gate of M1; in the LNA it meets LG and CEX. Biased from IBIAS through RB1
   * - S
     - input
     - Source of M1; in the LNA it meets LS. Tie it to VSS for a DC test
   * - D
     - output
     - Drain of the cascode M2; in the LNA it meets the load tank LD1
   * - VDD
     - supply
     - 0.6 V; gates of M2 and MR2, and the NWell ring of the isolation
   * - VSS
     - ground
     - Source of MR1 and the substrate ring
   * - VB
     - bias
     - Bulk bias of the isolated well, 0.3 V, through RW1
   * - IBIAS
     - bias
     - 50 µA sunk into the cell by a PMOS reference; the stage draws 8 times as much

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - Size
   * - M1
     - sg13_lv_nmos
     - 80 µm / 0.35 µm, 16 fingers of 5 µm
   * - M2
     - sg13_lv_nmos
     - 120 µm / 0.18 µm, 48 fingers of 2.5 µm, drawn in two rows of 24
   * - MR1
     - sg13_lv_nmos
     - 10 µm / 0.35 µm, 2 fingers of 5 µm (N = 8)
   * - MR2
     - sg13_lv_nmos
     - 15 µm / 0.18 µm, 6 fingers of 2.5 µm
   * - RB1, RW1
     - rppd
     - 0.5 µm × 20 µm, 10.4 kΩ each

The schematic is ``cells/stage1.spice``. It is written by hand, and the
layout script reads every size from it.

Sizing
------

The stage is sized for 400 µA, the plan's stage current of about 380 µA
with a little margin for the LNA's gain. Four limits set the sizes, and all
of them bind at slow_cold (ss, −40 °C) or fast_hot (ff, 85 °C).

*Channel length of M1 and MR1.* The kit's ``sg13_lv_nmos`` has a strong
reverse short-channel effect. At VGS = 0.45 V, VDS = 0.15 V and
VBS = 0.3 V, a 100 µm device carries the currents below (``make nmos-l``):

.. list-table::
   :header-rows: 1

   * - L (µm)
     - Id at tt, 27 °C (µA)
     - Id at ss, −40 °C (µA)
     - gm/Id at ss (1/V)
   * - 0.13
     - 414
     - 37
     - 32.3
   * - 0.18
     - 913
     - 169
     - 24.7
   * - 0.25
     - 1280
     - 385
     - 18.9
   * - 0.35
     - 1402
     - 568
     - 15.6
   * - 0.50
     - 1301
     - 652
     - 13.5

A longer device therefore needs a lower VGS for the same current, which
leaves room for the PMOS reference that feeds IBIAS, since V(IBIAS) equals
VGS of MR1. The kit's mismatch model also draws L once per device instance
with σ = 2 nm. In the same run a 0.13 µm device carries 7.9 % more current
at ss for 2 nm more L, and a 0.35 µm device 0.4 %, so a short replica would
spread the stage current by several percent on its own. Finally, DIBL at
short L makes the stage current follow any difference between VDS of M1 and
of MR1. L = 0.35 µm is chosen. At 0.25 µm the estimate below gives a
spread of about 3.7 %, too close to the 4 % row, and at 0.5 µm fT falls to
2.5 GHz (``make stage-sweep``).

*Width of M1.* At ss, −40 °C the 100 µm device carries 568 µA at 0.45 V, so
80 µm carries 454 µA there, and 400 µA needs about 8 mV less at
gm/Id ≈ 16 /V. That leaves VDD − V(IBIAS) ≈ 158 mV at slow_cold, where
sign-off measures 156.0 mV. At tt the sweep gives gm = 5.6 mS and an fT
of 3.75 GHz for M1, taken as the model's unity-gain frequency (fug). The
current gain of the same sixteen single-finger devices at the same bias
falls to one at 4.10 GHz (``tests/test_stage1_sweep.py``), so fug is the
lower of the two estimates.

*Width of M2.* VDS of M1 is VDD − VGS(M2), and it must stay at 100 mV or
more at slow_cold, so VGS(M2) ≤ 0.5 V there with its source 0.1 V above the
well's 0.3 V bulk. M2 is made 1.5 times as wide as M1 at L = 0.18 µm. A
wider or longer M2 raises VDS(M1) further but pushes fast_hot out of the
mirror row (see Limits of the replica).

*Replica ratio N.* With Pelgrom scaling and the kit's AVT of 3.9 mV·µm (the
lv NMOS mismatch parameter ``delvto_mm``), the spread of the stage current
is

   σ(I)/I ≈ (gm/Id) · AVT · √((1 + N) / (W1 · L1))

with gm/Id = 5.6 mS / 400 µA = 14 /V at tt. That gives
14 /V × 3.9 mV·µm × √(9 / 28 µm²) = 3.1 % at N = 8, under the 4 % row, and
2.3 % at N = 4. N = 8 is chosen, so IBIAS is 50 µA.

*Bias resistors.* RB1 and RW1 are 40 squares of rppd at 260 Ω per square
(the Rspec of the kit's rppd PCell), 10.4 kΩ each. RB1 keeps the RF at G off
the replica, and RW1 feeds VB to the well. At RF the well is held near VDD
by its junction to the nBuLay and the NWell ring (about 0.5 pF by the kit's
isolbox model), which Magic's extraction leaves out.

*Testbench reference.* The bench mirror is 400 µm / 2 µm in 40 fingers, so
it runs near weak inversion and needs little room. It still loses 4.2 % of
its current at slow_cold with 156 mV of room (ibias_error_pct below), which
is the larger part of mirror_error_pct there.

Layout
------

``kasol/layout/stage1.py`` draws the cell with the kit's SG13_dev PCells and
writes ``build/gds/stage1.gds`` (``make layout``). The cell is
40.85 µm × 33.51 µm (1368.9 µm²).

M1 and the two rows of M2 form the left column, and MR1 and MR2 the right
column, so each replica sits beside its signal device at the same height.
Every device has its gates joined by a contacted poly bar below its Activ.
Alternate strips run up to a Metal1 bus, and the others carry a column of
Via1 to a Metal2 plate over the device. The gate bus of M1 is tied along
its length to a Metal2 strap, and G leaves on a 0.8 µm line, so the
extracted wiring between port G and the gates of M1 is 2.95 Ω. The
resistance of the poly fingers themselves (about 2 Ω by hand at 7 Ω per
square, contacted at one end) is in no simulation, since the models run
without their RF gate network and Magic extracts no poly resistance. The sources of M1 and MR1 have
Metal2 plates of their own that leave the well at full width. At
slow_cold, where gm/Id of M1 is about 16 /V, every ohm in the source of M1
moves the stage current by about 0.6 %, and Magic's extraction counts 9 Ω
for a single Via1 (the ihp-sg13g2 Magic technology, extract section). The nets mid
and rmid are single Metal2 plates over each column.

The isolation is drawn by hand: an nBuLay rectangle, a 2 µm NWell ring with
an ntap ring on VDD, and an inner ptap ring that carries the bulk net. RB1
lies below the well and RW1 above it, inside an outer ptap ring on VSS.
Every port leaves on Metal2 (IBIAS on Metal3) and is labelled at the cell
edge. The layout script stops with an error when the schematic lacks a
device, holds a garbled size, or asks for a PCell or a parameter that the
library does not have.

Testbench
---------

``benches/stage_dc.sp`` ties D to VDD and S to VSS, feeds VB from 0.3 V, and
feeds IBIAS from the kit PMOS mirror with an ideal 50 µA reference. It
prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - mirror_error_pct
     - Stage current against N times the reference current. It includes the
       current that the PMOS mirror loses for lack of room
   * - vds1_mv
     - VDS of M1, the voltage of the net mid
   * - ibulk_ua
     - Magnitude of the current drawn from VB
   * - ibias_room_mv
     - VDD − V(IBIAS), the room left to the reference
   * - ibias_error_pct
     - Current into the IBIAS port against the reference, the mirror's share
       of mirror_error_pct
   * - cell_ratio_pct
     - Stage current against N times the current into the IBIAS port, the
       cell's own share

Results
-------

The figures below are from the extracted netlist (``parasitics = "rc"``) of
``signoff run signoff/stage.toml``, which ``make test`` runs in CI.
ibias_room_mv, ibias_error_pct and cell_ratio_pct have no row and come
from ``make crossings`` on the same netlist. ibulk_ua at tt and slow_cold is
a few pA and changes from run to run at that level.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - mirror_error_pct
     - −5 to 5 %
     - −0.06
     - −3.05
     - 4.03
   * - vds1_mv
     - ≥ 100 mV
     - 194.4
     - 111.6
     - 272.3
   * - ibulk_ua
     - ≤ 5 µA
     - < 1e−5
     - < 1e−5
     - 2.3e−4
   * - ibias_room_mv
     - none
     - 246.9
     - 156.0
     - 332.6
   * - ibias_error_pct
     - none
     - −1.39
     - −4.22
     - 0.16
   * - cell_ratio_pct
     - none
     - 1.35
     - 1.22
     - 3.86

Over the 30 fixed-seed mismatch samples of sign-off at tt, the σ of
mirror_error_pct is 3.30 % against 4 %. ``make stage-mc`` gives 2.95 % over
300 samples, close to the 3.1 % of the hand estimate.

DRC with the kit's KLayout decks finds no violation, and LVS matches 6
devices and 7 ports, with the bulk of every transistor on the inner ptap
net. The extracted netlist holds 89.5 fF of wiring.

Supply range
------------

The specification's supply runs from 0.57 to 0.63 V. ``signoff/stage.toml``
therefore has two rows of the project's own, vds1_supply and
mirror_error_supply, which run the bench at both ends at every corner. The
figures are from the same sign-off run and from ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - mirror_error_pct
     - vds1_mv
     - ibias_room_mv
     - cell_ratio_pct
   * - tt
     - 0.57 V
     - −0.49
     - 168.1
     - 215.2
     - 1.36
   * - tt
     - 0.63 V
     - 0.39
     - 220.8
     - 278.3
     - 1.43
   * - slow_cold
     - 0.57 V
     - −3.76
     - **85.3**
     - 121.6
     - 1.79
   * - slow_cold
     - 0.63 V
     - −2.51
     - 138.1
     - 188.3
     - 0.96
   * - fast_hot
     - 0.57 V
     - 2.94
     - 246.4
     - 301.8
     - 3.02
   * - fast_hot
     - 0.63 V
     - **5.33**
     - 298.2
     - 363.1
     - 4.94

Two figures miss, and both stand in ``signoff/pending``, so the sign-off
verdict is SIGNOFF OPEN. VDS of M1 is 85.3 mV at slow_cold and 0.57 V, and
the stage current is 5.33 % high at fast_hot and 0.63 V. Of that, 4.94 % is
the cell's own ratio and 0.37 % the bench mirror's. The passive
crossings (ss with bcs passives, ff with wcs passives) were not run, since
no DC current flows in RB1 and only the bulk current of a few pA flows in
RW1, so the resistor corners cannot move an operating point of this bench.

Limits of the replica
---------------------

MR2 carries 50 µA at the density of M2 but sits at a much lower VDS, so
with DIBL at L = 0.18 µm its VGS is higher than that of M2 and MR1 sits
below the VDS of M1. The offset is about 15 mV at tt and grows to about
50 mV at fast_hot (design review R3-9), and DIBL in M1 turns it into the
cell's own positive error (cell_ratio_pct). At fast_hot the well's forward bias and the low
threshold also put V(IBIAS) at only 0.27 V, so MR2 runs in triode. At
slow_cold the PMOS reference loses current instead, since it has only
about 150 mV of room. The stage current therefore stays within about
±4 % at 0.6 V, and both ends of the window grow as the supply moves.

The stack is also short of headroom at slow_cold. By the model's own
saturation voltage, VDS − VDSsat is −15.8 mV for M1 and −22.0 mV for MR1 at
0.6 V, and −44.2 mV and −48.6 mV at 0.57 V (``make stage-sweep``), although
VDS of M1 meets the 100 mV row at 0.6 V.

The two misses pull against each other. A wider M2 raises VDS of M1 at
0.57 V but lifts the mid net at fast_hot, where MR2 is already in triode.
``make stage-sweep`` runs the schematic with one device per finger over 216
sizings (M1 of 40 to 120 µm at L = 0.13 to 0.7 µm, M2 of 80 to 240 µm at
L = 0.13 to 0.25 µm, N = 8). Its devices split the mismatch as Magic's
extraction does, though each finger has diffusions of its own. Only 7 of
the sizings meet both rows at all three corners and both supply ends, all
with L(M1) = 0.7 µm, where fT is 1.66 GHz and gm 4.6 mS at tt, and none of
them keeps VDS above VDSsat everywhere. At 0.6 V alone, a positive
headroom comes with L = 0.35 µm only at a fast_hot error of 4.86 % or more.
In the same sweep the present sizing gives 4.15 % at fast_hot and 5.45 % at
fast_hot and 0.63 V, close to the extracted 4.03 % and 5.33 %.

A longer M1 does not remove the gain at 2.4 GHz. The review of this cell
(design review R3-4) put the cost of L = 0.7 µm at about 1.1 dB of NF and
1.4 dB of gain in an idealised first stage. The cell keeps L = 0.35 µm and
lists the two misses, because that trade belongs to the LNA's sizing
rather than to this cell.

The LNA will meet the same window, and two more effects will move its
stage current. LS adds its DC resistance to the source of M1, which the
replica does not see (about 0.6 % of stage current per ohm at slow_cold),
and the power row must count both replica branches at 50 µA and the
reference branch.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - What it runs
   * - ``make layout``
     - Draws ``build/gds/stage1.gds`` from ``cells/stage1.spice``, and the spiral cell
   * - ``make stage``
     - Draws ``build/gds/stage1.gds`` and runs ``signoff run signoff/stage.toml``
   * - ``make crossings``
     - The dc bench on the extracted cell at 0.57, 0.6 and 0.63 V at every corner
   * - ``make stage-mc``
     - The dc bench over 300 mismatch samples at tt
   * - ``make stage-sweep``
     - The sizing sweep of the schematic, into ``build/study/stage1_sweep.csv``
   * - ``make nmos-l``
     - The drain current of a 100 µm ``sg13_lv_nmos`` against L at tt and ss
