"""Bitline slope study: sigma of K, the hand calculation, and the lumped column."""

import pandas as pd
import pytest

from idras import corners, keff, runs, tables



def bitcell(ratios=(0.07, 0.06, 0.053, 0.051), nominal_dual=55.16):
    names = ["iread0_dual", "iread1_dual", "iread0", "iread1"]
    return pd.DataFrame([{"quantity": name, "sigma_over_mu": ratio, "nominal": nominal_dual}
                         for name, ratio in zip(names, ratios)]).set_index("quantity")


def slopes(k0=5.0, k1=5.1, single0=6.4, single1=6.3):
    return {"dual": {"slope0_v_per_ns": k0, "slope1_v_per_ns": k1},
            "single": {"slope0_v_per_ns": single0, "slope1_v_per_ns": single1}}


def searched():
    """Boundaries t* = t0 + c / k with t0 = 112 ps and 115 ps, 414 ps and 452 ps at full strength."""
    def at(strength):
        return {"0": 112.0 + 302.0 / strength, "1": 115.0 + 337.0 / strength}
    return {state: {"full": at(1), "weak": at(0.7)} for state in ("dual", "single")}


def made(**changed):
    return keff.rows(slopes(**changed), bitcell(), searched())


def test_sigma_of_k_by_hand():
    # sigma_K = 5.0 V/ns * 0.07 = 0.35 V/ns, and 6.3 * 0.051 = 0.3213 V/ns
    rows = {row["quantity"]: row for row in made()}
    assert rows["slope0"]["sigma"] == pytest.approx(0.35)
    assert rows["slope0"]["source"] == "iread0_dual"
    assert rows["slope1_single"]["sigma"] == pytest.approx(0.3213)
    assert rows["slope1_single"]["source"] == "iread1"


@pytest.mark.parametrize("first, second", [(5.0, 5.4), (5.4, 5.0)])
def test_unequal_slopes_stay_in_their_rows_in_both_orders(first, second):
    rows = {row["quantity"]: row["mean"] for row in made(k0=first, k1=second)}
    assert (rows["slope0"], rows["slope1"]) == (first, second)


def test_bitline_that_did_not_fall_fails():
    with pytest.raises(runs.StudyError, match="did not fall"):
        made(k1=-0.1)


def test_bit_cell_table_without_a_state_fails():
    with pytest.raises(tables.TableError, match="iread1_dual"):
        keff.rows(slopes(), bitcell().drop(index="iread1_dual"), searched())


def write_slope_table(tmp_path, rows=None):
    target = tmp_path / "slope.csv"
    tables.write(target, "made by: test; one nominal run; 200 samples of I_read",
                 rows or made(), keff.COLUMNS)
    return target


def test_slope_table_round_trip(tmp_path):
    table = keff.read(write_slope_table(tmp_path))
    assert table.loc["slope0", "mean"] == pytest.approx(5.0)
    assert table.loc["slope1", "offset_ps"] == pytest.approx(115.0)


def test_offset_by_hand():
    # t* = 414 ps at full strength and 543.3 ps at 0.7: c = 129.3 / (1/0.7 - 1) = 301.7 ps, t0 = 112.3 ps
    start, scale = keff.offset(414.0, 543.3)
    assert scale == pytest.approx(301.7, abs=0.01)
    assert start == pytest.approx(112.3, abs=0.01)


@pytest.mark.parametrize("weak", [414.0, 400.0])
def test_offset_of_a_weak_cell_that_is_not_later_fails(weak):
    with pytest.raises(runs.StudyError, match="not later"):
        keff.offset(414.0, weak)


def test_offset_not_before_its_boundary_fails_to_load(tmp_path):
    rows = made()
    rows[1]["offset_ps"] = rows[1]["boundary_ps"] + 1
    with pytest.raises(tables.TableError, match="offset"):
        keff.read(write_slope_table(tmp_path, rows))


def tail_table():
    return pd.DataFrame([{"quantity": "slope0", "offset_ps": 112.0, "boundary_ps": 414.0},
                         {"quantity": "slope1", "offset_ps": 115.0, "boundary_ps": 452.0}]).set_index("quantity")


def test_tail_prediction_by_hand():
    # strength 0.5: 112 + 302 / 0.5 = 716 ps and 115 + 337 / 0.5 = 789 ps
    values, misses = keff.tail_check(tail_table(), {"0": 716.0, "1": 789.0})
    assert values["tail0_predicted_ps"] == pytest.approx(716.0)
    assert values["tail1_predicted_ps"] == pytest.approx(789.0)
    assert misses == []


@pytest.mark.parametrize("searched_0, searched_1, missed", [(716 / 1.019, 789.0, False), (716.0, 789 / 0.981, False),
                                                            (716 / 1.021, 789.0, True), (716.0, 789 / 0.979, True),
                                                            (789.0, 716.0, True)])
def test_tail_check_just_past_its_tolerance_and_swapped(searched_0, searched_1, missed):
    _, misses = keff.tail_check(tail_table(), {"0": searched_0, "1": searched_1})
    print(misses)
    assert bool(misses) == missed


@pytest.mark.parametrize("old, new, message", [("5,", "5.0.1,", "garbled"), ("V/ns", "V/s", "V/ns"),
                                               ("0.35,", ",", "sigma is missing")])
def test_garbled_slope_table_fails(tmp_path, old, new, message):
    target = write_slope_table(tmp_path)
    target.write_text(target.read_text().replace(old, new, 1))
    with pytest.raises(tables.TableError, match=message):
        keff.read(target)


def test_missing_slope_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        keff.read(tmp_path / "slope.csv")


CAPACITANCE = {"capacitance0_ff": 10.43, "capacitance1_ff": 10.30}


def slope_table(k0, k1):
    return pd.DataFrame([{"quantity": "slope0", "mean": k0}, {"quantity": "slope1", "mean": k1}]
                        ).set_index("quantity")


def test_hand_check_by_hand():
    # 55.16 uA / 10.43 fF = 5.2886 V/ns
    values, misses = keff.hand_check(slope_table(5.2886, 5.3553), bitcell(), CAPACITANCE)
    assert values["hand0_v_per_ns"] == pytest.approx(5.2886, rel=1e-4)
    assert misses == []


@pytest.mark.parametrize("factor, missed", [(1.099, False), (0.901, False), (1.101, True), (0.899, True),
                                            (2.0, True), (0.5, True)])
def test_hand_check_just_past_its_tolerance(factor, missed):
    hand0 = 55.16 / 10.43
    _, misses = keff.hand_check(slope_table(hand0 * factor, 55.16 / 10.30), bitcell(), CAPACITANCE)
    print(misses)
    assert bool(misses) == missed


def test_hand_check_without_capacitance_fails():
    with pytest.raises(runs.StudyError, match="capacitance1_ff"):
        keff.hand_check(slope_table(5.0, 5.0), bitcell(), {"capacitance0_ff": 10.4})


def test_lumped_column_slope_equals_full_column(lumped_and_written):
    # R6: the deck's m = 126 and m = 62 instances against every cell written out
    (lumped, lumps), (written, _) = lumped_and_written["nominal_lumped"], lumped_and_written["nominal_written"]
    assert lumps == {"xload_a": 62, "xload_b": 62, **{f"xp{read}_c{column}_u": 126 for read in "01" for column in "01"}}
    for figure in ("slope0_v_per_ns", "slope1_v_per_ns"):
        error = lumped[figure] / written[figure] - 1
        print(f"{figure}: lumped {lumped[figure]:.5g}, full {written[figure]:.5g} V/ns, {error:+.3%}")
        assert abs(error) <= 0.02


def test_read_against_primed_amplifier_fails_with_a_large_differential(sky130, prepared):
    # R1: 474 ps after wordline 50% the bitlines differ by more than 0.5 V, four times an isolated
    # amplifier's offset, and both reads still fail against the amplifier's previous result
    values = keff.read_path(corners.DEFAULT, sky130, "review_primed", {"window0": "1.0n", "window1": "1.0n"})
    print({name: values[name] for name in ("sain0_mv", "sain1_mv", "read0_right", "read1_right", "window0_ps")})
    assert values["sain0_mv"] > 500 and values["sain1_mv"] > 500
    assert values["read0_right"] == 0 and values["read1_right"] == 0


def test_nominal_slopes_against_the_table(sky130, prepared):
    table = keff.read(tables.path(corners.DEFAULT.name, "slope"))
    values = keff.read_path(corners.DEFAULT, sky130, "slope_again", {"dual": 1})
    for read in keff.READS:
        assert values[f"slope{read}_v_per_ns"] == pytest.approx(table.loc[f"slope{read}", "mean"], rel=1e-3)
    assert values["wordline_high_v"] > 0.9 * 1.8


def scaling_tables(dual0=55.0, dual1=54.0, far0=34.0, far1=35.0):
    slope_table = pd.DataFrame([{"quantity": "slope0", "mean": 5.0}, {"quantity": "slope1", "mean": 5.1}]
                               ).set_index("quantity")
    reference = pd.DataFrame([{"quantity": "iread0_dual", "mean": dual0}, {"quantity": "iread1_dual", "mean": dual1}]
                             ).set_index("quantity")
    far = pd.DataFrame([{"quantity": "iread0_dual", "mean": far0}, {"quantity": "iread1_dual", "mean": far1}]
                       ).set_index("quantity")
    return slope_table, reference, far


def test_scaled_slope_by_hand_for_each_read():
    # K0 5.0 V/ns x 34 / 55 = 3.0909 V/ns; K1 5.1 x 35 / 54 = 3.3056 V/ns
    scaled = keff.scaled(*scaling_tables())
    assert scaled == pytest.approx({"0": 3.090909, "1": 3.305556}, rel=1e-6)


@pytest.mark.parametrize("factor, missed", [(1.049, False), (1.051, True), (0.951, False), (0.949, True),
                                            (2.0, True), (0.5, True)])
def test_scaling_check_just_past_five_percent_and_a_factor_of_two(factor, missed):
    predicted = {"0": 3.0, "1": 3.3}
    measured = {"slope0_v_per_ns": 3.0 * factor, "slope1_v_per_ns": 3.3}
    values, misses = keff.scaling_misses(predicted, measured, "tt_1v60_125C")
    assert bool(misses) == missed
    assert values["scaling_error0"] == pytest.approx(factor - 1)


def test_scaling_check_catches_swapped_reads():
    # the reads' K differ by 10%, so a swap of the measured reads misses on both
    values, misses = keff.scaling_misses({"0": 3.0, "1": 3.3}, {"slope0_v_per_ns": 3.3, "slope1_v_per_ns": 3.0},
                                         "tt_1v60_125C")
    assert len(misses) == 2
