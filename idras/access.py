"""Macro read study."""

import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from idras import corners, decks, kit as kitmod, macro, runs, tables, window

STUDY = "macro"
CORNER = corners.parse("tt_1v80_25C")
PORTS = macro.PORTS
READS = ("read0", "read1")
CHAINS = ("shipped", "window")
PERIOD = "8n"
TOLERANCE_PS = 1.0
TRIM_START_FF = 5.0
TRIM_LIMIT_FF = 200.0
TRIALS = 8
ROUNDS = 4
REPLICA_TOLERANCE = 0.05
EDGE_SHARE = 0.1
WINDOW = kitmod.REPORT / "window.csv"
COLUMNS = ["quantity", "unit", "chain", "port", "value"]
INCLUDE = re.compile(r"^\.include\s+\S*sram_1rw1r_32_256_8_sky130_reduced\.spice\s*$", re.M)
LIBRARY = re.compile(r"^\.lib\s.*$", re.M)

# figures of decks/macro_read.sp for each port, by name without the port
PER_PORT = {
    "wordline_after_fall_ps": ("wordline_after_fall", "ps"),
    "wordline_after_rise_ps": ("wordline_after_rise", "ps"),
    "read1_wordline_after_fall_ps": ("wordline_after_fall_read1", "ps"),
    "read1_wordline_after_rise_ps": ("wordline_after_rise_read1", "ps"),
    "wl_en_transition_ps": ("wl_en_transition", "ps"),
    "read0_t_ps": ("t_read0", "ps"),
    "read1_t_ps": ("t_read1", "ps"),
    "read0_sain_mv": ("sain_read0", "mV"),
    "read0_replica_ps": ("replica_read0", "ps"),
    "read0_chain_ps": ("chain_read0", "ps"),
    "read0_enable_ps": ("enable_read0", "ps"),
    "read1_access_ps": ("access_read1", "ps"),
    "read1_sense_to_dout_ps": ("sense_to_dout_read1", "ps"),
    "read0_from_rise_ps": ("dout_fall_read0_from_rise", "ps"),
    "read0_from_fall_ps": ("dout_fall_read0_from_fall", "ps"),
    "read0_transition_ps": ("transition_read0", "ps"),
    "read1_transition_ps": ("transition_read1", "ps"),
    "read0_precharge_ps": ("precharge_read0", "ps"),
    "read1_precharge_ps": ("precharge_read1", "ps"),
}
FIGURES = [f"p{port}_{name}" for port in PORTS for name in list(PER_PORT) + ["read0_right", "read1_right"]]
# dout's crossings, which a read that comes out wrong never makes
DOUT_FIGURES = ("read1_access_ps", "read1_sense_to_dout_ps", "read0_from_rise_ps", "read0_from_fall_ps",
                "read0_transition_ps", "read1_transition_ps")
DOUT_MEASURES = re.compile(r"^\.meas tran p[01]_(?:dout_fall|dout_rise|fall_start|fall_end|rise_start|rise_end|"
                           r"read0_from_rise_ps|read0_from_fall_ps|read1_access_ps|read1_sense_to_dout_ps|"
                           r"read0_transition_ps|read1_transition_ps)\s.*$", re.M)
SWEEP_FIGURES = [name for name in FIGURES if not name.endswith(DOUT_FIGURES)]
VERDICTS = {f"p{port}_{read}_right": f"port {port}'s {read.replace('read', 'read ')} came out wrong"
            for port in PORTS for read in READS}
WRITES = ("write1", "write0")
WRITE_FIGURES = [f"{write}_{kind}" for write in WRITES for kind in ("stored", "read_back")] + \
    ["write_pulse_ps", "write_precharge_ps"]


@dataclass(frozen=True)
class Chain:
    """Each port's delay_chain: its stage count and trim capacitor in fF."""
    stages: dict[int, int]
    trim: dict[int, float]

    def describe(self) -> str:
        return "; ".join(f"port {port} {self.stages[port]} stage{'s' if self.stages[port] > 1 else ''} and "
                         f"{self.trim[port]:.3f} fF" for port in PORTS)


SHIPPED = Chain({port: macro.STAGES for port in PORTS}, {port: 0.0 for port in PORTS})


def threshold_precharge_ps() -> float:
    """The precharge of the threshold study's deck, from its p_en_bar low time."""
    return decks.param(decks.template("threshold_tran.sp"), "tprecharge") * 1e12


def chosen_window(source: Path | None = None) -> float:
    """The window in ps that report/window.csv gives."""
    source = source or WINDOW
    frame = window.read_summary(source)
    if frame.loc["window", "unit"] != "ps":
        raise tables.TableError(f"{source}: no window in ps")
    value = float(frame.loc["window", "value"])
    if not math.isfinite(value) or value <= 0:
        raise tables.TableError(f"{source}: the window {value} is not a positive time")
    return value


def deck_text(template: str, netlist: Path) -> str:
    """A macro deck's text that includes the given reduced macro: in place of its own include, or after its .lib line
    where it has none, as in a signoff bench, whose cell list supplies the netlist."""
    text = decks.template(template).read_text()
    found = len(INCLUDE.findall(text))
    if found == 1:
        return INCLUDE.sub(f".include {netlist}", text)
    libraries = LIBRARY.findall(text)
    if found > 1 or len(libraries) != 1:
        raise decks.DeckError(f"{template} must include the reduced macro once, or have one .lib line and no include")
    return LIBRARY.sub(lambda match: f"{match.group(0)}\n.include {netlist}", text)


def simulate(kit: kitmod.Kit, chain: Chain, label: str, params: dict | None = None,
             template: str = "macro_read.sp", ports: tuple[int, ...] = PORTS, figures: list[str] | None = None,
             verdicts: dict[str, str] | None = None, timing_only: bool = False,
             may_fail: frozenset[str] = frozenset()) -> dict[str, float]:
    """One nominal run of a macro deck on a reduced macro with the given chain; timing_only drops dout's crossings,
    so that a read that comes out wrong still gives its t and verdict, and may_fail names measures that may find
    no crossing."""
    base = runs.RUNS / STUDY / CORNER.name
    netlist = macro.write(kit, base / f"{label}.spice", ports,
                          {p: chain.stages[p] for p in ports}, {p: chain.trim[p] for p in ports})
    text = deck_text(template, netlist)
    if timing_only:
        text = DOUT_MEASURES.sub("", text)
    text = decks.render(decks.template(template), kit, CORNER.process, 1, CORNER.temp,
                        {"vdd": CORNER.vdd, "period": PERIOD, **(params or {})}, text)
    return runs.run_deck(base / label, text, figures or FIGURES, VERDICTS if verdicts is None else verdicts,
                         may_fail=may_fail)


def per_port(values: dict[str, float]) -> dict[int, dict[str, float]]:
    return {port: {name: values[f"p{port}_{name}"] for name in PER_PORT} for port in PORTS}


def starting_edge(figures: dict[str, float], shift_ps: float) -> str:
    """The clock edge that starts a read: the one whose delay to the wordline holds, within a tenth of shift_ps,
    while the read 0's cycle has a high phase shift_ps longer than the read 1's."""
    fall = figures["read1_wordline_after_fall_ps"] - figures["wordline_after_fall_ps"]
    rise = figures["read1_wordline_after_rise_ps"] - figures["wordline_after_rise_ps"]
    allowed = EDGE_SHARE * shift_ps
    if abs(fall) <= allowed and abs(rise + shift_ps) <= allowed:
        return "falling"
    if abs(rise) <= allowed and abs(fall - shift_ps) <= allowed:
        return "rising"
    raise runs.StudyError(f"neither clock edge starts the read: with a {shift_ps:g} ps longer high phase the wordline "
                          f"moved by {fall:+.1f} ps from the falling edge and {rise:+.1f} ps from the rising edge")


def shift_ps() -> float:
    return decks.param(decks.template("macro_read.sp"), "shift") * 1e12


def t_of(values: dict[str, float], port: int) -> float:
    """A port's t, the later of its read 0 and read 1."""
    return max(values[f"p{port}_read0_t_ps"], values[f"p{port}_read1_t_ps"])


def stage_count(by_stages: dict[int, dict[str, float]], window_ps: float) -> dict[int, int]:
    """Each port's largest odd stage count whose untrimmed t stays at or below the window.

    by_stages holds the figures of a run at each odd stage count, the same count on both ports.
    """
    chosen = {}
    for port in PORTS:
        fitting = [stages for stages, values in by_stages.items() if t_of(values, port) <= window_ps]
        if not fitting:
            shortest = min(by_stages)
            raise runs.StudyError(f"port {port}'s t is {t_of(by_stages[shortest], port):.1f} ps with {shortest} "
                                  f"stage{'s' if shortest > 1 else ''}, above the {window_ps:.1f} ps window; no "
                                  "chain reaches it")
        if max(fitting) == max(by_stages):
            raise runs.StudyError(f"port {port}'s t stays below the {window_ps:.1f} ps window up to "
                                  f"{max(by_stages)} stages")
        chosen[port] = max(fitting)
    return chosen


def trim_search(measure, window_ps: float, start: dict[int, float]) -> tuple[dict[int, float], dict]:
    """Each port's trim capacitor that brings t to the window within TOLERANCE_PS, by the secant rule.

    measure(trim) runs the macro with those trims and gives its figures; start holds each port's t untrimmed.
    """
    trims = {port: 0.0 for port in PORTS}
    history = {port: [(0.0, start[port])] for port in PORTS}
    values: dict = {}
    for _ in range(TRIALS):
        done = [port for port in PORTS if abs(history[port][-1][1] - window_ps) <= TOLERANCE_PS / 2]
        if len(done) == len(PORTS):
            return trims, values
        for port in PORTS:
            if port in done:
                continue
            if len(history[port]) == 1:
                trims[port] = TRIM_START_FF
            else:
                (earlier_trim, earlier_t), (last_trim, last_t) = history[port][-2:]
                if last_t == earlier_t:
                    raise runs.StudyError(f"port {port}'s t does not move with its trim capacitor")
                trims[port] = last_trim + (window_ps - last_t) * (last_trim - earlier_trim) / (last_t - earlier_t)
            if not 0 <= trims[port] <= TRIM_LIMIT_FF:
                raise runs.StudyError(f"port {port}'s trim would be {trims[port]:.1f} fF, outside 0 to "
                                      f"{TRIM_LIMIT_FF:g} fF")
        values = measure(dict(trims))
        for port in PORTS:
            history[port].append((trims[port], t_of(values, port)))
    misses = [port for port in PORTS if abs(history[port][-1][1] - window_ps) > TOLERANCE_PS / 2]
    if misses:
        raise runs.StudyError(f"the trim search left port {misses[0]}'s t at {history[misses[0]][-1][1]:.2f} ps "
                              f"after {TRIALS} trials, against a {window_ps:.2f} ps window")
    return trims, values


def resize(kit: kitmod.Kit, window_ps: float) -> tuple[Chain, dict[str, float], dict[int, dict[str, float]]]:
    """The chain whose nominal t equals the window within TOLERANCE_PS on each port, with its figures and those of
    the untrimmed stage counts."""
    print(f"  re-sizing the delay_chain to a {window_ps:.2f} ps window", flush=True)

    # sweep the odd stage counts
    counts = list(range(1, macro.STAGES + 4, 2))
    with ThreadPoolExecutor(max_workers=min(len(counts), runs.workers())) as pool:
        found = list(pool.map(lambda stages: simulate(kit, Chain({p: stages for p in PORTS}, {p: 0.0 for p in PORTS}),
                                                      f"stages_{stages}", figures=SWEEP_FIGURES, verdicts={},
                                                      timing_only=True), counts))
    by_stages = dict(zip(counts, found))
    for stages, values in by_stages.items():
        print(f"    {stages} stages: " + ", ".join(
            f"port {p} t {t_of(values, p):.2f} ps, reads "
            + ("right" if values[f"p{p}_read0_right"] == values[f"p{p}_read1_right"] == 1 else "wrong")
            for p in PORTS), flush=True)
    stages = stage_count(by_stages, window_ps)

    # trim each port's chain to the window
    def by_trim(trim: dict[int, float]) -> dict[str, float]:
        values = simulate(kit, Chain(stages, trim), "trim")
        print("    " + ", ".join(f"port {p} {trim[p]:.3f} fF: t {t_of(values, p):.2f} ps" for p in PORTS), flush=True)
        return values

    start = {port: t_of(by_stages[stages[port]], port) for port in PORTS}
    trims, values = trim_search(by_trim, window_ps, start)
    if not values:
        values = by_trim(trims)
    return Chain(stages, trims), values, by_stages


def rows_of(chain_name: str, chain: Chain, values: dict[str, float]) -> list[dict]:
    out = []
    for port, figures in per_port(values).items():
        out.append({"quantity": "stages", "unit": "1", "chain": chain_name, "port": str(port),
                    "value": chain.stages[port]})
        out.append({"quantity": "trim", "unit": "fF", "chain": chain_name, "port": str(port),
                    "value": chain.trim[port]})
        out += [{"quantity": PER_PORT[name][0], "unit": PER_PORT[name][1], "chain": chain_name, "port": str(port),
                 "value": value} for name, value in figures.items()]
    return out


def precharge_ps(values: dict[str, float]) -> float:
    """The shortest p_en_bar low time of the run's reads."""
    return min(values[f"p{port}_{read}_precharge_ps"] for port in PORTS for read in READS)


def settle(resizing, precharge_of, rerun, window_of, threshold_ps, rounds: int = ROUNDS) -> tuple[list, list[str]]:
    """Re-size, and where the macro's precharge is shorter than the threshold deck's, rerun the threshold study at
    it and re-size again, until the precharge is long enough, the chain no longer changes or the rounds run out.

    resizing(window) gives (chain, figures); precharge_of(figures) the macro's precharge in ps; rerun(ps) runs the
    threshold study and the window search at that precharge; window_of() the window; threshold_ps() the
    threshold deck's precharge. Gives each round's (window, chain, precharge) and any miss.
    """
    history: list[tuple[float, Chain, float, dict]] = []
    for number in range(1, rounds + 1):
        window_ps = window_of()
        chain, values = resizing(window_ps)
        precharge = precharge_of(values)
        history.append((window_ps, chain, precharge, values))
        print(f"  round {number}: window {window_ps:.2f} ps, {chain.describe()}, precharge {precharge:.1f} ps "
              f"against the threshold deck's {threshold_ps():.1f} ps", flush=True)
        if precharge >= threshold_ps():
            return history, []
        if number > 1 and chain.stages == history[-2][1].stages and abs(window_ps - history[-2][0]) < TOLERANCE_PS:
            return history, [f"the chain settled in round {number}, but the macro's precharge {precharge:.1f} ps is "
                             f"still shorter than the threshold deck's {threshold_ps():.1f} ps"]
        if number < rounds:
            rerun(precharge)
    last, before = history[-1], history[-2] if len(history) > 1 else history[-1]
    return history, [f"the precharge rounds did not settle in {rounds}: the last two windows were "
                     f"{before[0]:.2f} and {last[0]:.2f} ps, with the macro's precharge {last[2]:.1f} ps against the "
                     f"threshold deck's {threshold_ps():.1f} ps"]


def rerun_threshold(precharge: float) -> None:
    """Stop: the threshold study, its CI sample and signoff's bench all take the deck's tprecharge, so a rerun at
    another precharge must change that default, which this study does not do."""
    raise runs.StudyError(f"the macro's precharge is {precharge:.1f} ps, shorter than the threshold deck's "
                          f"{threshold_precharge_ps():.1f} ps: set tprecharge in decks/threshold_tran.sp to it, run "
                          "idras characterise threshold and idras window, and run this study again "
                          "(signoff/pending: idras:macro-precharge-rerun)")


def study(kit: kitmod.Kit | None = None) -> Path:
    """The macro table: the shipped chain's figures and the re-sized chain's at the window; a miss of the rounds, a
    write or the replica deck fails the study once the table is written."""
    chosen_window(WINDOW)
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)

    # run the macro as shipped
    print(f"macro study at {CORNER.name}: the reduced macro read through its pins, period {PERIOD}s", flush=True)
    shipped = simulate(kit, SHIPPED, "shipped")
    for port in PORTS:
        edge = starting_edge(per_port(shipped)[port], shift_ps())
        print(f"  shipped port {port}: the {edge} clock edge starts the read; t {t_of(shipped, port):.2f} ps, access "
              f"{shipped[f'p{port}_read1_access_ps']:.1f} ps, precharge {shipped[f'p{port}_read0_precharge_ps']:.1f} ps",
              flush=True)
    second, misses = replica_check(kit, shipped["p0_read0_t_ps"], shipped["p0_wl_en_transition_ps"])
    print(f"  replica deck: t {second['replica_deck_t_ps']:.2f} ps against {second['shipped_port0_t_ps']:.2f} ps, "
          f"{100 * second['replica_deck_error']:+.2f}%", flush=True)

    # re-size to the window, in precharge rounds
    sweeps: list[dict[int, dict[str, float]]] = []

    def resizing(window_ps: float) -> tuple[Chain, dict[str, float]]:
        chain, values, by_stages = resize(kit, window_ps)
        sweeps.append(by_stages)
        return chain, values

    history, round_misses = settle(resizing, precharge_ps, rerun_threshold, lambda: chosen_window(WINDOW),
                                   threshold_precharge_ps)
    window_ps, chain, precharge, values = history[-1]

    # write and read back through both chains
    with ThreadPoolExecutor(max_workers=2) as pool:
        writes = dict(zip(CHAINS, pool.map(lambda each: write_check(kit, each, each is SHIPPED), (SHIPPED, chain))))
    misses += round_misses + writes["shipped"][1] + writes["window"][1]

    # write the table
    made = rows_of("shipped", SHIPPED, shipped) + rows_of("window", chain, values)
    for stages, found in sweeps[-1].items():
        made += [{"quantity": "t_untrimmed", "unit": "ps", "chain": f"stages_{stages}", "port": str(port),
                  "value": t_of(found, port)} for port in PORTS]
        made += [{"quantity": "reads_right", "unit": "1", "chain": f"stages_{stages}", "port": str(port),
                  "value": found[f"p{port}_read0_right"] * found[f"p{port}_read1_right"]} for port in PORTS]
    for name, (written, _) in writes.items():
        made += [{"quantity": quantity.removesuffix("_ps"), "unit": "ps" if quantity.endswith("_ps") else "1",
                  "chain": name, "port": "0", "value": written[quantity]} for quantity in WRITE_FIGURES]
    made += [{"quantity": "replica_deck_t", "unit": "ps", "chain": "shipped", "port": "0",
              "value": second["replica_deck_t_ps"]},
             {"quantity": "window", "unit": "ps", "chain": "window", "port": "both", "value": window_ps},
             {"quantity": "period", "unit": "ns", "chain": "both", "port": "both",
              "value": decks.spice_number(PERIOD) * 1e9},
             {"quantity": "shift", "unit": "ps", "chain": "both", "port": "both", "value": shift_ps()},
             {"quantity": "threshold_precharge", "unit": "ps", "chain": "window", "port": "both",
              "value": threshold_precharge_ps()},
             {"quantity": "rounds", "unit": "1", "chain": "window", "port": "both", "value": len(history)}]
    provenance = (f"made by: idras characterise macro; nominal runs, no mismatch samples, from {CORNER.process} at "
                  f"{CORNER.vdd:g} V and {CORNER.temp:g} C; window {window_ps:.2f} ps from "
                  f"{tables.shown(WINDOW)}; {chain.describe()}; {len(history)} precharge round"
                  f"{'s' if len(history) > 1 else ''}; kit {kit.name}")
    target = tables.path(CORNER.name, STUDY)
    tables.write(target, provenance, made, COLUMNS)
    print(f"wrote {tables.shown(target)}", flush=True)
    if misses:
        raise runs.StudyError("; ".join(misses))
    return target


def read(source: Path | None = None, text: str | None = None) -> pd.DataFrame:
    """The macro table; a garbled or partial table fails."""
    source = source or tables.path(CORNER.name, STUDY)
    frame = tables.read_frame(source, COLUMNS, ["value"], text, keys=("quantity", "chain", "port"),
                              words=("quantity", "unit", "chain", "port"))
    needed = [(quantity, chain, str(port)) for chain in CHAINS for port in PORTS
              for quantity in ["stages", "trim"] + [name for name, _ in PER_PORT.values()]]
    needed += [(figure.removesuffix("_ps"), chain, "0") for chain in CHAINS for figure in WRITE_FIGURES]
    needed += [("replica_deck_t", "shipped", "0"), ("window", "window", "both"), ("period", "both", "both"),
               ("shift", "both", "both"), ("threshold_precharge", "window", "both"), ("rounds", "window", "both")]
    needed += [("t_untrimmed", f"stages_{stages}", str(port)) for stages in (1, macro.STAGES) for port in PORTS]
    missing = [key for key in needed if key not in frame.index]
    if missing:
        raise tables.TableError(f"{source}: lacks {', '.join('/'.join(key) for key in missing[:3])}")
    return frame


def committed_chain(frame: pd.DataFrame) -> Chain:
    stages = {port: int(frame.loc[("stages", "window", str(port)), "value"]) for port in PORTS}
    trim = {port: float(frame.loc[("trim", "window", str(port)), "value"]) for port in PORTS}
    return Chain(stages, trim)


def reproduced(frame: pd.DataFrame, values: dict[str, float]) -> list[str]:
    """Each figure of the committed chain against the table, within 1 ps or 1 mV or 0.1% of it."""
    misses = []
    for port, figures in per_port(values).items():
        for name, value in figures.items():
            quantity, unit = PER_PORT[name]
            committed = float(frame.loc[(quantity, "window", str(port)), "value"])
            if abs(value - committed) > max(1.0, 1e-3 * abs(committed)):
                misses.append(f"port {port}'s {quantity} is {value:.2f} {unit} against the table's {committed:.2f}; "
                              "rerun idras characterise macro")
    return misses


def check(corner_name: str = corners.DEFAULT.name, kit: kitmod.Kit | None = None) -> tuple[dict, list[str]]:
    """The committed chain run afresh: t at the window within TOLERANCE_PS, every figure against the table, the
    edge that starts the read, the precharge against the threshold deck's, a write of 1 and of 0 read back at the
    study's period, and the replica deck against the shipped t."""
    if corners.parse(corner_name) not in (CORNER, corners.DEFAULT):
        raise corners.CornerError(f"the macro runs at {CORNER.name} with the window of {corners.DEFAULT.name}, not "
                                  f"at {corner_name}")
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)
    frame = read()
    chain = committed_chain(frame)
    window_ps = chosen_window(WINDOW)
    committed_window = float(frame.loc[("window", "window", "both"), "value"])
    print(f"macro check at {CORNER.name}: {chain.describe()}, window {window_ps:.2f} ps", flush=True)

    # run the read and the write side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        reading = pool.submit(simulate, kit, chain, "check")
        writing = pool.submit(write_check, kit, chain)
        values = reading.result()
        written, misses = writing.result()

    # hold the figures
    out: dict[str, float] = {"window_ps": window_ps}
    if abs(committed_window - window_ps) > TOLERANCE_PS:
        misses.append(f"the macro table was sized to a {committed_window:.2f} ps window, and the window is now "
                      f"{window_ps:.2f} ps; rerun idras characterise macro")
    for port in PORTS:
        t = t_of(values, port)
        out[f"port{port}_t_ps"] = t
        out[f"port{port}_access_read1_ps"] = values[f"p{port}_read1_access_ps"]
        if abs(t - window_ps) > TOLERANCE_PS:
            misses.append(f"port {port}'s t is {t:.2f} ps, {t - window_ps:+.2f} ps from the window")
        edge = starting_edge(per_port(values)[port], shift_ps())
        if edge != "falling":
            misses.append(f"the {edge} clock edge starts port {port}'s read, not the falling edge of the table")
    misses += reproduced(frame, values)
    precharge = precharge_ps(values)
    out["precharge_ps"] = precharge
    out["threshold_precharge_ps"] = threshold_precharge_ps()
    misses += precharge_misses(precharge, out["threshold_precharge_ps"])
    second, second_misses = replica_check(kit, float(frame.loc[("t_read0", "shipped", "0"), "value"]),
                                          float(frame.loc[("wl_en_transition", "shipped", "0"), "value"]))
    return {**out, **written, **second}, misses + second_misses


def precharge_misses(macro_ps: float, threshold_ps: float) -> list[str]:
    if macro_ps < threshold_ps:
        return [f"the macro's precharge is {macro_ps:.1f} ps, shorter than the {threshold_ps:.1f} ps of the threshold "
                "deck, so the window rests on thresholds the macro never has"]
    return []


def write_check(kit: kitmod.Kit, chain: Chain, shipped: bool = False) -> tuple[dict, list[str]]:
    """A 1 and a 0 written into bit 0 through port 0's pins, each read back, at the study's period."""
    values = simulate(kit, chain, "write_shipped" if shipped else "write", template="macro_write.sp", ports=(0,),
                      figures=WRITE_FIGURES, verdicts={})
    out, misses = {}, []
    for write in WRITES:
        stored, read_back = values[f"{write}_stored"], values[f"{write}_read_back"]
        out[f"{write}_stored"], out[f"{write}_read_back"] = stored, read_back
        print(f"  {'shipped chain, ' if shipped else ''}{write.replace('write', 'write of ')}: "
              f"{'stored' if stored == 1 else 'not stored'}, read back {'right' if read_back == 1 else 'wrong'}",
              flush=True)
        if stored != 1 or read_back != 1:
            misses.append(f"the {write.replace('write', 'write of ')} at the {PERIOD}s period came out wrong "
                          f"(stored {stored:g}, read back {read_back:g})")
    out["write_pulse_ps"] = values["write_pulse_ps"]
    out["write_precharge_ps"] = values["write_precharge_ps"]
    return out, misses


def prepare(kit: kitmod.Kit, folder: Path = kitmod.CELLS_DIR) -> list[Path]:
    """The reduced macro as shipped and, once the study has sized it, at the window."""
    made = [macro.write(kit, folder / f"{macro.NAME}_reduced.spice")]
    source = tables.path(CORNER.name, STUDY)
    if source.is_file():
        chain = committed_chain(read(source))
        made.append(macro.write(kit, folder / f"{macro.NAME}_window.spice", PORTS, chain.stages, chain.trim))
    return made


def cpu_seconds(folder: Path, text: str) -> float:
    """CPU-seconds of one ngspice run of text in folder, user plus system; a failed run fails."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs.run_deck(folder, text, [])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


PORT1_STATES = re.compile(r"\s*v\(xmacro\.(?:bank0_b[lr]1_\d|rbl_b[lr]1\w*|bank0_rbl_br1_1|bank0_port_data1_\w+)\)=\S+")


def port0_alone(text: str) -> str:
    """A macro_read.sp text for a reduced macro of port 0 alone: port 1's measures, probes, load and initial states
    go."""
    text = re.sub(r"^(?:\.meas tran p1_.*|Bbitline1 .*|Cload1 .*|\.meas tran p0_\w+ param=.*p1_.*)$", "", text,
                  flags=re.M)
    lines = []
    for line in text.splitlines():
        if line.startswith(".ic "):
            line = PORT1_STATES.sub("", line)
            if line.strip() == ".ic":
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def costs(kit: kitmod.Kit | None = None, resets: int = 3) -> dict[str, float]:
    """Device counts and the CPU-seconds of a load, of one alterparam and reset, and of one read's transient, for
    both ports and for port 0 alone."""
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)
    out: dict[str, float] = {}
    base = runs.RUNS / STUDY / "costs"
    for ports in (PORTS, (0,)):
        label = "ports_" + "".join(str(p) for p in ports)
        reduced, known = macro.build(kit, ports)
        for model, count in macro.device_count(reduced.leaves, known).items():
            out[f"{label}_{model.removeprefix('sky130_fd_pr__')}"] = count
        netlist = macro.write(kit, base / f"{label}.spice", ports)
        full = decks.render(decks.template("macro_read.sp"), kit, CORNER.process, 1, CORNER.temp,
                            {"vdd": CORNER.vdd, "period": PERIOD}, deck_text("macro_read.sp", netlist))
        if len(ports) == 1:
            full = port0_alone(full)
        loaded = re.sub(r"^\.tran .*$", "", re.sub(r"^\.meas .*$", "", full, flags=re.M), flags=re.M)
        # Quit from the control block: with no analysis, ngspice in batch mode exits with 1.
        loaded = loaded.replace("\n.end\n", "\n.control\necho loaded\nquit 0\n.endc\n.end\n")
        resetting = loaded.replace("echo loaded", "\n".join(["alterparam vdd = 1.8", "reset"] * resets))
        load = cpu_seconds(base / f"{label}_load", loaded)
        reset = (cpu_seconds(base / f"{label}_reset", resetting) - load) / resets
        read = (cpu_seconds(base / f"{label}_read", full) - load) / 3
        out.update({f"{label}_load_cpu_s": load, f"{label}_reset_cpu_s": reset, f"{label}_read_cpu_s": read})
        print(f"  ports {', '.join(map(str, ports))}: load {load:.1f}, alterparam and reset {reset:.1f}, one read's "
              f"transient {read:.1f} CPU-seconds", flush=True)
    return out


def replica_check(kit: kitmod.Kit, t_ps: float, wl_en_transition_ps: float) -> tuple[dict, list[str]]:
    """Port 0's shipped t against decks/macro_replica.sp, the replica path assembled from the kit's subckts and
    started by a ramp of the macro's wl_en rise."""
    text = decks.render(decks.template("macro_replica.sp"), kit, CORNER.process, 1, CORNER.temp,
                        {"vdd": CORNER.vdd, "wl_en_transition": f"{wl_en_transition_ps:.6g}p"})
    values = runs.run_deck(runs.RUNS / STUDY / CORNER.name / "replica", text,
                           ["t_ps", "replica_ps", "chain_ps", "enable_ps"])
    error = values["t_ps"] / t_ps - 1
    out = {"replica_deck_t_ps": values["t_ps"], "shipped_port0_t_ps": t_ps, "replica_deck_error": error}
    misses = []
    if abs(error) > REPLICA_TOLERANCE:
        misses.append(f"the replica deck gives t = {values['t_ps']:.1f} ps against the reduced macro's {t_ps:.1f} ps "
                      f"as shipped, {100 * error:+.1f}%, past {100 * REPLICA_TOLERANCE:g}%")
    return out, misses
