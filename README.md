# sourdine-ram

sourdine-ram is a 16-word by 16-bit synchronous SRAM hard macro for IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, -20 to 85 C). It holds an accelerator's context through sleep: with the clock
stopped and the bitlines precharged, the array leaks well under 1 nA per bit at the fast corner.
The bit cell is the decoupled 10T cell described in *The Design of Low Leakage SRAM Cell with High
SNM* (Yan, Wang and Hou), section 2.3. Its read path runs through an NMOS access device and a PMOS
decoupling device in series, and the PMOS gate line (NWL) is bootstrapped below ground during an
access to win back the headroom that the decoupling device costs. The kick is bounded so that no
thin-oxide device sees more than 1.65 V.

Every block is a hand-written SPICE subcircuit. The bit-cell array is drawn (`layout/array.py`),
and every macro bench simulates its extraction, with the periphery at schematic level. The
periphery is not drawn.

## Block diagram

```
             clk rst_n ce we addr[3:0] din[15:0]            trim[2:0]
                 |                                             |
         +-------v--------+   rd wr    +--------+  sae_start  +-v---------+
         | sourdine_ctrl  |----------->| timing |------------>| sae_delay |
         | (kit cells)    |            |        |<------------|           |
         +---+--------+---+            +--------+    sae      +-----------+
             | a[3:0] | d[15:0]    wl_en | boost | pch_n wd_en sae le
         +---v-----+  |                  |       |      |
         | decoder |<-+------------------+       |      |
         +---+-----+  |                          |      |
             | sel[15:0]                         |      |
     +-------v--------+   wl nwl   +---------+   |  +---v--------------------------+
     | wordline_driver|----------->|  array  |<--+--| 16 columns: precharge,       |
     | x16, NWL boost |<-----------| 16 x 16 |      | write_driver, sense_amp,     |--> dout[15:0]
     +----------------+  boost     +---------+      | output_latch                 |
                                     bl blb         +------------------------------+
```

## Results

Every figure below is from the schematic with estimated wire loads (the array is not drawn yet),
taken from `signoff sim signoff/sourdine.toml BENCH --corner CORNER` runs of this tree at the
production trim code 1. The corners are those of the sign-off configuration: tt is 1.2 V, ss, sf
and fs are 1.08 V, ff is 1.32 V, each at -20 and 85 C unless a row says otherwise.

| figure | limit | tt | ss | ff | sf | fs | run |
|---|---|---|---|---|---|---|---|
| read errors, checkerboard and inverse at 100 MHz | 0 | 0 | 0 | 0 | 0 | 0 | macro |
| read access, clock pin to dout (ns) | at most 4.0 (stretch 3.0) | 2.34 | 3.69 | 1.65 | 2.84 | 2.97 | macro |
| bitline differential at sense enable (mV) | at least 100 | 195 | 106 | 290 | 128 | 162 | macro |
| storage nodes unset at the first edge | 0 | 0 | 0 | 0 | 0 | 0 | macro |
| standby leakage per bit (nA) | at most 1 | 0.017 | | 0.58 | | | leakage |
| leakage against a 6T cell of equal sizes (%) | at most 30 (stretch) | 18.4 | | | | | leakage |
| read SNM, mean minus 3 sigma (mV) | at least 120 | | 288 | | 253 | 239 | snm, 8 samples |
| write trip margin, mean minus 3 sigma (mV) | at least 100 | | 478 | | 500 | 460 | write_margin, 8 samples |
| sense-amplifier offset sigma (mV) | at most 20 | 12.8 | 12.9 | 12.1 | | | sa_offset, 30 samples |
| sense-amplifier mean offset (mV) | within 5 | -0.64 | -0.75 | -0.37 | | | sa_offset, 30 samples |
| lowest NWL (V), 1.08 and 1.32 V | at most -0.2 | -0.252 | -0.267 | -0.235 | -0.250 | -0.253 | nwl |
| gate-oxide voltage on NWL devices (V), 1.08 and 1.32 V | at most 1.65 | 1.622 | 1.640 | 1.601 | 1.619 | 1.623 | nwl |
| one cell's read current (uA), 1.08 and 1.32 V | at least 3.5 | 5.91 | 3.66 | 9.06 | 5.73 | 6.16 | nwl |
| supply power, alternating reads and writes (mW) | at most 0.3 | 0.385 | | | | | power, tt only |
| bits changed by a reset during a write | 0 | 0 | 0 | 0 | | | reset, corner temperature only |

Each cell gives the worst of the runs at that corner. The margin rows were run with 8 mismatch
samples while designing; sign-off runs 40. The figures of the sign-off run itself are in
`build/signoff/sourdine/report.json` after `make test`.

One macro transient at ss takes about 11.5 CPU minutes (ss run of the macro bench, on 8 cores
shared with other runs), against a plan of 6, and a whole `.ci/run` on a clean clone took 39
minutes on 8 cores (280 CPU minutes) against a target of 30. The write and read sequence, the access time and
the differential at code 7 were also run once at ss and -20 C outside sign-off: no error, 6.2 ns
access.

## Array layout

The bit cell is 4.30 um by 3.04 um (13.07 um2), and the 16 x 16 array with three tie rows is
68.80 um by 52.54 um (3615 um2). BL and BLB run on Metal2, WL and NWL on Metal1. `make layout`
writes `build/gds/array.gds`, and `doc/layout.rst` describes the drawing.

![bit cell](doc/layout_cell.png)

![corner of the array](doc/layout_corner.png)

Extracted wiring a line (`make wire-caps`, Magic extraction through `signoff extract`), against
the estimates of the first cut:

| line | estimate (fF) | extracted, largest of 16 (fF) |
|---|---|---|
| bl | 6.53 | 14.68 |
| blb | 6.53 | 14.66 |
| wl | 12.80 | 25.15 |
| nwl | 11.52 | 29.83 |

## Use

Two commands do all the set-up. The first runs the macro bench at the typical corner (and at -20
and 85 C) and prints its figures; the second regenerates the netlists, runs the unit tests and the
whole sign-off:

```
make macro
make test
```

Each target installs the pinned Python packages of `requirements.txt` on its first run. `make test`
is what CI runs: `.ci/run` installs make, git, patch and Icarus with apt where they are missing,
then calls `make test` and prints the CPU minutes of the whole run. `make test` draws the array,
runs the own latch-up and wide-line check on it, prints the extracted line loads, signs off the
array (`signoff/array.toml`) and then the macro (`signoff/sourdine.toml`). It needs:

- `signoff`, the project's sign-off command, which judges every bench against the locked limits.
  Only a run whose last line is `SIGNOFF PASS` is signed off. While any row stands in
  `signoff/pending` the verdict is `SIGNOFF OPEN`.
- ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`.
- Yosys with the kit's standard-cell Liberty, for the interface registers.
- Python 3 with numpy, scipy, pytest and the klayout module (`requirements.txt`).
- KLayout, Magic and Netgen, which `signoff` runs for DRC, extraction and LVS of the array.

`make crossings` runs the block benches (nwl, snm, write_margin, sa_offset, leakage) and the
macro bench beyond the sign-off corners, at the crossings of `benches/crossings.toml`: ff devices
at 1.08 V and 85 C, ff at 1.32 V and -20 C, ff devices with the MIM capacitor high at 1.32 V, and
ss devices with the MIM capacitor low at 1.08 V and -20 C. It is not part of CI.

## Pins

| pin | direction | function |
|---|---|---|
| clk | in | one self-timed access on each rising edge |
| rst_n | in | asynchronous reset of the interface registers and of dout, active low; aborts an access with every wordline low |
| ce | in | chip enable, sampled on the rising edge |
| we | in | write enable, sampled on the rising edge (1 write, 0 read) |
| addr[3:0] | in | word address, sampled on the rising edge |
| din[15:0] | in | write data, sampled on the rising edge |
| trim[2:0] | in | static sense-enable delay code, 0 is the shortest delay |
| dout[15:0] | out | read data, valid one access time after the edge of a read and held until the next read |
| vdd_array, vdd_rows, vdd_decoder, vdd_timing, vdd_delay, vdd_clock, vdd_ctrl, vdd_precharge, vdd_write, vdd_sense, vdd_latch | supply | one supply, brought out a block group a pin so that the benches measure each group's energy; every pin is at vdd and they are joined in the chip's power grid |
| vss | supply | ground |

The production trim code is held in `benches/trim_code.inc`, and every macro bench runs at it.

## Layout of the tree

| path | contents |
|---|---|
| `cells/` | one block a file; `array.sp`, `sourdine_ctrl.sp` and `sourdine_ram.sp` are generated by the scripts beside them |
| `rtl/` | the interface registers in SystemVerilog |
| `benches/` | ngspice decks, and the generators of their stimulus and initial state |
| `layout/` | the array layout script, the own latch-up and wide-line rule check, the wire capacitance table and the layout pictures |
| `sourdine/` | measurement code for the bench figures |
| `tests/` | pytest tests of the measurement code and the layout rules; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations of the macro and of the drawn array, the locked limits and the pending list |
| `doc/` | the design review, the design failures and the array layout |
