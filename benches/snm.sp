* Volrin cell read static noise margin: butterfly curve of one cell
.csparam vsup={vdd}

* READ CONDITION
vsupply vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
x1 bl blb wl vdd 0 bitcell

* LOOP OPENING
* Each storage node in turn is forced through a small resistor while the
* other one is left free, so both half-cell curves come from the same six
* devices and the same mismatch sample.
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rforce_q force_q x1.q 1e12
rforce_qb force_qb x1.qb 1e12

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
alter rforce_q = 1e-3
dc vforce_q 0 $&vsup 0.005
wrdata vtc_right.txt v(x1.q) v(x1.qb)
alter rforce_q = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $&vsup 0.005
wrdata vtc_left.txt v(x1.q) v(x1.qb)
.endc
.end
