"""Second simulation of the nominal I_read and leakage: the bit cell alone in a DC sweep."""

from idras import corners, decks, kit as kitmod, plots, runs, tables

FIGURES = ["sweep_read0_ua", "sweep_read1_ua", "sweep_leak_pa", "opposite_read0_ua", "opposite_read1_ua"]
NOMINAL_TOLERANCE = 0.01
MEAN_TOLERANCE = 0.05
OPPOSITE_SHARE = 0.01
STUDY = "iread_sweep"


def run(corner: corners.Corner, kit: kitmod.Kit) -> dict[str, float]:
    deck = decks.runner(decks.template("iread_sweep.sp"), kit, corner.process, corner.temp, corner.vdd)
    return runs.run_study(STUDY, corner.name, 1, deck, FIGURES)[0]


def compare(table, sweep: dict[str, float]) -> list[str]:
    """Misses of the table against the sweep; an empty list agrees."""
    missing = [name for name in FIGURES if name not in sweep]
    if missing:
        raise runs.StudyError(f"the sweep printed no {', '.join(missing)}")
    misses = []
    for read in ("read0", "read1"):
        entry = table.loc[f"i{read}"]
        swept = sweep[f"sweep_{read}_ua"]
        if swept <= 0:
            misses.append(f"{read}: the sweep gives {swept:g} uA, no read current")
            continue
        nominal_error = entry["nominal"] / swept - 1
        mean_error = entry["mean"] / swept - 1
        if abs(nominal_error) > NOMINAL_TOLERANCE:
            misses.append(f"{read}: table nominal {entry['nominal']:g} uA is {nominal_error:+.1%} from the sweep")
        if abs(mean_error) > MEAN_TOLERANCE:
            misses.append(f"{read}: table mean {entry['mean']:g} uA is {mean_error:+.1%} from the sweep")
        if abs(sweep[f"opposite_{read}_ua"]) > OPPOSITE_SHARE * swept:
            misses.append(f"{read}: the opposite bitline carries {sweep[f'opposite_{read}_ua']:g} uA")
    leak_error = table.loc["leak", "nominal"] / sweep["sweep_leak_pa"] - 1
    if abs(leak_error) > NOMINAL_TOLERANCE:
        misses.append(f"leak: table nominal {table.loc['leak', 'nominal']:g} pA is {leak_error:+.1%} from the sweep")
    return misses


def check(corner_name: str = corners.DEFAULT.name) -> tuple[dict, list[str]]:
    corner = corners.parse(corner_name)
    kit = kitmod.open_kit()
    kitmod.prepare_all(kit)
    table = tables.read(tables.path(corner.name, "bitcell"))
    sweep = run(corner, kit)
    plotted = plots.sweep_curves(kitmod.REPORT / f"iread_sweep_{corner.name}.png", corner.name,
                                 runs.run_folder(STUDY, corner.name, 0) / "sweep.raw")
    print(f"wrote {plotted.relative_to(kitmod.ROOT)}")
    return sweep, compare(table, sweep)
