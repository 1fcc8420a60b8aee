"""Command line: bad input stops with a message that names it."""

from idras import cli, corners


def test_unknown_corner_is_named(capsys):
    assert cli.main(["characterise", "device", "--corner", "hot_corner"]) == 1
    assert "hot_corner" in capsys.readouterr().err


def test_study_not_built_says_so(capsys):
    assert cli.main(["characterise", "macro"]) == 2
    assert "not built yet" in capsys.readouterr().err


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
