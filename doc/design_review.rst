Design review
=============

IDRAS was reviewed before design work by reviewers who saw only the specification and the plan.
Each finding below keeps its ID from the review of the first plan (R1 to R10), the second review
(S1 to S5), the review of the threshold and slope measurement (T1 to T4), the review of the timer
and the yield engine (U1 to U5), the review of the read-path Monte Carlo (V1 to V8), the review
of the macro Liberty and STA plan (M1 to M5), the review of the CI budget change (W1 to W6) or the
review of the landed studies' code (X1 to X6), and the project's own rows found while building the
reduced macro (Y), its Liberty (Z) and its setup and hold (AA).
The last column names the test or run that covers the fix, or the part of the design that will
build it while it stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``sense_amp`` gates only its NMOS tail, so it holds its last result on its inputs, and the
       NMOS column mux charges the low side only to VDD - Vt. A read 0 after a read 1 failed at
       every window up to 200 ps in a two-column path.
     - blocks the mission
     - Work in the bitline frame: V_SAin is the bitline differential at sense enable 50%, K the
       bitline slope, and each amplifier has thresholds T0 and T1 measured through precharge, mux
       and amplifier, primed by a read of the opposite data.
     - ``decks/readpath.sp`` and ``decks/threshold_tran.sp`` prime every measured read with a
       read of the opposite data. ``test_read_against_primed_amplifier_fails_with_a_large_differential``
       shows both reads wrong with more than 0.5 V of bitline differential. The threshold study
       measured T0 and T1 on 200 amplifiers, signoff's rows ``threshold_read0_right`` to
       ``threshold_read1_wrong_short`` hold every sample's range, and ``idras check threshold``
       holds the nominal amplifier's boundary to the read path's within 2% (0.3% and 0.1%).
   * - R2
     - An isolated amplifier flips at +75 to +157 mV, so a read 0 fails at most 0.37% at a window
       shared with the read 1, and the 10 to 50% failure row cannot pass.
     - breaks a requirement
     - Each read has its own test window near 30% predicted failure. A read that still shows 0%
       is a listed miss with its Clopper-Pearson interval.
     - ``idras validate --plan`` chose each read's chain and trim in ``decks/readpath_mc.sp``
       from the tables, at a predicted failure of 0.300 (read 0, 697.8 ps) and 0.301 (read 1,
       727.9 ps). signoff's rows ``readpath_fail_read0`` and ``readpath_fail_read1`` observed 61
       and 63 failures of 200, inside 10 to 50%, and ``idras validate`` holds each prediction to
       the Clopper-Pearson interval of its count. ``test_plan_gives_unequal_reads_their_own_windows``.
   * - R3
     - Counting dies cannot resolve a 0.999 or 0.9999 target with 1,000 dies, and keeping draws
       for common random numbers needs 8 to 17 GB.
     - breaks a requirement
     - The window comes from the exact yield by quadrature. The literal sampler checks it at
       yields of 0.3 to 0.8 with at least 10/(1 - Y) dies, and regenerates each die from its seed.
     - ``idras/yieldsim.py`` finds the window on the exact yield, by Gauss-Hermite quadrature
       in t, T0 and T1 (64 nodes, within 1.4e-4 of 128 nodes in failure at the default window).
       ``test_exact_yield_against_literal_sampler`` runs 1,000 dies at yields of 0.3, 0.55 and
       0.8, and the 99.9% interval of each count holds the exact yield and excludes a failure
       twice or half as likely. ``test_literal_regenerates_each_die_from_its_seed`` and
       ``test_die_count_just_past_what_resolves_the_target_is_flagged`` (10,000 dies resolve 0.999,
       9,999 are flagged).
   * - R4
     - Rows at 95% each on 30 grid points all pass a correct model with probability 0.215, and
       bilinear interpolation reads 0.55% high at 76 C.
     - blocks the mission
     - Each bound is z sigma sqrt(1/n_table + 1/n_signoff) with a two-sided Bonferroni z for the
       whole family, plus a measured interpolation allowance.
     - ``idras spec`` writes ``signoff/rows.toml`` with z = 3.220 for its 39 statistical rows: 19 at
       tt, 1.8 V, 27 C and 10 at each of the grid's two unseen points, 1.94 V and 118 C and 1.66 V
       and -26 C. ``tests/test_spec.py`` checks z, the half width by hand at a grid point and at an
       unseen point (with its allowance and the nodes' spread), a table off by 1.01 of the bound on
       both sides, and the false-failure rate per row in 20,000 synthetic trials of a 1,000-sample
       normal table against 200 samples of signoff at 19 rows: 0.0031 for a mean row, 0.0028 for a
       sigma/mu row, and 0.0034 and 0.0030 for the leakage's ln mean and ln sigma rows, against
       0.0026 designed. A bootstrap error of sigma/mu gave twice the designed rate and was
       replaced by the normal formula. The leakage is judged on its logarithm, whose sigma spreads
       with the table's kurtosis (``test_sigma_spread_of_a_heavy_tail_against_repeated_draws``),
       because below 50 C its logarithm is far from normal. The interpolation allowance is S4's.
   * - R5
     - The macro's Liberty cannot be judged arc by arc on any macro netlist here: 2,000 sky130
       FETs load in 94 s, and a full read of the macro ran over 30 minutes.
     - blocks the mission
     - The macro cell is judged by signoff's ``liberty`` check and, for timing, by a ``[[cell]]``
       with ``bench`` and ``reason`` whose rows hold each value to the reduced macro netlist. CI
       holds tt only.
     - ``signoff/idras-macro.toml``: its ``liberty`` check passes, and 37 rows written by
       ``idras spec --liberty`` hold the Liberty's arcs at a grid point and between grid points,
       clk0's and clk1's ``minimum_period`` at and 5% short of it, the write at it, and every
       input's capacitance, to fresh runs of the reduced macro.
   * - R6
     - 127 unaccessed cells lumped with ``mult = 127`` made a column 5.7 times too light, because
       the latch wrapper uses ``mult`` only in its mismatch term.
     - breaks a requirement
     - Use the instance multiplier ``m``, and hold a lumped column's bitline slope to a full
       column's within 2%.
     - ``test_lumped_column_slope_equals_full_column`` writes out every cell of the ``m = 126``
       and ``m = 62`` instances of ``decks/readpath.sp`` and holds K0 and K1 within 2%. They
       agreed to six digits, because the lumped cells are nominal.
   * - R7
     - CI did not fit 60 minutes on 2 cores, with the read-path Monte Carlo run twice and 6 MB of
       raw file per sample.
     - breaks a requirement
     - The read-path Monte Carlo runs once, as signoff's row. Decks print ``.meas`` and ``print``
       results and write no raw file. Each issue measures its CPU-seconds.
     - The README's CI budget table: a clean clone of 661be5b, with the device grid, passed
       ``.ci/run`` on 2 cores in 2,090 s and 3,746 CPU-seconds. No deck writes a raw file. The read path's 200 samples run
       once, in signoff. The
       lumped cells stand last in the deck, and ``test_lumped_cells_of_the_monte_carlo_deck``
       writes them out on one sample: V_SAin moved by 0.024% and 0.007%, and both verdicts held.
   * - R8
     - Access leakage is 0.058 pA at 27 C while the default gmin adds 1.81 pA, so the leakage deck
       measured gmin. N mu_leak / I_read is 1e-7 to 2e-5, so the fault "leakage added to I_read"
       moves the window by at most 4e-5.
     - breaks a requirement
     - Leakage decks set ``.option gmin=1e-18`` and fail below 10 gmin VDD. The report gives
       N mu_leak / I_read and says that leakage is negligible. The fault is caught on a case with
       N mu_leak = 0.3 I_read.
     - ``decks/leak_dc.sp``; ``test_leak_floor_just_past_the_limit``; the device study measured a
       nominal leakage of 0.0578 pA and N mu_leak / I_read = 1.57e-7 at tt, 1.8 V, 27 C (2.0e-7
       against the dual-port I_read that the window uses). Under the planted fault the default
       window did not move in its printed digits (711.906 ps, with the ideal enables of that
       release). ``tests/cases/leakage_heavy.toml``
       gives 385.714 ps by hand, and ``test_leakage_lowers_the_slope_as_by_hand`` fails under the
       fault, which gives 253.8 ps. Over the device grid N mu_leak / I_read runs from 1.3e-8 at
       1.95 V and -55 C to 2.8e-5 at 1.60 V and 125 C, and the report lists it at every point.
   * - R9
     - A pass gate of L = 0.30 stops ngspice, because ``special_nfet_latch`` has one bin up to
       L = 0.1505 um, and signoff counts a crash as no catch.
     - breaks a requirement
     - The fault builds each port-0 access device as two L = 0.15 devices in series.
     - ``tests/faults/bitcell_passgate_length.patch`` and its three ``[[fault]]`` entries. signoff
       measured a mean I_read of 46.4 uA under the fault against a row of 70.2 to 72.3 uA, and
       ``tests/test_kit.py`` fails on the changed netlist.
   * - R10
     - The macro has two read ports with their own amplifiers and control, so 0.999 on port 0
       alone gives about 0.998 for the macro.
     - breaks a requirement
     - The default memory is two banks, one per port. Port 1's precharge and mux equal port 0's
       device for device.
     - ``test_port1_twins_equal_port0``. The default memory of ``idras window`` is two banks of
       32 amplifiers of 256 cells, each with its own window draw, and
       ``test_banks_in_either_order_give_the_same_window`` holds two unequal banks to one window
       in either order.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A port 1 read of the same row raises the cell's low node, so port 0's I_read falls, while
       every study drove port 0 alone. Nominal I_read measured 71.1 uA alone and 55.2 uA with
       both wordlines high.
     - breaks a requirement
     - The device study measures I_read in both states (``iread0_dual``, ``iread1_dual``) and
       signoff holds both. The slope, the read-path Monte Carlo and the default window must use
       the dual state.
     - ``decks/iread_dc.sp``, the rows ``iread0_dual_mean`` to ``iread1_dual_sigma_over_mu``, and
       ``test_dual_port_read_lowers_iread``, which measures both states. The slopes, thresholds,
       default window and ``decks/readpath_mc.sp`` use the dual state
       (``test_read_path_decks_read_in_the_dual_port_state``).
   * - S2
     - A cycle time bisected on a nominal sample until the read fails leaves the amplifier at its
       trip point, so about half of real amplifiers fail at the published min_period.
     - breaks a requirement
     - Publish no min_period or pulse width shorter than the precharge time of the threshold
       study, or bisect only until T0 or T1 rises by an allowance that the window includes.
     - ``idras characterise cycle`` publishes nothing shorter than the threshold deck's 1,000 ps,
       and a cycle counts as working only when the precharge before the read is no shorter than
       that and t no shorter than at 8 ns less 2 ps. The precharge binds clk0's period and high
       pulse (855.6 ps 5% short of the period), and t clk1's high pulse (5.4 ps shorter 5% short).
       signoff's rows hold both clocks' period at and 5% short of its value.
   * - S3
     - A one-bit reduced macro drives 2 columns from a wordline driver that drives 64 in the
       macro, and one amplifier from a sense-enable driver that drives 32, so access and cycle
       times come out fast, and the Liberty is checked against the same netlist.
     - breaks a requirement
     - Load every shared net with ``m``-multiplied copies of the omitted gates, and test each
       net's connected gate width against the full macro netlist.
     - The read-path decks load each accessed wordline with 66 cells (the 64 columns and the
       macro's 2 replica columns), the wordline enable with the 127 idle drivers' NAND inputs and
       each sense enable with 32 amplifiers. ``test_wordline_load_matches_the_macro`` counts the
       cells on a wordline of the macro's ``replica_bitcell_array`` and in every deck. The reduced
       macro loads each kept net with ``m``-multiplied copies of the gates it leaves out, and
       ``test_every_kept_net_carries_the_full_macros_gate_width`` holds all 269 kept nets to the
       full netlist's connected gate width, with ``wl_en0`` (265.94 um) also by hand.
   * - S4
     - Leakage rises roughly exponentially with temperature, so a bilinear table is far off
       between grid points, and an uncapped interpolation allowance lets the row pass. Nominal
       leakage measured 0.0578, 0.987 and 9.52 pA at 27, 76 and 125 C, so linear interpolation
       reads 4.86 times high at 76 C and interpolating its logarithm reads 0.75 times.
     - breaks a requirement
     - Interpolate the logarithm of leakage, cap the allowance at 5% apart from the sampling
       term, and add temperature points until it is met.
     - ``idras characterise grid`` adds 18 temperatures to the specification's -55, 27 and 125 C
       (3 C steps from -55 to -40 C and 5 C steps to 5 C, where the leakage leaves its floor, then
       15, 50, 75 and 100 C) and measures each statistic at 264 off-grid points (the middle of
       every cell and of every edge) with the grid's own draws and one nominal run. The largest
       errors are 0.0010 of an I_read mean, 0.0037 of a sigma/mu and 0.0270 of the leakage's ln
       sigma, against a cap of 0.05, and 0.0198 and 0.0211 in ln of its mean and nominal, against
       ln 1.05 = 0.0488. ``idras check interpolation`` recomputes every reading and error and reruns
       the nominal decks in CI, ``grid.allowance`` refuses a row past its cap
       (``test_allowance_past_its_cap_fails``, ``test_unseen_row_just_either_side_of_the_cap``),
       and ``test_leakage_interpolation_at_76C`` reads the grid at 62, 76 and 87 C against fresh
       runs.
   * - S5
     - The window search varies the mean of t without saying how n and m follow, though sigma_t
       is sqrt(n^2 + m^2) sigma_td, so the window can be too short for the chain that makes it.
     - breaks a requirement
     - Make m an input with a non-zero default counted from the macro netlist, set n = m + t/t_d
       at every step, and print n and m with the window.
     - ``yieldsim.window_sigma`` sets n = m + t/t_d at every step of the search, and
       ``idras window`` prints m, n and sigma_t with the window. m defaults to the 17 gates from
       the macro's clock pin to a wordline, found by ``timer.clock_to_wordline``.
       ``test_window_sigma_by_hand`` and ``test_macro_clock_to_wordline_stages_by_hand``.

Review of the threshold and slope measurement
---------------------------------------------

The plan measured T0 and T1 with ideal voltage ramps on the bitlines. The first runs showed
that the primed amplifier pulls the falling bitline back through the mux, which stalls it near
0.9 V, so an ideal source would hide the effect that sets the boundary. The thresholds are
therefore measured with the bit cells held nominal on the real column, and T is the slope times
the boundary time. That change was reviewed in the same way, with the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A boundary that scales as 1/I_read through the origin is wrong for weaker cells. The read
       0 boundary of a cell of strength k measured 715.5, 543.3, 447.5 and 414.0 ps at k = 0.5,
       0.7, 0.9 and 1, which fits 112.5 ps + 301.5 ps / k, while the frame predicted 459.5 ps at
       k = 0.9. A 0.999 window came out 12% long.
     - breaks a requirement
     - Take V_SAin = K (t - t0), with t0 from the nominal read path's boundaries at k = 1 and
       k = 0.7, T = K (t - t0), and a check at k = 0.5.
     - The slope study measured t0 = 112.3 and 115.6 ps. ``idras check keff`` predicted the
       k = 0.5 boundaries within 0.1% and 0.5% of a search. ``test_offset_by_hand`` and
       ``test_tail_check_just_past_its_tolerance_and_swapped``.
   * - T2
     - The 50 ps ideal sense enable is far from the real one. A buf_4 driving the enables of 32
       amplifiers rises in 647 ps (10% to 90%) and moves the read 0 boundary from 414 to 666 ps.
     - blocks the mission
     - Drive both enables through the timer's buffers with their real loads, in the threshold
       deck and the read path alike.
     - ``decks/readpath.sp``, ``decks/threshold_tran.sp`` and ``decks/readpath_mc.sp`` drive
       the measured read's enables through buf_4 with the macro's loads
       (``test_measured_enables_come_from_buf_4``). The wordline enable's edge leads the end of
       precharge, so that the wordline rises 724 ps after it in each deck. The nominal
       boundaries moved from 413.9 and 452.3 ps to 673.6 and 708.5 ps, the thresholds' window
       sigmas from 15.7 and 14.1 ps to 33.4 and 23.4 ps, and the 0.999 window from 711.9 to
       1,030.8 ps. Every read stays wrong when sense enable meets wordline 50% (signoff's
       ``threshold_read0_wrong_short`` and ``threshold_read1_wrong_short``).
   * - T3
     - The boundary is counted from wordline 50%, but the timer's t = (n - m) t_d runs between
       the enables. The wordline driver adds 174 and 176 ps, 42% of the read 0 boundary.
     - blocks the mission
     - Add the wordline driver's delay and spread to the timer's t, or count the boundary from
       the wordline enable.
     - The timer deck drives a wordline through the macro's ``wordline_driver``, and the timer
       study measures t from wordline 50%. The driver behind buf_4 took 349 ps, with a sigma of
       20 and 21 ps over 200 samples, and m counts its two gates. The lead paper's form
       does not cover that spread (``idras:timer-sigma-form``).
   * - T4
     - K0 and K1 differ by 1.5%, so a swap of the two passes the hand check, and the deck built T
       with its own sample's slope.
     - minor
     - Store each sample's boundary time and apply the nominal K in the study. Compare the
       boundary times read by read, which differ by 9%.
     - The deck prints the boundary time, and ``threshold.compare`` holds it per read within 2%
       (``test_second_simulation_just_past_its_tolerance_and_a_swap``). A consistent swap of K0
       and K1 in the slope table is still not caught, and moves T by 1.5%.

Review of the timer and the yield engine
----------------------------------------

The timer study and the yield engine were reviewed in the same way, once built. The review read
the deck, the engine and their tests, and ran decks of the macro's own sense-enable path.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The macro does not time its sense enable with an inverter chain. ``s_en`` is a
       ``pand3_0`` of the replica bitline through the 9-stage ``delay_chain``, and the replica
       wordline is ``wl_en`` itself, so 15 of the m = 17 gates are common to both paths. On the
       macro's own branches from ``wl_en`` (40 samples each), t measured 1,013 ps with a 3-stage
       delay chain and 1,527 ps with the 9 stages as built, with a sigma of 26.0 and 26.6 ps,
       where sqrt(n^2 + m^2) sigma_td gives 49.2 and 64.9 ps. With the measured sigma the 0.999
       window would be 671 ps instead of 712 ps, and no delay chain of the macro reaches below
       838 ps. These figures come from the ideal-enable decks of that release.
     - breaks a requirement
     - Time t on the macro's topology (wordline driver and replica column, ``delay_chain``,
       ``pand3_0`` and 32 amplifiers, all from ``wl_en``), fit the mean and sigma of t against
       the chain length, let the engine take sigma_t from that fit, and flag a window shorter
       than the shortest chain gives.
     - Partly built. The macro study flags a window that no chain reaches
       (``test_stage_count_refuses_a_window_outside_the_chains``); on the reduced macro at 25 C a
       1-stage chain gives t = 687 ps on port 0 and 879 ps on port 1. The engine keeps the lead
       paper's form, as the method states it, and the timer study's variance check lists its
       miss (``idras:timer-sigma-form``). sigma_t from the macro's own timing stands in
       ``idras:review:replica-timing``.
   * - U2
     - ``dies_needed`` gave 100,001 dies for 0.9999 and 1,000,001 for 0.99999, because 1 - Y
       carries the rounding error of Y, so 100,000 dies were flagged at 0.9999.
     - minor
     - Round 10 / (1 - Y) to 9 significant digits before taking the ceiling.
     - ``test_dies_that_resolve_a_target`` (0.999, 0.9999 and 0.99999).
   * - U3
     - The window check allowed 3 standard errors of the inputs' sampling (23.5 ps) even when it
       recomputes from the very tables of the report, so a dropped bank (-9.8 ps) or halved
       threshold sigmas (-15.2 ps) would pass.
     - minor
     - The report names its four input tables by sha256. Equal tables must give the report's
       window within 0.01 ps, and only tables sampled afresh get 3 standard errors.
     - ``test_window_check_just_inside_and_outside``,
       ``test_window_check_on_resampled_tables_allows_their_sampling_error``, and the
       ``[[fault]]`` entries ``thresholds_swapped_window`` (+7.1 ps on the 1,000-sample tables)
       and ``n_minus_m_squared_window`` (-52.5 ps).
   * - U4
     - The lead paper fails a read 0 when K0 t - V_os < 0, so its single offset is T0 = +V_os and
       T1 = -V_os with correlation -1, which the plan states the other way round. The engine
       refused a correlation of -1.
     - minor
     - Accept a correlation of -1 or +1, where the quadrature and the sampler still hold.
     - ``test_lead_paper_single_offset_as_thresholds_by_hand`` gives 4 ps by hand, and 5 ps with
       the mapping reversed.
   * - U5
     - ngspice renames a node to ``{vdd}`` and leaves it floating when an instance line of about
       130 ports or more passes a node that shares its name with a ``.param``. In
       ``replica_column`` the replica cell then drew 7.3 uA instead of 71.1 uA.
     - minor
     - Name the supply node apart from any parameter in a deck that holds the macro's arrays.
     - No deck of this release has such a line. The reduced macro deck must follow the fix.

Review of the read-path Monte Carlo
-----------------------------------

The direct Monte Carlo, the buf_4 enables of the threshold and slope decks and ``idras validate``
were reviewed in the same way, once built. The planned deck was run for 200 samples with seeds
other than signoff's and gave 63 and 65 failures of 200, inside the intervals of both predictions.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The threshold deck on buf_4 enables takes 9.4 CPU-seconds a sample against 3.1 before, and
       runs 400 times in CI. With the read-path bench, CI needs about 7,800 CPU-seconds, over an
       hour on 2 cores.
     - breaks a requirement
     - Run signoff's threshold bench at 100 samples, as the timer's, and measure ``make test`` on
       2 cores before landing.
     - The rows of ``idras spec`` and ``signoff/idras-tables.toml``
       (``test_threshold_rows_bound_the_window_by_hand``), and the README's CI budget table. The
       cheaper search of W1 to W6 brought a clean clone on 2 cores to 3,178 CPU-seconds and
       1,758 s; with the repairs of X1 to X6, 3,298 CPU-seconds and 1,814 s; with the device grid
       of 661be5b, 3,746 CPU-seconds and 2,090 s.
   * - V2
     - In the macro ``wl_en0`` also drives the replica wordline, the wl0 of the 65 dummy cells of
       ``dummy_row_0`` and of one replica cell, which no deck carried. Adding them slowed the
       wordline enable's rise from 1,069 to 1,179 ps and moved wordline 50% by 62 ps.
     - breaks a requirement
     - Load the wordline enable of every deck with those devices, written out device by device,
       and rerun the timer, slope and threshold studies.
     - ``test_wordline_enable_load_matches_the_macro`` counts the enable's fanout in the macro
       netlist (128 NAND inputs, 65 dummy cells, 1 replica cell) and in each deck.
   * - V3
     - At a predicted failure of 0.30 the interval cannot tell sigma_t = 24.0 ps from the lead
       paper's 41.3 ps (0.299 against 0.337 for read 0), and a factor of 2 in sigma_T is caught
       only 52% and 37% of the time.
     - breaks a requirement
     - Hold the direct runs' variance of t to the timer model's sigma_t within the chi-square 95%
       band, and print the prediction with the lead paper's form beside the timer study's. The test
       windows stay at a predicted failure of 0.30, as the specification's band is set.
     - ``idras validate`` and ``test_validate_on_a_synthetic_signoff_run`` (a spread of t 1.5 times
       too wide misses both bands). The power against sigma_T is not raised.
   * - V4
     - The Monte Carlo deck's nominal boundaries were 680.1 and 710.1 ps against the threshold
       deck's 675.0 and 708.8 ps.
     - minor
     - The flip-flop came up holding a 1, and the pulse it sent down the long sense chain held
       the amplifier's enable at up to 0.65 V into precharge. The deck now starts the slave latch
       with Q low, prints the enables' highest value before the launch, and times the launch so
       that the wordline rises 724 ps after precharge ends, as in the other decks.
     - signoff's row ``readpath_quiet_before_launch`` in every sample, and ``idras check readpath``,
       which holds the deck's nominal boundaries to the slope table's within 1 ps.
   * - V5
     - An amplifier's threshold acts more as a time offset than as a differential. At cell
       strengths 0.8 and 1.25, two sampled amplifiers missed the frame's t0 + (b - t0) / k by
       -16.0 to +19.6 ps, with a deviation that scales as k^-a, a = 0.26 to 0.43. With that form
       the 0.999 window is 16 to 20 ps shorter.
     - minor
     - Search each threshold sample at two cell strengths and fit the exponent, or keep each
       amplifier's deviation as a time.
     - Not built. The error makes the window longer, and stands in
       ``idras:review:threshold-frame``.
   * - V6
     - Each read is held to its own 95% interval, so a correct model fails one of the two with a
       probability of 0.08.
     - minor
     - Keep 95% for each read, as the specification sets it, and state the joint rate.
     - This table. The seeds are fixed, so a given plan fails or passes every time.
   * - V7
     - V_SAin / K (t - t0) averages 0.87 but was drawn against a normal centred at 1, which shows an
       error of the frame that the model does not use.
     - minor
     - Draw the ratio over its own mean against the slope model's sigma/mu.
     - ``report/readpath_sain_tt_1v80_27C.png``.
   * - V8
     - With ``tprobe`` above about 1.1 ns the threshold deck's first trial ends before its probe,
       and ngspice stops with "out of interval".
     - minor
     - End the first trial tprobe after 1.1 ns past its sense-enable edge.
     - ``decks/threshold_tran.sp``.

Review of the macro Liberty and STA plan
----------------------------------------

The plan's macro Liberty and STA sections were reread against the specification, the kit's macro
netlist and Liberty, and small OpenSTA and ngspice runs, before that work began. The reduced macro
and its sense timing are built; the Liberty and STA are not.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The macro's precharge ends when the replica bitline has passed through ``delay_chain``, so
       re-sizing the chain from 9 stages to about 3 for the window cuts about 514 ps from the
       precharge pulse, leaving roughly 0.5 ns against the 1 ns of the threshold study.
     - breaks a requirement
     - Measure the low time of ``p_en_bar`` in the re-sized reduced macro, run the threshold study
       at that precharge, and repeat the window search and the re-sizing until they settle.
     - ``idras characterise macro`` measures it in the re-sized macro: 1,342.5 ps on port 0
       (5 stages) and 1,268.5 ps on port 1 (1 stage), so the rounds settle in the first and the
       threshold table stays at the deck's 1 ns. As shipped the reduced macro's precharge is
       1,681.7 ps, longer than the estimate above assumed. ``idras check
       macro`` reruns it in CI, ``test_committed_macro_precharge_is_not_shorter_than_the_threshold_decks``
       fails when the macro's is shorter, and ``tests/test_access.py`` drives the rounds through a
       rerun, a settled chain and four rounds that do not settle. The rerun itself stops and asks
       for the threshold study by hand (``idras:macro-precharge-rerun``). The write at the 8 ns period is
       checked by ``idras check macro``, and at the published cycle by ``idras characterise cycle``
       and signoff's row ``clk0_period_write``.
   * - M2
     - ``write_path_spice`` refuses the kit's hd SPICE, ties the macro's side inputs to 0 V so that
       it writes in every cycle, and ends the addr0 path in a bare node (16% off OpenSTA).
     - blocks the mission
     - Hand it an M-line copy for its parser alone, replay with the kit's SPICE and the reduced
       macro, replace the side sources by the project's stimulus, and end the path in the macro.
     - Not built. It stands in ``idras:sta``.
   * - M3
     - The reduced macro's reloads cost about 2,700 CPU-seconds in CI, against about 2,000 left.
     - breaks a requirement
     - Measure one reduced macro's costs first, run the full tables under ``make full``, and let CI
       rebuild a fixed sample.
     - ``idras costs`` measured the reduced macro with both ports (1,175 nfet_01v8 and pfet_01v8,
       1,616 devices in all); the README's CI budget gives its load, ``alterparam`` and ``reset``
       and read costs. A transient, not a reload, is the unit of cost. The
       re-sizing runs under ``make full``; CI reruns only the committed chain, the write and the
       replica deck (README, CI budget). The Liberty's full tables run under ``make full`` (71
       points, the cycle bisections, the pins and the setup and hold searches, each on one port's
       netlist alone); CI's sample is signoff's rows: two runs of the arcs deck, two at clk0's and
       clk1's period, one write, one pin run, and 30 single-edge runs on port 0's logic alone
       (``signoff/idras-macro-port0.toml``) that hold addr0, din0 and web0 at the grid point of
       each of their constraint tables.
   * - M4
     - The shipped header declares the buses LSB first, while the kit's Verilog and SPICE list them
       MSB first, so OpenSTA binds Verilog bit 0 to Liberty bit 31.
     - breaks a requirement
     - Write the bus types MSB first with ``downto : true``, and check in ``idras sta`` that the
       nets on ``dout0[0]`` and ``addr0[0]`` are the design's bit 0.
     - The Liberty's types run MSB first with ``downto : true`` (``test_written_liberty_edges_and_types``).
       The check in ``idras sta`` stands in ``idras:sta``.
   * - M5
     - The shipped transition index ends at 40 ps while dfxtp_1 gives 103.8 ps at addr0, and OpenSTA
       extrapolated a setup of 364.1 ps without a warning.
     - breaks a requirement
     - Extend both transition axes past the design's slews, cover them with between-point checks,
       and fail ``idras sta`` on any lookup outside a table.
     - The clock index reaches 1,600 ps, past the slowest hd clock edge at its largest load
       (1,514.2 ps), and the load index runs from one dfxtp_1 D pin to 55.12 fF; every cell's
       centre is simulated and a missed cell is split. The constraint tables run over 1.25 to
       1,600 ps of clock and of input transition, each cell's centre is searched, and a missed
       cell is split (AA4). The check in ``idras sta`` stands in ``idras:sta``.

Review of the CI budget change
------------------------------

The cheaper threshold search, the shorter read-path run and CI's fixed sample were reviewed in the
same way, once built. The review read the change, ran single decks against it, and tested the
sample statistics on synthetic tables.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The deck printed the boundary from its two last end trials' measured t, and the sense
       enable's measured lag jumps by up to 0.6 ps between edges 10 fs apart. On one sample the
       edge bracket was two adjacent 10 fs steps and the printed boundary moved by 1.3 mV.
     - breaks a requirement
     - The proposed fix, the edge bracket plus the first trial's delays, moved 30 of 400 reads by
       up to 5.1 mV from the bisection's, because the verdict follows the measured t and not the
       edge: in 1,000 searched reads no wrong trial lay later in measured t than a right one. The
       deck now brackets the measured t by its latest wrong and earliest right trial, prints the
       middle, and prints that bracket's width as ``bracket0_mv`` and ``bracket1_mv``.
     - ``decks/threshold_tran.sp``; the README's comparison of the two searches, in which the
       brackets in measured t overlap in every read; ``idras:threshold-bracket-floor`` lists the
       reads whose bracket stays wider than the resolution.
   * - W2
     - The fixed sample's draws are fixed, so its check against the table passes or fails forever,
       and a false failure (5% of correct tables) could only be cleared by choosing other seeds.
     - breaks a requirement
     - Let ``make full`` run the fixed sample too and commit it in ``models/tt_1v80_27C/sample/``,
       check it there against the table before landing, and let CI reproduce it value by value.
     - ``idras check sample`` and ``test_fresh_sample_just_past_the_reproduction_tolerance``.
   * - W3
     - The pooled stage's sigma was bounded as one stage's sigma, four times too wide: every stage
       sigma 7% high passed in 54 of 100 synthetic trials.
     - breaks a requirement
     - Bound it by sqrt(sum 2 sigma_i^4) / (2 k sigma_pool) over the k inner stages, and drop its
       mean, which is the ``stage_mean`` row.
     - ``test_pooled_stage_sigma_strays_at_the_designed_rate`` (5.35% against 5% designed).
   * - W4
     - With 10 fs times the slope above the resolution no bracket can close, and the search
       repeated one trial until its limit. An estimate past an end crept 10 fs a trial.
     - minor
     - Fail at once, with a named verdict, when one step exceeds the resolution. Take an estimate
       past an end once, next to it, and bisect when the same end is passed again.
     - ``test_resolution_just_below_one_edge_step_fails_with_its_folder`` and
       ``test_resolution_just_above_one_edge_step_closes``.
   * - W5
     - ``make full`` did not rewrite the read-path validation's report, so the first CI run after
       it changed committed files.
     - minor
     - End ``make full`` with signoff and ``idras validate``.
     - The ``full`` target of the ``Makefile``.
   * - W6
     - ``idras check sample`` picked the statistic nearest its bound untested and divided by a zero
       bound, a rate test called none of the project's code, and the fixed sample's tables named a
       command that writes into ``models/``.
     - minor
     - Test the pick in both orders and off a zero bound, draw the rate test's bound from the
       project's code, and name ``--sample`` in each fixed-sample table.
     - ``test_nearest_statistic_is_found_in_either_order``,
       ``test_statistic_off_a_zero_bound_is_the_nearest`` and
       ``test_first_samples_of_a_table_stray_from_it_at_the_designed_rate``.

Review of the landed studies' code
----------------------------------

The code of the bit cell, threshold and yield-engine studies was reread once landed, following
``idras validate --plan`` through it, timing the literal sampler and drawing one-token changes of
``idras/*.py`` (seed 5127) against the tests.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - ``threshold.py`` and ``report.py`` imported each other, and ``readpath.py`` drew its own
       plots, so data did not flow one way.
     - minor
     - Give the plots one home, ``idras/plots.py``, which imports no other module of IDRAS; each
       caller names the file that it writes.
     - ``test_idras_has_no_import_circle`` and
       ``test_plots_and_report_stand_where_the_data_flow_puts_them``.
   * - X2
     - The plan parsed the corner's name three times and entered ``timer.py`` six times before it
       had its inputs, because each consumer read the four tables through each study's reader.
     - minor
     - ``idras/inputs.py`` reads the slope, threshold, bit cell and timer tables of a corner once,
       with the sha256 of the bytes it parsed, and the window, its check, the plan, the
       validation, the spec rows and the report take that object. The readers and their messages
       stay; where several tables are broken, the spec rows and the report may name another one
       first. The frame check reads the slope table alone, as before.
     - ``test_window_check_parses_each_table_once``, ``test_corner_is_parsed_once``,
       ``test_missing_table_names_itself`` and ``test_garbled_table_fails_in_its_reader``.
   * - X3
     - Decks opened with up to 32 comment lines of description before their first SPICE line.
     - minor
     - Keep the title line, move the description to *Deck notes*, and keep in each deck only
       short labels and the sentences on a hazard or a workaround.
     - ``test_every_deck_has_a_title_and_short_comments``; the decks' SPICE lines are unchanged.
   * - X4
     - ``idras window --memory 1Mb --dies 1000`` took 17 min 43 s and 940 CPU-seconds, about 10
       times the cost of drawing its dies' normals. Timed again on 4 cores it took 961 s and 961
       CPU-seconds. Its sampler ran at 1.68 times the draws; most of the rest went to integrating
       each of the 256 equal banks afresh at every step of the search and the curve.
     - breaks a requirement
     - Draw each die's normals in blocks in the order in which its banks take them, compare each
       amplifier's lowest draw with the draw at which its margin crosses zero, spread dies over
       one worker per core, and integrate each distinct bank once. A verdict differs from checking
       every cell only where a draw lies within a rounding error of its crossing. ``make bench``
       measures the sampler against the draws.
     - ``test_literal_sampler_agrees_die_by_die_with_every_cell_checked``,
       ``test_blocks_of_normals_keep_each_bank_its_draws``, ``test_any_below_on_each_side_of_t0``,
       ``test_literal_count_is_the_same_on_any_count_of_workers``, the unchanged
       ``test_exact_yield_against_literal_sampler``, and the README's bench figures.
   * - X5
     - The timer table's check ``stage["mean"] > 0`` changed to ``> 1``, ``NUMERICAL_PS``
       doubled and ``ZERO_SPREAD`` changed to ``1e-10`` each left every test passing.
     - minor
     - Write the case just past each limit.
     - ``test_stage_just_past_its_limits``,
       ``test_report_window_just_past_the_numerical_tolerance`` and
       ``test_spread_just_either_side_of_no_mismatch``.
   * - X6
     - ``idras window --memory 4Mb`` was refused: only ``macro`` and ``1Mb`` were known.
     - minor
     - Take any size in bits that is a whole number of 8 kbit macros, each macro two banks, and
       refuse any other with a message that names the macro's 8 kbit.
     - ``test_memory_of_whole_macros`` and ``test_memory_not_whole_macros_is_refused``.

Review of the reduced macro
---------------------------

The reduced macro and its decks were reviewed once built, by reading the change against the
issue and the committed macro table and by runs of single decks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - With 5 and 11 stages port 0's read 1 came out wrong, with 3, 7 and 9 right: the operating
       point left the bitlines low, and the first wordline onto them wrote row 1's cell to 0.
     - breaks a requirement
     - Start every kept bitline at VDD by ``.ic`` in both macro decks.
     - The macro table's ``reads_right`` rows, right at every stage count but port 0's single
       stage, whose t lies 22 ps below the read path's nominal boundary.
   * - Y2
     - A supply node named ``vdd`` beside ``.param vdd`` in the macro's 123-node instance line
       became a node ``{vdd}``, so the macro ran unpowered and every figure failed.
     - blocks the mission
     - Name the supply node ``supply`` in the macro decks.
     - The decks' comment, and every macro run since.
   * - Y3
     - A dout crossing that never comes failed the stage sweep's run as a whole, so port 1's t at
       one stage was lost with port 0's wrong read.
     - breaks a requirement
     - Drop dout's crossings from the sweep's runs and keep each read's verdict.
     - The macro table's ``t_untrimmed`` and ``reads_right`` rows at every stage count.
   * - Y4
     - The starting clock edge was inferred from delays to both edges in one cycle, which holds
       either way.
     - breaks a requirement
     - Give the read 0's cycle a 0.5 ns longer high phase and name the edge whose delay holds
       within a tenth of that.
     - ``test_starting_edge_is_the_one_whose_delay_holds``, and ``idras check macro``.
   * - Y5
     - ``idras check macro`` held t alone, so a stale table passed for every other figure; and
       the rounds that settled the chain with a precharge still short of the threshold deck's
       gave no miss.
     - breaks a requirement
     - Hold every figure of the committed chain to the table within 1 ps, 1 mV or 0.1%, and
       return a miss where the chain settles with a short precharge.
     - ``test_reproduction_just_past_its_tolerance`` and
       ``test_rounds_that_settle_the_chain_with_a_short_precharge_list_it``.
   * - Y6
     - A read 0 gives no dout edge after the falling edge, since dout fell at the rising edge,
       so its verdict alone passes a read that senses nothing; and dout's 10 to 90% rise in a
       read 1 starts before s_en, while the amplifier follows the bitline.
     - breaks a requirement
     - A run without s_en's rise fails on t; the deck also prints s_en 50% to dout 50%. The
       Liberty must define the read 0's arc and dout's slew on this waveform.
     - *Deck notes*. The Liberty gives dout's fall as a ``rising_edge`` arc; dout0's rise, whose
       slew cannot be tabulated, is left out (``idras:macro-liberty:dout0-rise``).
   * - Y7
     - With the layout's capacitance, or at tt, 1.60 V and -55 C, the reduced macro at the window
       reads wrong. Port 1's column is not characterised.
     - degrades
     - None. The documents say so.
     - ``idras:macro-wiring-capacitance``; ``idras:process-corners``; *Minimum window*.

Review of the macro Liberty
---------------------------

The Liberty, its studies and its signoff rows were reviewed once built, by reading the change
against the issue and the tables, by five runs of the reduced macro at the published cycle and by
OpenSTA on the written file. The first four rows below came up while it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - At clk0's first published period and high pulse (4,718.8 and 2,359.4 ps) the clock buffer
       never reached full swing and s_en0 pulsed to 75% of VDD before the wordline, so dout0's fall
       came 4,036 ps after the rising edge against the table's 3,572 ps (+13%), while every verdict
       passed.
     - breaks a requirement
     - A cycle works only while each delay and each transition that the Liberty carries stays within
       5% or 2 ps of its value at 8 ns; the cycle study was run again, and signoff holds each table's
       grid point in the run at each clock's minimum_period.
     - ``test_read_works_only_while_its_arcs_hold``, ``models/tt_1v80_25C/cycle.csv`` and the rows
       ``dout0_cell_fall_grid`` to ``dout1_fall_transition_grid``.
   * - Z2
     - OpenSTA 3.1.0 applied neither the ``minimum_period`` nor the ``min_pulse_width`` groups: the
       macro has no check arc, and a 4 ns clock on clk0 reported nothing.
     - breaks a requirement
     - Write ``min_period`` as a pin attribute, which OpenSTA applies; the pulse-width groups wait
       for the setup and hold arcs.
     - ``test_opensta_holds_each_clock_to_its_minimum_period``; the pulse widths stand in
       ``idras:macro-liberty:pulse-width-check``.
   * - Z3
     - The write deck's first write was never clocked: from the operating point, w_en0 and the
       wordline were high and wrote the cell before the first edge; the write's low limit was the
       bisection's floor, published as a limit; and the judging read ran past the end of the run.
     - breaks a requirement
     - A read cycle first, the two writes into two rows, each cell judged at the end of a run that
       ends 3 ns past the last read's edge, and a write that works down to the floor recorded as
       such (``write_at_floor``).
     - ``idras characterise macro`` and ``idras characterise cycle`` run again on the new deck;
       signoff's row ``clk0_period_write``.
   * - Z4
     - The decks moved port 0's inputs at the falling edge, but its flip-flops sample about 2 ns
       after the rising edge, so below a 2 ns high phase the decks broke their own hold time.
     - degrades
     - Move each input ``hold`` (3 ns) past the rising edge before its cycle.
     - *Deck notes*; the cycle study run again.
   * - Z5
     - A read counted only with s_en above 90% for 100 ps, which failed reads that came out right
       and set clk1's period and low pulse.
     - degrades
     - A read counts when s_en reaches 90% of VDD, as the threshold deck's enable does, and its
       arcs hold (Z1).
     - *Deck notes*; ``models/tt_1v80_25C/cycle.csv``.
   * - Z6
     - No signoff row held either clock's pulse widths.
     - degrades
     - None in CI: rows at both pulse widths passed, but their two runs would take CI past its hour
       on a day as slow as the slowest seen. ``idras characterise cycle`` checks each pulse width at
       its value and 5% and 30% short of it, with the write, under ``make full``.
     - ``models/tt_1v80_25C/cycle.csv``; README, *CI budget*.
   * - Z7
     - The README gave dout0's ``cell_rise`` a worst between-point error of 0.1%; it was 0.22%, and
       0.21% once the arcs were run again.
     - cosmetic
     - Give the measured figure.
     - README.
   * - Z8
     - The threshold deck's 1 ns precharge, as a candidate for the published cycle, can never bind
       against periods of 4.7 ns and more.
     - cosmetic
     - Keep it as the literal floor of S2, and say that the guard that binds is the precharge inside
       the cycle's test.
     - README, *The macro's Liberty*.
   * - Z9
     - Splitting every missed cell along both axes in each round grew the grid to 390 points, and
       dout0's ``rise_transition`` missed anyway.
     - degrades
     - Split a missed cell along the axis over which its table changes more, in one round.
     - ``test_refine_splits_a_missed_cell_along_the_axis_that_changes_more``.
   * - Z10
     - In a read 1, dout0 rises to a bump before s_en whose dip stays above 10% of VDD from about
       2 fF, so its 10 to 90% rise jumps from 115.7 to 644.2 ps; a ``cell_rise`` without its
       ``rise_transition`` makes OpenSTA warn.
     - breaks a requirement
     - Leave dout0's whole ``falling_edge`` arc out and list it.
     - ``idras:macro-liberty:dout0-rise``; ``test_written_liberty_edges_and_types``.
   * - Z11
     - signoff copies into a bench every subckt of the deck's own includes beside the cell's netlist,
       and each ``m``-multiplied load copy then failed with "Undefined parameter [m]"; it also wrote
       ``v(xmacro.xcell.q)`` as ``v(xmacro.xcell_q)``, a node that does not exist.
     - blocks the mission
     - The macro's bench decks include no netlist (``idras`` adds it), and the four accessed bit
       cells bring Q and Q_bar out as ports.
     - signoff's run of ``signoff/idras-macro.toml``.
   * - Z12
     - A read 0 moves dout only after the rising edge, so a ``falling_edge`` ``cell_fall`` would be
       negative and move with the duty cycle.
     - breaks a requirement
     - Give dout's fall as a ``rising_edge`` arc and its rise as a ``falling_edge`` arc.
     - ``test_written_liberty_edges_and_types``; the rows ``dout1_cell_fall_between`` and
       ``dout0_cell_fall_grid``.
   * - Z13
     - The read 1's 10% point was sought only before cycle 3's rising edge, so at a cycle short
       enough to bring dout's rise past that edge its transition went unmeasured, and clk1's
       period and low pulse were set by the measurement, at 5,750 and 2,875 ps.
     - degrades
     - Take the last 10% crossing of the run: cycle 3 reads 0, so dout rises no more.
     - *Deck notes*; ``models/tt_1v80_25C/cycle.csv``, where they are now 5,093.8 and 2,546.9 ps.

Review of the setup and hold study
----------------------------------

These rows came up while the setup and hold study was built and run, and were checked by single
runs of the reduced macro and of its flip-flop alone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AA1
     - Port 0's clock buffer ramps over about 3 ns into 46 flip-flops, so they sample about 2 ns
       after clk0 rises: setup is -1,976 ps and hold 1,992 ps for a rising addr0 at a 200 ps
       clock, where the shipped file gives 0.165 and -0.052 ns. An hd flip-flop that launches
       addr0 on clk0's edge breaks the hold by about 1.6 ns.
     - breaks a requirement
     - None in the macro, which is the kit's: the Liberty carries the measured values, and STA
       around the macro must launch its inputs to suit them.
     - ``models/tt_1v80_25C/constraints.csv``; ``idras check constraints``; ``idras:sta``.
   * - AA2
     - A rising input is sampled about 360 ps later than a falling one on port 0 (190 ps on port
       1), so one table for both edges would be wrong by that much for one of them.
     - breaks a requirement
     - Search each edge on its own: ``rise_constraint`` and ``fall_constraint`` each come from
       their own runs.
     - ``test_flop_alone_tells_the_edges_apart``.
   * - AA3
     - With one port's netlist alone, the other port's dout load hung on an unconnected pin and the
       operating point failed ("timestep too small").
     - blocks the mission
     - Mark each line that names one port's nets with ``$ port P``; ``idras`` drops the other
       port's lines, in its own runs and in the bench deck of port 0's configuration.
     - ``test_port_text_keeps_one_ports_lines``; ``test_port_deck_is_the_template_less_port_1``;
       signoff's run of ``signoff/idras-macro-port0.toml``.
   * - AA4
     - Port 1's four ``fall_constraint`` tables missed their bilinear lookup between grid points by
       up to 20.7 ps against 12 ps, and then ``csb1``'s setup by 0.9 ps past its bound.
     - breaks a requirement
     - Split a missed cell along its faster axis, up to two rounds, in that table alone.
     - ``test_refine_splits_a_missed_cell_along_the_axis_that_changes_more``;
       ``test_written_liberty_holds_the_constraints``.
   * - AA5
     - At clk0's shortest legal high phase, 2,828 ps, clk_buf0 stops short of the rail, which
       could move the hold that the tables take at a 4 ns high phase.
     - degrades
     - Search addr0's four values again at that high phase: they move by 8 ps or less.
     - ``test_addr0_holds_its_constraints_at_the_shortest_legal_high_phase``.

