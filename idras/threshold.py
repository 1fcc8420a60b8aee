"""Sense amplifier threshold study."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from idras import corners, decks, fits, keff, kit as kitmod, plots, runs, tables

COLUMNS = ["quantity", "unit", "samples", "mean", "sigma", "correlation", "shapiro_p", "anderson_p",
           "ks_distance", "nominal", "window_mean_ps", "window_sigma_ps", "window_nominal_ps", "slope_v_per_ns",
           "offset_ps"]
READS = keff.READS
FIGURES = [f"{name}{read}{unit}" for read in READS
           for name, unit in (("read", "_right"), ("read", "_resolvable"), ("read", "_wrong_short"),
                              ("read", "_converged"), ("window", "_ps"), ("slope", "_v_per_ns"), ("trials", ""),
                              ("bracket", "_mv"), ("delay", "_ps"), ("sense_delay", "_ps"))] + ["resolution_mv"]
VERDICTS = {
    **{f"read{read}_right": f"the read {read} is wrong at the longest window, so it never reads right inside the "
       "search range" for read in READS},
    **{f"read{read}_resolvable": f"the read {read} resolution is no wider than one 10 fs step of the sense-enable "
       "edge at this slope, so no bracket can close" for read in READS},
    **{f"read{read}_wrong_short": f"the read {read} is right at the shortest window, so its threshold lies below "
       "the search range" for read in READS},
    **{f"read{read}_converged": f"the read {read} boundary was not bracketed to the resolution within the trial "
       "limit" for read in READS},
}
STUDY = "threshold"
COMPARE_TOLERANCE = 0.02


@dataclass(frozen=True)
class Thresholds:
    """The fitted pair in volts, as the yield engine takes it."""
    mean0: float
    sigma0: float
    mean1: float
    sigma1: float
    correlation: float


def runner(corner: corners.Corner, kit: kitmod.Kit, section: str, params: dict | None = None):
    return decks.runner(decks.template("threshold_tran.sp"), kit, section, corner.temp, corner.vdd, params)


def threshold_mv(window_ps, slope: float, offset_ps: float):
    """T = K (t - t0) in mV, with K in V/ns and the boundary t and the frame's offset t0 in ps."""
    return slope * (np.asarray(window_ps, dtype=float) - offset_ps)


def thresholds(windows: dict[str, np.ndarray], slopes: dict[str, float],
               offsets: dict[str, float]) -> dict[str, np.ndarray]:
    """Each sample's T0 and T1 from its boundary windows, at the nominal slope and offset of each read."""
    out = {}
    for read in READS:
        if np.any(windows[read] <= offsets[read]):
            raise runs.StudyError(f"a read {read} boundary lies before the frame's offset {offsets[read]:g} ps")
        out[read] = threshold_mv(windows[read], slopes[read], offsets[read])
    return out


def rows(samples: dict[str, np.ndarray], windows: dict[str, np.ndarray], nominal: dict[str, float],
         slopes: dict[str, float], offsets: dict[str, float]) -> tuple[list[dict], tuple]:
    first, second, correlation = fits.bivariate(samples["0"], samples["1"], ("threshold0", "threshold1"))
    out = []
    for read, fit in zip(READS, (first, second)):
        out.append({"quantity": f"threshold{read}", "unit": "mV", **fit, "correlation": correlation,
                    "nominal": float(threshold_mv(nominal[read], slopes[read], offsets[read])),
                    "window_mean_ps": float(windows[read].mean()), "window_sigma_ps": float(windows[read].std(ddof=1)),
                    "window_nominal_ps": nominal[read], "slope_v_per_ns": slopes[read], "offset_ps": offsets[read]})
    return out, (first, second, correlation)


def study(corner_name: str = corners.DEFAULT.name, samples: int = 200, kit: kitmod.Kit | None = None,
          folder: Path | None = None) -> Path:
    """The threshold table in models/, or in folder with no plot."""
    corner = corners.parse(corner_name)
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)
    slope_table = keff.read(tables.path(corner.name, "slope"))
    slopes = {read: float(slope_table.loc[keff.name(read, "dual"), "mean"]) for read in READS}
    offsets = {read: float(slope_table.loc[keff.name(read, "dual"), "offset_ps"]) for read in READS}

    # search each sample's boundary, and the nominal amplifier's
    print(f"threshold study at {corner.name}: {samples} sense amplifier samples, each searched in one run",
          flush=True)
    results = runs.run_study(STUDY, corner.name, samples, runner(corner, kit, corner.mismatch_section), FIGURES,
                             verdicts=VERDICTS)
    nominal_run = runs.run_study(f"{STUDY}_nominal", corner.name, 1, runner(corner, kit, corner.process), FIGURES,
                                 verdicts=VERDICTS)[0]
    windows = {read: np.array([values[f"window{read}_ps"] for values in results]) for read in READS}
    nominal = {read: nominal_run[f"window{read}_ps"] for read in READS}
    trials = [values[f"trials{read}"] for values in results for read in READS]
    brackets = np.array([values[f"bracket{read}_mv"] for values in results for read in READS])
    wide = int(np.sum(brackets > results[0]["resolution_mv"]))
    print(f"  {int(min(trials))} to {int(max(trials))} trials a read, {np.mean(trials):.1f} on average; {wide} of "
          f"{brackets.size} brackets in measured t wider than {results[0]['resolution_mv']:g} mV, the widest "
          f"{brackets.max():.3g} mV", flush=True)

    # fit and write
    values = thresholds(windows, slopes, offsets)
    made, fitted = rows(values, windows, nominal, slopes, offsets)
    provenance = (f"made by: idras characterise threshold --corner {corner.name} --samples {samples}"
                  f"{'' if folder is None else ' --sample'}; "
                  f"{STUDY} seeds {runs.seed_for(STUDY, corner.name, 0)} to "
                  f"{runs.seed_for(STUDY, corner.name, samples - 1)}; {samples} samples from "
                  f"{corner.mismatch_section} with the bit cells nominal, nominal amplifier from {corner.process}; "
                  f"T = K (t - t0) with K and t0 from models/{corner.name}/slope.csv; kit {kit.name}")
    target = tables.path(corner.name, "threshold") if folder is None else folder / "threshold.csv"
    tables.write(target, provenance, made, COLUMNS)
    print(f"wrote {tables.shown(target)}", flush=True)
    if folder is None:
        plotted = plots.threshold_cdf(kitmod.REPORT / f"threshold_cdf_{corner.name}.png", corner.name, values, fitted)
        print(f"wrote {plotted.relative_to(kitmod.ROOT)}", flush=True)
    return target


def read(source: Path, text: str | None = None):
    """The threshold table; a garbled, partial or mislabelled table fails."""
    frame = tables.read_frame(source, COLUMNS, COLUMNS[2:], text)
    expected = [f"threshold{read}" for read in READS]
    if sorted(frame.index) != expected:
        raise tables.TableError(f"{source}: quantities {sorted(frame.index)} are not {expected}")
    if (frame["unit"] != "mV").any():
        raise tables.TableError(f"{source}: thresholds must be in mV")
    if (frame["sigma"] <= 0).any():
        raise tables.TableError(f"{source}: a threshold sigma is not positive")
    if frame["correlation"].nunique() != 1 or not -1 <= frame["correlation"].iloc[0] <= 1:
        raise tables.TableError(f"{source}: the correlation must be one value in [-1, 1]")
    return frame


def load(source: Path) -> Thresholds:
    return pair(read(source))


def pair(frame) -> Thresholds:
    """The threshold pair in volts for the yield engine."""
    millivolt = 1e-3
    return Thresholds(mean0=float(frame.loc["threshold0", "mean"]) * millivolt,
                      sigma0=float(frame.loc["threshold0", "sigma"]) * millivolt,
                      mean1=float(frame.loc["threshold1", "mean"]) * millivolt,
                      sigma1=float(frame.loc["threshold1", "sigma"]) * millivolt,
                      correlation=float(frame.loc["threshold0", "correlation"]))


def compare(table, slope_table) -> tuple[dict, list[str]]:
    """Second simulation: the nominal amplifier's boundary against the read path's own, each read; misses past 2%."""
    values, misses = {}, []
    for read in READS:
        own = float(table.loc[f"threshold{read}", "window_nominal_ps"])
        direct = float(slope_table.loc[keff.name(read, "dual"), "boundary_ps"])
        error = own / direct - 1
        values[f"read_path_window{read}_ps"] = direct
        values[f"threshold_window{read}_ps"] = own
        values[f"error{read}"] = error
        if abs(error) > COMPARE_TOLERANCE:
            misses.append(f"read {read}: the threshold deck's nominal boundary {own:.4g} ps is {error:+.2%} from "
                          f"the read path's {direct:.4g} ps")
    return values, misses


def check(corner_name: str = corners.DEFAULT.name) -> tuple[dict, list[str]]:
    corner = corners.parse(corner_name)
    table = read(tables.path(corner.name, "threshold"))
    slope_table = keff.read(tables.path(corner.name, "slope"))
    return compare(table, slope_table)
