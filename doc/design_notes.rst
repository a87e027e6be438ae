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

   ==================  ====  ====  ====  =========
   Group               tt    slow  fast  slow_cold
   ==================  ====  ====  ====  =========
   split, no mismatch  9.9   3.0   11.1  15.3
   headers             2.09  2.12  2.25  2.97
   footers             0.60  0.45  0.88  0.53
   NMOS switches       1.89  2.17  1.57  1.69
   PMOS switches       0.26  0.32  0.26  0.22
   first inverters     3.23  4.10  2.58  4.31
   second inverters    1.08  1.67  0.76  2.27
   all, in quadrature  4.47  5.40  3.95  5.98
   ==================  ====  ====  ====  =========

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

Duty loop
---------

The split, measured
   The ``edges`` bench prints ``split_ps``, the mean over the five phases
   of each phase's high time at half the supply less T/2, and each phase's
   duty and delay errors (``duty_ph0_ps`` to ``duty_ph4_ps``,
   ``delay_ph0_ps`` to ``delay_ph4_ps``), printed and not gated. Before
   the loop, on the drawn core of attempt 6, the mean split of the 10
   samples was -6.4 ps at tt, +7.2 ps at slow, -12.8 ps at fast and
   -3.2 ps at slow_cold (the edges waveforms of the sign-off run of
   commit 5236348, taken apart phase by phase).

Correcting device
   The loop's ``vdcc`` drives one PMOS header (``xpc``) between the
   supply and each buffer's first pull-up. It adds no gate to the ring
   node. Design runs of ``buffer_vdcc`` (schematic core with 11 fF on each
   ring node for its wiring, nominal devices, ``vdcc`` held by a source
   and stepped every 4 ns) sized it:

   - A 4 um header on a 3.2/1.2 um first inverter moved the split by only
     +1.4 ps between ``vdcc`` at 0 and the supply's headroom; the trip
     sat too low for the header to matter.
   - A 3.6/0.8 um first inverter under a 4 um header reached the range
     but with 0.21 ps per mV at the zero, so the amplifier's offset and
     ``vdcc`` ripple counted double.
   - A 12 um header gave more gain, but at slow_cold its output rose
     10.4 ps slower than it fell.
   - Present: an 8/0.15 um header over a 3.8 um regular PMOS against a
     0.6 um lvt NMOS, whose trip follows the ring's equal-interval level
     in temperature. At ``vdcc`` = 0 the split is -50, -53, -52 and
     -48 ps at tt, slow, fast and slow_cold, and it rises past +300 ps
     before the cut-off. The zero lies at 0.752, 0.627, 0.877 and
     0.407 V (codes 7, 8, 7 and 9), with 0.39, 0.45, 0.39 and 0.55 ps
     per mV there; the phases stop at 0.97, 0.82, 1.11 and 0.56 V, 218,
     193, 233 and 153 mV above the zero. The header pulls the frequency
     by 0.022 to 0.046% per ps of split.

Second inverter
   With the header limiting mid's rise, the output falls more slowly than
   it rises except at slow_cold, where the PMOS is weakest. A 6.25/2.1 um
   second inverter gives rise and fall (10 to 90%) of 70.3/78.9 ps at tt,
   92.5/99.4 at slow, 58.3/65.5 at fast and 86.7/78.4 at slow_cold at the
   zero (``buffer_vdcc``, as above): at most 8.6 ps apart (8.8 ps with
   the loop closed). Its pull-up and pull-down resistances lie within
   300 ohm of each other at every corner, at most 0.36 ps of split
   through the 220 kohm legs.

Reference and amplifier
   The reference is two 8/10 um lvt PMOS diodes in series, each in its
   own n-well with its body on its source. The amplifier is a
   five-transistor stage on a 1 uA tail taken from one DAC unit's copy of
   the reference line, so its output current can never exceed 1 uA and
   ``vdcc`` slews at most 2.5 mV/ns on its 400 fF. Block-level failures:

   - A PMOS pair whose tail was switched off in power-down kicked the
     summed node by 110 mV at release. The tail now runs in power-down
     and two small switches short the inputs instead. Cutting an NMOS tail
     likewise let its node rise 0.3 V and pulled ``vref`` 30 mV down at
     release at slow_cold.
   - An lvt PMOS pair gave 3.8 to 4.1 mV rms of offset. A regular NMOS
     pair of 16/4 um matches about three times better for its area.
   - An 8/16 um mirror load put a pole near the loop's crossover and
     slowed settling to 584 ns at slow. A 2/8 um load moves it to about
     55 ns.
   - A ``vdcc`` hold taken from a diode of the header's own size sat above
     the cut-off at slow_cold. The hold replica is now a 0.6/1 um PMOS
     diode at 1 uA, 83, 74, 105 and 29 mV below the zero at tt, slow,
     fast and slow_cold (0.670, 0.554, 0.773 and 0.379 V).

   The summed node is held in power-down by a sixth leg tied to the
   supply, which brings the 1, 0, 1, 0, 0 clamp state's two fifths up to
   one half; the amplifier's input short evens out the rest.

Offsets
   ``duty_offset`` (generated by ``benches/make_duty_offset.py``) holds 64
   references and 64 amplifiers, each amplifier read at its corner's
   ``vdcc`` zero. Nominal corners with mismatch, one run each
   (``signoff sim signoff/seldro.toml duty_offset``): the reference's
   sigma is 0.47 to 0.78 mV, the amplifier's 0.85 to 0.96 mV, together
   1.07 to 1.20 mV rms, inside the 1.5 mV budget. The amplifier also
   carries a systematic offset of -1.03 to -1.35 mV from its output
   level, which is not the diode side's; with it the rms is 1.45 to
   1.82 mV, over the budget at tt, slow and slow_cold. At 0.55 ps per mV
   the systematic part is 0.6 to 0.7 ps of split, common to every
   sample, inside the 3 ps residual budget. It is in ``signoff/pending``
   as ``duty_offset``.

Closed loop on the schematic: attempts 7 to 9
   Each closed-loop design run at the four corners counts as one attempt
   of the edges row. ``loop_closed`` (schematic core, 11 fF a ring node,
   nominal devices, power-down release at 2 ns, a 16-code step up at
   700 ns and back at 1400 ns) at the calibrated codes 7, 8, 7 and 9:

   - Attempt 7, an 8/16 um mirror load and a 12 by 12 um MIM: split
     +0.56, +0.12, +0.65 and +2.30 ps at tt, slow, fast and slow_cold;
     settled after release in 450, 584, 463 and 307 ns and after the
     steps in 468 to 502, 537, 335 to 350 and 242 to 330 ns, over 500 ns
     at slow and on tt's step up; overshoot 15 to 18 mV; 1.777 mW at tt.
   - Attempt 8, a 2/8 um mirror load, run at tt and slow only, with the
     MIM changed from 12 by 12 to 14 by 14 um between the two runs: tt
     +0.87 ps, 325, 335 and 352 ns; slow +0.46 ps, 415, 307 and 299 ns;
     1.794 mW at tt. Its corners therefore do not share one design.
   - Attempt 9, the 2/8 um load with the 14 by 14 um MIM (the present
     design): split +0.87, +0.42, +0.63 and +2.30 ps; settled after
     release in 260, 363, 289 and 337 ns and after the steps in 292/296,
     353/344, 285/297 and 286/277 ns (up/down); overshoot 8.2, 5.2,
     12.4 and 11.8 mV, one overshoot and a small undershoot and no
     ringing; 1.794 mW at tt.

   The residual at slow_cold comes from edge shape: a phase's mean voltage
   sits a few mV below the supply times its duty there, as the plan found
   in its study pass.

Attempt 9 drawn and extracted
   The loop is drawn beside the buffers in ``seldro_core`` (legs as four
   54 um pieces of ``res_high_po_0p35`` each, all five alike, the MIM
   capacitor and the amplifier's matched pairs side by side). The ring
   nodes carry 12.2 fF of wiring each, 0.63% apart (``make
   layout-check``), against 11.1 fF before the loop; the phases carry
   about 5 fF against under 3 fF, from their wires to the legs. Figures
   below are from the design run of ``signoff run signoff/seldro.toml``
   on commit b8cc849 (extracted core, mirror and DAC from their
   schematics).

   ``duty_loop`` (nominal devices, code from the bench's own search,
   release at 2 ns, 16-code step at 650 ns):

   ==========  ====  =========  =========  ===========  ========  =====
   Corner      Code  Release    Step       Overshoot    Split     Gain
   ==========  ====  =========  =========  ===========  ========  =====
   tt          7     387.5 ns   321.3 ns   11.2/8.9 mV  +1.60 ps  0.41
   slow        9     342.1 ns   365.7 ns   7.6/3.4 mV   +0.57 ps  0.42
   fast        7     317.1 ns   335.2 ns   13.8/12.2    +1.42 ps  0.40
   slow_cold   9     368.4 ns   444.7 ns   28.1/8.3     +3.14 ps  0.64
   ==========  ====  =========  =========  ===========  ========  =====

   Settling is to 0.5 ps of split on ``vdcc`` (gain in ps per mV), the
   overshoot is after release and after the step, and the split is read
   at the end of the release window. The ``stability`` row is met at
   every corner, worst 444.7 ns at slow_cold after the step. The running
   mean crosses its band one to three times on the way in (one overshoot
   and one smaller undershoot); it does not ring.

   ``edges``, attempt 9 on the extracted core, 10 mismatch samples a
   corner (same run):

   ==========  ==============  ==============  ===========  ===========
   Corner      Split, ps       Worst interval  Duty, rms    Delay, rms
   ==========  ==============  ==============  ===========  ===========
   tt          0.19 to 2.43    15.7 ps (1)     9.0 ps       2.7 ps
   slow        -1.22 to 1.25   23.6 ps (5)     11.3 ps      3.5 ps
   fast        0.10 to 2.07    13.4 ps (0)     8.3 ps       2.3 ps
   slow_cold   1.66 to 4.33    23.5 ps (6)     11.6 ps      3.8 ps
   ==========  ==============  ==============  ===========  ===========

   In brackets, the samples over 15 ps: 12 of 40, against 15 of 40 and
   25.4 ps worst in attempt 6. The mean split of the samples went from
   -6.4, +7.2, -12.8 and -3.2 ps to +1.56, +0.25, +1.32 and +3.19 ps at
   tt, slow, fast and slow_cold, so the loop does its part, but each
   phase's own random duty error (each phase's high time less T/2, the
   sample's split taken out, rms over the samples) is now 8.3 to
   11.6 ps, against 2.5 to 3.0 ps on the attempt 6 core. The correcting
   header (8/0.15 um) and the 0.6/0.15 um lvt NMOS of the first inverter
   are small devices at minimum length, and the header-limited rise of
   ``mid`` turns their threshold mismatch into time. The buffer mismatch
   bench had not been run on this buffer before it was drawn (its
   generator still modelled the attempt 6 buffer), so this was found on
   the extracted core. The row stays open with 23.6 ps. Closing it needs either the correcting
   buffer's devices sized for matching (header and first NMOS at longer
   length and larger area, the header gates then taking the place of most
   of the MIM capacitor) or one loop per phase, which the plan names as
   the next step and which removes each phase's own duty error too.

   Second seed set (``signoff sim signoff/seldro.toml edges --seed 2``,
   same commit, 10 samples a corner): worst 15.5, 20.4, 13.8 and 21.5 ps
   at tt, slow, fast and slow_cold, 10 of 40 over 15 ps; mean split
   +1.97, +0.69, +1.68 and +3.69 ps (2.61 to 5.77 ps at slow_cold); each
   phase's random duty error 7.1, 8.7, 6.5 and 8.6 ps rms and delay error
   3.0, 4.0, 2.5 and 4.2 ps rms. The row misses on both seed sets.

   Block runs of the correcting buffer. ``buffer_mismatch``, generated
   by ``benches/make_buffer_mismatch.py`` from the device lines of
   ``circuits/phase_buffer.sp``, drives 60 instances of the buffer by
   ramps with the ring node's slopes, ``vdcc`` held at the corner's
   settled level, with the kit's mismatch on in one device group at a
   time. Two samples a corner (``signoff sim signoff/seldro.toml
   buffer_mismatch --samples 2`` at each corner); each figure is the rms
   of the two samples' sigma of the duty error, in ps:

   ===================  =====  =====  =====  =====  ================  =====  =====  =====  =====
   Group                tt     slow   fast   cold   Group, longer     tt     slow   fast   cold
   ===================  =====  =====  =====  =====  ================  =====  =====  =====  =====
   header               1.53   1.66   1.53   2.12   header            0.28   0.04   0.48   0.05
   first PMOS           0.75   0.92   0.68   1.10   first PMOS        0.72   1.01   0.57   1.27
   first NMOS           3.87   5.05   3.31   4.35   first NMOS        1.32   1.63   1.19   1.39
   second inverter      1.36   1.92   1.06   1.69   second inverter   1.12   1.34   1.05   1.29
   all                  4.61   5.93   4.02   5.49   all               1.86   2.33   1.69   2.28
   ===================  =====  =====  =====  =====  ================  =====  =====  =====  =====

   Cold is slow_cold.

   The right half is a candidate with the header and the first NMOS each
   three times as wide and three times as long (1.38 um2 of gate on the
   ring node against 0.66 um2, 10.1 fF of input against 5.0 fF at tt).
   The 0.6/0.15 um lvt NMOS carries most of the error (its trip sigma is
   10.3 mV at tt) and the header a third of it. The candidate's trip sits
   lower, so at slow its duty needs ``vdcc`` at 0.07 V, and at slow_cold
   even 0 V leaves it 1.8 ps off. It would need its first inverter
   re-balanced before it can serve. A longer header alone cut the header's
   share by a quarter to a half but barely moved the total, and slowed the
   output fall. The ramps use ring slopes from runs before extraction, so
   the block figures may read low. ``ring_mismatch`` still models the
   buffer without its header and was not run. The whole buffer adds 4.0 to 5.9 ps of duty error at block
   level, against 8.3 to 11.6 ps per phase on the extracted core, where
   the ring's own mismatch adds to it.

   Outputs rise and fall (10 to 90%) in 90.4 to 91.4 and 93.7 to 98.4 ps
   at tt, 121.3 to 123.4 and 122.6 to 128.1 ps at slow, 75.6 to 76.1 and
   77.7 to 82.8 ps at fast, and 113.5 to 115.4 and 99.4 to 102.8 ps at
   slow_cold: within 7 ps of each other at tt, slow and fast, but 12.5
   to 15.4 ps apart at slow_cold, against 8.6 ps on the schematic with
   11 fF a ring node. ``buffer_rise_fall`` stays in ``signoff/pending``.

Power with the loop
   The ``power`` row reads 2.045 mW at tt on the extracted core
   (``calibrate`` bench, code 7, 0.979 GHz), over the 2.0 mW limit and
   the plan's 1.95 mW budget, against 1.839 mW at code 6 and 0.968 GHz
   before the loop. The schematic with 11 fF a ring node gave 1.794 mW
   (``loop_closed``). ``power_breakdown`` (schematic, tt, code 7, the
   ring at 1.724 GHz without wiring, loop settled) gives the DAC
   68.5 uA, the mirror 35.2 uA, the ring 458.0 uA, the five buffers
   675.8 uA (the summing legs' current included), the divider 79.3 uA
   and the loop's reference, amplifier and holds 5.5 uA. Per GHz the
   buffers draw 78.4 uA each against 70.7 uA with the attempt 6 buffer,
   and the divider sized for code 31 at slow_cold draws 46 against
   36 uA per GHz. The extracted core adds the wiring of the phases to
   the legs (about 2 fF a phase, 33 uW at 1 GHz) and needs one code more
   for 1 GHz. The DAC steers its unused units to a dump, 24 uA at code 7
   (43 uW); switching them off instead would move each unit's channel
   charge onto the reference line at every code change. The row is in
   ``signoff/pending`` with these numbers; a detector without resistive
   legs and a smaller second inverter, once the rise and fall allow it,
   are the next savings.

Start-up bench with the loop
   The start-up deck's run from 1, 0, 0, 0, 1 holds ``pd`` low from
   t = 0, so the loop is never held: its operating point left ``vdcc``
   past the buffers' cut-off and the phases gave no whole period in
   70 ns. An ``.ic`` of 0.5 V on ``vdcc`` fixed that run, but an ``.ic``
   acts on every run of the deck, and at slow_cold it put ``vdcc`` near
   the cut-off in the two runs from ``pd`` release too, where the phases
   lost their order (design run on commit b8cc849). The ``.ic`` on
   ``vdcc`` is gone, and the run from 1, 0, 0, 0, 1 is read on the ring
   nodes, which is what that run tests.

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

Divider at code 31
   The range deck now reads ``div4`` at code 31, where the ring runs
   fastest, and a project row holds the ratio of the ``ph0`` to the
   ``div4`` frequency within 4 plus or minus 0.01. On the attempt 6 core
   the drawn divider did not divide at slow_cold at code 31 (1.38 GHz):
   its toggles' three series PMOS (0.84 um) could not charge their
   latch node within half a period at ss, -40 C and 1.62 V. The toggles'
   PMOS are now twice as wide (1.68 and 1.28 um) and the half-rate clock
   buffer is 1.68/0.84 um. Schematic divider bench at slow_cold and fast:
   divides at 1 and 2 GHz. Extracted (design run on commit b8cc849): a
   ratio of 4.002, 4.001, 4.004 and 4.001 at tt, slow, fast and
   slow_cold, with f(31) of 1.537, 1.248, 1.631 and 1.379 GHz.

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
   footers, with the first buffer). Every bench then used 10 ps ('CI over
   its time limit' gives the present steps). With 5 ps, a full sign-off
   run had finished only the tt edge samples after 13 minutes on 8 cores
   and was stopped, which put it well over 30 minutes.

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

CPU time with the duty loop
   The design run of ``signoff run signoff/seldro.toml`` on commit b8cc849
   (8 cores) spent 3032 s in the spec check. As before, the time from the
   first to the last file of each run folder, under the run's own load,
   stands for that run's CPU time; the sums below are not a measurement
   by the operating system.

   ==========  ====  ============  ======================================
   Bench       Runs  CPU, minutes  Longest run
   ==========  ====  ============  ======================================
   edges       40    219.4         422 s (one mismatch sample)
   calibrate   4     46.6          720 s
   duty_loop   4     44.9          713 s
   model       4     33.2          650 s
   startup     14    16.1          81 s
   lock        4     16.0          408 s
   jitter      4     13.5          287 s
   range       4     2.8           46 s
   flow        1     1.4           83 s
   logic       1     0.8           48 s
   speedup     1     0.4           25 s
   ==========  ====  ============  ======================================

   The edges samples grew from 36 to 219 CPU minutes: each sample's final
   run now lasts 536 ns, so that the loop settles after ``pd`` release
   before the edges are read. The ``duty_loop`` bench runs 1300 ns, and
   the fault with the amplifier's inputs swapped runs it again at four
   corners after the spec check. Starting the final run with ``vdcc`` at
   its settled value gains nothing: a run of one tt sample so started
   rose 35 mV during the ring's start-up and settled no sooner than from
   the hold level, which sits below the zero for that reason. KLU in
   place of Sparse took 7% off a 120 ns run of the same deck. CI is
   therefore well over its 30 minute aim: ``.ci/run`` on a clean clone of
   commit 8ef3314 took 64.4 minutes on 8 cores (375 CPU minutes), 2838 s
   of it in the spec check of ``signoff/seldro.toml`` and 929 s in its
   faults, most of those in the four ``duty_loop`` runs of the fault with
   the amplifier's inputs swapped. It is in ``signoff/pending`` as
   ``ci_time``. A shorter edges run needs the
   final code started with the bias and the loop already settled (an
   operating point with ``pd`` low and the ring started from an initial
   state), which has not been built.

CI over its time limit
   The CI run of commit 88aae5f was stopped at its 7200 s limit. The spec
   check of ``signoff/seldro.toml`` alone took 6298 s there, and the
   faults come after it. On a clean clone here the same commit took
   125.6 minutes (4957 s of spec check, 2387 s of faults, 726 CPU
   minutes), against 64.4 minutes and 375 CPU minutes for commit 8ef3314,
   whose benches and figures were the same, so the machine's speed alone
   about doubled the time.

   Five changes take CPU out of the benches and leave every circuit as it
   was:

   * Transient decks run on KLU. On the 536 ns final run of edges sample
     1 at tt, KLU took 354 s and Sparse 476 s, run side by side, and the
     ten intervals agreed to 0.01 ps. The range and start-up benches gave
     the same figures to the last printed digit.
   * The runs that wait for the duty loop (the final edges run, the
     ``duty_loop`` run and the whole circuit in ``calibrate``) step at
     most 15 ps. The code search and the model's sweep read frequency
     code by code and keep 10 ps.
   * The code search starts at code 8, near every corner's calibrated
     code (5 to 10). The 48 searches of the CI run of commit cccc9e0
     took 2.9 trials on average (2 to 5), against 3.5 (3 to 7) from code
     16 in that of 88aae5f.
   * The block runs of the ``model``, ``lock`` and ``jitter`` benches
     sweep the first buffer's input in 10 mV steps for its trip, where
     they took 2 mV. That sweep of the whole core had taken 12 minutes at
     fast in the CI run of commit d887995. At tt, 10 mV moved the trip
     by 0.06 mV and took a quarter of the time. These block decks run on
     KLU too.
   * The ``duty_loop`` run stops once ``vdcc`` falls 100 mV below its
     power-down hold level, and that window counts as unsettled. A
     working loop winds ``vdcc`` up from the hold level after release,
     and the 16-code step took it at most 42 mV under that level
     (slow_cold, CI run of commit 88aae5f). The fault with the amplifier's
     inputs swapped stopped there at 112 ns at tt, and its run took 141 s
     (``signoff sim`` on a patched copy) against 1127 s in the CI run of
     commit 88aae5f.

   The step was chosen on the same edges sample, each run to 536 ns with
   the loop settled. The 10, 15 and 20 ps runs ran side by side with
   three others, and the 5 ps run later beside one other:

   ==========  ========  =============  =================  =========
   Step        CPU, s    Frequency,     Worst interval     Largest
                         GHz            error, ps          change, ps
   ==========  ========  =============  =================  =========
   5 ps        743       0.97969        7.95               (reference)
   10 ps       354       0.98100        7.81               0.27
   15 ps       219       0.97938        7.77               0.22
   20 ps       195       0.97862        7.67               0.41
   ==========  ========  =============  =================  =========

   The last column is the largest change of any of the ten intervals
   against the 5 ps run. Letting ngspice skip devices whose terminals did
   not move (``bypass=1``) took a further 27% off at 10 ps, but together
   with 15 ps it moved the frequency 0.7% from the 5 ps run and an
   interval by 1.7 ps, so it is not used.

   With these changes, at tt, edges sample 1 gave 7.78 ps against 7.80 ps
   (code 8 in both), sample 2 gave 11.74 ps against 11.78 ps (code 6),
   and ``duty_loop`` settled in 386.7 ns against 387.5 ns (code 7).

   ``.ci/run`` on a clean clone of commit d887995 (the first four changes)
   took 86.9 minutes here: 4638 s of spec check and 360 s of faults, whose
   four ``duty_loop`` runs stopped at 78 to 159 ns. The machine ran slower
   than for commit 88aae5f, since the start-up, jitter and lock benches,
   which had changed least, took 18 to 44% more CPU than in that run. The
   trip sweep at fast then set the end of the spec check, which led to the
   block-run change. On commit cccc9e0, with all five, CI took 75.3
   minutes (4022 s of spec check, 319 s of faults) and gave the same
   figures as the run of d887995 to the printed digit. Summed as before
   from each run folder's first and last file:

   ==========  ====  ==============  ==============
   Bench       Runs  88aae5f, CPU    cccc9e0, CPU
                     minutes         minutes
   ==========  ====  ==============  ==============
   edges       40    326.7           321.8
   calibrate   4     72.7            74.8
   duty_loop   4     91.8            43.0
   model       4     70.1            33.4
   startup     14    32.2            26.2
   lock        4     23.4            14.1
   jitter      4     24.9            9.6
   others      7     6.4             8.5
   ==========  ====  ==============  ==============

   Sums from different runs compare poorly, because the machine's speed
   moved between them. The final run of an edges sample averaged 381 s
   in the run of 88aae5f and 334 s in that of d887995, where side by side
   above it took 219 s at 15 ps on KLU against 476 s at 10 ps on Sparse.
   The 40 edges samples remain the bulk of CI, and each must still wait
   about 515 ns for the loop to settle after ``pd`` release, so CI stays
   over its 30 minute aim (``ci_time`` in ``signoff/pending``).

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

The table above is from the core before the duty loop. With the loop
(design run on commit b8cc849), ``signoff sim
design/crossings.toml duty_loop edges`` ran the duty loop bench and the
edges bench once at each crossing, nominal devices, extracted core. The
loop's MIM capacitor and poly legs are kit passives, so the passive
corners reach it too:

==============  ====  ========  ========  =========  ======  ========  =========  ==========
Corner          Code  Release   Step      Overshoot  Split   Gain      Worst      Rise/fall
                      ns        ns        mV         ps      ps/mV     interval   ps
==============  ====  ========  ========  =========  ======  ========  =========  ==========
ff_hot_low      7     327       348       3.3        -0.60   0.19      2.9 ps     99.2/92.8
ff_rchigh_cold  7     359       372       12.2       +1.51   0.38      3.5 ps     76.3/80.9
ff_rchigh_hot   6     368       353       8.7        +0.06   0.32      2.2 ps     84.0/97.0
ss_rclow_cold   9     436       389       33.0       +3.19   0.65      7.0 ps     113.8/99.9
ss_rclow_hot    9     417       323       9.7        +0.52   0.44      4.2 ps     121.7/123.5
==============  ====  ========  ========  =========  ======  ========  =========  ==========

Release and step are the loop's settling times (0.5 ps of split on
``vdcc``), the overshoot is after release, and the split, worst interval
and rise and fall come from the edges bench at its calibrated code. The
loop settles within 500 ns at every crossing, slowest at ss, -40 C with
low passives (436 ns), and it has least gain at ff, 85 C and 1.62 V
(0.19 ps/mV), where it still holds the split within 1 ps. The split left
at ss and -40 C, +3.2 ps, is the edge-shape residual of slow_cold. Rise
and fall are 13 ps apart at ff, 85 C and 1.98 V and 14 ps at ss, -40 C,
as at slow_cold.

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
