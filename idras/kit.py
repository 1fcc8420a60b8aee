"""Kit access and cell preparation."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
REPORT = ROOT / "report"
CELLS_DIR = BUILD / "cells"

MACRO = "sram_1rw1r_32_256_8_sky130"

# port 0 read path, by netlist name
PORT0_CELLS = {
    "bitcell": "sky130_fd_bd_sram__openram_dp_cell",
    "sense_amp": "sense_amp",
    "precharge": "precharge_0",
    "column_mux": "single_level_column_mux",
    "wordline_driver": "wordline_driver",
}
PORT1_TWINS = {"precharge_0": "precharge_1", "single_level_column_mux": "single_level_column_mux_0"}
TIMER_CELLS = {
    "stage": "sky130_fd_sc_hd__inv_1",
    "clock_driver": "sky130_fd_sc_hd__clkinv_2",
    "enable_driver": "sky130_fd_sc_hd__buf_4",
    "launch": "sky130_fd_sc_hd__dfxtp_1",
}
REPLICA_CELLS = {
    "replica": "sky130_fd_bd_sram__openram_dp_cell_replica",
    "dummy": "sky130_fd_bd_sram__openram_dp_cell_dummy",
    "chain": "delay_chain",
    "sense_enable": "pand3_0",
    "delay_inverter": "pinv_0",
    "precharge_nand": "pnand2_1",
}

# ngspice 45 refuses the legacy wrapper ("Too many parameters for subcircuit type")
ALIAS = ("sky130_fd_pr__special_pfet_pass", "sky130_fd_pr__special_pfet_latch")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def macro_spice(self) -> Path:
        return self.root / "libs.ref" / "sky130_sram_macros" / "spice" / f"{MACRO}.spice"

    @property
    def hd_spice(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

    @property
    def macro_liberty(self) -> Path:
        """The shipped macro Liberty at tt, 1.8 V and 25 C."""
        return self.root / "libs.ref" / "sky130_sram_macros" / "lib" / f"{MACRO}_TT_1p8V_25C.lib"

    @property
    def macro_lef(self) -> Path:
        return self.root / "libs.ref" / "sky130_sram_macros" / "lef" / f"{MACRO}.lef"

    @property
    def hd_liberty(self) -> Path:
        """The hd Liberty at tt, 1.8 V and 25 C."""
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


KITS = ("sky130A",)


def open_kit(name: str = "sky130A") -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': IDRAS knows {', '.join(KITS)}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit '{name}' is not installed: no folder {root}")
    return Kit(name, root)


def _read(path: Path) -> list[str]:
    if not path.is_file():
        raise KitError(f"missing kit file {path}")
    return path.read_text().splitlines()


def section_lines(kit: Kit, section: str) -> list[str]:
    """The .param and .include lines of one section of the combined model file, with absolute paths."""
    lines = _read(kit.models)
    start = re.compile(rf"^\.lib\s+{re.escape(section)}\s*$", re.I)
    end = re.compile(rf"^\.endl\s+{re.escape(section)}\s*$", re.I)
    body, inside = [], False
    for line in lines:
        if start.match(line.strip()):
            inside = True
            continue
        if inside and end.match(line.strip()):
            break
        if inside:
            body.append(line)
    else:
        raise KitError(f"section '{section}' not found in {kit.models}")
    base = kit.models.parent
    out = []
    for line in body:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = re.match(r"^\.include\s+\"?([^\"\s]+)\"?", stripped, re.I)
        if match:
            path = (base / match.group(1)).resolve()
            if not path.is_file():
                raise KitError(f"section '{section}' includes a missing file {path}")
            out.append(f".include {path}")
        else:
            out.append(stripped)
    return out


def subckts(lines: list[str]) -> dict[str, list[str]]:
    """Subcircuit bodies of a netlist by name, continuation lines joined."""
    joined: list[str] = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    found: dict[str, list[str]] = {}
    name = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            found[name] = [line]
        elif name is not None:
            found[name].append(line)
            if head == ".ends":
                name = None
    return found


def _called(body: list[str], known: dict[str, list[str]]) -> list[str]:
    calls = []
    for line in body[1:]:
        called = instance(line)
        if called is not None and called[1] in known and called[1] not in calls:
            calls.append(called[1])
    return calls


def extract(lines: list[str], name: str, source: Path) -> list[str]:
    """One subckt and every subckt it calls, callees first."""
    known = subckts(lines)
    if name not in known:
        raise KitError(f"subckt '{name}' not found in {source}")
    order: list[str] = []

    def visit(cell: str) -> None:
        for callee in _called(known[cell], known):
            visit(callee)
        if cell not in order:
            order.append(cell)

    visit(name)
    text = []
    for cell in order:
        text.extend(known[cell])
        text.append("")
    return text


def leaf_cells(known: dict[str, list[str]]) -> set[str]:
    """Subckts that hold devices only."""
    return {name for name, body in known.items() if not _called(body, known)}


def instance(line: str) -> tuple[str, str, list[str]] | None:
    """An X line's name, the subckt it calls and its nodes; None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    positional = [w for w in words[1:] if "=" not in w]
    return words[0], positional[-1], positional[:-1]


def flatten(known: dict[str, list[str]], leaves: set[str], cell: str, nets: dict[str, str], prefix: str,
            gates: list[tuple[str, str, dict[str, str]]]) -> None:
    """Every leaf gate under cell, with its pins on the top's net names."""
    for line in known[cell][1:]:
        called = instance(line)
        if called is None or called[1] not in known:
            continue
        name, target, connected = called
        pins = known[target][0].split()[2:]
        if len(pins) != len(connected):
            raise KitError(f"instance {name} of {target} in {cell} connects {len(connected)} of {len(pins)} pins")
        local = {pin: nets.get(net, f"{prefix}{net}") for pin, net in zip(pins, connected)}
        path = f"{prefix}{name}/"
        if target in leaves:
            gates.append((path.rstrip("/"), target, local))
        else:
            flatten(known, leaves, target, local, path, gates)


def rewrite(text: list[str]) -> tuple[list[str], int]:
    old, new = ALIAS
    count = sum(line.count(old) for line in text)
    return [line.replace(old, new) for line in text], count


def prepare_cell(kit: Kit, name: str, out_dir: Path = CELLS_DIR) -> Path:
    source = kit.hd_spice if name.startswith("sky130_fd_sc_hd__") else kit.macro_spice
    text, count = rewrite(extract(_read(source), name, source))
    old, new = ALIAS
    header = [
        f"* {name}, taken by kit.py from {source}",
        f"* rewrite: {old} -> {new} ({count} devices)",
        "* The kit's model file names the alias the old name of the latch device, and ngspice 45",
        "* refuses the alias wrapper. No other line differs from the kit file.",
        "",
    ]
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.spice"
    path.write_text("\n".join(header + text) + "\n")
    return path


def prepare_all(kit: Kit, out_dir: Path = CELLS_DIR) -> list[Path]:
    names = (list(PORT0_CELLS.values()) + list(PORT1_TWINS.values()) + list(TIMER_CELLS.values())
             + list(REPLICA_CELLS.values()))
    return [prepare_cell(kit, name, out_dir) for name in names]


if __name__ == "__main__":
    for prepared in prepare_all(open_kit()):
        print(f"prepared {prepared.relative_to(ROOT)}")
