* Write data line driver
.subckt write_driver DR WEN WDL WDLB VDDP VSS

XIP DRB DR VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN DRB DR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WDL = NAND(WEN, DRB), low for a write of 0
* the NMOS stack discharges a bitline through the write mux, sized for fs_cold
XAP1 WDL WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XAP2 WDL DRB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XAN1 WDL DRB WDLN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XAN2 WDLN WEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* WDLB = NAND(WEN, DR), low for a write of 1
XBP1 WDLB WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XBP2 WDLB DR VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XBN1 WDLB DR WDLBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XBN2 WDLBN WEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends
