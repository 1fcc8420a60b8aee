"""Short report of the embedded default."""

import math
from pathlib import Path

from idras import access, corners, grid, inputs, studies, tables, timer
from idras.kit import REPORT, ROOT


def _provenance(loaded: inputs.Inputs, name: str) -> str:
    return loaded.provenance[name][2:].replace("made by: ", "made by ")


def write(corner_name: str = corners.DEFAULT.name) -> Path:
    corner = corners.parse(corner_name)
    loaded = inputs.load(corner)
    table = loaded.bitcell
    inventory = studies.read_inventory(tables.MODELS / corner.name / "inventory.csv")
    lines = [f"# Read-path statistics at {corner.name}", "",
             "## Bit cell", "",
             f"The table below was {_provenance(loaded, 'bitcell')}.", "",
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
    if corner == corners.reference(corner.process):
        lines += _grid(corner.process)
    lines += _sensing(loaded) + _timing(loaded) + _window(corner.name) + _macro(corner.name)
    REPORT.mkdir(exist_ok=True)
    target = REPORT / f"{corner.name}.md"
    target.write_text("\n".join(lines))
    print(f"wrote {target.relative_to(ROOT)}", flush=True)
    return target


def _sensing(loaded: inputs.Inputs) -> list[str]:
    """Sections on the bitline slopes and the sense amplifier thresholds."""
    corner = loaded.corner.name
    slopes, thresholds = loaded.slope, loaded.threshold
    lines = ["## Bitline slopes", "",
             f"The slopes were {_provenance(loaded, 'slope')}.", "",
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
              f"The thresholds were {_provenance(loaded, 'threshold')}.", "",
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


def _timing(loaded: inputs.Inputs) -> list[str]:
    """Timer stages, drivers and each pair's window against the lead paper's form."""
    table = loaded.timer
    stage = table.loc["stage"]
    lines = ["## Timer", "", f"The timer table was {_provenance(loaded, 'timer')}.", "",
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


def _macro(corner: str) -> list[str]:
    """The reduced macro as shipped beside its chain at the window, from the macro table."""
    if corner != corners.DEFAULT.name:
        return []
    source = tables.path(access.CORNER.name, access.STUDY)
    frame = access.read(source)

    def value(quantity: str, chain: str, port: str = "both") -> float:
        if quantity == "t":
            return max(value("t_read0", chain, port), value("t_read1", chain, port))
        return float(frame.loc[(quantity, chain, port), "value"])

    window = value("window", "window")
    first = source.read_text().partition("\n")[0][2:].replace("made by: ", "made by ")
    edges = {access.starting_edge({name: value(quantity, "window", str(port))
                                   for name, (quantity, _) in access.PER_PORT.items()}, value("shift", "both"))
             for port in access.PORTS}
    edge = " and ".join(sorted(edges))
    moved = max(abs(value("wordline_after_fall_read1", "window", str(port)) - value("wordline_after_fall", "window",
                                                                                     str(port))) for port in access.PORTS)
    lines = ["## The macro's sense timing", "",
             f"`{tables.shown(source)}` was {first}. It holds the reduced macro read through its pins at the corner "
             f"of the kit's macro Liberty, with an {value('period', 'both'):g} ns clock. The {edge} clock edge "
             f"starts a read on both ports: after a high phase {value('shift', 'both'):g} ps longer, the wordline's "
             f"delay from the falling edge moves by at most {moved:.1f} ps.", "",
             "| figure | port 0 shipped | port 0 at the window | port 1 shipped | port 1 at the window |",
             "|---|---|---|---|---|"]
    rows = [("delay_chain stages", "stages", "{:.0f}"), ("trim capacitor (fF)", "trim", "{:.2f}"),
            ("t, wordline 50% to s_en 50%, the later read (ps)", "t", "{:.1f}"),
            ("clock fall to dout 50%, read 1 (ps)", "access_read1", "{:.1f}"),
            ("clock rise to dout 50%, read 0 after a read 1 (ps)", "dout_fall_read0_from_rise", "{:.1f}"),
            ("s_en 50% to dout 50%, read 1 (ps)", "sense_to_dout_read1", "{:.1f}"),
            ("dout 10 to 90%, read 1, its foot following the bitline before s_en (ps)", "transition_read1", "{:.1f}"),
            ("p_en_bar low time (ps)", "precharge_read0", "{:.1f}")]
    for label, quantity, form in rows:
        cells = [form.format(value(quantity, chain, str(port))) for port in access.PORTS for chain in access.CHAINS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    saved = [value("t", "shipped", str(port)) - value("t", "window", str(port)) for port in access.PORTS]
    shortest = min(value(f"precharge_{read}", "window", str(port)) for port in access.PORTS for read in access.READS)
    deck = value("threshold_precharge", "window")
    lines += ["", f"The shipped macro waits its t for every read. At a read yield of 0.999 the method needs "
              f"{window:.1f} ps, so the window takes {saved[0]:.0f} ps off port 0's t and {saved[1]:.0f} ps off port "
              f"1's. At the window the macro's shortest precharge is {shortest:.0f} ps, "
              f"{'not shorter than' if shortest >= deck else 'shorter than'} the threshold study's {deck:.0f} ps.",
              ""]
    period = value("period", "both")
    for chain in access.CHAINS:
        right = all(value(f"{write}_{kind}", chain, "0") == 1
                    for write in access.WRITES for kind in ("stored", "read_back"))
        outcome = "each is stored and read back right" if right else "a write or its read back comes out wrong"
        lines.append(f"Through the {chain} chain, port 0 writes a 1 into bit 0 of row 0 and a 0 into row 1 at the "
                     f"{period:g} ns period, and {outcome}; the w_en pulse is {value('write_pulse', chain, '0'):.0f} ps.")
    lines.append("")
    return lines


EXTRAPOLATION = ("The kit ships the Liberty of sky130_fd_sc_hd from -40 to 100 C, and no cell at -55 C or at 125 C. "
                 "The figures at -55 C therefore extrapolate the kit's device models below any temperature the kit "
                 "characterised its cells at, and those at 125 C above it.")


def _grid(process: str) -> list[str]:
    """The device grid, its interpolation errors at the off-grid points, and the statement on -55 C."""
    surface = grid.read(process)
    source = grid.interpolation_path(process)
    errors = grid.read_errors(source)
    first = source.read_text().partition("\n")[0][2:].replace("made by: ", "made by ")
    lines = ["## Device grid", "",
             f"Each point's bit cell table is `models/CORNER/bitcell.csv`, with its command and seeds in its first "
             f"line. The grid is VDD {', '.join(f'{v:g}' for v in grid.VDDS)} V and temperature "
             f"{', '.join(f'{t:g}' for t in grid.TEMPS)} C; -55, 27 and 125 C are the specification's, and "
             f"{', '.join(f'{t:g}' for t in grid.ADDED_TEMPS)} C were added until every off-grid error met its cap. "
             "Every point shares the same draws of mismatch.", "",
             "| VDD (V) | T (C) | read 0 dual mean (uA) | sigma/mu | read 1 dual mean (uA) | sigma/mu | "
             "read 0 mean (uA) | read 1 mean (uA) | leakage exp(ln mu) (pA) | ln sigma | N mu_leak / I_read |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for vdd in grid.VDDS:
        for temp in grid.TEMPS:
            frame = surface.frames[(vdd, temp)]
            lines.append(f"| {vdd:g} | {temp:g} | {frame.loc['iread0_dual', 'mean']:.2f} | "
                         f"{frame.loc['iread0_dual', 'sigma_over_mu']:.4f} | {frame.loc['iread1_dual', 'mean']:.2f} | "
                         f"{frame.loc['iread1_dual', 'sigma_over_mu']:.4f} | {frame.loc['iread0', 'mean']:.2f} | "
                         f"{frame.loc['iread1', 'mean']:.2f} | {math.exp(frame.loc['leak', 'ln_mu']):.4g} | "
                         f"{frame.loc['leak', 'ln_sigma']:.3f} | {frame.loc['n_leak_over_iread', 'mean']:.2e} |")
    ratios = [float(frame.loc["n_leak_over_iread", "mean"]) for frame in surface.frames.values()]
    floor = [math.exp(surface.value(v, grid.TEMPS[0], "leak", "ln_mu")) for v in grid.VDDS]
    floor_spread = max(surface.value(v, grid.TEMPS[0], "leak", "ln_sigma") for v in grid.VDDS)
    lines += ["", f"N mu_leak / I_read runs from {min(ratios):.2e} to {max(ratios):.2e} over the grid, so leakage is "
              "negligible on this macro at every point.", "",
              f"{EXTRAPOLATION} At -55 C the median leakage is {min(floor):.4g} to {max(floor):.4g} pA over VDD, "
              f"with a spread of its logarithm of at most {floor_spread:.3f}: the models give a floor there that "
              "neither VDD nor temperature moves.", "",
              "### Interpolation", "",
              "`idras/tables.py` reads the grid bilinearly in (VDD, T): the mean and sigma/mu of each I_read, and "
              "the mean and sigma of the logarithm of the leakage. Outside the grid it refuses unless you ask for "
              "extrapolation, and then it marks the figure. The errors below come from "
              f"`{tables.shown(source)}`, {first}. Each off-grid point is simulated with the grid's own draws, "
              "so that the error is the interpolation's and not the sampling's, and with one nominal run. The "
              "errors of the leakage's ln mean and ln nominal are differences of logarithms, capped at ln 1.05 = "
              f"{grid.LOG_CAP:.4f} so that its median moves by under 5%; every other error is relative, capped at "
              "5%. An unseen point's row takes the largest error in and around its cell as its allowance.", ""]
    worst = grid.largest(errors)
    lines += ["| quantity | statistic | largest error | at VDD (V) | at T (C) | cap |", "|---|---|---|---|---|---|"]
    for (quantity, statistic), row in worst.items():
        lines.append(f"| {quantity} | {statistic} | {row['error']:+.4f} | {row['vdd']:g} | {row['temp']:g} | "
                     f"{grid.limit(row['scale']):.4f} |")
    lines += ["", "Each off-grid point's largest error of each kind, over the four reads of I_read:", "",
              "| point | VDD (V) | T (C) | I_read mean | I_read sigma/mu | I_read nominal | ln leakage mean | "
              "ln leakage sigma | ln leakage nominal |", "|---|---|---|---|---|---|---|---|---|"]
    for (vdd, temp), rows in errors.groupby(["vdd", "temp"], sort=True):
        def worst_of(statistic: str) -> str:
            chosen = rows[rows["statistic"] == statistic]["error"]
            return f"{chosen.iloc[chosen.abs().argmax()]:+.4f}"
        lines.append(f"| {rows['kind'].iloc[0]} | {vdd:g} | {temp:g} | {worst_of('mean')} | "
                     f"{worst_of('sigma_over_mu')} | {worst_of('nominal')} | {worst_of('ln_mu')} | "
                     f"{worst_of('ln_sigma')} | {worst_of('ln_nominal')} |")
    lines += ["", f"The plots are `report/grid_iread_{process}.png` and `report/grid_leak_{process}.png`.", ""]
    print(f"interpolation errors of the {process} grid at {len(errors.groupby(['vdd', 'temp']))} off-grid points:",
          flush=True)
    for (quantity, statistic), row in worst.items():
        print(f"  {quantity} {statistic}: largest {row['error']:+.4f} ({row['scale']}) at {row['vdd']:g} V and "
              f"{row['temp']:g} C, cap {grid.limit(row['scale']):.4f}", flush=True)
    print(EXTRAPOLATION, flush=True)
    return lines
