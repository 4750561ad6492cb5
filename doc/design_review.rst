Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second time by
reading the plan against the specification. Each row below is a failing case that was shown on the
plan, the fix taken, and the bench or run that covers it. Severity 1 to 3 marks the serious rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 1.32 V a kick set by a capacitor ratio of a full-supply edge takes NWL to about -0.43 V,
       so the decoupling PMOS of a cell storing 1 and the NWL pull-up see more than the 1.65 V
       oxide limit. The off NWL pull-down clamps only at -Vtn, which does not bound the kick.
     - 1 (serious)
     - Kick ratio fixed at about 0.23, so NWL stays at or above -0.33 V at 1.32 V with the
       capacitor 10% high and the write coupling of a full row.
     - ``nwl`` bench, rows ``nwl_oxide`` and ``nwl_level`` at every corner, 1.08 and 1.32 V,
       -20 and 85 C.
   * - 2
     - The trimmed code adds one step to an error-free threshold of a few millivolts on one
       nominal die, so a 50 mV step leaves the differential under 100 mV.
     - 2 (serious)
     - One code step adds at least 100 mV of swing at ss, or code 0 is placed late enough that
       code 1 gives 100 mV (see row 13).
     - ``bl_diff_at_sae`` at every corner and both temperatures; the trim bench prints the
       differential at every code (102.4 mV at code 0 to 196.3 mV at code 7 at ss).
   * - 3
     - With 0.13 um access devices and NWL at -0.35 V a cell reads about 2.1 uA at ss, -20 C, so
       access closes at about 3.9 ns.
     - 3 (serious)
     - Access chain 0.3 um long, where the reverse short-channel effect lowers both thresholds,
       and about 0.5 um wide.
     - ``nwl`` bench, row ``nwl_read_current`` (at least 3.5 uA) at every corner; ``access_time``.
   * - 4
     - The first access budget used a fast clock buffer and no margin; against the slow Liberty
       the total is about 3.35 ns.
     - moderate
     - Budget redone at 3.15 ns against 4.0 ns. The 3.0 ns stretch needs a faster address path,
       which is not planned.
     - ``access_time`` and ``access_time_3ns`` at every corner and both temperatures.
   * - 5
     - With no initial state the 192 cells never written start at their metastable point and
       draw crowbar current, about 0.16 mW in all.
     - moderate
     - Every storage node set to a stated background in the macro and power benches (hold
       sources through the operating point, generated beside the patterns).
     - Rows ``unset_nodes_macro`` and ``unset_nodes_power`` (zero nodes between 20% and 80% of
       vdd at the first clock edge).
   * - 6
     - With clock-phase timing, sense enable fell one tap after the wordline enable while the
       precharge started, so the isolation devices refilled the low side while the latch was
       open. A reset during a read left sense enable high.
     - moderate
     - Self-timed access from the rising edge. Sense enable is gated by the sense start, the
       output latches close on their own enable before sense enable falls, and precharge starts
       only after every wordline is low.
     - ``macro`` bench at every corner; ``reset`` bench.
   * - 7
     - With clock-phase timing the top codes sensed on precharging bitlines at ss.
     - minor
     - Self-timed access, so high codes are slower but correct.
     - Trim bench: back-to-back reads at every code at ss, no error at any code.
   * - 8
     - An unequal latch load on the amplifier outputs is a systematic offset that sigma does not
       show.
     - minor
     - The offset bench carries the real output latch on q and qb.
     - ``sa_offset`` bench, row ``sa_offset_mean``.
   * - 9
     - With 0.3 um wide access devices the 10T cell leaks about 34% of the 6T reference at tt.
     - minor
     - Wider access devices raise the reference's access leakage.
     - Stretch row ``leakage_vs_6t``.
   * - 10
     - Trim on the model and on one nominal die pick different codes.
     - minor
     - Both are printed, and the production code is the larger (see row 15).
     - Trim bench: code 1 on transistors and code 3 on the model at ss; the production code is 3.
   * - 11
     - The locked rows imply about 150 CPU minutes, so a macro transient over 12 CPU minutes
       breaks the 30-minute CI target on 8 cores.
     - minor
     - One macro transient at most 6 CPU minutes; saved nodes and pattern length cut first.
     - CPU time of the macro transient at ss and the CI wall time, given in the README.
   * - 12
     - A reset during a write clears the address registers while the write is in progress, so
       row 0 could be selected with the write drivers on and word 0 overwritten.
     - moderate
     - The timing block takes ``rst_n`` and forces the wordline enable, write enable and sense
       start low through one gate, faster than the address registers' reset-to-output and the
       predecoder.
     - ``reset`` bench, row ``reset_abort``, at tt, ss and ff, each at the corner's one
       temperature; the bench reads words 0, 1, 10 and 15 after the reset.
   * - 13
     - At ss, code 0 near the end of the kick and 0.85 ns steps make the model's trim pick
       code 2, which uses the whole 4.0 ns access limit.
     - moderate
     - Code 0 placed near 0.6 ns of development at ss and steps of about 0.4 ns, so code 1 gives
       106 mV and reads in 3.7 ns at ss. Whether the model's trim picks code 2, which would read
       in about 4.1 ns, is open until the model exists.
     - Delay-line runs at ss; ``bl_diff_at_sae`` and ``access_time``; the trim bench. The model
       picks code 3 (3.80 ns at ss, -20 C), because its offset sigma is taken at its 90 % upper
       bound over 32 samples.
   * - 14
     - At codes 6 and 7 the delay line was still high when the next read began, so sense enable
       fired at once.
     - moderate
     - Every stage of the delay line is gated by its start, so all taps clear within two gate
       delays of the start falling.
     - One macro run at ss, -20 C and code 7 outside sign-off (back-to-back reads at 100 MHz,
       no error, 6.2 ns access). Consecutive reads at every code from the trimmed one to 7 are
       the trim bench's row ``trim_upper_codes``.
   * - 15
     - The output latch was transparent on sense enable alone, so it closed on the same edge that
       reopens the isolation devices.
     - moderate
     - A latch enable from the timing block, which falls before the wordline enable and before
       sense enable.
     - ``macro`` bench at every corner.
   * - 16
     - A committed production code that differs from the trim result fails no row.
     - moderate
     - The trim command is to print the difference between the committed code and the larger of
       the two trim results, held to zero by a row of its own.
     - ``trim_committed_code`` on the trim bench.

Review of the first cut
-----------------------

The first cut was read as netlists and as waveforms of the macro bench at ss, 1.08 V, -20 C,
code 1, and against a clean-clone CI run. Rows a to g are its findings, and rows r1 to r5 come
from one reviewer who worked the revised access sequence through before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - a
     - The access was serial: the wordline enable rose 1.32 ns after the clk pin though the
       address settled at 0.54 ns, and WL, NWL to ground and the kick followed one another, so
       one more code step or the extracted bitline load reached 4.0 ns at ss.
     - serious
     - Access latch set from the clock edge, a replica of the address path gating the last
       wordline-enable stage, the boost two stages after the wordline enable.
     - ``access_time`` at every corner and both temperatures on the extracted array.
   * - b
     - The wordline stayed up 2.9 ns after the sense decision, so every read recharged sixteen
       nearly full bitlines.
     - serious
     - An end signal drops the wordline enable 0.73 ns after sense enable at ss.
     - ``macro`` and ``power`` benches.
   * - c
     - The power bench gave 0.385 mW at tt against 0.3 mW.
     - serious
     - One supply a block group in every macro bench, the energy of each printed by the power
       bench, and the largest groups cut (``doc/failures.rst`` keeps each attempt).
     - ``read_write_power`` and the ``energy_<group>_pj`` figures of the power bench.
   * - d
     - The first read after reset was the worst read at every corner, because the node between
       the access and decoupling devices of an idle row floats and keeps the row's history.
     - moderate
     - The macro and reset benches start every read row from the worst state of that node by
       ``.ic`` (the side holding 1 at 0 V, the side holding 0 at vdd), and the reset bench reads
       both polarities after a 1 us clock stop.
     - ``bl_diff_at_sae`` and ``access_time``; row ``long_idle_read`` of the reset bench.
   * - e
     - The kick's depth grows with the supply and the MIM corner, leaving no room between the
       oxide row (1.640 V at ss, 1.32 V) and the read-current row (3.29 uA with the MIM low).
     - serious
     - Kick depth made less dependent on supply and capacitor corner.
     - ``nwl`` bench at every corner and at the crossings (``doc/crossings.rst``).
   * - f
     - CI took 38.6 minutes and 255 CPU minutes, and one ss macro transient 12.2 CPU minutes.
     - serious
     - Cost measured per transient; the CI prints its CPU minutes.
     - CPU minutes printed by ``.ci/run``; rows ``macro_cpu`` and ``ci_time`` of the pending
       list while over budget.
   * - g
     - Three decks repeated one harness, two waveform readers existed, 512 generated ``.ic``
       lines sat in a hand-written deck, and CI stopped on a missing tool that apt serves.
     - minor
     - One harness include, one reader, the ``.ic`` lines generated into an include that
       ``make check-generated`` compares, and ``.ci/run`` installing what apt serves.
     - ``make check-generated``; ``.ci/run`` on a clean clone.
   * - r1
     - Cutting the wordline short saves at most 0.35 pJ a cycle at tt, so the power stays near
       0.36 mW.
     - serious
     - The supply split by block group to find the rest.
     - ``read_write_power`` and the energy split.
   * - r2
     - Raising WL and lowering NWL together opens the decoupling device before the access device
       conducts, which charges a low inner node from the stored 1 and costs read current.
     - serious
     - A short WL lead: NWL is pulled down once WL is up, and the worst inner-node state is set
       by ``.ic``.
     - ``nwl_read_current``; ``bl_diff_at_sae`` from the worst state.
   * - r3
     - A replica start gains 0.3 to 0.4 ns, not 0.8 ns.
     - moderate
     - Access latch set from the clock edge, the replica gating only the last stage.
     - ``access_time`` at the production code.
   * - r4
     - With code steps of about 50 mV, the trimmed code stays under 100 mV unless code 0 itself
       carries 50 mV.
     - moderate
     - Code 0 carries at least 50 mV from the worst inner-node state, or a step of 0.85 ns.
     - ``bl_diff_at_sae`` at the production code; the trim bench's differential at every code.
   * - r5
     - With NWL at ground sooner, a late global boost still sets the kick.
     - minor
     - The boost two stages after the wordline enable, the per-row gate on NWL at ground kept.
     - nwl and macro timelines at ss.

Review of the reworked sequence
-------------------------------

The sequence as built was given to one reviewer with only the specification, the architecture
and the changed netlists (timing, wordline driver and the generated top). The reviewer could not
read the other blocks, so the bit cell, decoder, interface flops and columns of those runs were
stand-ins built to the architecture, and its figures are orders of magnitude.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - v1
     - The differential reported with the change (99.6 mV at ss, -20 C, code 1) is under the
       100 mV row, and one 0.85 ns step gives about 88 mV in the reviewer's runs.
     - breaks
     - More differential before sense enable at the production code.
     - ``bl_diff_at_sae`` at every corner on the extracted array.
   * - v2
     - The replica output rises 6 to 44 ps before the idle signal from the registered rd and wr
       falls, at every corner run. With 17 to 50 fF more on rd and wr the wordline enable fires on
       a ce-low cycle or the access after an idle cycle is dropped.
     - margin (breaks with extracted rd and wr wires)
     - Repaired: ``ready`` is one gate of the replica and (rd or wr), so a falling rd or wr
       reaches it from the register without the NOR and inverter, and the idle-cycle end takes
       the replica two stages later.
     - No sign-off pattern has a ce-low cycle after an access; the reset pattern has a read after
       an idle cycle. Copies of the macro deck with ce low on the second cycle (36 ns) and of the
       reset deck (30 ns), extracted array, ss and ff, -20 and 85 C, before and after the repair:
       the replica rose 31 to 64 ps before access fell and ready_n dipped to 0.87 to 0.92 V;
       now it rises 27 ps (ff, 85 C) to 76 ps (ss, -20 C) after rd falls and ready_n stays at
       its level on a cycle with nothing to race. The idle-cycle end fired from 7 ps before to
       12 ps after idle fell and now fires 29 to 105 ps after it. The margins at ff are under
       40 ps; a wire load on rd and wr that the periphery layout would add is not modelled.
   * - v3
     - ``ready`` glitches to 0.03 to 0.26 V on a ce-low cycle after a read.
     - margin
     - As v2.
     - As v2.
   * - v4
     - The replica's line is a fixed 5 fF, and wl_en reaches the row gates 0.14 ns after the
       predecode line settles at ss against the slow budget.
     - margin
     - None yet. The periphery is not drawn, so no extracted predecode wire exists to track.
     - Unselected-row peaks are not measured yet.
   * - v5
     - The write drivers release 45 ps before precharge turns on at ff, -20 C, 1.32 V.
     - fine (thin)
     - None.
     - ``macro`` bench at ff.
   * - v6
     - A read after an idle cycle starts about 0.1 ns later, which the macro pattern (no idle
       cycle before a read) does not time.
     - margin
     - None yet.
     - The reset bench reads after an idle cycle and after a clock stop, and counts errors; its
       access time is not printed.
   * - v7
     - If the delay line passed a falling start with its full delay, codes 4 to 7 would drop the
       next access at ss.
     - breaks if so
     - Every stage of the delay line is gated by its start, so all taps fall within two gate
       delays of the start, which the reviewer names as removing the case.
     - One macro run at code 7 at ss before the rework (no error). Not rerun with the reworked
       sequence.
   * - v8
     - The output latch closes 0.55 ns and the wordline enable falls 0.76 ns after sense enable
       at ss.
     - fine
     - None.
     - ``macro`` bench.
   * - v9
     - The worst inner-node start costs about 18 mV of differential at ss, and WL rising lifts
       floating inner nodes up to 0.45 V above the well before NWL falls.
     - fine
     - None.
     - ``bl_diff_at_sae`` from the ``.ic`` worst state.
   * - v10
     - NWL always returns before WL falls, and writes flip at every corner run.
     - fine
     - None.
     - ``macro`` bench at ff, -20 C.
   * - v11
     - A full-row flipping write at 1.32 V with the MIM high takes NWL to -0.338 V on the
       stand-in cell, so the NWL pull-up, the WL keeper and the NWL detector see 1.648 to
       1.658 V.
     - breaks on the stand-in cell
     - See row e.
     - ``nwl`` bench, row ``nwl_oxide``, with all-ones and all-zeros rows.
   * - v12
     - Precharge returns on a fixed delay after the wordline enable, not on the wordlines, and
       with three times the NWL load it starts before NWL has returned.
     - margin
     - None yet.
     - ``macro`` bench on the extracted array (errors only).
   * - v13
     - With NWL and bitline loads two to three times the estimates, the kick and the slew fall
       so that 100 mV needs about three more codes.
     - breaks at three times the estimates
     - The extraction gives 1.9 to 2.6 times the first estimates (wiring only), and the benches run on
       it.
     - ``nwl`` bench with extracted loads; macro bench on the extracted array.
   * - v14
     - A clock edge with ce low turns precharge off for about 0.86 ns, so idle cycles cost energy.
     - fine
     - None.
     - None, no row covers idle power.

Not looked at by the reviewer: the sense amplifier and output latch, the delay line, mismatch,
power and leakage, a reset in the middle of an access, a read after a write to another row, and
any layout or extraction.

Review of the read end
----------------------

Ending wl_en at sae on a read, rather than after the output latches close, was given to one
reviewer with only the specification, the architecture and the changed netlists. The reviewer
built schematic decks of its own (the timing block, delay line, decoder, the sixteen wordline
drivers, one row of cells and the sixteen columns, with the other rows lumped and no interface
registers) and ran them at trim code 0 at ss, 1.08 V, -20 C and ff, 1.32 V, -20 C, with and
without the change. Rows e1 to e10 are its findings. The fix column gives what was built after the
review, and the figures in it come from copies of the macro deck with more probes (extracted
array, 10 ps step, read of word 1 after the first clock edge, times from the clk pin).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - e1
     - wl_en fell 0.46 ns after sae at ss, not three gate delays after it, because the 1.5 um
       pmos of the enable gate charged the wl_en driver slowly. WL still fell 1.54 ns after sae,
       and the read bitline swung about 230 mV against a 116 mV split.
     - margin
     - The end input of the enable gate has its own 3 um pmos, and the NOR's sae device is 1 um.
       wl_en now falls 0.29 ns after sae at ss (0.77 ns before the change) and WL 1.47 ns after
       it (1.96 ns before). The read bitline of column 0 bottoms at 0.844 V against 0.796 V. The
       enable rises 6 ps later.
     - Pending row ``wordline_end``: WL still falls only after NWL has returned, 0.9 ns after
       wl_en.
   * - e2
     - Precharge came back on before WL was low, 0.38 ns at ss and 0.15 ns at ff, on reads and
       writes, with and without the change. The two slow stages after wl_en were shorter than the
       driver's delay from wl_en to WL falling.
     - margin (older)
     - Six slow stages in place of two. Precharge now comes on 0.39 ns after WL falls at ss,
       -20 C and 0.15 ns after it at ff, 1.32 V, -20 C (0.48 ns before WL fell on the tree
       before the review).
     - The macro and reset benches at every corner; the copies of the macro deck above.
   * - e3
     - The amplifiers resolve 0.14 ns (ss) and 0.05 ns (ff) after sae, before anything but wl_en
       and the decoder gates switch. A bitline step of 85 mV 0.1 ns after sae moved the decision
       by at most 14 ps and never flipped a 2 mV decision.
     - fine
     - None.
     - ``bl_diff_at_sae`` and ``write_read`` at every corner.
   * - e4
     - At 2 to 5 mV the amplifier takes 0.50 to 0.59 ns to resolve, about as long as the output
       latches stay open (0.57 ns at ss). This bears on the earliest error-free code of the trim
       search, not on the trimmed code, which carries at least 100 mV.
     - margin (older)
     - None.
     - The trim search at ss: every code from 0 reads right on transistors.
   * - e5
     - sae falls 4.6 ns after the edge at ss and 1.9 ns at ff, so it is low well before the next
       edge at 100 MHz. Code 7 at ss was not simulated.
     - fine
     - None.
     - The trim's back-to-back reads at every code at ss, code 7 included, without error.
   * - e6
     - Back-to-back reads and a read then a write kept their timing within 1 ps. The data did
       not toggle in the reviewer's decks.
     - fine (weakly shown)
     - None.
     - The macro bench, whose reads toggle every bit.
   * - e7
     - A reset between sae and the end of the access clears the access latch, which holds wl_en
       low whatever the NOR does. Argued, not simulated.
     - fine
     - None.
     - ``reset_abort`` resets during a write only.
   * - e8
     - A runt on sae now also drops wl_en, but the same runt already fires the amplifiers and
       ends the access through the close chain. The kick plate falls once a select, so NWL
       cannot go deeper on a second rise of WL. Argued, not simulated.
     - fine
     - None.
     - None.
   * - e9
     - NWL reaches the same extremes with and without the change (-0.323 V, 1.643 V across the
       oxide, at ff, 1.32 V, -20 C, typical capacitors).
     - fine
     - None.
     - ``nwl_oxide`` at every corner.
   * - e10
     - NWL reached -0.385 V on a write at ff, 1.32 V, -20 C (1.705 V across the oxide) in a deck
       whose register stand-ins changed rd and wr 0.16 ns after wl_en rose.
     - not shown on the built macro
     - None. The registers change rd and wr 0.45 ns after the edge at ss and 0.19 ns at ff,
       before wl_en rises (0.95 and 0.40 ns), so no access switches between read and write.
     - The nwl bench writes and reads the row at every corner, with the oxide at most 1.643 V
       (ss, 1.32 V, -20 C).

The architecture's step 5r still says that sae is gated by wl_en. The built timing block takes
sae from the delay line alone, and with this change it must not be gated by wl_en, since sae
would then end itself. Not looked at by the reviewer: mismatch, the extracted array, sf and fs,
85 C, ss at 1.32 V, ff at 1.08 V, codes other than 0, the power row, the interface registers,
supply resistance and toggling data.

Review of the corners-and-layout work
-------------------------------------

The tree was read after the drawn array was signed off: the netlists, the ss and ff waveforms of a
clean-clone CI run, the pending list and short copies of the ss macro deck, one reader each for the
read path, the power and the benches. Rows s1 to s14 are its findings. The first form of the fix
for s1 started the NWL half of the row driver ahead of WL, and was given to one more reader with
stand-in decks before it was built (row s7). The figures in the last column come from the runs
named there; "15 ns copies" are copies of the ss macro deck cut after the first read, from the
worst inner-node state, extracted array, at the benches' integration settings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - s1
     - Trim at ss with an offset sigma of 12.9 mV and the spread of the cell current: the
       error-free threshold is 63 to 86 mV, code 0 carried 81.4 mV (74.6 mV with the MIM low), so
       a trim that covers the spread gives code 2, which read in 4.24 and 4.32 ns at ss.
     - serious
     - A tap on every delay stage, about 0.15 ns a code at ss, entered at the code's stage from a
       ramp whose width sets code 0; code 1 placed to carry more than 100 mV at ss; a faster NWL
       half of the row driver (row s7).
     - ``bl_diff_at_sae`` and ``access_time`` at every corner and both temperatures. 15 ns
       copies at ss, -20 C: code 1 3.62 ns and 122 mV, code 2 3.78 ns and 137 mV, code 3 3.94 ns
       and 152 mV; the 3.6 ns goal for code 2 is missed (``access_sequence`` in
       ``signoff/pending``).
   * - s2
     - The macro benches' 100 ps step put sense enable 0.22 ns late and the differential 18 mV
       high at ss, -20 C against a 5 ps step.
     - serious
     - The cause was ngspice's charge tolerance, under which the kit's transistors never limited
       the step. The macro, power and reset decks run trapezoidal integration with a truncation
       tolerance of 1.
     - Convergence runs in the design failures; the step-limit note in each deck.
   * - s3
     - Power at tt stayed at 0.382 mW against 0.3 mW after three recorded attempts.
     - serious
     - Isolation off outside a read, a set-reset output latch with no enable, WL ending with
       wl_en, a delay line whose stages past the code never switch, the boost gated by the row
       select, four precharge delay stages in place of six.
     - ``read_write_power`` and the power bench's energy split; still missed
       (``read_write_power`` in ``signoff/pending``).
   * - s4
     - Benches that could not fail: the first read after the clock stop expected the dout it
       already held, a read with no sense enable was not counted, a write-margin sample that
       flipped before its ramp scored the best margin, the margin benches carried the first
       cut's row loads, and unset storage nodes were judged at tt only while a flipped cell was
       not counted.
     - moderate
     - Every read after the stop flips every bit of dout; a read with no sense enable counts
       every bit wrong; a sample that loses its 1 before the ramp scores no margin; the row wire
       comes from an include generated from the extraction, which ``make wire-caps`` compares
       with the extraction in CI; a storage node on the wrong side counts as unset, at every
       corner.
     - ``reset``, ``write_margin``, ``snm`` and ``macro`` benches; the figure tests with made-up
       records.
   * - s5
     - The differential was taken unsigned, so bitlines split the wrong way would pass.
     - moderate
     - Signed by the stored bit.
     - The figure test with a reversed column.
   * - s6
     - CI took 297.6 CPU minutes and 47 minutes on 8 cores, and the operating point of each macro
       run about 190 s.
     - moderate
     - The .ic lines set q alone (qb follows), about 30 s less an operating point. The
       trapezoidal settings cost more than the old 100 ps runs, so the CI prints its minutes by
       bench. The CI run of 4dd1eb9 took 356.6 CPU minutes; the block benches then stopped
       evaluating what their figures do not use (the nwl bench's idle rows, the snm and
       write-margin rows after the NWL level), the offset search took fewer and shorter steps,
       the leakage, reset and macro decks larger step limits where nothing switches, each with a
       run showing the figures unchanged, and the macro backgrounds are held by sources in place
       of .ic (about 37 s a run). The CI run of 9b4ffb7 took 279.8 CPU minutes and 41.2 minutes.
     - ``.ci/run``'s report; ``macro_cpu`` and ``ci_time`` in ``signoff/pending``.
   * - s7
     - Starting the NWL half from the predecode ahead of WL opens the decoupling device before
       the access device conducts (read current 2.9 to 3.2 uA in the reader's runs), and 16 row
       gates on the replica delay wl_en by 0.13 ns.
     - serious
     - The start stays on the row's own WL, with a faster pull-down and kick release.
     - ``nwl_read_current`` from the worst inner-node state; the macro timeline at ss (WL
       rises 1.30 ns and NWL falls 1.50 ns after the clk pin, 15 ns copy at ss, -20 C). NWL
       reached 0.61 V only 94 and 99 ps after WL passed 0.4 V at ff, -20 and 85 C; with a
       2.2 um pull-down enable it is 106 and 111 ps at ff and 237 to 239 ps at ss (first read,
       15 ns copies of the macro decks, extracted array).
   * - s8
     - A set-reset output latch with no enable, reset for 1 ns just after sae at ss: sae fell
       1.67 ns after rst_n, so the tail still held q or qb low when rst_n rose, and dout took the
       cut read's bit.
     - moderate
     - rst_n holds sae low through the delay line's last gate (0.18 ns at ss) and restores q and
       qb through the timing block's restore gate, and the output latch's set is blocked by
       rst_n.
     - ``reset`` bench, row ``reset_read_abort``: 1 ns resets 3.5 ns after the edge of one read
       (just after sae at ss) and 1.5 ns after the edge of another (during the read at tt and
       ss, just after sae at ff).
   * - s9
     - With WL falling on wl_en, an aborted access lets WL fall onto a floating, kicked NWL,
       which couples it 17 to 19 mV lower at 1.32 V against a 7 mV oxide margin; a restore that
       turns on with the end of the read window fights 16 tails.
     - moderate
     - WL falls two stages after the NWL pull-up enable and four after sel on any end; the
       restore waits for sae to fall.
     - ``nwl`` bench with the abort cases; the power split.
   * - s10
     - The worst-state read timed only a rising dout (0xaaaa after reset).
     - moderate
     - The macro pattern reads word 3, untouched and holding 0x5555, from the worst inner-node
       state right after word 1, so dout falls on every bit as well.
     - ``access_time``, ``bl_diff_at_sae`` and ``write_read`` on the macro bench.
   * - s11
     - The power bench printed its read errors but no row judged them, so a run whose reads
       failed, and switched less, would pass.
     - moderate
     - An own row on the power bench's read errors.
     - ``power_read_errors`` at tt.
   * - s12
     - ``make macro`` failed on a fresh clone because the macro bench needs the drawn array;
       ``GENERATED`` left out the pattern files from which the figures take their expected reads.
     - minor
     - ``make macro`` draws the array first; the three pattern files are in ``GENERATED``.
     - ``make check-generated`` in CI; ``make macro`` on a clone, not run in CI.
   * - s13
     - Documents that said more than was run: the read-current spread, the corners of
       ``reset_abort``, the README's sentence on the crossings and the tie distances.
     - minor
     - Each now says what ran: 28 of 30 samples, tt, ss and ff at one temperature each, the
       benches that ran at the crossings, and the run that measured the tie distance.
     - Reading the documents against the runs they name.
   * - s14
     - reset_abort read 4 of the 15 words that the reset must leave alone.
     - minor
     - Its description now names the four words that the bench reads.
     - ``reset_abort``.

Review of the sequence as built
-------------------------------

The access sequence as built (the timing block with the isolation window and restore, the row
driver whose WL falls after the NWL release, the set-reset output latch and the delay line entered
at the code's tap) was given to one reviewer with only the specification, the architecture and a
description of the change with its measured timeline at ss and ff. The review came after the
blocks were merged into the macro, not before. The reviewer ran 15 stand-in decks of its own (kit
devices, its own driver and amplifier sizes, ideal sources for the logic), so its figures test
mechanisms and not the built netlists; estimates are marked (est.). Rows f1 to f9 are its
findings; the last column says what covers each on the built macro.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Case
     - Severity
     - Suggested fix
     - On the built macro
   * - f1
     - Power at tt: NWL swings about 183 fF on every access (about 0.26 pJ, plus 0.06 pJ for
       the plate), the ramp capacitor adds about 0.1 pJ a read, pch_n and the edge pulse toggle
       on every edge; 3.3 to 3.6 pJ a cycle against 3.0 (est.).
     - serious
     - Clock-gate the din flops with we and ce; current-limited slow stages; a narrower
       pull-down with both MIMs shrunk in ratio.
     - ``read_write_power`` on the power bench, still missed (``signoff/pending``).
   * - f2
     - Access was reported at -20 C only; the reviewer expected ss, 85 C to be about 0.15 ns
       slower (12% slower logic in its stand-in).
     - moderate
     - Measure ss at 85 C.
     - Measured: ss, 85 C is faster than -20 C (15 ns copies, first read: code 1 3.46 against
       3.57 ns), because the cell current and the ramp detector gain more than the logic loses.
       ``access_time`` runs at both temperatures at every corner.
   * - f3
     - Oxide tightest at ss, 1.32 V, -20 C, MIM high, a full row of cells flipping under the
       floating NWL: -0.327 V and 1.647 V in the stand-in, about -0.31 V scaled to the built row.
     - moderate
     - Run that case as a row; keep the end order (WL falling first costs 46 mV more).
     - ``nwl_oxide`` runs the nwl bench's write of the row at ss (its MIM corner is the high one)
       at 1.32 V and -20 C, among its sweep.
   * - f4
     - The write window runs from the row's own kick to a write end timed from wd_en by five
       slow stages: about 1.3 ns at ss and 0.2 ns at ff (est.), against 24 to 74 ps for a cell to
       flip after the kick in the stand-in.
     - moderate
     - Start the write-end chain from the kick, and report the window at every corner.
     - ``write_read`` writes and reads back every bit of four words at every corner and both
       temperatures, so a closed window fails it; the window itself is not reported.
   * - f5
     - A reset pulse short enough that rst_n rises while the sense start and the chain are
       still up lets sae fire again, and the latch takes the amplifier's decision.
     - minor
     - Clear every chain stage with rst_n, or state a minimum reset width.
     - The reset bench cuts reads with 1 ns pulses only (``reset_read_abort``); shorter pulses
       are not run. The minimum reset width goes into the datasheet, not written yet.
   * - f6
     - With no latch enable, a write after a read keeps dout only while the replica beats the
       registers' update: 0.33 ns at ss and about 0.14 ns at ff (est.).
     - minor
     - Open the isolation from a later event, or gate the latch inputs with sae.
     - ``write_read`` checks dout after each read; the macro pattern has reads followed by
       writes at every corner. The margin is not measured.
   * - f7
     - Idle cycles (ce low) still toggle pch_n and the timing block, about 0.2 pJ a cycle
       (est.), against the plan's statement that only the registers switch.
     - minor
     - Qualify the latch set with ce, or state it in the plan and the datasheet.
     - Not measured: the power bench has no idle cycles.
   * - f8
     - The row drivers leak more in standby than the array: about 0.8 uA over 16 rows at ff,
       85 C (est.), about 3 nA a bit.
     - minor
     - Give the macro's standby figure beside the array's in the datasheet.
     - Measured outside CI on copies of the macro deck with the clock held low: 3.90 uA for the
       whole macro at ff, 85 C, of which the row drivers take 2.04 uA (about 8 nA a bit in
       the rows alone); the datasheet gives it beside the array's figure. The leakage row of the
       specification is the array's and is met.
   * - f9
     - One code of guard band is worth about 17 mV at ss, less than one sigma of the offset.
     - minor
     - Say so in the datasheet and the model.
     - The model prints each code's margin in combined sigma; the trim adds one code of guard
       band on top of an error-free threshold of 1e-6 wrong bits a march.
   * - f10
     - The datasheet called each input a standard-cell input; rst_n, unbuffered, drives every
       reset.
     - minor
     - The datasheet names the sg13g2_buf_2 driver and the unbuffered rst_n.
     - Reset bench, 1 ns pulses from sg13g2_buf_2; no bench measures pin load.

Cases that held in the reviewer's stand-ins: the start order (q bottoms at 0.81 to 0.85 V at ss,
trip 0.52 V, and the WL lead is worth about 40 mV); the worst inner-node state does occur (7 to 8
mV beside a stored 1 when other rows write 0 on its column); a runt wordline with NWL at 0 V does
not flip a cell within 1.2 ns; the end order keeps WL up until the pull-up drives NWL; the MIM
low case moves the kick by 1.7 mV because both capacitors scale; the kicked NWL decays by 16 to
30 mV through the off pull-down; the isolation window, the restore against the tails and a reset
during a read hold on the change's numbers; the precharge returning while WL is high cannot reach
a stored node; back-to-back reads leave about 5.6 ns of precharge at ss.
