* Bit slice with four columns, read and write paths, sense amplifier and output latch
.subckt bit_slice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CS0 CS1 CS2 CS3 PREB SAE LAT WEN DR HOLD Q VDDP VDD VSS

XCOL0 BL0 BLB0 PREB0 RSB0 VDDP column
XCOL1 BL1 BLB1 PREB1 RSB1 VDDP column
XCOL2 BL2 BLB2 PREB2 RSB2 VDDP column
XCOL3 BL3 BLB3 PREB3 RSB3 VDDP column

XMUX BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CS0 CS1 CS2 CS3 PREB SAE WEN WDL WDLB DL DLB RSB0 RSB1 RSB2 RSB3 PREB0 PREB1 PREB2 PREB3 VDDP VSS column_mux

XCONV DL DLB S SB VDDP conveyor
XSA S SB PREB SAE WEN VDDP VSS sense_amp

XWD DR WEN WDL WDLB VDDP VSS write_driver

XLAT S SB LAT HOLD Q VDDP VDD VSS output_latch
.ends
