"""Cell preparation against the kit files, parsed here on their own."""

import pytest

from idras import kit

ALIAS_OLD = "sky130_fd_pr__special_pfet_pass"
ALIAS_NEW = "sky130_fd_pr__special_pfet_latch"


def devices_by_subckt(path):
    """Device lines of every subckt: name -> [(instance, nets, model, w, l)]."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found, current = {}, None
    for raw in lines:
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".subckt"):
            current = line.split()[1]
            found[current] = []
        elif lower.startswith(".ends"):
            current = None
        elif current and line[:1] in ("X", "x", "M", "m"):
            words = line.split()
            model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            sizes = {w.split("=")[0].lower(): w.split("=")[1] for w in words if "=" in w}
            width, length = (float(sizes[key].rstrip("u")) if key in sizes else None for key in "wl")
            found[current].append((words[0], tuple(words[1:5]), model, width, length))
    return found


def test_prepared_devices_equal_kit(sky130, prepared):
    print("comparing every prepared device with the kit files")
    kit_devices = {**devices_by_subckt(sky130.macro_spice), **devices_by_subckt(sky130.hd_spice)}
    compared = 0
    for path in sorted(prepared.glob("*.spice")):
        for subckt, devices in devices_by_subckt(path).items():
            expected = [(name, nets, ALIAS_NEW if model == ALIAS_OLD else model, w, l)
                        for name, nets, model, w, l in kit_devices[subckt]]
            assert devices == expected, f"{path.name}: subckt {subckt} differs from the kit file"
            compared += len(devices)
    print(f"{compared} devices equal the kit files")
    assert compared > 0


def test_alias_rewrite_stated_in_every_header(prepared):
    for path in prepared.glob("*.spice"):
        text = path.read_text()
        assert f"rewrite: {ALIAS_OLD} -> {ALIAS_NEW}" in text.splitlines()[1]
        assert ALIAS_OLD not in "\n".join(text.splitlines()[5:])


def test_port1_twins_equal_port0(prepared):
    for port0, port1 in kit.PORT1_TWINS.items():
        first = devices_by_subckt(prepared / f"{port0}.spice")[port0]
        second = devices_by_subckt(prepared / f"{port1}.spice")[port1]
        print(f"{port0} against {port1}: {len(first)} devices")
        assert first == second and first


def test_wordline_driver_carries_its_callees(prepared):
    subckts = devices_by_subckt(prepared / "wordline_driver.spice")
    assert {"nand2_dec", "pinv_dec_0", "wordline_driver"} <= set(subckts)


def test_unknown_kit_stops_with_its_name():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.open_kit("nokit")


def test_missing_subckt_stops_with_its_name(sky130, tmp_path):
    with pytest.raises(kit.KitError, match="no_such_cell"):
        kit.prepare_cell(sky130, "no_such_cell", tmp_path)


def test_missing_kit_file_stops_with_its_path(tmp_path):
    empty = kit.Kit("sky130A", tmp_path)
    with pytest.raises(kit.KitError, match=str(tmp_path)):
        kit.prepare_cell(empty, "sense_amp", tmp_path)


def test_sections_switch_mismatch(sky130):
    assert ".param MC_MM_SWITCH=1" in kit.section_lines(sky130, "tt_mm")
    assert ".param MC_MM_SWITCH=0" in kit.section_lines(sky130, "tt")
    includes = [line for line in kit.section_lines(sky130, "tt_mm") if line.startswith(".include")]
    assert len(includes) == 13


def test_missing_section_fails(sky130):
    with pytest.raises(kit.KitError, match="zz_mm"):
        kit.section_lines(sky130, "zz_mm")
