# Bit cell statistics at tt_1v80_27C

The table below was made by idras characterise device --corner tt_1v80_27C --samples 200; device_iread seeds 432810001 to 432810200; device_leak seeds 590310001 to 590310200; 200 samples each from tt_mm, nominal from tt; kit sky130A.

| quantity | unit | samples | mean | sigma/mu | Shapiro-Wilk p | nominal |
|---|---|---|---|---|---|---|
| iread0 | uA | 200 | 71.22 | 0.0533 | 0.530 | 71.1 |
| iread1 | uA | 200 | 71.17 | 0.0508 | 0.803 | 71.1 |
| iread0_dual | uA | 200 | 55.51 | 0.0699 | 0.390 | 55.16 |
| iread1_dual | uA | 200 | 55.23 | 0.0604 | 0.967 | 55.16 |
| leak | pA | 200 | 0.08707 | 0.9803 | 0.021 | 0.05784 |

The leakage fits a lognormal with ln mu = -2.727 and ln sigma = 0.726 (ln of pA). N mu_leak / I_read is 1.57e-07 for N = 128 cells on a bitline, so leakage is negligible on this macro at this corner.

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
