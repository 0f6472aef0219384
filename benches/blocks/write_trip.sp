* Volrin cell write trip: pull-up against access current at the trip point
.csparam vsup={vdd}

* WRITE OF 0 INTO A CELL HOLDING 1
vsupply vdd 0 {vdd}
vbl bl 0 0
vblb blb 0 {vdd}
vwl wl 0 {vdd}
x1 bl blb wl vdd 0 bitcell

* NODE FORCING
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rforce_q force_q x1.q 1e-3
rforce_qb force_qb x1.qb 1e12

.control
set num_threads=1

* trip point of the qb inverter, with its access device on
dc vforce_q 0 $&vsup 0.002
let gap = v(x1.qb) - v(x1.q)
meas dc vtrip when gap=0
set trip = "$&vtrip"

* q held at the trip point while qb is still low
alter rforce_qb = 1e-3
alter vforce_q dc = $trip
op
let pullup = abs(@m.x1.xpl.msky130_fd_pr__pfet_01v8[id]) * 1e6
let access = abs(@m.x1.xal.msky130_fd_pr__nfet_01v8[id]) * 1e6
let ratio = pullup / access
echo "trip_v = $trip"
echo "pullup_ua = $&pullup"
echo "access_ua = $&access"
echo "pullup_share = $&ratio"
.endc
.end
