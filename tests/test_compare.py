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
