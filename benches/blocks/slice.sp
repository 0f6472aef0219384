* Volrin bit slice read and write with four columns of 16 cells
.include spice/bit_slice.spice
.csparam vsup={vdd}
.option klu

* TIMING, tt targets from the clock edge of each 10 ns cycle
* PWL edges lead the targets by the kit buffer delay. CS and PREB rise 0.15 ns
* ahead of the wordline, and a read's wordline falls 0.1 ns after SAE, as it
* does through the control block and the decoder.
.param tbuf=0.08n tbufwl=0.1n
.param twl=0.6n ton={twl-0.15n} toff=2.5n
.param sae_d=0.3n lat_d=0.3n
.param tsae={twl+sae_d} tlat={tsae+lat_d} twlr={tsae+0.1n} twlw={twl+0.6n}
.param thold=93n

* SUPPLIES
vvdd vdd 0 {vdd}
vvddp vddp_src 0 pwl(0 {vdd} 94n {vdd} 95n 0)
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
xr15c0 bl0 blb0 wl15 vdd 0 bitcell
xr15c1 bl1 blb1 wl15 vdd 0 bitcell
xr15c2 bl2 blb2 wl15 vdd 0 bitcell
xr15c3 bl3 blb3 wl15 vdd 0 bitcell

* BITLINE WIRE
cbl0 bl0 0 9.6f
cblb0 blb0 0 9.6f
cbl1 bl1 0 9.6f
cblb1 blb1 0 9.6f
cbl2 bl2 0 9.6f
cblb2 blb2 0 9.6f
cbl3 bl3 0 9.6f
cblb3 blb3 0 9.6f

* WORDLINE LOAD
* the other 12 cells of a row (24 access gates of the 85 fF row total) and the strap
cwl0 wl0 0 73.6f
cwl15 wl15 0 73.6f

* INPUT DRIVERS
xbcs0 cs0_in 0 0 vbuf vbuf cs0 sky130_fd_sc_hd__buf_2
xbcs1 cs1_in 0 0 vbuf vbuf cs1 sky130_fd_sc_hd__buf_2
xbcs2 cs2_in 0 0 vbuf vbuf cs2 sky130_fd_sc_hd__buf_2
xbcs3 cs3_in 0 0 vbuf vbuf cs3 sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vbuf vbuf sae sky130_fd_sc_hd__buf_2
xblat lat_in 0 0 vbuf vbuf lat sky130_fd_sc_hd__buf_2
xbwen wen_in 0 0 vbuf vbuf wen sky130_fd_sc_hd__buf_2
xbdr dr_in 0 0 vbuf vbuf dr sky130_fd_sc_hd__buf_2
xbhold hold_in 0 0 vbuf vbuf hold sky130_fd_sc_hd__buf_2
xbpreb preb_in 0 0 vbuf vbuf preb sky130_fd_sc_hd__buf_4
xbwl0 wl0_in 0 0 vbuf vbuf wl0 sky130_fd_sc_hd__buf_8
xbwl15 wl15_in 0 0 vbuf vbuf wl15 sky130_fd_sc_hd__buf_8

* STIMULUS
* cycle 0 biases column 0 with no wordline, then
* 1 write 1 and 2 read at row 0 column 0, 3 write 0 and 4 read there,
* 5 to 8 the same at row 15 column 3, 9 read row 0 column 3, then HOLD and VDDP off
vcs0 cs0_in 0 pwl(0 0 {0e-9+ton-tbuf-50e-12} 0 {0e-9+ton-tbuf+50e-12} {vdd} {0e-9+toff-tbuf-50e-12} {vdd} {0e-9+toff-tbuf+50e-12} 0 {10e-9+ton-tbuf-50e-12} 0 {10e-9+ton-tbuf+50e-12} {vdd} {10e-9+toff-tbuf-50e-12} {vdd} {10e-9+toff-tbuf+50e-12} 0 {20e-9+ton-tbuf-50e-12} 0 {20e-9+ton-tbuf+50e-12} {vdd} {20e-9+toff-tbuf-50e-12} {vdd} {20e-9+toff-tbuf+50e-12} 0 {30e-9+ton-tbuf-50e-12} 0 {30e-9+ton-tbuf+50e-12} {vdd} {30e-9+toff-tbuf-50e-12} {vdd} {30e-9+toff-tbuf+50e-12} 0 {40e-9+ton-tbuf-50e-12} 0 {40e-9+ton-tbuf+50e-12} {vdd} {40e-9+toff-tbuf-50e-12} {vdd} {40e-9+toff-tbuf+50e-12} 0)
vcs1 cs1_in 0 pwl(0 0 1e-9 0)
vcs2 cs2_in 0 pwl(0 0 1e-9 0)
vcs3 cs3_in 0 pwl(0 0 {50e-9+ton-tbuf-50e-12} 0 {50e-9+ton-tbuf+50e-12} {vdd} {50e-9+toff-tbuf-50e-12} {vdd} {50e-9+toff-tbuf+50e-12} 0 {60e-9+ton-tbuf-50e-12} 0 {60e-9+ton-tbuf+50e-12} {vdd} {60e-9+toff-tbuf-50e-12} {vdd} {60e-9+toff-tbuf+50e-12} 0 {70e-9+ton-tbuf-50e-12} 0 {70e-9+ton-tbuf+50e-12} {vdd} {70e-9+toff-tbuf-50e-12} {vdd} {70e-9+toff-tbuf+50e-12} 0 {80e-9+ton-tbuf-50e-12} 0 {80e-9+ton-tbuf+50e-12} {vdd} {80e-9+toff-tbuf-50e-12} {vdd} {80e-9+toff-tbuf+50e-12} 0 {90e-9+ton-tbuf-50e-12} 0 {90e-9+ton-tbuf+50e-12} {vdd} {90e-9+toff-tbuf-50e-12} {vdd} {90e-9+toff-tbuf+50e-12} 0)
vpreb preb_in 0 pwl(0 0 {0e-9+ton-tbuf-50e-12} 0 {0e-9+ton-tbuf+50e-12} {vdd} {0e-9+toff-tbuf-50e-12} {vdd} {0e-9+toff-tbuf+50e-12} 0 {10e-9+ton-tbuf-50e-12} 0 {10e-9+ton-tbuf+50e-12} {vdd} {10e-9+toff-tbuf-50e-12} {vdd} {10e-9+toff-tbuf+50e-12} 0 {20e-9+ton-tbuf-50e-12} 0 {20e-9+ton-tbuf+50e-12} {vdd} {20e-9+toff-tbuf-50e-12} {vdd} {20e-9+toff-tbuf+50e-12} 0 {30e-9+ton-tbuf-50e-12} 0 {30e-9+ton-tbuf+50e-12} {vdd} {30e-9+toff-tbuf-50e-12} {vdd} {30e-9+toff-tbuf+50e-12} 0 {40e-9+ton-tbuf-50e-12} 0 {40e-9+ton-tbuf+50e-12} {vdd} {40e-9+toff-tbuf-50e-12} {vdd} {40e-9+toff-tbuf+50e-12} 0 {50e-9+ton-tbuf-50e-12} 0 {50e-9+ton-tbuf+50e-12} {vdd} {50e-9+toff-tbuf-50e-12} {vdd} {50e-9+toff-tbuf+50e-12} 0 {60e-9+ton-tbuf-50e-12} 0 {60e-9+ton-tbuf+50e-12} {vdd} {60e-9+toff-tbuf-50e-12} {vdd} {60e-9+toff-tbuf+50e-12} 0 {70e-9+ton-tbuf-50e-12} 0 {70e-9+ton-tbuf+50e-12} {vdd} {70e-9+toff-tbuf-50e-12} {vdd} {70e-9+toff-tbuf+50e-12} 0 {80e-9+ton-tbuf-50e-12} 0 {80e-9+ton-tbuf+50e-12} {vdd} {80e-9+toff-tbuf-50e-12} {vdd} {80e-9+toff-tbuf+50e-12} 0 {90e-9+ton-tbuf-50e-12} 0 {90e-9+ton-tbuf+50e-12} {vdd} {90e-9+toff-tbuf-50e-12} {vdd} {90e-9+toff-tbuf+50e-12} 0)
vsae sae_in 0 pwl(0 0 {20e-9+tsae-tbuf-50e-12} 0 {20e-9+tsae-tbuf+50e-12} {vdd} {20e-9+toff-tbuf-50e-12} {vdd} {20e-9+toff-tbuf+50e-12} 0 {40e-9+tsae-tbuf-50e-12} 0 {40e-9+tsae-tbuf+50e-12} {vdd} {40e-9+toff-tbuf-50e-12} {vdd} {40e-9+toff-tbuf+50e-12} 0 {60e-9+tsae-tbuf-50e-12} 0 {60e-9+tsae-tbuf+50e-12} {vdd} {60e-9+toff-tbuf-50e-12} {vdd} {60e-9+toff-tbuf+50e-12} 0 {80e-9+tsae-tbuf-50e-12} 0 {80e-9+tsae-tbuf+50e-12} {vdd} {80e-9+toff-tbuf-50e-12} {vdd} {80e-9+toff-tbuf+50e-12} 0 {90e-9+tsae-tbuf-50e-12} 0 {90e-9+tsae-tbuf+50e-12} {vdd} {90e-9+toff-tbuf-50e-12} {vdd} {90e-9+toff-tbuf+50e-12} 0)
vlat lat_in 0 pwl(0 0 {20e-9+tlat-tbuf-50e-12} 0 {20e-9+tlat-tbuf+50e-12} {vdd} {20e-9+toff-tbuf-50e-12} {vdd} {20e-9+toff-tbuf+50e-12} 0 {40e-9+tlat-tbuf-50e-12} 0 {40e-9+tlat-tbuf+50e-12} {vdd} {40e-9+toff-tbuf-50e-12} {vdd} {40e-9+toff-tbuf+50e-12} 0 {60e-9+tlat-tbuf-50e-12} 0 {60e-9+tlat-tbuf+50e-12} {vdd} {60e-9+toff-tbuf-50e-12} {vdd} {60e-9+toff-tbuf+50e-12} 0 {80e-9+tlat-tbuf-50e-12} 0 {80e-9+tlat-tbuf+50e-12} {vdd} {80e-9+toff-tbuf-50e-12} {vdd} {80e-9+toff-tbuf+50e-12} 0 {90e-9+tlat-tbuf-50e-12} 0 {90e-9+tlat-tbuf+50e-12} {vdd} {90e-9+toff-tbuf-50e-12} {vdd} {90e-9+toff-tbuf+50e-12} 0)
vwen wen_in 0 pwl(0 0 {10e-9+ton-tbuf-50e-12} 0 {10e-9+ton-tbuf+50e-12} {vdd} {10e-9+toff-tbuf-50e-12} {vdd} {10e-9+toff-tbuf+50e-12} 0 {30e-9+ton-tbuf-50e-12} 0 {30e-9+ton-tbuf+50e-12} {vdd} {30e-9+toff-tbuf-50e-12} {vdd} {30e-9+toff-tbuf+50e-12} 0 {50e-9+ton-tbuf-50e-12} 0 {50e-9+ton-tbuf+50e-12} {vdd} {50e-9+toff-tbuf-50e-12} {vdd} {50e-9+toff-tbuf+50e-12} 0 {70e-9+ton-tbuf-50e-12} 0 {70e-9+ton-tbuf+50e-12} {vdd} {70e-9+toff-tbuf-50e-12} {vdd} {70e-9+toff-tbuf+50e-12} 0)
vwl0 wl0_in 0 pwl(0 0 {10e-9+twl-tbufwl-50e-12} 0 {10e-9+twl-tbufwl+50e-12} {vdd} {10e-9+twlw-tbufwl-50e-12} {vdd} {10e-9+twlw-tbufwl+50e-12} 0 {20e-9+twl-tbufwl-50e-12} 0 {20e-9+twl-tbufwl+50e-12} {vdd} {20e-9+twlr-tbufwl-50e-12} {vdd} {20e-9+twlr-tbufwl+50e-12} 0 {30e-9+twl-tbufwl-50e-12} 0 {30e-9+twl-tbufwl+50e-12} {vdd} {30e-9+twlw-tbufwl-50e-12} {vdd} {30e-9+twlw-tbufwl+50e-12} 0 {40e-9+twl-tbufwl-50e-12} 0 {40e-9+twl-tbufwl+50e-12} {vdd} {40e-9+twlr-tbufwl-50e-12} {vdd} {40e-9+twlr-tbufwl+50e-12} 0 {90e-9+twl-tbufwl-50e-12} 0 {90e-9+twl-tbufwl+50e-12} {vdd} {90e-9+twlr-tbufwl-50e-12} {vdd} {90e-9+twlr-tbufwl+50e-12} 0)
vwl15 wl15_in 0 pwl(0 0 {50e-9+twl-tbufwl-50e-12} 0 {50e-9+twl-tbufwl+50e-12} {vdd} {50e-9+twlw-tbufwl-50e-12} {vdd} {50e-9+twlw-tbufwl+50e-12} 0 {60e-9+twl-tbufwl-50e-12} 0 {60e-9+twl-tbufwl+50e-12} {vdd} {60e-9+twlr-tbufwl-50e-12} {vdd} {60e-9+twlr-tbufwl+50e-12} 0 {70e-9+twl-tbufwl-50e-12} 0 {70e-9+twl-tbufwl+50e-12} {vdd} {70e-9+twlw-tbufwl-50e-12} {vdd} {70e-9+twlw-tbufwl+50e-12} 0 {80e-9+twl-tbufwl-50e-12} 0 {80e-9+twl-tbufwl+50e-12} {vdd} {80e-9+twlr-tbufwl-50e-12} {vdd} {80e-9+twlr-tbufwl+50e-12} 0)
vdr dr_in 0 pwl(0 0 {10.1e-9-50e-12} 0 {10.1e-9+50e-12} {vdd} {30.1e-9-50e-12} {vdd} {30.1e-9+50e-12} 0 {50.1e-9-50e-12} 0 {50.1e-9+50e-12} {vdd} {70.1e-9-50e-12} {vdd} {70.1e-9+50e-12} 0)
vhold hold_in 0 pwl(0 0 {thold-50e-12} 0 {thold+50e-12} {vdd})

* INITIAL STATE
* row plus column checkerboard, so every write flips its cell and Q starts low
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
.ic v(xdut.s)=0 v(xdut.sb)={vdd} v(xdut.xlat.x)=0 v(xdut.xlat.xb)={vdd}

.control
set num_threads=1
let vh = vsup/2
let vhi = 0.9*vsup
let vlo = 0.1*vsup

* The first pass runs the stimulus as drawn. Later passes move SAE earlier,
* with LAT at its closest, until a read fails.
let earliest_sae_ns = -1
let searching = 0
foreach sae_delay 0.3n 0.25n 0.2n 0.15n 0.1n 0.05n 0
  if searching eq 0
    let tstop = 100n
  else
    alterparam sae_d = $sae_delay
    alterparam lat_d = 0.15n
    reset
    let tstop = 90n
  end
  * reset drops the save list, so it is given for every pass
  save v(q) v(sae) v(wl0) v(wl15) v(xdut.s) v(xdut.sb) v(vddp) i(vvddp) i(vvdd)
  save v(bl0) v(blb0) v(bl3) v(blb3)
  save v(xr0c0.q) v(xr0c0.qb) v(xr15c3.q) v(xr15c3.qb)
  save @m.xdut.xconv.xpl.msky130_fd_pr__pfet_01v8[id] @m.xdut.xconv.xpr.msky130_fd_pr__pfet_01v8[id]
  save @m.xdut.xconv.xpl.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xconv.xpr.msky130_fd_pr__pfet_01v8[vds]
  save @m.xdut.xconv.xpl.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xconv.xpr.msky130_fd_pr__pfet_01v8[vdsat]
  tran 5p $&tstop 0 50p

  * CONVEYOR CURRENTS AND SATURATION MARGIN
  let cur_l = abs(@m.xdut.xconv.xpl.msky130_fd_pr__pfet_01v8[id])
  let cur_r = abs(@m.xdut.xconv.xpr.msky130_fd_pr__pfet_01v8[id])
  let sat_l = abs(@m.xdut.xconv.xpl.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xconv.xpl.msky130_fd_pr__pfet_01v8[vdsat])
  let sat_r = abs(@m.xdut.xconv.xpr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xconv.xpr.msky130_fd_pr__pfet_01v8[vdsat])

  * BIAS WITH NO CELL CURRENT
  meas tran bias_l find cur_l at=2.3n
  meas tran bias_r find cur_r at=2.3n
  meas tran head_l find sat_l at=2.3n
  meas tran head_r find sat_r at=2.3n
  let headroom = (head_l lt head_r)*head_l + (head_l ge head_r)*head_r

  * WRITES
  let writes_ok = 0
  let flip = 0
  foreach cyc 1 3 5 7
    let t0 = $cyc*10n
    let t9 = t0 + 9.5n
    let tw = -1
    let tq = -1
    let tqb = -1
    if $cyc lt 5
      meas tran tw when v(wl0)=vh rise=1 td=$&t0
      meas tran qend find v(xr0c0.q) at=$&t9
      if $cyc eq 1
        meas tran tq when v(xr0c0.q)=vhi rise=1 td=$&t0
        meas tran tqb when v(xr0c0.qb)=vlo fall=1 td=$&t0
      else
        meas tran tq when v(xr0c0.q)=vlo fall=1 td=$&t0
        meas tran tqb when v(xr0c0.qb)=vhi rise=1 td=$&t0
      end
    else
      meas tran tw when v(wl15)=vh rise=1 td=$&t0
      meas tran qend find v(xr15c3.q) at=$&t9
      if $cyc eq 5
        meas tran tq when v(xr15c3.q)=vhi rise=1 td=$&t0
        meas tran tqb when v(xr15c3.qb)=vlo fall=1 td=$&t0
      else
        meas tran tq when v(xr15c3.q)=vlo fall=1 td=$&t0
        meas tran tqb when v(xr15c3.qb)=vhi rise=1 td=$&t0
      end
    end
    let want = ($cyc eq 1) or ($cyc eq 5)
    let got = qend gt vh
    if (got eq want) and (tq gt t0) and (tqb gt t0) and (tw gt t0)
      let writes_ok = writes_ok + 1
      let tflip = (tq gt tqb)*tq + (tq le tqb)*tqb - tw
      let flip = (tflip gt flip)*tflip + (tflip le flip)*flip
    end
  end

  * READS
  * Every read returns the opposite of the read before it.
  let reads_ok = 0
  let q_delay = 0
  let diff_min = 1
  let sae_gap = 1
  let droop = 0
  foreach cyc 2 4 6 8 9
    let t0 = $cyc*10n
    let t9 = t0 + 9.5n
    let ts = -1
    let tw = -1
    let tqx = -1
    let want = ($cyc eq 2) or ($cyc eq 6) or ($cyc eq 9)
    if (t9 lt tstop) or (searching eq 0)
      if ($cyc lt 5) or ($cyc eq 9)
        meas tran tw when v(wl0)=vh rise=1 td=$&t0
      else
        meas tran tw when v(wl15)=vh rise=1 td=$&t0
      end
      meas tran ts when v(sae)=vh rise=1 td=$&t0
      let tb = ts - 20p
      meas tran qend find v(q) at=$&t9
      meas tran tqx when v(q)=vh cross=1 td=$&ts
      meas tran i_l find cur_l at=$&tb
      meas tran i_r find cur_r at=$&tb
      meas tran h_l find sat_l at=$&tb
      meas tran h_r find sat_r at=$&tb
      if $cyc lt 5
        meas tran b_t find v(bl0) at=$&tb
        meas tran b_c find v(blb0) at=$&tb
      else
        meas tran b_t find v(bl3) at=$&tb
        meas tran b_c find v(blb3) at=$&tb
      end
      meas tran b_p find v(vddp) at=$&tb
      * the last read is checked before HOLD rises
      if $cyc eq 9
        let t9 = t0 + 2.9n
        meas tran qend find v(q) at=$&t9
      end
      let got = qend gt vh
      if (got eq want) and (ts gt t0) and (tw gt t0) and (tqx gt ts)
        let reads_ok = reads_ok + 1
        let dq = tqx - ts
        let q_delay = (dq gt q_delay)*dq + (dq le q_delay)*q_delay
        let dif = (i_l - i_r)*(2*want - 1)
        let diff_min = (dif lt diff_min)*dif + (dif ge diff_min)*diff_min
        let hmin = (h_l lt h_r)*h_l + (h_l ge h_r)*h_r
        let headroom = (hmin lt headroom)*hmin + (hmin ge headroom)*headroom
        let gap = ts - tw
        let sae_gap = (gap lt sae_gap)*gap + (gap ge sae_gap)*sae_gap
        let dr_t = b_p - b_t
        let dr_c = b_p - b_c
        let droop = (dr_t gt droop)*dr_t + (dr_t le droop)*droop
        let droop = (dr_c gt droop)*dr_c + (dr_c le droop)*droop
      end
    end
  end

  * FIGURES
  if searching eq 0
    meas tran qheld find v(q) at=99n

    * ENERGY OF THE READ IN CYCLE 4
    * VDDP from the wordline to SAE and over the whole cycle, and VDD, which
    * carries the Q driver and the cells
    meas tran twl4 when v(wl0)=vh rise=1 td=40n
    meas tran tsae4 when v(sae)=vh rise=1 td=40n
    meas tran qwin integ i(vvddp) from=$&twl4 to=$&tsae4
    meas tran qcyc integ i(vvddp) from=40n to=50n
    meas tran qvdd integ i(vvdd) from=40n to=50n
    let window_fj = -qwin*vsup*1e15
    let read_fj = -qcyc*vsup*1e15
    let vdd_fj = -qvdd*vsup*1e15
    print window_fj read_fj vdd_fj
    let hold_ok = qheld lt vlo
    let q_delay_ns = q_delay*1e9
    let diff_ua = diff_min*1e6
    let headroom_mv = headroom*1e3
    let bias_ua = (bias_l + bias_r)/2*1e6
    let share_pct = bias_l/(bias_l + bias_r)*100
    let flip_ns = flip*1e9
    let sae_gap_ns = sae_gap*1e9
    let droop_mv = droop*1e3
    print reads_ok writes_ok hold_ok q_delay_ns diff_ua headroom_mv bias_ua share_pct flip_ns sae_gap_ns droop_mv
    if (reads_ok eq 5) and (writes_ok eq 4)
      let earliest_sae_ns = sae_gap_ns
    end
    let searching = 1
  else
    if (reads_ok eq 4) and (writes_ok eq 4)
      let earliest_sae_ns = sae_gap*1e9
    else
      break
    end
  end
end
print earliest_sae_ns
.endc
.end
