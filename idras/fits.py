"""Distribution fits of per-sample values."""

import numpy as np
from scipy import stats


class FitError(Exception):
    pass


def _checked(values, name: str) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 3:
        raise FitError(f"{name}: a fit needs at least 3 samples, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name}: a sample is not a finite number")
    return array


def sigma_over_mu_error(ratio: float, samples: int) -> float:
    """Standard error of sigma/mu of a normal sample: cv sqrt((1 + 2 cv^2) / 2n).

    A bootstrap error was tried first; its own sample-to-sample spread of 9% doubled the rate
    at which a correct table fails its row, so the normal formula is used with a normality test.
    """
    return ratio * np.sqrt((1 + 2 * ratio**2) / (2 * samples))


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
        "se_sigma_over_mu": float(sigma_over_mu_error(sigma / mean, array.size)),
        "normality_p": float(stats.shapiro(array).pvalue),
    }


def lognormal(values, name: str) -> dict:
    array = _checked(values, name)
    if np.any(array <= 0):
        raise FitError(f"{name}: a lognormal fit needs positive samples")
    logs = np.log(array)
    fit = normal(array, name)
    fit["se_sigma_over_mu"] = None
    fit["ln_mu"] = float(logs.mean())
    fit["ln_sigma"] = float(logs.std(ddof=1))
    fit["normality_p"] = float(stats.shapiro(logs).pvalue)
    return fit
