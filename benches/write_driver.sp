* flebit write driver against a mismatched bitcell
* ==============================================================================
* write_driver.sp  real driver and row driver write one cell both ways
* ==============================================================================

.include ../spice/flebit_bitcell.spice
.include ../spice/flebit_column.spice

* ------------------------------------------------------------------------------
* Supply and control
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}

* Row selected from 1 to 5 ns and from 11 to 15 ns; precharge on between the writes
Vsel  sel_source  0 pwl(0 0 1n 0 1.08n {vdd} 5n {vdd} 5.08n 0 11n 0 11.08n {vdd} 15n {vdd} 15.08n 0)
Rsel  sel_source  sel 1k
Vpre  pre_source  0 pwl(0 {vdd} 6n {vdd} 6.08n 0 9n 0 9.08n {vdd})
Rpre  pre_source  pre_b 1k
Vwen  wen_source  0 pwl(0 0 1.5n 0 1.58n {vdd} 4.5n {vdd} 4.58n 0 11.5n 0 11.58n {vdd} 14.5n {vdd} 14.58n 0)
Rwen  wen_source  wen 1k
Vdata data_source 0 pwl(0 0 8n 0 8.08n {vdd})
Rdata data_source data 1k

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* The other 15 cells of the column are held by their wire and junction load only.
* SAE and RST_N stay low, so the sense amplifier is idle and reset and adds its
* input gates to the bitlines.
Xrow   sel sel wl vdd 0 flebit_row_driver
Xcell  bl blb wl vdd 0 flebit_bitcell
Xpre   bl blb pre_b vdd flebit_precharge
Xcol   bl blb data wen 0 0 q vdd vdd 0 flebit_column
Xwbl   bl  0 cparasitic c=10f
Xwblb  blb 0 cparasitic c=10f
Xwwl   wl  0 cparasitic c=7.2f

.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(bl)={vdd} v(blb)={vdd}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options method=gear reltol=1e-4
.save v(xcell.q) v(xcell.qb) v(bl) v(blb) v(vdd)
.tran 10p 18n 0 50p

.control
run
let half = v(vdd)[0] / 2
meas tran start_q find v(xcell.q) at=0.9n
meas tran start_qb find v(xcell.qb) at=0.9n
meas tran first_q find v(xcell.q) at=10n
meas tran second_q find v(xcell.q) at=17.5n
meas tran bitline_low max v(bl) from=2.2n to=4.4n
meas tran bitline_bar_low max v(blb) from=12.2n to=14.4n

* A cell that does not start resolved voids the run.
if abs(start_q - start_qb) < 1.8 * half
  echo "unresolved cell at the start: q $&start_q qb $&start_qb"
  quit 1
end

let flips_missed = 0
if first_q > half
  let flips_missed = flips_missed + 1
end
if second_q < half
  let flips_missed = flips_missed + 1
end
let low_mv = max(bitline_low, bitline_bar_low) * 1e3
print flips_missed low_mv
.endc
.end
