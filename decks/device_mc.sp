* One device of each model and size in the port 0 read path cells, alone and fully on
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.param vdd=1.8
.temp 27

Vdd vdd 0 {vdd}
Vsense_nlatch_w0p21_l0p15 vdd d_nlatch_w0p21_l0p15 0
Vsense_nlatch_w0p21_l0p08 vdd d_nlatch_w0p21_l0p08 0
Vsense_platch_w0p14_l0p15 ps_platch_w0p14_l0p15 0 0
Vsense_platch_w0p14_l0p08 ps_platch_w0p14_l0p08 0 0
Vsense_nfet_w0p65_l0p15 vdd d_nfet_w0p65_l0p15 0
Vsense_nfet_w0p74_l0p15 vdd d_nfet_w0p74_l0p15 0
Vsense_nfet_w3p0_l0p15 vdd d_nfet_w3p0_l0p15 0
Vsense_nfet_w7p0_l0p15 vdd d_nfet_w7p0_l0p15 0
Vsense_pfet_w0p55_l0p15 ps_pfet_w0p55_l0p15 0 0
Vsense_pfet_w1p12_l0p15 ps_pfet_w1p12_l0p15 0 0
Vsense_pfet_w1p26_l0p15 ps_pfet_w1p26_l0p15 0 0
Vsense_pfet_w2_l0p15 ps_pfet_w2_l0p15 0 0
Vsense_pfet_w7p0_l0p15 ps_pfet_w7p0_l0p15 0 0

* NMOS devices, fully on
Xnlatch_w0p21_l0p15 d_nlatch_w0p21_l0p15 vdd 0 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15
Xnlatch_w0p21_l0p08 d_nlatch_w0p21_l0p08 vdd 0 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.08
Xnfet_w0p65_l0p15 d_nfet_w0p65_l0p15 vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
Xnfet_w0p74_l0p15 d_nfet_w0p74_l0p15 vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
Xnfet_w3p0_l0p15 d_nfet_w3p0_l0p15 vdd 0 0 sky130_fd_pr__nfet_01v8 W=3.0 L=0.15
Xnfet_w7p0_l0p15 d_nfet_w7p0_l0p15 vdd 0 0 sky130_fd_pr__nfet_01v8 W=7.0 L=0.15

* PMOS devices, fully on
Xplatch_w0p14_l0p15 ps_platch_w0p14_l0p15 0 vdd vdd sky130_fd_pr__special_pfet_latch W=0.14 L=0.15
Xplatch_w0p14_l0p08 ps_platch_w0p14_l0p08 0 vdd vdd sky130_fd_pr__special_pfet_latch W=0.14 L=0.08
Xpfet_w0p55_l0p15 ps_pfet_w0p55_l0p15 0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
Xpfet_w1p12_l0p15 ps_pfet_w1p12_l0p15 0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
Xpfet_w1p26_l0p15 ps_pfet_w1p26_l0p15 0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
Xpfet_w2_l0p15 ps_pfet_w2_l0p15 0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
Xpfet_w7p0_l0p15 ps_pfet_w7p0_l0p15 0 vdd vdd sky130_fd_pr__pfet_01v8 W=7.0 L=0.15

.control
op
let i_nlatch_w0p21_l0p15_ua = i(vsense_nlatch_w0p21_l0p15)*1e6
let i_nlatch_w0p21_l0p08_ua = i(vsense_nlatch_w0p21_l0p08)*1e6
let i_platch_w0p14_l0p15_ua = i(vsense_platch_w0p14_l0p15)*1e6
let i_platch_w0p14_l0p08_ua = i(vsense_platch_w0p14_l0p08)*1e6
let i_nfet_w0p65_l0p15_ua = i(vsense_nfet_w0p65_l0p15)*1e6
let i_nfet_w0p74_l0p15_ua = i(vsense_nfet_w0p74_l0p15)*1e6
let i_nfet_w3p0_l0p15_ua = i(vsense_nfet_w3p0_l0p15)*1e6
let i_nfet_w7p0_l0p15_ua = i(vsense_nfet_w7p0_l0p15)*1e6
let i_pfet_w0p55_l0p15_ua = i(vsense_pfet_w0p55_l0p15)*1e6
let i_pfet_w1p12_l0p15_ua = i(vsense_pfet_w1p12_l0p15)*1e6
let i_pfet_w1p26_l0p15_ua = i(vsense_pfet_w1p26_l0p15)*1e6
let i_pfet_w2_l0p15_ua = i(vsense_pfet_w2_l0p15)*1e6
let i_pfet_w7p0_l0p15_ua = i(vsense_pfet_w7p0_l0p15)*1e6
print i_nlatch_w0p21_l0p15_ua i_nlatch_w0p21_l0p08_ua i_platch_w0p14_l0p15_ua i_platch_w0p14_l0p08_ua
print i_nfet_w0p65_l0p15_ua i_nfet_w0p74_l0p15_ua i_nfet_w3p0_l0p15_ua i_nfet_w7p0_l0p15_ua
print i_pfet_w0p55_l0p15_ua i_pfet_w1p12_l0p15_ua i_pfet_w1p26_l0p15_ua i_pfet_w2_l0p15_ua i_pfet_w7p0_l0p15_ua
.endc
.end
