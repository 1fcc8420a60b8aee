"""The kit's own views of the macro and of the hd cells around it."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from idras import kit as kitmod

UNITS = ("time_unit", "voltage_unit", "current_unit", "resistance_unit", "leakage_power_unit",
         "pulling_resistance_unit")
THRESHOLDS = tuple(f"{kind}_threshold_pct_{edge}" for kind in ("input", "output") for edge in ("rise", "fall")) + \
    tuple(f"slew_{side}_threshold_pct_{edge}" for side in ("lower", "upper") for edge in ("rise", "fall"))
NOMINAL = ("nom_voltage", "nom_temperature", "nom_process")
CLOCK_CELLS = re.compile(r"^sky130_fd_sc_hd__(?:lpflow_)?clk(?:buf|inv)\w*$")
FLOP = "sky130_fd_sc_hd__dfxtp_1"
TIMES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
SCALE = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}


class ShippedError(Exception):
    pass


@dataclass(frozen=True)
class Header:
    """A Liberty's units, thresholds and delay template, as its own text gives them."""
    name: str
    units: dict[str, str]
    capacitive_load_unit: tuple[float, str]
    thresholds: dict[str, float]
    nominal: dict[str, float]
    slews: tuple[float, ...]
    loads: tuple[float, ...]

    @property
    def time_scale(self) -> float:
        """Seconds in one of the Liberty's time units."""
        return unit_scale(self.units["time_unit"])

    @property
    def capacitance_scale(self) -> float:
        """Farads in one of the Liberty's capacitance units."""
        count, unit = self.capacitive_load_unit
        return count * SCALE[unit.lower()]


def unit_scale(text: str) -> float:
    found = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-zA-Z]+)\s*", str(text))
    if found is None or found.group(2).lower() not in TIMES:
        raise ShippedError(f"'{text}' is not a time unit")
    return float(found.group(1)) * TIMES[found.group(2).lower()]


def parse(path: Path):
    if not path.is_file():
        raise ShippedError(f"missing Liberty {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise ShippedError(f"{path}: liberty-parser could not read it: {error}") from None


def attribute(group, name: str, where: str):
    value = group[name]
    if value is None:
        raise ShippedError(f"{where} has no {name}")
    return value


def header(path: Path) -> Header:
    """Units, thresholds, nominal conditions and the delay template's index of a Liberty."""
    library = parse(path)
    where = f"{path.name}"
    units = {name: str(attribute(library, name, where)).strip('"') for name in UNITS}
    unit_scale(units["time_unit"])
    load_unit = [str(part).strip('"') for part in attribute(library, "capacitive_load_unit", where)]
    if len(load_unit) != 2 or str(load_unit[1]).lower() not in SCALE:
        raise ShippedError(f"{where}: capacitive_load_unit {load_unit} is not a count and a unit")
    thresholds = {name: float(attribute(library, name, where)) for name in THRESHOLDS}
    nominal = {name: float(attribute(library, name, where)) for name in NOMINAL}
    templates = [group for group in library.get_groups("lu_table_template")
                 if attribute(group, "variable_1", where) == "input_net_transition"
                 and group["variable_2"] == "total_output_net_capacitance"]
    if len(templates) != 1:
        raise ShippedError(f"{where} has {len(templates)} delay templates over input_net_transition and "
                           "total_output_net_capacitance, not one")
    slews = tuple(float(v) for v in templates[0].get_array("index_1")[0])
    loads = tuple(float(v) for v in templates[0].get_array("index_2")[0])
    if list(slews) != sorted(set(slews)) or list(loads) != sorted(set(loads)):
        raise ShippedError(f"{where}: the delay template's index does not rise")
    return Header(str(library.args[0]), units, (float(load_unit[0]), str(load_unit[1])), thresholds, nominal,
                  slews, loads)


def cells(library) -> dict[str, object]:
    return {str(group.args[0]).strip('"'): group for group in library.get_groups("cell")}


def scales(library, where: str) -> tuple[float, float]:
    """Seconds and farads in a Liberty's time and capacitance units."""
    count, unit = [str(part).strip('"') for part in attribute(library, "capacitive_load_unit", where)]
    if unit.lower() not in SCALE:
        raise ShippedError(f"{where}: capacitive_load_unit {unit} is not a capacitance")
    return unit_scale(str(attribute(library, "time_unit", where)).strip('"')), float(count) * SCALE[unit.lower()]


def hd_figures(path: Path) -> dict[str, float | str]:
    """What the hd tt Liberty gives the macro's index: its slowest clock edge at the largest load and one flop's D
    pin, in ps and fF."""
    library = parse(path)
    time_scale, capacitance_scale = scales(library, path.name)
    edge, cell = slowest_clock_edge(library, path.name)
    return {"clock_edge_ps": edge * time_scale * 1e12, "clock_cell": cell,
            "d_pin_ff": pin_capacitance(library, path.name) * capacitance_scale * 1e15}


def slowest_clock_edge(library, where: str) -> tuple[float, str]:
    """The slowest output transition that an hd clock buffer or inverter gives at the last load of its table, in the
    Liberty's time unit, with the cell's name."""
    worst, name = 0.0, ""
    for cell, group in cells(library).items():
        if not CLOCK_CELLS.match(cell):
            continue
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for kind in ("rise_transition", "fall_transition"):
                    for table in timing.get_groups(kind):
                        values = np.asarray(table.get_array("values"), dtype=float)
                        if values[:, -1].max() > worst:
                            worst, name = float(values[:, -1].max()), cell
    if not name:
        raise ShippedError(f"{where} holds no clock buffer with a transition table")
    return worst, name


def pin_capacitance(library, where: str, cell: str = FLOP, pin: str = "D") -> float:
    """An input pin's capacitance in the Liberty's unit."""
    found = cells(library).get(cell)
    if found is None:
        raise ShippedError(f"{where} has no cell {cell}")
    for group in found.get_groups("pin"):
        if str(group.args[0]).strip('"') == pin:
            return float(attribute(group, "capacitance", f"{cell}/{pin}"))
    raise ShippedError(f"{where}: {cell} has no pin {pin}")


def lef_size(path: Path, macro: str = kitmod.MACRO) -> tuple[float, float]:
    """A LEF macro's SIZE in um."""
    if not path.is_file():
        raise ShippedError(f"missing LEF {path}")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            if len(words) < 4 or words[2] != "BY":
                raise ShippedError(f"{path.name}: garbled SIZE line '{line.strip()}'")
            return float(words[1]), float(words[3])
        elif inside and words[:2] == ["END", macro]:
            break
    raise ShippedError(f"{path.name} gives no SIZE for {macro}")
