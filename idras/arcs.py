"""Macro read arcs."""

import hashlib
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd

from idras import access, decks, kit as kitmod, macro, runs, shipped, tables

STUDY = "arcs"
CORNER = access.CORNER
TEMPLATE = "macro_arcs.sp"
PORTS = macro.PORTS
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TOLERANCE = 0.05
FLOOR_PS = 2.0
EXTRA_SLEWS_PS = (200.0, 600.0)
LOAD_REACH = 2.0
ROUNDS = 2
COLUMNS = ["port", "kind", "slew_ps", "load_ff", "quantity", "value"]
FIGURES = [f"p{port}_{name}_ps" for port in PORTS for name in TABLES + ("t",)] + \
    [f"p{port}_read1_right" for port in PORTS]
VERDICTS = {f"p{port}_read1_right": f"port {port}'s read 1 came out wrong" for port in PORTS}


def netlist() -> Path:
    """The reduced macro with the committed chain, as idras cells writes it."""
    path = kitmod.CELLS_DIR / f"{macro.NAME}_window.spice"
    if not path.is_file():
        raise kitmod.KitError(f"missing {path}: run idras characterise macro and idras cells")
    return path


def render(kit: kitmod.Kit, params: dict, template: str = TEMPLATE) -> str:
    return decks.render(decks.template(template), kit, CORNER.process, 1, CORNER.temp,
                        {"vdd": CORNER.vdd, **params}, access.deck_text(template, netlist()))


def point_params(slew_ps: float, load_ff: float) -> dict:
    """Both ports at one table point."""
    out = {}
    for port in PORTS:
        out[f"slew{port}"] = f"{slew_ps:.6g}p"
        out[f"load{port}"] = f"{load_ff:.6g}f"
    return out


def run_point(kit: kitmod.Kit, slew_ps: float, load_ff: float) -> dict[str, float]:
    """Both ports at one point; a finished run of the same deck on the same netlist is read again."""
    folder = runs.RUNS / STUDY / CORNER.name / f"slew_{slew_ps:g}_load_{load_ff:g}"
    text = render(kit, point_params(slew_ps, load_ff))
    digest = hashlib.sha256(netlist().read_bytes()).hexdigest()
    stamp = folder / "netlist.sha256"
    if (folder / "run.sp").is_file() and (folder / "run.sp").read_text() == text and stamp.is_file() \
            and stamp.read_text() == digest:
        try:
            return runs.parse_log((folder / "run.log").read_text(errors="replace"), FIGURES, folder, VERDICTS)
        except (runs.StudyError, FileNotFoundError):
            pass
    values = runs.run_deck(folder, text, FIGURES, VERDICTS)
    stamp.write_text(digest)
    return values


def axes(kit: kitmod.Kit) -> tuple[list[float], list[float], dict[str, str]]:
    """The starting index in ps and fF: the shipped template's, reaching down to one hd flop's D pin and up past the
    slowest hd clock edge and twice the shipped last load."""
    head = shipped.header(kit.macro_liberty)
    hd = shipped.hd_figures(kit.hd_liberty)
    slews = [value * head.time_scale * 1e12 for value in head.slews]
    loads = [value * head.capacitance_scale * 1e15 for value in head.loads]
    edge_ps, cell, d_pin_ff = float(hd["clock_edge_ps"]), hd["clock_cell"], float(hd["d_pin_ff"])
    top = math.ceil(edge_ps / 100.0 + 1e-9) * 100.0
    slews = sorted(set(slews) | {s for s in EXTRA_SLEWS_PS if slews[-1] < s < top} | {top})
    if d_pin_ff < loads[0]:
        loads[0] = d_pin_ff
    loads.append(loads[-1] * LOAD_REACH)
    notes = {"clock_edge": f"{edge_ps:.1f} ps from {cell}", "d_pin": f"{d_pin_ff:.4g} fF of {shipped.FLOP}/D"}
    return [round(s, 6) for s in slews], [round(c, 6) for c in loads], notes


def interpolate(slews: list[float], loads: list[float], values: np.ndarray, slew: float, load: float) -> float:
    """Bilinear lookup within a table's cell, as a Liberty reader makes it; outside the index it extrapolates from
    the last cell."""
    def cell(index: list[float], x: float) -> tuple[int, float]:
        if len(index) < 2:
            raise tables.TableError("a table needs two points on each axis")
        k = int(np.clip(np.searchsorted(index, x) - 1, 0, len(index) - 2))
        return k, (x - index[k]) / (index[k + 1] - index[k])

    i, u = cell(slews, slew)
    j, v = cell(loads, load)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def allowed(value_ps: float) -> float:
    """The bound on a table value's error: 5% of it or 2 ps, whichever is larger."""
    return max(TOLERANCE * abs(value_ps), FLOOR_PS)


def grid_values(found: dict[tuple[float, float], dict[str, float]], slews: list[float], loads: list[float],
                port: int, table: str) -> np.ndarray:
    return np.array([[found[(s, c)][f"p{port}_{table}_ps"] for c in loads] for s in slews])


def centres(slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    return [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def misses(found: dict, slews: list[float], loads: list[float]) -> list[dict]:
    """Each table's error at every cell centre against its bilinear lookup, with the cell's index."""
    out = []
    for port in PORTS:
        for table in TABLES:
            values = grid_values(found, slews, loads, port, table)
            for slew, load in centres(slews, loads):
                measured = found[(slew, load)][f"p{port}_{table}_ps"]
                looked_up = interpolate(slews, loads, values, slew, load)
                out.append({"port": port, "table": table, "slew_ps": slew, "load_ff": load, "measured": measured,
                            "looked_up": looked_up, "error": looked_up - measured,
                            "miss": abs(looked_up - measured) > allowed(measured)})
    return out


def split(cells: list[tuple[int, int, np.ndarray]], first: list[float], second: list[float]) -> list[tuple[int, float]]:
    """Split each cell, given by its first corner's indexes and its 2 x 2 values, along the axis over which it
    changes more; each axis gains its points in order, and the points are given as (axis, value)."""
    wanted: set[tuple[int, float]] = set()
    for i, j, corners in cells:
        if abs(corners[1, :] - corners[0, :]).max() >= abs(corners[:, 1] - corners[:, 0]).max():
            wanted.add((0, round((first[i] + first[i + 1]) / 2, 6)))
        else:
            wanted.add((1, round((second[j] + second[j + 1]) / 2, 6)))
    for axis, value in sorted(wanted):
        target = first if axis == 0 else second
        target.append(value)
        target.sort()
    return sorted(wanted)


def refine(missed: list[dict], found: dict, slews: list[float], loads: list[float]) -> list[str]:
    """Split each missed cell along the axis over which its table changes more, and give the points added."""
    cells = []
    for row in missed:
        i = max(k for k, s in enumerate(slews) if s < row["slew_ps"])
        j = max(k for k, c in enumerate(loads) if c < row["load_ff"])
        cells.append((i, j, grid_values(found, slews, loads, row["port"], row["table"])[i:i + 2, j:j + 2]))
    return [f"{value:g} {'ps' if axis == 0 else 'fF'}" for axis, value in split(cells, slews, loads)]


def study(kit: kitmod.Kit | None = None, rounds: int = ROUNDS) -> Path:
    """The read arcs over clock transition and load at every grid point and cell centre, with points added where a
    centre misses its lookup."""
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)
    access.prepare(kit)
    slews, loads, notes = axes(kit)
    print(f"arcs study at {CORNER.name}: clock transitions {', '.join(f'{s:g}' for s in slews)} ps; loads "
          f"{', '.join(f'{c:g}' for c in loads)} fF ({notes['clock_edge']}, {notes['d_pin']})", flush=True)
    found: dict[tuple[float, float], dict[str, float]] = {}
    added: list[str] = []
    for number in range(1, rounds + 1):
        wanted = [(s, c) for s in slews for c in loads] + centres(slews, loads)
        todo = [point for point in dict.fromkeys(wanted) if point not in found]
        print(f"  round {number}: {len(todo)} points to run", flush=True)
        with ThreadPoolExecutor(max_workers=runs.workers()) as pool:
            for point, values in zip(todo, pool.map(lambda p: run_point(kit, *p), todo)):
                found[point] = values
        checked = misses(found, slews, loads)
        missed = [row for row in checked if row["miss"]]
        worst = max(checked, key=lambda row: abs(row["error"]) / allowed(row["measured"]))
        print(f"    worst centre: port {worst['port']} {worst['table']} at {worst['slew_ps']:g} ps and "
              f"{worst['load_ff']:g} fF, lookup {worst['error']:+.1f} ps; {len(missed)} misses", flush=True)
        if not missed or number == rounds:
            break
        added += refine(missed, found, slews, loads)

    # write the table
    rows = []
    grid = {(s, c) for s in slews for c in loads}
    for (slew, load), values in sorted(found.items()):
        kind = "grid" if (slew, load) in grid else "between"
        for port in PORTS:
            for name in TABLES + ("t",):
                rows.append({"port": str(port), "kind": kind, "slew_ps": slew, "load_ff": load, "quantity": name,
                             "value": values[f"p{port}_{name}_ps"]})
    provenance = (f"made by: idras characterise arcs; nominal runs, no mismatch samples, of decks/{TEMPLATE} on "
                  f"the reduced macro at the window, from {CORNER.process} at {CORNER.vdd:g} V and {CORNER.temp:g} C; "
                  f"{len(found)} points; slowest hd clock edge {notes['clock_edge']}; first load {notes['d_pin']}; "
                  f"points added: {', '.join(added) or 'none'}; kit {kit.name}")
    target = tables.path(CORNER.name, STUDY)
    tables.write(target, provenance, rows, COLUMNS)
    print(f"wrote {tables.shown(target)}", flush=True)
    return target


def read(source: Path | None = None, text: str | None = None) -> pd.DataFrame:
    """The arcs table; a garbled table, or a grid that lacks a point of any table, fails."""
    source = source or tables.path(CORNER.name, STUDY)
    frame = tables.read_frame(source, COLUMNS, ["value", "slew_ps", "load_ff"], text,
                              keys=("port", "kind", "slew_ps", "load_ff", "quantity"),
                              words=("port", "kind", "quantity"))
    frame = frame.reset_index()
    unknown = set(frame["kind"]) - {"grid", "between"}
    if unknown:
        raise tables.TableError(f"{source}: unknown kind {sorted(unknown)[0]}")
    for port in PORTS:
        for name in TABLES + ("t",):
            part = frame[(frame["port"] == str(port)) & (frame["kind"] == "grid") & (frame["quantity"] == name)]
            slews, loads = sorted(set(part["slew_ps"])), sorted(set(part["load_ff"]))
            if len(slews) < 2 or len(loads) < 2 or len(part) != len(slews) * len(loads):
                raise tables.TableError(f"{source}: port {port}'s {name} is not a full grid")
    return frame


def table(frame: pd.DataFrame, port: int, name: str) -> tuple[list[float], list[float], np.ndarray]:
    """One port's grid of one quantity: slews in ps, loads in fF and values in ps."""
    part = frame[(frame["port"] == str(port)) & (frame["kind"] == "grid") & (frame["quantity"] == name)]
    slews, loads = sorted(set(part["slew_ps"])), sorted(set(part["load_ff"]))
    lookup = {(row.slew_ps, row.load_ff): row.value for row in part.itertuples()}
    return slews, loads, np.array([[lookup[(s, c)] for c in loads] for s in slews])


def between(frame: pd.DataFrame) -> pd.DataFrame:
    """Each between-point value beside its grid's lookup, with the error and whether it misses."""
    rows = []
    part = frame[frame["kind"] == "between"]
    for row in part.itertuples():
        if row.quantity not in TABLES:
            continue
        slews, loads, values = table(frame, int(row.port), row.quantity)
        looked_up = interpolate(slews, loads, values, row.slew_ps, row.load_ff)
        rows.append({"port": int(row.port), "table": row.quantity, "slew_ps": row.slew_ps, "load_ff": row.load_ff,
                     "measured": row.value, "looked_up": looked_up, "error": looked_up - row.value,
                     "miss": abs(looked_up - row.value) > allowed(row.value)})
    return pd.DataFrame(rows)
