"""Plots of the studies, the window and the read-path validation."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import stats  # noqa: E402
from spicelib import RawRead  # noqa: E402


def save(figure, target: Path, dpi: int, tight: bool = True) -> Path:
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=dpi, bbox_inches="tight" if tight else None)
    plt.close(figure)
    return target


def histograms(target: Path, corner: str, samples: dict[str, list[float]], fitted: dict[str, dict]) -> Path:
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
    return save(figure, target, 90)


def sweep_curves(target: Path, corner: str, raw: Path) -> Path:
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
    return save(figure, target, 100)


def threshold_cdf(target: Path, corner: str, samples: dict, fitted: tuple) -> Path:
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
    return save(figure, target, 90)


def yield_curve(target: Path, points, result, goal: float, corner: str, memory: str) -> Path:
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
    return save(figure, target, 90)


def readpath_t(target: Path, corner: str, samples: dict[str, np.ndarray], verdicts: list) -> Path:
    """Measured t of the direct runs against the timer model's normal, each read."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for axis, verdict in zip(axes, verdicts):
        measured = samples[f"t_wl2saen{verdict.read}_ps"]
        axis.hist(measured, bins=25, density=True, alpha=0.6,
                  label=f"{measured.size} direct runs, sigma {verdict.t_sigma:.1f} ps")
        spread = 4 * verdict.lead_paper_sigma
        grid = np.linspace(min(measured.min(), verdict.window - spread), max(measured.max(), verdict.window + spread),
                           200)
        axis.plot(grid, stats.norm.pdf(grid, verdict.window, verdict.sigma),
                  label=f"timer model, sigma {verdict.sigma:.1f} ps")
        axis.plot(grid, stats.norm.pdf(grid, verdict.window, verdict.lead_paper_sigma), linestyle="--",
                  label=f"sqrt(n^2 + m^2) sigma_td, {verdict.lead_paper_sigma:.1f} ps")
        axis.set_xlabel(f"read {verdict.read}: t_wl2saen (ps)")
        axis.set_title(outcome(verdict), fontsize=8)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("density")
    figure.suptitle(f"Direct read-path Monte Carlo at {corner}: t against the timer model, centred on the nominal t",
                    fontsize=10)
    figure.tight_layout()
    return save(figure, target, 90, tight=False)


def readpath_sain(target: Path, corner: str, ratios: dict[str, np.ndarray], spreads: dict[str, float],
                  verdicts: list) -> Path:
    """V_SAin / K (t - t0) of the direct runs, over its mean, against the slope model's sigma/mu, each read."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for axis, verdict in zip(axes, verdicts):
        ratio = ratios[verdict.read]
        spread = spreads[verdict.read]
        scaled = ratio / ratio.mean()
        axis.hist(scaled, bins=25, density=True, alpha=0.6,
                  label=f"direct runs, sigma/mu {scaled.std(ddof=1):.3f} (mean ratio {ratio.mean():.3f})")
        grid = np.linspace(min(scaled.min(), 1 - 4 * spread), max(scaled.max(), 1 + 4 * spread), 200)
        axis.plot(grid, stats.norm.pdf(grid, 1, spread), label=f"slope model, sigma/mu {spread:.3f}")
        axis.set_xlabel(f"read {verdict.read}: V_SAin / K (t - t0), over its mean")
        axis.set_title(outcome(verdict), fontsize=8)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("density")
    figure.suptitle(f"Direct read-path Monte Carlo at {corner}: V_SAin against the slope model's spread", fontsize=10)
    figure.tight_layout()
    return save(figure, target, 90, tight=False)


def outcome(verdict) -> str:
    return (f"read {verdict.read}: predicted failure {verdict.predicted:.3f}, observed {verdict.count}/"
            f"{verdict.samples} ({verdict.low:.2f} to {verdict.high:.2f})")


def grid_iread(target: Path, process: str, vdds, temps, series: dict, off: dict) -> Path:
    """Mean and sigma/mu of the dual-port I_read against VDD at each temperature: nodes joined by the bilinear
    reading, which is straight between them, and the simulated off-grid points."""
    panels = list(series)
    rows = (len(panels) + 1) // 2
    figure, axes = plt.subplots(rows, 2, figsize=(10.0, 4.0 * rows), squeeze=False)
    axes = axes.ravel()
    colours = plt.cm.coolwarm(np.linspace(0, 1, len(temps)))
    for axis, key in zip(axes, panels):
        for colour, temp in zip(colours, temps):
            axis.plot(vdds, series[key][temp], "o-", color=colour, markersize=3, linewidth=1,
                      label=f"{temp:g} C")
            middle, values = off[key].get(temp, ([], []))
            axis.plot(middle, values, "x", color=colour, markersize=5)
        quantity, statistic = key
        axis.set_xlabel("VDD (V)")
        axis.set_ylabel(f"{quantity} {'mean (uA)' if statistic == 'mean' else 'sigma/mu'}")
        axis.set_title(f"{quantity} {statistic.replace('_over_', '/')}, {process}", fontsize=9)
    axes[len(panels) - 1].legend(fontsize=6, ncol=3, title="line: interpolation; x: simulated", title_fontsize=6)
    figure.tight_layout()
    return save(figure, target, 120)


def grid_leak(target: Path, process: str, vdds, temps, leak: dict, off: dict) -> Path:
    """Median leakage exp(ln mu) against temperature at each VDD on a log axis, where the interpolation of its
    logarithm is straight between nodes, with the simulated off-grid points."""
    figure, axis = plt.subplots(figsize=(5.5, 4.0))
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(vdds)))
    for colour, vdd in zip(colours, vdds):
        axis.semilogy(temps, leak[vdd], "o-", color=colour, markersize=3, linewidth=1, label=f"{vdd:g} V")
        middle, values = off.get(vdd, ([], []))
        axis.semilogy(middle, values, "x", color=colour, markersize=5)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("leakage exp(ln mu) (pA)")
    axis.set_title(f"access leakage, {process}; line: interpolation of ln, x: simulated", fontsize=9)
    axis.legend(fontsize=7)
    return save(figure, target, 120)
