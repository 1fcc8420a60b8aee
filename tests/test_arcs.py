"""Read arcs, cycle and pin capacitance of the reduced macro."""

from pathlib import Path

import numpy as np
import pytest

from idras import arcs, cycle, kit as kitmod, pins, runs, tables

SLEWS = [10.0, 40.0, 200.0]
LOADS = [2.0, 8.0]
# every corner differs: value = 100 + 2 slew + 5 load + 0.01 slew load
VALUES = np.array([[100 + 2 * s + 5 * c + 0.01 * s * c for c in LOADS] for s in SLEWS])


def by_hand(slew: float, load: float) -> float:
    return 100 + 2 * slew + 5 * load + 0.01 * slew * load


def test_lookup_is_exact_on_every_node():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert arcs.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i, j])


def test_lookup_off_grid_in_both_axes_and_in_the_last_interval():
    # a bilinear surface is read exactly anywhere inside a cell
    assert arcs.interpolate(SLEWS, LOADS, VALUES, 25.0, 5.0) == pytest.approx(by_hand(25.0, 5.0))
    assert arcs.interpolate(SLEWS, LOADS, VALUES, 150.0, 7.5) == pytest.approx(by_hand(150.0, 7.5))
    assert arcs.interpolate(SLEWS, LOADS, VALUES, 40.0, 3.0) == pytest.approx(by_hand(40.0, 3.0))


def test_lookup_of_a_curved_table_between_points_by_hand():
    curved = np.array([[0.0, 10.0], [20.0, 70.0], [100.0, 100.0]])
    # the centre of the last cell: the mean of its four corners
    assert arcs.interpolate(SLEWS, LOADS, curved, 120.0, 5.0) == pytest.approx((20 + 70 + 100 + 100) / 4)


def test_lookup_refuses_a_table_of_one_point():
    with pytest.raises(tables.TableError):
        arcs.interpolate([1.0], LOADS, np.array([[1.0, 2.0]]), 1.0, 3.0)


@pytest.mark.parametrize("value, error, misses", [
    (30.0, 2.0, False), (30.0, 2.01, True),          # 2 ps floor below 40 ps
    (1000.0, 50.0, False), (1000.0, 50.1, True),     # 5% above it
    (1000.0, -50.1, True),
])
def test_between_point_bound_just_past_each_limit(value, error, misses):
    assert (abs(error) > arcs.allowed(value)) is misses


def test_centre_misses_are_found_in_a_curved_table():
    found = {}
    for s in SLEWS:
        for c in LOADS:
            found[(s, c)] = {f"p{p}_{t}_ps": by_hand(s, c) for p in arcs.PORTS for t in arcs.TABLES}
    for s, c in arcs.centres(SLEWS, LOADS):
        found[(s, c)] = {f"p{p}_{t}_ps": by_hand(s, c) for p in arcs.PORTS for t in arcs.TABLES}
    # bend one port's cell_fall at one centre by just past its bound, each way
    slew, load = arcs.centres(SLEWS, LOADS)[1]
    exact = by_hand(slew, load)
    for sign in (1, -1):
        found[(slew, load)]["p1_cell_fall_ps"] = exact + sign * arcs.allowed(exact) * 1.06
        missed = [row for row in arcs.misses(found, SLEWS, LOADS) if row["miss"]]
        assert [(row["port"], row["table"], row["slew_ps"]) for row in missed] == [(1, "cell_fall", slew)]


def table_text(rows: list[str]) -> str:
    return "# made by: hand for a test, no samples\nport,kind,slew_ps,load_ff,quantity,value\n" + "\n".join(rows) + "\n"


def full_rows() -> list[str]:
    out = []
    for port in arcs.PORTS:
        for name in arcs.TABLES + ("t",):
            for s in SLEWS:
                for c in LOADS:
                    out.append(f"{port},grid,{s},{c},{name},{by_hand(s, c)}")
    return out


def test_table_reader_gives_the_grid_and_the_between_errors():
    rows = full_rows() + ["0,between,25,5,cell_rise,300"]
    frame = arcs.read(Path("case.csv"), table_text(rows))
    slews, loads, values = arcs.table(frame, 0, "cell_rise")
    assert slews == SLEWS and loads == LOADS
    assert values[2, 1] == pytest.approx(by_hand(200, 8))
    checked = arcs.between(frame)
    assert checked.iloc[0]["error"] == pytest.approx(by_hand(25, 5) - 300)
    assert bool(checked.iloc[0]["miss"])


def test_table_reader_refuses_a_hole_in_the_grid_and_an_unknown_kind():
    rows = full_rows()
    with pytest.raises(tables.TableError, match="not a full grid"):
        arcs.read(Path("case.csv"), table_text(rows[1:]))
    with pytest.raises(tables.TableError, match="unknown kind"):
        arcs.read(Path("case.csv"), table_text(rows + ["0,centre,25,5,cell_rise,300"]))
    with pytest.raises(tables.TableError):
        arcs.read(Path("case.csv"), table_text(rows + ["0,grid,25,5,cell_rise,lots"]))


def test_bisection_finds_each_key_boundary_independently():
    boundary = {0: 2345.0, 1: 3100.0}
    calls = []

    def trial(values):
        calls.append(dict(values))
        return {key: value >= boundary[key] for key, value in values.items()}

    found = cycle.bisect(trial, {0: 8000.0, 1: 8000.0}, {0: 2000.0, 1: 2000.0}, {0: 10.0, 1: 10.0})
    for key in (0, 1):
        assert boundary[key] <= found[key] <= boundary[key] + 10.0
    # a settled key runs at its working value
    assert all(call[0] >= boundary[0] or call[0] < found[0] for call in calls)


def test_bisection_when_the_boundary_lies_at_the_top():
    found = cycle.bisect(lambda values: {0: values[0] >= 7999.0}, {0: 8000.0}, {0: 2000.0}, {0: 10.0})
    assert found[0] == 8000.0


def test_phases_of_each_quantity():
    assert cycle.phases("period", 6000.0) == (3000.0, 3000.0)
    assert cycle.phases("high", 2500.0) == (2500.0, cycle.PHASE_PS)
    assert cycle.phases("low", 1500.0) == (cycle.PHASE_PS, 1500.0)
    with pytest.raises(runs.StudyError):
        cycle.phases("duty", 0.5)


def test_read_params_run_past_the_slower_port():
    params = cycle.read_params("low", {0: 1000.0, 1: 3000.0})
    assert params["low0"] == "1000p" and params["high1"] == "4000p"
    end = cycle.TSTART_PS + cycle.FIRST_CYCLE_PS + 2 * (cycle.PHASE_PS + 3000.0) + cycle.SETTLE_PS
    assert params["t_stop"] == f"{end:.6g}p"


@pytest.mark.parametrize("works, t, verdict", [
    (1, 1000.0, True), (1, 1000.0 - cycle.T_SHRINK_PS, True), (1, 1000.0 - cycle.T_SHRINK_PS - 0.01, False),
    (1, 1500.0, True), (0, 1000.0, False), (1, None, False),
])
def test_read_works_just_past_the_t_limit(works, t, verdict):
    found = {"p0_works": works}
    if t is not None:
        found["p0_t_ps"] = t
    assert cycle.read_works(found, 0, {"p0_t_ps": 1000.0}) is verdict


@pytest.mark.parametrize("cell_fall, verdict", [
    (3000.0 * 1.05, True), (3000.0 * 1.0501, False), (3000.0 * 0.95, True), (3000.0 * 0.9499, False), (None, False),
])
def test_read_works_only_while_its_arcs_hold(cell_fall, verdict):
    reference = {"p1_t_ps": 1000.0, "p1_cell_fall_ps": 3000.0, "p1_fall_transition_ps": 30.0}
    found = {"p1_works": 1, "p1_t_ps": 1000.0, "p1_fall_transition_ps": 31.9}
    if cell_fall is not None:
        found["p1_cell_fall_ps"] = cell_fall
    assert cycle.read_works(found, 1, reference, ("cell_fall", "fall_transition")) is verdict
    found["p1_fall_transition_ps"] = 32.1
    assert cycle.read_works(found, 1, reference, ("cell_fall", "fall_transition")) is False


def test_held_tables_drop_a_transition_that_misses_between_points():
    rows = full_rows() + ["0,between,25,5,rise_transition,300", "1,between,25,5,rise_transition,"
                          f"{by_hand(25, 5)}"]
    held = cycle.held_tables(arcs.read(Path("case.csv"), table_text(rows)))
    assert held == {0: ("cell_rise", "cell_fall", "fall_transition"), 1: arcs.TABLES}


def test_measures_named_may_fail_and_no_others():
    log = "\n".join([
        "Error: measure  p0_rise50  when(WHEN) : out of interval",
        " .meas tran p0_rise50 when v(dout0)=0.9 rise=1 from=1e-08 failed!",
        "p0_cell_rise_ps     =   failed",
        "p0_works            =   0.00000e+00",
    ])
    found = runs.parse_log(log, ["p0_works"], Path("case"), may_fail=frozenset({"p0_rise50", "p0_cell_rise_ps"}))
    assert found == {"p0_works": 0.0}
    with pytest.raises(runs.StudyError, match="p0_rise50"):
        runs.parse_log(log, ["p0_works"], Path("case"), may_fail=frozenset({"p0_cell_rise_ps"}))
    with pytest.raises(runs.StudyError, match="p0_cell_rise_ps"):
        runs.parse_log(log, ["p0_works", "p0_cell_rise_ps"], Path("case"), may_fail=frozenset({"p0_rise50"}))


def test_deck_pin_names_map_to_ports():
    assert pins.port_name("addr0_3") == "addr0[3]"
    assert pins.port_name("csb0") == "csb0"
    assert "clk1" in pins.measured_pins() and "din0_0" in pins.measured_pins()


def test_pin_capacitance_against_gate_area_by_hand(prepared):
    window = kitmod.CELLS_DIR / "sram_1rw1r_32_256_8_sky130_window.spice"
    frame = pins.read()
    for port in ("csb0", "clk0"):
        measured = float(frame.loc[(port, "rise"), "value"])
        hand = pins.hand_capacitance(window, port)
        print(f"{port}: {measured:.3f} fF measured, {hand:.3f} fF from gate area")
        assert 0.75 <= measured / hand <= 1.33


def test_pin_table_refuses_a_missing_pin():
    text = "# made by: hand for a test, no samples\npin,edge,value\ncsb0,rise,4.7\n"
    with pytest.raises(tables.TableError):
        pins.read(Path("case.csv"), text)


def test_second_simulation_of_access_transition_and_precharge():
    # the arcs deck (each port on its own rows, KLU) against the macro table's read deck (both ports on
    # the same cells), at a 40 ps clock edge and 6.89 fF
    from conftest import listed_miss

    from idras import access
    frame, macro_table, cycles = arcs.read(), access.read(), cycle.read()
    for port in arcs.PORTS:
        slews, loads, rise = arcs.table(frame, port, "cell_rise")
        i, j = slews.index(40.0), loads.index(6.89)
        access_ps = float(macro_table.loc[("access_read1", "window", str(port)), "value"])
        print(f"port {port}: access {rise[i, j]:.1f} ps against {access_ps:.1f} ps")
        assert abs(rise[i, j] / access_ps - 1) < 0.01
        precharge = float(cycles.loc[("low", str(port), "precharge_at"), "value"])
        committed = float(macro_table.loc[("precharge_read0", "window", str(port)), "value"])
        print(f"port {port}: precharge {precharge:.1f} ps against {committed:.1f} ps")
        assert abs(precharge / committed - 1) < 0.01
        _, _, transition = arcs.table(frame, port, "rise_transition")
        other = float(macro_table.loc[("transition_read1", "window", str(port)), "value"])
        print(f"port {port}: dout rise {transition[i, j]:.1f} ps against {other:.1f} ps")
        if port == 1:
            assert abs(transition[i, j] / other - 1) < 0.05
        else:
            listed_miss("idras:macro-liberty:dout0-rise", abs(transition[i, j] / other - 1) < 0.05,
                        f"dout0's rise {transition[i, j]:.1f} ps alone on its row against {other:.1f} ps with port 1 "
                        "on the same cells")


@pytest.mark.parametrize("along, added", [("load", "5 fF"), ("slew", "25 ps")])
def test_refine_splits_a_missed_cell_along_the_axis_that_changes_more(along, added):
    slews, loads = [10.0, 40.0], [2.0, 8.0]
    found = {}
    for s in slews:
        for c in loads:
            value = 100.0 + (50.0 * c if along == "load" else 5.0 * s)
            found[(s, c)] = {f"p{p}_{t}_ps": value for p in arcs.PORTS for t in arcs.TABLES}
    missed = [{"port": 0, "table": "cell_rise", "slew_ps": 25.0, "load_ff": 5.0}]
    assert arcs.refine(missed, found, slews, loads) == [added]
    assert (slews, loads) == (([10.0, 25.0, 40.0], [2.0, 8.0]) if along == "slew" else ([10.0, 40.0], [2.0, 5.0, 8.0]))


@pytest.mark.parametrize("limit, floor", [(1000.0, True), (1040.0, True), (1040.1, False), (1023.44, True)])
def test_a_limit_within_one_step_of_the_floor_is_at_it(limit, floor):
    # a quarter of the 4 ns phase is the untried floor, and 1% of it one step
    assert cycle.at_floor(limit, "low") is floor
