* Negative-skewed-delay ring

* Stage k: header, PMOS switch driven from r(k+2) (that is r(k-3)),
* NMOS switch driven from r(k-1), footer. Diffusion is 0.29 um long on
* every device (ad = 0.29 w, pd = 2 (w + 0.29)).
.subckt nsd_ring r0 r1 r2 r3 r4 vbn vbp pd pd_b vdda vssa

* stage 0
xh0  h0 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={header_w} l={header_l} ad={0.29*header_w} as={0.29*header_w} pd={2*header_w+0.58} ps={2*header_w+0.58} $ Ip 5.3 I_dac (scaled from the op at tt, drain 0.5 V from VDD); wide so it stays saturated at 1.62 V and code 31
xp0  r0 r2 h0 vdda sky130_fd_pr__pfet_01v8_lvt w={pswitch_w} l={pswitch_l} ad={0.29*pswitch_w} as={0.29*pswitch_w} pd={2*pswitch_w+0.58} ps={2*pswitch_w+0.58} $ lvt so header plus switch still lift r0 past 0.6 V at 1.62 V
xn0  r0 r4 f0 vssa sky130_fd_pr__nfet_01v8 w={nswitch_w} l={nswitch_l} ad={0.29*nswitch_w} as={0.29*nswitch_w} pd={2*nswitch_w+0.58} ps={2*nswitch_w+0.58} $ full gate drive, so the footer and not the switch sets the fall
xf0  f0 vbn vssa vssa sky130_fd_pr__nfet_01v8 w={footer_w} l={footer_l} ad={0.29*footer_w} as={0.29*footer_w} pd={2*footer_w+0.58} ps={2*footer_w+0.58} $ In 9.2 I_dac (scaled from the op at tt, drain at 0.5 V); Ip/In 0.58 sets the edge balance and keeps the reverse mode (Ip/In 0.7) out

* stage 1
xh1  h1 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={header_w} l={header_l} ad={0.29*header_w} as={0.29*header_w} pd={2*header_w+0.58} ps={2*header_w+0.58} $ as xh0
xp1  r1 r3 h1 vdda sky130_fd_pr__pfet_01v8_lvt w={pswitch_w} l={pswitch_l} ad={0.29*pswitch_w} as={0.29*pswitch_w} pd={2*pswitch_w+0.58} ps={2*pswitch_w+0.58} $ as xp0
xn1  r1 r0 f1 vssa sky130_fd_pr__nfet_01v8 w={nswitch_w} l={nswitch_l} ad={0.29*nswitch_w} as={0.29*nswitch_w} pd={2*nswitch_w+0.58} ps={2*nswitch_w+0.58} $ as xn0
xf1  f1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w={footer_w} l={footer_l} ad={0.29*footer_w} as={0.29*footer_w} pd={2*footer_w+0.58} ps={2*footer_w+0.58} $ as xf0

* stage 2
xh2  h2 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={header_w} l={header_l} ad={0.29*header_w} as={0.29*header_w} pd={2*header_w+0.58} ps={2*header_w+0.58} $ as xh0
xp2  r2 r4 h2 vdda sky130_fd_pr__pfet_01v8_lvt w={pswitch_w} l={pswitch_l} ad={0.29*pswitch_w} as={0.29*pswitch_w} pd={2*pswitch_w+0.58} ps={2*pswitch_w+0.58} $ as xp0
xn2  r2 r1 f2 vssa sky130_fd_pr__nfet_01v8 w={nswitch_w} l={nswitch_l} ad={0.29*nswitch_w} as={0.29*nswitch_w} pd={2*nswitch_w+0.58} ps={2*nswitch_w+0.58} $ as xn0
xf2  f2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w={footer_w} l={footer_l} ad={0.29*footer_w} as={0.29*footer_w} pd={2*footer_w+0.58} ps={2*footer_w+0.58} $ as xf0

* stage 3
xh3  h3 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={header_w} l={header_l} ad={0.29*header_w} as={0.29*header_w} pd={2*header_w+0.58} ps={2*header_w+0.58} $ as xh0
xp3  r3 r0 h3 vdda sky130_fd_pr__pfet_01v8_lvt w={pswitch_w} l={pswitch_l} ad={0.29*pswitch_w} as={0.29*pswitch_w} pd={2*pswitch_w+0.58} ps={2*pswitch_w+0.58} $ as xp0
xn3  r3 r2 f3 vssa sky130_fd_pr__nfet_01v8 w={nswitch_w} l={nswitch_l} ad={0.29*nswitch_w} as={0.29*nswitch_w} pd={2*nswitch_w+0.58} ps={2*nswitch_w+0.58} $ as xn0
xf3  f3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w={footer_w} l={footer_l} ad={0.29*footer_w} as={0.29*footer_w} pd={2*footer_w+0.58} ps={2*footer_w+0.58} $ as xf0

* stage 4
xh4  h4 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={header_w} l={header_l} ad={0.29*header_w} as={0.29*header_w} pd={2*header_w+0.58} ps={2*header_w+0.58} $ as xh0
xp4  r4 r1 h4 vdda sky130_fd_pr__pfet_01v8_lvt w={pswitch_w} l={pswitch_l} ad={0.29*pswitch_w} as={0.29*pswitch_w} pd={2*pswitch_w+0.58} ps={2*pswitch_w+0.58} $ as xp0
xn4  r4 r3 f4 vssa sky130_fd_pr__nfet_01v8 w={nswitch_w} l={nswitch_l} ad={0.29*nswitch_w} as={0.29*nswitch_w} pd={2*nswitch_w+0.58} ps={2*nswitch_w+0.58} $ as xn0
xf4  f4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w={footer_w} l={footer_l} ad={0.29*footer_w} as={0.29*footer_w} pd={2*footer_w+0.58} ps={2*footer_w+0.58} $ as xf0

* power-down clamps
* Hold 1, 0, 1, 0, 0 so that only stage 4 can move at release. One
* minimum device on every node keeps the five loads alike.
xc0  r0 pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static hold
xc1  r1 pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static hold
xc2  r2 pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static hold
xc3  r3 pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static hold
xc4  r4 pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static hold
.ends nsd_ring
