"""Table files: round trip and refusal of damaged ones."""

import math

import pytest

from idras import tables

ROW = {"quantity": "iread0", "unit": "uA", "distribution": "normal", "samples": 200, "mean": 71.2,
       "sigma": 3.8, "sigma_over_mu": 0.0534, "se_sigma_over_mu": 0.0027, "normality_p": 0.4, "nominal": 71.1}


def write_table(tmp_path):
    target = tmp_path / "bitcell.csv"
    tables.write(target, "made by: test; seeds 1 to 200; 200 samples", [ROW])
    return target


def test_round_trip(tmp_path):
    table = tables.read(write_table(tmp_path))
    assert table.loc["iread0", "mean"] == pytest.approx(71.2)
    assert table.loc["iread0", "unit"] == "uA"


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.read(tmp_path / "bitcell.csv")


def test_missing_provenance_fails(tmp_path):
    target = write_table(tmp_path)
    target.write_text("\n".join(target.read_text().splitlines()[1:]))
    with pytest.raises(tables.TableError, match="first line"):
        tables.read(target)


@pytest.mark.parametrize("old, new", [("71.2", "71.2.1"), ("71.2", "x"), (",3.8,", ",,")])
def test_garbled_number_fails(tmp_path, old, new):
    target = write_table(tmp_path)
    target.write_text(target.read_text().replace(old, new, 1))
    with pytest.raises(tables.TableError):
        tables.read(target)


def test_fitted_row_without_sigma_fails_and_derived_row_passes(tmp_path):
    target = tmp_path / "bitcell.csv"
    derived = {"quantity": "n_leak_over_iread", "unit": "1", "distribution": "derived", "samples": 200,
               "mean": 1.6e-7}
    tables.write(target, "made by: test; seeds 1 to 200; 200 samples", [ROW, derived])
    assert tables.read(target).loc["n_leak_over_iread", "mean"] == pytest.approx(1.6e-7)
    tables.write(target, "made by: test; seeds 1 to 200; 200 samples", [dict(ROW, sigma=None), derived])
    with pytest.raises(tables.TableError, match="sigma is missing"):
        tables.read(target)


def test_wrong_columns_fail(tmp_path):
    target = write_table(tmp_path)
    target.write_text(target.read_text().replace("sigma_over_mu,", "sigma_mu,", 1))
    with pytest.raises(tables.TableError, match="columns"):
        tables.read(target)


# a 3 x 3 grid whose nodes all differ and follow no plane, so that a wrong weight or axis shows
VDDS = (1.6, 1.8, 1.95)
TEMPS = (-55.0, 27.0, 125.0)
NODES = {(1.6, -55.0): 10.0, (1.6, 27.0): 13.0, (1.6, 125.0): 19.0,
         (1.8, -55.0): 11.0, (1.8, 27.0): 17.0, (1.8, 125.0): 23.0,
         (1.95, -55.0): 12.5, (1.95, 27.0): 16.0, (1.95, 125.0): 31.0}


def node(vdd, temp):
    return NODES[(vdd, temp)]


def test_bilinear_is_exact_on_every_node():
    for (vdd, temp), value in NODES.items():
        reading = tables.bilinear(VDDS, TEMPS, node, vdd, temp)
        assert reading.value == value and not reading.extrapolated


@pytest.mark.parametrize("vdd, temp, hand", [
    # VDD alone, first interval: 13 + 0.25 (17 - 13)
    (1.65, 27.0, 14.0),
    # temperature alone, first interval: 11 + (-14 + 55) / 82 (17 - 11) = 11 + 0.5 * 6
    (1.8, -14.0, 14.0),
    # both, first cell: f = 0.5 in VDD, 0.5 in T: mean of 10, 13, 11, 17
    (1.7, -14.0, 12.75),
    # last interval of VDD alone: 23 + (1.9 - 1.8) / 0.15 (31 - 23) = 23 + 5.3333
    (1.9, 125.0, 28.333333),
    # last interval of T alone: 16 + (100 - 27) / 98 (31 - 16) = 16 + 11.173469
    (1.95, 100.0, 27.173469),
    # last cell of both: fv = 2/3, ft = 73/98 over 17, 23, 16, 31
    (1.9, 100.0, (1 / 3) * (25 / 98) * 17 + (1 / 3) * (73 / 98) * 23 + (2 / 3) * (25 / 98) * 16
     + (2 / 3) * (73 / 98) * 31),
])
def test_bilinear_off_the_grid_by_hand(vdd, temp, hand):
    reading = tables.bilinear(VDDS, TEMPS, node, vdd, temp)
    print(f"{vdd} V, {temp} C: {reading.value:.6f} against {hand:.6f} by hand")
    assert reading.value == pytest.approx(hand, rel=1e-6)
    assert sum(weight for _, weight in reading.weights) == pytest.approx(1.0)


@pytest.mark.parametrize("vdd, temp", [(1.599, 27.0), (1.951, 27.0), (1.8, -55.1), (1.8, 125.1)])
def test_a_point_just_outside_each_side_is_refused_unless_asked(vdd, temp):
    with pytest.raises(tables.TableError, match="outside the grid"):
        tables.bilinear(VDDS, TEMPS, node, vdd, temp)
    reading = tables.bilinear(VDDS, TEMPS, node, vdd, temp, extrapolate=True)
    assert reading.extrapolated and "extrapolated" in str(reading)


def test_extrapolation_extends_the_end_interval_by_hand():
    # beyond 125 C by 9.8 C at 1.95 V: 31 + 0.1 (31 - 16) = 32.5
    reading = tables.bilinear(VDDS, TEMPS, node, 1.95, 134.8, extrapolate=True)
    assert reading.value == pytest.approx(32.5)


@pytest.mark.parametrize("axis", [(1.6,), (1.6, 1.6, 1.8), (1.8, 1.6)])
def test_an_axis_that_does_not_rise_fails(axis):
    with pytest.raises(tables.TableError, match="does not rise"):
        tables.bilinear(axis, TEMPS, node, 1.6, 27.0)


def test_a_point_that_is_no_number_fails():
    with pytest.raises(tables.TableError, match="not a number"):
        tables.bilinear(VDDS, TEMPS, node, float("nan"), 27.0)


def grid_tables(tmp_path, damage=None):
    """Bit cell tables at each node, the leakage's nominal running as exp of the node value."""
    frames = {}
    for (vdd, temp), value in NODES.items():
        target = tmp_path / f"{vdd}_{temp}" / "bitcell.csv"
        leak = {"quantity": "leak", "unit": "pA", "distribution": "lognormal", "samples": 200, "mean": value,
                "sigma": 1.0, "sigma_over_mu": 0.9, "ln_mu": value / 10, "ln_sigma": 0.7, "kurtosis": 3.2,
                "nominal": math.exp(value)}
        tables.write(target, "made by: test; seeds 1 to 200; 200 samples", [dict(ROW, mean=value), leak])
        if damage and (vdd, temp) == damage[0]:
            target.write_text(target.read_text().replace(f",{value:g},", damage[1], 1))
        frames[(vdd, temp)] = target
    return frames


def test_grid_reads_each_column_and_the_log_of_the_nominal_leakage(tmp_path, monkeypatch):
    paths = grid_tables(tmp_path)
    monkeypatch.setattr(tables, "path", lambda name, table: paths[name])
    grid = tables.Grid.read("tt", VDDS, TEMPS, lambda process, vdd, temp: (vdd, temp))
    assert grid.at("iread0", "mean", 1.7, -14.0).value == pytest.approx(12.75)
    assert grid.at("leak", "ln_mu", 1.7, -14.0).value == pytest.approx(1.275)
    # the logarithm of exp(node) is interpolated, so the reading is exp of the plain reading, to the table's
    # six digits
    assert grid.at("leak", "nominal", 1.9, 100.0, log=True).value == pytest.approx(
        math.exp(tables.bilinear(VDDS, TEMPS, node, 1.9, 100.0).value), rel=1e-5)


def test_grid_with_a_missing_table_fails(tmp_path, monkeypatch):
    paths = grid_tables(tmp_path)
    paths[(1.8, 27.0)].unlink()
    monkeypatch.setattr(tables, "path", lambda name, table: paths[name])
    with pytest.raises(tables.TableError, match="missing table"):
        tables.Grid.read("tt", VDDS, TEMPS, lambda process, vdd, temp: (vdd, temp))


def test_grid_with_a_garbled_table_fails(tmp_path, monkeypatch):
    paths = grid_tables(tmp_path, damage=((1.95, 125.0), ",31.x,"))
    monkeypatch.setattr(tables, "path", lambda name, table: paths[name])
    with pytest.raises(tables.TableError, match="garbled"):
        tables.Grid.read("tt", VDDS, TEMPS, lambda process, vdd, temp: (vdd, temp))


def test_grid_lacking_a_node_fails():
    with pytest.raises(tables.TableError, match="lacks the points"):
        tables.Grid("tt", VDDS, TEMPS, {})


@pytest.mark.parametrize("kurtosis", ["", "0.9"])
def test_lognormal_row_without_a_kurtosis_fails(tmp_path, kurtosis):
    target = tmp_path / "bitcell.csv"
    leak = {"quantity": "leak", "unit": "pA", "distribution": "lognormal", "samples": 200, "mean": 0.08,
            "sigma": 0.07, "sigma_over_mu": 0.9, "ln_mu": -2.8, "ln_sigma": 0.7, "kurtosis": kurtosis or None,
            "nominal": 0.06}
    tables.write(target, "made by: test; seeds 1 to 200; 200 samples", [ROW, leak])
    with pytest.raises(tables.TableError, match="kurtosis"):
        tables.read(target)
