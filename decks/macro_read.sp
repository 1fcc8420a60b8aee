* Reduced macro read through its pins: a read 1, a read 0 and a read 1 of bit 0 on both ports
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/sram_1rw1r_32_256_8_sky130_reduced.spice
.param vdd=1.8
.param period=8n
.param slew=50p
.param load=6.89f
.temp 25

* Cycle k starts at the clock's rising ramp at tstart + (k - 1) period. Cycle 1 reads row 1 (bit 0
* holds 1), cycle 2 reads row 0 (0) and cycle 3 reads row 1 again; chip select is low throughout.
* Cycle 2's high phase is shift longer, so that the edge that starts a read shows by which delay holds.
.param tstart=0.2n
.param shift=0.5n
.param rise2={tstart+period+slew/2}
.param fall2={rise2+period/2+shift}
.param rise3={rise2+period+shift}
.param fall3={rise3+period/2}
.param rise4={rise3+period}
.param change2={tstart+period/2}
.param change3={change2+period+shift}
.param t_stop={rise4}
.param tmax=10p

* pins; the supply node is not named vdd, because ngspice reads a node named as a parameter
* in a long instance line as that parameter (a node "{vdd}" appeared in its place)
Vsupply supply 0 {vdd}
Vlow low 0 0
Vclk clk 0 pwl(0 0 {tstart} 0 {tstart+slew} {vdd} {change2} {vdd} {change2+slew} 0 {tstart+period} 0
+ {tstart+period+slew} {vdd} {change3} {vdd} {change3+slew} 0 {tstart+2*period+shift} 0
+ {tstart+2*period+shift+slew} {vdd} {change3+period} {vdd} {change3+period+slew} 0 {tstart+3*period+shift} 0
+ {tstart+3*period+shift+slew} {vdd})
Vcsb csb 0 0
Vrow row 0 pwl(0 {vdd} {change2} {vdd} {change2+slew} 0 {change3} 0 {change3+slew} {vdd})
Xmacro low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low row low
+ low low low low low low row low
+ csb csb supply clk clk
+ low low low low
+ nc0_31 nc0_30 nc0_29 nc0_28 nc0_27 nc0_26 nc0_25 nc0_24 nc0_23 nc0_22 nc0_21 nc0_20 nc0_19 nc0_18
+ nc0_17 nc0_16 nc0_15 nc0_14 nc0_13 nc0_12 nc0_11 nc0_10 nc0_9 nc0_8 nc0_7 nc0_6 nc0_5 nc0_4 nc0_3
+ nc0_2 nc0_1 dout0
+ nc1_31 nc1_30 nc1_29 nc1_28 nc1_27 nc1_26 nc1_25 nc1_24 nc1_23 nc1_22 nc1_21 nc1_20 nc1_19 nc1_18
+ nc1_17 nc1_16 nc1_15 nc1_14 nc1_13 nc1_12 nc1_11 nc1_10 nc1_9 nc1_8 nc1_7 nc1_6 nc1_5 nc1_4 nc1_3
+ nc1_2 nc1_1 dout1
+ supply 0 sram_1rw1r_32_256_8_sky130
Cload0 dout0 0 {load}
Cload1 dout1 0 {load}

* Store bit 0 on both rows, with the other column of the mux holding the opposite data.
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c0_q)=0
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c0_q_bar)={vdd}
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c0_q)={vdd}
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c0_q_bar)=0
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c1_q)={vdd}
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c1_q_bar)=0
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c1_q)=0
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c1_q_bar)={vdd}

* Bound the step at 10 ps: at 20 ps t moves by up to 3 ps and at 50 ps by 21 ps against 5 ps.
* Skip gmin stepping: its first attempt fails with a line that the run parser takes as an error, and
* source stepping finds the operating point.
.option gminsteps=0
* Start every kept bitline precharged. The operating point leaves them where its solution lands, and
* a first wordline onto low bitlines writes the accessed cell: at 5 stages it flipped row 1's 1.
.ic v(xmacro.bank0_bl0_0)={vdd} v(xmacro.bank0_br0_0)={vdd} v(xmacro.bank0_bl0_1)={vdd} v(xmacro.bank0_br0_1)={vdd}
.ic v(xmacro.bank0_bl1_0)={vdd} v(xmacro.bank0_br1_0)={vdd} v(xmacro.bank0_bl1_1)={vdd} v(xmacro.bank0_br1_1)={vdd}
.ic v(xmacro.rbl_bl0)={vdd} v(xmacro.rbl_bl1)={vdd} v(xmacro.bank0_rbl_br0_0)={vdd} v(xmacro.bank0_rbl_br1_1)={vdd}
.ic v(xmacro.bank0_port_data0_bl0_out_0)={vdd} v(xmacro.bank0_port_data0_br0_out_0)={vdd} v(xmacro.bank0_port_data1_bl1_out_0)={vdd} v(xmacro.bank0_port_data1_br1_out_0)={vdd}

.tran 10p {t_stop} 0 {tmax}

* which edge starts the read
.meas tran p0_wordline0 when v(xmacro.bank0_wl0_0)={vdd/2} rise=1 from={rise2}
.meas tran p0_wordline1 when v(xmacro.bank0_wl0_1)={vdd/2} rise=1 from={rise3}
.meas tran p1_wordline0 when v(xmacro.bank0_wl1_0)={vdd/2} rise=1 from={rise2}
.meas tran p1_wordline1 when v(xmacro.bank0_wl1_1)={vdd/2} rise=1 from={rise3}
.meas tran p0_wordline_after_fall_ps param='(p0_wordline0-fall2)*1e12'
.meas tran p0_wordline_after_rise_ps param='(p0_wordline0-rise2)*1e12'
.meas tran p1_wordline_after_fall_ps param='(p1_wordline0-fall2)*1e12'
.meas tran p1_wordline_after_rise_ps param='(p1_wordline0-rise2)*1e12'
.meas tran p0_read1_wordline_after_fall_ps param='(p0_wordline1-fall3)*1e12'
.meas tran p0_read1_wordline_after_rise_ps param='(p0_wordline1-rise3)*1e12'
.meas tran p1_read1_wordline_after_fall_ps param='(p1_wordline1-fall3)*1e12'
.meas tran p1_read1_wordline_after_rise_ps param='(p1_wordline1-rise3)*1e12'

* wordline enable's rise, for the replica deck's second simulation of t
.meas tran p0_wl_en_start when v(xmacro.wl_en0)={0.1*vdd} rise=1 from={rise2}
.meas tran p0_wl_en_end when v(xmacro.wl_en0)={0.9*vdd} rise=1 from={rise2}
.meas tran p1_wl_en_start when v(xmacro.wl_en1)={0.1*vdd} rise=1 from={rise2}
.meas tran p1_wl_en_end when v(xmacro.wl_en1)={0.9*vdd} rise=1 from={rise2}
.meas tran p0_wl_en_transition_ps param='(p0_wl_en_end-p0_wl_en_start)*1e12'
.meas tran p1_wl_en_transition_ps param='(p1_wl_en_end-p1_wl_en_start)*1e12'

* t from wordline 50% to sense enable 50%
.meas tran p0_sense0 when v(xmacro.s_en0)={vdd/2} rise=1 from={rise2}
.meas tran p0_sense1 when v(xmacro.s_en0)={vdd/2} rise=1 from={rise3}
.meas tran p1_sense0 when v(xmacro.s_en1)={vdd/2} rise=1 from={rise2}
.meas tran p1_sense1 when v(xmacro.s_en1)={vdd/2} rise=1 from={rise3}
.meas tran p0_read0_t_ps param='(p0_sense0-p0_wordline0)*1e12'
.meas tran p0_read1_t_ps param='(p0_sense1-p0_wordline1)*1e12'
.meas tran p1_read0_t_ps param='(p1_sense0-p1_wordline0)*1e12'
.meas tran p1_read1_t_ps param='(p1_sense1-p1_wordline1)*1e12'

* t's parts in the read 0: wordline to replica bitline 50%, the chain, and the sense enable gate
.meas tran p0_replica0 when v(xmacro.rbl_bl0)={vdd/2} fall=1 from={rise2}
.meas tran p0_delayed0 when v(xmacro.control0_rbl_bl_delay)={vdd/2} rise=1 from={rise2}
.meas tran p1_replica0 when v(xmacro.rbl_bl1)={vdd/2} fall=1 from={rise2}
.meas tran p1_delayed0 when v(xmacro.control1_rbl_bl_delay)={vdd/2} rise=1 from={rise2}
.meas tran p0_read0_replica_ps param='(p0_replica0-p0_wordline0)*1e12'
.meas tran p0_read0_chain_ps param='(p0_delayed0-p0_replica0)*1e12'
.meas tran p0_read0_enable_ps param='(p0_sense0-p0_delayed0)*1e12'
.meas tran p1_read0_replica_ps param='(p1_replica0-p1_wordline0)*1e12'
.meas tran p1_read0_chain_ps param='(p1_delayed0-p1_replica0)*1e12'
.meas tran p1_read0_enable_ps param='(p1_sense0-p1_delayed0)*1e12'

* bitline differential at the sense enable, toward the stored data
Bbitline0 bitline0 0 V=v(xmacro.bank0_br0_0)-v(xmacro.bank0_bl0_0)
Bbitline1 bitline1 0 V=v(xmacro.bank0_br1_0)-v(xmacro.bank0_bl1_0)
.meas tran p0_read0_sain find v(bitline0) when v(xmacro.s_en0)={vdd/2} rise=1 from={rise2}
.meas tran p1_read0_sain find v(bitline1) when v(xmacro.s_en1)={vdd/2} rise=1 from={rise2}
.meas tran p0_read0_sain_mv param='p0_read0_sain*1e3'
.meas tran p1_read0_sain_mv param='p1_read0_sain*1e3'

* dout: the read 0 falls after its cycle's rising edge, the read 1 rises after the falling edge
.meas tran p0_dout_fall when v(dout0)={vdd/2} fall=1 from={rise2}
.meas tran p0_dout_rise when v(dout0)={vdd/2} rise=1 from={rise3}
.meas tran p1_dout_fall when v(dout1)={vdd/2} fall=1 from={rise2}
.meas tran p1_dout_rise when v(dout1)={vdd/2} rise=1 from={rise3}
.meas tran p0_read0_from_rise_ps param='(p0_dout_fall-rise2)*1e12'
.meas tran p0_read0_from_fall_ps param='(p0_dout_fall-fall2)*1e12'
.meas tran p0_read1_access_ps param='(p0_dout_rise-fall3)*1e12'
.meas tran p1_read0_from_rise_ps param='(p1_dout_fall-rise2)*1e12'
.meas tran p1_read0_from_fall_ps param='(p1_dout_fall-fall2)*1e12'
.meas tran p1_read1_access_ps param='(p1_dout_rise-fall3)*1e12'
.meas tran p0_read1_sense_to_dout_ps param='(p0_dout_rise-p0_sense1)*1e12'
.meas tran p1_read1_sense_to_dout_ps param='(p1_dout_rise-p1_sense1)*1e12'
.meas tran p0_fall_start when v(dout0)={0.9*vdd} fall=1 from={rise2}
.meas tran p0_fall_end when v(dout0)={0.1*vdd} fall=1 from={rise2}
.meas tran p0_rise_start when v(dout0)={0.1*vdd} rise=1 from={rise3}
.meas tran p0_rise_end when v(dout0)={0.9*vdd} rise=1 from={rise3}
.meas tran p1_fall_start when v(dout1)={0.9*vdd} fall=1 from={rise2}
.meas tran p1_fall_end when v(dout1)={0.1*vdd} fall=1 from={rise2}
.meas tran p1_rise_start when v(dout1)={0.1*vdd} rise=1 from={rise3}
.meas tran p1_rise_end when v(dout1)={0.9*vdd} rise=1 from={rise3}
.meas tran p0_read0_transition_ps param='(p0_fall_end-p0_fall_start)*1e12'
.meas tran p0_read1_transition_ps param='(p0_rise_end-p0_rise_start)*1e12'
.meas tran p1_read0_transition_ps param='(p1_fall_end-p1_fall_start)*1e12'
.meas tran p1_read1_transition_ps param='(p1_rise_end-p1_rise_start)*1e12'

* precharge: p_en_bar low from the rising edge until the replica bitline has passed the chain
.meas tran p0_precharge_on0 when v(xmacro.p_en_bar0)={vdd/2} fall=1 from={rise2}
.meas tran p0_precharge_off0 when v(xmacro.p_en_bar0)={vdd/2} rise=1 from={rise2}
.meas tran p0_precharge_on1 when v(xmacro.p_en_bar0)={vdd/2} fall=1 from={rise3}
.meas tran p0_precharge_off1 when v(xmacro.p_en_bar0)={vdd/2} rise=1 from={rise3}
.meas tran p1_precharge_on0 when v(xmacro.p_en_bar1)={vdd/2} fall=1 from={rise2}
.meas tran p1_precharge_off0 when v(xmacro.p_en_bar1)={vdd/2} rise=1 from={rise2}
.meas tran p1_precharge_on1 when v(xmacro.p_en_bar1)={vdd/2} fall=1 from={rise3}
.meas tran p1_precharge_off1 when v(xmacro.p_en_bar1)={vdd/2} rise=1 from={rise3}
.meas tran p0_read0_precharge_ps param='(p0_precharge_off0-p0_precharge_on0)*1e12'
.meas tran p0_read1_precharge_ps param='(p0_precharge_off1-p0_precharge_on1)*1e12'
.meas tran p1_read0_precharge_ps param='(p1_precharge_off0-p1_precharge_on0)*1e12'
.meas tran p1_read1_precharge_ps param='(p1_precharge_off1-p1_precharge_on1)*1e12'

* data at the end of each read's cycle
.meas tran p0_end0 find v(dout0) at={rise3-20p}
.meas tran p0_end1 find v(dout0) at={rise4-10p}
.meas tran p1_end0 find v(dout1) at={rise3-20p}
.meas tran p1_end1 find v(dout1) at={rise4-10p}
.meas tran p0_read0_right param='(sgn(vdd/2-p0_end0)+1)/2'
.meas tran p0_read1_right param='(sgn(p0_end1-vdd/2)+1)/2'
.meas tran p1_read0_right param='(sgn(vdd/2-p1_end0)+1)/2'
.meas tran p1_read1_right param='(sgn(p1_end1-vdd/2)+1)/2'
.end
