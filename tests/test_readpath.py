"""Read-path validation: the prediction by hand, the interval check, the plan and signoff's report."""

import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from idras import kit, readpath, tables, timer, yieldsim

CASES = kit.ROOT / "tests" / "cases"


def read_of(slope=5.0, slope_sigma=0.35, offset=0.38, threshold=1.5, threshold_sigma=0.08) -> yieldsim.Read:
    return yieldsim.Read(slope=slope, slope_sigma=slope_sigma, offset=offset, threshold=threshold,
                         threshold_sigma=threshold_sigma)


def test_prediction_by_hand_at_a_fixed_window():
    # K 5 V/ns (sigma 0.35), t0 380 ps, T 1.5 V (sigma 80 mV), t 700 ps exactly:
    # margin 5 x 0.32 - 1.5 = 0.1 V, sd sqrt((0.35 x 0.32)^2 + 0.08^2) = 0.137637 V, Phi(-0.72655) = 0.23374
    print("prediction at a fixed window against a hand calculation")
    assert readpath.predicted_failure(read_of(), 700.0, 0.0) == pytest.approx(0.23374, abs=2e-5)
    assert readpath.predicted_failure(read_of(), 700.0, 0.0) != pytest.approx(
        readpath.predicted_failure(read_of(), 1400.0, 0.0), abs=0.05)


@pytest.mark.parametrize("sigma_ps", [24.0, 5.0])
def test_prediction_against_a_sampled_draw(sigma_ps):
    # draw K, T and t apart and count K (t - t0) < T; 24 ps integrates over K, 5 ps over t
    print(f"prediction with a window sigma of {sigma_ps} ps against 400,000 sampled reads")
    model = read_of()
    rng = np.random.default_rng(11)
    count = 400_000
    slopes = model.slope + model.slope_sigma * rng.standard_normal(count)
    thresholds = model.threshold + model.threshold_sigma * rng.standard_normal(count)
    windows = 0.700 + sigma_ps * 1e-3 * rng.standard_normal(count)
    sampled = np.mean(slopes * (windows - model.offset) < thresholds)
    predicted = readpath.predicted_failure(model, 700.0, sigma_ps)
    assert predicted == pytest.approx(sampled, abs=4 * math.sqrt(sampled * (1 - sampled) / count))
    assert abs(predicted - readpath.predicted_failure(model, 700.0, 0.0)) > 0.001


def test_predictions_of_unequal_reads_in_both_orders():
    print("reads of unequal thresholds give unequal predictions, which follow the reads when swapped")
    first, second = read_of(threshold=1.45), read_of(threshold=1.60, slope=5.1)
    forward = [readpath.predicted_failure(r, 720.0, 24.0) for r in (first, second)]
    backward = [readpath.predicted_failure(r, 720.0, 24.0) for r in (second, first)]
    assert forward[0] < forward[1]
    assert backward == pytest.approx(forward[::-1])
    with pytest.raises(yieldsim.YieldError):
        readpath.predicted_failure(first, 720.0, -1.0)


@pytest.mark.parametrize("side", ["low", "high"])
def test_interval_check_just_inside_and_outside(side):
    # 60 failures of 200: the beta quantiles of Clopper-Pearson give 0.2374 to 0.3686
    print(f"interval check at its {side} end")
    low, high = readpath.interval(60, 200)
    assert (low, high) == pytest.approx((stats.beta.ppf(0.025, 60, 141), stats.beta.ppf(0.975, 61, 140)))
    assert (low, high) == pytest.approx((0.2374, 0.3686), abs=1e-4)
    edge, inward = (low, 1) if side == "low" else (high, -1)
    assert readpath.judge(edge + inward * 1e-4, 60, 200)[2]
    assert not readpath.judge(edge - inward * 1e-4, 60, 200)[2]


def test_interval_of_an_impossible_count_fails():
    for count, samples in ((201, 200), (-1, 200), (0, 0)):
        with pytest.raises(readpath.ValidateError):
            readpath.interval(count, samples)


def test_plan_gives_unequal_reads_their_own_windows():
    # the asymmetric case's reads need windows apart; each window meets the target failure
    print("test windows of a case whose reads differ")
    banks, _ = yieldsim.case(CASES / "asymmetric_reads.toml")
    made = banks[0]
    windows = [readpath.target_window(read, 30.0) for read in made.reads]
    assert abs(windows[0] - windows[1]) > 20.0
    for read, window in zip(made.reads, windows):
        assert readpath.predicted_failure(read, window, 30.0) == pytest.approx(readpath.TARGET_FAILURE, abs=1e-6)
    swapped = [readpath.target_window(read, 30.0) for read in made.reads[::-1]]
    assert swapped == pytest.approx(windows[::-1])


def test_plan_block_round_trip_and_a_deck_without_one():
    chains = {"0": readpath.Chain(44, 3.25), "1": readpath.Chain(48, 0.5)}
    text = readpath.with_block(readpath.decks.template(readpath.DECK).read_text(),
                               readpath.block("idras validate --plan", 2, chains, ["a note"]))
    assert readpath.deck_chains(text) == (2, chains)
    with pytest.raises(readpath.ValidateError):
        readpath.deck_chains("* a deck\n.end\n")
    with pytest.raises(readpath.ValidateError):
        readpath.block("idras validate --plan", 2, {"0": readpath.Chain(45, 0.0), "1": readpath.Chain(44, 0.0)}, [])


def test_committed_deck_holds_the_committed_plan():
    print("the deck's chains against models/tt_1v80_27C/readpath_plan.csv")
    frame = readpath.read_plan(tables.path("tt_1v80_27C", "readpath_plan"))
    stages_m, chains = readpath.deck_chains(readpath.decks.template(readpath.DECK).read_text())
    for read in readpath.READS:
        entry = frame.loc[f"read{read}"]
        assert (stages_m, chains[read].stages) == (entry["stages_m"], entry["stages_n"])
        assert chains[read].trim_ff == pytest.approx(entry["trim_ff"], rel=1e-5)


def report_with(tmp_path: Path, rows: dict, figures: dict | None = None) -> Path:
    items = [{"name": name, "status": "pass", "text": f"{value} 1 (at least 0.1, at most 0.5) at tt, mean of 200 "
              "samples"} for name, value in rows.items()]
    figures = figures if figures is not None else {f"spec.{name}": value for name, value in rows.items()}
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {"items": items}}, "figures": figures}))
    return path


def test_observed_reads_each_row(tmp_path):
    found = readpath.observed(report_with(tmp_path, {"readpath_fail_read0": 0.295, "readpath_fail_read1": 0.31}))
    assert found == {"0": (0.295, 200), "1": (0.31, 200)}


def test_report_without_readpath_rows_fails(tmp_path):
    print("a report without the readpath rows, a garbled one and a missing one")
    with pytest.raises(readpath.ValidateError, match="readpath_fail_read1"):
        readpath.observed(report_with(tmp_path, {"readpath_fail_read0": 0.3}))
    with pytest.raises(readpath.ValidateError, match="no spec row"):
        readpath.observed(report_with(tmp_path, {"timer_stage_mean": 28.6}))
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"checks\": ")
    with pytest.raises(readpath.ValidateError, match="garbled"):
        readpath.observed(garbled)
    with pytest.raises(readpath.ValidateError, match="missing"):
        readpath.observed(tmp_path / "absent.json")


def test_fraction_that_is_no_count_fails(tmp_path):
    with pytest.raises(readpath.ValidateError, match="no count"):
        readpath.observed(report_with(tmp_path, {"readpath_fail_read0": 0.2975, "readpath_fail_read1": 0.3}))
    with pytest.raises(readpath.ValidateError):
        readpath.observed(report_with(tmp_path, {"readpath_fail_read0": 0.3, "readpath_fail_read1": 0.3},
                                      {"spec.readpath_fail_read0": "0.3", "spec.readpath_fail_read1": 0.3}))


def test_direct_samples_need_every_figure(tmp_path):
    folder = tmp_path / "readpath"
    for index, extra in enumerate(("", "fail_read1 = 0\n")):
        run = folder / f"tt_sample_{index + 1}"
        run.mkdir(parents=True)
        run.joinpath("run.log").write_text("t_wl2saen0_ps = 700\nt_wl2saen1_ps = 740\nv_sain0_mv = 1300\n"
                                           "v_sain1_mv = 1450\nfail_read0 = 1\n" + extra)
    with pytest.raises(readpath.ValidateError, match="fail_read1"):
        readpath.direct_samples(folder)
    folder.joinpath("tt_sample_1", "run.log").write_text(folder.joinpath("tt_sample_2", "run.log").read_text())
    found = readpath.direct_samples(folder)
    assert found["fail_read0"].tolist() == [1.0, 1.0]
    with pytest.raises(readpath.ValidateError):
        readpath.direct_samples(tmp_path / "absent")


def test_chain_sigma_by_hand():
    # sigma 23.2762 ps at (2, 6), sigma_td 0.896249 ps: (2, 46) adds 40 stages
    table = timer.read(tables.path("tt_1v80_27C", "timer"))
    pair = float(table.loc["window_2_6", "sigma"])
    stage = float(table.loc["stage", "sigma"])
    assert timer.chain_sigma(table, 2, 46) == pytest.approx(math.sqrt(pair ** 2 + 40 * stage ** 2))
    assert timer.chain_sigma(table, 6, 10) == pytest.approx(float(table.loc["window_6_10", "sigma"]))
    # the lead paper's form at (2, 48): sqrt(48^2 + 2^2) = 48.0416 stages of sigma_td
    assert timer.lead_paper_sigma(table, 2, 48) == pytest.approx(48.0416 * stage, rel=1e-5)
    with pytest.raises(tables.TableError):
        timer.chain_sigma(table, 3, 46)
    with pytest.raises(tables.TableError):
        timer.chain_sigma(table, 2, 4)


def test_wordline_load_matches_the_macro(sky130):
    # the macro's row 5 port-0 wordline against the accessed row of each read-path deck
    print("cells on one port-0 wordline: the macro's netlist against the decks")
    known = kit.subckts(kit._read(sky130.macro_spice))
    ports = known["replica_bitcell_array"][0].split()[2:]
    gates: list = []
    kit.flatten(known, kit.leaf_cells(known), "replica_bitcell_array", {p: p for p in ports}, "", gates)
    macro = sum(1 for _, _, pins in gates if pins.get("wl0") == "wl0_5")
    assert macro == 66
    for deck, net in (("readpath_mc.sp", "wl_a"), ("readpath.sp", "wl_a"), ("threshold_tran.sp", "wl_a"),
                      ("timer_tran.sp", "wordline_2")):
        count = 0
        for line in (kit.ROOT / "decks" / deck).read_text().splitlines():
            words = line.split()
            if words and words[0].startswith("X") and "sky130_fd_bd_sram__openram_dp_cell" in words \
                    and words[5] == net:
                multiplier = next((w.split("=")[1] for w in words if w.startswith("m=")), "1")
                count += 1 if multiplier == "{strength}" else int(multiplier)
        assert count == macro, f"{deck}: {count} cells on {net}"


def test_lumped_cells_of_the_monte_carlo_deck(lumped_and_written):
    # R7: one sample of the deck against the same sample with every lumped cell written out; the
    # lumped instances come last in the deck, so every other device keeps its draw
    (lumped, lumps), (written, _) = lumped_and_written["sample_lumped"], lumped_and_written["sample_written"]
    assert lumps == {"xload_a": 62, "xload_b": 62, **{f"xp{read}_c{column}_u": 126 for read in "01" for column in "01"}}
    for read in readpath.READS:
        error = lumped[f"v_sain{read}_mv"] / written[f"v_sain{read}_mv"] - 1
        print(f"read {read}: V_SAin lumped {lumped[f'v_sain{read}_mv']:.5g}, full {written[f'v_sain{read}_mv']:.5g} mV "
              f"({error:+.3%}); t {lumped[f't_wl2saen{read}_ps']:.2f} and {written[f't_wl2saen{read}_ps']:.2f} ps")
        assert abs(error) <= 0.02
        assert lumped[f"fail_read{read}"] == written[f"fail_read{read}"]
        assert lumped[f"t_wl2saen{read}_ps"] == pytest.approx(written[f"t_wl2saen{read}_ps"], abs=1.0)


def test_variance_ratio_by_hand():
    assert readpath.variance_ratio(np.array([1.0, 2.0, 3.0]), 2.0) == pytest.approx(0.25)
    with pytest.raises(readpath.ValidateError):
        readpath.variance_ratio(np.array([1.0]), 2.0)
    with pytest.raises(readpath.ValidateError):
        readpath.variance_ratio(np.array([1.0, 2.0]), 0.0)


def fake_signoff(folder: Path, failures: dict[str, int], sigma_scale: float = 1.0, runs_count: int = 200) -> Path:
    """A signoff folder with a report and run logs whose t spreads as the plan's sigma_t times a scale."""
    plan = readpath.read_plan(tables.path("tt_1v80_27C", "readpath_plan"))
    rng = np.random.default_rng(5)
    logs = folder / "spec" / "readpath"
    for index in range(runs_count):
        lines = []
        for read in readpath.READS:
            entry = plan.loc[f"read{read}"]
            t = entry["nominal_ps"] + sigma_scale * entry["sigma_ps"] * rng.standard_normal()
            lines += [f"t_wl2saen{read}_ps = {t:.3f}", f"v_sain{read}_mv = {1300 + 40 * rng.standard_normal():.2f}",
                      f"fail_read{read} = {1 if index < failures[read] else 0}"]
        run = logs / f"tt_sample_{index + 1}"
        run.mkdir(parents=True)
        run.joinpath("run.log").write_text("\n".join(lines) + "\n")
    return report_with(folder, {readpath.ROWS[read]: failures[read] / 200 for read in readpath.READS})


@pytest.mark.parametrize("failures, scale, missed", [({"0": 60, "1": 60}, 1.0, 0), ({"0": 30, "1": 60}, 1.0, 1),
                                                     ({"0": 60, "1": 95}, 1.0, 1), ({"0": 60, "1": 60}, 1.5, 2)])
def test_validate_on_a_synthetic_signoff_run(tmp_path, monkeypatch, failures, scale, missed):
    # 60 of 200 holds a prediction near 0.30; 30 and 95 do not; t spread 1.5 times too wide misses both bands
    print(f"validate on {failures} failures with t spread {scale} times the model's")
    monkeypatch.setattr(readpath, "REPORT", tmp_path / "report")
    report = fake_signoff(tmp_path / "signoff", failures, scale)
    values, misses = readpath.validate("tt_1v80_27C", report)
    print(misses)
    assert len(misses) == missed
    assert (tmp_path / "report" / "readpath_tt_1v80_27C.md").is_file()
    assert values["read0_predicted"] != values["read1_predicted"]


def test_validate_fails_when_logs_and_report_disagree(tmp_path, monkeypatch):
    monkeypatch.setattr(readpath, "REPORT", tmp_path / "report")
    report = fake_signoff(tmp_path / "short", {"0": 60, "1": 60}, runs_count=199)
    with pytest.raises(readpath.ValidateError, match="199"):
        readpath.validate("tt_1v80_27C", report)


def test_wordline_enable_load_matches_the_macro(sky130):
    # wl_en0 drives 128 nand2_dec B inputs, the wl0 of the 65 dummy cells of dummy_row_0 and one replica cell
    print("gates on the port-0 wordline enable: the macro's netlist against the decks")
    known = kit.subckts(kit._read(sky130.macro_spice))
    ports = known[kit.MACRO][0].split()[2:]
    gates: list = []
    kit.flatten(known, kit.leaf_cells(known), kit.MACRO, {p: p for p in ports}, "", gates)
    loads = {}
    for _, cell, pins in gates:
        for pin, net in pins.items():
            if net == "wl_en0" and pin not in timer.OUTPUT_PINS:
                loads[(cell, pin)] = loads.get((cell, pin), 0) + 1
    assert loads == {("nand2_dec", "B"): 128, ("sky130_fd_bd_sram__openram_dp_cell_dummy", "wl0"): 65,
                     ("sky130_fd_bd_sram__openram_dp_cell_replica", "wl0"): 1}
    for deck, net, tag in (("readpath_mc.sp", "wl_en", ""), ("readpath.sp", "wl_en", ""),
                           ("threshold_tran.sp", "wl_en", ""), ("timer_tran.sp", "wl_en_2", "2_"),
                           ("timer_tran.sp", "wl_en_6", "6_")):
        lines = [line.split() for line in (kit.ROOT / "decks" / deck).read_text().splitlines() if line.startswith("X")]
        multiplier = {words[0]: next((w.split("=")[1] for w in words if w.startswith("m=")), "1") for words in lines}
        drivers = sum(1 for words in lines if words[-1] == "wordline_driver" and words[2] == net)
        idle = next(int(multiplier[words[0]]) for words in lines if words[0].startswith("Xidle") and words[0].endswith("nb")
                    and words[2] == net)
        dummy = int(multiplier[f"Xdummy_{tag}access"])
        replica = [words for words in lines if words[0].startswith(f"Xreplica_{tag}") and words[2] == net]
        print(f"  {deck} {net}: {drivers} + {idle} NAND inputs, {dummy} dummy devices, {len(replica)} replica devices")
        assert drivers + idle == 128 and dummy == 2 * 65 and len(replica) == 3


@pytest.mark.parametrize("shift, missed", [(0.99, 0), (-0.99, 0), (1.01, 1), (-1.01, 1)])
def test_frame_check_just_inside_and_outside(shift, missed):
    slope_table = readpath.keff.read(tables.path("tt_1v80_27C", "slope"))
    boundaries = {read: float(slope_table.loc[readpath.keff.name(read, "dual"), "boundary_ps"]) for read in readpath.READS}
    _, misses = readpath.compare_boundaries({"0": boundaries["0"] + shift, "1": boundaries["1"]}, slope_table)
    assert len(misses) == missed


def test_frame_check_catches_swapped_reads():
    slope_table = readpath.keff.read(tables.path("tt_1v80_27C", "slope"))
    boundaries = {read: float(slope_table.loc[readpath.keff.name(read, "dual"), "boundary_ps"]) for read in readpath.READS}
    _, misses = readpath.compare_boundaries({"0": boundaries["1"], "1": boundaries["0"]}, slope_table)
    assert len(misses) == 2
