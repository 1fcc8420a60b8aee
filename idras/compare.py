"""The project's macro Liberty beside the kit's shipped one."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from liberty.parser import parse_liberty

from idras import arcs, shipped, tables

TRANSITION = "input_net_transition"
LOAD = "total_output_net_capacitance"
RELATED = "related_pin_transition"
CONSTRAINED = "constrained_pin_transition"
DELAY_TABLES = arcs.TABLES
ACCESS_TABLES = ("cell_rise", "cell_fall")
CYCLE_TYPES = ("minimum_period", "min_pulse_width")
CHECK_TYPES = ("setup_rising", "hold_rising")
EDGES = ("rise", "fall")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
TIME_UNITS = {"s", "ms", "us", "ns", "ps", "fs"}
LOAD_UNITS = {"nf", "pf", "ff"}
TYPE_FIELDS = ("bit_width", "bit_from", "bit_to", "downto")
MEMORY_FIELDS = ("address_width", "word_width")
PORT_GROUPS = ("pin", "bus", "pg_pin")
BIT = re.compile(r"(\w+)\[(\d+)\]")
COLUMNS = {
    "header": ["item", "ours", "theirs", "differs"],
    "pins": ["name", "ours_kind", "theirs_kind", "ours_direction", "theirs_direction", "ours_width", "theirs_width",
             "netlist_width", "differs"],
    "arcs": ["pin", "related_pin", "table", "ours_edge", "theirs_edge", "point", "slew_ps", "load_ff", "ours_ps",
             "theirs_ps", "difference_ps", "difference_pct", "extrapolated"],
    "constraints": ["pin", "related_pin", "check", "constraint", "point", "related_ps", "constrained_ps", "ours_ps",
                    "theirs_ps", "difference_ps", "difference_pct", "extrapolated"],
    "cycle": ["pin", "timing_type", "edge", "ours_ps", "theirs_ps", "difference_ps", "difference_pct"],
    "capacitance": ["name", "quantity", "ours_ff", "theirs_ff", "ratio"],
    "missing": ["item", "kind", "in_ours", "in_theirs", "in_netlist"],
}
TITLES = {"header": "Header", "pins": "Pins and buses", "arcs": "Arcs", "constraints": "Setup and hold",
          "cycle": "Cycle", "capacitance": "Capacitance", "missing": "Lacking items"}


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    """A table in ps, its rows over index_1 and its columns over index_2: transition in ps and load in fF for a
    delay, related and constrained transition in ps for a setup or hold check."""
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: np.ndarray


@dataclass(frozen=True)
class Port:
    name: str
    kind: str
    direction: str | None
    width: int
    group: object


@dataclass(frozen=True)
class Liberty:
    """One file's library and cell with its ps per time unit and fF per capacitance unit."""
    path: Path
    library: object
    cell: object
    time_ps: float
    load_ff: float
    load_unit: str
    ports: dict[str, Port]


def text(value) -> str | None:
    return None if value is None else str(value).strip().strip('"')


def number(value) -> float | str | None:
    if value is None:
        return None
    try:
        return float(text(value))
    except ValueError:
        return text(value)


def read(path: Path) -> Liberty:
    """A Liberty's one cell, its ports and its units; anything it cannot read raises CompareError."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"missing Liberty {path}")
    # parse the whole file
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CompareError(f"{path}: liberty-parser could not read it: {error}") from None
    if library is None or getattr(library, "group_name", None) != "library":
        raise CompareError(f"{path} holds no library group")
    # find its one cell
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise CompareError(f"{path} holds {len(cells)} cells, not one")
    time_ps = time_scale(library, path)
    load_ff, load_unit = load_scale(library, path)
    return Liberty(path, library, cells[0], time_ps, load_ff, load_unit, read_ports(library, cells[0], path))


def time_scale(library, path: Path) -> float:
    unit = text(library["time_unit"])
    if unit is None:
        raise CompareError(f"{path} has no time_unit")
    try:
        scale = shipped.unit_scale(unit)
    except shipped.ShippedError:
        raise CompareError(f"{path}: cannot read time_unit '{unit}'") from None
    if re.sub(r"[\d.\s]", "", unit).lower() not in TIME_UNITS:
        raise CompareError(f"{path}: time_unit '{unit}' is not a time")
    return scale * 1e12


def load_scale(library, path: Path) -> tuple[float, str]:
    found = library["capacitive_load_unit"]
    if not isinstance(found, list) or len(found) != 2 or text(found[1]).lower() not in LOAD_UNITS:
        raise CompareError(f"{path}: cannot read capacitive_load_unit {found}")
    try:
        count = float(text(found[0]))
    except ValueError:
        raise CompareError(f"{path}: cannot read capacitive_load_unit {found}") from None
    return count * shipped.SCALE[text(found[1]).lower()] * 1e15, f"{count:g} {text(found[1])}"


def read_ports(library, cell, path: Path) -> dict[str, Port]:
    types = {text(group.args[0]): group for group in library.get_groups("type") if group.args}
    ports = {}
    for group in cell.groups:
        if group.group_name not in PORT_GROUPS:
            continue
        if not group.args:
            raise CompareError(f"{path}: a {group.group_name} group has no name")
        name = text(group.args[0])
        width = 1
        if group.group_name == "bus":
            kind = text(group["bus_type"])
            if kind not in types:
                raise CompareError(f"{path}: bus {name} has bus_type {kind}, which the library does not declare")
            width = type_width(types[kind], f"{path}: type {kind}")
        direction = text(group["pg_type"] if group.group_name == "pg_pin" else group["direction"])
        ports[name] = Port(name, group.group_name, direction, width, group)
    return ports


def type_width(group, where: str) -> int:
    if group["bit_width"] is not None:
        return int(float(text(group["bit_width"])))
    if group["bit_from"] is None or group["bit_to"] is None:
        raise CompareError(f"{where} gives neither bit_width nor bit_from and bit_to")
    return abs(int(float(text(group["bit_from"]))) - int(float(text(group["bit_to"])))) + 1


def timings(group) -> list:
    """A pin's timing groups, and a bus's with those of the pins inside it."""
    found = list(group.get_groups("timing"))
    for pin in group.get_groups("pin"):
        found += pin.get_groups("timing")
    return found


def timing_key(timing) -> tuple[str, str]:
    return text(timing["related_pin"]) or "", text(timing["timing_type"]) or "combinational"


def values_of(group, where: str) -> np.ndarray:
    if "values" not in group:
        raise CompareError(f"{where} has no values")
    try:
        values = np.atleast_2d(np.asarray(group.get_array("values"), dtype=float))
    except Exception as error:
        raise CompareError(f"{where}: cannot read its values: {error}") from None
    if values.size == 0 or not np.isfinite(values).all():
        raise CompareError(f"{where}: its values are empty or not numbers")
    return values


def index_of(group, name: str, where: str) -> tuple[float, ...]:
    try:
        found = np.asarray(group.get_array(name), dtype=float).ravel()
    except Exception as error:
        raise CompareError(f"{where}: cannot read {name}: {error}") from None
    if found.size == 0 or list(found) != sorted(set(found)):
        raise CompareError(f"{where}: {name} is empty or does not rise")
    return tuple(float(v) for v in found)


def two_axis_table(liberty: Liberty, group, where: str, axes: tuple[str, str], scales: tuple[float, float]) -> Table:
    """A table in ps with its rows over the first axis, each index in ps or fF by its scale; its index its own or
    its template's."""
    values = values_of(group, where)
    template_name = text(group.args[0]) if group.args else "scalar"
    if template_name == "scalar":
        if values.shape != (1, 1):
            raise CompareError(f"{where}: a scalar table holds {values.size} values")
        return Table((0.0,), (0.0,), values * liberty.time_ps)
    templates = liberty.library.get_groups("lu_table_template")
    template = next((t for t in templates if t.args and text(t.args[0]) == template_name), None)
    variables = (text(template["variable_1"]), text(template["variable_2"])) if template else axes
    indexes = []
    for k in (1, 2):
        source = group if f"index_{k}" in group else template
        if source is None or f"index_{k}" not in source:
            raise CompareError(f"{where} has no index_{k}, neither its own nor from a template {template_name}")
        indexes.append(index_of(source, f"index_{k}", where))
    # turn a table over the axes in reverse round, so that rows run over the first axis
    if variables == axes[::-1]:
        variables, indexes, values = axes, indexes[::-1], values.T
    if variables != axes:
        raise CompareError(f"{where}: template {template_name} runs over {variables}, not {axes[0]} and {axes[1]}")
    if values.shape != (len(indexes[0]), len(indexes[1])):
        raise CompareError(f"{where}: {values.shape[0]}x{values.shape[1]} values over a "
                           f"{len(indexes[0])}x{len(indexes[1])} index")
    return Table(tuple(v * scales[0] for v in indexes[0]), tuple(v * scales[1] for v in indexes[1]),
                 values * liberty.time_ps)


def delay_table(liberty: Liberty, group, where: str) -> Table:
    """A delay table in ps over transition in ps and load in fF."""
    return two_axis_table(liberty, group, where, (TRANSITION, LOAD), (liberty.time_ps, liberty.load_ff))


def constraint_table(liberty: Liberty, group, where: str) -> Table:
    """A setup or hold table in ps over related and constrained transition in ps."""
    return two_axis_table(liberty, group, where, (RELATED, CONSTRAINED), (liberty.time_ps, liberty.time_ps))


def delay_tables(liberty: Liberty) -> dict[tuple[str, str, str, str], Table]:
    """Every delay table keyed by pin, related pin, timing type and table name."""
    found = {}
    for port in liberty.ports.values():
        for timing in timings(port.group):
            related, kind = timing_key(timing)
            for group in timing.groups:
                if group.group_name in DELAY_TABLES:
                    key = (port.name, related, kind, group.group_name)
                    where = f"{liberty.path}: {port.name} {related} {kind} {group.group_name}"
                    found.setdefault(key, delay_table(liberty, group, where))
    return found


def constraints(liberty: Liberty) -> dict[tuple[str, str, str], dict[str, Table]]:
    """Setup and hold checks by pin, related pin and timing type, each with its tables by edge."""
    found: dict[tuple[str, str, str], dict[str, Table]] = {}
    for port in liberty.ports.values():
        for timing in timings(port.group):
            related, kind = timing_key(timing)
            if not kind.startswith(("setup_", "hold_")):
                continue
            edges = found.setdefault((port.name, related, kind), {})
            for edge in EDGES:
                for group in timing.get_groups(f"{edge}_constraint"):
                    where = f"{liberty.path}: {port.name} {related} {kind} {edge}_constraint"
                    edges.setdefault(edge, constraint_table(liberty, group, where))
    return found


def cycle_values(liberty: Liberty) -> dict[tuple[str, str, str], float]:
    """Each clock pin's minimum_period and min_pulse_width constraints in ps."""
    found = {}
    for port in liberty.ports.values():
        for timing in timings(port.group):
            kind = timing_key(timing)[1]
            if kind not in CYCLE_TYPES:
                continue
            for edge in EDGES:
                for group in timing.get_groups(f"{edge}_constraint"):
                    where = f"{liberty.path}: {port.name} {kind} {edge}_constraint"
                    values = values_of(group, where)
                    if values.size != 1:
                        raise CompareError(f"{where} holds {values.size} values, not one")
                    found[(port.name, kind, edge)] = float(values[0, 0]) * liberty.time_ps
        # read the period given as a pin attribute, as the project writes it
        if port.group["min_period"] is not None:
            for edge in EDGES:
                found[(port.name, "minimum_period", edge)] = float(port.group["min_period"]) * liberty.time_ps
    return found


def clock_pins(liberty: Liberty) -> list[str]:
    return [port.name for port in liberty.ports.values() if text(port.group["clock"]) == "true"
            or any(timing_key(timing)[1] in CYCLE_TYPES for timing in timings(port.group))]


def capacitances(liberty: Liberty) -> dict[tuple[str, str], float]:
    """Each port's capacitances in fF, from the bus or else from the first pin inside it."""
    found = {}
    for port in liberty.ports.values():
        for quantity in CAPACITANCES:
            sources = [port.group] + port.group.get_groups("pin")
            value = next((source[quantity] for source in sources if source[quantity] is not None), None)
            if value is None:
                continue
            try:
                found[(port.name, quantity)] = float(text(value)) * liberty.load_ff
            except ValueError:
                raise CompareError(f"{liberty.path}: {port.name} {quantity} '{value}' is not a number") from None
    return found


def netlist_ports(ports: list[str]) -> dict[str, tuple[str, int]]:
    """The netlist's ports in order as kind and width, each bus gathered from its bits."""
    found: dict[str, tuple[str, int]] = {}
    for name in ports:
        bit = BIT.fullmatch(name)
        if bit is None:
            found[name] = ("pin", 1)
        else:
            found[bit.group(1)] = ("bus", found.get(bit.group(1), ("bus", 0))[1] + 1)
    return found


def differs(first, second) -> bool:
    if first is None or second is None:
        return (first is None) != (second is None)
    if isinstance(first, float) and isinstance(second, float):
        return not math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-12)
    return str(first).lower() != str(second).lower()


def percent(difference: float | None, reference: float | None) -> float | None:
    """The difference as a share of the reference's magnitude, so that its sign stays the difference's."""
    if difference is None or reference is None or reference == 0:
        return None
    return 100.0 * difference / abs(reference)


def operating(liberty: Liberty):
    groups = liberty.library.get_groups("operating_conditions")
    chosen = text(liberty.library["default_operating_conditions"])
    named = [group for group in groups if group.args and text(group.args[0]) == chosen]
    if named:
        return named[0]
    return groups[0] if len(groups) == 1 else None


def type_field(group, field: str):
    # take downto's Liberty default, false, where a type leaves it out
    if field == "downto":
        return text(group["downto"]) or "false"
    return number(group[field])


def header_items(liberty: Liberty) -> dict[str, object]:
    library, cell = liberty.library, liberty.cell
    items = {name: text(library[name]) for name in shipped.UNITS}
    items["capacitive_load_unit"] = liberty.load_unit
    items |= {name: number(library[name]) for name in shipped.THRESHOLDS + shipped.NOMINAL}
    conditions = operating(liberty)
    for name in ("voltage", "temperature"):
        items[f"operating_conditions {name}"] = number(conditions[name]) if conditions is not None else None
    memory = cell.get_groups("memory")
    for name in MEMORY_FIELDS:
        items[f"memory {name}"] = number(memory[0][name]) if memory else None
    items["area"] = number(cell["area"])
    for group in library.get_groups("type"):
        for field in TYPE_FIELDS:
            items[f"type {text(group.args[0])} {field}"] = type_field(group, field)
    return items


def ordered(*collections) -> list:
    """The union of several collections, in first-seen order."""
    return list(dict.fromkeys(item for collection in collections for item in collection))


def header_section(ours: Liberty, theirs: Liberty, missing: list[dict]) -> pd.DataFrame:
    mine, other = header_items(ours), header_items(theirs)
    rows = []
    for item in ordered(other, mine):
        rows.append({"item": item, "ours": mine.get(item), "theirs": other.get(item),
                     "differs": differs(mine.get(item), other.get(item))})
        if (mine.get(item) is None) != (other.get(item) is None):
            missing.append({"item": item, "kind": "header", "in_ours": mine.get(item) is not None,
                            "in_theirs": other.get(item) is not None, "in_netlist": None})
    return frame("header", rows)


def pins_section(ours: Liberty, theirs: Liberty, ports: list[str], missing: list[dict]) -> pd.DataFrame:
    netlist = netlist_ports(ports)
    rows = []
    for name in ordered(theirs.ports, ours.ports, netlist):
        mine, other = ours.ports.get(name), theirs.ports.get(name)
        netlist_kind, netlist_width = netlist.get(name, (None, None))
        present = (mine is not None, other is not None, netlist_kind is not None)
        widths = {port.width for port in (mine, other) if port} | ({netlist_width} if netlist_width else set())
        unequal = bool(mine and other and (mine.kind != other.kind or differs(mine.direction, other.direction)))
        rows.append({"name": name, "ours_kind": mine and mine.kind, "theirs_kind": other and other.kind,
                     "ours_direction": mine and mine.direction, "theirs_direction": other and other.direction,
                     "ours_width": mine and mine.width, "theirs_width": other and other.width,
                     "netlist_width": netlist_width, "differs": not all(present) or unequal or len(widths) > 1})
        if not all(present):
            kind = (other or mine).kind if other or mine else netlist_kind
            missing.append({"item": name, "kind": kind, "in_ours": present[0], "in_theirs": present[1],
                            "in_netlist": present[2]})
    return frame("pins", rows)


def points(table: Table, names: tuple[str, str] = ("slew", "load")) -> list[tuple[str, float, float]]:
    """The table's middle and its four corners, each once, each corner labelled by the names of its axes."""
    def middle(index: tuple[float, ...]) -> float:
        half = len(index) // 2
        return index[half] if len(index) % 2 else (index[half - 1] + index[half]) / 2

    found = [("middle", middle(table.index_1), middle(table.index_2))]
    for first_name, first in (("low", table.index_1[0]), ("high", table.index_1[-1])):
        for second_name, second in (("low", table.index_2[0]), ("high", table.index_2[-1])):
            found.append((f"{names[0]} {first_name}, {names[1]} {second_name}", first, second))
    kept = {}
    for label, first, second in found:
        kept.setdefault((first, second), label)
    return [(label, first, second) for (first, second), label in kept.items()]


def lookup(table: Table, first: float, second: float) -> float:
    index_1, index_2, values = list(table.index_1), list(table.index_2), table.values
    # widen a one-point axis: interpolate needs two points, and the table is flat along it
    if len(index_1) == 1:
        index_1, values = [index_1[0], index_1[0] + 1.0], np.vstack([values, values])
    if len(index_2) == 1:
        index_2, values = [index_2[0], index_2[0] + 1.0], np.hstack([values, values])
    return arcs.interpolate(index_1, index_2, values, first, second)


def outside(index: tuple[float, ...], value: float) -> bool:
    return len(index) > 1 and not index[0] <= value <= index[-1]


def arc_pairs(mine: dict, other: dict) -> list[tuple[tuple, tuple]]:
    """Tables of both files side by side: the same arc, or an access time that each file puts on its own edge."""
    pairs = []
    for key in other:
        if key in mine:
            pairs.append((key, key))
        elif key[3] in ACCESS_TABLES:
            pairs += [(found, key) for found in mine if found[:2] == key[:2] and found[3] == key[3]]
    return pairs


def arcs_section(ours: Liberty, theirs: Liberty, missing: list[dict]) -> pd.DataFrame:
    mine, other = delay_tables(ours), delay_tables(theirs)
    rows = []
    for pin in ordered([key[0] for key in other], [key[0] for key in mine]):
        for our_key, their_key in arc_pairs(mine, other):
            if their_key[0] != pin:
                continue
            ours_table, theirs_table = mine[our_key], other[their_key]
            for label, slew, load in points(theirs_table):
                ours_ps, theirs_ps = lookup(ours_table, slew, load), lookup(theirs_table, slew, load)
                rows.append({"pin": pin, "related_pin": their_key[1], "table": their_key[3], "ours_edge": our_key[2],
                             "theirs_edge": their_key[2], "point": label, "slew_ps": slew, "load_ff": load,
                             "ours_ps": ours_ps, "theirs_ps": theirs_ps, "difference_ps": ours_ps - theirs_ps,
                             "difference_pct": percent(ours_ps - theirs_ps, theirs_ps),
                             "extrapolated": outside(ours_table.index_1, slew) or outside(ours_table.index_2, load)})
        for key in ordered(other, mine):
            if key[0] != pin or (key in mine) == (key in other):
                continue
            rows.append({"pin": pin, "related_pin": key[1], "table": key[3],
                         "ours_edge": key[2] if key in mine else None, "theirs_edge": key[2] if key in other else None,
                         "point": f"only in {'ours' if key in mine else 'theirs'}"})
            missing.append({"item": " ".join(key), "kind": "arc", "in_ours": key in mine, "in_theirs": key in other,
                            "in_netlist": None})
    return frame("arcs", rows)


def cycle_section(ours: Liberty, theirs: Liberty, missing: list[dict]) -> pd.DataFrame:
    mine, other = cycle_values(ours), cycle_values(theirs)
    rows = []
    for pin in ordered(clock_pins(theirs), clock_pins(ours)):
        for kind in CYCLE_TYPES:
            for edge in EDGES:
                ours_ps, theirs_ps = mine.get((pin, kind, edge)), other.get((pin, kind, edge))
                difference = ours_ps - theirs_ps if ours_ps is not None and theirs_ps is not None else None
                rows.append({"pin": pin, "timing_type": kind, "edge": edge, "ours_ps": ours_ps, "theirs_ps": theirs_ps,
                             "difference_ps": difference, "difference_pct": percent(difference, theirs_ps)})
                if (ours_ps is None) != (theirs_ps is None):
                    missing.append({"item": f"{pin} {kind} {edge}_constraint", "kind": kind,
                                    "in_ours": ours_ps is not None, "in_theirs": theirs_ps is not None,
                                    "in_netlist": None})
    return frame("cycle", rows)


def capacitance_section(ours: Liberty, theirs: Liberty) -> pd.DataFrame:
    mine, other = capacitances(ours), capacitances(theirs)
    inputs = [port.name for liberty in (theirs, ours) for port in liberty.ports.values() if port.direction == "input"]
    rows = []
    for name in ordered(inputs, [key[0] for key in other], [key[0] for key in mine]):
        given = [quantity for quantity in CAPACITANCES if (name, quantity) in mine or (name, quantity) in other]
        for quantity in given or ["capacitance"]:
            ours_ff, theirs_ff = mine.get((name, quantity)), other.get((name, quantity))
            ratio = ours_ff / theirs_ff if ours_ff is not None and theirs_ff else None
            rows.append({"name": name, "quantity": quantity, "ours_ff": ours_ff, "theirs_ff": theirs_ff,
                         "ratio": ratio})
    return frame("capacitance", rows)


def constraint_section(ours: Liberty, theirs: Liberty, missing: list[dict]) -> pd.DataFrame:
    """Setup and hold values of both files at the points of the shipped table, and the checks and tables that one
    file lacks."""
    mine, other = constraints(ours), constraints(theirs)
    rows = []
    for key in ordered(other, mine):
        pin, related, kind = key
        check = kind.split("_")[0]
        # list a check that one file lacks
        if (key in mine) != (key in other):
            rows.append({"pin": pin, "related_pin": related, "check": check,
                         "point": f"only in {'ours' if key in mine else 'theirs'}"})
            missing.append({"item": " ".join(key), "kind": check, "in_ours": key in mine, "in_theirs": key in other,
                            "in_netlist": None})
            continue
        for edge in EDGES:
            ours_table, theirs_table = mine[key].get(edge), other[key].get(edge)
            # list a table that one file lacks
            if (ours_table is None) != (theirs_table is None):
                rows.append({"pin": pin, "related_pin": related, "check": check, "constraint": edge,
                             "point": f"only in {'ours' if ours_table is not None else 'theirs'}"})
                missing.append({"item": f"{' '.join(key)} {edge}_constraint", "kind": check,
                                "in_ours": ours_table is not None, "in_theirs": theirs_table is not None,
                                "in_netlist": None})
                continue
            if ours_table is None or kind not in CHECK_TYPES:
                continue
            # compare both at the shipped table's points
            for label, related_ps, constrained_ps in points(theirs_table, ("related", "constrained")):
                ours_ps = lookup(ours_table, related_ps, constrained_ps)
                theirs_ps = lookup(theirs_table, related_ps, constrained_ps)
                beyond = any(outside(table.index_1, related_ps) or outside(table.index_2, constrained_ps)
                             for table in (ours_table, theirs_table))
                rows.append({"pin": pin, "related_pin": related, "check": check, "constraint": edge, "point": label,
                             "related_ps": related_ps, "constrained_ps": constrained_ps, "ours_ps": ours_ps,
                             "theirs_ps": theirs_ps, "difference_ps": ours_ps - theirs_ps,
                             "difference_pct": percent(ours_ps - theirs_ps, theirs_ps), "extrapolated": beyond})
    return frame("constraints", rows)


def frame(section: str, rows: list[dict]) -> pd.DataFrame:
    return pd.DataFrame(rows, columns=COLUMNS[section], dtype=object).where(lambda table: table.notna(), None)


def compare(ours: Path, theirs: Path, ports: list[str]) -> dict[str, pd.DataFrame]:
    """One frame per section of the comparison; only a file it cannot read raises."""
    # read both files
    mine, other = read(ours), read(theirs)
    # compare section by section
    missing: list[dict] = []
    sections = {"header": header_section(mine, other, missing),
                "pins": pins_section(mine, other, list(ports), missing),
                "arcs": arcs_section(mine, other, missing),
                "constraints": constraint_section(mine, other, missing),
                "cycle": cycle_section(mine, other, missing),
                "capacitance": capacitance_section(mine, other)}
    # gather what one side lacks
    sections["missing"] = frame("missing", missing)
    sections["header"].attrs.update({"ours": str(tables.shown(mine.path)), "theirs": str(tables.shown(other.path))})
    return sections


def cell(value) -> str:
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "-"
    if isinstance(value, (bool, np.bool_)):
        return "yes" if value else "no"
    if isinstance(value, (int, np.integer)):
        return str(value)
    if isinstance(value, (float, np.floating)):
        return f"{value:.4g}"
    return str(value).replace("|", "\\|")


def render(sections: dict[str, pd.DataFrame]) -> str:
    head = sections["header"].attrs
    lines = ["# Macro Liberty beside the shipped Liberty", "",
             f"Written by `idras liberty --compare`, which read `{head['ours']}` (ours) and `{head['theirs']}` "
             "(theirs); the shipped "
             "tables are constants from the compiler's analytical model, so each difference is reported and not "
             "bounded."]
    for name, title in TITLES.items():
        table = sections[name]
        lines += ["", f"## {title}", ""]
        if table.empty:
            lines.append("None.")
            continue
        lines += ["| " + " | ".join(table.columns) + " |", "|" + "---|" * len(table.columns)]
        lines += ["| " + " | ".join(cell(value) for value in row) + " |" for row in table.itertuples(index=False)]
    return "\n".join(lines) + "\n"


def write(ours: Path, theirs: Path, ports: list[str], target: Path) -> Path:
    report = render(compare(ours, theirs, ports))
    # write the report
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(report)
    print(f"wrote {tables.shown(target)}", flush=True)
    return target
