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
     - ``bl_diff_at_sae`` at every corner and both temperatures; the trim bench (not built yet)
       prints the differential at every code.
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
     - Every storage node set by ``.ic`` to a stated background in the macro and power benches.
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
     - Trim bench (not built yet), errors at every code.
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
     - Trim bench (not built yet).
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
     - ``reset`` bench, row ``reset_abort``, at every corner and both temperatures.
   * - 13
     - At ss, code 0 near the end of the kick and 0.85 ns steps make the model's trim pick
       code 2, which uses the whole 4.0 ns access limit.
     - moderate
     - Code 0 placed near 0.6 ns of development at ss and steps of about 0.4 ns, so code 1 gives
       106 mV and reads in 3.7 ns at ss. Whether the model's trim picks code 2, which would read
       in about 4.1 ns, is open until the model exists.
     - Delay-line runs at ss; ``bl_diff_at_sae`` and ``access_time``; the trim bench (not built
       yet).
   * - 14
     - At codes 6 and 7 the delay line was still high when the next read began, so sense enable
       fired at once.
     - moderate
     - Every stage of the delay line is gated by its start, so all taps clear within two gate
       delays of the start falling.
     - One macro run at ss, -20 C and code 7 outside sign-off (back-to-back reads at 100 MHz,
       no error, 6.2 ns access). Consecutive reads at every code from the trimmed one to 7 are
       to be a row of the trim bench (not built yet).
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
     - Trim bench (not built yet).
