.subckt power_switch SLEEP CLK IDLE HOLD VDDP VDD VSS

* SLEEP INVERTER
Xsleep_n sleep_b SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsleep_p sleep_b SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* POWER-ON RESET
* power_good charges through a long PMOS that only conducts once VDD is past
* its threshold, so por stays high through a fast ramp by the RC delay and
* through a 1 us ramp until VDD is 1.1 to 1.3 V. Nothing draws current once
* power_good has reached VDD, and a supply droop leaves it charged. While por
* is high it holds HOLD up, clears the low-time detector and keeps the VDDP
* detector and the arming off, so HOLD then falls by the normal release.
Xpor_charge power_good VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpor_cap VSS power_good VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpor_n por power_good VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpor_p por power_good VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpor_b_n por_b por VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpor_b_p por_b por VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* CLOCK GATE
* CLK is blocked once HOLD is latched with SLEEP high, so a running clock
* toggles nothing on VDD during sleep. clock_run rises with SLEEP falling,
* before the synchroniser and the arming need the clock.
Xrun_hold clock_run hold_state run_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xrun_sleep run_mid SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xrun_hold_p clock_run hold_state VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun_sleep_p clock_run SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclock_n clock_b clock_run clock_mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xclock_clk_n clock_mid CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xclock_p clock_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xclock_run_p clock_b clock_run VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclock_g_n clock_g clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclock_g_p clock_g clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* CLOCK LOW-TIME DETECTOR
* Times every low phase of the ungated clock, from the falling edge or from
* the moment the gate opens, and is cleared by CLK high, by the gate and by
* the power-on reset. The long device sits on clock_run, which is static
* while awake, so the clock edges draw no channel charge from stop_slow1.
* The L = 4 um timers conduct more at high supply and at cold. The two stages
* outlast a 5.0 ns low phase at ff, 1.98 V and -40 C but not an 8 ns one, and
* from SLEEP falling with the clock stopped they take 9.5 ns at ff_hot and
* 17 ns at ss and 105 C.
Xstop1_clock stop_slow1 clock_b stop1_mid1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xstop1_run stop1_mid1 clock_run stop1_mid2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
Xstop1_por stop1_mid2 por_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xstop1_clock_p stop_slow1 clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstop1_run_p stop_slow1 clock_run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop1_por_p stop_slow1 por_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop1_cap VSS stop_slow1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xstop1_inv_n stop_1 stop_slow1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop1_inv_p stop_1 stop_slow1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstop2_n stop_slow2 stop_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop2_p stop_slow2 stop_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstop2_cap VSS stop_slow2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xstop2_inv_n clock_stopped stop_slow2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop2_inv_p clock_stopped stop_slow2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SLEEP SYNCHRONISER
* A latch open while CLK is high and closed while it is low. The set and reset
* stacks below only act while CLK is low, so together they sample SLEEP at the
* falling edge, and HOLD only ever moves in a low phase, half a period from
* the edge at which the control block takes an access. Once the clock has
* stopped, the latch is held open and SLEEP passes straight through.
Xsync_en_clk_n sync_en_b clock_g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync_en_stop_n sync_en_b clock_stopped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync_en_clk_p sync_en_b clock_g sync_en_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xsync_en_stop_p sync_en_mid clock_stopped VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xsync_en_n sync_en sync_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync_en_p sync_en sync_en_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsync_in_n sync_b SLEEP sync_in_nmid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xsync_in_en_n sync_in_nmid sync_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xsync_in_p sync_b SLEEP sync_in_pmid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xsync_in_en_p sync_in_pmid sync_en_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xsync_n sleep_sync sync_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsync_p sleep_sync sync_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsync_back_n sync_b sleep_sync sync_back_nmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xsync_back_en_n sync_back_nmid sync_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xsync_back_p sync_b sleep_sync sync_back_pmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xsync_back_en_p sync_back_pmid sync_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* SET
* SLEEP, the synchronised SLEEP, IDLE and CLK low. SLEEP itself is in the
* stack, so a SLEEP that has already fallen cannot set HOLD from the latch's
* old state at the falling edge.
Xset_sleep set_b SLEEP set_mid1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xset_sync set_mid1 sleep_sync set_mid2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xset_idle set_mid2 IDLE set_mid3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xset_low set_mid3 clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xset_sleep_p set_b SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_sync_p set_b sleep_sync VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_idle_p set_b IDLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_low_p set_b clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HOLD LATCH
* por_b low forces hold_state high whatever set, reset, IDLE and SLEEP do.
Xstate_set hold_state set_b state_mid1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xstate_back state_mid1 hold_clear state_mid2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xstate_por state_mid2 por_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xstate_set_p hold_state set_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xstate_back_p hold_state hold_clear VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xstate_por_p hold_state por_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclear_reset hold_clear reset_b clear_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xclear_back clear_mid hold_state VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xclear_reset_p hold_clear reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclear_back_p hold_clear hold_state VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HOLD DRIVER
* about 0.15 pF of clamp gates and wire in 0.3 ns at ss_cold
Xpre_n hold_pre hold_state VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre_p hold_pre hold_state VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xout_n HOLD hold_pre VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xout_p HOLD hold_pre VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* HEADER ENABLE
* header_on is low only while latched asleep with SLEEP high. The weak
* driver sees about 0.35 pF of weak header and discharge gate.
Xon_hold header_on hold_state on_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
Xon_sleep on_mid SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
Xon_hold_p header_on hold_state VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xon_sleep_p header_on SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xweak_drive_n weak_gate header_on VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xweak_drive_p weak_gate header_on VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VDDP LEVEL DETECTOR
* Runs only while latched with SLEEP low and the power-on reset over. The
* sense device is four times the diode and sees the same bias, so det_out
* rises once VDDP is within about half the diode's overdrive of VDD.
Xdet_en_hold_n detect_en hold_pre VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdet_en_sleep_n detect_en SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdet_en_por_n detect_en por VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdet_en_hold_p detect_en hold_pre det_en_mid1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
Xdet_en_sleep_p det_en_mid1 SLEEP det_en_mid2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
Xdet_en_por_p det_en_mid2 por VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
Xdet_en_b_n detect_en_b detect_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdet_en_b_p detect_en_b detect_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdet_ref_sink det_ref detect_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdet_ref_off det_ref detect_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdet_diode det_ref det_ref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdet_sense det_out det_ref VDDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdet_out_sink det_out detect_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdet_out_clear det_out detect_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdet_inv1_n vddp_low det_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdet_inv1_p vddp_low det_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdet_inv2_n vddp_ok vddp_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdet_inv2_p vddp_ok vddp_low VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STRONG STAGE DRIVER
* Off while latched until VDDP is at its level, then on until the next sleep.
* strong_wait is high while latched and VDDP is still low.
Xwait_ok_n strong_wait vddp_ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwait_hold_n strong_wait hold_pre VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwait_ok_p strong_wait vddp_ok wait_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xwait_hold_p wait_mid hold_pre VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xson_weak_n strong_on weak_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xson_wait_n strong_on strong_wait VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xson_weak_p strong_on weak_gate son_mid VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.35 ad=0.9744 as=0.4872 pd=7.3 ps=3.65
Xson_wait_p son_mid strong_wait VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.35 ad=0.4872 as=0.9744 pd=3.65 ps=7.3
* The pull-down ramps the 3 pF strong gate in about 1 ns.
Xstrong_drive_n strong_gate strong_on VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xstrong_drive_p strong_gate strong_on VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* HEADER AND DISCHARGE
* The weak stage limits inrush to about 8 mA at ff_hot. The strong stage
* holds the static drop near 1.5 mV at 0.2 mA and the droop under a 10 mA
* clock-edge peak near 60 mV. The discharge device empties VDDP within a few
* tens of ns, so a short sleep still wakes from a discharged rail.
Xweak VDDP weak_gate VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58
Xstrong VDDP strong_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1000 l=0.35 ad=290 as=290 pd=2000.58 ps=2000.58
Xdischarge VDDP weak_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RELEASE ARMING
* armed is set by CLK high or by a stopped clock once VDDP is at its level,
* so the reset below waits for the next falling edge. It is held only while
* the detector runs, so it clears once HOLD has fallen or SLEEP rises again.
Xarm_ok arm_set_b vddp_ok arm_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xarm_clock arm_mid clock_g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xarm_stop arm_mid clock_stopped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xarm_ok_p arm_set_b vddp_ok VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xarm_clock_p arm_set_b clock_g arm_mid_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xarm_stop_p arm_mid_p clock_stopped VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xarmed_set armed arm_set_b armed_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xarmed_back armed_mid armed_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xarmed_set_p armed arm_set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xarmed_back_p armed armed_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xarmed_b_arm armed_b armed armed_b_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xarmed_b_en armed_b_mid detect_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xarmed_b_arm_p armed_b armed VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xarmed_b_en_p armed_b detect_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RESET
* armed, CLK low, SLEEP low and the synchronised SLEEP low
Xreset_arm reset_b armed reset_mid1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xreset_clock reset_mid1 clock_b reset_mid2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xreset_sync reset_mid2 sync_b reset_mid3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xreset_sleep reset_mid3 sleep_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xreset_arm_p reset_b armed VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_clock_p reset_b clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_sync_p reset_b sync_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_sleep_p reset_b sleep_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
