"""Cases of the design review that a short simulation shows."""

import math

from conftest import listed_miss

from idras import decks, grid, kit, runs


def nominal(kit, deck, temp, figure):
    render = decks.runner(decks.template(deck), kit, "tt", temp, 1.8)
    return runs.run_study(f"review_{deck[:-3]}", f"t{temp}", 1, render, [figure])[0][figure]


def test_dual_port_read_lowers_iread(sky130, prepared):
    alone = nominal(sky130, "iread_dc.sp", 27, "iread0_ua")
    dual = nominal(sky130, "iread_dc.sp", 27, "iread0_dual_ua")
    print(f"nominal I_read {alone:.2f} uA alone, {dual:.2f} uA with port 1 on the same row")
    assert dual < 0.9 * alone


def driven_nets(deck: str) -> dict[str, str]:
    """Each net that a voltage source or a buf_4 drives, with what drives it."""
    out = {}
    for line in (kit.ROOT / "decks" / deck).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "VB":
            out[words[1]] = words[0]
        elif words[0].startswith("X") and words[-1] == "sky130_fd_sc_hd__buf_4":
            out[words[6]] = words[0]
    return out


def test_read_path_decks_read_in_the_dual_port_state():
    # port 1's wordline of the accessed row rises with the decoder and reaches every cell of row a
    print("port 1's wordline of row a in each read-path deck")
    met = True
    for deck in ("readpath_mc.sp", "readpath.sp", "threshold_tran.sp"):
        text = (kit.ROOT / "decks" / deck).read_text()
        source = next(line for line in text.splitlines() if line.startswith("Vwl1_a "))
        cells = [line.split() for line in text.splitlines() if "sky130_fd_bd_sram__openram_dp_cell" in line
                 and line.startswith("X") and line.split()[5] == "wl_a"]
        dual = source.rstrip().endswith("{vdd})") or source.rstrip().endswith("{vdd*dual})")
        met = met and dual and all(words[6] == "wl1_a" for words in cells) and len(cells) > 0
        print(f"  {deck}: {source.strip()}; {len(cells)} instances on wl_a")
    listed_miss("idras:review:dual-port-read", met, "the read-path Monte Carlo, the slope and threshold decks hold "
                "port 1's wordline of row a high through the measured read")


def test_measured_enables_come_from_buf_4():
    # the measured read's wordline and sense enables are buf_4 outputs, never ideal sources
    print("drivers of the measured read's enables")
    met = True
    for deck, nets in (("readpath_mc.sp", ("wl_en", "s_en0", "s_en1")), ("readpath.sp", ("wl_en", "s_en0", "s_en1")),
                       ("threshold_tran.sp", ("wl_en", "s_en"))):
        driven = driven_nets(deck)
        for net in nets:
            print(f"  {deck}: {net} driven by {driven.get(net)}")
            met = met and driven.get(net, "").endswith("_buf")
    listed_miss("idras:review:enable-edges", met, "the read path and the threshold deck drive the measured read's "
                "enables through buf_4 with the macro's loads")


def test_leakage_interpolation_at_76C(sky130, prepared):
    # S4's case: across 27 to 125 C alone the leakage reads far off at 76 C; the grid's own reading in the
    # middle of each interval next to it, off the logarithms of its nominal leakage, must lie within ln 1.05
    # of a fresh nominal run
    leaks = {temp: nominal(sky130, "leak_dc.sp", temp, "leak_pa") for temp in (27, 76, 125, 62, 87)}
    linear = (leaks[27] + leaks[125]) / 2 / leaks[76]
    logarithmic = math.sqrt(leaks[27] * leaks[125]) / leaks[76]
    surface = grid.read("tt")
    errors = {temp: math.log(surface.at("leak", "nominal", 1.8, float(temp), log=True).value / leaks[temp])
              for temp in (62, 76, 87)}
    error = max(errors.values(), key=abs)
    detail = (f"leakage {leaks[27]:.4g}, {leaks[76]:.4g}, {leaks[125]:.4g} pA at 27, 76, 125 C; from 27 and 125 C "
              f"alone 76 C reads {linear:.3g} times linearly and {logarithmic:.3g} times on logarithms; the grid "
              f"reads {', '.join(f'{e:+.4f}' for e in errors.values())} in ln at 62, 76 and 87 C against a cap of "
              f"{grid.LOG_CAP:.4f}")
    listed_miss("idras:review:grid-allowance", abs(error) <= grid.LOG_CAP, detail)
