"""The macro Liberty beside the shipped one, on two small hand-written cases and on the kit's file."""

from pathlib import Path

import pytest

from idras import compare

CASES = Path(__file__).parent / "cases"
OURS = CASES / "compare_ours.lib"
THEIRS = CASES / "compare_theirs.lib"
PORTS = ["din0[1]", "din0[0]", "dout0[1]", "dout0[0]", "wmask0[1]", "wmask0[0]", "csb0", "web0", "csb1", "clk0",
         "vdd", "gnd"]
NO_VALUES = '''          values ( \\
            "350, 430", \\
            "380, 470" \\
          );
'''
GRID = "5, 20, 80"
CONSTRAINT_TEMPLATE = f'''  lu_table_template (constraint_table) {{
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("{GRID}");
    index_2 ("{GRID}");
  }}
'''
# a setup in ps, rows over related and columns over constrained transition, its nine values all apart
SETUP = ((-2100, -2000, -1850), (-2050, -1960, -1800), (-1990, -1900, -1700))


def bus(name: str, width: int) -> list[str]:
    return [f"{name}[{bit}]" for bit in range(width - 1, -1, -1)]


@pytest.fixture(scope="module")
def sections():
    return compare.compare(OURS, THEIRS, PORTS)


def lacking(sections, item: str) -> tuple:
    rows = sections["missing"][sections["missing"]["item"] == item]
    assert len(rows) == 1, f"{item} is listed {len(rows)} times"
    row = rows.iloc[0]
    return row["kind"], row["in_ours"], row["in_theirs"], row["in_netlist"]


def test_lacking_pins_name_the_file(sections):
    assert lacking(sections, "web0") == ("pin", False, True, True)
    assert lacking(sections, "csb1") == ("pin", True, False, True)
    assert lacking(sections, "wmask0") == ("bus", False, False, True)


def bilinear(slews, loads, values, slew, load):
    u = (slew - slews[0]) / (slews[1] - slews[0])
    v = (load - loads[0]) / (loads[1] - loads[0])
    return ((1 - u) * (1 - v) * values[0][0] + u * (1 - v) * values[1][0] + (1 - u) * v * values[0][1]
            + u * v * values[1][1])


def test_middle_point_is_our_lookup_in_ps(sections):
    frame = sections["arcs"]
    middle = frame[frame["point"] == "middle"].set_index("table")
    # theirs: index 0.01, 0.05 ns and 0.002, 0.02 pF, so its middle is 30 ps and 11 fF
    assert middle.loc["cell_rise", "slew_ps"] == pytest.approx(30.0)
    assert middle.loc["cell_rise", "load_ff"] == pytest.approx(11.0)
    # ours: index 5, 80 ps and 1, 30 fF
    rise = bilinear((5, 80), (1, 30), ((350, 430), (380, 470)), 30.0, 11.0)
    fall = bilinear((5, 80), (1, 30), ((150, 210), (170, 240)), 30.0, 11.0)
    assert middle.loc["cell_rise", "ours_ps"] == pytest.approx(rise)
    assert middle.loc["cell_rise", "theirs_ps"] == pytest.approx((400 + 460 + 420 + 500) / 4)
    assert middle.loc["cell_rise", "difference_ps"] == pytest.approx(rise - 445.0)
    assert middle.loc["cell_fall", "ours_ps"] == pytest.approx(fall)
    assert middle.loc["cell_fall", "theirs_ps"] == pytest.approx((380 + 440 + 410 + 470) / 4)
    compared = frame[frame["ours_ps"].notna()]
    assert (compared["difference_ps"].abs() > 0.5).all()


def test_access_time_pairs_edges(sections):
    frame = sections["arcs"]
    compared = frame[frame["ours_ps"].notna()]
    edges = {(row.table, row.ours_edge, row.theirs_edge) for row in compared.itertuples()}
    assert ("cell_rise", "falling_edge", "falling_edge") in edges
    assert ("cell_fall", "rising_edge", "falling_edge") in edges
    assert not {edge for edge in edges if edge[0] == "cell_rise" and edge[1] != "falling_edge"}
    assert not {edge for edge in edges if edge[0] == "cell_fall" and edge[1] != "rising_edge"}


def test_setup_and_hold_listed_as_missing(sections):
    assert lacking(sections, "csb0 clk0 setup_rising") == ("setup", False, True, None)
    assert lacking(sections, "din0 clk0 hold_rising") == ("hold", False, True, None)


def constraint_text(edge: str, rows, template: str = "constraint_table", index_1: str | None = GRID,
                    index_2: str | None = GRID) -> str:
    """One constraint table in our form, its index its own; an index of None is left out."""
    indexes = "".join(f'{name} ("{index}"); ' for name, index in (("index_1", index_1), ("index_2", index_2))
                      if index is not None)
    values = ", ".join('"' + ", ".join(str(value) for value in row) + '"' for row in rows)
    return f"{edge}_constraint ({template}) {{ {indexes}values ({values}); }}"


def with_checks(folder: Path, checks: dict[str, list[str]]) -> Path:
    """Our case with din0 given a timing group for each check, and the constraint template declared."""
    groups = "".join(f"      timing () {{ related_pin : clk0; timing_type : {kind}; {' '.join(tables)} }}\n"
                     for kind, tables in checks.items())
    text = OURS.read_text().replace("  type (data) {", CONSTRAINT_TEMPLATE + "  type (data) {", 1)
    text = text.replace("      memory_write () {", groups + "      memory_write () {", 1)
    target = folder / "checked.lib"
    target.write_text(text)
    return target


def flat(value: float) -> list[list[float]]:
    return [[value] * 3 for _ in range(3)]


def constraint_rows(sections, check: str, edge: str):
    frame = sections["constraints"]
    return frame[(frame["check"] == check) & (frame["constraint"] == edge) & frame["ours_ps"].notna()]


def test_constraint_lookup_between_grid_points(tmp_path):
    setup_tables = [constraint_text("rise", SETUP), constraint_text("fall", flat(-1900))]
    ours = with_checks(tmp_path, {"setup_rising": setup_tables, "hold_rising": [constraint_text("rise", flat(2000))]})
    sections = compare.compare(ours, THEIRS, PORTS)
    setup = constraint_rows(sections, "setup", "rise").set_index("point")
    # theirs: index 0.01, 0.05 ns on both axes, so its middle is 30 ps, a sixth into our last cell, 20 to 80 ps
    assert setup.loc["middle", "related_ps"] == pytest.approx(30.0)
    assert setup.loc["middle", "constrained_ps"] == pytest.approx(30.0)
    expected = (25 * -1960 + 5 * -1900 + 5 * -1800 + 1 * -1700) / 36
    assert expected == pytest.approx(bilinear((20, 80), (20, 80), ((-1960, -1800), (-1900, -1700)), 30.0, 30.0))
    assert setup.loc["middle", "ours_ps"] == pytest.approx(expected)
    assert setup.loc["middle", "theirs_ps"] == pytest.approx(165.0)
    assert setup.loc["middle", "difference_ps"] == pytest.approx(expected - 165.0)
    assert setup.loc["middle", "difference_pct"] == pytest.approx(100 * (expected - 165.0) / 165.0)
    # take the corners at theirs, 10 and 50 ps, inside our index
    assert setup.loc["related high, constrained low", "ours_ps"] == pytest.approx(
        bilinear((20, 80), (5, 20), ((-2050, -1960), (-1990, -1900)), 50.0, 10.0))
    assert not setup["extrapolated"].any()
    hold = constraint_rows(sections, "hold", "rise")
    assert hold["ours_ps"].tolist() == pytest.approx([2000.0] * 5)
    assert hold["theirs_ps"].tolist() == pytest.approx([-52.0] * 5)
    assert "## Setup and hold" in compare.render(sections)


def test_constraint_in_one_file_is_missing(tmp_path):
    ours = with_checks(tmp_path, {"setup_rising": [constraint_text("rise", SETUP), constraint_text("fall", SETUP)],
                                  "hold_rising": [constraint_text("rise", flat(2000))]})
    sections = compare.compare(ours, THEIRS, PORTS)
    assert lacking(sections, "din0 clk0 hold_rising fall_constraint") == ("hold", False, True, None)
    assert lacking(sections, "csb0 clk0 setup_rising") == ("setup", False, True, None)
    assert not sections["missing"]["item"].str.startswith("din0 clk0 setup_rising").any()
    only = sections["constraints"][sections["constraints"]["point"] == "only in theirs"]
    assert set(zip(only["pin"], only["check"], only["constraint"])) == {("din0", "hold", "fall"),
                                                                        ("csb0", "setup", None)}
    swapped = compare.compare(THEIRS, ours, PORTS)
    assert lacking(swapped, "din0 clk0 hold_rising fall_constraint") == ("hold", True, False, None)
    assert lacking(swapped, "csb0 clk0 setup_rising") == ("setup", True, False, None)


@pytest.mark.parametrize("setup, hold, sign", [(200, -30, 1), (130, -80, -1)], ids=["ours_larger", "theirs_larger"])
def test_constraint_difference_sign(tmp_path, setup, hold, sign):
    tables = {"setup_rising": [constraint_text(edge, flat(setup)) for edge in ("rise", "fall")],
              "hold_rising": [constraint_text(edge, flat(hold)) for edge in ("rise", "fall")]}
    sections = compare.compare(with_checks(tmp_path, tables), THEIRS, PORTS)
    compared = sections["constraints"][sections["constraints"]["ours_ps"].notna()]
    assert len(compared) == 20
    assert (compared["difference_ps"] * sign > 0).all()
    assert (compared["difference_pct"] * sign > 0).all()
    # divide by the shipped hold's magnitude, 52 ps, so the percentage keeps the difference's sign
    hold_rows = compared[compared["check"] == "hold"]
    assert hold_rows["difference_pct"].tolist() == pytest.approx([100 * (hold + 52) / 52] * 10)
    assert compare.percent(5.0, 0.0) is None


@pytest.mark.parametrize("table, reason", [
    (constraint_text("rise", SETUP[:2]), "2x3 values over a 3x3 index"),
    (constraint_text("rise", SETUP, template="bare_table", index_2=None), "has no index_2"),
    (constraint_text("rise", [("-2100", "early", "-1850")] + list(SETUP[1:])), "cannot read its values"),
], ids=["short", "no_index", "not_number"])
def test_garbled_constraint_fails(tmp_path, table, reason):
    ours = with_checks(tmp_path, {"setup_rising": [table]})
    with pytest.raises(compare.CompareError, match=f"checked.lib: din0 clk0 setup_rising rise_constraint.*{reason}"):
        compare.compare(ours, THEIRS, PORTS)


def test_write_gives_markdown(tmp_path, capsys):
    target = compare.write(OURS, THEIRS, PORTS, tmp_path / "compare.md")
    text = target.read_text()
    assert f"wrote {target}" in capsys.readouterr().out
    assert text.startswith("# ") and "analytical model" in text and "| item | ours | theirs | differs |" in text


def test_missing_file_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="nokit.lib"):
        compare.compare(tmp_path / "nokit.lib", THEIRS, PORTS)


@pytest.mark.parametrize("old, new, reason", [
    ("cell (mini) {", "cell (mini) { pin (broken", "liberty-parser could not read it"),
    (NO_VALUES, "", "cell_rise has no values"),
    ('time_unit : "1ps";', 'time_unit : "1 fortnight";', "time_unit"),
    ("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, kg);", "capacitive_load_unit"),
    ("cell (mini) {", "block (mini) {", "0 cells"),
], ids=["garbled", "no_values", "time_unit", "load_unit", "no_cell"])
def test_unreadable_file_fails(tmp_path, old, new, reason):
    text = OURS.read_text()
    assert old in text
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace(old, new, 1))
    with pytest.raises(compare.CompareError, match=f"broken.lib.*{reason}"):
        compare.compare(broken, THEIRS, PORTS)


def test_shipped_against_itself(sky130):
    ports = (bus("din0", 32) + bus("addr0", 8) + bus("addr1", 8) + ["csb0", "csb1", "web0", "clk0", "clk1"]
             + bus("wmask0", 4) + bus("dout0", 32) + bus("dout1", 32) + ["vdd", "gnd"])
    sections = compare.compare(sky130.macro_liberty, sky130.macro_liberty, ports)
    assert sections["missing"]["item"].tolist() == ["wmask1"]
    assert lacking(sections, "wmask1") == ("bus", True, True, False)
    assert not sections["header"]["differs"].any()
    assert (sections["arcs"]["difference_ps"] == 0).all()
    checks = sections["constraints"]
    assert len(checks) > 0 and (checks["difference_ps"] == 0).all() and not checks["extrapolated"].any()
