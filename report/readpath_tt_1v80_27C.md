# Read-path Monte Carlo at tt_1v80_27C

signoff's `readpath` bench ran `decks/readpath_mc.sp` once for each sample. `idras validate` predicted each read's failure from the slope, threshold and timer tables and the nominal t of the plan, and read the observed counts from signoff's report.

| read | nominal t (ps) | sigma_t (ps) | predicted | observed | 95% interval | verdict |
|---|---|---|---|---|---|---|
| 0 | 699.1 | 24.0 | 0.299 | 58 of 200 | 0.228 to 0.358 | inside |
| 1 | 728.0 | 24.0 | 0.301 | 65 of 200 | 0.261 to 0.395 | inside |

| read | t mean (ps) | t sigma (ps) | V_SAin / K (t - t0), mean | sigma | slope model sigma |
|---|---|---|---|---|---|
| 0 | 696.8 | 23.9 | 0.871 | 0.069 | 0.070 |
| 1 | 726.9 | 25.4 | 0.858 | 0.057 | 0.060 |

The histograms are `report/readpath_histograms_tt_1v80_27C.png`.
