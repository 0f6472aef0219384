sleep_phase testbench: SLEEP rising and falling at phases around an accepted CLK edge, power switch and control block

.param tsr=25n tsf=55n write=1
.csparam vsup={vdd}

* SUPPLIES
Vsup vsrc 0 {vdd}
Rsup vsrc vdd_pin 1
Vio vio 0 {vdd}

* STIMULUS
* A 100 MHz clock with rising edges 5 ns into each period and CE high at every
* edge. Each pass is one kind of access, a write or a read of one word. SLEEP
* rises near the edge at 25 ns and falls near the edge at 55 ns.
Vclk clk_s 0 PWL(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0) r=5n
Xbuf_clk clk_s 0 0 vio vio clk sky130_fd_sc_hd__buf_2
Vsleep sleep_s 0 PWL(0 0 {tsr} 0 {tsr+0.1n} {vdd} {tsf} {vdd} {tsf+0.1n} 0)
Xbuf_sleep sleep_s 0 0 vio vio sleep sky130_fd_sc_hd__buf_2
Vwe we_s 0 {write*vdd}
Xbuf_we we_s 0 0 vio vio we sky130_fd_sc_hd__buf_2
Xbuf_ce vio 0 0 vio vio ce sky130_fd_sc_hd__buf_2
Xbuf_a0 vio 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
Xbuf_a1 0 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
Xbuf_a2 vio 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
Xbuf_a3 vio 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
Xbuf_a4 0 0 0 vio vio a4 sky130_fd_sc_hd__buf_2
Xbuf_a5 vio 0 0 vio vio a5 sky130_fd_sc_hd__buf_2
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
* WLEN and address inputs, the IDLE wire, and the wordline clamps and wire on HOLD.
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

* START STATE
* HOLD starts high, so the control block is cleared before the first edge and
* released at the falling edge at 10 ns. The replica cells are set as in
* every other testbench of the control block.
.ic v(xpower.hold_state)={vdd} v(xpower.hold_clear)=0
.ic v(xc.xrc2.q)=0 v(xc.xrc3.q)=0 v(xc.xrc4.q)=0 v(xc.xrc5.q)=0 v(xc.xrc6.q)=0 v(xc.xrc7.q)=0 v(xc.xrc8.q)=0 v(xc.xrc9.q)=0 v(xc.xrc10.q)=0 v(xc.xrc11.q)=0 v(xc.xrc12.q)=0 v(xc.xrc13.q)=0 v(xc.xrc14.q)=0 v(xc.xrc15.q)=0

.save v(clk) v(sleep) v(hold) v(wlen) v(idle)

.control
set num_threads=1
let vh = 0.5 * vsup
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup
let cases = 0
let passed = 0
let pass = 0
* Offsets in ps from the rising edge: the old forbidden window and beyond,
* then three around the falling edge, where the synchroniser samples.
foreach offset -1500 -1000 -600 -300 -150 0 100 300 500 4900 5000 5100
  let kind = pass - 2 * floor(pass / 2)
  let write_level = 1 - kind
  let t_rise = 25e-9 + $offset * 1e-12
  let t_fall = 55e-9 + $offset * 1e-12
  alterparam write = $&write_level
  alterparam tsr = $&t_rise
  alterparam tsf = $&t_fall
  reset
  tran 10p 86n 0 0.5n

  * ACCESS AT EVERY EDGE
  * Each edge's WLEN pulse is whole (width within 10 % of the access at 15 ns)
  * or absent (below a tenth of VDD), never cut or stretched.
  meas tran ref_rise when v(wlen)=$&vh rise=1 td=15n
  meas tran ref_fall when v(wlen)=$&vh fall=1 td=15n
  let ref_width = ref_fall - ref_rise
  let taken = 0
  let broken = 0
  let ee = 0
  while ee lt 6
    let t_edge = 25e-9 + ee * 10e-9
    let t_end = t_edge + 9.5e-9
    meas tran wmax max v(wlen) from=$&t_edge to=$&t_end
    if wmax gt vh
      meas tran w_rise when v(wlen)=$&vh rise=1 td=$&t_edge
      meas tran w_fall when v(wlen)=$&vh fall=1 td=$&t_edge
      let ratio = (w_fall - w_rise) / ref_width
      if (ratio lt 0.9) or (ratio gt 1.1)
        let broken = broken + 1
      end
      let taken = taken + 2 ^ ee
    else
      if wmax gt vlo
        let broken = broken + 1
      end
    end
    let ee = ee + 1
  end

  * SLEEP RISING NEAR 25 NS
  * HOLD settles high before the edge at 45 ns and stays high until SLEEP falls.
  meas tran rise_hold_min min v(hold) from=44n to=53n
  meas tran rise_hold_max max v(hold) from=44n to=53n
  * edges from 25 ns taken, one bit each
  let taken_45 = floor(taken / 4) - 2 * floor(taken / 8)
  let taken_55 = floor(taken / 8) - 2 * floor(taken / 16)
  let taken_65 = floor(taken / 16) - 2 * floor(taken / 32)
  let taken_75 = floor(taken / 32)
  let rise_ok = (rise_hold_min gt vhi) and (taken_45 eq 0) and (taken_55 eq 0)
  if broken gt 0
    let rise_ok = 0
  end

  * SLEEP FALLING NEAR 55 NS
  * HOLD settles low by 75 ns, and the first edge after it takes its access whole.
  meas tran fall_hold_max max v(hold) from=75n to=86n
  meas tran t_release when v(hold)=$&vlo fall=1 td=53n
  let fall_ok = (fall_hold_max lt vlo) and (taken_75 eq 1)
  if t_release lt 65e-9
    let fall_ok = fall_ok and (taken_65 eq 1)
  end
  if broken gt 0
    let fall_ok = 0
  end

  let release_ns = (t_release - t_fall) * 1e9
  echo "case $offset ps, write $&write_level: taken $&taken, broken $&broken, rise $&rise_ok, fall $&fall_ok, HOLD falls $&release_ns ns after SLEEP"
  let cases = cases + 2
  let passed = passed + rise_ok + fall_ok
  let pass = pass + 1
  destroy all
end
echo "cases = $&cases"
echo "cases_passed = $&passed"
.endc
.end
