* gm over Id of the bit cell's latch NMOS at W = 0.21, L = 0.15, drain at VDD, gate stepped around VDD
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

Vdrain drain 0 {vdd}
Vgate gate 0 {vdd}
Xdevice drain gate 0 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15

.dc Vgate {vdd-0.01} {vdd+0.01} 0.01
.meas dc id_low_ua find par('-i(vdrain)*1e6') at={vdd-0.01}
.meas dc id_high_ua find par('-i(vdrain)*1e6') at={vdd+0.01}
.meas dc id_ua find par('-i(vdrain)*1e6') at={vdd}
.end
