* Port 0's replica path as shipped, from the kit's subckts: t from one wl_en ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell.spice
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell_replica.spice
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell_dummy.spice
.include ../build/cells/precharge_0.spice
.include ../build/cells/wordline_driver.spice
.include ../build/cells/sense_amp.spice
.include ../build/cells/delay_chain.spice
.include ../build/cells/pand3_0.spice
.include ../build/cells/pinv_0.spice
.include ../build/cells/pnand2_1.spice
.param vdd=1.8
.param wl_en_transition=1n
.param tstart=0.2n
.param ramp={wl_en_transition/0.8}
.param t_stop={tstart+ramp+3n}
.temp 25

* The ramp's 10 to 90% time is the reduced macro's wl_en rise, so that both runs start t from the
* same edge; wl_en's own loads are left to the ramp.
Vsupply supply 0 {vdd}
Vwl_en wl_en 0 pwl(0 0 {tstart} 0 {tstart+ramp} {vdd})

* accessed row: its driver, the 64 columns' cells and the two replica columns' cells
Xdriver supply wl_en wl supply 0 wordline_driver
Xrow supply supply supply supply wl 0 supply 0 sky130_fd_bd_sram__openram_dp_cell m=64
Xrow_replica0 rbl rbl_br supply supply wl 0 supply 0 sky130_fd_bd_sram__openram_dp_cell_replica
Xrow_replica1 supply supply supply supply wl 0 supply 0 sky130_fd_bd_sram__openram_dp_cell_replica

* replica bitline: the wl_en cell, the column's other cells and its precharge, held off
Xreplica rbl rbl_br supply supply wl_en 0 supply 0 sky130_fd_bd_sram__openram_dp_cell_replica
Xreplica_rest rbl rbl_br supply supply 0 0 supply 0 sky130_fd_bd_sram__openram_dp_cell_replica m=127
Xreplica_dummy rbl rbl_br supply supply 0 0 supply 0 sky130_fd_bd_sram__openram_dp_cell_dummy
Xprecharge rbl rbl_br supply supply precharge_0
.ic v(rbl)={vdd} v(rbl_br)={vdd}

* the chain and the sense enable with its 32 amplifiers; gated_clk_bar and we_bar are high in a read
Xchain rbl rbl_bl_delay supply 0 delay_chain
Xdelay_inverter rbl_bl_delay rbl_bl_delay_bar supply 0 pinv_0
Xprecharge_nand 0 rbl_bl_delay p_en_bar_unbuf supply 0 pnand2_1
Xsense_enable rbl_bl_delay supply supply s_en supply 0 pand3_0
Xamplifiers supply 0 amplifier_out s_en supply 0 sense_amp m=32

.tran 10p {t_stop}
.meas tran wordline when v(wl)={vdd/2} rise=1
.meas tran replica when v(rbl)={vdd/2} fall=1
.meas tran delayed when v(rbl_bl_delay)={vdd/2} rise=1
.meas tran sense when v(s_en)={vdd/2} rise=1
.meas tran t_ps param='(sense-wordline)*1e12'
.meas tran replica_ps param='(replica-wordline)*1e12'
.meas tran chain_ps param='(delayed-replica)*1e12'
.meas tran enable_ps param='(sense-delayed)*1e12'
.end
