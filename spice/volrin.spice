* Volrin top level, 64 x 4 SRAM macro
.subckt volrin CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 SLEEP VDD VSS

* SLEEP CONTROL AND HEADER
xpower SLEEP CLK IDLE HOLD VDDP VDD VSS power_switch

* CONTROL
xcontrol CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 HOLD IDLE
+ RA0 RA1 RA2 RA3 RAB0 RAB1 RAB2 RAB3 CS0 CS1 CS2 CS3 PREB WLEN SAE LAT WEN
+ DR0 DR1 DR2 DR3 VDDP_CONTROL VSS control

* ROW DECODER
xdecoder RA0 RA1 RA2 RA3 RAB0 RAB1 RAB2 RAB3 WLEN HOLD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDP_DECODER VDD VSS row_decoder

* ARRAY
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD_ARRAY VSS array

* BIT SLICES
xslice0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CS0 CS1 CS2 CS3 PREB SAE LAT WEN DR0 HOLD Q0
+ VDDP_SLICE0 VDD_SLICE0 VSS bit_slice
xslice1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 CS0 CS1 CS2 CS3 PREB SAE LAT WEN DR1 HOLD Q1
+ VDDP_SLICE1 VDD_SLICE1 VSS bit_slice
xslice2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 CS0 CS1 CS2 CS3 PREB SAE LAT WEN DR2 HOLD Q2
+ VDDP_SLICE2 VDD_SLICE2 VSS bit_slice
xslice3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 CS0 CS1 CS2 CS3 PREB SAE LAT WEN DR3 HOLD Q3
+ VDDP_SLICE3 VDD_SLICE3 VSS bit_slice

* SUPPLY BRANCHES
* Estimated rail resistance from the header or pin to each block. The energy
* testbench reads each block's current across these.
rcontrol VDDP VDDP_CONTROL 0.5
rdecoder VDDP VDDP_DECODER 0.5
rslice0 VDDP VDDP_SLICE0 0.5
rslice1 VDDP VDDP_SLICE1 0.5
rslice2 VDDP VDDP_SLICE2 0.5
rslice3 VDDP VDDP_SLICE3 0.5
rarray VDD VDD_ARRAY 0.5
rqslice0 VDD VDD_SLICE0 0.5
rqslice1 VDD VDD_SLICE1 0.5
rqslice2 VDD VDD_SLICE2 0.5
rqslice3 VDD VDD_SLICE3 0.5

* WIRE LOADS
* The lines along the four slices are in the slice's extraction. HOLD also
* runs to the decoder and the power switch.
chold HOLD VSS 10f
* control to slice data, and control to decoder address
cdr0 DR0 VSS 3f
cdr1 DR1 VSS 5f
cdr2 DR2 VSS 7f
cdr3 DR3 VSS 9f
cra0 RA0 VSS 4f
cra1 RA1 VSS 4f
cra2 RA2 VSS 4f
cra3 RA3 VSS 4f
crab0 RAB0 VSS 4f
crab1 RAB1 VSS 4f
crab2 RAB2 VSS 4f
crab3 RAB3 VSS 4f
cwlen WLEN VSS 4f
cidle IDLE VSS 5f
.ends
