"""Read-path Monte Carlo against the method's prediction."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from scipy import optimize, stats

from idras import corners, decks, keff, kit as kitmod, runs, tables, timer, yieldsim

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DECK = "readpath_mc.sp"
READS = ("0", "1")
TARGET_FAILURE = 0.30
STAGES_M = 2
REFERENCE_N = 44
TRIM_LIMIT_FF = 10.0
TRIM_RESOLUTION_PS = 0.5
TRIM_STEPS = 20
CHAIN_STEPS = 6
BAND = (0.10, 0.50)
CONFIDENCE = 0.95
FIGURES = [f"{name}{read}{unit}" for read in READS
           for name, unit in (("t_wl2saen", "_ps"), ("v_sain", "_mv"), ("fail_read", ""))]
ROWS = {read: f"readpath_fail_read{read}" for read in READS}
PLAN_BEGIN = "* ==== test windows: written by"
PLAN_END = "* ==== end of test windows ===="
PLAN_COLUMNS = ["quantity", "unit", "stages_m", "stages_n", "trim_ff", "target_failure", "window_ps", "nominal_ps",
                "sigma_ps", "lead_paper_sigma_ps", "predicted"]
SIGNOFF = kitmod.BUILD / "signoff" / "idras-tables"
SAMPLES_TEXT = re.compile(r"mean of (\d+) samples")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
REPORT = kitmod.ROOT / "report"


class ValidateError(Exception):
    pass


@dataclass(frozen=True)
class Chain:
    """One read's sense-enable chain: n inv_1 stages, the last but n - 2 of them loaded by a trim."""
    stages: int
    trim_ff: float


# the deck's test windows

def block(command: str, stages_m: int, chains: dict[str, Chain], notes: list[str]) -> str:
    """The deck's plan block: the wordline chain, each read's sense chain and trim, and the plan's notes."""
    lines = [f"{PLAN_BEGIN} {command}; do not edit by hand ===="]
    lines += [f"* {note}" for note in notes]
    lines += [f".param trim{read}={chains[read].trim_ff:.6g}f" for read in READS]
    lines.append(f"* wordline side, m = {stages_m}")
    previous = "q"
    for stage in range(1, stages_m + 1):
        lines.append(f"Xw_{stage} {previous} 0 0 vdd vdd w_{stage} sky130_fd_sc_hd__inv_1")
        previous = f"w_{stage}"
    lines.append(f"Xw_buf {previous} 0 0 vdd vdd wl_en sky130_fd_sc_hd__buf_4")
    for read in READS:
        length = chains[read].stages
        if length < 2 or length % 2:
            raise ValidateError(f"the read {read} chain needs an even count of at least 2 stages, not {length}")
        lines.append(f"* sense side of the read {read}, n = {length}, trim on stage 2")
        previous = "q"
        for stage in range(1, length + 1):
            lines.append(f"Xs{read}_{stage} {previous} 0 0 vdd vdd s{read}_{stage} sky130_fd_sc_hd__inv_1")
            previous = f"s{read}_{stage}"
        lines.append(f"Xs{read}_buf {previous} 0 0 vdd vdd s_en{read} sky130_fd_sc_hd__buf_4")
        lines.append(f"Ctrim{read} s{read}_2 0 {{trim{read}}}")
    lines.append(PLAN_END)
    return "\n".join(lines)


def with_block(text: str, new_block: str) -> str:
    """The deck text with its plan block replaced; a deck without exactly one block fails."""
    if text.count(PLAN_BEGIN) != 1 or text.count(PLAN_END) != 1:
        raise ValidateError(f"{DECK} must hold one plan block between '{PLAN_BEGIN}' and '{PLAN_END}'")
    start = text.index(PLAN_BEGIN)
    end = text.index(PLAN_END) + len(PLAN_END)
    if end < start:
        raise ValidateError(f"{DECK}: the plan block ends before it begins")
    return text[:start] + new_block + text[end:]


def deck_chains(text: str) -> tuple[int, dict[str, Chain]]:
    """m and each read's chain as the deck's plan block writes them."""
    if text.count(PLAN_BEGIN) != 1 or text.count(PLAN_END) != 1:
        raise ValidateError(f"{DECK} must hold one plan block")
    section = text[text.index(PLAN_BEGIN):text.index(PLAN_END)]
    stages_m = len(re.findall(r"^Xw_\d+ ", section, re.M))
    chains = {}
    for read in READS:
        trim = re.search(rf"^\.param trim{read}=(\S+)f$", section, re.M)
        if not trim:
            raise ValidateError(f"{DECK}: the plan block sets no trim{read} in fF")
        chains[read] = Chain(stages=len(re.findall(rf"^Xs{read}_\d+ ", section, re.M)), trim_ff=float(trim.group(1)))
    return stages_m, chains


# the prediction

def reads(corner_name: str) -> dict[str, yieldsim.Read]:
    """K, sigma_K and t0 of the dual-port state, T0 and T1, as the yield engine takes them."""
    made = yieldsim.default_bank(corner_name, stages_to_wordline=STAGES_M)
    return {read: made.reads[int(read)] for read in READS}


def predicted_failure(read: yieldsim.Read, window_ps: float, sigma_ps: float) -> float:
    return yieldsim.read_failure(read, window_ps / yieldsim.PS_PER_NS, sigma_ps / yieldsim.PS_PER_NS)


def target_window(read: yieldsim.Read, sigma_ps: float, target: float = TARGET_FAILURE) -> float:
    """The window in ps at which the predicted failure equals the target."""
    def excess(window_ps: float) -> float:
        return predicted_failure(read, window_ps, sigma_ps) - target
    low = read.offset * yieldsim.PS_PER_NS
    high = low + 100.0
    while excess(high) > 0:
        high += 100.0
        if high - low > 1e5:
            raise ValidateError(f"no window up to {high:g} ps brings the failure to {target:g}")
    return float(optimize.brentq(excess, low, high, xtol=1e-3))


# the plan

def nominal(corner: corners.Corner, kit: kitmod.Kit, text: str, label: str, trims: dict[str, float]) -> dict:
    """One nominal run of the deck text with the given trims in fF."""
    path = decks.template(DECK)
    params = {f"trim{read}": f"{trims[read]:.6g}f" for read in READS}
    deck = decks.runner(path, kit, corner.process, corner.temp, corner.vdd, params, text)
    return runs.run_study(f"readpath_plan_{label}", corner.name, 1, deck, FIGURES)[0]


def plan(corner_name: str = corners.DEFAULT.name, kit: kitmod.Kit | None = None) -> Path:
    """Choose each read's chain and trim so that the nominal t meets the window of the target failure."""
    corner = corners.parse(corner_name)
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)
    timer_table = timer.read(tables.path(corner.name, "timer"))
    modelled = reads(corner.name)
    path = decks.template(DECK)
    template = path.read_text()
    command = f"idras validate --plan --corner {corner.name}"
    done: list[str] = []
    print(f"read-path plan at {corner.name}: windows for a predicted failure of {TARGET_FAILURE:g}", flush=True)

    def deck_text(chains: dict[str, Chain]) -> str:
        return with_block(template, block(command, STAGES_M, chains, []))

    def run(chains: dict[str, Chain], label: str, trims: dict[str, float]) -> dict:
        done.append(label)
        return nominal(corner, kit, deck_text(chains), label, trims)

    # measure one stage pair on the nominal path
    reference = {"0": Chain(REFERENCE_N, 0.0), "1": Chain(REFERENCE_N + 2, 0.0)}
    values = run(reference, "reference", {read: 0.0 for read in READS})
    start = values["t_wl2saen0_ps"]
    per_stage = (values["t_wl2saen1_ps"] - start) / 2
    if not per_stage > 0:
        raise ValidateError(f"two more stages moved t by {2 * per_stage:g} ps")
    print(f"  reference: t = {start:.1f} ps at n = {REFERENCE_N}, {per_stage:.2f} ps a stage", flush=True)

    # solve each read's window, with sigma_t of the chain that reaches it
    stages, windows = {}, {}
    for read in READS:
        length = REFERENCE_N
        for _ in range(CHAIN_STEPS):
            sigma = timer.chain_sigma(timer_table, STAGES_M, length)
            windows[read] = target_window(modelled[read], sigma)
            guess = REFERENCE_N + 2 * math.floor((windows[read] - start) / (2 * per_stage))
            if guess == length:
                break
            length = guess
        stages[read] = length
        print(f"  read {read}: window {windows[read]:.1f} ps, n = {length}", flush=True)

    # bring each chain within trim of its window
    for step in range(CHAIN_STEPS):
        chains = {read: Chain(stages[read], 0.0) for read in READS}
        ends = [run(chains, f"chain{step}_{end}", {read: trims for read in READS})
                for end, trims in (("low", 0.0), ("high", TRIM_LIMIT_FF))]
        moved = False
        for read in READS:
            if ends[0][f"t_wl2saen{read}_ps"] > windows[read]:
                stages[read] -= 2
                moved = True
            elif ends[1][f"t_wl2saen{read}_ps"] < windows[read]:
                stages[read] += 2
                moved = True
        if not moved:
            break
    else:
        raise ValidateError(f"no chain length brought t within trim of its window in {CHAIN_STEPS} steps")
    # bisect each trim
    low = {read: 0.0 for read in READS}
    high = {read: TRIM_LIMIT_FF for read in READS}
    trims = {read: TRIM_LIMIT_FF / 2 for read in READS}
    chains = {read: Chain(stages[read], 0.0) for read in READS}
    for step in range(TRIM_STEPS):
        values = run(chains, f"trim{step:02d}", trims)
        errors = {read: values[f"t_wl2saen{read}_ps"] - windows[read] for read in READS}
        if all(abs(error) <= TRIM_RESOLUTION_PS for error in errors.values()):
            break
        for read in READS:
            if abs(errors[read]) > TRIM_RESOLUTION_PS:
                if errors[read] > 0:
                    high[read] = trims[read]
                else:
                    low[read] = trims[read]
                trims[read] = (low[read] + high[read]) / 2
    else:
        raise ValidateError(f"the trims did not bring t within {TRIM_RESOLUTION_PS} ps in {TRIM_STEPS} runs")

    # write the plan table and the deck's block
    rows, notes = [], []
    for read in READS:
        sigma = timer.chain_sigma(timer_table, STAGES_M, stages[read])
        measured = values[f"t_wl2saen{read}_ps"]
        failure = predicted_failure(modelled[read], measured, sigma)
        lead_paper = math.hypot(stages[read], STAGES_M) * float(timer_table.loc["stage", "sigma"])
        rows.append({"quantity": f"read{read}", "unit": "ps", "stages_m": STAGES_M, "stages_n": stages[read],
                     "trim_ff": trims[read], "target_failure": TARGET_FAILURE, "window_ps": windows[read],
                     "nominal_ps": measured, "sigma_ps": sigma, "lead_paper_sigma_ps": lead_paper,
                     "predicted": failure})
        notes.append(f"read {read}: n = {stages[read]}, trim {trims[read]:.4g} fF on stage 2, nominal t "
                     f"{measured:.1f} ps measured, sigma_t {sigma:.1f} ps, predicted failure {failure:.3f}")
        print(f"  {notes[-1]}", flush=True)
    chains = {read: Chain(stages[read], trims[read]) for read in READS}
    path.write_text(with_block(template, block(command, STAGES_M, chains, notes)))
    provenance = (f"made by: {command}; {len(done)} nominal runs of decks/{DECK} from {corner.process}, "
                  "which draws no mismatch, so no seeds or samples; "
                  f"target failure {TARGET_FAILURE:g} from models/{corner.name}/slope.csv, threshold.csv and "
                  f"timer.csv; kit {kit.name}")
    target = tables.path(corner.name, "readpath_plan")
    tables.write(target, provenance, rows, PLAN_COLUMNS)
    print(f"wrote {path.relative_to(kitmod.ROOT)} and {target.relative_to(kitmod.ROOT)}", flush=True)
    return target


def read_plan(source: Path):
    frame = tables.read_frame(source, PLAN_COLUMNS, PLAN_COLUMNS[2:])
    expected = [f"read{read}" for read in READS]
    if sorted(frame.index) != expected:
        raise tables.TableError(f"{source}: quantities {sorted(frame.index)} are not {expected}")
    return frame


# the observed failures

def observed(report: Path) -> dict[str, tuple[float, int]]:
    """Each read's failure fraction and sample count from signoff's report; a missing or garbled one fails."""
    if not report.is_file():
        raise ValidateError(f"missing signoff report {report}; run signoff first")
    try:
        data = json.loads(report.read_text())
        items = {item["name"]: item for item in data["checks"]["spec"]["items"]}
        figures = data["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValidateError(f"{report}: garbled report ({error!r})") from None
    out = {}
    for read, row in ROWS.items():
        if row not in items or f"spec.{row}" not in figures:
            raise ValidateError(f"{report}: no spec row {row}")
        fraction = figures[f"spec.{row}"]
        found = SAMPLES_TEXT.search(str(items[row].get("text", "")))
        if not isinstance(fraction, (int, float)) or not found:
            raise ValidateError(f"{report}: row {row} gives no failure fraction of a sample count")
        samples = int(found.group(1))
        count = fraction * samples
        if not (0 <= fraction <= 1 and abs(count - round(count)) < 1e-6):
            raise ValidateError(f"{report}: {row} = {fraction!r} is no count of {samples} samples")
        out[read] = (float(fraction), samples)
    return out


def interval(count: int, samples: int, confidence: float = CONFIDENCE) -> tuple[float, float]:
    """Clopper-Pearson interval of a failure fraction."""
    if not 0 <= count <= samples or samples < 1:
        raise ValidateError(f"{count} failures of {samples} samples is no count")
    found = stats.binomtest(count, samples).proportion_ci(confidence, method="exact")
    return float(found.low), float(found.high)


def judge(predicted: float, count: int, samples: int) -> tuple[float, float, bool]:
    low, high = interval(count, samples)
    return low, high, low <= predicted <= high


def direct_samples(folder: Path) -> dict[str, np.ndarray]:
    """Each figure of every sample of signoff's readpath runs, read from their logs."""
    logs = sorted(folder.glob("*/run.log"))
    if not logs:
        raise ValidateError(f"no readpath run logs under {folder}")
    values = {name: [] for name in FIGURES}
    for log in logs:
        found = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) in values:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ValidateError(f"garbled '{line.strip()}' in {log}") from None
        missing = [name for name in values if name not in found]
        if missing:
            raise ValidateError(f"{log} prints no {', '.join(missing)}")
        for name in values:
            values[name].append(found[name])
    return {name: np.array(series) for name, series in values.items()}


# the check

def validate(corner_name: str = corners.DEFAULT.name, report: Path | None = None) -> tuple[dict, list[str]]:
    """Each read's predicted failure against the Clopper-Pearson interval of signoff's observed count."""
    corner = corners.parse(corner_name)
    report = report or SIGNOFF / "report.json"
    plan_table = read_plan(tables.path(corner.name, "readpath_plan"))
    stages_m, chains = deck_chains(decks.template(DECK).read_text())
    timer_table = timer.read(tables.path(corner.name, "timer"))
    modelled = reads(corner.name)
    seen = observed(report)
    values, misses, lines = {}, [], []
    for read in READS:
        entry = plan_table.loc[f"read{read}"]
        if (stages_m, chains[read].stages) != (int(entry["stages_m"]), int(entry["stages_n"])) \
                or not math.isclose(chains[read].trim_ff, float(entry["trim_ff"]), rel_tol=1e-3, abs_tol=1e-3):
            raise ValidateError(f"decks/{DECK} does not hold the plan's chain for the read {read}; "
                                f"rerun idras validate --plan")
        sigma = timer.chain_sigma(timer_table, stages_m, chains[read].stages)
        window = float(entry["nominal_ps"])
        predicted = predicted_failure(modelled[read], window, sigma)
        fraction, samples = seen[read]
        count = round(fraction * samples)
        low, high, inside = judge(predicted, count, samples)
        values.update({f"read{read}_window_ps": window, f"read{read}_sigma_ps": sigma,
                       f"read{read}_predicted": predicted, f"read{read}_observed": fraction,
                       f"read{read}_low": low, f"read{read}_high": high})
        lines.append((read, window, sigma, predicted, count, samples, low, high, inside))
        print(f"read {read}: window {window:.1f} ps, sigma_t {sigma:.1f} ps, predicted {predicted:.3f}, observed "
              f"{count} of {samples}, 95% interval {low:.3f} to {high:.3f}: {'inside' if inside else 'outside'}",
              flush=True)
        if not inside:
            misses.append(f"read {read}: the predicted failure {predicted:.3f} lies outside {low:.3f} to {high:.3f}, "
                          f"the 95% interval of {count} failures in {samples} samples")
        if not BAND[0] <= fraction <= BAND[1]:
            misses.append(f"read {read}: {count} failures in {samples} samples lie outside {BAND[0]:g} to {BAND[1]:g}")

    # write the error histograms and the summary
    samples_found = direct_samples(report.parent / "spec" / "readpath")
    figure = histograms(corner.name, samples_found, modelled, lines)
    summary = summary_text(corner.name, lines, samples_found, modelled)
    REPORT.mkdir(exist_ok=True)
    target = REPORT / f"readpath_{corner.name}.md"
    target.write_text(summary)
    print(f"wrote {figure.relative_to(kitmod.ROOT)} and {target.relative_to(kitmod.ROOT)}", flush=True)
    return values, misses


def ratios(samples: dict[str, np.ndarray], read: str, model: yieldsim.Read) -> np.ndarray:
    """V_SAin over the mean slope's K (t - t0) of each direct run."""
    elapsed = samples[f"t_wl2saen{read}_ps"] / yieldsim.PS_PER_NS - model.offset
    return samples[f"v_sain{read}_mv"] * 1e-3 / (model.slope * elapsed)


def histograms(corner: str, samples: dict[str, np.ndarray], modelled: dict[str, yieldsim.Read], lines: list) -> Path:
    """Measured t against the timer model's normal, and V_SAin / K (t - t0) against the slope model's spread."""
    figure, axes = plt.subplots(2, 2, figsize=(9, 6.4))
    for column, (read, window, sigma, predicted, count, runs_seen, low, high, _) in enumerate(lines):
        measured = samples[f"t_wl2saen{read}_ps"]
        axis = axes[0][column]
        axis.hist(measured, bins=25, density=True, alpha=0.6, label=f"{measured.size} direct runs")
        grid = np.linspace(min(measured.min(), window - 4 * sigma), max(measured.max(), window + 4 * sigma), 200)
        axis.plot(grid, stats.norm.pdf(grid, window, sigma), label=f"model, {window:.0f} ps, sigma {sigma:.1f} ps")
        axis.set_xlabel(f"read {read}: t_wl2saen (ps)")
        axis.set_title(f"read {read}: predicted failure {predicted:.3f}, observed {count}/{runs_seen} "
                       f"({low:.2f} to {high:.2f})", fontsize=8)
        axis.legend(fontsize=7)
        ratio = ratios(samples, read, modelled[read])
        spread = modelled[read].slope_sigma / modelled[read].slope
        axis = axes[1][column]
        axis.hist(ratio, bins=25, density=True, alpha=0.6, label=f"mean {ratio.mean():.3f}, sigma {ratio.std(ddof=1):.3f}")
        grid = np.linspace(min(ratio.min(), 1 - 4 * spread), max(ratio.max(), 1 + 4 * spread), 200)
        axis.plot(grid, stats.norm.pdf(grid, 1, spread), label=f"slope model, sigma {spread:.3f}")
        axis.set_xlabel(f"read {read}: V_SAin / (K (t - t0))")
        axis.legend(fontsize=7)
    for row in axes:
        row[0].set_ylabel("density")
    figure.suptitle(f"Direct read-path Monte Carlo at {corner} against the models", fontsize=10)
    figure.tight_layout()
    REPORT.mkdir(exist_ok=True)
    target = REPORT / f"readpath_histograms_{corner}.png"
    figure.savefig(target, dpi=90)
    plt.close(figure)
    return target


def summary_text(corner: str, lines: list, samples: dict[str, np.ndarray], modelled: dict[str, yieldsim.Read]) -> str:
    out = [f"# Read-path Monte Carlo at {corner}", "",
           "signoff's `readpath` bench ran `decks/readpath_mc.sp` once for each sample. `idras validate` predicted "
           "each read's failure from the slope, threshold and timer tables and the nominal t of the plan, and "
           "read the observed counts from signoff's report.", "",
           "| read | nominal t (ps) | sigma_t (ps) | predicted | observed | 95% interval | verdict |",
           "|---|---|---|---|---|---|---|"]
    for read, window, sigma, predicted, count, runs_seen, low, high, inside in lines:
        out.append(f"| {read} | {window:.1f} | {sigma:.1f} | {predicted:.3f} | {count} of {runs_seen} | "
                   f"{low:.3f} to {high:.3f} | {'inside' if inside else 'outside'} |")
    out += ["", "| read | t mean (ps) | t sigma (ps) | V_SAin / K (t - t0), mean | sigma | slope model sigma |",
            "|---|---|---|---|---|---|"]
    for read in READS:
        measured = samples[f"t_wl2saen{read}_ps"]
        ratio = ratios(samples, read, modelled[read])
        out.append(f"| {read} | {measured.mean():.1f} | {measured.std(ddof=1):.1f} | {ratio.mean():.3f} | "
                   f"{ratio.std(ddof=1):.3f} | {modelled[read].slope_sigma / modelled[read].slope:.3f} |")
    out += ["", f"The histograms are `report/readpath_histograms_{corner}.png`.", ""]
    return "\n".join(out)
