"""CI's fixed sample against the committed tables."""

import io
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import pandas as pd

from idras import corners, fits, grid, spec, studies, tables, threshold, timer
from idras.kit import BUILD

FOLDER = BUILD / "sample"
NOMINAL_TOLERANCE = 2e-5
SEEDS = re.compile(r"(\w+) seeds (\d+) to (\d+)")
STUDIES = ("bitcell", "inventory", "threshold", "timer")


class SampleError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    """One statistic of a fresh sample of n against the committed table of N."""
    table: str
    name: str
    fresh: float
    committed: float
    spread: float
    fresh_samples: int
    committed_samples: int

    @property
    def error(self) -> float:
        return self.fresh - self.committed

    def bound(self, z: float) -> float:
        """z s sqrt(1/n - 1/N): the spread of a statistic of the first n samples about that of all N."""
        return z * self.spread * math.sqrt(1 / self.fresh_samples - 1 / self.committed_samples)


def folder(corner: str) -> Path:
    return FOLDER / corner


def seeds(source: Path) -> dict[str, tuple[int, int]]:
    """The first and last seed of each study named in a table's first line."""
    found = {name: (int(first), int(last)) for name, first, last in SEEDS.findall(source.read_text().split("\n")[0])}
    if not found:
        raise SampleError(f"{source}: the first line names no seeds")
    return found


def check_seeds(fresh: Path, committed: Path) -> list[str]:
    """The fresh sample must start at the committed table's first seed, so that it holds the same draws."""
    misses = []
    ours, theirs = seeds(fresh), seeds(committed)
    for study, (first, last) in ours.items():
        if study not in theirs:
            misses.append(f"{fresh.name}: the committed table names no {study} seeds")
        elif first != theirs[study][0] or last > theirs[study][1]:
            misses.append(f"{fresh.name}: {study} seeds {first} to {last} are not the first of the committed "
                          f"{theirs[study][0]} to {theirs[study][1]}")
    return misses


def _counts(fresh: int, committed: int, where: str) -> None:
    if not 2 <= fresh < committed:
        raise SampleError(f"{where}: a fresh sample of {fresh} cannot be held to a committed table of {committed}")


def _nominal(table: str, name: str, fresh: float, committed: float) -> list[str]:
    if not math.isclose(fresh, committed, rel_tol=NOMINAL_TOLERANCE):
        return [f"{table} {name}: the nominal run gives {fresh:.6g} against the committed {committed:.6g}"]
    return []


def bitcell(fresh: pd.DataFrame, committed: pd.DataFrame) -> tuple[list[Comparison], list[str]]:
    out, misses = [], []
    for quantity in studies.IREADS + ["leak"]:
        ours, theirs = fresh.loc[quantity], committed.loc[quantity]
        n, big = int(ours["samples"]), int(theirs["samples"])
        _counts(n, big, f"bitcell {quantity}")
        if theirs["distribution"] == "lognormal":
            out.append(Comparison("bitcell", f"{quantity} ln mean", ours["ln_mu"], theirs["ln_mu"], theirs["ln_sigma"],
                                  n, big))
            out.append(Comparison("bitcell", f"{quantity} ln sigma", ours["ln_sigma"], theirs["ln_sigma"],
                                  fits.sigma_spread(theirs["ln_sigma"], theirs["kurtosis"]), n, big))
        else:
            out.append(Comparison("bitcell", f"{quantity} mean", ours["mean"], theirs["mean"], theirs["sigma"], n, big))
            out.append(Comparison("bitcell", f"{quantity} sigma/mu", ours["sigma_over_mu"], theirs["sigma_over_mu"],
                                  fits.sigma_over_mu_error(theirs["sigma_over_mu"], 1), n, big))
        misses += _nominal("bitcell", f"{quantity} nominal", ours["nominal"], theirs["nominal"])
    return out, misses


def inventory(fresh: pd.DataFrame, committed: pd.DataFrame) -> tuple[list[Comparison], list[str]]:
    out, misses = [], []
    keys = ["model", "w_um", "l_um"]
    merged = fresh.merge(committed, on=keys, how="outer", suffixes=("_fresh", "_committed"), indicator=True)
    for _, row in merged.iterrows():
        name = f"{row['model']} W={row['w_um']:g} L={row['l_um']:g}"
        if row["_merge"] != "both":
            misses.append(f"inventory {name}: in one table only")
            continue
        if row["mismatch_fresh"] != row["mismatch_committed"]:
            misses.append(f"inventory {name}: mismatch '{row['mismatch_fresh']}' against the committed "
                          f"'{row['mismatch_committed']}'")
            continue
        n, big = int(row["samples_fresh"]), int(row["samples_committed"])
        _counts(n, big, f"inventory {name}")
        if row["mismatch_committed"] != "yes":
            misses += _nominal("inventory", f"{name} on current", row["mean_on_current_ua_fresh"],
                               row["mean_on_current_ua_committed"])
            continue
        ratio = row["sigma_over_mu_committed"]
        out.append(Comparison("inventory", f"{name} on current", row["mean_on_current_ua_fresh"],
                              row["mean_on_current_ua_committed"], ratio * row["mean_on_current_ua_committed"], n, big))
        out.append(Comparison("inventory", f"{name} sigma/mu", row["sigma_over_mu_fresh"], ratio,
                              fits.sigma_over_mu_error(ratio, 1), n, big))
    return out, misses


def thresholds(fresh: pd.DataFrame, committed: pd.DataFrame) -> tuple[list[Comparison], list[str]]:
    out, misses = [], []
    for read in threshold.READS:
        quantity = f"threshold{read}"
        ours, theirs = fresh.loc[quantity], committed.loc[quantity]
        n, big = int(ours["samples"]), int(theirs["samples"])
        _counts(n, big, f"threshold {quantity}")
        for mean, sigma, label in (("mean", "sigma", "T"), ("window_mean_ps", "window_sigma_ps", "window")):
            out.append(Comparison("threshold", f"{quantity} {label} mean", ours[mean], theirs[mean], theirs[sigma],
                                  n, big))
            out.append(Comparison("threshold", f"{quantity} {label} sigma", ours[sigma], theirs[sigma],
                                  theirs[sigma] / math.sqrt(2), n, big))
        misses += _nominal("threshold", f"{quantity} nominal window", ours["window_nominal_ps"],
                           theirs["window_nominal_ps"])
    ours, theirs = fresh.loc["threshold0"], committed.loc["threshold0"]
    out.append(Comparison("threshold", "correlation", ours["correlation"], theirs["correlation"],
                          1 - theirs["correlation"] ** 2, int(ours["samples"]), int(theirs["samples"])))
    return out, misses


def pooled_spread(committed: pd.DataFrame) -> float:
    """The spread of one sample's pooled sigma_td: sqrt(sum 2 sigma_i^4) / (2 k sigma_pool) over the k inner stages,
    as independent stages."""
    sigmas = [float(committed.loc[name.removesuffix("_ps"), "sigma"]) for name in timer.inner_stages()]
    pooled = float(committed.loc["stage", "sigma"])
    return math.sqrt(sum(2 * sigma ** 4 for sigma in sigmas)) / (2 * len(sigmas) * pooled)


def timers(fresh: pd.DataFrame, committed: pd.DataFrame) -> tuple[list[Comparison], list[str]]:
    out, misses = [], []
    if sorted(fresh.index) != sorted(committed.index):
        misses.append(f"timer: the fresh table's rows {sorted(set(fresh.index) ^ set(committed.index))} are in one "
                      "table only")
    for quantity in committed.index.intersection(fresh.index):
        ours, theirs = fresh.loc[quantity], committed.loc[quantity]
        n, big = int(ours["samples"]), int(theirs["samples"])
        _counts(n, big, f"timer {quantity}")
        if quantity == "stage":
            # the pooled stage's mean is the stage_mean row's; its sigma pools the inner stages
            out.append(Comparison("timer", "stage sigma", ours["sigma"], theirs["sigma"], pooled_spread(committed),
                                  n, big))
            continue
        out.append(Comparison("timer", f"{quantity} mean", ours["mean"], theirs["mean"], theirs["sigma"], n, big))
        out.append(Comparison("timer", f"{quantity} sigma", ours["sigma"], theirs["sigma"],
                              theirs["sigma"] / math.sqrt(2), n, big))
    return out, misses


def pair(fresh_folder: Path, committed_folder: Path, name: str) -> tuple[Path, Path]:
    """A study's fresh and committed tables; a missing one fails."""
    found = (fresh_folder / f"{name}.csv", committed_folder / f"{name}.csv")
    for source in found:
        if not source.is_file():
            raise tables.TableError(f"missing table {source}")
    return found


READERS = {"bitcell": tables.read, "inventory": studies.read_inventory, "threshold": threshold.read,
           "timer": timer.read}
COMPARE = {"bitcell": bitcell, "inventory": inventory, "threshold": thresholds, "timer": timers}


def compare(fresh_folder: Path, committed_folder: Path, names: tuple[str, ...] = STUDIES,
            where: str = "") -> tuple[list[Comparison], list[str]]:
    """Every statistic of each fresh table against its committed one; missing tables and other seeds are misses.
    where, when given, names the point in front of each table's name."""
    found, misses = [], []
    for name in names:
        fresh, committed = pair(fresh_folder, committed_folder, name)
        misses += [f"{where}{miss}" for miss in check_seeds(fresh, committed)]
        made, missed = COMPARE[name](READERS[name](fresh), READERS[name](committed))
        found += [replace(item, table=f"{where}{item.table}") for item in made]
        misses += [f"{where}{miss}" for miss in missed]
    return found, misses


def judge(found: list[Comparison], alpha: float = spec.FAMILY_ALPHA) -> tuple[float, list[str]]:
    """Each statistic within z s sqrt(1/n - 1/N), with z for the whole family."""
    if not found:
        raise SampleError("no statistic to compare")
    z = spec.family_z(len(found), alpha)
    misses = []
    for item in found:
        values = (item.fresh, item.committed, item.spread)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            misses.append(f"{item.table} {item.name}: no value to compare ({item.fresh!r} against {item.committed!r})")
        elif abs(item.error) > item.bound(z):
            misses.append(f"{item.table} {item.name}: the fresh {item.fresh_samples} samples give {item.fresh:.6g}, "
                          f"{item.error:+.3g} from the committed {item.committed:.6g} of {item.committed_samples}, "
                          f"past {item.bound(z):.3g}")
    return z, misses


def nearest(found: list[Comparison], z: float) -> tuple[Comparison, float]:
    """The statistic that uses most of its bound, and that share; a statistic off a zero bound has no share."""
    if not found:
        raise SampleError("no statistic to compare")

    def share(item: Comparison) -> float:
        bound = item.bound(z)
        if bound > 0:
            return abs(item.error) / bound
        return 0.0 if item.error == 0 else math.inf

    worst = max(found, key=share)
    return worst, share(worst)


def reproduce(fresh_folder: Path, committed_folder: Path, names: tuple[str, ...] = STUDIES) -> list[str]:
    """Each fresh table against the committed sample of the same command, value by value to 2e-5."""
    misses = []
    for name in names:
        fresh, committed = pair(fresh_folder, committed_folder, name)
        ours, theirs = (source.read_text().split("\n", 1) + [""] for source in (fresh, committed))
        if ours[0] != theirs[0]:
            misses.append(f"{name}: the fresh sample's first line differs from the committed sample's")
            continue
        try:
            left, right = (pd.read_csv(io.StringIO(body), dtype=str, keep_default_na=False)
                           for body in (ours[1], theirs[1]))
        except (pd.errors.ParserError, pd.errors.EmptyDataError, IndexError) as error:
            raise tables.TableError(f"{name}: a sample table is garbled ({error})") from None
        if list(left.columns) != list(right.columns) or left.shape != right.shape:
            misses.append(f"{name}: the fresh sample's rows or columns differ from the committed sample's")
            continue
        for column in left.columns:
            for row, (mine, kept) in enumerate(zip(left[column], right[column])):
                if mine == kept:
                    continue
                try:
                    close = math.isclose(float(mine), float(kept), rel_tol=NOMINAL_TOLERANCE, abs_tol=1e-12)
                except ValueError:
                    close = False
                if not close:
                    misses.append(f"{name} row {row + 1} {column}: the fresh sample gives {mine!r} against the "
                                  f"committed sample's {kept!r}")
    return misses


def parts(corner: corners.Corner) -> list[tuple[str, tuple[str, ...]]]:
    """The points and tables of the fixed sample: every study at the corner, and at the reference corner of a
    process the bit cell table of each other point of the grid's sample."""
    found = [(corner.name, STUDIES)]
    if corner == corners.reference(corner.process):
        found += [(point.name, ("bitcell",)) for point in grid.sample_points(corner.process) if point != corner]
    return found


def check(corner_name: str = corners.DEFAULT.name) -> tuple[dict, list[str]]:
    """The fresh sample reproduces the committed one, and both lie within their sampling bounds of the table."""
    corner = corners.parse(corner_name)
    misses, found = [], []
    for point, names in parts(corner):
        committed = tables.MODELS / point
        where = "" if point == corner.name else f"{point} "
        misses += [f"{where}{miss}" for miss in reproduce(folder(point), committed / "sample", names)]
        made, missed = compare(folder(point), committed, names, where)
        found += made
        misses += missed
    z, judged = judge(found)
    worst, share = nearest(found, z)
    values = {"statistics": len(found), "family_z": z, "largest_share_of_bound": share}
    print(f"fixed CI sample at {corner.name} and {len(parts(corner)) - 1} more points of the grid: {len(found)} "
          f"statistics, family z {z:.3f}; the nearest to its bound is {worst.table} {worst.name} at {share:.2f} of it",
          flush=True)
    return values, misses + judged
