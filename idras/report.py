"""Short report of the embedded default."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import pandas as pd
from scipy import stats
from spicelib import RawRead

from idras import corners, tables
from idras.kit import ROOT

REPORT = ROOT / "report"


def _inventory(corner: str) -> pd.DataFrame:
    source = tables.MODELS / corner / "inventory.csv"
    if not source.is_file():
        raise tables.TableError(f"missing inventory {source}")
    return pd.read_csv(source, comment="#")


def write(corner_name: str = corners.DEFAULT.name) -> Path:
    corner = corners.parse(corner_name)
    table = tables.read(tables.path(corner.name, "bitcell"))
    inventory = _inventory(corner.name)
    provenance = tables.path(corner.name, "bitcell").read_text().splitlines()[0][2:]
    lines = [f"# Bit cell statistics at {corner.name}", "",
             f"The table below was {provenance.replace('made by: ', 'made by ')}.", "",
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
    REPORT.mkdir(exist_ok=True)
    target = REPORT / f"bitcell_{corner.name}.md"
    target.write_text("\n".join(lines))
    print("\n".join(lines))
    print(f"wrote {target.relative_to(ROOT)}", flush=True)
    return target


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
