"""CI's fixed sample against the committed tables."""

import math

import numpy as np
import pandas as pd
import pytest

from idras import corners, fits, sample, studies, tables, threshold, timer

FULL = 1000
FRESH = 40
SEED_LINE = ("made by: test; device_iread seeds 100001 to {last}; device_leak seeds 200001 to {last_leak}; "
             "{count} samples")


def bitcell_rows(values):
    rows = []
    for index, name in enumerate(studies.IREADS):
        rows.append({"quantity": name, "unit": "uA", "distribution": "normal",
                     **fits.normal(values[:, index], name), "nominal": 71.1})
    leak = np.exp(values[:, 0] / 10 - 9.7)
    rows.append({"quantity": "leak", "unit": "pA", "distribution": "lognormal", **fits.lognormal(leak, "leak"),
                 "nominal": 0.0578})
    return rows


def draws(count=FULL, seed=3):
    rng = np.random.default_rng(seed)
    return rng.normal([71.2, 71.2, 55.5, 55.2], [3.8, 3.6, 3.9, 3.3], (count, 4))


def write_bitcell(folder, values, first_seed=100001):
    count = len(values)
    folder.mkdir(parents=True, exist_ok=True)
    line = SEED_LINE.format(last=first_seed + count - 1, last_leak=200000 + count, count=count)
    line = line.replace("seeds 100001", f"seeds {first_seed}")
    tables.write(folder / "bitcell.csv", line, bitcell_rows(values))
    return folder / "bitcell.csv"


def test_bound_by_hand():
    # z s sqrt(1/n - 1/N) = 3 * 10 * sqrt(1/40 - 1/1000) = 4.6476
    item = sample.Comparison("t", "x", 1.0, 1.0, 10.0, 40, 1000)
    assert item.bound(3.0) == pytest.approx(4.6476, abs=1e-4)


def test_first_samples_of_a_table_stray_from_it_at_the_designed_rate():
    # the mean of the first 200 of 1000 normal draws leaves its bound at z = 1.96 in 5% of tables;
    # sqrt(1/n) would give 2.9% and sqrt(1/n + 1/N) 1.0%, so the test holds 4.3 to 5.7%
    rng = np.random.default_rng(11)
    values = rng.normal(0.0, 1.0, (10000, FULL))
    shift = values[:, :200].mean(axis=1) - values.mean(axis=1)
    width = sample.Comparison("t", "mean", 0.0, 0.0, 1.0, 200, FULL).bound(1.959964)
    rate = np.mean(np.abs(shift) > width)
    print(f"rate {rate:.4f}")
    assert 0.043 < rate < 0.057


def test_pooled_stage_sigma_strays_at_the_designed_rate():
    # 20 independent stages of unequal sigma: the pooled sigma of the first 100 of 500 samples leaves
    # its bound at z = 1.96 in 5% of tables; a single stage's sigma / sqrt(2) as the spread gives 0%
    rng = np.random.default_rng(12)
    stages = timer.inner_stages()
    sigmas = np.linspace(0.7, 1.1, len(stages))
    committed = pd.DataFrame({"sigma": list(sigmas) + [math.sqrt(np.mean(sigmas ** 2))]},
                             index=[name.removesuffix("_ps") for name in stages] + ["stage"])
    draws = rng.normal(0.0, sigmas, (2000, 500, len(stages)))

    def pooled(values):
        return np.sqrt(np.mean(values.var(axis=1, ddof=1), axis=1))

    shift = pooled(draws[:, :100]) - pooled(draws)
    spread = sample.pooled_spread(committed)
    width = sample.Comparison("timer", "stage sigma", 0.0, 0.0, spread, 100, 500).bound(1.959964)
    rate = np.mean(np.abs(shift) > width)
    print(f"rate {rate:.4f}, bound {width:.4f} ps")
    assert 0.035 < rate < 0.065


@pytest.mark.parametrize("share, missed", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_statistic_just_inside_and_past_its_bound(share, missed):
    item = sample.Comparison("t", "x", 0.0, 0.0, 2.0, FRESH, FULL)
    z = 3.0
    moved = sample.Comparison("t", "x", share * item.bound(z), 0.0, 2.0, FRESH, FULL)
    _, misses = sample.judge([moved], alpha=2 * (1 - 0.998650102))
    print(misses)
    assert bool(misses) == missed


def test_statistic_without_a_value_fails():
    item = sample.Comparison("t", "x", float("nan"), 1.0, 2.0, FRESH, FULL)
    _, misses = sample.judge([item])
    assert misses and "no value" in misses[0]


def test_fresh_sample_as_large_as_the_table_fails(tmp_path):
    values = draws()
    fresh = write_bitcell(tmp_path / "fresh", values)
    committed = write_bitcell(tmp_path / "committed", values)
    with pytest.raises(sample.SampleError, match="cannot be held"):
        sample.bitcell(tables.read(fresh), tables.read(committed))


def test_first_samples_of_the_same_draws_agree(tmp_path):
    values = draws()
    fresh = write_bitcell(tmp_path / "fresh", values[:FRESH])
    committed = write_bitcell(tmp_path / "committed", values)
    found, misses = sample.bitcell(tables.read(fresh), tables.read(committed))
    _, judged = sample.judge(found)
    assert misses == [] and judged == [] and len(found) == 10
    assert sample.check_seeds(fresh, committed) == []


def test_a_shifted_current_is_caught(tmp_path):
    values = draws()
    shifted = values[:FRESH] * 1.05
    fresh = write_bitcell(tmp_path / "fresh", shifted)
    committed = write_bitcell(tmp_path / "committed", values)
    found, _ = sample.bitcell(tables.read(fresh), tables.read(committed))
    _, judged = sample.judge(found)
    print(judged)
    assert any("iread0 mean" in miss for miss in judged)


def test_other_seeds_are_a_miss(tmp_path):
    values = draws()
    fresh = write_bitcell(tmp_path / "fresh", values[:FRESH], first_seed=100002)
    committed = write_bitcell(tmp_path / "committed", values)
    misses = sample.check_seeds(fresh, committed)
    assert misses and "device_iread" in misses[0]


def test_a_table_without_seeds_fails(tmp_path):
    target = write_bitcell(tmp_path, draws()[:FRESH])
    target.write_text(target.read_text().replace("seeds", "runs"))
    with pytest.raises(sample.SampleError, match="names no seeds"):
        sample.seeds(target)


def test_missing_fresh_table_fails(tmp_path):
    write_bitcell(tmp_path / "committed", draws())
    with pytest.raises(tables.TableError, match="missing"):
        sample.compare(tmp_path / "fresh", tmp_path / "committed")


def inventory_rows(count, ratio=0.05, mismatch="yes"):
    return [{"model": "sky130_fd_pr__nfet_01v8", "w_um": 0.65, "l_um": 0.15, "cells": "sense_amp", "samples": count,
             "mean_on_current_ua": 295.7, "sigma_over_mu": ratio if mismatch == "yes" else None,
             "mismatch": mismatch}]


def write_inventory(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "inventory.csv"
    tables.write(target, "made by: test; inventory_tt_mm seeds 1 to 100; 100 samples", rows,
                 studies.INVENTORY_COLUMNS)
    return target


def test_a_device_that_lost_its_mismatch_is_a_miss(tmp_path):
    fresh = studies.read_inventory(write_inventory(tmp_path / "fresh", inventory_rows(50, mismatch="no")))
    committed = studies.read_inventory(write_inventory(tmp_path / "committed", inventory_rows(100)))
    _, misses = sample.inventory(fresh, committed)
    assert misses and "mismatch" in misses[0]


def test_a_device_in_one_table_only_is_a_miss(tmp_path):
    other = inventory_rows(50)
    other[0]["w_um"] = 0.74
    fresh = studies.read_inventory(write_inventory(tmp_path / "fresh", other))
    committed = studies.read_inventory(write_inventory(tmp_path / "committed", inventory_rows(100)))
    _, misses = sample.inventory(fresh, committed)
    assert len(misses) == 2 and "one table only" in misses[0]


def test_garbled_inventory_fails(tmp_path):
    target = write_inventory(tmp_path, inventory_rows(100))
    target.write_text(target.read_text().replace("295.7", "29x.7"))
    with pytest.raises(tables.TableError, match="garbled"):
        studies.read_inventory(target)


def threshold_table(folder, values):
    windows = {"0": values[:, 0], "1": values[:, 1]}
    slopes, offsets = {"0": 5.0, "1": 5.1}, {"0": 380.0, "1": 382.0}
    made, _ = threshold.rows(threshold.thresholds(windows, slopes, offsets), windows, {"0": 673.4, "1": 708.3},
                             slopes, offsets)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "threshold.csv"
    tables.write(target, f"made by: test; threshold seeds 1 to {len(values)}; {len(values)} samples", made,
                 threshold.COLUMNS)
    return threshold.read(target)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_reads_are_compared_each_with_its_own(tmp_path, order):
    # swapping the two reads of the fresh table moves each mean by 35 ps, far past its bound
    rng = np.random.default_rng(5)
    values = rng.multivariate_normal([672.5, 706.5], [[33.4 ** 2, -580], [-580, 23.4 ** 2]], FULL)
    committed = threshold_table(tmp_path / "committed", values)
    fresh = threshold_table(tmp_path / "fresh", values[:FRESH][:, list(order)])
    found, misses = sample.thresholds(fresh, committed)
    _, judged = sample.judge(found)
    print(judged)
    assert misses == []
    assert bool(judged) == (order == (1, 0))


def test_timer_rows_of_the_first_draws_agree(tmp_path):
    rng = np.random.default_rng(9)
    names = timer.FIGURES
    full = {name: rng.normal(300.0, 5.0, FULL) for name in names}
    full["stage_mean_ps"] = rng.normal(28.6, 0.2, FULL)
    for name in timer.stage_names():
        full[name] = rng.normal(28.6, 0.9, FULL)
    fresh = {name: values[:FRESH] for name, values in full.items()}
    frames = []
    for label, made in (("committed", full), ("fresh", fresh)):
        target = tmp_path / f"{label}.csv"
        tables.write(target, f"made by: test; timer seeds 1 to {len(made['stage_mean_ps'])}; samples",
                     timer.rows(made), timer.COLUMNS)
        frames.append(timer.read(target))
    found, misses = sample.timers(frames[1], frames[0])
    _, judged = sample.judge(found)
    # the pooled stage row gives its sigma alone; its mean is the stage_mean row's
    assert misses == [] and judged == [] and len(found) == 2 * len(frames[0]) - 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_statistic_is_found_in_either_order(order):
    pair = [sample.Comparison("t", "near", 0.9, 0.0, 1.0, FRESH, FULL),
            sample.Comparison("t", "far", 0.1, 0.0, 1.0, FRESH, FULL)]
    worst, share = sample.nearest([pair[index] for index in order], 3.0)
    assert worst.name == "near" and share == pytest.approx(0.9 / pair[0].bound(3.0))


def test_statistic_off_a_zero_bound_is_the_nearest():
    # a correlation of 1 has no spread; any move off it is an infinite share of its bound
    moved = sample.Comparison("threshold", "correlation", 0.99, 1.0, 0.0, FRESH, FULL)
    still = sample.Comparison("threshold", "T mean", 1.0, 1.0, 2.0, FRESH, FULL)
    worst, share = sample.nearest([still, moved], 3.0)
    assert worst is moved and share == math.inf
    assert sample.nearest([still], 3.0)[1] == 0.0


def committed_sample(tmp_path, values):
    fresh = write_bitcell(tmp_path / "fresh", values)
    kept = write_bitcell(tmp_path / "kept", values)
    for folder in ("fresh", "kept"):
        for name in ("inventory", "threshold", "timer"):
            (tmp_path / folder / f"{name}.csv").write_text(f"# made by: test; samples\nquantity,mean\n{name},1.5\n")
    return fresh, kept


def test_fresh_sample_that_reproduces_the_committed_one_passes(tmp_path):
    committed_sample(tmp_path, draws()[:FRESH])
    assert sample.reproduce(tmp_path / "fresh", tmp_path / "kept") == []


@pytest.mark.parametrize("factor, missed", [(1 + 1.5e-5, False), (1 + 3e-5, True), (1 - 3e-5, True)])
def test_fresh_sample_just_past_the_reproduction_tolerance(tmp_path, factor, missed):
    fresh, _ = committed_sample(tmp_path, draws()[:FRESH])
    changed = f"# made by: test; samples\nquantity,mean\ntimer,{1.5 * factor:.9g}\n"
    (tmp_path / "fresh" / "timer.csv").write_text(changed)
    misses = sample.reproduce(tmp_path / "fresh", tmp_path / "kept")
    print(misses)
    assert bool(misses) == missed


def test_missing_or_garbled_committed_sample_fails(tmp_path):
    committed_sample(tmp_path, draws()[:FRESH])
    (tmp_path / "kept" / "inventory.csv").write_text("# made by: test; samples\n")
    with pytest.raises(tables.TableError, match="garbled"):
        sample.reproduce(tmp_path / "fresh", tmp_path / "kept")
    (tmp_path / "kept" / "inventory.csv").unlink()
    with pytest.raises(tables.TableError, match="missing"):
        sample.reproduce(tmp_path / "fresh", tmp_path / "kept")


def test_fixed_sample_takes_the_grid_points_at_the_reference_corner_alone():
    at_reference = sample.parts(corners.DEFAULT)
    assert at_reference[0] == ("tt_1v80_27C", sample.STUDIES)
    assert sorted(name for name, tables_ in at_reference[1:] if tables_ == ("bitcell",)) == [
        "tt_1v60_125C", "tt_1v60_n55C", "tt_1v95_125C", "tt_1v95_n55C"]
    assert sample.parts(corners.parse("tt_1v60_125C")) == [("tt_1v60_125C", sample.STUDIES)]
