"""Command line: bad input stops with a message that names it."""

import pytest

from idras import cli, corners


def test_unknown_corner_is_named(capsys):
    assert cli.main(["characterise", "device", "--corner", "hot_corner"]) == 1
    assert "hot_corner" in capsys.readouterr().err


def test_macro_study_without_a_window_fails_before_any_run(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr("idras.access.WINDOW", tmp_path / "window.csv")
    monkeypatch.setattr("idras.access.simulate", lambda *arguments, **keywords: pytest.fail("a run started"))
    assert cli.main(["characterise", "macro"]) == 1
    assert "window.csv" in capsys.readouterr().err


def test_validate_without_a_signoff_report_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr("idras.readpath.SIGNOFF", tmp_path / "absent")
    assert cli.main(["validate"]) == 1
    assert "signoff report" in capsys.readouterr().err


def test_corner_names_round_trip():
    for name in ("tt_1v80_27C", "ss_1v60_125C", "ff_1v95_n55C"):
        assert corners.parse(name).name == name
    assert corners.parse("ff_1v95_n55C").temp == -55


def test_check_with_unknown_corner_is_named(capsys):
    assert cli.main(["check", "threshold", "--corner", "warm_corner"]) == 1
    assert "warm_corner" in capsys.readouterr().err


def test_check_prints_figures_and_misses(capsys):
    assert cli.report_check({"error0": 0.01}, []) == 0
    assert cli.report_check({"error0": 0.5}, ["read 0: off by half"]) == 1
    assert "miss: read 0: off by half" in capsys.readouterr().out


def test_interpolate_reads_the_committed_grid_between_its_points(capsys):
    assert cli.main(["interpolate", "--vdd", "1.75", "--temp", "60"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "iread0_dual_mean_ua = " in out and "leak_ln_sigma = " in out and "extrapolated" not in out


@pytest.mark.parametrize("vdd, temp", [("1.55", "27"), ("1.8", "130")])
def test_interpolate_refuses_outside_the_grid_unless_asked(capsys, vdd, temp):
    assert cli.main(["interpolate", "--vdd", vdd, "--temp", temp]) == 1
    assert "outside the grid" in capsys.readouterr().err
    assert cli.main(["interpolate", "--vdd", vdd, "--temp", temp, "--extrapolate"]) == 0
    out = capsys.readouterr().out
    assert out.count("(extrapolated beyond the grid)") == 10
