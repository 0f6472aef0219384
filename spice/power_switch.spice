.subckt power_switch SLEEP CLK IDLE HOLD VDDP VDD VSS

* SLEEP INVERTER
Xsleep_n sleep_b SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsleep_p sleep_b SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CLOCK GATE
* CLK is blocked here once HOLD is latched with SLEEP high, so a running clock
* toggles nothing on VDD during sleep. clock_run rises with SLEEP falling, before
* the arming and reset paths need the clock. A glitch on clock_b at that moment
* is harmless, because set, blanking and reset all wait on SLEEP or wake_done.
Xrun_hold clock_run hold_state run_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xrun_sleep run_mid SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xrun_hold_p clock_run hold_state VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun_sleep_p clock_run SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clock_b is wide, as it drives the set, reset and low-time stacks
Xclock_n clock_b clock_run clock_mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xclock_clk_n clock_mid CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
Xclock_p clock_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xclock_run_p clock_b clock_run VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclock_g_n clock_g clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclock_g_p clock_g clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BLANKING AFTER THE RISING CLOCK EDGE
* L = 4 against the capacitor gives about 1.5 ns at ss_cold and 0.9 ns at
* ff_hot. The long device sits on SLEEP, so the chain stays quiet while
* awake and no channel charge is drawn from blank_slow at the edge.
Xblank_clock blank_slow clock_g blank_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xblank_sleep blank_mid SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xblank_clock_p blank_slow clock_g VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xblank_sleep_p blank_slow SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xblank_cap VSS blank_slow VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlate_n clock_late blank_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_p clock_late blank_slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SET
* SLEEP and IDLE high, outside the blanking window. The 0.84 um stacks keep
* the entry path short, which narrows the forbidden SLEEP window.
Xset_sleep set_b SLEEP set_mid1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xset_idle set_mid1 IDLE set_mid2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xset_low set_mid2 clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xset_late set_mid2 clock_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xset_sleep_p set_b SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_idle_p set_b IDLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_low_p set_b clock_b set_mid3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xset_late_p set_mid3 clock_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.1218 as=0.2436 pd=1.13 ps=2.26

* HOLD LATCH
* wide set pull-up, because hold_state rising is on the entry path
Xstate_set hold_state set_b state_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xstate_back state_mid hold_clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xstate_set_p hold_state set_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xstate_back_p hold_state hold_clear VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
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

* WAKE DELAY
* Two slow stages, each an L = 4 pull-down against a MOS capacitor. The
* first starts the strong stage 3 to 5 ns after release, and the second
* ends near 7 ns at ss_cold, well after VDDP reaches 95 %.
Xwake1_n wake_slow1 header_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwake1_p wake_slow1 header_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwake1_cap VSS wake_slow1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xwake1_inv_n wake_1 wake_slow1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwake1_inv_p wake_1 wake_slow1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xwake2_n wake_slow2 wake_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwake2_p wake_slow2 wake_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwake2_cap VSS wake_slow2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1.25 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xwake2_inv_n wake_done wake_slow2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwake2_inv_p wake_done wake_slow2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STRONG STAGE DRIVER
* The pull-down ramps the 3 pF strong gate in about 1 ns, once the weak
* stage has charged VDDP.
Xstrong_drive_n strong_gate wake_1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xstrong_drive_p strong_gate wake_1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* HEADER AND DISCHARGE
* The weak stage limits inrush to about 8 mA at ff_hot. The strong stage
* holds the static drop near 1.5 mV at 0.2 mA and the droop under a 10 mA
* clock-edge peak near 60 mV. The discharge device is kept weak, since VDDP
* has the whole sleep to empty.
Xweak VDDP weak_gate VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58
Xstrong VDDP strong_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1000 l=0.35 ad=290 as=290 pd=2000.58 ps=2000.58
Xdischarge VDDP weak_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLOCK LOW-TIME DETECTOR
* Runs only while latched and past the wake delay, with CLK low. Two slow
* stages give about 7 ns at ff_hot and 10 ns at ss_cold, so a 5 ns low
* phase never fires it.
Xstop1_hold stop_slow1 hold_state stop1_mid1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xstop1_wake stop1_mid1 wake_done stop1_mid2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
Xstop1_clock stop1_mid2 clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xstop1_hold_p stop_slow1 hold_state VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop1_wake_p stop_slow1 wake_done VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop1_clock_p stop_slow1 clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop1_cap VSS stop_slow1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xstop1_inv_n stop_1 stop_slow1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop1_inv_p stop_1 stop_slow1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstop2_n stop_slow2 stop_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop2_p stop_slow2 stop_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop2_cap VSS stop_slow2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xstop2_inv_n clock_stopped stop_slow2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop2_inv_p clock_stopped stop_slow2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RELEASE ARMING
* armed is set by CLK high or by a stopped clock once the wake delay is
* over, so the reset below waits for the next falling edge. Minimum devices,
* as a clock phase of slack follows.
Xarm_wake arm_set_b wake_done arm_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xarm_clock arm_mid clock_g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xarm_stop arm_mid clock_stopped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xarm_wake_p arm_set_b wake_done VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xarm_clock_p arm_set_b clock_g arm_mid_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xarm_stop_p arm_mid_p clock_stopped VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xarmed_set armed arm_set_b armed_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xarmed_back armed_mid armed_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xarmed_set_p armed arm_set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xarmed_back_p armed armed_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xarmed_b_arm armed_b armed armed_b_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
Xarmed_b_wake armed_b_mid wake_done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xarmed_b_arm_p armed_b armed VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xarmed_b_wake_p armed_b wake_done VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RESET
* armed, CLK low and SLEEP low, with 0.84 um stacks on the falling-edge path
Xreset_arm reset_b armed reset_mid1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
Xreset_clock reset_mid1 clock_b reset_mid2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xreset_sleep reset_mid2 sleep_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xreset_arm_p reset_b armed VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_clock_p reset_b clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_sleep_p reset_b sleep_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
