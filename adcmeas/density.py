from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from .codes import FULL_SCALE

MIN_HITS = 8  # average hits of an inner code


class Worst(NamedTuple):
    code: int
    value: float  # signed, LSB

    @property
    def magnitude(self):
        return abs(self.value)


def worst_of(values):
    """The code of the largest magnitude, the first one on a tie; NaN entries are skipped."""
    code = int(np.nanargmax(np.abs(values)))
    return Worst(code, float(values[code]))


@dataclass
class CodeDensity:
    """DNL and INL by code, in LSB.

    dnl[k] is the width error of code k and is NaN at the end codes 0 and
    1023. inl_endpoint[k] and inl_bestfit[k] are the errors of the lower
    transition of code k (from k-1 to k), NaN at code 0. The end-point line
    runs through the first and the last transition, so inl_endpoint is zero at
    codes 1 and 1023. The best-fit line is the least-squares line through all
    1023 transitions.
    """

    hits: np.ndarray
    dnl: np.ndarray
    inl_endpoint: np.ndarray
    inl_bestfit: np.ndarray

    @property
    def missing_codes(self):
        return np.flatnonzero(self.hits[1:-1] == 0) + 1

    @property
    def dnl_worst(self):
        return worst_of(self.dnl)

    @property
    def inl_worst(self):
        return worst_of(self.inl_endpoint)

    @property
    def inl_bestfit_worst(self):
        return worst_of(self.inl_bestfit)


def code_density(codes):
    """DNL and INL from the codes of a slow ramp that runs past both ends of the range.

    The ramp is taken as uniform, so every inner code should collect the same
    number of hits. The end codes also collect the overrange and are left out.
    A missing code reads DNL = -1.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("code density needs a one-dimensional code record")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise ValueError("the record holds values that are not whole codes")
    if codes.min() < 0 or codes.max() >= FULL_SCALE:
        raise ValueError(f"the record holds codes outside 0 to {FULL_SCALE - 1}")

    hits = np.bincount(codes.astype(int), minlength=FULL_SCALE)
    for end in (0, FULL_SCALE - 1):
        if hits[end] == 0:
            raise ValueError(f"the ramp does not reach code {end}")
    inner = hits[1:-1]
    average = inner.mean()
    if average < MIN_HITS:
        raise ValueError(f"the record is too short: {average:.2f} hits a code on average, "
                         f"at least {MIN_HITS} needed")

    # widths in LSB of the end-point line, as the inner codes span 1022 LSB
    width = inner / average
    dnl = np.full(FULL_SCALE, np.nan)
    dnl[1:-1] = width - 1

    # transitions 1 to 1023 from the widths, then the two lines
    steps = np.arange(1, FULL_SCALE)
    transition = np.concatenate([[0.0], np.cumsum(width)])
    inl_endpoint = np.full(FULL_SCALE, np.nan)
    inl_endpoint[1:] = transition - (steps - 1)
    slope, intercept = np.polyfit(steps, transition, 1)
    inl_bestfit = np.full(FULL_SCALE, np.nan)
    inl_bestfit[1:] = (transition - (slope * steps + intercept)) / slope

    return CodeDensity(hits, dnl, inl_endpoint, inl_bestfit)
