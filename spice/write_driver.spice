* Write data line driver
.subckt write_driver DR WEN WDL WDLB VDDP VSS

XIP DRB DR VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN DRB DR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WDL LOW FOR A WRITE OF 0
* wide stack, it empties a bitline through the write mux at fs_cold
XAP1 WDL WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XAP2 WDL DRB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XAN1 WDL DRB WDLN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
XAN2 WDLN WEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58

* WDLB LOW FOR A WRITE OF 1
XBP1 WDLB WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XBP2 WDLB DR VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XBN1 WDLB DR WDLBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
XBN2 WDLBN WEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
.ends
