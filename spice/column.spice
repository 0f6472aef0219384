* Precharge, equalize and read clamp loads of one column pair
.subckt column BL BLB PREB RSB VDDP

* PRECHARGE AND EQUALIZE
XPBL BL PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBLB BLB PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEQ BL PREB BLB VDDP sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* CLAMP LOADS
* Kept soft so that the conveyor takes most of the cell current, at the cost
* of 0.2 to 0.3 V of bitline droop under the bias current.
XCBL BL RSB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XCBLB BLB RSB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends
