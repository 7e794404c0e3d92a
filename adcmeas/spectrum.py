import math
from dataclasses import dataclass

import numpy as np

MIN_AMPLITUDE = 1.0  # LSB
LEAKAGE_DBC = -40.0
HARMONICS = 5


@dataclass
class Spectrum:
    """One-sided power by bin (LSB squared, DC at bin 0) and the figures taken from it."""

    power: np.ndarray
    signal_bin: int
    spur_bin: int
    harmonic_bins: tuple
    sndr_db: float
    sfdr_db: float
    thd_db: float

    @property
    def amplitude(self):
        return math.sqrt(2 * self.power[self.signal_bin])

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02


def folded_bin(frequency_bin, count):
    frequency_bin %= count
    return min(frequency_bin, count - frequency_bin)


def spectrum(codes, cycles, harmonics=HARMONICS):
    """SNDR, SFDR and THD of a coherent sine of `cycles` periods in the record.

    The window is rectangular, so the sine must sit exactly on its bin. The
    noise and distortion are every bin but DC and the input bin. SFDR is taken
    against the largest of those bins and THD (dBc) against harmonics 2 to
    `harmonics`, folded back into the first Nyquist zone.
    """
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if codes.ndim != 1 or count < 8:
        raise ValueError("a spectrum needs a one-dimensional record of at least eight codes")
    if not np.all(np.isfinite(codes)):
        raise ValueError("the record holds values that are not finite")
    if cycles != int(cycles) or not 0 < cycles < count / 2:
        raise ValueError(f"cycles must be a whole number between 0 and {count // 2}, got {cycles}")
    cycles = int(cycles)
    factor = math.gcd(cycles, count)
    if factor != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent: both share the factor {factor}, "
                         f"so the record repeats every {count // factor} samples")
    if harmonics < 2:
        raise ValueError("THD needs at least the second harmonic")

    # one-sided power, so that the bins beside DC sum to the variance
    power = np.abs(np.fft.rfft(codes)) ** 2 / count**2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2

    largest = int(np.argmax(power[1:])) + 1
    if math.sqrt(2 * power[largest]) < MIN_AMPLITUDE:
        raise ValueError(f"no sine in the record: the largest bin holds {math.sqrt(2 * power[largest]):.3g} LSB")
    if largest != cycles:
        raise ValueError(f"the largest bin is {largest}, not the input bin {cycles}")
    signal = power[cycles]

    others = power.copy()
    others[[0, cycles]] = 0
    noise = others.sum()
    if noise == 0:
        raise ValueError("the record holds neither noise nor distortion, so SNDR is unbounded")

    # a sine 0.01 bin off its bin leaks about -40 dBc into each neighbour, and
    # the noise floor test keeps a short noisy record from reading as leakage
    neighbours = [power[side] for side in (cycles - 1, cycles + 1) if 0 < side < power.size]
    floor = np.median(others[1:][others[1:] > 0])
    leakage = max(neighbours)
    if leakage > signal * 10 ** (LEAKAGE_DBC / 10) and leakage > 100 * floor:
        raise ValueError(f"the sine leaks {10 * math.log10(leakage / signal):.1f} dBc into the bins beside "
                         f"bin {cycles}, so the record is not coherent at {cycles} cycles")

    spur_bin = int(np.argmax(others))
    harmonic_bins = []
    for order in range(2, harmonics + 1):
        harmonic = folded_bin(order * cycles, count)
        if harmonic in (0, cycles):
            raise ValueError(f"harmonic {order} folds onto bin {harmonic}, so THD can't be taken from this record")
        if harmonic not in harmonic_bins:
            harmonic_bins.append(harmonic)
    distortion = power[harmonic_bins].sum()

    return Spectrum(
        power=power,
        signal_bin=cycles,
        spur_bin=spur_bin,
        harmonic_bins=tuple(harmonic_bins),
        sndr_db=float(10 * math.log10(signal / noise)),
        sfdr_db=float(10 * math.log10(signal / others[spur_bin])),
        thd_db=float(10 * math.log10(distortion / signal)) if distortion > 0 else -math.inf,
    )
