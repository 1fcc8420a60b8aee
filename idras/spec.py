"""signoff [[spec]] rows written from the fitted tables."""

import math
from pathlib import Path

from scipy.stats import norm

from idras import corners, inputs, keff, tables, threshold, timer
from idras.kit import ROOT

ROWS = ROOT / "signoff" / "rows.toml"
SIGNOFF_SAMPLES = 200
THRESHOLD_SIGNOFF_SAMPLES = 100
TIMER_SIGNOFF_SAMPLES = 100
FAMILY_ALPHA = 0.05
BENCHES = {"iread0": "iread", "iread1": "iread", "iread0_dual": "iread", "iread1_dual": "iread", "leak": "leak"}
SLOPE_TOLERANCE = 0.01


def family_z(count: int, alpha: float = FAMILY_ALPHA) -> float:
    """Two-sided Bonferroni z for a family of rows."""
    if count < 1:
        raise ValueError("a family needs at least one row")
    return float(norm.ppf(1 - alpha / (2 * count)))


def half_width(spread: float, n_table: int, n_signoff: int, z: float, allowance: float = 0.0) -> float:
    """z sigma sqrt(1/n_table + 1/n_signoff), plus the interpolation allowance."""
    return z * spread * math.sqrt(1 / n_table + 1 / n_signoff) + allowance


def _row(name: str, figure: str, statistic: str | None, centre: float, width: float, unit: str,
         samples: int | None, about: str) -> dict:
    return {"name": name, "figure": figure, "statistic": statistic, "min": centre - width,
            "max": centre + width, "unit": unit, "samples": samples, "about": about}


def bitcell_rows(table, n_signoff: int, z: float) -> list[dict]:
    """Two rows a quantity: mean and sigma/mu of a normal, ln mean and ln sigma of a lognormal."""
    quantities = [q for q in BENCHES if q in table.index]
    if len(quantities) != len(BENCHES):
        raise tables.TableError(f"the table lacks {sorted(set(BENCHES) - set(quantities))}")
    about = f"bit cell table, family z {z:.3f}"
    out = []
    for quantity in quantities:
        entry = table.loc[quantity]
        n_table = int(entry["samples"])
        bench = BENCHES[quantity]
        if entry["distribution"] == "lognormal":
            # judge the fit on the log scale, where the sample is normal
            ln_sigma = entry["ln_sigma"]
            if math.isnan(ln_sigma) or math.isnan(entry["ln_mu"]):
                raise tables.TableError(f"{quantity} has no lognormal fit")
            figure = f"{bench}.ln_{quantity}"
            out.append(_row(f"{quantity}_ln_mean", figure, "mean", entry["ln_mu"],
                            half_width(ln_sigma, n_table, n_signoff, z), f"ln {entry['unit']}", n_signoff, about))
            out.append(_row(f"{quantity}_ln_sigma", figure, "sigma", ln_sigma,
                            half_width(ln_sigma / math.sqrt(2), n_table, n_signoff, z), "1", n_signoff, about))
            continue

        # a normal: the spread of one sample is sigma, and sigma/mu's standard error scaled back
        figure = f"{bench}.{quantity}_{entry['unit'].lower()}"
        out.append(_row(f"{quantity}_mean", figure, "mean", entry["mean"],
                        half_width(entry["sigma"], n_table, n_signoff, z), entry["unit"], n_signoff, about))
        if math.isnan(entry["se_sigma_over_mu"]):
            raise tables.TableError(f"{quantity} has no standard error of sigma/mu")
        spread = entry["se_sigma_over_mu"] * math.sqrt(n_table)
        out.append(_row(f"{quantity}_sigma_over_mu", figure, "sigma/mean", entry["sigma_over_mu"],
                        half_width(spread, n_table, n_signoff, z), "1", n_signoff, about))
    return out


def normal_rows(name: str, figure: str, mean: float, sigma: float, n_table: int, n_signoff: int, z: float,
                about: str) -> list[dict]:
    """Mean and sigma rows of a figure in ps that signoff samples afresh."""
    return [_row(f"{name}_mean", figure, "mean", mean, half_width(sigma, n_table, n_signoff, z), "ps", n_signoff,
                 about),
            _row(f"{name}_sigma", figure, "sigma", sigma, half_width(sigma / math.sqrt(2), n_table, n_signoff, z),
                 "ps", n_signoff, about)]


def threshold_rows(table, n_signoff: int, z: float) -> list[dict]:
    """Mean and sigma of each read's window at the boundary, which signoff searches afresh."""
    about = f"threshold table, family z {z:.3f}"
    out = []
    for read in threshold.READS:
        entry = table.loc[f"threshold{read}"]
        out += normal_rows(f"threshold{read}_window", f"threshold.window{read}_ps", entry["window_mean_ps"],
                           entry["window_sigma_ps"], int(entry["samples"]), n_signoff, z, about)
    return out


def timer_rows(table, n_signoff: int, z: float) -> list[dict]:
    """Mean inv_1 stage delay, and mean and sigma of each pair's window from wordline 50%."""
    about = f"timer table, family z {z:.3f}"
    entry = table.loc["stage_mean"]
    out = [_row("timer_stage_mean", "timer.stage_mean_ps", "mean", entry["mean"],
                half_width(entry["sigma"], int(entry["samples"]), n_signoff, z), "ps", n_signoff, about)]
    for pair in timer.PAIRS:
        entry = table.loc[f"window_{pair}"]
        out += normal_rows(f"timer_window_{pair}", f"timer.window_{pair}_ps", entry["mean"], entry["sigma"],
                           int(entry["samples"]), n_signoff, z, about)
    return out


def slope_rows(table) -> list[dict]:
    """K of each read in the dual state, from signoff's own nominal run of the same deck, within 1%."""
    about = "slope table; a nominal rerun of the same deck, so 1% covers only numerical differences"
    out = []
    for read in keff.READS:
        slope = float(table.loc[keff.name(read, "dual"), "mean"])
        out.append(_row(f"slope{read}_nominal", f"keff.slope{read}_v_per_ns", None, slope, SLOPE_TOLERANCE * slope,
                        "V/ns", None, about))
    return out


def rows(bitcell, thresholds, slopes, timing, n_signoff: int = SIGNOFF_SAMPLES,
         n_threshold: int = THRESHOLD_SIGNOFF_SAMPLES, n_timer: int = TIMER_SIGNOFF_SAMPLES) -> tuple[list[dict], float]:
    """Every generated row; the statistical rows share one family z."""
    count = 2 * len(BENCHES) + 2 * len(threshold.READS) + 1 + 2 * len(timer.PAIRS)
    z = family_z(count)
    statistical = (bitcell_rows(bitcell, n_signoff, z) + threshold_rows(thresholds, n_threshold, z)
                   + timer_rows(timing, n_timer, z))
    if len(statistical) != count:
        raise tables.TableError(f"made {len(statistical)} statistical rows, expected {count}")
    return statistical + slope_rows(slopes), z


def render(corner: str, rows_: list[dict], z: float) -> str:
    statistical = sum(1 for row in rows_ if row["samples"])
    lines = [f"# Generated by idras spec --corner {corner} from models/{corner}/bitcell.csv, threshold.csv, "
             "slope.csv and timer.csv; do not edit.",
             f"# Each statistical bound is z sigma sqrt(1/n_table + 1/n_signoff), z = {z:.3f} for {statistical} rows",
             "# (two-sided Bonferroni at 0.05), with no interpolation allowance at a grid point.", ""]
    for row in rows_:
        lines += ["[[spec]]", f'name = "{row["name"]}"', f'figure = "{row["figure"]}"']
        if row["samples"]:
            lines += [f"samples = {row['samples']}", f'statistic = "{row["statistic"]}"']
        lines += [f"min = {row['min']:.6g}", f"max = {row['max']:.6g}", f'unit = "{row["unit"]}"',
                  f'about = "{row["about"]}"', ""]
    return "\n".join(lines)


def write(corner_name: str = corners.DEFAULT.name, target: Path = ROWS, n_signoff: int = SIGNOFF_SAMPLES) -> Path:
    corner = corners.parse(corner_name)
    loaded = inputs.load(corner)
    made, z = rows(loaded.bitcell, loaded.threshold, loaded.slope, loaded.timer, n_signoff)
    target.write_text(render(corner.name, made, z))
    print(f"wrote {len(made)} rows to {target.relative_to(ROOT)}", flush=True)
    return target
