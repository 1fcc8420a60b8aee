"""Timer stages: pooled stage, chi-square band, the sigma form check and the macro's stage count."""

import math
import re

import numpy as np
import pandas as pd
import pytest

from conftest import listed_miss
from idras import kit, runs, tables, timer


def test_pooled_stage_by_hand():
    # stages of means 20 and 30 ps, variances 1 and 4 ps^2: t_d 25 ps, sigma_td sqrt(2.5) = 1.5811 ps
    samples = {"a": np.array([19.0, 21.0, 20.0]), "b": np.array([28.0, 32.0, 30.0])}
    delay, sigma = timer.pooled_stage(samples, ["a", "b"])
    assert delay == pytest.approx(25.0)
    assert sigma == pytest.approx(math.sqrt(2.5))
    with pytest.raises(runs.StudyError):
        timer.pooled_stage(samples, [])


def test_variance_band_at_the_architecture_counts():
    assert timer.variance_band(500) == pytest.approx((0.880, 1.128), abs=2e-3)
    assert timer.variance_band(200) == pytest.approx((0.813, 1.206), abs=1e-3)
    with pytest.raises(runs.StudyError):
        timer.variance_band(1)


def band_table(ratio: float) -> pd.DataFrame:
    rows = []
    for pair in timer.PAIRS:
        m, n = timer.pair_stages(pair)
        for kind in ("window", "enables"):
            rows.append({"quantity": f"{kind}_{pair}", "sigma": 10.0, "stages_m": m, "stages_n": n,
                         "lead_paper_sigma": 10.0 / math.sqrt(ratio), "independent_sigma": 5.0,
                         "variance_ratio": ratio, "band_low": 0.813, "band_high": 1.206})
    return pd.DataFrame(rows).set_index("quantity")


@pytest.mark.parametrize("ratio, misses", [(0.812, 4), (0.814, 0), (1.205, 0), (1.207, 4)])
def test_sigma_form_just_inside_and_outside_the_band(ratio, misses):
    values, found = timer.sigma_form(band_table(ratio))
    assert len(found) == misses
    assert values["window_2_6_variance_ratio"] == ratio


def test_neighbour_correlation_of_a_known_draw():
    rng = np.random.default_rng(3)
    shared = rng.standard_normal(4000)
    samples = {}
    for chain, length in timer.CHAINS.items():
        for k in range(1, length + 1):
            samples[timer.stage_figure(chain, k)] = shared + rng.standard_normal(4000)
    assert timer.neighbour_correlation(samples) == pytest.approx(0.5, abs=0.03)


def test_lead_paper_sigma_form_at_two_pairs():
    table = timer.read(tables.path("tt_1v80_27C", "timer"))
    values, misses = timer.sigma_form(table)
    assert set(values) >= {"window_2_6_variance_ratio", "enables_6_10_variance_ratio"}
    stage = timer.load(tables.path("tt_1v80_27C", "timer"))
    assert 10 < stage.delay < 60 and 0 < stage.sigma < stage.delay
    listed_miss("idras:timer-sigma-form", not misses,
                f"t_d {stage.delay:.2f} ps, sigma_td {stage.sigma:.3f} ps; " + "; ".join(misses))


def test_garbled_or_partial_timer_table_fails(tmp_path):
    source = tables.path("tt_1v80_27C", "timer")
    partial = tmp_path / "partial.csv"
    partial.write_text("\n".join(line for line in source.read_text().splitlines() if not line.startswith("stage,")))
    with pytest.raises(tables.TableError, match="stage"):
        timer.read(partial)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(re.sub(r"^stage_mean,ps,\d+,", "stage_mean,ps,two hundred,", source.read_text(), flags=re.M))
    with pytest.raises(tables.TableError, match="garbled"):
        timer.read(garbled)
    with pytest.raises(tables.TableError, match="missing"):
        timer.read(tmp_path / "absent.csv")


def with_stage(source, tmp_path, mean: str, sigma: str | None = None):
    """The committed timer table with the pooled stage's mean, and its sigma, replaced."""
    lines = source.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("stage,"):
            fields = line.split(",")
            fields[3] = mean
            fields[4] = sigma if sigma is not None else fields[4]
            lines[index] = ",".join(fields)
    target = tmp_path / f"timer_{mean}_{sigma}.csv"
    target.write_text("\n".join(lines) + "\n")
    return target


@pytest.mark.parametrize("mean, sigma, accepted", [("0.5", None, True), ("0", None, False), ("-0.5", None, False),
                                                   ("28", "0", True), ("28", "-0.001", False)])
def test_stage_just_past_its_limits(tmp_path, mean, sigma, accepted):
    # a stage delay must be positive, however small, and its sigma not negative
    source = with_stage(tables.path("tt_1v80_27C", "timer"), tmp_path, mean, sigma)
    print(f"stage mean {mean} ps, sigma {sigma or 'as committed'}: {'accepted' if accepted else 'refused'}")
    if accepted:
        assert timer.load(source).delay == float(mean)
    else:
        with pytest.raises(tables.TableError, match="stage delay must be positive"):
            timer.read(source)


def test_macro_clock_to_wordline_stages_by_hand(sky130):
    # counted by reading control_logic_rw: clkbuf (pdriver_1, 6 inverters), inv_clk_bar (1),
    # and2_gated_clk_bar (nand and inverter, 2), buf_wl_en (pdriver_2, 6), then the row's
    # wordline_driver (nand2_dec and pinv_dec_0, 2): 17
    for port in (0, 1):
        path = timer.clock_to_wordline(sky130, port)
        assert len(path) == 17
        assert path[0][0].endswith("Xclkbuf/Xbuf_inv1") and path[-1][1] == "pinv_dec_0"
    with pytest.raises(kit.KitError, match="no port"):
        timer.clock_to_wordline(sky130, 2)


NETLIST = """
.subckt inv A Z vdd gnd
X1 Z A vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
X2 Z A gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
.subckt top a z vdd gnd
{first}
{second}
.ends
"""
LONG = "Xl1 a l1 vdd gnd inv\nXl2 l1 l2 vdd gnd inv\nXl3 l2 z vdd gnd inv"
SHORT = "Xs1 a z vdd gnd inv"


@pytest.mark.parametrize("first, second", [(LONG, SHORT), (SHORT, LONG)])
def test_shortest_path_in_both_orders(first, second):
    known = kit.subckts(NETLIST.format(first=first, second=second).splitlines())
    path = timer.shortest_path(known, "top", "a", "z")
    assert path == [("Xs1", "inv")]


def test_shortest_path_without_a_path_or_port_fails():
    known = kit.subckts(NETLIST.format(first="Xl1 a l1 vdd gnd inv", second="").splitlines())
    with pytest.raises(kit.KitError, match="no path"):
        timer.shortest_path(known, "top", "a", "z")
    with pytest.raises(kit.KitError, match="not a port"):
        timer.shortest_path(known, "top", "a", "absent")
    with pytest.raises(kit.KitError, match="not in the macro"):
        timer.shortest_path(known, "nokit", "a", "z")


def test_idle_drivers_are_nand2_dec_device_for_device(prepared):
    # the deck writes out nand2_dec with its row input A low, for each wordline enable
    deck = kit.ROOT / "decks" / "timer_tran.sp"
    cell = kit.subckts((prepared / "wordline_driver.spice").read_text().splitlines())["nand2_dec"]
    for k in ("2", "6"):
        nets = {"Z": f"idle_{k}", "B": f"wl_en_{k}", "A": "0", "vdd": "vdd", "gnd": "0",
                "a_n722_276#": f"idle_{k}_tail"}
        expected = sorted((tuple(nets[n] for n in words[1:5]), words[5], words[6].upper(), words[7].upper())
                          for words in (line.split() for line in cell[1:]) if words and words[0].startswith("X"))
        written = sorted((tuple(words[1:5]), words[5], words[6].upper(), words[7].upper())
                         for words in (line.split() for line in deck.read_text().splitlines())
                         if words and words[0].startswith(f"Xidle_{k}_"))
        assert written == expected
        assert all(line.split()[-1] == "m=127" for line in deck.read_text().splitlines()
                   if line.startswith(f"Xidle_{k}_"))
