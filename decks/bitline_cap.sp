* Bitline capacitance of the read path's column 0, discharged by a constant current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell.spice
.include ../build/cells/sense_amp.spice
.include ../build/cells/precharge_0.spice
.include ../build/cells/single_level_column_mux.spice
.param vdd=1.8
.param itest=50u
.param tedge=50p
.param tprecharge=1n
.temp 27

.subckt column_load bl0 br0 p_en_bar sel0 sel1 vdd gnd
Xc0_a bl0 br0 vdd vdd gnd gnd vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xc0_b bl0 br0 vdd vdd gnd gnd vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xc0_u bl0 br0 vdd vdd gnd gnd vdd gnd sky130_fd_bd_sram__openram_dp_cell m=126
Xprecharge0 bl0 br0 p_en_bar vdd precharge_0
Xmux0 bl0 br0 bl_out br_out sel0 gnd single_level_column_mux
Xmux1 vdd vdd bl_out br_out sel1 gnd single_level_column_mux
Xsense bl_out br_out dout gnd vdd gnd sense_amp
.ends column_load

* supply, precharge and test currents
Vdd vdd 0 {vdd}
Vp_en_bar p_en_bar 0 pwl(0 0 {tprecharge} 0 {tprecharge+tedge} {vdd})
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Itest0 bl0_0 0 pwl(0 0 {tprecharge+0.1n} 0 {tprecharge+0.1n+tedge} {itest})
Itest1 br0_1 0 pwl(0 0 {tprecharge+0.1n} 0 {tprecharge+0.1n+tedge} {itest})

* read 0 and read 1 columns
Xload0 bl0_0 br0_0 p_en_bar sel0 sel1 vdd 0 column_load
Xload1 bl0_1 br0_1 p_en_bar sel0 sel1 vdd 0 column_load

* stored data and previous result
.ic v(xload0.xc0_a.q)={vdd} v(xload0.xc0_a.q_bar)=0 v(xload0.xc0_b.q)={vdd} v(xload0.xc0_b.q_bar)=0
.ic v(xload0.xc0_u.q)={vdd} v(xload0.xc0_u.q_bar)=0 v(xload0.xsense.dint)={vdd} v(xload0.xsense.dint_bar)=0
.ic v(xload1.xc0_a.q)=0 v(xload1.xc0_a.q_bar)={vdd} v(xload1.xc0_b.q)=0 v(xload1.xc0_b.q_bar)={vdd}
.ic v(xload1.xc0_u.q)=0 v(xload1.xc0_u.q_bar)={vdd} v(xload1.xsense.dint)=0 v(xload1.xsense.dint_bar)={vdd}

Bbitline0 bitline0 0 V=v(br0_0)-v(bl0_0)
Bbitline1 bitline1 0 V=v(bl0_1)-v(br0_1)

.tran 5p {tprecharge+1.2n}

* capacitance from crossing times
.meas tran low0 when v(bitline0)={0.1*vdd} rise=1 from={tprecharge}
.meas tran high0 when v(bitline0)={0.3*vdd} rise=1 from={tprecharge}
.meas tran low1 when v(bitline1)={0.1*vdd} rise=1 from={tprecharge}
.meas tran high1 when v(bitline1)={0.3*vdd} rise=1 from={tprecharge}
.meas tran capacitance0_ff param='itest*(high0-low0)/(0.2*vdd)*1e15'
.meas tran capacitance1_ff param='itest*(high1-low1)/(0.2*vdd)*1e15'
.end
