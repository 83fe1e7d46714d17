flebit bitcell butterfly curves, hold and read
* ==============================================================================
* snm.sp  Open-loop butterfly curves for hold and read
* ==============================================================================

* ------------------------------------------------------------------------------
* Two half cells with the loop opened
* ------------------------------------------------------------------------------
Xleft  inleft  outleft  bl  wl vdd 0 flebit_halfcell
Xright inright outright blb wl vdd 0 flebit_halfcell

* ------------------------------------------------------------------------------
* Supply and drivers
* ------------------------------------------------------------------------------
Vdd    vdd    0 {vdd}

Vsweep insrc  0 0
Rinl   insrc  inleft  300
Rinr   insrc  inright 300

Vwl    wlsrc  0 {vdd}
Rwl    wlsrc  wl      300

Vbl    blsrc  0 {vdd}
Rbl    blsrc  bl      300
Rblb   blsrc  blb     300

.csparam supply={vdd}
.options reltol=1e-4
.save v(inleft) v(inright) v(outleft) v(outright) v(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* read, word line high and bit lines at the supply
dc vsweep 0 $&supply 1m
wrdata snm_read.txt v(inleft) v(outleft) v(inright) v(outright) v(vdd)

* hold, word line low
alter vwl dc = 0
dc vsweep 0 $&supply 1m
wrdata snm_hold.txt v(inleft) v(outleft) v(inright) v(outright) v(vdd)
.endc
.end
