"""Read yield of a memory in the bitline frame: exact quadrature and the literal sampler."""

import math
import re
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, special, stats

from idras import inputs as inputsmod, keff, kit as kitmod, runs, studies, threshold, timer

READS = (0, 1)
NODES = 64
PS_PER_NS = 1e3
AMPLIFIERS = 32
CELLS = 256
MACRO = "macro"
MACRO_BITS = 8 * 1024
BANKS_PER_MACRO = 2
SIZE = re.compile(r"^([1-9]\d*)([kMG])b$", re.ASCII)
DIES_PER_TASK = 50
BLOCK_NORMALS = 1 << 20
SEARCH_LIMIT_NS = 1e4
SEARCH_RESOLUTION_NS = 1e-7
FAILURE_FLOOR = 1e-300
DIES_PER_FAILURE = 10
CONFIDENCE = 0.95


class YieldError(Exception):
    pass


@dataclass(frozen=True)
class Read:
    """One read direction: V_SAin = K (t - t0), and the read fails when V_SAin < T (V, ns, V/ns)."""
    slope: float
    slope_sigma: float
    offset: float
    threshold: float
    threshold_sigma: float


@dataclass(frozen=True)
class Bank:
    """N_SA amplifiers of n cells each, with their own window t = (n - m) t_d."""
    reads: tuple[Read, Read]
    correlation: float
    amplifiers: int
    cells: int
    stage: float
    stage_sigma: float
    stages_to_wordline: int


def bank(slopes: dict[int, tuple[float, float, float]], pair: threshold.Thresholds, leakage: dict[int, float],
         stages: timer.Stages, stages_to_wordline: int, amplifiers: int = AMPLIFIERS, cells: int = CELLS) -> Bank:
    """One bank from K, sigma_K and t0 of each read (V/ns, ns), its thresholds (V) and its timer (ps).

    A read 0 takes T0 and a read 1 takes T1. Leakage enters as I_read,eff = I_read - N mu_leak, so
    each mean K scales by 1 - N mu_leak / I_read; sigma_K stays mu_K sigma/mu of I_read.
    """
    reads = []
    for read, mean, sigma in ((0, pair.mean0, pair.sigma0), (1, pair.mean1, pair.sigma1)):
        slope, slope_sigma, offset = slopes[read]
        reads.append(Read(slope=slope * (1 - leakage[read]), slope_sigma=slope_sigma, offset=offset,
                          threshold=mean, threshold_sigma=sigma))
    made = Bank(reads=(reads[0], reads[1]), correlation=pair.correlation, amplifiers=amplifiers, cells=cells,
                stage=stages.delay / PS_PER_NS, stage_sigma=stages.sigma / PS_PER_NS,
                stages_to_wordline=stages_to_wordline)
    validate(made)
    return made


def validate(made: Bank) -> None:
    for read in made.reads:
        if not (read.slope > 0 and read.slope_sigma > 0 and read.threshold_sigma > 0):
            raise YieldError(f"a read needs a positive slope, slope sigma and threshold sigma, not {read}")
    if not -1 <= made.correlation <= 1:
        raise YieldError(f"the threshold correlation {made.correlation:g} is outside [-1, 1]")
    if made.amplifiers < 1 or made.cells < 1:
        raise YieldError("a bank needs at least one amplifier and one cell")
    if not made.stage > 0 or made.stage_sigma < 0 or made.stages_to_wordline < 0:
        raise YieldError("the timer needs a positive stage delay, a sigma of zero or more and m of zero or more")


def check_target(target: float) -> float:
    if not 0 < target < 1:
        raise YieldError(f"the read yield {target:g} is outside (0, 1)")
    return target


# the bitline frame

def margin(slope, window, read: Read, threshold):
    """V_SAin - T, with V_SAin = K (t - t0): a read fails when this is below zero."""
    return slope * (np.asarray(window) - read.offset) - threshold


def margin_z(read: Read, threshold, window):
    """Mean over sd of the margin K (t - t0) - T over K, whose sd is sigma_K |t - t0|; -inf at t0 for T >= 0."""
    threshold = np.asarray(threshold, dtype=float)
    window = np.asarray(window, dtype=float)
    elapsed = np.abs(window - read.offset)
    with np.errstate(divide="ignore", invalid="ignore"):
        z = margin(read.slope, window, read, threshold) / (read.slope_sigma * elapsed)
    return np.where(elapsed == 0, np.where(threshold >= 0, -np.inf, np.inf), z)


def cell_failure(read: Read, threshold, window):
    """P(K (t - t0) < T) for a given T and t."""
    return special.ndtr(-margin_z(read, threshold, window))


def log_cell_pass(read: Read, threshold, window):
    """log(1 - p) of one cell, kept exact where p is tiny."""
    return special.log_ndtr(margin_z(read, threshold, window))


def read_failure(read: Read, window: float, sigma: float, nodes: int = NODES) -> float:
    """P(K (t - t0) < T) of one cell read by one amplifier at one window, with K, T and t each normal (V, ns).

    Given t, the margin is normal with sd sqrt(sigma_K^2 (t - t0)^2 + sigma_T^2); given K, it is normal
    with sd sqrt(K^2 sigma_t^2 + sigma_T^2). Integrate by quadrature over the one of K and t that moves
    the margin less, because the other's conditional tail is then smooth on the nodes' scale.
    """
    if not sigma >= 0:
        raise YieldError(f"the window sigma {sigma:g} ns is negative")
    x, w = hermite(nodes)
    elapsed = window - read.offset
    if read.slope * sigma >= read.slope_sigma * abs(elapsed):
        slopes = read.slope + read.slope_sigma * x
        spread = np.sqrt((slopes * sigma) ** 2 + read.threshold_sigma ** 2)
        z = (slopes * elapsed - read.threshold) / spread
    else:
        elapsed = elapsed + sigma * x
        spread = np.sqrt((read.slope_sigma * elapsed) ** 2 + read.threshold_sigma ** 2)
        z = (read.slope * elapsed - read.threshold) / spread
    return float(np.dot(w, special.ndtr(-z)))


def stages_n(made: Bank, window: float) -> float:
    """n = m + t / t_d."""
    return made.stages_to_wordline + window / made.stage


def window_sigma(made: Bank, window: float) -> float:
    """sigma_t = sqrt(n^2 + m^2) sigma_td, with n following the window."""
    n = stages_n(made, window)
    m = made.stages_to_wordline
    return math.sqrt(n ** 2 + m ** 2) * made.stage_sigma


# exact yield

def hermite(nodes: int = NODES) -> tuple[np.ndarray, np.ndarray]:
    """Gauss-Hermite nodes and weights for a standard normal."""
    x, w = np.polynomial.hermite_e.hermegauss(nodes)
    return x, w / w.sum()


def bank_failure(made: Bank, window: float, nodes: int = NODES) -> float:
    """1 - E_t[(E_T[(1 - p0)^n (1 - p1)^n])^N_SA] by Gauss-Hermite quadrature in t, T0 and T1."""
    x, w = hermite(nodes)
    read0, read1 = made.reads
    windows = window + window_sigma(made, window) * x
    first = read0.threshold + read0.threshold_sigma * x
    rho = made.correlation
    second = read1.threshold + read1.threshold_sigma * (rho * x[:, None] + math.sqrt(1 - rho ** 2) * x[None, :])
    pass0 = made.cells * log_cell_pass(read0, first[None, :], windows[:, None])
    pass1 = made.cells * log_cell_pass(read1, second[None, :, :], windows[:, None, None])
    amplifier = -np.expm1(pass0[:, :, None] + pass1)
    amplifier_failure = np.einsum("ijk,j,k->i", amplifier, w, w)
    with np.errstate(divide="ignore"):
        banks = -np.expm1(made.amplifiers * np.log1p(-np.minimum(amplifier_failure, 1.0)))
    return float(np.dot(w, banks))


def die_failure(memory: list[Bank], window: float, nodes: int = NODES) -> float:
    """A die passes when every bank does, each with its own window draw; equal banks are integrated once."""
    with np.errstate(divide="ignore"):
        logs = [count * np.log1p(-min(bank_failure(made, window, nodes), 1.0))
                for made, count in Counter(memory).items()]
    return float(-np.expm1(sum(logs)))


def die_yield(memory: list[Bank], window: float, nodes: int = NODES) -> float:
    return 1.0 - die_failure(memory, window, nodes)


# literal sampler

def bank_normals(made: Bank) -> int:
    """Normals that a bank takes: two thresholds of each amplifier, two slopes of each cell and one window."""
    return 2 * made.amplifiers + 2 * made.amplifiers * made.cells + 1


def die_passes(memory: list[Bank], window: float, rng: np.random.Generator, scratch: dict | None = None) -> bool:
    """The lead paper's Section 3, steps 1 to 7, for one die.

    Draw the normals of whole banks, up to BLOCK_NORMALS of them or one bank's, in one call and in
    the order in which the banks take them one by one, because calls per bank added a third to a
    half of the draws' own time on a 1 Mb die. A die stops at its first failing bank, so the draws
    after it never change a verdict.
    """
    scratch = {} if scratch is None else scratch
    first_bank = 0
    while first_bank < len(memory):
        # draw a block of banks
        last_bank, count = first_bank + 1, bank_normals(memory[first_bank])
        while last_bank < len(memory) and count + bank_normals(memory[last_bank]) <= BLOCK_NORMALS:
            count += bank_normals(memory[last_bank])
            last_bank += 1
        if "normals" not in scratch or scratch["normals"].size < count:
            scratch["normals"] = np.empty(count)
        normals = scratch["normals"][:count]
        rng.standard_normal(out=normals)

        offset = 0
        for made in memory[first_bank:last_bank]:
            read0, read1 = made.reads
            amplifiers, cells = made.amplifiers, made.cells

            # thresholds of N_SA amplifiers
            drawn = normals[offset:offset + 2 * amplifiers].reshape(2, amplifiers)
            rho = made.correlation
            first = read0.threshold + read0.threshold_sigma * drawn[0]
            second = read1.threshold + read1.threshold_sigma * (rho * drawn[0] + math.sqrt(1 - rho ** 2) * drawn[1])
            offset += 2 * amplifiers

            # slopes of a read 0 and a read 1 of every cell, as z of K = mu_K + sigma_K z
            slopes = normals[offset:offset + 2 * amplifiers * cells].reshape(2, amplifiers, cells)
            offset += 2 * amplifiers * cells

            # one window for the bank
            time = window + window_sigma(made, window) * float(normals[offset])
            offset += 1

            # fail the die on any cell below its amplifier's threshold
            if any_below(slopes[0], time, read0, first) or any_below(slopes[1], time, read1, second):
                return False
        first_bank = last_bank
    return True


def any_below(normals: np.ndarray, window: float, read: Read, thresholds: np.ndarray) -> bool:
    """Whether any cell's K (t - t0) lies below its amplifier's T, with K = mu_K + sigma_K z, a row per amplifier.

    Compare each row's extreme z with the z at which the margin crosses zero, so that the cells cost
    one pass over the draws.
    """
    elapsed = window - read.offset
    if elapsed == 0:
        return bool((thresholds > 0).any())
    critical = (thresholds / elapsed - read.slope) / read.slope_sigma
    if elapsed > 0:
        return bool((normals.min(axis=1) < critical).any())
    return bool((normals.max(axis=1) > critical).any())


def literal(memory: list[Bank], window: float, dies: int, seed: int, progress: bool = False,
            workers: int | None = None) -> int:
    """Passing dies of a count, each die regenerated from (seed, die), spread over the run pool's workers."""
    if dies < 1:
        raise YieldError(f"the literal sampler needs at least one die, not {dies}")
    tasks = [range(start, min(dies, start + DIES_PER_TASK)) for start in range(0, dies, DIES_PER_TASK)]

    def count(span: range) -> int:
        scratch: dict = {}
        return sum(die_passes(memory, window, np.random.default_rng([seed, die]), scratch) for die in span)

    passed, done = 0, 0
    step = max(1, dies // 10)
    with ThreadPoolExecutor(max_workers=workers or runs.workers()) as pool:
        for span, found in zip(tasks, pool.map(count, tasks)):
            passed += found
            if progress and (done + len(span)) // step > done // step:
                print(f"  literal sampler: {done + len(span)}/{dies} dies done", flush=True)
            done += len(span)
    return passed


def interval(passed: int, dies: int, confidence: float = CONFIDENCE) -> tuple[float, float]:
    """Clopper-Pearson interval of the yield."""
    found = stats.binomtest(passed, dies).proportion_ci(confidence, method="exact")
    return float(found.low), float(found.high)


def dies_needed(target: float) -> int:
    """10 / (1 - Y) dies, the fewest that resolve a target.

    Round the quotient to 9 significant digits first, because 1 - Y carries the rounding error of Y
    (10 / (1 - 0.9999) comes out 100,000.0000008).
    """
    return math.ceil(float(f"{DIES_PER_FAILURE / (1 - check_target(target)):.9g}"))


def resolves(dies: int, target: float) -> bool:
    return dies >= dies_needed(target)


# minimum window

def minimum_window(memory: list[Bank], target: float, nodes: int = NODES) -> float:
    """The smallest mean t whose exact yield meets the target, by root search on log failure."""
    goal = math.log1p(-check_target(target))

    def excess(window: float) -> float:
        return math.log(max(die_failure(memory, window, nodes), FAILURE_FLOOR)) - goal

    # bracket from the latest offset up
    low = max(read.offset for made in memory for read in made.reads)
    step = 0.1
    while excess(low) <= 0:
        low -= step
        step *= 2
        if step > SEARCH_LIMIT_NS:
            raise YieldError(f"the yield {target:g} is met at every window; check the inputs")
    high, step = low + 0.1, 0.1
    while excess(high) > 0:
        step *= 2
        high = low + step
        if step > SEARCH_LIMIT_NS:
            raise YieldError(f"no window up to {SEARCH_LIMIT_NS:g} ns meets a yield of {target:g}")
    return float(optimize.brentq(excess, low, high, xtol=SEARCH_RESOLUTION_NS))


def quantile_z(target: float, count: int) -> float:
    """z of the extreme of count draws that a die passes with the target yield: Phi(z)^count = Y."""
    return float(stats.norm.isf(-math.expm1(math.log(check_target(target)) / count)))


def worst_case_window(memory: list[Bank], target: float) -> tuple[float, dict[str, float]]:
    """The window of the slowest cell of N_bit, the worst threshold of N_SA and the shortest window of the banks."""
    cells = sum(made.amplifiers * made.cells for made in memory)
    amplifiers = sum(made.amplifiers for made in memory)
    z = {"cell": quantile_z(target, cells), "amplifier": quantile_z(target, amplifiers),
         "bank": quantile_z(target, len(memory))}

    def slack(window: float) -> float:
        worst = []
        for made in memory:
            shortest = window - z["bank"] * window_sigma(made, window)
            for read in made.reads:
                slowest = read.slope - z["cell"] * read.slope_sigma
                if slowest <= 0:
                    raise YieldError(f"the slowest of {cells} cells has no positive slope")
                highest = read.threshold + z["amplifier"] * read.threshold_sigma
                worst.append(float(margin(slowest, shortest, read, highest)))
        return min(worst)

    low = max(read.offset for made in memory for read in made.reads)
    high, step = low + 0.1, 0.1
    while slack(high) < 0:
        step *= 2
        high = low + step
        if step > SEARCH_LIMIT_NS:
            raise YieldError(f"no worst-case window up to {SEARCH_LIMIT_NS:g} ns")
    if slack(low) >= 0:
        raise YieldError("the worst case is met at the latest offset; check the inputs")
    return float(optimize.brentq(slack, low, high, xtol=SEARCH_RESOLUTION_NS)), z


# inputs from the tables

def leakage_ratios(bitcell) -> dict[int, float]:
    """N mu_leak / I_read of each read in the dual-port state, N the cells on a bitline."""
    leak = float(bitcell.loc["leak", "mean"]) * 1e-12
    return {read: studies.N_BITLINE * leak / (float(bitcell.loc[keff.iread_name(str(read), "dual"), "mean"]) * 1e-6)
            for read in READS}


def default_bank(loaded: inputsmod.Inputs | None = None, stages_to_wordline: int | None = None,
                 kit: kitmod.Kit | None = None) -> Bank:
    """A bank of the macro from a corner's tables, by default the committed ones, in the dual-port state."""
    loaded = loaded or inputsmod.load()
    slopes = {}
    for read in READS:
        entry = loaded.slope.loc[keff.name(str(read), "dual")]
        slopes[read] = (float(entry["mean"]), float(entry["sigma"]), float(entry["offset_ps"]) / PS_PER_NS)
    if stages_to_wordline is None:
        stages_to_wordline = len(timer.clock_to_wordline(kit or kitmod.open_kit()))
    return bank(slopes, loaded.thresholds, leakage_ratios(loaded.bitcell), loaded.stages, stages_to_wordline)


def banks(name: str) -> int:
    """Banks of a memory: the macro's two, or a size in bits that is a whole number of macros."""
    if name == MACRO:
        return BANKS_PER_MACRO
    found = SIZE.match(name)
    if not found:
        raise YieldError(f"unknown memory '{name}': write {MACRO} or a size in bits such as 64kb, 1Mb or 4Mb")
    bits = int(found.group(1)) * 1024 ** ("kMG".index(found.group(2)) + 1)
    if bits % MACRO_BITS:
        raise YieldError(f"memory '{name}' is not a whole number of macros of 8 kbit ({MACRO_BITS:,} bits each)")
    return bits // MACRO_BITS * BANKS_PER_MACRO


def memory(name: str, made: Bank) -> list[Bank]:
    return [made] * banks(name)


def case(source: Path) -> tuple[list[Bank], dict]:
    """A memory written out in a TOML case file of tests/cases/, in mV, ps and V/ns."""
    if not source.is_file():
        raise YieldError(f"missing case {source}")
    try:
        data = tomllib.loads(source.read_text())
        banks = []
        for entry in data["bank"]:
            slopes = {read: (entry[f"slope{read}_v_per_ns"], entry[f"slope{read}_sigma_v_per_ns"],
                             entry[f"offset{read}_ps"] / PS_PER_NS) for read in READS}
            millivolt = 1e-3
            pair = threshold.Thresholds(mean0=entry["threshold0_mv"] * millivolt,
                                        sigma0=entry["threshold0_sigma_mv"] * millivolt,
                                        mean1=entry["threshold1_mv"] * millivolt,
                                        sigma1=entry["threshold1_sigma_mv"] * millivolt,
                                        correlation=entry["correlation"])
            leakage = {read: entry.get("leak_over_iread", 0.0) for read in READS}
            stages = timer.Stages(delay=entry["stage_ps"], sigma=entry["stage_sigma_ps"])
            banks.append(bank(slopes, pair, leakage, stages, entry["stages_to_wordline"], entry["amplifiers"],
                              entry["cells"]))
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise YieldError(f"{source}: {error!r}") from None
    return banks, data.get("expect", {})
