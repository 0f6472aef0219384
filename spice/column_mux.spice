* Column select logic, PMOS read mux, NMOS write mux and data line precharge
.subckt column_mux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CS0 CS1 CS2 CS3 PREB WEN WDL WDLB DL DLB RSB0 RSB1 RSB2 RSB3 VDDP VSS

XWIP WENB WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWIN WENB WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DATA LINE PRECHARGE AND EQUALIZE
* the data lines only carry charge sharing from the bitlines, so these stay small
XPDL DL PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPDLB DLB PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XEDL DL PREB DLB VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COLUMN 0
* read select RSB0 = NAND(CS0, WENB), wide stack for the clamp and read mux gates
XR0P1 RSB0 CS0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR0P2 RSB0 WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR0N1 RSB0 CS0 RSN0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XR0N2 RSN0 WENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* write select WS0 = CS0 and WEN
XW0P1 WSB0 CS0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XW0P2 WSB0 WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XW0N1 WSB0 CS0 WSN0 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
XW0N2 WSN0 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86
XW0IP WS0 WSB0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XW0IN WS0 WSB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* read mux, wide so that the cell current divides toward the conveyor and not the clamp
XM0L BL0 RSB0 DL VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM0R BLB0 RSB0 DLB VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* write mux, in series with the driver stack
XV0L BL0 WS0 WDL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XV0R BLB0 WS0 WDLB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* COLUMN 1
* read select RSB1 = NAND(CS1, WENB), wide stack for the clamp and read mux gates
XR1P1 RSB1 CS1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR1P2 RSB1 WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR1N1 RSB1 CS1 RSN1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XR1N2 RSN1 WENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* write select WS1 = CS1 and WEN
XW1P1 WSB1 CS1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XW1P2 WSB1 WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XW1N1 WSB1 CS1 WSN1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
XW1N2 WSN1 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86
XW1IP WS1 WSB1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XW1IN WS1 WSB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* read mux, wide so that the cell current divides toward the conveyor and not the clamp
XM1L BL1 RSB1 DL VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1R BLB1 RSB1 DLB VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* write mux, in series with the driver stack
XV1L BL1 WS1 WDL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XV1R BLB1 WS1 WDLB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* COLUMN 2
* read select RSB2 = NAND(CS2, WENB), wide stack for the clamp and read mux gates
XR2P1 RSB2 CS2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR2P2 RSB2 WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR2N1 RSB2 CS2 RSN2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XR2N2 RSN2 WENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* write select WS2 = CS2 and WEN
XW2P1 WSB2 CS2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XW2P2 WSB2 WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XW2N1 WSB2 CS2 WSN2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
XW2N2 WSN2 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86
XW2IP WS2 WSB2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XW2IN WS2 WSB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* read mux, wide so that the cell current divides toward the conveyor and not the clamp
XM2L BL2 RSB2 DL VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2R BLB2 RSB2 DLB VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* write mux, in series with the driver stack
XV2L BL2 WS2 WDL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XV2R BLB2 WS2 WDLB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* COLUMN 3
* read select RSB3 = NAND(CS3, WENB), wide stack for the clamp and read mux gates
XR3P1 RSB3 CS3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR3P2 RSB3 WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XR3N1 RSB3 CS3 RSN3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XR3N2 RSN3 WENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* write select WS3 = CS3 and WEN
XW3P1 WSB3 CS3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XW3P2 WSB3 WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XW3N1 WSB3 CS3 WSN3 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
XW3N2 WSN3 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86
XW3IP WS3 WSB3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XW3IN WS3 WSB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* read mux, wide so that the cell current divides toward the conveyor and not the clamp
XM3L BL3 RSB3 DL VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3R BLB3 RSB3 DLB VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* write mux, in series with the driver stack
XV3L BL3 WS3 WDL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XV3R BLB3 WS3 WDLB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
