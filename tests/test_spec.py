"""signoff rows written from a table: family-wise bounds."""

import math

import numpy as np
import pandas as pd
import pytest

from conftest import listed_miss
from idras import fits, spec, tables


def table():
    rows = []
    for quantity, mean, cv in [("iread0", 71.2, 0.053), ("iread1", 71.1, 0.051),
                               ("iread0_dual", 55.5, 0.070), ("iread1_dual", 55.2, 0.060)]:
        rows.append({"quantity": quantity, "unit": "uA", "distribution": "normal", "samples": 200, "mean": mean,
                     "sigma": mean * cv, "sigma_over_mu": cv, "se_sigma_over_mu": cv / 20,
                     "ln_mu": float("nan"), "ln_sigma": float("nan")})
    rows.append({"quantity": "leak", "unit": "pA", "distribution": "lognormal", "samples": 200, "mean": 0.087,
                 "sigma": 0.085, "sigma_over_mu": 0.98, "se_sigma_over_mu": 0.13, "ln_mu": -2.727,
                 "ln_sigma": 0.726})
    return pd.DataFrame(rows).set_index("quantity")


def test_family_z_is_bonferroni():
    assert spec.family_z(1) == pytest.approx(1.95996, abs=1e-4)
    assert spec.family_z(10) == pytest.approx(2.80703, abs=1e-4)
    assert spec.family_z(30) == pytest.approx(3.14398, abs=1e-4)


def test_half_width_by_hand():
    # 2.807 * 3.8 * sqrt(2/200) = 1.06667
    assert spec.half_width(3.8, 200, 200, 2.80703) == pytest.approx(1.06667, rel=1e-4)


def thresholds():
    return pd.DataFrame([{"quantity": f"threshold{read}", "samples": 200, "window_mean_ps": mean,
                          "window_sigma_ps": sigma} for read, mean, sigma in (("0", 414.3, 15.7), ("1", 452.3, 14.1))]
                        ).set_index("quantity")


def slopes(first=5.02, second=5.10):
    return pd.DataFrame([{"quantity": "slope0", "mean": first}, {"quantity": "slope1", "mean": second}]
                        ).set_index("quantity")


def timing():
    rows = [{"quantity": "stage_mean", "samples": 200, "mean": 28.63, "sigma": 0.206}]
    rows += [{"quantity": f"window_{pair}", "samples": 200, "mean": mean, "sigma": 23.5}
             for pair, mean in (("2_6", -412.8), ("6_10", -416.8))]
    return pd.DataFrame(rows).set_index("quantity")


def made():
    return spec.rows(table(), thresholds(), slopes(), timing(), 200)


def test_rows_bound_each_mean_and_sigma_over_mu():
    rows, z = made()
    assert len(rows) == 21
    assert z == pytest.approx(spec.family_z(19))
    row = next(r for r in rows if r["name"] == "iread0_mean")
    width = z * 71.2 * 0.053 * math.sqrt(2 / 200)
    assert (row["min"], row["max"]) == pytest.approx((71.2 - width, 71.2 + width))
    assert row["figure"] == "iread.iread0_ua"
    leak = next(r for r in rows if r["name"] == "leak_ln_sigma")
    width = z * 0.726 / math.sqrt(2) * math.sqrt(2 / 200)
    assert leak["figure"] == "leak.ln_leak" and leak["statistic"] == "sigma"
    assert (leak["min"], leak["max"]) == pytest.approx((0.726 - width, 0.726 + width))


def test_threshold_rows_bound_the_window_by_hand():
    # z = 3.0078 for 19 rows, 200 table samples against 100 of signoff: sqrt(1/200 + 1/100) = 0.12247
    # mean half width 3.0078 * 15.7 ps * 0.12247 = 5.7834 ps,
    # sigma half width 3.0078 * 14.1 ps / sqrt(2) * 0.12247 = 3.6727 ps
    rows, z = made()
    assert z == pytest.approx(3.0078, abs=1e-4)
    mean = next(r for r in rows if r["name"] == "threshold0_window_mean")
    assert mean["figure"] == "threshold.window0_ps" and mean["statistic"] == "mean" and mean["samples"] == 100
    assert (mean["min"], mean["max"]) == pytest.approx((414.3 - 5.7834, 414.3 + 5.7834), abs=1e-3)
    sigma = next(r for r in rows if r["name"] == "threshold1_window_sigma")
    assert (sigma["min"], sigma["max"]) == pytest.approx((14.1 - 3.6727, 14.1 + 3.6727), abs=1e-3)


def test_timer_rows_bound_the_stage_and_windows_by_hand():
    # 200 table samples against 100 of signoff: sqrt(1/200 + 1/100) = 0.12247
    # stage mean: 3.0078 * 0.206 ps * 0.12247 = 0.07589 ps
    # window mean: 3.0078 * 23.5 ps * 0.12247 = 8.6569 ps; sigma: 8.6569 / sqrt(2) = 6.1213 ps
    rows = {r["name"]: r for r in made()[0]}
    stage = rows["timer_stage_mean"]
    assert stage["figure"] == "timer.stage_mean_ps" and stage["samples"] == 100
    assert (stage["min"], stage["max"]) == pytest.approx((28.63 - 0.07589, 28.63 + 0.07589), abs=1e-4)
    window = rows["timer_window_6_10_mean"]
    assert window["figure"] == "timer.window_6_10_ps"
    assert (window["min"], window["max"]) == pytest.approx((-416.8 - 8.6569, -416.8 + 8.6569), abs=1e-3)
    spread = rows["timer_window_2_6_sigma"]
    assert spread["statistic"] == "sigma"
    assert (spread["min"], spread["max"]) == pytest.approx((23.5 - 6.1213, 23.5 + 6.1213), abs=1e-3)


@pytest.mark.parametrize("first, second", [(5.02, 5.10), (5.10, 5.02)])
def test_slope_rows_hold_each_read_within_one_percent_in_both_orders(first, second):
    rows = {r["name"]: r for r in spec.slope_rows(slopes(first, second))}
    assert rows["slope0_nominal"]["figure"] == "keff.slope0_v_per_ns"
    assert (rows["slope0_nominal"]["min"], rows["slope0_nominal"]["max"]) == pytest.approx((first * 0.99, first * 1.01))
    assert (rows["slope1_nominal"]["min"], rows["slope1_nominal"]["max"]) == pytest.approx((second * 0.99, second * 1.01))
    assert rows["slope1_nominal"]["samples"] is None


@pytest.mark.parametrize("name", ["iread0_mean", "iread1_sigma_over_mu", "leak_ln_mean", "leak_ln_sigma",
                                  "threshold0_window_mean", "threshold1_window_sigma", "slope0_nominal"])
def test_table_off_by_just_past_the_bound_fails(name):
    # a figure 0.99 of the half width away passes, 1.01 away fails, on both sides
    row = next(r for r in made()[0] if r["name"] == name)
    centre, width = (row["min"] + row["max"]) / 2, (row["max"] - row["min"]) / 2
    for sign in (1, -1):
        assert row["min"] <= centre + sign * 0.99 * width <= row["max"]
        assert not row["min"] <= centre + sign * 1.01 * width <= row["max"]


def test_rendered_rows_carry_samples_only_where_statistical():
    rows, z = made()
    blocks = spec.render("tt_1v80_27C", rows, z).split("[[spec]]")[1:]
    assert len(blocks) == 21
    assert sum("samples = 200" in block for block in blocks) == 10
    assert sum("samples = 100" in block for block in blocks) == 9
    assert all("statistic" not in block for block in blocks if "slope" in block)


# the committed device table (make full) against signoff's device benches
TRIALS, TABLE_SAMPLES, SIGNOFF_SAMPLES, ROWS = 20000, 1000, spec.SIGNOFF_SAMPLES, 19
DESIGNED = 0.05 / ROWS


def paired_draws(seed, mean, sigma):
    """Table and signoff samples of one normal, TRIALS pairs of a table and a signoff sample."""
    rng = np.random.default_rng(seed)
    return rng.normal(mean, sigma, (TRIALS, TABLE_SAMPLES)), rng.normal(mean, sigma, (TRIALS, SIGNOFF_SAMPLES))


def false_failures(table_figure, signoff_figure, spread):
    width = spec.half_width(1, TABLE_SAMPLES, SIGNOFF_SAMPLES, spec.family_z(ROWS)) * spread
    return float(np.mean(np.abs(table_figure - signoff_figure) > width))


def sigma(draws):
    return draws.std(axis=1, ddof=1)


def test_correct_mean_rows_pass_at_the_family_rate():
    table_draws, signoff_draws = paired_draws(7, 71.2, 3.8)
    rate = false_failures(table_draws.mean(axis=1), signoff_draws.mean(axis=1), sigma(table_draws))
    print(f"false failures per mean row: {rate:.4f}, designed {DESIGNED:.4f}")
    assert rate < 1.5 * DESIGNED


def test_correct_sigma_over_mu_rows_pass_at_the_family_rate():
    table_draws, signoff_draws = paired_draws(9, 71.2, 3.8)
    table_ratio = sigma(table_draws) / table_draws.mean(axis=1)
    signoff_ratio = sigma(signoff_draws) / signoff_draws.mean(axis=1)
    spread = fits.sigma_over_mu_error(table_ratio, TABLE_SAMPLES) * np.sqrt(TABLE_SAMPLES)
    rate = false_failures(table_ratio, signoff_ratio, spread)
    listed_miss("idras:spec-sigma-over-mu-rate", rate < 1.5 * DESIGNED,
                f"false failures per sigma/mu row {rate:.4f}, designed {DESIGNED:.4f}, allowed {1.5 * DESIGNED:.4f}")


def test_correct_lognormal_rows_pass_at_the_family_rate():
    # ln mean and ln sigma rows of a lognormal leakage
    table_logs, signoff_logs = paired_draws(8, -2.727, 0.726)
    mean_rate = false_failures(table_logs.mean(axis=1), signoff_logs.mean(axis=1), sigma(table_logs))
    sigma_rate = false_failures(sigma(table_logs), sigma(signoff_logs), sigma(table_logs) / np.sqrt(2))
    print(f"false failures: ln mean row {mean_rate:.4f}, ln sigma row {sigma_rate:.4f}, designed {DESIGNED:.4f}")
    assert mean_rate < 1.5 * DESIGNED and sigma_rate < 1.5 * DESIGNED


def test_table_missing_a_quantity_fails():
    with pytest.raises(tables.TableError, match="leak"):
        spec.rows(table().drop(index="leak"), thresholds(), slopes(), timing(), 200)


def test_lognormal_without_fit_fails():
    broken = table()
    broken.loc["leak", "ln_sigma"] = float("nan")
    with pytest.raises(tables.TableError, match="lognormal"):
        spec.rows(broken, thresholds(), slopes(), timing(), 200)


def test_table_without_standard_error_fails():
    broken = table()
    broken.loc["iread1", "se_sigma_over_mu"] = float("nan")
    with pytest.raises(tables.TableError, match="standard error"):
        spec.rows(broken, thresholds(), slopes(), timing(), 200)
