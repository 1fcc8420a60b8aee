* Read path of port 0 with its timer: one read 0 and one read 1, each at its own test window
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell.spice
.include ../build/cells/sense_amp.spice
.include ../build/cells/precharge_0.spice
.include ../build/cells/single_level_column_mux.spice
.include ../build/cells/wordline_driver.spice
.include ../build/cells/sky130_fd_sc_hd__clkinv_2.spice
.include ../build/cells/sky130_fd_sc_hd__dfxtp_1.spice
.include ../build/cells/sky130_fd_sc_hd__inv_1.spice
.include ../build/cells/sky130_fd_sc_hd__buf_4.spice
.param vdd=1.8
.param tprime=1n
.param tprecharge=1n
.param tlaunch=0.601n
.param tedge=50p
.temp 27

* cycle times
.param t_prime_off=0.2n
.param t_prime_wl={t_prime_off+50p}
.param t_prime_sense={t_prime_wl+tprime}
.param t_clock={t_prime_sense+0.3n}
.param t_read_off={t_clock+tprecharge}
.param t_launch={t_read_off-tlaunch}
* Stop 2.1 ns after precharge ends: the sense enables rise about 1.45 ns after it, so each latch
* is read 0.5 ns or more after its enable even 4 sigma late, as tprobe is in the threshold deck.
.param t_stop={t_read_off+2.1n}

* ==== test windows: written by idras validate --plan --corner tt_1v80_27C ====
* read 0: n = 48, trim 0.3125 fF on stage 2, nominal t 697.8 ps, sigma_t 25.5 ps, failure 0.300
* read 1: n = 48, trim 3.828 fF on stage 2, nominal t 727.9 ps, sigma_t 25.5 ps, failure 0.301
.param trim0=0.3125f
.param trim1=3.82812f
* wordline side, m = 2
Xw_1 q 0 0 vdd vdd w_1 sky130_fd_sc_hd__inv_1
Xw_2 w_1 0 0 vdd vdd w_2 sky130_fd_sc_hd__inv_1
Xw_buf w_2 0 0 vdd vdd wl_en sky130_fd_sc_hd__buf_4
* sense side of the read 0, n = 48, trim on stage 2
Xs0_1 q 0 0 vdd vdd s0_1 sky130_fd_sc_hd__inv_1
Xs0_2 s0_1 0 0 vdd vdd s0_2 sky130_fd_sc_hd__inv_1
Xs0_3 s0_2 0 0 vdd vdd s0_3 sky130_fd_sc_hd__inv_1
Xs0_4 s0_3 0 0 vdd vdd s0_4 sky130_fd_sc_hd__inv_1
Xs0_5 s0_4 0 0 vdd vdd s0_5 sky130_fd_sc_hd__inv_1
Xs0_6 s0_5 0 0 vdd vdd s0_6 sky130_fd_sc_hd__inv_1
Xs0_7 s0_6 0 0 vdd vdd s0_7 sky130_fd_sc_hd__inv_1
Xs0_8 s0_7 0 0 vdd vdd s0_8 sky130_fd_sc_hd__inv_1
Xs0_9 s0_8 0 0 vdd vdd s0_9 sky130_fd_sc_hd__inv_1
Xs0_10 s0_9 0 0 vdd vdd s0_10 sky130_fd_sc_hd__inv_1
Xs0_11 s0_10 0 0 vdd vdd s0_11 sky130_fd_sc_hd__inv_1
Xs0_12 s0_11 0 0 vdd vdd s0_12 sky130_fd_sc_hd__inv_1
Xs0_13 s0_12 0 0 vdd vdd s0_13 sky130_fd_sc_hd__inv_1
Xs0_14 s0_13 0 0 vdd vdd s0_14 sky130_fd_sc_hd__inv_1
Xs0_15 s0_14 0 0 vdd vdd s0_15 sky130_fd_sc_hd__inv_1
Xs0_16 s0_15 0 0 vdd vdd s0_16 sky130_fd_sc_hd__inv_1
Xs0_17 s0_16 0 0 vdd vdd s0_17 sky130_fd_sc_hd__inv_1
Xs0_18 s0_17 0 0 vdd vdd s0_18 sky130_fd_sc_hd__inv_1
Xs0_19 s0_18 0 0 vdd vdd s0_19 sky130_fd_sc_hd__inv_1
Xs0_20 s0_19 0 0 vdd vdd s0_20 sky130_fd_sc_hd__inv_1
Xs0_21 s0_20 0 0 vdd vdd s0_21 sky130_fd_sc_hd__inv_1
Xs0_22 s0_21 0 0 vdd vdd s0_22 sky130_fd_sc_hd__inv_1
Xs0_23 s0_22 0 0 vdd vdd s0_23 sky130_fd_sc_hd__inv_1
Xs0_24 s0_23 0 0 vdd vdd s0_24 sky130_fd_sc_hd__inv_1
Xs0_25 s0_24 0 0 vdd vdd s0_25 sky130_fd_sc_hd__inv_1
Xs0_26 s0_25 0 0 vdd vdd s0_26 sky130_fd_sc_hd__inv_1
Xs0_27 s0_26 0 0 vdd vdd s0_27 sky130_fd_sc_hd__inv_1
Xs0_28 s0_27 0 0 vdd vdd s0_28 sky130_fd_sc_hd__inv_1
Xs0_29 s0_28 0 0 vdd vdd s0_29 sky130_fd_sc_hd__inv_1
Xs0_30 s0_29 0 0 vdd vdd s0_30 sky130_fd_sc_hd__inv_1
Xs0_31 s0_30 0 0 vdd vdd s0_31 sky130_fd_sc_hd__inv_1
Xs0_32 s0_31 0 0 vdd vdd s0_32 sky130_fd_sc_hd__inv_1
Xs0_33 s0_32 0 0 vdd vdd s0_33 sky130_fd_sc_hd__inv_1
Xs0_34 s0_33 0 0 vdd vdd s0_34 sky130_fd_sc_hd__inv_1
Xs0_35 s0_34 0 0 vdd vdd s0_35 sky130_fd_sc_hd__inv_1
Xs0_36 s0_35 0 0 vdd vdd s0_36 sky130_fd_sc_hd__inv_1
Xs0_37 s0_36 0 0 vdd vdd s0_37 sky130_fd_sc_hd__inv_1
Xs0_38 s0_37 0 0 vdd vdd s0_38 sky130_fd_sc_hd__inv_1
Xs0_39 s0_38 0 0 vdd vdd s0_39 sky130_fd_sc_hd__inv_1
Xs0_40 s0_39 0 0 vdd vdd s0_40 sky130_fd_sc_hd__inv_1
Xs0_41 s0_40 0 0 vdd vdd s0_41 sky130_fd_sc_hd__inv_1
Xs0_42 s0_41 0 0 vdd vdd s0_42 sky130_fd_sc_hd__inv_1
Xs0_43 s0_42 0 0 vdd vdd s0_43 sky130_fd_sc_hd__inv_1
Xs0_44 s0_43 0 0 vdd vdd s0_44 sky130_fd_sc_hd__inv_1
Xs0_45 s0_44 0 0 vdd vdd s0_45 sky130_fd_sc_hd__inv_1
Xs0_46 s0_45 0 0 vdd vdd s0_46 sky130_fd_sc_hd__inv_1
Xs0_47 s0_46 0 0 vdd vdd s0_47 sky130_fd_sc_hd__inv_1
Xs0_48 s0_47 0 0 vdd vdd s0_48 sky130_fd_sc_hd__inv_1
Xs0_buf s0_48 0 0 vdd vdd s_en0 sky130_fd_sc_hd__buf_4
Ctrim0 s0_2 0 {trim0}
* sense side of the read 1, n = 48, trim on stage 2
Xs1_1 q 0 0 vdd vdd s1_1 sky130_fd_sc_hd__inv_1
Xs1_2 s1_1 0 0 vdd vdd s1_2 sky130_fd_sc_hd__inv_1
Xs1_3 s1_2 0 0 vdd vdd s1_3 sky130_fd_sc_hd__inv_1
Xs1_4 s1_3 0 0 vdd vdd s1_4 sky130_fd_sc_hd__inv_1
Xs1_5 s1_4 0 0 vdd vdd s1_5 sky130_fd_sc_hd__inv_1
Xs1_6 s1_5 0 0 vdd vdd s1_6 sky130_fd_sc_hd__inv_1
Xs1_7 s1_6 0 0 vdd vdd s1_7 sky130_fd_sc_hd__inv_1
Xs1_8 s1_7 0 0 vdd vdd s1_8 sky130_fd_sc_hd__inv_1
Xs1_9 s1_8 0 0 vdd vdd s1_9 sky130_fd_sc_hd__inv_1
Xs1_10 s1_9 0 0 vdd vdd s1_10 sky130_fd_sc_hd__inv_1
Xs1_11 s1_10 0 0 vdd vdd s1_11 sky130_fd_sc_hd__inv_1
Xs1_12 s1_11 0 0 vdd vdd s1_12 sky130_fd_sc_hd__inv_1
Xs1_13 s1_12 0 0 vdd vdd s1_13 sky130_fd_sc_hd__inv_1
Xs1_14 s1_13 0 0 vdd vdd s1_14 sky130_fd_sc_hd__inv_1
Xs1_15 s1_14 0 0 vdd vdd s1_15 sky130_fd_sc_hd__inv_1
Xs1_16 s1_15 0 0 vdd vdd s1_16 sky130_fd_sc_hd__inv_1
Xs1_17 s1_16 0 0 vdd vdd s1_17 sky130_fd_sc_hd__inv_1
Xs1_18 s1_17 0 0 vdd vdd s1_18 sky130_fd_sc_hd__inv_1
Xs1_19 s1_18 0 0 vdd vdd s1_19 sky130_fd_sc_hd__inv_1
Xs1_20 s1_19 0 0 vdd vdd s1_20 sky130_fd_sc_hd__inv_1
Xs1_21 s1_20 0 0 vdd vdd s1_21 sky130_fd_sc_hd__inv_1
Xs1_22 s1_21 0 0 vdd vdd s1_22 sky130_fd_sc_hd__inv_1
Xs1_23 s1_22 0 0 vdd vdd s1_23 sky130_fd_sc_hd__inv_1
Xs1_24 s1_23 0 0 vdd vdd s1_24 sky130_fd_sc_hd__inv_1
Xs1_25 s1_24 0 0 vdd vdd s1_25 sky130_fd_sc_hd__inv_1
Xs1_26 s1_25 0 0 vdd vdd s1_26 sky130_fd_sc_hd__inv_1
Xs1_27 s1_26 0 0 vdd vdd s1_27 sky130_fd_sc_hd__inv_1
Xs1_28 s1_27 0 0 vdd vdd s1_28 sky130_fd_sc_hd__inv_1
Xs1_29 s1_28 0 0 vdd vdd s1_29 sky130_fd_sc_hd__inv_1
Xs1_30 s1_29 0 0 vdd vdd s1_30 sky130_fd_sc_hd__inv_1
Xs1_31 s1_30 0 0 vdd vdd s1_31 sky130_fd_sc_hd__inv_1
Xs1_32 s1_31 0 0 vdd vdd s1_32 sky130_fd_sc_hd__inv_1
Xs1_33 s1_32 0 0 vdd vdd s1_33 sky130_fd_sc_hd__inv_1
Xs1_34 s1_33 0 0 vdd vdd s1_34 sky130_fd_sc_hd__inv_1
Xs1_35 s1_34 0 0 vdd vdd s1_35 sky130_fd_sc_hd__inv_1
Xs1_36 s1_35 0 0 vdd vdd s1_36 sky130_fd_sc_hd__inv_1
Xs1_37 s1_36 0 0 vdd vdd s1_37 sky130_fd_sc_hd__inv_1
Xs1_38 s1_37 0 0 vdd vdd s1_38 sky130_fd_sc_hd__inv_1
Xs1_39 s1_38 0 0 vdd vdd s1_39 sky130_fd_sc_hd__inv_1
Xs1_40 s1_39 0 0 vdd vdd s1_40 sky130_fd_sc_hd__inv_1
Xs1_41 s1_40 0 0 vdd vdd s1_41 sky130_fd_sc_hd__inv_1
Xs1_42 s1_41 0 0 vdd vdd s1_42 sky130_fd_sc_hd__inv_1
Xs1_43 s1_42 0 0 vdd vdd s1_43 sky130_fd_sc_hd__inv_1
Xs1_44 s1_43 0 0 vdd vdd s1_44 sky130_fd_sc_hd__inv_1
Xs1_45 s1_44 0 0 vdd vdd s1_45 sky130_fd_sc_hd__inv_1
Xs1_46 s1_45 0 0 vdd vdd s1_46 sky130_fd_sc_hd__inv_1
Xs1_47 s1_46 0 0 vdd vdd s1_47 sky130_fd_sc_hd__inv_1
Xs1_48 s1_47 0 0 vdd vdd s1_48 sky130_fd_sc_hd__inv_1
Xs1_buf s1_48 0 0 vdd vdd s_en1 sky130_fd_sc_hd__buf_4
Ctrim1 s1_2 0 {trim1}
* ==== end of test windows ====

* clock and flip-flop
Vdd vdd 0 {vdd}
Vclock clock 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+tedge} 0 {t_clock} 0 {t_clock+tedge} {vdd}
+ {t_launch} {vdd} {t_launch+tedge} 0)
Vdata data 0 pwl(0 0 {t_clock} 0 {t_clock+tedge} {vdd})
Xclock clock 0 0 vdd vdd clock_bar sky130_fd_sc_hd__clkinv_2
Xlaunch clock_bar data 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
* Start the flip-flop's slave latch with Q low: with Q alone set, the latch came up holding a 1,
* and the pulse it sent down the long sense chain reached the sense enable during precharge.
.ic v(q)=0 v(xlaunch.a_891_413#)=0 v(xlaunch.a_1059_315#)={vdd}

* wordline enable loads
Xidle_pb idle wl_en vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 m=127
Xidle_pa vdd 0 idle vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 m=127
Xidle_na idle 0 idle_tail 0 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=127
Xidle_nb idle_tail wl_en 0 0 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=127
* wordline enable's replica row
Xdummy_access dummy_node wl_en vdd 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=130
Xdummy_hold dummy_node 0 0 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=130
Xreplica_bl vdd wl_en 0 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15
Xreplica_br vdd wl_en vdd 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15
Xreplica_pass 0 wl_en 0 vdd sky130_fd_pr__special_pfet_latch W=0.14 L=0.08

* sense enable loads
Vsense_low sense_low 0 {vdd-0.1}
Xamps0 vdd sense_low dout_load0 s_en0 vdd 0 sense_amp m=32
Xamps1 vdd sense_low dout_load1 s_en1 vdd 0 sense_amp m=32

* priming and read control
Vprime_wl prime_wl 0 pwl(0 0 {t_prime_wl} 0 {t_prime_wl+tedge} {vdd} {t_clock} {vdd} {t_clock+tedge} 0)
Vprime_sense prime_sense 0 pwl(0 0 {t_prime_sense} 0 {t_prime_sense+tedge} {vdd} {t_clock} {vdd}
+ {t_clock+tedge} 0)
Vp_en_bar p_en_bar 0 pwl(0 0 {t_prime_off} 0 {t_prime_off+tedge} {vdd} {t_clock} {vdd} {t_clock+tedge} 0
+ {t_read_off} 0 {t_read_off+tedge} {vdd})
Vdec_a dec_a 0 pwl(0 0 {t_clock} 0 {t_clock+tedge} {vdd})
Vwl1_a wl1_a 0 pwl(0 0 {t_clock} 0 {t_clock+tedge} {vdd})
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Ben0 en0 0 V=max(v(s_en0), v(prime_sense))
Ben1 en1 0 V=max(v(s_en1), v(prime_sense))

* rows a and b: drivers
Xdriver_a dec_a wl_en wl_a vdd 0 wordline_driver
Xdriver_b vdd prime_wl wl_b vdd 0 wordline_driver

* path 0 reads a 0
Xp0_c0_a p0_bl0 p0_br0 vdd vdd wl_a wl1_a vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xp0_c0_b p0_bl0 p0_br0 vdd vdd wl_b 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xp0_c1_a p0_bl1 p0_br1 vdd vdd wl_a wl1_a vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xp0_c1_b p0_bl1 p0_br1 vdd vdd wl_b 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xp0_pre0 p0_bl0 p0_br0 p_en_bar vdd precharge_0
Xp0_pre1 p0_bl1 p0_br1 p_en_bar vdd precharge_0
Xp0_mux0 p0_bl0 p0_br0 p0_bl_out p0_br_out sel0 0 single_level_column_mux
Xp0_mux1 p0_bl1 p0_br1 p0_bl_out p0_br_out sel1 0 single_level_column_mux
Xp0_sense p0_bl_out p0_br_out p0_dout en0 vdd 0 sense_amp

* path 1 reads a 1
Xp1_c0_a p1_bl0 p1_br0 vdd vdd wl_a wl1_a vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xp1_c0_b p1_bl0 p1_br0 vdd vdd wl_b 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xp1_c1_a p1_bl1 p1_br1 vdd vdd wl_a wl1_a vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xp1_c1_b p1_bl1 p1_br1 vdd vdd wl_b 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xp1_pre0 p1_bl0 p1_br0 p_en_bar vdd precharge_0
Xp1_pre1 p1_bl1 p1_br1 p_en_bar vdd precharge_0
Xp1_mux0 p1_bl0 p1_br0 p1_bl_out p1_br_out sel0 0 single_level_column_mux
Xp1_mux1 p1_bl1 p1_br1 p1_bl_out p1_br_out sel1 0 single_level_column_mux
Xp1_sense p1_bl_out p1_br_out p1_dout en1 vdd 0 sense_amp

* stored data
.ic v(xp0_c0_a.q)=0 v(xp0_c0_a.q_bar)={vdd} v(xp0_c1_a.q)=0 v(xp0_c1_a.q_bar)={vdd}
.ic v(xp0_c0_b.q)={vdd} v(xp0_c0_b.q_bar)=0 v(xp0_c1_b.q)={vdd} v(xp0_c1_b.q_bar)=0
.ic v(xp0_c0_u.q)={vdd} v(xp0_c0_u.q_bar)=0 v(xp0_c1_u.q)={vdd} v(xp0_c1_u.q_bar)=0
.ic v(xp1_c0_a.q)={vdd} v(xp1_c0_a.q_bar)=0 v(xp1_c1_a.q)={vdd} v(xp1_c1_a.q_bar)=0
.ic v(xp1_c0_b.q)=0 v(xp1_c0_b.q_bar)={vdd} v(xp1_c1_b.q)=0 v(xp1_c1_b.q_bar)={vdd}
.ic v(xp1_c0_u.q)=0 v(xp1_c0_u.q_bar)={vdd} v(xp1_c1_u.q)=0 v(xp1_c1_u.q_bar)={vdd}
.ic v(xload_a.q)=0 v(xload_a.q_bar)={vdd} v(xload_b.q)={vdd} v(xload_b.q_bar)=0

* Keep the lumped cells last, so that writing them out cell by cell leaves every other device's
* mismatch draw unchanged.
Xload_a vdd vdd vdd vdd wl_a wl1_a vdd 0 sky130_fd_bd_sram__openram_dp_cell m=62
Xload_b vdd vdd vdd vdd wl_b 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell m=62
Xp0_c0_u p0_bl0 p0_br0 vdd vdd 0 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell m=126
Xp0_c1_u p0_bl1 p0_br1 vdd vdd 0 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell m=126
Xp1_c0_u p1_bl0 p1_br0 vdd vdd 0 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell m=126
Xp1_c1_u p1_bl1 p1_br1 vdd vdd 0 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell m=126

* bitline differential and latch
Bbitline0 bitline0 0 V=v(p0_br0)-v(p0_bl0)
Bbitline1 bitline1 0 V=v(p1_bl0)-v(p1_br0)
Blatch0 latch0 0 V=v(xp0_sense.dint_bar)-v(xp0_sense.dint)
Blatch1 latch1 0 V=v(xp1_sense.dint)-v(xp1_sense.dint_bar)

.tran 20p {t_stop}

* measured read's edges
.meas tran e_wordline when v(wl_a)={vdd/2} rise=1 from={t_read_off}
.meas tran e_sense0 when v(s_en0)={vdd/2} rise=1 from={t_launch}
.meas tran e_sense1 when v(s_en1)={vdd/2} rise=1 from={t_launch}

* quiet before the launch
.meas tran early0 max v(s_en0) from=0 to={t_launch}
.meas tran early1 max v(s_en1) from=0 to={t_launch}
.meas tran early_wl max v(wl_en) from=0 to={t_launch}
.meas tran quiet_before_launch_v param='max(max(early0,early1),early_wl)'

* t_wl2saen, V_SAin and verdict
.meas tran t_wl2saen0_ps param='(e_sense0-e_wordline)*1e12'
.meas tran t_wl2saen1_ps param='(e_sense1-e_wordline)*1e12'
.meas tran sain0 find v(bitline0) when v(s_en0)={vdd/2} rise=1 from={t_launch}
.meas tran sain1 find v(bitline1) when v(s_en1)={vdd/2} rise=1 from={t_launch}
.meas tran v_sain0_mv param='sain0*1e3'
.meas tran v_sain1_mv param='sain1*1e3'
.meas tran margin0 find v(latch0) at={t_stop-10p}
.meas tran margin1 find v(latch1) at={t_stop-10p}
.meas tran fail_read0 param='(1-sgn(margin0))/2'
.meas tran fail_read1 param='(1-sgn(margin1))/2'
.end
