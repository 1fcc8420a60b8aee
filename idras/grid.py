"""Device grid over VDD and temperature."""

import math
from pathlib import Path

from idras import corners, decks, kit as kitmod, plots, runs, studies, tables

VDDS = (1.60, 1.70, 1.80, 1.90, 1.95)
SPECIFIED_TEMPS = (-55.0, 27.0, 125.0)
# Add these temperatures where the leakage leaves the models' floor near 0.01 pA: its logarithm
# bends there (0.76 off at -10 C from -55, 27 and 125 C alone), and the sigma of its logarithm
# grows from 0.004 to 0.2 between -55 and -15 C, nearly doubling in 5 C near -55 C, so that 3 C
# steps there hold it to 5%.
ADDED_TEMPS = (-52.0, -49.0, -46.0, -43.0, -40.0, -35.0, -30.0, -25.0, -20.0, -15.0, -10.0, -5.0, 0.0, 5.0, 15.0,
               50.0, 75.0, 100.0)
TEMPS = tuple(sorted(SPECIFIED_TEMPS + ADDED_TEMPS))
CAP = 0.05
LOG_CAP = math.log(1 + CAP)
# signoff's unseen points: one in the last interval of both axes, one where the leakage bends
UNSEEN = (corners.Corner("tt", 1.94, 118.0), corners.Corner("tt", 1.66, -26.0))
IREAD_STATISTICS = ("mean", "sigma_over_mu", "nominal")
LEAK_STATISTICS = ("ln_mu", "ln_sigma", "ln_nominal")
COLUMNS = ["vdd", "temp", "kind", "quantity", "statistic", "scale", "simulated", "interpolated", "error"]
WORDS = ("kind", "quantity", "statistic", "scale")
KEYS = ("vdd", "temp", "quantity", "statistic")
NOMINAL_TOLERANCE = 2e-5
KINDS = ("centre", "VDD interval", "temperature interval")


def name(process: str, vdd: float, temp: float) -> str:
    return corners.Corner(process, vdd, temp).name


def points(process: str = "tt") -> list[corners.Corner]:
    return [corners.Corner(process, vdd, temp) for vdd in VDDS for temp in TEMPS]


def sample_points(process: str = "tt") -> list[corners.Corner]:
    """CI's fixed sample: the grid's four corners and the reference corner."""
    ends = [corners.Corner(process, vdd, temp) for vdd in (VDDS[0], VDDS[-1]) for temp in (TEMPS[0], TEMPS[-1])]
    return [corners.reference(process)] + ends


def middles(axis: tuple[float, ...]) -> list[float]:
    return [round((low + high) / 2, 6) for low, high in zip(axis, axis[1:])]


def checks(process: str = "tt") -> list[tuple[corners.Corner, str]]:
    """Off-grid points: the middle of every cell, and the middle of every edge between two nodes."""
    found = [(corners.Corner(process, v, t), "centre") for v in middles(VDDS) for t in middles(TEMPS)]
    found += [(corners.Corner(process, v, t), "VDD interval") for v in middles(VDDS) for t in TEMPS]
    found += [(corners.Corner(process, v, t), "temperature interval") for v in VDDS for t in middles(TEMPS)]
    return found


def interpolation_path(process: str = "tt") -> Path:
    return tables.MODELS / "grid" / f"interpolation_{process}.csv"


def read(process: str = "tt") -> tables.Grid:
    return tables.Grid.read(process, VDDS, TEMPS, name)


def describe(point: corners.Corner) -> str:
    return f"{point.vdd:g} V and {point.temp:g} C"


def interpolated(grid: tables.Grid, quantity: str, statistic: str, vdd: float, temp: float,
                 extrapolate: bool = False) -> tables.Reading:
    """A statistic of the bit cell table at (vdd, temp); ln_nominal is the logarithm of the nominal leakage, read
    off its logarithm's interpolation."""
    if statistic == "ln_nominal":
        reading = grid.at(quantity, "nominal", vdd, temp, extrapolate, log=True)
        return tables.Reading(math.log(reading.value), reading.weights, reading.extrapolated)
    return grid.at(quantity, statistic, vdd, temp, extrapolate)


def statistics(quantity: str) -> tuple[str, ...]:
    return LEAK_STATISTICS if quantity == "leak" else IREAD_STATISTICS


def error(simulated: float, reading: float, statistic: str) -> tuple[float, str]:
    """The interpolation's error: a difference of logarithms for the leakage's mean and nominal, relative to the
    simulation otherwise, the sigma of the leakage's logarithm too."""
    if statistic in ("ln_mu", "ln_nominal"):
        return reading - simulated, "ln"
    if simulated == 0:
        raise tables.TableError(f"a simulated {statistic} of zero has no relative error")
    return reading / simulated - 1, "relative"


def limit(scale: str) -> float:
    """The cap on an interpolation error: 5%, or ln 1.05 on the log scale, so that the leakage's median moves by
    under 5%."""
    return LOG_CAP if scale == "ln" else CAP


def simulated_value(rows: dict[str, dict], quantity: str, statistic: str) -> float:
    row = rows[quantity]
    if statistic == "ln_nominal":
        return math.log(row["nominal"])
    return float(row[statistic])


def error_rows(grid: tables.Grid, fitted: dict[corners.Corner, list[dict]],
               kinds: dict[corners.Corner, str]) -> list[dict]:
    """Each off-grid point's statistics, simulated with the tables' own seeds, against the grid's reading."""
    out = []
    for point, rows in fitted.items():
        by_quantity = {row["quantity"]: row for row in rows}
        for quantity in studies.IREADS + ["leak"]:
            for statistic in statistics(quantity):
                simulated = simulated_value(by_quantity, quantity, statistic)
                reading = interpolated(grid, quantity, statistic, point.vdd, point.temp).value
                found, scale = error(simulated, reading, statistic)
                out.append({"vdd": point.vdd, "temp": point.temp, "kind": kinds[point], "quantity": quantity,
                            "statistic": statistic, "scale": scale, "simulated": simulated,
                            "interpolated": reading, "error": found})
    return out


def characterise(samples: int, process: str = "tt", folder: Path | None = None,
                 kit: kitmod.Kit | None = None) -> list[Path]:
    """Every point's bit cell table, and the interpolation errors at the off-grid points; with a folder, CI's
    fixed sample of points alone, into folder/POINT/."""
    if folder is not None:
        command = f"idras characterise grid --sample --samples {samples}"
        written = studies.device_points(sample_points(process), samples, command, kit, folder=folder,
                                        label=f"{process}_grid_sample")
        return list(written.values())
    command = f"idras characterise grid --samples {samples}"
    off_grid = checks(process)
    found = studies.device_points(points(process), samples, command, kit, extra=[p for p, _ in off_grid],
                                  label=f"{process}_grid")
    grid = read(process)
    kinds = dict(off_grid)
    rows = error_rows(grid, {point: found[point] for point in kinds}, kinds)
    target = interpolation_path(process)
    seeds = "; ".join(studies.seed_range(study, corners.reference(process).name, samples)
                      for study in ("device_iread", "device_leak"))
    provenance = (f"made by: {command}; {seeds}; {samples} samples at each of {len(off_grid)} off-grid points, "
                  f"run with the grid's own draws; nominal from {process}")
    tables.write(target, provenance, rows, COLUMNS)
    print(f"wrote {tables.shown(target)}", flush=True)
    errors = read_errors(target)
    for (quantity, statistic), row in largest(errors).items():
        print(f"  largest error of {quantity} {statistic}: {row['error']:+.4f} ({row['scale']}) at "
              f"{row['vdd']:g} V and {row['temp']:g} C", flush=True)
    plotted = plot(grid, errors, process)
    for path in plotted:
        print(f"wrote {tables.shown(path)}", flush=True)
    return [found[point] for point in points(process)] + [target, *plotted]


def read_errors(source: Path, text: str | None = None):
    """The interpolation table; a missing file, column, number, point or scale fails."""
    frame = tables.read_frame(source, COLUMNS, ["vdd", "temp", "simulated", "interpolated", "error"], text,
                              keys=KEYS, words=WORDS).reset_index()
    if not frame["scale"].isin(["ln", "relative"]).all():
        raise tables.TableError(f"{source}: a scale is neither ln nor relative")
    if not frame["kind"].isin(KINDS).all():
        raise tables.TableError(f"{source}: a kind of off-grid point is none of {', '.join(KINDS)}")
    return frame


def largest(errors) -> dict[tuple[str, str], dict]:
    """The row of largest error of each quantity and statistic; the first of equal ones."""
    out = {}
    for row in errors.to_dict("records"):
        key = (row["quantity"], row["statistic"])
        if key not in out or abs(row["error"]) > abs(out[key]["error"]):
            out[key] = row
    return out


def over_cap(errors) -> list[str]:
    """Each off-grid error past its cap."""
    misses = []
    for row in errors.to_dict("records"):
        if abs(row["error"]) > limit(row["scale"]):
            misses.append(f"{row['quantity']} {row['statistic']} at {row['vdd']:g} V and {row['temp']:g} C: the grid "
                          f"reads {row['error']:+.4f} ({row['scale']}) off, past {limit(row['scale']):.4f}; add grid "
                          "points there")
    return misses


def cell(vdd: float, temp: float) -> tuple[tuple[float, float], tuple[float, float]]:
    """The grid cell that holds a point inside the grid."""
    i = tables.interval(VDDS, vdd, "VDD", "V", False)[0]
    j = tables.interval(TEMPS, temp, "temperature", "C", False)[0]
    return (VDDS[i], VDDS[i + 1]), (TEMPS[j], TEMPS[j + 1])


def allowance(errors, quantity: str, statistics_: tuple[str, ...], vdd: float, temp: float) -> tuple[float, str]:
    """The largest error of the off-grid points in and around the point's cell, over the given statistics; one
    past its cap fails."""
    (v_low, v_high), (t_low, t_high) = cell(vdd, temp)
    inside = errors[(errors["quantity"] == quantity) & errors["statistic"].isin(statistics_)
                    & errors["vdd"].between(v_low, v_high) & errors["temp"].between(t_low, t_high)]
    if inside.empty:
        raise tables.TableError(f"no off-grid point measures {quantity} {'/'.join(statistics_)} in the cell of "
                                f"{vdd:g} V and {temp:g} C")
    scales = set(inside["scale"])
    if len(scales) != 1:
        raise tables.TableError(f"{quantity} {'/'.join(statistics_)} mixes scales {sorted(scales)}")
    scale = scales.pop()
    found = float(inside["error"].abs().max())
    if found > limit(scale):
        raise tables.TableError(f"{quantity} {'/'.join(statistics_)} is interpolated {found:.4f} ({scale}) off in "
                                f"the cell of {vdd:g} V and {temp:g} C, past the cap of {limit(scale):.4f}")
    return found, scale


def check(process: str = "tt", kit: kitmod.Kit | None = None) -> tuple[dict, list[str]]:
    """The committed interpolation table against the grid read now and against fresh nominal runs at every
    point, and each error within its cap."""
    grid = read(process)
    source = interpolation_path(process)
    errors = read_errors(source)
    off_grid = checks(process)
    misses = []

    # recompute each reading and error from the committed grid
    for row in errors.to_dict("records"):
        where = f"{row['quantity']} {row['statistic']} at {row['vdd']:g} V and {row['temp']:g} C"
        reading = interpolated(grid, row["quantity"], row["statistic"], row["vdd"], row["temp"]).value
        if not math.isclose(reading, row["interpolated"], rel_tol=NOMINAL_TOLERANCE, abs_tol=1e-9):
            misses.append(f"{where}: the grid reads {reading:.6g}, the table says {row['interpolated']:.6g}")
        found, scale = error(row["simulated"], row["interpolated"], row["statistic"])
        # allow for the table's six digits of each column
        if scale != row["scale"] or not math.isclose(found, row["error"], rel_tol=1e-4, abs_tol=NOMINAL_TOLERANCE):
            misses.append(f"{where}: the table's error {row['error']:.6g} ({row['scale']}) is not {found:.6g} "
                          f"({scale}) from its own columns")

    # check that every off-grid point holds each statistic once, with its kind
    expected = {(point.vdd, point.temp): kind for point, kind in off_grid}
    wanted = {(quantity, statistic) for quantity in studies.IREADS + ["leak"] for statistic in statistics(quantity)}
    for (vdd, temp), rows in errors.groupby(["vdd", "temp"]):
        held = set(zip(rows["quantity"], rows["statistic"]))
        if held != wanted:
            misses.append(f"{vdd:g} V and {temp:g} C: the table lacks {sorted(wanted - held)} and has "
                          f"{sorted(held - wanted)} besides")
        kinds = set(rows["kind"])
        if (vdd, temp) in expected and kinds != {expected[(vdd, temp)]}:
            misses.append(f"{vdd:g} V and {temp:g} C: kind {sorted(kinds)} is not {expected[(vdd, temp)]}")
    listed = set(zip(errors["vdd"], errors["temp"]))
    if listed != set(expected):
        misses.append(f"the table's off-grid points differ from the grid's: {sorted(listed ^ set(expected))}")

    # run the nominal decks afresh over every point
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)
    everything = points(process) + [point for point, _ in off_grid]
    print(f"interpolation check of the {process} grid: nominal runs at {len(everything)} points", flush=True)
    fresh = nominal(everything, kit, process)
    simulated = {(row["vdd"], row["temp"], row["quantity"], row["statistic"]): row["simulated"]
                 for row in errors.to_dict("records")}
    nodes = set(points(process))
    for point, values in zip(everything, fresh):
        for quantity in studies.IREADS + ["leak"]:
            figure = "leak_pa" if quantity == "leak" else f"{quantity}_ua"
            if point in nodes:
                committed = grid.value(point.vdd, point.temp, quantity, "nominal")
            else:
                statistic = "ln_nominal" if quantity == "leak" else "nominal"
                key = (point.vdd, point.temp, quantity, statistic)
                if key not in simulated:
                    misses.append(f"{quantity} nominal at {describe(point)}: not in the table")
                    continue
                committed = math.exp(simulated[key]) if quantity == "leak" else simulated[key]
            if not math.isclose(values[figure], committed, rel_tol=NOMINAL_TOLERANCE):
                misses.append(f"{quantity} nominal at {describe(point)}: the fresh run gives {values[figure]:.6g} "
                              f"against the committed {committed:.6g}")
    misses += over_cap(errors)
    worst = largest(errors)
    values = {f"largest_{quantity}_{statistic}": row["error"] for (quantity, statistic), row in worst.items()}
    return values, misses


def nominal(everything: list[corners.Corner], kit: kitmod.Kit, process: str) -> list[dict]:
    """One nominal run of each device deck over the points."""
    placed = [(point.vdd, point.temp) for point in everything]
    out = [{} for _ in everything]
    for study, template, figures in (("grid_iread_nominal", "iread_dc.sp", [f"{q}_ua" for q in studies.IREADS]),
                                     ("grid_leak_nominal", "leak_dc.sp", ["leak_pa"])):
        deck = decks.runner_over_points(decks.template(template), kit, process, placed)
        found = runs.run_study(study, f"{process}_grid", 1, deck, figures, points=len(everything))[0]
        for index, values in enumerate(found):
            out[index].update(values)
    return out


def plot(grid: tables.Grid, errors, process: str) -> list[Path]:
    """I_read's mean and sigma/mu against VDD and the leakage against temperature, with the interpolation drawn
    through the nodes and the off-grid points."""
    series = {}
    for quantity in ("iread0_dual", "iread1_dual"):
        for statistic in ("mean", "sigma_over_mu"):
            series[(quantity, statistic)] = {temp: [grid.value(v, temp, quantity, statistic) for v in VDDS]
                                             for temp in TEMPS}
    leak = {vdd: [math.exp(grid.value(vdd, t, "leak", "ln_mu")) for t in TEMPS] for vdd in VDDS}
    off = errors[(errors["quantity"] == "leak") & (errors["statistic"] == "ln_mu")
                 & errors["vdd"].isin(list(VDDS))]
    leak_off = {vdd: ([float(t) for t in off[off["vdd"] == vdd]["temp"]],
                      [math.exp(x) for x in off[off["vdd"] == vdd]["simulated"]]) for vdd in VDDS}
    off_iread = {}
    for key in series:
        quantity, statistic = key
        chosen = errors[(errors["quantity"] == quantity) & (errors["statistic"] == statistic)
                        & errors["temp"].isin(list(TEMPS))]
        off_iread[key] = {temp: ([float(v) for v in chosen[chosen["temp"] == temp]["vdd"]],
                                 [float(x) for x in chosen[chosen["temp"] == temp]["simulated"]]) for temp in TEMPS}
    report = kitmod.REPORT
    return [plots.grid_iread(report / f"grid_iread_{process}.png", process, VDDS, TEMPS, series, off_iread),
            plots.grid_leak(report / f"grid_leak_{process}.png", process, VDDS, TEMPS, leak, leak_off)]


def show(vdd: float, temp: float, process: str = "tt", extrapolate: bool = False) -> list[str]:
    """Print each statistic of the bit cell at (vdd, temp) off the grid; beyond it only when asked, and marked."""
    grid = read(process)
    lines = [f"bit cell at {vdd:g} V and {temp:g} C, {process}, read off the grid of {VDDS[0]:g} to {VDDS[-1]:g} V "
             f"and {TEMPS[0]:g} to {TEMPS[-1]:g} C"]
    for quantity in studies.IREADS:
        mean = grid.at(quantity, "mean", vdd, temp, extrapolate)
        spread = grid.at(quantity, "sigma_over_mu", vdd, temp, extrapolate)
        lines.append(f"{quantity}_mean_ua = {mean}")
        lines.append(f"{quantity}_sigma_over_mu = {spread}")
    for statistic in ("ln_mu", "ln_sigma"):
        lines.append(f"leak_{statistic} = {grid.at('leak', statistic, vdd, temp, extrapolate)}")
    for line in lines:
        print(line, flush=True)
    return lines
