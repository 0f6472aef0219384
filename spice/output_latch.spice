* Output latch and Q driver with sleep isolation
.subckt output_latch S SB LAT HOLD Q VDDP VDD VSS

XLP LATB LAT VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN LATB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CURRENT COMPARATOR
* At 1.62 V cold the amplifier crosses a dead band where neither pair
* conducts, so the decision is read from which of S and SB sits lower, with
* PMOS inputs, and not from a logic threshold on one node. Each output goes
* high only while its side carries 1.5 times the other side's current, so
* both stay low until the amplifier has split. S and SB see the same gates.
XT TP LATB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XTE T LATD TP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XA1 DA S T VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2 ZSB S T VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1 DB SB T VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 ZS SB T VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDA DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDB DB DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNMA ZSB DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.3 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XNMB ZS DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.3 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* outputs held low while LAT is low
XNRA ZSB LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRB ZS LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TAIL WINDOW
* The tail conducts only until LATD follows LAT through three slow inverters.
* Once the set-reset latch has flipped, the comparator would otherwise draw
* its full tail current for the rest of the access.
XF1P F1 LATB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N F1 LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2P F2 F1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2N F2 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF3P LATD F2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF3N LATD F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SET-RESET LATCH, X = NOR(ZSB, XB), XB = NOR(ZS, X)
XXP1 XP ZSB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XXP2 X XB XP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XXN1 X ZSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86
XXN2 X XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86
* XB drives the Q driver, so its NOR is the larger one
XYP1 YP ZS VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58
XYP2 XB X YP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
XYN1 XB ZS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XYN2 XB X VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58

* Q DRIVER ON VDD, Q = NOR(XB, HOLD)
* HOLD forces Q low however VDDP falls. Both PMOS hold off VDD in sleep, so
* L = 0.35, and W = 5 drives one inv_4 input plus 10 fF.
XQP1 QP HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=0.725 as=1.45 pd=5.29 ps=10.58
XQP2 Q XB QP VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=0.725 pd=10.58 ps=5.29
XQN1 Q XB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XQN2 Q HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends
