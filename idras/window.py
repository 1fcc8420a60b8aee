"""Minimum sensing window of a memory for a read yield."""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from idras import corners, inputs as inputsmod, keff, kit as kitmod, plots, runs, tables, timer, yieldsim

DEFAULT_YIELD = 0.999
DEFAULT_MEMORY = "macro"
CURVE_POINTS = 41
CURVE_ENDS = (0.01, 1 - 1e-6)
CHECK_Z = 3.0
NUMERICAL_PS = 0.01
DIGEST = re.compile(r"inputs sha256 ([0-9a-f]{16})")
SUMMARY_COLUMNS = ["quantity", "unit", "value"]
BUILD = kitmod.BUILD / "window"


@dataclass(frozen=True)
class Result:
    window: float
    stages_m: int
    stages_n: float
    sigma_t: float
    exact_yield: float
    dies: int
    passed: int
    low: float
    high: float
    resolved: bool
    worst: float
    extremes: dict

    @property
    def ratio(self) -> float:
        return self.worst / self.window


def solve(memory: list[yieldsim.Bank], target: float, dies: int, seed: int, progress: bool = False) -> Result:
    """The statistical window, the literal sampler's yield there, and the worst-case window."""
    window = yieldsim.minimum_window(memory, target)
    first = memory[0]
    passed = yieldsim.literal(memory, window, dies, seed, progress)
    low, high = yieldsim.interval(passed, dies)
    worst, extremes = yieldsim.worst_case_window(memory, target)
    return Result(window=window, stages_m=first.stages_to_wordline, stages_n=yieldsim.stages_n(first, window),
                  sigma_t=yieldsim.window_sigma(first, window), exact_yield=yieldsim.die_yield(memory, window),
                  dies=dies, passed=passed, low=low, high=high, resolved=yieldsim.resolves(dies, target),
                  worst=worst, extremes=extremes)


def curve(memory: list[yieldsim.Bank], result: Result) -> pd.DataFrame:
    """Exact yield from a window of yield 0.01 to past the worst case."""
    start = yieldsim.minimum_window(memory, CURVE_ENDS[0])
    stop = max(result.worst, yieldsim.minimum_window(memory, CURVE_ENDS[1]))
    first = memory[0]
    rows = []
    for window in np.linspace(start, stop, CURVE_POINTS):
        failure = yieldsim.die_failure(memory, window)
        rows.append({"window_ps": window * yieldsim.PS_PER_NS, "stages_n": yieldsim.stages_n(first, window),
                     "sigma_t_ps": yieldsim.window_sigma(first, window) * yieldsim.PS_PER_NS,
                     "yield": 1 - failure, "failure": failure})
    return pd.DataFrame(rows)


def summary_rows(result: Result, target: float) -> list[dict]:
    ps = yieldsim.PS_PER_NS
    return [{"quantity": "target", "unit": "1", "value": target},
            {"quantity": "window", "unit": "ps", "value": result.window * ps},
            {"quantity": "stages_m", "unit": "1", "value": result.stages_m},
            {"quantity": "stages_n", "unit": "1", "value": result.stages_n},
            {"quantity": "sigma_t", "unit": "ps", "value": result.sigma_t * ps},
            {"quantity": "exact_yield", "unit": "1", "value": result.exact_yield},
            {"quantity": "literal_dies", "unit": "1", "value": result.dies},
            {"quantity": "literal_passed", "unit": "1", "value": result.passed},
            {"quantity": "literal_low", "unit": "1", "value": result.low},
            {"quantity": "literal_high", "unit": "1", "value": result.high},
            {"quantity": "worst_case_window", "unit": "ps", "value": result.worst * ps},
            {"quantity": "ratio", "unit": "1", "value": result.ratio}]


def describe(memory: list[yieldsim.Bank], name: str) -> str:
    first = memory[0]
    return (f"{name}: {len(memory)} banks of {first.amplifiers} amplifiers of {first.cells} cells, "
            f"each bank with its own window")


def printed(result: Result, target: float, memory: list[yieldsim.Bank], name: str, corner: str,
            counted: bool) -> list[str]:
    ps = yieldsim.PS_PER_NS
    source = "counted from the macro netlist" if counted else "as given"
    first = memory[0]
    cells = sum(made.amplifiers * made.cells for made in memory)
    amplifiers = sum(made.amplifiers for made in memory)
    lines = [f"minimum sensing window at {corner}, read yield {target:g}",
             f"  memory             {describe(memory, name)}",
             f"  timer              t_d {first.stage * ps:.2f} ps, sigma_td {first.stage_sigma * ps:.3f} ps, "
             f"m = {result.stages_m} stages clock to wordline ({source})",
             f"  statistical        t = {result.window * ps:.1f} ps, n = {result.stages_n:.1f} stages, "
             f"sigma_t = {result.sigma_t * ps:.1f} ps, exact yield {result.exact_yield:.6f}",
             f"  literal sampler    {result.passed} of {result.dies} dies pass: yield {result.passed / result.dies:.5f}, "
             f"95% interval {result.low:.5f} to {result.high:.5f}"]
    if not result.resolved:
        lines.append(f"  flag               {result.dies} dies cannot resolve a yield of {target:g}; "
                     f"it needs {yieldsim.dies_needed(target)} (10 / (1 - Y))")
    lines += [f"  worst case         t = {result.worst * ps:.1f} ps: slowest cell of {cells} "
              f"(z {result.extremes['cell']:.2f}), worst threshold of {amplifiers} (z "
              f"{result.extremes['amplifier']:.2f}), shortest window of {len(memory)} (z {result.extremes['bank']:.2f})",
              f"  ratio              worst case / statistical = {result.ratio:.3f}"]
    read0, read1 = first.reads
    lines.append(f"  inputs             K0 {read0.slope:.3f} V/ns, K1 {read1.slope:.3f} V/ns, T0 "
                 f"{read0.threshold * 1e3:.1f} mV, T1 {read1.threshold * 1e3:.1f} mV, t0 {read0.offset * ps:.1f} and "
                 f"{read1.offset * ps:.1f} ps")
    return lines


def run(corner_name: str = corners.DEFAULT.name, target: float = DEFAULT_YIELD, memory_name: str = DEFAULT_MEMORY,
        stages_to_wordline: int | None = None, dies: int | None = None) -> Result:
    corner = corners.parse(corner_name)
    yieldsim.check_target(target)
    if stages_to_wordline is not None and stages_to_wordline < 0:
        raise yieldsim.YieldError(f"m = {stages_to_wordline} stages is negative")
    loaded = inputsmod.load(corner)
    made = yieldsim.default_bank(loaded, stages_to_wordline)
    memory = yieldsim.memory(memory_name, made)
    dies = dies if dies is not None else yieldsim.dies_needed(target)
    seed = runs.seed_for("literal", corner.name, 0)
    embedded = (corner == corners.DEFAULT and target == DEFAULT_YIELD and memory_name == DEFAULT_MEMORY
                and stages_to_wordline is None and dies == yieldsim.dies_needed(target))

    # search, sample and write
    print(f"window search at {corner.name}: exact yield by quadrature, then {dies} dies of the literal sampler",
          flush=True)
    result = solve(memory, target, dies, seed, progress=True)
    folder = kitmod.REPORT if embedded else BUILD / f"{corner.name}_{memory_name}_{target:g}"
    provenance = (f"made by: idras window --corner {corner.name} --yield {target:g} --memory {memory_name}"
                  f"{'' if stages_to_wordline is None else f' --stages-to-wordline {stages_to_wordline}'}"
                  f"{'' if embedded else f' --dies {dies}'}; exact yield by Gauss-Hermite quadrature "
                  f"({yieldsim.NODES} nodes), literal sampler {dies} dies from seed {seed}; inputs "
                  f"models/{corner.name}/slope.csv, threshold.csv, bitcell.csv and timer.csv, whose first lines name "
                  f"their seeds and samples (inputs sha256 {loaded.digest})")
    folder.mkdir(parents=True, exist_ok=True)
    tables.write(folder / "window.csv", provenance, summary_rows(result, target), SUMMARY_COLUMNS)
    points = curve(memory, result)
    tables.write(folder / "yield_vs_window.csv", provenance, points.to_dict("records"), list(points.columns))
    plotted = plots.yield_curve(folder / "yield_vs_window.png", points, result, target, corner.name, memory_name)
    print("\n".join(printed(result, target, memory, memory_name, corner.name, stages_to_wordline is None)))
    written = [folder / "window.csv", folder / "yield_vs_window.csv", plotted]
    print("wrote " + ", ".join(str(p.relative_to(kitmod.ROOT)) for p in written), flush=True)
    return result


def read_summary(source: Path) -> pd.DataFrame:
    frame = tables.read_frame(source, SUMMARY_COLUMNS, ["value"])
    if "window" not in frame.index or "target" not in frame.index:
        raise tables.TableError(f"{source}: lacks the window or the target")
    return frame


# sampling errors of the inputs

def perturbations(loaded: inputsmod.Inputs, made: yieldsim.Bank) -> list[tuple[str, float, object]]:
    """Each input with its standard error and how it moves a bank: (name, error, apply(bank, delta))."""
    bitcell, thresholds, timing = loaded.bitcell, loaded.threshold, loaded.timer
    out = []

    def on_read(index: int, field: str):
        def apply(bank: yieldsim.Bank, delta: float) -> yieldsim.Bank:
            reads = list(bank.reads)
            reads[index] = replace(reads[index], **{field: getattr(reads[index], field) + delta})
            return replace(bank, reads=tuple(reads))
        return apply

    for index in yieldsim.READS:
        read = str(index)
        source = bitcell.loc[keff.iread_name(read, "dual")]
        entry = thresholds.loc[f"threshold{read}"]
        n = int(entry["samples"])
        millivolt = 1e-3
        relative = float(source["se_sigma_over_mu"] / source["sigma_over_mu"])
        out.append((f"slope{read}_sigma", relative * made.reads[index].slope_sigma, on_read(index, "slope_sigma")))
        out.append((f"threshold{read}_mean", float(entry["sigma"]) * millivolt / math.sqrt(n),
                    on_read(index, "threshold")))
        out.append((f"threshold{read}_sigma", float(entry["sigma"]) * millivolt / math.sqrt(2 * (n - 1)),
                    on_read(index, "threshold_sigma")))
    rho = float(thresholds.loc["threshold0", "correlation"])
    n = int(thresholds.loc["threshold0", "samples"])
    out.append(("correlation", (1 - rho ** 2) / math.sqrt(n - 3),
                lambda bank, delta: replace(bank, correlation=bank.correlation + delta)))
    stage = timing.loc["stage_mean"]
    out.append(("stage", float(stage["sigma"]) / math.sqrt(int(stage["samples"])) / yieldsim.PS_PER_NS,
                lambda bank, delta: replace(bank, stage=bank.stage + delta)))
    pooled = timing.loc["stage"]
    dof = len(timer.inner_stages()) * (int(pooled["samples"]) - 1)
    out.append(("stage_sigma", float(pooled["sigma"]) / math.sqrt(2 * dof) / yieldsim.PS_PER_NS,
                lambda bank, delta: replace(bank, stage_sigma=bank.stage_sigma + delta)))
    return out


def window_error(memory_name: str, made: yieldsim.Bank, target: float,
                 loaded: inputsmod.Inputs) -> tuple[float, dict]:
    """Standard error of the window from the inputs' sampling errors, by central differences."""
    parts = {}
    for name, error, apply in perturbations(loaded, made):
        moved = [yieldsim.minimum_window(yieldsim.memory(memory_name, apply(made, sign * error)), target)
                 for sign in (1, -1)]
        parts[name] = (moved[0] - moved[1]) / 2
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts


def compare(committed: float, recomputed: float, tolerance: float, reason: str) -> list[str]:
    """A miss when the window moved from the report's by more than the tolerance."""
    if not tolerance > 0:
        raise yieldsim.YieldError("the window's tolerance must be positive")
    if abs(recomputed - committed) > tolerance:
        return [f"the window from the tables is {recomputed:.3f} ps, {recomputed - committed:+.3f} ps from the "
                f"report's {committed:.3f} ps, past {tolerance:.3g} ps ({reason})"]
    return []


def check(corner_name: str = corners.DEFAULT.name) -> tuple[dict, list[str]]:
    """The report's window against the window recomputed from the tables.

    Tables equal to the report's inputs must give its window to 0.01 ps; tables sampled afresh may
    move it by 3 standard errors of the inputs' sampling.
    """
    corner = corners.parse(corner_name)
    if corner != corners.DEFAULT:
        raise yieldsim.YieldError(f"the report holds the window of {corners.DEFAULT.name} only")
    source = kitmod.REPORT / "window.csv"
    summary = read_summary(source)
    recorded = DIGEST.search(source.read_text().splitlines()[0])
    if recorded is None:
        raise tables.TableError(f"{source}: the first line names no inputs sha256")
    target = float(summary.loc["target", "value"])
    loaded = inputsmod.load(corner)
    made = yieldsim.default_bank(loaded)
    ps = yieldsim.PS_PER_NS
    recomputed = yieldsim.minimum_window(yieldsim.memory(DEFAULT_MEMORY, made), target) * ps
    committed = float(summary.loc["window", "value"])
    values = {"report_window_ps": committed, "recomputed_window_ps": recomputed}
    if recorded.group(1) == loaded.digest:
        return values, compare(committed, recomputed, NUMERICAL_PS, "the tables are the report's inputs")
    error, parts = window_error(DEFAULT_MEMORY, made, target, loaded)
    values.update({"standard_error_ps": error * ps, **{f"error_{name}_ps": value * ps for name, value in parts.items()}})
    return values, compare(committed, recomputed, CHECK_Z * error * ps,
                           f"{CHECK_Z:g} standard errors of the inputs' sampling, as the tables differ from the report's")
