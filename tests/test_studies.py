"""Device study checks, the mismatch inventory and the second simulation of I_read."""

import numpy as np
import pandas as pd
import pytest

from idras import corners, decks, kit, runs, studies, sweep, tables

VDD = 1.8
GMIN = 1e-18
FLOOR_PA = 10 * GMIN * VDD * 1e12


def test_leak_floor_just_past_the_limit():
    studies.check_leak_floor([FLOOR_PA * 1.01, 0.05], GMIN, VDD, "leak", "c")
    with pytest.raises(runs.StudyError, match=r"below .*sample_0001"):
        studies.check_leak_floor([0.05, FLOOR_PA * 0.99], GMIN, VDD, "leak", "c")


def test_flipped_cell_fails_the_study():
    studies.check_storage([{"low": 0.89}], ["low"], VDD, "iread", "c")
    with pytest.raises(runs.StudyError, match=r"flipped, in .*sample_0000"):
        studies.check_storage([{"low": 0.91}], ["low"], VDD, "iread", "c")


def test_leak_ratio_by_hand_against_the_weaker_read_in_both_orders():
    # 128 * 0.087 pA / 70.0 uA = 1.5909e-7
    assert studies.leak_ratio(0.087, [70.0, 72.0]) == pytest.approx(1.5909e-7, rel=1e-4)
    assert studies.leak_ratio(0.087, [72.0, 70.0]) == pytest.approx(1.5909e-7, rel=1e-4)


def test_zero_spread_is_no_mismatch_and_a_tiny_one_is_kept():
    assert studies.relative_spread(np.full(5, 42.0)) is None
    tiny = 42.0 * (1 + 2e-9 * np.array([1, -1, 1, -1, 1]))
    assert studies.relative_spread(tiny) is not None


@pytest.mark.parametrize("spread, kept", [(0.9e-9, False), (1.1e-9, True)])
def test_spread_just_either_side_of_no_mismatch(spread, kept):
    # two currents 42 (1 -+ s / sqrt(2)) uA have sigma/mu s
    values = 42.0 * (1 + spread / np.sqrt(2) * np.array([-1.0, 1.0]))
    found = studies.relative_spread(values)
    print(f"sigma/mu {spread:g}: {'kept' if found is not None else 'no mismatch'}")
    assert (found is not None) == kept
    if kept:
        assert found == pytest.approx(spread, rel=1e-5)


def test_inventory_without_mismatch_lists_every_model_and_gives_no_sigma(sky130, prepared, tmp_path):
    target = studies.inventory(samples=5, section="tt", kit=sky130, target=tmp_path / "inventory.csv")
    inventory = pd.read_csv(target, comment="#")
    used = studies.cell_geometries(list(kit.PORT0_CELLS.values()), kit.CELLS_DIR)
    listed = {(row.model, row.w_um, row.l_um) for row in inventory.itertuples()}
    print(f"{len(listed)} device sizes listed from the tt section")
    assert listed == set(used)
    assert (inventory["mismatch"] == "no mismatch statistics").all()
    assert inventory["sigma_over_mu"].isna().all()


def write_inventory(tmp_path, rows):
    target = tmp_path / "inventory.csv"
    tables.write(target, "made by: test; inventory seeds 1 to 5; 5 samples", rows, studies.INVENTORY_COLUMNS)
    return target


INVENTORY_ROWS = [
    {"model": "sky130_fd_pr__nfet_01v8", "w_um": 0.42, "l_um": 0.15, "cells": "sense_amp", "samples": 5,
     "mean_on_current_ua": 210.0, "sigma_over_mu": 0.02, "mismatch": "yes"},
    {"model": "sky130_fd_pr__special_pfet_latch", "w_um": 0.14, "l_um": 0.08, "cells": "bitcell", "samples": 5,
     "mean_on_current_ua": 3.1, "sigma_over_mu": None, "mismatch": "no mismatch statistics"},
]


def test_inventory_table_round_trip_keeps_its_columns(tmp_path):
    frame = studies.read_inventory(write_inventory(tmp_path, INVENTORY_ROWS))
    assert list(frame.columns) == studies.INVENTORY_COLUMNS
    assert frame.loc[1, "mismatch"] == "no mismatch statistics" and np.isnan(frame.loc[1, "sigma_over_mu"])


@pytest.mark.parametrize("change, message", [
    ({"w_um": "0.4x"}, "garbled w_um"),
    ({"sigma_over_mu": None}, "a value is missing"),
    ({"model": "sky130_fd_pr__special_pfet_latch", "w_um": 0.14, "l_um": 0.08}, "appears twice"),
])
def test_garbled_or_repeated_inventory_row_fails(tmp_path, change, message):
    target = write_inventory(tmp_path, [dict(INVENTORY_ROWS[0], **change), INVENTORY_ROWS[1]])
    with pytest.raises(tables.TableError, match=message):
        studies.read_inventory(target)


def test_inventory_deck_missing_a_size_fails(sky130, tmp_path):
    cells = tmp_path / "cells"
    kit.prepare_all(sky130, cells)
    changed = cells / "sense_amp.spice"
    changed.write_text(changed.read_text().replace("W=0.65 L=0.15", "W=0.66 L=0.15", 1))
    with pytest.raises(runs.StudyError, match="0.66"):
        studies.inventory(samples=2, kit=sky130, target=tmp_path / "inventory.csv", cells_dir=cells)


def bitcell_table(read0=71.2, read1=71.1, nominal0=71.1, nominal1=71.1, leak=0.0578):
    return pd.DataFrame([{"quantity": "iread0", "mean": read0, "nominal": nominal0},
                         {"quantity": "iread1", "mean": read1, "nominal": nominal1},
                         {"quantity": "leak", "mean": 0.087, "nominal": leak}]).set_index("quantity")


SWEEP = {"sweep_read0_ua": 71.0954, "sweep_read1_ua": 71.0954, "sweep_leak_pa": 0.0578406,
         "opposite_read0_ua": 1.0e-8, "opposite_read1_ua": 1.0e-8}


def test_sweep_agrees_with_a_correct_table():
    assert sweep.compare(bitcell_table(), SWEEP) == []


@pytest.mark.parametrize("changed", [{"read0": 142.4}, {"read1": 35.6}, {"leak": 0.1157},
                                     {"nominal0": 71.0954 * 1.0101}, {"nominal1": 71.0954 * 0.9899},
                                     {"read0": 71.0954 * 1.0501}, {"read1": 71.0954 * 0.9499},
                                     {"leak": 0.0578406 * 1.0101}])
def test_sweep_catches_a_factor_of_two_or_a_step_past_its_tolerance(changed):
    misses = sweep.compare(bitcell_table(**changed), SWEEP)
    print(misses)
    assert misses


@pytest.mark.parametrize("changed", [{"nominal0": 71.0954 * 1.0099}, {"read1": 71.0954 * 0.9501},
                                     {"leak": 0.0578406 * 0.9901}])
def test_sweep_accepts_a_step_inside_its_tolerance(changed):
    assert sweep.compare(bitcell_table(**changed), SWEEP) == []


def test_sweep_catches_a_swapped_side():
    swapped = dict(SWEEP, opposite_read0_ua=71.0, sweep_read0_ua=1.0e-8)
    assert sweep.compare(bitcell_table(), swapped)


def test_sweep_opposite_current_just_past_its_share():
    assert sweep.compare(bitcell_table(), dict(SWEEP, opposite_read1_ua=0.0099 * 71.0954)) == []
    assert sweep.compare(bitcell_table(), dict(SWEEP, opposite_read1_ua=0.0101 * 71.0954))


def test_sweep_missing_figure_fails():
    partial = {k: v for k, v in SWEEP.items() if k != "sweep_leak_pa"}
    with pytest.raises(runs.StudyError, match="sweep_leak_pa"):
        sweep.compare(bitcell_table(), partial)


def test_sweep_against_the_written_table(sky130, prepared):
    table = tables.read(tables.path(corners.DEFAULT.name, "bitcell"))
    values = sweep.run(corners.DEFAULT, sky130)
    print(f"sweep {values}")
    assert sweep.compare(table, values) == []


def mismatch_slope(kit_root, model, parameter):
    path = kit_root / "libs.ref" / "sky130_fd_pr" / "spice" / f"{model}__mismatch.corner.spice"
    for line in path.read_text().splitlines():
        if line.startswith(f".param {model}__{parameter}_slope="):
            return float(line.split("=")[1])
    raise AssertionError(f"{path} gives no {parameter} slope")


def test_inventory_spread_against_hand_calculation(sky130, prepared):
    # sigma_Id / Id = sqrt((gm/Id sigma_vth0)^2 + (sigma_tox / tox)^2), each slope / sqrt(W L)
    model, width, length = "sky130_fd_pr__special_nfet_latch", 0.21, 0.15
    case = kit.ROOT / "tests" / "cases" / "latch_gm.sp"
    render = decks.runner(case, sky130, "tt", 27, 1.8)
    values = runs.run_study("hand_gm", "tt", 1, render, ["id_low_ua", "id_high_ua", "id_ua"])[0]
    gm_over_id = (values["id_high_ua"] - values["id_low_ua"]) / 0.02 / values["id_ua"]
    area = (width * length) ** 0.5
    sigma_vth = mismatch_slope(sky130.root, model, "vth0") / area
    sigma_tox = mismatch_slope(sky130.root, model, "tox") / area
    hand = ((gm_over_id * sigma_vth) ** 2 + sigma_tox**2) ** 0.5
    inventory = pd.read_csv(tables.MODELS / corners.DEFAULT.name / "inventory.csv", comment="#")
    row = inventory[(inventory.model == model) & (inventory.w_um == width) & (inventory.l_um == length)]
    measured = float(row["sigma_over_mu"].iloc[0])
    print(f"gm/Id {gm_over_id:.3f} /V, sigma_vth0 {sigma_vth * 1e3:.1f} mV, sigma_tox/tox {sigma_tox:.4f}: "
          f"hand {hand:.4f} against inventory {measured:.4f}")
    assert 1 / 1.5 < measured / hand < 1.5
