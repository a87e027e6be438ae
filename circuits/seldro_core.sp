* SELDRO drawn core

* Device widths and lengths that the layout script draws from, in um
.param header_w=25 header_l=0.5
.param pswitch_w=4 pswitch_l=0.35
.param nswitch_w=3 nswitch_l=0.15
.param footer_w=18 footer_l=0.5
.param buffer_pc_w=8 buffer_pc_l=0.15
.param buffer_p1_w=3.8 buffer_n1_w=0.6
.param buffer_p2_w=6.25 buffer_n2_w=2.1

.include nsd_ring.sp
.include phase_buffer.sp
.include tspc_div4.sp
.include duty_loop.sp

.subckt seldro_phases vbn vbp pd pd_b vdcc ph0 ph1 ph2 ph3 ph4 div4 vdda vssa

* ring
xring r0 r1 r2 r3 r4 vbn vbp pd pd_b vdda vssa nsd_ring

* phase buffers
xbuf0 r0 ph0 vdcc vdda vssa phase_buffer
xbuf1 r1 ph1 vdcc vdda vssa phase_buffer
xbuf2 r2 ph2 vdcc vdda vssa phase_buffer
xbuf3 r3 ph3 vdcc vdda vssa phase_buffer
xbuf4 r4 ph4 vdcc vdda vssa phase_buffer

* divider on ph0, and its clock input copied onto ph1 to ph4
xdiv ph0 div4 pd vdda vssa tspc_div4
xload1 ph1 load1 vdda vssa tspc_clock_input
xload2 ph2 load2 vdda vssa tspc_clock_input
xload3 ph3 load3 vdda vssa tspc_clock_input
xload4 ph4 load4 vdda vssa tspc_clock_input
.ends seldro_phases

.subckt seldro_core vbn vbp pd pd_b iref ph0 ph1 ph2 ph3 ph4 div4 vdcc vdda vssa

* ring, buffers and divider
xphases vbn vbp pd pd_b vdcc ph0 ph1 ph2 ph3 ph4 div4 vdda vssa seldro_phases

* duty loop
* vdcc is a port only so that benches can probe it. Nothing outside
* drives it.
xloop ph0 ph1 ph2 ph3 ph4 iref pd vdcc vdda vssa duty_loop
.ends seldro_core
