"""Distribution fits."""

import numpy as np
import pytest
from scipy import stats

from idras import fits


def test_normal_fit_recovers_known_sample():
    values = np.random.default_rng(1).normal(70.0, 3.5, 4000)
    fit = fits.normal(values, "iread")
    print(f"mean {fit['mean']:.3f}, sigma/mu {fit['sigma_over_mu']:.4f}")
    assert fit["mean"] == pytest.approx(70.0, rel=0.005)
    assert fit["sigma_over_mu"] == pytest.approx(0.05, rel=0.05)


def test_sigma_over_mu_error_against_repeated_draws():
    # the spread of sigma/mu over 20,000 samples of 200 is the error that one table reports
    draws = np.random.default_rng(2).normal(70.0, 3.5, (20000, 200))
    ratios = draws.std(axis=1, ddof=1) / draws.mean(axis=1)
    error = fits.sigma_over_mu_error(0.05, 200)
    print(f"formula {error:.5f} against repeated draws {ratios.std(ddof=1):.5f}")
    assert error == pytest.approx(ratios.std(ddof=1), rel=0.03)


def test_sigma_over_mu_error_by_hand_at_a_large_spread():
    # cv 0.5 over 50 samples: 0.5 sqrt((1 + 2 x 0.25) / 100) = 0.5 sqrt(0.015), where (1 - 2 cv^2) gives 0.0354
    error = fits.sigma_over_mu_error(0.5, 50)
    print(f"cv 0.5, n 50: {error:.6f} against 0.061237 by hand")
    assert error == pytest.approx(0.0612372, rel=1e-5)


def test_sigma_spread_by_hand():
    # a normal: sigma sqrt(2 / 4) = sigma / sqrt(2); a kurtosis of 9: sigma sqrt(8 / 4) = sigma sqrt(2)
    assert fits.sigma_spread(0.7, 3.0) == pytest.approx(0.7 / np.sqrt(2))
    assert fits.sigma_spread(0.7, 9.0) == pytest.approx(0.7 * np.sqrt(2))
    with pytest.raises(fits.FitError, match="below 1"):
        fits.sigma_spread(0.7, 0.99)


def test_sigma_spread_of_a_heavy_tail_against_repeated_draws():
    # a floor with a lognormal tail, like the leakage at -55 C: the spread of sigma over 4,000 samples of 200
    # logarithms against the formula at the population's kurtosis, which at this kurtosis and n reads 12% wide;
    # the normal's sigma / sqrt(2) misses it by a factor of 5
    rng = np.random.default_rng(5)
    draws = np.log(0.01 + rng.lognormal(-9.0, 1.2, (4000, 200)))
    sigmas = draws.std(axis=1, ddof=1)
    big = np.log(0.01 + rng.lognormal(-9.0, 1.2, 200000))
    kurtosis = float(stats.kurtosis(big, fisher=False))
    formula = fits.sigma_spread(big.std(ddof=1), kurtosis) / np.sqrt(200)
    normal = big.std(ddof=1) / np.sqrt(2) / np.sqrt(200)
    print(f"kurtosis {kurtosis:.1f}: spread of sigma {sigmas.std(ddof=1):.3g} against {formula:.3g} by the "
          f"kurtosis and {normal:.3g} for a normal")
    assert formula == pytest.approx(sigmas.std(ddof=1), rel=0.15)
    assert sigmas.std(ddof=1) > 2 * normal


def test_normality_p_separates_normal_from_skewed_samples():
    rng = np.random.default_rng(4)
    assert fits.normal(rng.normal(70.0, 3.5, 200), "iread")["normality_p"] > 0.05
    assert fits.normal(rng.lognormal(0.0, 0.8, 200), "skewed")["normality_p"] < 0.001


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
