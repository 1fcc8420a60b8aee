"""Macro input capacitance."""

import re
from pathlib import Path

import pandas as pd

from idras import access, arcs, kit as kitmod, macro, runs, tables

STUDY = "pins"
CORNER = access.CORNER
TEMPLATE = "macro_pins.sp"
EDGES = ("rise", "fall")
COLUMNS = ["pin", "edge", "value"]
# gate oxide of nfet_01v8 and pfet_01v8 (toxe 4.148 nm), as a hand calculation takes it
OXIDE_FF_PER_UM2 = 3.9 * 8.854e-12 / 4.148e-9 * 1e3


def measured_pins() -> list[str]:
    """The inputs that the deck drives, by the deck's node names."""
    text = (arcs.decks.DECKS / TEMPLATE).read_text()
    return re.findall(r"^\.meas tran (\w+)_rise_ff ", text, re.M)


def figures() -> list[str]:
    return [f"{pin}_{edge}_ff" for pin in measured_pins() for edge in EDGES]


def port_name(pin: str) -> str:
    """The macro port of a deck node: addr0_3 is addr0[3]."""
    found = re.fullmatch(r"([a-z]+\d)_(\d+)", pin)
    return f"{found.group(1)}[{found.group(2)}]" if found else pin


def study(kit: kitmod.Kit | None = None) -> Path:
    """Each input's rising and falling charge over VDD on the reduced macro at the window."""
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)
    access.prepare(kit)
    print(f"pins study at {CORNER.name}: {len(measured_pins())} inputs", flush=True)
    values = runs.run_deck(runs.RUNS / STUDY / CORNER.name / "nominal", arcs.render(kit, {}, TEMPLATE), figures())
    rows = [{"pin": port_name(pin), "edge": edge, "value": values[f"{pin}_{edge}_ff"]}
            for pin in measured_pins() for edge in EDGES]
    for row in rows:
        if not row["value"] > 0:
            raise runs.StudyError(f"{row['pin']} drew {row['value']:.3g} fF on its {row['edge']}, not a positive "
                                  "charge")
    provenance = (f"made by: idras characterise pins; a nominal run, no mismatch samples, of decks/{TEMPLATE} on "
                  f"the reduced macro at the window, from {CORNER.process} at {CORNER.vdd:g} V and {CORNER.temp:g} C; "
                  f"fF, charge over VDD; kit {kit.name}")
    target = tables.path(CORNER.name, STUDY)
    tables.write(target, provenance, rows, COLUMNS)
    print(f"wrote {tables.shown(target)}", flush=True)
    return target


def read(source: Path | None = None, text: str | None = None) -> pd.DataFrame:
    source = source or tables.path(CORNER.name, STUDY)
    frame = tables.read_frame(source, COLUMNS, ["value"], text, keys=("pin", "edge"), words=("pin", "edge"))
    pins = {port_name(pin) for pin in measured_pins()}
    missing = [(pin, edge) for pin in sorted(pins) for edge in EDGES if (pin, edge) not in frame.index]
    if missing:
        raise tables.TableError(f"{source}: lacks {missing[0][0]} {missing[0][1]}")
    return frame


def gate_area(path: Path, port: str) -> float:
    """Gate area in um^2 (W times L times m, over every multiplier) of the devices whose gate a macro port drives
    directly, in a written reduced macro."""
    leaves, known = macro.read_leaves(path)
    area = 0.0
    for leaf in leaves:
        pins = [pin for pin, net in leaf.pins.items() if net == port]
        if not pins:
            continue
        for line in known[leaf.cell][1:]:
            found = macro.DEVICE.match(line.strip())
            if found and found.group(2).lower() in {pin.lower() for pin in pins}:
                rest = found.group(6)
                area += (macro.parameter(rest, "w") * macro.parameter(rest, "l") * macro.parameter(rest, "m", 1.0)
                         * macro.parameter(rest, "mult", 1.0) * leaf.count)
    if area == 0:
        raise kitmod.KitError(f"no device gate sits on {port} in {path}")
    return area


def hand_capacitance(path: Path, port: str) -> float:
    """A port's capacitance in fF from its gate area alone."""
    return gate_area(path, port) * OXIDE_FF_PER_UM2
