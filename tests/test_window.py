"""Minimum-window command: the check against the report, the die flag and bad input."""

from dataclasses import replace

import pytest

from idras import cli, inputs, kit, tables, window, yieldsim

CASES = kit.ROOT / "tests" / "cases"


@pytest.mark.parametrize("recomputed, misses", [(711.991, 0), (712.009, 0), (711.989, 1), (712.011, 1)])
def test_window_check_just_inside_and_outside(recomputed, misses):
    assert len(window.compare(712.0, recomputed, 0.01, "same tables")) == misses


def test_window_check_needs_a_positive_tolerance():
    with pytest.raises(yieldsim.YieldError, match="positive"):
        window.compare(712.0, 712.0, 0.0, "none")


def test_window_error_is_three_standard_errors_of_the_inputs():
    loaded = inputs.load()
    made = yieldsim.default_bank(loaded)
    error, parts = window.window_error("macro", made, 0.999, loaded)
    print({name: round(value * 1e3, 3) for name, value in parts.items()})
    assert error == pytest.approx(sum(value ** 2 for value in parts.values()) ** 0.5)
    assert 1e-3 < error < 0.05
    assert set(parts) >= {"threshold0_mean", "threshold1_sigma", "slope0_sigma", "stage_sigma", "correlation"}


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
    lines = window.printed(result, 0.999, banks, "case", "tt_1v80_27C", counted=False)
    assert any(line.strip().startswith("flag") for line in lines) == flagged
    assert result.resolved != flagged


@pytest.mark.parametrize("arguments, message", [
    (["--yield", "1.5"], "outside (0, 1)"),
    (["--yield", "0"], "outside (0, 1)"),
    (["--corner", "nokit"], "unknown corner"),
    (["--corner", "tt_1v60_125C"], "missing table"),
    (["--memory", "2MB"], "unknown memory"),
    (["--memory", "12kb"], "whole number of macros of 8 kbit"),
    (["--stages-to-wordline", "-1"], "negative"),
])
def test_bad_input_stops_with_a_message(arguments, message, capsys):
    assert cli.main(["window"] + arguments) == 1
    assert message in capsys.readouterr().err


def test_report_window_agrees_with_the_tables():
    values, misses = window.check()
    print(values)
    assert not misses


def test_window_check_on_resampled_tables_allows_their_sampling_error(monkeypatch):
    committed = inputs.load()
    monkeypatch.setattr(inputs, "load", lambda corner: replace(committed, digest="0" * 16))
    values, misses = window.check()
    print(values)
    assert "standard_error_ps" in values and not misses


@pytest.mark.parametrize("moved, misses", [(0.015, 1), (-0.015, 1), (0.005, 0), (-0.005, 0)])
def test_report_window_just_past_the_numerical_tolerance(tmp_path, monkeypatch, moved, misses):
    # the report's own inputs must give its window to 0.01 ps: 0.015 ps off fails in either sense
    source = kit.REPORT / "window.csv"
    recomputed = yieldsim.minimum_window(yieldsim.memory("macro", yieldsim.default_bank()), 0.999) * 1e3
    lines = source.read_text().splitlines()
    lines = [f"window,ps,{recomputed + moved!r}" if line.startswith("window,") else line for line in lines]
    (tmp_path / "window.csv").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(kit, "REPORT", tmp_path)
    values, found = window.check()
    print(f"report window {values['report_window_ps']:.4f} ps against {values['recomputed_window_ps']:.4f} ps: "
          f"{found or 'agrees'}")
    assert "standard_error_ps" not in values
    assert len(found) == misses
