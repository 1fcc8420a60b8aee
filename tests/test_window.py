"""Minimum-window command: the check against the report, the die flag and bad input."""

import pytest

from idras import cli, kit, tables, timer, window, yieldsim

CASES = kit.ROOT / "tests" / "cases"


@pytest.mark.parametrize("recomputed, misses", [(702.9, 0), (721.1, 0), (700.9, 1), (723.1, 1)])
def test_window_check_just_inside_and_outside(recomputed, misses):
    # 3 standard errors of 3.7 ps are 11.1 ps about 712.0 ps
    assert len(window.compare(712.0, recomputed, 3.7)) == misses


def test_window_check_needs_a_positive_error():
    with pytest.raises(yieldsim.YieldError, match="positive"):
        window.compare(712.0, 712.0, 0.0)


def test_garbled_or_missing_summary_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        window.read_summary(tmp_path / "window.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("# made by: a test from no samples\nquantity,unit,value\nwindow,ps,seven hundred\ntarget,1,0.999\n")
    with pytest.raises(tables.TableError, match="garbled"):
        window.read_summary(garbled)
    partial = tmp_path / "partial.csv"
    partial.write_text("# made by: a test from no samples\nquantity,unit,value\ntarget,1,0.999\n")
    with pytest.raises(tables.TableError, match="window"):
        window.read_summary(partial)


@pytest.mark.parametrize("dies, flagged", [(10000, False), (9999, True)])
def test_die_count_just_past_what_resolves_the_target_is_flagged(dies, flagged):
    banks, _ = yieldsim.case(CASES / "asymmetric_reads.toml")
    result = window.solve(banks, 0.999, dies, seed=5)
    lines = window.printed(result, 0.999, banks, "case", "tt_1v80_27C", timer.Stages(delay=30.0, sigma=0.0),
                           counted=False)
    assert any(line.strip().startswith("flag") for line in lines) == flagged
    assert result.resolved != flagged


@pytest.mark.parametrize("arguments, message", [
    (["--yield", "1.5"], "outside (0, 1)"),
    (["--yield", "0"], "outside (0, 1)"),
    (["--corner", "nokit"], "unknown corner"),
    (["--corner", "tt_1v60_125C"], "missing table"),
    (["--memory", "2Mb"], "unknown memory"),
    (["--stages-to-wordline", "-1"], "negative"),
])
def test_bad_input_stops_with_a_message(arguments, message, capsys):
    assert cli.main(["window"] + arguments) == 1
    assert message in capsys.readouterr().err


def test_report_window_agrees_with_the_tables():
    values, misses = window.check()
    print(values)
    assert not misses
