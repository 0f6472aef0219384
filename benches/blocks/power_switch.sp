power_switch testbench: sleep entry, wake, inrush, header drop, sleep current

.param tsr=5n tsf=150.5n clk_on=96n clk_off=2000n acc_on=1n acc_off=1.5n
.csparam vsup={vdd}

* SUPPLIES
Vsup vsrc 0 {vdd}
Rsup vsrc vdd_pin 1
Vio vio 0 {vdd}

* STIMULUS
* Free clock with rising edges every 10 ns from 10 ns, gated by an enable that
* only moves in a low phase. The access pulse marks IDLE low 0.6 ns to 2.6 ns
* after each rising edge.
Vclk clk_free 0 PWL(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0) r=10n
Vclk_en clk_en 0 PWL(0 0 {clk_on} 0 {clk_on+0.1n} {vdd} {clk_off} {vdd} {clk_off+0.1n} 0)
Vaccess access 0 PWL(0 0 10n 0 10.65n 0 10.75n {vdd} 12.65n {vdd} 12.75n 0 20n 0) r=10n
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
.save v(xdut.clock_late) v(xdut.wake_done) v(xdut.armed) v(xdut.strong_gate)
.ic v(xdut.hold_state)=0

.control
set num_threads=1
let vh = 0.5 * vsup
let v95 = 0.95 * vsup
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup

* ENTRY WITH THE CLOCK RUNNING, THEN A 1 US SLEEP
* SLEEP rises 1 ns after the edge at 20 ns, inside the access, and the clock
* stops after the edge at 40 ns.
alterparam tsr = 21n
alterparam tsf = 2000n
alterparam clk_on = 6n
alterparam clk_off = 46n
alterparam acc_on = 6n
alterparam acc_off = 46n
reset
tran 20p 1025n 0 100p
meas tran sr when v(sleep)=$&vh rise=1
meas tran idle_up when v(idle)=$&vh rise=1 td=22n
meas tran hr when v(hold)=$&vh rise=1
let entry_running_ns = (hr - sr) * 1e9
let entry_after_idle_ns = (hr - idle_up) * 1e9
* CLK is already high when SLEEP rises, so the blanking window runs from SLEEP.
* The later edges are gated off once HOLD is set and show no window.
meas tran cl when v(xdut.clock_late)=$&vh rise=1 td=20n
let blank_ns = (cl - sr) * 1e9
meas tran isleep avg i(vsup) from=925n to=1025n
let sleep_ua = -isleep * 1e6
meas tran vddp_sleep find v(vddp) at=1020n
let vddp_sleep_mv = vddp_sleep * 1e3
echo "entry_running_ns = $&entry_running_ns"
echo "entry_after_idle_ns = $&entry_after_idle_ns"
echo "blank_ns = $&blank_ns"
echo "sleep_ua = $&sleep_ua"
echo "vddp_sleep_mv = $&vddp_sleep_mv"
destroy all

* THE SAME SLEEP WITH THE CLOCK RUNNING AT 100 MHZ
alterparam clk_off = 2000n
reset
tran 20p 1025n 0 100p
meas tran hr when v(hold)=$&vh rise=1
meas tran isleep avg i(vsup) from=925n to=1025n
* the tenth edge in the window, so a stopped clock voids the figure
meas tran tclk10 when v(clk)=$&vh rise=10 td=925n
let clock_edges_ns = (tclk10 - 925n) * 1e9
let sleep_running_ua = -isleep * 1e6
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
  tran 10p 200n
  meas tran sr when v(sleep)=$&vh rise=1
  meas tran hr when v(hold)=$&vh rise=1
  meas tran sf when v(sleep)=$&vh fall=1
  meas tran hf when v(hold)=$&vh fall=1
  meas tran tv95 when v(vddp)=$&v95 rise=1
  let drop = v(vdd_pin) - v(vddp)
  meas tran droop max drop from=175n to=200n
  meas tran iload max i(vload) from=175n to=200n
  let hold_fall_ns = (hf - sf) * 1e9
  let vddp95_ns = (tv95 - sf) * 1e9
  let vddp_droop_mv = droop * 1e3
  if case = 0
    let entry_stopped_ns = (hr - sr) * 1e9
    echo "entry_stopped_ns = $&entry_stopped_ns"
    echo "hold_fall_phase0_ns = $&hold_fall_ns"
    echo "vddp95_phase0_ns = $&vddp95_ns"
  else
    echo "hold_fall_phase5_ns = $&hold_fall_ns"
    echo "vddp95_phase5_ns = $&vddp95_ns"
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
tran 10p 200n
meas tran sf when v(sleep)=$&vh fall=1
meas tran hf when v(hold)=$&vh fall=1
meas tran tv95 when v(vddp)=$&v95 rise=1
meas tran wk when v(xdut.wake_done)=$&vh rise=1
meas tran tdet when v(xdut.armed)=$&vh rise=1 td=156n
meas tran tstrong when v(xdut.strong_gate)=$&vh fall=1 td=156n
meas tran ineg min i(vsup) from=155n to=179n
meas tran vmin min v(vdd_pin) from=155n to=179n
meas tran vpin find v(vdd_pin) at=179n
meas tran vp find v(vddp) at=179n
let hold_fall_stopped_ns = (hf - sf) * 1e9
let vddp95_stopped_ns = (tv95 - sf) * 1e9
let wake_delay_ns = (wk - sf) * 1e9
let strong_on_ns = (tstrong - sf) * 1e9
let lowtime_ns = (tdet - wk) * 1e9
let inrush_ma = -ineg * 1e3
let vdd_dip_mv = (vsup - vmin) * 1e3
let header_drop_mv = (vpin - vp) * 1e3
let header_load_ma = vp / 9k * 1e3
echo "hold_fall_stopped_ns = $&hold_fall_stopped_ns"
echo "vddp95_stopped_ns = $&vddp95_stopped_ns"
echo "wake_delay_ns = $&wake_delay_ns"
echo "strong_on_ns = $&strong_on_ns"
echo "lowtime_ns = $&lowtime_ns"
echo "inrush_ma = $&inrush_ma"
echo "vdd_dip_mv = $&vdd_dip_mv"
echo "header_drop_mv = $&header_drop_mv"
echo "header_load_ma = $&header_load_ma"
destroy all

* SLEEP AROUND A RISING EDGE
* SLEEP rises at steps around the edge at 30 ns while IDLE falls 0.6 ns after
* it. HOLD high at the edge is an early entry, HOLD staying low until IDLE
* returns is a late one, and anything between cuts into the access.
alterparam tsf = 2000n
alterparam clk_on = 6n
alterparam acc_on = 6n
alterparam acc_off = 2000n
let last_early = -10
let first_late = 10
let cut_steps = 0
let cut_low = 10
let cut_high = -10
let unresolved = 0
let idle_lag = 0
foreach tsr 28.6n 28.7n 28.8n 28.9n 29.0n 29.1n 29.2n 29.3n 29.4n 29.5n 29.6n 29.7n 29.8n 29.9n 30.0n 30.1n 30.2n 30.3n 30.4n 30.5n 30.6n 30.7n 30.8n 31.0n 31.5n
  alterparam tsr = $tsr
  reset
  tran 10p 36n
  meas tran t_edge when v(clk)=$&vh rise=1 td=29n
  meas tran t_sleep when v(sleep)=$&vh rise=1
  meas tran t_idle_fall when v(idle)=$&vh fall=1 td=29n
  meas tran t_idle_rise when v(idle)=$&vh rise=1 td=31n
  meas tran h_edge find v(hold) at=$&t_edge
  meas tran h_window max v(hold) from=$&t_edge to=$&t_idle_rise
  meas tran h_end find v(hold) at=35.9n
  let offset = (t_sleep - t_edge) * 1e9
  let idle_lag = (t_idle_fall - t_edge) * 1e9
  if h_edge > vh
    if offset > last_early
      let last_early = offset
    end
  else
    if h_window > vlo
      let cut_steps = cut_steps + 1
      if offset < cut_low
        let cut_low = offset
      end
      if offset > cut_high
        let cut_high = offset
      end
    else
      if offset < first_late
        let first_late = offset
      end
    end
  end
  if h_end < vhi
    let unresolved = unresolved + 1
  end
  destroy all
end
let sleep_setup_ns = -last_early
let sleep_hold_ns = first_late
echo "idle_fall_after_edge_ns = $&idle_lag"
echo "sleep_setup_ns = $&sleep_setup_ns"
echo "sleep_hold_ns = $&sleep_hold_ns"
let stray_steps = 0
if cut_low < last_early
  let stray_steps = stray_steps + 1
end
if cut_high > first_late
  let stray_steps = stray_steps + 1
end
echo "cut_steps = $&cut_steps"
echo "stray_steps = $&stray_steps"
echo "unresolved_steps = $&unresolved"
.endc
.end
