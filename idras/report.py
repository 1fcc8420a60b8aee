"""Short report of the embedded default."""

from pathlib import Path

from idras import corners, inputs, studies, tables, timer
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
    lines += _sensing(loaded) + _timing(loaded) + _window(corner.name)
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
