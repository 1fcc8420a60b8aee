"""Read-path Monte Carlo against the method's prediction."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from idras import corners, decks, inputs as inputsmod, keff, kit as kitmod, plots, runs, tables, timer, yieldsim

DECK = "readpath_mc.sp"
READS = ("0", "1")
TARGET_FAILURE = 0.30
STAGES_M = 2
REFERENCE_N = 44
TRIM_LIMIT_FF = 10.0
TRIM_RESOLUTION_PS = 0.5
TRIM_STEPS = 20
FRAME_TOLERANCE_PS = 1.0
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
REPORT = kitmod.REPORT


class ValidateError(Exception):
    pass


@dataclass(frozen=True)
class Chain:
    """One read's sense-enable chain: n inv_1 stages, with a trim capacitor on the second stage's output."""
    stages: int
    trim_ff: float


# the deck's test windows

def block(command: str, stages_m: int, chains: dict[str, Chain], notes: list[str]) -> str:
    """The deck's plan block: the wordline chain, each read's sense chain and trim, and the plan's notes."""
    lines = [f"{PLAN_BEGIN} {command} ===="]
    lines += [f"* {note}" for note in notes]
    lines += [f".param trim{read}={chains[read].trim_ff:.6g}f" for read in READS]
    lines.append(f"* wordline side, m = {stages_m}")
    lines += chain_lines("w", stages_m, "wl_en")
    for read in READS:
        length = chains[read].stages
        if length < 2 or length % 2:
            raise ValidateError(f"the read {read} chain needs an even count of at least 2 stages, not {length}")
        lines.append(f"* sense side of the read {read}, n = {length}, trim on stage 2")
        lines += chain_lines(f"s{read}", length, f"s_en{read}")
        lines.append(f"Ctrim{read} s{read}_2 0 {{trim{read}}}")
    lines.append(PLAN_END)
    return "\n".join(lines)


def chain_lines(name: str, length: int, output: str) -> list[str]:
    """length inv_1 stages from the flip-flop's Q, and the buf_4 that drives output."""
    lines, previous = [], "q"
    for stage in range(1, length + 1):
        lines.append(f"X{name}_{stage} {previous} 0 0 vdd vdd {name}_{stage} sky130_fd_sc_hd__inv_1")
        previous = f"{name}_{stage}"
    lines.append(f"X{name}_buf {previous} 0 0 vdd vdd {output} sky130_fd_sc_hd__buf_4")
    return lines


def block_span(text: str) -> tuple[int, int]:
    """Where the deck's plan block starts and ends; a deck without exactly one block fails."""
    if text.count(PLAN_BEGIN) != 1 or text.count(PLAN_END) != 1:
        raise ValidateError(f"{DECK} must hold one plan block between '{PLAN_BEGIN}' and '{PLAN_END}'")
    start, end = text.index(PLAN_BEGIN), text.index(PLAN_END) + len(PLAN_END)
    if end < start:
        raise ValidateError(f"{DECK}: the plan block ends before it begins")
    return start, end


def with_block(text: str, new_block: str) -> str:
    """The deck text with its plan block replaced."""
    start, end = block_span(text)
    return text[:start] + new_block + text[end:]


def deck_chains(text: str) -> tuple[int, dict[str, Chain]]:
    """m and each read's chain as the deck's plan block writes them."""
    start, end = block_span(text)
    section = text[start:end]
    stages_m = len(re.findall(r"^Xw_\d+ ", section, re.M))
    chains = {}
    for read in READS:
        trim = re.search(rf"^\.param trim{read}=(\S+)f$", section, re.M)
        if not trim:
            raise ValidateError(f"{DECK}: the plan block sets no trim{read} in fF")
        chains[read] = Chain(stages=len(re.findall(rf"^Xs{read}_\d+ ", section, re.M)), trim_ff=float(trim.group(1)))
    return stages_m, chains


# the prediction

def reads(loaded: inputsmod.Inputs) -> dict[str, yieldsim.Read]:
    """K, sigma_K and t0 of the dual-port state, T0 and T1, as the yield engine takes them."""
    made = yieldsim.default_bank(loaded, stages_to_wordline=STAGES_M)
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
    loaded = inputsmod.load(corner)
    timer_table = loaded.timer
    modelled = reads(loaded)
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
        lead_paper = timer.lead_paper_sigma(timer_table, STAGES_M, stages[read])
        rows.append({"quantity": f"read{read}", "unit": "ps", "stages_m": STAGES_M, "stages_n": stages[read],
                     "trim_ff": trims[read], "target_failure": TARGET_FAILURE, "window_ps": windows[read],
                     "nominal_ps": measured, "sigma_ps": sigma, "lead_paper_sigma_ps": lead_paper,
                     "predicted": failure})
        notes.append(f"read {read}: n = {stages[read]}, trim {trims[read]:.4g} fF on stage 2, nominal t "
                     f"{measured:.1f} ps, sigma_t {sigma:.1f} ps, failure {failure:.3f}")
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


def frame(corner_name: str = corners.DEFAULT.name, kit: kitmod.Kit | None = None) -> tuple[dict, list[str]]:
    """Second simulation: each read's nominal boundary in this deck against the slope table's, within 1 ps.

    Each chain runs two stages shorter than the plan's, so that its trim spans the boundary, and the
    trims are bisected until each boundary is bracketed to 0.5 ps of t.
    """
    corner = corners.parse(corner_name)
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)
    plan_table = read_plan(tables.path(corner.name, "readpath_plan"))
    slope_table = keff.read(tables.path(corner.name, "slope"))
    path = decks.template(DECK)
    chains = {read: Chain(int(plan_table.loc[f"read{read}", "stages_n"]) - 2, 0.0) for read in READS}
    text = with_block(path.read_text(), block("idras check readpath", STAGES_M, chains, []))
    print(f"read-path frame check at {corner.name}: the deck's nominal boundaries by trim", flush=True)

    # check that the trims span each boundary
    low = {read: 0.0 for read in READS}
    high = {read: TRIM_LIMIT_FF for read in READS}
    ends = [nominal(corner, kit, text, f"frame_{end}", trims) for end, trims in (("low", low), ("high", high))]
    spans = {read: [ends[0][f"t_wl2saen{read}_ps"], ends[1][f"t_wl2saen{read}_ps"]] for read in READS}
    for read in READS:
        if not (ends[0][f"fail_read{read}"] == 1 and ends[1][f"fail_read{read}"] == 0):
            raise ValidateError(f"read {read}: trims of 0 to {TRIM_LIMIT_FF:g} fF on n = {chains[read].stages} "
                                f"(t {spans[read][0]:.1f} to {spans[read][1]:.1f} ps) do not span the boundary")

    # bisect both trims together
    for step in range(TRIM_STEPS):
        if all(spans[read][1] - spans[read][0] <= TRIM_RESOLUTION_PS for read in READS):
            break
        middle = {read: (low[read] + high[read]) / 2 for read in READS}
        values = nominal(corner, kit, text, f"frame_{step:02d}", middle)
        for read in READS:
            if values[f"fail_read{read}"] == 1:
                low[read] = middle[read]
                spans[read][0] = values[f"t_wl2saen{read}_ps"]
            else:
                high[read] = middle[read]
                spans[read][1] = values[f"t_wl2saen{read}_ps"]
    else:
        raise ValidateError(f"the boundaries were not bracketed to {TRIM_RESOLUTION_PS} ps in {TRIM_STEPS} runs")

    return compare_boundaries({read: sum(spans[read]) / 2 for read in READS}, slope_table)


def compare_boundaries(found: dict[str, float], slope_table) -> tuple[dict, list[str]]:
    """Each read's boundary in the deck against the slope table's; misses past 1 ps."""
    values, misses = {}, []
    for read in READS:
        table = float(slope_table.loc[keff.name(read, "dual"), "boundary_ps"])
        values[f"boundary{read}_ps"] = found[read]
        values[f"table_boundary{read}_ps"] = table
        if abs(found[read] - table) > FRAME_TOLERANCE_PS:
            misses.append(f"read {read}: the deck's nominal boundary {found[read]:.2f} ps is "
                          f"{found[read] - table:+.2f} ps from the slope table's {table:.2f} ps")
    return values, misses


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
    return yieldsim.interval(count, samples, confidence)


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
        try:
            found = runs.parse_log(log.read_text(errors="replace"), FIGURES, log.parent)
        except runs.StudyError as error:
            raise ValidateError(str(error)) from None
        for name in values:
            values[name].append(found[name])
    return {name: np.array(series) for name, series in values.items()}


# the check

@dataclass(frozen=True)
class Verdict:
    """One read's prediction against signoff's direct runs."""
    read: str
    window: float
    sigma: float
    lead_paper_sigma: float
    predicted: float
    lead_paper_predicted: float
    count: int
    samples: int
    low: float
    high: float
    t_mean: float
    t_sigma: float
    variance_ratio: float
    inside: bool


def variance_ratio(measured: np.ndarray, sigma: float) -> float:
    """The direct runs' variance of t over the model's sigma_t squared."""
    if measured.size < 2 or not sigma > 0:
        raise ValidateError(f"no spread of t to compare: {measured.size} runs, model sigma {sigma:g} ps")
    return float(measured.var(ddof=1) / sigma ** 2)


def validate(corner_name: str = corners.DEFAULT.name, report: Path | None = None) -> tuple[dict, list[str]]:
    """Each read's predicted failure against the Clopper-Pearson interval of signoff's observed count, and the
    direct runs' spread of t against the timer model's within the chi-square 95% band."""
    corner = corners.parse(corner_name)
    report = report or SIGNOFF / "report.json"
    plan_table = read_plan(tables.path(corner.name, "readpath_plan"))
    stages_m, chains = deck_chains(decks.template(DECK).read_text())
    loaded = inputsmod.load(corner)
    timer_table = loaded.timer
    modelled = reads(loaded)
    seen = observed(report)
    direct = direct_samples(report.parent / "spec" / "readpath")
    verdicts, values, misses = [], {}, []
    for read in READS:
        entry = plan_table.loc[f"read{read}"]
        if (stages_m, chains[read].stages) != (int(entry["stages_m"]), int(entry["stages_n"])) \
                or not math.isclose(chains[read].trim_ff, float(entry["trim_ff"]), rel_tol=1e-3, abs_tol=1e-3):
            raise ValidateError(f"decks/{DECK} does not hold the plan's chain for the read {read}; "
                                f"rerun idras validate --plan")
        fraction, samples = seen[read]
        measured = direct[f"t_wl2saen{read}_ps"]
        if measured.size != samples:
            raise ValidateError(f"signoff's report counts {samples} samples and its run folders hold {measured.size}")
        if round(direct[f"fail_read{read}"].sum()) != round(fraction * samples):
            raise ValidateError(f"read {read}: the run logs and the report disagree on the count of failures")

        # predict with the timer study's sigma, and with the lead paper's form beside it
        sigma = timer.chain_sigma(timer_table, stages_m, chains[read].stages)
        lead_paper = timer.lead_paper_sigma(timer_table, stages_m, chains[read].stages)
        window = float(entry["nominal_ps"])
        count = round(fraction * samples)
        predicted = predicted_failure(modelled[read], window, sigma)
        low, high, inside = judge(predicted, count, samples)
        verdict = Verdict(read=read, window=window, sigma=sigma, lead_paper_sigma=lead_paper, predicted=predicted,
                          lead_paper_predicted=predicted_failure(modelled[read], window, lead_paper),
                          count=count, samples=samples, low=low, high=high, t_mean=float(measured.mean()),
                          t_sigma=float(measured.std(ddof=1)), variance_ratio=variance_ratio(measured, sigma),
                          inside=inside)
        verdicts.append(verdict)
        band = timer.variance_band(samples)
        values.update({f"read{read}_window_ps": window, f"read{read}_sigma_ps": sigma,
                       f"read{read}_predicted": verdict.predicted, f"read{read}_observed": fraction,
                       f"read{read}_low": low, f"read{read}_high": high,
                       f"read{read}_lead_paper_predicted": verdict.lead_paper_predicted,
                       f"read{read}_t_sigma_ps": verdict.t_sigma, f"read{read}_variance_ratio": verdict.variance_ratio})
        print(f"read {read}: window {window:.1f} ps, sigma_t {sigma:.1f} ps, predicted {verdict.predicted:.3f} "
              f"({verdict.lead_paper_predicted:.3f} with the lead paper's {lead_paper:.1f} ps), observed {count} of "
              f"{samples}, 95% interval {low:.3f} to {high:.3f}: {'inside' if verdict.inside else 'outside'}", flush=True)
        if not verdict.inside:
            misses.append(f"read {read}: the predicted failure {verdict.predicted:.3f} lies outside {low:.3f} to "
                          f"{high:.3f}, the 95% interval of {count} failures in {samples} samples")
        if not BAND[0] <= fraction <= BAND[1]:
            misses.append(f"read {read}: {count} failures in {samples} samples lie outside {BAND[0]:g} to {BAND[1]:g}")
        if not band[0] <= verdict.variance_ratio <= band[1]:
            misses.append(f"read {read}: the direct runs' variance of t is {verdict.variance_ratio:.3f} times "
                          f"sigma_t^2 ({verdict.t_sigma:.1f} against {sigma:.1f} ps), outside the chi-square 95% "
                          f"band {band[0]:.3f} to {band[1]:.3f}")

    # write the error histograms and the summary
    figures = histograms(corner.name, direct, modelled, verdicts)
    REPORT.mkdir(exist_ok=True)
    target = REPORT / f"readpath_{corner.name}.md"
    target.write_text(summary_text(corner.name, verdicts, direct, modelled))
    for path in figures + [target]:
        print(f"wrote {path.relative_to(kitmod.ROOT) if path.is_relative_to(kitmod.ROOT) else path}", flush=True)
    return values, misses


def ratios(samples: dict[str, np.ndarray], read: str, model: yieldsim.Read) -> np.ndarray:
    """V_SAin over the mean slope's K (t - t0) of each direct run."""
    elapsed = samples[f"t_wl2saen{read}_ps"] / yieldsim.PS_PER_NS - model.offset
    return samples[f"v_sain{read}_mv"] * 1e-3 / (model.slope * elapsed)


def histograms(corner: str, samples: dict[str, np.ndarray], modelled: dict[str, yieldsim.Read],
               verdicts: list[Verdict]) -> list[Path]:
    """Measured t against the timer model's normal, and V_SAin / K (t - t0) against the slope model's spread."""
    spreads = {read: model.slope_sigma / model.slope for read, model in modelled.items()}
    found = {verdict.read: ratios(samples, verdict.read, modelled[verdict.read]) for verdict in verdicts}
    return [plots.readpath_t(REPORT / f"readpath_t_{corner}.png", corner, samples, verdicts),
            plots.readpath_sain(REPORT / f"readpath_sain_{corner}.png", corner, found, spreads, verdicts)]


def summary_text(corner: str, verdicts: list[Verdict], samples: dict[str, np.ndarray],
                 modelled: dict[str, yieldsim.Read]) -> str:
    out = [f"# Read-path Monte Carlo at {corner}", "",
           "signoff's `readpath` bench ran `decks/readpath_mc.sp` once for each sample. `idras validate` predicted "
           "each read's failure from the slope, threshold and timer tables and the nominal t of the plan, and "
           "read the observed counts from signoff's report and each run's figures from its log.", "",
           "| read | nominal t (ps) | sigma_t (ps) | predicted | observed | 95% interval | verdict |",
           "|---|---|---|---|---|---|---|"]
    for verdict in verdicts:
        out.append(f"| {verdict.read} | {verdict.window:.1f} | {verdict.sigma:.1f} | {verdict.predicted:.3f} | "
                   f"{verdict.count} of {verdict.samples} | {verdict.low:.3f} to {verdict.high:.3f} | "
                   f"{'inside' if verdict.inside else 'outside'} |")
    out += ["", "With the lead paper's sigma_t = sqrt(n^2 + m^2) sigma_td the predictions would be "
            + " and ".join(f"{v.lead_paper_predicted:.3f} (read {v.read}, {v.lead_paper_sigma:.1f} ps)"
                           for v in verdicts) + ".", "",
            "| read | t mean (ps) | t sigma (ps) | variance over sigma_t^2 | V_SAin / K (t - t0), mean | "
            "sigma/mu | slope model sigma/mu |", "|---|---|---|---|---|---|---|"]
    band = timer.variance_band(verdicts[0].samples)
    for verdict in verdicts:
        ratio = ratios(samples, verdict.read, modelled[verdict.read])
        out.append(f"| {verdict.read} | {verdict.t_mean:.1f} | {verdict.t_sigma:.1f} | {verdict.variance_ratio:.3f} | "
                   f"{ratio.mean():.3f} | {ratio.std(ddof=1) / ratio.mean():.3f} | "
                   f"{modelled[verdict.read].slope_sigma / modelled[verdict.read].slope:.3f} |")
    out += ["", f"The chi-square 95% band of the variance ratio is {band[0]:.3f} to {band[1]:.3f}. The histograms are "
            f"`report/readpath_t_{corner}.png` and `report/readpath_sain_{corner}.png`.", ""]
    return "\n".join(out)
