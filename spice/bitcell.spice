* 6T cell, q on the BL side
.subckt bitcell BL BLB WL VDD VSS
* pull-ups at the access length keep the write easy at fs_cold, and L >= 0.35 keeps sleep leakage low
XPL q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
XPR qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
* pull-downs
XNL q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0960 pd=1.86 ps=0.94
XNR qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0960 pd=1.86 ps=0.94
* long access device sets the read current near 60 uA at tt
XAL BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
XAR BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
.ends
