* Single-level cross-coupled PMOS current conveyor
.subckt conveyor DL DLB S SB VDDP
* Matched pair at the shortest allowed length, because its gate load on S and
* SB sets how fast the differential current settles before SAE.
XPL S SB DL VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPR SB S DLB VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
