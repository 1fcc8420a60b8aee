"""signoff rows written from a table: family-wise bounds."""

import math

import numpy as np
import pandas as pd
import pytest

from idras import spec, tables


def table():
    rows = []
    for quantity, unit, mean, cv in [("iread0", "uA", 71.2, 0.053), ("iread1", "uA", 71.1, 0.051),
                                     ("iread0_dual", "uA", 55.5, 0.070), ("iread1_dual", "uA", 55.2, 0.060),
                                     ("leak", "pA", 0.087, 0.98)]:
        rows.append({"quantity": quantity, "unit": unit, "samples": 200, "mean": mean, "sigma": mean * cv,
                     "sigma_over_mu": cv, "se_sigma_over_mu": cv / 20})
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
    assert next(r for r in made if r["name"] == "leak_mean")["figure"] == "leak.leak_pa"


@pytest.mark.parametrize("name", ["iread0_mean", "iread1_sigma_over_mu", "leak_mean", "leak_sigma_over_mu"])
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


def test_table_missing_a_quantity_fails():
    with pytest.raises(tables.TableError, match="leak"):
        spec.rows(table().drop(index="leak"), 200)


def test_table_without_standard_error_fails():
    broken = table()
    broken.loc["iread1", "se_sigma_over_mu"] = float("nan")
    with pytest.raises(tables.TableError, match="standard error"):
        spec.rows(broken, 200)
