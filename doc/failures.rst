Design failures
===============

Each failure below was met while building or reworking the macro, with its cause and the fix
that was taken. Corners are named as in the sign-off configuration (ss is 1.08 V and -20 C unless
a temperature is given).

Bit cell and array
------------------

A narrower pull-down leaked more.
   A 0.15 um pull-down leaked 0.53 nA at ff, 85 C, 1.32 V against 0.43 nA at 0.2 um, because of
   the narrow-width effect. The pull-downs are 0.2 um wide, in the flat minimum from 0.18 to
   0.22 um at 0.13 um length.

The access chain sat on the read-current row.
   At 0.5 um width the chain gave 3.57 uA at ss with NWL at -0.248 V, 2% over the 3.5 uA row.
   It is 0.6 um wide.

A weak kick could pass the margin benches.
   NWL near 0 V gives a higher read SNM, so a broken bootstrap looked like a better cell. The SNM
   and write-margin benches stop with an error when the driver's lowest NWL is above -0.1 V.

The write-margin operating point was metastable.
   A node set was ignored after ``reset``, and the DC operating point put the cell at q = qb =
   0.615 V. The bitline is now swept by a slow transient ramp from a state set by ``.ic``.

Control-language traps in the margin benches.
   ngspice rejects ``{vdd}`` in a ``dc`` command of the control section, forgets a ``let``
   vector when the next analysis makes a new plot, and reads ``<`` in ``let`` as a redirection.
   The benches pass vdd through ``.csparam``, keep sweep limits in ``set`` variables and compare
   with ``lt`` and ``gt``.

Wordline driver and NWL bootstrap
---------------------------------

NWL was kicked from vdd.
   Boost came before the NWL pull-down had engaged (a 0.3 ns gap at ss), so the kick started from
   vdd, NWL stopped at +0.72 V and the write failed. The release now waits for an NWL-low detector
   as well as for boost. A first version of the detector's delay had an odd number of inversions
   and released at once; it has an even number.

The kick plate was pulled down by coupling.
   When NWL fell, the plate held by a 0.5 um PMOS fell to about 0.54 V and the kick lost swing.
   The plate pull-up is 2 um wide.

NWL drifted up after an early kick.
   The stored-1 nodes recovering after NWL opened pushed NWL up by 30 to 40 mV in 1 ns, and the
   read current at ss was 2.5 uA. A settling delay after the detector, a 40 fF MIM hold capacitor
   on NWL and a kick capacitor sized for the late-boost case give 3.66 uA.

The read current fell with the extracted NWL wire.
   With the extracted line loads in the nwl bench, the read current at ss, 1.08 V, -20 C was
   3.11 uA (NWL -0.236 V), because 30 fF of NWL wiring lowered the kick ratio. The kick capacitor
   is 5.6 um and the hold capacitor 7.4 um square, and the plate pull-up is twice as wide.

A clamp on the kick plate did not engage.
   Two PMOS diodes from the plate to vdd drop about 1.2 V at ss, -20 C and 0.8 V at ff, 85 C, so
   they never conducted at ss, 1.32 V, and a clamp set to act there would take about 20% of the
   plate swing at ff, 1.08 V, where the NWL level row binds. The depth still scales with vdd.

The kick plate dipped when NWL fell.
   With a larger kick capacitor the plate fell to 0.69 V at ss, 1.32 V as NWL was pulled to
   ground, which lost swing and started the read window of the nwl bench early. The plate pull-up
   is 4 um, and the window starts when NWL passes -0.1 V.

The write sets the oxide peak.
   NWL reaches -0.323 V during a write at ss, 1.32 V, against -0.299 V during a read, because the
   falling storage nodes couple into NWL through the decoupling devices. This is not repaired.

The read current spreads beyond its row.
   Over 28 fixed-seed samples at ss, 1.08 V, -20 C the read current is 3.820 uA on average with a
   sigma of 0.208 uA, so the mean minus 3 sigma is 3.197 uA against 3.5 uA. Two more samples
   stopped at their operating point. This is not repaired.

The oxide limit was set by a late boost.
   A boost 1 ns after wl_en kicks from exactly 0 V after the cells have settled, and reached
   -0.333 V at ss, 1.32 V. The kick capacitor was reduced to 4.2 um by 4.2 um.

Boost edges were slow.
   The first pull-down enable put about 7 um of gate a row on the global boost line. A release
   NAND and an AOI enable bring it to about 3.7 um a row.

WL fell onto a kicked NWL when an access ended early.
   With WL falling on wl_en, an access cut by reset could let WL fall within about 30 ps of the
   NWL release, and WL's fall couples the floating, kicked NWL lower (2.86 fF of WL-to-NWL wire a
   row on about 200 fF, 17 to 19 mV at 1.32 V, against a 7 mV oxide margin). WL now falls two
   stages after the NWL pull-up enable and four after sel on any end, and the nwl bench runs a
   write cut after its kick and a read cut before it.

The NWL pull-down stayed on when sel ended an access before the kick.
   With sel falling before NWL had reached ground, the set gate released the pull-down only after
   WL had fallen. The sel PMOS of the set gate and the set_n pull-down are wider, so the pull-down
   is off before WL falls.

Every row switched with the global boost.
   The boost line drove the release gates of all sixteen rows, 6.1 um of gate a row. It is gated
   by the row's own select first, so the line sees 1.1 um a row and idle rows stay quiet. The row
   drivers' energy rose all the same, from 0.709 to 0.896 pJ a cycle on the power bench at tt
   (extracted array), with the faster NWL start and the kick capacitor of 5.45 um; where the rest
   goes was not split further.

A smaller hold capacitor cost read current.
   In a one-driver copy of the nwl deck at tt, the row's supply split device by device gave 915 fJ
   an access: the NWL pull-up 305, WL 130, the pull-down enable 99, the kick plate 82 and the rest
   under 50 fJ each. A hold capacitor of 5.0 um with a 4.48 um kick at the same oxide (1.6414 V)
   saved 103 fJ an access, but the read current at ss, 1.08 V, -20 C fell to 3.907 uA, because the
   cells push the floating NWL up further on the smaller total; with no hold capacitor it fell to
   3.70 uA. A pull-down and enable scaled to 0.75 saved 34 fJ but put the kick 23 ps later. Neither
   was kept. The two 12 um series PMOS of the pull-down enable were replaced by one 3.5 um PMOS from
   a three-input set gate that turns off once NWL is seen low. Releasing that enable from the
   release gate added two stages and put the kick 120 to 180 ps later, and a 1 um set PMOS fought
   the release; the set gate's detector input and a 1.5 um PMOS fixed both. Kick and hold
   capacitors of 5.645 and 7.9 um hold the oxide (1.6414 V at ss, 1.32 V, -20 C) and the read
   current (4.090 uA at ss, 1.08 V, -20 C) on the nwl bench. The power bench at tt gave the row
   drivers 0.8555 pJ a cycle against 0.8955, and the decoder 0.1082 against 0.1214.

WL came under 0.1 ns ahead of NWL at ff.
   The row's NWL must reach 0.61 V, where the decoupling device of a stored 1 opens, at least
   0.1 ns after WL passes 0.4 V, where the access device starts to conduct. In the first read of
   36 ns copies of the macro decks of the tree of 760402a (extracted array, whose rows carry no
   wire resistance, so every cell sees the driver's WL) the gap was 209 and 208 ps at ss, -20 and
   85 C, but 94 ps at ff, -20 C and 99 ps at ff, 85 C: every stage of the NWL start is a gate delay
   and shrinks with fast devices. The pull-down enable pmos is 2.2 um in place of 3.5 um: in 15 ns
   copies of the macro decks of the CI run of 6cc8168 with that change the gap is 106 and 111 ps
   at ff, -20 and 85 C and 239 and 237 ps at ss, and the first read at ss, -20 C, code 1 senses
   117.6 mV in place of 121.3 mV (109.1 mV with the MIM low) and reads in 3.525 ns. On the nwl
   bench the oxide rose by 0.4 mV (1.6418 V at ss, 1.32 V, -20 C) and the read current at ss,
   1.08 V, -20 C by 0.5 % (4.112 uA). A 2.8 um device gave only 101 ps on the nwl bench at ff,
   -20 C, 1.32 V (96 ps at 3.5 um).

Column
------

dout fell 0.75 ns after the latch enable at ss.
   The output latch node that was not pulled down rose only through a minimum feedback PMOS.
   PMOS stacks now drive the other storage node too.

A systematic offset followed the previous dout.
   The stack PMOS gates on q and qb changed capacitance with their drain state, which gave 3 to
   5 mV of offset that depended on the last read (4.997 mV mean at ff over 30 samples). They are
   driven through a second inverter, and the offset is 0.02 mV either way without mismatch.

The latch resolved slowly near the flip point at ss.
   Its balance point at 1.08 V, -20 C sits at both thresholds, so 1.35 ns of sense enable was not
   enough at 0.05 mV steps of the offset search. The offset bench holds sense enable for 5 ns
   before reading the decision.

The offset bench read every sample as failed.
   Its check required dout to be at or above 0 V, but the low output sits a few microvolts below
   ground. The check looks only for the placeholder that a failed measure leaves.

The set-reset output latch had a systematic offset.
   Without mismatch it gave 0.81 mV at tt and 1.54 mV at ff, because q_n drove one 1 um gate
   while qb_n drove a 1.6 um NAND, so in the amplifier's common-mode dip the two inverters rose
   unequally and fed back through their Miller capacitance. The gates on q_n and qb_n are
   matched, which gives 0.07, 0.02 and 0.12 mV.

The first set-reset latch was slow.
   sae to dout took 0.27 ns at ss with 100 mV, because the input inverters and the 1.5 um pin
   PMOS were weak at 1.08 V, -20 C. Wider inverters, NAND and pin PMOS give 0.235 ns.

dout glitched the wrong way on a slow decision.
   With 4 mV at ff, 85 C, q and qb both dipped below the inverter trip point, so both halves of
   the pin driver pulled, and a read of 0 took dout to 0.86 V before it settled. Input inverters
   skewed low (0.6/0.5 in place of 1/0.3) cut this to 0.13 V at a cost of 23 ps at ss. At 1 mV
   the glitch still reaches 0.84 V at ff, 85 C. This is not repaired.

A shared write enable moved the write end and the precharge energy.
   One 2 um enable device under both data devices of a write driver takes 2 um of gate a column
   off wd_en, since only one side pulls down in a write. With the old driver the lighter wd_en rose
   68 ps sooner at ss and its sharper edge sped the first slow stage, so the write end came about
   150 ps earlier; a wd_en driver scaled to 1.4/0.7 um brought it back within 13 ps. The shared
   tail node is discharged in every write and recharged from the bitline, about 40 fJ more a write
   in the precharge group, which the 0.4 um precharge pull-ups (0.6 um before) partly win back. A
   written line then recovers to within 5 mV in about 1.2 ns at ss, -20 C, against 0.83 ns, and
   the precharge returns 140 ps after WL's 50% fall on a read at ff, 1.32 V, -20 C, against 148 ps.
   Restore pull-ups of 0.3 um in the amplifier saved 7.8 fJ a cycle but raised the offset sigma at
   tt from 10.848 to 10.883 mV on the sa_offset bench, so they stay at 0.5 um. Splitting the
   supplies of a scratch deck with 0 V ammeters stopped its operating point (timestep too small at
   the clock buffer); separate supply sources worked.

Access timing
-------------

The access latch did not set.
   The start pulse of about 0.15 ns could not flip the NAND latch once its output drove the
   wordline, write, sense and precharge gates, and the latch sat near mid-rail. The latch output
   is buffered by two inverters before it fans out, and the pulse is two delay pairs wide.

Precharge was still on when the wordline rose.
   ``pch_n`` was taken from the buffered ``wl_en`` through a NOR gate and a three-stage driver,
   and rose 0.5 ns after ``wl_en`` at ss. It now comes from the access latch through one NOR gate
   and one inverting driver, level with ``wl_en``.

Precharge began while the wordline was still high.
   The wordline falls about 1.3 ns after ``wl_en`` at ss, after its NWL has returned, but
   precharge waited only two delay pairs. It now waits ten.

Read access missed 4.0 ns at ss.
   The first macro run at ss gave 4.19 ns at -20 C and 4.28 ns at 85 C. The output latches opened
   only after sense enable through a gate and a driver, and the start delay held three delay
   pairs where the address needs two. The latches now open with the sense start, which is safe
   because they ignore an amplifier whose outputs are both high, and the start delay has two
   pairs.

The access was serial.
   At ss, -20 C, code 1 the wordline enable rose 1.32 ns after the clk pin, although the address
   register had settled at 0.54 ns, and NWL was pulled down only after WL was up. The access
   latch is now set by a pulse from the clock edge, and a replica of the address path gates only
   the last wordline-enable stage.

The access latch did not hold.
   Set by a short pulse from the clock edge, the latch let go before the wordline enable was
   up at ss. The pulse now sets a latch that only reset, the end of the access or an idle cycle
   clears.

The wordline stayed up after the sense decision.
   WL fell only after NWL had returned, 2.9 ns after sense enable at ss, so the read bitline fell
   from 1.01 V to 0.53 V at ss and nearly to ground at tt. An end signal now drops the wordline
   enable 0.73 ns after sense enable, and the row's WL pull-down is twice as wide.

The wordline still fell 1.96 ns after sense enable.
   With wl_en dropped by the end of the access, WL fell 1.96 ns after sae at ss, -20 C, code 1
   (copy of the macro deck, extracted array, 10 ps step). sae now drops wl_en through a NOR with
   the end of the access, and the enable gate's end input has a 3 um pmos of its own, so wl_en
   falls 0.29 ns after sae and WL 1.47 ns after it. The rest is the driver, which lets WL fall only
   after NWL has returned (0.9 ns after wl_en), and stays open.

Precharge came back on before WL was low.
   Two slow stages after wl_en were shorter than the driver's delay from wl_en to WL falling, so
   precharge came on 0.48 ns before WL fell at ss and 0.15 ns before it at ff, on reads and
   writes. A stored 0 rose to 33 mV (ss) and 93 mV (ff) on a read in the reviewer's decks. Six
   stages now wait for WL: precharge comes on 0.39 ns after WL falls at ss, -20 C and 0.15 ns after
   it at ff, 1.32 V, -20 C.

The differential at sense enable fell to 99.6 mV.
   With the faster sequence the schematic macro bench at ss, -20 C, code 1 read without error
   in 3.49 ns but sensed 99.62 mV, under the 100 mV row, because the delay line still takes about
   1.7 ns at code 1 and the kick starts later relative to it.

The differential fell to 67 mV on the extracted array.
   With the extracted bitlines the macro bench at ss, -20 C, code 1 sensed 67.41 mV. The row read
   from the worst inner-node state first moves its bitlines about 16 mV the wrong way after WL
   rises, and develops at 80 to 95 mV/ns only after the kick. The delay line now puts sense enable
   at 3.47 ns from the clk pin at code 1, which gives 107.0 mV and 3.866 ns.

The code above the production code misses 4.0 ns.
   In a 20 ns copy of the macro deck at ss, -20 C, code 2 reads in 4.243 ns, because 100 mV is
   reached only at about 3.45 ns and sense enable to dout takes 0.36 ns. The kick lands 0.77 ns
   after WL inside the wordline driver. This is not repaired.

   On the tree of commit d1fdf10 (extracted array, larger kick capacitor) a copy of the
   macro deck with the trim code set to 2 reads without error in 4.255 ns with 184.8 mV at ss,
   -20 C, and in 4.335 ns with 280.1 mV at ss, 85 C, against 3.836 and 3.886 ns at code 1. A code
   step is about 0.42 to 0.45 ns here, so the code above the production code would need the read
   0.26 to 0.34 ns faster, or a step under about 0.12 ns. Neither is built.

   After the read-end rework (commit d529d9a) code 2 reads in 4.244 ns with 186.2 mV at ss,
   -20 C and 4.321 ns with 277.7 mV at ss, 85 C, against 3.824 and 3.867 ns at code 1 in the CI
   run of the same commit. The rework ends the read sooner but does not bring sense enable
   forward, so the code-2 access is unchanged within 15 ps.

A restore that follows the read window would fight the tails.
   Restoring q and qb when the read window ends, while sae still holds the tails on, would draw
   about 1.7 pJ a read (estimated from the tail and restore sizes), more than the whole saving of
   the isolation. The restore is an OAI of the sense start, sae and rst_n: it stays off from the
   sense start of a read until sae has fallen, and reset restores at once.

The precharge waited for a wordline end that had moved.
   With WL falling 0.94 ns after sae at ss in place of 1.47 ns, the six slow stages that held the
   precharge off after wl_en fell kept it off for 0.5 ns longer than needed. Four stages put the
   precharge on 0.46 ns after WL falls at ss, -20 C, code 1, and 0.15 ns after it at ff, -20 C
   (copies of the macro deck, extracted array).

The replica raced the registered access signals.
   The replica of the address path rises with the registered rd and wr, but the access signal
   formed from them took a NOR and an inverter more. On a ce-low cycle after a read its last
   stage rose 63 and 64 ps (ss, -20 and 85 C) and 31 ps (ff, 85 C) before access fell, and
   ready_n dipped to 0.87 to 0.92 V; on the read after an idle cycle it rose from 7 ps before to
   12 ps after idle fell, and the idle-cycle end dipped to 1.04 V at ss and 1.24 V at ff. ready is now one gate of r4 and
   (rd or wr), so a falling rd reaches ready_n from the register, and the idle-cycle end takes
   the replica two stages later. In copies of the macro deck with ce low on the second cycle
   and of the reset deck (30 to 36 ns, extracted array, ss and ff, -20 and 85 C), r4 rises 27 ps
   (ff, 85 C) to 76 ps (ss, -20 C) after rd falls, ready_n stays where it sits on a cycle with
   nothing to race (1.04 V at ss, 1.27 V at ff), the idle-cycle end fires 29 to 105 ps after
   idle falls, and the first read is 41 ps sooner at ss, -20 C because ready no longer waits for
   the NOR.

Code 2 misses the 3.6 ns goal at ss, -20 C.
   Four states of the sequence were run at code 2 (15 ns copies of the ss macro deck, first read
   from the worst inner-node state, extracted array): d1fdf10, 4.255 ns (-20 C) and 4.335 ns (85
   C); d529d9a, after the read-end rework, 4.244 and 4.321 ns; b532c3c, after the delay line was
   entered at the code's tap (about 0.15 ns a code) and the NWL half of the row driver got one
   pull-down enable stage, 3.72 and 3.62 ns at a truncation tolerance of 0.5; 760402a, after the
   replica repair, which lets ready follow the registers directly, 3.680 and 3.570 ns (135.2 and
   182.3 mV). The goal is 3.6 ns for codes 1 and 2, with at least 100 mV at sense enable for both,
   also with the MIM low; it is met at 85 C and missed by 80 ps at -20 C. At ss, -20 C the bitlines
   split by about 90 mV/ns at sense enable (about 14 mV a code), code 1 gives 121.3 mV at 3.532 ns
   (106.2 mV with the MIM low on b532c3c, not run again), and sense enable to dout takes 0.28 ns.
   Code 1 can come at most about 0.07 ns sooner before the MIM-low differential falls under 100 mV,
   so code 2 would land at 3.6 ns only with code 1 at that floor and a code step of under 0.1 ns,
   which leaves no margin; the goal needs the read path itself faster by about 0.08 ns, from the
   clk pin to WL (0.90 ns to wl_en, of which the replica of the address path and the ready gate
   take about 0.2 ns and the enable gate and its driver 0.18 ns) or in the development. Neither is
   built: a shorter replica would eat the 27 ps by which it now trails a falling rd at ff, 85 C.
   With the 2.2 um pull-down enable that keeps NWL 0.1 ns behind WL at ff, code 2 reads in 3.673 ns (131.5
   mV) at -20 C and 3.564 ns (177.5 mV) at 85 C.

Sense-enable delay line
-----------------------

The delay line slowed when hot.
   With long-channel stages before the first tap, sense enable came 0.31 ns later at ss, 85 C
   than at -20 C, while the cell reads faster when hot, so access would have been about 4.25 ns.
   The part before the first tap is built from short-channel inverters, and the first tap moves
   0.05 ns between -20 and 85 C.

The tap select was slow.
   A three-level transmission-gate select took 0.86 ns from the selected tap to sense enable at
   ss. The code is decoded once into eight selects that each gate one NAND, and the sense-enable
   driver is stronger.

Code 0 came 1.7 ns after the sense start at ss.
   Five stages before the first tap and a select tree of 0.3 um transmission gates added 0.8 ns
   to the chain. The first tap now follows three stages and the select devices are 0.5 um wide,
   which gives 1.4 ns at code 0 and 0.38 to 0.43 ns a code at ss.

A MIM capacitor on the ramp stopped the operating point.
   With a kit MIM capacitor as the ramp's load at ss, -20 C, dynamic and true gmin stepping and
   source stepping all failed and every node came out not a number. The same happened with it on
   a tap or on sae, but not on the inverted start, and a ``.nodeset`` also let it converge. The
   cause was not found. A PMOS gate capacitor is the ramp's load.

A slow ramp into the stacked entry gates tripped late.
   The entry gates tripped near 0.68 V, 0.66 ns after the ramp's midpoint, because their inner
   nodes sat near vdd minus a threshold and were discharged by a device barely on. A detector
   inverter and a launch inverter sharpen the ramp.

The first read after the operating point came about 50 ps late.
   The ramp stack's inner nodes floated between four switching devices. Three devices of the
   stack are held on, and only the one at the ramp end switches. About 7 ps remains, from the
   entry gate.

Code 1 added only 0.07 to 0.12 ns.
   The last entry gate drove a stronger inverter than the other stages, and the entry path is
   more sensitive to load than the pass path. Stage 0 is an ordinary stage, and an entry gate
   that is never selected buffers tap 0.

Reset took 0.26 ns to drop sae at ss.
   The enable gate's reset pull-up was 3 um and the driver's NMOS 4 um. Both are 6 um, which
   gives 0.18 ns.

sae fell 0.67 ns after the sense start fell.
   A two-inverter tap buffer held it. An entry gate that clears with the start gives 0.53 ns.

The ramp's first width put code 1 on the differential row.
   With a 4.7 um ramp capacitor code 1 came too early for 100 mV at ss; at 6.4 um the macro bench
   gave 109.9 mV and 3.513 ns at ss, -20 C, code 1 (extracted array), which leaves no room for
   the MIM-low crossing. At 6.9 um it gives 121.4 mV and 3.62 ns.

Most of the delay line's energy is the sae driver.
   Split by part at tt, code 1, a read took 0.218 pJ in the sae driver (about 0.19 of it the
   130 fF sae line), 0.073 in its gate node, about 0.054 in the ramp capacitor and stack and under
   0.02 each in the rest, so the ramp and the detector's short-circuit current were small targets.
   Narrowing the four ramp devices to 0.15 um reversed the temperature behaviour (hot 64 ps slower
   than cold, against 79 ps faster), by the kit's narrow-width effect. Six or eight devices in
   series with a smaller capacitor saved 6 to 9 fJ a read but widened the cold-to-hot spread to 88
   to 103 ps. Narrower launch gates and launch inverter and a halved ramp discharge device, with the
   ramp capacitor widened to 7.69 um to hold every code within 10 ps at ss, saved 9 fJ a read at ss
   (power bench at tt: 0.2098 against 0.2157 pJ a cycle). A 12 um sae pull-up in place of 16 um saved
   11 fJ more but slowed the sae edge from 0.107 to 0.129 ns and access by 14 ps, so it was not
   taken. One screening deck with a 4.57 um ramp capacitor stopped at the operating point with a
   timestep too small; the same circuit at 4.71 um ran.

Benches
-------

The stimulus had two points at time zero.
   A pin that starts high was written as a point at 0 ns followed by an edge at 0 ns, and ngspice
   warned of non-increasing PWL times. The generator now replaces the first point instead.

The macro operating point took minutes.
   With only the storage nodes set by ``.ic``, dynamic gmin stepping needed about 380 Newton
   iterations of 0.18 s each on the whole macro. Each macro bench now runs one transient, stops
   at the first clock edge to write the storage nodes and resumes, so the operating point is
   solved once a run.

One SNM sample failed its operating point.
   At fs, -20 C, sample 39 of 40, the DC sweep after the wordline-driver transient stopped with
   "timestep too small" at its first point, because the inner access nodes of the row's cells float
   between two off devices. A 1 Tohm shunt on every node of the SNM bench lets it converge and
   moves the SNM of sample 1 by 0.8 mV.

The power bench ended before its last cycle.
   The transient stopped at the last source edge, before the sixteenth cycle had ended at the
   pin, and the figure script refused the short record. The transient runs 1 ns longer.

A 0 V ammeter a block group broke the operating point.
   Eleven 0 V sources in series from one vdd source, one a block group, left the macro's
   operating point at ss, -20 C without a solution (dynamic and true gmin stepping and source
   stepping failed) on both the schematic and the extracted array, while the same deck without
   them converged. Each group now has its own vdd source, and the macro's power is their sum.

The extracted array could not be given its initial state.
   With the array's layout named, the macro bench stopped with ".ic syntax error", because the
   flat extraction names a storage node xr0c0_q while the .ic lines named xarray.xr0c0.q two
   levels down, which signoff renames only one level deep. The generated .ic lines of the macro
   benches carry the extracted names.

Supply power is over its limit.
   The power bench gives 0.368 mW at tt with an ``sg13g2_buf_8`` clock buffer and 0.385 mW after
   the clock buffer was reduced to ``sg13g2_buf_4`` and the output latches were opened with the
   sense start, against 0.3 mW. The supply current in 0.25 ns bins puts about 0.35 pJ on each
   clock edge, 0.9 pJ on a write's bitlines and precharge and 1.1 pJ on a read's sensing and
   outputs. The row stays open.

   A supply split into block groups at tt, schematic, put the timing block first (0.85 pJ a
   cycle), then the interface registers (0.70 pJ), precharge (0.62 pJ) and the row drivers
   (0.54 pJ). Clock-gating the write-data register with the kit's clock gate brought the
   registers to 0.61 pJ and the clock buffer from 0.18 to 0.10 pJ, and the power bench to
   0.368 mW (0.3677 mW), still over 0.3 mW.

   On the extracted array the power bench gave 0.3684 mW. Half-size precharge devices, a replica
   two stages shorter and the one-hot delay-line select gave 0.3665 mW: the timing block fell by
   0.059 pJ a cycle and the delay line rose by 0.027 pJ.

   A fourth attempt isolated the sense amplifiers outside a read, replaced the output latch by a
   set-reset latch with no enable, ended WL with wl_en, entered the delay line at the code's tap
   so that the stages past it never switch, gated the boost by the row select and cut two
   precharge delay stages. The power bench at tt (extracted array, the ramp capacitor at 6.4 um)
   gave 0.3588 mW, in pJ a cycle: row drivers 0.896, timing 0.707, registers 0.603, precharge
   0.456, delay line 0.215, sense amplifiers 0.206, output latches 0.199, decoder 0.121, clock
   0.099, write drivers 0.067, array 0.017. The latches fell by 0.32 pJ and the precharge by 0.19
   pJ, but the row drivers rose by 0.19 pJ and the sense amplifiers by 0.14 pJ (the restore of
   the isolated nodes). The row stays open.

   A fifth attempt cut where the energy was measured to go. Split stage by stage at tt, the timing
   block's largest items were the wd_en driver (108 fJ a cycle), the wl_en driver (77), the pch_n
   driver (77), the boost driver (53), the wl_en gate (51) and the develop_n driver (50); the nine
   slow stages took about 30 fJ in all. The row driver's NWL pull-up took 305 fJ an access and WL
   130 fJ, and the delay line's sae driver 0.22 pJ a read. The shared write enable, the smaller
   wd_en driver and the 0.4 um precharge pull-ups took the timing group from 0.707 to 0.6505 pJ a
   cycle (power bench at tt, 0.3551 mW); the single pull-down enable stage of the row driver took
   the row drivers from 0.8955 to 0.8555 and the decoder from 0.1214 to 0.1082 (0.35313 mW); the
   narrower launch gates of the delay line took it from 0.2157 to 0.2098 (0.3582 mW). Each ran on
   its own against 0.35878 mW on the same tree. Together they gave 0.34899 mW in the clean-clone
   CI run of 4dd1eb9 (3.489 pJ a cycle). The row stays open.

The macro transient costs twice its budget.
   A macro transient at ss takes about 11 CPU minutes against 6. A profile of the run put 94% of
   the time in device evaluation (about 5,500 PSP devices and 19,483 equations, about 40 ms a
   Newton iteration). Saving fewer vectors and a 1 ns step limit saved nothing.

   On the extracted array one macro transient at ss, 85 C took 788 CPU seconds with gear
   integration and 615 with trapezoidal integration, but the trapezoidal run moved the figures
   (access 3.517 against 3.457 ns, differential 112.3 against 119.5 mV), so the benches keep gear.

   A profile of the first 20 ns of that run (ngspice ``rusage``) split its cost three ways. Parsing
   and subcircuit expansion took 21 s, because every kit device expands the kit's parameter file.
   The operating point took about 125 s: 376 iterations of dynamic gmin stepping (the PSP noise
   node of an off device leaves the first matrix singular), each about ten times dearer than a
   plain DC iteration, because ngspice clears the matrix row of each of the 672 ``.ic`` nodes
   against every node on each iteration. The transient took the rest, about 5 Newton iterations
   a timepoint at about 40 ms each, nearly all of it device evaluation. Source stepping in place
   of gmin stepping cut the operating point by 10% only. A 250 ps step limit in place of 100 ps
   gave fewer accepted points (2511 against 2850) but 850 rejected ones and took as long (14.3
   and 15.2 CPU minutes at ss, 85 and -20 C), with access 15 ps later. A 1 ns step limit stopped
   at 2.7 ns with a timestep too small. The macro benches keep the 100 ps limit, and the row stays
   open.

CI took 356.6 CPU minutes against 300.
   The clean-clone CI run of 4dd1eb9 spent 205 simulator minutes on the eleven macro transients
   and about 150 on the rest. The macro runs cannot lose a corner, a cycle or a tolerance, so the
   other benches were made cheaper where they simulated what their figures do not use, and each
   change was run against the old deck:

   - nwl: the fifteen idle rows, of which only the boost gate switches, became those gates: 25 s
     a run against 60 to 75 s, every figure the same to the printed digit at ss and ff.
   - snm and write_margin: the wordline driver and its row set the NWL level in a first
     transient and were then still evaluated at every point of the sweeps; ``alterparam`` with
     ``.if`` now rebuilds the deck without them, and the first transient stops at 3 ns, after the
     deepest NWL point of all 480 runs of that CI run: 2.2 and 2.1 s a run against 3.9 and 4.6
     s, margins within 0.1 mV (one write margin 1.3 mV lower, one step of the ramp).
   - sa_offset: ten halvings in place of twelve and the later edges 2.5 ns sooner: 7.5 s a run
     against 11.2 s, offsets within 0.08 mV.
   - leakage: a 4 ns step limit, figures within 0.05 %; reset: 10 ns through the clock stop,
     dout edges within 1 ps; macro: a 400 ps limit (3.8 %) and no direct operating-point
     iteration (about 6 s a run).
   - macro, power and reset: the background held by sources in place of ``.ic`` (below), about
     37 s a run.

   The clean-clone CI run of 6cc8168 took 290.0 CPU minutes and 42.4 minutes on 8 cores (macro
   188.9 simulator minutes, all 289.6), and that of 9b4ffb7 279.8 CPU minutes and 41.2 minutes
   (macro 183.2, all 279.7). It is still over the 200 CPU minutes that a 2-core machine allows;
   the macro transients alone take over 180.

   With the model, trim, logic and flow benches and the production code at 3, the clean-clone CI
   run of 2bf9f61 took 338.9 CPU minutes and 53.0 minutes on 8 cores (macro 194.2, trim 20.4).
   An accounting run of a 15 ns copy of the tt, -20 C macro deck put 89 % of the transient in
   device evaluation, with 153 of 550 time points rejected; gear integration in place of
   trapezoidal took 108.7 against 84.0 CPU seconds on a 15 ns copy at ss, -20 C with more points
   and more rejections. The narrow-input fault first reran the whole trim bench (about 22
   minutes, after every other run: the CI run of 403ac85 had finished its benches at 45 minutes and
   was stopped there, about 20 minutes short of its end) and is now caught by the model's own
   trim-code row at ss in 6.5 minutes. Listing the trim bench first in
   the configuration did not make it start first.

The macro bench's 100 ps step makes sense enable late.
   Copies of the macro deck run for 15 ns at ss, -20 C, code 1 (first read, word 1, extracted
   array) with step limits from 5 to 100 ps put sense enable at 3.25 ns (5 ps), 3.27 ns (10 ps),
   3.36 ns (25 ps), 3.46 ns (50 ps) and 3.47 ns (100 ps) from the clk pin. The differential at
   sense enable is 124.0, 125.4, 132.5, 139.4 and 142.0 mV, and dout settles at 3.61, 3.63, 3.71,
   3.81 and 3.82 ns. Trapezoidal integration gives the same figures as gear at 10 ps and worse
   ones at 100 ps (3.60 ns, 151.2 mV). Most of the error builds up in the delay line, whose many
   edges each come out slow at a coarse step. With a truncation tolerance of 1 the 100 ps run gives
   3.32 ns and 130.4 mV, at about twice the transient's cost. The sign-off benches keep the 100 ps
   limit, because a finer one would multiply the CI's largest cost, so their access times are
   about 0.2 ns pessimistic and their differentials about 18 mV optimistic at ss, -20 C. The
   figures at 10 ps are recorded beside them.

The kick benches spent their time on a fixed 5 ps step.
   The nwl bench took 105 s a run with a 5 ps step limit over 20.5 ns. A 20 ps or 50 ps limit at
   ngspice's default truncation tolerance ran in 23 to 32 s but raised the oxide by 2.8 to 3.8 mV,
   which is half the oxide row's margin. With the truncation tolerance seven times tighter
   (trtol 1) and a 50 ps limit the run took 46 s and the oxide moved by at most 0.6 mV, but the
   read current at ss devices with the MIM low, 1.08 V, -20 C rose by 1.0% (3.660 to 3.697 uA).
   With trtol 1 and a 10 ps limit it rises by at most 0.5% and the oxide by at most 0.6 mV, at 50
   to 64 s a run, so the nwl, snm and write-margin benches use that. The read current's own
   window starts where NWL crosses -0.1 V, so its figure moves by a few tenths of a percent with
   any change of step. The sense-amplifier offset bench moved by 1.6 mV on one sample with a 50 ps
   limit, so that bench keeps its 5 ps step.

The kit's transistors never limited the time step.
   The charges of the kit's PSP devices lie far under ngspice's default charge tolerance
   (1e-14 C), so the truncation-error control never engaged and each step equalled the step
   limit. A chain of 20 inverters at ss came out 30 ps late at a 100 ps limit and 97 ps late at
   50 ps, against a 2 ps step. In 15 ns copies of the macro deck at ss, -20 C (first read, the
   delay line entered at the code's tap), trapezoidal integration with a truncation tolerance of
   1 put sense enable 16 ps, the differential 0.4 mV and dout 12 ps from a run at a hundredth of
   the charge tolerance (at ff, -20 C: 7 ps and 1.3 mV), and halving the step limit moved them by
   under 2 ps and 0.1 mV, at 1.3 times the Newton iterations of the old setting. Gear
   integration at the same tolerances needs about 1.8 times the iterations for the same error,
   and gear at the old settings was 77 ps late with this delay line. This explains the earlier
   note that trapezoidal integration moved the figures: that run kept the default tolerance.

   A truncation tolerance of 1 did not hold on the final ramp (6.9 um). In 15 ns copies of the
   macro deck at ss, code 1, halving the 100 ps limit moved sense enable by 32 ps and the
   differential by 3.8 mV at 85 C, and at -20 C the tolerance of 1 put sense enable 51 ps later
   than a tolerance of 0.5 while halving its limit moved it by under 2 ps, so halving alone did not
   show the error. With a tolerance of 0.5 and the 100 ps limit, sense enable, the differential
   and dout land 13 ps, 0.7 mV and 12 ps (-20 C) and 15 ps, 1.2 mV and 15 ps (85 C) from runs at a
   hundredth of the charge tolerance, and halving the limit moves them by 0 ps and 0 mV (-20 C)
   and 7 ps and 1.0 mV (85 C), at about 1.25 times the Newton iterations of a tolerance of 1 over
   a read. The macro, power and reset decks use trapezoidal integration with a truncation
   tolerance of 0.5 at the 100 ps limit.

   At that tolerance the limit matters only in the quiet end of each cycle, so the macro deck
   now allows 400 ps, which saves 3.8 % of a run. In 15 ns copies of the macro decks of the CI
   run of 4dd1eb9 (first read from the worst inner-node state, code 1), halving 400 ps moved
   sense enable, dout and the differential by at most 1 ps and 0.3 mV at tt, ss, ff and sf, -20
   and 85 C, and by 4 ps and 0.6 mV at fs, -20 C; the whole macro pattern at ss, -20 C gave 3.577
   ns and 120.3 mV at 400 ps, 3.577 ns and 120.4 mV at 200 ps and 3.573 ns and 119.7 mV at 100 ps.
   At the production code 3, the whole macro pattern at 200 ps (``signoff sim
   signoff/sourdine.toml macro --corner ss,fs`` on a copy of commit c1ceb57 with the limit
   halved, extracted array) against the clean-clone CI run of c1ceb57 at 400 ps moved access and
   the differential by 0 ps and 0.1 mV at ss, -20 C, 0 ps and 0 mV at ss, 85 C, 5 ps and 1.5 mV
   at fs, -20 C (3.048 against 3.043 ns, 206.7 against 205.2 mV) and 0 ps and 0 mV at fs, 85 C;
   tt, ff and sf were not rerun at code 3.
   The power deck keeps 100 ps: halving it moved the average power of the whole tt pattern from
   0.34899 to 0.34895 mW and each block's energy by at most 0.0002 pJ a cycle. The reset deck
   allows 10 ns through its clock stop, where its reads land within 1 ps of a 1 ns limit.
   Changing the tolerances with ``option`` in the middle of a run had no effect, and a 250 ps
   step limit saved 4%.

A node set in place of .ic lost the array's state.
   With ``.nodeset`` on the storage nodes, which would have halved the operating point's cost,
   512 storage nodes of the macro came out between the rails (0.52 V at ss). Gmin stepping of 10
   steps did not converge. The benches keep ``.ic``, on q alone: the operating point finds qb
   from the cell, which costs about 30 s less CPU a run at ss with every node still on its rail
   at the first edge.

   The .ic nodes still cost each macro-sized run about 37 s. A 0.3 ns copy of the ss, -20 C macro
   deck took 11 s of analysis without its 352 ``.ic`` lines against 50 s with them, at the same
   250 gmin iterations: ngspice forces each .ic node on every iteration. The macro, power and
   reset backgrounds are now behavioural current sources that pull each node to its value through
   10 ohm while a hold line is 1 and carry no current once it falls to 0 at 0.15 ns, before reset
   ends. In 6 ns copies the storage and inner nodes came out equal to the ``.ic`` run to 10 uV at
   0 ns, 0.2 ns and 4.9 ns, and the run took 33 s against 71 s; the whole macro pattern at ss,
   -20 C gave the same 3.532 ns and 120.3 mV, the reset pattern at ss the same counts with every
   dout edge within 2 ps, and the power bench the same energy in every group but the timing block
   and the registers, which the replica repair (760402a) changed and which were not run with
   ``.ic`` after it. The leakage bench keeps ``.ic``,
   because signoff renames its one-level node names for the extraction, which it does not do in
   a source line.

Model and trim
--------------

The trim transient's operating point failed at ss.
   With 0x5555 in the even words and every row's inner nodes held, gmin stepping and source
   stepping both failed. With 0xaaaa in the even words the operating point converges; the cause
   was not found. The trim pattern holds 0xaaaa in the even words.

One offset sample set decided the trim code.
   The model draws 32 amplifiers in one deck with seed 1, which gave an offset sigma of 15.4 mV at
   tt (18.5 mV at the 90 % bound) and made the model's trim code 3 at ss, where point estimates
   give 1. The same search with seeds 2, 3 and 4 gave 11.8, 9.8 and 9.4 mV, and the offset bench's
   30 samples gave 10.84 mV (seed 1) and 11.51 mV (``--seed 2``), so seed 1's set is a wide draw
   and not a fault of the deck: its first amplifier trips at 16.5 mV against 16.7 mV for the
   offset bench's first sample. The sample count was kept, so the production code is 3, within
   4.0 ns at ss. More samples would tighten the bound at about 1.5 CPU minutes a command.

The block decks were slow at the offset bench's settings.
   The offset search took 105 s for 16 amplifiers at a charge tolerance of 1e-16. Trapezoidal
   integration at a truncation tolerance of 0.5 over a 5 ns run gave the same offsets to the 1 mV
   step in 42 s, and the delay deck went from 16 s to 6.6 s within 9 ps.

A transient shorter than its step limit did not start.
   A 0.3 ns transient at a 400 ps limit stopped at its first time point with "timestep too small".

Interface logic
---------------

Icarus 12 rejected the first testbenches.
   The Debian Icarus that CI installs refused ``return`` in a task and a whole-array initialiser,
   and its vvp stopped on an assertion for ``fork ... join_none`` inside an automatic task, all of
   which Icarus 13 accepted. The testbenches wrap each check in an ``if``, and the reset pulse runs
   in its own process started by an event.

A reset set by a declaration was never seen.
   In Icarus, ``logic rst_n = 1'b0`` makes no falling edge, so the interface registers were never
   reset. With we unknown at the first edge the model made every word X, and the first six cycles
   of the comparison with the macro read X. The testbenches start rst_n unknown and drive it to 0
   at 0.2 ns.

The stock power grid did not fit a 50 um core.
   The flow stopped with PDN-0185, because the TopMetal1 straps of the platform's grid need about
   54 um of core width. The core is 60 um square.

The register outputs missed a 0.65 ns budget.
   The plan allowed 0.25 ns of clock and 0.40 ns of register from the clk pin to rd, wr, a and d.
   The Liberty fanout limit of 8 forces a two-level clock tree for 22 registers, 0.31 to 0.36 ns
   at the slow corner. With the stock port buffers the outputs settled at 0.844 ns, and without
   them, with sg13g2_buf_4 and buf_8 in the tree, at 0.709 ns. The budget is 0.8 ns, which the
   routed block meets with 0.091 ns to spare. The macro's own netlist has one clock buffer and
   was not timed by STA.

Layout
------

Metal1 pads under the contacts broke M1.d.
   The first cell drew a minimum square of Metal1 on each contact, under the 0.09 um2 minimum
   area. The pads are drawn as short wires.

The array did not extract without its cell.
   signoff extract needed the bit cell listed as a cell of the configuration, although it is
   drawn only inside the array. It is listed with an empty layout.

Ideal capacitors failed LVS.
   The schematic array carried ideal wire capacitors, which the layout has no device for. They
   were removed once the array was drawn, because the extraction gives the wiring.
