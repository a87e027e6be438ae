Design notes
============

These notes keep each design failure met while the circuits were built
and the core was drawn, with its cause and fix. Figures name the run that made them
and are from the schematic unless marked otherwise.

Ring and phase buffers
----------------------

PMOS stack out of headroom
   The first ring used a standard-Vt PMOS switch (``pfet_01v8`` at
   0.15 um) under the header. It oscillated near 0.11 GHz with ideal bias,
   and the nodes stopped at 1.5 V. The switch needs about 1 V of gate
   drive, and the header's drop left too little for it. The switch is now
   ``pfet_01v8_lvt`` at 0.35 um.

Header and footer in triode
   With a 10 um header and a 12 um footer the ring reached only 1.03 GHz at
   code 31 at slow (ss, 1.62 V, 85 C). A probe of that run showed the
   footer drain below 0.14 V and the header drain within 0.3 V of VDD, so
   both worked as resistors and the frequency no longer followed the DAC
   current (f(31)/f(0) of 1.34 against 1.94 in current). The header is now
   30 um and the footer 24 um at 0.5 um, with wider switches (4 um PMOS,
   3 um NMOS), so both stay saturated over most of the swing.

Buffer that could not follow the ring
   A first inverter with a 1 um by 1 um PMOS (standard Vt) tripped at
   0.6 V but left its output below the second inverter's trip, so the
   phases stayed high with small dips. At ss and 85 C even a 1.25 um by
   0.5 um device could not follow a 1.37 GHz ring. The pull-up then became
   a narrow ``pfet_01v8_lvt`` (0.6 um by 0.5 um), tripping at 0.70 V at tt
   and 0.66 to 0.75 V over the other corners (DC sweep of the buffer
   alone). That buffer has since been replaced (edge attempts below).

Buffered intervals sensitive to the second inverter
   Because the first inverter's output rises slowly, the second inverter's
   trip moves the buffered split by about 30 ps for a change of 0.2 um in
   one width. The second inverter was set (1.0 um PMOS, 0.9 um NMOS) to
   balance the intervals at tt, where a nominal run at code 16 gave a worst
   interval 1.5 ps from T/10. The same buffer gave 62 ps at slow, 47 ps at
   fast and 46 ps at slow_cold (edge attempt 1 below).

Edge spacing over corners: attempts
   Figures marked *sweep* come from design sweeps of the whole analog
   circuit (schematic, 10 ps step, the kit's ``ngbehavior=hsa`` as the
   sign-off command sets it) at several fixed codes per corner, with the
   mean split A - B between the two kinds of interval interpolated to
   1.000 GHz; the sweep script is not part of the project. The worst
   interval error is about half of A - B. Sweeps of the present ring's
   nodes showed that its own intervals are equal when read at 0.82 to
   0.83 V at tt, slow and fast and at 0.77 V at slow_cold, and that each
   millivolt of read level moves A - B by 0.6 to 0.8 ps.

   Attempt 1, the low-trip buffer above (trip 0.70 V, weak lvt pull-up),
   ring headers 30 um and footers 24 um: 1.5, 62, 47 and 46 ps at tt,
   slow, fast and slow_cold (``edges`` runs, nominal devices). Its slow
   output edge moves with temperature.

   Attempt 2, a lighter two-stage buffer: a 1 um regular PMOS against a
   1 um lvt NMOS, tripping within 60 mV of the ring's level at every
   corner and with a temperature coefficient near the ring's, then a
   2.75/1.75 um inverter for the column load. Same ring and mirror: A - B
   of -11, +20, -27 and -13 ps at tt, slow, fast and slow_cold (sweep),
   so 6 to 14 ps before mismatch. Any second inverter that moved the
   centre moved slow more than fast. The lighter buffer (0.31 um2 of gate
   on each ring node against 0.83 um2) also raised the frequency at each
   code by about 15%.

   Attempt 3, the same kind of buffer with the ring's header to footer
   current ratio raised from 0.53 to 0.69 (footers 15 um, headers 25 um):
   4.2, 11.8, 1.9 and 7.2 ps (``edges`` runs, nominal devices). Rejected:
   the startup run from 1, 0, 0, 0, 1 at fast then ran on in a second
   stable mode, the ring through the PMOS switches alone, with the edges
   in reverse order and a period of 1.19 ns. Sweeps started from a
   snapshot of that mode kept it at a ratio of 0.69 at fast and at ff,
   27 C, 1.98 V (code 0), and lost it at 0.64 and at 0.58.

   Attempt 4, the present design: footers 18 um for a ratio of 0.58, the
   first NMOS at 1.07 um, and the mirror input and header diode narrowed
   (4.7 um and 4.2 um) to give back f(31). Nominal ``edges`` runs gave
   4.5, 8.7, 8.7 and 10.9 ps at the calibrated codes 11, 10, 11 and 17,
   and the range bench f(0) from 0.67 to 0.76 GHz and f(31) from 1.27 to
   1.41 GHz. With the row's 10 mismatch samples a corner
   (``signoff sim signoff/seldro.toml edges``) the worst interval was 8.0
   to 16.5 ps at tt, 12.2 to 24.1 at slow, 11.3 to 20.2 at fast and 12.2
   to 28.3 at slow_cold: 18 of 40 samples over 15 ps. The row stays open.

   Where the mismatch comes from. Sweeps at slow_cold with 8 mismatch
   seeds at code 18, with the kit's mismatch switched off inside one
   subcircuit at a time, gave a random part of each interval (its spread
   about the mean of its kind) of 4.3 to 7.7 ps rms with all devices
   drawn, 2.4 to 6.2 ps with the ring's mismatch off and 1.7 to 4.3 ps
   with the buffers' off; the buffers' first inverters carry nearly all of
   the buffers' share. Doubling their width took 12% off; four times the
   width cut the ring below 1 GHz at code 31, and a 0.3 um length slowed
   their output so much that the split grew to over 100 ps. Doubling the
   ring's NMOS or PMOS switches made it worse by loading the nodes. The
   review's budget (finding 3) put about 1 um2 of gate on each buffer
   input; the present 0.31 um2 trades that matching for frequency.

   Attempt 5 (sweep only), more gate and more current: first inverters of
   3 um and 3.2 um (0.93 um2), second inverters doubled, and 30% more ring
   current from the mirror. The range held (f(0) at most 0.72 GHz, f(31)
   at least 1.26 GHz), but near 1 GHz the analog supply drew 1.86 mW at tt
   against the 2.0 mW limit, and A - B moved to +45, +76, +26 and +40 ps,
   a spread of 50 ps between slow and fast before any re-centring. It was
   not taken further. The edges row is open with the best figure of
   attempt 4, 28.3 ps at slow_cold.

Edge budget from block runs
   Whole-circuit sweeps are too slow to size matching, so the terms were
   measured at block level, each in one ngspice run of many separate
   instances of one block driven alike. ``ring_mismatch`` holds 20 copies
   of the ring with its buffers, biased by one mirror and DAC, with the
   kit's mismatch switched on in one device group at a time (each group's
   subcircuit shadows the kit's ``mismatch_factor``). The copies take
   ``vbn`` and ``vbp`` through ideal followers, because twenty rings on
   one mirror pulled its lines by 9%; this is a characterisation bench and
   never part of the circuit. ``buffer_mismatch`` holds 60 instances of
   each candidate buffer driven by ramps with the ring node's slopes near
   0.8 V (4.4 and 11.4 mV/ps rising and falling at tt, from nominal ring
   runs) and loaded by 20 fF and one divider clock input. Both ran on the
   attempt 4 schematic without wire estimates, two samples a corner
   (``signoff sim signoff/seldro.toml ring_mismatch --samples 2`` and the
   same for ``buffer_mismatch``), near 1 GHz at each corner.

   Random part of each interval, rms over 40 copies and 400 intervals, in
   ps (``ring_mismatch``):

   =================  ====  ====  ====  =========
   Group              tt    slow  fast  slow_cold
   =================  ====  ====  ====  =========
   split, no mismatch 9.9   3.0   11.1  15.3
   headers            2.09  2.12  2.25  2.97
   footers            0.60  0.45  0.88  0.53
   NMOS switches      1.89  2.17  1.57  1.69
   PMOS switches      0.26  0.32  0.26  0.22
   first inverters    3.23  4.10  2.58  4.31
   second inverters   1.08  1.67  0.76  2.27
   all, in quadrature 4.47  5.40  3.95  5.98
   =================  ====  ====  ====  =========

   The budget allows 2.9 ps. The headers, not the footers, are the largest
   ring term: the lvt header runs with little overdrive, so its current
   follows its threshold closely, and it also sets a 1% frequency spread.
   The buffers' first inverters carry the most.

   Prices (paired runs on the same draws at tt and slow_cold). A first
   inverter four times as wide (4/4.28 um) with a 8/2.5 um second inverter
   cuts the buffer's interval sigma from 3.75 to 1.60 ps at tt and from
   5.79 to 2.28 ps at slow_cold, for 8.3 fF more on each ring node and
   58 uW more per buffer: 0.26 to 0.42 ps per fF and 0.04 to 0.06 ps per
   uW. Footers of twice the area at equal current cut their share 2.8
   times at no ring-node cost, but their share is already small. NMOS
   switches 1.5 times as wide cut theirs by 15 to 19% and lower the
   frequency at a fixed code by 18%, since their gate loads the node
   before them. Headers of twice the area with larger drain junctions
   pushed the ring into a harmonic mode at 2.1 GHz, so header area can
   only grow with its drain junction held small.

Edge attempt 6, on the drawn core
   The drawn core changed the budget more than the sizes did. The first
   layout, with five shielded full-span node tracks, put 14.6 fF of wiring
   on every ring node against about 14 fF of devices, and the extracted
   ring ran at half its schematic frequency, stopping at code 0. The
   node bundle was moved between the switch rows, over the buffers' first
   inverters and the clamps, with stubs only as long as their own track
   and tracks only as long as the longest reach: 11.1 fF per node, within
   0.86% of each other. Any stage order leaves one node spanning four
   stage pitches, so equal lengths cost that much on every node.

   With that wiring the ring needs about 1.5 times the current, and the
   power limit sets what the buffers can have. Sizes tried, extracted,
   nominal devices (``edges`` and ``range`` benches):

   - Headers 32/0.7 um and footers 25.2/0.7 um for matching, PMOS switches
     halved: ``vbp`` took over 40 ns to settle on the larger header gates,
     and at slow the narrower switch let the node swing only to 1.38 V,
     so f(31) fell to 0.68 GHz. Dropped.
   - 2 uA DAC units for faster bias settling: 1.94 mW at tt, too close to
     the limit. The units are back at 1 uA, with the mirror input and its
     copy equal, so ``I_dac`` itself slews the header gates (settled within
     20 ns at slow_cold, code 31).
   - At slow (ss, 1.62 V, 85 C) the top codes run out of switch drive
     and headroom, so f(31)/f(0) shrinks to 1.4 there against 1.7 to 1.8
     at the other corners. N_base is now 24, which widens the current
     range to 2.3 and keeps f(0) under 0.80 GHz and f(31) over 1.25 GHz at
     every corner.
   - Buffer first inverters of 4/4.28 um with a 8/2.5 um second inverter
     gave a split of 35 to 58 ps: the wide NMOS-heavy inverter trips
     25 to 35 mV lower and its output falls late. Of four trip and second
     inverter choices (p1/n1 of 3/1.7, 3/1.4, 4/1.4 and 2/1.2 um), 3/1.4
     with a 4/2.5 um second inverter split least: 7, 10, 14 and 3 ps at
     tt, slow, fast and slow_cold. A 2/0.93 um first inverter saved only
     15 uW and split 8 to 26 ps.

   Result of attempt 6 (``signoff run signoff/seldro.toml``, extracted
   core, 10 mismatch samples a corner): worst interval 7.8 to 19.0 ps at
   tt, 9.5 to 18.1 at slow, 12.6 to 25.4 at fast and 4.6 to 16.7 at
   slow_cold, 15 of 40 samples over 15 ps, against 28.3 ps and 18 of 40
   in attempt 4. Read at 40% and 60% of the supply the worst intervals
   are 3 to 37 ps, and the outputs rise in 78 to 123 ps against 42 to
   72 ps falling (10 to 90%), so the 20% rule between rise and fall is
   not met either.

   Sweep after attempt 6 (extracted core, nominal devices, ``edges``
   bench at four corners): a 7/2.5 um second inverter brings rise and
   fall within 17% at tt and slow (65/56 and 81/77 ps), though still 30%
   apart at fast, but with the 3/1.4 um first inverter the split is 15,
   35, 4 and 31 ps at tt, slow, fast and slow_cold. A wider first NMOS
   (1.7 and 2.0 um) adds about 15 ps per 0.3 um at every corner, and a
   6/2.5 um second inverter with a 1.6 um NMOS gives 20, 42, 10 and
   33 ps. The spread between fast and slow, 31 ps, is larger than with
   the present buffer, so the present buffer was kept.

   The present design: ring as in attempt 4 (headers 25/0.5 um, switches
   4 and 3 um, footers 18/0.5 um), buffers 3/1.4 um then 4/2.5 um, DAC at
   1 uA units with N_base 24, mirror input and copy 2.14 um. Figures from
   the extracted core are in the README's results table. The edges row
   stays open: the corner spread of the buffers' delay asymmetry leaves
   about 14 ps before mismatch, and the random part is still above the
   2.9 ps budget. Closing it needs a buffer whose two edges track the
   ring over supply and temperature, not more area.

Layout
------

Ring-node wiring against frequency
   The first drawn core, with shielded full-span node tracks over the
   whole row of stages including its dummy columns, carried 14.6 fF of
   wiring on each ring node. The extracted ring ran at 0.78 to 0.86 GHz at
   code 31 and stopped at code 0. Keeping only the ring-node capacitors of
   the extraction gave the same result, and keeping only the header and
   footer drain capacitors did not, so the node wiring was the cause. The
   bundle now lies between the switch rows, over the first inverters and
   the clamps, with each stub ending at its own track and each track only
   as long as the longest reach (11.1 fF per node).

Node capacitances apart after a size change
   With the bundle over the local rows, each track row sees a different
   load below it, and the larger buffers of attempt 6 put the five node
   capacitances 1.11% apart in the track order chosen for the old sizes.
   All 120 orders were extracted and (0, 2, 4, 1, 3) gives 0.86%. The
   order must be checked again with ``make layout-check`` after any change
   of a size in the core.

Divider that stopped dividing
   The divider was first drawn as one row with one met3 track per net.
   Its internal nets carried 10 to 22 fF of wiring, and with the extracted
   core ``div4`` stayed high, so the logic counted nothing and the
   calibrate bench never locked. The divider is now two facing rows across
   a short channel, with its clock gates on one vertical per toggle. Its
   nets carry 1.4 to 7.7 fF, and it divides at tt and slow at codes 0 and
   31 on the extracted core. The four dummy clock inputs carry copies of
   the divider's ``clkb`` vertical and a small plate, sized in extraction
   to within 1.4% of ``clkb``.

Bias
----

Mirror scaled to the heavier ring
   The mirror first gave 8 and 4 times I_dac for a 12 um footer and a
   10 um header. With the wider ring devices the copies became 5 and 2.5
   times I_dac, which centred the calibrated code near 16 with f(0) near
   0.68 GHz and f(31) near 1.3 GHz at every corner (range runs of the
   schematic, ring of 30 um headers and 24 um footers). A first attempt
   that only scaled the header copy branch to 0.21 of the input let
   ``vbp`` settle in 45 to 53 ns, over the 40 ns that a code change gets,
   so the branch is back at half the input current.

Mirror narrowed for f(31)
   With the 18 um footers of edge attempt 4 and the earlier mirror, a sweep
   put f(31) at slow_cold at 1.12 GHz, under the 1.15 GHz limit. The mirror input and its
   copy were narrowed (4.7 um and 2.35 um) and the header diode with them
   (4.2 um), so both ring currents rose by about 15% at equal code. The
   range bench then gave f(31) from 1.27 to 1.41 GHz and f(0) from 0.67 to
   0.76 GHz, and the calibrated codes are 11, 10, 11 and 17 at tt, slow,
   fast and slow_cold (``edges`` runs, nominal devices).

Benches
-------

Trim search read before the bias settled
   The first trim search read the ring 25 ns after ``pd`` release. With a
   slow stand-in DAC the whole circuit then ran 10% slower at the same code
   than the search had measured, and ``lock`` stayed low. The DAC now
   steers its units between the output and a dump, so its reference line
   takes no charge when a bit changes, and the search reads the ring 45 ns
   after each change, a little more than the 40 ns the logic gives it.

Range row passed by a stopped ring
   The range deck printed 0 GHz for a ring that gave no edges, and 0 GHz
   meets the code 0 row (at most 0.85 GHz). A ring stopped at code 0 would
   have passed it. The deck now prints no frequency for a stopped ring, so
   the row reads as not measured and fails. The planted mirror faults stop
   the ring at code 31 too and are still caught (range run at slow on a
   patched copy).

Whole circuit stopped by a vanishing time step
   The first whole-circuit runs at tt stopped at 961 ns, where ``lock``
   rose after the extra window, with "timestep too small" (6e-24 s) on an
   ideal source's branch. The edge of the ``lock`` bridge and the ring's
   own steps fell almost on one breakpoint. Series resistance on the
   bench's sources and a resistive load on ``lock`` did not help, and
   neither did Gear integration. ``.option minbreak=1e-13`` in the
   calibrate deck did, and the run locked at 961.2 ns.

Lock read on its own edge
   The calibrate bench took the lowest ``lock`` level and the code bits'
   range from ``t_lock``, the middle of ``lock``'s rising edge, so
   ``lock_low`` read 0.99 V and the tt run gave ``locked = 0`` although the
   ring had locked. The held levels are now read from 2 ns after
   ``t_lock``, past both bridge edges; the tt run then gave ``locked = 1``.

Start-up bound read two ways
   At slow_cold, code 31, the start-up measurement found the settle point
   with periods within 2% of the median of the last five, then held every
   period from there to 2% of their mean. One period lay 2.0% off on one
   reference and just inside on the other, and the run failed. The settle
   point now moves on until both agree; a test holds that case.

Start-up out of order at slow with the old buffer
   With the attempt 1 buffer, the ring started at code 31 at slow, but
   every buffered fall came two slots late (the buffer's slow pull-up at
   ss and 85 C), so the start-up run failed on edge order. The buffer of
   edge attempt 4 removed it; the ``startup`` runs now pass at every
   corner.

Design sweeps run without the kit's setting
   The first sweeps ran ngspice without ``set ngbehavior=hsa``, which the
   sign-off command writes into its ``.spiceinit`` for sky130. Frequencies
   came out 5 to 10% lower than the range bench gave for the same netlist.
   Every sweep figure in these notes was made again with the setting.

Repeated time points in the waveform
   The measurement first refused any row whose time did not increase. With
   the logic in ``d_cosim``, ngspice writes a time point twice where an
   event falls, so the first clean whole-circuit run failed in the
   measurement. The reader now refuses only time that goes backwards and
   keeps the last row of a repeated time. A test with repeated rows
   covers it.

CPU time and the transient step
   ngspice takes the ``.tran`` step as its largest internal step. On a
   60 ns run of the whole analog circuit at code 16 (tt) a 5 ps step took
   48.8 s of CPU, 10 ps took 26.5 s and 20 ps took 17.1 s, and the
   frequency (0.984, 0.985 and 0.983 GHz) and the worst interval (1.53,
   1.54 and 1.36 ps) hardly moved (first ring, 30 um headers and 24 um
   footers, with the first buffer). Every bench now uses 10 ps. With 5 ps,
   a full sign-off run had finished only the tt edge samples after 13
   minutes on 8 cores and was stopped, which put it well over 30 minutes.

CPU time in CI
   The CI run of the present design (``.ci/run`` on a clean clone with an
   empty HOME, 8 cores) took 12 minutes from start to its last line, of
   which ``signoff run`` spent 717 s in the spec check. Every run is one
   ngspice or Icarus process on one thread and the command ran eight at a
   time on eight cores, so the time from the first to the last file a run
   folder received stands for that run's CPU time; the figures below are
   that sum over each bench's runs, not a measurement of CPU time by the
   operating system.

   ==========  ====  ============  ======================================
   Bench       Runs  CPU, minutes  Longest run
   ==========  ====  ============  ======================================
   calibrate   4     27.3          487 s (fast)
   edges       40    58.5          105 s (one mismatch sample)
   startup     4     3.6           60 s
   range       4     1.9           35 s
   speedup     1     1.0           59 s
   logic       1     under 0.1     a few seconds in Icarus
   ==========  ====  ============  ======================================

   The whole circuit with the logic in ``d_cosim`` (1070 ns at a 10 ps
   step) took 303 to 416 s, 0.28 to 0.39 s of CPU per simulated ns (0.32
   at tt); the analog-only trim search of four 61 ns trials took 62 to
   71 s, about 0.27 s per ns. The calibrate runs set the wall time: at
   8 minutes for the slowest they leave CI well under 30 minutes.

Logic model path lowered by ngspice
   The calibrate bench gave the logic's model to ``d_cosim`` by its whole
   path. ngspice lowers the case of a path in ``sim_args``, and in a work
   folder whose name held capitals the model did not load ("mismatched
   XSPICE/co-simulator input counts: 10/0"), so the logic ran with no
   inputs and the bench reported no lock. The bench now links the model
   into its run folder and names it ``./seldro_cal.vvp``.

CPU time with the drawn core
   The design run of ``signoff run signoff/seldro.toml`` on 8 cores, with
   the extracted core, spent 604 s in the spec check. As before, the time
   from the first to the last file of each run folder stands for that
   run's CPU time; the sum over each bench's runs is below, not a
   measurement by the operating system.

   ==========  ====  ============  ======================================
   Bench       Runs  CPU, minutes  Longest run
   ==========  ====  ============  ======================================
   calibrate   4     28.9          519 s
   edges       40    36.2          93 s (one mismatch sample)
   startup     14    11.1          58 s
   range       4     1.6           26 s
   speedup     1     0.3           20 s
   ==========  ====  ============  ======================================

   The edges samples search by stepping from an estimate and read their
   edges from the last trial, which took the bench from 58.5 to 36.2 CPU
   minutes while the extracted core added nodes.

CPU time with the model, lock, jitter and flow benches
   The CI run of commit b40af64 took 15.7 minutes on 8 cores (106 CPU
   minutes, ``time`` of ``.ci/run``), 823 s of it in the spec check of
   ``signoff/seldro.toml``. Measured from the first to the last file of
   each run folder as above, under that run's own load: the model bench
   took 206 to 308 s a corner (block runs and the 660 ns ring sweep), the
   lock bench 50 to 117 s and the jitter bench 49 to 126 s, both mostly
   in their block runs, and the flow 79 s on two threads.

Crossings
---------

Each block's shortest bench was run once, outside CI, with the drawn core
extracted: ``signoff sim design/crossings.toml range startup divider
mirror_dac``, at ff with 1.62 V and 85 C, and with the passives against the
transistors (ff devices with res and cap high, ss devices with res and cap
low, each at -40 C and 85 C, at 1.98 V and 1.62 V). Every block worked.

==============  ======  =======  ========  =======  =======
Corner          f(0)    f(31)    Start-up  Divider  vbp
                GHz     GHz      ns        divides  settles
==============  ======  =======  ========  =======  =======
ff_hot_low      0.822   1.439    27.9      yes      21 ns
ff_rchigh_cold  0.798   1.652    24.6      yes      18 ns
ff_rchigh_hot   0.819   1.632    28.0      yes      21 ns
ss_rclow_cold   0.753   1.383    25.6      yes      19 ns
ss_rclow_hot    0.792   1.252    28.7      yes      22 ns
==============  ======  =======  ========  =======  =======

f(0) at ff, 1.62 V and 85 C is 0.822 GHz, inside the 0.85 GHz limit but
over the 0.80 GHz budget. The passive corners hardly move the ring, whose
only kit passive is the metal resistor of the mirror. The divider bench
runs the divider's schematic at 0.55, 1 and 2 GHz; the drawn divider is
exercised by the calibrate bench at the four sign-off corners only. The
mirror bench's replicas keep the first cut's header and footer sizes, so
its current ratios there are not the ring's.

Ring model
----------

The model (``seldro/model.py``) takes the block runs of one corner
(``seldro/blocks.py``): header and footer currents against drain voltage at
every code, k and Vt of both switches from a square-law fit over the upper
half of the gate swing, the charge that moves r0 of the drawn core over the
full swing, and the first buffer inverter's trip. Each node obeys
C dV/dt = i_up - i_down. The NMOS switch is the paper's square-law device
on its input, the footer and header currents are read against the drain
voltage their switches leave them, and the pre-charge that a rise starts
from is equation (2) of the large-signal analysis (A Large-Signal Analysis
for a Ring Oscillator with Negative Skewed Delay, Section 3) over the two
stage delays that both switches conduct. A rise is driven by the waveform of
a fall and a fall by that of a rise, iterated until both settle, and the
period is five rises and five falls plus one empirical addition of 67.2 ps,
fitted at tt on code 7 and held for every code and corner. Equations (1) and
(4) for a step input are printed beside the stage delays. The ``model``
bench compares the model with the extracted ring at all 32 codes in one
transient, each code held for 20 ns and read over its last 8 ns.

The model row stays unmet at slow_cold after five attempts, all on the same
ring sweeps (model bench, extracted core, mirror and DAC from their
schematics); the figures are the worst of 32 codes at tt, slow, fast and
slow_cold:

Attempt 1, closed-form delays
   Equations (1) and (4) with each switch and its current source written as
   one device (their 1/k added, the source as the device that carries its
   current at full drive), and a factor on the period: 3.7, 16.9, 12.6 and
   31.4%. For a step input a higher Vt shortens the modelled fall, while in
   the ring it lengthens it, since the switch then turns on later along its
   input's edge.

Attempt 2, ramp inputs
   The input as a ramp at the mid-supply slope and constant currents: 17.4,
   47.3, 16.9 and 28.6%. The frequency then rose with code far faster than
   the ring's, because the header at 1.62 V runs short of drain voltage.

Attempt 3, currents against node voltage
   Switch and source solved in series at each node voltage, ramp inputs: 5.9,
   13.8, 3.8 and 8.3%.

Attempt 4, edges driving each other
   Each edge driven by the other's waveform instead of a ramp: 5.3, 11.3,
   6.5 and 5.8% with a factor on the period, 2.7, 10.1, 3.2 and 4.3% with an
   addition to it. The input's slow approach to the supply at slow is what
   the ramps had left out.

Attempt 5, present model
   The rise's NMOS switch limited by its own gate alone, and the node charge
   taken with r2 held high so that no drain floats: 2.97, 2.19, 4.86 and
   5.99% (worst at code 0 at slow_cold, code 31 at fast). No single
   addition meets both ends, because a larger one lowers the error at the
   bottom codes of slow_cold and raises it at the top codes of fast.

The model's speed-up at tt is 1.10 at equal code and 0.58 at equal supply
current, against 1.41 and at most 0.91 from the ``speedup`` bench (schematic); its
split at the ring's code is 19 ps at the ring node without the buffers'
own delays, against 6.4 ps on the buffered outputs of the nominal ring at
the same code (model bench, tt). Both comparisons are printed by the model
bench and the datasheet script. The model overstates the split and the
overlap current, so it is not used to size the buffers.

Block runs with floating drains
   The first block-run deck held the core with its bias off and r2 free. At
   every code the operating point then needed a gmin search for the
   floating header and footer drains, and the deck took four minutes
   instead of 40 s. The headers and footers are now held half on and r2
   high, which also stops the node charge from including the stage's own
   header drain.

Calibration Monte Carlo
-----------------------

``make montecarlo`` runs the ``montecarlo`` bench at each corner with 20
mismatch samples: block runs with that sample's draw, the model's table,
and the logic in Icarus around it from reset release. The run recorded
here was started on commit 3ecc8c9 (``make montecarlo MC_SAMPLES=20``,
31 minutes and 169 CPU minutes on 8 cores, shared with other runs). The
fast and slow_cold samples ran the block runs split into two decks
(commit c41c1e7). With mismatch, the single deck had needed a gmin search
at every point of its bias sweeps for the core's nodes, and took about
four minutes a sample. Every sample locked, and every calibrated frequency lay in the
5% band:

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Mean (GHz)
     - Sigma
     - Range (GHz)
     - Locked
     - Worst lock time
     - Worst split
     - Worst header to footer
   * - tt
     - 20
     - 0.9787
     - 0.82%
     - 0.9690 to 0.9961
     - 20
     - 2.219 us
     - 25.0 ps
     - 0.618
   * - slow
     - 20
     - 0.9852
     - 0.95%
     - 0.9683 to 0.9967
     - 20
     - 2.219 us
     - 11.5 ps
     - 0.582
   * - fast
     - 20
     - 0.9785
     - 1.05%
     - 0.9641 to 0.9939
     - 20
     - 2.219 us
     - 43.9 ps
     - 0.623
   * - slow_cold
     - 20
     - 0.9810
     - 0.67%
     - 0.9708 to 0.9977
     - 20
     - 2.219 us
     - 9.6 ps
     - 0.545

Each sample draws one header, one footer and one pair of switches, which
the model then copies into all five stages, so the spread is that of the
bias and of one stage, not the stage-to-stage mismatch that sets the edge
intervals. The split column is the model's own (at the ring node, without
the buffers) and overstates the nominal split, as the model bench shows;
it is not the worst edge interval, which only the ``edges`` bench on the
extracted core gives. The header-to-footer ratio reached 0.62, under the
0.69 at which the first cut showed a second mode.

Lock and jitter
---------------

The ``lock`` bench runs the logic in Icarus around a ring whose frequency at
each code is the model's at that corner, from reset release. A full search
locks after 111 reference cycles, 2.219 us from reset release when that
falls 1 ns after a reference edge. The logic testbench also runs a full
search and the load path on the model's tables at the four corners, made
by ``python3 -m seldro.model table`` from the block runs kept in
``tests/cases/model/``.

The ``jitter`` bench holds r0 of the extracted core at half the supply with
its inputs at the levels of a rise, then of a fall, and runs ``.noise`` with
the Sparse solver, since ngspice refuses ``.noise`` under KLU. The current
noise density between 1 and 10 GHz, integrated over each edge's duration
from the model and divided by that edge's current, gives each edge's timing
variance (Phase noise and jitter in CMOS ring oscillators, A. A. Abidi).
Ten edges add as independent for the cell's own devices and coherently for
the bias. The result is an estimate, 0.47 to 0.51 ps rms over the corners
(jitter bench in the CI run of commit b40af64, schematic mirror and DAC
with the extracted core); ngspice has no periodic
noise analysis and its devices are silent in transient.

Logic
-----

Extra window over the lock time
   As first written, a full search whose last decision cleared bit 0 ran
   one more window and locked after 132 reference cycles (2.64 us), over
   the specification's 2.5 us. The final code of such a search is the trial
   code of its lowest set bit, which was already counted and kept, so the
   logic now keeps that count's in-band result and locks after 111 cycles.
   The extra window remains for the load path and for a search that ends at
   code 0. Such a search locks after 132 cycles (2.64 us, lock testbench
   with a table slow at every code), over the 2.5 us, but it also means the
   ring missed its range, and the model puts the search at codes 6 to 8 at
   the four corners.

Flow
   ``flow/run_flow.sh`` takes ``rtl/seldro_cal.sv`` through the kit's
   OpenROAD flow on sky130hd with ``ref_clk`` at 20 ns and ``div4`` at
   2.4 ns, since code 31 at fast runs the ring at 1.65 GHz, a div4 period
   of 2.42 ns. The stock half-adder mapping left the div4 counter 0.59 ns
   short, so the flow maps the incrementer with abc at the 2.4 ns period.
   The counter's worst path (bit 7's saturation gating bit 5) has 0.09 ns
   of slack at slow; timed at ss, -40 C, 1.60 V it misses 2.4 ns by
   0.11 ns. That corner is outside the flow's slow and fast, and the ring
   there runs at most 1.38 GHz (a 2.9 ns div4 period). The two clocks are
   declared asynchronous, so the flow does not time the crossings. They are
   covered by the synchroniser on the window enable and by the DRAIN wait
   before the count is read.

Speed-up at equal supply current
   The ``speedup`` bench compares the skewed ring with the conventional
   ring of ``benches/conventional_ring.sp`` at equal ring supply current.
   With the present ring (headers 25 um, footers 18 um, the conventional
   ring sized alike) the skewed ring ran at 0.916 GHz on 292 uA at code 8
   at tt, and the conventional ring, extrapolated from codes 24 and 28 to
   the same current, at 1.161 GHz, a ratio of 0.79 against the stretch
   goal of 1.3 (schematic, ``signoff sim signoff/seldro.toml speedup
   --corner tt``). At equal code the skewed ring is 1.33 times faster
   (0.916 against 0.687 GHz at code 8, same run), but each
   stage's header current flows straight through its footer while both
   switches are on, and that overlap is paid for in supply current. The
   paper's factor of about 1.5 is for rings of equal sizing without
   current starving (A Large-Signal Analysis for a Ring Oscillator with
   Negative Skewed Delay, Sections 4 to 6). With N_base at 24 the bench
   holds the skewed ring at code 0 and steps the conventional ring down
   from code 31, but even at code 31 the conventional ring draws 340 uA
   against the skewed ring's 378 uA, so no equal-current point lies inside
   the range. The bench then prints f_skew(0)/f_conv(31), 0.907, as an
   upper bound (``ratio_is_bound`` = 1), beside 1.41 at equal code (CI run
   of commit bce190a).

Pending row over a stretch row
   The stretch row ``speedup`` was listed in ``signoff/pending`` as
   ``seldro:spec:speedup``. signoff prints a stretch row that is missed as
   a note, not as a failure, so nothing failed under that row and the CI
   run of commit 932accc ended SIGNOFF FAIL ("nothing fails under the
   pending row ... remove the row"). That commit had not been run through
   the whole CI before it was submitted. The row now stands under the
   project's own key ``speedup_stretch``, with no colon, so the unmet
   stretch figure is still printed in the list.
