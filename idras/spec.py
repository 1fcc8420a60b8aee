"""signoff [[spec]] rows written from the fitted tables."""

import math
from pathlib import Path

from scipy.stats import norm

from idras import corners, fits, grid, inputs, keff, studies, tables, threshold, timer
from idras.kit import ROOT

ROWS = ROOT / "signoff" / "rows.toml"
SIGNOFF_SAMPLES = 200
THRESHOLD_SIGNOFF_SAMPLES = 100
TIMER_SIGNOFF_SAMPLES = 100
FAMILY_ALPHA = 0.05
BENCHES = {"iread0": "iread", "iread1": "iread", "iread0_dual": "iread", "iread1_dual": "iread", "leak": "leak"}
SLOPE_TOLERANCE = 0.01
OWN_CORNER = "tt"
OWN_REASON = ("the tables of tt, 1.8 V, 27 C are held at their own corner, and the grid's unseen points have rows "
              "of their own")
UNSEEN_REASON = "an unseen point of the device grid, held to the grid's bilinear reading"
STORAGE = ["iread.low_read0_v", "iread.low_read1_v", "iread.low_dual0_v", "iread.low_dual1_v", "leak.low_leak_v"]
STORAGE_REASON = "the stored state is held below VDD/2 at each corner where the device benches run, a row a corner"


def family_z(count: int, alpha: float = FAMILY_ALPHA) -> float:
    """Two-sided Bonferroni z for a family of rows."""
    if count < 1:
        raise ValueError("a family needs at least one row")
    return float(norm.ppf(1 - alpha / (2 * count)))


def half_width(spread: float, n_table: int, n_signoff: int, z: float, allowance: float = 0.0) -> float:
    """z sigma sqrt(1/n_table + 1/n_signoff), plus the interpolation allowance."""
    return z * spread * math.sqrt(1 / n_table + 1 / n_signoff) + allowance


def _row(name: str, figure: str, statistic: str | None, centre: float, width: float, unit: str,
         samples: int | None, about: str, corner: str = OWN_CORNER, reason: str = OWN_REASON) -> dict:
    return {"name": name, "figure": figure, "statistic": statistic, "min": centre - width,
            "max": centre + width, "unit": unit, "samples": samples, "about": about, "corners": [corner],
            "reason": reason}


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
            # judge the fit on the log scale, with the spread of its sigma from the logarithm's own kurtosis
            ln_sigma = entry["ln_sigma"]
            if math.isnan(ln_sigma) or math.isnan(entry["ln_mu"]):
                raise tables.TableError(f"{quantity} has no lognormal fit")
            figure = f"{bench}.ln_{quantity}"
            out.append(_row(f"{quantity}_ln_mean", figure, "mean", entry["ln_mu"],
                            half_width(ln_sigma, n_table, n_signoff, z), f"ln {entry['unit']}", n_signoff, about))
            out.append(_row(f"{quantity}_ln_sigma", figure, "sigma", ln_sigma,
                            half_width(fits.sigma_spread(ln_sigma, entry["kurtosis"]), n_table, n_signoff, z), "1",
                            n_signoff, about))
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


def unseen_rows(surface: tables.Grid, errors, point: corners.Corner, n_signoff: int, z: float) -> list[dict]:
    """Rows at a point off the grid: the bilinear reading of each statistic, bounded by the sampling term of its
    nodes and signoff's samples plus the largest interpolation error measured in and around its cell.

    Every node shares the same draws, so the reading's sampling spread is taken as the reading of the
    nodes' spreads, which is what it is when the nodes move together and more otherwise.
    """
    corner = point.name
    out = []

    def read(quantity: str, column: str) -> float:
        return grid.interpolated(surface, quantity, column, point.vdd, point.temp).value

    def node_samples(quantity: str) -> int:
        reading = grid.interpolated(surface, quantity, "mean", point.vdd, point.temp)
        return min(int(surface.value(v, t, quantity, "samples")) for (v, t), _ in reading.weights)

    def about(allowance: float, unit: str) -> str:
        return (f"grid reading at {point.vdd:g} V and {point.temp:g} C, family z {z:.3f}, interpolation allowance "
                f"{allowance:.3g}{' ' + unit if unit else ''}")

    for quantity in studies.IREADS:
        n_table = node_samples(quantity)
        figure = f"{BENCHES[quantity]}.{quantity}_ua"
        mean = read(quantity, "mean")
        share, _ = grid.allowance(errors, quantity, ("mean", "nominal"), point.vdd, point.temp)
        out.append(_row(f"{quantity}_mean_{corner}", figure, "mean", mean,
                        half_width(read(quantity, "sigma"), n_table, n_signoff, z, share * mean), "uA", n_signoff,
                        about(share * mean, "uA"), corner, UNSEEN_REASON))
        ratio = read(quantity, "sigma_over_mu")
        share, _ = grid.allowance(errors, quantity, ("sigma_over_mu",), point.vdd, point.temp)
        spread = read(quantity, "se_sigma_over_mu") * math.sqrt(n_table)
        out.append(_row(f"{quantity}_sigma_over_mu_{corner}", figure, "sigma/mean", ratio,
                        half_width(spread, n_table, n_signoff, z, share * ratio), "1", n_signoff,
                        about(share * ratio, ""), corner, UNSEEN_REASON))
    n_table = node_samples("leak")
    ln_sigma = read("leak", "ln_sigma")
    shift, _ = grid.allowance(errors, "leak", ("ln_mu", "ln_nominal"), point.vdd, point.temp)
    out.append(_row(f"leak_ln_mean_{corner}", "leak.ln_leak", "mean", read("leak", "ln_mu"),
                    half_width(ln_sigma, n_table, n_signoff, z, shift), "ln pA", n_signoff, about(shift, "in ln"),
                    corner, UNSEEN_REASON))
    share, _ = grid.allowance(errors, "leak", ("ln_sigma",), point.vdd, point.temp)
    shift = share * ln_sigma
    spread = sum(weight * fits.sigma_spread(surface.value(v, t, "leak", "ln_sigma"),
                                            surface.value(v, t, "leak", "kurtosis"))
                 for (v, t), weight in grid.interpolated(surface, "leak", "ln_sigma", point.vdd, point.temp).weights)
    out.append(_row(f"leak_ln_sigma_{corner}", "leak.ln_leak", "sigma", ln_sigma,
                    half_width(spread, n_table, n_signoff, z, shift), "1", n_signoff,
                    about(shift, ""), corner, UNSEEN_REASON))
    return out


def storage_rows(unseen: list[corners.Corner], n_signoff: int) -> list[dict]:
    """The stored state below VDD/2 in every sample, at the own corner and at every unseen point, a row each."""
    out = []
    for point in [corners.DEFAULT] + unseen:
        suffix = "" if point == corners.DEFAULT else f"_{point.name}"
        name = OWN_CORNER if point == corners.DEFAULT else point.name
        for figure in STORAGE:
            label = figure.split(".")[1].removeprefix("low_").removesuffix("_v")
            out.append({"name": f"storage_{label}{suffix}", "figure": figure, "statistic": None, "min": None,
                        "max": point.vdd / 2, "unit": "V", "samples": n_signoff,
                        "about": f"the cell keeps its state while biased, below VDD/2 at {point.vdd:g} V",
                        "corners": [name], "reason": STORAGE_REASON})
    return out


def rows(bitcell, thresholds, slopes, timing, n_signoff: int = SIGNOFF_SAMPLES,
         n_threshold: int = THRESHOLD_SIGNOFF_SAMPLES, n_timer: int = TIMER_SIGNOFF_SAMPLES,
         surface: tables.Grid | None = None, errors=None,
         unseen: tuple[corners.Corner, ...] = ()) -> tuple[list[dict], float]:
    """Every generated row; the statistical rows, at the own corner and at the unseen points, share one family z."""
    per_point = 2 * len(BENCHES)
    count = 2 * len(BENCHES) + 2 * len(threshold.READS) + 1 + 2 * len(timer.PAIRS) + per_point * len(unseen)
    z = family_z(count)
    statistical = (bitcell_rows(bitcell, n_signoff, z) + threshold_rows(thresholds, n_threshold, z)
                   + timer_rows(timing, n_timer, z))
    for point in unseen:
        statistical += unseen_rows(surface, errors, point, n_signoff, z)
    if len(statistical) != count:
        raise tables.TableError(f"made {len(statistical)} statistical rows, expected {count}")
    return statistical + slope_rows(slopes) + storage_rows(list(unseen), n_signoff), z


def render(corner: str, rows_: list[dict], z: float, unseen: tuple[corners.Corner, ...] = ()) -> str:
    statistical = sum(1 for row in rows_ if row["statistic"])
    lines = [f"# Generated by idras spec --corner {corner} from models/{corner}/bitcell.csv, threshold.csv, "
             "slope.csv and timer.csv, and from the grid's tables and interpolation errors; do not edit.",
             f"# Each statistical bound is z sigma sqrt(1/n_table + 1/n_signoff), z = {z:.3f} for {statistical} rows",
             "# (two-sided Bonferroni at 0.05), with no interpolation allowance at a grid point and, at an unseen",
             "# point, the largest interpolation error measured in and around its cell.", ""]
    for point in unseen:
        lines += ["[[corner]]", f'name = "{point.name}"', f'process = "{point.process}"', f"vdd = {point.vdd:g}",
                  f"temp = {point.temp:g}", ""]
    for row in rows_:
        lines += ["[[spec]]", f'name = "{row["name"]}"', f'figure = "{row["figure"]}"']
        if row["samples"]:
            lines.append(f"samples = {row['samples']}")
        if row["statistic"]:
            lines.append(f'statistic = "{row["statistic"]}"')
        if row["min"] is not None:
            lines.append(f"min = {row['min']:.6g}")
        lines += [f"max = {row['max']:.6g}", f'unit = "{row["unit"]}"', f'about = "{row["about"]}"',
                  "corners = [" + ", ".join(f'"{name}"' for name in row["corners"]) + "]",
                  f'reason = "{row["reason"]}"', ""]
    return "\n".join(lines)


def write(corner_name: str = corners.DEFAULT.name, target: Path = ROWS, n_signoff: int = SIGNOFF_SAMPLES) -> Path:
    corner = corners.parse(corner_name)
    loaded = inputs.load(corner)
    unseen = grid.UNSEEN if corner == corners.DEFAULT else ()
    surface = grid.read(corner.process) if unseen else None
    errors = grid.read_errors(grid.interpolation_path(corner.process)) if unseen else None
    made, z = rows(loaded.bitcell, loaded.threshold, loaded.slope, loaded.timer, n_signoff, surface=surface,
                   errors=errors, unseen=unseen)
    target.write_text(render(corner.name, made, z, unseen))
    print(f"wrote {len(made)} rows to {target.relative_to(ROOT)}", flush=True)
    return target
