# Read-path Monte Carlo at tt_1v80_27C

signoff's `readpath` bench ran `decks/readpath_mc.sp` once for each sample. `idras validate` predicted each read's failure from the slope, threshold and timer tables and the nominal t of the plan, and read the observed counts from signoff's report and each run's figures from its log.

| read | nominal t (ps) | sigma_t (ps) | predicted | observed | 95% interval | verdict |
|---|---|---|---|---|---|---|
| 0 | 697.8 | 24.8 | 0.286 | 61 of 200 | 0.242 to 0.374 | inside |
| 1 | 727.9 | 24.8 | 0.314 | 63 of 200 | 0.251 to 0.384 | inside |

With the lead paper's sigma_t = sqrt(n^2 + m^2) sigma_td the predictions would be 0.329 (read 0, 42.9 ps) and 0.359 (read 1, 42.9 ps).

| read | t mean (ps) | t sigma (ps) | variance over sigma_t^2 | V_SAin / K (t - t0), mean | sigma/mu | slope model sigma/mu |
|---|---|---|---|---|---|---|
| 0 | 696.3 | 25.9 | 1.087 | 0.892 | 0.071 | 0.066 |
| 1 | 731.2 | 26.9 | 1.172 | 0.860 | 0.068 | 0.063 |

The chi-square 95% band of the variance ratio is 0.813 to 1.206. The histograms are `report/readpath_t_tt_1v80_27C.png` and `report/readpath_sain_tt_1v80_27C.png`.
