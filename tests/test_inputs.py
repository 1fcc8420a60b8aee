"""A corner's inputs: each table parsed once, its digest, and the messages of a missing or garbled table."""

import hashlib
import re
import shutil
from dataclasses import replace

import pytest

from idras import corners, inputs, kit, tables, window

CORNER = "tt_1v80_27C"


@pytest.fixture
def copied(tmp_path, monkeypatch):
    """The committed tables of the corner in a folder of their own."""
    shutil.copytree(tables.MODELS / CORNER, tmp_path / CORNER, ignore=shutil.ignore_patterns("sample"))
    monkeypatch.setattr(tables, "MODELS", tmp_path)
    return tmp_path / CORNER


@pytest.mark.parametrize("resampled", [False, True])
def test_window_check_parses_each_table_once(monkeypatch, resampled):
    # tables sampled afresh take the path through the inputs' sampling errors as well
    parsed = []
    reader = tables.read_frame
    load = inputs.load

    def counted(source, *arguments, **keywords):
        parsed.append(source.name)
        return reader(source, *arguments, **keywords)

    def moved(corner):
        return replace(load(corner), digest="0" * 16)

    monkeypatch.setattr(tables, "read_frame", counted)
    if resampled:
        monkeypatch.setattr(inputs, "load", moved)
    values, _ = window.check()
    print(f"{'resampled' if resampled else 'committed'} tables parsed: {parsed}")
    assert ("standard_error_ps" in values) == resampled
    for name in inputs.READERS:
        assert parsed.count(f"{name}.csv") == 1


def test_corner_is_parsed_once(monkeypatch):
    names = []
    parse = corners.parse

    def counted(name):
        names.append(name)
        return parse(name)

    monkeypatch.setattr(corners, "parse", counted)
    loaded = inputs.load(CORNER)
    inputs.load(loaded.corner)
    print(f"parsed corner names: {names}")
    assert names == [CORNER]


def test_digest_is_the_sha256_of_the_four_tables_in_order():
    digest = hashlib.sha256()
    for name in ("slope", "threshold", "bitcell", "timer"):
        digest.update(tables.path(CORNER, name).read_bytes())
    recorded = re.search(r"inputs sha256 ([0-9a-f]{16})", (kit.REPORT / "window.csv").read_text()).group(1)
    loaded = inputs.load(CORNER)
    print(f"digest {loaded.digest}, by hand {digest.hexdigest()[:16]}, in the report {recorded}")
    assert loaded.digest == digest.hexdigest()[:16] == recorded
    for name in inputs.READERS:
        assert loaded.provenance[name] == tables.path(CORNER, name).read_text().splitlines()[0]


@pytest.mark.parametrize("name", list(inputs.READERS))
def test_missing_table_names_itself(copied, name):
    (copied / f"{name}.csv").unlink()
    with pytest.raises(tables.TableError, match=f"missing table .*{name}.csv"):
        inputs.load(CORNER)


@pytest.mark.parametrize("name, column", [("slope", "mean"), ("threshold", "sigma"), ("bitcell", "mean"),
                                          ("timer", "mean")])
def test_garbled_table_fails_in_its_reader(copied, name, column):
    source = copied / f"{name}.csv"
    lines = source.read_text().splitlines()
    header = lines[1].split(",")
    fields = lines[2].split(",")
    fields[header.index(column)] = "garbled"
    source.write_text("\n".join(lines[:2] + [",".join(fields)] + lines[3:]) + "\n")
    with pytest.raises(tables.TableError, match=f"{name}.csv: garbled {column}"):
        inputs.load(CORNER)


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="unknown corner"):
        inputs.load("nokit_corner")


@pytest.mark.parametrize("ending", ["\r\n", "\r"])
def test_other_line_endings_parse_alike(copied, ending):
    committed = inputs.load(CORNER).slope
    source = copied / "slope.csv"
    source.write_bytes(source.read_text().replace("\n", ending).encode())
    loaded = inputs.load(CORNER)
    print(f"slope table with {ending!r} endings: {len(loaded.slope)} rows, digest {loaded.digest}")
    assert loaded.slope.equals(committed)
