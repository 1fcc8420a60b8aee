"""Macro cycle: minimum period and pulse widths."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pandas as pd

from idras import access, arcs, kit as kitmod, runs, tables

STUDY = "cycle"
CORNER = access.CORNER
PORTS = arcs.PORTS
WRITE_PORT = 0
QUANTITIES = ("period", "high", "low")
PHASE_PS = 4000.0
TSTART_PS = 500.0
FIRST_CYCLE_PS = 8000.0
SETTLE_PS = 3000.0
LOWEST_SHARE = 0.25
RESOLUTION = 0.01
SHORT = 0.7
CLOSE = 0.95
T_SHRINK_PS = arcs.FLOOR_PS
COLUMNS = ["quantity", "port", "figure", "unit", "value"]
READ_FIGURES = [f"p{port}_{name}" for port in PORTS
                for name in ("works", "read1_right", "read0_right", "precharge_ps", "sensed_read1_ps",
                             "sensed_read0_ps")]
# measures that a read too short to come out right may lack, with those that use them
READ_MAY_FAIL = frozenset(f"p{port}_{name}" for port in PORTS
                          for name in ("rise50", "rise10", "rise90", "fall50", "fall90", "fall10", "cell_rise_ps",
                                       "rise_transition_ps", "cell_fall_ps", "fall_transition_ps", "word2",
                                       "sense2", "t_ps"))
WRITE_MAY_FAIL = frozenset({"write_on", "write_off", "write_pulse_ps", "precharge_on", "precharge_off",
                            "write_precharge_ps"})


def phases(quantity: str, value_ps: float) -> tuple[float, float]:
    """The high and low phases, in ps, of a cycle that stresses one quantity at value_ps."""
    if quantity == "period":
        return value_ps / 2, value_ps / 2
    if quantity == "high":
        return value_ps, PHASE_PS
    if quantity == "low":
        return PHASE_PS, value_ps
    raise runs.StudyError(f"unknown cycle quantity {quantity}")


def nominal(quantity: str) -> float:
    return 2 * PHASE_PS if quantity == "period" else PHASE_PS


def read_params(quantity: str, values: dict[int, float]) -> dict:
    """macro_arcs.sp's parameters for a cycle check: each port's phases, and a run long enough for the read 0 of
    cycle 3 on the slower port."""
    params: dict = {}
    ends = []
    for port in PORTS:
        high, low = phases(quantity, values[port])
        params[f"high{port}"], params[f"low{port}"] = f"{high:.6g}p", f"{low:.6g}p"
        ends.append(TSTART_PS + FIRST_CYCLE_PS + 2 * (high + low))
    params["t_stop"] = f"{max(ends) + SETTLE_PS:.6g}p"
    return params


def read_trial(kit: kitmod.Kit, quantity: str, values: dict[int, float], label: str) -> dict[str, float]:
    return runs.run_deck(runs.RUNS / STUDY / CORNER.name / label, arcs.render(kit, read_params(quantity, values)),
                         READ_FIGURES, {}, may_fail=READ_MAY_FAIL)


def held_tables(frame) -> dict[int, tuple[str, ...]]:
    """The tables each port's arcs must keep at a short cycle: both delays, and each transition that the Liberty
    carries."""
    missed = {(row.port, row.table) for row in arcs.between(frame).itertuples() if row.miss}
    return {port: tuple(name for name in arcs.TABLES
                        if name.startswith("cell_") or (port, name) not in missed) for port in PORTS}


def read_works(found: dict[str, float], port: int, reference: dict[str, float], held: tuple[str, ...] = ()) -> bool:
    """Both reads right after a precharge no shorter than the threshold deck's, with t no shorter than at the
    study's period and each held arc within 5% or 2 ps of its value there."""
    t = found.get(f"p{port}_t_ps")
    if found[f"p{port}_works"] != 1 or t is None or t < reference[f"p{port}_t_ps"] - T_SHRINK_PS:
        return False
    for name in held:
        key = f"p{port}_{name}_ps"
        if key not in found or abs(found[key] - reference[key]) > arcs.allowed(reference[key]):
            return False
    return True


def write_trial(kit: kitmod.Kit, chain: access.Chain, quantity: str, value_ps: float, label: str) -> dict:
    high, low = phases(quantity, value_ps)
    return access.simulate(kit, chain, label, {"high": f"{high:.6g}p", "low": f"{low:.6g}p"},
                           template="macro_write.sp", ports=(WRITE_PORT,), figures=["write_right"], verdicts={},
                           may_fail=WRITE_MAY_FAIL)


def at_floor(limit_ps: float, quantity: str) -> bool:
    """Whether a bisected limit lies within one resolution step of the bisection's untried floor, so that the
    operation may work below it."""
    return limit_ps <= (LOWEST_SHARE + RESOLUTION) * nominal(quantity)


def bisect(trial, good: dict, bad: dict, resolution: dict) -> dict:
    """The least value that works for each key, by bisection between a working and a failing value.

    trial(values) runs every key at its value and gives whether each key works; a key that has settled runs at its
    working value.
    """
    good, bad = dict(good), dict(bad)
    while any(good[key] - bad[key] > resolution[key] for key in good):
        values = {key: (good[key] + bad[key]) / 2 if good[key] - bad[key] > resolution[key] else good[key]
                  for key in good}
        verdict = trial(values)
        for key, value in values.items():
            if value == good[key]:
                continue
            if verdict[key]:
                good[key] = value
            else:
                bad[key] = value
    return good


def study(kit: kitmod.Kit | None = None) -> Path:
    """Each port's minimum period and high and low pulse widths: the read bisected on both ports and the write on
    port 0, published at the longest of the two and the threshold deck's precharge, and each checked at its value
    and short of it."""
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)
    access.prepare(kit)
    chain = access.committed_chain(access.read())
    floor = access.threshold_precharge_ps()
    print(f"cycle study at {CORNER.name}: {chain.describe()}; floor {floor:.0f} ps from the threshold deck",
          flush=True)

    # run the read at the study's period for its t and arcs
    held = held_tables(arcs.read())
    reference = read_trial(kit, "period", {port: 2 * PHASE_PS for port in PORTS}, "nominal")
    t_reference = {port: reference[f"p{port}_t_ps"] for port in PORTS}
    for port in PORTS:
        if not read_works(reference, port, reference, held[port]):
            raise runs.StudyError(f"port {port} does not read right at the study's {2 * PHASE_PS:g} ps period")
    print("  at 8 ns: " + ", ".join(f"port {p} t {t_reference[p]:.1f} ps, precharge "
                                    f"{reference[f'p{p}_precharge_ps']:.0f} ps" for p in PORTS), flush=True)

    def read_chain(quantity: str) -> dict:
        steps = [0]

        def trial(values: dict) -> dict:
            steps[0] += 1
            found = read_trial(kit, quantity, values, f"read_{quantity}_{steps[0]}")
            verdict = {port: read_works(found, port, reference, held[port]) for port in PORTS}
            print(f"    read {quantity} step {steps[0]}: " + ", ".join(
                f"port {p} {values[p]:.0f} ps {'works' if verdict[p] else 'fails'}" for p in PORTS), flush=True)
            return verdict

        top = nominal(quantity)
        return bisect(trial, {p: top for p in PORTS}, {p: LOWEST_SHARE * top for p in PORTS},
                      {p: RESOLUTION * top for p in PORTS})

    def write_chain(quantity: str) -> dict:
        steps = [0]

        def trial(values: dict) -> dict:
            steps[0] += 1
            found = write_trial(kit, chain, quantity, values[WRITE_PORT], f"write_{quantity}_{steps[0]}")
            works = found["write_right"] == 1
            print(f"    write {quantity} step {steps[0]}: {values[WRITE_PORT]:.0f} ps "
                  f"{'works' if works else 'fails'}", flush=True)
            return {WRITE_PORT: works}

        top = nominal(quantity)
        return bisect(trial, {WRITE_PORT: top}, {WRITE_PORT: LOWEST_SHARE * top}, {WRITE_PORT: RESOLUTION * top})

    # bisect the read and the write of each quantity side by side
    jobs = [(kind, quantity) for quantity in QUANTITIES for kind in ("read", "write")]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        limits = dict(zip(jobs, pool.map(lambda job: (read_chain if job[0] == "read" else write_chain)(job[1]),
                                         jobs)))
    rows: list[dict] = []
    published: dict[tuple[str, int], float] = {}
    binding: dict[tuple[str, int], str] = {}
    for quantity in QUANTITIES:
        for port in PORTS:
            read_limit = limits[("read", quantity)][port]
            if at_floor(read_limit, quantity):
                raise runs.StudyError(f"port {port}'s read works down to the bisection's floor for {quantity}")
            candidates = {"read": read_limit, "floor": floor}
            if port == WRITE_PORT:
                candidates["write"] = limits[("write", quantity)][port]
                # Record a write that works down to the bisection's floor as such: its limit lies below.
                rows.append({"quantity": quantity, "port": str(port), "figure": "write_at_floor", "unit": "1",
                             "value": int(at_floor(candidates["write"], quantity))})
            kind = max(candidates, key=candidates.get)
            published[(quantity, port)], binding[(quantity, port)] = candidates[kind], kind
            rows += [{"quantity": quantity, "port": str(port), "figure": f"{name}_limit", "unit": "ps",
                      "value": value} for name, value in candidates.items()]
            rows.append({"quantity": quantity, "port": str(port), "figure": "published", "unit": "ps",
                         "value": candidates[kind]})
            print(f"  port {port} {quantity}: read {read_limit:.0f} ps"
                  + (f", write {candidates['write']:.0f} ps" if "write" in candidates else "")
                  + f", published {candidates[kind]:.0f} ps ({kind})", flush=True)

    # check each published value, and the binding operation short of it
    checks = []
    for quantity in QUANTITIES:
        for share, name in ((1.0, "at"), (CLOSE, "close"), (SHORT, "short")):
            checks.append(("read", quantity, share, name))
            checks.append(("write", quantity, share, name))

    def check(job: tuple) -> tuple:
        kind, quantity, share, name = job
        values = {port: share * published[(quantity, port)] for port in PORTS}
        if kind == "read":
            found = read_trial(kit, quantity, values, f"check_read_{quantity}_{name}")
            return job, {port: (read_works(found, port, reference, held[port]), found) for port in PORTS}
        found = write_trial(kit, chain, quantity, values[WRITE_PORT], f"check_write_{quantity}_{name}")
        return job, {WRITE_PORT: (found["write_right"] == 1, found)}

    with ThreadPoolExecutor(max_workers=runs.workers()) as pool:
        results = dict(pool.map(check, checks))
    misses = []
    for quantity in QUANTITIES:
        for port in PORTS:
            value = published[(quantity, port)]
            kinds = ("read", "write") if port == WRITE_PORT else ("read",)
            for kind in kinds:
                works_at = results[(kind, quantity, 1.0, "at")][port][0]
                rows.append({"quantity": quantity, "port": str(port), "figure": f"{kind}_works_at", "unit": "1",
                             "value": int(works_at)})
                if not works_at:
                    misses.append(f"port {port}'s {kind} fails at its published {quantity} of {value:.0f} ps")
            bound = binding[(quantity, port)]
            for kind in kinds:
                for share, name in ((CLOSE, "close"), (SHORT, "short")):
                    fails = not results[(kind, quantity, share, name)][port][0]
                    rows.append({"quantity": quantity, "port": str(port), "figure": f"{kind}_fails_{name}",
                                 "unit": "1", "value": int(fails)})
                    if name == "short" and kind == bound and not fails:
                        misses.append(f"port {port}'s {kind} still works {100 * (1 - SHORT):.0f}% short of its "
                                      f"{quantity} of {value:.0f} ps")
            found = results[("read", quantity, 1.0, "at")][port][1]
            rows.append({"quantity": quantity, "port": str(port), "figure": "precharge_at", "unit": "ps",
                         "value": found[f"p{port}_precharge_ps"]})
            rows += [{"quantity": quantity, "port": str(port), "figure": f"{name}_at", "unit": "ps",
                      "value": found[f"p{port}_{name}_ps"]} for name in ("t",) + held[port]
                     if f"p{port}_{name}_ps" in found]
            # keep what the read gave 5% short, so that signoff's row can hold the figure that failed
            close = results[("read", quantity, CLOSE, "close")][port][1]
            rows.append({"quantity": quantity, "port": str(port), "figure": "works_close", "unit": "1",
                         "value": close[f"p{port}_works"]})
            rows += [{"quantity": quantity, "port": str(port), "figure": f"{name}_close", "unit": "ps",
                      "value": close[f"p{port}_{name}_ps"]} for name in ("t",) + held[port]
                     if f"p{port}_{name}_ps" in close]
            rows.append({"quantity": quantity, "port": str(port), "figure": "bound_by_write", "unit": "1",
                         "value": int(bound == "write")})
    for port in PORTS:
        rows.append({"quantity": "reference", "port": str(port), "figure": "t_at", "unit": "ps",
                     "value": t_reference[port]})
        rows += [{"quantity": "reference", "port": str(port), "figure": f"{name}_at", "unit": "ps",
                  "value": reference[f"p{port}_{name}_ps"]} for name in held[port]]
    provenance = (f"made by: idras characterise cycle; nominal runs, no mismatch samples, of decks/macro_arcs.sp "
                  f"(both ports) and decks/macro_write.sp (port {WRITE_PORT}) on the reduced macro at the window, from "
                  f"{CORNER.process} at {CORNER.vdd:g} V and {CORNER.temp:g} C; bisected to {100 * RESOLUTION:g}% from "
                  f"{LOWEST_SHARE:g} of the study's phases; floor {floor:.0f} ps; {chain.describe()}; kit {kit.name}")
    target = tables.path(CORNER.name, STUDY)
    tables.write(target, provenance, rows, COLUMNS)
    print(f"wrote {tables.shown(target)}", flush=True)
    if misses:
        raise runs.StudyError("; ".join(misses))
    return target


def read(source: Path | None = None, text: str | None = None) -> pd.DataFrame:
    source = source or tables.path(CORNER.name, STUDY)
    frame = tables.read_frame(source, COLUMNS, ["value"], text, keys=("quantity", "port", "figure"),
                              words=("quantity", "port", "figure", "unit"))
    needed = [(quantity, str(port), "published") for quantity in QUANTITIES for port in PORTS]
    missing = [key for key in needed if key not in frame.index]
    if missing:
        raise tables.TableError(f"{source}: lacks {'/'.join(missing[0])}")
    return frame


def published(frame: pd.DataFrame, quantity: str, port: int) -> float:
    return float(frame.loc[(quantity, str(port), "published"), "value"])
