from dataclasses import dataclass

import numpy as np
from scipy import linalg

MIN_AMPLITUDE = 1.0  # LSB


@dataclass
class SineFit:
    amplitude: float
    phase: float
    offset: float
    residual: np.ndarray

    @property
    def worst_residual(self):
        return float(np.max(np.abs(self.residual)))

    @property
    def rms_residual(self):
        return float(np.sqrt(np.mean(self.residual**2)))


def fit_sine(codes, sample_rate, frequency):
    """Three-parameter least-squares sine fit at a known frequency.

    The input and the sampling clock come from the same bench, so the
    frequency is known and only amplitude, phase and offset are fitted. This
    stays well conditioned near Nyquist, where a free-frequency fit on a few
    samples is not.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 4:
        raise ValueError("a sine fit needs at least four codes")
    if not 0 < frequency < sample_rate / 2:
        raise ValueError("frequency must lie between 0 and Nyquist")

    angle = 2 * np.pi * frequency / sample_rate * np.arange(codes.size)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (a, b, offset), *_ = linalg.lstsq(basis, codes)
    residual = codes - basis @ np.array([a, b, offset])
    amplitude = float(np.hypot(a, b))
    if amplitude < MIN_AMPLITUDE:
        raise ValueError(f"no sine in the record: fitted amplitude {amplitude:.3g} LSB")
    return SineFit(amplitude, float(np.arctan2(-b, a)), float(offset), residual)
