* Column select logic, read and write muxes, data line precharge
.subckt column_mux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CS0 CS1 CS2 CS3 PREB WEN WDL WDLB DL DLB RSB0 RSB1 RSB2 RSB3 VDDP VSS

XWP WENB WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWN WENB WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DATA LINE PRECHARGE
* small, the data lines only restore after charge sharing with a bitline
XPDL DL PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPDLB DLB PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XEDL DL PREB DLB VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COLUMN 0
* read select, a wide stack for 16 um of clamp and mux gate
XR0P1 RSB0 CS0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR0P2 RSB0 WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR0N1 RSB0 CS0 RSN0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XR0N2 RSN0 WENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* write select
XW0P1 WSB0 CS0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW0P2 WSB0 WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW0N1 WSB0 CS0 WSN0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XW0N2 WSN0 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XW0IP WS0 WSB0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW0IN WS0 WSB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* read mux, wide so that more of the cell current reaches the conveyor
XM0L BL0 RSB0 DL VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM0R BLB0 RSB0 DLB VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* write mux, in series with the driver stack, empties a bitline in about
* 0.25 ns at fs_cold
XV0L BL0 WS0 WDL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XV0R BLB0 WS0 WDLB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* COLUMN 1
* read select, a wide stack for 16 um of clamp and mux gate
XR1P1 RSB1 CS1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR1P2 RSB1 WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR1N1 RSB1 CS1 RSN1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XR1N2 RSN1 WENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* write select
XW1P1 WSB1 CS1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW1P2 WSB1 WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW1N1 WSB1 CS1 WSN1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XW1N2 WSN1 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XW1IP WS1 WSB1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW1IN WS1 WSB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* read mux, wide so that more of the cell current reaches the conveyor
XM1L BL1 RSB1 DL VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1R BLB1 RSB1 DLB VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* write mux, in series with the driver stack, empties a bitline in about
* 0.25 ns at fs_cold
XV1L BL1 WS1 WDL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XV1R BLB1 WS1 WDLB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* COLUMN 2
* read select, a wide stack for 16 um of clamp and mux gate
XR2P1 RSB2 CS2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR2P2 RSB2 WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR2N1 RSB2 CS2 RSN2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XR2N2 RSN2 WENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* write select
XW2P1 WSB2 CS2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW2P2 WSB2 WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW2N1 WSB2 CS2 WSN2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XW2N2 WSN2 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XW2IP WS2 WSB2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW2IN WS2 WSB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* read mux, wide so that more of the cell current reaches the conveyor
XM2L BL2 RSB2 DL VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2R BLB2 RSB2 DLB VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* write mux, in series with the driver stack, empties a bitline in about
* 0.25 ns at fs_cold
XV2L BL2 WS2 WDL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XV2R BLB2 WS2 WDLB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* COLUMN 3
* read select, a wide stack for 16 um of clamp and mux gate
XR3P1 RSB3 CS3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR3P2 RSB3 WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR3N1 RSB3 CS3 RSN3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XR3N2 RSN3 WENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* write select
XW3P1 WSB3 CS3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW3P2 WSB3 WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW3N1 WSB3 CS3 WSN3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XW3N2 WSN3 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XW3IP WS3 WSB3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW3IN WS3 WSB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* read mux, wide so that more of the cell current reaches the conveyor
XM3L BL3 RSB3 DL VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3R BLB3 RSB3 DLB VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* write mux, in series with the driver stack, empties a bitline in about
* 0.25 ns at fs_cold
XV3L BL3 WS3 WDL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XV3R BLB3 WS3 WDLB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
