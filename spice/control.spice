.subckt control CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 HOLD IDLE RA0 RA1 RA2 RA3 RAB0 RAB1 RAB2 RAB3 CS0 CS1 CS2 CS3 PREB WLEN SAE LAT WEN DR0 DR1 DR2 DR3 VDDP VSS

* CLOCK BUFFER
* ck only starts the access and clears the done latch
Xckbp ckb CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xckbn ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xckp ck ckb VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xckn ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* LATCH ENABLE
* The input latches open only while CLK is low and no access is in flight, so a
* CLK high phase shorter than the access cannot let new inputs reach it. The NOR
* closes them one stage after the rising edge, which keeps the hold time near zero.
Xopenn0 open CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xopenn1 open act VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xopenp0 open CLK open_p1 VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
Xopenp1 open_p1 act VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
Xopenbp openb open VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xopenbn openb open VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* ADDRESS LATCHES
* minimum clocked inputs to keep the pin load small
Xa0ip0 a0_x openb a0i_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xa0ip1 a0i_p A0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xa0in0 a0_x open a0i_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa0in1 a0i_n A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa0qp al0 a0_x VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa0qn al0 a0_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa0fp0 a0_x open a0f_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa0fp1 a0f_p al0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa0fn0 a0_x openb a0f_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa0fn1 a0f_n al0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa0bp al0b al0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa0bn al0b al0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa1ip0 a1_x openb a1i_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xa1ip1 a1i_p A1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xa1in0 a1_x open a1i_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa1in1 a1i_n A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa1qp al1 a1_x VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa1qn al1 a1_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa1fp0 a1_x open a1f_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa1fp1 a1f_p al1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa1fn0 a1_x openb a1f_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa1fn1 a1f_n al1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa1bp al1b al1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa1bn al1b al1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa2ip0 a2_x openb a2i_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xa2ip1 a2i_p A2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xa2in0 a2_x open a2i_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa2in1 a2i_n A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa2qp al2 a2_x VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa2qn al2 a2_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa2fp0 a2_x open a2f_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa2fp1 a2f_p al2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa2fn0 a2_x openb a2f_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa2fn1 a2f_n al2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa2bp al2b al2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa2bn al2b al2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa3ip0 a3_x openb a3i_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xa3ip1 a3i_p A3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xa3in0 a3_x open a3i_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa3in1 a3i_n A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa3qp al3 a3_x VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa3qn al3 a3_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa3fp0 a3_x open a3f_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa3fp1 a3f_p al3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa3fn0 a3_x openb a3f_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa3fn1 a3f_n al3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa3bp al3b al3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa3bn al3b al3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa4ip0 a4_x openb a4i_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xa4ip1 a4i_p A4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xa4in0 a4_x open a4i_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa4in1 a4i_n A4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa4qp al4 a4_x VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa4qn al4 a4_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa4fp0 a4_x open a4f_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa4fp1 a4f_p al4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa4fn0 a4_x openb a4f_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa4fn1 a4f_n al4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa4bp al4b al4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa4bn al4b al4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa5ip0 a5_x openb a5i_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xa5ip1 a5i_p A5 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xa5in0 a5_x open a5i_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa5in1 a5i_n A5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa5qp al5 a5_x VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa5qn al5 a5_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa5fp0 a5_x open a5f_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa5fp1 a5f_p al5 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa5fn0 a5_x openb a5f_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xa5fn1 a5f_n al5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xa5bp al5b al5 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa5bn al5b al5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* row address drivers, two decoder gates and a wire each
Xrab0p RAB0 al2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrab0n RAB0 al2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra0p RA0 al2b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xra0n RA0 al2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrab1p RAB1 al3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrab1n RAB1 al3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra1p RA1 al3b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xra1n RA1 al3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrab2p RAB2 al4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrab2n RAB2 al4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra2p RA2 al4b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xra2n RA2 al4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrab3p RAB3 al5 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrab3n RAB3 al5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra3p RA3 al5b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xra3n RA3 al5b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CE AND WE LATCHES
* The NOR in each loop clears the latch while HOLD is high.
Xceip0 ce_x openb cei_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xceip1 cei_p CE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xcein0 ce_x open cei_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xcein1 cei_n CE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xceqn0 cel ce_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xceqn1 cel HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xceqp0 cel ce_x ceq_p1 VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
Xceqp1 ceq_p1 HOLD VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
Xcefp0 ce_x open cef_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xcefp1 cef_p cel VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xcefn0 ce_x openb cef_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xcefn1 cef_n cel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xweip0 we_x openb wei_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xweip1 wei_p WE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xwein0 we_x open wei_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xwein1 wei_n WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xweqn0 wel we_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xweqn1 wel HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xweqp0 wel we_x weq_p1 VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
Xweqp1 weq_p1 HOLD VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
Xwefp0 we_x open wef_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xwefp1 wef_p wel VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xwefn0 we_x openb wef_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xwefn1 wef_n wel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xwebp welb wel VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwebn welb wel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holdb feeds the access latch and the wordline gate
Xholdbp holdb HOLD VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xholdbn holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DATA LATCHES
* Opened only while the address latches are open ahead of a write, so reads do
* not clock them and a write in flight keeps its data.
Xwcp0 wcb cel VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwcp1 wcb wel VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwcn0 wcb cel wc_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xwcn1 wc_1 wel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xdenn0 den CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdenn1 den act VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdenn2 den wcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdenp0 den CLK den_p1 VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
Xdenp1 den_p1 act den_p2 VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
Xdenp2 den_p2 wcb VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
Xdenbp denb den VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdenbn denb den VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd0ip0 d0_x denb d0i_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xd0ip1 d0i_p D0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xd0in0 d0_x den d0i_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xd0in1 d0i_n D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xd0qp dl0 d0_x VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd0qn dl0 d0_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd0fp0 d0_x den d0f_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xd0fp1 d0f_p dl0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xd0fn0 d0_x denb d0f_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xd0fn1 d0f_n dl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xd0bp dl0b dl0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd0bn dl0b dl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd1ip0 d1_x denb d1i_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xd1ip1 d1i_p D1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xd1in0 d1_x den d1i_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xd1in1 d1i_n D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xd1qp dl1 d1_x VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd1qn dl1 d1_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd1fp0 d1_x den d1f_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xd1fp1 d1f_p dl1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xd1fn0 d1_x denb d1f_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xd1fn1 d1f_n dl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xd1bp dl1b dl1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd1bn dl1b dl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd2ip0 d2_x denb d2i_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xd2ip1 d2i_p D2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xd2in0 d2_x den d2i_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xd2in1 d2i_n D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xd2qp dl2 d2_x VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd2qn dl2 d2_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd2fp0 d2_x den d2f_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xd2fp1 d2f_p dl2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xd2fn0 d2_x denb d2f_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xd2fn1 d2f_n dl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xd2bp dl2b dl2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd2bn dl2b dl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd3ip0 d3_x denb d3i_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xd3ip1 d3i_p D3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xd3in0 d3_x den d3i_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xd3in1 d3i_n D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xd3qp dl3 d3_x VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd3qn dl3 d3_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd3fp0 d3_x den d3f_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xd3fp1 d3f_p dl3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xd3fn0 d3_x denb d3f_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xd3fn1 d3f_n dl3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xd3bp dl3b dl3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd3bn dl3b dl3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DR drivers, 20 fF each
Xdr0p DR0 dl0b VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdr0n DR0 dl0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr1p DR1 dl1b VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdr1n DR1 dl1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr2p DR2 dl2b VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdr2n DR2 dl2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdr3p DR3 dl3b VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdr3n DR3 dl3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ACCESS START
* The start gate fires at the CLK edge with CE latched, unless this edge has had its access.
Xstp0 start_n ck VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstp1 start_n cel VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstp2 start_n doneb VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstn0 start_n ck st_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
Xstn1 st_1 cel st_2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
Xstn2 st_2 doneb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* Access latch. It holds to the end of the sequence even if CLK falls early, and HOLD resets it.
* act carries about 25 fF of gates
Xactp0 act start_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xactp1 act keep_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xactn0 act start_n act_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
Xactn1 act_1 keep_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
Xkpp0 keep_n act VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkpp1 keep_n endb VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkpp2 keep_n holdb VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkpn0 keep_n act kp_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xkpn1 kp_1 endb kp_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xkpn2 kp_2 holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xendbp endb end VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xendbn endb end VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* done latch, set at the end and cleared while CLK is low
Xdonen0 doneb end done_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xdonen1 doneb done done_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xdonen2 done_1 ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xdonep0 doneb end done_p1 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xdonep1 done_p1 done VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xdonep2 doneb ck VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdonedp done doneb VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdonedn done doneb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* IDLE stays low until PREB has fallen
Xidlen0 IDLE act VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xidlen1 IDLE PREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xidlep0 IDLE act idle_p1 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xidlep1 idle_p1 PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26

* PRECHARGE, COLUMN SELECT AND WRITE ENABLE
* PREB drives about 30 fF of data line precharge, amplifier load enable and wire.
* HOLD keeps it low through the CE latch and the access latch.
Xpre1p pre1 act VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre1n pre1 act VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpredp PREB pre1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpredn PREB pre1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Column select, about 40 fF each. A slow rise is wanted here, since the read path
* of the slice conducts from CS to SAE, so the driver is kept small.
Xcs0p0 cs0_n act VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs0p1 cs0_n al1b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs0p2 cs0_n al0b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs0n0 cs0_n act cs0_1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
Xcs0n1 cs0_1 al1b cs0_2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.0928 pd=0.93 ps=0.93
Xcs0n2 cs0_2 al0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86
Xcs0dp CS0 cs0_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xcs0dn CS0 cs0_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcs1p0 cs1_n act VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs1p1 cs1_n al1b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs1p2 cs1_n al0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs1n0 cs1_n act cs1_1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
Xcs1n1 cs1_1 al1b cs1_2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.0928 pd=0.93 ps=0.93
Xcs1n2 cs1_2 al0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86
Xcs1dp CS1 cs1_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xcs1dn CS1 cs1_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcs2p0 cs2_n act VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs2p1 cs2_n al1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs2p2 cs2_n al0b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs2n0 cs2_n act cs2_1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
Xcs2n1 cs2_1 al1 cs2_2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.0928 pd=0.93 ps=0.93
Xcs2n2 cs2_2 al0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86
Xcs2dp CS2 cs2_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xcs2dn CS2 cs2_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcs3p0 cs3_n act VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs3p1 cs3_n al1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs3p2 cs3_n al0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs3n0 cs3_n act cs3_1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
Xcs3n1 cs3_1 al1 cs3_2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.0928 pd=0.93 ps=0.93
Xcs3n2 cs3_2 al0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86
Xcs3dp CS3 cs3_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xcs3dn CS3 cs3_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* write enable, about 110 fF over the four drawn slices, switched on writes only
Xwenp0 wen_n act VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xwenp1 wen_n wel VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xwenn0 wen_n act wen_1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
Xwenn1 wen_1 wel VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xwendp WEN wen_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xwendn WEN wen_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* WORDLINE WINDOW
* WLEN drives four decoder NAND3 inputs, the replica row, the write timer and the wire.
* HOLD forces it low here directly, and SAE or the write timer ends it.
Xwlp0 wlen_n act VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwlp1 wlen_n holdb VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwlp2 wlen_n zs VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwlp3 wlen_n zw VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwln0 wlen_n act wl_1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
Xwln1 wl_1 holdb wl_2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
Xwln2 wl_2 zs wl_3 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
Xwln3 wl_3 zw VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xwldp WLEN wlen_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xwldn WLEN wlen_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* SENSE ENABLE LATCH
* Set from the replica bitline on reads and cleared when the access ends. SAE drives about 30 fF.
Xsln0 zs det sl_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xsln1 zs saei sl_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xsln2 sl_1 act sl_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
Xsln3 sl_2 welb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
Xslp0 zs det sl_p1 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xslp1 sl_p1 saei VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xslp2 zs act VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslp3 zs welb VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslip saei zs VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslin saei zs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsaep SAE zs VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsaen SAE zs VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* WRITE TIMER LATCH
* set on writes a fixed delay after WLEN, light loads
Xwtn0 zw wtd wt_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xwtn1 zw wti wt_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xwtn2 wt_1 act wt_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xwtn3 wt_2 wel VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xwtp0 zw wtd wt_p1 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xwtp1 wt_p1 wti VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xwtp2 zw act VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwtp3 zw wel VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwtip wti zw VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwtin wti zw VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Long devices set the write window, so WLEN stays up 0.6 ns even at ff_hot.
* The first stage is gated by the WE latch, so reads leave the chain still.
Xwtd0p0 wt1 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwtd0p1 wt1 wel VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwtd0n0 wt1 WLEN wtd0_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xwtd0n1 wtd0_1 wel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xwtd1p wt2 wt1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwtd1n wt2 wt1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwtd2p wt3 wt2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwtd2n wt3 wt2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwtd3p wt4 wt3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwtd3n wt4 wt3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwtd4p wt5 wt4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwtd4n wt5 wt4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwtd5p wtd wt5 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwtd5n wtd wt5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT LATCH ENABLE
* minimum inverters give the amplifier its regeneration time, LAT drives about 30 fF
Xsd0p sd1 saei VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsd0n sd1 saei VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsd1p sd2 sd1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsd1n sd2 sd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsd2p sd3 sd2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsd2n sd3 sd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsd3p saed sd3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsd3n saed sd3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlatp0 lat_n act VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatp1 lat_n saed VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatn0 lat_n act lat_1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
Xlatn1 lat_1 saed VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
Xlatdp LAT lat_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlatdn LAT lat_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ACCESS END
* L = 0.35 stages hold LAT open on reads and WEN past the wordline on writes.
Xenp0 en0 lat_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenp1 en0 zw VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenn0 en0 lat_n en_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xenn1 en_1 zw VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xend0p en1 en0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xend0n en1 en0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xend1p en2 en1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xend1n en2 en1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xend2p en3 en2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xend2n en3 en2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xend3p end en3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xend3n end en3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REPLICA ROW PATH
* A copy of one decoder row scaled to about a quarter, with the wordline cut to the
* replica cells' access gates, so it rises with the selected wordline. Fired on reads only.
* The input that stands for the predecode term is zs instead, so the replica wordline
* drops two stages after SAE rather than with the decoder, and the keeper below fights
* the cells only briefly.
Xrpp0 rp_n WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrpp1 rp_n welb VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrpp2 rp_n zs VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrpn0 rp_n WLEN rp_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xrpn1 rp_1 welb rp_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
Xrpn2 rp_2 zs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xrpdp rp rp_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrpdn rp rp_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stands for the predecode line's other three final gates and its wire
Xrpl0n VSS rp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrpl0p VDDP rp VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrpl1n VSS rp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrpl1p VDDP rp VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrwp0 rwl_n rp VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrwp1 rwl_n VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrwn0 rwl_n rp rw_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xrwn1 rw_1 VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xrwdp rwl rwl_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrwdn rwl rwl_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wordline clamp drain
Xrwc rwl VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REPLICA DELAY
* These set the time from the wordline to SAE (0.41 ns at tt). The active cells pull rbl
* down at the cell current, so SAE tracks it over the corners. A third active cell moves
* SAE about 0.03 ns earlier at tt, and dropping eight of the off cells about 0.02 ns.
* Most of the delay is the detector, zs and the SAE driver, so the detector's size moves
* it little (PMOS 2.52 to 5 um, under 0.01 ns).
* The two active cells are the array's cell with its qb node tied to VDDP, so they read
* as a stored 0 on rbl from the first access. As free cells they could power up balanced
* (q = qb = 0.63 V in a fast ramp at ss_cold), and rbl then fell so slowly that SAE came
* about 11 ns late. Both access devices still sit on rbl, as in a cell whose ports are shorted.
Xrc0_access rbl rwl rq0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
Xrc0_access_b rbl rwl VDDP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
Xrc0_down rq0 VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0960 pd=1.86 ps=0.94
Xrc0_down_b VDDP rq0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0960 pd=1.86 ps=0.94
Xrc0_up rq0 VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
Xrc1_access rbl rwl rq1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
Xrc1_access_b rbl rwl VDDP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
Xrc1_down rq1 VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0960 pd=1.86 ps=0.94
Xrc1_down_b VDDP rq1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0960 pd=1.86 ps=0.94
Xrc1_up rq1 VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
Xdetp det rbl VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xdetn det rbl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the rest of the column, wordline off
Xrc2 rbl VDDP VSS VDDP VSS bitcell
Xrc3 rbl VDDP VSS VDDP VSS bitcell
Xrc4 rbl VDDP VSS VDDP VSS bitcell
Xrc5 rbl VDDP VSS VDDP VSS bitcell
Xrc6 rbl VDDP VSS VDDP VSS bitcell
Xrc7 rbl VDDP VSS VDDP VSS bitcell
Xrc8 rbl VDDP VSS VDDP VSS bitcell
Xrc9 rbl VDDP VSS VDDP VSS bitcell
Xrc10 rbl VDDP VSS VDDP VSS bitcell
Xrc11 rbl VDDP VSS VDDP VSS bitcell
Xrc12 rbl VDDP VSS VDDP VSS bitcell
Xrc13 rbl VDDP VSS VDDP VSS bitcell
Xrc14 rbl VDDP VSS VDDP VSS bitcell
Xrc15 rbl VDDP VSS VDDP VSS bitcell
Crbl rbl VSS 9.6f
* precharge for one bitline
Xrpc rbl PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Once SAE is latched the keeper lifts rbl again, so the cells are not dragged into a flip.
Xkeep rbl zs VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
