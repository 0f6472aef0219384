* Volrin sense margin of one bit slice with the control block and decoder
* margin = differential current at the amplifier at SAE less the input-referred offset current, at the worse polarity, so a wrong decision reads at or below zero
.include spice/bit_slice.spice
.csparam vsup={vdd}
.option klu
* A direct operating point takes 50 to 190 iterations here and gmin stepping
* about 110 more, so Newton gets 200 before gmin stepping starts.
.option itl1=200

* SUPPLIES
vsup sup 0 {vdd}
rvddp sup vddp 1
rvdd sup vdd 1
vdrv vdrv 0 {vdd}

* INPUT DRIVERS
* Two reads of column 0: row 0 (stores 1) at 1.05 ns and row 15 (stores 0) at
* 6.55 ns. The address changes while the first access is still in flight, which
* the closed input latches allow. HOLD is high at the operating point, which
* clears the control block's latches, and falls at once. The first edge waits
* 1 ns for the decoder's wordline clamp to let go (0.9 ns at ss_cold).
vclk clk_s 0 pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6.5n 0 6.6n {vdd})
xbclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
vce ce_s 0 {vdd}
xbce ce_s 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
vwe we_s 0 0
xbwe we_s 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
vhold hold_s 0 pwl(0 {vdd} 0.1n 0)
xbhold hold_s 0 0 vdrv vdrv hold sky130_fd_sc_hd__buf_2
vrow row_s 0 pwl(0 0 3.5n 0 3.6n {vdd})
xba0 0 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xba1 0 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xba2 row_s 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xba3 row_s 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xba4 row_s 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
xba5 row_s 0 0 vdrv vdrv a5 sky130_fd_sc_hd__buf_2
xbd0 0 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
xbd1 0 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
xbd2 0 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
xbd3 0 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2

* CONTROL, DECODER AND SLICE
xc clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 hold idle ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 cs0 cs1 cs2 cs3 preb wlen sae lat wen dr0 dr1 dr2 dr3 vddp 0 control
xd ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 wlen hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd 0 row_decoder
xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 cs1 cs2 cs3 preb sae lat wen dr0 hold q vddp vdd 0 bit_slice

* LOADS
* the other three slices and the wire on the control lines
ccs0 cs0 0 28f
ccs1 cs1 0 28f
ccs2 cs2 0 28f
ccs3 cs3 0 28f
cpreb preb 0 22f
csae sae 0 22f
clat lat 0 22f
cwen wen 0 22f
cdr dr1 0 20f
* the other twelve cells of each row and the strap
cwl0 wl0 0 73.6f
cwl1 wl1 0 73.6f
cwl2 wl2 0 73.6f
cwl3 wl3 0 73.6f
cwl4 wl4 0 73.6f
cwl5 wl5 0 73.6f
cwl6 wl6 0 73.6f
cwl7 wl7 0 73.6f
cwl8 wl8 0 73.6f
cwl9 wl9 0 73.6f
cwl10 wl10 0 73.6f
cwl11 wl11 0 73.6f
cwl12 wl12 0 73.6f
cwl13 wl13 0 73.6f
cwl14 wl14 0 73.6f
cwl15 wl15 0 73.6f
* bitline wire
cbl0 bl0 0 9.6f
cblb0 blb0 0 9.6f
cbl1 bl1 0 9.6f
cblb1 blb1 0 9.6f
cbl2 bl2 0 9.6f
cblb2 blb2 0 9.6f
cbl3 bl3 0 9.6f
cblb3 blb3 0 9.6f
xqload q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_4
cq q 0 10f

* CELLS
xr0c0 bl0 blb0 wl0 vdd 0 bitcell
xr0c1 bl1 blb1 wl0 vdd 0 bitcell
xr0c2 bl2 blb2 wl0 vdd 0 bitcell
xr0c3 bl3 blb3 wl0 vdd 0 bitcell
xr1c0 bl0 blb0 wl1 vdd 0 bitcell
xr1c1 bl1 blb1 wl1 vdd 0 bitcell
xr1c2 bl2 blb2 wl1 vdd 0 bitcell
xr1c3 bl3 blb3 wl1 vdd 0 bitcell
xr2c0 bl0 blb0 wl2 vdd 0 bitcell
xr2c1 bl1 blb1 wl2 vdd 0 bitcell
xr2c2 bl2 blb2 wl2 vdd 0 bitcell
xr2c3 bl3 blb3 wl2 vdd 0 bitcell
xr3c0 bl0 blb0 wl3 vdd 0 bitcell
xr3c1 bl1 blb1 wl3 vdd 0 bitcell
xr3c2 bl2 blb2 wl3 vdd 0 bitcell
xr3c3 bl3 blb3 wl3 vdd 0 bitcell
xr4c0 bl0 blb0 wl4 vdd 0 bitcell
xr4c1 bl1 blb1 wl4 vdd 0 bitcell
xr4c2 bl2 blb2 wl4 vdd 0 bitcell
xr4c3 bl3 blb3 wl4 vdd 0 bitcell
xr5c0 bl0 blb0 wl5 vdd 0 bitcell
xr5c1 bl1 blb1 wl5 vdd 0 bitcell
xr5c2 bl2 blb2 wl5 vdd 0 bitcell
xr5c3 bl3 blb3 wl5 vdd 0 bitcell
xr6c0 bl0 blb0 wl6 vdd 0 bitcell
xr6c1 bl1 blb1 wl6 vdd 0 bitcell
xr6c2 bl2 blb2 wl6 vdd 0 bitcell
xr6c3 bl3 blb3 wl6 vdd 0 bitcell
xr7c0 bl0 blb0 wl7 vdd 0 bitcell
xr7c1 bl1 blb1 wl7 vdd 0 bitcell
xr7c2 bl2 blb2 wl7 vdd 0 bitcell
xr7c3 bl3 blb3 wl7 vdd 0 bitcell
xr8c0 bl0 blb0 wl8 vdd 0 bitcell
xr8c1 bl1 blb1 wl8 vdd 0 bitcell
xr8c2 bl2 blb2 wl8 vdd 0 bitcell
xr8c3 bl3 blb3 wl8 vdd 0 bitcell
xr9c0 bl0 blb0 wl9 vdd 0 bitcell
xr9c1 bl1 blb1 wl9 vdd 0 bitcell
xr9c2 bl2 blb2 wl9 vdd 0 bitcell
xr9c3 bl3 blb3 wl9 vdd 0 bitcell
xr10c0 bl0 blb0 wl10 vdd 0 bitcell
xr10c1 bl1 blb1 wl10 vdd 0 bitcell
xr10c2 bl2 blb2 wl10 vdd 0 bitcell
xr10c3 bl3 blb3 wl10 vdd 0 bitcell
xr11c0 bl0 blb0 wl11 vdd 0 bitcell
xr11c1 bl1 blb1 wl11 vdd 0 bitcell
xr11c2 bl2 blb2 wl11 vdd 0 bitcell
xr11c3 bl3 blb3 wl11 vdd 0 bitcell
xr12c0 bl0 blb0 wl12 vdd 0 bitcell
xr12c1 bl1 blb1 wl12 vdd 0 bitcell
xr12c2 bl2 blb2 wl12 vdd 0 bitcell
xr12c3 bl3 blb3 wl12 vdd 0 bitcell
xr13c0 bl0 blb0 wl13 vdd 0 bitcell
xr13c1 bl1 blb1 wl13 vdd 0 bitcell
xr13c2 bl2 blb2 wl13 vdd 0 bitcell
xr13c3 bl3 blb3 wl13 vdd 0 bitcell
xr14c0 bl0 blb0 wl14 vdd 0 bitcell
xr14c1 bl1 blb1 wl14 vdd 0 bitcell
xr14c2 bl2 blb2 wl14 vdd 0 bitcell
xr14c3 bl3 blb3 wl14 vdd 0 bitcell
xr15c0 bl0 blb0 wl15 vdd 0 bitcell
xr15c1 bl1 blb1 wl15 vdd 0 bitcell
xr15c2 bl2 blb2 wl15 vdd 0 bitcell
xr15c3 bl3 blb3 wl15 vdd 0 bitcell

* INJECTED CURRENT
* Drawn from S into SB against a stored 1 in the first read, and the other way
* against a stored 0 in the second, only while the selected wordline is up,
* which is when the cell's own current flows. The two currents are the
* voltages of vflip1 and vflip0 in uA, so that alter can set them between
* passes without a reset.
vwin1 win1 0 pwl(0 1 6.05n 1 6.15n 0)
vflip1 flip1 0 5
vflip0 flip0 0 10
binj xslice.s xslice.sb i = 0.5e-6*(v(win1)*v(flip1)*(v(wl0) > {0.5*vdd} ? 1 : 0) - (1 - v(win1))*v(flip0)*(v(wl15) > {0.5*vdd} ? 1 : 0))

* INITIAL STATE
* The control block idle with HOLD high, as in the whole-macro testbenches.
.nodeset v(xc.act)=0 v(xc.keep_n)={vdd} v(xc.start_n)={vdd} v(xc.done)=0 v(xc.doneb)={vdd}
.nodeset v(xc.zs)={vdd} v(xc.saei)=0 v(xc.zw)={vdd} v(xc.wti)=0
.nodeset v(xc.ce_x)=0 v(xc.cel)=0 v(xc.we_x)={vdd} v(xc.wel)=0 v(xc.welb)={vdd}
* A checkerboard with row 0 column 0 at 1 and row 15 column 0 at 0, and the
* replica's cells. Only the q node of each cell is set, because ngspice clears
* the row of every .ic node by a search over all nodes, in each iteration of
* the operating point.
.ic v(xr0c0.q)={vdd} v(xr0c1.q)={vdd} v(xr0c2.q)=0 v(xr0c3.q)={vdd}
.ic v(xr1c0.q)={vdd} v(xr1c1.q)=0 v(xr1c2.q)={vdd} v(xr1c3.q)=0
.ic v(xr2c0.q)=0 v(xr2c1.q)={vdd} v(xr2c2.q)=0 v(xr2c3.q)={vdd}
.ic v(xr3c0.q)={vdd} v(xr3c1.q)=0 v(xr3c2.q)={vdd} v(xr3c3.q)=0
.ic v(xr4c0.q)=0 v(xr4c1.q)={vdd} v(xr4c2.q)=0 v(xr4c3.q)={vdd}
.ic v(xr5c0.q)={vdd} v(xr5c1.q)=0 v(xr5c2.q)={vdd} v(xr5c3.q)=0
.ic v(xr6c0.q)=0 v(xr6c1.q)={vdd} v(xr6c2.q)=0 v(xr6c3.q)={vdd}
.ic v(xr7c0.q)={vdd} v(xr7c1.q)=0 v(xr7c2.q)={vdd} v(xr7c3.q)=0
.ic v(xr8c0.q)=0 v(xr8c1.q)={vdd} v(xr8c2.q)=0 v(xr8c3.q)={vdd}
.ic v(xr9c0.q)={vdd} v(xr9c1.q)=0 v(xr9c2.q)={vdd} v(xr9c3.q)=0
.ic v(xr10c0.q)=0 v(xr10c1.q)={vdd} v(xr10c2.q)=0 v(xr10c3.q)={vdd}
.ic v(xr11c0.q)={vdd} v(xr11c1.q)=0 v(xr11c2.q)={vdd} v(xr11c3.q)=0
.ic v(xr12c0.q)=0 v(xr12c1.q)={vdd} v(xr12c2.q)=0 v(xr12c3.q)={vdd}
.ic v(xr13c0.q)={vdd} v(xr13c1.q)=0 v(xr13c2.q)={vdd} v(xr13c3.q)=0
.ic v(xr14c0.q)=0 v(xr14c1.q)={vdd} v(xr14c2.q)=0 v(xr14c3.q)={vdd}
.ic v(xr15c0.q)=0 v(xr15c1.q)=0 v(xr15c2.q)={vdd} v(xr15c3.q)=0
.ic v(xc.rq0)=0 v(xc.rq1)=0 v(xc.xrc2.q)=0 v(xc.xrc3.q)=0 v(xc.xrc4.q)=0 v(xc.xrc5.q)=0 v(xc.xrc6.q)=0 v(xc.xrc7.q)=0 v(xc.xrc8.q)=0 v(xc.xrc9.q)=0 v(xc.xrc10.q)=0 v(xc.xrc11.q)=0 v(xc.xrc12.q)=0 v(xc.xrc13.q)=0 v(xc.xrc14.q)=0 v(xc.xrc15.q)=0

.control
set num_threads=1
let vh = vsup/2

* The circuit is loaded a second time before the first pass. Its operating
* points and transients then run about a quarter faster, probably because the
* first load leaves the devices scattered among the parser's data.
reset

* FLIP SEARCH
* The split 0.6 ns after SAE falls almost linearly with the injected current
* (about 0.033 V/uA at tt and 0.045 V/uA at ss 105 C, curving by a few mV over
* 20 uA), so each polarity's flip current is found by secant steps. The first
* pass injects the starting values of vflip1 and vflip0, near the flip
* currents seen across the corners, and gives the cell currents at SAE. The
* second steps by a nominal slope, and each later one by the secant through
* the last two passes. A polarity has converged once its next step is under
* 1.5 uA, where the split's curvature moves the secant's flip current by under
* 0.06 uA, so the search's resolution is 0.1 uA. The 50 ps largest step
* adds its own error: a 25 ps step moved a flip current by 0.17 uA at tt and
* 0.08 uA at sf_hot. Every pass reads both polarities and stops 50 ps after
* the second decision. The first pass does not know that time in advance, so
* it pauses at the second wordline and at the second SAE and then runs on to
* it. A pause must come after the last corner of the inputs. Paused at the
* second clock edge, the first pass moved flip0 by up to 0.3 uA, probably
* because ngspice resumes with other breakpoints.
let gain = 0.036/1u
let step_limit = 1.5u
let low_limit = -20u
let high_limit = 108u
let try1 = 5u
let try0 = 10u
let last1 = 0
let last0 = 0
let split1 = 0
let split0 = 0
let cell1 = 0
let cell0 = 0
let tstop = 9.45n
let judged = 1
let converged = 0
let passes = 0
while passes lt 5
  if passes eq 0
    save v(sae) v(wl15) v(xslice.s) v(xslice.sb) @m.xr0c0.xal.msky130_fd_pr__nfet_01v8[id] @m.xr0c0.xar.msky130_fd_pr__nfet_01v8[id] @m.xr15c0.xal.msky130_fd_pr__nfet_01v8[id] @m.xr15c0.xar.msky130_fd_pr__nfet_01v8[id]
    stop when v(wl15) > $&vh
  else
    * delete all in the first pass also dropped its saves
    if passes eq 1
      save v(sae) v(xslice.s) v(xslice.sb)
    end
    let flip1_set = try1*1e6
    let flip0_set = try0*1e6
    alter vflip1 dc = $&flip1_set
    alter vflip0 dc = $&flip0_set
  end
  tran 10p $&tstop 0 50p

  * first pass on to 50 ps after its second decision
  if passes eq 0
    delete all
    if time[length(time) - 1] lt tstop
      stop when v(sae) > $&vh
      resume
      delete all
    end
    let ts0 = -1
    meas tran ts0 when v(sae)=$&vh rise=1 td=6.55n
    if (ts0 gt 0) and (time[length(time) - 1] lt tstop)
      let tend = ts0 + 0.65n
      stop when time > $&tend
      resume
      delete all
    end
  end
  let ts1 = -1
  let ts0 = -1
  meas tran ts1 when v(sae)=$&vh rise=1 td=1.05n
  meas tran ts0 when v(sae)=$&vh rise=1 td=6.55n
  if (ts1 lt 1.05n) or (ts1 gt 5.05n) or (ts0 lt 6.55n) or (ts0 gt 8.75n) or (ts0 gt tstop - 0.62n)
    let judged = 0
    break
  end

  * the amplifier's decision 0.6 ns after SAE, a split under 0.1 V counts as lost
  let tj1 = ts1 + 0.6n
  let tj0 = ts0 + 0.6n
  let split = v(xslice.s) - v(xslice.sb)
  let d1 = 1000
  let d0 = -1000
  meas tran d1 find split at=$&tj1
  meas tran d0 find split at=$&tj0
  let d0 = -d0
  if (abs(d1) gt 10) or (abs(d0) gt 10)
    let judged = 0
    break
  end
  if passes eq 0
    let c1 = abs(@m.xr0c0.xar.msky130_fd_pr__nfet_01v8[id]) - abs(@m.xr0c0.xal.msky130_fd_pr__nfet_01v8[id])
    let c0 = abs(@m.xr15c0.xal.msky130_fd_pr__nfet_01v8[id]) - abs(@m.xr15c0.xar.msky130_fd_pr__nfet_01v8[id])
    meas tran cell1 find c1 at=$&ts1
    meas tran cell0 find c0 at=$&ts0
    let tstop = ts0 + 0.65n
  end

  * next currents
  if passes eq 0
    let next1 = try1 + (d1 - 0.1)/gain
    let next0 = try0 + (d0 - 0.1)/gain
  else
    if (abs(d1 - split1) lt 1e-6) or (abs(d0 - split0) lt 1e-6)
      let judged = 0
      break
    end
    let next1 = try1 - (d1 - 0.1)*(try1 - last1)/(d1 - split1)
    let next0 = try0 - (d0 - 0.1)*(try0 - last0)/(d0 - split0)
  end
  let next1 = (next1 lt low_limit)*low_limit + (next1 gt high_limit)*high_limit + (next1 ge low_limit)*(next1 le high_limit)*next1
  let next0 = (next0 lt low_limit)*low_limit + (next0 gt high_limit)*high_limit + (next0 ge low_limit)*(next0 le high_limit)*next0
  let converged = (passes gt 0) and (abs(next1 - try1) le step_limit) and (abs(next0 - try0) le step_limit)
  let last1 = try1
  let last0 = try0
  let split1 = d1
  let split0 = d0
  let try1 = next1
  let try0 = next0
  let passes = passes + 1
  if converged
    break
  end
end

* FIGURES
* Each flip current is the last secant step's, which was not simulated. The
* mean of the two is the differential current at SAE and half their
* difference the offset. A pass that could not be judged, or a search that
* did not converge, leaves the margin far negative.
let flip1 = try1
let flip0 = try0
let worse = (flip1 lt flip0)*flip1 + (flip1 ge flip0)*flip0
let valid = judged and converged
let margin_ua = valid*worse*1e6 + (1 - valid)*(-1000)
let flip1_ua = flip1*1e6
let flip0_ua = flip0*1e6
let offset_ua = (flip0 - flip1)/2*1e6
let cell_ua = (cell1 + cell0)/2*1e6
let share_pct = 100*(flip1 + flip0)/(cell1 + cell0)
print margin_ua flip1_ua flip0_ua offset_ua cell_ua share_pct passes
.endc
.end
