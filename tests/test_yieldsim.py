"""Yield engine: the frame, the exact yield, the literal sampler and the window search."""

import math
import re
from dataclasses import replace

import numpy as np
import pytest

from idras import corners, inputs, kit, tables, threshold, timer, yieldsim

CASES = kit.ROOT / "tests" / "cases"


def read(slope=5.0, slope_sigma=0.5, offset=0.1, mean=1.0, sigma=0.05):
    return yieldsim.Read(slope=slope, slope_sigma=slope_sigma, offset=offset, threshold=mean, threshold_sigma=sigma)


def one_cell(first=None, second=None, stage_sigma=0.0, m=17, correlation=0.0):
    return yieldsim.Bank(reads=(first or read(), second or read()), correlation=correlation, amplifiers=1, cells=1,
                         stage=0.030, stage_sigma=stage_sigma, stages_to_wordline=m)


@pytest.fixture(scope="module")
def default():
    return yieldsim.default_bank()


def test_cell_failure_by_hand():
    # K 5 V/ns, sigma_K 0.5 V/ns, t0 0.1 ns, T 2.0 V at t 0.6 ns: the margin K (t - t0) - T has mean
    # 5 x 0.5 - 2.0 = 0.5 V and sd 0.5 x 0.5 = 0.25 V, so p = Phi(-2) = 0.0227501
    assert float(yieldsim.cell_failure(read(), 2.0, 0.6)) == pytest.approx(0.0227501, rel=1e-5)
    assert float(np.exp(yieldsim.log_cell_pass(read(), 2.0, 0.6))) == pytest.approx(1 - 0.0227501, rel=1e-7)

    # before t0 the bitline has not moved in the read's direction, so a positive T always fails
    assert float(yieldsim.cell_failure(read(), 2.0, 0.05)) == pytest.approx(1.0)
    assert float(yieldsim.cell_failure(read(), 2.0, 0.1)) == 1.0


def test_window_sigma_by_hand():
    # m = 2, t_d 30 ps, t 120 ps: n = 2 + 4 = 6 and sigma_t = sqrt(36 + 4) x 1 ps = 6.3246 ps
    bank = replace(one_cell(stage_sigma=0.001, m=2), stage=0.030)
    assert yieldsim.stages_n(bank, 0.120) == pytest.approx(6.0)
    assert yieldsim.window_sigma(bank, 0.120) == pytest.approx(0.0063246, rel=1e-4)


def test_one_cell_yield_is_one_minus_its_failure():
    bank = replace(one_cell(), reads=(read(sigma=1e-9), read(mean=-10.0, sigma=1e-9)))
    assert yieldsim.die_failure([bank], 0.6) == pytest.approx(float(yieldsim.cell_failure(read(), 1.0, 0.6)),
                                                              rel=1e-6)


def test_quadrature_converges_at_the_default_window(default):
    memory = yieldsim.memory("macro", default)
    window = yieldsim.minimum_window(memory, 0.999)
    coarse, fine = yieldsim.die_failure(memory, window), yieldsim.die_failure(memory, window, nodes=128)
    print(f"die failure at {window * 1e3:.2f} ps: {coarse:.6e} with 64 nodes, {fine:.6e} with 128")
    assert coarse == pytest.approx(fine, rel=1e-3)


@pytest.mark.parametrize("target", [0.3, 0.55, 0.8])
def test_exact_yield_against_literal_sampler(default, target):
    # the literal count's 99.9% interval holds the exact yield and excludes failure twice or half as likely
    memory = yieldsim.memory("macro", default)
    window = yieldsim.minimum_window(memory, target)
    dies = 1000
    passed = yieldsim.literal(memory, window, dies, seed=4409)
    low, high = yieldsim.interval(passed, dies, confidence=0.999)
    exact = yieldsim.die_yield(memory, window)
    print(f"window {window * 1e3:.2f} ps: exact {exact:.4f}, literal {passed}/{dies}, interval {low:.4f} to {high:.4f}")
    assert low <= exact <= high
    failure = 1 - exact
    for moved in (2 * failure, failure / 2):
        if moved < 1:
            assert not low <= 1 - moved <= high


def test_literal_regenerates_each_die_from_its_seed(default):
    memory = yieldsim.memory("macro", replace(default, cells=16))
    window = yieldsim.minimum_window(memory, 0.5)
    whole = yieldsim.literal(memory, window, 40, seed=11)
    one_by_one = sum(yieldsim.die_passes(memory, window, np.random.default_rng([11, die])) for die in range(40))
    assert whole == one_by_one
    assert 0 < whole < 40


def direct_die_passes(memory, window, rng):
    """The sampler as the lead paper writes it: every cell's K (t - t0) against its amplifier's T."""
    for made in memory:
        read0, read1 = made.reads
        normals = rng.standard_normal((2, made.amplifiers))
        rho = made.correlation
        first = read0.threshold + read0.threshold_sigma * normals[0]
        second = read1.threshold + read1.threshold_sigma * (rho * normals[0] + math.sqrt(1 - rho ** 2) * normals[1])
        shape = (made.amplifiers, made.cells)
        slopes0 = read0.slope + read0.slope_sigma * rng.standard_normal(shape)
        slopes1 = read1.slope + read1.slope_sigma * rng.standard_normal(shape)
        drawn = window + yieldsim.window_sigma(made, window) * rng.standard_normal()
        if (yieldsim.margin(slopes0, drawn, read0, first[:, None]) < 0).any():
            return False
        if (yieldsim.margin(slopes1, drawn, read1, second[:, None]) < 0).any():
            return False
    return True


def test_literal_sampler_agrees_die_by_die_with_every_cell_checked(default):
    # windows where some dies pass and some fail, and a bank whose window falls before t0 in some dies
    small = replace(default, cells=64, amplifiers=8)
    spread = replace(small, stage_sigma=0.02, reads=tuple(replace(read, threshold=read.threshold - 0.3)
                                                          for read in small.reads))
    for label, memory in (("default bank", [small, small]), ("wide window spread", [spread])):
        window = yieldsim.minimum_window(memory, 0.5)
        direct = [direct_die_passes(memory, window, np.random.default_rng([23, die])) for die in range(300)]
        fast = [yieldsim.die_passes(memory, window, np.random.default_rng([23, die])) for die in range(300)]
        print(f"{label}: {sum(fast)} of 300 dies pass, {sum(a != b for a, b in zip(direct, fast))} disagree")
        assert direct == fast
        assert 0 < sum(fast) < 300


def test_blocks_of_normals_keep_each_bank_its_draws(default, monkeypatch):
    # blocks far smaller than a die, over banks of three shapes, give the verdicts of a bank at a time
    shapes = [replace(default, amplifiers=4, cells=8), replace(default, amplifiers=2, cells=16),
              replace(default, amplifiers=3, cells=5)]
    memory = shapes * 4
    window = yieldsim.minimum_window(memory, 0.5)
    direct = [direct_die_passes(memory, window, np.random.default_rng([29, die])) for die in range(400)]
    for block in (1, 50, 120, 1 << 20):
        monkeypatch.setattr(yieldsim, "BLOCK_NORMALS", block)
        fast = [yieldsim.die_passes(memory, window, np.random.default_rng([29, die])) for die in range(400)]
        print(f"blocks of {block} normals: {sum(fast)} of 400 dies pass, "
              f"{sum(a != b for a, b in zip(direct, fast))} disagree with a bank at a time")
        assert fast == direct
    assert 0 < sum(direct) < 400


def test_any_below_on_each_side_of_t0():
    # K 5 V/ns, sigma_K 0.5 V/ns, t0 0.1 ns, T 1.0 V: at t 0.3 ns the margin crosses zero at z = 0; at
    # t 0.05 ns, before t0, it is K (t - t0) > T only for K < -20 V/ns, z < -50
    made = read(slope=5.0, slope_sigma=0.5, offset=0.1, mean=1.0)
    thresholds = np.array([1.0])
    for row, window, below in (([3.0, -0.01], 0.3, True), ([3.0, 0.01], 0.3, False),
                               ([3.0, 0.0], 0.3 - 1e-9, True), ([3.0, 0.0], 0.3 + 1e-9, False),
                               ([-60.0, -55.0], 0.05, False), ([-60.0, -45.0], 0.05, True)):
        found = yieldsim.any_below(np.array([row]), window, made, thresholds)
        direct = bool((yieldsim.margin(5.0 + 0.5 * np.array(row), window, made, 1.0) < 0).any())
        print(f"z {row}, t {window:.9f} ns: below {found}, every cell checked {direct}")
        assert found == below == direct
    assert yieldsim.any_below(np.zeros((1, 2)), 0.1, made, np.array([0.2]))
    assert not yieldsim.any_below(np.zeros((1, 2)), 0.1, made, np.array([-0.2]))


def test_literal_count_is_the_same_on_any_count_of_workers(default):
    memory = yieldsim.memory("macro", replace(default, cells=16))
    window = yieldsim.minimum_window(memory, 0.5)
    counts = [yieldsim.literal(memory, window, 130, seed=17, workers=workers) for workers in (1, 3)]
    print(f"130 dies: {counts[0]} pass on one worker, {counts[1]} on three")
    assert counts[0] == counts[1]


@pytest.mark.parametrize("name, banks", [("macro", 2), ("8kb", 2), ("64kb", 16), ("1Mb", 256), ("2Mb", 512),
                                         ("4Mb", 1024), ("16Mb", 4096), ("1Gb", 262144)])
def test_memory_of_whole_macros(name, banks):
    assert yieldsim.banks(name) == banks
    assert len(yieldsim.memory(name, one_cell())) == banks


@pytest.mark.parametrize("name, message", [("4kb", "8 kbit"), ("12kb", "8 kbit"), ("0Mb", "unknown memory"),
                                           ("008kb", "unknown memory"), ("\u0668kb", "unknown memory"),
                                           ("1MB", "unknown memory"), ("1.5Mb", "unknown memory"),
                                           ("Mb", "unknown memory"), ("", "unknown memory")])
def test_memory_not_whole_macros_is_refused(name, message):
    with pytest.raises(yieldsim.YieldError, match=message):
        yieldsim.banks(name)


def test_equal_banks_are_integrated_once_to_the_same_failure(default):
    other = replace(default, amplifiers=16)
    window = yieldsim.minimum_window([default], 0.999)
    memory = [default, other, default, default, other]
    each = -np.expm1(sum(np.log1p(-yieldsim.bank_failure(made, window)) for made in memory))
    print(f"five banks of two kinds: {yieldsim.die_failure(memory, window):.9e} against {each:.9e} bank by bank")
    assert yieldsim.die_failure(memory, window) == pytest.approx(each, rel=1e-12)


def banks_in_both_orders(default):
    slower = replace(default, amplifiers=16,
                     reads=(replace(default.reads[0], slope=0.95 * default.reads[0].slope),
                            replace(default.reads[1], threshold=default.reads[1].threshold + 0.040)))
    return [default, slower], [slower, default]


def test_banks_in_either_order_give_the_same_window(default):
    forward, backward = banks_in_both_orders(default)
    first, second = yieldsim.minimum_window(forward, 0.999), yieldsim.minimum_window(backward, 0.999)
    alone = yieldsim.minimum_window([default, default], 0.999)
    print(f"windows {first * 1e3:.3f} and {second * 1e3:.3f} ps, {alone * 1e3:.3f} ps with two equal banks")
    assert first == pytest.approx(second, abs=1e-6)
    assert first > alone
    assert yieldsim.worst_case_window(forward, 0.999)[0] == pytest.approx(
        yieldsim.worst_case_window(backward, 0.999)[0], abs=1e-6)


def test_exchanging_whole_reads_leaves_the_window(default):
    # a read 0 and a read 1 exchanged with their own K, t0 and T are the same memory
    exchanged = replace(default, reads=(default.reads[1], default.reads[0]))
    for search in (yieldsim.minimum_window, lambda memory, target: yieldsim.worst_case_window(memory, target)[0]):
        assert search([default] * 2, 0.999) == pytest.approx(search([exchanged] * 2, 0.999), abs=1e-6)


def swapped_case(tmp_path):
    """The asymmetric case with the values of T0 and T1 exchanged in the file."""
    text = (CASES / "asymmetric_reads.toml").read_text()
    swapped = re.sub(r"^threshold([01])_mv = (\S+)$", lambda m: f"threshold{1 - int(m.group(1))}_mv = {m.group(2)}",
                     text, flags=re.M)
    lines = [line for line in swapped.splitlines() if line.startswith("threshold")]
    assert "threshold1_mv = 1000.0" in lines and "threshold0_mv = 250.0" in lines
    target = tmp_path / "swapped.toml"
    target.write_text(swapped)
    return target


def test_swapped_thresholds_move_the_window_as_by_hand(tmp_path):
    banks, expect = yieldsim.case(CASES / "asymmetric_reads.toml")
    window = yieldsim.minimum_window(banks, 0.999) * 1e3
    swapped, _ = yieldsim.case(swapped_case(tmp_path))
    moved = yieldsim.minimum_window(swapped, 0.999) * 1e3
    print(f"window {window:.4f} ps (hand {expect['window_ps']}), swapped {moved:.4f} ps "
          f"(hand {expect['swapped_window_ps']})")
    assert window == pytest.approx(expect["window_ps"], abs=0.01)
    assert moved == pytest.approx(expect["swapped_window_ps"], abs=0.01)


def test_leakage_lowers_the_slope_as_by_hand():
    banks, expect = yieldsim.case(CASES / "leakage_heavy.toml")
    window = yieldsim.minimum_window(banks, 0.999) * 1e3
    print(f"window {window:.4f} ps, hand {expect['window_ps']} ps")
    assert window == pytest.approx(expect["window_ps"], abs=0.01)


def test_worst_case_by_hand():
    # one cell and one amplifier at Y = 0.999: z = 3.090232 for both, and no window spread
    # K = 5 - 0.5 z = 3.454884 V/ns, T = 1 + 0.05 z = 1.154512 V, t = 0.1 + T / K = 0.434168 ns
    worst, extremes = yieldsim.worst_case_window([one_cell()], 0.999)
    assert extremes["cell"] == pytest.approx(3.090232, abs=1e-6)
    assert worst == pytest.approx(0.434168, abs=1e-6)


def test_worst_case_takes_the_worse_read_in_both_orders():
    slow = read(slope=2.5)
    for bank in (one_cell(read(), slow), one_cell(slow, read())):
        worst, _ = yieldsim.worst_case_window([bank], 0.999)
        # K = 2.5 - 1.545116 = 0.954884 V/ns: t = 0.1 + 1.154512 / 0.954884 = 1.309061 ns
        assert worst == pytest.approx(1.309061, abs=1e-5)


def test_quantile_z_meets_the_target_over_the_count():
    z = yieldsim.quantile_z(0.999, 16384)
    assert math.exp(16384 * math.log(yieldsim.stats.norm.cdf(z))) == pytest.approx(0.999, rel=1e-9)


def test_clopper_pearson_interval_by_hand():
    # all 10 of 10 dies pass: the lower end is 0.025^(1/10) = 0.691503 and the upper end 1
    assert yieldsim.interval(10, 10) == pytest.approx((0.691503, 1.0), abs=1e-6)
    # none of 10 pass: 0 and 1 - 0.025^(1/10) = 0.308497
    assert yieldsim.interval(0, 10) == pytest.approx((0.0, 0.308497), abs=1e-6)


def test_dies_that_resolve_a_target():
    assert yieldsim.dies_needed(0.999) == 10000
    assert yieldsim.dies_needed(0.9999) == 100000
    assert yieldsim.dies_needed(0.99999) == 1000000
    assert yieldsim.resolves(100000, 0.9999)
    assert yieldsim.resolves(10000, 0.999)
    assert not yieldsim.resolves(9999, 0.999)
    assert yieldsim.dies_needed(0.9) == 100


@pytest.mark.parametrize("target", [0.0, 1.0, 1.2, -0.1])
def test_yield_outside_zero_one_fails(target):
    with pytest.raises(yieldsim.YieldError, match="outside"):
        yieldsim.minimum_window([one_cell()], target)


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(yieldsim.YieldError, match="unknown memory"):
        yieldsim.memory("2MB", one_cell())
    with pytest.raises(yieldsim.YieldError, match="missing case"):
        yieldsim.case(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text((CASES / "asymmetric_reads.toml").read_text().replace("slope1_v_per_ns = 2.5\n", ""))
    with pytest.raises(yieldsim.YieldError, match="slope1_v_per_ns"):
        yieldsim.case(garbled)
    pair = threshold.Thresholds(1.0, 0.05, 1.0, 0.05, correlation=1.01)
    slopes = {0: (5.0, 0.5, 0.1), 1: (5.0, 0.5, 0.1)}
    with pytest.raises(yieldsim.YieldError, match="correlation"):
        yieldsim.bank(slopes, pair, {0: 0, 1: 0}, timer.Stages(30, 1), 17)
    with pytest.raises(yieldsim.YieldError, match="positive"):
        yieldsim.bank({**slopes, 1: (5.0, 0.0, 0.1)}, replace(pair, correlation=0.0), {0: 0, 1: 0},
                      timer.Stages(30, 1), 17)


def test_missing_table_and_unknown_corner_fail():
    with pytest.raises(tables.TableError, match="missing table"):
        inputs.load("tt_1v60_125C")
    with pytest.raises(corners.CornerError, match="unknown corner"):
        inputs.load("nokit_corner")


def test_default_bank_reads_the_tables_in_volts_and_nanoseconds(default):
    # T0 1475.8 mV, T1 1663.0 mV, t0 379.3 ps, t_d 28.6 ps, m 17 counted from the macro netlist
    # N mu_leak / I_read = 128 x 0.0805 pA / 55.24 uA = 1.87e-7, so K0 barely moves
    assert default.reads[0].threshold == pytest.approx(1.4758, abs=0.01)
    assert default.reads[1].threshold == pytest.approx(1.6630, abs=0.01)
    assert default.reads[0].offset == pytest.approx(0.3793, abs=1e-3)
    assert default.stage == pytest.approx(0.0286, abs=1e-3)
    assert default.stages_to_wordline == 17
    ratios = yieldsim.leakage_ratios(tables.read(tables.path("tt_1v80_27C", "bitcell")))
    assert ratios[0] == pytest.approx(1.87e-7, rel=0.05)


def test_lead_paper_single_offset_as_thresholds_by_hand():
    # the lead paper fails a read 0 when K0 t - V_os < 0 and a read 1 when K1 t - V_os > 0 with
    # K1 < 0, so T0 = +V_os and T1 = -V_os with correlation -1. With V_os = 20 mV, K0 = 5 V/ns,
    # K1 = 4 V/ns and t0 = 0: a read 0 needs t >= 20 / 5 = 4 ps and a read 1 any t >= -5 ps,
    # so the window is 4 ps; the reverse mapping would give 5 ps
    offset = 0.020
    first, second = read(slope=5.0, slope_sigma=1e-6, offset=0.0), read(slope=4.0, slope_sigma=1e-6, offset=0.0)
    bank = one_cell(replace(first, threshold=offset, threshold_sigma=1e-9),
                    replace(second, threshold=-offset, threshold_sigma=1e-9), correlation=-1.0)
    assert yieldsim.minimum_window([bank], 0.999) * 1e3 == pytest.approx(4.0, abs=0.01)
    reverse = one_cell(replace(first, threshold=-offset, threshold_sigma=1e-9),
                       replace(second, threshold=offset, threshold_sigma=1e-9), correlation=-1.0)
    assert yieldsim.minimum_window([reverse], 0.999) * 1e3 == pytest.approx(5.0, abs=0.01)
