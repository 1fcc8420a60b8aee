"""Timer stage study."""

import math
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from idras import corners, decks, kit as kitmod, runs, tables

STUDY = "timer"
CHAINS = {"w2": 2, "s6": 6, "w6": 6, "s10": 10}
PAIRS = {"2_6": ("w2", "s6"), "6_10": ("w6", "s10")}
COLUMNS = ["quantity", "unit", "samples", "mean", "sigma", "stages_m", "stages_n", "lead_paper_sigma",
           "independent_sigma", "variance_ratio", "band_low", "band_high"]
CONFIDENCE = 0.95

# macro netlist: the port's control logic and the row path behind it
CONTROL = {0: "control_logic_rw", 1: "control_logic_r"}
ROW_PATH = ("port_address", "wl_en", "wl_0")
OUTPUT_PINS = ("Z", "Q")
SUPPLY_PINS = ("vdd", "gnd")


def stage_figure(chain: str, stage: int) -> str:
    return f"stage_{chain}_{stage}_ps"


def stage_names() -> list[str]:
    return [stage_figure(chain, k) for chain, length in CHAINS.items() for k in range(1, length + 1)]


def inner_stages() -> list[str]:
    """Stages driven by an inv_1; the first stage of each chain is driven by the flip-flop."""
    return [stage_figure(chain, k) for chain, length in CHAINS.items() for k in range(2, length + 1)]


def pair_stages(pair: str) -> tuple[int, int]:
    wordline, sense = PAIRS[pair]
    return CHAINS[wordline], CHAINS[sense]


DRIVERS = [f"driver_{chain}_ps" for chain in CHAINS] + [f"wordline_driver_{CHAINS[w]}_ps" for w, _ in PAIRS.values()]
RISES = ([f"wl_en_{CHAINS[w]}_rise_ps" for w, _ in PAIRS.values()]
         + [f"s_en_{CHAINS[s]}_rise_ps" for _, s in PAIRS.values()])
FIGURES = (["clock_to_q_ps", "stage_mean_ps"] + stage_names() + DRIVERS
           + [f"{kind}_{pair}_ps" for pair in PAIRS for kind in ("window", "enables")] + RISES)


@dataclass(frozen=True)
class Stages:
    """The fitted stage, in ps, as the yield engine takes it."""
    delay: float
    sigma: float


def runner(corner: corners.Corner, kit: kitmod.Kit, section: str):
    return decks.runner(decks.template("timer_tran.sp"), kit, section, corner.temp, corner.vdd)


def pooled_stage(samples: dict[str, np.ndarray], names: list[str]) -> tuple[float, float]:
    """t_d as the mean over stages and samples, sigma_td as the root mean of each stage's variance."""
    if not names:
        raise runs.StudyError("no stage to pool")
    means = [samples[name].mean() for name in names]
    variances = [samples[name].var(ddof=1) for name in names]
    return float(np.mean(means)), float(math.sqrt(np.mean(variances)))


def variance_band(samples: int, confidence: float = CONFIDENCE) -> tuple[float, float]:
    """Chi-square interval of a sample variance over the true one, for a sample count."""
    if samples < 2:
        raise runs.StudyError("a variance band needs at least two samples")
    tail = (1 - confidence) / 2
    dof = samples - 1
    return float(chi2.ppf(tail, dof) / dof), float(chi2.ppf(1 - tail, dof) / dof)


def neighbour_correlation(samples: dict[str, np.ndarray]) -> float:
    """Mean correlation of the delays of neighbouring inner stages in each chain."""
    values = []
    for chain, length in CHAINS.items():
        for k in range(2, length):
            first, second = samples[stage_figure(chain, k)], samples[stage_figure(chain, k + 1)]
            values.append(float(np.corrcoef(first, second)[0, 1]))
    if not values:
        raise runs.StudyError("no neighbouring stages")
    return float(np.mean(values))


def rows(samples: dict[str, np.ndarray]) -> list[dict]:
    """Every stage and driver, the pooled stage, and each pair's window against the lead paper's form."""
    count = len(next(iter(samples.values())))
    delay, sigma = pooled_stage(samples, inner_stages())
    band_low, band_high = variance_band(count)

    def measured(name: str) -> dict:
        return {"quantity": name.removesuffix("_ps"), "unit": "ps", "samples": count,
                "mean": float(samples[name].mean()), "sigma": float(samples[name].std(ddof=1))}

    out = [{"quantity": "stage", "unit": "ps", "samples": count, "mean": delay, "sigma": sigma}]
    out += [measured(name) for name in ["stage_mean_ps", "clock_to_q_ps"] + stage_names() + DRIVERS]
    for pair in PAIRS:
        m, n = pair_stages(pair)
        for kind in ("window", "enables"):
            row = measured(f"{kind}_{pair}_ps")
            lead_paper = math.sqrt(n ** 2 + m ** 2) * sigma
            out.append({**row, "stages_m": m, "stages_n": n, "lead_paper_sigma": lead_paper,
                        "independent_sigma": math.sqrt(n + m) * sigma,
                        "variance_ratio": row["sigma"] ** 2 / lead_paper ** 2, "band_low": band_low,
                        "band_high": band_high})
    return out + [measured(name) for name in RISES]


def study(corner_name: str = corners.DEFAULT.name, samples: int = 200, kit: kitmod.Kit | None = None,
          folder: Path | None = None) -> Path:
    """The timer table in models/, or in folder."""
    corner = corners.parse(corner_name)
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)

    # run the chains
    print(f"timer study at {corner.name}: {samples} samples of the (2, 6) and (6, 10) chains", flush=True)
    results = runs.run_study(STUDY, corner.name, samples, runner(corner, kit, corner.mismatch_section), FIGURES)
    values = {name: np.array([r[name] for r in results]) for name in FIGURES}
    for name in stage_names() + DRIVERS:
        if not np.all(values[name] > 0):
            raise runs.StudyError(f"{name} is not positive in every sample; a stage did not switch in order")

    # fit and write
    made = rows(values)
    correlation = neighbour_correlation(values)
    provenance = (f"made by: idras characterise timer --corner {corner.name} --samples {samples}"
                  f"{'' if folder is None else ' --sample'}; {STUDY} seeds "
                  f"{runs.seed_for(STUDY, corner.name, 0)} to {runs.seed_for(STUDY, corner.name, samples - 1)}; "
                  f"{samples} samples from {corner.mismatch_section}; stage = the {len(inner_stages())} inv_1 stages "
                  f"driven by an inv_1; neighbour correlation {correlation:.3f}; kit {kit.name}")
    target = tables.path(corner.name, "timer") if folder is None else folder / "timer.csv"
    tables.write(target, provenance, made, COLUMNS)
    stage = made[0]
    print(f"  t_d = {stage['mean']:.2f} ps, sigma_td = {stage['sigma']:.3f} ps, "
          f"neighbour correlation {correlation:.3f}", flush=True)
    print(f"wrote {tables.shown(target)}", flush=True)
    return target


def read(source: Path, text: str | None = None):
    """The timer table; a garbled or partial table fails."""
    frame = tables.read_frame(source, COLUMNS, ["samples", "mean", "sigma"], text)
    needed = ["stage", "stage_mean"] + [f"{kind}_{pair}" for pair in PAIRS for kind in ("window", "enables")]
    missing = [name for name in needed if name not in frame.index]
    if missing:
        raise tables.TableError(f"{source}: lacks {', '.join(missing)}")
    if (frame["unit"] != "ps").any():
        raise tables.TableError(f"{source}: delays must be in ps")
    stage = frame.loc["stage"]
    if not stage["mean"] > 0 or not stage["sigma"] >= 0:
        raise tables.TableError(f"{source}: the stage delay must be positive and its sigma not negative")
    return frame


def load(source: Path) -> Stages:
    return stages(read(source))


def stages(frame) -> Stages:
    return Stages(delay=float(frame.loc["stage", "mean"]), sigma=float(frame.loc["stage", "sigma"]))


def chain_sigma(table, stages_m: int, stages_n: int) -> float:
    """sigma of t for a chain (m, n): the measured pair of the same m with the most stages up to n, and the
    stages beyond it as independent inv_1 stages of sigma_td."""
    pairs = [pair for pair in PAIRS if pair_stages(pair)[0] == stages_m and pair_stages(pair)[1] <= stages_n]
    if not pairs:
        raise tables.TableError(f"the timer table holds no pair with m = {stages_m} and n up to {stages_n}")
    nearest = max(pairs, key=lambda pair: pair_stages(pair)[1])
    extra = stages_n - pair_stages(nearest)[1]
    measured = float(table.loc[f"window_{nearest}", "sigma"])
    return math.sqrt(measured ** 2 + extra * float(table.loc["stage", "sigma"]) ** 2)


def lead_paper_sigma(table, stages_m: int, stages_n: int) -> float:
    """sqrt(n^2 + m^2) sigma_td, the lead paper's sigma of t."""
    return math.hypot(stages_n, stages_m) * float(table.loc["stage", "sigma"])


def sigma_form(table) -> tuple[dict, list[str]]:
    """Each pair's variance, from wordline 50% and between the enables, against (n^2 + m^2) sigma_td^2."""
    values, misses = {}, []
    for pair in PAIRS:
        for kind in ("window", "enables"):
            entry = table.loc[f"{kind}_{pair}"]
            ratio = float(entry["variance_ratio"])
            values[f"{kind}_{pair}_sigma_ps"] = float(entry["sigma"])
            values[f"{kind}_{pair}_lead_paper_sigma_ps"] = float(entry["lead_paper_sigma"])
            values[f"{kind}_{pair}_independent_sigma_ps"] = float(entry["independent_sigma"])
            values[f"{kind}_{pair}_variance_ratio"] = ratio
            if not entry["band_low"] <= ratio <= entry["band_high"]:
                misses.append(f"{kind} of (m, n) = ({int(entry['stages_m'])}, {int(entry['stages_n'])}): the "
                              f"measured variance is {ratio:.3g} times (n^2 + m^2) sigma_td^2, outside the "
                              f"chi-square 95% band {entry['band_low']:.3f} to {entry['band_high']:.3f}")
    return values, misses


def check(corner_name: str = corners.DEFAULT.name) -> tuple[dict, list[str]]:
    corner = corners.parse(corner_name)
    return sigma_form(read(tables.path(corner.name, "timer")))


# stages on the macro's clock-to-wordline path

def shortest_path(known: dict[str, list[str]], cell: str, start: str, end: str) -> list[tuple[str, str]]:
    """Fewest leaf gates from net start to net end inside cell, each as (instance path, gate)."""
    if cell not in known:
        raise kitmod.KitError(f"subckt '{cell}' is not in the macro netlist")
    ports = known[cell][0].split()[2:]
    for net in (start, end):
        if net not in ports:
            raise kitmod.KitError(f"'{net}' is not a port of {cell}")
    gates: list[tuple[str, str, dict[str, str]]] = []
    kitmod.flatten(known, kitmod.leaf_cells(known), cell, {p: p for p in ports}, "", gates)

    # walk the gates from each input net to the output
    fanout: dict[str, list[int]] = {}
    for index, (_, _, pins) in enumerate(gates):
        for pin, net in pins.items():
            if pin not in OUTPUT_PINS and pin.lower() not in SUPPLY_PINS:
                fanout.setdefault(net, []).append(index)
    previous: dict[str, tuple[str, int] | None] = {start: None}
    queue = deque([start])
    while queue:
        net = queue.popleft()
        if net == end:
            break
        for index in fanout.get(net, []):
            output = next((gates[index][2][p] for p in OUTPUT_PINS if p in gates[index][2]), None)
            if output is not None and output not in previous:
                previous[output] = (net, index)
                queue.append(output)
    if end not in previous:
        raise kitmod.KitError(f"no path of gates from {start} to {end} in {cell}")
    path = []
    net = end
    while previous[net] is not None:
        net, index = previous[net]
        path.append(gates[index][:2])
    return path[::-1]


def clock_to_wordline(kit: kitmod.Kit, port: int = 0) -> list[tuple[str, str]]:
    """The gates from the port's clock pin to a wordline: control logic to wl_en, then the row's driver."""
    if port not in CONTROL:
        raise kitmod.KitError(f"the macro has no port {port}")
    known = kitmod.subckts(kitmod._read(kit.macro_spice))
    control = [(f"{CONTROL[port]}/{name}", gate) for name, gate in shortest_path(known, CONTROL[port], "clk", "wl_en")]
    cell, start, end = ROW_PATH
    row = [(f"{cell}/{name}", gate) for name, gate in shortest_path(known, cell, start, end)]
    return control + row
