"""The macro's Liberty."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from idras import access, arcs, compare, constraints, cycle, decks, kit as kitmod, macro, pins, shipped, tables

CORNER = access.CORNER
FOLDER = kitmod.ROOT / "liberty"
LIBRARY = f"{macro.NAME}_{CORNER.name}"
TEMPLATE = "dout_table"
CONSTRAINT_TEMPLATE = "constraint_table"
CHECK_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
PORTS = macro.PORTS
WRITE_PORT = cycle.WRITE_PORT
BUS_TYPES = {"din": "data", "dout": "data", "addr": "addr", "wmask": "wmask"}
# dout rises after the falling edge that starts a read, and returns to zero after the rising edge that
# starts the next cycle's precharge, so each edge carries one direction
EDGE_TABLES = {"falling_edge": ("cell_rise", "rise_transition"), "rising_edge": ("cell_fall", "fall_transition")}


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Port:
    """A port of the netlist: a pin, or a bus with its width."""
    name: str
    width: int = 0

    @property
    def bus(self) -> bool:
        return self.width > 0


def netlist_ports(path: Path) -> list[Port]:
    """The subckt's ports in order, with each bus gathered and checked to run MSB first without a gap."""
    known = kitmod.subckts(path.read_text().splitlines()) if path.is_file() else {}
    if macro.NAME not in known:
        raise LibertyError(f"{path} holds no subckt {macro.NAME}")
    names = known[macro.NAME][0].split()[2:]
    ports: list[Port] = []
    bits: dict[str, list[int]] = {}
    for name in names:
        found = re.fullmatch(r"(\w+)\[(\d+)\]", name)
        if found is None:
            ports.append(Port(name))
            continue
        base = found.group(1)
        if base not in bits:
            bits[base] = []
            ports.append(Port(base, -1))
        bits[base].append(int(found.group(2)))
    out = []
    for port in ports:
        if port.width == -1:
            order = bits[port.name]
            if order != list(range(len(order) - 1, -1, -1)):
                raise LibertyError(f"{path}: bus {port.name} does not run from {len(order) - 1} down to 0")
            out.append(Port(port.name, len(order)))
        else:
            out.append(port)
    return out


def port_number(name: str) -> int | None:
    found = re.fullmatch(r"[a-z]+(\d)", name)
    return int(found.group(1)) if found else None


def number(value: float) -> str:
    return f"{value:.6g}"


def values_block(name: str, template: str, slews: list[float], loads: list[float], grid: np.ndarray,
                 time_scale: float, load_scale: float, indent: str, second_unit: float = 1e-15) -> list[str]:
    """One table in the Liberty's units, with its own index: the second index is in fF, or in ps with a
    second_unit of 1e-12 and the time scale."""
    rows = [", ".join(number(v * 1e-12 / time_scale) for v in row) for row in grid]
    lines = [f"{indent}{name} ({template}) {{",
             f'{indent}  index_1 ("{", ".join(number(s * 1e-12 / time_scale) for s in slews)}");',
             f'{indent}  index_2 ("{", ".join(number(c * second_unit / load_scale) for c in loads)}");',
             f"{indent}  values ( \\"]
    lines += [f'{indent}    "{row}"{", " if k < len(rows) - 1 else ""}\\' for k, row in enumerate(rows)]
    lines[-1] = lines[-1].rstrip("\\")
    lines.append(f"{indent}  );")
    lines.append(f"{indent}}}")
    return lines


def constraint_block(name: str, related: list[float], constrained: list[float], grid: np.ndarray,
                     time_scale: float, indent: str) -> list[str]:
    """One constraint table in the Liberty's units: clock transition by input transition."""
    return values_block(name, CONSTRAINT_TEMPLATE, related, constrained, grid, time_scale, time_scale, indent,
                        second_unit=1e-12)


def left_out_constraints(frame) -> dict[tuple[str, str, str], str]:
    """Each constraint table that the Liberty leaves out, with the reason: a cell centre that misses its lookup,
    or a point whose search was not monotonic."""
    out = {}
    for row in constraints.between(frame).itertuples():
        if row.miss:
            out[(row.pin, row.check, row.edge)] = (f"misses by {row.error:+.1f} ps at {row.related_ps:g} and "
                                                   f"{row.constrained_ps:g} ps between grid points")
    for row in constraints.not_monotonic(frame).itertuples():
        out.setdefault((row.pin, row.check, row.edge), f"is not monotonic at {row.related_ps:g} and "
                                                       f"{row.constrained_ps:g} ps")
    return out


def capacitance(frame, pin: str, scale: float) -> dict[str, float]:
    rise = float(frame.loc[(pin, "rise"), "value"])
    fall = float(frame.loc[(pin, "fall"), "value"])
    return {"capacitance": max(rise, fall) * 1e-15 / scale, "rise_capacitance": rise * 1e-15 / scale,
            "fall_capacitance": fall * 1e-15 / scale}


def bit_zero(port: Port) -> str:
    return f"{port.name}[0]" if port.bus else port.name


def write(kit: kitmod.Kit | None = None, folder: Path = FOLDER, netlist: Path | None = None) -> Path:
    """The Liberty at tt, 1.8 V and 25 C from the committed tables; an arc whose between point misses is left out
    and named."""
    kit = kit or kitmod.open_kit()
    head = shipped.header(kit.macro_liberty)
    width, height = shipped.lef_size(kit.macro_lef)
    netlist = netlist or kitmod.CELLS_DIR / f"{macro.NAME}_window.spice"
    ports = netlist_ports(netlist)
    table = access.read()
    chain = access.committed_chain(table)
    window_ps = float(table.loc[("window", "window", "both"), "value"])
    arc_frame = arcs.read()
    checked = arcs.between(arc_frame)
    cycles = cycle.read()
    caps = pins.read()
    checks = constraints.read()
    dropped = left_out_constraints(checks)
    time_scale, load_scale = head.time_scale, head.capacitance_scale
    left_out = sorted({(int(row.port), row.table) for row in checked.itertuples() if row.miss})

    # header
    sources = ", ".join(str(tables.shown(tables.path(CORNER.name, name)))
                        for name in ("macro", "arcs", "cycle", "pins", "constraints"))
    lines = [f"/* made by: idras liberty; {macro.NAME} at {CORNER.process}, {CORNER.vdd:g} V and {CORNER.temp:g} C "
             f"with the sensing window {window_ps:.2f} ps from the statistics at tt, 1.8 V and 27 C; delay_chain "
             f"{chain.describe()}; from {sources}; models the kit's SPICE netlist, without wiring capacitance; nominal "
             f"ngspice runs of the reduced macro, whose dout0[1..31] and dout1[1..31] are unconnected, so each bus "
             f"carries bit 0's figures */",
             f"library ({LIBRARY}) {{",
             "  delay_model : table_lookup;"]
    lines += [f'  {name} : "{value}";' for name, value in head.units.items()]
    count, unit = head.capacitive_load_unit
    lines.append(f"  capacitive_load_unit ({count:g}, {unit});")
    lines += [f"  {name} : {value:g};" for name, value in head.thresholds.items()]
    lines += ["  nom_process : 1;", f"  nom_voltage : {CORNER.vdd:g};", f"  nom_temperature : {CORNER.temp:g};",
              f"  operating_conditions ({CORNER.name}) {{", "    process : 1;", f"    voltage : {CORNER.vdd:g};",
              f"    temperature : {CORNER.temp:g};", "  }", f"  default_operating_conditions : {CORNER.name};",
              f"  voltage_map (VDD, {CORNER.vdd:g});", "  voltage_map (GND, 0);"]
    slews, loads, _ = arcs.table(arc_frame, 0, "cell_rise")
    lines += [f"  lu_table_template ({TEMPLATE}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{", ".join(number(s * 1e-12 / time_scale) for s in slews)}");',
              f'    index_2 ("{", ".join(number(c * 1e-15 / load_scale) for c in loads)}");', "  }"]
    related, constrained, _ = constraints.table(checks, constraints.PINS[0].name, "setup", "rise")
    lines += [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{", "    variable_1 : related_pin_transition;",
              "    variable_2 : constrained_pin_transition;",
              f'    index_1 ("{", ".join(number(r * 1e-12 / time_scale) for r in related)}");',
              f'    index_2 ("{", ".join(number(c * 1e-12 / time_scale) for c in constrained)}");', "  }"]
    widths = {}
    for port in ports:
        if port.bus:
            kind = BUS_TYPES.get(re.sub(r"\d$", "", port.name))
            if kind is None:
                raise LibertyError(f"no bus type for {port.name}")
            if widths.setdefault(kind, port.width) != port.width:
                raise LibertyError(f"buses of type {kind} differ in width")
    for kind, bits in widths.items():
        lines += [f"  type ({kind}) {{", "    base_type : array;", "    data_type : bit;", f"    bit_width : {bits};",
                  f"    bit_from : {bits - 1};", "    bit_to : 0;", "    downto : true;", "  }"]

    # cell
    address = widths["addr"]
    words = widths["data"]
    lines += [f"  cell ({macro.NAME}) {{", "    memory () {", "      type : ram;", f"      address_width : {address};",
              f"      word_width : {words};", "    }", "    interface_timing : true;", "    dont_use : true;",
              "    dont_touch : true;", "    map_only : true;",
              f"    area : {width * height:.4f};"]
    for port in ports:
        if port.name in ("vdd", "gnd"):
            kind = "primary_power" if port.name == "vdd" else "primary_ground"
            lines += [f"    pg_pin ({port.name}) {{", f"      voltage_name : {port.name.upper()};",
                      f"      pg_type : {kind};", "    }"]
            continue
        number_of = port_number(port.name)
        group = "bus" if port.bus else "pin"
        body: list[str] = []
        if port.bus:
            body.append(f"bus_type : {BUS_TYPES[re.sub(r'[0-9]$', '', port.name)]};")
        if port.name.startswith("dout"):
            slews, loads, _ = arcs.table(arc_frame, number_of, "cell_rise")
            body += ["direction : output;",
                     "/* no capacitance: dout is the sense amplifier's output inverter, and loads nothing but its "
                     "driver */",
                     f"max_capacitance : {number(loads[-1] * 1e-15 / load_scale)};",
                     "memory_read () {", f"  address : addr{number_of};", "}"]
            for edge, names in EDGE_TABLES.items():
                # Leave out a whole arc when one of its tables misses: OpenSTA warns of a delay without its slew.
                if any((number_of, name) in left_out for name in names):
                    continue
                body += ["timing () {", f"  related_pin : clk{number_of};", f"  timing_type : {edge};"]
                for name in names:
                    body += values_block(name, TEMPLATE, *arcs.table(arc_frame, number_of, name), time_scale,
                                         load_scale, "  ")
                body.append("}")
        else:
            pin = bit_zero(port)
            body.append("direction : input;")
            if port.name.startswith("clk"):
                body.insert(0, "clock : true;")
            for name, value in capacitance(caps, pin, load_scale).items():
                body.append(f"{name} : {number(value)};")
            if port.name.startswith("din"):
                body += ["memory_write () {", f"  address : addr{number_of};", f"  clocked_on : clk{number_of};", "}"]
            if port.name in constraints.BY_NAME:
                for check, kind in CHECK_TYPES.items():
                    kept = [edge for edge in constraints.EDGES if (port.name, check, edge) not in dropped]
                    if not kept:
                        continue
                    body += ["timing () {", f"  related_pin : clk{number_of};", f"  timing_type : {kind};"]
                    for edge in kept:
                        body += constraint_block(f"{edge}_constraint",
                                                 *constraints.table(checks, port.name, check, edge), time_scale, "  ")
                    body.append("}")
            if port.name.startswith("clk"):
                period = cycle.published(cycles, "period", number_of)
                high = cycle.published(cycles, "high", number_of)
                low = cycle.published(cycles, "low", number_of)
                # Give the period as an attribute: OpenSTA 3.1.0 applies a minimum_period group only to a pin
                # with a check arc.
                body += [f"min_period : {number(period * 1e-12 / time_scale)};",
                         "timing () {", "  timing_type : min_pulse_width;", f"  related_pin : {port.name};",
                         f'  rise_constraint (scalar) {{ values ("{number(high * 1e-12 / time_scale)}"); }}',
                         f'  fall_constraint (scalar) {{ values ("{number(low * 1e-12 / time_scale)}"); }}', "}"]
        lines.append(f"    {group} ({port.name}) {{")
        lines += [f"      {line}" for line in body]
        lines.append("    }")
    lines += ["  }", "}"]
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{LIBRARY}.lib"
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {tables.shown(target)}", flush=True)
    for port, name in left_out:
        worst = checked[(checked["port"] == port) & (checked["table"] == name)]
        row = worst.loc[worst["error"].abs().idxmax()]
        edge = next(edge for edge, names in EDGE_TABLES.items() if name in names)
        print(f"  left out: dout{port}'s {edge} arc, whose {name} misses by {row['error']:+.1f} ps at "
              f"{row['slew_ps']:g} ps and {row['load_ff']:g} fF between grid points", flush=True)
    for (pin, check, edge), reason in sorted(dropped.items()):
        print(f"  left out: {pin}'s {check} {edge}_constraint, which {reason}", flush=True)
    return target


def compare_report(kit: kitmod.Kit | None = None, target: Path | None = None) -> Path:
    """The committed Liberty beside the shipped one, value by value, in report/."""
    kit = kit or kitmod.open_kit()
    ours = FOLDER / f"{LIBRARY}.lib"
    ports = kitmod.subckts(kitmod.CELLS_DIR.joinpath(f"{macro.NAME}_window.spice").read_text().splitlines())
    return compare.write(ours, kit.macro_liberty, ports[macro.NAME][0].split()[2:],
                         target or kitmod.REPORT / "liberty_compare.md")


# signoff rows
ROWS = kitmod.ROOT / "signoff" / "macro_rows.toml"
PORT_ROWS = kitmod.ROOT / "signoff" / "macro_port0_rows.toml"
PORT_DECK = kitmod.ROOT / "decks" / "macro_constraints_port0.sp"
# the shipped template's middle point, in ps and fF
GRID_POINT = (5.0, 6.89)
CLOCK_ROWS = ("period",)
# the inputs whose setup and hold CI holds, and the edge of each check that it holds to a fresh bracket
CONSTRAINT_PINS = ("addr0", "din0", "web0")
HELD_EDGE = "rise"
CAPACITANCE_TOLERANCE = 0.05
ROW_REASON = "the macro's Liberty is written at tt, 1.8 V and 25 C alone"


def committed(path: Path | None = None):
    """The committed Liberty's cell, parsed, with its time and capacitance scales."""
    path = path or FOLDER / f"{LIBRARY}.lib"
    library = shipped.parse(path)
    found = shipped.cells(library).get(macro.NAME)
    if found is None:
        raise LibertyError(f"{path} has no cell {macro.NAME}")
    time_scale, load_scale = shipped.scales(library, path.name)
    return found, time_scale, load_scale


def group_named(cell, kind: str, name: str):
    for group in cell.get_groups(kind):
        if str(group.args[0]).strip('"') == name:
            return group
    raise LibertyError(f"the Liberty has no {kind} {name}")


def liberty_table(cell, port: int, name: str, time_scale: float, load_scale: float):
    """One dout table of the Liberty in ps and fF."""
    bus = group_named(cell, "bus", f"dout{port}")
    for timing in bus.get_groups("timing"):
        for group in timing.get_groups(name):
            slews = [v * time_scale * 1e12 for v in group.get_array("index_1")[0]]
            loads = [v * load_scale * 1e15 for v in group.get_array("index_2")[0]]
            values = np.asarray(group.get_array("values"), dtype=float) * time_scale * 1e12
            return slews, loads, values
    return None


def liberty_constraint(cell, pin: str, check: str, edge: str, time_scale: float):
    """One constraint table of the Liberty in ps, or None where the Liberty leaves it out."""
    found = [group for kind in ("pin", "bus") for group in cell.get_groups(kind)
             if str(group.args[0]).strip('"') == pin]
    if len(found) != 1:
        raise LibertyError(f"the Liberty has {len(found)} groups named {pin}")
    for timing in found[0].get_groups("timing"):
        if str(timing["timing_type"]).strip('"') != CHECK_TYPES[check]:
            continue
        for group in timing.get_groups(f"{edge}_constraint"):
            related = [v * time_scale * 1e12 for v in group.get_array("index_1")[0]]
            constrained = [v * time_scale * 1e12 for v in group.get_array("index_2")[0]]
            values = np.asarray(group.get_array("values"), dtype=float) * time_scale * 1e12
            return related, constrained, values
    return None


def constraint_rows(cell, time_scale: float) -> list[dict]:
    """Rows that hold each sampled input at the grid point of each of its tables: the macro works at the value and
    fails 30% short of it, and for the held edge fails 5% or 2 ps short, so that a fresh search lands within 5% or
    2 ps of the value."""
    rows = []
    related, constrained = constraints.GRID_POINT
    for name in CONSTRAINT_PINS:
        pin = constraints.BY_NAME[name]
        figure = f"constraints.p{pin.port}_works"
        for check in constraints.CHECKS:
            for edge in constraints.EDGES:
                found = liberty_constraint(cell, name, check, edge, time_scale)
                if found is None:
                    continue
                value = arcs.interpolate(*found, related, constrained)
                label = (f"{name}'s {check} {edge}_constraint of {value:.1f} ps at {related:g} ps of clock and "
                         f"{constrained:g} ps of input transition")
                trials = [("works", value, 1, None, f"the macro works with {label}: {pin.right}"),
                          ("fails_short", constraints.short_of(value), None, 0,
                           f"the macro fails 30% short of {label}")]
                if edge == HELD_EDGE:
                    trials.append(("fails_within", value - arcs.allowed(value), None, 0,
                                   f"the macro fails 5% or 2 ps short of {label}, so that a search lands within it"))
                for kind, offset, low, high, about in trials:
                    rows.append({"name": f"{name}_{check}_{edge}_{kind}", "figure": figure, "min": low, "max": high,
                                 "unit": "1",
                                 "at": constraints.changed(constraints.params(pin, check, edge, offset, related,
                                                                              constrained)),
                                 "about": about})
    return rows


def scalar(timing, kind: str, time_scale: float) -> float:
    groups = timing.get_groups(kind)
    if len(groups) != 1:
        raise LibertyError(f"a timing group has {len(groups)} {kind}")
    return float(np.asarray(groups[0].get_array("values"), dtype=float).ravel()[0]) * time_scale * 1e12


def clock_figures(cell, port: int, time_scale: float) -> dict[str, float]:
    """min_period and min_pulse_width high and low of clk<port> in ps."""
    out = {}
    pin = group_named(cell, "pin", f"clk{port}")
    if pin["min_period"] is not None:
        out["period"] = float(pin["min_period"]) * time_scale * 1e12
    for timing in pin.get_groups("timing"):
        kind = str(timing["timing_type"]).strip('"')
        if kind == "min_pulse_width":
            out["high"] = scalar(timing, "rise_constraint", time_scale)
            out["low"] = scalar(timing, "fall_constraint", time_scale)
    if set(out) != {"period", "high", "low"}:
        raise LibertyError(f"clk{port} lacks {sorted({'period', 'high', 'low'} - set(out))}")
    return out


def time_row(name: str, figure: str, value: float, at: dict, about: str) -> dict:
    width = arcs.allowed(value)
    return {"name": name, "figure": figure, "min": value - width, "max": value + width, "unit": "ps", "at": at,
            "about": about}


def close_row(frame, tables: dict, quantity: str, port: int, at: dict, name: str, about: str) -> dict:
    """The row that holds a port failing 5% short of a cycle: on its verdict where the read came out wrong or
    lost its precharge, else on the figure that left its bound there, by the most, as the study found it."""
    if float(frame.loc[(quantity, str(port), "works_close"), "value"]) == 0:
        return {"name": name, "figure": f"arcs.p{port}_works", "min": None, "max": 0, "unit": "1", "at": at,
                "about": about}
    worst, row = 1.0, None
    reference = float(frame.loc[("reference", str(port), "t_at"), "value"])
    t = frame["value"].get((quantity, str(port), "t_close"))
    if t is not None and t < reference - cycle.T_SHRINK_PS:
        worst, row = float("inf"), {"min": None, "max": reference - cycle.T_SHRINK_PS, "figure": f"arcs.p{port}_t_ps",
                                    "unit": "ps", "what": "t shorter than at 8 ns less 2 ps"}
    for table in arcs.TABLES:
        value = frame["value"].get((quantity, str(port), f"{table}_close"))
        if value is None:
            continue
        # take the Liberty's value, or the study's at 8 ns for an arc the Liberty leaves out
        found = tables.get((port, table))
        liberty_value = arcs.interpolate(*found, *GRID_POINT) if found is not None else \
            float(frame.loc[("reference", str(port), f"{table}_at"), "value"])
        ratio = abs(value - liberty_value) / arcs.allowed(liberty_value)
        if ratio > worst:
            bound = liberty_value + math.copysign(arcs.allowed(liberty_value), value - liberty_value)
            worst, row = ratio, {"min": bound if value > liberty_value else None,
                                 "max": bound if value < liberty_value else None,
                                 "figure": f"arcs.p{port}_{table}_ps", "unit": "ps",
                                 "what": f"{table} outside 5% or 2 ps of its value at 8 ns"}
    if row is None:
        raise LibertyError(f"port {port} worked 5% short of its {quantity} in the cycle study")
    return {"name": name, "figure": row["figure"], "min": row["min"], "max": row["max"], "unit": row["unit"],
            "at": at, "about": f"{about}: {row['what']}"}


def spec_rows(path: Path | None = None) -> list[dict]:
    """Rows that hold the committed Liberty to fresh runs: each dout table at its grid point in the run at each
    clock's min_period and between grid points in a run at 8 ns, each port reading right at its period and failing
    5% short of it, the write at clk0's period, and each input's capacitance."""
    cell, time_scale, load_scale = committed(path)
    frame = cycle.read()
    rows: list[dict] = []
    slews, loads, _ = arcs.table(arcs.read(), 0, "cell_rise")
    if GRID_POINT[0] not in slews or GRID_POINT[1] not in loads or GRID_POINT[0] == slews[-1] \
            or GRID_POINT[1] == loads[-1]:
        raise LibertyError(f"the tables have no inner grid point at {GRID_POINT[0]:g} ps and {GRID_POINT[1]:g} fF")
    i, j = slews.index(GRID_POINT[0]), loads.index(GRID_POINT[1])
    between = ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
    tables = {(port, name): found for port in PORTS for name in arcs.TABLES
              if (found := liberty_table(cell, port, name, time_scale, load_scale)) is not None}

    # hold each table between grid points at 8 ns
    at = {**{f"slew{p}": f"{between[0]:.6g}p" for p in PORTS}, **{f"load{p}": f"{between[1]:.6g}f" for p in PORTS}}
    for (port, name), found in tables.items():
        rows.append(time_row(f"dout{port}_{name}_between", f"arcs.p{port}_{name}_ps",
                             arcs.interpolate(*found, *between), at,
                             f"dout{port} {name} at {between[0]:g} ps and {between[1]:g} fF, between grid points"))

    # hold each clock's period and pulse widths, and each table's grid point at the period
    clocks = {port: clock_figures(cell, port, time_scale) for port in PORTS}
    labels = {"period": "minimum_period", "high": "high min_pulse_width", "low": "low min_pulse_width"}
    # Hold the pulse widths in idras characterise cycle alone: their two runs would take CI past its hour
    # on a slow day.
    for quantity in CLOCK_ROWS:
        for share, kind in ((1.0, "at"), (cycle.CLOSE, "close")):
            values = {port: share * clocks[port][quantity] for port in PORTS}
            at = cycle.read_params(quantity, values)
            for port in PORTS:
                name, label = f"clk{port}_{quantity}", f"clk{port}'s {labels[quantity]}"
                if kind == "close":
                    if int(frame.loc[(quantity, str(port), "bound_by_write"), "value"]) != 1:
                        rows.append(close_row(frame, tables, quantity, port, at, f"{name}_close_fails",
                                              f"port {port} fails 5% short of {label}"))
                    continue
                reference = float(frame.loc[("reference", str(port), "t_at"), "value"])
                rows += [{"name": f"{name}_reads", "figure": f"arcs.p{port}_works", "min": 1, "max": None,
                          "unit": "1", "at": at,
                          "about": f"port {port} reads right at {label} of {values[port]:.0f} ps, after a precharge "
                                   "no shorter than the threshold deck's"},
                         {"name": f"{name}_t", "figure": f"arcs.p{port}_t_ps", "min": reference - cycle.T_SHRINK_PS,
                          "max": None, "unit": "ps", "at": at,
                          "about": f"port {port}'s t at {label} is no shorter than at 8 ns"}]
                if quantity == "period":
                    rows += [time_row(f"dout{port}_{table}_grid", f"arcs.p{port}_{table}_ps",
                                      arcs.interpolate(*found, *GRID_POINT), at,
                                      f"dout{port} {table} at {GRID_POINT[0]:g} ps and {GRID_POINT[1]:g} fF, a grid "
                                      f"point, at {label}")
                             for (owner, table), found in tables.items() if owner == port]
                if port == cycle.WRITE_PORT and quantity == "period":
                    high, low = cycle.phases(quantity, values[port])
                    rows.append({"name": f"{name}_write", "figure": "write.write_right", "min": 1, "max": None,
                                 "unit": "1", "at": {"high": f"{high:.6g}p", "low": f"{low:.6g}p"},
                                 "about": f"port {port} writes 1 and 0 right at {label}"})

    # hold each input's capacitance
    figures = {pins.port_name(pin): pin for pin in pins.measured_pins()}
    for group_kind in ("pin", "bus"):
        for group in cell.get_groups(group_kind):
            name = str(group.args[0]).strip('"')
            if str(group["direction"]).strip('"') != "input":
                continue
            bit = f"{name}[0]" if group_kind == "bus" else name
            if bit not in figures:
                raise LibertyError(f"the pin deck does not measure {bit}")
            for edge in pins.EDGES:
                value = float(group[f"{edge}_capacitance"]) * load_scale * 1e15
                width = CAPACITANCE_TOLERANCE * value
                rows.append({"name": f"{name}_{edge}_capacitance", "figure": f"pins.{figures[bit]}_{edge}_ff",
                             "min": value - width, "max": value + width, "unit": "fF", "at": None,
                             "about": f"{bit}'s {edge} charge over VDD"})
    return rows


def render_rows(made: list[dict], source: Path) -> str:
    def toml_value(value) -> str:
        return f'"{value}"' if isinstance(value, str) else f"{value:.6g}"

    lines = [f"# Generated by idras spec --liberty from {tables.shown(source)}; do not edit.",
             "# Each time is held to 5% or 2 ps, whichever is larger, and each capacitance to 5%.", ""]
    for row in made:
        lines += ["[[spec]]", f'name = "{row["name"]}"', f'figure = "{row["figure"]}"']
        if row["min"] is not None:
            lines.append(f"min = {row['min']:.6g}")
        if row["max"] is not None:
            lines.append(f"max = {row['max']:.6g}")
        lines.append(f'unit = "{row["unit"]}"')
        if row["at"]:
            lines.append("at = {" + ", ".join(f"{key} = {toml_value(value)}" for key, value in row["at"].items())
                         + "}")
        lines += [f'about = "{row["about"]}"', 'corners = ["tt"]', f'reason = "{ROW_REASON}"', ""]
    return "\n".join(lines)


def port_deck(port: int = constraints.PORTS[0]) -> str:
    """The constraints deck with the other port's lines dropped and no netlist, for the configuration whose cell
    is one port's reduced macro."""
    template = decks.template(constraints.TEMPLATE)
    lines = template.read_text().splitlines()
    kept = constraints.port_lines(lines[1:], port)
    note = (f"* Generated by idras spec --liberty from decks/{template.name} with the lines of port {1 - port} "
            "dropped; do not edit.")
    # Put the note under the first SPICE line: a deck's second line is SPICE or a short label.
    return "\n".join([lines[0], kept[0], note] + kept[1:]) + "\n"


def write_rows(path: Path | None = None, target: Path = ROWS, port_target: Path = PORT_ROWS,
               deck_target: Path = PORT_DECK) -> Path:
    """The macro's rows, and the constraint rows with their deck for the configuration of port 0's logic alone."""
    source = path or FOLDER / f"{LIBRARY}.lib"
    made = spec_rows(source)
    target.write_text(render_rows(made, source))
    print(f"wrote {len(made)} rows to {tables.shown(target)}", flush=True)
    cell, time_scale, _ = committed(source)
    checks = constraint_rows(cell, time_scale)
    if {constraints.BY_NAME[name].port for name in CONSTRAINT_PINS} != {0}:
        raise LibertyError("the constraint rows run on port 0's logic alone, so each sampled input must be port 0's")
    port_target.write_text(render_rows(checks, source))
    deck_target.write_text(port_deck(0))
    print(f"wrote {len(checks)} rows to {tables.shown(port_target)} and {tables.shown(deck_target)}", flush=True)
    return target
