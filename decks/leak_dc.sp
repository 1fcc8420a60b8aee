* Leakage of an unaccessed bit cell through its port 0 access device, bitline at VDD
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell.spice
.param vdd=1.8

* Lower gmin to 1e-18: the default 1e-12 adds 1.8 pA at VDD, thirty times the leakage at 27 C.
.option gmin=1e-18

Vdd vdd 0 {vdd}
Vwl wl 0 0
Vbl0 bl0 0 {vdd}
Vbr0 br0 0 {vdd}
Vport1 port1 0 {vdd}

* unaccessed cell, Q low
Xleak bl0 br0 port1 port1 wl wl vdd 0 sky130_fd_bd_sram__openram_dp_cell
.nodeset v(xleak.q)=0 v(xleak.q_bar)={vdd}

.control
op
let leak_pa = -i(vbl0)*1e12
let ln_leak = ln(leak_pa)
let low_leak_v = v(xleak.q)
print leak_pa ln_leak low_leak_v
.endc
.end
