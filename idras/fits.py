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


def sigma_spread(sigma: float, kurtosis: float) -> float:
    """The spread of one sample's sigma: sigma sqrt((kurtosis - 1) / 4), which is sigma / sqrt(2) for a normal.

    The standard error of a sample's sigma is this over sqrt(n); a heavy tail widens it.
    """
    if not kurtosis >= 1:
        raise FitError(f"a kurtosis of {kurtosis!r} is below 1, which no sample has")
    return sigma * float(np.sqrt((kurtosis - 1) / 4))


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
        "kurtosis": float(stats.kurtosis(array, fisher=False, bias=False)),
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
    fit["kurtosis"] = float(stats.kurtosis(logs, fisher=False, bias=False))
    return fit


def anderson_darling(values, name: str) -> tuple[float, float]:
    """Anderson-Darling A^2 against a normal of the sample's own mean and sigma, and its p-value.

    The p-value is the closed form of D'Agostino and Stephens (1986) for a normal with both
    parameters estimated, applied to A^2 (1 + 0.75/n + 2.25/n^2).
    """
    array = np.sort(_checked(values, name))
    n = array.size
    sigma = array.std(ddof=1)
    if sigma <= 0:
        raise FitError(f"{name}: a sample with no spread has no normality test")
    cdf = stats.norm.cdf((array - array.mean()) / sigma)
    cdf = np.clip(cdf, 1e-300, 1 - 1e-16)
    index = np.arange(1, n + 1)
    statistic = float(-n - np.mean((2 * index - 1) * (np.log(cdf) + np.log(1 - cdf[::-1]))))
    adjusted = statistic * (1 + 0.75 / n + 2.25 / n**2)
    if adjusted >= 0.6:
        p = np.exp(1.2937 - 5.709 * adjusted + 0.0186 * adjusted**2)
    elif adjusted >= 0.34:
        p = np.exp(0.9177 - 4.279 * adjusted - 1.38 * adjusted**2)
    elif adjusted >= 0.2:
        p = 1 - np.exp(-8.318 + 42.796 * adjusted - 59.938 * adjusted**2)
    else:
        p = 1 - np.exp(-13.436 + 101.14 * adjusted - 223.73 * adjusted**2)
    return statistic, float(min(max(p, 0.0), 1.0))


def spread(values, name: str) -> dict:
    """Mean and sigma of a sample of either sign, with its normality figures."""
    array = _checked(values, name)
    mean = float(array.mean())
    sigma = float(array.std(ddof=1))
    _, anderson_p = anderson_darling(array, name)
    return {
        "samples": array.size,
        "mean": mean,
        "sigma": sigma,
        "shapiro_p": float(stats.shapiro(array).pvalue),
        "anderson_p": anderson_p,
        "ks_distance": float(stats.kstest(array, "norm", args=(mean, sigma)).statistic),
    }


def bivariate(first, second, names: tuple[str, str]) -> tuple[dict, dict, float]:
    """A bivariate normal of two paired samples: each one's fit, and their correlation."""
    one, other = spread(first, names[0]), spread(second, names[1])
    if one["samples"] != other["samples"]:
        raise FitError(f"{names[0]} has {one['samples']} samples and {names[1]} {other['samples']}; they must pair")
    correlation = float(np.corrcoef(np.asarray(first, float), np.asarray(second, float))[0, 1])
    return one, other, correlation
