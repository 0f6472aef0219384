power_up testbench: power switch and control block brought up from 0 V by a fast and a slow VDD ramp

.param ramp=20n clk_start=0 tstop=80n
.csparam vsup={vdd}

* SUPPLIES
* VDD ramps from 0 V through 1 ohm. The input drivers share the ramping supply,
* as they would on the same die, so no input stands above an unpowered block.
Vsup vsrc 0 PWL(0 0 {ramp} {vdd})
Rsup vsrc vdd_pin 1
Rvio vsrc vio 1

* STIMULUS
* A 100 MHz clock from clk_start with rising edges 5 ns into each period, and
* a write request (CE and WE high) held through the ramp and after it.
Vclk clk_free 0 PWL(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0) r=5n
Vclk_en clk_en 0 PWL(0 0 {clk_start} 0 {clk_start+0.1n} {vdd})
Xclk_gate clk_free clk_en 0 0 vio vio clk_in sky130_fd_sc_hd__and2_1
Xbuf_clk clk_in 0 0 vio vio clk sky130_fd_sc_hd__buf_2
Xbuf_ce vio 0 0 vio vio ce sky130_fd_sc_hd__buf_2
Xbuf_we vio 0 0 vio vio we sky130_fd_sc_hd__buf_2
Xbuf_sleep 0 0 0 vio vio sleep sky130_fd_sc_hd__buf_2
Xbuf_a0 vio 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
Xbuf_a1 0 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
Xbuf_a2 vio 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
Xbuf_a3 0 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
Xbuf_a4 vio 0 0 vio vio a4 sky130_fd_sc_hd__buf_2
Xbuf_a5 0 0 0 vio vio a5 sky130_fd_sc_hd__buf_2
Xbuf_d0 vio 0 0 vio vio d0 sky130_fd_sc_hd__buf_2
Xbuf_d1 0 0 0 vio vio d1 sky130_fd_sc_hd__buf_2
Xbuf_d2 vio 0 0 vio vio d2 sky130_fd_sc_hd__buf_2
Xbuf_d3 0 0 0 vio vio d3 sky130_fd_sc_hd__buf_2

* DEVICES UNDER TEST
Xpower sleep clk idle hold vddp vdd_pin 0 power_switch
Xc clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 hold idle ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 cs0 cs1 cs2 cs3 preb wlen sae lat wen dr0 dr1 dr2 dr3 vddc 0 control
Rvddc vddp vddc 0.5

* LOADS
* The slices' line loads as in the control block's testbench, the decoder's
* WLEN and address inputs, and the wordline clamps and wire on HOLD.
Ccs0 cs0 0 38f
Ccs1 cs1 0 38f
Ccs2 cs2 0 38f
Ccs3 cs3 0 38f
Cpreb preb 0 28f
Csae sae 0 31f
Clat lat 0 31f
Cwen wen 0 31f
Cdr0 dr0 0 20f
Cdr1 dr1 0 20f
Cdr2 dr2 0 20f
Cdr3 dr3 0 20f
Cidle idle 0 5f
Cwlen wlen 0 20f
Cra0 ra0 0 10f
Cra1 ra1 0 10f
Cra2 ra2 0 10f
Cra3 ra3 0 10f
Crab0 rab0 0 10f
Crab1 rab1 0 10f
Crab2 rab2 0 10f
Crab3 rab3 0 10f
Chold hold 0 150f
* the rest of the periphery on VDDP: decoder, slices and their 0.2 mA
Cvddp vddp 0 2p
Rvddp vddp 0 9k

.save v(vsrc) v(vdd_pin) v(clk) v(hold) v(idle) v(wlen) v(wen) v(vddp) v(xpower.por)

.control
set num_threads=1
let vh = 0.5 * vsup
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup
let ramps = 0
foreach case 0 1
  if ramps = 0
    alterparam ramp = 20n
    alterparam clk_start = 0
    alterparam tstop = 110n
  else
    alterparam ramp = 1000n
    alterparam clk_start = 1200n
    alterparam tstop = 1260n
  end
  reset
  if ramps = 0
    tran 20p 110n 0 0.2n
  else
    tran 20p 1260n 0 2n
  end
  * VDD passing 1.62 V, or reaching its end at a 1.62 V corner
  let v_ready = min(1.62, vsup - 0.001)
  meas tran t_supply when v(vsrc)=$&v_ready rise=1
  meas tran t_por when v(xpower.por)=$&vh fall=1
  meas tran t_hold_fall when v(hold)=$&vlo fall=1
  meas tran v_hold_fall find v(vdd_pin) at=$&t_hold_fall
  meas tran v_por find v(vdd_pin) at=$&t_por
  let t_idle = max(t_supply, t_hold_fall)
  meas tran idle_at find v(idle) at=$&t_idle
  meas tran wlen_at find v(wlen) at=$&t_idle
  meas tran vdd_at find v(vdd_pin) at=$&t_idle
  let idle_ns = (t_idle - t_supply) * 1e9
  * IDLE and WLEN are judged against the supply of that moment
  if (idle_at < 0.9 * vdd_at) or (wlen_at > 0.1 * vdd_at)
    let idle_ns = 1000
  end
  * the first rising edge after HOLD has fallen is the first one accepted
  meas tran t_first when v(clk)=$&vh rise=1 td=$&t_hold_fall
  meas tran early_wlen max v(wlen) from=0 to=$&t_first
  meas tran early_wen max v(wen) from=0 to=$&t_first
  meas tran early_idle min v(idle) from=$&t_hold_fall to=$&t_first
  * WLEN of the first accepted write, against the third
  meas tran wl1_rise when v(wlen)=$&vh rise=1 td=$&t_first
  meas tran wl1_fall when v(wlen)=$&vh fall=1 td=$&t_first
  meas tran t_third when v(clk)=$&vh rise=3 td=$&t_hold_fall
  meas tran wl3_rise when v(wlen)=$&vh rise=1 td=$&t_third
  meas tran wl3_fall when v(wlen)=$&vh fall=1 td=$&t_third
  let first_wlen_ratio = (wl1_fall - wl1_rise) / (wl3_fall - wl3_rise)
  let first_wlen_delay_ns = (wl1_rise - t_first) * 1e9
  let early_wlen_v = early_wlen
  let early_wen_v = early_wen
  let early_idle_v = early_idle
  if ramps = 0
    echo "idle_after_supply_fast_ns = $&idle_ns"
    echo "por_release_fast_v = $&v_por"
    echo "hold_fall_fast_v = $&v_hold_fall"
    echo "early_wlen_fast_v = $&early_wlen_v"
    echo "early_wen_fast_v = $&early_wen_v"
    echo "early_idle_fast_v = $&early_idle_v"
    echo "first_wlen_delay_fast_ns = $&first_wlen_delay_ns"
    echo "first_wlen_ratio_fast = $&first_wlen_ratio"
  else
    echo "idle_after_supply_slow_ns = $&idle_ns"
    echo "por_release_slow_v = $&v_por"
    echo "hold_fall_slow_v = $&v_hold_fall"
    echo "early_wlen_slow_v = $&early_wlen_v"
    echo "early_wen_slow_v = $&early_wen_v"
    echo "early_idle_slow_v = $&early_idle_v"
    echo "first_wlen_delay_slow_ns = $&first_wlen_delay_ns"
    echo "first_wlen_ratio_slow = $&first_wlen_ratio"
  end
  let ramps = ramps + 1
  destroy all
end
.endc
.end
