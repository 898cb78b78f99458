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

The cell holds exactly the stage-1 devices of the LNA. Its schematic
``cells/stage1.spice`` is generated: ``kasol netlist wsn-0v6-fbb`` renders it
from ``templates/stage1.spice.j2`` and ``designs/wsn-0v6-fbb/sizing.toml``,
the sizing that the search chose (trial 94 of 480, *Sizing search*), and
renders ``cells/lna.spice`` and ``cells/bias_ref.spice`` from the same file.
You change the cell by changing the sizing, never by editing the schematic.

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
     - Source of M1; in the LNA and in the testbench it meets LS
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
     - Replica current sunk into the cell. In the LNA it is stage 1's share
       of the output of ``bias_ref``, 40.8 µA at tt, 26.6 µA at slow_cold
       and 58.8 µA at fast_hot. The stage draws N = 12 times as much

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - Size
   * - M1
     - sg13_lv_nmos
     - 132.96 µm / 0.36 µm, 24 fingers of 5.54 µm
   * - M2
     - sg13_lv_nmos
     - 301.8 µm / 0.21 µm, 60 fingers of 5.03 µm, drawn in two rows of 30
   * - MR1
     - sg13_lv_nmos
     - 11.08 µm / 0.36 µm, 2 fingers of 5.54 µm (N = 12)
   * - MR2
     - sg13_lv_nmos
     - 25.15 µm / 0.21 µm, 5 fingers of 5.03 µm
   * - RB1
     - rppd
     - 0.5 µm × 87.13 µm, 44.4 kΩ
   * - RW1
     - rppd
     - 0.5 µm × 46.97 µm, 24.0 kΩ

The layout script reads every size from the schematic.

Sizing
------

The sizes are the search's, and the stage-1 share of IBIAS and N times that
share follow the reference over the corners. The shares below are the
``ibias1_ua`` figures that ``sizing.toml`` holds for each point.

.. list-table::
   :header-rows: 1

   * - Point
     - IBIAS of stage 1 (µA)
     - N · IBIAS (µA)
   * - tt
     - 40.81
     - 489.7
   * - slow_cold
     - 26.61
     - 319.3
   * - fast_hot
     - 58.83
     - 705.9

The search holds the cell's own rows as constraints at tt, slow_cold and
fast_hot (each stage within ±5 % of N times its replica, VDS of M1 at
100 mV or more) and keeps VDS − VDSsat of M1 and MR1 at or above zero at
every point. Four considerations of the cell lie behind these ranges.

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
of MR1. The search therefore keeps L of M1 at 0.35 µm or more
(*Hand equations*), and it chose 0.36 µm.

*Width of M2.* VDS of M1 is VDD − VGS(M2), and it must stay at 100 mV or
more at slow_cold and 0.57 V. M2 is 2.27 times as wide as M1 at
L = 0.21 µm, which holds VGS(M2) low at slow_cold. A wider M2 also lifts
the mid net at fast_hot, where the replica's own error is largest (see
Limits of the replica).

*Replica ratio N.* With Pelgrom scaling and the kit's AVT of 3.9 mV·µm (the
lv NMOS mismatch parameter ``delvto_mm``), the spread of the stage current
is

   σ(I)/I ≈ (gm/Id) · AVT · √((1 + N) / (W1 · L1))

so a larger N costs spread unless M1 grows with it. N = 12 is the top of
its range in the search. With W1 · L1 = 47.9 µm², sign-off measures a
spread of 2.46 % over its 30 samples, under the 4 % row.

*Bias resistors.* ``kasol netlist`` draws RB1 and RW1 as rppd 0.5 µm wide
at the length that gives the sizing's ``rb_kohm`` and ``rw_kohm`` at
res_typ. RB1 keeps the RF at G off the replica, and RW1 feeds VB to the
well. At RF the well is held near VDD by its junction to the nBuLay and
the NWell ring (about 0.5 pF by the kit's isolbox model), which Magic's
extraction leaves out.

*Testbench reference.* The bench mirror is 400 µm / 2 µm in 40 fingers, so
it runs near weak inversion and needs little room. It still loses 2.66 % of
its current at slow_cold with 203.5 mV of room (ibias_error_pct below),
which is nearly all of mirror_error_pct there.

Layout
------

``kasol/layout/stage1.py`` draws the cell with the kit's SG13_dev PCells and
writes ``build/gds/stage1.gds`` (``make layout``). The cell covers
2019.1 µm² (``stage1.area_um2`` of ``signoff run signoff/stage.toml`` on
2026-12-24).

M1 and the two rows of M2 form the left column, and MR1 and MR2 the right
column, so each replica sits beside its signal device at the same height.
M2 is split into two rows of equal finger width, and an odd finger goes to
the lower row, so the script takes any finger count of two or more. Every
device has its gates joined by a contacted poly bar below its Activ.
Alternate strips run up to a Metal1 bus, and the others carry a column of
Via1 to a Metal2 plate over the device. The gate bus of M1 is tied along
its length to a Metal2 strap, and G leaves on a 0.8 µm line. The resistance
of the poly fingers themselves (about 1.5 Ω by hand at 7 Ω per square,
contacted at one end) is in no simulation, since the models run without
their RF gate network and Magic extracts no poly resistance. The sources of
M1 and MR1 have Metal2 plates of their own that leave the well at full
width, because every ohm in the source of M1 moves the stage current and
Magic's extraction counts 9 Ω for a single Via1 (the ihp-sg13g2 Magic
technology, extract section). The source vias of M1 stop short of its top,
so that its plate keeps the wide-line space to the mid plate above. The
nets mid and rmid are single Metal2 plates over each column.

The isolation is drawn by hand: an nBuLay rectangle, a 2 µm NWell ring with
an ntap ring on VDD, and an inner ptap ring that carries the bulk net. RB1
lies below the well and RW1 above it, inside an outer ptap ring on VSS.
Each is folded into an odd number of straight rppd rows of nearly equal length,
stacked away from the well and clear of the G line, and joined in Metal1 at
alternate ends, so only the two free ends carry a Via1. The script adds two
rows at a time until the rows fit beside the well. In the present drawing
RB1 and RW1 take three rows each. Every port leaves on Metal2 (IBIAS on
Metal3) and is labelled at the cell edge. The layout script stops with an
error when the schematic lacks a device, holds a garbled size, gives M2
fewer than two fingers, has a resistor that does not fold into rows of at
least 2 µm, or asks for a PCell or a parameter that the library does not
have.

Testbench
---------

``benches/stage_dc.sp`` ties D to VDD, places LS of the sizing between S and
VSS as in the LNA (``models/inductor2.lib``), and feeds VB from 0.3 V. IBIAS
comes from the kit PMOS mirror, whose reference is a behavioural source.
The bench reads its currents, N and LS from
``designs/wsn-0v6-fbb/stage.spice``, which ``kasol netlist`` writes from the
sizing's points. The source takes the share of the corner nearest the
bench temperature (slow_cold below −6.5 °C, fast_hot above 56 °C, tt in
between). An earlier bench fed one current at every corner, and the stage
bench then disagreed with the LNA, which carries about two thirds of its tt
current at slow_cold (design review R9-3). The bench prints the figures
below.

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
   * - iref_ua
     - The reference current that the run took

Results
-------

The figures below are from the extracted netlist (``parasitics = "rc"``) of
``signoff run signoff/stage.toml`` on 2026-12-24, which ``make test`` runs
in CI. ibias_room_mv, ibias_error_pct, cell_ratio_pct and iref_ua have no
row, and the bench prints them in the same runs
(``build/signoff/stage/spec/dc/CORNER/run.log``). ibulk_ua at tt and
slow_cold is a few pA or less and changes from run to run at that level.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - mirror_error_pct
     - −5 to 5 %
     - −0.81
     - −2.61
     - 3.12
   * - vds1_mv
     - ≥ 100 mV
     - 251.5
     - 179.7
     - 313.5
   * - ibulk_ua
     - ≤ 5 µA
     - 3.9e−6
     - 1.8e−7
     - 3.2e−4
   * - ibias_room_mv
     - none
     - 273.6
     - 203.5
     - 331.0
   * - ibias_error_pct
     - none
     - −0.97
     - −2.66
     - 0.07
   * - cell_ratio_pct
     - none
     - 0.16
     - 0.05
     - 3.05
   * - iref_ua
     - none
     - 40.81
     - 26.61
     - 58.83

Over the 30 fixed-seed mismatch samples of sign-off at tt, the σ of
mirror_error_pct is 2.46 % against 4 %. ``make stage-mc`` has not been run
on this sizing. On the earlier hand-written drawing it gave 2.95 % over 300
samples.

DRC with the kit's KLayout decks finds no violation, and LVS matches 6
devices and 7 ports, with the bulk of every transistor on the inner ptap
net. The extracted netlist holds 150.7 fF of wiring in 553 resistors.

Every row of the run passed. Its verdict was SIGNOFF FAIL only because
``signoff/pending`` still listed the two supply-end rows below, under which
nothing failed any more. Both rows, and ``kasol:stage_headroom`` with them,
have since left ``signoff/pending``.

Supply range
------------

The specification's supply runs from 0.57 to 0.63 V. ``signoff/stage.toml``
therefore has two rows of the project's own, vds1_supply and
mirror_error_supply, which run the bench at both ends at every corner. The
figures are from the same sign-off run.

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
     - −1.37
     - 225.0
     - 242.4
     - −0.05
   * - tt
     - 0.63 V
     - −0.19
     - 277.9
     - 304.6
     - 0.48
   * - slow_cold
     - 0.57 V
     - −3.30
     - 153.1
     - 172.4
     - −0.06
   * - slow_cold
     - 0.63 V
     - −1.99
     - 206.3
     - 234.6
     - 0.19
   * - fast_hot
     - 0.57 V
     - 1.75
     - 287.6
     - 300.6
     - 1.93
   * - fast_hot
     - 0.63 V
     - 4.61
     - 339.5
     - 361.1
     - 4.31

Both rows hold at every corner. The least VDS of M1 is 153.1 mV at
slow_cold and 0.57 V, and the largest error is 4.61 % at fast_hot and
0.63 V, of which 4.31 % is the cell's own ratio and 0.29 % the bench
mirror's. The passive crossings (ss with bcs passives, ff with wcs
passives) were not run, since no DC current flows in RB1 and only the bulk
current of a few pA flows in RW1, so the resistor corners cannot move an
operating point of this bench. LS carries the stage current, but its
winding metal has no corner in the kit, and the LNA's own metal rows cover
it (*LNA benches*).

Limits of the replica
---------------------

MR2 carries IBIAS at the current density of M2 but sits at a much lower
VDS, so with DIBL its VGS is higher than that of M2 and MR1 sits below the
VDS of M1 (design review R3-9). DIBL in M1 turns that offset into the
cell's own positive error (cell_ratio_pct), which grows with temperature
and supply, from 0.16 % at tt to 3.05 % at fast_hot and 4.31 % at fast_hot
and 0.63 V. At fast_hot the well's forward bias and the low threshold also
put V(IBIAS) at only 0.27 V. At slow_cold the cell's own error is small,
and the PMOS mirror of the bench loses current instead (−2.66 % at 0.6 V,
−3.25 % at 0.57 V). The stage current therefore stays between −3.3 % and
+4.6 % over the corners and the supply range.

The bench places LS at S, so its winding resistance degenerates M1 but not
MR1, as in the LNA, and that offset is inside every figure above. In the
LNA the headroom of the stack is positive at every point of the search.
The chosen sizing's ``sizing.toml`` gives VDS − VDSsat of 69.2 mV for M1
and 60.3 mV for MR1 at slow_cold, and 42.6 mV and 35.3 mV at slow_cold and
0.57 V.

The earlier hand-written drawing (M1 80 µm / 0.35 µm in 16 fingers,
M2 120 µm / 0.18 µm, N = 8, fed 50 µA at every corner) missed both
supply-end rows, with 85.3 mV at slow_cold and 0.57 V and 5.33 % at
fast_hot and 0.63 V. By the model's saturation voltage its M1 and MR1 had
−15.8 mV and −22.0 mV of VDS − VDSsat at slow_cold and 0.6 V
(``make stage-sweep``). That sweep still runs the earlier drawing's
geometry with one device per finger over 216 sizings (M1 of 40 to 120 µm
at L = 0.13 to 0.7 µm, M2 of 80 to 240 µm at L = 0.13 to 0.25 µm, N = 8,
50 µA). Only 7 of them met both supply-end rows, all with
L(M1) = 0.7 µm, where the review put the cost at about 1.1 dB of NF and
1.4 dB of gain in an idealised first stage (design review R3-4). The
present sizing meets both rows at L(M1) = 0.36 µm with a wider M2, a larger
N and the bench current that follows ``bias_ref``.

The power of the stage is judged in the LNA, whose benches count both
replica branches and the reference itself (*LNA benches*).

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - What it runs
   * - ``make netlist``
     - Renders ``cells/stage1.spice`` and ``designs/wsn-0v6-fbb/stage.spice``
       from the sizing, with the LNA and ``bias_ref`` (``kasol netlist``)
   * - ``make layout``
     - Draws ``build/gds/stage1.gds`` from ``cells/stage1.spice``, and the
       spiral and ``bias_ref`` cells
   * - ``make stage``
     - Draws ``build/gds/stage1.gds`` and runs ``signoff run signoff/stage.toml``
   * - ``make crossings``
     - The dc bench on the extracted cell at 0.57, 0.6 and 0.63 V at every corner
   * - ``make stage-mc``
     - The dc bench over 300 mismatch samples at tt
   * - ``make stage-sweep``
     - The sizing sweep of the earlier drawing's schematic, into
       ``build/study/stage1_sweep.csv``
   * - ``make nmos-l``
     - The drain current of a 100 µm ``sg13_lv_nmos`` against L at tt and ss
