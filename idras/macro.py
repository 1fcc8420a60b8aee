"""Reduced macro."""

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from idras import kit as kitmod

NAME = kitmod.MACRO
ROWS = (0, 1)
COLUMNS = (0, 1)
PORTS = (0, 1)
STAGES = 9
FANOUT = 4
BITCELL = kitmod.PORT0_CELLS["bitcell"]
# the accessed cells bring their storage nodes out, so that a deck sets them with a one-level .ic
PROBED = f"{BITCELL}_probed"
STORAGE = ("Q", "Q_bar")
OUTPUT_PINS = {"z", "q", "dout"}
SUPPLY_NETS = {"vdd", "gnd"}
BITLINE_PINS = {"bl", "br", "bl0", "br0", "bl1", "br1", "bl_out", "br_out"}
DEVICE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)(.*)$", re.I)

# each port's own logic, by the first level of its instance path
DOMAINS = {
    0: ("Xcontrol0", "Xrow_address0", "Xcol_address0", "Xdata_dff0", "Xwmask_dff0", "Xbank0/Xport_address0",
        "Xbank0/Xport_data0", "Xbank0/Xcol_address_decoder0"),
    1: ("Xcontrol1", "Xrow_address1", "Xcol_address1", "Xbank0/Xport_address1", "Xbank0/Xport_data1",
        "Xbank0/Xcol_address_decoder1"),
}
CONTROL = {0: "control_logic_rw", 1: "control_logic_r"}
WHOLE = {0: ("Xcontrol0", "Xrow_address0", "Xcol_address0"), 1: ("Xcontrol1", "Xrow_address1", "Xcol_address1")}


@dataclass
class Leaf:
    path: str
    cell: str
    pins: dict[str, str]
    count: int = 1


@dataclass
class Reduced:
    """The reduced macro's leaves, with the nets it ties and the counts it was built from."""
    leaves: list[Leaf]
    ports: tuple[int, ...]
    stages: dict[int, int]
    trim: dict[int, float]
    tied: dict[str, str] = field(default_factory=dict)
    kept: int = 0
    copies: int = 0
    omitted: int = 0
    loads: int = 0


def port_of(path: str) -> int | None:
    for port, heads in DOMAINS.items():
        if any(path == head or path.startswith(head + "/") for head in heads):
            return port
    return None


def bitline_port(net: str) -> int | None:
    """The port whose precharge holds a bitline net; None for any other net."""
    found = re.fullmatch(r"(?:Xbank0/)?(?:Xreplica_bitcell_array/)?r?b?(?:bl|br)([01])_\d+|rbl_bl([01])", net)
    if found is None:
        return None
    return int(found.group(1) or found.group(2))


def node(net: str) -> str:
    """A SPICE node name for a net of the flattened macro."""
    return "_".join(part[1:] if part[:1] in "xX" else part for part in net.split("/"))


def chain(stages: int, name: str = "delay_chain") -> list[str]:
    """A delay_chain of the macro's own form: each stage a pinv_20 with four pinv_20 loads."""
    if stages < 1 or stages % 2 == 0:
        raise kitmod.KitError(f"a delay_chain needs an odd stage count, not {stages}, to keep rbl_bl_delay "
                              "inverted")
    body = [f".SUBCKT {name} in out vdd gnd"]
    for stage in range(stages):
        source = "in" if stage == 0 else f"dout_{stage}"
        target = "out" if stage == stages - 1 else f"dout_{stage + 1}"
        body.append(f"Xdinv{stage} {source} {target} vdd gnd pinv_20")
        body += [f"Xdload_{stage}_{k} {target} n_{stage}_{k} vdd gnd pinv_20" for k in range(FANOUT)]
    return body + [f".ENDS {name}"]


def trim_net(port: int, stages: int) -> str:
    """The chain's first inner node, where the trim capacitor sits; the output for a single stage."""
    return f"Xcontrol{port}/rbl_bl_delay" if stages == 1 else f"Xcontrol{port}/Xdelay_chain/dout_1"


def flat_leaves(known: dict[str, list[str]]) -> list[Leaf]:
    top = known[NAME][0].split()[2:]
    gates: list[tuple[str, str, dict[str, str]]] = []
    kitmod.flatten(known, kitmod.leaf_cells(known), NAME, {pin: pin for pin in top}, "", gates)
    return [Leaf(path, cell, pins) for path, cell, pins in gates]


def seeded(leaf: Leaf, ports: tuple[int, ...]) -> bool:
    """The leaves kept by name: the ports' control and address logic, bit 0's columns and the accessed cells."""
    port = port_of(leaf.path)
    if port is not None and port not in ports:
        return False
    if port is not None and any(leaf.path.startswith(head + "/") for head in WHOLE[port]):
        return True
    nets = set(leaf.pins.values())
    columns = {f"Xbank0/{side}{p}_{c}" for p in PORTS for c in COLUMNS for side in ("bl", "br")}
    replica = {f"rbl_bl{p}" for p in ports}
    if "Xport_data" in leaf.path:
        bitlines = {leaf.pins.get("bl"), leaf.pins.get("br")}
        return bool(bitlines & (columns | replica)) or leaf.pins.get("dout") in {f"dout{p}[0]" for p in ports} \
            or leaf.pins.get("din") == "bank_din0[0]"
    if "Xreplica_bitcell_array" in leaf.path:
        wordlines = {f"Xbank0/wl{p}_{r}" for p in PORTS for r in ROWS} | {f"wl_en{p}" for p in PORTS}
        on_row = bool({leaf.pins["wl0"], leaf.pins["wl1"]} & wordlines)
        in_column = bool(nets & (columns | replica))
        return on_row and in_column
    return False


def reduce(known: dict[str, list[str]], ports: tuple[int, ...] = PORTS) -> Reduced:
    """Keep the seeds and every gate behind their inputs; load each kept net with copies of what was left out."""
    if not ports or any(port not in PORTS for port in ports):
        raise kitmod.KitError(f"the macro has ports {PORTS}, not {ports}")
    leaves = flat_leaves(known)
    drivers: dict[str, int] = {}
    for index, leaf in enumerate(leaves):
        for pin, net in leaf.pins.items():
            if pin.lower() in OUTPUT_PINS:
                if net in drivers:
                    raise kitmod.KitError(f"net {net} has two drivers, {leaves[drivers[net]].path} and {leaf.path}")
                drivers[net] = index

    # keep the seeds and their fan-in
    kept = {index for index, leaf in enumerate(leaves) if seeded(leaf, ports)}
    queue = list(kept)
    while queue:
        leaf = leaves[queue.pop()]
        for pin, net in leaf.pins.items():
            if pin.lower() in OUTPUT_PINS | BITLINE_PINS or net in SUPPLY_NETS:
                continue
            source = drivers.get(net)
            if source is None or source in kept:
                continue
            port = port_of(leaves[source].path)
            if port is None or port in ports:
                kept.add(source)
                queue.append(source)

    # tie the inputs that nothing kept drives
    top = set(known[NAME][0].split()[2:])
    driven = {net for index in kept for pin, net in leaves[index].pins.items()
              if pin.lower() in OUTPUT_PINS | BITLINE_PINS}
    tied: dict[str, str] = {}
    for index in kept:
        for pin, net in leaves[index].pins.items():
            inner = pin.lower() not in OUTPUT_PINS | BITLINE_PINS and net not in SUPPLY_NETS
            if inner and net not in driven and net not in top:
                tied[net] = "gnd"
    for index in kept:
        for pin, net in leaves[index].pins.items():
            if pin.lower() in BITLINE_PINS and bitline_port(net) not in (None, *ports):
                tied[net] = "vdd"
    live = {net for index in kept for net in leaves[index].pins.values()} - set(tied) - SUPPLY_NETS

    # group the omitted loads of live nets
    groups: Counter = Counter()
    for index, leaf in enumerate(leaves):
        if index in kept or not set(leaf.pins.values()) & live:
            continue
        for pin, net in leaf.pins.items():
            if pin.lower() in OUTPUT_PINS and net in live:
                raise kitmod.KitError(f"{leaf.path} drives the kept net {net} but is left out")
        key = tuple((pin, net if net in live or net in SUPPLY_NETS else load_tie(leaf.cell, pin))
                    for pin, net in leaf.pins.items())
        groups[(leaf.cell, key)] += 1

    out = [leaves[index] for index in sorted(kept)]
    for number, ((cell, key), count) in enumerate(sorted(groups.items(), key=lambda item: repr(item[0]))):
        pins = {pin: f"Xload{number}/{pin.lower()}" if net == "private" else net for pin, net in key}
        out.append(Leaf(f"Xload{number}", cell, pins, count))
    return Reduced(out, tuple(ports), {}, {}, tied, len(kept), len(groups), len(leaves) - len(kept),
                   sum(groups.values()))


def load_tie(cell: str, pin: str) -> str:
    """Where a load copy's pin goes when its own net is left out: outputs float, bitlines sit high."""
    lowered = pin.lower()
    if lowered in OUTPUT_PINS or (cell == "write_driver" and lowered in {"bl", "br"}):
        return "private"
    if cell == "sense_amp" and lowered == "br":
        return "gnd"
    return "vdd" if lowered in BITLINE_PINS else "gnd"


def parameter(text: str, name: str, default: float | None = None) -> float:
    found = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text, re.I)
    if found is None:
        if default is None:
            raise kitmod.KitError(f"device parameter {name} missing in '{text.strip()}'")
        return default
    return float(found.group(1))


def pin_widths(known: dict[str, list[str]], cell: str) -> dict[str, float]:
    """Gate width in um that each pin of a leaf cell connects, W times m times mult."""
    pins = known[cell][0].split()[2:]
    widths = {pin.lower(): 0.0 for pin in pins}
    for line in known[cell][1:]:
        match = DEVICE.match(line.strip())
        if match is None:
            continue
        gate, rest = match.group(2).lower(), match.group(6)
        if gate in widths:
            widths[gate] += parameter(rest, "w") * parameter(rest, "m", 1.0) * parameter(rest, "mult", 1.0)
    return widths


def net_widths(leaves: list[Leaf], known: dict[str, list[str]]) -> dict[str, float]:
    """Connected gate width of every net, in um."""
    cache: dict[str, dict[str, float]] = {}
    out: dict[str, float] = {}
    for leaf in leaves:
        if leaf.cell not in cache:
            cache[leaf.cell] = pin_widths(known, leaf.cell)
        for pin, net in leaf.pins.items():
            out[net] = out.get(net, 0.0) + cache[leaf.cell][pin.lower()] * leaf.count
    return out


def device_count(leaves: list[Leaf], known: dict[str, list[str]]) -> Counter:
    """Device instances that ngspice builds, by model, under the names that the rewrite gives them."""
    counts: Counter = Counter()
    for leaf in leaves:
        for line in known[leaf.cell][1:]:
            match = DEVICE.match(line.strip())
            if match:
                counts[match.group(5).replace(*kitmod.ALIAS)] += 1
    return counts


def build(kit: kitmod.Kit, ports: tuple[int, ...] = PORTS, stages: dict[int, int] | None = None,
          trim: dict[int, float] | None = None) -> tuple[Reduced, dict[str, list[str]]]:
    """The reduced macro with each port's delay_chain of the given stages and a trim capacitor in fF."""
    if not ports or any(port not in PORTS for port in ports):
        raise kitmod.KitError(f"the macro has ports {PORTS}, not {ports}")
    known = kitmod.subckts(kitmod._read(kit.macro_spice))
    counts = {port: int((stages or {}).get(port, STAGES)) for port in ports}

    # give each port its own chain
    for port in ports:
        name = f"delay_chain_{port}"
        known[name] = chain(counts[port], name)
        body = known[CONTROL[port]]
        calls = [k for k, line in enumerate(body) if line.split() and line.split()[-1] == "delay_chain"]
        if len(calls) != 1:
            raise kitmod.KitError(f"{CONTROL[port]} calls delay_chain {len(calls)} times, not once")
        body[calls[0]] = " ".join(body[calls[0]].split()[:-1] + [name])
    reduced = reduce(known, ports)
    reduced.stages = counts
    reduced.trim = {port: float((trim or {}).get(port, 0.0)) for port in ports}
    return reduced, known


def render(reduced: Reduced, known: dict[str, list[str]], source: Path) -> list[str]:
    """The reduced macro as a SPICE subckt with the leaf cells it calls."""
    top = known[NAME][0].split()[2:]
    names: dict[str, str] = {}
    for leaf in reduced.leaves:
        for net in leaf.pins.values():
            spice = reduced.tied.get(net) or (net if net in top or net in SUPPLY_NETS else node(net))
            if names.setdefault(net, spice) != spice:
                raise kitmod.KitError(f"net {net} maps to two nodes")
    clashes = Counter(spice for net, spice in names.items() if spice not in SUPPLY_NETS)
    if any(count > 1 for count in clashes.values()):
        raise kitmod.KitError(f"two nets share node {next(n for n, c in clashes.items() if c > 1)}")
    old, new = kitmod.ALIAS
    devices = device_count(reduced.leaves, known)
    count = ", ".join(f"{model} {devices[model]}" for model in sorted(devices))
    header = [
        f"* {NAME}, reduced by idras/macro.py from {source}",
        f"* ports {', '.join(str(p) for p in reduced.ports)}; accessed rows {ROWS[0]} and {ROWS[1]}; bit 0 on columns "
        f"{COLUMNS[0]} and {COLUMNS[1]}",
        "* delay_chain " + ", ".join(f"port {p} {reduced.stages[p]} stages and trim {reduced.trim[p]:g} fF"
                                    for p in reduced.ports),
        f"* {reduced.kept} leaf gates kept and {reduced.omitted} left out, of which {reduced.loads} load the kept nets "
        f"as {reduced.copies} m-multiplied copies; {len(reduced.tied)} nets of left-out drivers tied to a rail",
        f"* devices built: {count}",
        "* dout0[1..31], dout1[1..31] and the other bits' din0 and wmask0 pins are left unconnected",
        f"* rewrite: {old} -> {new}, as in the prepared cells",
        "",
    ]
    lines = [f".subckt {NAME} {' '.join(top)}"]
    probed = False
    for leaf in reduced.leaves:
        cell_pins = known[leaf.cell][0].split()[2:]
        nets = " ".join(names[leaf.pins[pin]] for pin in cell_pins)
        multiplier = f" m={leaf.count}" if leaf.count > 1 else ""
        if leaf.cell == BITCELL and leaf.count == 1:
            storage = " ".join(f"{node(leaf.path)}_{name.lower()}" for name in STORAGE)
            lines.append(f"X{node(leaf.path)} {nets} {storage} {PROBED}")
            probed = True
            continue
        lines.append(f"X{node(leaf.path)} {nets} {leaf.cell}{multiplier}")
    for port, capacitance in reduced.trim.items():
        if capacitance > 0:
            lines.append(f"Ctrim{port} {node(trim_net(port, reduced.stages[port]))} gnd {capacitance:.6g}f")
    lines += [f".ends {NAME}", ""]
    for cell in sorted({leaf.cell for leaf in reduced.leaves}):
        lines += known[cell] + [""]
    if probed:
        body = known[BITCELL]
        lines += [" ".join(body[0].split()[:1] + [PROBED] + body[0].split()[2:] + list(STORAGE))] + body[1:-1] + \
            [f".ENDS {PROBED}", ""]
    return header + kitmod.rewrite(lines)[0]


def write(kit: kitmod.Kit, target: Path, ports: tuple[int, ...] = PORTS, stages: dict[int, int] | None = None,
          trim: dict[int, float] | None = None) -> Path:
    reduced, known = build(kit, ports, stages, trim)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(render(reduced, known, kit.macro_spice)) + "\n")
    return target


def read_leaves(path: Path) -> tuple[list[Leaf], dict[str, list[str]]]:
    """The leaf instances of a written reduced macro, with their multipliers."""
    if not path.is_file():
        raise kitmod.KitError(f"missing reduced macro {path}")
    known = kitmod.subckts(path.read_text().splitlines())
    if NAME not in known:
        raise kitmod.KitError(f"{path} holds no subckt {NAME}")
    leaves = []
    for line in known[NAME][1:]:
        called = kitmod.instance(line)
        if called is None:
            continue
        name, cell, nodes = called
        if cell not in known:
            raise kitmod.KitError(f"{path}: {name} calls {cell}, which it does not define")
        pins = known[cell][0].split()[2:]
        leaves.append(Leaf(name, cell, dict(zip(pins, nodes)), int(parameter(line, "m", 1.0))))
    return leaves, known
