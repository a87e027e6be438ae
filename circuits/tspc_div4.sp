* SELDRO TSPC divide-by-four

* Positive-edge TSPC toggle stage, q = not q at each rising clk. With pd high
* x and q are pulled low and the path that charges x is cut, so y stays
* precharged and no node toggles while clk runs.
.subckt tspc_div4_toggle clk q pd vdda vssa

* input latch, x = not q while clk is low
xp1 a q vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three series PMOS charge x within half a 1.38 GHz period at slow_cold
xp2 f clk a vdda sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ clocked, smaller than xp1 for clock load
xprst x pd f vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as xp1, cuts the charge path in reset
xn1 x q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one NMOS discharges x
xnrstx x pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds x low in reset

* precharge stage, y = not x at the rising edge
xp3 y clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ precharges y in half a period at slow
xn2 y x c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, two in series still beat xp3
xn3 c clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn2

* output stage, q = not y while clk is high
xp4 q y vdda vdda sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ pulls q to the rail within half a period at slow_cold
xn4 q clk e vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, two in series match xp4
xn5 e y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn4
xnrstq q pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds q low in reset

.ends tspc_div4_toggle

* Clock input inverter of the divider, also the dummy load on ph1 to ph4
.subckt tspc_clock_input clk clkb vdda vssa
xpi clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for equal edges into 6 fF
xni clkb clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, smallest load on the phase
.ends tspc_clock_input

.subckt tspc_div4 clk div4 pd vdda vssa

* clock input
* The phase sees only this inverter, so the four dummy loads are the same
* subcircuit and load their phases exactly like the divider.
xin clk clkb vdda vssa tspc_clock_input

* first toggle, on the falling edge of clk
xfirst clkb half pd vdda vssa tspc_div4_toggle

* buffer the half-rate clock, low in reset so the second stage precharges
xpb1 halfb half vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on half
xnb1 halfb half vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpb2 clk2 halfb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives four clocked gates of the wider second toggle
xnb2 clk2 halfb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half of xpb2

* second toggle, on the half-rate clock
xsecond clk2 quarter pd vdda vssa tspc_div4_toggle

* output buffer, low in reset
xpo1 quarterb quarter vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on quarter
xno1 quarterb quarter vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpo2 div4 quarterb vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a buf_2 input and its wire
xno2 div4 quarterb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.18 ps=2.18 $ as in a kit inv_2

.ends tspc_div4
