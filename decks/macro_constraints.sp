* Reduced macro setup and hold: one clock edge captures each input, then the access is judged
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* The reduced macro comes from signoff's cell list or from idras, which adds its include here.
.param vdd=1.8
.param related0=200p
.param related1=200p
.param constrained0=1.25p
.param constrained1=1.25p
.param edge0=325p
.param edge1=325p
.param run0=1
.param run1=0
.param high=4n
.param tail=4062.5p
.param load=6.89f
.param tmax=10p
.temp 25

* Each input moves once, from its from level to its to level, with its 50% point at its at time;
* an at past the run leaves it still. Port 0 reads column 0 and port 1 column 1, each on row
* addr[1], and the row r of each column holds r.
.param csb0_from=0
.param csb0_to=0
.param csb0_at=1u
.param web0_from=1
.param web0_to=1
.param web0_at=1u
.param addr0_from=0
.param addr0_to=1
.param addr0_at=2.3n
.param din0_from=0
.param din0_to=0
.param din0_at=1u
.param wmask0_from=1
.param wmask0_to=1
.param wmask0_at=1u
.param csb1_from=1
.param csb1_to=1
.param csb1_at=1u
.param addr1_from=0
.param addr1_to=0
.param addr1_at=1u

* what each port's access must do: sense fires the sense enable and dout reads dout; each cell of
* its column ends at end_r0 and end_r1
.param p0_sense=1
.param p0_dout=1
.param p0_end_r0=0
.param p0_end_r1=1
.param p1_sense=0
.param p1_dout=0
.param p1_end_r0=0
.param p1_end_r1=1
.param t_stop={max(edge0, edge1)+high+tail}

* pins; the supply node is not named vdd, because ngspice reads a node named as a parameter
* in a long instance line as that parameter
Vsupply supply 0 {vdd}
Vlow low 0 0
.param clock0={related0/0.8}
.param clock1={related1/0.8}
.param data0={constrained0/0.8}
.param data1={constrained1/0.8}
Vclk0 clk0 0 pwl(0 0 {edge0-clock0/2} 0 {edge0+clock0/2} {vdd*run0} {edge0+high-clock0/2} {vdd*run0}
+ {edge0+high+clock0/2} 0)
Vclk1 clk1 0 pwl(0 0 {edge1-clock1/2} 0 {edge1+clock1/2} {vdd*run1} {edge1+high-clock1/2} {vdd*run1}
+ {edge1+high+clock1/2} 0)
Vcsb0 csb0 0 pwl(0 {vdd*csb0_from} {csb0_at-data0/2} {vdd*csb0_from} {csb0_at+data0/2} {vdd*csb0_to})
Vweb0 web0 0 pwl(0 {vdd*web0_from} {web0_at-data0/2} {vdd*web0_from} {web0_at+data0/2} {vdd*web0_to})
Vaddr0 addr0 0 pwl(0 {vdd*addr0_from} {addr0_at-data0/2} {vdd*addr0_from} {addr0_at+data0/2} {vdd*addr0_to})
Vdin0 din0 0 pwl(0 {vdd*din0_from} {din0_at-data0/2} {vdd*din0_from} {din0_at+data0/2} {vdd*din0_to})
Vwmask0 wmask0 0 pwl(0 {vdd*wmask0_from} {wmask0_at-data0/2} {vdd*wmask0_from} {wmask0_at+data0/2}
+ {vdd*wmask0_to})
Vcsb1 csb1 0 pwl(0 {vdd*csb1_from} {csb1_at-data1/2} {vdd*csb1_from} {csb1_at+data1/2} {vdd*csb1_to})
Vaddr1 addr1 0 pwl(0 {vdd*addr1_from} {addr1_at-data1/2} {vdd*addr1_from} {addr1_at+data1/2} {vdd*addr1_to})
Xmacro low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low din0
+ low low low low low low addr0 low
+ low low low low low low addr1 supply
+ csb0 csb1 web0 clk0 clk1
+ low low low wmask0
+ nc0_31 nc0_30 nc0_29 nc0_28 nc0_27 nc0_26 nc0_25 nc0_24 nc0_23 nc0_22 nc0_21 nc0_20 nc0_19 nc0_18
+ nc0_17 nc0_16 nc0_15 nc0_14 nc0_13 nc0_12 nc0_11 nc0_10 nc0_9 nc0_8 nc0_7 nc0_6 nc0_5 nc0_4 nc0_3
+ nc0_2 nc0_1 dout0
+ nc1_31 nc1_30 nc1_29 nc1_28 nc1_27 nc1_26 nc1_25 nc1_24 nc1_23 nc1_22 nc1_21 nc1_20 nc1_19 nc1_18
+ nc1_17 nc1_16 nc1_15 nc1_14 nc1_13 nc1_12 nc1_11 nc1_10 nc1_9 nc1_8 nc1_7 nc1_6 nc1_5 nc1_4 nc1_3
+ nc1_2 nc1_1 dout1
+ supply 0 sram_1rw1r_32_256_8_sky130
Cload0 dout0 0 {load} $ port 0
Cload1 dout1 0 {load} $ port 1

* row r of each column holds r
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c0_q)=0
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c0_q_bar)={vdd}
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c0_q)={vdd}
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c0_q_bar)=0
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c1_q)=0
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c1_q_bar)={vdd}
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c1_q)={vdd}
.ic v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c1_q_bar)=0

* Start each port deselected with its bitlines precharged, so that nothing moves before its first
* edge: the operating point leaves the chip-select flip-flop where its solution lands. A line that
* ends in a port's mark names nets of that port alone, and idras drops it with the port.
.ic v(xmacro.control0_ctrl_dffs_dff_r0_c0_qint)={vdd} $ port 0
.ic v(xmacro.bank0_bl0_0)={vdd} v(xmacro.bank0_br0_0)={vdd} v(xmacro.bank0_bl0_1)={vdd} v(xmacro.bank0_br0_1)={vdd} $ port 0
.ic v(xmacro.rbl_bl0)={vdd} v(xmacro.bank0_rbl_br0_0)={vdd} $ port 0
.ic v(xmacro.bank0_port_data0_bl0_out_0)={vdd} v(xmacro.bank0_port_data0_br0_out_0)={vdd} $ port 0
.ic v(xmacro.control1_ctrl_dffs_dff_r0_c0_qint)={vdd} $ port 1
.ic v(xmacro.bank0_bl1_0)={vdd} v(xmacro.bank0_br1_0)={vdd} v(xmacro.bank0_bl1_1)={vdd} v(xmacro.bank0_br1_1)={vdd} $ port 1
.ic v(xmacro.rbl_bl1)={vdd} v(xmacro.bank0_rbl_br1_1)={vdd} $ port 1
.ic v(xmacro.bank0_port_data1_bl1_out_0)={vdd} v(xmacro.bank0_port_data1_br1_out_0)={vdd} $ port 1

* Solve with KLU and skip gmin stepping, as in the arcs deck.
.option gminsteps=0 klu
.tran 10p {t_stop} 0 {tmax}

* A read is judged by what dout holds while its sense enable is above 90%, and a write by the
* cells at the end of the run.
Bp0_gate p0_gate 0 V='1/(1+exp((0.9*vdd-v(xmacro.s_en0))/0.01))' $ port 0
Bp0_data p0_data 0 V='v(p0_gate)*v(dout0)/vdd' $ port 0
.meas tran p0_sensed integ v(p0_gate) from={edge0} to={t_stop} $ port 0
.meas tran p0_read integ v(p0_data) from={edge0} to={t_stop} $ port 0
.meas tran p0_q0 find v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c0_q) at={t_stop-10p} $ port 0
.meas tran p0_q1 find v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c0_q) at={t_stop-10p} $ port 0
.meas tran p0_sensed_ps param='p0_sensed*1e12' $ port 0
.meas tran p0_sense_right param='p0_sense*(sgn(p0_sensed-1p)+1)/2*(p0_dout*(sgn(p0_read-p0_sensed/2)+1)/2+(1-p0_dout)*(sgn(p0_sensed/2-p0_read)+1)/2)+(1-p0_sense)*(sgn(1p-p0_sensed)+1)/2' $ port 0
.meas tran p0_cells_right param='(p0_end_r0*(sgn(p0_q0-vdd/2)+1)/2+(1-p0_end_r0)*(sgn(vdd/2-p0_q0)+1)/2)*(p0_end_r1*(sgn(p0_q1-vdd/2)+1)/2+(1-p0_end_r1)*(sgn(vdd/2-p0_q1)+1)/2)' $ port 0
.meas tran p0_works param='p0_sense_right*p0_cells_right' $ port 0
Bp1_gate p1_gate 0 V='1/(1+exp((0.9*vdd-v(xmacro.s_en1))/0.01))' $ port 1
Bp1_data p1_data 0 V='v(p1_gate)*v(dout1)/vdd' $ port 1
.meas tran p1_sensed integ v(p1_gate) from={edge1} to={t_stop} $ port 1
.meas tran p1_read integ v(p1_data) from={edge1} to={t_stop} $ port 1
.meas tran p1_q0 find v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r0_c1_q) at={t_stop-10p} $ port 1
.meas tran p1_q1 find v(xmacro.bank0_replica_bitcell_array_bitcell_array_bit_r1_c1_q) at={t_stop-10p} $ port 1
.meas tran p1_sensed_ps param='p1_sensed*1e12' $ port 1
.meas tran p1_sense_right param='p1_sense*(sgn(p1_sensed-1p)+1)/2*(p1_dout*(sgn(p1_read-p1_sensed/2)+1)/2+(1-p1_dout)*(sgn(p1_sensed/2-p1_read)+1)/2)+(1-p1_sense)*(sgn(1p-p1_sensed)+1)/2' $ port 1
.meas tran p1_cells_right param='(p1_end_r0*(sgn(p1_q0-vdd/2)+1)/2+(1-p1_end_r0)*(sgn(vdd/2-p1_q0)+1)/2)*(p1_end_r1*(sgn(p1_q1-vdd/2)+1)/2+(1-p1_end_r1)*(sgn(vdd/2-p1_q1)+1)/2)' $ port 1
.meas tran p1_works param='p1_sense_right*p1_cells_right' $ port 1
.end
