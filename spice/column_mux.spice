* Column select logic, read and write muxes, data line equalize
.subckt column_mux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CS0 CS1 CS2 CS3 PREB SAE WEN WDL WDLB DL DLB RSB0 RSB1 RSB2 RSB3 PREB0 PREB1 PREB2 PREB3 VDDP VSS

XWP WENB WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWN WENB WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP SAEB SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSN SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* DATA LINE EQUALIZE
XEDL DL PREB DLB VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COLUMN 0
* read select, RSB0 = NAND(CS0, WENB, SAEB), so the clamps and mux let go at SAE
XR0P1 RSB0 CS0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR0P2 RSB0 WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR0P3 RSB0 SAEB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR0N1 RSB0 CS0 RSN0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XR0N2 RSN0 WENB RSM0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XR0N3 RSM0 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* write select, its stack wide for the 15 fF of wire on WSB
XW0P1 WSB0 CS0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW0P2 WSB0 WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW0N1 WSB0 CS0 WSN0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XW0N2 WSN0 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XW0IP WS0 WSB0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW0IN WS0 WSB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* column precharge, PREB0 = NAND(RSB0, WSB0)
* It lets go one gate after the read mux opens and returns at SAE. An
* unselected column keeps it on and never toggles it.
XP0P1 PREB0 RSB0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP0P2 PREB0 WSB0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP0N1 PREB0 RSB0 PN0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XP0N2 PN0 WSB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
* read mux
XM0L BL0 RSB0 DL VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0R BLB0 RSB0 DLB VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* write mux, in series with the driver stack, empties a bitline in about
* 0.25 ns at fs_cold
XV0L BL0 WS0 WDL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XV0R BLB0 WS0 WDLB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* COLUMN 1
* read select, RSB1 = NAND(CS1, WENB, SAEB), so the clamps and mux let go at SAE
XR1P1 RSB1 CS1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR1P2 RSB1 WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR1P3 RSB1 SAEB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR1N1 RSB1 CS1 RSN1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XR1N2 RSN1 WENB RSM1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XR1N3 RSM1 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* write select, its stack wide for the 15 fF of wire on WSB
XW1P1 WSB1 CS1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW1P2 WSB1 WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW1N1 WSB1 CS1 WSN1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XW1N2 WSN1 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XW1IP WS1 WSB1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW1IN WS1 WSB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* column precharge, PREB1 = NAND(RSB1, WSB1)
* It lets go one gate after the read mux opens and returns at SAE. An
* unselected column keeps it on and never toggles it.
XP1P1 PREB1 RSB1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP1P2 PREB1 WSB1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP1N1 PREB1 RSB1 PN1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XP1N2 PN1 WSB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
* read mux
XM1L BL1 RSB1 DL VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1R BLB1 RSB1 DLB VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* write mux, in series with the driver stack, empties a bitline in about
* 0.25 ns at fs_cold
XV1L BL1 WS1 WDL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XV1R BLB1 WS1 WDLB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* COLUMN 2
* read select, RSB2 = NAND(CS2, WENB, SAEB), so the clamps and mux let go at SAE
XR2P1 RSB2 CS2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR2P2 RSB2 WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR2P3 RSB2 SAEB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR2N1 RSB2 CS2 RSN2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XR2N2 RSN2 WENB RSM2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XR2N3 RSM2 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* write select, its stack wide for the 15 fF of wire on WSB
XW2P1 WSB2 CS2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW2P2 WSB2 WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW2N1 WSB2 CS2 WSN2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XW2N2 WSN2 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XW2IP WS2 WSB2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW2IN WS2 WSB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* column precharge, PREB2 = NAND(RSB2, WSB2)
* It lets go one gate after the read mux opens and returns at SAE. An
* unselected column keeps it on and never toggles it.
XP2P1 PREB2 RSB2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP2P2 PREB2 WSB2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP2N1 PREB2 RSB2 PN2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XP2N2 PN2 WSB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
* read mux
XM2L BL2 RSB2 DL VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2R BLB2 RSB2 DLB VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* write mux, in series with the driver stack, empties a bitline in about
* 0.25 ns at fs_cold
XV2L BL2 WS2 WDL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XV2R BLB2 WS2 WDLB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* COLUMN 3
* read select, RSB3 = NAND(CS3, WENB, SAEB), so the clamps and mux let go at SAE
XR3P1 RSB3 CS3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR3P2 RSB3 WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR3P3 RSB3 SAEB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR3N1 RSB3 CS3 RSN3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XR3N2 RSN3 WENB RSM3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XR3N3 RSM3 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* write select, its stack wide for the 15 fF of wire on WSB
XW3P1 WSB3 CS3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW3P2 WSB3 WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW3N1 WSB3 CS3 WSN3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XW3N2 WSN3 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XW3IP WS3 WSB3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW3IN WS3 WSB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* column precharge, PREB3 = NAND(RSB3, WSB3)
* It lets go one gate after the read mux opens and returns at SAE. An
* unselected column keeps it on and never toggles it.
XP3P1 PREB3 RSB3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP3P2 PREB3 WSB3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP3N1 PREB3 RSB3 PN3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XP3N2 PN3 WSB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
* read mux
XM3L BL3 RSB3 DL VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3R BLB3 RSB3 DLB VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* write mux, in series with the driver stack, empties a bitline in about
* 0.25 ns at fs_cold
XV3L BL3 WS3 WDL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XV3R BLB3 WS3 WDLB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
