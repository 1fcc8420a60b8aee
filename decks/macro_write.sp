* Reduced macro write through port 0's pins: bit 0 written 1 in row 0 and 0 in row 1, each read back
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* The reduced macro comes from signoff's cell list or from idras, which adds its include here.
.param vdd=1.8
.param period=8n
.param slew=50p
.param load=6.89f
.param hold=3n
.param settle=3n
.param tmax=10p
.temp 25

* Cycle k starts at the clock's rising ramp at tstart + (k - 1) (high + low): cycle 1 reads row 0,
* cycle 2 writes 1 into it and cycle 3 reads it; cycle 4 writes 0 into row 1 and cycle 5 reads it.
* Inputs move hold past the rising edge before their cycle, after port 0's flip-flops sample.
.param high={period/2}
.param low={period/2}
.param tstart=0.2n
.param rise2={tstart+high+low+slew/2}
.param fall2={rise2+high}
.param rise3={rise2+high+low}
.param rise4={rise3+high+low}
.param rise5={rise4+high+low}
.param rise6={rise5+high+low}
.param change2={tstart+hold}
.param change3={change2+high+low}
.param change4={change3+high+low}
.param change5={change4+high+low}
.param t_stop={rise6+settle}

* pins; the supply node is not named vdd, because ngspice reads a node named as a parameter
* in a long instance line as that parameter
Vsupply supply 0 {vdd}
Vlow low 0 0
Vclk clk 0 pulse(0 {vdd} {tstart} {slew} {slew} {high-slew} {high+low})
Vweb web 0 pwl(0 {vdd} {change2} {vdd} {change2+slew} 0 {change3} 0 {change3+slew} {vdd} {change4} {vdd}
+ {change4+slew} 0 {change5} 0 {change5+slew} {vdd})
Vdin din 0 pwl(0 {vdd} {change4} {vdd} {change4+slew} 0)
Vrow row 0 pwl(0 0 {change4} 0 {change4+slew} {vdd})
Xmacro low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low din
+ low low low low low low row low
+ low low low low low low low low
+ low supply web clk low
+ low low low supply
+ nc0_31 nc0_30 nc0_29 nc0_28 nc0_27 nc0_26 nc0_25 nc0_24 nc0_23 nc0_22 nc0_21 nc0_20 nc0_19 nc0_18
+ nc0_17 nc0_16 nc0_15 nc0_14 nc0_13 nc0_12 nc0_11 nc0_10 nc0_9 nc0_8 nc0_7 nc0_6 nc0_5 nc0_4 nc0_3
+ nc0_2 nc0_1 dout0
+ nc1_31 nc1_30 nc1_29 nc1_28 nc1_27 nc1_26 nc1_25 nc1_24 nc1_23 nc1_22 nc1_21 nc1_20 nc1_19 nc1_18
+ nc1_17 nc1_16 nc1_15 nc1_14 nc1_13 nc1_12 nc1_11 nc1_10 nc1_9 nc1_8 nc1_7 nc1_6 nc1_5 nc1_4 nc1_3
+ nc1_2 nc1_1 dout1
+ supply 0 sram_1rw1r_32_256_8_sky130
Cload0 dout0 0 {load}

* Store 0 in row 0 and 1 in row 1, so that each write flips its cell.
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c0_q)=0
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c0_q_bar)={vdd}
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c0_q)={vdd}
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c0_q_bar)=0

* Start every kept bitline precharged. The operating point leaves them where its solution lands, and
* a first wordline onto low bitlines writes the accessed cell: at 5 stages it flipped row 1's 1.
.ic v(xmacro.bank0_bl0_0)={vdd} v(xmacro.bank0_br0_0)={vdd} v(xmacro.bank0_bl0_1)={vdd} v(xmacro.bank0_br0_1)={vdd}
.ic v(xmacro.rbl_bl0)={vdd} v(xmacro.bank0_rbl_br0_0)={vdd} v(xmacro.bank0_port_data0_bl0_out_0)={vdd} v(xmacro.bank0_port_data0_br0_out_0)={vdd}

* Skip gmin stepping: its first attempt fails with a line that the run parser takes as an error, and
* source stepping finds the operating point. Solve with KLU, as in the arcs deck.
.option gminsteps=0 klu
.tran 10p {t_stop} 0 {tmax}

* the first write's w_en pulse, from the falling edge that starts it, and the precharge after it
.meas tran write_on when v(xmacro.w_en0)={vdd/2} rise=1 from={fall2}
.meas tran write_off when v(xmacro.w_en0)={vdd/2} fall=1 from={fall2}
.meas tran write_pulse_ps param='(write_off-write_on)*1e12'
.meas tran precharge_on when v(xmacro.p_en_bar0)={vdd/2} fall=1 from={rise3}
.meas tran precharge_off when v(xmacro.p_en_bar0)={vdd/2} rise=1 from={rise3}
.meas tran write_precharge_ps param='(precharge_off-precharge_on)*1e12'

* stored data at the end of each write's cycle, and dout at the end of each read's
.meas tran q1 find v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c0_q) at={rise3-10p}
.meas tran q0 find v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c0_q) at={rise5-10p}
.meas tran back1 find v(dout0) at={rise4-10p}
.meas tran back0 find v(dout0) at={rise6-10p}
.meas tran write1_stored param='(sgn(q1-vdd/2)+1)/2'
.meas tran write0_stored param='(sgn(vdd/2-q0)+1)/2'
.meas tran write1_read_back param='(sgn(back1-vdd/2)+1)/2'
.meas tran write0_read_back param='(sgn(vdd/2-back0)+1)/2'

* each cell at the end of the run, after its read, which a cycle check judges the write by
.meas tran kept1 find v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c0_q) at={t_stop-10p}
.meas tran kept0 find v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c0_q) at={t_stop-10p}
.meas tran write_right param='(sgn(kept1-vdd/2)+1)/2*(sgn(vdd/2-kept0)+1)/2'
.end
