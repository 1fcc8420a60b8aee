"""Device and mismatch-inventory studies."""

import re
from pathlib import Path

import numpy as np

from idras import corners, decks, fits, kit as kitmod, plots, runs, tables

N_BITLINE = 128
IREADS = ["iread0", "iread1", "iread0_dual", "iread1_dual"]
STORAGE_NODES = ["low_read0_v", "low_read1_v", "low_dual0_v", "low_dual1_v"]
LEAK_FLOOR_GMINS = 10
ZERO_SPREAD = 1e-9
INVENTORY_COLUMNS = ["model", "w_um", "l_um", "cells", "samples", "mean_on_current_ua", "sigma_over_mu", "mismatch"]
INVENTORY_KEYS = ("model", "w_um", "l_um")
INVENTORY_DEVICE = re.compile(r"^X(\w+)\s+.*?(sky130_fd_pr__\w+)\s+W=(\S+)\s+L=(\S+)", re.I)


def seed_range(study: str, corner: str, samples: int) -> str:
    return f"{study} seeds {runs.seed_for(study, corner, 0)} to {runs.seed_for(study, corner, samples - 1)}"


def _where(study: str, corner: str, sample: int, point: str | None) -> str:
    folder = runs.run_folder(study, corner, sample)
    return f"in {folder}" if point is None else f"at {point}, in {folder}"


def check_storage(results: list[dict], nodes: list[str], vdd: float, study: str, corner: str,
                  point: str | None = None) -> None:
    """A cell that flipped while biased is a failed sample, never a reading."""
    for sample, values in enumerate(results):
        for node in nodes:
            if values[node] >= vdd / 2:
                raise runs.StudyError(f"{node} = {values[node]:g} V: the cell flipped, "
                                      f"{_where(study, corner, sample, point)}")


def check_leak_floor(leaks_pa: list[float], gmin: float, vdd: float, study: str, corner: str,
                     point: str | None = None) -> None:
    """Fail a leakage that gmin could explain: below 10 gmin VDD."""
    floor_pa = LEAK_FLOOR_GMINS * gmin * vdd * 1e12
    for sample, leak in enumerate(leaks_pa):
        if leak < floor_pa:
            raise runs.StudyError(f"leakage {leak:g} pA is below {floor_pa:g} pA (10 gmin VDD), "
                                  f"{_where(study, corner, sample, point)}")


def device(corner_name: str = corners.DEFAULT.name, samples: int = 200, kit: kitmod.Kit | None = None,
           folder: Path | None = None) -> Path:
    """The bit cell table of one corner in models/, or in folder/CORNER with no plot."""
    corner = corners.parse(corner_name)
    command = (f"idras characterise device --corner {corner.name} --samples {samples}"
               f"{'' if folder is None else ' --sample'}")
    return device_points([corner], samples, command, kit, folder)[corner]


def device_points(points: list[corners.Corner], samples: int, command: str, kit: kitmod.Kit | None = None,
                  folder: Path | None = None, extra: list[corners.Corner] | None = None,
                  label: str | None = None) -> dict:
    """The bit cell table of each point, from one run a sample over all points and one nominal run.

    Every point of a process shares the seeds of its reference corner, so that each sample is the
    same draw of mismatch at every VDD and temperature. The extra points are run and fitted but
    written to no table: their fits are returned. Tables go to models/POINT/, or to folder/POINT/
    with no plot.
    """
    processes = {point.process for point in points + (extra or [])}
    if len(processes) != 1:
        raise runs.StudyError(f"points of one process only, not {sorted(processes)}")
    process = processes.pop()
    reference = corners.reference(process).name
    label = label or (points[0].name if len(points) == 1 and not extra else f"{process}_points")
    everything = points + (extra or [])
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)
    iread_deck = decks.template("iread_dc.sp")
    leak_deck = decks.template("leak_dc.sp")
    iread_figures = [f"{name}_ua" for name in IREADS] + STORAGE_NODES
    placed = [(point.vdd, point.temp) for point in everything]

    # run mismatch samples and one nominal, each run over every point
    where = everything[0].name if len(everything) == 1 else f"{len(everything)} points"
    print(f"device study at {where}: {samples} samples of I_read and of leakage", flush=True)

    def run(study: str, template: Path, section: str, count: int, figures: list[str]) -> list[list[dict]]:
        return runs.run_study(study, label, count, decks.runner_over_points(template, kit, section, placed), figures,
                              seeds_from=reference, points=len(everything))

    sections = corners.reference(process).mismatch_section
    ireads = run("device_iread", iread_deck, sections, samples, iread_figures)
    leaks = run("device_leak", leak_deck, sections, samples, ["leak_pa", "low_leak_v"])
    nominal_ireads = run("device_iread_nominal", iread_deck, process, 1, iread_figures)[0]
    nominal_leaks = run("device_leak_nominal", leak_deck, process, 1, ["leak_pa"])[0]
    gmin = decks.option(leak_deck, "gmin")
    seeds = f"{seed_range('device_iread', reference, samples)}; {seed_range('device_leak', reference, samples)}"

    written, fitted_extra = {}, {}
    for index, point in enumerate(everything):
        at_point = [sample[index] for sample in ireads]
        leak_at_point = [sample[index] for sample in leaks]
        check_storage(at_point, STORAGE_NODES, point.vdd, "device_iread", label, point.name)
        check_storage(leak_at_point, ["low_leak_v"], point.vdd, "device_leak", label, point.name)
        check_leak_floor([v["leak_pa"] for v in leak_at_point], gmin, point.vdd, "device_leak", label, point.name)
        samples_by_name, fitted, rows = fit_point(at_point, leak_at_point, nominal_ireads[index],
                                                  nominal_leaks[index], samples)
        if index >= len(points):
            fitted_extra[point] = rows
            continue
        provenance = (f"made by: {command}; {seeds}; {samples} samples each from {sections}, nominal from "
                      f"{process}, at {point.vdd:.2f} V and {point.temp:g} C"
                      f"{'' if len(everything) == 1 else f', one run a sample over {len(everything)} points'}; "
                      f"kit {kit.name}")
        target = (tables.path(point.name, "bitcell") if folder is None
                  else folder / point.name / "bitcell.csv")
        tables.write(target, provenance, rows)
        written[point] = target
        if folder is None and point == corners.DEFAULT:
            plotted = plots.histograms(kitmod.REPORT / f"bitcell_histograms_{point.name}.png", point.name,
                                       samples_by_name, fitted)
            print(f"wrote {plotted.relative_to(kitmod.ROOT)}", flush=True)
    print(f"wrote {len(written)} bit cell tables, from {tables.shown(next(iter(written.values())))}"
          if len(written) > 1 else f"wrote {tables.shown(next(iter(written.values())))}", flush=True)
    return {**written, **fitted_extra}


def fit_point(ireads: list[dict], leaks: list[dict], nominal_iread: dict, nominal_leak: dict,
              samples: int) -> tuple[dict, dict, list[dict]]:
    """The samples, fits and table rows of one point."""
    samples_by_name = {name: [v[f"{name}_ua"] for v in ireads] for name in IREADS}
    samples_by_name["leak"] = [v["leak_pa"] for v in leaks]
    fitted = {}
    rows = []
    for name in IREADS:
        fit = fitted[name] = fits.normal(samples_by_name[name], name)
        rows.append({"quantity": name, "unit": "uA", "distribution": "normal", **fit,
                     "nominal": nominal_iread[f"{name}_ua"]})
    leak_fit = fitted["leak"] = fits.lognormal(samples_by_name["leak"], "leak")
    rows.append({"quantity": "leak", "unit": "pA", "distribution": "lognormal", **leak_fit,
                 "nominal": nominal_leak["leak_pa"]})
    rows.append({"quantity": "n_leak_over_iread", "unit": "1", "distribution": "derived", "samples": samples,
                 "mean": leak_ratio(leak_fit["mean"], [rows[0]["mean"], rows[1]["mean"]])})
    return samples_by_name, fitted, rows


def leak_ratio(mean_leak_pa: float, mean_ireads_ua: list[float]) -> float:
    """N mu_leak / I_read for one bitline of N cells, against the weaker read."""
    return N_BITLINE * mean_leak_pa * 1e-12 / (min(mean_ireads_ua) * 1e-6)


def relative_spread(values: np.ndarray) -> float | None:
    """sigma/mu of a device's current, or None where the model carries no mismatch."""
    if values.size < 2:
        raise runs.StudyError("a spread needs at least two samples")
    spread = float(values.std(ddof=1) / abs(values.mean()))
    return spread if spread > ZERO_SPREAD else None


def read_inventory(source: Path):
    """The inventory table; a missing file, provenance line, column or number, or a device size listed twice,
    fails."""
    frame = tables.read_frame(source, INVENTORY_COLUMNS, [], keys=INVENTORY_KEYS,
                              words=("model", "cells", "mismatch")).reset_index()
    spread = frame["mismatch"] == "yes"
    if frame[["samples", "mean_on_current_ua"]].isna().any().any() \
            or frame.loc[spread, "sigma_over_mu"].isna().any() or frame.loc[~spread, "sigma_over_mu"].notna().any():
        raise tables.TableError(f"{source}: a value is missing, or a device without mismatch has a spread")
    return frame


def inventory_devices(template: Path) -> list[dict]:
    devices = []
    for line in template.read_text().splitlines():
        match = INVENTORY_DEVICE.match(line.strip())
        if match:
            name, model, width, length = match.groups()
            devices.append({"name": name, "model": model, "w": float(width), "l": float(length)})
    if not devices:
        raise runs.StudyError(f"{template.name} instantiates no device")
    return devices


def cell_geometries(names: list[str], cells_dir: Path) -> dict[tuple, list[str]]:
    """(model, W, L) of every device in the prepared cells, with the cells that use it."""
    found: dict[tuple, list[str]] = {}
    for name in names:
        for line in (cells_dir / f"{name}.spice").read_text().splitlines():
            words = line.split()
            if not words or words[0][0] not in "xX":
                continue
            model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            sizes = dict(w.lower().split("=", 1) for w in words if "=" in w)
            key = (model, float(sizes["w"]), float(sizes["l"]))
            found.setdefault(key, [])
            if name not in found[key]:
                found[key].append(name)
    return found


def inventory(corner_name: str = corners.DEFAULT.name, samples: int = 100, section: str | None = None,
              kit: kitmod.Kit | None = None, target: Path | None = None, cells_dir: Path | None = None,
              sampled: bool = False) -> Path:
    corner = corners.parse(corner_name)
    kit = kit or kitmod.open_kit()
    if cells_dir is None:
        cells_dir = kitmod.CELLS_DIR
        kitmod.prepare_all(kit, cells_dir)
    section = section or corner.mismatch_section
    template = decks.template("device_mc.sp")
    devices = inventory_devices(template)

    # check that the deck holds every size in the cells
    used = cell_geometries(list(kitmod.PORT0_CELLS.values()), cells_dir)
    placed = {(d["model"], d["w"], d["l"]): d for d in devices}
    missing = [key for key in used if key not in placed]
    if missing:
        raise runs.StudyError(f"{template.name} lacks devices {missing} used in the cells")

    # run and measure the spread
    print(f"mismatch inventory at {corner.name} ({section}): {samples} samples of {len(devices)} devices", flush=True)
    figures = [f"i_{d['name']}_ua" for d in devices]
    results = runs.run_study(f"inventory_{section}", corner.name, samples,
                             decks.runner(template, kit, section, corner.temp, corner.vdd), figures)
    rows = []
    for key, cells in used.items():
        device = placed[key]
        values = np.array([r[f"i_{device['name']}_ua"] for r in results])
        spread = relative_spread(values)
        rows.append({"model": key[0], "w_um": key[1], "l_um": key[2], "cells": " ".join(cells),
                     "samples": samples, "mean_on_current_ua": float(values.mean()),
                     "sigma_over_mu": spread,
                     "mismatch": "yes" if spread is not None else "no mismatch statistics"})
    target = target or tables.MODELS / corner.name / "inventory.csv"
    provenance = (f"made by: idras characterise inventory --corner {corner.name} --samples {samples}"
                  f"{' --sample' if sampled else ''}; "
                  f"{seed_range(f'inventory_{section}', corner.name, samples)}; {samples} samples from {section}; "
                  f"kit {kit.name}")
    tables.write(target, provenance, rows, INVENTORY_COLUMNS)
    print(f"wrote {tables.shown(target)}", flush=True)
    return target
