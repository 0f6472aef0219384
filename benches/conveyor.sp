* Volrin conveyor return ratio at the symmetric read point
.include spice/column.spice
.include spice/column_mux.spice
.include spice/conveyor.spice
.include spice/sense_amp.spice
.csparam vsup={vdd}

* The read path is built four times from the same sub-blocks. Copy r is the
* replica half: conveyor and amplifier with gates tied to drains, which sits
* at the symmetric point without a latched branch. Copies a and b are opened
* at one gate each (a at the gates on SB, b at the gates on S), and the open
* gate is held at the replica's voltage plus a small test step. A device left
* over by the split is either shorted (source on drain) or drains into an
* ideal copy, so only the real half remains on each net. Copy p is the closed
* path at the read point with its cell on, for the headroom of the stack.
* The wordline of the cells in copies r, a and b stays low, so both branches
* carry the bias alone.

* SUPPLIES AND CONTROL INPUTS
vvddp vddp 0 {vdd}
vbuf vbuf 0 {vdd}
vpreb preb_in 0 {vdd}
vsae sae_in 0 0
vwen wen_in 0 0
vcs0 cs0_in 0 {vdd}
vcs1 cs1_in 0 0
xbpreb preb_in 0 0 vbuf vbuf preb sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vbuf vbuf sae sky130_fd_sc_hd__buf_2
xbwen wen_in 0 0 vbuf vbuf wen sky130_fd_sc_hd__buf_2
xbcs0 cs0_in 0 0 vbuf vbuf cs0 sky130_fd_sc_hd__buf_2
xbcs1 cs1_in 0 0 vbuf vbuf cs1 sky130_fd_sc_hd__buf_2
vwloff wloff 0 0
vwlon wlon 0 {vdd}

* REPLICA HALF
xcolr blr blbr prebr0 rsbr0 vddp column
xmuxr blr vddp vddp vddp blbr vddp vddp vddp cs0 cs1 cs1 cs1 preb sae wen vddp vddp dlr dlbr
+ rsbr0 rsbr1 rsbr2 rsbr3 prebr0 prebr1 prebr2 prebr3 vddp 0 column_mux
xcellr blr blbr wloff vddp 0 bitcell
xconvr dlr dlbr sr sr vddp conveyor
xsar sr sr preb sae wen vddp 0 sense_amp

* OPEN AT THE GATES ON SB
xcola bla blba preba0 rsba0 vddp column
xmuxa bla vddp vddp vddp blba vddp vddp vddp cs0 cs1 cs1 cs1 preb sae wen vddp vddp dla dlba
+ rsba0 rsba1 rsba2 rsba3 preba0 preba1 preba2 preba3 vddp 0 column_mux
xcella bla blba wloff vddp 0 bitcell
vila dla dla_l 0
vira dlba dlba_r 0
xconval dla_l ga sa ga vddp conveyor
xconvar sa dlba_r sa sba vddp conveyor
xsaal sa ga preb sae wen vddp 0 sense_amp
xsaar sa_copy sba preb sae wen vddp 0 sense_amp
ecopya sa_copy 0 sa 0 1
eholda ga 0 vol='v(sr) + v(step)'

* OPEN AT THE GATES ON S
xcolb blb_ blbb prebb0 rsbb0 vddp column
xmuxb blb_ vddp vddp vddp blbb vddp vddp vddp cs0 cs1 cs1 cs1 preb sae wen vddp vddp dlb_ dlbb
+ rsbb0 rsbb1 rsbb2 rsbb3 prebb0 prebb1 prebb2 prebb3 vddp 0 column_mux
xcellb blb_ blbb wloff vddp 0 bitcell
vilb dlb_ dlb_l 0
virb dlbb dlbb_r 0
xconvbl dlb_l sbb sb_ sbb vddp conveyor
xconvbr gb dlbb_r gb sbb vddp conveyor
xsabl sb_ sbb_copy preb sae wen vddp 0 sense_amp
xsabr gb sbb preb sae wen vddp 0 sense_amp
ecopyb sbb_copy 0 sbb 0 1
eholdb gb 0 vol='v(sr) + v(step)'

vstep step 0 0

* CLOSED PATH AT THE READ POINT
xcolp blp blbp prebp0 rsbp0 vddp column
xmuxp blp vddp vddp vddp blbp vddp vddp vddp cs0 cs1 cs1 cs1 preb sae wen vddp vddp dlp dlbp
+ rsbp0 rsbp1 rsbp2 rsbp3 prebp0 prebp1 prebp2 prebp3 vddp 0 column_mux
xcellp blp blbp wlon vddp 0 bitcell
xconvp dlp dlbp sp sbp vddp conveyor
xsap sp sbp preb sae wen vddp 0 sense_amp

.nodeset v(xcellp.q)=0 v(xcellp.qb)={vdd}
.nodeset v(xcellr.q)=0 v(xcellr.qb)={vdd} v(xcella.q)=0 v(xcella.qb)={vdd} v(xcellb.q)=0 v(xcellb.qb)={vdd}

.control
set num_threads=1
op

* BRANCH SHARES OF THE OPENED COPIES
let ia_l = abs(i(vila))
let ia_r = abs(i(vira))
let ib_l = abs(i(vilb))
let ib_r = abs(i(virb))
let share_a_pct = 100*ia_l/(ia_l + ia_r)
let share_b_pct = 100*ib_l/(ib_l + ib_r)
let bias_ua = (ia_l + ia_r + ib_l + ib_r)/4*1e6
let sym_mv = v(sr)*1e3

* HEADROOM OF THE CONVEYOR AT THE READ POINT
let sat_l = abs(@m.xconvp.xpl.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xconvp.xpl.msky130_fd_pr__pfet_01v8[vdsat])
let sat_r = abs(@m.xconvp.xpr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xconvp.xpr.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_mv = 1e3*((sat_l lt sat_r)*sat_l + (sat_l ge sat_r)*sat_r)
let droop_mv = 1e3*(vsup - v(blp))

* RETURN RATIO
* A step of 1 mV either way at the held gate. The loop is positive feedback,
* so the return ratio is the step that comes back on the other side.
dc vstep -1m 1m 1m
let gain_a = (v(sba)[2] - v(sba)[0])/2m
let gain_b = (v(sb_)[2] - v(sb_)[0])/2m
let worse = (gain_a gt gain_b)*gain_a + (gain_a le gain_b)*gain_b

* A branch outside 40 to 60 % means a latched or starved point, and a
* negative return means the opened loop has saturated. Either forces the
* figure above the limit.
let share_a_pct = op1.share_a_pct
let share_b_pct = op1.share_b_pct
let bias_ua = op1.bias_ua
let sym_mv = op1.sym_mv
let headroom_mv = op1.headroom_mv
let droop_mv = op1.droop_mv
let ok_a = (share_a_pct ge 40) and (share_a_pct le 60)
let ok_b = (share_b_pct ge 40) and (share_b_pct le 60)
let ok_sign = (gain_a gt 0) and (gain_b gt 0)
let ok_all = ok_a*ok_b*ok_sign
let loop_gain = ok_all*worse + (1 - ok_all)*10
print share_a_pct share_b_pct bias_ua sym_mv headroom_mv droop_mv gain_a gain_b loop_gain
.endc
.end
