* Reduced macro read arcs and cycle: each port reads 0, 1 and 0 of bit 0 from its own rows
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* The reduced macro comes from signoff's cell list or from idras, which adds its include here.
.param vdd=1.8
.param slew0=5p
.param slew1=5p
.param load0=6.89f
.param load1=6.89f
.param high0=4n
.param low0=4n
.param high1=4n
.param low1=4n
.param tprecharge=1n
.param tail=6n
.param sense_after=2n
.param hold=3n
.param tmax=10p
.temp 25

* Each port has its own clock: cycle 1 at 8 ns, then cycles 2 and 3 with the phases high and low.
* Edges are named by their 50% points: a and c rise, b and d fall. slew is the 10 to 90% time.
.param tstart=0.5n
.param ramp0={slew0/0.8}
.param ramp1={slew1/0.8}
.param a1={tstart}
.param b1={a1+4n}
.param a2={a1+8n}
.param b2={a2+high0}
.param a3={b2+low0}
.param b3={a3+high0}
.param a4={b3+low0}
.param c1={tstart}
.param d1={c1+4n}
.param c2={c1+8n}
.param d2={c2+high1}
.param c3={d2+low1}
.param d3={c3+high1}
.param c4={d3+low1}
* The arcs need the run up to cycle 3's dout fall; a cycle check sets t_stop past cycle 4's edge.
.param t_stop={max(a3,c3)+tail}

* pins; the supply node is not named vdd, because ngspice reads a node named as a parameter
* in a long instance line as that parameter
Vsupply supply 0 {vdd}
Vlow low 0 0
Vclk0 clk0 0 pwl(0 0 {a1-ramp0/2} 0 {a1+ramp0/2} {vdd} {b1-ramp0/2} {vdd} {b1+ramp0/2} 0
+ {a2-ramp0/2} 0 {a2+ramp0/2} {vdd} {b2-ramp0/2} {vdd} {b2+ramp0/2} 0
+ {a3-ramp0/2} 0 {a3+ramp0/2} {vdd} {b3-ramp0/2} {vdd} {b3+ramp0/2} 0
+ {a4-ramp0/2} 0 {a4+ramp0/2} {vdd})
Vclk1 clk1 0 pwl(0 0 {c1-ramp1/2} 0 {c1+ramp1/2} {vdd} {d1-ramp1/2} {vdd} {d1+ramp1/2} 0
+ {c2-ramp1/2} 0 {c2+ramp1/2} {vdd} {d2-ramp1/2} {vdd} {d2+ramp1/2} 0
+ {c3-ramp1/2} 0 {c3+ramp1/2} {vdd} {d3-ramp1/2} {vdd} {d3+ramp1/2} 0
+ {c4-ramp1/2} 0 {c4+ramp1/2} {vdd})

* Port 0 reads rows 0, 1 and 0 of column 0, port 1 rows 1, 0 and 1 of column 1, so that the two
* ports never share a cell or a bitline. Each row address moves hold past the rising edge before its
* cycle: port 0's flip-flops sample about 2 ns after clk0 rises, after the falling edge of a short high.
Vrow0 row0 0 pwl(0 0 {a1+hold} 0 {a1+hold+50p} {vdd} {a2+hold} {vdd} {a2+hold+50p} 0)
Vrow1 row1 0 pwl(0 {vdd} {c1+hold} {vdd} {c1+hold+50p} 0 {c2+hold} 0 {c2+hold+50p} {vdd})
Xmacro low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low row0 low
+ low low low low low low row1 supply
+ low low supply clk0 clk1
+ low low low low
+ nc0_31 nc0_30 nc0_29 nc0_28 nc0_27 nc0_26 nc0_25 nc0_24 nc0_23 nc0_22 nc0_21 nc0_20 nc0_19 nc0_18
+ nc0_17 nc0_16 nc0_15 nc0_14 nc0_13 nc0_12 nc0_11 nc0_10 nc0_9 nc0_8 nc0_7 nc0_6 nc0_5 nc0_4 nc0_3
+ nc0_2 nc0_1 dout0
+ nc1_31 nc1_30 nc1_29 nc1_28 nc1_27 nc1_26 nc1_25 nc1_24 nc1_23 nc1_22 nc1_21 nc1_20 nc1_19 nc1_18
+ nc1_17 nc1_16 nc1_15 nc1_14 nc1_13 nc1_12 nc1_11 nc1_10 nc1_9 nc1_8 nc1_7 nc1_6 nc1_5 nc1_4 nc1_3
+ nc1_2 nc1_1 dout1
+ supply 0 sram_1rw1r_32_256_8_sky130
Cload0 dout0 0 {load0}
Cload1 dout1 0 {load1}

* bit 0 holds 0 in (row 0, column 0) and (row 1, column 1), and 1 in the other two cells
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c0_q)=0
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c0_q_bar)={vdd}
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c0_q)={vdd}
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c0_q_bar)=0
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c1_q)={vdd}
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c1_q_bar)=0
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c1_q)=0
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c1_q_bar)={vdd}

* Start every kept bitline precharged, as in the macro's read deck.
.ic v(xmacro.bank0_bl0_0)={vdd} v(xmacro.bank0_br0_0)={vdd} v(xmacro.bank0_bl0_1)={vdd} v(xmacro.bank0_br0_1)={vdd}
.ic v(xmacro.bank0_bl1_0)={vdd} v(xmacro.bank0_br1_0)={vdd} v(xmacro.bank0_bl1_1)={vdd} v(xmacro.bank0_br1_1)={vdd}
.ic v(xmacro.rbl_bl0)={vdd} v(xmacro.rbl_bl1)={vdd} v(xmacro.bank0_rbl_br0_0)={vdd} v(xmacro.bank0_rbl_br1_1)={vdd}
.ic v(xmacro.bank0_port_data0_bl0_out_0)={vdd} v(xmacro.bank0_port_data0_br0_out_0)={vdd} v(xmacro.bank0_port_data1_bl1_out_0)={vdd} v(xmacro.bank0_port_data1_br1_out_0)={vdd}

* Solve with KLU: on this netlist a transient takes about a quarter less CPU, and the arcs move by
* under 3 ps. Skip gmin stepping, as in the macro's read deck.
.option gminsteps=0 klu
.tran 10p {t_stop} 0 {tmax}

* dout rises after cycle 2's falling edge (read 1) and falls after cycle 3's rising edge, when the
* precharge returns the amplifier to zero. The rise's 10% point is its last in the run, past the foot
* before the sense enable, even when a short cycle brings the rise after cycle 3's edge.
.meas tran p0_rise50 when v(dout0)={vdd/2} rise=1 from={b2}
.meas tran p0_rise10 when v(dout0)={0.1*vdd} rise=last from={b2} to={t_stop}
.meas tran p0_rise90 when v(dout0)={0.9*vdd} rise=1 from={b2}
.meas tran p0_fall50 when v(dout0)={vdd/2} fall=1 from={a3}
.meas tran p0_fall90 when v(dout0)={0.9*vdd} fall=1 from={a3}
.meas tran p0_fall10 when v(dout0)={0.1*vdd} fall=1 from={a3}
.meas tran p0_cell_rise_ps param='(p0_rise50-b2)*1e12'
.meas tran p0_rise_transition_ps param='(p0_rise90-p0_rise10)*1e12'
.meas tran p0_cell_fall_ps param='(p0_fall50-a3)*1e12'
.meas tran p0_fall_transition_ps param='(p0_fall10-p0_fall90)*1e12'
.meas tran p1_rise50 when v(dout1)={vdd/2} rise=1 from={d2}
.meas tran p1_rise10 when v(dout1)={0.1*vdd} rise=last from={d2} to={t_stop}
.meas tran p1_rise90 when v(dout1)={0.9*vdd} rise=1 from={d2}
.meas tran p1_fall50 when v(dout1)={vdd/2} fall=1 from={c3}
.meas tran p1_fall90 when v(dout1)={0.9*vdd} fall=1 from={c3}
.meas tran p1_fall10 when v(dout1)={0.1*vdd} fall=1 from={c3}
.meas tran p1_cell_rise_ps param='(p1_rise50-d2)*1e12'
.meas tran p1_rise_transition_ps param='(p1_rise90-p1_rise10)*1e12'
.meas tran p1_cell_fall_ps param='(p1_fall50-c3)*1e12'
.meas tran p1_fall_transition_ps param='(p1_fall10-p1_fall90)*1e12'

* t of the read 1, from wordline 50% to sense enable 50%
.meas tran p0_word2 when v(xmacro.bank0_wl0_1)={vdd/2} rise=1 from={b2}
.meas tran p0_sense2 when v(xmacro.s_en0)={vdd/2} rise=1 from={b2}
.meas tran p0_t_ps param='(p0_sense2-p0_word2)*1e12'
.meas tran p1_word2 when v(xmacro.bank0_wl1_0)={vdd/2} rise=1 from={d2}
.meas tran p1_sense2 when v(xmacro.s_en1)={vdd/2} rise=1 from={d2}
.meas tran p1_t_ps param='(p1_sense2-p1_word2)*1e12'

* A read is judged by what dout holds while its sense enable is above 90%, so that a check at a
* short cycle needs no crossing that a wrong read lacks. Each read's span starts sense_after past
* its falling edge: after the last read's sense enable has fallen and before its own rises.
Bgate0 gate0 0 V='1/(1+exp((0.9*vdd-v(xmacro.s_en0))/0.01))'
Bgate1 gate1 0 V='1/(1+exp((0.9*vdd-v(xmacro.s_en1))/0.01))'
Bdata0 data0 0 V='v(gate0)*v(dout0)/vdd'
Bdata1 data1 0 V='v(gate1)*v(dout1)/vdd'
Bprecharge0 precharge0 0 V='1/(1+exp((v(xmacro.p_en_bar0)-vdd/2)/0.01))'
Bprecharge1 precharge1 0 V='1/(1+exp((v(xmacro.p_en_bar1)-vdd/2)/0.01))'
.meas tran p0_gate2 integ v(gate0) from={b2+sense_after} to={b3+sense_after}
.meas tran p0_data2 integ v(data0) from={b2+sense_after} to={b3+sense_after}
.meas tran p0_gate3 integ v(gate0) from={min(b3+sense_after, t_stop-10p)} to={t_stop}
.meas tran p0_data3 integ v(data0) from={min(b3+sense_after, t_stop-10p)} to={t_stop}
.meas tran p1_gate2 integ v(gate1) from={d2+sense_after} to={d3+sense_after}
.meas tran p1_data2 integ v(data1) from={d2+sense_after} to={d3+sense_after}
.meas tran p1_gate3 integ v(gate1) from={min(d3+sense_after, t_stop-10p)} to={t_stop}
.meas tran p1_data3 integ v(data1) from={min(d3+sense_after, t_stop-10p)} to={t_stop}
.meas tran p0_sensed_read1_ps param='p0_gate2*1e12'
.meas tran p0_sensed_read0_ps param='p0_gate3*1e12'
.meas tran p1_sensed_read1_ps param='p1_gate2*1e12'
.meas tran p1_sensed_read0_ps param='p1_gate3*1e12'
.meas tran p0_read1_right param='(sgn(p0_gate2-1p)+1)/2*(sgn(p0_data2-p0_gate2/2)+1)/2'
.meas tran p0_read0_right param='(sgn(p0_gate3-1p)+1)/2*(sgn(p0_gate3/2-p0_data3)+1)/2'
.meas tran p1_read1_right param='(sgn(p1_gate2-1p)+1)/2*(sgn(p1_data2-p1_gate2/2)+1)/2'
.meas tran p1_read0_right param='(sgn(p1_gate3-1p)+1)/2*(sgn(p1_gate3/2-p1_data3)+1)/2'

* precharge before the read 0: p_en_bar's low time from cycle 3's rising edge
.meas tran p0_precharge3 integ v(precharge0) from={a3} to={min(a4, t_stop)}
.meas tran p1_precharge3 integ v(precharge1) from={c3} to={min(c4, t_stop)}
.meas tran p0_precharge_ps param='p0_precharge3*1e12'
.meas tran p1_precharge_ps param='p1_precharge3*1e12'

* a port works when both reads come out right after a precharge no shorter than the threshold deck's
.meas tran p0_works param='p0_read1_right*p0_read0_right*(sgn(p0_precharge3-tprecharge)+1)/2'
.meas tran p1_works param='p1_read1_right*p1_read0_right*(sgn(p1_precharge3-tprecharge)+1)/2'
.end
