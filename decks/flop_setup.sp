* The macro's address flip-flop alone: its D against the clock that the reduced macro gives it
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* idras adds the reduced macro's netlist, for its dff subckt, and the clock's points.
.param vdd=1.8
.param constrained=1.25p
.param arrive=1n
.param start=0
.param judge=5n
.param tmax=10p
.temp 25

* D moves from start to its other level with its 50% point at arrive; clock holds the points of
* clk_buf0 that the reduced macro gave, from its clk0 edge at 0.
.param ramp={constrained/0.8}
Vsupply supply 0 {vdd}
Vd d 0 pwl(0 {vdd*start} {arrive-ramp/2} {vdd*start} {arrive+ramp/2} {vdd*(1-start)})
Xflop d q clock supply 0 dff

.option gminsteps=0 klu
.tran 10p {judge} 0 {tmax}

* The flip-flop captured D's new level when Q holds it at the clock's falling edge.
.meas tran q_end find v(q) at={judge-10p}
.meas tran captured param='(1-start)*(sgn(q_end-vdd/2)+1)/2+start*(sgn(vdd/2-q_end)+1)/2'
.end
