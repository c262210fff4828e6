"""Sample statistics for the model's draws: chi-square bounds on a sigma and fitted normals."""

import math

import numpy as np


def _lower_gamma_ratio(shape, x):
    """Regularised lower incomplete gamma P(shape, x), by its series or its continued fraction."""
    if x <= 0:
        return 0.0
    log_front = shape * math.log(x) - x - math.lgamma(shape)
    if x < shape + 1:
        term = total = 1.0 / shape
        for n in range(1, 1000):
            term *= x / (shape + n)
            total += term
            if abs(term) < abs(total) * 1e-15:
                break
        return total * math.exp(log_front)
    # Lentz's continued fraction for the upper part
    tiny = 1e-300
    b = x + 1 - shape
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for n in range(1, 1000):
        a = -n * (n - shape)
        b += 2
        d = a * d + b
        d = tiny if abs(d) < tiny else d
        c = b + a / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        delta = d * c
        fraction *= delta
        if abs(delta - 1) < 1e-15:
            break
    return 1.0 - math.exp(log_front) * fraction


def chi_square_quantile(probability, dof):
    """x with P(chi-square of dof degrees <= x) = probability."""
    if not (0 < probability < 1) or not (dof >= 1) or int(dof) != dof:
        raise ValueError(f"need 0 < probability < 1 and a whole dof of at least 1, got {probability}, {dof}")
    low, high = 0.0, max(10.0, 10.0 * dof)
    while _lower_gamma_ratio(dof / 2, high / 2) < probability:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if _lower_gamma_ratio(dof / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_bound_factor(dof, confidence=0.9):
    """Factor on a sample sigma of dof degrees of freedom that gives its upper confidence bound."""
    return math.sqrt(dof / chi_square_quantile(1 - confidence, dof))


def _finite_rows(values, columns=None):
    array = np.asarray(values, dtype=float)
    if array.ndim == 1:
        array = array[:, None]
    if array.ndim != 2 or array.shape[0] < 2 or not np.all(np.isfinite(array)):
        raise ValueError(f"need at least two finite samples, got shape {np.shape(values)}")
    if columns is not None and array.shape[1] != columns:
        raise ValueError(f"need {columns} values a sample, got {array.shape[1]}")
    return array


class FittedNormal:
    """A normal distribution fitted to samples, its covariance raised to the sigma's upper bound.

    groups: a group number for each sample, so that each group's own mean is taken out first
    (one degree of freedom lost a group) and the fitted mean is zero. Without groups the pooled
    mean is kept.
    """

    def __init__(self, values, groups=None, confidence=0.9):
        array = _finite_rows(values)
        self.count = array.shape[0]
        if groups is None:
            self.mean = array.mean(axis=0)
            deviations = array - self.mean
            self.dof = self.count - 1
        else:
            groups = np.asarray(groups)
            if groups.shape != (self.count,):
                raise ValueError("one group number a sample is needed")
            names = np.unique(groups)
            deviations = array.copy()
            for name in names:
                chosen = groups == name
                deviations[chosen] -= array[chosen].mean(axis=0)
            self.mean = np.zeros(array.shape[1])
            self.dof = self.count - len(names)
        if self.dof < 1:
            raise ValueError("too few samples for a sigma")
        self.covariance = deviations.T @ deviations / self.dof
        self.factor = sigma_bound_factor(self.dof, confidence)

    @property
    def sigma(self):
        """Sample sigma of each column."""
        return np.sqrt(np.diag(self.covariance))

    @property
    def bound(self):
        """Each column's sigma at its upper confidence bound, as the draws use it."""
        return self.sigma * self.factor

    def draw(self, generator, count):
        """count rows from the normal with the covariance at its bound."""
        return generator.multivariate_normal(self.mean, self.covariance * self.factor ** 2, size=count,
                                             method="eigh")
