flebit bitcell write margin, each bit line in turn
* ==============================================================================
* write.sp  Write trip point of the bitcell on each bit line
* ==============================================================================

.include spice/flebit_bitcell.spice

* side 1 writes Q low through BL, side 0 writes QB low through BLB
.param side=1

* ------------------------------------------------------------------------------
* Bitcell, supply and word line
* ------------------------------------------------------------------------------
Xcell bl blb wl vdd 0 flebit_bitcell

Vdd    vdd    0 {vdd}

Vwl    wlsrc  0 pwl(0 0 0.5n 0 0.6n {vdd})
Rwl    wlsrc  wl 300

* ------------------------------------------------------------------------------
* Bit line write drivers and column load
* ------------------------------------------------------------------------------
* The swept line falls over 200 ns so that the trip point is quasi-static.
Vbl    blsrc  0 pwl(0 {vdd} 3n {vdd} 203n {vdd*(1-side)})
Rbl    blsrc  bl  300
Cbl    bl     0   18f

Vblb   blbsrc 0 pwl(0 {vdd} 3n {vdd} 203n {vdd*side})
Rblb   blbsrc blb 300
Cblb   blb    0   18f

.ic v(xcell.q)={vdd*side} v(xcell.qb)={vdd*(1-side)}

.options method=gear reltol=1e-4
.save v(bl) v(blb) v(wl) v(xcell.q) v(xcell.qb) v(vdd)
* Saved from 0, so the held state is checked before the wordline rises.
.tran 20p 203n 0 50p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* side 1, BL swept
run
wrdata write_bl.txt v(bl) v(xcell.q) v(xcell.qb) v(wl) v(vdd)

* side 0, BLB swept on the same devices
alterparam side=0
reset
run
wrdata write_blb.txt v(blb) v(xcell.qb) v(xcell.q) v(wl) v(vdd)
.endc
.end
