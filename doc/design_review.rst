Design review
=============

The plan was reviewed before any circuit existed. Each finding below names
the failing case, its severity, what was done about it and the run or test
that covers it. Where that run comes with later work, the entry says so.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Equal header and footer currents with a mid-rail buffer. Both edges
       of a skewed stage start at its NMOS switch, so the intervals
       alternate near 67 and 133 ps.
     - serious
     - Header current below the footer current: 0.58 of it (2.4 and
       4.2 times I_dac, operating point at tt). The buffer's first
       inverter reads the ring near 0.77 V at tt, the level where the
       ring's own intervals are equal, which sweeps of the ring nodes put
       at 0.77 to 0.83 V over the corners rather than the plan's 0.6 V.
     - ``edges`` row at every corner, open (see finding 16). The model
       bench prints the model's split beside the nominal ring's at every
       corner; the model overstates it (19 against 6.4 ps at tt), so it
       is not used for sizing.
   * - 2
     - The same design at 1.62 V and 1.98 V. A fixed ratio and a mid-rail
       trip leave about 20 ps of interval error at each supply end.
     - serious
     - Trip level and current ratio chosen together, by simulation at all
       four corners (design notes, edge attempts 2 to 4). Nominal worst
       intervals are 4.5 to 10.9 ps at the four corners.
     - ``edges`` row at slow, fast and slow_cold. The crossings run has not
       been made yet.
   * - 3
     - Worst sample of the edge budget. Systematic terms add linearly and
       the worst of many sampled intervals is about 2.5 sigma.
     - serious
     - Budget split as 4, 2, 1 and 5 ps. Ring switches carry about 1 um2
       of gate; the buffer inputs carry 0.31 um2, not the 1 um2 of the
       budget, because more gate on the ring nodes cost the frequency range
       (see finding 16).
     - ``edges`` row with 10 mismatch samples at every corner, open.
   * - 4
     - CI as first planned came to about 240 CPU minutes.
     - serious
     - The DAC base is one multi-finger device, each simulation holds only
       the blocks it measures, the trim search runs in one ngspice process,
       and the whole circuit makes only the final decision.
     - CPU time of each bench, recorded in the design notes from the CI
       run.
   * - 5
     - ``pd`` released from a floating ring. Crowbar current in the
       buffers, unknown ``div4`` and a start that depends on numerical
       noise.
     - serious
     - ``pd`` clamps r0 to r4 at 1, 0, 1, 0, 0 with one clamp on every node,
       holds the ring's starving bias off and resets the divider. The
       DAC's units keep running into their dump.
     - ``startup`` row at codes 0 and 31. ``pd`` cycled during a search and
       while locked in the logic testbench.
   * - 6
     - Counter cleared while the window is closed wipes the count before it
       is read, and a dead ring keeps a stale count.
     - serious
     - One reference-domain flop clears the counter and both synchroniser
       flops. It is released one cycle before the window and stays
       released until the decision.
     - Logic testbench cases ``dead_ring``, ``pd_while_locked`` and
       ``stale_count_after_pd``, and a check of every window's count.
   * - 7
     - ``lock`` on any non-zero count, with f(31) below target, f(1) above
       it or one window counting low.
     - moderate
     - ``lock`` only on a code whose own count lies in band.
     - Logic testbench cases ``top_code_below_band``,
       ``bottom_code_above_band`` and ``final_window_low``.
   * - 8
     - N_base of 45 or 30. f(31) falls below target at 1.98 V, or the step
       exceeds the budget.
     - moderate
     - N_base = 33, from the spread in frequency per unit current.
     - ``range_code0`` and ``range_code31`` at every corner. The model
       bench prints the frequency per unit DAC current at code 7
       (``mhz_per_ua``), whose spread over the corners is S.
   * - 9
     - Power with real buffer internal nodes and the overlap current of the
       skewed stage came to about 1.9 mW.
     - moderate
     - Budget rebuilt at 1.85 mW. The second buffer stage drives 20 fF with
       the slowest edge the budget allows.
     - ``power`` row, and the breakdown by block in ``doc/datasheet.md``.
   * - 10
     - One stage's header current reaching its footer current through
       mismatch latches the ring in 1, 0, 0, 0, 1.
     - moderate
     - Header at 0.58 of the footer current in every stage, below both
       this latch and the second mode of finding 15.
     - ``startup`` bench from 1, 0, 0, 0, 1 at every corner, and the
       project row ``startup_mismatch`` at slow with 10 samples. The model
       bench prints the ratio at every code (at most 0.60 at fast).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Load path with trim 31 on a fast ring. Code 30 counts about 108, and
       a rule of "at least 76 counts" raises ``lock`` 36% above target.
     - serious
     - ``lock`` needs the final code's count to lie from 76 to 83.
     - Logic testbench cases ``load_trim_high_fast``,
       ``load_trim_high_typical``, ``load_trim_low_slow`` and the four band
       edge cases (75, 76, 83, 84).
   * - 12
     - ``div4`` has no clock constraint, so timing can close at 250 MHz
       while the search runs it at up to 1.5 GHz / 4 at slow.
     - moderate
     - The flow must constrain ``div4`` as a clock of at most 2.5 ns, and
       the slack rows must include that domain. The extracted core reaches
       1.65 GHz at code 31 at fast, so the constraint must now be 2.4 ns.
     - The flow rows, which are not built yet (listed in
       ``signoff/pending``).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Full search whose last decision clears bit 0. The extra window that
       counts the code left costs 21 reference cycles, so ``lock`` rises
       after 132 cycles (2.64 us), over the 2.5 us limit.
     - serious
     - The code left is the trial code of its lowest set bit, which was
       counted and kept, so its in-band result is kept and used. The extra
       window stays for the load path and for a search that ends at code
       0.
     - Logic testbench cases ``search_bit0_cleared``,
       ``bit0_cleared_at_code_8_locks`` and the two ``last_kept`` cases.
       The ``lock_time`` row comes with the lock bench, which is not built
       yet.
   * - 14
     - Speed-up of the skewed ring at equal supply current. The header
       current of each stage runs straight through its footer while both
       switches are on, so the skewed ring ran at 0.79 times the
       conventional ring's frequency at equal current (``speedup`` run at
       tt with the present ring).
     - moderate (stretch row)
     - None yet. The overlap window is set by the skew of two stage delays.
     - ``speedup`` row, printed unmet.
   * - 15
     - Header to footer current ratio of 0.69, taken to balance the
       edges. Started from 1, 0, 0, 0, 1 at fast, the ring ran on in the
       mode carried by the PMOS switches alone, edges in reverse order,
       period 1.19 ns, and never left it.
     - serious
     - Ratio back to 0.58. Sweeps started from a snapshot of that mode
       kept it at 0.69 and lost it at 0.64 and 0.58 at fast, ff at 27 C
       and 1.98 V, tt at 1.98 V and tt at -40 C, codes 0 and 31.
     - ``startup`` row from 1, 0, 0, 0, 1 at every corner. The sweeps from
       the snapshot are design runs outside CI.
   * - 16
     - Worst buffered interval with mismatch. The first inverters of the
       buffers and the ring stages each add a few ps rms to every interval,
       and the worst of 10 samples reached 28.3 ps at slow_cold.
     - serious
     - None that fits yet: four times the buffer gate cut the ring below
       1 GHz at code 31, and 30% more current to carry three times the
       gate left little of the power limit. Recorded as five attempts in
       the design notes; attempt 6, on the drawn core, is finding A.
     - ``edges`` row, open in ``signoff/pending``.

Findings on the first cut and on the drawn core
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - Edges with mismatch: 28.3 ps worst at slow_cold, 18 of 40 samples
       over 15 ps, with the buffers' gate on each ring node cut to
       0.31 um2.
     - serious
     - Edge budget measured in block runs (``ring_mismatch``,
       ``buffer_mismatch``) and priced in fF and uW (design notes, 'Edge
       budget from block runs'). Buffers of 3/1.4 um then 4/2.5 um and a
       re-ratioed bias for the drawn core (attempt 6). Not closed: 25.4 ps
       worst on the extracted core, 15 of 40 samples over.
     - ``edges`` row, open in ``signoff/pending``.
   * - B
     - A design sized at 3 sigma on the schematic's seeds fails on the
       extracted netlist's new draws.
     - serious
     - The row is judged on the extracted core. With the duty loop it was
       run on a second seed set too (``--seed 2``, design run of commit
       b8cc849): 21.5 ps worst, 10 of 40 over, against 23.6 ps and 12 of
       40 on the sign-off seeds.
     - ``edges`` on the extracted core.
   * - C
     - Centring made on the schematic moves once the core is extracted.
     - serious
     - Widths are named ``.param`` values in ``circuits/seldro_core.sp``,
       which the layout script reads, and the buffer centring (four
       choices of trip and second inverter) was made on the extracted
       core.
     - ``edges`` on the extracted core at four corners.
   * - D
     - Equal-length ring wires side by side couple up to twice their
       capacitance, and the buffers had no rule.
     - serious
     - Node tracks with vssa shields between them and every stub shielded;
       the five node capacitances agree within 0.86% (``make
       layout-check``). Buffers drawn identically in ring order. The
       shielded equal-length wiring costs 11.1 fF per node, about as much
       as the devices.
     - Extracted node capacitances; ``edges`` on the extracted core.
   * - E
     - f(31) restored by a higher mirror ratio after the buffers grow; at
       slow_cold the header falls toward triode.
     - serious
     - Measured on the extracted core: at slow the switches and the header
       run out of headroom at the top codes, so f(31)/f(0) is 1.4 there.
       N_base 24 widens the current range instead of raising the ratio.
       The model reads the header current against the drain voltage its
       switch leaves it.
     - ``range_code31`` in both configurations (1.25 GHz at slow,
       extracted); ``model`` row, 2.2% at slow and 6.0% at slow_cold,
       open.
   * - F
     - CI with the extracted core, the 32-code model bench and the rest
       runs past 30 minutes.
     - serious
     - The benches search the code by stepping from an estimate (three to
       four trials where five and a separate edge run were made); edges
       fell from 58.5 to 36.2 CPU minutes. The model bench steps the
       code upward in one transient. Faults aim at ``range``, LVS and the
       logic bench.
     - CPU time of each bench in the design notes.
   * - G
     - Buffered outputs rise in 118 to 202 ps and fall in 55 to 95 ps.
     - moderate
     - The edges bench prints ``rise_ps`` and ``fall_ps`` and the worst
       interval at 40% and 60% of the supply. Not closed: 78 to 123 ps
       rise against 42 to 72 ps fall on the extracted core; the second
       inverter that equalises them splits the intervals by 35 to 58 ps.
     - ``edges`` bench figures; ``buffer_rise_fall`` in
       ``signoff/pending``.
   * - H
     - The speed-up at equal current extrapolates past code 31.
     - moderate
     - The skewed ring runs at code 0 and the conventional ring steps down
       from code 31 to equal current, inside both ranges; the ratio at
       equal code is printed beside it.
     - ``speedup`` bench (1.41 at equal code; at equal current at most
       0.91, an upper bound, because the conventional ring at code 31
       draws 340 uA against the skewed ring's 378 uA at code 0).

Found while drawing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Shielded full-span node tracks put 14.6 fF on each ring node; the
       extracted ring ran at half its schematic frequency and stopped at
       code 0.
     - serious
     - Bundle moved between the switch rows, stubs and tracks shortened
       (11.1 fF per node); bias re-ratioed for the heavier node.
     - ``range`` rows in both configurations.
   * - 18
     - The divider drawn as one row of long met3 tracks carried 10 to
       22 fF on its internal nets, and in the extracted core ``div4``
       stayed high.
     - serious
     - Compact divider with PMOS and NMOS rows facing across a short
       channel (at most 7.7 fF on any divider net).
     - ``function`` and ``frequency`` rows (the logic counts ``div4``).

Found while building the model, the flow and the datasheet
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 19
     - A ring that stops at code 0 gives no edges; the range deck printed
       0 GHz, which meets the code 0 row.
     - serious
     - The deck prints no frequency for a stopped ring, so the row reads
       as not measured and fails.
     - ``range`` rows; both planted mirror faults.
   * - 20
     - The speed-up bench found no equal-current point inside the code
       range and printed f_skew(0)/f_conv(31), while the documents called
       it the ratio at equal current.
     - moderate
     - Documents and the pending row call 0.907 an upper bound and give
       1.41 at equal code.
     - ``speedup`` bench (``ratio_is_bound``).
   * - 21
     - The div4 counter at ss, -40 C, 1.60 V misses the 2.4 ns clock by
       0.11 ns (saturation bit gating the increment).
     - moderate
     - None yet. The flow times slow and fast as the locked rows ask, and
       at that corner the ring runs at most 1.38 GHz (a 2.9 ns period).
       A registered saturation flag would give margin.
     - ``flow`` bench at slow and fast; the corner is recorded in the
       design notes.
   * - 22
     - The model with one constant over 32 codes and four corners misses
       5% at the bottom codes of slow_cold.
     - moderate
     - Five attempts recorded; the row stays open with 5.995%.
     - ``model`` row, ``signoff/pending``.

Findings on the drawn core and the duty loop
--------------------------------------------

The third review read the drawn core and the plan with the duty loop.
Findings M to O belong to the nearest-code calibration, the model and the
drawn bias blocks, which are later work; they are not listed here yet.
Figures are from the design run of ``signoff run signoff/seldro.toml`` on
commit b8cc849 (extracted core) unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - I
     - Edges on the drawn core: 25.4 ps worst at fast, 15 of 40 samples
       over 15 ps; the phases' mean duty (the split) ran from -12.8 ps
       (fast) to +7.2 ps (slow).
     - serious
     - A duty loop: five summing legs, a half-supply reference, an
       amplifier on the DAC's reference line, a MIM capacitor, and a PMOS
       header in each buffer's first inverter on ``vdcc``. The mean split
       of the samples is now +1.56, +0.25, +1.32 and +3.19 ps at tt,
       slow, fast and slow_cold. Not closed: 23.6 ps worst, 12 of 40 over,
       because the correcting buffer's small devices raised each phase's
       random duty error to 8.3 to 11.6 ps rms (design notes, 'Attempt 9
       drawn and extracted').
     - ``edges`` row (open in ``signoff/pending``); the bench prints
       ``split_ps`` and each phase's duty and delay errors.
   * - J
     - A stability row on a one-code step shows nothing; power-down
       release could wind ``vdcc`` to a rail.
     - serious
     - Summed node held at the reference by a sixth leg and the
       amplifier's inputs shorted in power-down, ``vdcc`` held by a
       corner-tracking replica 29 to 105 mV below the zero, and the
       amplifier's output current limited to its 1 uA tail. The
       ``duty_loop`` bench reads ``vdcc`` from release and through a
       16-code step: settled in 317 to 445 ns, overshoot up to 28 mV at
       slow_cold, no ringing.
     - ``stability`` row at every corner, extracted; the fault with the
       amplifier's inputs swapped.
   * - K
     - A reference from two small poly resistors: 9 mV of error, 5 ps of
       common split per sample.
     - serious
     - Two 8/10 um lvt PMOS diodes, each with its body on its source.
       ``duty_offset`` (64 instances): the reference 0.47 to 0.78 mV and
       the amplifier 0.85 to 0.96 mV sigma, 1.07 to 1.20 mV rms together,
       but with the amplifier's systematic -1.03 to -1.35 mV, 1.45 to
       1.82 mV, over the 1.5 mV budget at tt, slow and slow_cold.
     - ``duty_offset`` bench (design run); ``duty_offset`` in
       ``signoff/pending``.
   * - L
     - Rise and fall of about 100 ps at slow, 20% apart, let the mean
       voltage and the half-supply crossing disagree by about 2 ps.
     - serious
     - A 6.25/2.1 um second inverter with matched pull-up and pull-down
       (within 300 ohm). Schematic with 11 fF a ring node: within 8.6 ps
       at every corner. Extracted: within 7 ps at tt, slow and fast, but
       12.5 to 15.4 ps at slow_cold.
     - ``edges`` bench figures ``rise_ps``, ``fall_ps``,
       ``rise_fall_ps``; ``buffer_rise_fall`` in ``signoff/pending``.
   * - P
     - No bench read ``div4`` at code 31, where the drawn divider toggles
       fastest. Read there, the attempt 6 divider did not divide at
       slow_cold (1.38 GHz).
     - serious
     - The range deck reads ``div4`` at code 31; the divider's toggle
       PMOS and its clock buffer doubled. Ratio 4.001 to 4.004 at the four
       corners, extracted.
     - ``divider_ratio`` project row, ``range`` bench.
   * - Q
     - Summing legs of 1 Mohm: over the power limit, slow, ringing.
     - serious
     - Legs of four 54 um pieces of ``res_high_po_0p35`` (about
       220 kohm). Not closed for power: 2.045 mW at tt on the extracted
       core against 2.0 mW (the legs, larger buffers, the divider and the
       phases' wiring to the legs); 1.794 mW on the schematic with 11 fF a
       ring node.
     - ``power`` row (open in ``signoff/pending``); ``power_breakdown``
       bench.
   * - R
     - The correcting header cuts the phases off 60 to 130 mV above the
       zero; a fixed hold level sat past the cut-off at slow_cold.
     - serious
     - The hold is a 0.6/1 um PMOS diode at 1 uA whose threshold follows
       the header's; the amplifier's current limit slews ``vdcc`` at most
       2.5 mV/ns. Cut-off 153 to 233 mV above the zero (``buffer_vdcc``,
       schematic).
     - ``stability`` row from power-down release at every corner;
       ``startup`` row at codes 0 and 31.
