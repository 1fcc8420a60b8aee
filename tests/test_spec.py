"""signoff rows written from a table: family-wise bounds."""

import math

import numpy as np
import pandas as pd
import pytest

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


def test_rows_bound_each_mean_and_sigma_over_mu():
    made = spec.rows(table(), 200)
    assert len(made) == 10
    z = spec.family_z(10)
    row = next(r for r in made if r["name"] == "iread0_mean")
    width = z * 71.2 * 0.053 * math.sqrt(2 / 200)
    assert (row["min"], row["max"]) == pytest.approx((71.2 - width, 71.2 + width))
    assert row["figure"] == "iread.iread0_ua"
    leak = next(r for r in made if r["name"] == "leak_ln_sigma")
    width = z * 0.726 / math.sqrt(2) * math.sqrt(2 / 200)
    assert leak["figure"] == "leak.ln_leak" and leak["statistic"] == "sigma"
    assert (leak["min"], leak["max"]) == pytest.approx((0.726 - width, 0.726 + width))


@pytest.mark.parametrize("name", ["iread0_mean", "iread1_sigma_over_mu", "leak_ln_mean", "leak_ln_sigma"])
def test_table_off_by_just_past_the_bound_fails(name):
    # a figure 0.99 of the half width away passes, 1.01 away fails, on both sides
    row = next(r for r in spec.rows(table(), 200) if r["name"] == name)
    centre, width = (row["min"] + row["max"]) / 2, (row["max"] - row["min"]) / 2
    for sign in (1, -1):
        assert row["min"] <= centre + sign * 0.99 * width <= row["max"]
        assert not row["min"] <= centre + sign * 1.01 * width <= row["max"]


def test_correct_tables_pass_at_the_family_rate():
    # draw table and signoff samples of one normal; a mean row fails at most alpha / rows
    rng = np.random.default_rng(7)
    trials, n, rows = 20000, 200, 10
    table_means = rng.normal(71.2, 3.8, (trials, n)).mean(axis=1)
    signoff_means = rng.normal(71.2, 3.8, (trials, n)).mean(axis=1)
    width = spec.half_width(3.8, n, n, spec.family_z(rows))
    rate = np.mean(np.abs(table_means - signoff_means) > width)
    print(f"false failures per mean row: {rate:.4f}, designed {0.05 / rows:.4f}")
    assert rate < 1.5 * 0.05 / rows


def test_correct_sigma_over_mu_rows_pass_at_the_family_rate():
    rng = np.random.default_rng(9)
    trials, n, rows = 20000, 200, 10
    table_draws = rng.normal(71.2, 3.8, (trials, n))
    signoff_draws = rng.normal(71.2, 3.8, (trials, n))
    table_ratio = table_draws.std(axis=1, ddof=1) / table_draws.mean(axis=1)
    signoff_ratio = signoff_draws.std(axis=1, ddof=1) / signoff_draws.mean(axis=1)
    spread = fits.sigma_over_mu_error(table_ratio, n) * np.sqrt(n)
    width = spec.half_width(1, n, n, spec.family_z(rows)) * spread
    rate = np.mean(np.abs(table_ratio - signoff_ratio) > width)
    print(f"false failures per sigma/mu row: {rate:.4f}, designed {0.05 / rows:.4f}")
    assert rate < 1.5 * 0.05 / rows


def test_correct_lognormal_tables_pass_at_the_family_rate():
    # ln mean and ln sigma rows of a lognormal leakage, table and signoff drawn alike
    rng = np.random.default_rng(8)
    trials, n, rows = 20000, 200, 10
    table_logs = rng.normal(-2.727, 0.726, (trials, n))
    signoff_logs = rng.normal(-2.727, 0.726, (trials, n))
    z = spec.family_z(rows)
    table_sigma = table_logs.std(axis=1, ddof=1)
    mean_width = spec.half_width(1, n, n, z) * table_sigma
    sigma_width = spec.half_width(1 / np.sqrt(2), n, n, z) * table_sigma
    mean_rate = np.mean(np.abs(table_logs.mean(axis=1) - signoff_logs.mean(axis=1)) > mean_width)
    sigma_rate = np.mean(np.abs(table_sigma - signoff_logs.std(axis=1, ddof=1)) > sigma_width)
    print(f"false failures: ln mean row {mean_rate:.4f}, ln sigma row {sigma_rate:.4f}, designed {0.05 / rows:.4f}")
    assert mean_rate < 1.5 * 0.05 / rows and sigma_rate < 1.5 * 0.05 / rows


def test_table_missing_a_quantity_fails():
    with pytest.raises(tables.TableError, match="leak"):
        spec.rows(table().drop(index="leak"), 200)


def test_lognormal_without_fit_fails():
    broken = table()
    broken.loc["leak", "ln_sigma"] = float("nan")
    with pytest.raises(tables.TableError, match="lognormal"):
        spec.rows(broken, 200)


def test_table_without_standard_error_fails():
    broken = table()
    broken.loc["iread1", "se_sigma_over_mu"] = float("nan")
    with pytest.raises(tables.TableError, match="standard error"):
        spec.rows(broken, 200)
