* I_read of the bit cell through port 0, read 0 and read 1, port 1 idle and port 1 on the same row
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell.spice
.param vdd=1.8

* supplies and wordlines
Vdd vdd 0 {vdd}
Vwl_on wl_on 0 {vdd}
Vwl_off wl_off 0 0

* bitlines held at VDD
Vbl0_read0 bl0_read0 0 {vdd}
Vbr0_read0 br0_read0 0 {vdd}
Vbl0_read1 bl0_read1 0 {vdd}
Vbr0_read1 br0_read1 0 {vdd}
Vbl0_dual0 bl0_dual0 0 {vdd}
Vbr0_dual0 br0_dual0 0 {vdd}
Vbl0_dual1 bl0_dual1 0 {vdd}
Vbr0_dual1 br0_dual1 0 {vdd}
Vport1 port1 0 {vdd}

* read 0 and read 1 cells
Xread0 bl0_read0 br0_read0 port1 port1 wl_on wl_off vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xread1 bl0_read1 br0_read1 port1 port1 wl_on wl_off vdd 0 sky130_fd_bd_sram__openram_dp_cell

* cells read by both ports
Xdual0 bl0_dual0 br0_dual0 port1 port1 wl_on wl_on vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xdual1 bl0_dual1 br0_dual1 port1 port1 wl_on wl_on vdd 0 sky130_fd_bd_sram__openram_dp_cell

.nodeset v(xread0.q)=0 v(xread0.q_bar)={vdd} v(xread1.q)={vdd} v(xread1.q_bar)=0
.nodeset v(xdual0.q)=0 v(xdual0.q_bar)={vdd} v(xdual1.q)={vdd} v(xdual1.q_bar)=0

.control
op
let iread0_ua = -i(vbl0_read0)*1e6
let iread1_ua = -i(vbr0_read1)*1e6
let iread0_dual_ua = -i(vbl0_dual0)*1e6
let iread1_dual_ua = -i(vbr0_dual1)*1e6
let low_read0_v = v(xread0.q)
let low_read1_v = v(xread1.q_bar)
let low_dual0_v = v(xdual0.q)
let low_dual1_v = v(xdual1.q_bar)
print iread0_ua iread1_ua iread0_dual_ua iread1_dual_ua
print low_read0_v low_read1_v low_dual0_v low_dual1_v
.endc
.end
