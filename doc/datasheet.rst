sourdine-ram datasheet
======================

sourdine-ram is a 16-word by 16-bit synchronous SRAM hard macro for IHP SG13G2 with sg13_lv
devices, for a supply of 1.08 to 1.32 V and a temperature of -20 to 85 C. One access is made on
each rising clock edge while ce is high. The array keeps its data with the clock stopped and the
bitlines precharged, which is how an accelerator's context is held through sleep. The bit cell is
the decoupled 10T cell with a bootstrapped negative gate line (NWL) on its decoupling devices.

Every figure below is labelled with its source:

* *extracted*: a transistor simulation with the drawn bit-cell array extracted (capacitance only)
  and the periphery as schematic;
* *schematic*: a transistor simulation of the schematic with the extracted line loads;
* *model*: the Python model of the read path (``sourdine/model.py``), fitted to block simulations
  at the same corner;
* *STA*: static timing of the interface logic on the kit's Liberty after the stock OpenROAD flow.

Unless a figure names another run, it comes from the clean-clone CI run of commit 2bf9f61
(``signoff run signoff/sourdine.toml``) at production trim code 3. The snm, write_margin,
sa_offset, nwl and leakage benches do not depend on the trim code; their figures were the same in
the CI run of 9b4ffb7 at code 1.

Function
--------

On a rising edge of clk with ce high, the interface registers capture we, addr and din. With we
low the word at addr is read, and dout takes its value one access time after the edge and holds it
until the next read. With we high din is written to the word at addr, and dout keeps its value.
With ce low the edge starts no access, and dout and the array are left as they are. The access is
self-timed from the rising edge, so the low phase of the clock sets no internal timing, and a clock
stopped at either level leaves every wordline off.

rst_n low is asynchronous. It clears the interface registers, forces dout to 0 at once, and ends
an access in flight. A write cut by reset can leave the word being written in any state, and no
other word changes. dout stays 0 until the next read.

trim[2:0] selects the tap of the sense-enable delay line. It is static in use, is set once at
test, and code 0 is the shortest delay. Every code reads correctly at every corner (Trim, below);
the code only moves the access time and the read margin.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - one self-timed access on each rising edge with ce high
   * - rst_n
     - in
     - asynchronous reset of the interface registers and of dout, active low
   * - ce
     - in
     - chip enable, sampled on the rising edge
   * - we
     - in
     - write enable, sampled on the rising edge (1 write, 0 read)
   * - addr[3:0]
     - in
     - word address, sampled on the rising edge
   * - din[15:0]
     - in
     - write data, sampled on the rising edge
   * - trim[2:0]
     - in
     - static sense-enable delay code, 0 is the shortest delay
   * - dout[15:0]
     - out
     - read data, valid one access time after the edge of a read and held until the next read
   * - vdd_array, vdd_rows, vdd_decoder, vdd_timing, vdd_delay, vdd_clock, vdd_ctrl,
       vdd_precharge, vdd_write, vdd_sense, vdd_latch
     - supply
     - one supply, brought out for each block group so that its energy can be measured; every pin
       is at vdd and they are joined in the chip's power grid
   * - vss
     - supply
     - ground

Every macro bench drives each input from a kit sg13g2_buf_2. Each input but rst_n loads it like
one kit standard-cell input. rst_n is not buffered inside the macro: it drives the resets of the
interface registers, the timing block, the delay line and the 16 output latches directly. Each
dout drives a kit buffer input and 10 fF of wire in every bench.

Timing diagram
--------------

A read of word A, a write of D to word B, and an idle cycle. Inputs must be stable from the setup
time before each rising edge of clk to the hold time after it. dout changes only after the edge of
a read, one access time later.

::

                 read A                 write B                idle
               __________             __________             __________
   clk   _____|          |___________|          |___________|          |______
         _____ ______________________ ______________________ _________________
   ce    _____X 1                    X 1                    X 0
         _____ ______________________ ______________________ _________________
   we    _____X 0                    X 1                    X don't care
         _____ ______________________ ______________________ _________________
   addr  _____X A                    X B                    X don't care
         ____________________________ ______________________ _________________
   din   don't care                  X D                    X don't care
         ________________ ____________________________________________________
   dout  previous read   X Q(A), held through the write and the idle cycle
              |<- tacc ->|
              |<-->|<-->|
           tsu  th  (inputs about the edge)

Inside a read, the access latch and a replica of the address path raise the wordline enable, the
selected row's WL rises, its NWL is pulled to ground and kicked below it, the sense amplifiers see
the bitlines through their isolation devices, and sense enable fires at the trim code's tap. The
amplifiers then set the output latches, which drive dout, and the row and the precharge are
restored before the next edge. A write drives the bitlines from the write drivers while WL is up,
with the same NWL kick, for a time set by its own delay.

Electrical characteristics
--------------------------

Operating conditions: vdd 1.08 to 1.32 V, temperature -20 to 85 C, clock 100 MHz. The corners
are tt (1.2 V), ss, sf and fs (1.08 V), and ff (1.32 V); ss has the resistors and MIM capacitors at
their high corner and ff at their low one. Where two temperatures are given they are -20 and 85 C.

Read access and margins
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
     - Source
   * - Access time, clk to dout, -20 / 85 C (ns)
     - 2.246 / 2.275
     - 3.815 / 3.711
     - 1.469 / 1.540
     - 2.837 / 2.772
     - 3.043 / 2.966
     - at most 4.0
     - extracted, macro bench
   * - Bitline differential at sense enable, -20 / 85 C (mV)
     - 241.6 / 264.8
     - 143.4 / 194.9
     - 321.5 / 314.0
     - 167.2 / 207.6
     - 205.2 / 238.1
     - at least 100
     - extracted, macro bench
   * - Read errors, checkerboard and inverse at 100 MHz, -20 / 85 C
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0
     - extracted, macro bench
   * - Read SNM, mean minus 3 sigma of 40 samples, -20 / 85 C (mV)
     -
     - 260.0 / 243.1
     -
     - 244.7 / 222.3
     - 266.9 / 213.8
     - at least 120
     - schematic, snm bench
   * - Write trip margin, mean minus 3 sigma of 40 samples, -20 / 85 C (mV)
     -
     - 478.0 / 534.5
     -
     - 493.2 / 545.8
     - 534.8 / 528.8
     - at least 100
     - schematic, write_margin bench
   * - Sense-amplifier offset sigma, 30 samples (mV)
     - 10.84
     - 10.65
     - 10.86
     -
     -
     - at most 20
     - schematic, sa_offset bench
   * - Sense-amplifier mean offset, 30 samples (mV)
     - 4.16
     - 3.95
     - 4.27
     -
     -
     - within 5
     - schematic, sa_offset bench

The minimum cycle is 10 ns (100 MHz), the rate at which every bench runs. Shorter cycles were not
simulated. At ss, 1.08 V, -20 C and code 1 the precharge returns 4.63 ns after the clock edge and
the amplifiers are restored at 5.17 ns (the access timeline in the README); code 3 moves both
about 0.29 ns later, and the trim bench reads back to back at 100 MHz at every code up to 7.

The macro bench also runs at tt, 27 C, where it read without error. The access time is taken to
the last dout bit to settle, over every read of the pattern, and the differential is the smallest
over every column of every read, signed by the stored bit.

Interface timing
~~~~~~~~~~~~~~~~

The pin budgets below are those that the flow bench constrains and times: the interface registers
of ``rtl/sourdine_ctrl.sv`` through the kit's stock OpenROAD flow, routed, and timed by OpenSTA
with the SPEF of the routed block and one Liberty corner at a time, slow (1.08 V, 125 C) and fast
(1.32 V, -40 C), with a 5 % derate on cells and nets (STA). Every budget counts from the clk pin
with the clock tree inside it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Budget (ns)
     - Needed, slow / fast (ns)
   * - setup of ce, we, addr and din before the rising edge
     - 1.0
     - 0.590 / 0.245
   * - hold of ce, we, addr and din after the rising edge
     - 0.5
     - 0.302 / 0.128
   * - rst_n recovery before the rising edge
     - 1.0
     - 0.709 / 0.297
   * - rst_n removal after the rising edge
     - 0.5
     - -0.167 / -0.053
   * - rd, wr, a and d settled after the rising edge
     - 0.8
     - 0.709 / 0.299

With these budgets the worst slack is 0.091 ns at the slow corner (setup, to output d[3]) and
0.211 ns at the fast corner (hold), and the routed block has no routing violation (flow bench,
``signoff sim signoff/sourdine.toml flow`` on commit 4f26d57). The routed block is the same RTL as
the macro's registers but not the same netlist: the flow's platform does not allow the kit's clock
gate, so d is loaded through enable multiplexers, and the flow builds a two-level clock tree where
the macro has one clock buffer. The transistor benches change every input at the falling edge, 5 ns
from the rising one, so they do not test the budgets.

The reset bench cuts a write with an rst_n pulse of 3 ns and two reads with pulses of 1 ns at tt,
ss and ff (extracted array). No other word changes, and dout reads 0 after each. The minimum rst_n
pulse is 1 ns from a kit sg13g2_buf_2. Weaker drivers and shorter pulses were not simulated.

Energy and power
~~~~~~~~~~~~~~~~

Power bench at tt, 1.2 V, 27 C, extracted array, eight writes and eight reads alternating at
100 MHz: 0.351 mW (the specification's limit is 0.3 mW, missed; Design failures page). The mean
energy of a read cycle and of a write cycle, by block supply, from the same run (each cycle from its
clock edge to the next):

.. list-table::
   :header-rows: 1

   * - Block group
     - Read (pJ)
     - Write (pJ)
   * - row drivers
     - 0.834
     - 0.864
   * - timing
     - 0.695
     - 0.618
   * - interface registers
     - 0.328
     - 0.893
   * - precharge
     - 0.203
     - 0.755
   * - delay line
     - 0.435
     - 0.000
   * - sense amplifiers
     - 0.407
     - 0.001
   * - output latches and pin drivers
     - 0.397
     - 0.000
   * - decoder
     - 0.063
     - 0.153
   * - clock buffer
     - 0.099
     - 0.100
   * - write drivers
     - -0.001
     - 0.144
   * - array
     - -0.003
     - 0.037
   * - all
     - 3.458
     - 3.564

A negative entry is charge returned to the supply within the cycle.

Standby leakage
~~~~~~~~~~~~~~~

Clock stopped, bitlines precharged, whole extracted array, per bit (leakage bench; the 27 C points
and the -20 and 85 C points off the sign-off corners are from ``signoff sim signoff/sourdine.toml
leakage --corner tt,ff,ss --at temp=-20,27,85`` on commit 32af66f):

.. list-table::
   :header-rows: 1

   * - Corner
     - -20 C (nA)
     - 27 C (nA)
     - 85 C (nA)
   * - tt, 1.2 V
     - 0.0089
     - 0.0158
     - 0.0841
   * - ss, 1.08 V
     - 0.0018
     - 0.0025
     - 0.0116
   * - ff, 1.32 V
     - 0.0387
     - 0.0951
     - 0.566

The limit is 1 nA per bit. At tt, 27 C the array leaks 16.6 % of a 6T cell of equal device sizes
(the reference deck in the leakage bench).

The periphery leaks more than the array. The whole macro with the clock held low after reset, from
a copy of the macro deck of the CI run of 9b4ffb7 (code 1, the clock stopped) at each corner with the clock source held at 0
(extracted array, 500 ns at ff and 300 ns at tt and ss, trapezoidal integration with a 4 ns step
limit, mean supply current over the last 100 ns; at ff the mean over 200 to 300 ns was within
0.2 %), drew 81 nA at tt, 27 C, 5.6 nA at ss, -20 C and 3.90 uA at ff, 85 C. At ff the row
drivers take 2.04 uA, the interface registers 0.59 uA, the output latches 0.37 uA, the decoder
0.27 uA, the array supply 0.17 uA, the timing block 0.17 uA and the delay line 0.11 uA, with
0.20 uA in the rest.

.. image:: temperature.png

Trim
----

The production code is found as a tester would find it. The code is swept from 0 upward under a
march pattern, the earliest code that reads every bit right is taken, and one code of guard band is
added, at most code 7. The procedure runs at ss, 1.08 V, -20 C on the model over the offset and
cell-current spread, and on transistors with two reads a code (words holding 0x5555 and 0xaaaa,
back to back at 100 MHz, with the trim pins stepped between reads, extracted array). The production
code is the larger of the two, and is held in ``benches/trim_code.inc``.

The model (``sourdine/model.py``) gives the differential at sense enable of each code as the cell
read current over the bitline capacitance (line and coupling, from the extraction), times the time
from the start of development to the code's tap, less the differential lost to the wrong-way start
of the bitlines and the fall of NWL. A bit reads wrong when the amplifier's offset, with its mean and
sigma, exceeds that differential, with the cell-current spread scaling the differential. A code is
error-free when one march, every one of the 256 bits read as 0 and as 1, is expected to return at
most 1e-6 wrong bits, which is about 5.9 sigma. The offset mean and sigma and the cell-current
spread are taken at their one-sided 90 % confidence bounds over the samples drawn: 32 amplifiers
with their latches and 64 cells, each in one deck with seed 1. Every parameter comes from block
simulations at the corner (delay line, a read path of timing, decoder, row and column, the line load,
the cells and the amplifiers). Against a transistor read of the whole macro at the production
code, the model's differential is 1.73 % low at tt (249.7 against 254.1 mV) and 3.66 % low at ss
(``signoff sim signoff/sourdine.toml model``, commit a6dd5e6).

Trim bench at ss, 1.08 V, -20 C (CI run of 2bf9f61; model and transistors in the same run, the model's
read path at the production code):

.. list-table::
   :header-rows: 1

   * - Code
     - Differential, transistors (mV)
     - Differential, model (mV)
     - Wrong bits a march, model (log10)
     - Access, transistors (ns)
   * - 0
     - 102.4
     - 98.2
     - -3.7
     - 3.384
   * - 1
     - 116.5
     - 111.9
     - -5.1
     - 3.514
   * - 2
     - 129.3
     - 125.3
     - -6.5
     - 3.654
   * - 3 (production)
     - 143.6
     - 139.1
     - -8.0
     - 3.799
   * - 4
     - 156.2
     - 152.3
     - -9.5
     - 3.957
   * - 5
     - 170.9
     - 165.2
     - -10.9
     - 4.099
   * - 6
     - 182.3
     - 179.0
     - -12.4
     - 4.234
   * - 7
     - 196.3
     - 192.6
     - -13.9
     - 4.384

Every transistor read was right at every code, so the transistors give code 1. The model's earliest
error-free code is 2, so it gives code 3, and the production code is 3. With the point estimates in
place of the bounds the model would also give code 1. The 32 offset samples drawn with seed 1 spread
wider (15.4 mV at tt) than other sets of the same deck (9.4 to 11.8 mV with seeds 2 to 4) and than
the offset bench (10.84 mV), so the production code carries more guard band than the amplifier's
offset needs; the Design failures page has the runs. One code of guard band is worth about 14 mV
at ss, about one offset sigma.

.. image:: trim_codes.png

Model margins and code range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model at each corner (``signoff sim signoff/sourdine.toml model --corner tt`` and
``--corner ss,ff,sf,fs`` on commit a6dd5e6, production code 3): the margin of the production code
in combined sigma of the offset and the cell current (both at their bounds), the log10 of the wrong
bits expected in a march, and the codes that read within 4.0 ns. The access of each code is the
transistor read at the production code plus the tap differences of the delay line.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at code 3 (sigma)
     - Wrong bits a march at code 3 (log10)
     - Model trim code
     - Access at code 3 (ns)
     - Codes within 4.0 ns
   * - tt, 1.2 V, 27 C
     - 11.5
     - -27.7
     - 1
     - 2.263
     - 0 to 7
   * - ss, 1.08 V, -20 C
     - 6.6
     - -8.0
     - 3
     - 3.815
     - 0 to 4
   * - ff, 1.32 V, 85 C
     - 15.0
     - -48.2
     - 1
     - 1.540
     - 0 to 7
   * - sf, 1.08 V, -20 C
     - 7.7
     - -11.5
     - 2
     - 2.837
     - 0 to 7
   * - fs, 1.08 V, -20 C
     - 9.1
     - -16.6
     - 1
     - 3.043
     - 0 to 7

At ss, 85 C every code is faster than at -20 C (the macro bench's access at 85 C is 0.10 ns
shorter in the CI run of 2bf9f61), and was not run on the model.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
   * - transistor netlist of each block, SPICE
     - ``cells/*.sp``, with the macro top ``cells/sourdine_ram.sp``
   * - interface logic, SystemVerilog
     - ``rtl/sourdine_ctrl.sv``
   * - drawn bit-cell array, GDS
     - ``build/gds/array.gds``, written by ``make layout``

No Liberty view and no LEF are delivered. The periphery is not drawn.

Layout
------

The bit cell is 4.30 um by 3.04 um (13.07 um2), and the drawn array with its tie rows is 68.80 um
by 52.54 um (3615 um2). The Array layout page describes the drawing.

.. image:: layout_corner.png

Read waveforms
--------------

The first read of the macro bench at ss, 1.08 V, -20 C, code 3, from the worst inner-node state
(word 1, column 1 reading a 1; extracted array, CI run of 2bf9f61).

.. image:: read_ss.png

Read butterfly
--------------

The 40 fixed-seed samples of the snm bench at ss, 1.08 V, -20 C with the NWL at its bootstrapped
level (schematic, CI run of 2bf9f61).

.. image:: butterfly.png
