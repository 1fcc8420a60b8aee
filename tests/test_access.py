"""Macro read study: chain sizing, precharge rounds, the write and replica checks, and their refusals."""

import pytest

from idras import access, decks, runs, tables


def figures(t: dict[int, tuple[float, float]], precharge: dict[int, tuple[float, float]] | None = None) -> dict:
    """Run figures with each port's read 0 and read 1 t and precharge."""
    out = {}
    for port, (read0, read1) in t.items():
        out[f"p{port}_read0_t_ps"], out[f"p{port}_read1_t_ps"] = read0, read1
        low0, low1 = (precharge or {}).get(port, (1500.0, 1500.0))
        out[f"p{port}_read0_precharge_ps"], out[f"p{port}_read1_precharge_ps"] = low0, low1
    return out


def test_spice_numbers_and_a_garbled_one():
    assert decks.spice_number("1n") == pytest.approx(1e-9)
    assert decks.spice_number("673p") == pytest.approx(673e-12)
    assert decks.spice_number("0.1m") == pytest.approx(1e-4)
    assert decks.spice_number("2.5") == pytest.approx(2.5)
    assert decks.spice_number("10meg") == pytest.approx(1e7)
    for garbled in ("n1", "", "1..2n"):
        with pytest.raises(decks.DeckError):
            decks.spice_number(garbled)


def test_threshold_deck_precharge_is_its_tprecharge():
    assert access.threshold_precharge_ps() == pytest.approx(1000.0)
    with pytest.raises(decks.DeckError, match="nosuch"):
        decks.param(decks.template("threshold_tran.sp"), "nosuch")


def test_window_is_read_and_a_bad_file_fails(tmp_path):
    good = tmp_path / "window.csv"
    header = "# made by: a test; no samples\nquantity,unit,value\n"
    good.write_text(header + "target,1,0.999\nwindow,ps,1027.09\n")
    assert access.chosen_window(good) == pytest.approx(1027.09)
    with pytest.raises(tables.TableError, match="missing"):
        access.chosen_window(tmp_path / "absent.csv")
    for body in ("target,1,0.999\n", "target,1,0.999\nwindow,ns,1.027\n", "target,1,0.999\nwindow,ps,-3\n",
                 "target,1,0.999\nwindow,ps,nan\n", "window,ps,1027.09\ntarget,1,0.999\nwindow,ps,1027.09\n"):
        bad = tmp_path / "bad.csv"
        bad.write_text(header + body)
        with pytest.raises(tables.TableError):
            access.chosen_window(bad)


def test_t_is_the_later_read_in_both_orders():
    assert access.t_of(figures({0: (1000.0, 1002.0)}), 0) == 1002.0
    assert access.t_of(figures({0: (1002.0, 1000.0)}), 0) == 1002.0


def test_precharge_is_the_shortest_in_both_orders():
    values = figures({0: (1.0, 1.0), 1: (1.0, 1.0)}, {0: (1200.0, 1300.0), 1: (1250.0, 1100.0)})
    assert access.precharge_ps(values) == 1100.0
    values = figures({0: (1.0, 1.0), 1: (1.0, 1.0)}, {0: (1100.0, 1300.0), 1: (1250.0, 1200.0)})
    assert access.precharge_ps(values) == 1100.0


def sweep():
    """Runs at 1 to 11 stages whose t rises by 60 ps a stage on port 0 and 70 ps on port 1."""
    return {stages: figures({0: (800.0 + 60 * stages, 800.0 + 60 * stages),
                             1: (850.0 + 70 * stages, 850.0 + 70 * stages)}) for stages in range(1, 12, 2)}


def test_stage_count_is_each_ports_largest_fitting_odd_count():
    by_stages = sweep()
    assert access.stage_count(by_stages, 1027.0) == {0: 3, 1: 1}
    assert access.stage_count(by_stages, 980.0) == {0: 3, 1: 1}
    assert access.stage_count(by_stages, 979.99) == {0: 1, 1: 1}
    assert access.stage_count(by_stages, 1200.0) == {0: 5, 1: 5}


def test_stage_count_refuses_a_window_outside_the_chains():
    by_stages = sweep()
    with pytest.raises(runs.StudyError, match="no chain reaches it"):
        access.stage_count(by_stages, 859.99)
    with pytest.raises(runs.StudyError, match="stays below"):
        access.stage_count(by_stages, 1800.0)


def test_trim_search_meets_the_window_on_each_port():
    slopes = {0: 2.0, 1: 0.5}
    start = {0: 990.0, 1: 1010.0}
    calls = []

    def measure(trim):
        calls.append(dict(trim))
        return figures({port: (start[port] + slopes[port] * trim[port],) * 2 for port in access.PORTS})

    trims, values = access.trim_search(measure, 1027.0, start)
    for port in access.PORTS:
        assert abs(access.t_of(values, port) - 1027.0) <= access.TOLERANCE_PS / 2
    assert trims[0] == pytest.approx(18.5)
    assert trims[1] == pytest.approx(34.0)
    assert len(calls) <= 3


def test_trim_search_refuses_a_dead_or_far_trim():
    start = {0: 990.0, 1: 1010.0}
    with pytest.raises(runs.StudyError, match="does not move"):
        access.trim_search(lambda trim: figures({0: (990.0, 990.0), 1: (1027.0, 1027.0)}), 1027.0, start)
    with pytest.raises(runs.StudyError, match="outside"):
        access.trim_search(lambda trim: figures({p: (start[p] + 0.01 * trim[p],) * 2 for p in access.PORTS}),
                           1027.0, start)


def rounds_case(windows, precharges, stages=None):
    """settle over fake rounds: each round's window and precharge; a rerun sets the threshold deck's precharge."""
    state = {"round": 0, "reruns": [], "threshold": 1000.0}

    def resizing(window_ps):
        count = (stages or {}).get(state["round"], 3)
        return access.Chain({0: count, 1: count}, {0: 1.0, 1: 1.0}), {"round": state["round"]}

    def rerun(precharge):
        state["reruns"].append(precharge)
        state["threshold"] = precharge
        state["round"] += 1

    history, misses = access.settle(resizing, lambda values: precharges[values["round"]], rerun,
                                    lambda: windows[state["round"]], lambda: state["threshold"])
    return history, misses, state["reruns"]


def test_rounds_stop_when_the_precharge_is_long_enough():
    history, misses, reruns = rounds_case([1027.0], [1000.0])
    assert (len(history), misses, reruns) == (1, [], [])
    history, misses, reruns = rounds_case([1027.0, 1040.0], [999.9, 999.9])
    assert (len(history), misses, reruns) == (2, [], [999.9])


def test_rounds_that_settle_the_chain_with_a_short_precharge_list_it():
    history, misses, reruns = rounds_case([1027.0, 1040.0, 1040.3], [600.0, 580.0, 579.9], stages={1: 5, 2: 5})
    assert len(history) == 3 and reruns == [600.0, 580.0]
    assert len(misses) == 1 and "still shorter" in misses[0]
    history, misses, reruns = rounds_case([1027.0, 1040.0, 1041.0, 1041.5], [600.0, 580.0, 579.0, 578.9],
                                          stages={1: 5, 2: 5, 3: 5})
    assert len(history) == 4 and "still shorter" in misses[0]


def test_rounds_that_never_settle_list_the_last_two_windows():
    history, misses, reruns = rounds_case([1000.0, 1020.0, 1040.0, 1060.0], [600.0, 590.0, 580.0, 570.0])
    assert len(history) == access.ROUNDS and len(reruns) == access.ROUNDS - 1
    assert len(misses) == 1 and "1040.00 and 1060.00 ps" in misses[0]


def test_precharge_just_short_of_the_threshold_decks_is_a_miss():
    assert access.precharge_misses(999.9, 1000.0)
    assert access.precharge_misses(1000.0, 1000.0) == []


def test_write_check_names_a_write_that_failed(monkeypatch):
    def fake(stored, read_back):
        values = {"write1_stored": 1.0, "write1_read_back": 1.0, "write0_stored": stored,
                  "write0_read_back": read_back, "write_pulse_ps": 900.0, "write_precharge_ps": 1200.0}
        monkeypatch.setattr(access, "simulate", lambda *arguments, **keywords: values)

    fake(1.0, 1.0)
    assert access.write_check(None, access.SHIPPED)[1] == []
    fake(0.0, 1.0)
    assert "write of 0" in access.write_check(None, access.SHIPPED)[1][0]
    fake(1.0, 0.0)
    assert "read back 0" in access.write_check(None, access.SHIPPED)[1][0]


def test_replica_check_just_past_its_tolerance(monkeypatch):
    for t_ps, missed in ((1049.9, False), (1050.1, True), (950.1, False), (949.9, True)):
        monkeypatch.setattr(runs, "run_deck", lambda folder, text, names, t_ps=t_ps: {
            "t_ps": t_ps, "replica_ps": 10.0, "chain_ps": 500.0, "enable_ps": 400.0})
        monkeypatch.setattr(access.decks, "render", lambda *arguments, **keywords: "")
        assert bool(access.replica_check(None, 1000.0, 600.0)[1]) == missed, t_ps


def test_garbled_macro_table_fails(tmp_path):
    bad = tmp_path / "macro.csv"
    bad.write_text("# made by: a test; no samples\nquantity,unit,chain,port,value\nstages,1,window,0,3\n")
    with pytest.raises(tables.TableError, match="lacks"):
        access.read(bad)
    bad.write_text("quantity,unit,chain,port,value\n")
    with pytest.raises(tables.TableError):
        access.read(bad)


def test_committed_macro_precharge_is_not_shorter_than_the_threshold_decks():
    frame = access.read()
    lows = {(port, read): float(frame.loc[(f"precharge_{read}", "window", str(port)), "value"])
            for port in access.PORTS for read in access.READS}
    shortest = min(lows.values())
    print(f"the macro's precharge at the window: {lows}; the threshold deck's {access.threshold_precharge_ps():g} ps")
    assert not access.precharge_misses(shortest, access.threshold_precharge_ps())


def edges(fall_change: float, rise_change: float) -> dict:
    return {"wordline_after_fall_ps": 2000.0, "wordline_after_rise_ps": 6000.0,
            "read1_wordline_after_fall_ps": 2000.0 + fall_change, "read1_wordline_after_rise_ps": 6000.0 + rise_change}


def test_starting_edge_is_the_one_whose_delay_holds():
    assert access.starting_edge(edges(0.0, -500.0), 500.0) == "falling"
    assert access.starting_edge(edges(-49.9, -549.9), 500.0) == "falling"
    assert access.starting_edge(edges(500.0, 0.0), 500.0) == "rising"
    assert access.starting_edge(edges(549.9, 49.9), 500.0) == "rising"
    for fall, rise in ((-50.1, -550.1), (550.1, 50.1), (-250.0, -250.0)):
        with pytest.raises(runs.StudyError, match="neither clock edge"):
            access.starting_edge(edges(fall, rise), 500.0)


def test_reproduction_just_past_its_tolerance():
    frame = access.read()
    values = {}
    for port in access.PORTS:
        for name, (quantity, _) in access.PER_PORT.items():
            values[f"p{port}_{name}"] = float(frame.loc[(quantity, "window", str(port)), "value"])
    assert access.reproduced(frame, values) == []
    committed = values["p1_read1_access_ps"]
    values["p1_read1_access_ps"] = committed + 0.99 * max(1.0, 1e-3 * committed)
    assert access.reproduced(frame, values) == []
    values["p1_read1_access_ps"] = committed - 1.01 * max(1.0, 1e-3 * committed)
    assert "access_read1" in access.reproduced(frame, values)[0]


def test_macro_check_refuses_another_corner():
    with pytest.raises(access.corners.CornerError, match="ss_1v80_25C"):
        access.check("ss_1v80_25C")
