"""Macro setup and hold."""

import hashlib
import json
import math
import re
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from idras import access, arcs, corners, cycle, decks, kit as kitmod, macro, runs, tables

STUDY = "constraints"
CORNER = access.CORNER
TEMPLATE = "macro_constraints.sp"
PORTS = macro.PORTS
CHECKS = ("setup", "hold")
EDGES = ("rise", "fall")
# clock and input transitions, 10 to 90%: the shipped template's first point and past the slowest hd clock edge
RELATED_PS = (1.25, 200.0, 1600.0)
CONSTRAINED_PS = (1.25, 1600.0)
GRID_POINT = (200.0, 1.25)
HIGH_PS = cycle.PHASE_PS
TAIL_PS = 4000.0
LEAD_PS = 200.0
SHORT = 0.7
RESOLUTION_PS = 1.0
RESOLUTION_SHARE = 0.01
STEP_PS = 32.0
FIRST_STEP_PS = 128.0
EXPANSIONS = 8
ROUNDS = 3
# a first guess at each port's boundaries, in ps: port 0's flip-flops sample about 2 ns after clk0 rises
FIRST_GUESS = {(0, "setup"): -1800.0, (0, "hold"): 1800.0, (1, "setup"): -300.0, (1, "hold"): 300.0}
COLUMNS = ["pin", "check", "edge", "kind", "related_ps", "constrained_ps", "quantity", "value"]
PORT_MARK = re.compile(r"\$ port (\d)\s*$")

# each port's inputs at rest: port 0 reads row 1, and the idle port stays deselected
REST = {0: {"csb0": 0, "web0": 1, "addr0": 1, "din0": 0, "wmask0": 1},
        1: {"csb1": 0, "addr1": 1}}
IDLE = {0: {"csb0": 1, "web0": 1, "addr0": 0, "din0": 0, "wmask0": 1}, 1: {"csb1": 1, "addr1": 0}}


@dataclass(frozen=True)
class Pin:
    """A macro input and what its captured level must make the access after the edge do."""
    name: str
    port: int
    right: str

    def operation(self, captured: int) -> tuple[dict[str, int], dict[str, int]]:
        """The other inputs' levels and the access's expectations when this pin is captured at a level: sense,
        dout, and each cell of the port's column at the end (row r holds r before)."""
        levels = dict(REST[self.port])
        expect = {"sense": 1, "dout": 1, "end_r0": 0, "end_r1": 1}
        kind = self.name.rstrip("01")
        if kind == "addr":
            expect["dout"] = captured
        elif kind == "csb":
            expect["sense"] = 1 - captured
        elif kind == "web":
            levels["din0"] = 0
            expect.update(sense=captured, end_r1=captured)
        elif kind == "din":
            levels.update(web0=0, addr0=1 - captured)
            expect.update(sense=0, **{f"end_r{1 - captured}": captured})
        elif kind == "wmask":
            levels.update(web0=0, din0=0)
            expect.update(sense=0, end_r1=1 - captured)
        else:
            raise runs.StudyError(f"no operation for pin {self.name}")
        levels.pop(self.name)
        return levels, expect


PINS = (
    Pin("addr0", 0, "the read moves to the row that addr0[1] selects, which holds the other level"),
    Pin("din0", 0, "the write of row 1 - d stores d, where row r holds r before"),
    Pin("csb0", 0, "a 0 starts the read of row 1 and a 1 leaves the port without an access"),
    Pin("web0", 0, "a 0 writes 0 over row 1's 1, and a 1 reads the 1 and leaves it"),
    Pin("wmask0", 0, "a 1 lets the write of 0 reach row 1, which holds 1, and a 0 leaves it"),
    Pin("addr1", 1, "the read moves to the row that addr1[1] selects, which holds the other level"),
    Pin("csb1", 1, "a 0 starts the read of row 1 and a 1 leaves the port without an access"),
)
BY_NAME = {pin.name: pin for pin in PINS}


def captured_level(check: str, edge: str) -> int:
    """The level the edge must capture: a setup's input arrives at it, and a hold's input leaves it."""
    if check not in CHECKS or edge not in EDGES:
        raise runs.StudyError(f"no {check} {edge} constraint")
    rises = edge == "rise"
    return int(rises) if check == "setup" else int(not rises)


def ramp_ps(transition_ps: float) -> float:
    """A straight ramp's full length from its 10 to 90% time."""
    return transition_ps / 0.8


def params(pin: Pin, check: str, edge: str, value_ps: float, related_ps: float, constrained_ps: float) -> dict:
    """The deck's parameters for one trial: the pin moves value_ps before the clock's 50% point (setup) or after it
    (hold), every other input rests at its operation's level, and the idle port stays still."""
    captured = captured_level(check, edge)
    levels, expect = pin.operation(captured)
    move_ps = -value_ps if check == "setup" else value_ps
    clock, data = ramp_ps(related_ps), ramp_ps(constrained_ps)
    edge_ps = max(LEAD_PS + clock / 2, LEAD_PS + data / 2 - move_ps)
    out: dict = {}
    for port in PORTS:
        rest = levels if port == pin.port else IDLE[port]
        for name, level in rest.items():
            if BY_NAME[name].port == port:
                out.update({f"{name}_from": level, f"{name}_to": level, f"{name}_at": "1u"})
        out[f"run{port}"] = int(port == pin.port)
        if port == pin.port:
            out.update({f"edge{port}": f"{edge_ps:.6g}p", f"related{port}": f"{related_ps:.6g}p",
                        f"constrained{port}": f"{constrained_ps:.6g}p"})
        wanted = expect if port == pin.port else {"sense": 0, "dout": 0, "end_r0": 0, "end_r1": 1}
        out.update({f"p{port}_{name}": level for name, level in wanted.items()})
    start = captured if check == "hold" else 1 - captured
    out.update({f"{pin.name}_from": start, f"{pin.name}_to": 1 - start, f"{pin.name}_at": f"{edge_ps + move_ps:.6g}p"})
    # Set the run's end itself: signoff refuses a row parameter that only another parameter uses.
    out["t_stop"] = f"{edge_ps + HIGH_PS + TAIL_PS + clock / 4:.6g}p"
    return out


def changed(values: dict) -> dict:
    """The parameters whose value differs from the deck's own, so that a signoff row names only what it sets."""
    path = decks.template(TEMPLATE)
    out = {}
    for name, value in values.items():
        given = decks.spice_number(str(value)) if isinstance(value, str) else float(value)
        try:
            own = decks.param(path, name)
        except decks.DeckError:
            # keep a parameter that the deck gives as an expression
            own = math.nan
        if not math.isclose(given, own, rel_tol=1e-9, abs_tol=1e-18):
            out[name] = value
    return out


def netlist(port: int) -> Path:
    """The reduced macro at the window with one port's logic alone."""
    return kitmod.CELLS_DIR / f"{macro.NAME}_port{port}.spice"


def prepare(kit: kitmod.Kit) -> list[Path]:
    chain = access.committed_chain(access.read())
    return [macro.write(kit, netlist(port), (port,), {port: chain.stages[port]}, {port: chain.trim[port]})
            for port in PORTS]


def port_lines(lines: list[str], port: int) -> list[str]:
    """The lines that one port's netlist can run: those marked with another port's mark are dropped."""
    kept = []
    for line in lines:
        mark = PORT_MARK.search(line)
        if mark is None:
            kept.append(line)
        elif int(mark.group(1)) not in PORTS:
            raise decks.DeckError(f"{TEMPLATE} marks a line with port {mark.group(1)}, which the macro lacks")
        elif int(mark.group(1)) == port:
            kept.append(line)
    return kept


def port_text(port: int, path: Path) -> str:
    """The template for one port's netlist, including it."""
    return "\n".join(port_lines(access.deck_text(TEMPLATE, path).splitlines(), port)) + "\n"


def render(kit: kitmod.Kit, port: int, values: dict, tmax_ps: float | None = None) -> str:
    extra = {"tmax": f"{tmax_ps:g}p"} if tmax_ps is not None else {}
    return decks.render(decks.template(TEMPLATE), kit, CORNER.process, 1, CORNER.temp,
                        {"vdd": CORNER.vdd, **values, **extra}, port_text(port, netlist(port)))


@dataclass
class Search:
    """A search for the least value that works, with every trial it ran."""
    value: float = math.nan
    failing: float = math.nan
    trials: list[tuple[float, bool]] = field(default_factory=list)


def resolution(value_ps: float) -> float:
    return max(RESOLUTION_PS, RESOLUTION_SHARE * abs(value_ps))


def search(works, guess: float, step: float, expansions: int = EXPANSIONS) -> Search:
    """The least value that works, where works(value) is a trial: a step out from the guess that doubles until the
    verdict turns, then bisection to 1% or 1 ps; a verdict that never turns within the expansions fails."""
    found = Search()

    def trial(value: float) -> bool:
        verdict = bool(works(value))
        found.trials.append((value, verdict))
        return verdict

    good, bad = (guess, None) if trial(guess) else (None, guess)
    for count in range(expansions):
        # step down from a working value, or up from a failing one
        candidate = good - step * 2 ** count if bad is None else bad + step * 2 ** count
        if trial(candidate):
            good = candidate
        else:
            bad = candidate
        if good is not None and bad is not None:
            break
    if good is None or bad is None:
        side = "works" if bad is None else "fails"
        raise runs.StudyError(f"the search {side} at every value from {guess:.1f} ps over {expansions} steps")
    while good - bad > resolution(good):
        middle = (good + bad) / 2
        if trial(middle):
            good = middle
        else:
            bad = middle
    found.value, found.failing = good, bad
    return found


def inversions(trials: list[tuple[float, bool]]) -> list[tuple[float, float]]:
    """Each pair of trials where a value works below one that fails, as (working, failing) values."""
    return [(low, high) for low, low_works in trials for high, high_works in trials
            if low < high and low_works and not high_works]


def short_of(value_ps: float) -> float:
    """A constraint 30% short of its value: an arrival or removal nearer the edge's capture by 30% of its size."""
    return value_ps - (1 - SHORT) * abs(value_ps)


class Pool:
    """ngspice runs shared among the searches, one folder each and as many at once as there are cores."""

    def __init__(self, kit: kitmod.Kit, tmax_ps: float | None = None):
        self.kit, self.tmax_ps = kit, tmax_ps
        self.slots = threading.Semaphore(runs.workers())
        self.lock = threading.Lock()
        self.count = 0

    def works(self, pin: Pin, check: str, edge: str, value_ps: float, related_ps: float, constrained_ps: float,
              label: str = "", extra: dict | None = None) -> bool:
        with self.lock:
            self.count += 1
            number = self.count
        folder = runs.RUNS / STUDY / CORNER.name / (label or f"trial_{number:05d}")
        values = {**params(pin, check, edge, value_ps, related_ps, constrained_ps), **(extra or {})}
        text = render(self.kit, pin.port, values, self.tmax_ps)
        with self.slots:
            found = runs.run_deck(folder, text, [f"p{pin.port}_works", f"p{pin.port}_sensed_ps"], {})
        shutil.rmtree(folder, ignore_errors=True)
        verdict = found[f"p{pin.port}_works"]
        if verdict not in (0.0, 1.0):
            raise runs.StudyError(f"{pin.name} {check} {edge} at {value_ps:.1f} ps gave a verdict of {verdict:g}")
        return verdict == 1.0


def stamp(pin: Pin) -> str:
    """What a table's searches rest on: the deck's lines other than comments, the port's netlist and the search's
    settings."""
    lines = [line for line in decks.template(TEMPLATE).read_text().splitlines() if not line.startswith("*")]
    text = "\n".join(lines) + netlist(pin.port).read_text() + repr(
        (RELATED_PS, CONSTRAINED_PS, HIGH_PS, TAIL_PS, LEAD_PS, SHORT, RESOLUTION_PS, RESOLUTION_SHARE, pin))
    return hashlib.sha256(text.encode()).hexdigest()


def table_search(pool: Pool, pin: Pin, check: str, edge: str) -> list[dict]:
    """One table's rows; the points of a finished search on the same deck, netlist and settings are read again, and
    only what they lack is searched."""
    kept = runs.RUNS / STUDY / CORNER.name / f"{pin.name}_{check}_{edge}.json"
    digest = stamp(pin)
    known: dict[tuple[float, float], list[dict]] = {}
    axes = None
    if kept.is_file():
        saved = json.loads(kept.read_text())
        if saved.get("stamp") == digest:
            for row in saved["rows"]:
                known.setdefault((row["related_ps"], row["constrained_ps"]), []).append(row)
            grid = [row for row in saved["rows"] if row["kind"] == "grid"]
            axes = (sorted({row["related_ps"] for row in grid}), sorted({row["constrained_ps"] for row in grid}))
            print(f"  {pin.name} {check} {edge}: {len(known)} points read again from {kept.name}", flush=True)
    rows = searched_table(pool, pin, check, edge, known, axes)
    kept.parent.mkdir(parents=True, exist_ok=True)
    kept.write_text(json.dumps({"stamp": digest, "rows": rows}))
    return rows


def cell_centres(related: list[float], constrained: list[float]) -> list[tuple[float, float]]:
    return [((related[i] + related[i + 1]) / 2, (constrained[j] + constrained[j + 1]) / 2)
            for i in range(len(related) - 1) for j in range(len(constrained) - 1)]


def centre_misses(values: dict[tuple[float, float], float], related: list[float],
                  constrained: list[float]) -> list[tuple[float, float]]:
    """The cell centres whose value misses the grid's bilinear lookup by more than 5% or 2 ps."""
    grid = np.array([[values[(r, c)] for c in constrained] for r in related])
    return [point for point in cell_centres(related, constrained)
            if abs(arcs.interpolate(related, constrained, grid, *point) - values[point]) > arcs.allowed(values[point])]


def refine(missed: list[tuple[float, float]], values: dict[tuple[float, float], float], related: list[float],
           constrained: list[float]) -> list[str]:
    """Split each missed cell along the axis over which the table changes more, and give the points added."""
    cells = []
    for point in missed:
        i = max(k for k, r in enumerate(related) if r < point[0])
        j = max(k for k, c in enumerate(constrained) if c < point[1])
        cells.append((i, j, np.array([[values[(r, c)] for c in constrained[j:j + 2]] for r in related[i:i + 2]])))
    return [f"{value:g} ps of {'clock' if axis == 0 else 'input'} transition"
            for axis, value in arcs.split(cells, related, constrained)]


def searched_table(pool: Pool, pin: Pin, check: str, edge: str,
                   known: dict[tuple[float, float], list[dict]] | None = None,
                   axes: tuple[list[float], list[float]] | None = None) -> list[dict]:
    """Every grid point and cell centre of one table, each searched and then tried 30% short, with a cell split
    where its centre misses its lookup; a point whose trials work below a failing value is reported as not
    monotonic."""
    related, constrained = (list(axes[0]), list(axes[1])) if axes else (list(RELATED_PS), list(CONSTRAINED_PS))
    results = {point: {row["quantity"]: row["value"] for row in rows} for point, rows in (known or {}).items()}
    label = f"{pin.name} {check} {edge}"

    def one(point: tuple[float, float], guess: float, step: float) -> dict[str, float]:
        result = search(lambda v: pool.works(pin, check, edge, v, *point), guess, step)
        short = short_of(result.value)
        result.trials.append((short, pool.works(pin, check, edge, short, *point)))
        print(f"  {label} at {point[0]:g} and {point[1]:g} ps: {result.value:.1f} ps after {len(result.trials)} "
              "trials", flush=True)
        found = {"value": result.value, "failing": result.failing, "trials": len(result.trials),
                 "short_works": int(result.trials[-1][1])}
        bad = inversions(result.trials)
        found["inversions"] = len(bad)
        if bad:
            low, high = min(bad, key=lambda pair: pair[1] - pair[0])
            found.update(inversion_works=low, inversion_fails=high)
            print(f"  {label} at {point[0]:g} and {point[1]:g} ps is not monotonic: it works at {low:.1f} ps and "
                  f"fails at {high:.1f} ps", flush=True)
        return found

    def run(wanted: list[tuple[float, float]]) -> None:
        with ThreadPoolExecutor(max_workers=len(wanted)) as threads:
            guesses = [guess_at(values(), p) for p in wanted]
            for point, found in zip(wanted, threads.map(lambda a: one(a[0], a[1], STEP_PS), zip(wanted, guesses))):
                results[point] = found

    def values() -> dict[tuple[float, float], float]:
        return {point: found["value"] for point, found in results.items()}

    added: list[str] = []
    for number in range(1, ROUNDS + 1):
        grid = [(r, c) for r in related for c in constrained]
        if not results:
            results[grid[0]] = one(grid[0], FIRST_GUESS[(pin.port, check)], FIRST_STEP_PS)
        # search the grid points next to a searched one, from its value, then the centres
        while rest := [p for p in grid if p not in results]:
            run([p for p in rest if any(p[0] == q[0] or p[1] == q[1] for q in results)] or rest)
        if centres := [p for p in cell_centres(related, constrained) if p not in results]:
            run(centres)
        missed = centre_misses(values(), related, constrained)
        if not missed or number == ROUNDS:
            break
        added += refine(missed, values(), related, constrained)
        print(f"  {label}: {len(missed)} centres miss; added {', '.join(added)}", flush=True)

    grid = {(r, c) for r in related for c in constrained}
    rows = []
    for point, found in results.items():
        base = {"pin": pin.name, "check": check, "edge": edge, "kind": "grid" if point in grid else "between",
                "related_ps": point[0], "constrained_ps": point[1]}
        rows += [{**base, "quantity": quantity, "value": value} for quantity, value in found.items()]
    return rows


def guess_at(known: dict[tuple[float, float], float], point: tuple[float, float]) -> float:
    """A point's first guess: the line through searched points on each side of it along either axis, the plane
    through the nearest points, or their mean."""
    for axis in (0, 1):
        line = sorted((p[axis], v) for p, v in known.items() if p[1 - axis] == point[1 - axis])
        below = [pair for pair in line if pair[0] < point[axis]]
        above = [pair for pair in line if pair[0] > point[axis]]
        if below and above:
            (x0, y0), (x1, y1) = below[-1], above[0]
            return y0 + (y1 - y0) * (point[axis] - x0) / (x1 - x0)
    same_row = [p for p in known if p[0] == point[0]]
    same_column = [p for p in known if p[1] == point[1]]
    if same_row and same_column:
        corner = [(r, c) for (r, _) in same_column for (_, c) in same_row if (r, c) in known]
        if corner:
            a, b, c = same_row[0], same_column[0], corner[0]
            return known[a] + known[b] - known[c]
    near = same_row + same_column or list(known)
    return float(np.mean([known[p] for p in near]))


def study(kit: kitmod.Kit | None = None, only: tuple[str, ...] = ()) -> Path:
    """Setup and hold of every input over clock and input transition, each by search on one port's reduced macro,
    with the grid point that CI checks tried at the value and 30% short of it by a whole access."""
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)
    access.prepare(kit)
    prepare(kit)
    pool = Pool(kit)
    chosen = [pin for pin in PINS if not only or pin.name in only]
    jobs = [(pin, check, edge) for pin in chosen for check in CHECKS for edge in EDGES]
    print(f"constraints study at {CORNER.name}: {len(jobs)} tables over clock transitions "
          f"{', '.join(f'{r:g}' for r in RELATED_PS)} ps and input transitions "
          f"{', '.join(f'{c:g}' for c in CONSTRAINED_PS)} ps", flush=True)
    with ThreadPoolExecutor(max_workers=len(jobs)) as threads:
        parts = list(threads.map(lambda job: table_search(pool, *job), jobs))
    rows = [row for part in parts for row in part]
    if not only or FLOP_CASE[0] in only:
        rows += halving(kit, rows) + short_high(kit, rows)
    target = tables.path(CORNER.name, STUDY)
    if only and target.is_file():
        kept = read(target)
        kept = kept[~kept["pin"].isin(only)]
        rows = kept[COLUMNS].to_dict("records") + rows
    trials = sum(int(row["value"]) for row in rows if row["quantity"] == "trials")
    provenance = (f"made by: idras characterise constraints; nominal runs, no mismatch samples, of decks/{TEMPLATE} "
                  f"on the reduced macro at the window with one port's logic alone, from {CORNER.process} at "
                  f"{CORNER.vdd:g} V and {CORNER.temp:g} C; clock high {HIGH_PS:g} ps; searched to "
                  f"{100 * RESOLUTION_SHARE:g}% or {RESOLUTION_PS:g} ps; {trials} runs in the tables' searches and "
                  f"their trials 30% short; kit {kit.name}")
    tables.write(target, provenance, rows, COLUMNS)
    print(f"wrote {tables.shown(target)}", flush=True)
    if not only or FLOP_CASE[0] in only:
        record_flop_clock(kit, read(target))
    return target


def halving(kit: kitmod.Kit, rows: list[dict]) -> list[dict]:
    """The flip-flop case searched again at its grid point with half the deck's largest time step."""
    name, check, edge = FLOP_CASE
    value = grid_value(rows, name, check, edge)
    step = decks.param(decks.template(TEMPLATE), "tmax") * 1e12 / 2
    pool = Pool(kit, step)
    halved = search(lambda v: pool.works(BY_NAME[name], check, edge, v, *GRID_POINT, f"half_step_{v:.1f}"), value,
                    STEP_PS / 4)
    print(f"  {name} {check} {edge} at {GRID_POINT[0]:g} and {GRID_POINT[1]:g} ps with a {step:g} ps step: "
          f"{halved.value:.1f} ps against {value:.1f} ps", flush=True)
    return [{"pin": name, "check": check, "edge": edge, "kind": "grid", "related_ps": GRID_POINT[0],
             "constrained_ps": GRID_POINT[1], "quantity": "value_half_step", "value": halved.value}]


def grid_value(rows: list[dict], name: str, check: str, edge: str) -> float:
    return next(row["value"] for row in rows if (row["pin"], row["check"], row["edge"], row["kind"]) ==
                (name, check, edge, "grid") and (row["related_ps"], row["constrained_ps"]) == GRID_POINT
                and row["quantity"] == "value")


def short_high(kit: kitmod.Kit, rows: list[dict]) -> list[dict]:
    """addr0's four tables at the grid point searched again with clk0 high for its published min_pulse_width alone:
    clk_buf0 then stops short of the rail, and the flip-flop's master closes less."""
    high = cycle.published(cycle.read(), "high", 0)
    pool, pin = Pool(kit), BY_NAME[FLOP_CASE[0]]
    jobs = [(check, edge) for check in CHECKS for edge in EDGES]

    def one(job: tuple[str, str]) -> dict:
        check, edge = job
        value = grid_value(rows, pin.name, check, edge)
        found = search(lambda v: pool.works(pin, check, edge, v, *GRID_POINT, extra={"high": f"{high:.6g}p"}),
                       value, STEP_PS / 4)
        print(f"  {pin.name} {check} {edge} with clk0 high {high:.0f} ps: {found.value:.1f} ps against {value:.1f} "
              "ps", flush=True)
        return {"pin": pin.name, "check": check, "edge": edge, "kind": "grid", "related_ps": GRID_POINT[0],
                "constrained_ps": GRID_POINT[1], "quantity": "value_short_high", "value": found.value}

    with ThreadPoolExecutor(max_workers=len(jobs)) as threads:
        return list(threads.map(one, jobs))


def read(source: Path | None = None, text: str | None = None) -> pd.DataFrame:
    """The constraints table; a garbled table, or one whose table lacks a grid point, fails."""
    source = source or tables.path(CORNER.name, STUDY)
    frame = tables.read_frame(source, COLUMNS, ["value", "related_ps", "constrained_ps"], text,
                              keys=("pin", "check", "edge", "kind", "related_ps", "constrained_ps", "quantity"),
                              words=("pin", "check", "edge", "kind", "quantity")).reset_index()
    unknown = set(frame["kind"]) - {"grid", "between"}
    if unknown:
        raise tables.TableError(f"{source}: unknown kind {sorted(unknown)[0]}")
    for (name, check, edge), part in frame[frame["quantity"] == "value"].groupby(["pin", "check", "edge"]):
        grid = part[part["kind"] == "grid"]
        related, constrained = sorted(set(grid["related_ps"])), sorted(set(grid["constrained_ps"]))
        if len(related) < 2 or len(constrained) < 2 or len(grid) != len(related) * len(constrained):
            raise tables.TableError(f"{source}: {name}'s {check} {edge} is not a full grid")
    return frame


def table(frame: pd.DataFrame, pin: str, check: str, edge: str) -> tuple[list[float], list[float], np.ndarray]:
    """One constraint table: clock and input transitions in ps, and values in ps."""
    part = frame[(frame["pin"] == pin) & (frame["check"] == check) & (frame["edge"] == edge)
                 & (frame["kind"] == "grid") & (frame["quantity"] == "value")]
    if part.empty:
        raise tables.TableError(f"no {check} {edge} table of {pin}")
    related, constrained = sorted(set(part["related_ps"])), sorted(set(part["constrained_ps"]))
    lookup = {(row.related_ps, row.constrained_ps): row.value for row in part.itertuples()}
    return related, constrained, np.array([[lookup[(r, c)] for c in constrained] for r in related])


def between(frame: pd.DataFrame) -> pd.DataFrame:
    """Each cell centre's value beside its table's lookup, with the error and whether it misses 5% or 2 ps."""
    rows = []
    part = frame[(frame["kind"] == "between") & (frame["quantity"] == "value")]
    for row in part.itertuples():
        related, constrained, values = table(frame, row.pin, row.check, row.edge)
        looked_up = arcs.interpolate(related, constrained, values, row.related_ps, row.constrained_ps)
        rows.append({"pin": row.pin, "check": row.check, "edge": row.edge, "related_ps": row.related_ps,
                     "constrained_ps": row.constrained_ps, "measured": row.value, "looked_up": looked_up,
                     "error": looked_up - row.value, "miss": abs(looked_up - row.value) > arcs.allowed(row.value)})
    return pd.DataFrame(rows)


def not_monotonic(frame: pd.DataFrame) -> pd.DataFrame:
    """The points whose search found a value working below a failing one, or which worked 30% short."""
    keys = ["pin", "check", "edge", "kind", "related_ps", "constrained_ps"]
    wide = frame.pivot_table(index=keys, columns="quantity", values="value").reset_index()
    return wide[(wide["inversions"] > 0) | (wide["short_works"] > 0)]


# second simulation: the address flip-flop alone under the clock that the reduced macro gives it
FLOP_TEMPLATE = "flop_setup.sp"
FLOP_CASE = ("addr0", "setup", "rise")
FLOP_COLUMNS = ["time_ps", "volts"]
FLOP_POINTS = 2000


def flop_value(frame: pd.DataFrame) -> float:
    """The flip-flop case's value at the grid point, as the table gives it."""
    return float(arcs.interpolate(*table(frame, *FLOP_CASE), *GRID_POINT))


def flop_clock_path() -> Path:
    return tables.path(CORNER.name, "flop_clock")


def record_flop_clock(kit: kitmod.Kit, frame: pd.DataFrame) -> Path:
    """clk_buf0 in a run of the reduced macro with addr0 at its setup at the grid point, written with the run's
    clk0 edge."""
    pin, check, edge = BY_NAME[FLOP_CASE[0]], FLOP_CASE[1], FLOP_CASE[2]
    value = flop_value(frame)
    values = params(pin, check, edge, value, *GRID_POINT)
    folder = runs.RUNS / STUDY / CORNER.name / "flop_clock"
    text = render(kit, pin.port, values).replace("\n.end\n", "\n.control\nrun\nwrdata clock.txt v(xmacro.clk_buf0)\n"
                                                  ".endc\n.end\n")
    # Record without the verdict: a control block leaves the deck's param measures unset, and the
    # search has run the same deck at this value.
    measures = frozenset(re.findall(rf"^\.meas tran (p{pin.port}_\w+) param", text, re.M))
    runs.run_deck(folder, text, [], {}, may_fail=measures)
    samples = np.loadtxt(folder / "clock.txt")
    if samples.ndim != 2 or samples.shape[1] < 2 or len(samples) < 10:
        raise runs.StudyError(f"{folder / 'clock.txt'} holds no clock waveform")
    keep = np.unique(np.linspace(0, len(samples) - 1, min(FLOP_POINTS, len(samples))).astype(int))
    rows = [{"time_ps": samples[k, 0] * 1e12, "volts": samples[k, 1]} for k in keep]
    edge_ps = float(values["edge0"].removesuffix("p"))
    provenance = (f"made by: idras characterise constraints; clk_buf0 of a nominal run, no mismatch samples, of "
                  f"decks/{TEMPLATE} on the "
                  f"reduced macro with port 0 alone, {pin.name} at its {check} {edge}_constraint of {value:.1f} ps at "
                  f"{GRID_POINT[0]:g} ps of clock and {GRID_POINT[1]:g} ps of input transition; clk0 edge "
                  f"{edge_ps:.6g} ps; falling edge {edge_ps + HIGH_PS:.6g} ps; {len(rows)} of {len(samples)} points")
    target = flop_clock_path()
    tables.write(target, provenance, rows, FLOP_COLUMNS)
    print(f"wrote {tables.shown(target)}", flush=True)
    return target


def read_flop_clock(source: Path | None = None, text: str | None = None) -> tuple[pd.DataFrame, float, float]:
    """The recorded clock, with the clk0 edge and falling edge in ps from its first line."""
    source = source or flop_clock_path()
    frame = tables.read_frame(source, FLOP_COLUMNS, FLOP_COLUMNS, text, keys=("time_ps",), words=()).reset_index()
    head = (text if text is not None else source.read_text()).splitlines()[0]
    found = re.search(r"clk0 edge ([\d.e+-]+) ps; falling edge ([\d.e+-]+) ps", head)
    if found is None:
        raise tables.TableError(f"{source}: its first line gives no clk0 edge and falling edge")
    times = frame["time_ps"].to_numpy()
    if len(times) < 10 or np.any(np.diff(times) <= 0):
        raise tables.TableError(f"{source}: the clock's times do not rise")
    return frame, float(found.group(1)), float(found.group(2))


def flop_text(kit: kitmod.Kit, clock: pd.DataFrame, values: dict) -> str:
    points = " ".join(f"{t:.6g}p {v:.6g}" for t, v in zip(clock["time_ps"], clock["volts"]))
    text = access.deck_text(FLOP_TEMPLATE, netlist(0))
    text = text.replace("\n.option ", f"\nVclock clock 0 pwl({points})\n.option ", 1)
    return decks.render(decks.template(FLOP_TEMPLATE), kit, CORNER.process, 1, CORNER.temp,
                        {"vdd": CORNER.vdd, **values}, text)


def flop_setup(kit: kitmod.Kit, clock: pd.DataFrame, edge_ps: float, falling_ps: float, guess: float) -> Search:
    """addr0's setup from the flip-flop alone: the latest arrival before the clk0 edge whose level Q holds at the
    falling edge."""
    count = [0]
    captured = captured_level(*FLOP_CASE[1:])

    def works(value: float) -> bool:
        count[0] += 1
        values = {"constrained": f"{GRID_POINT[1]:.6g}p", "arrive": f"{edge_ps - value:.6g}p",
                  "start": 1 - captured, "judge": f"{falling_ps:.6g}p"}
        found = runs.run_deck(runs.RUNS / STUDY / CORNER.name / f"flop_{count[0]:03d}",
                              flop_text(kit, clock, values), ["captured"], {})
        return found["captured"] == 1

    return search(works, guess, STEP_PS / 4)


def check(corner_name: str = corners.DEFAULT.name, kit: kitmod.Kit | None = None) -> tuple[dict, list[str]]:
    """addr0's setup at the grid point against the flip-flop alone under the reduced macro's clk_buf0, within 5% or
    2 ps."""
    if corners.parse(corner_name) not in (CORNER, corners.DEFAULT):
        raise corners.CornerError(f"the constraints run at {CORNER.name} with the window of {corners.DEFAULT.name}, "
                                  f"not at {corner_name}")
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)
    access.prepare(kit)
    prepare(kit)
    frame = read()
    value = flop_value(frame)
    clock, edge_ps, falling_ps = read_flop_clock()
    alone = flop_setup(kit, clock, edge_ps, falling_ps, value)
    print(f"addr0 setup rise at {GRID_POINT[0]:g} and {GRID_POINT[1]:g} ps: {value:.1f} ps in the reduced macro, "
          f"{alone.value:.1f} ps from the flip-flop alone after {len(alone.trials)} trials", flush=True)
    misses = []
    if abs(alone.value - value) > arcs.allowed(value):
        misses.append(f"the flip-flop alone gives {alone.value:.1f} ps against the table's {value:.1f} ps, beyond "
                      f"{arcs.allowed(value):.1f} ps")
    return {"macro_setup_ps": value, "flop_setup_ps": alone.value, "flop_failing_ps": alone.failing}, misses
