* Four-transistor current sense amplifier with its load enable and reset
.subckt sense_amp S SB PREB SAE WEN VDDP VSS

* LOAD ENABLE, LD = PREB and not SAE and not WEN
XWP WENB WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWN WENB WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP1 LDB PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XGP2 LDB WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XGN1 LDB PREB LDN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XGN2 LDN WENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XLP1 LDP SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XLP2 LD LDB LDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XLN1 LD LDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLN2 LD SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* S and SB are grounded while PREB is low or a write runs, so every read
* starts from a cleared amplifier. The data lines are not precharged, because
* a static reset would then draw current through the conveyor. They drain to
* about one PMOS threshold and charge again when the mux opens.
XRS S LDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRSB SB LDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEQ S LDB SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TRIODE LOADS
* R_load sets the loop gain, which is highest at ff_hot where the loads are
* weakest against the conveyor. W/L = 1.2 keeps it near 0.5 there, and the
* short gate keeps LD light.
XNL S LD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.087 as=0.174 pd=0.89 ps=1.78
XNR SB LD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.087 as=0.174 pd=0.89 ps=1.78

* CROSS-COUPLED PAIR
* kept small, its gates load the other side during sensing; drains shared
* with the loads
XNA S SB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XNB SB S VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58
.ends
