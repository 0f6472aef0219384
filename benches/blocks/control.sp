control and row decoder with the cell array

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
* Edges every 10 ns from 5 ns: write 3.1, read 3.1, write 12.2, read 0.0, read 15.3, CE low,
* write 15.0, read 5.2, a read and a write under HOLD, read 10.1, write 6.3, read 6.3.
* Then address setup and hold with CE low, and CE setup and hold on reads of row 1.
Vclk clk_s 0 pwl(0.0000n 0 5.0000n 0 5.1000n {vdd} 10.0000n {vdd} 10.1000n 0 15.0000n 0 15.1000n {vdd} 20.0000n {vdd} 20.1000n 0 25.0000n 0 25.1000n {vdd} 30.0000n {vdd} 30.1000n 0 35.0000n 0 35.1000n {vdd} 40.0000n {vdd} 40.1000n 0 45.0000n 0 45.1000n {vdd} 50.0000n {vdd} 50.1000n 0 55.0000n 0 55.1000n {vdd} 60.0000n {vdd} 60.1000n 0 65.0000n 0 65.1000n {vdd} 70.0000n {vdd} 70.1000n 0 75.0000n 0 75.1000n {vdd} 80.0000n {vdd} 80.1000n 0 85.0000n 0 85.1000n {vdd} 90.0000n {vdd} 90.1000n 0 95.0000n 0 95.1000n {vdd} 100.0000n {vdd} 100.1000n 0 105.0000n 0 105.1000n {vdd} 110.0000n {vdd} 110.1000n 0 115.0000n 0 115.1000n {vdd} 120.0000n {vdd} 120.1000n 0 125.0000n 0 125.1000n {vdd} 130.0000n {vdd} 130.1000n 0 135.0000n 0 135.1000n {vdd} 140.0000n {vdd} 140.1000n 0 145.0000n 0 145.1000n {vdd} 150.0000n {vdd} 150.1000n 0 155.0000n 0 155.1000n {vdd} 160.0000n {vdd} 160.1000n 0 165.0000n 0 165.1000n {vdd} 170.0000n {vdd} 170.1000n 0 175.0000n 0 175.1000n {vdd} 180.0000n {vdd} 180.1000n 0 185.0000n 0 185.1000n {vdd} 190.0000n {vdd} 190.1000n 0 195.0000n 0 195.1000n {vdd} 200.0000n {vdd} 200.1000n 0 205.0000n 0 205.1000n {vdd} 210.0000n {vdd} 210.1000n 0 215.0000n 0 215.1000n {vdd} 220.0000n {vdd} 220.1000n 0 225.0000n 0 225.1000n {vdd} 230.0000n {vdd} 230.1000n 0 235.0000n 0 235.1000n {vdd} 240.0000n {vdd} 240.1000n 0 245.0000n 0 245.1000n {vdd} 250.0000n {vdd} 250.1000n 0 255.0000n 0 255.1000n {vdd} 260.0000n {vdd} 260.1000n 0 265.0000n 0 265.1000n {vdd} 270.0000n {vdd} 270.1000n 0 275.0000n 0 275.1000n {vdd} 280.0000n {vdd} 280.1000n 0)
Xbclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Vce ce_s 0 pwl(0.0000n 0 2.5000n 0 2.6000n {vdd} 52.5000n {vdd} 52.6000n 0 62.5000n 0 62.6000n {vdd} 132.5000n {vdd} 132.6000n 0 174.8500n 0 174.9500n {vdd} 182.5000n {vdd} 182.6000n 0 184.9000n 0 185.0000n {vdd} 192.5000n {vdd} 192.6000n 0 194.9500n 0 195.0500n {vdd} 202.5000n {vdd} 202.6000n 0 205.0000n 0 205.1000n {vdd} 212.5000n {vdd} 212.6000n 0 215.0500n 0 215.1500n {vdd} 224.9000n {vdd} 225.0000n 0 232.5000n 0 232.6000n {vdd} 234.9500n {vdd} 235.0500n 0 242.5000n 0 242.6000n {vdd} 245.0000n {vdd} 245.1000n 0 252.5000n 0 252.6000n {vdd} 255.0500n {vdd} 255.1500n 0 262.5000n 0 262.6000n {vdd} 265.1000n {vdd} 265.2000n 0)
Xbce ce_s 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
Vwe we_s 0 pwl(0.0000n 0 2.5000n 0 2.6000n {vdd} 12.5000n {vdd} 12.6000n 0 22.5000n 0 22.6000n {vdd} 32.5000n {vdd} 32.6000n 0 52.5000n 0 52.6000n {vdd} 72.5000n {vdd} 72.6000n 0 92.5000n 0 92.6000n {vdd} 102.5000n {vdd} 102.6000n 0 112.5000n 0 112.6000n {vdd} 122.5000n {vdd} 122.6000n 0)
Xbwe we_s 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
Vhold hold_s 0 pwl(0.0000n 0 81.0000n 0 81.1000n {vdd} 100.0000n {vdd} 100.1000n 0)
Xbhold hold_s 0 0 vdrv vdrv hold sky130_fd_sc_hd__buf_2
Va0 a0_s 0 pwl(0.0000n 0 2.5000n 0 2.6000n {vdd} 22.5000n {vdd} 22.6000n 0 42.5000n 0 42.6000n {vdd} 52.5000n {vdd} 52.6000n 0 82.5000n 0 82.6000n {vdd} 132.5000n {vdd} 132.6000n 0 134.8000n 0 134.9000n {vdd} 144.8000n {vdd} 144.9000n 0 152.5000n 0 152.6000n {vdd} 154.9000n {vdd} 155.0000n 0 164.9000n 0 165.0000n {vdd} 172.5000n {vdd} 172.6000n 0)
Xba0 a0_s 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Va1 a1_s 0 pwl(0.0000n 0 22.5000n 0 22.6000n {vdd} 32.5000n {vdd} 32.6000n 0 42.5000n 0 42.6000n {vdd} 62.5000n {vdd} 62.6000n 0 72.5000n 0 72.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 132.5000n {vdd} 132.6000n 0 134.8500n 0 134.9500n {vdd} 144.8500n {vdd} 144.9500n 0 152.5000n 0 152.6000n {vdd} 154.9500n {vdd} 155.0500n 0 164.9500n 0 165.0500n {vdd} 172.5000n {vdd} 172.6000n 0)
Xba1 a1_s 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Va2 a2_s 0 pwl(0.0000n 0 2.5000n 0 2.6000n {vdd} 22.5000n {vdd} 22.6000n 0 42.5000n 0 42.6000n {vdd} 102.5000n {vdd} 102.6000n 0 134.9000n 0 135.0000n {vdd} 144.9000n {vdd} 145.0000n 0 152.5000n 0 152.6000n {vdd} 155.0000n {vdd} 155.1000n 0 165.0000n 0 165.1000n {vdd})
Xba2 a2_s 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
Va3 a3_s 0 pwl(0.0000n 0 2.5000n 0 2.6000n {vdd} 22.5000n {vdd} 22.6000n 0 42.5000n 0 42.6000n {vdd} 72.5000n {vdd} 72.6000n 0 102.5000n 0 102.6000n {vdd} 132.5000n {vdd} 132.6000n 0 134.9500n 0 135.0500n {vdd} 144.9500n {vdd} 145.0500n 0 152.5000n 0 152.6000n {vdd} 155.0500n {vdd} 155.1500n 0 165.0500n 0 165.1500n {vdd} 172.5000n {vdd} 172.6000n 0)
Xba3 a3_s 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
Va4 a4_s 0 pwl(0.0000n 0 22.5000n 0 22.6000n {vdd} 32.5000n {vdd} 32.6000n 0 42.5000n 0 42.6000n {vdd} 82.5000n {vdd} 82.6000n 0 112.5000n 0 112.6000n {vdd} 132.5000n {vdd} 132.6000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n 0 152.5000n 0 152.6000n {vdd} 155.1000n {vdd} 155.2000n 0 165.1000n 0 165.2000n {vdd} 172.5000n {vdd} 172.6000n 0)
Xba4 a4_s 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
Va5 a5_s 0 pwl(0.0000n 0 22.5000n 0 22.6000n {vdd} 32.5000n {vdd} 32.6000n 0 42.5000n 0 42.6000n {vdd} 52.5000n {vdd} 52.6000n 0 62.5000n 0 62.6000n {vdd} 72.5000n {vdd} 72.6000n 0 82.5000n 0 82.6000n {vdd} 112.5000n {vdd} 112.6000n 0 135.0500n 0 135.1500n {vdd} 145.0500n {vdd} 145.1500n 0 152.5000n 0 152.6000n {vdd} 155.2000n {vdd} 155.3000n 0 165.2000n 0 165.3000n {vdd} 172.5000n {vdd} 172.6000n 0)
Xba5 a5_s 0 0 vdrv vdrv a5 sky130_fd_sc_hd__buf_2
Vd0 d0_s 0 pwl(0.0000n 0 22.5000n 0 22.6000n {vdd} 62.5000n {vdd} 62.6000n 0 112.5000n 0 112.6000n {vdd})
Xbd0 d0_s 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
Vd1 d1_s 0 pwl(0.0000n 0 2.5000n 0 2.6000n {vdd} 22.5000n {vdd} 22.6000n 0 52.5000n 0 52.6000n {vdd} 62.5000n {vdd} 62.6000n 0 92.5000n 0 92.6000n {vdd})
Xbd1 d1_s 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
Vd2 d2_s 0 pwl(0.0000n 0 22.5000n 0 22.6000n {vdd} 112.5000n {vdd} 112.6000n 0)
Xbd2 d2_s 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
Vd3 d3_s 0 pwl(0.0000n 0 2.5000n 0 2.6000n {vdd} 22.5000n {vdd} 22.6000n 0 52.5000n 0 52.6000n {vdd} 92.5000n {vdd} 92.6000n 0)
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

.tran 20p 272.0n

.control
set num_threads=1
save clk preb wlen sae lat wen idle xc.rbl xc.zs xc.open dr0 dr1 dr2 dr3 cs0 cs1 cs2 cs3 ra0 ra1 ra2 ra3 xc.al0 xc.al1 xc.act wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
run
let vh = vsup/2

* EXPECTED CYCLES
let ncyc = 13
compose taken values 1 1 1 1 1 0 1 1 0 0 1 1 1
compose write values 1 0 1 0 0 0 1 0 0 1 0 1 0
compose row values 3 3 12 0 15 7 15 5 9 9 10 6 6
compose col values 1 1 2 0 3 2 0 2 1 1 1 3 3
compose dall values 0 1 0 1 0 0 0 0 1 0 1 0 0 0 0 0 0 0 0 0 1 1 1 1 0 0 1 1 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 1 1 0 0 0 0 0 0
let wrong = 0
let multi = 0
let badidle = 0
let badsig = 0
let nread = 0
let nwrite = 0
let rd_preb = 0
let rd_wlen = 0
let rd_wl = 0
let rd_sae = 0
let rd_lat = 0
let rd_end = 0
let rd_idle = 0
let wr_preb = 0
let wr_wlen = 0
let wr_wl = 0
let wr_end = 0
let sae_gap = 100
let sae_gap_max = 0
let wlr_min = 100
let wlr_max = 0
let wlw_min = 100
let wlenw_min = 100
let cs_max = 0
let cs_lead_min = 100
let cs_lead_max = -100
let fall_gap_min = 100
let fall_gap_max = -100
let wen_lead = 100
let wen_lag = 100
let drbad = 0
let wen_max = 0
let cy = 0
while cy lt ncyc
  let t0 = 4.9e-9 + cy*10e-9
  let t1 = t0 + 5e-9
  let t2 = t0 + 9.5e-9
  meas tran tclk when v(clk)=$&vh rise=1 td=$&t0 > /dev/null
  meas tran pmax max v(preb) from=$&t0 to=$&t1 > /dev/null
  let got = pmax gt vh
  if got ne taken[$&cy]
    let wrong = wrong + 1
  end
  let nhigh = 0
  let jj = 0
  while jj lt 16
    meas tran wmax max v(wl$&jj) from=$&t0 to=$&t2 > /dev/null
    if wmax gt vh
      let nhigh = nhigh + 1
      if (jj ne row[$&cy]) or (got eq 0)
        let wrong = wrong + 1
      end
    end
    let jj = jj + 1
  end
  if nhigh gt 1
    let multi = multi + 1
  end
  if got and (nhigh eq 0)
    let wrong = wrong + 1
  end
  let jj = 0
  while jj lt 4
    meas tran cmax max v(cs$&jj) from=$&t0 to=$&t2 > /dev/null
    if cmax gt vh
      if jj ne col[$&cy]
        let badsig = badsig + 1
      end
      if got eq 0
        let badsig = badsig + 1
      end
    else
      if jj eq col[$&cy]
        if got eq 1
          let badsig = badsig + 1
        end
      end
    end
    let jj = jj + 1
  end
  meas tran smax max v(sae) from=$&t0 to=$&t2 > /dev/null
  meas tran lmax max v(lat) from=$&t0 to=$&t2 > /dev/null
  meas tran emax max v(wen) from=$&t0 to=$&t2 > /dev/null
  meas tran imin min v(idle) from=$&t0 to=$&t2 > /dev/null
  let wantr = got and (write[$&cy] eq 0)
  let wantw = got and (write[$&cy] eq 1)
  if (smax gt vh) ne wantr
    let badsig = badsig + 1
  end
  if (lmax gt vh) ne wantr
    let badsig = badsig + 1
  end
  if (emax gt vh) ne wantw
    let badsig = badsig + 1
  end
  if (imin lt vh) ne got
    let badidle = badidle + 1
  end
  if got
    let rr = row[$&cy]
    meas tran tpr when v(preb)=$&vh rise=1 td=$&t0 > /dev/null
    meas tran tpf when v(preb)=$&vh fall=1 td=$&t0 > /dev/null
    meas tran twr when v(wlen)=$&vh rise=1 td=$&t0 > /dev/null
    meas tran twf when v(wlen)=$&vh fall=1 td=$&t0 > /dev/null
    meas tran tlr when v(wl$&rr)=$&vh rise=1 td=$&t0 > /dev/null
    meas tran tlf when v(wl$&rr)=$&vh fall=1 td=$&t0 > /dev/null
    meas tran tif when v(idle)=$&vh fall=1 td=$&t0 > /dev/null
    let cc = col[$&cy]
    meas tran tcs when v(cs$&cc)=$&vh rise=1 td=$&t0 > /dev/null
    let cs_max = max(cs_max, (tcs - tclk)*1e9)
    meas tran tir when v(idle)=$&vh rise=1 td=$&t0 > /dev/null
    let dpr = (tpr - tclk)*1e9
    let dwr = (twr - tclk)*1e9
    let dlr = (tlr - tclk)*1e9
    let dend = (tpf - tclk)*1e9
    let wlw = (tlf - tlr)*1e9
    let dif = (tif - tclk)*1e9
    if tir lt tpf
      let badidle = badidle + 1
    end
    if tif gt tpr
      let badidle = badidle + 1
    end
    if write[$&cy]
      let nwrite = nwrite + 1
      meas tran twe when v(wen)=$&vh rise=1 td=$&t0 > /dev/null
      let wen_max = max(wen_max, (twe - tclk)*1e9)
      let wr_preb = max(wr_preb, dpr)
      let wr_wlen = max(wr_wlen, dwr)
      let wr_wl = max(wr_wl, dlr)
      let wr_end = max(wr_end, dend)
      let wlw_min = min(wlw_min, wlw)
      let wlenw_min = min(wlenw_min, (twf - twr)*1e9)
      meas tran twef when v(wen)=$&vh fall=1 td=$&t0 > /dev/null
      let wen_lead = min(wen_lead, (tlr - twe)*1e9)
      let wen_lag = min(wen_lag, (twef - tlf)*1e9)
      let bb = 0
      while bb lt 4
        let idx = cy*4 + bb
        let dwant = dall[$&idx]
        meas tran drmin min v(dr$&bb) from=$&twe to=$&twef > /dev/null
        meas tran drmax max v(dr$&bb) from=$&twe to=$&twef > /dev/null
        if dwant
          if drmin lt (0.9*vsup)
            let drbad = drbad + 1
          end
        else
          if drmax gt (0.1*vsup)
            let drbad = drbad + 1
          end
        end
        let bb = bb + 1
      end
    else
      let nread = nread + 1
      meas tran tsr when v(sae)=$&vh rise=1 td=$&t0 > /dev/null
      meas tran tlar when v(lat)=$&vh rise=1 td=$&t0 > /dev/null
      let rd_preb = max(rd_preb, dpr)
      let rd_wlen = max(rd_wlen, dwr)
      let rd_wl = max(rd_wl, dlr)
      let rd_sae = max(rd_sae, (tsr - tclk)*1e9)
      let rd_lat = max(rd_lat, (tlar - tclk)*1e9)
      let rd_end = max(rd_end, dend)
      let rd_idle = max(rd_idle, dif)
      let sae_gap = min(sae_gap, (tsr - tlr)*1e9)
      let sae_gap_max = max(sae_gap_max, (tsr - tlr)*1e9)
      let wlr_min = min(wlr_min, wlw)
      let wlr_max = max(wlr_max, wlw)
      let cs_lead_min = min(cs_lead_min, (tlr - tcs)*1e9)
      let cs_lead_max = max(cs_lead_max, (tlr - tcs)*1e9)
      let fall_gap_min = min(fall_gap_min, (tlf - tsr)*1e9)
      let fall_gap_max = max(fall_gap_max, (tlf - tsr)*1e9)
    end
  end
  let cy = cy + 1
end
echo "reads = $&nread"
echo "writes = $&nwrite"
echo "read_preb_ns = $&rd_preb"
echo "read_wlen_ns = $&rd_wlen"
echo "read_wl_ns = $&rd_wl"
echo "read_sae_ns = $&rd_sae"
echo "read_lat_ns = $&rd_lat"
echo "read_end_ns = $&rd_end"
echo "sae_after_wl_min_ns = $&sae_gap"
echo "sae_after_wl_max_ns = $&sae_gap_max"
echo "read_wl_width_min_ns = $&wlr_min"
echo "read_wl_width_max_ns = $&wlr_max"
echo "cs_rise_ns = $&cs_max"
echo "cs_before_wl_min_ns = $&cs_lead_min"
echo "cs_before_wl_max_ns = $&cs_lead_max"
echo "wl_fall_after_sae_min_ns = $&fall_gap_min"
echo "wl_fall_after_sae_max_ns = $&fall_gap_max"
echo "wen_rise_ns = $&wen_max"
echo "write_preb_ns = $&wr_preb"
echo "wen_before_wl_min_ns = $&wen_lead"
echo "wen_after_wl_min_ns = $&wen_lag"
echo "dr_errors = $&drbad"
echo "write_wlen_ns = $&wr_wlen"
echo "write_wl_ns = $&wr_wl"
echo "write_end_ns = $&wr_end"
echo "write_wl_width_min_ns = $&wlw_min"
echo "write_wlen_width_min_ns = $&wlenw_min"
echo "idle_fall_max_ns = $&rd_idle"
echo "idle_errors = $&badidle"
echo "multi_wl_cycles = $&multi"
echo "wrong_accesses = $&wrong"
echo "wrong_strobes = $&badsig"

* SETUP AND HOLD
let shfirst = 13
compose setupd values 0.2 0.15 0.1 0.05 0.0 (-0.05)
compose holdd values (-0.1) (-0.05) 0.0 0.05 0.1 0.2
compose cesetd values 0.15 0.1 0.05 0.0 (-0.05)
compose ceholdd values (-0.1) (-0.05) 0.0 0.05 0.1
* Each A bit is read at its latch output (RA, or the column bits inside) with CE low,
* and must hold the wanted value after both polarities.
let setup_ns = 1
let hold_ns = 1
let bb = 0
while bb lt 6
  let okset = 1
  let okhold = 1
  let kk = 0
  while kk lt 4
    let cyc = shfirst + kk
    let tm = 8.9e-9 + cyc*10e-9
    if bb lt 2
      meas tran av find v(xc.al$&bb) at=$&tm > /dev/null
    else
      let rb = bb - 2
      meas tran av find v(ra$&rb) at=$&tm > /dev/null
    end
    let want = (kk eq 0) or (kk eq 2)
    let ok = (av gt vh) eq want
    if kk lt 2
      let okset = okset and ok
    else
      let okhold = okhold and ok
    end
    let kk = kk + 1
  end
  if okset
    let setup_ns = min(setup_ns, setupd[$&bb])
  end
  if okhold
    let hold_ns = min(hold_ns, holdd[$&bb])
  end
  let bb = bb + 1
end
* CE steps near the edge of a read at row 1, and counts if LAT fires.
let ce_setup_ns = 1
let ce_hold_ns = 1
let kk = 0
while kk lt 10
  let cyc = shfirst + 4 + kk
  let t0 = 4.9e-9 + cyc*10e-9
  let t2 = t0 + 9.5e-9
  meas tran lmax max v(lat) from=$&t0 to=$&t2 > /dev/null
  meas tran wmax max v(wl1) from=$&t0 to=$&t2 > /dev/null
  let ok = (lmax gt vh) and (wmax gt vh)
  if kk lt 5
    if ok
      let ce_setup_ns = min(ce_setup_ns, cesetd[$&kk])
    end
  else
    let kh = kk - 5
    if ok
      let ce_hold_ns = min(ce_hold_ns, ceholdd[$&kh])
    end
  end
  let kk = kk + 1
end
echo "addr_setup_ns = $&setup_ns"
echo "addr_hold_ns = $&hold_ns"
echo "ce_setup_ns = $&ce_setup_ns"
echo "ce_hold_ns = $&ce_hold_ns"
.endc
.end
