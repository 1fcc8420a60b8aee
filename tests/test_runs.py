"""Run pool: failures name their run folder, seeds are fixed."""

import pytest

from idras import corners, decks, runs

CORNER = corners.DEFAULT


def one_deck(text):
    return lambda sample, seed: text


def test_ngspice_error_fails_and_names_folder(tmp_path):
    text = "* bad deck\nV1 a 0 1\nR1 a 0 nomodel_at_all 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(runs.StudyError, match=str(tmp_path / "bad" / "corner" / "sample_0000")):
        runs.run_study("bad", "corner", 1, one_deck(text), ["x"], base=tmp_path)


def test_missing_figure_fails_and_names_folder(tmp_path):
    text = "* quiet deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet other = v(a)\nprint other\n.endc\n.end\n"
    with pytest.raises(runs.StudyError, match=r"no figure wanted in .*sample_0000"):
        runs.run_study("quiet", "corner", 1, one_deck(text), ["wanted"], base=tmp_path)


def test_garbled_value_fails_and_names_folder(tmp_path):
    text = "* garbled deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"wanted = 1.2x3\"\n.endc\n.end\n"
    with pytest.raises(runs.StudyError, match=r"garbled value .*sample_0000"):
        runs.run_study("garbled", "corner", 1, one_deck(text), ["wanted"], base=tmp_path)


@pytest.mark.parametrize("line", ["wanted = nan", "wanted = inf", "wanted = 1.0e+"])
def test_parse_log_refuses_non_numbers(tmp_path, line):
    with pytest.raises(runs.StudyError, match="garbled"):
        runs.parse_log(line + "\n", ["wanted"], tmp_path)


def test_parse_log_reads_figures(tmp_path):
    values = runs.parse_log("iread0_ua = 7.1e+01\nsweep_ua      =  -2.5e-03\n", ["iread0_ua", "sweep_ua"], tmp_path)
    assert values == {"iread0_ua": 71.0, "sweep_ua": -0.0025}


def test_seeds_are_fixed_and_distinct():
    assert runs.seed_for("device_iread", CORNER.name, 3) == runs.seed_for("device_iread", CORNER.name, 3)
    seeds = {runs.seed_for(study, CORNER.name, sample) for study in ("device_iread", "device_leak")
             for sample in range(200)}
    assert len(seeds) == 400


@pytest.mark.parametrize("sample", [-1, runs.SAMPLE_LIMIT])
def test_seed_refuses_sample_past_range(sample):
    with pytest.raises(runs.StudyError, match="outside"):
        runs.seed_for("device_iread", CORNER.name, sample)


def test_seed_sets_the_mismatch_draw(sky130, prepared, tmp_path):
    template = decks.template("iread_dc.sp")

    def deck(seed):
        return lambda sample, _: decks.render(template, sky130, "tt_mm", seed, 27, {"vdd": 1.8})

    figures = ["iread0_ua"]
    first = runs.run_study("seed_a", "c", 1, deck(11), figures, base=tmp_path)[0]["iread0_ua"]
    again = runs.run_study("seed_b", "c", 1, deck(11), figures, base=tmp_path)[0]["iread0_ua"]
    other = runs.run_study("seed_c", "c", 1, deck(12), figures, base=tmp_path)[0]["iread0_ua"]
    print(f"seed 11 gives {first} and {again} uA, seed 12 gives {other} uA")
    assert first == again
    assert first != other


def test_zero_samples_fails(tmp_path):
    with pytest.raises(runs.StudyError, match="at least one sample"):
        runs.run_study("none", "corner", 0, one_deck(""), ["x"], base=tmp_path)


VERDICTS = {"read0_right": "the read 0 never reads right"}


def test_verdict_of_zero_fails_with_its_message(tmp_path):
    with pytest.raises(runs.StudyError, match=r"never reads right \(read0_right = 0\) in "):
        runs.parse_log("read0_right = 0\n", ["read0_right", "window0_ps"], tmp_path, VERDICTS)


def test_verdict_of_one_leaves_the_figures_to_be_read(tmp_path):
    values = runs.parse_log("read0_right = 1\nwindow0_ps = 412.6\n", ["read0_right", "window0_ps"], tmp_path, VERDICTS)
    assert values == {"read0_right": 1.0, "window0_ps": 412.6}


def test_missing_verdict_is_a_missing_figure(tmp_path):
    with pytest.raises(runs.StudyError, match="no figure read0_right"):
        runs.parse_log("window0_ps = 412.6\n", ["read0_right", "window0_ps"], tmp_path, VERDICTS)
