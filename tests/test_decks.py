"""Rendering of deck templates."""

import pytest

from idras import decks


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
