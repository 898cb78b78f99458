Load spiral cell
================

``spiral_ld`` is one load-class spiral of the LNA with its guard ring. The
spiral is the kit's ``inductor2`` PCell (w = 10 µm, s = 2.1 µm, 4 turns,
247.66 µm outer size), and a ptap ring on Metal1, tied to VSS, surrounds
the PCell's PWell:block at 2.0 µm. The ring is broken once, through the
Metal1 and the ptap together, because a closed ring is a shorted turn
around the spiral. The cell settles three things that every spiral of the
LNA depends on: which PCell parameters draw a legal layout, how a spiral is
simulated when the kit ships no inductor model, and how a layout with
spirals is extracted when Magic cannot extract them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - A
     - TopMetal1
     - Terminal LA of the spiral, led out below the ring
   * - B
     - TopMetal1
     - Terminal LB of the spiral, led out below the ring
   * - VSS
     - Metal1
     - The guard ring and, through it, the substrate under the spiral

The schematic ``cells/spiral_ld.spice`` is written by hand. It carries one
call ``XL1 A B VSS inductor2 w=10u s=2.1u d=155.06u nr_r=4``, whose
parameters are those that the kit's KLayout LVS deck reports for the drawn
spiral. The third terminal is the substrate, which the deck extracts as
part of the device.

Choice of the spiral
--------------------

The rows are 4.5 to 5.5 nH and Q ≥ 8 at 2.4 GHz, and a self-resonance of
7.2 GHz or more, at tt, slow_cold and fast_hot. Q binds at fast_hot, where
the winding is 58 °C above the model's nominal temperature and its
resistance is 22 % higher. The spiral was chosen from the legal table
(below) as the one with the smallest outer size whose Q at 85 °C stays near
9 with the winding capacitance in place, and whose inductance with that
capacitance stays inside the row. The capacitance raises the apparent
inductance at 2.4 GHz by about 6 %, so the Wheeler value of 5.02 nH is
placed below the middle of the row.

.. list-table::
   :header-rows: 1

   * - w, s, turns (µm, µm)
     - Outer size (µm)
     - L, Wheeler (nH)
     - Q at 2.4 GHz, 27 °C
     - Q at 2.4 GHz, 85 °C
   * - 10, 2.1, 4 (chosen)
     - 247.7
     - 5.02
     - 10.18
     - 9.28
   * - 8, 2.1, 4
     - 231.7
     - 5.14
     - 8.52
     - 7.78
   * - 10, 2.1, 3
     - 303.4
     - 4.72
     - 10.06
     - 9.16
   * - 12, 2.1, 3
     - 315.4
     - 4.61
     - 11.60
     - 10.56

The Q figures are those of the model without capacitance
(``kasol.inductor.quality``). No legal spiral of 4.7 to 5.3 nH reaches a Q
of 10 at 85 °C below 300 µm, since a 5 nH spiral has about 3.7 Ω of DC
resistance in any legal drawing of that size, and the skin effect doubles
it at 2.4 GHz.

Legal spiral table
------------------

The PCell clamps its inner diameter d to a minimum that depends on w, s and
the turns, and for some parameter sets it draws vertices off the 5 nm grid
and edges at odd angles, which fail the kit's DRC (w = 5 µm, s = 2.1 µm and
2 turns at the default d, for example). ``python -m kasol.spiral_table``
(``make spiral-table``, about a minute) draws every set of w = 3, 4, 5, 6, 7,
8, 10 and 12 µm, s = 2.1 and 3 µm, 1 to 8 turns, and d from the PCell's
minimum in steps of 5 µm up to an outer size of 320 µm. It keeps the sets
whose shapes on every layer lie on the grid with only 0, 45 and 90 degree
edges, once for each drawn geometry. The last run drew 5593 sets, found 4658
legal and kept 3779 distinct drawings in ``models/inductor2_legal.csv``.

Each row gives the d to ask the PCell for (``d_asked_um``) and the d that it
draws (``d_um``), which is what the schematic must carry. The deck reports
d as the outer size less 2 (n − 1) s + 2 n w, with s as it measures it. For
this spiral it measures s = 2.097 µm against 2.1 µm drawn, which moves d by
less than 0.02 µm. The layout script reads the spiral from the schematic,
looks its row up in the table, asks the PCell for ``d_asked_um`` and stops
with an error when the drawn d differs from the schematic's. The table
check covers grid and angles only. Other rules of the kit's DRC are judged
by sign-off on the built cell.

Lumped model
------------

The kit ships no inductor model, so ``models/inductor2.lib`` holds the
project's subcircuit ``inductor2 LA LB SUB`` with the parameters w, s, d and
nr_r. It is RDC in series with RSKIN ∥ LSKIN and the main inductor LMAIN.
Every constant is stated in the file with its source, and
``kasol/inductor.py`` computes the same values in Python.

* L is the modified Wheeler formula for an octagonal spiral with K1 = 2.25
  and K2 = 3.55 (Mohan et al., *Simple Accurate Expressions for Planar
  Spiral Inductances*, coefficient table of the modified Wheeler
  expression), from the outer and inner diameters that the PCell draws.
* RDC adds the TopMetal2 turns at 11 mΩ/sq, the TopMetal1 leads and
  underpasses at 18 mΩ/sq (SG13G2 Process Specification, section 2.13) and
  the TopVia2 arrays at 1.1 Ω per via (section 2.14). For this spiral that
  is 2.94 + 0.41 + 0.35 = 3.70 Ω at 27 °C. The resistors carry the
  sheet-resistance temperature coefficients of section 2.13.
* The skin effect follows the closed form F = (t/δ) / (1 − exp(−t/δ)) with
  t = 3.0 µm (section 2.16). F is 2.01 at 2.4 GHz. RSKIN and LSKIN are
  fitted so that the series resistance is F·RDC at 2.4 GHz and at 4.8 GHz,
  and LMAIN is lowered so that the series inductance at 2.4 GHz is the
  Wheeler value.

The winding's capacitance to the substrate is not in the model, because
the extraction adds it. ``kasol.inductor.winding_capacitance`` estimates
it from the winding's TopMetal2 area at 3.233 aF/µm² (the kit's Magic
technology) and its outline at 5.0 aF/µm. The hand equations use the
estimate for the search's starting point; the search's batch decks and the
sign-off benches of the schematic hold no winding capacitance. The outline
figure is fitted to Magic's own extraction of three drawn spirals, which it
follows within 3 %.

``tests/test_inductor.py`` compares, for w = 5 µm, s = 2.1 µm, d = 84.8 µm and
3 turns, the ngspice model, the Python twin and a hand calculation written
out in the test. The three agree within 1e−6 on L, on RDC at 27 °C and
85 °C, and on R and X at 2.4 GHz. ``tests/test_extract.py`` compares the
capacitance estimate with Magic on two drawn spirals (within 3 %).

Layout
------

``kasol/layout/spiral_ld.py`` places the PCell and draws the ring and the
ports (``make spiral-layout``). The cell is 313.78 µm × 317.73 µm
(99,697 µm²), most of it the PWell:block, which reaches 30 µm beyond the
winding.

The ring is 1.0 µm of ptap (Activ, pSD, a row of contacts and Metal1) at
2.0 µm from the PWell:block's outline. It follows the block's bounding box,
so it is 2.0 µm from the four straight sides and farther from the diagonal
ones. Its one gap, 2.0 µm wide, is in the middle of the bottom side, between
the two leads. VSS is labelled on the ring at its lower left corner.
A and B leave the PCell's TopMetal1 pins on stubs of the pins' width that
cross the ring and end 4 µm below it.

``rules/guard_ring.py`` judges every spiral of a built layout: a ptap ring
with Metal1 whose nearest edge lies 2.0 to 3.0 µm from the PWell:block,
broken exactly once in both the Metal1 and the ptap, and on a net labelled
VSS. It also traces the nets of every conducting layer from Activ and
GatPoly to TopMetal2, and fails any net that closes a loop around the
spiral within 50 µm of the PWell:block, such as a ring whose gap is
bridged on Metal2. Loops farther out (a power ring around the whole block,
for example) still couple to the spiral and are left to the LNA's own
study. Ring pieces of a neighbouring spiral are assigned to the nearer
block, so rings 1 µm apart pass, while touching rings fail. ``make rules``
runs the check on every GDS in ``build/gds``. The planted fault
``guard_ring`` deletes the ring in the layout script, and the check must
then fail with "no guard ring".

Extraction
----------

Magic cannot extract ``inductor2``, so ``python -m kasol.extract``
(``make spiral-extract``) writes ``build/extracted/spiral_ld.spice``, which
``signoff/spiral.toml`` names as the cell's extracted netlist.

1. The GDS is copied with each spiral cell cut down to its two terminal
   pads, labelled LA and LB. Magic extracts R and C of the copy with the pad
   cells marked ``LEFview``, so each spiral becomes a black-box call.
2. Each distinct spiral cell is extracted alone, and the capacitance of its
   winding to the substrate is read. The whole layout cannot serve, since a
   winding shorts its two ends there.
3. Each black-box call is replaced by an ``inductor2`` call with the drawn
   parameters, and the winding's capacitance is split equally between its
   two terminals.

The script stops with an error when any conductor other than the spiral's
own lies inside a spiral's IND area (only TopMetal1 over the PCell's own
pins is allowed there), because a via from a lead to a turn shorts part of
the winding and neither Magic nor the kit's LVS deck sees it. It also stops
when the substrate node is not a port of the cell, which happens when no
substrate tie reaches a port.

For this cell the winding holds 93.92 fF and the wiring 1.72 fF, 95.63 fF in
all, against 95.62 fF that Magic finds on the whole layout in the same run. The netlist has
no wire resistance, because Magic ties each lead's far end to the pad
cell's terminal, and the lead's resistance (about 14 mΩ) comes out as a
resistor from a net to itself, which the script leaves out.

Testbench
---------

``benches/spiral_z.sp`` drives A with an AC current of 1 A, with B and VSS
on ground, so V(A) is the impedance. It sweeps 0.1 to 100 GHz at 400 points
per decade and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - l_nh
     - Im(Z) / ω at 2.4 GHz, in nH
   * - q
     - Im(Z) / Re(Z) at 2.4 GHz
   * - srf_ghz
     - The first frequency where Im(Z) crosses zero, in GHz

Results
-------

The figures below are from the extracted netlist of ``signoff run
signoff/spiral.toml``, which ``make test`` runs in CI. The binding rows
pass at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - l_nh
     - 4.5 to 5.5 nH
     - 5.302
     - 5.226
     - 5.356
   * - q
     - ≥ 8
     - 9.62
     - 11.29
     - 8.76
   * - srf_ghz
     - ≥ 7.2 GHz
     - 10.49
     - 10.50
     - 10.48

As a hand check at tt, the model's 5.015 nH with 47.8 fF at A gives
5.015 / (1 − ω²LC) = 5.30 nH at 2.4 GHz, Q = 10.18 × (1 − ω²LC) = 9.63,
and a resonance of 10.3 GHz with the Wheeler inductance.

The kit's corner libraries carry no metal sheet resistance, so the three
corners move the winding's resistance by temperature alone. The model
therefore reads the sheet and via resistances from the parameters
``rsh_tm2``, ``rsh_tm1`` and ``r_tv2``, which it sets to their targets, and
``signoff/spiral.toml`` has a row of the project's own, quality_metal,
which runs the bench again with all three at the maxima of the SG13G2
Process Specification (14.5 mΩ/sq, 21 mΩ/sq and 2.2 Ω). The bench prints
the values that it ran with (``tm2_mohm``, ``tm1_mohm``, ``tv2_ohm``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - q, metal at its maxima
     - ≥ 8
     - **7.61**
     - 9.01
     - **6.88**

This row misses at tt and fast_hot and stands in ``signoff/pending``, so the
cell's verdict is SIGNOFF OPEN. No legal spiral of 4.5 to 5.5 nH up to an
outer size of 320 µm reaches a Q of 8 at 85 °C with the metal at its
maxima. The miss lies within the uncertainty of the model (see Limits of
the model).

DRC with the kit's KLayout deck finds no violation, and LVS, which
sign-off runs with the kit's KLayout deck for a cell with a spiral, matches
one device and three ports.

Limits of the model
-------------------

The rows are met on the model, and the model leaves out three losses that
no tool here measures: the substrate's eddy and displacement currents, the
proximity effect between turns, and the loss of the guard ring. The
skin-effect form is one-dimensional. A slab that carries current on both
faces would give a much smaller factor, so the form may overstate the loss,
while the omitted effects understate it.

A review of the cell (design review R4-2, R4-3 and R4-8) compared the model
with a filament calculation of the drawn path. The filament sum gives
4.64 nH at DC against the Wheeler value of 5.02 nH, and a PEEC solve of
the four turns gives a resistance at 2.4 GHz of 1.50 times the DC value,
against the model's 2.01. With both in place of the model's values, the
bench gave L = 4.72 to 4.79 nH, a Q of 11.02 at fast_hot, and 8.68 with the
metal at its maxima. The capacitance between turns and where the leads and
underpasses cross them is in no netlist. By hand it is 7 to 19 fF across
the winding, which would lower the resonance to 8.9 to 9.8 GHz. None of
these figures comes from a field solver, and one EM run of the cell with its
ring would settle them.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - What it runs
   * - ``make spiral-layout``
     - Draws ``build/gds/spiral_ld.gds`` from ``cells/spiral_ld.spice``
   * - ``make spiral-extract``
     - ``python -m kasol.extract`` on it, into ``build/extracted/spiral_ld.spice``
   * - ``make rules``
     - The guard-ring check on every built layout
   * - ``make spiral``
     - All of the above and ``signoff run signoff/spiral.toml``
   * - ``make spiral-table``
     - Redraws every candidate spiral into ``models/inductor2_legal.csv``
