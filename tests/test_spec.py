"""signoff rows written from a table: family-wise bounds."""

import math

import numpy as np
import pandas as pd
import pytest

from conftest import listed_miss
from idras import corners, fits, grid, spec, tables


def table():
    rows = []
    for quantity, mean, cv in [("iread0", 71.2, 0.053), ("iread1", 71.1, 0.051),
                               ("iread0_dual", 55.5, 0.070), ("iread1_dual", 55.2, 0.060)]:
        rows.append({"quantity": quantity, "unit": "uA", "distribution": "normal", "samples": 200, "mean": mean,
                     "sigma": mean * cv, "sigma_over_mu": cv, "se_sigma_over_mu": cv / 20,
                     "ln_mu": float("nan"), "ln_sigma": float("nan")})
    rows.append({"quantity": "leak", "unit": "pA", "distribution": "lognormal", "samples": 200, "mean": 0.087,
                 "sigma": 0.085, "sigma_over_mu": 0.98, "se_sigma_over_mu": 0.13, "ln_mu": -2.727,
                 "ln_sigma": 0.726, "kurtosis": 3.0})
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
    assert len(rows) == 26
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
    assert len(blocks) == 26
    assert sum("samples = 200" in block for block in blocks) == 15
    assert sum("samples = 100" in block for block in blocks) == 9
    assert all("statistic" not in block for block in blocks if "slope" in block or "storage" in block)
    assert all('corners = ["tt"]' in block and "reason = " in block for block in blocks if "storage" not in block)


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


def node_table(vdd, temp):
    """A bit cell table of 1,000 samples whose statistics vary with VDD and temperature, and not as a plane."""
    rows = []
    for quantity, offset in [("iread0", 0.0), ("iread1", 0.5), ("iread0_dual", -15.0), ("iread1_dual", -14.0)]:
        mean = 70 + offset + 80 * (vdd - 1.8) - 0.1 * temp + 0.002 * temp * vdd
        cv = 0.05 + 0.0001 * temp * (vdd - 1.5)
        rows.append({"quantity": quantity, "unit": "uA", "distribution": "normal", "samples": 1000, "mean": mean,
                     "sigma": mean * cv, "sigma_over_mu": cv, "se_sigma_over_mu": fits.sigma_over_mu_error(cv, 1000),
                     "ln_mu": float("nan"), "ln_sigma": float("nan"), "nominal": mean})
    rows.append({"quantity": "leak", "unit": "pA", "distribution": "lognormal", "samples": 1000, "mean": 1.0,
                 "sigma": 1.0, "sigma_over_mu": 1.0, "se_sigma_over_mu": float("nan"),
                 "ln_mu": -4.6 + 0.05 * (temp + 55) + vdd, "ln_sigma": 0.1 + 0.004 * (temp + 55) * vdd,
                 "kurtosis": 3.0 + 0.01 * (temp + 55), "nominal": 0.01})
    return pd.DataFrame(rows).set_index("quantity")


def unseen_case(ln_sigma_error=0.02):
    """A grid and its off-grid errors: in the cell of 1.94 V and 118 C at its centre and on its 1.95 V edge, and
    a larger one in the next cell, which no row of that point may take."""
    surface = tables.Grid("tt", grid.VDDS, grid.TEMPS, {(v, t): node_table(v, t) for v in grid.VDDS
                                                        for t in grid.TEMPS})
    rows = []
    for where, kind, scale in (((1.925, 112.5), "centre", 1.0), ((1.95, 112.5), "temperature interval", 1.5),
                               ((1.85, 112.5), "centre", 10.0)):
        for quantity in ["iread0", "iread1", "iread0_dual", "iread1_dual"]:
            for statistic, value in (("mean", 0.003), ("nominal", -0.004), ("sigma_over_mu", 0.02)):
                rows.append((*where, kind, quantity, statistic, "relative", 1.0, 1.0, value * scale / 2.5))
        for statistic, value, unit in (("ln_mu", 0.01, "ln"), ("ln_nominal", -0.03, "ln"),
                                       ("ln_sigma", ln_sigma_error, "relative")):
            rows.append((*where, kind, "leak", statistic, unit, 1.0, 1.0, value * (scale if scale < 2 else 1.2)))
    columns = grid.COLUMNS
    return surface, pd.DataFrame([dict(zip(columns, row)) for row in rows], columns=columns)


def test_unseen_rows_by_hand():
    surface, errors = unseen_case()
    point = corners.Corner("tt", 1.94, 118.0)
    made = {row["name"]: row for row in spec.unseen_rows(surface, errors, point, 200, 3.0)}
    assert len(made) == 10 and all(row["corners"] == ["tt_1v94_118C"] for row in made.values())
    # the cell 1.90 to 1.95 V and 100 to 125 C: fractions 0.8 in VDD and 0.72 in T
    weights = {(1.90, 100.0): 0.2 * 0.28, (1.95, 100.0): 0.8 * 0.28, (1.90, 125.0): 0.2 * 0.72,
               (1.95, 125.0): 0.8 * 0.72}

    def reading(quantity, column):
        return sum(w * node_table(v, t).loc[quantity, column] for (v, t), w in weights.items())

    # the largest of the mean's and the nominal's errors in the cell, 0.004 x 1.5 / 2.5 = 0.0024 on the edge
    mean, sigma = reading("iread0", "mean"), reading("iread0", "sigma")
    width = 3.0 * sigma * math.sqrt(1 / 1000 + 1 / 200) + 0.0024 * mean
    row = made["iread0_mean_tt_1v94_118C"]
    print(f"iread0 mean at 1.94 V, 118 C: {mean:.4f} uA +- {width:.4f} by hand")
    assert (row["min"], row["max"]) == pytest.approx((mean - width, mean + width), rel=1e-9)
    # sigma/mu: the nodes' standard errors scaled back by sqrt(1000), and 0.02 x 1.5 / 2.5 = 0.012 of itself
    ratio = reading("iread1_dual", "sigma_over_mu")
    spread = reading("iread1_dual", "se_sigma_over_mu") * math.sqrt(1000)
    width = 3.0 * spread * math.sqrt(1 / 1000 + 1 / 200) + 0.012 * ratio
    row = made["iread1_dual_sigma_over_mu_tt_1v94_118C"]
    assert (row["min"], row["max"]) == pytest.approx((ratio - width, ratio + width), rel=1e-9)
    # ln sigma: each node's sigma spreads as ln_sigma sqrt((kurtosis - 1) / 4), here kurtosis 4.55 to 4.8, and
    # its error is relative, 0.02 x 1.5 = 0.03 of itself
    ln_sigma = reading("leak", "ln_sigma")
    spread = sum(w * node_table(v, t).loc["leak", "ln_sigma"] * math.sqrt((node_table(v, t).loc["leak", "kurtosis"]
                                                                           - 1) / 4) for (v, t), w in weights.items())
    width = 3.0 * spread * math.sqrt(1 / 1000 + 1 / 200) + 0.03 * ln_sigma
    row = made["leak_ln_sigma_tt_1v94_118C"]
    assert (row["min"], row["max"]) == pytest.approx((ln_sigma - width, ln_sigma + width), rel=1e-9)
    # ln mean: the larger of the ln mu and ln nominal errors in the cell, 0.03 x 1.5 = 0.045 in ln
    row = made["leak_ln_mean_tt_1v94_118C"]
    assert (row["min"] + row["max"]) / 2 == pytest.approx(reading("leak", "ln_mu"))
    assert (row["max"] - row["min"]) / 2 == pytest.approx(3.0 * ln_sigma * math.sqrt(1 / 1000 + 1 / 200) + 0.045)


@pytest.mark.parametrize("error, past", [(0.0333, False), (0.0334, True)])
def test_unseen_row_just_either_side_of_the_cap(error, past):
    # x 1.5 on the cell's edge: 0.04995 and 0.0501 of ln sigma, either side of 5%
    surface, errors = unseen_case(ln_sigma_error=error)
    point = corners.Corner("tt", 1.94, 118.0)
    if past:
        with pytest.raises(tables.TableError, match="past the cap"):
            spec.unseen_rows(surface, errors, point, 200, 3.0)
    else:
        assert len(spec.unseen_rows(surface, errors, point, 200, 3.0)) == 10


def test_unseen_points_join_the_family_and_carry_their_corner():
    surface, errors = unseen_case()
    point = corners.Corner("tt", 1.94, 118.0)
    rows, z = spec.rows(table(), thresholds(), slopes(), timing(), 200, surface=surface, errors=errors,
                        unseen=(point,))
    assert z == pytest.approx(spec.family_z(29))
    text = spec.render("tt_1v80_27C", rows, z, (point,))
    assert '[[corner]]\nname = "tt_1v94_118C"\nprocess = "tt"\nvdd = 1.94\ntemp = 118' in text
    storage = {row["name"]: row for row in rows if row["name"].startswith("storage_")}
    assert len(storage) == 10
    assert storage["storage_read0"]["corners"] == ["tt"] and storage["storage_read0"]["max"] == pytest.approx(0.9)
    unseen = storage["storage_leak_tt_1v94_118C"]
    assert unseen["corners"] == ["tt_1v94_118C"] and unseen["max"] == pytest.approx(0.97)
