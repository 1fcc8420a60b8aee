"""Cases of the design review that a short simulation shows."""

import math

from conftest import listed_miss

from idras import decks, runs


def nominal(kit, deck, temp, figure):
    render = decks.runner(decks.template(deck), kit, "tt", temp, 1.8)
    return runs.run_study(f"review_{deck[:-3]}", f"t{temp}", 1, render, [figure])[0][figure]


def test_dual_port_read_lowers_iread(sky130, prepared):
    alone = nominal(sky130, "iread_dc.sp", 27, "iread0_ua")
    dual = nominal(sky130, "iread_dc.sp", 27, "iread0_dual_ua")
    print(f"nominal I_read {alone:.2f} uA alone, {dual:.2f} uA with port 1 on the same row")
    assert dual < 0.9 * alone
    listed_miss("idras:review:dual-port-read", False, "the direct read-path Monte Carlo, which must use the dual state, is not built")


def test_leakage_interpolation_at_76C(sky130, prepared):
    leaks = {temp: nominal(sky130, "leak_dc.sp", temp, "leak_pa") for temp in (27, 76, 125)}
    linear = (leaks[27] + leaks[125]) / 2 / leaks[76]
    logarithmic = math.sqrt(leaks[27] * leaks[125]) / leaks[76]
    detail = (f"leakage {leaks[27]:.4g}, {leaks[76]:.4g}, {leaks[125]:.4g} pA at 27, 76, 125 C; "
              f"interpolated at 76 C: linear {linear:.3g} times, logarithmic {logarithmic:.3g} times")
    listed_miss("idras:review:grid-allowance", abs(logarithmic - 1) <= 0.05, detail)
