* I_read and leakage of the bit cell alone, swept over the bitline voltage at the nominal models
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell.spice
.param vdd=1.8
.temp 27

* Lower gmin to 1e-18, as in the leakage deck, so that the unaccessed cell's current is its own.
.option gmin=1e-18

Vdd vdd 0 {vdd}
Vwl_on wl_on 0 {vdd}
Vwl_off wl_off 0 0
Vport1 port1 0 {vdd}

* swept bitline and cells
Vsweep bitline 0 0
Vbr0_zero br0_zero 0 {vdd}
Vbl0_one bl0_one 0 {vdd}
Vbr0_leak br0_leak 0 {vdd}
Vsense0 bitline bl0_zero 0
Vsense1 bitline br0_one 0
Vsense_leak bitline bl0_leak 0
Xzero bl0_zero br0_zero port1 port1 wl_on wl_off vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xone bl0_one br0_one port1 port1 wl_on wl_off vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xleak bl0_leak br0_leak port1 port1 wl_off wl_off vdd 0 sky130_fd_bd_sram__openram_dp_cell
.nodeset v(xzero.q)=0 v(xzero.q_bar)={vdd} v(xone.q)={vdd} v(xone.q_bar)=0
.nodeset v(xleak.q)=0 v(xleak.q_bar)={vdd}

.dc Vsweep 0 {vdd} 0.01
.meas dc sweep_read0_ua find par('i(vsense0)*1e6') at={vdd}
.meas dc sweep_read1_ua find par('i(vsense1)*1e6') at={vdd}
.meas dc sweep_leak_pa find par('i(vsense_leak)*1e12') at={vdd}
.meas dc opposite_read0_ua find par('-i(vbr0_zero)*1e6') at={vdd}
.meas dc opposite_read1_ua find par('-i(vbl0_one)*1e6') at={vdd}

* write the plot's currents
.control
run
write sweep.raw i(vsense0) i(vsense1)
.endc
.end
