* Timer: wordline and sense-enable chains of hd cells launched by one clock edge
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../build/cells/sky130_fd_sc_hd__clkinv_2.spice
.include ../build/cells/sky130_fd_sc_hd__dfxtp_1.spice
.include ../build/cells/sky130_fd_sc_hd__inv_1.spice
.include ../build/cells/sky130_fd_sc_hd__buf_4.spice
.include ../build/cells/wordline_driver.spice
.include ../build/cells/sense_amp.spice
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell.spice
.param vdd=1.8
.param tedge=50p
.temp 27

* clock and data
.param t_capture=0.1n
.param t_data=1.5n
.param t_launch=2n
.param t_stop={t_launch+2n}
Vdd vdd 0 {vdd}
Vclock clock 0 pwl(0 {vdd} {t_capture} {vdd} {t_capture+tedge} 0 {t_data-0.5n} 0 {t_data-0.5n+tedge} {vdd}
+ {t_launch} {vdd} {t_launch+tedge} 0)
Vdata data 0 pwl(0 0 {t_data} 0 {t_data+tedge} {vdd})
Xclock clock 0 0 vdd vdd clock_bar sky130_fd_sc_hd__clkinv_2
Xlaunch clock_bar data 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

* wordline side, m = 2
Xw2_1 q 0 0 vdd vdd w2_1 sky130_fd_sc_hd__inv_1
Xw2_2 w2_1 0 0 vdd vdd w2_2 sky130_fd_sc_hd__inv_1
Xw2_buf w2_2 0 0 vdd vdd wl_en_2 sky130_fd_sc_hd__buf_4

* sense side, n = 6
Xs6_1 q 0 0 vdd vdd s6_1 sky130_fd_sc_hd__inv_1
Xs6_2 s6_1 0 0 vdd vdd s6_2 sky130_fd_sc_hd__inv_1
Xs6_3 s6_2 0 0 vdd vdd s6_3 sky130_fd_sc_hd__inv_1
Xs6_4 s6_3 0 0 vdd vdd s6_4 sky130_fd_sc_hd__inv_1
Xs6_5 s6_4 0 0 vdd vdd s6_5 sky130_fd_sc_hd__inv_1
Xs6_6 s6_5 0 0 vdd vdd s6_6 sky130_fd_sc_hd__inv_1
Xs6_buf s6_6 0 0 vdd vdd s_en_6 sky130_fd_sc_hd__buf_4

* wordline side, m = 6
Xw6_1 q 0 0 vdd vdd w6_1 sky130_fd_sc_hd__inv_1
Xw6_2 w6_1 0 0 vdd vdd w6_2 sky130_fd_sc_hd__inv_1
Xw6_3 w6_2 0 0 vdd vdd w6_3 sky130_fd_sc_hd__inv_1
Xw6_4 w6_3 0 0 vdd vdd w6_4 sky130_fd_sc_hd__inv_1
Xw6_5 w6_4 0 0 vdd vdd w6_5 sky130_fd_sc_hd__inv_1
Xw6_6 w6_5 0 0 vdd vdd w6_6 sky130_fd_sc_hd__inv_1
Xw6_buf w6_6 0 0 vdd vdd wl_en_6 sky130_fd_sc_hd__buf_4

* sense side, n = 10
Xs10_1 q 0 0 vdd vdd s10_1 sky130_fd_sc_hd__inv_1
Xs10_2 s10_1 0 0 vdd vdd s10_2 sky130_fd_sc_hd__inv_1
Xs10_3 s10_2 0 0 vdd vdd s10_3 sky130_fd_sc_hd__inv_1
Xs10_4 s10_3 0 0 vdd vdd s10_4 sky130_fd_sc_hd__inv_1
Xs10_5 s10_4 0 0 vdd vdd s10_5 sky130_fd_sc_hd__inv_1
Xs10_6 s10_5 0 0 vdd vdd s10_6 sky130_fd_sc_hd__inv_1
Xs10_7 s10_6 0 0 vdd vdd s10_7 sky130_fd_sc_hd__inv_1
Xs10_8 s10_7 0 0 vdd vdd s10_8 sky130_fd_sc_hd__inv_1
Xs10_9 s10_8 0 0 vdd vdd s10_9 sky130_fd_sc_hd__inv_1
Xs10_10 s10_9 0 0 vdd vdd s10_10 sky130_fd_sc_hd__inv_1
Xs10_buf s10_10 0 0 vdd vdd s_en_10 sky130_fd_sc_hd__buf_4

* wordline enable loads
Xdriver_2 vdd wl_en_2 wordline_2 vdd 0 wordline_driver
Xrow_2 vdd vdd vdd vdd wordline_2 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell m=66
Xdriver_6 vdd wl_en_6 wordline_6 vdd 0 wordline_driver
Xrow_6 vdd vdd vdd vdd wordline_6 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell m=66

* Write the idle drivers' nand2_dec out device by device: signoff's deck defines the subckt again
* after its includes, and an m-multiplied instance of it fails there.
Xidle_2_pb idle_2 wl_en_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 m=127
Xidle_2_pa vdd 0 idle_2 vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 m=127
Xidle_2_na idle_2 0 idle_2_tail 0 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=127
Xidle_2_nb idle_2_tail wl_en_2 0 0 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=127
Xidle_6_pb idle_6 wl_en_6 vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 m=127
Xidle_6_pa vdd 0 idle_6 vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 m=127
Xidle_6_na idle_6 0 idle_6_tail 0 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=127
Xidle_6_nb idle_6_tail wl_en_6 0 0 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=127

* wordline enable's replica row
Xdummy_2_access dummy_2_node wl_en_2 vdd 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=130
Xdummy_2_hold dummy_2_node 0 0 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=130
Xreplica_2_bl vdd wl_en_2 0 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15
Xreplica_2_br vdd wl_en_2 vdd 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15
Xreplica_2_pass 0 wl_en_2 0 vdd sky130_fd_pr__special_pfet_latch W=0.14 L=0.08
Xdummy_6_access dummy_6_node wl_en_6 vdd 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=130
Xdummy_6_hold dummy_6_node 0 0 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=130
Xreplica_6_bl vdd wl_en_6 0 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15
Xreplica_6_br vdd wl_en_6 vdd 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15
Xreplica_6_pass 0 wl_en_6 0 vdd sky130_fd_pr__special_pfet_latch W=0.14 L=0.08

* sense enable loads
Vsense_low sense_low 0 {vdd-0.1}
Xamps_6 vdd sense_low dout_6 s_en_6 vdd 0 sense_amp m=32
Xamps_10 vdd sense_low dout_10 s_en_10 vdd 0 sense_amp m=32

* Keep the step at 5 ps: against a 1 ps step it moves a stage delay by under 0.3 ps, where a
* 10 ps step moved them by 0.65 ps rms.
.tran 5p {t_stop}

* edges after the launch
.meas tran e_clock when v(clock_bar)={vdd/2} cross=1 from={t_launch}
.meas tran e_q when v(q)={vdd/2} cross=1 from={t_launch}
.meas tran e_w2_1 when v(w2_1)={vdd/2} cross=1 from={t_launch}
.meas tran e_w2_2 when v(w2_2)={vdd/2} cross=1 from={t_launch}
.meas tran e_s6_1 when v(s6_1)={vdd/2} cross=1 from={t_launch}
.meas tran e_s6_2 when v(s6_2)={vdd/2} cross=1 from={t_launch}
.meas tran e_s6_3 when v(s6_3)={vdd/2} cross=1 from={t_launch}
.meas tran e_s6_4 when v(s6_4)={vdd/2} cross=1 from={t_launch}
.meas tran e_s6_5 when v(s6_5)={vdd/2} cross=1 from={t_launch}
.meas tran e_s6_6 when v(s6_6)={vdd/2} cross=1 from={t_launch}
.meas tran e_w6_1 when v(w6_1)={vdd/2} cross=1 from={t_launch}
.meas tran e_w6_2 when v(w6_2)={vdd/2} cross=1 from={t_launch}
.meas tran e_w6_3 when v(w6_3)={vdd/2} cross=1 from={t_launch}
.meas tran e_w6_4 when v(w6_4)={vdd/2} cross=1 from={t_launch}
.meas tran e_w6_5 when v(w6_5)={vdd/2} cross=1 from={t_launch}
.meas tran e_w6_6 when v(w6_6)={vdd/2} cross=1 from={t_launch}
.meas tran e_s10_1 when v(s10_1)={vdd/2} cross=1 from={t_launch}
.meas tran e_s10_2 when v(s10_2)={vdd/2} cross=1 from={t_launch}
.meas tran e_s10_3 when v(s10_3)={vdd/2} cross=1 from={t_launch}
.meas tran e_s10_4 when v(s10_4)={vdd/2} cross=1 from={t_launch}
.meas tran e_s10_5 when v(s10_5)={vdd/2} cross=1 from={t_launch}
.meas tran e_s10_6 when v(s10_6)={vdd/2} cross=1 from={t_launch}
.meas tran e_s10_7 when v(s10_7)={vdd/2} cross=1 from={t_launch}
.meas tran e_s10_8 when v(s10_8)={vdd/2} cross=1 from={t_launch}
.meas tran e_s10_9 when v(s10_9)={vdd/2} cross=1 from={t_launch}
.meas tran e_s10_10 when v(s10_10)={vdd/2} cross=1 from={t_launch}
.meas tran e_wl_en_2 when v(wl_en_2)={vdd/2} cross=1 from={t_launch}
.meas tran e_wordline_2 when v(wordline_2)={vdd/2} cross=1 from={t_launch}
.meas tran e_s_en_6 when v(s_en_6)={vdd/2} cross=1 from={t_launch}
.meas tran e_wl_en_6 when v(wl_en_6)={vdd/2} cross=1 from={t_launch}
.meas tran e_wordline_6 when v(wordline_6)={vdd/2} cross=1 from={t_launch}
.meas tran e_s_en_10 when v(s_en_10)={vdd/2} cross=1 from={t_launch}

* delays in ps
.meas tran clock_to_q_ps param='(e_q-e_clock)*1e12'
.meas tran stage_w2_1_ps param='(e_w2_1-e_q)*1e12'
.meas tran stage_w2_2_ps param='(e_w2_2-e_w2_1)*1e12'
.meas tran stage_s6_1_ps param='(e_s6_1-e_q)*1e12'
.meas tran stage_s6_2_ps param='(e_s6_2-e_s6_1)*1e12'
.meas tran stage_s6_3_ps param='(e_s6_3-e_s6_2)*1e12'
.meas tran stage_s6_4_ps param='(e_s6_4-e_s6_3)*1e12'
.meas tran stage_s6_5_ps param='(e_s6_5-e_s6_4)*1e12'
.meas tran stage_s6_6_ps param='(e_s6_6-e_s6_5)*1e12'
.meas tran stage_w6_1_ps param='(e_w6_1-e_q)*1e12'
.meas tran stage_w6_2_ps param='(e_w6_2-e_w6_1)*1e12'
.meas tran stage_w6_3_ps param='(e_w6_3-e_w6_2)*1e12'
.meas tran stage_w6_4_ps param='(e_w6_4-e_w6_3)*1e12'
.meas tran stage_w6_5_ps param='(e_w6_5-e_w6_4)*1e12'
.meas tran stage_w6_6_ps param='(e_w6_6-e_w6_5)*1e12'
.meas tran stage_s10_1_ps param='(e_s10_1-e_q)*1e12'
.meas tran stage_s10_2_ps param='(e_s10_2-e_s10_1)*1e12'
.meas tran stage_s10_3_ps param='(e_s10_3-e_s10_2)*1e12'
.meas tran stage_s10_4_ps param='(e_s10_4-e_s10_3)*1e12'
.meas tran stage_s10_5_ps param='(e_s10_5-e_s10_4)*1e12'
.meas tran stage_s10_6_ps param='(e_s10_6-e_s10_5)*1e12'
.meas tran stage_s10_7_ps param='(e_s10_7-e_s10_6)*1e12'
.meas tran stage_s10_8_ps param='(e_s10_8-e_s10_7)*1e12'
.meas tran stage_s10_9_ps param='(e_s10_9-e_s10_8)*1e12'
.meas tran stage_s10_10_ps param='(e_s10_10-e_s10_9)*1e12'
.meas tran driver_w2_ps param='(e_wl_en_2-e_w2_2)*1e12'
.meas tran driver_s6_ps param='(e_s_en_6-e_s6_6)*1e12'
.meas tran wordline_driver_2_ps param='(e_wordline_2-e_wl_en_2)*1e12'
.meas tran driver_w6_ps param='(e_wl_en_6-e_w6_6)*1e12'
.meas tran driver_s10_ps param='(e_s_en_10-e_s10_10)*1e12'
.meas tran wordline_driver_6_ps param='(e_wordline_6-e_wl_en_6)*1e12'

* windows of each pair
.meas tran window_2_6_ps param='(e_s_en_6-e_wordline_2)*1e12'
.meas tran enables_2_6_ps param='(e_s_en_6-e_wl_en_2)*1e12'
.meas tran window_6_10_ps param='(e_s_en_10-e_wordline_6)*1e12'
.meas tran enables_6_10_ps param='(e_s_en_10-e_wl_en_6)*1e12'

* mean inv_1-driven stage delay
.meas tran stage_mean_ps param='((e_w2_2-e_w2_1)+(e_s6_6-e_s6_1)+(e_w6_6-e_w6_1)+(e_s10_10-e_s10_1))/20*1e12'

* enable edge rates
.meas tran wl_en_2_low when v(wl_en_2)={0.1*vdd} rise=1 from={t_launch}
.meas tran wl_en_2_high when v(wl_en_2)={0.9*vdd} rise=1 from={t_launch}
.meas tran wl_en_2_rise_ps param='(wl_en_2_high-wl_en_2_low)*1e12'
.meas tran s_en_6_low when v(s_en_6)={0.1*vdd} rise=1 from={t_launch}
.meas tran s_en_6_high when v(s_en_6)={0.9*vdd} rise=1 from={t_launch}
.meas tran s_en_6_rise_ps param='(s_en_6_high-s_en_6_low)*1e12'
.meas tran wl_en_6_low when v(wl_en_6)={0.1*vdd} rise=1 from={t_launch}
.meas tran wl_en_6_high when v(wl_en_6)={0.9*vdd} rise=1 from={t_launch}
.meas tran wl_en_6_rise_ps param='(wl_en_6_high-wl_en_6_low)*1e12'
.meas tran s_en_10_low when v(s_en_10)={0.1*vdd} rise=1 from={t_launch}
.meas tran s_en_10_high when v(s_en_10)={0.9*vdd} rise=1 from={t_launch}
.meas tran s_en_10_rise_ps param='(s_en_10_high-s_en_10_low)*1e12'

.end
