"""Device grid: decks over points, off-grid points, errors, caps and allowances."""

import math

import pandas as pd
import pytest

from idras import corners, decks, grid, runs, tables


def test_grid_holds_the_specification_points_and_rises():
    assert set(grid.SPECIFIED_TEMPS) <= set(grid.TEMPS)
    assert grid.VDDS == (1.60, 1.70, 1.80, 1.90, 1.95)
    assert all(b > a for a, b in zip(grid.TEMPS, grid.TEMPS[1:]))
    assert len(grid.points()) == len(grid.VDDS) * len(grid.TEMPS)


def test_fixed_sample_is_the_four_ends_and_the_reference():
    names = {point.name for point in grid.sample_points()}
    assert names == {"tt_1v80_27C", "tt_1v60_n55C", "tt_1v60_125C", "tt_1v95_n55C", "tt_1v95_125C"}


def test_off_grid_points_lie_inside_every_interval_and_on_no_node():
    found = grid.checks()
    nodes = {(p.vdd, p.temp) for p in grid.points()}
    assert not nodes & {(p.vdd, p.temp) for p, _ in found}
    for axis, pick in ((grid.VDDS, lambda p: p.vdd), (grid.TEMPS, lambda p: p.temp)):
        for low, high in zip(axis, axis[1:]):
            assert any(low < pick(p) < high for p, _ in found), f"no off-grid point between {low} and {high}"
    centres = [p for p, kind in found if kind == "centre"]
    assert len(centres) == (len(grid.VDDS) - 1) * (len(grid.TEMPS) - 1)


def test_unseen_points_are_off_grid_and_one_is_in_the_last_interval_of_both_axes():
    checked = {(p.vdd, p.temp) for p, _ in grid.checks()}
    for point in grid.UNSEEN:
        assert point.vdd not in grid.VDDS and point.temp not in grid.TEMPS
        assert (point.vdd, point.temp) not in checked
    assert any(grid.VDDS[-2] < p.vdd < grid.VDDS[-1] and grid.TEMPS[-2] < p.temp < grid.TEMPS[-1]
               for p in grid.UNSEEN)


@pytest.mark.parametrize("simulated, reading, statistic, expected, scale", [
    (50.0, 50.5, "mean", 0.01, "relative"),
    (50.5, 50.0, "mean", 50.0 / 50.5 - 1, "relative"),
    (-4.6, -4.55, "ln_mu", 0.05, "ln"),
    (-4.55, -4.6, "ln_mu", -0.05, "ln"),
    (0.0163, 0.0290, "ln_sigma", 0.0290 / 0.0163 - 1, "relative"),
    (-3.0, -3.1, "ln_nominal", -0.1, "ln"),
])
def test_error_by_hand_in_both_orders(simulated, reading, statistic, expected, scale):
    found, kind = grid.error(simulated, reading, statistic)
    assert found == pytest.approx(expected) and kind == scale


def test_relative_error_of_a_zero_fails():
    with pytest.raises(tables.TableError, match="zero"):
        grid.error(0.0, 1.0, "mean")


def errors(*rows):
    columns = ["vdd", "temp", "kind", "quantity", "statistic", "scale", "simulated", "interpolated", "error"]
    return pd.DataFrame([dict(zip(columns, row)) for row in rows], columns=columns)


@pytest.mark.parametrize("error, scale, past", [
    (0.0499, "relative", False), (0.0501, "relative", True), (-0.0501, "relative", True),
    (math.log(1.05) - 1e-4, "ln", False), (math.log(1.05) + 1e-4, "ln", True), (-math.log(1.05) - 1e-4, "ln", True),
])
def test_cap_just_either_side(error, scale, past):
    frame = errors((1.65, 50.0, "centre", "iread0", "mean", scale, 1.0, 1.0, error))
    assert bool(grid.over_cap(frame)) == past


@pytest.mark.parametrize("first, second", [(0.004, -0.009), (-0.009, 0.004)])
def test_allowance_is_the_largest_error_of_the_cell_in_both_orders(first, second):
    frame = errors((1.65, -27.5, "centre", "iread0", "mean", "relative", 1, 1, first),
                   (1.65, -30.0, "VDD interval", "iread0", "mean", "relative", 1, 1, second),
                   (1.75, -27.5, "centre", "iread0", "mean", "relative", 1, 1, 0.04))
    found, scale = grid.allowance(frame, "iread0", ("mean",), 1.66, -26.0)
    assert found == pytest.approx(0.009) and scale == "relative"


def test_allowance_past_its_cap_fails():
    frame = errors((1.65, -27.5, "centre", "leak", "ln_mu", "ln", -4.5, -4.45, 0.0490))
    with pytest.raises(tables.TableError, match="past the cap"):
        grid.allowance(frame, "leak", ("ln_mu",), 1.66, -26.0)


def test_allowance_with_no_point_in_the_cell_fails():
    frame = errors((1.75, -27.5, "centre", "iread0", "mean", "relative", 1, 1, 0.001))
    with pytest.raises(tables.TableError, match="no off-grid point"):
        grid.allowance(frame, "iread0", ("mean",), 1.66, -26.0)


def test_allowance_outside_the_grid_fails():
    frame = errors((1.65, -22.5, "centre", "iread0", "mean", "relative", 1, 1, 0.001))
    with pytest.raises(tables.TableError, match="outside the grid"):
        grid.allowance(frame, "iread0", ("mean",), 1.99, -26.0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_picks_the_largest_magnitude_in_both_orders(order):
    rows = [(1.65, 0.0, "centre", "leak", "ln_sigma", "ln", 0.1, 0.1, value) for value in (0.01, -0.02)][::order]
    assert grid.largest(errors(*rows))[("leak", "ln_sigma")]["error"] == -0.02


def write_errors(tmp_path, replace=None):
    target = tmp_path / "interpolation.csv"
    rows = errors((1.65, -22.5, "centre", "iread0", "mean", "relative", 60.0, 60.1, 0.00166667))
    tables.write(target, "made by: test; seeds 1 to 10; 10 samples", rows.to_dict("records"), grid.COLUMNS)
    if replace:
        target.write_text(target.read_text().replace(*replace))
    return target


def test_interpolation_table_round_trip(tmp_path):
    frame = grid.read_errors(write_errors(tmp_path))
    assert frame["error"].iloc[0] == pytest.approx(0.00166667)


@pytest.mark.parametrize("replace, message", [((",60.1,", ",6o.1,"), "garbled"), (("relative", "linear"), "scale"),
                                              (("centre", ""), "kind")])
def test_garbled_interpolation_table_fails(tmp_path, replace, message):
    target = write_errors(tmp_path, replace)
    with pytest.raises(tables.TableError, match=message):
        grid.read_errors(target)
    target.unlink()
    with pytest.raises(tables.TableError, match="missing"):
        grid.read_errors(target)


def test_deck_over_points_changes_vdd_only_where_it_changes():
    text = "* t\n.param vdd=1.8\n.control\nop\nprint x\n.endc\n.end\n"
    made = decks.over_points(text, [(1.6, -55.0), (1.6, 125.0), (1.95, 27.0)])
    lines = made.splitlines()
    assert lines.count("reset") == 2 and "alterparam vdd = 1.95" in lines
    assert [line for line in lines if line.startswith("echo")] == ["echo point = 0", "echo point = 1",
                                                                   "echo point = 2"]
    assert lines.count("op") == 3


@pytest.mark.parametrize("text", ["* t\nop\n.end\n", "* t\n.control\nop\n.endc\n.control\nop\n.endc\n"])
def test_deck_over_points_needs_one_control_block(text):
    with pytest.raises(decks.DeckError, match="control block"):
        decks.over_points(text, [(1.6, 27.0)])


@pytest.mark.parametrize("log, message", [
    ("point = 0\nx = 1\npoint = 2\nx = 2\n", "follows"),
    ("point = 0\nx = 1\n", "1 of 2 points"),
    ("point = 0\nx = 1\npoint = 1\n", "no figure x"),
    ("point = 0\nx = 1\npoint = 1\nError: no convergence\nx = 2\n", "reported"),
])
def test_a_point_missing_out_of_order_empty_or_failed_fails(tmp_path, log, message):
    with pytest.raises(runs.StudyError, match=message):
        runs.parse_points(log, ["x"], 2, tmp_path)


def test_points_are_read_in_order(tmp_path):
    assert runs.parse_points("point = 0\nx = 1\npoint = 1\nx = 2\n", ["x"], 2, tmp_path) == [{"x": 1.0}, {"x": 2.0}]


def test_deck_over_points_gives_each_point_the_single_deck_figures(sky130, prepared, tmp_path):
    # one sample's mismatch holds across alterparam and reset, and a new temperature takes option temp alone:
    # the deck over points must give each point's figures as the single-point deck with the same seed does
    placed = [(1.6, 125.0), (1.6, -55.0), (1.95, -55.0), (1.95, 27.0), (1.8, 27.0)]
    for template, figures in (("iread_dc.sp", ["iread0_ua", "iread1_dual_ua"]), ("leak_dc.sp", ["leak_pa"])):
        deck = decks.template(template)
        first = placed[0]
        over = decks.over_points(decks.render(deck, sky130, "tt_mm", 432810005, first[1], {"vdd": first[0]}),
                                 placed)
        together = runs.run_study(f"over_{template}", "c", 1, lambda s, seed: over, figures, base=tmp_path,
                                  points=len(placed))[0]
        for index, (vdd, temp) in enumerate(placed):
            single = decks.render(deck, sky130, "tt_mm", 432810005, temp, {"vdd": vdd})
            alone = runs.run_study(f"alone_{template}_{index}", "c", 1, lambda s, seed: single, figures,
                                   base=tmp_path)[0]
            print(f"{template} at {vdd} V, {temp} C: {together[index]} over points, {alone} alone")
            for figure in figures:
                assert together[index][figure] == pytest.approx(alone[figure], rel=1e-6)


def test_reference_corner_keys_the_seeds_of_every_point():
    assert corners.reference("tt") == corners.DEFAULT
    with pytest.raises(corners.CornerError):
        corners.reference("nokit")


def formula(vdd, temp):
    """Nominal and sampled statistics that bend with temperature, so that the grid reads them a little off."""
    iread = 50 + 40 * (vdd - 1.6) - 0.1 * temp + 0.0004 * temp ** 2
    return {"iread": iread, "cv": 0.05 + 0.0001 * temp, "ln_mu": -4.6 + 0.05 * (temp + 55) + vdd,
            "ln_sigma": 0.5 + 0.001 * temp, "leak": math.exp(-4.6 + 0.05 * (temp + 55) + vdd)}


def rows_at(vdd, temp):
    found = formula(vdd, temp)
    rows = [{"quantity": q, "unit": "uA", "distribution": "normal", "samples": 1000, "mean": found["iread"],
             "sigma": found["iread"] * found["cv"], "sigma_over_mu": found["cv"], "se_sigma_over_mu": 0.001,
             "nominal": found["iread"]} for q in grid.studies.IREADS]
    rows.append({"quantity": "leak", "unit": "pA", "distribution": "lognormal", "samples": 1000, "mean": 1.0,
                 "sigma": 1.0, "sigma_over_mu": 1.0, "ln_mu": found["ln_mu"], "ln_sigma": found["ln_sigma"],
                 "kurtosis": 3.0, "nominal": found["leak"]})
    return rows


@pytest.fixture()
def synthetic(tmp_path, monkeypatch):
    """A committed grid and interpolation table made from the formula, with nominal runs that give it back."""
    frames = {(v, t): pd.DataFrame(rows_at(v, t), columns=tables.COLUMNS).set_index("quantity")
              for v in grid.VDDS for t in grid.TEMPS}
    surface = tables.Grid("tt", grid.VDDS, grid.TEMPS, frames)
    off_grid = grid.checks()
    made = grid.error_rows(surface, {point: rows_at(point.vdd, point.temp) for point, _ in off_grid}, dict(off_grid))
    target = tmp_path / "interpolation_tt.csv"
    tables.write(target, "made by: test; seeds 1 to 1000; 1000 samples", made, grid.COLUMNS)

    def nominal(everything, kit, process):
        out = []
        for point in everything:
            found = formula(point.vdd, point.temp)
            out.append({**{f"{q}_ua": found["iread"] for q in grid.studies.IREADS}, "leak_pa": found["leak"]})
        return out

    monkeypatch.setattr(grid, "read", lambda process="tt": surface)
    monkeypatch.setattr(grid, "interpolation_path", lambda process="tt": target)
    monkeypatch.setattr(grid, "nominal", nominal)
    monkeypatch.setattr(grid.kitmod, "prepare_all", lambda kit: [])
    return target


def test_interpolation_check_passes_a_sound_table(synthetic):
    values, misses = grid.check("tt", kit=object())
    assert misses == [] and values["largest_iread0_mean"] != 0


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [line for line in lines if not (line.startswith("1.925,-53.5,") and ",leak,ln_sigma," in line)],
     "lacks"),
    (lambda lines: [line.replace(",centre,", ",VDD interval,", 1) if line.startswith("1.925,-53.5,") else line
                    for line in lines], "kind"),
    (lambda lines: [line.rsplit(",", 1)[0] + ",0.001" if line.startswith("1.65,-53.5,") and ",iread0,mean," in line
                    else line for line in lines], "from its own columns"),
    (lambda lines: [line.replace(",relative,", ",ln,", 1) if line.startswith("1.65,-53.5,") and ",iread0,mean," in line
                    else line for line in lines], "from its own columns"),
])
def test_interpolation_check_refuses_a_damaged_table(synthetic, damage, message):
    lines = synthetic.read_text().splitlines()
    synthetic.write_text("\n".join(damage(lines)) + "\n")
    _, misses = grid.check("tt", kit=object())
    print(misses[:2])
    assert any(message in miss for miss in misses)


def test_interpolation_check_refuses_a_nominal_run_that_moved(synthetic, monkeypatch):
    moved = grid.nominal

    def nominal(everything, kit, process):
        out = moved(everything, kit, process)
        out[-1]["iread0_ua"] *= 1.0001
        return out

    monkeypatch.setattr(grid, "nominal", nominal)
    _, misses = grid.check("tt", kit=object())
    assert any("the fresh run gives" in miss for miss in misses)


@pytest.mark.parametrize("delta, missed", [(1.5e-5, False), (3e-5, True), (-3e-5, True)])
def test_interpolation_check_error_just_either_side_of_its_rounding_allowance(synthetic, delta, missed):
    lines = synthetic.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("1.65,-53.5,") and ",leak,ln_mu," in line:
            words = line.split(",")
            found, _ = grid.error(float(words[6]), float(words[7]), "ln_mu")
            lines[index] = ",".join(words[:8] + [f"{found + delta:.9f}"])
    synthetic.write_text("\n".join(lines) + "\n")
    _, misses = grid.check("tt", kit=object())
    assert any("from its own columns" in miss for miss in misses) == missed
