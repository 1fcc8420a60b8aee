"""Threshold study: the search range, the fit, the table and the second simulation."""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pandas as pd
import pytest
from scipy import stats

from idras import corners, decks, fits, runs, tables, threshold

SLOPES = {"0": 5.0, "1": 5.1}
OFFSETS = {"0": 112.0, "1": 115.0}


def nominal_search(kit, params=None, name="range"):
    render = threshold.runner(corners.DEFAULT, kit, "tt", params)
    return runs.run_study(f"threshold_{name}", "tt", 1, render, threshold.FIGURES, verdicts=threshold.VERDICTS)[0]


@pytest.fixture(scope="module")
def nominal(sky130, prepared):
    values = nominal_search(sky130, name="nominal_test")
    print({name: values[name] for name in ("window0_ps", "window1_ps", "delay0_ps", "delay1_ps", "trials0",
                                           "trials1")})
    return values


def longest(values, read):
    """The gap between the two enable edges at which a read's boundary lies."""
    return (values[f"window{read}_ps"] + values[f"delay{read}_ps"] - values[f"sense_delay{read}_ps"]) * 1e-12


def resolvable(values):
    """The finest resolution that one 10 fs step of the sense-enable edge allows at the steeper read's slope."""
    return 10e-15 * max(values["slope0_v_per_ns"], values["slope1_v_per_ns"]) * 1e9


@pytest.fixture(scope="module")
def edges(sky130, nominal):
    """The searches just inside and just past each end of the range and of the trial limit, run side by side."""
    top = longest(nominal, "1")
    trials = int(max(nominal["trials0"], nominal["trials1"]))
    cases = {"top_inside": {"window_max": f"{top + 2e-12:.6e}"},
             "top_outside": {"window_max": f"{top - 2e-12:.6e}"},
             "bottom_inside": {"window_min": f"{(nominal['window0_ps'] - 2) * 1e-12:.6e}"},
             "bottom_outside": {"window_min": f"{(nominal['window0_ps'] + 2) * 1e-12:.6e}"},
             "limit_met": {"trial_limit": trials},
             "limit_short": {"trial_limit": trials - 1},
             "step_inside": {"resolution": f"{resolvable(nominal) * 1.02:.6e}"},
             "step_outside": {"resolution": f"{resolvable(nominal) * 0.98:.6e}"}}

    def outcome(name):
        try:
            return nominal_search(sky130, cases[name], name)
        except runs.StudyError as error:
            return error

    with ThreadPoolExecutor(max_workers=runs.workers()) as pool:
        return dict(zip(cases, pool.map(outcome, cases)))


def test_range_top_just_inside(nominal, edges):
    # the read 1 boundary is the later one; 2 ps above it both reads are found
    assert edges["top_inside"]["window1_ps"] == pytest.approx(nominal["window1_ps"], abs=0.05)


def test_range_top_just_outside_fails_with_its_folder(edges):
    assert re.search(r"read 1 is wrong at the longest window.*sample_0000", str(edges["top_outside"]))


def test_range_bottom_just_inside(nominal, edges):
    # the read 0 boundary is the earlier one; 2 ps below it both reads are found
    assert edges["bottom_inside"]["window0_ps"] == pytest.approx(nominal["window0_ps"], abs=0.05)


def test_range_bottom_just_outside_fails_with_its_folder(edges):
    assert re.search(r"read 0 is right at the shortest window.*sample_0000", str(edges["bottom_outside"]))


def test_trial_limit_that_the_search_needs_is_enough(nominal, edges):
    met = edges["limit_met"]
    assert isinstance(met, dict), met
    assert met["window0_ps"] == nominal["window0_ps"] and met["window1_ps"] == nominal["window1_ps"]


def test_search_one_trial_short_of_its_limit_fails_with_its_folder(edges):
    # the read that needed the most trials is not bracketed one trial short of them
    assert re.search(r"boundary was not bracketed.*sample_0000", str(edges["limit_short"]))


def test_resolution_just_above_one_edge_step_closes(nominal, edges):
    # 2% above 10 fs times the slope, adjacent steps close the bracket
    inside = edges["step_inside"]
    assert isinstance(inside, dict), inside
    assert inside["window0_ps"] == pytest.approx(nominal["window0_ps"], abs=0.02)


def test_resolution_just_below_one_edge_step_fails_with_its_folder(edges):
    assert re.search(r"resolution is no wider than one 10 fs step.*sample_0000", str(edges["step_outside"]))


def test_search_closes_below_a_tenth_of_a_millivolt(nominal):
    # the bracket closes below 0.1 mV of K t, that is below 0.02 ps at 5 V/ns
    print(f"trials {nominal['trials0']:.0f} and {nominal['trials1']:.0f}, "
          f"brackets {nominal['bracket0_mv']:.3g} and {nominal['bracket1_mv']:.3g} mV")
    assert nominal["bracket0_mv"] < 0.1 and nominal["bracket1_mv"] < 0.1


def test_deck_holds_every_latch_mismatch_slope_at_zero(sky130):
    # every non-zero slope of the kit's latch models must be set to zero after the section
    deck = decks.template("threshold_tran.sp").read_text()
    folder = sky130.root / "libs.ref" / "sky130_fd_pr" / "spice"
    for model in ("special_nfet_latch", "special_pfet_latch"):
        text = (folder / f"sky130_fd_pr__{model}__mismatch.corner.spice").read_text()
        for name, value in re.findall(r"^\.param (\S+_slope)=(\S+)", text, re.M):
            if float(value) != 0:
                assert f".param {name}=0" in deck, f"{name} = {value} is not held at zero"


def test_thresholds_are_k_times_the_window_past_the_offset_by_hand():
    # 5.0 V/ns * (412 - 112) ps = 1500 mV, 5.1 V/ns * (452 - 115) ps = 1718.7 mV
    values = threshold.thresholds({"0": np.array([412.0]), "1": np.array([452.0])}, SLOPES, OFFSETS)
    assert values["0"][0] == pytest.approx(1500.0)
    assert values["1"][0] == pytest.approx(1718.7)


def test_a_boundary_before_the_offset_fails():
    with pytest.raises(runs.StudyError, match="read 1"):
        threshold.thresholds({"0": np.array([412.0]), "1": np.array([114.0])}, SLOPES, OFFSETS)


def draws(seed=5, samples=200, correlation=-0.85):
    rng = np.random.default_rng(seed)
    cov = [[125.0**2, correlation * 125 * 112], [correlation * 125 * 112, 112.0**2]]
    return rng.multivariate_normal([2100.0, 2300.0], cov, samples)


def made(first, second):
    windows = {read: values / SLOPES[read] + OFFSETS[read] for read, values in (("0", first), ("1", second))}
    return threshold.rows({"0": first, "1": second}, windows, {"0": 412.0, "1": 452.0}, SLOPES, OFFSETS)


def test_fit_recovers_a_known_bivariate_normal():
    pair = draws(samples=4000)
    rows, fitted = made(pair[:, 0], pair[:, 1])
    print(f"means {rows[0]['mean']:.1f}, {rows[1]['mean']:.1f}; correlation {fitted[2]:.3f}")
    assert rows[0]["mean"] == pytest.approx(2100, abs=6) and rows[1]["mean"] == pytest.approx(2300, abs=6)
    assert rows[0]["sigma"] == pytest.approx(125, rel=0.04) and rows[1]["sigma"] == pytest.approx(112, rel=0.04)
    assert fitted[2] == pytest.approx(-0.85, abs=0.02)
    assert rows[0]["window_mean_ps"] == pytest.approx(rows[0]["mean"] / SLOPES["0"] + OFFSETS["0"])
    assert rows[1]["nominal"] == pytest.approx(5.1 * (452.0 - 115.0))


def test_normality_figures_separate_normal_from_skewed_samples():
    rng = np.random.default_rng(6)
    normal = fits.spread(rng.normal(2100, 125, 200), "normal")
    skewed = fits.spread(2000 + rng.lognormal(4.0, 0.8, 200), "skewed")
    print(normal, skewed)
    assert normal["shapiro_p"] > 0.05 and normal["anderson_p"] > 0.05
    assert skewed["shapiro_p"] < 0.001 and skewed["anderson_p"] < 0.001
    assert skewed["ks_distance"] > normal["ks_distance"]


@pytest.mark.parametrize("seed", range(6))
def test_anderson_darling_p_against_scipys_table(seed):
    # scipy interpolates its critical-value table between p = 0.01 and 0.15
    rng = np.random.default_rng(seed)
    values = rng.normal(0, 1, 200) + 0.25 * seed * rng.exponential(1, 200)
    statistic, p = fits.anderson_darling(values, "sample")
    table = stats.anderson(values, method="interpolate")
    print(f"A2 {statistic:.4f} against {table.statistic:.4f}; p {p:.4f} against {table.pvalue:.4f}")
    assert statistic == pytest.approx(table.statistic, rel=1e-9)
    if 0.01 < table.pvalue < 0.15:
        assert p == pytest.approx(table.pvalue, rel=0.25)
    else:
        assert (p <= 0.01) if table.pvalue <= 0.01 else (p >= 0.15 * 0.75)


def test_correlation_by_hand():
    # paired (1, 4), (2, 2), (3, 3): r = -0.5 from the covariance formula
    _, _, correlation = fits.bivariate([1.0, 2.0, 3.0], [4.0, 2.0, 3.0], ("first", "second"))
    assert correlation == pytest.approx(-0.5)


def test_unpaired_samples_fail():
    with pytest.raises(fits.FitError, match="pair"):
        fits.bivariate([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0], ("first", "second"))


def write_table(tmp_path, first, second):
    rows, _ = made(first, second)
    target = tmp_path / "threshold.csv"
    tables.write(target, "made by: test; seeds 1 to 200; 200 samples", rows, threshold.COLUMNS)
    return target


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_thresholds_stay_in_their_columns_in_both_orders(tmp_path, order):
    pair = draws()
    first, second = pair[:, order[0]], pair[:, order[1]]
    loaded = threshold.load(write_table(tmp_path, first, second))
    print(loaded)
    assert loaded.mean0 == pytest.approx(first.mean() * 1e-3, rel=1e-5)
    assert loaded.mean1 == pytest.approx(second.mean() * 1e-3, rel=1e-5)
    assert loaded.sigma0 == pytest.approx(first.std(ddof=1) * 1e-3, rel=1e-5)


def test_reader_turns_millivolts_into_volts_by_hand(tmp_path):
    # a table of 2074 mV reads as 2.074 V
    pair = draws()
    shift = 2074.0 - pair[:, 0].mean()
    loaded = threshold.load(write_table(tmp_path, pair[:, 0] + shift, pair[:, 1]))
    assert loaded.mean0 == pytest.approx(2.074, rel=1e-5)
    assert -1 < loaded.correlation < 0


@pytest.mark.parametrize("old, new, message", [
    ("threshold1,mV", "threshold1,V", "in mV"),
    ("threshold1,", "threshold0,", "twice"),
    ("threshold1,", "threshold2,", "quantities"),
    (",mV,200,", ",mV,2x0,", "garbled"),
])
def test_garbled_threshold_table_fails(tmp_path, old, new, message):
    pair = draws()
    target = write_table(tmp_path, pair[:, 0], pair[:, 1])
    target.write_text(target.read_text().replace(old, new, 1))
    with pytest.raises(tables.TableError, match=message):
        threshold.read(target)


def test_threshold_table_with_two_correlations_fails(tmp_path):
    pair = draws()
    target = write_table(tmp_path, pair[:, 0], pair[:, 1])
    lines = target.read_text().splitlines()
    fields = lines[-1].split(",")
    fields[threshold.COLUMNS.index("correlation")] = "0.5"
    target.write_text("\n".join(lines[:-1] + [",".join(fields)]) + "\n")
    with pytest.raises(tables.TableError, match="correlation"):
        threshold.read(target)


def test_missing_threshold_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        threshold.read(tmp_path / "threshold.csv")


def tables_for_compare(own0=412.6, own1=452.0, direct0=412.6, direct1=452.0):
    own = pd.DataFrame([{"quantity": "threshold0", "window_nominal_ps": own0},
                        {"quantity": "threshold1", "window_nominal_ps": own1}]).set_index("quantity")
    direct = pd.DataFrame([{"quantity": "slope0", "boundary_ps": direct0},
                           {"quantity": "slope1", "boundary_ps": direct1}]).set_index("quantity")
    return own, direct


def test_second_simulation_agrees_with_a_correct_table():
    values, misses = threshold.compare(*tables_for_compare())
    assert misses == [] and values["error0"] == pytest.approx(0)


@pytest.mark.parametrize("changed, missed", [({"own0": 412.6 * 1.019}, False), ({"own1": 452.0 * 0.981}, False),
                                             ({"own0": 412.6 * 1.021}, True), ({"own1": 452.0 * 0.979}, True),
                                             ({"own0": 412.6 * 2}, True), ({"own0": 452.0, "own1": 412.6}, True)])
def test_second_simulation_just_past_its_tolerance_and_a_swap(changed, missed):
    _, misses = threshold.compare(*tables_for_compare(**changed))
    print(misses)
    assert bool(misses) == missed


def test_ks_distance_by_hand():
    # sample 0, 1, 2, 3: mean 1.5, sigma 1.2910; F at the points 0.1226, 0.3493, 0.6507, 0.8774;
    # the largest gap is at the second point, 0.5 - 0.3493 = 0.1507 (and again at the third)
    values = [0.0, 1.0, 2.0, 3.0]
    points = stats.norm.cdf(values, 1.5, np.std(values, ddof=1))
    hand = max(max(np.arange(1, 5) / 4 - points), max(points - np.arange(0, 4) / 4))
    assert hand == pytest.approx(0.1507, abs=1e-4)
    assert fits.spread(values, "four")["ks_distance"] == pytest.approx(hand, rel=1e-9)
