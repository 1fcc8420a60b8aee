"""Table files: round trip and refusal of damaged ones."""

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
