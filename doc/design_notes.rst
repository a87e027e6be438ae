Design notes
============

These notes keep each design failure met while the first transistor-level
cut was built, with its cause and fix. Figures name the run that made them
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
   0.5 um device could not follow a 1.37 GHz ring. The pull-up is now a
   narrow ``pfet_01v8_lvt`` (0.6 um by 0.5 um). Its trip is 0.70 V at tt
   and 0.66 to 0.75 V over the other corners (DC sweep of the buffer
   alone), above the 0.6 V that the plan's edge analysis asks for. The
   supply term of the buffered split is therefore not nulled yet.

Buffered intervals sensitive to the second inverter
   Because the first inverter's output rises slowly, the second inverter's
   trip moves the buffered split by about 30 ps for a change of 0.2 um in
   one width. The second inverter is set (1.0 um PMOS, 0.9 um NMOS) to
   balance the intervals at tt, where a nominal run at code 16 gave a worst
   interval 1.5 ps from T/10. The same buffer gave 62 ps at slow, 47 ps at
   fast and 46 ps at slow_cold, because the slow output of the first
   inverter moves with the PMOS threshold and the supply. The ``edges`` row
   is therefore open. A buffer whose rising and falling paths have the same
   kind of device, or a first stage starved from the ring's own bias so
   that its delay tracks the ring, is the next thing to try.

Bias
----

Mirror scaled to the heavier ring
   The mirror first gave 8 and 4 times I_dac for a 12 um footer and a
   10 um header. With the wider ring devices the copies became 5 and 2.5
   times I_dac, which centres the calibrated code near 16 with f(0) near
   0.68 GHz and f(31) near 1.3 GHz at every corner (range runs of the
   schematic). A first attempt that only scaled the header copy branch to
   0.21 of the input let ``vbp`` settle in 45 to 53 ns, over the 40 ns that
   a code change gets, so the branch is back at half the input current.

Benches
-------

Trim search read before the bias settled
   The first trim search read the ring 25 ns after ``pd`` release. With a
   slow stand-in DAC the whole circuit then ran 10% slower at the same code
   than the search had measured, and ``lock`` stayed low. The DAC now
   steers its units between the output and a dump, so its reference line
   takes no charge when a bit changes, and the search reads the ring 45 ns
   after each change, a little more than the 40 ns the logic gives it.

Whole circuit stopped by a vanishing time step
   The first whole-circuit runs at tt stopped at 961 ns, where ``lock``
   rose after the extra window, with "timestep too small" (6e-24 s) on an
   ideal source's branch. The edge of the ``lock`` bridge and the ring's
   own steps fell almost on one breakpoint. Series resistance on the
   bench's sources and a resistive load on ``lock`` did not help, and
   neither did Gear integration. ``.option minbreak=1e-13`` in the
   calibrate deck did, and the run locked at 961.2 ns.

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
   1.54 and 1.36 ps) hardly moved. Every bench now uses 10 ps, which puts
   the whole circuit near 0.44 s of CPU per simulated ns. With 5 ps, a full
   sign-off run had finished only the tt edge samples after 13 minutes on
   8 cores and was stopped, which put it well over 30 minutes.

Logic
-----

Extra window over the lock time
   As first written, a full search whose last decision cleared bit 0 ran
   one more window and locked after 132 reference cycles (2.64 us), over
   the specification's 2.5 us. The final code of such a search is the trial
   code of its lowest set bit, which was already counted and kept, so the
   logic now keeps that count's in-band result and locks after 111 cycles.
   The extra window remains for the load path and for a search that ends at
   code 0.

Speed-up at equal supply current
   The ``speedup`` bench compares the skewed ring with the conventional
   ring of ``benches/conventional_ring.sp`` at equal ring supply current.
   At tt the skewed ring ran at 0.815 GHz on 307 uA, and the conventional
   ring, extrapolated from codes 24 and 28 to the same current, at
   1.088 GHz, a ratio of 0.75 against the stretch goal of 1.3 (schematic,
   ``signoff sim ... speedup --corner tt``). At equal code the skewed ring
   is 1.22 times faster (0.815 against 0.668 GHz at code 8), but each
   stage's header current flows straight through its footer while both
   switches are on, and that overlap is paid for in supply current. The
   paper's factor of about 1.5 is for rings of equal sizing without
   current starving (A Large-Signal Analysis for a Ring Oscillator with
   Negative Skewed Delay, Sections 4 to 6).
