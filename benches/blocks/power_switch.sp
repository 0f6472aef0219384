power_switch testbench: sleep entry, wake, inrush, header drop, sleep current

.param tsr=5n tsf=150.5n clk_on=96n clk_off=2000n acc_on=1n acc_off=1.5n acc_end=12.65n
.csparam vsup={vdd}

* SUPPLIES
Vsup vsrc 0 {vdd}
Rsup vsrc vdd_pin 1
Vio vio 0 {vdd}

* STIMULUS
* Free clock with rising edges every 10 ns from 10 ns, gated by an enable that
* only moves in a low phase. The access pulse marks IDLE low from 0.6 ns after
* each rising edge to acc_end - 10 ns.
Vclk clk_free 0 PWL(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0) r=10n
Vclk_en clk_en 0 PWL(0 0 {clk_on} 0 {clk_on+0.1n} {vdd} {clk_off} {vdd} {clk_off+0.1n} 0)
Vaccess access 0 PWL(0 0 10n 0 10.65n 0 10.75n {vdd} {acc_end} {vdd} {acc_end+0.1n} 0 20n 0) r=10n
Vacc_en acc_en 0 PWL(0 0 {acc_on} 0 {acc_on+0.1n} {vdd} {acc_off} {vdd} {acc_off+0.1n} 0)
Vsleep sleep_in 0 PWL(0 0 {tsr} 0 {tsr+0.1n} {vdd} {tsf} {vdd} {tsf+0.1n} 0)

Xclk_gate clk_free clk_en 0 0 vio vio clk_in sky130_fd_sc_hd__and2_1
Xidle_gate access acc_en 0 0 vio vio idle_in sky130_fd_sc_hd__nand2_1
Xbuf_clk clk_in 0 0 vio vio clk sky130_fd_sc_hd__buf_2
Xbuf_sleep sleep_in 0 0 vio vio sleep sky130_fd_sc_hd__buf_2
* IDLE comes from the periphery, so its driver sits on VDDP and reads low in sleep.
Xbuf_idle idle_in 0 0 vddp vddp idle sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
Xdut sleep clk idle hold vddp vdd_pin 0 power_switch
Chold hold 0 150f

* PERIPHERY LOAD ON VDDP
* The resistor stands for the 0.2 mA average. Six inv_16 into 1.5 pF draw
* about 10 mA at each rising CLK edge at tt.
Cvddp vddp 0 2p
Rvddp vddp 0 9k
Vload vddp vddp_load 0
Xload1 clk 0 0 vddp_load vddp_load load1 sky130_fd_sc_hd__inv_1
Xload2 load1 0 0 vddp_load vddp_load load2 sky130_fd_sc_hd__inv_4
Xload3 load2 0 0 vddp_load vddp_load load3 sky130_fd_sc_hd__inv_16
Xload4a load3 0 0 vddp_load vddp_load load4 sky130_fd_sc_hd__inv_16
Xload4b load3 0 0 vddp_load vddp_load load4 sky130_fd_sc_hd__inv_16
Xload4c load3 0 0 vddp_load vddp_load load4 sky130_fd_sc_hd__inv_16
Xload4d load3 0 0 vddp_load vddp_load load4 sky130_fd_sc_hd__inv_16
Xload4e load3 0 0 vddp_load vddp_load load4 sky130_fd_sc_hd__inv_16
Xload4f load3 0 0 vddp_load vddp_load load4 sky130_fd_sc_hd__inv_16
Cload4 load4 0 1.5p

* SAVED NODES AND START STATE
.save v(sleep) v(clk) v(idle) v(hold) v(vddp) v(vdd_pin) i(vsup) i(vload)
.save v(xdut.vddp_ok) v(xdut.armed) v(xdut.strong_gate) v(xdut.clock_stopped) v(xdut.sleep_sync)
.ic v(xdut.hold_state)=0

.control
set num_threads=1
let vh = 0.5 * vsup
let v95 = 0.95 * vsup
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup

* ENTRY WITH THE CLOCK RUNNING, THEN A SLEEP WITH THE CLOCK STOPPED
* SLEEP rises 1 ns after the edge at 20 ns, inside an access that ends 1 ns
* after the falling edge, so the synchronised SLEEP is already high when IDLE
* returns. The clock stops after the edge at 40 ns.
alterparam tsr = 21n
alterparam tsf = 2000n
alterparam clk_on = 6n
alterparam clk_off = 46n
alterparam acc_on = 6n
alterparam acc_off = 26n
alterparam acc_end = 16n
reset
tran 20p 625n 0 1n
meas tran sr when v(sleep)=$&vh rise=1
meas tran idle_up when v(idle)=$&vh rise=1 td=22n
meas tran hr when v(hold)=$&vh rise=1
let entry_running_ns = (hr - sr) * 1e9
let entry_after_idle_ns = (hr - idle_up) * 1e9
meas tran isleep avg i(vsup) from=525n to=625n
let sleep_ua = -isleep * 1e6
meas tran vddp_sleep find v(vddp) at=620n
let vddp_sleep_mv = vddp_sleep * 1e3
echo "entry_running_ns = $&entry_running_ns"
echo "entry_after_idle_ns = $&entry_after_idle_ns"
echo "sleep_ua = $&sleep_ua"
echo "vddp_sleep_mv = $&vddp_sleep_mv"
destroy all

* ENTRY WITH IDLE ALREADY HIGH, THEN THE SAME SLEEP WITH THE CLOCK RUNNING
* The access ends inside the high phase, so HOLD rises at the falling edge at 25 ns.
alterparam clk_off = 2000n
alterparam acc_end = 12.65n
reset
tran 20p 425n 0 0.5n
meas tran hr when v(hold)=$&vh rise=1
meas tran clock_fall when v(clk)=$&vh fall=1 td=24n
meas tran isleep avg i(vsup) from=325n to=425n
* the tenth edge in the window, so a stopped clock voids the figure
meas tran tclk10 when v(clk)=$&vh rise=10 td=325n
let entry_after_fall_ns = (hr - clock_fall) * 1e9
let clock_edges_ns = (tclk10 - 325n) * 1e9
let sleep_running_ua = -isleep * 1e6
echo "entry_after_fall_ns = $&entry_after_fall_ns"
echo "sleep_clock_10th_edge_ns = $&clock_edges_ns"
echo "sleep_running_ua = $&sleep_running_ua"
destroy all

* RELEASE AT TWO CLOCK PHASES, ENTRY WITH THE CLOCK STOPPED
* The clock starts at 100 ns, and SLEEP falls 0.5 ns or 5.5 ns after the
* rising edge at 150 ns.
alterparam tsr = 5n
alterparam acc_on = 1n
alterparam acc_off = 1.5n
alterparam clk_on = 96n
alterparam clk_off = 2000n
let case = 0
foreach tsf 150.5n 155.5n
  alterparam tsf = $tsf
  reset
  tran 10p 200n 0 0.5n
  meas tran sr when v(sleep)=$&vh rise=1
  meas tran hr when v(hold)=$&vh rise=1
  meas tran sf when v(sleep)=$&vh fall=1
  meas tran hf when v(hold)=$&vh fall=1
  meas tran tv95 when v(vddp)=$&v95 rise=1
  meas tran tok when v(xdut.vddp_ok)=$&vh rise=1 td=150n
  let drop = v(vdd_pin) - v(vddp)
  meas tran droop max drop from=175n to=200n
  meas tran iload max i(vload) from=175n to=200n
  let hold_fall_ns = (hf - sf) * 1e9
  let vddp95_ns = (tv95 - sf) * 1e9
  let ready_ns = (tok - sf) * 1e9
  let vddp_droop_mv = droop * 1e3
  if case = 0
    let entry_stopped_ns = (hr - sr) * 1e9
    echo "entry_stopped_ns = $&entry_stopped_ns"
    echo "hold_fall_phase0_ns = $&hold_fall_ns"
    echo "vddp95_phase0_ns = $&vddp95_ns"
    echo "vddp_ready_phase0_ns = $&ready_ns"
  else
    echo "hold_fall_phase5_ns = $&hold_fall_ns"
    echo "vddp95_phase5_ns = $&vddp95_ns"
    echo "vddp_ready_phase5_ns = $&ready_ns"
    echo "vddp_droop_mv = $&vddp_droop_mv"
    let load_peak_ma = iload * 1e3
    echo "load_peak_ma = $&load_peak_ma"
  end
  let case = case + 1
  destroy all
end

* RELEASE WITH THE CLOCK STOPPED, RESTARTED 25 NS LATER
* Inrush and the header drop come from this case, as no clock load runs.
alterparam tsf = 155n
alterparam clk_on = 176n
reset
tran 10p 200n 0 0.5n
meas tran sf when v(sleep)=$&vh fall=1
meas tran hf when v(hold)=$&vh fall=1
meas tran tv95 when v(vddp)=$&v95 rise=1
meas tran tok when v(xdut.vddp_ok)=$&vh rise=1 td=155n
meas tran tdet when v(xdut.armed)=$&vh rise=1 td=156n
meas tran tstop when v(xdut.clock_stopped)=$&vh rise=1 td=155n
meas tran tstrong when v(xdut.strong_gate)=$&vh fall=1 td=155.5n
meas tran ineg min i(vsup) from=155n to=179n
meas tran vmin min v(vdd_pin) from=155n to=179n
meas tran vpin find v(vdd_pin) at=179n
meas tran vp find v(vddp) at=179n
let hold_fall_stopped_ns = (hf - sf) * 1e9
let vddp95_stopped_ns = (tv95 - sf) * 1e9
let wake_delay_ns = (tok - sf) * 1e9
let strong_on_ns = (tstrong - sf) * 1e9
let lowtime_ns = (tdet - tok) * 1e9
let stop_detect_ns = (tstop - sf) * 1e9
let inrush_ma = -ineg * 1e3
let vdd_dip_mv = (vsup - vmin) * 1e3
let header_drop_mv = (vpin - vp) * 1e3
let header_load_ma = vp / 9k * 1e3
echo "hold_fall_stopped_ns = $&hold_fall_stopped_ns"
echo "vddp95_stopped_ns = $&vddp95_stopped_ns"
echo "wake_delay_ns = $&wake_delay_ns"
echo "strong_on_ns = $&strong_on_ns"
echo "stop_detect_ns = $&stop_detect_ns"
echo "lowtime_ns = $&lowtime_ns"
echo "inrush_ma = $&inrush_ma"
echo "vdd_dip_mv = $&vdd_dip_mv"
echo "header_drop_mv = $&header_drop_mv"
echo "header_load_ma = $&header_load_ma"
destroy all

* SLEEP AROUND A RISING EDGE
* SLEEP rises at steps around the edge at 30 ns, while IDLE falls 0.6 ns after
* it, and around the falling edge at 35 ns. HOLD may only rise in a low phase
* and never while IDLE is low, and it must settle high by 46 ns.
alterparam tsf = 2000n
alterparam clk_on = 6n
alterparam clk_off = 2000n
alterparam acc_on = 6n
alterparam acc_off = 2000n
alterparam acc_end = 12.65n
let cut_steps = 0
let stray_steps = 0
let unresolved = 0
let steps = 0
foreach tsr 28.5n 29.0n 29.5n 29.8n 30.0n 30.2n 30.5n 34.9n 35.0n 35.1n
  alterparam tsr = $tsr
  reset
  tran 10p 48n 0 0.2n
  meas tran t_edge when v(clk)=$&vh rise=1 td=29n
  meas tran t_idle_rise when v(idle)=$&vh rise=1 td=31n
  meas tran h_window max v(hold) from=$&t_edge to=$&t_idle_rise
  meas tran t_hold when v(hold)=$&vh rise=1
  meas tran clk_at_hold find v(clk) at=$&t_hold
  meas tran h_end min v(hold) from=46n to=48n
  if h_window gt vlo
    let cut_steps = cut_steps + 1
  end
  if clk_at_hold gt vlo
    let stray_steps = stray_steps + 1
  end
  if h_end lt vhi
    let unresolved = unresolved + 1
  end
  let steps = steps + 1
  destroy all
end
echo "edge_steps = $&steps"
echo "cut_steps = $&cut_steps"
echo "stray_steps = $&stray_steps"
echo "unresolved_steps = $&unresolved"
.endc
.end
