"""Rendering of deck templates, and the layout of their comments."""

import re

import pytest

from idras import decks, readpath

TITLE_LENGTH = 100
LABEL_WORDS = 5
COMMENT_RUN = 3


def test_render_inlines_section_and_sets_stimulus(sky130, prepared):
    text = decks.render(decks.template("iread_dc.sp"), sky130, "tt_mm", 42, 125, {"vdd": 1.6})
    lines = text.splitlines()
    assert lines[1] == ".option seed=42"
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".param vdd=1.6" in lines and ".temp 125" in lines
    assert not any(line.startswith(".lib") for line in lines)
    assert any(line.startswith(".include /") and line.endswith("openram_dp_cell.spice") for line in lines)


def test_render_refuses_unknown_parameter(sky130, prepared):
    with pytest.raises(decks.DeckError, match="vddq"):
        decks.render(decks.template("iread_dc.sp"), sky130, "tt_mm", 1, 27, {"vddq": 1.8})


def test_render_refuses_unbuilt_include(sky130, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include ../nowhere/cell.spice\n.end\n")
    with pytest.raises(decks.DeckError, match="not built"):
        decks.render(deck, sky130, "tt", 1, 27, {})


def test_render_refuses_deck_without_title(sky130, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param vdd=1.8\n.end\n")
    with pytest.raises(decks.DeckError, match="title"):
        decks.render(deck, sky130, "tt", 1, 27, {})


def test_missing_template_fails():
    with pytest.raises(decks.DeckError, match="nodeck.sp"):
        decks.template("nodeck.sp")


def test_option_reads_gmin():
    assert decks.option(decks.template("leak_dc.sp"), "gmin") == 1e-18
    with pytest.raises(decks.DeckError, match="gmin"):
        decks.option(decks.template("iread_dc.sp"), "gmin")


def comment(line: str) -> bool:
    return line.lstrip().startswith("*")


def spice(line: str) -> bool:
    return bool(line.strip()) and not comment(line)


def label(line: str) -> bool:
    return comment(line) and 0 < len(line.lstrip()[1:].split()) <= LABEL_WORDS


def layout_faults(name: str, text: str) -> list[str]:
    """Where a deck breaks the layout: a title line, then SPICE at once, and short comment runs."""
    lines = text.splitlines() + ["", ""]
    faults = []
    if not re.fullmatch(r"\* \S.*", lines[0]) or len(lines[0]) > TITLE_LENGTH:
        faults.append(f"{name}: line 1 is not a title of '* ' and at most {TITLE_LENGTH} characters")
    if not (spice(lines[1]) or (label(lines[1]) and spice(lines[2]))):
        faults.append(f"{name}: line 2 is neither a SPICE line nor a short label over one")
    run, start, plan = 0, 0, False
    for number, line in enumerate(lines[1:], start=2):
        if line.startswith(readpath.PLAN_BEGIN):
            plan = True
        if plan or spice(line):
            run = 0
        elif comment(line):
            run, start = run + 1, start if run else number
            if run == COMMENT_RUN + 1:
                faults.append(f"{name}: more than {COMMENT_RUN} comment lines from line {start}")
        if line.strip() == readpath.PLAN_END:
            plan = False
    return faults


def test_every_deck_has_a_title_and_short_comments():
    paths = sorted(decks.DECKS.glob("*.sp"))
    assert paths
    faults = []
    for path in paths:
        text = path.read_text()
        found = layout_faults(path.name, text)
        count = sum(1 for line in text.splitlines() if comment(line))
        print(f"{path.name}: {count} comment lines, {'fine' if not found else f'{len(found)} faults'}")
        faults += found
    assert not faults, "\n".join(faults)


@pytest.mark.parametrize("text, message", [
    ("*\n.param vdd=1.8\n.end\n", "line 1"),
    ("* " + "t" * TITLE_LENGTH + "\n.param vdd=1.8\n.end\n", "line 1"),
    ("* title\n\n.param vdd=1.8\n.end\n", "line 2"),
    ("* title\n* the circuit of the deck at length\n.param vdd=1.8\n.end\n", "line 2"),
    ("* title\n*\n* circuit\n.param vdd=1.8\n.end\n", "line 2"),
    ("* title\n.param vdd=1.8\n* one\n* two\n\n* three\n* four\nV1 a 0 1\n.end\n", "from line 3"),
    (".control\n  * one\n  * two\n  * three\n  * four\n.endc\n", "from line 2"),
])
def test_layout_check_catches_a_description(text, message):
    print(f"layout check on {text.splitlines()[:2]}")
    assert any(message in fault for fault in layout_faults("deck.sp", text))


def test_layout_check_passes_the_plan_block():
    notes = [f"note {index}" for index in range(COMMENT_RUN + 2)]
    chains = {read: readpath.Chain(stages=2, trim_ff=1.0) for read in readpath.READS}
    text = "* title\n.param vdd=1.8\n" + readpath.block("idras validate --plan", 2, chains, notes) + "\n.end\n"
    print(f"layout check on a plan block with {len(notes)} notes")
    assert layout_faults("deck.sp", text) == []
