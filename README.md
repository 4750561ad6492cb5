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

A read runs from one clock edge: an access latch set by the edge and a replica of the address path
raise wl_en; the selected row's WL rises, and its NWL is pulled to ground once WL conducts and then
kicked below ground; the sense amplifiers see the bitlines through isolation devices only while the
read develops; the delay line fires sae at the trim code's tap, sae ends wl_en, and the amplifiers
set a set-reset output latch; the amplifier nodes are restored once sae has fallen. WL falls after
the NWL side is driven back up, and the precharge returns once every WL is low.

## Block diagram

```
             clk rst_n ce we addr[3:0] din[15:0]            trim[2:0]
                 |                                             |
         +-------v--------+   rd wr    +--------+  sae_start  +-v---------+
         | sourdine_ctrl  |----------->| timing |------------>| sae_delay |
         | (kit cells)    |            |        |<------------|           |
         +---+--------+---+            +--------+    sae      +-----------+
             | a[3:0] | d[15:0]    wl_en | boost | pch_n wd_en sae develop_n restore_n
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

Every figure below comes from the clean-clone CI run of commit 2bf9f61 (`.ci/run` with an empty
HOME, 8 cores, `signoff run -j 8 signoff/sourdine.toml`, verdict SIGNOFF OPEN, and `SIGNOFF PASS array: 5 passed` for
the drawn array). The array is the extracted drawn array in every macro, power, reset, leakage,
model and trim run, and the periphery is schematic; the block benches (nwl, snm, write_margin,
sa_offset and the model's block decks) are schematic with the extracted line loads. The
production trim code is 3. The corners are those of the sign-off configuration: tt is 1.2 V, ss,
sf and fs are 1.08 V, ff is 1.32 V, each at -20 and 85 C where a row sweeps temperature, and the
nwl rows sweep 1.08 and 1.32 V as well. The macro, power and reset benches run trapezoidal
integration at a truncation tolerance of 0.5, with step limits of 400 ps (macro), 100 ps (power)
and 10 ns (reset, through its clock stop); halving each moved its figures by at most 4 ps and 0.6
mV at code 1, and halving the macro's 400 ps moved access and the differential by at most 5 ps
and 1.5 mV at code 3 at ss and fs (the convergence notes of the Design failures page in `doc/`);
halving the model's step limits moves its differential by at most 2.6 mV.

| figure | limit | tt | ss | ff | sf | fs | bench |
|---|---|---|---|---|---|---|---|
| read errors, checkerboard and inverse at 100 MHz | 0 | 0 | 0 | 0 | 0 | 0 | macro, extracted array |
| read access, clock pin to dout (ns) | at most 4.0 (stretch 3.0) | 2.28 | 3.815 | 1.54 | 2.84 | 3.04 | macro, extracted array |
| bitline differential at sense enable (mV) | at least 100 | 241.6 | 143.4 | 314.0 | 167.2 | 205.2 | macro, extracted array |
| storage nodes unset at the first edge | 0 | 0 | 0 | 0 | 0 | 0 | macro; power at tt |
| standby leakage per bit (nA) | at most 1 | 0.016 | 0.002 | 0.566 | 0.007 | 0.005 | leakage, extracted array |
| leakage against a 6T cell of equal sizes (%) | at most 30 (stretch) | 16.6 | | | | | leakage, extracted array |
| read SNM, mean minus 3 sigma of 40 samples (mV) | at least 120 | | 243 | | 222 | 214 | snm |
| write trip margin, mean minus 3 sigma of 40 samples (mV) | at least 100 | | 478 | | 493 | 529 | write_margin |
| sense-amplifier offset sigma, 30 samples (mV) | at most 20 | 10.84 | 10.65 | 10.86 | | | sa_offset |
| sense-amplifier mean offset, 30 samples (mV) | within 5 | 4.16 | 3.95 | 4.27 | | | sa_offset |
| lowest NWL, least deep (V) | at most -0.2 | -0.254 | -0.265 | -0.242 | -0.251 | -0.256 | nwl |
| gate-oxide voltage on NWL devices (V) | at most 1.65 | 1.629 | 1.642 | 1.616 | 1.626 | 1.632 | nwl |
| one cell's read current (uA) | at least 3.5 | 6.69 | 4.11 | 10.18 | 6.48 | 6.97 | nwl |
| supply power, alternating reads and writes (mW) | at most 0.3 | 0.351 (missed) | | | | | power, extracted array |
| read errors of the power bench | 0 | 0 | | | | | power, extracted array |
| bits changed by a reset during a write | 0 | 0 | 0 | 0 | | | reset, extracted array |
| dout after a 1 ns reset cuts a read | 0 errors | 0 | 0 | 0 | | | reset, extracted array |
| read errors after a 1 us clock stop | 0 | 0 | 0 | 0 | | | reset, extracted array |
| model's differential against transistors at sense enable (%) | at most 10 | 1.73 | | | | | model |
| trim code, earliest error-free plus one | at most 7 | | 3 | | | | trim, extracted array |
| committed code minus the trim code | 0 | | 0 | | | | trim |
| wrong bits at codes 3 to 7, back to back | 0 | | 0 | | | | trim, extracted array |
| the model's trim code | at most 7 | | 3 | | | | model |
| logic bench failures | 0 | 0 | | | | | logic (Icarus) |
| unknown outputs after reset | 0 | 0 | | | | | logic (Icarus) |
| worst slack, slow corner (ns) | at least 0 | 0.091 | | | | | flow (STA) |
| worst slack, fast corner (ns) | at least 0 | 0.211 | | | | | flow (STA) |
| routing violations | 0 | 0 | | | | | flow |

Each cell gives the worst of the runs at that corner (for the access time and the differential
the worse of -20 and 85 C: ss is worst at -20 C, with 3.711 ns and 194.9 mV at 85 C). The
tt column of the macro rows is the worse of -20 and 85 C; the run at 27 C read without error. The
logic and flow rows run once, at no simulation corner, and are listed under tt. The planted
faults are caught in the same run: the kick capacitor drawn at the hold capacitor's size fails the
oxide row (1.755 V at ss, 1.32 V, -20 C), the narrow amplifier input device fails the model's trim-code row at ss
(code 8 on the model), and the write strobe decoded without the chip enable fails the logic bench
(failures above 0). The drawn array signs off with DRC clean, LVS matched, extracted leakage 0.566 nA
per bit at ff and the planted layout faults caught.

The stretch row of 3.0 ns is missed at ss and fs. The power row is missed after five recorded
attempts (the Design failures page), and stays in `signoff/pending`. Outside sign-off, the
30-sample read-current spread at ss, 1.08 V, -20 C gave a mean minus 3 sigma of 3.357 uA against
3.5 uA on commit a1ec18b (the Crossings page); the power and reset benches were not run at the
crossings.

The CI run took 53.0 minutes on 8 cores and 338.9 CPU minutes. Simulator minutes by bench, from
the start and end of each run folder (one thread a run, up to 8 runs at once), beside the CI run of
9b4ffb7 before the model, trim, logic and flow benches:

| bench | runs | 9b4ffb7 (minutes) | 2bf9f61 (minutes) |
|---|---|---|---|
| macro | 11 | 183.2 | 194.2 |
| reset | 3 | 30.3 | 34.7 |
| trim | 1 | | 20.4 |
| power | 1 | 15.4 | 17.1 |
| sa_offset | 90 | 11.0 | 13.0 |
| nwl of the planted kick fault | 20 | 8.8 | 9.8 |
| snm | 240 | 7.9 | 9.2 |
| nwl | 20 | 8.3 | 8.9 |
| write_margin | 240 | 7.5 | 8.2 |
| model (tt and ss) | 2 | | 8.0 |
| model of the planted narrow-input fault | 1 | | 6.5 |
| leakage (array and macro configurations) | 10 | 5.9 | 6.4 |
| flow | 1 | | 0.8 |
| logic and its planted fault | 2 | | 0.0 |

The fault folders' own run logs (11.8 minutes for three) are the wall time of each fault's nested
sign-off run and repeat its benches above, so the by-bench sum (349.3) is above the CPU minutes of
the whole run. The macro transients are longer than in the run of 9b4ffb7 because code 3 reads
later (the same pattern and settings), and the eleven of them, each about 17 minutes of wall
time with eight runs sharing the cores, with the 20-minute trim transient after them, set the wall
time. They are over the plan's 6 CPU minutes a run (`macro_cpu` in `signoff/pending`), and the
whole run is over the 30-minute and 200-CPU-minute targets (`ci_time`).

## Access at ss

The read of word 1 at ss, 1.08 V, -20 C, code 1, from the worst inner-node state, on the
extracted array, with times from the clk pin. These times come from a 15 ns copy of the ss macro
deck of the CI run of commit 6cc8168 with more probes and the row driver's 2.2 um pull-down
enable of the next commit, at the macro bench's integration settings (trapezoidal, a truncation
tolerance of 0.5, a 400 ps step limit).

| event | time (ns) |
|---|---|
| rd from the interface register | 0.46 |
| access latch output (act) | 0.55 |
| precharge off | 0.71 |
| replica of the address path ready | 0.72 |
| wl_en rises | 0.90 |
| sense start | 0.95 |
| row select | 1.08 |
| boost | 1.13 |
| isolation opens (develop_n falls) | 1.16 |
| WL rises | 1.24 |
| NWL falls | 1.47 |
| sense enable (differential 117.6 mV on column 0) | 3.24 |
| wl_en falls | 3.50 |
| dout1 settles | 3.53 |
| row select falls | 3.76 |
| WL falls | 4.16 |
| NWL back up | 4.33 |
| precharge on | 4.63 |
| sense enable falls | 4.87 |
| amplifier restore (restore_n falls) | 5.17 |

The read bitline falls to 0.860 V from 1.08 V before WL ends. NWL reaches 0.61 V 239 ps after WL
passes 0.4 V here, and 106 ps (-20 C) and 111 ps (85 C) at ff in the same kind of copy. At ff,
1.32 V, -20 C (a 27 ns copy of the ff deck of commit b532c3c, before the replica repair, 100 ps
step limit) sense enable comes at 1.28 ns with 260 mV, dout1 at 1.38 ns, WL falls at 1.67 ns
and the precharge returns at 1.82 ns.

## Trim codes at ss

The trim bench runs the tester's procedure at ss, 1.08 V, -20 C: on the model (the earliest code
whose march is expected to return at most 1e-6 wrong bits, with the offset and cell-current spread
at their 90 % bounds) and on one transient of the whole macro in which the trim pins step through
every code, two reads a code, back to back at 100 MHz. Each takes its earliest error-free code
plus one, and the production code is the larger. In the CI run of 2bf9f61 (extracted array) every
transistor read was right at every code, so the transistors give code 1, and the model gives code 3, so the production code is 3. The
Trim section of the datasheet has every code's differential and access, and the model's margin
and code range at every corner.

| code | access (ns) | differential, transistors (mV) | differential, model (mV) |
|---|---|---|---|
| 0 | 3.384 | 102.4 | 98.2 |
| 1 | 3.514 | 116.5 | 111.9 |
| 2 | 3.654 | 129.3 | 125.3 |
| 3 (production) | 3.799 | 143.6 | 139.1 |
| 4 | 3.957 | 156.2 | 152.3 |
| 5 | 4.099 | 170.9 | 165.2 |

The model's code rests on its 32 offset samples, drawn with seed 1, which spread wider (15.4 mV at
tt) than other draws of the same deck (9.4 to 11.8 mV) and than the offset bench (10.84 mV); with
point estimates the model would also give code 1. Code 3 reads within 4.0 ns at ss and misses the
3.6 ns goal of `access_sequence` in `signoff/pending`. Earlier copies of the ss macro deck with the
MIM capacitors and resistors at their low corner (commit 6cc8168, 15 ns, first read) gave 109.1 mV
at code 1 and 121.2 mV at code 2 (`doc/crossings.rst`).

## Energy a cycle at tt

The power bench gives each block group its own supply. The split below is from the CI run of
9b4ffb7 (power bench, tt, 1.2 V, 27 C, extracted array, sixteen cycles of alternating writes and
reads at 100 MHz), beside the CI run of d529d9a before the read-path rework.

| group | d529d9a (pJ a cycle) | 9b4ffb7 (pJ a cycle) |
|---|---|---|
| row drivers | 0.709 | 0.849 |
| timing | 0.754 | 0.656 |
| interface registers | 0.610 | 0.611 |
| precharge | 0.643 | 0.466 |
| delay line | 0.227 | 0.210 |
| sense amplifiers | 0.071 | 0.206 |
| output latches and pin drivers | 0.515 | 0.199 |
| decoder | 0.103 | 0.108 |
| clock buffer | 0.097 | 0.099 |
| write drivers | 0.076 | 0.072 |
| array | 0.018 | 0.017 |
| all | 3.823 | 3.490 |

The set-reset output latch and the isolated amplifier took 0.25 pJ off the latches and
amplifiers together, and the precharge lost 0.18 pJ with WL ending sooner and the amplifier
nodes cut off the bitlines outside a read. The row drivers rose with the faster NWL start and the
larger kick and hold capacitors that hold the oxide and read-current rows. Against the CI run of
4dd1eb9 (3.489 pJ), the replica repair added about 0.005 pJ to the timing block and 0.004 pJ to
the registers, and the narrower pull-down enable took 0.007 pJ off the row drivers.

## Behavioural model

`rtl/sourdine_ram.sv` is the view an integrator simulates: the interface registers of
`rtl/sourdine_ctrl.sv` unchanged, around a 16 x 16 array with the pin behaviour of the datasheet.
A read shows its word after its edge and holds it until the next read, reset clears dout, and a
write cut by reset leaves its word unknown (X). The model has no time, so a reset at any point
before the edge that follows a write makes that word X, even where the silicon has finished the
write.

The logic bench (`python3 -m sourdine.logic_bench`, Icarus) runs a March C- over two data
backgrounds and fixed-seed random cycles against a scoreboard of its own, and a reset test that
asserts rst_n 300 times off the clock edge, during reads, writes and idle cycles, and fails on any
X or Z on dout, rd, wr, a or d afterwards. On the macro bench's pattern the model was compared once
with the transistor macro (tt, 1.2 V, 27 C, extracted array, the CI run of 9b4ffb7): dout sampled
9.9 ns after each of the 18 clock edges agreed on all 288 bits.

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

Two commands do all the set-up. The first draws the array and runs the macro bench on its
extraction at the typical corner (and at -20 and 85 C), and prints its figures; the second
regenerates the netlists, runs the unit tests and the whole sign-off:

```
make macro
make test
```

Each target installs the pinned Python packages of `requirements.txt` on its first run. `make test`
is what CI runs: `.ci/run` installs make, git, patch and Icarus with apt where they are missing,
then calls `make test` and prints the simulator minutes of each bench (from the start and end of
each run folder, one ngspice thread a run) and the CPU minutes of the whole run. `make test` draws the array,
runs the own latch-up and wide-line check on it, prints the extracted line loads, signs off the
array (`signoff/array.toml`) and then the macro (`signoff/sourdine.toml`). It needs:

- `signoff`, the project's sign-off command, which judges every bench against the locked limits.
  Only a run whose last line is `SIGNOFF PASS` is signed off. While any row stands in
  `signoff/pending` the verdict is `SIGNOFF OPEN`.
- ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`.
- Yosys with the kit's standard-cell Liberty, for the interface registers.
- Icarus Verilog (`iverilog -g2012`), for the logic bench around the behavioural model.
- OpenROAD with the stock flow scripts under `FLOW_HOME`, for the flow bench of the interface
  registers.
- Python 3 with numpy, scipy, pytest and the klayout module (`requirements.txt`); the datasheet's
  plots (`make datasheet-plots`) need matplotlib as well (`requirements-doc.txt`).
- KLayout, Magic and Netgen, which `signoff` runs for DRC, extraction and LVS of the array.

`make crossings` runs the block benches (nwl, snm, write_margin, sa_offset, leakage) and the
macro bench beyond the sign-off corners, at the crossings of `benches/crossings.toml`: ff devices
at 1.08 V and 85 C, ff at 1.32 V and -20 C, ff devices with the MIM capacitor high at 1.32 V, and
ss devices with the MIM capacitor low at 1.08 V and -20 C. It is not part of CI. The nwl
crossings and the 30-sample read-current spread were last run on commit a1ec18b, the other
benches on commit d529d9a (the Crossings page in `doc/`).

## Pins

| pin | direction | function |
|---|---|---|
| clk | in | one self-timed access on each rising edge |
| rst_n | in | asynchronous reset of the interface registers and of dout, active low; aborts an access with every wordline low; pulses of 1 ns are tested from a kit sg13g2_buf_2 |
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
| `rtl/` | the interface registers in SystemVerilog, and the behavioural model of the macro |
| `benches/` | ngspice decks, and the generators of their stimulus and initial state |
| `layout/` | the array layout script, the own latch-up and wide-line rule check, the wire capacitance table and the layout pictures |
| `sourdine/` | measurement code for the bench figures, the logic and flow bench commands, and the datasheet's plots |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the interface registers |
| `tests/` | pytest tests of the measurement code and the layout rules; `tests/cases/` holds their inputs, `tests/faults/` the planted faults, `tests/logic/` the Icarus testbenches |
| `signoff/` | the sign-off configurations of the macro and of the drawn array, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the design failures, the crossings and the array layout |
| `.ci/` | the CI entry point and its per-bench minutes report |
