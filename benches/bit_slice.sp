* Volrin bit slice alone: reads of both polarities and writes at row 0 column 0
.include spice/bitcell.spice
.csparam vsup={vdd}
.option klu

* TIMING, from the clock edge of each 10 ns cycle as in the slice block testbench
* PWL edges lead the targets by the kit buffer delay. A read's wordline falls
* at SAE, a write's 0.8 ns after it rises, the shortest write window that the control
* block gives (ff_hot).
.param tbuf=0.08n tbufwl=0.1n
.param twl=0.6n ton={twl-0.15n} toff=2.5n
* SAE and LAT come a little earlier than the control block gives them at the
* three corners of this testbench. Its replica puts SAE 0.40 ns after the
* wordline at tt, 0.30 ns at ff_hot and 0.60 ns at ss_cold, and LAT follows
* SAE by 0.33 ns at tt and 0.54 ns at ss_cold.
.param tsae={twl + (vdd < 1.7 ? 0.55n : 0.3n)} tlat={tsae + (vdd < 1.7 ? 0.5n : 0.3n)}
.param twlr={tsae} twlw={twl+0.8n}

* SUPPLIES
vvdd vdd 0 {vdd}
vvddp vddp_src 0 {vdd}
rvddp vddp_src vddp 1
vbuf vbuf 0 {vdd}

xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 cs1 cs2 cs3 preb sae lat wen dr hold q vddp vdd 0 bit_slice

* Q LOAD
xqload q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_4
cq q 0 10f

* CELLS
xr0c0 bl0 blb0 wl0 vdd 0 bitcell
xr0c1 bl1 blb1 wl0 vdd 0 bitcell
xr0c2 bl2 blb2 wl0 vdd 0 bitcell
xr0c3 bl3 blb3 wl0 vdd 0 bitcell
xr1c0 bl0 blb0 0 vdd 0 bitcell
xr1c1 bl1 blb1 0 vdd 0 bitcell
xr1c2 bl2 blb2 0 vdd 0 bitcell
xr1c3 bl3 blb3 0 vdd 0 bitcell
xr2c0 bl0 blb0 0 vdd 0 bitcell
xr2c1 bl1 blb1 0 vdd 0 bitcell
xr2c2 bl2 blb2 0 vdd 0 bitcell
xr2c3 bl3 blb3 0 vdd 0 bitcell
xr3c0 bl0 blb0 0 vdd 0 bitcell
xr3c1 bl1 blb1 0 vdd 0 bitcell
xr3c2 bl2 blb2 0 vdd 0 bitcell
xr3c3 bl3 blb3 0 vdd 0 bitcell
xr4c0 bl0 blb0 0 vdd 0 bitcell
xr4c1 bl1 blb1 0 vdd 0 bitcell
xr4c2 bl2 blb2 0 vdd 0 bitcell
xr4c3 bl3 blb3 0 vdd 0 bitcell
xr5c0 bl0 blb0 0 vdd 0 bitcell
xr5c1 bl1 blb1 0 vdd 0 bitcell
xr5c2 bl2 blb2 0 vdd 0 bitcell
xr5c3 bl3 blb3 0 vdd 0 bitcell
xr6c0 bl0 blb0 0 vdd 0 bitcell
xr6c1 bl1 blb1 0 vdd 0 bitcell
xr6c2 bl2 blb2 0 vdd 0 bitcell
xr6c3 bl3 blb3 0 vdd 0 bitcell
xr7c0 bl0 blb0 0 vdd 0 bitcell
xr7c1 bl1 blb1 0 vdd 0 bitcell
xr7c2 bl2 blb2 0 vdd 0 bitcell
xr7c3 bl3 blb3 0 vdd 0 bitcell
xr8c0 bl0 blb0 0 vdd 0 bitcell
xr8c1 bl1 blb1 0 vdd 0 bitcell
xr8c2 bl2 blb2 0 vdd 0 bitcell
xr8c3 bl3 blb3 0 vdd 0 bitcell
xr9c0 bl0 blb0 0 vdd 0 bitcell
xr9c1 bl1 blb1 0 vdd 0 bitcell
xr9c2 bl2 blb2 0 vdd 0 bitcell
xr9c3 bl3 blb3 0 vdd 0 bitcell
xr10c0 bl0 blb0 0 vdd 0 bitcell
xr10c1 bl1 blb1 0 vdd 0 bitcell
xr10c2 bl2 blb2 0 vdd 0 bitcell
xr10c3 bl3 blb3 0 vdd 0 bitcell
xr11c0 bl0 blb0 0 vdd 0 bitcell
xr11c1 bl1 blb1 0 vdd 0 bitcell
xr11c2 bl2 blb2 0 vdd 0 bitcell
xr11c3 bl3 blb3 0 vdd 0 bitcell
xr12c0 bl0 blb0 0 vdd 0 bitcell
xr12c1 bl1 blb1 0 vdd 0 bitcell
xr12c2 bl2 blb2 0 vdd 0 bitcell
xr12c3 bl3 blb3 0 vdd 0 bitcell
xr13c0 bl0 blb0 0 vdd 0 bitcell
xr13c1 bl1 blb1 0 vdd 0 bitcell
xr13c2 bl2 blb2 0 vdd 0 bitcell
xr13c3 bl3 blb3 0 vdd 0 bitcell
xr14c0 bl0 blb0 0 vdd 0 bitcell
xr14c1 bl1 blb1 0 vdd 0 bitcell
xr14c2 bl2 blb2 0 vdd 0 bitcell
xr14c3 bl3 blb3 0 vdd 0 bitcell
xr15c0 bl0 blb0 0 vdd 0 bitcell
xr15c1 bl1 blb1 0 vdd 0 bitcell
xr15c2 bl2 blb2 0 vdd 0 bitcell
xr15c3 bl3 blb3 0 vdd 0 bitcell

* BITLINE AND WORDLINE WIRE
* 16 cells of bitline, and the other 12 cells of row 0 with its strap
cbl0 bl0 0 9.6f
cblb0 blb0 0 9.6f
cbl1 bl1 0 9.6f
cblb1 blb1 0 9.6f
cbl2 bl2 0 9.6f
cblb2 blb2 0 9.6f
cbl3 bl3 0 9.6f
cblb3 blb3 0 9.6f
cwl0 wl0 0 73.6f

* INPUT DRIVERS
xbcs0 cs0_in 0 0 vbuf vbuf cs0 sky130_fd_sc_hd__buf_2
xbcs1 0 0 0 vbuf vbuf cs1 sky130_fd_sc_hd__buf_2
xbcs2 0 0 0 vbuf vbuf cs2 sky130_fd_sc_hd__buf_2
xbcs3 0 0 0 vbuf vbuf cs3 sky130_fd_sc_hd__buf_2
xbpreb preb_in 0 0 vbuf vbuf preb sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vbuf vbuf sae sky130_fd_sc_hd__buf_2
xblat lat_in 0 0 vbuf vbuf lat sky130_fd_sc_hd__buf_2
xbwen wen_in 0 0 vbuf vbuf wen sky130_fd_sc_hd__buf_2
xbdr dr_in 0 0 vbuf vbuf dr sky130_fd_sc_hd__buf_2
xbhold 0 0 0 vbuf vbuf hold sky130_fd_sc_hd__buf_2
xbwl0 wl0_in 0 0 vbuf vbuf wl0 sky130_fd_sc_hd__buf_8

* STIMULUS
* 0 read 0, 1 write 1, 2 read 1, 3 write 0, 4 read 0, all at row 0 column 0
vcs0 cs0_in 0 pwl(0 0 {0e-9+ton-tbuf-50e-12} 0 {0e-9+ton-tbuf+50e-12} {vdd} {0e-9+toff-tbuf-50e-12} {vdd} {0e-9+toff-tbuf+50e-12} 0 {10e-9+ton-tbuf-50e-12} 0 {10e-9+ton-tbuf+50e-12} {vdd} {10e-9+toff-tbuf-50e-12} {vdd} {10e-9+toff-tbuf+50e-12} 0 {20e-9+ton-tbuf-50e-12} 0 {20e-9+ton-tbuf+50e-12} {vdd} {20e-9+toff-tbuf-50e-12} {vdd} {20e-9+toff-tbuf+50e-12} 0 {30e-9+ton-tbuf-50e-12} 0 {30e-9+ton-tbuf+50e-12} {vdd} {30e-9+toff-tbuf-50e-12} {vdd} {30e-9+toff-tbuf+50e-12} 0 {40e-9+ton-tbuf-50e-12} 0 {40e-9+ton-tbuf+50e-12} {vdd} {40e-9+toff-tbuf-50e-12} {vdd} {40e-9+toff-tbuf+50e-12} 0)
vpreb preb_in 0 pwl(0 0 {0e-9+ton-tbuf-50e-12} 0 {0e-9+ton-tbuf+50e-12} {vdd} {0e-9+toff-tbuf-50e-12} {vdd} {0e-9+toff-tbuf+50e-12} 0 {10e-9+ton-tbuf-50e-12} 0 {10e-9+ton-tbuf+50e-12} {vdd} {10e-9+toff-tbuf-50e-12} {vdd} {10e-9+toff-tbuf+50e-12} 0 {20e-9+ton-tbuf-50e-12} 0 {20e-9+ton-tbuf+50e-12} {vdd} {20e-9+toff-tbuf-50e-12} {vdd} {20e-9+toff-tbuf+50e-12} 0 {30e-9+ton-tbuf-50e-12} 0 {30e-9+ton-tbuf+50e-12} {vdd} {30e-9+toff-tbuf-50e-12} {vdd} {30e-9+toff-tbuf+50e-12} 0 {40e-9+ton-tbuf-50e-12} 0 {40e-9+ton-tbuf+50e-12} {vdd} {40e-9+toff-tbuf-50e-12} {vdd} {40e-9+toff-tbuf+50e-12} 0)
vwen wen_in 0 pwl(0 0 {10e-9+ton-tbuf-50e-12} 0 {10e-9+ton-tbuf+50e-12} {vdd} {10e-9+toff-tbuf-50e-12} {vdd} {10e-9+toff-tbuf+50e-12} 0 {30e-9+ton-tbuf-50e-12} 0 {30e-9+ton-tbuf+50e-12} {vdd} {30e-9+toff-tbuf-50e-12} {vdd} {30e-9+toff-tbuf+50e-12} 0)
vsae sae_in 0 pwl(0 0 {0e-9+tsae-tbuf-50e-12} 0 {0e-9+tsae-tbuf+50e-12} {vdd} {0e-9+toff-tbuf-50e-12} {vdd} {0e-9+toff-tbuf+50e-12} 0 {20e-9+tsae-tbuf-50e-12} 0 {20e-9+tsae-tbuf+50e-12} {vdd} {20e-9+toff-tbuf-50e-12} {vdd} {20e-9+toff-tbuf+50e-12} 0 {40e-9+tsae-tbuf-50e-12} 0 {40e-9+tsae-tbuf+50e-12} {vdd} {40e-9+toff-tbuf-50e-12} {vdd} {40e-9+toff-tbuf+50e-12} 0)
vlat lat_in 0 pwl(0 0 {0e-9+tlat-tbuf-50e-12} 0 {0e-9+tlat-tbuf+50e-12} {vdd} {0e-9+toff-tbuf-50e-12} {vdd} {0e-9+toff-tbuf+50e-12} 0 {20e-9+tlat-tbuf-50e-12} 0 {20e-9+tlat-tbuf+50e-12} {vdd} {20e-9+toff-tbuf-50e-12} {vdd} {20e-9+toff-tbuf+50e-12} 0 {40e-9+tlat-tbuf-50e-12} 0 {40e-9+tlat-tbuf+50e-12} {vdd} {40e-9+toff-tbuf-50e-12} {vdd} {40e-9+toff-tbuf+50e-12} 0)
vwl0 wl0_in 0 pwl(0 0 {0e-9+twl-tbufwl-50e-12} 0 {0e-9+twl-tbufwl+50e-12} {vdd} {0e-9+twlr-tbufwl-50e-12} {vdd} {0e-9+twlr-tbufwl+50e-12} 0 {10e-9+twl-tbufwl-50e-12} 0 {10e-9+twl-tbufwl+50e-12} {vdd} {10e-9+twlw-tbufwl-50e-12} {vdd} {10e-9+twlw-tbufwl+50e-12} 0 {20e-9+twl-tbufwl-50e-12} 0 {20e-9+twl-tbufwl+50e-12} {vdd} {20e-9+twlr-tbufwl-50e-12} {vdd} {20e-9+twlr-tbufwl+50e-12} 0 {30e-9+twl-tbufwl-50e-12} 0 {30e-9+twl-tbufwl+50e-12} {vdd} {30e-9+twlw-tbufwl-50e-12} {vdd} {30e-9+twlw-tbufwl+50e-12} 0 {40e-9+twl-tbufwl-50e-12} 0 {40e-9+twl-tbufwl+50e-12} {vdd} {40e-9+twlr-tbufwl-50e-12} {vdd} {40e-9+twlr-tbufwl+50e-12} 0)
vdr dr_in 0 pwl(0 0 {10.1e-9-50e-12} 0 {10.1e-9+50e-12} {vdd} {30.1e-9-50e-12} {vdd} {30.1e-9+50e-12} 0)

* INITIAL STATE
* row plus column checkerboard, so both writes flip the cell
.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd} v(xr0c1.q)={vdd} v(xr0c1.qb)=0 v(xr0c2.q)=0 v(xr0c2.qb)={vdd} v(xr0c3.q)={vdd} v(xr0c3.qb)=0
.ic v(xr1c0.q)={vdd} v(xr1c0.qb)=0 v(xr1c1.q)=0 v(xr1c1.qb)={vdd} v(xr1c2.q)={vdd} v(xr1c2.qb)=0 v(xr1c3.q)=0 v(xr1c3.qb)={vdd}
.ic v(xr2c0.q)=0 v(xr2c0.qb)={vdd} v(xr2c1.q)={vdd} v(xr2c1.qb)=0 v(xr2c2.q)=0 v(xr2c2.qb)={vdd} v(xr2c3.q)={vdd} v(xr2c3.qb)=0
.ic v(xr3c0.q)={vdd} v(xr3c0.qb)=0 v(xr3c1.q)=0 v(xr3c1.qb)={vdd} v(xr3c2.q)={vdd} v(xr3c2.qb)=0 v(xr3c3.q)=0 v(xr3c3.qb)={vdd}
.ic v(xr4c0.q)=0 v(xr4c0.qb)={vdd} v(xr4c1.q)={vdd} v(xr4c1.qb)=0 v(xr4c2.q)=0 v(xr4c2.qb)={vdd} v(xr4c3.q)={vdd} v(xr4c3.qb)=0
.ic v(xr5c0.q)={vdd} v(xr5c0.qb)=0 v(xr5c1.q)=0 v(xr5c1.qb)={vdd} v(xr5c2.q)={vdd} v(xr5c2.qb)=0 v(xr5c3.q)=0 v(xr5c3.qb)={vdd}
.ic v(xr6c0.q)=0 v(xr6c0.qb)={vdd} v(xr6c1.q)={vdd} v(xr6c1.qb)=0 v(xr6c2.q)=0 v(xr6c2.qb)={vdd} v(xr6c3.q)={vdd} v(xr6c3.qb)=0
.ic v(xr7c0.q)={vdd} v(xr7c0.qb)=0 v(xr7c1.q)=0 v(xr7c1.qb)={vdd} v(xr7c2.q)={vdd} v(xr7c2.qb)=0 v(xr7c3.q)=0 v(xr7c3.qb)={vdd}
.ic v(xr8c0.q)=0 v(xr8c0.qb)={vdd} v(xr8c1.q)={vdd} v(xr8c1.qb)=0 v(xr8c2.q)=0 v(xr8c2.qb)={vdd} v(xr8c3.q)={vdd} v(xr8c3.qb)=0
.ic v(xr9c0.q)={vdd} v(xr9c0.qb)=0 v(xr9c1.q)=0 v(xr9c1.qb)={vdd} v(xr9c2.q)={vdd} v(xr9c2.qb)=0 v(xr9c3.q)=0 v(xr9c3.qb)={vdd}
.ic v(xr10c0.q)=0 v(xr10c0.qb)={vdd} v(xr10c1.q)={vdd} v(xr10c1.qb)=0 v(xr10c2.q)=0 v(xr10c2.qb)={vdd} v(xr10c3.q)={vdd} v(xr10c3.qb)=0
.ic v(xr11c0.q)={vdd} v(xr11c0.qb)=0 v(xr11c1.q)=0 v(xr11c1.qb)={vdd} v(xr11c2.q)={vdd} v(xr11c2.qb)=0 v(xr11c3.q)=0 v(xr11c3.qb)={vdd}
.ic v(xr12c0.q)=0 v(xr12c0.qb)={vdd} v(xr12c1.q)={vdd} v(xr12c1.qb)=0 v(xr12c2.q)=0 v(xr12c2.qb)={vdd} v(xr12c3.q)={vdd} v(xr12c3.qb)=0
.ic v(xr13c0.q)={vdd} v(xr13c0.qb)=0 v(xr13c1.q)=0 v(xr13c1.qb)={vdd} v(xr13c2.q)={vdd} v(xr13c2.qb)=0 v(xr13c3.q)=0 v(xr13c3.qb)={vdd}
.ic v(xr14c0.q)=0 v(xr14c0.qb)={vdd} v(xr14c1.q)={vdd} v(xr14c1.qb)=0 v(xr14c2.q)=0 v(xr14c2.qb)={vdd} v(xr14c3.q)={vdd} v(xr14c3.qb)=0
.ic v(xr15c0.q)={vdd} v(xr15c0.qb)=0 v(xr15c1.q)=0 v(xr15c1.qb)={vdd} v(xr15c2.q)={vdd} v(xr15c2.qb)=0 v(xr15c3.q)=0 v(xr15c3.qb)={vdd}

.control
set num_threads=1
let vh = vsup/2
let vhi = 0.9*vsup
let vlo = 0.1*vsup
save v(q) v(wl0) v(xr0c0.q) v(xr0c0.qb) v(xr0c1.q) v(xr0c2.q) v(xr0c3.q)
tran 5p 50n 0 50p

* READS, Q just before the next edge
meas tran q0 find v(q) at=9.5n
meas tran q2 find v(q) at=29.5n
meas tran q4 find v(q) at=49.5n
let read_0 = q0 lt vlo
let read_1 = q2 gt vhi
let read_0_again = q4 lt vlo

* WRITES
* The wordline pulse is fixed, so a cell that holds the new data at the end of
* the cycle has crossed its trip point before the wordline closed.
meas tran tw1 when v(wl0)=vh fall=1 td=10n
meas tran tw3 when v(wl0)=vh fall=1 td=30n
meas tran q_w1 find v(xr0c0.q) at=19.5n
meas tran qb_w1 find v(xr0c0.qb) at=19.5n
meas tran q_w3 find v(xr0c0.q) at=39.5n
meas tran qb_w3 find v(xr0c0.qb) at=39.5n
let write_1 = (q_w1 gt vhi) and (qb_w1 lt vlo) and (tw1 lt 12n)
let write_0 = (q_w3 lt vlo) and (qb_w3 gt vhi) and (tw3 lt 32n)

* HALF-SELECTED CELLS of row 0 keep their data
meas tran n1 find v(xr0c1.q) at=49.5n
meas tran n2 find v(xr0c2.q) at=49.5n
meas tran n3 find v(xr0c3.q) at=49.5n
let neighbours = (n1 gt vhi) and (n2 lt vlo) and (n3 gt vhi)

let checks_passed = read_0 + write_1 + read_1 + write_0 + read_0_again + neighbours
print read_0
print write_1
print read_1
print write_0
print read_0_again
print neighbours
print checks_passed
.endc
.end
