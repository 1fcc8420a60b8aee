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


TRIALS, SAMPLES, ROWS = 20000, 200, 10
DESIGNED = 0.05 / ROWS


def paired_draws(seed, mean, sigma):
    """Table and signoff samples of one normal, TRIALS pairs of SAMPLES each."""
    rng = np.random.default_rng(seed)
    return rng.normal(mean, sigma, (TRIALS, SAMPLES)), rng.normal(mean, sigma, (TRIALS, SAMPLES))


def false_failures(table_figure, signoff_figure, spread):
    width = spec.half_width(1, SAMPLES, SAMPLES, spec.family_z(ROWS)) * spread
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
    spread = fits.sigma_over_mu_error(table_ratio, SAMPLES) * np.sqrt(SAMPLES)
    rate = false_failures(table_ratio, signoff_ratio, spread)
    print(f"false failures per sigma/mu row: {rate:.4f}, designed {DESIGNED:.4f}")
    assert rate < 1.5 * DESIGNED


def test_correct_lognormal_rows_pass_at_the_family_rate():
    # ln mean and ln sigma rows of a lognormal leakage
    table_logs, signoff_logs = paired_draws(8, -2.727, 0.726)
    mean_rate = false_failures(table_logs.mean(axis=1), signoff_logs.mean(axis=1), sigma(table_logs))
    sigma_rate = false_failures(sigma(table_logs), sigma(signoff_logs), sigma(table_logs) / np.sqrt(2))
    print(f"false failures: ln mean row {mean_rate:.4f}, ln sigma row {sigma_rate:.4f}, designed {DESIGNED:.4f}")
    assert mean_rate < 1.5 * DESIGNED and sigma_rate < 1.5 * DESIGNED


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
