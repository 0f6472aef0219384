* Single-level cross-coupled PMOS current conveyor
.subckt conveyor DL DLB S SB VDDP
* matched pair, 1 um2 each for offset; W/L sets 37 uA a branch at tt
XPL S SB DL VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.67 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPR SB S DLB VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.67 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
