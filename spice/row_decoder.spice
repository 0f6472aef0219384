.subckt row_decoder RA0 RA1 RA2 RA3 RAB0 RAB1 RAB2 RAB3 WLEN HOLD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS

* LOW PREDECODER
* Each predecode line runs the height of the decoder, about 10 fF of wire.
* RA1:0 settles while CLK is low, so small gates will do
Xpl0p0 pl0_n RAB1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpl0p1 pl0_n RAB0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpl0n0 pl0_n RAB1 pl0_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xpl0n1 pl0_1 RAB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xpl0dp pl0 pl0_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpl0dn pl0 pl0_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cpl0 pl0 VSS 10f
Xpl1p0 pl1_n RAB1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpl1p1 pl1_n RA0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpl1n0 pl1_n RAB1 pl1_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xpl1n1 pl1_1 RA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xpl1dp pl1 pl1_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpl1dn pl1 pl1_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cpl1 pl1 VSS 10f
Xpl2p0 pl2_n RA1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpl2p1 pl2_n RAB0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpl2n0 pl2_n RA1 pl2_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xpl2n1 pl2_1 RAB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xpl2dp pl2 pl2_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpl2dn pl2 pl2_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cpl2 pl2 VSS 10f
Xpl3p0 pl3_n RA1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpl3p1 pl3_n RA0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpl3n0 pl3_n RA1 pl3_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xpl3n1 pl3_1 RA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xpl3dp pl3 pl3_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpl3dn pl3 pl3_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cpl3 pl3 VSS 10f

* HIGH PREDECODER
* RA3:2 gated by WLEN. It is on the wordline path and drives four final gates and the wire.
Xph0p0 ph0_n WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xph0p1 ph0_n RAB3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xph0p2 ph0_n RAB2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xph0n0 ph0_n WLEN ph0_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
Xph0n1 ph0_1 RAB3 ph0_2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
Xph0n2 ph0_2 RAB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
Xph0dp ph0 ph0_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xph0dn ph0 ph0_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cph0 ph0 VSS 10f
Xph1p0 ph1_n WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xph1p1 ph1_n RAB3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xph1p2 ph1_n RA2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xph1n0 ph1_n WLEN ph1_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
Xph1n1 ph1_1 RAB3 ph1_2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
Xph1n2 ph1_2 RA2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
Xph1dp ph1 ph1_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xph1dn ph1 ph1_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cph1 ph1 VSS 10f
Xph2p0 ph2_n WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xph2p1 ph2_n RA3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xph2p2 ph2_n RAB2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xph2n0 ph2_n WLEN ph2_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
Xph2n1 ph2_1 RA3 ph2_2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
Xph2n2 ph2_2 RAB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
Xph2dp ph2 ph2_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xph2dn ph2 ph2_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cph2 ph2 VSS 10f
Xph3p0 ph3_n WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xph3p1 ph3_n RA3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xph3p2 ph3_n RA2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xph3n0 ph3_n WLEN ph3_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
Xph3n1 ph3_1 RA3 ph3_2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
Xph3n2 ph3_2 RA2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
Xph3dp ph3 ph3_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xph3dn ph3 ph3_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cph3 ph3 VSS 10f

* FINAL DECODERS AND WORDLINE DRIVERS
* Each driver lifts 32 access gates and the strap, about 95 fF, in about 100 ps at tt.
Xfd0p0 wl0_n ph0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd0p1 wl0_n pl0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd0n0 wl0_n ph0 fd0_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd0n1 fd0_1 pl0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd0p WL0 wl0_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd0n WL0 wl0_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd1p0 wl1_n ph0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd1p1 wl1_n pl1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd1n0 wl1_n ph0 fd1_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd1n1 fd1_1 pl1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd1p WL1 wl1_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd1n WL1 wl1_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd2p0 wl2_n ph0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd2p1 wl2_n pl2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd2n0 wl2_n ph0 fd2_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd2n1 fd2_1 pl2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd2p WL2 wl2_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd2n WL2 wl2_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd3p0 wl3_n ph0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd3p1 wl3_n pl3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd3n0 wl3_n ph0 fd3_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd3n1 fd3_1 pl3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd3p WL3 wl3_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd3n WL3 wl3_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd4p0 wl4_n ph1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd4p1 wl4_n pl0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd4n0 wl4_n ph1 fd4_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd4n1 fd4_1 pl0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd4p WL4 wl4_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd4n WL4 wl4_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd5p0 wl5_n ph1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd5p1 wl5_n pl1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd5n0 wl5_n ph1 fd5_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd5n1 fd5_1 pl1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd5p WL5 wl5_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd5n WL5 wl5_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd6p0 wl6_n ph1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd6p1 wl6_n pl2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd6n0 wl6_n ph1 fd6_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd6n1 fd6_1 pl2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd6p WL6 wl6_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd6n WL6 wl6_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd7p0 wl7_n ph1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd7p1 wl7_n pl3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd7n0 wl7_n ph1 fd7_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd7n1 fd7_1 pl3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd7p WL7 wl7_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd7n WL7 wl7_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd8p0 wl8_n ph2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd8p1 wl8_n pl0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd8n0 wl8_n ph2 fd8_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd8n1 fd8_1 pl0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd8p WL8 wl8_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd8n WL8 wl8_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd9p0 wl9_n ph2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd9p1 wl9_n pl1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd9n0 wl9_n ph2 fd9_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd9n1 fd9_1 pl1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd9p WL9 wl9_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd9n WL9 wl9_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd10p0 wl10_n ph2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd10p1 wl10_n pl2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd10n0 wl10_n ph2 fd10_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd10n1 fd10_1 pl2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd10p WL10 wl10_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd10n WL10 wl10_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd11p0 wl11_n ph2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd11p1 wl11_n pl3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd11n0 wl11_n ph2 fd11_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd11n1 fd11_1 pl3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd11p WL11 wl11_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd11n WL11 wl11_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd12p0 wl12_n ph3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd12p1 wl12_n pl0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd12n0 wl12_n ph3 fd12_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd12n1 fd12_1 pl0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd12p WL12 wl12_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd12n WL12 wl12_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd13p0 wl13_n ph3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd13p1 wl13_n pl1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd13n0 wl13_n ph3 fd13_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd13n1 fd13_1 pl1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd13p WL13 wl13_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd13n WL13 wl13_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd14p0 wl14_n ph3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd14p1 wl14_n pl2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd14n0 wl14_n ph3 fd14_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd14n1 fd14_1 pl2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd14p WL14 wl14_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd14n WL14 wl14_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfd15p0 wl15_n ph3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd15p1 wl15_n pl3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xfd15n0 wl15_n ph3 fd15_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xfd15n1 fd15_1 pl3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xwd15p WL15 wl15_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xwd15n WL15 wl15_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WORDLINE CLAMPS
* The clamp buffer sits on VDD because HOLD must act while VDDP is off.
* Its PMOS are long to keep sleep leakage low, and the second stage drives 16 clamp gates.
Xhb1p hold_n HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhb1n hold_n HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhb2p clamp hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhb2n clamp hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one NMOS a row, strong enough to hold a wordline against a ramping driver
Xcl0 WL0 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl1 WL1 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl2 WL2 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl3 WL3 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl4 WL4 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl5 WL5 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl6 WL6 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl7 WL7 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl8 WL8 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl9 WL9 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl10 WL10 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl11 WL11 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl12 WL12 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl13 WL13 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl14 WL14 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl15 WL15 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
