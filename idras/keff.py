"""Bitline slope study."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from idras import corners, decks, kit as kitmod, runs, tables

COLUMNS = ["quantity", "unit", "state", "mean", "sigma", "sigma_over_mu", "source", "boundary_ps", "offset_ps"]
STATES = {"dual": 1, "single": 0}
READS = ("0", "1")
FIGURES = ["slope0_v_per_ns", "slope1_v_per_ns", "wordline_high_v", "read0_right", "read1_right",
           "window0_ps", "window1_ps", "sain0_mv", "sain1_mv"]
VERDICTS = {"read0_right": "the read 0 is wrong at the deck's window",
            "read1_right": "the read 1 is wrong at the deck's window"}
CAPACITANCE_FIGURES = ["capacitance0_ff", "capacitance1_ff"]
HAND_TOLERANCE = 0.10
WEAK = 0.7
TAIL = 0.5
TAIL_TOLERANCE = 0.02
BOUNDARY_RANGE = (0.6e-9, 2.0e-9)
BOUNDARY_RESOLUTION_PS = 0.1


def name(read: str, state: str) -> str:
    return f"slope{read}" if state == "dual" else f"slope{read}_{state}"


def iread_name(read: str, state: str) -> str:
    return f"iread{read}_dual" if state == "dual" else f"iread{read}"


def read_path(corner: corners.Corner, kit: kitmod.Kit, study: str, params: dict,
              verdicts: dict | None = None) -> dict[str, float]:
    """One nominal run of the reduced read path with the given deck parameters."""
    deck = decks.runner(decks.template("readpath.sp"), kit, corner.process, corner.temp, corner.vdd, params)
    return runs.run_study(study, corner.name, 1, deck, FIGURES, verdicts=verdicts)[0]


def offset(full: float, weak_boundary: float, weak: float = WEAK) -> tuple[float, float]:
    """The frame's offset t0 and scale c from boundaries t* = t0 + c / k at full and weak strength k."""
    if not weak_boundary > full:
        raise runs.StudyError(f"the weak cell's boundary {weak_boundary:g} ps is not later than {full:g} ps")
    scale = (weak_boundary - full) / (1 / weak - 1)
    return full - scale, scale


def rows(slopes: dict[str, dict[str, float]], bitcell, searched: dict[str, dict[str, dict[str, float]]]) -> list[dict]:
    """One row per read and state: K, sigma_K = K times sigma/mu of the matching I_read, and t0."""
    out = []
    for state in STATES:
        for read in READS:
            source = iread_name(read, state)
            if source not in bitcell.index:
                raise tables.TableError(f"the bit cell table lacks {source}")
            ratio = float(bitcell.loc[source, "sigma_over_mu"])
            slope = slopes[state][f"slope{read}_v_per_ns"]
            if not slope > 0:
                raise runs.StudyError(f"{name(read, state)} is {slope:g} V/ns; the bitline did not fall")
            full, weak = searched[state]["full"][read], searched[state]["weak"][read]
            out.append({"quantity": name(read, state), "unit": "V/ns", "state": state, "mean": slope,
                        "sigma": slope * ratio, "sigma_over_mu": ratio, "source": source, "boundary_ps": full,
                        "offset_ps": offset(full, weak)[0]})
    return out


def boundary(corner: corners.Corner, kit: kitmod.Kit, label: str, params: dict | None = None) -> dict[str, float]:
    """The window from wordline 50% at which the nominal read path starts reading right, each read.

    Each trial is one run of decks/readpath.sp, both reads at once; each read's bracket of the
    enable window halves until it is narrower than 0.1 ps.
    """
    low, high = BOUNDARY_RANGE
    bracket = {read: [low, high] for read in READS}
    printed = {read: [0.0, 0.0] for read in READS}

    def trial(step: str, windows: dict[str, float]) -> dict[str, float]:
        settings = {**(params or {}), **{f"window{read}": f"{windows[read]:.6e}" for read in READS}}
        return read_path(corner, kit, f"boundary_{label}_{step}", settings)

    # check the ends of the range
    for end, step in ((1, "long"), (0, "short")):
        values = trial(step, {read: bracket[read][end] for read in READS})
        for read in READS:
            if values[f"read{read}_right"] != end:
                state = "wrong" if end else "right"
                raise runs.StudyError(f"{label}: the nominal read {read} is {state} at the {step} end of "
                                      f"{low * 1e9:g} to {high * 1e9:g} ns")
            printed[read][end] = values[f"window{read}_ps"]

    # halve both brackets together
    step = 0
    while max(bracket[read][1] - bracket[read][0] for read in READS) * 1e12 > BOUNDARY_RESOLUTION_PS:
        middle = {read: sum(bracket[read]) / 2 for read in READS}
        values = trial(f"{step:02d}", middle)
        for read in READS:
            side = 1 if values[f"read{read}_right"] == 1 else 0
            bracket[read][side] = middle[read]
            printed[read][side] = values[f"window{read}_ps"]
        step += 1
    print(f"  {label}: boundary bracketed in {step + 2} runs", flush=True)
    return {read: (printed[read][0] + printed[read][1]) / 2 for read in READS}


def boundaries(corner: corners.Corner, kit: kitmod.Kit, cases: dict[str, dict]) -> dict[str, dict[str, float]]:
    """Several boundary searches side by side, one worker each."""
    with ThreadPoolExecutor(max_workers=runs.workers()) as pool:
        futures = {label: pool.submit(boundary, corner, kit, label, params) for label, params in cases.items()}
        return {label: future.result() for label, future in futures.items()}


def study(corner_name: str = corners.DEFAULT.name, kit: kitmod.Kit | None = None) -> Path:
    corner = corners.parse(corner_name)
    kit = kit or kitmod.open_kit()
    kitmod.prepare_all(kit)
    bitcell = tables.read(tables.path(corner.name, "bitcell"))

    # run the nominal read path in both port states
    print(f"slope study at {corner.name}: one nominal read path per port state", flush=True)
    slopes = {}
    for state, dual in STATES.items():
        slopes[state] = read_path(corner, kit, f"keff_{state}", {"dual": dual}, verdicts=VERDICTS)
        print(f"  {state}: K0 {slopes[state]['slope0_v_per_ns']:.4g} V/ns, "
              f"K1 {slopes[state]['slope1_v_per_ns']:.4g} V/ns", flush=True)

    # search the boundary of a full and a weak cell in both port states
    print(f"  boundary searches at cell strength 1 and {WEAK}", flush=True)
    cases = {f"{state}_{strength}": {"dual": dual, "strength": value}
             for state, dual in STATES.items() for strength, value in (("full", 1), ("weak", WEAK))}
    found = boundaries(corner, kit, cases)
    searched = {state: {strength: found[f"{state}_{strength}"] for strength in ("full", "weak")} for state in STATES}

    # write the table
    provenance = (f"made by: idras characterise keff --corner {corner.name}; one nominal run of decks/readpath.sp "
                  f"per port state from {corner.process}, seed {runs.seed_for('keff_dual', corner.name, 0)}, and "
                  f"boundary searches at cell strength 1 and {WEAK}; sigma/mu of I_read from "
                  f"models/{corner.name}/bitcell.csv ({int(bitcell.loc['iread0', 'samples'])} samples); kit {kit.name}")
    target = tables.path(corner.name, "slope")
    tables.write(target, provenance, rows(slopes, bitcell, searched), COLUMNS)
    print(f"wrote {target.relative_to(kitmod.ROOT)}", flush=True)
    return target


def read(source: Path, text: str | None = None):
    """The slope table; every row needs K, sigma_K and sigma/mu."""
    frame = tables.read_frame(source, COLUMNS, ["mean", "sigma", "sigma_over_mu", "boundary_ps", "offset_ps"], text)
    if (frame["unit"] != "V/ns").any():
        raise tables.TableError(f"{source}: slopes must be in V/ns")
    if (frame["mean"] <= 0).any():
        raise tables.TableError(f"{source}: a slope is not positive")
    if (frame["offset_ps"] >= frame["boundary_ps"]).any():
        raise tables.TableError(f"{source}: an offset is not earlier than its boundary")
    return frame


def capacitance(corner: corners.Corner, kit: kitmod.Kit) -> dict[str, float]:
    """Second simulation: the column's bitline capacitance, from a constant current."""
    deck = decks.runner(decks.template("bitline_cap.sp"), kit, corner.process, corner.temp, corner.vdd)
    return runs.run_study("bitline_cap", corner.name, 1, deck, CAPACITANCE_FIGURES)[0]


def hand_check(slope_table, bitcell, capacitances: dict[str, float]) -> tuple[dict, list[str]]:
    """K of the dual state against I_read over the bitline capacitance; misses past 10%.

    The tolerance covers the table's I_read, taken at the bitline held at VDD, against the cell's
    current over the slope window, where the bitline has fallen by 10% to 30% of VDD.
    """
    values, misses = {}, []
    for read in READS:
        figure = f"capacitance{read}_ff"
        if figure not in capacitances:
            raise runs.StudyError(f"the capacitance run printed no {figure}")
        farads = capacitances[figure]
        current = float(bitcell.loc[iread_name(read, "dual"), "nominal"])
        if not farads > 0:
            misses.append(f"read {read}: bitline capacitance {farads:g} fF is not positive")
            continue
        hand = current / farads
        slope = float(slope_table.loc[name(read, "dual"), "mean"])
        error = slope / hand - 1
        values[f"hand{read}_v_per_ns"] = hand
        values[f"error{read}"] = error
        if abs(error) > HAND_TOLERANCE:
            misses.append(f"read {read}: K {slope:.4g} V/ns is {error:+.1%} from I_read / C_bl = "
                          f"{current:.4g} uA / {farads:.4g} fF = {hand:.4g} V/ns")
    return values, misses


def tail_check(slope_table, tail: dict[str, float], strength: float = TAIL) -> tuple[dict, list[str]]:
    """The boundary of a cell of the given strength, predicted by the frame, against a search; misses past 2%."""
    values, misses = {}, []
    for read in READS:
        entry = slope_table.loc[name(read, "dual")]
        start = float(entry["offset_ps"])
        predicted = start + (float(entry["boundary_ps"]) - start) / strength
        error = predicted / tail[read] - 1
        values[f"tail{read}_predicted_ps"] = predicted
        values[f"tail{read}_searched_ps"] = tail[read]
        values[f"tail{read}_error"] = error
        if abs(error) > TAIL_TOLERANCE:
            misses.append(f"read {read}: a cell of strength {strength:g} is predicted to read right from "
                          f"{predicted:.4g} ps, and the read path does from {tail[read]:.4g} ps ({error:+.2%})")
    return values, misses


def check(corner_name: str = corners.DEFAULT.name) -> tuple[dict, list[str]]:
    corner = corners.parse(corner_name)
    kit = kitmod.open_kit()
    kitmod.prepare_all(kit)
    slope_table = read(tables.path(corner.name, "slope"))
    bitcell = tables.read(tables.path(corner.name, "bitcell"))
    print(f"slope check at {corner.name}: bitline capacitance, and the boundary of a cell of strength {TAIL}",
          flush=True)
    capacitances = capacitance(corner, kit)
    values, misses = hand_check(slope_table, bitcell, capacitances)
    tail = boundary(corner, kit, f"dual_{TAIL}", {"dual": 1, "strength": TAIL})
    tail_values, tail_misses = tail_check(slope_table, tail)
    return {**capacitances, **values, **tail_values}, misses + tail_misses


SCALING_VDD, SCALING_TEMP = 1.60, 125.0
SCALING_TOLERANCE = 0.05


def scaled(slope_table, reference_bitcell, bitcell) -> dict[str, float]:
    """K of each dual-port read at another corner: the reference's K times the ratio of mean I_read (lead paper,
    Section 4)."""
    out = {}
    for read in READS:
        source = iread_name(read, "dual")
        ratio = float(bitcell.loc[source, "mean"]) / float(reference_bitcell.loc[source, "mean"])
        out[read] = float(slope_table.loc[name(read, "dual"), "mean"]) * ratio
    return out


def scaling_misses(predicted: dict[str, float], measured: dict[str, float], corner: str,
                   tolerance: float = SCALING_TOLERANCE) -> tuple[dict, list[str]]:
    """The measured K of each read against the scaled one; misses past 5%."""
    values, misses = {}, []
    for read in READS:
        found = measured[f"slope{read}_v_per_ns"]
        error = found / predicted[read] - 1
        values[f"scaled{read}_v_per_ns"] = predicted[read]
        values[f"measured{read}_v_per_ns"] = found
        values[f"scaling_error{read}"] = error
        if abs(error) > tolerance:
            misses.append(f"read {read} at {corner}: K {found:.4g} V/ns is {error:+.2%} from the scaled "
                          f"{predicted[read]:.4g} V/ns")
    return values, misses


def scaling(corner_name: str = corners.DEFAULT.name) -> tuple[dict, list[str]]:
    """A second nominal read path at 1.60 V and 125 C of the same process against K scaled by the mean I_read of
    the dual read."""
    corner = corners.parse(corner_name)
    far = corners.Corner(corner.process, SCALING_VDD, SCALING_TEMP)
    kit = kitmod.open_kit()
    kitmod.prepare_all(kit)
    slope_table = read(tables.path(corner.name, "slope"))
    reference_bitcell = tables.read(tables.path(corner.name, "bitcell"))
    bitcell = tables.read(tables.path(far.name, "bitcell"))
    print(f"K scaling: one nominal read path at {far.name} against K at {corner.name} scaled by I_read", flush=True)
    measured = read_path(far, kit, "keff_scaling", {"dual": 1}, verdicts=VERDICTS)
    return scaling_misses(scaled(slope_table, reference_bitcell, bitcell), measured, far.name)
