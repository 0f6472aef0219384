control with a 30 % duty clock, inputs changing while the access runs

.include spice/array.spice
.option klu
.csparam vsup={vdd}

* SUPPLIES
Vsup sup 0 {vdd}
Rvddp sup vddp 1
Rvddc sup vddc 1
Rvdd sup vdd 1
Vdrv vdrv 0 {vdd}

* INPUT DRIVERS
* CLK is high 3 ns of 10 for six edges, then 2 ns for six more. Writes and reads alternate,
* and WE, the address and the data for the next edge change as CLK falls, while the
* access is still running.
Vclk clk_s 0 pwl(0.0000n 0 5.0000n 0 5.1000n {vdd} 8.0000n {vdd} 8.1000n 0 15.0000n 0 15.1000n {vdd} 18.0000n {vdd} 18.1000n 0 25.0000n 0 25.1000n {vdd} 28.0000n {vdd} 28.1000n 0 35.0000n 0 35.1000n {vdd} 38.0000n {vdd} 38.1000n 0 45.0000n 0 45.1000n {vdd} 48.0000n {vdd} 48.1000n 0 55.0000n 0 55.1000n {vdd} 58.0000n {vdd} 58.1000n 0 65.0000n 0 65.1000n {vdd} 67.0000n {vdd} 67.1000n 0 75.0000n 0 75.1000n {vdd} 77.0000n {vdd} 77.1000n 0 85.0000n 0 85.1000n {vdd} 87.0000n {vdd} 87.1000n 0 95.0000n 0 95.1000n {vdd} 97.0000n {vdd} 97.1000n 0 105.0000n 0 105.1000n {vdd} 107.0000n {vdd} 107.1000n 0 115.0000n 0 115.1000n {vdd} 117.0000n {vdd} 117.1000n 0)
Xbclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Vce ce_s 0 {vdd}
Xbce ce_s 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
Vwe we_s 0 pwl(0.0000n {vdd} 8.0000n {vdd} 8.1000n 0 18.0000n 0 18.1000n {vdd} 28.0000n {vdd} 28.1000n 0 38.0000n 0 38.1000n {vdd} 48.0000n {vdd} 48.1000n 0 58.0000n 0 58.1000n {vdd} 67.0000n {vdd} 67.1000n 0 77.0000n 0 77.1000n {vdd} 87.0000n {vdd} 87.1000n 0 97.0000n 0 97.1000n {vdd} 107.0000n {vdd} 107.1000n 0)
Xbwe we_s 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
Vhold hold_s 0 0
Xbhold hold_s 0 0 vdrv vdrv hold sky130_fd_sc_hd__buf_2
Va0 a0_s 0 pwl(0.0000n {vdd} 8.0000n {vdd} 8.1000n 0 18.0000n 0 18.1000n {vdd} 28.0000n {vdd} 28.1000n 0 38.0000n 0 38.1000n {vdd} 48.0000n {vdd} 48.1000n 0 67.0000n 0 67.1000n {vdd} 77.0000n {vdd} 77.1000n 0 87.0000n 0 87.1000n {vdd} 107.0000n {vdd} 107.1000n 0)
Xba0 a0_s 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Va1 a1_s 0 pwl(0.0000n 0 8.0000n 0 8.1000n {vdd} 28.0000n {vdd} 28.1000n 0 48.0000n 0 48.1000n {vdd} 58.0000n {vdd} 58.1000n 0 67.0000n 0 67.1000n {vdd} 87.0000n {vdd} 87.1000n 0 97.0000n 0 97.1000n {vdd} 107.0000n {vdd} 107.1000n 0)
Xba1 a1_s 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Va2 a2_s 0 pwl(0.0000n {vdd} 8.0000n {vdd} 8.1000n 0 18.0000n 0 18.1000n {vdd} 38.0000n {vdd} 38.1000n 0 67.0000n 0 67.1000n {vdd} 77.0000n {vdd} 77.1000n 0 87.0000n 0 87.1000n {vdd} 97.0000n {vdd} 97.1000n 0 107.0000n 0 107.1000n {vdd})
Xba2 a2_s 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
Va3 a3_s 0 pwl(0.0000n {vdd} 8.0000n {vdd} 8.1000n 0 38.0000n 0 38.1000n {vdd} 67.0000n {vdd} 67.1000n 0 87.0000n 0 87.1000n {vdd} 97.0000n {vdd} 97.1000n 0 107.0000n 0 107.1000n {vdd})
Xba3 a3_s 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
Va4 a4_s 0 pwl(0.0000n 0 8.0000n 0 8.1000n {vdd} 28.0000n {vdd} 28.1000n 0 38.0000n 0 38.1000n {vdd} 48.0000n {vdd} 48.1000n 0 67.0000n 0 67.1000n {vdd} 87.0000n {vdd} 87.1000n 0 107.0000n 0 107.1000n {vdd})
Xba4 a4_s 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
Va5 a5_s 0 pwl(0.0000n 0 8.0000n 0 8.1000n {vdd} 18.0000n {vdd} 18.1000n 0 28.0000n 0 28.1000n {vdd} 38.0000n {vdd} 38.1000n 0 48.0000n 0 48.1000n {vdd} 58.0000n {vdd} 58.1000n 0 67.0000n 0 67.1000n {vdd} 77.0000n {vdd} 77.1000n 0 87.0000n 0 87.1000n {vdd} 107.0000n {vdd} 107.1000n 0)
Xba5 a5_s 0 0 vdrv vdrv a5 sky130_fd_sc_hd__buf_2
Vd0 d0_s 0 pwl(0.0000n 0 18.0000n 0 18.1000n {vdd} 38.0000n {vdd} 38.1000n 0 58.0000n 0 58.1000n {vdd} 97.0000n {vdd} 97.1000n 0)
Xbd0 d0_s 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
Vd1 d1_s 0 pwl(0.0000n {vdd} 58.0000n {vdd} 58.1000n 0)
Xbd1 d1_s 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
Vd2 d2_s 0 pwl(0.0000n 0 38.0000n 0 38.1000n {vdd} 77.0000n {vdd} 77.1000n 0 97.0000n 0 97.1000n {vdd})
Xbd2 d2_s 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
Vd3 d3_s 0 pwl(0.0000n {vdd} 18.0000n {vdd} 18.1000n 0 58.0000n 0 58.1000n {vdd})
Xbd3 d3_s 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2

* DEVICES UNDER TEST
Xc clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 hold idle ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 cs0 cs1 cs2 cs3 preb wlen sae lat wen dr0 dr1 dr2 dr3 vddc 0 control
Xd ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 wlen hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd 0 row_decoder
Xa bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 array

* LOADS
* Gate loads of the four slices at about 1.15 fF per um of gate, and 10 fF of wire
* along them: PREB 4 x 4 um, each CS 4 x 6.6 um less the stand-in buffer below,
* SAE, LAT and WEN 4 x 4.5 um.
Ccs0 cs0 0 38f
Ccs1 cs1 0 38f
Ccs2 cs2 0 38f
Ccs3 cs3 0 38f
Cpreb preb 0 28f
Csae sae 0 31f
Clat lat 0 31f
Cwen wen 0 31f
Cdr0 dr0 0 20f
Cdr1 dr1 0 20f
Cdr2 dr2 0 20f
Cdr3 dr3 0 20f
Cidle idle 0 5f
* wire from the control block to the decoder
Cwlen wlen 0 4f
Cra0 ra0 0 4f
Cra1 ra1 0 4f
Cra2 ra2 0 4f
Cra3 ra3 0 4f
Crab0 rab0 0 4f
Crab1 rab1 0 4f
Crab2 rab2 0 4f
Crab3 rab3 0 4f
* Bitline precharge stands in for the slices, switched by each column's own CS, so the
* unselected columns keep precharge on as in the macro. Kit buffers keep the gates off CS.
Xcbuf0 cs0 0 0 vdrv vdrv cs0_bench sky130_fd_sc_hd__buf_2
Xcbuf1 cs1 0 0 vdrv vdrv cs1_bench sky130_fd_sc_hd__buf_2
Xcbuf2 cs2 0 0 vdrv vdrv cs2_bench sky130_fd_sc_hd__buf_2
Xcbuf3 cs3 0 0 vdrv vdrv cs3_bench sky130_fd_sc_hd__buf_2
Xpbl0 bl0 cs0_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb0 blb0 cs0_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl1 bl1 cs1_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb1 blb1 cs1_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl2 bl2 cs2_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb2 blb2 cs2_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl3 bl3 cs3_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb3 blb3 cs3_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl4 bl4 cs0_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb4 blb4 cs0_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl5 bl5 cs1_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb5 blb5 cs1_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl6 bl6 cs2_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb6 blb6 cs2_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl7 bl7 cs3_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb7 blb7 cs3_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl8 bl8 cs0_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb8 blb8 cs0_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl9 bl9 cs1_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb9 blb9 cs1_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl10 bl10 cs2_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb10 blb10 cs2_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl11 bl11 cs3_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb11 blb11 cs3_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl12 bl12 cs0_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb12 blb12 cs0_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl13 bl13 cs1_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb13 blb13 cs1_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl14 bl14 cs2_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb14 blb14 cs2_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbl15 bl15 cs3_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpblb15 blb15 cs3_bench vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INITIAL STATE
* a row-plus-column checkerboard, and one state for each replica cell
.ic v(xa.xr0c0.q)=0 v(xa.xr0c1.q)={vdd} v(xa.xr0c2.q)=0 v(xa.xr0c3.q)={vdd} v(xa.xr0c4.q)=0 v(xa.xr0c5.q)={vdd} v(xa.xr0c6.q)=0 v(xa.xr0c7.q)={vdd} v(xa.xr0c8.q)=0 v(xa.xr0c9.q)={vdd} v(xa.xr0c10.q)=0 v(xa.xr0c11.q)={vdd} v(xa.xr0c12.q)=0 v(xa.xr0c13.q)={vdd} v(xa.xr0c14.q)=0 v(xa.xr0c15.q)={vdd}
.ic v(xa.xr1c0.q)={vdd} v(xa.xr1c1.q)=0 v(xa.xr1c2.q)={vdd} v(xa.xr1c3.q)=0 v(xa.xr1c4.q)={vdd} v(xa.xr1c5.q)=0 v(xa.xr1c6.q)={vdd} v(xa.xr1c7.q)=0 v(xa.xr1c8.q)={vdd} v(xa.xr1c9.q)=0 v(xa.xr1c10.q)={vdd} v(xa.xr1c11.q)=0 v(xa.xr1c12.q)={vdd} v(xa.xr1c13.q)=0 v(xa.xr1c14.q)={vdd} v(xa.xr1c15.q)=0
.ic v(xa.xr2c0.q)=0 v(xa.xr2c1.q)={vdd} v(xa.xr2c2.q)=0 v(xa.xr2c3.q)={vdd} v(xa.xr2c4.q)=0 v(xa.xr2c5.q)={vdd} v(xa.xr2c6.q)=0 v(xa.xr2c7.q)={vdd} v(xa.xr2c8.q)=0 v(xa.xr2c9.q)={vdd} v(xa.xr2c10.q)=0 v(xa.xr2c11.q)={vdd} v(xa.xr2c12.q)=0 v(xa.xr2c13.q)={vdd} v(xa.xr2c14.q)=0 v(xa.xr2c15.q)={vdd}
.ic v(xa.xr3c0.q)={vdd} v(xa.xr3c1.q)=0 v(xa.xr3c2.q)={vdd} v(xa.xr3c3.q)=0 v(xa.xr3c4.q)={vdd} v(xa.xr3c5.q)=0 v(xa.xr3c6.q)={vdd} v(xa.xr3c7.q)=0 v(xa.xr3c8.q)={vdd} v(xa.xr3c9.q)=0 v(xa.xr3c10.q)={vdd} v(xa.xr3c11.q)=0 v(xa.xr3c12.q)={vdd} v(xa.xr3c13.q)=0 v(xa.xr3c14.q)={vdd} v(xa.xr3c15.q)=0
.ic v(xa.xr4c0.q)=0 v(xa.xr4c1.q)={vdd} v(xa.xr4c2.q)=0 v(xa.xr4c3.q)={vdd} v(xa.xr4c4.q)=0 v(xa.xr4c5.q)={vdd} v(xa.xr4c6.q)=0 v(xa.xr4c7.q)={vdd} v(xa.xr4c8.q)=0 v(xa.xr4c9.q)={vdd} v(xa.xr4c10.q)=0 v(xa.xr4c11.q)={vdd} v(xa.xr4c12.q)=0 v(xa.xr4c13.q)={vdd} v(xa.xr4c14.q)=0 v(xa.xr4c15.q)={vdd}
.ic v(xa.xr5c0.q)={vdd} v(xa.xr5c1.q)=0 v(xa.xr5c2.q)={vdd} v(xa.xr5c3.q)=0 v(xa.xr5c4.q)={vdd} v(xa.xr5c5.q)=0 v(xa.xr5c6.q)={vdd} v(xa.xr5c7.q)=0 v(xa.xr5c8.q)={vdd} v(xa.xr5c9.q)=0 v(xa.xr5c10.q)={vdd} v(xa.xr5c11.q)=0 v(xa.xr5c12.q)={vdd} v(xa.xr5c13.q)=0 v(xa.xr5c14.q)={vdd} v(xa.xr5c15.q)=0
.ic v(xa.xr6c0.q)=0 v(xa.xr6c1.q)={vdd} v(xa.xr6c2.q)=0 v(xa.xr6c3.q)={vdd} v(xa.xr6c4.q)=0 v(xa.xr6c5.q)={vdd} v(xa.xr6c6.q)=0 v(xa.xr6c7.q)={vdd} v(xa.xr6c8.q)=0 v(xa.xr6c9.q)={vdd} v(xa.xr6c10.q)=0 v(xa.xr6c11.q)={vdd} v(xa.xr6c12.q)=0 v(xa.xr6c13.q)={vdd} v(xa.xr6c14.q)=0 v(xa.xr6c15.q)={vdd}
.ic v(xa.xr7c0.q)={vdd} v(xa.xr7c1.q)=0 v(xa.xr7c2.q)={vdd} v(xa.xr7c3.q)=0 v(xa.xr7c4.q)={vdd} v(xa.xr7c5.q)=0 v(xa.xr7c6.q)={vdd} v(xa.xr7c7.q)=0 v(xa.xr7c8.q)={vdd} v(xa.xr7c9.q)=0 v(xa.xr7c10.q)={vdd} v(xa.xr7c11.q)=0 v(xa.xr7c12.q)={vdd} v(xa.xr7c13.q)=0 v(xa.xr7c14.q)={vdd} v(xa.xr7c15.q)=0
.ic v(xa.xr8c0.q)=0 v(xa.xr8c1.q)={vdd} v(xa.xr8c2.q)=0 v(xa.xr8c3.q)={vdd} v(xa.xr8c4.q)=0 v(xa.xr8c5.q)={vdd} v(xa.xr8c6.q)=0 v(xa.xr8c7.q)={vdd} v(xa.xr8c8.q)=0 v(xa.xr8c9.q)={vdd} v(xa.xr8c10.q)=0 v(xa.xr8c11.q)={vdd} v(xa.xr8c12.q)=0 v(xa.xr8c13.q)={vdd} v(xa.xr8c14.q)=0 v(xa.xr8c15.q)={vdd}
.ic v(xa.xr9c0.q)={vdd} v(xa.xr9c1.q)=0 v(xa.xr9c2.q)={vdd} v(xa.xr9c3.q)=0 v(xa.xr9c4.q)={vdd} v(xa.xr9c5.q)=0 v(xa.xr9c6.q)={vdd} v(xa.xr9c7.q)=0 v(xa.xr9c8.q)={vdd} v(xa.xr9c9.q)=0 v(xa.xr9c10.q)={vdd} v(xa.xr9c11.q)=0 v(xa.xr9c12.q)={vdd} v(xa.xr9c13.q)=0 v(xa.xr9c14.q)={vdd} v(xa.xr9c15.q)=0
.ic v(xa.xr10c0.q)=0 v(xa.xr10c1.q)={vdd} v(xa.xr10c2.q)=0 v(xa.xr10c3.q)={vdd} v(xa.xr10c4.q)=0 v(xa.xr10c5.q)={vdd} v(xa.xr10c6.q)=0 v(xa.xr10c7.q)={vdd} v(xa.xr10c8.q)=0 v(xa.xr10c9.q)={vdd} v(xa.xr10c10.q)=0 v(xa.xr10c11.q)={vdd} v(xa.xr10c12.q)=0 v(xa.xr10c13.q)={vdd} v(xa.xr10c14.q)=0 v(xa.xr10c15.q)={vdd}
.ic v(xa.xr11c0.q)={vdd} v(xa.xr11c1.q)=0 v(xa.xr11c2.q)={vdd} v(xa.xr11c3.q)=0 v(xa.xr11c4.q)={vdd} v(xa.xr11c5.q)=0 v(xa.xr11c6.q)={vdd} v(xa.xr11c7.q)=0 v(xa.xr11c8.q)={vdd} v(xa.xr11c9.q)=0 v(xa.xr11c10.q)={vdd} v(xa.xr11c11.q)=0 v(xa.xr11c12.q)={vdd} v(xa.xr11c13.q)=0 v(xa.xr11c14.q)={vdd} v(xa.xr11c15.q)=0
.ic v(xa.xr12c0.q)=0 v(xa.xr12c1.q)={vdd} v(xa.xr12c2.q)=0 v(xa.xr12c3.q)={vdd} v(xa.xr12c4.q)=0 v(xa.xr12c5.q)={vdd} v(xa.xr12c6.q)=0 v(xa.xr12c7.q)={vdd} v(xa.xr12c8.q)=0 v(xa.xr12c9.q)={vdd} v(xa.xr12c10.q)=0 v(xa.xr12c11.q)={vdd} v(xa.xr12c12.q)=0 v(xa.xr12c13.q)={vdd} v(xa.xr12c14.q)=0 v(xa.xr12c15.q)={vdd}
.ic v(xa.xr13c0.q)={vdd} v(xa.xr13c1.q)=0 v(xa.xr13c2.q)={vdd} v(xa.xr13c3.q)=0 v(xa.xr13c4.q)={vdd} v(xa.xr13c5.q)=0 v(xa.xr13c6.q)={vdd} v(xa.xr13c7.q)=0 v(xa.xr13c8.q)={vdd} v(xa.xr13c9.q)=0 v(xa.xr13c10.q)={vdd} v(xa.xr13c11.q)=0 v(xa.xr13c12.q)={vdd} v(xa.xr13c13.q)=0 v(xa.xr13c14.q)={vdd} v(xa.xr13c15.q)=0
.ic v(xa.xr14c0.q)=0 v(xa.xr14c1.q)={vdd} v(xa.xr14c2.q)=0 v(xa.xr14c3.q)={vdd} v(xa.xr14c4.q)=0 v(xa.xr14c5.q)={vdd} v(xa.xr14c6.q)=0 v(xa.xr14c7.q)={vdd} v(xa.xr14c8.q)=0 v(xa.xr14c9.q)={vdd} v(xa.xr14c10.q)=0 v(xa.xr14c11.q)={vdd} v(xa.xr14c12.q)=0 v(xa.xr14c13.q)={vdd} v(xa.xr14c14.q)=0 v(xa.xr14c15.q)={vdd}
.ic v(xa.xr15c0.q)={vdd} v(xa.xr15c1.q)=0 v(xa.xr15c2.q)={vdd} v(xa.xr15c3.q)=0 v(xa.xr15c4.q)={vdd} v(xa.xr15c5.q)=0 v(xa.xr15c6.q)={vdd} v(xa.xr15c7.q)=0 v(xa.xr15c8.q)={vdd} v(xa.xr15c9.q)=0 v(xa.xr15c10.q)={vdd} v(xa.xr15c11.q)=0 v(xa.xr15c12.q)={vdd} v(xa.xr15c13.q)=0 v(xa.xr15c14.q)={vdd} v(xa.xr15c15.q)=0
.ic v(xc.xrc2.q)=0 v(xc.xrc3.q)=0 v(xc.xrc4.q)=0 v(xc.xrc5.q)=0 v(xc.xrc6.q)=0 v(xc.xrc7.q)=0 v(xc.xrc8.q)=0 v(xc.xrc9.q)=0 v(xc.xrc10.q)=0 v(xc.xrc11.q)=0 v(xc.xrc12.q)=0 v(xc.xrc13.q)=0 v(xc.xrc14.q)=0 v(xc.xrc15.q)=0
.ic v(xc.d0_x)={vdd} v(xc.d1_x)={vdd} v(xc.d2_x)={vdd} v(xc.d3_x)={vdd}

.tran 20p 127.0n

.control
set num_threads=1
save clk we preb wlen sae lat wen xc.act xc.open dr0 dr1 dr2 dr3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
run
let vh = vsup/2
let vlo = 0.2*vsup

* EXPECTED CYCLES
let ncyc = 12
compose write values 1 0 1 0 1 0 1 0 1 0 1 0
compose row values 3 12 5 9 6 10 2 13 4 11 8 7
compose dall values 0 1 0 1 0 1 0 1 1 1 0 0 1 1 0 0 0 1 1 0 0 1 1 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 0 1 1 0 0 1 1
let stray_wl = 0
let missing_wl = 0
let wrong_kind = 0
let dr_errors = 0
let in_flight = 0
let access_end_max = 0
let cy = 0
while cy lt ncyc
  let t0 = 4.9e-9 + cy*10e-9
  let t2 = t0 + 9.5e-9
  meas tran tclk when v(clk)=$&vh rise=1 td=$&t0
  meas tran tclkf when v(clk)=$&vh fall=1 td=$&t0
  * WE moves at every change, so its crossing times the change
  if cy lt (ncyc - 1)
    let tmid = tclk + 1e-9
    meas tran tchange when v(we)=$&vh cross=1 td=$&tmid
    meas tran actc find v(xc.act) at=$&tchange
    if actc gt vh
      let in_flight = in_flight + 1
    end
  end
  meas tran tpf when v(preb)=$&vh fall=1 td=$&tclk
  let access_end_max = max(access_end_max, (tpf - tclk)*1e9)
  let jj = 0
  while jj lt 16
    meas tran wmax max v(wl$&jj) from=$&t0 to=$&t2
    if jj eq row[$&cy]
      if wmax lt vh
        let missing_wl = missing_wl + 1
      end
    else
      if wmax gt vlo
        let stray_wl = stray_wl + 1
      end
    end
    let jj = jj + 1
  end
  meas tran smax max v(sae) from=$&t0 to=$&t2
  meas tran emax max v(wen) from=$&t0 to=$&t2
  if write[$&cy]
    if (emax lt vh) or (smax gt vlo)
      let wrong_kind = wrong_kind + 1
    end
    meas tran twe when v(wen)=$&vh rise=1 td=$&t0
    meas tran twef when v(wen)=$&vh fall=1 td=$&t0
    let bb = 0
    while bb lt 4
      let idx = cy*4 + bb
      meas tran drmin min v(dr$&bb) from=$&twe to=$&twef
      meas tran drmax max v(dr$&bb) from=$&twe to=$&twef
      if dall[$&idx]
        if drmin lt (0.9*vsup)
          let dr_errors = dr_errors + 1
        end
      else
        if drmax gt (0.1*vsup)
          let dr_errors = dr_errors + 1
        end
      end
      let bb = bb + 1
    end
  else
    if (smax lt vh) or (emax gt vlo)
      let wrong_kind = wrong_kind + 1
    end
  end
  let cy = cy + 1
end
let nchange = ncyc - 1
echo "duty_changes = $&nchange"
echo "duty_in_flight_at_change = $&in_flight"
echo "duty_access_end_max_ns = $&access_end_max"
echo "duty_stray_wordlines = $&stray_wl"
echo "duty_missing_wordlines = $&missing_wl"
echo "duty_wrong_kind = $&wrong_kind"
echo "duty_dr_errors = $&dr_errors"
let duty_errors = stray_wl + missing_wl + wrong_kind + dr_errors
echo "duty_errors = $&duty_errors"
.endc
.end
