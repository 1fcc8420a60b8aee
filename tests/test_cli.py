"""Command line: bad input stops with a message that names it."""

from idras import cli, corners


def test_unknown_corner_is_named(capsys):
    assert cli.main(["characterise", "device", "--corner", "hot_corner"]) == 1
    assert "hot_corner" in capsys.readouterr().err


def test_study_not_built_says_so(capsys):
    assert cli.main(["characterise", "timer"]) == 2
    assert "not built yet" in capsys.readouterr().err


def test_corner_names_round_trip():
    for name in ("tt_1v80_27C", "ss_1v60_125C", "ff_1v95_n55C"):
        assert corners.parse(name).name == name
    assert corners.parse("ff_1v95_n55C").temp == -55
