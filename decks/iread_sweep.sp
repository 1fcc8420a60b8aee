* I_read of the bit cell alone, swept over the bitline voltage at the nominal models
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell.spice
.param vdd=1.8
.temp 27

Vdd vdd 0 {vdd}
Vwl0 wl0 0 {vdd}
Vwl1 wl1 0 0
Vport1 port1 0 {vdd}

* one source sweeps bl0 of a cell storing 0 and br0 of a cell storing 1
Vsweep bitline 0 0
Vbr0_zero br0_zero 0 {vdd}
Vbl0_one bl0_one 0 {vdd}
Vsense0 bitline bl0_zero 0
Vsense1 bitline br0_one 0
Xzero bl0_zero br0_zero port1 port1 wl0 wl1 vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xone bl0_one br0_one port1 port1 wl0 wl1 vdd 0 sky130_fd_bd_sram__openram_dp_cell
.nodeset v(xzero.q)=0 v(xzero.q_bar)={vdd} v(xone.q)={vdd} v(xone.q_bar)=0

.dc Vsweep 0 {vdd} 0.01
.meas dc sweep_read0_ua find par('i(vsense0)*1e6') at={vdd}
.meas dc sweep_read1_ua find par('i(vsense1)*1e6') at={vdd}
.meas dc opposite_read0_ua find par('-i(vbr0_zero)*1e6') at={vdd}
.meas dc opposite_read1_ua find par('-i(vbl0_one)*1e6') at={vdd}
.end
