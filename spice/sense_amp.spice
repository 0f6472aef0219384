* Four-transistor current sense amplifier with its load enable
.subckt sense_amp S SB PREB SAE WEN VDDP VSS

* LOAD ENABLE, LD = PREB and not SAE and not WEN
XWP WENB WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWN WENB WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP1 LDB PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XGP2 LDB WENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XGN1 LDB PREB LDN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XGN2 LDN WENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
* LD rises through two wide PMOS because the loads have to clear the last
* decision between PREB and the wordline. SAE pulls LD down directly.
XLP1 LDP SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=1.45 pd=5.29 ps=10.58
XLP2 LD LDB LDP VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=0.725 pd=10.58 ps=5.29
XLN1 LD LDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 LD SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIODE LOADS
* 1 um2 each for matching. W/L 4 holds gm_p x R_load near 0.1, so the last
* decision decays before an early SAE at ss 105 C.
XNL S LD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XNR SB LD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58

* CROSS-COUPLED PAIR
* 1 um2 each for offset, short and wide for pull-down at ss_cold; drains
* shared with the loads
XNA S SB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58
XNB SB S VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58
.ends
