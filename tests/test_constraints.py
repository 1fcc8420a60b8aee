"""Setup and hold of the macro's inputs."""

import numpy as np
import pandas as pd
import pytest

from idras import constraints, decks, kit as kitmod, runs, tables

HEAD = "# made by: hand for a test, no samples\n"


@pytest.mark.parametrize("check, edge, level", [("setup", "rise", 1), ("setup", "fall", 0), ("hold", "rise", 0),
                                                ("hold", "fall", 1)])
def test_each_check_captures_the_level_its_edge_implies(check, edge, level):
    assert constraints.captured_level(check, edge) == level


@pytest.mark.parametrize("check, edge", [("recovery", "rise"), ("setup", "up")])
def test_an_unknown_check_or_edge_fails(check, edge):
    with pytest.raises(runs.StudyError):
        constraints.captured_level(check, edge)


# each pin's operation when captured at 0 and at 1: levels of the port's other inputs and what the access does
@pytest.mark.parametrize("name, captured, levels, expect", [
    ("addr0", 0, {"csb0": 0, "web0": 1}, {"sense": 1, "dout": 0, "end_r0": 0, "end_r1": 1}),
    ("addr0", 1, {"csb0": 0, "web0": 1}, {"sense": 1, "dout": 1, "end_r0": 0, "end_r1": 1}),
    ("csb0", 0, {"addr0": 1, "web0": 1}, {"sense": 1, "dout": 1, "end_r1": 1}),
    ("csb0", 1, {"addr0": 1, "web0": 1}, {"sense": 0, "end_r0": 0, "end_r1": 1}),
    ("web0", 0, {"addr0": 1, "din0": 0, "wmask0": 1}, {"sense": 0, "end_r1": 0}),
    ("web0", 1, {"addr0": 1, "din0": 0}, {"sense": 1, "dout": 1, "end_r1": 1}),
    ("din0", 1, {"web0": 0, "addr0": 0, "wmask0": 1}, {"sense": 0, "end_r0": 1, "end_r1": 1}),
    ("din0", 0, {"web0": 0, "addr0": 1}, {"sense": 0, "end_r0": 0, "end_r1": 0}),
    ("wmask0", 1, {"web0": 0, "din0": 0, "addr0": 1}, {"sense": 0, "end_r1": 0}),
    ("wmask0", 0, {"web0": 0, "din0": 0}, {"sense": 0, "end_r1": 1}),
    ("addr1", 0, {"csb1": 0}, {"sense": 1, "dout": 0}),
    ("csb1", 1, {"addr1": 1}, {"sense": 0}),
])
def test_each_pin_sees_the_failure_it_guards(name, captured, levels, expect):
    pin = constraints.BY_NAME[name]
    found_levels, found_expect = pin.operation(captured)
    assert name not in found_levels
    assert {key: found_levels[key] for key in levels} == levels
    assert {key: found_expect[key] for key in expect} == expect
    # the other level gives another outcome, so that a wrong capture shows
    assert pin.operation(1 - captured) != (found_levels, found_expect)


def test_setup_moves_the_pin_before_the_edge_and_hold_after_it():
    pin = constraints.BY_NAME["addr0"]
    setup = constraints.params(pin, "setup", "rise", 150.0, 5.0, 5.0)
    edge = float(setup["edge0"].removesuffix("p"))
    assert float(setup["addr0_at"].removesuffix("p")) == pytest.approx(edge - 150.0)
    assert (setup["addr0_from"], setup["addr0_to"]) == (0, 1)
    hold = constraints.params(pin, "hold", "rise", 150.0, 5.0, 5.0)
    assert float(hold["addr0_at"].removesuffix("p")) == pytest.approx(float(hold["edge0"].removesuffix("p")) + 150.0)
    # a hold rise leaves a captured 0
    assert (hold["addr0_from"], hold["addr0_to"], hold["p0_dout"]) == (0, 1, 0)
    # the idle port stays deselected and its clock still
    assert (setup["run0"], setup["run1"], setup["csb1_from"], setup["csb1_to"], setup["p1_sense"]) == (1, 0, 1, 1, 0)


@pytest.mark.parametrize("check, value", [("setup", 3000.0), ("hold", -3000.0), ("setup", -2000.0)])
def test_every_ramp_starts_after_the_run_does(check, value):
    values = constraints.params(constraints.BY_NAME["din0"], check, "fall", value, 1600.0, 1600.0)
    data = constraints.ramp_ps(1600.0)
    assert float(values["din0_at"].removesuffix("p")) - data / 2 >= constraints.LEAD_PS - 1e-6
    assert float(values["edge0"].removesuffix("p")) - data / 2 >= constraints.LEAD_PS - 1e-6


def test_port_text_keeps_one_ports_lines(monkeypatch, tmp_path):
    netlist = tmp_path / "port1.spice"
    netlist.write_text("* netlist\n")
    text = constraints.port_text(1, netlist)
    assert "$ port 0" not in text and "s_en0" not in text and "Cload0" not in text
    assert "$ port 1" in text and "s_en1" in text
    assert f".include {netlist}" in text


def test_port_text_refuses_a_mark_of_a_port_the_macro_lacks(monkeypatch, tmp_path):
    template = tmp_path / constraints.TEMPLATE
    template.write_text(decks.template(constraints.TEMPLATE).read_text().replace("$ port 1", "$ port 2", 1))
    monkeypatch.setattr(decks, "DECKS", tmp_path)
    with pytest.raises(decks.DeckError, match="port 2"):
        constraints.port_text(0, tmp_path / "netlist.spice")


def boundary_search(boundary: float, guess: float, step: float = 32.0, expansions: int = constraints.EXPANSIONS):
    return constraints.search(lambda value: value >= boundary, guess, step, expansions)


@pytest.mark.parametrize("guess", [-1800.0, -2100.0, -1950.0])
def test_search_finds_the_least_working_value_from_either_side(guess):
    found = boundary_search(-1947.3, guess)
    print(f"guess {guess:g}: {found.value:.2f} after {len(found.trials)} trials")
    assert found.failing < -1947.3 <= found.value
    assert found.value - found.failing <= constraints.resolution(found.value)
    assert constraints.inversions(found.trials) == []


def test_search_resolution_is_one_ps_near_zero_and_one_percent_far_from_it():
    near = boundary_search(3.3, 0.0, 8.0)
    assert near.value - near.failing <= 1.0
    assert constraints.resolution(-2000.0) == pytest.approx(20.0)
    assert constraints.resolution(50.0) == pytest.approx(1.0)


def test_search_fails_when_the_verdict_never_turns():
    # a boundary just past the last expansion's reach, each way
    reach = 32.0 * (2 ** 3 - 1)
    assert boundary_search(-reach + 1.0, 0.0, 32.0, 3).value >= -reach
    with pytest.raises(runs.StudyError, match="works at every value"):
        boundary_search(-reach - 1.0, 0.0, 32.0, 3)
    with pytest.raises(runs.StudyError, match="fails at every value"):
        boundary_search(reach + 1.0, 0.0, 32.0, 3)


def test_inversions_find_a_pass_below_a_fail_in_either_order():
    trials = [(100.0, True), (60.0, False), (40.0, True), (20.0, False)]
    assert constraints.inversions(trials) == [(40.0, 60.0)]
    assert constraints.inversions(list(reversed(trials))) == [(40.0, 60.0)]
    assert constraints.inversions([(100.0, True), (20.0, False)]) == []


@pytest.mark.parametrize("value, short", [(-1000.0, -1300.0), (1000.0, 700.0), (0.0, 0.0)])
def test_thirty_percent_short_moves_toward_the_capture(value, short):
    assert constraints.short_of(value) == pytest.approx(short)


RELATED = (1.25, 200.0, 1600.0)
CONSTRAINED = (1.25, 1600.0)


def by_hand(related: float, constrained: float) -> float:
    # every corner differs
    return -1900.0 + 0.1 * related - 0.05 * constrained + 1e-5 * related * constrained


def table_text(values=by_hand, extra: list[str] | None = None, drop: tuple | None = None) -> str:
    lines = ["pin,check,edge,kind,related_ps,constrained_ps,quantity,value"]
    for related in RELATED:
        for constrained in CONSTRAINED:
            if drop == (related, constrained):
                continue
            for quantity, value in (("value", values(related, constrained)), ("short_works", 0), ("inversions", 0)):
                lines.append(f"addr0,setup,rise,grid,{related:g},{constrained:g},{quantity},{value:.6g}")
    for related, constrained, value in ((100.625, 800.625, by_hand(100.625, 800.625)), (900.0, 800.625, -1700.0)):
        lines += [f"addr0,setup,rise,between,{related:g},{constrained:g},value,{value:.6g}",
                  f"addr0,setup,rise,between,{related:g},{constrained:g},short_works,0",
                  f"addr0,setup,rise,between,{related:g},{constrained:g},inversions,0"]
    return HEAD + "\n".join(lines + (extra or [])) + "\n"


def test_table_reads_back_and_looks_up_off_the_grid():
    frame = constraints.read(kitmod.ROOT / "case.csv", table_text())
    related, constrained, values = constraints.table(frame, "addr0", "setup", "rise")
    assert related == list(RELATED) and constrained == list(CONSTRAINED)
    assert values[2, 1] == pytest.approx(by_hand(1600.0, 1600.0))
    checked = constraints.between(frame)
    first = checked[checked["related_ps"] == 100.625].iloc[0]
    # a bilinear surface is read exactly off the grid in both axes; the last interval's centre misses by hand
    assert first["looked_up"] == pytest.approx(by_hand(100.625, 800.625), abs=0.01)
    assert not first["miss"]
    last = checked[checked["related_ps"] == 900.0].iloc[0]
    assert last["looked_up"] == pytest.approx(by_hand(900.0, 800.625), abs=0.01)
    assert last["error"] == pytest.approx(by_hand(900.0, 800.625) + 1700.0, abs=0.01)
    assert last["miss"]


def test_a_partial_or_garbled_table_fails():
    with pytest.raises(tables.TableError, match="not a full grid"):
        constraints.read(kitmod.ROOT / "case.csv", table_text(drop=(200.0, 1600.0)))
    with pytest.raises(tables.TableError):
        constraints.read(kitmod.ROOT / "case.csv", table_text().replace("-1899.", "-18x9."))
    with pytest.raises(tables.TableError, match="missing"):
        constraints.read(kitmod.ROOT / "none.csv")
    with pytest.raises(tables.TableError, match="unknown kind"):
        constraints.read(kitmod.ROOT / "case.csv", table_text(extra=["addr0,setup,rise,corner,1,1,value,1"]))


def test_a_point_that_works_short_or_below_a_failing_value_is_not_monotonic():
    text = table_text().replace("addr0,setup,rise,grid,200,1.25,short_works,0", "addr0,setup,rise,grid,200,1.25,"
                                "short_works,1")
    found = constraints.not_monotonic(constraints.read(kitmod.ROOT / "case.csv", text))
    assert list(zip(found["related_ps"], found["constrained_ps"])) == [(200.0, 1.25)]
    text = table_text().replace("addr0,setup,rise,grid,1600,1.25,inversions,0", "addr0,setup,rise,grid,1600,1.25,"
                                "inversions,2")
    found = constraints.not_monotonic(constraints.read(kitmod.ROOT / "case.csv", text))
    assert list(zip(found["related_ps"], found["constrained_ps"])) == [(1600.0, 1.25)]


def test_guess_takes_a_line_a_plane_or_the_mean():
    known = {(1.25, 1.25): -1900.0, (1.25, 1600.0): -1800.0, (200.0, 1.25): -1850.0}
    assert constraints.guess_at(known, (200.0, 1600.0)) == pytest.approx(-1750.0)
    assert constraints.guess_at(known, (900.0, 800.0)) == pytest.approx(np.mean([-1900.0, -1800.0, -1850.0]))
    # between two searched points of a row, along it
    assert constraints.guess_at(known, (1.25, 400.9375)) == pytest.approx(-1900.0 + 100.0 * 399.6875 / 1598.75)


def test_refine_splits_a_missed_cell_along_the_axis_that_changes_more():
    related, constrained = [1.25, 200.0, 1600.0], [1.25, 1600.0]
    values = {(r, c): -300.0 - 0.05 * r + 0.1 * c for r in related for c in constrained}
    added = constraints.refine([(900.0, 800.625)], values, related, constrained)
    assert constrained == [1.25, 800.625, 1600.0] and related == [1.25, 200.0, 1600.0]
    assert added == ["800.625 ps of input transition"]
    # a table that changes more along the clock splits that axis
    values = {(r, c): -300.0 - 0.5 * r + 0.1 * c for r in related for c in [1.25, 1600.0]}
    constrained = [1.25, 1600.0]
    constraints.refine([(900.0, 800.625)], values, related, constrained)
    assert related == [1.25, 200.0, 900.0, 1600.0]


def test_centres_just_past_their_bound_miss():
    related, constrained = [1.25, 200.0], [1.25, 1600.0]
    values = {(r, c): -300.0 for r in related for c in constrained}
    centre = (100.625, 800.625)
    # the bound is 5% of the centre's own value: 14.2857 ps above the lookup, 15.7895 ps below it
    for offset, misses in ((14.28, False), (14.30, True), (-15.78, False), (-15.80, True)):
        values[centre] = -300.0 + offset
        assert (constraints.centre_misses(values, related, constrained) == [centre]) is misses


def test_flop_clock_needs_its_edges_and_rising_times():
    good = ("# made by: idras characterise constraints; no mismatch samples; clk0 edge 325 ps; falling edge 4325 ps\n"
            "time_ps,volts\n" + "".join(f"{10 * k},{0.01 * k}\n" for k in range(20)))
    clock, edge, falling = constraints.read_flop_clock(kitmod.ROOT / "clock.csv", good)
    assert (len(clock), edge, falling) == (20, 325.0, 4325.0)
    with pytest.raises(tables.TableError, match="clk0 edge"):
        constraints.read_flop_clock(kitmod.ROOT / "clock.csv", good.replace("clk0 edge 325 ps; ", ""))
    with pytest.raises(tables.TableError):
        constraints.read_flop_clock(kitmod.ROOT / "clock.csv", good.replace("\n30,", "\n5,"))


def test_committed_table_half_step_and_flop_alone():
    frame = constraints.read()
    value = constraints.table(frame, *constraints.FLOP_CASE)
    halved = frame[frame["quantity"] == "value_half_step"]["value"]
    assert len(halved) == 1
    grid = frame[(frame["pin"] == "addr0") & (frame["check"] == "setup") & (frame["edge"] == "rise")
                 & (frame["quantity"] == "value") & (frame["kind"] == "grid")
                 & (frame["related_ps"] == constraints.GRID_POINT[0])
                 & (frame["constrained_ps"] == constraints.GRID_POINT[1])]["value"].iloc[0]
    print(f"addr0 setup rise at the grid point: {grid:.1f} ps at 10 ps, {halved.iloc[0]:.1f} ps at 5 ps")
    assert value[0] == list(constraints.RELATED_PS)
    # halving the step moves it by under 1 ps or 1% and one search resolution
    assert abs(halved.iloc[0] - grid) <= max(1.0, 0.01 * abs(grid)) + constraints.resolution(grid)
    assert isinstance(frame, pd.DataFrame)


def test_addr0_holds_its_constraints_at_the_shortest_legal_high_phase():
    from conftest import listed_miss
    frame = constraints.read()
    short = frame[frame["quantity"] == "value_short_high"]
    assert len(short) == len(constraints.CHECKS) * len(constraints.EDGES)
    errors = []
    for row in short.itertuples():
        related, constrained, values = constraints.table(frame, row.pin, row.check, row.edge)
        value = values[related.index(row.related_ps), constrained.index(row.constrained_ps)]
        errors.append((row.value - value, value, f"{row.check} {row.edge}"))
    detail = "; ".join(f"{name} {error:+.1f} ps of {value:.1f}" for error, value, name in errors)
    listed_miss("idras:macro-liberty:constraints-at-min-high",
                all(abs(error) <= constraints.arcs.allowed(value) for error, value, _ in errors),
                f"addr0 at clk0's min_pulse_width high against the 4 ns high of the tables: {detail}")


def test_flop_alone_tells_the_edges_apart(sky130):
    # the second simulation catches a table of the other edge, or of twice the value
    frame = constraints.read()
    constraints.prepare(sky130)
    clock, edge, falling = constraints.read_flop_clock()
    point = constraints.GRID_POINT
    rise = constraints.arcs.interpolate(*constraints.table(frame, "addr0", "setup", "rise"), *point)
    fall = constraints.arcs.interpolate(*constraints.table(frame, "addr0", "setup", "fall"), *point)
    alone = constraints.flop_setup(sky130, clock, edge, falling, rise)
    print(f"addr0 setup at the grid point: rise {rise:.1f} ps, fall {fall:.1f} ps, flip-flop alone {alone.value:.1f} ps")
    allowed = constraints.arcs.allowed(rise)
    assert abs(alone.value - rise) <= allowed
    assert abs(alone.value - fall) > allowed and abs(alone.value - 2 * rise) > allowed
