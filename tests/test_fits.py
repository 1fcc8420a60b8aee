"""Distribution fits."""

import numpy as np
import pytest

from idras import fits


def test_normal_fit_recovers_known_sample():
    values = np.random.default_rng(1).normal(70.0, 3.5, 4000)
    fit = fits.normal(values, "iread")
    print(f"mean {fit['mean']:.3f}, sigma/mu {fit['sigma_over_mu']:.4f}")
    assert fit["mean"] == pytest.approx(70.0, rel=0.005)
    assert fit["sigma_over_mu"] == pytest.approx(0.05, rel=0.05)


def test_bootstrap_error_matches_hand_formula():
    # hand formula for a normal sample: cv sqrt((1 + 2 cv^2) / (2 n))
    values = np.random.default_rng(2).normal(70.0, 3.5, 200)
    fit = fits.normal(values, "iread")
    cv = fit["sigma_over_mu"]
    hand = cv * np.sqrt((1 + 2 * cv**2) / (2 * 200))
    print(f"bootstrap {fit['se_sigma_over_mu']:.5f} against hand {hand:.5f}")
    assert fit["se_sigma_over_mu"] == pytest.approx(hand, rel=0.15)


def test_lognormal_fit_recovers_known_sample():
    values = np.random.default_rng(3).lognormal(-2.7, 0.7, 4000)
    fit = fits.lognormal(values, "leak")
    assert fit["ln_mu"] == pytest.approx(-2.7, abs=0.03)
    assert fit["ln_sigma"] == pytest.approx(0.7, rel=0.03)


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, float("nan"), 2.0], [1.0, float("inf"), 3.0]])
def test_short_or_garbled_sample_fails(values):
    with pytest.raises(fits.FitError):
        fits.normal(values, "iread")


def test_lognormal_refuses_non_positive_sample():
    with pytest.raises(fits.FitError, match="positive"):
        fits.lognormal([0.1, 0.2, 0.0, 0.3], "leak")


def test_normal_refuses_non_positive_mean():
    with pytest.raises(fits.FitError, match="not positive"):
        fits.normal([-1.0, -2.0, -3.0], "iread")
