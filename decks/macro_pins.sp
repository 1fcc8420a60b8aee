* Reduced macro input capacitance: each input's charge over its swing, rising and falling
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* The reduced macro comes from signoff's cell list or from idras, which adds its include here.
.param vdd=1.8
.param slew=50p
.param settle=1n
.param tmax=10p
.temp 25

* The inputs rise at t1 and fall at t2 with both clocks low; then both clocks rise at t3 and fall
* at t4. Each source's charge is taken from its ramp's start to settle past its end.
.param ramp={slew/0.8}
.param t1=1n
.param t2={t1+ramp+2*settle}
.param t3={t2+ramp+2*settle}
.param t4={t3+ramp+2*settle}
.param t_stop={t4+ramp+settle}

* pins; the supply node is not named vdd, because ngspice reads a node named as a parameter
* in a long instance line as that parameter
Vsupply supply 0 {vdd}
Vlow low 0 0
Vdin0_0 din0_0 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vwmask0_0 wmask0_0 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr0_0 addr0_0 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr0_1 addr0_1 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr0_2 addr0_2 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr0_3 addr0_3 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr0_4 addr0_4 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr0_5 addr0_5 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr0_6 addr0_6 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr0_7 addr0_7 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr1_0 addr1_0 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr1_1 addr1_1 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr1_2 addr1_2 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr1_3 addr1_3 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr1_4 addr1_4 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr1_5 addr1_5 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr1_6 addr1_6 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vaddr1_7 addr1_7 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vcsb0 csb0 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vcsb1 csb1 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vweb0 web0 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Vclk0 clk0 0 pwl(0 0 {t3} 0 {t3+ramp} {vdd} {t4} {vdd} {t4+ramp} 0)
Vclk1 clk1 0 pwl(0 0 {t3} 0 {t3+ramp} {vdd} {t4} {vdd} {t4+ramp} 0)
Xmacro low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low din0_0 addr0_7 addr0_6 addr0_5 addr0_4 addr0_3 addr0_2 addr0_1
+ addr0_0 addr1_7 addr1_6 addr1_5 addr1_4 addr1_3 addr1_2 addr1_1 addr1_0 csb0 csb1 web0 clk0 clk1
+ low low low wmask0_0 nc0_31 nc0_30 nc0_29 nc0_28 nc0_27 nc0_26 nc0_25 nc0_24 nc0_23 nc0_22 nc0_21
+ nc0_20 nc0_19 nc0_18 nc0_17 nc0_16 nc0_15 nc0_14 nc0_13 nc0_12 nc0_11 nc0_10 nc0_9 nc0_8 nc0_7
+ nc0_6 nc0_5 nc0_4 nc0_3 nc0_2 nc0_1 nc0_0 nc1_31 nc1_30 nc1_29 nc1_28 nc1_27 nc1_26 nc1_25 nc1_24
+ nc1_23 nc1_22 nc1_21 nc1_20 nc1_19 nc1_18 nc1_17 nc1_16 nc1_15 nc1_14 nc1_13 nc1_12 nc1_11 nc1_10
+ nc1_9 nc1_8 nc1_7 nc1_6 nc1_5 nc1_4 nc1_3 nc1_2 nc1_1 nc1_0 supply 0 sram_1rw1r_32_256_8_sky130

* Skip gmin stepping, as in the macro's read deck, and solve with KLU, as in its arcs deck.
.option gminsteps=0 klu
.tran 10p {t_stop} 0 {tmax}

* capacitance in fF: the charge that each source delivers over its swing
.meas tran q_din0_0_rise integ i(Vdin0_0) from={t1} to={t1+ramp+settle}
.meas tran q_din0_0_fall integ i(Vdin0_0) from={t2} to={t2+ramp+settle}
.meas tran din0_0_rise_ff param='-q_din0_0_rise/vdd*1e15'
.meas tran din0_0_fall_ff param='q_din0_0_fall/vdd*1e15'
.meas tran q_wmask0_0_rise integ i(Vwmask0_0) from={t1} to={t1+ramp+settle}
.meas tran q_wmask0_0_fall integ i(Vwmask0_0) from={t2} to={t2+ramp+settle}
.meas tran wmask0_0_rise_ff param='-q_wmask0_0_rise/vdd*1e15'
.meas tran wmask0_0_fall_ff param='q_wmask0_0_fall/vdd*1e15'
.meas tran q_addr0_0_rise integ i(Vaddr0_0) from={t1} to={t1+ramp+settle}
.meas tran q_addr0_0_fall integ i(Vaddr0_0) from={t2} to={t2+ramp+settle}
.meas tran addr0_0_rise_ff param='-q_addr0_0_rise/vdd*1e15'
.meas tran addr0_0_fall_ff param='q_addr0_0_fall/vdd*1e15'
.meas tran q_addr0_1_rise integ i(Vaddr0_1) from={t1} to={t1+ramp+settle}
.meas tran q_addr0_1_fall integ i(Vaddr0_1) from={t2} to={t2+ramp+settle}
.meas tran addr0_1_rise_ff param='-q_addr0_1_rise/vdd*1e15'
.meas tran addr0_1_fall_ff param='q_addr0_1_fall/vdd*1e15'
.meas tran q_addr0_2_rise integ i(Vaddr0_2) from={t1} to={t1+ramp+settle}
.meas tran q_addr0_2_fall integ i(Vaddr0_2) from={t2} to={t2+ramp+settle}
.meas tran addr0_2_rise_ff param='-q_addr0_2_rise/vdd*1e15'
.meas tran addr0_2_fall_ff param='q_addr0_2_fall/vdd*1e15'
.meas tran q_addr0_3_rise integ i(Vaddr0_3) from={t1} to={t1+ramp+settle}
.meas tran q_addr0_3_fall integ i(Vaddr0_3) from={t2} to={t2+ramp+settle}
.meas tran addr0_3_rise_ff param='-q_addr0_3_rise/vdd*1e15'
.meas tran addr0_3_fall_ff param='q_addr0_3_fall/vdd*1e15'
.meas tran q_addr0_4_rise integ i(Vaddr0_4) from={t1} to={t1+ramp+settle}
.meas tran q_addr0_4_fall integ i(Vaddr0_4) from={t2} to={t2+ramp+settle}
.meas tran addr0_4_rise_ff param='-q_addr0_4_rise/vdd*1e15'
.meas tran addr0_4_fall_ff param='q_addr0_4_fall/vdd*1e15'
.meas tran q_addr0_5_rise integ i(Vaddr0_5) from={t1} to={t1+ramp+settle}
.meas tran q_addr0_5_fall integ i(Vaddr0_5) from={t2} to={t2+ramp+settle}
.meas tran addr0_5_rise_ff param='-q_addr0_5_rise/vdd*1e15'
.meas tran addr0_5_fall_ff param='q_addr0_5_fall/vdd*1e15'
.meas tran q_addr0_6_rise integ i(Vaddr0_6) from={t1} to={t1+ramp+settle}
.meas tran q_addr0_6_fall integ i(Vaddr0_6) from={t2} to={t2+ramp+settle}
.meas tran addr0_6_rise_ff param='-q_addr0_6_rise/vdd*1e15'
.meas tran addr0_6_fall_ff param='q_addr0_6_fall/vdd*1e15'
.meas tran q_addr0_7_rise integ i(Vaddr0_7) from={t1} to={t1+ramp+settle}
.meas tran q_addr0_7_fall integ i(Vaddr0_7) from={t2} to={t2+ramp+settle}
.meas tran addr0_7_rise_ff param='-q_addr0_7_rise/vdd*1e15'
.meas tran addr0_7_fall_ff param='q_addr0_7_fall/vdd*1e15'
.meas tran q_addr1_0_rise integ i(Vaddr1_0) from={t1} to={t1+ramp+settle}
.meas tran q_addr1_0_fall integ i(Vaddr1_0) from={t2} to={t2+ramp+settle}
.meas tran addr1_0_rise_ff param='-q_addr1_0_rise/vdd*1e15'
.meas tran addr1_0_fall_ff param='q_addr1_0_fall/vdd*1e15'
.meas tran q_addr1_1_rise integ i(Vaddr1_1) from={t1} to={t1+ramp+settle}
.meas tran q_addr1_1_fall integ i(Vaddr1_1) from={t2} to={t2+ramp+settle}
.meas tran addr1_1_rise_ff param='-q_addr1_1_rise/vdd*1e15'
.meas tran addr1_1_fall_ff param='q_addr1_1_fall/vdd*1e15'
.meas tran q_addr1_2_rise integ i(Vaddr1_2) from={t1} to={t1+ramp+settle}
.meas tran q_addr1_2_fall integ i(Vaddr1_2) from={t2} to={t2+ramp+settle}
.meas tran addr1_2_rise_ff param='-q_addr1_2_rise/vdd*1e15'
.meas tran addr1_2_fall_ff param='q_addr1_2_fall/vdd*1e15'
.meas tran q_addr1_3_rise integ i(Vaddr1_3) from={t1} to={t1+ramp+settle}
.meas tran q_addr1_3_fall integ i(Vaddr1_3) from={t2} to={t2+ramp+settle}
.meas tran addr1_3_rise_ff param='-q_addr1_3_rise/vdd*1e15'
.meas tran addr1_3_fall_ff param='q_addr1_3_fall/vdd*1e15'
.meas tran q_addr1_4_rise integ i(Vaddr1_4) from={t1} to={t1+ramp+settle}
.meas tran q_addr1_4_fall integ i(Vaddr1_4) from={t2} to={t2+ramp+settle}
.meas tran addr1_4_rise_ff param='-q_addr1_4_rise/vdd*1e15'
.meas tran addr1_4_fall_ff param='q_addr1_4_fall/vdd*1e15'
.meas tran q_addr1_5_rise integ i(Vaddr1_5) from={t1} to={t1+ramp+settle}
.meas tran q_addr1_5_fall integ i(Vaddr1_5) from={t2} to={t2+ramp+settle}
.meas tran addr1_5_rise_ff param='-q_addr1_5_rise/vdd*1e15'
.meas tran addr1_5_fall_ff param='q_addr1_5_fall/vdd*1e15'
.meas tran q_addr1_6_rise integ i(Vaddr1_6) from={t1} to={t1+ramp+settle}
.meas tran q_addr1_6_fall integ i(Vaddr1_6) from={t2} to={t2+ramp+settle}
.meas tran addr1_6_rise_ff param='-q_addr1_6_rise/vdd*1e15'
.meas tran addr1_6_fall_ff param='q_addr1_6_fall/vdd*1e15'
.meas tran q_addr1_7_rise integ i(Vaddr1_7) from={t1} to={t1+ramp+settle}
.meas tran q_addr1_7_fall integ i(Vaddr1_7) from={t2} to={t2+ramp+settle}
.meas tran addr1_7_rise_ff param='-q_addr1_7_rise/vdd*1e15'
.meas tran addr1_7_fall_ff param='q_addr1_7_fall/vdd*1e15'
.meas tran q_csb0_rise integ i(Vcsb0) from={t1} to={t1+ramp+settle}
.meas tran q_csb0_fall integ i(Vcsb0) from={t2} to={t2+ramp+settle}
.meas tran csb0_rise_ff param='-q_csb0_rise/vdd*1e15'
.meas tran csb0_fall_ff param='q_csb0_fall/vdd*1e15'
.meas tran q_csb1_rise integ i(Vcsb1) from={t1} to={t1+ramp+settle}
.meas tran q_csb1_fall integ i(Vcsb1) from={t2} to={t2+ramp+settle}
.meas tran csb1_rise_ff param='-q_csb1_rise/vdd*1e15'
.meas tran csb1_fall_ff param='q_csb1_fall/vdd*1e15'
.meas tran q_web0_rise integ i(Vweb0) from={t1} to={t1+ramp+settle}
.meas tran q_web0_fall integ i(Vweb0) from={t2} to={t2+ramp+settle}
.meas tran web0_rise_ff param='-q_web0_rise/vdd*1e15'
.meas tran web0_fall_ff param='q_web0_fall/vdd*1e15'
.meas tran q_clk0_rise integ i(Vclk0) from={t3} to={t3+ramp+settle}
.meas tran q_clk0_fall integ i(Vclk0) from={t4} to={t4+ramp+settle}
.meas tran clk0_rise_ff param='-q_clk0_rise/vdd*1e15'
.meas tran clk0_fall_ff param='q_clk0_fall/vdd*1e15'
.meas tran q_clk1_rise integ i(Vclk1) from={t3} to={t3+ramp+settle}
.meas tran q_clk1_fall integ i(Vclk1) from={t4} to={t4+ramp+settle}
.meas tran clk1_rise_ff param='-q_clk1_rise/vdd*1e15'
.meas tran clk1_fall_ff param='q_clk1_fall/vdd*1e15'
.end
