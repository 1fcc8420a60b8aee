"""Reduced macro: kept gates, load copies net by net, chain and trim, and refused netlists."""

import pytest

from idras import kit, macro

# gate widths in um, read from the kit's subckts: nand2_dec's B pin (pfet 1.12, nfet 0.74), a dummy cell's wl0
# (two latch nfets of 0.21), a replica cell's wl0 (two latch nfets of 0.21 and a 0.14 pass pfet)
NAND2_DEC_B = 1.12 + 0.74
DUMMY_WL0 = 2 * 0.21
REPLICA_WL0 = 2 * 0.21 + 0.14


@pytest.fixture(scope="module")
def sky130():
    try:
        return kit.open_kit()
    except kit.KitError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def full(sky130):
    known = kit.subckts(kit._read(sky130.macro_spice))
    leaves = macro.flat_leaves(known)
    return known, leaves, macro.net_widths(leaves, known)


@pytest.fixture(scope="module")
def written(sky130, tmp_path_factory):
    path = macro.write(sky130, tmp_path_factory.mktemp("macro") / "reduced.spice")
    return path, *macro.read_leaves(path)


def test_every_kept_net_carries_the_full_macros_gate_width(sky130, full, written):
    known, _, widths = full
    reduced, _ = macro.build(sky130)
    _, leaves, written_known = written
    spice = {macro.node(net): net for leaf in reduced.leaves for net in leaf.pins.values()}
    held = macro.net_widths(leaves, written_known)
    compared = 0
    for node, width in held.items():
        net = spice.get(node, node)
        if node in macro.SUPPLY_NETS or net.startswith("Xload") or net not in widths:
            continue
        assert width == pytest.approx(widths[net], abs=1e-9), net
        compared += 1
    print(f"compared {compared} nets with the full macro")
    assert compared >= 250
    for net in ("wl_en0", "s_en0", "w_en0", "p_en_bar0", "clk_buf0", "Xbank0/sel0_0", "Xbank0/wl0_0",
                "Xbank0/Xport_address0/Xrow_decoder/out_0", "wl_en1", "s_en1", "p_en_bar1", "clk_buf1"):
        assert macro.node(net) in held or net in held, net


def test_wordline_enable_width_by_hand(full, written):
    _, leaves, known = written
    hand = 128 * NAND2_DEC_B + 64 * DUMMY_WL0 + REPLICA_WL0 + DUMMY_WL0
    assert hand == pytest.approx(265.94)
    assert full[2]["wl_en0"] == pytest.approx(hand)
    assert macro.net_widths(leaves, known)["wl_en0"] == pytest.approx(hand)


def test_reduced_macro_keeps_the_name_and_every_port(sky130, written):
    path, _, known = written
    full_ports = kit.subckts(kit._read(sky130.macro_spice))[macro.NAME][0].split()[2:]
    assert known[macro.NAME][0].split()[2:] == full_ports
    assert len(full_ports) == 123


def test_device_count_matches_the_written_leaves(sky130, written):
    path, leaves, known = written
    counted = macro.device_count(leaves, known)
    header = next(line for line in path.read_text().splitlines() if line.startswith("* devices built:"))
    for model, count in counted.items():
        assert f"{model} {count}" in header
    assert counted["sky130_fd_pr__nfet_01v8"] + counted["sky130_fd_pr__pfet_01v8"] > 1000


def test_port_alone_holds_no_logic_of_the_other_port(sky130):
    reduced, _ = macro.build(sky130, (0,))
    assert not [leaf for leaf in reduced.leaves if macro.port_of(leaf.path) == 1]
    assert reduced.tied["wl_en1"] == "gnd"
    assert reduced.tied["Xbank0/bl1_0"] == "vdd"
    with pytest.raises(kit.KitError, match="ports"):
        macro.build(sky130, (2,))


def test_chain_takes_odd_stage_counts_only():
    body = macro.chain(3)
    assert sum(line.startswith("Xdinv") for line in body) == 3
    assert sum(line.startswith("Xdload") for line in body) == 3 * macro.FANOUT
    assert next(line for line in body if line.startswith("Xdinv2 ")).split()[2] == "out"
    for stages in (0, 2):
        with pytest.raises(kit.KitError, match="odd"):
            macro.chain(stages)


def test_trim_capacitor_sits_on_the_chains_first_inner_node(sky130, tmp_path):
    path = macro.write(sky130, tmp_path / "trimmed.spice", stages={0: 3, 1: 5}, trim={0: 4.5, 1: 0.0})
    text = path.read_text()
    assert "Ctrim0 control0_delay_chain_dout_1 gnd 4.5f" in text
    assert "Ctrim1" not in text
    assert "port 0 3 stages and trim 4.5 fF, port 1 5 stages and trim 0 fF" in text
    single = macro.write(sky130, tmp_path / "single.spice", stages={0: 1, 1: 1}, trim={0: 1.0, 1: 2.0}).read_text()
    assert "Ctrim1 control1_rbl_bl_delay gnd 2f" in single


def test_two_drivers_of_one_net_fail():
    known = {
        macro.NAME: [f".subckt {macro.NAME} a b z vdd gnd", "X1 a z vdd gnd inv", "X2 b z vdd gnd inv", ".ends"],
        "inv": [".subckt inv A Z vdd gnd", "X1 Z A vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15", ".ends"],
    }
    with pytest.raises(kit.KitError, match="two drivers"):
        macro.reduce(known)


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        macro.read_leaves(tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(f".subckt {macro.NAME} a vdd gnd\nX1 a vdd gnd nocell\n.ends\n")
    with pytest.raises(kit.KitError, match="nocell"):
        macro.read_leaves(garbled)
    garbled.write_text(".subckt other a\n.ends\n")
    with pytest.raises(kit.KitError, match="no subckt"):
        macro.read_leaves(garbled)


def test_device_width_needs_its_w():
    with pytest.raises(kit.KitError, match="w missing"):
        macro.parameter(" l=0.15 m=1", "w")
    assert macro.parameter(" W=3 L=0.15 m=2 mult=1", "w") * macro.parameter(" m=2", "m") == 6
