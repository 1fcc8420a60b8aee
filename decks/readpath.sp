* Reduced read path of port 0: a read 0 and a read 1, each primed by a read of the opposite data
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell.spice
.include ../build/cells/sense_amp.spice
.include ../build/cells/precharge_0.spice
.include ../build/cells/single_level_column_mux.spice
.include ../build/cells/wordline_driver.spice
.include ../build/cells/sky130_fd_sc_hd__inv_1.spice
.include ../build/cells/sky130_fd_sc_hd__buf_4.spice
.param vdd=1.8
.param dual=1
.param strength=1
.param window0=1.8n
.param window1=1.8n
.param tprime=1n
.param tprecharge=1n
.param tlead=0.35n
.param tprobe=0.5n
.param tedge=50p
.temp 27

* cycle times
.param t_prime_off=0.2n
.param t_prime_wl={t_prime_off+50p}
.param t_prime_sense={t_prime_wl+tprime}
.param t_clock={t_prime_sense+0.3n}
.param t_read_off={t_clock+tprecharge}
.param t_read_wl={t_read_off-tlead}
.param t_stop={t_read_wl+max(window0,window1)+0.6n+tprobe}

* measured read's enables and loads
Xwl_1 wl_in 0 0 vdd vdd wl_1 sky130_fd_sc_hd__inv_1
Xwl_2 wl_1 0 0 vdd vdd wl_2 sky130_fd_sc_hd__inv_1
Xwl_buf wl_2 0 0 vdd vdd wl_en sky130_fd_sc_hd__buf_4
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
Xs0_1 s_in0 0 0 vdd vdd s0_1 sky130_fd_sc_hd__inv_1
Xs0_2 s0_1 0 0 vdd vdd s0_2 sky130_fd_sc_hd__inv_1
Xs0_buf s0_2 0 0 vdd vdd s_en0 sky130_fd_sc_hd__buf_4
Xs1_1 s_in1 0 0 vdd vdd s1_1 sky130_fd_sc_hd__inv_1
Xs1_2 s1_1 0 0 vdd vdd s1_2 sky130_fd_sc_hd__inv_1
Xs1_buf s1_2 0 0 vdd vdd s_en1 sky130_fd_sc_hd__buf_4
Vsense_low sense_low 0 {vdd-0.1}
Xamps0 vdd sense_low dout_load0 s_en0 vdd 0 sense_amp m=32
Xamps1 vdd sense_low dout_load1 s_en1 vdd 0 sense_amp m=32

* supply and control
Vdd vdd 0 {vdd}
Vwl_in wl_in 0 pwl(0 0 {t_read_wl} 0 {t_read_wl+tedge} {vdd})
Vs_in0 s_in0 0 pwl(0 0 {t_read_wl+window0} 0 {t_read_wl+window0+tedge} {vdd})
Vs_in1 s_in1 0 pwl(0 0 {t_read_wl+window1} 0 {t_read_wl+window1+tedge} {vdd})
Vprime_wl prime_wl 0 pwl(0 0 {t_prime_wl} 0 {t_prime_wl+tedge} {vdd} {t_clock} {vdd} {t_clock+tedge} 0)
Vprime_sense prime_sense 0 pwl(0 0 {t_prime_sense} 0 {t_prime_sense+tedge} {vdd} {t_clock} {vdd}
+ {t_clock+tedge} 0)
Vp_en_bar p_en_bar 0 pwl(0 0 {t_prime_off} 0 {t_prime_off+tedge} {vdd} {t_clock} {vdd} {t_clock+tedge} 0
+ {t_read_off} 0 {t_read_off+tedge} {vdd})
Vdec_a dec_a 0 pwl(0 0 {t_clock} 0 {t_clock+tedge} {vdd})
Vwl1_a wl1_a 0 pwl(0 0 {t_clock} 0 {t_clock+tedge} {vdd*dual})
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Ben0 en0 0 V=max(v(s_en0), v(prime_sense))
Ben1 en1 0 V=max(v(s_en1), v(prime_sense))

* rows a and b: drivers
Xdriver_a dec_a wl_en wl_a vdd 0 wordline_driver
Xdriver_b vdd prime_wl wl_b vdd 0 wordline_driver

* path 0 reads a 0
Xp0_c0_a p0_bl0 p0_br0 vdd vdd wl_a wl1_a vdd 0 sky130_fd_bd_sram__openram_dp_cell m={strength}
Xp0_c0_b p0_bl0 p0_br0 vdd vdd wl_b 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xp0_c1_a p0_bl1 p0_br1 vdd vdd wl_a wl1_a vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xp0_c1_b p0_bl1 p0_br1 vdd vdd wl_b 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xp0_pre0 p0_bl0 p0_br0 p_en_bar vdd precharge_0
Xp0_pre1 p0_bl1 p0_br1 p_en_bar vdd precharge_0
Xp0_mux0 p0_bl0 p0_br0 p0_bl_out p0_br_out sel0 0 single_level_column_mux
Xp0_mux1 p0_bl1 p0_br1 p0_bl_out p0_br_out sel1 0 single_level_column_mux
Xp0_sense p0_bl_out p0_br_out p0_dout en0 vdd 0 sense_amp

* path 1 reads a 1
Xp1_c0_a p1_bl0 p1_br0 vdd vdd wl_a wl1_a vdd 0 sky130_fd_bd_sram__openram_dp_cell m={strength}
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

* bitline slope
.meas tran wordline when v(wl_a)={vdd/2} rise=1 from={t_read_off}
.meas tran low0 when v(bitline0)={0.1*vdd} rise=1 from={t_read_off}
.meas tran high0 when v(bitline0)={0.3*vdd} rise=1 from={t_read_off}
.meas tran low1 when v(bitline1)={0.1*vdd} rise=1 from={t_read_off}
.meas tran high1 when v(bitline1)={0.3*vdd} rise=1 from={t_read_off}
.meas tran slope0_v_per_ns param='0.2*vdd/(high0-low0)*1e-9'
.meas tran slope1_v_per_ns param='0.2*vdd/(high1-low1)*1e-9'
.meas tran wordline_peak max v(wl_a) from={t_read_off} to={t_stop}
.meas tran wordline_high_v param='wordline_peak'

* window, V_SAin and verdict
.meas tran sense0 when v(s_en0)={vdd/2} rise=1 from={t_read_wl}
.meas tran sense1 when v(s_en1)={vdd/2} rise=1 from={t_read_wl}
.meas tran window0_ps param='(sense0-wordline)*1e12'
.meas tran window1_ps param='(sense1-wordline)*1e12'
.meas tran sain0 find v(bitline0) when v(s_en0)={vdd/2} rise=1 from={t_read_wl}
.meas tran sain1 find v(bitline1) when v(s_en1)={vdd/2} rise=1 from={t_read_wl}
.meas tran sain0_mv param='sain0*1e3'
.meas tran sain1_mv param='sain1*1e3'
.meas tran probe0_ps param='(t_stop-sense0)*1e12'
.meas tran probe1_ps param='(t_stop-sense1)*1e12'
.meas tran margin0 find v(latch0) at={t_stop-10p}
.meas tran margin1 find v(latch1) at={t_stop-10p}
.meas tran read0_right param='(sgn(margin0)+1)/2'
.meas tran read1_right param='(sgn(margin1)+1)/2'
.end
