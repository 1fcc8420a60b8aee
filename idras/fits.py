"""Distribution fits of per-sample values."""

import numpy as np

BOOTSTRAP_RESAMPLES = 2000
BOOTSTRAP_SEED = 20261219


class FitError(Exception):
    pass


def _checked(values, name: str) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 3:
        raise FitError(f"{name}: a fit needs at least 3 samples, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name}: a sample is not a finite number")
    return array


def sigma_over_mu_error(array: np.ndarray) -> float:
    """Standard error of sigma/mu, by bootstrap with a fixed seed."""
    rng = np.random.default_rng(BOOTSTRAP_SEED)
    picks = rng.integers(0, array.size, size=(BOOTSTRAP_RESAMPLES, array.size))
    resampled = array[picks]
    ratios = resampled.std(axis=1, ddof=1) / resampled.mean(axis=1)
    return float(ratios.std(ddof=1))


def normal(values, name: str) -> dict:
    array = _checked(values, name)
    mean = float(array.mean())
    if mean <= 0:
        raise FitError(f"{name}: mean {mean:g} is not positive")
    sigma = float(array.std(ddof=1))
    return {
        "samples": array.size,
        "mean": mean,
        "sigma": sigma,
        "sigma_over_mu": sigma / mean,
        "se_sigma_over_mu": sigma_over_mu_error(array),
    }


def lognormal(values, name: str) -> dict:
    array = _checked(values, name)
    if np.any(array <= 0):
        raise FitError(f"{name}: a lognormal fit needs positive samples")
    logs = np.log(array)
    fit = normal(array, name)
    fit["ln_mu"] = float(logs.mean())
    fit["ln_sigma"] = float(logs.std(ddof=1))
    return fit
