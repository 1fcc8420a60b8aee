* Reduced read path of port 0: a read 0 and a read 1, each primed by a read of the opposite data
*
* Each path holds two columns of 128 bit cells through the column mux into one sense amplifier,
* the precharge of both columns, and the wordline drivers of the two accessed rows. Row a holds
* the measured cell, row b the cell of the priming read, and the 126 unaccessed cells of each
* column store the opposite of the measured cell. The unaccessed cells are one instance with
* m = 126, and the other 62 columns on each accessed wordline are one load instance with m = 62.
* The measured cell is an instance with m = strength, so that a weaker or stronger cell can be
* read. The bitlines of port 1 are held precharged, and with dual = 1 port 1's wordline of row a is
* high through the measured read.
*
* Enables are ideal ramps of tedge, in the order of the macro's control logic:
*   clock low   precharge off (p_en_bar rises), then wl_en rises and the decoded wordline follows
*   window      s_en rises window0 (read 0) or window1 (read 1) after wl_en, 50% to 50%
*   clock high  wl_en and s_en fall, precharge on (p_en_bar falls), the decoder moves to row a
* The priming read of row b runs at the long window tprime, then precharge runs for tprecharge,
* then the measured read of row a runs. The column mux selects column 0 throughout.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell.spice
.include ../build/cells/sense_amp.spice
.include ../build/cells/precharge_0.spice
.include ../build/cells/single_level_column_mux.spice
.include ../build/cells/wordline_driver.spice
.param vdd=1.8
.param dual=1
.param strength=1
.param window0=1.5n
.param window1=1.5n
.param tprime=1n
.param tprecharge=1n
.param tedge=50p
.temp 27

* cycle times
.param t_prime_off=0.2n
.param t_prime_wl={t_prime_off+50p}
.param t_prime_sense={t_prime_wl+tprime}
.param t_clock={t_prime_sense+0.3n}
.param t_read_off={t_clock+tprecharge}
.param t_read_wl={t_read_off+50p}
.param t_stop={t_read_wl+max(window0,window1)+0.3n}

.subckt read_path p_en_bar wl_en dec_a dec_b wl1_a s_en sel0 sel1 vdd gnd
Xdriver_a dec_a wl_en wl_a vdd gnd wordline_driver
Xdriver_b dec_b wl_en wl_b vdd gnd wordline_driver
Xload_a vdd vdd vdd vdd wl_a wl1_a vdd gnd sky130_fd_bd_sram__openram_dp_cell m=62
Xload_b vdd vdd vdd vdd wl_b gnd vdd gnd sky130_fd_bd_sram__openram_dp_cell m=62
Xc0_a bl0 br0 vdd vdd wl_a wl1_a vdd gnd sky130_fd_bd_sram__openram_dp_cell m={strength}
Xc0_b bl0 br0 vdd vdd wl_b gnd vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xc0_u bl0 br0 vdd vdd gnd gnd vdd gnd sky130_fd_bd_sram__openram_dp_cell m=126
Xc1_a bl1 br1 vdd vdd wl_a wl1_a vdd gnd sky130_fd_bd_sram__openram_dp_cell m={strength}
Xc1_b bl1 br1 vdd vdd wl_b gnd vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xc1_u bl1 br1 vdd vdd gnd gnd vdd gnd sky130_fd_bd_sram__openram_dp_cell m=126
Xprecharge0 bl0 br0 p_en_bar vdd precharge_0
Xprecharge1 bl1 br1 p_en_bar vdd precharge_0
Xmux0 bl0 br0 bl_out br_out sel0 gnd single_level_column_mux
Xmux1 bl1 br1 bl_out br_out sel1 gnd single_level_column_mux
Xsense bl_out br_out dout s_en vdd gnd sense_amp
.ends read_path

* supply and enables
Vdd vdd 0 {vdd}
Vp_en_bar p_en_bar 0 pwl(0 0 {t_prime_off} 0 {t_prime_off+tedge} {vdd} {t_clock} {vdd} {t_clock+tedge} 0
+ {t_read_off} 0 {t_read_off+tedge} {vdd})
Vwl_en wl_en 0 pwl(0 0 {t_prime_wl} 0 {t_prime_wl+tedge} {vdd} {t_clock} {vdd} {t_clock+tedge} 0
+ {t_read_wl} 0 {t_read_wl+tedge} {vdd})
Vdec_a dec_a 0 pwl(0 0 {t_clock} 0 {t_clock+tedge} {vdd})
Vdec_b dec_b 0 pwl(0 {vdd} {t_clock} {vdd} {t_clock+tedge} 0)
Vwl1_a wl1_a 0 pwl(0 0 {t_clock} 0 {t_clock+tedge} {vdd*dual})
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vs_en0 s_en0 0 pwl(0 0 {t_prime_sense} 0 {t_prime_sense+tedge} {vdd} {t_clock} {vdd} {t_clock+tedge} 0
+ {t_read_wl+window0} 0 {t_read_wl+window0+tedge} {vdd})
Vs_en1 s_en1 0 pwl(0 0 {t_prime_sense} 0 {t_prime_sense+tedge} {vdd} {t_clock} {vdd} {t_clock+tedge} 0
+ {t_read_wl+window1} 0 {t_read_wl+window1+tedge} {vdd})

* the read 0 and the read 1
Xread0 p_en_bar wl_en dec_a dec_b wl1_a s_en0 sel0 sel1 vdd 0 read_path
Xread1 p_en_bar wl_en dec_a dec_b wl1_a s_en1 sel0 sel1 vdd 0 read_path

* stored data: row a holds the measured value, every other cell the opposite
.ic v(xread0.xc0_a.q)=0 v(xread0.xc0_a.q_bar)={vdd} v(xread0.xc1_a.q)=0 v(xread0.xc1_a.q_bar)={vdd}
.ic v(xread0.xload_a.q)=0 v(xread0.xload_a.q_bar)={vdd}
.ic v(xread0.xc0_b.q)={vdd} v(xread0.xc0_b.q_bar)=0 v(xread0.xc1_b.q)={vdd} v(xread0.xc1_b.q_bar)=0
.ic v(xread0.xc0_u.q)={vdd} v(xread0.xc0_u.q_bar)=0 v(xread0.xc1_u.q)={vdd} v(xread0.xc1_u.q_bar)=0
.ic v(xread0.xload_b.q)={vdd} v(xread0.xload_b.q_bar)=0
.ic v(xread1.xc0_a.q)={vdd} v(xread1.xc0_a.q_bar)=0 v(xread1.xc1_a.q)={vdd} v(xread1.xc1_a.q_bar)=0
.ic v(xread1.xload_a.q)={vdd} v(xread1.xload_a.q_bar)=0
.ic v(xread1.xc0_b.q)=0 v(xread1.xc0_b.q_bar)={vdd} v(xread1.xc1_b.q)=0 v(xread1.xc1_b.q_bar)={vdd}
.ic v(xread1.xc0_u.q)=0 v(xread1.xc0_u.q_bar)={vdd} v(xread1.xc1_u.q)=0 v(xread1.xc1_u.q_bar)={vdd}
.ic v(xread1.xload_b.q)=0 v(xread1.xload_b.q_bar)={vdd}

* bitline differential and latch margin, each in its read's direction
Bbitline0 bitline0 0 V=v(xread0.br0)-v(xread0.bl0)
Bbitline1 bitline1 0 V=v(xread1.bl0)-v(xread1.br0)
Blatch0 latch0 0 V=v(xread0.xsense.dint_bar)-v(xread0.xsense.dint)
Blatch1 latch1 0 V=v(xread1.xsense.dint)-v(xread1.xsense.dint_bar)

.tran 20p {t_stop}

* slope from wordline 50%, between 10% and 30% of VDD of bitline differential
.meas tran wordline0 when v(xread0.wl_a)={vdd/2} rise=1 from={t_read_off}
.meas tran wordline1 when v(xread1.wl_a)={vdd/2} rise=1 from={t_read_off}
.meas tran low0 when v(bitline0)={0.1*vdd} rise=1 from={t_read_wl}
.meas tran high0 when v(bitline0)={0.3*vdd} rise=1 from={t_read_wl}
.meas tran low1 when v(bitline1)={0.1*vdd} rise=1 from={t_read_wl}
.meas tran high1 when v(bitline1)={0.3*vdd} rise=1 from={t_read_wl}
.meas tran slope0_v_per_ns param='0.2*vdd/(high0-low0)*1e-9'
.meas tran slope1_v_per_ns param='0.2*vdd/(high1-low1)*1e-9'
.meas tran wordline_peak max v(xread0.wl_a) from={t_read_wl} to={t_stop}
.meas tran wordline_high_v param='wordline_peak'

* window, V_SAin at sense enable 50%, and the latch 100 ps later
.meas tran window0_ps param='(t_read_wl+window0+tedge/2-wordline0)*1e12'
.meas tran window1_ps param='(t_read_wl+window1+tedge/2-wordline1)*1e12'
.meas tran sain0 find v(bitline0) at={t_read_wl+window0+tedge/2}
.meas tran sain1 find v(bitline1) at={t_read_wl+window1+tedge/2}
.meas tran sain0_mv param='sain0*1e3'
.meas tran sain1_mv param='sain1*1e3'
.meas tran margin0 find v(latch0) at={t_read_wl+window0+tedge/2+100p}
.meas tran margin1 find v(latch1) at={t_read_wl+window1+tedge/2+100p}
.meas tran read0_right param='(sgn(margin0)+1)/2'
.meas tran read1_right param='(sgn(margin1)+1)/2'
.end
