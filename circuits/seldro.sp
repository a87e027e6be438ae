* SELDRO analog top

* Kit logic cells (vccd domain) buffer the code, power-down and div4 at
* the boundary to the calibration logic.
.subckt seldro iref code0 code1 code2 code3 code4 pd_in ph0 ph1 ph2 ph3 ph4 div4_out
+ vdcc vdda vssa vccd vssd

* logic boundary
xbc0 code0 vssd vssd vccd vccd b0 sky130_fd_sc_hd__buf_2
xbc1 code1 vssd vssd vccd vccd b1 sky130_fd_sc_hd__buf_2
xbc2 code2 vssd vssd vccd vccd b2 sky130_fd_sc_hd__buf_2
xbc3 code3 vssd vssd vccd vccd b3 sky130_fd_sc_hd__buf_2
xbc4 code4 vssd vssd vccd vccd b4 sky130_fd_sc_hd__buf_2
xbpd pd_in vssd vssd vccd vccd pd sky130_fd_sc_hd__buf_2
xipd pd vssd vssd vccd vccd pd_b sky130_fd_sc_hd__inv_2
xbdv div4 vssd vssd vccd vccd div4_out sky130_fd_sc_hd__buf_2

* bias
xdac iref b0 b1 b2 b3 b4 pd idac vdda vssa current_dac
xmir idac vbn vbp pd vdda vssa starve_mirror

* ring, phase buffers, divider and duty loop, drawn as one cell
xcore vbn vbp pd pd_b iref ph0 ph1 ph2 ph3 ph4 div4 vdcc vdda vssa seldro_core

* wire estimates
cwb0 b0 vssa 2f
cwb1 b1 vssa 2f
cwb2 b2 vssa 2f
cwb3 b3 vssa 2f
cwb4 b4 vssa 2f
cwpd pd vssa 5f
cwpb pd_b vssa 5f
cwid idac vssa 5f
cwdv div4 vssa 3f
.ends seldro
