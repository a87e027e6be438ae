* SELDRO current DAC

* Unit cell. The source always conducts and is steered either to the output
* or to the dump, so its drain stays near the same voltage and no gate charge
* is kicked into the reference line when a bit or pd changes.
.subckt current_dac_unit bias sel_b dump_b out dump vdda
xsource tap bias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um2 gives 2 mV Vt sigma, saturated above 0.3 V
xon out sel_b tap vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest lvt, triode at 1 uA with gate at 0 V
xoff dump dump_b tap vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to the output switch, equal drop
.ends current_dac_unit

* Switch drive for one bit, sel_b = nand(bit, pd_b) and dump_b = not sel_b
.subckt current_dac_drive bit pd_b sel_b dump_b vdda vssa
* nand for the output switches
xpa sel_b bit vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 16 switch gates settle in ns
xpb sel_b pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as xpa
xna sel_b bit stack vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, speed is not needed
xnb stack pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as xna

* inverter for the dump switches
xpi dump_b sel_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 16 switch gates
xni dump_b sel_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends current_dac_drive

.subckt current_dac iref b0 b1 b2 b3 b4 pd idac vdda vssa nbase=24

* reference diode, ten unit sources for 10 uA
* Each is the unit shape, so the 1 uA copy ratio holds over process.
xref0 iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit shape
xref1 iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit shape
xref2 iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit shape
xref3 iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit shape
xref4 iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit shape
xref5 iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit shape
xref6 iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit shape
xref7 iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit shape
xref8 iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit shape
xref9 iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit shape

* power-down complement
xpdp pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static load only
xpdn pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* base of nbase units
xbase tapbase iref vdda vdda sky130_fd_pr__pfet_01v8 w={2*nbase} l=4 nf={nbase}
+ ad={0.29*(nbase+1)} as={0.29*(nbase+1)} pd={2.29*(nbase+1)} ps={2.29*(nbase+1)} $ nbase unit fingers, mismatch of nbase units
xbaseon idac pd tapbase vdda sky130_fd_pr__pfet_01v8_lvt w={0.42*nbase} l=0.35 nf={nbase}
+ ad={0.061*(nbase+1)} as={0.061*(nbase+1)} pd={0.71*(nbase+1)} ps={0.71*(nbase+1)} $ one unit switch per finger, same drop
xbaseoff dump pd_b tapbase vdda sky130_fd_pr__pfet_01v8_lvt w={0.42*nbase} l=0.35 nf={nbase}
+ ad={0.061*(nbase+1)} as={0.061*(nbase+1)} pd={0.71*(nbase+1)} ps={0.71*(nbase+1)} $ as xbaseon

* switch drive
xdrive0 b0 pd_b sel0 dump0 vdda vssa current_dac_drive
xdrive1 b1 pd_b sel1 dump1 vdda vssa current_dac_drive
xdrive2 b2 pd_b sel2 dump2 vdda vssa current_dac_drive
xdrive3 b3 pd_b sel3 dump3 vdda vssa current_dac_drive
xdrive4 b4 pd_b sel4 dump4 vdda vssa current_dac_drive

* bit 0
xu0_0 iref sel0 dump0 idac dump vdda current_dac_unit

* bit 1
xu1_0 iref sel1 dump1 idac dump vdda current_dac_unit
xu1_1 iref sel1 dump1 idac dump vdda current_dac_unit

* bit 2
xu2_0 iref sel2 dump2 idac dump vdda current_dac_unit
xu2_1 iref sel2 dump2 idac dump vdda current_dac_unit
xu2_2 iref sel2 dump2 idac dump vdda current_dac_unit
xu2_3 iref sel2 dump2 idac dump vdda current_dac_unit

* bit 3
xu3_0 iref sel3 dump3 idac dump vdda current_dac_unit
xu3_1 iref sel3 dump3 idac dump vdda current_dac_unit
xu3_2 iref sel3 dump3 idac dump vdda current_dac_unit
xu3_3 iref sel3 dump3 idac dump vdda current_dac_unit
xu3_4 iref sel3 dump3 idac dump vdda current_dac_unit
xu3_5 iref sel3 dump3 idac dump vdda current_dac_unit
xu3_6 iref sel3 dump3 idac dump vdda current_dac_unit
xu3_7 iref sel3 dump3 idac dump vdda current_dac_unit

* bit 4
xu4_0 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_1 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_2 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_3 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_4 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_5 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_6 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_7 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_8 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_9 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_10 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_11 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_12 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_13 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_14 iref sel4 dump4 idac dump vdda current_dac_unit
xu4_15 iref sel4 dump4 idac dump vdda current_dac_unit

* dump sink
xsink dump dump vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ footer length, the dump sits within 0.2 V of vidac

* wire estimates
cw_iref iref vssa 20f
cw_dump dump vssa 10f
cw_idac idac vssa 10f
cw_pd_b pd_b vssa 3f
cw_sel0 sel0 vssa 1f
cw_dump0 dump0 vssa 1f
cw_sel1 sel1 vssa 1f
cw_dump1 dump1 vssa 1f
cw_sel2 sel2 vssa 2f
cw_dump2 dump2 vssa 2f
cw_sel3 sel3 vssa 3f
cw_dump3 dump3 vssa 3f
cw_sel4 sel4 vssa 5f
cw_dump4 dump4 vssa 5f

.ends current_dac
