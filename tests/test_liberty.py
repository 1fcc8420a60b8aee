"""The macro's Liberty and the kit's views it reads."""

import numpy as np
import pytest
from conftest import listed_miss

from idras import arcs, cycle, kit as kitmod, liberty, macro, pins, shipped

WINDOW = kitmod.CELLS_DIR / f"{macro.NAME}_window.spice"


def test_shipped_header_units_thresholds_and_index(sky130):
    head = shipped.header(sky130.macro_liberty)
    assert head.units["time_unit"] == "1ns"
    assert head.time_scale == pytest.approx(1e-9)
    assert head.capacitance_scale == pytest.approx(1e-12)
    assert head.thresholds["slew_lower_threshold_pct_rise"] == 10.0
    assert head.thresholds["slew_upper_threshold_pct_fall"] == 90.0
    assert head.thresholds["input_threshold_pct_rise"] == 50.0
    assert head.slews == (0.00125, 0.005, 0.04)
    assert head.loads[-1] == pytest.approx(0.02756)


@pytest.mark.parametrize("text, unit", [("1ns", 1e-9), ("10ps", 1e-11), ("1us", 1e-6)])
def test_time_units(text, unit):
    assert shipped.unit_scale(text) == pytest.approx(unit)


@pytest.mark.parametrize("text", ["1 furlong", "ns", ""])
def test_garbled_time_unit_fails(text):
    with pytest.raises(shipped.ShippedError):
        shipped.unit_scale(text)


def test_missing_and_garbled_liberty_fail(tmp_path):
    with pytest.raises(shipped.ShippedError, match="missing"):
        shipped.header(tmp_path / "none.lib")
    broken = tmp_path / "broken.lib"
    broken.write_text("library (x) { time_unit : \"1ns\" ; cell (y) { area : ")
    with pytest.raises(shipped.ShippedError):
        shipped.header(broken)


def test_header_without_a_threshold_fails(sky130, tmp_path):
    text = sky130.macro_liberty.read_text().replace("slew_lower_threshold_pct_rise  :  10.0 ;", "")
    path = tmp_path / "cut.lib"
    path.write_text(text)
    with pytest.raises(shipped.ShippedError, match="slew_lower_threshold_pct_rise"):
        shipped.header(path)


def test_lef_size_and_its_faults(sky130, tmp_path):
    width, height = shipped.lef_size(sky130.macro_lef)
    assert (width, height) == (376.48, 446.235)
    garbled = tmp_path / "macro.lef"
    garbled.write_text(f"MACRO {macro.NAME}\n   SIZE 376.48 446.235 ;\nEND {macro.NAME}\n")
    with pytest.raises(shipped.ShippedError, match="garbled"):
        shipped.lef_size(garbled)
    garbled.write_text(f"MACRO nokit_macro\n   SIZE 1 BY 2 ;\nEND nokit_macro\n")
    with pytest.raises(shipped.ShippedError, match="no SIZE"):
        shipped.lef_size(garbled)


def test_slowest_clock_edge_picks_the_largest_of_either_order(tmp_path):
    def library(first: float, second: float) -> str:
        cells = []
        for name, value in (("sky130_fd_sc_hd__clkbuf_1", first), ("sky130_fd_sc_hd__clkinv_2", second)):
            cells.append(f"""cell ({name}) {{ pin (X) {{ direction : output; timing () {{ related_pin : "A";
              rise_transition (t) {{ index_1 ("0.01, 1.5"); index_2 ("0.001, 0.1");
                values ("0.1, {value}", "0.2, 0.3"); }} }} }} }}""")
        return "library (case) { time_unit : \"1ns\"; capacitive_load_unit (1, pF); " + " ".join(cells) + " }"

    path = tmp_path / "clock.lib"
    for first, second, cell in ((1.4, 0.9, "clkbuf_1"), (0.9, 1.4, "clkinv_2")):
        path.write_text(library(first, second))
        edge, name = shipped.slowest_clock_edge(shipped.parse(path), path.name)
        assert edge == pytest.approx(1.4) and name.endswith(cell)


def test_ports_gather_buses_msb_first(tmp_path):
    ports = liberty.netlist_ports(WINDOW)
    widths = {port.name: port.width for port in ports}
    assert widths["din0"] == 32 and widths["addr1"] == 8 and widths["wmask0"] == 4 and widths["dout1"] == 32
    assert "wmask1" not in widths and widths["clk0"] == 0
    subckt = tmp_path / "gap.spice"
    subckt.write_text(f".subckt {macro.NAME} a[1] a[0] a[3] clk vdd gnd\n.ends\n")
    with pytest.raises(liberty.LibertyError, match="down to 0"):
        liberty.netlist_ports(subckt)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty")
    return liberty.write(folder=folder)


def test_written_liberty_holds_the_tables(written):
    cell, time_scale, load_scale = liberty.committed(written)
    frame = arcs.read()
    missed = {(row.port, row.table) for row in arcs.between(frame).itertuples() if row.miss}
    for port in arcs.PORTS:
        for name in arcs.TABLES:
            slews, loads, values = arcs.table(frame, port, name)
            found = liberty.liberty_table(cell, port, name, time_scale, load_scale)
            edge = next(names for names in liberty.EDGE_TABLES.values() if name in names)
            if any((port, other) in missed for other in edge):
                assert found is None
                continue
            assert np.allclose(found[0], slews) and np.allclose(found[1], loads)
            assert np.allclose(found[2], values, rtol=1e-5)
    clocks = cycle.read()
    for port in arcs.PORTS:
        figures = liberty.clock_figures(cell, port, time_scale)
        for quantity in cycle.QUANTITIES:
            assert figures[quantity] == pytest.approx(cycle.published(clocks, quantity, port), rel=1e-5)


def test_written_liberty_edges_and_types(written):
    text = written.read_text()
    assert text.count("downto : true;") == 3 and "bit_from : 31;" in text and "bit_to : 0;" in text
    cell, time_scale, _ = liberty.committed(written)
    found = {}
    for port in arcs.PORTS:
        bus = liberty.group_named(cell, "bus", f"dout{port}")
        found[port] = {str(timing["timing_type"]).strip('"'): {group.group_name for group in timing.groups}
                       for timing in bus.get_groups("timing")}
        assert found[port]["rising_edge"] == {"cell_fall", "fall_transition"}
        assert bus["capacitance"] is None
    assert found[1]["falling_edge"] == {"cell_rise", "rise_transition"}
    listed_miss("idras:macro-liberty:dout0-rise", "falling_edge" in found[0],
                "dout0's access arc, left out while its rise_transition misses between grid points")


def test_written_liberty_capacitance_and_area(written, sky130):
    cell, _, load_scale = liberty.committed(written)
    frame = pins.read()
    csb0 = liberty.group_named(cell, "pin", "csb0")
    assert float(csb0["rise_capacitance"]) * load_scale * 1e15 == pytest.approx(frame.loc[("csb0", "rise"), "value"],
                                                                                 rel=1e-5)
    width, height = shipped.lef_size(sky130.macro_lef)
    assert float(cell["area"]) == pytest.approx(width * height, rel=1e-6)


@pytest.mark.parametrize("rise, fall", [(4.7, 4.8), (4.8, 4.7)])
def test_capacitance_is_the_larger_edge_in_either_order(rise, fall):
    import pandas as pd
    frame = pd.DataFrame({"value": [rise, fall]}, index=pd.MultiIndex.from_tuples([("p", "rise"), ("p", "fall")]))
    found = liberty.capacitance(frame, "p", 1e-12)
    assert found["capacitance"] == pytest.approx(4.8e-3)
    assert found["rise_capacitance"] == pytest.approx(rise * 1e-3)


def test_an_arc_that_misses_between_points_is_left_out(monkeypatch, tmp_path):
    frame = arcs.read()
    bent = frame.copy()
    row = bent[(bent["kind"] == "between") & (bent["port"] == "1") & (bent["quantity"] == "fall_transition")].index[0]
    bent.loc[row, "value"] = bent.loc[row, "value"] * 1.5
    monkeypatch.setattr(arcs, "read", lambda *args, **kwargs: bent)
    written = liberty.write(folder=tmp_path)
    cell, time_scale, load_scale = liberty.committed(written)
    assert liberty.liberty_table(cell, 1, "fall_transition", time_scale, load_scale) is None
    assert liberty.liberty_table(cell, 1, "cell_fall", time_scale, load_scale) is None
    assert liberty.liberty_table(cell, 1, "cell_rise", time_scale, load_scale) is not None
    assert liberty.liberty_table(cell, 0, "fall_transition", time_scale, load_scale) is not None


def test_rows_hold_each_table_at_two_points_and_each_input(written):
    rows = liberty.spec_rows(written)
    names = {row["name"] for row in rows}
    cell, time_scale, load_scale = liberty.committed(written)
    for port in arcs.PORTS:
        for name in arcs.TABLES:
            present = liberty.liberty_table(cell, port, name, time_scale, load_scale) is not None
            assert ({f"dout{port}_{name}_grid", f"dout{port}_{name}_between"} <= names) is present
        assert f"clk{port}_period_reads" in names
    assert {"csb0_rise_capacitance", "addr1_fall_capacitance", "clk1_rise_capacitance"} <= names
    for row in rows:
        if row["unit"] == "ps" and row["max"] is not None and row["min"] is not None:
            centre = (row["min"] + row["max"]) / 2
            assert row["max"] - centre == pytest.approx(arcs.allowed(centre))


def test_grid_row_by_hand(written):
    rows = {row["name"]: row for row in liberty.spec_rows(written)}
    slews, loads, values = arcs.table(arcs.read(), 0, "cell_fall")
    i, j = slews.index(liberty.GRID_POINT[0]), loads.index(liberty.GRID_POINT[1])
    row = rows["dout0_cell_fall_grid"]
    assert (row["min"] + row["max"]) / 2 == pytest.approx(values[i, j], rel=1e-5)
    # the grid point is run at clk0's minimum_period, where the deck's defaults are the grid point
    cell, time_scale, _ = liberty.committed(written)
    period = liberty.clock_figures(cell, 0, time_scale)["period"]
    assert row["at"]["high0"] == f"{period / 2:.6g}p" and "slew0" not in row["at"]
    assert arcs.decks.param(arcs.decks.template(arcs.TEMPLATE), "slew0") * 1e12 == pytest.approx(slews[i])
    assert arcs.decks.param(arcs.decks.template(arcs.TEMPLATE), "load0") * 1e15 == pytest.approx(loads[j])
    between = rows["dout0_cell_fall_between"]
    corners = values[i:i + 2, j:j + 2]
    assert (between["min"] + between["max"]) / 2 == pytest.approx(corners.mean(), rel=1e-5)
    assert between["at"]["slew1"] == f"{(slews[i] + slews[i + 1]) / 2:.6g}p"


def opensta_checks(liberty_path, periods: dict[int, float], highs: dict[int, float], folder) -> str:
    """OpenSTA's period and pulse-width report on the macro alone, each clock at its period in ns with its high
    phase."""
    import subprocess
    script = folder / "checks.tcl"
    clocks = "\n".join(f"create_clock -name c{port} -period {periods[port]:.6g} -waveform {{0 {highs[port]:.6g}}} "
                       f"[get_ports clk{port}]" for port in periods)
    script.write_text(f"read_liberty {liberty_path}\nread_verilog {kitmod.ROOT / 'tests/cases/clocked_macro.v'}\n"
                      f"link_design clocked_macro\n{clocks}\n"
                      "report_check_types -min_period -min_pulse_width -violators\nputs checked\n")
    found = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    assert "checked" in found.stdout, found.stdout + found.stderr
    return found.stdout


def test_opensta_holds_each_clock_to_its_minimum_period(written, tmp_path):
    cell, time_scale, _ = liberty.committed(written)
    figures = {port: liberty.clock_figures(cell, port, time_scale) for port in arcs.PORTS}
    # 5% short: both clocks violate, each by its own margin
    short = {port: 0.95 * figures[port]["period"] / 1000 for port in arcs.PORTS}
    report = opensta_checks(written, short, {port: short[port] / 2 for port in arcs.PORTS}, tmp_path)
    print(report)
    for port in arcs.PORTS:
        # the period lines name the pin alone; the pulse-width lines add (high) or (low)
        line = next(line for line in report.splitlines() if line.split()[:1] == [f"u_mem/clk{port}"]
                    and "(" not in line.split()[1])
        assert "VIOLATED" in line
        assert float(line.split()[2]) == pytest.approx(figures[port]["period"] / 1000, abs=0.01)
    # at the published period, with each phase inside its pulse widths, neither does
    at = {port: figures[port]["period"] / 1000 + 0.001 for port in arcs.PORTS}
    highs = {port: (figures[port]["high"] + (1000 * at[port] - figures[port]["high"] - figures[port]["low"]) / 2)
             / 1000 for port in arcs.PORTS}
    assert "VIOLATED" not in opensta_checks(written, at, highs, tmp_path)


def test_opensta_holds_each_clock_to_its_pulse_widths(written, tmp_path):
    cell, time_scale, _ = liberty.committed(written)
    figures = {port: liberty.clock_figures(cell, port, time_scale) for port in arcs.PORTS}
    # a long period with each high phase 5% short of its min_pulse_width
    periods = {port: 20.0 for port in arcs.PORTS}
    report = opensta_checks(written, periods, {port: 0.95 * figures[port]["high"] / 1000 for port in arcs.PORTS},
                            tmp_path)
    print(report)
    # OpenSTA applies the groups once the pins carry check arcs
    for port in arcs.PORTS:
        line = next(line for line in report.splitlines() if line.split()[:2] == [f"u_mem/clk{port}", "(high)"])
        assert "VIOLATED" in line
        assert float(line.split()[2]) == pytest.approx(figures[port]["high"] / 1000, abs=0.01)


def cycle_case(rows: list[str]):
    import pandas as pd
    text = "# made by: hand for a test, no samples\nquantity,port,figure,unit,value\n" + "\n".join(
        ["period,0,published,ps,5000", "period,1,published,ps,5000", "high,0,published,ps,2500",
         "high,1,published,ps,2500", "low,0,published,ps,2500", "low,1,published,ps,2500",
         "reference,0,t_at,ps,1000"] + rows) + "\n"
    return cycle.read(kitmod.ROOT / "case.csv", text)


CLOSE_TABLES = {(0, "cell_fall"): ([1.0, 5.0, 40.0], [1.0, 6.89, 20.0], np.full((3, 3), 3000.0)),
                (0, "fall_transition"): ([1.0, 5.0, 40.0], [1.0, 6.89, 20.0], np.full((3, 3), 30.0))}


@pytest.mark.parametrize("rows, figure, low, high", [
    (["period,0,works_close,1,0"], "arcs.p0_works", None, 0),
    (["period,0,works_close,1,1", "period,0,t_close,ps,1000", "period,0,cell_fall_close,ps,3200",
      "period,0,fall_transition_close,ps,31"], "arcs.p0_cell_fall_ps", 3150.0, None),
    (["period,0,works_close,1,1", "period,0,t_close,ps,1000", "period,0,cell_fall_close,ps,2800",
      "period,0,fall_transition_close,ps,30"], "arcs.p0_cell_fall_ps", None, 2850.0),
    (["period,0,works_close,1,1", "period,0,t_close,ps,1000", "period,0,cell_fall_close,ps,3160",
      "period,0,fall_transition_close,ps,25"], "arcs.p0_fall_transition_ps", None, 28.0),
    (["period,0,works_close,1,1", "period,0,t_close,ps,997.9", "period,0,cell_fall_close,ps,3000"],
     "arcs.p0_t_ps", None, 998.0),
])
def test_close_row_holds_the_figure_that_failed_by_the_most(rows, figure, low, high):
    row = liberty.close_row(cycle_case(rows), CLOSE_TABLES, "period", 0, {}, "case", "case")
    assert row["figure"] == figure
    assert row["min"] == (pytest.approx(low) if low is not None else None)
    assert row["max"] == (pytest.approx(high) if high is not None else None)


def test_close_row_refuses_a_port_that_worked_short():
    with pytest.raises(liberty.LibertyError, match="worked 5% short"):
        liberty.close_row(cycle_case(["period,0,works_close,1,1", "period,0,t_close,ps,1000",
                                      "period,0,cell_fall_close,ps,3100"]), CLOSE_TABLES, "period", 0, {}, "c", "c")


def test_written_liberty_holds_the_constraints(written):
    from idras import constraints
    cell, time_scale, _ = liberty.committed(written)
    frame = constraints.read()
    dropped = liberty.left_out_constraints(frame)
    for pin in constraints.PINS:
        for check in constraints.CHECKS:
            for edge in constraints.EDGES:
                found = liberty.liberty_constraint(cell, pin.name, check, edge, time_scale)
                if (pin.name, check, edge) in dropped:
                    assert found is None
                    continue
                related, constrained, values = constraints.table(frame, pin.name, check, edge)
                assert np.allclose(found[0], related) and np.allclose(found[1], constrained)
                assert np.allclose(found[2], values, rtol=1e-5, atol=1e-3)
    text = written.read_text()
    assert text.count("timing_type : setup_rising;") + text.count("timing_type : hold_rising;") == \
        2 * len(constraints.PINS) - len({(pin, check) for pin, check, _ in dropped
                                         if all((pin, check, e) in dropped for e in constraints.EDGES)})


def test_a_constraint_that_misses_between_points_is_left_out(monkeypatch, tmp_path):
    from idras import constraints
    frame = constraints.read()
    bent = frame.copy()
    row = bent[(bent["kind"] == "between") & (bent["pin"] == "csb1") & (bent["check"] == "hold")
               & (bent["edge"] == "fall") & (bent["quantity"] == "value")].index[0]
    bent.loc[row, "value"] = bent.loc[row, "value"] + 2 * arcs.allowed(bent.loc[row, "value"])
    monkeypatch.setattr(constraints, "read", lambda *args, **kwargs: bent)
    written = liberty.write(folder=tmp_path)
    cell, time_scale, _ = liberty.committed(written)
    assert liberty.liberty_constraint(cell, "csb1", "hold", "fall", time_scale) is None
    assert liberty.liberty_constraint(cell, "csb1", "hold", "rise", time_scale) is not None
    assert liberty.liberty_constraint(cell, "csb1", "setup", "fall", time_scale) is not None


def test_constraint_rows_bracket_each_sampled_value_by_hand(written):
    from idras import constraints
    cell, time_scale, _ = liberty.committed(written)
    rows = {row["name"]: row for row in liberty.constraint_rows(cell, time_scale)}
    assert not any(name.endswith(("_works", "_fails_short", "_fails_within")) for name in
                   {row["name"] for row in liberty.spec_rows(written)})
    for name in liberty.CONSTRAINT_PINS:
        pin = constraints.BY_NAME[name]
        for check in constraints.CHECKS:
            for edge in constraints.EDGES:
                related, constrained, values = liberty.liberty_constraint(cell, name, check, edge, time_scale)
                i = int(np.argmin(np.abs(np.array(related) - constraints.GRID_POINT[0])))
                j = int(np.argmin(np.abs(np.array(constrained) - constraints.GRID_POINT[1])))
                assert related[i] == pytest.approx(constraints.GRID_POINT[0])
                assert constrained[j] == pytest.approx(constraints.GRID_POINT[1])
                value = values[i, j]
                works, short = rows[f"{name}_{check}_{edge}_works"], rows[f"{name}_{check}_{edge}_fails_short"]
                assert (works["min"], works["max"], short["min"], short["max"]) == (1, None, None, 0)
                def at_ps(row: dict, parameter: str) -> float:
                    # a row names only what differs from the deck
                    given = row["at"].get(parameter)
                    template = arcs.decks.template(constraints.TEMPLATE)
                    return 1e12 * (arcs.decks.spice_number(given) if given is not None else
                                   arcs.decks.param(template, parameter))
                moved, edge_name = f"{name}_at", f"edge{pin.port}"
                edge_ps, arrival_ps = at_ps(works, edge_name), at_ps(works, moved)
                # setup arrives before the edge, hold leaves after it
                assert arrival_ps == pytest.approx(edge_ps - value if check == "setup" else edge_ps + value, abs=1e-3)
                short_ps = at_ps(short, moved) - at_ps(short, edge_name)
                assert short_ps == pytest.approx(-0.7 * value if check == "setup" and value > 0 else
                                                 -1.3 * value if check == "setup" else
                                                 0.7 * value if value > 0 else 1.3 * value, abs=1e-3)
                held = rows.get(f"{name}_{check}_{edge}_fails_within")
                assert (held is not None) is (edge == liberty.HELD_EDGE)


def test_port_deck_is_the_template_less_port_1(tmp_path):
    from idras import constraints
    text = liberty.port_deck(0)
    template = arcs.decks.template(constraints.TEMPLATE).read_text()
    assert "$ port 1" not in text and "s_en1" not in text and "Cload1" not in text
    assert text.count("$ port 0") == template.count("$ port 0")
    assert text.splitlines()[0] == template.splitlines()[0] and "Generated by idras spec --liberty" in text
    # the committed copy is the generated one
    assert liberty.PORT_DECK.read_text() == text
    rows = tmp_path / "rows.toml"
    liberty.write_rows(target=tmp_path / "macro.toml", port_target=rows, deck_target=tmp_path / "deck.sp")
    assert rows.read_text() == liberty.PORT_ROWS.read_text()
    assert (tmp_path / "macro.toml").read_text() == liberty.ROWS.read_text()
