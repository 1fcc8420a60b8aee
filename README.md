# IDRAS

IDRAS (Independent Distributions for Read Access Statistics) sets the sensing window of an SRAM
for a required read yield without stacking worst cases. It characterises the read path of the
smallest installed sky130 SRAM macro, `sram_1rw1r_32_256_8_sky130`, with ngspice Monte Carlo, and
applies the statistical method of *A Methodology for Statistical Estimation of Read Access Yield
in SRAMs* (Sections 2 and 3). This release holds the method's four inputs at tt, 1.8 V, 27 C,
with the kit's local mismatch switched on: the bit cell's read current and leakage, the bitline
slopes K0 and K1, each sense amplifier's thresholds T0 and T1 at the bitlines, and the timer's
stage delay and spread. The yield engine turns them into the smallest sensing window that meets
the macro's read yield, with the worst-case design beside it. A direct Monte Carlo of the reduced
read path, driven by its own timer, checks the method's predicted failure of a read 0 and a
read 1. The bit cell's statistics also cover a grid over VDD 1.60 to 1.95 V and -55 to 125 C,
read between its points by bilinear interpolation, so that you can take them where the part will
fly. At tt, 1.60 V and -55 C, however, the reduced macro described next reads wrong with the kit's
delay chain as with the window's, because the sense amplifier keeps its previous result. A reduced
macro, written from the kit's netlist and read through its own pins, then sets each port's delay
chain to the window and shows what the window buys against the macro as shipped. Every figure here,
the window and the macro's Liberty among them, is taken on the kit's SPICE netlist, which holds no
wiring capacitance. The figures do not hold for the macro as laid out: with the layout's
capacitance, the reduced macro at the window reads wrong.

## Set-up

You need the machine's own tools on PATH: ngspice 45, the sky130A kit under `$PDK_ROOT`
(default `/opt/pdk`), and `signoff`, the project's sign-off command (read `signoff help`).
Everything else is installed by the commands below, into a virtual environment in `.venv`.

```
make run     # installs, runs CI's fixed sample at tt_1v80_27C and prints the minimum window
make test    # the same, then the tests, signoff and the read-path validation (CI runs this)
make full    # writes the committed tables in models/ afresh, then the window and the report
make bench   # times the literal sampler on one core against numpy's draws; gates nothing
make costs   # the reduced macro's device count and load, reset and read costs; gates nothing
```

The committed tables in `models/` are written by `make full`, with 1,000 samples of the device
and threshold decks, 500 of the timer deck and 100 of the inventory deck. CI does not write them.
It writes a fixed sample of each study into `build/sample/` instead, from the first seeds of the
committed table, so that its draws are the table's own, and `idras check sample` holds every
statistic of it to the committed table (see Sign-off). The window, the report and the signoff
rows are made from the committed tables.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/idras-tables.toml` is signed off.
While the figures listed in `signoff/pending` are unmet, signoff ends `SIGNOFF OPEN`, and CI
prints that list after every run.

The Python packages are numpy, scipy, pandas, matplotlib, pytest, spicelib and liberty-parser,
all served by PyPI. Deck parameters are set by `idras/decks.py` as text, because spicelib's
`SpiceEditor` copies every include file it can find into the deck it writes, which would put the
kit's model files into each run deck.

## Commands

| command | does |
|---|---|
| `idras cells` | copies the port 0 read-path cells, the timer cells and the replica path's cells from the kit into `build/cells/`, and writes the reduced macro there as shipped and, from the committed macro table, at the window |
| `idras characterise device [--corner C] [--samples N]` | I_read and leakage Monte Carlo, writes `models/C/bitcell.csv` |
| `idras characterise grid [--samples N]` | the same at every point of the device grid in one run a sample, writes `models/C/bitcell.csv` for each point, and the interpolation errors at the off-grid points in `models/grid/interpolation_tt.csv` with the plots |
| `idras check interpolation` | recomputes each off-grid reading from the committed grid and each error from its table's own columns, checks that every off-grid point holds every statistic once, reruns the nominal decks at every point against the committed values, and holds each interpolation error to its cap |
| `idras check scaling` | one nominal read path at 1.60 V and 125 C against K at 1.8 V and 27 C scaled by the mean I_read of the dual-port read, within 5% |
| `idras interpolate --vdd V --temp T [--extrapolate]` | prints the bit cell's statistics read off the grid; outside it refuses unless asked, and then marks each figure |
| `idras characterise inventory [--corner C] [--samples N]` | the spread of every device size in the cells, writes `models/C/inventory.csv` |
| `idras sweep [--corner C]` | compares the table's nominal I_read with a DC sweep of the cell alone |
| `idras characterise keff [--corner C]` | K0 and K1 from one nominal read path per port state, and the frame's offset t0, writes `models/C/slope.csv` |
| `idras check keff [--corner C]` | compares K with I_read over the bitline capacitance, and the frame with a weak cell's boundary |
| `idras characterise threshold [--corner C] [--samples N]` | T0 and T1 of each sense amplifier sample, writes `models/C/threshold.csv` and the CDF plot |
| `idras check threshold [--corner C]` | compares the nominal amplifier's boundary with the read path's own |
| `idras characterise timer [--corner C] [--samples N]` | every stage delay of the (2, 6) and (6, 10) chains, writes `models/C/timer.csv` |
| `idras check timer [--corner C]` | holds each pair's variance to (n^2 + m^2) sigma_td^2 within the chi-square 95% band |
| `idras window [--corner C] [--yield Y] [--memory M] [--stages-to-wordline m] [--dies D]` | the smallest mean window that meets the read yield, the literal sampler's yield there and the worst-case window; M is `macro` or a size in bits that is a whole number of 8 kbit macros (`64kb`, `1Mb`, `4Mb`) |
| `idras check window` | recomputes the embedded default's window from the tables and holds the report's to it |
| `idras characterise device\|grid\|inventory\|threshold\|timer --sample --samples N` | CI's fixed sample: the first N seeds of the study, written into `build/sample/C/` with no plot; for the grid, at its four corners and at 1.8 V and 27 C |
| `idras check sample [--corner C]` | holds every statistic of the fixed sample to the committed table of the same seeds |
| `idras spec [--corner C]` | writes the `[[spec]]` rows of `signoff/rows.toml` from the tables |
| `idras validate --plan [--corner C]` | chooses each read's test window from the tables and writes the chains of `decks/readpath_mc.sp` and `models/C/readpath_plan.csv` |
| `idras check readpath [--corner C]` | finds each read's nominal boundary in `decks/readpath_mc.sp` by its trim and holds it to the slope table's within 1 ps |
| `idras validate [--corner C]` | holds each read's predicted failure to the 95% interval of signoff's direct Monte Carlo, and writes `report/readpath_C.md` and the error histograms |
| `idras characterise macro` | the reduced macro as shipped and its delay_chain re-sized to the window of `report/window.csv`, writes `models/tt_1v80_25C/macro.csv` |
| `idras check macro` | reads through the reduced macro at the committed chain against the window within 1 ps, checks its precharge against the threshold deck's, writes a 1 and a 0 and reads them back, and runs the replica deck against the shipped t |
| `idras costs` | the reduced macro's device count and the CPU-seconds of a load, an `alterparam` and `reset`, and one read, for both ports and for port 0 alone |
| `idras characterise arcs` | dout0's and dout1's four tables over clock transition and load at every grid point and cell centre, splitting a cell that misses, writes `models/tt_1v80_25C/arcs.csv` |
| `idras characterise cycle` | each clock's minimum period and high and low pulse widths by bisection of the read and port 0's write, checked at the value and 5% and 30% short, writes `models/tt_1v80_25C/cycle.csv` |
| `idras characterise pins` | each input's charge over VDD, rising and falling, writes `models/tt_1v80_25C/pins.csv` |
| `idras characterise constraints` | setup and hold of every input of both ports over clock and input transition, each searched on one port's reduced macro and tried 30% short, writes `models/tt_1v80_25C/constraints.csv` and the clock of `models/tt_1v80_25C/flop_clock.csv` |
| `idras check constraints` | searches addr0's setup at the CI grid point on the macro's flip-flop alone under the recorded clock, and holds the table's value to it within 5% or 2 ps |
| `idras liberty [--out DIR]` | writes the macro's Liberty from those tables into `liberty/` (or DIR), leaving out an arc that misses between grid points |
| `idras liberty --compare` | writes `report/liberty_compare.md`, the committed Liberty beside the shipped one |
| `idras spec --liberty` | writes `signoff/macro_rows.toml`, the rows that hold the committed Liberty to fresh runs, and `signoff/macro_port0_rows.toml` with its deck `decks/macro_constraints_port0.sp`, the setup and hold rows on port 0's logic alone |
| `idras report [--corner C]` | writes `report/C.md` |

Run them as `.venv/bin/python -m idras ...` or, inside the environment, as `idras ...`. A corner
is written as `tt_1v80_27C`. A bad corner, a missing kit file or subckt, a failed ngspice run, a
missing or garbled figure, a flipped cell, a leakage below 10 gmin VDD, a read that never comes
out right inside its search range, a yield outside (0, 1), an unknown memory or one that is not
a whole number of macros, or a missing or garbled signoff report stops the command with a message
that names it and, for a run, its folder under `build/runs/`. A check that misses prints each miss
and exits with 1.

## Cells

The cells are taken from the kit's SPICE files by their netlist names. The bit cell calls the
legacy alias `sky130_fd_pr__special_pfet_pass`, which ngspice 45 refuses, so that name is
replaced by `sky130_fd_pr__special_pfet_latch`, and each prepared file states the rewrite in its
header. `tests/test_kit.py` parses the kit files on its own and holds every prepared device's
model, W, L and nets to them.

| role | subckt |
|---|---|
| bit cell | `sky130_fd_bd_sram__openram_dp_cell` |
| sense amplifier | `sense_amp` |
| precharge | `precharge_0` (port 1: `precharge_1`) |
| column mux | `single_level_column_mux` (port 1: `single_level_column_mux_0`) |
| wordline driver | `wordline_driver`, with `nand2_dec` and `pinv_dec_0` |
| timer | `sky130_fd_sc_hd__inv_1`, `__clkinv_2`, `__buf_4`, `__dfxtp_1` |
| replica path | `sky130_fd_bd_sram__openram_dp_cell_replica`, `_dummy`, `delay_chain`, `pand3_0`, `pinv_0`, `pnand2_1` |

The wordline driver's devices are `nfet_01v8` and `pfet_01v8`. In the macro netlist
`special_nfet_01v8` appears in `pinv_dec`, four other inverters and `write_driver`, none of which
the driver calls. Of the timer cells, `sky130_fd_sc_hd__dfxtp_1` uses it.

## Decks

Each deck in `decks/` is a template that you can run by hand from that folder after
`idras cells` (`ngspice -b iread_dc.sp`). It loads the kit through `.lib`, which takes about 4 s.
IDRAS replaces that line with the section's `.include` lines, sets the seed with `.option seed`
and the temperature with `.temp`, and runs one deck per sample in its own folder with one ngspice
thread. The two device decks set no temperature of their own, so that signoff can run them at any
corner (ngspice takes 27 C when you run them by hand), and the grid study runs each of them once a
sample over all its points.
*Deck notes* (`doc/decks.md`) gives each deck's circuit, control order and printed figures.

| deck | measures |
|---|---|
| `iread_dc.sp` | I_read of a read 0 and a read 1 through port 0, with port 1 idle and with port 1 reading the same row |
| `leak_dc.sp` | leakage of an unaccessed cell through its port 0 access device, bitline at VDD, `gmin = 1e-18` |
| `iread_sweep.sp` | nominal I_read of the cell alone over a bitline sweep, the second simulation of the table |
| `device_mc.sp` | the on-current of one device of each model and size in the cells |
| `readpath.sp` | the reduced read path of port 0: a read 0 and a read 1, each primed by a read of the opposite data, with its slope, window, V_SAin and outcome |
| `readpath_mc.sp` | the same read path launched by its own timer from one clock, one Monte Carlo sample per run, each read at its test window |
| `threshold_tran.sp` | one sense amplifier sample in the read path with the bit cells nominal, searched for the window at which each read starts coming out right |
| `bitline_cap.sp` | the column's bitline capacitance from a constant current, the second simulation of the slope |
| `timer_tran.sp` | clkinv_2 and dfxtp_1 launching four inv_1 chains, each ending in a buf_4 on the macro's enable load, with every stage delay and the window of each (m, n) pair |

The read path holds, per read, two columns of 128 bit cells through the column mux into one sense
amplifier, with the precharge. The two reads share the wordline drivers of the two accessed rows,
as two column pairs of the macro do. The 126 unaccessed cells of each column are one instance
with `m = 126`, and the other 60 columns and the 2 replica columns on an accessed wordline one
instance with `m = 62`, so that a wordline carries 66 cells as in the macro. These lumped cells
come last in each deck. Port 1 reads the same row (`dual = 1` in `readpath.sp`).

Each deck starts with a priming read at a 1 ns window on ideal enables, and 1 ns of precharge. The measured
read's enables then come from the timer's own cells with the macro's loads: a buf_4 drives the
wordline enable, loaded by the enables of 127 idle wordline drivers and by the replica row (the wl0
devices of 65 dummy cells and one replica cell), and each sense enable is a buf_4 loaded by 32
amplifiers. In `readpath.sp` and `threshold_tran.sp` an ideal edge drives two inv_1 stages into each
buf_4. In `readpath_mc.sp` a clock edge through clkinv_2 and dfxtp_1 launches m = 2 inv_1 stages to
the wordline enable and, for each read, its own chain of n inv_1 stages to its sense enable, and
starts the flip-flop's slave latch with Q low. The wordline rises at the same time after precharge
ends in all three decks. The measured amplifier's enable follows its buf_4 through a behavioural
source, which loads nothing, so that the priming read can use the same amplifier.

## Results at tt, 1.8 V, 27 C, and over the device grid

### Bit cell

These figures come from `make full` (1,000 samples of each device deck from section `tt_mm`,
100 of the inventory deck). Each table in `models/` names its seeds in its first line.

| quantity | mean | sigma/mu | Shapiro-Wilk p | nominal |
|---|---|---|---|---|
| I_read, read 0 | 71.22 uA | 0.0518 | 0.016 | 71.10 uA |
| I_read, read 1 | 71.05 uA | 0.0477 | 0.57 | 71.10 uA |
| I_read, read 0, port 1 on the same row | 55.24 uA | 0.0660 | 0.94 | 55.16 uA |
| I_read, read 1, port 1 on the same row | 55.23 uA | 0.0633 | 0.26 | 55.16 uA |
| leakage (lognormal: ln mu -2.805, ln sigma 0.718, ln of pA) | 0.0805 pA | 0.959 | 4.5e-9 (of ln) | 0.0578 pA |
| N mu_leak / I_read, N = 128 | 1.45e-7 | | | |

Leakage is negligible on this macro at this corner. Its logarithm departs from a normal
(p = 4.5e-9 at 1,000 samples), so the lognormal is an approximation in the tails, and the
single-port read 0 departs at the 5% level (p = 0.016). The inventory found one device size with no
mismatch statistics in the kit's models, the bit cell's drain-only `special_pfet_latch` at
L = 0.08 um, and IDRAS gives it no sigma. The DC sweep gives a nominal I_read of 71.10 uA on both
sides and a leakage of 0.0578 pA, equal to the table's nominals within 1%. A hand calculation of
the latch NMOS spread from the kit's mismatch slopes and a nominal gm/Id gives 0.046 against the
inventory's 0.059. The plots are `report/bitcell_histograms_tt_1v80_27C.png` and
`report/iread_sweep_tt_1v80_27C.png`.

### Device grid

`idras characterise grid --samples 1000` (in `make full`) runs the device decks at every point of
VDD 1.60, 1.70, 1.80, 1.90 and 1.95 V and of 21 temperatures: -55, -52, -49, -46, -43, -40, then
every 5 C to 5 C, then 15, 27, 50, 75, 100 and 125 C. That is 105 points, each with a table in
`models/tt_<VDD>_<T>C/bitcell.csv`. The specification names -55, 27 and 125 C, and the other 18
temperatures were added until every interpolation error met its cap. Every point takes the seeds
of tt, 1.8 V, 27 C, so a sample is the same draw of mismatch at every point, and the table at
1.8 V and 27 C is the one above. Each sample is one run of each deck over the 105 points and the
264 off-grid points, which repeats the deck's analysis at each. On 2026-12-20 the command took
1,097 s of wall time on cores 0 to 5 of this machine and 6,452 CPU-seconds.

| quantity | lowest mean | highest mean | lowest sigma/mu | highest sigma/mu |
|---|---|---|---|---|
| I_read, read 0 | 45.75 uA (1.60 V, 125 C) | 98.25 uA (1.95 V, -55 C) | 0.0466 (1.95 V, 125 C) | 0.0619 (1.60 V, -55 C) |
| I_read, read 1 | 45.63 uA (1.60 V, 125 C) | 98.02 uA (1.95 V, -55 C) | 0.0430 (1.95 V, 125 C) | 0.0570 (1.60 V, -55 C) |
| I_read, read 0, port 1 on the same row | 34.67 uA (1.60 V, 125 C) | 78.11 uA (1.95 V, -55 C) | 0.0571 (1.95 V, -55 C) | 0.0800 (1.60 V, 0 C) |
| I_read, read 1, port 1 on the same row | 34.67 uA (1.60 V, 125 C) | 78.10 uA (1.95 V, -55 C) | 0.0549 (1.95 V, -55 C) | 0.0768 (1.60 V, 0 C) |

At 125 C the leakage has a mean of 10.0 pA at 1.60 V to 13.5 pA at 1.95 V (median exp(ln mu)
7.93 to 10.70 pA, ln sigma 0.679). At -55 C it settles at a median of 0.0100 pA at every VDD, with
ln sigma 0.004 to 0.007 and a kurtosis of its logarithm near 48: the models give a floor there
that neither VDD nor temperature moves, and the sampled spread rides on it as a thin tail. The
logarithm of the leakage departs from a normal at 27 C and below (Shapiro-Wilk p at most 6e-8),
so the bounds on its sigma take the table's kurtosis (see Sign-off). N mu_leak / I_read runs from
1.3e-8 (1.95 V, -55 C) to 2.8e-5 (1.60 V, 125 C), so leakage is negligible at every point.

The kit ships the Liberty of `sky130_fd_sc_hd` from -40 to 100 C and no cell at -55 C or 125 C,
so the figures at -55 C extrapolate the kit's device models below any temperature at which the
kit characterised its cells, and those at 125 C above it. `idras report` says so.

`idras/tables.py` reads the grid bilinearly in (VDD, T): the mean and sigma/mu of each I_read, and
the mean and sigma of the logarithm of the leakage. Outside the grid it refuses unless you ask for
extrapolation, and then it marks the figure (`idras interpolate --vdd V --temp T`).
`idras characterise grid` also measures each statistic at 264 off-grid points, the middle of
every cell and of every edge between two nodes, with the grid's own draws, so that the error is
the interpolation's and not the sampling's, and with one nominal run. The errors of the leakage's
ln mean and ln nominal are differences of logarithms, capped at ln 1.05 = 0.0488, so that its
median moves by under 5%. Every other error, the leakage's ln sigma among them, is relative and
capped at 5%. `models/grid/interpolation_tt.csv` holds every error, and `report/tt_1v80_27C.md`
gives each point's.

| statistic | largest error | at | cap |
|---|---|---|---|
| I_read mean (read 0 dual) | +0.0010 | 1.65 V, 62.5 C | 0.05 |
| I_read sigma/mu (read 0 dual) | +0.0037 | 1.65 V, -55 C | 0.05 |
| I_read nominal (read 0 dual) | +0.0010 | 1.65 V, 62.5 C | 0.05 |
| leakage ln mean | -0.0198 | 1.95 V, 87.5 C | 0.0488 |
| leakage ln sigma (relative) | -0.0270 | 1.60 V, 38.5 C | 0.05 |
| leakage ln nominal | -0.0211 | 1.95 V, 62.5 C | 0.0488 |

With -55, 27 and 125 C alone the logarithm of the leakage read 0.76 off at -10 C, in a scan of the
nominal decks at 0.5 C steps that was run by hand and is not part of the project, because it
bends from the floor into its exponential rise between -30 and 15 C. The sigma of its logarithm
grows from 0.004 at -55 C to 0.2 at -15 C, nearly doubling in 5 C near -55 C. The first run of
the command, on -55, -30, -15, 0, 15, 27, 50, 75, 100 and 125 C, read it 78% off at -42.5 C, so
the grid steps by 3 C from -55 to -40 C and by 5 C to 5 C.

`idras check interpolation` recomputes every reading from the committed grid, reruns the nominal
decks at all 369 points against the committed values within 2e-5, and holds each error to its cap.
The plots are `report/grid_iread_tt.png` (mean and sigma/mu of the dual-port I_read against VDD
at each temperature) and `report/grid_leak_tt.png` (the median leakage against temperature), each
with the interpolation drawn through the nodes and the off-grid points marked.

K scales by the mean I_read of the dual-port read (lead paper, Section 4). `idras check scaling`
runs the nominal read path at 1.60 V and 125 C and measures K0 = 3.122 and K1 = 3.172 V/ns,
against 3.167 and 3.201 V/ns scaled from 1.8 V and 27 C by the grid's mean I_read: -1.43% and
-0.91%, inside the check's 5%.

### Bitline slopes

These figures come from `idras characterise keff` and `idras check keff` in `make full`.
K is the slope of the bitline differential between its 10% and 30% of VDD crossings, from wordline
50%, and sigma_K is K times sigma/mu of the matching I_read. The boundary is the window, from
wordline 50% to sense enable 50%, at which the nominal read path starts reading right against
the primed amplifier.

| read | port 1 | K (V/ns) | sigma_K (V/ns) | boundary (ps) | offset t0 (ps) |
|---|---|---|---|---|---|
| read 0 | reads the same row | 5.045 | 0.333 | 673.6 | 379.3 |
| read 1 | reads the same row | 5.100 | 0.323 | 708.5 | 381.7 |
| read 0 | idle | 6.453 | 0.334 | 593.8 | 365.3 |
| read 1 | idle | 6.384 | 0.305 | 621.0 | 368.1 |

A weaker cell does not read right at a window that scales as 1/I_read from wordline 50%. The
boundary of a cell of strength k (the measured cell as an instance with `m = k`) follows
t0 + (boundary - t0) / k, so the yield engine takes V_SAin = K (t - t0), with t0 from the
boundaries at k = 1 and k = 0.7. At k = 0.5 the frame predicts 967.9 and 1,035.3 ps against
searched boundaries of 965.2 and 1,033.5 ps. The hand calculation divides the table's nominal
I_read of 55.16 uA by the bitline capacitance of `decks/bitline_cap.sp` (10.43 and 10.30 fF) and
gives 5.29 and 5.36 V/ns, 4.8% and 5.0% above K. It is allowed 10%, because the table's I_read is
taken with the bitline at VDD, while a probe in the read path measured 52.5 uA over the slope's
window. Written out cell by cell, the columns gave the same K to six digits.

### Sense amplifier thresholds

These figures come from `idras characterise threshold` (1,000 samples from `tt_mm`, seeds in
the first line of `models/tt_1v80_27C/threshold.csv`) and `idras check threshold`, both in
`make full`. Each sample's boundary t is searched in one ngspice run with the bit cells held
nominal, so that the cell's spread enters only through K, and T = K (t - t0).

| quantity | mean | sigma | Shapiro-Wilk p | Anderson-Darling p | nominal |
|---|---|---|---|---|---|
| T0 | 1475.8 mV | 159.3 mV | 0.00016 | 0.0023 | 1483.6 mV |
| T1 | 1663.0 mV | 120.3 mV | 0.15 | 0.13 | 1665.8 mV |
| boundary of a read 0 | 671.8 ps | 31.58 ps | | | 673.4 ps |
| boundary of a read 1 | 707.8 ps | 23.59 ps | | | 708.3 ps |

The correlation of T0 and T1 is -0.710 (`report/threshold_cdf_tt_1v80_27C.png`). At 1,000
samples both tests reject a normal T0. Its skew is -0.33, so its upper tail, where reads fail, is
lighter than the normal fit's: the boundary's 99th and 99.9th percentiles lie 2.04 and 2.51 sigma
above its mean, against 2.33 and 3.09 for a normal, and the fit errs on the long side of the
window. T1 is not rejected (skew -0.13). The thresholds lie far above an isolated amplifier's
offset (+75 to +157 mV), because the amplifier holds its previous result: once the falling
bitline drops about a threshold voltage, the mux conducts and the latch pulls it back, so it
stalls near 0.9 V while the cell overpowers the latch. T is therefore a differential of the
linear frame, not a voltage that the bitline reaches. The nominal amplifier's boundary is 0.04%
and 0.02% short of the read path's own, against an allowance of 2%.

Each trial takes its verdict from the latch 0.5 ns after sense enable 50%. After the two ends of
the range, the search tries the nominal boundary and steps out from it until the boundary is
bracketed. It then takes the secant of the latch margin at the latest of six probes, 50 to
300 ps after sense enable 50%, that has two trials unsaturated and of their verdict's sign, and
it stops when the trials bracket the boundary to 0.1 mV of K t, that is, to two adjacent steps
of the 10 fs grid on which the sense-enable edge can be placed (its time is printed to six
digits). It took 6 to 29 trials a read, 11.1 on average, where the bisection of the previous
release took 11 to 27, 19.7 on average. A sample of the study takes about 10 CPU-seconds on this
machine, against about 15 for the bisection (six of signoff's samples, each run with both decks
at once on two cores).

The verdict is monotone in the measured t, from wordline 50% to sense enable 50%, but not
exactly in the time of the sense-enable edge. On a 20 ps step the measured 50% crossing moves by
up to 1 ps between edges 10 fs apart, while in the table's 2,000 reads no wrong trial lay later
in measured t than a right one. The deck therefore prints the middle of the
measured t of the latest wrong and the earliest right trial, and that bracket's width
(`bracket0_mv`, `bracket1_mv`). In 130 of the table's 2,000 reads the bracket stays wider than
0.1 mV, up to 5.8 mV, because the crossing jumps between two adjacent edges, which no search can
split (`idras:threshold-bracket-floor`).

The search was compared with the bisection of a2fced1 on the study's 200 committed seeds and on
signoff's 100 threshold seeds (seeds 1 to 100), each run with both decks: 600 reads. In 598 of
them the two searches' brackets in measured t overlap, and in the other two they miss by 0.007
and 0.006 ps, the floor of that monotony (one bisection run holds a wrong trial 0.006 ps later
than a right one). The printed boundaries agree within 0.1 mV in 569 reads and differ by up to
2.0 mV (0.39 ps) in the others, where one of the two brackets was that wide. Against itself, with
its range moved by 1 ps, the bisection differs in 22 of the study's 400 reads, by up to 1.3 mV.
The comparison scripts were run by hand and are not part of the project.

The measured enables come from buf_4 drivers with the macro's loads. With the ideal 50 ps enables
of the previous release the boundaries were 414 and 452 ps, with sigmas of 15.7 and 14.1 ps. The
slow sense enable (638 ps from 10% to 90%) leaves the amplifier's isolation devices on while its
tail turns on, so the amplifier's own mismatch spreads the boundary twice as wide. A 20 ps time
step moves the nominal boundaries by under 0.9 ps against a 5 ps step.

### Timer

These figures come from `idras characterise timer` (500 samples from `tt_mm`, seeds in the first
line of `models/tt_1v80_27C/timer.csv`) in `make full`. One clock edge through clkinv_2 and dfxtp_1 launches four
chains of inv_1 stages. Each wordline chain ends in a buf_4 that drives the enables of the 128
wordline drivers and the replica row, and one of the drivers lifts a wordline across 64 columns
and the 2 replica columns. Each sense chain ends in a buf_4 that drives the enables of 32 sense
amplifiers. t is measured from wordline 50% to sense enable 50%, the frame of the slopes and
thresholds.

| quantity | mean | sigma |
|---|---|---|
| inv_1 stage driven by an inv_1 (t_d, sigma_td) | 28.63 ps | 0.894 ps |
| first stage, driven by the flip-flop | 33.5 ps | 3.2 ps |
| clock to Q of dfxtp_1 | 227.6 ps | 5.1 ps |
| buf_4 on the wordline enable, rise 10% to 90% | 632.8 ps, 1,127 ps | 10.6 ps |
| buf_4 on the sense enable, rise 10% to 90% | 426.8 ps, 638 ps | 6.2 ps |
| wordline driver behind the buf_4 | 357.3 ps | 20.4 ps |

| (m, n) | t from wordline 50% | sigma of t | sqrt(n^2 + m^2) sigma_td | variance ratio |
|---|---|---|---|---|
| (2, 6) | -456.6 ps | 24.2 ps | 5.65 ps | 18.3 |
| (6, 10) | -457.4 ps | 25.8 ps | 10.42 ps | 6.11 |

Both ratios lie outside the chi-square 95% band of 0.880 to 1.128 for 500 samples, so the lead
paper's form is a listed miss (`idras:timer-sigma-form`). Between the enables the ratios are 5.46
and 1.44, also outside. Neighbouring stages correlate by 0.103, so the stages mismatch almost
independently, and the spread of t comes mostly from the wordline driver, whose input is the slow
edge of the buf_4. t is negative at these pairs, because the wordline side's buf_4 and driver take
563 ps more than the sense side's buf_4. `idras check timer` prints the ratios. The 5 ps time step
moves a stage delay by under 0.3 ps against a 1 ps step on one sample.

### Read-path Monte Carlo

`decks/readpath_mc.sp` runs the read path with its timer once for each sample, and signoff's
`readpath` bench runs it 200 times (seeds 1 to 200). Each read has its own test window, which
`idras validate --plan` chose from the 200-sample tables of the previous release before any
direct run, at a predicted failure of 0.30. The plan measures the nominal t of the deck and trims each sense chain with a capacitor on
its second stage, because one stage pair moves t by 56 ps. `idras validate` predicts each read's
failure as P(K (t - t0) < T), with K, T and t each normal: K and sigma_K of the dual-port read,
T0 or T1, the nominal t of the plan, and sigma_t from the timer study. sigma_t is the measured
sigma of the (2, 6) pair with the added stages as independent stages of sigma_td, 24.8 ps,
because the lead paper's sqrt(n^2 + m^2) sigma_td (42.9 ps) misses the timer's own spread
(`idras:timer-sigma-form`). The predictions below are made from the committed 1,000-sample
tables.

| read | chain (m, n), trim | nominal t | predicted failure | observed of 200 | 95% interval |
|---|---|---|---|---|---|
| read 0 | (2, 48), 0.3125 fF | 697.8 ps | 0.286 | 61 | 0.242 to 0.374 |
| read 1 | (2, 48), 3.828 fF | 727.9 ps | 0.314 | 63 | 0.251 to 0.384 |

Both predictions lie inside the Clopper-Pearson interval, which is the gate: `make test` runs
`idras validate` after signoff and fails when either misses. With the lead paper's sigma_t the
predictions would be 0.329 and 0.359, also inside, so the failure counts alone cannot tell the
two forms apart. The spread of t can: the direct runs' t has a sigma of 25.9 and 26.9 ps, whose
variance is 1.09 and 1.17 times the model's, inside the chi-square 95% band of 0.813 to 1.206
that `idras validate` also holds, while the lead paper's form gives 0.36 and 0.39. Two reads
each held to a 95% interval fail a correct model together with a probability of 0.08.

V_SAin over K (t - t0) has a sigma/mu of 0.071 and 0.068 against the slope model's 0.066 and
0.063, and a mean of 0.89 and 0.86, because the linear frame runs ahead of the bitline, which the
primed latch holds back. The histograms are `report/readpath_t_tt_1v80_27C.png` and
`report/readpath_sain_tt_1v80_27C.png`, with the table in `report/readpath_tt_1v80_27C.md`.
`idras check readpath` finds the deck's own nominal boundaries at 673.4 and 708.6 ps, against the
slope table's 673.6 and 708.5 ps.

The run stops 2.1 ns after precharge ends, 0.5 ns or more after each sense enable, where the
previous release ran 0.5 ns longer. On signoff's 200 samples, run with a2fced1's deck and with
this one, every t, V_SAin and verdict came out the same to the last printed digit, and every
latch had settled to within 0.2 mV of a rail at the earlier stop. The shorter run takes 269 time
points against 299. The lumped cells were written out cell by cell on one sample
(`test_lumped_cells_of_the_monte_carlo_deck`), and V_SAin moved by 0.024% and 0.007%.

The time step matters for the long chain. With a 5 ps step the nominal t of the planned chains
is 41.6 and 35.1 ps shorter than with the 20 ps step, while the read's boundary barely moves: the
deck's nominal read 0 turns right at 674.5 ps of its own t against 674.2 ps in the threshold deck,
both at 5 ps, and at 673.4 ps against 673.6 ps in the slope table, both at 20 ps. The plan, the
Monte Carlo and the decks behind the slope and threshold tables all run at 20 ps, so the check
compares like with like. The timer study keeps its 5 ps step, because its stage delays differ by
fractions of a picosecond, so the Monte Carlo's t must not be compared with the timer table's
means.

### Minimum window

`idras window` (the last step of `make run`) gives these figures for the macro at a read yield of
0.999. The memory is two banks, one per port, each with its own window draw and 32 amplifiers of
256 cells. The slopes and thresholds are those of the dual-port read. Both banks take them from
port 0's column, and port 1's own column is not characterised. m is 17, the gates from the macro's
clock pin to a wordline, which `idras/timer.py` counts in the netlist: the clock buffer
(6), the clock inverter (1), the gated clock (2), the wordline enable buffer (6) and the wordline
driver (2).

| figure | value |
|---|---|
| statistical window t | 1,027.1 ps |
| n, sigma_t at that window | 52.9 stages, 49.6 ps |
| literal sampler at that window | 9,987 of 10,000 dies pass, 95% interval 0.99778 to 0.99931 |
| worst-case window | 1,212.1 ps |
| worst case over statistical | 1.180 |

The exact yield is E_t[(E_T[(1 - p0)^256 (1 - p1)^256])^32] per bank by Gauss-Hermite quadrature,
where a cell's failure p is a normal tail of K (t - t0) < T, and the window is its root. The
literal sampler follows the lead paper's Section 3, steps 1 to 9, with each die drawn afresh from
its own seed. The worst case puts together the slowest of 16,384 cells, the worst of 64
thresholds and the shorter of 2 windows, each at the z at which that many draws pass with a
probability of 0.999 (z = 5.29, 4.16 and 3.29). Leakage lowers each K by N mu_leak / I_read =
1.9e-7 and does not move the window. The curve is `report/yield_vs_window.png`, with its points in
`report/yield_vs_window.csv`. A die count below 10 / (1 - Y) is flagged, because it cannot resolve
the target.

`--memory` takes any whole number of macros, each as two such banks: `64kb` is 8 macros and 16
banks, `1Mb` 128 macros and 256 banks, `4Mb` 1,024 banks. A size that is not a whole number of
8 kbit macros is refused. The quadrature integrates each distinct bank once. The literal sampler
draws each die's normals in blocks of up to 2^20 in the order in which its banks take them, and
compares each amplifier's lowest slope draw with the draw at which its margin crosses zero, so
that a cell costs little more than its draw. Its verdict on a die differs from checking every
cell's margin only where a draw lies within a rounding error of that crossing. It spreads dies
over one worker per core, and the count does not depend on how many.

`idras window --memory 1Mb --dies 1000` took the times below on 2026-12-20, each held to cores 0
to 3 of this machine with `taskset`.

| sampler | wall | CPU-seconds (user plus system) |
|---|---|---|
| previous release (commit 4826254) | 961 s | 961 |
| this release (commit 76b9de5) | 57 s | 164 |

`make bench` times, in one process pinned to one core, the sampler on a 1 Mb die at its
worst-case window, where every die passes and draws all its 4,210,944 normals, and numpy drawing
the same count in one call, a die of each in turn. It prints both and their ratio last, and
gates nothing. On 2026-12-20, with the sampler of commit 76b9de5 on core 7 of this machine
otherwise idle, it gave 95.0 ms of CPU a die for the sampler against 76.0 ms for the draws, a
ratio of 1.25 (1.28 on a second run). The sampler of commit 4826254, timed by the same method on
8 dies, took 126.9 ms against 75.5 ms (1.68), so most of that commit's 961 CPU-seconds went to
integrating 256 equal banks afresh at every step of the search and the curve.

The window rests on the lead paper's sigma_t = sqrt(n^2 + m^2) sigma_td and on the tails of T0
and T1. With the 200-sample tables of the previous release, in 20,000 dies drawn at the window
the 26 failing banks came from windows 3.0 sigma_t short on average, with the failing amplifier's
threshold 2.6 sigma above its mean (1.4 to 3.8 sigma from the 10th to the 90th percentile).
Threshold sigmas 20% wider move the window by +19.9 ps. No check yet holds the window from the
normal fits to one from the measured thresholds (`idras:review:threshold-tail`).
The macro itself times its sense enable through a replica bitline and a 9-stage delay chain, not
through a chain of n inverters, and a review measured a sigma of t of 26 to 27 ps on that path
(`idras:review:replica-timing`). The next section sets that chain to the window.

### The macro's sense timing

`idras characterise macro` (in `make full`) reads through the pins of a reduced macro that
`idras/macro.py` writes from the kit's netlist, first with the kit's 9-stage `delay_chain` and
then with each port's chain re-sized to the window above. The runs are nominal, from section `tt`
at 1.8 V and 25 C, the corner of the kit's macro Liberty, while the window comes from the
statistics at 27 C. The clock is 8 ns with 50 ps ramps, and each dout carries 6.89 fF.
`models/tt_1v80_25C/macro.csv` holds the figures below, and *Deck notes* gives the reduced
macro's contents and the decks' figures.

The reduced macro keeps the macro's name and 123 ports, both ports' control logic and address
flip-flops whole, the decoder path of the two accessed rows, the replica columns and bit 0's data
path: 253 of the netlist's 10,254 leaf gates. Of the 10,001 it leaves out, the 1,550 that touch a
kept net load it as 63 `m`-multiplied copies. `tests/test_macro.py` holds the connected gate width
of each of its 269 kept nets to the full netlist's, and that of `wl_en0`, 265.94 um, also by hand.

The read starts at the clock's falling edge, which raises `wl_en`; the rising edge captures the
address and chip select and starts the precharge. `decks/macro_read.sp` gives the read 0's cycle a
high phase 0.5 ns longer than the read 1's: port 0's wordline then follows the falling edge by
2,219 and 2,197 ps, 23 ps apart, and the rising edge by 6,719 and 6,197 ps, 523 ps apart. The
kit's netlist gives slow internal clocks: the clock buffer ends in an inverter of 2 um devices
that clocks 46 flip-flops, and wl_en rises in 1,730 ps from 10 to 90%.

| figure | port 0 shipped | port 0 at the window | port 1 shipped | port 1 at the window |
|---|---|---|---|---|
| delay_chain stages | 9 | 5 | 9 | 1 |
| trim capacitor | none | 0.400 fF | none | 19.41 fF |
| t, wordline 50% to s_en 50% | 1,368.3 ps | 1,027.3 ps | 1,569.0 ps | 1,027.1 ps |
| access, clock fall to dout 50% in a read 1 | 3,627.2 ps | 3,330.7 ps | 3,439.2 ps | 2,947.1 ps |
| s_en 50% to dout 50% in a read 1 | 63.7 ps | 108.3 ps | 80.8 ps | 130.6 ps |
| dout 10 to 90% in a read 1 | 883.8 ps | 575.6 ps | 884.3 ps | 119.8 ps |
| p_en_bar low time (precharge) | 1,681.7 ps | 1,342.5 ps | 1,789.5 ps | 1,268.5 ps |
| w_en pulse of a write | 2,255.3 ps | 1,915.6 ps | | |

t is the later of the read 0 and the read 1, which differ by up to 2 ps. It comes within 0.25 ps
of the window, while a step bound of 5 ps in place of the decks' 10 ps moves it by 1 to 2 ps (and
one of 50 ps by 21 ps). Chains of 1 to 11 stages give t = 687 to 1,541 ps on port 0 and 879 to
1,742 ps on port 1, about 86 ps a stage; at one stage port 0's read 1 comes out wrong, 22 ps below
the read path's nominal boundary of 708.5 ps at 27 C. dout's rise starts before s_en, while the
amplifier still follows the bitline, so its 10 to 90% time is longer than s_en to dout.

The shipped macro waits 1,368 and 1,569 ps for every read, and the method needs 1,027.1 ps at a
read yield of 0.999, so the window takes 341 ps off port 0's t and 542 ps off port 1's, and 297
and 492 ps off their access times.

A read 0 after a read 1 moves dout only after the rising edge, when the precharge reopens the
amplifier onto the recharged bitlines: dout falls 3,578 ps after that edge on port 0 and 2,161 ps
on port 1, before the falling edge that starts the read at a 50% duty cycle. After the falling
edge dout stays low. The Liberty therefore gives dout's fall from the rising edge (below).

The chain also ends the precharge and the write pulse (M1). At the window the shortest p_en_bar
low time is 1,268.5 ps, on port 1, against the threshold deck's 1,000 ps, so the precharge rounds
settle in the first and the threshold table stays the one at 1 ns. Had it been shorter, the study
would stop and ask for the threshold study to be rerun at it, because that study's CI sample and
signoff's bench take the deck's `tprecharge` (`idras:macro-precharge-rerun`).
`test_committed_macro_precharge_is_not_shorter_than_the_threshold_decks` fails when the macro's
precharge is the shorter. Through port 0's pins, at the 8 ns period and after a first read, the
study writes a 1 into bit 0 of row 0 and a 0 into row 1, each read back in the next cycle,
through both chains: each is stored and read back right.

`idras check macro`, in CI, reruns the committed chain and the write side by side, holds each
port's t to the window within 1 ps, every other figure to the table within 1 ps, 1 mV or 0.1%,
the starting edge, the precharge against the threshold deck's, and the write. It also runs
`decks/macro_replica.sp`, a second simulation of port 0's shipped t written in the deck from the
kit's subckts and started by a wl_en ramp of the reduced macro's 1,730 ps rise: 1,367.8 ps against
the reduced macro's 1,368.3 ps (-0.04%), held within 5%. The access time, dout's transition, the
precharge and the write pulse have no second simulation in this check; the Liberty's deck gives
the first three afresh (below). When the
window moves by more than 1 ps, `idras check macro` fails until you run `idras characterise
macro` again.

The whole study (the shipped run, the runs at 1 to 11 stages in parallel, four trim trials one
at a time, and the writes) took 2,008 CPU-seconds (user plus system) and 18 minutes of wall time
on 8 cores on 2026-12-21, which CI does not run. Its costs are in the CI budget below.

### The macro's Liberty

`liberty/sram_1rw1r_32_256_8_sky130_tt_1v80_25C.lib` models the kit's netlist of the macro, without
wiring capacitance, at tt, 1.8 V and 25 C with the window above. `idras liberty` writes it from
four tables of `models/tt_1v80_25C/`: `macro.csv` (the chain), `arcs.csv`, `cycle.csv` and
`pins.csv`, which `idras characterise arcs`, `cycle` and `pins` make from nominal runs of the
reduced macro at the window (*Deck notes*). Its units, thresholds (50% delays, 10 to 90% slews)
and delay template's first index come from the shipped
macro Liberty, read with liberty-parser, its area from the kit's LEF (376.48 um by 446.235 um), and
its pins from the netlist's ports, so it has no `wmask1`. The bus types run MSB first with `downto :
true` (M4). Each bus carries bit 0's figures, because the reduced macro leaves the other bits'
dout unconnected; the setup and hold of `addr0` are those of `addr0[1]`, the row bit that the study
moves.

| pin | what the Liberty gives |
|---|---|
| `clk0`, `clk1` | `clock`; capacitance; `minimum_period`; `min_pulse_width` high (rise constraint) and low (fall constraint) |
| `dout0`, `dout1` | `memory_read`; a `falling_edge` arc with `cell_rise` and `rise_transition` (the read 1) and a `rising_edge` arc with `cell_fall` and `fall_transition` (the return to zero); `max_capacitance`; no capacitance of its own |
| `din0` | capacitance; `memory_write` on `clk0`; `setup_rising` and `hold_rising` on `clk0` |
| `addr0`, `csb0`, `web0`, `wmask0` | capacitance; `setup_rising` and `hold_rising` on `clk0` |
| `addr1`, `csb1` | capacitance; `setup_rising` and `hold_rising` on `clk1` |

dout is the sense amplifier's output. It rises after the falling edge in a read 1 and falls after
the next rising edge, when the precharge reopens the amplifier, whatever the next read holds; so
the fall, which is the read 0's data and the end of the read 1's, hangs on the rising edge. A
`falling_edge` arc with a `cell_fall` would need a negative delay that moves with the duty cycle.

The tables run over the clock's 10 to 90% transition and dout's load. The clock index starts from
the shipped 1.25, 5 and 40 ps, adds 200 and 600 ps, and ends at 1,600 ps, past the slowest edge of
an hd clock buffer or inverter at its largest load (1,514.2 ps, `clkbuf_8`, from the hd tt
Liberty). The load index starts at one dfxtp_1 D pin, 1.678 fF, in place of the shipped 1.7225 fF,
keeps 6.89 and 27.56 fF and ends at 55.12 fF, which is `max_capacitance` (M5). The study runs every
grid point and every cell's centre, and splits a cell whose centre misses its bilinear lookup by
more than 5% or 2 ps along the axis over which its table changes more; one such round added 4.284
and 41.34 fF, for 6 transitions by 6 loads and 71 points in all.

At the shipped middle point, a 5 ps clock edge and 6.89 fF (`models/tt_1v80_25C/arcs.csv`):

| arc | dout0 | dout1 |
|---|---|---|
| `cell_rise`, falling edge to dout 50% (the access time) | 3,309.7 ps (left out) | 2,933.0 ps |
| `rise_transition` | 652.6 ps (left out) | 121.3 ps |
| `cell_fall`, rising edge to dout 50% | 3,572.2 ps | 2,143.8 ps |
| `fall_transition` | 369.0 ps | 373.6 ps |

The delays grow by about 140 ps over the clock index and by 240 (rise) to 800 ps (fall) over the
load index; the transitions move with the load alone. Of the 280 values between grid points, every
one of the tables kept lies within its bound; the closest is dout1's `rise_transition` at 1,100 ps
and 2.981 fF, 1.62 ps off its lookup against a bound of 4.5 ps. dout0's `rise_transition` cannot
be tabulated: in a read 1, dout0 rises to a bump before s_en (0.77 V at 1.678 fF, 0.49 V at 6.89 fF)
and dips again, and the dip stays above 10% of VDD from about 2 fF, so the 10 to 90% time jumps
from 115.7 ps at 1.678 fF to 644.2 ps at 2.981 fF, and the lookup misses by -262.5 ps (-40.7%)
there. OpenSTA warns of a `cell_rise` without its `rise_transition`, so dout0's whole `falling_edge`
arc is left out and listed (`idras:macro-liberty:dout0-rise`); its `cell_rise` alone misses no
between point by more than 0.21%.

The cycle comes from bisections on the reduced macro at the window, to 1% from a quarter of the
study's 8 ns clock, one for each port at once on `decks/macro_arcs.sp` and one on port 0's write
(`decks/macro_write.sp`): the period at a 50% duty cycle, and each phase with the other at 4 ns. A
port works at a cycle when cycles 2 and 3 at that cycle read 1 and 0 right with s_en reaching 90%
of VDD, the precharge before the read 0 is no shorter than the threshold deck's 1,000 ps, t is no
shorter than at 8 ns less 2 ps (S2), and each delay and each transition that the Liberty carries
stays within 5% or 2 ps of its value at 8 ns, so that the tables hold at the published cycle (Z1).
A write works when both written cells hold their values at the end of the run, after each one's
read. The published value is the longest of the read's, the write's and the threshold deck's
precharge; the last can never bind here, and the guard of S2 that binds is the precharge inside
the read's test (`models/tt_1v80_25C/cycle.csv`):

| figure | clk0 | what fails 5% short | clk1 | what fails 5% short |
|---|---|---|---|---|
| `min_period` | 5,656.2 ps | port 0's access moves by -5.9% | 5,093.8 ps | the reads |
| `min_pulse_width` high | 2,828.1 ps | port 0's access moves by -5.9% | 1,164.1 ps | t is 5.4 ps shorter |
| `min_pulse_width` low | 1,492.2 ps | the reads | 2,546.9 ps | the reads |
| the write, port 0 | period 4,343.8 ps, high 2,171.9 ps, and low down to the bisection's floor of 1,000 ps | | | |

Each published value was run again: every port reads (and port 0 writes) right at it, and each
port fails 5% and 30% short of it. At clk0's published period and high pulse port 0's access is
3,149.5 ps, 4.8% short of its value at 8 ns, because port 0's clock buffer rises about 2 ns
after clk0 (Z1); its `cell_fall` and `fall_transition` stay within 0.2%. At every published
value t is within 1.9 ps of its value at 8 ns, and the precharge is 1,190 ps or more.

Each input is a D pin of the macro's own `dff`: 4.73 fF rising and 4.72 fF falling, against 4.99 fF
from its gate area (0.6 um^2 at 8.33 fF/um^2; `tests/test_arcs.py`). Each clock is 1.83 fF, against
1.85 fF from 0.222 um^2. The Liberty gives the larger edge as `capacitance`, with both edges.

Setup and hold come from `idras characterise constraints` (`models/tt_1v80_25C/constraints.csv`).
Each value is the latest arrival before the clock's 50% point (setup) or the earliest removal after
it (hold) at which one edge of the reduced macro, with one port's logic alone, still reads or
writes right, found by a search to 1% or 1 ps (*Deck notes*). Each input's check sees the failure
it guards: a late address reads the other row, which holds the other level; a late chip select
starts or drops the access; a late write enable turns the read into a write or back; a late data or
mask bit writes the wrong level or none. `rise_constraint` is the input's rising edge, and
`fall_constraint` its falling one. The tables run over the clock's transition (1.25, 200 and
1,600 ps) and the input's (1.25 and 1,600 ps), past the slowest hd clock edge (M5). Every cell's
centre is searched too, and a table whose centre misses its bilinear lookup by more than 5% or
2 ps gains a point along its faster axis: port 1's four `fall_constraint` tables gained 800.6 ps
of input transition, and `csb1`'s setup 400.9 ps too.

At the CI grid point, a 200 ps clock and a 1.25 ps input edge, in ps:

| input | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|
| `addr0`, `din0`, `web0` | -1,976 | -1,616 | 1,992 | 1,640 |
| `csb0` | -1,992 | -1,616 | 2,008 | 1,624 |
| `wmask0` | -1,976 | -1,624 | 1,992 | 1,640 |
| `addr1` | -516 | -330 | 520 | 332 |
| `csb1` | -520 | -326 | 524 | 328 |

Port 0's flip-flops sample about 2 ns after clk0 rises, because its clock buffer ramps over about
3 ns into 46 flip-flops; port 1's, with 9, sample about 0.5 ns after clk1. So every setup is
negative and every hold positive, and the window in which an input may not move lies 1.6 to 2 ns
after clk0's edge. A rising input is sampled about 360 ps later than a falling one on port 0 and
190 ps later on port 1; the runs show the difference at each edge of the `dff`, and no run here
traced it through the flip-flop's nodes. Each setup and the hold of the same edge differ by the
search's resolution, 2 to 24 ps apart at the grid point. Every value grows with the clock's
transition, by 96 to 112 ps over 1,600 ps, and shrinks with the input's, by 64 to 224 ps. No search found a value that works
below one that failed, and every point failed 30% short of its value. The shipped file gives
0.165 ns of setup and -0.052 ns of hold on every input.

Three more runs back the tables. Searched again with a 5 ps largest step, addr0's setup rise at
the grid point is -1,984 ps against -1,976 ps (within the 1% resolution). With clk0 high for its
min_pulse_width, 2,828 ps, where clk_buf0 stops short of the rail, addr0's four values move by 8
ps or less. And the macro's `dff` alone, clocked by the clk_buf0 that the reduced macro gave
(`idras check constraints`, in CI), puts addr0's setup rise at -1,984 ps against -1,976 ps; the
fall table's -1,616 ps would miss it by 368 ps.

`idras liberty --compare` writes `report/liberty_compare.md`, the shipped macro Liberty beside this
one. The shipped file's tables are constants from OpenRAM's analytical model, so the comparison is
reported, not bounded, and the specification's median error against the kit's tables is not
applied to this cell. The headers agree but for the bus types, which the shipped file declares LSB
first. The shipped access time is 0.478 ns at the middle point against 2,933 ps here on port 1
(port 0's is left out); the shipped cell_fall, also from the falling edge, is 0.478 ns against
3,572 and 2,144 ps from the rising edge here; its transitions are 2 to 16 ps against 76 to 1,457
ps; its cycle is 0.119 ns and its pulse width 0.0595 ns against 5.1 to 5.7 ns and 1.2 to 2.8 ns;
and every input is 6.89 fF against 4.73 fF (1.83 fF on the clocks). Its setup is 0.165 ns and its
hold -0.052 ns on every input; at its middle point, a 5 ps clock and a 5 ps input edge, this file
gives a setup of -1,944 to -1,960 ps rising and -1,584 to -1,592 ps falling on port 0 and -480 to
-484 and -290 to -294 ps on port 1, and a hold of 1,960 to 1,976 and 1,592 to 1,608 ps on port 0
and 484 to 488 and 292 to 296 ps on port 1. The shipped file has `wmask1`, which the netlist
lacks.

signoff judges the Liberty in `signoff/idras-macro.toml` (*Sign-off*). On 2026-12-21 the cycle
study took 28 minutes of wall time on 8 cores, side by side with the arcs study, whose 71 runs
ended 3 minutes later; CI runs neither. The constraints study's first pass, 28 tables of 8 points,
took 80 minutes of wall time on 8 cores that day, and its two rounds of added points with the three
searches that back the tables another 24; its 259 points took 1,791 runs, each a single edge of one
port's netlist alone.

## Sign-off

`signoff/idras-tables.toml` judges the statistics through `[[spec]]` rows. `idras spec` writes
two rows for each quantity at tt, 1.8 V, 27 C: the mean and sigma/mu of each I_read, the mean and
sigma of the logarithm of the leakage, the mean and sigma of each read's boundary, which signoff
searches afresh in every sample, and the mean and sigma of the window t of each timer pair, with
one row for the mean inv_1 stage delay. Each row is bounded by z s sqrt(1/n_table + 1/n_signoff),
where s is the spread of one sample of the statistic: sigma for a mean, sigma sqrt((kurtosis - 1)
/ 4) for the leakage's ln sigma, from the kurtosis of the logarithm in the table, sigma/sqrt(2)
for the other sigmas, which is the same formula for a normal, and sqrt(n) times
cv sqrt((1 + 2 cv^2) / 2n) for sigma/mu. signoff runs 200 fresh samples of the device benches,
and 100 of the threshold and timer benches, to keep CI within its hour. On synthetic normal
tables of this size (1,000 table samples against 200 of signoff) a correct table fails a mean
row at 0.0031 to 0.0034, a sigma row at 0.0030 and a sigma/mu row at 0.0028 per row, against
0.0026 designed, because the bound uses the table's own estimate of the spread
(`tests/test_spec.py`, at the family of 19 rows of the previous release). With the 200-sample
tables of an earlier release a sigma/mu row failed at 0.0040. Two more rows hold the nominal K0
and K1 to signoff's own run of `decks/readpath.sp` within 1%, which covers only numerical
differences, since the run is the same deck at the same models. The nine cells are `[[cell]]`
entries with a bench and a reason. Rows hold each amplifier sample right at the longest window and
wrong when sense enable meets wordline 50%, and the nominal read path right at its long window
with the accessed wordline above 0.9 VDD. Every row of the read path, thresholds and timer names
the corner `tt` alone, because those studies are characterised there alone.

The device grid adds two unseen points, which `idras spec` writes into `signoff/rows.toml` as
`[[corner]]` entries with ten rows each: 1.94 V and 118 C, in the last interval of both axes, and
1.66 V and -26 C, where the leakage leaves its floor. At each, signoff runs 200 fresh samples of
the device benches, and each row holds them to the grid's bilinear reading. Every point of the
grid shares the same draws, so the nodes' sampling errors move together, and s is taken as the
reading of the nodes' spreads, which is exact when they move together and wider otherwise. To the
sampling term each row adds the largest interpolation error measured at the off-grid points in
and around its cell, and `idras spec` refuses to write a row whose error passes its cap. The 19
rows at tt and the 20 at the unseen points form one family of 39, with z = 3.220. The stored
state of each device sample is held below VDD/2 at all three corners.

The rows `readpath_fail_read0` and `readpath_fail_read1` run `decks/readpath_mc.sp` 200 times and
hold each read's failure fraction to 10 to 50% (`statistic = "mean"` of the 0/1 figures
`fail_read0` and `fail_read1`). They are not an accuracy bound of their own. `idras validate`
reads the two fractions from `build/signoff/idras-tables/report.json` and fails unless each
read's predicted failure lies inside the Clopper-Pearson 95% interval of its count. A missing or
garbled report, a missing row, or a fraction that is no count of the samples fails it too. The
row `readpath_quiet_before_launch` holds, in every sample, the wordline and sense enables below
10% of VDD until the launching clock edge, so that no pulse from the flip-flop's start reaches the
amplifier before its read.

signoff's deck for a bench repeats the subckts of a listed cell's netlist after its includes, and
an `m`-multiplied instance of such a subckt (here `nand2_dec`) then fails in ngspice with
"Undefined parameter [m]". `decks/timer_tran.sp` therefore writes the 127 idle wordline drivers'
NAND out device by device, which is the same load, and `test_idle_drivers_are_nand2_dec_device_for_device`
holds it to the kit's cell.

`signoff/idras-macro.toml` judges the macro's Liberty, at its corner `tt` (1.8 V, 25 C). Its
`liberty` check reads the file with OpenSTA and Yosys and holds its pins to the reduced macro's
ports and its area to the kit's LEF. The macro is a `[[cell]]` whose netlist is the reduced macro
at the window, with a bench and a reason, because the full macro cannot be simulated arc by arc
(R5); its `logic` and `arcs` are judged by that bench's binding rows. `idras spec --liberty` writes
the 37 rows of `signoff/macro_rows.toml` from the committed Liberty, over five runs, and the 30
rows of `signoff/macro_port0_rows.toml`, over 30 runs of `signoff/idras-macro-port0.toml`, whose
cell is the reduced macro with port 0's logic alone (M3) and whose bench deck,
`decks/macro_constraints_port0.sp`, is the constraints deck less port 1's lines, which `idras spec
--liberty` writes:

| rows | run | bound |
|---|---|---|
| each table of dout0 and dout1 between grid points, at the centre of the cell above the shipped middle point (22.5 ps, 17.225 fF) | `decks/macro_arcs.sp` at 8 ns | the Liberty's bilinear lookup within 5% or 2 ps, whichever is larger |
| each port reads right at its clock's `min_period`, its t is no shorter than at 8 ns less 2 ps, and each table at its grid point (5 ps, 6.89 fF, the deck's defaults) | `decks/macro_arcs.sp`, both clocks at their own period | 1; the t of `models/tt_1v80_25C/cycle.csv`; the Liberty's value within 5% or 2 ps |
| each port fails 5% short of its period | the same, 5% short | 0 |
| port 0 writes a 1 and a 0 at clk0's `min_period` | `decks/macro_write.sp` | 1 |
| each input's rising and falling capacitance | `decks/macro_pins.sp` | within 5% |
| addr0, din0 and web0 work at the setup and hold of each of their four tables at the grid point (200 ps of clock, 1.25 ps of input transition) | `decks/macro_constraints_port0.sp`, one run each | 1 |
| the same fail 30% short of each value | the same | 0 |
| for the rising tables, the same fail 5% or 2 ps short of the setup and of the hold, so that a fresh search would land within 5% or 2 ps of the Liberty's value | the same | 0 |

These rows are the Liberty's CI sample: accuracy gates, which never stand in `signoff/pending`. The
same 30 rows on the whole reduced macro passed on 2026-12-21 (`signoff run`, 8 cores), and took
about twice the CPU. A
constraint row names only the parameters that differ from the deck's own, whose defaults are the
grid point's: signoff names each run's folder after all of them, and the whole set ran past the
file system's 255 characters.
`[[rebuilt]]` holds the committed Liberty to the one that `idras liberty --out build/liberty`
writes from the committed tables. The pulse widths have no row: `idras characterise cycle`, which
`make full` runs, checks each at its value and 5% and 30% short of it, with the write. Rows at both
pulse widths took two more runs, about 100 s of CI on 2 cores, and on a day as slow as the slowest
seen they would take CI past its hour (*CI budget*).

signoff hands a bench the cell's netlist itself and copies into the deck every subckt of any other
file the deck includes, so the macro's bench decks include no netlist and `idras` adds the include
in its own runs: copies of the reduced macro's leaf cells beside the netlist's own made each
`m`-multiplied load copy fail with "Undefined parameter [m]". signoff also rewrites a probe two
levels into the cell, such as `v(xmacro.xcell.q)`, as `v(xmacro.xcell_q)`, so the four accessed
bit cells of the reduced macro bring Q and Q_bar out as ports, and the decks set them one level
down.

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project.

| fault | patch | caught by |
|---|---|---|
| bit cell pass-gate length doubled | `bitcell_passgate_length.patch` (each port 0 access device as two L = 0.15 devices in series) | the I_read rows (signoff measured 46.4 uA) and the prepared-netlist test |
| threshold in mV read as V | `threshold_mv_as_v.patch` | the reader's test against a hand conversion, and `idras check window` |
| read-0 and read-1 thresholds swapped | `thresholds_swapped.patch` | `idras check window`, and `tests/cases/asymmetric_reads.toml`, whose window moves from 300 to 520 ps by hand |
| (n - m)^2 in place of n^2 + m^2 | `n_minus_m_squared.patch` | `idras check window` and the hand value of sigma_t at (2, 6) |
| leakage added to I_read | `leakage_added.patch` | `tests/cases/leakage_heavy.toml`, with N mu_leak = 0.3 I_read, 385.7 ps by hand |

CI's fixed sample runs the first 200 seeds of the device decks at five points of the grid (its
four corners and 1.8 V, 27 C, in one run a sample over the five), 50 of the inventory deck, 40 of
the threshold deck and 100 of the timer deck. `idras check sample` holds it to the committed
tables twice. First, every value of each fresh table must equal, within 2e-5, the same sample as
`make full` wrote it into `models/<point>/sample/`, so any change of a deck, the kit or the
code shows at once. Second, every statistic of the fresh sample must lie within
z s sqrt(1/n - 1/N) of the committed table, where n and N are the two sample counts and s is the
spread of one sample of the statistic, as in the rows above: sigma for a mean, sigma
sqrt((kurtosis - 1) / 4) for the leakage's ln sigma, sigma/sqrt(2) for the other sigmas,
cv sqrt((1 + 2 cv^2) / 2) for a sigma/mu, 1 - rho^2 for a correlation, and for the pooled inv_1
stage sqrt(sum 2 sigma_i^4) / (2 k sigma_pool) over its k = 20 stages. The first n samples are
part of the N, hence the minus sign. z is the two-sided Bonferroni z at 0.05 for every statistic
of the four tables at 1.8 V and 27 C and the bit cell tables of the other four points: 164
statistics and z = 3.611. Of them the nearest to its bound, the mean of one timer stage, used 0.89
of it when the tables were written. With sigma/sqrt(2) in place of the kurtosis the leakage's ln
sigma at 1.60 V and at 1.95 V, -55 C, missed its bound, by up to 1.09 of it, because the floor's thin tail
gives its logarithm a kurtosis near 48. The slope table has no fixed sample. CI holds it by
`idras check keff`, by signoff's nominal rows and by `idras check readpath`.

`idras check window` recomputes the embedded default's window from the tables. When the tables
are the ones that `report/window.csv` names by their sha256, the window must agree within
0.01 ps. When they were sampled afresh, it may move by 3 standard errors of the inputs' sampling
(10.8 ps, by central differences of the window over the standard error of each input, most of it
from the spread of K1). On the default case the threshold swap moves the window by +7.1 ps,
(n - m)^2 by -52.5 ps and the millivolts read as volts to 569 ns, each far past 0.01 ps. The swap
would pass the 3 standard errors of tables sampled afresh, and `tests/cases/asymmetric_reads.toml`
catches it by hand. Leakage added moves the window by 0.0003 ps, because N mu_leak / I_read is
1.9e-7 (R8), so that fault is caught on `tests/cases/leakage_heavy.toml`.

## CI budget

CI must end within 60 minutes on 2 cores. A clean clone of commit 9319046 ran `.ci/run` on this
machine on 2026-12-21, held to 2 cores with `taskset -c 6,7` while the other cores stood idle,
with an empty HOME and `CI=true`. It passed in 3,554 s of wall time and 6,393 CPU-seconds (user
plus system), 59.2 minutes, inside the hour by 46 s. The wall seconds of each step come from the
time at which the step's command, or signoff's line for the group, appeared in the output. The
other columns are the same kind of run of b1b9f55 (two hours earlier that day, with the setup and hold rows on the whole
reduced macro), of ee80917 (earlier that day) and of b68b63d.

| step | 9319046 | b1b9f55 | ee80917 | b68b63d |
|---|---|---|---|---|
| install and cells | 82 | 61 | 72 | 92 |
| fixed sample: device decks 2 x 200 at five grid points | 108 | 77 | 74 | 116 |
| fixed sample: inventory 50 | 17 | 13 | 12 | 17 |
| fixed sample: threshold 40, and the nominal amplifier | 231 | 195 | 159 | 262 |
| fixed sample: timer 100 | 181 | 153 | 130 | 179 |
| `check sample`, `check interpolation`, `check scaling`, `sweep`, `check keff`, `check threshold`, `spec` | 93 | 78 | 90 | 87 |
| window (its check against the report, the search, 10,000 dies of the literal sampler, the curve) and report | 33 | 29 | 28 | 28 |
| `check macro` (the read at the window and the write side by side, the replica deck) | 156 | 117 | 116 | 164 |
| `check constraints` (addr0's setup on its flip-flop alone) | 12 | 9 | | |
| `liberty`: `idras liberty`, `signoff run signoff/idras-macro.toml` (five runs of the reduced macro, OpenSTA and Yosys) and, from 9319046, `signoff run signoff/idras-macro-port0.toml` (30 runs of port 0 alone) | 593 | 890 | 297 | |
| unit tests | 267 | 232 | 197 | 268 |
| signoff: spec rows (iread and leak benches at 200 samples each at tt and at the two unseen points, threshold and timer at 100, the read path at 200, the nominal read path) | 1,476 | 1,565 | 1,149 | 1,590 |
| signoff: 10 faults | 236 | 214 | 214 | 207 |
| validate (the read path's frame check, the prediction, the histograms) | 70 | 60 | 71 | 64 |
| total | 3,554 | 3,693 | 2,608 | 3,075 |

The setup and hold rows first ran on the whole reduced macro (b1b9f55): the Liberty step grew from
297 to 890 s and the run to 3,693 s, over the hour. 9319046 runs them on port 0's logic alone, as
M3 asks, and its Liberty step took 593 s although the machine ran slower still: the unchanged
steps took 1.1 to 1.46 times as long as in ee80917's run. At ee80917's speed the Liberty step of
9319046 would take about 440 s and the whole run about 2,800 s. Measure on an idle
machine: a run of 4160097's parent while other work loaded cores 0 to 5 took 2,138 s against
1,814 s.

`make full` writes the grid with 1,000 samples (`idras characterise grid --samples 1000`, 1,097 s
of wall time and 6,452 CPU-seconds on cores 0 to 5 on 2026-12-20), which CI does not run.

`idras costs` (`make costs`) measured the reduced macro on 2026-12-21, each figure from one
ngspice run (CPU-seconds, user plus system):

| netlist | nfet_01v8 | pfet_01v8 | other devices | load | `alterparam` and `reset` | one read |
|---|---|---|---|---|---|---|
| both ports | 515 | 660 | 441 | 4.6 | 2.2 | 52.5 |
| port 0 alone | 291 | 365 | 328 | 3.3 | 2.1 | 26.5 |

A read is a third of `decks/macro_read.sp`'s three-cycle transient, less the load. Two earlier
runs of the command that day, with other runs on the machine and an earlier clock in the deck,
gave 47.1 and 53.2 CPU-seconds for it with both ports and a load of 7.2, so take these figures to
about 10%, the load to more. A transient, not a reload, is therefore the unit of the macro's cost, and
each run of `decks/macro_arcs.sp` measures both ports at once, each on its own rows. `idras check
macro` runs two transients side by side, the read at the committed chain with both ports and the
write with port 0 alone, and signoff's macro run five more.

The same kind of run of a2fced1 took 83 minutes 42 seconds (9,282 CPU-seconds). Three things
cut it, and no signoff row lost a sample:

- The threshold search needs 11.1 trials a read against 19.7, so a sample takes 44% fewer
  instructions (callgrind on signoff's sample 1: 23.1 against 41.0 billion). Its 100 samples in
  signoff are the largest step left.
- The read-path run stops 0.5 ns sooner, which takes 3.3% off a sample's instructions
  (callgrind on signoff's sample 1: 8.99 against 9.30 billion). Most of its cost is loading the
  timer's 98 inv_1 instances through the kit's device wrappers.
- CI runs the fixed sample above in place of the 200-sample studies and the slope study's
  boundary searches, while `make full` writes the committed tables. On 8 cores `make full` of an
  earlier release, before the grid, with its signoff and validation, took 41 minutes of wall time
  and 17,270 CPU-seconds.

## Layout

| path | holds |
|---|---|
| `idras/` | the kit access, run pool, deck rendering, fits, tables and plots (`plots.py`, which imports no other module of IDRAS), the reduced macro's writer (`macro.py`), a module per study (`studies.py` for the device and inventory studies, `grid.py` for the device grid and its interpolation errors, `keff.py`, `threshold.py`, `timer.py`, `readpath.py` for the direct Monte Carlo's plan and validation, `access.py` for the macro's read through its pins, `arcs.py`, `cycle.py` and `pins.py` for its Liberty's tables), the kit's own Liberty and LEF read (`shipped.py`), the Liberty writer (`liberty.py`) and its comparison with the shipped one (`compare.py`), a corner's four input tables read once (`inputs.py`), the yield engine (`yieldsim.py`), its window command (`window.py`) and its benchmark (`bench.py`), CI's fixed sample against the committed tables (`sample.py`), spec rows, report and command line. Imports run one way, from the kit up to the report and the command line |
| `decks/` | the SPICE templates |
| `models/` | the fitted tables, committed, each with the command and seeds that made it, and in `sample/` CI's fixed sample as `make full` wrote it; `grid/` holds the interpolation errors at the grid's off-grid points |
| `signoff/` | `idras-tables.toml`, `idras-macro.toml` and `idras-macro-port0.toml`, the generated `rows.toml`, `macro_rows.toml` and `macro_port0_rows.toml`, and `pending` |
| `liberty/` | the macro's Liberty at tt, 1.8 V and 25 C, written by `idras liberty` |
| `tests/` | the tests, with `cases/`, `fixtures/` and `faults/` |
| `report/` | the report of the embedded default, the read-path validation that `idras validate` writes after signoff, and the Liberty comparison |
| `doc/design_review.rst` | the design review table |
| `doc/decks.md` | each deck's circuit, control order and printed figures |
