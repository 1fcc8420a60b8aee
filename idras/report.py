"""Short report of the embedded default."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import pandas as pd
from scipy import stats
from spicelib import RawRead

from idras import corners, keff, tables, threshold, timer
from idras.kit import ROOT

REPORT = ROOT / "report"


def _inventory(corner: str) -> pd.DataFrame:
    source = tables.MODELS / corner / "inventory.csv"
    if not source.is_file():
        raise tables.TableError(f"missing inventory {source}")
    return pd.read_csv(source, comment="#")


def _provenance(corner: str, name: str) -> str:
    return tables.path(corner, name).read_text().splitlines()[0][2:].replace("made by: ", "made by ")


def write(corner_name: str = corners.DEFAULT.name) -> Path:
    corner = corners.parse(corner_name)
    table = tables.read(tables.path(corner.name, "bitcell"))
    inventory = _inventory(corner.name)
    lines = [f"# Read-path statistics at {corner.name}", "",
             "## Bit cell", "",
             f"The table below was {_provenance(corner.name, 'bitcell')}.", "",
             "| quantity | unit | samples | mean | sigma/mu | Shapiro-Wilk p | nominal |",
             "|---|---|---|---|---|---|---|"]
    for quantity in ["iread0", "iread1", "iread0_dual", "iread1_dual", "leak"]:
        entry = table.loc[quantity]
        lines.append(f"| {quantity} | {entry['unit']} | {int(entry['samples'])} | {entry['mean']:.4g} | "
                     f"{entry['sigma_over_mu']:.4f} | {entry['normality_p']:.3f} | {entry['nominal']:.4g} |")
    ratio = table.loc["n_leak_over_iread", "mean"]
    leak = table.loc["leak"]
    lines += ["", f"The leakage fits a lognormal with ln mu = {leak['ln_mu']:.3f} and ln sigma = "
              f"{leak['ln_sigma']:.3f} (ln of pA). N mu_leak / I_read is {ratio:.2e} for N = 128 cells on a bitline, "
              "so leakage is negligible on this macro at this corner.", "",
              "The dual rows are reads during which port 1 reads the same row, so both wordlines are high. "
              "The Shapiro-Wilk p-value tests I_read for normality, and the logarithm of the leakage.", "",
              "## Mismatch inventory", "",
              "| model | W (um) | L (um) | cells | on current (uA) | sigma/mu |", "|---|---|---|---|---|---|"]
    for _, row in inventory.iterrows():
        spread = "no mismatch statistics" if row["mismatch"] != "yes" else f"{row['sigma_over_mu']:.4f}"
        lines.append(f"| {row['model']} | {row['w_um']:g} | {row['l_um']:g} | {row['cells']} | "
                     f"{row['mean_on_current_ua']:.4g} | {spread} |")
    lines.append("")
    absent = inventory[inventory["mismatch"] != "yes"]
    if len(absent):
        lines.append("The devices marked 'no mismatch statistics' carry no spread in the kit's models, "
                     "and IDRAS gives them no sigma.")
        lines.append("")
    lines += _sensing(corner.name) + _timing(corner.name) + _window(corner.name)
    REPORT.mkdir(exist_ok=True)
    target = REPORT / f"{corner.name}.md"
    target.write_text("\n".join(lines))
    print(f"wrote {target.relative_to(ROOT)}", flush=True)
    return target


def _sensing(corner: str) -> list[str]:
    """Sections on the bitline slopes and the sense amplifier thresholds."""
    slopes = keff.read(tables.path(corner, "slope"))
    thresholds = threshold.read(tables.path(corner, "threshold"))
    lines = ["## Bitline slopes", "",
             f"The slopes were {_provenance(corner, 'slope')}.", "",
             "| quantity | port 1 | K (V/ns) | sigma_K (V/ns) | sigma/mu from | boundary (ps) | offset t0 (ps) |",
             "|---|---|---|---|---|---|---|"]
    for quantity, entry in slopes.iterrows():
        state = "reads the same row" if entry["state"] == "dual" else "idle"
        lines.append(f"| {quantity} | {state} | {entry['mean']:.4g} | {entry['sigma']:.4g} | {entry['source']} | "
                     f"{entry['boundary_ps']:.4g} | {entry['offset_ps']:.4g} |")
    lines += ["", "K is the slope of the bitline differential between its 10% and 30% of VDD crossings, and sigma_K "
              "is K times sigma/mu of the matching I_read. The boundary is the time from wordline 50% to sense "
              "enable 50% at which the nominal read path, primed against the data, starts reading right. A cell "
              "of strength k reads right from t0 + (boundary - t0) / k, where t0 comes from the boundaries at "
              "k = 1 and k = 0.7, so the yield engine takes V_SAin = K (t - t0).", "",
              "## Sense amplifier thresholds", "",
              f"The thresholds were {_provenance(corner, 'threshold')}.", "",
              "| quantity | samples | mean (mV) | sigma (mV) | nominal (mV) | boundary mean (ps) | boundary sigma (ps) | "
              "Shapiro-Wilk p | Anderson-Darling p | KS distance |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for quantity, entry in thresholds.iterrows():
        lines.append(f"| {quantity} | {int(entry['samples'])} | {entry['mean']:.1f} | {entry['sigma']:.1f} | "
                     f"{entry['nominal']:.1f} | {entry['window_mean_ps']:.1f} | {entry['window_sigma_ps']:.2f} | "
                     f"{entry['shapiro_p']:.3g} | {entry['anderson_p']:.3g} | {entry['ks_distance']:.3f} |")
    correlation = thresholds.loc["threshold0", "correlation"]
    lines += ["", f"T0 and T1 are fitted as a bivariate normal with a correlation of {correlation:+.3f}. Each is "
              "K (t - t0) at the amplifier's own boundary t, found with the bit cells held nominal, so that the "
              "cell's spread enters only through K. They lie far above an isolated amplifier's offset, because "
              "the primed amplifier pulls the falling bitline back through the mux, which stalls it near 0.9 V "
              "while the cell overpowers the latch. They are differentials of the linear frame, not voltages that "
              "the bitline reaches. The measured read's wordline and sense enables come from buf_4 drivers with "
              "the macro's loads, as in the timer. A p-value below 0.05 means that the normal fit is not "
              f"supported in the tails. The plot is `report/threshold_cdf_{corner}.png`.", ""]
    return lines


def _timing(corner: str) -> list[str]:
    """Timer stages, drivers and each pair's window against the lead paper's form."""
    table = timer.read(tables.path(corner, "timer"))
    stage = table.loc["stage"]
    lines = ["## Timer", "", f"The timer table was {_provenance(corner, 'timer')}.", "",
             f"The mean inv_1 stage delay is t_d = {stage['mean']:.2f} ps and sigma_td = {stage['sigma']:.3f} ps, "
             "pooled over the stages that an inv_1 drives.", "",
             "| quantity | mean (ps) | sigma (ps) |", "|---|---|---|"]
    for quantity in ["clock_to_q", "stage_w6_1", "driver_w6", "driver_s10", "wordline_driver_6", "wl_en_6_rise",
                     "s_en_10_rise"]:
        entry = table.loc[quantity]
        lines.append(f"| {quantity} | {entry['mean']:.1f} | {entry['sigma']:.2f} |")
    lines += ["", "| t of (m, n) | mean (ps) | sigma (ps) | sqrt(n^2 + m^2) sigma_td (ps) | sqrt(n + m) sigma_td (ps) | "
              "variance ratio | chi-square 95% band |", "|---|---|---|---|---|---|---|"]
    for pair in timer.PAIRS:
        for kind, label in (("window", "from wordline 50%"), ("enables", "between the enables")):
            entry = table.loc[f"{kind}_{pair}"]
            lines.append(f"| ({int(entry['stages_m'])}, {int(entry['stages_n'])}) {label} | {entry['mean']:.1f} | "
                         f"{entry['sigma']:.2f} | {entry['lead_paper_sigma']:.2f} | {entry['independent_sigma']:.2f} | "
                         f"{entry['variance_ratio']:.3g} | {entry['band_low']:.3f} to {entry['band_high']:.3f} |")
    lines += ["", "A ratio outside the band is a miss of the lead paper's form, listed in `signoff/pending`. The "
              "windows are negative at these pairs, because the buf_4 that drives the 128 wordline drivers' enables "
              "and the wordline driver behind its slow edge take longer than the sense side's buf_4.", ""]
    return lines


def _window(corner: str) -> list[str]:
    """The minimum window of the embedded default, as idras window wrote it."""
    if corner != corners.DEFAULT.name:
        return []
    summary = tables.read_frame(REPORT / "window.csv", ["quantity", "unit", "value"], ["value"])["value"]
    return ["## Minimum window", "",
            f"At a read yield of {summary['target']:g} for the macro (two banks of 32 amplifiers of 256 cells), the "
            f"exact yield gives t = {summary['window']:.1f} ps from wordline 50% to sense enable 50%, with "
            f"m = {summary['stages_m']:.0f}, n = {summary['stages_n']:.1f} and sigma_t = {summary['sigma_t']:.1f} ps. "
            f"The literal sampler passed {summary['literal_passed']:.0f} of {summary['literal_dies']:.0f} dies there "
            f"(95% interval {summary['literal_low']:.5f} to {summary['literal_high']:.5f}). The worst-case design "
            f"needs {summary['worst_case_window']:.1f} ps, {summary['ratio']:.3f} times as long. The curve is "
            "`report/yield_vs_window.png`.", "",
            "## Read-path Monte Carlo", "",
            "After signoff, `idras validate` compares each read's predicted failure with signoff's direct Monte "
            f"Carlo of `decks/readpath_mc.sp` and writes `report/readpath_{corner}.md` with its error histograms, "
            f"`report/readpath_t_{corner}.png` and `report/readpath_sain_{corner}.png`.", ""]


def histograms(corner: str, samples: dict[str, list[float]], fitted: dict[str, dict]) -> Path:
    """Histograms of the device samples with their fitted densities."""
    names = list(samples)
    figure, axes = plt.subplots(1, len(names), figsize=(3.2 * len(names), 3.2))
    for axis, name in zip(axes, names):
        values = np.asarray(samples[name])
        fit = fitted[name]
        if "ln_mu" in fit:
            logs = np.log(values)
            axis.hist(logs, bins=25, density=True, alpha=0.6)
            grid = np.linspace(logs.min(), logs.max(), 200)
            axis.plot(grid, stats.norm.pdf(grid, fit["ln_mu"], fit["ln_sigma"]))
            axis.set_xlabel(f"ln {name} (ln pA)")
        else:
            axis.hist(values, bins=25, density=True, alpha=0.6)
            grid = np.linspace(values.min(), values.max(), 200)
            axis.plot(grid, stats.norm.pdf(grid, fit["mean"], fit["sigma"]))
            axis.set_xlabel(f"{name} (uA)")
        axis.set_title(f"{name}, {len(values)} samples", fontsize=9)
    axes[0].set_ylabel("density")
    figure.suptitle(f"Bit cell Monte Carlo at {corner} with fitted distributions", fontsize=10, y=1.04)
    REPORT.mkdir(exist_ok=True)
    target = REPORT / f"bitcell_histograms_{corner}.png"
    figure.savefig(target, dpi=90, bbox_inches="tight")
    plt.close(figure)
    return target


def sweep_curves(corner: str, raw: Path) -> Path:
    """I-V curves of the bit cell sweep, read from its raw file."""
    data = RawRead(str(raw))
    voltage = data.get_trace(data.get_trace_names()[0]).get_wave()
    figure, axis = plt.subplots(figsize=(6, 4))
    for trace, label in (("i(vsense0)", "read 0 (bl0, Q low)"), ("i(vsense1)", "read 1 (br0, Q high)")):
        axis.plot(voltage, data.get_trace(trace).get_wave() * 1e6, label=label)
    axis.set_xlabel("bitline voltage (V)")
    axis.set_ylabel("I_read (uA)")
    axis.set_title(f"Bit cell alone, nominal models, {corner}")
    axis.grid(True, alpha=0.3)
    axis.legend()
    REPORT.mkdir(exist_ok=True)
    target = REPORT / f"iread_sweep_{corner}.png"
    figure.savefig(target, dpi=100, bbox_inches="tight")
    plt.close(figure)
    return target


def threshold_cdf(corner: str, samples: dict, fitted: tuple) -> Path:
    """Empirical CDF of T0 and T1 against the fitted normals."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for axis, read, fit in zip(axes, ("0", "1"), fitted[:2]):
        values = np.sort(np.asarray(samples[read]))
        empirical = np.arange(1, values.size + 1) / values.size
        grid = np.linspace(values.min(), values.max(), 200)
        axis.step(values, empirical, where="post", label=f"{values.size} samples")
        axis.plot(grid, stats.norm.cdf(grid, fit["mean"], fit["sigma"]),
                  label=f"normal, mean {fit['mean']:.0f} mV, sigma {fit['sigma']:.1f} mV")
        axis.set_xlabel(f"T{read} (mV, as K (t - t0))")
        axis.set_title(f"T{read}: Shapiro-Wilk p {fit['shapiro_p']:.2f}, Anderson-Darling p {fit['anderson_p']:.2f}",
                       fontsize=8)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="lower right")
    axes[0].set_ylabel("cumulative probability")
    figure.suptitle(f"Sense amplifier thresholds at {corner}, primed against the data "
                    f"(correlation {fitted[2]:+.2f})", fontsize=10)
    REPORT.mkdir(exist_ok=True)
    target = REPORT / f"threshold_cdf_{corner}.png"
    figure.savefig(target, dpi=90, bbox_inches="tight")
    plt.close(figure)
    return target


def yield_curve(target_path: Path, points: pd.DataFrame, result, goal: float, corner: str, memory: str) -> Path:
    """Exact yield and failure against the mean window, with the statistical and worst-case windows."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 6), sharex=True)
    ps = 1e3
    for axis in (upper, lower):
        axis.axvline(result.window * ps, color="C1", label=f"statistical, {result.window * ps:.0f} ps")
        axis.axvline(result.worst * ps, color="C3", linestyle="--", label=f"worst case, {result.worst * ps:.0f} ps")
        axis.grid(True, alpha=0.3)
    upper.plot(points["window_ps"], points["yield"], color="C0", label="exact yield")
    upper.errorbar([result.window * ps], [result.passed / result.dies],
                   yerr=[[result.passed / result.dies - result.low], [result.high - result.passed / result.dies]],
                   fmt="o", color="k", label=f"literal sampler, {result.dies} dies (95%)")
    upper.set_ylabel("read yield of the die")
    upper.legend(fontsize=7, loc="lower right")
    lower.semilogy(points["window_ps"], points["failure"], color="C0")
    lower.axhline(1 - goal, color="grey", linestyle=":", label=f"1 - Y = {1 - goal:.3g}")
    lower.set_ylabel("failing dies")
    lower.set_xlabel("mean window t_wl2saen, wordline 50% to sense enable 50% (ps)")
    lower.legend(fontsize=7, loc="lower left")
    figure.suptitle(f"Read yield against the window at {corner}, memory {memory}", fontsize=10)
    target_path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target_path, dpi=90, bbox_inches="tight")
    plt.close(figure)
    return target_path
