Crossings
=========

The sign-off corners move the devices, the MIM capacitor, the supply and the temperature together.
The crossings in ``benches/crossings.toml`` pair them in the other directions that the
specification's ranges allow, for the block benches. They are run by ``make crossings`` and are not
part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - MIM and resistors
     - vdd (V)
     - Temperature (C)
   * - ff_hot_low
     - ff
     - bcs (low)
     - 1.08
     - 85
   * - ff_cold_high
     - ff
     - bcs (low)
     - 1.32
     - -20
   * - ff_cap_high
     - ff
     - wcs (high)
     - 1.32
     - -20
   * - ss_cap_low
     - ss
     - bcs (low)
     - 1.08
     - -20

A row with ``at`` sweeps vdd and temperature at every corner, so the supply and temperature of a
crossing apply only to benches whose rows carry no sweep. The NWL rows sweep both, so for the
``nwl`` bench a crossing stands for its devices and capacitor corner at all four points, and
ff_hot_low and ff_cold_high give the same runs.

NWL bootstrap
-------------

Run (commit a1ec18b, with the bench's 10 ps step limit under a truncation tolerance of 1)::

   signoff sim -j 6 --samples 0 benches/crossings.toml nwl \
       --corner ss_cap_low,ff_hot_low,ff_cold_high,ff_cap_high

The wordline driver, decoder and cells are schematic. The row and bitline loads in the bench are
the extracted wire capacitances of the drawn array, lumped. Each figure is the worse of the row
read holding 0s and holding 1s. The rows are: oxide at most 1.65 V, NWL at most -0.2 V and read
current at least 3.5 uA. The rows sweep vdd and temperature at each crossing, so ff_cold_high
gives the same runs as ff_hot_low and is not repeated in the table.

.. list-table::
   :header-rows: 1

   * - Devices, MIM
     - vdd (V)
     - Temperature (C)
     - Oxide (V)
     - Lowest NWL (V)
     - Read current (uA)
   * - ff, bcs
     - 1.08
     - -20
     - 1.329
     - -0.249
     - 10.19
   * - ff, bcs
     - 1.08
     - 85
     - 1.322
     - -0.242
     - 11.30
   * - ff, bcs
     - 1.32
     - -20
     - 1.616
     - -0.295
     - 22.33
   * - ff, bcs
     - 1.32
     - 85
     - 1.608
     - -0.288
     - 21.26
   * - ff, wcs
     - 1.08
     - -20
     - 1.340
     - -0.260
     - 10.73
   * - ff, wcs
     - 1.08
     - 85
     - 1.332
     - -0.252
     - 11.71
   * - ff, wcs
     - 1.32
     - -20
     - 1.630
     - -0.310
     - 23.25
   * - ff, wcs
     - 1.32
     - 85
     - 1.621
     - -0.301
     - 21.85
   * - ss, bcs
     - 1.08
     - -20
     - 1.341
     - -0.260
     - 3.81
   * - ss, bcs
     - 1.08
     - 85
     - 1.334
     - -0.253
     - 5.21
   * - ss, bcs
     - 1.32
     - -20
     - 1.628
     - -0.308
     - 11.82
   * - ss, bcs
     - 1.32
     - 85
     - 1.621
     - -0.300
     - 12.43

Every row holds at every crossing. The margins are small at three points: the oxide at ff devices
with the MIM high, 1.32 V and -20 C (20 mV), the read current at ss devices with the MIM low,
1.08 V and -20 C (0.31 uA), and the NWL level at ff devices with the MIM low, 1.08 V and 85 C
(42 mV). The kick depth still scales with vdd, so the oxide at 1.32 V and the read current at
1.08 V remain the two ends of one window. The sign-off corners themselves put the oxide highest at
ss devices with the MIM high, 1.32 V, -20 C (1.641 V, ``signoff sim`` of the nwl bench at ss on
the same commit).

Read current spread
-------------------

Run (commit a1ec18b, with the bench's 10 ps step limit under a truncation tolerance of 1)::

   signoff sim -j 5 benches/crossings.toml nwl --corner ss --samples 30

Thirty fixed-seed mismatch samples of the ``nwl`` bench at ss (MIM wcs, 1.08 V, -20 C), schematic,
against mean minus 3 sigma of at least 3.5 uA. Every sample ran (on commit d529d9a samples 15 and
16 had stopped at their operating point, and its figures were over the other 28).

.. list-table::
   :header-rows: 1

   * - Samples
     - Mean (uA)
     - Sigma (uA)
     - Mean minus 3 sigma (uA)
     - Lowest sample (uA)
   * - 30 of 30
     - 3.956
     - 0.200
     - 3.357
     - 3.585
   * - 28 of 30, commit d529d9a
     - 3.828
     - 0.206
     - 3.210
     - 3.421

The row is missed. Without mismatch the same point gives 4.09 uA, so the kick depth that the oxide
row allows does not cover the mismatch of the access chain.

Margins, offset and leakage
---------------------------

Run (the block part of ``make crossings``; snm and write_margin again after their kick step
changed, at commit e6843e0)::

   signoff sim -j 3 --out build/crossings/blocks --samples 8 benches/crossings.toml \
       nwl snm write_margin sa_offset leakage --corner ff_hot_low,ff_cold_high,ff_cap_high,ss_cap_low
   signoff sim -j 1 --samples 8 benches/crossings.toml snm write_margin \
       --corner ff_hot_low,ff_cold_high,ff_cap_high,ss_cap_low

Each statistic is over 8 fixed-seed mismatch samples, against the 40 (snm and write margin) and 30
(offset) of the sign-off rows, so these figures show the trend and not the sign-off statistic. The
snm and write-margin rows sweep temperature, so they ran at -20 and 85 C with the crossing's
devices, capacitors and supply. The offset and leakage rows carry no sweep and ran at the
crossing's own supply and temperature. The bit cell, wordline driver, sense amplifier and output
latch are schematic; the leakage bench simulates the extracted array.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Read SNM, mean minus 3 sigma, -20 / 85 C (mV)
     - Write margin, mean minus 3 sigma, -20 / 85 C (mV)
     - Offset sigma (mV)
     - Mean offset (mV)
     - Standby leakage a bit (nA)
   * - ff_hot_low
     - 222.8 / 167.8
     - 537.5 / 512.7
     - 14.23
     - -4.22
     - 0.475
   * - ff_cold_high
     - 241.5 / 180.0
     - 632.5 / 611.9
     - 14.40
     - -4.49
     - 0.039
   * - ff_cap_high
     - 236.9 / 176.7
     - 635.2 / 614.8
     - 14.40
     - -4.49
     - 0.039
   * - ss_cap_low
     - 261.6 / 233.7
     - 483.3 / 540.4
     - 15.67
     - -3.87
     - 0.0018

Every row holds (read SNM at least 120 mV, write margin at least 100 mV, offset sigma at most
20 mV, mean offset within 5 mV, leakage at most 1 nA). The lowest read SNM of any run is at ff
devices, 1.08 V and 85 C (167.8 mV), below the 208 mV of the sign-off row, which holds ss, sf
and fs only. The mean offsets near
-4 mV are those of the same eight samples at every crossing: with a sigma of about 14 mV the mean
of eight samples has a standard error of about 5 mV, and the 30 samples of the sign-off runs give
-0.37 to -0.75 mV. The stretch row on leakage against a 6T cell is specified at tt only; at the
crossings the ratio runs from 8% (ff, 85 C) to 121% (ss, -20 C, where both cells leak under
2 pA a bit).


Macro
-----

Run (the macro part of ``make crossings``, commit d529d9a, with ff_cap_high run as two runs of
its own, ``--at temp=-20`` and ``--at temp=85``)::

   signoff sim -j 4 --out build/crossings/macro benches/crossings.toml macro \
       --corner ff_hot_low,ff_cap_high,ss_cap_low

The macro bench writes and reads the checkerboard and its inverse at 100 MHz at the production
code, with the extracted array and the schematic periphery, at the 100 ps step limit of the
sign-off runs. Its access-time row sweeps temperature at the crossing's supply, so each crossing
ran at -20 and 85 C with its devices and capacitor corner. ff_cold_high is the sign-off ff corner
at -20 C, which the CI run of the same commit gives as 1.573 ns and 368.2 mV with no read error,
so it was not run again.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Temperature (C)
     - Read errors
     - Access (ns)
     - Differential at sense enable (mV)
   * - ff_hot_low
     - -20
     - 0
     - 2.306
     - 219.8
   * - ff_hot_low
     - 85
     - 0
     - 2.365
     - 272.2
   * - ff_cap_high
     - -20
     - 0
     - 1.574
     - 380.8
   * - ff_cap_high
     - 85
     - 0
     - 1.708
     - 392.9
   * - ss_cap_low
     - -20
     - 0
     - 3.829
     - 129.0
   * - ss_cap_low
     - 85
     - 0
     - 3.883
     - 202.4

Every row holds (no read error, access at most 4.0 ns, differential at least 100 mV). The MIM low
corner costs the slow read 12.6 mV at sense enable against the sign-off ss corner at -20 C
(141.6 mV, MIM high), where the first cut read 96.3 mV.

The crossings above ran on commit d529d9a, before the delay line was entered at the code's tap
and before the benches' integration settings changed; they were not run again on the present
tree with ``make crossings``.

MIM-low crossing at codes 1 and 2
---------------------------------

Run: 15 ns copies of the ss, -20 C macro deck of the CI run of commit 6cc8168 (extracted array,
trapezoidal integration at a truncation tolerance of 0.5, 400 ps step limit), with the kit's
``cap_bcs``, ``res_bcs`` and ``hbt_bcs`` corners in place of the ``wcs`` ones and the trim code set
in the deck, at 1.08 V and -20 C. Each copy runs the first read, of word 1 from the worst
inner-node state. The access time is the clk pin to dout1, and the differential the smaller of
columns 0 and 1 at sense enable. The last column is the same copy with the MIM high (the ss
corner itself), and the last two rows are the same runs on commit b532c3c, before the replica
repair, at a 100 ps step limit.

.. list-table::
   :header-rows: 1

   * - Code
     - Access (ns)
     - Differential at sense enable (mV)
     - Same code at ss, MIM high (mV)
   * - 1
     - 3.532
     - 111.1
     - 121.3
   * - 2
     - 3.677
     - 123.2
     - 135.2
   * - 1, b532c3c
     - 3.569
     - 106.2
     - 117.6
   * - 2, b532c3c
     - 3.709
     - 117.8
     - 131.3

Codes 1 and 2 both carry at least 100 mV with the MIM low. Only the first read ran; the rest of
the macro pattern at this crossing was not run on the present tree.
