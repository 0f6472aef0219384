* Precharge and read clamp loads of one column pair
.subckt column BL BLB PREB RSB VDDP

* PRECHARGE AND EQUALIZE
* restores a bitline written to 0 V within the 1 ns precharge window
XPBL BL PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBLB BLB PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEQ BL PREB BLB VDDP sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* CLAMP LOADS
* bias and cell current together drop about 0.1 V at tt
XCBL BL RSB VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCBLB BLB RSB VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
