Array layout
============

The bit-cell array is drawn by ``layout/array.py`` with klayout.db and written to
``build/gds/array.gds`` by ``make layout``. The GDS is built, never committed.

Bit cell
--------

The cell is 4.30 um wide and 3.04 um tall (13.07 um2). Side q is drawn in the left half and side qb
is its mirror image, except for the two cross-coupling wires. Every diffusion runs vertically and
every gate is a horizontal poly line, so the wordline gates (N3, N4) and the NWL gates (P3, P4) are
single poly lines through the row. N+ is Activ outside pSD; no nSD is drawn.

.. image:: layout_cell.png

From the bottom edge up, the cell holds the bitline contact (shared with the row below), the
wordline gate, node A, the NWL gate, the storage node with the pull-down N1, and the P5 and P1
stack up to the vdd contact (shared with the row above). The 0.15 um wide pull-up stack and the
0.2 um wide pull-down widen to 0.3 um only at their contacts. The PMOS devices sit in a well in the
middle of the cell, and the NMOS devices at the two sides.

.. list-table::
   :header-rows: 1

   * - Layer
     - Direction
     - Nets
   * - GatPoly
     - horizontal
     - wl and nwl through the row, contacted to Metal1 at every column edge
   * - Metal1
     - horizontal
     - wl, nwl, vdd rail on the cell's top edge, local wires (a, q, qb)
   * - Metal2
     - vertical
     - bl, blb, vdd in the middle of the column, vss on the column edges
   * - Metal3
     - horizontal
     - vss rail in each tie row

Array
-----

Columns are mirrored in x and rows in y, so neighbours share the bitline contact, the vdd contact
and rail, and the wordline and vss contacts on the column edges. A tie row of 1.30 um is placed
below row 0, between rows 7 and 8, and above row 15. It holds a substrate tie on every column edge
(to the vss line on Metal2 and the vss rail on Metal3) and a well tie in every well (to the vdd
line on Metal2). The array is 68.80 um by 52.54 um (3615 um2). Shapes that reach past the cell
edges bring the sign-off figure ``array.area_um2`` to 3641 um2.

.. image:: layout_corner.png

Every N+ area lies within 12.63 um of a substrate tie, against the 20 um of LU.b (``make
layout-rules``, ``layout/rules.py`` on the array drawn by ``layout/array.py`` as of commit
4bb84f3: 832 N+ areas, 51 ties). A drawing of the first layout without the middle tie row gave
24.77 um; that drawing was not kept and was not run again.

Ports
-----

The port labels are on metal in the top cell, with the names of ``cells/array.sp``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - bl0 to bl15, blb0 to blb15
     - Metal2
     - bottom tie row
   * - wl0 to wl15, nwl0 to nwl15
     - Metal1
     - left end of each row
   * - vdd
     - Metal2
     - middle of column 0, bottom tie row
   * - vss
     - Metal3
     - rail of the bottom tie row

Checks
------

``signoff run signoff/array.toml`` runs the kit's DRC, the match against ``cells/array.sp``, the
extraction and the standby leakage row on the extracted array. ``make layout-rules`` runs
``layout/rules.py``, which measures the latch-up tie distance (LU.b) and the wide-line spacing
rules (M1.e, M1.f, M2.e to M5.f, TM2.bR) on the GDS and fails on a violation or an unreadable file.
No line in the array is wide enough for the wide-line rules to apply.

Wire capacitance
----------------

``make wire-caps`` extracts the array and prints the total capacitance of each line, counting every
capacitor on the line, to any net. The first cut estimated the wire for a 4.0 um by 2.4 um cell.

.. list-table::
   :header-rows: 1

   * - Line
     - First-cut estimate (fF)
     - Extracted (fF)
     - Largest neighbours in the extraction
   * - bl, blb
     - 6.53 (0.17 fF/um, 2.4 um a cell)
     - 14.7
     - vss and substrate 10.0 fF, wordlines 1.9 fF, vdd 1.8 fF
   * - wl
     - 12.80 (0.20 fF/um, 4.0 um a cell)
     - 23.6 to 25.1
     - nodes a and ab 8.8 fF, wordlines of the next rows 5.0 fF, bitlines 3.7 fF, nwl 2.9 fF
   * - nwl
     - 11.52 (0.18 fF/um, 4.0 um a cell)
     - 29.8
     - nodes q and qb 12.2 fF, nodes a and ab 8.8 fF, vss 3.4 fF

The bitlines are 52.5 um long (38.4 um in the estimate) and pass the tie rows. Gate capacitance is
in neither column. Note that the NWL line couples about 0.4 fF into each storage node of its row.
