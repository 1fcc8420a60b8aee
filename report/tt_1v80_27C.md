# Read-path statistics at tt_1v80_27C

## Bit cell

The table below was made by idras characterise device --corner tt_1v80_27C --samples 1000; device_iread seeds 432810001 to 432811000; device_leak seeds 590310001 to 590311000; 1000 samples each from tt_mm, nominal from tt; kit sky130A.

| quantity | unit | samples | mean | sigma/mu | Shapiro-Wilk p | nominal |
|---|---|---|---|---|---|---|
| iread0 | uA | 1000 | 71.22 | 0.0518 | 0.016 | 71.1 |
| iread1 | uA | 1000 | 71.05 | 0.0477 | 0.571 | 71.1 |
| iread0_dual | uA | 1000 | 55.24 | 0.0660 | 0.940 | 55.16 |
| iread1_dual | uA | 1000 | 55.23 | 0.0633 | 0.260 | 55.16 |
| leak | pA | 1000 | 0.08051 | 0.9594 | 0.000 | 0.05784 |

The leakage fits a lognormal with ln mu = -2.805 and ln sigma = 0.718 (ln of pA). N mu_leak / I_read is 1.45e-07 for N = 128 cells on a bitline, so leakage is negligible on this macro at this corner.

The dual rows are reads during which port 1 reads the same row, so both wordlines are high. The Shapiro-Wilk p-value tests I_read for normality, and the logarithm of the leakage.

## Mismatch inventory

| model | W (um) | L (um) | cells | on current (uA) | sigma/mu |
|---|---|---|---|---|---|
| sky130_fd_pr__special_nfet_latch | 0.21 | 0.15 | sky130_fd_bd_sram__openram_dp_cell | 90.59 | 0.0591 |
| sky130_fd_pr__special_pfet_latch | 0.14 | 0.15 | sky130_fd_bd_sram__openram_dp_cell | 21.05 | 0.0923 |
| sky130_fd_pr__special_pfet_latch | 0.14 | 0.08 | sky130_fd_bd_sram__openram_dp_cell | 42.07 | no mismatch statistics |
| sky130_fd_pr__special_nfet_latch | 0.21 | 0.08 | sky130_fd_bd_sram__openram_dp_cell | 112.6 | 0.0676 |
| sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | sense_amp | 295.7 | 0.0391 |
| sky130_fd_pr__pfet_01v8 | 1.26 | 0.15 | sense_amp | 232.4 | 0.0163 |
| sky130_fd_pr__pfet_01v8 | 2 | 0.15 | sense_amp | 371.4 | 0.0121 |
| sky130_fd_pr__pfet_01v8 | 0.55 | 0.15 | precharge_0 | 100.6 | 0.0291 |
| sky130_fd_pr__nfet_01v8 | 3 | 0.15 | single_level_column_mux | 1492 | 0.0101 |
| sky130_fd_pr__pfet_01v8 | 1.12 | 0.15 | wordline_driver | 205.9 | 0.0150 |
| sky130_fd_pr__nfet_01v8 | 0.74 | 0.15 | wordline_driver | 343.2 | 0.0359 |
| sky130_fd_pr__pfet_01v8 | 7 | 0.15 | wordline_driver | 1342 | 0.0069 |
| sky130_fd_pr__nfet_01v8 | 7 | 0.15 | wordline_driver | 3523 | 0.0061 |

The devices marked 'no mismatch statistics' carry no spread in the kit's models, and IDRAS gives them no sigma.

## Bitline slopes

The slopes were made by idras characterise keff --corner tt_1v80_27C; one nominal run of decks/readpath.sp per port state from tt, seed 716030001, and boundary searches at cell strength 1 and 0.7; sigma/mu of I_read from models/tt_1v80_27C/bitcell.csv (1000 samples); kit sky130A.

| quantity | port 1 | K (V/ns) | sigma_K (V/ns) | sigma/mu from | boundary (ps) | offset t0 (ps) |
|---|---|---|---|---|---|---|
| slope0 | reads the same row | 5.045 | 0.3328 | iread0_dual | 673.6 | 379.3 |
| slope1 | reads the same row | 5.1 | 0.323 | iread1_dual | 708.5 | 381.7 |
| slope0_single | idle | 6.453 | 0.3342 | iread0 | 593.8 | 365.3 |
| slope1_single | idle | 6.384 | 0.3047 | iread1 | 621 | 368.1 |

K is the slope of the bitline differential between its 10% and 30% of VDD crossings, and sigma_K is K times sigma/mu of the matching I_read. The boundary is the time from wordline 50% to sense enable 50% at which the nominal read path, primed against the data, starts reading right. A cell of strength k reads right from t0 + (boundary - t0) / k, where t0 comes from the boundaries at k = 1 and k = 0.7, so the yield engine takes V_SAin = K (t - t0).

## Sense amplifier thresholds

The thresholds were made by idras characterise threshold --corner tt_1v80_27C --samples 1000; threshold seeds 518980001 to 518981000; 1000 samples from tt_mm with the bit cells nominal, nominal amplifier from tt; T = K (t - t0) with K and t0 from models/tt_1v80_27C/slope.csv; kit sky130A.

| quantity | samples | mean (mV) | sigma (mV) | nominal (mV) | boundary mean (ps) | boundary sigma (ps) | Shapiro-Wilk p | Anderson-Darling p | KS distance |
|---|---|---|---|---|---|---|---|---|---|
| threshold0 | 1000 | 1475.8 | 159.3 | 1483.6 | 671.8 | 31.58 | 0.000164 | 0.00233 | 0.035 |
| threshold1 | 1000 | 1663.0 | 120.3 | 1665.8 | 707.8 | 23.59 | 0.154 | 0.126 | 0.025 |

T0 and T1 are fitted as a bivariate normal with a correlation of -0.710. Each is K (t - t0) at the amplifier's own boundary t, found with the bit cells held nominal, so that the cell's spread enters only through K. They lie far above an isolated amplifier's offset, because the primed amplifier pulls the falling bitline back through the mux, which stalls it near 0.9 V while the cell overpowers the latch. They are differentials of the linear frame, not voltages that the bitline reaches. The measured read's wordline and sense enables come from buf_4 drivers with the macro's loads, as in the timer. A p-value below 0.05 means that the normal fit is not supported in the tails. The plot is `report/threshold_cdf_tt_1v80_27C.png`.

## Timer

The timer table was made by idras characterise timer --corner tt_1v80_27C --samples 500; timer seeds 809610001 to 809610500; 500 samples from tt_mm; stage = the 20 inv_1 stages driven by an inv_1; neighbour correlation 0.103; kit sky130A.

The mean inv_1 stage delay is t_d = 28.63 ps and sigma_td = 0.894 ps, pooled over the stages that an inv_1 drives.

| quantity | mean (ps) | sigma (ps) |
|---|---|---|
| clock_to_q | 227.6 | 5.13 |
| stage_w6_1 | 33.5 | 3.10 |
| driver_w6 | 632.9 | 10.33 |
| driver_s10 | 426.4 | 5.75 |
| wordline_driver_6 | 357.0 | 22.46 |
| wl_en_6_rise | 1127.3 | 14.08 |
| s_en_10_rise | 637.9 | 6.92 |

| t of (m, n) | mean (ps) | sigma (ps) | sqrt(n^2 + m^2) sigma_td (ps) | sqrt(n + m) sigma_td (ps) | variance ratio | chi-square 95% band |
|---|---|---|---|---|---|---|
| (2, 6) from wordline 50% | -456.6 | 24.16 | 5.65 | 2.53 | 18.3 | 0.880 to 1.128 |
| (2, 6) between the enables | -99.3 | 13.21 | 5.65 | 2.53 | 5.46 | 0.880 to 1.128 |
| (6, 10) from wordline 50% | -457.4 | 25.76 | 10.42 | 3.58 | 6.11 | 0.880 to 1.128 |
| (6, 10) between the enables | -100.4 | 12.50 | 10.42 | 3.58 | 1.44 | 0.880 to 1.128 |

A ratio outside the band is a miss of the lead paper's form, listed in `signoff/pending`. The windows are negative at these pairs, because the buf_4 that drives the 128 wordline drivers' enables and the wordline driver behind its slow edge take longer than the sense side's buf_4.

## Minimum window

At a read yield of 0.999 for the macro (two banks of 32 amplifiers of 256 cells), the exact yield gives t = 1027.1 ps from wordline 50% to sense enable 50%, with m = 17, n = 52.9 and sigma_t = 49.6 ps. The literal sampler passed 9987 of 10000 dies there (95% interval 0.99778 to 0.99931). The worst-case design needs 1212.1 ps, 1.180 times as long. The curve is `report/yield_vs_window.png`.

## Read-path Monte Carlo

After signoff, `idras validate` compares each read's predicted failure with signoff's direct Monte Carlo of `decks/readpath_mc.sp` and writes `report/readpath_tt_1v80_27C.md` with its error histograms, `report/readpath_t_tt_1v80_27C.png` and `report/readpath_sain_tt_1v80_27C.png`.
