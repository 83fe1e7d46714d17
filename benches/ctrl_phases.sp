* flebit_ctrl clock phases: reset, write, read, idle at 100 MHz
* ==============================================================================
* ctrl_phases.sp  Controller phase timing on transistors
* ==============================================================================

.include ../build/flow/flebit_ctrl_routed.spice

Vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* rising edges at 10 (reset), 20 (write), 30 (read) and 40 ns (idle), then stopped low
Vclk     clk_src    0 pwl(0 0 10n 0 10.08n {vdd} 15n {vdd} 15.08n 0 20n 0 20.08n {vdd} 25n {vdd} 25.08n 0
+ 30n 0 30.08n {vdd} 35n {vdd} 35.08n 0 40n 0 40.08n {vdd} 45n {vdd} 45.08n 0)
Vrst     rst_src    0 pwl(0 0 16n 0 16.08n {vdd})
Vce      ce_src     0 pwl(0 {vdd} 32n {vdd} 32.08n 0)
Vwe      we_src     0 pwl(0 {vdd} 22n {vdd} 22.08n 0)

* A = 0101 for the write, 1010 for the read, 0101 again in the idle cycle
Va_odd   a_odd_src  0 pwl(0 0 22n 0 22.08n {vdd} 32n {vdd} 32.08n 0)
Va_even  a_even_src 0 pwl(0 {vdd} 22n {vdd} 22.08n 0 32n 0 32.08n {vdd})

* D = 5555 for the write, then AAAA, which D_R must not take
Vd_odd   d_odd_src  0 pwl(0 0 22n 0 22.08n {vdd})
Vd_even  d_even_src 0 pwl(0 {vdd} 22n {vdd} 22.08n 0)

* input drivers
Xclk_buffer    clk    clk_src    vdd 0 sg13g2_buf_2
Xrst_buffer    rst_n  rst_src    vdd 0 sg13g2_buf_2
Xce_buffer     ce     ce_src     vdd 0 sg13g2_buf_2
Xwe_buffer     we     we_src     vdd 0 sg13g2_buf_2
Xa_odd_buffer  a_odd  a_odd_src  vdd 0 sg13g2_buf_2
Xa_even_buffer a_even a_even_src vdd 0 sg13g2_buf_2
Xd_odd_buffer  d_odd  d_odd_src  vdd 0 sg13g2_buf_2
Xd_even_buffer d_even d_even_src vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

Xdut clk rst_n ce we a_even a_odd a_even a_odd
+ d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd d_even d_odd
+ a_r0 a_r1 a_r2 a_r3
+ d_r0 d_r1 d_r2 d_r3 d_r4 d_r5 d_r6 d_r7 d_r8 d_r9 d_r10 d_r11 d_r12 d_r13 d_r14 d_r15
+ pre_b wl_en wen_col sae vdd 0 flebit_ctrl

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* precharge gates, column write gates and sense amplifier clocks with wire
Cpre     pre_b   0 60f
Cwen     wen_col 0 60f
Csae     sae     0 60f

* predecoder enables, with the stand-in NAND3 input below
Cwl      wl_en   0 8f

* predecoder inputs
Ca_r0    a_r0    0 10f
Ca_r1    a_r1    0 10f
Ca_r2    a_r2    0 10f
Ca_r3    a_r3    0 10f

* write driver inputs
Cd_r0    d_r0    0 5f
Cd_r1    d_r1    0 5f
Cd_r2    d_r2    0 5f
Cd_r3    d_r3    0 5f
Cd_r4    d_r4    0 5f
Cd_r5    d_r5    0 5f
Cd_r6    d_r6    0 5f
Cd_r7    d_r7    0 5f
Cd_r8    d_r8    0 5f
Cd_r9    d_r9    0 5f
Cd_r10   d_r10   0 5f
Cd_r11   d_r11   0 5f
Cd_r12   d_r12   0 5f
Cd_r13   d_r13   0 5f
Cd_r14   d_r14   0 5f
Cd_r15   d_r15   0 5f

* Stand-in predecoder of kit gates for outputs 01 and 10 of A_R1:A_R0. Its
* output load is set so that it takes the 0.6 ns budgeted for the predecoders
* at ss, 1.08 V, -40 C, and it then follows the corner like them.
Xaddress_inv0  a_r0_b a_r0          vdd 0     sg13g2_inv_1
Xaddress_inv1  a_r1_b a_r1          vdd 0     sg13g2_inv_1
Xselect_nand1  y1_b   a_r0 a_r1_b vdd vdd 0   sg13g2_nand3_1
Xselect_nand2  y2_b   a_r0_b a_r1 vdd vdd 0   sg13g2_nand3_1
Xselect_inv1   y1     y1_b          vdd 0     sg13g2_inv_1
Xselect_inv2   y2     y2_b          vdd 0     sg13g2_inv_1
Cy1            y1     0 85f
Cy2            y2     0 85f

* Stand-in enabled predecoder, row select and wordline driver, to time the
* wordline fall against PRE_B. Built of unit kit cells, it is slower than the
* custom row path, so the precharge margin it gives is pessimistic.
Xenable_nand   wl_sel_b wl_en vdd vdd vdd 0 sg13g2_nand3_1
Xenable_inv    wl_sel   wl_sel_b      vdd 0 sg13g2_inv_1
Xrow_nand      wl_b     wl_sel vdd    vdd 0 sg13g2_nand2_1
Xrow_driver    wl       wl_b          vdd 0 sg13g2_inv_4
Cwl_sel        wl_sel   0 12f
Cwordline      wl       0 20f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4
* The step is left to the truncation error under reltol 1e-4, with a 100 ps
* ceiling for the idle tail. Against a 10 ps limit no phase time or margin moved
* by more than 1.2 ps at ff and -40 C, for a third of the CPU time (run K1).
.save v(clk) v(pre_b) v(wl_en) v(wen_col) v(sae) v(a_r0) v(a_r1) v(a_r2) v(a_r3)
+ v(d_r0) v(d_r1) v(d_r14) v(y1) v(y2) v(wl) v(xdut.data_clock)
.tran 100p 60n 0 100p

* ------------------------------------------------------------------------------
* Write cycle
* ------------------------------------------------------------------------------

.meas tran clk_write_s when v(clk)='vdd/2' rise=1 td=19n
.meas tran clk_write_fall_s when v(clk)='vdd/2' fall=1 td=24n
.meas tran w_pre_off_s when v(pre_b)='vdd/2' rise=1 td=19n
.meas tran w_a_r0_s when v(a_r0)='vdd/2' rise=1 td=19n
.meas tran w_a_r2_s when v(a_r2)='vdd/2' rise=1 td=19n
.meas tran w_y1_s when v(y1)='vdd/2' rise=1 td=19n
.meas tran w_data_clock_s when v(xdut.data_clock)='vdd/2' rise=1 td=19n
.meas tran w_d_r0_s when v(d_r0)='vdd/2' rise=1 td=19n
.meas tran w_d_r14_s when v(d_r14)='vdd/2' rise=1 td=19n
.meas tran w_wl_en_rise_s when v(wl_en)='vdd/2' rise=1 td=19n
.meas tran w_wl_en_fall_s when v(wl_en)='vdd/2' fall=1 td=19n
.meas tran w_wen_col_rise_s when v(wen_col)='vdd/2' rise=1 td=19n
.meas tran w_wen_col_fall_s when v(wen_col)='vdd/2' fall=1 td=19n
.meas tran w_pre_on_s when v(pre_b)='vdd/2' fall=1 td=19n
.meas tran w_wl_low_s when v(wl)='0.1*vdd' fall=1 td=24n
.meas tran w_sae_max max v(sae) from=19n to=29n

.meas tran w_pre_off_ns param='(w_pre_off_s-clk_write_s)*1e9'
.meas tran w_a_r_valid_ns param='(max(w_a_r0_s,w_a_r2_s)-clk_write_s)*1e9'
.meas tran w_predecode_ns param='(w_y1_s-clk_write_s)*1e9'
.meas tran data_clock_ns param='(w_data_clock_s-clk_write_s)*1e9'
.meas tran d_r_valid_ns param='(max(w_d_r0_s,w_d_r14_s)-clk_write_s)*1e9'
.meas tran w_wl_en_rise_ns param='(w_wl_en_rise_s-clk_write_s)*1e9'
.meas tran wen_col_rise_ns param='(w_wen_col_rise_s-clk_write_s)*1e9'
.meas tran w_clk_fall_ns param='(clk_write_fall_s-clk_write_s)*1e9'
.meas tran w_wl_en_fall_ns param='(w_wl_en_fall_s-clk_write_s)*1e9'
.meas tran wen_col_fall_ns param='(w_wen_col_fall_s-clk_write_s)*1e9'
.meas tran w_pre_on_ns param='(w_pre_on_s-clk_write_s)*1e9'
.meas tran sae_on_write param='w_sae_max > vdd/2'

.meas tran w_pre_margin_ns param='(w_wl_en_rise_s-w_pre_off_s)*1e9'
.meas tran w_addr_margin_ns param='(w_wl_en_rise_s-w_y1_s)*1e9'
.meas tran data_margin_ns param='(w_wen_col_rise_s-max(w_d_r0_s,w_d_r14_s))*1e9'
.meas tran w_wl_off_margin_ns param='(w_pre_on_s-w_wl_low_s)*1e9'

* ------------------------------------------------------------------------------
* Read cycle
* ------------------------------------------------------------------------------

.meas tran clk_read_s when v(clk)='vdd/2' rise=1 td=29n
.meas tran clk_read_fall_s when v(clk)='vdd/2' fall=1 td=34n
.meas tran r_pre_off_s when v(pre_b)='vdd/2' rise=1 td=29n
.meas tran r_a_r0_s when v(a_r0)='vdd/2' fall=1 td=29n
.meas tran r_a_r1_s when v(a_r1)='vdd/2' rise=1 td=29n
.meas tran r_a_r2_s when v(a_r2)='vdd/2' fall=1 td=29n
.meas tran r_a_r3_s when v(a_r3)='vdd/2' rise=1 td=29n
.meas tran r_y1_s when v(y1)='vdd/2' fall=1 td=29n
.meas tran r_y2_s when v(y2)='vdd/2' rise=1 td=29n
.meas tran r_wl_en_rise_s when v(wl_en)='vdd/2' rise=1 td=29n
.meas tran r_wl_en_fall_s when v(wl_en)='vdd/2' fall=1 td=29n
.meas tran r_wl_low_s when v(wl)='0.1*vdd' fall=1 td=34n
.meas tran r_sae_rise_s when v(sae)='vdd/2' rise=1 td=29n
.meas tran r_sae_fall_s when v(sae)='vdd/2' fall=1 td=29n
.meas tran r_pre_on_s when v(pre_b)='vdd/2' fall=1 td=29n
.meas tran r_wen_col_max max v(wen_col) from=29n to=39n
.meas tran clk_after_read_s when v(clk)='vdd/2' rise=1 td=39n

.meas tran pre_off_ns param='(r_pre_off_s-clk_read_s)*1e9'
.meas tran a_r_valid_ns param='(max(max(r_a_r0_s,r_a_r1_s),max(r_a_r2_s,r_a_r3_s))-clk_read_s)*1e9'
.meas tran predecode_ns param='(max(r_y1_s,r_y2_s)-clk_read_s)*1e9'
.meas tran wl_en_rise_ns param='(r_wl_en_rise_s-clk_read_s)*1e9'
.meas tran clk_fall_ns param='(clk_read_fall_s-clk_read_s)*1e9'
.meas tran wl_en_fall_ns param='(r_wl_en_fall_s-clk_read_s)*1e9'
.meas tran sae_rise_ns param='(r_sae_rise_s-clk_read_s)*1e9'
.meas tran sae_fall_ns param='(r_sae_fall_s-clk_read_s)*1e9'
.meas tran wl_low_ns param='(r_wl_low_s-clk_read_s)*1e9'
.meas tran pre_on_ns param='(r_pre_on_s-clk_read_s)*1e9'
.meas tran wen_col_on_read param='r_wen_col_max > vdd/2'

.meas tran pre_margin_ns param='(r_wl_en_rise_s-r_pre_off_s)*1e9'
.meas tran addr_margin_ns param='(r_wl_en_rise_s-max(r_y1_s,r_y2_s))*1e9'
.meas tran wl_off_margin_ns param='(r_pre_on_s-r_wl_low_s)*1e9'

* sense amplifiers reset onto bitlines held by precharge, and settle before its release
.meas tran sae_reset_margin_ns param='(r_sae_fall_s-r_pre_on_s)*1e9'
.meas tran sae_end_margin_ns param='(clk_after_read_s-r_sae_fall_s)*1e9'

* ------------------------------------------------------------------------------
* Reset, idle cycle and standby
* ------------------------------------------------------------------------------

.meas tran rst_pre_max max v(pre_b) from=0 to=16n
.meas tran rst_wl_max max v(wl_en) from=0 to=16n
.meas tran rst_wen_max max v(wen_col) from=0 to=16n
.meas tran rst_sae_max max v(sae) from=0 to=16n
.meas tran rst_d_r_max max v(d_r0) from=0 to=16n
.meas tran idle_pre_max max v(pre_b) from=39n to=60n
.meas tran idle_wl_max max v(wl_en) from=39n to=60n
.meas tran idle_wen_max max v(wen_col) from=39n to=60n
.meas tran idle_sae_max max v(sae) from=40.5n to=60n

.meas tran reset_outputs_on param='(rst_pre_max > vdd/2) + (rst_wl_max > vdd/2) + (rst_wen_max > vdd/2) + (rst_sae_max > vdd/2) + (rst_d_r_max > vdd/2)'
.meas tran idle_outputs_on param='(idle_pre_max > vdd/2) + (idle_wl_max > vdd/2) + (idle_wen_max > vdd/2) + (idle_sae_max > vdd/2)'

* ------------------------------------------------------------------------------
* Register contents
* ------------------------------------------------------------------------------

* D_R must hold 5555 through the read and idle cycles while D is AAAA
.meas tran d_r0_read find v(d_r0) at=39n
.meas tran d_r1_read find v(d_r1) at=39n
.meas tran d_r0_standby find v(d_r0) at=59n
.meas tran d_r1_standby find v(d_r1) at=59n
.meas tran a_r0_read find v(a_r0) at=39n
.meas tran a_r1_read find v(a_r1) at=39n
.meas tran a_r0_idle find v(a_r0) at=59n
.meas tran a_r1_idle find v(a_r1) at=59n

.meas tran register_errors param='(d_r0_read < vdd/2) + (d_r1_read > vdd/2) + (d_r0_standby < vdd/2) + (d_r1_standby > vdd/2) + (a_r0_read > vdd/2) + (a_r1_read < vdd/2) + (a_r0_idle < vdd/2) + (a_r1_idle > vdd/2)'

.end
